A missing input vector to fit.inc: it must stop with an error or print no figure
* expect: fails
* Only one output point was measured and the input vector was never made.
* No circuit is measured: a source, a resistor and an operating point only make it a run.
vnone none 0 0
rnone none 0 1k
.control
op
let fit_y = vector(1)
let fit_y[0] = 0.81
.include ../../benches/inc/fit.inc
.endc
.end
