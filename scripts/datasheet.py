# ------------------------------------------------------------------
# datasheet.py  tables and plots of the larch datasheet
# ------------------------------------------------------------------
# usage: datasheet.py DS_RUNS SCHEMATIC_RUN DOC
# DS_RUNS: make datasheet's folder (signoff/, curves/, supply_vt/)
# SCHEMATIC_RUN: make schematic's folder (build/schematic)
# writes: DOC/*.png, the generated blocks of DOC/datasheet.md
# exit 1 when an input is missing; its block says what is missing
import csv
import datetime
import io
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
# curves written by the sign-off's own benches (run E)
SIGNOFF_CURVES = ("clbw", "loop", "model", "kick")
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
EXTRACTED_MARK = "* larch_core, extracted by Magic"
PNG_SIZE = (6.4, 4.0)
PNG_DPI = 100
PNG_LIMIT = 60_000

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
}


class Missing(Exception):
    """An input the datasheet needs is not there."""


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
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise Missing(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    for c in columns:
        if c not in names:
            raise Missing(f"{path} has no column {c}")
    return {c: data[:, names.index(c)] for c in columns}


def run_date(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()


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


# ---- the datasheet ----
class Datasheet:
    def __init__(self, ds_runs, schematic, doc):
        self.ds = Path(ds_runs)
        self.signoff = self.ds / "signoff"
        self.curves = self.ds / "curves"
        self.supply = self.ds / "supply_vt"
        self.schematic = Path(schematic)
        self.doc = Path(doc)
        self.corners, self.rows = load_config(CONFIG)
        self.names = [c["name"] for c in self.corners]
        self.vdd = {c["name"]: c["vdd"] for c in self.corners}
        self.blocks = {}
        self.errors = []
        self.figures = []

    # ---- run folders ----
    def spec_dir(self, run, bench, where):
        d = run / "spec" / bench / where
        if not d.is_dir():
            raise Missing(f"{d} is missing: bench {bench} did not run at {where}")
        return d

    def curve_dir(self, bench, corner):
        """A bench's folder: the sign-off run's for its own benches, run D's otherwise."""
        run = self.signoff if bench in SIGNOFF_CURVES else self.curves
        d = self.spec_dir(run, bench, corner)
        if netlist_of(d) != "extracted":
            raise Missing(f"{d}: larch_core is not the extraction")
        return d

    # ---- block: runs ----
    def block_runs(self):
        rows = [
            ("E", "`signoff run signoff/larch.toml` (make datasheet)", self.signoff,
             "larch_core extracted from its layout (Magic, capacitance only); larch_bias, larch_fb schematic",
             "every row of section 4; the closed-loop and loop-gain curves (clbw, loop), the transistors' "
             "step on both edges (bench model) and the kick waveforms (sections 5 and 6.1), the clbw points "
             "and the model's parameters (section 5.4), the start-up row (section 6.2)"),
            ("S", "`make schematic` (`signoff sim signoff/larch.toml BENCHES --schematic`)", self.schematic,
             "every block a schematic", "the schematic column of section 4"),
            ("D", "`signoff sim sweeps/larch_datasheet.toml BENCHES --corner` five corners (make datasheet)",
             self.curves, "larch_core extracted; larch_bias, larch_fb schematic",
             "the other curves of section 5 and figures of sections 4.2 and 6"),
            ("V", "`signoff sim sweeps/larch_datasheet.toml supply_vt` at tt, ss_cold, ff_hot with "
                  "`--at vdd=1.62,1.8,1.98 --at temp=-40,27,85` (make datasheet)", self.supply,
             "larch_core extracted; larch_bias, larch_fb schematic", "supply current over supply and temperature"),
        ]
        lines = ["| run | command | date | netlist | gives |", "|---|---|---|---|---|"]
        for tag, cmd, folder, net, gives in rows:
            lines.append(f"| {tag} | {cmd}, in `{folder}` | {run_date(folder)} | {net} | {gives} |")
        # the netlist words, checked against each run's cells
        for folder, want in ((self.signoff, "extracted"), (self.schematic, "schematic")):
            for d in sorted((folder / "spec").glob("*/tt")):
                if (d / "cells.spice").is_file() and netlist_of(d) != want:
                    raise Missing(f"{d}: larch_core is not the {want} netlist")
        return lines

    # ---- block: electrical characteristics ----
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
            got = {w.split()[0] for w, _ in by_where}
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

    def block_electrical(self):
        ext = values_csv(self.signoff)
        sch = values_csv(self.schematic)
        lines = ["| row | parameter | conditions | limit | min | typ | max | unit | worst at | schematic, worst | from |",
                 "|---|---|---|---|---|---|---|---|---|---|---|"]
        locked = {r["name"] for r in load_config(ROOT / "signoff" / "larch.limits.toml")[1]}
        for row in self.rows:
            name = row["name"]
            param, cond = ROW_TEXT.get(name, (row.get("about", name), ""))
            model = row["figure"].startswith("model.")
            kind = "spec" if name in locked else "project"
            if row.get("stretch"):
                kind = "stretch"
            try:
                if name not in ext:
                    raise Missing(f"row {name}: no value in {self.signoff}/spec/values.csv "
                                  f"(its bench {row['figure'].split('.')[0]} did not run)")
                lo, typ, hi, worst, where = self.row_stats(row, ext[name])
                typ_text = num(typ) if typ is not None else f"n/a ({where.split()[0]} only)"
                if name in sch:
                    s = self.row_stats(row, sch[name])
                    s_at = s[4].split(",")[0].split()[0]
                    if row.get("at"):
                        s_at = next(c["process"] for c in self.corners if c["name"] == s_at)
                    sch_text = f"{num(s[3])} ({s_at})" + ("" if meets(row, s[3]) else " **missed**")
                elif model:
                    sch_text = "not run: the model bench is not in make schematic"
                else:
                    raise Missing(f"row {name}: no value in {self.schematic}/spec/values.csv")
                cells = [num(lo), typ_text, num(hi)]
                if not meets(row, worst):
                    cells[2 if row.get("max") is not None else 0] += " **missed**"
                at = where.split(",")[0]
                if row.get("at"):
                    proc = next(c["process"] for c in self.corners if c["name"] == at.split()[0])
                    at = f"{proc} at " + ", ".join(f"{k} {v}" for k, v in row["at"].items())
            except Missing as err:
                self.errors.append(str(err))
                cells, at, sch_text = ["**not generated**"] * 3, str(err), "-"
            src = "model (bench model of run E)" if model else "E (extracted core)"
            lines.append(f"| {name} ({kind}) | {param} | {cond} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {row.get('unit', '') or '-'} | {at} | {sch_text} | {src} |")
        return lines

    # ---- the five corners of one datasheet figure ----
    def over_corners(self, bench, names, pick=None, positive=False, scale=1.0):
        """(min, typ, max, worst corner) of a figure over the five corners, run D."""
        vals = {}
        for c in self.names:
            d = self.curve_dir(bench, c)
            got = [figure(d, n, positive) for n in names]
            vals[c] = (pick or min)(got) * scale
        return vals

    def stat_line(self, text, cond, vals, unit, bench, worst="min", digits=3):
        v = list(vals.values())
        w = (min if worst == "min" else max)(vals, key=vals.get)
        return (f"| {text} | {cond} | {num(min(v), digits)} | {num(vals['tt'], digits)} | {num(max(v), digits)} "
                f"| {unit} | {w} | {bench} |")

    # ---- block: ADC-driver figures ----
    def block_driver(self):
        lines = ["| parameter | conditions | min | typ | max | unit | worst at | bench |",
                 "|---|---|---|---|---|---|---|---|"]
        add = lines.append
        gain = {c: 10 ** (g / 20) for c, g in self.over_corners("clbw", ["g0_out0p8_db"]).items()}
        add(self.stat_line("Closed-loop gain at 1 Hz", "out 0.8 V", gain, "V/V", "clbw", digits=5))
        add(self.stat_line("Closed-loop -3 dB bandwidth", "out 0.8 V, 5 pF",
                           self.over_corners("clbw", ["bw_out0p8_khz"], positive=True), "kHz", "clbw"))
        add(self.stat_line("Loop crossover", "out 0.8 V, 5 pF",
                           self.over_corners("loop", ["fc_out0p8_khz"], positive=True), "kHz", "loop"))
        add(self.stat_line("Loop phase margin", "out 0.8 V, 5 pF",
                           self.over_corners("loop", ["pm_out0p8_deg"]), "deg", "loop"))
        add(self.stat_line("Supply rejection, input-referred, 1 kHz", "least of out 0.2, 0.8, 1.4 V",
                           self.over_corners("psrr", ["psrr_1k_db"]), "dB", "psrr"))
        add(self.stat_line("Supply rejection, input-referred, 100 kHz", "least of out 0.2, 0.8, 1.4 V",
                           self.over_corners("psrr", ["psrr_100k_db"]), "dB", "psrr"))
        add(self.stat_line("Output noise, 1 Hz to 100 MHz, amplifier alone", "out 0.8 V; source removed",
                           self.over_corners("noise_band", ["amp_out_uv"], positive=True), "uV rms", "noise_band", "max"))
        add(self.stat_line("Output noise, 1 Hz to 100 MHz, with the 10 kOhm source", "out 0.8 V",
                           self.over_corners("noise_band", ["out_noise_uv"], positive=True), "uV rms", "noise_band", "max"))
        add(self.stat_line("Settling to 1 mV, falling step", "out 1.3 to 0.3 V",
                           self.over_corners("model", ["tran_settle_fall_us"], positive=True), "us", "model", "max"))
        add(self.stat_line("Slew rate, rising, 20% to 80%", "out 0.3 to 1.3 V",
                           self.over_corners("model", ["tran_slew_rise_v_us"], positive=True), "V/us", "model"))
        add(self.stat_line("Slew rate, falling, 80% to 20%", "out 1.3 to 0.3 V",
                           self.over_corners("model", ["tran_slew_fall_v_us"], positive=True), "V/us", "model"))
        add(self.stat_line("Overload recovery to 1 mV, from out at VDD", "in 0.6 V for 20 us, back to 0.2 V",
                           self.over_corners("overload", ["recover_hi_us"], positive=True), "us", "overload", "max"))
        add(self.stat_line("Overload recovery to 1 mV, from out at vss", "in 0 V for 20 us, back to 0.2 V",
                           self.over_corners("overload", ["recover_lo_us"], positive=True), "us", "overload", "max"))
        add(self.stat_line("Output swing, low end (1 mV from the line)", "slow ramp, 5 pF",
                           self.over_corners("swing", ["swing_lo_v"], positive=True, scale=1e3), "mV", "swing", "max"))
        heads = {c: self.vdd[c] - v for c, v in self.over_corners("swing", ["swing_hi_v"], positive=True).items()}
        add(self.stat_line("Output swing, high end: VDD less out (1 mV from the line)", "slow ramp, 5 pF",
                           {c: 1e3 * v for c, v in heads.items()}, "mV", "swing", "max"))
        add(self.stat_line("Output at input 0 V (below the input range)", "source at 0 V",
                           self.over_corners("swing", ["out_min_v"], scale=1e3), "mV", "swing", "max"))
        add(self.stat_line("VDD less output at input 0.5 V (above the input range)", "source at 0.5 V",
                           {c: 1e3 * (self.vdd[c] - v) for c, v in self.over_corners("swing", ["out_max_v"]).items()},
                           "mV", "swing", "max"))
        add(self.stat_line("Disabled: out to 10 mV after en falls", "out 1.3 V, 5 pF",
                           self.over_corners("disable", ["t_off_us"], positive=True), "us", "disable", "max"))
        add(self.stat_line("Disabled: resistance from out to vss", "out held at 0.9 V through 1 kOhm",
                           self.over_corners("disable", ["r_out_off_mohm"], positive=True), "MOhm", "disable"))
        add(self.stat_line("Disabled: supply current", "en low, out falls to vss",
                           self.over_corners("disable", ["idd_off_na"]), "nA", "disable", "max"))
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
                    d = self.spec_dir(self.supply, "supply_vt", f"{c}_temp_{float(t):.1f}_vdd_{v:g}")
                    if netlist_of(d) != "extracted":
                        raise Missing(f"{d}: larch_core is not the extraction")
                    i = figure(d, "idd_ua", positive=True)
                    cells.append(f"**{num(i, 3)}**" if i > 16 else num(i, 3))
                lines.append(f"| {proc[c]} | {t} C | " + " | ".join(cells) + " |")
        return lines

    # ---- block: acquisition ----
    def acquisition(self):
        """{corner: {case: (t, v, edge)}} of the step and kick waveforms, each read at 1 mV
        against the figure its bench prints."""
        cases = {}
        for c in self.names:
            cases[c] = {}
            step = self.curve_dir("model", c)
            kick = self.spec_dir(self.signoff, "kick", c)
            edges = self.step_edges(c)
            waves = [(step, f"step_{e}", n, edges[e]) for e, n in (("rise", "tran_settle_us"), ("fall", "tran_settle_fall_us"))]
            waves += [(kick, f"kick_{k}", f"kick_{k}_us", None) for k in ("hi_pre0", "hi_prevdd", "lo_pre0", "lo_prevdd")]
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

    def step_edges(self, corner):
        """The bench model's transistor step (up at 40 us, down at 80 us), each edge cut
        out and set at 40 us, 35 us after it."""
        w = table(self.curve_dir("model", corner) / "step_out.txt", ["time", "v(out)"])
        t, v = w["time"], w["v(out)"]
        rise = (t >= 30e-6) & (t <= 75e-6)
        fall = t >= 70e-6
        return {"rise": (t[rise], v[rise]), "fall": (t[fall] - 40e-6, v[fall])}

    def bands(self, corner):
        v = self.vdd[corner]
        return [("0.1% of the 1 V step", 1e-3), ("0.05% of the 1 V step", 0.5e-3),
                ("1 LSB of 10 bits, full scale VDD", v / 1024), ("1 LSB of 12 bits, full scale VDD", v / 4096)]

    def block_acquisition(self):
        cases = self.acquisition()
        lines = ["| error wanted | band at tt | output step, worse edge: tt | worst (at) | "
                 "ADC's 5 pF switched on, worst of four: tt | worst (at) |",
                 "|---|---|---|---|---|---|"]
        for k, (what, band_tt) in enumerate(self.bands("tt")):
            row = {}
            for group in ("step", "kick"):
                per = {}
                for c in self.names:
                    band = self.bands(c)[k][1]
                    per[c] = max(settle_time(t, v, e, band) for n, (t, v, e) in cases[c].items()
                                 if n.startswith(group))
                w = max(per, key=per.get)
                row[group] = f"{num(per['tt'], 3)} us | {num(per[w], 3)} us ({w})"
            lines.append(f"| {what} | {num(1e3 * band_tt, 3)} mV | {row['step']} | {row['kick']} |")
        self.plot_acquisition(cases)
        return lines

    # ---- block: enable timing ----
    def block_enable(self):
        ext = values_csv(self.signoff)
        if "startup" not in ext:
            raise Missing(f"{self.signoff}/spec/values.csv holds no startup row")
        ref = {w.split()[0]: v for w, v in ext["startup"]}
        lines = ["| parameter | conditions | min | typ | max | unit | worst at | bench |",
                 "|---|---|---|---|---|---|---|---|"]
        lines.append(self.stat_line("Reference current to 90%, from en's 50%", "from the disabled state", ref,
                                    "us", "startup (run E)", "max"))
        lines.append(self.stat_line("Output valid to 1 mV, from en's 50%", "out 0.2 V and 1.4 V, the later",
                                    self.over_corners("enable", ["t_valid_us"], positive=True), "us", "enable", "max"))
        lines.append(self.stat_line("Supply current peak at enable", "the larger of the two copies",
                                    self.over_corners("enable", ["idd_peak_lo_ua", "idd_peak_hi_ua"], pick=max,
                                                      positive=True), "uA", "enable", "max"))
        lines.append(self.stat_line("Out to 10 mV after en falls", "from out 1.3 V, 5 pF",
                                    self.over_corners("disable", ["t_off_us"], positive=True), "us", "disable", "max"))
        return lines

    # ---- plots ----
    def corners_of_curve(self, bench, name, cols):
        return {c: table(self.curve_dir(bench, c) / name, cols) for c in PLOT_CORNERS}

    def plot_bode(self):
        w = self.corners_of_curve("clbw", "clbw_out0p8.txt", ["frequency", "cb_db", "cb_deg"])
        fig, (a1, a2) = new_figure(2)
        for c, d in w.items():
            bw = figure(self.curve_dir("clbw", c), "bw_out0p8_khz", positive=True)
            a1.semilogx(d["frequency"], d["cb_db"], label=f"{c}: -3 dB at {num(bw, 3)} kHz")
            a2.semilogx(d["frequency"], d["cb_deg"])
        a1.set_ylabel("gain (dB)")
        a1.set_ylim(-30, 16)
        a1.axhline(20 * math.log10(4) - 3, color="0.6", lw=0.8, ls=":")
        a2.set_ylabel("phase (deg)")
        a2.set_xlabel("frequency (Hz)")
        self.finish_pair(fig, a1, a2, "Closed loop, source to out, out 0.8 V, 10 kOhm source, 5 pF (extracted core)",
                         "larch_closed_loop.png", "clbw (run E)", "closed-loop response at out 0.8 V")

    def plot_loop(self):
        w = self.corners_of_curve("loop", "loop_out0p8.txt", ["frequency", "lg_db", "lg_deg"])
        fig, (a1, a2) = new_figure(2)
        for c, d in w.items():
            dd = self.curve_dir("loop", c)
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
        self.finish_pair(fig, a1, a2, "Loop gain T, Tian's break at out, out 0.8 V, 5 pF (extracted core)",
                         "larch_loop_gain.png", "loop (run E)", "loop gain and phase at out 0.8 V")

    def finish_pair(self, fig, a1, a2, title, name, run, what):
        """Magnitude over phase at the three plotted corners: title, legend, grid."""
        a1.set_title(title, fontsize=9)
        a1.legend(fontsize=7, loc="lower left")
        for a in (a1, a2):
            a.grid(alpha=0.3, which="both")
        self.finish(fig, name, run, what, ", ".join(PLOT_CORNERS))

    def plot_settling(self):
        fig, (a1, a2) = new_figure(2)
        for c in PLOT_CORNERS:
            edges = self.step_edges(c)
            for edge, ls in (("rise", "-"), ("fall", "--")):
                tw, vw = edges[edge]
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
        a1.set_title("Output step 0.3 V to 1.3 V and back, 5 pF; 1 mV band dotted (extracted core)", fontsize=9)
        a1.legend(fontsize=7, ncol=3, loc="center right")
        for a in (a1, a2):
            a.grid(alpha=0.3)
        self.finish(fig, "larch_settling.png", "model's transistor step (run E)", "settling on both edges",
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
        a1.set_title("Input-referred noise density, source removed, out 0.8 V (.noise, extracted core)", fontsize=9)
        a1.legend(fontsize=7)
        a1.grid(alpha=0.3, which="both")
        self.finish(fig, "larch_noise.png", "noise_band (run D)", "input-referred noise density", "all five")

    def plot_psrr(self):
        fig, (a1,) = new_figure(1)
        for c in PLOT_CORNERS:
            w = table(self.curve_dir("psrr", c) / "psrr_out0p2.txt", ["frequency", "ps_db"])
            a1.semilogx(w["frequency"], w["ps_db"], lw=1, label=c)
        a1.set_xlabel("frequency (Hz)")
        a1.set_ylabel("input-referred rejection (dB)")
        a1.set_title("Supply rejection, gain from the input over gain from vdd, out 0.2 V (extracted core)",
                     fontsize=9)
        a1.legend(fontsize=7)
        a1.grid(alpha=0.3, which="both")
        self.finish(fig, "larch_psrr.png", "psrr (run D)", "supply rejection at out 0.2 V, the least of three levels",
                    "tt, ss_cold, ff_hot")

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
        a1.set_title(f"Start-up from enable, tt 1.8 V 27 C, 5 pF: out within 1 mV {num(tv, 3)} us after en "
                     "(extracted core)", fontsize=9)
        for a in (a1, a2):
            a.grid(alpha=0.3)
        self.finish(fig, "larch_startup.png", "enable (run D)", "start-up from enable", "tt")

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
        a1.set_title("Acquisition time against the error wanted, 5 pF (extracted core)", fontsize=9)
        a1.legend(fontsize=7)
        a1.grid(alpha=0.3, which="both")
        self.finish(fig, "larch_acquisition.png", "model's step and kick (run E)",
                    "acquisition time against the error band", "tt, ss_cold")

    def plot_gain_error(self):
        """The model's gain error over the input range, the function bench's points on it."""
        sys.path.insert(0, str(ROOT))
        try:
            from model import larch as model
        except ImportError as err:
            raise Missing(f"the model package is not importable ({err}); it lands with model/") from None
        fig, (a1,) = new_figure(1)
        vin = np.linspace(0.05, 0.35, 61)
        ext = self.signoff
        for c in PLOT_CORNERS:
            col = f"C{PLOT_CORNERS.index(c)}"
            try:
                p = model.load_params(self.spec_dir(ext, "model", c) / "model_params.json")
            except ValueError as err:
                raise Missing(str(err)) from None
            a1.plot(vin, [model.gain_error_pct(p, v) for v in vin], color=col, lw=1.2, label=f"{c}: model")
            x, y = self.clbw_points(c)
            a1.plot(x, y, "o", color=col, ms=5, label=f"{c}: transistors")
        a1.set_xlabel("input (V)")
        a1.set_ylabel("100 (G/4 - 1), %")
        a1.set_title("Gain error at each input level: model (lines), transistors at 1 Hz (points)", fontsize=9)
        a1.legend(fontsize=7, ncol=2)
        a1.grid(alpha=0.3)
        self.finish(fig, "larch_gain_error.png", "model bench and clbw bench (run E)",
                    "gain error over the input range, model with transistor points", "tt, ss_cold, ff_hot",
                    source="model (curve), extracted (points)")

    def clbw_points(self, corner):
        """(vin, %) of the clbw bench's gain at 1 Hz, out 0.2, 0.8 and 1.4 V: 100 (G/4 - 1)."""
        d = self.spec_dir(self.signoff, "clbw", corner)
        levels = {"out0p2": 0.05, "out0p8": 0.2, "out1p4": 0.35}
        x = np.array(list(levels.values()))
        y = np.array([100 * (10 ** (figure(d, f"g0_{t}_db") / 20) / 4 - 1) for t in levels])
        return x, y

    def finish(self, fig, name, run, what, corners, source="extracted"):
        path = self.doc / name
        save(fig, path, run)
        self.figures.append((name, what, run, corners, source))

    # ---- block: figures ----
    def block_figures(self):
        lines = ["| figure | what | run | corners | netlist |", "|---|---|---|---|---|"]
        for name, what, run, corners, source in self.figures:
            lines.append(f"| `doc/{name}` | {what} | {run} | {corners} | {source} |")
        lines.append("| `doc/larch_core_layout.png` | the core's layout | `make layout-png` from the built GDS "
                     "(not made by this script) | - | layout |")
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
            ("driver", self.block_driver),
            ("supply", self.block_supply),
            ("acquisition", self.block_acquisition),
            ("enable", self.block_enable),
        ]
        plots = [
            ("plot_closed_loop", self.plot_bode, "larch_closed_loop.png", "closed-loop response"),
            ("plot_loop_gain", self.plot_loop, "larch_loop_gain.png", "loop gain"),
            ("plot_settling", self.plot_settling, "larch_settling.png", "settling on both edges"),
            ("plot_gain_error", self.plot_gain_error, "larch_gain_error.png", "gain error over the input range"),
            ("plot_noise", self.plot_noise, "larch_noise.png", "noise density"),
            ("plot_psrr", self.plot_psrr, "larch_psrr.png", "supply rejection"),
            ("plot_startup", self.plot_startup, "larch_startup.png", "start-up from enable"),
        ]
        for name, fn in steps:
            self.run_block(name, fn)
        for name, fn, png, alt in plots:
            self.run_block(name, lambda fn=fn, png=png, alt=alt: (fn(), self.image(png, alt))[1])
        if "larch_acquisition.png" in [f[0] for f in self.figures]:
            self.blocks["plot_acquisition"] = self.image("larch_acquisition.png", "acquisition time")
        else:
            self.blocks["plot_acquisition"] = ["**Not generated**: the acquisition block failed (see above)."]
        self.run_block("figures", self.block_figures)

    def run_block(self, name, fn):
        try:
            self.blocks[name] = fn()
        except Missing as err:
            self.errors.append(f"{name}: {err}")
            self.blocks[name] = [f"**Not generated**: {err}"]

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


def main(ds_runs, schematic, doc):
    sheet = Datasheet(ds_runs, schematic, doc)
    sheet.build()
    sheet.write()
    for name, what, run, corners, source in sheet.figures:
        print(f"wrote doc/{name} ({(sheet.doc / name).stat().st_size} bytes): {what}, {run}")
    print(f"wrote {sheet.doc / 'datasheet.md'}: {len(sheet.blocks)} blocks")
    if sheet.errors:
        print(f"datasheet.py: {len(sheet.errors)} inputs missing; their blocks say 'Not generated':", file=sys.stderr)
        for e in sheet.errors:
            print(f"  - {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: datasheet.py DS_RUNS SCHEMATIC_RUN DOC")
    sys.exit(main(*sys.argv[1:4]))
