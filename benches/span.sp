* ------------------------------------------------------------------
* span.sp  gain over the rail-to-rail span, swing to the rails
* ------------------------------------------------------------------
.include ../ip/larch.spice
.param vdd=1.8
.param g8=0
.param gain={4 + 4 * g8}
.csparam gn={gain}

* ---- supply and enable ----
vdd   vdd 0   {vdd}
ven   en  0   pwl(0 0 2u 0 2.1u {vdd})  $ en rises at 2 us

* ---- gain pin ----
vg8   g8  0   {g8 * vdd}  $ high = gain 8

* ---- sensor: out 0.8 V, then the span's levels, then overdriven ----
* out 0.8, 0.025, 0.05, 0.2, 1.4 V, vdd - 0.05, vdd - 0.025; then vdd + 0.2, -0.2 V
vsig  sig 0   pwl(0 {0.8 / gain} 40u {0.8 / gain} 40.1u {0.025 / gain} 65u {0.025 / gain}
+ 65.1u {0.05 / gain} 90u {0.05 / gain} 90.1u {0.2 / gain} 115u {0.2 / gain}
+ 115.1u {1.4 / gain} 140u {1.4 / gain} 140.1u {(vdd - 0.05) / gain} 165u {(vdd - 0.05) / gain}
+ 165.1u {(vdd - 0.025) / gain} 190u {(vdd - 0.025) / gain} 190.1u {(vdd + 0.2) / gain} 215u {(vdd + 0.2) / gain}
+ 215.1u {-0.2 / gain} 240u {-0.2 / gain})
rsrc  sig inp 10k                                                                            $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
set num_threads=1
save out sig vdd
print gn
tran 20n 240u 0 50n

* ---- settled levels: last 2 us, drift against the 2 us before ----
* k: window end, us; points in input order
set sp_end = ( 65 90 115 40 140 165 190 215 240 )
let sp_x = vector(7)
let sp_y = vector(7)
let sp_dy = vector(9)
let sp_v = 0
foreach spk 1 2 3 4 5 6 7 8 9
  let sp_e = $sp_end[$spk] * 1e-6
  let sp_a = sp_e - 2e-6
  let sp_b = sp_e - 4e-6
  meas tran sp_o avg v(out) from=$&sp_a to=$&sp_e
  meas tran sp_p avg v(out) from=$&sp_b to=$&sp_a
  meas tran sp_i avg v(sig) from=$&sp_a to=$&sp_e
  meas tran sp_s avg v(vdd) from=$&sp_a to=$&sp_e
  let sp_dy[$spk - 1] = sp_o - sp_p
  if $spk < 8
    let sp_x[$spk - 1] = sp_i
    let sp_y[$spk - 1] = sp_o
  end
  if $spk = 8
    let sp_hi = sp_o
    let sp_vdd = sp_s
  end
  if $spk = 9
    let sp_lo = sp_o
  end
  * undefined figures before the first pass
  unlet sp_o sp_p sp_i sp_s
end
let sp_g = gn
* out at the span's ends
let sp_out_lo50_v = sp_y[1]
let sp_out_hi50_v = sp_y[5]
print sp_out_lo50_v sp_out_hi50_v sp_lo sp_hi sp_vdd
* the seven points, for the datasheet's curve
foreach spk 1 2 3 4 5 6 7
  let sp_pi = sp_x[$spk - 1]
  let sp_po = sp_y[$spk - 1]
  echo "span_in$spk = $&sp_pi"
  echo "span_out$spk = $&sp_po"
end
.include inc/span.inc
.endc
.end
