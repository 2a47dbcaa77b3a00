"""Model parameters fitted to block bench results."""

import math

import numpy as np


class FitError(ValueError):
    pass


def _finite(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise FitError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds NaN or infinite values")
    return array


# TUNING CURVE

def curve(volts, frequencies, centre):
    """Cubic coefficients (a0..a3, Hz) of frequency against vc - CENTRE, least squares."""
    volts = _finite("volts", volts, 4)
    frequencies = _finite("frequencies", frequencies, 4)
    if volts.size != frequencies.size:
        raise FitError(f"{volts.size} volts for {frequencies.size} frequencies")
    if np.any(np.diff(volts) <= 0):
        raise FitError("volts must rise")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise FitError("frequencies must be positive and rise with vc")
    x = volts - centre
    design = np.column_stack([x ** k for k in range(4)])
    coefficients, *_ = np.linalg.lstsq(design, frequencies, rcond=None)
    return [float(value) for value in coefficients]


def evaluate(coefficients, vc, centre, low, high):
    """Frequency of the fitted curve at VC, continued straight beyond LOW and HIGH as the ring model does."""
    a0, a1, a2, a3 = coefficients
    clamped = min(max(vc, low), high)
    x = clamped - centre
    value = a0 + a1 * x + a2 * x * x + a3 * x ** 3
    slope = a1 + 2 * a2 * x + 3 * a3 * x * x
    return value + slope * (vc - clamped)


def slope(coefficients, vc, centre, low, high):
    _, a1, a2, a3 = coefficients
    x = min(max(vc, low), high) - centre
    return a1 + 2 * a2 * x + 3 * a3 * x * x


def anchored(coefficients, vc, frequency, centre, low, high):
    """The curve shifted to pass through a measured point (VC, FREQUENCY), where the loop locks."""
    if not (math.isfinite(vc) and math.isfinite(frequency) and frequency > 0):
        raise FitError("the anchor point must be finite with a positive frequency")
    shift = frequency - evaluate(coefficients, vc, centre, low, high)
    return [coefficients[0] + shift, *coefficients[1:]]


def control_voltage(coefficients, target, centre, low, high):
    """vc at which the fitted curve reaches TARGET (Hz), by bisection over the curve's rising part."""
    # Inside the fitted span first, since a cubic can bend back just below its lowest point
    below, above = low, high
    if not evaluate(coefficients, below, centre, low, high) < target < evaluate(coefficients, above, centre, low, high):
        below, above = low - 0.5, high + 0.5
    if not evaluate(coefficients, below, centre, low, high) < target < evaluate(coefficients, above, centre, low, high):
        raise FitError(f"the curve does not reach {target:.4g} Hz")
    for _ in range(100):
        middle = 0.5 * (below + above)
        if evaluate(coefficients, middle, centre, low, high) < target:
            below = middle
        else:
            above = middle
    return 0.5 * (below + above)


# FILTER

def filter_values(low_hz, low_admittance, high_hz, high_admittance):
    """R, C1 and C2 of the filter (C2 at vc, R and C1 in series beside it) from its admittance at
    vc at a frequency far below the zero and one far above it."""
    for name, value in (("low_hz", low_hz), ("high_hz", high_hz)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} must be finite and positive")
    if not high_hz > 100 * low_hz:
        raise FitError("the two frequencies must lie far apart")
    low_admittance, high_admittance = complex(low_admittance), complex(high_admittance)
    if not all(math.isfinite(part) for part in (low_admittance.real, low_admittance.imag,
                                                high_admittance.real, high_admittance.imag)):
        raise FitError("admittances must be finite")
    total = low_admittance.imag / (2 * math.pi * low_hz)
    if total <= 0:
        raise FitError("the filter does not look capacitive at the low frequency")
    omega = 2 * math.pi * high_hz

    # C2 is the value that leaves R and C1 in series with C1 = total - C2
    def mismatch(c2):
        branch = 1 / (high_admittance - 1j * omega * c2)
        return branch.imag + 1 / (omega * (total - c2))

    low, high = 0.0, total * (1 - 1e-9)
    if mismatch(low) * mismatch(high) > 0:
        raise FitError("no C2 between 0 and the total capacitance fits")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    c2 = 0.5 * (low + high)
    r = (1 / (high_admittance - 1j * omega * c2)).real
    if r <= 0:
        raise FitError("the fitted resistance is not positive")
    return r, total - c2, c2


# DAC

def thevenin(first_volts, first_current, second_volts, second_current):
    """Open-circuit voltage and output resistance of a source from the currents that it drives
    into two held voltages (current positive into the held node)."""
    values = [first_volts, first_current, second_volts, second_current]
    if not all(math.isfinite(value) for value in values):
        raise FitError("volts and currents must be finite")
    if first_current == second_current or first_volts == second_volts:
        raise FitError("the two points must differ in voltage and current")
    resistance = (second_volts - first_volts) / (first_current - second_current)
    if resistance <= 0:
        raise FitError(f"output resistance {resistance:.4g} Ohm is not positive")
    return first_volts + first_current * resistance, resistance


# DIVIDER

def restart(release, clock_edges, feedback_edges):
    """Ring cycles from the release of rst to the clock edge that the first feedback edge follows,
    and the delay from that clock edge to the feedback edge."""
    clock = _finite("clock edges", clock_edges, 3)
    feedback = _finite("feedback edges", feedback_edges, 1)
    if not math.isfinite(release):
        raise FitError("release must be finite")
    first = feedback[feedback > release]
    if first.size == 0:
        raise FitError("no feedback edge after the release")
    before = clock[(clock > release) & (clock < first[0])]
    if before.size < 2:
        raise FitError("fewer than two clock edges between the release and the first feedback edge")
    period = float(np.median(np.diff(clock)))
    return (before[-1] - release) / period, float(first[0] - before[-1])
