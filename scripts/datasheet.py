# ------------------------------------------------------------------
# datasheet.py  tables and plots of the larch datasheet
# ------------------------------------------------------------------
# usage: datasheet.py [--schematic] DS_RUNS SCHEMATIC_RUN DOC
# DS_RUNS: make datasheet's folder (signoff/, curves/, supply_vt/)
# SCHEMATIC_RUN: make schematic's folder (build/schematic)
# --schematic: every run of DS_RUNS is of schematics, and says so
# writes: DOC/*.png, the generated blocks of DOC/datasheet.md
# exit 1 when an input is missing; its block says what is missing
# a gain-8 figure of the model bench not yet made is 'absent', said so
import argparse
import csv
import datetime
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "larch.toml"
PLOT_CORNERS = ("tt", "ss_cold", "ff_hot")
GAINS = (4, 8)
G8 = {4: 0, 8: 1}
# curves written by the sign-off's own benches (run E, both gains)
SIGNOFF_CURVES = ("clbw", "loop", "model", "kick", "psrr", "span")
# datasheet benches print gn, the gain they ran at
DS_BENCHES = ("noise_band", "overload", "swing", "enable", "disable")
# benches that print gn, the gain they ran at
GN_BENCHES = DS_BENCHES + ("psrr", "span")
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
EXTRACTED_MARK = "* larch_core, extracted by Magic"
PNG_SIZE = (6.4, 4.0)
PNG_DPI = 100
PNG_LIMIT = 60_000
# the model bench ran at the gain asked: 1/beta_0 within 2%
MODEL_GAIN_TOL = 0.02
# the model's gain error against the transistors' points, % of gain
MODEL_POINT_TOL = 0.5

# ---- rows: parameter and conditions ----
ROW_TEXT = {
    "function_tt": ("Output error \\|out - 4 vin\\|, whole circuit from enable", "tt; five settled levels, 0.05 to 0.35 V in"),
    "function": ("Output error \\|out - 4 vin\\|, whole circuit from enable", "each corner; five settled levels"),
    "gain_error": ("Gain error, endpoint fit, offset removed", "0.05 to 0.35 V in"),
    "phase_margin": ("Loop phase margin", "5 pF; least of out 0.2, 0.8, 1.4 V"),
    "bandwidth": ("Closed-loop -3 dB bandwidth", "10 kOhm source, 5 pF; least of out 0.2, 0.8, 1.4 V"),
    "settling": ("Settling time to 0.1% (1 mV), rising step", "out 0.3 to 1.3 V"),
    "offset": ("Input offset voltage, untrimmed", "tt, 30 mismatch samples: mean - 3 sigma, mean, mean + 3 sigma"),
    "supply_current": ("Supply current, enabled", "1.8 V, 27 C, each process; worse input end"),
    "startup": ("Reference start-up from enable, to 90%", "en edge 50 ns"),
    "model_settling": ("Model against transistors, settling time", "out 0.3 to 1.3 V, same corner"),
    "model_bandwidth": ("Model's closed-loop -3 dB bandwidth", "least of out 0.2, 0.8, 1.4 V; block runs"),
    "noise": ("Input-referred noise density at 10 kHz (.noise estimate)", "in 0.2 V; source noise removed"),
    "disabled_current": ("Supply current, disabled", "ff_hot only, en low"),
    "kick": ("Recovery to 1 mV after the ADC's 5 pF is switched on", "5 pF at 0 V or VDD; out 0.3 and 1.3 V; worst of four"),
    "phase_margin_light": ("Loop phase margin, 0.5 pF", "ADC switched away; least of three levels"),
    "rz_gm6_low": ("Nulling resistance times gm6, least", "out 0.2, 0.8, 1.4 V"),
    "rz_gm6_high": ("Nulling resistance times gm6, greatest", "out 0.2, 0.8, 1.4 V"),
    "open_loop_gain": ("Open-loop gain, least", "out 0.2, 0.8, 1.4 V"),
    "phase_margin_mismatch": ("Loop phase margin under mismatch", "tt, 30 samples: least, mean, greatest"),
    "rz_gm6_low_mismatch": ("Rz gm6 under mismatch, least of three levels", "tt, 30 samples: mean - 3 sigma, mean, mean + 3 sigma"),
    "rz_gm6_high_mismatch": ("Rz gm6 under mismatch, greatest of three levels", "tt, 30 samples: mean - 3 sigma, mean, mean + 3 sigma"),
    "supply_all_corners": ("Supply current, enabled, at the corner's own supply and temperature", "worse input end"),
    "gain_mismatch": ("Gain error under mismatch, endpoint line, signed", "tt, 30 samples: mean - 3 sigma, mean, mean + 3 sigma"),
    "settling_fall": ("Settling time to 1 mV, falling step", "out 1.3 to 0.3 V"),
    # gain 8
    "function_g8": ("Output error \\|out - 8 vin\\|, whole circuit from enable", "five settled levels, 0.025 to 0.175 V in"),
    "gain_error_g8": ("Gain error, endpoint fit, offset removed", "0.025 to 0.175 V in"),
    "phase_margin_g8": ("Loop phase margin", "5 pF; least of out 0.2, 0.8, 1.4 V"),
    "phase_margin_light_g8": ("Loop phase margin, 0.5 pF", "ADC switched away; least of three levels"),
    "rz_gm6_low_g8": ("Nulling resistance times gm6, least", "Cc halved; out 0.2, 0.8, 1.4 V"),
    "rz_gm6_high_g8": ("Nulling resistance times gm6, greatest", "Cc halved; out 0.2, 0.8, 1.4 V"),
    "bandwidth_g8": ("Closed-loop -3 dB bandwidth", "10 kOhm source, 5 pF; least of out 0.2, 0.8, 1.4 V"),
    "settling_g8": ("Settling time to 0.1% (1 mV), rising step", "out 0.3 to 1.3 V"),
    "kick_g8": ("Recovery to 1 mV after the ADC's 5 pF is switched on", "5 pF at 0 V or VDD; out 0.3 and 1.3 V; worst of four"),
    "noise_g8": ("Input-referred noise density at 10 kHz (.noise estimate)", "in 0.1 V; source noise removed"),
    "startup_g8": ("Reference start-up from enable, to 90%", "g8 high; en edge 50 ns"),
    "disabled_current_g8": ("Supply current, disabled", "ff_hot only, en low, g8 high"),
    "gain_mismatch_g8": ("Gain error under mismatch, endpoint line, signed", "tt, 30 samples: mean - 3 sigma, mean, mean + 3 sigma"),
    # the gain change
    "gain_switch": ("Gain change: out to 1 mV of its new level", "in 0.15 V, g8 toggled with out settled; worst of four edges"),
    "gain_switch_error": ("Gain change: \\|out - G vin\\| at the new gain", "in 0.15 V; worse of both directions"),
    "gain_switch_return": ("Gain changed and changed back: out after less out before", "in 0.15 V; worse of both directions"),
    "gain_step": ("Gain and input changed together: out to 1 mV of its new level",
                  "g8 raised at the input's edge, out 1.4 to 0.2 V and 0.2 to 1.4 V; the worse"),
    "model_settling_g8": ("Model against transistors, settling time", "out 0.3 to 1.3 V, same corner"),
    "model_bandwidth_g8": ("Model's closed-loop -3 dB bandwidth", "least of out 0.2, 0.8, 1.4 V; block runs"),
}
# rows of the gain change: g8 toggled within the run, no gain of their own
CHANGE_BENCH = "gswitch"
CHANGE_BENCHES = ("gswitch", "gstep")


class Missing(Exception):
    """An input the datasheet needs is not there."""


class Absent(Exception):
    """A gain-8 figure of the model bench, which does not yet run at gain 8."""


# ---- numbers ----
def num(v, digits=4):
    """digits significant figures, never an exponent."""
    if v is None or not math.isfinite(v):
        raise Missing(f"not a number: {v}")
    if v == 0:
        return "0"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(v)))))
    text = f"{v:.{places}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def meets(row, worst):
    """The row's limit held by its worst figure."""
    lo, hi = row.get("min"), row.get("max")
    return (lo is None or worst >= lo or (hi is not None and row.get("statistic") == "3sigma")) and \
        (hi is None or worst <= hi)


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if row.get("statistic") == "3sigma" and lo is not None and hi is not None and lo == -hi:
        return f"\\|mean\\| + 3 sigma <= {hi:g}"
    parts = ([f">= {lo:g}"] if lo is not None else []) + ([f"<= {hi:g}"] if hi is not None else [])
    return " and ".join(parts)


