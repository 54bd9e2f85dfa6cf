* ------------------------------------------------------------------
* span_known.sp  span fits at 50 and 25 mV, swing to the rails
* ------------------------------------------------------------------
* expect: span_gain_error_pct = 0.3 +- 0.005
* expect: span_gain_error_25mv_pct = 0.8 +- 0.005
* expect: swing_low_mv = 7.3 +- 0.05
* expect: swing_high_mv = 3.8 +- 0.05
* 50 mV ends: slope 4.012; 25 mV ends: slope 3.968
* a swapped pair of ends reads 0.8 and 0.3
* source, resistor: a run
vnone none 0 0
rnone none 0 1k
.control
op
let sp_x = vector(7)
let sp_y = vector(7)
let sp_dy = 0 * vector(9)
let sp_x[0] = 0.00625
let sp_x[1] = 0.0125
let sp_x[2] = 0.05
let sp_x[3] = 0.2
let sp_x[4] = 0.35
let sp_x[5] = 0.4375
let sp_x[6] = 0.44375
let sp_y[0] = 0.03
let sp_y[1] = 0.05
let sp_y[2] = 0.2003
let sp_y[3] = 0.8011
let sp_y[4] = 1.4012
let sp_y[5] = 0.05 + 4.012 * 0.425
let sp_y[6] = 0.03 + 3.968 * 0.4375
let sp_dy[4] = 0.00009
let sp_dy[8] = -0.00009
let sp_g = 4
let sp_vdd = 1.8
let sp_lo = 0.0073
let sp_hi = 1.7962
.include ../../benches/inc/span.inc
.endc
.end
