* behavioural stand-in for the trim tests, not product
* a test sets these by a .param line after its .include of this file
.param offset=0 lsb_up=55n lsb_down=55n drift_linear=0.1n drift_square=0

.subckt eucaph iin iout ibias trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* dc paths for the input and bias pins
rin iin vss 50k
rbias ibias vss 100k

* code from the pins, a pin above vdd/2 reads as 1
bmagnitude magnitude vss v=16*u(v(trim4,vss)-v(vdd,vss)/2) + 8*u(v(trim3,vss)-v(vdd,vss)/2)
+ + 4*u(v(trim2,vss)-v(vdd,vss)/2) + 2*u(v(trim1,vss)-v(vdd,vss)/2) + u(v(trim0,vss)-v(vdd,vss)/2)
bcode code vss v=v(magnitude,vss)*(1-2*u(v(trim5,vss)-v(vdd,vss)/2))

* iout = offset + code * lsb + drift about 27 C, the lsb set for each sign of code
bout vss iout i=offset + v(code,vss)*(v(code,vss) > 0 ? lsb_up : lsb_down)
+ + drift_linear*(temper-27) + drift_square*(temper-27)*(temper-27)

.ends
