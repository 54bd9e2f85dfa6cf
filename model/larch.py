# ------------------------------------------------------------------
# larch.py  gain error, offset, noise and settling of larch
# ------------------------------------------------------------------
"""One function a quantity, in the symbols of the design notes.

Parameters come from model_params.json, written at each corner by the
command bench 'model' (model/bench.py) from block simulations.
Equation numbers are those of the design notes (doc/design.md).
"""
import json
import math
import warnings
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline
from scipy.optimize import fsolve

K_B = 1.380649e-23
N_UNITS = 16                  # divider units, out to vss (section 5)
CF_NODE = 12                  # Cf from out to the 12th node (fb4) at both gains
TAPS = {4: 12, 8: 14}         # gain: the active tap's node, R1 = tap units, R2 = 16 - tap

# ---- matching, section 6 and 5 (kit model cards, hand) ----
AVT_P = 5.86e-3 * 1e-6        # pfet_01v8, V m
AVT_N = 3.36e-3 * 1e-6        # nfet_01v8, V m
WL_PAIR = 80e-12              # M1, M2: 80/1
WL_MIRROR = 12.7e-6 * 9.9e-6  # M3, M4: 12.7/9.9
GM3_GM1 = 1.01                # operating point: tt, out 0.8 V, gain-8 schematic
R_MATCH = 4.64e-2 * 1e-6      # res_xhigh_po, fraction m
WL_RUNIT = 2.85e-12 * 261.86  # one divider unit, m^2

SPAN_KEYS = ("vout", "t0", "beta0")  # benches/model/span.sp: loop gain near the rails
LEVEL_KEYS = ("vout", "vx", "itail", "i7", "idiv", "gm1", "tau_m", "ct", "g1", "c1",
              "cc", "rz", "gm6", "go", "co", "t0", "beta0")
DIVIDER_KEYS = ("r_unit", "c_unit", "cf", "cfb", "cin", "beta0")


# ---- parameters ----
def load_params(path):
    """The bench's parameter file; ValueError says what is wrong."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"model parameters: no file {path}; run the bench 'model' first")
    try:
        p = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ValueError(f"model parameters: {path} is not JSON ({err})") from None
    for key in ("cl", "temp", "gain", "levels", "divider", "noise", "laws"):
        if key not in p:
            raise ValueError(f"model parameters: {path} has no '{key}'")
    if p["gain"] not in TAPS:
        raise ValueError(f"model parameters: {path}: gain {p['gain']!r} is neither 4 nor 8")
    if len(p["levels"]) < 2:
        raise ValueError(f"model parameters: {path} holds under two output levels")
    for tag, lv in p["levels"].items():
        for key in LEVEL_KEYS:
            if not isinstance(lv.get(key), (int, float)) or not math.isfinite(lv[key]):
                raise ValueError(f"model parameters: {path}: level {tag} has no number '{key}'")
    for key in DIVIDER_KEYS:
        if not isinstance(p["divider"].get(key), (int, float)):
            raise ValueError(f"model parameters: {path}: divider has no number '{key}'")
    for law, keys in (("pfet", ("vsg", "ln_i")), ("m6", ("vgs", "ln_i"))):
        tab = p["laws"].get(law, {})
        cols = [np.asarray(tab.get(k, []), dtype=float) for k in keys]
        if len(cols[0]) < 10 or len(cols[0]) != len(cols[1]) or np.any(np.diff(cols[0]) <= 0):
            raise ValueError(f"model parameters: {path}: the law '{law}' is not a rising table")
    return p


# ---- gain setting, section 5 ----
def taps(p):
    """R1 and R2 in units at the parameters' gain (4: 12 and 4, 8: 14 and 2)."""
    gain = p.get("gain")
    if gain not in TAPS:
        raise ValueError(f"model: gain {gain!r} is neither 4 nor 8")
    return TAPS[gain], N_UNITS - TAPS[gain]


def gain_ideal(p):
    """1 + R1/R2: 4 or 8."""
    n_top, n_bot = taps(p)
    return 1 + n_top / n_bot


def level(p, vout):
    """Small-signal parameters at an output level, linear between the run levels."""
    tags = sorted(p["levels"], key=lambda t: p["levels"][t]["vout"])
    outs = np.array([p["levels"][t]["vout"] for t in tags])
    return {k: float(np.interp(vout, outs, [p["levels"][t][k] for t in tags]))
            for k in LEVEL_KEYS}


