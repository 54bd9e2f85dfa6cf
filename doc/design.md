# larch — design

The design section of the larch datasheet: how each block's sizes follow from the two-stage
equations and the kit's devices, at gain 4 and at gain 8, over the rail-to-rail span. Sections
1 to 8 and 10 to 12 are at schematic level: none of their figures is from an extracted layout
but those tagged P5 in section 11. Section 13, the three changes of sections 1.2, 11 and 12
together, gives the schematic (J1) and the extraction (J2) side by side. Section 9, the model,
says beside each figure which netlist it ran on. The
extracted figures of the sign-off are in the larch README and the larch datasheet. Equations are
set out as in the Electronic Circuits 2 course notes, sections 7.2 (two-stage op amp), 9.5
(pole splitting) and 9.6 (lead compensation). Limits are the larch specification's.

Every figure names its source in brackets:

| tag | source |
|---|---|
| hand | computed from the equations in this section |
| kit | the kit's gm/Id sweep (`make char`, `benches/char/gmid.sp`, tt, 27 C), a single-device kit run at tt, 27 C, or the kit's model cards |
| OP | operating point of the whole circuit, schematic, tt, 1.8 V, 27 C, out = 0.8 V, gain 4 (an ngspice run of the loop bench's deck with device probes) |
| G1 | `signoff sim signoff/larch.toml clbw settle loop noise startup supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 --schematic`, 2026-12-25, the built design but the en pull-down of section 10, which a later run of function, startup, disabled, loop and settle at the same corners and gains reproduced within 0.05% in every printed figure |
| G0 | the same runs with the reference's R at 141 kOhm (four segments of l = 34.5 um), the design before the supply cut, everything else as built |
| G2 | divider and compensation candidates A to G (table in section 5): settle, clbw and loop at ss_cold, both gains; E and G also at the five corners with kick; schematic, 2026-12-25 |
| G3 | `signoff sim signoff/larch.toml offset --corner tt --samples 30 --at g8=0,1 --schematic` and the same for loop, 2026-12-25, before the en pull-down of section 10: its added devices move the draws of the fixed seeds, and `make schematic` on the built design reads the gain-mismatch rows at 0.26% (gain 4) and 0.35% (gain 8) |
| G4 | `signoff sim signoff/larch.toml gain function disabled --corner tt,ss_cold --at g8=0,1 --schematic`, 2026-12-25, before the en pull-down of section 10; `make schematic` on the built design gives the same times, margins and gain errors within 0.7% (the uV-level round-trip figures aside) |
| G5 | `signoff sim signoff/larch.toml gswitch gstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`, 2026-12-25, before the en pull-down of section 10; `make schematic` on the built design gives the same times, margins and gain errors within 0.7% (the uV-level round-trip figures aside) |
| W | the function bench's waveform at tt (`make sim`), schematic, the first cut |
| G6 | `signoff sim signoff/larch.toml clbw settle kick loop noise startup supply disabled --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 --schematic`, 2026-12-25, the design of section 1.2 (n-diffusion R, 2 x 2 arrays in the reference) |
| B6 | the same command as G6 on the design before section 1.2 (res_high_po R, single-unit M1, M3, M4), 2026-12-25 |
| G7 | `signoff sim signoff/larch.toml offset loop --corner tt --samples 30 --at g8=0,1 --schematic` and `signoff sim signoff/larch.toml supply --corner ff_hot --samples 30 --at g8=0,1 --schematic`, 2026-12-25, the design of section 1.2 |
| B7 | the same commands as G7 on the design before section 1.2, 2026-12-25 (the supply's 30 samples at gain 4 only) |
| T0, T1 | `signoff sim signoff/larch.toml startup --corner tt --at temp=-40,27,85 --schematic`, 2026-12-25: T0 the design before section 1.2, T1 the design of section 1.2 |
| K2 | single-device kit runs at ff_hot (ff, 1.98 V, 85 C, res and cap low; the sign-off's model files): a unit's g_m/I_D at its current, and 60 units of each type, each its own mismatch draw, at one fixed gate voltage; and a series-parallel array against one unit at tt, 27 C |
| O1 | `signoff sim signoff/larch.toml offset --corner tt --samples 200 --at g8=0 --schematic`, 2026-12-25, the design of section 1.2 |
| E1 | `signoff sim signoff/larch.toml wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 --schematic`, 2026-12-25, the design of section 1.2 |
| P0 | `signoff sim signoff/larch.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 --schematic`, 2026-12-25, the design before section 11: Msw (10/0.5) from cz to cz2, the gain-8 transmission gate from cz2 to out, tap switches of 1/0.5 |
| P1 | `signoff sim signoff/larch.toml psrr loop clbw settle kick noise function disabled startup supply gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 --samples 0 --schematic`, the same for `model`, and `signoff sim signoff/larch.toml gswitch gstep` at the same five corners `--schematic`, 2026-12-25, the built design |
| P2 | copies of the psrr deck at out = 0.8 V, run with plain ngspice on the corner's model files, schematic, 2026-12-25: gates of named switches held at a quiet copy of their level (1 GOhm to their driver, 1 F to vss); the gate of M5 or M7 fed from vdd's ripple (1 GOhm to vbp, 1 F to vdd); inm driven by an ideal out/4 in place of the divider's tap; capacitors added at vbp or x; and single-device AC and DC runs of the switches (gate-to-channel capacitance, on-resistance). The design before section 11 unless a line names another |
| P3 | `signoff sim signoff/larch.toml` of psrr, loop (`--samples 0`), gstep or kick, schematic, 2026-12-25, at ss_cold unless a figure names tt: on copies of the project with one change each, named beside each figure (Cx from x to vss, the size of xbp, the top's vbp wire to vss, a capacitor from vbp to vdd, the K units' drain junctions, 50 fF at cz, the tap switches), and on the design before section 11 |
| P4 | `signoff sim signoff/larch.toml loop offset --corner tt --samples 30 --at g8=0,1 --schematic`, 2026-12-25, on the built design, on the design before section 11, on that design with three inert devices appended to the core, and on that design with the built divider |
| P5 | `signoff sim signoff/larch.toml psrr --corner ss_cold --at g8=0`, 2026-12-25, on the extraction of the core as drawn before section 11 (the drawing has Msw, not the switches of section 11), beside the same run with `--schematic` |
| S0 | `signoff sim signoff/larch.toml span loop function --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 2`, 2026-12-25, the design of sections 1 to 10 with the span rows of section 12 |
| S1 | the loop bench as S0, with I_z from a replica of M6 on x alone (two units, 1:1 mirror): M6 of 16, 32 and 64 units, Mz 12.9 and 25.8 um, 2026-12-25 (larch design failures, entry 43) |
| S2 | the loop bench as S0 and at tt with `--samples 30`, with I_z a third from VBP units and two thirds from the replica, 2026-12-25 (entry 44) |
| S3 | the loop bench as S0 with the clamp's gates on vbp, and in a copy with an ideal copy of vbp on them, 2026-12-25 (entry 45) |
| S4 | `signoff sim signoff/larch.toml loop clbw settle kick gswitch gstep function gain noise startup supply disabled span --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 2`, 2026-12-25, the built design of section 12: every row at each of its gains and spans |
| S5 | `signoff sim signoff/larch.toml loop --corner tt --schematic --samples 30 -j 2` and the same for offset, 2026-12-25, the built design of section 12 |
| OP12 | operating points of the loop bench's deck at out = 50 mV, 0.8 V and vdd - 50 mV (and 0.2, 1.4 V) with device probes (g_m6, g_ds of Mz, branch currents), schematic, the corner's own supply, tt unless named, the design of section 4 or the built design of section 12 as named |
| M12 | `signoff sim signoff/larch.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 2`, 2026-12-25, the built design of section 12, both gains, then `python -m model.records` on its folder |

Tags G6 to E1, P0 to P5 and S0 to M12 each ran on the design of sections 1 to 10 with one change
alone: G6 to E1 with section 1.2's reference, P0 to P5 with section 11's switches, S0 to M12 with
section 12's nulling bias; 'the built design' in P1, P4, S4, S5 and M12 means that one change.
Section 13 gives the three together, with the wake-up repair:

| tag | source |
|---|---|
| J1 | `make schematic` (`signoff sim signoff/larch.toml BENCHES --schematic`) within `make datasheet`, 2026-12-26, the design of section 13, every block a schematic: every row at its gains and spans, the 30-sample rows at tt |
| J2 | `signoff run signoff/larch.toml -j 8` within the same `make datasheet`, 2026-12-26, the design of section 13 with larch_core extracted from its redrawn layout (capacitance only), larch_bias and larch_fb schematics: SIGNOFF PASS |
| J0 | `make schematic` on the three changes joined before the wake-up repair (vbl floating while en is low, Mz 12.7 um), 2026-12-25 |

Corners: tt (1.8 V, 27 C); ss_cold and ss_hot (ss, res and cap high, 1.62 V, -40 and 85 C);
ff_cold and ff_hot (ff, res and cap low, 1.98 V, -40 and 85 C).

## 1 Reference

A beta multiplier: NMOS M1 (a 2 x 2 series-parallel array of the unit) and M2 (K = 8 units),
nfet_01v8 10/2 in weak inversion, M2's source on R; PMOS M3:M4 = 1:1, each a 2 x 2 array of the
VBP unit (pfet_01v8 10/2), M4 the diode that sets vbp. In weak inversion the difference of the
two gate-source voltages falls across R:

    V(R) = V_GS1 - V_GS2 = n U_T ln K                                   (1.1)
    I_ref = n U_T ln K / R                                              (1.2)

so the gm of a device at a given inversion level tracks 1/R, free of threshold and mobility
(constant gm).

Given: n = 1.3, U_T = 25.9 mV, ln 8 = 2.08; the unit current at ff_hot that the supply under
mismatch allows (section 1.2).
Then V(R) = 1.3 x 25.9 mV x 2.08 = 70 mV (hand), and R = 135 kOhm at tt, 27 C: eight
n-diffusion segments (res_generic_nd), w = 1 um, l = 143.5 um, 1129 squares of 120 Ohm
with the card's 0.017 um of width gain, 135.5 kOhm (hand, kit model card); a replica reads
135.5 kOhm (G6, startup bench). ngspice ignores the card's tref = 30 C ("unrecognized parameter
(tref)", once a run) and takes its coefficients about 27 C: 0.4% at 27 C, nothing in the slope.
The card's junction diodes print "IKR too small - model effect disabled" at each load, a
high-injection term idle at zero bias. Section 1.2 gives the reasons for the resistor and the
arrays.

- n = 1.3 is an effective factor: with M2's body at vss, deep weak inversion gives
  V(R) = U_T ln K; M1 at an inversion coefficient near 0.2 (0.1 uA per square) adds about 30%
  (hand). M2 runs at 0.013 uA per square.
- K = 8 keeps M2 deep in weak inversion and V(R) large against the NMOS pair's offset: M1 as
  four units and M2 as eight give 0.38 mV between them, 0.5% of the current at ff_hot
  (section 1.2).
- The 2 x 2 arrays keep the unit's length bin and W/L, but the kit's series pair of L = 2 units
  is stronger than one unit at the same gate voltage: at V_SG = 1.0 V, tt, 27 C, the array
  carries 0.360 uA and a unit 0.322 uA (K2). A VBP unit therefore carries r = I_unit / I_ref =
  0.92 of M4's current, 0.909 (ss_hot) to 0.940 (ff_cold) over the corners (G6), not 1:1; every
  branch of the core is a count of the same unit, so their ratios hold, and (1.3) counts the
  reference's two branches as 1/r units each. M1's array lowers K's effect in the same way.
- Read at tt: I_ref = 0.514 uA against a hand value (1.2) of 0.516 uA; a VBP unit on vbp
  carries 0.470 uA (G6, startup bench), 0.448 uA before section 1.2 (B6).
- Temperature: I_ref is PTAT over R, and n-diffusion rises with temperature (tc1 +1.42e-3/K,
  tc2 +0.66e-6/K): about -14% at -40 C and +10% at 85 C (hand, (1.4)); at tt a unit carries
  0.423, 0.470 and 0.511 uA at -40, 27 and 85 C, -10.1% and +8.6% (T1; with res_high_po -19.1%
  and +15.5%, T0). Over the corners a unit carries 0.389 uA at ss_cold, 0.474 at ss_hot, 0.463
  at ff_cold and 0.555 uA at ff_hot (G6); before section 1.2 0.320, 0.461, 0.423 and 0.599 uA
  (B6).

### 1.1 Supply over every corner

The specification's supply row holds the enabled current at 1.8 V and 27 C; the product's
16 uA holds wherever it runs, so a project row (supply_all_corners) holds it at each corner's
own supply and temperature, at both gains (larch design review, R19). Every branch but the
divider is a count of VBP units, so the supply follows (1.2):

    I_DD = N_units I_unit + I_div,   N_units = 2 / r + 5 + 17 + 2                   (1.3)
    I_ref(T) / I_ref(T0) = (T / T0) / (1 + tc1 (T - T0))                           (1.4)

with r = I_unit / I_ref: 1.00 with single-unit reference devices (N_units = 26), 0.92 with the
2 x 2 arrays of section 1.2 (N_units = 26.2).

Given: with R at 141 kOhm, 17.46 uA at ff_hot (1.98 V, 85 C), 0.52 uA of it the divider at
out = 1.4 V with res low (G0); res_high_po tc1 = +0.514e-3/K (kit).
Then (1.4) from 27 to 85 C is 1.193 / 1.030 = +15.9% (hand). A resistor of steeper
coefficient moves only the temperature part: n-diffusion (+1.42e-3/K) gives +10.2% and the
n-well resistor (+1.48e-3/K) +9.8%, about 16.6 uA at ff_hot with either (hand, from (1.3) with
the 27 C current held), still over 16 uA (larch design review, R24). The unit current
therefore comes down by 10%: (17.46 - 0.52) x 0.9 + 0.52 = 15.8 uA at ff_hot (hand). R becomes
157 kOhm: four segments of l = 38.45 um in place of 34.5 um, which scales the body resistance by
1.111 with the heads unchanged (kit model card). Section 1.2 replaces this R with n-diffusion.

Supply current, worst input end, each corner's own supply and temperature (supply bench): the
design of section 1.2 (G6), the cut with R in res_high_po (G1) and before the cut (G0):

| corner | gain 4 (G6) | gain 8 (G6) | gain 4, the cut (G1) | gain 4, before the cut (G0) |
|---|---|---|---|---|
| tt | 12.40 uA | 12.40 uA | 11.73 uA | 13.08 uA |
| ss_cold | 10.21 uA | 10.21 uA | 8.35 uA | 9.32 uA |
| ss_hot | 12.49 uA | 12.49 uA | 12.04 uA | 13.42 uA |
| ff_cold | 12.20 uA | 12.20 uA | 11.10 uA | 12.39 uA |
| ff_hot | 14.64 uA | 14.64 uA | 15.67 uA | 17.46 uA |

What the cut cost, G1 against G0 at the five corners and both gains: closed-loop bandwidth
-4.9 to -6.3% (ss_cold at gain 4: 255.9 to 240.6 kHz), settling +2.6 to +5.1% on both edges
(ss_cold at gain 4: 6.23 to 6.54 us rising), phase margin -3.2 to +0.5 deg, noise at 10 kHz
+1.4 to +2.5% (ss_hot at gain 4: 141.3 to 143.3 nV/rtHz), start-up from en 0.5 to 1.0% faster
(ss_hot: 0.79 to 0.78 us). Every row stays met; the margins of bandwidth and noise are the
ones that shrank (sections 4, 5 and 8).

**Start-up.** The start-up node ns is held at vdd while disabled (Msp, 0.42/0.5) and is lifted
with the supply through Ccc when vdd ramps with en high. With ns high the injector Msi, in
series with the en switch Mss, pulls vbp down; M3 drives M1 and the loop regenerates; n1 rising
turns on the sense Msn, which clears ns and turns the injector off. Once started, ns sits at vss,
held by Msn, and the branch draws leakage only (pA).

| device | size | reason |
|---|---|---|
| Msi injector | nfet_01v8 0.42/10 | long and weak: vbp undershoots its final value by <= 0.16 V (W); l = 4 gave a 167 uA supply peak (larch design failures, entry 2) |
| Mss en switch | nfet_01v8 0.42/0.5 | regular Vt: cuts the injector while disabled |
| Msn sense | nfet_01v8 4/1 | sinks ~0.4 uA at n1 = V_GS1, clears ns (~120 fF) in under 1 us (hand) |
| Ccc | cap_mim_m3_1 7 x 7 um, ~100 fF | 5 x the rest of ns: a supply ramp lifts ns to ~0.8 vdd (hand) |

Start-up from en: t_ref = 0.62 us at tt, 0.36 (ff_cold) to 1.01 us (ss_hot) over the corners,
the same within 0.01 us with g8 high (G6); limit 10 us. Before section 1.2 it was 0.47, 0.27 and
0.78 us (B6): the arrays put six more unit gates on vbp and three on n1, and the n-diffusion's
junction hangs on nr. Wake-up, en rising to out within 1 mV at out 0.2, 0.8 and 1.4 V: 5.48 us
at tt, 3.43 (ff_cold, gain 8) to 7.54 us (ss_hot, gain 4) over the corners and both gains (E1);
limit 12 us (row wakeup).

**Enable.** Mi1/Mi2 (0.42/0.5, minimum width, low leakage) invert en; Me1 (pfet 1/0.5) pulls vbp,
about 4 pF of unit gates, to vdd and Me2 (nfet 0.42/4) holds the NMOS gates at vss while en is low,
long so that n1 falls over about 0.1 us and the n-diffusion R's junctions stay within 40 mV of
zero bias when en falls (larch design failures, entry 57), and Mss cuts
the injector, so every branch and every VBP unit of the core is off. No lvt device lies in a
supply-to-ground path. Disabled current 0.10 nA at tt with g8 low or high, 0.58 nA at ff_hot
(G6; 0.57 nA before section 1.2, B6); stretch limit 100 nA at ff_hot.

### 1.2 Supply under mismatch

The project row supply_mismatch holds the supply at ff_hot (1.98 V, 85 C), worst input end, at
both gains, as mean + 3 sigma over 30 fixed-seed mismatch samples: at most 16 uA (larch design
review, R26). With single-unit reference devices and R in res_high_po it read mean 15.75 uA,
sigma 0.591 uA (3.75%), mean + 3 sigma 17.52 uA, largest sample 17.17 uA (B7, gain 4): the
nominal 15.67 uA sat 2% inside the limit and the spread took 11% more.

**Where the spread comes from.** Every copy takes its gate from M4, and M4 carries the
reference's current. Linearised about the operating point, with delta the threshold deviation
of a device (|V_T| for the pfets), g its g_m/I_D and x a relative current error:

    x_ref  = [ (g_p / g_1) (delta_4 - delta_3) + delta_1 - delta_2 ] / V_loop        (1.5)
    V_loop = V(R) - 1/g_1 + 1/g_2                                                    (1.6)
    x_unit = x_ref + g_p (delta_4 - delta_unit)                                      (1.7)

(1.5) and (1.6) follow from (1.1) with the mirror's error ln(I_1 / I_2) = g_p (delta_4 - delta_3)
and I_2 R = V(R); (1.7) adds a copy's own error. M4 enters twice, through the reference and
through every copy's gate. With sigma_u the current spread of one pfet unit at a fixed gate
voltage (= g_p sigma(delta)), a device of a units at sigma(delta) / sqrt(a), the 24 core units
independent (the kit scales an m-copy's draw by 1 / sqrt(m), so an m-copy's total spreads as
m units of their own would), and sigma_VTn the nfet unit's threshold spread:

    (sigma_I / I)^2 = sigma_u^2 [ (1 + 1/(g_1 V_loop))^2 / a_4 + (1/(g_1 V_loop))^2 / a_3
                      + 24 / 26^2 ] + sigma_VTn^2 (1/a_1 + 1/8) / V_loop^2
                      + (V(R) / V_loop)^2 sigma_R^2                                  (1.8)

Given (ff_hot): g_p = 14.8 /V (a VBP unit at 0.555 uA), g_1 = 19.5 /V (an nfet unit at
0.60 uA), g_2 = 1 / (n U_T) = 24.9 /V (K2, hand); V(R) = 83.5 mV (G6, startup bench);
sigma_u = 2.02% for a pfet unit and 1.21% for an nfet unit, so sigma_VTn = 1.21% / 19.5 /V =
0.62 mV (K2, 60 units each); res_high_po's body 2.06e-2 / sqrt(w l) a segment, 0.28% for four;
the n-diffusion card carries no mismatch term (kit model card).
Then V_loop = 83.5 - 51.3 + 40.2 = 72.4 mV and 1 / (g_1 V_loop) = 0.71. With single units
(a_4 = a_3 = a_1 = 1): M4 2.02% x 1.71 = 3.45%, M3 1.43%, the NMOS pair 0.91%, the 24 core
units 0.38%, R 0.32%; 3.87% together (hand) against 3.80% read (B7). M4 is 80% of the variance.

**The arrays.** A 2 x 2 series-parallel array of the unit has the unit's W/L and length bin and
four units' gate area, so its sigma(delta) halves. A 40/2 device keeps the length but leaves the
unit's width bin; a 20/4 leaves the length bin, and the kit's 20/4 carries 17% less than a unit
at the same V_SG (K2), so neither copies into the 10/2 units. With M4, M3 and M1 as arrays
(a = 4): M4 1.73%, M3 0.72%, the NMOS pair 0.52%, the core units 0.38%, R 0: 1.98% (hand);
read 1.55%, sigma 0.228 uA at both gains (G7). M2 stays eight single units: 0.22 mV of the
pair's 0.38 mV is already M1's. The arrays are not exactly a unit (r = 0.92, section 1): R is
sized on the unit's current that the startup bench reads.

**Temperature and corners.** With a spread near 2%, the nominal supply at ff_hot must stay
under 16 / (1 + 3 x 0.02) = 15.1 uA (hand); it was 15.67 uA. Holding it by the unit current
alone (R 4% longer) costs bandwidth at ss_cold, where it is tightest (240.6 kHz against 200,
B6). The ratio of the unit current at ff_hot to that at ss_cold is what R decides:

    I(ff_hot) / I(ss_cold) = (T_hot / T_cold) x R(ss, T_cold) / R(ff, T_hot)          (1.9)

Given: res_high_po: body sheet 325 Ohm, +45 / -48 Ohm at res high / low, width +3.4% / -3.4%
with the poly CD at ss / ff (w = 0.35 um), tc1 +0.514e-3/K, tc2 +1.22e-6/K; n-diffusion
(res_generic_nd): sheet 120 Ohm +- 12 Ohm at res high / low, width + 2 x 22.5 nm of active CD at
ss and - 2 x 22.5 nm at ff (w = 1 um), tc1 +1.422e-3/K, tc2 +0.657e-6/K (kit model card, the
sign-off's model files); ngspice applies both cards' coefficients (T0, T1: the replica of R
reads 152.5 / 156.9 / 162.0 kOhm and 123.0 / 135.5 / 146.8 kOhm at -40 / 27 / 85 C).
Then from 27 C to 85 C, (1.4) gives +15.9% with res_high_po and +10.0% with n-diffusion, from
27 C to -40 C -20% and -14.4% (hand). Between the res corners at one temperature res_high_po
moves +10.0% / -11.8% and n-diffusion +5.3% / -5.8%: its sheet and its width move together with
the process corner and partly cancel, the larger gain of the two (section 1.1 weighed the
coefficient alone; hand; a replica reads +10.2% / -11.8% and +5.3% / -5.8%,
B6 and G6, startup bench, referred to 27 C). R's part of (1.9) falls from 1.172 to 0.935, by
20% (hand); the unit current's ratio falls from 1.87 (B6) to 1.43 (G6). The n-well resistor
has n-diffusion's coefficient but a sheet of 1700 Ohm +- 460 Ohm: its corners alone would undo
the gain (hand, kit model card).

R is then set for about 3.5% of margin to the row at ff_hot: eight n-diffusion segments of
w = 1 um, l = 143.5 um, 135.5 kOhm at tt (G6). Results (G7, supply bench, 30 samples at ff_hot):

| gain | nominal | mean | sigma | mean + 3 sigma | largest sample |
|---|---|---|---|---|---|
| 4 | 14.64 uA | 14.75 uA | 0.228 uA (1.55%) | 15.44 uA | 15.30 uA |
| 8 | 14.64 uA | 14.75 uA | 0.228 uA (1.55%) | 15.44 uA | 15.30 uA |
| 4, before (B7) | 15.67 uA | 15.75 uA | 0.591 uA (3.75%) | 17.52 uA | 17.17 uA |

What the change moved, G6 against B6 at the five corners and both gains (schematic): the unit
current +21.6% at ss_cold, +2.9% at ss_hot, -7.2% at ff_hot; closed-loop bandwidth +11.3% at
ss_cold (240.6 to 267.8 kHz at gain 4, 256.3 to 286.2 kHz at gain 8), -3.8% at ff_hot, least
261.1 kHz (ss_hot, gain 4); rising settling at ss_cold 6.54 to 6.00 us (gain 4), 5.96 to 5.56 us
(gain 8), least margin 6.00 us against 12; kick at ss_cold 6.71 to 4.77 us (gain 4), 7.21 to
6.42 us (gain 8); phase margin -1.4 to +5.5 deg, least 87.4 deg (ff_hot, gain 8); least
R_z g_m6 1.577 to 1.667 (gain 4) and 1.536 to 1.627 (gain 8) at ss_cold, greatest 2.705 to
2.680 (ff_hot); noise at 10 kHz -4.1% at ss_cold to +1.4% at ff_hot, 143.3 to 142.7 nV/rtHz at
ss_hot (gain 4); start-up from en slower by a third (0.78 to 1.01 us at ss_hot); supply +22% at
ss_cold (10.21 uA). M7 keeps its 17 units, so the rising slew and I_6 / I_z stand (larch design
review, R31). The 30-sample rows at tt (G7 against B7): least R_z g_m6, mean - 3 sigma, 1.534 to
1.639 (gain 8); greatest, mean + 3 sigma, 2.964 to 2.864 (gain 4); phase margin at least 92.3
deg (91.2 before); gain error -0.350 to -0.369% (gain 8, |mean| + 3 sigma); offset 3.14 to 4.34
mV (|mean| + 3 sigma). The offset is the pair's and the mirror's, which the change leaves; the
arrays add devices ahead of the core in the netlist, so the fixed seeds draw other values for
the pair. Over 200 seeds the schematic reads sigma 1.07 mV and |mean| + 3 sigma 3.31 mV (O1),
against 1.015 mV and 3.09 mV in the 200-sample record before section 1.2; the first 30 seeds
give 1.35 mV, seeds 61 to 200 0.99 mV.

The n-diffusion body is 1148 um^2 against the res_high_po segments' 54 um^2; larch_bias is not
drawn yet, so every figure here is of its schematic.

## 2 Input pair and mirror

The first stage is a PMOS pair M1/M2 with an NMOS mirror M3/M4, its tail M5 five VBP units
(2.25 uA). Its gain (course notes, section 7.2.1):

    A_v1 = g_m1 (r_o2 || r_o4)                                          (2.1)
    g_m1 = (g_m/I_D)_1 I_tail / 2                                       (2.2)

Given: I_tail = 2.25 uA, (g_m/I_D)_1 = 17.7 /V (OP).
Then g_m1 = 17.7 x 1.12 uA = 19.8 uS (hand); 19.76 uS (OP).

| device | size | reason |
|---|---|---|
| M1, M2 | pfet_01v8 80/1 | W L = 80 um^2: sigma(dVT) = 5.86 mV um / sqrt(80 um^2) = 0.66 mV (hand); 0.014 uA per square, weak inversion, g_m/I_D 17.7 (OP); n-well on the tail node t, so no body effect |
| M3, M4 | nfet_01v8 12.7/9.9 | W/L = 1.28 as the first cut's 9/7, so V_GS3 = V_GS6 stays (section 6); W L = 126 um^2: sigma(dVT) = 3.36 / sqrt(126) = 0.30 mV and half the flicker power of 9/7 (hand, section 8); g_m/I_D 17.9 (OP) |
| M5 | 5 VBP units, m = 5 | 2.25 uA; its internal mismatch moves only I_tail |

- The pfet_01v8's weak-inversion ceiling is about 18 /V (kit: 16.9 /V for 10/1 at 1 uA per
  10 um), not the 27 /V of a slope factor near 1.4: g_m1 is 19.8 uS, and the compensation and
  the second stage are sized from that figure.
- L = 1 um keeps V_SG1 near 0.9 V: at inp = 0.05 V the margin of M1 is 245 mV at tt and 331 mV at
  ss_cold, 220 and 306 mV at gain 8's lowest input, 0.025 V (G4, section 7). A 160/0.5 pair gave
  7.5% more g_m1 but lost the first stage's gain at ss_hot (larch design failures, entry 6).
- Mirror pole: g_m3 / (C_gg3 + C_gg4 + C_d2) = 20.0 uS / (2 x 0.63 + 0.07) pF = 2.4 MHz, with its
  zero at twice that (OP, hand); the first cut's 9/7 put it at 4.7 MHz. At the crossover of
  260 to 590 kHz it costs 3 to 7 deg (hand), which the lead of Cf more than returns (section 5).

## 3 Second stage and slew

M6 is 16 units of nfet_01v8 2/2 (the same unit as M6r, section 4); its load M7 is 17 VBP units.
(Section 12: M6 is now 32 units of the same 2/2 at I_6/32 each, so that two of them, gates on x,
carry the nulling bias's current; the figures of this section are of the 16-unit design, G1;
section 12.7 gives what moved, settling at ss_cold 7.02 us.)

    A_v2 = g_m6 (r_o6 || r_o7)                                          (3.1)
    I_6 = I_7 - I_div                                                   (3.2)

Given: I_7 = 17 x 0.45 uA = 7.64 uA, I_div = 0.07 to 0.47 uA (out = 0.2 to 1.4 V).
Then I_6 = 7.37 uA at out = 0.8 V, 0.46 uA a unit; g_m6 = 146 uS (g_m/I_D 19.8), gate 0.32 pF (OP).

M6 is short and small so that the capacitance of X stays well under Cc (section 4); its V_DS,sat
~0.09 V holds out = 0.2 V in saturation (hand).

**Rising slew.** On the rising step the pair pulls X down no faster than I_tail/Cc; M7 must then
supply the load, Cc and the divider, or X collapses to vss and out overshoots (larch design
review, R4):

    SR = min( I_tail / Cc, (I_7 - I_div - I_tail) / C_L )               (3.3)
    I_7 - I_div >= 1.2 I_tail (1 + C_L / Cc,min)                        (3.4)

Given: I_tail = 2.25 uA, Cc = 2.0 pF at gain 4 and 1.0 pF at gain 8 (1.78 and 0.89 pF at cap
low, kit), C_L = 5 pF, I_div = 0.47 uA.
Then (3.4) asks for 1.2 x 2.25 x (1 + 5 / 1.78) = 10.3 uA at gain 4 and 17.9 uA at gain 8
against I_7 - I_div = 7.17 uA (hand): the rule is not met at either gain. SR = min(1.13, 0.98) =
0.98 V/us at gain 4 (hand). The rule takes the pair as fully switched for the whole step; on
the 0.3 to 1.3 V step it is not, since fb follows out through the lead of Cf (section 5), and
X does not collapse: its lowest point on the rising step is 0.39 V (ff_hot, gain 8) to 0.56 V
(ss_cold, gain 4) over the corners (G1, settle bench). Holding (3.4) with Cc = 2.0 pF would
take 14 more VBP units of M7 (6.3 uA), which the supply row cannot carry (section 1.1).

At out = 1.4 V and 1.62 V, V_SD7 = 0.22 V, twice the unit's V_SD,sat (hand); its margin is 120 mV
at ss_cold (G4, section 7).

**Settling.** Linear settling follows the slew: tau = 1 / (2 pi f_c) ~ 0.44 us at tt
(f_c = 360 kHz), 6.9 tau ~ 3.0 us to 0.1%, plus ~1 us of slewing: ~4 us at tt (hand), against the
12 us limit. Simulated, rising and falling (G1, settle bench):

| corner | gain 4, rise / fall | gain 8, rise / fall | overshoot, gain 4 / 8 |
|---|---|---|---|
| tt | 4.87 / 4.84 us | 4.53 / 4.60 us | 28 / 33 mV |
| ss_cold | 6.54 / 6.44 us | 5.96 / 6.03 us | 33 / 45 mV |
| ss_hot | 5.99 / 5.96 us | 5.66 / 5.70 us | 41 / 44 mV |
| ff_cold | 3.73 / 3.73 us | 3.32 / 3.45 us | 17 / 83 mV |
| ff_hot | 3.51 / 3.53 us | 3.27 / 3.34 us | 18 / 19 mV |

The overshoot is the divider's: while out slews, fb lags it through the string's distributed
capacitance, and the loop closes on a fb that is still catching up (section 5).

## 4 Compensation and nulling resistor

Miller compensation across M6 (course notes, sections 7.2.2 and 9.5) with a triode-MOS nulling
resistor Mz in series with Cc (section 9.6):

    GBW = g_m1 / (2 pi Cc)                                              (4.1)
    f_c = beta GBW,  beta = 1/4 or 1/8                                  (4.2)
    p_2 = g_m6 Cc / (C_1 C_2 + Cc (C_1 + C_2))                          (4.3)
    z   = 1 / (Cc (R_z - 1/g_m6))                                       (4.4)

Given: g_m1 = 19.8 uS, Cc = 2.0 pF, g_m6 = 146 uS, C_2 = 5.2 pF, C_1 = 0.5 pF (mostly M6's gate,
0.32 pF) (OP).
Then GBW = 19.8 uS / (2 pi x 2.0 pF) = 1.57 MHz and f_c = 393 kHz at gain 4 (hand); 359 to
365 kHz at tt over out = 0.2 to 1.4 V (G1, loop bench), where the divider's string is not yet
fully cancelled at the crossover (section 5). p_2 = 3.3 MHz, 8.5 x the crossover, about 7 deg
(hand). With R_z g_m6 = 2.2, z = g_m6 / (1.2 Cc) = 9.7 MHz in the left half-plane (hand).

Cc is four cap_mim_m3_1 units of w = 20, l = 12.26 um, 2 fF/um^2 x 20.15 x 12.41 um^2 = 0.50 pF
each, 2.0 pF in all (hand); the first cut's 3.30 pF gave way to this with the divider's lead
capacitor at full cancellation (section 5). Top plates on cz, bottom plates (metal 3, the larger
parasitic) on out, which is driven, or on cz2 for the switched pair, which the switch at out
drives at gain 4.

Phase margin at 5 pF, out = 0.2, 0.8 and 1.4 V (G1, loop bench): 92.8 (ff_cold) to 102.5 deg
(ss_hot) at gain 4, 87.2 (ff_cold) to 95.8 deg (ss_hot) at gain 8; at 0.5 pF, 95.9 to 103.2 deg.
A margin over 90 deg is the lead of Cf: the divider's phase at the crossover is positive.
Limit 55, design target 65.

**Gain 8: Cc halved.** With beta = 1/8 the crossover (4.2) would halve. Two of Cc's four units
(xcc3, xcc4) have their top plates on cz and their bottom plates on cz2; at gain 4 a
transmission gate at out (xbn, nfet_01v8_lvt 4/0.15, gate g8b; xbp, pfet_01v8_lvt 8/1, two
fingers, gate g8) ties cz2 to out, and at gain 8 it is open, so Cc = 1.0 pF and beta GBW is that
of gain 4 at no current. The gate's on-resistance is in series with half of Cc:

    Z(Cc) = 1/(s Cc) + R_on / 4,   for R_on << 1 / (w Cc/2)                        (4.9)

Given: R_on = 0.2 kOhm at out = 0.2 V at every corner, 0.5 kOhm at 0.8 V and 2.7 kOhm at 1.2 V
at tt, 8.0 kOhm at most, at 1.0 V at ss_cold (P2); R_z = 14.6 kOhm (OP).
Then R_on / 4 adds 0.3% to R_z at out = 0.2 V, where R_z g_m6 is greatest, and up to 14% at
ss_cold mid-scale, where it is least (hand); the window is set by the spread over corners and
mismatch, and Mz keeps its width (below). The switch sits at out, which the loop drives, so the
supply ripple on xbn's gate reaches no summing node (section 11). Before section 11 the series
switch was Msw, nfet_01v8 10/0.5 from cz to the units' top plates (0.4 kOhm), whose gate at vdd
carried the ripple onto cz.

At gain 8 the Kelvin switch xks (nfet_01v8_lvt 0.42/0.15) ties cz2 to cz: both plates of the two
open units sit at cz, so they hold no voltage (larch design review, R23) and neither follows out.
xks carries no current once they are shorted; its gate is vz at gain 8 (xk1, xk2, an inverter
from vz, Mz's gate), so it is biased as Mz, about 34 kOhm (section 11.3). In the design before
section 11 the open units' top plates were on cz2 and their bottom plates on out, and a
transmission gate (0.42/0.5) tied cz2 to out at gain 8; left floating, those units kept the
voltage they had when g8 rose, cz - out, and if out then fell their top plates went below vss,
the junctions on cz2 conducted, and cz2 crept back towards vss for tens of microseconds, a slow
tail on out. The gstep bench shows it: g8 raised with the input, out 1.4 V at gain 4 to 0.2 V at
gain 8, settled in 3.5 to 6.2 us with that gate and in 9.3 to 14.4 us with its gates tied off
(G5 and a patched copy, schematic); on the extracted core cz2 fell to -0.38 V 1.1 us after the
step. With the built switches the same bench reads 3.49 to 6.19 us (P1). An inverter of 0.42/0.5
devices makes g8b in the core. Every switch sees only static gate levels, and g8 is a static
pin.

(Section 12 rebuilt the nulling bias for the rail-to-rail span: I_z from two units of M6 on x
through a 1:1 mirror, clamped at 1.1 VBP units; Mz 12.0/2 over one Mzr unit (section 13); Miz is gone. The
figures below, and (4.8), are of the design before it, G1 and G3; its own are (12.3) to (12.6).)

**Nulling resistor.** Mz (nfet_01v8_lvt 12.9/2) sits in triode with V_DS = 0: its source and
drain at V(X) = V_GS6, its gate at V_Z = V_GS(M6r) + V_GS(Mzr). M6r is two units of M6 (2/2 each)
at I_z = 0.9 uA, so at M6's current density, and V_GS(M6r) = V(X); Mz's V_GS then equals that of
the diode Mzr (two units of lvt 2/2). A channel at V_DS = 0 conducts as its source
transconductance, n_z times the g_m of a saturated device at the same V_GS:

    g_z = n_z k g_m,zr,   k = (W/L)_z / (W/L)_zr                        (4.5)
    g_m,zr = I_z (g_m/I_D)_zr,   g_m6 = I_6 (g_m/I_D)_6                 (4.6)
    R_z g_m6 = (I_6 / I_z) (g_m/I_D)_6 / ( (g_m/I_D)_zr n_z k )         (4.7)

free of threshold and mobility; I_6/I_z comes from unit counts of the same VBP unit, so the
supply cut of section 1.1 leaves it. In strong inversion (4.7) becomes the larch architecture's
sqrt((W/L)_6 I_6 (W/L)_zr / I_z) / (W/L)_z / sqrt(n_6 n_z).

Given: M6 and Mzr near weak inversion, (g_m/I_D)_6 ~ (g_m/I_D)_zr ~ 20 /V (kit); n_z = 1.15 (lvt
at V_SB = 0.6 V); I_6 / I_z = 7.37 / 0.9 = 8.2; (W/L)_zr = 2 x 1 = 2, so k = 6.45 / 2 = 3.2.
Then R_z g_m6 = 8.2 / (1.15 x 3.2) = 2.2 (hand); 2.14 at out = 0.8 V (OP); 1.91 to 2.49 over
out = 0.2 to 1.4 V at tt (G1).

- Centred in the 1.5 to 3 window: over the corners 1.58 (ss_cold, out 1.4 V) to 2.70 (ff_hot,
  out 0.2 V) at gain 4 and 1.54 to 2.61 at gain 8 (G1). The gain-8 reading is about 2.5% lower:
  the loop bench reads Mz alone, and at gain 8 the KCL at out sees only half of Cc.
- Mismatch, 30 samples at tt (G3): the least R_z g_m6 has mean - 3 sigma 1.575 (gain 4) and
  1.533 (gain 8), the greatest mean + 3 sigma 2.964 and 2.868. Mz at 12.4 um, tried to centre
  the nominal spread, put the gain-4 mean + 3 sigma at 3.08 (larch design failures, entry 30);
  12.9 um holds both ends.
- Mzr (lvt 2/2 units, Mz's length, g_m/I_D 20) sits near M6's inversion level so that (4.7)
  holds over temperature; its source at V_GS(M6r) = V(X) gives it Mz's body effect.
- lvt Mz and Mzr keep V_Z low: 1.18 V at tt (OP); V_DD - V_Z = 0.62 V at tt and 0.33 V at
  ss_cold (G1), where a regular Mzr would leave ~0.1 V for the I_z units (kit, larch design
  review, R7).
- Mz's gate (0.15 pF) sits at V_Z; half of it loads X (hand).
- Earlier sizings missed the window (larch design failures, entries 5 and 8).

**Mismatch of the nulling bias.** R_z follows the V_GS difference between Mz and Mzr and between
M6r and M6, about 2% of R_z a millivolt near weak inversion (g_m/I_D ~ 20 /V), and the ratio
I_6/I_z directly:

    sigma(R_z)/R_z ~ sqrt( sum_i ( (g_m/I_D) A_VT,i / sqrt(W L)_i )^2 + sigma(I_z/I_6)^2 )   (4.8)

Given: A_VT 5.46 mV um (nfet_01v8_lvt), 3.36 mV um (nfet_01v8), 5.86 mV um (pfet_01v8, the I_z
units, 2.2% of current for one 10/2 unit) (kit model cards).
Then with two units each of Mzr, M6r and I_z: Mzr 3.9%, M6r 2.4%, I_z 1.6%, Mz 2.2%: 5.4%
(hand); 6.1% over 30 samples at tt at both gains (G3). The first cut's single units gave 7.2%
(larch design failures, entry 8).

## 5 Feedback divider

Sixteen identical res_xhigh_po units, w = 2.85 um, l = 261.86 um, each its own instance, one
dummy at each end. Tap fb4 after 12 units (gain 4: R1 = 12, R2 = 4) and tap fb8 after 14 (gain 8:
R1 = 14, R2 = 2), each reaching the pair's gate inm through its own switch.

    G = 1 + R1/R2 = 4 or 8                                              (5.1)
    sigma(G) / G = (n1 / 16) sqrt(1/n1 + 1/n2) sigma(unit)              (5.2)
                 = 0.433 sigma(unit) at 12:4, 0.661 sigma(unit) at 14:2
    R_unit = R_sh (l - dl) / w_eff + 2 R_head                           (5.3)

The ratio holds whatever the sheet and head resistance; each unit has r0 towards out and r1
towards vss, so the kit's substrate voltage coefficient acts alike in each.

Given: matching 4.64 %um; R_sh = 2000 Ohm/sq, dl = 0.059 um, w_eff = w - 0.056 um; a head is
188.2 / (w_eff + 1.41) Ohm (kit model card).
Then with the first cut's 1.41 x 126.9 um units sigma(unit) = 0.35%, and (5.2) gives 0.15% at
gain 4 but 0.23% at gain 8, about 0.77% for mean + 3 sigma with the loop's own error (larch
design review, R21). Units of w = 2.85 um have half the sigma at four times the area:
sigma(unit) = 4.64 / sqrt(2.85 x 261.86) = 0.17%, so 0.073% at gain 4 and 0.112% at gain 8
(hand). The length keeps each unit's resistance: (261.86 - 0.059) / 2.794 = 93.70 squares
against 93.68, the heads 45 Ohm against 68 (kit model card); R_unit = 187.5 kOhm, 3.0 MOhm for
the string, 0.47 uA at out = 1.4 V (hand; budget: under 0.5 uA).

Gain under mismatch, 30 fixed-seed samples at tt, endpoint line through out = 0.2 and 1.4 V
(G3, offset bench, rows gain_mismatch and gain_mismatch_g8, at most 0.5%):

| gain | mean | sigma | \|mean\| + 3 sigma |
|---|---|---|---|
| 4 | -0.054% | 0.091% | 0.327% |
| 8 | -0.062% | 0.141% | 0.485% |

The mean is the loop-gain error 1/(beta A) (section 7); both sigmas read about 25% over the
hand figure in these 30 samples, the same draws feeding both gains. Gain 8 is 3% inside its
limit here; the same 30 seeds on the built design, whose en pull-down adds devices and so moves
the draws, read 0.35% (schematic) and 0.42% (extracted), and 200 samples give the record's
figure (the larch README).

Area of the divider: 18 units of 2.85 x 261.86 um = 13,430 um^2 of resistor body, against
3,220 um^2 for the first cut's (hand).

**Tap switches.** nfet_01v8 0.42/0.15, the minimum, gates g8b (fb4) and g8 (fb8) from an
inverter of 0.42/0.5 devices in the divider. The taps sit at out/4 and out/8, at most 0.35 V, so
a gate at vdd holds the switch on at every corner. They are Kelvin connections: no divider
current flows in them, so their resistance makes no gain error, only a pole with the pair's gate
capacitance far above 10 MHz (hand). The off switch joins the two taps through its leakage, pA
against the string's 0.47 uA; the design before section 11 with these switches in place of
its 1/0.5 ones reads the same gain spread over 30 fixed seeds, to four digits (P4). The on
switch's gate, at vdd, puts its ripple into fb through 0.63 fF, against 4.21 fF at 1/0.5
(section 11).

**Lead capacitor Cf.** The fb node with the pair's gate and the string's own capacitance puts a
pole near the crossover (larch design review, R3). Cf across R1 cancels it when

    R1 Cf = R2 Cfb                                                      (5.4)

Cfb is what loads the tap:

- the pair's gate: pfet_01v8 80/1 has C_gs + C_gb = 0.20 pF to its source and well and
  C_gd = 0.07 pF to the mirror's diode node (kit, single-device AC run); the tail follows half
  the differential signal, so the tap sees 0.20 / 2 + 0.07 = 0.17 pF (hand);
- the inm wire: 15 fF (the top's estimated wire load);
- the string's own capacitance, 0.106 fF/um^2 x 2.794 x 263.94 um = 78 fF a unit (C_u), spread
  along the ladder. With node k = 0 (out) to 16 (vss), the tap at k = t, DC voltages
  v_k = 1 - k/16 and transfer resistances Z(t, k) of the string with both ends held, the
  first-order phase of v(tap)/v(out) equals that of one capacitor at the tap of

        Cfb,string = C_u sum_k v_k Z(t,k) / ( v_t Z(t,t) )              (5.5)
                   = 13.3 C_u at t = 12, 24.0 C_u at t = 14 (hand)

So Cfb = 1.04 + 0.19 = 1.23 pF at fb4 and full cancellation takes Cf = 1.23 / 3 = 410 fF; at fb8
Cfb = 1.88 + 0.19 = 2.07 pF and (5.4) asks 2.07 x 2 / 14 = 295 fF (hand). With the first cut's
units these were 144 fF and about 90 fF (larch design review, R22).

Cf is one cap_mim_m3_1 of 14 x 14 um, 2 fF/um^2 x 14.15^2 um^2 = 400 fF (hand), from out to fb4,
at full cancellation there. It serves both taps: at gain 8 it spans 12 of R1's 14 units and
leads fb8 too, and no capacitor sits at fb8. Full cancellation at fb4 with Cc = 2.0 pF replaced
the plan's partial cancellation at each tap with Cc = 3.3 pF (larch design review, R22): with
the wide units the string lags the output by a time constant near R1 || R2 x Cfb, 0.7 us at
gain 4, and a partly cancelled divider leaves that lag in the step, as an overshoot of 33 to
80 mV that decays with it, so that settling reached 9.4 to 10 us at ss_cold (larch design
failures, entry 31). Cancelling the pole flattens beta(s), which costs closed-loop bandwidth
(the closed loop no longer rises with 1/beta(s)); the smaller Cc buys it back through (4.1).
Candidates at ss_cold (G2; bandwidth, rising settling and phase margin, gain 4 / gain 8):

| | Cc | Cf at fb4 | Cf at fb8 | bandwidth | settling | phase margin |
|---|---|---|---|---|---|---|
| first cut | 3.3 pF | 206 fF | 150 fF | 207 / 169 kHz | 9.37 / 7.88 us | 80.0 / 95.1 deg |
| A | 3.3 pF | 250 fF | none | 221 / 233 kHz | 9.95 / 9.09 us | 75.5 / 74.1 deg |
| B | 3.3 pF | 400 fF | none | 166 / 174 kHz | 8.65 / 7.82 us | 92.1 / 90.6 deg |
| C | 2.6 pF | 350 fF | none | 221 / 234 kHz | 6.99 / 8.06 us | 89.1 / 87.2 deg |
| D | 2.6 pF | 400 fF | none | 199 / 210 kHz | 7.57 / 6.89 us | 95.1 / 92.8 deg |
| E | 2.3 pF | 400 fF | none | 217 / 230 kHz | 7.08 / 6.46 us | 97.1 / 94.2 deg |
| F | 2.3 pF | 450 fF | none | 195 / 205 kHz | 7.50 / 6.93 us | 101.7 / 97.5 deg |
| G, built | 2.0 pF | 400 fF | none | 237 / 252 kHz | 6.58 / 6.01 us | 99.8 / 95.7 deg |

(G2 ran before the mirror grew to 12.7/9.9; with it, G1: 240.6 / 256.3 kHz, 6.54 / 5.96 us,
98.1 / 94.0 deg at ss_cold.) A Cf at fb8 adds lead at gain 8, where the margin is already over
90 deg, and takes bandwidth (the first cut). Over the corners (G1): closed-loop bandwidth 240.6
(ss_cold) to 420.5 kHz (ff_hot) at gain 4 and 256.3 to 452.1 kHz at gain 8, peaking under
0.11 dB.

## 6 Offset

Random: the pair and the mirror, the mirror's share referred to the input by g_m3 / g_m1.

    sigma(V_os)^2 = sigma(dVT_1)^2 + (g_m3/g_m1)^2 sigma(dVT_3)^2       (6.1)

Given: 0.66 mV (pair), 0.30 mV (mirror), g_m3 / g_m1 = 1.01 (OP).
Then sigma(V_os) = 0.73 mV and 3 sigma = 2.18 mV (hand).

Systematic: V_DS3 = V_GS3 while V_DS4 = V(X) = V_GS6. M3/M4 are long (12.7/9.9) for matching
and M6 short (16 units of 2/2) to keep X small, so their densities differ; the mirror's W/L is
set so that V_GS3 = V_GS6 at tt:

    V_os,sys = (V(X) - V(M)) / A_v1                                     (6.2)

Given: V(X) - V(M) = 0.4 mV at out = 0.8 V (OP), within +-20 mV over corners and output levels;
A_v1 ~ 43 dB (hand).
Then V_os,sys < 0.15 mV (hand).

The offset bench reads the offset as the endpoint line's intercept over its slope, so the
divider's mismatch, which moves the slope only, stays out of it. Over 30 fixed-seed mismatch
samples at tt: sigma 0.95 mV, |mean| + 3 sigma = 3.14 mV against the 6 mV limit, the same at
both gains since the offset is the pair's (G3). The mirror runs at g_m/I_D 17.9 rather than
<= 12 so that V_GS3 = V_GS6 with M6 near weak inversion, which is why sigma exceeds the hand
figure.

## 7 Headroom

The gain bench prints each device's margin V_SD - V_DSAT at both ends of the input range from
node voltages of labelled nets (t, x, out, vbp against vdd), never from a device of the core by
name, so it reads an extracted core the same way (larch design review, R10):

    margin_M1 = V(t) - V(x) - V_DSAT                                    (7.1)
    margin_M5 = V_DD - V(t) - V_DSAT                                    (7.2)
    margin_M7 = V_DD - V(out) - V_DSAT                                  (7.3)
    V_DSAT = 4 U_T ~ 0.1 V                                              (7.4)

One fixed allowance (7.4) serves every device: each runs in weak inversion or at an inversion
coefficient under 1 (the pair at 0.014 uA per square, the VBP units at 0.09), where V_DS,sat is
about 4 U_T. BSIM4's own vdsat at the same points read 49 to 68 mV at tt and 37 to 52 mV at
ss_cold in the first cut (gain runs with device probes), so the allowance is the larger.

Margins at both input ends (G4, gain bench, schematic):

| corner, gain | M1 at the bottom | M5 at the top | M7 at the top | gain error |
|---|---|---|---|---|
| tt, 4 | 245 mV | 453 mV | 300 mV | 0.054% |
| tt, 8 | 220 mV | 628 mV | 301 mV | 0.086% |
| ss_cold, 4 | 331 mV | 136 mV | 120 mV | 0.057% |
| ss_cold, 8 | 306 mV | 310 mV | 120 mV | 0.089% |

With M6 of 32 units (section 12) V(X) sits 34 mV lower at tt, and M1's margin at the bottom
grows by as much: 278 mV at tt and 358 mV at ss_cold, gain 4; M5's and M7's are unchanged (S4).

Gain 8 takes inputs of 0.025 to 0.175 V: the pair sits 25 mV lower at the bottom (M1's margin
falls by 25 mV) and the tail keeps 175 mV more at the top. The output stage sees the same
0.2 to 1.4 V at both gains. The VBP units' V_SG is 1.02 V at tt and 1.13 V at ss_cold (G4).
The gain error doubles at gain 8 with beta: it is the loop's 1/(beta A), A = 79 to 82 dB at tt
and ss_cold (G1, loop bench).

## 8 Noise

    e_n,div^2 = 4 k T (R1 || R2)                                        (8.1)

Given: R1 || R2 = 562 kOhm at gain 4, 328 kOhm at gain 8, T = 300 K.
Then e_n,div = 96 and 74 nV/rtHz (hand); 96.5 and 73.7 nV/rtHz at tt, 113.0 and 86.3 nV/rtHz at
ss_hot (G1).

The divider's share reads only with `set enable_noisy_r` before the deck (the kit's res_xhigh_po
body is a B-source, silent otherwise; larch design review, R5). Input-referred noise at 10 kHz,
the source's 12.9 nV/rtHz removed (G1, an estimate from .noise):

| corner | gain 4 | gain 8 |
|---|---|---|
| tt | 127.2 nV/rtHz | 110.9 nV/rtHz |
| ss_hot (worst) | 143.3 nV/rtHz | 123.2 nV/rtHz |
| least (ff_cold) | 105.8 nV/rtHz | 92.9 nV/rtHz |

Against the 150 nV/rtHz stretch limit. Besides the divider, the mirror is the largest share:
with the first cut's 9/7 mirror, M3 and M4 gave 62 nV/rtHz each at ss_hot (42 flicker, 44
thermal), the pair 30 each, and the total read 149.6 nV/rtHz after the supply cut (a .noise run
with each device's share, schematic). Twice the mirror's area at the same W/L halves its flicker
power: 143.3 nV/rtHz (larch design failures, entry 29).

## 9 Model

The error-and-settling model (model/larch.py, numpy and scipy) in the symbols of sections 1 to
8, at gain 4 and at gain 8; its parameters come from block simulations at each corner and
gain, run by the command bench `model` (model/bench.py, decks in benches/model/), which writes
them to `model_params.json` in its run folder. No device of the core is read by name: currents
come from kit replicas of a VBP unit, node voltages from the core's labelled nets, so the
same bench serves an extracted core.

**Gain setting.** signoff sets SIGNOFF_G8 for a row with `at = {g8 = 1}` (and `.param g8` in
its header); the bench reads it: unset or 0 is gain 4, 1 is gain 8, and any other value fails
the bench before a deck runs. The block decks then drive the g8 pin from the corner's {vdd}
(0 V at gain 4), set each level as an out level over the gain, and step.sp is the 0.3 to 1.3 V
step and back at that gain. The active tap and Cc are what the runs at that gain show: nothing
in the model is switched by hand but the tap's node and the ideal gain.

    gain 4: R1 = 12 units, R2 = 4, tap at node 12;  gain 8: R1 = 14, R2 = 2, tap at node 14
    Cf from out to node 12 at both gains                                         (9.0)

**Parameters (bench `model`).**

- Unit current: a VBP unit's drain current, a replica pfet 10/2 on vbp with its drain held at
  V(t) (tail unit) or V(out) (M7 unit); I_tail = 5 units, I_7 = 17 units. The reference's V(R)
  is n U_T ln K whatever R is, so V(R)/R of a replica would not see a slip in R (larch design
  review, R16).
- Loop gain T(f) by Tian's break at out, out at 0.2, 0.3, 0.8, 1.3 and 1.4 V
  (benches/model/blocks.sp, the loop bench's break and nodesets, cz2 among them).
- beta(s) = V(inm)/V(out) of larch_fb in that same run, with its real load on inm; fitted by
  the ladder of section 5: sixteen R_u units (R_u from the string's DC current) with C_u/2 at
  each end, Cf from out to node 12 and Cfb on the active tap; C_u, Cf and Cfb from a
  least-squares fit over 1 kHz to 3 MHz. The tap switches' capacitances are inside Cfb; the
  on switch's resistance is left out of the ladder.
- Cc and g_m6 from both runs' KCL at out (as the loop bench); R_z from Cc's current and
  V(x) - V(cz); g_m1, the first stage's Y_1 = G_1 + s C_1 from both runs' KCL at x; out's own
  Y_o = G_o + s C_o. At gain 8 the KCL reads the two units on cz alone: the units on cz2 have
  both plates on out.
- C_in, the pair's gates between inm and inp: inp's current through the 10 kOhm source against
  V(inm) - V(inp). C_gs = 2 C_in sits on each side of the tail node t.
- tau_m and C_t from the first stage's response Gm1(s) (both runs' KCL at x), fitted from
  100 kHz to 5 MHz to the model's first stage: the tail node t between M1 and M2 and the
  mirror's pole. C_t stands for what the response sees on t besides C_gs (the pair's
  gate-to-bulk capacitance with the bulk on t, the junctions); the extraction of the gain-4
  drawing put 32 fF of wiring on t, far less, and no run separates the parts.
- Large-signal laws from kit replicas at the drawn sizes (benches/model/large.sp): M1's I(V_SG)
  at the tail's current, M6's I(V_GS) for 16 units; drain-current noise of M1 and of M3
  (12.7/9.9) alone at the nominal I_tail/2, 1.125 uA (white floor and 1/f part).

Fitted parameters (model run M below, five corners; gain 4 / gain 8):

| parameter | tt | over the corners |
|---|---|---|
| R_u (string's DC current) | 187.5 kOhm | 159.3 (ff) to 215.6 kOhm (ss, both temperatures) |
| C_u | 78.0 / 78.0 fF | 62.8 to 93.2 fF |
| Cf | 403 / 402 fF | 352 to 456 fF |
| Cfb on the tap | 168 / 166 fF | 163 to 177 fF |
| worst error of the beta(s) fit | 0.52 / 0.39% | 0.08 to 0.95% |
| beta_0, out 0.2 to 1.4 V | 0.25002 to 0.25014 / 0.12501 to 0.12508 | the same at every corner |
| Cc (KCL at out) | 2.11 / 1.11 pF | 1.86 to 2.38 / 0.99 to 1.25 pF |
| C_in | 140 / 149 fF | 135 to 163 fF |
| C_t | 0.56 to 0.58 / 0.71 to 0.72 pF | 0.52 to 0.68 / 0.68 to 0.82 pF |
| tau_m | 73 / 74 ns | 65 to 85 ns |
| worst error of the first-stage fit | 2.7 / 2.1% | 1.8 to 3.8% |
| g_m1 (KCL at x) | 20.7 / 21.7 uS | 17.2 to 25.8 / 18.1 to 27.2 uS |

The same C_u and Cf come from both taps within 0.3% at every corner, so the ladder of (9.0)
holds the string at both gains. Cc at gain 8 is 1.00 pF less than at gain 4 at tt, the two
switched units; with the units at their 0.50 pF, each reading holds about 0.11 pF more, from
x and cz to out. g_m1 and C_t are effective values of the KCL at x and of the first stage's
fit, and both read higher at gain 8, where inp and inm sit half as high.

**Gain (section 5).**

    G = (1/beta_0) / (1 + 1/(A_0 beta_0)),  A_0 = T_0 / beta_0, both at out = G_0 vin (9.1)

G_0 = 4 or 8; beta_0 is V(inm)/V(out) at 1 Hz in the loop break at each level (table above);
the kit's voltage coefficients of res_xhigh_po (body and substrate) move the ratio with the
level.

    gain error = G / G_0 - 1;   sigma(G)/G = sqrt(R1 + R2 (R1/R2)^2) / 16 sigma(unit)     (9.2)

that is 0.433 sigma(unit) at gain 4 and 0.661 at gain 8; with sigma(unit) = 4.64 %um /
sqrt(2.85 x 261.86 um^2) = 0.17%, 0.074% and 0.112% of gain (hand).

Model against transistors on the gain error, % (model run M; transistors: the clbw bench's gain
at 1 Hz, clbw run C, printed to 0.001 dB, 0.012% of gain), out at 0.2 / 0.8 / 1.4 V:

| corner | gain 4, model | gain 4, transistors | gain 8, model | gain 8, transistors |
|---|---|---|---|---|
| tt | -0.050 / -0.053 / -0.076 | -0.060 / -0.048 / -0.071 | -0.096 / -0.083 / -0.110 | -0.101 / -0.078 / -0.113 |
| ss_cold | -0.042 / -0.053 / -0.081 | -0.048 / -0.060 / -0.083 | -0.078 / -0.082 / -0.119 | -0.090 / -0.090 / -0.124 |
| ss_hot | -0.065 / -0.054 / -0.085 | -0.071 / -0.048 / -0.083 | -0.133 / -0.088 / -0.132 | -0.147 / -0.078 / -0.124 |
| ff_cold | -0.041 / -0.052 / -0.075 | -0.048 / -0.048 / -0.071 | -0.076 / -0.080 / -0.106 | -0.078 / -0.078 / -0.101 |
| ff_hot | -0.067 / -0.053 / -0.075 | -0.060 / -0.048 / -0.071 | -0.138 / -0.086 / -0.110 | -0.124 / -0.067 / -0.101 |

The loop gain is the same at both gains (beta A), so the error from finite gain is about
twice as large at gain 8; the model follows the transistors within 0.02% of gain.

**Offset and noise (sections 6 and 8).**

    sigma(V_os)^2 = sigma(dVT_1)^2 + (g_m3/g_m1)^2 sigma(dVT_3)^2                     (6.1)
    e_n^2 = 2 i_n,1^2 / g_m1^2 + 2 i_n,3^2 / g_m1^2 + 4 k T (R1 || R2)                (9.3)
    i_n^2 = i_white^2 + i_f,1Hz^2 / f^af   (each device, from its replica's .noise)  (9.4)

Given: 0.66 mV (pair, 80/1), 0.30 mV (mirror, 12.7/9.9), g_m3 / g_m1 = 1.01 (hand operating
point, tt, out 0.8 V, schematic). Then sigma(V_os) = 0.72 mV at both gains (hand). R1 || R2 is
3 R_u at gain 4 and 1.75 R_u at gain 8.

The model's input-referred noise at 10 kHz, tt: 124.9 nV/rtHz at gain 4 and 105.5 at gain 8
(model run M); the noise bench gives 127.2 and 110.9 with the source removed (noise run N).

**Settling (sections 3 and 5).** Slew limits:

    SR_rise = min( I_tail / Cc, (I_7 - I_div - I_tail) / C_L )                      (3.3)
    SR_fall = min( I_tail / Cc, (I_6,max - I_7 - I_tail + I_div) / C_L )             (9.5)

then the closed loop A / (1 + A beta(s)). The figure comes from the macromodel integrated in time
(scipy's Radau), which holds both: states x, cz, out, the divider's fifteen inner nodes (fb the
active tap, the 12th or the 14th; Cf on the 12th), the tail node t and the mirror's node m,
about the operating point at the final level:

    C_t dV_t/dt + C_gs d(V_t - V_inp)/dt + C_gs d(V_t - V_fb)/dt = I_tail - I_1 - I_2
    I_k = (I_tail/2) exp( L(V_SG0 + k_d dV_SG,k) - L(V_SG0) )     (M1, M2; L = ln I of the kit pfet)
    C_m dV_m/dt = I_2 - I_3,   I_3 = I_4 = (I_tail/2) exp(dV_m / (I_3/g_m3))
    C_1 dV_x/dt = I_1 - I_4 - G_1 V_x - (V_x - V_cz)/R_z
    Cc d(V_cz - V_out)/dt = (V_x - V_cz)/R_z
    (C_L + C_o) dV_out/dt = -dI_6(V_x) - G_o V_out + Cc d(V_cz - V_out)/dt + (divider)
    dI_6 = I_6 ( exp( L6(V_x0 + k_x dV_x) - L6(V_x0) ) - 1 )       (M6; L6 = ln I of 16 kit nfets)

k_d and k_x scale the kit laws to the core's own g_m1 and g_m6/I_6 at the operating point, so
the linearised model is the small-signal one above; I_6 = I_7 - I_div (3.2); inp ramps from
v0/G_0 to v1/G_0 in 100 ns. The pair's tail node follows the conducting device during slewing,
so the pair's gates stop loading fb, and on the rising edge C_t takes C_t dV_t/dt of the tail
current as t climbs with fb; a flat or inp-tied C_in misses both, and with a two-pole A and flat
beta the linear part alone misses by 8 to 14% (larch design review, R17; larch design failures,
entries 16 to 19). At gain 8 the Miller limit I_tail/Cc is 2.0 V/us at tt, about twice that
of gain 4; the transistors' 20 to 80% slew at tt is 0.79 rising and 0.77 V/us falling at gain 4,
1.00 and 0.90 V/us at gain 8 (model run M).

Model against transistors (model run M), settling of out to 1 mV in us, rising / falling, the
transistors' step from the same bench (step.sp), every block a schematic; the model's
closed-loop -3 dB against the clbw bench (clbw run C), both the least of out 0.2, 0.8 and 1.4 V:

| gain | corner | model | transistors | model_settling | model clbw | clbw bench |
|---|---|---|---|---|---|---|
| 4 | tt | 4.97 / 4.94 | 4.87 / 4.84 | 2.1% | 307.1 kHz | 312.8 kHz |
| 4 | ss_cold | 6.68 / 6.59 | 6.54 / 6.44 | 2.1% | 237.2 kHz | 240.6 kHz |
| 4 | ss_hot | 6.09 / 6.05 | 5.99 / 5.96 | 1.7% | 253.9 kHz | 257.5 kHz |
| 4 | ff_cold | 3.86 / 3.83 | 3.73 / 3.73 | 3.3% | 391.8 kHz | 403.3 kHz |
| 4 | ff_hot | 3.59 / 3.59 | 3.51 / 3.53 | 2.3% | 409.0 kHz | 420.5 kHz |
| 8 | tt | 4.63 / 4.64 | 4.53 / 4.60 | 2.1% | 327.0 kHz | 334.4 kHz |
| 8 | ss_cold | 6.10 / 6.09 | 5.96 / 6.03 | 2.3% | 251.9 kHz | 256.3 kHz |
| 8 | ss_hot | 5.74 / 5.74 | 5.66 / 5.70 | 1.3% | 269.4 kHz | 274.0 kHz |
| 8 | ff_cold | 3.46 / 3.48 | 3.32 / 3.45 | 4.1% | 420.0 kHz | 435.3 kHz |
| 8 | ff_hot | 3.34 / 3.36 | 3.27 / 3.34 | 2.1% | 436.9 kHz | 452.1 kHz |

model_settling (gain 4) and model_settling_g8 are the rising step's 100 |model - transistors| /
transistors, at most 15%: met at every corner and both gains on the schematic. The model's
bandwidth is 1 to 3.5% below the clbw bench's at each corner and gain; model_bandwidth and
model_bandwidth_g8 (at least 200 kHz) are met, least 237.2 kHz (gain 4) and 251.9 kHz (gain 8)
at ss_cold.

What the model does not follow: the peak of the divider-lag overshoot on the rising edge. Read
from run M's step and the model's response at each corner, the model's rising peak is 3 to
8 mV below the transistors' (gain 4, tt: 23.8 against 27.9 mV; gain 8, tt: 27.4 against
32.8 mV) and its falling one within 2 mV; at gain 8, ff_cold the transistors peak at 83 mV,
1.2 us after the edge, against the model's 18 mV (larch design failures, entry 27). The
settling time, set by the tail, is within 4.1% there.

Runs (2026-12-25, every block a schematic: the drawn core predates the gain-8 schematic, so no
figure of this section is from an extracted layout):

- M: `signoff sim signoff/larch.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0
  --schematic -j 2`; the rows at g8 = 1 make it run each corner at both gains.
- C: `signoff sim signoff/larch.toml clbw --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic
  -j 2`, both gains likewise.
- N: `signoff sim signoff/larch.toml noise --corner tt --schematic -j 2`, both gains.

Gain error at every input and settling against step size at both gains, per corner:
the larch model records (generated by `make model-records`, from the same bench on the schematic).

## 10 The gain-8 setting

The pin g8 (1.8 V static logic, high = gain 8) goes to the divider and the core; each makes its
complement with its own inverter of 0.42/0.5 devices, which draws no current between edges.
What it switches:

| block | gain 4 (g8 low) | gain 8 (g8 high) | section |
|---|---|---|---|
| larch_fb | fb4 (12 of 16 units) to inm | fb8 (14 of 16 units) to inm | 5 |
| larch_core | Cc = 4 units (2.0 pF): cz2 tied to out by xbn, xbp | Cc = 2 units (1.0 pF): cz2 tied to cz by xks, the open units shorted | 4, 11 |

So beta gm1 / Cc, and with it the crossover, the phase margin, the bandwidth and the slew rate
Itail / Cc of the loop, are those of gain 4; the loop gain is 6 dB lower (A = 75.8 to 81.5 dB,
1/(beta A) <= 0.13%, G1) and the divider's noise lower (section 8). Inputs 0.025 to 0.175 V give
out 0.2 to 1.4 V. Whole circuit from enable with g8 high: worst |out - 8 vin| 0.50 to 1.31 mV over
five levels at the five corners (a run of function, startup, disabled, loop and settle at the
five corners and both gains with the en pull-down of section 10, schematic), start-up from en
within 0.01 us of gain 4's (G1).

**Changing gain while running.** The gswitch bench toggles g8 with the input held (inp 0.15 V,
out 0.6 V at gain 4 and 1.2 V at gain 8), both ways, and toggles it back (G5, schematic):

| corner | 4 to 8 | 8 to 4 | back to 4 | back to 8 | worst \|out - G vin\| after | round trip |
|---|---|---|---|---|---|---|
| tt | 4.32 us | 4.28 us | 4.28 us | 4.32 us | 0.49 mV | 0.0003 mV |
| ss_cold | 5.73 us | 5.68 us | 5.68 us | 5.73 us | 0.26 mV | 0.0002 mV |
| ss_hot | 5.44 us | 5.37 us | 5.37 us | 5.44 us | 0.67 mV | 0 mV |
| ff_cold | 3.15 us | 3.19 us | 3.19 us | 3.15 us | 0.29 mV | 0.001 mV |
| ff_hot | 3.06 us | 3.06 us | 3.06 us | 3.06 us | 1.13 mV | 0 mV |

X stays between 0.48 and 0.76 V through every edge: it never latches at either rail. The
round trip returns out to within 1 uV of its value before, so nothing of one setting is held
into the other. With the switches of section 11 (P1): 3.08 (ff_hot) to 5.75 us (ss_cold), worst
error 1.13 mV, round trip within 1 uV, X between 0.48 and 0.76 V.

**Gain and input together.** A multiplexed sensor changes the input as g8 changes. The gstep
bench raises g8 at the input's edge, out 1.4 V at gain 4 to 0.2 V at gain 8 and 0.2 V to
1.4 V: 3.48 (ff_hot) to 6.19 us (ss_cold), X no lower than 0.28 V (G5), and 3.49 to 6.19 us, X
no lower than 0.28 V, with the switches of section 11 (P1). This is the case that the open
units' switch is for. In the design before section 11 a transmission gate tied their top
plates to out at gain 8: with its gates tied off the units opened at g8's edge holding
cz - out = -0.8 V, their plates fell below vss with out, and the first case took 9.3 to
14.4 us (section 4; larch design failures, entry 32); the planted fault tg_gates_tied_off was
that slip, written for that design, and went with its devices. In the built core xks shorts the
open units at cz, and both plates stay at cz. The same slip on xks (its gate tied off) moves
gain_step and settling_fall at gain 8 by under 0.4 us: with cz2 floating the open units hang
from cz through about 20 fF and hold nothing that drifts, so no row catches it and no planted
fault stands for it (larch design failures, entry 53).

**Disabled.** With en low the core's pull-down xdx holds x at vss, so M6 is off and out sees
the divider alone whatever drives it, at either gain (larch design failures, entry 28).

## 11 Supply rejection

The psrr bench (benches/psrr.sp) drives vdd with an AC source and reads out at out = 0.2, 0.8
and 1.4 V, source to out and vdd to out in two AC runs at each level; en and g8 come from the
vdd node itself, as an MCU on the same supply drives them, so a high logic pin carries the
ripple. Input-referred rejection is the ratio of the two transfers:

    PSRR = |out / v_in| / |out / v_dd|                                   (11.1)

The project's rows hold it at 1 kHz (at least 90 dB) and at 100 kHz (at least 55 dB), least of
the three levels, every corner, both gains (larch design review, R25 and R30). Beside the
figures the bench prints the 100 kHz ripple, in dB of vdd's, of vdd - vbp, t, x, cz and fb at
out = 0.8 V, which names the path.

The design before this section (P0):

| corner | 1 kHz, gain 4 / 8 | 100 kHz, gain 4 / 8 | vdd - vbp, t, x, cz, fb at 100 kHz, gain 4 |
|---|---|---|---|
| tt | 89.6 / 97.1 dB | 48.8 / 56.1 dB | -36.8, -36.8, -37.2, -37.0, -56.4 dB |
| ss_cold | 88.1 / 95.0 dB | 47.2 / 54.0 dB | -35.3, -34.6, -35.3, -35.2, -53.6 dB |
| ss_hot | 88.7 / 90.7 dB | 48.3 / 55.3 dB | -35.5, -36.2, -35.9, -35.7, -55.4 dB |
| ff_cold | 90.5 / 97.9 dB | 49.8 / 57.3 dB | -38.4, -38.1, -38.4, -38.1, -57.8 dB |
| ff_hot | 91.1 / 98.2 dB | 50.6 / 58.1 dB | -38.3, -39.1, -38.7, -38.4, -58.9 dB |

### 11.1 The switches' gates

At gain 4, g8b is vdd through the g8 inverters' pfets, and at gain 8 g8 is the MCU's high,
vdd: the gate of every on switch carries the ripple and couples it into the channel's node
through its gate-to-channel capacitance. Below the crossover the loop holds fb at inp and x
where M6 needs it, so a current into fb leaves through R1 and one into x or cz must be answered
by the pair:

    v_in = i_fb (R1 || R2)                                              (11.2)
    v_in = i_x / g_m1                                                   (11.3)
    i = 2 pi f C_gc v_dd                                                (11.4)

Given: C_gc = 4.21 fF for the tap switch xs4 (nfet 1/0.5), 42.1 fF for Msw (nfet 10/0.5), the
series switch of Cc at cz, 0.63 fF at the minimum size 0.42/0.15 (P2, single-device AC runs at
tt, within 1% at ss_cold and ff_hot); R1 || R2 = 562 kOhm at gain 4; g_m1 = 19.8 uS (OP).
Then at 100 kHz xs4 gives 1.49e-3 of v_dd (-56.6 dB) and Msw 1.34e-3 (-57.5 dB), in phase
(hand); with the path of section 11.2 (about -61 dB) the sum is -48.4 dB against 48.8 dB
measured at tt (P0). With the gates of xs4, xs8, Msw and the gain-8 transmission gate held at a
quiet copy of their level: 60.0 dB at tt and 57.0 dB at ss_cold, gain 4; 61.4 and 58.5 dB at
gain 8 (P2).

### 11.2 The second path: vbp's lag and the copies' ripple

With quiet gates a path 7 dB worse than the gain-4 design's remains. The ripple prints name it:
vdd - vbp is -36.8 dB at 100 kHz against -45.6 dB at 1 kHz (tt, P0, P2), and t, x and cz follow
it within 1 dB. vbp is the diode node of the reference (section 1): a conductance g_vbp to vdd
and a capacitance C_ss to nodes that do not follow vdd (vss, out, t):

    v_sg / v_dd = (G_0 + j 2 pi f C_ss) / g_vbp                         (11.5)
    g_vbp = g_m4 (1 - L),   L = g_m2 / (1 + g_m2 R) / g_m1,ref           (11.6)

Given: g_m4 = 7.7 uS, M2 (eight units) 11.2 uS, M1 of the reference 10.4 uS, R = 157 kOhm (OP);
C_ss: the top's vbp wire 30 fF, the eight K units' drain junctions about 40 fF (kit junction
capacitance of 2.9 um^2 and 20.6 um each), the copies' gate-drain overlaps 24 x 0.72 fF (OP);
G_0 / g_vbp = 0.52%, the reference's own supply sensitivity (1 kHz, P2).
Then L = 4.06 / 10.4 = 0.39 and g_vbp = 4.7 uS; 2 pi f C_ss / g_vbp = 1.2% at 100 kHz for
C_ss = 88 fF (hand), the quadrature part of 1.45% at 54 deg measured at tt (P0); 100 fF more on
vbp reads 2.6% (P2), as (11.5) gives.

Every copy of the VBP unit then carries a current ripple g_m v_sg. Two of them reach the input,
with opposite signs. The tail's moves t by dI5 / (2 g_m1); M2's gate capacitance, all of it to
t (source and well), puts that into fb, and the mirror's lag at f / f_m passes the other half of
dI5 to x. M7's must be taken by M6, so x moves by dI7 / g_m6, and the pair supplies the charge
that moves x through Cc and C_1:

    v_in,tail = (g_m5 v_sg / (2 g_m1)) (2 pi f C_gg2 (R1 || R2) + f / f_m)    (11.7)
    v_in,M7 = 2 pi f (Cc + C_1) (g_m7 / g_m6) v_sg / g_m1                     (11.8)

Both vanish at low frequency, where the ripple scales every branch alike and the ratios of
sections 2 to 6 hold: with the gate of M5 or M7 alone fed from vdd's ripple the rejection at
1 kHz is 89.5 or 91.4 dB, with both 112.9 dB (tt, P2).

Given: C_gg2 = 0.256 pF, g_m5 = 38.4 uS, g_m1 = 19.8 uS, g_m7 = 131 uS, g_m6 = 146 uS (OP);
f_m = 2.4 MHz (section 2); Cc + C_1 = 2.5 pF, R1 || R2 = 562 kOhm at gain 4; v_sg = 1.45% (P0).
Then at 100 kHz, gain 4, the tail gives 1.27e-3 through fb and 0.59e-3 through the mirror,
1.86e-3 (-54.6 dB), M7 1.03e-3 (-59.7 dB), and the two leave 0.83e-3 (-61.6 dB) (hand).
Measured with the gates quiet (P2):

| 100 kHz, gain 4 | tt | ss_cold |
|---|---|---|
| tail alone (M7's gate fed from vdd's ripple) | 54.4 dB | 50.9 dB |
| tail alone, inm from an ideal out/4 (the mirror's part) | 63.9 dB | |
| M7 alone (M5's gate fed from vdd's ripple) | 60.7 dB | 56.3 dB |
| both, as built | 60.0 dB | 57.0 dB |
| neither | 74.9 dB | 70.5 dB |

The tail's term is the larger by about 2 (hand 1.8): the second path is the tail's ripple,
from vbp's lag behind vdd, reaching fb through t and M2's gate, partly offset by M7's. At gain 8
R1 || R2 is 328 kOhm and Cc 1.0 pF, and the measured terms are 57.0 and 66.4 dB, 61.4 dB
together (tt, P2). By (11.8) the first cut's Cc of 3.3 pF made M7's term 1.5 times larger and
nearly equal to the tail's, which would account for the gain-4 design's 7 dB (hand; not
run).

Levers on the second path, on copies of the built design with the top's vbp wire to vss, at
ss_cold (P3, `signoff sim` of psrr):

| lever | gain 4 / gain 8 | what it costs |
|---|---|---|
| none | 55.7 / 57.1 dB | |
| the top's vbp wire over a vdd n-well (its 30 fF to vdd, not vss) | 57.0 / 58.6 dB | routing only; built |
| the K units' drain junctions off vbp (a cascode's upper bound) | 57.1 / 58.7 dB | larch_bias; not built |
| 5 pF and 10 pF from vbp to vdd | 57.2 and 59.0 / 58.7 and 60.6 dB | area; start-up not run |
| Cx = 0.5 pF from x to vss, so that M7's term grows with (11.8) | 56.9 / 59.2 dB | kick recovery up to +2.2 us, gain step +1.6 us at ss_cold |
| M5 and M7 behind 1 MOhm with 2 pF to vdd | 58.6 / 61.1 dB | the reference no longer starts |

Cx balances (11.7) against (11.8) at about 2 pF by hand and by a sweep (P2), but any
capacitance on x slows its large-signal swing: 0.5, 0.7 and 1.0 pF gave 56.9, 57.3 and
57.8 dB at ss_cold, gain 4, and read Rz g_m6 at gain 8 down to 1.514, 1.506 and 1.494 (row 1.5);
the rising gain step took 7.57 to 7.78 us against 5.96 us, and kick recovery 5.20 against
3.74 us at tt, gain 4 (P3). It is not built (larch design failures, entries 36 and 39). The
filtered gates took the core's 2 pF of gate capacitance off vbp, which the reference's start-up
appears to need (section 1; larch design failures, entry 37).

### 11.3 Switches and gate drive

No on switch's gate carries vdd onto cz or x; the divider's two carry 0.63 fF each:

| device | size | at gain 4 | at gain 8 | reason |
|---|---|---|---|---|
| xbn | nfet_01v8_lvt 4/0.15 | on, gate g8b (vdd) | off, gate vss | ties cz2, the switched units' bottom plates, to out, which the loop drives: its gate's ripple lands on out |
| xbp | pfet_01v8_lvt 8/1, two fingers | on, gate g8 (vss) | off, gate vdd | out up to vdd; l = 1 for its off current at 85 C; cz2 on the inner diffusion |
| xks | nfet_01v8_lvt 0.42/0.15 | off, gate vss | on, gate vz | Kelvin: shorts the open units' plates at cz and then carries no current; minimum |
| xk1, xk2 | pfet_01v8_lvt 0.42/0.35, nfet_01v8 0.42/0.5 | gk = vss | gk = vz | xks's gate from vz, Mz's gate, not from vdd: xks is biased as Mz |
| xs4, xs8 | nfet_01v8 0.42/0.15 | xs4 on, gate g8b (vdd) | xs8 on, gate g8 (vdd) | Kelvin taps (section 5): minimum, 0.63 fF against 4.21 fF at 1/0.5 |

The transmission gate's on-resistance over out (P2, single-device DC runs):

| corner | 0.2 V | 0.8 V | 1.0 V | 1.2 V | 1.4 V |
|---|---|---|---|---|---|
| tt | 0.20 kOhm | 0.50 kOhm | 1.39 kOhm | 2.71 kOhm | 1.95 kOhm |
| ss_cold | 0.21 kOhm | 3.39 kOhm | 7.95 kOhm | 2.97 kOhm | 1.85 kOhm |
| ff_hot | 0.20 kOhm | 0.32 kOhm | 0.45 kOhm | 0.91 kOhm | 1.79 kOhm |

By (4.9) R_on / 4 adds 0.05 kOhm to R_z at out = 0.2 V, where R_z g_m6 is greatest, and up to
2 kOhm at ss_cold mid-scale, where it is least; R_on Cc/2 puts its pole at 20 MHz or above
(hand). The loop bench reads Mz alone, as it did with Msw, but its reading at gain 4 is 2.7%
lower than before: 1.860 against 1.911 at tt, out = 1.4 V (P1; P3, the design before). Msw's
gate and junctions put about 50 fF from cz to ground, which the reading took in; 50 fF added
back at cz reads 1.904 (P3, tt). Mz is unchanged.

- xks's gate: vz is 1.2 V above vss and its ripple is -31 dB of vdd's at 100 kHz (P2); with
  its source at x's level xks conducts as Mz does, about 34 kOhm by the ratio of W/L, 2.8
  against 6.45 (hand), so it shorts 1 pF in tens of nanoseconds. xk1 and xk2 sit at the end of
  the core's netlist, after the devices that set R_z, so those keep the fixed-seed draws of the
  design before this section (section 11.4).
- The switched plates' node keeps the name cz2, which the benches' nodesets name (larch design
  failures, entry 35).
- xbp at 8/0.35 passed out's level into cz2, and so into cz at gain 8, as a subthreshold
  current that its gate, at vdd, modulated: psrr_1k read 85.3 dB at ss_hot, gain 8,
  out = 1.4 V, against 91.4 dB with quiet gates (P2). At l = 1 it reads 91.2 dB (larch design
  failures, entry 38).
- At gain 8 cz2's junction to xbp's well couples vdd into cz: with xbp at 16/1 (an inner
  diffusion of 8 um) 58.7 dB at ss_cold, gain 8, at 8/1 59.2 dB (P3).
- The divider's ports are out, inm, g8, vdd and vss, and none carries a level that does not
  follow vdd, so the tap switches keep vdd on their gates and are made minimum. Their share at
  ss_cold: 57.0 / 58.6 dB against 58.5 / 59.5 dB with their gates quiet, gain 4 / 8; at 1/0.5,
  51.4 / 54.4 dB (P3). The planted fault tap_switch_wide draws xs4 at 1/0.5 again.

### 11.4 Result

Built design (P1, schematic):

| corner | 1 kHz, gain 4 / 8 | 100 kHz, gain 4 / 8 | vdd - vbp, t, x, cz, fb at 100 kHz, gain 4 |
|---|---|---|---|
| tt | 100.9 / 101.6 dB | 59.9 / 61.4 dB | -38.9, -38.5, -39.2, -39.1, -65.1 dB |
| ss_cold | 97.9 / 98.5 dB | 57.0 / 58.6 dB | -37.3, -36.1, -37.2, -37.2, -59.4 dB |
| ss_hot | 93.4 / 91.2 dB | 59.2 / 60.6 dB | -37.6, -37.8, -37.8, -37.8, -61.7 dB |
| ff_cold | 101.1 / 101.9 dB | 60.9 / 62.7 dB | -40.6, -39.7, -40.3, -40.3, -69.5 dB |
| ff_hot | 101.7 / 101.9 dB | 62.4 / 64.1 dB | -40.6, -40.7, -40.6, -40.6, -71.1 dB |

- The 1 kHz floor is ss_hot, gain 8, out = 1.4 V: M7 at V_SD = 0.22 V (section 3) passes vdd
  through its output conductance, and the loop gain is 6 dB lower at gain 8; quiet gates read
  91.4 dB there too (P2).
- 100 kHz at ss_cold, gain 4 has 2.0 dB over its row. The extraction of the core as drawn
  before this section puts 30 fF more on vbp (15.7 fF to out, 4.9 fF to t, 7.6 fF to vss,
  besides 32 fF to vdd), and vdd - vbp then reads -33.6 dB at ss_cold against -35.3 dB on the
  schematic (P5): about 1.7 dB of the margin, unless the redrawn core routes vbp over vdd and
  away from out. The redrawn core does (larch layout document): vbp's capacitance to nets that
  do not follow vdd is 5.6 fF, and the row reads 55.6 dB at ss_cold on the extraction of the
  whole design of section 13 (J2), 56.0 dB on its schematic (J1): the margin that is left is
  0.6 dB, and the reason is section 12's added devices, not the drawing (section 13).
- Every other row holds at both gains (P1), within 1% of G1, G5 and the kick bench on the
  design before this section (P3), but kick at ss_cold, gain 4 (6.44 against 6.71 us) and the loop
  bench's Rz g_m6 at gain 4 (section 11.3): phase margin 93.1 (ff_cold) to 102.8 deg at gain 4
  and 87.4 to 96.0 deg at gain 8; bandwidth 239.9 (ss_cold) to 418.3 kHz and 255.7 to
  450.1 kHz; rising settling 6.55 us at ss_cold, gain 4; kick 2.59 to 7.20 us; gswitch 3.08 to
  5.75 us; gstep 3.49 to 6.19 us; noise 143.3 nV/rtHz at ss_hot; Rz g_m6 1.534 (ss_cold,
  gain 8) to 2.623 (ff_hot, gain 4); disabled current 0.57 nA at ff_hot; the model's settling
  within 1.3 to 4.1% of the transistors' and its bandwidth 236.2 to 435.2 kHz.
- 30 samples at tt (P4): offset |mean| + 3 sigma 3.14 mV as before; Rz g_m6 mean - 3 sigma
  1.534 and 1.531, mean + 3 sigma 2.885 and 2.862 (gain 4 and 8; 1.575, 1.534, 2.964 and 2.867
  before): the same draws, mean and sigma 2.7% lower at gain 4 with the reading (section 11.3)
  and unchanged at gain 8; gain error |mean| + 3 sigma 0.227% and 0.455% (0.258% and 0.350%
  before). The
  divider's matching is unchanged: the design before this section with the built divider
  draws 0.350% again, to four digits, while the same design with three inert devices appended
  to its core reads 0.330%. The core's two added devices move the divider's fixed-seed draws;
  the extraction's device order moves them again in the sign-off.

## 12 The rail-to-rail span

The output span is out = 50 mV to vdd - 50 mV at both gains, vdd each corner's own (larch
architecture, "Second gain and the wider output span"): gain error over it at most 0.5%, the
loop's phase margin at least 55 deg with 5 pF and with 0.5 pF and R_z g_m6 inside 1.5 to 3 at
its ends, the function at both ends within 15 mV, the output within 20 mV of each rail with the
input overdriven; as a stretch, the gain error from 25 mV. Rows span_gain_error,
span_gain_error_25mv, span_phase_margin, span_phase_margin_light, span_rz_gm6_low,
span_rz_gm6_high, span_function, swing_low and swing_high; their test conditions are in the
larch test conditions. Every figure of this section is from the schematic.

### 12.1 Which device leaves saturation

At the top M7 runs at V_SD7 = 50 mV, at the bottom M6 at V_DS6 = 50 mV, both under the 4 U_T of
(7.4). In weak inversion

    I_D = I_sat (1 - exp(-V_DS / U_T))                                  (12.1)

Given: U_T = 25.9 mV at 27 C, 20.1 mV at -40 C, 30.9 mV at 85 C.
Then a unit keeps 0.855 of its current at 50 mV at tt, 0.92 cold and 0.80 hot (hand). The units
sit nearer moderate inversion and lose more: with the design of section 4, at tt, I_6 is
5.48 uA at out = vdd - 50 mV against 7.37 uA at 0.8 V (0.74), and at out = 50 mV M6 holds
7.70 uA only with V(X) 23 mV higher, 0.620 V against 0.597 V (OP12).

### 12.2 What R_z g_m6 does there

With M6r's gate-source voltage V(r6) at I_z and M6's V(X) at I_6, (4.5) becomes, in weak
inversion,

    g_z = n_z k g_m,zr exp( (V(r6) - V(X)) / (n U_T) )                  (12.2)
    R_z g_m6 ~ g I_6 I_6,sat(V(X)) / I_z^2                              (12.3)

I_6,sat(V(X)) is what M6 would carry saturated at its V(X), and g its gate transconductance
over a saturated device's at the same current (1 in weak inversion, under 1 in triode). I_z
enters twice: once through g_m,zr, once through V(r6).

- Fixed I_z (two VBP units, section 4): at the top I_6 = I_6,sat falls to 0.74 of its middle
  value, so (12.3) falls to 0.74^2 = 0.55: 2.18 x 0.55 = 1.20 at tt (hand) against 1.20
  measured; at the bottom I_6 holds, I_6,sat rises by s and R_z g_m6 by g s = 1.27 (S0:
  1.12 to 1.20 at the top at every corner and gain, up to 3.10 at the bottom, ff_hot, gain 4).
- I_z from a replica of M6 on x (I_z = c I_6,sat): (12.3) is g I_6 / I_6,sat, 1 at the top,
  g / s at the bottom, where M6's triode makes s = 1.45 at tt: 0.57 to 0.73 of the middle (S1).
- The built bias: the replica clamped,

    I_z = min( c I_6,sat(V(X)), I_lim ),   I_lim = 1.1 I_u,   c I_6,sat = I_6/16 ~ 1.03 I_u   (12.4)

  Wherever M6 is saturated I_6,sat = I_6; at the bottom, where M6 is not, M7 is, and I_6 = I_7
  - I_div is a count of VBP units. So (12.4) is c I_6 at both ends within the clamp's
  headroom, and at the bottom (12.3) becomes g s (c I_6 / I_lim)^2 = 1.27 / 1.14 = 1.11 (hand).
  Device probes give R_z g_m6 = g_m6 / g_ds(Mz) = 2.49, 2.34 and 2.35 at out = 50 mV, 0.8 V
  and vdd - 50 mV (tt, OP12), against 2.76, 2.14 and 1.18 with the fixed I_z.

### 12.3 Loop gain the endpoint fit needs

The input that holds out at u is vin(u) = int beta_0 du + int du / A(u) + V_os, so the
endpoint slope from lo to hi is

    S = (hi - lo) / int_lo^hi ( beta_0 + 1 / A(u) ) du                   (12.5)

Given: A at out = 50 mV 43 to 56 dB and at vdd - 50 mV 50 to 57 dB, about 80 dB from 0.2 V (S4,
loop bench at span = 1; A rises about exponentially from each rail).
Then with 1/A log-linear between 50 mV and 0.2 V, int du/A over that end is 0.15 V x (7e-3 -
1e-4) / ln 70 = 2.4e-4 V at ss_hot, gain 8, the worst; the top end 0.17 V x 3.2e-3 / ln 55 =
1.4e-4 V and the middle about 1.0e-4 V, against beta_0 x 1.52 V = 0.19 V: 0.25% (hand, an upper
estimate from two levels a side, since A climbs faster than that between them); 0.154% measured
(S4). The span needs no more loop gain, so M6 and M7 keep their lengths. The model's (12.5) over
the span, from T_0 and beta_0 at nine levels from 25 mV to vdd - 25 mV (benches/model/span.sp),
is in the larch model records beside the transistors' fit from the same bench (M12): at 50 mV
from each rail 0.077 to 0.128% at gain 4 and 0.130 to 0.236% at gain 8 against the transistors'
0.068 to 0.079% and 0.112 to 0.154%; at 25 mV 0.121 to 0.452% against 0.107 to 0.372%. The model
reads 10 to 65% over the transistors, most at 85 C; 1/A log-linear between the levels is the
likeliest part of it, and no run separated it.

### 12.4 The nulling bias

| device | size | reason |
|---|---|---|
| M6x (xm6x1, xm6x2) | nfet_01v8 2/2, two units, gate on x, drain nx | M6's own unit at V(X): I_x = I_6/16 follows I_6 when M7 leaves saturation; own draws |
| Mpx, Mpz | pfet_01v8 4/8, diode on nx; copy into vz | 1:1, I_z = I_x; l = 8 puts them at g_m/I_D ~ 10, 1% of current a device; at ss_cold, out 0.8 V, Mpz keeps V_SD 0.31 V and M6x's drain sits at 0.31 V (OP12) |
| Mlx, Mlz | pfet_01v8 11/2, gates on vbl, in each mirror device's source | the clamp of (12.4), 1.1 VBP units; under it both sit in triode with equal drops, so the mirror stays 1:1 |
| Mla, Mna, Mnb, Mdl | pfet 2/16, nfet 2/8, nfet 2/8, pfet 2/16 | vbl = vbp at DC through an 18 nA turn (tt) (Mla and Mdl alike, so their length cancels), apart at AC: the clamp's triode gate charge stays off vbp and M7 (larch design failures, entry 45) |
| Mdl's switch xds, vbl's pull-down xdl | pfet and nfet 0.42/0.5, gates on enb | while en is low vbl sits at vss and Mdl has no supply, so at enable the clamps start open and Mdl brings vbl to vbp's level within about 1 us; left floating, vbl rose to 1.16 V and Mnb's 22 nA took 8 us to bring it down, with I_z and Mz off meanwhile (larch design failures, entry 48) |
| Mzr | nfet_01v8_lvt 2/2, one unit | Mz's length at I_z ~ 0.45 uA, the density of the two units at 0.9 uA it replaces; lvt: V_Z 1.14 V at tt, vdd - V_Z 0.36 V at ss_cold (0.33 before) |
| M6r | nfet_01v8 2/2, two units | M6's unit at I_6/32 each, M6's own density: V(r6) = V(X) |
| M6 | 32 units of 2/2 (16 before) | I_6/32 a unit, so two replica units carry I_z = I_6/16, about what a Miz unit carried; deeper weak inversion; gate 0.64 pF on x |
| Mz | nfet_01v8_lvt 12.0/2 (12.9 before) | 6 x Mzr: R_z g_m6 centred between the 30-sample rows on the extraction (section 13; 12.7 um, centred on the schematic's spread, missed rz_gm6_low_mismatch there) |

Iz no longer comes from VBP units (Miz is gone), so R_z g_m6 follows I_6 / I_z through the
replica alone: the divider's share of M7 and a change of the unit current leave it, which is
what the low-power mode needs (larch design review, R29; section 12.7).

### 12.5 Mismatch

The replica's and the mirror's errors move both I_z and V(r6), so they count twice in
(12.3):

    sigma(R_z)/R_z ~ (g_m/I_D) sqrt( 4 s_x^2 + s_6^2 + s_r^2 + s_zr^2 + s_z^2 ) (+) 2 sigma_mirror    (12.6)

Given: s = A_VT / sqrt(W L): M6x 1.19 mV (two units), M6 0.30 mV, M6r 1.19 mV, Mzr 2.73 mV (one
lvt unit), Mz 1.08 mV; sigma_mirror 1.4% for the pair; g_m/I_D = 20 /V (kit).
Then sigma(R_z)/R_z = 20 x 3.97 mV = 7.9% (+) 2.8% = 8.4% (hand); 7.8% for the least and 9.3%
for the greatest R_z g_m6 over 30 samples at tt (S5), against 6.1% in section 4. A replica of
one unit at I_6/16 (M6 of 16 units) gives 9.6% (hand), too wide for the window with the nominal
spread; two units at I_6/32 each is why M6 doubled.

### 12.6 Figures at five corners and both gains (S4, S5)

R_z g_m6 at out = 50 mV / 0.8 V / vdd - 50 mV (rows span_rz_gm6_low and
span_rz_gm6_high, 1.5 to 3):

| corner | gain 4 | gain 8 |
|---|---|---|
| tt | 2.27 / 2.11 / 2.13 | 2.01 / 1.83 / 1.85 |
| ss_cold | 2.17 / 2.01 / 2.11 | 1.93 / 1.76 / 1.85 |
| ss_hot | 2.37 / 2.19 / 2.13 | 2.13 / 1.93 / 1.90 |
| ff_cold | 2.14 / 1.95 / 2.08 | 1.87 / 1.64 / 1.75 |
| ff_hot | 2.40 / 2.21 / 2.16 | 2.11 / 1.88 / 1.85 |

Least 1.64 (ff_cold, gain 8, 0.8 V), greatest 2.40 (ff_hot, gain 4, 50 mV); at out 0.2, 0.8 and
1.4 V 1.95 to 2.26 at gain 4 and 1.64 to 2.00 at gain 8. The gain-8 reading is 10 to 14% lower
than gain 4's, against 2.5% in section 4, while g_m6 / g_ds(Mz) of the devices is the same at
both gains (OP12): the KCL at out reads Cc 18% over the two units at gain 8 (1.18 against 1.00
pF, tt, a copy of the loop deck with a sense source on the units), and the gap closes when vz is
held at AC (1 uF on vz in a copy of the deck): the replica makes vz follow x at about twice
v(x), and that motion reaches the reading through Mz's gate. Under mismatch at tt (S5): the
least R_z g_m6 has mean - 3 sigma 1.580, the greatest mean + 3 sigma 2.867.

| row | gain 4 | gain 8 | limit |
|---|---|---|---|
| span_gain_error | 0.068 (ss_cold) to 0.079% (ss_hot) | 0.112 (ff_cold) to 0.154% (ss_hot) | 0.5% |
| span_gain_error_25mv (stretch) | 0.107 to 0.191% | 0.185 to 0.372% (ss_hot) | 0.5% |
| span_phase_margin (least of the three levels) | 89.0 (ff_cold) to 93.7 deg | 88.0 (ff_cold) to 92.3 deg | 55 deg |
| span_phase_margin_light | 93.5 to 95.9 deg | 92.5 to 94.1 deg | 55 deg |
| span_function | 1.12 (ss_cold) to 2.33 mV (ff_hot) | 1.91 to 4.47 mV (ff_hot) | 15 mV |
| swing_low | 1.28 (ss_cold) to 6.24 mV (ff_hot) | 1.32 to 6.63 mV (ff_hot) | 20 mV |
| swing_high | 2.68 to 3.70 mV (ff_cold) | 2.69 to 3.70 mV | 20 mV |

The function's error at the top level is the gain error at out = vdd - 50 mV and the offset:
out reads 4.5 mV under 8 vin at ff_hot, gain 8.

### 12.7 What it costs, and low power

Against the design of section 4 (G1, G3, G4), the same benches (S4, S5):

- supply at ff_hot 15.87 uA against 15.67 (row supply_all_corners, 16 uA): each of the two
  branches carries I_6/16 = (17 I_u - I_div)/16, 1.06 units at out = 0.2 V, and 5% more there,
  where M6's V_DS is 0.2 V (0.671 uA against 0.605 uA a Miz unit, OP12 at ff_hot); the turn
  draws 46 nA;
- M6 at half its density sits 34 mV lower in V(X) than M3's drain, so the systematic offset is
  -0.17 mV at tt (0.07 before); offset |mean| + 3 sigma 3.38 mV (S5);
- M6's doubled gate on x: settling at ss_cold 7.02 us rising (6.54 before), kick 6.76 us,
  closed-loop bandwidth unchanged (240.4 kHz at ss_cold);
- worst |out - G vin| after a gain change 3.17 mV at ff_hot (1.13 before): gain 8 at out
  1.2 V with that offset.

Low power (larch architecture, "Low-power mode"): I_lim halves with the unit current, and the
replica's c I_6 falls about 8% further below it (the divider's current does not halve), so the
middle and top stay on the replica and R_z g_m6 keeps its value; at the bottom the clamp sits
about 20% over c I_6 and (12.3) reads about 10% lower. Not run: the lp pin is not built.

## 13 The three changes together

Sections 1.2, 11 and 12 were each sized on the design of sections 1 to 10 with that change
alone. Joined, two things moved that no section saw apart.

**Wake-up.** With the replica's clamps gated from vbl, the wakeup row read 12.42 us at ss_hot,
gain 4, and 9.59 us at tt (J0), against 7.54 us with section 1.2's reference alone (E1): vbl
floats up to 1.16 V while en is low, and after en rises only Mnb's 22 nA brings it down to its
0.69 V,

    t_vbl ~ C_vbl dV / I_nb = 0.4 pF x 0.47 V / 22 nA ~ 8.5 us                     (13.1)

(hand), all of which time the clamps hold I_z near zero, Mz is off and Cc hangs from X through
nothing. xdl holds vbl at vss while en is low and xds cuts Mdl's source then, so no current
flows through them; at en Mdl pulls vbl up through its strong-inversion current and settles on
its own g_m:

    tau_vbl = C_vbl / g_m,dl = 0.4 pF / (22 nA / (1.3 x 25.9 mV)) ~ 0.6 us          (13.2)

(hand); at ss_hot, gain 4, vbl reads 0.617 V 1 us after en, 0.698 V after 2 us and within
4 mV of its 0.687 V after 3 us, where before the repair it was still at 0.91 V after 4 us (a
copy of the wakeup deck saving the core's nodes, schematic). Wake-up then reads 3.47 to 7.57 us
over the corners and both gains (J1), 3.55 to 7.02 us on the extraction (J2); the disabled
current is unchanged (0.61 nA at ff_hot, J1). The same repair on the drawing: larch
layout document, and larch design failures, entry 48.

**Supply rejection at 100 kHz.** 57.0 dB at ss_cold, gain 4, with section 11 alone (P1) became
56.0 dB joined (J0; 56.05 dB in J1). The ripple of vdd - vbp at 100 kHz reads -38.2 dB at out 0.8 V, 0.9 dB
less than in P1 (-37.3 dB), so the loss is not vbp's lag; t, x and cz read -37.1, -38.8 and
-38.7 dB. Section 12 changed what x and cz carry (M6 of 32 units, vz following x through the
replica), and that is where the other path of section 11.2 runs, but no run separated the cause.
The extraction of the redrawn core reads 55.67 dB (J2): 0.7 dB over the row, its thinnest
margin. Levers tried on copies of larch_bias at ss_cold, schematic (not built): the K units'
drains shared in pairs, +0.64 dB; 5 pF from vbp to vdd, +1.2 dB, with start-up at ss_hot
3.40 us and wake-up 10.6 us; 10 pF, +2.6 dB, with wake-up 13.5 us, over its row. The K units'
drain junctions are the lever for the reference's drawing.

**Figures (J1, schematic; J2, extracted; every row in the larch README and datasheet).** Every
row is met at every corner and both gains, on both. The ones nearest their limits:

| row | J2 worst (at) | J1 worst (at) | limit |
|---|---|---|---|
| psrr_100k | 55.67 dB (ss_cold, gain 4) | 56.05 dB (ss_cold, gain 4) | >= 55 dB |
| rz_gm6_low_mismatch / _high_mismatch | 1.546 / 2.943 (tt, mean -/+ 3 sigma) | 1.704 / 2.901 | 1.5 to 3 |
| supply_mismatch | 15.67 uA (ff_hot, gain 8, 30 samples) | 15.56 uA | <= 16 uA |
| noise (stretch) | 142.7 nV/rtHz (ss_hot) | 142.7 nV/rtHz | <= 150 |
| span_gain_error_25mv (stretch) | 0.432% (ff_hot, gain 8) | 0.428% | <= 0.5% |
| gain_mismatch_g8 | 0.375% (tt, 30 samples) | 0.440% | <= 0.5% |
| psrr_1k | 92.53 dB (ss_hot, gain 8) | 92.61 dB | >= 90 dB |
| rz_gm6_low_g8, span_rz_gm6_low | 1.73, 1.77 (ff_cold, gain 8) | 1.77, 1.77 | >= 1.5 |
| supply_all_corners | 14.83 uA (ff_hot, gain 8) | 14.83 uA | <= 16 uA |
| wakeup | 7.02 us (ss_hot, gain 4) | 7.57 us | <= 12 us |

Mz is 12.0 um: at 12.7 um, centred on the schematic's spread, rz_gm6_low_mismatch read 1.457 on
the extraction (larch design failures, entry 56). Me2 is 0.42/4 since the datasheet's disable
bench stopped at ff_cold with 1/0.5 (section 1; entry 57).

The offset under mismatch reads 4.11 mV on the schematic (|mean| + 3 sigma, J1) and 2.37 mV on
the extraction (J2), against 3.14 and 3.19 mV before this issue's devices: the devices added ahead of the pair in the netlist move the fixed seeds' draws
(O1: over 200 samples sigma 1.07 mV, |mean| + 3 sigma 3.31 mV on the schematic; the 200-sample
record on the extraction now reads sigma 0.903 mV and 2.95 mV, against 1.015 and 3.09 mV
before). The same holds for the divider's draws (section 11.4).

**Beyond the lock.** `make crossings` (2026-12-26, extracted) meets every row at its eight
crossings but two, both at 1.62 V and 85 C with a fast pfet (fs, and ff with low passives), gain
8: psrr_1k at out 1.4 V, 76.2 and 85.3 dB against 90, and the stretch row span_gain_error_25mv,
0.80 and 0.50% against 0.5%. The first is xbp's off current from out into cz at gain 8
(section 11.3; larch design failures, entry 58): a regular-Vt xbp lifts it to 92.2 dB but leaves
the transmission gate all but open at gain 4 mid-scale at ss_cold, so it is not built. Both stay
in the pending list.

R_z g_m6 under mismatch at gain 8 is held by no row (the mismatch rows run at gain 4, the
project's nominal setting); the loop bench reads it 10 to 14% low at gain 8 (section 12.6), and
on the drawing before xdl and xds its least had mean - 3 sigma 1.434 on the schematic and 1.369
on the extraction, 30 samples at tt (larch layout document): below the window's 1.5 by the
bench's reading, which the device-level figure does not share (section 12.6).
