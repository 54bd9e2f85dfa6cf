* ------------------------------------------------------------------
* function.sp  whole circuit from enable, worst |out - 4 vin|
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}
.param span=0
.csparam spn={span}
* first two levels: out 0.2, 1.4 V; span: 50 mV, vdd - 50 mV
.param lv1={0.2 - 0.15 * span}
.param lv2={1.4 + span * (vdd - 1.45)}

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor, five levels: out lv1, lv2, 0.5, 1.1, 0.8 V ----
vsig  sig 0   pwl(0 {lv1 / gain} 40u {lv1 / gain} 40.1u {lv2 / gain} 65u {lv2 / gain} 65.1u {0.5 / gain}
+ 90u {0.5 / gain} 90.1u {1.1 / gain} 115u {1.1 / gain} 115.1u {0.8 / gain} 140u {0.8 / gain})
rsrc  sig inp 10k                                                                        $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
* 1: levels at the span's ends
print spn
save out inp sig en
print gn
tran 20n 140u 0 50n

* ---- settled levels, last 2 us ----
meas tran fn_out1 avg v(out) from=38u to=40u
meas tran fn_out2 avg v(out) from=63u to=65u
meas tran fn_out3 avg v(out) from=88u to=90u
meas tran fn_out4 avg v(out) from=113u to=115u
meas tran fn_out5 avg v(out) from=138u to=140u
meas tran fn_vin1 avg v(sig) from=38u to=40u
meas tran fn_vin2 avg v(sig) from=63u to=65u
meas tran fn_vin3 avg v(sig) from=88u to=90u
meas tran fn_vin4 avg v(sig) from=113u to=115u
meas tran fn_vin5 avg v(sig) from=138u to=140u

* ---- level errors, gain gn ----
let err1_mv = 1e3 * (fn_out1 - gn * fn_vin1)
let err2_mv = 1e3 * (fn_out2 - gn * fn_vin2)
let err3_mv = 1e3 * (fn_out3 - gn * fn_vin3)
let err4_mv = 1e3 * (fn_out4 - gn * fn_vin4)
let err5_mv = 1e3 * (fn_out5 - gn * fn_vin5)
print err1_mv err2_mv err3_mv err4_mv err5_mv
let fn_err = vector(5)
let fn_err[0] = err1_mv
let fn_err[1] = err2_mv
let fn_err[2] = err3_mv
let fn_err[3] = err4_mv
let fn_err[4] = err5_mv
let max_err_mv = vecmax(abs(fn_err))
print max_err_mv

* ---- waveform for the plot ----
* pairs: time, inp, out, en
set wr_vecnames
wrdata function_wave.txt v(inp) v(out) v(en)
.endc
.end
