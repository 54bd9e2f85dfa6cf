* ------------------------------------------------------------------
* larch_bias.spice  constant-gm reference, start-up and enable
* ------------------------------------------------------------------
* sizing: larch design, section 1

.subckt larch_bias vdd vss en vbp

* ---- PMOS mirror 1:1 ----
xm3  n1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ VBP unit: feeds M1
xm4  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ VBP unit, diode: sets vbp

* ---- NMOS 1:K, weak inversion ----
xm1  n1  n1  vss vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 1 unit, diode: 0.1 uA/sq
xm2a vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K = 8: 0.0125 uA/sq
xm2b vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ own mismatch draw
xm2c vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ around M1
xm2d vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2e vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2f vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2g vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit
xm2h vbp n1  nr  vss sky130_fd_pr__nfet_01v8 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ K unit

* ---- R, 157 kOhm ----
xr1 nr  nr1 vss sky130_fd_pr__res_high_po w=0.35 l=38.45  $ n U_T ln K / 0.45 uA: supply <= 16 uA at ff_hot
xr2 nr1 nr2 vss sky130_fd_pr__res_high_po w=0.35 l=38.45  $ four segments, body at vss
xr3 nr2 nr3 vss sky130_fd_pr__res_high_po w=0.35 l=38.45  $ 157 kOhm with heads
xr4 nr3 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.45  $ fourth segment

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
xe2  n1  enb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ NMOS gates to vss

.ends larch_bias
