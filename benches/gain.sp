larch gain: closed-loop gain error from an endpoint fit over inputs 0.05 to 0.35 V (settled points)
* The whole circuit from rest (en rises at 2 us); the sensor source climbs through 0.05, 0.125,
* 0.2, 0.275 and 0.35 V (100 ns edges) through its 10 kOhm, the ADC's 5 pF on out. Each level is
* held 25 us (the first 40 us, with the start-up), and out and the source are averaged over its
* last 2 us. fit.inc (shared with its known-answer decks) draws the line through the two ends:
* gain_error_pct = 100 |slope / 4 - 1|; fit_inl_mv is the largest distance of the five points from
* that line, at the output.
* Settled points from a transient, not a DC sweep: from the disabled state each corner reaches
* its operating point the way the part does; a DC solution of the enabled circuit needs Newton to
* find the running reference and can fall back on gmin stepping, whose wide iterates drive
* res_xhigh_po's behavioural body out of range.
* Beside it (design review R1): the headroom margins VSD - VDSAT of the input device M1, the tail
* M5 and the second-stage load M7 at both ends of the input range, in mV, from BSIM4's vdsat
* through the schematic's device probes (an extracted core renames its devices, and these lines
* then need its names); a negative margin means the device has left saturation.
.include ../ip/larch.spice
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
vsig sig 0 pwl(0 0.05 40u 0.05 40.1u 0.125 65u 0.125 65.1u 0.2 90u 0.2 90.1u 0.275
+ 115u 0.275 115.1u 0.35 140u 0.35)
rsrc sig inp 10k
xdut vdd 0 en inp out larch
cload out 0 5p

* The disabled operating point leaves the core's nodes held by leakage alone; 400 Newton
* iterations (default 100) let it converge directly, without gmin stepping.
.option itl1=400
.control
save out sig vdd xdut.xcore.t xdut.xcore.x
save @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xm7.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 140u 0 50n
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
.include inc/fit.inc
* headroom: VSD - |VDSAT| at 0.05 V in (lo, the first level) and 0.35 V in (hi, the last)
let gn_m1 = v(xdut.xcore.t) - v(xdut.xcore.x) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let gn_m5 = v(vdd) - v(xdut.xcore.t) - abs(@m.xdut.xcore.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let gn_m7 = v(vdd) - v(out) - abs(@m.xdut.xcore.xm7.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gn_m1_lo avg gn_m1 from=38u to=40u
meas tran gn_m1_hi avg gn_m1 from=138u to=140u
meas tran gn_m5_lo avg gn_m5 from=38u to=40u
meas tran gn_m5_hi avg gn_m5 from=138u to=140u
meas tran gn_m7_lo avg gn_m7 from=38u to=40u
meas tran gn_m7_hi avg gn_m7 from=138u to=140u
let m1_margin_lo_mv = 1e3 * gn_m1_lo
let m1_margin_hi_mv = 1e3 * gn_m1_hi
let m5_margin_lo_mv = 1e3 * gn_m5_lo
let m5_margin_hi_mv = 1e3 * gn_m5_hi
let m7_margin_lo_mv = 1e3 * gn_m7_lo
let m7_margin_hi_mv = 1e3 * gn_m7_hi
print m1_margin_lo_mv m1_margin_hi_mv m5_margin_lo_mv m5_margin_hi_mv m7_margin_lo_mv m7_margin_hi_mv
.endc
.end
