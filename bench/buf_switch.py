#!/usr/bin/env python3

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flashlock.kit import with_bench_cells  # noqa: E402
from flashlock.ngspice import SimulationError, check_time_order, environment, measures, read_wrdata, run

RING_PERIOD = 1e-9
REF_PERIOD = 20e-9
EDGE = 50e-12
PHASES = 20
HOLD_CYCLES = 2           # reference cycles on each side of a toggle
SWITCH_TIME = REF_PERIOD  # left to the synchroniser after a toggle
SETTLE = 60e-9
STEADY = 100e-9           # final window for duty cycle and power, whole ring cycles
LOGIC_DELAY = 1e-9        # bypass changes this long ahead of the next reference rising edge
SPINE = 200e-15

# POWER-UP CASE
RAMP = 50e-9                          # supply from 0 V, rst_n low throughout
RELEASE = 100e-9                      # rst_n rises
RING_START = RELEASE + 2 * REF_PERIOD  # ck idles high until then, as the ring waits for bias_en
RING_REQUEST = RING_START + 3 * REF_PERIOD + LOGIC_DELAY
POWERUP_STOP = RING_REQUEST + HOLD_CYCLES * REF_PERIOD + SWITCH_TIME
REF_DELAY_MAX = 0.5e-9                # a clk_out edge later than this after a ref edge is not ref's

# Each pair of toggles spans 2 x HOLD_CYCLES reference cycles. Stretching the reference period by
# this much walks the reference, and so every toggle, across one ring period in PHASES pairs.
REF_STRETCH = RING_PERIOD / PHASES / (2 * HOLD_CYCLES)


def schedule():
    """Bypass toggles as (time, level), starting from bypass = 1."""
    period = REF_PERIOD + REF_STRETCH
    toggles = []
    for pair in range(PHASES):
        first = SETTLE + 2 * HOLD_CYCLES * pair * period
        toggles.append((first + LOGIC_DELAY, 0))
        toggles.append((first + HOLD_CYCLES * period + LOGIC_DELAY, 1))
    last = SETTLE + 2 * HOLD_CYCLES * PHASES * period
    toggles.append((last + LOGIC_DELAY, 0))
    stop = last + HOLD_CYCLES * REF_PERIOD + STEADY
    return toggles, period, stop


