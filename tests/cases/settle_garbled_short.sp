* ------------------------------------------------------------------
* settle_garbled_short.sp  run 20 us after the edge
* ------------------------------------------------------------------
* expect: fails
* tau = 1 us, run too short
vstep in 0 pwl(0 0 5u 0 5.001u 1)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 25u 0 10n
let settle_v = v(out)
let settle_edge = 5e-6
.include ../../benches/inc/settle.inc
.endc
.end
