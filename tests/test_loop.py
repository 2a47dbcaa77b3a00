import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import load
from flashlock import kit, measure
from flashlock.measure import MeasurementError
from flashlock.ngspice import read_wrdata, run

ROOT = Path(__file__).resolve().parent.parent
NAN = float("nan")


loop = load("loop")


# RELEASE AND START

def test_release_follows_the_reference_edge_that_ends_the_preset():
    # source edges at 10 ns and every 20 ns, the 32nd cycle ending at 650 ns
    assert loop.release_time() == pytest.approx(650.5e-9, abs=1e-15)


def test_start_count_by_hand():
    # 21.25 ring cycles and 0.8 ns at 1 GHz is 22.05 cycles to the first edge at count 20
    assert loop.start_count(21.25, 0.8e-9, 1e9) == pytest.approx(-2.05, abs=1e-12)
    # at 1.25 GHz the delay is 1.0 cycle
    assert loop.start_count(21.25, 0.8e-9, 1.25e9) == pytest.approx(-2.25, abs=1e-12)


@pytest.mark.parametrize("restart, delay, frequency", [
    (NAN, 0.8e-9, 1e9), (21.25, NAN, 1e9), (21.25, 0.8e-9, 0.0), (0.0, 0.8e-9, 1e9), (21.25, -1e-9, 1e9),
    (21.25, 0.8e-9, math.inf),
])
def test_start_count_rejects_garbled_fits(restart, delay, frequency):
    with pytest.raises(ValueError):
        loop.start_count(restart, delay, frequency)


STAND_IN = """* stand-in divider restart
.include divm.spice
.param div_m=10
vdd vdd 0 1.8
vrate fl_rate 0 {rate}
vrst rst 0 pwl(0 1.8 5n 1.8 5.1n 0)
xdivm vdd 0 clk 0 0 0 0 rst fb divm
.ic v(xdivm.count)={count}
.options method=trap
.control
tran 5p 60n 0 5p
wrdata fb.txt v(rst) v(fb)
.endc
.end
"""


@pytest.mark.parametrize("rate, first", [(1.0, 22.05e-9), (1.25, 17.8e-9)])
def test_stand_in_divider_restarts_after_the_fitted_latency(tmp_path, rate, first):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    models = (ROOT / "bench" / "behavioural.spice").read_text()
    (tmp_path / "divm.spice").write_text(kit.without(models, ["ring", "div2"]))
    count = loop.start_count(21.25, 0.8e-9, rate * 1e9)
    run(STAND_IN.format(rate=rate, count=f"{count:.6f}"), tmp_path, "divm")
    wave = read_wrdata(tmp_path / "fb.txt", ["rst", "fb"])
    released = measure.rising_edges(wave["time"], -wave["rst"], -0.9)[0]
    edges = measure.rising_edges(wave["time"], wave["fb"], 0.9)
    # worked by hand: 21.25 cycles and 0.8 ns after rst falls, then every 20 ring cycles
    assert edges[0] - released == pytest.approx(first, abs=20e-12)
    assert edges[1] - edges[0] == pytest.approx(20e-9 / rate, abs=20e-12)


def test_expected_start_by_hand():
    # 0.5 ns after the reference edge, 21.25 ns and 0.8 ns to the first feedback edge, 20 ns to the next reference
    assert loop.expected_start(21.25, 0.8e-9, 1e9) == pytest.approx(2.55e-9, abs=1e-15)
    # a ring 6.25% fast: 17 ns and 0.8 ns
    assert loop.expected_start(21.25, 0.8e-9, 1.0625e9) == pytest.approx(1.3e-9, abs=1e-15)


@pytest.mark.parametrize("error_ps, expected_ps, nominal_ps", [
    (2550.0, 2550.0, 2550.0),
    (3400.0, 3100.0, 2550.0),
    (4900.0, 5200.0, 2550.0),   # a preset 9% slow
    (400.0, 500.0, 2550.0),     # and 9% fast
    (1600.0, 1600.0, 1600.0),
    (3400.0, 3400.0, 3400.0),
])
def test_start_near_the_restart_passes(error_ps, expected_ps, nominal_ps):
    loop.check_start(error_ps, expected_ps, nominal_ps)


