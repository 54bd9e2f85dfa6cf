# larch — design review R1 to R9: what covers each, and its status

The faults are those of the design review of the plan (larch design review, table R1 to R9).
Figures are from the schematic, by `signoff run signoff/larch.toml` (the `make test` run of
2026-12-25) unless a line names another run. "Met" means met on the schematic at the corners
named; nothing here is from an extracted layout yet.

| # | failing case | covered by | status now |
|---|---|---|---|
| R1 | headroom at vin = 0.35 V, 1.62 V, ss_cold: M5 and M7 leave saturation | regular pfet_01v8 pair 80/1, well on the tail (ip/larch_core.spice); every VBP device 10/2 at 0.1 uA per square; `gain` bench prints VSD - VDSAT of M1, M5, M7 at both input ends; `loop` bench prints the open-loop gain at out = 1.4 V | met at every corner: at ss_cold, top of the range, M5 keeps 179 mV and M7 169 mV above VDSAT, M1 394 mV at the bottom; gain error <= 0.055%; open-loop gain >= 76.1 dB at every level and corner (project row open_loop_gain) |
| R2 | offset 5.7 to 7 mV with a small pair and a weak mirror | pair W L = 80 um^2, mirror nfet_01v8 9/7 (63 um^2), VGS3 = VGS6 for the systematic part; `offset` bench, 30 fixed-seed samples | met: 3.34 mV (mean - 3 sigma) against 6 mV at tt. The recorded 200-sample make target is not built (pending: offset_200) |
| R3 | gain mismatch with small units, or a fb pole near crossover with large ones | 16 res_xhigh_po units w = 1.41 um, each its own instance, dummies at both ends; MIM Cf across R1; `loop` at every corner with the real units; `offset` prints the gain of each sample | met: phase margin >= 72.9 deg at every corner (ff_cold worst); sigma(gain) 0.15% over the offset row's 30 samples, the worst sample's gain error 0.40% (read from that row's sample logs) |
| R4 | rising-step settling at ss_cold: X collapses to vss, out overshoots | M7 = 17 units (8.5 uA) against the rule I7 - Idiv >= 1.2 Itail (1 + CL/Cc,min); `settle` bench prints min v(X), overshoot and the 90% time | met: settling 4.36 us at ss_cold (worst), min v(X) 0.61 V, overshoot 0.13 mV, 90% at 2.52 us. The kit's cap-low Cc makes the rule's factor 1.19 instead of 1.2. The model row at ss_cold is not built (pending: larch:spec:model_settling) |
| R5 | noise figure false with a silent divider | `[spice] init = ["set enable_noisy_r"]` in signoff/larch.toml; the `noise` bench prints the divider's share and prints no en_nv unless the divider is audible | met: 147.2 nV/rtHz at ss_hot with the divider's share 113 nV (4kT R1 R2/(R1 + R2) predicts it). Without the setting (a scratch run at ss_hot) the divider's share read 0 and the deck printed no figure |
| R6 | startup passes with no start-up circuit; an ungated injector fights the clamps | injector and sense cut by en (ip/larch_bias.spice); `startup` starts from the disabled operating point, en rises at 1 us, reads the current across the reference resistor, prints t_ref_us only within 30% of the hand value at the corner; supply-ramp copy beside it; `disabled` lists the branches | met: t_ref_us <= 0.77 us at every corner (ss_hot worst); supply ramp t_ramp_us <= 8.51 us (ss_cold); disabled 0.53 nA at ff_hot. The window is about the corner's hand value n U_T ln K / R (0.36 to 0.65 uA), not a fixed 0.5 uA: the constant-gm current spans -28% to +33% of 0.5 uA by design. The injector-disconnected case was run on a scratch copy at tt, ss_cold, ff_hot (the reference stayed below 2.3 nA and no t_ref_us was printed); the planted [[fault]] is not built (pending: fault_startup) |
| R7 | no headroom for the nulling bias at ss_cold | Mz and Mzr nfet_01v8_lvt; `loop` prints VDD - VZ and Rz gm6 at each level | met: VDD - VZ >= 0.32 V (ss_cold); Rz gm6 from 1.63 (ss_cold, out 1.4 V) to 2.73 (ff_hot, out 0.2 V), inside 1.5 to 3 (project rows rz_gm6_low, rz_gm6_high) |
| R8 | bench figures that cannot fail or read wrong | shared measurement lines in benches/inc with known-answer decks in tests/cases (`make test`): tau = 1 us gives 6.908 us; loops of 45 and -10 deg read 45.0 and -10.0; slope 4.02 reads 0.500%; garbled inputs print nothing; settle runs 35 us after the edge, final = mean of the last 5 us, drift printed; reltol 1e-4 with a 20 ns step bound; supply at both input ends; loop at 0.2, 0.8, 1.4 V with unwrapped phase | met. The reltol check: settle_us at reltol 1e-5 agreed with 1e-4 within 0.01% at tt and ss_cold (hand runs of the signoff deck, while Cf was 144 fF) |
| R9 | the ADC's own kick-back never benched | `kick` bench: the 5 pF behind a kit transmission gate, pre-charged to 0 V and to VDD, switched onto out at 1.3 V and 0.3 V; project row kick <= 12 us at every corner; `loop` also at 0.5 pF | met: kick recovery <= 4.02 us (ss_cold worst); in the worst case (5 pF at 0 V onto out at 1.3 V) out dips to 0.22 V and X to -0.33 V at tt; margin at 0.5 pF >= 76.4 deg |

Also required of every AC and noise bench: no operating point from ngspice's transient
fallback. The loop, clbw and noise benches start from `.nodeset`s near the running point, and
the sign-off run noted no transient fallback in any bench.