# ---- gain, section 5 ----
def closed_loop_dc(a0, beta0):
    """A / (1 + A beta) at DC."""
    return a0 / (1 + a0 * beta0)


def loop_error(a0, beta0):
    """Gain error from finite gain, 1/(1 + A beta) ~ 1/(A beta), fraction."""
    return 1 / (1 + a0 * beta0)


def gain_sigma_pct(sigma_unit=R_MATCH / math.sqrt(WL_RUNIT), gain=4):
    """(9.2): sigma(G)/G = sqrt(R1 + R2 (R1/R2)^2)/16 sigma(unit), R1, R2 in units, %:
    sqrt(12 + 4 x 9)/16 = 0.433 at gain 4, sqrt(14 + 2 x 49)/16 = 0.661 at gain 8."""
    n_top, n_bot = taps({"gain": gain})
    return 100 * math.sqrt(n_top + n_bot * (n_top / n_bot) ** 2) / N_UNITS * sigma_unit


def gain_error_pct(p, vin):
    """Closed-loop gain against 4 or 8, %: the divider's ratio beta_0 and A(out) at
    out ~ G vin, both at that output level (the ratio moves with it by the kit's voltage
    coefficients)."""
    g = gain_ideal(p)
    lv = level(p, g * vin)
    a0 = lv["t0"] / lv["beta0"]
    return 100 * (closed_loop_dc(a0, lv["beta0"]) / g - 1)


# ---- gain over the rail-to-rail span, section 12 ----
def span_levels(p):
    """The span run's levels, by output: out, T_0 and beta_0; ValueError if absent or garbled."""
    span = p.get("span")
    if not isinstance(span, dict) or not isinstance(span.get("levels"), list) or len(span["levels"]) < 2:
        raise ValueError("model: no span levels in the parameters; run the bench 'model' with span.sp")
    for lv in span["levels"]:
        for key in SPAN_KEYS:
            if not isinstance(lv.get(key), (int, float)) or not math.isfinite(lv[key]) or lv[key] <= 0:
                raise ValueError(f"model: a span level has no positive number '{key}'")
    lvs = sorted(span["levels"], key=lambda lv: lv["vout"])
    outs = np.array([lv["vout"] for lv in lvs])
    if np.any(np.diff(outs) <= 0):
        raise ValueError("model: two span levels at one output")
    return outs, np.array([lv["t0"] for lv in lvs]), np.array([lv["beta0"] for lv in lvs])


def span_ends(p, inner):
    """The outputs the run reached at its levels 'inner' from each end: 0 for the 25 mV ends,
    1 for the 50 mV ends of benches/model/span.sp."""
    outs = span_levels(p)[0]
    if not 0 <= inner < len(outs) // 2:
        raise ValueError(f"model: no span level {inner} from each end among {len(outs)}")
    return float(outs[inner]), float(outs[-1 - inner])


def span_gain_error_pct(p, lo, hi, points=4001):
    """(12.5): endpoint fit from out = lo to hi, %, signed. The input that holds out at u is
    vin(u) = int beta_0 du + int du / A(u) + V_os, A = T_0 / beta_0, so the slope is
    (hi - lo) / int_lo^hi (beta_0 + 1/A) du; 1/A between the run's levels is interpolated
    in its logarithm (A climbs steeply from each rail), beta_0 linearly."""
    outs, t0, beta0 = span_levels(p)
    if not outs[0] <= lo < hi <= outs[-1]:
        raise ValueError(f"model: the span {lo:.3f} to {hi:.3f} V lies outside the levels "
                         f"{outs[0]:.3f} to {outs[-1]:.3f} V")
    u = np.linspace(lo, hi, points)
    inv_a = np.exp(np.interp(u, outs, np.log(beta0 / t0)))
    b = np.interp(u, outs, beta0)
    y = b + inv_a
    dvin = float(np.sum((y[1:] + y[:-1]) * np.diff(u)) / 2)
    return 100 * ((hi - lo) / dvin / gain_ideal(p) - 1)


# ---- offset, section 6 ----
def offset_sigma_mv(p=None):
    """(6.1): sigma(V_os)^2 = sigma(dVT1)^2 + (gm3/gm1)^2 sigma(dVT3)^2."""
    s1 = AVT_P / math.sqrt(WL_PAIR)
    s3 = AVT_N / math.sqrt(WL_MIRROR)
    return 1e3 * math.hypot(s1, GM3_GM1 * s3)


