# ------------------------------------------------------------------
# test_larch.py  known answers of the model's equations
# ------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from model import bench, larch


def divider(c_unit=0.0, cf=0.0, cfb=0.0, gain=4):
    return {"gain": gain,
            "divider": {"r_unit": 187.5e3, "c_unit": c_unit, "cf": cf, "cfb": cfb,
                        "cin": 0.0, "ct": 0.0, "beta0": 4 / gain / 4}}


# ---- settling ----
def test_single_pole_settles_in_6p908_tau():
    tau = 1e-6
    assert larch.single_pole_settle(tau, 1e-3) == pytest.approx(6.908 * tau, rel=1e-4)
    t = np.linspace(0, 40 * tau, 400001)
    # both edges
    for sign in (1, -1):
        v = sign * (1 - np.exp(-t / tau))
        assert larch.settling_time(t, v, 0.0, band=1e-3) == pytest.approx(6.908 * tau, rel=1e-3)


def test_slew_ramp_takes_dv_over_sr():
    assert larch.slew_time(1.0, 0.76e6) == pytest.approx(1.3158e-6, rel=1e-4)
    assert larch.slew_time(-1.0, 0.76e6) == pytest.approx(1.3158e-6, rel=1e-4)
    # a ramp at SR to 1 V, then flat: settled to 1 mV at (1 V - 1 mV) / SR
    sr = 0.5e6
    t = np.linspace(0, 40e-6, 400001)
    v = np.minimum(sr * t, 1.0)
    assert larch.settling_time(t, v, 0.0, band=1e-3) == pytest.approx(0.999 / sr, rel=1e-4)


def test_slew_20_80_of_a_ramp_both_edges():
    sr = 0.5e6
    t = np.linspace(0, 40e-6, 400001)
    up = np.where(t < 10e-6, 0.0, np.minimum(sr * (t - 10e-6), 1.0))
    assert larch.slew_20_80(t, up, 10e-6) == pytest.approx(sr, rel=1e-3)
    assert larch.slew_20_80(t, 1 - up, 10e-6) == pytest.approx(sr, rel=1e-3)


def test_settling_time_refuses_an_unsettled_end():
    t = np.linspace(0, 40e-6, 40001)
    ring = 1 + 5e-3 * np.sin(2 * np.pi * 4e5 * t)
    with pytest.raises(ValueError, match="final window"):
        larch.settling_time(t, ring, 0.0, band=1e-3)
    with pytest.raises(ValueError, match="under 30 us"):
        larch.settling_time(t[:20001], ring[:20001], 0.0, band=1e-3)
    with pytest.raises(ValueError, match="drifts"):
        larch.settling_time(t, 1 + 1e3 * t, 0.0, band=1e-3)


# ---- gain ----
def test_loop_error_a1000_beta_quarter():
    assert 100 * larch.loop_error(1000, 0.25) == pytest.approx(0.398, abs=5e-4)
    assert larch.closed_loop_dc(1000, 0.25) == pytest.approx(4 / (1 + 1 / 250), rel=1e-12)


def test_gain_error_is_low_with_finite_gain():
    lv = {k: 1.0 for k in larch.LEVEL_KEYS}
    p = {"gain": 4, "levels": {"a": dict(lv, vout=0.2, t0=250.0, beta0=0.25),
                    "b": dict(lv, vout=1.4, t0=250.0, beta0=0.25)}}
    assert larch.gain_error_pct(p, 0.2) == pytest.approx(-0.398, abs=5e-4)
    # a ratio 0.1% high reads 0.1% low
    q = {"gain": 4, "levels": {"a": dict(lv, vout=0.2, t0=1e12, beta0=0.25025),
                               "b": dict(lv, vout=1.4, t0=1e12, beta0=0.25025)}}
    assert larch.gain_error_pct(q, 0.2) == pytest.approx(-0.0999, abs=5e-4)


