A step that never settles: settle.inc must print no settle_us
* expect: fails
* The output carries a 5 mV ring at 400 kHz that never decays: a whole period in each half of
* the final window, so the drift check passes and the band check must refuse it. After the step
* the output crosses the 1 mV band again and again up to the end of the run, so its last entry
* into the band falls inside the final 5 us, and no figure may be printed.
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