# ---- noise, section 8 ----
def add_noise(*densities):
    """Uncorrelated densities add in power."""
    return math.sqrt(sum(d * d for d in densities))


def divider_noise(temp_c, r1, r2):
    """(8.1): e_n,div^2 = 4 k T (R1 || R2), V/rtHz."""
    return math.sqrt(4 * K_B * (temp_c + 273.15) * r1 * r2 / (r1 + r2))


def device_noise(unit, f_hz):
    """Drain current noise of one device, A/rtHz: white plus 1/f^af."""
    f = np.asarray(f_hz, dtype=float)
    return np.sqrt(unit["white"] ** 2 + unit["flicker_1hz"] ** 2 / f ** unit["af"])


def noise_density_nv(p, f_hz, vout=0.8):
    """Input-referred density, nV/rtHz: pair (M1, M2), mirror (M3, M4), divider."""
    gm1 = level(p, vout)["gm1"]
    n = p["noise"]
    pair = np.sqrt(2) * device_noise(n["pair"], f_hz) / gm1
    mirror = np.sqrt(2) * device_noise(n["mirror"], f_hz) / gm1
    r_u = p["divider"]["r_unit"]
    n_top, n_bot = taps(p)
    div = divider_noise(p["temp"], n_top * r_u, n_bot * r_u)
    return 1e9 * np.sqrt(pair ** 2 + mirror ** 2 + div ** 2)


# ---- slew, section 3 ----
def slew_rate(i_tail, cc, i_out, cl):
    """(3.3): the lesser of the Miller limit and the output stage's."""
    return min(i_tail / cc, i_out / cl)


def slew_rising(lv, cl):
    """Rising: M7 less the divider and the tail's Cc current into C_L."""
    return slew_rate(lv["itail"], lv["cc"], lv["i7"] - lv["idiv"] - lv["itail"], cl)


def slew_falling(lv, cl, i6_max):
    """Falling: M6 at i6_max less M7 and the tail's Cc current, plus the divider."""
    return slew_rate(lv["itail"], lv["cc"], i6_max - lv["i7"] - lv["itail"] + lv["idiv"], cl)


def slew_time(dv, sr):
    """A slew-limited ramp of dv at sr."""
    return abs(dv) / sr


# ---- settling of one pole ----
def single_pole_settle(tau, band):
    """e^(-t/tau) = band: 6.908 tau to 0.1%."""
    return tau * math.log(1 / band)


# ---- feedback factor, section 5 ----
def ladder_nodes(p):
    """Divider nodes below out, n1..n15 (indices 0..14): their number, the active tap's
    index (the 12th node at gain 4, the 14th at gain 8) and Cf's (the 12th)."""
    n_top, _ = taps(p)
    return N_UNITS - 1, n_top - 1, CF_NODE - 1


def beta(p, f_hz):
    """beta(s) = V(fb)/V(out) of the 16 units, each with C_u/2 at each end, Cf from out
    to the 12th node and Cfb on the active tap (the pair's gate, the switch and the wire)."""
    d = p["divider"]
    nn, kfb, kcf = ladder_nodes(p)
    g = 1 / d["r_unit"]
    out = []
    for f in np.atleast_1d(f_hz):
        s = 2j * np.pi * f
        y = np.zeros((nn, nn), complex)
        b = np.zeros(nn, complex)
        for k in range(nn):
            y[k, k] = 2 * g + s * d["c_unit"]
            if k > 0:
                y[k, k - 1] = -g
            if k < nn - 1:
                y[k, k + 1] = -g
        b[0] = g
        y[kcf, kcf] += s * d["cf"]
        b[kcf] += s * d["cf"]
        y[kfb, kfb] += s * d["cfb"]
        out.append(np.linalg.solve(y, b)[kfb])
    return np.array(out)


def beta_flat(p):
    """The flat feedback factor, R2 / (R1 + R2)."""
    _, n_bot = taps(p)
    return n_bot / N_UNITS


