#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from flashlock import encoder, fit, kit, loopgain, measure, phase, rawfile, top  # noqa: E402
from flashlock.ngspice import SimulationError, environment, read_wrdata, run  # noqa: E402
from flashlock.noise import Loop  # noqa: E402
from flashlock.taps import TAP_FRACTIONS  # noqa: E402

import vco  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
M_VALUES = range(5, 11)
M_LOOP = 10
LEGS = 6
DRIVERS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_4"]

# ring curve points, as fractions of vdd
CURVE_FRACTIONS = (0.25, 0.375, 0.5, 0.625, 0.75)
CURVE_LOW, CURVE_HIGH = 0.2, 0.8

EDGE = 100e-12
CHARGE_CYCLES = 4
DIVIDER_PERIOD = 1e-9
DIVIDER_RELEASE = 5.5e-9
DAC_SPREAD = 0.1

# Load on vc and the lag to the starvers, read near the loop's unity gain. The sweep spans whole
# decades, since ngspice stretches the step to end on its stop frequency, and starts where one
# point falls exactly on VC_LOAD_HZ.
VC_LOAD_HZ = 2e6
LAG_PER_DECADE = 20
LAG_START = VC_LOAD_HZ / 10 ** (46 / LAG_PER_DECADE)
LAG_STOP = LAG_START * 1e6

# model runs: register writes and the windows that the relock is read in
FIRST_HOP = 70e-6
HOP_SPACING = 12e-6
SLOW_HOP_WINDOW = 24e-6
RELOCK_LIMIT = 100e-12
RELOCK_HOLD = 40


