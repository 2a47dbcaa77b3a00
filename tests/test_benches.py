import math
from pathlib import Path

import numpy as np
import pytest

from benches import load
from flashlock import taps
from flashlock.encoder import EncoderError
from flashlock.measure import MeasurementError
from flashlock.ngspice import SimulationError

VDD = 1.8
NAN = float("nan")


vco, buf_switch, divider, dac_tt, loop, model = (load(name) for name in ("vco", "buf_switch", "divider", "dac_tt", "loop", "model"))


def grid(stop, step):
    return np.linspace(0.0, stop, round(stop / step) + 1)


def clock(time, rises, falls, ramp=40e-12):
    """VDD from each rise to the next fall, with linear ramps of RAMP centred on the edges."""
    edges = sorted([(moment, VDD) for moment in rises] + [(moment, 0.0) for moment in falls])
    points, levels = [time[0]], [VDD - edges[0][1]]
    for moment, level in edges:
        points += [moment - ramp / 2, moment + ramp / 2]
        levels += [VDD - level, level]
    points.append(time[-1])
    levels.append(edges[-1][1])
    assert np.all(np.diff(points) > 0)
    return np.interp(time, points, levels)


# TAP FRACTIONS

def test_taps_on_a_straight_line():
    fractions = taps.equal_ratio_fractions([0.0, 1.0], [100.0, 12800.0])
    assert fractions == pytest.approx([(100 * 2 ** code - 100) / 12700 for code in range(8)], abs=1e-12)


def test_taps_walk_past_a_kink():
    ratio = 4 ** (1 / 3)
    fractions = taps.equal_ratio_fractions([0.2, 0.5, 0.8], [400.0, 600.0, 1600.0], codes=4)
    middle = [0.5 + 0.3 * (400 * ratio ** code - 600) / 1000 for code in (1, 2)]
    assert fractions == pytest.approx([0.2, *middle, 0.8], abs=1e-12)


def test_preset_taps_step_by_one_ratio():
    assert len(taps.TAP_FRACTIONS) == taps.CODES
    assert taps.TAP_FRACTIONS[0] == taps.LOW and taps.TAP_FRACTIONS[-1] == taps.HIGH
    frequencies = np.interp(taps.TAP_FRACTIONS, taps.MEASURED_FRACTIONS, taps.MEASURED_MHZ)
    ratio = (taps.MEASURED_MHZ[-1] / taps.MEASURED_MHZ[0]) ** (1 / 7)
    assert frequencies[1:] / frequencies[:-1] == pytest.approx(np.full(7, ratio), rel=1e-9)


@pytest.mark.parametrize("fractions, frequencies, codes", [
    ([0.25, NAN, 0.75], [400.0, 800.0, 1200.0], 8),
    ([0.25, 0.5, 0.75], [400.0, NAN, 1200.0], 8),
    ([0.25, 0.5, 0.75], [400.0, 800.0], 8),
    ([0.25], [400.0], 8),
    ([], [], 8),
    ([0.75, 0.5, 0.25], [400.0, 800.0, 1200.0], 8),
    ([0.25, 0.5, 0.75], [1200.0, 800.0, 400.0], 8),
    ([0.25, 0.5, 0.75], [0.0, 800.0, 1200.0], 8),
    ([0.25, 0.75], [400.0, 1200.0], 1),
])
def test_taps_reject_garbled_curves(fractions, frequencies, codes):
    with pytest.raises(ValueError):
        taps.equal_ratio_fractions(fractions, frequencies, codes)


# VCO TABLE

VOLTS = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]

# band 1 is found: its top reaches 1000 MHz and its bottom is under 500 MHz
TABLE_FOUND = [
    [300, 330, 360, 400, 440, 480, 530, 600],
    [450, 540, 600, 660, 730, 800, 900, 1050],
    [600, 660, 730, 800, 880, 970, 1070, 1200],
    [800, 880, 970, 1060, 1180, 1300, 1430, 1560],
]

# band 3 is the first to reach 1000 MHz, but starts above 500 MHz
TABLE_FAILED = [
    [300, 320, 345, 370, 400, 430, 460, 520],
    [320, 360, 400, 450, 500, 560, 620, 680],
    [420, 470, 530, 590, 660, 740, 830, 920],
    [800, 880, 970, 1070, 1180, 1300, 1430, 1800],
]

FIGURES_FOUND = {
    "span_low_mhz": 450, "span_high_mhz": 1050, "overlap_pct": 100 / 3, "chosen_band": 1,
    "band_span_min": 1560 / 800, "band_span_max": 1050 / 450,
    "band0_span": 2.0, "band0_step_max": 600 / 530, "band0_kvco_mhz_per_v": 700,
    "band1_span": 1050 / 450, "band1_step_max": 1.2, "band1_kvco_mhz_per_v": 1500,
    "band2_span": 2.0, "band2_step_max": 1200 / 1070, "band2_kvco_mhz_per_v": 950,
    "band3_span": 1560 / 800, "band3_step_max": 1180 / 1060, "band3_kvco_mhz_per_v": 900,
    "chosen_step_max": 1.2,
}

FIGURES_FAILED = {
    "span_low_mhz": 800, "span_high_mhz": 1800, "overlap_pct": 15, "chosen_band": -1,
    "band_span_min": 520 / 300, "band_span_max": 1800 / 800,
    "band0_span": 520 / 300, "band0_step_max": 520 / 460, "band0_kvco_mhz_per_v": 600,
    "band1_span": 680 / 320, "band1_step_max": 1.125, "band1_kvco_mhz_per_v": 600,
    "band2_span": 920 / 420, "band2_step_max": 530 / 470, "band2_kvco_mhz_per_v": 900,
    "band3_span": 1800 / 800, "band3_step_max": 1800 / 1430, "band3_kvco_mhz_per_v": 950,
    "chosen_step_max": 1800 / 1430,
}


def rows(*ends):
    """Bands rising evenly from the first to the last frequency of each (low, high) pair."""
    return [list(np.linspace(low, high, 8)) for low, high in ends]


@pytest.mark.parametrize("table, band, found", [
    (TABLE_FOUND, 1, True),
    (TABLE_FAILED, 3, False),
    (rows((300, 700), (450, 1000), (600, 1400), (800, 1850)), 1, True),
    (rows((300, 700), (450, 999.9), (600, 1400), (800, 1850)), 2, False),
    (rows((300, 700), (500, 1100), (600, 1400), (800, 1850)), 1, True),
    (rows((300, 700), (510, 1100), (600, 1400), (800, 1850)), 1, False),
    (rows((300, 700), (450, 800), (600, 900), (800, 990)), 3, False),
])
def test_band_search(table, band, found):
    assert vco.band_search(table) == (band, found)


@pytest.mark.parametrize("table", [[], [[400.0] * 7], [[400.0] * 7 + [NAN]]])
def test_band_search_rejects_garbled_tables(table):
    with pytest.raises(ValueError):
        vco.band_search(table)


QUADRATIC = [2000 * volt ** 2 for volt in VOLTS]


