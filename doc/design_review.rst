larch — design review table
============================

Every finding of the larch design review (R1 to R9 on the plan; R10 to R13 in "Review of the
first cut"; R14 to R18 in "Review of the plan for layout and model"; R19 and R20 in "Review of
the drawn core, the model and the datasheet"; R21 to R24 on the plan for the second gain; R25 to
R28 and R32 in "Review of the gain-8 design"; R29 to R31 on the plan for these repairs and the
low-power mode), with
its fix, the test or run that covers it and its status now. Each figure says whether it is from the schematic or
from the extracted core (larch_core extracted, capacitance only; larch_bias and larch_fb
schematics) or from the model (model/larch.py, parameters from the bench ``model``).

Runs named in the table. The first ten are of the gain-4 design before the gain-8 setting; the
statuses give the gain-8 design's figures from the last four wherever it moved them.

- *sign-off run*: ``signoff run signoff/larch.toml``, the ``make test`` run of 2026-12-25,
  schematic, five corners (Cc then one 3.30 pF MIM).
- *Cc runs*: ``signoff sim signoff/larch.toml`` of loop, clbw, settle and kick at the five
  corners after Cc became four units, 2026-12-25, schematic.
- *tt runs*: ``signoff sim signoff/larch.toml BENCH --corner tt``, every bench, 2026-12-25,
  schematic.
- *gain ss_cold run*: ``signoff sim signoff/larch.toml gain --corner ss_cold``, 2026-12-25,
  schematic.
- *extracted run*: ``signoff run signoff/larch.toml -j 6``, 2026-12-25, the drawn core extracted,
  five corners, the 30-sample mismatch rows at tt and the planted start-up fault.
- *schematic run*: ``make schematic``, 2026-12-25, every bench with every block a schematic,
  after the nulling bias became two units.
- *core run*: ``signoff run signoff/larch_core.toml -j 2``, 2026-12-25, SIGNOFF PASS.
- *model run*: ``signoff sim signoff/larch.toml model --samples 0``, 2026-12-25, extracted core,
  five corners; its model and transistor figures side by side.
- *datasheet sign-off run*: ``signoff run signoff/larch.toml -j 7`` within ``make datasheet``,
  2026-12-25, extracted core, SIGNOFF PASS, its faults item 3 of 3 caught.
