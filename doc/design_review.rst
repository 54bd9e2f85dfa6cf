larch — design review table
============================

Every finding of the larch design review (R1 to R9 on the plan; R10 to R13 in "Review of the
first cut"; R14 to R18 in "Review of the plan for layout and model"), with its fix, the test or
run that covers it and its status now. Each figure says whether it is from the schematic or
from the extracted core (larch_core extracted, capacitance only; larch_bias and larch_fb
schematics) or from the model (model/larch.py, parameters from the bench ``model``).

Runs named in the table:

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
     - met at every corner on the extracted core (extracted run): gain error <= 0.054%,
       open-loop gain >= 75.9 dB. Margins at ss_cold, from labelled nets with a 0.1 V
       allowance: M5 131 mV and M7 120 mV at the top, M1 331 mV at the bottom (gain ss_cold
       run, schematic)
   * - R2
     - offset row, tt, 30 samples: \|mean\| + 3 sigma 5.7 to 7 mV with a small pair and a
       weak mirror
     - critical
     - pair W L = 80 um^2; mirror nfet_01v8 9/7 (63 um^2); V_GS3 = V_GS6 for the systematic part
     - offset row, 30 fixed-seed samples; a recorded 200-sample make target
     - met: 3.07 mV against 6 mV at tt on the extracted core (extracted run), 3.34 mV on the
       schematic (schematic run). The 200-sample record (``make offset-200``) is committed with
       its generator; see the records
   * - R3
     - gain mismatch with minimum units, or a fb pole near crossover with large ones
     - critical
     - 16 res_xhigh_po units w = 1.41 um, each its own instance, dummies at both ends; MIM Cf
       across R1, a third of full cancellation
     - loop bench at every corner with the real units; the offset bench prints each sample's
       gain
     - met: phase margin >= 72.7 deg (ff_cold, extracted run); the gain's spread over 200
       samples is in the 200-sample record
   * - R4
     - rising-step settling at ss_cold: X collapses to vss, out overshoots
     - critical
     - M7 = 17 units (8.5 uA) for I7 - Idiv >= 1.2 Itail (1 + CL/Cc,min); the factor is 1.19
       at the kit's cap-low Cc
     - settle bench prints min v(X), overshoot and the 90% time; model row at ss_cold
     - met on the extracted core: settling <= 4.72 us (ss_cold, extracted run); 5.29 us at
       the worst crossing (ff with res and cap high, 1.62 V, -40 C; records). The model row at
       ss_cold: 4.81 us against the transistors' 4.72 us in the same run, 2.0% (model run)
   * - R5
     - noise figure false with a silent divider, 3% over at ss_hot
     - major
     - ``[spice] init = ["set enable_noisy_r"]``; the bench prints no figure unless the
       divider is audible; flicker held by the pair's and mirror's areas
     - noise bench at every corner, with the divider's share printed
     - met (stretch): 146.9 nV/rtHz at ss_hot on the extracted core (extracted run), the
       divider's share 113 nV (sign-off run of the first cut); without the setting the share
       read 0 and no figure was printed (a scratch run at ss_hot)
   * - R6
     - startup row passes with no start-up circuit; disabled_current fails at ff_hot
     - critical
     - start from the disabled operating point, en rising at 1 us; read the current across
       the reference's resistor; print only within 30% of the hand value; injector and sense
       cut by en
     - startup bench at every corner with a supply-ramp copy; disabled bench listing each
       branch; a planted start-up fault
     - met: t_ref <= 0.82 us (ss_hot), disabled 0.53 nA at ff_hot (extracted run); supply
       ramp <= 8.83 us at the crossings (records). The planted fault
       (tests/faults/startup_injector_open.patch: the injector's drain on a net of its own) is
       caught by the startup row (extracted run, faults item)
   * - R7
     - no headroom for the nulling bias at ss_cold
     - critical
     - Mz and Mzr nfet_01v8_lvt; Rz gm6 aimed at 2.2 by hand
     - loop bench prints VDD - VZ and Rz gm6 at every corner (project rows rz_gm6_low,
       rz_gm6_high)
     - met: Rz gm6 1.59 (ss_cold) to 2.67 (ff_hot) on the extracted core (extracted run);
       VDD - VZ >= 0.29 V at the crossings (fs, 1.62 V, -40 C; records)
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
     - met on the extracted core: kick <= 4.12 us (ss_cold); margin at 0.5 pF >= 76.0 deg
       (ff_cold) (extracted run)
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
       pending row capm_10 ('tool:') stays: the sign-off's decks do not run the rule
   * - R15
     - Rz gm6 leaves 1.5 to 3 on the extraction or under mismatch: fingers change Mz's width
       bin
     - major
     - Mz and Mzr drawn at their schematic widths (one finger of 12.9 um; Mzr units of 2 um),
       so no re-centring for the bins; mismatch rows for phase margin and Rz gm6. The first
       mismatch run missed (mean + 3 sigma 3.11): the nulling bias became two units of I_z, Mzr
       and M6r, and Mz 12.9 um (larch design failures, entry 8)
     - loop at ss_cold and ff_hot, extraction against schematic; 30-sample rows at tt
     - met: Rz gm6 on the extraction within 0.3% of the schematic at every corner (1.59 to
       2.67, extracted and schematic runs); 30 samples at tt: phase margin >= 73.3 deg at every
       sample, mean -/+ 3 sigma of Rz gm6 1.70 and 2.75 on the extraction, 1.59 and 2.92 on the
       schematic (extracted and schematic runs)
   * - R16
     - the model-moving fault moves no figure of the model
     - major
     - unit current as a VBP unit's drain current; a project row on a model figure; two named
       faults with one patch
     - the faults item of the sign-off run
     - done: the bench ``model`` takes the unit current from replica VBP units with their drains
       at V(t) and V(out); project row model_bandwidth (model.clbw_khz >= 200 kHz);
       tests/faults/bias_k_four_units.patch (M2 of the reference with four units) under two
       entries: bandwidth fails at 152.3 kHz (transistors) and model_bandwidth at 151.2 kHz
       (model), both at ss_cold (datasheet sign-off run, faults item). Under the slip the
       model still follows the transistors' step: 8.53 against 8.50 us at ss_cold (the bench
       ``model`` on a patched copy)
   * - R17
     - the model's linear settling 8 to 14% off before any slewing
     - major
     - beta(s) from larch_fb's AC run with its fb load; A = T / beta; closed loop
       A / (1 + A beta)
     - model bench at ss_cold; pytest with a beta pole-zero pair
     - done: beta(s) is the divider ladder fitted to V(fb)/V(out) of the loop break (C_u
       18.4 fF, Cf 52.5 fF, Cfb 172 fF at tt), the pair's gates through the tail node, and the
       model's closed-loop bandwidth within 2.3% of the clbw bench at every corner
       (248.1 against 251.7 kHz at ss_cold); model_settling 2.0 (ss_cold) to 6.2% (ff_hot),
       after the first stage's tail node and mirror were fitted to its own response (larch
       design failures, entries 16 to 19) (model run); pytest: beta against its flat value
       and the closed form
   * - R18
     - the layout fault can never be caught: kind models has no LVS
     - major
     - the fault in signoff/larch_core.toml, with build = "make layout" and relative paths
     - the faults item of ``signoff run signoff/larch_core.toml``
     - done: tests/faults/layout_inm_bus_short.patch ends the inm bus one finger short, so a
       finger of M2 floats; DRC stays clean and LVS fails (core run, faults item)

Also required of every AC and noise bench: no operating point from ngspice's transient
fallback. The loop, clbw and noise benches start from ``.nodeset`` values at each output level
on out, fb, vbp, the core's labelled nets and the reference's nodes, so Newton converges without
gmin stepping (larch design failures, entry 12); the extracted run noted no transient fallback
in any bench.
