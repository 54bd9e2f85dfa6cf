# larch

larch is a micropower non-inverting amplifier IP on SKY130 (1.8 V devices), of gain 4 or 8, that
drives a microcontroller's ADC input (a 5 pF sampling capacitor) from a low-level sensor:
1.62 to 1.98 V, -40 to 85 C, output 0.2 to 1.4 V from inputs of 0.05 to 0.35 V (gain 4) or 0.025
to 0.175 V (gain 8), at most 16 uA, settling to 0.1% within 12 us. Its output swings from rail to
rail: the gain holds from 50 mV to vdd - 50 mV, and out comes within 20 mV of either rail when the
input is overdriven. It is a two-stage Miller amplifier whose nulling resistor is a triode MOS
biased from a replica of the second stage's own current density, so that it tracks 1/gm6 over
the corners and up to both rails, with a constant-gm reference that is switched off by an enable
pin. A static pin, g8, moves the divider's tap from 12 to 14 units of 16 and switches out half of
the Miller capacitor, so that the loop's crossover is the same at both gains. Its supply
rejection is held at 1 kHz and 100 kHz with the logic pins driven from the supply itself, and
it wakes from enable to 1 mV within 12 us, for duty-cycled use.

Every row is met at the five corners of the specification, at both gains, with the core drawn
in Magic and extracted back into every row: `larch_core` is the extraction (capacitance only),
`larch_bias` and `larch_fb` stay schematics. The error-and-settling model (`model/`) takes its
parameters from block simulations at each corner and gain and follows the transistors'
settling within 0.03 to 5.0% (rows model_settling and model_settling_g8, at most 15%). The
datasheet is [doc/datasheet.md](doc/datasheet.md); the design is [doc/design.md](doc/design.md).

## Block diagram

```
 vdd ──┬──────────────────────┬──────────────────────────────────────┐
       │                      │                                      │
 en ──►[larch_bias]──vbp────►[larch_core]◄── en (x, vbl held low when off)
        beta multiplier:      M5 tail (5 units) ─┐     M7 load (17 units)
        M1, M3, M4 2 x 2      M1 M2 pfet pair, well on the tail      │
        arrays, R n-diffusion M3 M4 nfet mirror ──X── M6 CS (32) ────┼── out ──┬──► ADC (5 pF)
        start-up (en-gated)   X ─ Mz ─ cz ─ Cc (2 units) ─────────────┤         │
        enable switches          cz ─ Cc (2 units) ─ cz2 ─ xbn/xbp ───┘         │
 inp (10 kOhm source) ──────► M1   (at gain 8 xbn/xbp open, xks ties cz2 to cz)│
                              M2 ◄── fb ◄──────────────[larch_fb]◄─────────────┘
                              Iz = min(M6 replica on X, 1.1 VBP     16 units (res_xhigh_po):
 g8 ────────────────────────►  units): VZ = VGS(M6r) + VGS(Mzr)    fb = tap 12 (gain 4) or
                               drives Mz                            tap 14 (gain 8); Cf at 12
 vss ──────────────────────────────────────────────────────────────────────────────────
```

| cell | file | ports |
|---|---|---|
| `larch` (top, wiring only) | `ip/larch.spice` | `vdd vss en g8 inp out` |
| `larch_bias` | `ip/larch_bias.spice` | `vdd vss en vbp` |
| `larch_core` | `ip/larch_core.spice` | `vdd vss inp inm out vbp g8 en` |
| `larch_fb` | `ip/larch_fb.spice` | `out inm g8 vdd vss` |

`en` is a 1.8 V logic input, high = on. Disabled, every branch is off, M6's gate and the clamps'
gate line vbl are held at vss, and out falls to vss through the divider. `g8` is a 1.8 V static logic input, high = gain 8; it
may be changed while the amplifier runs (datasheet, section 6.3). No logic block exists: both
pins are static and their inverters are transistors in the blocks that use them (larch_bias,
larch_core, larch_fb), so no logic check of the sign-off applies: there is no logic bench,
Icarus reset test, OpenROAD flow or logic fault.

## Results

