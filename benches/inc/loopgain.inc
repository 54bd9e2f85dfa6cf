* ------------------------------------------------------------------
* loopgain.inc  loop gain by Tian's break, phase margin
* ------------------------------------------------------------------
* control lines, inside .control
* reads: vlg lg_b lg_a dc 0 ac 1
* reads: ilg 0 lg_a dc 0 ac 0
* leaves: lg_t, lg_t0db, lg_fc, lg_ph, lg_pm
* leaves: lg_plot (run 2), lg_plot1 (run 1)
* no crossover: no lg_pm
* sweep: 1 Hz to 1 GHz, 40 a decade
unlet lg_va lg_vb lg_tv lg_ti lg_t lg_db lg_deg lg_deg0 lg_t0db lg_fc lg_ph lg_pm
* ---- run 1: voltage injected ----
alter vlg acmag = 1
alter ilg acmag = 0
ac dec 40 1 1g
let lg_va = v(lg_a)
let lg_vb = v(lg_b)
set lg_plot1 = "$curplot"
* ---- run 2: current injected ----
alter vlg acmag = 0
alter ilg acmag = 1
ac dec 40 1 1g
let lg_va = {$lg_plot1}.lg_va
let lg_vb = {$lg_plot1}.lg_vb
* ---- Tian's T ----
* Tian et al., 2001
let lg_tv = -lg_va / lg_vb
let lg_ti = -(1 + i(vlg)) / i(vlg)
let lg_t = (lg_tv * lg_ti - 1) / (lg_tv + lg_ti + 2)
* probe back to run 1
alter vlg acmag = 1
alter ilg acmag = 0

* ---- crossover and margin ----
let lg_db = db(lg_t)
* unwrapped phase
let lg_deg = cph(lg_t) * 180 / pi
let lg_t0db = lg_db[0]
let lg_deg0 = lg_deg[0]
* negative feedback at 1 Hz
if abs(lg_deg0) < 90
  meas ac lg_fc when lg_db=0 fall=last
  meas ac lg_ph find lg_deg when lg_db=0 fall=last
  let lg_pm = 180 + lg_ph
else
  echo "loopgain: T is not negative feedback at 1 Hz (phase $&lg_deg0 deg); no margin"
end
set lg_plot = "$curplot"
