# larch — core layout

The drawn amplifier core `larch_core` (SKY130, 1.8 V devices): one Magic script,
`layout/larch_core.tcl`, places the kit's device generators and writes every wire. `make layout`
builds `build/layout/larch_core.gds` and its `.mag` cells from source; nothing built is
committed but the PNG below.

## Summary

Figures from `signoff run signoff/larch_core.toml -j 2` (2026-12-25, SIGNOFF PASS; the layout
with the nulling bias of two units) unless a line names another run.

| item | value | source |
|---|---|---|
| cell size | 162.2 x 44.9 um | GDS bounding box |
| area | 7277 um^2 (reported, no limit) | figure larch_core.area_um2, goal with no bound |
| DRC, KLayout deck (sky130A_mr.drc) | 0 violations | drc check |
| DRC, Magic drc(full) | 0 violations | drc check |
| capm.10 (MIM edge over n-well, diffusion, tap, poly, li, met1) | 0 markers | `make drc-capm` (stand-in, below) |
| LVS against ip/larch_core.spice | match: 17 devices, 6 ports | lvs check (netgen) |
| wiring capacitance, all nets | 552.6 fF | pex check, figure larch_core.wiring_fF |
| loop phase margin, 5 pF, extracted core | 72.7 deg worst (ff_cold), limit >= 55 | spec row phase_margin_core |
| planted layout fault | caught by LVS | faults check |

Not run: antenna rules (the sign-off notes that it does not run them), density rules (run only on
a finished tile), a LEF view (none is handed over).

## Floorplan

Rows from the bottom, x and y in um from the cell's origin.

| band | y | x | contents |
|---|---|---|---|
| vss rail | 0 to 0.45 | 0.5 to 114.2 | p tap, li, met1 |
| row 1, NMOS | 1.2 up | 1.0 to 113.9 | mirror block (1.0 to 46.2), M6 row (47.2 to 103.9), Mz (104.9 to 107.5), Mzr units (108.5 to 113.9) |
| row 2, input pair | 7.8 to 17.8 | 23.7 to 48.3 | M1/M2 with end dummies; n-well on t, 22.5 to 49.5 by 7.0 to 18.9, n taps both sides |
| row 3, VBP units | 21.0 to 31.0 | 37.2 to 111.0 | 26 units of 10/2; n-well on vdd, 36.8 to 111.5 by 20.3 to 32.45 |
| vdd rail | 31.5 to 32.2 | 37.0 to 111.3 | n tap, li, met1 |
| Cc | 0 to 42.7 | 117.7 to 162.6 | 2 x 2 MIM units beside the rows; MIM edges from x = 117.9 |

Mz (12.9 um tall) rises out of row 1 into the free space right of the pair. The space between
the pair and Mz (about x 50 to 100, y 4 to 20) holds only wires.

Metal use: met1 for device straps and the rails, met2 for buses along the rows, met3 for risers
between rows and the out spine, met3/met4 for Cc alone.

## Device arrangement

| device | schematic | drawn as | generator | arrangement |
|---|---|---|---|---|
| M3/M4 | nfet_01v8 9/7 each | 4 fingers of 4.5/7 on shared diffusion, ABBA (M3 outer, M4 inner), common source | nfet_01v8, nf 4 | a 4.5/7 dummy at each end (gate, drain, source on vss); one gate strap on m |
| M6 | nfet_01v8 2/2, m = 16 | 16 units of 2/2 | nfet_01v8 | one row of 20 slots: dummy, 8 M6, M6r x 2, 8 M6, dummy |
| M6r | two nfet_01v8 2/2 | two units | the same cell | slots 9 and 10, the middle of M6's row |
| Mz | nfet_01v8_lvt 12.9/2 | one finger at 12.9/2 | nfet_01v8_lvt | beside M6's row, bottom-aligned with it |
| Mzr | two nfet_01v8_lvt 2/2 | two units of 2/2 | nfet_01v8_lvt | beside Mz, on M6's row axis |
| M1/M2 | pfet_01v8 80/1 each | 16 fingers of 10/1 on shared diffusion, ABBA ABBA ABBA ABBA (A = M1, B = M2) | pfet_01v8, nf 16 | common centroid (both at finger 7.5); a 10/1 dummy at each end on t |
| M5, M7, Miz | pfet_01v8 10/2, m = 5, 17, 2 | 24 units of 10/2 | pfet_01v8 | one row, same orientation (drain left): dummy, M5 x 5, M7 x 17, Miz x 2, dummy |
| Cc | 4 x cap_mim_m3_1 20 x 20.35 | 2 x 2 units | cap_mim_m3_1, nx 2 ny 2 | top plates (c0) on cz joined on met4; bottom plates (c1) on out joined on met3 |

Sizes follow the schematic and the kit's width bins. Mz and Mzr keep their schematic widths
(design review R15). The mirror's fingers (4.5 um) sit in another width bin than a 9 um finger.
A kit DC sweep at tt, 1.25 uA, VDS = 0.6 V, shows VGS 4.3 mV higher for two 4.5/7 fingers than
for one 9/7 device. Both halves of the mirror move alike, so it does not reach the input offset
(the offset row in the README's results: 3.07 mV on the extracted core).

Every dummy has gate, drain and source on one net (vss in row 1, t in row 2, vdd in row 3), so
LVS drops it as a shorted dummy. Taps: one vss net (the p-tap rail); the pair's n-well ties to t
through two vertical n-tap strips; row 3's n-well ties to vdd through the top rail.

## Nets

Labels on metal in the top cell. Ports, in the schematic's order: vdd (met1 rail), vss (met1
rail), inp (met2 bus on M1's gates), inm (met2 bus on M2's gates), out (met3 spine beside Cc), vbp
(met2 bus on row 3's gates). Inner nets that benches probe: t (met2 track of the pair's
sources), x (met2 bus), cz (met2 track from Mz to Cc), vz (met3 riser from Miz to Mz and Mzr).
m and r6 are labelled too. `build/extracted/larch_core.spice` (`signoff extract
signoff/larch_core.toml larch_core`) keeps the port order vdd vss inp inm out vbp and names x, cz,
vz, t, m and r6.

