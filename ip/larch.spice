* ------------------------------------------------------------------
* larch.spice  top level: three blocks and their wires
* ------------------------------------------------------------------
.include larch_bias.spice
.include larch_core.spice
.include larch_fb.spice

.subckt larch vdd vss en g8 inp out

* ---- three blocks ----
xbias vdd vss en vbp larch_bias  $ reference, start-up, enable
xcore vdd vss inp fb out vbp g8 en larch_core  $ two-stage core, inm = fb
xfb out fb g8 vdd vss larch_fb  $ fb = out / 4 or out / 8, with Cf

* ---- wire loads, estimated ----
cw_vbp vbp vdd 30f  $ vbp: ~150 um met1 over a vdd n-well, larch design (11.5)
cw_fb  fb  vss 15f  $ fb: ~80 um met1
cw_out out vss 25f  $ out: ~120 um met2

.ends larch
