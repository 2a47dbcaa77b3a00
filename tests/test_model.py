import math

import numpy as np
import pytest

from flashlock import fit, loopgain, noise, phase
from flashlock.fit import FitError
from flashlock.measure import MeasurementError
from flashlock.noise import Loop, NoiseError, closed_loop, unity_gain_hz

from benches import load

NAN = float("nan")


def filter_admittance(frequency, r, c1, c2):
    s = 2j * math.pi * frequency
    return s * c2 + 1 / (r + 1 / (s * c1))


def loop(icp=23e-6, kvco=850e6, n=20):
    return Loop(icp=icp, r=12e3, c1=26.5e-12, c2=1.66e-12, kvco=kvco, n=n, f_ref=50e6, vc_pole_hz=math.inf)


# TUNING CURVE

def test_curve_recovers_a_cubic():
    volts = np.linspace(0.45, 1.35, 5)
    truth = [8e8, 9e8, -2e8, 5e7]
    hertz = [sum(a * (v - 0.9) ** k for k, a in enumerate(truth)) for v in volts]
    assert fit.curve(volts, hertz, 0.9) == pytest.approx(truth, rel=1e-6)


def test_curve_refuses_falling_or_garbled_points():
    volts = [0.45, 0.675, 0.9, 1.125, 1.35]
    with pytest.raises(FitError):
        fit.curve(volts, [5e8, 6e8, 5.5e8, 9e8, 1e9], 0.9)
    with pytest.raises(FitError):
        fit.curve(volts, [5e8, 6e8, NAN, 9e8, 1e9], 0.9)
    with pytest.raises(FitError):
        fit.curve(volts[:3], [5e8, 6e8, 7e8], 0.9)
    with pytest.raises(FitError):
        fit.curve(volts[::-1], [5e8, 6e8, 7e8, 9e8, 1e9], 0.9)


def test_curve_continues_straight_beyond_its_ends():
    coefficients = [8e8, 9e8, 2e8, 0]
    # slope at 1.35 V is 9e8 + 2 * 2e8 * 0.45 = 1.08e9 Hz/V
    at_end = fit.evaluate(coefficients, 1.35, 0.9, 0.45, 1.35)
    assert fit.evaluate(coefficients, 1.45, 0.9, 0.45, 1.35) == pytest.approx(at_end + 1.08e8)
    assert fit.slope(coefficients, 1.6, 0.9, 0.45, 1.35) == pytest.approx(1.08e9)


def test_anchored_curve_passes_through_the_measured_point():
    coefficients = [8e8, 9e8, 2e8, 1e7]
    moved = fit.anchored(coefficients, 1.2, 1.0e9, 0.9, 0.45, 1.35)
    assert fit.evaluate(moved, 1.2, 0.9, 0.45, 1.35) == pytest.approx(1.0e9)
    assert moved[1:] == coefficients[1:]
    with pytest.raises(FitError):
        fit.anchored(coefficients, 1.2, NAN, 0.9, 0.45, 1.35)


def test_control_voltage_inverts_the_curve():
    coefficients = [1e9, 1e9, 0, 0]
    assert fit.control_voltage(coefficients, 0.5e9, 0.9, 0.45, 1.35) == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(FitError):
        fit.control_voltage(coefficients, 5e9, 0.9, 0.45, 1.35)


# FILTER

