"""Run ngspice decks for the benches, in one folder a run and one thread a run."""

import os
import re
import subprocess
import warnings
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"(?im)^(error\b.*|.*\bfatal\b.*|.*could not find a valid modelname.*|.*timestep too small.*|.*singular matrix.*)$")


class SimulationError(RuntimeError):
    pass


def environment():
    """Header and netlist that the sign-off run names, or the local build for a run by hand."""
    root = Path(__file__).resolve().parent.parent
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "run"))
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    folder.mkdir(parents=True, exist_ok=True)
    return Path(header), Path(netlist), folder, root


def run(deck, folder, name, minutes=30):
    """Write DECK as NAME.sp in FOLDER, run ngspice in batch mode and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # sign-off points ngspice at its own start-up file; a run by hand gets the same settings here
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line for line in ERRORS.findall(text) if "warning" not in line.lower()]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{path}: ngspice exit {done.returncode}: {'; '.join(errors[:3]) or 'see ' + str(log)}")
    return text


def measures(text):
    """The 'name = value' lines that a run printed, as floats. A failed measure is an error."""
    failed = [line.strip() for line in text.splitlines() if line.rstrip().endswith("failed!") or line.lower().startswith("error: measure")]
    if failed:
        raise SimulationError(f"measure failed: {failed[0]}")
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", text):
        values[name.lower()] = float(number)
    return values


def check_time_order(time):
    """Raise when TIME goes backwards. ngspice can write several points at one printed time where
    its step collapses at an edge, so repeated times are read as valid."""
    if np.any(np.diff(time) < 0):
        raise SimulationError("time goes backwards")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: one time column, then NAMES, each written with its own time column."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    if not names:
        raise SimulationError(f"{path}: no signal names given")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: not a waveform table ({error})") from None
    if data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape[0]} rows, at least 2 needed")
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} signals")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: NaN or infinite values")
    if np.any(data[:, 0::2] != data[:, [0]]):
        raise SimulationError(f"{path}: the signals do not share one time axis")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
