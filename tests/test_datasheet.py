# ------------------------------------------------------------------
# test_datasheet.py  datasheet script: run folders, gains, refusals
# ------------------------------------------------------------------
import json
import math

import pytest

from scripts_loader import load


ds = load("datasheet")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
HEADER = "row,where,value,unit,netlist\n"


# ---- fixtures ----
def run_folder(run, bench, name, printed=(), netlist="schematic", extra=""):
    """One run folder: cells.spice of a netlist, run.log with 'name = number' lines."""
    d = run / "spec" / bench / name
    d.mkdir(parents=True)
    mark = ds.EXTRACTED_MARK + "\n" if netlist == "extracted" else "* larch_core\n"
    (d / "cells.spice").write_text(mark)
    (d / "run.log").write_text("".join(f"{k} = {v:.10e}\n" for k, v in printed) + extra)
    return d


def sheet(tmp_path, netlist="schematic"):
    return ds.Datasheet(tmp_path / "ds", tmp_path / "sch", tmp_path / "doc", netlist)


def values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(f"{x}\n" for x in lines))


# ---- names of folders and of values ----
@pytest.mark.parametrize("name, parts", [
    ("tt", ("tt", {}, None)),
    ("tt_g8_1", ("tt", {"g8": 1.0}, None)),
    ("ss_cold_g8_1.0", ("ss_cold", {"g8": 1.0}, None)),
    ("ss_cold_g8_1.0_temp_27_vdd_1.8", ("ss_cold", {"g8": 1.0, "temp": 27.0, "vdd": 1.8}, None)),
    ("ff_hot_temp_-40.0_vdd_1.62", ("ff_hot", {"temp": -40.0, "vdd": 1.62}, None)),
    ("tt_g8_1_sample_3", ("tt", {"g8": 1.0}, 3)),
    ("ss_g8_1", None),
    ("tt_g8", None),
    ("tt_g8_x", None),
])
def test_folder_parts(name, parts):
    assert ds.folder_parts(name, CORNERS) == parts


@pytest.mark.parametrize("where, parts", [
    ("tt", ("tt", {}, None)),
    ("tt g8=1", ("tt", {"g8": 1.0}, None)),
    ("ff_hot g8=0.0 temp=27 vdd=1.8", ("ff_hot", {"g8": 0.0, "temp": 27.0, "vdd": 1.8}, None)),
    ("tt sample 18", ("tt", {}, 18)),
    ("tt g8=1, 3sigma of 30 samples", ("tt", {"g8": 1.0}, None)),
])
def test_where_parts(where, parts):
    assert ds.where_parts(where, CORNERS) == parts


@pytest.mark.parametrize("where", ["ss g8=1", "tt g8=x", "tt sample", "tt stray", ""])
def test_where_parts_garbled_fails(where):
    with pytest.raises(ds.Missing):
        ds.where_parts(where, CORNERS)


def test_gain_of():
    assert ds.gain_of({}) == 4 and ds.gain_of({"g8": 0.0}) == 4 and ds.gain_of({"g8": 1.0}) == 8
    with pytest.raises(ds.Missing):
        ds.gain_of({"g8": 0.5})


# ---- which folder is a run at a gain ----
@pytest.mark.parametrize("order", [("tt", "tt_g8_0", "tt_g8_1"), ("tt_g8_1", "tt_g8_0", "tt")])
def test_run_dir_picks_the_gain(tmp_path, order):
    s = sheet(tmp_path)
    run = tmp_path / "ds" / "signoff"
    for name in order:
        run_folder(run, "settle", name)
    run_folder(run, "settle", "ss_cold_g8_1.0")
    assert s.run_dir(run, "settle", "tt", 4).name == "tt"
    assert s.run_dir(run, "settle", "tt", 8).name == "tt_g8_1"
    assert s.run_dir(run, "settle", "ss_cold", 8).name == "ss_cold_g8_1.0"
    with pytest.raises(ds.Missing, match="no run at ss_cold, gain 4"):
        s.run_dir(run, "settle", "ss_cold", 4)


def test_run_dir_extra_parameters(tmp_path):
    s = sheet(tmp_path)
    run = tmp_path / "ds" / "supply_vt"
    run_folder(run, "supply_vt", "tt_temp_-40.0_vdd_1.62")
    run_folder(run, "supply_vt", "tt_temp_27.0_vdd_1.62")
    assert s.run_dir(run, "supply_vt", "tt", 4, {"temp": -40, "vdd": 1.62}).name == "tt_temp_-40.0_vdd_1.62"
    with pytest.raises(ds.Missing):
        s.run_dir(run, "supply_vt", "tt", 4, {"temp": 85, "vdd": 1.62})
    with pytest.raises(ds.Missing):
        s.run_dir(run, "supply_vt", "tt", 4)