def test_filter_values_recover_r_c1_c2():
    r, c1, c2 = 12e3, 26.5e-12, 1.66e-12
    found = fit.filter_values(10, filter_admittance(10, r, c1, c2), 200e6, filter_admittance(200e6, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=1e-3)


def test_filter_values_keep_c1_and_c2_apart():
    # C2 twice as large must not come back as C1
    r, c1, c2 = 6e3, 10e-12, 3.32e-12
    found = fit.filter_values(10, filter_admittance(10, r, c1, c2), 200e6, filter_admittance(200e6, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=1e-3)


def test_filter_values_refuse_bad_input():
    good = filter_admittance(200e6, 12e3, 26.5e-12, 1.66e-12)
    with pytest.raises(FitError):
        fit.filter_values(200e6, good, 10, filter_admittance(10, 12e3, 26.5e-12, 1.66e-12))
    with pytest.raises(FitError):
        fit.filter_values(10, complex(1e-6, 0), 200e6, good)
    with pytest.raises(FitError):
        fit.filter_values(10, complex(NAN, 1e-9), 200e6, good)


# LOAD ON VC

def held_node_current(frequency, capacitance, conductance=0.0):
    """ngspice's current through a source with ac 1 that holds a node loaded by CAPACITANCE and
    CONDUCTANCE: it flows out of the + terminal, so it is the negative of the load's admittance."""
    return -(conductance + 2j * math.pi * frequency * capacitance)


def test_load_capacitance_gives_a_known_capacitor_back():
    assert fit.load_capacitance(2e6, held_node_current(2e6, 0.61e-12)) == pytest.approx(0.61e-12, rel=1e-12)
    # the pump's output conductance does not count
    assert fit.load_capacitance(2e6, held_node_current(2e6, 0.61e-12, 1e-6)) == pytest.approx(0.61e-12, rel=1e-12)
    # twice the frequency for the same current is half the capacitance
    assert fit.load_capacitance(4e6, held_node_current(2e6, 0.61e-12)) == pytest.approx(0.305e-12, rel=1e-12)


@pytest.mark.parametrize("frequency, current", [
    (2e6, -held_node_current(2e6, 0.61e-12)),   # the admittance, not the source's current
    (2e6, complex(NAN, -1e-6)),
    (2e6, "i(vac)"),
    (0.0, held_node_current(2e6, 0.61e-12)),
    (NAN, held_node_current(2e6, 0.61e-12)),
])
def test_load_capacitance_refuses_garbled_input(frequency, current):
    with pytest.raises(FitError):
        fit.load_capacitance(frequency, current)


SWEEP = np.logspace(4, 10, 121)


def one_pole(frequencies, pole, gain=0.3):
    return gain / (1 + 1j * np.asarray(frequencies) / pole)


def test_single_pole_gives_a_known_rc_pole_back():
    found = fit.single_pole(SWEEP, one_pole(SWEEP, 105e6), 2e6)
    assert found["corner_hz"] == pytest.approx(105e6, rel=1e-2)
    assert found["lag_pole_hz"] == pytest.approx(105e6, rel=1e-3)
    # an inverting path (pbias falls as vc rises) gives the same pole
    inverted = fit.single_pole(SWEEP, one_pole(SWEEP, 85e6, gain=-0.2), 2e6)
    assert inverted["corner_hz"] == pytest.approx(85e6, rel=1e-2)
    assert inverted["lag_pole_hz"] == pytest.approx(85e6, rel=1e-3)


def test_single_pole_tells_a_factor_of_two_apart():
    low = fit.single_pole(SWEEP, one_pole(SWEEP, 50e6), 2e6)
    high = fit.single_pole(SWEEP, one_pole(SWEEP, 100e6), 2e6)
    assert high["corner_hz"] / low["corner_hz"] == pytest.approx(2, rel=1e-2)
    assert high["lag_pole_hz"] / low["lag_pole_hz"] == pytest.approx(2, rel=1e-3)


def test_two_poles_lag_more_than_their_corner_says():
    # two poles at 200 MHz: -3 dB at 200 sqrt(sqrt(2) - 1) MHz, and at 2 MHz the lag of one pole at 100 MHz
    response = one_pole(SWEEP, 200e6) * one_pole(SWEEP, 200e6, gain=1)
    found = fit.single_pole(SWEEP, response, 2e6)
    assert found["corner_hz"] == pytest.approx(200e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-2)
    assert found["lag_pole_hz"] == pytest.approx(2e6 / math.tan(2 * math.atan(0.01)), rel=1e-3)


@pytest.mark.parametrize("frequencies, response, at_hz", [
    (SWEEP, one_pole(SWEEP, 50e9), 2e6),                      # no -3 dB point in the sweep
    (SWEEP, one_pole(SWEEP, 1e4), 2e6),                       # falls at its first point
    (SWEEP, 1 / one_pole(SWEEP, 105e6), 2e6),                 # rises: a zero, not a pole
    (SWEEP, one_pole(SWEEP, 105e6), 20e9),                    # read outside the sweep
    (SWEEP[:-1], one_pole(SWEEP, 105e6), 2e6),                # ragged
    (SWEEP[::-1], one_pole(SWEEP[::-1], 105e6), 2e6),         # falling frequencies
    (SWEEP, np.where(SWEEP > 1e8, NAN, one_pole(SWEEP, 105e6)), 2e6),
    (SWEEP, np.zeros(SWEEP.size), 2e6),
    (SWEEP, ["x"] * SWEEP.size, 2e6),
])
def test_single_pole_refuses_garbled_input(frequencies, response, at_hz):
    with pytest.raises(FitError):
        fit.single_pole(frequencies, response, at_hz)


def test_single_pole_refuses_a_peaking_response():
    # a second-order response with Q = 2 rises 6 dB before it falls
    s = 1j * SWEEP / 100e6
    with pytest.raises(FitError):
        fit.single_pole(SWEEP, 1 / (1 + s / 2 + s * s), 2e6)


def test_loop_filter_adds_the_load_to_c2():
    model = load("model")
    blocks = {"lpf": {"r": 12e3, "c1": 26.5e-12, "c2": 1.68e-12}, "vc_load": {"c": 0.61e-12, "pole_hz": 1e8}}
    assert model.loop_filter(blocks) == pytest.approx({"r": 12e3, "c1": 26.5e-12, "c2": 2.29e-12})
    with pytest.raises(KeyError):
        model.loop_filter({"lpf": blocks["lpf"]})


def test_filter_ratio_counts_the_load_on_vc():
    model = load("model")
    blocks = {"lpf": {"r": 12e3, "c1": 26.5e-12, "c2": 1.05e-12}, "vc_load": {"c": 0.6e-12, "pole_hz": 1e8}}
    assert model.filter_ratio(blocks) == pytest.approx(26.5 / 1.65, rel=1e-9)
    blocks["vc_load"]["c"] = 0.0
    assert model.filter_ratio(blocks) == pytest.approx(26.5 / 1.05, rel=1e-9)
    with pytest.raises(KeyError):
        model.filter_ratio({"lpf": blocks["lpf"]})
    with pytest.raises(ValueError):
        model.filter_ratio({"lpf": {"r": 12e3, "c1": 26.5e-12, "c2": -1.05e-12}, "vc_load": {"c": 0.6e-12}})


@pytest.mark.parametrize("corner, lag, expected", [(105e6, 88e6, 88e6), (88e6, 105e6, 88e6)])
def test_vc_pole_takes_the_greater_lag_in_either_order(corner, lag, expected):
    model = load("model")
    assert model.vc_pole({"corner_hz": corner, "lag_pole_hz": lag}) == expected


# DAC AND DIVIDER

def test_thevenin_in_either_order():
    tap, resistance = 1.0, 1500.0
    low = (0.9, (tap - 0.9) / resistance)
    high = (1.1, (tap - 1.1) / resistance)
    assert fit.thevenin(*low, *high) == pytest.approx((tap, resistance))
    assert fit.thevenin(*high, *low) == pytest.approx((tap, resistance))


def test_thevenin_refuses_equal_or_backward_points():
    with pytest.raises(FitError):
        fit.thevenin(0.9, 1e-4, 0.9, 1e-4)
    with pytest.raises(FitError):
        fit.thevenin(0.9, -1e-4, 1.1, 1e-4)
    with pytest.raises(FitError):
        fit.thevenin(0.9, NAN, 1.1, 1e-4)


def test_restart_counts_cycles_to_the_clock_edge_before_feedback():
    clock = 0.3e-9 + 1e-9 * np.arange(60)
    cycles, delay = fit.restart(5.05e-9, clock, [27.1e-9, 47.1e-9])
    assert cycles == pytest.approx(21.25)
    assert delay == pytest.approx(0.8e-9)


def test_restart_refuses_missing_edges():
    clock = 0.3e-9 + 1e-9 * np.arange(60)
    with pytest.raises(FitError):
        fit.restart(5.05e-9, clock, [2e-9])
    with pytest.raises(FitError):
        fit.restart(5.05e-9, clock[:2], [27.1e-9])


# RELOCK

def test_settle_time_is_read_from_the_last_excursion():
    ref = 1e-6 + 20e-9 * np.arange(100)
    errors = np.full(100, 10e-12)
    errors[:30] = 2e-9
    errors[45] = -150e-12  # a late excursion of the other sign
    # the first edge that stays under 100 ps is number 46, 0.92 us after the first edge
    assert phase.settle_time(ref, errors, 1e-6 - 1e-9, 100e-12, 20) == pytest.approx(0.921e-6)


def test_settle_time_needs_the_hold_and_whole_input():
    ref = 1e-6 + 20e-9 * np.arange(50)
    errors = np.full(50, 10e-12)
    errors[40] = 200e-12
    with pytest.raises(phase.NotSettled):
        phase.settle_time(ref, errors, 0.9e-6, 100e-12, 20)
    with pytest.raises(MeasurementError) as short:
        phase.settle_time(ref, errors[:-1], 0.9e-6, 100e-12, 5)
    assert not isinstance(short.value, phase.NotSettled)
    with pytest.raises(MeasurementError) as late:
        phase.settle_time(ref, errors, 1.9e-6, 100e-12, 5)
    assert not isinstance(late.value, phase.NotSettled)
    errors[3] = NAN
    with pytest.raises(MeasurementError) as garbled:
        phase.settle_time(ref, errors, 0.9e-6, 100e-12, 5)
    assert not isinstance(garbled.value, phase.NotSettled)


# AGREEMENT

def step_response(ref, step_time, offset, gain=1.0):
    after = ref >= step_time
    response = np.where(after, -1e-9 * gain * np.exp(-(ref - step_time) / 100e-9), 0.0)
    return offset + response


def test_step_error_takes_each_run_less_its_own_mean():
    ref = 20e-9 * np.arange(60)
    first = step_response(ref, 0.5e-6, -60e-12)
    second = step_response(ref + 3e-9, 0.503e-6, -400e-12)
    # equal responses about different offsets agree exactly
    assert phase.step_error_pct((ref, first, 0.5e-6), (ref + 3e-9, second, 0.503e-6), 1e-9, 10, 30) == pytest.approx(0)


def test_step_error_is_the_largest_difference_in_either_order():
    ref = 20e-9 * np.arange(60)
    first = step_response(ref, 0.5e-6, 0.0)
    second = first.copy()
    second[ref >= 0.5e-6] += 50e-12
    second[np.searchsorted(ref, 0.5e-6) + 5] += 100e-12  # 150 ps there, 15% of the step
    runs = ((ref, first, 0.5e-6), (ref, second, 0.5e-6))
    assert phase.step_error_pct(*runs, 1e-9, 10, 30) == pytest.approx(15)
    assert phase.step_error_pct(*runs[::-1], 1e-9, 10, 30) == pytest.approx(15)


def test_step_error_refuses_short_runs():
    ref = 20e-9 * np.arange(30)
    errors = step_response(ref, 0.5e-6, 0.0)
    with pytest.raises(MeasurementError):
        phase.step_error_pct((ref, errors, 0.5e-6), (ref, errors, 0.5e-6), 1e-9, 10, 30)
    with pytest.raises(MeasurementError):
        phase.step_error_pct((ref, errors[:-1], 0.5e-6), (ref, errors, 0.5e-6), 1e-9, 10, 3)
    with pytest.raises(MeasurementError):
        phase.step_error_pct((ref, errors, 0.5e-6), (ref, errors, 0.5e-6), 0.0, 10, 3)


# LOOP GAIN

def test_closed_loop_bandwidth_is_the_3db_point():
    chosen = loop()
    bandwidth = loopgain.closed_loop_bandwidth_hz(chosen)
    assert abs(closed_loop([bandwidth], chosen)[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    # the closed loop of a charge-pump loop is wider than its unity-gain frequency, by well under 3
    assert 1.2 < bandwidth / unity_gain_hz(chosen) < 3


def test_figures_pick_the_extremes_in_either_order():
    slow, fast = loop(icp=12e-6), loop(icp=30e-6)
    for loops in ({5: slow, 10: fast}, {5: fast, 10: slow}):
        rows, summary = loopgain.figures(loops)
        assert summary["bw_min_mhz"] == pytest.approx(unity_gain_hz(slow) / 1e6)
        assert summary["bw_max_mhz"] == pytest.approx(unity_gain_hz(fast) / 1e6)
        assert summary["pm_min_deg"] == pytest.approx(min(row["margin_deg"] for row in rows.values()))


def test_figures_pick_the_least_margin_with_ring_poles_in_either_order():
    near, far = loop(), loop()
    near = Loop(icp=near.icp, r=near.r, c1=near.c1, c2=near.c2, kvco=near.kvco, n=near.n, f_ref=near.f_ref,
                vc_pole_hz=20e6)
    far = Loop(icp=far.icp, r=far.r, c1=far.c1, c2=far.c2, kvco=far.kvco, n=far.n, f_ref=far.f_ref, vc_pole_hz=200e6)
    margin_near, margin_far = noise.phase_margin_deg(near), noise.phase_margin_deg(far)
    # about atan(1.8 / 20) - atan(1.8 / 200) = 4.6 degrees apart
    assert 4 < margin_far - margin_near < 5.5
    for loops in ({5: near, 10: far}, {5: far, 10: near}):
        _, summary = loopgain.figures(loops)
        assert summary["pm_min_deg"] == pytest.approx(margin_near, abs=1e-9)


def test_closed_loop_bandwidth_moves_with_the_ring_pole():
    plain = loop()
    lagged = Loop(icp=plain.icp, r=plain.r, c1=plain.c1, c2=plain.c2, kvco=plain.kvco, n=plain.n, f_ref=plain.f_ref,
                  vc_pole_hz=10e6)
    # less margin peaks the closed loop and widens its -3 dB point
    assert loopgain.closed_loop_bandwidth_hz(lagged) > loopgain.closed_loop_bandwidth_hz(plain)


def test_figures_refuse_no_loop():
    with pytest.raises(NoiseError):
        loopgain.figures({})
    with pytest.raises(NoiseError):
        loopgain.figures({5: "loop"})


def test_control_voltage_inside_a_curve_that_bends_back_below_its_span():
    # band 1 at tt of the reworked ring (model bench, schematic): the cubic turns down below 0.41 V
    volts = [0.45, 0.675, 0.9, 1.125, 1.35]
    hertz = [405.7e6, 488.8e6, 689.4e6, 905.4e6, 1111.3e6]
    coefficients = fit.curve(volts, hertz, 0.9)
    assert fit.slope(coefficients, 0.36, 0.9, 0.36, 1.44) < 0
    vc = fit.control_voltage(coefficients, 5e8, 0.9, 0.36, 1.44)
    assert 0.675 < vc < 0.9
    assert fit.evaluate(coefficients, vc, 0.9, 0.36, 1.44) == pytest.approx(5e8, rel=1e-6)


# HOPS

def hop_wave(delays, step=10e-12, stop=3.5e-6):
    """ref at 50 MHz and fb behind it by DELAYS(time), sampled as ngspice writes them."""
    time = np.arange(0.0, stop, step)
    ref = np.where((time % 20e-9) < 10e-9, 1.8, 0.0)
    late = time - delays(time)
    fb = np.where((late % 20e-9) < 10e-9, 1.8, 0.0)
    return {"time": time, "ref": ref, "fb": fb}


def test_hop_figures_give_none_for_a_hop_that_never_settles():
    model = load("model")
    # the first write settles 0.5 us after it, the second never does
    wave = hop_wave(lambda t: np.where((t > 0.5e-6) & (t < 2.0e-6), 10e-12, 2e-9))
    times, ref, errors = model.hop_figures(wave, 1.8, [(1e-9, 10), (2.0e-6, 5)], 3.5e-6)
    assert times[0] == pytest.approx(0.5e-6, abs=20e-9)
    assert times[1] is None
    assert errors[-1] == pytest.approx(2e-9, abs=20e-12)


def test_hop_figures_refuse_a_window_too_short_to_judge():
    model = load("model")
    wave = hop_wave(lambda t: np.full(t.shape, 10e-12), stop=0.6e-6)
    with pytest.raises(MeasurementError):
        model.hop_figures(wave, 1.8, [(1e-9, 10), (0.5e-6, 5)], 0.6e-6)


# RING MODEL

LAG_DECK = """* ring model lag
vvc vc 0 pwl(0 0.9 10n 0.9 10.001n 1.0)
vlow low 0 0
vhigh high 0 1.8
nring vc low low low high low high low fb fl_ring
.model fl_ring flashlock_ring (vc_pole={pole} a00=1e9 a01=1e9)
.control
pre_osdi {osdi}
tran 10p 20n 0 10p
meas tran before find nring#starve at=9n
meas tran one_tau find nring#starve at={at}
.endc
.end
"""


@pytest.mark.parametrize("pole", [100e6, 50e6])
def test_ring_model_lags_vc_by_its_pole(tmp_path, pole):
    from flashlock.ngspice import measures, run
    model = load("model")
    osdi, _ = model.compile_models(tmp_path)
    osdi = osdi.splitlines()[0].split()[1]
    at = 10e-9 + 1 / (2 * math.pi * pole)
    values = measures(run(LAG_DECK.format(pole=pole, osdi=osdi, at=f"{at:.6e}"), tmp_path, "lag"))
    assert values["before"] == pytest.approx(0.9, abs=1e-6)
    assert values["one_tau"] == pytest.approx(0.9 + 0.1 * (1 - math.exp(-1)), abs=5e-4)


def write_sweep(path, frequencies, vectors):
    """An ngspice ASCII raw file of one complex AC plot."""
    names = ["frequency", *vectors]
    lines = ["Title: * vc load case", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        values = [complex(frequency)] + [complex(vectors[name][point]) for name in vectors]
        lines.append(f" {point}\t{values[0].real:.15e},{values[0].imag:.15e}")
        lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def model_sweep():
    model = load("model")
    frequencies = model.LAG_START * 10 ** (np.arange(121) / model.LAG_PER_DECADE)
    return model, frequencies


def test_vc_load_figures_read_a_known_load_and_poles(tmp_path):
    model, f = model_sweep()
    path = tmp_path / "vc_load.raw"
    write_sweep(path, f, {"i(vac)": held_node_current(f, 0.42e-12, 2.7e-7), "v(xring.nbias)": one_pole(f, 105e6),
                          "v(xring.pbias)": one_pole(f, 80e6, gain=-0.3)})
    found = model.vc_load_figures(path)
    assert found["c"] == pytest.approx(0.42e-12, rel=1e-9)
    assert found["pole_hz"] == pytest.approx(105e6, rel=1e-2)
    assert found["p_lag_pole_hz"] == pytest.approx(80e6, rel=1e-3)


def test_vc_load_figures_refuse_a_sweep_without_its_vectors_or_its_point(tmp_path):
    from flashlock.ngspice import SimulationError
    model, f = model_sweep()
    good = {"i(vac)": held_node_current(f, 0.42e-12), "v(xring.nbias)": one_pole(f, 105e6),
            "v(xring.pbias)": one_pole(f, 80e6)}
    cases = {"no_nbias": (f, {key: value for key, value in good.items() if key != "v(xring.nbias)"}),
             "off_grid": (f * 1.01, good),
             "admittance": (f, good | {"i(vac)": -good["i(vac)"]})}
    for name, (frequencies, vectors) in cases.items():
        write_sweep(tmp_path / f"{name}.raw", frequencies, vectors)
        with pytest.raises(SimulationError):
            model.vc_load_figures(tmp_path / f"{name}.raw")
    (tmp_path / "cut.raw").write_text((tmp_path / "no_nbias.raw").read_text()[:400])
    with pytest.raises(SimulationError):
        model.vc_load_figures(tmp_path / "cut.raw")
    with pytest.raises(SimulationError):
        model.vc_load_figures(tmp_path / "missing.raw")
