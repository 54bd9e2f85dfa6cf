* ------------------------------------------------------------------
* disabled.sp  supply current with enable low
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply, enable low ----
vdd  vdd 0   {vdd}
ven  en  0   0

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor source ----
vin  src 0   0.2
rs   src inp 10k  $ sensor source

* ---- amplifier and load ----
xdut vdd 0   en g8 inp out larch
cl   out 0   5p                $ ADC sampling capacitor

* ---- disabled state: no wild first Newton step in the string ----
.nodeset v(out)=0 v(xdut.fb)=0

* ---- transient, not the op ----
.save i(vdd) v(vdd) v(out) v(xdut.vbp) v(xdut.xbias.n1) v(xdut.xbias.nr) v(xdut.xbias.ns)
.tran 50n 40u

.control
run

* ---- means, 20 to 40 us ----
meas tran idd avg i(vdd) from=20u to=40u
meas tran vbpm avg v(xdut.vbp) from=20u to=40u
meas tran vddm avg v(vdd) from=20u to=40u
meas tran n1m avg v(xdut.xbias.n1) from=20u to=40u
meas tran nrm avg v(xdut.xbias.nr) from=20u to=40u
meas tran nsm avg v(xdut.xbias.ns) from=20u to=40u
meas tran outm avg v(out) from=20u to=40u

* ---- printed figures ----
* i(vdd) negative: source delivers
let idd_na = -idd * 1e9
* branches: 0 = off
let vdd_vbp_mv = (vddm - vbpm) * 1e3
let v_n1_uv = n1m * 1e6
let v_r_uv = nrm * 1e6
let vdd_ns_mv = (vddm - nsm) * 1e3
let v_out_mv = outm * 1e3
echo "idd_na = $&idd_na"
echo "vdd_vbp_mv = $&vdd_vbp_mv"
echo "v_n1_uv = $&v_n1_uv"
echo "v_r_uv = $&v_r_uv"
echo "vdd_ns_mv = $&vdd_ns_mv"
echo "v_out_mv = $&v_out_mv"
.endc
.end
