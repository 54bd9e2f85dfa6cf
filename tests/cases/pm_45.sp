pm_45: known-answer loop with 45 deg of phase margin, through Tian's break
* expect: phase_margin_deg = 45 +- 1
* No kit models: ideal R, C and controlled sources. Run from this folder: ngspice -b pm_45.sp
*
* Loop: a transconductor gm into C1 (an integrator, with RB across C1 for a DC path), a unity
* buffer with output resistance RO, the load CL on the driving side of the break, and the
* divider R1, R2 (beta = 1/4) on the driven side, as in the amplifier's loop bench.
*   T(s) = gm RB / (1 + s RB C1) * k / (1 + s RP CL) * beta
*   k = (R1 + R2) / (RO + R1 + R2) = 40k / 50k = 0.8, RP = RO || (R1 + R2) = 8k,
*   RP CL = 8k * 125p = 1 us: a pole at 1e6 rad/s.
* 45 deg: |T| = 1 at that pole, so gm k beta / C1 = sqrt(2) 1e6 rad/s, gm = 7.0713 mS
* (the pole of RB C1 at 10 rad/s, included, moves the margin by under 0.001 deg).
* Crossover 1.0e6 rad/s = 159 kHz. The divider loads the buffer (k < 1, RP < RO): a voltage
* injection alone would read Tv = 1.25 |T| at low frequency; Tian's T includes the loading.
.param gm = 7.0713m
vin inp 0 dc 0.5
g1 0 n1 inp fb {gm}
c1 n1 0 1n
rb n1 0 100meg
e1 o1 0 n1 0 1
ro o1 lg_a 10k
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
