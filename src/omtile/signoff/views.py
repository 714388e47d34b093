"""Abstract and timing views of a leaf cell: LEF, Liberty and the Verilog specify block.

LEF      write_lef(gds, cdl, out) / parse_lef(path) / check_lef(committed, gds, cdl)
         One MACRO (CLASS CORE, SITE omtile_site) and the SITE itself, pins from the GDS pin
         shapes (<Metal>.pin carrying a <Metal>.text label), obstructions from the remaining
         drawn metal, size from prBoundary (must equal the spec template pitch), antenna areas
         (ANTENNAGATEAREA, ANTENNADIFFAREA) traced on the layout (antenna_areas). Read back with
         KLayout's LEF reader (geometry) and OpenROAD's (attributes, antenna).
Liberty  write_liberty(char, out) / parse_liberty(path) / check_liberty(committed, regenerated)
         One corner per file, from the characterisation JSON (ps, fF, fJ) into Liberty units
         (ns, pF, pJ, nW); functions and arcs from the cell's spec table, thresholds from spec
         [bench], max_transition and tolerances from spec [limits], the characterisation
         conventions of the cell's kind (spec [characterisation.<kind>]) in the header. Read back with liberty-parser.
         Reading any Liberty (ours, or the kit's with parse_liberty(path, cells=[...])):
         time_unit_ps(lib), cap_unit_ff(lib), table_at(table, slew, load) and interpolate.
specify  specify_text(lib_typ, lib_slow) / write_specify(model, ...) / check_specify(model, ...)
         The block between the specify markers of the Verilog model: min:typ:max delays in ps,
         interpolated bilinearly in the Liberty tables at spec [bench] input_slew_ps, load_ff.

CLI: python -m omtile.signoff.views lef|liberty|specify|check ...   (exit 1: problems found,
exit 2: a view could not be read or written).
"""
from __future__ import annotations

import argparse
import difflib
import json
import math
import re
import sys
import tempfile
import textwrap
from pathlib import Path

from .. import spec, tech


class ViewError(RuntimeError):
    """A view (or one of its inputs) is missing, empty or cannot be parsed or written."""


# ================================================================================== shared

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
CDL_DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
# metal layers searched for pin shapes and obstructions, bottom up (kit layer names, which are
# also the kit tech LEF's routing layer names)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SITE_NAME = "omtile_site"


def _read_text(path: Path, what: str) -> str:
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{what} {path.name}: file not found")
    text = path.read_text()
    if not text.strip():
        raise ViewError(f"{what} {path.name}: file is empty")
    return text


def read_cdl_ports(cdl: Path, cell: str | None = None) -> tuple[str, list[tuple[str, str]]]:
    """(subckt name, [(port, 'I'|'O'|'B'), ...]) in .SUBCKT order, directions from *.PININFO.

    With cell given, that subcircuit; otherwise the file must hold exactly one.
    """
    text = _read_text(cdl, "CDL")
    # join '+' continuation lines
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    subckts: dict[str, tuple[list[str], dict[str, str]]] = {}
    current = None
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            toks = s.split()
            if len(toks) < 2:
                raise ViewError(f"CDL {Path(cdl).name}: .SUBCKT without a name")
            ports = [t for t in toks[2:] if "=" not in t]
            current = toks[1]
            subckts[current] = (ports, {})
        elif low.startswith(".ends"):
            current = None
        elif current and low.startswith("*.pininfo"):
            for tok in s.split()[1:]:
                if ":" not in tok:
                    raise ViewError(f"CDL {Path(cdl).name}: bad *.PININFO entry {tok!r}")
                name, d = tok.rsplit(":", 1)
                subckts[current][1][name] = d.upper()
    if cell is None:
        if len(subckts) != 1:
            raise ViewError(f"CDL {Path(cdl).name}: expected one .SUBCKT, found {len(subckts)}")
        cell = next(iter(subckts))
    if cell not in subckts:
        raise ViewError(f"CDL {Path(cdl).name}: no .SUBCKT {cell}")
    ports, info = subckts[cell]
    if not ports:
        raise ViewError(f"CDL {Path(cdl).name}: .SUBCKT {cell} has no ports")
    out = []
    for p in ports:
        d = info.get(p)
        if d not in CDL_DIRECTION:
            raise ViewError(f"CDL {Path(cdl).name}: port {p} has no I/O/B direction in *.PININFO")
        out.append((p, d))
    return cell, out


# ================================================================================== LEF

def _kdb():
    import klayout.db as kdb
    return kdb


def _decimals(dbu: float) -> int:
    d = round(-math.log10(dbu))
    if abs(10 ** -d - dbu) > 1e-12:
        raise ViewError(f"database unit {dbu} is not a power of ten")
    return max(d, 0)


class _Gds:
    """The facts the LEF is made of, read from the GDS (flattened top cell, dbu integers)."""

    def __init__(self, gds: Path):
        from ..cells.common import read_layout

        gds = Path(gds)
        ly = read_layout(gds, "LEF source", ViewError)
        tops = ly.top_cells()
        if len(tops) != 1:
            raise ViewError(f"GDS {gds.name}: expected one top cell, found {len(tops)}")
        self.ly, self.top = ly, tops[0]
        self.name = self.top.name
        self.dbu = ly.dbu
        self.decimals = _decimals(ly.dbu)

    def region(self, name: str):
        kdb = _kdb()
        l, d = tech.layer(name)
        li = self.ly.find_layer(l, d)
        if li is None:
            return kdb.Region()
        r = kdb.Region(self.top.begin_shapes_rec(li))
        r.merge()
        return r

    def texts(self, name: str) -> list[tuple[str, object]]:
        kdb = _kdb()
        l, d = tech.layer(name)
        li = self.ly.find_layer(l, d)
        if li is None:
            return []
        out = []
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                out.append((t.string, kdb.Point(t.x, t.y)))
            it.next()
        return out

    def boundary(self):
        r = self.region("prBoundary.boundary")
        polys = list(r.each())
        if len(polys) != 1 or not polys[0].is_box():
            raise ViewError(f"GDS {self.name}: prBoundary is not one rectangle ({len(polys)} shapes)")
        return polys[0].bbox()

    def pins(self) -> dict[str, dict[str, object]]:
        """{port: {metal: Region of the pin shapes carrying that label}}.

        A pin shape carries a label when the label's point lies inside or on the shape. A pin
        shape with no label, or with two different labels, is an error.
        """
        return labelled_pins(self.name, self.region, self.texts)


def labelled_pins(name: str, region_of, texts_of) -> dict[str, dict[str, object]]:
    """{port: {metal: Region}}: each <Metal>.pin shape (region_of(layer)) under the
    <Metal>.text label whose point lies inside or on it (texts_of(layer): [(string, Point)]).
    A pin shape with no label, or with two different labels, raises ViewError."""
    kdb = _kdb()
    out: dict[str, dict[str, object]] = {}
    for m in METALS:
        labels = texts_of(m + ".text")
        for poly in region_of(m + ".pin").each():
            names = sorted({s for s, p in labels if poly.inside(p)})
            if not names:
                raise ViewError(f"GDS {name}: {m}.pin shape at {poly.bbox()} carries no label")
            if len(names) > 1:
                raise ViewError(f"GDS {name}: {m}.pin shape at {poly.bbox()} carries labels {names}")
            out.setdefault(names[0], {}).setdefault(m, kdb.Region()).insert(poly)
    for layers in out.values():
        for r in layers.values():
            r.merge()
    return out


def _rects(region, what: str) -> list[tuple[int, int, int, int]]:
    """A merged Manhattan region as rectangles: horizontal slabs, then slabs of equal x span
    stacked on each other joined, sorted."""
    kdb = _kdb()
    r = region.dup()
    r.merge()
    slabs = []
    for p in r.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        if not p.is_box():
            raise ViewError(f"{what}: shape {p} is not Manhattan; LEF RECTs cannot express it")
        b = p.bbox()
        slabs.append((b.left, b.bottom, b.right, b.top))
    # join vertically abutting slabs of the same x span
    slabs.sort(key=lambda b: (b[0], b[2], b[1]))
    out: list[list[int]] = []
    for b in slabs:
        if out and out[-1][0] == b[0] and out[-1][2] == b[2] and out[-1][3] == b[1]:
            out[-1][3] = b[3]
        else:
            out.append(list(b))
    return sorted(tuple(b) for b in out)


def macro_class(cell: str) -> str:
    """The LEF MACRO CLASS of a cell: its table's lef_class (e.g. "ENDCAP PRE" for the edge cell),
    else CORE (a cell of the row on SITE omtile_site)."""
    try:
        return str(spec.cell(cell).get("lef_class", "CORE"))
    except KeyError:
        return "CORE"


def size_problem(cell: str, w: int, h: int, dbu: float) -> str | None:
    """Why a MACRO of w x h (dbu) does not fit its class: every cell of a row (CORE on SITE
    omtile_site, or another class such as the edge cell's) is pitch_y tall and a multiple of
    track_grid wide (the site's width: the PLB is pitch_x, the drivers wider)."""
    t = spec.load()["template"]
    u = lambda v: int(round(v / dbu))                                          # noqa: E731
    if h != u(t["pitch_y"]) or w <= 0 or w % u(t["track_grid"]):
        return (f"{w * dbu:g} x {h * dbu:g}, a {macro_class(cell)} cell is pitch_y {t['pitch_y']:g} tall and a "
                f"multiple of track_grid {t['track_grid']:g} wide")
    return None


