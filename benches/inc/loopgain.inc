* loopgain.inc: loop gain by Tian's two-injection break, and its phase margin.
* Control-language lines: .include this file inside a deck's .control block.
*
* The deck places the probe at the break, between the driving side lg_a (amplifier output) and
* the driven side lg_b (feedback network input), with these two elements and names:
*   vlg lg_b lg_a dc 0 ac 1     $ voltage injection: v(lg_b) - v(lg_a)
*   ilg 0 lg_a dc 0 ac 0        $ current injection into lg_a
* Both are 0 at DC, so the operating point is the closed loop's own.
*
* Run 1 (voltage injected):  Tv = -v(lg_a) / v(lg_b)
* Run 2 (current injected):  Ti = i_a / i_b, the injected current's split between the driving
*   side (i_a = 1 + i(vlg)) and the driven side (i_b = -i(vlg)), so Ti = -(1 + i(vlg)) / i(vlg)
* Loop gain (Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, 2001):  T = (Tv Ti - 1) / (Tv + Ti + 2).
* For a driving side of output admittance ya and gain g into a driven side of admittance yb this
* gives g / (ya + yb), the loop gain with the loading of both sides, whatever ya and yb are.
* T is positive and real at low frequency for negative feedback.
*
* Results (vectors in the plot of run 2, whose name the variable lg_plot holds; run 1's plot is
* named in lg_plot1):
*   lg_t      complex loop gain against frequency
*   lg_t0db   |T| in dB at the first frequency (1 Hz)
*   lg_fc     gain crossover, the last fall of |T| through 0 dB (Hz)
*   lg_ph     phase of T at lg_fc, unwrapped from 1 Hz (deg; -190 stays -190, not 170)
*   lg_pm     phase margin = 180 + lg_ph (deg)
* No crossover in the sweep (|T| never falls through 0 dB), or a loop that is positive feedback
* at 1 Hz, leaves lg_fc, lg_ph and lg_pm undefined: a deck that prints them then prints nothing.
* Sweep: 40 points a decade, 1 Hz to 1 GHz.
*
unlet lg_va lg_vb lg_tv lg_ti lg_t lg_db lg_deg lg_deg0 lg_t0db lg_fc lg_ph lg_pm
alter vlg acmag = 1
alter ilg acmag = 0
ac dec 40 1 1g
let lg_va = v(lg_a)
let lg_vb = v(lg_b)
set lg_plot1 = "$curplot"
alter vlg acmag = 0
alter ilg acmag = 1
ac dec 40 1 1g
let lg_va = {$lg_plot1}.lg_va
let lg_vb = {$lg_plot1}.lg_vb
let lg_tv = -lg_va / lg_vb
let lg_ti = -(1 + i(vlg)) / i(vlg)
let lg_t = (lg_tv * lg_ti - 1) / (lg_tv + lg_ti + 2)
alter vlg acmag = 1
alter ilg acmag = 0
let lg_db = db(lg_t)
let lg_deg = cph(lg_t) * 180 / pi
let lg_t0db = lg_db[0]
let lg_deg0 = lg_deg[0]
if abs(lg_deg0) < 90
  meas ac lg_fc when lg_db=0 fall=last
  meas ac lg_ph find lg_deg when lg_db=0 fall=last
  let lg_pm = 180 + lg_ph
else
  echo "loopgain: T is not negative feedback at 1 Hz (phase $&lg_deg0 deg); no margin"
end
set lg_plot = "$curplot"
