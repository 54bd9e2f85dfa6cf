# larch

larch is a micropower, gain-of-four, non-inverting amplifier IP on SKY130 (1.8 V devices) that
drives a microcontroller's ADC input (a 5 pF sampling capacitor) from a low-level sensor:
1.62 to 1.98 V, -40 to 85 C, inputs 0.05 to 0.35 V (output 0.2 to 1.4 V), at most 16 uA, settling
to 0.1% within 12 us. It is a two-stage Miller amplifier whose nulling resistor is a triode MOS
biased from the reference so that it tracks 1/gm6 over the corners, with a constant-gm
reference that is switched off by an enable pin.

This first cut is the whole amplifier as hand-written transistor netlists (schematic level),
met at all five corners of the specification. Not built yet: the error-and-settling model, the
core layout, the planted faults and the datasheet (see `signoff/pending`).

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

Every figure below is from the schematic (hand-written netlists with estimated wire loads; no
layout is extracted yet), simulated by `signoff run signoff/larch.toml` (the `make test` run of
2026-12-25) over the five corners tt (1.8 V, 27 C), ss_cold and ss_hot (ss, res and cap high,
1.62 V, -40 and 85 C), ff_cold and ff_hot (ff, res and cap low, 1.98 V, -40 and 85 C). The
worst, its corner and the range are copied from `build/signoff/larch/spec/table.md`, which that
run writes.

| row | limit | worst | at | range over corners | status |
|---|---|---|---|---|---|
| function_tt: worst \|out - 4 vin\|, from enable, 5 levels | <= 15 mV | 0.55 mV | tt | | met (schematic) |
| function: the same at every corner | <= 15 mV | 0.82 mV | ff_hot | 0.36 to 0.82 | met (schematic) |
| gain_error: endpoint fit, offset removed | <= 0.5 % | 0.055 % | ss_cold | 0.045 to 0.055 | met (schematic) |
| phase_margin: 5 pF, out 0.2/0.8/1.4 V | >= 55 deg | 72.9 deg | ff_cold | 72.9 to 75.0 | met (schematic) |
| bandwidth: closed-loop -3 dB | >= 200 kHz | 262 kHz | ss_cold | 262 to 483 | met (schematic) |
| settling: 0.3 to 1.3 V step to 1 mV | <= 12 us | 4.36 us | ss_cold | 2.41 to 4.36 | met (schematic) |
| offset: \|mean\| + 3 sigma, 30 mismatch samples | <= 6 mV | 3.34 mV | tt | -3.34 to 2.68 (mean -/+ 3 sigma) | met (schematic) |
| supply_current: 1.8 V, 27 C, each process | <= 16 uA | 14.3 uA | ff | 11.4 to 14.3 | met (schematic) |
| startup: reference to 90% after en rises | <= 10 us | 0.77 us | ss_hot | 0.26 to 0.77 | met (schematic) |
| model_settling: model against transistors | <= 15 % | | | | not built (pending) |
| noise at 10 kHz (stretch) | <= 150 nV/rtHz | 147 nV/rtHz | ss_hot | 112 to 147 | met (schematic, .noise estimate) |
| disabled_current, ff_hot (stretch) | <= 100 nA | 0.53 nA | ff_hot | | met (schematic) |
| kick (project): ADC's 5 pF switched in, recovery to 1 mV | <= 12 us | 4.02 us | ss_cold | 2.52 to 4.02 | met (schematic) |
| phase_margin_light (project): 0.5 pF | >= 55 deg | 76.4 deg | ff_cold | 76.4 to 77.6 | met (schematic) |
| rz_gm6_low / rz_gm6_high (project): Rz gm6 | 1.5 to 3 | 1.63 / 2.73 | ss_cold / ff_hot | 1.63 to 2.73 | met (schematic) |
| open_loop_gain (project) | >= 68 dB | 76.1 dB | ff_hot | 76.1 to 81.8 | met (schematic) |

The sign-off's verdict on this cut is SIGNOFF OPEN: every binding row but model_settling is met,
and that row stands in `signoff/pending`. It is not signed off.

![out against 4 x inp from enable, tt](doc/function_tt.png)

`doc/function_tt.png` is generated: `make sim` writes it as `build/sim/function.png` with
`scripts/plot_function.py` from the function bench's waveform at tt (schematic), and the copy is
committed. Its small spike of out at enable is the reference's start-up kick (vbp undershoots by
up to 0.16 V for about 0.2 us, and out peaks at 0.54 V); out is within 2 mV of 4 x inp
3 us after en rises (read from the same waveform).

## Commands

The project needs the machine's sign-off command `signoff` (not part of this repository; read
`signoff help`), ngspice and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

    make sim     # the whole circuit from enable at tt: its figures and build/sim/function.png
    make test    # known-answer decks and pytest, signoff run on each signoff/*.toml, the pending list

`make test` is the test command that CI (`.ci/run`) calls, after installing the Python packages
of `requirements.txt` into `build/venv`. The whole of `.ci/run`, from a fresh clone with an empty
HOME, took 74 s on this machine (8 cores; signoff's spec check 55 s of it) on 2026-12-25.
The sign-off run simulates `disabled` at ff_hot only, as its row asks; `make bench-disabled
CORNER=tt` gives 0.085 nA at tt (schematic). Single benches at one corner: `make bench-settle
CORNER=ss_cold` (any of function gain loop clbw settle offset supply startup noise disabled kick);
`make char` re-runs the kit's gm/Id sweep behind `doc/budget.md`.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the netlists, one block a file, and the top |
| `benches/` | one ngspice deck a bench, named as the figures of the sign-off rows; `benches/inc/` the shared measurement lines (settling band, endpoint fit, loop gain); `benches/char/` the gm/Id sweep |
| `tests/` | `cases/`: known-answer decks for the measurement lines (single pole tau = 1 us: 6.91 us; loops of 45 and -10 deg; a line of slope 4.02; garbled inputs that must fail); pytest that runs them |
| `signoff/` | `larch.toml` (cells, benches, simulator settings, project rows), `larch.limits.toml` (an equal copy of the locked limits), `pending` |
| `doc/` | `design.md` (the design section of the datasheet: every derivation, each figure with its run), `benches.md` (test conditions and measurement rules), `design_review.rst` (the review table, R1 to R18, with severity, cover and status), `budget.md` (budget before sizing), `failures.md` (design failures, cause and fix), `function_tt.png` |
| `scripts/` | the plot of `make sim` |

## Limits of this cut

- Schematic only: estimated wire loads stand in for layout; no figure is from an extracted netlist.
- The start-up acts on an event (en rising or the supply ramping). A reference that died with en
  held high would restart only at the next en edge; no run has shown such a death.
- The gain bench's headroom margins (M1, M5, M7) are V_SD less one fixed allowance of
  4 U_T ~ 0.1 V, read from the labelled nets t, x and out; BSIM4's own vdsat is smaller at tt
  and ss_cold (larch design, section 7), so the printed margins are the cautious ones.
- ngspice drops res_xhigh_po's temperature coefficient: the divider's absolute resistance (its
  current and noise) is not temperature-corrected in any figure; its ratio is unaffected.
- The noise row is an estimate from .noise and is 2% inside its stretch limit at ss_hot.
- The kick bench loads out with 0.5 pF of pin and wire and puts the ADC's 5 pF behind a kit
  transmission gate, switched on at 40 us: the 5 pF is the sampling capacitor itself, so the
  whole charge-sharing step is seen. Every other bench loads out with 5 pF directly.