- *records*: ``make crossings`` and ``make offset-200`` on the extracted core, 2026-12-25
  (generated records in the project's documents: crossings and 200 offset samples).
- *gain-8 sign-off run*: ``signoff run signoff/larch.toml -j 8`` within ``make datasheet``,
  2026-12-25, the gain-8 design with its redrawn core extracted, five corners, both gains,
  SIGNOFF PASS: 39 of 39 rows, faults 4 of 4.
- *gain-8 schematic run*: ``make schematic`` within the same ``make datasheet``, every block a
  schematic.
- *gain-8 core run*: ``signoff run signoff/larch_core.toml``, 2026-12-25, the redrawn core,
  SIGNOFF PASS.
- *gain-8 records*: ``make crossings`` and ``make offset-200`` on the redrawn core, 2026-12-25.
- *span sign-off run*: ``signoff run signoff/larch.toml -j 8`` within ``make datasheet``,
  2026-12-26, the design with the repairs R25 to R27 and the rail-to-rail span (larch design,
  sections 1.2, 11, 12 and 13), larch_core extracted from its redrawn layout, five corners, both
  gains, SIGNOFF PASS: 51 of 51 rows, faults 4 of 4.
- *span schematic run*: ``make schematic`` within the same ``make datasheet``, every block a
  schematic.
- *span core run*: ``signoff run signoff/larch_core.toml``, 2026-12-26, the redrawn core,
  SIGNOFF PASS.
- *span records*: ``make crossings``, ``make offset-200`` and ``make model-records`` on the
  redrawn core, 2026-12-26.

Severity: **critical**, a binding row of the specification fails or passes falsely; **major**,
the design or a check breaks at the next step (extraction, layout, model) or a required showing
is missing; **minor**, form or reading only.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 18 24

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - status
   * - R1
     - vin = 0.35 V, 1.62 V, ss_cold: tail M5 and load M7 leave saturation; gain_error and
       function miss at the top end
     - critical
     - regular pfet_01v8 pair 80/1, weak inversion, n-well on the tail; every VBP device 10/2
       at IC < 1; regular nfet_01v8 mirror
     - gain bench: VSD - VDSAT of M1, M5, M7 at both input ends; loop bench: open-loop gain
       at out = 1.4 V
     - met at every corner on the extracted core at both gains (gain-8 sign-off run): gain
       error <= 0.057% at gain 4 and <= 0.089% at gain 8, open-loop gain >= 76.3 dB. Margins
       at ss_cold, from labelled nets with a 0.1 V allowance: M5 136 mV and M7 120 mV at the
       top, M1 331 mV at the bottom at gain 4 and 306 mV at gain 8's 0.025 V (larch design,
       section 7, schematic)
   * - R2
     - offset row, tt, 30 samples: \|mean\| + 3 sigma 5.7 to 7 mV with a small pair and a
       weak mirror
     - critical
     - pair W L = 80 um^2; mirror nfet_01v8 9/7 (63 um^2); V_GS3 = V_GS6 for the systematic part
     - offset row, 30 fixed-seed samples; a recorded 200-sample make target
     - met: 3.19 mV against 6 mV at tt on the extracted core (gain-8 sign-off run), 3.14 mV on
       the schematic (gain-8 schematic run), with the mirror now 12.7/9.9 (126 um^2). The
       200-sample record (``make offset-200``) is committed with its generator; see the
       records
   * - R3
     - gain mismatch with minimum units, or a fb pole near crossover with large ones
     - critical
     - 16 res_xhigh_po units, each its own instance, dummies at both ends; MIM Cf across R1.
       Now w = 2.85 um units (R21) and Cf = 400 fF at the gain-4 tap, full cancellation there
       (R22)
     - loop bench at every corner with the real units; the offset bench prints each sample's
       gain; rows gain_mismatch and gain_mismatch_g8
     - met: phase margin >= 91.3 deg at gain 4 and >= 86.6 deg at gain 8 (ff_cold, gain-8
       sign-off run); gain under mismatch in R20 and R21
   * - R4
     - rising-step settling at ss_cold: X collapses to vss, out overshoots
     - critical
     - M7 = 17 units (8.5 uA) for I7 - Idiv >= 1.2 Itail (1 + CL/Cc,min); the factor is 1.19
       at the kit's cap-low Cc
     - settle bench prints min v(X), overshoot and the 90% time; model row at ss_cold
     - met on the extracted core: settling <= 6.71 us rising and <= 6.49 us falling at gain 4,
       <= 6.11 and 6.09 us at gain 8 (ss_cold, gain-8 sign-off run). With Cc = 2.0 pF the rule
       asks 10.3 uA of I7 - Idiv against 7.17 uA and is not met (larch design, section 3); X's
       lowest point on the rising step is 0.39 to 0.56 V over the corners and gains
       (schematic), so X does not collapse. model_settling 1.7 to 3.3% at gain 4 and 1.4 to
       4.2% at gain 8 (gain-8 sign-off run)
   * - R5
     - noise figure false with a silent divider, 3% over at ss_hot
     - major
     - ``[spice] init = ["set enable_noisy_r"]``; the bench prints no figure unless the
       divider is audible; flicker held by the pair's and mirror's areas
     - noise bench at every corner, with the divider's share printed
     - met (stretch): 143.2 nV/rtHz at gain 4 and 123.2 at gain 8, ss_hot, on the extracted core
       (gain-8 sign-off run), the divider's share 113.0 and 86.3 nV (larch design, section 8);
       without the setting the share read 0 and no figure was printed (a scratch run at ss_hot
       of the first cut). The supply cut of R19 raised it to 149.6 nV/rtHz until the mirror
       doubled its area (larch design failures, entry 29)
   * - R6
     - startup row passes with no start-up circuit; disabled_current fails at ff_hot
     - critical
     - start from the disabled operating point, en rising at 1 us; read the current across
       the reference's resistor; print only within 30% of the hand value; injector and sense
       cut by en
     - startup bench at every corner with a supply-ramp copy; disabled bench listing each
       branch; a planted start-up fault
     - met: t_ref <= 0.82 us (ss_hot) at both gains, disabled 0.56 nA at ff_hot (gain-8
       sign-off run). The planted fault (tests/faults/startup_injector_open.patch: the
       injector's drain on a net of its own) is caught by the startup row (gain-8 sign-off
       run, faults item)
   * - R7
     - no headroom for the nulling bias at ss_cold
     - critical
     - Mz and Mzr nfet_01v8_lvt; Rz gm6 aimed at 2.2 by hand
     - loop bench prints VDD - VZ and Rz gm6 at every corner (project rows rz_gm6_low,
       rz_gm6_high)
     - met: Rz gm6 1.58 (ss_cold) to 2.71 (ff_hot) at gain 4 and 1.54 to 2.62 at gain 8 on
       the extracted core (gain-8 sign-off run); VDD - VZ 0.33 V at ss_cold (larch design,
       section 4, schematic). Now, with the nulling bias from a replica of M6 (larch design,
       section 12): 1.97 (ff_cold) to 2.32 (ss_hot) at gain 4, 1.73 to 2.12 at gain 8, and 1.77
       to 2.42 at the span's ends (span sign-off run)
   * - R8
     - bench figures that cannot fail or read wrong
     - critical
     - shared measurement includes with known-answer decks; settle run >= 30 us after the
       edge, final value the mean of the last 5 us; reltol 1e-4 with a 20 ns step; unwrapped
       phase; supply at both input ends; loop at three output levels
     - tests/cases through pytest (``make cases``): tau = 1 us gives 6.908 us; loops of 45
       and -10 deg; slope 4.02; garbled inputs print nothing
     - met: the known-answer decks and the record scripts' tests pass (``make cases``,
       2026-12-25). settle_us at reltol 1e-5 agreed with 1e-4 within 0.01% at tt and ss_cold
       (runs of the signoff deck while Cf was 144 fF)
   * - R9
     - the ADC's own kick-back never benched
     - major
     - kick bench: 5 pF behind a kit transmission gate, pre-charged to 0 V and VDD, switched
       onto out at 1.3 V and 0.3 V; project row kick <= 12 us; loop also at 0.5 pF
     - kick bench at every corner; loop bench's light cases
     - met on the extracted core: kick <= 6.95 us at gain 4 and <= 7.35 us at gain 8 (ss_cold);
       margin at 0.5 pF >= 97.5 and 94.6 deg (ff_cold) (gain-8 sign-off run)
   * - R10
     - gain bench voids once larch_core is drawn: it read BSIM4's vdsat of xm1, xm5, xm7 by
       name
     - major
     - headroom from node voltages of labelled nets (t, x, out, vbp against vdd) with one
       fixed allowance, V_DSAT = 4 U_T ~ 0.1 V; no bench reads a device of the core by name
     - gain bench at every corner, then on the extracted core
     - done: gain error unchanged on the schematic (0.0527% at tt, 0.0554% at ss_cold; tt
       runs, gain ss_cold run); no ``@m`` probe of the core left in benches/; on the extracted
       core the gain bench gives its figure at every corner (<= 0.054%, extracted run)
   * - R11
     - loop, gain, settle, kick and noise read nothing on the extraction: they probe x, cz, vz
       and t inside the core
     - major
     - label x, cz, vz and t on metal in the core's top cell
     - the same benches on the extracted core
     - done: x, cz, vz, t (and m, r6) labelled on metal in the core's top cell; the loop,
       gain, settle, kick and noise benches read them on the extraction at every corner
       (extracted run)
   * - R12
     - netlists and decks do not read as the house style: long essays at the head of each file,
       no ruled banner
     - minor
     - one ruled banner a file; derivations in the design section of the datasheet (larch
       design); short reasons beside devices; mostly bare-label comments
     - reading; every bench at tt before and after, figures compared
     - done: every figure of the eleven benches at tt is unchanged but the
       gain bench's headroom margins (R10) (tt runs)
   * - R13
     - review table not where, nor in the form, that the specification asks
     - minor
     - this table, with a severity column; one documents folder, doc/
     - reading
     - done
   * - R14
     - Cc of one 40 x 41 um MIM: the kit's generator draws at most 30 x 30 um, so LVS fails; a
       plate over the device rows breaks capm.10, which the sign-off's DRC decks do not run
     - major
     - Cc as four cap_mim_m3_1 units, w = 20, l = 20.35 um (3.30 pF), in ip/larch_core.spice,
       placed beside the devices; own check of capm.10 alone, with a pending row beginning
       'tool:'
     - the five corners on the schematic; the layout's LVS; the capm.10 check on the built GDS
     - done: re-run at the five corners on the schematic before drawing (Cc runs): phase
       margin >= 72.8 deg (ff_cold), bandwidth >= 260.7 kHz (ss_cold), settling <= 4.40 us
       (ss_cold), kick <= 4.04 us (ss_cold), Rz gm6 1.63 to 2.73. Drawn as 2 x 2 units beside
       the rows; LVS match (core run); ``make drc-capm`` 0 markers on the built GDS, and it
       failed on scratch copies with Cc moved over the rows or met1 touching a MIM edge. The
       pending row capm_10 ('tool:') stays: the sign-off's decks do not run the rule. The
       gain-8 design's Cc is four units of 20 x 12.26 um (2.0 pF, two of them switched),
       drawn in two columns beside the rows: LVS match (25 devices, 8 ports), 0 capm.10
       markers (gain-8 core run)
   * - R15
     - Rz gm6 leaves 1.5 to 3 on the extraction or under mismatch: fingers change Mz's width
       bin
     - major
     - Mz and Mzr drawn at their schematic widths (one finger of 12.9 um; Mzr units of 2 um),
       so no re-centring for the bins; mismatch rows for phase margin and Rz gm6. The first
       mismatch run missed (mean + 3 sigma 3.11): the nulling bias became two units of I_z, Mzr
       and M6r, and Mz 12.9 um (larch design failures, entry 8)
     - loop at ss_cold and ff_hot, extraction against schematic; 30-sample rows at tt
     - met: Rz gm6 on the extraction within 0.4% of the schematic at every corner and gain
       (1.54 to 2.71); 30 samples at tt: phase margin >= 94.3 deg at every sample, mean -/+
       3 sigma of Rz gm6 1.62 and 2.91 on the extraction, 1.58 and 2.96 on the schematic
       (gain-8 sign-off and schematic runs). Mz stays 12.9 um: 12.4 um, tried with the tap
       switch in place, put the schematic's mean + 3 sigma at 3.08 (larch design failures,
       entry 30). Now, with the replica's added spread (sigma 9.2% on the extraction against
       7.3% on the schematic): Mz 12.0 um, mean -/+ 3 sigma 1.546 and 2.943 on the extraction
       (span sign-off run), the thinnest margins of the loop's rows; 12.7 um, centred on the
       schematic, read 1.457 on the extraction (larch design failures, entry 56). The loop
       bench reads R_z g_m6 under mismatch at gain 8 below 1.5 (1.369 extracted on the drawing
       before the wake-up repair), a reading no row holds and the device-level figure does not
       share (larch design, sections 12.6 and 13)
   * - R16
     - the model-moving fault moves no figure of the model
     - major
     - unit current as a VBP unit's drain current; a project row on a model figure; two named
       faults with one patch
     - the faults item of the sign-off run
     - done: the bench ``model`` takes the unit current from replica VBP units with their drains
       at V(t) and V(out); project row model_bandwidth (model.clbw_khz >= 200 kHz);
       tests/faults/bias_k_four_units.patch (M2 of the reference with four units) under two
       entries: bandwidth fails at 180.3 kHz (transistors) and model_bandwidth at 177.1 kHz
       (model), both at ss_cold (gain-8 sign-off run, faults item; 152.3 and 151.2 kHz in the
       datasheet sign-off run of the gain-4 design). Under the slip the model followed the
       transistors' step: 8.53 against 8.50 us at ss_cold (the bench ``model`` on a patched
       copy of the gain-4 design)
   * - R17
     - the model's linear settling 8 to 14% off before any slewing
     - major
     - beta(s) from larch_fb's AC run with its fb load; A = T / beta; closed loop
       A / (1 + A beta)
     - model bench at ss_cold; pytest with a beta pole-zero pair
     - done: beta(s) is the divider ladder fitted to V(inm)/V(out) of the loop break, with the
       tap at node 12 or 14 and Cf at node 12 (C_u 77.5 fF, Cf 404 fF, Cfb 186 fF at tt, gain
       4; 77.8, 404 and 185 fF at gain 8), the pair's gates through the tail node; the
       model's closed-loop bandwidth 231.1 against 236.1 kHz at ss_cold, gain 4, and 243.9
       against 250.3 kHz at gain 8; model_settling 1.7 to 3.3% and model_settling_g8 1.4 to
       4.2% (gain-8 sign-off run), after the first stage's tail node and mirror were fitted to
       its own response (larch design failures, entries 16 to 19); pytest: beta against its
       flat value and the closed form, and the ladder tapped at 14
   * - R18
     - the layout fault can never be caught: kind models has no LVS
     - major
     - the fault in signoff/larch_core.toml, with build = "make layout" and relative paths
     - the faults item of ``signoff run signoff/larch_core.toml``
     - done: tests/faults/layout_inm_bus_short.patch ends the inm bus one finger short, so a
       finger of M2 floats; DRC stays clean and LVS fails (core run and gain-8 core run,
       faults item)
   * - R19
     - supply current 16.9 to 17.5 uA at ff, low passives, 85 C, over the whole supply range,
       against the product's 16 uA
     - major
     - project row supply_all_corners at each corner's own supply and temperature, both gains;
       the unit current cut 10% (R 141 to 157 kOhm, four res_high_po segments of 38.45 um),
       from the reference's equation (larch design, section 1.1)
     - supply bench at the five corners and both gains; the cut's cost from the same benches
       with R at 141 kOhm (larch design, G0)
     - met: 8.35 to 15.67 uA at gain 4 and 8.36 to 15.68 uA at gain 8, ff_hot the greatest
       (gain-8 sign-off run); 15.7 uA at ff_hot, 1.98 V in the supply sweep, under 16 uA at
       every supply and temperature of it (datasheet, section 4.4). Cost, schematic: bandwidth
       -4.9 to -6.3%, settling +2.6 to +5.1%, phase margin -3.2 to +0.5 deg, noise +1.4 to
       +2.5%, start-up no slower (larch design, section 1.1). Now, with the reference of R26:
       10.30 to 14.83 uA, ff_hot at gain 8 the greatest (span sign-off run)
   * - R20
     - gain error under mismatch: mean + 3 sigma 0.486% over 200 samples at gain 4, against
       0.5%
     - major
     - project row gain_mismatch: \|mean\| + 3 sigma of the signed gain error over 30 fixed-seed
       samples at tt at most 0.5%; units of half the sigma (R21)
     - offset bench (its endpoint line through out 0.2 and 1.4 V), 30 samples; the 200-sample
       record at both gains
     - met: 0.29% on the extracted core (gain-8 sign-off run), 0.26% on the schematic (gain-8
       schematic run); over 200 samples 0.272% (gain-8 records)
   * - R21
     - gain 8 under mismatch about 0.77% with the 1.41 um units; wider units add string
       capacitance that takes the phase margin to about 42 deg with the old Cf
     - critical
     - units of w = 2.85 um at 261.86 um (the same 187.5 kOhm, sigma 0.17% a unit); Cf
       re-derived at the tap with them (R22); row gain_mismatch_g8
     - offset bench at gain 8, 30 samples; loop bench at both gains, five corners
     - met: 0.42% on the extracted core (gain-8 sign-off run) and 0.35% on the schematic
       (gain-8 schematic run); 0.49% in a schematic run before the en pull-down of the larch
       design, section 10, whose added devices move the draws of the fixed seeds (larch
       design, G3): the 30-sample figure spreads that much; over 200 samples 0.441% (mean
       -0.090%, sigma 0.117%; gain-8 records); phase margin >= 86.6 deg at gain 8
       (ff_cold, gain-8 sign-off run). Divider area 13,430 um^2 of resistor body against
       3,220 um^2 (larch design, section 5)
   * - R22
     - gain 8 bandwidth about 184 kHz at ss_cold with Cf at full cancellation at each tap
     - major
     - the plan's fix, Cf at each tap at a third of full cancellation, failed here: with the
       wide units it left a slow divider lag in every step (settling 9.4 to 10 us at ss_cold)
       and at gain 8 it over-led (169 kHz). Built instead: one Cf of 400 fF at the gain-4 tap,
       full cancellation there, which leads the gain-8 tap too, and Cc cut from 3.3 to 2.0 pF
       to buy back the bandwidth (larch design, section 5; larch design failures, entry 31)
     - clbw, settle and loop benches at both gains, five corners; the candidates at ss_cold
     - met: bandwidth >= 236.1 kHz at gain 4 and >= 250.3 kHz at gain 8 (ss_cold), settling
       <= 6.71 us, phase margin >= 86.6 deg (gain-8 sign-off run)
   * - R23
     - gain 8, a falling step or the ADC kick after the switched-out Cc units were left
       floating: out off by a slow tail
     - critical
     - a transmission gate ties the open units' top plates (cz2) to out at gain 8; a bench in
       which the units would hold a voltage from gain 4 (gstep: g8 raised with a new input);
       the planted fault tg_gates_tied_off (the gate's gates tied off, schematic and layout)
     - settle (both edges), kick and gstep at gain 8, five corners; the fault
     - met: settling_fall <= 6.09 us, kick_g8 <= 7.35 us, gain_step <= 6.24 us (gain-8 sign-off
       run). Settle and kick alone did not catch the fault, since their units float from
       power-up holding nothing (larch design failures, entry 32); gain_step does: 14.96 us at
       ss_hot, three corners over 12 us (gain-8 sign-off run, faults item). On the extraction
       the tail is cz2's drift onto out; X moves by under 1 mV. Since R25 the switched units'
       top plates sit on cz and their bottom plates (cz2) reach out through xbn/xbp at gain 4;
       at gain 8 xks shorts them at cz. The gate and its fault went with R25. The same slip on
       xks (its gate tied off) moves gain_step and settling_fall by under 0.4 us, so no row
       catches it and no fault stands for it (larch design failures, entry 53); settling_fall
       <= 6.02 us, kick_g8 <= 6.60 us, gain_step <= 5.99 us (span sign-off run)
   * - R24
     - supply still 16.3 to 16.7 uA at ff_hot with a resistor of steeper coefficient alone
     - major
     - the unit current cut (R19), by hand from (1.4) of the larch design, section 1.1, which
       also gives about 16.6 uA for n-diffusion or n-well alone
     - supply and clbw benches at the five corners
     - met: as R19; bandwidth at ss_cold 236.1 kHz at gain 4 (gain-8 sign-off run), against
       the plan's estimate of 227 kHz
   * - R25
     - supply rejection fell with the gain switches: input-referred 46.4 dB at 100 kHz and
       87.8 dB at 1 kHz (ss_cold)
     - major
     - the psrr bench a sign-off bench with rows psrr_1k (>= 90 dB) and psrr_100k (>= 55 dB),
       every corner, both gains, en and g8 driven from the supply itself; the switched Cc pair
       switched at out (xbn/xbp), whose gate ripple lands on a driven node; the open pair shorted
       at cz by a minimum Kelvin switch xks gated from vz; minimum tap switches (larch design,
       section 11); the top's vbp wire over vdd; the redrawn core keeps vbp's capacitance to
       nets that do not follow vdd at 5.6 fF (larch layout document); planted fault
       tap_switch_wide
     - psrr bench at five corners, both gains; the fault
     - met: psrr_100k >= 55.67 dB (ss_cold, gain 4) and psrr_1k >= 92.53 dB (ss_hot, gain 8)
       on the extraction (span sign-off run); the 100 kHz row is the design's thinnest margin,
       0.7 dB. The second path, named before the levers: vbp's lag behind vdd at 100 kHz
       (about 88 fF to nets that do not follow vdd against 4.7 uS) and the copies' ripple, the
       tail's through M2's gate into fb (larch design, section 11.2); joined with R26 and the
       span's nulling bias the row lost 1 dB that no run separated (section 13). Beyond the
       lock (span records) psrr_1k at gain 8, out 1.4 V, misses at fs and at ff with low
       passives, 1.62 V, 85 C (76.2 and 85.3 dB): xbp's off current from out into cz; a
       regular-Vt xbp would open a dead zone at gain 4 (larch design failures, entry 58); open,
       in the pending list
   * - R26
     - supply at ff_hot under mismatch: mean + 3 sigma 17.54 uA over 30 samples
     - major
     - project row supply_mismatch (ff_hot, both gains, 30 samples, mean + 3 sigma <= 16 uA);
       M1, M3 and M4 of the reference as 2 x 2 arrays of the unit (M4 was 80% of the spread),
       R in n-diffusion (+10.0% from 27 to 85 C against +15.9%, corners +-5.5% against +-11%)
       (larch design, section 1.2); M7 and the pair untouched (R31)
     - supply bench, 30 samples at ff_hot, both gains; supply, clbw, settle, kick, loop, noise,
       startup and disabled at five corners
     - met: 15.67 uA on the extraction (span sign-off run), sigma 1.55% (schematic, larch
       design G7); bandwidth at ss_cold rose, the least now 254.2 kHz at ss_hot (span sign-off
       run). A unit carries 0.92 of M4's current, the kit's series pair being 11.7% stronger
       than one unit (larch design failures, entry 41)
   * - R27
     - a crossing's settle and startup runs voided by an ngspice error at the disabled
       operating point
     - major
     - every bench that starts disabled gives that state a starting point (out and fb at vss,
       the pre-charged ADC node in kick); the span bench too (larch design failures, entries 34
       and 54)
     - every bench at the crossing ff, res and cap high, 1.62 V, -40 C, both gains; ``make
       crossings``
     - met: no ngspice error at that crossing in any bench (a run of every bench there, larch
       design failures, entry 34); the crossings record is complete (span records)
   * - R28
     - settling margin halved and a slow tail: Cf cancels the wide string's capacitance at one
       estimate
     - major
     - Cf re-derived from the drawn divider's extraction
     - settle and loop at ss_cold and ff_cold on the drawn divider
     - open: larch_fb is not drawn yet; its drawing comes with the reference's and the divider's
       (the next pieces of work). Settling now 6.54 us at ss_cold (span sign-off run)
   * - R29
     - low power: R_z g_m6 about 1.36 to 1.45 at ss_cold, out 1.4 V, with the nulling bias a
       count of VBP units
     - major
     - the nulling bias from M6's own density, a replica on x (larch design, section 12.4),
       built for the span: R_z g_m6 follows I_6 / I_z through the replica, not through unit
       counts
     - loop bench with lp high, both gains (the low-power mode)
     - open: the lp pin is not built; section 12.7 gives the hand argument that the replica
       tracks a halved unit current
   * - R30
     - the plan's 60 dB at 100 kHz out of reach with gate levers alone
     - major
     - the row at 55 dB; the non-gate path found and named first (the psrr bench prints the
       100 kHz ripple of vdd - vbp, t, x, cz and fb)
     - psrr bench, five corners, both gains; copies with quiet gates (larch design, P2)
     - met: see R25; quiet gates alone 55.7 dB at ss_cold on the schematic before the top's
       vbp wire went over vdd (larch design failures, entry 36)
   * - R31
     - units taken from M7 for R26 move R_z g_m6 out of its window and slow the rising slew
     - major
     - R26 met from the reference's spread and temperature rise, M7 untouched
     - loop at five corners and both gains, 30-sample R_z rows at tt, settle at ss_cold
     - met: M7 keeps 17 units; rising settling 6.54 us at ss_cold (span sign-off run)
   * - R32
     - ``make sim``, the README's first command, stopped with exit 2 on a fresh clone
     - major
     - the plot takes both gains, one run a gain read from the bench's printed gain; the target
       builds the layout it simulates; CI runs ``make sim`` before the test command (larch
       design failures, entry 47)
     - ``make sim`` in CI on a fresh clone
     - met: ``make sim`` exits 0 with ``build/sim/function.png`` at both gains (the fresh-clone
       CI run of this change)

Also required of every AC and noise bench: no operating point from ngspice's transient
fallback. The loop, clbw and noise benches start from ``.nodeset`` values at each output level
on out, fb, vbp, the core's labelled nets and the reference's nodes, so Newton converges without
gmin stepping (larch design failures, entry 12), cz2 among them at gain 8; the extracted run
noted no transient fallback in any bench.
