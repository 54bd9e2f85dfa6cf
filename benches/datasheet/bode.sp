* ------------------------------------------------------------------
* bode.sp  closed-loop response, source to out, out 0.8 V
* ------------------------------------------------------------------
.include ../../ip/larch.spice
.param vdd=1.8

* ---- supply and enable ----
vdd  vdd 0   {vdd}
ven  en  0   {vdd}

* ---- sensor, AC, mid-range ----
vin  src 0   dc 0.2 ac 1  $ out 0.8 V
rs   src inp 10k          $ sensor source

* ---- amplifier and load ----
xdut vdd 0   en inp out larch
cl   out 0   5p                $ ADC sampling capacitor

* ---- starting guess, released ----
* as the clbw bench at 0.2 V in
.nodeset v(xdut.vbp)={vdd-1.1} v(out)=0.8 v(xdut.fb)=0.2 v(inp)=0.2
+ v(xdut.xcore.t)=1.15 v(xdut.xcore.x)=0.6 v(xdut.xcore.cz)=0.6 v(xdut.xcore.vz)=1.2
+ v(xdut.xbias.n1)=0.55 v(xdut.xbias.nr)=0.06

.control
set num_threads=1
save out
ac dec 40 1 100meg

* ---- gain, -3 dB, peaking ----
let bd_db = vdb(out)
let bd_deg = cph(v(out)) * 180 / pi
let bd_g0 = bd_db[0]
let bd_bw = -1
meas ac bd_bw when bd_db=bd_g0-3 fall=1
let g0_db = bd_g0
let peak_db = vecmax(bd_db) - bd_g0
print g0_db peak_db
if bd_bw > 0
  let bw_khz = bd_bw / 1e3
  print bw_khz
else
  echo "bode: the response never falls 3 dB below its 1 Hz gain; no bw_khz"
end

* ---- curve for the plot ----
set wr_vecnames
set wr_singlescale
wrdata bode.txt bd_db bd_deg
.endc
.end
