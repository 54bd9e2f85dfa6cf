# ------------------------------------------------------------------
# test_cases.py  known-answer decks of the measurement includes
# ------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

# decks and listed misses
CASES = Path(__file__).parent / "cases"
MISSES = Path(__file__).parent / "known_misses.txt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# '* expect: NAME = VALUE +- TOL' or '* expect: fails'
EXPECT = re.compile(rf"^\*\s*expect:\s*(?:(fails)\s*$|(\w+)\s*=\s*({NUMBER})\s*\+-\s*({NUMBER})\s*$)", re.I)
# ngspice stopped
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|Timestep too small", re.I | re.M)


def expectations(deck):
    # expect lines: first 12 lines
    found = [EXPECT.match(line) for line in deck.read_text().split("\n")[:12]]
    found = [match for match in found if match]
    if not found:
        raise ValueError(f"{deck.name} states no '* expect:' line")
    if found[0][1]:
        return "fails"
    return {match[2].lower(): (float(match[3]), float(match[4])) for match in found}


def printed(text):
    # name = number lines, last wins
    values = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        values[name.lower()] = float(value)
    return values


def run(deck, tmp_path):
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), HOME=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, env=env, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def measured_names():
    # figures barred from garbled decks
    names = set()
    for deck in sorted(CASES.glob("*.sp")):
        wanted = expectations(deck)
        if wanted != "fails":
            names |= set(wanted)
    return names


def misses():
    # known_misses.txt: deck.sp  reason
    if not MISSES.exists():
        return {}
    rows = [line.split(None, 1) for line in MISSES.read_text().split("\n") if line.strip() and not line.startswith("#")]
    return {row[0]: row[1] if len(row) > 1 else "" for row in rows}


DECKS = sorted(CASES.glob("*.sp"))


def test_there_are_cases():
    assert DECKS, "tests/cases holds no deck"
    assert any(expectations(deck) == "fails" for deck in DECKS), "no garbled-input case"


@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
def test_case(deck, tmp_path):
    # listed miss: expected failure
    if deck.name in misses():
        pytest.xfail(f"listed miss: {misses()[deck.name]}")
    wanted = expectations(deck)
    code, text = run(deck, tmp_path)
    values = printed(text)
    # fails: error or no figure
    if wanted == "fails":
        shown = sorted(name for name in measured_names() if name in values)
        assert code != 0 or ERROR.search(text) or not shown, f"{deck.name} printed {shown} from a garbled input"
        return
    assert code == 0 and not ERROR.search(text), f"{deck.name}: ngspice failed:\n{text[-2000:]}"
    for name, (value, tolerance) in wanted.items():
        assert name in values, f"{deck.name} printed no {name}"
        assert abs(values[name] - value) <= tolerance, f"{deck.name}: {name} = {values[name]}, expected {value} +- {tolerance}"


def test_wakeup_bench_runs_the_tested_includes():
    # the wake-up bench: settle.inc three times, then wakeup.inc
    bench = (Path(__file__).parent.parent / "benches" / "wakeup.sp").read_text()
    assert bench.count(".include inc/settle.inc") == 3
    assert ".include inc/wakeup.inc" in bench
    names = {deck.name for deck in DECKS}
    assert "wakeup_three_rc.sp" in names
    assert any(name.startswith("wakeup_garbled") for name in names)


def test_span_drift_refused_at_either_end(tmp_path):
    # span.inc takes the worst of nine drifts: 0.1 mV first or last refuses, 0.099 mV passes
    known = (CASES / "span_known.sp").read_text()
    inc = str((CASES / "../../benches/inc/span.inc").resolve())
    known = known.replace("../../benches/inc/span.inc", inc)
    for index, drift, shows in ((0, "0.0001", False), (8, "-0.0001", False), (0, "0.000099", True), (8, "-0.000099", True)):
        deck = tmp_path / f"span_drift_{index}_{drift}.sp"
        deck.write_text(known.replace("let sp_dy[8] = -0.00009", f"let sp_dy[{index}] = {drift}"))
        init = tmp_path / "init"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text("set num_threads=1\n")
        env = dict(os.environ, SPICE_USERINIT_DIR=str(init), HOME=str(tmp_path))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
        values = printed(done.stdout + done.stderr)
        assert ("span_gain_error_pct" in values) == shows, f"sp_dy[{index}] = {drift}: {sorted(values)}"
