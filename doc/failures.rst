Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the bench and
corner that gave them (``signoff sim`` of that bench, schematic, no mismatch
unless a sample count is given). Attempts on a row that is still open are
numbered.

Bias line left undriven
-----------------------

The first core netlist took vbn from a bias port that nothing drove, and the
section settled with every nfet source off. The bias block now makes vbn its
ibias pin (the 10 uA diode), so every block reads the same line.

Pfet cascodes without headroom
------------------------------

With pfet_01v8 cascodes on a gate one diode drop below vdd, the pfet copies
under them left saturation at ss -40 C. The input-stage cascodes are
pfet_01v8_lvt, which only carry current, over pfet_01v8 copies, and vcp comes
from its own pfet diode in the bias block.

Narrow copies in the common-mode loop
-------------------------------------

The first CMFB copied its diode into narrow single devices at drain voltages
unlike the diode's, and the correction current came out some tens of percent
off, which moved op. The diode is now two cascoded units and each copy one
unit at the same drain voltage.

Unequal drain voltages in the conveying mirror
----------------------------------------------

The pfet mirror that carries a cell's current into the opposite gain node saw
its diode and copy at drain voltages some hundreds of millivolts apart. Both
sides are now low-voltage cascoded, so the copies sit at equal drain voltage.

Input resistance far from its window
------------------------------------

The rin bench first gave 1138 Ohm at each input (tt_1v80_27C) against 10 to
100 Ohm. m1 (pfet_01v8_lvt 60/0.35 at 48 uA) runs at gm/Id of 12, so 1/gm1
is 1.7 kOhm rather than the planned 900 Ohm. The level shift between m3 and
the gate of m1 lost 15 % of k to body effect. The drain conductance of m1 into
its sensing diode adds gds1/gm_d = 0.45 to 1 - k.

