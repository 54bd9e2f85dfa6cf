# ------------------------------------------------------------------
# test_larch.py  known answers of the model's equations
# ------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from model import larch


def divider(c_unit=0.0, cf=0.0, cfb=0.0):
    return {"divider": {"r_unit": 187.5e3, "c_unit": c_unit, "cf": cf, "cfb": cfb,
                        "cin": 0.0, "ct": 0.0, "beta0": 0.25}}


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
    p = {"levels": {"a": dict(lv, vout=0.2, t0=250.0, beta0=0.25),
                    "b": dict(lv, vout=1.4, t0=250.0, beta0=0.25)}}
    assert larch.gain_error_pct(p, 0.2) == pytest.approx(-0.398, abs=5e-4)
    # a ratio 0.1% high reads 0.1% low
    q = {"levels": {"a": dict(lv, vout=0.2, t0=1e12, beta0=0.25025),
                    "b": dict(lv, vout=1.4, t0=1e12, beta0=0.25025)}}
    assert larch.gain_error_pct(q, 0.2) == pytest.approx(-0.0999, abs=5e-4)


def test_divider_mismatch_eq_5_2():
    # sqrt(12 + 36)/16 = 0.433 of one unit's sigma
    assert larch.gain_sigma_pct(0.01) == pytest.approx(0.433, abs=1e-3)


# ---- feedback factor ----
def test_beta_flat_at_dc():
    p = divider(c_unit=18e-15, cf=53e-15, cfb=170e-15)
    assert abs(larch.beta(p, [1.0])[0]) == pytest.approx(larch.beta_flat(p), rel=1e-6)
    assert larch.beta_flat(p) == 0.25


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


# ---- noise ----
def test_noise_powers_add():
    assert larch.add_noise(3.0, 4.0) == pytest.approx(5.0)
    assert larch.add_noise(1.0, 1.0, 1.0, 1.0) == pytest.approx(2.0)
    # (8.1): 562.5 kOhm at 27 C
    e = larch.divider_noise(27.0, 12 * 187.5e3, 4 * 187.5e3)
    assert e == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 562.5e3), rel=1e-9)
    assert 1e9 * e == pytest.approx(96.56, abs=0.01)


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
    path.write_text(json.dumps({"cl": 5e-12, "temp": 27}))
    with pytest.raises(ValueError, match="has no 'levels'"):
        larch.load_params(path)


def test_parameter_file_with_a_bad_number(tmp_path):
    lv = {k: 1.0 for k in larch.LEVEL_KEYS}
    p = {"cl": 5e-12, "temp": 27, "noise": {}, "laws": {},
         "divider": {k: 1.0 for k in larch.DIVIDER_KEYS},
         "levels": {"a": dict(lv, gm1="nan"), "b": lv}}
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(ValueError, match="no number 'gm1'"):
        larch.load_params(path)