Two runs of 2026-12-26 over the five corners tt (1.8 V, 27 C), ss_cold and ss_hot (ss, res and
cap high, 1.62 V, -40 and 85 C), ff_cold and ff_hot (ff, res and cap low, 1.98 V, -40 and 85 C),
each row at the gains and spans it names:

- *extracted*: the sign-off run of `make datasheet` (`signoff run signoff/larch.toml -j 8`),
  with larch_core extracted from `build/layout/larch_core.gds` (Magic, capacitance only) and
  larch_bias and larch_fb as schematics. signoff's status column reads 'met on the schematic'
  for these rows because two of the three blocks stay schematics; each run's netlist holds
  larch_core as extracted.
- *schematic*: `make schematic` (`signoff sim signoff/larch.toml BENCHES --schematic`) within
  `make datasheet`, every block a schematic.

The model rows are the model's figures (the command bench `model` in the same runs: its block
simulations, its prediction and the transistors' own step). Worst, its corner and the range are
copied from each run's `spec/values.csv`; a mismatch row's range is its mean less and plus three
sigma.

**Gain 4** (g8 low): the specification's rows and the project's own.

| row | limit | extracted: worst (at) | extracted: range | schematic: worst (at) |
|---|---|---|---|---|
| function_tt: worst \|out - 4 vin\|, from enable, 5 levels | <= 15 mV | 1.27 mV |  | 1.24 mV |
| function: the same at every corner | <= 15 mV | 1.64 mV (ff_hot) | 0.903 to 1.64 | 1.62 mV (ff_hot) |
| gain_error: endpoint fit, offset removed | <= 0.5 % | 0.048 % (ss_cold) | 0.019 to 0.048 | 0.048 % (ss_cold) |
| phase_margin: 5 pF, out 0.2/0.8/1.4 V | >= 55 deg | 93.74 deg (ff_hot) | 93.74 to 104.3 | 94.66 deg (ff_hot) |
| bandwidth: closed-loop -3 dB | >= 200 kHz | 254.2 kHz (ss_hot) | 254.2 to 409.7 | 260.3 kHz (ss_hot) |
| settling: 0.3 to 1.3 V step to 1 mV | <= 12 us | 6.54 us (ss_cold) | 3.82 to 6.54 | 6.38 us (ss_cold) |
| offset: \|mean\| + 3 sigma, 30 mismatch samples, tt | <= 6 mV | 2.37 mV | -2.37 to 2.16 (mean -/+ 3 sigma) | 4.11 mV |
| supply_current: 1.8 V, 27 C, each process | <= 16 uA | 13.42 uA (ff) | 11.82 to 13.42 | 13.42 uA (ff) |
| startup: reference to 90% after en rises | <= 10 us | 1.03 us (ss_hot) | 0.364 to 1.03 | 1.00 us (ss_hot) |
| model_settling: model against transistors, rising step | <= 15 % | 3.27 % (ss_cold) | 0.029 to 3.27 | 3.06 % (ss_cold) |
| noise at 10 kHz (stretch, .noise estimate) | <= 150 nV/rtHz | 142.7 nV/rtHz (ss_hot) | 104.2 to 142.7 | 142.7 nV/rtHz (ss_hot) |
| disabled_current, ff_hot (stretch) | <= 100 nA | 0.603 nA |  | 0.607 nA |
| model_bandwidth (project): the model's closed-loop -3 dB | >= 200 kHz | 250.3 kHz (ss_hot) | 250.3 to 397.8 | 256.4 kHz (ss_hot) |
| kick (project): ADC's 5 pF switched in, recovery to 1 mV | <= 12 us | 4.99 us (ss_hot) | 2.83 to 4.99 | 5.00 us (ss_hot) |
| phase_margin_light (project): 0.5 pF | >= 55 deg | 99.54 deg (ff_hot) | 99.54 to 108.4 | 101.0 deg (ff_hot) |
| rz_gm6_low / rz_gm6_high (project): Rz gm6 | 1.5 to 3 | 1.97 (ff_cold) / 2.32 (ss_hot) | 1.97 to 2.32 | 2.03 (ff_cold) / 2.33 (ss_hot) |
| open_loop_gain (project) | >= 68 dB | 78.35 dB (ff_hot) | 78.35 to 82.42 | 78.46 dB (ff_hot) |
| phase_margin_mismatch (project): every one of 30 samples, tt | >= 55 deg | 97.02 deg (tt) | 97.02 to 100.6 | 98.93 deg (tt) |
| rz_gm6_low_mismatch / _high_mismatch (project): mean -/+ 3 sigma, 30 samples, tt | 1.5 to 3 | 1.55 / 2.94 |  | 1.70 / 2.90 |
| gain_mismatch (project): \|mean\| + 3 sigma, 30 samples, tt | <= 0.5 % | 0.241 % | -0.241 to 0.178 (mean -/+ 3 sigma) | 0.266 % |
| supply_all_corners (project): each corner's own supply and temperature | <= 16 uA | 14.83 uA (ff_hot) | 10.30 to 14.83 | 14.83 uA (ff_hot) |
| settling_fall (project): 1.3 to 0.3 V step to 1 mV | <= 12 us | 6.02 us (ss_cold) | 3.68 to 6.02 | 5.92 us (ss_cold) |

