* ------------------------------------------------------------------
* settle_tau1us.sp  single pole of 1 us, 6.91 us
* ------------------------------------------------------------------
* expect: settle_us = 6.91 +- 0.05
* tau ln(1000) = 6.908 us
* 1 V step at 5 us
vstep in 0 pwl(0 0 5u 0 5.001u 1)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 40u 0 10n
let settle_v = v(out)
let settle_edge = 5e-6
.include ../../benches/inc/settle.inc
.endc
.end