# ---- two-stage macromodel ----
# nodes: 0 x (M6 gate), 1 cz (Mz to Cc), 2 out, 3.. divider n1..n15, then t (the tail)
# one more state: m, the mirror's diode node
def _network(p, lv):
    """Capacitance and conductance matrices of the linear part; fb is the active tap."""
    d = p["divider"]
    nn, kfb, kcf = ladder_nodes(p)
    n = 4 + nn
    fb, t = 3 + kfb, 3 + nn
    c = np.zeros((n, n))
    g = np.zeros((n, n))

    def cap(a, b, v):
        c[a, a] += v
        if b is not None:
            c[b, b] += v
            c[a, b] -= v
            c[b, a] -= v

    def res(a, b, v):
        g[a, a] += 1 / v
        if b is not None:
            g[b, b] += 1 / v
            g[a, b] -= 1 / v
            g[b, a] -= 1 / v

    cap(0, None, lv["c1"])
    g[0, 0] += lv["g1"]
    res(0, 1, lv["rz"])
    cap(1, 2, lv["cc"])
    cap(2, None, p["cl"] + lv["co"])
    g[2, 2] += lv["go"]
    chain = [2] + [3 + k for k in range(nn)] + [None]
    for a, b in zip(chain[:-1], chain[1:]):
        res(a, b, d["r_unit"])
        cap(a, None, d["c_unit"] / 2)
        if b is not None:
            cap(b, None, d["c_unit"] / 2)
    # Cf from out to the 12th node; fb: Cfb less what the pair's gates give through t
    cap(3 + kcf, 2, d["cf"])
    cap(fb, None, d["cfb"] - d["cin"])
    # t: C_gs of M2 to fb, C_gs of M1 to inp (driven: to ground here), C_t
    cgs = 2 * d["cin"]
    cap(t, fb, cgs)
    cap(t, None, cgs + lv["ct"])
    return c, g, fb, t


def mirror(lv):
    """M3/M4 at I_tail/2: g_m3 = (g_m3/g_m1) g_m1 and C_m = g_m3 tau_m, the diode node's pole."""
    i3 = lv["itail"] / 2
    gm3 = GM3_GM1 * lv["gm1"]
    return i3, gm3, gm3 * lv["tau_m"]


def first_stage(gm1, cgs, ct, tau_m, f_hz):
    """Current into x per volt of v(fb) - v(inp), inp held: M1 into x, M2 through the
    mirror out of x, the tail node t between them."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    gm3 = GM3_GM1 * gm1
    vt = (gm1 + s * cgs) / (2 * gm1 + s * (2 * cgs + ct))
    return gm1 * vt - gm3 * gm1 * (vt - 1) / (gm3 + s * gm3 * tau_m)


def closed_loop(p, f_hz, vout=0.8):
    """V(out)/V(inp): the macromodel's A/(1 + A beta) with beta(s) of the divider."""
    lv = level(p, vout)
    c, g, fb, t = _network(p, lv)
    n = c.shape[0]
    _, gm3, cm = mirror(lv)
    gmd = lv["gm1"]
    cgs = 2 * p["divider"]["cin"]
    res = []
    for f in np.atleast_1d(f_hz):
        s = 2j * np.pi * f
        # unknowns: the nodes and m; inp = 1
        y = np.zeros((n + 1, n + 1), complex)
        b = np.zeros(n + 1, complex)
        y[:n, :n] = g + s * c
        # M6: gm6 v(x) out of out
        y[2, 0] += lv["gm6"]
        # M1: gm (v(t) - v(inp)) into x; M4: gm3 v(m) out of x
        y[0, t] -= gmd
        b[0] -= gmd
        y[0, n] += gm3
        # t: M1 and M2 out of it; C_gs of M1 from inp
        y[t, t] += 2 * gmd
        y[t, fb] -= gmd
        b[t] += gmd + s * cgs
        # m: (gm3 + s C_m) v(m) = gm (v(t) - v(fb))
        y[n, n] = gm3 + s * cm
        y[n, t] = -gmd
        y[n, fb] = gmd
        res.append(np.linalg.solve(y, b)[2])
    return np.array(res)


def bandwidth_khz(p, vout=0.8):
    """-3 dB of closed_loop against its value at 1 Hz."""
    f = np.logspace(0, 8, 1601)
    h = np.abs(closed_loop(p, f, vout))
    db = 20 * np.log10(h / h[0])
    k = np.nonzero(db < -3)[0]
    if len(k) == 0 or k[0] == 0:
        raise ValueError("model: no -3 dB point between 1 Hz and 100 MHz")
    k = k[0]
    x = np.log10(f[k - 1]) + (-3 - db[k - 1]) / (db[k] - db[k - 1]) * (np.log10(f[k]) - np.log10(f[k - 1]))
    return 10 ** x / 1e3


