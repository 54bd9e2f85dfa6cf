* larch_core: two-stage Miller amplifier with a triode-MOS nulling resistor (SKY130, 1.8 V devices)
*
* Ports: vdd vss inp inm out vbp
*   inp  non-inverting input: gate of M1, the pair's X side
*   inm  inverting input, the feedback node fb: gate of M2, the pair's mirror side
*   out  second-stage output (drives the divider and the ADC's 5 pF)
*   vbp  gate of the PMOS mirror unit of larch_bias: pfet_01v8 10/2, 0.5 uA at tt, 1.8 V, 27 C
*
* Sign: inp up -> M1 takes less of the tail, M2 more -> the mirror sinks more from X -> X falls
* -> M6 passes less -> out rises. inm up does the opposite, so the loop out -> divider -> inm is
* negative feedback.
*
* Figures below marked (tt) are from the operating point of the whole circuit at tt, 1.8 V,
* 27 C, out = 0.8 V; the rest are hand figures. Equations: Electronic Circuits 2 course notes,
* section 7.2 (two-stage gain, GBW = gm1 / Cc), section 9.5 (pole splitting) and section 9.6
* (lead compensation with a resistor in series with Cc).
*
* Currents: tail 2.5 uA (5 VBP units), second stage 8.5 uA (17 units, the divider's 0.07 to
* 0.47 uA included), nulling bias Iz 0.5 uA (1 unit): 11.5 uA in the core, 12.5 uA with the
* reference (tt).
*
* Compensation (by hand, then tt):
*   GBW = gm1 / (2 pi Cc) = 21.9 uS / (2 pi 3.3 pF) = 1.06 MHz; crossover beta GBW = 264 kHz
*   (tt: 258 kHz).
*   Output pole gm6 Cc / (C1 C2 + Cc (C1 + C2)) with gm6 = 161 uS, C2 = 5.2 pF, C1 = 0.5 pF
*   (mostly M6's gate, 0.32 pF): 3.9 MHz, 15 x the crossover (about 4 deg).
*   Mirror pole gm3 / (Cgg3 + Cgg4 + Cd2) = 21.8 uS / 0.74 pF = 4.7 MHz, with its zero at twice
*   that: under 2 deg.
*   Nulling zero 1 / (Cc (Rz - 1/gm6)) with Rz gm6 = 2.2: gm6 / (1.2 Cc) = 6.5 MHz, in the left
*   half-plane.
*
* Nulling resistor Mz (lvt, triode, VDS = 0): its gate sits at VZ = VGS(M6r) + VGS(Mzr) and its
* source and drain at V(X) = VGS(M6); M6r is M6's unit at Iz, at M6's current density, so
* VGS(M6r) = V(X) and Mz's VGS equals that of the diode Mzr. A channel at VDS = 0 conducts as
* its source transconductance, n_z times the gm of a saturated device at the same VGS:
*   g_z = n_z k gm_zr, k = (W/L)z / (W/L)zr, gm_zr = Iz (gm/Id)zr, gm6 = I6 (gm/Id)6, so
*   Rz gm6 = (I6 / Iz) (gm/Id)6 / ((gm/Id)zr n_z k).
* M6 and Mzr both near weak inversion, (gm/Id)6 ~ (gm/Id)zr ~ 20 /V (kit sweep); n_z = 1.15
* (lvt at VSB = 0.6 V); I6 / Iz = 8.2 / 0.5 = 16.4; k = 6.3 / 1 gives
*   Rz gm6 = 16.4 x 1 / (1.15 x 6.3) = 2.26   (tt: 2.23 at out = 0.8 V; Rz = 13.9 kOhm).
* Aimed at 2.2 rather than 2.5: the figure moves about x1.7 over the corners and output levels
* (M6's VGS shifts ~11 mV from out = 0.2 to 1.4 V and Mz, near weak inversion, follows
* exponentially), so 2.2 centres it in the 1.5 to 3 window (loop bench: 1.63 to 2.73).
* Free of threshold and mobility; the ratio I6 / Iz comes from unit counts of the same VBP unit.
*
* Systematic offset: V_DS3 = VGS3 and V_DS4 = V(X) = VGS6. M3/M4 are long (9/7) for matching
* and M6 short (16 units of 2/2) to keep X's capacitance small, so their densities differ; the
* mirror's W/L was set so that VGS3 = VGS6 at tt (tt: V(X) - V(M) = -2 mV at out = 0.8 V; within
* +-20 mV over the corners and output levels). Through the first stage's gain (~43 dB) that
* is under 0.15 mV at the input.
*
* Units scaled with m= on one instance (M5, M6, M7) are ones whose internal mismatch moves only
* a branch current; matched devices (M1/M2, M3/M4, M6/M6r, Mz/Mzr) are separate instances.

.subckt larch_core vdd vss inp inm out vbp

* ---- tail: 5 VBP units, 2.5 uA (gm1 = 21.9 uS, tt). m=5: its mismatch moves only Itail.
* Headroom at inp = 0.35 V, 1.62 V: VDD - 0.35 - VSG1 leaves >= 0.2 V (ss, -40 C), and the unit
* at 0.05 uA per square saturates at ~0.1 V.
xm5 t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 mult=5 m=5

* ---- input pair: pfet_01v8 80/1, W L = 80 um^2 (sigma(dVT) = 5.86 / sqrt(80) = 0.66 mV);
* 0.016 uA per square, weak inversion, gm/Id = 17.6 (tt); n-well on the tail node, so no body
* effect. L = 1 um keeps the pair's VSG ~0.9 V: at inp = 0.05 V, VSD1 = 0.05 + VSG1 - V(X)
* stays >= 0.26 V (85 C) while the tail keeps its headroom at inp = 0.35 V (-40 C).
xm1 x inp t t sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1 m=1
xm2 m inm t t sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1 m=1

* ---- mirror: nfet_01v8 9/7, W L = 63 um^2 (sigma(dVT) = 3.36 / sqrt(63) = 0.42 mV, referred to
* the input by gm3/gm1 = 0.99: 0.42 mV). Density set so that VGS3 = VGS6 (systematic offset,
* above); gm/Id = 17.5 (tt), so the mirror pole sits at 4.7 MHz with its 0.64 pF of gates.
xm3 m m vss vss sky130_fd_pr__nfet_01v8 w=9 l=7 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 mult=1 m=1
xm4 x m vss vss sky130_fd_pr__nfet_01v8 w=9 l=7 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 mult=1 m=1

* ---- second stage: M6 = 16 units of nfet_01v8 2/2 (0.51 uA per unit, the same unit and
* density as M6r at Iz); gm6 = 161 uS (gm/Id 19.5), gate 0.32 pF (tt). Short and small so that
* X's capacitance stays well under Cc; VDsat ~ 0.09 V, so M6 holds out = 0.2 V in saturation.
xm6 out x vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=16 m=16
* M7: 17 VBP units, 8.5 uA, for the rising slew rule I7 - Idiv >= 1.2 Itail (1 + CL / Cc,min):
* I7 - Idiv = 8.5 - 0.47 = 8.03 uA against 1.2 x 2.5 x (1 + 5 / 2.93) = 8.12 uA with the kit's
* cap-low Cc (2.93 pF), so the margin there is 1.19 rather than 1.2.
* m=17: its mismatch moves only I7. At out = 1.4 V, 1.62 V, VSD7 = 0.22 V, twice the unit's VSD,sat.
xm7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 mult=17 m=17

* ---- compensation: Cc = 2 fF/um^2 x (40 + 0.15) x (41 + 0.15) = 3.30 pF of cap_mim_m3_1 in
* series with Mz. Top plate (c0) on the inner node cz, bottom plate (metal 3, the larger
* parasitic to substrate) on out, which is driven.
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1
xcc4 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1
* Mz: nfet_01v8_lvt 12.6/2 in triode, (W/L)z = 6.3 x (W/L)zr: Rz gm6 = 2.2 (above). Its gate
* (0.15 pF) sits at VZ, half of it loading X.
xmz x vz cz vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=2 ad=3.65 as=3.65 pd=25.78 ps=25.78 nf=1 mult=1 m=1

* ---- nulling bias: Iz = one VBP unit into the diode stack Mzr on M6r; VZ = 1.19 V (tt).
* lvt Mzr keeps VZ low enough that the unit keeps >= 0.3 V at 1.62 V, -40 C (a regular one
* would leave ~0.1 V).
xmiz vz vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 mult=1 m=1
* Mzr: nfet_01v8_lvt 2/2, Mz's length; 0.25 uA per square, gm/Id 20 (tt), near M6's inversion
* level, so that the ratio above holds over temperature. Its source sits at VGS(M6r) = V(X),
* so its body effect is Mz's.
xmzr vz vz r6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 m=1
* M6r: one unit of M6 (2/2) at Iz = 0.5 uA, against 0.51 uA in each of M6's 16 units
* (tt: VGS(M6r) = V(X) within 1 mV at out = 0.8 V).
xm6r r6 r6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 m=1

.ends larch_core