def test_gain_error_at_gain_8_reads_the_level_at_8_vin():
    lv = {k: 1.0 for k in larch.LEVEL_KEYS}
    # loop gain 250 at out 0.2 V, 1000 at 1.4 V; beta_0 one eighth
    p = {"gain": 8, "levels": {"a": dict(lv, vout=0.2, t0=250.0, beta0=0.125),
                               "b": dict(lv, vout=1.4, t0=1000.0, beta0=0.125)}}
    assert larch.gain_ideal(p) == 8
    assert larch.gain_error_pct(p, 0.025) == pytest.approx(-100 / 251, rel=1e-9)
    assert larch.gain_error_pct(p, 0.175) == pytest.approx(-100 / 1001, rel=1e-9)
    # a ratio 0.1% high reads 0.1% low, against 8
    q = {"gain": 8, "levels": {"a": dict(lv, vout=0.2, t0=1e12, beta0=0.125125),
                               "b": dict(lv, vout=1.4, t0=1e12, beta0=0.125125)}}
    assert larch.gain_error_pct(q, 0.1) == pytest.approx(-0.0999, abs=5e-4)


def test_taps_of_each_gain():
    assert larch.taps({"gain": 4}) == (12, 4)
    assert larch.taps({"gain": 8}) == (14, 2)
    for bad in (None, 6, "8"):
        with pytest.raises(ValueError, match="neither 4 nor 8"):
            larch.taps({"gain": bad})


def test_divider_mismatch_eq_5_2():
    # sqrt(12 + 36)/16 = 0.433 of one unit's sigma
    assert larch.gain_sigma_pct(0.01) == pytest.approx(0.433, abs=1e-3)
    # gain 8: sqrt(14 + 2 x 49)/16 = 0.661
    assert larch.gain_sigma_pct(0.01, gain=8) == pytest.approx(0.661, abs=1e-3)


# ---- feedback factor ----
def test_beta_flat_at_dc():
    p = divider(c_unit=78e-15, cf=400e-15, cfb=170e-15)
    assert abs(larch.beta(p, [1.0])[0]) == pytest.approx(larch.beta_flat(p), rel=1e-6)
    assert larch.beta_flat(p) == 0.25
    q = divider(c_unit=78e-15, cf=400e-15, cfb=170e-15, gain=8)
    assert abs(larch.beta(q, [1.0])[0]) == pytest.approx(larch.beta_flat(q), rel=1e-6)
    assert larch.beta_flat(q) == 0.125


def test_beta_pole_zero_against_flat():
    r1, r2 = 12 * 187.5e3, 4 * 187.5e3
    cf, cfb = 53e-15, 430e-15
    p = divider(cf=cf, cfb=cfb)
    f = np.array([1e4, 3e5, 1e6, 3e6])
    s = 2j * np.pi * f
    want = (1 / r1 + s * cf) / (1 / r1 + 1 / r2 + s * (cf + cfb))
    assert np.allclose(larch.beta(p, f), want, rtol=1e-9)
    # lags the flat value below the zero
    assert np.angle(larch.beta(p, [3e5])[0], deg=True) < -10
    # R1 Cf = R2 Cfb: flat at every frequency (5.4)
    q = divider(cf=cfb / 3, cfb=cfb)
    assert np.allclose(larch.beta(q, f), 0.25, rtol=1e-9)


def test_beta_tap_14_with_cf_at_12():
    # no unit capacitance: out -12 R- n12 -2 R- n14 -2 R- vss; Cf out to n12, Cfb on n14
    r = 187.5e3
    cf, cfb = 400e-15, 170e-15
    p = divider(cf=cf, cfb=cfb, gain=8)
    f = np.array([1e3, 1e5, 3e5, 1e6, 3e6])
    s = 2j * np.pi * f
    ga, gb, gc = 1 / (12 * r), 1 / (2 * r), 1 / (2 * r)
    yb = gb + gc + s * cfb
    va = (ga + s * cf) / (ga + s * cf + gb - gb * gb / yb)
    assert np.allclose(larch.beta(p, f), gb * va / yb, rtol=1e-9)
    # the ladder's nodes: fifteen, tap at index 13, Cf at 11
    assert larch.ladder_nodes(p) == (15, 13, 11)
    assert larch.ladder_nodes(divider()) == (15, 11, 11)


def test_divider_fit_finds_the_gain_8_ladder():
    # beta(s) of a known gain-8 ladder; the bench's fit returns its C_u, Cf and Cfb
    want = {"c_unit": 60e-15, "cf": 310e-15, "cfb": 260e-15}  # away from the fit's start
    p = divider(gain=8, **want)
    f = np.logspace(0, 7, 141)
    lv = {"vout": 0.8, "idiv": 0.8 / (16 * 187.5e3)}
    got = bench.divider_params(8, lv, f, larch.beta(p, f))
    assert got["r_unit"] == pytest.approx(187.5e3, rel=1e-9)
    assert got["beta0"] == pytest.approx(0.125, rel=1e-6)
    for key, value in want.items():
        assert got[key] == pytest.approx(value, rel=1e-3)
    assert got["fit_err"] < 1e-6


