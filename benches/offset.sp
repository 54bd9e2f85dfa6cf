* ------------------------------------------------------------------
* offset.sp  input offset from the endpoint line, one sample
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor, two ends: out 0.2 and 1.4 V ----
vsig  sig 0   pwl(0 {0.2 / gain} 40u {0.2 / gain} 40.1u {1.4 / gain} 70u {1.4 / gain})
rsrc  sig inp 10k                                       $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
save out sig
tran 20n 70u 0 50n

* ---- settled ends, last 2 us ----
meas tran os_out_lo avg v(out) from=38u to=40u
meas tran os_out_hi avg v(out) from=68u to=70u
meas tran os_vin_lo avg v(sig) from=38u to=40u
meas tran os_vin_hi avg v(sig) from=68u to=70u

* ---- endpoint fit: vos, slope ----
let fit_x = vector(2)
let fit_y = vector(2)
let fit_x[0] = os_vin_lo
let fit_x[1] = os_vin_hi
let fit_y[0] = os_out_lo
let fit_y[1] = os_out_hi
let fit_g = gn
.include inc/fit.inc
.endc
.end
