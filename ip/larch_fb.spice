* ------------------------------------------------------------------
* larch_fb.spice  res_xhigh_po feedback divider, gain of four
* ------------------------------------------------------------------
* sizing: larch design, section 5
* each unit its own instance
* unit heads: r0 towards out

.subckt larch_fb out fb vss

* ---- R1, twelve units ----
xr1  out n1  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ 187.5 kOhm a unit
xr2  n1  n2  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ sigma(unit) 0.35 %
xr3  n2  n3  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ 3.0 MOhm string: 0.47 uA
xr4  n3  n4  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr5  n4  n5  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr6  n5  n6  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr7  n6  n7  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr8  n7  n8  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr9  n8  n9  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr10 n9  n10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr11 n10 n11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit
xr12 n11 fb  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R1 unit

* ---- R2, four units ----
xr13 fb  n13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ 1 + R1/R2 = 4 exactly
xr14 n13 n14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R2 unit
xr15 n14 n15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R2 unit
xr16 n15 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ R2 unit

* ---- etch dummies ----
xrd1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ string end, no current
xrd2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9  $ string end, no current

* ---- lead capacitor ----
xcf fb out sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ Cf 53 fF: a third of R2 Cfb / R1

.ends larch_fb
