"""LVS sign-off: the kit's run_lvs.py (deep mode) against a schematic not derived from layout.

run_lvs.py exits 0 when the netlists do not match, so the verdict is read from its log and
from the .lvsdb: pass only when the log says the netlists match, the log has no
"don't match" line, the .lvsdb is complete (ends its Z( cross-reference section) with no
M(E ...) error entry, and the script exited 0 (it exits 0 on a match and on a mismatch, so any
other exit code means it did not finish its comparison: the gate fails whatever the log says). Ports are matched by name by the kit deck, so a port order in the
.SUBCKT line that differs from the layout is caught by the positional array check
(check_positional), which instantiates the cell by position in an abutted array.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

from .. import runinfo, spec
from ..arrays import abut
from .kit import SignoffError, kit_python, lvs_script, run

MATCH = "Congratulations! Netlists match."
NOMATCH = "Netlists don't match"


def _device(d) -> str:
    if d is None:
        return "none"
    return f"{d.expanded_name()} {d.device_class().name} W={d.parameter('W'):.3f} L={d.parameter('L'):.3f}"


def read_lvsdb(db: Path):
    """An LVS database read with KLayout's own reader (klayout.db.LayoutVsSchematic); a missing
    or unreadable file raises SignoffError naming it."""
    import klayout.db as kdb

    if not Path(db).is_file():
        raise SignoffError(f"LVS database missing: {db}")
    lvsdb = kdb.LayoutVsSchematic()
    try:
        lvsdb.read(str(db))
    except RuntimeError as ex:
        raise SignoffError(f"KLayout cannot read the LVS database {db}: {ex}") from ex
    return lvsdb


def cross_reference(db: Path) -> list[str]:
    """The causes in an LVS database (read_lvsdb): every net, device and pin of the
    cross-reference that is not a plain match, named on both sides (schematic first); devices
    with their class, W and L (um).
    """
    import klayout.db as kdb

    x = kdb.NetlistCrossReference
    lvsdb = read_lvsdb(db)
    xref = lvsdb.xref()
    if xref is None:
        raise SignoffError(f"LVS database without a cross-reference: {db}")
    out = []
    for cp in xref.each_circuit_pair():
        circ = (cp.second() or cp.first()).name
        for n in xref.each_net_pair(cp):
            if n.status() != x.Match:
                a, b = n.first(), n.second()
                out.append(f"{circ}: net not matched: schematic {b.expanded_name() if b else 'none'}, "
                           f"layout {a.expanded_name() if a else 'none'}")
        for d in xref.each_device_pair(cp):
            if d.status() != x.Match:
                what = ("device parameters differ" if d.status() == x.MatchWithWarning
                        else "device not matched")
                out.append(f"{circ}: {what}: schematic {_device(d.second())}, layout {_device(d.first())}")
        for q in xref.each_pin_pair(cp):
            if q.status() != x.Match:
                a, b = q.first(), q.second()
                out.append(f"{circ}: pin not matched: schematic {b.name() if b else 'none'}, "
                           f"layout {a.name() if a else 'none'}")
    return out


def read_verdict(run_dir: Path, top: str) -> dict:
    log = run_dir / f"{top}.log"
    db = run_dir / f"{top}.lvsdb"
    if not log.exists():
        raise SignoffError(f"LVS log missing: {log}")
    if not db.exists():
        raise SignoffError(f"LVS database missing: {db}")
    text = log.read_text(errors="replace")
    dbt = db.read_text(errors="replace")
    if not dbt.lstrip().startswith("#%lvsdb-klayout"):
        raise SignoffError(f"LVS database has no lvsdb header: {db}")
    # a complete database holds the layout (J), the reference (H) and the cross-reference (Z)
    for sec in ("J(", "H(", "Z("):
        if sec not in dbt:
            raise SignoffError(f"LVS database lacks its {sec} section (truncated?): {db}")
    if dbt.rstrip()[-1:] != ")" or dbt.count("(") != dbt.count(")"):
        raise SignoffError(f"LVS database is truncated (unbalanced): {db}")
    errors = [e.replace("\\'", "'") for e in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", dbt)]
    if "M(E" in dbt and not errors:
        raise SignoffError(f"LVS database holds error entries that could not be parsed: {db}")
    matched = MATCH in text
    mismatched = NOMATCH in text
    if not matched and not mismatched:
        raise SignoffError(f"LVS log holds no verdict line: {log}")
    xref = cross_reference(db)
    ok = matched and not mismatched and not errors and not xref
    return {"verdict": "pass" if ok else "fail", "log_match": matched, "errors": errors[:20],
            "n_errors": len(errors), "cross_reference": xref[:40], "n_cross_reference": len(xref)}


def check(gds: Path, netlist: Path, run_dir: Path, top: str) -> dict:
    for f in (gds, netlist):
        if not f.exists():
            raise SignoffError(f"LVS input missing: {f}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(lvs_script()), f"--layout={gds}", f"--netlist={netlist}",
           "--run_mode=deep", f"--run_dir={run_dir}", f"--topcell={top}"]
    code, secs = run(cmd, log=run_dir / "run_lvs.out")
    res = judge_exit(read_verdict(run_dir, top), code)
    res.update({"gds": str(gds), "netlist": str(netlist), "seconds": round(secs, 1)})
    return res


def judge_exit(res: dict, exit_code: int) -> dict:
    """The verdict read from the log and database, with run_lvs.py's exit code judged: the
    script exits 0 after a comparison whatever its outcome, so a non-zero exit fails."""
    res = dict(res, exit_code=exit_code, problems=list(res.get("problems", [])))
    if exit_code != 0:
        res["problems"].append(f"run_lvs.py exit code {exit_code} (0 expected after a comparison)")
        res["verdict"] = "fail"
    return res


def check_positional(tile_gds: Path, cell_cdl: Path, run_dir: Path, p: dict) -> dict:
    """LVS of an abutted array (spec signoff.abut_array) whose reference instantiates the cell
    (table p) by position, in the table's port order."""
    rows, cols = spec.load()["signoff"]["abut_array"]
    cell = p["name"]
    top = f"{cell}_array_{rows}x{cols}"
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = abut.build(tile_gds, cell, rows, cols, run_dir / f"{top}.gds", top)
    ref = abut.reference_netlist(cell_cdl, cell, p["ports"], rows, cols, run_dir / f"{top}.cdl", top)
    return check(gds, ref, run_dir / "lvs", top)


