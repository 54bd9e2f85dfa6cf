# larch — design

The design section of the larch datasheet: how each block's sizes follow from the two-stage
equations and the kit's devices. Sections 1 to 8 are at schematic level: none of their
figures is from an extracted layout. Section 9, the model, runs with the extracted core and
says so beside each figure. Equations are set out as in the Electronic Circuits 2 course notes, sections 7.2
(two-stage op amp), 9.5 (pole splitting) and 9.6 (lead compensation). Limits are the larch
specification's.

Every figure names its source in brackets:

| tag | source |
|---|---|
| hand | computed from the equations in this section |
| kit | the kit's gm/Id sweep (`make char`, `benches/char/gmid.sp`, tt, 27 C) or a single-device kit run at tt, 27 C |
| OP | operating point of the whole circuit, schematic, tt, 1.8 V, 27 C, out = 0.8 V (an ngspice run of the first cut) |
| S1 | `signoff run signoff/larch.toml`, the `make test` run of 2026-12-25, schematic, five corners; Cc was then one 3.30 pF MIM, now four units of the same total |
| S2 | `signoff sim signoff/larch.toml` of loop, clbw, settle and kick at the five corners, 2026-12-25, schematic, Cc as four units |
| S3 | `signoff sim signoff/larch.toml BENCH --corner tt`, every bench, 2026-12-25, schematic |
| S4 | `signoff sim signoff/larch.toml gain --corner ss_cold`, 2026-12-25, schematic |
| S5 | the same gain runs at tt and ss_cold with the bench's former device probes of BSIM4's vdsat, 2026-12-25, schematic |
| W | the function bench's waveform at tt (`make sim`), schematic |
| S6 | `signoff sim signoff/larch.toml loop` at the five corners, and at tt with `--samples 30`, 2026-12-25, schematic, with the nulling bias of two units |

Corners: tt (1.8 V, 27 C); ss_cold and ss_hot (ss, res and cap high, 1.62 V, -40 and 85 C);
ff_cold and ff_hot (ff, res and cap low, 1.98 V, -40 and 85 C).

## 1 Reference

A beta multiplier: NMOS M1 (one unit) and M2 (K = 8 units), nfet_01v8 10/2 in weak inversion,
M2's source on R; PMOS M3:M4 = 1:1, each the VBP unit (pfet_01v8 10/2), M4 the diode that sets
vbp. In weak inversion the difference of the two gate-source voltages falls across R:

    V(R) = V_GS1 - V_GS2 = n U_T ln K                                   (1.1)
    I_ref = n U_T ln K / R                                              (1.2)

so the gm of a device at a given inversion level tracks 1/R, free of threshold and mobility
(constant gm).

Given: n = 1.3, U_T = 25.9 mV, ln 8 = 2.08, I_ref = 0.5 uA a branch.
Then V(R) = 1.3 x 25.9 mV x 2.08 = 70 mV and R = 70 mV / 0.5 uA = 140 kOhm (hand): four
res_high_po segments, w = 0.35 um, l = 34.5 um, about 1 kOhm per um, 141 kOhm with heads (hand).

- n = 1.3 is an effective factor: with M2's body at vss, deep weak inversion gives
  V(R) = U_T ln K; M1 at an inversion coefficient near 0.2 (0.1 uA per square) adds about 30%
  (hand). M2 runs at 0.0125 uA per square.
- K = 8 keeps M2 deep in weak inversion and V(R) large against the NMOS pair's offset: sigma
  ~1 mV with 20 um^2 devices is 1.5% of the current (hand).
- Read at tt: V(R) = 70.7 mV across a 141.2 kOhm replica, I_ref = 0.501 uA against a hand
  value (1.2) of 0.495 uA; a VBP unit on vbp carries 0.500 uA (S3, startup bench).
- Temperature: I_ref is PTAT over R (res_high_po tc1 +0.51e-3/K): about -19% at -40 C and
  +15% at 85 C (hand); 0.36 uA at ss_cold to 0.67 uA at ff_hot (S1).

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

Start-up from en: t_ref = 0.46 us at tt (S3), <= 0.77 us at every corner (S1); on a supply
ramp of 10 us with en high, 7.39 us at tt (S3), <= 8.51 us (S1). Limit 10 us.

**Enable.** Mi1/Mi2 (0.42/0.5, minimum width, low leakage) invert en; Me1 (pfet 1/0.5) pulls vbp,
about 4 pF of unit gates, to vdd and Me2 holds the NMOS gates at vss while en is low, and Mss cuts
the injector, so every branch and every VBP unit of the core is off. No lvt device lies in a
supply-to-ground path. Disabled current 0.085 nA at tt (S3), 0.53 nA at ff_hot (S1); stretch
limit 100 nA.

