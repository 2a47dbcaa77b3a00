#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flashlock.noise import BAND_HIGH, BAND_LOW  # noqa: E402

LABELS = {
    "l_pump_dbc": "pump",
    "l_filter_dbc": "filter resistor",
    "l_ring_white_dbc": "ring, white",
    "l_ring_flicker_dbc": "ring, flicker",
    "l_total_dbc": "total",
    "l_ring_free_dbc": "ring free-running",
}


def read_spectra(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no phase-noise table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no spectrum")
    columns = lines[0].split()
    missing = [name for name in ["f_hz", *LABELS] if name not in columns]
    if missing:
        raise ValueError(f"{path} lacks the columns {missing}")
    data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    if data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has ragged or non-finite rows")
    return {name: data[:, index] for index, name in enumerate(columns)}


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from a noise-budget run")
    parser.add_argument("folder", help="folder holding phase_noise.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    parser.add_argument("--jitter", type=float, help="integrated jitter in ps, for the title")
    args = parser.parse_args()
    spectra = read_spectra(Path(args.folder) / "phase_noise.txt")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, label in LABELS.items():
        style = {"l_total_dbc": dict(color="black", linewidth=2),
                 "l_ring_free_dbc": dict(color="grey", linestyle=":")}.get(name, dict(linewidth=1.2))
        axes.semilogx(spectra["f_hz"], spectra[name], label=label, **style)
    axes.axvspan(BAND_LOW, BAND_HIGH, color="tab:blue", alpha=0.07, label="10 kHz to 25 MHz")
    axes.set_xlabel("Offset from 1 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-150, -40)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    jitter = f", {args.jitter:.2f} ps rms" if args.jitter is not None else ""
    axes.set_title(f"Noise-budget estimate at {args.corner}{jitter}\n{args.run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