**Gain 8** (g8 high), and the gain change: project rows at the specification's limits.

| row | limit | extracted: worst (at) | extracted: range | schematic: worst (at) |
|---|---|---|---|---|
| function_g8: worst \|out - 8 vin\|, from enable, 5 levels | <= 15 mV | 3.33 mV (ff_hot) | 1.56 to 3.33 | 3.29 mV (ff_hot) |
| gain_error_g8: endpoint fit, offset removed | <= 0.5 % | 0.074 % (ss_cold) | 0.027 to 0.074 | 0.075 % (ss_cold) |
| phase_margin_g8: 5 pF, out 0.2/0.8/1.4 V | >= 55 deg | 87.97 deg (ff_hot) | 87.97 to 97.03 | 88.03 deg (ff_hot) |
| phase_margin_light_g8: 0.5 pF | >= 55 deg | 95.53 deg (ff_hot) | 95.53 to 102.5 | 96.37 deg (ff_hot) |
| rz_gm6_low_g8 / rz_gm6_high_g8: Rz gm6 | 1.5 to 3 | 1.73 (ff_cold) / 2.12 (ss_hot) | 1.73 to 2.12 | 1.76 (ff_cold) / 2.11 (ss_hot) |
| bandwidth_g8: closed-loop -3 dB | >= 200 kHz | 268.8 kHz (ss_hot) | 268.8 to 439.8 | 276.6 kHz (ss_hot) |
| settling_g8: 0.3 to 1.3 V step to 1 mV | <= 12 us | 5.81 us (ss_hot) | 3.34 to 5.81 | 5.70 us (ss_hot) |
| settling_fall at gain 8: 1.3 to 0.3 V | <= 12 us | 5.77 us (ss_hot) | 3.42 to 5.77 | 5.66 us (ss_hot) |
| kick_g8: ADC's 5 pF switched in | <= 12 us | 6.59 us (ss_cold) | 2.77 to 6.59 | 6.47 us (ss_cold) |
| supply_all_corners at gain 8 | <= 16 uA | 14.83 uA (ff_hot) | 10.30 to 14.83 | 14.83 uA (ff_hot) |
| noise_g8 at 10 kHz (stretch) | <= 150 nV/rtHz | 122.6 nV/rtHz (ss_hot) | 90.97 to 122.6 | 122.6 nV/rtHz (ss_hot) |
| startup_g8: from en with g8 high | <= 10 us | 1.03 us (ss_hot) | 0.364 to 1.03 | 1.00 us (ss_hot) |
| disabled_current_g8, ff_hot (stretch) | <= 100 nA | 0.596 nA |  | 0.599 nA |
| gain_mismatch_g8: \|mean\| + 3 sigma, 30 samples, tt | <= 0.5 % | 0.375 % | -0.375 to 0.252 (mean -/+ 3 sigma) | 0.440 % |
| model_settling_g8: model against transistors, rising step | <= 15 % | 5.02 % (ff_cold) | 0.705 to 5.02 | 5.23 % (ff_cold) |
| model_bandwidth_g8: the model's closed-loop -3 dB | >= 200 kHz | 263.9 kHz (ss_hot) | 263.9 to 426.7 | 271.7 kHz (ss_hot) |
| gain_switch: g8 toggled with out settled, both ways | <= 12 us | 5.53 us (ss_hot) | 3.17 to 5.53 | 5.44 us (ss_hot) |
| gain_switch_error: \|out - G vin\| at the new gain | <= 15 mV | 3.21 mV (ff_hot) | 1.37 to 3.21 | 3.15 mV (ff_hot) |
| gain_switch_return: out after a round trip less before | <= 1 mV | 0.005 mV (ff_cold) | 0.001 to 0.005 | 0.004 mV (ff_hot) |
| gain_step: g8 raised with a new input, out 1.4 to 0.2 V and back | <= 12 us | 5.99 us (ss_hot) | 3.63 to 5.99 | 5.82 us (ss_hot) |

