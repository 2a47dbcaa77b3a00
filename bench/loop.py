#!/usr/bin/env python3
"""Closed loop at one corner: band search and preset table on transistors, the flash preset, a
settling run with behavioural ring and dividers, and reference cycles on transistors in lock."""

import argparse
import concurrent.futures
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flashlock import encoder, kit, measure, phase  # noqa: E402
from flashlock.ngspice import SimulationError, environment, read_wrdata, run, run_counted  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "dac", "ring", "div2", "divm", "bias", "buf"]
DRIVERS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]

F_REF = 50e6
T_REF = 1 / F_REF
M_CAL = 5
M_LOOP = 10
PRESET_CYCLES = 32
STEP = 20e-12

# The controller releases a clock-to-output after a reference edge, and the divider's restart
# latency puts the first feedback edge about 2 ns after the next one with the ring at the target.
# The start must be where the fitted restart puts it at the preset's frequency, the restart at the
# target within NOMINAL_SPREAD of 2 ns, and the preset within 10%, which moves the edge by up to
# 10% of the latency.
RELEASE_LAG = 0.5e-9
INITIAL_ERROR = 2e-9
START_TOLERANCE = 0.5e-9
NOMINAL_SPREAD = 1e-9
PRESET_SPREAD = 0.1 * (1 / F_REF + INITIAL_ERROR) + START_TOLERANCE

# The whole loop on transistors took over 30 minutes of CPU at tt, so the settling run has the
# behavioural ring and dividers and its fastest signals are the 50 MHz clocks.
SETTLE_STOP = 3.2e-6
SETTLE_STEP = 200e-12

# table points: the DAC settles in the operating point, the ring and dividers start after it
TABLE_STOP = 160e-9
TABLE_SKIP = 50e-9

# transistor run: probe the divider's phase with the pump off, then close the loop. The start vc
# follows from the guess probe's feedback frequency, and the lock drift from where vc lands, so that
# probe keeps two feedback periods after 40 ns. The start probe needs one feedback edge and the
# ring's frequency, which the ring's own edges give over PROBE_CYCLES cycles once its bias has
# settled, about 30 ns after the operating point.
GUESS_STOP = 100e-9
GUESS_SKIP = 40e-9
PROBE_SKIP = 30e-9
PROBE_CYCLES = 20
PROBE_STOP = PROBE_SKIP + T_REF + 2e-9
CHECK_ERROR = 200e-12

# transistor run: reference edges in lock after the pump is enabled, then every reference edge
# 1 ns later. The last ten edges before the step give the lock figures and the step's baseline,
# the last twenty cycles the power and spur. The lock figures stand only if the phase error moves
# by less than DRIFT_LIMIT across their ten cycles, a twentieth of the lock limit. The run starts
# from the settling run's offset, not its own, and at ss_hot the filter zero's slow tail still
# moved it 5.2 ps over those cycles after 21 edges, so ten more edges pass first. The pump is enabled 30 to 50 ns into the run,
# once the ring's bias has settled.
LOCKED_START_CYCLES = 1.5
LOCKED_EDGES = 31
REFERENCE_STEP = 1e-9
STEP_BEFORE_EDGES = 10
STEP_AFTER_EDGES = 32
LOCK_CYCLES = 10
WINDOW_CYCLES = 20
DRIFT_LIMIT = 5e-12
FIRST_EDGE = 10e-9
EDGE = 100e-12
SPINE_LOAD = "200f"

# KLU runs the transistor decks in about a quarter less CPU, and from the same operating point it
# gives the default solver's edges to 0.1 ps. Its operating point is weaker (at ff_cold near the
# lock vc it needs source stepping), so with KLU a failed operating point ends the run at once,
# not in ngspice's transient operating point, and the deck runs again on the default solver. The
# settling run stays on the default solver, because at its 200 ps step KLU's round-off moves the
# feedback edges by up to 10 ps.
KLU = ".option klu"
KLU_CONTROL = "optran 1 1 1 0 0 0"
NO_OPERATING_POINT = "operating point could not be simulated"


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


def reference_source(delay, step_time=None, stop=None):
    """50 Ohm source into a kit clock buffer, as a reference from a pad would arrive. With STEP_TIME
    every edge from then on comes REFERENCE_STEP later."""
    if step_time is None:
        source = f"pulse(0 {{vdd}} {delay:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})"
    else:
        points = ["0 0"]
        for rise in reference_edges(delay, step_time, stop):
            points += [f"{rise:.6e} 0 {rise + EDGE:.6e} {{vdd}}",
                       f"{rise + T_REF / 2:.6e} {{vdd}} {rise + T_REF / 2 + EDGE:.6e} 0"]
        source = f"pwl({' '.join(points)})"
    return "\n".join([
        f"v_ref ref_src 0 {source}",
        "r_ref ref_src ref_pad 50",
        "x_ref ref_pad 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4",
    ])


