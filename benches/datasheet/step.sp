* ------------------------------------------------------------------
* step.sp  settling of both edges, out 0.3 V and 1.3 V
* ------------------------------------------------------------------
.include ../../ip/larch.spice
.param vdd=1.8
.param v0=0.075 v1=0.325

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- sensor step at 40 us ----
vsig  sig 0   pwl(0 {v0} 40u {v0} 40.1u {v1})  $ 100 ns edge
rsrc  sig inp 10k                             $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400

.control
set num_threads=1
set settle_quiet
set wr_vecnames
set wr_singlescale
save out xdut.xcore.x

* ---- rising: out 0.3 to 1.3 V ----
* the settle bench's step
alterparam v0=0.075
alterparam v1=0.325
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include ../inc/settle.inc
set st_t1 = "$&settle_t_us"
set st_ok1 = "$&settle_ok"
* slew: 20% to 80% of the step
meas tran st_a0 avg v(out) from=38u to=40u
let st_v20 = st_a0 + 0.2 * (settle_final - st_a0)
let st_v80 = st_a0 + 0.8 * (settle_final - st_a0)
let st_t20 = -1
let st_t80 = -1
meas tran st_t20 when v(out)=$&st_v20 rise=1 from=40u
meas tran st_t80 when v(out)=$&st_v80 rise=1 from=40u
let st_sr1 = -1
if st_t80 > st_t20
  let st_sr1 = 0.6 * (settle_final - st_a0) / (st_t80 - st_t20) / 1e6
end
set st_s1 = "$&st_sr1"
wrdata step_rise.txt v(out) v(xdut.xcore.x)

* ---- falling: out 1.3 to 0.3 V ----
alterparam v0=0.325
alterparam v1=0.075
reset
tran 20n 75u 0 20n
let settle_v = v(out)
let settle_edge = 40e-6
.include ../inc/settle.inc
set st_t2 = "$&settle_t_us"
set st_ok2 = "$&settle_ok"
meas tran st_b0 avg v(out) from=38u to=40u
let st_v20 = st_b0 + 0.2 * (settle_final - st_b0)
let st_v80 = st_b0 + 0.8 * (settle_final - st_b0)
let st_t20 = -1
let st_t80 = -1
meas tran st_t20 when v(out)=$&st_v20 fall=1 from=40u
meas tran st_t80 when v(out)=$&st_v80 fall=1 from=40u
let st_sr2 = -1
if st_t80 > st_t20
  let st_sr2 = 0.6 * (st_b0 - settle_final) / (st_t80 - st_t20) / 1e6
end
set st_s2 = "$&st_sr2"
wrdata step_fall.txt v(out) v(xdut.xcore.x)

* ---- printed figures ----
* -1: edge not settled
let settle_rise_us = $st_t1
let settle_fall_us = $st_t2
let slew_rise_v_us = $st_s1
let slew_fall_v_us = $st_s2
print settle_rise_us settle_fall_us slew_rise_v_us slew_fall_v_us
let st_oks = $st_ok1 + $st_ok2
if st_oks < 2
  echo "step: an edge did not settle to 1 mV within the run; no settle_worst_us"
else
  let settle_worst_us = settle_rise_us
  if settle_fall_us > settle_worst_us
    let settle_worst_us = settle_fall_us
  end
  print settle_worst_us
end
.endc
.end