Attempt 1: the level shift sits in its own p-well with the body on its
source, and the static current into m3 (xmb) was cut until k exceeds one by
the drain-conductance term. The inputs read 88 Ohm at tt, 52 Ohm at ss and
205 Ohm at ff. Three terms moved with the corner: the 1:4 ratio of the
feedback copy (w = 1 against the diode's w = 4, at drain voltages 0.7 V apart)
by 10 %, the drain conductance of m3, which sits at 0.18 V at ff 85 C, and the
gds1 term.

Attempt 2: a cascoded sensing diode of four unit devices and a cascoded unit
feedback copy made the ratio exact and brought ss and tt together, but the two
extra nodes inside the positive-feedback loop made the square-wave part of the
tran error 46 % at tt, so they were taken out again. m1 and m3 at l = 0.5
(86 and 23 um wide, the same densities) cut the corner spread from 150 Ohm to
about 30 Ohm. The larger gate of m1 then slowed the level-shift node, and the
tran error reached 18 % at tt, until the level shift was made four times
stronger (2.8/2 on 2.8 uA). With xmb at w = 1.85 the inputs read 58, 80 and
72 Ohm at tt, ss and ff, but over 30 seeds at tt one seed read 107 Ohm
(sigma 16 Ohm).

Attempt 3: the sensing diode, feedback copy and conveying copies went from
4/1 (1/1) to 6/1.5 (1.5/1.5), which cuts the mismatch of k and of the
conveyed current. At 8/2 the phase margin fell to 53 degrees at ff, so 6/1.5
is the largest that keeps it (58 degrees). With xmb at w = 1.76 the inputs
read 50, 32 and 83 Ohm at tt, ss and ff, and 17 to 74 Ohm over 30 seeds.

Gain-node resistance
--------------------

openloop gave 61.7 dB at tt_1v80_27C and 52.6 dB at ss_1v71_m40C against
75 dB. Each gain node read 4.4 Mohm. The pfet cascode of the conveying mirror
(lvt 8/0.5, 0.1 V above its saturation voltage) held the node near 4 Mohm
alone.

Attempt 1: every cascode at the gain nodes was lengthened (lvt 48/1.5, nfet
8/1, CMFB 8/1 and 4/1) and vcp raised by a wider diode. The conveying pfet
mirror at 32/1 gave 75.9 dB at tt but slowed the transient, so it is 24/1,
which keeps its gate line under 50 um2. The output followers were widened
(90/0.5), which puts the gain nodes 30 mV lower and gave 4.8 dB more at ss.
The gain is now met at tt and ff and still short at ss -40 C, where the pfet
cascodes at the gain nodes run within 60 mV of saturation.

Attempt 2, for ss: the CMFB's pfet cascodes at the gain nodes went to 16/2,
which gave 0.8 dB at ss at no cost in phase margin (73.2 dB). Conveying
cascodes of 96/4 with a 30/1.25 mirror reached 75.3 dB at ss, but the phase
margin fell to 55 degrees at tt, and the loop gain at ff showed a second
crossing near 51 MHz: the cascode's gate capacitance puts a pole near 15 MHz
in the conveying path only, so the two paths into each gain node no longer
add in phase. Cascodes of 48/2.5 gave 73.4 dB, but the square-wave error at
ff rose to 11 %, so they stay 48/1.5.

Attempt 3, the loop-path revision (commit 03def27): the output followers
went to 180/0.5, the output reference ma to 20/1 and the output copies to
60/1, so vcmref and the gain nodes sit lower and the conveying cascodes keep
more drain voltage at ss -40 C. openloop gives 79.6, 76.8 and 78.5 dB at tt,
ss and ff, which meets the row on the schematic. The plan's 78 dB at ss is
not reached.

Gain-bandwidth short of 30 MHz
------------------------------

openloop gave 16 MHz at tt with 2.45 pF of Cc. Attempt 1: Cc of 1.25 pF gave
29.6 MHz, but the loop bench's phase margin fell to 11 degrees at tt and below
zero at ff 85 C. The non-dominant poles cost 44 degrees at 45 MHz: 31 degrees
in the output stage, where the pfet mirror of the class-AB loop carries half
of the output current, and 12 degrees in the input-stage mirrors. Cc is back
at 2.45 pF. Reaching 30 MHz needs the output pfet mirror and the conveying
mirrors made faster at the same offset, which the offset budget below forbids
with today's structure.

Attempt 2, the loop-path revision (commit 03def27, doc/loop_path.rst): the
level shift became a follower from vdd at 11 uA, which lifts the pole at
m1's gate; mxn got its own follower and runs in strong inversion, so the
output follower's gain is 0.86 and the slow pfet line carries little of the
signal. With Cc unchanged, openloop gives 17.4, 18.4 and 16.7 MHz and the loop
bench 66, 70 and 63 degrees of phase margin at tt, ss and ff.

Attempt 3: Cc of 31 um square (1.92 pF) with those stages gave 20 to 22 MHz,
but 54.3 degrees of phase margin and 6.4 dB of gain margin at ff, so Cc is
back at 2.45 pF. The poles bench shows why the margins do not follow the
stage lags alone: the sensing line's response rises 3 dB between 80 and
100 MHz, where the input's inductive rise above the positive-feedback pole
rings with the capacitance at inp, and the conveying mirror rises 3.5 dB at
100 to 130 MHz through the loop that its diode closes over the lvt cascode.
The row stays open with 16.7 MHz at ff as its best figure.

Gain margin under 10 dB
-----------------------

The loop bench's gain margin (the project's own row, 10 dB) read 6.1 dB at ff
on the first cut. Attempt 1, the revision above: 8.4, 8.7 and 8.1 dB at tt, ss
and ff. Attempt 2: the output followers' sinks at 55 uA rather than 40 uA
gave 0.25 dB more at ff and cost 0.9 dB of gain at ss, so they stay at
40 uA. Attempt 3: on the revision with the earlier 90/0.5 followers, Cc of
38 um square gave 9.6 to 10.1 dB but a crossover of only 14.6 to 15.5 MHz;
an Rc sweep (l = 1.6 to 4.8 um) traded phase margin against gain margin
without lifting both. The row stays open with 8.1 dB at ff; the peaking near
100 MHz named under gain-bandwidth is its cause.

Input resistance over mismatch at ss
------------------------------------

