import math

import numpy as np


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _samples(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _times(name, values, minimum=2):
    array = _samples(name, values, minimum)
    # ngspice can write several points at one printed time where its step collapses at an edge
    if np.any(np.diff(array) < 0):
        raise MeasurementError(f"{name} goes backwards")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise MeasurementError(f"{name} must be finite{' and positive' if positive else ''}: {value!r}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasurementError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


# EDGES AND PHASE

def rising_edges(time, signal, level):
    """Times at which SIGNAL rises through LEVEL, interpolated linearly between samples."""
    time = _times("time", time)
    signal = _samples("signal", signal)
    level = _number("level", level)
    if signal.size != time.size:
        raise MeasurementError(f"signal has {signal.size} samples for {time.size} times")

    below = signal[:-1] < level
    reached = signal[1:] >= level
    index = np.nonzero(below & reached)[0]
    if index.size == 0:
        raise MeasurementError(f"signal never rises through {level}")

    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, in seconds (positive: feedback late)."""
    ref = _times("reference edges", ref_edges, 1)
    fb = _times("feedback edges", fb_edges, 1)

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    # Equal distances go to the earlier feedback edge.
    return np.where(np.abs(early) <= np.abs(late), early, late)


def lock_error_ps(ref_edges, fb_edges, cycles=10):
    """Worst phase error magnitude over the last CYCLES reference edges, in ps."""
    cycles = _count("cycles", cycles)
    ref = _times("reference edges", ref_edges, 1)
    if ref.size < cycles:
        raise MeasurementError(f"{ref.size} reference edges, {cycles} needed")
    return float(np.max(np.abs(phase_errors(ref[-cycles:], fb_edges)))) * 1e12


def count_error(out_edges, ref_edges, cycles=10, per_cycle=20):
    """Output edges over the last CYCLES reference cycles, less CYCLES x PER_CYCLE, as a magnitude."""
    cycles = _count("cycles", cycles)
    per_cycle = _count("per_cycle", per_cycle)
    out = _times("output edges", out_edges, 1)
    ref = _times("reference edges", ref_edges, cycles + 1)

    # Both ends of the window move to midway between output edges, by the output's phase at
    # the last reference edge. An output edge that lines up with a reference edge would
    # otherwise be counted or dropped on rounding alone.
    period = (ref[-1] - ref[-1 - cycles]) / (cycles * per_cycle)
    nearest = out[np.argmin(np.abs(out - ref[-1]))]
    phase = (nearest - ref[-1]) / period
    shift = (phase - round(phase) - 0.5) * period
    start, stop = ref[-1 - cycles] + shift, ref[-1] + shift
    counted = int(np.count_nonzero((out > start) & (out <= stop)))
    return abs(counted - cycles * per_cycle)


# POWER

def mean_power_mw(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply over [START, STOP], in mW, from its current on uneven steps."""
    time = _times("time", time)
    current = _samples("supply current", supply_current)
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if current.size != time.size:
        raise MeasurementError(f"supply current has {current.size} samples for {time.size} times")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start} to {stop} is not inside {time[0]} to {time[-1]}")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return abs(vdd * charge / (stop - start)) * 1e3


# SPUR

def spur_dbc(out_edges, f_ref):
    """Reference spur of a clock from its rising edges, in dBc."""
    f_ref = _number("f_ref", f_ref, positive=True)
    edges = _times("output edges", out_edges, 8)

    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > 0.5 * typical):
        raise MeasurementError("output edges miss or add a cycle")

    # Whole reference periods, each edge owning the output period that follows it. The
    # window closes half an output period early, so a displaced last edge stays outside.
    whole = math.floor((edges[-1] + 1.5 * typical - edges[0]) * f_ref)
    if whole < 1:
        raise MeasurementError("output edges span less than one reference period")
    edges = edges[edges < edges[0] + whole / f_ref - 0.5 * typical]
    if edges.size < 8:
        raise MeasurementError(f"{edges.size} output edges in whole reference periods, at least 8 needed")

    # The straight line and the component at f_ref are fitted together, so the line
    # does not take up part of the spur on a short record.
    index = np.arange(edges.size)
    angle = 2 * np.pi * f_ref * (edges - edges[0])
    basis = np.column_stack((np.ones(edges.size), index, np.cos(angle), np.sin(angle)))
    coefficients, _, rank, _ = np.linalg.lstsq(basis, edges - edges[0], rcond=None)
    if rank < 4:
        raise MeasurementError("output edges cannot separate the spur from the line")

    period, cosine, sine = coefficients[1], coefficients[2], coefficients[3]
    amplitude = math.hypot(cosine, sine)
    beta = 2 * np.pi * amplitude / period
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)
