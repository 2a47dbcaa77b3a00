#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flashlock.ring_tables import netlist_kind  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def curves(path):
    bands = {}
    with open(path, newline="") as source:
        for row in csv.DictReader(source):
            bands.setdefault(int(row["band"]), []).append((float(row["vc"]), float(row["f_mhz"])))
    if not bands:
        raise ValueError(f"{path} holds no points")
    return {band: sorted(points) for band, points in sorted(bands.items())}


def main():
    if len(sys.argv) != 3:
        print("usage: plot_tuning.py RUNFOLDER OUT.png", file=sys.stderr)
        return 2
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    bands = curves(folder / "vco_frequencies.csv")
    ring = "extracted ring" if netlist_kind(folder) == "extracted" else "schematic ring"

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=120)
    for band, points in bands.items():
        axes.plot([vc for vc, _ in points], [f for _, f in points], marker="o", markersize=3, label=f"band {band}")
    for limit in (500, 1000):
        axes.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Ring tuning, vco bench, {ring}, {folder.name}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
