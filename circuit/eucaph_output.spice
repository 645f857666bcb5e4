* eucaph_output: two cascoded class-AB halves and the copy of outn

.subckt eucaph_output gp gn sp sn outp outn outc vcmref vbp vbn vcn vcp vdd vss

* translinear reference
xmsk vk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA into the stack
xmb vk vk vcmref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xma vcmref vcmref vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* a third of the output devices; vcmref is the quiescent level of the follower outputs

* outn half, driven from gn
xmfn vdd gn sn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
* follower keeps the gain node free of the loop current
xmtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.6 ps=60.6
* 30 uA, half of it can go to mxn on a push
xmon dn sn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmcn outn vcn dn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
* 15 uA quiescent sink, low overdrive for the loop headroom
xmxn pn vk sn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
* upper device of the loop, its current feeds the pfet side
xmdn pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* wide so that mxn stays saturated at ss -40 C, 1.71 V
xmpn qn pn vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmkn outn vcp qn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6

* outc, the same gates as outn
xmoc dc sn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmcc outc vcn dc vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmpc qc pn vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmkc outc vcp qc vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6

* outp half, driven from gp
xmfp vdd gp sp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmtp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmop dp sp vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmcp outp vcn dp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmxp pp vk sp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmdp pp pp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmpp qp pp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmkp outp vcp qp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6

* wire loads
cwsn sn vss 20f
cwsp sp vss 20f
cwoutn outn vss 40f
cwoutp outp vss 40f
cwoutc outc vss 60f
.ends eucaph_output
