from pathlib import Path

import pytest

from benches import load
from flashlock import encoder, scale
from flashlock.encoder import EncoderError, counts_from_frequencies, preset_choice, preset_code
from flashlock.taps import TAP_FRACTIONS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


logic = load("logic")
reset = load("reset")

TT_TABLE = [112, 129, 151, 175, 205, 238, 278, 326]


def formula_scale(counts, m, code):
    """round(3.5 M G_nom / G) in floating point, G from the neighbours of CODE."""
    low, high = max(code - 1, 0), min(code + 1, 7)
    gain = (counts[high] - counts[low]) / (TAP_FRACTIONS[high] - TAP_FRACTIONS[low])
    return round(3.5 * m * scale.nominal_gain() / gain)


# PUMP SCALE CONSTANTS

def test_generated_table_is_up_to_date():
    assert (ROOT / "rtl" / "pump_scale_table.sv").read_text() == scale.render()


def test_nominal_gain_from_the_tt_band():
    assert scale.nominal_gain() == pytest.approx((344 - 120) / 0.5)


def test_neighbours_at_the_ends_and_inside():
    assert [scale.neighbours(code) for code in (0, 3, 7)] == [(0, 1), (2, 4), (6, 7)]
    with pytest.raises(ValueError):
        scale.neighbours(8)


def test_numerators_known_answers():
    values = scale.numerators()
    assert values[0] == round(3.5 * 448 * (TAP_FRACTIONS[1] - TAP_FRACTIONS[0]) * 256)
    assert values[7] == round(3.5 * 448 * (TAP_FRACTIONS[7] - TAP_FRACTIONS[6]) * 256)
    assert values[3] == round(3.5 * 448 * (TAP_FRACTIONS[4] - TAP_FRACTIONS[2]) * 256)
    assert all(8000 < value < 2 ** scale.NUMERATOR_BITS for value in values)


# PRESET CHOICE

@pytest.mark.parametrize("counts, m, code, cp_scale", [
    (TT_TABLE, 5, 2, 18),
    (TT_TABLE, 10, 7, 37),
    ([122, 144, 170, 202, 238, 282, 335, 397], 7, 4, 18),
    ([127, 147, 169, 195, 225, 259, 298, 343], 10, 6, 37),
    # half the nominal count step at code 7, so a larger pump current
    ([56, 64, 75, 87, 102, 119, 139, 163], 5, 7, 37),
])
def test_preset_choice_known_answers(counts, m, code, cp_scale):
    assert preset_choice(counts, m) == (code, cp_scale)
    assert formula_scale(counts, m, code) == cp_scale


def test_preset_choice_scale_follows_the_gain_both_ways():
    steep = [100 + 60 * k for k in range(8)]
    shallow = [100 + 20 * k for k in range(8)]
    assert preset_choice(steep, 5)[1] < preset_choice(TT_TABLE, 5)[1] < preset_choice(shallow, 5)[1]


def test_preset_choice_scale_grows_with_m():
    scales = [preset_choice(TT_TABLE, m)[1] for m in (5, 10)]
    assert scales[0] < scales[1]


@pytest.mark.parametrize("counts, m", [
    ([112, 129, 151, 151, 205, 238, 278, 326], 10),
    ([326, 278, 238, 205, 175, 151, 129, 112], 6),
    ([0, 0, 0, 0, 1023, 1023, 1023, 1023], 8),
])
def test_preset_choice_falls_back_on_a_table_that_does_not_rise(counts, m):
    # the controller's fallback table is written by hand at round(LOOP_FACTOR M)
    assert preset_choice(counts, m) == (3, round(scale.LOOP_FACTOR * m + 1e-9))


def test_preset_choice_clamps_to_the_six_legs():
    assert preset_choice([10, 20, 30, 40, 50, 60, 300, 301], 10) == (7, 63)
    assert preset_choice([100, 1000, 1001, 1002, 1003, 1004, 1005, 1006], 5) == (0, 1)


