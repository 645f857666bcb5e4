eucaph section transient: 159.15 kHz sine, then 1 MHz square wave, into a second section

.include circuit/eucaph_core.spice
.include circuit/eucaph.spice

* supplies ramp in 10 us; the load section has its own supply and bias
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 10u {vdd})
iib vdd ibias dc 10u pwl(0 0 10u 10u)
iibl vddl ibiasl dc 10u pwl(0 0 10u 10u)

* source: ideal current with 10 MOhm and 0.2 pF that draws no dc current
isin 0 iin pwl(0 0 1 0)
bsin 0 iin i = u(time-30u)*u(42.5664u-time)*5u*sin(6.2831853*159.15k*(time-30u))
isq1 0 iin pulse(0 10u 43u 5n 5n 495n 1u)
isq2 0 iin pulse(0 -5u 43u 5n 5n 1 2)
rsrc iin nsrc 10meg
csrcb nsrc 0 1
csrc iin 0 0.2p

* code 0 through 1 kOhm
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

* ideal reference from this corner's own r and c
bref 0 z i = u(time-30u)*u(42.5664u-time)*5u*sin(6.2831853*159.15k*(time-30u))
iref1 0 z pulse(0 10u 43u 5n 5n 495n 1u)
iref2 0 z pulse(0 -5u 43u 5n 5n 1 2)
rref z zr 50k
vr zr 0 0
cref z zc 20p
vc zc 0 0

* kit r and c measured at this corner
xrk rk 0 0 sky130_fd_pr__res_high_po w=1 l=152.7
vrk rk 0 1
xck ck 0 sky130_fd_pr__cap_mim_m3_1 w=33.14 l=33.14
vck ck 0 dc 0 ac 1

.control
set num_threads=1
* under uic the 1 F node of the source would start at 0 V and draw about 0.1 uA
* from iin for the whole run, so it starts from this op, which alone uses the dc
* values of the ramped sources
op
let rval = -1/i(vrk)
print rval
alter rref = $&rval
alter csrcb ic = v(iin)
ac lin 1 159.15k 159.15k
let cval = -9*imag(i(vck))/(2*pi*159.15e3)
print cval
alter cref = $&cval
save i(vprobe) i(vr) i(vc)
tran 2n 48u 0 4n uic
let iout = i(vprobe)
let iin = i(vr) + i(vc)
let iref = i(vr) - i(vc)
set wr_singlescale
set wr_vecnames
wrdata tran.dat iin iout iref
.endc
.end
