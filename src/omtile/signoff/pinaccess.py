"""Pin-access sign-off: OpenROAD's router must reach every signal pin of the cell.

For each signal pin, one OpenROAD run, and then one run with every signal pin tied to a port
of its own (the pins routed together, as in a block) (the set-up of the kit notes, "OpenROAD pin access of one
cell"): the kit's sg13g2_tech.lef and the cell's LEF (written from the GDS by omtile.signoff.views),
a one-instance Verilog top with that pin tied to a top-level port, a floorplan of the cell's own
SITE with the instance in the middle of a die `pin_access_margin` tiles larger on each side (a
tile: the cell's own MACRO SIZE),
`make_tracks`, `place_pins` (Metal3 horizontal, Metal2 vertical), routing layers from the spec,
then `pin_access`, `global_route` and `detailed_route`.

Block runs (check_block: a macro's LEF, the array macros of arrays.via_array): the same gate on a
CLASS BLOCK macro: the kit's sg13g2_tech.lef, the kit's standard-cell LEF (read for its SITE
only: initialize_floorplan needs one to make rows; none of its cells is placed) and the macro's
LEF; a one-instance top with the pin tied to a port; a die of the macro's SIZE plus spec
[macro_views] pin_access_margin on each side, the macro placed FIRM at (margin, margin);
`make_tracks`, `place_pins`, routing layers spec [macro_views] pin_access_layers, `pin_access`,
`global_route`, `detailed_route`. One run per signal pin and one with all of them; a run that
times out fails its pin (named), never a pass.

A pin passes only when the run finishes (a marker printed after detailed_route is found), no
line holds "[ERROR" (DRT-0073 "No access point" among them), and the last
"Number of violations = N" line has N at most limits.pin_access_violations. A run that cannot
start, times out (spec timeouts.openroad_s, a safety net) or prints no violation count fails the pin, naming it.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import shutil
import sys
from pathlib import Path

from .. import spec
from .kit import SignoffError, need_tool, run, tech_lef, tool_timeout

DONE = "OMTILE_PIN_ACCESS_DONE"
_VIOL = re.compile(r"Number of violations\s*=\s*(\d+)")


def signal_pins(cell: str) -> list[str]:
    return spec.signal_ports(spec.cell(cell))


def site_of(lef: Path) -> str:
    m = re.search(r"^\s*SITE\s+(\S+)\s*$", lef.read_text(), re.M)
    if not m:
        raise SignoffError(f"{lef.name}: no SITE definition")
    return m.group(1)


ALL = "all"   # the run name of every signal pin routed together


def macro_size(lef: Path, cell: str) -> tuple[float, float]:
    """(width, height) um of MACRO cell from its SIZE line: the tile of the die below (the PLB's is
    the template pitch; a driver is wider)."""
    text = lef.read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.M)
    if not m:
        raise SignoffError(f"{lef.name}: no MACRO {cell}")
    # the macro's own lines: up to its END (or the end of a cut-off file, which OpenROAD rejects)
    end = re.compile(rf"^\s*END\s+{re.escape(cell)}\s*$", re.M).search(text, m.end())
    body = text[m.end(): end.start() if end else len(text)]
    sz = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if not sz:
        raise SignoffError(f"{lef.name}: MACRO {cell} has no SIZE")
    return float(sz.group(1)), float(sz.group(2))


def _route_tail(lo: str, hi: str) -> str:
    """The end of every pin-access script: pins on the die edge, routing layers, pin access,
    global and detailed routing, then the marker that it finished."""
    return f"""place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal {lo}-{hi}
pin_access
global_route
detailed_route -output_drc drc.rpt
puts "{DONE}"
exit
"""


def _script(title: str, cell: str, tied: list[str], lefs: list, site: str, die: str, core: str, origin: str,
            lo: str, hi: str) -> tuple[str, str]:
    """(Verilog top, Tcl script): one instance u1 of cell with each pin of tied on a top-level
    port of its own, placed FIRM at origin in the die, then _route_tail."""
    ports = [f"p{k}" for k in range(len(tied))]
    conn = ", ".join(f".{q}({n})" for q, n in zip(tied, ports))
    verilog = (f"module top ({', '.join(ports)});\n  inout {', '.join(ports)};\n"
               f"  {cell} u1 ({conn});\nendmodule\n")
    tcl = (f"# pin access of {title}\nset_thread_count 1\n" + "".join(f"read_lef {x}\n" for x in lefs)
           + f"""read_verilog top.v
