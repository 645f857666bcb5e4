* eucaph_bias: bias lines of the core and the dac reference, all from the 10 uA on ibias

.subckt eucaph_bias vbn vbp vcn vcp iref vdd vss

* every device is given as drawn (finger width and m, with mult so that the
* kit's mismatch sees all the fingers); the l = 4 mirror is drawn in 5/4 units
* and the pfet diode with its copy in 10/4 units, each group about one centre

* master lines
xmn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
* ibias pin, 10 uA diode; every nfet source copies it at l = 4
xmn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
* 10 uA pfet diode; every pfet source copies it at l = 4

* cascode gates
xmp1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode puts vcn one overdrive above a cascode gate
xmn3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt like the cmfb cascodes on vcp, so its threshold follows theirs over
* process; narrow and long, so its overdrive leaves the static sources under
* them about 0.15 v out of triode when cold and 0.2 v when hot

* dac reference, 32 lsb of 70 na, so that the range covers the raw offset of
* every seed; the diode's 5 um finger and a long channel rather than a narrow
* copy, whose current per micron fell 17 % short. l = 9.68 holds the lsb at
* 70.5 na at tt with the diode in 5 um fingers (9.3 against 10 um fingers)
xmn4 iref vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=9.68 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends eucaph_bias
