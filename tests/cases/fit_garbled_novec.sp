* ------------------------------------------------------------------
* fit_garbled_novec.sp  input vector missing
* ------------------------------------------------------------------
* expect: fails
* one output point, no fit_x
* source, resistor: a run
vnone none 0 0
rnone none 0 1k
.control
op
let fit_y = vector(1)
let fit_y[0] = 0.81
let fit_g = 4
.include ../../benches/inc/fit.inc
.endc
.end
