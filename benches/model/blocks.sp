* ------------------------------------------------------------------
* blocks.sp  model parameters: unit current, beta(s), T(s)
* ------------------------------------------------------------------
* template: model/bench.py fills @HEADER@, @NETLIST@, @INC@, @G8@
.include @HEADER@
.include @NETLIST@
.param g8set=@G8@                $ SIGNOFF_G8: 0 gain 4, 1 gain 8
.param gain={4 + 4 * g8set}
.csparam gn={gain}

* ---- supply, enable, gain pin ----
vdd    vdd  0    {vdd}
ven    en   0    {vdd}
vg8    g8   0    {g8set * vdd}   $ high = gain 8

* ---- sensor source ----
.param lvl=0.2
vin    src  0    dc {lvl}  $ out = gain inp, set per level
rs     src  inp  10k     $ sensor source

* ---- top's wiring, broken at out ----
xbias  vdd  0    en vbp larch_bias
xcore  vdd  0    inp fb lg_a vbp g8 en larch_core
xfb    lg_b fb   g8 vdd 0 larch_fb
cw_vbp vbp  vdd  30f                         $ top's wire loads
cw_fb  fb   0    15f
cw_out lg_a 0    25f

* ---- the break, inc/loopgain.inc ----
vlg    lg_b lg_a dc 0 ac 1  $ voltage injection; DC: divider current
ilg    0    lg_a dc 0 ac 0  $ current injection

* ---- load, amplifier side ----
cl     lg_a 0    5p        $ ADC sampling capacitor

* ---- VBP unit replicas ----
* drains follow the units' own nodes
xut    ut   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as a tail unit (M5)
xuo    uo   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as a load unit (M7)
vut    ut   ut1  dc 0                         $ tail unit's current
vuo    uo   uo1  dc 0                         $ load unit's current
eut    ut1  0    xcore.t 0 1                  $ drain at V(t)
euo    uo1  0    lg_a 0 1                     $ drain at V(out)

* ---- starting guess, each level ----
* Newton from here, no gmin stepping
.nodeset v(vbp)={vdd-1.1} v(lg_a)={gain*lvl} v(lg_b)={gain*lvl} v(fb)={lvl} v(inp)={lvl}
+ v(xcore.t)={lvl+0.95} v(xcore.x)=0.6 v(xcore.cz)=0.6 v(xcore.vz)=1.2
+ v(xcore.cz2)={gain * lvl + g8set * (0.6 - gain * lvl)}
+ v(xbias.n1)=0.55 v(xbias.nr)=0.06

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* own plot for figures
setplot new
set mb_res = "$curplot"
* inputs for out 0.2, 0.3, 0.8, 1.3, 1.4 V
set mb_out = ( 0.2 0.3 0.8 1.3 1.4 )
set mb_tag = ( out0p2 out0p3 out0p8 out1p3 out1p4 )
print gn

* ---- each output level ----
foreach mbk 1 2 3 4 5
  set mb_t = $mb_tag[$mbk]
  let mb_l = $mb_out[$mbk] / gn
  alterparam lvl = $&mb_l
  reset
  op
  set mb_op = "$curplot"
  .include @INC@/loopgain.inc
  * ---- node voltages, both runs ----
  let o1_re = real({$lg_plot1}.v(lg_a))
  let o1_im = imag({$lg_plot1}.v(lg_a))
  let b1_re = real({$lg_plot1}.v(lg_b))
  let b1_im = imag({$lg_plot1}.v(lg_b))
  let x1_re = real({$lg_plot1}.v(xcore.x))
  let x1_im = imag({$lg_plot1}.v(xcore.x))
  let z1_re = real({$lg_plot1}.v(xcore.cz))
  let z1_im = imag({$lg_plot1}.v(xcore.cz))
  let f1_re = real({$lg_plot1}.v(fb))
  let f1_im = imag({$lg_plot1}.v(fb))
  let p1_re = real({$lg_plot1}.v(inp))
  let p1_im = imag({$lg_plot1}.v(inp))
  let t1_re = real({$lg_plot1}.v(xcore.t))
  let t1_im = imag({$lg_plot1}.v(xcore.t))
  let i1_re = real({$lg_plot1}.i(vlg))
  let i1_im = imag({$lg_plot1}.i(vlg))
  let o2_re = real(v(lg_a))
  let o2_im = imag(v(lg_a))
  let b2_re = real(v(lg_b))
  let b2_im = imag(v(lg_b))
  let x2_re = real(v(xcore.x))
  let x2_im = imag(v(xcore.x))
  let z2_re = real(v(xcore.cz))
  let z2_im = imag(v(xcore.cz))
  let f2_re = real(v(fb))
  let f2_im = imag(v(fb))
  let p2_re = real(v(inp))
  let p2_im = imag(v(inp))
  let t2_re = real(v(xcore.t))
  let t2_im = imag(v(xcore.t))
  let i2_re = real(i(vlg) + 1)
  let i2_im = imag(i(vlg) + 1)
  let t_re = real(lg_t)
  let t_im = imag(lg_t)
  wrdata blocks_{$mb_t}.txt t_re t_im o1_re o1_im b1_re b1_im x1_re x1_im z1_re z1_im f1_re f1_im p1_re p1_im t1_re t1_im i1_re i1_im o2_re o2_im b2_re b2_im x2_re x2_im z2_re z2_im f2_re f2_im p2_re p2_im t2_re t2_im i2_re i2_im
  * ---- operating point ----
  setplot $mb_res
  let out_{$mb_t}_v = {$mb_op}.v(lg_a)
  let fb_{$mb_t}_v = {$mb_op}.v(fb)
  let inp_{$mb_t}_v = {$mb_op}.v(inp)
  let t_{$mb_t}_v = {$mb_op}.v(xcore.t)
  let x_{$mb_t}_v = {$mb_op}.v(xcore.x)
  let vbp_{$mb_t}_v = {$mb_op}.v(vbp)
  let idiv_{$mb_t}_ua = 1e6 * {$mb_op}.i(vlg)
  let iunit_t_{$mb_t}_ua = 1e6 * {$mb_op}.i(vut)
  let iunit_o_{$mb_t}_ua = 1e6 * {$mb_op}.i(vuo)
  print out_{$mb_t}_v fb_{$mb_t}_v inp_{$mb_t}_v t_{$mb_t}_v x_{$mb_t}_v vbp_{$mb_t}_v
  print idiv_{$mb_t}_ua iunit_t_{$mb_t}_ua iunit_o_{$mb_t}_ua
  let t0_{$mb_t}_db = {$lg_plot}.lg_t0db
  let fc_{$mb_t}_khz = {$lg_plot}.lg_fc / 1e3
  let pm_{$mb_t}_deg = {$lg_plot}.lg_pm
  print t0_{$mb_t}_db fc_{$mb_t}_khz pm_{$mb_t}_deg
end
echo "blocks: done"
.endc
.end
