clbw: closed-loop -3 dB bandwidth of larch, from the 10 kOhm source to out with the 5 pF load
* Figures: bw_khz, the lowest bandwidth of out = 0.2, 0.8 and 1.4 V (inp = 0.05, 0.2, 0.35 V),
* and peaking_db, the largest peaking; beside them each case's bandwidth bw_*_khz, peaking
* peak_*_db and gain at 1 Hz g0_*_db (4 = 12.04 dB). The bandwidth is where |out / src| first
* falls 3 dB below its value at 1 Hz; the peaking is the highest |out / src| above that value.
.include ../ip/larch.spice
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
* input: a DC level per case (out = 4 inp) with a 1 V AC signal, through the 10 kOhm source
vin src 0 dc 0.2 ac 1
rs src inp 10k
xdut vdd 0 en inp out larch
* the ADC's sampling capacitor
cl out 0 5p
* a starting guess for the operating point: the reference running (vbp one unit's VSG below vdd)
* and the loop near mid-range, so that Newton converges from it without gmin stepping from zero
.nodeset v(xdut.vbp)={vdd-1.05} v(out)=0.8 v(xdut.fb)=0.2 v(inp)=0.2

.control
set num_threads=1
* Each analysis makes a new plot and a vector is seen only in its own plot: the figures are
* gathered in a plot of their own.
setplot new
set cb_res = "$curplot"
set cb_vin = ( 0.05 0.2 0.35 )
set cb_tag = ( out0p2 out0p8 out1p4 )
foreach cbk 1 2 3
  set cb_t = $cb_tag[$cbk]
  alter vin dc = $cb_vin[$cbk]
  ac dec 40 1 100meg
  set cb_ac = "$curplot"
  let cb_db = vdb(out)
  let cb_g0 = cb_db[0]
  let cb_pk = vecmax(cb_db) - cb_g0
  meas ac cb_bw when cb_db=cb_g0-3 fall=1
  setplot $cb_res
  let bw_{$cb_t}_khz = {$cb_ac}.cb_bw / 1e3
  let peak_{$cb_t}_db = {$cb_ac}.cb_pk
  let g0_{$cb_t}_db = {$cb_ac}.cb_g0
end

* ===== worst cases =====
* a case without a figure leaves its name undefined; the sum then fails, and so does every line
* after it that names the worst, which is then not printed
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

print g0_out0p2_db g0_out0p8_db g0_out1p4_db
print bw_out0p2_khz bw_out0p8_khz bw_out1p4_khz
print peak_out0p2_db peak_out0p8_db peak_out1p4_db
print peaking_db
print bw_khz
.endc
.end