def lef_text(gds: Path, cdl: Path) -> str:
    """The LEF view of the GDS's top cell, as text (see write_lef)."""
    kdb = _kdb()
    g = _Gds(gds)
    cell, ports = read_cdl_ports(cdl, g.name)
    t = spec.load()["template"]
    nd = g.decimals

    def f(v_dbu: int) -> str:
        s = f"{v_dbu * g.dbu:.{nd}f}"
        return "0." + "0" * nd if s == "-0." + "0" * nd else s

    def fu(v_um: float) -> str:
        return f(int(round(v_um / g.dbu)))

    b = g.boundary()
    if b.left != 0 or b.bottom != 0:
        raise ViewError(f"{cell}: prBoundary starts at ({f(b.left)}, {f(b.bottom)}), not at the origin")
    sx, py = int(round(t["track_grid"] / g.dbu)), int(round(t["pitch_y"] / g.dbu))
    why = size_problem(cell, b.width(), b.height(), g.dbu)
    if why:
        raise ViewError(f"{cell}: prBoundary is {why}")
    core = macro_class(cell) == "CORE"
    pins = g.pins()
    names = [p for p, _ in ports]
    extra = sorted(set(pins) - set(names))
    if extra:
        raise ViewError(f"{cell}: pin labels {extra} are not ports of the CDL")
    missing = [p for p in names if p not in pins]
    if missing:
        raise ViewError(f"{cell}: CDL ports {missing} have no pin shape in the GDS")

    L = []
    L.append(f"# {cell}: LEF view written by omtile.signoff.views from the layout and the schematic")
    L.append(f"# ({Path(gds).name}, {Path(cdl).name}); pins are the <Metal>.pin shapes carrying the port label,")
    L.append("# OBS is the remaining drawn metal. ANTENNAGATEAREA / ANTENNADIFFAREA (um2): GatPoly & Activ and")
    L.append("# Activ - GatPoly on the pin's net, traced through Cont and the metal stack in the layout.")
    L.append("VERSION 5.8 ;")
    L.append('BUSBITCHARS "[]" ;')
    L.append('DIVIDERCHAR "/" ;')
    L.append("UNITS")
    L.append(f"  DATABASE MICRONS {int(round(1 / g.dbu))} ;")
    L.append("END UNITS")
    L.append("")
    if core:
        L.append(f"SITE {SITE_NAME}")
        L.append("  CLASS CORE ;")
        L.append("  SYMMETRY Y ;")
        L.append(f"  SIZE {f(sx)} BY {f(py)} ;")
        L.append(f"END {SITE_NAME}")
        L.append("")
    L.append(f"MACRO {cell}")
    L.append(f"  CLASS {macro_class(cell)} ;")
    L.append(f"  ORIGIN {f(0)} {f(0)} ;")
    L.append(f"  FOREIGN {cell} {f(0)} {f(0)} ;")
    L.append(f"  SIZE {f(b.width())} BY {f(b.height())} ;")
    L.append("  SYMMETRY X Y ;")
    if core:
        L.append(f"  SITE {SITE_NAME} ;")
    pin_union = {m: kdb.Region() for m in METALS}
    ant = antenna_areas(gds)
    for name, d in ports:
        use = SUPPLY_USE.get(name, "SIGNAL")
        L.append(f"  PIN {name}")
        L.append(f"    DIRECTION {CDL_DIRECTION[d]} ;")
        L.append(f"    USE {use} ;")
        if use == "SIGNAL":
            L += antenna_lines(ant.get(name))
        if use != "SIGNAL":
            L.append("    SHAPE ABUTMENT ;")
        L += port_lines(cell, name, pins[name], pin_union, f)
    L += obs_end_lines(g, cell, pin_union, f)
    return "\n".join(L) + "\n"


def antenna_lines(a: dict | None) -> list[str]:
    """A PIN's ANTENNAGATEAREA / ANTENNADIFFAREA lines (those above 0) from {"gate", "diff"} (um2)."""
    a = a or {"gate": 0.0, "diff": 0.0}
    return ([f"    ANTENNAGATEAREA {a['gate']:.6f} ;"] if a["gate"] > 0 else []) + \
           ([f"    ANTENNADIFFAREA {a['diff']:.6f} ;"] if a["diff"] > 0 else [])


def port_lines(cell: str, name: str, regions: dict, pin_union: dict, f) -> list[str]:
    """A PIN's PORT block and its END: its shapes per metal (regions {metal: Region}), each
    added to pin_union; f formats database units."""
    L = ["    PORT"]
    for m in METALS:
        r = regions.get(m)
        if r is None or r.is_empty():
            continue
        pin_union[m] += r
        L.append(f"      LAYER {m} ;")
        for x0, y0, x1, y1 in _rects(r, f"{cell} pin {name} on {m}"):
            L.append(f"        RECT {f(x0)} {f(y0)} {f(x1)} {f(y1)} ;")
    return L + ["    END", f"  END {name}"]


def obs_end_lines(g, cell: str, pin_union: dict, f) -> list[str]:
    """The MACRO's OBS (the drawn metal of g minus the pins, per metal) and the file's end."""
    obs = []
    for m in METALS:
        r = g.region(m) - pin_union[m]
        if r.is_empty():
            continue
        obs.append(f"    LAYER {m} ;")
        for x0, y0, x1, y1 in _rects(r, f"{cell} obstruction on {m}"):
            obs.append(f"      RECT {f(x0)} {f(y0)} {f(x1)} {f(y1)} ;")
    return (["  OBS", *obs, "  END"] if obs else []) + [f"END {cell}", "", "END LIBRARY"]


