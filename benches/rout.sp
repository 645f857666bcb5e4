eucaph core output resistance at 10 Hz, each output driven in turn

.include circuit/eucaph_core.spice

vdd vdd 0 {vdd}
iib vdd vbn 10u
xbias vbn vbp vcn vcp iref vdd 0 eucaph_bias
vref iref vdd 0

* outn returns to inp through an inductor and is held by 1 F, so the loop sets the
* dc point and is open at 10 Hz; inn stays open as in the section at code 0
xcore inp inn outp outn outc vbp vbn vcn vcp vdd 0 cm_core cm_core eucaph_core
lloop outn inp 1e12
* at 1e6 H the inductor's current, times the open-loop gain, read as a
* conductance of outn and put it near 19 Mohm against 4.6 Mohm for outc
cloop outn drive 1
vtestn drive 0 dc 0 ac 0

* outp near its termination level; outc is moved to the input level below,
* which is where the next section holds it
vtestp outp 0 dc 1.0 ac 0
vtestc outc 0 dc 1.0 ac 0

.control
set num_threads=1
op
let level = v(inp)
echo "input_level_v = $&level"
alter vtestc dc = $&level

* a vector lives in its analysis plot, so each result is kept as a variable
alter @vtestc[acmag] = 1
ac lin 1 10 10
let rout = 1e-6/abs(real(i(vtestc)))
set outc = $&rout
alter @vtestc[acmag] = 0

alter @vtestp[acmag] = 1
ac lin 1 10 10
let rout = 1e-6/abs(real(i(vtestp)))
set outp = $&rout
alter @vtestp[acmag] = 0

alter @vtestn[acmag] = 1
ac lin 1 10 10
let rout = 1e-6/abs(real(i(vtestn)))
set outn = $&rout

let smallest = min($outc, min($outp, $outn))
echo "rout_outc_mohm = $outc"
echo "rout_outp_mohm = $outp"
echo "rout_outn_mohm = $outn"
echo "mohm = $&smallest"
.endc
.end
