import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

REFERENCE_HZ = 50e6
WINDOW_CYCLES = 160  # reference cycles a count
FEEDBACK_DIVIDE = 10  # divider at M = 5 during calibration
COUNT_MAX = 1023  # 10-bit saturating counter
CODES = 8
M_RANGE = range(5, 11)

SOURCE = Path(__file__).resolve().parent.parent / "rtl" / "flash_encoder.sv"

PROBE = """`timescale 1ns / 1ps
module preset_probe;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0][9:0] counts = {COUNTS};
  logic [9:0] target = 10'd{TARGET};
  logic [2:0] code;

  flash_encoder dut (.clk, .rst_n, .counts, .target, .code);

  initial begin
    #5 rst_n = 1'b1;
    #5 clk = 1'b1;
    #5 $display("code = %0d", code);
    $finish(0);
  end
endmodule
"""


class EncoderError(ValueError):
    pass


def target_count(m):
    """Count that M x 100 MHz gives in the calibration window (32 M)."""
    _check_m(m)
    return 2 * m * WINDOW_CYCLES // FEEDBACK_DIVIDE


def counts_from_frequencies(freqs_hz):
    """Table counts for eight ring frequencies, as the calibration counter reads them."""
    freqs = np.asarray(freqs_hz, dtype=float) if _is_numeric(freqs_hz) else None
    if freqs is None or freqs.shape != (CODES,):
        raise EncoderError(f"expected {CODES} frequencies, got {freqs_hz!r}")
    if not np.all(np.isfinite(freqs)) or np.any(freqs < 0):
        raise EncoderError(f"frequencies must be finite and not negative: {freqs_hz!r}")
    counts = []
    for freq in freqs:
        edges = math.floor(freq * WINDOW_CYCLES / (FEEDBACK_DIVIDE * REFERENCE_HZ))
        counts.append(min(edges, COUNT_MAX))
    return counts


def preset_code(counts, m, folder=None):
    """Preset code that rtl/flash_encoder.sv picks for table COUNTS and divide ratio M."""
    table = _check_counts(counts)
    target = target_count(m)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise EncoderError(f"{tool} is not installed")
    if not SOURCE.is_file():
        raise EncoderError(f"no encoder source at {SOURCE}")

    packed = ", ".join(f"10'd{count}" for count in reversed(table))
    probe = PROBE.replace("{COUNTS}", "{" + packed + "}").replace("{TARGET}", str(target))

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="flash_encoder_") as scratch:
            output = _simulate(probe, Path(scratch))
    else:
        output = _simulate(probe, Path(folder))

    found = re.findall(r"(?m)^code = (\S+)$", output)
    if len(found) != 1 or not found[0].isdigit():
        raise EncoderError(f"no valid code in the simulation output: {output.strip()!r}")
    return int(found[0])


# INPUT CHECKS

def _is_numeric(values):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        return False
    return array.dtype.kind in "iuf"


def _check_m(m):
    if isinstance(m, bool) or not isinstance(m, (int, np.integer)) or int(m) not in M_RANGE:
        raise EncoderError(f"M must be an integer from 5 to 10, got {m!r}")


def _check_counts(counts):
    try:
        table = list(counts)
    except TypeError:
        raise EncoderError(f"counts must be a sequence, got {counts!r}") from None
    if len(table) != CODES:
        raise EncoderError(f"expected {CODES} counts, got {len(table)}")
    for count in table:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
            raise EncoderError(f"count {count!r} is not an integer")
        if not 0 <= count <= COUNT_MAX:
            raise EncoderError(f"count {count} is outside 0 to {COUNT_MAX}")
    return [int(count) for count in table]


def _simulate(probe, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "preset_probe.sv").write_text(probe)
    compiled = folder / "preset_probe.vvp"
    _call(["iverilog", "-g2012", "-o", str(compiled), str(SOURCE), str(folder / "preset_probe.sv")], folder)
    return _call(["vvp", "-n", str(compiled)], folder)


def _call(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise EncoderError(f"{command[0]} ran past 120 s") from None
    if done.returncode != 0:
        raise EncoderError(f"{command[0]} exit {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return done.stdout