def supply(header):
    for line in Path(header).read_text().splitlines():
        words = line.lower().replace("=", " ").split()
        if words[:2] == [".param", "vdd"]:
            return float(words[2])
    raise SimulationError(f"{header} sets no vdd")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def total_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return child_cpu() + usage.ru_utime + usage.ru_stime


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def driven(levels, vdd):
    """Static bench controls through 100 Ohm and a kit buffer."""
    lines = []
    for name, level in levels.items():
        lines += [f"v_{name} {name}_src 0 dc {level * vdd:.4f}",
                  f"r_{name} {name}_src {name}_in 100",
                  f"x_{name} {name}_in 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines)


def head(title, header, netlist, vdd):
    return f"""* {title}
.include {header}
.include {netlist}
.option method=trap
vip vdd 0 {vdd}
vbench vbench 0 {vdd}
"""


BIAS = f"""xbias vdd 0 bias_en icp iring iamp bias
* the ring's input diode on iring
xmiring iring iring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
{top.wire_loads(["icp", "iring", "iamp"])}
"""


# RING

def ring_points(header, netlist, folder, band):
    rows, guess = [], vco.FIRST_GUESS_MHZ * 1.25 ** band
    for fraction in CURVE_FRACTIONS:
        row = vco.point(header, netlist, folder, band, fraction, guess)
        rows.append(row)
        guess = row["f_mhz"]
    return band, rows


def ring_cells(netlist, folder):
    # a folder of its own for the cells file, since the other block benches write theirs beside it
    (folder / "ring").mkdir(parents=True, exist_ok=True)
    return kit.with_bench_cells(netlist, folder / "ring", ["sky130_fd_sc_hd__inv_2"])


def ring_curves(vdd, done):
    """The fitted curve of each band in DONE (band: its ring points), the slowest first."""
    centre = vdd / 2
    curves, points = [], {}
    for band in range(len(done)):
        volts = [row["vc"] for row in done[band]]
        hertz = [1e6 * row["f_mhz"] for row in done[band]]
        curves.append(fit.curve(volts, hertz, centre))
        points[band] = list(zip(volts, hertz))
    return {"centre": centre, "low": CURVE_LOW * vdd, "high": CURVE_HIGH * vdd, "curves": curves, "points": points}


def search_ring(header, netlist, folder, vdd, taps):
    """Curves from the slowest band up, one band at a time, until one reaches the M = 10 count at
    its top tap, as band search goes. The bands above it are left unfitted, since neither band
    search nor a hop ever reaches them."""
    netlist = ring_cells(netlist, folder)
    done = {}
    for band in range(4):
        done[band] = ring_points(header, netlist, folder / f"ring{band}", band)[1]
        ring = ring_curves(vdd, done)
        if reaches(band_table(ring, taps)[band]):
            break
    return ring


# PUMP

def pump_deck(header, netlist, vdd, vc, scale, settings):
    levels = {"bias_en": 1, "en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    levels |= {f"scale{i}": b for i, b in enumerate(bits(scale, LEGS))}
    lines = [head("pump leg currents", header, netlist, vdd), driven(levels, vdd), BIAS,
             "xcp vdd 0 up upb dn dnb en scale0 scale1 scale2 scale3 scale4 scale5 icp iamp vc cp",
             f"vhold vc 0 dc {vc:.5f}", ".control"]
    for name, changes in settings:
        for net, level in changes.items():
            lines.append(f"alter v_{net} dc={level * vdd:.4f}")
        lines += ["op", *report(name, "i(vhold)")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def report(name, expression):
    return [f"let value = {expression}", f"echo {name} = $&value"]


def echoed(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                continue
    return values


def fit_pump(header, netlist, folder, vdd, vc, scale):
    """Each leg's source and sink current into vc held at VC, and the idle current with the pump
    enabled at SCALE."""
    settings = [("idle", {f"scale{i}": b for i, b in enumerate(bits(scale, LEGS))})]
    for leg in range(LEGS):
        only = {f"scale{i}": int(i == leg) for i in range(LEGS)}
        settings.append((f"up{leg}", only | {"up": 1, "upb": 0, "dn": 0, "dnb": 1}))
        settings.append((f"dn{leg}", {"up": 0, "upb": 1, "dn": 1, "dnb": 0}))
    settings.append(("base", {"dn": 0, "dnb": 1}))
    values = echoed(run(pump_deck(header, netlist, vdd, vc, scale, settings), folder, "pump"))
    missing = [name for name, _ in settings if name not in values]
    if missing:
        raise SimulationError(f"pump bench printed no {missing}")
    up = [values[f"up{leg}"] - values["base"] for leg in range(LEGS)]
    down = [values["base"] - values[f"dn{leg}"] for leg in range(LEGS)]
    if min(up + down) <= 0:
        raise SimulationError(f"a pump leg drives the wrong way: up {up}, down {down}")
    return {"up": up, "down": down, "idle": values["idle"]}


def charge_deck(header, netlist, vdd, vc, scale, data):
    levels = {"bias_en": 1, "en": 1}
    levels |= {f"scale{i}": b for i, b in enumerate(bits(scale, LEGS))}
    stop = (CHARGE_CYCLES + 0.5) * T_REF
    clocks = []
    for net in ("ref", "fb"):
        clocks += [f"v_{net} {net}_src 0 pulse(0 {vdd} {T_REF / 2} {EDGE} {EDGE} {T_REF / 2 - EDGE} {T_REF})",
                   f"r_{net} {net}_src {net}_in 100",
                   f"x_{net} {net}_in 0 0 vbench vbench {net} sky130_fd_sc_hd__clkbuf_4"]
    return f"""{head("pump charge at zero phase", header, netlist, vdd)}{driven(levels, vdd)}
{chr(10).join(clocks)}
{BIAS}
xpfd vdd 0 ref fb en up upb dn dnb inwin pfd
xcp vdd 0 up upb dn dnb en scale0 scale1 scale2 scale3 scale4 scale5 icp iamp vc cp
x_inwin inwin 0 0 vbench vbench inwin_load sky130_fd_sc_hd__buf_2
{top.wire_loads(["up", "upb", "dn", "dnb"])}
vhold vc 0 dc {vc:.5f}
.save v(up) v(dn) i(vhold)
.tran 5p {stop:.4e} 0 20p
.control
run
wrdata {data} v(up) v(dn) i(vhold)
.endc
.end
"""


def fit_charge(header, netlist, folder, vdd, vc, scale, idle):
    """Net charge into vc a reference cycle at zero phase, less the idle current, and the width
    of the pulses that the PFD's reset leaves on up and dn."""
    data = folder / "charge.dat"
    run(charge_deck(header, netlist, vdd, vc, scale, data.name), folder, "charge")
    wave = read_wrdata(data, ["up", "dn", "i"])
    time = wave["time"]
    widths = []
    for name in ("up", "dn"):
        rises = measure.rising_edges(time, wave[name], vdd / 2)
        falls = measure.rising_edges(time, -wave[name], -vdd / 2)
        last = rises[-1]
        after = falls[falls > last]
        if after.size == 0:
            raise SimulationError(f"the last {name} pulse does not end")
        widths.append(after[0] - last)
    start, stop = T_REF * (CHARGE_CYCLES - 2), T_REF * CHARGE_CYCLES
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(wave["i"][inside], time[inside]) / 2
    return {"zero_charge": float(charge - idle * T_REF), "reset_width": float(np.mean(widths)),
            "up_width": widths[0], "dn_width": widths[1]}


# DAC

def dac_deck(header, netlist, vdd, lock_vc, lock_v1):
    levels = {"preset": 1, "code0": 0, "code1": 0, "code2": 0}
    lines = [head("dac taps and output resistance", header, netlist, vdd), driven(levels, vdd),
             "xdac vdd 0 preset code0 code1 code2 preset vc v1 dac",
             "vhold vc 0 dc 0.9", "vhold1 v1 0 dc 0.9", ".control"]
    for code, fraction in enumerate(TAP_FRACTIONS):
        for bit, level in enumerate(bits(code, 3)):
            lines.append(f"alter v_code{bit} dc={level * vdd:.4f}")
        for side, offset in (("a", -DAC_SPREAD), ("b", DAC_SPREAD)):
            volts = fraction * vdd + offset
            lines += [f"alter vhold dc={volts:.5f}", f"alter vhold1 dc={volts:.5f}", "op",
                      *report(f"tap{code}{side}_vc", "i(vhold)"), *report(f"tap{code}{side}_v1", "i(vhold1)")]
    lines += ["alter v_preset dc=0", f"alter vhold dc={lock_vc:.5f}", f"alter vhold1 dc={lock_v1:.5f}", "op",
              *report("leak_vc", "i(vhold)"), *report("leak_v1", "i(vhold1)"), ".endc", ".end", ""]
    return "\n".join(lines)


def fit_dac(header, netlist, folder, vdd, lock_vc, lock_v1):
    values = echoed(run(dac_deck(header, netlist, vdd, lock_vc, lock_v1), folder, "dac"))
    taps, resistance = [], {"vc": [], "v1": []}
    for code, fraction in enumerate(TAP_FRACTIONS):
        found = []
        for side in ("vc", "v1"):
            try:
                tap, r = fit.thevenin(fraction * vdd - DAC_SPREAD, values[f"tap{code}a_{side}"],
                                      fraction * vdd + DAC_SPREAD, values[f"tap{code}b_{side}"])
            except KeyError:
                raise SimulationError(f"dac bench printed no currents for code {code}") from None
            found.append(tap)
            resistance[side].append(r)
        taps.append(float(np.mean(found)))
    if "leak_vc" not in values or "leak_v1" not in values:
        raise SimulationError("dac bench printed no leakage")
    return {"taps": taps, "rout_vc": float(np.mean(resistance["vc"])), "rout_v1": float(np.mean(resistance["v1"])),
            "rout_max": float(max(resistance["vc"] + resistance["v1"])),
            "leak_vc": values["leak_vc"], "leak_v1": values["leak_v1"]}


# FILTER

def fit_filter(header, netlist, folder, vdd, vc):
    text = f"""{head("filter admittance", header, netlist, vdd)}
xlpf vc v1 0 lpf
{top.wire_loads(["v1"])}
vac vc 0 dc {vc:.5f} ac 1
.control
ac lin 1 10 10
{chr(10).join(report("low_re", "real(i(vac))") + report("low_im", "imag(i(vac))"))}
ac lin 1 200meg 200meg
{chr(10).join(report("high_re", "real(i(vac))") + report("high_im", "imag(i(vac))"))}
.endc
.end
"""
    values = echoed(run(text, folder, "filter"))
    if any(key not in values for key in ("low_re", "low_im", "high_re", "high_im")):
        raise SimulationError("filter bench printed no admittance")
    # the source's current flows out of the filter, so the admittance is its negative
    r, c1, c2 = fit.filter_values(10, -complex(values["low_re"], values["low_im"]),
                                  200e6, -complex(values["high_re"], values["high_im"]))
    return {"r": r, "c1": c1, "c2": c2}


# LOAD ON VC

def vc_load_deck(header, netlist, vdd, vc, band, scale):
    """Every block that hangs on vc but the filter, as in the analog top, with vc held at the lock
    point by a source with ac 1: the pump enabled at SCALE and idle, the DAC off, the ring in BAND
    with its bias and its loads."""
    # The buffer is held in reset. With its ring side enabled the operating point at ss_hot does not
    # converge, and the buffer hangs on ck, not on vc.
    levels = {"bias_en": 1, "en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "preset": 0,
              "code0": 0, "code1": 0, "code2": 0, "div_rst": 0, "bypass": 0, "ref": 0, "rst_n": 0}
    levels |= {f"scale{i}": b for i, b in enumerate(bits(scale, LEGS))}
    levels |= {f"band{i}": b for i, b in enumerate(bits(band, 2))}
    levels |= {f"m{i}": b for i, b in enumerate(bits(M_LOOP, 4))}
    # The operating point fails at ss_hot with the default stepping and falls back on a transient
    # op that did not end in 9 minutes. A 10 GOhm shunt on every node lets it converge, where 1 TOhm
    # still failed at ss_passive_low with cp_scale 56.
    return f"""{head("load on vc and lag to the starvers", header, netlist, vdd)}{driven(levels, vdd)}
.option rshunt=1e10
xbias vdd 0 bias_en icp iring iamp bias
xcp vdd 0 up upb dn dnb en scale0 scale1 scale2 scale3 scale4 scale5 icp iamp vc cp
xdac vdd 0 preset code0 code1 code2 preset vc v1 dac
xring vdd 0 vc band0 band1 iring ck ring
xdiv2 vdd 0 ck ck2 div2
xdivm vdd 0 ck2 m0 m1 m2 m3 div_rst fb divm
xbuf vdd 0 ck ref bypass rst_n clk_out buf
x_fb fb 0 0 vbench vbench fb_load sky130_fd_sc_hd__buf_2
cspine clk_out 0 200f
{top.wire_loads(["vc", "v1", "ck", "ck2", "fb", "up", "upb", "dn", "dnb", "icp", "iring", "iamp", "ref"])}
vac vc 0 dc {vc:.5f} ac 1
* C1 holds v1 at vc in lock
vhold1 v1 0 dc {vc:.5f}
.control
set filetype=ascii
ac dec {LAG_PER_DECADE} {LAG_START:.9e} {LAG_STOP:.9e}
write vc_load.raw i(vac) v(xring.nbias) v(xring.pbias)
.endc
.end
"""


def fit_vc_load(header, netlist, folder, vdd, vc, band, scale):
    """Capacitance that the blocks beside the filter put on vc, and the single pole from vc to the
    ring's n starver gates, at the lock point."""
    folder = Path(folder)
    run(vc_load_deck(header, netlist, vdd, vc, band, scale), folder, "vc_load", minutes=3)
    return vc_load_figures(folder / "vc_load.raw")


def vc_load_figures(path):
    try:
        (_, sweep), = rawfile.read_ascii(path)
        frequencies = np.real(sweep["frequency"])
        at = int(np.argmin(np.abs(frequencies / VC_LOAD_HZ - 1)))
        if abs(frequencies[at] / VC_LOAD_HZ - 1) > 1e-6:
            raise SimulationError(f"{path}: no point at {VC_LOAD_HZ:g} Hz")
        load = fit.load_capacitance(frequencies[at], sweep["i(vac)"][at])
        n_side = fit.single_pole(frequencies, sweep["v(xring.nbias)"], VC_LOAD_HZ)
        p_side = fit.single_pole(frequencies, sweep["v(xring.pbias)"], VC_LOAD_HZ)
    except (rawfile.RawFileError, KeyError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    return {"c": load, "pole_hz": vc_pole(n_side),
            "n_corner_hz": n_side["corner_hz"], "n_lag_pole_hz": n_side["lag_pole_hz"],
            "p_corner_hz": p_side["corner_hz"], "p_lag_pole_hz": p_side["lag_pole_hz"]}


def vc_pole(fitted):
    """The lower of the two single-pole fits, since a chain of poles lags near unity gain by more than
    its -3 dB point says."""
    return min(fitted["corner_hz"], fitted["lag_pole_hz"])


def loop_filter(blocks):
    """The filter as the loop sees it: C2 with everything else that hangs on vc."""
    lpf = blocks["lpf"]
    return {"r": lpf["r"], "c1": lpf["c1"], "c2": lpf["c2"] + blocks["vc_load"]["c"]}


def filter_ratio(blocks):
    """C1 over everything on vc: the C2 plate and the load of the other blocks."""
    lpf = loop_filter(blocks)
    if not (lpf["c1"] > 0 and lpf["c2"] > 0):
        raise ValueError(f"filter capacitances {lpf['c1']:.4g} and {lpf['c2']:.4g} F are not positive")
    return lpf["c1"] / lpf["c2"]


# DIVIDER

def fit_divider(header, netlist, folder, vdd):
    data = folder / "divider.dat"
    levels = {f"m{i}": b for i, b in enumerate(bits(M_LOOP, 4))}
    stop = DIVIDER_RELEASE + (2 * 2 * M_LOOP + 6) * DIVIDER_PERIOD
    text = f"""{head("divider restart", header, netlist, vdd)}{driven(levels, vdd)}
v_ck ck_src 0 pulse(0 {vdd} 0.2n 50p 50p {DIVIDER_PERIOD / 2 - 50e-12:.4e} {DIVIDER_PERIOD:.4e})
r_ck ck_src ck_in 100
x_ck ck_in 0 0 vbench vbench ck_mid sky130_fd_sc_hd__inv_2
x_ck2 ck_mid 0 0 vbench vbench ck sky130_fd_sc_hd__inv_2
v_rst rst_src 0 pwl(0 {vdd} {DIVIDER_RELEASE:.4e} {vdd} {DIVIDER_RELEASE + EDGE:.4e} 0)
r_rst rst_src rst_in 100
x_rst rst_in 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
xdiv2 vdd 0 ck ck2 div2
xdivm vdd 0 ck2 m0 m1 m2 m3 rst fb divm
{top.wire_loads(["ck", "ck2", "fb"])}
x_fb fb 0 0 vbench vbench fb_load sky130_fd_sc_hd__buf_2
.save v(ck) v(rst) v(fb)
.tran 5p {stop:.4e} 0 10p
.control
run
wrdata {data.name} v(ck) v(rst) v(fb)
.endc
.end
"""
    run(text, folder, "divider")
    wave = read_wrdata(data, ["ck", "rst", "fb"])
    release = measure.rising_edges(wave["time"], -wave["rst"], -vdd / 2)[0]
    clock = measure.rising_edges(wave["time"], wave["ck"], vdd / 2)
    feedback = measure.rising_edges(wave["time"], wave["fb"], vdd / 2)
    cycles, delay = fit.restart(release, clock, feedback)
    later = feedback[feedback > release]
    if later.size < 2:
        raise SimulationError("the divider gave fewer than two feedback edges")
    ratio = (later[1] - later[0]) / DIVIDER_PERIOD
    if abs(ratio - 2 * M_LOOP) > 0.1:
        raise SimulationError(f"the divider divides by {ratio:.2f}, not {2 * M_LOOP}")
    return {"restart_cycles": cycles, "fb_delay": delay}


# MODEL

def table_counts(ring, band, taps):
    return encoder.counts_from_frequencies(
        [fit.evaluate(ring["curves"][band], tap, ring["centre"], ring["low"], ring["high"]) for tap in taps])


def band_table(ring, taps):
    """MHz at each of TAPS on the curve of each band fitted so far."""
    return [[f / 1e6 for f in (fit.evaluate(ring["curves"][band], tap, ring["centre"], ring["low"], ring["high"])
                               for tap in taps)] for band in range(len(ring["curves"]))]


def reaches(row):
    """Whether a band's row of MHz reaches the M = 10 count at its top code, band search's test."""
    return encoder.counts_from_frequencies([1e6 * mhz for mhz in row])[-1] >= encoder.target_count(10)


def chosen_band(ring, taps):
    table = band_table(ring, taps)
    band, found = vco.band_search(table)
    if not found:
        raise SimulationError(f"band search over the fitted curves finds no band: {table}")
    return band


def parameters(vdd, ring, pump, charge, dac, lpf, divider, vc_pole_hz, preset_off=1.0):
    values = {"fl_vdd": vdd, "fl_centre": ring["centre"], "fl_low": ring["low"], "fl_high": ring["high"],
              "fl_vc_pole": vc_pole_hz}
    for band, coefficients in enumerate(ring["curves"]):
        values |= {f"fl_a{band}{k}": value for k, value in enumerate(coefficients)}
    values |= {"fl_restart_cycles": divider["restart_cycles"], "fl_fb_delay": divider["fb_delay"]}
    values |= {f"fl_leg{leg}": 0.5 * (pump["up"][leg] + pump["down"][leg]) for leg in range(LEGS)}
    values |= {"fl_up_ratio": sum(pump["up"]) / sum(pump["down"]), "fl_headroom": 0.15,
               "fl_zero_charge": charge["zero_charge"], "fl_reset_width": charge["reset_width"],
               "fl_reset_delay": max(charge["reset_width"] - 3e-12, 1e-12), "fl_flop_delay": 100e-12,
               "fl_window": 1.0e-9, "fl_leak_vc": pump["idle"] + dac["leak_vc"], "fl_leak_v1": dac["leak_v1"],
               "fl_r": lpf["r"], "fl_c1": lpf["c1"], "fl_c2": lpf["c2"],
               "fl_rout_vc": dac["rout_vc"], "fl_rout_v1": dac["rout_v1"], "fl_preset_off": preset_off}
    values |= {f"fl_tap{code}": tap for code, tap in enumerate(dac["taps"])}
    return values


def parameter_lines(values):
    return ".param " + "\n+ ".join(f"{name}={value:.9g}" for name, value in values.items())


def compile_models(folder):
    """The ring and edge models for ngspice and the controller for d_cosim, built into FOLDER.
    Returns the pre_osdi lines that load the models, and the controller."""
    folder.mkdir(parents=True, exist_ok=True)
    modules = [folder / "ring.osdi", folder / "edge.osdi"]
    vvp = folder / "controller.vvp"
    commands = [["openvaf", str(ROOT / "model" / module.with_suffix(".va").name), "-o", str(module)] for module in modules]
    commands += [["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "controller.sv"),
                 *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))]]
    for command in commands:
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise SimulationError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return "\n".join(f"pre_osdi {module}" for module in modules), vvp


PORTS = ("ref bias_en cp_en scale0 scale1 scale2 scale3 scale4 scale5 preset code0 code1 code2 "
         "band0 band1 m0 m1 m2 m3 div_rst bypass clk_out fb inwin")
CONTROLLER_INPUTS = "clk rst_n we addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 fb inwin"
CONTROLLER_OUTPUTS = ("locked bias_en cp_en scale5 scale4 scale3 scale2 scale1 scale0 preset code2 code1 code0 "
                      "band1 band0 m3 m2 m1 m0 div_rst sel_ref")


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points) + ")"


def level_changes(changes, initial):
    """PWL points of a logic level that starts at INITIAL and takes each (time, level) in CHANGES."""
    points, level = [(0.0, initial)], initial
    for moment, new in changes:
        points += [(moment, level), (moment + EDGE, new)]
        level = new
    return points


def writes(schedule):
    """we, addr and wdata as level changes for each (time, M) in SCHEDULE: data set half a cycle
    ahead of the reference edge at TIME, we high across it."""
    nets = {"we": [], **{f"wdata{bit}": [] for bit in range(8)}}
    for moment, m in schedule:
        ahead = moment - T_REF / 2
        nets["we"] += [(ahead, 1), (moment + T_REF / 2, 0)]
        for bit, level in enumerate(bits(m, 8)):
            nets[f"wdata{bit}"].append((ahead, level))
    return nets


def controller_deck(params, osdi, vvp, vdd, schedule, stop, data):
    nets = writes(schedule)
    sources = [f"vrst_n rst_n_a 0 {pwl(level_changes([(100e-9, 1)], 0), vdd)}",
               "vaddr1 addr1_a 0 0", "vaddr0 addr0_a 0 0"]
    for net, changes in nets.items():
        sources.append(f"v{net} {net}_a 0 {pwl(level_changes(changes, 0), vdd)}")
    outputs = " ".join(f"{net}_d" for net in CONTROLLER_OUTPUTS.split())
    inputs = " ".join(f"{net}_d" for net in CONTROLLER_INPUTS.split())
    analog_in = " ".join("ref" if net == "clk" else f"{net}_a" if net not in ("fb", "inwin") else net
                         for net in CONTROLLER_INPUTS.split())
    analog_out = " ".join(CONTROLLER_OUTPUTS.split())
    return f"""* flashlock model: cold start and hops
{parameter_lines(params)}
.include {ROOT / "model" / "flashlock_model.spice"}
vip vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {T_REF / 2:.4e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.4e} {T_REF:.4e})
{chr(10).join(sources)}

* CONTROLLER
abridge_in [{analog_in}] [{inputs}] fl_logic_in
actrl [{inputs}] [{outputs}] fl_controller
abridge_out [{outputs}] [{analog_out}] fl_logic_out
.model fl_logic_in adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model fl_logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model fl_controller d_cosim simulation="ivlng" sim_args=["{vvp}"]

xmodel vdd 0 {PORTS.replace("bypass", "sel_ref")} flashlock_model
.ic v(xmodel.vc)=0 v(xmodel.v1)=0
.save v(ref) v(fb) v(locked) v(xmodel.vc) v(preset) v(cp_en)
.control
{osdi}
tran 1n {stop:.6e} 0 1n
wrdata {data} v(ref) v(fb) v(locked) v(xmodel.vc) v(preset) v(cp_en)
.endc
.end
"""


def hop_figures(wave, vdd, schedule, stop):
    """Relock time after each write of SCHEDULE, read up to the next write, or None where the phase
    error has not settled by then."""
    ref = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    fb = measure.rising_edges(wave["time"], wave["fb"], vdd / 2)
    errors = measure.phase_errors(ref, fb)
    times = []
    ends = [moment for moment, _ in schedule[1:]] + [stop]
    for (moment, _), end in zip(schedule, ends):
        inside = ref < end - T_REF
        try:
            times.append(phase.settle_time(ref[inside], errors[inside], moment, RELOCK_LIMIT, RELOCK_HOLD))
        except phase.NotSettled:
            times.append(None)
    return times, ref, errors


def run_model_hops(params, osdi, vvp, vdd, folder):
    """Cold start at M = 5, the hop to 10 with the preset, back to 5, and to 10 again with the DAC cut.

    A hop that does not relock before the next write gives no figure, so that its rows fail for
    want of one while the loop gain and noise are still measured.
    """
    first, back, slow = FIRST_HOP, FIRST_HOP + HOP_SPACING, FIRST_HOP + 2 * HOP_SPACING
    schedule = [(first, M_LOOP), (back, 5), (slow, M_LOOP)]
    stop = slow + SLOW_HOP_WINDOW
    data = folder / "hops.dat"
    text = controller_deck(params | {"fl_preset_off": slow - T_REF}, osdi, vvp, vdd, schedule, stop, data.name)
    run(text, folder, "hops", minutes=15)
    wave = read_wrdata(data, ["ref", "fb", "locked", "vc", "preset", "cp_en"])
    before = wave["locked"][wave["time"] < first - T_REF]
    if before.size == 0 or before[-1] < vdd / 2:
        raise SimulationError("the model did not report lock at M = 5 before the first hop")
    times, ref, errors = hop_figures(wave, vdd, schedule, stop)
    np.savetxt(folder / "hops_error.txt", np.column_stack([ref, errors]), header="model: ref_edge_s phase_error_s")
    figures = {}
    names = ["relock_us", "relock_back_us", "relock_no_preset_us"]
    ends = [moment for moment, _ in schedule[1:]] + [stop]
    for name, time, (moment, m), end in zip(names, times, schedule, ends):
        if time is None:
            print(f"{name} not measured: the model's phase error did not stay under "
                  f"{1e12 * RELOCK_LIMIT:.0f} ps for {RELOCK_HOLD} edges in the {1e6 * (end - moment):.0f} us "
                  f"after the write of M = {m}")
        else:
            figures[name] = 1e6 * time
    if times[0] is not None and times[2] is not None:
        figures["speedup"] = times[2] / times[0]
    return figures


# LOOP GAIN

def loops(ring, band, pump, lpf, counts, folder, vc_pole_hz):
    """The loop at each M with the code and cp_scale that the controller picks from COUNTS."""
    result, choices = {}, {}
    for m in M_VALUES:
        code, scale = encoder.preset_choice(counts, m, folder=folder / f"choice{m}")
        target = 2 * m * F_REF
        vc = fit.control_voltage(ring["curves"][band], target, ring["centre"], ring["low"], ring["high"])
        kvco = fit.slope(ring["curves"][band], vc, ring["centre"], ring["low"], ring["high"])
        icp = sum(0.5 * (pump["up"][leg] + pump["down"][leg]) for leg in range(LEGS) if (scale >> leg) & 1)
        result[m] = Loop(icp=icp, r=lpf["r"], c1=lpf["c1"], c2=lpf["c2"], kvco=kvco, n=2 * m, f_ref=F_REF,
                         vc_pole_hz=vc_pole_hz)
        choices[m] = {"code": code, "cp_scale": scale, "vc": vc, "kvco_hz_per_v": kvco, "icp_a": icp}
    return result, choices


def lock_point(header, netlist, folder, vdd, band, ring, tolerance=1e-3, tries=3):
    """vc at which the transistor ring runs at the M = 10 target, and its frequency there, from the
    fitted curve corrected by ring points. The noise budget's kick analysis counts ring cycles from
    the target period, so a ring a few tenths of a percent off it spoils the impulse sensitivity."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = kit.with_bench_cells(netlist, folder, ["sky130_fd_sc_hd__inv_2"])
    target = 2 * M_LOOP * F_REF
    curve = ring["curves"][band]
    vc = fit.control_voltage(curve, target, ring["centre"], ring["low"], ring["high"])
    for _ in range(tries):
        row = vco.point(header, cells, folder, band, vc / vdd, target / 1e6)
        frequency = 1e6 * row["f_mhz"]
        if abs(frequency / target - 1) < tolerance:
            return vc, frequency
        vc += (target - frequency) / fit.slope(curve, vc, ring["centre"], ring["low"], ring["high"])
    raise SimulationError(f"the ring runs at {frequency / 1e6:.2f} MHz after {tries} corrections of vc")


# MAIN

def fit_blocks(header, netlist, folder, vdd, workers):
    """The model's blocks fitted at the corner. The ring's curves stop at the band that band search
    picks."""
    started = child_cpu()
    cells = kit.with_bench_cells(netlist, folder, DRIVERS)
    taps = [fraction * vdd for fraction in TAP_FRACTIONS]
    ring = search_ring(header, netlist, folder, vdd, taps)
    band = chosen_band(ring, taps)
    lock_vc, lock_hz = lock_point(header, netlist, folder / "lock", vdd, band, ring)
    ring["curves"][band] = fit.anchored(ring["curves"][band], lock_vc, lock_hz, ring["centre"], ring["low"], ring["high"])
    lpf = fit_filter(header, cells, folder, vdd, lock_vc)
    dac = fit_dac(header, cells, folder, vdd, lock_vc, lock_vc)
    counts = table_counts(ring, band, dac["taps"])
    _, scale = encoder.preset_choice(counts, M_LOOP, folder=folder / "choice")
    pump = fit_pump(header, cells, folder, vdd, lock_vc, scale)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        charge_job = pool.submit(fit_charge, header, cells, folder / "charge", vdd, lock_vc, scale, pump["idle"])
        divider_job = pool.submit(fit_divider, header, cells, folder / "divider", vdd)
        load_job = pool.submit(fit_vc_load, header, cells, folder / "vc_load", vdd, lock_vc, band, scale)
        charge, divider, vc_load = charge_job.result(), divider_job.result(), load_job.result()
    blocks = {"ring": ring, "band": band, "lock_vc": lock_vc, "lock_hz": lock_hz, "lpf": lpf, "vc_load": vc_load,
              "dac": dac, "counts": counts, "scale": scale, "pump": pump, "charge": charge, "divider": divider,
              "fit_cpu_s": child_cpu() - started}
    (folder / "fit.json").write_text(json.dumps(blocks, indent=1, default=float))
    return blocks


def padded(ring, band):
    """RING with the bands above BAND, which the fit left out, given BAND's curve, since the model
    takes a curve for each of the four band inputs."""
    ring = dict(ring)
    ring["curves"] = list(ring["curves"]) + [ring["curves"][band]] * (4 - len(ring["curves"]))
    return ring


def model_figures(header, netlist, folder, vdd, blocks, noise_budget=True):
    figures = {}
    lpf, pole = loop_filter(blocks), blocks["vc_load"]["pole_hz"]
    params = parameters(vdd, padded(blocks["ring"], blocks["band"]), blocks["pump"], blocks["charge"], blocks["dac"], lpf,
                        blocks["divider"], pole)
    (folder / "model_params.spice").write_text(parameter_lines(params) + "\n")
    osdi, vvp = compile_models(folder / "model")

    started = child_cpu()
    figures |= run_model_hops(params, osdi, vvp, vdd, folder / "hops")
    figures["hops_cpu_s"] = child_cpu() - started

    loop_set, choices = loops(blocks["ring"], blocks["band"], blocks["pump"], lpf, blocks["counts"], folder, pole)
    rows, summary = loopgain.figures(loop_set)
    figures |= summary
    for m, row in rows.items():
        figures[f"m{m}_unity_mhz"] = row["unity_hz"] / 1e6
        figures[f"m{m}_margin_deg"] = row["margin_deg"]
        figures[f"m{m}_cp_scale"] = choices[m]["cp_scale"]
    (folder / "loop_gain.json").write_text(json.dumps({m: rows[m] | choices[m] for m in rows}, indent=1))

    if noise_budget:
        import noise as budget_bench
        chosen = choices[M_LOOP]
        started = child_cpu()
        lock = {"band": blocks["band"], "vc": blocks["lock_vc"], "v1": blocks["lock_vc"], "kvco_hz_per_v": chosen["kvco_hz_per_v"],
                "icp_a": chosen["icp_a"], "cp_scale": chosen["cp_scale"], "r_ohm": lpf["r"],
                "c1_f": lpf["c1"], "c2_f": lpf["c2"], "vc_pole_hz": pole, "n": 2 * M_LOOP, "f_ref_hz": F_REF,
                "pulse_s": blocks["charge"]["reset_width"]}
        result = budget_bench.budget(header, netlist, folder / "noise", lock)
        figures["jitter_ps"] = result["jitter_ps"]
        for name in ("jitter_pump_ps", "jitter_filter_ps", "jitter_ring_white_ps", "jitter_ring_flicker_ps"):
            figures[name] = result[name]
        figures["noise_cpu_s"] = child_cpu() - started
    return figures, params


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--loop", action="store_true", help="go on to the transistor loop and the comparison")
    args = parser.parse_args(argv)

    header, netlist, folder, _ = environment()
    vdd = supply(header)
    blocks = fit_blocks(header, netlist, folder, vdd, args.workers)
    print(f"fit_cpu_s = {blocks['fit_cpu_s']:.1f}")
    print(f"chosen_band = {blocks['band']}")
    print(f"lock_ring_mhz = {blocks['lock_hz'] / 1e6:.3f}")
    load = blocks["vc_load"]
    print(f"filter_c2_ff = {1e15 * blocks['lpf']['c2']:.1f}")
    print(f"vc_load_ff = {1e15 * load['c']:.1f}")
    print(f"c1_over_vc_total = {filter_ratio(blocks):.3f}")
    print(f"vc_pole_mhz = {load['pole_hz'] / 1e6:.2f}")
    print(f"vc_pole_n_corner_mhz = {load['n_corner_hz'] / 1e6:.2f}")
    print(f"vc_pole_n_lag_mhz = {load['n_lag_pole_hz'] / 1e6:.2f}")
    print(f"vc_pole_p_corner_mhz = {load['p_corner_hz'] / 1e6:.2f}")
    print(f"vc_pole_p_lag_mhz = {load['p_lag_pole_hz'] / 1e6:.2f}")

    if args.loop:
        import loop as transistor
        values = transistor.compare(header, netlist, folder, vdd, blocks, sys.modules[__name__], args.workers)
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        print(f"bench_cpu_s = {total_cpu():.1f}")
        transistor.check(values)
        return 0

    figures, _ = model_figures(header, netlist, folder, vdd, blocks)
    print("jitter_ps is a noise-budget estimate with the reference taken as clean, not the jitter of a simulation")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {total_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