def deck(header, netlist, folder):
    toggles, ref_period, stop = schedule()

    # bypass and ref pass one kit inverter, so their sources carry the complement
    points = ["0 0"]
    for time, level in toggles:
        points += [f"{time:.6e} {{vdd*{level}}}", f"{time + EDGE:.6e} {{vdd*{1 - level}}}"]
    sources = {
        "ck": f"pulse(0 {{vdd}} 0.3n {EDGE} {EDGE} {RING_PERIOD / 2 - EDGE:.6e} {RING_PERIOD:.6e})",
        "ref": f"pulse({{vdd}} 0 2n {EDGE} {EDGE} {ref_period / 2 - EDGE:.6e} {ref_period:.6e})",
        "bypass": f"pwl({' '.join(points)})",
    }
    lines = ["* buf clock switch", *circuit(header, netlist, "{vdd}", sources)]
    lines += [
        f".tran 5p {stop:.5e} 0 {RING_PERIOD / 50:.5e}",
        ".control",
        "run",
        "let supply = @vsupply[dc]",
        "echo supply = $&supply",
        f"wrdata {folder}/buf_switch.txt v(clk_out) v(ck) v(ref) v(bypass) i(vsupply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def circuit(header, netlist, supply, sources):
    """The buffer and its drivers, every control through 100 Ohm and a kit inverter, so each
    source in SOURCES carries the complement of its net."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        ".option klu",
        f"vsupply vdd 0 {supply}",
        f"vlogic logic 0 {supply}",
    ]

    # A series resistor on every ideal source keeps trap from ringing on the source current,
    # which stopped the run with a time step too small at a ring edge.
    for net, source in sources.items():
        lines += [f"vsource_{net} source_{net} 0 {source}", f"rsource_{net} source_{net} drive_{net} 100"]
    lines += [f"xdriver_{net} drive_{net} 0 0 logic logic {net} sky130_fd_sc_hd__inv_2"
              for net in ("ref", "bypass", "rst_n") if net in sources]

    # Where rst_n only stays high, its driver's input is tied low. A constant source there stopped
    # the switch run at ss_hot with a time step too small on its own branch.
    if "rst_n" not in sources:
        lines += ["xdriver_rst_n 0 0 0 logic logic rst_n sky130_fd_sc_hd__inv_2"]

    # ck gets two inverters because one kit inverter alone shortens the high time by about
    # 2.5% of the period, and the two skews cancel.
    lines += ["xdriver_ck drive_ck 0 0 logic logic ck_b sky130_fd_sc_hd__inv_2",
              "xdriver_ck_b ck_b 0 0 logic logic ck sky130_fd_sc_hd__inv_2"]

    lines += ["xbuf vdd 0 ck ref bypass rst_n clk_out buf", f"cspine clk_out 0 {SPINE}"]
    return lines


def powerup_deck(header, netlist, folder):
    """Supply ramp from 0 V with rst_n low and bypass high, rst_n released, the ring started
    later from ck held high, then bypass dropped to ask for the ring."""
    def step(time, before, after):
        return f"pwl(0 {{vdd*{before}}} {time:.6e} {{vdd*{before}}} {time + EDGE:.6e} {{vdd*{after}}})"

    sources = {
        "ck": f"pulse({{vdd}} 0 {RING_START:.6e} {EDGE} {EDGE} {RING_PERIOD / 2 - EDGE:.6e} {RING_PERIOD:.6e})",
        "ref": f"pulse({{vdd}} 0 2n {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})",
        "bypass": step(RING_REQUEST, 0, 1),
        "rst_n": step(RELEASE, 1, 0),
    }
    lines = ["* buf power-up", *circuit(header, netlist, f"pwl(0 0 {RAMP:.6e} {{vdd}})", sources)]
    # At 50 steps a ring period the run stopped with a time step too small 9 to 29 ns after the
    # ring started, with KLU or without. 100 steps a period runs through.
    lines += [
        f".tran 5p {POWERUP_STOP:.5e} 0 {RING_PERIOD / 100:.5e}",
        ".control",
        "run",
        f"wrdata {folder}/buf_powerup.txt v(clk_out) v(ck) v(ref) v(bypass) v(rst_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def crossings(time, value, level):
    """Times where VALUE crosses LEVEL, by linear interpolation, with the direction (+1 rising)."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SimulationError(f"waveform shapes {time.shape} and {value.shape} are not one matching column each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.isfinite(level)):
        raise SimulationError("waveform or level holds NaN or infinite values")
    check_time_order(time)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    where = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return where, np.where(above[index + 1], 1, -1)


def pulses(time, value, level):
    """High and low pulse widths between successive crossings, with their start times."""
    where, direction = crossings(time, value, level)
    if len(where) < 3:
        raise SimulationError("clk_out does not toggle")
    widths = np.diff(where)
    return where[:-1], widths, direction[:-1]


def duty_cycle(time, value, level, start, stop):
    where, direction = crossings(time, value, level)
    keep = (where >= start) & (where <= stop)
    where, direction = where[keep], direction[keep]
    rising = where[direction > 0]
    falling = where[direction < 0]
    if len(rising) < 10:
        raise SimulationError("too few ring cycles in the duty window")
    highs = [falling[falling > r][0] - r for r in rising[:-1] if np.any(falling > r)]
    periods = np.diff(rising)
    return float(np.mean(highs) / np.mean(periods)), float(np.mean(periods))


def rising(time, value, level):
    where, direction = crossings(time, value, level)
    return where[direction > 0]


