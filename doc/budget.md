# larch — budget before sizing

Hand budget for the first transistor cut, from the two-stage equations and the kit's gm/Id
sweep (`benches/char/gmid.sp`, run with `make char`, tt, 27 C; figures below marked *char*).
Every figure here is a hand estimate unless it names a bench run; the benches replace them
(see README's table of results). Limits are the specification's. Equations: Electronic Circuits 2
course notes, section 7.2 (two-stage gain and Miller pole), section 9.5 (pole splitting) and
section 9.6 (lead compensation with a resistor in series with Cc).

## What the kit sweep says (tt, 27 C, diode-connected; *char*)

| device (W/L um) | at | V_GS / V_SG | gm/Id (1/V) | used for |
|---|---|---|---|---|
| pfet_01v8 10/2 | 0.5 uA | 1.03 V | 17.1 | VBP unit: reference PMOS, tail, second-stage load, Iz source |
| pfet_01v8 10/1 | 1 uA (per 10 um) | 1.00 V | 16.9 | input pair, weak inversion |
| nfet_01v8 10/2 | 0.5 uA | 0.52 V | 23.2 | reference NMOS, mirror, CS stage |
| nfet_01v8_lvt 10/2 | 0.5 uA | 0.41 V | 24.6 | nulling device Mz and its diode Mzr |

The pfet_01v8's weak-inversion ceiling is only about 18 /V (slope factor near 2.1), against the
27 /V that the architecture's "gm1 >= 27 uS from a 2.0-2.4 uA tail" assumed. The input pair's gm1
is therefore about 1.25 uA x 17.5 = 22 uS at a 2.5 uA tail, and the compensation and the
second-stage current below are sized from that figure, not from the architecture's.

## Currents (tt, 1.8 V, 27 C)

| branch | budget | reason |
|---|---|---|
| reference | 2 x 0.5 uA | beta multiplier, NMOS 1:K in weak inversion so gm tracks 1/R |
| Iz (nulling bias) | 0.5 uA | one VBP unit; sets VZ = VGS(M6r) + VGS(Mzr) |
| tail M5 | 2.5 uA (5 units) | gm1 ~ 22 uS, GBW ~ 1.05 MHz with Cc = 3.3 pF |
| second stage M7 | 8.5 uA (17 units), divider included | rising-slew rule below |
| divider | 0.47 uA at out = 1.4 V | 16 x 187.5 kOhm = 3.0 MOhm |
| **total** | **12.5 uA** | limit 16 uA: 22% margin; the reference current moves with the poly resistor's corner |

Since sizing, I_z is two VBP units (1 uA) so that Rz gm6 holds under mismatch (larch design
failures, entry 8): 13.1 uA at tt and 14.9 uA at ff, 1.8 V, 27 C (README's results).

VBP unit: pfet_01v8 W/L = 10/2 at 0.5 uA, 0.1 uA per square (inversion coefficient well under
1: gm/Id 17.1 of a ceiling near 18), so V_SD,sat is about 4 to 5 U_T ~ 0.12 V and L = 2 um keeps
its output resistance (R1).

## Gain-bandwidth, compensation and phase margin

- GBW = gm1 / (2 pi Cc) (section 7.2.2): 22 uS / (2 pi x 3.3 pF) = 1.06 MHz.
- Loop crossover: beta = 1/4, so about beta GBW = 0.27 MHz at tt; at ss_hot, Cc +11%, so about 0.24 MHz.
- Closed-loop -3 dB of a two-pole loop at 65 deg margin is about 1.4 x beta GBW (a short
  numerical check of K / (s (1 + s/p2)) in the closed loop): ~0.37 MHz at tt, ~0.33 MHz at ss_hot,
  against the 200 kHz limit (the architecture's design target is 230 kHz at every corner).
- Output pole (section 9.5): gm6 / (2 pi (CL + C_out)); with M6 at ~8.5 uA and gm/Id ~ 18,
  gm6 ~ 150 uS: ~4.5 MHz, 17 x the crossover, costing ~4 deg, provided the X node's own
  capacitance C1 stays well under Cc (the exact split is gm6 Cc / (C1 C2 + Cc (C1 + C2))).
  This bounds M6's area: M6 cannot be a long, density-matched copy of a large mirror.
- Nulling device (section 9.6): the zero sits at 1 / (Cc (Rz - 1/gm6)); Rz gm6 = 2.5 puts it at
  gm6 / (1.5 Cc) ~ 4.8 MHz, in the left half-plane, giving back ~3 deg at crossover. Mz is an
  nfet_01v8_lvt in triode whose gate sits at VZ = VGS(M6r) + VGS(Mzr): with M6r at M6's current
  density, Mz's overdrive equals the diode Mzr's, so Rz gm6 is set by size ratios
  (sqrt((W/L)6 I6 (W/L)zr / Iz) / (W/L)z / sqrt(n6 nz)) and not by threshold or mobility.
- Feedback node: R1 || R2 = 562 kOhm with the pair's gate and the string's own capacitance would
  put a pole near the crossover; Cf across R1 with R1 Cf = R2 Cfb cancels it (R3).
- Design target: phase margin >= 65 deg at every corner and at out = 0.2, 0.8 and 1.4 V
  (limit 55 deg).

## Slew and settling (R4)

Rising step (0.3 to 1.3 V): the pair can pull X no faster than Itail / Cc, so out follows at
Itail / Cc = 2.5 uA / 3.3 pF = 0.76 V/us only if M7 can supply the load, Cc and the divider:
I7 - Idiv >= 1.2 Itail (1 + CL / Cc,min). With Cc,min ~ 3.07 pF (cap low, by hand) that is
1.2 x 2.5 x 2.63 = 7.9 uA, so I7 = 8.5 uA (8.0 uA left after the divider at 1.4 V). The kit's
cap-low value of the 3.30 pF MIM is 2.93 pF, which asks for 8.12 uA: the margin there is 1.19,
not 1.2 (the settle bench shows no collapse of X at any corner; see below).
Then linear settling: tau = 1 / (2 pi beta GBW) ~ 0.6 us at tt; 0.1% takes 6.9 tau ~ 4.1 us,
plus ~1.3 us of slewing: ~5.5 us at tt against the 12 us limit.

## Gain error (limit 0.5%, budget 0.3%)

Loop-gain error 1 / (beta A): A >= 68 dB at out = 0.2 V and 1.4 V, 1.62 V, every corner, gives
<= 0.16% at each end. First stage gm1 (ro2 || ro4) and second stage gm6 (ro6 || ro7) with
L >= 1 um on the pair and L = 2 um on M7: ~40 dB each by hand. Divider ratio: identical units
and heads, so 12:4 is exact but for the substrate voltage coefficient (< 0.05%).
Mismatch of the units (printed, not a locked row): sigma(gain) = 0.43 sigma(unit);
res_xhigh_po matching 4.64 %um at w = 1.41 um and l ~ 127 um gives sigma(unit) ~ 0.35%, so
sigma(gain) ~ 0.15%.

## Offset (limit |mean| + 3 sigma <= 6 mV, budget 4 mV)

- Pair pfet_01v8, Avt 5.86 mV um: W x L >= 80 um^2 gives sigma(dVT) = 0.66 mV.
- Mirror nfet_01v8, Avt 3.36 mV um: W x L >= 60 um^2 gives 0.43 mV, referred to the input
  by gm3/gm1 (<= 1 with the mirror at or above the pair's inversion): <= 0.43 mV.
- sigma ~ 0.8 mV, 3 sigma ~ 2.4 mV; systematic offset from V_DS3 != V_DS4 divided by the first
  stage's gain (~100): under 0.5 mV for a 50 mV difference. Total ~ 3 mV.

## Noise at 10 kHz (stretch, <= 150 nV/rtHz; R5)

- Divider: 4 k T (R1 || R2) = 96 nV/rtHz at 300 K; 113 nV/rtHz at 358 K with R 15% high.
- Pair and mirror in weak inversion: each device's current noise 2 q I, so
  sqrt(4 x 2 q I) / gm1 = 58 nV/rtHz (less with the mirror in stronger inversion).
- Flicker at 10 kHz: held to ~40 nV/rtHz by the pair's and mirror's areas.
- Total ~ 120 nV/rtHz at tt, ~140 nV/rtHz at ss_hot. The 10 kOhm source's 13 nV/rtHz is taken out.

## Headroom (R1, R7)

- Top of the input range, 0.35 V at 1.62 V, ss_cold: the pair's source sits at
  0.35 V + V_SG1 (~1.05 to 1.1 V at 0.016 uA per square), leaving ~0.17 to 0.22 V across M5;
  the pair's n-well on its source node removes body effect.
- Bottom, 0.05 V: V_SD1 = 0.05 + V_SG1 - V_GS3 ~ 0.3 V with a regular nfet_01v8 mirror.
- Output 0.2 V: M6 at V_DS 0.2 V; 1.4 V: M7 at V_SD 0.22 V (1.62 V supply).
- VZ with an lvt Mzr: ~1.26 V at tt, ~1.39 V at ss_cold, leaving >= 0.23 V for the Iz source.

## Disabled (stretch, <= 100 nA at ff_hot)

vbp pulled to vdd, the reference NMOS gates to vss, the start-up branch cut by en; no lvt device
in a supply-to-ground path. Budget 40 nA of leakage.

## The budget against the first sign-off run

Figures from `signoff run signoff/larch.toml` (schematic, five corners; README's table has every
row). Where the simulation and the hand budget differ:

| item | hand budget | simulated (worst corner) | why |
|---|---|---|---|
| closed-loop -3 dB | ~1.4 x beta GBW at 65 deg | 262 kHz (ss_cold) | the loop sits at 73 to 77 deg; with Cf sized for full cancellation (85 to 89 deg) it was only 0.96 x the crossover, 188 kHz at ss_cold: Cf is now a third of that (design failures, entry 7) |
| phase margin | >= 65 deg target | 72.9 deg (ff_cold) | output pole 15 x the crossover, nulling zero in the left half-plane |
| supply current, 1.8 V 27 C | 12.5 uA, "<= 12.5 uA any process" | 12.6 uA (tt), 14.3 uA (ff) | the constant-gm reference runs 15% high at res low: 10% margin to 16 uA at ff, not 22% |
| settling | ~5.5 us (tt) | 2.9 us (tt), 4.4 us (ss_cold) | the crossover is near the hand figure and the slewing shorter than Itail / Cc suggests |
| noise at 10 kHz | ~140 nV/rtHz (ss_hot) | 147 nV/rtHz (ss_hot) | divider 113 nV as estimated; pair, mirror and flicker a little above the hand sum: 2% margin on the stretch row |
| offset | ~3 mV (3 sigma + systematic) | 3.3 mV (tt, 30 samples) | mirror at gm/Id 17.5 rather than <= 12, so that VGS3 = VGS6 with M6 near weak inversion |
| Rz gm6 | 2.5 aimed | 1.6 to 2.7 | aimed at 2.2 to centre the spread over corners and output levels in 1.5 to 3 |
| reference current | 0.5 uA | 0.36 (ss_cold) to 0.67 uA (ff_hot) | PTAT over the poly resistance, as designed for constant gm |
