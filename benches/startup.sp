eucaph start-up, input idle: case a with supply and ibias together, case b with ibias late and slow

.include circuit/eucaph_core.spice
.include circuit/eucaph.spice

* case a: supply and ibias ramp together in 10 us
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
iiba vdda ibiasa dc 10u pwl(0 0 10u 10u)

* idle source: 10 MOhm to a 1 F node and 0.2 pF
rsrca iina nsrca 10meg
csrcba nsrca 0 1
csrca iina 0 0.2p

* code 0 through 1 kOhm
vcodea codea 0 0
rt5a codea t5a 1k
rt4a codea t4a 1k
rt3a codea t3a 1k
rt2a codea t2a 1k
rt1a codea t1a 1k
rt0a codea t0a 1k

xduta iina iouta ibiasa t5a t4a t3a t2a t1a t0a vdda 0 eucaph
vprobea iouta ldina 0

* load on its own supply and bias
vddla vddla 0 dc {vdd} pwl(0 0 10u {vdd})
iibla vddla ibiasla dc 10u pwl(0 0 10u 10u)
xloada ldina ldouta ibiasla 0 0 0 0 0 0 vddla 0 eucaph
vldouta ldouta 0 1.0

* case b: supply ramps in 10 us, ibias arrives at 20 us and ramps until 40 us
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
iibb vddb ibiasb dc 10u pwl(0 0 20u 0 40u 10u)

* idle source: 10 MOhm to a 1 F node and 0.2 pF
rsrcb iinb nsrcb 10meg
csrcbb nsrcb 0 1
csrcb iinb 0 0.2p

* code 0 through 1 kOhm
vcodeb codeb 0 0
rt5b codeb t5b 1k
rt4b codeb t4b 1k
rt3b codeb t3b 1k
rt2b codeb t2b 1k
rt1b codeb t1b 1k
rt0b codeb t0b 1k

xdutb iinb ioutb ibiasb t5b t4b t3b t2b t1b t0b vddb 0 eucaph
vprobeb ioutb ldinb 0

* the load's own bias keeps the 10 us ramp, so only the section under test starts late
vddlb vddlb 0 dc {vdd} pwl(0 0 10u {vdd})
iiblb vddlb ibiaslb dc 10u pwl(0 0 10u 10u)
xloadb ldinb ldoutb ibiaslb 0 0 0 0 0 0 vddlb 0 eucaph
vldoutb ldoutb 0 1.0

.control
set num_threads=1

* source nodes charged to the input level
* under uic a 1 F node would start at 0 V and draw about 0.1 uA from iin for the whole run,
* so it is set from this op, which alone uses the dc values of the ramped sources
op
alter csrcba ic = v(iina)
alter csrcbb ic = v(iinb)

save i(vprobea) i(vdda) v(vdda) i(vprobeb) i(vddb) v(vddb)

* 40 us after the later ramp: a settle time at the 20 us limit still leaves 20 us of steady output
tran 10n 80u 0 20n uic

set wr_singlescale
set wr_vecnames
let iout = i(vprobea)
let pwr = -v(vdda)*i(vdda)
wrdata startup_a.dat iout pwr
let iout = i(vprobeb)
let pwr = -v(vddb)*i(vddb)
wrdata startup_b.dat iout pwr
.endc
.end
