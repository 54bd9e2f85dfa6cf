larch — design review table
============================

Every finding of the larch design review (R1 to R9 on the plan; R10 to R13 in "Review of the
first cut"; R14 to R18 in "Review of the plan for layout and model"), with its fix, the test or
run that covers it and its status now. Every figure is from the schematic; none is from an
extracted layout, since none exists yet, and none from the model, which is not built.

Runs named in the table:

- *sign-off run*: ``signoff run signoff/larch.toml``, the ``make test`` run of 2026-12-25,
  schematic, five corners (Cc then one 3.30 pF MIM).
- *Cc runs*: ``signoff sim signoff/larch.toml`` of loop, clbw, settle and kick at the five
  corners after Cc became four units, 2026-12-25, schematic.
- *tt runs*: ``signoff sim signoff/larch.toml BENCH --corner tt``, every bench, 2026-12-25,
  schematic.
- *gain ss_cold run*: ``signoff sim signoff/larch.toml gain --corner ss_cold``, 2026-12-25,
  schematic.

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
     - met at every corner (sign-off run): gain error <= 0.055%, open-loop gain >= 76.1 dB.
       Margins at ss_cold, from labelled nets with a 0.1 V allowance: M5 131 mV and M7 120 mV
       at the top, M1 331 mV at the bottom (gain ss_cold run)
   * - R2
     - offset row, tt, 30 samples: \|mean\| + 3 sigma 5.7 to 7 mV with a small pair and a
       weak mirror
     - critical
     - pair W L = 80 um^2; mirror nfet_01v8 9/7 (63 um^2); V_GS3 = V_GS6 for the systematic part
     - offset row, 30 fixed-seed samples; a recorded 200-sample make target
     - met: 3.34 mV against 6 mV at tt (sign-off run; 3.34 mV again in the tt runs). The
       200-sample target is not built yet and stands in signoff/pending (offset_200)
   * - R3
     - gain mismatch with minimum units, or a fb pole near crossover with large ones
     - critical
     - 16 res_xhigh_po units w = 1.41 um, each its own instance, dummies at both ends; MIM Cf
       across R1, a third of full cancellation
     - loop bench at every corner with the real units; the offset bench prints each sample's
       gain
     - met: phase margin >= 72.8 deg (ff_cold, Cc runs); sigma(gain) 0.15% over the offset
       row's samples, the worst sample's gain error 0.41% (sign-off run, tt runs)
   * - R4
     - rising-step settling at ss_cold: X collapses to vss, out overshoots
     - critical
     - M7 = 17 units (8.5 uA) for I7 - Idiv >= 1.2 Itail (1 + CL/Cc,min); the factor is 1.19
       at the kit's cap-low Cc
     - settle bench prints min v(X), overshoot and the 90% time; model row at ss_cold
     - met on the transistors: settling <= 4.40 us (ss_cold, Cc runs), min v(X) 0.54 V at tt
       (tt runs). The model row is not built (pending: larch:spec:model_settling)
   * - R5
     - noise figure false with a silent divider, 3% over at ss_hot
     - major
     - ``[spice] init = ["set enable_noisy_r"]``; the bench prints no figure unless the
       divider is audible; flicker held by the pair's and mirror's areas
     - noise bench at every corner, with the divider's share printed
     - met: 147 nV/rtHz at ss_hot with the divider's share 113 nV (sign-off run); without the
       setting the share read 0 and no figure was printed (a scratch run at ss_hot)
   * - R6
     - startup row passes with no start-up circuit; disabled_current fails at ff_hot
     - critical
     - start from the disabled operating point, en rising at 1 us; read the current across
       the reference's resistor; print only within 30% of the hand value; injector and sense
       cut by en
     - startup bench at every corner with a supply-ramp copy; disabled bench listing each
       branch; a planted start-up fault
     - met: t_ref <= 0.77 us, supply ramp <= 8.51 us, disabled 0.53 nA at ff_hot (sign-off
       run). The injector-disconnected case printed no figure on a scratch copy (tt, ss_cold,
       ff_hot); the planted fault is not built (pending: fault_startup)
   * - R7
     - no headroom for the nulling bias at ss_cold
     - critical
     - Mz and Mzr nfet_01v8_lvt; Rz gm6 aimed at 2.2 by hand
     - loop bench prints VDD - VZ and Rz gm6 at every corner (project rows rz_gm6_low,
       rz_gm6_high)
     - met: VDD - VZ >= 0.32 V (ss_cold, sign-off run); Rz gm6 1.63 to 2.73 (Cc runs)
   * - R8
     - bench figures that cannot fail or read wrong
     - critical
     - shared measurement includes with known-answer decks; settle run >= 30 us after the
       edge, final value the mean of the last 5 us; reltol 1e-4 with a 20 ns step; unwrapped
       phase; supply at both input ends; loop at three output levels
     - tests/cases through pytest (``make cases``): tau = 1 us gives 6.908 us; loops of 45
       and -10 deg; slope 4.02; garbled inputs print nothing
     - met: 18 tests pass (2026-12-25). settle_us at reltol 1e-5 agreed with 1e-4 within
       0.01% at tt and ss_cold (runs of the signoff deck while Cf was 144 fF)
   * - R9
     - the ADC's own kick-back never benched
     - major
     - kick bench: 5 pF behind a kit transmission gate, pre-charged to 0 V and VDD, switched
       onto out at 1.3 V and 0.3 V; project row kick <= 12 us; loop also at 0.5 pF
     - kick bench at every corner; loop bench's light cases
     - met: kick <= 4.04 us (ss_cold, Cc runs); margin at 0.5 pF >= 76.3 deg (ff_cold, Cc runs)
   * - R10
     - gain bench voids once larch_core is drawn: it read BSIM4's vdsat of xm1, xm5, xm7 by
       name
     - major
     - headroom from node voltages of labelled nets (t, x, out, vbp against vdd) with one
       fixed allowance, V_DSAT = 4 U_T ~ 0.1 V; no bench reads a device of the core by name
     - gain bench at every corner, then on the extracted core
     - done by this change: gain error unchanged (0.0527% at tt, 0.0554% at ss_cold; tt runs,
       gain ss_cold run); no ``@m`` probe of the core left in benches/. The run on the
       extracted core waits for the layout
   * - R11
     - loop, gain, settle, kick and noise read nothing on the extraction: they probe x, cz, vz
       and t inside the core
     - major
     - label x, cz, vz and t on metal in the core's top cell
     - the same benches on the extracted core
     - done by this change in the core's layout (labels in its top cell); no bench has run on
       the extraction yet
   * - R12
     - netlists and decks do not read as the house style: long essays at the head of each file,
       no ruled banner
     - minor
     - one ruled banner a file; derivations in the design section of the datasheet (larch
       design); short reasons beside devices; mostly bare-label comments
     - reading; every bench at tt before and after, figures compared
     - done by this change: every figure of the eleven benches at tt is unchanged but the
       gain bench's headroom margins (R10) (tt runs)
   * - R13
     - review table not where, nor in the form, that the specification asks
     - minor
     - this table, with a severity column; one documents folder, doc/
     - reading
     - done by this change
   * - R14
     - Cc of one 40 x 41 um MIM: the kit's generator draws at most 30 x 30 um, so LVS fails; a
       plate over the device rows breaks capm.10, which the sign-off's DRC decks do not run
     - major
     - Cc as four cap_mim_m3_1 units, w = 20, l = 20.35 um (3.30 pF), in ip/larch_core.spice,
       placed beside the devices; own check of capm.10 alone, with a pending row beginning
       'tool:'
     - the five corners on the schematic; the layout's LVS; the capm.10 check on the built GDS
     - re-run at the five corners on the schematic (Cc runs): phase margin >= 72.8 deg
       (ff_cold), bandwidth >= 260.7 kHz (ss_cold), settling <= 4.40 us (ss_cold), kick <=
       4.04 us (ss_cold), Rz gm6 1.63 to 2.73. The capm.10 check with the layout is pending
       until the layout lands
   * - R15
     - Rz gm6 leaves 1.5 to 3 on the extraction or under mismatch: fingers change Mz's width
       bin
     - major
     - Mz and Mzr drawn at their schematic widths (one finger of 12.6 um, one of 2 um), so no
       re-centring is needed; mismatch rows for phase margin and Rz gm6
     - loop at ss_cold and ff_hot, extraction against schematic; 30-sample rows at tt
     - open until the extracted loop runs
   * - R16
     - the model-moving fault moves no figure of the model
     - major
     - unit current as a VBP unit's drain current; a project row on a model figure; two named
       faults with one patch
     - the faults item of the sign-off run
     - pending: the model is not built yet
   * - R17
     - the model's linear settling 8 to 14% off before any slewing
     - major
     - beta(s) from larch_fb's AC run with its fb load; A = T / beta; closed loop
       A / (1 + A beta)
     - model bench at ss_cold; pytest with a beta pole-zero pair
     - pending: the model is not built yet
   * - R18
     - the layout fault can never be caught: kind models has no LVS
     - major
     - the fault in signoff/larch_core.toml, with build = "make layout" and relative paths
     - the faults item of ``signoff run signoff/larch_core.toml``
     - open until the layout lands

Also required of every AC and noise bench: no operating point from ngspice's transient
fallback. The loop, clbw and noise benches start from ``.nodeset`` values near the running
point; the sign-off run noted no transient fallback in any bench.
