#!/usr/bin/env python3
import argparse
import contextlib
import csv
import json
import math
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flashlock import kit, noise, scale, top  # noqa: E402
from flashlock.measure import rising_edges  # noqa: E402
from flashlock.ngspice import SimulationError, environment, read_wrdata, run  # noqa: E402
from flashlock.rawfile import read_ascii  # noqa: E402

F_OUT = 1e9
STAGES = 3
DRIVERS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"]
NEEDED = ["cp", "lpf", "bias", "ring", "div2", "buf"]

# In lock both pump switches conduct for the PFD's reset pulse, 300 ps by design; a caller with a
# measured pulse passes it as pulse_s.
PUMP_PULSE = 300e-12
SWEEP = "dec 10 1k 1g"

# ring kicks: about 1% of q_max each, spread over the cycle by a kick period that is not a whole
# number of ring periods, each a trapezoid with ramps of a quarter of its width
KICKS = 20                # 30 kicks gave the same jitter within 0.04% at ff_cold
KICK_CYCLES = 6
KICK_SKIP = 2
START_CYCLES = 30
KICK_CHARGE = 1.4e-15
KICK_WIDTH = 4e-12
STEPS_PER_CYCLE = 200

# frozen points of the cycle for the ring's device noise
FROZEN = 12

GRID = np.logspace(3, 8, 251)
SOURCES = ("pump", "filter", "ring_white", "ring_flicker")


# DECKS

def vdd_of(header):
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise SimulationError(f"{header} sets no vdd parameter")
    return float(match.group(1))


