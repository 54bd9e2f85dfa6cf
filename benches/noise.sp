* ------------------------------------------------------------------
* noise.sp  input-referred noise at 10 kHz, source removed
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   {vdd}

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor, mid-range ----
vsig  sig 0   dc {0.8 / gain} ac 1  $ out 0.8 V
rsrc  sig inp 10k          $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- starting guess, released ----
.nodeset v(out)=0.8 v(xdut.fb)={0.8 / gain} v(inp)={0.8 / gain} v(xdut.vbp)={vdd-1.1}
+ v(xdut.xcore.t)={0.8 / gain + 0.95} v(xdut.xcore.x)=0.6 v(xdut.xcore.cz)=0.6 v(xdut.xcore.vz)=1.2
+ v(xdut.xcore.cz2)={0.8 - g8 * 0.2}
+ v(xdut.xbias.n1)=0.55 v(xdut.xbias.nr)=0.06
.option itl1=400

.control
* 10 kHz: the 11th point
noise v(out) vsig dec 10 1k 100k 1
setplot noise1
let nz_f = frequency[10]
print nz_f
if abs(nz_f / 1e4 - 1) > 1e-6
  echo "noise: the 11th point is not at 10 kHz; no figure"
else
  * ---- gain and source share ----
  let nz_in = inoise_spectrum[10]
  let gain_10k = onoise_spectrum[10] / nz_in
  let nz_src = onoise_rsrc[10] / gain_10k
  let src_nv = 1e9 * nz_src
  * ---- divider share ----
  * bodies, heads: power sum
  let nz_div = 0 * frequency
  set nz_p = "onoise_r.xdut.xfb."
  foreach u xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15 xr16
    set nz_b = ".rrbody_2"
    set nz_h1 = ".rend1"
    set nz_h2 = ".rend2"
    let nz_div = nz_div + $nz_p$u$nz_b^2 + $nz_p$u$nz_h1^2 + $nz_p$u$nz_h2^2
  end
  let div_nv = 1e9 * sqrt(nz_div[10]) / gain_10k
  let in_nv = 1e9 * nz_in
  print gain_10k in_nv src_nv div_nv
  * ---- figure, divider audible ----
  * hand share ~97 nV; 40 nV floor
  if div_nv < 40
    echo "noise: the poly resistors are silent (enable_noisy_r not set before the deck); no en_nv"
  else
    let en_nv = 1e9 * sqrt(nz_in^2 - nz_src^2)
    print en_nv
  end
end
.endc
.end
