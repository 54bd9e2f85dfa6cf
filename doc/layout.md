# larch — core layout

The drawn amplifier core `larch_core` (SKY130, 1.8 V devices), with both gain settings, the
enable input and the nulling bias of larch design section 12: one Magic script,
`layout/larch_core.tcl`, places the kit's device generators and writes every wire. Every device's
size is a variable at the head of the script, so a retuned size (Mz's width, say) is one edit:
scratch copies with Mz at 12.3 and at 13.1 um, in the script and the schematic alike, pass DRC and
LVS (`signoff run signoff/larch_core.toml --only drc,lvs`, 2026-12-25). Mz is drawn at 12.0 um
since the rows of R_z g_m6 under mismatch were centred on the extraction (larch design failures,
entry 56); the figures below name the width they ran with.
`make layout` builds `build/layout/larch_core.gds` and its `.mag` cells from source; nothing built
is committed but the PNG below.

## Summary

Figures from `signoff run signoff/larch_core.toml -j 3` (2026-12-25, SIGNOFF PASS; this drawing:
the switched Cc pair at out through xbn and xbp, the Kelvin switch xks and its inverter xk1/xk2,
M6 of 32 units with the replica M6x, the 1:1 mirror Mpx/Mpz, the clamps Mlx/Mlz, the vbl copy
Mla, Mna, Mnb, Mdl, and the disable devices xdl (vbl to vss) and xds (Mdl's supply) on enb)
unless a line names another run. Simulated figures are from the extracted layout (capacitance
only), with larch_bias and larch_fb as schematics. "The drawing before xdl and xds" below is the
same script without those two devices, Mdl's source on the vdd bar with Mla's.

| item | value | source |
|---|---|---|
| cell size | 187.3 x 36.6 um | GDS bounding box |
| area | 6848 um^2 (reported, no limit) | figure larch_core.area_um2, goal with no bound |
| DRC, KLayout deck (sky130A_mr.drc) | 0 violations | drc check |
| DRC, Magic drc(full) | 0 violations | drc check |
| capm.10 (MIM edge over n-well, diffusion, tap, poly, li, met1) | 0 markers (4 capm shapes, 16 edges) | `make drc-capm` on the same GDS (stand-in, below) |
| LVS against the core's schematic | match: 37 devices, 8 ports | lvs check (netgen) |
| wiring capacitance, all nets | 622.3 fF with Mz 12.0 um (622.4 with Mz 12.7 um; 618.5 before xdl and xds) | pex check, figure larch_core.wiring_fF |
| loop phase margin, gain 4, 5 pF, extracted core | 93.7 deg worst (ff_hot) with Mz 12.0 um (93.5 with 12.7), limit >= 55 | spec row phase_margin_core |
| loop phase margin, gain 8, 5 pF, extracted core | 88.0 deg worst (ff_hot) with Mz 12.0 um (87.8 with 12.7), limit >= 55 | spec row phase_margin_core_g8 |
| input-referred supply rejection, 100 kHz | 55.61 dB worst (ss_cold, gain 4) with Mz 12.7 um, row >= 55; 56.01 dB on the schematic; 55.67 dB with Mz 12.0 um (the sign-off run of `make datasheet`) | psrr runs (L1, L1s), below |
| wake-up from enable | 7.02 us worst (ss_hot, gain 4), row <= 12 us; 7.57 us on the schematic | wakeup runs (L1, L1s), below |
| disabled current | 0.60 nA worst (ff_hot, gain 4), row <= 100 nA | disabled run (L1), below |
| planted layout fault | caught by LVS | faults check |
| planted circuit fault at gain 8 | none: the same slip on the new switch (xks's gate tied off) is caught by no row | gstep and settle runs on a patched copy of the drawing before xdl and xds, below |

Not run: antenna rules (the sign-off notes that it does not run them), density rules (run only on
a finished tile), a LEF view (none is handed over).

## Floorplan

Rows from the bottom, x and y in um from the cell's origin. The mirror block grows to the left of
the origin, so x is negative there.

| band | y | x | contents |
|---|---|---|---|
| vss rail | 0 to 0.45 | -16.4 to 138.2 | p tap, li, met1; it ends in a p-tap column in Cc's gap (x 137.8 to 138.2, up to y 29.95) |
| row 1, NMOS | 1.0 to 7.8 | -16.4 to 111.2 | mirror block (-16.4 to 46.2); M6 in two rows (47.0 to 104.0); Mz (104.9 to 107.5, up to y 13.7); Mzr (108.5 to 111.0) |
| M6, row A | 1.05 to 3.05 | 47.0 to 104.0 | 20 slots of the 2/2 unit: dummy, 8 M6, M6r1, M6x1, 8 M6, dummy |
| M6, row B | 3.60 to 5.60 | 47.0 to 104.0 | the same cell flipped onto row A's gate contacts (y 3.32, the x bus): dummy, 8 M6, M6r2, M6x2, 8 M6, dummy |
| row B's strap | 5.98 to 6.40 | 47.0 to 104.0 | p tap and met1 on vss: row B's sources, Mna's, Mnb's and xdl's, the disable row's |
| Mna, Mnb, xdl; disable row | 7.1 to 9.6 | 56.7 to 76.6; 98.5 to 104.1 | the vbl copy's nfets (2/8), side by side, and xdl (0.42/0.5, x 75.5 to 76.5, y 8.2 to 8.7) right of Mnb; xd1 (in an n-well pocket with its own n tap), xd2, xdx |
| enb track | 10.4 to 10.8 | 72.3 to 101.2 | met2 from the disable row to the gates of xdl and xds, between the Mna/Mnb row and the bias block's n-well |
| row 2, input pair | 9.8 to 19.8 | 23.7 to 48.3 | M1/M2 with end dummies; n-well on t, 22.5 to 49.5 by 9.0 to 20.9, n taps both sides |
| bias block | 13.3 to 24.3 | 51.0 to 104.3 | n-well on vdd, merged with row 3's: Mpx, Mpz (4/8, y 13.8 to 17.8), Mla, Mdl (2/16, y 18.8 to 20.8), xds (0.42/0.5, x 71.9 to 73.0, y 18.0 to 18.4, under the gap between Mla and Mdl), an n tap on vdd (y 21.6 to 22.0) |
| row 3, VBP units | 25.2 to 35.2 | 37.0 to 111.2 | 24 units of 10/2 and the clamps Mlx, Mlz (11/2, y 24.2 to 35.2); n-well on vdd, 36.8 to 111.5 by 24.3 to 36.45 |
| vdd rail | 35.5 to 36.2 | 37.0 to 149.2 | n tap, li, met1; its n-well goes on above Cc to x 149.4 |
| Cc | 1.27 to 28.93 | 115.5 to 170.8 | four MIM units in two columns; MIM edges at x 117.16 to 137.16 and 149.16 to 169.16, y 1.47 to 13.73 and 15.47 to 27.73 |
| Cc's gap | 1.47 to 27.73 | 137.16 to 149.16 | the vss tap column; at its top xbn, xks, xbp (y 22.8 to 27.3) |
| inverter row | 29.6 to 30.9 | 138.6 to 145.7 | xi2, xi1 (g8 to g8b), xk1, xk2 (g8b to gk, xk1 from vz), above the gap |

Row B is row A's cell placed upside down with its gate contact on row A's, so every M6 unit's
gate contact is shared by two units and the x bus serves both rows from one track. M6's 32 units
take the length of 16 (57 um) and the cell keeps its width but for Cc's wider gap. Row 3 and the
rail stand 2 um higher than in the drawing before: the space between the pair and row 3 holds
only wires (the inp bus at y 20.1 and the vbp bus at 24.7), and M2's gate contacts at the pair's
top stand about 4 um from row 3's n-well (larch design failures, entry 52).

The bias block fills the space right of the pair and below row 3, which held only wires before.
Its n-well is row 3's, extended down to y 13.3 from x 51.0 (1.5 um clear of the pair's well on t)
to x 104.3 (0.6 um clear of Mz's diffusion). Mna and Mnb sit below it, on row B's strap. The two
disable devices of the vbl copy sit at its ends: xds under Mdl's source strip, in the block's
n-well, and xdl right of Mnb, whose drain strip is vbl; one met2 track at y = 10.6, below the
block's n-well, brings enb from the disable row to both gates.

Cc's left column holds xcc1 (lower) and xcc2 (upper), whose bottom plates are out; they are
flipped, so that their bottom-plate contacts face the out spine. The right column holds xcc3 and
xcc4, whose bottom plates are cz2. All four top plates are cz. The columns stand 12 um apart
(6 um before): the gap holds the three switches side by side at its top, each with its out
terminal toward the left column and its cz2 terminal toward the right one.

Metal use: met1 for device straps and the rails, met2 for buses along the rows, met3 for risers
between rows and the out spine, met3/met4 for Cc and the via stacks of its switches.

## Device arrangement

| device | schematic | drawn as | generator | arrangement |
|---|---|---|---|---|
| M3/M4 | nfet_01v8 12.7/9.9 each | 4 fingers of 6.35/9.9 on shared diffusion, ABBA (M3 outer, M4 inner), common source | nfet_01v8, nf 4 | a 6.35/9.9 dummy at each end (gate, drain, source on vss); one gate strap on m |
| M6 | nfet_01v8 2/2, m = 32 | 32 units of 2/2 | nfet_01v8 | 8 left and 8 right of the middle, in each of the two rows |
| M6r | two nfet_01v8 2/2 | two units | the same cell | slot 9 of both rows, one shared gate contact (r6) |
| M6x (xm6x1, xm6x2) | two nfet_01v8 2/2 | two units | the same cell | slot 10 of both rows, beside M6r, on M6's x bus; M6's unit and rows, so matched to M6 and M6r |
| Mz | nfet_01v8_lvt 12.0/2 | one finger at 12.0/2 | nfet_01v8_lvt | right of M6's rows, bottom-aligned with row A |
| Mzr | nfet_01v8_lvt 2/2 | one unit | nfet_01v8_lvt | right of Mz, on row A |
| M1/M2 | pfet_01v8 80/1 each | 16 fingers of 10/1 on shared diffusion, ABBA ABBA ABBA ABBA (A = M1, B = M2) | pfet_01v8, nf 16 | common centroid (both at finger 7.5); a 10/1 dummy at each end on t; contacts on the middle 2 um of each finger's width |
| M5, M7 | pfet_01v8 10/2, m = 5, 17 | 22 units of 10/2 | pfet_01v8 | row 3, same orientation (drain left): dummy, M5 x 5, M7 x 17, then Mlx, Mlz, dummy; contacts on the middle 2 um of the width |
| Mlx, Mlz | pfet_01v8 11/2 each | one unit each | pfet_01v8 | row 3's slots 23 and 24, side by side at the VBP unit's pitch, top-aligned with it; drain metal on the bottom third |
| Mpx, Mpz | pfet_01v8 4/8 each | one device each | pfet_01v8 | bias block, side by side, same orientation (source left), gate contacts joined above |
| Mla, Mdl | pfet_01v8 2/16 each | one device each | pfet_01v8 | bias block, side by side, same orientation (source toward the other); Mla's source on a met1 bar to the vdd via stack between them, Mdl's on sdl |
| Mna, Mnb | nfet_01v8 2/8 each | one device each | nfet_01v8 | below the bias block, side by side, vss strips joined between them, gate contacts joined above |
| xds | pfet_01v8 0.42/0.5 | one device | pfet_01v8, gate contact below | bias block, under the 2 um between Mla's gate and Mdl's, 0.4 um below their diffusion: source strip (left) up to the vdd bar, drain strip (right) up onto Mdl's source strip (sdl); gate contact toward the enb track |
| xdl | nfet_01v8 0.42/0.5 | one device | nfet_01v8 | right of Mnb, on the Mna/Mnb row: drain strip (left) joined to Mnb's drain strip (vbl) by 1.3 um of met1, source strip (right) down to row B's strap (vss), gate contact above |
| Cc | 4 x cap_mim_m3_1 20 x 12.26 | 4 units | cap_mim_m3_1, one unit a cell | xcc1, xcc2 (bottom plates out) left, flipped; xcc3, xcc4 (bottom plates cz2) right; top plates cz |
| xbn | nfet_01v8_lvt 4/0.15 | one finger | nfet_01v8_lvt | top of Cc's gap, left: out strip left, cz2 strip right |
| xks | nfet_01v8_lvt 0.42/0.15 | one device | nfet_01v8_lvt | top of Cc's gap, middle: cz strip left (via stack to the top plates), cz2 strip right |
| xbp | pfet_01v8_lvt 8/1, two fingers | two fingers of 4/1 on shared diffusion, cz2 the inner strip | pfet_01v8_lvt, nf 2 | top of Cc's gap, right; its n-well joined to the rail's by a column (x 146.1 to 148.4) |
| xi2, xi1 | nfet_01v8, pfet_01v8 0.42/0.5 | one device each | nfet_01v8, pfet_01v8 | inverter row, left; drains joined below the row (g8b), gates above (g8) |
| xk1, xk2 | pfet_01v8_lvt 0.42/0.35, nfet_01v8 0.42/0.5 | one device each | pfet_01v8_lvt, nfet_01v8 | inverter row, right; drains joined below the row (gk), gates above (g8b) |
| xd1, xd2 | pfet_01v8, nfet_01v8 0.42/0.5 | one device each | the inverter row's cells | disable row, left to right: n tap, xd1, xd2; gate contacts above |
| xdx | nfet_01v8 0.42/0.5 | one device | nfet_01v8 (the same cell) | disable row, right of xd2: source strip left (vss), drain strip right (x) |

Sizes follow the schematic and the kit's width bins. Mz and Mzr keep their schematic widths
(larch design review, R15). The mirror's fingers (6.35 um) may fall in another width bin than one
12.7 um device; a kit DC sweep gave VGS 1.4 mV higher for two 6.35/9.9 fingers than for one
12.7/9.9 device, alike in both halves of the mirror.

M6r's centroid is at slot 9 and M6x's at slot 10, 1.43 um either side of M6's (slot 9.5): a slot
carries the same device in both rows, since the two rows share each slot's gate contact, and
M6r's gate (r6) is not M6x's (x).

The VBP units and the pair are contacted on the middle fifth of each strip's width (the
generator's least diffusion-contact coverage, 20%), their li and met1 2 um long against 10 um:
the drain's li and met1 beside the gate are most of the gate's wiring capacitance to the drain
(Extraction, below). The diffusion between a contact and the far end of a strip adds an estimated
1 to 2 kOhm to a 10 um wide strip, 0.5 to 1 mV at a VBP unit's 0.45 uA; the extraction is
capacitance only and does not include it (not simulated). On every VBP unit a met1 plate on vdd
covers the gate, joined to the source strip: it shields vbp from the drain bus that crosses the
row.

Every dummy has gate, drain and source on one net (vss in row 1, t in row 2, vdd in row 3), so
LVS drops it as a shorted dummy. Taps: one vss net, the p-tap rail, row B's strap and the column
in Cc's gap, which ties xbn's, xks's, xi2's and xk2's substrate. The pair's n-well ties to t
through two vertical n-tap strips. Row 3's n-well, the bias block, the inverter row's n-well
(xi1, xk1) and xbp's column tie to vdd through the top rail; the bias block has its own n tap
on vdd above Mla and Mdl (latch-up rule LU.3: no p-diffusion more than 15 um from an n tap);
xds sits in the same n-well, 3.2 um below that tap. xdl's substrate is tapped by row B's strap,
1.8 um below it.
xd1's n-well pocket has its own n tap on vdd.

## Nets

Labels on metal in the top cell. Ports, in the schematic's order: vdd (met1 rail), vss (met1
rail), inp (met2 bus on M1's gates), inm (met2 bus on M2's gates), out (met3 spine beside Cc), vbp
(met2 bus on row 3's gates), g8 (met1 gate bar of xi2 and xi1), en (met1 gate wire of the
disable row). Inner nets that benches probe, and the new nodes of the gain-8 switches and the
nulling bias: t (met2 track of the pair's sources), x (met2 bus), cz (met2 track from Mz to Cc),
cz2 (met2 track of the switches in the gap), vz (met3 riser beside row 3's end), m (met2 track of
the pair's m drains), r6 (met2 track under row A), enb (met2 over xd2), gk (met1 drain bar of xk1
and xk2), vbl (met2 bus to the clamps' gates), nx (met3 riser of M6x's drains), sdl (met1 from
xds's drain up to Mdl's source).
`build/extracted/larch_core.spice` (`signoff extract signoff/larch_core.toml larch_core`) keeps
the port order vdd vss inp inm out vbp g8 en and names t, x, cz, cz2, vz, m, r6, enb, gk, vbl,
nx and sdl. The benches probe xcore.t, x, cz, cz2, vz and m.

Routing:
- x: one met2 bus at y = 3.32 from M4's drain (mirror centre, x = 14.9) over the shared gate
  contacts of both M6 rows to Mz's drain, 90 um, and a met3 riser (12 um) to the pair's drain
  track (21 um, y = 15.5). xdx's drain joins Mz's drain strip by 0.8 um of met1, 11 um from the
  out spine and 12 um from the nearest MIM edge.
- m: the mirror's gate strap on met1, and a met3 riser to the pair's m track (y = 14.1).
- t: the pair's source track on met2 (y = 14.8), and a met3 riser at x = 48.5, between two row-3
  units, to the M5 drain bus.
- out: the drain buses of the two M6 rows (met2, y = 2.2 and 4.6) and of M7 (met2, y = 30.2, over
  the vdd plates of row 3), joined by a met3 spine at x = 115.7 that runs on the left column's
  bottom plates. The left column's two bottom plates are joined by met3 across the gap between its
  units (its neck). In Cc's gap, xbp's outer strips and xbn's out strip join on met2 (y = 23.4)
  and a via stack at x = 138.9, whose met3 runs into the upper left bottom plate.
- cz: a met2 track at y = 12.9 from Mz's source to a via stack at x = 114.75, then met4 over the
  spine, between the left column's bottom-plate contacts, onto both left top plates. A met4
  bridge across the gap (y = 24.3 to 25.3) joins the right column's top plates, which are joined
  to each other across their neck. xks's cz strip reaches the bridge by a via stack at its
  middle (x = 144.0), 4.9 um and more from both MIM edges (capm.11).
- cz2: the right column's bottom plates, joined by met3 across its neck. xbp's inner strip, xks's
  and xbn's cz2 strips join on met2 (y = 26.2, 8 um) and a via stack at x = 148.5, whose met3 runs
  into the upper right bottom plate.
- vz: met2 at y = 14.4 from Mpz's drain, with a stub down to Mz's gate contact (whose height
  follows Mz's width), to a met3 riser at x = 108.05 down to Mzr's gate, and on to a met3 riser
  at x = 113.0, between row 3's end and the spine, up to
  y = 29.3; then met2 over the left column's top (25 um) and met3 over the gap's top (5 um) to
  xk1's source.
- nx: via stacks on M6x's two drains, a met3 riser at x = 75.8 (17 um) and met2 to the gate bar of
  Mpx and Mpz; Mpx's drain joins the bar.
- nqx, nqz: met2 at y = 15.0 and 16.5 from the sources of Mpx and Mpz to met3 risers at x = 102.9
  and 105.7 up to the drains of Mlx and Mlz.
- vbp: one met2 bus at y = 24.7 under row 3, over its n-well, from the first M5 to the last M7
  (60 um), and a met2 stub (3.5 um) down to Mla's gate contact over the bias block's n-well.
- vbl: Mdl's gate contact and a met2 bus on it (y = 21.1) from Mnb's met3 riser (x = 74.3) to
  met2 stubs on the gate contacts of Mlx and Mlz; Mdl's drain joins its gate contact. xdl's drain
  joins Mnb's drain strip by 1.3 um of met1 (y 8.0 to 8.6), one piece with the met1 of the
  riser's via stack: 3.3 um above out's row-B bus (y 4.6) and 4.5 um above the x bus (y 3.32),
  and far from cz (x 107 and beyond) and t (x 49.5 and below).
- sdl: xds's drain strip and Mdl's source strip, one met1 strip at x = 72.86 (y 18.0 to 20.8).
- na: the gate bar of Mna and Mnb (met1, y = 9.4), met2 and a met3 riser at x = 54.0, left of Mla,
  to Mla's drain.
- g8: the gate bar of xi2 and xi1 (met1); met2 and met3 (y = 31.3, then down at x = 146.8) to the
  gate contacts of xbp's two fingers.
- g8b: the drain bar of xi2 and xi1 (met1, y = 29.85), met1 down to xbn's gate (2.7 um); met2 to
  the gate bar of xk1 and xk2.
- gk: the drain bar of xk1 and xk2 (met1, y = 29.85), met1 down to xks's gate (3.2 um).
- vdd of the bias block: a met3 riser at x = 72.0 from the rail, over a row-3 gate, to the block's
  n tap and to a met1 bar (y = 19.8) on Mla's source strip and on xds's source strip (x = 72.07),
  which rises to it from below. vdd of the disable row: a met3 riser at x = 98.9
  to a via stack above xd1's n tap.
- vss of the inverter row: xi2's source to the tap column on met1, xk2's source on met2 (y = 28.45).
- r6: a met2 track under row A from M6r1's drain to Mzr's source.
- en, enb: en on the gate wire of xd1 and xd2; enb from their drains on met1, then met2 over xd2 to
  xdx's gate contact, as before. From there a met2 riser (x = 101.0) to a met2 track at y = 10.6
  from x = 72.5 to 101.0 (28.5 um), below the bias block's n-well and under vbl's and nx's met3
  risers; a met2 stub down to xdl's gate (x = 76.0, 1 um) and one up to xds's gate (x = 72.46,
  y 10.6 to 17.2, left of Mpx). The stub's top stands about 1.4 um from the corner of Mla's gate
  (vbp); no metal was added next to vbp's bus or its stub at x = 63.

## Extraction

Capacitance only (`parasitics = "c"`, Magic). Wiring capacitance per net, each net's sum over
its coupling capacitors (`build/extracted/larch_core.spice`, `signoff extract`, 2026-12-25, this
drawing): vss 359 fF, vdd 295, out 124, cz 105, cz2 63, t 60, vbp 55, x 50, m 26, vbl 18, vz 14,
nx 12, inp 11, inm 10, r6 9, na 8, nqx 7, nqz 6, enb 5.1, g8 4.2, g8b 2.7, gk 1.1, en 0.8,
sdl 0.7 fF; 622.4 fF in all. The drawing before xdl and xds read 618.5 fF: the 3.9 fF added are
mostly enb's new track (enb 1.1 to 5.1 fF: vss 2.7, vdd 0.9, en 0.3, out 0.3, nx 0.3, nqx 0.2,
vbl 0.2, vz 0.1, x 0.1 fF), vbl's 0.3 fF and sdl's 0.7 fF.

**vbp.** Supply rejection at 100 kHz follows vbp's capacitance to nodes that do not follow vdd
(larch design, (11.5)); capacitance to vdd does not help it. The previous drawing's extraction
(of its GDS, 2026-12-25) and this one's:

| vbp to | previous drawing (fF) | this drawing (fF) |
|---|---|---|
| vdd | 32.0 | 49.2 |
| out | 15.7 | 2.46 |
| vss | 7.6 | 1.09 |
| t | 5.0 | 0.93 |
| vz (Miz's drains) | 2.0 | gone |
| vbl, na, nqx, inp, inm | 0.2 | 1.1 |
| not vdd, in all | 30.5 | 5.6 |

Most of the previous drawing's 15.7 fF to out was the M7 units' own drain li and met1 beside the
gate, 0.74 fF a unit, the rest the drain bus crossing the gates. Steps, on scratch extractions of
this drawing (`ext2spice cthresh 0`, as the sign-off runs it), vbp to out: drain met1 on the top
fifth only, 10.1 fF; contacts on the middle 30%, 6.8 fF; contacts on the middle 20% and the vdd
plate over each gate, 2.5 fF. The plate and the deeper n-well under the vbp bus also took vbp to
vss from 7.6 to 1.1 fF. vbl follows vdd as vbp does (Mdl is a pfet diode from vdd, through xds),
so its 0.5 fF is not a quiet load. xdl and xds left vbp as it was: against the drawing before
them (extractions of both GDS, `signoff extract`, 2026-12-25), vbp gains 0.004 fF to enb and
0.001 fF to sdl, loses 0.003 fF to vss, and every other coupling of vbp reads the same to
0.001 fF (not vdd, in all, 5.616 to 5.618 fF).

**inm.** A current into inm reaches the input through R1 || R2. Schematic runs of the psrr bench
at ss_cold, gain 4, with one capacitor added to the core (2026-12-25, scratch copies) read 56.00
dB without it, and 54.25 dB with 1 fF from inm to vdd, 55.67 dB with 10 fF from inm to t, 55.66 dB
with 10 fF from inm to m, 55.83 dB with 1 fF from x to vdd, 55.65 dB with 10 fF from vbp to out.
The previous drawing's pair put 0.10 fF from inm to vdd (M2's gate contacts at the pair's top,
about 2.3 um below row 3's n-well and gate contacts), 7.2 fF to t and 5.6 fF to m (the pair's strips
beside M2's gates). With row 3 2 um higher and the pair contacted on the middle fifth: inm to vdd
under 0.05 fF (not listed by the extraction), to t 3.7 fF, to m 2.0 fF.

- Of cz's 105 fF, 48.1 fF lie between cz and out, in parallel with xcc1 and xcc2 (1.0 pF), and
  47.3 fF between cz and cz2, in parallel with xcc3 and xcc4: the MIM units' own plate-edge
  capacitance (22.1 fF a unit in a separate extraction of one unit). The kit's MIM model carries
  its own perimeter term too, so part of this may be counted twice. It is kept as extracted,
  because the sign-off simulates this netlist. cz to vss 7.0 fF, to vz 1.6, to vdd 0.09 fF.
- cz2 carries 63 fF: 47.3 to cz (above), 12.7 to vss (its plates' met3 and the switches), 1.8 to
  out, 0.7 to g8, 0.19 to vdd.
- x carries 50 fF: vss 24.1, out 12.6 (M6's 32 drains beside their gates), t 4.8, m 3.0, inp 1.7,
  vz 1.0, inm 0.8; vdd 0.05 fF. enb adds 0.04 fF to it (0.06 to 0.10 fF).
- vbl carries 17.7 fF (17.4 before xdl and xds): vdd 10.75, nx 1.93, vss 1.62, nqz 1.00, nqx 0.87,
  vbp 0.50, out 0.31, na 0.29, sdl 0.20, enb 0.17 fF. Its couplings to out (0.31 fF) and to the
  other nets read the same as before; it has none to x, cz or t.
- sdl carries 0.66 fF: vdd 0.41, vbl 0.20, vss 0.02, enb 0.02 fF.
- vz carries 14 fF: vss 6.1, out 1.9, cz 1.6, vdd 1.0, x 1.0 fF, against Mz's gate of about
  0.2 pF.

## Results on the extracted core

Supply rejection, wake-up and the disabled current are from this drawing, larch_core extracted
(capacitance only), larch_bias and larch_fb as schematics, five corners, both gains: run L1,
`signoff sim signoff/larch.toml wakeup psrr disabled --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at g8=0,1 -j 3 --out build/e1` (2026-12-25). Their schematic figures are run L1s, the same
command for wakeup and psrr with `--schematic --out build/e1s` (every block a schematic, the
core's with xdl and xds).

The other tables (loop, clbw, settle, kick, span, gstep and the mismatch samples) are from the
drawing before xdl and xds, with the core's schematic of that time (Mdl's source on vdd), and were
not rerun on this drawing: `signoff sim signoff/larch.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=0,1 -j 2` for BENCH = loop, clbw, settle, kick and span;
`signoff sim signoff/larch.toml gstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (g8 rises
in it); `signoff sim signoff/larch.toml loop --samples 30 --corner tt --at g8=0,1 -j 2` and the
same for offset (all 2026-12-25). The schematic figures beside them are the same commands with
`--schematic`. Those runs were made before vz's met2 at Mz moved from y = 14.0 to 14.4 (so that
Mz's width can change); on that drawing's final form the core run and psrr at ss_cold read the
same to the printed digits. On this drawing the core run of the summary reads the same phase
margins (93.49 and 87.82 deg at ff_hot), and supply rejection at 100 kHz moves by 0.14 dB or less
against that drawing (table below). While en is high xds is on and xdl off, so the enabled
circuit differs from the one those tables were run on by xds's drop in Mdl's supply (millivolts at
22 nA), the two devices' junctions and gate loads, and 3.9 fF of wiring.

Supply rejection, input-referred, least of out = 0.2, 0.8 and 1.4 V (rows psrr_1k >= 90 dB,
psrr_100k >= 55 dB):

| corner | 1 kHz, gain 4 / 8 (dB) | 100 kHz, gain 4 / 8 (dB) | 100 kHz on the schematic, gain 4 / 8 (dB) | vdd - vbp at 100 kHz, extracted / schematic (dB) |
|---|---|---|---|---|
| tt | 99.92 / 100.57 | 58.47 / 60.17 | 59.25 / 61.20 | -38.61 / -38.96 |
| ss_cold | 97.74 / 97.50 | 55.61 / 57.85 | 56.01 / 58.72 | -37.89 / -38.19 |
| ss_hot | 94.16 / 92.53 | 57.65 / 59.23 | 58.40 / 60.18 | -37.23 / -37.57 |
| ff_cold | 101.19 / 102.29 | 59.62 / 61.58 | 60.38 / 62.61 | -40.42 / -40.76 |
| ff_hot | 99.69 / 99.43 | 60.73 / 62.23 | 61.58 / 63.40 | -39.52 / -39.90 |

Runs L1 (extracted) and L1s (schematic); vdd - vbp at out 0.8 V, gain 4. The drawing costs 0.39
to 1.17 dB at 100 kHz against the schematic, 0.39 dB at the row's worst (ss_cold, gain 4), where
it leaves 0.61 dB over the row; gain 8 loses more (0.88 to 1.17 dB) and has 2.8 dB or more over
the row. The schematic's own margin there is 1.0 dB (56.01 dB), not the 2.0 dB of larch design
section 11.4 (57.0 dB, before section 12). vdd - vbp reads 0.30 to 0.38 dB above the
schematic's. Against the drawing before xdl and xds (55.61 / 57.71 dB at ss_cold, 58.47 / 60.18
at tt; vdd - vbp -37.89 dB at ss_cold) the 100 kHz figures move by 0.14 dB or less (ss_cold,
gain 8, up) and vdd - vbp by under 0.01 dB. The first drawing of this netlist read 54.82 dB
(larch design failures, entry 52).

Wake-up from enable (row wakeup <= 12 us at both gains; from en's 50% point, out within 1 mV of
its final value for good), runs L1 and L1s:

| corner | gain | extracted, out 0.2 / 0.8 / 1.4 V (us) | schematic, out 0.2 / 0.8 / 1.4 V (us) | drawing before xdl and xds, worst (us) |
|---|---|---|---|---|
| tt | 4 | 5.85 / 5.19 / 5.20 | 5.59 / 5.05 / 5.06 | 10.13 |
| tt | 8 | 4.96 / 4.76 / 4.84 | 4.77 / 4.63 / 4.71 | 8.87 |
| ss_cold | 4 | 6.94 / 6.55 / 6.50 | 6.44 / 6.26 / 6.26 | 11.09 |
| ss_cold | 8 | 6.54 / 6.03 / 6.09 | 6.18 / 5.80 / 5.87 | 9.39 |
| ss_hot | 4 | 7.02 / 6.66 / 6.64 | 7.57 / 6.83 / 6.76 | 13.04 |
| ss_hot | 8 | 6.62 / 6.18 / 6.22 | 6.80 / 6.26 / 6.28 | 12.13 |
| ff_cold | 4 | 4.38 / 3.82 / 3.85 | 4.17 / 3.71 / 3.74 | 6.80 |
| ff_cold | 8 | 3.47 / 3.54 / 3.55 | 3.33 / 3.43 / 3.47 | 5.80 |
| ff_hot | 4 | 4.47 / 3.98 / 4.01 | 4.58 / 4.00 / 4.01 | 8.37 |
| ff_hot | 8 | 3.65 / 3.71 / 3.73 | 3.63 / 3.67 / 3.68 | 7.37 |

The row is met at every corner and both gains on this drawing: 7.02 us worst (ss_hot, gain 4),
4.98 us under the limit. The drawing before xdl and xds missed it at ss_hot at both gains (13.04
and 12.13 us; its schematic 12.42 us at gain 4; larch design failures, entry 48): vbl, left floating while disabled, started near
1.15 V and Mnb's 22 nA took about 10 us to bring it to its 0.69 V, with the clamps holding I_z
near zero and Mz off meanwhile. With xdl holding vbl at vss and xds cutting Mdl while en is low,
the clamps start open (larch design, section 12.4). The drawing adds 0.08 to 0.50 us to the
schematic's figure at tt, ss_cold and ff_cold, and reads 0.06 to 0.55 us under it at ss_hot
(gain 4 at out 0.2 V the most); at ff_hot it reads within 0.11 us of it either way. Why the
extracted core wakes sooner than the schematic at ss_hot was not examined.

Disabled current (rows disabled_current, disabled_current_g8 <= 100 nA; supply current averaged
over 20 to 40 us of a transient from the disabled state), run L1, extracted, gain 4 / gain 8:
tt 0.115 / 0.115 nA, ss_cold 0.083 / 0.083, ss_hot 0.356 / 0.353, ff_cold 0.146 / 0.148, ff_hot
0.603 / 0.596 nA. The drawing before xdl and xds read 0.60 nA at ff_hot too.

Loop bench, out at 0.2, 0.8 and 1.4 V, 5 pF (and 0.5 pF for the light margin), drawing before
xdl and xds:

| corner | gain | phase margin, worst (deg) | light, worst (deg) | crossover (kHz) | Rz gm6 | open-loop gain, least (dB) | vdd - vz (V) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 98.4 | 103.0 | 354.4 to 362.8 | 2.01 to 2.13 | 80.6 | 0.644 |
| tt | 8 | 92.8 | 98.8 | 368.7 to 386.4 | 1.80 to 1.91 | 80.3 | 0.644 |
| ss_cold | 4 | 103.9 | 108.2 | 325.0 to 330.1 | 1.98 to 2.11 | 82.4 | 0.339 |
| ss_cold | 8 | 96.7 | 102.3 | 346.0 to 360.7 | 1.80 to 1.90 | 82.2 | 0.339 |
| ss_hot | 4 | 102.9 | 107.2 | 302.6 to 312.9 | 2.07 to 2.19 | 78.5 | 0.504 |
| ss_hot | 8 | 96.3 | 101.8 | 313.7 to 333.1 | 1.88 to 1.99 | 77.9 | 0.504 |
| ff_cold | 4 | 94.8 | 100.4 | 488.1 to 495.6 | 1.88 to 1.99 | 82.4 | 0.765 |
| ff_cold | 8 | 88.4 | 96.1 | 515.9 to 538.7 | 1.65 to 1.75 | 82.3 | 0.765 |
| ff_hot | 4 | 93.5 | 99.3 | 443.6 to 459.1 | 2.03 to 2.14 | 78.3 | 0.928 |
| ff_hot | 8 | 87.8 | 95.4 | 455.8 to 487.1 | 1.79 to 1.90 | 77.7 | 0.928 |

The same loop bench at span = 1 (out at 50 mV, 0.8 V and vdd - 50 mV; the rows span_*), from the
same run:

| corner | gain 4: margin / light (deg) | gain 4: Rz gm6 | gain 8: margin / light (deg) | gain 8: Rz gm6 |
|---|---|---|---|---|
| tt | 92.1 / 93.7 | 2.05 to 2.22 | 91.0 / 92.5 | 1.84 to 2.04 |
| ss_cold | 96.4 / 98.4 | 2.00 to 2.16 | 92.6 / 94.6 | 1.80 to 1.99 |
| ss_hot | 92.9 / 94.0 | 2.09 to 2.33 | 92.4 / 93.3 | 1.91 to 2.16 |
| ff_cold | 89.5 / 93.6 | 1.90 to 2.09 | 88.4 / 92.9 | 1.66 to 1.90 |
| ff_hot | 90.0 / 92.8 | 2.05 to 2.31 | 88.1 / 93.8 | 1.78 to 2.12 |

`signoff sim signoff/larch.toml loop ... --at span=1,g8=0` and `--at span=1,g8=1` were run too; the
sign-off reads `span=1,g8=0` as two values of span, so those runs repeat the figures above.
Rows that the loop bench feeds and that do not hold at span = 1 (open_loop_gain) or at every
corner (rz_gm6_low_mismatch, held at tt) print as missed in them; neither is a row there.

Transient and bandwidth rows (limits: bandwidth >= 200 kHz; settling, kick <= 12 us), drawing
before xdl and xds; its wake-up column is the last column of the wake-up table above:

| corner | gain | bandwidth (kHz) | settling, rising / falling (us) | kick (us) |
|---|---|---|---|---|
| tt | 4 | 311.6 | 5.13 / 4.85 | 3.73 |
| tt | 8 | 330.5 | 4.64 / 4.63 | 5.05 |
| ss_cold | 4 | 260.7 | 6.51 / 6.02 | 4.81 |
| ss_cold | 8 | 277.4 | 5.78 / 5.70 | 6.60 |
| ss_hot | 4 | 254.7 | 6.31 / 6.00 | 4.99 |
| ss_hot | 8 | 269.2 | 5.80 / 5.77 | 5.85 |
| ff_cold | 4 | 410.5 | 3.81 / 3.68 | 4.04 |
| ff_cold | 8 | 440.5 | 3.34 / 3.42 | 4.04 |
| ff_hot | 4 | 392.3 | 3.81 / 3.70 | 2.83 |
| ff_hot | 8 | 417.5 | 3.44 / 3.49 | 2.77 |

Gain step (g8 rises with the input; row gain_step <= 12 us), drawing before xdl and xds:

| corner | 1.4 V at gain 4 to 0.2 V at gain 8 (us) | 0.2 V at gain 4 to 1.4 V at gain 8 (us) | x's least, first case (V) |
|---|---|---|---|
| tt | 4.96 | 4.63 | 0.554 |
| ss_cold | 5.84 | 5.77 | 0.618 |
| ss_hot | 5.99 | 5.88 | 0.531 |
| ff_cold | 3.96 | 3.37 | 0.584 |
| ff_hot | 3.63 | 3.45 | 0.499 |

Span bench (rows span_gain_error <= 0.5%, span_gain_error_25mv <= 0.5%, swing_low and
swing_high <= 20 mV), drawing before xdl and xds:

| corner | gain | gain error, 50 mV ends (%) | from 25 mV (%) | swing low / high (mV) |
|---|---|---|---|---|
| tt | 4 | 0.074 | 0.142 | 3.26 / 3.04 |
| tt | 8 | void | void | void |
| ss_cold | 4 | 0.066 | 0.111 | 1.54 / 2.36 |
| ss_cold | 8 | 0.111 | 0.200 | 1.58 / 2.36 |
| ss_hot | 4 | 0.077 | 0.193 | 5.89 / 2.62 |
| ss_hot | 8 | 0.154 | 0.380 | 6.30 / 2.63 |
| ff_cold | 4 | 0.069 | 0.107 | 1.65 / 3.44 |
| ff_cold | 8 | 0.111 | 0.186 | 1.70 / 3.44 |
| ff_hot | 4 | 0.075 | 0.172 | 6.02 / 3.87 |
| ff_hot | 8 | 0.200 | 0.432 | 6.41 / 3.94 |

At tt, gain 8 the span bench's run was void on that drawing: "-651722 out of range for sqrt in
b.xdut.xfb.xr14.brbody_1" at the disabled operating point (larch design failures, entries 34,
46 and 54: the first Newton step from an all-zero guess; gmin stepping then converges, but the
error voids the run). The schematic runs clean there (0.131%, 0.263%, 3.34 / 3.04 mV). The span
bench gives the disabled state no starting point; a scratch copy of it with the wake-up bench's
`.nodeset v(out)=0 v(xdut.fb)=0` ran clean on that drawing at tt, gain 8: 0.131%, 0.264%,
3.40 / 3.04 mV. The span bench now carries that nodeset (larch design failures, entry 54); it was
not rerun on this drawing.

30 fixed-seed mismatch samples at tt (rows held at tt), drawing before xdl and xds:

| row | gain 4, extracted | gain 8, extracted | gain 4, schematic | gain 8, schematic | limit |
|---|---|---|---|---|---|
| phase_margin_mismatch, least sample (deg) | 97.2 | 91.7 | 98.7 | 92.1 | >= 55 |
| rz_gm6_low_mismatch, mean - 3 sigma | 1.548 | **1.369** | 1.614 | **1.434** | >= 1.5 |
| rz_gm6_high_mismatch, mean + 3 sigma | 2.632 | 2.367 | 2.780 | 2.647 | <= 3 |
| offset, mean - 3 sigma to mean + 3 sigma (mV) | -3.01 to 3.06 | -3.02 to 3.05 | not run | not run | \|.\| <= 6 |
| gain_mismatch, mean - 3 sigma to mean + 3 sigma (%) | -0.261 to 0.187 | -0.331 to 0.207 | not run | not run | \|.\| <= 0.5 |

rz_gm6_low_mismatch is missed at gain 8 on that drawing and on its schematic (the schematic read
1.580 in larch design section 12.6, run S5, before the switches of section 11.3 joined the core's
netlist and moved its fixed-seed draws). Each unit of the extraction is its own device, so its
draws differ from the schematic's. Not a layout matter; it stays open.

The other benches of signoff/larch.toml on the drawing before xdl and xds, same form, five
corners, both gains (`--at g8=0,1`; gswitch without it, g8 toggles in it), 2026-12-25; every row
they feed is met (mismatch rows at their own corners). Not rerun on this drawing but for the
disabled current (run L1, above):

| row | worst on the drawing before xdl and xds | limit |
|---|---|---|
| function, function_g8 | 3.34 mV (ff_hot, gain 8) | <= 15 mV |
| span_function | 5.58 mV (ff_hot, gain 8) | <= 15 mV |
| gain_error, gain_error_g8 | 0.074% (ss_cold, gain 8) | <= 0.5% |
| gain_switch | 5.53 us (ss_hot) | <= 12 us |
| gain_switch_error, gain_switch_return | 3.21 mV (ff_hot), 0.005 mV | <= 15 mV, <= 1 mV |
| startup | 1.02 us (ss_hot) | <= 10 us |
| supply_all_corners | 14.82 uA (ff_hot, gain 8) | <= 16 uA |
| supply_mismatch, mean + 3 sigma of 30 samples at ff_hot | 15.64 uA (gain 8) | <= 16 uA |
| disabled_current | 0.60 nA (ff_hot); this drawing 0.60 nA (ff_hot, run L1) | <= 100 nA |
| noise | 142.7 nV/rtHz (ss_hot, gain 4) | <= 150 nV/rtHz |

## capm.10 stand-in

The foundry rule capm.10 says a MIM edge may not cross or touch n-well, diffusion, tap, poly, li
or met1. Neither of the sign-off's DRC decks runs it (`signoff/pending`, row capm_10, a 'tool:'
row). `make drc-capm` runs `layout/drc_capm.py` in KLayout on the built GDS, on the GDS layers
capm 89/44, nwell 64/20, diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20. It prints
one line for each capm edge that interacts with one of them, and the count. It exits 1 on any
marker, and 2 when it cannot run (no GDS, a missing layer, no capm).

On the built GDS of this drawing it finds 4 capm shapes, 16 edges and 0 markers. Its own scratch
tests (a MIM moved over the rows: 66 markers; a met1 box touching a MIM edge: 1; the box 0.5 um
clear: 0; poly inside a MIM: 0; no capm layer: cannot run) were made on the previous drawing and
not repeated.

Nothing of those layers reaches a MIM edge. The nearest are the p-tap column in Cc's gap, 0.64 um
from the left column's inner edges, the vss rail, 1.02 um below the lower units, and xbp's
n-well, 0.79 um from the right column's inner edges. The inverter row and the n-well column that
joins xbp's well to the rail's stand in the gap, above and beside it, and cross no MIM edge.
Magic's capm.11 (MIM to unrelated met3, 1.34 um) sets where the via stacks sit: cz's left of the
spine 2.16 um from the MIM (larch design failures, entries 13 and 25), xks's cz stack at the
gap's middle 4.9 um, g8's met3 riser 2.2 um, and vz's met3 over the gap's top 1.5 um from the
upper left MIM's corner (1.37 um above its top edge's line). The out and cz2 stacks' met3 runs
into their own bottom plates.

## Planted fault

`tests/faults/layout_inm_bus_short.patch` (larch design review, R18), in signoff/larch_core.toml
with `build = "make layout"` and `fails = "lvs"`. In a copy, it ends the inm bus one finger
short, so M2's rightmost finger keeps its via but its gate floats. Its hunk was regenerated for
the redrawn core (the same slip), and its line number moved by 8 with xdl and xds (the lines it
changes and their context did not); it applies with `patch -p1 --dry-run` without offset. On a
patched scratch copy of the drawing before xdl and xds (`patch -p1`, `make layout`, `signoff run
signoff/larch_core.toml --only drc,lvs`, 2026-12-25) both DRC decks passed and LVS failed. In the
run of the summary, on this drawing, the faults check caught it: "pfet_01v8: 14 in the layout, 13
in the schematic (parallel ones as one)".

## Planted circuit fault at gain 8

The previous fault, `tests/faults/tg_gates_tied_off.patch`, tied off the gates of the gain-8
transmission gate xtn/xtp, which the core no longer has; it and its [[fault]] entry in
signoff/larch.toml are removed. The same slip on the new devices is xks's gate tied off: xks's
gate on vss in the schematic (`xks cz2 vss cz vss`) and in the layout script alike (xks's gate
contact by met1 and a via to the inverter row's vss track on met2, gk left on xk1's and xk2's
drains), so the drawing still matches. On a patched scratch copy of the drawing before xdl and
xds (`make layout`, 2026-12-25; not repeated on this drawing):
`signoff run signoff/larch_core.toml --only drc,lvs` passes both, `make drc-capm` gives 0
markers, and the rows that the open units would move read, extracted, five corners:

| corner | gain_step, patched (us) | gain_step, unpatched (us) | settling_fall at gain 8, patched (us) | unpatched (us) |
|---|---|---|---|---|
| tt | 4.77 | 4.96 | 4.631 | 4.631 |
| ss_cold | 5.84 | 5.84 | 5.704 | 5.704 |
| ss_hot | 5.91 | 5.99 | 5.766 | 5.766 |
| ff_cold | 3.56 | 3.96 | 3.423 | 3.423 |
| ff_hot | 3.63 | 3.63 | 3.485 | 3.485 |

Runs: `signoff sim signoff/larch.toml gstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and
`signoff sim signoff/larch.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g8=1 -j 2`
in the patched copy and in the unpatched drawing. On the same copy gswitch (3.21 to 5.82 us, rows
gain_switch, gain_switch_error and gain_switch_return met) and kick at gain 8 (2.77 to 6.60 us)
are met too. Nothing catches it: with xks off the open units hang from cz in series with cz2,
which no switch holds; cz2's only other load is about 20 fF of junctions and wiring (its wiring
12.7 fF to vss, 1.8 to out), so the pair adds about 20 fF to cz, and cz2 does not follow out as
the old top plates did. No fault stands for
the gain-8 switches now; it is an open item.

## Figure

![larch_core layout](larch_core_layout.png)

Generated: `make layout-png` draws `doc/larch_core_layout.png` with `layout/plot_layout.py`
(KLayout, the kit's layer colours) from the GDS that `make layout` builds. Left to right: the
mirror block and M6's two rows with Mz and Mzr (bottom), xdl and the disable row right of Mna and
Mnb with the enb track above them, the input pair (middle left), the bias block with xds between
Mla and Mdl (middle, under row 3), the VBP units with Mlx and
Mlz at their right end (top), and Cc (right), with xbn, xks and xbp at the top of the gap between
its columns and the inverter row above them. Drawn from the GDS of this drawing (`make layout`,
2026-12-25).