def temperature_of(header):
    match = re.search(r"(?im)^\s*\.temp\s+([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise SimulationError(f"{header} sets no temperature")
    return float(match.group(1))


def bits(value, width):
    value = int(value)
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def drivers(levels, vdd):
    lines = []
    for name, level in levels.items():
        lines.append(f"v_{name} {name}_src 0 dc {level * vdd:.4f}")
        lines.append(f"x_{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def pump_deck(header, netlist, lock, vdd):
    levels = {"bias_en": 1, "cp_en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels |= {f"scale{i}": b for i, b in enumerate(bits(lock["cp_scale"], 6))}
    scales = " ".join(f"scale{i}" for i in range(6))
    return f"""* pump and filter noise at the lock point
.include {header}
.include {netlist}

vip vdd 0 {vdd}
vbench vbench 0 {vdd}
{drivers(levels, vdd)}

* BLOCKS
xbias vdd 0 bias_en icp iring iamp bias
xcp vdd 0 up upb dn dnb cp_en {scales} icp iamp vc cp
xlpf vc v1 0 lpf
* the ring's input diode on iring
xmiring iring iring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1

* WIRE LOADS
{top.wire_loads(["vc", "v1", "up", "upb", "dn", "dnb", "icp", "iring", "iamp"])}

* vc is held at the lock point, and the noise current into the hold is read as a voltage
vhold hold 0 dc {lock["vc"]:.5f} ac 1
vsense hold vc 0
hsense isense 0 vsense 1

.control
set filetype=ascii
noise v(isense) vhold {SWEEP} 1
setplot noise1
write pump_on.raw
alter v_up dc=0
alter v_upb dc={vdd}
alter v_dn dc=0
alter v_dnb dc={vdd}
noise v(isense) vhold {SWEEP} 1
setplot noise3
write pump_off.raw
.endc
.end
"""


def ring_section(lock, vdd, vc_line):
    band = bits(lock["band"], 2)
    return f"""vip vdd 0 {vdd}
vbench vbench 0 {vdd}

* CONTROLS
xen 0 0 0 vbench vbench en sky130_fd_sc_hd__inv_2
xband0 {"0" if band[0] else "vbench"} 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_2
xband1 {"0" if band[1] else "vbench"} 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_2
cw_band0 band0 0 2f
cw_band1 band1 0 2f

* CONTROL VOLTAGE
{vc_line}
cw_vc vc 0 15f

* BIAS
xbias vdd 0 en icp iring iamp bias
* input diodes of the pump and of its replica amplifier
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xmiamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
cw_icp icp 0 12f
cw_iring iring 0 12f
cw_iamp iamp 0 12f

* RING AND ITS LOADS
xring vdd 0 vc band0 band1 iring ck ring
cw_ck ck 0 6f
xdiv vdd 0 ck q div2
cw_q q 0 3f
xdiv_load q 0 0 vbench vbench q_load sky130_fd_sc_hd__inv_2
xbuf vdd 0 ck 0 bypass rst_n clk_out buf
xbypass 0 0 0 vbench vbench bypass sky130_fd_sc_hd__inv_2
xrst_n 0 0 0 vbench vbench rst_n sky130_fd_sc_hd__inv_2
cspine clk_out 0 200f
"""


def kick_times(period):
    first = START_CYCLES * period
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    return first + spacing * np.arange(KICKS)


def kick_points(times):
    """PWL points (s, A) of a trapezoid of KICK_CHARGE starting at each of TIMES. Its ramps take a
    quarter of the width each, so the top is KICK_CHARGE over three quarters of the width."""
    height = KICK_CHARGE / (0.75 * KICK_WIDTH)
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + KICK_WIDTH / 4, height), (start + 3 * KICK_WIDTH / 4, height),
                   (start + KICK_WIDTH, 0.0)]
    return points


def kick_deck(header, netlist, lock, vdd, data_file):
    period = 1 / (lock["n"] * lock["f_ref_hz"])
    times = kick_times(period)
    points = " ".join(f"{time:.9e} {current:.6e}" for time, current in kick_points(times))
    stop = times[-1] + (KICK_CYCLES + 1) * period
    step = period / STEPS_PER_CYCLE
    vc_line = f"vtap tap 0 dc {lock['vc']:.5f}\nrtap tap vc 1k\ncfilter vc 0 2p"
    return f"""* ring impulse sensitivity from charge kicks on n0
.include {header}
.include {netlist}

{ring_section(lock, vdd, vc_line)}
* KICKS
ikick 0 xring.n0 pwl({points})

* Started from its balance point, a ring in a noiseless run can stay there, so n0 is held low
* for the operating point and released.
.ic v(xring.n0)=0
.option method=trap
.save v(ck) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.nbias) v(xring.pbias)
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
wrdata {data_file} v(ck) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.nbias) v(xring.pbias)
.endc
.end
""", times


def frozen_deck(header, netlist, lock, vdd, points, biases):
    """Ring frozen by sources at POINTS (n0, n1, n2) of its cycle, with its starver gates held too,
    so that the noise current into n0 is that of the stage that drives it."""
    vc_line = f"vtap vc 0 dc {lock['vc']:.5f}"
    first = points[0]
    lines = [f"""* ring device noise at points of its cycle
.include {header}
.include {netlist}

{ring_section(lock, vdd, vc_line)}
* FROZEN NODES
vhold0 hold0 0 dc {first[0]:.5f} ac 1
vsense0 hold0 xring.n0 0
hsense0 isense0 0 vsense0 1
vhold1 xring.n1 0 dc {first[1]:.5f}
vhold2 xring.n2 0 dc {first[2]:.5f}
vholdn xring.nbias 0 dc {biases[0]:.5f}
vholdp xring.pbias 0 dc {biases[1]:.5f}

.control
set filetype=ascii"""]
    for index, (n0, n1, n2) in enumerate(points):
        lines += [f"alter vhold0 dc={n0:.5f}", f"alter vhold1 dc={n1:.5f}", f"alter vhold2 dc={n2:.5f}",
                  f"noise v(isense0) vhold0 {SWEEP} 1", f"setplot noise{2 * index + 1}", f"write frozen_{index:02d}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias_deck(header, netlist, lock, vdd, point):
    """The bias chain's noise referred to vc through the starver gates, and the capacitance of n0
    with the ring stopped with n0 low and with n0 high."""
    vc_line = f"vtap vc 0 dc {lock['vc']:.5f} ac 1"
    n0, n1, n2 = point
    return f"""* ring bias noise referred to vc, and the capacitance of n0
.include {header}
.include {netlist}

{ring_section(lock, vdd, vc_line)}
* FROZEN NODES
vhold1 xring.n1 0 dc {n1:.5f}
vhold2 xring.n2 0 dc {n2:.5f}
iprobe 0 xring.n0 dc 0 ac 0

.control
set filetype=ascii
noise v(xring.nbias) vtap {SWEEP} 1
setplot noise1
write bias_n.raw
noise v(xring.pbias) vtap {SWEEP} 1
setplot noise3
write bias_p.raw
alter vtap ac=0
alter iprobe ac=1
alter vhold2 dc={vdd:.4f}
ac lin 1 1e9 1e9
write node_low.raw
alter vhold2 dc=0
alter vhold1 dc={vdd:.4f}
ac lin 1 1e9 1e9
write node_high.raw
.endc
.end
"""


# READING

def noise_plot(path):
    """Frequency and every noise vector of the spectral-density plot in PATH, as PSDs (unit^2/Hz)."""
    plots = read_ascii(path)
    if len(plots) != 1 or "noise spectral density" not in plots[0][0].lower():
        raise SimulationError(f"{path}: expected one noise spectral density plot, got {[name for name, _ in plots]}")
    vectors = plots[0][1]
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise SimulationError(f"{path}: no frequency or onoise_spectrum")
    frequency = np.real(vectors.pop("frequency"))
    return frequency, {name: np.real(values) ** 2 for name, values in vectors.items()}


def device_parts(vectors):
    """Each device's total output noise and its flicker part, keyed by device name. ngspice names a
    device's vector onoise_NAME or onoise.NAME, and its parts (thermal, 1overf, id, rd ...) NAME_PART
    or NAME.PART, so a part is a name that is another name with one more separated word."""
    names = {}
    for vector in vectors:
        if vector in ("onoise_spectrum", "inoise_spectrum") or not vector.startswith(("onoise_", "onoise.")):
            continue
        names[vector[len("onoise_"):]] = vector
    devices = [name for name in names
               if not any(separator in name and name.rsplit(separator, 1)[0] in names for separator in "_.")]
    if not devices:
        raise SimulationError("the noise plot names no device")
    parts = {}
    for device in devices:
        total = vectors[names[device]]
        flicker = next((vectors[names[device + separator + "1overf"]] for separator in "_."
                        if device + separator + "1overf" in names), np.zeros_like(total))
        parts[device] = (total, np.minimum(flicker, total))
    return parts


def holds(device, key):
    """Whether the dotted instance path KEY (say xring.x1) names DEVICE or one of its parents, so
    that xring.x1 does not take in xring.x10."""
    parts, wanted = device.lower().split("."), [word for word in key.lower().split(".") if word]
    return any(parts[start:start + len(wanted)] == wanted for start in range(len(parts) - len(wanted) + 1))


def grouped(vectors, groups):
    """Total and flicker PSD of each group, a group being the devices that one of its keys (an
    instance path) names; the rest fall in 'other'. A key that names no device fails."""
    parts = device_parts(vectors)
    size = next(iter(parts.values()))[0].size
    sums = {name: [np.zeros(size), np.zeros(size)] for name in [*groups, "other"]}
    unmatched = {key for keys in groups.values() for key in keys}
    for device, (total, flicker) in parts.items():
        group = "other"
        for name, keys in groups.items():
            matched = [key for key in keys if holds(device, key)]
            if matched:
                group = name
                unmatched -= set(matched)
                break
        sums[group][0] = sums[group][0] + total
        sums[group][1] = sums[group][1] + flicker
    if unmatched:
        raise SimulationError(f"the noise plot has no device under {sorted(unmatched)}")
    return sums


# STAGE DEVICES

def subcircuit_lines(text, cell):
    """Element lines of subcircuit CELL in netlist TEXT, continuations joined, comments dropped and
    spaces around = taken out."""
    lines, inside, found = [], False, 0
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise SimulationError(f"a subcircuit opens inside {cell}")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found += inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside:
            lines.append(re.sub(r"\s*=\s*", "=", line))
    if found != 1:
        raise SimulationError(f"the netlist defines subcircuit {cell} {found} times")
    return lines


def transistors(lines):
    """Name, kind (p or n), gate and both channel ends of every kit MOSFET among the element LINES."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word.lower())
        if not positional:
            continue
        model = positional[-1].rsplit("__", 1)[-1]
        kind = "p" if model.startswith("pfet") else "n" if model.startswith("nfet") else None
        if kind is None:
            continue
        if len(positional) != 5:
            raise SimulationError(f"{words[0]} ({positional[-1]}) has {len(positional) - 1} nodes, not drain, gate, source and body")
        drain, gate, source, _ = positional[:4]
        found.append({"name": words[0].lower(), "kind": kind, "gate": gate, "ends": (drain, source)})
    return found


def stage_devices(text, cell="ring", output="n0", gate="n2", biases=(("p", "pbias"), ("n", "nbias"))):
    """Instance names, inside CELL, of the devices of the stage that drives OUTPUT: each kind's inverter (gate on GATE, a channel end on OUTPUT) and the starver
    in series with it (gate on the kind's bias, a channel end on the node that joins it to the
    inverter). Found by connectivity, so that a flat extracted netlist with its fingers split and
    its devices renamed gives the same groups as the schematic. No device or an ambiguous one fails."""
    devices = transistors(subcircuit_lines(text, cell))
    groups = {}
    for kind, bias in biases:
        inverter = [device for device in devices
                    if device["kind"] == kind and device["gate"] == gate and output in device["ends"]]
        if not inverter:
            raise SimulationError(f"no {kind}fet in {cell} has its gate on {gate} and its channel on {output}")
        joins = set()
        for device in inverter:
            others = [end for end in device["ends"] if end != output]
            if len(others) != 1:
                raise SimulationError(f"{device['name']} in {cell} has both channel ends on {output}")
            joins.add(others[0])
        if len(joins) != 1:
            raise SimulationError(f"the {kind}fets of {cell} with gate {gate} on {output} lead to {sorted(joins)}, not to one node")
        join = joins.pop()
        if join == gate:
            raise SimulationError(f"the {kind}fets of {cell} with gate {gate} on {output} lead to their own gate")
        names = {device["name"] for device in inverter}
        starver = [device for device in devices if join in device["ends"] and device["name"] not in names]
        if not starver:
            raise SimulationError(f"no device of {cell} meets its {kind}-side inverter at {join}")
        strays = [device["name"] for device in starver if device["kind"] != kind or device["gate"] != bias]
        if strays:
            raise SimulationError(f"{sorted(strays)} in {cell} meet the {kind}-side inverter at {join} "
                                  f"but are not {kind}fets with the gate on {bias}")
        groups[kind] = sorted(names | {device["name"] for device in starver})
    shared = set(groups["p"]) & set(groups["n"]) if "p" in groups and "n" in groups else set()
    if shared:
        raise SimulationError(f"{sorted(shared)} fall in both stage groups")
    return groups


def node_capacitance(path):
    plots = read_ascii(path)
    vectors = plots[-1][1]
    frequency = np.real(vectors["frequency"][0])
    voltage = vectors.get("v(xring.n0)")
    if voltage is None:
        raise SimulationError(f"{path}: no v(xring.n0)")
    capacitance = np.imag(1 / voltage[0]) / (2 * np.pi * frequency)
    if not capacitance > 0:
        raise SimulationError(f"{path}: n0 does not look capacitive (v = {voltage[0]} for 1 A)")
    return float(capacitance)


def interpolate_psd(frequency, psd, grid):
    """PSD on GRID, linear in log-log; zeros stay zero."""
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor)))) * (np.interp(grid, frequency, psd) > 0)


# KICK CHARGE

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def pwl_of(deck, source):
    """Time and value points of the pwl() of the element named SOURCE in the text DECK."""
    lines = deck.splitlines()
    found = [line for line in lines if line.split()[:1] and line.split()[0].lower() == source.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines define {source}")
    match = re.search(r"(?i)\bpwl\s*\(([^)]*)\)", found[0])
    if not match:
        raise ValueError(f"{source} has no pwl()")
    values = [spice_number(word) for word in match.group(1).replace(",", " ").split()]
    if len(values) < 4 or len(values) % 2:
        raise ValueError(f"the pwl of {source} has {len(values)} values, not time and value pairs")
    time, value = np.array(values[0::2]), np.array(values[1::2])
    if not np.all(np.isfinite(values)) or np.any(np.diff(time) < 0):
        raise ValueError(f"the pwl of {source} does not run forward in time")
    return time, value


def pwl_integral(time, value):
    """Integral of a PWL waveform, exact for its straight segments."""
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)))


def kick_charge(deck, count):
    """Charge of one kick: the integral of the current that the deck's ikick injects, shared by its
    COUNT kicks."""
    if count < 1:
        raise ValueError(f"{count} kicks")
    charge = pwl_integral(*pwl_of(deck, "ikick")) / count
    if not charge > 0:
        raise ValueError(f"the kicks inject {charge:.3e} C each")
    return charge


# ISF

def kick_shifts(time, ck, vdd, kicks, period):
    """Phase of each kick in the ring's cycle (from the last rising ck edge before it) and the phase
    step that it left. The edges between kicks are fitted together with one period and one offset
    for each stretch, so each step is the difference of two neighbouring offsets. PERIOD is the
    target, which only places the stretches: cycles are counted with the ring's own period."""
    edges = rising_edges(time, ck, vdd / 2)
    starts = np.insert(kicks, 0, kicks[0] - KICK_CYCLES * period)
    stops = np.append(kicks, time[-1])
    rows, stretch = [], []
    for number, (start, stop) in enumerate(zip(starts, stops)):
        # the first edges after a kick still carry its amplitude disturbance
        skip = 0 if number == 0 else KICK_SKIP * period
        chosen = np.nonzero((edges > start + skip) & (edges < stop))[0]
        if chosen.size < (3 if number == 0 else 2):
            raise SimulationError(f"{chosen.size} ck edges between {start:.3e} and {stop:.3e} s")
        rows.extend(chosen)
        stretch.extend([number] * chosen.size)
    rows, stretch = np.array(rows), np.array(stretch)

    # CYCLE COUNT
    # The first stretch gives the ring's period over an even number of cycles, so that the
    # alternating periods cancel. Counted with the target instead, a ring 0.4% off it slipped a
    # cycle within about 120 edges.
    first = edges[rows[stretch == 0]]
    even = (first.size - 1) // 2 * 2
    measured = (first[even] - first[0]) / even
    if not 0.5 * period < measured < 2 * period:
        raise SimulationError(f"the ring runs at a period of {measured:.3e} s, far from {period:.3e} s")
    index = np.round((edges[rows] - edges[rows[0]]) / measured)
    # every rising edge is one cycle, so a count that disagrees with the edges' order means a
    # missed or extra edge, or a period that drifted by half a cycle over the run
    if not np.array_equal(index, rows - rows[0]):
        wrong = int(np.nonzero(index != rows - rows[0])[0][0])
        raise SimulationError(f"ck edge {rows[wrong]} at {edges[rows[wrong]]:.4e} s counts as cycle {index[wrong]:.0f} "
                              f"of a {measured:.4e} s period, not {rows[wrong] - rows[0]}")
    # the divide-by-two load makes alternate periods differ by a few ps, so the fit carries an
    # alternating term as well
    design = np.zeros((rows.size, starts.size + 2))
    design[np.arange(rows.size), stretch] = 1
    design[:, -2] = index
    design[:, -1] = (-1.0) ** index
    solution, *_ = np.linalg.lstsq(design, edges[rows], rcond=None)
    offsets, fitted_period = solution[:-2], float(solution[-2])
    if not 0.5 * period < fitted_period < 2 * period:
        raise SimulationError(f"the ring runs at a period of {fitted_period:.3e} s, far from {period:.3e} s")
    shifts = -2 * np.pi * np.diff(offsets) / fitted_period
    phases = []
    for moment in kicks:
        before = edges[edges <= moment]
        if before.size == 0:
            raise SimulationError(f"no ck edge before the kick at {moment:.3e} s")
        phases.append(2 * np.pi * ((moment + KICK_WIDTH / 2 - before[-1]) / fitted_period % 1))
    return np.array(phases), shifts, fitted_period, edges


def frozen_points(time, waves, edges, period):
    """n0, n1 and n2 at FROZEN evenly spread phases after the last clean rising ck edge before the kicks."""
    start = edges[edges < START_CYCLES * period - 1.5 * period][-1]
    phases = 2 * np.pi * np.arange(FROZEN) / FROZEN
    moments = start + phases / (2 * np.pi) * period
    points = np.column_stack([np.interp(moments, time, waves[name]) for name in ("n0", "n1", "n2")])
    window = (time > start) & (time < start + period)
    biases = (float(np.mean(waves["nbias"][window])), float(np.mean(waves["pbias"][window])))
    return phases, points, biases


# BUDGET

def cpu_seconds():
    """CPU time of this process and of the simulations that it has run."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def check_lock(lock):
    keys = ("band", "vc", "v1", "kvco_hz_per_v", "icp_a", "cp_scale", "r_ohm", "c1_f", "c2_f", "vc_pole_hz", "n",
            "f_ref_hz")
    missing = [key for key in keys if key not in lock]
    if missing:
        raise ValueError(f"the lock point lacks {missing}")
    for key in keys:
        value = float(lock[key])
        if not math.isfinite(value) and not (key == "vc_pole_hz" and value == math.inf):
            raise ValueError(f"lock point {key} = {lock[key]!r} is not finite")
    if int(lock["band"]) != lock["band"] or not 0 <= lock["band"] <= 3:
        raise ValueError(f"band {lock['band']!r} is not 0 to 3")


def budget(header, netlist, folder, lock):
    """Noise budget at the lock point LOCK: the pump's and filter's noise current into vc from
    .noise, the ring's ISF from charge kicks and its device noise from .noise at frozen points of
    its cycle, each shaped by the loop and integrated over the band. Writes L(f) by source to
    phase_noise.txt in FOLDER."""
    check_lock(lock)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = vdd_of(header)
    # a folder of its own for the cells file, since the caller's benches write theirs beside it
    (folder / "cells").mkdir(exist_ok=True)
    cells = kit.with_bench_cells(netlist, folder / "cells", DRIVERS)
    started = cpu_seconds()
    loop = noise.Loop(icp=lock["icp_a"], r=lock["r_ohm"], c1=lock["c1_f"], c2=lock["c2_f"],
                      kvco=lock["kvco_hz_per_v"], n=lock["n"], f_ref=lock["f_ref_hz"], vc_pole_hz=lock["vc_pole_hz"])
    f0 = lock["n"] * lock["f_ref_hz"]

    # PUMP AND FILTER
    pump_folder = folder / "pump"
    run(pump_deck(header, cells, lock, vdd), pump_folder, "pump", minutes=5)
    frequency, on = noise_plot(pump_folder / "pump_on.raw")
    _, off = noise_plot(pump_folder / "pump_off.raw")
    on_parts = grouped(on, {"filter": ["xlpf."]})
    off_parts = grouped(off, {"filter": ["xlpf."]})
    duty = lock.get("pulse_s", PUMP_PULSE) * lock["f_ref_hz"]
    if not 0 < duty < 1:
        raise ValueError(f"pump pulse duty {duty} is not between 0 and 1")
    on_total = on_parts["other"][0]
    off_total = off_parts["other"][0]
    # Noise far wider than the reference passes the pulse by its duty, and slower noise (flicker and
    # the filtered noise of the bias lines) by the square of it. The wide part is the floor of the
    # on-state density above a tenth of the reference frequency.
    fast = frequency >= lock["f_ref_hz"] / 10
    if not np.any(fast):
        raise SimulationError("the pump noise sweep stops below a tenth of the reference frequency")
    floor = np.minimum(on_total, on_total[fast].min())
    pump_psd = duty * floor + duty ** 2 * (on_total - floor) + (1 - duty) * off_total
    filter_psd = off_parts["filter"][0]
    theory = noise.resistor_current_psd(frequency, loop, temperature_of(header))

    # RING KICKS
    ring_folder = folder / "ring"
    data = ring_folder / "kicks.dat"
    text, kicks = kick_deck(header, cells, lock, vdd, data.name)
    run(text, ring_folder, "kicks", minutes=10)
    waves = read_wrdata(data, ["ck", "n0", "n1", "n2", "nbias", "pbias"])
    phases, shifts, period, edges = kick_shifts(waves["time"], waves["ck"], vdd, kicks, 1 / f0)
    charge = kick_charge(text, kicks.size)

    # RING DEVICE NOISE
    frozen_phases, points, biases = frozen_points(waves["time"], waves, edges, period)
    run(frozen_deck(header, cells, lock, vdd, points, biases), ring_folder, "frozen", minutes=5)
    groups = {kind: [f"xring.{name}" for name in names] for kind, names in stage_devices(Path(netlist).read_text()).items()}
    stage = []
    for index in range(FROZEN):
        frozen_frequency, vectors = noise_plot(ring_folder / f"frozen_{index:02d}.raw")
        stage.append(grouped(vectors, groups))
    run(bias_deck(header, cells, lock, vdd, points[0]), ring_folder, "bias", minutes=5)
    bias_frequency, bias_n = noise_plot(ring_folder / "bias_n.raw")
    _, bias_p = noise_plot(ring_folder / "bias_p.raw")
    capacitance = 0.5 * (node_capacitance(ring_folder / "node_low.raw") + node_capacitance(ring_folder / "node_high.raw"))
    q_max = capacitance * vdd
    # a kick far below 1% of q_max is lost in the simulator's timing error, and one far above it is
    # no longer small
    if not 0.25e-2 < charge / q_max < 4e-2:
        raise SimulationError(f"the kick is {100 * charge / q_max:.2f}% of q_max ({1e15 * q_max:.1f} fC)")

    # RING PHASE NOISE
    kick_phases, gamma = noise.isf_from_kicks(phases, shifts, charge, q_max)
    gamma_dc, gamma_rms = noise.isf_terms(kick_phases, gamma)
    # the ISF on the frozen phases, periodic interpolation
    wrap_x = np.concatenate([kick_phases - 2 * np.pi, kick_phases, kick_phases + 2 * np.pi])
    wrap_y = np.tile(gamma, 3)
    gamma_frozen = np.interp(frozen_phases, wrap_x, wrap_y)

    ring_white = np.zeros_like(GRID)
    ring_flicker = np.zeros_like(GRID)
    for group in ("p", "n", "other"):
        totals = np.array([interpolate_psd(frozen_frequency, point[group][0], GRID) for point in stage])
        flickers = np.array([interpolate_psd(frozen_frequency, point[group][1], GRID) for point in stage])
        whites = np.maximum(totals - flickers, 0)
        effective_white = noise.cyclostationary_white(frozen_phases, gamma_frozen, whites)
        effective_dc = noise.cyclostationary_flicker(frozen_phases, gamma_frozen, flickers)
        ring_white += STAGES * noise.white_phase_noise(GRID, 1.0, q_max, effective_white)
        ring_flicker += STAGES * noise.flicker_phase_noise(GRID, 1.0, q_max, effective_dc ** 2)
    stage_white, stage_flicker = ring_white.copy(), ring_flicker.copy()

    # The bias chain moves every stage together, so it is taken through Kvco from its noise referred
    # to vc. The referral uses the gain from vc at the lowest frequency, because the starver gates'
    # own pole filters the bias noise and vc alike. The n and p starver paths are averaged, which
    # bounds any correlation between them.
    referred = {}
    for name, vectors in (("n", bias_n), ("p", bias_p)):
        gain = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
        parts = device_parts(vectors)
        flicker = sum(part[1] for part in parts.values())
        white = np.maximum(vectors["onoise_spectrum"] - flicker, 0)
        referred[name] = (interpolate_psd(bias_frequency, white / gain, GRID), interpolate_psd(bias_frequency, flicker / gain, GRID))
    write_ranking(folder / "bias_devices.txt", bias_frequency, bias_n, bias_p)
    bias_white = noise.vco_phase_noise(GRID, loop.kvco, 0.5 * (referred["n"][0] + referred["p"][0]))
    bias_flicker = noise.vco_phase_noise(GRID, loop.kvco, 0.5 * (referred["n"][1] + referred["p"][1]))
    ring_white = ring_white + bias_white
    ring_flicker = ring_flicker + bias_flicker

    # LOOP SHAPING
    pump_current = interpolate_psd(frequency, pump_psd, GRID)
    filter_current = interpolate_psd(frequency, filter_psd, GRID)
    closed = noise.closed_spectra(GRID, loop, pump_current, filter_current, ring_white, ring_flicker)
    total = sum(closed.values())

    result = {"jitter_ps": 1e12 * noise.integrate_jitter(GRID, noise.to_dbc(total), f0)}
    for source, values in closed.items():
        result[f"jitter_{source}_ps"] = jitter_ps(values, f0)
        result[f"l_{source}_1mhz_dbc"] = float(noise.to_dbc(np.maximum(np.interp([1e6], GRID, values), 1e-300))[0])
    result["l_total_1mhz_dbc"] = float(noise.to_dbc(np.interp([1e6], GRID, total))[0])
    result["l_ring_free_1mhz_dbc"] = float(noise.to_dbc(np.interp([1e6], GRID, ring_white + ring_flicker))[0])
    high_pass = noise.ring_transfer(GRID, loop)
    for name, values in (("stage_white", stage_white), ("stage_flicker", stage_flicker),
                         ("bias_white", bias_white), ("bias_flicker", bias_flicker)):
        result[f"l_ring_{name}_free_1mhz_dbc"] = float(noise.to_dbc(np.interp([1e6], GRID, values))[0])
        result[f"jitter_ring_{name}_ps"] = jitter_ps(values * high_pass, f0)
    result["jitter_ring_bias_ps"] = jitter_ps((bias_white + bias_flicker) * high_pass, f0)
    result["jitter_ring_stage_free_ps"] = 1e12 * noise.integrate_jitter(GRID, noise.to_dbc(stage_white + stage_flicker), f0)
    result["jitter_ring_bias_free_ps"] = 1e12 * noise.integrate_jitter(GRID, noise.to_dbc(bias_white + bias_flicker), f0)
    result["ring_period_ps"] = 1e12 * period
    result["gamma_rms"] = gamma_rms
    result["gamma_dc"] = gamma_dc
    result["q_max_fc"] = 1e15 * q_max
    result["kick_charge_fc"] = 1e15 * charge
    result["kick_fraction_pct"] = 100 * charge / q_max
    result["pump_duty"] = duty
    result["filter_noise_ratio"] = float(np.interp(1e6, frequency, filter_psd / theory))
    result["unity_gain_mhz"] = noise.unity_gain_hz(loop) / 1e6
    result["phase_margin_deg"] = noise.phase_margin_deg(loop)
    result["noise_cpu_s"] = cpu_seconds() - started

    write_spectra(folder / "phase_noise.txt", netlist, lock, closed, total, ring_white + ring_flicker)
    write_sources(folder / "sources.txt", netlist, lock, {
        "pump_a2_hz": pump_current, "filter_a2_hz": filter_current, "stage_white": stage_white,
        "stage_flicker": stage_flicker, "bias_white": bias_white, "bias_flicker": bias_flicker})
    write_isf(folder / "isf.txt", kick_phases, gamma)
    (folder / "budget.json").write_text(json.dumps({"lock": lock, "result": result}, indent=1))
    return result


def jitter_ps(values, f0):
    return 1e12 * noise.integrate_jitter(GRID, noise.to_dbc(np.maximum(values, 1e-300)), f0)


def write_spectra(path, netlist, lock, closed, total, ring_free):
    columns = ["f_hz", *(f"l_{source}_dbc" for source in SOURCES), "l_total_dbc", "l_ring_free_dbc"]
    with open(path, "w") as out:
        out.write(f"# L(f) at the output by source, dBc/Hz, noise-budget estimate from simulations of {netlist}\n")
        out.write(f"# lock point: {json.dumps({key: lock[key] for key in sorted(lock)})}\n")
        out.write(" ".join(columns) + "\n")
        for index, f in enumerate(GRID):
            values = [closed[source][index] for source in SOURCES] + [total[index], ring_free[index]]
            out.write(f"{f:.6e} " + " ".join(f"{10 * math.log10(max(v, 1e-300)):.3f}" for v in values) + "\n")


def write_sources(path, netlist, lock, columns):
    """The budget's sources ahead of the loop: noise currents into vc and the free ring's L(f), linear."""
    with open(path, "w") as out:
        out.write(f"# noise sources ahead of the loop, from simulations of {netlist}: currents into vc in A^2/Hz, "
                  "free-running ring L(f) in 1/Hz\n")
        out.write(f"# lock point: {json.dumps({key: lock[key] for key in sorted(lock)})}\n")
        out.write(" ".join(["f_hz", *columns]) + "\n")
        for index, f in enumerate(GRID):
            out.write(f"{f:.6e} " + " ".join(f"{values[index]:.6e}" for values in columns.values()) + "\n")


def read_sources(path):
    """Columns of a sources table written by write_sources."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path} holds no table")
    names = lines[0].split()
    needed = ["f_hz", "pump_a2_hz", "filter_a2_hz", "stage_white", "stage_flicker", "bias_white", "bias_flicker"]
    if [name for name in needed if name not in names]:
        raise ValueError(f"{path} lacks columns {[name for name in needed if name not in names]}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}: ragged row {line!r}")
        rows.append([float(word) for word in words])
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: too few rows or values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def write_ranking(path, frequency, *plots, at=1e6):
    """Share of each device in the bias chain's noise at AT, for the n and p starver paths."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    with open(path, "w") as out:
        out.write(f"# share of the starver-gate noise at {frequency[index]:.3g} Hz, and the flicker part of it\n")
        out.write("path device share flicker\n")
        for name, vectors in zip("np", plots):
            total = vectors["onoise_spectrum"][index]
            ranked = sorted(device_parts(vectors).items(), key=lambda item: -item[1][0][index])
            for device, (part, flicker) in ranked[:10]:
                share = part[index] / total if total > 0 else 0.0
                ratio = flicker[index] / part[index] if part[index] > 0 else 0.0
                out.write(f"{name} {device} {share:.3f} {ratio:.3f}\n")


def write_isf(path, phases, gamma):
    with open(path, "w") as out:
        out.write("phase_rad gamma\n")
        for phase, value in zip(phases, gamma):
            out.write(f"{phase:.5f} {value:.6f}\n")


# DESIGN RUN

def vco_lock_point(folder, target=F_OUT):
    """Band and vc at TARGET, and Kvco there, from a vco bench run's frequency table in FOLDER."""
    path = Path(folder) / "vco_frequencies.csv"
    if not path.is_file():
        raise SimulationError(f"no vco bench table {path}")
    with open(path) as table:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(table)]
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from vco import band_search  # noqa: E402
    bands = sorted({int(row["band"]) for row in rows})
    frequencies = [[row["f_mhz"] for row in rows if int(row["band"]) == band] for band in bands]
    band, _ = band_search(frequencies)
    chosen = sorted((row for row in rows if int(row["band"]) == band), key=lambda row: row["vc"])
    mhz = [row["f_mhz"] for row in chosen]
    volts = [row["vc"] for row in chosen]
    if not mhz[0] <= target / 1e6 <= mhz[-1]:
        raise SimulationError(f"band {band} spans {mhz[0]:.0f} to {mhz[-1]:.0f} MHz, not {target / 1e6:.0f}")
    vc = float(np.interp(target / 1e6, mhz, volts))
    above = min(max(int(np.searchsorted(mhz, target / 1e6)), 1), len(mhz) - 1)
    kvco = 1e6 * (mhz[above] - mhz[above - 1]) / (volts[above] - volts[above - 1])
    return band, vc, kvco