**Supply rejection, supply under mismatch, wake-up and the rail-to-rail span** (project rows,
both gains; the span's loop and function rows with their levels at out = 50 mV and vdd - 50 mV).

| row | limit | extracted: worst (at) | extracted: range | schematic: worst (at) |
|---|---|---|---|---|
| psrr_1k: input-referred supply rejection, 1 kHz, least of out 0.2/0.8/1.4 V, gain 4 | >= 90 dB | 94.16 dB (ss_hot) | 94.16 to 101.2 | 94.29 dB (ss_hot) |
| psrr_1k at gain 8 | >= 90 dB | 92.53 dB (ss_hot) | 92.53 to 102.3 | 92.61 dB (ss_hot) |
| psrr_100k: the same at 100 kHz, gain 4 | >= 55 dB | 55.67 dB (ss_cold) | 55.67 to 60.79 | 56.05 dB (ss_cold) |
| psrr_100k at gain 8 | >= 55 dB | 57.91 dB (ss_cold) | 57.91 to 62.30 | 58.78 dB (ss_cold) |
| supply_mismatch: ff_hot, mean + 3 sigma of 30 samples, gain 4 | <= 16 uA | 15.67 uA | 14.21 to 15.67 (mean -/+ 3 sigma) | 15.56 uA |
| supply_mismatch at gain 8 | <= 16 uA | 15.67 uA | 14.21 to 15.67 (mean -/+ 3 sigma) | 15.56 uA |
| wakeup: en rising to out within 1 mV, out 0.2/0.8/1.4 V, gain 4 | <= 12 us | 7.02 us (ss_hot) | 4.38 to 7.02 | 7.57 us (ss_hot) |
| wakeup at gain 8 | <= 12 us | 6.61 us (ss_hot) | 3.55 to 6.61 | 6.79 us (ss_hot) |
| span_gain_error: endpoint fit, out 50 mV to vdd - 50 mV, gain 4 | <= 0.5 % | 0.077 % (ss_hot) | 0.066 to 0.077 | 0.079 % (ss_hot) |
| span_gain_error at gain 8 | <= 0.5 % | 0.200 % (ff_hot) | 0.111 to 0.200 | 0.200 % (ff_hot) |
| span_gain_error_25mv (stretch): out 25 mV to vdd - 25 mV, gain 4 | <= 0.5 % | 0.193 % (ss_hot) | 0.107 to 0.193 | 0.192 % (ss_hot) |
| span_gain_error_25mv (stretch) at gain 8 | <= 0.5 % | 0.432 % (ff_hot) | 0.186 to 0.432 | 0.428 % (ff_hot) |
| span_phase_margin: 5 pF, out 50 mV/0.8 V/vdd - 50 mV, gain 4 | >= 55 deg | 89.77 deg (ff_cold) | 89.77 to 96.50 | 90.39 deg (ff_cold) |
| span_phase_margin at gain 8 | >= 55 deg | 88.24 deg (ff_hot) | 88.24 to 92.64 | 88.24 deg (ff_cold) |
| span_phase_margin_light: 0.5 pF, gain 4 | >= 55 deg | 92.84 deg (ff_hot) | 92.84 to 98.47 | 93.32 deg (ff_hot) |
| span_phase_margin_light at gain 8 | >= 55 deg | 92.51 deg (tt) | 92.51 to 94.61 | 92.89 deg (tt) |
| span_rz_gm6_low / _high: Rz gm6 at the span's ends, gain 4 | 1.5 to 3 | 2.02 (ff_cold) / 2.42 (ss_hot) | 2.02 to 2.42 | 2.03 (ff_cold) / 2.42 (ss_hot) |
| span_rz_gm6_low / _high at gain 8 | 1.5 to 3 | 1.77 (ff_cold) / 2.24 (ss_hot) | 1.77 to 2.24 | 1.76 (ff_cold) / 2.22 (ss_hot) |
| span_function: worst \|out - G vin\| from enable, first levels at 50 mV and vdd - 50 mV, gain 4 | <= 15 mV | 2.34 mV (ff_hot) | 1.16 to 2.34 | 2.32 mV (ff_hot) |
| span_function at gain 8 | <= 15 mV | 5.58 mV (ff_hot) | 2.00 to 5.58 | 5.51 mV (ff_hot) |
| swing_low: out with the input overdriven low, gain 4 | <= 20 mV | 6.02 mV (ff_hot) | 1.54 to 6.02 | 5.89 mV (ff_hot) |
| swing_low at gain 8 | <= 20 mV | 6.41 mV (ff_hot) | 1.58 to 6.41 | 6.26 mV (ff_hot) |
| swing_high: vdd less out, input overdriven high, gain 4 | <= 20 mV | 3.87 mV (ff_hot) | 2.36 to 3.87 | 3.87 mV (ff_hot) |
| swing_high at gain 8 | <= 20 mV | 3.94 mV (ff_hot) | 2.36 to 3.94 | 3.94 mV (ff_hot) |

The thinnest margins: psrr_100k, 55.67 dB at ss_cold, gain 4, against 55 (vbp's lag behind vdd
at 100 kHz; design, sections 11 and 13), and R_z g_m6 under mismatch, 1.546 and 2.943 against
1.5 and 3 (the replica's added spread; design, section 13). The extraction reads the mismatch rows
differently from the schematic (rz_gm6_low_mismatch 1.546 against 1.704, offset 2.37 against
4.11 mV): each drawn unit is its own device there, where the schematic's `m` copies share one
draw, and the extraction's device order is another, so the fixed seeds fall on other devices.

The sign-off's verdict on `signoff/larch.toml` is SIGNOFF PASS (`make datasheet`'s sign-off run,
2026-12-26): 51 of 51 rows met on the extracted core, and the four planted faults caught: the
start-up injector opened (startup fails); the reference's M2 with four units where eight are
meant, under two entries, failing bandwidth (transistors, 199.3 kHz at ss_cold: caught by 0.4%,
since the reference of design section 1.2 raised the current at ss_cold) and model_bandwidth
(model, 196.1 kHz); and the
divider's tap switch drawn wide again (1/0.5 where 0.42/0.15 is meant), whose gate carries the
supply's ripple into the loop's summing node (psrr_100k fails). The gain-8 fault of the design
before, the transmission gate's gates tied off, went with its devices; the same slip on their
successor xks is caught by no row (design, section 10; design failures, entry 53). What
`signoff/pending` lists lies outside signoff's rows: the capm.10 check that the sign-off's DRC
decks do not run ('tool:'), and two figures missed at corners beyond the lock (below).

**The drawn core** (`signoff run signoff/larch_core.toml`, 2026-12-26, SIGNOFF PASS): DRC 0
errors in the kit's KLayout deck and in Magic's full rules; LVS match (37 devices, 8 ports);
area 6848 um^2 (187.3 x 36.6 um, reported, no limit); wiring capacitance 622.3 fF; the loop's
phase margin on the extracted core 93.7 deg at gain 4 and 88.0 deg at gain 8, both at ff_hot
(project rows phase_margin_core and phase_margin_core_g8, >= 55 deg); the planted layout fault
caught by LVS. vbp's capacitance to nets that do not follow vdd is 5.6 fF (the VBP units
contacted on the middle fifth of their strips and shielded by a vdd plate), since supply
rejection at 100 kHz rests on it. The foundry's capm.10, which neither DRC deck runs, is checked
alone by `make drc-capm`: 0 markers (a 'tool:' row in pending). Floorplan, nets and extraction:
`doc/layout.md`.

