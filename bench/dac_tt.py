#!/usr/bin/env python3

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flashlock.kit import with_bench_cells  # noqa: E402
from flashlock.ngspice import SimulationError, check_time_order, environment, measures, read_wrdata, run
from flashlock.taps import TAP_FRACTIONS

INPUTS = ["en", "code0", "code1", "code2", "preset"]
EDGE = 100e-12
PRESET_TIME = 640e-9      # 32 reference cycles
TEST_CURRENT = 10e-6
LEAK_FRACTIONS = [0.25, 0.375, 0.5, 0.625, 0.75]
RELEASE_WINDOW = 40e-9    # the ring frequency after release is taken over this window


def bits(code):
    return {f"code{b}": (code >> b) & 1 for b in range(3)}


def drivers(sources):
    """Every input through 100 Ohm and a kit inverter, so each source carries the complement."""
    lines = []
    for net in INPUTS:
        lines += [f"vsource_{net} source_{net} 0 {sources[net]}",
                  f"rsource_{net} source_{net} drive_{net} 100",
                  f"xdriver_{net} drive_{net} 0 0 logic logic {net} sky130_fd_sc_hd__inv_2"]
    return lines


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ".option method=trap",
            "vsupply vdd 0 {vdd}", "vlogic logic 0 {vdd}",
            "xdac vdd 0 en code0 code1 code2 preset vc v1 dac"]


def source_level(value):
    return "0" if value else "{vdd}"


def set_input(net, value):
    return f"alter vsource_{net} dc = {0 if value else '$&supply'}"


def report(name, expression):
    return [f"let value = {expression}", f"echo {name} = $&value"]


# STATIC FIGURES

