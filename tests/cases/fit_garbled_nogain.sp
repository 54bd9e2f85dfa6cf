* ------------------------------------------------------------------
* fit_garbled_nogain.sp  the nominal gain never given
* ------------------------------------------------------------------
* expect: fails
* fit_g missing: no gain error may print
* source, resistor: a run
vnone none 0 0
rnone none 0 1k
.control
op
let fit_x = vector(2)
let fit_y = vector(2)
let fit_x[0] = 0.05
let fit_x[1] = 0.35
let fit_y[0] = 0.2
let fit_y[1] = 1.4
.include ../../benches/inc/fit.inc
.endc
.end
