"""The LEF block view of a via-programmed array macro (R4: "each macro ships as a LEF block").

    write(gds, ports, out)          OUT/<name>_array.lef, written by `make array` after DRC and LVS pass
    check(lef, gds, ports)          the self-consistency check (a list of problems, empty: none)
    python -m omtile.arrays.macro_lef lef|check --gds G --ports JSON [--lef L] [--out O]

What the LEF holds (numbers and choices in spec [macro_views]):
  * MACRO <top>, CLASS BLOCK, ORIGIN 0 0, FOREIGN <top> 0 0, SYMMETRY X Y; no SITE (a block).
  * SIZE: the top cell's own prBoundary when it draws one, else the box from the origin (the
    drawing's lower-left corner: the pin column, drawn in the top, starts at x = 0) to the far
    corner of the placed cells' prBoundary shapes (extent). Metal that hangs over the rows' upper
    and lower edge (the Metal1 rails centred on them, as in the kit's own cells) is written where
    it is drawn.
  * PIN: the top cell's own <Metal>.pin shapes that carry one of the top cell's own <Metal>.text
    labels (the leaves' pin shapes and labels are not the macro's pins); each label must be a port
    of via_array.top_ports and each port must have a pin shape. DIRECTION and USE from the port's
    role: an input or a constant tie port INPUT SIGNAL, the phase EV INPUT with USE
    spec [macro_views] phase_use, an output OUTPUT SIGNAL, VDD / VSS INOUT POWER / GROUND.
    ANTENNAGATEAREA / ANTENNADIFFAREA of each signal pin from signoff.views.antenna_areas (the
    cells' helper), traced on the array's layout.
  * OBS: per metal layer, the merged drawn metal of the whole hierarchy minus the macro's pin
    shapes, as rectangles (signoff.views._rects), not a covering: the file stays small enough
    (parity8: see docs/array.md) and the router keeps the free tracks between the lines.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import spec, tech
from ..signoff import views
from ..signoff.views import METALS, ViewError, _Gds

INPUT, OUTPUT, INOUT = "INPUT", "OUTPUT", "INOUT"


def roles(ports: dict) -> dict[str, tuple[str, str, str]]:
    """{port label: (role, DIRECTION, USE)} from via_array.top_ports, in the order the LEF
    writes them: inputs, phase, constants, outputs, supplies. A label with two roles raises."""
    phase_use = str(spec.load()["macro_views"]["phase_use"])
    out: dict[str, tuple[str, str, str]] = {}

    def put(label: str, role: str, d: str, u: str):
        if label in out and out[label] != (role, d, u):
            raise ViewError(f"port {label} has two roles: {out[label][0]} and {role}")
        out[label] = (role, d, u)

    for _name, labels in ports.get("inputs", {}).items():
        for lab in labels:
            put(lab, "input", INPUT, "SIGNAL")
    for lab in ports.get("phase", []):
        put(lab, "phase", INPUT, phase_use)
    for lab in ports.get("constants", {}):
        put(lab, "constant", INPUT, "SIGNAL")
    for lab in ports.get("outputs", []):
        put(lab, "output", OUTPUT, "SIGNAL")
    for sup, use in views.SUPPLY_USE.items():
        for lab in ports.get("supplies", {}).get(sup, []):
            put(lab, "supply", INOUT, use)
    if not out:
        raise ViewError("the array has no top-level ports")
    return out


def signal_pins(ports: dict) -> list[str]:
    """The macro's signal pins (every port but the supplies), in LEF order."""
    return [p for p, (role, _d, _u) in roles(ports).items() if role != "supply"]


def _own_texts(g: _Gds, name: str) -> list[tuple[str, object]]:
    kdb = views._kdb()
    li = g.ly.find_layer(*tech.layer(name))
    if li is None:
        return []
    return [(s.text.string, kdb.Point(s.text.x, s.text.y)) for s in g.top.shapes(li).each() if s.is_text()]


def _own_region(g: _Gds, name: str):
    kdb = views._kdb()
    li = g.ly.find_layer(*tech.layer(name))
    r = kdb.Region() if li is None else kdb.Region(g.top.shapes(li))
    r.merge()
    return r


def top_pins(g: _Gds) -> dict[str, dict[str, object]]:
    """{label: {metal: Region}} of the top cell's own <Metal>.pin shapes carrying its own
    <Metal>.text labels. A pin shape with no label or with two labels raises."""
    return views.labelled_pins(g.name, lambda n: _own_region(g, n), lambda n: _own_texts(g, n))


