import importlib.util
from pathlib import Path

import numpy as np
import pytest

from flashlock import preset
from flashlock.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NAN = float("nan")


def square(time, frequency, delay=0.0):
    """A clock of FREQUENCY with steep edges, rising through VDD/2 at DELAY and every period after."""
    return VDD * np.clip(0.5 + 20 * np.sin(2 * np.pi * frequency * (time - delay)), 0, 1)


def chirp(time, first, second, switch):
    """FIRST Hz before SWITCH and SECOND after it, continuous in phase, as a 0/VDD clock."""
    cycles = np.where(time < switch, time * first, switch * first + (time - switch) * second)
    return VDD * (np.mod(cycles, 1.0) < 0.5)


TIME = np.arange(0, 80e-9, 2e-12)


# RING FREQUENCY

@pytest.mark.parametrize("frequency", [503e6, 1.27e9])
def test_ring_frequency_known_clock(frequency):
    wave = square(TIME, frequency, delay=0.3e-9)
    assert preset.ring_frequency(TIME, wave, VDD / 2, 5e-9, 75e-9) == pytest.approx(frequency, rel=1e-5)


def test_ring_frequency_keeps_to_the_window():
    wave = chirp(TIME, 500e6, 1e9, 30e-9)
    assert preset.ring_frequency(TIME, wave, VDD / 2, 1e-9, 29e-9) == pytest.approx(500e6, rel=1e-3)
    assert preset.ring_frequency(TIME, wave, VDD / 2, 31e-9, 79e-9) == pytest.approx(1e9, rel=1e-3)


def test_ring_frequency_counts_rising_edges_only():
    # a clock at 400 MHz with a high time of a quarter period still reads 400 MHz
    wave = VDD * (np.mod(TIME * 400e6, 1.0) < 0.25)
    assert preset.ring_frequency(TIME, wave, VDD / 2, 2e-9, 78e-9) == pytest.approx(400e6, rel=1e-3)


def test_ring_frequency_takes_whole_pairs_of_alternating_periods():
    # periods of 0.96 and 1.04 ns in turn, a mean of exactly 1 GHz
    rises = np.cumsum(np.tile([0.96e-9, 1.04e-9], 40)) + 0.2e-9
    wave = np.zeros(TIME.size)
    for rise, fall in zip(rises, rises + 0.4e-9):
        wave[(TIME >= rise) & (TIME < fall)] = VDD
    for stop in (9.3e-9, 10.3e-9, 11.3e-9):
        assert preset.ring_frequency(TIME, wave, VDD / 2, 1e-9, stop) == pytest.approx(1e9, rel=1e-9)


@pytest.mark.parametrize("time, wave, start, stop", [
    (TIME, square(TIME, 1e9), 20e-9, 10e-9),
    (TIME, square(TIME, 1e9), 10e-9, 90e-9),
    (TIME, square(TIME, 1e9), -1e-9, 20e-9),
    (TIME, square(TIME, 1e9), 10e-9, 12e-9),
    (TIME, np.zeros(TIME.size), 5e-9, 75e-9),
    (TIME, np.where(TIME > 40e-9, NAN, square(TIME, 1e9)), 5e-9, 75e-9),
    (TIME[::-1], square(TIME, 1e9), 5e-9, 75e-9),
    (TIME, square(TIME, 1e9)[:-5], 5e-9, 75e-9),
    (None, square(TIME, 1e9), 5e-9, 75e-9),
    (TIME, square(TIME, 1e9), NAN, 75e-9),
])
def test_ring_frequency_rejects_garbled_input(time, wave, start, stop):
    with pytest.raises(MeasurementError):
        preset.ring_frequency(time, wave, VDD / 2, start, stop)


# ERROR

@pytest.mark.parametrize("frequency, m, expected", [
    (1.05e9, 10, 5.0),
    (0.95e9, 10, 5.0),
    (510e6, 5, 2.0),
    (1e9, 5, 100.0),
    (600e6, 10, 40.0),
    (714e6, 7, 2.0),
])
def test_error_pct_known_answers(frequency, m, expected):
    assert preset.error_pct(frequency, m) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("frequency, m", [(0.0, 5), (-5e8, 5), (NAN, 5), (None, 5), ("fast", 5),
                                          (5e8, 4), (5e8, 11), (5e8, 5.0), (5e8, True)])
def test_error_pct_rejects_garbled_input(frequency, m):
    with pytest.raises(MeasurementError):
        preset.error_pct(frequency, m)


def test_worst_in_both_orders():
    assert preset.worst({"hop_5_10": 3.2, "static_m7": 7.9}) == ("static_m7", 7.9)
    assert preset.worst({"static_m7": 7.9, "hop_5_10": 3.2}) == ("static_m7", 7.9)
    assert preset.worst({"a": 2.0, "b": 6.5, "c": 4.0}) == ("b", 6.5)