link_design top
initialize_floorplan -site {site} -die_area {{{die}}} -core_area {{{core}}}
make_tracks
place_inst -name u1 -origin {{{origin}}} -orient R0 -status FIRM
""" + _route_tail(lo, hi))
    return verilog, tcl


def script(cell: str, pin: str, cell_lef: Path, site: str) -> tuple[str, str]:
    """(Verilog top, Tcl script) of one pin's run; pin ALL ties every signal pin to a port."""
    s = spec.load()
    t, so = s["template"], s["signoff"]
    mx, my = so["pin_access_margin"]
    W, H = macro_size(cell_lef, cell)
    die = f"0 0 {W * (2 * mx + 1):.3f} {H * (2 * my + 1):.3f}"
    core = f"{W * mx:.3f} {H * my:.3f} {W * (mx + 1):.3f} {H * (my + 1):.3f}"
    lo, hi = so["pin_access_layers"]
    return _script(f"{cell}/{pin}: written by omtile.signoff.pinaccess", cell,
                   signal_pins(cell) if pin == ALL else [pin], [tech_lef(), cell_lef.resolve()], site, die, core,
                   f"{W * mx:.3f} {H * my:.3f}", lo, hi)


def judge(pin: str, text: str) -> dict:
    """The verdict of one pin's run from OpenROAD's output."""
    limit = spec.limits()["pin_access_violations"]
    errors = [ln.strip() for ln in text.splitlines() if "[ERROR" in ln]
    counts = [int(m.group(1)) for m in _VIOL.finditer(text)]
    done = DONE in text
    problems = []
    problems += [f"pin {pin}: {e}" for e in errors]
    if not done:
        problems.append(f"pin {pin}: OpenROAD did not finish the detailed route")
    if not counts:
        if done:
            problems.append(f"pin {pin}: detailed_route reported no violation count")
    elif counts[-1] > limit:
        problems.append(f"pin {pin}: {counts[-1]} routing violations > {limit}")
    return {"pin": pin, "verdict": "pass" if not problems else "fail",
            "violations": counts[-1] if counts else None, "problems": problems}


def check_pin(cell: str, pin: str, cell_lef: Path, run_dir: Path) -> dict:
    need_tool("openroad")
    d = run_dir / pin
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    v, tcl = script(cell, pin, cell_lef, site_of(cell_lef))
    (d / "top.v").write_text(v)
    (d / "run.tcl").write_text(tcl)
    code, secs = run(["openroad", "-no_init", "-exit", "run.tcl"], cwd=d, log=d / "openroad.out",
                     timeout=tool_timeout("openroad_s"))
    text = (d / "openroad.out").read_text(errors="replace")
    r = judge(pin, text)
    if code != 0 and r["verdict"] == "pass":
        r["verdict"] = "fail"
        r["problems"].append(f"pin {pin}: openroad exit code {code}")
    r["seconds"] = round(secs, 1)
    return r


def check(cell: str, cell_lef: Path, run_dir: Path, pins: list[str] | None = None) -> dict:
    if not cell_lef.exists():
        raise SignoffError(f"cell LEF missing: {cell_lef}")
    pins = pins or signal_pins(cell) + [ALL]
    with cf.ThreadPoolExecutor(max_workers=max(1, min(len(pins), os.cpu_count() or 1))) as ex:
        res = list(ex.map(lambda p: check_pin(cell, p, cell_lef, run_dir), pins))
    failed = [r["pin"] for r in res if r["verdict"] != "pass"]
    return {"verdict": "pass" if not failed else "fail", "cell": cell, "pins": res,
            "failed_pins": failed, "problems": [p for r in res for p in r["problems"]],
            "lef": str(cell_lef)}


