# larch — design failures met, with cause and fix

Each entry: what failed, the run that showed it, the cause, the fix. Schematic runs unless an
entry names the extracted core. "signoff sim ... BENCH --corner C" means
`signoff sim signoff/larch.toml BENCH --corner C`.

## Reference (larch_bias)

1. **The first start-up injector never started the reference.** A stack of two nfet diodes and
   the en switch from vbp to the NMOS gate node: at tt and ss_cold the reference stalled near
   60 pA a branch (hand transients of the bias block with VBP units as its load, tt 27 C and
   ss -40 C). Cause: as the gate node rose and vbp fell, each diode fell into subthreshold, and
   vbp carries about 4 pF of unit gates, so the growth from nA took milliseconds. Fix: an
   injector that pulls vbp itself, held on by a start-up node preset while en is low and
   cleared by a sense device once the reference runs.
2. **The start-up kick was too strong.** With the injector at l = 4 um the supply peaked at
   167 uA (tt) and 306 uA (ff_cold) at enable (hand transients). Fix: l = 10 um, which brings the
   peak to about 80 uA (tt) and 141 uA (ff_cold) for about 0.2 us.
3. **Kit trap: nfet_01v8 w = 0.42 l = 20 will not simulate at ss, -40 C.** The model fails its own
   check ("Fatal: Pclm = -0.00432268 is not positive") and the run is void (hand transient,
   ss -40 C). Fix: the injector stays at l = 10 um.
