"""Kit standard cells that a bench instantiates itself."""

import os
import re
from pathlib import Path

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def defined(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def subcircuits(names, already=""):
    """The kit's subcircuits NAMES, less those that ALREADY (netlist text) defines."""
    if not LIBRARY.is_file():
        raise FileNotFoundError(f"kit cell library {LIBRARY} is missing")
    have = defined(already)
    text = LIBRARY.read_text()
    blocks = []
    for name in names:
        if name.lower() in have:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise KeyError(f"the kit has no cell {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def without(text, names):
    """Netlist TEXT with the subcircuits NAMES taken out."""
    wanted = {name.lower() for name in names}
    out, skipping = [], False
    for line in text.splitlines():
        head = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if head and head.group(1).lower() in wanted:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and re.match(r"\s*\.ends\b", line, re.I):
            skipping = False
    return "\n".join(out) + "\n"


def with_bench_cells(netlist, folder, names):
    """A netlist file that includes NETLIST and adds the kit cells NAMES that a bench drives or
    loads with, less those that NETLIST already holds."""
    path = Path(folder) / "bench_netlist.spice"
    path.write_text(f".include {Path(netlist).resolve()}\n" + subcircuits(names, Path(netlist).read_text()))
    return path
