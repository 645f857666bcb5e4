Layout
======

.. image:: layout_macro.png

The whole section is drawn. Four Magic scripts place the kit's device
generators and draw their own wiring, one for each block and one for the top
cell: ``layout/eucaph_core.tcl``, ``layout/eucaph_bias.tcl``,
``layout/eucaph_trimdac.tcl`` and ``layout/eucaph.tcl``, with the drawing
primitives that they share in ``layout/shapes.tcl``. ``make layout`` runs them
in that order and writes build/layout/CELL.gds for each, and the macro's
abstract build/layout/eucaph.lef; ``make layout-png`` draws the pictures
(doc/layout_macro.png above and doc/layout.png of the core). Each script
prints its cell's size:

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
   * - eucaph (macro)
     - 586.4 x 388.0
     - 227 500
   * - eucaph_core
     - 582.8 x 242.5
     - 141 300
   * - eucaph_trimdac
     - 219.5 x 102.7
     - 22 540
   * - eucaph_bias
     - 73.4 x 28.9
     - 2 120

Macro
-----

The top cell eucaph keeps the core, the bias block and the trim DAC as placed
subcells, read from their own GDS, and draws the all-pass R and C and the op
termination itself.

Floor plan
~~~~~~~~~~

The core stands at the top. Every port of the core is reached at the bottom
end of its metal3 trunk, and the trunk runs on down into a channel under the
core, where each net of the section has one metal4 track and the supplies
have their straps. The bias block, the DAC and the termination stand in a row
under the channel, from the left, and their ports rise on metal3 to their
tracks. The DAC stands upside down, so that the port trunks that end on its
bottom edge face the channel, and its code inputs turn on metal4 above it and
go down beside it to the bottom edge. The termination stands next to the DAC,
so op stays short. The core's cmd and cmg trunks are joined over the core on
metal4 (net cm), and outc leaves its trunk on metal4 above the core's
capacitor column for the iout pin.

The capacitor array stands under the core's trunks, in line with the core's
right edge, and p comes straight down from the core's inp trunk onto the top
row of bottom plates. The resistor lies between the array and the channel,
with its iin end over the top right unit, beside the iin pin, and its n end
155 um to the left, where n rises to its track.

All-pass R and C
~~~~~~~~~~~~~~~~

R is one res_high_po body (w = 1, l = 152.7) that lies along its row, drawn by
the kit's generator and turned as the core's xrc is. An equal dummy body lies
2.5 um above and below it, with both ends on the p-tap strips beside the rows,
so that R sees the same poly on both sides and LVS drops the dummies.

C is nine units of 33.14 um in a 3 by 3 array at a pitch of 37.0 um by
38.04 um, because the kit's KLayout deck (capm.6) refuses a MIM plate wider
than 40 um. Nine units of 33.14 um give 20.00 pF by the kit's 2 fF/um2 and
0.19 fF/um, and the schematic lists them as nine instances. The bottom plates
are joined on metal3 across the gaps (p). Magic counts metal4 over a MIM plate
as coupling to the bottom plate, although the top plate lies between them, so
the kit's full top contact put 0.88 pF between iin and p in the extraction,
and a full-length contact strip still 72 fF. Each top plate is therefore
contacted over 0.66 um by 2 um at its top right corner (the generator's ccov
of -2, cut back to 2 um), and a metal4 bus 0.3 um wide in the middle of the
4.5 um gap above each row joins the contacts, with a spine on the left of the
array. At 159 kHz the top plate's own resistance from one corner is
negligible. The core's Cc still has its full top contact, so its extraction
carries the same false coupling, about 127 fF from gp_rc and from gn_rc to
vss that the drawing does not have.

Supplies and taps
~~~~~~~~~~~~~~~~~

