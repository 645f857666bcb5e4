Loop path, poles and offset
===========================

The section's feedback loop runs from node p through the p cell's sensing
line (d1p), the conveying PMOS mirror (e2p), the gain node gn, the follower
node sn and the outn half back to p. Node p itself, the cascode sources and
the outn half's PMOS mirror (hn, pn) lie on it as well. This note sets the
first cut's poles beside its offset budget, term by term, and chooses the
revision from them.

First cut
---------

The poles bench (``benches/poles.sp``, ``signoff sim signoff/eucaph.toml
poles``, schematic, run on the circuits of commit 98b812d) breaks the loop at outn as the loop bench
does and prints each stage's phase lag at 40 MHz, counted from its phase at
100 kHz, and the frequency where that lag reaches 45 degrees. The gain node is
an integrator from well below 100 kHz, so its entry is what gn adds beyond
90 degrees (a lead where Rc's zero acts). The outn entry is the current
returned to p over v(sn), so it holds both the NMOS branch and the PMOS
branch through hn and pn, whose own line is listed under it.

.. list-table::
   :header-rows: 1

   * - stage
     - devices on the node
     - current
     - lag at 40 MHz, tt / ss / ff
     - 45 degrees at, tt / ss / ff
     - offset at iout, tt
   * - p and sensing line d1p
     - m1 86/0.5 lvt, diode and three copies 6/1.5 (nfet_01v8 gates 28 um2)
     - 50 uA in m1, 18 uA in the diode
     - 28 / 23 / 34 deg
     - 52 / 60 / 46 MHz
     - 267 nA a cell
   * - conveying mirror e2p
     - pfet_01v8 24/1 diode and copy (48 um2), lvt cascodes 48/1.5
     - 18 uA
     - 8 / 11 / 6 deg
     - 126 / 132 / 118 MHz
     - 340 nA (both cells)
   * - gain node gn
     - Cc 2.45 pF with Rc, CMFB and output followers
     - 
     - 3 / -6 / 12 deg
     - 260 / 350 / 190 MHz
     - 69 nA (CMFB)
   * - follower sn
     - nfet_01v8_lvt 90/0.5 at 17 uA, loaded by the source of mxn
     - 33 uA sink
     - 9 / 8 / 10 deg
     - above 10 GHz
     - 
   * - outn, both branches
     - mon and moc 30/1 lvt, mxn 30/1 lvt
     - 15 uA quiescent
     - 24 / 22 / 25 deg
     - 2.9 / 3.1 / 2.7 GHz
     - 379 nA outn, 378 nA outc
   * - PMOS line pn (part of outn)
     - mdn 80/0.7, mpn and mpc 60/0.7 (pfet_01v8 gates 140 um2)
     - 21 uA in mdn
     - 32 / 27 / 36 deg
     - 58 / 68 / 52 MHz
     - (in outn and outc)
   * - whole loop
     - 
     - 
     - phase -160 / -145 / -175 deg
     - crossover 16.1 / 17.5 / 16.5 MHz
     - 742 nA linear, 870 nA over 30 seeds

The non-dominant stages add 57 to 86 degrees at 40 MHz, where the budget for a
58 degree margin is 32 degrees. Two stages carry most of it: the sensing line,
whose diode drives four gates beside m1's wide drain junction, and the outn
half, where half of the signal takes the slow PMOS line. The follower adds
8 to 10 degrees and has a gain near 0.45, because the source of mxn loads sn
with about its own gm (mxn 296 uS against the follower's 340 uS at ff).

The offset terms sit on the same devices. The outn and outc copies are about
a third of the offset each, and their gm is twice what the gain row needs,
because the follower halves the signal.

Revision
--------

The levers, in the order taken:

1. **Follower gain.** mxn's source moves to a follower of its own, from the
   same gain node, so sn carries only the gates of mon and moc and its
   follower's gain rises from 0.45 to about 0.85. The outn and outc copies
   then run at half the quiescent current (7.5 uA), which halves their gm and
   their offset at the same gain and gain-bandwidth. The PMOS line is made
   smaller with the current (mdn, mpn and mpc at half width and shorter
   length) so that its pole moves above 150 MHz.
2. **M1's drain cascoded.** A pfet_01v8 cascode takes m1's drain off the
   sensing line, so the line no longer carries m1's 86 um drain junction and
   the impedance at m1's drain is the cascode's 1/gm, independent of the
   sensing diode. k is then set below one by the nfet_01v8 ratio of the
   feedback copy to the diode alone, and gds1 Zd falls from 0.16 to the
   cascode's share.
3. **Sensing line.** The diode runs at 10 uA, since the cell's signal is
   under 6 uA peak, and the diode and its conveying copies at a shorter
   length, so the line's pole rises above 150 MHz at the same or lower offset
   (the copies' gm falls with their current).
4. **k pair.** The feedback copy that sets k is the only gate added to the
   sensing line. Its ratio is budgeted for 0.5 % where the area allows; where
   it does not, the spread that the 30 seeds show at each corner is recorded.
5. **Headroom.** High overdrive is used only at m1's source, the static sinks
   and the followers' sinks. Every device's saturation margin is printed by
   the headroom bench at ss -40 C.
6. **Power.** The follower added for mxn takes its own 15 uA sink a half. The
   supply power stays under 1.1 mW at tt.

Targets at the worst corner of the schematic are: loop crossover 40 MHz,
phase margin 58 degrees, gain margin 10 dB, gain 78 dB, raw offset sigma
0.45 uA, input resistance 15 to 90 Ohm over 30 seeds at every corner, f-90
within 1.2 %.

Outcome
-------

A review of this change, run on copies of the benches, found the cascode on
m1's drain impossible to bias at ss -40 C, a 10 uA diode cut off on the
square wave's edges, and a separate follower useless while mxn loads it with
its full gm (Design review, H1 to H5). The change as built (commit 03def27)
therefore differs from the list above:

- The level shift is a follower from vdd at 11 uA. Its current stays out of
  m3, so k no longer moves with it, and the pole at m1's gate rises. This was
  the largest single gain on the sensing line and on the input resistance's
  corner spread.
- mxn has its own follower and runs in strong inversion (4/4, with mb
  1.33/4), so its gm is a fifth of its follower's and the pfet line carries
  little of the signal. sn's follower gain is 0.86.
- The followers are 180/0.5 and the output copies 60/1 (ma 20/1), which
  lowers the gain nodes and gives the ss gain its room.
- m1 keeps its drain on the sensing diode, and the diode keeps its 18 uA.

.. list-table::
   :header-rows: 1

   * - stage
     - lag at 40 MHz, tt / ss / ff
     - 45 degrees at, tt / ss / ff
   * - p and sensing line d1p
     - 20 / 17 / 23 deg
     - 74 / 85 / 67 MHz
   * - conveying mirror e2p
     - 8 / 11 / 6 deg
     - 126 / 132 / 119 MHz
   * - gain node gn
     - 3 / -5 / 11 deg
     - 212 / 276 / 160 MHz
   * - follower sn
     - 10 / 9 / 11 deg
     - above 10 GHz
   * - outn, both branches
     - 13 / 12 / 14 deg
     - 2.8 / 3.1 / 2.6 GHz
   * - whole loop
     - phase -144 / -133 / -154 deg
     - crossover 17.9 / 18.8 / 17.2 MHz

The stages now add 44 to 64 degrees at 40 MHz against the 32 that a 40 MHz
crossover needs. The loop bench gives 66, 70 and 63 degrees of phase margin
and 8.4, 8.7 and 8.1 dB of gain margin at tt, ss and ff, and openloop 17.4,
18.4 and 16.7 MHz. The margins fall faster than the stage lags suggest,
because the sensing line and the conveying mirror both peak by about 3 dB
between 80 and 130 MHz. The offset budget bench gives 672 nA (linear), with
the terms listed in the README. The gain-bandwidth and gain-margin rows stay
open (Design failures).
