* eucaph_cmfb: common-mode loop on the gain nodes, sensed at the follower outputs

.subckt eucaph_cmfb gp gn sp sn vcmref cmd cmg vbp vbn vcn vcp vdd vss

* every device is given as drawn (finger width and m, with mult so that the kit's
* mismatch sees all the fingers)

* sensing pairs, 10 uA tails for loop gain
xmta ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xma1 x1 sp ta vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xma2 cmd vcmref ta vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xmtb tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xmb1 x1 sn tb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xmb2 cmd vcmref tb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
* tails at the size of the bias diode, lvt pairs keep them saturated at ss -40 C
* wide pairs for gm near weak inversion, their errors move only the common mode
* the pair wells are tied to vdd rather than to the tails, because body effect then
* lifts the tails by 0.18 V at ff 85 C, where the lvt threshold is lowest, and by
* only 0.08 V at ss -40 C, where the tails have the least room

* loads
* the pairs' drains (cmd) reach the diode (cmg) only outside the block, so that a
* bench can break the loop there in current; the section joins them
xmx1 x1 x1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
* at the density of the cmg diode units, so that both sides of each pair see one drain voltage
xmx2a r2 cmg vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx2b r2 cmg vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkx cmg vcn r2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* cascoded diode of two units, mkx at the current density of mkp and mkn, so each
* copy below is one unit at nearly its drain voltage
* w/l of 1.5 lowers cmg for the pairs, and a wider unit would leave mkx too little room

* correction into the gain nodes
xmqp rp cmg vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkp gp vcn rp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmqn rn cmg vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkn gn vcn rn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* half of the cmg diode's current, 5 uA each at balance
xmsp hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
xmhp gp vcp hp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 mult=2
xmsn hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
xmhn gn vcp hn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 mult=2
* static 14 uA, the correction's 5 uA plus the conveying mirrors' static share;
* two wide lvt fingers near weak inversion, on the lvt diode of vcp, so the static
* source stays about 0.15 V out of triode from -40 to 85 C at 1.71 V
.ends eucaph_cmfb