With the input-resistance mismatch rows at every corner, the first cut read
-9.3 Ohm at ss -40 C. Attempt 1 (commit 03def27 with xmb at 4.11/4): the level
shift became a follower from vdd, so its current no longer flows in m3 and k
keeps its value over corners. The nominal reads 49, 55 and 65 Ohm at tt, ss and
ff, and over 30 seeds 22 to 80, 8.3 to 87 and 31 to 97 Ohm. The 8.3 Ohm seed is
at the n input at ss; a higher nominal would push ff past 100 Ohm.

Attempt 2: xmb at four times its area (7.75/8) to cut its share of the spread
no longer tracked the l = 4 bias diode: 116, 157 and 104 Ohm nominal.

Attempt 3: m1's current doubled (source 200/4, m1 172/0.5, static sink 80/4,
m3 46/0.5), which would halve the spread in ohms. The diode current became the
small difference of two large static currents of opposite type and moved with
the corner: 48, 114 and 19 Ohm nominal. Both were taken out again, and
rin_n_mismatch stays open at 8.3 Ohm.

Source model drawing current in the transient
---------------------------------------------

The tran bench ran with ``uic``, so the 1 F node behind the source's 10 MOhm
started at 0 V and drew about 0.1 uA from iin for the whole run: 1 % of the
input's pk-pk, counted as error. The node now starts at the voltage of an
operating point taken first, which lowered the tran error at tt from 2.5 % to
1.4 % and at ff from 3.7 % to 2.5 %.

Output window and output resistance
-----------------------------------

The window bench showed the outc and outn pfet cascodes out of saturation as
the next section's input rose: -134 mV at tt and -217 mV at ff. They shared vcp
with the input stage, so their sources sat 0.44 V below vdd. The translinear
device xmxn had 39 mV of drain voltage at ss -40 C, because the pfet_01v8
diode of its mirror drops 1.12 V there. The output resistance was 4.9, 8.3 and
1.9 Mohm at tt, ss and ff.

