pm_m10: known-answer loop with -10 deg of phase margin (unstable), through Tian's break
* expect: phase_margin_deg = -10 +- 1
* No kit models: ideal R, C and controlled sources. Run from this folder: ngspice -b pm_m10.sp
*
* Loop: as pm_45 with one more buffered pole RA CA = 1 us between the integrator and the output
* buffer, so the phase passes -180 deg before |T| falls to 1:
*   T(s) = gm RB / (1 + s RB C1) * 1 / (1 + s RA CA) * k / (1 + s RP CL) * beta
*   k = 0.8, beta = 1/4, RA CA = RP CL = 1 us (poles at 1e6 rad/s).
* -10 deg: phase -90 - 2 atan(wc / 1e6) = -190 deg, so wc = tan(50 deg) 1e6 = 1.1918e6 rad/s,
* and |T(wc)| = (gm k beta / C1) cos^2(50 deg) / wc = 1 gives gm = 14.422 mS (RB C1 included).
* Crossover 190 kHz. A wrapped phase would read +170 deg there, a margin of 350 deg.
.param gm = 14.422m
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
* the break: driving side lg_a, driven side lg_b
vlg lg_b lg_a dc 0 ac 1
ilg 0 lg_a dc 0 ac 0
r1 lg_b fb 30k
r2 fb 0 10k
.control
set num_threads=1
.include ../../benches/inc/loopgain.inc
* printed only if the measurement gave a margin (a test on a missing vector is false)
if lg_pm > -1e9
  let phase_margin_deg = lg_pm
  let crossover_khz = lg_fc / 1e3
  print phase_margin_deg
  print crossover_khz
end
.endc
.end
