* ------------------------------------------------------------------
* larch_core.spice  two-stage Miller amplifier core
* ------------------------------------------------------------------
* sizing: larch design, sections 2 to 4
* matched pairs: separate instances

.subckt larch_core vdd vss inp inm out vbp

* ---- tail current ----
xm5  t   vbp vdd vdd sky130_fd_pr__pfet_01v8     w=10   l=2 ad=2.9  as=2.9  pd=20.58  ps=20.58  nf=1 mult=5  m=5   $ 5 VBP units: 2.5 uA

* ---- input pair ----
xm1  x   inp t   t   sky130_fd_pr__pfet_01v8     w=80   l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1  m=1   $ 80 um^2: sigma(dVT) 0.66 mV; L = 1: VSG ~0.9 V
xm2  m   inm t   t   sky130_fd_pr__pfet_01v8     w=80   l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1  m=1   $ as M1: gm/Id 17.6

* ---- NMOS mirror ----
xm3  m   m   vss vss sky130_fd_pr__nfet_01v8     w=9    l=7 ad=2.61 as=2.61 pd=18.58  ps=18.58  nf=1 mult=1  m=1   $ 63 um^2: sigma(dVT) 0.42 mV
xm4  x   m   vss vss sky130_fd_pr__nfet_01v8     w=9    l=7 ad=2.61 as=2.61 pd=18.58  ps=18.58  nf=1 mult=1  m=1   $ density: VGS3 = VGS6, pole 4.7 MHz

* ---- second stage ----
xm6  out x   vss vss sky130_fd_pr__nfet_01v8     w=2    l=2 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=16 m=16  $ 16 units of M6r: gm6 161 uS, gate 0.32 pF
xm7  out vbp vdd vdd sky130_fd_pr__pfet_01v8     w=10   l=2 ad=2.9  as=2.9  pd=20.58  ps=20.58  nf=1 mult=17 m=17  $ 17 VBP units, 8.5 uA: rising slew rule

* ---- Miller compensation ----
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1  $ Cc 3.30 pF: four units
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1  $ top plate on cz
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1  $ bottom plate on out
xcc4 cz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20.35 mult=1 m=1  $ under 30 um a side
xmz  x   vz  cz  vss sky130_fd_pr__nfet_01v8_lvt w=12.9 l=2 ad=3.74 as=3.74 pd=26.38  ps=26.38  nf=1 mult=1  m=1   $ 3.2 x Mzr pair, triode: Rz gm6 2.2

* ---- nulling bias ----
xmiz vz  vbp vdd vdd sky130_fd_pr__pfet_01v8     w=10   l=2 ad=2.9  as=2.9  pd=20.58  ps=20.58  nf=1 mult=2  m=2   $ two VBP units: Iz 1 uA
xmzr1 vz vz  r6  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ Mz's length, gm/Id 20; lvt: VZ 1.19 V
xmzr2 vz vz  r6  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ second unit: mismatch / sqrt 2
xm6r1 r6 r6  vss vss sky130_fd_pr__nfet_01v8     w=2    l=2 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ M6 unit at 0.5 uA: VGS(M6r) = V(X)
xm6r2 r6 r6  vss vss sky130_fd_pr__nfet_01v8     w=2    l=2 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ second unit, own draw

.ends larch_core