The vdd and vss straps are 4 um of metal4 across the full width of the
channel, 0.18 mA/um at the 0.72 mA that the section draws, against the
6.8 mA/um that the kit's technology LEF gives for met4 at 90 C. The core's
1.2 um rail trunks land on them through via3 arrays, and the supplies of the
blocks, the termination and the tap strips rise on 0.8 to 1 um of metal3.
The supply pins are at the right edge, nearest the core's rails. The
termination has an n-tap strip in its n-well (vdd) and a p-tap strip beside
its nfet (vss), and p-tap strips on vss run above and below the resistor rows.
The blocks carry their own taps.

Pins
~~~~

Every pin is a port of the abstract, in the order of the subcircuit, with vdd
as power and vss as ground. Places are in the macro's own um, from its lower
left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place (um)
   * - iin
     - metal4
     - right edge, y 119.2 to 119.8
   * - iout
     - metal4
     - right edge, y 232.8 to 233.4
   * - ibias
     - metal4
     - left edge, y 127.5 to 128.0
   * - trim5 to trim0
     - metal3
     - bottom edge, x 401.3 to 406.8, 1 um apart from trim5
   * - vdd
     - metal4
     - right edge, y 132.5 to 136.5
   * - vss
     - metal4
     - right edge, y 137.0 to 141.0

The abstract is Magic's ``lef write -hide -pinonly``: the pins on their metal
and an obstruction over each of metal1 to metal4 as far as that layer is
drawn. Metal4 is obstructed only up to y = 253.9 um and metal5 not at all,
and obstruction paint over the cell did not reach the abstract. Routing over
the macro must therefore be kept off the capacitor array, where a metal5 wire
couples onto the iin plates (the extraction books it on p: 12 fF for a
1.6 um wire over the array), and off the core's trunks at the right of the
core, where the gain nodes lie above 20 MOhm. This is listed as open.

Capacitance at the sensitive nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the macro's C-only extraction (``signoff extract signoff/eucaph_macro.toml
eucaph`` on the drawing of commit a006f68), summed over every capacitor on the
net, coupling counted in full:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Added by the macro (fF)
   * - iin (node X)
     - 39.3
     - 25.5 to vss, 13.7 to p
   * - p
     - 490.6
     - 212.0 to vss and other nets, 18.7 to n, 13.7 to iin
   * - n
     - 206.7
     - 13.3 to vss and other nets, 18.7 to p, 4.7 to op
   * - op
     - 103.9
     - 48.8 to vss and other nets, 4.7 to n
   * - d1p, d1n
     - 28.6, 31.6
     - none
   * - e2p, e2n
     - 20.3, 22.8
     - none
   * - pn, pp
     - 43.2, 34.2
     - none
   * - gp, gn
     - 162.1, 160.9
     - none

The plan allows 0.3 pF at node X with the source's 0.2 pF, which leaves
0.1 pF for the macro; it holds 39 fF. The last column is the difference
between the macro's extraction and the blocks' own extractions (core, DAC and
bias block, where p is the core's inp and outn and the DAC's outp, and n the
core's inn and the DAC's outn). Most of what the macro adds on p is the MIM
bottom plates over the substrate (187 fF to vss), which the plan accepted by putting them on the
low-impedance input. The core's loop lines keep exactly their values from the
core's own extraction, because the macro draws nothing over them.

