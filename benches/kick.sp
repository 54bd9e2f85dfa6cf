larch kick: recovery after the ADC's 5 pF, holding an old sample, is switched onto out
* The ADC's sampling capacitor (5 pF) sits behind a transmission gate of kit devices (nfet_01v8
* 4/0.15 and pfet_01v8 8/0.15: on, 0.24 kOhm at 0.3 V, 0.8 kOhm at 1.3 V, 1.9 kOhm at mid-rail,
* tt 1.8 V, so the capacitor follows within ~10 ns); while that gate is open, out sees only the
* pin and its wire (0.5 pF): here the 5 pF load is the sampling capacitor itself, reached through
* the gate, so the kick is the full charge sharing of an unbuffered pin. A second, equal gate
* pre-charges the sampling capacitor to 0 V or to VDD (the last sample of another channel) and
* opens at 38 us; the sampling gate closes at 40 us. Gate drives have 5 ns edges. The whole
* circuit starts from rest (en rises at 2 us) with the input at 0.325 V (out 1.3 V) or 0.075 V
* (out 0.3 V) through its 10 kOhm.
* Four cases: out 1.3 V with the capacitor at 0 V and at VDD, out 0.3 V likewise (alterparam and
* reset between them, one mismatch draw for all). Each case's recovery goes through settle.inc:
* the time from the gate's edge to the last entry of out into +-1 mV of its final value (the
* mean of the last 5 us of a run that lasts 35 us after the edge). Printed: each case's time,
* out's excursion (lowest and highest out after the edge) and X's lowest point; kick_us = the
* worst case, printed only when all four settle.
.include ../ip/larch.spice
.param vdd=1.8
.param lvl=0.325
.param prek=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
vsig sig 0 {lvl}
rsrc sig inp 10k
xdut vdd 0 en inp out larch
cpin out 0 0.5p
* sampling gate, closes at 40 us
vsn gsn 0 pwl(0 0 40u 0 40.005u {vdd})
vsp gsp 0 pwl(0 {vdd} 40u {vdd} 40.005u 0)
xsn out gsn adc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp out gsp adc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cadc adc 0 5p
* pre-charge gate to 0 V (prek = 0) or VDD (prek = 1), opens at 38 us
vpre pre 0 {prek * vdd}
vpn gpn 0 pwl(0 {vdd} 38u {vdd} 38.005u 0)
vpp gpp 0 pwl(0 0 38u 0 38.005u {vdd})
xpn pre gpn adc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp pre gpp adc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The disabled operating point leaves the core's nodes held by leakage alone; 400 Newton
* iterations (default 100) let it converge directly, without gmin stepping.
.option itl1=400
.control
set settle_quiet
save out adc xdut.xcore.x
* case 1: out 1.3 V, capacitor at 0 V
alterparam lvl=0.325
alterparam prek=0
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t1 = "$&settle_t_us"
set kick_ok1 = "$&settle_ok"
meas tran kick_hi_pre0_min_v min v(out) from=40u to=75u
meas tran kick_hi_pre0_xmin_v min v(xdut.xcore.x) from=40u to=75u
* case 2: out 1.3 V, capacitor at VDD
alterparam lvl=0.325
alterparam prek=1
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t2 = "$&settle_t_us"
set kick_ok2 = "$&settle_ok"
meas tran kick_hi_prevdd_max_v max v(out) from=40u to=75u
meas tran kick_hi_prevdd_xmin_v min v(xdut.xcore.x) from=40u to=75u
* case 3: out 0.3 V, capacitor at 0 V
alterparam lvl=0.075
alterparam prek=0
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t3 = "$&settle_t_us"
set kick_ok3 = "$&settle_ok"
meas tran kick_lo_pre0_min_v min v(out) from=40u to=75u
meas tran kick_lo_pre0_xmin_v min v(xdut.xcore.x) from=40u to=75u
* case 4: out 0.3 V, capacitor at VDD
alterparam lvl=0.075
alterparam prek=1
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
set kick_t4 = "$&settle_t_us"
set kick_ok4 = "$&settle_ok"
meas tran kick_lo_prevdd_max_v max v(out) from=40u to=75u
meas tran kick_lo_prevdd_xmin_v min v(xdut.xcore.x) from=40u to=75u
* the four recovery times (-1 where a case did not settle) and the worst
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