def switch_failures(time, wave, level, toggles, stop):
    """Windows after a toggle in which clk_out edges and the selected clock's edges do not pair up."""
    if not toggles:
        raise SimulationError("no bypass toggles to judge")
    out, ck, ref = (rising(time, wave[name], level) for name in ("clk_out", "ck", "ref"))
    steady = out[out >= stop - STEADY]
    if not len(steady):
        raise SimulationError("clk_out has no edges in the steady window")
    delay = np.median([edge - ck[ck < edge][-1] for edge in steady])
    tolerance = 0.15 * RING_PERIOD
    ends = [time for time, _ in toggles[1:]] + [stop]
    failures = 0
    for (start, bypass), end in zip(toggles, ends):
        source = ref if bypass else ck
        begin = start + SWITCH_TIME
        edges = out[(out >= begin) & (out < end)]
        causes = source[(source >= begin) & (source < end - RING_PERIOD)]
        caused = all(np.any(np.abs(source + delay - edge) < tolerance) for edge in edges)
        followed = all(np.any(np.abs(out - delay - cause) < tolerance) for cause in causes)
        if not (len(edges) and caused and followed):
            failures += 1
    return failures


def figures(wave, supply, toggles, ref_period, stop):
    time, out = wave["time"], wave["clk_out"]
    level = supply / 2
    starts, widths, _ = pulses(time, out, level)
    switching = (starts >= toggles[0][0] - RING_PERIOD) & (starts <= toggles[-1][0] + 2 * ref_period)
    narrowest = float(np.min(widths[switching])) / RING_PERIOD
    duty, period = duty_cycle(time, out, level, stop - STEADY, stop)
    steady = time >= stop - STEADY
    current = np.trapezoid(wave["supply"][steady], time[steady]) / (time[steady][-1] - time[steady][0])
    return {
        "ck_duty_cycle_pct": 100 * duty_cycle(time, wave["ck"], level, stop - STEADY, stop)[0],
        "duty_cycle_pct": 100 * duty,
        "ring_period_ns": 1e9 * period,
        "narrowest_pulse_fraction": narrowest,
        "switch_failures": switch_failures(time, wave, level, toggles, stop),
        "toggles": len(toggles),
        "power_mw": 1e3 * abs(current) * supply,
    }


def powerup_figures(wave, supply):
    """From the end of the supply ramp until the ring is asked for, every ref edge must reach
    clk_out within REF_DELAY_MAX and clk_out must make no other edge."""
    time, level = wave["time"], supply / 2
    out, out_direction = crossings(time, wave["clk_out"], level)
    ref, ref_direction = crossings(time, wave["ref"], level)
    window = (RAMP, RING_REQUEST)
    inside = (out >= window[0]) & (out < window[1])
    causes = (ref >= window[0]) & (ref < window[1] - REF_DELAY_MAX)
    if not np.any(causes):
        raise SimulationError("ref makes no edge in the power-up window")

    def follows(edge, direction, sources, source_direction):
        lead = edge - sources[source_direction == direction]
        return np.any((lead >= 0) & (lead <= REF_DELAY_MAX))

    carried = sum(follows(edge, d, ref, ref_direction) for edge, d in zip(out[inside], out_direction[inside]))
    missed = sum(not np.any((out - edge >= 0) & (out - edge <= REF_DELAY_MAX) & (out_direction == d))
                 for edge, d in zip(ref[causes], ref_direction[causes]))
    return {
        "powerup_ref_edges": int(carried),
        "powerup_missed_ref_edges": int(missed),
        "powerup_ring_edges": int(np.count_nonzero(inside)) - int(carried),
    }


def main():
    header, netlist, folder, _ = environment()
    netlist = with_bench_cells(netlist, folder, ["sky130_fd_sc_hd__inv_2"])
    toggles, ref_period, stop = schedule()
    supply = measures(run(deck(header, netlist, folder), folder, "buf_switch"))["supply"]
    wave = read_wrdata(folder / "buf_switch.txt", ["clk_out", "ck", "ref", "bypass", "supply"])
    for name, value in figures(wave, supply, toggles, ref_period, stop).items():
        print(f"{name} = {value:.6g}")

    run(powerup_deck(header, netlist, folder), folder, "buf_powerup")
    wave = read_wrdata(folder / "buf_powerup.txt", ["clk_out", "ck", "ref", "bypass", "rst_n"])
    for name, value in powerup_figures(wave, supply).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"buf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