def reference_edges(delay, step_time, stop):
    """Rising edges of the source, every T_REF from DELAY, those from STEP_TIME on REFERENCE_STEP later."""
    edges = delay + T_REF * np.arange(int((stop - delay) / T_REF) + 1)
    return np.where(edges >= step_time, edges + REFERENCE_STEP, edges)


def deck(title, cells_file, header, levels, changes, stop, probes, data_file, initial="",
         ref_delay=FIRST_EDGE, step=STEP, params="", step_time=None, solver=""):
    top = Path(__file__).resolve().parent.parent / "design" / "flashlock.spice"
    ports = ("ref bias_en cp_en scale0 scale1 scale2 scale3 scale4 scale5 preset code0 code1 code2 "
             "band0 band1 m0 m1 m2 m3 div_rst bypass clk_out fb inwin rst_n")
    saves = " ".join(probes)
    return f"""* {title}
.include {header}
.include {cells_file}
.include {top}

vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{reference_source(ref_delay, step_time, stop)}
{control_sources(levels | {'rst_n': 1}, changes)}
xip vdd 0 {ports} flashlock_analog
c_spine clk_out 0 {SPINE_LOAD}
x_inwin inwin 0 0 vbench vbench inwin_load sky130_fd_sc_hd__buf_2
{params}
{initial}
.option method=trap
{solver}
.save {saves}
.tran {min(step, STEP)} {stop} 0 {step}
.control
{KLU_CONTROL if solver == KLU else ""}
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


def static_levels(band, code, m, scale, preset, cp_en, div_rst):
    levels = {"bias_en": 1, "cp_en": cp_en, "preset": preset, "div_rst": div_rst, "bypass": 0}
    levels |= {f"scale{i}": b for i, b in enumerate(bits(scale, 6))}
    levels |= {f"code{i}": b for i, b in enumerate(bits(code, 3))}
    levels |= {f"band{i}": b for i, b in enumerate(bits(band, 2))}
    levels |= {f"m{i}": b for i, b in enumerate(bits(m, 4))}
    return levels


def run_solved(write, folder, name, solvers=(KLU, ""), minutes=30):
    """Run the deck that WRITE gives for a solver, on each of SOLVERS in turn until one finds the
    operating point. Returns that solver and the run's CPU seconds."""
    for solver in solvers:
        try:
            _, cpu = run_counted(write(solver), folder, name, minutes)
            return solver, cpu
        except SimulationError:
            log = folder / f"{name}.log"
            if solver == solvers[-1] or NO_OPERATING_POINT not in log.read_text():
                raise
            log.replace(folder / f"{name}_klu.log")
    raise ValueError("no solver given")


# TABLE

def settled_frequency(job):
    """Ring frequency and vc at one band and code, pump off and the DAC driving the filter, from
    the feedback clock at M = 5."""
    band, code, folder, header, cells_file, kick = job
    name = f"table_b{band}_c{code}"
    data = folder / f"{name}.dat"
    levels = static_levels(band, code, M_CAL, 0, preset=1, cp_en=0, div_rst=0)
    text = deck(name, cells_file, header, levels, {}, TABLE_STOP, ["v(fb)", "v(xip.vc)"], data, kick)
    run(text, folder, name)
    wave = read_wrdata(data, ["fb", "vc"])
    edges = measure.rising_edges(wave["time"], wave["fb"], 0.5 * supply())
    edges = edges[edges > TABLE_SKIP]
    if len(edges) < 3:
        raise SimulationError(f"{name}: the feedback clock has {len(edges)} edges after settling")
    settled = wave["time"] > TABLE_SKIP
    return band, code, 2 * M_CAL * (len(edges) - 1) / (edges[-1] - edges[0]), float(np.mean(wave["vc"][settled]))


def table(folder, header, cells_file, kick, workers):
    """Band search by the plan's rule, slowest band first, then the chosen band's eight frequencies and vc."""
    ends, chosen = {}, None
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for band in range(4):
            jobs = [(band, code, folder, header, cells_file, kick) for code in (0, 7)]
            ends |= {(b, c): (f, v) for b, c, f, v in pool.map(settled_frequency, jobs)}
            low, high = encoder.counts_from_frequencies([ends[band, 0][0]] * 7 + [ends[band, 7][0]])[6:]
            if high >= encoder.target_count(10):
                chosen = band if low <= encoder.target_count(5) else None
                break
    if chosen is None:
        raise SimulationError(f"band search found no band: {json.dumps({f'{b}/{c}': f for (b, c), (f, _) in ends.items()})}")
    jobs = [(chosen, code, folder, header, cells_file, kick) for code in range(1, 7)]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        middle = {c: (f, v) for _, c, f, v in pool.map(settled_frequency, jobs)}
    points = [ends[chosen, 0], *(middle[c] for c in range(1, 7)), ends[chosen, 7]]
    return chosen, [f for f, _ in points], [v for _, v in points], {key: f for key, (f, _) in ends.items()}


