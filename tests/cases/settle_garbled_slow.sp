A run too slow to settle: settle.inc must print no settle_us
* expect: fails
* tau = 20 us: 35 us after the edge the output still rises by ~1.7 mV/us. The mean of the last
* 5 us is crossed in the middle of that window, where |v - final| dips under 1 mV, and the
* signal leaves the band again before the end; the drift over the window (~9 mV) is refused first.
vstep in 0 pwl(0 0 5u 0 5.001u 1)
r1 in out 20k
c1 out 0 1n
.control
tran 10n 40u 0 10n
let settle_v = v(out)
let settle_edge = 5e-6
.include ../../benches/inc/settle.inc
.endc
.end
