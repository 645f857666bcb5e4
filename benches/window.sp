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

* sweep outward from the operating point, so both halves stay on its solution
save i(vprobe) v(xdut.p) v(ldin)
set wr_singlescale
set wr_vecnames
op
dc isrc 0 5u 0.5u
wrdata window_up.dat i(vprobe) v(xdut.p) v(ldin)
op
dc isrc 0 -5u -0.5u
wrdata window_down.dat i(vprobe) v(xdut.p) v(ldin)

* show takes no wildcards and the extraction renumbers the devices, so every sweep
* point is solved again as an op and all devices are written out with its i(vprobe)
set altshow
set width=400
foreach level 0 0.5u 1u 1.5u 2u 2.5u 3u 3.5u 4u 4.5u 5u -0.5u -1u -1.5u -2u -2.5u -3u -3.5u -4u -4.5u -5u
  alter isrc dc = $level
  op
  show m : vds vdsat id w l > window_show_{$level}.txt
  print @isrc[dc] i(vprobe) > window_op_{$level}.txt
end
.endc
.end
