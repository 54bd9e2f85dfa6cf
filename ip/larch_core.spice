* ------------------------------------------------------------------
* larch_core.spice  two-stage Miller amplifier core
* ------------------------------------------------------------------
* sizing: larch design, sections 2 to 4, 11 and 12
* matched pairs: separate instances

.subckt larch_core vdd vss inp inm out vbp g8 en

* ---- tail current ----
xm5  t   vbp vdd vdd sky130_fd_pr__pfet_01v8     w=10   l=2 ad=2.9  as=2.9  pd=20.58  ps=20.58  nf=1 mult=5  m=5   $ 5 VBP units: 2.25 uA

* ---- input pair ----
xm1  x   inp t   t   sky130_fd_pr__pfet_01v8     w=80   l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1  m=1   $ 80 um^2: sigma(dVT) 0.66 mV; L = 1: VSG ~0.9 V
xm2  m   inm t   t   sky130_fd_pr__pfet_01v8     w=80   l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1  m=1   $ as M1: gm/Id 17.6

* ---- NMOS mirror ----
xm3  m   m   vss vss sky130_fd_pr__nfet_01v8     w=12.7 l=9.9 ad=3.68 as=3.68 pd=25.98  ps=25.98  nf=1 mult=1  m=1   $ 126 um^2: flicker -3 dB, sigma(dVT) 0.30 mV
xm4  x   m   vss vss sky130_fd_pr__nfet_01v8     w=12.7 l=9.9 ad=3.68 as=3.68 pd=25.98  ps=25.98  nf=1 mult=1  m=1   $ W/L as 9/7: VGS3 = VGS6, pole 2.4 MHz

* ---- second stage ----
xm6  out x   vss vss sky130_fd_pr__nfet_01v8     w=2    l=2 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=32 m=32  $ 32 units of M6r: I6/32 a unit, two of them carry Iz
xm7  out vbp vdd vdd sky130_fd_pr__pfet_01v8     w=10   l=2 ad=2.9  as=2.9  pd=20.58  ps=20.58  nf=1 mult=17 m=17  $ 17 VBP units, 7.65 uA: load, divider and rising slew

* ---- Miller compensation ----
xcc1 cz  out sky130_fd_pr__cap_mim_m3_1 w=20 l=12.26 mult=1 m=1  $ Cc 2.00 pF: four units of 0.50 pF
xcc2 cz  out sky130_fd_pr__cap_mim_m3_1 w=20 l=12.26 mult=1 m=1  $ top plate on cz, bottom on out
xcc3 cz  cz2 sky130_fd_pr__cap_mim_m3_1 w=20 l=12.26 mult=1 m=1  $ switched pair: Cc/2 at gain 8
xcc4 cz  cz2 sky130_fd_pr__cap_mim_m3_1 w=20 l=12.26 mult=1 m=1  $ bottom plates on cz2, switched at out
xmz  x   vz  cz  vss sky130_fd_pr__nfet_01v8_lvt w=12.0 l=2 ad=3.48 as=3.48 pd=24.58  ps=24.58  nf=1 mult=1  m=1   $ 6 x Mzr, triode: Rz gm6 2.2, centred on the extraction's 30-sample spread

* ---- nulling bias: Iz = min(two M6 units at V(X), 1.1 VBP units) ----
xm6x1 nx  x   vss vss sky130_fd_pr__nfet_01v8     w=2    l=2  ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ M6 unit, gate on x: I6/32
xm6x2 nx  x   vss vss sky130_fd_pr__nfet_01v8     w=2    l=2  ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ second unit, own draw: Ix = I6/16
xmpx  nx  nx  nqx vdd sky130_fd_pr__pfet_01v8     w=4    l=8  ad=1.16 as=1.16 pd=8.58   ps=8.58   nf=1 mult=1  m=1   $ mirror diode; l = 8: gm/Id 10, 1% a device
xmpz  vz  nx  nqz vdd sky130_fd_pr__pfet_01v8     w=4    l=8  ad=1.16 as=1.16 pd=8.58   ps=8.58   nf=1 mult=1  m=1   $ 1:1: Iz = Ix; V_SD 0.5 V at ss_cold
xmlx  nqx vbl vdd vdd sky130_fd_pr__pfet_01v8     w=11   l=2  ad=3.19 as=3.19 pd=22.58  ps=22.58  nf=1 mult=1  m=1   $ clamp, 1.1 VBP units; triode under it
xmlz  nqz vbl vdd vdd sky130_fd_pr__pfet_01v8     w=11   l=2  ad=3.19 as=3.19 pd=22.58  ps=22.58  nf=1 mult=1  m=1   $ as Mlx: both sources drop alike
xmla  na  vbp vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=16 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ vbp copied to vbl: 22 nA, l = 16
xmna  na  na  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ 1:1 turn
xmnb  vbl na  vss vss sky130_fd_pr__nfet_01v8     w=2    l=8  ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ as Mna
xmdl  vbl vbl sdl vdd sky130_fd_pr__pfet_01v8     w=2    l=16 ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ as Mla: vbl = vbp, M7 kept off it; source through xds
xmzr1 vz  vz  r6  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2  ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ Mz's length, at Iz: gm/Id 20; lvt: VZ 1.14 V
xm6r1 r6  r6  vss vss sky130_fd_pr__nfet_01v8     w=2    l=2  ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ M6 unit at I6/32: VGS(M6r) = V(X)
xm6r2 r6  r6  vss vss sky130_fd_pr__nfet_01v8     w=2    l=2  ad=0.58 as=0.58 pd=4.58   ps=4.58   nf=1 mult=1  m=1   $ second unit, own draw

* ---- gain 8: Cc halved, switched where out drives ----
xbn  cz2 g8b out vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   nf=1 mult=1  m=1   $ on at gain 4: gate ripple into out, a driven node
xbp  cz2 g8  out vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=1   ad=1.16 as=2.32 pd=8.58   ps=17.16  nf=2 mult=1  m=1   $ gate at vss at gain 4; with xbn 0.2 to 8 kOhm, out 0.2 to 1.4 V
* xbp: l = 1 for its off leakage at 85 C; two fingers, cz2 the inner diffusion
xks  cz2 gk  cz  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ gain 8: plates shorted, no charge held; Kelvin, minimum
xi1  g8b g8  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ g8 inverter, minimum width
xi2  g8b g8  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ l = 0.5

* ---- disabled: M6 held off, vbl at vss ----
xd1  enb en  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ en inverter, minimum width
xd2  enb en  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ l = 0.5
xdx  x   enb vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ x to vss while en is low: out not sunk
xdl  vbl enb vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ vbl at vss while en is low: clamps open at wake-up
xds  sdl enb vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ cuts Mdl while en is low: no current into xdl; mV drop at 22 nA

* ---- xks's gate: vz at gain 8, not vdd ----
xk1  gk  g8b vz  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ gk = vz at gain 8: xks biased as Mz
xk2  gk  g8b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42   ps=1.42   nf=1 mult=1  m=1   $ gk = vss at gain 4

.ends larch_core
