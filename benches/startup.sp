* ------------------------------------------------------------------
* startup.sp  reference start-up on enable and supply ramp
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}

* ---- copy 1: en rises at 1 us ----
vdd   vdd  0        {vdd}
ven   en   0        pwl(0 0 1u 0 1.05u {vdd})  $ 50 ns edge
vin   src  0        {0.8 / gain}                 $ out 0.8 V
rs    src  inp      10k                        $ sensor source
vg8   g8   0        {g8 * vdd}                 $ gain pin, high = gain 8
xdut  vdd  0        en g8 inp out larch
cl    out  0        5p                         $ ADC sampling capacitor

* ---- VBP unit on vbp ----
xpu   npu  xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ the core's unit
vpu   npu  0        {vdd/2}                                                                   $ drain at vdd/2

* ---- copy 2: supply ramp, en tied ----
vdd2  vdd2 0        pwl(0 0 1u 0 11u {vdd})  $ 0 to vdd in 10 us
vin2  src2 0        {0.8 / gain}                 $ out 0.8 V
rs2   src2 inp2     10k                      $ sensor source
eg82  g82  0        vdd2 0 {g8}                $ gain pin follows the supply
xdut2 vdd2 0        vdd2 g82 inp2 out2 larch
cl2   out2 0        5p                       $ ADC sampling capacitor

* ---- replica of R, fed 0.5 uA ----
irep  0    rp       0.5u
xrp1  rp   rp1      0 sky130_fd_pr__res_generic_nd w=1 l=143.5  $ as in larch_bias
xrp2  rp1  rp2      0 sky130_fd_pr__res_generic_nd w=1 l=143.5
xrp3  rp2  rp3      0 sky130_fd_pr__res_generic_nd w=1 l=143.5
xrp4  rp3  rp4      0 sky130_fd_pr__res_generic_nd w=1 l=143.5
xrp5  rp4  rp5      0 sky130_fd_pr__res_generic_nd w=1 l=143.5
xrp6  rp5  rp6      0 sky130_fd_pr__res_generic_nd w=1 l=143.5
xrp7  rp6  rp7      0 sky130_fd_pr__res_generic_nd w=1 l=143.5
xrp8  rp7  0        0 sky130_fd_pr__res_generic_nd w=1 l=143.5

* ---- temperature in kelvin ----
btk   tk   0        v = temper + 273.15
rtk   tk   0        1meg

* ---- from rest, no uic ----
* disabled state: no wild first Newton step in the string
.nodeset v(out)=0 v(xdut.fb)=0 v(out2)=0 v(xdut2.fb)=0
.save i(vpu) v(en) v(vdd2) v(xdut.xbias.nr) v(xdut2.xbias.nr) v(rp) v(tk)
.tran 10n 30u

.control
run
* ---- sentinels for failed measures ----
let t_edge = -1
let t90 = -1
let t90r = -1

* ---- final currents, last 4 us ----
meas tran vrf avg v(xdut.xbias.nr) from=26u to=30u
meas tran vra avg v(xdut.xbias.nr) from=26u to=28u
meas tran vrb avg v(xdut.xbias.nr) from=28u to=30u
meas tran vrf2 avg v(xdut2.xbias.nr) from=26u to=30u
meas tran vrep avg v(rp) from=26u to=30u
meas tran ipu avg i(vpu) from=26u to=30u
meas tran tkel avg v(tk) from=26u to=30u
let rref = vrep / 0.5u
let i_ref = vrf / rref
let i_ramp = vrf2 / rref
* hand value: n = 1.3, K = 8
let i_hand = 1.3 * 8.617333e-5 * tkel * ln(8) / rref
let i_ref_ua = i_ref * 1e6
let i_ramp_ua = i_ramp * 1e6
let i_hand_ua = i_hand * 1e6
let i_unit_ua = ipu * 1e6
let unit_err_pct = 100 * (ipu / i_hand - 1)
let r_kohm = rref / 1e3
let ref_err_pct = 100 * (i_ref / i_hand - 1)
let ramp_err_pct = 100 * (i_ramp / i_hand - 1)
let i_drift_pct = 100 * (vrb - vra) / vrf
echo "i_hand_ua = $&i_hand_ua"
echo "r_ref_kohm = $&r_kohm"
echo "i_ref_ua = $&i_ref_ua"
echo "ref_err_pct = $&ref_err_pct"
echo "i_drift_pct = $&i_drift_pct"
echo "i_unit_ua = $&i_unit_ua"
echo "unit_err_pct = $&unit_err_pct"
echo "i_ramp_ua = $&i_ramp_ua"
echo "ramp_err_pct = $&ramp_err_pct"

* ---- times to 90% ----
* en edge: 50% of its swing
let ven_half = 0.5 * v(en)[length(v(en)) - 1]
meas tran t_edge when v(en)=ven_half rise=1
* last crossing: dips count
let v90 = 0.9 * vrf
let v90r = 0.9 * vrf2
meas tran t90 when v(xdut.xbias.nr)=v90 cross=last
meas tran t90r when v(xdut2.xbias.nr)=v90r cross=last

* ---- figures, within 30% of hand ----
if (abs(ref_err_pct) < 30) & (abs(unit_err_pct) < 30) & (abs(i_drift_pct) < 1) & (t_edge > 0) & (t90 > t_edge)
  let t_ref_us = (t90 - t_edge) * 1e6
  echo "t_ref_us = $&t_ref_us"
else
  echo "startup: en-edge copy not at its hand current (or not steady): t_ref_us not printed"
end
if (abs(ramp_err_pct) < 30) & (t90r > 1u)
  let t_ramp_us = (t90r - 1u) * 1e6
  echo "t_ramp_us = $&t_ramp_us"
else
  echo "startup: supply-ramp copy not at its hand current: t_ramp_us not printed"
end
.endc
.end