def settle_response(p, v0, v1, t_s, edge_s=100e-9, states=False):
    """out(t) for a step of out from v0 to v1 (inp ramps v0/G to v1/G at t = 0 in
    edge_s): M1 and M2 on the tail node t by the kit pfet's law, the mirror's diode
    node m with its exponential law, the Miller integrator, M6 by the kit nfet's law,
    C_L and the divider. Parameters at v1; states are deviations from its operating
    point."""
    lv = level(p, v1)
    c, g, fb, tn = _network(p, lv)
    n = c.shape[0]
    cinv = np.linalg.inv(c)
    vin0, vin1 = v0 / gain_ideal(p), v1 / gain_ideal(p)
    i6 = lv["i7"] - lv["idiv"]
    ih, gm1, gm6 = lv["itail"] / 2, lv["gm1"], lv["gm6"]
    i3, gm3, cm = mirror(lv)
    u3 = i3 / gm3
    cgs = 2 * p["divider"]["cin"]

    # M1, M2: ln I against V_SG, at I_tail/2 with slope gm1
    pv = np.asarray(p["laws"]["pfet"]["vsg"])
    pl = CubicSpline(pv, p["laws"]["pfet"]["ln_i"])
    roots = [r for r in pl.solve(math.log(ih)) if pv[0] <= r <= pv[-1]]
    if not roots:
        raise ValueError("model: the pfet law never reaches I_tail/2")
    vsg0 = float(roots[0])
    kd = gm1 / ih / float(pl(vsg0, 1))
    # M6: ln I against V_GS about V(x), slope gm6 / I_6
    mv = p["laws"]["m6"]["vgs"]
    ml = CubicSpline(mv, p["laws"]["m6"]["ln_i"])
    kx = gm6 / i6 / float(ml(lv["vx"], 1))
    ml0 = float(ml(lv["vx"]))

    def law(cur, spline, v_op, k, dv, lo, hi):
        """cur exp(L(v_op + k dv) - L(v_op)) - cur, and its slope in dv."""
        v = float(np.clip(v_op + k * dv, lo, hi))
        e = math.exp(float(spline(v)) - float(spline(v_op)))
        return cur * (e - 1), cur * e * k * float(spline(v, 1))

    def vin(t):
        return vin1 + (vin0 - vin1) * np.clip(1 - t / edge_s, 0, 1)

    def dvin(t):
        return (vin1 - vin0) / edge_s if 0 <= t < edge_s else 0.0

    def devices(v, t):
        d1 = law(ih, pl, vsg0, kd, v[tn] - (vin(t) - vin1), pv[0], pv[-1])
        d2 = law(ih, pl, vsg0, kd, v[tn] - v[fb], pv[0], pv[-1])
        d6 = law(i6, ml, lv["vx"], kx, v[0], mv[0], mv[-1])
        e3 = math.exp(min(v[n] / u3, 50))
        return d1, d2, d6, i3 * (e3 - 1), i3 * e3 / u3

    def currents(v, t):
        (i1, _), (i2, _), (j6, _), j3, _ = devices(v, t)
        i = -g @ v[:n]
        i[0] += i1 - j3
        i[tn] -= i1 + i2
        i[2] -= j6
        return i, i2 - j3

    def dc_jac(v, t):
        """d(currents)/d(state); the last row is m's."""
        (_, g1), (_, g2), (_, g6), _, g3 = devices(v, t)
        a = np.zeros((n + 1, n + 1))
        a[:n, :n] = -g
        a[2, 0] -= g6
        a[0, tn] += g1
        a[0, n] -= g3
        a[tn, tn] -= g1 + g2
        a[tn, fb] += g2
        a[n, tn] = g2
        a[n, fb] = -g2
        a[n, n] = -g3
        return a

    def rhs(t, v):
        i, im = currents(v, t)
        i[tn] += cgs * dvin(t)
        return np.concatenate([cinv @ i, [im / cm]])

    def jac(t, v):
        a = dc_jac(v, t)
        j = np.zeros((n + 1, n + 1))
        j[:n, :] = cinv @ a[:n, :]
        j[n, :] = a[n, :] / cm
        return j

    def dc(x):
        i, im = currents(x, -1.0)
        return np.concatenate([i, [im]])

    # start: settled at v0, from the linear solution at DC
    a0 = dc_jac(np.zeros(n + 1), 1.0)
    b0 = np.zeros(n + 1)
    b0[0] = gm1 * (vin0 - vin1)
    b0[tn] = -gm1 * (vin0 - vin1)
    guess = np.linalg.solve(a0, b0)
    with warnings.catch_warnings():
        # judged by the residual below, not by fsolve's step test
        warnings.simplefilter("ignore", RuntimeWarning)
        x0 = fsolve(dc, guess, fprime=lambda x: dc_jac(x, -1.0), xtol=1e-13)
    if np.max(np.abs(dc(x0))) > 1e-11:
        raise ValueError(f"model: no operating point at out = {v0} V (residual {np.max(np.abs(dc(x0))):.3g} A)")
    t_s = np.asarray(t_s, dtype=float)
    sol = solve_ivp(rhs, (0.0, float(t_s[-1])), x0, method="Radau", jac=jac,
                    t_eval=t_s, rtol=1e-8, atol=1e-11, max_step=edge_s)
    if not sol.success:
        raise ValueError(f"model: the step did not integrate ({sol.message})")
    if states:
        return {"out": v1 + sol.y[2], "x": sol.y[0], "cz": sol.y[1], "fb": sol.y[fb],
                "t": sol.y[tn], "m": sol.y[n]}
    return v1 + sol.y[2]