Routing:
- x: one met2 bus at y = 3.475 from M4's drain (mirror centre) over M6's gates to Mz's drain,
  79 um long, plus a met3 riser (12 um) to the pair's drain track (21 um).
- m: the mirror's gate strap on met1, and a met3 riser to the pair's m track.
- t: the pair's source track on met2, and a met3 riser to the M5 drains.
- out: M6 and M7 drain tracks on met2, joined by a met3 spine at x = 115.7 that also reaches
  Cc's bottom plates.
- cz: a met2 track from Mz's source to a via stack at x = 114.6, then met4 onto the top plates.
- vz: a met3 riser at x = 108.05 from the Miz drains to the gates of Mz and both Mzr units.
- r6: a met2 track under row 1 from the M6r drains to the Mzr sources.

## Extraction

Capacitance only (`parasitics = "c"`, Magic). Wiring capacitance per net, each net's sum over
its coupling capacitors (`build/extracted/larch_core.spice`, `signoff extract`, 2026-12-25): out
255 fF, vss 232, vdd 180, cz 161, t 80, vbp 62, x 47, m 28, inp 18, inm 18, vz 15, r6 11 fF.

- x carries 47 fF. The schematic's estimated load was 10 fF, and it is deleted now. The largest
  parts go to vss (20 fF), t (10 fF), out (6 fF) and inp (5 fF). Most of them are where the
  pair's drain track crosses the pair.
- Of cz's 161 fF, 153 fF lie between cz and out, in parallel with Cc (+4.6%). A separate Magic
  extraction of one generator unit of 20 x 20.35 um alone (`ext2spice cthresh 0`) gives 36.5 fF
  between its plates beside the MIM device, so the four units account for 146 fF of it. The
  kit's MIM model carries its own perimeter term too, so part of this may be counted twice. It
  is kept as extracted: the sign-off simulates this netlist.

## Results on the extracted core

The core's own row, `signoff run signoff/larch_core.toml -j 2` (2026-12-25). Loop bench, out at
0.2, 0.8 and 1.4 V, 5 pF, extracted core with larch_bias and larch_fb as schematics:

| corner | phase margin, worst (deg) | crossover (kHz) | Rz gm6 |
|---|---|---|---|
| tt | 74.3 | 234.4 to 236.4 | 1.92 to 2.47 |
| ss_cold | 74.8 | 177.7 to 179.3 | 1.59 to 2.21 |
| ss_hot | 74.4 | 198.5 to 201.3 | 1.97 to 2.49 |
| ff_cold | 72.7 | 301.5 to 302.9 | 1.77 to 2.38 |
| ff_hot | 72.8 | 321.2 to 327.3 | 2.18 to 2.67 |

Every row of `signoff/larch.toml` on the extracted core, beside the schematic, is in the README's
results (`signoff run signoff/larch.toml`, 2026-12-25). Cc's extra 153 fF and the wiring on x
lower the crossover by about 4% and move the margin by about 0.2 deg; Rz gm6 moves by under 0.3%.

## capm.10 stand-in

The foundry rule capm.10 says a MIM edge may not cross or touch n-well, diffusion, tap, poly, li
or met1. Neither of the sign-off's DRC decks runs it (`signoff/pending`, row capm_10, a 'tool:'
row). `make drc-capm` runs `layout/drc_capm.py` in KLayout on the built GDS, on the GDS layers
capm 89/44, nwell 64/20, diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20. It prints
one line for each capm edge that interacts with one of them, and the count. It exits 1 on any
marker, and 2 when it cannot run (no GDS, a missing layer, no capm).

On the built GDS it finds 4 capm shapes, 16 edges and 0 markers. Scratch copies of the built
GDS, edited in KLayout and kept out of the project, gave these results:

| copy | markers | exit |
|---|---|---|
| Cc moved 70 um left, over the rows | 66 | 1 |
| a met1 box touching one MIM edge from outside | 1 | 1 |
| the same box 0.5 um clear of the edge | 0 | 0 |
| poly inside a MIM, clear of its edges | 0 | 0 |
| capm layer removed | cannot run | 2 |

Cc keeps every layer but met2 to met4 away from its edges. The nearest device is the second
Mzr unit, about 4 um away. Magic's capm.11 (MIM to unrelated met3, 1.34 um) set where cz's via stack sits (larch design
failures, entry 13).

## Planted fault

`tests/faults/layout_inm_bus_short.patch` (larch design review, R18), in signoff/larch_core.toml
with `build = "make layout"` and `fails = "lvs"`. In a copy, it ends the inm bus one finger
short, so M2's rightmost finger keeps its via but its gate floats. DRC stays clean. In the run
above, LVS caught it: "pfet_01v8: 6 in the layout, 5 in the schematic (parallel ones as one)".

## Figure

![larch_core layout](larch_core_layout.png)

Generated: `make layout-png` draws `doc/larch_core_layout.png` with `layout/plot_layout.py`
(KLayout, the kit's layer colours) from the GDS that `make layout` builds. Left to right: the
mirror block and M6's row with Mz and Mzr (bottom), the input pair (middle), the VBP units (top),
and Cc (right).
