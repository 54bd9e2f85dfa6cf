A run too short after the edge: settle.inc must print no settle_us
* expect: fails
* The same 1 us single pole as settle_tau1us.sp, but the run stops 20 us after the edge: a final
* value taken from such a run could hide a slow tail, so the include refuses to measure.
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