def settling_time(t, v, t_edge, band=1e-3, window=5e-6):
    """Last entry into the band about the final value (the mean of the last window),
    after t_edge, s; settle.inc's rule: a run of 30 us or more after the edge, a final
    value drifting under a tenth of the band, the last entry before the window."""
    t = np.asarray(t)
    v = np.asarray(v)
    last = t >= t[-1] - window
    if t[-1] - t_edge < 30e-6 or last.sum() < 2:
        raise ValueError("settling: the run lasts under 30 us after the edge")
    final = v[last].mean()
    half = t >= t[-1] - window / 2
    drift = 2 * (v[half].mean() - v[last & ~half].mean())
    if abs(drift) >= band / 10:
        raise ValueError(f"settling: the final value drifts {1e3 * drift:.3f} mV, a tenth of the band or more")
    out = np.nonzero((np.abs(v - final) >= band) & (t >= t_edge))[0]
    if len(out) == 0:
        raise ValueError("settling: the signal never leaves the band after the edge")
    k = out[-1]
    if k + 1 >= len(t) or t[k + 1] > t[-1] - window:
        raise ValueError("settling: the last entry into the band falls inside the final window")
    e0, e1 = abs(v[k] - final), abs(v[k + 1] - final)
    tk = t[k] + (e0 - band) / (e0 - e1) * (t[k + 1] - t[k])
    return tk - t_edge


def slew_20_80(t, v, t_edge, window=5e-6):
    """0.6 of the step over the time from its 20% to its 80% crossing after t_edge, V/s;
    the step from the mean before the edge (2 us) to that of the last window."""
    t = np.asarray(t)
    v = np.asarray(v)
    v0 = v[(t >= t_edge - 2e-6) & (t < t_edge)].mean()
    v1 = v[t >= t[-1] - window].mean()
    after = t >= t_edge
    sign = np.sign(v1 - v0)
    cross = []
    for frac in (0.2, 0.8):
        level = v0 + frac * (v1 - v0)
        k = np.nonzero(after & (sign * (v - level) >= 0))[0]
        if len(k) == 0 or k[0] == 0:
            raise ValueError(f"slew: the step never reaches {100 * frac:.0f}%")
        k = k[0]
        cross.append(t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))
    if cross[1] <= cross[0]:
        raise ValueError("slew: the 80% crossing is not after the 20% one")
    return 0.6 * abs(v1 - v0) / (cross[1] - cross[0])


def settling_time_us(p, v0, v1, band_v=1e-3, run_s=35e-6):
    """Model settling of out from v0 to v1 into band_v, us."""
    t = np.linspace(0, run_s, int(run_s / 5e-9) + 1)
    return 1e6 * settling_time(t, settle_response(p, v0, v1, t), 0.0, band_v)
