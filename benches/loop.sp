* ------------------------------------------------------------------
* loop.sp  loop gain and phase margin, Tian's break at out
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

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
* inputs for out 0.2, 0.8, 1.4 V
set lb_out = ( 0.2 0.8 1.4 )
set lb_tag = ( out0p2 out0p8 out1p4 )

* ---- 5 pF, out at 0.2, 0.8, 1.4 V ----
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
end

* ---- worst cases ----
* missing case voids sum
let phase_margin_deg = pm_out0p2_deg + 0 * (pm_out0p8_deg + pm_out1p4_deg)
if pm_out0p8_deg < phase_margin_deg
  let phase_margin_deg = pm_out0p8_deg
end
if pm_out1p4_deg < phase_margin_deg
  let phase_margin_deg = pm_out1p4_deg
end
let phase_margin_light_deg = pml_out0p2_deg + 0 * (pml_out0p8_deg + pml_out1p4_deg)
if pml_out0p8_deg < phase_margin_light_deg
  let phase_margin_light_deg = pml_out0p8_deg
end
if pml_out1p4_deg < phase_margin_light_deg
  let phase_margin_light_deg = pml_out1p4_deg
end
let vdd_minus_vz_v = vzh_out0p2 + 0 * (vzh_out0p8 + vzh_out1p4)
if vzh_out0p8 < vdd_minus_vz_v
  let vdd_minus_vz_v = vzh_out0p8
end
if vzh_out1p4 < vdd_minus_vz_v
  let vdd_minus_vz_v = vzh_out1p4
end

let rz_gm6_min = rz_gm6_out0p2 + 0 * (rz_gm6_out0p8 + rz_gm6_out1p4)
let rz_gm6_max = rz_gm6_min
if rz_gm6_out0p8 < rz_gm6_min
  let rz_gm6_min = rz_gm6_out0p8
end
if rz_gm6_out1p4 < rz_gm6_min
  let rz_gm6_min = rz_gm6_out1p4
end
if rz_gm6_out0p8 > rz_gm6_max
  let rz_gm6_max = rz_gm6_out0p8
end
if rz_gm6_out1p4 > rz_gm6_max
  let rz_gm6_max = rz_gm6_out1p4
end
let aol_min_db = aol_out0p2_db + 0 * (aol_out0p8_db + aol_out1p4_db)
if aol_out0p8_db < aol_min_db
  let aol_min_db = aol_out0p8_db
end
if aol_out1p4_db < aol_min_db
  let aol_min_db = aol_out1p4_db
end

* ---- printed figures ----
print pm_out0p2_deg pm_out0p8_deg pm_out1p4_deg
print fc_out0p2_khz fc_out0p8_khz fc_out1p4_khz
print t0_out0p2_db t0_out0p8_db t0_out1p4_db
print aol_out0p2_db aol_out0p8_db aol_out1p4_db
print rz_gm6_out0p2 rz_gm6_out0p8 rz_gm6_out1p4
print pml_out0p2_deg pml_out0p8_deg pml_out1p4_deg
print vdd_minus_vz_v
print rz_gm6_min rz_gm6_max aol_min_db
print phase_margin_light_deg
print phase_margin_deg
.endc
.end