@pytest.mark.parametrize("frequencies, target, slope", [
    ([200 + 1000 * volt for volt in VOLTS], 700, 1000),
    (QUADRATIC, 1000, 4000 * 0.7),
    (QUADRATIC, 700, 4000 * 0.6),
    (QUADRATIC, 50, (500 - 320) / 0.1),
    (QUADRATIC, 5000, (2420 - 2000) / 0.1),
    ([1500 - 1000 * volt for volt in VOLTS], 1000, -1000),
])
def test_kvco(frequencies, target, slope):
    assert vco.kvco(frequencies, VOLTS, target) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("frequencies, volts, target", [
    ([500, 600, 700], VOLTS, 1000),
    ([500], [0.4], 1000),
    ([], [], 1000),
    ([500, NAN, 700], [0.4, 0.5, 0.6], 1000),
    ([500, 600, 700], [0.4, NAN, 0.6], 1000),
    ([500, 600, 700], [0.4, 0.5, 0.6], NAN),
    ([500, 600, 700], [0.4, 0.4, 0.6], 1000),
    ([500, 600, 700], [0.6, 0.5, 0.4], 1000),
])
def test_kvco_rejects_garbled_input(frequencies, volts, target):
    with pytest.raises(ValueError):
        vco.kvco(frequencies, volts, target)


@pytest.mark.parametrize("table, expected", [(TABLE_FOUND, FIGURES_FOUND), (TABLE_FAILED, FIGURES_FAILED)])
def test_vco_figures(table, expected):
    result = vco.figures(table, VOLTS)
    assert result.keys() == expected.keys()
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-9), name


def with_value(table, band, code, value):
    table = [list(row) for row in table]
    table[band][code] = value
    return table


@pytest.mark.parametrize("table, volts", [
    (TABLE_FOUND[:3], VOLTS),
    (TABLE_FOUND + [TABLE_FOUND[0]], VOLTS),
    ([row[:7] for row in TABLE_FOUND], VOLTS),
    ([row[:7] for row in TABLE_FOUND], VOLTS[:7]),
    (TABLE_FOUND, VOLTS[:7]),
    (with_value(TABLE_FOUND, 3, 4, NAN), VOLTS),
    (with_value(TABLE_FOUND, 2, 0, 0.0), VOLTS),
    (with_value(TABLE_FOUND, 0, 0, -300.0), VOLTS),
    (TABLE_FOUND, VOLTS[:6] + [NAN, 1.1]),
])
def test_vco_figures_reject_garbled_tables(table, volts):
    with pytest.raises(ValueError):
        vco.figures(table, volts)


POINTS = [{"f_mhz": 980.0, "ring_mw": 1.4}, {"f_mhz": 1050.0, "ring_mw": 1.9}, {"f_mhz": 900.0, "ring_mw": 1.0}]


@pytest.mark.parametrize("target, value", [
    (1000.0, 1.4 + 0.5 * 20 / 70),
    (940.0, 1.2),
    (980.0, 1.4),
    (850.0, 1.0),
    (1100.0, 1.9),
])
def test_interpolate(target, value):
    assert vco.interpolate(POINTS, target, "ring_mw") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("points, target", [
    ([], 1000.0),
    (POINTS + [{"f_mhz": NAN, "ring_mw": 5.0}], 1000.0),
    (POINTS[:2] + [{"f_mhz": 900.0, "ring_mw": NAN}], 1000.0),
    (POINTS, NAN),
])
def test_interpolate_rejects_garbled_points(points, target):
    with pytest.raises(ValueError):
        vco.interpolate(points, target, "ring_mw")


@pytest.mark.parametrize("guess", [250.0, 315.0, 446.6, 1000.0, 1418.0])
def test_sweep_window_keeps_the_settling_and_step_and_stops_sooner(guess):
    plain = vco.oscillator.timing(guess)
    assert vco.timing(guess, rising=False) == plain
    settle, stop, step = vco.timing(guess, rising=True)
    assert (settle, step) == (plain[0], plain[2])
    assert settle + (vco.CYCLES + 1) * 1e-6 / guess < stop < plain[1]
    assert round(stop / 1e-9) * 1e-9 == pytest.approx(stop, abs=1e-18)


@pytest.mark.parametrize("guess, mhz", [(250.0, 250.0), (250.0, 379.9), (1000.0, 1000.0), (1087.7, 1250.0)])
@pytest.mark.parametrize("phase", [0.0, 0.3, 0.99])
def test_sweep_window_holds_the_measured_edges_of_a_ring_at_or_above_its_guess(guess, mhz, phase):
    settle, stop, _ = vco.timing(guess, rising=True)
    period = 1e-6 / mhz
    edges = np.arange(phase * period, stop, period)
    assert np.count_nonzero(edges > settle) >= vco.CYCLES + 1


def test_sweep_window_misses_a_ring_at_half_its_guess():
    settle, stop, _ = vco.timing(1000.0, rising=True)
    edges = np.arange(0.0, stop, 2e-9)
    assert np.count_nonzero(edges > settle) < vco.CYCLES + 1


# CLOCK SWITCH

PERIOD = buf_switch.RING_PERIOD
STEP = 5e-12


def square(stop, high, first=1e-9):
    """Clock of one ring period rising at FIRST, high for HIGH, on a grid that does not sample any edge."""
    time = grid(stop, 1e-12)
    rises = np.arange(first, stop - PERIOD, PERIOD)
    return time, clock(time, rises, rises + high)


def test_crossings_interpolate_with_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 2.0, 0.0, 0.0])
    where, direction = buf_switch.crossings(time, value, 0.5)
    assert where == pytest.approx([0.5, 2.75])
    assert list(direction) == [1, -1]
    assert buf_switch.rising(time, value, 0.5) == pytest.approx([0.5])


def test_pulses_alternate_high_and_low():
    time, value = square(6e-9, 0.3e-9)
    starts, widths, direction = buf_switch.pulses(time, value, VDD / 2)
    assert starts[:3] == pytest.approx([1e-9, 1.3e-9, 2e-9], abs=1e-16)
    assert widths == pytest.approx(np.resize([0.3e-9, 0.7e-9], len(widths)), abs=1e-16)
    assert list(direction) == list(np.resize([1, -1], len(widths)))


@pytest.mark.parametrize("high, duty", [(0.3e-9, 0.3), (0.7e-9, 0.7)])
def test_duty_cycle(high, duty):
    time, value = square(30e-9, high)
    assert buf_switch.duty_cycle(time, value, VDD / 2, 0, 30e-9) == pytest.approx((duty, PERIOD), rel=1e-9)


def test_duty_cycle_keeps_to_its_window():
    time = grid(40e-9, 1e-12)
    early = np.arange(1e-9, 19e-9, PERIOD)
    late = np.arange(20.5e-9, 39e-9, PERIOD)
    value = clock(time, np.concatenate((early, late)), np.concatenate((early + 0.25e-9, late + 0.6e-9)))
    assert buf_switch.duty_cycle(time, value, VDD / 2, 20e-9, 40e-9) == pytest.approx((0.6, PERIOD), rel=1e-9)
    assert buf_switch.duty_cycle(time, value, VDD / 2, 0, 19.5e-9) == pytest.approx((0.25, PERIOD), rel=1e-9)


def test_duty_cycle_needs_ten_cycles():
    time, value = square(30e-9, 0.5e-9)
    with pytest.raises(SimulationError):
        buf_switch.duty_cycle(time, value, VDD / 2, 0, 9.8e-9)


@pytest.mark.parametrize("time, value, level", [
    ([], [], 0.9),
    ([0.0], [0.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.8], 0.9),
    ([0.0, 1.0, 2.0], [0.0, NAN, 0.0], 0.9),
    ([0.0, NAN, 2.0], [0.0, 1.8, 0.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], NAN),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.8], [0.0, 1.8]], 0.9),
])
def test_crossings_reject_garbled_waveforms(time, value, level):
    with pytest.raises(SimulationError):
        buf_switch.crossings(time, value, level)


def test_pulses_need_three_crossings():
    time = grid(3e-9, 1e-12)
    with pytest.raises(SimulationError):
        buf_switch.pulses(time, clock(time, [1e-9], [1.5e-9]), VDD / 2)