def test_closed_loop_dc_at_gain_8():
    # macromodel at 1 Hz: A / (1 + A beta), A = gm1 gm6 / (G_1 (G_o + 1/(16 R_u))), beta 1/8
    r_u = 187.5e3
    lv = {"vout": 0.8, "vx": 0.6, "itail": 2.25e-6, "i7": 7.65e-6, "idiv": 0.8 / (16 * r_u),
          "gm1": 20e-6, "tau_m": 70e-9, "ct": 0.6e-12, "g1": 1e-7, "c1": 0.65e-12, "cc": 1.1e-12,
          "rz": 14e3, "gm6": 1.5e-4, "go": 1e-6, "co": 0.3e-12, "t0": 0.0, "beta0": 0.125}
    p = {"gain": 8, "cl": 5e-12, "levels": {"a": dict(lv, vout=0.2), "b": dict(lv, vout=1.4)},
         "divider": {"r_unit": r_u, "c_unit": 78e-15, "cf": 400e-15, "cfb": 166e-15, "cin": 150e-15,
                     "beta0": 0.125}}
    a = lv["gm1"] * lv["gm6"] / (lv["g1"] * (lv["go"] + 1 / (16 * r_u)))
    h = larch.closed_loop(p, [1.0], 0.8)[0]
    assert abs(h) == pytest.approx(a / (1 + a / 8), rel=1e-5)
    assert abs(np.angle(h, deg=True)) < 0.01


# ---- gain from signoff's environment ----
def test_gain_setting_from_the_environment():
    assert bench.gain_setting({}) == 0
    assert bench.gain_setting({"SIGNOFF_G8": "1.0"}) == 1
    assert bench.gain_setting({"SIGNOFF_G8": "1"}) == 1
    assert bench.gain_setting({"SIGNOFF_G8": "0"}) == 0
    assert bench.gain_setting({"SIGNOFF_G8": "0.0"}) == 0


@pytest.mark.parametrize("raw", ["", "high", "1,0", "nan"])
def test_gain_setting_refuses_a_garbled_value(raw):
    with pytest.raises(ValueError, match="not a number|neither 0"):
        bench.gain_setting({"SIGNOFF_G8": raw})


@pytest.mark.parametrize("raw", ["0.5", "2", "-1", "inf"])
def test_gain_setting_refuses_a_level_between_or_beyond(raw):
    with pytest.raises(ValueError, match="neither 0 \\(gain 4\\) nor 1 \\(gain 8\\)"):
        bench.gain_setting({"SIGNOFF_G8": raw})


def test_bench_fails_on_a_garbled_gain_before_any_run(tmp_path, monkeypatch, capsys):
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "h.spice")),
                       ("SIGNOFF_NETLIST", str(tmp_path / "n.spice")), ("SIGNOFF_G8", "yes")):
        monkeypatch.setenv(key, value)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "SIGNOFF_G8 = 'yes' is not a number" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# ---- gain over the span, section 12 ----
def span(levels, gain=4):
    return {"gain": gain, "span": {"vdd": 1.8, "levels": [{"vout": u, "t0": t, "beta0": b} for u, t, b in levels]}}


def test_span_error_with_a_flat_loop_gain():
    # A = T_0 / beta_0 = 1000 everywhere: slope 1 / (beta_0 + 1/A), at both gains
    assert larch.span_gain_error_pct(span([(0.025, 250.0, 0.25), (1.775, 250.0, 0.25)]), 0.05, 1.75) == \
        pytest.approx(100 * (1 / (4 * 0.251) - 1), rel=1e-9)
    assert larch.span_gain_error_pct(span([(0.025, 125.0, 0.125), (1.775, 125.0, 0.125)], gain=8), 0.05, 1.75) == \
        pytest.approx(100 * (1 / (8 * 0.126) - 1), rel=1e-9)


