* ------------------------------------------------------------------
* pm_garbled.sp  loop gain never reaching 0 dB
* ------------------------------------------------------------------
* expect: fails
* pm_45 loop, gm 1 uS, C1 1 uF
* |T| under 0 dB from 1 Hz
.param gm = 1u

* ---- integrator, buffer, load ----
vin inp 0 dc 0.5
g1 0 n1 inp fb {gm}
c1 n1 0 1u
rb n1 0 100meg
e1 o1 0 n1 0 1
ro o1 lg_a 10k
cl lg_a 0 125p

* ---- break: lg_a drives lg_b ----
vlg lg_b lg_a dc 0 ac 1
ilg 0 lg_a dc 0 ac 0

* ---- divider, beta = 1/4 ----
r1 lg_b fb 30k
r2 fb 0 10k

.control
set num_threads=1
.include ../../benches/inc/loopgain.inc
* ---- printed only with a margin ----
if lg_pm > -1e9
  let phase_margin_deg = lg_pm
  print phase_margin_deg
end
.endc
.end
