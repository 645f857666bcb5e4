* eucaph_cmfb: common-mode loop on the gain nodes, sensed at the follower outputs

.subckt eucaph_cmfb gp gn sp sn vcmref vbp vbn vcn vcp vdd vss

* sensing pairs, 10 uA tails for loop gain
xmta ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma1 x1 sp ta vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xma2 x2 vcmref ta vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmtb tb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb1 x1 sn tb vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2 x2 vcmref tb vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tails at the size of the bias diode, lvt pairs keep them saturated at ss -40 C
* wide pairs for gm near weak inversion, their errors move only the common mode
* the pair wells are tied to vdd rather than to the tails, because body effect then
* lifts the tails by 0.18 V at ff 85 C, where the lvt threshold is lowest, and by
* only 0.08 V at ss -40 C, where the tails have the least room

* loads
xmx1 x1 x1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* at the density of the x2 units, so that both sides of each pair see one drain voltage
xmx2a r2 x2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx2b r2 x2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkx x2 vcn r2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* cascoded diode of two units, mkx at the current density of mkp and mkn, so each
* copy below is one unit at nearly its drain voltage
* w/l of 1.5 lowers x2 for the pairs, and a wider unit would leave mkx too little room

* correction into the gain nodes
xmqp rp x2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkp gp vcn rp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn rn x2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkn gn vcn rn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half of x2, 5 uA each at balance
xmsp hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhp gp vcp hp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsn hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhn gn vcp hn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* static 5 uA that the correction works against; long cascodes for the gain nodes
.ends eucaph_cmfb
