eucaph bias block: its cascode lines against the needs of the core's cascode pairs

.include circuit/eucaph_bias.spice

vdd vdd 0 {vdd}
iib vdd vbn 10u
xdut vbn vbp vcn vcp iref vdd 0 eucaph_bias

* loads are replicas of the two core pairs with the least room under their
* cascodes, at their currents and densities, so that the margin reads what the
* core gets from vcn and vcp at this corner

* vcn: the fold diode under xmqp (5.4/1 over 24/4 at 24 uA from vbp), the
* tightest l = 4 nfet under a vcn cascode; its gate on the cascode's drain puts
* that drain at the lowest level a vcn cascode sees
xmnf fd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xmnq fd vcn fs 0 sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmnn fs fd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16

* vcp: the cmfb's static source xmsp (28/4 at 14 uA) under its lvt cascode
* xmhp (48/3); the gain node below it is two nlvt gate drops above vss (the
* output follower and its copy), so two nlvt diodes at their density hold it
xmps hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
xmph gp vcp hp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 mult=2
xmpf gp gp sn 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xmpo sn sn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12

* dac reference diode, 32 units of 1.2/20
vref irefd iref 0
xmref irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=32 mult=32

.control
set num_threads=1
op

* saturation margins, each device's Vds - Vdsat in mV
let margin = vector(4)
let margin[0] = abs(@m.xmnq.msky130_fd_pr__nfet_01v8[vds]) - @m.xmnq.msky130_fd_pr__nfet_01v8[vdsat]
let margin[1] = abs(@m.xmnn.msky130_fd_pr__nfet_01v8[vds]) - @m.xmnn.msky130_fd_pr__nfet_01v8[vdsat]
let margin[2] = abs(@m.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let margin[3] = abs(@m.xmph.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmph.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000*margin

* figures
let margin_mv = vecmin(margin)
let vcn_mv = vecmin(margin[0,1])
let vcp_mv = vecmin(margin[2,3])
let iref_ua = 1e6*i(vref)
print margin_mv vcn_mv vcp_mv iref_ua
.endc
.end