Fix: the output stage makes its own cascode gate line (a vbn copy through
42 kOhm and a diode at the cascodes' density), so every cascode source sits
about 0.2 V below vdd; the cascodes are pfet_01v8 60/0.75; the mirror input is
a flipped voltage follower rather than a diode, which puts xmxn's drain a
cascode drop below vdd. The window margin is now 84, 107 and 59 mV and the
output resistance 23, 23 and 19 Mohm.

Sensing pairs of the common-mode loop at ff
-------------------------------------------

At ff 85 C the lvt pairs of the CMFB had 0.18 V across them against a
saturation voltage of 0.19 V. Their wells now sit on vdd, so body effect raises
the tail most where there is most room, the pairs are 24/1, and the diode
loads are wider. Every CMFB device keeps at least 54 mV at every corner.

Trim DAC step short
-------------------

The dac bench gave a 45 nA step at tt against 55 nA: the DAC reference copy
(w = 1.76) carried 17 % less current per micron than the w = 10 diode. The
reference is now a copy of half the width with a long channel (5/11.85), and
the step reads 55.0 nA at tt, within 3 % at ss and ff.

Raw offset twice its budget
---------------------------

The trim bench over 30 seeds gave a raw offset sigma of 988 nA at iout
against the 0.45 uA budget, and 5 seeds could not be trimmed. The offset
budget bench (``make offset-budget``) steps every device by its one-sigma
threshold mismatch: the input sensing diodes (4/1) give 305 nA each, the
outn and outc halves 380 nA each (nfet_01v8_lvt 30/1 and pfet_01v8 60/0.7 at
14 uA in weak inversion), the conveying copies about 150 nA each. Four times
the gate area on the diodes, copies and output mirror would give about
0.45 uA, but would pull the mirror and output poles down to 35 to 45 MHz,
inside the gain-bandwidth that the gbw row asks for. This is the trade that
the plan's input and output budgets did not close, and the offset rows stay
open with it.

Attempt 1: the DAC step was brought from 45 to 55 nA (Trim DAC step short),
so the trim range over 30 seeds is 1.65 to 1.77 uA rather than 1.24 to
1.45 uA; 2 seeds instead of 5 were left untrimmable in the next sign-off run.

Attempt 2: the sensing diode and its copies went to 6/1.5 (Input resistance,
attempt 3). The sign-off run of the schematic at commit 0eccb10 gave a raw
offset sigma of 870 nA over 30 seeds, and the offset budget bench at the same
commit 742 nA (linear, kit mismatch). Two seeds (raw -2681 and -1770 nA)
still lie beyond the trim range, so offset_trimmed reads 1007 nA at worst.

The stretch row offset_drift follows the raw offset: 25 of 30 seeds drift by
more than 40 nA (up to 449 nA) between 27 C and -40 C or 85 C, at the trimmed
code. No attempt has been made on it.

Attempt 3, the loop-path revision (commit 03def27): the output copies went to
60/1 at the same current and carry the signal of a follower with a gain of
0.86. The trim bench over 30 seeds at tt gives a raw offset sigma of 693 nA
(-1274 to 1382 nA) and trims every seed to 26 nA or less, so offset_trimmed
is met. The offset budget bench at the same commit gives 672 nA linear: input
cells 267 and 268 nA, conveying mirrors 340 nA, outn 307 nA and outc 305 nA,
CMFB 69 nA. The plan's 0.45 uA is not met. offset_drift reads up to 295 nA
(24 of 30 seeds over 40 nA).

Input resistance and output window at the crossings
---------------------------------------------------

``make crossings`` on the schematic of commit 9d2646f gave -12.3 Ohm at both
inputs at ss -40 C and 1.89 V, and 112.7 Ohm at ff 85 C and 1.71 V. Cause: the
input level p follows vdd through m3, the level shift and m1, while the
sensing diode holds m1's drain, so m1's drain conductance term gds1 Zd moves
with the supply. A cascode on the feedback copy took 6 of the 67 Ohm swing
off, m1 and m3 at l = 1 made it worse, and an lvt level shift cut the swing to
21 Ohm but left the output window 1 to 14 mV of margin. None was kept; the fix,
a drain cascode on m1 with room made for it, is not built. The same run gave
-18.8 mV of output window margin at ff 85 C, 1.89 V with high R and C, where
the 42 kOhm res_high_po of the output cascode gate line sits at its high
corner. Not mended; both are listed (Crossings).

Drawn core short of gain at ss and refused by LVS
-------------------------------------------------

The first drawing of eucaph_core gave 73.4 dB of open-loop gain at ss (core
gain bench on its extraction) against 75 dB; the schematic rewritten with the
drawn fingers and no parasitics gave the same 73.4 dB, so the cause is the
split of wide devices into fingers, whose current ratios against the
undrawn bias block move in the kit's models. Wider fingers on the sources,
sinks, pmos mirrors, followers and CMFB cascodes gave 78.6, 75.09 and 77.7 dB
at tt, ss and ff. LVS refuses the drawing against circuit/ because the
schematics still hold the estimated wire-load capacitors, which are ideal
elements; it matches a copy without them. Neither the drawing nor that
change has landed yet.

The estimated wire loads have since left the input and output schematics, and
LVS matches the drawing. With the finger changes below the core gain bench
read 74.87 dB at ss on the extraction (``signoff sim signoff/eucaph_core.toml
core_gain`` on the working tree before commit 6da16d7); the CMFB's static
cascodes at the gain nodes (xmhp, xmhn) went from 16/2 to 24/3, which lifts
their stack's output resistance by about half, and the core gain reads 78.8,
75.3 and 77.6 dB at tt, ss and ff on the extraction (the sign-off run of
signoff/eucaph_core.toml that ``.ci/run`` made on commit 6da16d7).

Input resistance on the drawn core
----------------------------------

The first sign-off run on the extraction (``signoff run signoff/eucaph.toml
--only spec`` on the working tree before commit 6da16d7) gave 6.7, 54.9 and
4.8 Ohm at p (tt, ss, ff) and 14.6, 61.5 and 13.2 Ohm at n, against 52, 55 and
68 Ohm on the schematic of single devices (``signoff sim --schematic``, same
tree), and down to -44 Ohm over 30 seeds at tt. The drawing split each
device into fingers whose widths differ from the schematic's single devices
(the feedback copy as two 0.75 um fingers against the diode's two of 3 um),
and the kit's models are binned by width, so a and the static currents moved.
Fix: the sensing diode, its copies and the feedback copy are 1.5 um units, the
input cell's schematic gives every device as drawn (m), and xmb was tuned
again on the drawn fingers to two of 2.43/4. The rin bench then reads 27.3,
68.7 and 72.8 Ohm at p and 35.3, 74.8 and 82.1 Ohm at n on the extraction (the
sign-off run of ``.ci/run`` on commit 6da16d7), and 27.9, 69.4 and 73.5 Ohm on
the schematic with the same fingers (``signoff sim --schematic`` on the
circuits of that commit). Single devices gave a smaller spread between
corners (52 to 68 Ohm), but only the drawn fingers are signed off. The n input reads higher than p on the
extraction above 100 Hz only, where the gain nodes' wiring differs.
Over 30 seeds at each corner (the sign-off run of ``.ci/run`` on commit
6da16d7) p reads -0.75 to 121.5 Ohm and n 18.2 to 119.4 Ohm, 7 of 90 seeds
outside 10 to 100 Ohm at each input, so both mismatch rows stay open.

Output window at ff on the drawn core
-------------------------------------

The window bench on the extraction (``signoff sim`` on the working tree before
commit 6da16d7) gave -237 mV at ff with +5 uA into the next section: the outp half's nfet cascode xmcp was in triode, carrying 33 uA
against 25 uA on the schematic. The output reference xma was drawn as two
10 um fingers against the 5 um fingers of the output copies, so the quiescent
current of the class-AB halves rose by a third at ff. xma is now four 5 um
units, and the window bench reads 77.5, 27.4 and 52.7 mV at tt, ss and ff on
the schematic with drawn fingers (``signoff sim --schematic`` on the circuits
of commit 6da16d7) and 77.5, 29.5 and 52.8 mV on the extraction (the sign-off
run of ``.ci/run`` on that commit).

Phase margin of the drawn core at ff
------------------------------------

The loop bench on the extraction (``signoff sim`` on the working tree before
commit 6da16d7, as are the Rc trials below) gave 53.0 degrees at ff against
55, with 56.5 at tt and 60.9 at ss; the extraction puts about 160 fF of wiring on each
sensing line (d1p, d1n) and 100 fF on the output stage's pmos gate line.
Rc of 2/3.6 and 2/4.8 gave 54.5 and 55.9 degrees at ff. Rc of 2/6 (about
1.2 kOhm, its zero with Cc near 55 MHz) gave 57.2, 62.2 and 67.8 degrees at ff,
tt and ss, and 2/7.2 gave 58.5 degrees with 0.7 dB less gain margin; 2/6 is
kept, and the square wave's overshoot at ff fell from 44 to 36 %. The sign-off
run of ``.ci/run`` on commit 6da16d7 (extraction) reads the same 57.2, 62.2
and 67.8 degrees, and a gain margin of 7.0, 6.8 and 6.4 dB at ff, tt and ss.

Common-mode loop and window benches on the extraction
-----------------------------------------------------

The cmfb bench broke the common-mode loop between the core's blocks, which the
flat extraction no longer has, and the window bench saved device probes by
their schematic names, which the extraction renumbers. The CMFB pairs' drains
(cmd) and their diode (cmg) are now separate ports, joined in the section, and
the cmfb bench opens the loop there in current. The window bench solves every
sweep point again as an operating point, writes every device with ngspice's
show, checks that the point's output current equals the sweep's within 1 nA
and counts every conducting device of the core.


Input resistance bench with a shared bias
-----------------------------------------

The rin bench drove the p input of one core and the n input of a second core
in the same ac analysis, with both cores on one bias block. The model bench,
whose first deck put four cores on one bias, read 60.6 Ohm at p at ff where
the rin bench read 72.8, and a lone core with the other drives set to zero read
66.2; with only the p core driven, the undriven n core's input read -12.5
Ohm. The driven core's gain nodes swing and move the shared bias lines through
the gate capacitances, and those lines set the other core's input cell. Every
core of the rin and openloop benches, and of the model bench's core deck, now
has its own bias block, as in the section. ``signoff sim`` on the working tree
before the model's commit reads 22.4, 64.2 and 60.6 Ohm at p and 40.2, 79.3
and 94.2 Ohm at n at tt, ss and ff, where the shared bias gave 27.3, 68.7 and
72.8 at p and 35.3, 74.8 and 82.1 at n. Over 30 seeds the n input now reads
up to 135.1 Ohm at ff, so rin_n_mismatch stays pending with these figures.


Second revision
---------------

The attempts below are numbered afresh for the second revision. Every figure
is from ``signoff sim`` on the schematic, no mismatch unless a sample count
is given; the scratch copies of each attempt are not kept.

Input resistance over the supply range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the drawn core of 2de0b0c the input resistance fell by 420 to 750 Ohm per
volt of supply and read -71 Ohm at ss -40 C with 1.89 V. The input level
follows vdd while M1's drain sat on the sensing diode, so gds1 Zd fell by 0.04
to 0.11 over 1.71 to 1.89 V (Loop path, poles and offset, input cell budget).

1. A flipped follower at M1's drain (xmv, gate on vcn, fed by a unit of M1's
   source), the static sink and m3's static share folded from units of M1's
   source, M1 at l = 0.5 with five source units. Rin moved by 3 Ohm over the
   supply at tt, but read 83 to 152 Ohm over the corners: m3, a diode whose
   drain-source voltage is its own Vsg (0.26 V at ff), had gds3/gm3 rising from
   4 % at ss to 8 % at ff.
2. M1 and m3 at l = 1 (20 and 5 fingers of 5.375 um), the static share 7 of 8
   fold units, the sink 36, the level shift 4 fingers. Nominal Rin 36.1 to
   55.0 Ohm at p and 37.1 to 53.8 at n at every corner and supply end, met.
   The sensing line peaked by 4.4 to 4.7 dB (M1's gate area grew 2.5 times
   while the level shift kept 11 uA), and each cell's offset term rose from
   286 to 468 nA, because the fold carried its own error 4.5 times into the
   55 uA sink.
3. The level shift at 6 x 5.6/0.5 with 33 uA, two fold units at 34.375/5.5
   (the same W/L, longer), a fold diode of 16 units. Nominal Rin 38.2 to 67.9
   Ohm at p and 39.4 to 67.6 at n at the nine points; peaking 2.4 to 2.8 dB;
   each cell's offset term 364 nA. This is the cell as built.

The nominal rows are met on the schematic, and on the extraction (42.1 to
77.1 Ohm over the nine points in the sign-off run on commit 6c3a033). The input's peaking is the
resonance of its inductance (M1's gate capacitance over gm1 times the level
shift's gm, about 4.7 uH by hand) with the capacitance at inp, not a pole of
the sensing line alone.

Input resistance over mismatch, second revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1 - k is now 0.025 to 0.032, because 1/(gm1 + gds1) is 1.2 to 1.7 kOhm (not
the 500 to 760 Ohm that the plan took from weak inversion), so each 1 % of k
moves Rin by 12 to 17 Ohm. sigma(k) is about 1.7 %, set by the single
1.5/1.5 feedback copy against the four-unit shunt.

1. Attempt 2 above, 30 seeds: p 13 to 193 Ohm at tt, 5 to 695 at ss and 20
   to 2408 at ff; n -1762 to 77, -988 to 71 and -2234 to 87. Seeds near two
   sigma cross k = 1.
2. Attempt 3 above (1 - k raised by about 0.005 through the fold units'
   length): p 24 to 263, 9 to 155 and 39 to 2322 Ohm; n -1246 to 82, -822 to
   74 and -2102 to 95; 11 of 90 values at p and 17 of 90 at n outside 12 to
   95 Ohm.
3. The plan's remedies cost more than the power left: twice gm1 takes about
   120 uA more, and a feedback pair at 0.6 % takes several times the gate area
   on the sensing line. Neither was built; rin_p_mismatch and rin_n_mismatch
   stay pending with the figures of the sign-off run.

Gain-bandwidth and gain margin, second revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conveying mirror now runs at 9 uA in 4.5/0.75 pairs beside a static
source, with pfet_01v8 cascodes on a replica gate (vcq); the followers carry
60 uA with their width scaled.

1. Cc 1.15 pF with Rc of 581 Ohm (w = 2, l = 2) on the old conveying mirror:
   30.3 MHz at ff, 29 degrees of phase margin and 2.9 dB of gain margin. The
   pole at f2p (the old 48/1.5 lvt cascode's gate) came into the loop.
2. The small pfet cascodes on vcq and Cc 0.8 pF: 37.3 MHz at ff, 14.5
   degrees and 1.6 dB. The sensing line (21 degrees at 37 MHz) and the
   conveying mirror (16) took the whole budget.
3. The half-current mirror, faster followers and Cc 0.8 pF: 35.4 MHz at ff,
   26 degrees and 2.9 dB, and the square wave's error rose to 22 to 60 %.
   Rejected.

With the input cells of the section above, Cc 2.6 pF (w = l = 36) and Rc at
w = 2, l = 3 give 17.0 to 19.3 MHz, 66 to 74 degrees and 7.4 to 8.9 dB over
the corners on the schematic; the ss low-C crossing gives 63.1 degrees and
7.4 dB. The lags at 37 MHz add to about 60 degrees against the 30 that a
37 MHz crossover allows: the sensing line 19 to 27, the conveying mirror 11,
the output path 12 to 14 (its PMOS line 21 to 30), the follower 6 to 7.
gbw and gain_margin stay pending with the figures of the sign-off run.

Trim range short of the raw offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the second revision's input cells, seed 25 of the trim bench read a raw
offset of -2098 nA on the extraction, beyond the 1705 nA that 31 codes of
55 nA reach, so that seed could not be trimmed (a first sign-off run on the circuits of
commit 1a19b80, stopped before its end). The cells' offset terms grew from 286 to
364 nA each with the fold. The DAC's reference copy in the bias block went
from l = 11.85 to l = 9.3, which gives 70.5 / 69.1 / 71.5 nA a code at tt /
ss / ff (dac bench), and the production procedure's LSB went to 70 nA. Every
seed is now trimmed to 33.5 nA or less, against a bound of half the largest
step (35.3 nA at tt in the model bench).


Drawn section
-------------

All-pass capacitor as one plate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic's C was one cap_mim_m3_1 of 99.85 um square, which the kit's
KLayout deck refuses (capm.6: no MIM plate wider than 40 um). C is now nine
units of 33.14 um in a 3 by 3 array, which give the same 20.00 pF, and the
schematic, the benches that build the section inline and the benches' kit
reference (one unit, times nine) follow the drawing.

False coupling over the capacitor's top plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the kit generator's full top contact, Magic's extraction put 0.88 pF
between iin and p, because it counts metal4 over a MIM plate as coupling to
the bottom plate although the top plate lies between them; a full-length
contact strip still left 72 fF, and the -90 degree frequency at ff read
-2.30 % on the macro (macro_f90 by ``signoff sim`` of the macro's
configuration on its first drawings). Each top plate is now contacted over
0.66 um by 2 um at one corner and the contacts are joined by a narrow metal4
bus in the gaps between the rows, which leaves 13.7 fF from iin to p and
-1.957 % at ff (``signoff run signoff/eucaph_macro.toml`` on the drawing of
commit cdd073a).

Trim DAC step after the bias block was drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias block's ibias diode is drawn in 5 um fingers, and the kit's models
are binned by finger width, so with the schematic stating the drawn fingers
the DAC's step rose from 70.5 to 73.35 nA at tt (dac bench, schematic). The
reference copy xmn4 went from l = 9.3 to l = 9.68, which gives 70.5 nA at tt
again. The same fingers raised the section's supply power from 1.278 to
1.284 mW at tt (startup bench on the extracted blocks), under the 1.3 mW
limit.

Benches that named devices of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the macro's flat extraction the headroom bench stopped, because its post
picked out the DAC's code drivers and switches by their schematic names, and
the model bench stopped, because the noise bench looked for R as xdut.xr. The
extraction renumbers every device. The headroom post now takes the switches by
their drawn sizes (0.42/0.15, 0.84/0.15 and 0.84/0.35, which only the DAC
uses), and the noise bench takes R as the one res_high_po from iin to n in the
subcircuit eucaph, whatever its name.

Window bench on the macro and the compensation fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run on the macro (``.ci/run`` on commit a006f68) ended with two
errors. The window bench's post picked the core's devices by the name prefix
m.xdut.xcore., which the macro's flat extraction does not have, so both
window rows gave no value. It now counts every device of the section under
test and leaves out the DAC's code drivers and switches by their drawn sizes,
as the headroom bench does. The planted compensation fault draws the core's
Cc three times too large, and the core's capacitor column then rose into the
metal4 line that carries iout from the core's outc trunk at a fixed height
above the trunk's foot, which shorted iout to vss, so the macro could not be
extracted and the fault was not caught. The macro's script now reads the
top of the core's metal4 right of the outc trunk and carries the trunk up
past it; the macro with the fault extracts and matches its schematic.

Loop with the macro's wiring on p
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro adds 212 fF on p (187 fF of it the MIM bottom plates over the
substrate), 18.7 fF between p and n, 13.3 fF on n and 48.8 fF on op to what
the blocks' own extractions hold. The loop bench, with these as lumped
capacitors, gives a gain margin of 5.86 / 5.29 / 6.10 dB at tt / ss / ff
against 6.69 / 6.05 / 6.94 with the earlier estimate of 50 fF on each of iin,
p and n, and a phase margin of 63.6 / 67.8 / 59.9 degrees (``signoff sim`` of
the loop bench on commit a006f68). The square wave's overshoot on the macro
read 31.6 % at tt against 21.9 % with the blocks extracted and no macro
wiring (tran bench on a clone of commit bce389a). The bottom plates belong on
the low-impedance input by the plan, and cap_mim_m3_1 is the specification's
capacitor, so this is not mended; gain_margin stays pending with these
figures.

Open-loop gain with slow transistors hot
----------------------------------------

The gain row was met at the three corners, where slow transistors are only
cold. Run at both ends of the supply and temperature ranges at each corner
(the row gain_ranges, openloop on the extracted core of commit b564d9d), it
gave 70.45 dB at ss with 1.71 V and 85 C, 72.28 dB at ss with 1.89 V and
85 C and 74.12 dB at tt with 1.71 V and 85 C, against 75 dB. There the CMFB's
static sources into the gain nodes (xmsp and xmsn, 28/4 on vbp) sat 4 mV out
of triode against 74 mV at ss -40 C, and their cascoded branch fell from 49
to 23 MOhm, below the conveying branches' 52 and 63 MOhm, so each gain node
fell from 18 to 12 MOhm (schematic). vcp came from a pfet_01v8 diode of 40/1
at a seventh of the current density of the lvt cascodes that it biases, and
the room under those cascodes, the diode's drop less the cascode's, shrank by
about 75 mV from -40 to 85 C at every process corner (schematic).

Fix: vcp comes from an lvt diode of 1/2.5, the cascodes' own type, so its
threshold follows theirs over process and its overdrive grows when hot. At
1.71 V the static source keeps 145 to 200 mV and the cascode 130 to 240 mV at
the twelve points of the row on the schematic. On the schematic, pfet_01v8
diodes of 10/4, 10/2, 10/1.5, 10/1 and two 10/1 fingers and lvt diodes of
1/2 to 1/4 were also tried: 10/4 and lvt 1/4 left the cascode in triode at
1.71 V (72.3 and 71.5 dB), two 10/1 fingers left the source 43 mV at ss 85 C
(73.4 dB), and the others gave a worst gain of 75.2 to 75.9 dB. With 1/2.5 the
extracted core gives 75.93 dB at ss with 1.71 V and 85 C and 75.94 dB at ff
with 1.71 V and 85 C, the least of the twelve points (row gain_ranges in
the sign-off run inside ``.ci/run`` on commit d2d30fb). What is left at
85 C is the conveying branches, whose short cascodes hold about 40 to
65 MOhm.

The redrawn bias block renumbers the devices of every extraction that holds
it, so the rin bench's seeds draw other values with the input cells
unchanged: in that run 4 of 180 seeds fall outside 10 to 100 Ohm, all at p,
against 15 of 180 in the sign-off run on commit a006f68, and rin_n_mismatch
is met on this draw.

The new crossings at ss 85 C found the outp half's pfet cascodes in triode at
1.71 V (headroom -13.4 mV, output window -49.3 mV, ``make crossings`` on
commit 23620fb), because op rises to 1.39 V on its termination diode. The
openloop bench on the schematic of commit b564d9d, before the new diode, put
the same cascode 68 mV into triode there, and the change leaves the output
stage and op's termination as they were. Not mended; listed in the pending
list (Crossings).
