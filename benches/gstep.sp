* ------------------------------------------------------------------
* gstep.sp  gain 4 to 8 and a new input, together
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param v0=1.4 v1=0.2

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin: gain 8 from 40 us ----
vg8   g8  0   pwl(0 0 40u 0 40.01u {vdd})  $ 10 ns edge

* ---- sensor: out v0 at gain 4, then v1 at gain 8 ----
vsig  sig 0   pwl(0 {v0 / 4} 40u {v0 / 4} 40.1u {v1 / 8})  $ 100 ns edge
rsrc  sig inp 10k                                           $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
set settle_quiet
save out sig xdut.xcore.x

* ---- case 1: out 1.4 V at gain 4, then 0.2 V at gain 8 ----
* 60 us after the edge: the final value of a slow tail
alterparam v0=1.4
alterparam v1=0.2
reset
tran 20n 100u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set gt_t1 = "$&settle_t_us"
meas tran gt_vin avg v(sig) from=95u to=100u
let down_err_mv = 1e3 * (settle_final - 8 * gt_vin)
set gt_e1 = "$&down_err_mv"
meas tran down_xmin_v min v(xdut.xcore.x) from=40u to=100u

* ---- case 2: out 0.2 V at gain 4, then 1.4 V at gain 8 ----
alterparam v0=0.2
alterparam v1=1.4
reset
tran 20n 100u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set gt_t2 = "$&settle_t_us"
meas tran gt_vin avg v(sig) from=95u to=100u
let up_err_mv = 1e3 * (settle_final - 8 * gt_vin)
set gt_e2 = "$&up_err_mv"
meas tran up_xmin_v min v(xdut.xcore.x) from=40u to=100u

* ---- printed figures ----
* -1: a case not settled
let down_us = $gt_t1
let up_us = $gt_t2
let down_err_mv = $gt_e1
let up_err_mv = $gt_e2
print down_us up_us down_err_mv up_err_mv
if (down_us < 0) | (up_us < 0)
  echo "gstep: a case did not settle within its run; no gstep_us"
else
  let gt_all = vector(2)
  let gt_all[0] = down_us
  let gt_all[1] = up_us
  let gstep_us = vecmax(gt_all)
  print gstep_us
end
.endc
.end
