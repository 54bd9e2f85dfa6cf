"""Known-answer tests of the benches' shared measurement lines (benches/inc/*.inc).

Each deck in tests/cases/ runs in plain ngspice with no kit models, through the same include
file that the benches use, and states what it must print in its first lines:

    * expect: settle_us = 6.91 +- 0.05     a figure and its tolerance (one line per figure)
    * expect: fails                        a missing or garbled input: the deck must stop with an
                                           ngspice error or print none of the figures that the
                                           include measures

A deck that fails stays in; a known miss is listed in tests/known_misses.txt ('deck.sp  reason')
and reported as an expected failure instead of failing the run.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
MISSES = Path(__file__).parent / "known_misses.txt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EXPECT = re.compile(rf"^\*\s*expect:\s*(?:(fails)\s*$|(\w+)\s*=\s*({NUMBER})\s*\+-\s*({NUMBER})\s*$)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|Timestep too small", re.I | re.M)


def expectations(deck):
    found = [EXPECT.match(line) for line in deck.read_text().split("\n")[:12]]
    found = [match for match in found if match]
    if not found:
        raise ValueError(f"{deck.name} states no '* expect:' line")
    if found[0][1]:
        return "fails"
    return {match[2].lower(): (float(match[3]), float(match[4])) for match in found}


def printed(text):
    """{name: last value} of the lines 'name = number' that ngspice printed."""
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
    """Every figure that some deck expects: a garbled deck must print none of them."""
    names = set()
    for deck in sorted(CASES.glob("*.sp")):
        wanted = expectations(deck)
        if wanted != "fails":
            names |= set(wanted)
    return names


def misses():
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
    if deck.name in misses():
        pytest.xfail(f"listed miss: {misses()[deck.name]}")
    wanted = expectations(deck)
    code, text = run(deck, tmp_path)
    values = printed(text)
    if wanted == "fails":
        shown = sorted(name for name in measured_names() if name in values)
        assert code != 0 or ERROR.search(text) or not shown, f"{deck.name} printed {shown} from a garbled input"
        return
    assert code == 0 and not ERROR.search(text), f"{deck.name}: ngspice failed:\n{text[-2000:]}"
    for name, (value, tolerance) in wanted.items():
        assert name in values, f"{deck.name} printed no {name}"
        assert abs(values[name] - value) <= tolerance, f"{deck.name}: {name} = {values[name]}, expected {value} +- {tolerance}"
