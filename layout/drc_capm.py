# ------------------------------------------------------------------
# drc_capm.py  foundry rule capm.10 alone, on a built GDS
# ------------------------------------------------------------------
# capm.10: a MIM cap's edge may not cross or touch n-well, diffusion, tap,
# poly, li or met1. The sign-off's DRC decks do not run it.
#   $PYTHON_EXE layout/drc_capm.py build/layout/larch_core.gds
#   klayout -b -r layout/drc_capm.py -rd gds=build/layout/larch_core.gds
# Prints one line a marker and the count; exit 1 on any marker, 2 when the
# check cannot run (no GDS, no top cell, a layer missing).
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

# SKY130 GDS layers (kit: libs.tech/klayout/tech/sky130A.lyp)
CAPM = ("capm", 89, 44)
BANNED = [
    ("nwell", 64, 20),
    ("diff", 65, 20),
    ("tap", 65, 44),
    ("poly", 66, 20),
    ("li1", 67, 20),
    ("met1", 68, 20),
]


def fail(msg):
    print(f"drc_capm: cannot run: {msg}")
    sys.exit(2)


def region(layout, top, spec):
    name, layer, dtype = spec
    index = layout.find_layer(layer, dtype)
    if index is None:
        fail(f"layer {name} ({layer}/{dtype}) is not in the GDS")
    reg = db.Region(top.begin_shapes_rec(index))
    reg.merge()
    return reg


def main(gds):
    if not gds or not Path(gds).is_file():
        fail(f"no GDS at {gds!r}")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{len(tops)} top cells")
    top = tops[0]
    capm = region(layout, top, CAPM)
    if capm.is_empty():
        fail("no capm shape")
    edges = capm.edges()
    dbu = layout.dbu
    count = 0
    for spec in BANNED:
        other = region(layout, top, spec)
        # an edge that crosses or touches the layer
        for edge in edges.interacting(other).each():
            count += 1
            print(f"capm.10 {spec[0]}: edge ({edge.p1.x * dbu:.3f}, {edge.p1.y * dbu:.3f})"
                  f" - ({edge.p2.x * dbu:.3f}, {edge.p2.y * dbu:.3f})")
    print(f"drc_capm: {top.name}: {capm.count()} capm shapes, {edges.count()} edges, "
          f"capm.10 markers = {count}")
    sys.exit(1 if count else 0)


# klayout -b -r passes -rd gds=... as a global; python takes argv
main(globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else None))
