# ------------------------------------------------------------------
# offset_stats.py  offset samples to the record doc/offset_200.md
# ------------------------------------------------------------------
# usage: offset_stats.py RUN LOG OUT.md [SAMPLES]
# exit 1 when a sample gave no figure, the offset misses 6 mV,
# or a gain's |mean| + 3 sigma misses 0.5%
import datetime
import re
import sys
from pathlib import Path

import numpy as np

from netlists import cells_of, describe

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "larch.toml"

LIMIT_MV = 6.0
GAIN = 4.0
GAIN8 = 8.0
GAIN_LIMIT_PCT = 0.5
FIGURES = ["vos_mv", "fit_slope", "gain_error_pct"]
FIGURES8 = ["fit_slope"]
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.M)
# gain 4: tt_sample_N or tt_g8_0_sample_N; gain 8: tt_g8_1_sample_N (signoff may add '.0')
SAMPLE_DIR = re.compile(r"^tt(?:_g8_([01])(?:\.0)?)?_sample_(\d+)$")


# ---- samples ----
def read_samples(run, g8=0):
    """Figures of each sample folder at one gain (g8 = 0: gain 4, 1: gain 8), by sample number."""
    base = Path(run) / "spec" / "offset"
    samples = {}
    if not base.is_dir():
        return samples
    for folder in base.iterdir():
        m = SAMPLE_DIR.match(folder.name)
        if not m or int(m.group(1) or 0) != g8:
            continue
        entry = {"seed": None, "fig": {}}
        deck = folder / "run.sp"
        if deck.exists():
            s = SEED.search(deck.read_text(errors="replace"))
            entry["seed"] = int(s.group(1)) if s else None
        log = folder / "run.log"
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                p = PRINTED.match(line.strip())
                if p and p.group(1) in FIGURES:
                    entry["fig"][p.group(1)] = float(p.group(2))
        samples[int(m.group(2))] = entry
    return samples


def gain_spread(slope, gain):
    """Mean and sigma of 100 (slope/gain - 1), and |mean| + 3 sigma, in %."""
    dev = 100 * (np.asarray(slope, dtype=float) / gain - 1)
    mean, sig = dev.mean(), dev.std(ddof=1)
    return mean, sig, abs(mean) + 3 * sig


def stats(x):
    x = np.asarray(x, dtype=float)
    return x.mean(), x.std(ddof=1), x.min(), x.max()


def fmt(v, d=3):
    return f"{v:.{d}f}"


