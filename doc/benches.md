# larch — test conditions

The conditions and measurement rules behind every figure of the larch datasheet. Each bench
is a plain ngspice deck in `benches/`, run by `signoff` at the corners of the larch
specification; `make bench-NAME CORNER=C` runs one. The sign-off simulates the core's
extraction (larch_core drawn) with larch_bias and larch_fb as schematics.

## Common conditions

| item | condition |
|---|---|
| supply | `{vdd}` of the corner: 1.8 V (tt), 1.62 V (ss), 1.98 V (ff) |
| enable | from the disabled state, en rising at 2 us with a 100 ns edge (startup: at 1 us, 50 ns; wakeup: at 1 us, 100 ns) |
| gain | `.param g8=0` (gain 4) in every deck, the pin driven by `vg8 g8 0 {g8 * vdd}` from the corner's supply; a row with `at = {g8 = 1}` runs the deck at gain 8. Levels are written as output levels over `gain` (`.param gain={4 + 4 * g8}`; `.csparam gn={gain}` for the control section), so each bench's outputs are the same at both gains and its inputs halve at gain 8 |
| input | the sensor through its 10 kOhm source resistance, 100 ns edges |
| load | the ADC's 5 pF sampling capacitor on out (kick: 0.5 pF of pin and wire, the 5 pF behind a kit transmission gate) |
| span | `.param span=0` in the loop and function decks; a row with `at = {span = 1, g8 = [0, 1]}` moves their levels to the span's ends (loop: out 50 mV, 0.8 V and vdd - 50 mV, vdd the corner's own; function: its first two levels at 50 mV and vdd - 50 mV), while the locked rows keep the default; the figures' names follow the levels (`pm_outlo_deg`, `rz_gm6_outhi`, ...), the worst-case figures keep theirs |
| transient start | the disabled operating point, no `uic`; `.option itl1=400` lets it converge without gmin stepping (larch design failures, entry 9) |
| AC and noise start | `.nodeset`s at each output level (alterparam of the level, then reset) on out, fb, inp, vbp, the core's labelled nets t, x, cz, cz2, vz and the reference's n1 and nr, released once found: Newton converges directly, no gmin stepping, no transient fallback (larch design failures, entry 12) |
| tolerance | `reltol=1e-4` from the sign-off configuration; the settling runs bound the step to 20 ns |
| probes | node voltages of labelled nets only (out, fb, vbp; t, x, cz, cz2, vz in the core; nr, n1, ns in the reference): no bench reads a device of the core by name |

## Benches

Levels are output levels; the input is out / 4 at gain 4 and out / 8 at gain 8.

