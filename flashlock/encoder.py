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
CONTROLLER = SOURCE.parent / "flashlock_ctrl.sv"
CHOICE_CYCLES = 4000  # reference cycles allowed from reset to the first release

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


# The controller runs its own start-up with band override set, so band search is skipped, and
# each calibration count is forced onto the feedback-domain counter's output.
CHOICE_PROBE = """`timescale 1ns / 1ps
module choice_probe;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic we = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic locked, bias_en, cp_en, preset, div_rst, sel_ref;
  logic [5:0] cp_scale;
  logic [2:0] code;
  logic [1:0] band;
  logic [3:0] div_m;
  logic [7:0][9:0] counts = {COUNTS};

  flashlock_ctrl dut (.clk, .rst_n, .we, .addr, .wdata, .rdata, .locked, .fb(1'b0), .inwin(1'b0),
                      .bias_en, .cp_en, .cp_scale, .preset, .code, .band, .div_m, .div_rst, .sel_ref);

  always #10 clk = ~clk;
  always @(dut.code) force dut.cal_count = counts[dut.code];

  initial begin
    force dut.cal_count = counts[0];
    #35 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    we = 1'b1;
    wdata = {2'b00, 1'b1, 1'b0, 4'd{M}};
    @(negedge clk);
    we = 1'b0;
    for (int n = 0; n < {CYCLES} && !cp_en; n++) @(posedge clk);
    #1;
    if (cp_en) $display("choice = %0d %0d", code, cp_scale);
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


def preset_choice(counts, m, folder=None):
    """Preset code and cp_scale that rtl/flashlock_ctrl.sv picks for table COUNTS and divide ratio M."""
    table = _check_counts(counts)
    _check_m(m)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise EncoderError(f"{tool} is not installed")
    sources = sorted(SOURCE.parent.glob("*.sv"))
    if not SOURCE.is_file() or not CONTROLLER.is_file():
        raise EncoderError(f"no controller sources in {SOURCE.parent}")

    packed = ", ".join(f"10'd{count}" for count in reversed(table))
    probe = (CHOICE_PROBE.replace("{COUNTS}", "{" + packed + "}").replace("{M}", str(int(m)))
             .replace("{CYCLES}", str(CHOICE_CYCLES)))

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="preset_choice_") as scratch:
            output = _simulate(probe, Path(scratch), sources, "choice_probe")
    else:
        output = _simulate(probe, Path(folder), sources, "choice_probe")

    found = re.findall(r"(?m)^choice = (\S+) (\S+)$", output)
    if len(found) != 1 or not all(value.isdigit() for value in found[0]):
        raise EncoderError(f"no valid choice in the simulation output: {output.strip()!r}")
    return int(found[0][0]), int(found[0][1])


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


def _simulate(probe, folder, sources=None, name="preset_probe"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sv").write_text(probe)
    compiled = folder / f"{name}.vvp"
    files = [str(path) for path in (sources or [SOURCE])]
    _call(["iverilog", "-g2012", "-o", str(compiled), *files, str(folder / f"{name}.sv")], folder)
    return _call(["vvp", "-n", str(compiled)], folder)


def _call(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise EncoderError(f"{command[0]} ran past 120 s") from None
    if done.returncode != 0:
        raise EncoderError(f"{command[0]} exit {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return done.stdout