def extent(g: _Gds):
    """(box, what): the top cell's own prBoundary if drawn (one rectangle); else the box from the
    origin (the drawing's lower-left corner: the pin column starts at x = 0, the bottom row at
    y = 0) to the upper right corner of the placed cells' prBoundary shapes. A cell's prBoundary
    below the origin, or a cell or a shape of the top's own left of it, raises. Metal that hangs
    over the rows' upper and lower edge (the rails centred on them, and the pin column's
    supply lines joining them) is written where it is drawn, as in the kit's own cells."""
    kdb = views._kdb()
    own = _own_region(g, "prBoundary.boundary")
    if not own.is_empty():
        polys = list(own.each())
        if len(polys) != 1 or not polys[0].is_box():
            raise ViewError(f"GDS {g.name}: the top's prBoundary is not one rectangle ({len(polys)} shapes)")
        return polys[0].bbox(), "the top cell's prBoundary"
    allb = g.region("prBoundary.boundary")
    if allb.is_empty():
        raise ViewError(f"GDS {g.name}: no prBoundary in the top cell or its cells: no SIZE")
    b = allb.bbox()
    left = min([b.left] + [kdb.Region(g.top.shapes(li)).bbox().left for li in g.ly.layer_indexes()
                           if not kdb.Region(g.top.shapes(li)).is_empty()])
    if b.bottom != 0 or left < 0:
        raise ViewError(f"GDS {g.name}: the cells' prBoundary starts at y = {b.bottom * g.dbu:g} (not 0) or the "
                        f"drawing at x = {left * g.dbu:g} (left of 0): the origin is not its lower-left corner")
    return (kdb.Box(0, 0, b.right, b.top),
            "from the origin (the pin column's left edge) to the far corner of the placed cells' prBoundary")


def lef_text(gds: Path, ports: dict) -> str:
    """The LEF block view of the array GDS's top cell, as text (see the module's doc)."""
    kdb = views._kdb()
    g = _Gds(gds)
    cell = g.name
    nd = g.decimals
    rl = roles(ports)

    def f(v: int) -> str:
        s = f"{v * g.dbu:.{nd}f}"
        return "0." + "0" * nd if s == "-0." + "0" * nd else s

    b, what = extent(g)
    if b.left != 0 or b.bottom != 0:
        raise ViewError(f"{cell}: {what} starts at ({f(b.left)}, {f(b.bottom)}), not at the origin")
    pins = top_pins(g)
    extra = sorted(set(pins) - set(rl))
    if extra:
        raise ViewError(f"{cell}: pin labels {extra} are not top-level ports of the array")
    missing = [p for p in rl if p not in pins]
    if missing:
        raise ViewError(f"{cell}: top-level ports {missing} have no <Metal>.pin shape under their label")
    sig = [p for p, (role, _d, _u) in rl.items() if role != "supply"]
    ant = views.antenna_areas(gds, set(sig))

    L = [f"# {cell}: LEF block view written by omtile.arrays.macro_lef from the layout ({Path(gds).name})",
         "# and the array's top-level ports (arrays.via_array.top_ports).", f"# SIZE: {what};",
         "# pins: the top cell's <Metal>.pin shapes under its <Metal>.text labels; OBS: the remaining",
         "# drawn metal of the whole hierarchy; antenna areas (um2) traced on the layout (signoff.views).",
         "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS",
         f"  DATABASE MICRONS {int(round(1 / g.dbu))} ;", "END UNITS", "",
         f"MACRO {cell}", "  CLASS BLOCK ;", f"  ORIGIN {f(0)} {f(0)} ;", f"  FOREIGN {cell} {f(0)} {f(0)} ;",
         f"  SIZE {f(b.width())} BY {f(b.height())} ;", "  SYMMETRY X Y ;"]
    pin_union = {m: kdb.Region() for m in METALS}
    for name, (_role, d, use) in rl.items():
        L += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if name in sig:
            L += views.antenna_lines(ant.get(name))
        L += views.port_lines(cell, name, pins[name], pin_union, f)
    L += views.obs_end_lines(g, cell, pin_union, f)
    return "\n".join(L) + "\n"


def write(gds: Path, ports: dict, out: Path) -> Path:
    """Write the LEF block view of the array GDS to out."""
    return views.write_text(lef_text(gds, ports), out)


