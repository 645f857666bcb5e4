eucaph loop path, the phase of each stage from p to outn

.include circuit/eucaph_core.spice

vdd vdd 0 {vdd}
iib vdd ibias 10u

* the loop bench's section, broken at outn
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
rsrc iin nsrc 10meg
csrcb nsrc 0 1
csrc iin 0 0.2p
vload iout 0 1.0
iinj 0 p dc 0 ac 1

.control
set num_threads=1
op
ac dec 50 100k 10g

* each stage's phase lag at 37 MHz, the locked corner's target crossover, against its low-frequency phase, and the frequency at
* which that lag reaches 45 degrees
let hsense = v(xcore.xinput.d1p)
let hconvey = v(xcore.xinput.e2p)/v(xcore.xinput.d1p)
let hgain = v(xcore.gn)/v(xcore.xinput.e2p)
let hfollow = v(xcore.sn)/v(xcore.gn)
let hnout = -i(vbreak)/v(xcore.sn)
let hpn = v(xcore.xoutput.pn)/v(xcore.sn)
foreach stage sense convey gain follow nout pn
  let phase = 180/pi*cph(h$stage)
  let lag_$stage = phase[0] - phase
end

foreach stage sense convey gain follow nout pn
  meas ac lag37_$stage find lag_$stage at=37e6
  meas ac f45_$stage when lag_$stage=45 rise=1
end
let follower_gain = mag(hfollow)
meas ac follower_gain_100k find follower_gain at=100e3

let loop_phase = 180/pi*cph(-i(vbreak))
meas ac loop_ph37 find loop_phase at=37e6
let loop_db = db(-i(vbreak))
meas ac loop_fc when loop_db=0 fall=1

* the positive-feedback loop of the p cell: peaking of the sensing line over its
* value at 1 MHz, and where that peak lies
let sense_db = db(hsense)
meas ac sense_1m find sense_db at=1e6
meas ac sense_max max sense_db from=1e6 to=10e9
meas ac sense_peak_hz max_at sense_db from=1e6 to=10e9
let sense_peak_db = sense_max - sense_1m
print sense_peak_db
.endc
.end