# SETTLING RUN

def release_time():
    """A clock-to-output after the reference edge that ends the preset window, as the controller releases."""
    return FIRST_EDGE + PRESET_CYCLES * T_REF + RELEASE_LAG


def start_count(restart_cycles, fb_delay, f_preset):
    """Ring cycles that the stand-in divider holds while rst is high, so that its first feedback
    edge comes the divider's fitted restart latency after rst falls, with the ring at F_PRESET."""
    values = (restart_cycles, fb_delay, f_preset)
    if not all(np.isfinite(value) for value in values) or restart_cycles <= 0 or fb_delay < 0 or f_preset <= 0:
        raise ValueError(f"restart {restart_cycles} cycles and {fb_delay} s at {f_preset} Hz is not a latency")
    return 2 * M_LOOP - restart_cycles - fb_delay * f_preset


def expected_start(restart_cycles, fb_delay, f_preset):
    """First phase error after release that the fitted restart gives with the ring at F_PRESET."""
    latency = (2 * M_LOOP - start_count(restart_cycles, fb_delay, f_preset)) / f_preset
    return RELEASE_LAG + latency - T_REF


def check_start(initial_error_ps, expected_ps, nominal_ps):
    """The settling run's first phase error against EXPECTED_PS, where the fitted restart puts it
    at the preset's frequency, and NOMINAL_PS, where it puts it at the target."""
    values = np.array([initial_error_ps, expected_ps, nominal_ps]) * 1e-12
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"start errors {values} are not all finite")
    error, expected, nominal = values
    if abs(error - expected) > START_TOLERANCE:
        raise measure.MeasurementError(f"the settling run starts {initial_error_ps:.1f} ps off, where the "
                                       f"divider's fitted restart puts {expected_ps:.1f} ps")
    if abs(nominal - RELEASE_LAG - INITIAL_ERROR) > NOMINAL_SPREAD:
        raise measure.MeasurementError(f"the divider's restart starts the loop {nominal_ps:.1f} ps off at the "
                                       f"target, not {1e12 * (RELEASE_LAG + INITIAL_ERROR):.0f} ps")
    if abs(error - nominal) > PRESET_SPREAD:
        raise measure.MeasurementError(f"the settling run starts {initial_error_ps:.1f} ps off, more than "
                                       f"{1e12 * PRESET_SPREAD:.0f} ps from {nominal_ps:.1f} ps at the target")


def curve_params(frequencies, volts):
    """The behavioural ring's tuning curve, fitted to the table run at this corner."""
    if len(frequencies) != 8 or len(volts) != 8 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise ValueError("the fit needs eight table points with rising vc")
    pairs = [f"ring_v{i}={v:.6f} ring_f{i}={f / 1e9:.6f}" for i, (f, v) in enumerate(zip(frequencies, volts))]
    return ".param " + " ".join(pairs)


def preset_controls(band, code, scale, release):
    """DAC presetting the filter at CODE with the pump off and the dividers held, all released at RELEASE."""
    levels = static_levels(band, code, M_LOOP, scale, preset=1, cp_en=0, div_rst=1)
    changes = {"preset": [(release, 0)], "cp_en": [(release, 1)], "div_rst": [(release, 0)]}
    return levels, changes


def settling_run(folder, header, netlist, band, code, scale, frequencies, volts, divider):
    release = release_time()
    cells_file = folder / "settle_cells.spice"
    cells_file.write_text(cells_text(netlist, ["ring", "div2", "divm"]))
    start = start_count(divider["restart_cycles"], divider["fb_delay"], frequencies[code])
    params = f"{curve_params(frequencies, volts)}\n.param div_m={M_LOOP}"
    levels, changes = preset_controls(band, code, scale, release)
    data = folder / "settle.dat"
    probes = ["v(ref)", "v(fb)", "v(xip.vc)", "v(xip.v1)"]
    text = deck("settling run", cells_file, header, levels, changes, SETTLE_STOP, probes, data,
                f".ic v(xip.xdivm.count)={start:.6f}", step=SETTLE_STEP, params=params)
    _, cpu = run_counted(text, folder, "settle", minutes=30)
    return release, read_wrdata(data, ["ref", "fb", "vc", "v1"]), cpu


