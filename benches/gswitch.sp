* ------------------------------------------------------------------
* gswitch.sp  g8 toggled with out settled, both ways
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g0=0 back=0
.param vin=0.15

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin: toggled at 40 us; with back = 1, again at 80 us ----
vg8   g8  0   pwl(0 {g0 * vdd} 40u {g0 * vdd} 40.01u {(1 - g0) * vdd}
+ 80u {(1 - g0) * vdd} 80.01u {(g0 * back + (1 - g0) * (1 - back)) * vdd})  $ 10 ns edges

* ---- sensor, held ----
vsig  sig 0   {vin}  $ out 0.6 V at gain 4, 1.2 V at gain 8
rsrc  sig inp 10k    $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
set settle_quiet
save out sig xdut.xcore.x

* ---- case 1: gain 4 to 8 at 40 us ----
alterparam g0=0
alterparam back=0
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set gs_t1 = "$&settle_t_us"
meas tran gs_vin avg v(sig) from=38u to=40u
let up_err_mv = 1e3 * (settle_final - 8 * gs_vin)
set gs_e1 = "$&up_err_mv"
meas tran up_xmin_v min v(xdut.xcore.x) from=40u to=75u
meas tran up_xmax_v max v(xdut.xcore.x) from=40u to=75u

* ---- case 2: gain 8 to 4 at 40 us ----
alterparam g0=1
alterparam back=0
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set gs_t2 = "$&settle_t_us"
meas tran gs_vin avg v(sig) from=38u to=40u
let dn_err_mv = 1e3 * (settle_final - 4 * gs_vin)
set gs_e2 = "$&dn_err_mv"
meas tran dn_xmin_v min v(xdut.xcore.x) from=40u to=75u
meas tran dn_xmax_v max v(xdut.xcore.x) from=40u to=75u

* ---- case 3: gain 4 to 8 and back at 80 us ----
alterparam g0=0
alterparam back=1
reset
tran 20n 115u 0 20n
let settle_v = v(out)
let settle_edge = 80e-6
.include inc/settle.inc
set gs_t3 = "$&settle_t_us"
meas tran gs_before avg v(out) from=38u to=40u
let up_back_mv = 1e3 * (settle_final - gs_before)
set gs_b3 = "$&up_back_mv"

* ---- case 4: gain 8 to 4 and back at 80 us ----
alterparam g0=1
alterparam back=1
reset
tran 20n 115u 0 20n
let settle_v = v(out)
let settle_edge = 80e-6
.include inc/settle.inc
set gs_t4 = "$&settle_t_us"
meas tran gs_before avg v(out) from=38u to=40u
let dn_back_mv = 1e3 * (settle_final - gs_before)
set gs_b4 = "$&dn_back_mv"

* ---- printed figures ----
* -1: an edge not settled
let up_to8_us = $gs_t1
let dn_to4_us = $gs_t2
let up_back_us = $gs_t3
let dn_back_us = $gs_t4
print up_to8_us dn_to4_us up_back_us dn_back_us
let gs_all = vector(4)
let gs_all[0] = up_to8_us
let gs_all[1] = dn_to4_us
let gs_all[2] = up_back_us
let gs_all[3] = dn_back_us
if vecmin(gs_all) < 0
  echo "gswitch: an edge did not settle within its run; no gswitch_us"
else
  let gswitch_us = vecmax(gs_all)
  print gswitch_us
end
* out - G vin at the new gain; out after the round trip less before
let up_err_mv = $gs_e1
let dn_err_mv = $gs_e2
let up_back_mv = $gs_b3
let dn_back_mv = $gs_b4
print up_err_mv dn_err_mv up_back_mv dn_back_mv
* worst |out - G vin| at the new gain
let gs_errs = vector(2)
let gs_errs[0] = abs($gs_e1)
let gs_errs[1] = abs($gs_e2)
let gswitch_err_mv = vecmax(gs_errs)
* out after the round trip against before it
let gs_backs = vector(2)
let gs_backs[0] = abs($gs_b3)
let gs_backs[1] = abs($gs_b4)
let gswitch_return_mv = vecmax(gs_backs)
print gswitch_err_mv gswitch_return_mv
.endc
.end