# ---------------------------------------------------------------------------------------------
# a cell with no devices (the edge cell): the kit deck purges the layout netlist
# (rfmos_model_mapping.lvs calls netlist.purge), which drops every circuit without devices, so
# the LVS of such a cell on its own compares nothing and reports "Netlists don't match" (as it
# does for the kit's own sg13g2_fill_1 against the kit CDL). Its LVS runs beside the device cell
# its table names (`context`): the lone cell beside that cell with the neighbour's tap contacts
# removed, flat, so that the neighbour's wells are tied by this cell's taps only; the positional
# array puts it at both ends of rows of that cell (mirrored rows).


def schematic_devices(cdl: Path, cell: str) -> int:
    """The device lines (M, X, R, C, D, Q) of the cell's .SUBCKT in its schematic."""
    n, inside = 0, False
    for raw in Path(cdl).read_text(errors="replace").splitlines():
        t = raw.split()
        if not t or t[0].startswith("*"):
            continue
        head = t[0].upper()
        if head == ".SUBCKT":
            inside = len(t) > 1 and t[1] == cell
        elif head == ".ENDS":
            inside = False
        elif inside and head[0] in "MXRCDQ":
            n += 1
    return n


def _context_inputs(p: dict, run_dir: Path) -> tuple[str, Path, Path]:
    """The table's context cell: its GDS written by its generator into run_dir, its schematic."""
    import importlib

    nb = p.get("context")
    if not nb:
        raise SignoffError(f"{p['name']}: the schematic has no devices and the table names no `context` cell")
    q = spec.cell(nb)
    gds = run_dir / f"{nb}.gds"
    importlib.import_module(q["generator"]).build(gds)
    return nb, gds, spec.ROOT / "cells" / nb / f"{nb}.cdl"