@pytest.mark.parametrize("error_ps, expected_ps, nominal_ps", [
    (22550.0, 2550.0, 2550.0),  # released a cycle early
    (2550.0, 22550.0, 2550.0),
    (3400.0, 2550.0, 2550.0),   # off the fitted restart
    (1700.0, 2550.0, 2550.0),
    (5600.0, 5600.0, 2550.0),   # a preset 12% slow
    (-500.0, -500.0, 2550.0),
    (4800.0, 4800.0, 4800.0),   # a restart far from 2 ns at the target
    (1300.0, 1300.0, 1300.0),
    (NAN, 2550.0, 2550.0),
    (2550.0, NAN, 2550.0),
    (2550.0, 2550.0, NAN),
])
def test_start_off_the_restart_or_far_from_two_nanoseconds_fails(error_ps, expected_ps, nominal_ps):
    with pytest.raises(MeasurementError):
        loop.check_start(error_ps, expected_ps, nominal_ps)


# DRIFT

def test_drift_of_a_ramp_in_both_directions():
    ramp = 1e-12 * np.arange(10)
    assert loop.drift(ramp - 40e-12) == pytest.approx(9e-12, abs=1e-18)
    assert loop.drift(-ramp - 40e-12) == pytest.approx(-9e-12, abs=1e-18)


def test_drift_reads_only_the_last_cycles():
    errors = np.concatenate([np.linspace(-2e-9, -50e-12, 30), np.full(10, -45e-12)])
    assert loop.drift(errors) == pytest.approx(0, abs=1e-18)
    # one edge of the steep part, 5 ps below: slope 25/110 ps an edge over ten edges
    assert loop.drift(errors, cycles=11) == pytest.approx(250 / 110 * 1e-12, abs=1e-18)


def test_drift_of_ripple_alone():
    # alternating +-3 ps on a flat offset: slope -15/82.5 ps an edge over nine edges
    ripple = 3e-12 * (-1.0) ** np.arange(10)
    assert loop.drift(ripple - 40e-12) == pytest.approx(-9 * 15 / 82.5 * 1e-12, abs=1e-18)


def test_drift_refuses_short_or_garbled_errors():
    with pytest.raises(MeasurementError):
        loop.drift(np.zeros(9))
    with pytest.raises(MeasurementError):
        loop.drift(np.array([0.0] * 9 + [NAN]))
    with pytest.raises(MeasurementError):
        loop.drift(np.zeros(12), cycles=0)


def test_settled_bound():
    loop.check_settled(4.9)
    for drift_ps in (5.1, 40.0, NAN):
        with pytest.raises(MeasurementError):
            loop.check_settled(drift_ps)


def test_check_needs_both_figures():
    start = {"initial_error_ps": 2300.0, "start_expected_ps": 2400.0, "start_nominal_ps": 2600.0}
    loop.check(start | {"lock_drift_ps": 3.0})
    with pytest.raises(MeasurementError):
        loop.check(start | {"initial_error_ps": 22300.0, "lock_drift_ps": 3.0})
    with pytest.raises(MeasurementError):
        loop.check(start | {"lock_drift_ps": 6.0})
    with pytest.raises(KeyError):
        loop.check(start)


# PROBES

def test_ring_frequency_skips_the_bias_settling():
    # 2% slow until 25 ns, then exactly 1 GHz
    slow = np.arange(0.4e-9, 25e-9, 1.02e-9)
    edges = np.concatenate([slow, slow[-1] + 1e-9 * np.arange(1, 60)])
    assert loop.ring_frequency(edges, "probe") == pytest.approx(1e9, rel=1e-12)


def test_ring_frequency_needs_its_cycles_after_the_skip():
    with pytest.raises(loop.SimulationError):
        loop.ring_frequency(0.4e-9 + 1e-9 * np.arange(50), "probe")


def test_feedback_frequency_by_hand():
    # feedback edges 20.02 ns apart are a ring at 20 / 20.02 GHz
    edges = 18.3e-9 + 20.02e-9 * np.arange(5)
    assert loop.feedback_frequency(edges, "probe") == pytest.approx(1e9 / 1.001, rel=1e-12)
    with pytest.raises(loop.SimulationError):
        loop.feedback_frequency(edges[:3], "probe")