def switch_wave(toggles, stop, ref_period, delay=150e-12, stretch=0.0, ck_high=0.5e-9):
    """clk_out as a mux of ck and ref that obeys TOGGLES, DELAY late, its high time longer by STRETCH.

    The edges of ck fall midway between samples, where the crossing is exact.
    """
    time = grid(stop, STEP)

    def ck(moment):
        return (moment - 0.3e-9 - STEP / 2) % PERIOD < ck_high

    def ref(moment):
        return (moment - 2e-9 - STEP / 2) % ref_period < ref_period / 2

    def selected(moment):
        bypass = np.ones(moment.shape, dtype=bool)
        for start, level in toggles:
            bypass = np.where(moment >= start, bool(level), bypass)
        return np.where(bypass, ref(moment), ck(moment))

    out = selected(time - delay) | selected(time - delay - stretch)
    return {"time": time, "ck": VDD * ck(time), "ref": VDD * ref(time), "clk_out": VDD * out}


def force(wave, start, stop, level):
    wave["clk_out"][(wave["time"] >= start) & (wave["time"] < stop)] = level


def next_ck_rise(moment):
    return 0.3e-9 + STEP / 2 + math.ceil((moment - 0.3e-9) / PERIOD) * PERIOD


@pytest.fixture(scope="module")
def schedule():
    toggles, ref_period, stop = buf_switch.schedule()
    return toggles, ref_period, stop, switch_wave(toggles, stop, ref_period)


def judge(schedule, wave):
    toggles, _, stop, _ = schedule
    return buf_switch.switch_failures(wave["time"], wave, VDD / 2, toggles, stop)


def test_switch_without_failures(schedule):
    assert judge(schedule, schedule[3]) == 0


# the first reference cycle after a toggle is left to the synchroniser
@pytest.mark.parametrize("after, failures", [(10e-9, 0), (25e-9, 1)])
def test_switch_counts_a_glitch(schedule, after, failures):
    toggles, _, _, clean = schedule
    wave = {name: values.copy() for name, values in clean.items()}
    rise = next_ck_rise(toggles[2][0] + after) + 150e-12
    force(wave, rise + 0.65e-9, rise + 0.75e-9, VDD)
    assert judge(schedule, wave) == failures


def test_switch_counts_a_missing_edge(schedule):
    toggles, _, _, clean = schedule
    wave = {name: values.copy() for name, values in clean.items()}
    rise = next_ck_rise(toggles[4][0] + 25e-9) + 150e-12
    force(wave, rise - 0.1e-9, rise + 0.6e-9, 0.0)
    assert judge(schedule, wave) == 1


def test_switch_counts_an_ignored_toggle_and_a_glitch(schedule):
    toggles, ref_period, stop, _ = schedule
    wave = switch_wave(toggles[:1] + toggles[2:], stop, ref_period)
    rise = next_ck_rise(toggles[6][0] + 25e-9) + 150e-12
    force(wave, rise + 0.65e-9, rise + 0.75e-9, VDD)
    assert judge(schedule, wave) == 2


def test_switch_failures_reject_missing_input(schedule):
    toggles, _, stop, clean = schedule
    with pytest.raises(SimulationError):
        buf_switch.switch_failures(clean["time"], clean, VDD / 2, [], stop)
    dead = dict(clean, clk_out=np.zeros_like(clean["time"]))
    with pytest.raises(SimulationError):
        buf_switch.switch_failures(clean["time"], dead, VDD / 2, toggles, stop)
    garbled = dict(clean, ref=np.full_like(clean["time"], NAN))
    with pytest.raises(SimulationError):
        buf_switch.switch_failures(clean["time"], garbled, VDD / 2, toggles, stop)


# Each toggle lands while ck and ref are both low, so the only short pulse is the one added.
SHORT_TOGGLES = [(100e-9, 0), (160e-9, 1), (220e-9, 0)]
SHORT_STOP = 380e-9


def short_wave(runt=None):
    wave = switch_wave(SHORT_TOGGLES, SHORT_STOP, buf_switch.REF_PERIOD, stretch=30e-12, ck_high=0.45e-9)
    if runt:
        force(wave, *runt, VDD)
    time = wave["time"]
    ramp = 1e-3 + 1e-3 * (time - (SHORT_STOP - buf_switch.STEADY)) / buf_switch.STEADY
    wave["supply"] = -np.where(time >= 279e-9, ramp, 5e-3)
    return wave


@pytest.mark.parametrize("runt, narrowest, failures", [
    (None, 0.48, 0),
    ((175.0025e-9, 175.2025e-9), 0.2, 0),
    ((265.0525e-9, 265.1525e-9), 0.48, 1),
])
def test_switch_figures(runt, narrowest, failures):
    result = buf_switch.figures(short_wave(runt), VDD, SHORT_TOGGLES, buf_switch.REF_PERIOD, SHORT_STOP)
    assert result["ck_duty_cycle_pct"] == pytest.approx(45, abs=0.01)
    assert result["duty_cycle_pct"] == pytest.approx(48, abs=0.01)
    assert result["ring_period_ns"] == pytest.approx(1.0, abs=1e-4)
    assert result["narrowest_pulse_fraction"] == pytest.approx(narrowest, abs=1e-3)
    assert result["switch_failures"] == failures
    assert result["toggles"] == 3
    assert result["power_mw"] == pytest.approx(1.5e-3 * VDD * 1e3, rel=1e-3)


def test_switch_figures_reject_a_stuck_output():
    wave = short_wave()
    wave["clk_out"][wave["time"] > 285e-9] = 0.0
    with pytest.raises(SimulationError):
        buf_switch.figures(wave, VDD, SHORT_TOGGLES, buf_switch.REF_PERIOD, SHORT_STOP)


# DIVIDER

T_IN = 1e-9


def test_divider_rising_and_falling():
    time = grid(6e-9, 10e-12)
    value = clock(time, [1e-9, 3.5e-9], [2.2e-9, 4.1e-9])
    assert divider.rising(time, value, VDD / 2) == pytest.approx([1e-9, 3.5e-9], abs=1e-18)
    assert divider.falling(time, value, VDD / 2) == pytest.approx([2.2e-9, 4.1e-9], abs=1e-18)


@pytest.mark.parametrize("time, value, level", [
    ([], [], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.8], 0.9),
    ([0.0, 1.0, 2.0], [0.0, NAN, 1.8], 0.9),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], NAN),
    ([[0.0, 1.0]], [[0.0, 1.8]], 0.9),
])
def test_divider_edges_reject_garbled_waveforms(time, value, level):
    with pytest.raises(SimulationError):
        divider.rising(np.array(time), np.array(value), level)


def fb_edges(ratio, count=40, first=30.3e-9):
    return first + 2 * ratio * T_IN * np.arange(count)


@pytest.mark.parametrize("ratio", [5, 10])
def test_wrong_periods_clean(ratio):
    edges = fb_edges(ratio)
    assert divider.wrong_periods(edges, edges[0], T_IN, ratio, 200) == 0
    jitter = edges + np.resize([0.2, -0.2], len(edges)) * T_IN
    assert divider.wrong_periods(jitter, jitter[0], T_IN, ratio, 200) == 0


@pytest.mark.parametrize("ratio, expected", [(5, 20), (10, 10)])
def test_wrong_periods_counts_each_bad_period(ratio, expected):
    edges = fb_edges(ratio)
    late = edges.copy()
    late[3] += T_IN
    assert divider.wrong_periods(late, edges[0], T_IN, ratio, 200) == 2
    assert divider.wrong_periods(fb_edges(ratio / 2), edges[0], T_IN, ratio, 200) == expected
    assert divider.wrong_periods(fb_edges(ratio * 2), edges[0], T_IN, ratio, 200) == expected
    assert divider.wrong_periods(edges[:6], edges[0], T_IN, ratio, 200) == expected - 5
    assert divider.wrong_periods(edges, np.inf, T_IN, ratio, 200) == expected
    assert divider.wrong_periods(edges[:12], edges[5] - 1e-12, T_IN, ratio, 200) == expected - 6