@pytest.mark.parametrize("errors", [{}, {"a": NAN, "b": 1.0}, {"a": -8.0, "b": 1.0}, {"a": None}])
def test_worst_rejects_garbled_input(errors):
    with pytest.raises(MeasurementError):
        preset.worst(errors)


# LOCK VOLTAGE

FREQUENCIES = [400e6, 470e6, 550e6, 640e6, 740e6, 850e6, 980e6, 1120e6]
VOLTS = [0.45, 0.55, 0.64, 0.72, 0.80, 0.90, 1.05, 1.35]


def test_lock_voltage_on_a_code_and_between_codes():
    assert preset.lock_voltage(FREQUENCIES, VOLTS, 740e6) == pytest.approx(0.80, abs=1e-12)
    assert preset.lock_voltage(FREQUENCIES, VOLTS, 500e6) == pytest.approx(0.55 + 0.09 * 30 / 80, abs=1e-12)
    assert preset.lock_voltage(FREQUENCIES, VOLTS, 1000e6) == pytest.approx(1.05 + 0.30 * 20 / 140, abs=1e-12)


def test_lock_voltage_extends_past_the_ends():
    assert preset.lock_voltage(FREQUENCIES, VOLTS, 1260e6) == pytest.approx(1.65, abs=1e-12)
    assert preset.lock_voltage(FREQUENCIES, VOLTS, 365e6) == pytest.approx(0.40, abs=1e-12)


def test_lock_voltage_of_codes_out_of_order():
    # codes 1 and 2 swapped, as a crossed decoder would give them, with their vc swapped too
    order = [0, 2, 1, 3, 4, 5, 6, 7]
    shuffled = [FREQUENCIES[i] for i in order], [VOLTS[i] for i in order]
    for target in (500e6, 1000e6, 365e6):
        assert preset.lock_voltage(*shuffled, target) == pytest.approx(preset.lock_voltage(FREQUENCIES, VOLTS, target), abs=1e-12)


@pytest.mark.parametrize("frequencies, volts, target", [
    (FREQUENCIES, VOLTS[::-1], 500e6),
    (FREQUENCIES[::-1], VOLTS, 500e6),
    (FREQUENCIES, [*VOLTS[:3], VOLTS[2], *VOLTS[4:]], 500e6),
    (FREQUENCIES[:-1], VOLTS, 500e6),
    ([*FREQUENCIES[:-1], NAN], VOLTS, 500e6),
    (FREQUENCIES, VOLTS, 0.0),
    (FREQUENCIES, VOLTS, NAN),
    ([4e8], [0.5], 5e8),
])
def test_lock_voltage_rejects_garbled_input(frequencies, volts, target):
    with pytest.raises(MeasurementError):
        preset.lock_voltage(frequencies, volts, target)


# RECALIBRATION WINDOW

def test_drift_conditions_at_typical():
    assert sorted(preset.drift_conditions(27, 1.8)) == [(22, 1.795), (22, 1.805), (32, 1.795), (32, 1.805)]


def test_drift_conditions_stay_in_range():
    assert preset.drift_conditions(125, 1.71) == [(120, 1.715)]
    assert preset.drift_conditions(-40, 1.89) == [(-35, 1.885)]


@pytest.mark.parametrize("temp, vdd", [(NAN, 1.8), (27, None), (27, -1.8), (200, 3.3)])
def test_drift_conditions_reject_garbled_input(temp, vdd):
    with pytest.raises(MeasurementError):
        preset.drift_conditions(temp, vdd)


# BENCH HELPERS

def bench():
    spec = importlib.util.spec_from_file_location("bench_preset", ROOT / "bench" / "preset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fine_step_gives_fifty_steps_a_cycle():
    module = bench()
    assert module.fine_step(1e9) == pytest.approx(20e-12)
    assert module.fine_step(500e6) == pytest.approx(40e-12)
    assert module.fine_step(1.3e9) == pytest.approx(15e-12)


def test_controls_switch_at_the_given_times():
    module = bench()
    lines = module.controls({"preset": 0, "code0": 1}, {"preset": [(10e-9, 1), (650e-9, 0)]}, 1.8)
    assert lines[0] == ("v_preset preset_source 0 pwl(0.000000e+00 0 1.000000e-08 0 1.010000e-08 1.8 "
                        "6.500000e-07 1.8 6.501000e-07 0)")
    assert lines[1] == "r_preset preset_source preset 100"
    assert lines[2] == "v_code0 code0_source 0 dc 1.8"


@pytest.mark.parametrize("count", [1, 2, 3, 8, 9])
def test_groups_deal_every_code_once(count):
    module = bench()
    dealt = module.groups(list(range(8)), count)
    assert len(dealt) == min(count, 8)
    assert sorted(code for group in dealt for code in group) == list(range(8))
    assert max(map(len, dealt)) - min(map(len, dealt)) <= 1


def test_groups_mix_fast_and_slow_codes():
    assert bench().groups(list(range(7)), 3) == [[0, 3, 6], [1, 4], [2, 5]]
