#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from flashlock import kit  # noqa: E402
from flashlock.ngspice import SimulationError, environment  # noqa: E402
from flashlock.taps import TAP_FRACTIONS  # noqa: E402

import model  # noqa: E402


def order_errors(levels):
    """Codes whose preset level is not above the level of the code below it."""
    try:
        values = [float(level) for level in levels]
    except (TypeError, ValueError):
        raise ValueError(f"preset levels must be numbers, got {levels!r}") from None
    if len(values) != len(TAP_FRACTIONS):
        raise ValueError(f"{len(values)} preset levels for {len(TAP_FRACTIONS)} codes")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"preset levels must be finite, got {values}")
    return sum(high <= low for low, high in zip(values, values[1:]))


def main():
    header, netlist, folder, _ = environment()
    vdd = model.supply(header)
    cells = kit.with_bench_cells(netlist, folder, ["sky130_fd_sc_hd__buf_2"])

    # the output resistance is read about each tap, so the hold point of the leakage run is mid-rail
    dac = model.fit_dac(header, cells, folder, vdd, 0.5 * vdd, 0.5 * vdd)
    for code, (tap, fraction) in enumerate(zip(dac["taps"], TAP_FRACTIONS)):
        print(f"tap{code}_v = {tap:.6g}")
        print(f"tap{code}_offset_pct = {abs(100 * (tap / vdd - fraction)):.4g}")
    print(f"rout_max_kohm = {dac['rout_max'] / 1e3:.4g}")
    print(f"order_errors = {order_errors(dac['taps'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"dac levels bench failed: {error}", file=sys.stderr)
        sys.exit(1)
