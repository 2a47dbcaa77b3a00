#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flashlock.ngspice import read_wrdata  # noqa: E402
from flashlock.ring_tables import netlist_kind  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    record = json.loads((folder / "loop.json").read_text())
    settle = read_wrdata(folder / "settle.dat", ["ref", "fb", "vc", "v1"])
    errors = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    locked = np.loadtxt(folder / "step_error.txt", ndmin=2)
    model = np.loadtxt(folder / "model_step_error.txt", ndmin=2)
    ring = "extracted ring" if netlist_kind(folder) == "extracted" else "schematic ring"

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.4), dpi=100,
                                                 gridspec_kw={"height_ratios": [2, 2, 1.4]})
    stride = max(1, len(settle["time"]) // 4000)
    top.plot(1e6 * settle["time"][::stride], settle["vc"][::stride], lw=0.8, label="vc")
    top.plot(1e6 * settle["time"][::stride], settle["v1"][::stride], lw=0.8, label="v1")
    top.axvline(1e6 * record["release_s"], color="grey", lw=0.6, ls="--")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.set_title(f"M = 10, preset code {record['code']}, band {record['band']}: settling run, "
                  "behavioural ring and dividers", fontsize=8)
    middle.plot(1e6 * errors[:, 0], 1e9 * errors[:, 1], ".-", ms=2, lw=0.6)
    middle.axhspan(-0.1, 0.1, color="green", alpha=0.15, lw=0)
    middle.set_ylabel("phase error (ns)")
    middle.set_xlabel("time (us)")
    bottom.plot(1e9 * locked[:, 0], 1e12 * locked[:, 1], ".-", ms=3, lw=0.6, color="C3", label="transistors")
    bottom.plot(1e9 * model[:, 0], 1e12 * model[:, 1], ".-", ms=3, lw=0.6, color="C0", label="model")
    bottom.set_ylabel("error (ps)")
    bottom.set_xlabel(f"step run ({ring}, other blocks schematic) and the model: ns from the first edge",
                      fontsize=8)
    bottom.legend(fontsize=7, loc="lower right")
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
