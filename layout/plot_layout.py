# ------------------------------------------------------------------
# plot_layout.py  generated PNG of the built larch core layout
# ------------------------------------------------------------------
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/larch_core.gds \
#     -rd png=doc/larch_core_layout.png
#   $PYTHON_EXE layout/plot_layout.py GDS PNG
# Colours: the kit's KLayout layer properties (sky130A.lyp). The PNG is
# generated from the GDS that `make layout` builds; it is not drawn by hand.
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

# image size, pixels
WIDTH = 1200
HEIGHT = 420
# layers shown: wells, diffusion, poly, li, metals, MIM; no implants or markers
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (89, 44),
}


def fail(msg):
    print(f"plot_layout: {msg}")
    sys.exit(2)


def main(gds, png):
    if not gds or not Path(gds).is_file():
        fail(f"no GDS at {gds!r}")
    if not png:
        fail("no output PNG named")
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.is_file():
        fail(f"no layer properties at {lyp}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    # keep drawing layers only
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    size = Path(png).stat().st_size
    print(f"plot_layout: wrote {png} ({size} bytes)")


main(globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else None),
     globals().get("png") or (sys.argv[2] if len(sys.argv) > 2 else None))
