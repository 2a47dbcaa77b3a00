#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "rtl" / "reset_tb.sv"]


class ResetTestError(RuntimeError):
    pass


def parse_output(text):
    """Samples taken and output bits found unknown, from the reset test's output."""
    values = {}
    for name in ("samples", "unknown_outputs"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1 or not found[0].isdigit():
            raise ResetTestError(f"expected one whole number for {name}, found {found!r}")
        values[name] = int(found[0])
    if values["samples"] == 0:
        raise ResetTestError("the reset test took no samples")
    return values["samples"], values["unknown_outputs"]


def call(command, folder, limit_s):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"{command[0]} ran past {limit_s} s") from None
    if done.returncode != 0:
        raise ResetTestError(f"{command[0]} exit {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    compiled = folder / "reset.vvp"
    call(["iverilog", "-g2012", "-o", str(compiled), *map(str, SOURCES)], folder, 300)
    output = call(["vvp", "-n", str(compiled)], folder, 600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "reset_tb.log").write_text(output)

    samples, unknown = parse_output(output)
    for line in output.splitlines():
        if line.startswith("X at "):
            print(line)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"samples = {samples}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResetTestError, OSError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        sys.exit(1)
