# ------------------------------------------------------------------
# bench.py  command bench 'model': block runs, parameters, agreement
# ------------------------------------------------------------------
"""Run by signoff at each corner, from the project's root.

Decks: benches/model/blocks.sp (unit currents, beta(s), T(s), node
voltages at five output levels), benches/model/large.sp (kit replicas'
large-signal laws and device noise), benches/model/step.sp (the
transistors' own step, both edges; the datasheet plots it),
benches/model/span.sp (T_0 and beta_0 at nine levels from 25 mV to
vdd - 25 mV) and benches/model/span_tran.sp (the transistors' own fit over
the span). Writes model_params.json in SIGNOFF_DIR and
prints the figures as 'name = number'.

The gain: SIGNOFF_G8, which signoff sets for a row with at = {g8 = 1};
unset is gain 4, 0 gain 4, 1 gain 8, anything else fails the bench.
"""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import larch

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LEVELS = ("out0p2", "out0p3", "out0p8", "out1p3", "out1p4")  # blocks.sp's output levels


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def gain_setting(env):
    """g8 from signoff's SIGNOFF_G8: 0 (gain 4, also when unset) or 1 (gain 8)."""
    raw = env.get("SIGNOFF_G8")
    if raw is None:
        return 0
    try:
        g8 = float(raw)
    except ValueError:
        raise ValueError(f"SIGNOFF_G8 = '{raw}' is not a number") from None
    if g8 not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_G8 = '{raw}' is neither 0 (gain 4) nor 1 (gain 8)")
    return int(g8)


def run_deck(name, work, header, netlist, g8):
    text = (DECKS / name).read_text()
    text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist)
    text = text.replace("@INC@", str(ROOT / "benches" / "inc")).replace("@G8@", str(g8))
    deck = work / name
    deck.write_text(text)
    log = work / (Path(name).stem + ".log")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                            stderr=subprocess.STDOUT, timeout=1800).returncode
    body = log.read_text(errors="replace")
    done = f"{Path(name).stem}: done"
    if rc != 0 or done not in body:
        fail(f"ngspice run of {name} failed (exit {rc}); see {log}")
    for bad in ("Error", "error:", "no such vector", "failed"):
        for line in body.splitlines():
            if bad in line:
                fail(f"{name}: '{line.strip()}' in {log}")
    return body


def printed(body):
    """'name = number' lines of an ngspice log."""
    vals = {}
    for line in body.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            key = parts[0].strip()
            try:
                vals[key] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                continue
    return vals