def check_context(cell_gds: Path, cell_cdl: Path, run_dir: Path, p: dict) -> dict:
    """LVS of a device-less cell beside its context cell (taps of the context removed), flat,
    against a reference that instantiates both by position."""
    from ..arrays import rows as rws

    run_dir.mkdir(parents=True, exist_ok=True)
    nb, nb_gds, nb_cdl = _context_inputs(p, run_dir)
    top = f"{p['name']}_beside_{nb}"
    placement = [[p["name"], nb]]
    stripped = []

    def edit(ly, c):
        if c.name == nb:
            stripped.append(rws.strip_tap_contacts(ly, c))

    pl = rws.build(placement, {p["name"]: cell_gds, nb: nb_gds}, run_dir / f"{top}.gds", top, flat=True, edit=edit,
                   supply=rws.plain_supply)
    if not stripped or not stripped[0]:
        raise SignoffError(f"context cell {nb}: no tap contacts found to remove")
    ref = rws.reference_netlist(placement, {p["name"]: cell_cdl, nb: nb_cdl}, run_dir / f"{top}.cdl", top,
                                supply=rws.plain_supply)
    res = check(Path(pl["gds"]), ref, run_dir / "lvs", top)
    res.update({"context": nb, "placement": placement, "context_tap_contacts_removed": stripped[0],
                "lvsdb": str(run_dir / "lvs" / f"{top}.lvsdb")})    # this cell at x = 0 of its flat top
    return res


def check_context_array(cell_gds: Path, cell_cdl: Path, run_dir: Path, p: dict) -> dict:
    """Positional LVS of the spec's abutment array (rows x columns) with this cell at both ends
    of every row and the context cell between (mirrored rows)."""
    from ..arrays import rows as rws

    n_rows, n_cols = spec.load()["signoff"]["abut_array"]
    run_dir.mkdir(parents=True, exist_ok=True)
    nb, nb_gds, nb_cdl = _context_inputs(p, run_dir)
    top = f"{p['name']}_array_{n_rows}x{n_cols}"
    placement = [[p["name"]] + [nb] * (n_cols - 2) + [p["name"]] for _ in range(n_rows)]
    pl = rws.build(placement, {p["name"]: cell_gds, nb: nb_gds}, run_dir / f"{top}.gds", top)
    ref = rws.reference_netlist(placement, {p["name"]: cell_cdl, nb: nb_cdl}, run_dir / f"{top}.cdl", top)
    res = check(Path(pl["gds"]), ref, run_dir / "lvs", top)
    res.update({"context": nb, "placement": placement})
    return res


def _bare_substrate_point(gds: Path, cell: str):
    """A point of the cell (database units) with nothing drawn on it but the substrate: inside
    its prBoundary, outside every drawn layer (NWell, Activ, implants, poly, contacts, metal)."""
    import klayout.db as kdb

    from .. import tech
    from ..cells.common import read_layout

    ly = read_layout(gds, f"cell {cell}", SignoffError)
    c = ly.cell(cell)
    if c is None:
        raise SignoffError(f"{gds} holds no cell {cell}")
    bl = ly.find_layer(*tech.layer("prBoundary.boundary"))
    if bl is None:
        raise SignoffError(f"{cell}: no prBoundary")
    bare = kdb.Region(c.begin_shapes_rec(bl))
    for li in ly.layer_indexes():
        if li != bl:
            bare -= kdb.Region(c.begin_shapes_rec(li))
    boxes = sorted((b.bbox() for b in bare.decompose_convex_to_region().each()),
                   key=lambda b: (-b.area(), b.left, b.bottom))
    if not boxes:
        raise SignoffError(f"{cell}: no bare substrate inside its boundary")
    return boxes[0].center()


