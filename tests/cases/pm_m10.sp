* ------------------------------------------------------------------
* pm_m10.sp  loop of -10 deg margin, Tian's break
* ------------------------------------------------------------------
* expect: phase_margin_deg = -10 +- 1
* ideal elements, no kit
* pm_45 loop, one more 1 us pole
* wrapped phase would read +170
.param gm = 14.422m

* ---- integrator, buffer, load ----
vin inp 0 dc 0.5
g1 0 n1 inp fb {gm}
c1 n1 0 1n
rb n1 0 100meg
e1 o1 0 n1 0 1
ra o1 n2 10k
ca n2 0 100p
e2 o2 0 n2 0 1
ro o2 lg_a 10k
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
  let crossover_khz = lg_fc / 1e3
  print phase_margin_deg
  print crossover_khz
end
.endc
.end
