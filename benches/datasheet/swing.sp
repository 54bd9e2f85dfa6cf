* ------------------------------------------------------------------
* swing.sp  output swing: slow input ramp past both ends
* ------------------------------------------------------------------
.include ../../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor: out 0 to 2 V in 2 ms ----
vsig  sig 0   pwl(0 0 30u 0 2030u {2 / gain})  $ out 1 mV/us: lag ~0.5 mV
rsrc  sig inp 10k                              $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
set num_threads=1
print gn
save out sig
tran 100n 2030u 0 200n

* ---- endpoint line, out 0.2 to 1.4 V ----
* input ends: 0.05, 0.35 V at gain 4
let sw_v05 = 0.2 / gn
let sw_v35 = 1.4 / gn
meas tran sw_t05 when v(sig)=$&sw_v05 rise=1
meas tran sw_t35 when v(sig)=$&sw_v35 rise=1
meas tran sw_o05 find v(out) at=$&sw_t05
meas tran sw_o35 find v(out) at=$&sw_t35
let sw_slope = (sw_o35 - sw_o05) / (sw_v35 - sw_v05)
let sw_icpt = sw_o05 - sw_slope * sw_v05
print sw_slope sw_icpt

* ---- 1 mV band about the line ----
let sw_ea = abs(v(out) - sw_slope * v(sig) - sw_icpt)
meas tran sw_inmax max sw_ea from=$&sw_t05 to=$&sw_t35
let sw_tlo = -1
let sw_thi = -1
* from the ramp's start: not the enable kick
meas tran sw_tlo when sw_ea=1e-3 fall=last from=30.1u to=$&sw_t05
meas tran sw_thi when sw_ea=1e-3 rise=1 from=$&sw_t35
if (sw_inmax > 1e-3) | (sw_tlo <= 30e-6) | (sw_thi <= sw_t35)
  echo "swing: out leaves the 1 mV band inside the input range, or never within the ramp; no swing figures"
else
  meas tran swing_lo_v find v(out) at=$&sw_tlo
  meas tran swing_hi_v find v(out) at=$&sw_thi
  let sw_inl_mv = 1e3 * sw_inmax
  print swing_lo_v swing_hi_v sw_inl_mv
end

* ---- rails reached ----
meas tran out_min_v min v(out) from=25u to=30u
meas tran out_max_v max v(out) from=2020u to=2030u
print out_min_v out_max_v
.endc
.end