# ---- configuration ----
def load_config(path):
    """Corners and rows of a configuration, its includes first."""
    data = tomllib.loads(Path(path).read_text())
    corners, rows = [], []
    if "include" in data:
        corners, rows = load_config(ROOT / data["include"])
    return corners + data.get("corner", []), rows + data.get("spec", [])


def row_gains(row):
    """The gains a row runs at: its at's g8 (0 or 1, or both), gain 4 without one."""
    g8 = row.get("at", {}).get("g8", 0)
    out = []
    for g in (g8 if isinstance(g8, list) else [g8]):
        if g not in (0, 1):
            raise SystemExit(f"datasheet.py: row {row['name']}: g8 = {g} is neither 0 nor 1")
        out.append(4 if g == 0 else 8)
    return out


def is_change(row):
    return row["figure"].split(".")[0] in CHANGE_BENCHES


# ---- where a value or a run folder is ----
def where_parts(where, corners):
    """(corner, {parameter: value}, sample) of a values.csv 'where':
    'tt', 'tt g8=1', 'ff_hot temp=27 vdd=1.8', 'tt sample 18', 'tt g8=1, 3sigma of 30 samples'."""
    tokens = where.split(",")[0].split()
    if not tokens or tokens[0] not in corners:
        raise Missing(f"values.csv: no corner in '{where}'")
    params, sample, k = {}, None, 1
    while k < len(tokens):
        tok = tokens[k]
        try:
            if tok == "sample" and k + 1 < len(tokens):
                sample, k = int(tokens[k + 1]), k + 2
                continue
            if "=" in tok:
                key, value = tok.split("=", 1)
                params[key], k = float(value), k + 1
                continue
        except ValueError:
            pass
        raise Missing(f"values.csv: cannot read '{tok}' in '{where}'")
    return tokens[0], params, sample


def folder_parts(name, corners):
    """(corner, {parameter: value}, sample) of a run folder's name:
    'tt', 'tt_g8_1', 'ss_cold_g8_1.0_temp_27_vdd_1.8', 'tt_g8_1_sample_3'; None if not one."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, {}, None
        if not name.startswith(corner + "_"):
            continue
        tokens = name[len(corner) + 1:].split("_")
        if len(tokens) % 2:
            continue
        params, sample = {}, None
        try:
            for key, value in zip(tokens[::2], tokens[1::2]):
                if key == "sample":
                    sample = int(value)
                else:
                    params[key] = float(value)
        except ValueError:
            continue
        return corner, params, sample
    return None


def gain_of(params):
    """The gain of a run from its g8, gain 4 without one."""
    g8 = params.get("g8", 0.0)
    if g8 not in (0.0, 1.0):
        raise Missing(f"g8 = {g8} is neither 0 nor 1")
    return 4 if g8 == 0.0 else 8


# ---- one run folder ----
def values_csv(folder):
    """{row: [(where, value)]} of a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path} is missing: the run did not finish")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise Missing(f"{path}: unexpected header")
    out = {}
    for f in csv.reader(lines[1:]):
        if len(f) != 5:
            raise Missing(f"{path}: garbled line {f}")
        try:
            value = float(f[2])
        except ValueError:
            raise Missing(f"{path}: no number in line {f}") from None
        out.setdefault(f[0], []).append((f[1], value))
    return out


def log_of(run_dir):
    """A deck's run.log, or a command bench's command.log."""
    for name in ("run.log", "command.log"):
        log = Path(run_dir) / name
        if log.is_file():
            return log
    raise Missing(f"{Path(run_dir) / 'run.log'} is missing: the bench did not run there")


def printed(run_dir):
    """'name = number' lines of one run's log, the last of each name."""
    vals = {}
    for line in log_of(run_dir).read_text(errors="replace").splitlines():
        m = PRINTED.match(line.strip())
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def figure(run_dir, name, positive=False):
    vals = printed(run_dir)
    if name not in vals:
        raise Missing(f"{log_of(run_dir)} prints no {name}")
    if positive and vals[name] <= 0:
        raise Missing(f"{log_of(run_dir)}: {name} = {vals[name]} marks a failed case")
    return vals[name]


def netlist_of(run_dir):
    """'extracted' when the run's larch_core is Magic's extraction, else 'schematic'."""
    cells = Path(run_dir) / "cells.spice"
    if not cells.is_file():
        raise Missing(f"{cells} is missing: cannot tell which netlist ran")
    return "extracted" if EXTRACTED_MARK in cells.read_text(errors="replace") else "schematic"


def table(path, columns):
    """wrdata columns by name, at least 10 rows."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path} is missing")
    with open(path) as f:
        names = f.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise Missing(f"{path}: unparsed ({err})") from None
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise Missing(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise Missing(f"{path}: a value is not a number")
    for c in columns:
        if c not in names:
            raise Missing(f"{path} has no column {c}")
    return {c: data[:, names.index(c)] for c in columns}


def run_date(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def model_gain(run_dir):
    """The gain the model bench ran at: 1 / beta_0 of its divider, from model_params.json."""
    path = Path(run_dir) / "model_params.json"
    if not path.is_file():
        raise Missing(f"{path} is missing: the model bench wrote no parameters")
    try:
        beta0 = float(json.loads(path.read_text())["divider"]["beta0"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise Missing(f"{path}: no divider beta0 ({err})") from None
    if not (math.isfinite(beta0) and beta0 > 0):
        raise Missing(f"{path}: divider beta0 = {beta0}")
    return 1 / beta0


# ---- settling to a band ----
def settle_time(t, v, t_edge, band, window=5e-6):
    """Edge to the last entry into +-band of the final value, us: the model's
    settling_time (settle.inc's rule, for any band)."""
    sys.path.insert(0, str(ROOT))
    from model import larch
    try:
        return 1e6 * larch.settling_time(t, v, t_edge, band, window)
    except ValueError as err:
        raise Missing(str(err)) from None


def check_settle():
    """Known answers: one pole of 1 us, both edges, to 1 mV of 1 V: 6.908 us; a ring that
    never decays has no figure."""
    t = np.linspace(0, 80e-6, 80001)
    for sign in (1, -1):
        v = np.where(t < 40e-6, 0.0, sign * (1 - np.exp(-(t - 40e-6) / 1e-6)))
        got = settle_time(t, v, 40e-6, 1e-3)
        if abs(got - 6.908) > 0.005:
            raise SystemExit(f"datasheet.py: settle_time reads {got:.4f} us for 6.908 us (sign {sign})")
    ring = np.where(t < 40e-6, 0.0, 1 + 5e-3 * np.sin(2 * np.pi * 4e5 * t))
    try:
        settle_time(t, ring, 40e-6, 1e-3)
    except Missing:
        return
    raise SystemExit("datasheet.py: settle_time reads a ring that never decays as settled")


# ---- the plots ----
def new_figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=PNG_SIZE, dpi=PNG_DPI, sharex=True)
    return fig, np.atleast_1d(axes)


def save(fig, path, source):
    fig.text(0.985, 0.008, f"generated by scripts/datasheet.py from {source}", ha="right", va="bottom",
             fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.025, 1, 1))
    buf = io.BytesIO()
    fig.savefig(buf, dpi=PNG_DPI, format="png")
    plt.close(fig)
    # a 64-colour palette: a third of the bytes
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise Missing(f"{path}: {size} bytes, over {PNG_LIMIT}")
    return size


def png_name(stem, gain):
    return f"{stem}.png" if gain == 4 else f"{stem}_g8.png"


