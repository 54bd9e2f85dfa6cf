* ------------------------------------------------------------------
* fit_garbled.sp  both ends at one input level
* ------------------------------------------------------------------
* expect: fails
* one level thrice: slope 0/0
* source, resistor: a run
vnone none 0 0
rnone none 0 1k
.control
op
let fit_x = vector(3)
let fit_y = vector(3)
let fit_x[0] = 0.2
let fit_x[1] = 0.2
let fit_x[2] = 0.2
let fit_y[0] = 0.81
let fit_y[1] = 0.81
let fit_y[2] = 0.81
let fit_g = 4
.include ../../benches/inc/fit.inc
.endc
.end
