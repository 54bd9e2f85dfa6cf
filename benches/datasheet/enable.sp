* ------------------------------------------------------------------
* enable.sp  first valid output after enable rises
* ------------------------------------------------------------------
.include ../../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- enable, one source for both copies ----
ven   en   0    pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us, 100 ns edge

* ---- gain pin, both copies ----
vg8   g8   0    {g8 * vdd}          $ high = gain 8

* ---- copy 1: out 0.2 V ----
vdd1  vdd1 0    {vdd}               $ own supply: own current
vsg1  sg1  0    {0.2 / gain}        $ in 0.05 V at gain 4
rs1   sg1  inp1 10k                 $ sensor source
xdut1 vdd1 0    en g8 inp1 out1 larch
cl1   out1 0    5p                  $ ADC sampling capacitor

* ---- copy 2: out 1.4 V ----
vdd2  vdd2 0    {vdd}               $ own supply: own current
vsg2  sg2  0    {1.4 / gain}        $ in 0.35 V at gain 4
rs2   sg2  inp2 10k                 $ sensor source
xdut2 vdd2 0    en g8 inp2 out2 larch
cl2   out2 0    5p                  $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out1)=0 v(xdut1.fb)=0 v(out2)=0 v(xdut2.fb)=0  $ disabled state: no wild first Newton step in the string

.control
set num_threads=1
set settle_quiet
print gn
save en out1 out2 xdut1.vbp vdd1#branch vdd2#branch
tran 20n 45u 0 20n

* ---- en edge: 50% ----
let en_half = 0.5 * v(en)[length(v(en)) - 1]
let en_t = -1
meas tran en_t when v(en)=en_half rise=1

* ---- copy 1: last entry to 1 mV ----
let settle_v = v(out1)
let settle_edge = en_t
.include ../inc/settle.inc
set en_t1 = "$&settle_t_us"
set en_ok1 = "$&settle_ok"

* ---- copy 2: last entry to 1 mV ----
let settle_v = v(out2)
let settle_edge = en_t
.include ../inc/settle.inc
set en_t2 = "$&settle_t_us"
set en_ok2 = "$&settle_ok"

* ---- printed figures ----
* -1: copy not settled
let t_valid_lo_us = $en_t1
let t_valid_hi_us = $en_t2
print t_valid_lo_us t_valid_hi_us
let en_oks = $en_ok1 + $en_ok2
if (en_oks < 2) | (en_t < 2e-6)
  echo "enable: a copy did not settle, or en has no edge; no t_valid_us"
else
  let t_valid_us = t_valid_lo_us
  if t_valid_hi_us > t_valid_us
    let t_valid_us = t_valid_hi_us
  end
  print t_valid_us
end

* ---- supply at enable ----
* i(vdd) negative: source delivers
let en_i1 = -i(vdd1)
let en_i2 = -i(vdd2)
meas tran en_pk1 max en_i1 from=2u to=10u
meas tran en_pk2 max en_i2 from=2u to=10u
meas tran en_on1 avg en_i1 from=40u to=45u
meas tran en_on2 avg en_i2 from=40u to=45u
let idd_peak_lo_ua = 1e6 * en_pk1
let idd_peak_hi_ua = 1e6 * en_pk2
let idd_on_lo_ua = 1e6 * en_on1
let idd_on_hi_ua = 1e6 * en_on2
print idd_peak_lo_ua idd_peak_hi_ua idd_on_lo_ua idd_on_hi_ua

* ---- waveform for the plot ----
set wr_vecnames
set wr_singlescale
wrdata enable_wave.txt v(en) v(out1) v(out2) v(xdut1.vbp) en_i1
.endc
.end