# The filter is left out here. At DC it only ties vc to v1, and that would hide the switch
# resistance behind the other output.
def static_deck(header, netlist):
    lines = head("* dac static figures", header, netlist)
    lines += drivers({net: source_level(1) for net in INPUTS})
    lines += ["itest_vc 0 vc 0", "itest_v1 0 v1 0", ".control", "let supply = @vsupply[dc]"]
    for code in range(8):
        for net, value in bits(code).items():
            lines.append(set_input(net, value))
        lines += ["op", *report(f"code{code}_vc", "v(vc)"), *report(f"code{code}_v1", "v(v1)"),
                  *report(f"code{code}_supply_current", "i(vsupply)"),
                  f"alter itest_vc dc = {TEST_CURRENT}", "op", *report(f"code{code}_vc_loaded", "v(vc)"),
                  "alter itest_vc dc = 0",
                  f"alter itest_v1 dc = {TEST_CURRENT}", "op", *report(f"code{code}_v1_loaded", "v(v1)"),
                  "alter itest_v1 dc = 0"]
    lines += [*report("supply", "supply"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(header, netlist):
    lines = head("* dac off leakage", header, netlist)
    lines += drivers({net: source_level(0) for net in INPUTS})

    # The default gmin of 1e-12 S alone passes about 1 pA at these voltages.
    lines += ["vforce_vc vc 0 0", "vforce_v1 v1 0 0", ".option gmin=1e-15", ".control", "let supply = @vsupply[dc]"]
    for index, fraction in enumerate(LEAK_FRACTIONS):
        lines += [f"let level = {fraction} * supply", "alter vforce_vc dc = $&level", "alter vforce_v1 dc = $&level", "op",
                  *report(f"leak{index}_vc", "i(vforce_vc)"), *report(f"leak{index}_v1", "i(vforce_v1)"),
                  *report(f"leak{index}_supply_current", "i(vsupply)")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# PRESET TRANSIENT

def pwl(events, start):
    """Source level for a list of (time, logic level), through the inverting driver."""
    level = 1 - start
    points = [f"0 {{vdd*{level}}}"]
    for time, value in events:
        points.append(f"{time:.4e} {{vdd*{level}}}")
        level = 1 - value
        points.append(f"{time + EDGE:.4e} {{vdd*{level}}}")
    return "pwl(" + " ".join(points) + ")"


def preset_schedule():
    """Settle at code 0, preset to code 7, release, then preset back to code 0."""
    up, down = 0.5e-6, 1.7e-6
    timing = {
        "en": [(0.1e-6, 0), (up, 1), (up + PRESET_TIME, 0), (down, 1), (down + PRESET_TIME, 0)],
        "preset": [(0.1e-6, 0), (up, 1), (up + PRESET_TIME, 0), (down, 1), (down + PRESET_TIME, 0)],
    }
    for bit in range(3):
        timing[f"code{bit}"] = [(0.3e-6, 1), (1.5e-6, 0)]
    return timing, [(up, 7), (down, 0)], 2.5e-6


def transient_deck(header, netlist, folder):
    timing, _, stop = preset_schedule()
    start = {"en": 1, "preset": 1, "code0": 0, "code1": 0, "code2": 0}
    lines = head("* dac preset transient", header, netlist)
    lines += drivers({net: pwl(timing[net], start[net]) for net in INPUTS})
    lines += [
        "* loop filter and ring input, R 12.96 kOhm",
        "xfilter v1 vc 0 sky130_fd_pr__res_high_po_1p41 L=55.07 mult=1",
        "cfilter1 v1 0 26.5p",
        "cfilter2 vc 0 1.17p",
        "cring vc 0 50f",
        f".tran 0.1n {stop:.4e} 0 0.4n",
        ".control", "run",
        f"wrdata {folder}/dac_preset.txt v(vc) v(v1)",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def finite(name, values):
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise SimulationError(f"{name} holds NaN or infinite values")


def figures(static, leak, wave):
    result = {}
    supply = static["supply"]
    finite("supply", supply)
    if supply <= 0:
        raise SimulationError(f"supply {supply} is not positive")
    settled = {}
    rout_vc, rout_v1, power = [], [], []
    for code in range(8):
        vc, v1 = static[f"code{code}_vc"], static[f"code{code}_v1"]
        settled[code] = vc
        result[f"code{code}_vc_v"] = vc
        result[f"code{code}_v1_v"] = v1
        result[f"code{code}_fraction"] = vc / supply
        rout_vc.append((static[f"code{code}_vc_loaded"] - vc) / TEST_CURRENT)
        rout_v1.append((static[f"code{code}_v1_loaded"] - v1) / TEST_CURRENT)
        power.append(-static[f"code{code}_supply_current"] * supply)
    finite("static figures", [*settled.values(), *rout_vc, *rout_v1, *power])
    error = [abs(settled[code] / supply - TAP_FRACTIONS[code]) for code in range(8)]
    steps = np.diff([settled[code] for code in range(8)])
    if min(rout_vc + rout_v1) <= 0 or min(steps) <= 0:
        raise SimulationError("taps not rising or output resistance not positive")
    result["fraction_error_max_pct"] = 100 * max(error)
    result["rout_vc_max_ohm"] = max(rout_vc)
    result["rout_v1_max_ohm"] = max(rout_v1)
    result["power_on_mw"] = 1e3 * max(power)

    leaks_vc = [abs(leak[f"leak{i}_vc"]) for i in range(len(LEAK_FRACTIONS))]
    leaks_v1 = [abs(leak[f"leak{i}_v1"]) for i in range(len(LEAK_FRACTIONS))]
    off = [abs(leak[f"leak{i}_supply_current"]) * supply for i in range(len(LEAK_FRACTIONS))]
    finite("leakage figures", [*leaks_vc, *leaks_v1, *off])
    result["leak_vc_max_pa"] = 1e12 * max(leaks_vc)
    result["leak_v1_max_pa"] = 1e12 * max(leaks_v1)
    result["power_off_uw"] = 1e6 * max(off)

    _, presets, _ = preset_schedule()
    time, vc = np.asarray(wave["time"], dtype=float), np.asarray(wave["vc"], dtype=float)
    if time.ndim != 1 or time.shape != vc.shape or time.size < 2:
        raise SimulationError("time and vc are not one matching column each")
    finite("vc waveform", [time, vc])
    check_time_order(time)
    settle_error, settle_time, release_step = [], [], []
    for start, code in presets:
        end = start + PRESET_TIME
        target = settled[code]
        window = (time >= start) & (time <= end - 1e-9)
        outside = np.nonzero(np.abs(vc[window] - target) > 1e-3 * target)[0]
        if not len(outside):
            raise SimulationError("vc already at the target when the preset starts")
        settle_time.append(time[window][outside[-1]] - start)
        before = np.interp(end - 1e-9, time, vc)
        settle_error.append(abs(before - target) / target)
        after = (time >= end) & (time <= end + RELEASE_WINDOW)
        mean = np.trapezoid(vc[after], time[after]) / (time[after][-1] - time[after][0])
        release_step.append(abs(mean - before))
    result["settle_error_pct"] = 100 * max(settle_error)
    result["settle_ns"] = 1e9 * max(settle_time)
    result["release_step_mv"] = 1e3 * max(release_step)
    return result


def main():
    header, netlist, folder, _ = environment()
    netlist = with_bench_cells(netlist, folder, ["sky130_fd_sc_hd__inv_2"])
    static = measures(run(static_deck(header, netlist), folder, "dac_static"))
    leak = measures(run(leak_deck(header, netlist), folder, "dac_leak"))
    run(transient_deck(header, netlist, folder), folder, "dac_preset")
    wave = read_wrdata(folder / "dac_preset.txt", ["vc", "v1"])
    for name, value in figures(static, leak, wave).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
