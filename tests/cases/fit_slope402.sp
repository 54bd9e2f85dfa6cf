Known answer for fit.inc: a line of slope 4.02 with a 3 mV input offset
* expect: gain_error_pct = 0.5 +- 0.01
* expect: vos_mv = 3.0 +- 0.05
* expect: fit_inl_mv = 0.8 +- 0.05
* out = 4.02 (vin + 3 mV) at 0.05, 0.2 and 0.35 V, with the middle point raised by 0.8 mV, so the
* endpoint line (through the ends only) keeps slope 4.02, the intercept 12.06 mV gives
* vos = +3 mV (a swapped sign reads -3), and the middle point's 0.8 mV is the INL.
* No circuit is measured: a source, a resistor and an operating point only make it a run.
vnone none 0 0
rnone none 0 1k
.control
op
let fit_x = vector(3)
let fit_y = vector(3)
let fit_x[0] = 0.05
let fit_x[1] = 0.2
let fit_x[2] = 0.35
let fit_y[0] = 4.02 * (0.05 + 0.003)
let fit_y[1] = 4.02 * (0.2 + 0.003) + 0.0008
let fit_y[2] = 4.02 * (0.35 + 0.003)
.include ../../benches/inc/fit.inc
.endc
.end
