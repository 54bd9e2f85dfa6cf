# ------------------------------------------------------------------
# plot_function.py  out against 4 x inp from enable
# ------------------------------------------------------------------
# usage: plot_function.py RUN_FOLDER OUT.png
# reads: function_wave.txt under RUN_FOLDER
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, png):
    # one wave file, enough rows
    found = sorted(Path(folder).rglob("function_wave.txt"))
    if len(found) != 1:
        raise SystemExit(f"expected one function_wave.txt under {folder}, found {len(found)}")
    data = np.loadtxt(found[0], skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] < 4:
        raise SystemExit(f"{found[0]}: too few rows or columns ({data.shape})")
    time, inp, out = data[:, 0] * 1e6, data[:, 1], data[:, 3]
    en = data[:, 5] if data.shape[1] >= 6 else None
    # out, 4 x inp, en
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(time, 4 * inp, "--", color="0.5", label="4 x inp")
    ax.plot(time, out, color="C0", label="out")
    if en is not None:
        ax.plot(time, en, ":", color="C3", label="en")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("larch from enable, tt 1.8 V 27 C (schematic, function bench)")
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png} from {found[0]}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
