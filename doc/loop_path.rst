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

Second revision: plan before sizing
-----------------------------------

The drawn core's loop crosses at 15 to 18 MHz. The plan asks for 37 MHz at ff
85 C with low R and C, 58 degrees and 10 dB at every corner and at the ss
low-C crossing, 76 dB of gain at ss, and an input resistance of 30 to 70 Ohm
at every corner and at both supply ends. The tables below were written before
any device was resized. The "now" figures come from the poles bench on the
schematic of commit 2de0b0c (``signoff sim signoff/eucaph.toml poles
--schematic``), which now prints each stage's lag at 37 MHz and the peaking of
v(d1p) over its value at 1 MHz.

.. list-table:: Loop path at 37 MHz
   :header-rows: 1

   * - node (stage)
     - lag now, ss / ff
     - budget
     - change
     - gain at ss -40 C 1.71 V
     - current a cell or half, now / planned
   * - p, M1's drain and the sensing line d1p (sense)
     - 16.7 / 21.1 deg; v(d1p) peaks 1.9 / 2.7 dB at 105 / 91 MHz
     - 8 deg, peaking under 1 dB, pole pair above 250 MHz
     - the sensing node becomes a low-impedance node (below), the level
       shift that drives M1's gate gets more current, copies at higher
       overdrive and lower DC current
     - none: the gain nodes see the copies through their cascodes
     - 50 uA M1, 18 uA diode, 11 uA level shift / 50, 30, 25
   * - conveying mirror e2p (convey)
     - 10.0 / 5.4 deg
     - 6 deg
     - diode and copy at twice the overdrive, cascode gate from a replica of
       the mirror so that the gain-node cascode keeps its drain voltage;
       longer cascode at the gain node
     - -0.5 dB for the overdrive, +0.7 dB from the longer cascode
     - 18 uA / 18 uA
   * - gain node gn with Cc and Rc (gain)
     - -18.8 / -0.5 deg (lead of Rc's zero)
     - 5 deg
     - Cc about halved (2.45 to about 1.2 pF), Rc sized at ss with high R
       so that gm_eff Rc stays under 0.25
     - none
     - -
   * - follower sn (follow)
     - 8.4 / 10.3 deg
     - 5 deg
     - current raised, width scaled with it so that gn keeps its level
     - -0.3 dB (follower output conductance on gn is negligible; the
       width scaling keeps the cascodes' room)
     - 33 uA sink / 50 uA
   * - outn, both branches, with the PMOS line pn (nout)
     - 11.0 / 12.3 deg; pn 17.4 / 25.5 deg
     - 6 deg
     - PMOS line pn at a higher current density (shorter, narrower mirror
       with more current in the flipped follower)
     - none
     - 15 uA quiescent, 21 uA in mdn / 15 uA, 30 uA
   * - whole loop
     - crossover 21.2 / 18.4 MHz, phase at 37 MHz -115 / -137 deg
     - 30 deg at 37 MHz
     -
     - 75.3 dB drawn today; target 76 dB
     -

Power at tt 1.8 V is 0.909 mW today (startup bench, sign-off run on b38e24d);
the target is 1.25 mW, so about 190 uA may be added: about 40 uA for both
cells' sensing and level shift, 34 uA for the followers, 30 uA for the PMOS
lines, the rest held back. The offset terms at tt (offset budget bench,
schematic of 6da16d7) are 286 and 287 nA for the cells, 362 nA for the
conveying mirrors, 321 and 319 nA for outn and outc and 72 nA for the CMFB.
Copies at lower DC current and shorter length keep their error (the rule of
the first revision: at a fixed current the error does not depend on the
overdrive), so the target raw sigma of 0.65 uA allows each term to rise by
no more than a few percent.

Input cell budget
~~~~~~~~~~~~~~~~~

Rin = (1 - k + gds1 Zd)/(gm1 + gds1), with k = A_ls a i(m1)/i(m3) for m3 at
M1's current density. Measured on the schematic of 2de0b0c (rin bench with an
operating-point print, p cell):

.. list-table:: What carries the supply dependence today
   :header-rows: 1

   * - corner and supply
     - v(p), v(d1p)
     - gds1 / gm of the diode (gds1 Zd)
     - i(m1)/i(m3)
     - Rin at p
   * - tt 27 C, 1.71 / 1.89 V
     - 1.073 / 1.242 V, 0.766 / 0.769 V
     - 0.238 / 0.176
     - 5.37 / 5.31
     - 87.2 / 0.9 Ohm
   * - ss -40 C, 1.71 / 1.89 V
     - 1.038 / 1.206 V, 0.812 / 0.814 V
     - 0.309 / 0.195
     - 5.64 / 5.56
     - 66.8 / -68.5 Ohm
   * - ff 85 C, 1.71 / 1.89 V
     - 1.099 / 1.269 V, 0.726 / 0.728 V
     - 0.204 / 0.163
     - 5.18 / 5.13
     - 130.2 / 64.5 Ohm

The input level follows vdd one for one (it is vdd less m3's and the level
shift's drops plus M1's), while M1's drain sits on the sensing diode, so M1's
drain-source voltage grows by the whole supply step and gds1 Zd falls by 0.04
to 0.11. That term, not k, carries the supply dependence (k moves by about
1 %, in the other direction). A vss-referenced input level does not fit: with
m3's source on a rail instead of vdd, the rail needs about V_IN plus the
level shift's drop (1.6 V) and leaves no room at 1.71 V. The plan therefore
takes Zd away instead:

- M1's drain goes into the source of a flipped voltage follower: a follower
  nfet_01v8 with a fixed gate, fed from above by a static source, and a shunt
  nfet_01v8 whose gate (the new sensing line) carries M1's whole signal. Zd
  falls to about 1/(gm_f gm_s r_o), so gds1 Zd is under 0.005 at every
  corner and supply, and M1's drain sits at a fixed voltage (the follower's
  gate less its Vgs), chosen about 0.4 V, which also lowers gds1.
