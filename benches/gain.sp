* ------------------------------------------------------------------
* gain.sp  closed-loop gain error from an endpoint fit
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

* ---- sensor, five levels: out 0.2 to 1.4 V ----
vsig  sig 0   pwl(0 {0.2 / gain} 40u {0.2 / gain} 40.1u {0.5 / gain} 65u {0.5 / gain} 65.1u {0.8 / gain}
+ 90u {0.8 / gain} 90.1u {1.1 / gain} 115u {1.1 / gain} 115.1u {1.4 / gain} 140u {1.4 / gain})
rsrc  sig inp 10k                                                                      $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
save out sig vdd xdut.vbp xdut.xcore.t xdut.xcore.x
tran 20n 140u 0 50n

* ---- settled levels, last 2 us ----
meas tran gn_out1 avg v(out) from=38u to=40u
meas tran gn_out2 avg v(out) from=63u to=65u
meas tran gn_out3 avg v(out) from=88u to=90u
meas tran gn_out4 avg v(out) from=113u to=115u
meas tran gn_out5 avg v(out) from=138u to=140u
meas tran gn_vin1 avg v(sig) from=38u to=40u
meas tran gn_vin2 avg v(sig) from=63u to=65u
meas tran gn_vin3 avg v(sig) from=88u to=90u
meas tran gn_vin4 avg v(sig) from=113u to=115u
meas tran gn_vin5 avg v(sig) from=138u to=140u

* ---- endpoint fit ----
let fit_x = vector(5)
let fit_y = vector(5)
let fit_x[0] = gn_vin1
let fit_x[1] = gn_vin2
let fit_x[2] = gn_vin3
let fit_x[3] = gn_vin4
let fit_x[4] = gn_vin5
let fit_y[0] = gn_out1
let fit_y[1] = gn_out2
let fit_y[2] = gn_out3
let fit_y[3] = gn_out4
let fit_y[4] = gn_out5
let fit_g = gn
.include inc/fit.inc

* ---- headroom, labelled nets only ----
* VDSAT allowance: 4 U_T ~ 0.1 V, weak inversion, IC <= 1
let gn_vdsat = 0.1
let gn_m1 = v(xdut.xcore.t) - v(xdut.xcore.x) - gn_vdsat
let gn_m5 = v(vdd) - v(xdut.xcore.t) - gn_vdsat
let gn_m7 = v(vdd) - v(out) - gn_vdsat
let gn_vsg = v(vdd) - v(xdut.vbp)
* lo, hi: input ends
meas tran gn_m1_lo avg gn_m1 from=38u to=40u
meas tran gn_m1_hi avg gn_m1 from=138u to=140u
meas tran gn_m5_lo avg gn_m5 from=38u to=40u
meas tran gn_m5_hi avg gn_m5 from=138u to=140u
meas tran gn_m7_lo avg gn_m7 from=38u to=40u
meas tran gn_m7_hi avg gn_m7 from=138u to=140u
meas tran gn_vsg_hi avg gn_vsg from=138u to=140u
let m1_margin_lo_mv = 1e3 * gn_m1_lo
let m1_margin_hi_mv = 1e3 * gn_m1_hi
let m5_margin_lo_mv = 1e3 * gn_m5_lo
let m5_margin_hi_mv = 1e3 * gn_m5_hi
let m7_margin_lo_mv = 1e3 * gn_m7_lo
let m7_margin_hi_mv = 1e3 * gn_m7_hi
let vsg_unit_mv = 1e3 * gn_vsg_hi
print m1_margin_lo_mv m1_margin_hi_mv m5_margin_lo_mv m5_margin_hi_mv m7_margin_lo_mv m7_margin_hi_mv
print vsg_unit_mv
.endc
.end
