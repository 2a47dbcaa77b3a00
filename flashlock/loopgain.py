"""Loop gain figures for every divide ratio from the fitted blocks."""

import math

import numpy as np

from flashlock.noise import Loop, NoiseError, closed_loop, phase_margin_deg, unity_gain_hz


def closed_loop_bandwidth_hz(loop, high=1e10):
    """Highest frequency at which the closed loop is still within 3 dB of its low-frequency gain."""
    grid = np.logspace(2, math.log10(high), 1601)
    magnitude = np.abs(closed_loop(grid, loop))
    inside = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if inside.size == 0 or inside[-1] == grid.size - 1:
        raise NoiseError("the closed loop has no -3 dB point inside the search range")
    low, top = grid[inside[-1]], grid[inside[-1] + 1]
    for _ in range(100):
        middle = math.sqrt(low * top)
        if abs(closed_loop([middle], loop)[0]) >= 1 / math.sqrt(2):
            low = middle
        else:
            top = middle
    return math.sqrt(low * top)


def figures(loops):
    """Unity-gain frequency, phase margin and closed-loop bandwidth for each Loop in LOOPS
    (a mapping of M to Loop), and the least and greatest over them."""
    if not loops:
        raise NoiseError("no loops given")
    rows = {}
    for m, loop in loops.items():
        if not isinstance(loop, Loop):
            raise NoiseError(f"M = {m}: not a Loop")
        rows[m] = {"unity_hz": unity_gain_hz(loop), "margin_deg": phase_margin_deg(loop),
                   "closed_hz": closed_loop_bandwidth_hz(loop)}
    summary = {
        "bw_min_mhz": min(row["unity_hz"] for row in rows.values()) / 1e6,
        "bw_max_mhz": max(row["unity_hz"] for row in rows.values()) / 1e6,
        "pm_min_deg": min(row["margin_deg"] for row in rows.values()),
        "closed_bw_min_mhz": min(row["closed_hz"] for row in rows.values()) / 1e6,
        "closed_bw_max_mhz": max(row["closed_hz"] for row in rows.values()) / 1e6,
    }
    return rows, summary