def design_netlist(netlist, folder):
    """NETLIST with any of the cells that the budget needs and it lacks taken from the local build."""
    text = Path(netlist).read_text()
    have = kit.defined(text)
    root = Path(__file__).resolve().parent.parent
    extra = []
    for cell in NEEDED:
        if cell not in have:
            path = root / "build" / "xschem" / f"{cell}.spice"
            if not path.is_file():
                raise SimulationError(f"{cell} is in neither {netlist} nor {path}; run make netlists")
            extra.append(path.read_text())
    combined = text + "\n" + "\n".join(extra)
    names = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(extra)))
    path = Path(folder) / "design_cells.spice"
    path.write_text(combined + kit.subcircuits(sorted(names), combined))
    return path


# LOOP FACTOR SWEEP

@contextlib.contextmanager
def controller_with_factor(factor, folder):
    """The controller's RTL copied into FOLDER with its pump scale table rendered for
    LOOP_FACTOR = FACTOR, and the encoder's probes pointed at it while inside."""
    from flashlock import encoder
    root = Path(__file__).resolve().parent.parent
    rtl = Path(folder).resolve() / "rtl"
    rtl.mkdir(parents=True, exist_ok=True)
    for source in (root / "rtl").glob("*.sv"):
        shutil.copy(source, rtl / source.name)
    saved = scale.LOOP_FACTOR, encoder.SOURCE, encoder.CONTROLLER
    try:
        scale.LOOP_FACTOR = factor
        (rtl / "pump_scale_table.sv").write_text(scale.render())
        encoder.SOURCE, encoder.CONTROLLER = rtl / encoder.SOURCE.name, rtl / encoder.CONTROLLER.name
        yield rtl
    finally:
        scale.LOOP_FACTOR, encoder.SOURCE, encoder.CONTROLLER = saved