def tie_check(lvsdb: Path, gds: Path, cell: str, ties: dict, offset_um: float = 0.0) -> dict:
    """The well ties of the cell as the kit LVS reports them (the layout netlist of an LVS
    database whose top holds the cell, flat, at x offset offset_um): ties = {"NWell": net,
    "substrate": net}. NWell: every NWell shape of the database lies on that net. substrate: the
    net of the substrate at a bare point of the cell (_bare_substrate_point) is that net.
    Problems name the well, the net found and the net wanted."""
    import klayout.db as kdb

    from .. import tech

    unknown = sorted(set(ties) - {"NWell", "substrate"})
    if unknown or not ties:
        raise SignoffError(f"{cell}: ties {sorted(ties)}: only NWell and substrate can be checked")
    db = read_lvsdb(lvsdb)
    nl = db.netlist()
    tops = [c for c in nl.each_circuit_top_down()]
    if not tops:
        raise SignoffError(f"LVS database {lvsdb} holds no layout circuit")
    top = tops[0]
    nets = list(top.each_net())
    problems, found = [], {}
    if "NWell" in ties:
        nl_layer = "/".join(str(v) for v in tech.layer("NWell"))
        li = [i for i in db.layer_indexes() if db.layer_info(i).to_s() == nl_layer]
        if len(li) != 1:
            raise SignoffError(f"LVS database {lvsdb}: no single NWell layer ({nl_layer})")
        total = db.layer_by_index(li[0]).area()
        if total == 0:
            raise SignoffError(f"LVS database {lvsdb}: no NWell shapes")
        on = {}
        for n in nets:
            a = db.shapes_of_net(n, db.layer_by_index(li[0]), True).area()
            if a:
                on[n.expanded_name()] = a
        found["NWell"] = {k: round(v / total, 6) for k, v in on.items()}
        want = ties["NWell"]
        if on.get(want, 0) != total:
            problems.append(f"NWell: {100 * on.get(want, 0) / total:.1f} % of its area on net {want}, "
                            f"the rest on {sorted(set(on) - {want}) or 'no net'}")
    if "substrate" in ties:
        pt = _bare_substrate_point(gds, cell)
        pt = kdb.Point(pt.x + int(round(offset_um / db.internal_layout().dbu)), pt.y)
        probe = kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        hits = set()
        for n in nets:
            for i in db.layer_indexes():
                if not (db.shapes_of_net(n, db.layer_by_index(i), True) & probe).is_empty():
                    hits.add(n.expanded_name())
        found["substrate"] = sorted(hits)
        want = ties["substrate"]
        if hits != {want}:
            u = db.internal_layout().dbu
            problems.append(f"substrate: at ({pt.x * u:g}, {pt.y * u:g}) um on net(s) "
                            f"{sorted(hits) or 'none'}, not {want} alone")
    return {"verdict": "fail" if problems else "pass", "problems": problems, "found": found,
            "lvsdb": str(lvsdb)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cdl", type=Path, required=True)
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--cell", required=True, help="the cell of the spec's table")
    ap.add_argument("--positional", action="store_true", help="abutted array, reference by position")
    ap.add_argument("--step", default=None)
    a = ap.parse_args(argv)
    top = spec.cell(a.cell)["name"]
    try:
        res = (check_positional(a.gds, a.cdl, a.run_dir, spec.cell(a.cell)) if a.positional
               else check(a.gds, a.cdl, a.run_dir, top))
    except SignoffError as ex:
        print(f"LVS: cannot run: {ex}", file=sys.stderr)
        return 2
    if a.step:
        runinfo.write_result(a.step, res, cell=top)
    print(f"LVS {Path(res['gds']).name}: {res['verdict']} ({res['n_errors']} errors, {res['seconds']} s)")
    for e in res["errors"] + res.get("problems", []):
        print("  " + e)
    return 0 if res["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
