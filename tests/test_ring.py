import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import load
from flashlock import oscillator
from flashlock.measure import MeasurementError
from flashlock.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NAN = float("nan")


ring = load("ring")


def band(low, high):
    """Eight codes in equal ratios from LOW to HIGH MHz."""
    return [low * (high / low) ** (code / 7) for code in range(8)]


# COVERAGE

@pytest.mark.parametrize("code7, codes, expected", [
    # the low end is the worse: 4% under 500 MHz, 15% over 1 GHz
    ([1150.0], band(480.0, 1150.0), 4.0),
    # the high end is the worse: 20% under 500 MHz, 3% over 1 GHz
    ([1030.0], band(400.0, 1030.0), 3.0),
    # band 1 is chosen, and band 0's wider reach plays no part
    ([900.0, 1100.0], band(450.0, 1100.0), 10.0),
    # code 0 above 500 MHz
    ([1200.0], band(550.0, 1200.0), -10.0),
])
def test_coverage_from_known_tables(code7, codes, expected):
    assert ring.coverage_pct(code7, codes) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("stall", [0, 3, 6])
def test_a_stalled_code_is_negative(stall):
    codes = band(400.0, 1100.0)
    codes[stall] = None
    assert ring.coverage_pct([900.0, 1100.0], codes) == ring.STALLED_PCT < 0


@pytest.mark.parametrize("code7, expected", [
    ([700.0, 800.0, 900.0, 950.0], -5.0),
    ([700.0, 800.0, 990.0, 900.0], -10.0),
    ([700.0, 800.0, 900.0, None], ring.STALLED_PCT),
    ([None, None, None, None], ring.STALLED_PCT),
])
def test_no_band_at_1_ghz_is_negative(code7, expected):
    assert ring.coverage_pct(code7) == pytest.approx(expected, abs=1e-9)


# BAND SEARCH

@pytest.mark.parametrize("code7, chosen", [
    ([1000.0], 0),                  # exactly 320 counts
    ([999.99, 1000.0], 1),          # 319 counts, then 320
    ([999.99, 999.99, 999.99, 1003.2], 3),
    ([None, 1100.0], 1),            # a stopped code 7 counts nothing
    ([700.0, 800.0, 900.0, 999.99], None),
])
def test_band_search_at_the_count_limits(code7, chosen):
    assert ring.band_search(code7) == chosen


def test_band_search_picks_the_first_band_even_past_the_next():
    assert ring.band_search([1000.0, 1400.0]) == 0


@pytest.mark.parametrize("code0, calibrates", [(503.1, True), (503.2, False), (500.0, True), (None, True)])
def test_code_0_count_limit(code0, calibrates):
    # 160 counts run up to 503.125 MHz
    assert ring.calibrates(code0) is calibrates


def test_coverage_at_the_count_limits():
    assert ring.coverage_pct([1000.0], band(400.0, 1000.0)) == pytest.approx(0.0, abs=1e-12)
    # band search keeps a band whose code 0 counts 160 at 503.1 MHz, but it misses 500 MHz
    assert ring.coverage_pct([1100.0], band(503.1, 1100.0)) == pytest.approx(-0.62, abs=1e-9)


def test_band_figures():
    figures = ring.band_figures([400, 450, 500, 560, 640, 720, 800, 880])
    assert figures["span"] == pytest.approx(2.2)
    assert figures["step_max"] == pytest.approx(640 / 560)


# GARBLED INPUT

@pytest.mark.parametrize("code7", [[], [NAN], [-5.0], [0.0], ["fast"], [True], [900.0] * 5, None, 1000.0])
def test_band_search_refuses_garbled_input(code7):
    with pytest.raises(ValueError):
        ring.band_search(code7)


@pytest.mark.parametrize("code7, codes", [
    ([1100.0], band(450.0, 1100.0)[:7]),                 # a code missing
    ([1100.0], band(450.0, 1100.0) + [1200.0]),          # a code too many
    ([1100.0], None),                                    # no codes for the chosen band
    ([1100.0], band(450.0, 1050.0)),                     # code 7 unlike its search value
    ([1100.0], [NAN] + band(450.0, 1100.0)[1:]),
    ([1100.0, 1300.0], band(450.0, 1300.0)),             # search went on past its band
    ([700.0, 800.0], None),                              # search stopped short of band 3
])
def test_coverage_refuses_garbled_input(code7, codes):
    with pytest.raises(ValueError):
        ring.coverage_pct(code7, codes)