A sweep at ff on the ac bench's deck and the macro's extraction from the CI
run on commit 5104f79 (the deck copied and run by ngspice with one capacitor
to vss added, not a sign-off run; the copy reads -1.958 %, as the sign-off
run did) moved the -90 degree frequency's error to -2.012 and -2.066 % with
20 and 40 fF more on iin, about -0.0027 % for each fF, and by no more than
0.0002 % with 40 fF more on op, p or n. The capacitance on p does move the loop: the square
wave's overshoot in the tran bench grew from 21.9 % with the blocks extracted
and no macro wiring to 31.6 % on the macro at tt (runs of the tran bench on a
clone of commit bce389a with the first cut of the macro; the same blocks with
the macro's capacitors added by hand as lumped loads gave 36.0 %).

Benches on the drawing
~~~~~~~~~~~~~~~~~~~~~~

signoff/eucaph.toml gives every drawn cell its layout, and eucaph its own, so
each bench that holds the whole section (tran, ac, headroom, startup, window,
trim and model) simulates the macro's extraction, flat, with the load section
extracted too. The benches that hold the core alone (openloop, rin, rout and
core_gain) simulate the core's extraction, and dac simulates the DAC's and the
bias block's. The loop, cmfb and poles benches open a loop inside the section,
so they build it from the blocks' extractions with the kit's R and C, and add
the wiring that the macro's extraction puts on p, n, iin and op beyond the
blocks' own (the last column above) as lumped capacitors, typed from the
extraction of commit a006f68 into benches/section_wiring.inc, which the three
benches include. An extraction renumbers its
devices, so the headroom bench knows the DAC's code drivers and switches by
their drawn sizes (0.42/0.15, 0.84/0.15 and 0.84/0.35), which no other device
of the section has, and the noise bench finds R as the one res_high_po from
iin to n.

Checks
~~~~~~

``signoff run signoff/eucaph_macro.toml`` checks the macro: zero DRC errors in
the kit's KLayout deck and in Magic, an LVS match against the section's seven
schematics, the abstract (lef), the -90 degree frequency of the drawn section
into a second one at the three corners (row macro_f90, within 2 %), and a
planted swap of the trim1 and trim0 pins (tests/faults/macro_swapped_pins.patch)
that LVS must refuse. In run M (``.ci/run`` on commit d2d30fb) it ended
SIGNOFF PASS with the -90 degree frequency at -1.49, -1.13 and -1.95 % at tt,
ss and ff on the macro's extraction.

Core
----

.. image:: layout.png

eucaph_core (input cells, gain nodes with Cc and Rc, output stage and CMFB) is
drawn as one flat cell by ``layout/eucaph_core.tcl``, which places the kit's
device generators in rows and draws the wiring itself.

Floor plan
~~~~~~~~~~

The devices stand in ten rows, from the bottom: the output cascode gate
resistor, the sources (fold units, output sinks, input sources and the CMFB
static cascodes), the followers and output nmos copies, the pmos loop of the
output stage with its sinks, the output cascodes, m3 and the CMFB tails, the
sensing row, the conveying mirrors with their static sources, cascodes and the
vcq replica, the static row (static shares, fold diodes, level-shift sinks and
the fold and feedback cascodes) and the diode row (gain-node cascodes, level
shifts, Rc and the CMFB loads). Each row has one metal2 track per net above it,
and every net that leaves a row runs on its own metal3 trunk at the right-hand
side. The rows end in line at the trunks, so a track that reaches a trunk is
short. The units of a row stand with their tops in line, so the straps up to
the tracks are short. A unit whose diffusion is taller than 28 um (the fold
units) has a tap column on each side, because the strips above and below it
do not reach its middle within the 15 um latch-up distance. The two MIM
capacitors stand in a column of their own beside the trunks, with both plates
brought out on metal4. Every port and the nets gp, gn, sp and sn are labelled
on their metal3 trunks in the top cell. The cell measures 582.8 um by
242.5 um. Its width is set by the sensing row, where the 72 units of the
static sinks (1.5/4 each) alone take about 340 um.

Loop lines
~~~~~~~~~~

The sensing lines (d1p, d1n), the conveying mirror's gate lines (e2p, e2n) and
the output stage's pmos gate lines (pn, pp) never leave their row. The sensing
row holds the static sinks xmz, m1, the flipped followers xmv, the shunts, the
conveying copies, the feedback copies and the feed units xmt, in that order,
so m1's drain lines (x1p, x1n) stay in the row as well. The conveying row
holds the mirror with its static sources, its pfet cascodes and nfet cascodes,
and the loop row holds mdn, mdp, the copies, mgn, mgp, msn and msp. Each of
these lines takes its row's lowest track with a free track above it, and no
trunk. A device added on one of them must be given the same row in the table,
or the script stops with an error that names the line.

On the C-only extraction each line carries the following capacitance, summed
over every extracted capacitor on the net (coupling counted in full). Most of
x1p and x1n is their tracks over the static sinks, and g1p and g1n reach the
sensing, static and diode rows through their trunks.

.. list-table::
   :header-rows: 1

   * - Line
     - Wiring (fF)
   * - d1p, d1n
     - 28.6, 31.6
   * - x1p, x1n
     - 102.3, 112.8
   * - g1p, g1n
     - 146.6, 128.9
   * - e2p, e2n
     - 20.3, 22.8
   * - pn, pp
     - 43.2, 34.2
   * - gp, gn
     - 162.1, 160.9

The sensing lines and the conveying and pp gate lines are under the 40 fF that
the second revision allowed; pn carries 43.2 fF, of which about 28 fF is the
metal of the device generators. These figures were read from the core's
extraction (``signoff extract signoff/eucaph_core.toml eucaph_core``) on the
drawing of commit a006f68, whose tap strips carry metal1 along their length.

Matching
~~~~~~~~

Every pair of devices that must match between the p and n cells, or between
the outn and outp halves, is split into two slots placed as ABBA about one
centre, with a dummy at each end of the group whose terminals are all on one
rail. This covers the input sources, the fold units, m1 and m3, the static
sinks, the shunts with their conveying copies, the conveying mirrors and their
static sources, the fold diodes, the static shares and the level-shift sinks,
the output followers, the outn and outc copies and the CMFB tails, static
sources and pairs. A pair with an odd number of units (five input sources and
m3 fingers, seven static shares) cannot share one centroid in a row, so its
units repeat ABBA outwards from a middle AB pair, which leaves the centroids a
fifth and a seventh of a unit pitch apart. Single-finger pairs (follower, feed
unit, fold and feedback cascodes, feedback copy) stand side by side. The level
shifts sit in isolated p-wells in a deep n-well, with the body on the source.
Taps run along each group, with a second strip over devices taller than
14 um.

The kit's models are binned by finger width, so a ratio drawn with fingers of
different widths moves with the process corner. The shunt, its two conveying
copies and the feedback copy are drawn as 1.5 um units at l = 1.5 (four,
four, four and one), so the feedback ratio a = 1/4 is a count. The fold diode,
the static sinks and the static shares are 1.5 um units at l = 4 (sixteen,
thirty-six and seven), and the source, feed and fold units keep the finger
of the schematic (25/4, 25/4 and 34.375/5.5). The output reference xma is
drawn in units of the output copies' 5 um finger. The input cells', output
stage's and CMFB's schematics give every device as drawn (finger width and
m, with mult so that the kit's mismatch sees the area of all the
fingers), so that the schematic and the extraction agree at dc.

Common-mode loop break
~~~~~~~~~~~~~~~~~~~~~~

The CMFB pairs' drains (cmd) and their diode (cmg) are separate ports of the
core, joined in the section. The cmfb bench opens the loop there in current,
so it runs on the extraction with the sensing pairs' gates on sp and sn.

Checks
~~~~~~

``signoff run signoff/eucaph_core.toml`` checks the drawing alone: zero DRC
errors in the kit's KLayout deck and in Magic, an LVS match against the four
schematics (after parallel fingers are merged and shorted dummies dropped),
the core's own open-loop gain (row core_gain, at least 75 dB) on its C-only
extraction at the three corners, and a planted wrong connection
(tests/faults/layout_wrong_connection.patch) that LVS must refuse. In
signoff/eucaph.toml the core carries the same layout, so every bench that
holds the core alone simulates its extraction.

In run M (``.ci/run`` on commit d2d30fb) this configuration ended SIGNOFF
PASS, with the core gain at 79.2, 76.6 and 77.1 dB at tt, ss and ff on the
extraction.

Bias block
----------

eucaph_bias is drawn by ``layout/eucaph_bias.tcl`` in two rows, each with its
own tap strip, one metal2 track per net above it and metal3 trunks at the
right that run the full height of the cell, so every port reaches both the
top and the bottom edge. The bottom row holds the l = 4 nmos mirror in 5/4
units as D A B C B A D (A the ibias diode xmn0, B the vbp copy xmn1, C the
vcp copy xmn3), so all three share one centre. The DAC reference xmn4 stands
next to this group, because its l of 9.68 um cannot share the unit, and the
weak vcn diode xmn2 follows it. The top row holds the pmos diode xmp0 and its
copy xmp1 in 10/4 units as D P C P D, followed by the vcp diode xmp2, a
single pfet_01v8_lvt of 1/2.5. The dummies (D) have every terminal on one
rail, so LVS drops them. The schematic gives every device in its drawn
fingers, because the kit's models are binned by finger width. With the diode in 5 um fingers the
DAC's step rose to 73.35 nA at tt on the schematic, so xmn4 went from
l = 9.3 to 9.68 um, which brings it back to 70.5 nA.

``signoff run signoff/eucaph_bias.toml`` checks the block alone: zero DRC
errors in KLayout and Magic, an LVS match, and the row bias_margin on its
extraction at the three corners. The bench (benches/bias.sp) loads vcn and
vcp with replicas of the core's tightest cascode pairs at their currents (the
fold diode under xmqp on vcn, the CMFB's static source under its lvt cascode
on vcp) and iref with the DAC's 32-unit reference diode, and prints the
smallest Vds - Vdsat of the replicas. In run M it ended SIGNOFF PASS with
the margin at 128.1, 72.6 and 133.4 mV at tt, ss and ff.

