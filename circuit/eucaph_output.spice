* eucaph_output: two cascoded class-AB halves and the copy of outn

.subckt eucaph_output gp gn sp sn outp outn outc vcmref vbp vbn vcn vcp vdd vss

* every device is given as drawn (finger width and m, with mult so that the kit's
* mismatch sees all the fingers)

* translinear reference
xmsk vk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
* 5 uA into the stack
xmb vk vk vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=4 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xma vcmref vcmref vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* a third of the output devices, in units of their finger width so that the ratio
* holds under the kit's binned models; vcmref is the quiescent level of the follower outputs

* output pmos cascode gate
xmsc vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmrc vcpo vcpo rtop vdd sky130_fd_pr__pfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xrc vdd rtop vss sky130_fd_pr__res_high_po w=1 l=128
* own bias line, made from a 5 uA vbn copy through 42 kOhm and a diode at the density
* of the cascodes, so every cascode source sits about 0.2 V below vdd; the resistor
* falls at ff and rises at ss, which shares the top of the output window evenly
* between mirror and cascode at each corner

* outn half, driven from gn
xmfn vdd gn sn vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.5 ad=3.2625 as=3.2625 pd=23.08 ps=23.08 m=24 mult=24
* follower keeps the gain node free of the loop current; wide, so that gn sits about
* 30 mV lower, which the gain node's own devices need at ss -40 C
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
* sn drives only the gates of mon, moc and the cmfb pair, so its follower gain is 0.86;
* 60 uA with the width scaled with it keeps gn's level and moves sn's pole up
xmfxn vdd gn xn vss sky130_fd_pr__nfet_01v8_lvt w=5.625 l=0.5 ad=1.63125 as=1.63125 pd=11.83 ps=11.83 m=32 mult=32
xmtxn xn vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=3 mult=3
* mxn has a follower of its own; when it shared sn, its source took half of the
* follower's signal
xmon dn sn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xmcn outn vcn dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6
* 15 uA quiescent sink, low overdrive for the loop headroom
xmxn hn vk xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* upper device of the loop, its current feeds the pfet side. mxn and mb run in strong
* inversion, so the slow pfet line carries about a fifth of the small signal and
* mxn loads its follower little; the quiescent current is still set by the loop
xmdn hn pn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xmgn pn vcpo hn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmsn pn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
* mdn is not a diode: mgn and msn close it as a flipped voltage follower, because a
* pfet_01v8 diode drop (1.12 V at ss -40 C) put mxn's drain within 40 mV of its source.
* hn now sits a cascode drop below vdd. mdn carries msn's 5 uA on top of mxn's current,
* so the copies are 3/4 of it and the output halves still rest at mxn's current.
* mgn is small, so the pole at hn stays well above the one at pn.
xmpn qn pn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
* l = 0.7 rather than 0.5: the slower gate line takes loop gain off near 50 MHz, where
* the section loop rang after square-wave edges at ff 85 C, and the pair matches better
xmkn outn vcpo qn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
* pfet_01v8 cascode: four times the output resistance of an lvt one at this length

* outc, the same gates as outn
xmoc dc sn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xmcc outc vcn dc vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6
xmpc qc pn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xmkc outc vcpo qc vdd sky130_fd_pr__pfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12

* outp half, driven from gp
xmfp vdd gp sp vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.5 ad=3.2625 as=3.2625 pd=23.08 ps=23.08 m=24 mult=24
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
xmfxp vdd gp xp vss sky130_fd_pr__nfet_01v8_lvt w=5.625 l=0.5 ad=1.63125 as=1.63125 pd=11.83 ps=11.83 m=32 mult=32
xmtxp xp vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=3 mult=3
xmop dp sp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xmcp outp vcn dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6
xmxp hp vk xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp hp pp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xmgp pp vcpo hp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmsp pp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmpp qp pp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xmkp outp vcpo qp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12

* no wire loads here: the core is drawn, and its extraction carries them
.ends eucaph_output