def scale_choices(factor, ring, band, pump, lpf, counts, folder, vc_pole_hz):
    """The loop at each M that the controller sets up with LOOP_FACTOR = FACTOR, as in the model bench."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import model
    with controller_with_factor(factor, folder):
        return model.loops(ring, band, pump, lpf, counts, Path(folder).resolve(), vc_pole_hz)


def sweep_run(run, factors, folder):
    """Loop figures over every M and the jitter at the lock point for each loop factor, from one
    model bench run in RUN: its fitted blocks and its noise budget's sources. The pump's noise
    current is scaled with its current from the run's lock point, a shot-noise scaling."""
    from flashlock import loopgain
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import model
    run = Path(run)
    blocks = json.loads((run / "fit.json").read_text())
    saved = json.loads((run / "noise" / "budget.json").read_text())
    sources = read_sources(run / "noise" / "sources.txt")
    if not np.allclose(sources["f_hz"], GRID, rtol=1e-5):
        raise ValueError(f"{run}: the sources table is not on the budget's grid")
    lock = saved["lock"]
    f0 = lock["n"] * lock["f_ref_hz"]
    m = round(lock["n"] / 2)
    pump = {key: blocks["pump"][key] for key in ("up", "down", "idle")}
    lpf = model.loop_filter(blocks)
    rows = []
    for factor in factors:
        loops, choices = scale_choices(factor, blocks["ring"], blocks["band"], pump, lpf, blocks["counts"],
                                       Path(folder) / f"{factor:.3f}", blocks["vc_load"]["pole_hz"])
        _, summary = loopgain.figures(loops)
        closed = noise.closed_spectra(GRID, loops[m], sources["pump_a2_hz"] * loops[m].icp / lock["icp_a"],
                                      sources["filter_a2_hz"], sources["stage_white"] + sources["bias_white"],
                                      sources["stage_flicker"] + sources["bias_flicker"])
        high_pass = noise.ring_transfer(GRID, loops[m])
        row = {"factor": factor, **summary, "jitter_ps": jitter_ps(sum(closed.values()), f0)}
        row |= {f"jitter_{source}_ps": jitter_ps(values, f0) for source, values in closed.items()}
        row["jitter_ring_bias_ps"] = jitter_ps((sources["bias_white"] + sources["bias_flicker"]) * high_pass, f0)
        row["scales"] = [choices[index]["cp_scale"] for index in sorted(choices)]
        rows.append(row)
    return rows


