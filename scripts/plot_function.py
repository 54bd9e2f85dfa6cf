# ------------------------------------------------------------------
# plot_function.py  out against G x inp from enable, both gains
# ------------------------------------------------------------------
# usage: plot_function.py RUN_FOLDER OUT.png NETLIST
# reads: function_wave.txt and run.log of each run under RUN_FOLDER;
# one run a gain (gn printed by the bench), gain 4 and gain 8 both
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

GAINS = (4, 8)


def run_gain(wave):
    # gn as the bench printed it
    log = wave.parent / "run.log"
    if not log.is_file():
        raise SystemExit(f"{wave}: no run.log beside it")
    found = re.findall(r"^gn\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"{log}: expected one 'gn = ' line, found {len(found)}")
    return float(found[0])


def waves_by_gain(folder):
    # exactly one run at each gain
    by_gain = {g: [] for g in GAINS}
    for wave in sorted(Path(folder).rglob("function_wave.txt")):
        gn = run_gain(wave)
        key = [g for g in GAINS if abs(gn - g) < 1e-6]
        if not key:
            raise SystemExit(f"{wave}: gain {gn} is neither 4 nor 8")
        by_gain[key[0]].append(wave)
    for g, found in by_gain.items():
        if len(found) != 1:
            raise SystemExit(f"expected one function_wave.txt at gain {g} under {folder}, found {len(found)}")
    return {g: found[0] for g, found in by_gain.items()}


def load(wave):
    # time, inp, out, en: enough rows
    data = np.loadtxt(wave, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] < 6:
        raise SystemExit(f"{wave}: too few rows or columns ({data.shape})")
    return data[:, 0] * 1e6, data[:, 1], data[:, 3], data[:, 5]


def main(folder, png, netlist):
    waves = waves_by_gain(folder)
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    for ax, g in zip(axes, GAINS):
        time, inp, out, en = load(waves[g])
        ax.plot(time, g * inp, "--", color="0.5", label=f"{g} x inp")
        ax.plot(time, out, color="C0", label="out")
        ax.plot(time, en, ":", color="C3", label="en")
        ax.set_ylabel("V")
        ax.set_title(f"gain {g} (g8 {'high' if g == 8 else 'low'})", fontsize=9)
        ax.legend(loc="upper left", fontsize=8)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    fig.suptitle(f"larch from enable, tt 1.8 V 27 C ({netlist}, function bench)", fontsize=10)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png} from {', '.join(str(waves[g]) for g in GAINS)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_function.py RUN_FOLDER OUT.png NETLIST")
    main(*sys.argv[1:4])