def check(lef: Path, gds: Path, ports: dict) -> list[str]:
    """Problems of a macro LEF against its GDS (empty list: none).

    'diff:' the LEF differs from a second write from the same GDS (comments dropped);
    'pin <P>:' a PIN RECT of P that is not inside the drawn metal of its layer, or that lies on
    drawn metal that carries no label P on that layer (the top cell's labels; not its net);
    'ports:' a top-level port without a PIN, a PIN that is no port, a DIRECTION / USE other
    than its role's. Raises ViewError when the LEF is missing, empty or garbled (both LEF
    readers of signoff.views.parse_lef), or the GDS unusable."""
    kdb = views._kdb()
    lef = Path(lef)
    parsed = views.parse_lef(lef)
    problems = views._first_differences(lef.read_text(), lef_text(gds, ports), f"LEF {lef.name}")
    g = _Gds(gds)
    if g.name not in parsed["macros"]:
        return problems + [f"ports: LEF has no MACRO {g.name} (has {sorted(parsed['macros'])})"]
    m = parsed["macros"][g.name]
    u = lambda v: int(round(v / g.dbu))                                               # noqa: E731
    drawn = {}
    for pname, p in m["pins"].items():
        if not p["rects"]:
            problems.append(f"pin {pname}: no RECT")
        for layer, x0, y0, x1, y1 in p["rects"]:
            rect = f"{layer} RECT {x0:g} {y0:g} {x1:g} {y1:g}"
            if layer not in drawn:
                drawn[layer] = g.region(layer)
            box = kdb.Region(kdb.Box(u(x0), u(y0), u(x1), u(y1)))
            off = box - drawn[layer]
            if not off.is_empty():
                ob = off.bbox()
                problems.append(f"pin {pname}: {rect} is not on drawn {layer} (off within {ob.left * g.dbu:g} "
                                f"{ob.bottom * g.dbu:g} {ob.right * g.dbu:g} {ob.top * g.dbu:g})")
                continue
            labels = _own_texts(g, layer + ".text")
            for poly in drawn[layer].interacting(box).each():
                on = sorted({s for s, q in labels if poly.inside(q)})
                if pname not in on:
                    problems.append(f"pin {pname}: {rect} lies on drawn {layer} at {poly.bbox().to_dtype(g.dbu)} "
                                    f"labelled {on or 'nothing'}, not {pname}")
    rl = roles(ports)
    for pname, (_role, d, use) in rl.items():
        p = m["pins"].get(pname)
        if p is None:
            problems.append(f"ports: top-level port {pname} has no PIN in the LEF")
            continue
        if p["direction"] != d or p["use"] != use:
            problems.append(f"ports: PIN {pname} DIRECTION {p['direction']} USE {p['use']}, its role gives {d} {use}")
    for pname in m["pins"]:
        if pname not in rl:
            problems.append(f"ports: PIN {pname} is not a top-level port of the array")
    return problems


def gate(lef: Path, gds: Path, ports: dict, run_dir: Path) -> dict:
    """The macro's view gate on a written LEF: check (against the GDS), then the pin-access gate on
    its signal pins (signoff.pinaccess.check_block in run_dir). Returns {"verdict", "causes",
    "failed_pins", "lef", "lef_problems", "pin_access"}; a LEF or GDS that cannot be read, or a
    gate that cannot run, is a cause (never a pass)."""
    from ..signoff import pinaccess
    from ..signoff.kit import SignoffError

    lef, gds = Path(lef), Path(gds)
    res: dict = {"lef": str(lef), "lef_problems": [], "pin_access": None}
    causes: list[str] = []
    try:
        res["lef_problems"] = check(lef, gds, ports)
        causes += [f"LEF: {p}" for p in res["lef_problems"]]
        pa = pinaccess.check_block(_Gds(gds).name, lef, signal_pins(ports), Path(run_dir))
        res["pin_access"] = {k: pa[k] for k in ("verdict", "failed_pins", "problems")}
        res["pin_access"]["pins"] = [{k: r[k] for k in ("pin", "verdict", "violations", "seconds")} for r in pa["pins"]]
        causes += [f"pin access: {p}" for p in pa["problems"]]
    except (ViewError, SignoffError) as ex:
        causes.append(f"LEF / pin access: cannot run: {' '.join(str(ex).split())[:300]}")
    # the pins named: a LEF pin that is not on its drawn metal (OpenROAD's router reaches a pin
    # wherever the LEF puts it, so this check is what catches a moved pin), then the router's
    failed = [p.split(":", 1)[0][4:] for p in res["lef_problems"] if p.startswith("pin ")]
    failed += (res["pin_access"] or {}).get("failed_pins", [])
    res.update({"verdict": "pass" if not causes else "fail", "causes": causes,
                "failed_pins": list(dict.fromkeys(failed))})
    return res


def signoff(gds: Path, ports: dict, out: Path) -> dict:
    """What `make array` runs once DRC and LVS pass: write OUT/<top>.lef (write), then gate
    (run folder OUT/pinaccess). The result of gate, with "seconds"; a LEF that cannot be
    written is a cause."""
    import time
    t0 = time.monotonic()
    gds, out = Path(gds), Path(out)
    lef = out / f"{gds.stem}.lef"
    try:
        write(gds, ports, lef)
    except ViewError as ex:
        res = {"verdict": "fail", "lef": str(lef), "lef_problems": [], "pin_access": None, "failed_pins": [],
               "causes": [f"LEF: cannot write: {' '.join(str(ex).split())[:300]}"]}
    else:
        res = gate(lef, gds, ports, out / "pinaccess")
    res["seconds"] = round(time.monotonic() - t0, 1)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.arrays.macro_lef", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["lef", "check"])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--ports", type=Path, required=True, help="the run's <name>_array.json (its 'ports') or a "
                    "JSON of via_array.top_ports")
    ap.add_argument("--lef", type=Path, help="check: the LEF to check")
    ap.add_argument("--out", type=Path, help="lef: where to write")
    a = ap.parse_args(argv)
    try:
        js = json.loads(a.ports.read_text())
        ports = js.get("ports", js)
        if a.what == "lef":
            print(write(a.gds, ports, a.out or a.gds.with_suffix(".lef")))
            return 0
        problems = check(a.lef, a.gds, ports)
    except (ViewError, OSError, ValueError) as ex:
        print(f"macro LEF: cannot run: {ex}", file=sys.stderr)
        return 2
    for p in problems:
        print(p)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
