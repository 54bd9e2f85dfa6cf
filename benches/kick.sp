* ------------------------------------------------------------------
* kick.sp  recovery after the ADC's 5 pF is switched on
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}
.param lvl=1.3
.param prek=0

* ---- supply and enable ----
vdd  vdd 0   {vdd}
ven  en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor source ----
vsig sig 0   {lvl / gain}  $ out 1.3 or 0.3 V
rsrc sig inp 10k    $ sensor source

* ---- amplifier, pin load ----
xdut vdd 0   en g8 inp out larch
cpin out 0   0.5p              $ pin and wire

* ---- sampling gate, closes at 40 us ----
vsn  gsn 0   pwl(0 0 40u 0 40.005u {vdd})
vsp  gsp 0   pwl(0 {vdd} 40u {vdd} 40.005u 0)
xsn  out gsn adc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 0.24 kOhm at 0.3 V
xsp  out gsp adc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.8 kOhm at 1.3 V
cadc adc 0   5p                                                                            $ ADC sampling capacitor

* ---- pre-charge gate, opens at 38 us ----
vpre pre 0   {prek * vdd}                                                                  $ 0 V or VDD
vpn  gpn 0   pwl(0 {vdd} 38u {vdd} 38.005u 0)
vpp  gpp 0   pwl(0 0 38u 0 38.005u {vdd})
xpn  pre gpn adc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as the sampling gate
xpp  pre gpp adc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the sampling gate

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0 v(adc)={prek * vdd}  $ disabled state, ADC pre-charged: no wild first Newton step

.control
set settle_quiet
save out adc xdut.xcore.x
print gn
* curves for the datasheet
set wr_vecnames
set wr_singlescale

* ---- case 1: 1.3 V, cap 0 V ----
alterparam lvl=1.3
alterparam prek=0
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t1 = "$&settle_t_us"
set kick_ok1 = "$&settle_ok"
wrdata kick_hi_pre0.txt v(out)
meas tran kick_hi_pre0_min_v min v(out) from=40u to=75u
meas tran kick_hi_pre0_xmin_v min v(xdut.xcore.x) from=40u to=75u

* ---- case 2: 1.3 V, cap VDD ----
alterparam lvl=1.3
alterparam prek=1
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t2 = "$&settle_t_us"
set kick_ok2 = "$&settle_ok"
wrdata kick_hi_prevdd.txt v(out)
meas tran kick_hi_prevdd_max_v max v(out) from=40u to=75u
meas tran kick_hi_prevdd_xmin_v min v(xdut.xcore.x) from=40u to=75u

* ---- case 3: 0.3 V, cap 0 V ----
alterparam lvl=0.3
alterparam prek=0
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t3 = "$&settle_t_us"
set kick_ok3 = "$&settle_ok"
wrdata kick_lo_pre0.txt v(out)
meas tran kick_lo_pre0_min_v min v(out) from=40u to=75u
meas tran kick_lo_pre0_xmin_v min v(xdut.xcore.x) from=40u to=75u

* ---- case 4: 0.3 V, cap VDD ----
alterparam lvl=0.3
alterparam prek=1
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t4 = "$&settle_t_us"
set kick_ok4 = "$&settle_ok"
wrdata kick_lo_prevdd.txt v(out)
meas tran kick_lo_prevdd_max_v max v(out) from=40u to=75u
meas tran kick_lo_prevdd_xmin_v min v(xdut.xcore.x) from=40u to=75u

* ---- printed figures ----
* -1: case not settled
let kick_hi_pre0_us = $kick_t1
let kick_hi_prevdd_us = $kick_t2
let kick_lo_pre0_us = $kick_t3
let kick_lo_prevdd_us = $kick_t4
print kick_hi_pre0_us kick_hi_prevdd_us kick_lo_pre0_us kick_lo_prevdd_us
let kick_oks = $kick_ok1 + $kick_ok2 + $kick_ok3 + $kick_ok4
if kick_oks < 4
  echo "kick: a case did not settle within the run; no kick_us"
else
  let kick_all = vector(4)
  let kick_all[0] = kick_hi_pre0_us
  let kick_all[1] = kick_hi_prevdd_us
  let kick_all[2] = kick_lo_pre0_us
  let kick_all[3] = kick_lo_prevdd_us
  let kick_us = vecmax(kick_all)
  print kick_us
end
.endc
.end