@pytest.mark.parametrize("ratio, expected", [(5, 10), (10, 5)])
def test_wrong_periods_default_window(ratio, expected):
    # The bench counts 100 input cycles: 10 feedback periods at M = 5 and 5 at M = 10
    edges = fb_edges(ratio)
    assert divider.wrong_periods(edges, edges[0], T_IN, ratio) == 0
    assert divider.wrong_periods(edges, np.inf, T_IN, ratio) == expected
    assert divider.wrong_periods(fb_edges(ratio / 2), edges[0], T_IN, ratio) == expected


@pytest.mark.parametrize("edges, start, period, ratio", [
    ([30e-9, NAN, 50e-9], 30e-9, T_IN, 5),
    ([[30e-9, 40e-9]], 30e-9, T_IN, 5),
    ([30e-9, 40e-9], NAN, T_IN, 5),
    ([30e-9, 40e-9], 30e-9, NAN, 5),
    ([30e-9, 40e-9], 30e-9, 0.0, 5),
    ([30e-9, 40e-9], 30e-9, -T_IN, 5),
    ([30e-9, 40e-9], 30e-9, T_IN, 101),
])
def test_wrong_periods_reject_garbled_input(edges, start, period, ratio):
    with pytest.raises(SimulationError):
        divider.wrong_periods(np.array(edges), start, period, ratio)


def restart_case(ratio, clk_edges_to_fb, rst_fall=20.25e-9, rst_rise_instead=False):
    """div2 output from 0.5 ns on, rst falling at RST_FALL, fb rising 0.6 ns after the chosen clk edge."""
    time = grid(80e-9, 10e-12)
    clk_rise = np.arange(0.5e-9, 79e-9, 2 * T_IN)
    clk = clock(time, clk_rise, clk_rise + T_IN)
    rst = clock(time, [rst_fall], []) if rst_rise_instead else clock(time, [0.05e-9], [rst_fall])
    first = clk_rise[clk_rise > rst_fall][clk_edges_to_fb - 1] + 0.6e-9
    fb_rise = np.arange(first, 79e-9, 2 * ratio * T_IN)
    fb = clock(time, fb_rise, fb_rise + ratio * T_IN)
    return time, clk, rst, fb


@pytest.mark.parametrize("ratio, edges", [(5, 6), (5, 7), (10, 11), (10, 10)])
def test_restart_counts_clk_edges(ratio, edges):
    time, clk, rst, fb = restart_case(ratio, edges)
    count, first = divider.restart(time, clk, rst, fb, VDD / 2, 20e-9, T_IN)
    assert count == edges
    assert first == pytest.approx(20.5e-9 + 2 * T_IN * (edges - 1) + 0.6e-9, abs=1e-18)


def test_restart_without_a_release():
    time, clk, rst, fb = restart_case(5, 6)
    assert divider.restart(time, clk, rst, fb, VDD / 2, 40e-9, T_IN) == (None, None)
    time, clk, rst, fb = restart_case(5, 6, rst_rise_instead=True)
    assert divider.restart(time, clk, rst, fb, VDD / 2, 20e-9, T_IN) == (None, None)
    time, clk, rst, _ = restart_case(5, 6)
    assert divider.restart(time, clk, rst, np.zeros_like(time), VDD / 2, 20e-9, T_IN) == (None, None)


def test_held_low():
    time = grid(20e-9, 10e-12)
    rst, fb = np.full_like(time, VDD), np.zeros_like(time)
    assert divider.held_low(time, rst, fb, VDD / 2, 5e-9, 12e-9)
    glitch = fb.copy()
    glitch[(time > 8e-9) & (time < 8.1e-9)] = VDD
    assert not divider.held_low(time, rst, glitch, VDD / 2, 5e-9, 12e-9)
    assert divider.held_low(time, rst, glitch, VDD / 2, 9e-9, 12e-9)
    released = rst.copy()
    released[time > 11e-9] = 0.0
    assert not divider.held_low(time, released, fb, VDD / 2, 5e-9, 12e-9)


def test_held_low_rejects_garbled_input():
    time = grid(20e-9, 10e-12)
    rst, fb = np.full_like(time, VDD), np.zeros_like(time)
    with pytest.raises(SimulationError):
        divider.held_low(time, rst, fb, VDD / 2, 30e-9, 40e-9)
    with pytest.raises(SimulationError):
        divider.held_low(time, rst[:-1], fb, VDD / 2, 5e-9, 12e-9)
    fb[500] = NAN
    with pytest.raises(SimulationError):
        divider.held_low(time, rst, fb, VDD / 2, 5e-9, 12e-9)


def chain_wave(time, ratio, late_restart=False, late_edge=False, held_glitch=False):
    """One divider chain at 1 GHz: clk, rst and fb as the bench expects them."""
    clk_rise = np.arange(0.35e-9, time[-1] - T_IN, 2 * T_IN)
    releases = [cycles * T_IN + 0.25e-9 for cycles in (divider.FIRST_RELEASE, divider.SECOND_RELEASE)]
    asserted = divider.SECOND_ASSERT * T_IN + 0.25e-9
    rst = clock(time, [asserted], releases)

    rises, falls = [], []
    for index, (release, end) in enumerate(zip(releases, (asserted, time[-1] - T_IN))):
        wait = ratio + 1 + (late_restart and index == 1)
        edge = clk_rise[clk_rise > release][wait - 1] + 0.3e-9
        while edge < end:
            rises.append(edge)
            falls.append(min(edge + ratio * T_IN, end + 0.3e-9))
            edge += 2 * ratio * T_IN
    if late_edge:
        rises[8] += T_IN
    if held_glitch:
        rises.insert(0, 8.1e-9)
        falls.insert(0, 8.6e-9)
    return {f"v(clk_m{ratio})": clock(time, clk_rise, clk_rise + T_IN), f"v(rst_m{ratio})": rst,
            f"v(fb_m{ratio})": clock(time, rises, falls), f"v(ck_m{ratio})": np.zeros_like(time)}


DIVIDER_LOG = "\n".join(["supply = 1.8", "i_div2_m5 = -2e-05", "i_divm_m5 = -1e-05",
                         "i_div2_m10 = -3e-05", "i_divm_m10 = -0.5e-05"])


def run_divider(monkeypatch, faults):
    time = grid(divider.STOP * T_IN, 10e-12)
    data = {"time": time}
    for ratio in divider.RATIOS:
        data |= chain_wave(time, ratio, **faults.get(ratio, {}))
    monkeypatch.setattr(divider, "run", lambda text, folder, name: DIVIDER_LOG)
    monkeypatch.setattr(divider, "read_wrdata", lambda path, names: {"time": time} | {name: data[name] for name in names})
    return divider.measure(1.0, "header.spice", "cells.spice", Path("unused"))


def test_divider_measure_clean(monkeypatch):
    figures, errors = run_divider(monkeypatch, {})
    assert errors == 0
    assert figures == pytest.approx({
        "m5_1000mhz_wrong_periods": 0, "m5_1000mhz_restart_errors": 0, "m5_1000mhz_restart_clk_edges": 6,
        "div2_m5_1000mhz_power_mw": 0.036, "divm_m5_1000mhz_power_mw": 0.018,
        "m10_1000mhz_wrong_periods": 0, "m10_1000mhz_restart_errors": 0, "m10_1000mhz_restart_clk_edges": 11,
        "div2_m10_1000mhz_power_mw": 0.054, "divm_m10_1000mhz_power_mw": 0.009,
    }, rel=1e-9)


