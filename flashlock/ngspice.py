"""Run ngspice decks for the benches, in one folder a run and one thread a run."""

import os
import re
import subprocess
import threading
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


START_UP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def write_start_up(folder, name):
    """The start-up file that ngspice reads from its working folder. Runs that share a folder start
    at once from threads of one bench, so the file is replaced whole and never seen half written."""
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == START_UP:
        return
    part = folder / f".spiceinit.{name}"
    part.write_text(START_UP)
    os.replace(part, path)


def run(deck, folder, name, minutes=30):
    """Write DECK as NAME.sp in FOLDER, run ngspice in batch mode and return its log text."""
    return run_counted(deck, folder, name, minutes)[0]


def run_counted(deck, folder, name, minutes=30):
    """As run, and the CPU seconds of that ngspice process alone, which stay right when several
    runs go at once from threads of one bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # sign-off points ngspice at its own start-up file; a run by hand gets the same settings here
    if not os.environ.get("SPICE_USERINIT_DIR"):
        write_start_up(folder, name)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        # the status is taken here, so Popen must not wait for the process again
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"{path} ran past {minutes} minutes")
    text = log.read_text()
    errors = [line for line in ERRORS.findall(text) if "warning" not in line.lower()]
    if process.returncode != 0 or errors:
        raise SimulationError(f"{path}: ngspice exit {process.returncode}: {'; '.join(errors[:3]) or 'see ' + str(log)}")
    return text, usage.ru_utime + usage.ru_stime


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