## 2 Input pair and mirror

The first stage is a PMOS pair M1/M2 with an NMOS mirror M3/M4, its tail M5 five VBP units
(2.5 uA). Its gain (course notes, section 7.2.1):

    A_v1 = g_m1 (r_o2 || r_o4)                                          (2.1)
    g_m1 = (g_m/I_D)_1 I_tail / 2                                       (2.2)

Given: I_tail = 2.5 uA, (g_m/I_D)_1 = 17.6 /V (OP).
Then g_m1 = 17.6 x 1.25 uA = 22 uS (hand); 21.9 uS (OP).

| device | size | reason |
|---|---|---|
| M1, M2 | pfet_01v8 80/1 | W L = 80 um^2: sigma(dVT) = 5.86 mV um / sqrt(80 um^2) = 0.66 mV (hand); 0.016 uA per square, weak inversion, g_m/I_D 17.6 (OP); n-well on the tail node t, so no body effect |
| M3, M4 | nfet_01v8 9/7 | W L = 63 um^2: sigma(dVT) = 3.36 / sqrt(63) = 0.42 mV (hand); density set so that V_GS3 = V_GS6 (section 6); g_m/I_D 17.5 (OP) |
| M5 | 5 VBP units, m = 5 | 2.5 uA; its internal mismatch moves only I_tail |

- The pfet_01v8's weak-inversion ceiling is about 18 /V (kit: 16.9 /V for 10/1 at 1 uA per
  10 um), not the 27 /V of a slope factor near 1.4: g_m1 is 22 uS, and the compensation and the
  second stage are sized from that figure.
- L = 1 um keeps V_SG1 near 0.9 V: at inp = 0.05 V, V_SD1 = 0.05 + V_SG1 - V(X) stays >= 0.26 V at
  85 C (OP, hand), while the tail keeps its headroom at inp = 0.35 V and -40 C (section 7). A
  160/0.5 pair gave 7.5% more g_m1 but lost the first stage's gain at ss_hot (larch design
  failures, entry 6).
- Mirror pole: g_m3 / (C_gg3 + C_gg4 + C_d2) = 21.8 uS / 0.74 pF = 4.7 MHz, with its zero at twice
  that, under 2 deg at the crossover (OP, hand).

## 3 Second stage and slew

M6 is 16 units of nfet_01v8 2/2 (the same unit as M6r, section 4); its load M7 is 17 VBP units.

    A_v2 = g_m6 (r_o6 || r_o7)                                          (3.1)
    I_6 = I_7 - I_div                                                   (3.2)

Given: I_7 = 17 x 0.5 uA = 8.5 uA, I_div = 0.07 to 0.47 uA (out = 0.2 to 1.4 V).
Then I_6 ~ 8.2 uA, 0.51 uA a unit; g_m6 = 161 uS (g_m/I_D 19.5), gate 0.32 pF (OP).

M6 is short and small so that the capacitance of X stays well under Cc (section 4); its V_DS,sat
~0.09 V holds out = 0.2 V in saturation (hand).

**Rising slew.** On the rising step the pair pulls X down no faster than I_tail/Cc; M7 must then
supply the load, Cc and the divider, or X collapses to vss and out overshoots (larch design
review, R4):

    SR = min( I_tail / Cc, (I_7 - I_div - I_tail) / C_L )               (3.3)
    I_7 - I_div >= 1.2 I_tail (1 + C_L / Cc,min)                        (3.4)

Given: I_tail = 2.5 uA, Cc = 3.30 pF (2.93 pF at cap low, kit), C_L = 5 pF, I_div = 0.47 uA.
Then (3.4) asks for 1.2 x 2.5 x (1 + 5 / 2.93) = 8.12 uA against I_7 - I_div = 8.03 uA: the
factor is 1.19 rather than 1.2 at cap low (hand). SR = min(0.76, 1.11) = 0.76 V/us (hand).

At out = 1.4 V and 1.62 V, V_SD7 = 0.22 V, twice the unit's V_SD,sat (hand); 0.22 V at ss_cold (S4).

