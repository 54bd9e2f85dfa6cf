# ------------------------------------------------------------------
# crossings_table.py  crossing runs to the record doc/crossings.md
# ------------------------------------------------------------------
# usage: crossings_table.py CONFIG RUNS OUT.md BENCH...
# exit 1 when a row is missed or a figure is missing
import datetime
import re
import sys
import tomllib
from pathlib import Path

from netlists import cells_of, describe

# printed beside the rows, not judged
BESIDE = {
    "startup": [("i_ref_ua", "reference current", "uA", 3), ("t_ramp_us", "start-up on a 10 us supply ramp", "us", 2)],
    "loop": [("vdd_minus_vz_v", "headroom of the nulling bias, VDD - VZ", "V", 3)],
    "clbw": [("peaking_db", "closed-loop peaking", "dB", 2)],
    "settle": [("xmin_v", "lowest v(X) after the edge", "V", 3), ("overshoot_mv", "overshoot", "mV", 2),
               ("t90_us", "edge to 90% of the step", "us", 2)],
}
# what each bench shows, for the record's run paragraph
WHAT = {
    "startup": "start-up (reference)",
    "loop": "loop (core)",
    "clbw": "closed-loop bandwidth (divider and loop)",
    "settle": "settling (the whole amplifier)",
    "wakeup": "wake-up from enable (the whole amplifier)",
    "span": "gain and swing over the rail-to-rail span",
    "psrr": "supply rejection",
}
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# ---- configuration ----
def load_config(path, seen=None):
    """Corners, rows and bench names of a configuration, its includes first."""
    seen = seen or set()
    path = Path(path)
    if path in seen:
        raise SystemExit(f"{path}: included twice")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    corners, rows, benches = [], [], []
    if "include" in data:
        inc_corners, inc_rows, benches = load_config(data["include"], seen)
        corners += [dict(c, own=False) for c in inc_corners]
        rows += inc_rows
    corners += [dict(c, own=True) for c in data.get("corner", [])]
    rows += data.get("spec", [])
    benches += [b["name"] for b in data.get("bench", [])]
    return corners, rows, benches


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def corner_text(c):
    rc = f"res and cap {c['res']}" if "res" in c else "typical passives"
    return f"{c['process']}, {rc}, {c['vdd']:g} V, {c['temp']:g} C"


# ---- one run ----
def read_run(runs, corner, bench):
    """Verdicts, values, printed figures and the netlist line of one run."""
    folder = runs / f"{corner}-{bench}"
    log = runs / f"{corner}-{bench}.log"
    run = {"verdict": {}, "value": {}, "printed": {}, "netlist": set(), "said": None, "problem": None}
    if not log.exists():
        run["problem"] = f"no log {log}: the run did not start"
        return run
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        m = ROW_LINE.match(line)
        if m:
            run["verdict"][m.group(1)] = (m.group(2).strip(), m.group(3).strip())
        if line.startswith("Not a sign-off."):
            run["said"] = line.split("; runs in")[0].removeprefix("Not a sign-off.").strip()
    csv = folder / "spec" / "values.csv"
    if csv.exists():
        lines = csv.read_text().splitlines()
        if not lines or lines[0] != "row,where,value,unit,netlist":
            run["problem"] = f"{csv}: unexpected header"
        for line in lines[1:]:
            f = line.split(",")
            # the corner alone, or with a row's parameters ('ss_cold_hv g8=1')
            if len(f) != 5 or f[1].split(" ")[0] != corner:
                continue
            try:
                run["value"].setdefault(f[0], []).append(float(f[2]))
            except ValueError:
                continue
            run["netlist"].add(f[4])
    else:
        last = [x for x in text.splitlines() if x.strip()][-1:] or ["empty log"]
        run["problem"] = f"no values.csv; the log ends: {last[0][:200]}"
    logs = list((folder / "spec" / bench).glob(f"{corner}/run.log"))
    if logs:
        for line in logs[0].read_text(errors="replace").splitlines():
            m = PRINTED.match(line.strip())
            if m:
                run["printed"][m.group(1)] = float(m.group(2))
    return run


def row_value(row, run):
    """A row's value in a run: its worst where it is held at several parameter values."""
    got = run["value"].get(row["name"])
    if not got:
        return None
    return max(got) if row.get("max") is not None else min(got)


def cell(row, run):
    """(text, state, reason) of one row at one run; state met, missed or missing."""
    name = row["name"]
    verdict = run["verdict"].get(name)
    value = row_value(row, run)
    if verdict is None:
        reason = run["problem"] or "signoff printed no verdict for this row"
        return None, "missing", reason
    status, said = verdict
    if status.startswith("met") and value is not None:
        return f"{value:#.4g}", "met", None
    if status.startswith("missed") and value is not None:
        return f"**{value:#.4g} missed**", "missed", None
    if value is None and (status.startswith("met") or status.startswith("missed")):
        return None, "missing", f"signoff says '{status}' but values.csv holds no value"
    return None, "missing", f"{status}: {said}"


