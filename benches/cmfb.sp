eucaph common-mode loop gain, broken in current between the sensing pairs and their diode

.include circuit/eucaph_core.spice

vdd vdd 0 {vdd}
iib vdd ibias 10u

* the section as in eucaph, with the core's cmd and cmg apart
xbias ibias vbp vcn vcp iref vdd 0 eucaph_bias
xcore p n op p iout vbp ibias vcn vcp vdd 0 cmd cmg eucaph_core
xdac n p iref 0 0 0 0 0 0 vdd 0 eucaph_trimdac
xr iin n 0 sky130_fd_pr__res_high_po w=1 l=152.7
xc1 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc2 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc3 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc4 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc5 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc6 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc7 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc8 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xc9 iin p sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
xmt op vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
xmd op op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the drawn section's wiring at p, n, iin and op (benches/section_wiring.inc)
.include benches/section_wiring.inc

* break: the pairs' current reaches the diode through 1e6 H for the dc point;
* above a few mHz it flows through vret into a copy of the diode's own voltage,
* so the pairs' drains see the closed loop's load, and itest drives the diode
vret cmd cmx 0
lbreak cmx cmg 1e6
cbreak cmx cmc 1
ecopy cmc 0 cmg 0 1
itest 0 cmg dc 0 ac 1

* source model and the next section's input
rsrc iin nsrc 10meg
csrcb nsrc 0 1
csrc iin 0 0.2p
vload iout 0 1.0

.control
set num_threads=1
op
ac dec 50 1k 1g
let loopgain = -i(vret)
let loopdb = db(loopgain)
let loopph = 180/pi*cph(loopgain)
meas ac low_ph_deg find loopph at=1k
meas ac low_db find loopdb at=1k
meas ac fc when loopdb=0 fall=1
meas ac phase_fc find loopph when loopdb=0 fall=1
let fc_mhz = fc/1e6
let pm_deg = 180 + phase_fc
print fc_mhz pm_deg
.endc
.end