![larch_core layout](doc/larch_core_layout.png)

`doc/larch_core_layout.png` is generated by `make layout-png` (`layout/plot_layout.py`) from the
built GDS.

**The divider** (schematic, not drawn): 16 res_xhigh_po units of w = 2.85 um, l = 261.86 um and
two dummies, 13,430 um^2 of resistor body (design, section 5).

**Beyond the lock.** `make crossings` runs startup, loop, clbw, settle, wakeup, span and psrr at
eight crossings of process, passives, supply and temperature (sf and fs among them) on the
extracted core, at both gains and the span's ends: every figure is there (no run voided: the
disabled state's starting point, design failures, entry 34), and 212 of 216 are met; the worst
settling 6.90 us and the least bandwidth 246.1 kHz (ff with res and cap high, 1.62 V, -40 C).
Four are missed, two of them stretch: at fs and at ff with low passives, both at 1.62 V and
85 C, gain 8, psrr_1k reads 76.2 and 85.3 dB against 90 (xbp's off current from out into cz;
design failures, entry 58) and span_gain_error_25mv 0.80 and 0.50% against 0.5%. Both stand in
`signoff/pending`, not fixed. Record in `doc/crossings.md`. `make offset-200` runs the offset bench over 200 fixed-seed
samples at tt on the extracted core, at both gains: offset \|mean\| + 3 sigma 2.95 mV against
6 mV; gain under mismatch 0.243% at gain 4 and 0.393% at gain 8 against 0.5% (gain 8: mean
-0.058%, sigma 0.112%); record in `doc/offset_200.md`. `make
model-records` writes the model's gain error at every input, over the rail-to-rail span beside
the transistors' fit, and settling against step size at both gains, on the extracted core:
`doc/model_records.md`. Over the span the model reads 0.01 to 0.14% of gain higher than the
transistors (gain 8, 25 mV ends, ff_hot: 0.567 against 0.432%): it errs on the cautious side.