Trim DAC
--------

eucaph_trimdac is drawn as one flat cell by ``layout/eucaph_trimdac.tcl`` in
the manner of the core: the kit's device generators in rows, one metal2 track
per net above each row, and a metal3 trunk at the right-hand side for every
net that leaves a row. The trunks of the ports end on the bottom edge, where
they are labelled, with vdd and vss 2 um wide.

The 32 reference units and the 31 source units (pfet_01v8, w = 1.2, l = 20)
stand in one array of nine rows of seven units, ringed by 36 dummy units of
the same size with every terminal on vdd. The array shares one n-well on vdd,
with a tap strip under each row. The bit switches and the sign switches
(pfet_01v8_lvt), the code drivers and the dump load stand in one row below
the array, in this order: switches and the drivers' pfets in the vdd well,
the drivers' nfets, and the dump load in its own n-well on dump. The
schematic gives every device as drawn, so it lost only its estimated wire
loads on sum and dump.

Bit 0's single unit takes the centre of the array, and every other unit is
paired with its mirror image through the centre. Each group (the reference
diode and bits 4 to 0) therefore has its centroid at the centre, and a
linear gradient in either direction leaves every ratio unchanged. The pairs
were dealt so that bit 4 and bits 3 to 0 together have the same mean square
distance from the centre in x and in y, because the major carry (code 15 to
16) is the step that a bowed gradient would close first. The reference units
are spread over the whole array in the same way. The pattern, top row first
(r reference, 4 to 0 the bits, d dummy):

::

   d d d d d d d d d
   d 4 4 r 2 r 3 r d
   d r 4 r 3 4 r r d
   d r 3 r r r 1 4 d
   d 2 4 r 4 r r 3 d
   d r r 4 0 4 r r d
   d 3 r r 4 r 4 2 d
   d 4 1 r r r 3 r d
   d r r 4 3 r 4 r d
   d r 3 r 2 r 4 4 d
   d d d d d d d d d

The script refuses a pattern whose counts differ from 32, 16, 8, 4, 2 and 1
or whose groups are off the centre. The simulated mismatch draws each device
on its own, so it shows the units' random spread but not what the pattern
buys against gradients.

``signoff run signoff/eucaph_trimdac.toml`` checks the block alone: zero DRC
errors in KLayout and Magic, an LVS match, and the row trimdac_monotonic, the
smallest step between adjacent codes of the DAC alone (benches/trimdac.sp,
2.24 uA into iref, both outputs at vdd - 0.65 V) on its extraction at the
three corners. In run M it ended SIGNOFF PASS with the smallest step at
69.8, 69.7 and 69.8 nA at tt, ss and ff.
