* ------------------------------------------------------------------
* gmid.sp  gm/Id sweep of larch's kit devices
* ------------------------------------------------------------------
* characterisation deck: ideal sources
* writes gmid_tt.txt here
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* ---- swept current ----
isw 0  s  dc 1u
vs  s  0  0
vp  vp 0  1.8

* ---- diodes, one copy each ----
f1 0  n1 vs 1
x1 n1 n1 0  0  sky130_fd_pr__nfet_01v8     w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ mirror, CS stage
f2 0  n2 vs 1
x2 n2 n2 0  0  sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ Mz, Mzr
f3 p3 0  vs 1
x3 p3 p3 vp vp sky130_fd_pr__pfet_01v8     w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ VBP unit
f4 p4 0  vs 1
x4 p4 p4 vp vp sky130_fd_pr__pfet_01v8     w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ input pair, per 10 um
f5 0  n5 vs 1
x5 n5 n5 0  0  sky130_fd_pr__nfet_01v8     w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long nfet

.control
set num_threads=1
dc isw 5n 40u 5n

* ---- VGS and gm/Id ----
let id = i(vs)
let v1 = v(n1)
let v2 = v(n2)
let v3 = 1.8 - v(p3)
let v4 = 1.8 - v(p4)
let v5 = v(n5)
let g1 = deriv(ln(id)) / deriv(v1)
let g2 = deriv(ln(id)) / deriv(v2)
let g3 = deriv(ln(id)) / deriv(v3)
let g4 = deriv(ln(id)) / deriv(v4)
let g5 = deriv(ln(id)) / deriv(v5)

* ---- table for gmid_table.py ----
set wr_singlescale
set wr_vecnames
wrdata gmid_tt.txt id v1 g1 v2 g2 v3 g3 v4 g4 v5 g5
.endc
.end
