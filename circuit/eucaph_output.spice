* eucaph_output: two cascoded class-AB halves and the copy of outn

.subckt eucaph_output gp gn sp sn outp outn outc vcmref vbp vbn vcn vcp vdd vss

* translinear reference
xmsk vk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA into the stack
xmb vk vk vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=4 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xma vcmref vcmref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* a third of the output devices; vcmref is the quiescent level of the follower outputs

* output pmos cascode gate
xmsc vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmrc vcpo vcpo rtop vdd sky130_fd_pr__pfet_01v8 w=20 l=0.75 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrc vdd rtop vss sky130_fd_pr__res_high_po w=1 l=128
* own bias line, made from a 5 uA vbn copy through 42 kOhm and a diode at the density
* of the cascodes, so every cascode source sits about 0.2 V below vdd; the resistor
* falls at ff and rises at ss, which shares the top of the output window evenly
* between mirror and cascode at each corner

* outn half, driven from gn
xmfn vdd gn sn vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.6 ps=360.6
* follower keeps the gain node free of the loop current; wide, so that gn sits about
* 30 mV lower, which the gain node's own devices need at ss -40 C
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* sn drives only the gates of mon, moc and the cmfb pair, so its follower gain is 0.86
xmfxn vdd gn xn vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.6 ps=360.6
xmtxn xn vbn vss vss sky130_fd_pr__nfet_01v8 w=33 l=4 ad=9.57 as=9.57 pd=66.6 ps=66.6
* mxn has a follower of its own; when it shared sn, its source took half of the
* follower's signal
xmon dn sn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcn outn vcn dn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
* 15 uA quiescent sink, low overdrive for the loop headroom
xmxn hn vk xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* upper device of the loop, its current feeds the pfet side. mxn and mb run in strong
* inversion, so the slow pfet line carries about a fifth of the small signal and
* mxn loads its follower little; the quiescent current is still set by the loop
xmdn hn pn vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.7 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmgn pn vcpo hn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmsn pn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
* mdn is not a diode: mgn and msn close it as a flipped voltage follower, because a
* pfet_01v8 diode drop (1.12 V at ss -40 C) put mxn's drain within 40 mV of its source.
* hn now sits a cascode drop below vdd. mdn carries msn's 5 uA on top of mxn's current,
* so the copies are 3/4 of it and the output halves still rest at mxn's current.
* mgn is small, so the pole at hn stays well above the one at pn.
xmpn qn pn vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.7 ad=17.4 as=17.4 pd=120.6 ps=120.6
* l = 0.7 rather than 0.5: the slower gate line takes loop gain off near 50 MHz, where
* the section loop rang after square-wave edges at ff 85 C, and the pair matches better
xmkn outn vcpo qn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.75 ad=17.4 as=17.4 pd=120.6 ps=120.6
* pfet_01v8 cascode: four times the output resistance of an lvt one at this length

* outc, the same gates as outn
xmoc dc sn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcc outc vcn dc vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmpc qc pn vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.7 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmkc outc vcpo qc vdd sky130_fd_pr__pfet_01v8 w=60 l=0.75 ad=17.4 as=17.4 pd=120.6 ps=120.6

* outp half, driven from gp
xmfp vdd gp sp vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.6 ps=360.6
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmfxp vdd gp xp vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.6 ps=360.6
xmtxp xp vbn vss vss sky130_fd_pr__nfet_01v8 w=33 l=4 ad=9.57 as=9.57 pd=66.6 ps=66.6
xmop dp sp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcp outp vcn dp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmxp hp vk xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp hp pp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.7 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmgp pp vcpo hp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmsp pp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmpp qp pp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.7 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmkp outp vcpo qp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.75 ad=17.4 as=17.4 pd=120.6 ps=120.6

* wire loads
cwsn sn vss 20f
cwsp sp vss 20f
cwxn xn vss 10f
cwxp xp vss 10f
cwpn pn vss 20f
cwpp pp vss 20f
cwoutn outn vss 40f
cwoutp outp vss 40f
cwoutc outc vss 60f
.ends eucaph_output
