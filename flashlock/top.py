"""Facts that benches take from the analog top, design/flashlock.spice."""

import re
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent / "design" / "flashlock.spice"


def wire_loads(nets, text=None):
    """The top's wire-load capacitors on NETS, to ground node 0, as SPICE lines."""
    text = TOP.read_text() if text is None else text
    loads = {}
    for name, net, value in re.findall(r"(?im)^\s*(cw_\S+)\s+(\S+)\s+\S+\s+(\S+)\s*$", text):
        loads[net.lower()] = (name, value)
    lines = []
    for net in nets:
        if net.lower() not in loads:
            raise KeyError(f"the analog top has no wire load on {net}")
        name, value = loads[net.lower()]
        lines.append(f"{name} {net} 0 {value}")
    return "\n".join(lines)
