* ------------------------------------------------------------------
* disable.sp  out after enable falls, and its disabled load
* ------------------------------------------------------------------
.include ../../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- gain pin, both copies ----
vg8   g8   0    {g8 * vdd}                                  $ high = gain 8

* ---- copy 1: en falls at 40 us ----
vdd1  vdd1 0    {vdd}
ven1  en1  0    pwl(0 0 2u 0 2.1u {vdd} 40u {vdd} 40.1u 0)  $ on 2 to 40 us
vsg1  sg1  0    {1.3 / gain}                                $ out 1.3 V
rs1   sg1  inp1 10k                                         $ sensor source
xdut1 vdd1 0    en1 g8 inp1 out1 larch
cl1   out1 0    5p                                          $ ADC sampling capacitor

* ---- copy 2: en low, out held ----
vdd2  vdd2 0    {vdd}
ven2  en2  0    0
vsg2  sg2  0    {0.8 / gain}        $ in 0.2 V at gain 4
rs2   sg2  inp2 10k                 $ sensor source
xdut2 vdd2 0    en2 g8 inp2 out2 larch
vfrc  drv2 0    0.9                 $ another driver on the ADC pin
rdrv  drv2 out2 1k                  $ its output resistance

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out1)=0 v(xdut1.fb)=0  $ disabled state: no wild first Newton step in the string

.control
set num_threads=1
print gn
save en1 out1 out2 i(vdd1) i(vfrc) i(vdd2)
tran 50n 400u 0 100n

* ---- out falls: en 50% to 10 mV ----
let ds_half = 0.5 * vecmax(v(en1))
let ds_ten = -1
let ds_toff = -1
meas tran ds_ten when v(en1)=ds_half fall=1
meas tran ds_toff when v(out1)=10m fall=last
if (ds_ten > 39e-6) & (ds_toff > ds_ten)
  let t_off_us = 1e6 * (ds_toff - ds_ten)
  print t_off_us
else
  echo "disable: out does not fall below 10 mV after en falls; no t_off_us"
end
meas tran ds_out_end avg v(out1) from=380u to=400u
meas tran ds_idd1 avg i(vdd1) from=380u to=400u
let out_off_mv = 1e3 * ds_out_end
let idd_off_na = -1e9 * ds_idd1
print out_off_mv idd_off_na

* ---- disabled load on out ----
* i(vfrc) negative: source delivers
meas tran ds_ifrc avg i(vfrc) from=200u to=400u
meas tran ds_idd2 avg i(vdd2) from=200u to=400u
meas tran ds_vout2 avg v(out2) from=200u to=400u
let i_out_off_na = -1e9 * ds_ifrc
let r_out_off_mohm = ds_vout2 / (-ds_ifrc) / 1e6
let idd_forced_na = -1e9 * ds_idd2
print i_out_off_na r_out_off_mohm idd_forced_na

* ---- waveform for the plot ----
set wr_vecnames
set wr_singlescale
wrdata disable_wave.txt v(en1) v(out1)
.endc
.end
