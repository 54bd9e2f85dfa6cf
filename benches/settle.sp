* ------------------------------------------------------------------
* settle.sp  0.3 to 1.3 V output step and back, 1 mV band
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}
.param v0=0.3 v1=1.3

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor step at 40 us ----
vsig  sig 0   pwl(0 {v0 / gain} 40u {v0 / gain} 40.1u {v1 / gain})  $ 100 ns edge
rsrc  sig inp 10k                                                     $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
save out xdut.xcore.x
print gn

* ---- rising: out 0.3 to 1.3 V ----
* 35 us run, 20 ns step
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc

* ---- beside it: X, overshoot, slew ----
meas tran xmin_v min v(xdut.xcore.x) from=40u to=75u
meas tran st_outmax max v(out) from=40u to=75u
meas tran st_out0 avg v(out) from=38u to=40u
let overshoot_mv = 1e3 * (st_outmax - settle_final)
let st_v90 = st_out0 + 0.9 * (settle_final - st_out0)
let st_t90 = 0
meas tran st_t90 when v(out)=$&st_v90 rise=1 from=40u
print xmin_v overshoot_mv
if st_t90 > settle_edge
  let t90_us = 1e6 * (st_t90 - settle_edge)
  print t90_us
else
  echo "settle: out never reaches 90% of the step; no t90_us"
end

* ---- falling: out 1.3 to 0.3 V ----
alterparam v0=1.3
alterparam v1=0.3
reset
tran 20n 75u 0 20n
set settle_quiet
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
unset settle_quiet
meas tran xmax_fall_v max v(xdut.xcore.x) from=40u to=75u
meas tran st_outmin min v(out) from=40u to=75u
let undershoot_mv = 1e3 * (settle_final - st_outmin)
print xmax_fall_v undershoot_mv
if settle_ok > 0
  let settle_fall_us = settle_t_us
  print settle_fall_us
else
  echo "settle: the falling step did not settle within the run; no settle_fall_us"
end
.endc
.end
