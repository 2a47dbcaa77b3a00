#!/usr/bin/env python3
"""Lock transient of a loop run: vc and the phase error at the PFD inputs."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flashlock.ngspice import read_wrdata  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    record = json.loads((folder / "loop.json").read_text())
    wave = read_wrdata(folder / "loop.dat", ["ref", "fb", "clk_out", "vc", "ivdd"])
    errors = np.loadtxt(folder / "phase_error.txt", ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    stride = max(1, len(wave["time"]) // 4000)
    top.plot(1e6 * wave["time"][::stride], wave["vc"][::stride], lw=0.8)
    top.axvline(1e6 * record["release_s"], color="grey", lw=0.6, ls="--")
    top.set_ylabel("vc (V)")
    top.set_title(f"Transistor loop, M = 10, preset code {record['code']}, band {record['band']} (schematic)", fontsize=9)
    bottom.plot(1e6 * errors[:, 0], 1e9 * errors[:, 1], ".-", ms=2, lw=0.6)
    bottom.axhspan(-0.1, 0.1, color="green", alpha=0.15, lw=0)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
