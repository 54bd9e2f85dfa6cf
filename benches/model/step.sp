* ------------------------------------------------------------------
* step.sp  the transistors' own 0.3 to 1.3 V step, both edges
* ------------------------------------------------------------------
* template: model/bench.py fills @HEADER@, @NETLIST@, @G8@
.include @HEADER@
.include @NETLIST@
.param g8set=@G8@                          $ SIGNOFF_G8: 0 gain 4, 1 gain 8
.param gain={4 + 4 * g8set}
.param v0=0.3 v1=1.3                       $ out levels

* ---- supply and enable ----
vdd    vdd  0    {vdd}
ven    en   0    pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us
vg8    g8   0    {g8set * vdd}             $ high = gain 8, from rest

* ---- sensor: up at 40 us, down at 80 us ----
vsig   sig  0    pwl(0 {v0 / gain} 40u {v0 / gain} 40.1u {v1 / gain} 80u {v1 / gain} 80.1u {v0 / gain})  $ 100 ns edges
rsrc   sig  inp  10k                       $ sensor source

* ---- top's wiring ----
xbias  vdd  0    en vbp larch_bias
xcore  vdd  0    inp fb out vbp g8 en larch_core
xfb    out  fb   g8 vdd 0 larch_fb
cw_vbp vbp  vdd  30f                       $ top's wire loads
cw_fb  fb   0    15f
cw_out out  0    25f

* ---- load ----
cload  out  0    5p                        $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(fb)=0  $ disabled state: no wild first Newton step in the string

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out inp fb xcore.x xcore.t xcore.m xcore.cz
* as the settle bench, 20 ns step
tran 20n 115u 0 20n
wrdata step_out.txt v(out) v(inp) v(fb) v(xcore.x) v(xcore.t) v(xcore.m) v(xcore.cz)
echo "step: done"
.endc
.end