def test_span_refuses_a_stalled_band():
    with pytest.raises(ValueError):
        ring.band_figures([None] + band(450.0, 1100.0)[1:])


# EDGES

def clock(period, stop, step=10e-12, low=0.0, high=VDD, alternate=0.0, until=None):
    """A square wave with 20% ramps, whose periods alternate by ALTERNATE, flat at VDD/2 after UNTIL."""
    time = np.arange(0.0, stop + step / 2, step)
    rises, moment, index = [], 0.5 * period, 0
    while moment < stop:
        rises.append(moment)
        moment += period * (1 + (alternate if index % 2 == 0 else -alternate))
        index += 1
    points, levels = [0.0], [low]
    for rise, following in zip(rises, rises[1:] + [rises[-1] + period]):
        width = following - rise
        points += [rise - 0.1 * width, rise + 0.1 * width, rise + 0.4 * width, rise + 0.6 * width]
        levels += [low, high, high, low]
    wave = np.interp(time, points, levels)
    if until is not None:
        wave[time > until] = VDD / 2
    return time, wave


def test_edges_of_a_known_clock():
    time, wave = clock(1e-9, 30e-9)
    edges = oscillator.swing_edges(time, wave, VDD)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1e-9), abs=1e-15)
    assert oscillator.running_frequency(edges, 5e-9, 30e-9) == pytest.approx(1e9, rel=1e-9)


def test_frequency_takes_periods_in_pairs():
    time, wave = clock(1e-9, 40e-9, alternate=0.1)
    edges = oscillator.swing_edges(time, wave, VDD)
    assert oscillator.running_frequency(edges, 5e-9, 40e-9) == pytest.approx(1e9, rel=1e-6)


def test_frequency_of_a_slow_clock():
    time, wave = clock(2.5e-9, 80e-9)
    edges = oscillator.swing_edges(time, wave, VDD)
    assert oscillator.running_frequency(edges, 10e-9, 80e-9) == pytest.approx(4e8, rel=1e-9)


def test_a_small_swing_gives_no_edges():
    time, wave = clock(1e-9, 30e-9, low=0.6, high=1.2)
    edges = oscillator.swing_edges(time, wave, VDD)
    assert edges.size == 0
    assert oscillator.running_frequency(edges, 5e-9, 30e-9) is None
    assert oscillator.stopped(edges, 5e-9, 30e-9)


def test_a_ring_that_dies_has_stopped():
    time, wave = clock(1e-9, 60e-9, until=20e-9)
    edges = oscillator.swing_edges(time, wave, VDD)
    assert edges.size == 20
    assert oscillator.running_frequency(edges, 5e-9, 60e-9) is None
    assert oscillator.stopped(edges, 5e-9, 60e-9)


def test_too_few_edges_is_undecided():
    time, wave = clock(5e-9, 40e-9)
    edges = oscillator.swing_edges(time, wave, VDD)
    assert oscillator.running_frequency(edges, 5e-9, 40e-9) is None
    assert not oscillator.stopped(edges, 5e-9, 40e-9)


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1e-9, 2e-9], [0.0, VDD]),
    ([0.0, 2e-9, 1e-9], [0.0, VDD, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, NAN, 0.0]),
    ([0.0], [0.0]),
    ("time", "wave"),
])
def test_edges_refuse_garbled_waveforms(time, wave):
    with pytest.raises(MeasurementError):
        oscillator.swing_edges(time, wave, VDD)


def test_frequency_refuses_an_empty_window():
    with pytest.raises(MeasurementError):
        oscillator.running_frequency([1e-9, 2e-9, 3e-9], 5e-9, 5e-9)


# WINDOW

