#!/usr/bin/env python3
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flashlock import scale  # noqa: E402
from flashlock.taps import TAP_FRACTIONS  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "rtl" / "pll_model.sv",
                                                  ROOT / "tests" / "rtl" / "logic_tb.sv"]
BANDS = 4
CODES = 8
BAND_STEP = 1.25
CORNERS = ("tt", "ss_hot", "ff_cold")


class LogicBenchError(RuntimeError):
    pass


# RING TABLES

def read_ring(path):
    """Band to eight (vc, MHz) points, from a vco bench table with a comment line on top."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    table = {}
    for row in csv.DictReader(lines):
        try:
            band, volts, mhz = int(row["band"]), float(row["vc"]), float(row["f_mhz"])
        except (KeyError, TypeError, ValueError):
            raise LogicBenchError(f"{path}: garbled row {row!r}") from None
        table.setdefault(band, []).append((volts, mhz))
    if sorted(table) != list(range(BANDS)) or any(len(points) != CODES for points in table.values()):
        raise LogicBenchError(f"{path}: expected {BANDS} bands of {CODES} points")
    for points in table.values():
        if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise LogicBenchError(f"{path}: vc does not rise within a band")
    return table


def geometric(volts, low_mhz, high_mhz, step=BAND_STEP):
    """Band 0 from LOW_MHZ to HIGH_MHZ in equal ratios at the given tap voltages, each band STEP faster."""
    span = high_mhz / low_mhz
    return {band: [(volts[code], low_mhz * span ** (code / (CODES - 1)) * step ** band) for code in range(CODES)]
            for band in range(BANDS)}


def case_tables(nominal):
    """Ring tables of the special cases, on the tap voltages of the nominal table."""
    volts = [point[0] for point in nominal[0]]
    flat = {band: list(points) for band, points in nominal.items()}
    flat[0][4] = (flat[0][4][0], flat[0][3][1])
    return {
        # 500 MHz and 1 GHz give exactly 160 and 320 counts
        "limits_exact": geometric(volts, 500.0, 1000.0),
        # band 0 stops one count short of 320; band 1 starts at exactly 160
        "limits_short": geometric(volts, 400.0, 996.875),
        # code 7 near 3.3 GHz would count 1056
        "saturating": geometric(volts, 450.0, 3300.0),
        # band 0 reaches 320 but its code 0 counts 161
        "code0_high": geometric(volts, 503.125, 1257.8),
        # no band reaches 320
        "too_slow": geometric(volts, 350.0 / BAND_STEP ** 3, 950.0 / BAND_STEP ** 3),
        # codes 3 and 4 of band 0, the band that band search picks at tt, run at one frequency
        "not_rising": flat,
    }


def scale_arguments():
    """Plusargs that give the testbench the pump scale's loop factor, nominal gain and tap fractions."""
    if len(TAP_FRACTIONS) != CODES:
        raise LogicBenchError(f"{len(TAP_FRACTIONS)} tap fractions, expected {CODES}")
    arguments = [f"+loop_factor={scale.LOOP_FACTOR!r}", f"+nominal_gain={scale.nominal_gain()!r}"]
    arguments += [f"+tap{code}={fraction!r}" for code, fraction in enumerate(TAP_FRACTIONS)]
    return arguments


def write_table(path, table):
    lines = [f"{band} {code} {volts:.6f} {mhz:.6f}"
             for band in range(BANDS) for code, (volts, mhz) in enumerate(table[band])]
    Path(path).write_text("\n".join(lines) + "\n")


# OUTPUT

def parse_output(text):
    """Cases, failures and each case's result from the testbench's output."""
    results = []
    for line in text.splitlines():
        if line.startswith("case "):
            found = re.fullmatch(r"case (\w+): (pass|FAIL)", line)
            if not found:
                raise LogicBenchError(f"unparsed case line {line!r}")
            results.append((found.group(1), found.group(2) == "pass"))
    totals = {}
    for name in ("cases", "failures"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1 or not found[0].isdigit():
            raise LogicBenchError(f"expected one whole number for {name}, found {found!r}")
        totals[name] = int(found[0])
    if totals["cases"] != len(results):
        raise LogicBenchError(f"cases = {totals['cases']} but {len(results)} case lines")
    if totals["failures"] != sum(not passed for _, passed in results):
        raise LogicBenchError(f"failures = {totals['failures']} disagrees with the case lines")
    if len({name for name, _ in results}) != len(results):
        raise LogicBenchError("a case name repeats")
    return totals["cases"], totals["failures"], results


# SIMULATION

def call(command, folder, limit_s):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{command[0]} ran past {limit_s} s") from None
    if done.returncode != 0:
        raise LogicBenchError(f"{command[0]} exit {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def simulate(folder, sources, top_args=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not installed")
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise LogicBenchError(f"missing sources: {missing}")
    compiled = folder / "bench.vvp"
    call(["iverilog", "-g2012", "-o", str(compiled), *map(str, sources)], folder, 300)
    return call(["vvp", "-n", str(compiled), *top_args], folder, 1800)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    tables = folder / "tables"
    tables.mkdir(parents=True, exist_ok=True)

    rings = {corner: read_ring(CASES / f"ring_{corner}.csv") for corner in CORNERS}
    for corner, table in rings.items():
        write_table(tables / f"ring_{corner}.table", table)
    for name, table in case_tables(rings["tt"]).items():
        write_table(tables / f"{name}.table", table)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = simulate(folder, SOURCES, [f"+tables={tables}", *scale_arguments()])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "logic_tb.log").write_text(output)

    cases, failures, results = parse_output(output)
    for line in output.splitlines():
        if line.startswith("  "):
            print(line.strip())
    for name, passed in results:
        print(f"{name}: {'pass' if passed else 'miss'}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicBenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
