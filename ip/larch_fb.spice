* ------------------------------------------------------------------
* larch_fb.spice  res_xhigh_po feedback divider, gain of four or eight
* ------------------------------------------------------------------
* sizing: larch design, sections 5 and 11
* each unit its own instance
* unit heads: r0 towards out
* taps: fb4 after 12 units, fb8 after 14

.subckt larch_fb out inm g8 vdd vss

* ---- R1, twelve units to fb4 ----
xr1  out n1  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ 187.5 kOhm a unit, as 1.41/126.9
xr2  n1  n2  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ sigma(unit) 0.17 %
xr3  n2  n3  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ 3.0 MOhm string: 0.47 uA
xr4  n3  n4  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr5  n4  n5  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr6  n5  n6  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr7  n6  n7  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr8  n7  n8  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr9  n8  n9  vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr10 n9  n10 vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr11 n10 n11 vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit
xr12 n11 fb4 vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R1 unit

* ---- two units to fb8, two to vss ----
xr13 fb4 n13 vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ 1 + 12/4 = 4 exactly
xr14 n13 fb8 vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ 1 + 14/2 = 8 exactly
xr15 fb8 n15 vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R2 unit at both gains
xr16 n15 vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ R2 unit at both gains

* ---- etch dummies ----
xrd1 vss vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ string end, no current
xrd2 vss vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=261.86  $ string end, no current

* ---- tap switches, Kelvin: no string current ----
xs4  fb4 g8b inm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gain 4: fb <= 0.35 V; minimum: 0.6 fF of gate at vdd
xs8  fb8 g8  inm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gain 8: as xs4

* ---- g8 inverter ----
xi1  g8b g8  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width, low leakage
xi2  g8b g8  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ l = 0.5

* ---- lead capacitor at fb4, serves both taps ----
xcf  fb4 out sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ Cf 400 fF: R2 Cfb / R1 at 12:4, flat beta; leads fb8 too

.ends larch_fb
