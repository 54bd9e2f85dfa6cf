# larch — design failures met in the core layout

Each entry: what failed, the run that showed it, the cause, the fix. "Magic DRC" is Magic's
drc(full) style on build/layout/larch_core.mag, run while drawing; the sign-off's drc check runs
the same rules and the kit's KLayout deck.

## Core layout (larch_core)

1. **MIM to unrelated metal 3 too close (capm.11).** Magic DRC of the first build gave 10
   markers at x = 112.2 to 112.6, y = 6.4 to 9.6. Cause: cz's via2/via3 stack sat between
   the out spine and Cc, 0.95 um from the MIM edge, and the rule asks 1.34 um. Fix: the stack
   moved to x = 108.9, left of the out spine, 3.3 um from the MIM. cz now crosses the spine on
   met4 to reach the top plates.
2. **met1 spacing at the mirror's drains (met1.2).** Magic DRC of the first build gave 12
   markers at x = 9.0 to 9.3 and 37.9 to 38.2, y = 5.7 to 5.9. Cause: M3's drain strips
   (mirror regions 0 and 4) ran up to the gate strap 0.05 um beside the end fingers' gate
   contacts, and the rule asks 0.14 um. Both are net m. Fix: each strip's extension widens
   to take in the gap.
3. **The gain bench gives no figure on the extracted core.** Run: `signoff sim signoff/larch.toml
   gain --corner tt` with the layout key set. It stops with "no such vector as 'gn_m1'", and
   the gain_error row is not measured. Cause: the bench reads the headroom of M1, M5 and M7
   through device probes of the schematic's instance names (`@m.xdut.xcore.xm1...[vdsat]`), and
   Magic's extraction renumbers devices (design review R10). Fix: not in the layout. The bench
   must take its headroom from labelled node voltages (t, x, out, vdd), or keep the probe lines
   in a `--schematic` target. Until then gain_error has no figure on the extracted core.
