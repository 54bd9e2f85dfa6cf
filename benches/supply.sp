larch supply: enabled supply current, worst of the two ends of the input range
* The whole circuit from rest (en rises at 2 us), the sensor source at 0.05 V until 50 us and at
* 0.35 V (100 ns edge) until 90 us, through its 10 kOhm; the ADC's 5 pF on out. The current drawn
* from vdd is averaged over the last 5 us at each level, once settled (a transient, never a
* failed operating point): idd_lo_ua at 0.05 V in (out 0.2 V), idd_hi_ua at 0.35 V in (out 1.4 V,
* where the divider takes most); idd_ua is the larger. en draws no static current (gates only).
.include ../ip/larch.spice
.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
vsig sig 0 pwl(0 0.05 50u 0.05 50.1u 0.35 90u 0.35)
rsrc sig inp 10k
xdut vdd 0 en inp out larch
cload out 0 5p

* The disabled operating point leaves the core's nodes held by leakage alone; 400 Newton
* iterations (default 100) let it converge directly, without gmin stepping.
.option itl1=400
.control
save vdd#branch
tran 20n 90u 0 50n
meas tran sp_i_lo avg i(vdd) from=45u to=50u
meas tran sp_i_hi avg i(vdd) from=85u to=90u
* i(vdd) is negative: the source delivers the current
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
