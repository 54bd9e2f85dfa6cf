Known answer for settle.inc: a falling step through a single pole of 1 us settles in 6.91 us
* expect: settle_us = 6.91 +- 0.05
* A falling 1 V step (1.5 V to 0.5 V, 1 ns edge at 5 us) drives R C = 1 kOhm x 1 nF = 1 us:
* the same 6.908 us as the rising step, so a measure that looks at one direction only fails.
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
