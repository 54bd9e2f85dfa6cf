# larch

larch is a micropower, gain-of-four, non-inverting amplifier IP on SKY130 (1.8 V devices) that
drives a microcontroller's ADC input (a 5 pF sampling capacitor) from a low-level sensor:
1.62 to 1.98 V, -40 to 85 C, inputs 0.05 to 0.35 V (output 0.2 to 1.4 V), at most 16 uA, settling
to 0.1% within 12 us. It is a two-stage Miller amplifier whose nulling resistor is a triode MOS
biased from the reference so that it tracks 1/gm6 over the corners, with a constant-gm
reference that is switched off by an enable pin.

The whole amplifier is met at the five corners of the specification with its core drawn in
Magic and extracted back into every row: `larch_core` is the extraction (capacitance only),
`larch_bias` and `larch_fb` stay schematics. The error-and-settling model (`model/`) takes its
parameters from block simulations at each corner and follows the transistors' settling within
2.0 to 6.2% (row model_settling, at most 15%). The datasheet is
[doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 vdd ──┬──────────────────────┬──────────────────────────────────────┐
       │                      │                                      │
 en ──►[larch_bias]──vbp────►[larch_core]                            │
        beta multiplier       M5 tail (5 units) ─┐     M7 load (17 units)
        start-up (en-gated)   M1 M2 pfet pair, well on the tail      │
        enable switches       M3 M4 nfet mirror ──X── M6 CS ─────────┼── out ──┬──► ADC (5 pF)
 inp (10 kOhm source) ──────► M1                   X ─ Mz ─ Cc ──────┘         │
                              M2 ◄── fb ◄──────────────[larch_fb]◄─────────────┘
                              VZ = VGS(M6r) + VGS(Mzr) drives Mz    12 units out-fb (with Cf),
                                                                    4 units fb-vss (res_xhigh_po)
 vss ──────────────────────────────────────────────────────────────────────────────────
```

| cell | file | ports |
|---|---|---|
| `larch` (top, wiring only) | `ip/larch.spice` | `vdd vss en inp out` |
| `larch_bias` | `ip/larch_bias.spice` | `vdd vss en vbp` |
| `larch_core` | `ip/larch_core.spice` | `vdd vss inp inm out vbp` |
| `larch_fb` | `ip/larch_fb.spice` | `out fb vss` |

`en` is a 1.8 V logic input, high = on. Disabled, every branch is off and out falls to vss
through the divider. No logic block exists (enable is a static pin and its inverter is
transistors in `larch_bias`), so no logic check of the sign-off applies: there is no logic
bench, Icarus reset test, OpenROAD flow or logic fault.

## Results

Two runs of 2026-12-25 over the five corners tt (1.8 V, 27 C), ss_cold and ss_hot (ss, res and
cap high, 1.62 V, -40 and 85 C), ff_cold and ff_hot (ff, res and cap low, 1.98 V, -40 and 85 C):

- *extracted*: `signoff run signoff/larch.toml -j 6`, with larch_core extracted from
  `build/layout/larch_core.gds` (Magic, capacitance only) and larch_bias and larch_fb as
  schematics. signoff's status column reads 'met on the schematic' for these rows because two of
  the three blocks stay schematics; each run's netlist holds larch_core as extracted.
- *schematic*: `make schematic` (`signoff sim signoff/larch.toml BENCHES --schematic`), every block
  a schematic.
- *model*: `signoff sim signoff/larch.toml model --samples 0`, the command bench `model` with the
  extracted core: the model's figures (from its block simulations) beside the transistors' own
  step in the same run.

Worst, its corner and the range are copied from each run's `spec/table.md` and `values.csv`.

| row | limit | extracted: worst (at) | extracted: range | schematic: worst (at) | status |
|---|---|---|---|---|---|
| function_tt: worst \|out - 4 vin\|, from enable, 5 levels | <= 15 mV | 0.64 mV (tt) | | 0.55 mV (tt) | met |
| function: the same at every corner | <= 15 mV | 0.88 mV (ff_hot) | 0.43 to 0.88 | 0.82 mV (ff_hot) | met |
| gain_error: endpoint fit, offset removed | <= 0.5 % | 0.054 % (ss_cold) | 0.042 to 0.054 | 0.055 % (ss_cold) | met |
| phase_margin: 5 pF, out 0.2/0.8/1.4 V | >= 55 deg | 72.7 deg (ff_cold) | 72.7 to 74.8 | 72.8 deg (ff_cold) | met |
| bandwidth: closed-loop -3 dB | >= 200 kHz | 252 kHz (ss_cold) | 252 to 464 | 261 kHz (ss_cold) | met |
| settling: 0.3 to 1.3 V step to 1 mV | <= 12 us | 4.72 us (ss_cold) | 2.01 to 4.72 | 4.39 us (ss_cold) | met |
| offset: \|mean\| + 3 sigma, 30 mismatch samples, tt | <= 6 mV | 3.07 mV | -2.91 to 3.07 (mean -/+ 3 sigma) | 3.34 mV | met |
| supply_current: 1.8 V, 27 C, each process | <= 16 uA | 14.9 uA (ff) | 11.8 to 14.9 | 14.9 uA (ff) | met |
| startup: reference to 90% after en rises | <= 10 us | 0.82 us (ss_hot) | 0.28 to 0.82 | 0.79 us (ss_hot) | met |
| model_settling: model against transistors, rising step (model run) | <= 15 % | 6.24 % (ff_hot) | 1.96 to 6.24 | 15.9 % (ff_hot), missed | met on the extracted core |
| noise at 10 kHz (stretch, .noise estimate) | <= 150 nV/rtHz | 146.9 nV/rtHz (ss_hot) | 111.3 to 146.9 | 147.2 nV/rtHz (ss_hot) | met |
| disabled_current, ff_hot (stretch) | <= 100 nA | 0.53 nA | | 0.54 nA | met |
| model_bandwidth (project): the model's closed-loop -3 dB (model run) | >= 200 kHz | 248.1 kHz (ss_cold) | 248.1 to 454.2 | 257.8 kHz (ss_cold) | met |
| kick (project): ADC's 5 pF switched in, recovery to 1 mV | <= 12 us | 4.12 us (ss_cold) | 2.66 to 4.12 | 4.04 us (ss_cold) | met |
| phase_margin_light (project): 0.5 pF | >= 55 deg | 76.0 deg (ff_cold) | 76.0 to 77.2 | 76.3 deg (ff_cold) | met |
| rz_gm6_low / rz_gm6_high (project): Rz gm6 | 1.5 to 3 | 1.59 (ss_cold) / 2.67 (ff_hot) | 1.59 to 2.67 | 1.59 / 2.67 | met |
| open_loop_gain (project) | >= 68 dB | 75.9 dB (ff_hot) | 75.9 to 81.7 | 76.1 dB (ff_hot) | met |
| phase_margin_mismatch (project): every one of 30 samples, tt | >= 55 deg | 73.3 deg | 73.3 to 75.1 | 73.6 deg | met |
| rz_gm6_low_mismatch / _high_mismatch (project): mean -/+ 3 sigma, 30 samples, tt | 1.5 to 3 | 1.70 / 2.75 | | 1.59 / 2.92 | met |

The extraction's own capacitance (x carries 47 fF of wiring; cz about 150 fF beside Cc) lowers
the crossover by about 4%: bandwidth 4% lower and settling 7% longer at ss_cold than on the
schematic. Mismatch reads smaller on the extraction: each drawn unit of M6, Miz, M5 and M7 is
its own device there, where the schematic's `m` copies share one draw (the likely cause; no run
separated it from the rest).

The model's times in the model run, rising step: 3.27 us against the transistors' 3.18 us at tt,
4.81 against 4.72 (ss_cold), 3.48 against 3.37 (ss_hot), 2.75 against 2.65 (ff_cold) and 2.14
against 2.01 us (ff_hot); the falling step within 7% at every corner too. Its closed-loop
bandwidth is within 2.3% of the clbw bench at every corner. It took four attempts (larch design
failures, entries 16 to 19). Records of gain error at every input and settling against step
size, from the model: `doc/model_records.md` (generated).

The sign-off's verdict on `signoff/larch.toml` is SIGNOFF PASS (`make datasheet`'s sign-off run,
`signoff run signoff/larch.toml -j 7`, 2026-12-25): every row is met on the extracted core and
the three planted faults are caught: the start-up injector opened (startup fails), and the
reference's M2 with four units where eight are meant, under two entries, failing bandwidth
(152.3 kHz, transistors) and model_bandwidth (151.2 kHz, model) at ss_cold. What
`signoff/pending` still lists lies outside signoff's rows: the later work that the
specification names (a second gain setting, a rail-to-rail output) and the capm.10 check that
the sign-off's DRC decks do not run ('tool:').

**The drawn core** (`signoff run signoff/larch_core.toml -j 2`, 2026-12-25, SIGNOFF PASS):
DRC 0 errors in the kit's KLayout deck and in Magic's full rules; LVS match (17 devices, 6
ports); area 7277 um^2 (162.2 x 44.9 um, reported, no limit); wiring capacitance 553 fF; the
loop's phase margin on the extracted core 72.7 deg at ff_cold (72.7 to 74.8 over the five
corners, project row >= 55 deg); the planted layout fault caught by LVS. The foundry's capm.10,
which neither DRC deck runs, is checked alone by `make drc-capm`: 0 markers (a 'tool:' row in
pending). Floorplan, nets and extraction: `doc/layout.md`.

![larch_core layout](doc/larch_core_layout.png)

`doc/larch_core_layout.png` is generated by `make layout-png` (`layout/plot_layout.py`) from the
built GDS.

**Beyond the lock.** `make crossings` runs startup, loop, clbw and settle at eight crossings of
process, passives, supply and temperature (sf and fs among them) on the extracted core: every
row met, the worst settling 5.29 us (ff with res and cap high, 1.62 V, -40 C); record in
`doc/crossings.md`. `make offset-200` runs the offset bench over 200 fixed-seed samples at tt on the extracted
core: |mean| + 3 sigma 2.98 mV (mean 0.05 mV, sigma 0.98 mV, worst sample 3.31 mV) against 6 mV;
record in `doc/offset_200.md`.

![out against 4 x inp from enable, tt](doc/function_tt.png)

`doc/function_tt.png` is generated: `make sim` writes it as `build/sim/function.png` with
`scripts/plot_function.py` from the function bench's waveform at tt (the schematic run of the
first cut), and the copy is committed. Its small spike of out at enable is the reference's
start-up kick (vbp undershoots by up to 0.16 V for about 0.2 us, and out peaks at 0.54 V); out is
within 2 mV of 4 x inp 3 us after en rises (read from the same waveform).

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
    make sim          # the whole circuit from enable at tt: its figures and build/sim/function.png
    make schematic    # every bench with every block a schematic (README's schematic column)
    make crossings    # eight corners beyond the lock, recorded in doc/crossings.md
    make offset-200   # the offset bench over 200 mismatch samples, recorded in doc/offset_200.md
    make bench-settle CORNER=ss_cold   # one bench at one corner (any bench of signoff/larch.toml)
    make model-records # the bench 'model' at five corners, then doc/model_records.md
    make datasheet    # the sign-off run, make schematic, the datasheet benches and the supply
                      # sweep, then scripts/datasheet.py: doc/datasheet.md's tables and PNGs
    make char         # the kit's gm/Id sweep behind doc/budget.md

`make test` is the test command that CI (`.ci/run`) calls, after installing the Python packages
of `requirements.txt` into `build/venv`. The whole of `.ci/run`, from a fresh clone with an empty
HOME, took 141 s on this machine (8 cores) on 2026-12-25, ending SIGNOFF PASS on both configurations. The sign-off run simulates `disabled`
at ff_hot only, as its row asks. `make crossings`, `make offset-200`, `make model-records` and `make datasheet` are records, not
gates: CI does not run them, and their configurations (`sweeps/larch_crossings.toml`,
`sweeps/larch_datasheet.toml`) lie outside `signoff/` for that reason.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the netlists, one block a file, and the top |
| `layout/` | `larch_core.tcl` (the Magic script that draws the core from the kit's generators), `drc_capm.py` (capm.10 alone), `plot_layout.py` (the layout PNG) |
| `benches/` | one ngspice deck a bench, named as the figures of the sign-off rows; `benches/inc/` the shared measurement lines (settling band, endpoint fit, loop gain); `benches/char/` the gm/Id sweep; `benches/model/` the model's block decks; `benches/datasheet/` the datasheet's own decks (supply rejection, integrated noise, overload, swing, enable and disable timing) |
| `model/` | `larch.py` (the model's equations, one function a quantity), `bench.py` (the command bench `model`: its block runs, parameters and figures), `records.py` (`make model-records`), `tests/` (pytest known answers) |
| `tests/` | `cases/`: known-answer decks for the measurement lines (single pole tau = 1 us: 6.91 us; loops of 45 and -10 deg; a line of slope 4.02; garbled inputs that must fail); pytest that runs them and tests the record scripts; `faults/`: the planted faults, patches applied to a copy by the sign-off |
| `signoff/` | `larch.toml` (cells, the core's layout, benches, simulator settings, project rows, the start-up and reference faults), `larch.limits.toml` (an equal copy of the locked limits), `larch_core.toml` (the drawn core: DRC, LVS, its loop row, the layout fault), `pending` |
| `sweeps/` | `larch_crossings.toml`, the corners beyond the lock, and `larch_datasheet.toml`, the datasheet's own benches (not run by CI) |
| `doc/` | `datasheet.md` (the datasheet; its tables between marker lines and `larch_*.png` generated by `scripts/datasheet.py`), `design.md` (the design section of the datasheet: every derivation, each figure with its run; section 9 the model), `layout.md` (the drawn core), `benches.md` (test conditions and measurement rules), `design_review.rst` (the review table, R1 to R18), `crossings.md`, `offset_200.md` and `model_records.md` (generated records), `budget.md` (budget before sizing), `failures.md` (design failures, cause and fix), the PNGs |
| `scripts/` | the plot of `make sim`; the record scripts of `make crossings` and `make offset-200`; `datasheet.py` (`make datasheet`) |

## Limits of this cut

- Only the core is drawn. larch_bias and larch_fb are schematics, and the top's wire loads
  (vbp, fb, out) stay estimates; the core's extraction is capacitance only (Magic extracts no
  inductance, and wire resistance is not extracted).
- The start-up acts on an event (en rising or the supply ramping). A reference that died with en
  held high would restart only at the next en edge; no run has shown such a death.
- The gain bench's headroom margins (M1, M5, M7) are V_SD less one fixed allowance of
  4 U_T ~ 0.1 V, read from the labelled nets t, x and out; BSIM4's own vdsat is smaller at tt
  and ss_cold (larch design, section 7), so the printed margins are the cautious ones.
- ngspice drops res_xhigh_po's temperature coefficient: the divider's absolute resistance (its
  current and noise) is not temperature-corrected in any figure; its ratio is unaffected.
- The noise row is an estimate from .noise and is 2% inside its stretch limit at ss_hot.
- Gain under mismatch is not a row: over the 200 offset samples on the extracted core the gain
  error's mean plus 3 sigma is 0.486% and its worst sample 0.40%, close to the 0.5% that the
  nominal row holds (`doc/offset_200.md`).
- The kick bench loads out with 0.5 pF of pin and wire and puts the ADC's 5 pF behind a kit
  transmission gate, switched on at 40 us: the 5 pF is the sampling capacitor itself, so the
  whole charge-sharing step is seen. Every other bench loads out with 5 pF directly.
- Supply current is met where the specification's row sets it (1.8 V, 27 C, each process) but
  reaches 16.9 to 17.5 uA at ff with low passives and 85 C over the whole supply range: the
  reference is PTAT, so every branch grows with temperature (datasheet, section 4.3).
- The model's tail-node capacitance C_t (0.66 to 0.77 pF) is fitted to the first stage's
  response, not built up from devices; no run separates the gate-to-bulk and junction parts.
  At ff_hot both overshoots sit near the 1 mV band's edge (0.9 mV transistors), where a small
  change of either moves the settling time by a quarter (larch design failures, entry 18); on
  the all-schematic run the row misses there (15.9%; larch design failures, entry 24).
- Antenna and density rules are not run on the core (the sign-off does not run them on a
  block that is not a finished tile), and no LEF view is made.
