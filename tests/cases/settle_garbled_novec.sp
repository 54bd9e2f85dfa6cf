* ------------------------------------------------------------------
* settle_garbled_novec.sp  settle_v missing, no figure
* ------------------------------------------------------------------
* expect: fails
* wrong vector name
vstep in 0 pwl(0 0 5u 0 5.001u 1)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 40u 0 10n
let settle_w = v(out)
let settle_edge = 5e-6
.include ../../benches/inc/settle.inc
.endc
.end
