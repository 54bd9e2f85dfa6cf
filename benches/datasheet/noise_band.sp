* ------------------------------------------------------------------
* noise_band.sp  output noise integrated over the band sampled
* ------------------------------------------------------------------
.include ../../ip/larch.spice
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
rsrc  sig inp 10k                  $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- starting guess, released ----
* as the noise bench
.nodeset v(out)=0.8 v(xdut.fb)={0.8 / gain} v(inp)={0.8 / gain} v(xdut.vbp)={vdd-1.1}
+ v(xdut.xcore.t)={0.8 / gain + 0.95} v(xdut.xcore.x)=0.6 v(xdut.xcore.cz)=0.6 v(xdut.xcore.vz)=1.2
+ v(xdut.xcore.cz2)={0.8 - g8 * 0.2}
+ v(xdut.xbias.n1)=0.55 v(xdut.xbias.nr)=0.06
.option itl1=400

.control
set num_threads=1
print gn
* 1 Hz to 100 MHz, 20 a decade
* 1: device shares kept; noise2: totals
noise v(out) vsig dec 20 1 100meg 1
setplot noise1
* ---- divider audible ----
let nb_div = 0 * frequency
set nb_p = "onoise_r.xdut.xfb."
foreach u xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15 xr16
  set nb_b = ".rrbody_2"
  set nb_h1 = ".rend1"
  set nb_h2 = ".rend2"
  let nb_div = nb_div + $nb_p$u$nb_b^2 + $nb_p$u$nb_h1^2 + $nb_p$u$nb_h2^2
end
* 10 kHz: the 81st point
let nb_f = frequency[80]
let nb_gain = onoise_spectrum[80] / inoise_spectrum[80]
let div_10k_nv = 1e9 * sqrt(nb_div[80]) / nb_gain
if abs(nb_f / 1e4 - 1) > 1e-6
  echo "noise_band: the 81st point is not at 10 kHz; no figure"
  let div_10k_nv = 0
end
print nb_f div_10k_nv

* ---- densities, source removed ----
* amplifier alone at out
let nb_out_amp = sqrt(onoise_spectrum^2 - onoise_rsrc^2)
let nb_in_amp = nb_out_amp * inoise_spectrum / onoise_spectrum
set wr_vecnames
set wr_singlescale
wrdata noise_band.txt onoise_spectrum nb_out_amp nb_in_amp

* ---- integrated, ngspice's totals ----
setplot noise2
* hand share 97 nV at gain 4, 74 nV at gain 8
if noise1.div_10k_nv < 40
  echo "noise_band: the poly resistors are silent (enable_noisy_r not set before the deck); no figure"
else
  * totals: V rms over 1 Hz to 100 MHz
  let out_noise_uv = 1e6 * onoise_total
  let src_out_uv = 1e6 * onoise_total_rsrc
  let amp_out_uv = 1e6 * sqrt(onoise_total^2 - onoise_total_rsrc^2)
  let amp_in_uv = amp_out_uv / gn
  print out_noise_uv src_out_uv amp_out_uv amp_in_uv
end
.endc
.end
