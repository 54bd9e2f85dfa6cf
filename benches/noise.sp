larch noise: input-referred noise density at 10 kHz (.noise), the 10 kOhm source's own noise removed
* The whole circuit enabled at mid-range (0.2 V in, 0.8 V out), the sensor's 10 kOhm and the ADC's
* 5 pF in place. .noise from the source to out, 1 kHz to 100 kHz, 10 points a decade (10 kHz is
* the 11th), one summary a point so that each device's share is kept.
*   gain_10k   |out / vsig| at 10 kHz (onoise / inoise)
*   src_nv     the 10 kOhm's own noise referred to the input, sqrt(4 k T 10 kOhm): 12.9 nV at 27 C
*   en_nv      sqrt(inoise^2 - src_nv^2): the amplifier's input-referred noise, in nV/rtHz
*   div_nv     the divider's share referred to the input: the sixteen res_xhigh_po units' bodies
*              and heads; about sqrt(4 k T R1 R2 / (R1 + R2)) = 97 nV at 27 C
* ngspice makes res_xhigh_po's behavioural body a B-source, which is silent unless
* 'set enable_noisy_r' is read before the deck (signoff's [spice] init): en_nv is printed only when
* the divider's share is there (div_nv above 40 nV, under half its hand value at every corner);
* otherwise the deck says so and prints no figure.
* The operating point is the DC solution with en high, started from a guess near it (mid-range,
* vbp a PMOS VSG below vdd, X near M6's VGS) so that Newton converges directly: no gmin stepping and
* no transient fallback. The nodesets are released once found, so the solution is free.
.include ../ip/larch.spice
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsig sig 0 dc 0.2 ac 1
rsrc sig inp 10k
xdut vdd 0 en inp out larch
cload out 0 5p
.nodeset v(out)=0.8 v(xdut.fb)=0.2 v(xdut.vbp)={vdd-1.0} v(xdut.xcore.x)=0.6
.option itl1=400

.control
noise v(out) vsig dec 10 1k 100k 1
setplot noise1
let nz_f = frequency[10]
print nz_f
if abs(nz_f / 1e4 - 1) > 1e-6
  echo "noise: the 11th point is not at 10 kHz; no figure"
else
  let nz_in = inoise_spectrum[10]
  let gain_10k = onoise_spectrum[10] / nz_in
  let nz_src = onoise_rsrc[10] / gain_10k
  let src_nv = 1e9 * nz_src
* the divider: each unit's body and both heads, summed in power at the output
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
  if div_nv < 40
    echo "noise: the poly resistors are silent (enable_noisy_r not set before the deck); no en_nv"
  else
    let en_nv = 1e9 * sqrt(nz_in^2 - nz_src^2)
    print en_nv
  end
end
.endc
.end
