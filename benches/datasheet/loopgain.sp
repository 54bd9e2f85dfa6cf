* ------------------------------------------------------------------
* loopgain.sp  loop gain curve, Tian's break at out, out 0.8 V
* ------------------------------------------------------------------
.include ../../ip/larch.spice
.param vdd=1.8

* ---- supply and enable ----
vdd    vdd  0    {vdd}
ven    en   0    {vdd}

* ---- sensor source, mid-range ----
vin    src  0    dc 0.2  $ out 0.8 V
rs     src  inp  10k     $ sensor source

* ---- top's wiring, broken at out ----
* as the loop bench
xbias  vdd  0    en vbp larch_bias
xcore  vdd  0    inp fb lg_a vbp larch_core
xfb    lg_b fb   0 larch_fb
cw_vbp vbp  0    30f                         $ top's wire loads
cw_fb  fb   0    15f
cw_out lg_a 0    25f

* ---- the break, inc/loopgain.inc ----
vlg    lg_b lg_a dc 0 ac 1  $ voltage injection
ilg    0    lg_a dc 0 ac 0  $ current injection

* ---- load, amplifier side ----
cl     lg_a 0    5p  $ ADC sampling capacitor

* ---- starting guess, released ----
.nodeset v(vbp)={vdd-1.1} v(lg_a)=0.8 v(lg_b)=0.8 v(fb)=0.2 v(inp)=0.2
+ v(xcore.t)=1.15 v(xcore.x)=0.6 v(xcore.cz)=0.6 v(xcore.vz)=1.2
+ v(xbias.n1)=0.55 v(xbias.nr)=0.06

.control
set num_threads=1
.include ../inc/loopgain.inc

* ---- figures of the curve ----
let t0_db = lg_t0db
let fc_khz = lg_fc / 1e3
let pm_deg = lg_pm
print t0_db fc_khz pm_deg

* ---- curve for the plot ----
set wr_vecnames
set wr_singlescale
wrdata loopgain.txt lg_db lg_deg
.endc
.end
