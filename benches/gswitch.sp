* ------------------------------------------------------------------
* gswitch.sp  g8 toggled with out settled, both ways
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g0=0
.param vin=0.15

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin: toggled at 40 us, back at 80 us ----
vg8   g8  0   pwl(0 {g0 * vdd} 40u {g0 * vdd} 40.01u {(1 - g0) * vdd} 80u {(1 - g0) * vdd} 80.01u {g0 * vdd})  $ 10 ns edges

* ---- sensor, held ----
vsig  sig 0   {vin}  $ out 0.6 V at gain 4, 1.2 V at gain 8
rsrc  sig inp 10k    $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400

.control
set settle_quiet
save out sig xdut.xcore.x

* ---- case 1: gain 4 to 8 and back ----
alterparam g0=0
reset
tran 20n 115u 0 20n
* first edge: the band about out's mean over 75 to 80 us
meas tran gs_a0 avg v(out) from=38u to=40u
meas tran gs_a1 avg v(out) from=75u to=80u
meas tran gs_a2 avg v(out) from=110u to=115u
meas tran gs_vin avg v(sig) from=38u to=40u
let gs_e = abs(v(out) - gs_a1)
let gs_cross = -1
let gs_emax = 1
meas tran gs_cross when gs_e=1e-3 fall=last from=40u to=75u
meas tran gs_emax max gs_e from=$&gs_cross to=80u
let gs_t1 = -1
if (gs_cross > 40e-6) & (gs_emax < 1.001e-3)
  let gs_t1 = 1e6 * (gs_cross - 40e-6)
end
* return edge: settle.inc about the run's end
let settle_v = v(out)
let settle_edge = 80e-6
.include inc/settle.inc
let gs_t2 = settle_t_us
let up_err_mv = 1e3 * (gs_a1 - 8 * gs_vin)
let up_back_mv = 1e3 * (gs_a2 - gs_a0)
meas tran up_xmin_v min v(xdut.xcore.x) from=40u to=115u
meas tran up_xmax_v max v(xdut.xcore.x) from=40u to=115u
let up_to8_us = gs_t1
let up_to4_us = gs_t2
print up_to8_us up_to4_us up_err_mv up_back_mv up_xmin_v up_xmax_v
set gs_v1 = "$&gs_t1"
set gs_v2 = "$&gs_t2"
set gs_v5 = "$&up_err_mv"
set gs_v6 = "$&up_back_mv"

* ---- case 2: gain 8 to 4 and back ----
alterparam g0=1
reset
tran 20n 115u 0 20n
meas tran gs_b0 avg v(out) from=38u to=40u
meas tran gs_b1 avg v(out) from=75u to=80u
meas tran gs_b2 avg v(out) from=110u to=115u
meas tran gs_vin2 avg v(sig) from=38u to=40u
let gs_e = abs(v(out) - gs_b1)
let gs_cross = -1
let gs_emax = 1
meas tran gs_cross when gs_e=1e-3 fall=last from=40u to=75u
meas tran gs_emax max gs_e from=$&gs_cross to=80u
let gs_t3 = -1
if (gs_cross > 40e-6) & (gs_emax < 1.001e-3)
  let gs_t3 = 1e6 * (gs_cross - 40e-6)
end
let settle_v = v(out)
let settle_edge = 80e-6
.include inc/settle.inc
let gs_t4 = settle_t_us
let dn_err_mv = 1e3 * (gs_b1 - 4 * gs_vin2)
let dn_back_mv = 1e3 * (gs_b2 - gs_b0)
meas tran dn_xmin_v min v(xdut.xcore.x) from=40u to=115u
meas tran dn_xmax_v max v(xdut.xcore.x) from=40u to=115u
let dn_to4_us = gs_t3
let dn_to8_us = gs_t4
print dn_to4_us dn_to8_us dn_err_mv dn_back_mv dn_xmin_v dn_xmax_v
let gs_t1 = $gs_v1
let gs_t2 = $gs_v2
let up_err_mv = $gs_v5
let up_back_mv = $gs_v6

* ---- printed figures ----
* -1: an edge not settled
if (gs_t1 < 0) | (gs_t2 < 0) | (gs_t3 < 0) | (gs_t4 < 0)
  echo "gswitch: an edge did not settle within its window; no gswitch_us"
else
  let gs_all = vector(4)
  let gs_all[0] = gs_t1
  let gs_all[1] = gs_t2
  let gs_all[2] = gs_t3
  let gs_all[3] = gs_t4
  let gswitch_us = vecmax(gs_all)
  print gswitch_us
end
* worst |out - G vin| at the new gain
let gs_errs = vector(2)
let gs_errs[0] = abs(up_err_mv)
let gs_errs[1] = abs(dn_err_mv)
let gswitch_err_mv = vecmax(gs_errs)
* out after the round trip against before it
let gs_backs = vector(2)
let gs_backs[0] = abs(up_back_mv)
let gs_backs[1] = abs(dn_back_mv)
let gswitch_return_mv = vecmax(gs_backs)
print gswitch_err_mv gswitch_return_mv
.endc
.end