def settle_figures(wave, vdd, release):
    ref = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    fb = measure.rising_edges(wave["time"], wave["fb"], vdd / 2)
    ref_after = ref[ref > release]
    if len(ref_after) < LOCK_CYCLES:
        raise measure.MeasurementError(f"{len(ref_after)} reference edges after release, {LOCK_CYCLES} needed")
    values = {
        "settle_error_ps": measure.lock_error_ps(ref_after, fb, cycles=LOCK_CYCLES),
        "settle_mean_error_ps": 1e12 * float(np.mean(measure.phase_errors(ref_after[-LOCK_CYCLES:], fb))),
        "initial_error_ps": 1e12 * measure.phase_errors(ref_after[:1], fb)[0],
    }
    return values, ref_after, fb


# TRANSISTOR RUN

def locked_deck(name, folder, header, cells_file, kick, band, scale, start, ref_delay, enable, stop, probes,
                solver=""):
    levels = static_levels(band, 0, M_LOOP, scale, preset=0, cp_en=0, div_rst=0)
    changes = {"cp_en": [(enable, 1)]} if enable else {}
    initial = f"{kick}\n.ic v(xip.vc)={start[0]:.6f} v(xip.v1)={start[1]:.6f}"
    data = folder / f"{name}.dat"
    return deck(name, cells_file, header, levels, changes, stop, probes, data, initial, ref_delay=ref_delay,
                solver=solver), data


def probe(folder, header, cells_file, kick, band, scale, start, name, stop):
    """Feedback, reference and ring edges with the pump off and the filter held at START (vc, v1)
    until STOP, the solver and the run's CPU seconds."""
    probes = ["v(fb)", "v(ref)", "v(xip.ck)"]
    data = folder / f"{name}.dat"
    solver, cpu = run_solved(lambda solver: locked_deck(name, folder, header, cells_file, kick, band, scale, start,
                                                        FIRST_EDGE, None, stop, probes, solver)[0],
                             folder, name)
    wave = read_wrdata(data, ["fb", "ref", "ck"])
    edges = {signal: measure.rising_edges(wave["time"], wave[signal], supply() / 2) for signal in ("fb", "ref", "ck")}
    return edges, solver, cpu


def feedback_frequency(fb, name):
    """Ring frequency from the feedback edges after GUESS_SKIP."""
    fb = fb[fb > GUESS_SKIP]
    if len(fb) < 2:
        raise SimulationError(f"{name}: {len(fb)} feedback edges with the pump off")
    return 2 * M_LOOP * (len(fb) - 1) / (fb[-1] - fb[0])


def ring_frequency(ck, name):
    """Ring frequency over PROBE_CYCLES cycles from PROBE_SKIP."""
    ck = ck[ck > PROBE_SKIP][:PROBE_CYCLES + 1]
    if len(ck) < PROBE_CYCLES + 1:
        raise SimulationError(f"{name}: {len(ck)} ring edges with the pump off")
    return PROBE_CYCLES / (ck[-1] - ck[0])


def reference_delay(fb_edges, driver, error=CHECK_ERROR):
    """Source delay of the first reference edge that puts the reference at the PFD ERROR ahead of
    the feedback clock."""
    if len(fb_edges) < 1:
        raise ValueError("no feedback edge to align to")
    return (fb_edges[0] - error - driver - EDGE / 2) % T_REF


def figures(wave, vdd, release):
    level = vdd / 2
    ref = measure.rising_edges(wave["time"], wave["ref"], level)
    fb = measure.rising_edges(wave["time"], wave["fb"], level)
    out = measure.rising_edges(wave["time"], wave["clk_out"], level)
    ref_after = ref[ref > release]
    window = ref_after[-(WINDOW_CYCLES + 1):]
    if len(window) < WINDOW_CYCLES + 1:
        raise measure.MeasurementError(f"{len(window)} reference edges after release, {WINDOW_CYCLES + 1} needed")
    values = {
        "lock_error_ps": measure.lock_error_ps(ref_after, fb, cycles=LOCK_CYCLES),
        "count_error": measure.count_error(out, ref_after, cycles=LOCK_CYCLES, per_cycle=2 * M_LOOP),
        "power_mw": measure.mean_power_mw(wave["time"], wave["ivdd"], vdd, window[0], window[-1]),
        "spur_dbc": measure.spur_dbc(out[(out >= window[0]) & (out <= window[-1])], F_REF),
        "initial_error_ps": 1e12 * measure.phase_errors(ref_after[:1], fb)[0],
    }
    if "v1" in wave:
        values["correction_sign"] = correction_sign(wave, release, ref_after, fb)
    return values, ref_after, fb


