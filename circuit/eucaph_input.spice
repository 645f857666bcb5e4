* eucaph_input: two positive-feedback class-A input cells and the gain nodes

.subckt eucaph_input inp inn gp gn vbp vbn vcn vcp vdd vss

* p cell, every device given as drawn (finger width and m, with mult so that the
* kit's mismatch sees all the fingers), because the input resistance rests on
* ratios that move with the finger width
xmsp inp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=4 mult=4
* 50 uA source, long for matching, its gate is a quiet line
xm1p d1p g1p inp inp sky130_fd_pr__pfet_01v8_lvt w=5.375 l=0.5 ad=1.55875 as=1.55875 pd=11.33 ps=11.33 m=16 mult=16
* common gate, wide for gm near weak inversion, own well on its source;
* l = 0.5 keeps its drain conductance a small, steady part of 1 - k
xmzp d1p vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=2 mult=2
* static 30 uA of m1, long so its error stays small
xmdp d1p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
* signal diode, 18 uA; 6/1.5 is the largest gate line that the phase margin
* allows, while k and the offset would take more area
xmfp g3p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* feedback copy, one of the diode's four units, so a = 1/4 at every corner
xmbp g3p vbn vss vss sky130_fd_pr__nfet_01v8 w=2.43 l=4 ad=0.7047 as=0.7047 pd=5.44 ps=5.44 m=2 mult=2
* static share of m3, sets k; tuned on the drawn fingers so that k exceeds one by
* the drain conductance term of m1 (gds1 / gm of the diode)
xm3p g3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.5 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 m=4 mult=4
* at the density of m1, so k follows a i(m1) / i(m3) over corners
xmlp vdd g3p g1p g1p sky130_fd_pr__nfet_01v8 w=5.6 l=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=2 mult=2
* level shift, a follower from vdd, sets vdd - v(inp); own p-well in deep n-well
* with the body on its source, because body effect would take 15 % off k.
* its current stays out of m3, so k and the input resistance no longer move with it
xmcp g1p vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=2 mult=2
* 11 uA puts the pole at the gate of m1 near 190 MHz: above it the input turns
* inductive and rings with the capacitance at inp inside the section loop
xmc1p c1p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmk1p gp vcn c1p vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks i(p) from gp, cascoded for the gain node resistance
xmc2p c2p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmk2p e2p vcn c2p vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmedp u2p e2p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmhdp e2p vcp u2p vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpcp f2p e2p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmkcp gn vcp f2p vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* low-voltage cascodes on both sides put every copy at the same drain voltage;
* the pfet_01v8 pair is wide so e2 leaves room for the nfet cascode at ss -40 C,
* and the lvt cascodes only carry the current; l = 1 and longer, because at
* l = 0.5 the pfet side alone held each gain node near 4 Mohm; the mirror gate
* line is kept under 50 um2 for its pole

* n cell
xmsn inn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=4 mult=4
xm1n d1n g1n inn inn sky130_fd_pr__pfet_01v8_lvt w=5.375 l=0.5 ad=1.55875 as=1.55875 pd=11.33 ps=11.33 m=16 mult=16
xmzn d1n vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=2 mult=2
xmdn d1n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmfn g3n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbn g3n vbn vss vss sky130_fd_pr__nfet_01v8 w=2.43 l=4 ad=0.7047 as=0.7047 pd=5.44 ps=5.44 m=2 mult=2
xm3n g3n g3n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.5 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 m=4 mult=4
xmln vdd g3n g1n g1n sky130_fd_pr__nfet_01v8 w=5.6 l=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=2 mult=2
xmcn g1n vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=2 mult=2
xmc1n c1n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmk1n gn vcn c1n vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2n c2n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmk2n e2n vcn c2n vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmedn u2n e2n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmhdn e2n vcp u2n vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpcn f2n e2n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmkcn gp vcp f2n vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* compensation
xrcp gp gp_rc vss sky130_fd_pr__res_high_po w=2 l=6
xccp gp_rc vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xrcn gn gn_rc vss sky130_fd_pr__res_high_po w=2 l=6
xccn gn_rc vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* 2.45 pF sets the unity-gain frequency; about 1.2 kOhm puts the zero near 55 MHz,
* which the drawn core needs for its phase margin at ff 85 C

* no wire loads here: the core is drawn, and its extraction carries them
.ends eucaph_input