**Settling.** Linear settling follows the slew: tau = 1 / (2 pi beta GBW) ~ 0.6 us at tt, 6.9 tau
~ 4.1 us to 0.1%, plus ~1.3 us of slewing: ~5.5 us at tt (hand), against the 12 us limit.
Simulated: 2.93 us at tt, with min v(X) 0.54 V, 0.31 mV of overshoot and 90% of the step at
1.69 us (S3); 2.39 to 4.40 us over the corners, ss_cold worst (S2). The kick of the ADC's own
5 pF recovers in 2.91 us at tt (S3) and 2.54 to 4.04 us over the corners (S2).

## 4 Compensation and nulling resistor

Miller compensation across M6 (course notes, sections 7.2.2 and 9.5) with a triode-MOS nulling
resistor Mz in series with Cc (section 9.6):

    GBW = g_m1 / (2 pi Cc)                                              (4.1)
    f_c = beta GBW,  beta = 1/4                                         (4.2)
    p_2 = g_m6 Cc / (C_1 C_2 + Cc (C_1 + C_2))                          (4.3)
    z   = 1 / (Cc (R_z - 1/g_m6))                                       (4.4)

Given: g_m1 = 21.9 uS, Cc = 3.30 pF, g_m6 = 161 uS, C_2 = 5.2 pF, C_1 = 0.5 pF (mostly M6's gate,
0.32 pF) (OP).
Then GBW = 21.9 uS / (2 pi x 3.3 pF) = 1.06 MHz and f_c = 264 kHz (hand); 245 to 247 kHz at tt
(S3). p_2 = 3.9 MHz, 15 x the crossover, about 4 deg (hand). With R_z g_m6 = 2.2,
z = g_m6 / (1.2 Cc) = 6.5 MHz in the left half-plane (hand).

Cc is four cap_mim_m3_1 units of w = 20, l = 20.35 um, 2 fF/um^2 x 20.15 x 20.5 um^2 = 0.826 pF
each, 3.30 pF in all (hand); the kit's generator draws at most 30 um a side. Top plates on the
inner node cz, bottom plates (metal 3, the larger parasitic) on out, which is driven.

Phase margin at 5 pF, out = 0.2, 0.8 and 1.4 V: 74.6 to 75.8 deg at tt (S3), 72.8 (ff_cold) to
75.1 deg over the corners (S2); limit 55, design target 65.

**Nulling resistor.** Mz (nfet_01v8_lvt 12.9/2) sits in triode with V_DS = 0: its source and
drain at V(X) = V_GS6, its gate at V_Z = V_GS(M6r) + V_GS(Mzr). M6r is two units of M6 (2/2 each)
at I_z = 1 uA, so at M6's current density, and V_GS(M6r) = V(X); Mz's V_GS then equals that of
the diode Mzr (two units of lvt 2/2). A channel at V_DS = 0 conducts as its source
transconductance, n_z times the g_m of a saturated device at the same V_GS:

    g_z = n_z k g_m,zr,   k = (W/L)_z / (W/L)_zr                        (4.5)
    g_m,zr = I_z (g_m/I_D)_zr,   g_m6 = I_6 (g_m/I_D)_6                 (4.6)
    R_z g_m6 = (I_6 / I_z) (g_m/I_D)_6 / ( (g_m/I_D)_zr n_z k )         (4.7)

free of threshold and mobility; I_6/I_z comes from unit counts of the same VBP unit. In strong
inversion (4.7) becomes the larch architecture's sqrt((W/L)_6 I_6 (W/L)_zr / I_z) / (W/L)_z / sqrt(n_6 n_z).

Given: M6 and Mzr near weak inversion, (g_m/I_D)_6 ~ (g_m/I_D)_zr ~ 20 /V (kit); n_z = 1.15 (lvt
at V_SB = 0.6 V); I_6 / I_z = 8.2 / 1.0 = 8.2; (W/L)_zr = 2 x 1 = 2, so k = 6.45 / 2 = 3.2.
Then R_z g_m6 = 8.2 / (1.15 x 3.2) = 2.2 (hand); 1.92 to 2.46 over out = 0.2 to 1.4 V at tt (S6).

- Centred in the 1.5 to 3 window: the product moves about x1.7 over corners and output levels
  (M6's V_GS shifts ~11 mV from out = 0.2 to 1.4 V and Mz, near weak inversion, follows
  exponentially): 1.59 (ss_cold, out 1.4 V) to 2.67 (ff_hot, out 0.2 V) over the corners (S6).