def correction_sign(wave, start, ref, fb, cycles=3):
    """+1 when the filter's integrating node moves the way that cancels the first phase error."""
    first = measure.phase_errors(ref[:1], fb)[0]
    after = ref[cycles] if len(ref) > cycles else None
    if after is None or first == 0:
        raise measure.MeasurementError("no phase error or too few cycles to judge the correction")
    moved = np.interp(after, wave["time"], wave["v1"]) - np.interp(start, wave["time"], wave["v1"])
    return int(np.sign(moved) * np.sign(first))


# START POINT, STEP RUN AND MODEL COMPARISON

def start_point(folder, header, cells_file, kick, band, scale, guess, frequencies, volts):
    """The vc and v1 at which the ring in the whole top runs at the target, from GUESS corrected by
    a probe with the pump off, and the feedback edges and reference driver delay found there."""
    target = 2 * M_LOOP * F_REF
    edges, _, first_cpu = probe(folder, header, cells_file, kick, band, scale, guess, "probe_guess", GUESS_STOP)
    f_probe = feedback_frequency(edges["fb"], "probe_guess")
    # the table's straight lines between taps miss the curve a little, so vc is moved by the
    # local slope before the phase is taken
    slope = np.interp(guess[0], volts[1:], np.diff(frequencies) / np.diff(volts))
    start = (guess[0] + (target - f_probe) / slope, guess[1] + (target - f_probe) / slope)
    edges, solver, second_cpu = probe(folder, header, cells_file, kick, band, scale, start, "probe_start", PROBE_STOP)
    fb = edges["fb"][edges["fb"] > PROBE_SKIP]
    if len(fb) < 1:
        raise SimulationError("probe_start: no feedback edge with the pump off")
    driver = edges["ref"][0] - (FIRST_EDGE + EDGE / 2)
    return {"start": start, "f_start": ring_frequency(edges["ck"], "probe_start"), "edges": fb, "driver": driver,
            "solver": solver, "cpu": first_cpu + second_cpu}


def run_times(delay, locked_edges, after_edges):
    """Pump enable, step and stop times of a run whose reference source starts at DELAY. The run
    stops at the step when AFTER_EDGES is 0."""
    enable = delay + LOCKED_START_CYCLES * T_REF
    # a quarter cycle clear of any source edge, so rounding cannot decide which edge moves
    step_time = enable + (locked_edges + 0.25) * T_REF
    stop = step_time + (after_edges + 0.25) * T_REF if after_edges else step_time
    return enable, step_time, stop


def transistor_run(name, folder, header, cells_file, kick, band, scale, point, locked_edges, after_edges):
    """Every block on transistors from the start point, with the reference placed by its delay. The
    pump is enabled, LOCKED_EDGES reference edges pass, and with AFTER_EDGES every later edge comes
    REFERENCE_STEP late."""
    delay, start = point["delay"], point["start"]
    enable, step_time, stop = run_times(delay, locked_edges, after_edges)
    probes = ["v(ref)", "v(fb)", "v(clk_out)", "v(xip.vc)", "v(xip.v1)", "i(vip)"]
    levels = static_levels(band, 0, M_LOOP, scale, preset=0, cp_en=0, div_rst=0)
    initial = f"{kick}\n.ic v(xip.vc)={start[0]:.6f} v(xip.v1)={start[1]:.6f}"
    data = folder / f"{name}.dat"
    # The operating point is the start probe's, with the divider's state found there, so it stays on
    # the start probe's solver.
    text = deck(name, cells_file, header, levels, {"cp_en": [(enable, 1)]}, stop, probes, data, initial,
                ref_delay=delay, step_time=step_time if after_edges else None, solver=point["solver"])
    _, cpu = run_counted(text, folder, name, minutes=40)
    wave = read_wrdata(data, ["ref", "fb", "clk_out", "vc", "v1", "ivdd"])
    return point | {"wave": wave, "enable": enable, "step_time": step_time, "stop": stop, "cpu": cpu}


def drift(errors, cycles=LOCK_CYCLES):
    """Change of the phase error across its last CYCLES values, from a least-squares line through them."""
    cycles = measure._count("cycles", cycles)
    values = measure._samples("phase errors", errors, max(cycles, 2))[-cycles:]
    slope = np.polyfit(np.arange(cycles), values, 1)[0]
    return float(slope * (cycles - 1))