def table(path):
    """wrdata columns by name."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        fail(f"{path}: {len(names)} names, {data.shape[1]} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def complex_cols(t, name):
    return t[name + "_re"] + 1j * t[name + "_im"]


def median_in(f, y, lo, hi):
    sel = (f >= lo) & (f <= hi)
    return float(np.median(y[sel]))


def first_stage_fit(f, gm1c, gm1, cin):
    """tau_m and C_t: the model's first stage (tail node t and the mirror) fitted to
    Gm1(s) of the run, 100 kHz to 5 MHz."""
    sel = (f >= 1e5) & (f <= 5e6)

    def resid(x):
        e = larch.first_stage(gm1, 2 * cin, x[1] * 1e-13, x[0] * 1e-8, f[sel]) / gm1c[sel] - 1
        return np.concatenate([e.real, e.imag])

    fit = least_squares(resid, [3.0, 1.0], bounds=([0.01, 0.0], [1e3, 1e3]))
    err = float(np.max(np.abs(resid(fit.x))))
    if not fit.success or err > 0.05:
        fail(f"first-stage fit: {fit.message}; worst error {err:.3g}")
    return float(fit.x[0]) * 1e-8, float(fit.x[1]) * 1e-13, err


def level_params(work, tag, vals, cl):
    """One output level: unit currents, Cc, gm6, Rz, gm1 and the nodes' admittances
    from the two runs' node voltages (KCL at x and at out)."""
    t = table(work / f"blocks_{tag}.txt")
    f = t["frequency"]
    s = 2j * np.pi * f
    o1, b1, x1, z1, f1, p1, i1 = (complex_cols(t, n + "1") for n in "obxzfpi")
    o2, b2, x2, z2, f2, p2, i2 = (complex_cols(t, n + "2") for n in "obxzfpi")
    tt = complex_cols(t, "t")
    # KCL at out, both runs: i = gm6 x + s Cc (o - z) + Y_o o + s C_L o
    a = x1 / o1 - x2 / o2
    b = s * ((o1 - z1) / o1 - (o2 - z2) / o2)
    r = (i1 - s * cl * o1) / o1 - (i2 - s * cl * o2) / o2
    gm6 = np.imag(r * np.conj(b)) / np.imag(a * np.conj(b))
    cc = np.imag(r * np.conj(a)) / np.imag(b * np.conj(a))
    gm6 = median_in(f, gm6, 3e4, 3e5)
    cc = median_in(f, cc, 3e4, 3e5)
    # Cc's current; Rz from x to cz
    ic1, ic2 = s * cc * (z1 - o1), s * cc * (z2 - o2)
    rz = median_in(f, np.real((x2 - z2) / ic2), 3e4, 3e5)
    # KCL at x, both runs: Gm1 (fb - inp) = Y_1 x + i_c
    d1, d2 = f1 - p1, f2 - p2
    det = -d1 * x2 + x1 * d2
    gm1c = (-ic1 * x2 + x1 * ic2) / det
    y1 = (d1 * ic2 - d2 * ic1) / det
    w = 2 * np.pi * f
    gm1 = median_in(f, gm1c.real, 1e3, 3e4)
    # the pair's gates between fb and inp: inp's current through the 10 kOhm source
    cin = median_in(f, np.imag(p1 / 10e3 / (f1 - p1)) / w, 1e3, 1e5)
    # the mirror's pole and the tail node's capacitance
    tau_m, ct, fs_err = first_stage_fit(f, gm1c, gm1, cin)
    g1 = median_in(f, y1.real, 1e2, 1e4)
    c1 = median_in(f, y1.imag / w, 1e3, 3e5)
    # out's own admittance, less M6, Cc and C_L
    yo = (i1 - s * cl * o1 - gm6 * x1 - s * cc * (o1 - z1)) / o1
    go = median_in(f, yo.real, 1e1, 1e3)
    co = median_in(f, yo.imag / w, 1e4, 3e5)
    for name, v in (("cin", cin), ("gm6", gm6), ("cc", cc), ("rz", rz), ("gm1", gm1), ("tau_m", tau_m),
                    ("g1", g1), ("c1", c1), ("go", go)):
        if not (np.isfinite(v) and v > 0):
            fail(f"level {tag}: {name} = {v} from the node voltages is not a positive number")
    return {
        "vout": vals[f"out_{tag}_v"],
        "vx": vals[f"x_{tag}_v"],
        "vin": vals[f"inp_{tag}_v"],
        "itail": 5 * vals[f"iunit_t_{tag}_ua"] * 1e-6,   # M5: 5 units
        "i7": 17 * vals[f"iunit_o_{tag}_ua"] * 1e-6,     # M7: 17 units
        "idiv": -vals[f"idiv_{tag}_ua"] * 1e-6,
        "gm1": gm1, "tau_m": tau_m, "ct": ct, "first_stage_fit_err": fs_err, "g1": g1, "c1": c1, "cc": cc, "rz": rz,
        "gm6": gm6, "go": go, "co": co,
        "t0": float(abs(tt[0])), "beta0": float(abs(f1[0] / b1[0])), "fc_khz": vals[f"fc_{tag}_khz"], "pm_deg": vals[f"pm_{tag}_deg"],
    }, f, f1 / b1, cin