- The static sink at M1's drain, the follower's feed and the static share in
  m3 are units of M1's own pfet_01v8 source on vbp, folded through
  nfet_01v8 units where a sink is needed, so i(m1)/i(m3) is a ratio of
  currents from one source.
- The feedback copy's drain voltage (g3p, which follows vdd) differs from the
  sensing device's; its length is raised or it is cascoded so that a moves by
  under 0.3 % over the supply range.

.. list-table:: k budget
   :header-rows: 1

   * - term
     - nominal
     - spread over 30 seeds (sigma)
     - drift over corners and supply
   * - A_ls, level-shift follower in its own well
     - 0.99
     - under 0.1 %
     - under 0.3 %
   * - a, feedback copy over the sensing device
     - set by the unit ratio
     - 0.7 % (nfet_01v8 units, area chosen for it)
     - under 0.3 % (copy's drain voltage)
   * - i(m1)/i(m3), from units of one source
     - set by the unit ratio
     - 0.6 %
     - under 0.3 %
   * - m3-to-M1 density ratio (gm per current)
     - 1 at equal density
     - 0.3 %
     - under 0.5 % (both pfet_01v8_lvt)
   * - k, root-sum-square
     - 0.925
     - 1.0 %
     - under 0.7 %

With 1/gm1 near 500 Ohm at ss -40 C and 760 Ohm at ff 85 C (50 uA in M1),
1 - k = 0.075 gives a nominal 37 Ohm at ss, about 49 at tt and 57 at ff, the
same at both supply ends to within 0.01 of 1 - k (5 to 8 Ohm). sigma(k) of 1 %
gives sigma(Rin) of 5 to 7.6 Ohm, so 30 seeds lie within about 2.5 sigma:
25 to 50 Ohm at ss and 38 to 76 Ohm at ff, inside 12 to 95.

Review of the plan
~~~~~~~~~~~~~~~~~~

Two reviewers ran their own decks on the note above before any device was
sized (Design review, P1 to P7). Their main finding overturns the input cell
budget: M1 runs in moderate inversion, so 1/(gm1 + gds1) is 1.27, 1.52 and
1.71 kOhm at ss, tt and ff, and every 1 % of k moves Rin by 12 to 17 Ohm.
The nominal window then needs 1 - k near 0.03, and 30 seeds inside 12 to 95
Ohm need sigma(k) near 0.6 % or twice gm1. They also found that the follower
at M1's drain does not speed the sensing line, that the offset terms already
exceeded 0.65 uA, and that the power paragraph left out the feed and folds.

As built
~~~~~~~~

Each cell's M1 (20 x 5.375/1, pfet_01v8_lvt) takes 61 uA from five units of
a 25/4 pfet_01v8 source. Its drain x1p is held at the conveying copies'
drain level by the follower xmvp (gate on vcn), fed by one more unit. The
shunt xmdp (4 x 1.5/1.5) carries 18 uA with its gate on d1p, and the two
conveying copies equal it. Two long fold units (34.375/5.5) feed a fold
diode of 16 x 1.5/4, from which the static sink xmzp (36 units, 55 uA) and
m3's static share xmbp (7 units) are copied. The feedback copy xmfp (one
shunt unit) and the share sit under the cascode xmhp at the shunt's drain
voltage. m3 is 5 x 5.375/1, at M1's density, and the level shift xmlp
(6 x 5.6/0.5, 33 uA) drives M1's gate.

