* ------------------------------------------------------------------
* wakeup.sp  en rising to out within 1 mV, three levels
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply and enable ----
vdd   vdd  0   {vdd}
ven   en   0   pwl(0 0 1u 0 1.1u {vdd})  $ en rises at 1 us, 100 ns edge

* ---- gain pin ----
vg8   g8   0   {g8 * vdd}  $ high = gain 8

* ---- copy 1: out 0.2 V ----
vs1   s1   0   {0.2 / gain}
rs1   s1   in1 10k                    $ sensor source
xa1   vdd  0   en g8 in1 out1 larch
cl1   out1 0   5p                     $ ADC sampling capacitor

* ---- copy 2: out 0.8 V ----
vs2   s2   0   {0.8 / gain}
rs2   s2   in2 10k                    $ sensor source
xa2   vdd  0   en g8 in2 out2 larch
cl2   out2 0   5p                     $ ADC sampling capacitor

* ---- copy 3: out 1.4 V ----
vs3   s3   0   {1.4 / gain}
rs3   s3   in3 10k                    $ sensor source
xa3   vdd  0   en g8 in3 out3 larch
cl3   out3 0   5p                     $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out1)=0 v(xa1.fb)=0 v(out2)=0 v(xa2.fb)=0 v(out3)=0 v(xa3.fb)=0  $ disabled state: no wild first Newton step in the string

.control
save en out1 out2 out3
print gn

* ---- from the disabled operating point ----
* 36 us run, 20 ns step
tran 20n 36u 0 20n

* ---- last band entry of each copy, from t = 0 ----
set settle_quiet
let settle_edge = 0

let settle_v = v(out1)
.include inc/settle.inc
let wake_t1 = settle_t_us

let settle_v = v(out2)
.include inc/settle.inc
let wake_t2 = settle_t_us

let settle_v = v(out3)
.include inc/settle.inc
let wake_t3 = settle_t_us
unset settle_quiet

* ---- from en's 50% point, worst of three ----
let wake_en = v(en)
.include inc/wakeup.inc
if wake_ok > 0
  let wake_lo_us = wake_t1 - wake_edge_us
  let wake_mid_us = wake_t2 - wake_edge_us
  let wake_hi_us = wake_t3 - wake_edge_us
  print wake_lo_us wake_mid_us wake_hi_us
end
.endc
.end
