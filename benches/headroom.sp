eucaph section operating point with its load, device saturation margins

.include circuit/eucaph_core.spice
.include circuit/eucaph.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iib vdd ibias 10u
iibl vddl ibiasl 10u

* source: idle, 10 MOhm and 0.2 pF that draw no dc current
isrc 0 iin dc 0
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

.control
set num_threads=1
op
* show takes no wildcards, so every device is written and the post keeps xdut's
set altshow
set width=400
show m : vds vdsat id vgs w l > show.txt
.endc
.end
