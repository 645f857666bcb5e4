eucaph core input impedance, each input driven in turn

.include circuit/eucaph_core.spice

vdd vdd 0 {vdd}

* the loop sets the dc point through 1e6 H and is held open above a few mHz by 1 F,
* so each impedance is that of its input cell
* each core has its own bias as in the section, because the driven core moves
* shared bias lines enough to read about 12 ohm at the other core's input
iibp vdd vbnp 10u
xbiasp vbnp vbpp vcnp vcpp irefp vdd 0 eucaph_bias
vrefp irefp vdd 0
iinp 0 pp dc 0 ac 1
xp pp pn pop pon poc vbpp vbnp vcnp vcpp vdd 0 cm_p cm_p eucaph_core
lp pon pp 1e6
cp pon 0 1

iibn vdd vbnn 10u
xbiasn vbnn vbpn vcnn vcpn irefn vdd 0 eucaph_bias
vrefn irefn vdd 0
iinn 0 nn dc 0 ac 1
xn np nn nop non noc vbpn vbnn vcnn vcpn vdd 0 cm_n cm_n eucaph_core
ln non np 1e6
cn non 0 1

* outp terminated as in the section, outc into the next section's input
xmtp pop vbpp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdp pop pop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpoc poc 0 1.0
xmtn nop vbpn vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdn nop nop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnoc noc 0 1.0

.control
set num_threads=1
op
ac dec 50 1 1g
let rp = real(v(pp))
let rn = real(v(nn))
meas ac p_ohm find rp at=10k
meas ac n_ohm find rn at=10k
meas ac p_min_ohm min rp
meas ac n_min_ohm min rn
meas ac p_min_at_hz min_at rp
meas ac n_min_at_hz min_at rn
.endc
.end