def locked_figures(wave, vdd, enable, stop):
    """Lock error, count, drift, power and spur over the cycles between ENABLE and STOP."""
    level = vdd / 2
    ref = measure.rising_edges(wave["time"], wave["ref"], level)
    fb = measure.rising_edges(wave["time"], wave["fb"], level)
    out = measure.rising_edges(wave["time"], wave["clk_out"], level)
    ahead = ref[(ref > enable) & (ref < stop)]
    window = ahead[-(WINDOW_CYCLES + 1):]
    if len(window) < WINDOW_CYCLES + 1:
        raise measure.MeasurementError(f"{len(ahead)} reference edges in lock, {WINDOW_CYCLES + 1} needed")
    errors = measure.phase_errors(ahead[-LOCK_CYCLES:], fb)
    return {
        "lock_error_ps": measure.lock_error_ps(ahead, fb, cycles=LOCK_CYCLES),
        "lock_drift_ps": 1e12 * abs(drift(errors)),
        "count_error": measure.count_error(out, ahead, cycles=LOCK_CYCLES, per_cycle=2 * M_LOOP),
        "power_mw": measure.mean_power_mw(wave["time"], wave["ivdd"], vdd, window[0], window[-1]),
        "spur_dbc": measure.spur_dbc(out[(out >= window[0]) & (out <= window[-1])], F_REF),
        "locked_mean_error_ps": 1e12 * float(np.mean(measure.phase_errors(ahead[-STEP_BEFORE_EDGES:], fb))),
    }


def check_settled(drift_ps):
    """The lock figures stand only if the phase error has stopped drifting across their cycles."""
    if not drift_ps <= 1e12 * DRIFT_LIMIT:
        raise measure.MeasurementError(f"the phase error drifts {drift_ps:.1f} ps over the last {LOCK_CYCLES} "
                                       f"cycles before the step, {1e12 * DRIFT_LIMIT:.0f} ps allowed")


def check(values):
    """The bench's own conditions on a finished run, after its figures are printed."""
    check_start(values["initial_error_ps"], values["start_expected_ps"], values["start_nominal_ps"])
    check_settled(values["lock_drift_ps"])


def model_step_deck(model, params, osdi, vdd, band, scale, start, delay, enable, step_time, stop, data, pump):
    """The model at the transistor run's vc, v1 and cp_scale, with the same reference and step."""
    levels = static_levels(band, 0, M_LOOP, scale, preset=0, cp_en=0, div_rst=0)
    lines = [f"v_{name} {name} 0 {level * vdd:.4f}" for name, level in levels.items() if name != "cp_en"]
    enable_level = [(0.0, 0), (enable, 0), (enable + EDGE, 1)] if pump else [(0.0, 0)]
    lines.append("v_cp_en cp_en 0 pwl(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in enable_level) + ")")
    points = ["0 0"]
    for rise in reference_edges(delay, step_time, stop):
        points.append(f"{rise:.6e} 0 {rise + EDGE:.6e} {vdd} {rise + T_REF / 2:.6e} {vdd} {rise + T_REF / 2 + EDGE:.6e} 0")
    ports = model.PORTS
    return f"""* flashlock model: reference step from lock
{model.parameter_lines(params)}
.include {model.ROOT / "model" / "flashlock_model.spice"}
vip vdd 0 {vdd}
vref ref 0 pwl({" ".join(points)})
{chr(10).join(lines)}
xmodel vdd 0 {ports} flashlock_model
.ic v(xmodel.vc)={start[0]:.6f} v(xmodel.v1)={start[1]:.6f}
.save v(ref) v(fb) v(xmodel.vc)
.control
{osdi}
tran 1n {stop:.6e} 0 1n
wrdata {data} v(ref) v(fb) v(xmodel.vc)
.endc
.end
"""