# ---- the datasheet ----
class Datasheet:
    def __init__(self, ds_runs, schematic, doc, netlist="extracted"):
        self.ds = Path(ds_runs)
        self.signoff = self.ds / "signoff"
        self.curves = self.ds / "curves"
        self.supply = self.ds / "supply_vt"
        self.schematic = Path(schematic)
        self.doc = Path(doc)
        self.netlist = netlist
        self.core = "extracted core" if netlist == "extracted" else "schematic"
        self.corners, self.rows = load_config(CONFIG)
        self.names = [c["name"] for c in self.corners]
        self.vdd = {c["name"]: c["vdd"] for c in self.corners}
        self.process = {c["name"]: c["process"] for c in self.corners}
        self.blocks = {}
        self.errors = []
        self.absent = {}
        self.figures = []
        self._values = {}

    # ---- run folders ----
    def run_dir(self, run, bench, corner, gain=4, extra=None):
        """The folder of one run of a bench: its corner, its gain and the extra parameters
        asked (temp, vdd), no others; a plain folder before one that names g8 = 0."""
        base = Path(run) / "spec" / bench
        want = dict(extra or {})
        hits = []
        for d in sorted(base.iterdir()) if base.is_dir() else []:
            parts = folder_parts(d.name, self.names)
            if not d.is_dir() or parts is None or parts[0] != corner or parts[2] is not None:
                continue
            params = dict(parts[1])
            try:
                if gain_of(params) != gain:
                    continue
            except Missing:
                continue
            named = params.pop("g8", None) is not None
            if params.keys() != want.keys() or any(abs(params[k] - float(want[k])) > 1e-9 for k in want):
                continue
            hits.append((named, d))
        if not hits:
            said = "".join(f", {k} {v:g}" for k, v in want.items())
            raise Missing(f"{base}: no run at {corner}, gain {gain}{said}: bench {bench} did not run there")
        return min(hits)[1]

    def checked(self, d, bench, gain):
        """A run folder of the expected netlist, at the gain it says it ran at."""
        if netlist_of(d) != self.netlist:
            raise Missing(f"{d}: larch_core is not the {'extraction' if self.netlist == 'extracted' else 'schematic'}")
        vals = printed(d)
        if bench in GN_BENCHES and "gn" not in vals:
            raise Missing(f"{log_of(d)} prints no gn: the bench does not say its gain")
        if "gn" in vals and vals["gn"] != gain:
            raise Missing(f"{log_of(d)}: gn = {vals['gn']:g} in a run of gain {gain}")
        return d

    def model_dir(self, corner, gain):
        """The model bench's folder at a gain: run E's, whose rows model_settling_g8 and
        model_bandwidth_g8 hold it at gain 8. A run that did not measure that gain is absent."""
        d = self.run_dir(self.signoff, "model", corner, gain)
        self.checked(d, "model", gain)
        got = model_gain(d)
        if abs(got / gain - 1) <= MODEL_GAIN_TOL:
            return d
        if gain == 8 and abs(got / 4 - 1) <= MODEL_GAIN_TOL:
            tag = "E"
            raise Absent(f"the model bench's runs at g8 = 1 (run {tag}) measured the divider's beta_0 = "
                         f"{1 / got:.3f}, a gain of {got:.2f}: the model bench does not yet run at gain 8, "
                         "so none of its gain-8 figures or its gain-8 transistor step is made")
        raise Missing(f"{d}: the model bench measured a gain of {got:.3f} in a run of gain {gain}")

    def curve_dir(self, bench, corner, gain=4):
        """A bench's folder: the sign-off run's for its own benches, run D's otherwise."""
        if bench == "model":
            return self.model_dir(corner, gain)
        run = self.signoff if bench in SIGNOFF_CURVES else self.curves
        return self.checked(self.run_dir(run, bench, corner, gain), bench, gain)

    # ---- values of the rows ----
    def values(self, folder):
        if folder not in self._values:
            self._values[folder] = values_csv(folder)
        return self._values[folder]

    def row_values(self, folder, row, gain):
        """A row's values.csv entries at one gain (a run made with --at g8 gives every row both)."""
        vals = self.values(folder).get(row["name"])
        if not vals:
            raise Missing(f"row {row['name']}: no value in {folder}/spec/values.csv "
                          f"(its bench {row['figure'].split('.')[0]} did not run)")
        out = [(w, v) for w, v in vals if gain_of(where_parts(w, self.names)[1]) == gain]
        if not out:
            raise Missing(f"row {row['name']}: no value at gain {gain} in {folder}/spec/values.csv")
        return out

    def where_text(self, where, short=False):
        """'tt', 'tt sample 18', or the process and parameters: 'ff at temp 27, vdd 1.8'."""
        corner, params, sample = where_parts(where, self.names)
        params.pop("g8", None)
        span = params.pop("span", None)
        if span:
            corner = f"{corner}, span's ends"
        if sample is not None:
            return corner if short else f"{corner} sample {sample}"
        if params:
            proc = self.process[corner]
            return proc if short else f"{proc} at " + ", ".join(f"{k} {v:g}" for k, v in params.items())
        return corner

    def row_stats(self, row, vals):
        """(min, typ, max, worst, where) of one row's values.csv entries."""
        if row.get("samples") and row.get("statistic") == "3sigma":
            if len(vals) != 2:
                raise Missing(f"{row['name']}: {len(vals)} values for a 3 sigma row, not 2")
            lo, hi = sorted(v for _, v in vals)
            mean = (lo + hi) / 2
            if row.get("max") is not None and row.get("min") is not None:
                worst = max(abs(lo), abs(hi))
            else:
                worst = hi if row.get("max") is not None else lo
            return lo, mean, hi, worst, vals[0][0]
        by_where = [(w, v) for w, v in vals]
        values = [v for _, v in by_where]
        if not row.get("samples"):
            want = set(row.get("corners", self.names))
            got = {w.split()[0].rstrip(",") for w, _ in by_where}
            if got != want:
                raise Missing(f"row {row['name']}: values at {', '.join(sorted(got))}, "
                              f"not at {', '.join(sorted(want))}")
        elif len(values) != row["samples"]:
            raise Missing(f"row {row['name']}: {len(values)} samples, not {row['samples']}")
        if row.get("samples"):
            typ = sum(values) / len(values)
        else:
            typ = next((v for w, v in by_where if w.split()[0] == "tt"), None)
        pick = max if row.get("max") is not None else min
        worst_w, worst = pick(by_where, key=lambda x: x[1])
        return min(values), typ, max(values), worst, worst_w

    def kind(self, row, locked):
        if row.get("stretch"):
            return "stretch"
        return "spec" if row["name"] in locked else "project"

    def source(self, row):
        if row["figure"].startswith("model."):
            return "model (bench model of run E)"
        return f"E ({self.core})"

    def schematic_worst(self, row, gain):
        """The schematic run's worst of a row at a gain, with its corner."""
        if row["name"] not in self.values(self.schematic):
            if row["figure"].startswith("model."):
                return "not run: the model bench is not in make schematic"
            raise Missing(f"row {row['name']}: no value in {self.schematic}/spec/values.csv")
        s = self.row_stats(row, self.row_values(self.schematic, row, gain))
        return f"{num(s[3])} ({self.where_text(s[4], short=True)})" + ("" if meets(row, s[3]) else " **missed**")

    # ---- block: runs ----
    def block_runs(self):
        core = ("larch_core extracted from its layout (Magic, capacitance only); larch_bias, larch_fb schematic"
                if self.netlist == "extracted" else "every block a schematic")
        short = ("larch_core extracted; larch_bias, larch_fb schematic" if self.netlist == "extracted"
                 else "every block a schematic")
        rows = [
            ("E", "`signoff run signoff/larch.toml` (make datasheet)", self.signoff, core,
             "every row of section 4 at both gains; the closed-loop and loop-gain curves (clbw, loop), the "
             "transistors' step on both edges at gain 4 (bench model) and the kick waveforms (sections 5 and "
             "6.1), the clbw points and the model's parameters (section 5.4), the start-up rows (section 6.2), "
             "the gain change (section 6.3)"),
            ("S", "`make schematic` (`signoff sim signoff/larch.toml BENCHES --schematic`)", self.schematic,
             "every block a schematic", "the schematic column of sections 4.1 and 4.2"),
            ("D", "`signoff sim sweeps/larch_datasheet.toml BENCHES --corner` five corners `--at g8=0,1` "
                  "(make datasheet)", self.curves, short,
             "the other curves of section 5 and figures of sections 4.3 and 6, at both gains"),
            ("V", "`signoff sim sweeps/larch_datasheet.toml supply_vt` at tt, ss_cold, ff_hot with "
                  "`--at vdd=1.62,1.8,1.98 --at temp=-40,27,85` (make datasheet)", self.supply, short,
             "supply current over supply and temperature, gain 4"),
        ]
        lines = ["| run | command | date | netlist | gives |", "|---|---|---|---|---|"]
        for tag, cmd, folder, net, gives in rows:
            lines.append(f"| {tag} | {cmd}, in `{folder}` | {run_date(folder)} | {net} | {gives} |")
        # the netlist words, checked against each run's cells
        for folder, want in ((self.signoff, self.netlist), (self.schematic, "schematic"),
                             (self.curves, self.netlist), (self.supply, self.netlist)):
            for d in sorted((folder / "spec").glob("*/*")):
                if (d / "cells.spice").is_file() and netlist_of(d) != want:
                    raise Missing(f"{d}: larch_core is not the {want} netlist")
        return lines

    # ---- block: electrical characteristics at gain 4 ----
    def block_electrical(self):
        lines = ["| row | parameter | conditions | limit | min | typ | max | unit | worst at | schematic, worst | from |",
                 "|---|---|---|---|---|---|---|---|---|---|---|"]
        locked = {r["name"] for r in load_config(ROOT / "signoff" / "larch.limits.toml")[1]}
        for row in self.rows:
            if is_change(row) or 4 not in row_gains(row):
                continue
            name = row["name"]
            param, cond = ROW_TEXT.get(name, (row.get("about", name).replace("|", "\\|"), ""))
            if 8 in row_gains(row):
                cond = (cond + "; " if cond else "") + "gain 4"
            try:
                lo, typ, hi, worst, where = self.row_stats(row, self.row_values(self.signoff, row, 4))
                typ_text = num(typ) if typ is not None else f"n/a ({where.split()[0]} only)"
                sch_text = self.schematic_worst(row, 4)
                cells = [num(lo), typ_text, num(hi)]
                if not meets(row, worst):
                    cells[2 if row.get("max") is not None else 0] += " **missed**"
                at = self.where_text(where)
            except Missing as err:
                self.errors.append(str(err))
                cells, at, sch_text = ["**not generated**"] * 3, str(err), "-"
            lines.append(f"| {name} ({self.kind(row, locked)}) | {param} | {cond} | {limit_text(row)} | "
                         + " | ".join(cells) + f" | {row.get('unit', '') or '-'} | {at} | {sch_text} | "
                         + f"{self.source(row)} |")
        return lines

    # ---- block: electrical characteristics at gain 8, and the gain change ----
    def counterpart(self, row):
        """The row holding the same figure at gain 4, under the same conditions."""
        if 4 in row_gains(row):
            return row
        for r in self.rows:
            if (r["figure"] == row["figure"] and 4 in row_gains(r) and not is_change(r)
                    and r.get("samples") == row.get("samples") and r.get("statistic") == row.get("statistic")
                    and r.get("corners") == row.get("corners")):
                return r
        return None

    def corner_cells(self, row, vals):
        """One cell a corner: the value there, or for a mismatch row the three figures at tt."""
        lo, typ, hi, worst, where = self.row_stats(row, vals)
        cells = {c: "-" for c in self.names}
        if row.get("samples"):
            corner = where_parts(where, self.names)[0]
            text = f"{num(lo)} / {num(typ)} / {num(hi)}"
            cells[corner] = text + ("" if meets(row, worst) else " **missed**")
            return cells
        by_corner = {}
        for w, v in vals:
            by_corner.setdefault(where_parts(w, self.names)[0], []).append(v)
        pick = max if row.get("max") is not None else min
        for c, vs in by_corner.items():
            v = pick(vs)
            cells[c] = num(v) + ("" if meets(row, v) else " **missed**")
        return cells

    def block_electrical_g8(self):
        head = " | ".join(self.names)
        lines = [f"| row | parameter | conditions | limit | {head} | unit | gain 4, worst | schematic, worst | from |",
                 "|---|---|---|---|" + "---|" * len(self.names) + "---|---|---|---|"]
        locked = {r["name"] for r in load_config(ROOT / "signoff" / "larch.limits.toml")[1]}
        rows = [r for r in self.rows if 8 in row_gains(r) and not is_change(r)]
        rows += [r for r in self.rows if is_change(r)]
        for row in rows:
            name = row["name"]
            gain = 4 if is_change(row) else 8
            param, cond = ROW_TEXT.get(name, (row.get("about", name).replace("|", "\\|"), ""))
            if not is_change(row) and 4 in row_gains(row):
                cond = (cond + "; " if cond else "") + "gain 8"
            try:
                cells = self.corner_cells(row, self.row_values(self.signoff, row, gain))
                cells = [cells[c] for c in self.names]
                other = self.counterpart(row) if not is_change(row) else None
                if other is None:
                    g4 = "-"
                else:
                    s = self.row_stats(other, self.row_values(self.signoff, other, 4))
                    g4 = f"{num(s[3])} ({self.where_text(s[4], short=True)})"
                sch_text = self.schematic_worst(row, gain)
            except Missing as err:
                self.errors.append(str(err))
                cells = ["**not generated**"] + ["-"] * (len(self.names) - 1)
                g4, sch_text = str(err), "-"
            lines.append(f"| {name} ({self.kind(row, locked)}) | {param} | {cond} | {limit_text(row)} | "
                         + " | ".join(cells) + f" | {row.get('unit', '') or '-'} | {g4} | {sch_text} | "
                         + f"{self.source(row)} |")
        return lines

    # ---- the five corners of one datasheet figure ----
    def over_corners(self, bench, names, gain=4, pick=None, positive=False, scale=1.0):
        """{corner: figure} over the five corners at a gain, the pick of several names."""
        vals = {}
        for c in self.names:
            d = self.curve_dir(bench, c, gain)
            got = [figure(d, n, positive) for n in names]
            vals[c] = (pick or min)(got) * scale
        return vals

    def stat_cells(self, vals, worst="min", digits=3):
        """min, typ (tt), max and the worst corner of {corner: figure}."""
        v = list(vals.values())
        w = (min if worst == "min" else max)(vals, key=vals.get)
        return [num(min(v), digits), num(vals["tt"], digits), num(max(v), digits), w]

    def stat_line(self, text, cond, vals, unit, bench, worst="min", digits=3):
        c = self.stat_cells(vals, worst, digits)
        return f"| {text} | {cond} | {c[0]} | {c[1]} | {c[2]} | {unit} | {c[3]} | {bench} |"

    def two_gain_line(self, text, cond, unit, bench, worst, digits, fn):
        """One line at both gains: fn(gain) gives {corner: figure}; a gain-8 model figure not
        yet made is written absent and listed in section 7."""
        cells = []
        for gain in GAINS:
            try:
                cells += self.stat_cells(fn(gain), worst, digits)
            except Absent as err:
                self.absent.setdefault(str(err), []).append(f"{text} (gain {gain})")
                cells += ["absent (section 7)", "-", "-", "-"]
        return f"| {text} | {cond} | {unit} | " + " | ".join(cells) + f" | {bench} |"

    @staticmethod
    def two_gain_head():
        return ["| parameter | conditions | unit | gain 4: min | typ | max | worst at | "
                "gain 8: min | typ | max | worst at | bench |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|"]

    # ---- block: ADC-driver figures ----
    def block_driver(self):
        lines = self.two_gain_head()
        oc = self.over_corners

        def add(text, cond, unit, bench, worst, fn, digits=3):
            lines.append(self.two_gain_line(text, cond, unit, bench, worst, digits, fn))

        add("Closed-loop gain at 1 Hz", "out 0.8 V", "V/V", "clbw", "min",
            lambda g: {c: 10 ** (v / 20) for c, v in oc("clbw", ["g0_out0p8_db"], g).items()}, digits=5)
        add("Closed-loop -3 dB bandwidth", "out 0.8 V, 5 pF", "kHz", "clbw", "min",
            lambda g: oc("clbw", ["bw_out0p8_khz"], g, positive=True))
        add("Loop crossover", "out 0.8 V, 5 pF", "kHz", "loop", "min",
            lambda g: oc("loop", ["fc_out0p8_khz"], g, positive=True))
        add("Loop phase margin", "out 0.8 V, 5 pF", "deg", "loop", "min",
            lambda g: oc("loop", ["pm_out0p8_deg"], g))
        add("Supply rejection, input-referred, 1 kHz", "least of out 0.2, 0.8, 1.4 V", "dB", "psrr", "min",
            lambda g: oc("psrr", ["psrr_1k_db"], g))
        add("Supply rejection, input-referred, 100 kHz", "least of out 0.2, 0.8, 1.4 V", "dB", "psrr", "min",
            lambda g: oc("psrr", ["psrr_100k_db"], g))
        add("Output noise, 1 Hz to 100 MHz, amplifier alone", "out 0.8 V; source removed", "uV rms",
            "noise_band", "max", lambda g: oc("noise_band", ["amp_out_uv"], g, positive=True))
        add("Output noise, 1 Hz to 100 MHz, with the 10 kOhm source", "out 0.8 V", "uV rms", "noise_band", "max",
            lambda g: oc("noise_band", ["out_noise_uv"], g, positive=True))
        add("Settling to 1 mV, falling step", "out 1.3 to 0.3 V", "us", "model", "max",
            lambda g: oc("model", ["tran_settle_fall_us"], g, positive=True))
        add("Slew rate, rising, 20% to 80%", "out 0.3 to 1.3 V", "V/us", "model", "min",
            lambda g: oc("model", ["tran_slew_rise_v_us"], g, positive=True))
        add("Slew rate, falling, 80% to 20%", "out 1.3 to 0.3 V", "V/us", "model", "min",
            lambda g: oc("model", ["tran_slew_fall_v_us"], g, positive=True))
        add("Overload recovery to 1 mV, from out at VDD", "in 2.4 V / G for 20 us, back to out 0.8 V", "us",
            "overload", "max", lambda g: oc("overload", ["recover_hi_us"], g, positive=True))
        add("Overload recovery to 1 mV, from out at vss", "in 0 V for 20 us, back to out 0.8 V", "us",
            "overload", "max", lambda g: oc("overload", ["recover_lo_us"], g, positive=True))
        add("Output swing, low end (1 mV from the line)", "slow ramp, 5 pF", "mV", "swing", "max",
            lambda g: oc("swing", ["swing_lo_v"], g, positive=True, scale=1e3))
        add("Output swing, high end: VDD less out (1 mV from the line)", "slow ramp, 5 pF", "mV", "swing", "max",
            lambda g: {c: 1e3 * (self.vdd[c] - v) for c, v in oc("swing", ["swing_hi_v"], g, positive=True).items()})
        add("Output at input 0 V (below the input range)", "source at 0 V", "mV", "swing", "max",
            lambda g: oc("swing", ["out_min_v"], g, scale=1e3))
        add("VDD less output at input 2.0 V / G (above the input range)", "source at 0.5 V (gain 4), 0.25 V (gain 8)",
            "mV", "swing", "max",
            lambda g: {c: 1e3 * (self.vdd[c] - v) for c, v in oc("swing", ["out_max_v"], g).items()})
        add("Disabled: out to 10 mV after en falls", "out 1.3 V, 5 pF", "us", "disable", "max",
            lambda g: oc("disable", ["t_off_us"], g, positive=True))
        add("Disabled: resistance from out to vss", "out held at 0.9 V through 1 kOhm", "MOhm", "disable", "min",
            lambda g: oc("disable", ["r_out_off_mohm"], g, positive=True))
        add("Disabled: supply current", "en low, out falls to vss", "nA", "disable", "max",
            lambda g: oc("disable", ["idd_off_na"], g))
        return lines

    # ---- block: supply current over supply and temperature ----
    def block_supply(self):
        vdds, temps = (1.62, 1.8, 1.98), (-40, 27, 85)
        proc = {"tt": "tt, typical passives", "ss_cold": "ss, res and cap high", "ff_hot": "ff, res and cap low"}
        lines = ["| process | temperature | " + " | ".join(f"{v:g} V" for v in vdds) + " |",
                 "|---|---|" + "---|" * len(vdds)]
        for c in PLOT_CORNERS:
            for t in temps:
                cells = []
                for v in vdds:
                    d = self.run_dir(self.supply, "supply_vt", c, 4, {"temp": t, "vdd": v})
                    self.checked(d, "supply_vt", 4)
                    i = figure(d, "idd_ua", positive=True)
                    cells.append(f"**{num(i, 3)}**" if i > 16 else num(i, 3))
                lines.append(f"| {proc[c]} | {t} C | " + " | ".join(cells) + " |")
        return lines

    # ---- block: acquisition ----
    def acquisition(self, gain):
        """{corner: {case: (t, v, edge)}} of the step and kick waveforms at a gain, each read
        at 1 mV against the figure its bench prints; the step absent at gain 8 until the model
        bench runs there."""
        cases = {}
        for c in self.names:
            cases[c] = {}
            kick = self.curve_dir("kick", c, gain)
            waves = [(kick, f"kick_{k}", f"kick_{k}_us", None) for k in ("hi_pre0", "hi_prevdd", "lo_pre0", "lo_prevdd")]
            step = self.curve_dir("model", c, gain)
            edges = self.step_edges(c, gain)
            waves += [(step, f"step_{e}", n, edges[e]) for e, n in (("rise", "tran_settle_us"),
                                                                    ("fall", "tran_settle_fall_us"))]
            for d, case, printed_name, wave in waves:
                if wave is None:
                    w = table(d / f"{case}.txt", ["time", "v(out)"])
                    wave = (w["time"], w["v(out)"])
                cases[c][case] = (wave[0], wave[1], 40e-6)
                own = settle_time(wave[0], wave[1], 40e-6, 1e-3)
                bench = figure(d, printed_name, positive=True)
                if abs(own - bench) > 0.02 * bench + 0.02:
                    raise Missing(f"{d}: settle_time reads {own:.3f} us where the bench prints {bench:.3f} us")
        return cases

    def step_edges(self, corner, gain=4):
        """The bench model's transistor step (up at 40 us, down at 80 us), each edge cut
        out and set at 40 us, 35 us after it."""
        w = table(self.curve_dir("model", corner, gain) / "step_out.txt", ["time", "v(out)"])
        t, v = w["time"], w["v(out)"]
        rise = (t >= 30e-6) & (t <= 75e-6)
        fall = t >= 70e-6
        return {"rise": (t[rise], v[rise]), "fall": (t[fall] - 40e-6, v[fall])}

    def bands(self, corner):
        v = self.vdd[corner]
        return [("0.1% of the 1 V step", 1e-3), ("0.05% of the 1 V step", 0.5e-3),
                ("1 LSB of 10 bits, full scale VDD", v / 1024), ("1 LSB of 12 bits, full scale VDD", v / 4096)]

    def block_acquisition(self):
        lines = ["| gain | error wanted | band at tt | output step, worse edge: tt | worst (at) | "
                 "ADC's 5 pF switched on, worst of four: tt | worst (at) |",
                 "|---|---|---|---|---|---|---|"]
        for gain in GAINS:
            absent = None
            try:
                cases = self.acquisition(gain)
            except Absent as err:
                absent = err
                self.absent.setdefault(str(err), []).append("the acquisition table's step column (gain 8)")
                cases = self.kick_cases(gain)
            for k, (what, band_tt) in enumerate(self.bands("tt")):
                row = {}
                for group in ("step", "kick"):
                    if group == "step" and absent is not None:
                        row[group] = "absent (section 7) | -"
                        continue
                    per = {}
                    for c in self.names:
                        band = self.bands(c)[k][1]
                        per[c] = max(settle_time(t, v, e, band) for n, (t, v, e) in cases[c].items()
                                     if n.startswith(group))
                    w = max(per, key=per.get)
                    row[group] = f"{num(per['tt'], 3)} us | {num(per[w], 3)} us ({w})"
                lines.append(f"| {gain} | {what} | {num(1e3 * band_tt, 3)} mV | {row['step']} | {row['kick']} |")
            if gain == 4:
                self.plot_acquisition(cases)
        return lines

    def kick_cases(self, gain):
        """The kick waveforms alone, each read at 1 mV against its bench's figure."""
        cases = {}
        for c in self.names:
            d = self.curve_dir("kick", c, gain)
            cases[c] = {}
            for k in ("hi_pre0", "hi_prevdd", "lo_pre0", "lo_prevdd"):
                w = table(d / f"kick_{k}.txt", ["time", "v(out)"])
                own = settle_time(w["time"], w["v(out)"], 40e-6, 1e-3)
                bench = figure(d, f"kick_{k}_us", positive=True)
                if abs(own - bench) > 0.02 * bench + 0.02:
                    raise Missing(f"{d}: settle_time reads {own:.3f} us where the bench prints {bench:.3f} us")
                cases[c][f"kick_{k}"] = (w["time"], w["v(out)"], 40e-6)
        return cases

    # ---- block: enable timing ----
    def row_by_corner(self, figure_name, gain):
        """{corner: value} of the row that holds a figure at every corner at a gain (run E)."""
        for row in self.rows:
            if row["figure"] == figure_name and gain in row_gains(row) and not row.get("samples") \
                    and "corners" not in row:
                vals = self.row_values(self.signoff, row, gain)
                self.row_stats(row, vals)
                return {where_parts(w, self.names)[0]: v for w, v in vals}
        raise Missing(f"no row holds {figure_name} at every corner at gain {gain}")

    def block_enable(self):
        lines = self.two_gain_head()

        def add(text, cond, unit, bench, worst, fn):
            lines.append(self.two_gain_line(text, cond, unit, bench, worst, 3, fn))

        add("Reference current to 90%, from en's 50%", "from the disabled state", "us", "startup (run E)", "max",
            lambda g: self.row_by_corner("startup.t_ref_us", g))
        add("Wake-up: out within 1 mV of its final value, from en's 50%", "out 0.2, 0.8 and 1.4 V, the latest",
            "us", "wakeup (run E)", "max", lambda g: self.row_by_corner("wakeup.wakeup_us", g))
        add("Supply current peak at enable", "the larger of the two copies", "uA", "enable", "max",
            lambda g: self.over_corners("enable", ["idd_peak_lo_ua", "idd_peak_hi_ua"], g, pick=max, positive=True))
        add("Out to 10 mV after en falls", "from out 1.3 V, 5 pF", "us", "disable", "max",
            lambda g: self.over_corners("disable", ["t_off_us"], g, positive=True))
        return lines

    # ---- block: the gain change ----
    def block_gain_change(self):
        """The gswitch bench's four edges and its errors, each corner (run E)."""
        items = [
            ("Gain 4 to 8, out 0.6 to 1.2 V", "enabled at gain 4", "up_to8_us", "us", True),
            ("Gain 8 to 4, back, out 1.2 to 0.6 V", "40 us after the first change", "up_back_us", "us", True),
            ("Gain 8 to 4, out 1.2 to 0.6 V", "enabled at gain 8", "dn_to4_us", "us", True),
            ("Gain 4 to 8, back, out 0.6 to 1.2 V", "40 us after the first change", "dn_back_us", "us", True),
            ("Error out - 8 vin, after changing to gain 8", "mean of 70 to 75 us", "up_err_mv", "mV", False),
            ("Error out - 4 vin, after changing to gain 4", "mean of 70 to 75 us", "dn_err_mv", "mV", False),
            ("Out after the round trip 4-8-4 less out before", "means of 5 us and 2 us", "up_back_mv", "mV", False),
            ("Out after the round trip 8-4-8 less out before", "means of 5 us and 2 us", "dn_back_mv", "mV", False),
        ]
        head = " | ".join(self.names)
        lines = [f"| edge or figure | conditions | {head} | unit |", "|---|---|" + "---|" * len(self.names) + "---|"]
        dirs = {c: self.checked(self.run_dir(self.signoff, CHANGE_BENCH, c, 4), CHANGE_BENCH, 4) for c in self.names}
        for text, cond, name, unit, positive in items:
            cells = [num(figure(dirs[c], name, positive), 3) for c in self.names]
            lines.append(f"| {text} | {cond} | " + " | ".join(cells) + f" | {unit} |")
        return lines

    # ---- plots ----
    def corners_of_curve(self, bench, name, cols, gain=4):
        return {c: table(self.curve_dir(bench, c, gain) / name, cols) for c in PLOT_CORNERS}

    def plot_bode(self, gain=4):
        w = self.corners_of_curve("clbw", "clbw_out0p8.txt", ["frequency", "cb_db", "cb_deg"], gain)
        fig, (a1, a2) = new_figure(2)
        if gain != 4:
            ref = table(self.curve_dir("clbw", "tt", 4) / "clbw_out0p8.txt", ["frequency", "cb_db", "cb_deg"])
            a1.semilogx(ref["frequency"], ref["cb_db"], color="0.7", lw=1, label="tt at gain 4")
            a2.semilogx(ref["frequency"], ref["cb_deg"], color="0.7", lw=1)
        for c, d in w.items():
            dd = self.curve_dir("clbw", c, gain)
            bw, g0 = figure(dd, "bw_out0p8_khz", positive=True), figure(dd, "g0_out0p8_db")
            if abs(g0 - 20 * math.log10(gain)) > 0.5:
                raise Missing(f"{dd}: gain {g0:.2f} dB at 1 Hz in a run of gain {gain}")
            a1.semilogx(d["frequency"], d["cb_db"], label=f"{c}: -3 dB at {num(bw, 3)} kHz")
            a2.semilogx(d["frequency"], d["cb_deg"])
        a1.set_ylabel("gain (dB)")
        a1.set_ylim(-30, 22 if gain == 8 else 16)
        a1.axhline(20 * math.log10(gain) - 3, color="0.6", lw=0.8, ls=":")
        a2.set_ylabel("phase (deg)")
        a2.set_xlabel("frequency (Hz)")
        self.finish_pair(fig, a1, a2, f"Closed loop at gain {gain}, source to out, out 0.8 V, 10 kOhm source, "
                         f"5 pF ({self.core})", png_name("larch_closed_loop", gain), "clbw (run E)",
                         f"closed-loop response at gain {gain}, out 0.8 V")

    def plot_loop(self, gain=4):
        w = self.corners_of_curve("loop", "loop_out0p8.txt", ["frequency", "lg_db", "lg_deg"], gain)
        fig, (a1, a2) = new_figure(2)
        if gain != 4:
            ref = table(self.curve_dir("loop", "tt", 4) / "loop_out0p8.txt", ["frequency", "lg_db", "lg_deg"])
            a1.semilogx(ref["frequency"], ref["lg_db"], color="0.7", lw=1, label="tt at gain 4")
            a2.semilogx(ref["frequency"], ref["lg_deg"], color="0.7", lw=1)
        for c, d in w.items():
            dd = self.curve_dir("loop", c, gain)
            pm, fc = figure(dd, "pm_out0p8_deg"), figure(dd, "fc_out0p8_khz", positive=True)
            a1.semilogx(d["frequency"], d["lg_db"], label=f"{c}: crossover {num(fc, 3)} kHz, margin {num(pm, 3)} deg")
            a2.semilogx(d["frequency"], d["lg_deg"])
        a1.axhline(0, color="0.6", lw=0.8, ls=":")
        a2.axhline(-180, color="0.6", lw=0.8, ls=":")
        a1.set_ylabel("|T| (dB)")
        a1.set_ylim(-60, 90)
        a2.set_ylabel("phase of T (deg)")
        a2.set_ylim(-270, 10)
        a2.set_xlabel("frequency (Hz)")
        a2.set_xlim(1, 1e8)
        self.finish_pair(fig, a1, a2, f"Loop gain T at gain {gain}, Tian's break at out, out 0.8 V, 5 pF "
                         f"({self.core})", png_name("larch_loop_gain", gain), "loop (run E)",
                         f"loop gain and phase at gain {gain}, out 0.8 V")

    def finish_pair(self, fig, a1, a2, title, name, run, what):
        """Magnitude over phase at the three plotted corners: title, legend, grid."""
        a1.set_title(title, fontsize=9)
        a1.legend(fontsize=7, loc="lower left")
        for a in (a1, a2):
            a.grid(alpha=0.3, which="both")
        self.finish(fig, name, run, what, ", ".join(PLOT_CORNERS))

    def plot_settling(self, gain=4):
        edges = {c: self.step_edges(c, gain) for c in PLOT_CORNERS}
        run = "model's transistor step (run E)" if gain == 4 else "model's transistor step at gain 8 (run E)"
        fig, (a1, a2) = new_figure(2)
        for c in PLOT_CORNERS:
            for edge, ls in (("rise", "-"), ("fall", "--")):
                tw, vw = edges[c][edge]
                t = (tw - 40e-6) * 1e6
                keep = t >= -2
                final = vw[tw >= tw[-1] - 5e-6].mean()
                a1.plot(t[keep], vw[keep], ls, lw=1, color=f"C{PLOT_CORNERS.index(c)}", label=f"{c} {edge}")
                a2.plot(t[keep], 1e3 * (vw[keep] - final), ls, lw=1, color=f"C{PLOT_CORNERS.index(c)}")
        for y in (-1, 1):
            a2.axhline(y, color="0.5", lw=0.8, ls=":")
        a1.set_ylabel("out (V)")
        a2.set_ylabel("out - final (mV)")
        a2.set_ylim(-4, 4)
        a2.set_xlim(-2, 15)
        a2.set_xlabel("time from the input edge (us)")
        a1.set_title(f"Output step 0.3 V to 1.3 V and back at gain {gain}, 5 pF; 1 mV band dotted ({self.core})",
                     fontsize=9)
        a1.legend(fontsize=7, ncol=3, loc="center right")
        for a in (a1, a2):
            a.grid(alpha=0.3)
        self.finish(fig, png_name("larch_settling", gain), run, f"settling on both edges at gain {gain}",
                    "tt, ss_cold, ff_hot")

    def plot_noise(self):
        fig, (a1,) = new_figure(1)
        for c in self.names:
            w = table(self.curve_dir("noise_band", c) / "noise_band.txt", ["frequency", "nb_in_amp"])
            a1.loglog(w["frequency"], 1e9 * w["nb_in_amp"], lw=1, label=c)
        a1.plot([1e4], [150], "kv", ms=5, label="stretch limit at 10 kHz")
        a1.set_xlim(1, 1e7)
        a1.set_ylim(50, 1e4)
        a1.set_xlabel("frequency (Hz)")
        a1.set_ylabel("input-referred (nV/rtHz)")
        a1.set_title(f"Input-referred noise density at gain 4, source removed, out 0.8 V (.noise, {self.core})",
                     fontsize=9)
        a1.legend(fontsize=7)
        a1.grid(alpha=0.3, which="both")
        self.finish(fig, "larch_noise.png", "noise_band (run D)", "input-referred noise density at gain 4",
                    "all five")

    def plot_psrr(self):
        fig, (a1,) = new_figure(1)
        for c in PLOT_CORNERS:
            w = table(self.curve_dir("psrr", c) / "psrr_out0p2.txt", ["frequency", "ps_db"])
            a1.semilogx(w["frequency"], w["ps_db"], lw=1, label=c)
        a1.set_xlabel("frequency (Hz)")
        a1.set_ylabel("input-referred rejection (dB)")
        a1.set_title(f"Supply rejection at gain 4, gain from the input over gain from vdd, out 0.2 V ({self.core})",
                     fontsize=9)
        a1.legend(fontsize=7)
        a1.grid(alpha=0.3, which="both")
        self.finish(fig, "larch_psrr.png", "psrr (run E)",
                    "supply rejection at gain 4, out 0.2 V, the least of three levels", "tt, ss_cold, ff_hot")

    def plot_startup(self):
        d = self.curve_dir("enable", "tt")
        w = table(d / "enable_wave.txt", ["time", "v(en)", "v(out1)", "v(out2)", "v(xdut1.vbp)", "en_i1"])
        t = w["time"] * 1e6
        keep = t <= 12
        fig, (a1, a2) = new_figure(2)
        a1.plot(t[keep], w["v(en)"][keep], ":", color="C3", label="en")
        a1.plot(t[keep], w["v(xdut1.vbp)"][keep], color="C2", lw=1, label="vbp (in 0.05 V copy)")
        a1.plot(t[keep], w["v(out1)"][keep], color="C0", label="out, in 0.05 V")
        a1.plot(t[keep], w["v(out2)"][keep], color="C1", label="out, in 0.35 V")
        a1.set_ylabel("V")
        a1.legend(fontsize=7, ncol=2, loc="center right")
        a2.plot(t[keep], 1e6 * w["en_i1"][keep], color="C0", lw=1)
        a2.set_ylabel("supply (uA), in 0.05 V")
        a2.set_xlabel("time (us); en rises at 2 us")
        tv = figure(d, "t_valid_us", positive=True)
        a1.set_title(f"Start-up from enable at gain 4, tt 1.8 V 27 C, 5 pF: out within 1 mV {num(tv, 3)} us "
                     f"after en ({self.core})", fontsize=9)
        for a in (a1, a2):
            a.grid(alpha=0.3)
        self.finish(fig, "larch_startup.png", "enable (run D)", "start-up from enable at gain 4", "tt")

    def plot_acquisition(self, cases):
        fig, (a1,) = new_figure(1)
        bands = np.logspace(-4, -2, 41)
        for c, col in zip(("tt", "ss_cold"), ("C0", "C1")):
            for group, ls in (("step", "-"), ("kick", "--")):
                ts = [max(settle_time(t, v, e, b) for n, (t, v, e) in cases[c].items() if n.startswith(group))
                      for b in bands]
                what = "output step 0.3 to 1.3 V, worse edge" if group == "step" else "ADC's 5 pF switched on, worst"
                a1.semilogx(1e3 * bands, ts, ls, color=col, lw=1.2, label=f"{c}: {what}")
        for name, b in self.bands("tt"):
            a1.axvline(1e3 * b, color="0.6", lw=0.7, ls=":")
        a1.set_xlabel("error band about the final value (mV); dotted: 0.44, 0.5, 1, 1.76 mV")
        a1.set_ylabel("time to stay in the band (us)")
        a1.set_title(f"Acquisition time against the error wanted at gain 4, 5 pF ({self.core})", fontsize=9)
        a1.legend(fontsize=7)
        a1.grid(alpha=0.3, which="both")
        self.finish(fig, "larch_acquisition.png", "model's step and kick (run E)",
                    "acquisition time against the error band at gain 4", "tt, ss_cold")

    def plot_gain_error(self, gain=4):
        """The model's gain error over the input range, the clbw bench's points on it; at gain 8
        the points alone while the model bench does not run there."""
        sys.path.insert(0, str(ROOT))
        try:
            from model import larch as model
        except ImportError as err:
            raise Missing(f"the model package is not importable ({err}); it lands with model/") from None
        fig, (a1,) = new_figure(1)
        vin = np.linspace(0.2, 1.4, 61) / gain
        absent = None
        for c in PLOT_CORNERS:
            col = f"C{PLOT_CORNERS.index(c)}"
            x, y = self.clbw_points(c, gain)
            try:
                d = self.model_dir(c, gain)
            except Absent as err:
                absent = err
            else:
                try:
                    p = model.load_params(d / "model_params.json")
                except ValueError as err:
                    raise Missing(str(err)) from None
                curve = np.array([model.gain_error_pct(p, v) for v in vin])
                at_points = np.interp(x, vin, curve)
                if np.max(np.abs(at_points - y)) > MODEL_POINT_TOL:
                    raise Missing(f"{d}: the model's gain error reads {', '.join(num(v, 3) for v in at_points)}% "
                                  f"where the transistors read {', '.join(num(v, 3) for v in y)}% at gain {gain}")
                a1.plot(vin, curve, color=col, lw=1.2, label=f"{c}: model")
            a1.plot(x, y, "o", color=col, ms=5, label=f"{c}: transistors")
        if absent is not None:
            self.absent.setdefault(str(absent), []).append("the model's curve of the gain-8 gain-error figure")
        a1.set_xlabel("input (V)")
        a1.set_ylabel(f"100 (G/{gain} - 1), %")
        title = (f"Gain error at gain {gain}: model (lines), transistors at 1 Hz (points)" if absent is None
                 else f"Gain error at gain {gain}: transistors at 1 Hz (points); model absent (section 7)")
        a1.set_title(title, fontsize=9)
        a1.legend(fontsize=7, ncol=2)
        a1.grid(alpha=0.3)
        run = "model bench and clbw bench (run E)" if gain == 4 else "model bench and clbw bench (run E)"
        source = (f"model (curve), {self.netlist} (points)" if absent is None
                  else f"{self.netlist} (points); model absent")
        what = (f"gain error over the input range at gain {gain}, model with transistor points" if absent is None
                else f"gain error over the input range at gain {gain}, transistor points (model absent)")
        self.finish(fig, png_name("larch_gain_error", gain), run, what, "tt, ss_cold, ff_hot", source=source)

    def plot_span(self):
        """The span bench's seven settled points at each gain: out less the endpoint line through
        the two 50 mV points, against out (run E)."""
        fig, axes = new_figure(2)
        for a, gain in zip(axes, GAINS):
            low, high = 0.0, 0.0
            for c in PLOT_CORNERS:
                d = self.curve_dir("span", c, gain)
                x = np.array([figure(d, f"span_in{k}") for k in range(1, 8)])
                y = np.array([figure(d, f"span_out{k}") for k in range(1, 8)])
                if np.any(np.diff(y) <= 0):
                    raise Missing(f"{d}: the span's seven outputs do not rise with the input")
                slope = (y[5] - y[1]) / (x[5] - x[1])
                err = 1e3 * (y - (y[1] + slope * (x - x[1])))
                pct = figure(d, "span_gain_error_pct", positive=True)
                own = abs(100 * (slope / gain - 1))
                if abs(own - pct) > 0.01 * pct + 0.005:
                    raise Missing(f"{d}: the endpoint slope reads {own:.4f}% where the bench prints {pct:.4f}%")
                a.plot(y, err, "o-", ms=4, lw=1, color=f"C{PLOT_CORNERS.index(c)}",
                       label=f"{c}: slope {num(pct, 3)}% off")
                low, high = min(low, err.min()), max(high, err.max())
            a.axhline(0, color="0.6", lw=0.8, ls=":")
            pad = 0.15 * (high - low)
            a.set_ylim(low - pad, high + 0.9 * (high - low))
            a.set_ylabel(f"gain {gain}: out - line (mV)")
            a.legend(fontsize=7, loc="upper center", ncol=3)
            a.grid(alpha=0.3)
        axes[-1].set_xlabel("out (V): 25 mV, 50 mV, 0.2, 0.8, 1.4 V, vdd - 50 mV, vdd - 25 mV")
        axes[0].set_title(f"Out less the line through out = 50 mV and vdd - 50 mV ({self.core})", fontsize=9)
        self.finish(fig, "larch_span.png", "span (run E)", "gain over the rail-to-rail span at both gains",
                    "tt, ss_cold, ff_hot")

    def clbw_points(self, corner, gain=4):
        """(vin, %) of the clbw bench's gain at 1 Hz, out 0.2, 0.8 and 1.4 V: 100 (G/gain - 1)."""
        d = self.curve_dir("clbw", corner, gain)
        levels = {"out0p2": 0.2, "out0p8": 0.8, "out1p4": 1.4}
        x = np.array(list(levels.values())) / gain
        y = np.array([100 * (10 ** (figure(d, f"g0_{t}_db") / 20) / gain - 1) for t in levels])
        return x, y

    def finish(self, fig, name, run, what, corners, source=None):
        path = self.doc / name
        save(fig, path, run)
        self.figures.append((name, what, run, corners, source or self.netlist))

    # ---- block: figures ----
    def block_figures(self):
        lines = ["| figure | what | run | corners | netlist |", "|---|---|---|---|---|"]
        for name, what, run, corners, source in self.figures:
            lines.append(f"| `doc/{name}` | {what} | {run} | {corners} | {source} |")
        lines.append("| `doc/larch_core_layout.png` | the core's layout | `make layout-png` from the built GDS "
                     "(not made by this script) | - | layout |")
        return lines

    # ---- block: absent at gain 8 ----
    def block_absent(self):
        if not self.absent:
            return ["Nothing is absent: the model bench ran at gain 8 at every corner (run E)."]
        lines = []
        for reason, what in self.absent.items():
            lines.append(f"- Absent: {'; '.join(dict.fromkeys(what))}. Reason: {reason}.")
        return lines

    def image(self, name, alt):
        if not (self.doc / name).is_file() or name not in [f[0] for f in self.figures]:
            raise Missing(f"doc/{name} was not made")
        return [f"![{alt}]({name})"]

    # ---- the whole ----
    def build(self):
        check_settle()
        steps = [
            ("runs", self.block_runs),
            ("electrical", self.block_electrical),
            ("electrical_g8", self.block_electrical_g8),
            ("driver", self.block_driver),
            ("supply", self.block_supply),
            ("acquisition", self.block_acquisition),
            ("enable", self.block_enable),
            ("gain_change", self.block_gain_change),
        ]
        plots = [
            ("plot_closed_loop", lambda: self.plot_bode(4), "larch_closed_loop.png", "closed-loop response, gain 4"),
            ("plot_closed_loop_g8", lambda: self.plot_bode(8), "larch_closed_loop_g8.png",
             "closed-loop response, gain 8"),
            ("plot_loop_gain", lambda: self.plot_loop(4), "larch_loop_gain.png", "loop gain, gain 4"),
            ("plot_loop_gain_g8", lambda: self.plot_loop(8), "larch_loop_gain_g8.png", "loop gain, gain 8"),
            ("plot_settling", lambda: self.plot_settling(4), "larch_settling.png", "settling on both edges, gain 4"),
            ("plot_settling_g8", lambda: self.plot_settling(8), "larch_settling_g8.png",
             "settling on both edges, gain 8"),
            ("plot_gain_error", lambda: self.plot_gain_error(4), "larch_gain_error.png",
             "gain error over the input range, gain 4"),
            ("plot_gain_error_g8", lambda: self.plot_gain_error(8), "larch_gain_error_g8.png",
             "gain error over the input range, gain 8"),
            ("plot_span", self.plot_span, "larch_span.png", "gain over the rail-to-rail span"),
            ("plot_noise", self.plot_noise, "larch_noise.png", "noise density"),
            ("plot_psrr", self.plot_psrr, "larch_psrr.png", "supply rejection"),
            ("plot_startup", self.plot_startup, "larch_startup.png", "start-up from enable"),
        ]
        for name, fn in steps:
            self.run_block(name, fn)
        for name, fn, png, alt in plots:
            self.run_block(name, lambda fn=fn, png=png, alt=alt: (fn(), self.image(png, alt))[1],
                           f"the figure of the {alt} (doc/{png})")
        if "larch_acquisition.png" in [f[0] for f in self.figures]:
            self.blocks["plot_acquisition"] = self.image("larch_acquisition.png", "acquisition time")
        else:
            self.blocks["plot_acquisition"] = ["**Not generated**: the acquisition block failed (see above)."]
        self.run_block("figures", self.block_figures)
        self.run_block("absent", self.block_absent)

    def run_block(self, name, fn, what=None):
        try:
            self.blocks[name] = fn()
        except Missing as err:
            self.errors.append(f"{name}: {err}")
            self.blocks[name] = [f"**Not generated**: {err}"]
        except Absent as err:
            self.absent.setdefault(str(err), []).append(what or f"block {name}")
            self.blocks[name] = [f"**Absent** (section 7): {err}."]

    def write(self):
        path = self.doc / "datasheet.md"
        if not path.is_file():
            raise SystemExit(f"datasheet.py: {path} is missing; its prose holds the marker lines")
        text = path.read_text()
        for name, lines in self.blocks.items():
            begin = f"<!-- generated by scripts/datasheet.py: {name} -->"
            end = f"<!-- end {name} -->"
            pat = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
            if not pat.search(text):
                raise SystemExit(f"datasheet.py: {path} has no marker lines for block {name}")
            text = pat.sub(lambda m: begin + "\n" + "\n".join(lines) + "\n" + end, text)
        left = set(re.findall(r"<!-- generated by scripts/datasheet.py: (\S+) -->", text)) - set(self.blocks)
        if left:
            raise SystemExit(f"datasheet.py: {path} has blocks no step fills: {', '.join(sorted(left))}")
        path.write_text(text)