![out against G x inp from enable, tt, both gains](doc/function_tt.png)

`doc/function_tt.png` is generated: `make sim` writes it as `build/sim/function.png` with
`scripts/plot_function.py` from the function bench's waveforms at tt, at both gains, on the
extracted core, and the copy is committed. The small spike of out at enable is the reference's
start-up kick.

## Commands

The project needs the machine's sign-off command `signoff` (not part of this repository; read
`signoff help`), ngspice, Magic and KLayout, and the SKY130 kit under `$PDK_ROOT`. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

    make test         # the README's test command: layout, known-answer decks and pytest,
                      # signoff run on each signoff/*.toml, make drc-capm, the pending list
    make layout       # build/layout/larch_core.gds and .mag from layout/larch_core.tcl
    make drc-capm     # the foundry's capm.10 alone on the built GDS (KLayout)
    make layout-png   # doc/larch_core_layout.png from the built GDS
    make sim          # the whole circuit from enable at tt, both gains, core extracted: its figures
                      # and build/sim/function.png (CI runs it too)
    make schematic    # every bench with every block a schematic (README's schematic column)
    make crossings    # eight corners beyond the lock, seven benches, recorded in doc/crossings.md
    make offset-200   # the offset bench over 200 mismatch samples at both gains, recorded in
                      # doc/offset_200.md
    make bench-settle CORNER=ss_cold   # one bench at one corner (any bench of signoff/larch.toml),
                      # gain 4; signoff sim signoff/larch.toml settle --corner C --at g8=1: gain 8
    make model-records # the bench 'model' at five corners and both gains, then doc/model_records.md
    make datasheet    # the sign-off run, make schematic, the datasheet benches at both gains and
                      # the supply sweep, then scripts/datasheet.py: doc/datasheet.md's tables and PNGs
    make char         # the kit's gm/Id sweep behind doc/budget.md

