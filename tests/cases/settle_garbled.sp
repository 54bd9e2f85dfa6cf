* ------------------------------------------------------------------
* settle_garbled.sp  undecaying 400 kHz ring, no figure
* ------------------------------------------------------------------
* expect: fails
* 5 mV ring to the end
vstep in 0 pwl(0 0 5u 0 5.001u 1)
vring ring 0 sin(0 5m 400k)
r1 in a 1k
c1 a 0 1n
eout out 0 vol='v(a) + v(ring)'
.control
tran 10n 40u 0 10n
let settle_v = v(out)
let settle_edge = 5e-6
.include ../../benches/inc/settle.inc
.endc
.end