def divider_params(gain, lv, f, beta_meas):
    """R_u from the string's DC current; C_u, Cf (out to the 12th node) and Cfb (on the
    active tap) fitted to beta(s) of the run."""
    r_unit = lv["vout"] / lv["idiv"] / larch.N_UNITS
    sel = (f >= 1e3) & (f <= 3e6)
    beta0 = float(abs(beta_meas[0]))

    def resid(x):
        d = {"r_unit": r_unit, "c_unit": x[0] * 1e-15, "cf": x[1] * 1e-15,
             "cfb": x[2] * 1e-15, "beta0": beta0}
        e = larch.beta({"gain": gain, "divider": d}, f[sel]) / beta_meas[sel] - 1
        return np.concatenate([e.real, e.imag])

    # start: the drawn unit (78 fF), Cf (400 fF) and the pair's gates with the wire
    fit = least_squares(resid, [78.0, 400.0, 200.0], bounds=([0, 0, 0], [1e3, 1e4, 1e4]))
    if not fit.success:
        fail(f"divider fit: {fit.message}")
    c_unit, cf, cfb = (float(v) * 1e-15 for v in fit.x)
    err = float(np.max(np.abs(resid(fit.x))))
    return {"r_unit": r_unit, "c_unit": c_unit, "cf": cf, "cfb": cfb, "beta0": beta0,
            "fit_err": err}


SPAN_LEVELS = 9  # benches/model/span.sp's output levels


def span_params(span_vals, tran_vals):
    """Loop gain and divider ratio at the span's levels; the transistors' span fit beside."""
    levels = []
    for k in range(1, SPAN_LEVELS + 1):
        try:
            out, t0db, beta0 = (span_vals[f"span_{n}{k}{u}"] for n, u in (("out", "_v"), ("t0", "_db"), ("beta", "")))
        except KeyError as err:
            fail(f"span.sp printed no {err.args[0]}")
        if not (out > 0 and beta0 > 0 and math.isfinite(t0db)):
            fail(f"span.sp: level {k} reads out {out}, beta {beta0}, T0 {t0db} dB")
        levels.append({"vout": out, "t0": 10 ** (t0db / 20), "beta0": beta0})
    # a fit refused by span.inc (a level still drifting) stays null: a record, not a row
    tran = {}
    for key in ("span_gain_error_pct", "span_gain_error_25mv_pct"):
        tran[key] = tran_vals.get(key)
        if tran[key] is None:
            print(f"model: span_tran.sp printed no {key}; the record shows none", file=sys.stderr)
    return {"vdd": span_vals.get("vddc", float(os.environ.get("SIGNOFF_VDD", "nan"))), "levels": levels, "tran": tran}


def parameters(work, vals, g8):
    cl = 5.025e-12  # 5 pF and the out wire
    gain = 4 + 4 * g8
    levels, fits = {}, {}
    for tag in LEVELS:
        levels[tag], f, bm, cin = level_params(work, tag, vals, cl)
        fits[tag] = (f, bm, cin)
    f, bm, cin = fits["out0p8"]
    divider = divider_params(gain, levels["out0p8"], f, bm)
    divider["cin"] = cin
    # large-signal laws of the kit replicas
    pair = table(work / "large_pair.txt")
    i1, i2 = pair["i(vd1)"], pair["i(vd2)"]
    m6 = table(work / "large_m6.txt")
    i6 = np.abs(m6["i(vd6)"])
    if np.any(i1 + i2 <= 0) or np.any(i6 <= 0):
        fail("large.sp: a replica's current is not positive")
    laws = {
        # M1's law: V_SG = v(tr) - v(g1), g1 at 0.2 V plus the sweep
        "pfet": {"vsg": list((pair["v(tr)"] - 0.2 - pair["v-sweep"])[::-1]), "ln_i": list(np.log(i1)[::-1])},
        "m6": {"vgs": list(m6["v-sweep"]), "ln_i": list(np.log(i6))},
    }
    return {"corner": os.environ.get("SIGNOFF_CORNER", ""),
            "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
            "gain": gain, "cl": cl, "levels": levels, "divider": divider, "laws": laws,
            "noise": {"pair": device_noise(work / "large_noise_p.txt"),
                      "mirror": device_noise(work / "large_noise_n.txt")}}


