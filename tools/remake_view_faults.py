"""Remake the two planted faults that patch committed views (`make regen-views` runs it last).

    python tools/remake_view_faults.py [CELL]      (default: the first cell of the spec's table)

lef_pin_moved.patch moves the first RECT of the cell's first input pin (the PLB's A; the first
port, VDD, of a cell with no signal pins) 0.5 um up; liberty_delay_halved.patch halves the first
cell_rise value of the typical Liberty (none for a cell with liberty = false). Each keeps
its header lines (which say that it is a deliberate test bug); only the diff below them is
rewritten (tools/remake_fault.py's diff), and each must then apply with `patch -F0`.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from omtile import spec  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
from remake_fault import check_applies, diff  # noqa: E402

FAULTS = ROOT / "tests" / "faults"


def move_first_input_pin(text: str, pin: str) -> str:
    m = re.search(rf"PIN {re.escape(pin)}\b.*?\bRECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", text, re.S)
    if m is None:
        raise SystemExit(f"no RECT of pin {pin} in the LEF")
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"{x0:.3f} {y0 + 0.5:.3f} {x1:.3f} {y1 + 0.5:.3f}"
    return text[: m.start(1)] + new + text[m.end(4):]


def halve_first_cell_rise(text: str) -> str:
    i = text.index("cell_rise (")
    j = text.index("values", i)
    k = text.index('"', j) + 1
    m = re.match(r"[-0-9.e]+", text[k:])
    v = float(m.group(0))
    return text[:k] + f"{v / 2:.6g}" + text[k + len(m.group(0)):]


def remake(cell: str, patch: str, rel: str, change) -> None:
    path = ROOT / rel
    old = path.read_text()
    new = change(old)
    assert new != old
    p = FAULTS / cell / patch
    head = p.read_text().split("--- a/")[0]
    p.write_text(head + diff(rel, old.splitlines(), new.splitlines()))
    why = check_applies(p)
    if why:
        raise SystemExit(f"{p.relative_to(ROOT)} does not apply with patch -F0: {why}")
    print(f"rewrote {p.relative_to(ROOT)}")


if __name__ == "__main__":
    cell = sys.argv[1] if len(sys.argv) > 1 else next(iter(spec.cells()))
    typ = spec.load()["corners"]["typ"]["liberty"]
    table = spec.cell(cell)
    # the first input pin; a cell with no signal pins (the edge cell): its first port (VDD)
    pin = (spec.inputs(table) or table["ports"])[0]
    remake(cell, "lef_pin_moved.patch", f"cells/{cell}/{cell}.lef", lambda t: move_first_input_pin(t, pin))
    if table.get("liberty", True) is not False:       # a cell with liberty = false has no Liberty fault
        remake(cell, "liberty_delay_halved.patch", f"cells/{cell}/{cell}_{typ}.lib", halve_first_cell_rise)
