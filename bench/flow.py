#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "flashlock_ctrl"
LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
# Each flow corner is timed at every library listed for it, and its slack is the worst of them.
CORNERS = {
    "slow": {"cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "hot": "sky130_fd_sc_hd__ss_100C_1v60.lib"},
    "fast": {"cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib"},
}


class FlowBenchError(RuntimeError):
    pass


# ROUTING DRC

NUMBER = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"
ROUTE_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:.*"),
    re.compile(rf"bbox = \( *{NUMBER}, *{NUMBER} *\) - \( *{NUMBER}, *{NUMBER} *\) on Layer \S+"),
)
ROUTE_SUMMARY = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.")


def route_violations(report, log):
    """Violations left by the detailed router: its DRC report (empty when clean) checked against its log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in ROUTE_LINES):
            raise FlowBenchError(f"routing DRC report line {number} not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    summaries = ROUTE_SUMMARY.findall(log)
    if not summaries:
        raise FlowBenchError("the routing log has no violation count (DRT-0199)")
    if int(summaries[-1]) != count:
        raise FlowBenchError(f"the routing log ends with {summaries[-1]} violations, its report lists {count}")
    return count


# FINAL DRC

def drc_violations(text):
    """Markers in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowBenchError(f"DRC report is not a report database: {error}") from None
    if root.tag != "report-database":
        raise FlowBenchError(f"DRC report starts with <{root.tag}>, not <report-database>")
    items = root.find("items")
    categories = root.find("categories")
    if items is None or categories is None:
        raise FlowBenchError("DRC report has no categories or no items")
    if not categories.findall("category"):
        raise FlowBenchError("DRC report lists no rule categories, so the deck did not run")
    return len(items.findall("item"))


# ANTENNA

ANTENNA_SUMMARY = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.")


def antenna_violations(text):
    """Net violations of the last check_antennas in the detailed-routing log."""
    found = {}
    for match in ANTENNA_SUMMARY.finditer(text):
        found[match.group(3)] = int(match.group(2))
    if "net" not in found or "pin" not in found:
        raise FlowBenchError("no antenna summary (ANT-0001 and ANT-0002) in the routing log")
    return found["net"]


# STATIC TIMING

STA_PATTERNS = {
    "setup_ns": re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$", re.M),
    "hold_ns": re.compile(r"^worst slack min (-?\d+(?:\.\d+)?)$", re.M),
    "cells": re.compile(r"^logic cells (\d+) area \d+(?:\.\d+)?$", re.M),
    "area_um2": re.compile(r"^logic cells \d+ area (\d+(?:\.\d+)?)$", re.M),
}


def sta_figures(text):
    """Worst setup and hold slack and the logic cells from one corner's OpenSTA log."""
    if re.search(r"^\[ERROR", text, re.M):
        raise FlowBenchError("OpenSTA reported an error")
    figures = {}
    for name, pattern in STA_PATTERNS.items():
        values = pattern.findall(text)
        if len(values) != 1:
            raise FlowBenchError(f"{len(values)} values of {name} in the OpenSTA log, expected one")
        figures[name] = int(values[0]) if name == "cells" else float(values[0])
    return figures


# RUN

def read(path):
    if not path.is_file():
        raise FlowBenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise FlowBenchError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "work"
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    run([str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log")

    violations = {
        "route": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log")),
        "drc": drc_violations(read(reports / "6_drc.lyrdb")),
        "antenna": antenna_violations(read(logs / "5_2_route.log")),
    }

    figures = {}
    for corner, libraries in CORNERS.items():
        for temperature, liberty in libraries.items():
            environment = dict(os.environ,
                               FLOW_STA_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / LIBRARY / liberty),
                               FLOW_STA_RESULTS=str(results))
            log = folder / f"sta_{corner}_{temperature}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "bench" / "flow_sta.tcl")], log, environment)
            figures[corner, temperature] = sta_figures(read(log))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for kind, count in violations.items():
        print(f"{kind}_violations = {count}")
    print(f"violations = {sum(violations.values())}")
    for corner, libraries in CORNERS.items():
        for check in ("setup_ns", "hold_ns"):
            for temperature in libraries:
                print(f"{corner}_{temperature}_{check} = {figures[corner, temperature][check]:.4f}")
            print(f"{corner}_{check} = {min(figures[corner, temperature][check] for temperature in libraries):.4f}")
    print(f"area_um2 = {figures['slow', 'cold']['area_um2']:.1f}")
    print(f"cells = {figures['slow', 'cold']['cells']}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowBenchError, OSError, KeyError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