4. **A static start-up sense under 20 nA is not possible with the kit's lengths.** A pfet_01v8
   0.42/20 with its gate at vss already draws 545 nA at tt (hand DC run), 20 um is the longest
   length the kit accepts, and l = 50 gives "could not find a valid modelname". Fix: the preset
   start-up node plus a 100 fF MIM from vdd that lifts it on a supply ramp; the branch draws no
   current once the reference runs (under 2 pA, hand runs at tt, ss_cold, ff_hot). The start-up
   acts on an event (en rising or the supply ramping); a reference that died with en held high
   would restart only at the next en edge (not seen in any run; written in README's limits).

40. **The first n-diffusion R left the hot corners short of current.** Run: `signoff sim
   ... startup --corner C --schematic` at the five corners, 2026-12-25, eight segments of
   w = 1 um, l = 170 um, with the 2 x 2 arrays: a VBP unit carried 0.461 uA at ff_hot and
   0.394 uA at ss_hot (0.599 and 0.461 uA before), which would take the noise at ss_hot to
   about 150 nV/rtHz (hand, from entry 29's shares). Cause: the length came from a hand value
   that took the arrays as units (r = 1) and took the res corners from the kit's older corner
   card (sheet 111.6 / 128.4 Ohm with the width moving with it, about -11% / +12%), while the
   sign-off's model files move the sheet +-10% and the active CD against it (-5.8% / +5.3%), and
   a unit carries 0.91 of the array's current. Fix: R sized on the unit current the startup
   bench reads: eight segments of l = 143.5 um, 0.555 uA at ff_hot and 0.474 uA at ss_hot
   (larch design, section 1.2).
41. **The 2 x 2 diode does not mirror 1:1 into the unit.** Run: the same startup runs: the VBP
   unit on vbp carried 0.90 to 0.93 of M4's current (unit_err_pct -3 to -14%, ref_err_pct
   within +-5% of the hand value; 0.91 to 0.94 with the final R). A kit run at tt, 27 C: at V_SG = 1.0 V the array of four
   10/2 units carries 0.360 uA and one unit 0.322 uA; a single 20/4 carries 0.268 uA. Cause: the
   kit's L = 2 um pfet model, not the W/L: the array's upper half works at V_DS = 26 mV and its
   lower half saturated, and the pair conducts 11.7% more than one unit at the same gate
   voltage; M1's nfet array lowers V(R) in the same way (ref_err_pct at tt from +0.8% to -0.5%).
   Fix: none in the unit; the arrays stay for their spread (sigma 3.8% to 1.55% at ff_hot), every
   branch of the core copies the same single unit so the core's ratios hold, R is sized on the
   unit current, and larch design (1.3) counts the reference's two branches as 1/r = 1.09 units
   each (26.2 units, r = 0.92 at tt).

57. **The datasheet's disable bench stopped at ff_cold when en fell ("Timestep too small").** Run:
   `make datasheet`, its run of `signoff sim sweeps/larch_datasheet.toml disable` at five corners,
   both gains, 2026-12-26, the design of larch design section 13: at ff_cold, both gains, the
   transient aborted 70 ns after en began to fall ("trouble with node xdut1.xbias.n1"); the same
   on the schematic. Cause, from a copy of the deck saving the reference's nodes: Me2 (nfet 1/0.5)
   pulled n1 from 0.5 V to vss within tens of ns; the K units' gates coupled their source node nr
   to -0.1 V, forward-biasing the junctions that the kit's res_generic_nd model places at each
   end of R (the model warns "IKR too small" for them), and ngspice found no step through it;
   with R replaced by plain resistors in the copy the run went through, and so did the reference
   of section 1 before section 1.2, whose R has no junction. Fix: Me2 0.42/4 (n1 to 0.05 V in
   0.11 us, nr no lower than -38 mV at ff_cold): the bench runs at every corner and both gains
   (schematic), and startup, disabled and wakeup hold (1.00 us, 0.61 nA, 7.57 us, schematic).

## Core (larch_core)

5. **Rz gm6 out of its 1.5 to 3 window.** First cut (Mz 4/2, Mzr 1/2, M6r 1.35/2, M6 22/2):
   2.7 to 4.8 over the corners; after re-centring Mz (7.5/2) still 1.485 at ss_cold, out = 1.4 V
   (hand operating-point runs with a stand-in bias, then signoff sim ... loop --corner ss_cold).
   Cause: the narrow M6r did not track M6 over the corners (about 10 mV), and Mzr sat in
   moderate inversion while Mz, near weak inversion, follows such shifts exponentially. Fix: M6
   built of 16 units of the same 2/2 device as M6r, Mzr widened to 2/2, Mz 12.6/2: 1.63 to 2.73
   over the corners and output levels (loop bench, five corners).
6. **A 0.5 um input pair lost the first stage's gain.** A 160/0.5 pair gave 7.5% more gm1, but at
   ss_hot, inp = 0.05 V, VSD1 fell to 0.14 V and the first stage's gain to 32 dB (hand operating
   point with signoff's corner header). Fix: back to 80/1.
7. **Closed-loop bandwidth missed at ss_cold: 187.6 kHz against 200 kHz** (signoff sim ... clbw
   --corner ss_cold, Cf = 144 fF). Cause: Cf sized for full cancellation of the fb-node pole left
   the loop at 85 to 89 deg of margin, where the closed-loop -3 dB is only ~0.96 x the crossover
   (the budget's 1.4 x beta GBW assumed 65 deg), and ss_cold has the lowest crossover (tail
   1.77 uA from the reference, Cc 11% high). Fix: Cf = 53 fF, a third of full cancellation:
   worst margin 73 deg, worst bandwidth 262 kHz (loop and clbw benches with Cf patched, five
   corners; the README's table gives the sign-off run's figures).

8. **Rz gm6 under mismatch left its window: mean + 3 sigma 3.11 against 3** (row
   rz_gm6_high_mismatch, `signoff sim ... loop --corner tt --samples 30`; the greatest Rz gm6 over
   the output levels had mean 2.535 and sigma 0.191, 7.5%). Cause: Rz follows the difference of
   V_GS between Mz and its diode Mzr and of M6r against M6, near weak inversion about 2% per mV;
   Mzr (lvt 2/2, 5.5%), M6r (2/2, 3.4%), Mz (2.2%) and the single Iz unit (2.2%) add to about
   7%. The two 3-sigma ends then span a ratio of 2.015 against the window's 2, so no centring
   met both rows. Fix: I_z doubled to two VBP units (1 uA), Mzr and M6r each two units of 2/2
   at the same current density (each its own instance), Mz 12.6 -> 12.9 um to centre the window:
   sigma 6.0%, mean + 3 sigma 2.92 and mean - 3 sigma 1.59 at tt (30 samples), nominal Rz gm6
   1.59 (ss_cold) to 2.67 (ff_hot); 0.5 uA more supply current (14.9 uA at ff, 1.8 V, 27 C).

29. **Noise at ss_hot 0.3% under its stretch limit after the supply cut.** Run: `signoff sim
   signoff/larch.toml noise --corner ss_hot --at g8=0,1 --schematic`, 2026-12-25, with the
   reference at 0.45 uA a unit: 149.6 nV/rtHz against 150 (146.9 on the extracted core before
   the cut). Cause: a .noise run with each device's share (the same deck, schematic): M3 and M4
   gave 62 nV/rtHz each, 42 of it flicker and 44 thermal, against the pair's 30 each, and a lower
   g_m1 refers every share up. Fix: the mirror at twice the area and the same W/L, 12.7/9.9,
   so V_GS3 = V_GS6 holds: 143.3 nV/rtHz at ss_hot; the mirror's pole falls from 4.7 to 2.4 MHz
   (larch design, section 2).
30. **Mz re-centred for the nominal spread broke the mismatch row.** Run: `signoff sim
   signoff/larch.toml loop --corner tt --samples 30 --schematic`, 2026-12-25, Mz at 12.4 um: the
   greatest Rz gm6 had mean + 3 sigma 3.08 against 3 (row rz_gm6_high_mismatch), the least
   mean - 3 sigma 1.64. Cause: 12.4 um centred the nominal range over corners and both gains
   (1.54 to 2.70 with 12.9 um) on the window's geometric middle, but the mismatch spread at tt
   is the narrower margin, on the high side. Fix: Mz back at 12.9 um: mean + 3 sigma 2.964 and
   mean - 3 sigma 1.575 at gain 4 (larch design, section 4); the switch's R_on / 4 (0.7%) needs
   no re-centring.

42. **R_z g_m6 left its window at the span's ends.** Run: `signoff sim signoff/larch.toml span
   loop function --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 2`,
   2026-12-25, the design of section 4 with the span rows (larch design, run S0): at out =
   vdd - 50 mV R_z g_m6 1.12 (ff_cold, gain 8) to 1.20 at every corner and gain, at 50 mV up to
   3.10 (ff_hot, gain 4), against 1.5 to 3. Cause: a fixed I_z from two VBP units. At the top M7
   leaves saturation and I_6 falls to 0.74 of its middle value; R_z g_m6 goes as (I_6 / I_z)^2
   (larch design, (12.3)), 0.55. At the bottom M6 in triode holds I_6 only with V(X) 23 mV
   higher, so Mz's gate-source falls and R_z rises (1.27 x). Fix: entries 43 to 45.
43. **A replica of M6 alone overcorrected at the bottom.** Runs: the loop bench at the five
   corners, both gains and both spans, schematic, 2026-12-25 (run S1), I_z from two M6 units on x
   through a 1:1 mirror: M6 of 16 units with Mz 25.8/2 read 0.66 to 1.75; M6 of 32 units with Mz
   12.9/2, 0.97 (ff_hot, gain 8, out 50 mV) to 2.19; 64 units, 0.91 to 2.04. The top was flat
   within 2 to 8% of the middle, the bottom 0.57 to 0.73 of it. Cause: in triode M6 carries I_6
   at a V(X) where its saturated current is s = 1.45 times larger (tt); the replica reads that
   one, so I_z rises by s and (12.3) falls as g / s. Fix: the replica clamped at 1.1 VBP units
   (larch design, (12.4)), which equals c I_6 within the clamp's headroom wherever M7 is
   saturated.
44. **A fixed share of I_z met the window with 2% to spare.** Run: as entry 43, and `signoff sim
   signoff/larch.toml loop --corner tt --schematic --samples 30`, 2026-12-25 (run S2), I_z a third
   from three VBP units in series and two thirds from the replica, M6 of 32 units: nominal 1.22 to
   2.12 (ratio 1.74), and at tt mean - 3 sigma 1.49 and mean + 3 sigma 2.34 at Mz 12.9 um. One Mz
   width holds both only within 2.2% either way; the fixed third follows neither end of the span
   nor the low-power mode's change of I_6 / I_u. Not built.
45. **A clamp gated from vbp put x's signal on vbp.** Run: the loop bench at the five corners,
   2026-12-25 (run S3), the clamp as two pfet 12/2 in the mirror's sources with their gates on
   vbp: R_z g_m6 0.15 to 2.2, the KCL at out reading Cc 5.8 to 12 pF. Cause: under the clamp's
   current each clamp device is in triode, and its drain follows the branch's current through
   about 290 kOhm; its gate charge couples that onto vbp, which carried 2.6% of v(x) at 100 kHz
   against 0.05% without it, and M7's 17 units turn it into a current into out that the KCL takes
   for Cc. The loop's margin was unchanged (98.7 deg at tt). With an ideal copy of vbp on the
   clamp's gates the same run read 1.61 to 2.24. Fix: the gates on vbl, a copy of vbp made through
   an 18 nA turn (Mla, Mna, Mnb, Mdl), which keeps the clamp's charge off vbp and M7: 1.64 to 2.40
   over every corner, gain and span at Mz 12.7 um (run S4).
46. **A 34-unit M6 stopped the gain-step bench at ss_cold.** Run: `signoff sim
   signoff/larch.toml gstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j
   2`, 2026-12-25, M6 of 34 units (two of them I_6/17, a VBP unit's current: 0.08 uA less supply
   at ff_hot than 32 units): "-70048.8 out of range for sqrt in b.xdut.xfb.xr16.brbody_1" at the
   disabled operating point, entry 34's signature; gmin stepping then converged, but the error
   voids the run. Mz of 12.5 and 12.6 um and a clamp of 11.5 um gave the same; 32 units did not.
   Cause, as far as found: the first Newton step from the all-zero guess, which the core's sizes
   steer (entry 34). Fix: M6 of 32 units. The bench's start is unchanged (larch design review,
   R27).

48. **Wake-up took 12.4 us at ss_hot once the nulling bias came from the replica.** Run: `make
   schematic`, 2026-12-25, every block a schematic, the design of larch design sections 1.2, 11
   and 12 together: wakeup 12.42 us at ss_hot, gain 4 (9.59 us at tt), against 7.54 us before the
   replica. Cause, from a copy of the bench saving the core's nodes at ss_hot: while en is low
   vbl, the clamps' copy of vbp, floats up to 1.16 V; after en rises only Mnb's 22 nA pulls it
   down to its 0.69 V, which takes about 8 us, and all that time the clamps Mlx and Mlz are
   nearly off, so I_z and vz stay low (0.09 to 0.3 V for 5 us), Mz is off, Cc hangs from X
   through nothing and out rings between 1.12 and 1.45 V. Fix: xdl holds vbl at vss while en is
   low, and xds cuts Mdl's source then, so no current flows through the two (larch design,
   section 12.4): vbl is within 4 mV of its level 3 us after en, and wakeup is 7.57 us at ss_hot, 3.47 to
   7.57 us over the five corners and both gains (`signoff sim signoff/larch.toml wakeup
   disabled psrr loop --corner` five corners `--at g8=0,1 --schematic`); the disabled current is
   unchanged (0.61 nA at ff_hot).

56. **R_z g_m6 under mismatch missed on the extraction: 1.457 against 1.5.** Run: the sign-off
   run of `make datasheet` (`signoff run signoff/larch.toml -j 8`), 2026-12-25, the design of
   larch design section 13 with the redrawn core extracted: rz_gm6_low_mismatch, mean - 3 sigma
   of the least R_z g_m6 over 30 samples at tt, 1.457 (mean 2.021, sigma 9.3%), where the
   schematic read 1.607 (sigma 7.3%, J1). Cause: the replica of section 12 widened the spread
   (8.4% by hand, (12.6)), and Mz (12.7 um) was centred on the schematic's spread; the
   extraction's 30 draws fall on other devices (each drawn unit its own) and read a wider one.
   With sigma about 9.2% the window holds a mean of the least from 2.08 to 2.19 at most. Fix:
   Mz 12.0 um (11.7 um put the greatest's mean + 3 sigma at 3.02): `signoff sim
   signoff/larch.toml loop --corner tt --samples 30` on the extraction reads 1.546 and 2.943, and
   the nominal rows 1.73 to 2.42 at five corners, both gains and the span's ends. Both mismatch
   rows now have 2 to 3% of margin; a second Mzr unit (sigma about 8.3%, Mz twice as wide) is the
   lever for the next drawing.

## Benches and measurement lines

9. **ngspice voided runs with "out of range for sqrt in ...xr5.brbody_1".** signoff sim ... loop
   --corner ss_cold, and offset sample 26 as a DC sweep. Cause: gmin stepping from a cold start
   (the high-impedance X node and the beta multiplier) drove the res_xhigh_po behavioural body
   out of its range. Fix: the AC and noise benches start from `.nodeset`s with the reference
   running and the loop at mid-range; gain and offset take settled transient points from the
   disabled state instead of a DC sweep; transient benches use `.option itl1=400` so that the
   disabled operating point converges without gmin stepping.
10. **The first settling measurement passed a ring that never decayed.** A 400 kHz ring was read
   as "settled at 34.9 us" (tests/cases/settle_garbled.sp). Cause: the check that the signal stays
   in the band to the end proves nothing when its last entry falls just before the end. Fix: the
   last entry must come before the final 5 us window, from which the final value is taken.
11. **Fit decks with no circuit were refused by ngspice** ("incomplete or empty netlist"), so a
   good case looked like a failure. Fix: a source, a resistor and an operating point in each deck.
12. **The loop bench voided at ff_cold after a small change of the core** ("-73581.6 out of range
   for sqrt in b.xfb.xr16.brbody_1"; `signoff sim ... loop --corner ff_cold` with Mz at 12.9 um).
   Cause: the loop, clbw and noise benches gave Newton nodesets for vbp and out only; every
   operating point went through gmin stepping (20 to 30 notes a run even when it passed), and
   one of its iterates drove a divider unit's behavioural body out of range. Fix: nodesets at
   each output level (alterparam of the level, reset) on out, fb, inp, vbp and the labelled core
   nets t, x, cz, vz and the reference's n1 and nr: Newton converges directly, no gmin stepping
   in any of the three benches at the five corners, figures unchanged within 0.01%.

32. **No row caught the transmission gate left out.** Run: `signoff sim signoff/larch.toml
   settle kick --corner tt,ss_cold,ff_hot --at g8=1 --schematic`, 2026-12-25, on a copy with the
   gate's devices tied off (xtn's gate at vss, xtp's at vdd): settling 5.96 us and kick 7.21 us
   at ss_cold, as with the gate. Cause: those benches enable the amplifier with g8 already high,
   so the switched-out units float from power-up holding no voltage and follow out like plates
   tied to it; the fault needs a voltage held from gain 4 (larch design review, R23). Fix: the
   bench gstep raises g8 together with a new input (out 1.4 V at gain 4 to 0.2 V at gain 8, and
   0.2 to 1.4 V), project row gain_step. Its first cut ran 35 us after the edge and caught the
   copy at ss_hot alone (12.58 us), its final window still drifting 0.04 to 0.08 mV; with 60 us
   after the edge the copy fails at tt, ss_cold and ss_hot (12.9, 9.8 to 14.4 us) and the built
   circuit settles in 3.5 to 6.2 us (the same bench on both, five corners, schematic).
33. **ngspice's control language took no vector literal and kept vectors per plot.** The loop
   and clbw benches' first gain-aware cut, `let lb_v = ( 0.2 0.8 1.4 ) / gn`, stopped with a
   syntax error, so every level's alterparam was empty; the first gswitch deck read vectors of
   its first transient after the second had made a new plot ("RHS invalid"). Runs: `signoff sim
   signoff/larch.toml loop clbw gswitch --corner tt --schematic`, 2026-12-25. Fix: levels from a
   list variable (`set lb_out = ( 0.2 0.8 1.4 )`, `$lb_out[$k] / gn`) and figures carried between
   runs in variables (`set gs_t1 = "$&settle_t_us"`), as the kick bench does.

34. **Two crossing runs voided by an ngspice error at the disabled operating point.** Run:
   `make crossings`, 2026-12-25, extracted core: at ff with res and cap high, 1.62 V, -40 C, gain
   4, the startup and settle benches stopped their first Newton attempt at the disabled operating
   point with "-86209.8 out of range for sqrt in b.xdut.xfb.xr16.brbody_1"; ngspice's gmin
   stepping then converged and the run went on, but an ngspice error voids the run, so the record
   lists three figures as missing. The same at gain 8 and at the other seven crossings and the
   five locked corners converged at once. Cause, as far as found: an early Newton iterate from the
   all-zero guess drives the bottom divider unit's behavioural body out of its range (as in
   entries 9 and 12). The same deck run alone with `.option noopiter` (gmin stepping first) gave
   no error; with `itl1=1000` or `gminsteps=20` it still did. Fix (larch design review, R27): every
   bench that starts disabled gives that state a starting point, `.nodeset v(out)=0 v(xdut.fb)=0`
   (out and the tap at vss, where the divider holds them while en is low), so the first Newton
   step starts from the disabled solution. Run: `signoff sim` of function, gain, settle, offset,
   supply, startup, disabled, kick, gstep, gswitch, model and the datasheet's overload, swing,
   enable and disable benches at that crossing, both gains, extracted core, 2026-12-25: no ngspice
   error in any run (settling 6.94 us at gain 4, start-up 0.49 us). Gmin stepping was left only in
   the kick bench, in its two cases with the ADC capacitor pre-charged: its nodeset now sets that
   node too, and the same run of kick at this crossing and tt, gain 4, has none (7.33 us here).
35. **A new name for the switched units' plate node voided the loop and clbw runs.** Run:
   `signoff sim signoff/larch.toml loop clbw settle kick --corner ss_cold --at g8=0,1
   --schematic`, 2026-12-25, with the bottom plates of xcc3 and xcc4 on a node named cb: every
   loop and clbw run stopped with ".nodeset syntax error", since those decks (and noise, the
   model's block deck and the datasheet's noise_band) set a node cz2 that no longer existed.
   Fix: the node keeps the name cz2 (larch design, section 11.3). Its level is now out's at gain
   4 and cz's at gain 8, the other way round from the decks' nodesets (cz's at gain 4, out's at
   gain 8), and Newton then needs gmin stepping at gain 4 in loop (five times) and clbw (once) at
   ss_cold and ff_cold; it converges, with the figures of P1 (no transient start). Then fixed:
   the decks' nodesets of cz2 follow the plates (out's level at gain 4, cz's at gain 8), and
   `make schematic` of the merged design (2026-12-25) has no gmin stepping in any run of loop,
   clbw, noise or psrr.
47. **`make sim`, the README's first command, stopped with exit 2 on a fresh clone** ("expected
   one function_wave.txt under build/sim, found 2"; larch design review, R32). Cause: the function
   bench runs at both gains since the gain-8 rows, and the plot script read one run folder; CI ran
   only `make test`, so nothing ran `make sim`; the target also did not build the layout that its
   run simulates. Fix: `make sim` builds the layout, runs the function bench at tt with
   `--at g8=0,1 --at span=0` (its five levels of 0.2 to 1.4 V, not the span's ends) into an
   emptied folder, and plots both gains, each run's gain read from the `gn`
   line that the bench prints (exactly one run a gain, or the script stops); `.ci/run` runs
   `make sim` before the test command and fails when it fails.

## Divider and compensation for gain 8 (larch_fb, larch_core)

31. **The first cut of the gain-8 divider settled in 9.4 to 10 us at ss_cold and missed the
   gain-8 bandwidth.** Run: `signoff sim signoff/larch.toml settle clbw loop --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 --schematic`, 2026-12-25: units of w = 2.85 um,
   Cf 206 fF at fb4 and 150 fF at fb8 (about a third of full cancellation at each tap, the
   plan's rule), Cc 3.3 pF. Gain 4: settling 9.37 us rising and 9.39 us falling at ss_cold with
   33 mV of overshoot (53 mV at ss_hot), bandwidth 206.9 kHz; gain 8: bandwidth 169.2 kHz at
   ss_cold against 200, phase margin 95 deg. Cause: the wide units carry 78 fF each, 1.25 pF along
   the string, so fb lags out by about R1 || R2 x Cfb = 0.7 us; while out slews (0.37 V/us at
   ss_cold) fb is about 100 mV of output behind, and the loop overshoots by that lag and lets it
   decay with the divider's time constant. At gain 8, Cf4 at node 12 already leads fb8, and Cf8
   on top over-compensated it. Candidates at ss_cold (larch design, section 5): Cf alone at fb4
   at 250 fF with Cc 3.3 pF still settled in 9.95 us; full cancellation (400 fF) with 3.3 pF cost
   the bandwidth (166 kHz); Cc 2.6 and 2.3 pF with 350 to 450 fF came to 6.5 to 8.1 us and 195 to
   234 kHz. Fix: one Cf of 400 fF at fb4 (full cancellation there), none at fb8, and Cc 2.0 pF
   (four units of 0.5 pF): 240.6 kHz and 6.54 us at ss_cold at gain 4, 256.3 kHz and 5.96 us at
   gain 8, phase margin 87 to 102 deg over the corners (larch design, G1).

36. **Gate levers alone left 0.7 dB at ss_cold.** Run: copies of the psrr deck (larch design,
   P2), 2026-12-25: Cc's switch moved to out (a transmission gate) with the open units' plates
   shorted at cz by a Kelvin switch whose gate is vz, and the tap switches at 0.42/0.15: 55.7 dB
   at 100 kHz at ss_cold, gain 4, against 55 dB (57.0 dB with every switch gate quiet). Cause:
   the second path, the VBP copies' current ripple from vbp's lag behind vdd (section 11.2),
   about 61 dB at tt, and the tap switches' remaining 0.63 fF of gate at vdd (1.2 dB). Fix: the
   top's vbp wire over a vdd n-well (its 30 fF to vdd): 57.0 dB (P1).
37. **The core's pfet gates behind a filter: the reference no longer started.** Run: `signoff
   sim sweeps/larch_datasheet.toml enable` and `signoff sim signoff/larch.toml startup --corner
   ss_cold,tt --at g8=0,1 --schematic`, 2026-12-25, on a copy with M5's and M7's gates on a node
   fed from vbp through 1 MOhm, with 2 pF to vdd (100 kHz: 58.6 dB at ss_cold, gain 4, P3): the
   reference stayed at 5 nA (i_ref_ua 0.0051 at ss_cold, 0.0066 at tt), so no t_ref_us was
   printed and the output never became valid. Cause, as far as found: the filter takes about
   2 pF of the core's gate capacitance off vbp, of the 4 pF that Me1 pulls up while disabled
   (larch design, section 1), and the start-up then ends in the reference's zero-current state;
   not studied further. The filter would also have slowed enable by several time constants of
   about 3.5 us (hand). Fix: not built; the levers left are on vbp itself (larch design,
   section 11.2).
38. **xbp at 8/0.35 took psrr_1k to 85.3 dB at ss_hot, gain 8.** Run: copies of the psrr deck
   (P2), 2026-12-25, out = 1.4 V. Cause: at gain 8 xbp is off with its gate at g8, that is vdd,
   and out at 1.4 V on one side; its subthreshold current into cz2, and through xks into cz, is
   modulated by vdd on the gate: a low-frequency path into the Miller node. With the tap
   switches' gates quiet: xbp's gate quiet too 89.8 dB, xbp at l = 0.5 90.8 dB, at l = 1 91.3 dB,
   against 91.4 dB with every switch quiet. Fix: xbp
   pfet_01v8_lvt 8/1, two fingers with cz2 the inner diffusion: 91.2 dB (P1).
39. **Cx on x balanced the two ripple terms and cost the transients.** Run: `signoff sim
   signoff/larch.toml psrr loop kick gstep ...` (P3), 2026-12-25, 0.5 to 1.0 pF from x to vss:
   at ss_cold, gain 4, 56.9 to 57.8 dB at 100 kHz, but Rz g_m6 at gain 8 read 1.514 to 1.494 (row
   1.5 at 1.0 pF), the rising gain step 7.57 to 7.78 us against 5.96 us, and kick recovery up to
   2.2 us longer (ss_hot, gain 8: 6.56 against 4.40 us). Cause: capacitance on x slows its large
   swing, which kick, gstep and the recovery after each need. Fix: no Cx; the top's vbp wire over
   a vdd n-well gives the same 100 kHz figure without it (entry 36).

58. **Supply rejection at 1 kHz missed beyond the lock: 76.2 dB at fs, 1.62 V, 85 C.** Run: `make
   crossings`, 2026-12-26, extracted core: psrr_1k at gain 8, out 1.4 V, reads 76.2 dB at fs_hot
   and 85.3 dB at ff_hot_lv (ff, res and cap low, 1.62 V, 85 C) against 90; every other crossing
   and every locked corner meets it (92.5 dB at ss_hot, the least). Cause, as far as run: at
   gain 8 xbp (pfet_01v8_lvt 8/1) is off with its gate and well on vdd, and its subthreshold
   current from out into cz2, shorted to cz by xks, reaches the Miller node; vdd's ripple moves
   that current, most where the pfet is fast, out high and the supply low (entry 38 met the same
   at l = 0.35 um). Copies at fs_hot, gain 8, schematic: xbp at l = 2 um reads 84.7 dB; a
   regular-Vt xbp reads 92.2 dB (92.5 at ff_hot_lv) and leaves the locked rows unchanged, but a
   single-device run shows the gate then all but open at gain 4 mid-scale (1.4 MOhm at out 1.0 V,
   ss, 1.62 V, -40 C, against 8 kOhm with the lvt device), a dead zone of the switched Cc that the
   loop bench's levels (0.2, 0.8, 1.4 V) would not see. Not fixed: xbp stays lvt 8/1; the miss is
   listed in the pending list and the crossings record. Levers for the next change: cz2 held at
   gain 8 by a node other than cz, or xbp's well and gate on a level above out that does not
   follow vdd.

## Core layout (layout/larch_core.tcl)

"Magic DRC" is Magic's drc(full) style on build/layout/larch_core.mag, run while drawing; the
sign-off's drc check runs the same rules and the kit's KLayout deck.

13. **MIM to unrelated metal 3 too close (capm.11).** Magic DRC of the first build gave 10
   markers between cz's via stack and the nearest MIM edge. Cause: cz's via2/via3 stack sat
   between the out spine and Cc, 0.95 um from the MIM edge, and the rule asks 1.34 um. Fix: the
   stack moved left of the out spine, 3.1 um from the MIM; cz crosses the spine on met4 to reach
   the top plates.
14. **met1 spacing at the mirror's drains (met1.2).** Magic DRC of the first build gave 12
   markers beside the mirror's end fingers. Cause: M3's drain strips (mirror regions 0 and 4)
   ran up to the gate strap 0.05 um beside the end fingers' gate contacts, and the rule asks
   0.14 um. Both are net m. Fix: each strip's extension widens to take in the gap.
15. **The gain bench gave no figure on the extracted core.** Run: `signoff sim
   signoff/larch.toml gain --corner tt` with the layout key set, before the bench's repair. It
   stopped with "no such vector as 'gn_m1'". Cause: the bench read the headroom of M1, M5 and M7
   through device probes of the schematic's instance names, and Magic's extraction renumbers
   devices (design review R10). Fix: the headroom margins come from labelled node voltages (t,
   x, out against vdd) with one fixed 0.1 V allowance; no bench reads a device of the core by
   name.
25. **Via stack of cz too near the out spine's wide metal 3 (met3.3d).** Magic DRC of the first
   gain-8 build gave 4 markers at cz's via stack. Cause: the new floorplan put the stack at
   x = 114.9, y = 13.6, level with the left column's neck. There its met3 stood 0.35 um from the
   out spine, which merges with the left column's bottom plates into met3 wider than 3 um, and
   the rule asks 0.4 um. Fix: the stack moved 0.15 um left, to x = 114.75. It now stands 0.5 um
   from the spine and 2.16 um from the MIM (capm.11).

49. **Mlx and Mlz drawn 0.5 um high, over the rail's n tap.** Magic DRC of the first build of
   the redrawn core gave 26 markers at x 103 to 108, y 33.6 to 33.8 (licon.2, mcon.2, layers
   that can't overlap, a layer abutting between subcells), and LVS found two cap_var_lvt in the
   layout. Cause: the sizes in the script were integers, and Tcl divides integers to an integer:
   w / 2 for the clamps' 11 um gave 5, so their cells sat 0.5 um above row 3's units and their
   poly ran into the rail's n tap, which with the n-well read as two varactors. Fix: every size a
   decimal (11.0).
50. **The bias block's pfets more than 15 um from an n tap (LU.3).** Magic DRC of the same build:
   8 markers on the diffusion of Mla, Mdl, Mpx and Mpz, with 20 met1.2 markers at Mna's diode
   link (0.05 um from the gate bar) and the disable row's vss link. Cause: the block's n-well was
   tapped only by the rail, 15.8 um above Mpx and Mpz, and Mla is 16.6 um long. Fix: an n tap on
   vdd along the block's top (y 21.6 to 22.0, x 53.9 to 101.6) on the vdd riser; the links
   widened onto their strips.
51. **A contact-coverage trial left every VBP drain floating.** Scratch extraction of the redrawn
   core, the VBP unit drawn with `viadrn -20 diffcov 20`: vbp to out 4.4 fF. Cause: the
   generator placed the drain's 20% diffusion contact in the middle of the strip and its 20% met1
   and mcon at the top, on a separate piece of li; the drains were islands, not out, and their
   capacitance was not vbp to out. Fix: diffusion contact and metal of the same coverage, both
   centred (`diffcov 20 viadrn 20 viasrc 20`), checked by LVS; every trial read with the islands
   in the list.
52. **Supply rejection at 100 kHz missed on the first drawing of this netlist: 54.82 dB at
   ss_cold, gain 4** (row psrr_100k, at least 55; 56.00 dB on the schematic). Run: `signoff sim
   signoff/larch.toml psrr --corner ss_cold --at g8=0,1 -j 2`, extracted core, 2026-12-25. vdd -
   vbp read -37.13 dB against -38.19 on the schematic. Cause: vbp's 18 fF to nodes that do not
   follow vdd (out 10.1, t 4.0, vss 2.4 fF; larch design, (11.5)), most of it the drain li and met1
   of the M5 and M7 units beside their gates; and inm's 0.10 fF to vdd (M2's gate contacts at the
   pair's top, 2.3 um below row 3) with 7.2 fF to t and 5.6 fF to m (the pair's strips beside M2's
   gates). Schematic runs of the same bench with one capacitor added: 1 fF from inm to vdd costs
   1.76 dB, 10 fF from vbp to out 0.36 dB, 10 fF from inm to t 0.33 dB. That drawing already had
   the VBP drains' met1 on the top fifth only (vbp to out 14.3 fF with full strips). Steps:
   contacts on the middle 30%, 6.8 fF and 55.01 dB; contacts on the middle 20% and a vdd met1
   plate over each VBP gate, 2.5 fF and 55.25 dB. Fix: those, with
   row 3 and the rail 2 um higher and the pair contacted on the middle 20%: inm to vdd under
   0.05 fF, 55.61 dB (larch layout, "Extraction").
53. **The gain-8 fault rewritten for the new switch is caught by no row.** Runs: `signoff sim
   signoff/larch.toml gstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and the same for
   settle at g8 = 1, gswitch, and kick at g8 = 1, on a patched copy with xks's gate on vss in the
   schematic and the layout script, extracted, 2026-12-25: gain_step 3.56 to 5.91 us (this
   drawing 3.63 to 5.99), settling_fall at gain 8 within 0.001 us of this drawing's, gswitch and
   kick met. Cause: the open units hang from cz in series with cz2, which nothing holds at gain 8;
   they add about 20 fF to cz and hold no charge that out can pull below vss, unlike the top
   plates on cz2 of the design before section 11 (entry 32). Fix: none here; the old fault
   (tg_gates_tied_off, the transmission gate xtn/xtp tied off) and its entry are removed with its
   devices, and no fault stands for the gain-8 switches.
54. **The span bench voided at tt, gain 8 on the redrawn core.** Run: `signoff sim
   signoff/larch.toml span --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 -j 2`, extracted,
   2026-12-25: "-651722 out of range for sqrt in b.xdut.xfb.xr14.brbody_1" at the disabled
   operating point; the nine other runs were clean, and the schematic runs clean at tt, gain 8.
   Cause: entries 34 and 46, the first Newton step from the all-zero guess, which the core's
   netlist steers; the span bench gives the disabled state no starting point. A scratch copy of
   the bench with the wake-up bench's `.nodeset v(out)=0 v(xdut.fb)=0` ran clean on this drawing
   (span gain error 0.131%). Fix: the span bench gives the disabled state that nodeset, as
   every bench that starts disabled does (entry 34); the sign-off run of the merged design
   below has no ngspice error in any run.
55. **met1 spacing at xdl's drain link (met1.2).** First build with xdl (vbl to vss, right of Mnb)
   and xds (Mdl's supply switch): `signoff run signoff/larch_core.toml --only drc,lvs -j 3`,
   2026-12-25: LVS matched 37 devices, DRC failed with 9 Magic markers (met1.2) and 1 KLayout
   marker (m1.2) at x 74.5, y 8.2 to 8.3. Cause: the met1 link from Mnb's drain strip to xdl's
   sat at xdl's diffusion height (y 8.33 to 8.56), just above the met1 of the via stack on Mnb's
   drain (vbl's riser, centred at y 8.15), which left a gap under the rule's 0.14 um between the
   two pieces of the same net. Fix: the link reaches down to the stack's height (y 8.03 to 8.56),
   one piece with the stack's met1; DRC 0 in both decks.

## Model (model/, bench `model`)

Runs: `signoff sim signoff/larch.toml model --samples 0` at the five corners, extracted core,
2026-12-25. The figure is model_settling's: 100 |model - transistors| / transistors on the rising
0.3 to 1.3 V step, 1 mV band; both times are printed beside it.

16. **Attempt 1: closed-loop bandwidth 8% high, settling 9.7 to 33% off.** The first model
   (tanh pair of I_tail, one mirror pole, Miller integrator, M6 exponential, the divider ladder)
   gave clbw 358 kHz at tt against the transistors' 332 and settle_err_pct 9.7 (tt), 13.0
   (ss_cold), 26.9 (ss_hot), 16.0 (ff_cold), 33.2 (ff_hot). Cause: the divider's fit took all of
   fb's load in the loop break as capacitance to ground, but 150 fF of it is the pair's gates
   through the tail node to inp, which the input drives in closed loop. Fix: that part, measured
   from inp's current through the 10 kOhm source, hangs between fb and inp: clbw within 0.5% of
   the transistors at every corner; settling still 8.8 to 33%.
17. **Attempt 2: the overshoot on the wrong edge.** With the mirror's diode node m (its
   exponential law, C_m from the first stage's pole) and the kit replicas' large-signal laws of
   the pair and of M6, settle_err_pct was 7.2 to 32%. The transistors overshoot little on the
   rising edge (0.2 to 1 mV) and more on the falling one (1.6 to 5.7 mV); the model did the
   reverse. Cause: the pair's tail node t follows the conducting device while slewing, so the
   gates stop loading fb and the divider lags less; a fixed C_in from fb to inp keeps loading it.
   Fix: attempt 3.
18. **Attempt 3: the tail node; four corners within 1.8%, ff_hot 26%.** M1 and M2 on an explicit
   node t (kit pfet law, C_gs = 2 C_in to each gate, the extracted wiring C_t): 1.3 (tt), 1.8
   (ss_cold), 0.3 (ss_hot), 1.6 (ff_cold) and 26.2% (ff_hot). At ff_hot the transistors'
   rising overshoot peaks at 0.9 mV, inside the 1 mV band, so they settle at 2.01 us; the model's
   follows them within 0.2 mV from 1.5 us on but peaks at 1.05 mV, just outside, so its last
   entry comes at 2.54 us. Cause: the model's first stage (mirror and tail, C_t from the
   extracted wiring alone, 48 fF) missed the run's Gm1(s) above 2 MHz by up to 6 deg and 6% of
   magnitude. Fix: attempt 4.
19. **Attempt 4: C_t from the first stage's response; met.** tau_m and C_t fitted together to
   Gm1(s) from 100 kHz to 5 MHz (worst error 0.4 to 2.2%): C_t 0.66 to 0.77 pF. settle_err_pct
   2.8 (tt), 2.0 (ss_cold), 3.4 (ss_hot), 3.9 (ff_cold), 6.2% (ff_hot), and the falling edge
   within 7% at every corner too: the rising slew loses C_t dV_t/dt of the tail current as t
   climbs with fb, which is the rising edge's smaller overshoot.
20. **The model's start point did not converge on the falling step.** Cause: the linear guess
   for fsolve had the input's sign reversed, 2 V from the answer, and the replica laws'
   linear interpolation had no smooth slope. Fix: the guess's sign, cubic splines, and a
   residual check of 10 pA on every node.
26. **The model's offset and noise described the gain-4 circuit after the gain-8 change.** Run:
   `signoff sim signoff/larch.toml model --corner tt --schematic`, 2026-12-25, on the gain-8
   schematic with the model as it stood: model_offset_sigma_mv 0.778 and model_noise_10k_nv
   136.2, settling and bandwidth met. Cause: the matching areas of (6.1) and (5.2) and the noise
   replicas are hand constants from the sizes: they still held the 9/7 mirror, the 1.41/126.9
   divider unit, a 9/7 M3 replica and a 0.5 uA VBP unit, where the core now has 12.7/9.9, the
   divider 2.85/261.86 and the reference 0.45 uA; g_m3/g_m1 was 0.99 from the first cut. Fix: the
   constants and replicas at the new sizes and current, g_m3/g_m1 = 1.01 (operating point at tt,
   out 0.8 V, schematic): 0.722 mV and 124.9 nV/rtHz (the noise bench: 127.2).
27. **The model misses the rising overshoot's peak at gain 8, ff_cold.** Run: `signoff sim
   signoff/larch.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic`,
   2026-12-25 (larch design, section 9, run M). The transistors' out ramps on past 1.3 V and
   peaks 83 mV above it 1.2 us after the edge; the model's peaks at 18 mV. Settling is not
   affected (3.46 against 3.32 us, model_settling_g8 4.1%). Cause, as far as found: the
   transistors' X dips to 0.40 V during the ramp against the model's 0.47 V, so M6 turns on
   about 0.15 us later. The model's first-stage equations fed with the transistors' own node
   voltages give the run's charge on x within 1.5%, so the difference lies in the ramp: the
   transistors' out ramps 4 to 5% slower, and vbp rises 2.1 mV with the out ramp, which cuts a
   VBP unit's current by 4.5% while it lasts (step.sp with vbp saved, and a single-device kit
   run of the unit at both vbp levels, same corner). With vbp held by an ideal source (the same
   deck) the ramp is faster but the peak is still 74 mV, so vbp is not the whole cause, and the
   rest was not found. The model's peak moves steeply with the end of the ramp (Cc 15% low in
   the model gives 71 mV, 30% low 169 mV), its settling time far less (3.46, 3.19 and 2.90 us).
   Not fixed: the model holds no vbp node and no second cause; the larch design, section 9,
   states the miss.

## Datasheet benches (benches/datasheet)

21. **The disable bench printed no turn-off time.** Run: `signoff sim
   sweeps/larch_datasheet.toml disable --corner tt`, the bench's first cut. ngspice stopped the
   measure with "RHS "0.5 * vdd" invalid", so ds_ten never had a value. Cause: `vdd` is a
   `.param` of the netlist, which the control section cannot read. Fix: en's 50% is half of en's
   own highest value.
22. **The disable bench's disabled out was still falling in its final window.** The same run:
   out crossed 10 mV at 173 us of a 200 us run and read 6.7 mV in the 180 to 200 us window.
   Cause: out falls through the divider's 3 MOhm with the 5 pF, Cc and the divider's own
   capacitance, a time constant near 30 us rather than the 15 us of the 5 pF alone, and slower
   still near vss. Fix: a 400 us run, out read over its last 20 us and the held copy over its
   last 200 us; out then reads 0.67 mV at tt.
23. **ngspice's wrdata writes past the end of a short vector.** A kit-free deck of five-point
   vectors in a transient plot wrote the five values and then a hundred rows of stale memory
   (the scale's length); with `wr_singlescale` set it writes nothing ("different lengths").
   Fix: no bench writes a short vector; the transistors' points of the gain-error figure are
   figures that the clbw bench already prints (its gain at 1 Hz at each level).
24. **model_settling misses on the all-schematic run at ff_hot.** Run: `make schematic`
   (`signoff sim signoff/larch.toml BENCHES --schematic`), 2026-12-25, every block a schematic:
   15.9% at ff_hot (model 2.03 us, transistors 2.42 us), 5.2 to 9.1% at the other corners.
   Cause: the schematic core's rising overshoot peaks at 1.53 mV, outside the 1 mV band, so its
   settling time is the decay of that overshoot; the model's peaks at 0.74 mV, inside. The
   extracted core, which the sign-off simulates, peaks at 0.9 mV (entry 18). Not fixed: the row
   is met on the extracted core at every corner; the schematic column shows the miss.
28. **The disabled output's load at gain 4 was no longer 3 MOhm.** Run: `signoff sim
   sweeps/larch_datasheet.toml disable --schematic --corner` five corners `--at g8=0,1`,
   2026-12-25, every block a schematic, the schematic of the gain-8 setting. With en low and out
   held at 0.9 V through 1 kOhm, out sinks 22 uA at ff_cold, 2.5 uA at tt and 1.3 uA at ss_cold at
   gain 4 (r_out_off_mohm 0.039, 0.357, 0.710), against 0.26 to 0.36 uA (2.5 to 3.4 MOhm, the
   divider) at gain 8 and at both hot corners at gain 4. The bench as it was before the gain pin
   reads the same on this schematic (within 0.003%, tt and ss_cold), so the bench's change is not
   the cause. Cause, from node voltages of the deck's copy 2 at tt: while en is low nothing holds
   x (the mirror's gate m falls to vss, Mz's gate vz to 0.18 V, the tail is off), so x sits where
   the leakage into and out of it balances; at gain 4, with cz joined to the switched Cc units' plates cz2, it sat at 0.54 V
   (cz 0.36 V) and M6 conducts from out; at gain 8, with cz2 held at out and cz apart, x sat at
   0.23 V. The same deck on the netlists of the gain-4 design (before the gain pin) sank 13.6 uA
   at ff_cold after 200 us (a plain ngspice run): x floated there too, on the tail's leakage
   through M1 while inm sat above inp. Fix: larch_core takes en and holds x at vss while en is
   low (an inverter and a 0.42/0.5 nfet, xdx): 0.35 uA at ff_cold, gain 4, the divider alone
   (the same plain run on the new schematic).