def test_span_error_integrates_1_over_a_in_its_logarithm():
    # 1/A from 1e-2 at 50 mV to 1e-4 at 1.75 V, log-linear: int = 1.7 (1e-4 - 1e-2) / ln(1e-2)
    inv = 1.7 * (1e-4 - 1e-2) / math.log(1e-2)
    want = 100 * (1.7 / (0.25 * 1.7 + inv) / 4 - 1)
    assert want == pytest.approx(-0.8526, abs=1e-4)
    lv = [(0.05, 25.0, 0.25), (1.75, 2500.0, 0.25)]
    assert larch.span_gain_error_pct(span(lv), 0.05, 1.75) == pytest.approx(want, rel=1e-5)
    # the levels in either order; 1/A interpolated linearly would read -1.98%
    assert larch.span_gain_error_pct(span(lv[::-1]), 0.05, 1.75) == pytest.approx(want, rel=1e-5)


def test_span_error_weights_a_low_end():
    # loop gain 40 dB lower below 0.2 V than above: the fit reads the low end's share
    lo = [(0.025, 2.5, 0.25), (0.2, 2.5, 0.25), (0.2001, 250.0, 0.25), (1.775, 250.0, 0.25)]
    got = larch.span_gain_error_pct(span(lo), 0.05, 1.75)
    inv = 0.15 * 0.1 + 0.0001 * 1e-2 * 0.5 + (1.75 - 0.2001) * 1e-3
    assert got == pytest.approx(100 * (1.7 / (0.25 * 1.7 + inv) / 4 - 1), abs=2e-3)
    assert got < larch.span_gain_error_pct(span(lo), 0.2001, 1.75)


def test_span_error_refuses_missing_or_garbled_levels():
    with pytest.raises(ValueError, match="no span levels"):
        larch.span_gain_error_pct({"gain": 4}, 0.05, 1.75)
    with pytest.raises(ValueError, match="outside the levels"):
        larch.span_gain_error_pct(span([(0.1, 250.0, 0.25), (1.7, 250.0, 0.25)]), 0.05, 1.75)
    with pytest.raises(ValueError, match="positive number 't0'"):
        larch.span_gain_error_pct(span([(0.025, -1.0, 0.25), (1.775, 250.0, 0.25)]), 0.05, 1.75)
    with pytest.raises(ValueError, match="two span levels at one output"):
        larch.span_gain_error_pct(span([(0.025, 250.0, 0.25), (0.025, 250.0, 0.25), (1.775, 250.0, 0.25)]), 0.05, 1.75)
    broken = span([(0.025, 250.0, 0.25), (1.775, 250.0, 0.25)])
    del broken["span"]["levels"][0]["beta0"]
    with pytest.raises(ValueError, match="positive number 'beta0'"):
        larch.span_gain_error_pct(broken, 0.05, 1.75)


def test_span_ends_as_reached():
    p = span([(0.026, 25.0, 0.25), (0.051, 25.0, 0.25), (0.8, 2500.0, 0.25), (1.749, 25.0, 0.25), (1.773, 25.0, 0.25)])
    assert larch.span_ends(p, 0) == (0.026, 1.773)
    assert larch.span_ends(p, 1) == (0.051, 1.749)
    with pytest.raises(ValueError, match="no span level 2"):
        larch.span_ends(p, 2)


def test_span_params_from_the_decks_prints():
    vals = {}
    for k in range(1, bench.SPAN_LEVELS + 1):
        vals.update({f"span_out{k}_v": 0.2 * k, f"span_t0{k}_db": 60.0, f"span_beta{k}": 0.25})
    vals["vddc"] = 1.8
    got = bench.span_params(vals, {"span_gain_error_pct": 0.1, "span_gain_error_25mv_pct": 0.3})
    assert got["levels"][0] == {"vout": 0.2, "t0": pytest.approx(1000.0), "beta0": 0.25}
    assert got["tran"] == {"span_gain_error_pct": 0.1, "span_gain_error_25mv_pct": 0.3}
    # a refused transistor fit stays null
    assert bench.span_params(vals, {})["tran"]["span_gain_error_pct"] is None


def test_span_params_fail_on_a_missing_level(capsys):
    vals = {f"span_out{k}_v": 0.2 * k for k in range(1, bench.SPAN_LEVELS + 1)}
    with pytest.raises(SystemExit):
        bench.span_params(vals, {})
    assert "span.sp printed no span_t01_db" in capsys.readouterr().err


# ---- noise ----
def test_noise_powers_add():
    assert larch.add_noise(3.0, 4.0) == pytest.approx(5.0)
    assert larch.add_noise(1.0, 1.0, 1.0, 1.0) == pytest.approx(2.0)
    # (8.1): 562.5 kOhm at 27 C
    e = larch.divider_noise(27.0, 12 * 187.5e3, 4 * 187.5e3)
    assert e == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 562.5e3), rel=1e-9)
    assert 1e9 * e == pytest.approx(96.56, abs=0.01)


