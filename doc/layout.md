# larch — core layout

The drawn amplifier core `larch_core` (SKY130, 1.8 V devices), with both gain settings and the
enable input: one Magic script, `layout/larch_core.tcl`, places the kit's device generators and
writes every wire.
`make layout` builds `build/layout/larch_core.gds` and its `.mag` cells from source; nothing built
is committed but the PNG below.

## Summary

Figures from `signoff run signoff/larch_core.toml -j 3` (2026-12-25, SIGNOFF PASS; the drawing with
the en port: the gain-8 drawing, Cc of four 20 x 12.26 um units, xsw, the transmission gate and
the g8 inverter, and now the en inverter xd1/xd2 and x's pull-down xdx) unless a line names
another run. Simulated figures are from the extracted layout (capacitance only).

| item | value | source |
|---|---|---|
| cell size | 181.3 x 34.6 um | GDS bounding box |
| area | 6266 um^2 (reported, no limit) | figure larch_core.area_um2, goal with no bound |
| DRC, KLayout deck (sky130A_mr.drc) | 0 violations | drc check |
| DRC, Magic drc(full) | 0 violations | drc check |
| capm.10 (MIM edge over n-well, diffusion, tap, poly, li, met1) | 0 markers (4 capm shapes, 16 edges) | `make drc-capm` on the same GDS (stand-in, below) |
| LVS against the core's schematic | match: 25 devices, 8 ports | lvs check (netgen) |
| wiring capacitance, all nets | 522.9 fF | pex check, figure larch_core.wiring_fF |
| loop phase margin, gain 4, 5 pF, extracted core | 91.3 deg worst (ff_cold), limit >= 55 | spec row phase_margin_core |
| loop phase margin, gain 8, 5 pF, extracted core | 86.6 deg worst (ff_cold), limit >= 55 | spec row phase_margin_core_g8 |
| planted layout fault | caught by LVS | faults check |
| planted circuit fault at gain 8 | caught by spec:gain_step (14.96 us at ss_hot, 3 corners of 5 outside) | faults check of signoff/larch.toml (`--only faults`, below) |

Not run: antenna rules (the sign-off notes that it does not run them), density rules (run only on
a finished tile), a LEF view (none is handed over).

## Floorplan

Rows from the bottom, x and y in um from the cell's origin. The mirror block grows to the left of
the origin, so x is negative there.

| band | y | x | contents |
|---|---|---|---|
| vss rail | 0 to 0.45 | -16.4 to 138.2 | p tap, li, met1; it ends in a p-tap column in Cc's gap (x 137.8 to 138.2, up to y 27.5) |
| row 1, NMOS | 1.0 up | -16.4 to 113.9 | mirror block (-16.4 to 46.2), M6 row (47.2 to 103.9), Mz (104.9 to 107.5), Mzr units (108.5 to 113.9) |
| row 2, input pair | 9.8 to 19.8 | 23.7 to 48.3 | M1/M2 with end dummies; n-well on t, 22.5 to 49.5 by 9.0 to 20.9, n taps both sides |
| row 3, VBP units | 23.0 to 33.0 | 37.2 to 111.0 | 26 units of 10/2; n-well on vdd, 36.8 to 111.5 by 22.3 to 34.45 |
| disable row | 4.08 to 5.9 | 98.1 to 105.1 | xd1 (pfet, in an n-well pocket with its own n tap), xd2 and xdx (nfet), above M6's right dummy and left of Mz |
| vdd rail | 33.5 to 34.2 | 37.0 to 146.0 | n tap, li, met1; its n-well goes on above Cc to x 146.2 (from y 33.0) |
| Cc | 1.27 to 28.93 | 115.5 to 164.8 | four MIM units in two columns; MIM edges at x 117.16 to 137.16 and 143.16 to 163.16, y 1.47 to 13.73 and 15.47 to 27.73 |
| Cc's gap | 1.47 to 27.73 | 137.16 to 143.16 | xsw (diffusion y 2.0 to 12.0) and its via stacks, the vss tap column, the g8b wire |
| switch row | 29.2 to 30.5 | 138.5 to 144.5 | xi2 and xtn (nfet), xtp and xi1 (pfet, in an n-well joined to the rail's), above Cc |

The mirror (12.7/9.9 a side) is 62.6 um long. Its right end stays at x = 46.2 and it grows to
the left. Rows 2 and 3 sit 2 um higher than in the gain-4 drawing, clear of the mirror's gate
strap (y 7.8). Mz (12.9 um tall) rises out of row 1 into the free space right of the pair. The
space between the pair and Mz (about x 50 to 98, y 4 to 22) holds only wires. The disable row
sits at its right end, one row above M6's right dummy (x 101.3 to 103.9), whose strap gives the
two nfets their vss, and 0.9 um left of Mz's drain strip, which is x.

Cc's left column holds xcc1 (lower) and xcc2 (upper), on cz. They are flipped, so that their
bottom-plate contacts face the out spine. The right column holds xcc3 and xcc4, on cz2. Each
column's units stand 14 um apart, and the 6 um gap between the columns holds xsw. There, each of
its two source/drain strips is 2.8 um from its own column's top plates.

Metal use: met1 for device straps and the rails, met2 for buses along the rows, met3 for risers
between rows and the out spine, met3/met4 for Cc and the via stacks of its switches.

## Device arrangement

| device | schematic | drawn as | generator | arrangement |
|---|---|---|---|---|
| M3/M4 | nfet_01v8 12.7/9.9 each | 4 fingers of 6.35/9.9 on shared diffusion, ABBA (M3 outer, M4 inner), common source | nfet_01v8, nf 4 | a 6.35/9.9 dummy at each end (gate, drain, source on vss); one gate strap on m |
| M6 | nfet_01v8 2/2, m = 16 | 16 units of 2/2 | nfet_01v8 | one row of 20 slots: dummy, 8 M6, M6r x 2, 8 M6, dummy |
| M6r | two nfet_01v8 2/2 | two units | the same cell | slots 9 and 10, the middle of M6's row |
| Mz | nfet_01v8_lvt 12.9/2 | one finger at 12.9/2 | nfet_01v8_lvt | beside M6's row, bottom-aligned with it |
| Mzr | two nfet_01v8_lvt 2/2 | two units of 2/2 | nfet_01v8_lvt | beside Mz, on M6's row axis |
| M1/M2 | pfet_01v8 80/1 each | 16 fingers of 10/1 on shared diffusion, ABBA ABBA ABBA ABBA (A = M1, B = M2) | pfet_01v8, nf 16 | common centroid (both at finger 7.5); a 10/1 dummy at each end on t |
| M5, M7, Miz | pfet_01v8 10/2, m = 5, 17, 2 | 24 units of 10/2 | pfet_01v8 | one row, same orientation (drain left): dummy, M5 x 5, M7 x 17, Miz x 2, dummy |
| Cc | 4 x cap_mim_m3_1 20 x 12.26 | 4 units | cap_mim_m3_1, one unit a cell | xcc1, xcc2 (top plates on cz) left, flipped; xcc3, xcc4 (top plates on cz2) right; bottom plates on out |
| xsw | nfet_01v8 10/0.5 | one finger of 10/0.5 | nfet_01v8 | in Cc's gap, upright: the cz strip faces the left column, the cz2 strip the right one; gate contact above |
| xtn, xtp | nfet_01v8, pfet_01v8 0.42/0.5 | one device each | nfet_01v8, pfet_01v8 | switch row, side by side; out on the outer strips, cz2 on the inner ones |
| xi2, xi1 | nfet_01v8, pfet_01v8 0.42/0.5 | one device each | nfet_01v8, pfet_01v8 | the switch row's ends: xi2 left of xtn, xi1 right of xtp |
| xd1, xd2 | pfet_01v8, nfet_01v8 0.42/0.5 | one device each | pfet_01v8, nfet_01v8 (the switch row's cells) | disable row, left to right: n tap, xd1, xd2; gate contacts above |
| xdx | nfet_01v8 0.42/0.5 | one device | nfet_01v8 (the same cell) | disable row, right of xd2: source strip left (vss), drain strip right (x) |

Sizes follow the schematic and the kit's width bins. Mz and Mzr keep their schematic widths
(design review R15). The mirror's fingers (6.35 um) may fall in another width bin than one
12.7 um device. A kit DC sweep (plain ngspice, tt, 27 C, 1.125 uA a side, VDS = 0.6 V) gives VGS
1.4 mV higher for two 6.35/9.9 fingers than for one 12.7/9.9 device. Both halves of the mirror
move alike, so this does not reach the input offset. The offset was not rerun on this drawing.

Every dummy has gate, drain and source on one net (vss in row 1, t in row 2, vdd in row 3), so
LVS drops it as a shorted dummy. Taps: one vss net, the p-tap rail and its column in Cc's gap,
which ties xsw's, xtn's and xi2's substrate; xd2 and xdx sit 4 um above the rail. The pair's
n-well ties to t through two vertical n-tap strips. Row 3's n-well and the switch row's n-well
(the bodies of xtp and xi1) tie to vdd through the top rail. xd1's n-well pocket (98.1 to 100.6
by 4.08 to 5.31) has its own n tap on vdd.

## Nets

Labels on metal in the top cell. Ports, in the schematic's order: vdd (met1 rail), vss (met1
rail), inp (met2 bus on M1's gates), inm (met2 bus on M2's gates), out (met3 spine beside Cc), vbp
(met2 bus on row 3's gates), g8 (met1 gate wire of the switch row), en (met1 gate wire of the
disable row). Inner nets that benches probe:
t (met2 track of the pair's sources), x (met2 bus), cz (met2 track from Mz to Cc), cz2 (met2 of
xsw's cz2 via stacks), vz (met3 riser from Miz to Mz and Mzr). m, r6 and enb are labelled too.
`build/extracted/larch_core.spice` (`signoff extract signoff/larch_core.toml larch_core`) keeps
the port order vdd vss inp inm out vbp g8 en and names x, cz, cz2, vz, t, m, r6 and enb.

Routing:
- x: one met2 bus at y = 3.475 from M4's drain (mirror centre, x = 14.9) over M6's gates to Mz's
  drain, 90 um long, plus a met3 riser (14 um) to the pair's drain track (21 um). xdx's drain
  joins Mz's drain strip by 1.6 um of met1 at y = 4.6, 12 um from the out spine and 13 um from
  the nearest MIM edge; nothing else of x was added.
- m: the mirror's gate strap on met1, and a met3 riser to the pair's m track.
- t: the pair's source track on met2, and a met3 riser to the M5 drains.
- out: M6 and M7 drain tracks on met2, joined by a met3 spine at x = 115.7 that runs on the left
  column's bottom plates. Each column's two bottom plates are joined by met3 across the gap
  between its units (its neck), and the two columns by a met3 bar over the top of the gap. The
  transmission gate's out strips reach that bar on met3.
- cz: a met2 track at y = 13.6 from Mz's source to a via stack at x = 114.75, then met4 over the
  spine, between the left column's bottom-plate contacts, onto both left top plates (about 5 um
  of met4 from the stack to the plates). xsw's cz strip: via1 at seven points, met2, seven via2/via3
  stacks 0.6 um left of it, then 2.2 um of met4 onto the lower left top plate.
- cz2: xsw's cz2 strip the same way, mirrored, onto the lower right top plate; the two right top
  plates are joined by met4 across the neck. The transmission gate's cz2 strips join on met1,
  then met2, a via stack above the switch row, and met4 down onto the upper right top plate.
- g8: one met1 wire on the gate contacts of xi2, xtn and xi1.
- g8b: a met1 wire under the switch row (the drains of xi2 and xi1, xtp's gate), and a met1 wire
  down the middle of Cc's gap to xsw's gate contact (17 um).
- vz: a met3 riser at x = 108.05 from the Miz drains to the gates of Mz and both Mzr units.
- en: one met1 wire on the gate contacts of xd1 and xd2.
- enb: the drains of xd1 and xd2 joined on met1, then met2 (3 um) over xd2 to xdx's gate contact.
- vdd of the disable row: a met3 riser at x = 98.7 from the rail down across row 3 (28 um) to a
  via stack above xd1's n tap; met1 from the tap to xd1's source.
- vss of the disable row: met1 from the sources of xd2 and xdx down to the strap of M6's right
  dummy.
- r6: a met2 track under row 1 from the M6r drains to the Mzr sources.

## Extraction

Capacitance only (`parasitics = "c"`, Magic). Wiring capacitance per net, each net's sum over
its coupling capacitors (`build/extracted/larch_core.spice`, `signoff extract`, 2026-12-25):
vss 249 fF, vdd 197, out 192, t 80, vbp 62, cz 59, cz2 56, x 49, m 33, inp 18, inm 18, vz 15,
r6 11, g8b 4.2, g8 1.5, enb 1.1, en 0.9 fF.

Against the same extraction of the drawing without the disable row (the previous script and
schematic, in a scratch copy): x 48.9 to 49.2 fF (+0.3 fF, of which 0.16 fF to enb and 0.06 fF
to en), out 191.7 to 191.9 fF, vdd +3.2 fF, vss +2.5 fF, vbp +1.0 fF (the vdd riser crosses
row 3's buses); 518.3 to 522.9 fF in all.

- Of cz's 59 fF, 48.3 fF lie between cz and out, in parallel with xcc1 and xcc2 (1.0 pF, +4.8%).
  Of cz2's 56 fF, 48.2 fF lie between cz2 and out, beside xcc3 and xcc4. A separate Magic
  extraction of one generator unit of 20 x 12.26 um alone (`ext2spice cthresh 0`) gives 22.1 fF
  between its plates beside the MIM device. The two units of each pair then account for 44 fF.
  The kit's MIM model carries its own perimeter term too, so part of this may be counted twice.
  It is kept as extracted, because the sign-off simulates this netlist.
- cz to cz2: 2.8 fF, across xsw. cz to vss: 5.3 fF.
- x carries 49 fF. The largest parts go to vss (21 fF), t (10 fF), out (6 fF) and inp (5 fF).
  xdx adds its drain junction (0.12 um^2, in the device) besides its 0.3 fF of wiring.

## Results on the extracted core

The core's own rows, `signoff run signoff/larch_core.toml -j 3` (2026-12-25). Loop bench, out at
0.2, 0.8 and 1.4 V, 5 pF, extracted core with larch_bias and larch_fb as schematics:

| corner | gain | phase margin, worst (deg) | crossover (kHz) | Rz gm6 |
|---|---|---|---|---|
| tt | 4 | 95.9 | 334.4 to 339.4 | 1.92 to 2.50 |
| tt | 8 | 91.3 | 353.4 to 363.5 | 1.86 to 2.42 |
| ss_cold | 4 | 96.4 | 244.0 to 246.9 | 1.58 to 2.24 |
| ss_cold | 8 | 92.9 | 258.5 to 262.2 | 1.54 to 2.17 |
| ss_hot | 4 | 100.6 | 290.1 to 297.7 | 1.96 to 2.51 |
| ss_hot | 8 | 95.0 | 306.8 to 321.3 | 1.91 to 2.44 |
| ff_cold | 4 | 91.3 | 438.3 to 441.2 | 1.77 to 2.43 |
| ff_cold | 8 | 86.6 | 468.3 to 476.9 | 1.71 to 2.34 |
| ff_hot | 4 | 93.7 | 482.2 to 496.7 | 2.18 to 2.71 |
| ff_hot | 8 | 87.2 | 512.8 to 539.6 | 2.12 to 2.62 |

The rows above match those of the drawing before the disable row to the printed digits but one
(crossover at ff_cold, gain 8: 477.0 kHz then).

The whole amplifier at the two cold corners, both gains, on the extracted core beside the
schematic: `signoff sim signoff/larch.toml loop clbw settle kick --corner C --at g8=0,1 -j 2`,
without and with `--schematic` (2026-12-25). This table is from the drawing before the disable
row and the schematic before the en port; it was not rerun on this drawing (the settle and kick
figures below were). Figures in the benches' units; the change is that of the extracted core
against the schematic.

| figure | corner | gain 4: extracted | schematic | change | gain 8: extracted | schematic | change |
|---|---|---|---|---|---|---|---|
| phase margin, 5 pF (deg) | ss_cold | 96.37 | 98.09 | -1.7 deg | 92.88 | 94.01 | -1.1 deg |
| | ff_cold | 91.29 | 92.79 | -1.5 deg | 86.56 | 87.19 | -0.6 deg |
| phase margin, 0.5 pF (deg) | ss_cold | 100.67 | 102.64 | -2.0 deg | 98.30 | 99.75 | -1.4 deg |
| | ff_cold | 97.54 | 99.49 | -1.9 deg | 94.61 | 95.79 | -1.2 deg |
| crossover at out = 0.8 V (kHz) | ss_cold | 246.9 | 262.5 | -5.9% | 262.2 | 279.7 | -6.2% |
| | ff_cold | 441.2 | 475.1 | -7.1% | 477.0 | 515.0 | -7.4% |
| Rz gm6, least | ss_cold | 1.580 | 1.576 | +0.2% | 1.539 | 1.536 | +0.15% |
| | ff_cold | 1.767 | 1.762 | +0.3% | 1.714 | 1.710 | +0.3% |
| open-loop gain, least (dB) | ss_cold | 81.37 | 81.43 | -0.06 dB | 81.22 | 81.29 | -0.07 dB |
| | ff_cold | 81.59 | 81.65 | -0.07 dB | 81.43 | 81.51 | -0.08 dB |
| closed-loop bandwidth (kHz) | ss_cold | 236.1 | 240.6 | -1.9% | 250.3 | 256.3 | -2.3% |
| | ff_cold | 393.8 | 403.3 | -2.4% | 422.6 | 435.3 | -2.9% |
| settling, rising step (us) | ss_cold | 6.71 | 6.54 | +2.6% | 6.11 | 5.96 | +2.4% |
| | ff_cold | 3.82 | 3.73 | +2.3% | 3.37 | 3.32 | +1.6% |
| settling, falling step (us) | ss_cold | 6.49 | 6.44 | +0.9% | 6.09 | 6.03 | +1.1% |
| | ff_cold | 3.76 | 3.73 | +0.7% | 3.46 | 3.45 | +0.3% |
| kick recovery (us) | ss_cold | 6.95 | 6.68 | +4.0% | 7.33 | 7.19 | +2.0% |
| | ff_cold | 4.37 | 4.27 | +2.4% | 4.24 | 4.17 | +1.9% |

The extracted core's crossover is 6 to 7% lower. Cc's extra 48 fF a pair (+4.8% at both gains)
would account for 4.6% of it, and the other nets' wiring for the rest. The margin moves by under
2 deg and Rz gm6 by under 0.4%. Every row of those four benches is
met at both corners and both gains, extracted and schematic, but one. The project row
rz_gm6_low_mismatch is held at tt alone (its `corners`), and these runs at the cold corners print
it as missed against 1.5. Mean less three sigma over 30 samples, gain 4 and gain 8: 1.26 and 1.22
extracted, 1.23 and 1.19 schematic at ss_cold; 1.42 and 1.38 extracted, 1.39 and 1.35 schematic
at ff_cold. Its tt figure was not rerun on that drawing.

### With the disable row

The whole amplifier on this drawing's extracted core (larch_bias and larch_fb as schematics),
`signoff sim signoff/larch.toml function settle kick disabled startup --corner ss_cold,ff_cold
--at g8=0,1 -j 3` and `signoff sim signoff/larch.toml gstep --corner ss_cold,ff_cold -j 3`
(2026-12-25). Every row that these benches feed is met at both corners and both gains.

| figure | limit | ss_cold, gain 4 | ss_cold, gain 8 | ff_cold, gain 4 | ff_cold, gain 8 |
|---|---|---|---|---|---|
| function: worst \|out - G vin\| (mV) | <= 15 | 0.398 | 0.814 | 0.420 | 0.531 |
| settling, rising step (us) | <= 12 | 6.71 | 6.11 | 3.82 | 3.37 |
| settling, falling step (us) | <= 12 | 6.49 | 6.09 | 3.76 | 3.46 |
| rising overshoot (mV) | | 31.3 | 41.3 | 15.6 | 73.4 |
| kick recovery (us) | <= 12 | 6.95 | 7.35 | 4.37 | 4.24 |
| disabled supply current (nA) | <= 100 | 0.069 | 0.069 | 0.128 | 0.128 |
| disabled out (mV) | | 0.113 | 0.118 | 0.202 | 0.204 |
| reference start-up, 90% (us) | <= 10 | 0.700 | 0.699 | 0.283 | 0.282 |
| gain step, 1.4 V at gain 4 to 0.2 V at gain 8 (us) | | | 6.24 | | 3.61 |
| gain step, 0.2 V at gain 4 to 1.4 V at gain 8 (us) | | | 6.10 | | 3.45 |
| gain step, worse case (us) | <= 12 | | 6.24 | | 3.61 |

The gain step is one bench for both gains (g8 rises in it), so it has one column a corner. Against
the table above (the drawing before the disable row), settling moves by under 0.01 us and kick
recovery at ss_cold, gain 8, from 7.33 to 7.35 us. Disabled out is out's mean from 20 to 40 us
with en low and 0.2 V at the source (the disabled bench).

Every row of `signoff/larch.toml` was run on this drawing's extracted core by that
configuration's faults check, which runs the rows unpatched before it plants each fault:
`signoff run signoff/larch.toml --only faults -j 3` (2026-12-25; SIGNOFF PARTIAL, as only that
check was asked for; the lock and the other groups were not run). All rows were met (39 of 39
items). Worst figures of some that no table here shows: offset -3.19 mV (|mean| + 3 sigma, 30
samples at tt; limit 6 mV), rz_gm6_low_mismatch 1.62 (tt, mean less 3 sigma; limit 1.5),
phase_margin_mismatch 94.3 deg, supply_all_corners 15.68 uA (ff_hot, gain 8; limit 16 uA),
noise 143.2 nV/rtHz (ss_hot; limit 150, a stretch row), open-loop gain 76.3 dB (ff_hot),
gain_mismatch_g8 -0.415% (limit 0.5%), disabled current 0.56 nA (ff_hot).

## capm.10 stand-in

The foundry rule capm.10 says a MIM edge may not cross or touch n-well, diffusion, tap, poly, li
or met1. Neither of the sign-off's DRC decks runs it (`signoff/pending`, row capm_10, a 'tool:'
row). `make drc-capm` runs `layout/drc_capm.py` in KLayout on the built GDS, on the GDS layers
capm 89/44, nwell 64/20, diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20. It prints
one line for each capm edge that interacts with one of them, and the count. It exits 1 on any
marker, and 2 when it cannot run (no GDS, a missing layer, no capm).

On the built GDS it finds 4 capm shapes, 16 edges and 0 markers. Scratch copies of this drawing's
GDS, edited in KLayout and kept out of the project, gave these results:

| copy | markers | exit |
|---|---|---|
| Cc moved 70 um left, over the rows | 66 | 1 |
| a met1 box touching the lower left MIM's left edge from outside | 1 | 1 |
| the same box 0.5 um clear of the edge | 0 | 0 |
| poly inside a MIM, clear of its edges | 0 | 0 |
| capm layer removed | cannot run | 2 |

Nothing of those layers reaches a MIM edge. The nearest are the p-tap column in Cc's gap, 0.64 um
from the left column's inner edges, and the vss rail, 1.02 um below the lower units. The switch
row's n-well starts 1.4 um above the upper units. Magic's capm.11 (MIM to unrelated met3,
1.34 um) sets where the via stacks sit: cz's 2.16 um from the MIM, xsw's 1.75 um, the
transmission gate's cz2 stack 3.6 um (larch design failures, entries 13 and 25).

## Planted fault

`tests/faults/layout_inm_bus_short.patch` (larch design review, R18), in signoff/larch_core.toml
with `build = "make layout"` and `fails = "lvs"`. In a copy, it ends the inm bus one finger
short, so M2's rightmost finger keeps its via but its gate floats. Its context was regenerated
for this drawing (the same slip, 39 lines further down). Magic's DRC of a patched copy of the
previous drawing gave no error (the KLayout deck was not run on it; neither was run on this
drawing's patched copy). In the run above, LVS caught it: "pfet_01v8: 9 in the layout, 8 in the
schematic (parallel ones as one)".

## Planted circuit fault at gain 8

`tests/faults/tg_gates_tied_off.patch`, in signoff/larch.toml with `build = "make layout"` and
`fails = "spec:gain_step"`. In a copy, it ties the transmission gate's gates off (xtn's to vss,
xtp's to vdd) in the schematic and in the layout script alike, so that nothing holds the
switched-out units' top plates cz2 at gain 8. In the script, g8 then joins xi2 and xi1 on met1
above the switch row, xtn's gate contact goes by met2 to the vss tap column, g8b crosses under
xtp on met2, and xtp's gate contact goes by met1 under the row to xi1's vdd column.

On a patched scratch copy (`patch -p1`, `make layout`, 2026-12-25): `signoff extract
signoff/larch_core.toml larch_core` matches, and `signoff run signoff/larch_core.toml --only
lvs,drc` passes both (25 devices and 8 ports match; no DRC violation in either deck); `make
drc-capm` gives 0 markers. The gain step, `signoff sim signoff/larch.toml gstep --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`, extracted core, in the patched copy and in this drawing:

| corner | patched: 1.4 to 0.2 V (us) | patched: 0.2 to 1.4 V (us) | patched: gstep_us | this drawing: gstep_us | limit |
|---|---|---|---|---|---|
| tt | 13.44 | 4.62 | 13.44, missed | 4.79 | <= 12 |
| ss_cold | 13.33 | 6.10 | 13.33, missed | 6.24 | <= 12 |
| ss_hot | 14.96 | 5.81 | 14.96, missed | 5.91 | <= 12 |
| ff_cold | 9.69 | 3.45 | 9.69 | 3.61 | <= 12 |
| ff_hot | 11.17 | 3.31 | 11.17 | 3.50 | <= 12 |

Only the falling case moves. A copy of the bench that also saves cz2 (scratch, patched copy, tt):
before the step cz2 sits at 0.59 V with out at 1.40 V, so the open units hold -0.81 V; with out at
0.2 V cz2 reaches -0.38 V, below vss, 1.1 us after the step, and is still at -0.19 V 55 to 60 us
after it, while out's tail decays with that drift: 4.5 mV above its final value 4 to 5 us after
the step, 1.7 mV at 9 to 10 us, 0.9 mV at 14 to 15 us. Unpatched, the transmission gate holds cz2 at out and the falling case settles in
4.79 us at tt.

The faults check of signoff/larch.toml (the run in "With the disable row" above) caught it:
"caught by spec:gain_step: 14.9615 us (at most 12) at ss_hot; 5 values from 9.689 to 14.961, 3
outside", and caught the other three faults of that configuration too.

## Figure

![larch_core layout](larch_core_layout.png)

Generated: `make layout-png` draws `doc/larch_core_layout.png` with `layout/plot_layout.py`
(KLayout, the kit's layer colours) from the GDS that `make layout` builds. Left to right: the
mirror block and M6's row with Mz and Mzr (bottom), the disable row just above M6's row at its
right end (left of Mz, with the vdd riser rising from it), the input pair (middle), the VBP units
(top), and Cc (right), with xsw in the gap between its columns and the switch row above it. Drawn
from the GDS of this drawing (`make layout`, 2026-12-25).