# ---- the record ----
def main(config, runs, out, benches):
    runs = Path(runs)
    corners, rows, all_benches = load_config(config)
    crossings = [c for c in corners if c["own"]]
    if not crossings:
        raise SystemExit(f"{config}: no corner of its own")
    if not benches:
        raise SystemExit("no bench named")
    table_rows = []
    for bench in benches:
        mine = [r for r in rows if r["figure"].split(".")[0] == bench and "samples" not in r]
        if not mine:
            raise SystemExit(f"no nominal row of the configuration reads bench {bench}")
        table_rows += [(bench, r) for r in mine]
    run = {(c["name"], b): read_run(runs, c["name"], b) for c in crossings for b in benches}

    notes, findings, netlists, said = [], [], set(), set()
    n_met = n_bad = 0
    body = []
    for bench, row in table_rows:
        cells, bad, got = [], [], []
        for c in crossings:
            r = run[(c["name"], bench)]
            netlists |= r["netlist"]
            if r["said"]:
                said.add(r["said"])
            text, state, reason = cell(row, r)
            if row_value(row, r) is not None and state != "missing":
                got.append((row_value(row, r), c["name"]))
            if state == "met":
                n_met += 1
            else:
                n_bad += 1
                bad.append(c["name"])
            if state == "missing":
                notes.append(f"{row['name']} at {c['name']}: {reason}")
                text = f"missing ({len(notes)})"
                findings.append(f"{row['name']} ({bench} bench) gave no figure at {c['name']}: "
                                f"{reason} (note {len(notes)}).")
            elif state == "missed":
                findings.append(f"{row['name']} ({bench} bench) is missed at {c['name']} "
                                f"({corner_text(c)}): {row_value(row, run[(c['name'], bench)]):.4g} "
                                f"against {limit_text(row)}.")
            cells.append(text)
        status = f"met at all {len(crossings)}" if not bad else f"NOT met at {', '.join(bad)}"
        worst = (max(got) if "max" in row else min(got)) if got else None
        worst = f"{worst[0]:#.4g} at {worst[1]}" if worst else "none"
        body.append(f"| {row['name']} | {bench} | {limit_text(row)} | " + " | ".join(cells)
                    + f" | {worst} | {status} |")

    beside = []
    for bench in benches:
        for key, what, unit, dec in BESIDE.get(bench, []):
            vals = []
            for c in crossings:
                v = run[(c["name"], bench)]["printed"].get(key)
                vals.append("not printed" if v is None else f"{v:.{dec}f}")
            beside.append(f"| {what} | {bench}.{key} | {unit} | " + " | ".join(vals) + " |")

    stamps = [p.stat().st_mtime for p in runs.glob("*.log")]
    date = (datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).date().isoformat()
            if stamps else "no run found")
    commands = (runs / "commands.txt")
    first = commands.read_text().splitlines()[0] if commands.exists() else "commands.txt is missing"
    c0, b0 = crossings[0]["name"], benches[0]
    template = first.replace(f"{c0}-{b0}", "CROSSING-BENCH").replace(f"--corner {c0}", "--corner CROSSING")
    template = template.replace(f" {b0} --corner", " BENCH --corner")
    said_text = "; ".join(sorted(said)) or "signoff's closing line was not found"
    netlist = "; ".join(sorted({describe(x, cells_of(config)) for x in said})) or "unknown (no closing line was read)"

    head = "| row | bench | limit | " + " | ".join(c["name"] for c in crossings) + " | worst | status |"
    rule = "|---|---|---|" + "---|" * len(crossings) + "---|---|"
    bhead = "| printed beside | figure | unit | " + " | ".join(c["name"] for c in crossings) + " |"
    brule = "|---|---|---|" + "---|" * len(crossings)
    verdict = (f"Every row is met at every crossing ({n_met} figures)." if n_bad == 0 else
               f"{n_bad} of {n_met + n_bad} figures are missed or missing; each is listed below.")
    lines = [
        "# larch — corners beyond the lock (crossings)",
        "",
        "Generated by `scripts/crossings_table.py` from the runs of `make crossings`; rewritten by each run.",
        "",
        "## Run",
        "",
        f"- Netlist: {netlist} (signoff: \"{said_text}\").",
        f"- Date: {date}.",
        f"- Command: `make crossings`, which runs `{template}` for each crossing and bench, one thread "
        "a run, four runs at a time; `--samples 0` leaves the mismatch rows out, so every figure is a "
        "nominal one.",
        "- Configuration: `sweeps/larch_crossings.toml`, the cells, benches, simulator settings and rows "
        "of `signoff/larch.toml` with the corners below added; it lies outside `signoff/`, so CI does "
        "not run it.",
        "- Benches: " + "; ".join(f"{b}, {WHAT.get(b, 'its rows')}" for b in benches) + ". "
        "Not run at these corners: " + (", ".join(b for b in all_benches if b not in benches) or "none") + ".",
        "- Limits: the specification's and the project's rows, as signoff judges them at the five "
        "locked corners; the status of each figure is signoff's verdict for that run.",
        "",
        "## Corners",
        "",
        "| crossing | process, passives, supply, temperature |",
        "|---|---|",
    ] + [f"| {c['name']} | {corner_text(c)} |" for c in crossings] + [
        "",
        "## Rows by crossing",
        "",
        verdict,
        "",
        head,
        rule,
    ] + body + [""]
    if notes:
        lines += ["Notes on missing figures:", ""] + [f"{i + 1}. {n}" for i, n in enumerate(notes)] + [""]
    lines += ["## Printed beside (not judged)", "", bhead, brule] + beside + ["", "## Findings", ""]
    lines += [f"- {f}" for f in findings] if findings else [
        f"- No row is missed and no figure is missing at any of the {len(crossings)} crossings."]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}: {n_met} met, {n_bad} missed or missing")
    return 1 if n_bad else 0


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: crossings_table.py CONFIG RUNS OUT.md BENCH...")
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]))