@pytest.mark.parametrize("faults, changed, errors", [
    ({10: {"late_restart": True}}, {"m10_1000mhz_restart_errors": 1}, 1),
    ({5: {"late_edge": True}}, {"m5_1000mhz_wrong_periods": 2}, 2),
    ({5: {"held_glitch": True}}, {"m5_1000mhz_restart_errors": 1}, 1),
])
def test_divider_measure_faults(monkeypatch, faults, changed, errors):
    clean, _ = run_divider(monkeypatch, {})
    figures, total = run_divider(monkeypatch, faults)
    assert total == errors
    assert {name: value for name, value in figures.items() if value != clean[name]} == changed


# DAC

def dac_static(errors=(0, 0, 0.004, 0, 0, -0.003, 0, 0), rout_vc=(800, 900, 1000, 3000, 1100, 1200, 1300, 1400),
               rout_v1=(500, 2500, 600, 700, 800, 900, 1000, 1100), current_ua=(100, 110, 120, 130, 140, 150, 160, 175)):
    static = {"supply": VDD}
    for code in range(8):
        vc = (taps.TAP_FRACTIONS[code] + errors[code]) * VDD
        v1 = vc + 1e-3
        static |= {f"code{code}_vc": vc, f"code{code}_v1": v1,
                   f"code{code}_vc_loaded": vc + dac_tt.TEST_CURRENT * rout_vc[code],
                   f"code{code}_v1_loaded": v1 + dac_tt.TEST_CURRENT * rout_v1[code],
                   f"code{code}_supply_current": -1e-6 * current_ua[code]}
    return static


def dac_leak(vc_pa=(1, -4, 2, 0, 1), v1_pa=(-3, 1, 2, 1, 0.5), supply_pa=(10, 20, -60, 30, 5)):
    leak = {}
    for index in range(5):
        leak |= {f"leak{index}_vc": 1e-12 * vc_pa[index], f"leak{index}_v1": 1e-12 * v1_pa[index],
                 f"leak{index}_supply_current": 1e-12 * supply_pa[index]}
    return leak


def settle_ns(start_v, target, offset, tau):
    """Time until vc stays within 0.1% of TARGET, for vc = target (1 + offset) + (start_v - that) exp(-t/tau)."""
    distance = start_v - target * (1 + offset)
    threshold = (1e-3 - math.copysign(1, distance) * offset) * target / abs(distance)
    return -tau * math.log(threshold) * 1e9


def dac_wave(static, taus=(20e-9, 40e-9), offsets=(2e-4, -5e-4), steps=(3e-3, -5e-3)):
    """Exponential preset settling to a small OFFSETS error, then a vc step of STEPS at release."""
    _, presets, stop = dac_tt.preset_schedule()
    time = grid(stop, 0.1e-9)
    vc = np.full_like(time, static["code0_vc"])
    expected = []
    for (start, code), tau, offset, step in zip(presets, taus, offsets, steps):
        start_v = float(np.interp(start, time, vc))
        target = static[f"code{code}_vc"]
        end = start + dac_tt.PRESET_TIME
        final = target * (1 + offset)
        during = time >= start
        vc[during] = final + (start_v - final) * np.exp(-(time[during] - start) / tau)
        vc[time >= end] += step
        expected.append(settle_ns(start_v, target, offset, tau))
    return {"time": time, "vc": vc, "v1": vc.copy()}, expected


def reverse(values):
    return tuple(reversed(values))


@pytest.mark.parametrize("order", [lambda values: values, reverse])
def test_dac_static_figures(order):
    errors = order((0, 0, 0.004, 0, 0, -0.003, 0, 0))
    static = dac_static(errors, order((800, 900, 1000, 3000, 1100, 1200, 1300, 1400)),
                        order((500, 2500, 600, 700, 800, 900, 1000, 1100)),
                        order((100, 110, 120, 130, 140, 150, 160, 175)))
    leak = dac_leak(order((1, -4, 2, 0, 1)), order((-3, 1, 2, 1, 0.5)), order((10, 20, -60, 30, 5)))
    wave, _ = dac_wave(static)
    result = dac_tt.figures(static, leak, wave)
    for code in range(8):
        assert result[f"code{code}_fraction"] == pytest.approx(taps.TAP_FRACTIONS[code] + errors[code], abs=1e-12)
        assert result[f"code{code}_v1_v"] - result[f"code{code}_vc_v"] == pytest.approx(1e-3, abs=1e-12)
    assert result["fraction_error_max_pct"] == pytest.approx(0.4, abs=1e-9)
    assert result["rout_vc_max_ohm"] == pytest.approx(3000, rel=1e-6)
    assert result["rout_v1_max_ohm"] == pytest.approx(2500, rel=1e-6)
    assert result["power_on_mw"] == pytest.approx(175e-6 * VDD * 1e3, rel=1e-9)
    assert result["leak_vc_max_pa"] == pytest.approx(4, rel=1e-9)
    assert result["leak_v1_max_pa"] == pytest.approx(3, rel=1e-9)
    assert result["power_off_uw"] == pytest.approx(60e-12 * VDD * 1e6, rel=1e-9)


@pytest.mark.parametrize("taus, offsets, steps", [
    ((20e-9, 40e-9), (2e-4, -5e-4), (3e-3, -5e-3)),
    ((40e-9, 20e-9), (-5e-4, 2e-4), (-5e-3, 3e-3)),
    ((25e-9, 15e-9), (0.0, 1e-4), (1e-3, 0.0)),
])
def test_dac_preset_figures(taus, offsets, steps):
    static = dac_static()
    wave, settle = dac_wave(static, taus, offsets, steps)
    result = dac_tt.figures(static, dac_leak(), wave)
    assert result["settle_ns"] == pytest.approx(max(settle), abs=0.1)
    assert result["settle_error_pct"] == pytest.approx(100 * max(map(abs, offsets)), abs=1e-4)
    assert result["release_step_mv"] == pytest.approx(1e3 * max(map(abs, steps)), rel=1e-4)


def test_dac_bits():
    assert dac_tt.bits(6) == {"code0": 0, "code1": 1, "code2": 1}


def garbled_dac(case):
    static, leak = dac_static(), dac_leak()
    wave, _ = dac_wave(static)
    if case == "vc nan":
        static["code3_vc"] = NAN
    elif case == "loaded nan":
        static["code6_v1_loaded"] = NAN
    elif case == "current nan":
        static["code2_supply_current"] = NAN
    elif case == "supply zero":
        static["supply"] = 0.0
    elif case == "supply nan":
        static["supply"] = NAN
    elif case == "rout negative":
        static["code4_vc_loaded"] = static["code4_vc"] - 1e-3
    elif case == "taps swapped":
        for name in ("vc", "vc_loaded"):
            static[f"code3_{name}"], static[f"code4_{name}"] = static[f"code4_{name}"], static[f"code3_{name}"]
    elif case == "leak nan":
        leak["leak2_v1"] = NAN
    elif case == "wave nan":
        wave["vc"][1000] = NAN
    elif case == "wave empty":
        wave = {"time": np.array([]), "vc": np.array([])}
    elif case == "wave short":
        wave["vc"] = wave["vc"][:-1]
    elif case == "wave settled":
        wave["vc"] = np.full_like(wave["time"], static["code7_vc"])
    return static, leak, wave


