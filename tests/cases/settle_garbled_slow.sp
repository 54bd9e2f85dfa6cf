* ------------------------------------------------------------------
* settle_garbled_slow.sp  tau = 20 us, still drifting
* ------------------------------------------------------------------
* expect: fails
* drift ~9 mV over the window
vstep in 0 pwl(0 0 5u 0 5.001u 1)
r1 in out 20k
c1 out 0 1n
.control
tran 10n 40u 0 10n
let settle_v = v(out)
let settle_edge = 5e-6
.include ../../benches/inc/settle.inc
.endc
.end
