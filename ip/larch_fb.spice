* larch_fb: feedback divider of the larch amplifier, fb = out / 4.
* Ports: out (amplifier output, low impedance), fb (to the pair's inverting gate), vss.
*
* Sixteen identical sky130_fd_pr__res_xhigh_po units: R1 = 12 units out -> fb, R2 = 4 units
* fb -> vss, so 1 + R1/R2 = 4 exactly whatever the sheet and head resistance; one more unit at
* each end of the string as an etch dummy. Each unit is its own instance so that each draws its
* own mismatch (sigma(gain) = 0.43 sigma(unit)). Every unit has r0 towards out and r1 towards
* vss, so the kit's substrate voltage coefficient (evaluated at r1) acts alike in each.
*
* Unit: w = 1.41 um (the kit's 1.41 um unit width; matching 4.64 %um gives
* sigma(unit) = 4.64 / sqrt(1.41 x 126.9) = 0.35 %, sigma(gain) ~ 0.15 %).
* l = 126.9 um: body 2000 ohm/sq x (126.9 - 0.059) / 1.354 = 187.36 kOhm, plus two heads of
* 188.2 / (1.354 + 1.41) = 68 Ohm each: 187.5 kOhm a unit, 3.0 MOhm for the string, so the
* divider takes 0.47 uA at out = 1.4 V (budget: under 0.5 uA).
*
* Cf across R1 cancels the pole at fb (R1 || R2 = 562 kOhm): R1 Cf = R2 Cfb, so Cf = Cfb / 3.
* Cfb is what loads fb:
*  - the pair's gate: pfet_01v8 W/L = 80/1 at 1.25 uA (tt, 27 C, single-device AC run) has
*    Cgs + Cgb = 0.20 pF to its source and well, and Cgd = 0.07 pF to the mirror's diode node
*    (low impedance). The tail node follows half the differential signal, so fb sees about
*    0.20 / 2 + 0.07 = 0.17 pF;
*  - the fb wire, 15 fF (the top level's estimated wire load);
*  - the string's own poly-to-substrate capacitance, 0.106 fF/um^2 x 1.354 x 129 um = 18.5 fF
*    a unit, spread along the string: a ladder calculation of the RC line (the phase of
*    v(fb)/v(out) at 1 kHz set to zero) puts its share at the equivalent of 0.25 pF at fb.
*  Full cancellation would take Cf = Cfb / 3 = 144 fF (Cfb ~ 0.43 pF); without Cf the divider
*  alone would lag 26 deg at 300 kHz (near the loop's crossover).
* Cf is set to about a third of that, 53 fF: with full cancellation the loop's margin was 85 to
* 89 deg and the closed-loop -3 dB only 0.96 x the crossover, 188 kHz at ss_cold against the
* 200 kHz limit (clbw bench, every corner). A partly cancelled fb pole gives up margin for
* bandwidth: with 53 fF the worst margin over the corners is 73 deg (design target 65) and the
* worst bandwidth 262 kHz (loop and clbw benches at the five corners).
* Cf: cap_mim_m3_1 w = l = 5 um: 2 fF/um^2 x (5 + 0.15)^2 = 53 fF at typical. Its bottom plate
* (c1, metal 3, the larger parasitic to substrate) goes to out, which is driven, and its top
* plate (c0) to fb, the high-impedance node.

.subckt larch_fb out fb vss
* R1: twelve units from out down to fb (n1 .. n11 between them)
xr1  out n1  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr2  n1  n2  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr3  n2  n3  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr4  n3  n4  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr5  n4  n5  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr6  n5  n6  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr7  n6  n7  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr8  n7  n8  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr9  n8  n9  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr10 n9  n10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr11 n10 n11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr12 n11 fb  vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
* R2: four units from fb down to vss
xr13 fb  n13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr14 n13 n14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr15 n14 n15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xr16 n15 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
* Dummies at both ends of the string: same unit, both ends on vss, so they carry no current and
* load neither out nor fb; they keep the end units' etch surroundings equal to the inner ones'.
xrd1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
xrd2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.9
* Cf: lead capacitor across R1, a third of R2 Cfb / R1 (sizing above); top plate on fb
xcf fb out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends larch_fb
