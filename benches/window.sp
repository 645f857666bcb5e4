eucaph section dc transfer and output window, iin swept into a second section

.include circuit/eucaph_core.spice
.include circuit/eucaph.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iib vdd ibias 10u
iibl vddl ibiasl 10u

* source: swept current with 10 MOhm and 0.2 pF that draw no dc current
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

* output stage devices
set probes = ( )
foreach device xmtn xmcn xmcc xmtp xmcp xmsn xmsp xmsc
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__nfet_01v8[id] )
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__nfet_01v8[vds] )
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__nfet_01v8[vdsat] )
end
foreach device xma xmb xmfn xmon xmxn xmoc xmfp xmop xmxp
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__nfet_01v8_lvt[id] )
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] )
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat] )
end
foreach device xmsk xmdn xmpn xmpc xmdp xmpp xmkn xmkc xmkp xmgn xmgp xmrc
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__pfet_01v8[id] )
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__pfet_01v8[vds] )
  set probes = ( $probes @m.xdut.xcore.xoutput.{$device}.msky130_fd_pr__pfet_01v8[vdsat] )
end

* sweep outward from the operating point, so both halves stay on its solution
save i(vprobe) v(xdut.p) v(ldin) $probes
set wr_singlescale
set wr_vecnames
op
dc isrc 0 5u 0.5u
wrdata window_up.dat i(vprobe) v(xdut.p) v(ldin) $probes
op
dc isrc 0 -5u -0.5u
wrdata window_down.dat i(vprobe) v(xdut.p) v(ldin) $probes
.endc
.end
