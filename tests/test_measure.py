import math

import numpy as np
import pytest

from flashlock.measure import (MeasurementError, count_error, lock_error_ps, mean_power_mw,
                               phase_errors, rising_edges, spur_dbc)

VDD = 1.8
REF_PERIOD = 20e-9
OUT_PERIOD = 1e-9


def uneven_grid(stop, smallest, largest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock_wave(time, edges, period, ramp=50e-12):
    """Trapezoid clock rising at EDGES and falling half a period later, ramps of RAMP."""
    points, levels = [time[0]], [0.0]
    for edge in edges:
        fall = edge + period / 2
        points += [edge - ramp / 2, edge + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    points.append(time[-1])
    levels.append(0.0)
    return np.interp(time, points, levels)


def modulated_edges(f_out, f_mod, beta, count, phase=0.7):
    """Rising edges of cos(2 pi f_out t + beta sin(2 pi f_mod t + phase)), solved by iteration."""
    index = np.arange(count)
    edges = index / f_out
    for _ in range(20):
        edges = (index - beta * np.sin(2 * np.pi * f_mod * edges + phase) / (2 * np.pi)) / f_out
    return edges


# RISING EDGES

def test_rising_edges_known_times():
    known = np.array([1.0, 3.1, 5.25, 7.4, 9.0]) * 1e-9
    time = uneven_grid(11e-9, 2e-12, 10e-12, seed=1)
    edges = rising_edges(time, clock_wave(time, known, 1.5e-9), VDD / 2)
    assert edges == pytest.approx(known, abs=1e-15)


def test_rising_edges_ignore_falling_edges():
    known = np.array([2.0, 6.0]) * 1e-9
    time = uneven_grid(10e-9, 2e-12, 10e-12, seed=2)
    edges = rising_edges(time, VDD - clock_wave(time, known, 2e-9), VDD / 2)
    assert edges == pytest.approx(known + 1e-9, abs=1e-15)


def test_rising_edges_follow_the_level():
    time = np.linspace(0, 3e-9, 301)
    ramp = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 0, VDD, VDD])
    assert rising_edges(time, ramp, 0.45) == pytest.approx([1.25e-9], abs=1e-15)
    assert rising_edges(time, ramp, 1.35) == pytest.approx([1.75e-9], abs=1e-15)


@pytest.mark.parametrize("time, signal, level", [
    ([], [], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.8], 0.9),
    ([0.0, 1.0, float("nan")], [0.0, 1.8, 0.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.8], 0.9),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], 2.5),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], float("nan")),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], None),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.8], [0.0, 1.8]], 0.9),
    (None, [0.0, 1.8], 0.9),
    (["a", "b"], [0.0, 1.8], 0.9),
])
def test_rising_edges_reject_garbled_input(time, signal, level):
    with pytest.raises(MeasurementError):
        rising_edges(time, signal, level)


# PHASE ERRORS

REF_EDGES = np.arange(30) * REF_PERIOD + 5e-9


@pytest.mark.parametrize("offset", [150e-12, -230e-12])
def test_phase_errors_sign(offset):
    errors = phase_errors(REF_EDGES, REF_EDGES + offset)
    assert errors == pytest.approx(np.full(REF_EDGES.size, offset), abs=1e-16)


def test_phase_errors_take_the_nearest_edge():
    fb = REF_EDGES + 12e-9
    errors = phase_errors(REF_EDGES, fb)
    assert errors[0] == pytest.approx(12e-9, abs=1e-16)
    assert errors[1:] == pytest.approx(np.full(REF_EDGES.size - 1, -8e-9), abs=1e-16)


def test_phase_errors_with_extra_feedback_edges():
    fb = np.sort(np.concatenate((REF_EDGES + 40e-12, REF_EDGES + 9e-9)))
    assert phase_errors(REF_EDGES, fb) == pytest.approx(np.full(REF_EDGES.size, 40e-12), abs=1e-16)


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9]),
    ([1e-9], []),
    ([1e-9, float("nan")], [1e-9]),
    ([2e-9, 1e-9], [1e-9]),
    ([1e-9], [3e-9, 2e-9]),
    (None, [1e-9]),
])
def test_phase_errors_reject_garbled_edges(ref, fb):
    with pytest.raises(MeasurementError):
        phase_errors(ref, fb)


# LOCK ERROR

def offsets_with_tail(tail):
    offsets = np.full(REF_EDGES.size, 5e-9)
    offsets[-len(tail):] = tail
    return offsets


@pytest.mark.parametrize("tail, worst", [
    ([30, -80, 20, 10, -5, 0, 15, -25, 40, 60], 80),
    ([-30, 80, -20, -10, 5, 0, -15, 25, -40, -60], 80),
    ([20, 10, 5, 0, -5, 5, 10, -20, 30, -70], 70),
    ([-70, 30, -20, 10, 5, -5, 0, 5, 10, 20], 70),
])
def test_lock_error_worst_of_the_last_cycles(tail, worst):
    fb = REF_EDGES + offsets_with_tail(np.array(tail) * 1e-12)
    assert lock_error_ps(REF_EDGES, fb) == pytest.approx(worst, abs=1e-3)


