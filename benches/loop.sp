eucaph loop gain in the section's unity current feedback, broken at outn

.include circuit/eucaph_core.spice

vdd vdd 0 {vdd}
iib vdd ibias 10u

* the section as in eucaph, with outn returned to p through 1e6 H and held by 1 F:
* the dc point is the closed loop's, and above a few mHz outn drives an ac ground
xbias ibias vbp vcn vcp iref vdd 0 eucaph_bias
xcore p n op on iout vbp ibias vcn vcp vdd 0 cm_core cm_core eucaph_core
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

vbreak on ox 0
lbreak ox p 1e6
cbreak ox 0 1

* source model and the next section's input
rsrc iin nsrc 10meg
csrcb nsrc 0 1
csrc iin 0 0.2p
vload iout 0 1.0

* test current into p; the loop returns it through outn
iinj 0 p dc 0 ac 1

.control
set num_threads=1
op
ac dec 50 1k 10g
let loopgain = -i(vbreak)
let loopdb = db(loopgain)
let loopph = 180/pi*cph(loopgain)
meas ac low_ph_deg find loopph at=1k
meas ac low_db find loopdb at=1k
meas ac fc when loopdb=0 fall=1
meas ac phase_fc find loopph when loopdb=0 fall=1
let fc_mhz = fc/1e6
let pm_deg = 180 + phase_fc
print fc_mhz pm_deg

* gain margin: how far the loop gain lies below 0 dB where its phase first reaches -180
meas ac f180 when loopph=-180 fall=1
meas ac db180 find loopdb at=f180
let f180_mhz = f180/1e6
let gm_db = -db180
print f180_mhz gm_db
set wr_singlescale wr_vecnames
wrdata loop.dat loopdb loopph
.endc
.end
