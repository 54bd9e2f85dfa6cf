* ------------------------------------------------------------------
* larch_bias.spice  constant-gm reference, start-up and enable
* ------------------------------------------------------------------
* sizing: larch design, sections 1 and 1.2

.subckt larch_bias vdd vss en vbp

* ---- PMOS mirror 1:1, 2 x 2 arrays of the VBP unit ----
xm3a n1  vbp m3m vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ M3: feeds M1, 2 x 2 of the unit
xm3b n1  vbp m3m vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ own draw: sigma(VT) / 2
xm3c m3m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ series half: W/L of one unit
xm3d m3m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ the unit's length bin
xm4a vbp vbp m4m vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ M4, diode: sets vbp, 2 x 2 of the unit
xm4b vbp vbp m4m vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ own draw: every branch's copy error / 2
xm4c m4m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ series half: W/L of one unit
xm4d m4m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ length bin kept; a unit carries 0.92 of M4

* ---- NMOS 1:K, weak inversion ----
xm1a n1  n1  m1m vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ M1, diode: 2 x 2 of the unit
xm1b n1  n1  m1m vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ own draw: sigma(VT) / 2
xm1c m1m n1  vss vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ series half: W/L of one unit
xm1d m1m n1  vss vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 0.1 uA/sq
xm2a vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K = 8: 0.0125 uA/sq
xm2b vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ own mismatch draw
xm2c vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ around M1
xm2d vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2e vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2f vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2g vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2h vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit

* ---- R, 135 kOhm n-diffusion ----
xr1 nr nr1 vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ n U_T ln K / 0.51 uA: ff_hot supply + 3 sigma <= 16 uA
xr2 nr1 nr2 vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ n-diffusion: tc1 1.42e-3/K flattens the PTAT rise
xr3 nr2 nr3 vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ res corners +-5.5%, half of res_high_po's
xr4 nr3 nr4 vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ w = 1: active CD 4.5% of the width
xr5 nr4 nr5 vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ eight legs, body at vss
xr6 nr5 nr6 vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ 135.5 kOhm at tt, 27 C
xr7 nr6 nr7 vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ leg
xr8 nr7 vss vss sky130_fd_pr__res_generic_nd w=1 l=143.5  $ last leg

* ---- start-up branch ----
xsi  vbp ns  si  vss sky130_fd_pr__nfet_01v8 w=0.42 l=10  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ injector, long: vbp undershoot <= 0.16 V
xss  si  en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ en switch: cuts the injector
xsn  ns  n1  vss vss sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ sense: ~0.4 uA, clears ns < 1 us
xsp  ns  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ preset: ns to vdd, disabled
xcc ns vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ Ccc ~100 fF: 5 x the rest of ns

* ---- enable switches ----
xi1  enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ inverter: minimum width, low leakage
xi2  enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ inverter, l = 0.5
xe1  vbp en  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ vbp to vdd: ~4 pF of gates
xe2  n1  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ NMOS gates to vss; long: n1 falls over ~0.1 us, nr stays within 40 mV of vss (junctions of R)

.ends larch_bias
