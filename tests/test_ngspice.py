import concurrent.futures
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from flashlock.ngspice import SimulationError, environment, measures, read_wrdata, run, run_counted

CASES = Path(__file__).resolve().parent / "cases"

RC_DECK = """* rc step
v1 a 0 pwl(0 0 1n 0 1.01n 1.8)
r1 a b 1k
c1 b 0 1p
.control
tran 5p 6n
meas tran t_half when v(b)=0.9 rise=1
meas tran v_end find v(b) at=6n
wrdata rc.txt v(a) v(b)
.endc
.end
"""


@pytest.fixture
def plain_start(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


# MEASURES

def test_measures_reads_name_value_lines():
    text = "tr                  =  1.743567e-09\n  Count = 200\nswing = -3.5\nfall=.25e-9 targ= 1e-9\n"
    assert measures(text) == {"tr": 1.743567e-09, "count": 200.0, "swing": -3.5, "fall": 0.25e-9}


def test_measures_skips_other_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 3044\n"
    assert measures(text) == {}


@pytest.mark.parametrize("line", [
    " meas tran tbad when v(b)=5 rise=1 failed!",
    "Error: measure  tbad  when(WHEN) : out of interval",
])
def test_measures_raises_on_a_failed_measure(line):
    with pytest.raises(SimulationError):
        measures("tr = 1e-9\n" + line + "\n")


# WAVEFORM FILES

def test_read_wrdata_case():
    columns = read_wrdata(CASES / "wrdata_rc.txt", ["a", "b"])
    assert columns["time"] == pytest.approx(np.arange(7) * 1e-9, abs=1e-18)
    assert columns["a"][-1] == pytest.approx(1.8)
    assert columns["b"][-1] == pytest.approx(1.8 * (1 - math.exp(-4.95)), rel=1e-3)
    assert np.all(np.diff(columns["b"][1:]) > 0)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.0 0.0 0.0\n",
    "time a time b\n0 0 0 0\n1 1 1 1\n",
    " 0.0 0.0 0.0 0.0\n 1.0 nan 1.0 0.5\n",
    " 0.0 0.0 0.0 0.0\n 1.0 1.8 1.1 0.5\n",
    " 0.0 0.0 0.0\n 1.0 1.8 1.0\n",
])
def test_read_wrdata_rejects_a_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_rejects_a_ragged_case():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_ragged.txt", ["a", "b"])


def test_read_wrdata_rejects_wrong_names():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_rc.txt", ["a"])
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_rc.txt", [])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", ["a", "b"])


# RUNS

def test_run_rc_step(tmp_path, plain_start):
    text = run(RC_DECK, tmp_path, "rc")
    values = measures(text)
    assert values["t_half"] == pytest.approx(1.005e-9 + 1e-9 * math.log(2), rel=2e-3)
    assert values["v_end"] == pytest.approx(1.8 * (1 - math.exp(-4.995)), rel=2e-3)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert (tmp_path / "rc.log").read_text() == text

    columns = read_wrdata(tmp_path / "rc.txt", ["a", "b"])
    assert np.interp(values["t_half"], columns["time"], columns["b"]) == pytest.approx(0.9, abs=2e-3)


@pytest.mark.parametrize("change", [
    ("r1 a b 1k", "m1 a b 0 0 nosuchmodel w=1u l=1u"),
    ("* rc step\n", "* rc step\n.include /nonexistent/cells.spice\n"),
    ("when v(b)=0.9", "when v(b)=5"),
    ("r1 a b 1k", "r1 a b"),
])
def test_run_raises_on_a_broken_deck(tmp_path, plain_start, change):
    deck = RC_DECK.replace(*change)
    assert deck != RC_DECK
    with pytest.raises(SimulationError):
        run(deck, tmp_path, "broken")


MODE_DECK = "* mode\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho mode=$ngbehavior threads=$num_threads\n.endc\n.end\n"


def test_run_by_hand_reads_its_start_up_file(tmp_path, plain_start):
    assert "mode=hsa threads=1" in run(MODE_DECK, tmp_path, "mode")


def test_runs_by_hand_in_one_folder_at_once_read_the_whole_start_up_file(tmp_path, plain_start):
    # pairs of runs started together, as a bench's threads start them
    for round_ in range(4):
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            texts = list(pool.map(lambda index: run(MODE_DECK, tmp_path, f"mode{round_}_{index}"), range(2)))
        assert all("mode=hsa threads=1" in text for text in texts)


def test_run_counted_gives_the_log_and_its_own_cpu(tmp_path, plain_start):
    text, cpu = run_counted(RC_DECK, tmp_path, "rc")
    assert (tmp_path / "rc.log").read_text() == text
    assert measures(text)["v_end"] == pytest.approx(1.8 * (1 - math.exp(-4.995)), rel=2e-3)
    assert 0 < cpu < 30
    # a longer run counts more CPU, so the figure is this process's and not a constant
    _, longer = run_counted(RC_DECK.replace("tran 5p 6n", "tran 0.05p 6n"), tmp_path, "rc_fine")
    assert longer > cpu


def test_run_counted_stops_a_run_past_its_time(tmp_path, plain_start):
    with pytest.raises(SimulationError, match="ran past"):
        run_counted(RC_DECK.replace("tran 5p 6n", "tran 0.01p 60u"), tmp_path, "endless", minutes=0.02)


# ENVIRONMENT

def test_environment_needs_both_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(SimulationError):
        environment()


def test_environment_names_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    header, netlist, folder, root = environment()
    assert header == tmp_path / "header.spice"
    assert netlist == tmp_path / "cells.spice"
    assert folder == tmp_path / "run" and folder.is_dir()
    assert (root / "flashlock" / "ngspice.py").is_file()
