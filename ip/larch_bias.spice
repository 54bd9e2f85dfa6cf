* larch_bias: constant-gm (beta-multiplier) current reference with start-up and enable
*
* Ports: vdd vss en vbp
*   en  : 1.8 V logic input, high = on
*   vbp : gate of the PMOS current-mirror unit (pfet_01v8 w=10 l=2, source and body at vdd),
*         which carries 0.5 uA at tt, 1.8 V, 27 C; low = on, pulled to vdd when disabled
*
* Reference (two branches of 0.5 uA at tt):
*   M1 (1 unit) and M2 (K = 8 units) are nfet_01v8 10/2 in weak inversion; M2's source sits on
*   R, so V(R) = VGS1 - VGS2 = n U_T ln K and I = n U_T ln K / R: the gm of a device at a given
*   inversion level tracks 1/R, free of threshold and mobility.
*   Hand sizing: n = 1.3, U_T = 25.9 mV, ln 8 = 2.08: V(R) = 70 mV, R = 70 mV / 0.5 uA =
*   140 kOhm of res_high_po (about 1 kOhm per um at w = 0.35 um): four segments of
*   l = 34.5 um (141 kOhm with heads). n = 1.3 is an effective factor: with M2's body at vss,
*   deep weak inversion gives V(R) = U_T ln K, and M1's moderate inversion (inversion
*   coefficient ~0.2) adds about 30%.
*   K = 8 keeps M2 deep in weak inversion and V(R) (70 mV) large against the pair's offset
*   (sigma ~1 mV with 20 um^2 devices): about 1.5% of current.
*   M3:M4 is 1:1, each exactly the VBP unit, so vbp is the gate voltage that the core's units
*   mirror; M4 is the diode, so vbp is a low-impedance node.
*   Temperature: I is PTAT over R (tc1 +0.51e-3/K): about -19% at -40 C and +15% at 85 C.
*
* Start-up (gated by en; only leakage flows in it once the reference runs):
*   ns is held at vdd while disabled (Msp) and is lifted with the supply through Ccc when vdd
*   ramps with en high. With ns high, the injector Msi (in series with the en switch Mss)
*   pulls vbp down, M3 drives M1 and the loop regenerates; n1 rising turns on the sense Msn,
*   which discharges ns and turns the injector off. Once started ns sits at vss, held there by
*   Msn, and nothing pulls it up, so the branch draws leakage only (pA).
*   A regular-Vt injector and switch: no lvt device in the branch.
*
* Enable: Mi1/Mi2 invert en; Me1 pulls vbp to vdd and Me2 pulls n1 to vss while en is low, and
*   Mss cuts the injector, so every branch (and every VBP unit in the core) is off.
*   No lvt device in any supply-to-ground path (leakage at ff, 85 C).

.subckt larch_bias vdd vss en vbp

* ---- PMOS 1:1, each the VBP unit (pfet_01v8 10/2, 0.1 uA per square, inversion coefficient < 1)
xm3 n1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror side: feeds M1
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode: sets vbp

* ---- NMOS 1:K, nfet_01v8 10/2 in weak inversion (M1 0.1, M2 0.0125 uA per square at 0.5 uA)
xm1  n1  n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit, diode
* K = 8 units, each its own instance (own mismatch draw; laid out around M1)
xm2a vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2e vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2f vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2g vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2h vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- R = n U_T ln K / I = 140 kOhm: four res_high_po segments, body at vss
xr1 nr  nr1 vss sky130_fd_pr__res_high_po w=0.35 l=34.5
xr2 nr1 nr2 vss sky130_fd_pr__res_high_po w=0.35 l=34.5
xr3 nr2 nr3 vss sky130_fd_pr__res_high_po w=0.35 l=34.5
xr4 nr3 vss vss sky130_fd_pr__res_high_po w=0.35 l=34.5

* ---- Start-up
xsi vbp ns  si  vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injector: long and weak, so the kick stops short: vbp undershoots its final value by <= 0.16 V
xss si  en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ en switch: cuts the injector while disabled
xsn ns  n1  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense: sinks ~0.4 uA at n1 = VGS1, clears ns (~120 fF) in < 1 us
xsp ns  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset: ns to vdd while disabled (no path: Msn off)
xcc ns  vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Ccc ~100 fF, 5x the rest of ns: a supply ramp lifts ns to ~0.8 vdd (top plate on ns)

* ---- Enable
xi1 enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, minimum width, l=0.5 for low leakage
xi2 enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe1 vbp en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp (~4 pF of unit gates) to vdd
xe2 n1  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the reference NMOS gates at vss

.ends larch_bias
