* ------------------------------------------------------------------
* span.sp  loop gain near the rails; the transistors' span fit
* ------------------------------------------------------------------
* template: model/bench.py fills @HEADER@, @NETLIST@, @INC@, @G8@
.include @HEADER@
.include @NETLIST@
.param g8set=@G8@                $ SIGNOFF_G8: 0 gain 4, 1 gain 8
.param gain={4 + 4 * g8set}
.csparam gn={gain}
.csparam vddc={vdd}

* ---- copy 1: the loop broken at out ----
vdd    vdd  0    {vdd}
ven    en   0    {vdd}
vg8    g8   0    {g8set * vdd}   $ high = gain 8
.param lvl=0.2
vin    src  0    dc {lvl}        $ out = gain inp, set per level
rs     src  inp  10k             $ sensor source
xbias  vdd  0    en vbp larch_bias
xcore  vdd  0    inp fb lg_a vbp g8 en larch_core
xfb    lg_b fb   g8 vdd 0 larch_fb
cw_vbp vbp  vdd  30f             $ top's wire loads
cw_fb  fb   0    15f
cw_out lg_a 0    25f
vlg    lg_b lg_a dc 0 ac 1       $ inc/loopgain.inc's break
ilg    0    lg_a dc 0 ac 0
cl     lg_a 0    5p              $ ADC sampling capacitor

* ---- starting guess, each level ----
.nodeset v(vbp)={vdd-1.1} v(lg_a)={gain*lvl} v(lg_b)={gain*lvl} v(fb)={lvl} v(inp)={lvl}
+ v(xcore.t)={lvl+0.95} v(xcore.x)=0.6 v(xcore.cz)=0.6 v(xcore.vz)=1.2
+ v(xcore.cz2)={gain * lvl + g8set * (0.6 - gain * lvl)}
+ v(xbias.n1)=0.55 v(xbias.nr)=0.06

.control
set num_threads=1
print gn vddc
setplot new
set ms_res = "$curplot"
* out levels: 25, 50, 100 mV, 0.2, 0.8, 1.4 V, vdd - 100, 50, 25 mV
let ms_h1 = vddc - 0.1
let ms_h2 = vddc - 0.05
let ms_h3 = vddc - 0.025
set ms_h1v = "$&ms_h1"
set ms_h2v = "$&ms_h2"
set ms_h3v = "$&ms_h3"
set ms_out = ( 0.025 0.05 0.1 0.2 0.8 1.4 $ms_h1v $ms_h2v $ms_h3v )
foreach msk 1 2 3 4 5 6 7 8 9
  let ms_l = $ms_out[$msk] / gn
  alterparam lvl = $&ms_l
  reset
  op
  set ms_op = "$curplot"
  .include @INC@/loopgain.inc
  * beta at 1 Hz: fb over the divider's end
  let ms_beta = abs({$lg_plot1}.v(fb) / {$lg_plot1}.v(lg_b))
  setplot $ms_res
  let span_out{$msk}_v = {$ms_op}.v(lg_a)
  let span_t0{$msk}_db = {$lg_plot}.lg_t0db
  let span_beta{$msk} = {$lg_plot}.ms_beta[0]
  print span_out{$msk}_v span_t0{$msk}_db span_beta{$msk}
end
echo "span: done"
.endc
.end
