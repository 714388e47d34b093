"""The first mixed tile (tile step `mixed`): the leaves in the placements the array will use.

The placement is the spec's [mixed_tile] rows (cell names left to right; edge cells end each row,
the one at the right end mirrored in x; odd rows mirrored in y: arrays.rows). The tile is built
from the GDS that each cell's gds step wrote (build/cells/<cell>/gds/<cell>.gds) and checked by
  (1) the kit's run_drc.py --no_density: at most limits.drc_errors violations (signoff.drc),
  (2) the kit's run_lvs.py against a netlist that instantiates each cell by position, written
      from the placement and each cell's own .cdl (never extracted from the layout;
      arrays.rows.reference_netlist, signoff.lvs).
A missing or unreadable GDS or schematic raises SignoffError (the step then reports "error").

    python -m omtile.arrays.mixed --build build     # the tile step alone (omtile.flow mixed)
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import spec
from ..signoff.kit import SignoffError
from . import rows as rws

TOP = "omtile_mixed_tile"


def placement(s: dict | None = None) -> list[list[str]]:
    """The spec's [mixed_tile] rows, checked: a list of non-empty lists of cells of the table."""
    s = s or spec.load()
    t = s.get("mixed_tile")
    if not t or not isinstance(t.get("rows"), list) or not t["rows"]:
        raise SignoffError("spec [mixed_tile] rows is missing or empty")
    cells = s.get("cells", {})
    for k, r in enumerate(t["rows"]):
        if not isinstance(r, list) or not r or not all(isinstance(c, str) for c in r):
            raise SignoffError(f"spec [mixed_tile] rows[{k}] is not a list of cell names")
        bad = [c for c in r if c not in cells]
        if bad:
            raise SignoffError(f"spec [mixed_tile] rows[{k}]: {bad} are not cells of the spec's table")
    return [list(r) for r in t["rows"]]


def cell_gds(build: Path, cell: str) -> Path:
    """The GDS the cell's gds step wrote (flow.Flow.gds)."""
    from ..flow import work_dir
    return work_dir(build, cell) / "gds" / f"{cell}.gds"


def check(build: Path, work: Path, rows: list[list[str]] | None = None) -> dict:
    from ..signoff import drc, lvs

    rows = rows or placement()
    names = sorted({c for r in rows for c in r})
    gds = {c: cell_gds(build, c) for c in names}
    missing = [c for c, p in gds.items() if not p.is_file()]
    if missing:
        raise SignoffError(f"mixed tile: no GDS from the gds step of {missing} "
                           f"({', '.join(str(gds[c]) for c in missing)})")
    cdl = {c: spec.ROOT / "cells" / c / f"{c}.cdl" for c in names}
    work.mkdir(parents=True, exist_ok=True)
    try:
        pl = rws.build(rows, gds, work / f"{TOP}.gds", TOP)
        ref = rws.reference_netlist(rows, cdl, work / f"{TOP}.cdl", TOP)
    except rws.RowsError as ex:
        raise SignoffError(f"mixed tile: {ex}") from None
    r_drc = drc.check(Path(pl["gds"]), work / "drc")
    r_lvs = lvs.check(Path(pl["gds"]), ref, work / "lvs", TOP)
    causes = [f"DRC: {p}" for p in r_drc["problems"]]
    causes += [f"LVS: {e}" for e in r_lvs["errors"] + r_lvs["cross_reference"] + r_lvs.get("problems", [])]
    if r_lvs["verdict"] != "pass" and not causes:
        causes.append("LVS: the netlists do not match (no cause in the database)")
    ok = r_drc["verdict"] == "pass" and r_lvs["verdict"] == "pass"
    return {"verdict": "pass" if ok else "fail", "causes": causes, "rows": rows,
            "placement": pl, "drc": r_drc, "lvs": r_lvs, "reference": str(ref)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", type=Path, default=Path("build"))
    a = ap.parse_args(argv)
    try:
        r = check(a.build.resolve(), a.build.resolve() / "cells" / "tile" / "mixed")
    except SignoffError as ex:
        print(f"mixed tile: cannot run: {ex}", file=sys.stderr)
        return 2
    print(json.dumps({k: r[k] for k in ("verdict", "causes", "rows")}, indent=1))
    return 0 if r["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())


def section(build: Path) -> list[str]:
    """The datasheet's lines for the mixed tile (build/results/tile/mixed.json), naming its run."""
    from .. import runinfo
    from ..flow import TILE
    L = ["## Mixed tile (tile step mixed)", ""]
    try:
        d = runinfo.read_result("mixed", build, TILE)
    except FileNotFoundError:
        return L + ["Not run in this build.", ""]
    r = d.get("run", {})
    L += [f"Run: `{r.get('command', '?')}`, {r.get('date', '?')}, commit {r.get('commit', '?')} ({r.get('where', '?')}); "
          f"verdict {d.get('verdict')}.", ""]
    rows = spec.load()["mixed_tile"]["rows"]
    L += ["Rows from the bottom (odd rows mirrored in y; the edge cell at the right end mirrored in x):", ""]
    L += [f"- row {i}: " + " | ".join(r_) for i, r_ in enumerate(rows)]
    pl = d.get("placement", {})
    drc, lvs = d.get("drc", {}), d.get("lvs", {})
    L += ["", f"Height {pl.get('height_um', '?')} um. Kit DRC (--no_density): {drc.get('violations', '?')} violations "
          f"({drc.get('verdict', '?')}); kit LVS against a netlist that instantiates the cells by position "
          f"(written from the placement and the cells' schematics): {lvs.get('verdict', '?')}.", ""]
    if d.get("causes"):
        L += ["Causes: " + "; ".join(map(str, d["causes"])), ""]
    return L