`make test` is the test command that CI (`.ci/run`) calls, after installing the Python packages
of `requirements.txt` into `build/venv` and running `make sim`. The whole of `.ci/run`, from a fresh clone with an empty
HOME, took 406 s on this machine (8 cores) on 2026-12-26, ending SIGNOFF PASS on both configurations
(larch: 51 of 51 rows, faults 4 of 4; larch_core: DRC, LVS, pex, both loop rows, the layout fault),
with `make sim` writing its plot and 88 and 41 pytest cases passing. The sign-off run simulates `disabled`
at ff_hot only, as its row asks. `make crossings`, `make offset-200`, `make model-records` and `make datasheet` are records, not
gates: CI does not run them, and their configurations (`sweeps/larch_crossings.toml`,
`sweeps/larch_datasheet.toml`) lie outside `signoff/` for that reason.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the netlists, one block a file, and the top |
| `layout/` | `larch_core.tcl` (the Magic script that draws the core from the kit's generators), `drc_capm.py` (capm.10 alone), `plot_layout.py` (the layout PNG) |
| `benches/` | one ngspice deck a bench, named as the figures of the sign-off rows; `benches/inc/` the shared measurement lines (settling band, endpoint fit, loop gain, wake-up, the span's fit and swing); `gswitch` and `gstep` the gain change; `psrr` supply rejection; `wakeup`; `span` the rail-to-rail span (the loop and function decks take `span=1` for their levels at the span's ends); `benches/char/` the gm/Id sweep; `benches/model/` the model's block decks; `benches/datasheet/` the datasheet's own decks (integrated noise, overload, swing at 1 mV from the line, enable and disable timing) |
| `model/` | `larch.py` (the model's equations, one function a quantity), `bench.py` (the command bench `model`: its block runs, parameters and figures), `records.py` (`make model-records`), `tests/` (pytest known answers) |
| `tests/` | `cases/`: known-answer decks for the measurement lines (single pole tau = 1 us: 6.91 us; loops of 45 and -10 deg; lines of slope 4.02 and, at gain 8, 7.96; three RC wake-ups; the span's known ends; garbled inputs that must fail); pytest that runs them and tests the record and datasheet scripts; `faults/`: the planted faults, patches applied to a copy by the sign-off |
| `signoff/` | `larch.toml` (cells, the core's layout, benches, simulator settings, project rows at both gains, the start-up, reference and tap-switch faults), `larch.limits.toml` (an equal copy of the locked limits), `larch_core.toml` (the drawn core: DRC, LVS, its loop rows at both gains, the layout fault), `pending` |
| `sweeps/` | `larch_crossings.toml`, the corners beyond the lock, and `larch_datasheet.toml`, the datasheet's own benches (not run by CI) |
| `doc/` | `datasheet.md` (the datasheet; its tables between marker lines and `larch_*.png` generated by `scripts/datasheet.py`), `design.md` (the design section of the datasheet: every derivation, each figure with its run; section 9 the model), `layout.md` (the drawn core), `benches.md` (test conditions and measurement rules), `design_review.rst` (the review table, R1 to R32), `crossings.md`, `offset_200.md` and `model_records.md` (generated records), `budget.md` (budget before sizing), `failures.md` (design failures, cause and fix), the PNGs |
| `scripts/` | the plot of `make sim`; the record scripts of `make crossings` and `make offset-200`; `datasheet.py` (`make datasheet`) |

## Limits of this cut

- Only the core is drawn. larch_bias and larch_fb are schematics, and the top's wire loads
  (vbp, fb, out) stay estimates; the core's extraction is capacitance only (Magic extracts no
  inductance, and wire resistance is not extracted). The top's vbp wire is estimated over a vdd
  n-well (30 fF to vdd): supply rejection at 100 kHz holds only if the macro routes it so
  (design, section 11). The VBP units and the pair are contacted on the middle fifth of their
  strips; their diffusion resistance (about 1 to 2 kOhm a strip, estimated) is not extracted.
- Supply rejection at 100 kHz has 0.7 dB over its row at ss_cold (55.67 dB) on the extraction;
  the K units' drain junctions in the reference are the next lever, for its drawing (design,
  section 13).
- R_z g_m6 under mismatch has 2 to 3% of margin on the extraction (1.546 and 2.943 against 1.5
  and 3): the replica of M6 widens its spread to about 9%, and Mz was centred on the
  extraction's 30 samples. The loop bench reads R_z g_m6 at gain 8 10 to 14% low (vz follows x
  through the replica), and under mismatch at gain 8, a reading no row holds, it reads below 1.5
  (design, sections 12.6 and 13).
- No planted fault guards the gain-8 short xks: tying its gate off moves gain_step and
  settling_fall by under 0.4 us (design failures, entry 53). The reference fault
  bias_k_four_units is caught by the bandwidth row with 0.4% to spare at ss_cold.
- The start-up acts on an event (en rising or the supply ramping). A reference that died with en
  held high would restart only at the next en edge; no run has shown such a death.
- The gain bench's headroom margins (M1, M5, M7) are V_SD less one fixed allowance of
  4 U_T ~ 0.1 V, read from the labelled nets t, x and out; BSIM4's own vdsat is smaller at tt
  and ss_cold (larch design, section 7), so the printed margins are the cautious ones.
- ngspice drops res_xhigh_po's temperature coefficient: the divider's absolute resistance (its
  current and noise) is not temperature-corrected in any figure; its ratio is unaffected.
- The noise row is an estimate from .noise and is 4.9% inside its stretch limit at ss_hot (142.7 nV/rtHz).
- Gain under mismatch at gain 8: 0.375% (extracted) and 0.440% (schematic) against 0.5% over the
  30 fixed-seed samples; the divider's sigma at 14:2 is 0.661 of a unit's; over 200 samples the
  figure is 0.393% (`doc/offset_200.md`).
- The kick bench loads out with 0.5 pF of pin and wire and puts the ADC's 5 pF behind a kit
  transmission gate, switched on at 40 us: the 5 pF is the sampling capacitor itself, so the
  whole charge-sharing step is seen. Every other bench loads out with 5 pF directly.
- Supply current is held at every corner's own supply and temperature (row
  supply_all_corners, 14.83 uA at ff_hot) and at ff_hot under mismatch (row supply_mismatch,
  15.67 uA at mean + 3 sigma of 30 samples): the reference is PTAT, over an n-diffusion R whose
  own coefficient flattens the rise, and its 2 x 2 arrays narrow the spread (design, sections
  1.1 and 1.2). A VBP unit carries 0.92 of the reference's diode array, whose series pair is
  stronger than one unit in the kit's model (design failures, entry 41).
- The rail-to-rail span is held from 50 mV to vdd - 50 mV (gain error), and out reaches within
  20 mV of a rail when overdriven; at 1 mV from the straight line (the datasheet's swing) the
  linear range at gain 8, ff_hot, ends 90 mV below vdd.
- The model's tail-node capacitance C_t is fitted to the first stage's response, not built up
  from devices; no run separates the gate-to-bulk and junction parts. At gain 8, ff_cold, the
  transistors' rising overshoot peaks at 83 mV and the model's at 18 mV; its settling time is
  met (larch design failures, entry 27), the rest of the cause not found.
- The divider's string capacitance (78 fF a unit, 1.25 pF in all) is cancelled by one Cf of
  400 fF at the gain-4 tap, which leads the gain-8 tap too; the phase margin reads 88 to
  104 deg, the lead of Cf, and every step overshoots while fb catches up with out (design,
  sections 3 and 5). Cf is re-derived when the divider is drawn (design review, R28, open).
- The low-power mode (pin lp) is not built; the nulling bias from the replica is what it needs
  (design review, R29; design, section 12.7).
- g8 and en are characterised at the rails of the corner's supply only.
- Antenna and density rules are not run on the core (the sign-off does not run them on a
  block that is not a finished tile), and no LEF view is made.
