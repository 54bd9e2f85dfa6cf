pm_garbled: a loop whose gain never reaches 0 dB, which must give no phase margin
* expect: fails
* No kit models: ideal R, C and controlled sources. Run from this folder: ngspice -b pm_garbled.sp
*
* The loop of pm_45 with gm cut to 1 uS: T(0) = gm RB k beta = 1e-6 * 100meg * 0.2 = 20 (26 dB),
* but C1 is 1 uF, so the RB C1 pole sits at 0.01 rad/s, below the sweep's 1 Hz start, where |T| is
* already 0.03: |T| never falls through 0 dB inside the sweep. The measurement must leave the
* margin undefined, so that this deck prints no phase_margin_deg.
.param gm = 1u
vin inp 0 dc 0.5
g1 0 n1 inp fb {gm}
c1 n1 0 1u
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
  print phase_margin_deg
end
.endc
.end
