larch settle: output step 0.3 -> 1.3 V (input 0.075 -> 0.325 V), time to stay within 1 mV
* The whole circuit is enabled from rest (en rises at 2 us) with the input at 0.075 V, and settles
* for 38 us. At 40 us the sensor source steps to 0.325 V with a 100 ns edge, through its 10 kOhm;
* the ADC's 5 pF loads out. The run lasts 35 us after the edge with the time step held to 20 ns,
* so the 1 mV band is resolved (signoff adds reltol = 1e-4).
* settle.inc (shared with its known-answer decks): final value = mean of the last 5 us, drift over
* them printed (under 0.1 mV), settle_us = edge to the last entry into the +-1 mV band.
* Printed beside it (design review R4): the lowest v(X) after the edge (the first stage's output,
* which must not collapse to vss while out slews), the overshoot above the final value, and the
* time from the edge to 90% of the step (the slewing part).
.include ../ip/larch.spice
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
vsig sig 0 pwl(0 0.075 40u 0.075 40.1u 0.325)
rsrc sig inp 10k
xdut vdd 0 en inp out larch
cload out 0 5p

* The disabled operating point leaves the core's nodes held by leakage alone; 400 Newton
* iterations (default 100) let it converge directly, without gmin stepping.
.option itl1=400
.control
save out xdut.xcore.x
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include inc/settle.inc
* beside the figure: X's lowest point, the overshoot and the slewing time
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
.endc
.end