@pytest.mark.parametrize("case", ["vc nan", "loaded nan", "current nan", "supply zero", "supply nan", "rout negative",
                                  "taps swapped", "leak nan", "wave nan", "wave empty", "wave short", "wave settled"])
def test_dac_figures_reject_garbled_input(case):
    with pytest.raises(SimulationError):
        dac_tt.figures(*garbled_dac(case))


def test_dac_figures_need_every_code():
    static = dac_static()
    del static["code5_v1"]
    wave, _ = dac_wave(dac_static())
    with pytest.raises(KeyError):
        dac_tt.figures(static, dac_leak(), wave)


# LOOP

def test_loop_bits():
    assert loop.bits(27, 6) == [1, 1, 0, 1, 1, 0]
    assert loop.bits(10, 4) == [0, 1, 0, 1]
    assert loop.bits(6, 3) == [0, 1, 1]


@pytest.mark.parametrize("value, width", [(16, 4), (8, 3), (-1, 3), (64, 6)])
def test_loop_bits_reject_values_that_do_not_fit(value, width):
    with pytest.raises(ValueError):
        loop.bits(value, width)


def test_static_levels():
    levels = loop.static_levels(2, 5, 10, 21, preset=1, cp_en=0, div_rst=1)
    assert [levels[f"scale{i}"] for i in range(6)] == [1, 0, 1, 0, 1, 0]
    assert [levels[f"code{i}"] for i in range(3)] == [1, 0, 1]
    assert [levels[f"band{i}"] for i in range(2)] == [0, 1]
    assert [levels[f"m{i}"] for i in range(4)] == [0, 1, 0, 1]
    assert (levels["preset"], levels["cp_en"], levels["div_rst"], levels["bypass"]) == (1, 0, 1, 0)


def test_control_sources_static():
    assert loop.control_sources({"cp_en": 1, "bypass": 0}).splitlines() == [
        "v_cp_en cp_en_src 0 {1*vdd}",
        "x_cp_en cp_en_src 0 0 vbench vbench cp_en sky130_fd_sc_hd__buf_2",
        "v_bypass bypass_src 0 {0*vdd}",
        "x_bypass bypass_src 0 0 vbench vbench bypass sky130_fd_sc_hd__buf_2",
    ]


def test_control_sources_changes():
    lines = loop.control_sources({"preset": 1, "cp_en": 0}, {"preset": [(650e-9, 0), (900e-9, 1)]}).splitlines()
    assert lines[0] == ("v_preset preset_src 0 pwl(0.000000e+00 {1*vdd} 6.500000e-07 {1*vdd} 6.501000e-07 {0*vdd} "
                        "9.000000e-07 {0*vdd} 9.001000e-07 {1*vdd})")
    assert lines[2] == "v_cp_en cp_en_src 0 {0*vdd}"


def test_control_sources_reject_an_unknown_control():
    with pytest.raises(ValueError):
        loop.control_sources({"preset": 1}, {"presets": [(650e-9, 0)]})


RELEASE = 650.48e-9
LOOP_STOP = 1.2e-6
SPUR_PS = 2.0


def loop_wave(tail=(1, -2, 3, -7, 2, 1, 0, -1, 2, 1), f_out=1e9, stop=LOOP_STOP):
    """Reference, a feedback clock INITIAL_ERROR late at the first edge after release, and a 20x output clock."""
    time = grid(stop, 10e-12)
    ref = np.arange(loop.FIRST_EDGE, stop - 15e-9, loop.T_REF)
    after = ref[ref > RELEASE]
    errors = loop.INITIAL_ERROR * 0.5 ** np.arange(after.size)
    errors[-len(tail):] = np.array(tail) * 1e-12
    fb = after + errors
    out = np.arange(loop.FIRST_EDGE + 0.25e-9, stop - 2e-9, 1 / f_out)
    out += SPUR_PS * 1e-12 * np.sin(2 * np.pi * loop.F_REF * out)
    window_start = after[-21] if after.size >= 21 else 0.0
    return {
        "time": time,
        "ref": clock(time, ref, ref + loop.T_REF / 2),
        "fb": clock(time, fb, fb + loop.T_REF / 2),
        "clk_out": clock(time, out, out + 0.5 / f_out),
        "vc": np.full_like(time, 0.8),
        "ivdd": np.where(time >= window_start - 10e-9, -2e-3, -20e-3),
    }


