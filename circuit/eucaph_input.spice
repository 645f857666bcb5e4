* eucaph_input: two positive-feedback class-A input cells and the gain nodes

.subckt eucaph_input inp inn gp gn vbp vbn vcn vcp vdd vss

* p cell, every device given as drawn (finger width and m, with mult so that the
* kit's mismatch sees all the fingers), because the input resistance rests on
* ratios that move with the finger width
xmsp inp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=5 mult=5
* 61 uA in five units of the 12.3 uA source, long for matching; every static
* current that sets k is another unit of this device on vbp
xm1p x1p g1p inp inp sky130_fd_pr__pfet_01v8_lvt w=5.375 l=1 ad=1.55875 as=1.55875 pd=11.33 ps=11.33 m=20 mult=20
* common gate at l = 1, because at l = 0.5 the drain conductance of m3 moved
* k by 0.02 between ss and ff; twenty fingers keep it at the density of m3
xmtp d1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
* one unit feeds the flipped follower
xmvp d1p vcn x1p vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
* follower at the density of the conveying cascodes, so m1's drain sits at
* the level of c1p and c2p (0.36 V at tt) and no longer follows vdd
xmdp x1p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
* shunt, 18 uA; its gate d1p is the sensing line
xmzp x1p fdp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=36 mult=36
* static sink at m1's drain, 4.5 source units folded through fd
xmop fdp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.375 l=5.5 ad=9.96875 as=9.96875 pd=69.33 ps=69.33 m=2 mult=2
* two fold units at the source's w/l; the longer l cuts their error, which the
* fold carries 2.25 times into the sink, and l = 5.5 also sets 1 - k (ff 85 C near 68 ohm)
xmqp fdp vcn fsp vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
* cascode puts the fold diode at the drain voltage of its copies
xmnp fsp fdp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16
* fold diode, sixteen units, sized for its share of the offset
xmbp h3p fdp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=7 mult=7
* static share of m3, seven units of the fold; tuned on k
xmfp h3p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* feedback copy, one of the shunt's four units, so a = 1/4
xmhp g3p vcn h3p vss sky130_fd_pr__nfet_01v8 w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
* cascode holds the feedback copy and the static share at the shunt's drain voltage
xm3p g3p g3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.375 l=1 ad=1.55875 as=1.55875 pd=11.33 ps=11.33 m=5 mult=5
* same fingers as m1, a quarter of its current, so k = a i(m1) / i(m3)
xmlp vdd g3p g1p g1p sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=6 mult=6
* level shift, a follower from vdd in its own p-well with the body on its source;
* short and wide, because m1's gate capacitance over its gm is the input's main
* inductance, which rings with the capacitance at inp
xmcp g1p vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=6 mult=6
* 33 uA from vbn for the follower's gm; this current stays out of k
xmc1p c1p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
* conveying copies equal the shunt and sit at its drain voltage, so each carries
* 18 uA and m1's whole signal
xmk1p gp vcn c1p vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks i(p) from gp, cascoded for the gain node resistance
xmc2p c2p d1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmk2p e2p vcn c2p vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsep e2p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=4 mult=4
xmedp u2p e2p vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.75 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=2 mult=2
xmhdp e2p vcq u2p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpcp f2p e2p vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.75 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=2 mult=2
xmkcp gn vcq f2p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the long static source carries half of the copy's current, so the mirror runs
* at 9 uA with a quarter of the gate area at l = 0.75; the static share comes back
* at the gain node from the cmfb's static source
* small pfet_01v8 cascodes keep the gate load on u2 and f2 low, and at the gain
* node they still give a higher output resistance than 48/1.5 lvt ones did; their
* gate vcq comes from the replica below

* n cell
xmsn inn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=5 mult=5
xm1n x1n g1n inn inn sky130_fd_pr__pfet_01v8_lvt w=5.375 l=1 ad=1.55875 as=1.55875 pd=11.33 ps=11.33 m=20 mult=20
xmtn d1n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmvn d1n vcn x1n vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmdn x1n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmzn x1n fdn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=36 mult=36
xmon fdn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34.375 l=5.5 ad=9.96875 as=9.96875 pd=69.33 ps=69.33 m=2 mult=2
xmqn fdn vcn fsn vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmnn fsn fdn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16
xmbn h3n fdn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=7 mult=7
xmfn h3n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmhn g3n vcn h3n vss sky130_fd_pr__nfet_01v8 w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
xm3n g3n g3n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.375 l=1 ad=1.55875 as=1.55875 pd=11.33 ps=11.33 m=5 mult=5
xmln vdd g3n g1n g1n sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=6 mult=6
xmcn g1n vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=6 mult=6
xmc1n c1n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmk1n gn vcn c1n vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2n c2n d1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmk2n e2n vcn c2n vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsen e2n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=4 mult=4
xmedn u2n e2n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.75 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=2 mult=2
xmhdn e2n vcq u2n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpcn f2n e2n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.75 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=2 mult=2
xmkcn gp vcq f2n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* conveying cascode gate
xmqs vcq vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqd vcq vcq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 uA into a cascode-type diode at about fifteen times the density, so the mirror keeps
* about 0.25 V across it at every corner

* compensation
xrcp gp gp_rc vss sky130_fd_pr__res_high_po w=2 l=3
xccp gp_rc vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xrcn gn gn_rc vss sky130_fd_pr__res_high_po w=2 l=3
xccn gn_rc vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* 2.6 pF sets the unity-gain frequency; rc is short, because the loop gain above
* its zero (gm_eff rc) is highest at ss with high r and caps the gain margin there

* no wire loads here: the core is drawn, and its extraction carries them
.ends eucaph_input