def device_noise(path):
    """White floor (at 10 MHz), 1/f^af part at 1 Hz, af from 1 to 10 Hz, A/rtHz."""
    t = table(path)
    f, sp = t["frequency"], t["onoise_spectrum"]
    white = float(sp[-1])
    p1 = float(np.interp(0.0, np.log10(f), sp)) ** 2 - white ** 2
    p10 = float(np.interp(1.0, np.log10(f), sp)) ** 2 - white ** 2
    if not (white > 0 and p1 > 0 and p10 > 0):
        fail(f"{path}: no white floor or flicker part")
    return {"white": white, "flicker_1hz": math.sqrt(p1), "af": math.log10(p1 / p10)}


def report(p, work):
    t = table(work / "step_out.txt")
    time, vout = t["time"], t["v(out)"]
    rise = (time >= 30e-6) & (time <= 75e-6)
    tran_us = 1e6 * larch.settling_time(time[rise], vout[rise], 40e-6)
    fall = (time >= 70e-6)
    tran_fall_us = 1e6 * larch.settling_time(time[fall], vout[fall], 80e-6)
    v0 = float(vout[(time > 38e-6) & (time < 40e-6)].mean())
    v1 = float(vout[(time > 70e-6) & (time < 75e-6)].mean())
    model_us = larch.settling_time_us(p, v0, v1)
    model_fall_us = larch.settling_time_us(p, v1, v0)
    err = 100 * abs(model_us - tran_us) / tran_us
    print(f"tran_settle_us = {tran_us:.4g}")
    print(f"model_settle_us = {model_us:.4g}")
    print(f"tran_settle_fall_us = {tran_fall_us:.4g}")
    print(f"tran_slew_rise_v_us = {1e-6 * larch.slew_20_80(time[rise], vout[rise], 40e-6):.4g}")
    print(f"tran_slew_fall_v_us = {1e-6 * larch.slew_20_80(time[fall], vout[fall], 80e-6):.4g}")
    print(f"model_settle_fall_us = {model_fall_us:.4g}")
    print(f"settle_err_pct = {err:.4g}")
    bws = [larch.bandwidth_khz(p, p["levels"][tag]["vout"]) for tag in ("out0p2", "out0p8", "out1p4")]
    print(f"clbw_khz = {min(bws):.4g}")
    print(f"model_noise_10k_nv = {float(larch.noise_density_nv(p, 1e4)):.4g}")
    print(f"model_offset_sigma_mv = {larch.offset_sigma_mv(p):.4g}")
    # over out 0.2 to 1.4 V: inputs 0.05 to 0.35 V at gain 4, 0.025 to 0.175 V at gain 8
    vins = np.linspace(0.2, 1.4, 31) / larch.gain_ideal(p)
    print(f"model_gain_error_max_pct = {max(abs(larch.gain_error_pct(p, v)) for v in vins):.4g}")
    # over the span, 50 and 25 mV from each rail, beside the transistors' fit
    # ends as the run reached them: 50 mV (second level) and 25 mV (first) from each rail
    for tag, inner in (("", 1), ("_25mv", 0)):
        model = larch.span_gain_error_pct(p, *larch.span_ends(p, inner))
        print(f"model_span_gain_error{tag}_pct = {abs(model):.4g}")
        tran = p["span"]["tran"][f"span_gain_error{tag}_pct"]
        if tran is not None:
            print(f"tran_span_gain_error{tag}_pct = {tran:.4g}")


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            fail(f"{key} is not set; run through signoff")
    try:
        g8 = gain_setting(os.environ)
    except ValueError as err:
        fail(str(err))
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    blocks = run_deck("blocks.sp", work, header, netlist, g8)
    run_deck("large.sp", work, header, netlist, g8)
    run_deck("step.sp", work, header, netlist, g8)
    span = run_deck("span.sp", work, header, netlist, g8)
    span_tran = run_deck("span_tran.sp", work, header, netlist, g8)
    vals = printed(blocks)
    params = parameters(work, vals, g8)
    params["span"] = span_params(printed(span), printed(span_tran))
    (work / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    p = larch.load_params(work / "model_params.json")
    report(p, work)


if __name__ == "__main__":
    main()
