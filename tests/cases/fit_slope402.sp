* ------------------------------------------------------------------
* fit_slope402.sp  slope 4.02, 3 mV input offset
* ------------------------------------------------------------------
* expect: gain_error_pct = 0.5 +- 0.01
* expect: vos_mv = 3.0 +- 0.05
* expect: fit_inl_mv = 0.8 +- 0.05
* out = 4.02 (vin + 3 mV)
* middle point 0.8 mV high
* source, resistor: a run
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
let fit_g = 4
.include ../../benches/inc/fit.inc
.endc
.end
