# ------------------------------------------------------------------
# test_sweep_records.py  crossing and offset records from known runs
# ------------------------------------------------------------------
import sys

import numpy as np
import pytest

from scripts_loader import SCRIPTS, load

sys.path.insert(0, str(SCRIPTS))


crossings = load("crossings_table")
netlists = load("netlists")
offset = load("offset_stats")

HEADER = "row,where,value,unit,netlist\n"


# ---- crossings: fixtures ----
def config(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[library]\ncells = ["a", "b", "c"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                    '[[spec]]\nname = "lo"\nfigure = "b.lo"\nmin = 1\nunit = "us"\n'
                    '[[spec]]\nname = "hi"\nfigure = "b.hi"\nmax = 5\nunit = "us"\n'
                    '[[spec]]\nname = "mm"\nfigure = "b.lo"\nmin = 1\nsamples = 30\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{base}"\n'
                   '[[corner]]\nname = "c1"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\nres = "high"\ncap = "high"\n'
                   '[[corner]]\nname = "c2"\nprocess = "sf"\nvdd = 1.62\ntemp = 85\n')
    return top


def run(runs, corner, verdicts, values):
    (runs / f"{corner}-b" / "spec").mkdir(parents=True)
    lines = [f"row {name}, {status}: {said}" for name, status, said in verdicts]
    lines.append("Not a sign-off. Schematic of a, b; runs in x")
    (runs / f"{corner}-b.log").write_text("\n".join(lines) + "\n")
    # a value may carry a row's parameters: (name, value, "g8=1")
    csv = "".join(f"{v[0]},{corner}{' ' + v[2] if len(v) > 2 else ''},{v[1]},us,schematic\n" for v in values)
    (runs / f"{corner}-b" / "spec" / "values.csv").write_text(HEADER + csv)


def record(tmp_path):
    out = tmp_path / "out.md"
    rc = crossings.main(config(tmp_path), tmp_path / "runs", out, ["b"])
    return rc, out.read_text()


def line_of(text, row):
    return next(x for x in text.splitlines() if x.startswith(f"| {row} |"))


# ---- crossings ----
@pytest.mark.parametrize("order", [(1.5, 3.0), (3.0, 1.5)])
def test_row_at_two_gains_takes_its_worst(tmp_path, order):
    # lo (a min row) at g8 = 0 and g8 = 1: the lesser; hi (a max row): the greater
    runs = tmp_path / "runs"
    for c in ("c1", "c2"):
        run(runs, c, [("lo", "met on the schematic", "1.5"), ("hi", "met on the schematic", "4")],
            [("lo", order[0], "g8=0"), ("lo", order[1], "g8=1"), ("hi", 2.0, "g8=0"), ("hi", 4.0, "g8=1")])
    rc, text = record(tmp_path)
    assert rc == 0
    assert "| 1.500 | 1.500 |" in line_of(text, "lo")
    assert "| 4.000 | 4.000 |" in line_of(text, "hi")


def test_all_met_passes(tmp_path):
    runs = tmp_path / "runs"
    run(runs, "c1", [("lo", "met on the schematic", "2"), ("hi", "met on the schematic", "3")], [("lo", 2), ("hi", 3)])
    run(runs, "c2", [("lo", "met on the schematic", "4"), ("hi", "met on the schematic", "1")], [("lo", 4), ("hi", 1)])
    rc, text = record(tmp_path)
    assert rc == 0
    assert "Every row is met at every crossing (4 figures)." in text
    assert "| mm |" not in text
    assert "ss, res and cap high, 1.62 V, -40 C" in text and "sf, typical passives, 1.62 V, 85 C" in text
    assert "Netlist: c extracted from its layout (Magic, capacitance only); a, b schematic" in text


@pytest.mark.parametrize("order", [(2.0, 4.0), (4.0, 2.0)])
def test_worst_in_both_orders(tmp_path, order):
    runs = tmp_path / "runs"
    for corner, v in zip(("c1", "c2"), order):
        run(runs, corner, [("lo", "met on the schematic", v), ("hi", "met on the schematic", v)],
            [("lo", v), ("hi", v)])
    _, text = record(tmp_path)
    low = "c1" if order[0] < order[1] else "c2"
    high = "c2" if low == "c1" else "c1"
    assert "| 2.000 at " + low in line_of(text, "lo")
    assert "| 4.000 at " + high in line_of(text, "hi")


def test_missed_and_missing_fail(tmp_path):
    runs = tmp_path / "runs"
    run(runs, "c1", [("lo", "missed on the schematic", "0.5"), ("hi", "not measured", "no line 'hi = number'")],
        [("lo", 0.5)])
    rc, text = record(tmp_path)
    assert rc == 1
    assert "**0.5000 missed**" in line_of(text, "lo")
    assert "| missing (2) | missing (3) |" in line_of(text, "hi")
    assert "| **0.5000 missed** | missing (1) |" in line_of(text, "lo")
    assert "not measured: no line 'hi = number'" in text
    assert "c2: no log" in text
    assert "NOT met at c1, c2" in line_of(text, "lo")


def test_met_without_value_is_missing(tmp_path):
    runs = tmp_path / "runs"
    for corner in ("c1", "c2"):
        run(runs, corner, [("lo", "met on the schematic", "2"), ("hi", "met on the schematic", "3")], [("hi", 3)])
    rc, text = record(tmp_path)
    assert rc == 1
    assert "values.csv holds no value" in text


# ---- offset: fixtures ----
def samples(tmp_path, vos, slope, drop=(), slope8=None, drop8=()):
    base = tmp_path / "run" / "spec" / "offset"
    for k, s8 in enumerate(slope8 or [], start=1):
        folder = base / f"tt_g8_1_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.option seed={k} reltol=1e-4\n")
        text = "fit_slope = garbled\n" if k in drop8 else f"fit_slope = {s8:.10e}\n"
        (folder / "run.log").write_text(text + "vos_mv = 0.1\n")
    for k, (v, s) in enumerate(zip(vos, slope), start=1):
        folder = base / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.option seed={k} reltol=1e-4\n")
        ge = 100 * abs(s / 4 - 1)
        text = f"fit_slope = {s:.10e}\ngain_error_pct = {ge:.10e}\n"
        text += "vos_mv = garbled\n" if k in drop else f"vos_mv = {v:.10e}\n"
        (folder / "run.log").write_text(text)
    log = tmp_path / "signoff.log"
    log.write_text("row offset, met on the schematic: 1 mV\nNot a sign-off. Schematic of a; runs in x\n")
    return tmp_path / "run", log


