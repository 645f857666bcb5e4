eucaph trim dac alone: its output current at every code from -31 to +31

.include circuit/eucaph_trimdac.spice

.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0

vdd vdd 0 {vdd}

* the bias block sinks 2.24 uA from iref, 32 units of 70 nA
iref iref 0 2.24u

* outputs held at the core's input level by sources that read their current
.param vin={vdd-0.65}
vn n 0 {vin}
vp p 0 {vin}

* code pins
vs5 s5 0 {c5*vdd}
rt5 s5 t5 1k
vs4 s4 0 {c4*vdd}
rt4 s4 t4 1k
vs3 s3 0 {c3*vdd}
rt3 s3 t3 1k
vs2 s2 0 {c2*vdd}
rt2 s2 t2 1k
vs1 s1 0 {c1*vdd}
rt1 s1 t1 1k
vs0 s0 0 {c0*vdd}
rt0 s0 t0 1k

xdac n p iref t5 t4 t3 t2 t1 t0 vdd 0 eucaph_trimdac

.control
set num_threads=1

* a failed op must end in an error, because the transient fallback stops at a
* fixed time and its end need not be a dc solution
optran 1 1 1 0 0 0

* sweep, sign and magnitude pins
let iout = vector(63)
let solved = 0
let code = -31
while code le 31
  let magnitude = abs(code)
  let bit5 = code lt 0
  let bit4 = floor(magnitude/16)
  let bit3 = floor(magnitude/8) - 2*bit4
  let bit2 = floor(magnitude/4) - 4*bit4 - 2*bit3
  let bit1 = floor(magnitude/2) - 8*bit4 - 4*bit3 - 2*bit2
  let bit0 = magnitude - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  alterparam c5 = $&bit5
  alterparam c4 = $&bit4
  alterparam c3 = $&bit3
  alterparam c2 = $&bit2
  alterparam c1 = $&bit1
  alterparam c0 = $&bit0
  reset
  op
  * current into n counts positive, into p negative; solved counts only real values
  let const.iout[code+31] = i(vn) - i(vp)
  let const.solved = const.solved + length(i(vn))
  setplot const
  let code = code + 1
end

* figures
if solved eq 63
  let steps = iout[1,62] - iout[0,61]
  let min_step_na = 1e9*vecmin(steps)
  let lsb_na = 1e9*(iout[62] - iout[0])/62
  let full_scale_pos_na = 1e9*(iout[62] - iout[31])
  let full_scale_neg_na = 1e9*(iout[0] - iout[31])
  print min_step_na lsb_na full_scale_pos_na full_scale_neg_na
else
  echo Error: $&solved of 63 operating points solved
end
.endc
.end
