Known answer for settle.inc: a single pole of 1 us settles to 0.1% of its step in 6.91 us
* expect: settle_us = 6.91 +- 0.05
* A 1 V step with a 1 ns edge at 5 us drives R C = 1 kOhm x 1 nF = 1 us; the error falls to
* 1 mV after tau ln(1000) = 6.908 us (plus half the 1 ns edge). The run lasts 35 us after the edge,
* so the last 5 us (e^-30 of the step away from the end) are flat and the drift is nil.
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
