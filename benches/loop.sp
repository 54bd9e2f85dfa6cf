* ------------------------------------------------------------------
* loop.sp  loop gain and phase margin, Tian's break at out
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}
.param span=0
.csparam spn={span}
.csparam vddc={vdd}

* ---- supply and enable ----
vdd    vdd  0    {vdd}
ven    en   0    {vdd}

* ---- gain pin ----
vg8    g8   0    {g8 * vdd}  $ high = gain 8

* ---- sensor source ----
.param lvl=0.2 cload=5p
vin    src  0    dc {lvl}  $ out = gain inp, set per case
rs     src  inp  10k     $ sensor source

* ---- top's wiring, broken at out ----
xbias  vdd  0    en vbp larch_bias
xcore  vdd  0    inp fb lg_a vbp g8 en larch_core
xfb    lg_b fb   g8 vdd 0 larch_fb
cw_vbp vbp  vdd  30f                         $ top's wire loads
cw_fb  fb   0    15f
cw_out lg_a 0    25f

* ---- the break, inc/loopgain.inc ----
vlg    lg_b lg_a dc 0 ac 1  $ voltage injection
ilg    0    lg_a dc 0 ac 0  $ current injection

* ---- load, amplifier side ----
cl     lg_a 0    {cload}  $ 5 pF; 0.5 pF light cases

* ---- starting guess, each level ----
* Newton from here, no gmin stepping
.nodeset v(vbp)={vdd-1.1} v(lg_a)={gain*lvl} v(lg_b)={gain*lvl} v(fb)={lvl} v(inp)={lvl}
+ v(xcore.t)={lvl+0.95} v(xcore.x)=0.6 v(xcore.cz)=0.6 v(xcore.vz)=1.2
+ v(xcore.cz2)={gain * lvl + g8 * (0.6 - gain * lvl)}
+ v(xbias.n1)=0.55 v(xbias.nr)=0.06

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* own plot for figures
setplot new
set lb_res = "$curplot"
let gbeta_db = 20 * log10(gn)
* out levels: 0.2, 0.8, 1.4 V; span: 50 mV, 0.8 V, vdd - 50 mV
if spn > 0.5
  let lb_hi = vddc - 0.05
  set lb_hiv = "$&lb_hi"
  set lb_out = ( 0.05 0.8 $lb_hiv )
  set lb_tag = ( outlo out0p8 outhi )
else
  set lb_out = ( 0.2 0.8 1.4 )
  set lb_tag = ( out0p2 out0p8 out1p4 )
end
set lb_t1 = $lb_tag[1]
set lb_t2 = $lb_tag[2]
set lb_t3 = $lb_tag[3]

* ---- 5 pF, each level ----
foreach lbk 1 2 3
  set lb_t = $lb_tag[$lbk]
  let lb_l = $lb_out[$lbk] / gn
  alterparam lvl = $&lb_l
  alterparam cload = 5p
  reset
  op
  let lb_vzh = v(vdd) - v(xcore.vz)
  set lb_op = "$curplot"
  .include inc/loopgain.inc
  * curve for the datasheet
  wrdata loop_{$lb_t}.txt lg_db lg_deg
  * Rz gm6 from node voltages
  * two runs' KCL at out: gm6, Cc
  * CL: 5 pF plus out wire
  let lb_cl = 5.025e-12
  let lb_w = 2 * pi * frequency
  let lb_o1 = {$lg_plot1}.v(lg_a)
  let lb_x1 = {$lg_plot1}.v(xcore.x)
  let lb_z1 = {$lg_plot1}.v(xcore.cz)
  let lb_i1 = {$lg_plot1}.i(vlg)
  let lb_o2 = v(lg_a)
  let lb_x2 = v(xcore.x)
  let lb_z2 = v(xcore.cz)
  let lb_i2 = i(vlg) + 1
  let lb_a = lb_x1 / lb_o1 - lb_x2 / lb_o2
  let lb_b = j(lb_w) * ((lb_o1 - lb_z1) / lb_o1 - (lb_o2 - lb_z2) / lb_o2)
  let lb_r = (lb_i1 - j(lb_w) * lb_cl * lb_o1) / lb_o1 - (lb_i2 - j(lb_w) * lb_cl * lb_o2) / lb_o2
  let lb_gm6 = imag(lb_r * conj(lb_b)) / imag(lb_a * conj(lb_b))
  let lb_cc = imag(lb_r * conj(lb_a)) / imag(lb_b * conj(lb_a))
  * Rz: current through Cc
  let lb_rz = real((lb_z2 - lb_x2) / (lb_cc * j(lb_w) * (lb_o2 - lb_z2)))
  let lb_rzgm6 = lb_gm6 * lb_rz
  meas ac lb_rzg find lb_rzgm6 at=1e5
  setplot $lb_res
  let vzh_{$lb_t} = {$lb_op}.lb_vzh
  let pm_{$lb_t}_deg = {$lg_plot}.lg_pm
  let fc_{$lb_t}_khz = {$lg_plot}.lg_fc / 1e3
  let t0_{$lb_t}_db = {$lg_plot}.lg_t0db
  let aol_{$lb_t}_db = {$lg_plot}.lg_t0db + gbeta_db
  let rz_gm6_{$lb_t} = {$lg_plot}.lb_rzg
  * level-order copies
  let lb_pm{$lbk} = pm_{$lb_t}_deg
  let lb_vzh{$lbk} = vzh_{$lb_t}
  let lb_rz{$lbk} = rz_gm6_{$lb_t}
  let lb_aol{$lbk} = aol_{$lb_t}_db