def sweep(runs, factors, folder):
    """Per run and then across the runs: the loop's extremes over M and every corner, and the jitter
    at each corner, for each loop factor."""
    columns = ["factor", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "jitter_ring_white_ps",
               "jitter_ring_flicker_ps", "jitter_ring_bias_ps", "jitter_filter_ps", "jitter_pump_ps"]
    tables = {}
    for run in runs:
        tables[run] = sweep_run(run, factors, Path(folder) / Path(run).name)
        print(f"# {run}")
        print(" ".join(columns) + " cp_scale_m5_to_m10")
        for row in tables[run]:
            print(" ".join(f"{row[name]:.3f}" for name in columns) + " " + ",".join(map(str, row["scales"])))
    names = [Path(run).name for run in runs]
    print("# across the runs")
    print("factor bw_min_mhz bw_max_mhz pm_min_deg " + " ".join(f"jitter_{name}_ps" for name in names))
    for index, factor in enumerate(factors):
        rows = [tables[run][index] for run in runs]
        print(f"{factor:.3f} {min(row['bw_min_mhz'] for row in rows):.3f} {max(row['bw_max_mhz'] for row in rows):.3f} "
              f"{min(row['pm_min_deg'] for row in rows):.3f} " + " ".join(f"{row['jitter_ps']:.3f}" for row in rows))