# ---- the record ----
def main(run, log, out, n_asked=200):
    samples = read_samples(run)
    missing = [k for k in range(1, n_asked + 1)
               if k not in samples or any(f not in samples[k]["fig"] for f in FIGURES)]
    good = [k for k in sorted(samples) if k not in missing and k <= n_asked]
    if len(good) < 2:
        raise SystemExit(f"{run}: {len(good)} samples gave figures; no statistic")
    data = {f: np.array([samples[k]["fig"][f] for k in good]) for f in FIGURES}
    seeds = sorted(samples[k]["seed"] for k in good if samples[k]["seed"] is not None)
    seed_text = (f"{seeds[0]} to {seeds[-1]}" if seeds and len(seeds) == len(good)
                 else "not read from every deck")

    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    verdict = [x for x in text.splitlines() if x.startswith("row offset,")]
    said = [x for x in text.splitlines() if x.startswith("Not a sign-off.")]
    said_text = said[0].split("; runs in")[0].removeprefix("Not a sign-off.").strip() if said else \
        "signoff's closing line was not found"
    netlist_text = describe(said_text, cells_of(CONFIG))
    stamp = Path(log).stat().st_mtime if Path(log).exists() else None
    date = (datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
            if stamp else "no log found")

    vos_mean, vos_sig, vos_lo, vos_hi = stats(data["vos_mv"])
    vos_3s = abs(vos_mean) + 3 * vos_sig
    sl_mean, sl_sig, sl_lo, sl_hi = stats(data["fit_slope"])
    ge_mean, ge_sig, ge_lo, ge_hi = stats(data["gain_error_pct"])
    vos_worst = data["vos_mv"][np.argmax(np.abs(data["vos_mv"]))]
    sl_worst = data["fit_slope"][np.argmax(np.abs(data["fit_slope"] - GAIN))]
    gain_sig_pct = 100 * sl_sig / GAIN
    over = int(np.sum(data["gain_error_pct"] > 0.5))
    first = [i for i, k in enumerate(good) if k <= 30]
    g4_mean, g4_sig, g4_3s = gain_spread(data["fit_slope"], GAIN)
    # gain 8: the same samples' seeds, the divider tapped at 14 of 16
    s8 = read_samples(run, 1)
    missing8 = [k for k in range(1, n_asked + 1)
                if k not in s8 or any(f not in s8[k]["fig"] for f in FIGURES8)] if s8 else []
    good8 = [k for k in sorted(s8) if k not in missing8 and k <= n_asked]
    if s8 and len(good8) < 2:
        raise SystemExit(f"{run}: {len(good8)} gain-8 samples gave figures; no statistic")
    g8_3s = gain_spread([s8[k]["fig"]["fit_slope"] for k in good8], GAIN8)[2] if s8 else 0.0
    met = (vos_3s <= LIMIT_MV and not missing and g4_3s <= GAIN_LIMIT_PCT
           and not missing8 and g8_3s <= GAIN_LIMIT_PCT)

    rows = [
        f"| offset, vos_mv | mV | {fmt(vos_mean)} | {fmt(vos_sig)} | {fmt(vos_lo)} | {fmt(vos_hi)} | "
        f"{fmt(vos_worst)} (largest magnitude) |",
        f"| closed-loop gain, fit_slope | V/V | {fmt(sl_mean, 5)} | {fmt(sl_sig, 5)} | {fmt(sl_lo, 5)} | "
        f"{fmt(sl_hi, 5)} | {fmt(sl_worst, 5)} (farthest from 4) |",
        f"| gain error, gain_error_pct | % | {fmt(ge_mean)} | {fmt(ge_sig)} | {fmt(ge_lo)} | {fmt(ge_hi)} | "
        f"{fmt(ge_hi)} (largest) |",
    ]
    lines = [
        "# larch — input offset and gain over 200 mismatch samples",
        "",
        "Generated by `scripts/offset_stats.py` from the runs of `make offset-200`; rewritten by each run.",
        "",
        "## Run",
        "",
        f"- Netlist: {netlist_text} (signoff: \"{said_text}\").",
        f"- Date: {date}.",
        "- Command: `make offset-200`, which runs `signoff sim signoff/larch.toml offset --corner tt "
        "--samples 200 -j 4 --out build/offset_200/run`: the offset bench at tt (1.8 V, 27 C), one "
        "fixed-seed mismatch sample a run, four runs at a time, at gain 4 and, for the row held at "
        "g8 = 1 (gain_mismatch_g8), at gain 8.",
        f"- Samples: {len(good)} of {n_asked} gave every figure; seeds {seed_text}.",
        "- Statistics: mean, sample standard deviation (n - 1), least and greatest over the samples.",
        "",
        "## Figures",
        "",
        "| figure | unit | mean | sigma | least | greatest | worst |",
        "|---|---|---|---|---|---|---|",
    ] + rows + [
        "",
        "## Against the limit",
        "",
        f"- Untrimmed offset, \\|mean\\| + 3 sigma: {fmt(vos_3s, 2)} mV against at most {LIMIT_MV:g} mV: "
        + ("met" if vos_3s <= LIMIT_MV else "NOT met") + f" over {len(good)} samples.",
        "- signoff's verdict on the offset row at these samples: "
        + (f"\"{verdict[0]}\"." if verdict else "not found in its log (the row is not judged here)."),
    ]
    if len(first) >= 2:
        m30, s30, _, _ = stats(data["vos_mv"][first])
        lines.append(f"- The first 30 seeds alone (the sign-off row's sample count): mean {fmt(m30)} mV, "
                     f"sigma {fmt(s30)} mV, \\|mean\\| + 3 sigma {fmt(abs(m30) + 3 * s30, 2)} mV.")
    lines += [
        "",
        "## Gain spread",
        "",
        f"- Sigma of the closed-loop gain: {fmt(gain_sig_pct, 3)}% of 4 (the divider units' and the "
        "loop's mismatch together; larch design review, R3, budgets about 0.15%).",
        f"- Gain error under mismatch, \\|mean/4 - 1\\| + 3 sigma/4: {fmt(g4_3s, 3)}% against at most "
        f"{GAIN_LIMIT_PCT:g}% (the limit of the rows gain_error and gain_mismatch): "
        + ("met" if g4_3s <= GAIN_LIMIT_PCT else "NOT met") + ".",
        f"- Samples whose gain error exceeds 0.5%: {over} of {len(good)}.",
    ]
    lines += ["", "## Gain spread at gain 8", ""]
    if not s8:
        lines.append("- This run holds no gain-8 sample (no folder tt_g8_1_sample_N), so nothing is "
                     "recorded at gain 8.")
    else:
        sl8 = np.array([s8[k]["fig"]["fit_slope"] for k in good8])
        g8_mean, g8_sig, _ = gain_spread(sl8, GAIN8)
        lines += [
            f"- Samples: {len(good8)} of {n_asked} gave a slope, the same seeds as at gain 4.",
            f"- Closed-loop gain: mean {fmt(sl8.mean(), 5)}, sigma {fmt(sl8.std(ddof=1), 5)} V/V; "
            f"gain error 100 (slope/8 - 1): mean {fmt(g8_mean, 3)}%, sigma {fmt(g8_sig, 3)}%.",
            f"- Gain error under mismatch, \\|mean\\| + 3 sigma: {fmt(g8_3s, 3)}% against at most "
            f"{GAIN_LIMIT_PCT:g}% (the limit of the row gain_mismatch_g8): "
            + ("met" if g8_3s <= GAIN_LIMIT_PCT else "NOT met") + ".",
        ]
        f30 = [i for i, k in enumerate(good8) if k <= 30]
        if len(f30) >= 2:
            m30, s30, t30 = gain_spread(sl8[f30], GAIN8)
            lines.append(f"- The first 30 seeds alone (the row's sample count): mean {fmt(m30, 3)}%, "
                         f"sigma {fmt(s30, 3)}%, \\|mean\\| + 3 sigma {fmt(t30, 3)}%.")
        if missing8:
            lines.append(f"- {len(missing8)} gain-8 samples gave no slope and are not in the statistics, "
                         "so the record is not met: " + ", ".join(str(k) for k in missing8) + ".")
    if missing:
        lines += ["", "## Samples without a figure", "",
                  f"{len(missing)} samples gave no figure and are not in the statistics, so the "
                  "record is not met: " + ", ".join(str(k) for k in missing) + "."]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}: {len(good)} samples, |mean| + 3 sigma = {vos_3s:.2f} mV, "
          f"{len(missing)} without a figure")
    return 0 if met else 1


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: offset_stats.py RUN LOG OUT.md [SAMPLES]")
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3], *(int(a) for a in sys.argv[4:])))
