* ------------------------------------------------------------------
* clbw.sp  closed-loop -3 dB bandwidth, source to out
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply and enable ----
vdd  vdd 0   {vdd}
ven  en  0   {vdd}

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor, AC ----
.param lvl=0.2
vin  src 0   dc {lvl} ac 1  $ DC level set per case
rs   src inp 10k          $ sensor source

* ---- amplifier and load ----
xdut vdd 0   en g8 inp out larch
cl   out 0   5p                $ ADC sampling capacitor

* ---- starting guess, each level ----
* Newton from here, no gmin stepping
.nodeset v(xdut.vbp)={vdd-1.1} v(out)={gain*lvl} v(xdut.fb)={lvl} v(inp)={lvl}
+ v(xdut.xcore.t)={lvl+0.95} v(xdut.xcore.x)=0.6 v(xdut.xcore.cz)=0.6 v(xdut.xcore.cz2)={gain * lvl + g8 * (0.6 - gain * lvl)} v(xdut.xcore.vz)=1.2
+ v(xdut.xbias.n1)=0.55 v(xdut.xbias.nr)=0.06

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* own plot for figures
setplot new
set cb_res = "$curplot"
* inputs for out 0.2, 0.8, 1.4 V
set cb_out = ( 0.2 0.8 1.4 )
set cb_tag = ( out0p2 out0p8 out1p4 )

* ---- out at 0.2, 0.8, 1.4 V ----
foreach cbk 1 2 3
  set cb_t = $cb_tag[$cbk]
  let cb_l = $cb_out[$cbk] / gn
  alterparam lvl = $&cb_l
  reset
  ac dec 40 1 100meg
  set cb_ac = "$curplot"
  let cb_db = vdb(out)
  let cb_deg = cph(v(out)) * 180 / pi
  * curve for the datasheet
  wrdata clbw_{$cb_t}.txt cb_db cb_deg
  let cb_g0 = cb_db[0]
  let cb_pk = vecmax(cb_db) - cb_g0
  meas ac cb_bw when cb_db=cb_g0-3 fall=1
  setplot $cb_res
  let bw_{$cb_t}_khz = {$cb_ac}.cb_bw / 1e3
  let peak_{$cb_t}_db = {$cb_ac}.cb_pk
  let g0_{$cb_t}_db = {$cb_ac}.cb_g0
end

* ---- worst cases ----
* missing case voids sum
let bw_khz = bw_out0p2_khz + 0 * (bw_out0p8_khz + bw_out1p4_khz)
if bw_out0p8_khz < bw_khz
  let bw_khz = bw_out0p8_khz
end
if bw_out1p4_khz < bw_khz
  let bw_khz = bw_out1p4_khz
end
let peaking_db = peak_out0p2_db + 0 * (peak_out0p8_db + peak_out1p4_db)
if peak_out0p8_db > peaking_db
  let peaking_db = peak_out0p8_db
end
if peak_out1p4_db > peaking_db
  let peaking_db = peak_out1p4_db
end

* ---- printed figures ----
print g0_out0p2_db g0_out0p8_db g0_out1p4_db
print bw_out0p2_khz bw_out0p8_khz bw_out1p4_khz
print peak_out0p2_db peak_out0p8_db peak_out1p4_db
print peaking_db
print bw_khz
.endc
.end