@pytest.mark.parametrize("first", [0.0, 0.5e-9, 9.9e-9, 19.9e-9])
def test_start_probe_holds_a_feedback_edge_and_the_ring_window(first):
    # feedback edges anywhere in the cycle, the ring 0.5% slow
    period = 1.005e-9
    fb = first + 2 * loop.M_LOOP * period * np.arange(10)
    fb = fb[fb < loop.PROBE_STOP]
    assert len(fb[fb > loop.PROBE_SKIP]) >= 1
    assert loop.PROBE_SKIP + (loop.PROBE_CYCLES + 1) * period < loop.PROBE_STOP


def test_pump_is_enabled_between_reference_edges_after_the_probe_skip():
    for delay in (0.0, 6.18e-9, 19.9e-9):
        enable, _, _ = loop.run_times(delay, loop.LOCKED_EDGES, 0)
        assert enable >= loop.PROBE_SKIP
        assert (enable - delay) / loop.T_REF % 1 == pytest.approx(0.5)


# SOLVER

def test_klu_decks_end_a_failed_operating_point_and_default_decks_are_untouched():
    levels = loop.static_levels(1, 0, loop.M_LOOP, 32, preset=0, cp_en=0, div_rst=0)
    plain = loop.deck("probe", "cells.spice", "header.spice", levels, {}, 52e-9, ["v(fb)"], "probe.dat")
    klu = loop.deck("probe", "cells.spice", "header.spice", levels, {}, 52e-9, ["v(fb)"], "probe.dat",
                    solver=loop.KLU)
    assert "klu" not in plain and "optran" not in plain
    lines = klu.splitlines()
    assert loop.KLU in lines
    # optran with a zero step leaves iteration, gmin and source stepping on and drops the transient op
    assert lines.index(loop.KLU_CONTROL) == lines.index("run") - 1 > lines.index(".control")


def fake_runs(tmp_path, monkeypatch, logs):
    """run_counted that writes each of LOGS in turn as the run's log, failing where a log says so."""
    tried = []

    def run_counted(text, folder, name, minutes=30):
        log = logs[len(tried)]
        tried.append(text)
        (folder / f"{name}.log").write_text(log)
        if "Error" in log:
            raise loop.SimulationError(f"{name}: ngspice exit 1: {log}")
        return log, 10.0 * len(tried)

    monkeypatch.setattr(loop, "run_counted", run_counted)
    return tried


def test_a_failed_klu_operating_point_runs_again_on_the_default_solver(tmp_path, monkeypatch):
    failed = "Error: The operating point could not be simulated successfully."
    tried = fake_runs(tmp_path, monkeypatch, [failed, "done"])
    solver, cpu = loop.run_solved(lambda solver: f"deck {solver}", tmp_path, "probe_start")
    assert (solver, cpu) == ("", 20.0)
    assert tried == [f"deck {loop.KLU}", "deck "]
    assert (tmp_path / "probe_start_klu.log").read_text() == failed
    assert (tmp_path / "probe_start.log").read_text() == "done"


def test_klu_stays_when_it_finds_the_operating_point(tmp_path, monkeypatch):
    tried = fake_runs(tmp_path, monkeypatch, ["done"])
    assert loop.run_solved(lambda solver: f"deck {solver}", tmp_path, "probe_guess") == (loop.KLU, 10.0)
    assert len(tried) == 1


@pytest.mark.parametrize("logs, solvers", [
    (["Error: timestep too small"], (loop.KLU, "")),
    (["Error: The operating point could not be simulated successfully."], (loop.KLU,)),
    (["Error: The operating point could not be simulated successfully."] * 2, (loop.KLU, "")),
])
def test_other_failures_and_the_last_solver_raise(tmp_path, monkeypatch, logs, solvers):
    fake_runs(tmp_path, monkeypatch, logs)
    with pytest.raises(loop.SimulationError):
        loop.run_solved(lambda solver: f"deck {solver}", tmp_path, "step", solvers=solvers)
