"""The ring fed and loaded as in the loop, for the benches that run it on its own."""

import math
import re
from pathlib import Path

import numpy as np

from flashlock import kit, top
from flashlock.measure import MeasurementError, _number, _samples, _times
from flashlock.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "build" / "xschem"
LOAD_BLOCKS = ("bias", "div2", "buf")
BENCH_CELLS = ["sky130_fd_sc_hd__inv_2"]

BANDS = 4
CYCLES = 20
EDGE = 80e-12
STEPS_PS = (20, 10, 5, 4, 2)
STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.3


# CELLS

def bench_cells(netlist, folder, blocks=LOAD_BLOCKS, names=BENCH_CELLS):
    """A netlist file that includes NETLIST, the load blocks that it lacks from build/xschem, and
    the kit cells that the bench and those blocks use, so that no subcircuit is defined twice."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SimulationError(f"no netlist {netlist}")
    given = netlist.read_text()
    have = kit.defined(given)
    if "ring" not in have:
        raise SimulationError(f"{netlist} defines no subcircuit ring")

    lines, added = [f".include {netlist}"], ""
    for block in blocks:
        if block in have:
            continue
        path = SCHEMATICS / f"{block}.spice"
        if not path.is_file():
            raise SimulationError(f"no netlist {path}: run make all")
        text = path.read_text()
        if block not in kit.defined(text):
            raise SimulationError(f"{path} defines no subcircuit {block}")
        twice = (kit.defined(text) & (have | kit.defined(added)))
        if twice:
            raise SimulationError(f"{path} defines {', '.join(sorted(twice))} again")
        lines.append(f".include {path}")
        added += text

    used = sorted(set(names) | {name.lower() for name in re.findall(r"sky130_fd_sc_hd__\w+", added)})
    path = Path(folder) / "bench_netlist.spice"
    path.write_text("\n".join(lines) + "\n" + kit.subcircuits(used, given + added))
    return path


def supply(header):
    """vdd that the corner's header sets."""
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"{header} sets no vdd")
    return float(found[-1])


# DECK

def timing(guess_mhz):
    """Settling, stop time and largest step for a ring expected at no less than GUESS_MHZ."""
    period = 1e-6 / guess_mhz
    settle = max(5e-9, 4 * period)
    # The next code runs up to about 1.2 times faster, so the step is sized for that. The
    # stop time is a whole number of steps, because ngspice can fail on a sliver of a last step.
    wanted = period / (STEPS_PER_CYCLE * STEP_MARGIN) * 1e12
    step = next((size for size in STEPS_PS if size <= wanted), STEPS_PS[-1]) * 1e-12
    stop = math.ceil((settle + (CYCLES + 3) * period) / 1e-9) * 1e-9
    return settle, stop, step


def circuit(band, fraction):
    """Controls, tap, bias, ring and its loads, as in the analog top."""
    band_inputs = ["0" if (band >> bit) & 1 else "vdd" for bit in (0, 1)]
    return [
        ".option method=trap",
        f".param fraction={fraction:.6f}",
        "Vsupply vdd 0 {vdd}",
        "Vring vdd_ring 0 {vdd}",
        "Vbias vdd_bias 0 {vdd}",
        "",
        "* CONTROLS",
        "Xen 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_2",
        f"Xband0 {band_inputs[0]} 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2",
        f"Xband1 {band_inputs[1]} 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2",
        "Cw_band0 band0 0 2f",
        "Cw_band1 band1 0 2f",
        "",
        "* TAP VOLTAGE",
        "* DAC tap through its output resistance into the filter node",
        "Vtap tap 0 {fraction*vdd}",
        "Rtap tap vc 1k",
        "Cfilter vc 0 2p",
        top.wire_loads(["vc"]),
        "",
        "* BIAS",
        "Xbias vdd_bias 0 en icp iring_out iamp bias",
        "Viring iring_out iring 0",
        "Vicp icp icp_in 0",
        "Viamp iamp iamp_in 0",
        "* input diodes of the pump and of its replica amplifier",
        "XMicp icp_in icp_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1",
        "XMiamp iamp_in iamp_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1",
        top.wire_loads(["icp", "iring", "iamp"]),
        "",
        "* RING",
        "Xring vdd_ring 0 vc band0 band1 iring ck ring",
        top.wire_loads(["ck"]),
        "",
        "* LOADS ON CK",
        "Xdiv vdd 0 ck ck2 div2",
        "Xbuf vdd 0 ck ref bypass rst_n clk_out buf",
        top.wire_loads(["ck2"]),
        "Xdiv_load ck2 0 0 vdd vdd ck2_load sky130_fd_sc_hd__inv_2",
        "Cspine clk_out 0 200f",
        f"Vref_source ref_source 0 PULSE(0 {{vdd}} 0 {EDGE:.3g} {EDGE:.3g} {10e-9 - EDGE:.4g} 20n)",
        "Xref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        "Xbypass vdd 0 0 vdd vdd bypass sky130_fd_sc_hd__inv_2",
        "Xrst_n 0 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2",
        top.wire_loads(["ref"]),
        "",
        "* Started from its balance point, a ring in a noiseless run can stay there, so n0",
        "* is held low for the operating point and released.",
        ".ic v(xring.n0)=0",
    ]


def deck(title, header, netlist, band, fraction, control):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *circuit(band, fraction),
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


# EDGES

def swing_edges(time, signal, vdd, low=0.25, high=0.75):
    """Times at which SIGNAL crosses vdd/2 on each full swing from under LOW x vdd to over HIGH x
    vdd. A ring that has stopped, or rings on at a small swing about its balance point, gives none."""
    time = _times("time", time)
    signal = _samples("signal", signal)
    vdd = _number("vdd", vdd, positive=True)
    if signal.size != time.size:
        raise MeasurementError(f"signal has {signal.size} samples for {time.size} times")
    middle = vdd / 2
    edges, armed, crossing = [], bool(signal[0] < low * vdd), None
    for index in range(1, signal.size):
        before, value = signal[index - 1], signal[index]
        if value < low * vdd:
            armed, crossing = True, None
        elif armed and before < middle <= value:
            share = (middle - before) / (value - before)
            crossing = time[index - 1] + share * (time[index] - time[index - 1])
        if armed and crossing is not None and value > high * vdd:
            edges.append(crossing)
            armed, crossing = False, None
    return np.asarray(edges)


def running_frequency(edges, start, stop, minimum=11):
    """Mean frequency over an even number of periods of the edges in [START, STOP], or None when
    fewer than MINIMUM edges fall there or the last of them stops short of STOP by more than
    three periods.

    The periods are taken in pairs because div2 loads ck differently on alternate cycles.
    """
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise MeasurementError(f"window {start} to {stop} is empty")
    if minimum < 3:
        raise MeasurementError("at least three edges are needed for a frequency")
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum:
        return None
    last = edges[-1]
    if edges.size % 2 == 0:
        edges = edges[:-1]
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if stop - last > 3 * period:
        return None
    return 1 / period


def stopped(edges, start, stop):
    """Whether the last half of [START, STOP] holds fewer than two edges."""
    start = _number("start", start)
    stop = _number("stop", stop)
    edges = np.asarray(edges, dtype=float)
    return np.count_nonzero((edges >= (start + stop) / 2) & (edges <= stop)) < 2
