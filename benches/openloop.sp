eucaph core open-loop current gain, loop closed for dc only

.include circuit/eucaph_core.spice

vdd vdd 0 {vdd}

* each core has its own bias as in the section, because a driven core moves
* shared bias lines
iibd vdd vbnd 10u
xbiasd vbnd vbpd vcnd vcpd irefd vdd 0 eucaph_bias
vrefd irefd vdd 0
iibc vdd vbnc 10u
xbiasc vbnc vbpc vcnc vcpc irefc vdd 0 eucaph_bias
vrefc irefc vdd 0

* differential drive: outn returns to inp through 1e6 H and is held by 1 F, so the
* loop sets the dc point and is open above a few mHz
iinp 0 dp dc 0 ac 0.5
iinn 0 dn dc 0 ac -0.5
xdiff dp dn dop don doc vbpd vbnd vcnd vcpd vdd 0 cm_diff cm_diff eucaph_core
vdon don dox 0
ldiff dox dp 1e6
cdiff dox 0 1

* common-mode drive, same loading
iicp 0 cp dc 0 ac 0.5
iicn 0 cn dc 0 ac 0.5
xcm cp cn cop con coc vbpc vbnc vcnc vcpc vdd 0 cm_c cm_c eucaph_core
vcon con cox 0
lcm cox cp 1e6
ccm cox 0 1

* outp terminated as in the section, outc into the next section's input
xmtd dop vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdd dop dop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdoc doc 0 1.0
xmtc cop vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdc cop cop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcoc coc 0 1.0

.control
set num_threads=1
op
ac dec 50 1 1g
let gain = abs(i(vdon))
let gaindb = db(i(vdon))
meas ac gain_db find gaindb at=10
meas ac gbw when gaindb=0 fall=1
let gbw_mhz = gbw/1e6
let cmdb = db(i(vcon))
meas ac cm_gain_159k_db find cmdb at=159.15k
meas ac cm_gain_1meg_db find cmdb at=1meg
print gbw_mhz
.endc
.end
