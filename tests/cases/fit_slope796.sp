* ------------------------------------------------------------------
* fit_slope796.sp  gain 8: slope 7.96, -2 mV input offset
* ------------------------------------------------------------------
* expect: gain_dev_pct = -0.5 +- 0.01
* expect: gain_error_pct = 0.5 +- 0.01
* expect: vos_mv = -2.0 +- 0.05
* expect: fit_inl_mv = 0.6 +- 0.05
* out = 7.96 (vin - 2 mV), nominal gain 8
* middle point 0.6 mV low
* source, resistor: a run
vnone none 0 0
rnone none 0 1k
.control
op
let fit_x = vector(3)
let fit_y = vector(3)
let fit_x[0] = 0.025
let fit_x[1] = 0.1
let fit_x[2] = 0.175
let fit_y[0] = 7.96 * (0.025 - 0.002)
let fit_y[1] = 7.96 * (0.1 - 0.002) - 0.0006
let fit_y[2] = 7.96 * (0.175 - 0.002)
let fit_g = 8
.include ../../benches/inc/fit.inc
.endc
.end