end

* ---- 0.5 pF, same levels ----
foreach lbk 1 2 3
  set lb_t = $lb_tag[$lbk]
  let lb_l = $lb_out[$lbk] / gn
  alterparam lvl = $&lb_l
  alterparam cload = 0.5p
  reset
  .include inc/loopgain.inc
  setplot $lb_res
  let pml_{$lb_t}_deg = {$lg_plot}.lg_pm
  let lb_pml{$lbk} = pml_{$lb_t}_deg
end

* ---- worst cases ----
* missing case voids sum
let phase_margin_deg = lb_pm1 + 0 * (lb_pm2 + lb_pm3)
if lb_pm2 < phase_margin_deg
  let phase_margin_deg = lb_pm2
end
if lb_pm3 < phase_margin_deg
  let phase_margin_deg = lb_pm3
end
let phase_margin_light_deg = lb_pml1 + 0 * (lb_pml2 + lb_pml3)
if lb_pml2 < phase_margin_light_deg
  let phase_margin_light_deg = lb_pml2
end
if lb_pml3 < phase_margin_light_deg
  let phase_margin_light_deg = lb_pml3
end
let vdd_minus_vz_v = lb_vzh1 + 0 * (lb_vzh2 + lb_vzh3)
if lb_vzh2 < vdd_minus_vz_v
  let vdd_minus_vz_v = lb_vzh2
end
if lb_vzh3 < vdd_minus_vz_v
  let vdd_minus_vz_v = lb_vzh3
end

let rz_gm6_min = lb_rz1 + 0 * (lb_rz2 + lb_rz3)
let rz_gm6_max = rz_gm6_min
if lb_rz2 < rz_gm6_min
  let rz_gm6_min = lb_rz2
end
if lb_rz3 < rz_gm6_min
  let rz_gm6_min = lb_rz3
end
if lb_rz2 > rz_gm6_max
  let rz_gm6_max = lb_rz2
end
if lb_rz3 > rz_gm6_max
  let rz_gm6_max = lb_rz3
end
let aol_min_db = lb_aol1 + 0 * (lb_aol2 + lb_aol3)
if lb_aol2 < aol_min_db
  let aol_min_db = lb_aol2
end
if lb_aol3 < aol_min_db
  let aol_min_db = lb_aol3
end

* ---- printed figures ----
print pm_{$lb_t1}_deg pm_{$lb_t2}_deg pm_{$lb_t3}_deg
print fc_{$lb_t1}_khz fc_{$lb_t2}_khz fc_{$lb_t3}_khz
print t0_{$lb_t1}_db t0_{$lb_t2}_db t0_{$lb_t3}_db
print aol_{$lb_t1}_db aol_{$lb_t2}_db aol_{$lb_t3}_db
print rz_gm6_{$lb_t1} rz_gm6_{$lb_t2} rz_gm6_{$lb_t3}
print pml_{$lb_t1}_deg pml_{$lb_t2}_deg pml_{$lb_t3}_deg
print vdd_minus_vz_v
print rz_gm6_min rz_gm6_max aol_min_db
print phase_margin_light_deg
print phase_margin_deg
.endc
.end
