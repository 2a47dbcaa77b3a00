import csv
import hashlib
from pathlib import Path

import pytest

from flashlock import ring_tables
from flashlock.ring_tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# COMMITTED TABLES

@pytest.mark.parametrize("corner", ring_tables.CORNERS)
def test_committed_tables_match_their_sources(corner):
    changed = ring_tables.stale(CASES / f"ring_{corner}.csv")
    assert not changed, f"ring_{corner}.csv is stale ({', '.join(changed)} changed): run make ring-tables"


# GENERATOR

def sources(root):
    for name in ring_tables.SOURCES:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"contents of {name}\n")


def rows(offset=0.0):
    fractions = ["0.25", "0.357906", "0.410449", "0.462117", "0.518509", "0.582645", "0.658265", "0.75"]
    return [{"band": str(band), "fraction": fraction, "vc": f"{1.8 * float(fraction):.6g}",
             "f_mhz": f"{(300 + 100 * band + 80 * code + offset):.6g}", "duty_pct": "49.5", "vdd": "1.8"}
            for band in range(4) for code, fraction in enumerate(fractions)]


def run_folder(root, corner, table, kind="schematic"):
    folder = root / "build" / "sim" / f"vco_{corner}" / "spec" / "vco" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.temp 27\n.param vdd=1.8\n")
    with open(folder / "vco_frequencies.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    netlists = folder.parents[2] / "netlists"
    netlists.mkdir()
    if kind == "schematic":
        (netlists / "ring.schematic.spice").write_text(".subckt ring\n.ends\n")
    else:
        (netlists / "ring.spice").write_text(f"* ring, {kind} by Magic\n.subckt ring\n.ends\n")
    return folder


@pytest.fixture
def project(tmp_path):
    sources(tmp_path)
    (tmp_path / "cases").mkdir()
    return tmp_path


def test_generator_writes_the_runs_with_their_sources(project):
    runs = [run_folder(project, corner, rows(10.0 * index)) for index, corner in enumerate(ring_tables.CORNERS)]
    assert ring_tables.write(project / "cases", runs, root=project) == sorted(ring_tables.CORNERS)

    text = (project / "cases" / "ring_ss_hot.csv").read_text()
    assert "from the vco bench at ss_hot" in text and "schematic" in text
    assert "build/sim/vco_ss_hot/spec/vco/ss_hot" in text
    body = [line for line in text.splitlines() if not line.startswith("#")]
    assert body[0] == "band,fraction,vc,f_mhz"
    assert body[1:] == [f"{row['band']},{row['fraction']},{row['vc']},{row['f_mhz']}" for row in rows(10.0)]
    recorded = ring_tables.recorded(project / "cases" / "ring_ss_hot.csv")
    assert recorded["design/ring.sch"] == hashlib.sha256(b"contents of design/ring.sch\n").hexdigest()
    assert ring_tables.stale(project / "cases" / "ring_ss_hot.csv", root=project) == []


def test_a_changed_source_makes_the_tables_stale(project):
    runs = [run_folder(project, corner, rows()) for corner in ring_tables.CORNERS]
    ring_tables.write(project / "cases", runs, root=project)
    (project / "design" / "ring.sch").write_text("a wider starver\n")
    (project / "flashlock" / "taps.py").write_text("other taps\n")
    assert ring_tables.stale(project / "cases" / "ring_tt.csv", root=project) == ["design/ring.sch", "flashlock/taps.py"]


def test_a_missing_source_fails(project):
    runs = [run_folder(project, corner, rows()) for corner in ring_tables.CORNERS]
    ring_tables.write(project / "cases", runs, root=project)
    (project / "bench" / "vco.py").unlink()
    with pytest.raises(TableError):
        ring_tables.stale(project / "cases" / "ring_tt.csv", root=project)


def test_an_extracted_ring_is_named(project):
    runs = [run_folder(project, corner, rows(), kind="extracted") for corner in ring_tables.CORNERS]
    ring_tables.write(project / "cases", runs, root=project)
    assert "vco, extracted)" in (project / "cases" / "ring_tt.csv").read_text().splitlines()[0]


def test_an_unnamed_ring_netlist_fails(project):
    runs = [run_folder(project, corner, rows(), kind="guessed") for corner in ring_tables.CORNERS]
    with pytest.raises(TableError):
        ring_tables.write(project / "cases", runs, root=project)


@pytest.mark.parametrize("corners", [("tt", "ss_hot"), ("tt", "ss_hot", "ff_cold", "ss_cold")])
def test_generator_needs_exactly_the_three_corners(project, corners):
    runs = [run_folder(project, corner, rows()) for corner in corners]
    with pytest.raises(TableError):
        ring_tables.write(project / "cases", runs, root=project)
    assert not list((project / "cases").iterdir())


def garbled(change):
    table = rows()
    change(table)
    return table


@pytest.mark.parametrize("table", [
    rows()[:-1],
    garbled(lambda table: table[3].update(f_mhz="fast")),
    garbled(lambda table: table[3].update(f_mhz="nan")),
    garbled(lambda table: table[3].update(f_mhz="-400")),
    garbled(lambda table: table[9].update(band="0")),
    garbled(lambda table: table[9].update(fraction="0.36")),
    [{key: value for key, value in row.items() if key != "vc"} for row in rows()],
])
def test_generator_refuses_garbled_runs(project, table):
    runs = [run_folder(project, "tt", table)] + [run_folder(project, corner, rows()) for corner in ("ss_hot", "ff_cold")]
    with pytest.raises(TableError):
        ring_tables.write(project / "cases", runs, root=project)


def test_generator_refuses_a_folder_without_a_run(project):
    runs = [run_folder(project, corner, rows()) for corner in ring_tables.CORNERS]
    (runs[1] / "vco_frequencies.csv").unlink()
    with pytest.raises(TableError):
        ring_tables.write(project / "cases", runs, root=project)
    (runs[1] / "header.spice").unlink()
    with pytest.raises(TableError):
        ring_tables.write(project / "cases", runs, root=project)


# RECORDS

def written(project):
    runs = [run_folder(project, corner, rows()) for corner in ring_tables.CORNERS]
    ring_tables.write(project / "cases", runs, root=project)
    return project / "cases" / "ring_tt.csv"


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if "design/bias.sch" not in line),
    lambda text: text.replace("# sha256 ", "# sha256 0", 1),
    lambda text: text.replace("# Generated by", "# Written by"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("#")),
])
def test_records_refuse_tables_without_their_sources(project, edit):
    path = written(project)
    path.write_text(edit(path.read_text()))
    with pytest.raises(TableError):
        ring_tables.stale(path, root=project)


def test_records_refuse_a_missing_table(tmp_path):
    with pytest.raises(TableError):
        ring_tables.stale(tmp_path / "ring_tt.csv")
