# ------------------------------------------------------------------
# gmid_table.py  budget's gm/Id table from the sweep
# ------------------------------------------------------------------
# usage: gmid_table.py build/char/gmid_tt.txt
# columns: sweep, Id, (V, gm/Id) a device
import sys

import numpy as np

# device order of gmid.sp
DEVICES = ["nfet_01v8 10/2", "nfet_01v8_lvt 10/2", "pfet_01v8 10/2", "pfet_01v8 10/1", "nfet_01v8 10/4"]
# table rows, uA
CURRENTS_UA = [0.1, 0.25, 0.5, 1.0, 1.25, 2.0, 4.0, 8.5]


def table(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + 2 * len(DEVICES):
        raise SystemExit(f"{path}: expected {2 + 2 * len(DEVICES)} columns, found {data.shape}")
    lines = ["| Id (uA) | " + " | ".join(f"{name}: V, gm/Id" for name in DEVICES) + " |",
             "|---|" + "---|" * len(DEVICES)]
    for current in CURRENTS_UA:
        row = np.argmin(abs(data[:, 1] - current * 1e-6))
        if abs(data[row, 1] / (current * 1e-6) - 1) > 0.01:
            raise SystemExit(f"{path}: the sweep does not reach {current} uA")
        cells = [f"{data[row, 2 + 2 * k]:.3f} V, {data[row, 3 + 2 * k]:.1f}" for k in range(len(DEVICES))]
        lines.append(f"| {current:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1]))