# ---- offset ----
@pytest.mark.parametrize("flip", [False, True])
def test_offset_known_answer(tmp_path, flip):
    vos = [0.5, -0.5, 1.0, -1.0, -1.5]
    slope = [4.0, 4.002, 3.996, 4.0, 4.0]
    if flip:
        vos, slope = vos[::-1], slope[::-1]
    run_dir, log = samples(tmp_path, vos, slope)
    out = tmp_path / "o.md"
    assert offset.main(run_dir, log, out, 5) == 0
    text = out.read_text()
    m, s = np.mean(vos), np.std(vos, ddof=1)
    assert f"{abs(m) + 3 * s:.2f} mV against at most 6 mV: met" in text
    assert "| -1.500 (largest magnitude) |" in text
    assert "| 3.99600 (farthest from 4) |" in text
    assert "holds no gain-8 sample" in text
    assert "seeds 1 to 5" in text


@pytest.mark.parametrize("flip", [False, True])
def test_offset_gain8_known_answer(tmp_path, flip):
    # gain 8: deviations 0.1, -0.1, 0.05, -0.05, 0 %
    slope8 = [8.008, 7.992, 8.004, 7.996, 8.0]
    if flip:
        slope8 = slope8[::-1]
    run_dir, log = samples(tmp_path, [0.1] * 5, [4.0] * 5, slope8=slope8)
    out = tmp_path / "o.md"
    assert offset.main(run_dir, log, out, 5) == 0
    text = out.read_text()
    dev = 100 * (np.array(slope8) / 8 - 1)
    spread = abs(dev.mean()) + 3 * dev.std(ddof=1)
    assert f"\\|mean\\| + 3 sigma: {spread:.3f}% against at most 0.5% (the limit of the row gain_mismatch_g8): met" in text
    assert "5 of 5 gave a slope" in text


def test_offset_gain8_over_limit_and_garbled_fail(tmp_path):
    run_dir, log = samples(tmp_path, [0.1] * 4, [4.0] * 4, slope8=[8.04, 7.96, 8.04, 7.96])
    out = tmp_path / "o.md"
    assert offset.main(run_dir, log, out, 4) == 1
    assert "gain_mismatch_g8): NOT met" in out.read_text()
    run2, log2 = samples(tmp_path / "b", [0.1] * 3, [4.0] * 3, slope8=[8.0, 8.001, 8.0], drop8=(3,))
    assert offset.main(run2, log2, tmp_path / "o2.md", 3) == 1
    assert "not met: 3." in (tmp_path / "o2.md").read_text()


def test_offset_over_limit_fails(tmp_path):
    run_dir, log = samples(tmp_path, [3.0, -3.0, 3.0, -3.0], [4.0] * 4)
    out = tmp_path / "o.md"
    assert offset.main(run_dir, log, out, 4) == 1
    assert "NOT met" in out.read_text()


def test_offset_garbled_sample_fails(tmp_path):
    run_dir, log = samples(tmp_path, [0.1, 0.2, 0.3], [4.0] * 3, drop=(2,))
    out = tmp_path / "o.md"
    assert offset.main(run_dir, log, out, 3) == 1
    text = out.read_text()
    assert "2 of 3 gave every figure" in text and "record is not met: 2." in text


def test_offset_too_few_samples_stops(tmp_path):
    run_dir, log = samples(tmp_path, [0.1], [4.0])
    with pytest.raises(SystemExit):
        offset.main(run_dir, log, tmp_path / "o.md", 200)


# ---- netlist words ----
@pytest.mark.parametrize("said, words", [
    ("Schematic of a, b, c", "schematic of every block"),
    ("Schematic of a, c", "b extracted from its layout (Magic, capacitance only); a, c schematic"),
    ("Schematic of a, z", "unknown (signoff names cells not in the configuration: z)"),
    ("", "unknown (signoff's closing line names no schematic)"),
])
def test_netlist_words(said, words):
    assert netlists.describe(said, ["a", "b", "c"]) == words