- Mzr (lvt 2/2 units, Mz's length, 0.25 uA per square, g_m/I_D 20 (OP)) sits near M6's inversion
  level so that (4.7) holds over temperature; its source at V_GS(M6r) = V(X) gives it Mz's body
  effect.
- lvt Mz and Mzr keep V_Z low: 1.19 V at tt (OP); V_DD - V_Z = 0.61 V at tt (S3) and >= 0.32 V at
  ss_cold (S1), where a regular Mzr would leave ~0.1 V for the I_z units (kit, larch design
  review, R7).
- Mz's gate (0.15 pF) sits at V_Z; half of it loads X (hand).
- Earlier sizings missed the window (larch design failures, entry 5).

**Mismatch of the nulling bias.** R_z follows the V_GS difference between Mz and Mzr and between
M6r and M6, about 2% of R_z a millivolt near weak inversion (g_m/I_D ~ 20 /V), and the ratio
I_6/I_z directly:

    sigma(R_z)/R_z ~ sqrt( sum_i ( (g_m/I_D) A_VT,i / sqrt(W L)_i )^2 + sigma(I_z/I_6)^2 )   (4.8)

Given: A_VT 5.46 mV um (nfet_01v8_lvt), 3.36 mV um (nfet_01v8), 5.86 mV um (pfet_01v8, the I_z
units, 2.2% of current for one 10/2 unit) (kit model cards).
Then with one unit each of Mzr, M6r and I_z (the first cut): Mzr 5.5%, M6r 3.4%, Mz 2.2%,
I_z 2.2%, M6 0.8%: 7.2% (hand); 7.5% over 30 samples at tt, mean + 3 sigma of the greatest R_z
g_m6 3.11 against 3 (S6). With two units each (now): Mzr 3.9%, M6r 2.4%, I_z 1.6%, Mz 2.2%:
5.4% (hand); 6.0% over 30 samples, mean + 3 sigma 2.92 and mean - 3 sigma 1.59 (S6, schematic).
The two extra units of I_z cost 0.5 uA (larch design failures, entry 8).

## 5 Feedback divider

Sixteen identical res_xhigh_po units, w = 1.41 um, l = 126.9 um: R1 = 12 units (out to fb),
R2 = 4 units (fb to vss), one dummy at each end, each unit its own instance.

    1 + R1/R2 = 4                                                       (5.1)
    sigma(gain) / gain = sqrt(12 + 4 x 9) / 16 sigma(unit) = 0.43 sigma(unit)   (5.2)
    R_unit = R_sh (l - dl) / w_eff + 2 R_head                           (5.3)

The ratio holds whatever the sheet and head resistance; each unit has r0 towards out and r1
towards vss, so the kit's substrate voltage coefficient acts alike in each.

Given: matching 4.64 %um; R_sh = 2000 Ohm/sq, dl = 0.059 um, w_eff = 1.354 um; a head is
188.2 / (1.354 + 1.41) = 68 Ohm (kit model card).
Then sigma(unit) = 4.64 / sqrt(1.41 x 126.9) = 0.35% and sigma(gain) ~ 0.15% (hand);
R_unit = 187.36 kOhm + 2 x 68 Ohm = 187.5 kOhm, 3.0 MOhm for the string, 0.47 uA at out = 1.4 V
(hand; budget: under 0.5 uA).

**Lead capacitor Cf.** The fb node (R1 || R2 = 562 kOhm) with the pair's gate and the string's
own capacitance puts a pole near the crossover (larch design review, R3). Cf across R1 cancels
it when

    R1 Cf = R2 Cfb,   so Cf = Cfb / 3                                   (5.4)

Cfb is what loads fb:

- the pair's gate: pfet_01v8 80/1 at 1.25 uA has C_gs + C_gb = 0.20 pF to its source and well
  and C_gd = 0.07 pF to the mirror's diode node (kit, single-device AC run); the tail follows
  half the differential signal, so fb sees 0.20 / 2 + 0.07 = 0.17 pF (hand);
- the fb wire: 15 fF (the top's estimated wire load);
- the string's own capacitance, 0.106 fF/um^2 x 1.354 x 129 um = 18.5 fF a unit (C_u), spread
  along the ladder. With node k = 0 (out) to 16 (vss), fb at k = 12, DC voltages
  v_k = 1 - k/16 and transfer resistances Z(12, k) of the string with both ends held, the
  first-order phase of v(fb)/v(out) equals that of one capacitor at fb of

        Cfb,string = C_u sum_k v_k Z(12,k) / ( v_12 Z(12,12) )          (5.5)
                   = C_u x 10.0 R_u / (0.25 x 3 R_u) = 13.3 C_u = 0.25 pF (hand)

So Cfb ~ 0.43 pF and full cancellation takes Cf = 144 fF (hand); without Cf the divider alone
lags 26 deg at 300 kHz (hand).

Cf is about a third of that, 53 fF: cap_mim_m3_1 5 x 5 um, 2 fF/um^2 x 5.15^2 um^2 (hand), top
plate on fb, bottom plate on out. With full cancellation the loop sat at 85 to 89 deg, where
the closed-loop -3 dB is only 0.96 x the crossover: 187.6 kHz at ss_cold against the 200 kHz
limit (larch design failures, entry 7). A partly cancelled pole gives up margin for bandwidth: worst
margin 72.8 deg (ff_cold) and worst bandwidth 260.7 kHz (ss_cold) (S2); 345 kHz at tt (S3).

## 6 Offset

Random: the pair and the mirror, the mirror's share referred to the input by g_m3 / g_m1.

    sigma(V_os)^2 = sigma(dVT_1)^2 + (g_m3/g_m1)^2 sigma(dVT_3)^2       (6.1)

Given: 0.66 mV (pair), 0.42 mV (mirror), g_m3 / g_m1 = 0.99 (OP).
Then sigma(V_os) = 0.78 mV and 3 sigma = 2.35 mV (hand).

Systematic: V_DS3 = V_GS3 while V_DS4 = V(X) = V_GS6. M3/M4 are long (9/7) for matching and M6
short (16 units of 2/2) to keep X small, so their densities differ; the mirror's W/L is set so
that V_GS3 = V_GS6 at tt:

    V_os,sys = (V(X) - V(M)) / A_v1                                     (6.2)

Given: V(X) - V(M) = -2 mV at out = 0.8 V (OP), within +-20 mV over corners and output levels;
A_v1 ~ 43 dB (hand).
Then V_os,sys < 0.15 mV (hand).

The offset bench reads the offset as the endpoint line's intercept over its slope, so the
divider's mismatch, which moves the slope only, stays out of it. Over 30 fixed-seed mismatch
samples at tt: sigma 1.0 mV, |mean| + 3 sigma = 3.34 mV against the 6 mV limit (S3, S1); the
gain spread of the same samples reaches 0.41% of gain error (S3). The mirror runs at g_m/I_D 17.5
rather than <= 12 so that V_GS3 = V_GS6 with M6 near weak inversion, which is why sigma exceeds
the hand figure.

## 7 Headroom

The gain bench prints each device's margin V_SD - V_DSAT at both ends of the input range from
node voltages of labelled nets (t, x, out, vbp against vdd), never from a device of the core by
name, so it reads an extracted core the same way (larch design review, R10):

    margin_M1 = V(t) - V(x) - V_DSAT                                    (7.1)
    margin_M5 = V_DD - V(t) - V_DSAT                                    (7.2)
    margin_M7 = V_DD - V(out) - V_DSAT                                  (7.3)
    V_DSAT = 4 U_T ~ 0.1 V                                              (7.4)

One fixed allowance (7.4) serves every device: each runs in weak inversion or at an inversion
coefficient under 1 (the pair at 0.016 uA per square, the VBP units at 0.1), where V_DS,sat is
about 4 U_T. BSIM4's own vdsat at the same points reads 49 to 68 mV at tt and 37 to 52 mV at
ss_cold (S5), so the allowance is the larger.

Given: 0.35 V in at 1.62 V, ss_cold: V_SD5 = 0.23 V, V_SD7 = 0.22 V; 0.05 V in: V_SD1 = 0.43 V
(S4).
Then the margins at ss_cold are 131 mV (M5, top), 120 mV (M7, top) and 331 mV (M1, bottom), and
the gain error is 0.055% (S4). The VBP units' V_SG is 1.03 V at tt and 1.14 V at ss_cold (S3, S4).

## 8 Noise

    e_n,div^2 = 4 k T (R1 || R2)                                        (8.1)

Given: R1 || R2 = 562 kOhm, T = 300 K.
Then e_n,div = 96 nV/rtHz (hand); 96.6 nV/rtHz at tt (S3), 113 nV/rtHz at ss_hot (S1).

The divider's share reads only with `set enable_noisy_r` before the deck (the kit's res_xhigh_po
body is a B-source, silent otherwise; larch design review, R5). Input-referred noise at 10 kHz,
the source's 12.9 nV/rtHz removed: 132 nV/rtHz at tt (S3), 147 nV/rtHz at ss_hot (S1), against the
150 nV/rtHz stretch limit. An estimate from .noise.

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
1.2 us after the edge, against the model's 18 mV (larch design failures, entry 26). The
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
