* ------------------------------------------------------------------
* wakeup_garbled_noedge.sp  en held low, no figure
* ------------------------------------------------------------------
* expect: fails
* en never rises
ven en 0 0
vs1 a1 0 pwl(0 0 2.5u 0 2.501u 0.2)
vs2 a2 0 pwl(0 0 2.5u 0 2.501u 0.8)
vs3 a3 0 pwl(0 0 2.5u 0 2.501u 1.4)
r1 a1 out1 1k
c1 out1 0 1n
r2 a2 out2 1.5k
c2 out2 0 1n
r3 a3 out3 0.8k
c3 out3 0 1n
.control
tran 10n 40u 0 10n
set settle_quiet
let settle_edge = 0
let settle_v = v(out1)
.include ../../benches/inc/settle.inc
let wake_t1 = settle_t_us
let settle_v = v(out2)
.include ../../benches/inc/settle.inc
let wake_t2 = settle_t_us
let settle_v = v(out3)
.include ../../benches/inc/settle.inc
let wake_t3 = settle_t_us
let wake_en = v(en)
.include ../../benches/inc/wakeup.inc
.endc
.end
