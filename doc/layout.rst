Drawn core
==========

.. image:: layout.png

eucaph_core (input cells, gain nodes with Cc and Rc, output stage and CMFB) is
drawn as one flat cell by ``layout/eucaph_core.tcl``, a Magic script that
places the kit's device generators in rows and draws the wiring itself
(``make layout`` writes build/layout/eucaph_core.gds, ``make layout-png`` the
picture above). The bias block, the trim DAC and the all-pass R and C are not
drawn; the benches hold them as schematics.

Floor plan
----------

The devices stand in ten rows, from the bottom: the output cascode gate
resistor, the sources, the followers and output nmos copies, the pmos loop of
the output stage with its sinks, the output cascodes, m3 and the CMFB tails,
the sensing row, the conveying mirrors with their nfet cascodes, the static
sinks and the diode row (gain-node cascodes, level shifts, Rc and the CMFB
loads). Each row has one metal2 track per net above it, and every net that
leaves a row runs on its own metal3 trunk at the right-hand side. The units of
a row stand with their tops in line, so the straps up to the tracks are short.
The two MIM capacitors stand in a column of their own beside the trunks, with
both plates brought out on metal4. Every port and the nets gp, gn, sp and sn
are labelled on their metal3 trunks in the top cell. The cell measures
225.0 um by 218.1 um.

Loop lines
----------

The sensing lines (d1p, d1n), the conveying mirror's gate lines (e2p, e2n) and
the output stage's pmos gate lines (pn, pp) never leave their row. The sensing
row holds m1, the static sinks, the sensing diodes, the conveying copies and
the feedback copies, the conveying row holds the mirror with its lvt and nfet
cascodes, and the loop row holds mdn, mdp, the copies, mgn, mgp, msn and msp.
Each of these lines takes its row's lowest track with a free track above it,
and no trunk. A device added on one of them must be given the same row in the
table, or the script stops with an error that names the line.

On the C-only extraction each line carries the following capacitance, summed
over every extracted capacitor on the net (coupling counted in full). About
25 fF of each sensing line and 20 to 28 fF of each pmos gate line is the
metal of the device generators themselves (m1's stripes, the copies' gates).

.. list-table::
   :header-rows: 1

   * - Line
     - Wiring (fF)
   * - d1p, d1n
     - 48.4, 52.4
   * - e2p, e2n
     - 20.3, 23.0
   * - pn, pp
     - 42.4, 33.6

Matching
--------

Every pair of devices that must match between the p and n cells, or between
the outn and outp halves, is split into two slots placed as ABBA about one
centre, with a dummy at each end of the group whose terminals are all on one
rail. This covers the input sources, m1 and m3, the conveying mirrors, the
sensing diodes with their conveying copies, the static sinks, the k-setting
xmb and the level-shift sinks, the output followers, the outn and outc copies
and the CMFB tails and pairs. The level shifts sit in isolated p-wells in a
deep n-well, with the body on the source. Taps run along each group, with a
second strip over devices taller than 14 um.

The kit's models are binned by finger width, so a ratio drawn with fingers of
different widths moves with the process corner. The sensing diode, its two
copies and the feedback copy are drawn as 1.5 um units (four, four, four and
one), so the feedback ratio a = 1/4 is a count. The output reference xma is
drawn in units of the output copies' 5 um finger. The input cells', output
stage's and CMFB's schematics give every device as drawn (finger width and
m, with mult so that the kit's mismatch sees the area of all the
fingers), so that the schematic and the extraction agree at dc.

Common-mode loop break
----------------------

The CMFB pairs' drains (cmd) and their diode (cmg) are separate ports of the
core, joined in the section. The cmfb bench opens the loop there in current,
so it runs on the extraction with the sensing pairs' gates on sp and sn.

Checks
------

``signoff run signoff/eucaph_core.toml`` checks the drawing alone: zero DRC
errors in the kit's KLayout deck and in Magic, an LVS match against the four
schematics (after parallel fingers are merged and shorted dummies dropped),
the core's own open-loop gain (row core_gain, at least 75 dB) on its C-only
extraction at the three corners, and a planted wrong connection
(tests/faults/layout_wrong_connection.patch) that LVS must refuse. In
signoff/eucaph.toml the core carries the same layout, so every bench of the
section simulates the extraction.

In the run that ``.ci/run`` made on a fresh clone of commit 6da16d7 this
configuration ended SIGNOFF PASS, with the core gain at 78.8, 75.3 and 77.6 dB
at tt, ss and ff on the extraction.
