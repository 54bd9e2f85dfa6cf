* ------------------------------------------------------------------
* psrr.sp  supply rejection, input-referred, out 0.2 to 1.4 V
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply, AC set per run ----
vdd  vdd 0   dc {vdd} ac 0

* ---- logic pins from the supply ----
* an MCU on this supply drives en and g8: a high pin carries its ripple
een  en  0   vdd 0 1       $ en high: vdd itself
eg8  g8  0   vdd 0 {g8}    $ g8 high: vdd itself; low: vss

* ---- sensor, AC set per run ----
.param lvl=0.2
vin  src 0   dc {lvl} ac 1  $ DC level set per case
rs   src inp 10k            $ sensor source

* ---- amplifier and load ----
xdut vdd 0   en g8 inp out larch
cl   out 0   5p                $ ADC sampling capacitor

* ---- starting guess, each level ----
* as the clbw bench but cz2: out at gain 4, cz at gain 8
.nodeset v(xdut.vbp)={vdd-1.1} v(out)={gain*lvl} v(xdut.fb)={lvl} v(inp)={lvl}
+ v(xdut.xcore.t)={lvl+0.95} v(xdut.xcore.x)=0.6 v(xdut.xcore.cz)=0.6 v(xdut.xcore.vz)=1.2
+ v(xdut.xcore.cz2)={gain * lvl + g8 * (0.6 - gain * lvl)}
+ v(xdut.xbias.n1)=0.55 v(xdut.xbias.nr)=0.06

.control
set num_threads=1
print gn
setplot new
set ps_res = "$curplot"
* inputs for out 0.2, 0.8, 1.4 V
set ps_out = ( 0.2 0.8 1.4 )
set ps_tag = ( out0p2 out0p8 out1p4 )
set ps_file = ( psrr_out0p2.txt psrr_out0p8.txt psrr_out1p4.txt )
set wr_vecnames
set wr_singlescale

* ---- out at 0.2, 0.8, 1.4 V ----
foreach psk 1 2 3
  set ps_t = $ps_tag[$psk]
  let ps_l = $ps_out[$psk] / gn
  alterparam lvl = $&ps_l
  reset
  * input to out
  alter vin acmag = 1
  alter vdd acmag = 0
  ac dec 20 10 10meg
  set ps_in = "$curplot"
  * supply to out
  alter vin acmag = 0
  alter vdd acmag = 1
  ac dec 20 10 10meg
  let ps_hin = {$ps_in}.v(out)
  let ps_hsup = v(out)
  * input-referred rejection
  let ps_db = db(ps_hin) - db(ps_hsup)
  let ps_sup_db = db(ps_hsup)
  meas ac ps_1k find ps_db at=1e3
  meas ac ps_100k find ps_db at=1e5
  meas ac ps_s1k find ps_sup_db at=1e3
  meas ac ps_s100k find ps_sup_db at=1e5
  * ripple at 100 kHz, vdd's = 1: the path
  let ps_rvsg = db(v(vdd) - v(xdut.vbp))
  let ps_rt = db(v(xdut.xcore.t))
  let ps_rx = db(v(xdut.xcore.x))
  let ps_rcz = db(v(xdut.xcore.cz))
  let ps_rfb = db(v(xdut.fb))
  meas ac ps_vsg100k find ps_rvsg at=1e5
  meas ac ps_t100k find ps_rt at=1e5
  meas ac ps_x100k find ps_rx at=1e5
  meas ac ps_cz100k find ps_rcz at=1e5
  meas ac ps_fb100k find ps_rfb at=1e5
  wrdata $ps_file[$psk] ps_db ps_sup_db
  set ps_ac = "$curplot"
  setplot $ps_res
  let psrr_1k_{$ps_t}_db = {$ps_ac}.ps_1k
  let psrr_100k_{$ps_t}_db = {$ps_ac}.ps_100k
  let sup_1k_{$ps_t}_db = {$ps_ac}.ps_s1k
  let sup_100k_{$ps_t}_db = {$ps_ac}.ps_s100k
  let rip_vsg_{$ps_t}_db = {$ps_ac}.ps_vsg100k
  let rip_t_{$ps_t}_db = {$ps_ac}.ps_t100k
  let rip_x_{$ps_t}_db = {$ps_ac}.ps_x100k
  let rip_cz_{$ps_t}_db = {$ps_ac}.ps_cz100k
  let rip_fb_{$ps_t}_db = {$ps_ac}.ps_fb100k
end

* ---- worst levels ----
* missing case voids sum
let psrr_1k_db = psrr_1k_out0p2_db + 0 * (psrr_1k_out0p8_db + psrr_1k_out1p4_db)
if psrr_1k_out0p8_db < psrr_1k_db
  let psrr_1k_db = psrr_1k_out0p8_db
end
if psrr_1k_out1p4_db < psrr_1k_db
  let psrr_1k_db = psrr_1k_out1p4_db
end
let psrr_100k_db = psrr_100k_out0p2_db + 0 * (psrr_100k_out0p8_db + psrr_100k_out1p4_db)
if psrr_100k_out0p8_db < psrr_100k_db
  let psrr_100k_db = psrr_100k_out0p8_db
end
if psrr_100k_out1p4_db < psrr_100k_db
  let psrr_100k_db = psrr_100k_out1p4_db
end

* ---- printed figures ----
print psrr_1k_out0p2_db psrr_1k_out0p8_db psrr_1k_out1p4_db
print psrr_100k_out0p2_db psrr_100k_out0p8_db psrr_100k_out1p4_db
print sup_1k_out0p2_db sup_1k_out0p8_db sup_1k_out1p4_db
print sup_100k_out0p2_db sup_100k_out0p8_db sup_100k_out1p4_db
* ripple at 100 kHz, out 0.8 V, dB of vdd's
* vsg: vdd - vbp, the pfet sources' gate drive
print rip_vsg_out0p8_db rip_t_out0p8_db rip_x_out0p8_db rip_cz_out0p8_db rip_fb_out0p8_db
print psrr_1k_db psrr_100k_db
.endc
.end