def model_step(model, params, osdi, folder, vdd, band, scale, stepped, first_error):
    """The model from the same vc and v1, its reference placed so that the first edge after the
    pump is enabled meets the same phase error as on transistors, then the same step."""
    enable, step_time, stop = stepped["enable"], stepped["step_time"], stepped["stop"]
    # pump off: where the model's feedback edges fall
    data = folder / "model_probe.dat"
    text = model_step_deck(model, params, osdi, vdd, band, scale, stepped["start"], stepped["delay"], enable, stop,
                           enable + 2 * T_REF, data.name, pump=False)
    _, probe_cpu = run_counted(text, folder, "model_probe")
    wave = read_wrdata(data, ["ref", "fb", "vc"])
    fb = measure.rising_edges(wave["time"], wave["fb"], vdd / 2)
    fb = fb[fb > enable]
    if fb.size == 0:
        raise SimulationError("the model gives no feedback edge after the pump is enabled")
    # the model has no reference buffer, so its source edge takes the place of the transistor
    # run's edge at the PFD
    source = stepped["delay"] + T_REF * math.floor((stepped["ref_first"] - stepped["delay"]) / T_REF)
    shift = (fb[0] - first_error - EDGE / 2) - source
    delay = stepped["delay"] + shift
    data = folder / "model_step.dat"
    text = model_step_deck(model, params, osdi, vdd, band, scale, stepped["start"], delay, enable + shift,
                           step_time + shift, stop + shift, data.name, pump=True)
    _, step_cpu = run_counted(text, folder, "model_step")
    wave = read_wrdata(data, ["ref", "fb", "vc"])
    ref = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    fb = measure.rising_edges(wave["time"], wave["fb"], vdd / 2)
    ref = ref[ref > enable + shift]
    return ref, measure.phase_errors(ref, fb), step_time + shift, probe_cpu + step_cpu


def compare(header, netlist, folder, vdd, blocks, model, workers=3):
    """Settling run from the flash preset beside the start probes, then the transistor run from the
    fitted lock point and the settled phase error, and the model with the same step."""
    kick = ".ic v(xip.xring.n0)=0"
    cells_file = folder / "loop_cells.spice"
    cells_file.write_text(cells_text(netlist, []))
    band = blocks["band"]
    ring = blocks["ring"]
    volts = blocks["dac"]["taps"]
    from flashlock import fit
    frequencies = [fit.evaluate(ring["curves"][band], v, ring["centre"], ring["low"], ring["high"]) for v in volts]
    counts = encoder.counts_from_frequencies(frequencies)
    code, scale = encoder.preset_choice(counts, M_LOOP, folder=folder / "encoder")
    # the pump and charge fits ran at the scale that the controller picks from the fitted table
    if scale != blocks["scale"]:
        raise SimulationError(f"the controller picks cp_scale {scale} here and {blocks['scale']} in the block fit")
    # in lock no current flows through the filter's resistor, so v1 starts at vc
    guess = (blocks["lock_vc"], blocks["lock_vc"])

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        settling = pool.submit(settling_run, folder, header, netlist, band, code, scale, frequencies, volts,
                               blocks["divider"])
        point = pool.submit(start_point, folder, header, cells_file, kick, band, scale, guess, frequencies,
                            volts).result()
        release, settle_wave, settle_cpu = settling.result()
        settle, ref, fb = settle_figures(settle_wave, vdd, release)
        restart = (blocks["divider"]["restart_cycles"], blocks["divider"]["fb_delay"])
        start_expected_ps = 1e12 * expected_start(*restart, frequencies[code])
        start_nominal_ps = 1e12 * expected_start(*restart, 2 * M_LOOP * F_REF)
        check_start(settle["initial_error_ps"], start_expected_ps, start_nominal_ps)

        # The transistor run starts at the settling run's offset rather than at zero. The two runs
        # need not settle to the same offset, and the drift check judges whatever is left.
        settled_error = 1e-12 * settle["settle_mean_error_ps"]
        point["delay"] = reference_delay(point["edges"], point["driver"], error=settled_error)
        stepped = pool.submit(transistor_run, "step", folder, header, cells_file, kick, band, scale, point,
                              LOCKED_EDGES, STEP_AFTER_EDGES).result()

        wave = stepped["wave"]
        ref_tr = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
        fb_tr = measure.rising_edges(wave["time"], wave["fb"], vdd / 2)
        ref_tr = ref_tr[ref_tr > stepped["enable"]]
        errors_tr = measure.phase_errors(ref_tr, fb_tr)
        step_tr = stepped["step_time"]
        stepped["ref_first"] = ref_tr[0]

        # The ring in the whole top runs a few tenths of a percent off the ring bench at one vc, which
        # would start the model off frequency and drift its phase through the cycles before the step.
        # Its curve is anchored at the frequency that the probe with the pump off measured at the start vc.
        ring = dict(blocks["ring"])
        ring["curves"] = list(ring["curves"])
        ring["curves"][band] = fit.anchored(ring["curves"][band], stepped["start"][0], stepped["f_start"],
                                            ring["centre"], ring["low"], ring["high"])
        params = model.parameters(vdd, model.padded(ring, band), blocks["pump"], blocks["charge"], blocks["dac"],
                                  model.loop_filter(blocks), blocks["divider"], blocks["vc_load"]["pole_hz"])
        osdi, _ = model.compile_models(folder / "model")
        ref_model, errors_model, step_model, model_cpu = pool.submit(
            model_step, model, params, osdi, folder, vdd, band, scale, stepped, errors_tr[0]).result()

    agreement = phase.step_error_pct((ref_tr, errors_tr, step_tr), (ref_model, errors_model, step_model),
                                     REFERENCE_STEP, STEP_BEFORE_EDGES, STEP_AFTER_EDGES)
    np.savetxt(folder / "step_error.txt", np.column_stack([ref_tr - ref_tr[0], errors_tr]),
               header="transistor run: ref_edge_s from the first after enable, phase_error_s")
    np.savetxt(folder / "model_step_error.txt", np.column_stack([ref_model - ref_model[0], errors_model]),
               header="model: ref_edge_s from the first after enable, phase_error_s")

    locked = locked_figures(wave, vdd, stepped["enable"], step_tr)
    np.savetxt(folder / "phase_error.txt", np.column_stack([ref, measure.phase_errors(ref, fb)]),
               header="settling run: ref_edge_s phase_error_s")
    values = {
        "lock_error_ps": max(settle["settle_error_ps"], locked["lock_error_ps"]),
        "settle_error_ps": settle["settle_error_ps"],
        "settle_mean_error_ps": settle["settle_mean_error_ps"],
        "initial_error_ps": settle["initial_error_ps"],
        "start_expected_ps": start_expected_ps,
        "start_nominal_ps": start_nominal_ps,
        "locked_error_ps": locked["lock_error_ps"],
        "lock_drift_ps": locked["lock_drift_ps"],
        "count_error": locked["count_error"],
        "power_mw": locked["power_mw"],
        "spur_dbc": locked["spur_dbc"],
        "locked_mean_error_ps": locked["locked_mean_error_ps"],
        "model_mean_error_ps": 1e12 * float(np.mean(errors_model[ref_model < step_model][-STEP_BEFORE_EDGES:])),
        "step_error_pct": agreement,
        "preset_code": code,
        "cp_scale": scale,
        "settle_cpu_s": settle_cpu,
        "probe_cpu_s": point["cpu"],
        "step_cpu_s": stepped["cpu"],
        "model_step_cpu_s": model_cpu,
    }
    record = values | {"band": band, "code": code, "release_s": release, "start_v": stepped["start"],
                       "start_hz": stepped["f_start"], "guess_v": guess,
                       "solver": "klu" if stepped["solver"] == KLU else "default"}
    (folder / "loop.json").write_text(json.dumps(record, indent=1))
    return values