def test_checked_refuses_gain_and_netlist(tmp_path):
    s = sheet(tmp_path)
    run = tmp_path / "ds" / "curves"
    good = run_folder(run, "psrr", "tt_g8_1.0", [("gn", 8), ("psrr_1k_db", 90)])
    assert s.checked(good, "psrr", 8) == good
    with pytest.raises(ds.Missing, match="gn = 8 in a run of gain 4"):
        s.checked(good, "psrr", 4)
    silent = run_folder(run, "psrr", "tt_g8_0.0", [("psrr_1k_db", 90)])
    with pytest.raises(ds.Missing, match="prints no gn"):
        s.checked(silent, "psrr", 4)
    ext = run_folder(run, "swing", "tt_g8_0.0", [("gn", 4)], netlist="extracted")
    with pytest.raises(ds.Missing, match="not the schematic"):
        s.checked(ext, "swing", 4)
    assert sheet(tmp_path, "extracted").checked(ext, "swing", 4) == ext


# ---- the model bench at gain 8 ----
def model_run(run, name, beta0=None, text=None):
    d = run_folder(run, "model", name, [("tran_settle_fall_us", 4.8)])
    if text is not None:
        (d / "model_params.json").write_text(text)
    elif beta0 is not None:
        (d / "model_params.json").write_text(json.dumps({"divider": {"beta0": beta0}}))
    return d


def test_model_gain_8_absent_present_and_garbled(tmp_path):
    s = sheet(tmp_path)
    e = tmp_path / "ds" / "signoff"
    model_run(e, "tt", 0.25)
    model_run(e, "tt_g8_1", 0.25)
    assert s.model_dir("tt", 4).name == "tt"
    with pytest.raises(ds.Absent, match="a gain of 4.00: the model bench does not yet run at gain 8"):
        s.model_dir("tt", 8)
    model_run(e, "ss_cold_g8_1", 0.12502)
    assert s.model_dir("ss_cold", 8).name == "ss_cold_g8_1"
    model_run(e, "ss_hot_g8_1", 0.2)
    with pytest.raises(ds.Missing, match="gain of 5.000"):
        s.model_dir("ss_hot", 8)
    model_run(e, "ff_cold_g8_1", text="{ not json")
    with pytest.raises(ds.Missing, match="no divider beta0"):
        s.model_dir("ff_cold", 8)
    model_run(e, "ff_hot_g8_1")
    with pytest.raises(ds.Missing, match="wrote no parameters"):
        s.model_dir("ff_hot", 8)
    # a gain-4 run that reads gain 8 is refused, not absent
    model_run(e, "ss_hot", 0.125)
    with pytest.raises(ds.Missing):
        s.model_dir("ss_hot", 4)


def test_absent_line_says_so(tmp_path):
    s = sheet(tmp_path)

    def fn(gain):
        if gain == 8:
            raise ds.Absent("not at gain 8")
        return {"tt": 2.0, "ss_cold": 3.0}

    line = s.two_gain_line("Slew", "out 0.3 to 1.3 V", "V/us", "model", "min", 3, fn)
    assert line == "| Slew | out 0.3 to 1.3 V | V/us | 2 | 2 | 3 | tt | absent (section 7) | - | - | - | model |"
    assert s.absent == {"not at gain 8": ["Slew (gain 8)"]}
    assert "Absent: Slew (gain 8). Reason: not at gain 8." in s.block_absent()[0]


def test_missing_gain_8_is_not_absent(tmp_path):
    s = sheet(tmp_path)

    def fn(gain):
        if gain == 8:
            raise ds.Missing("no run at tt, gain 8")
        return {"tt": 2.0}

    with pytest.raises(ds.Missing):
        s.two_gain_line("Bandwidth", "out 0.8 V", "kHz", "clbw", "min", 3, fn)