.. list-table:: k budget, measured at the nine corner and supply points
   :header-rows: 1

   * - term
     - range
     - drift
   * - A_ls
     - 0.9859 (ss, 1.71 V) to 0.9913
     - 0.55 %
   * - a, feedback copy over shunt
     - 0.2502 to 0.2503
     - under 0.05 %
   * - gm1/(gm3 + gds3)
     - 3.903 (ff) to 3.937 (ss)
     - 0.9 %
   * - k
     - 0.9676 to 0.9751
     -
   * - 1 - k
     - 0.025 (ss, 1.89 V) to 0.032 (ff)
     -

These come from the operating points of the rin bench on the schematic of
the second revision. The drifts sum to about 1.5 %, which the nominal Rin
absorbs (38 to 68 Ohm over the nine points), but sigma(k) over 30 seeds is
about 1.7 %, so some seeds reach k = 1 and the 30-seed rows stay open.

The conveying mirror runs at 9 uA in 4.5/0.75 pfet_01v8 pairs beside a
10 uA static source, under 6/0.5 pfet_01v8 cascodes on a replica gate vcq,
and the CMFB's static sources return the static share at the gain nodes. The
followers carry 60 uA (24 fingers), Cc is 2.6 pF and Rc res_high_po 2/3.

.. list-table:: Lag at 37 MHz on the extraction (poles bench, commit 6c3a033), tt / ss / ff
   :header-rows: 1

   * - stage
     - lag
     - budget
   * - p and sensing line d1p
     - 31.3 / 25.1 / 36.6 deg; v(d1p) peaks 2.7 / 2.9 / 2.5 dB at 58 / 66 / 52 MHz
     - 8 deg, under 1 dB
   * - conveying mirror e2p
     - 15.3 / 15.5 / 15.7 deg
     - 6 deg
   * - gain node with Cc and Rc
     - -4.8 / -9.1 / 0.4 deg
     - 5 deg
   * - follower sn
     - 7.4 / 6.6 / 8.3 deg
     - 5 deg
   * - outn, both branches (PMOS line pn within it)
     - 14.2 / 13.0 / 15.3 deg (29.0 / 22.9 / 34.9)
     - 6 deg
   * - whole loop, phase at 37 MHz
     - -152 / -139 / -165 deg
     -

The non-dominant stages lag 51 to 76 degrees at 37 MHz against the 30 that
the plan allowed, so the crossover stays at 16 to 19 MHz, where the loop
bench gives 60.5 to 68.5 degrees of phase margin and 6.2 to 7.0 dB of gain
margin. The input's resonance (M1's gate capacitance over the two gm, with
the capacitance at inp) is the largest single term, and the extraction moved
its peak from 83 to 105 MHz on the schematic down to 52 to 66 MHz.