# WHOLE LOOP ON TRANSISTORS

def whole_run(folder, header, cells_file, kick, band, code, scale):
    """The whole loop on transistors from the preset, as the split stands in for. Not run in CI."""
    release = release_time()
    levels, changes = preset_controls(band, code, scale, release)
    data = folder / "whole.dat"
    probes = ["v(ref)", "v(fb)", "v(clk_out)", "v(xip.vc)", "v(xip.v1)", "i(vip)"]
    text = deck("whole loop", cells_file, header, levels, changes, SETTLE_STOP, probes, data, kick)
    _, cpu = run_counted(text, folder, "whole", minutes=120)
    return release, read_wrdata(data, ["ref", "fb", "clk_out", "vc", "v1", "ivdd"]), cpu


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--whole", action="store_true", help="run the whole loop on transistors from the preset")
    args = parser.parse_args()
    if not args.whole:
        # the loop bench proper fits its blocks first, so it runs from the model bench's script
        import model
        return model.main(["--loop", "--workers", str(args.workers)])

    header, netlist, folder, _ = environment()
    vdd = supply()
    kick = ".ic v(xip.xring.n0)=0"
    # every block on transistors, for the table, the transistor run and the whole loop
    cells_file = folder / "loop_cells.spice"
    cells_file.write_text(cells_text(netlist, []))

    band, frequencies, volts, ends = table(folder, header, cells_file, kick, args.workers)
    counts = encoder.counts_from_frequencies(frequencies)
    code, scale = encoder.preset_choice(counts, M_LOOP, folder=folder / "encoder")

    if args.whole:
        release, wave, cpu = whole_run(folder, header, cells_file, kick, band, code, scale)
        values, ref, fb = figures(wave, vdd, release)
        np.savetxt(folder / "whole_error.txt", np.column_stack([ref, measure.phase_errors(ref, fb)]),
                   header="whole loop on transistors: ref_edge_s phase_error_s")
        print(f"chosen_band = {band}")
        print(f"preset_code = {code}")
        print(f"cp_scale = {scale}")
        print(f"whole_cpu_s = {cpu:.1f}")
        for name, value in values.items():
            print(f"whole_{name} = {value:.6g}")
        return



if __name__ == "__main__":
    main()
