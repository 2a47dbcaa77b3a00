#!/usr/bin/env python3
"""Transistor loop at one corner: band search, preset table, flash preset and lock at M = 10."""

import argparse
import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flashlock import encoder, kit, measure  # noqa: E402
from flashlock.ngspice import SimulationError, environment, read_wrdata, run  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "dac", "ring", "div2", "divm", "bias", "buf"]
DRIVERS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]

F_REF = 50e6
T_REF = 1 / F_REF
M_CAL = 5
M_LOOP = 10
SCALE_LOOP = round(3.1 * M_LOOP)
PRESET_CYCLES = 32
INITIAL_ERROR = 2e-9
STOP = 4e-6
STEP = 20e-12
FIRST_EDGE = 10e-9
EDGE = 100e-12
SPINE_LOAD = "200f"

# divm's first feedback edge follows the (M+1)th clk edge after rst falls, so M to M+1 clk
# periods and a clock-to-output delay later; the bench aims at the middle
DIVM_LATENCY = M_LOOP + 0.5
DIVM_DELAY = 0.52e-9


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def control_sources(levels, changes=None):
    """Bench controls through kit buffers with real edges: static LEVELS, or PWL CHANGES (time, level)."""
    changes = changes or {}
    if set(changes) - set(levels):
        raise ValueError(f"changes for unknown controls: {sorted(set(changes) - set(levels))}")
    lines = []
    for name, level in levels.items():
        if name in changes:
            points = [(0.0, level)]
            for moment, new in changes[name]:
                points += [(moment, points[-1][1]), (moment + EDGE, new)]
            pwl = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)
            lines.append(f"v_{name} {name}_src 0 pwl({pwl})")
        else:
            lines.append(f"v_{name} {name}_src 0 {{{level}*vdd}}")
        lines.append(f"x_{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def reference_source(delay):
    # 50 Ohm source into a kit clock buffer, as a reference from a pad would arrive
    return "\n".join([
        f"v_ref ref_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
        "r_ref ref_src ref_pad 50",
        "x_ref ref_pad 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4",
    ])


def deck(title, cells_file, header, levels, changes, stop, probes, data_file, initial=""):
    top = Path(__file__).resolve().parent.parent / "design" / "flashlock.spice"
    ports = ("ref bias_en cp_en scale0 scale1 scale2 scale3 scale4 scale5 preset code0 code1 code2 "
             "band0 band1 m0 m1 m2 m3 div_rst bypass clk_out fb inwin")
    saves = " ".join(probes)
    return f"""* {title}
.include {header}
.include {cells_file}
.include {top}

vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{reference_source(FIRST_EDGE)}
{control_sources(levels, changes)}
xip vdd 0 {ports} flashlock_analog
c_spine clk_out 0 {SPINE_LOAD}
x_inwin inwin 0 0 vbench vbench inwin_load sky130_fd_sc_hd__buf_2
{initial}
.option method=trap
.save {saves}
.tran {STEP} {stop} 0 {STEP}
.control
run
wrdata {data_file} {saves}
.endc
.end
"""


def cells_text(netlist, behavioural):
    """The leaf cells, with BEHAVIOURAL ones swapped for bench stand-ins."""
    text = Path(netlist).read_text()
    if behavioural:
        text = kit.without(text, behavioural)
        models = (Path(__file__).resolve().parent / "behavioural.spice").read_text()
        keep = kit.without(models, [cell for cell in CELLS if cell not in behavioural])
        text += "\n" + keep
    return text + kit.subcircuits(DRIVERS, text)


def static_levels(band, code, m, preset, cp_en, div_rst):
    levels = {"bias_en": 1, "cp_en": cp_en, "preset": preset, "div_rst": div_rst, "bypass": 0}
    levels |= {f"scale{i}": b for i, b in enumerate(bits(SCALE_LOOP, 6))}
    levels |= {f"code{i}": b for i, b in enumerate(bits(code, 3))}
    levels |= {f"band{i}": b for i, b in enumerate(bits(band, 2))}
    levels |= {f"m{i}": b for i, b in enumerate(bits(m, 4))}
    return levels


# TABLE

def settled_frequency(job):
    """Ring frequency at one band and code, pump off and the DAC driving the filter, from the feedback clock at M = 5."""
    band, code, folder, header, cells_file, kick = job
    name = f"table_b{band}_c{code}"
    data = folder / f"{name}.dat"
    levels = static_levels(band, code, M_CAL, preset=1, cp_en=0, div_rst=0)
    text = deck(name, cells_file, header, levels, {}, 250e-9, ["v(fb)", "v(xip.ck)"], data, kick)
    run(text, folder, name)
    wave = read_wrdata(data, ["fb", "ck"])
    edges = measure.rising_edges(wave["time"], wave["fb"], 0.5 * float(os.environ.get("SIGNOFF_VDD", 1.8)))
    edges = edges[edges > 60e-9]
    if len(edges) < 4:
        raise SimulationError(f"{name}: the feedback clock has {len(edges)} edges after settling")
    return band, code, 2 * M_CAL * (len(edges) - 1) / (edges[-1] - edges[0])


def table(folder, header, cells_file, kick, workers):
    """Band search by the plan's rule, then the chosen band's eight counts."""
    jobs = [(band, code, folder, header, cells_file, kick) for band in range(4) for code in (0, 7)]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        ends = {(b, c): f for b, c, f in pool.map(settled_frequency, jobs)}
    chosen = None
    for band in range(4):
        low, high = encoder.counts_from_frequencies([ends[band, 0]] * 7 + [ends[band, 7]])[6:]
        if high >= 160 and low <= 80:
            chosen = band
            break
    if chosen is None:
        raise SimulationError(f"band search found no band: {json.dumps({f'{b}/{c}': f for (b, c), f in ends.items()})}")
    jobs = [(chosen, code, folder, header, cells_file, kick) for code in range(1, 7)]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        middle = {c: f for _, c, f in pool.map(settled_frequency, jobs)}
    frequencies = [ends[chosen, 0], *(middle[c] for c in range(1, 7)), ends[chosen, 7]]
    return chosen, frequencies, ends


# LOOP

def release_time(f_preset):
    """Release just after a reference edge, so that the first feedback edge lands INITIAL_ERROR after the next one."""
    if not (np.isfinite(f_preset) and f_preset > 0):
        raise ValueError(f"preset frequency {f_preset} is not finite and positive")
    delay = DIVM_LATENCY * 2 / f_preset + DIVM_DELAY
    preset_end = FIRST_EDGE + PRESET_CYCLES * T_REF
    offset = (T_REF + INITIAL_ERROR - delay) % T_REF
    return preset_end + offset


def lock_run(folder, header, cells_file, kick, band, code, f_preset):
    release = release_time(f_preset)
    levels = static_levels(band, code, M_LOOP, preset=1, cp_en=0, div_rst=1)
    changes = {"preset": [(release, 0)], "cp_en": [(release, 1)], "div_rst": [(release, 0)]}
    data = folder / "loop.dat"
    probes = ["v(ref)", "v(fb)", "v(clk_out)", "v(xip.vc)", "i(vip)"]
    text = deck("loop", cells_file, header, levels, changes, STOP, probes, data, kick)
    started = time.process_time()
    run(text, folder, "loop", minutes=60)
    return release, read_wrdata(data, ["ref", "fb", "clk_out", "vc", "ivdd"]), time.process_time() - started


def figures(wave, vdd, release):
    level = vdd / 2
    ref = measure.rising_edges(wave["time"], wave["ref"], level)
    fb = measure.rising_edges(wave["time"], wave["fb"], level)
    out = measure.rising_edges(wave["time"], wave["clk_out"], level)
    ref_after = ref[ref > release]
    window = ref_after[-21:]
    if len(window) < 21:
        raise measure.MeasurementError(f"{len(window)} reference edges after release, 21 needed")
    values = {
        "lock_error_ps": measure.lock_error_ps(ref_after, fb, cycles=10),
        "count_error": measure.count_error(out, ref_after, cycles=10, per_cycle=2 * M_LOOP),
        "power_mw": measure.mean_power_mw(wave["time"], wave["ivdd"], vdd, window[0], window[-1]),
        "spur_dbc": measure.spur_dbc(out[(out >= window[0]) & (out <= window[-1])], F_REF),
        "initial_error_ps": 1e12 * measure.phase_errors(ref_after[:1], fb)[0],
    }
    return values, ref_after, fb


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="comma-separated cells to replace by bench stand-ins")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        parser.error(f"no such cell: {', '.join(sorted(unknown))}")

    header, netlist, folder, _ = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    cells_file = folder / "loop_cells.spice"
    cells_file.write_text(cells_text(netlist, behavioural))
    kick = "" if "ring" in behavioural else ".ic v(xip.xring.n0)=0"

    band, frequencies, ends = table(folder, header, cells_file, kick, args.workers)
    counts = encoder.counts_from_frequencies(frequencies)
    code = encoder.preset_code(counts, M_LOOP, folder=folder / "encoder")
    f_preset = frequencies[code]

    release, wave, cpu = lock_run(folder, header, cells_file, kick, band, code, f_preset)
    values, ref, fb = figures(wave, vdd, release)

    record = {"band": band, "frequencies_hz": frequencies, "band_ends_hz": {f"{b}/{c}": f for (b, c), f in ends.items()},
              "counts": counts, "code": code, "release_s": release, "cpu_s": cpu, "behavioural": behavioural, **values}
    (folder / "loop.json").write_text(json.dumps(record, indent=1))
    errors = measure.phase_errors(ref, fb)
    np.savetxt(folder / "phase_error.txt", np.column_stack([ref, errors]), header="ref_edge_s phase_error_s")

    print(f"chosen_band = {band}")
    for index, count in enumerate(counts):
        print(f"count{index} = {count}")
    print(f"preset_code = {code}")
    print(f"preset_error_pct = {100 * abs(f_preset / (2 * M_LOOP * F_REF) - 1):.3f}")
    print(f"loop_cpu_s = {cpu:.1f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