def test_divider_noise_at_each_gain():
    # pair and mirror silent: the divider alone, R1 || R2 = 3 or 1.75 units
    quiet = {"white": 0.0, "flicker_1hz": 0.0, "af": 1.0}
    lv = {k: 1.0 for k in larch.LEVEL_KEYS}
    for gain, units in ((4, 12 * 4 / 16), (8, 14 * 2 / 16)):
        p = {"gain": gain, "temp": 27.0, "noise": {"pair": quiet, "mirror": quiet},
             "divider": {"r_unit": 187.5e3}, "levels": {"a": dict(lv, vout=0.2), "b": dict(lv, vout=1.4)}}
        want = 1e9 * math.sqrt(4 * 1.380649e-23 * 300.15 * units * 187.5e3)
        assert float(larch.noise_density_nv(p, 1e4)) == pytest.approx(want, rel=1e-9)


def test_device_noise_white_and_flicker():
    unit = {"white": 3.0, "flicker_1hz": 4.0, "af": 1.0}
    assert larch.device_noise(unit, 1.0) == pytest.approx(5.0)
    assert larch.device_noise(unit, 1e9) == pytest.approx(3.0, rel=1e-6)


# ---- slew limits ----
def test_slew_limits_in_both_orders():
    # Miller limit the lesser
    assert larch.slew_rate(2.5e-6, 3.3e-12, 5.5e-6, 5e-12) == pytest.approx(2.5e-6 / 3.3e-12)
    # output stage the lesser
    assert larch.slew_rate(2.5e-6, 3.3e-12, 2.0e-6, 5e-12) == pytest.approx(2.0e-6 / 5e-12)


def test_rising_and_falling_limits():
    lv = {"itail": 2.5e-6, "cc": 3.3e-12, "i7": 8.5e-6, "idiv": 0.47e-6}
    # rising: M7 less the divider and the tail into C_L: (8.5 - 0.47 - 2.5)/5 = 1.106 V/us
    assert larch.slew_rising(lv, 5e-12) == pytest.approx(2.5e-6 / 3.3e-12)
    assert larch.slew_rising(dict(lv, i7=5.0e-6), 5e-12) == pytest.approx((5.0 - 0.47 - 2.5) * 1e-6 / 5e-12)
    # falling: M6 at i6_max less M7 and the tail, plus the divider
    assert larch.slew_falling(lv, 5e-12, 30e-6) == pytest.approx(2.5e-6 / 3.3e-12)
    assert larch.slew_falling(lv, 5e-12, 12e-6) == pytest.approx((12 - 8.5 - 2.5 + 0.47) * 1e-6 / 5e-12)


# ---- parameter file ----
def test_missing_parameter_file(tmp_path):
    with pytest.raises(ValueError, match="no file"):
        larch.load_params(tmp_path / "model_params.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"cl": 5e-12, "levels": ')
    with pytest.raises(ValueError, match="not JSON"):
        larch.load_params(path)


def test_parameter_file_without_a_key(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"cl": 5e-12, "temp": 27, "gain": 4}))
    with pytest.raises(ValueError, match="has no 'levels'"):
        larch.load_params(path)


def test_parameter_file_without_a_gain_or_with_another(tmp_path):
    lv = {k: 1.0 for k in larch.LEVEL_KEYS}
    p = {"cl": 5e-12, "temp": 27, "noise": {}, "laws": {},
         "divider": {k: 1.0 for k in larch.DIVIDER_KEYS}, "levels": {"a": lv, "b": lv}}
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(ValueError, match="has no 'gain'"):
        larch.load_params(path)
    path.write_text(json.dumps(dict(p, gain=6)))
    with pytest.raises(ValueError, match="gain 6 is neither 4 nor 8"):
        larch.load_params(path)


def test_parameter_file_with_a_bad_number(tmp_path):
    lv = {k: 1.0 for k in larch.LEVEL_KEYS}
    p = {"cl": 5e-12, "temp": 27, "gain": 4, "noise": {}, "laws": {},
         "divider": {k: 1.0 for k in larch.DIVIDER_KEYS},
         "levels": {"a": dict(lv, gm1="nan"), "b": lv}}
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(ValueError, match="no number 'gm1'"):
        larch.load_params(path)
