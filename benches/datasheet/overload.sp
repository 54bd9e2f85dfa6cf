* ------------------------------------------------------------------
* overload.sp  recovery after out is driven to a rail
* ------------------------------------------------------------------
.include ../../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}
.param ovo=2.4

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor: out 0.8 V, overload 40 to 60 us ----
* ovo: the out level asked, past a rail (2.4 V or 0 V)
vsig  sig 0   pwl(0 {0.8 / gain} 40u {0.8 / gain} 40.1u {ovo / gain} 60u {ovo / gain} 60.1u {0.8 / gain})  $ 100 ns edges
rsrc  sig inp 10k  $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
set num_threads=1
print gn
set settle_quiet
save out xdut.xcore.x
set wr_vecnames
set wr_singlescale

* ---- case 1: in 2.4 V / gain, out to vdd ----
alterparam ovo=2.4
reset
tran 20n 95u 0 20n
let settle_v = v(out)
let settle_edge = 60e-6
.include ../inc/settle.inc
set ov_t1 = "$&settle_t_us"
set ov_ok1 = "$&settle_ok"
meas tran ovl_hi_out_max_v max v(out) from=40u to=60u
meas tran ovl_hi_x_min_v min v(xdut.xcore.x) from=40u to=95u
wrdata overload_hi.txt v(out)

* ---- case 2: in 0 V, out to vss ----
alterparam ovo=0
reset
tran 20n 95u 0 20n
let settle_v = v(out)
let settle_edge = 60e-6
.include ../inc/settle.inc
set ov_t2 = "$&settle_t_us"
set ov_ok2 = "$&settle_ok"
meas tran ovl_lo_out_min_v min v(out) from=40u to=60u
meas tran ovl_lo_x_max_v max v(xdut.xcore.x) from=40u to=95u
wrdata overload_lo.txt v(out)

* ---- printed figures ----
* -1: case not settled
let recover_hi_us = $ov_t1
let recover_lo_us = $ov_t2
print recover_hi_us recover_lo_us
let ov_oks = $ov_ok1 + $ov_ok2
if ov_oks < 2
  echo "overload: a case did not settle within the run; no recover_us"
else
  let recover_us = recover_hi_us
  if recover_lo_us > recover_us
    let recover_us = recover_lo_us
  end
  print recover_us
end
.endc
.end