def write_text(text: str, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def write_lef(gds: Path, cdl: Path, out: Path) -> Path:
    """Write the LEF 5.8 view (SITE omtile_site + MACRO) of the GDS's top cell to out."""
    return write_text(lef_text(gds, cdl), out)


# ---------------------------------------------------------------------------------- antenna

# the conductor stack the antenna tracing follows, bottom up: (layer, the via above it)
_STACK = (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"),
          ("Metal5", "TopVia1"), ("TopMetal1", "TopVia2"), ("TopMetal2", None))


def antenna_areas(gds: Path, nets=None) -> dict[str, dict[str, float]]:
    """{net label: {"gate": um2, "diff": um2}} of the GDS's top cell, traced with
    klayout.db.LayoutToNetlist: gate area = GatPoly & Activ of the poly on the net; diffusion
    area = Activ - GatPoly on the net (connected through Cont); nets named by the <Metal>.text
    labels. Areas as the kit's device extraction counts them (W*L per gate, AS/AD per terminal).
    nets: only these labels (a macro's signal pins; its supply labels may name several rails
    that join only through the substrate); two nets of one of them labelled alike still raise."""
    kdb = _kdb()
    g = _Gds(gds)
    ly, top = g.ly, g.top

    def li(name):
        l, d = tech.layer(name)
        k = ly.find_layer(l, d)
        return ly.layer(l, d) if k is None else k

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    activ = l2n.make_layer(li("Activ"), "activ")
    poly = l2n.make_layer(li("GatPoly"), "poly")
    cont = l2n.make_layer(li("Cont"), "cont")
    sd = activ - poly
    l2n.register(sd, "sd")
    l2n.connect(poly)
    l2n.connect(sd)
    l2n.connect(cont)
    l2n.connect(poly, cont)
    l2n.connect(sd, cont)
    below = cont
    for metal, via in _STACK:
        m = l2n.make_layer(li(metal), metal)
        t = l2n.make_text_layer(li(metal + ".text"), metal + "_text")
        l2n.connect(m)
        l2n.connect(below, m)
        l2n.connect(m, t)
        if via is None:
            break
        v = l2n.make_layer(li(via), via)
        l2n.connect(v)
        l2n.connect(m, v)
        below = v
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ViewError(f"GDS {g.name}: antenna tracing found no circuit")
    act = kdb.Region(top.begin_shapes_rec(li("Activ")))
    act.merge()
    dbu2 = g.dbu * g.dbu
    out: dict[str, dict[str, float]] = {}
    for net in circuit.each_net():
        name = net.name
        if not name or (nets is not None and name not in nets):
            continue
        if name in out:
            raise ViewError(f"GDS {g.name}: two nets labelled {name}")
        p = l2n.shapes_of_net(net, poly, True)
        d = l2n.shapes_of_net(net, sd, True)
        p.merge()
        d.merge()
        out[name] = {"gate": round((p & act).area() * dbu2, 6), "diff": round(d.area() * dbu2, 6)}
    return out


# ---------------------------------------------------------------------------------- LEF readers

def _lef_geometry(path: Path) -> dict:
    """KLayout's LEF reader (klayout.db, LEFDEF reader options): per MACRO its outline (ORIGIN
    and SIZE), its pin shapes by pin name and layer, its obstructions by layer."""
    kdb = _kdb()
    ly = kdb.Layout()
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.produce_cell_outlines = True
    cfg.cell_outline_layer = "OUTLINE"
    cfg.pin_property_name = "PIN"
    cfg.produce_lef_pins = True
    cfg.produce_obstructions = True
    try:
        ly.read(str(path), opt)
    except RuntimeError as e:
        raise ViewError(f"LEF {Path(path).name}: KLayout's LEF reader: {str(e).split(' in Layout.read')[0]}") from None
    dbu = ly.dbu
    macros = {}
    for cell in ly.each_cell():
        m = {"pins": {}, "obs": []}
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            layer, _, kind = info.name.rpartition(".")
            for sh in cell.shapes(li).each():
                if sh.is_text():
                    continue
                b = sh.bbox()
                rect = (layer, round(b.left * dbu, 6), round(b.bottom * dbu, 6), round(b.right * dbu, 6),
                        round(b.top * dbu, 6))
                if info.name == "OUTLINE":
                    m["outline"] = rect[1:]
                elif kind == "PIN":
                    if not sh.is_box():
                        raise ViewError(f"LEF {Path(path).name}: pin shape {sh} is not a rectangle")
                    pin = sh.property("PIN")
                    if not pin:
                        raise ViewError(f"LEF {Path(path).name}: pin shape {rect} without a pin name")
                    m["pins"].setdefault(str(pin), []).append(rect)
                elif kind == "OBS":
                    m["obs"].append(rect)
        if "outline" in m:
            macros[cell.name] = m
    return macros


_ODB_SCRIPT = r"""
import json, sys
import odb
db = odb.dbDatabase.create()
odb.read_lef(db, sys.argv[1])
lib = odb.read_lef(db, sys.argv[2])
dbu = db.getTech().getDbUnitsPerMicron()
out = {"sites": {}, "macros": {}}
for st in lib.getSites():
    out["sites"][st.getName()] = {"class": st.getClass(), "size": [st.getWidth() / dbu, st.getHeight() / dbu]}
for m in lib.getMasters():
    sym = [k for k, f in (("X", m.getSymmetryX), ("Y", m.getSymmetryY), ("R90", m.getSymmetryR90)) if f()]
    d = {"class": m.getType(), "origin": [v / dbu for v in m.getOrigin()],
         "size": [m.getWidth() / dbu, m.getHeight() / dbu],
         "site": m.getSite().getName() if m.getSite() else None, "symmetry": sym, "pins": {}}
    for t in m.getMTerms():
        gate = []
        if t.hasDefaultAntennaModel():
            gate = [[a, l.getName() if l else None] for a, l in t.getDefaultAntennaModel().getGateArea()]
        diff = [[a, l.getName() if l else None] for a, l in t.getDiffArea()]
        d["pins"][t.getName()] = {"direction": t.getIoType(), "use": t.getSigType(),
                                  "antenna_gate": gate, "antenna_diff": diff}
    out["macros"][m.getName()] = d
print("ODB-JSON " + json.dumps(out))
"""


def _lef_attributes(path: Path) -> dict:
    """OpenROAD's LEF reader (odb, with the kit's technology LEF, spec kit.tech_lef, first): what KLayout's reader
    does not keep: SITE class and size, MACRO class, origin, size, site, symmetry, and per pin
    DIRECTION, USE and the antenna areas. Any error or warning of the reader raises."""
    import shutil
    import subprocess
    if shutil.which("openroad") is None:
        raise ViewError("openroad not found on PATH: the LEF attributes cannot be read")
    from .kit import SignoffError, tech_lef as kit_tech_lef, tool_timeout
    try:
        tech_lef = kit_tech_lef()
    except SignoffError as ex:
        raise ViewError(str(ex)) from None
    with tempfile.TemporaryDirectory() as d:
        script = Path(d) / "read_lef.py"
        script.write_text(_ODB_SCRIPT)
        try:
            p = subprocess.run(["openroad", "-python", "-no_init", "-no_splash", "-exit", str(script),
                                str(tech_lef), str(Path(path).resolve())],
                               capture_output=True, text=True, timeout=tool_timeout("openroad_s"), cwd=d)
        except subprocess.TimeoutExpired:
            raise ViewError(f"LEF {Path(path).name}: OpenROAD's LEF reader timed out") from None
    text = p.stdout + p.stderr
    bad = [ln.strip() for ln in text.splitlines() if re.search(r"\[(ERROR|WARNING)\b|LEFPARS", ln)]
    js = [ln for ln in p.stdout.splitlines() if ln.startswith("ODB-JSON ")]
    if p.returncode != 0 or bad or len(js) != 1:
        why = "; ".join(bad[:3]) or f"exit {p.returncode}, {len(js)} result lines"
        raise ViewError(f"LEF {Path(path).name}: OpenROAD's LEF reader: {why}")
    return json.loads(js[0][len("ODB-JSON "):])


def parse_lef(path: Path) -> dict:
    """Read a LEF with KLayout's LEF reader (geometry) and OpenROAD's (attributes).

    Returns {"sites": {name: {"class", "size"}}, "macros": {name: {"class", "origin", "size",
    "site", "symmetry", "pins": {name: {"direction", "use", "antenna_gate", "antenna_diff",
    "rects": [(layer, x0, y0, x1, y1)]}}, "obs": [(layer, x0, y0, x1, y1)]}}}; antenna areas in
    um2 (0 where the LEF gives none). Raises ViewError on a missing, empty or garbled file, or
    when the two readers disagree on a macro's outline or pins."""
    path = Path(path)
    _read_text(path, "LEF")
    geo = _lef_geometry(path)
    att = _lef_attributes(path)
    if not att["macros"]:
        raise ViewError(f"LEF {path.name}: no MACRO")
    out = {"sites": {k: {"class": v["class"], "size": tuple(v["size"])} for k, v in att["sites"].items()},
           "macros": {}}
    for name, a in att["macros"].items():
        gm = geo.get(name)
        if gm is None:
            raise ViewError(f"LEF {path.name}: KLayout's reader has no MACRO {name}")
        ox, oy, x1, y1 = gm["outline"]
        if any(abs(u - v) > 1e-6 for u, v in zip((-ox, -oy, x1 - ox, y1 - oy), (*a["origin"], *a["size"]))):
            raise ViewError(f"LEF {path.name}: MACRO {name}: the readers disagree on ORIGIN/SIZE")
        extra = sorted(set(gm["pins"]) - set(a["pins"]))
        if extra:
            raise ViewError(f"LEF {path.name}: MACRO {name}: pin shapes of {extra} outside any PIN")
        pins = {}
        for pn, pa in a["pins"].items():
            pins[pn] = {"direction": pa["direction"], "use": pa["use"],
                        "antenna_gate": round(sum(x for x, _l in pa["antenna_gate"]), 6),
                        "antenna_diff": round(sum(x for x, _l in pa["antenna_diff"]), 6),
                        "rects": sorted(gm["pins"].get(pn, []))}
        out["macros"][name] = {"class": a["class"], "origin": tuple(a["origin"]), "size": tuple(a["size"]),
                               "site": a["site"], "symmetry": a["symmetry"], "pins": pins,
                               "obs": sorted(gm["obs"])}
    return out


def _normalised_lines(text: str, comment: str | None = "#") -> list[tuple[int, str]]:
    """(line number, text with the comment dropped and whitespace normalised), blank lines out."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if comment:
            line = line.split(comment, 1)[0]
        s = " ".join(line.split())
        if s:
            out.append((n, s))
    return out


def _first_differences(committed: str, regenerated: str, what: str, limit: int = 3,
                       comment: str | None = "#") -> list[str]:
    a, b = _normalised_lines(committed, comment), _normalised_lines(regenerated, comment)
    sa, sb = [s for _, s in a], [s for _, s in b]
    if sa == sb:
        return []
    out = []
    ops = [op for op in difflib.SequenceMatcher(None, sa, sb, autojunk=False).get_opcodes() if op[0] != "equal"]
    for tag, i0, i1, j0, j1 in ops[:limit]:
        line = a[i0][0] if i0 < len(a) else (a[-1][0] + 1 if a else 1)
        old = " | ".join(sa[i0:i1][:2]) or "(nothing)"
        new = " | ".join(sb[j0:j1][:2]) or "(nothing)"
        out.append(f"diff: {what} differs from the regenerated one at committed line {line}: "
                   f"committed {old!r}, regenerated {new!r}")
    if len(ops) > limit:
        out.append(f"diff: ... and {len(ops) - limit} more differing blocks")
    return out


def check_lef(committed: Path, gds: Path, cdl: Path) -> list[str]:
    """Problems of the committed LEF against the GDS and CDL (empty list: none).

    (a) 'diff:' text differs from a freshly regenerated LEF (comments dropped, whitespace
        normalised); (b) 'pin <P>:' a PIN RECT not inside the GDS pin shapes of that layer carrying
        the label <P>; (c) 'size:' the MACRO is not the layout's prBoundary, not pitch_y tall and a
        multiple of track_grid wide, or the SITE is not track_grid by pitch_y;
    (d) 'ports:' a CDL port without a PIN, a PIN that is no port, or a wrong DIRECTION/USE.
    Raises ViewError when the committed LEF is missing, empty or garbled, or the GDS/CDL unusable.
    """
    kdb = _kdb()
    committed = Path(committed)
    lef = parse_lef(committed)
    text = committed.read_text()
    problems: list[str] = []
    g = _Gds(gds)
    cell, ports = read_cdl_ports(cdl, g.name)
    t = spec.load()["template"]
    dbu = g.dbu

    # (a)
    problems += _first_differences(text, lef_text(gds, cdl), f"LEF {committed.name}")

    if cell not in lef["macros"]:
        problems.append(f"ports: LEF has no MACRO {cell} (has {sorted(lef['macros'])})")
        return problems
    m = lef["macros"][cell]

    # (b)
    pins = g.pins()

    def u(v: float) -> int:
        return int(round(v / dbu))

    for pname, p in m["pins"].items():
        if not p["rects"]:
            problems.append(f"pin {pname}: no RECT")
        for layer, x0, y0, x1, y1 in p["rects"]:
            shapes = pins.get(pname, {}).get(layer)
            rect = f"{layer} RECT {x0:g} {y0:g} {x1:g} {y1:g}"
            if shapes is None or shapes.is_empty():
                problems.append(f"pin {pname}: {rect}: the GDS has no {layer}.pin shape labelled {pname}")
                continue
            outside = kdb.Region(kdb.Box(u(x0), u(y0), u(x1), u(y1))) - shapes
            if not outside.is_empty():
                ob = outside.bbox()
                problems.append(f"pin {pname}: {rect} is not inside the {layer}.pin shape(s) labelled "
                                f"{pname} (outside part within {ob.left * dbu:g} {ob.bottom * dbu:g} "
                                f"{ob.right * dbu:g} {ob.top * dbu:g})")

    # (c)
    b = g.boundary()
    if "size" in m and (u(m["size"][0]), u(m["size"][1])) != (b.width(), b.height()):
        problems.append(f"size: MACRO {cell} SIZE {m['size'][0]:g} BY {m['size'][1]:g} is not the layout's "
                        f"prBoundary {b.width() * dbu:g} x {b.height() * dbu:g}")
    if macro_class(cell) != "CORE":
        problems += _edge_size_problems(cell, m, dbu)
        return problems + _port_problems(m, ports)
    if "size" not in m:
        problems.append(f"size: MACRO {cell} has no SIZE")
    else:
        why = size_problem(cell, u(m["size"][0]), u(m["size"][1]), dbu)
        if why:
            problems.append(f"size: MACRO {cell} SIZE {why}")
    site = lef["sites"].get(SITE_NAME)
    if site is None:
        problems.append(f"size: LEF has no SITE {SITE_NAME}")
    elif "size" not in site:
        problems.append(f"size: SITE {SITE_NAME} has no SIZE")
    elif (u(site["size"][0]), u(site["size"][1])) != (u(t["track_grid"]), u(t["pitch_y"])):
        problems.append(f"size: SITE {SITE_NAME} SIZE {site['size'][0]:g} BY {site['size'][1]:g} is not the "
                        f"template track_grid {t['track_grid']:g} BY pitch_y {t['pitch_y']:g}")
    if m.get("site") != SITE_NAME:
        problems.append(f"size: MACRO {cell} is not on SITE {SITE_NAME} (SITE {m.get('site')})")

    # (d)
    return problems + _port_problems(m, ports)


def _edge_size_problems(cell: str, m: dict, dbu: float) -> list[str]:
    """(c) for a MACRO that is not a CORE tile: its class, its size (size_problem), no SITE."""
    out = []
    if str(m.get("class")).replace("_", " ") != macro_class(cell):     # odb: ENDCAP_PRE
        out.append(f"size: MACRO {cell} CLASS {m.get('class')}, the table gives {macro_class(cell)}")
    if "size" not in m:
        return out + [f"size: MACRO {cell} has no SIZE"]
    why = size_problem(cell, int(round(m["size"][0] / dbu)), int(round(m["size"][1] / dbu)), dbu)
    if why:
        out.append(f"size: MACRO {cell} SIZE {why}")
    if m.get("site"):
        out.append(f"size: MACRO {cell} of CLASS {macro_class(cell)} names SITE {m['site']}")
    return out


def _port_problems(m: dict, ports: list[tuple[str, str]]) -> list[str]:
    """(d) the PINs against the CDL ports: presence, DIRECTION, USE."""
    problems: list[str] = []
    names = [p for p, _ in ports]
    for pname, d in ports:
        if pname not in m["pins"]:
            problems.append(f"ports: CDL port {pname} has no PIN in the LEF")
            continue
        p = m["pins"][pname]
        if p["direction"] != CDL_DIRECTION[d]:
            problems.append(f"ports: PIN {pname} DIRECTION {p['direction']}, the CDL says {CDL_DIRECTION[d]}")
        use = SUPPLY_USE.get(pname, "SIGNAL")
        if p["use"] != use:
            problems.append(f"ports: PIN {pname} USE {p['use']}, expected {use}")
    for pname in m["pins"]:
        if pname not in names:
            problems.append(f"ports: PIN {pname} is not a port of the CDL")
    return problems


# ================================================================================== Liberty

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TABLE_GROUPS = TIME_TABLES + POWER_TABLES
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
# attributes whose value must be a number
NUMERIC_ATTRS = {
    "area", "cell_leakage_power", "capacitance", "max_capacitance", "min_capacitance", "max_transition",
    "rise_capacitance", "fall_capacitance", "nom_process", "nom_voltage", "nom_temperature",
    "process", "voltage", "temperature", "value", "slew_derate_from_library",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
}
SENSES = ("positive_unate", "negative_unate")


def _cell_table(cell: str) -> dict:
    try:
        return spec.cell(cell)
    except KeyError as e:
        raise ViewError(f"characterisation: {e.args[0]}") from None


def functions(cell: str) -> dict[str, str]:
    """Output -> Liberty function, from the cell's spec table (functions)."""
    ct = _cell_table(cell)
    outs = [p for p in ct["ports"] if ct["directions"][p] == "output"]
    f = ct.get("functions", {})
    if sorted(f) != sorted(outs):
        raise ViewError(f"spec cell {cell}: functions given for {sorted(f)}, outputs are {sorted(outs)}")
    return {o: f[o] for o in outs}


def max_capacitance_ff(char: dict, pin: str, max_transition_ps: float) -> float:
    """The output's max_capacitance (fF), stated in spec [characterisation] max_capacitance:
    over every arc ending on `pin` and both transition tables, in the first slew row, the load
    at which the transition reaches max_transition_ps (linear along the load axis between the
    two entries that bracket it), capped at the last load index; the least of these."""
    loads = [float(x) for x in char["loads_ff"]]
    best = loads[-1]
    arcs = [a for a in char["arcs"] if a["pin"] == pin]
    if not arcs:
        raise ViewError(f"characterisation: no arc ends on {pin}")
    for a in arcs:
        for kind in ("rise_transition", "fall_transition"):
            row = [float(x) for x in a[kind][0]]
            if row[0] > max_transition_ps:
                raise ViewError(f"characterisation: {a['related_pin']}->{pin} {kind} is {row[0]:g} ps at "
                                f"the first table point, past max_transition {max_transition_ps:g} ps")
            c = loads[-1]
            for j in range(len(loads) - 1):
                if row[j + 1] > max_transition_ps:
                    f = (max_transition_ps - row[j]) / (row[j + 1] - row[j])
                    c = loads[j] + f * (loads[j + 1] - loads[j])
                    break
            best = min(best, c)
    return best


DELAY_TEMPLATE = "omtile_delay_{n}x{m}"
POWER_TEMPLATE = "omtile_energy_{n}x{m}"


def _g(v: float) -> str:
    """Liberty number format: 6 significant digits, no '-0'."""
    s = f"{v:.6g}"
    return "0" if s in ("-0", "0") else s


def _finite(v, what: str) -> float:
    try:
        f = float(v)
    except (TypeError, ValueError):
        raise ViewError(f"characterisation: {what} = {v!r} is not a number") from None
    if not math.isfinite(f):
        raise ViewError(f"characterisation: {what} = {v!r} is not finite")
    return f


def _validate_char(char: dict) -> None:
    need = ["cell", "corner", "process", "vdd", "temp", "liberty_name", "area_um2", "slews_ps",
            "loads_ff", "pin_cap_ff", "arcs", "leakage_nw"]
    missing = [k for k in need if k not in char]
    if missing:
        raise ViewError(f"characterisation: keys {missing} missing")
    s = spec.load()
    outputs = functions(char["cell"])
    ct = _cell_table(char["cell"])
    corners = s["corners"]
    if char["corner"] not in corners:
        raise ViewError(f"characterisation: corner {char['corner']} is not a spec corner")
    c = corners[char["corner"]]
    for key, ck in (("liberty_name", "liberty"), ("process", "lib")):
        if char[key] != c[ck]:
            raise ViewError(f"characterisation: {key} {char[key]!r} but spec corner {char['corner']} "
                            f"has {ck} {c[ck]!r}")
    for key, ck in (("vdd", "vdd"), ("temp", "temp")):
        if abs(_finite(char[key], key) - c[ck]) > 1e-9 * max(1.0, abs(c[ck])):
            raise ViewError(f"characterisation: {key} {char[key]} but spec corner {char['corner']} has {c[ck]}")
    b = s["bench"]
    for key in ("slews_ps", "loads_ff"):
        got = [_finite(v, key) for v in char[key]]
        if len(got) != len(b[key]) or any(abs(x - y) > 1e-9 * max(1.0, abs(y)) for x, y in zip(got, b[key])):
            raise ViewError(f"characterisation: {key} {got} but spec bench has {b[key]}")
        if any(y <= x for x, y in zip(got, got[1:])):
            raise ViewError(f"characterisation: {key} not increasing")
    n, m = len(char["slews_ps"]), len(char["loads_ff"])
    inputs = [p for p in ct["ports"] if ct["directions"][p] == "input"]
    if sorted(char["pin_cap_ff"]) != sorted(inputs):
        raise ViewError(f"characterisation: pin_cap_ff has pins {sorted(char['pin_cap_ff'])}, "
                        f"expected {sorted(inputs)}")
    for p, v in char["pin_cap_ff"].items():
        _finite(v, f"pin_cap_ff[{p}]")
    _finite(char["area_um2"], "area_um2")
    _finite(char["leakage_nw"], "leakage_nw")
    seen = set()
    for k, a in enumerate(char["arcs"]):
        for key in ("related_pin", "pin", "timing_sense", "when") + TIME_TABLES + ("rise_energy_fj", "fall_energy_fj"):
            if key not in a:
                raise ViewError(f"characterisation: arc {k} has no {key}")
        if a["pin"] not in outputs:
            raise ViewError(f"characterisation: arc {k} ends on {a['pin']}, not an output")
        if a["related_pin"] not in char["pin_cap_ff"]:
            raise ViewError(f"characterisation: arc {k} starts on {a['related_pin']}, not an input")
        if a["timing_sense"] not in SENSES:
            raise ViewError(f"characterisation: arc {k} timing_sense {a['timing_sense']!r} is not one of {SENSES}")
        arc_id = (a["related_pin"], a["pin"], a["when"])
        if arc_id in seen:
            raise ViewError(f"characterisation: arc {arc_id} twice")
        seen.add(arc_id)
        for key in TIME_TABLES + ("rise_energy_fj", "fall_energy_fj"):
            tab = a[key]
            if not isinstance(tab, list) or len(tab) != n or any(not isinstance(r, list) or len(r) != m for r in tab):
                raise ViewError(f"characterisation: arc {a['related_pin']}->{a['pin']} {key} is not {n} x {m}")
            for i, r in enumerate(tab):
                for j, v in enumerate(r):
                    _finite(v, f"arc {a['related_pin']}->{a['pin']} {key}[{i}][{j}]")
    for o in outputs:
        if not any(a["pin"] == o for a in char["arcs"]):
            raise ViewError(f"characterisation: no arc ends on output {o}")
    want = {(a["related"], a["out"], a["when"]): a["sense"] for a in ct.get("arcs", [])}
    got = {(a["related_pin"], a["pin"], a["when"]): a["timing_sense"] for a in char["arcs"]}
    if set(got) != set(want):
        raise ViewError(f"characterisation: arcs {sorted(set(want) - set(got))} of the spec missing, "
                        f"{sorted(set(got) - set(want))} not in the spec")
    wrong = sorted(k for k in want if got[k] != want[k])
    if wrong:
        raise ViewError(f"characterisation: timing_sense of {wrong} is not the spec's")


def library_head(name: str, char: dict) -> list[str]:
    """The opening of a Liberty library of one corner: the library group and its fixed
    attributes (units, thresholds and slew derate from spec [bench] and [liberty], nominal
    conditions and operating_conditions from the char dict's vdd, temp, process, liberty_name).
    Shared by the cells' views and the array macro's Liberty (arrays.macro_lib)."""
    s = spec.load()
    b = s["bench"]
    H: list[str] = []
    H.append(f"library ({name}) {{")
    H.append("  delay_model : table_lookup;")
    H.append('  time_unit : "1ns";')
    H.append('  voltage_unit : "1V";')
    H.append('  current_unit : "1mA";')
    H.append('  leakage_power_unit : "1nW";')
    H.append('  pulling_resistance_unit : "1kohm";')
    H.append("  capacitive_load_unit (1,pf);")
    H.append(f"  nom_process : {_g(s['liberty']['nom_process'])};")
    H.append(f"  nom_voltage : {_g(char['vdd'])};")
    H.append(f"  nom_temperature : {_g(char['temp'])};")
    for edge in ("rise", "fall"):
        H.append(f"  slew_lower_threshold_pct_{edge} : {_g(100 * b['slew_lo'])};")
        H.append(f"  slew_upper_threshold_pct_{edge} : {_g(100 * b['slew_hi'])};")
    for edge in ("rise", "fall"):
        H.append(f"  input_threshold_pct_{edge} : {_g(100 * b['delay_th'])};")
        H.append(f"  output_threshold_pct_{edge} : {_g(100 * b['delay_th'])};")
    H.append(f"  slew_derate_from_library : {_g(s['liberty']['slew_derate'])};")
    H.append(f"  operating_conditions ({char['liberty_name']}) {{")
    H.append(f"    process : {_g(s['liberty']['nom_process'])};")
    H.append(f'    process_label : "{char["process"]}";')
    H.append(f"    temperature : {_g(char['temp'])};")
    H.append(f"    voltage : {_g(char['vdd'])};")
    H.append("  }")
    H.append(f"  default_operating_conditions : {char['liberty_name']};")
    return H


def liberty_text(char: dict) -> str:
    """The Liberty library of one corner as text (see write_liberty)."""
    _validate_char(char)
    s = spec.load()
    b = s["bench"]
    cell = char["cell"]
    name = f"omtile_{char['liberty_name']}"
    n, m = len(char["slews_ps"]), len(char["loads_ff"])
    dt, pt = DELAY_TEMPLATE.format(n=n, m=m), POWER_TEMPLATE.format(n=n, m=m)
    idx1 = ", ".join(_g(v * 1e-3) for v in char["slews_ps"])      # ps -> ns
    idx2 = ", ".join(_g(v * 1e-3) for v in char["loads_ff"])      # fF -> pF
    outputs = functions(cell)
    ct = _cell_table(cell)
    try:
        conv = spec.conventions(ct)         # the texts of the cell's kind (pass, restoring)
    except KeyError as e:
        raise ViewError(f"characterisation conventions: {e.args[0]}") from None
    max_tr_ps = float(s["limits"]["max_transition_ps"])
    run = char.get("run", {})
    L: list[str] = []
    L.append(f"/* {cell}, corner {char['corner']} ({char['process']}, {_g(char['vdd'])} V, {_g(char['temp'])} C):")
    L.append("   Liberty view written by omtile.signoff.views from the characterisation results.")
    stamp = [f"{k} {run[k]}" for k in sorted(run) if str(run[k]).strip()]
    if stamp:
        L.append("   characterisation run: " + ", ".join(stamp).replace("*/", "* /"))
    L.append("   Units: time ns, capacitance pF, internal energy pJ, leakage nW.")
    for key in ["header"] + list(conv["texts"]):
        L += ["   " + ln for ln in textwrap.wrap(conv[key].replace("*/", "* /"), 94)]
    L[-1] += " */"
    L += library_head(name, char)
    L.append(f"  lu_table_template ({dt}) {{")
    L.append("    variable_1 : input_net_transition;")
    L.append("    variable_2 : total_output_net_capacitance;")
    L.append(f'    index_1 ("{idx1}");')
    L.append(f'    index_2 ("{idx2}");')
    L.append("  }")
    L.append(f"  power_lut_template ({pt}) {{")
    L.append("    variable_1 : input_transition_time;")
    L.append("    variable_2 : total_output_net_capacitance;")
    L.append(f'    index_1 ("{idx1}");')
    L.append(f'    index_2 ("{idx2}");')
    L.append("  }")
    L.append(f"  cell ({cell}) {{")
    L.append(f"    area : {_g(char['area_um2'])};")
    L.append(f"    cell_leakage_power : {_g(char['leakage_nw'])};")

    def table(kind: str, template: str, values, scale: float, ind: str):
        L.append(f"{ind}{kind} ({template}) {{")
        L.append(f'{ind}  index_1 ("{idx1}");')
        L.append(f'{ind}  index_2 ("{idx2}");')
        L.append(f"{ind}  values ( \\")
        rows = ['"' + ", ".join(_g(v * scale) for v in r) + '"' for r in values]
        for k, r in enumerate(rows):
            L.append(f"{ind}    {r}{', ' if k < len(rows) - 1 else ' '}\\")
        L.append(f"{ind}  );")
        L.append(f"{ind}}}")

    for p in ct["ports"]:
        if p in char["pin_cap_ff"]:
            L.append(f"    pin ({p}) {{")
            L.append("      direction : input;")
            L.append(f"      capacitance : {_g(char['pin_cap_ff'][p] * 1e-3)};")   # fF -> pF
            L.append(f"      max_transition : {_g(max_tr_ps * 1e-3)};")              # ps -> ns
            L.append("    }")
        elif p in outputs:
            L.append(f"    pin ({p}) {{")
            L.append("      direction : output;")
            L.append(f'      function : "{outputs[p]}";')
            L.append(f"      max_transition : {_g(max_tr_ps * 1e-3)};")
            L.append(f"      max_capacitance : {_g(max_capacitance_ff(char, p, max_tr_ps) * 1e-3)};")
            arcs = [a for a in char["arcs"] if a["pin"] == p]
            for a in arcs:
                L.append("      timing () {")
                L.append(f'        related_pin : "{a["related_pin"]}";')
                L.append(f"        timing_sense : {a['timing_sense']};")
                L.append("        timing_type : combinational;")
                L.append(f'        when : "{a["when"]}";')
                for kind in TIME_TABLES:
                    table(kind, dt, a[kind], 1e-3, "        ")                # ps -> ns
                L.append("      }")
            for a in arcs:
                L.append("      internal_power () {")
                L.append(f'        related_pin : "{a["related_pin"]}";')
                L.append(f'        when : "{a["when"]}";')
                table("rise_power", pt, a["rise_energy_fj"], 1e-3, "        ")  # fJ -> pJ
                table("fall_power", pt, a["fall_energy_fj"], 1e-3, "        ")
                L.append("      }")
            L.append("    }")
    L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def write_liberty(char: dict, out: Path) -> Path:
    """Write the Liberty library of one corner from its characterisation dict (JSON format of
    the characterisation step: ps, fF, fJ, nW) to out."""
    text = liberty_text(char)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def _numbers(s: str, what: str, err) -> list[float]:
    out = []
    for part in _unq(s).split(","):
        part = part.strip()
        if not part:
            err(f"{what}: empty number")
        try:
            v = float(part)
        except ValueError:
            err(f"{what}: {part!r} is not a number")
        if not math.isfinite(v):
            err(f"{what}: {part!r} is not finite")
        out.append(v)
    return out


def _lp_value(v) -> str:
    """A value of the maintained reader as our tree holds it: quoted strings keep their quotes
    in complex attributes (see _lp_group), numbers their Python text."""
    from liberty.types import EscapedString
    if isinstance(v, EscapedString):
        return '"' + str(v.value) + '"'
    return str(v)


def _lp_group(g, where: str, name: str) -> dict:
    """One group of liberty-parser's tree as {"type", "args", "attrs", "complex", "groups",
    "line"}; "line" names the group's path (the reader keeps no line numbers per group)."""
    from liberty.types import EscapedString
    out = {"type": g.group_name, "args": [_unq(_lp_value(a)) for a in g.args], "attrs": {},
           "complex": {}, "groups": [], "line": where}
    for a in g.attributes:
        v = a.value
        if isinstance(v, list):
            out["complex"].setdefault(a.name, []).append([_lp_value(x) for x in v])
            continue
        if a.name in out["attrs"]:
            raise ViewError(f"Liberty {name} {where}: attribute {a.name} twice")
        if a.name in NUMERIC_ATTRS:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(float(v)):
                raise ViewError(f"Liberty {name} {where}: attribute {a.name} = {_lp_value(v)} is not a number")
            out["attrs"][a.name] = float(v)
        else:
            out["attrs"][a.name] = str(v.value) if isinstance(v, EscapedString) else str(v)
    for c in g.groups:
        out["groups"].append(_lp_group(c, f"{where}/{c.group_name}({', '.join(map(str, c.args))})", name))
    return out


def parse_liberty(path: Path, cells: list[str] | tuple[str, ...] | None = None) -> dict:
    """Read a Liberty file with liberty-parser (PyPI) into a group tree.

    Group: {"type", "args": [str], "attrs": {name: str | float}, "complex": {name: [[str]]},
    "groups": [group], "line"}; numeric attributes (NUMERIC_ATTRS) are floats; tables get
    "index_1", "index_2" (lists of floats, from the table or its template) and "values" (rows of
    floats). Raises ViewError on a missing, empty or garbled file: what the reader refuses (its
    line number, counted from 1), more than one library, a table whose rows do not match its
    indices, a number that does not parse.

    cells: keep only these cell groups (each must be there exactly once) beside the library's
    own attributes and other groups; the whole file is still read by liberty-parser, the tree is
    built for the named cells only (a kit library holds hundreds).
    """
    from liberty.parser import ExceptionWithLineNum, parse_liberty as lp_parse
    path = Path(path)
    text = _read_text(path, "Liberty")
    try:
        lib = lp_parse(text)
    except ExceptionWithLineNum as e:
        # the reader counts the newlines it has consumed: the error sits on the next line
        raise ViewError(f"Liberty {path.name} line {e.line_num + 1}: {e.e!r}") from None
    except Exception as e:  # the reader's own checks (one top group, ...)
        raise ViewError(f"Liberty {path.name}: {e}") from None
    if lib.group_name != "library":
        raise ViewError(f"Liberty {path.name}: expected exactly one library group at the top, "
                        f"found {lib.group_name}")
    if len(lib.args) != 1:
        raise ViewError(f"Liberty {path.name}: library needs one name")
    if cells is not None:
        want = list(cells)

        def cell_name(g) -> str:
            return _unq(_lp_value(g.args[0])) if len(g.args) == 1 else ""

        for c in want:
            n = sum(1 for g in lib.groups if g.group_name == "cell" and cell_name(g) == c)
            if n != 1:
                raise ViewError(f"Liberty {path.name}: cell {c} found {n} times")
        lib.groups = [g for g in lib.groups if g.group_name != "cell" or cell_name(g) in want]
    tree = _lp_group(lib, f"library({lib.args[0]})", path.name)
    _finish_tables(tree, path.name)
    return tree


def _finish_tables(lib: dict, name: str) -> None:
    """Parse index_1/index_2/values of templates and tables, check table shapes."""
    def err(g, msg):
        raise ViewError(f"Liberty {name} {g['line']}: {msg}")

    def nums(g, key) -> list[list[float]] | None:
        if key not in g["complex"]:
            return None
        entries = g["complex"][key]
        if len(entries) != 1:
            err(g, f"{g['type']} has {key} {len(entries)} times")
        rows = []
        for a in entries[0]:
            rows.append(_numbers(a, f"{g['type']} {key}", lambda m: err(g, m)))
        return rows

    templates = {}
    for g in lib["groups"]:
        if g["type"] in TEMPLATE_GROUPS:
            if len(g["args"]) != 1:
                err(g, f"{g['type']} needs one name")
            for k in ("index_1", "index_2"):
                v = nums(g, k)
                if v is not None:
                    if len(v) != 1:
                        err(g, f"{g['type']} {k} is not one list")
                    g[k] = v[0]
            templates[g["args"][0]] = g

    def walk(g):
        for c in g["groups"]:
            if c["type"] in TABLE_GROUPS and "values" not in c["complex"]:
                err(c, f"{c['type']} has no values")
            if "values" in c["complex"]:
                tname = c["args"][0] if c["args"] else ""
                if tname == "scalar":
                    # Liberty's built-in template: one value, no index
                    rows = nums(c, "values")
                    if len(rows) != 1 or len(rows[0]) != 1:
                        err(c, f"{c['type']} (scalar) needs exactly one value")
                    c["values"], c["template"] = rows, None
                    walk(c)
                    continue
                tpl = templates.get(tname)
                if tname and tpl is None:
                    err(c, f"{c['type']} uses unknown template {tname}")
                for k in ("index_1", "index_2"):
                    v = nums(c, k)
                    if v is not None:
                        if len(v) != 1:
                            err(c, f"{c['type']} {k} is not one list")
                        c[k] = v[0]
                    elif tpl is not None and k in tpl:
                        c[k] = tpl[k]
                rows = nums(c, "values")
                if "index_1" not in c:
                    err(c, f"{c['type']} has no index_1")
                if "index_2" not in c:
                    # one-dimensional table: one row along index_1
                    if len(rows) != 1 or len(rows[0]) != len(c["index_1"]):
                        err(c, f"{c['type']}: one-dimensional table of {sum(map(len, rows))} values in "
                               f"{len(rows)} rows, index_1 has {len(c['index_1'])} entries")
                    c["values"] = rows
                    c["template"] = tpl
                    walk(c)
                    continue
                if len(rows) != len(c["index_1"]):
                    err(c, f"{c['type']} has {len(rows)} rows, index_1 has {len(c['index_1'])} entries")
                for r in rows:
                    if len(r) != len(c["index_2"]):
                        err(c, f"{c['type']} row of {len(r)} values, index_2 has {len(c['index_2'])} entries")
                c["values"] = rows
                c["template"] = tpl
            walk(c)

    walk(lib)


def _group_key(g: dict) -> str:
    a = g["attrs"]
    if g["type"] in ("timing", "internal_power", "leakage_power"):
        return f"{g['type']}(related_pin={a.get('related_pin', '')}, when={a.get('when', '')})"
    return f"{g['type']}({', '.join(g['args'])})"


def _flatten(lib: dict, name: str) -> tuple[dict, set]:
    """{key path: value}, set of group paths. Values: float or str; table entries one key each."""
    leaves: dict[str, object] = {}
    groups: set[str] = set()

    def walk(g, prefix, table_kind):
        for k, v in g["attrs"].items():
            leaves[f"{prefix}/{k}"] = v
        for k, entries in g["complex"].items():
            if k in ("index_1", "index_2", "values"):
                continue
            for n, e in enumerate(entries):
                leaves[f"{prefix}/{k}#{n}"] = ",".join(x.strip() for x in e)
        for k in ("index_1", "index_2"):
            if k in g and isinstance(g[k], list):
                for i, v in enumerate(g[k]):
                    leaves[f"{prefix}/{k}[{i}]"] = v
        if "values" in g and isinstance(g["values"], list):
            for i, r in enumerate(g["values"]):
                for j, v in enumerate(r):
                    leaves[f"{prefix}/values[{i}][{j}]"] = (v, table_kind)
        seen: dict[str, int] = {}
        for c in g["groups"]:
            key = _group_key(c)
            seen[key] = seen.get(key, 0) + 1
            if seen[key] > 1:
                key += f"#{seen[key]}"
            path = f"{prefix}/{key}"
            groups.add(path)
            walk(c, path, c["type"])

    walk(lib, "library", "library")
    leaves["library/name"] = lib["args"][0]
    return leaves, groups


def time_unit_ps(lib: dict, name: str = "Liberty") -> float:
    """The library's time unit in ps (a tree of parse_liberty)."""
    tu = str(lib["attrs"].get("time_unit", ""))
    m = re.fullmatch(r"\s*(1|10|100)\s*(ps|ns)\s*", tu)
    if not m:
        raise ViewError(f"Liberty {name}: time_unit {tu!r} not understood")
    return float(m.group(1)) * (1.0 if m.group(2) == "ps" else 1000.0)


def cap_unit_ff(lib: dict, name: str = "Liberty") -> float:
    """The library's capacitive_load_unit in fF (a tree of parse_liberty)."""
    cu = lib["complex"].get("capacitive_load_unit")
    if not cu or len(cu[0]) != 2:
        raise ViewError(f"Liberty {name}: capacitive_load_unit missing or not (n,unit)")
    try:
        n = float(cu[0][0])
    except ValueError:
        raise ViewError(f"Liberty {name}: capacitive_load_unit {cu[0]} not understood") from None
    unit = _unq(cu[0][1]).strip().lower()
    scale = {"ff": 1.0, "pf": 1000.0}.get(unit)
    if scale is None:
        raise ViewError(f"Liberty {name}: capacitive_load_unit {cu[0]} not understood")
    return n * scale


def check_liberty(committed: Path, regenerated: Path, max_problems: int = 40) -> list[str]:
    """Problems of the committed Liberty against the regenerated one (empty list: none).

    Same groups (cells, pins, arcs, templates, tables) and attributes in both; strings equal;
    time table entries (cell_rise, cell_fall, rise_transition, fall_transition) within
    max(liberty_regen_rel * |regenerated|, liberty_regen_abs_ps); every other number within
    liberty_regen_rel * |regenerated|. Tolerances from spec [limits].
    """
    lim = spec.limits()
    rel, abs_ps = float(lim["liberty_regen_rel"]), float(lim["liberty_regen_abs_ps"])
    a_lib, b_lib = parse_liberty(committed), parse_liberty(regenerated)
    an, bn = Path(committed).name, Path(regenerated).name
    unit_ps = time_unit_ps(b_lib, bn)
    abs_tol = abs_ps / unit_ps
    a, ag = _flatten(a_lib, an)
    b, bg = _flatten(b_lib, bn)
    problems: list[str] = []
    if time_unit_ps(a_lib, an) != unit_ps:
        problems.append(f"time_unit differs: committed {a_lib['attrs'].get('time_unit')}, "
                        f"regenerated {b_lib['attrs'].get('time_unit')}")

    def under_missing(path, missing):
        return any(path.startswith(m + "/") for m in missing)

    miss_a = sorted(g for g in bg - ag)
    miss_b = sorted(g for g in ag - bg)
    top_a = [g for g in miss_a if not under_missing(g, miss_a)]
    top_b = [g for g in miss_b if not under_missing(g, miss_b)]
    for g in top_a:
        problems.append(f"missing in committed: {g}")
    for g in top_b:
        problems.append(f"missing in regenerated: {g}")
    for k in sorted(set(b) - set(a)):
        if not under_missing(k, top_a):
            problems.append(f"missing in committed: {k}")
    for k in sorted(set(a) - set(b)):
        if not under_missing(k, top_b):
            problems.append(f"missing in regenerated: {k}")
    for k in sorted(set(a) & set(b)):
        va, vb = a[k], b[k]
        if isinstance(vb, tuple):
            (va, _), (vb, kind) = va, vb
            tol = max(rel * abs(vb), abs_tol) if kind in TIME_TABLES else rel * abs(vb)
        elif isinstance(vb, float):
            tol = rel * abs(vb)
        else:
            if not isinstance(va, str) or va.strip() != vb.strip():
                problems.append(f"{k}: committed {va!r}, regenerated {vb!r}")
            continue
        if not isinstance(va, float):
            problems.append(f"{k}: committed {va!r} is not a number")
            continue
        if abs(va - vb) > tol * (1 + 1e-9) + 1e-15:
            problems.append(f"{k}: committed {_g(va)}, regenerated {_g(vb)} (|diff| {_g(abs(va - vb))} "
                            f"> tolerance {_g(tol)})")
    if len(problems) > max_problems:
        problems = problems[:max_problems] + [f"... and {len(problems) - max_problems} more"]
    return problems


# ================================================================================== specify

SPECIFY_BEGIN = "// specify: generated from the Liberty, do not edit below"
SPECIFY_END = "// specify: end"


def interpolate(index_1: list[float], index_2: list[float], values: list[list[float]],
                x1: float, x2: float) -> float:
    """Bilinear interpolation of values[i][j] (i along index_1, j along index_2) at (x1, x2).

    A point outside the table raises ViewError (no extrapolation).
    """
    def seg(idx, x, what):
        if len(idx) == 1:
            if abs(x - idx[0]) > 1e-12 * max(1.0, abs(x)):
                raise ViewError(f"{what} {x:g} is not the table's only index {idx[0]:g}")
            return 0, 0, 0.0
        lo, hi = idx[0], idx[-1]
        eps = 1e-12 * max(abs(lo), abs(hi), 1e-30)
        if x < lo - eps or x > hi + eps:
            raise ViewError(f"{what} {x:g} is outside the table ({lo:g} .. {hi:g})")
        k = 0
        while k < len(idx) - 2 and x > idx[k + 1]:
            k += 1
        t = (x - idx[k]) / (idx[k + 1] - idx[k])
        return k, k + 1, min(max(t, 0.0), 1.0)

    i0, i1, t = seg(index_1, x1, "index_1 point")
    j0, j1, u = seg(index_2, x2, "index_2 point")
    v00, v01 = values[i0][j0], values[i0][j1]
    v10, v11 = values[i1][j0], values[i1][j1]
    return (1 - t) * ((1 - u) * v00 + u * v01) + t * ((1 - u) * v10 + u * v11)


SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


def table_at(table: dict, slew: float, load: float, what: str = "Liberty",
             slew_variables: tuple[str, ...] = SLEW_VARIABLES) -> float:
    """A two-dimensional table of a parse_liberty tree (cell_rise, rise_power, ...) at an input
    slew and an output load given in the library's own time and capacitance units (see
    time_unit_ps, cap_unit_ff), interpolated bilinearly (interpolate; a point outside the table
    raises). The axes follow the variables of the table's template (an input slew:
    input_net_transition or input_transition_time; total_output_net_capacitance), in either
    order; a table without a template is read as (input_net_transition,
    total_output_net_capacitance). Other variables (or a slew variable not in slew_variables)
    raise ViewError."""
    tpl = table.get("template") or {"attrs": {}}
    v1 = tpl["attrs"].get("variable_1", SLEW_VARIABLES[0])
    v2 = tpl["attrs"].get("variable_2", LOAD_VARIABLE)
    if "index_2" not in table or "values" not in table:
        raise ViewError(f"{what}: {table.get('type')} is not a two-dimensional table")
    if v1 in slew_variables and v2 == LOAD_VARIABLE:
        return interpolate(table["index_1"], table["index_2"], table["values"], slew, load)
    if v1 == LOAD_VARIABLE and v2 in slew_variables:
        return interpolate(table["index_1"], table["index_2"], table["values"], load, slew)
    raise ViewError(f"{what}: {table.get('type')} template variables {v1}, {v2} not supported")


def _arc_delays_ps(lib: dict, name: str, slew_ps: float, load_ff: float) -> tuple[str, list]:
    """(library name, [(related_pin, pin, when, rise_ps, fall_ps)]) at the given slew and load;
    when is "" for the only timing group of its (related_pin, pin)."""
    cells = [g for g in lib["groups"] if g["type"] == "cell"]
    if len(cells) != 1:
        raise ViewError(f"Liberty {name}: expected one cell, found {len(cells)}")
    unit_ps = time_unit_ps(lib, name)
    cap_ff = cap_unit_ff(lib, name)
    slew, load = slew_ps / unit_ps, load_ff / cap_ff
    out = []
    seen = set()
    for pin in cells[0]["groups"]:
        if pin["type"] != "pin":
            continue
        for tg in pin["groups"]:
            if tg["type"] != "timing":
                continue
            rp = tg["attrs"].get("related_pin")
            if not rp:
                raise ViewError(f"Liberty {name}: timing group of pin {pin['args']} without related_pin")
            arc = (rp, pin["args"][0])
            when = tg["attrs"].get("when", "")
            if (arc, when) in seen:
                raise ViewError(f"Liberty {name}: arc {arc[0]} -> {arc[1]} when {when!r} twice")
            seen.add((arc, when))
            d = {}
            for kind in ("cell_rise", "cell_fall"):
                tabs = [t for t in tg["groups"] if t["type"] == kind]
                if len(tabs) != 1:
                    raise ViewError(f"Liberty {name}: arc {arc[0]} -> {arc[1]} has {len(tabs)} {kind} tables")
                d[kind] = table_at(tabs[0], slew, load, f"Liberty {name} arc {arc[0]} -> {arc[1]}",
                                   ("input_net_transition",)) * unit_ps
            out.append((arc[0], arc[1], when, d["cell_rise"], d["cell_fall"]))
    if not out:
        raise ViewError(f"Liberty {name}: no timing arcs")
    count: dict[tuple, int] = {}
    for r, p, _w, _ri, _fa in out:
        count[(r, p)] = count.get((r, p), 0) + 1
    out = [(r, p, w if count[(r, p)] > 1 else "", ri, fa) for r, p, w, ri, fa in out]
    for r, p, w, _ri, _fa in out:
        if count[(r, p)] > 1 and not w:
            raise ViewError(f"Liberty {name}: arc {r} -> {p} has several timing groups, one without when")
    return lib["args"][0], out


def arc_delays_ps(path: Path, slew_ps: float, load_ff: float) -> tuple[str, list]:
    """A Liberty file read with liberty-parser (parse_liberty): (library name,
    [(related_pin, pin, when, rise_ps, fall_ps)]) of every timing group at the given slew and
    load, interpolated in its cell_rise / cell_fall tables; when is "" for the only timing group
    of its (related_pin, pin). Raises ViewError on a missing, garbled or unsupported file."""
    return _arc_delays_ps(parse_liberty(path), Path(path).name, slew_ps, load_ff)


def specify_text(lib_typ: Path, lib_slow: Path) -> str:
    """The specify block (the lines between the markers, newline-terminated): for each arc
    (A => O) = (rise_min:rise_typ:rise_max, fall_min:fall_typ:fall_max); in ps, typ from lib_typ,
    max from lib_slow, both interpolated at spec bench input_slew_ps and load_ff; min = typ.
    An arc with several timing groups (the select arcs, one per data state) is written as one
    state-dependent path per group, `if (<when>) (S => O) = ...`, its condition the Liberty when
    (the same operators in Verilog)."""
    b = spec.load()["bench"]
    slew, load = float(b["input_slew_ps"]), float(b["load_ff"])
    tn, typ = _arc_delays_ps(parse_liberty(lib_typ), Path(lib_typ).name, slew, load)
    sn, slow = _arc_delays_ps(parse_liberty(lib_slow), Path(lib_slow).name, slew, load)
    slow_by_arc = {(r, p, w): (ri, fa) for r, p, w, ri, fa in slow}
    if set(slow_by_arc) != {(r, p, w) for r, p, w, _, _ in typ}:
        raise ViewError(f"Liberty {Path(lib_typ).name} and {Path(lib_slow).name} have different arcs")
    L = ["  specify",
         f"    // delays in ps at input slew {_g(slew)} ps and load {_g(load)} fF, bilinear in the",
         f"    // Liberty cell_rise/cell_fall tables: typ from {tn}, max from {sn};",
         "    // min = typ (no fast corner yet)."]
    for r, p, w, ri, fa in typ:
        sri, sfa = slow_by_arc[(r, p, w)]
        cond = f"if ({w}) " if w else ""
        L.append(f"    {cond}({r} => {p}) = ({ri:.3f}:{ri:.3f}:{sri:.3f}, {fa:.3f}:{fa:.3f}:{sfa:.3f});")
    L.append("  endspecify")
    return "\n".join(L) + "\n"


def _split_model(model: Path) -> tuple[list[str], list[str], list[str]]:
    """(lines up to and including the begin marker, block lines, end marker line and after)."""
    text = _read_text(model, "Verilog model")
    lines = text.splitlines(keepends=True)
    begins = [i for i, l in enumerate(lines) if l.strip() == SPECIFY_BEGIN]
    ends = [i for i, l in enumerate(lines) if l.strip() == SPECIFY_END]
    name = Path(model).name
    if len(begins) != 1:
        raise ViewError(f"{name}: {len(begins)} lines {SPECIFY_BEGIN!r}, expected one")
    if len(ends) != 1:
        raise ViewError(f"{name}: {len(ends)} lines {SPECIFY_END!r}, expected one")
    i, j = begins[0], ends[0]
    if j < i:
        raise ViewError(f"{name}: specify end marker before the begin marker")
    return lines[:i + 1], lines[i + 1:j], lines[j:]


def write_specify(model: Path, lib_typ: Path, lib_slow: Path) -> Path:
    """Replace the block between the specify markers of the model with specify_text()."""
    head, _, tail = _split_model(model)
    block = specify_text(lib_typ, lib_slow)
    if head and not head[-1].endswith("\n"):
        head[-1] += "\n"
    Path(model).write_text("".join(head) + block + "".join(tail))
    return Path(model)


def check_specify(model: Path, lib_typ: Path, lib_slow: Path) -> list[str]:
    """Problems: the committed specify block differs from the regenerated one."""
    _, block, _ = _split_model(model)
    return _first_differences("".join(block), specify_text(lib_typ, lib_slow),
                              f"specify block of {Path(model).name}", comment=None)


# ================================================================================== CLI

def _report(what: str, problems: list[str]) -> int:
    if problems:
        print(f"{what}: {len(problems)} problem(s)")
        for p in problems:
            print("  " + p)
        return 1
    print(f"{what}: ok")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.signoff.views", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("lef", help="write the LEF view")
    p.add_argument("--gds", type=Path, required=True)
    p.add_argument("--cdl", type=Path, required=True)
    p.add_argument("--out", type=Path, required=True)
    p = sub.add_parser("liberty", help="write the Liberty of one corner from its characterisation JSON")
    p.add_argument("--char", type=Path, required=True)
    p.add_argument("--out", type=Path, required=True)
    p = sub.add_parser("specify", help="rewrite the specify block of the Verilog model")
    p.add_argument("--model", type=Path, required=True)
    p.add_argument("--typ", type=Path, required=True)
    p.add_argument("--slow", type=Path, required=True)
    p = sub.add_parser("check", help="check committed views")
    csub = p.add_subparsers(dest="what", required=True)
    c = csub.add_parser("lef")
    c.add_argument("lef", type=Path)
    c.add_argument("--gds", type=Path, required=True)
    c.add_argument("--cdl", type=Path, required=True)
    c = csub.add_parser("liberty")
    c.add_argument("committed", type=Path)
    g = c.add_mutually_exclusive_group(required=True)
    g.add_argument("--regenerated", type=Path)
    g.add_argument("--char", type=Path, help="regenerate from this characterisation JSON")
    c = csub.add_parser("specify")
    c.add_argument("model", type=Path)
    c.add_argument("--typ", type=Path, required=True)
    c.add_argument("--slow", type=Path, required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "lef":
            print(write_lef(a.gds, a.cdl, a.out))
        elif a.cmd == "liberty":
            print(write_liberty(_read_char(a.char), a.out))
        elif a.cmd == "specify":
            print(write_specify(a.model, a.typ, a.slow))
        elif a.what == "lef":
            return _report(f"LEF {a.lef.name}", check_lef(a.lef, a.gds, a.cdl))
        elif a.what == "liberty":
            if a.char:
                with tempfile.TemporaryDirectory() as d:
                    regen = write_liberty(_read_char(a.char), Path(d) / "regenerated.lib")
                    return _report(f"Liberty {a.committed.name}", check_liberty(a.committed, regen))
            return _report(f"Liberty {a.committed.name}", check_liberty(a.committed, a.regenerated))
        elif a.what == "specify":
            return _report(f"specify {a.model.name}", check_specify(a.model, a.typ, a.slow))
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


def _read_char(path: Path) -> dict:
    text = _read_text(path, "characterisation JSON")
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        raise ViewError(f"characterisation JSON {Path(path).name}: {e}") from None


if __name__ == "__main__":
    sys.exit(main())
