# ------------------------------------------------------------------
# test_runner_helpers.py  parsing of expect lines and figures
# ------------------------------------------------------------------
import pytest

from test_cases import EXPECT, expectations, printed


def test_expect_line_parses_value_and_tolerance(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("title\n* expect: settle_us = 6.91 +- 0.05\n* expect: drift_mv = -0.2 +- 1e-3\n")
    assert expectations(deck) == {"settle_us": (6.91, 0.05), "drift_mv": (-0.2, 1e-3)}


def test_expect_fails(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("title\n* expect: fails\n")
    assert expectations(deck) == "fails"


def test_deck_without_expectation_is_refused(tmp_path):
    deck = tmp_path / "c.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(ValueError):
        expectations(deck)


def test_garbled_expect_line_does_not_parse():
    assert EXPECT.match("* expect: settle_us = six +- 0.05") is None


def test_printed_takes_numbers_only():
    text = "settle_us = 6.912000e+00\nphase_margin_deg = failed\nx = 1.0 at= 3\n"
    assert printed(text) == {"settle_us": 6.912}
