* ------------------------------------------------------------------
* settle_tau1us_fall.sp  falling step, single pole of 1 us
* ------------------------------------------------------------------
* expect: settle_us = 6.91 +- 0.05
* 1.5 V to 0.5 V at 5 us
vstep in 0 pwl(0 1.5 5u 1.5 5.001u 0.5)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 40u 0 10n
let settle_v = v(out)
let settle_edge = 5e-6
.include ../../benches/inc/settle.inc
.endc
.end
