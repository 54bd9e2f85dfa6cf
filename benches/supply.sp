* ------------------------------------------------------------------
* supply.sp  enabled supply current, worst input end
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

* ---- sensor, two ends: out 0.2 and 1.4 V ----
vsig  sig 0   pwl(0 {0.2 / gain} 50u {0.2 / gain} 50.1u {1.4 / gain} 90u {1.4 / gain})
rsrc  sig inp 10k                                       $ sensor source

* ---- amplifier and load ----
xdut  vdd 0   en g8 inp out larch
cload out 0   5p                $ ADC sampling capacitor

* ---- disabled start, no gmin stepping ----
.option itl1=400
.nodeset v(out)=0 v(xdut.fb)=0  $ disabled state: no wild first Newton step in the string

.control
save vdd#branch
tran 20n 90u 0 50n

* ---- means, last 5 us ----
meas tran sp_i_lo avg i(vdd) from=45u to=50u
meas tran sp_i_hi avg i(vdd) from=85u to=90u

* ---- printed figures ----
* i(vdd) negative: source delivers
let idd_lo_ua = -1e6 * sp_i_lo
let idd_hi_ua = -1e6 * sp_i_hi
print idd_lo_ua idd_hi_ua
let sp_both = vector(2)
let sp_both[0] = idd_lo_ua
let sp_both[1] = idd_hi_ua
let idd_ua = vecmax(sp_both)
print idd_ua
.endc
.end