# ------------------------------------------------------------------------------------------
# block runs: a macro (CLASS BLOCK) placed in a die

def kit_site_lef() -> Path:
    """The kit's standard-cell LEF: its SITE (CoreSite) gives initialize_floorplan its rows."""
    from .. import tech
    p = tech.stdcell_dir() / "lef" / f"{spec.load()['kit']['stdcell_lib']}.lef"
    if not p.is_file():
        raise SignoffError(f"kit standard-cell LEF missing: {p}")
    return p


def block_script(macro: str, pin: str, lef: Path, pins: list[str]) -> tuple[str, str]:
    """(Verilog top, Tcl script) of one pin's run on a block macro; pin ALL ties every pin of pins
    to a port of its own."""
    mv = spec.load()["macro_views"]
    mg = float(mv["pin_access_margin"])
    W, H = macro_size(lef, macro)
    site_lef = kit_site_lef()
    die = f"0 0 {W + 2 * mg:.3f} {H + 2 * mg:.3f}"
    core = f"{mg:.3f} {mg:.3f} {W + mg:.3f} {H + mg:.3f}"
    lo, hi = mv["pin_access_layers"]
    return _script(f"the block {macro}/{pin}: written by omtile.signoff.pinaccess (block run)", macro,
                   list(pins) if pin == ALL else [pin], [tech_lef(), site_lef, Path(lef).resolve()],
                   site_of(site_lef), die, core, f"{mg:.3f} {mg:.3f}", lo, hi)


def check_block_pin(macro: str, pin: str, lef: Path, pins: list[str], run_dir: Path) -> dict:
    """One run of a block's pin (or ALL); a run that cannot start or times out fails the pin."""
    d = run_dir / pin
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    try:
        need_tool("openroad")
        v, tcl = block_script(macro, pin, lef, pins)
        (d / "top.v").write_text(v)
        (d / "run.tcl").write_text(tcl)
        code, secs = run(["openroad", "-no_init", "-exit", "run.tcl"], cwd=d, log=d / "openroad.out",
                         timeout=tool_timeout("openroad_s"))
    except SignoffError as ex:
        return {"pin": pin, "verdict": "fail", "violations": None, "problems": [f"pin {pin}: {ex}"], "seconds": None}
    r = judge(pin, (d / "openroad.out").read_text(errors="replace"))
    if code != 0 and r["verdict"] == "pass":
        r["verdict"] = "fail"
        r["problems"].append(f"pin {pin}: openroad exit code {code}")
    r["seconds"] = round(secs, 1)
    return r


def check_block(macro: str, lef: Path, pins: list[str], run_dir: Path, which: list[str] | None = None) -> dict:
    """The gate on a block macro: each signal pin of pins alone, then ALL (or the runs in which).
    The result names each failing pin (failed_pins, problems)."""
    lef = Path(lef)
    if not lef.is_file():
        raise SignoffError(f"macro LEF missing: {lef}")
    if not pins:
        raise SignoffError(f"macro {macro}: no signal pins to reach")
    runs = which or list(pins) + [ALL]
    jobs = max(1, int(spec.load()["macro_views"]["pin_access_jobs"]))
    with cf.ThreadPoolExecutor(max_workers=min(jobs, len(runs))) as ex:
        res = list(ex.map(lambda p: check_block_pin(macro, p, lef, pins, run_dir), runs))
    failed = [r["pin"] for r in res if r["verdict"] != "pass"]
    return {"verdict": "pass" if not failed else "fail", "macro": macro, "pins": res, "failed_pins": failed,
            "problems": [p for r in res for p in r["problems"]], "lef": str(lef)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--lef", type=Path, required=True)
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--pin", action="append")
    a = ap.parse_args(argv)
    try:
        r = check(a.cell, a.lef, a.run_dir, a.pin)
    except SignoffError as ex:
        print(f"pin access: cannot run: {ex}", file=sys.stderr)
        return 2
    for p in r["pins"]:
        print(f"{p['pin']:6s} {p['verdict']:4s} violations={p['violations']}")
    for p in r["problems"]:
        print("  " + p)
    return 0 if r["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