@pytest.mark.parametrize("tail, worst", [
    ((1, -2, 3, -7, 2, 1, 0, -1, 2, 1), 7),
    ((1, 2, -1, 0, 1, -2, 3, 1, 2, -7), 7),
    ((-9, 2, 3, 1, 2, 1, 0, -1, 2, 4), 9),
])
def test_loop_figures(tail, worst):
    values, ref, fb = loop.figures(loop_wave(tail), VDD, RELEASE)
    assert values["lock_error_ps"] == pytest.approx(worst, abs=1e-3)
    assert values["count_error"] == 0
    assert values["power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-9)
    beta = 2 * np.pi * SPUR_PS * 1e-12 / 1e-9
    assert values["spur_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    assert values["initial_error_ps"] == pytest.approx(1e12 * loop.INITIAL_ERROR, abs=1e-3)
    assert ref[0] == pytest.approx(670e-9, abs=1e-15)
    assert len(ref) == len(fb) == 26


def test_loop_figures_count_a_slow_output():
    values, _, _ = loop.figures(loop_wave(f_out=0.95e9), VDD, RELEASE)
    assert values["count_error"] == 10


def test_loop_figures_reject_missing_input():
    wave = loop_wave()
    with pytest.raises(MeasurementError):
        loop.figures(wave, VDD, LOOP_STOP - 300e-9)
    with pytest.raises(MeasurementError):
        loop.figures(dict(wave, clk_out=np.where(wave["time"] > 1e-6, NAN, wave["clk_out"])), VDD, RELEASE)
    with pytest.raises(MeasurementError):
        loop.figures(dict(wave, fb=np.zeros_like(wave["time"])), VDD, RELEASE)
    with pytest.raises(KeyError):
        loop.figures({name: values for name, values in wave.items() if name != "ivdd"}, VDD, RELEASE)


@pytest.mark.parametrize("tail, worst", [
    ((1, -2, 3, -7, 2, 1, 0, -1, 2, 1), 7),
    ((1, 2, -1, 0, 1, -2, 3, 1, 2, -7), 7),
    ((-9, 2, 3, 1, 2, 1, 0, -1, 2, 4), 9),
])
def test_loop_locked_figures(tail, worst):
    values = loop.locked_figures(loop_wave(tail), VDD, RELEASE, LOOP_STOP)
    assert values["lock_error_ps"] == pytest.approx(worst, abs=1e-3)
    assert values["count_error"] == 0
    assert values["power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-9)
    beta = 2 * np.pi * SPUR_PS * 1e-12 / 1e-9
    assert values["spur_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    assert values["locked_mean_error_ps"] == pytest.approx(np.mean(tail), abs=1e-3)


def test_loop_locked_figures_read_the_drift():
    values = loop.locked_figures(loop_wave(tuple(range(-10, 0))), VDD, RELEASE, LOOP_STOP)
    assert values["lock_drift_ps"] == pytest.approx(9, abs=1e-3)
    assert values["lock_error_ps"] == pytest.approx(10, abs=1e-3)
    values = loop.locked_figures(loop_wave(tuple(range(-1, -11, -1))), VDD, RELEASE, LOOP_STOP)
    assert values["lock_drift_ps"] == pytest.approx(9, abs=1e-3)


def test_loop_locked_figures_end_at_the_stop():
    wave = loop_wave((1, 2, -1, 0, 1, -2, 3, 1, 2, -7))
    ref = np.arange(loop.FIRST_EDGE, LOOP_STOP - 15e-9, loop.T_REF)
    # the last three edges, with the -7 ps one, fall after the stop
    values = loop.locked_figures(wave, VDD, RELEASE, ref[-3] - 1e-9)
    assert values["lock_error_ps"] == pytest.approx(3, abs=1e-3)
    assert values["count_error"] == 0


def test_loop_locked_figures_reject_missing_input():
    wave = loop_wave()
    with pytest.raises(MeasurementError):
        loop.locked_figures(wave, VDD, LOOP_STOP - 300e-9, LOOP_STOP)
    with pytest.raises(MeasurementError):
        loop.locked_figures(wave, VDD, RELEASE, RELEASE + 300e-9)
    with pytest.raises(MeasurementError):
        loop.locked_figures(dict(wave, fb=np.zeros_like(wave["time"])), VDD, RELEASE, LOOP_STOP)
    with pytest.raises(KeyError):
        loop.locked_figures({name: values for name, values in wave.items() if name != "ivdd"}, VDD, RELEASE, LOOP_STOP)


@pytest.mark.parametrize("delay", [0.0, 7.3e-9, 19.9e-9])
def test_loop_run_times_hold_the_measured_edges(delay):
    enable, step_time, stop = loop.run_times(delay, loop.LOCKED_EDGES, loop.STEP_AFTER_EDGES)
    source = delay + loop.T_REF * np.arange(100)
    edges = loop.reference_edges(delay, step_time, stop)
    assert np.count_nonzero((edges > enable) & (edges < step_time)) == loop.LOCKED_EDGES
    assert np.count_nonzero((edges >= step_time) & (edges < stop)) == loop.STEP_AFTER_EDGES
    # the last stepped edge and its feedback edge are well inside the run
    assert stop - np.max(edges[edges < stop]) > loop.T_REF / 2
    # enable and the step sit at least a quarter cycle clear of every source edge
    for moment in (enable, step_time):
        assert np.min(np.abs(source - moment)) >= loop.T_REF / 4 - 1e-15

    enable_locked, stop_locked, end = loop.run_times(delay, loop.LOCKED_EDGES, 0)
    assert enable_locked == enable and end == stop_locked
    assert np.count_nonzero((source > enable) & (source < stop_locked)) == loop.LOCKED_EDGES


# SPLIT LOOP RUNS

def test_loop_curve_params():
    volts = [0.45 + 0.1 * i for i in range(8)]
    frequencies = [0.35e9 * 1.16 ** i for i in range(8)]
    line = loop.curve_params(frequencies, volts)
    assert line.startswith(".param ring_v0=0.450000 ring_f0=0.350000 ")
    assert "ring_v7=1.150000" in line
    assert f"ring_f7={0.35 * 1.16 ** 7:.6f}" in line


@pytest.mark.parametrize("frequencies, volts", [
    ([1e9] * 7, [0.1 * i for i in range(7)]),
    ([1e9] * 8, [0.1 * i for i in range(7)] + [0.55]),
    ([1e9] * 8, [0.1 * (7 - i) for i in range(8)]),
])
def test_loop_curve_params_reject_garbled_tables(frequencies, volts):
    with pytest.raises(ValueError):
        loop.curve_params(frequencies, volts)


def test_loop_reference_delay_puts_the_reference_ahead_at_the_pfd():
    driver = 150e-12
    fb = np.array([42.3e-9, 62.3e-9])
    delay = loop.reference_delay(fb, driver, error=200e-12)
    at_pfd = delay + loop.EDGE / 2 + driver
    assert (fb[0] - at_pfd) % loop.T_REF == pytest.approx(200e-12, abs=1e-16)
    assert 0 <= delay < loop.T_REF
    late = loop.reference_delay(fb, driver, error=-200e-12)
    assert (fb[0] - (late + loop.EDGE / 2 + driver)) % loop.T_REF == pytest.approx(loop.T_REF - 200e-12, abs=1e-16)
    with pytest.raises(ValueError):
        loop.reference_delay(np.array([]), driver)


def correction_wave(error, rise):
    time = grid(200e-9, 10e-12)
    ref = np.arange(20e-9, 190e-9, loop.T_REF)
    fb = ref + error
    return {
        "time": time,
        "ref": clock(time, ref, ref + loop.T_REF / 2),
        "fb": clock(time, fb, fb + loop.T_REF / 2),
        "v1": 1.2 + rise * time / 200e-9,
    }, ref, fb


@pytest.mark.parametrize("error, rise, sign", [
    (200e-12, 1e-3, 1), (200e-12, -1e-3, -1), (-200e-12, -1e-3, 1), (-200e-12, 1e-3, -1),
])
def test_loop_correction_sign(error, rise, sign):
    wave, ref, fb = correction_wave(error, rise)
    assert loop.correction_sign(wave, 10e-9, ref, fb) == sign


def test_loop_correction_sign_needs_cycles():
    wave, ref, fb = correction_wave(200e-12, 1e-3)
    with pytest.raises(MeasurementError):
        loop.correction_sign(wave, 10e-9, ref[:2], fb)


def test_loop_settle_figures():
    wave = loop_wave((1, -2, 3, -7, 2, 1, 0, -1, 2, 1))
    values, ref, _ = loop.settle_figures(wave, VDD, RELEASE)
    assert values["settle_error_ps"] == pytest.approx(7, abs=1e-3)
    assert values["settle_mean_error_ps"] == pytest.approx(0, abs=1e-3)
    offset, _, _ = loop.settle_figures(loop_wave((-40, -42, -38, -47, -40, -39, -40, -41, -38, -35)), VDD, RELEASE)
    assert offset["settle_mean_error_ps"] == pytest.approx(-40, abs=1e-3)
    assert offset["settle_error_ps"] == pytest.approx(47, abs=1e-3)
    assert values["initial_error_ps"] == pytest.approx(1e12 * loop.INITIAL_ERROR, abs=1e-3)
    assert ref[0] == pytest.approx(670e-9, abs=1e-15)


def test_bench_edges_take_repeated_printed_times():
    time = [0.0, 1e-9, 1e-9, 1e-9, 2e-9]
    value = [0.0, 0.2, 1.0, 1.6, 1.8]
    assert divider.rising(time, value, 0.9) == pytest.approx([1e-9], abs=1e-18)
    where, direction = buf_switch.crossings(time, value, 0.9)
    assert where == pytest.approx([1e-9], abs=1e-18) and list(direction) == [1]


def test_loop_reference_step_moves_only_later_edges():
    edges = loop.reference_edges(10e-9, 55e-9, 100e-9)
    assert edges == pytest.approx([10e-9, 30e-9, 50e-9, 71e-9, 91e-9])
    text = loop.reference_source(10e-9, 55e-9, 100e-9)
    assert "7.100000e-08 0" in text and "5.000000e-08 0" in text


# WIRE LOADS FROM THE TOP

def test_wire_loads_read_from_the_top():
    from flashlock import top
    text = "xcp a b cp\ncw_vc vc vss 15f\ncw_fb fb vss 9f\n"
    assert top.wire_loads(["fb", "vc"], text) == "cw_fb fb 0 9f\ncw_vc vc 0 15f"


def test_wire_load_missing_from_the_top_fails():
    from flashlock import top
    with pytest.raises(KeyError):
        top.wire_loads(["vc", "v9"], "cw_vc vc vss 15f\n")


def test_wire_loads_of_the_design_top():
    from flashlock import top
    lines = top.wire_loads(["vc", "icp", "ref"]).splitlines()
    assert lines == ["cw_vc vc 0 15f", "cw_icp icp 0 12f", "cw_ref ref 0 9f"]


# RING FIT BY BAND SEARCH

def straight_bands(monkeypatch, tops, vdd=1.8):
    """Ring points that rise in a straight line from a third of TOPS[band] MHz at a quarter of vdd
    to TOPS[band] at three quarters, and the bands that were asked for."""
    asked = []

    def points(header, netlist, folder, band):
        asked.append(band)
        return band, [{"vc": f * vdd, "f_mhz": tops[band] * (1 / 3 + (f - 0.25) * 4 / 3)} for f in model.CURVE_FRACTIONS]

    monkeypatch.setattr(model, "ring_points", points)
    monkeypatch.setattr(model, "ring_cells", lambda netlist, folder: netlist)
    return asked


def test_search_stops_at_the_band_that_band_search_picks(monkeypatch, tmp_path):
    vdd = 1.8
    volts = [fraction * vdd for fraction in taps.TAP_FRACTIONS]
    asked = straight_bands(monkeypatch, [800, 1100, 1400, 1700])
    searched = model.search_ring("header", "netlist", tmp_path, vdd, volts)
    assert asked == [0, 1]
    assert len(searched["curves"]) == 2
    every = model.ring_curves(vdd, {band: model.ring_points("header", "netlist", tmp_path, band)[1] for band in range(4)})
    assert model.chosen_band(searched, volts) == model.chosen_band(every, volts) == 1
    assert searched["curves"][1] == pytest.approx(every["curves"][1], rel=1e-12)
    assert model.fit.evaluate(searched["curves"][1], volts[-1], vdd / 2, 0.2 * vdd, 0.8 * vdd) == pytest.approx(1100e6, rel=1e-9)


def test_bands_above_the_chosen_one_take_its_curve(monkeypatch, tmp_path):
    vdd = 1.8
    volts = [fraction * vdd for fraction in taps.TAP_FRACTIONS]
    straight_bands(monkeypatch, [800, 1100, 1400, 1700])
    searched = model.search_ring("header", "netlist", tmp_path, vdd, volts)
    ring = model.padded(searched, 1)
    assert len(ring["curves"]) == 4 and len(searched["curves"]) == 2
    assert ring["curves"][0] == searched["curves"][0]
    assert ring["curves"][2] == ring["curves"][3] == searched["curves"][1]
    assert ring["curves"][0] != ring["curves"][1]
    values = model.parameters(vdd, ring, {"up": [1e-6] * 6, "down": [1e-6] * 6, "idle": 0.0},
                              {"zero_charge": 0.0, "reset_width": 1e-10}, {"taps": volts, "leak_vc": 0.0, "leak_v1": 0.0,
                                                                         "rout_vc": 1e3, "rout_v1": 1e3},
                              {"r": 1e4, "c1": 1e-10, "c2": 6e-12}, {"restart_cycles": 1, "fb_delay": 1e-9}, 1e8)
    assert values["fl_a30"] == values["fl_a10"] != values["fl_a00"]


def test_search_takes_the_slowest_band_that_reaches(monkeypatch, tmp_path):
    vdd = 1.8
    volts = [fraction * vdd for fraction in taps.TAP_FRACTIONS]
    asked = straight_bands(monkeypatch, [1050, 1300, 1600, 1900])
    assert model.chosen_band(model.search_ring("header", "netlist", tmp_path, vdd, volts), volts) == 0
    assert asked == [0]


def test_search_without_a_band_at_1ghz_fits_every_band_and_fails(monkeypatch, tmp_path):
    vdd = 1.8
    volts = [fraction * vdd for fraction in taps.TAP_FRACTIONS]
    asked = straight_bands(monkeypatch, [600, 700, 800, 900])
    searched = model.search_ring("header", "netlist", tmp_path, vdd, volts)
    assert asked == [0, 1, 2, 3]
    with pytest.raises(SimulationError):
        model.chosen_band(searched, volts)


# DAC PRESET LEVELS

def test_rising_levels_have_no_order_error():
    dac_levels = load("dac_levels")
    assert dac_levels.order_errors([0.45, 0.56, 0.65, 0.75, 0.86, 1.0, 1.15, 1.35]) == 0


def test_crossed_code_bits_give_two_order_errors():
    dac_levels = load("dac_levels")
    levels = [0.45, 0.56, 0.65, 0.75, 0.86, 1.0, 1.15, 1.35]
    crossed = [levels[(code & 4) | ((code & 1) << 1) | ((code >> 1) & 1)] for code in range(8)]
    assert crossed == [0.45, 0.65, 0.56, 0.75, 0.86, 1.15, 1.0, 1.35]
    assert dac_levels.order_errors(crossed) == 2
    assert dac_levels.order_errors(levels[::-1]) == 7


def test_equal_levels_count_as_an_order_error():
    dac_levels = load("dac_levels")
    assert dac_levels.order_errors([0.45, 0.56, 0.56, 0.75, 0.86, 1.0, 1.15, 1.35]) == 1


@pytest.mark.parametrize("levels", [[0.45] * 7, [0.45, 0.56, float("nan"), 0.75, 0.86, 1.0, 1.15, 1.35],
                                    ["a"] * 8, None])
def test_garbled_levels_fail(levels):
    dac_levels = load("dac_levels")
    with pytest.raises(ValueError):
        dac_levels.order_errors(levels)


# BUFFER POWER-UP

POWERUP_STEP = 5e-12


def powerup_waves(out_shift=150e-12, inverted=False, glitch=None, ref_level=True):
    """ref at 50 MHz from 13 ns, and clk_out as ref OUT_SHIFT late, optionally inverted or with a
    ring pulse GLITCH = (rise, fall) added while ref is low."""
    time = grid(buf_switch.POWERUP_STOP, POWERUP_STEP)
    stop = buf_switch.POWERUP_STOP - 2e-9
    rises = [13e-9 + 20e-9 * k for k in range(14) if 13e-9 + 20e-9 * k + 10e-9 < stop]
    falls = [moment + 10e-9 for moment in rises]
    ref = clock(time, rises, falls) if ref_level else np.zeros_like(time)
    out_rises = [moment + out_shift for moment in (falls if inverted else rises)]
    out_falls = [moment + out_shift for moment in (rises if inverted else falls)]
    if glitch:
        out_rises.append(glitch[0])
        out_falls.append(glitch[1])
    return {"time": time, "ref": ref, "clk_out": clock(time, out_rises, out_falls)}


def test_powerup_ref_carried():
    # ref edges from 53 to 193 ns lie between the ramp's end and the ring request
    assert buf_switch.powerup_figures(powerup_waves(), VDD) == {
        "powerup_ref_edges": 15, "powerup_missed_ref_edges": 0, "powerup_ring_edges": 0}


def test_powerup_ring_pulse_counted():
    figures = buf_switch.powerup_figures(powerup_waves(glitch=(66e-9, 66.5e-9)), VDD)
    assert figures == {"powerup_ref_edges": 15, "powerup_missed_ref_edges": 0, "powerup_ring_edges": 2}


def test_powerup_inverted_output_carries_nothing():
    figures = buf_switch.powerup_figures(powerup_waves(inverted=True), VDD)
    assert figures == {"powerup_ref_edges": 0, "powerup_missed_ref_edges": 15, "powerup_ring_edges": 15}


def test_powerup_late_output_is_not_ref():
    figures = buf_switch.powerup_figures(powerup_waves(out_shift=1e-9), VDD)
    assert figures["powerup_ref_edges"] == 0 and figures["powerup_missed_ref_edges"] == 15


def test_powerup_needs_ref_edges():
    with pytest.raises(SimulationError):
        buf_switch.powerup_figures(powerup_waves(ref_level=False), VDD)