def test_lock_error_cycles_sets_the_window():
    tail = np.array([500, -300, 20, 10, -5, 0, 15, -25, 40, 60]) * 1e-12
    fb = REF_EDGES + offsets_with_tail(tail)
    assert lock_error_ps(REF_EDGES, fb, cycles=3) == pytest.approx(60, abs=1e-3)
    assert lock_error_ps(REF_EDGES, fb, cycles=9) == pytest.approx(300, abs=1e-3)
    assert lock_error_ps(REF_EDGES, fb, cycles=12) == pytest.approx(5000, abs=1e-3)


@pytest.mark.parametrize("cycles", [0, -1, 31, 2.5, None])
def test_lock_error_rejects_a_bad_window(cycles):
    with pytest.raises(MeasurementError):
        lock_error_ps(REF_EDGES, REF_EDGES, cycles=cycles)


def test_lock_error_rejects_missing_edges():
    with pytest.raises(MeasurementError):
        lock_error_ps(REF_EDGES[:5], REF_EDGES)
    with pytest.raises(MeasurementError):
        lock_error_ps(REF_EDGES, [])


# COUNT ERROR

OUT_EDGES = np.arange(600) * OUT_PERIOD + 5e-9


@pytest.mark.parametrize("shift", [0.0, 1e-18, -1e-18, 3e-12, -3e-12, 0.4e-9, -0.4e-9, 0.5e-9, 3e-9])
def test_count_error_exact_count(shift):
    assert count_error(OUT_EDGES + shift, REF_EDGES) == 0


def test_count_error_extra_cycle():
    out = np.sort(np.append(OUT_EDGES, REF_EDGES[-3] + 0.5e-9 + 0.2e-9))
    assert count_error(out, REF_EDGES) == 1


def test_count_error_missing_cycles():
    out = np.delete(OUT_EDGES, [560, 570, 575])
    assert count_error(out, REF_EDGES) == 3


def test_count_error_ignores_edges_before_the_window():
    out = np.delete(OUT_EDGES, [10, 11, 12])
    assert count_error(out, REF_EDGES) == 0


def test_count_error_fast_clock():
    out = np.arange(600) * (OUT_PERIOD / 1.006) + 5e-9 + 0.1e-9
    assert count_error(out, REF_EDGES) == 1


def test_count_error_window_and_ratio():
    half_rate = np.arange(300) * 2 * OUT_PERIOD + 5.3e-9
    assert count_error(half_rate, REF_EDGES, per_cycle=10) == 0
    assert count_error(half_rate, REF_EDGES) == 100
    assert count_error(OUT_EDGES, REF_EDGES, cycles=4, per_cycle=10) == 40
    assert count_error(OUT_EDGES[:-30] + 0.3e-9, REF_EDGES, cycles=3) == 10


@pytest.mark.parametrize("out, ref, cycles", [
    (OUT_EDGES, REF_EDGES[:10], 10),
    ([], REF_EDGES, 10),
    (OUT_EDGES[::-1], REF_EDGES, 10),
    (np.append(OUT_EDGES, np.nan), REF_EDGES, 10),
    (OUT_EDGES, REF_EDGES, 0),
])
def test_count_error_rejects_garbled_input(out, ref, cycles):
    with pytest.raises(MeasurementError):
        count_error(out, ref, cycles=cycles)


# MEAN POWER

def test_power_constant_current_on_uneven_steps():
    time = uneven_grid(100e-9, 1e-12, 300e-12, seed=3)
    current = np.full(time.size, -2e-3)
    assert mean_power_mw(time, current, VDD, 10e-9, 90e-9) == pytest.approx(3.6, rel=1e-12)
    assert mean_power_mw(time, -current, VDD, 10e-9, 90e-9) == pytest.approx(3.6, rel=1e-12)
    assert mean_power_mw(time, current, 1.71, 10e-9, 90e-9) == pytest.approx(3.42, rel=1e-12)


def square_current():
    """Current of -1 mA for the first nanosecond of each 2 ns and -3 mA for the second."""
    edge = 1e-12
    points, levels = [], []
    for start in np.arange(0, 20e-9, 2e-9):
        points += [start + edge, start + 1e-9 - edge, start + 1e-9 + edge, start + 2e-9 - edge]
        levels += [-1e-3, -1e-3, -3e-3, -3e-3]
    time = uneven_grid(20e-9, 1e-12, 97e-12, seed=4)
    time = np.unique(np.concatenate((time, points, np.arange(0, 20.5e-9, 1e-9))))
    time = time[time <= 19.9e-9]
    return time, np.interp(time, points, levels)


@pytest.mark.parametrize("start, stop, milliamps", [
    (2e-9, 18e-9, 2.0),
    (0.25e-9, 1.75e-9, 2.0),
    (0.5e-9, 1.75e-9, 2.2),
    (1.25e-9, 2.25e-9, 2.5),
    (4.2e-9, 4.8e-9, 1.0),
])
def test_power_square_wave_current(start, stop, milliamps):
    time, current = square_current()
    assert mean_power_mw(time, current, VDD, start, stop) == pytest.approx(VDD * milliamps, rel=1e-4)