# ---- worst of the corners, both orders ----
@pytest.mark.parametrize("vals", [{"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0},
                                  {"ff_hot": 3.0, "ss_cold": 1.0, "tt": 2.0}])
def test_stat_cells_both_orders(tmp_path, vals):
    s = sheet(tmp_path)
    assert s.stat_cells(vals, "min") == ["1", "2", "3", "ss_cold"]
    assert s.stat_cells(vals, "max") == ["1", "2", "3", "ff_hot"]


# ---- a row's values at one gain ----
def test_row_values_by_gain(tmp_path):
    s = sheet(tmp_path)
    run = tmp_path / "ds" / "signoff"
    values(run, ["bandwidth,tt g8=0.0,250,kHz,schematic", "bandwidth,tt g8=1.0,300,kHz,schematic",
                 "bandwidth_g8,tt g8=1.0,300,kHz,schematic", "gain_switch,tt,4.3,us,schematic"])
    row4 = {"name": "bandwidth", "figure": "clbw.bw_khz", "min": 200}
    row8 = {"name": "bandwidth_g8", "figure": "clbw.bw_khz", "min": 200, "at": {"g8": 1}}
    change = {"name": "gain_switch", "figure": "gswitch.gswitch_us", "max": 12}
    assert s.row_values(run, row4, 4) == [("tt g8=0.0", 250.0)]
    assert s.row_values(run, row8, 8) == [("tt g8=1.0", 300.0)]
    assert s.row_values(run, change, 4) == [("tt", 4.3)]
    with pytest.raises(ds.Missing, match="no value at gain 4"):
        s.row_values(run, row8, 4)
    with pytest.raises(ds.Missing, match="no value in"):
        s.row_values(run, {"name": "kick_g8", "figure": "kick.kick_us", "at": {"g8": 1}}, 8)


def test_row_gains():
    assert ds.row_gains({"name": "a"}) == [4]
    assert ds.row_gains({"name": "a", "at": {"g8": 1}}) == [8]
    assert ds.row_gains({"name": "a", "at": {"g8": [0, 1]}}) == [4, 8]
    with pytest.raises(SystemExit):
        ds.row_gains({"name": "a", "at": {"g8": 2}})


@pytest.mark.parametrize("order", [(3.0, 13.0), (13.0, 3.0)])
def test_corner_cells_marks_a_miss(tmp_path, order):
    s = sheet(tmp_path)
    row = {"name": "settling_g8", "figure": "settle.settle_us", "max": 12, "at": {"g8": 1}}
    vals = [(f"{c} g8=1", order[k % 2]) for k, c in enumerate(CORNERS)]
    cells = s.corner_cells(row, vals)
    for k, c in enumerate(CORNERS):
        v = order[k % 2]
        assert cells[c] == ("3" if v == 3.0 else "13 **missed**")
    with pytest.raises(ds.Missing, match="not at"):
        s.corner_cells(row, vals[:4])


def test_counterpart_of_a_gain_8_row(tmp_path):
    s = sheet(tmp_path)
    by_name = {r["name"]: r for r in s.rows}
    assert s.counterpart(by_name["phase_margin_g8"])["name"] == "phase_margin"
    assert s.counterpart(by_name["gain_mismatch_g8"])["name"] == "gain_mismatch"
    assert s.counterpart(by_name["disabled_current_g8"])["name"] == "disabled_current"
    assert s.counterpart(by_name["settling_fall"])["name"] == "settling_fall"


# ---- known answers ----
def test_clbw_points_at_gain_8(tmp_path):
    """G = 8 x 0.999 at every level: -0.1% at inputs 0.025, 0.1, 0.175 V; read against 4 it
    would be +99.8%."""
    s = sheet(tmp_path)
    g0 = 20 * math.log10(8 * 0.999)
    run_folder(tmp_path / "ds" / "signoff", "clbw", "tt_g8_1", [(f"g0_{t}_db", g0) for t in ("out0p2", "out0p8", "out1p4")])
    x, y = s.clbw_points("tt", 8)
    assert list(x) == pytest.approx([0.025, 0.1, 0.175])
    assert list(y) == pytest.approx([-0.1] * 3, abs=1e-6)


def test_gain_change_table(tmp_path):
    s = sheet(tmp_path)
    names = ["up_to8_us", "up_back_us", "dn_to4_us", "dn_back_us", "up_err_mv", "dn_err_mv", "up_back_mv", "dn_back_mv"]
    for k, c in enumerate(CORNERS):
        run_folder(tmp_path / "ds" / "signoff", "gswitch", c, [(n, (k + 1) * (j + 1) * (-1 if "err" in n else 1))
                                                               for j, n in enumerate(names)])
    lines = s.block_gain_change()
    assert lines[2] == "| Gain 4 to 8, out 0.6 to 1.2 V | enabled at gain 4 | 1 | 2 | 3 | 4 | 5 | us |"
    assert lines[6].endswith("| -5 | -10 | -15 | -20 | -25 | mV |")


def test_gain_change_refuses_a_failed_edge(tmp_path):
    s = sheet(tmp_path)
    for c in CORNERS:
        run_folder(tmp_path / "ds" / "signoff", "gswitch", c, [("up_to8_us", -1), ("up_back_us", 4)])
    with pytest.raises(ds.Missing, match="marks a failed case"):
        s.block_gain_change()


def test_garbled_values_csv_fails(tmp_path):
    run = tmp_path / "r"
    values(run, ["bandwidth,tt,garbled,kHz,schematic"])
    with pytest.raises(ds.Missing, match="no number"):
        ds.values_csv(run)