def main():
    parser = argparse.ArgumentParser(description="Noise budget at the design's nominal lock point")
    parser.add_argument("--vco", help="folder of a vco bench run at this corner (default: the header's)")
    parser.add_argument("--sweep", nargs="+", metavar="RUN", help="model bench run folders to sweep the loop factor over")
    parser.add_argument("--factors", default="2.5:4.5:0.1", help="loop factors, first:last:step")
    parser.add_argument("--scratch", default="build/sweep", help="folder for the sweep's RTL probes")
    args = parser.parse_args()
    if args.sweep:
        first, last, step = (float(value) for value in args.factors.split(":"))
        sweep(args.sweep, np.round(np.arange(first, last + step / 2, step), 6), args.scratch)
        return 0
    header, netlist, folder, _ = environment()
    band, vc, kvco = vco_lock_point(args.vco or header.parent)
    m = 10
    nominal_scale = round(scale.LOOP_FACTOR * m)
    # design filter, the C2 plate with the load on vc and the starver lag that the model bench
    # measured at tt (signoff sim on 56fe1b8, extracted ring)
    lock = {"band": band, "vc": vc, "v1": vc, "kvco_hz_per_v": kvco, "icp_a": nominal_scale * 0.75e-6,
            "cp_scale": nominal_scale,
            "r_ohm": 12.96e3, "c1_f": 26.5e-12, "c2_f": 1.51e-12, "vc_pole_hz": 62e6, "n": 2 * m, "f_ref_hz": 50e6}
    result = budget(header, design_netlist(netlist, folder), folder, lock)
    print(f"band = {band}")
    print(f"vc = {vc:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
