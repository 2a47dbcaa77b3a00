import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flashlock import encoder
from flashlock.encoder import EncoderError, counts_from_frequencies, preset_code, target_count

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def calibration_cases():
    rows = np.loadtxt(CASES / "calibration_tables.txt", dtype=int, ndmin=2)
    return [(list(row[:8]), int(row[8]), int(row[9])) for row in rows]


# RTL TESTBENCH

def test_rtl_testbench_passes(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    compiled = tmp_path / "flash_encoder_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(compiled),
         str(ROOT / "rtl" / "flash_encoder.sv"), str(ROOT / "tests" / "rtl" / "flash_encoder_tb.sv")],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    assert "warning" not in (build.stdout + build.stderr).lower()

    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    lines = run.stdout.strip().splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0
    assert passed > 1000
    assert not any(line.startswith("FAIL") for line in lines)


def test_rtl_testbench_catches_a_wrong_tie_rule(tmp_path):
    source = (ROOT / "rtl" / "flash_encoder.sv").read_text()
    broken = source.replace("{target, 1'b0} > (", "{target, 1'b0} >= (")
    assert broken != source
    broken = "// Deliberate test bug: a tie goes to the upper code.\n" + broken
    (tmp_path / "flash_encoder.sv").write_text(broken)
    compiled = tmp_path / "broken.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(tmp_path / "flash_encoder.sv"),
                    str(ROOT / "tests" / "rtl" / "flash_encoder_tb.sv")], check=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", run.stdout)
    assert summary and int(summary.group(2)) > 0


# PRESET CODE

@pytest.mark.parametrize("counts, m, code", calibration_cases())
def test_preset_code_known_answers(counts, m, code):
    assert preset_code(counts, m) == code


def test_preset_code_in_a_given_folder(tmp_path):
    assert preset_code([134, 154, 178, 206, 238, 276, 318, 368], 6, folder=tmp_path / "probe") == 2
    assert (tmp_path / "probe" / "preset_probe.vvp").is_file()


def test_preset_code_takes_numpy_counts():
    assert preset_code(np.array([120, 140, 162, 186, 216, 250, 288, 334]), np.int64(9)) == 6


def test_target_count_is_thirty_two_m():
    assert [target_count(m) for m in range(5, 11)] == [160, 192, 224, 256, 288, 320]


@pytest.mark.parametrize("counts", [
    [67, 77, 89, 103, 119, 138, 159],
    [67, 77, 89, 103, 119, 138, 159, 184, 200],
    [],
    [67, 77, 89, -1, 119, 138, 159, 184],
    [134, 154, 178, 206, 238, 276, 318, 1024],
    [67, 77, 89, 103.5, 119, 138, 159, 184],
    [67, 77, 89, 103.0, 119, 138, 159, 184],
    [67, 77, 89, "103", 119, 138, 159, 184],
    [67, 77, 89, None, 119, 138, 159, 184],
    [67, 77, 89, True, 119, 138, 159, 184],
    None,
    184,
])
def test_preset_code_rejects_a_garbled_table(counts):
    with pytest.raises(EncoderError):
        preset_code(counts, 8)


@pytest.mark.parametrize("m", [4, 11, 0, -5, 7.0, "7", None, True])
def test_preset_code_rejects_a_bad_m(m):
    with pytest.raises(EncoderError):
        preset_code([67, 77, 89, 103, 119, 138, 159, 184], m)


def test_preset_code_fails_without_the_source(monkeypatch, tmp_path):
    monkeypatch.setattr(encoder, "SOURCE", tmp_path / "missing.sv")
    with pytest.raises(EncoderError):
        preset_code([67, 77, 89, 103, 119, 138, 159, 184], 8)


def test_preset_code_fails_on_a_broken_source(monkeypatch, tmp_path):
    broken = tmp_path / "flash_encoder.sv"
    broken.write_text("module flash_encoder (input logic clk;\nendmodule\n")
    monkeypatch.setattr(encoder, "SOURCE", broken)
    with pytest.raises(EncoderError):
        preset_code([67, 77, 89, 103, 119, 138, 159, 184], 8)


# COUNTS FROM FREQUENCIES

def test_counts_known_answers():
    freqs = [500e6, 1e9, 420e6, 999.99e6, 0.0, 3.19e9, 3.2e9, 10e9]
    assert counts_from_frequencies(freqs) == [160, 320, 134, 319, 0, 1020, 1023, 1023]


def test_counts_saturate_at_ten_bits():
    freqs = [3.196875e9, 3.2e9 * (1 - 1e-9), 3.2e9, 3.203125e9, 1.6e9, 1.603125e9, 3.125e6, 0.0]
    assert counts_from_frequencies(freqs) == [1023, 1023, 1023, 1023, 512, 513, 1, 0]


def test_counts_floor_just_below_a_count():
    freqs = [100e6 * (1 - 1e-9) * m for m in range(5, 11)] + [3.125e6, 3.125e6 * (1 - 1e-9)]
    assert counts_from_frequencies(freqs) == [159, 191, 223, 255, 287, 319, 1, 0]


def test_counts_feed_the_encoder():
    ratio = 2.75 ** (1 / 7)
    counts = counts_from_frequencies([420e6 * ratio ** k for k in range(8)])
    assert counts == [134, 155, 179, 207, 239, 276, 319, 369]
    assert all(isinstance(count, int) for count in counts)


@pytest.mark.parametrize("freqs", [
    [500e6] * 7,
    [500e6] * 9,
    [],
    [500e6] * 7 + [-1.0],
    [500e6] * 7 + [float("nan")],
    [500e6] * 7 + [float("inf")],
    [500e6] * 7 + ["fast"],
    [[500e6] * 8],
    None,
])
def test_counts_reject_garbled_frequencies(freqs):
    with pytest.raises(EncoderError):
        counts_from_frequencies(freqs)
