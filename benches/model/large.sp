* ------------------------------------------------------------------
* large.sp  large-signal laws: the pair's split, M6's current
* ------------------------------------------------------------------
* template: model/bench.py fills @HEADER@, @NETLIST@
* kit replicas at the drawn sizes (ip/larch_core.spice); no core device read
.include @HEADER@
.include @NETLIST@

* ---- supply, enable, bias ----
vdd    vdd  0    {vdd}
ven    en   0    {vdd}
xbias  vdd  0    en vbp larch_bias
cw_vbp vbp  vdd  30f                $ top's wire load

* ---- pair: M5, M1, M2 ----
xpt    tr   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 mult=5 m=5  $ as M5: 5 VBP units
xp1    d1   g1   tr  tr  sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1 m=1  $ as M1
xp2    d2   g2   tr  tr  sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1 m=1  $ as M2
vd1    d1   0    0.6                $ drain at V(x)
vd2    d2   0    0.6                $ drain at V(m)
vcm    g2   0    0.2                $ inputs mid-range
vdif   g1   g2   0                  $ swept: v(g1) - v(g2)

* ---- M6: 16 units ----
xn6    d6   g6   0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=16 m=16  $ as M6
vd6    d6   0    0.8                $ out mid-range
vg6    g6   0    0.6                $ swept

* ---- noise: M1 and M3 alone at I_tail/2 ----
* gate from a diode copy's V_GS; drain noise through a 1 Ohm CCVS
ipd    pgd  0    {iunit*2.5}        $ I_tail/2 at the nominal unit, 1.125 uA
xpd    vdd  pgd  pgd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1 m=1  $ diode copy of M1
vpg    png  0    0 ac 1             $ set to v(pgd)
xpn    pnd  png  vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 mult=1 m=1  $ as M1, source at vdd
vpm    pnd  pnd0 0                  $ M1 copy's drain current
vpd    pnd0 0    {vdd-0.5}         $ V_SD 0.5 V
hpn    pno  0    vpm 1              $ 1 Ohm: its noise as a voltage
ind    vdd  ngd  {iunit*2.5}        $ I_tail/2 at the nominal unit, 1.125 uA
xnd    ngd  ngd  0 0 sky130_fd_pr__nfet_01v8 w=12.7 l=9.9 ad=3.68 as=3.68 pd=25.98 ps=25.98 nf=1 mult=1 m=1  $ diode copy of M3
vng    nng  0    0 ac 1             $ set to v(ngd)
xnn    nnd  nng  0 0 sky130_fd_pr__nfet_01v8 w=12.7 l=9.9 ad=3.68 as=3.68 pd=25.98 ps=25.98 nf=1 mult=1 m=1  $ as M3
vnm    nnd0 nnd  0                  $ M3 copy's drain current
vnd    nnd0 0    0.6                $ V_DS at V(m)
hnn    nno  0    vnm 1              $ 1 Ohm: its noise as a voltage
.param iunit=0.45u                  $ a VBP unit's nominal current

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdif -0.4 0.4 2m
wrdata large_pair.txt i(vd1) i(vd2) v(tr)
dc vg6 0.3 1.0 2m
wrdata large_m6.txt i(vd6)
* ---- noise ----
op
let lg_pg = v(pgd)
let lg_ng = v(ngd)
alter vpg dc = $&lg_pg
alter vng dc = $&lg_ng
op
print i(vpm) i(vnm)
* spectra: the first of each run's two plots
noise v(pno) vpg dec 10 1 10meg
setplot previous
wrdata large_noise_p.txt onoise_spectrum
noise v(nno) vng dec 10 1 10meg
setplot previous
wrdata large_noise_n.txt onoise_spectrum
echo "large: done"
.endc
.end