| bench | stimulus | figure (row) | printed beside |
|---|---|---|---|
| function | out through 0.2, 1.4, 0.5, 1.1, 0.8 V, 25 us each (40 us for the first); with span = 1 the first two at 50 mV and vdd - 50 mV | max_err_mv: worst \|out - G vin\| over the last 2 us of each level (function_tt, function, function_g8; span_function at span = 1) | each level's error; `function_wave.txt` for the plot |
| span | from enable at out 0.8 V, then out at 25 mV, 50 mV, 0.2 V, 1.4 V, vdd - 50 mV and vdd - 25 mV, then the input overdriven to (vdd + 0.2 V) / G and -0.2 V / G, 25 us each (40 us for the first); vdd the corner's own | span_gain_error_pct: endpoint fit from out 50 mV to vdd - 50 mV (span_gain_error); span_gain_error_25mv_pct: the same from 25 mV (span_gain_error_25mv, stretch); swing_low_mv, swing_high_mv: \|out\| and \|vdd - out\| with the input overdriven (swing_low, swing_high); all at both gains | out at the 50 mV ends, out overdriven, vdd; both fits' slope, intercept and INL |
| gain | out through 0.2, 0.5, 0.8, 1.1, 1.4 V, settled points | gain_error_pct: endpoint fit, offset removed, \|slope/G - 1\| (gain_error, gain_error_g8) | slope, intercept, INL, the signed gain_dev_pct; headroom margins of M1, M5, M7 at both input ends (design, section 7); the VBP units' V_SG |
| loop | Tian's two-injection break between out and the divider; out at 0.2, 0.8, 1.4 V; 5 pF and 0.5 pF; with span = 1, out at 50 mV, 0.8 V and vdd - 50 mV | phase_margin_deg, phase_margin_light_deg, rz_gm6_min/max, aol_min_db (phase_margin and project rows, at both gains; span_phase_margin, span_phase_margin_light, span_rz_gm6_low, span_rz_gm6_high at span = 1) | crossover, loop gain at 1 Hz, V_DD - V_Z per level |
| clbw | AC from the source to out at out = 0.2, 0.8, 1.4 V | bw_khz: first fall 3 dB below the 1 Hz gain (bandwidth, bandwidth_g8) | peaking, gain at 1 Hz |
| settle | out 0.3 to 1.3 V at 40 us, 35 us after the edge; then, in a second run, 1.3 to 0.3 V | settle_us, rising (settling, settling_g8); settle_fall_us, falling (settling_fall, both gains) | min v(X) and overshoot on the rise, max v(X) and undershoot on the fall, time to 90% |
| offset | out 0.2 V then 1.4 V; one mismatch sample a run, 30 in the row | vos_mv: intercept / slope (offset); gain_dev_pct: 100 (slope/G - 1), signed, its mean and sigma over the samples (gain_mismatch, gain_mismatch_g8) | slope, gain error of the sample |
| supply | out 0.2 V then 1.4 V, mean over the last 5 us of each | idd_ua: the larger (supply_current at 1.8 V and 27 C; supply_all_corners at each corner's own supply and temperature, both gains; supply_mismatch at ff_hot, one mismatch sample a run, mean + 3 sigma over 30, both gains) | both means |
| startup | copy 1: en rises at 1 us; copy 2: supply ramps 0 to vdd in 10 us with en (and, at gain 8, g8) tied to it; out 0.8 V | t_ref_us: en's 50% to the last crossing of 90% of the final reference current (startup, startup_g8) | t_ramp_us, final currents, hand value, a VBP unit's current |
| noise | .noise from the source to out, 1 to 100 kHz, 10 points a decade, at out 0.8 V | en_nv at 10 kHz, the source's own noise removed (noise, noise_g8, stretch) | gain, source and divider shares |
| disabled | en held low, mean over 20 to 40 us of a transient | idd_na (disabled_current, disabled_current_g8, stretch) | vdd - vbp, n1, V(R), vdd - ns, out |
| model | command bench (model/bench.py), the gain from SIGNOFF_G8: benches/model/blocks.sp (Tian's break at out 0.2, 0.3, 0.8, 1.3, 1.4 V, replica VBP units), large.sp (kit replicas of M1 and M6 swept, M1 and M3 .noise), step.sp (out 0.3 to 1.3 V at 40 us and back at 80 us, as the settle bench), span.sp (Tian's break at out 25, 50, 100 mV, 0.2, 0.8, 1.4 V, vdd - 100, 50, 25 mV: T_0 and beta_0 at 1 Hz), span_tran.sp (the span bench's stimulus and span.inc) | settle_err_pct: 100 \|model - transistors\| / transistors on the rising step's settle time (model_settling, model_settling_g8); clbw_khz: the model's least -3 dB over out 0.2, 0.8, 1.4 V (project rows model_bandwidth, model_bandwidth_g8) | both settle times on both edges, the transistors' 20% to 80% slew on each; the model's noise at 10 kHz, offset sigma and largest gain error; the model's span fits (12.5) beside the transistors' (model_span_gain_error_pct, tran_span_gain_error_pct, and the same at 25 mV), a record and no row; model_params.json in the run folder |
| kick | the 5 pF pre-charged to 0 V or VDD, switched onto out at 1.3 V and 0.3 V at 40 us | kick_us: worst recovery to 1 mV of four cases (project rows kick, kick_g8) | each case's time, out's excursion, X's lowest point |
| gswitch | inp held at 0.15 V (out 0.6 V at gain 4, 1.2 V at gain 8); g8 toggled at 40 us with a 10 ns edge, both ways, and in two more runs toggled back at 80 us | gswitch_us: worst of the four edges' times to 1 mV of the new level, each by settle.inc in its own run (gain_switch); gswitch_err_mv: worst \|out - G vin\| at the new gain (gain_switch_error); gswitch_return_mv: out after the round trip against out before it (gain_switch_return) | each edge's time, the lowest and highest v(X) after the first edge |
| gstep | g8 raised at 40 us together with the input's edge: out 1.4 V at gain 4 to 0.2 V at gain 8, and 0.2 V to 1.4 V; 60 us after the edge, since a bleed of the switched-out Cc units would leave a slow tail | gstep_us: the worse case's time to 1 mV of the new level (gain_step) | each case's time and error against 8 vin, the lowest v(X) |
| wakeup | three copies of the amplifier side by side on one supply and one en, inputs held from t = 0 at out 0.2, 0.8 and 1.4 V; en rises at 1 us with a 100 ns edge from the disabled operating point; 36 us run, 20 ns step | wakeup_us: en's 50% point to the last entry into 1 mV of the final value (the mean of the last 5 us, drifting under 0.1 mV over them; settle.inc with its edge at t = 0), the worst of the three copies (wakeup, both gains) | each copy's time (wake_lo_us, wake_mid_us, wake_hi_us), en's 50% point (wake_edge_us) |
| psrr | AC on vdd, then on the source, at out 0.2, 0.8, 1.4 V; en, and g8 when high, driven from the vdd node itself, so they carry the ripple as an MCU's pins on the same supply would | psrr_1k_db and psrr_100k_db: input-referred (gain from the input over gain from vdd), the least of the three levels (psrr_1k, psrr_100k, both gains) | each level's figures and out / vdd; at out 0.8 V the 100 kHz ripple of vdd - vbp, t, x, cz and fb against vdd's; psrr_out*.txt for the datasheet's curve |

Figures that a bench cannot measure are not printed, so the row fails: a case without a
figure leaves its name undefined and the worst-case lines after it fail; the startup bench
prints t_ref_us only when the final reference current and a VBP unit's current are within 30%
of the hand value n U_T ln K / R at the corner, and steady; the wakeup bench prints wakeup_us
only when en rises from low to high through its 50% point, every copy's final value is steady
and its last entry into the band falls after that point (`benches/inc/wakeup.inc`); the noise
bench prints en_nv only when the divider's share exceeds 40 nV (under half its hand value at
every corner), i.e. only with `set enable_noisy_r` read before the deck.

## Datasheet benches (benches/datasheet)

Run by `make datasheet` through `sweeps/larch_datasheet.toml` at the five corners and at both
gains (`--at g8=0,1`: g8 low, gain 4, and g8 high, gain 8), with the common conditions above;
they hold no row and gate nothing. Each has `.param g8=0`, drives the pin with
`vg8 g8 0 {g8 * vdd}`, sets its levels as output levels over `gain` (`.param gain={4 + 4 * g8}`,
and `.csparam gn={gain}` where the control section needs it), and prints `gn`, the gain it ran
at, which `scripts/datasheet.py` checks against the run's g8. At gain 4 every level, and so
every figure, is the one the bench had before the gain pin. A case that cannot be measured
prints -1 or no figure, and `scripts/datasheet.py` then refuses the figure. The sign-off's own
benches write the other curves, in the sign-off run of `make datasheet`, with no printed figure
changed: clbw writes `clbw_out*.txt` (gain and phase), loop `loop_out*.txt` (|T| and its phase),
kick each case's out (`kick_*.txt`), and the bench model the transistors' step on both edges
(`step_out.txt`) with its settling times and 20% to 80% slew rates (tran_settle_us,
tran_settle_fall_us, tran_slew_rise_v_us, tran_slew_fall_v_us). Their gain-8 copies are those of
the rows at g8 = 1 (folders named `CORNER_g8_1`), the bench model's among them through the rows
model_settling_g8 and model_bandwidth_g8; the script takes the model's gain-8 figures only where
its parameters' divider ratio beta_0 reads 1/8 within 2%, and otherwise writes them absent, with
the ratio it read.

Levels below are output levels; the input is out / G (G = 4 or 8).

| bench | stimulus | figures | written for the plots |
|---|---|---|---|
| noise_band | .noise, 1 Hz to 100 MHz, 20 points a decade, out 0.8 V | out_noise_uv and amp_out_uv (source removed): ngspice's totals at out; amp_in_uv = amp_out_uv / G; only with the divider's noise audible (above 40 nV at 10 kHz: hand 97 nV at gain 4, 74 nV at gain 8) | noise_band.txt |
| overload | out 0.8 V, then the input at 2.4 V / G (out to vdd) or 0 V (out to vss) for 20 us, back to out 0.8 V | recover_hi_us, recover_lo_us: last entry into 1 mV after the return | overload_*.txt |
| swing | input ramp 0 to 2.0 V / G over 2 ms (1 mV/us at out) | swing_lo_v, swing_hi_v: out where it leaves 1 mV about the line through the points at out 0.2 and 1.4 V (inputs 0.2 / G and 1.4 / G); out at 0 V in and at 2.0 V / G in | - |
| enable | two copies, out 0.2 V and 1.4 V, each on its own supply; en rises at 2 us | t_valid_us: en's 50% to the last entry into 1 mV, the later copy; supply peaks | enable_wave.txt |
| disable | copy 1: en falls at 40 us from out 1.3 V; copy 2: en low, input at 0.8 V / G, out held at 0.9 V through 1 kOhm | t_off_us (out to 10 mV), idd_off_na, r_out_off_mohm | disable_wave.txt |
| supply_vt | the supply bench (`benches/supply.sp`) at each supply and temperature (`--at`), gain 4 | idd_ua | - |

## Measurement includes

Shared by the benches and by the known-answer decks of `tests/cases/`, so a measurement bug
fails a test before it reaches a figure (larch design review, R8).

**fit.inc.** The line through the first and the last of the points (fit_x, fit_y), against
the nominal gain fit_g (4 or 8, from the deck's gn):
slope = (y_n - y_1) / (x_n - x_1), intercept = y_1 - slope x_1;
gain_dev_pct = 100 (slope / fit_g - 1), signed, and gain_error_pct = |gain_dev_pct|;
vos_mv = 1000 intercept / slope, from out = slope (vin + vos);
fit_inl_mv the largest |y - line| at the output. Unequal lengths, fewer than two points, both
ends at one input, or a slope under 0.1 print no figure; a missing vector (fit_g among them)
stops ngspice.

**span.inc.** Seven settled points in input order (out at 25 mV, 50 mV, three inner levels,
vdd - 50 mV, vdd - 25 mV), each the mean of the last 2 us of its level; its drift is that mean
less the mean of the 2 us before, and nine drifts are read (the seven, then the two overdriven
levels). Any drift of 0.1 mV or more prints no figure. span_gain_error_pct is fit.inc's
gain_error_pct over the second to the sixth point, span_gain_error_25mv_pct over all seven;
swing_low_mv = 1000 \|out\| with the input overdriven low, swing_high_mv = 1000 \|vdd - out\|
with it overdriven high, vdd read from the supply node. Other than seven points, seven inputs
and nine drifts print no figure; a missing vector stops ngspice.

**settle.inc.** Final value: the mean of the last 5 us of a run lasting 30 us or more after the
edge. Drift: twice the difference between the means of the last 2.5 us and the 2.5 us before;
0.1 mV or more prints no figure. settle_us: from the edge to the last entry into +-1 mV of the
final value, which must come before the final 5 us window, with the signal inside the band from
there to the end.

**loopgain.inc.** Two AC runs with the probe at the break: voltage injected (Tv = -v(lg_a) /
v(lg_b)), then current injected (Ti = -(1 + i(vlg)) / i(vlg)); T = (Tv Ti - 1) / (Tv + Ti + 2)
(Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", IEEE Circuits
and Devices Magazine, 2001), which includes the loading of both sides. Crossover: the last fall
of |T| through 0 dB; phase unwrapped from 1 Hz, so -190 deg stays -190. No crossover, or a loop
that is not negative feedback at 1 Hz, leaves the margin undefined.

**Rz gm6 in the loop bench.** From node voltages, so that an extracted core with x and cz
labelled reads the same. All four units have their top plates on cz; at gain 4 the switched
pair's bottom plates (cz2) reach out through the transmission gate xbn/xbp (0.2 to 8 kOhm, larch
design, section 11.3), so the KCL below reads all four units as one Cc and R_z is Mz's alone; at
gain 8 cz2 hangs from cz through xks and the KCL reads the two units on out. With the nulling
bias from the replica of section 12, vz follows x, and the gain-8 reading comes out 10 to 14%
below gain 4's where the device-level R_z g_m6 is the same (larch design, section 12.6). KCL at out in each injection run k, with o = v(out), x = v(x),
z = v(cz) and i_p the probe's current into out (run 1: i(vlg); run 2: i(vlg) + 1 A):

    g_m6 x + jw Cc (o - z) + jw C_L o + (G + jw C_p) o = i_p

G and C_p drop out of the difference of the two runs, each divided by its o; the difference
gives g_m6 and Cc (two real unknowns), C_L being the bench's 5 pF + 25 fF. Then
R_z = (z - x) / (jw Cc (o - z)), from the current through Cc, read at 100 kHz where Mz's gate
capacitance is negligible. It agreed with the devices' own g_m6 / g_ds(Mz) within 1% at tt,
ss_cold and ff_hot on the schematic (a run of the first cut with device probes).

## Known-answer decks (tests/cases)

Each deck runs in plain ngspice with ideal elements and no kit models, through the same include
as the benches, and states what it must print in `* expect:` lines within its first 12 lines:
`* expect: NAME = VALUE +- TOL`, or `* expect: fails` for a missing or garbled input, which must
stop ngspice with an error or print none of the figures that the includes measure. A deck that
fails stays in; a known miss goes in `tests/known_misses.txt` (`deck.sp  reason`) and is
reported as an expected failure. `make cases` runs them with pytest.

| deck | known answer | why |
|---|---|---|
| settle_tau1us | 6.91 us | single pole of 1 us: tau ln(1000) = 6.908 us |
| settle_tau1us_fall | 6.91 us | the same, falling: a one-direction measure fails |
| settle_garbled | no figure | a 5 mV ring at 400 kHz that never decays: its last entry falls inside the final window |
| settle_garbled_short | no figure | run only 20 us after the edge |
| settle_garbled_slow | no figure | tau = 20 us: ~9 mV of drift over the final window |
| settle_garbled_novec | no figure | settle_v never defined |
| pm_45 | 45 deg | gm into C1, a buffer with R_O, C_L and a 1/4 divider: T = gm R_B/(1 + s R_B C1) x k/(1 + s R_P C_L) x beta, k = 0.8, R_P C_L = 1 us; gm = 7.0713 mS puts \|T\| = 1 at that pole |
| pm_m10 | -10 deg | pm_45 with one more buffered 1 us pole: -90 - 2 atan(w_c / 1e6) = -190 deg at w_c = 1.1918e6 rad/s, gm = 14.422 mS; a wrapped phase would read +170 |
| pm_garbled | no figure | gm 1 uS, C1 1 uF: \|T\| is under 0 dB from 1 Hz |
| fit_slope402 | 0.500 %, 3.0 mV, 0.8 mV | out = 4.02 (vin + 3 mV) at 0.05, 0.2, 0.35 V, the middle point 0.8 mV high; a swapped sign reads -3 mV |
| fit_garbled | no figure | all three points at one input level |
| fit_garbled_novec | no figure | fit_x never made |
| fit_slope796 | -0.500 %, -2.0 mV, 0.6 mV | gain 8: out = 7.96 (vin - 2 mV) at 0.025, 0.1, 0.175 V, the middle point 0.6 mV low; gain_dev_pct is signed, so a swapped sign or a gain of 4 reads wrong |
| fit_garbled_nogain | no figure | fit_g never made: no gain error may print |
| span_known | 0.300 %, 0.800 %, 7.3 mV, 3.8 mV | slope 4.012 between the 50 mV ends and 3.968 between the 25 mV ends: a swapped pair of ends reads 0.8 and 0.3; out 7.3 mV overdriven low, 1.7962 V against vdd 1.8 V overdriven high; drifts of +0.09 and -0.09 mV pass |
| span_drift | no figure | the overdriven-high level still moving by -0.1 mV, the last of the nine |
| span_garbled | no figure | five points where seven are read |
| span_garbled_novdd | no figure | sp_vdd never made: ngspice stops at the swing |

**model/larch.py, settling_time.** The bench `model` reads both waveforms, the transistors' and
the model's, with settle.inc's rule in Python: a run of 30 us or more after the edge, the final
value the mean of the last 5 us and drifting under 0.1 mV over it, settle time the last entry
into +-1 mV of it, which must come before that window. scripts/datasheet.py uses the same
function for its other bands.
