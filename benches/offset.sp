larch offset: untrimmed input-referred offset from the endpoint line, one mismatch sample a run
* The whole circuit from rest (en rises at 2 us); the sensor source at the two ends of the input
* range, 0.05 V until 40 us and 0.35 V (100 ns edge) until 70 us, through its 10 kOhm; the ADC's
* 5 pF on out. out and the source are averaged over the last 2 us at each level (settled points:
* the settle bench needs under 12 us for this step), and fit.inc draws the line through the two
* points: vos_mv = intercept / slope, the offset referred to the input, so the divider's mismatch
* (which moves the slope only) stays out of it. The slope (fit_slope, the closed-loop gain) and
* gain_error_pct are printed beside it; their spread over the samples is the gain's mismatch
* (design review R3). The row draws its samples with the kit's mismatch models and fixed seeds;
* the deck holds no model library of its own.
* Settled points from a transient, not a DC sweep: started from the disabled state, every sample
* reaches its operating point the way the part does, where a DC solution of the enabled circuit
* needs Newton to find the running reference and fails at some samples.
.include ../ip/larch.spice
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
vsig sig 0 pwl(0 0.05 40u 0.05 40.1u 0.35 70u 0.35)
rsrc sig inp 10k
xdut vdd 0 en inp out larch
cload out 0 5p

* The disabled operating point leaves the core's nodes held by leakage alone; 400 Newton
* iterations (default 100) let it converge directly, without gmin stepping.
.option itl1=400
.control
save out sig
tran 20n 70u 0 50n
meas tran os_out_lo avg v(out) from=38u to=40u
meas tran os_out_hi avg v(out) from=68u to=70u
meas tran os_vin_lo avg v(sig) from=38u to=40u
meas tran os_vin_hi avg v(sig) from=68u to=70u
let fit_x = vector(2)
let fit_y = vector(2)
let fit_x[0] = os_vin_lo
let fit_x[1] = os_vin_hi
let fit_y[0] = os_out_lo
let fit_y[1] = os_out_hi
.include inc/fit.inc
.endc
.end