def main(ds_runs, schematic, doc, netlist="extracted"):
    sheet = Datasheet(ds_runs, schematic, doc, netlist)
    sheet.build()
    sheet.write()
    for name, what, run, corners, source in sheet.figures:
        print(f"wrote {sheet.doc / name} ({(sheet.doc / name).stat().st_size} bytes): {what}, {run}")
    print(f"wrote {sheet.doc / 'datasheet.md'}: {len(sheet.blocks)} blocks")
    for reason, what in sheet.absent.items():
        print(f"datasheet.py: absent at gain 8 ({', '.join(dict.fromkeys(what))}): {reason}", file=sys.stderr)
    if sheet.errors:
        print(f"datasheet.py: {len(sheet.errors)} inputs missing; their blocks say 'Not generated':", file=sys.stderr)
        for e in sheet.errors:
            print(f"  - {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="tables and plots of the larch datasheet")
    ap.add_argument("--schematic", action="store_true",
                    help="every run of DS_RUNS is of schematics; the datasheet says so")
    ap.add_argument("ds_runs")
    ap.add_argument("schematic_run")
    ap.add_argument("doc")
    a = ap.parse_args()
    sys.exit(main(a.ds_runs, a.schematic_run, a.doc, "schematic" if a.schematic else "extracted"))
