Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the bench and
corner that gave them; all are from the schematic.

Bias line left undriven
-----------------------

The first core netlist took vbn from a bias port that nothing drove, and the
section settled with every nfet source off. The bias block now makes vbn its
ibias pin (the 10 uA diode), so every block reads the same line.

Pfet cascodes without headroom
------------------------------

With pfet_01v8 cascodes on a gate one diode drop below vdd, the pfet copies
under them left saturation at ss -40 C. The cascodes are now pfet_01v8_lvt,
which only carry current, over wide pfet_01v8 copies, and vcp comes from its
own pfet diode in the bias block.

Narrow copies in the common-mode loop
-------------------------------------

The first CMFB copied its diode into narrow single devices at drain voltages
unlike the diode's, and the correction current came out some tens of percent
off, which moved op. The diode is now two cascoded units and each copy one
unit at the same drain voltage.

Unequal drain voltages in the conveying mirror
----------------------------------------------

The pfet mirror that carries a cell's current into the opposite gain node saw
its diode and copy at drain voltages some hundreds of millivolts apart, an
error in the conveyed current that does not cancel between the cells. Both
sides are now low-voltage cascoded, so the copies sit at equal drain voltage.

Input resistance far above its window
-------------------------------------

The rin bench gave 1138 Ohm at each input (tt_1v80_27C) against 10 to 100
Ohm. Three causes: m1 (pfet_01v8_lvt 60/0.35 at 48 uA) runs at gm/Id of
12, so 1/gm1 is 1.7 kOhm rather than the planned 900 Ohm; the level shift
between m3 and the gate of m1 lost 15 % of k to body effect; and the drain
conductance of m1 into its sensing diode adds gds1/gm_d = 0.45 to 1 - k.

Attempt 1: the level shift sits in its own p-well with the body on its source,
and the static current into m3 (xmb, w = 7.5 to 2.4) was cut until k exceeds
one by the drain-conductance term. At tt the inputs read 88 Ohm, at ss -40 C
52 Ohm and at ff 85 C 205 Ohm, because the gds1 term follows the corner. Over
30 seeds at tt the p input spreads with 20 Ohm sigma and one seed at ss nears
zero. The window is about 6 % of 1/gm1 wide in k, so the next attempt must
raise gm1 (more current, m1 nearer weak inversion) and take the gds1 term out
with a cascode on m1's drain or a lower diode impedance.

A lower input resistance costs the transient
--------------------------------------------

With k near one, the tran error at tt rose from 2.1 % to 2.6 %, and to
5.2 % once the conveying pfet mirror was lengthened (see below). The square-wave
part carries the difference, so the positive-feedback loop inside each cell
(its pole at the level-shift node, 0.5 uA into the gate of m1) is slow enough to
show at the edges. It is kept in mind for the next input-stage attempt.

Open-loop gain short of 75 dB
-----------------------------

openloop gave 61.7 dB at tt_1v80_27C and 52.6 dB at ss_1v71_m40C. Each gain
node read 4.4 Mohm, and the follower into the class-AB loop passes 0.45 of the
gain-node voltage, so the output transconductance is 0.28 mS. The pfet
cascode of the conveying mirror (lvt 8/0.5 at 0.1 V above its saturation
voltage) alone held the node near 4 Mohm.

Attempt 1: every cascode at the gain nodes was lengthened (lvt 32/1.5, nfet
8/1, CMFB 8/1 and 4/1) and vcp raised by a wider diode (w = 40). Lengthening the
conveying pfet mirror as well (32/1) gave 75.9 dB at tt, but its gate pole
raised the tran error to 5.2 %, so that mirror stays 16/0.5, and the gain
reads 72.5 dB at tt. The figures at every corner are in the README.

Gain-bandwidth short of 30 MHz
------------------------------

openloop gave 16 MHz at tt with 2.45 pF of Cc. Attempt 1: Cc of 1.25 pF gave
29.6 MHz, but the loop bench's phase margin fell to 11 degrees at tt and below
zero at ff 85 C. The non-dominant poles cost 44 degrees at 45 MHz: 31 degrees
in the output stage, where the pfet mirror (60/0.5) of the class-AB loop
carries half of the output current, and 12 degrees in the input stage
mirrors. Cc is back at 2.45 pF. Reaching 30 MHz needs the output pfet mirror
and the conveying mirrors made faster at the same offset, which is the trade
the plan's input and output budgets did not close.

Function at ff 85 C
-------------------

The tran bench at ff_1v89_85C gave 5.8 % against 3 %, with the square-wave
part the worst. With the positive-feedback ratio of the first cut (xmb w = 7.5,
input resistance near 830 Ohm) the same run gave 3.2 %, and with w = 4 it gave
4.1 %, so the error grows as k nears one. Attempt 1 made the level shift four
times stronger (2.8/2 on 2 uA) to move the pole at the gate of m1 out; that
also lowered k, and even with xmb cut to w = 1 the input read 320 Ohm at ff,
so it was not kept. The row stays open with the input-stage rework above.
