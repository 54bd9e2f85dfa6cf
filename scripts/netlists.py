# ------------------------------------------------------------------
# netlists.py  which blocks a run simulated as extracted
# ------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def cells_of(config):
    """Cells of a configuration's [library], its includes first."""
    data = tomllib.loads(Path(config).read_text())
    cells = list(data.get("library", {}).get("cells", []))
    if "include" in data:
        above = cells_of(ROOT / data["include"])
        cells = above + [c for c in cells if c not in above]
    return cells


def describe(said, cells):
    """Words for the netlists of a run, from signoff's 'Schematic of A, B' line."""
    found = re.match(r"Schematic of (.+)$", said or "")
    if not found or not cells:
        return "unknown (signoff's closing line names no schematic)"
    schematic = [c.strip() for c in found[1].split(",")]
    unknown = [c for c in schematic if c not in cells]
    if unknown:
        return f"unknown (signoff names cells not in the configuration: {', '.join(unknown)})"
    extracted = [c for c in cells if c not in schematic]
    if not extracted:
        return "schematic of every block"
    return (f"{', '.join(extracted)} extracted from its layout (Magic, capacitance only); "
            f"{', '.join(schematic)} schematic")