def test_preset_choice_code_matches_the_encoder_on_rising_tables():
    rows = [line.split() for line in (CASES / "calibration_tables.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    rising = [(list(map(int, row[:8])), int(row[8]), int(row[9])) for row in rows
              if all(b > a for a, b in zip(map(int, row[:7]), map(int, row[1:8])))]
    assert len(rising) >= 10
    for counts, m, code in rising[::3]:
        assert preset_choice(counts, m)[0] == code == preset_code(counts, m)


def test_preset_choice_in_a_given_folder(tmp_path):
    assert preset_choice(TT_TABLE, 5, folder=tmp_path / "probe") == (2, 18)
    assert (tmp_path / "probe" / "choice_probe.vvp").is_file()


@pytest.mark.parametrize("counts", [
    TT_TABLE[:7], TT_TABLE + [400], None, [112, 129, 151, 175, 205, 238, 278, 1024],
    [112, 129, 151, 175.5, 205, 238, 278, 326], [112, 129, "151", 175, 205, 238, 278, 326],
])
def test_preset_choice_rejects_a_garbled_table(counts):
    with pytest.raises(EncoderError):
        preset_choice(counts, 7)


@pytest.mark.parametrize("m", [4, 11, 7.0, None, True])
def test_preset_choice_rejects_a_bad_m(m):
    with pytest.raises(EncoderError):
        preset_choice(TT_TABLE, m)


def test_preset_choice_fails_without_the_controller(monkeypatch, tmp_path):
    monkeypatch.setattr(encoder, "CONTROLLER", tmp_path / "missing.sv")
    with pytest.raises(EncoderError):
        preset_choice(TT_TABLE, 7)


def test_preset_choice_fails_when_nothing_is_released(monkeypatch):
    monkeypatch.setattr(encoder, "CHOICE_CYCLES", 100)
    with pytest.raises(EncoderError):
        preset_choice(TT_TABLE, 7)


# LOGIC BENCH TABLES

def test_ring_tables_give_the_measured_band_search():
    for corner, chosen in (("tt", 0), ("ss_hot", 3), ("ff_cold", 0)):
        table = logic.read_ring(CASES / f"ring_{corner}.csv")
        for band in range(4):
            counts = counts_from_frequencies([1e6 * mhz for _, mhz in table[band]])
            if counts[7] >= 320:
                assert band == chosen and counts[0] <= 160
                break


def test_case_tables_hit_their_counts():
    tables = logic.case_tables(logic.read_ring(CASES / "ring_tt.csv"))

    def counts(name, band=0):
        return counts_from_frequencies([1e6 * mhz for _, mhz in tables[name][band]])

    assert counts("limits_exact")[0] == 160 and counts("limits_exact")[7] == 320
    assert counts("limits_short")[7] == 319 and counts("limits_short", 1)[0] == 160
    assert counts("limits_short", 1)[7] >= 320
    assert counts("saturating")[7] == 1023 and counts("saturating")[6] < 1023
    assert counts("code0_high")[0] == 161 and counts("code0_high")[7] >= 320
    assert all(counts("too_slow", band)[7] < 320 for band in range(4))
    flat = counts("not_rising", 0)
    assert flat[3] == flat[4] and flat[0] <= 160 <= 320 <= flat[7]


def test_write_table_round_trip(tmp_path):
    table = logic.geometric([0.45 + 0.1 * k for k in range(8)], 500.0, 1000.0)
    logic.write_table(tmp_path / "t.table", table)
    rows = [line.split() for line in (tmp_path / "t.table").read_text().splitlines()]
    assert len(rows) == 32
    assert rows[0] == ["0", "0", "0.450000", "500.000000"]
    assert rows[7] == ["0", "7", "1.150000", "1000.000000"]
    assert rows[8] == ["1", "0", "0.450000", "625.000000"]


@pytest.mark.parametrize("text", [
    "band,fraction,vc,f_mhz\n0,0.25,0.45,350\n",
    "band,fraction,vc,f_mhz\n" + "".join(f"{b},0.25,{0.45 + 0.1 * k},{300 + k}\n" for b in range(4) for k in range(7)),
    "band,fraction,vc,f_mhz\n" + "".join(f"{b},0.25,0.45,{300 + k}\n" for b in range(4) for k in range(8)),
    "band,fraction,vc,f_mhz\n" + "".join(f"{b},0.25,{0.45 + 0.1 * k},fast\n" for b in range(4) for k in range(8)),
    "band,fraction,volts,f_mhz\n" + "".join(f"{b},0.25,{0.45 + 0.1 * k},300\n" for b in range(4) for k in range(8)),
])
def test_read_ring_rejects_a_garbled_table(tmp_path, text):
    path = tmp_path / "ring.csv"
    path.write_text("# comment\n" + text)
    with pytest.raises(logic.LogicBenchError):
        logic.read_ring(path)


# LOGIC BENCH OUTPUT

GOOD = """  cold_start_tt: release at M = 5, code 2, cp_scale 16, error -5.60%
case cold_start_tt: pass
  miss in registers at 10.0 ns: BAND reads 00
case registers: FAIL
case hop_5_to_10: pass
cases = 3
failures = 1
"""


def test_scale_arguments_carry_the_generator_constants():
    arguments = dict(argument[1:].split("=") for argument in logic.scale_arguments())
    assert float(arguments["loop_factor"]) == scale.LOOP_FACTOR
    assert float(arguments["nominal_gain"]) == scale.nominal_gain()
    assert [float(arguments[f"tap{code}"]) for code in range(8)] == list(TAP_FRACTIONS)


def test_parse_output_known_answer():
    cases, failures, results = logic.parse_output(GOOD)
    assert (cases, failures) == (3, 1)
    assert results == [("cold_start_tt", True), ("registers", False), ("hop_5_to_10", True)]


def test_parse_output_counts_failures_in_either_order():
    flipped = GOOD.replace("cold_start_tt: pass", "cold_start_tt: FAIL").replace("registers: FAIL", "registers: pass")
    assert logic.parse_output(flipped)[1] == 1
    both = GOOD.replace("cold_start_tt: pass", "cold_start_tt: FAIL").replace("failures = 1", "failures = 2")
    assert logic.parse_output(both)[:2] == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("cases = 3\n", ""),
    GOOD.replace("failures = 1\n", ""),
    GOOD + "failures = 1\n",
    GOOD.replace("cases = 3", "cases = 4"),
    GOOD.replace("failures = 1", "failures = 0"),
    GOOD.replace("failures = 1", "failures = -1"),
    GOOD.replace("cases = 3", "cases = three"),
    GOOD.replace("case registers: FAIL", "case registers: maybe"),
    GOOD.replace("hop_5_to_10", "registers"),
])
def test_parse_output_rejects_a_garbled_run(text):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_output(text)


def test_simulate_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.simulate(tmp_path, [tmp_path / "missing.sv"])


def test_simulate_fails_on_a_fatal(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(logic.LogicBenchError):
        logic.simulate(tmp_path, [source])


# RESET TEST OUTPUT

def test_reset_parse_known_answers():
    assert reset.parse_output("samples = 120\nunknown_outputs = 0\n") == (120, 0)
    assert reset.parse_output("X at 10.0 ns: rdata[3]\nsamples = 7\nunknown_outputs = 2\n") == (7, 2)


@pytest.mark.parametrize("text", [
    "",
    "samples = 120\n",
    "unknown_outputs = 0\n",
    "samples = 0\nunknown_outputs = 0\n",
    "samples = 120\nunknown_outputs = x\n",
    "samples = 120\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_reset_parse_rejects_a_garbled_run(text):
    with pytest.raises(reset.ResetTestError):
        reset.parse_output(text)