@pytest.mark.parametrize("guess", [300.0, 372.1, 673.7, 1000.0, 1150.0, 1500.0])
def test_window_keeps_the_settling_and_step_and_stops_sooner(guess):
    settle, stop, step = ring.timing(guess)
    assert (settle, step) == (oscillator.timing(guess)[0], oscillator.timing(guess)[2])
    assert stop < oscillator.timing(guess)[1]
    assert stop >= settle + ring.WINDOW_CYCLES * 1e-6 / guess
    assert round(stop / 1e-9) * 1e-9 == pytest.approx(stop, abs=1e-18)


@pytest.mark.parametrize("guess, mhz", [(1000.0, 673.7), (1000.0, 660.0), (372.1, 0.66 * 372.1), (1150.0, 1023.3)])
@pytest.mark.parametrize("phase", [0.0, 0.3, 0.7, 0.99])
def test_window_holds_enough_edges_for_a_ring_slower_than_its_guess(guess, mhz, phase):
    settle, stop, _ = ring.timing(guess)
    period = 1e-6 / mhz
    edges = np.arange(phase * period, stop, period)
    assert oscillator.running_frequency(edges, settle, stop, ring.MINIMUM_EDGES) == pytest.approx(1e6 * mhz)


# RETRIES

def fake_session(responses, calls):
    """Stands in for the simulator: each code's period in s (None: stopped) for each session in turn."""
    def session(setting, band, plans, name):
        calls.append([(code, round(guess, 3)) for code, guess in plans])
        periods = responses[len(calls) - 1]
        found = {}
        for code, guess in plans:
            settle, stop, step = ring.timing(guess)
            period = periods[code]
            if period is None:
                edges = np.array([settle + 1e-9])
            else:
                edges = np.arange(period / 2, stop, period)
            found[code] = (edges, settle, stop, step)
        return found, 1.0
    return session


def test_measure_retries_slow_and_stalled_codes(monkeypatch):
    calls = []
    responses = [{0: 1 / 300e6, 1: 1 / 100e6, 2: None}, {1: 1 / 100e6, 2: None}]
    monkeypatch.setattr(ring, "session", fake_session(responses, calls))
    found, cpu = ring.measure(None, 1, [(0, 300.0), (1, 300.0), (2, 300.0)])
    assert found[0] == pytest.approx(300.0)
    assert found[1] == pytest.approx(100.0)
    assert found[2] is None
    assert calls[1] == [(1, 120.0), (2, 120.0)]
    assert cpu == 2.0


def test_measure_reruns_a_code_too_fast_for_its_step(monkeypatch):
    calls = []
    responses = [{7: 1 / 2200e6}, {7: 1 / 2200e6}]
    monkeypatch.setattr(ring, "session", fake_session(responses, calls))
    found, _ = ring.measure(None, 0, [(7, 1000.0)])
    assert found[7] == pytest.approx(2200.0, rel=1e-3)
    assert calls[1][0][1] == pytest.approx(2200.0, rel=1e-3)


# CELLS AND INPUTS

def test_cells_add_each_load_block_once(tmp_path):
    ring_text = (ROOT / "build" / "xschem" / "ring.spice").read_text()
    bias_text = (ROOT / "build" / "xschem" / "bias.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ring_text + bias_text)
    text = oscillator.bench_cells(netlist, tmp_path).read_text()
    assert "bias.spice" not in text
    assert "div2.spice" in text and "buf.spice" in text
    included = "".join(Path(line.split()[1]).read_text() for line in text.splitlines() if line.startswith(".include"))
    names = [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", included + text)]
    assert len(names) == len(set(names))
    assert {"ring", "bias", "div2", "buf", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfbbn_1"} <= set(names)


def test_cells_refuse_a_netlist_without_the_ring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "build" / "xschem" / "bias.spice").read_text())
    with pytest.raises(SimulationError):
        oscillator.bench_cells(netlist, tmp_path)
    with pytest.raises(SimulationError):
        oscillator.bench_cells(tmp_path / "missing.spice", tmp_path)


def test_supply_needs_vdd_in_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.71\n")
    assert oscillator.supply(header) == 1.71
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(SimulationError):
        oscillator.supply(header)


def test_bench_fails_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ring.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "coverage_pct" not in done.stdout
    environment |= {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ring.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "coverage_pct" not in done.stdout