def test_power_window_is_exact_on_a_ramp():
    time = uneven_grid(10e-9, 5e-12, 400e-12, seed=5)
    current = -(1e-3 + 1e-3 * time / 1e-9)
    start, stop = 0.3337e-9, 4.1021e-9
    expected = VDD * (1 + (start + stop) / 2 / 1e-9)
    assert mean_power_mw(time, current, VDD, start, stop) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("time, current, vdd, start, stop", [
    ([], [], VDD, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0], VDD, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, -1.0], VDD, 0.0, 1.0),
    ([0.0, 2.0, 1.0], [-1.0, -1.0, -1.0], VDD, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], VDD, 1.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], VDD, 1.5, 0.5),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], VDD, -0.5, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], VDD, 0.5, 2.5),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], 0.0, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], np.nan, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], VDD, None, 1.0),
])
def test_power_rejects_garbled_input(time, current, vdd, start, stop):
    with pytest.raises(MeasurementError):
        mean_power_mw(time, current, vdd, start, stop)


# SPUR

F_OUT = 1e9
F_REF = 50e6


@pytest.mark.parametrize("beta, dbc", [(0.02, -40.0), (0.04, -33.98)])
def test_spur_known_modulation(beta, dbc):
    edges = modulated_edges(F_OUT, F_REF, beta, 400)
    assert spur_dbc(edges, F_REF) == pytest.approx(dbc, abs=0.5)


def test_spur_tells_minus_34_from_minus_40():
    low = spur_dbc(modulated_edges(F_OUT, F_REF, 0.02, 400), F_REF)
    high = spur_dbc(modulated_edges(F_OUT, F_REF, 0.04, 400), F_REF)
    assert high - low == pytest.approx(6.02, abs=0.2)


def test_spur_ignores_offset_and_frequency_error():
    edges = modulated_edges(F_OUT * 1.003, F_REF, 0.02, 400) + 7.3e-9
    assert spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.5)


def test_spur_scales_with_the_output_frequency():
    # The same timing deviation is half the phase at 500 MHz, so 6 dB lower.
    amplitude = 0.02 / (2 * np.pi * F_OUT)
    beta = 2 * np.pi * 500e6 * amplitude
    edges = modulated_edges(500e6, F_REF, beta, 200)
    assert spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=0.5)


def test_spur_from_a_sampled_waveform():
    time = np.arange(0, 402e-9, 2e-12)
    phase = 2 * np.pi * F_OUT * time + 0.02 * np.sin(2 * np.pi * F_REF * time + 0.3)
    wave = VDD / 2 * (1 - np.cos(phase))
    edges = rising_edges(time, wave, VDD / 2)
    assert spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.5)


def test_spur_rejects_other_frequencies():
    assert spur_dbc(modulated_edges(F_OUT, 2 * F_REF, 0.02, 400), F_REF) < -80
    assert spur_dbc(modulated_edges(F_OUT, F_REF, 0.0, 400), F_REF) < -120


def test_spur_short_and_uneven_records():
    edges = modulated_edges(F_OUT, F_REF, 0.02, 400)
    assert spur_dbc(edges[:395], F_REF) == pytest.approx(-40.0, abs=0.5)
    assert spur_dbc(edges[:45], F_REF) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("edges, f_ref", [
    (np.delete(modulated_edges(F_OUT, F_REF, 0.02, 400), 200), F_REF),
    (np.sort(np.append(modulated_edges(F_OUT, F_REF, 0.02, 400), 200.5e-9)), F_REF),
    (modulated_edges(F_OUT, F_REF, 0.02, 15), F_REF),
    (modulated_edges(F_OUT, F_REF, 0.02, 6), F_REF),
    (np.append(modulated_edges(F_OUT, F_REF, 0.02, 40), np.nan), F_REF),
    (modulated_edges(F_OUT, F_REF, 0.02, 40)[::-1], F_REF),
    ([], F_REF),
    (modulated_edges(F_OUT, F_REF, 0.02, 40), 0.0),
    (modulated_edges(F_OUT, F_REF, 0.02, 40), math.nan),
])
def test_spur_rejects_garbled_edges(edges, f_ref):
    with pytest.raises(MeasurementError):
        spur_dbc(edges, f_ref)


def test_rising_edges_take_repeated_printed_times():
    # ngspice prints several points at one time where its step collapses at an edge
    time = [0.0, 1e-9, 1e-9, 1e-9, 2e-9]
    signal = [0.0, 0.2, 1.0, 1.6, 1.8]
    assert rising_edges(time, signal, 0.9) == pytest.approx([1e-9], abs=1e-18)
    with pytest.raises(MeasurementError):
        rising_edges([0.0, 1e-9, 0.5e-9], [0.0, 1.8, 0.0], 0.9)
