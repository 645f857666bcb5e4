eucaph common-mode loop gain, broken at the sensing gates

vdd vdd 0 {vdd}
iib vdd ibias 10u

* the section as in eucaph, with the core's blocks placed here so the sensing
* gates of the common-mode loop can be fed apart from sp and sn
xbias ibias vbp vcn vcp iref vdd 0 eucaph_bias
xinput p n gp gn vbp ibias vcn vcp vdd 0 eucaph_input
xoutput gp gn sp sn op p iout vcmref vbp ibias vcn vcp vdd 0 eucaph_output
xcmfb gp gn tp tn vcmref vbp ibias vcn vcp vdd 0 eucaph_cmfb
xdac n p iref 0 0 0 0 0 0 vdd 0 eucaph_trimdac
xr iin n 0 sky130_fd_pr__res_high_po w=1 l=152.7
xc iin p sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xmt op vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmd op op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwiin iin 0 50f
cwp p 0 50f
cwn n 0 50f

* break: the gates follow sp and sn through 1e6 H for the dc point, and carry
* the same common-mode test voltage above a few mHz
lbp sp tpd 1e6
lbn sn tnd 1e6
vtp tp tpd 0 ac 1
vtn tn tnd 0 ac 1
cgp tpd 0 1
cgn tnd 0 1

* the sensing pairs' gate load stays on sp and sn: a second cmfb whose outputs
* work into nodes that follow the gain nodes
xload gpl gnl sp sn vcmref vbp ibias vcn vcp vdd 0 eucaph_cmfb
egpl gpl 0 gp 0 1
egnl gnl 0 gn 0 1

* source model and the next section's input
rsrc iin nsrc 10meg
csrcb nsrc 0 1
csrc iin 0 0.2p
vload iout 0 1.0

.control
set num_threads=1
op
ac dec 50 1k 1g
let loopgain = -(v(sp) + v(sn))/2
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
