eucaph section ac response into a second section

.include circuit/eucaph_core.spice
.include circuit/eucaph.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iib vdd ibias 10u
iibl vddl ibiasl 10u

* source: ideal ac current with 10 MOhm and 0.2 pF that draws no dc current
isrc 0 iin dc 0 ac 1
rsrc iin nsrc 10meg
csrcb nsrc 0 1
csrc iin 0 0.2p

vcode code 0 0
rt5 code t5 1k
rt4 code t4 1k
rt3 code t3 1k
rt2 code t2 1k
rt1 code t1 1k
rt0 code t0 1k

xdut iin iout ibias t5 t4 t3 t2 t1 t0 vdd 0 eucaph
vprobe iout ldin 0
xload ldin ldout ibiasl 0 0 0 0 0 0 vddl 0 eucaph
vldout ldout 0 1.0

* kit r and c at this corner
xrk rk 0 0 sky130_fd_pr__res_high_po w=1 l=152.7
vrk rk 0 1
xck ck 0 sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
vck ck 0 dc 0 ac 1

.control
set num_threads=1
op
let rkit = -1/i(vrk)
set rtext = "$&rkit"
ac dec 200 100 100meg
let rval = $rtext
let cval = -9*imag(i(vck))/(2*pi*frequency)
let f0 = 1/(2*pi*rval*cval[0])
let phase = 180/pi*cph(i(vprobe))
let magdb = db(i(vprobe))
meas ac f90 when phase=-90
meas ac magmax max magdb from=1k to=1meg
meas ac magmin min magdb from=1k to=1meg
let f90_err_pct = 100*(f90/f0 - 1)
let mag_dev_db = max(abs(magmax), abs(magmin))
let f0_khz = f0/1e3
print f0_khz f90_err_pct mag_dev_db
let ideal_deg = -360/pi*atan(real(frequency)/real(f0))
set wr_singlescale wr_vecnames
wrdata ac.dat magdb phase ideal_deg
.endc
.end
