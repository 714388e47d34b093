"""The via-programmed array: drawn from the mapping flow's via map, out of the signed-off leaves.

    python -m omtile.arrays.via_array --expr 'a ^ b' --order a,b --name f --out DIR [--vias FILE]
    make array EXPR='a ^ b' ORDER=a,b NAME=f [OUT=dir]

The command maps the function (omtile.mapping: DIR/map/<name>.vias, .bits, .v, .json), then
  * draws the array from a via map (DIR/map/<name>.vias, or FILE): DIR/<name>.gds;
  * writes a structural SPICE netlist of the same array from the mapping's placement held in
    memory (never from the via map given, never from the layout): DIR/<name>.cdl, the leaf
    cells' own schematics (cells/<cell>/<cell>.cdl) instantiated by position;
  * runs the kit's DRC (--no_density) and LVS (signoff.drc, signoff.lvs) on it and writes
    DIR/<name>_array.json. Exit 0 when both pass, 1 when one fails (one line on stderr naming
    the rule or the nets and devices LVS could not match), 2 when it cannot run (a missing,
    garbled or unreadable via map, a point the drawing has no via site for, a row with more
    global pairs than its free tracks).

Architecture (the numbers in spec [array_layout], the reasons in docs/array.md):
  * rows of the mapping from the top (row 0) are layout rows from the bottom (R - 1 - r);
    odd layout rows are mirrored in y (template rows_mirrored); each row is the edge cell, the
    row's input drivers, the PLB columns at pitch_x (column 0 at one x in every row: the rows'
    left ends are ragged), the edge cell mirrored in x;
  * Metal3 tracks along each row (track k at k * track_pitch from the row's lower edge): the
    global pairs that the row's PLBs use (true and complement on adjacent tracks of one length,
    from the driver's Y pin to the last column), one driver per pair at the row's left end
    (spec [array] drivers: a select driver for an input pair and the constant select pair, a
    data driver for the constant data pair); the below link (the O, Obar of the PLB below); each
    PLB's own O, Obar (out_tracks, a Via2 on its Metal2 pin);
  * one Metal2 riser per PLB input pin (a Via1 onto its Metal1 strap), crossing every track of
    the row: a configuration point is a Via2 at the crossing of the pin's riser and the source
    track (one a rail: true to true, or crossed);
  * Metal4: each PLB's O, Obar go up (link_tracks) to the below link of the PLB above; each
    column's output pair (column_tracks) runs to the top edge; O_o / O_ox is a Via3 at the
    crossing of the PLB's out track and the column line.
With --sim the drawn array is extracted and re-simulated against Icarus (arrays.array_sim); with
--liberty its Liberty timing view is written per corner into DIR/liberty (arrays.macro_lib).

Every fixed wire is drawn in every PLB of the region whether used or not; only the vias (and the
drivers and global tracks a row uses) follow the map. B_r (inp1 from the PLB on the right) has
no via site in this drawing: a map that sets it is refused (docs/array.md).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import spec, tech
from ..cells.common import DBU
from ..signoff.kit import SignoffError
from . import abut
from . import rows as rws

R = tech.rule


class ArrayError(RuntimeError):
    """The array cannot be drawn from this input (names the line, point or row)."""


# ------------------------------------------------------------------------------------------
# the plan: which pairs, drivers and tracks each row has, which vias each PLB has

@dataclass
class RowPlan:
    r: int                      # mapping row (0 at the top)
    L: int                      # layout row (0 at the bottom)
    mirrored: bool
    below: bool                 # a PLB row below: the below link is drawn
    pairs: list[str] = field(default_factory=list)              # pair ids in driver order
    slots: dict[str, tuple[int, int]] = field(default_factory=dict)   # pair -> (true, complement) track


def pair_of(p) -> str | None:
    """The global pair a configuration point connects to (None for a local source)."""
    if p.source == "input":
        return f"in{p.k}"
    if p.source == "const_select":
        return "cs"
    if p.source == "const_data":
        return "cd"
    return None


def pair_role(pair: str) -> str:
    return "input" if pair.startswith("in") else {"cs": "const_select", "cd": "const_data"}[pair]


def _pair_key(pair: str) -> tuple:
    return ({"cd": 0, "cs": 1}.get(pair, 2), int(pair[2:]) if pair.startswith("in") else 0)


def plan(rows: int, cols: int, pts: dict[tuple[int, int], set[str]], arch, lay: dict | None = None) -> list[RowPlan]:
    lay = lay or spec.load()["array_layout"]
    mirror = bool(spec.load()["template"]["rows_mirrored"])
    n = int(lay["tracks"])
    most = int(spec.load()["drivers"]["load_plbs"])
    if cols > most:
        raise ArrayError(f"{cols} columns: a row's global pair would load its driver with {cols} PLBs, the drivers "
                         f"are sized for spec [drivers] load_plbs = {most}")
    out_frame = [int(k) for k in lay["out_tracks"]]
    below = [int(k) for k in lay["below_tracks"]]
    plans = []
    for r in range(rows):
        L = rows - 1 - r
        m = mirror and L % 2 == 1
        rp = RowPlan(r, L, m, r < rows - 1)
        used: set[str] = set()
        for c in range(cols):
            for name in pts.get((r, c), ()):
                p = arch.by_name[name]
                if p.source == "right":
                    raise ArrayError(f"PLB ({r}, {c}): point {name} (inp1 from the PLB on the right) has no via "
                                     f"site in this array's drawing (docs/array.md: not built)")
                if p.source == "below" and not rp.below:
                    raise ArrayError(f"PLB ({r}, {c}): point {name} takes the PLB below, but row {r} is the bottom row")
                q = pair_of(p)
                if q:
                    used.add(q)
        rp.pairs = sorted(used, key=_pair_key)
        taken = {(n + 1 - k) if m else k for k in out_frame}
        if rp.below:
            taken |= set(below)
        free = [k for k in range(1, n + 1) if k not in taken]
        slots = []
        k = 0
        while k < len(free) - 1:
            if free[k + 1] == free[k] + 1:
                slots.append((free[k], free[k + 1]))
                k += 2
            else:
                k += 1
        if len(rp.pairs) > len(slots):
            raise ArrayError(f"row {r}: {len(rp.pairs)} global pairs ({', '.join(rp.pairs)}) but only {len(slots)} "
                             f"pairs of adjacent free tracks (tracks {free}; docs/array.md)")
        # the last pairs of the list take the upper free tracks: fill from the top
        for q, s in zip(rp.pairs, slots[len(slots) - len(rp.pairs):]):
            rp.slots[q] = s
        plans.append(rp)
    return plans


def driver_cell(pair: str, arch) -> str:
    kind = arch.drivers[pair_role(pair)]              # "select" or "data" (spec [array] drivers)
    return spec.load()["drivers"][kind]


def driver_input(pair: str, inputs: list[str], arch) -> str | int:
    """What a driver's single-rail input X carries: an input name or the constant."""
    if pair == "cs":
        return arch.const_select
    if pair == "cd":
        return arch.const_data
    return inputs[int(pair[2:])]


def pin_lines(h: dict, plans: list) -> list[str]:
    """The macro's pin column, left to right: each input the map uses (in the order), the phase
    pin, VDD, VSS (spec [array_layout] pin_layer, phase_pin)."""
    lay = spec.load()["array_layout"]
    ins = h["inputs"]
    used = sorted({int(q[2:]) for rp in plans for q in rp.pairs if q.startswith("in")})
    names = [ins[i] for i in used] + [lay["phase_pin"], "VDD", "VSS"]
    outs = [o + sfx for o in h["outputs"] for sfx in ("", "_bar")]
    clash = sorted({n for n in names + outs if (names + outs).count(n) > 1})
    if clash:
        raise ArrayError(f"port names clash: {clash} (an input or output named like the phase pin, a supply or another port)")
    return names


def x_net(pair: str, inputs: list[str], arch) -> str:
    """The net on a driver's X: the input's pin, or the supply of the pair's constant."""
    v = driver_input(pair, inputs, arch)
    if isinstance(v, str):
        return v
    return "VDD" if v else "VSS"


def top_ports(h: dict, plans: list, arch) -> dict:
    """The array's top-level ports by role, as the drawing labels them and the reference
    netlist names them: inputs {input name: [ports that carry it]}, phase [the ports of the
    phase input], constants {port: 0 or 1 (tie it there)}, outputs [o, o_bar, ...],
    supplies {"VDD": [ports], "VSS": [ports]}. The benches (arrays.array_sim, the macro's
    Liberty) connect through this and nothing else. The drawing ties the constants inside and
    joins each input's, the phase's and each supply's rows in the pin column, so every role has
    one port a name."""
    names = pin_lines(h, plans)
    phase = spec.load()["array_layout"]["phase_pin"]
    res = {"inputs": {n: [n] for n in names[:-3]}, "phase": [phase], "constants": {}, "outputs": [],
           "supplies": {"VDD": ["VDD"], "VSS": ["VSS"]}}
    for o in h["outputs"]:
        res["outputs"] += [o, o + "_bar"]
    return res


# ------------------------------------------------------------------------------------------
# the drawing

def _pin_region(ly: kdb.Layout, cell: kdb.Cell, pin: str, metal: str) -> kdb.Region:
    lp = ly.find_layer(*tech.layer(metal + ".pin"))
    lt = ly.find_layer(*tech.layer(metal + ".text"))
    if lp is None or lt is None:
        raise ArrayError(f"{cell.name}: no {metal} pin layer")
    pts = [kdb.Point(t.text.x, t.text.y) for t in cell.shapes(lt).each(kdb.Shapes.STexts) if t.text.string == pin]
    reg = kdb.Region(cell.shapes(lp))
    reg.merge()
    hit = kdb.Region([p for p in reg.each() if any(p.inside(q) for q in pts)])
    if hit.is_empty():
        raise ArrayError(f"{cell.name}: no {metal} pin shape labelled {pin}")
    return hit


def _driver_columns(ly: kdb.Layout, cell: kdb.Cell, pins: tuple[str, ...], height: float) -> dict[str, tuple[float, float]]:
    """pin -> (x, y), the driver's frame: a Via1 on the pin's Metal1 (V1.c, V1.c1) under a
    Metal2 column (Mn.a wide) that keeps Mn.b from the cell's Metal2 and from the columns of the
    pins before it over the cell's whole height, so that a line from the pin may end on any
    track of the row or on either rail. The first such x from the pin's left end."""
    u = Canvas.u
    v1, v1enc, v1end, mw, sp = R("V1.a"), R("V1.c"), R("V1.c1"), R("Mn.a"), R("Mn.b")
    m2 = kdb.Region()
    for lname in ("Metal2", "Metal2.pin"):
        li = ly.find_layer(*tech.layer(lname))
        if li is not None:
            m2.insert(kdb.Region(cell.begin_shapes_rec(li)))
    m2.merge()
    step = u(tech.grid())
    res = {}
    for pin in pins:
        reg = _pin_region(ly, cell, pin, "Metal1")
        bb = reg.bbox()
        found = None
        for xc in range(bb.left + u(v1 / 2), bb.right - u(v1 / 2) + 1, step):
            col = kdb.Region(kdb.Box(xc - u(mw / 2), 0, xc + u(mw / 2), u(height)))
            if not (m2.sized(u(sp) - 1) & col).is_empty():
                continue
            for yc in range(bb.bottom + u(v1 / 2), bb.top - u(v1 / 2) + 1, step):
                if any((kdb.Region(kdb.Box(xc - u(v1 / 2 + ex), yc - u(v1 / 2 + ey), xc + u(v1 / 2 + ex),
                                           yc + u(v1 / 2 + ey))) - reg).is_empty()
                       for ex, ey in ((v1end, v1enc), (v1enc, v1end))):
                    found = (xc * DBU, yc * DBU)
                    break
            if found:
                break
        if not found:
            raise ArrayError(f"{cell.name}: no free Metal2 column over pin {pin} for a line to the pin column")
        res[pin] = (round(found[0], 6), round(found[1], 6))
        m2.insert(kdb.Box(u(found[0] - mw / 2), 0, u(found[0] + mw / 2), u(height)))
        m2.merge()
    return res


def _metal_num(name: str) -> int:
    if not name.startswith("Metal") or not name[5:].isdigit():
        raise ArrayError(f"spec [array_layout]: {name} is not a MetalN layer")
    return int(name[5:])


class Canvas:
    """Boxes in um, per layer, merged at the end into the top cell."""

    def __init__(self, ly: kdb.Layout, top: kdb.Cell):
        self.ly, self.top = ly, top
        self.regs: dict[str, kdb.Region] = {}

    @staticmethod
    def u(v: float) -> int:
        return int(round(v / DBU))

    def box(self, layer: str, b: kdb.DBox):
        self.regs.setdefault(layer, kdb.Region()).insert(kdb.Box(self.u(b.left), self.u(b.bottom), self.u(b.right), self.u(b.top)))

    def text(self, layer: str, s: str, x: float, y: float):
        self.top.shapes(self.ly.layer(*tech.layer(layer + ".text"))).insert(kdb.Text(s, kdb.Trans(self.u(x), self.u(y))))

    def flush(self):
        for layer, reg in self.regs.items():
            reg.merge()
            self.top.shapes(self.ly.layer(*tech.layer(layer))).insert(reg)


def leaf_gds(cell: str, work: Path) -> Path:
    """The leaf's GDS written by its own generator (the gds step's module) into work."""
    import importlib
    out = work / f"{cell}.gds"
    if not out.is_file():
        importlib.import_module(spec.cell(cell)["generator"]).build(out)
    return out


def build(h: dict, pts: dict, arch, gds: dict[str, Path], out: Path, top_name: str) -> dict:
    """Draw the array of header h and points pts (a via map's). gds: leaf cell -> its GDS."""
    s = spec.load()
    t, lay, drv = s["template"], s["array_layout"], s["drivers"]
    rows, cols, inputs = h["rows"], h["cols"], h["inputs"]
    plans = plan(rows, cols, pts, arch, lay)
    W, H = t["pitch_x"], t["pitch_y"]
    m2p = t["m2_pitch"]
    nk = int(lay["tracks"])
    tp = float(lay["track_pitch"])
    v, venc, vend = R("Vn.a"), R("Vn.c"), R("Vn.c1")
    v1, v1enc, v1end = R("V1.a"), R("V1.c"), R("V1.c1")
    mw = R("Mn.a")
    hv = v / 2
    reach = hv + vend                      # a metal's end beyond a via's centre
    nr, nt = _metal_num(lay["riser_layer"]), _metal_num(lay["track_layer"])
    nl, nc = _metal_num(lay["link_layer"]), _metal_num(lay["column_layer"])
    if nr != 2 or nt != 3 or nl != 4 or nc != 4:
        raise ArrayError("spec [array_layout]: this drawing has risers on Metal2, tracks on Metal3, links and columns on Metal4")
    RL, TL, LL = "Metal2", "Metal3", "Metal4"
    plb_name = arch.plb["name"]
    edge_name = next(n for n, c in s["cells"].items() if str(c.get("lef_class", "")).startswith("ENDCAP"))

    ly = kdb.Layout()
    ly.dbu = DBU
    cells: dict[str, kdb.Cell] = {}
    names = {plb_name, edge_name} | {driver_cell(q, arch) for rp in plans for q in rp.pairs}
    for name in sorted(names):
        src = kdb.Layout()
        src.read(str(gds[name]))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        cells[name] = c
    top = ly.create_cell(top_name)
    cv = Canvas(ly, top)
    widths = {n: rws.boundary(ly, c, n).width() * DBU for n, c in cells.items()}
    for n in cells:
        if abs(rws.boundary(ly, cells[n], n).height() * DBU - H) > 1e-9:
            raise ArrayError(f"cell {n} is not {H} um tall")

    # PLB pins and their Via1 landings (the PLB's own frame)
    from ..cells import plb as plbgen
    g = plbgen.geometry()
    ymid = lambda pr: round((pr[0] + pr[1]) / 2, 3)
    s_, a_, b_ = (arch.pairs[k] for k in ("select", "inp0", "inp1"))
    o_t, o_f = arch.pairs["out"]
    risers = {}                             # PLB pin -> (x of its riser, y of its Via1)
    for role, pr, ykey in (("S", s_, None), ("A", a_, "A_y"), ("B", b_, "A_y")):
        k = int(lay["risers"][role])
        x_t, x_f = k * m2p, round(W - k * m2p, 6)
        if role == "S":
            risers[pr[0]] = (x_t, ymid(g["S_y"]))
            risers[pr[1]] = (x_f, ymid(g["Sbar_y"]))
        else:
            risers[pr[0]] = (x_t, ymid(g[ykey]))
            risers[pr[1]] = (x_f, ymid(g[ykey]))
    plb = cells[plb_name]
    for pin, (x, y) in risers.items():
        reg = _pin_region(ly, plb, pin, "Metal1")
        vb = kdb.DBox(x - v1 / 2, y - v1 / 2, x + v1 / 2, y + v1 / 2)
        ok = any((kdb.Region(kdb.Box(Canvas.u(vb.left - ex), Canvas.u(vb.bottom - ey), Canvas.u(vb.right + ex),
                                     Canvas.u(vb.top + ey))) - reg).is_empty()
                 for ex, ey in ((v1enc, v1end), (v1end, v1enc)))
        if not ok:
            raise ArrayError(f"{plb_name}: no Via1 landing for pin {pin} at ({x:g}, {y:g}) (V1.c / V1.c1)")
    o_pin = {o_t: _pin_region(ly, plb, o_t, "Metal2").bbox(), o_f: _pin_region(ly, plb, o_f, "Metal2").bbox()}
    out_y = {o_t: int(lay["out_tracks"][0]) * tp, o_f: int(lay["out_tracks"][1]) * tp}
    o_x = {q: (b.left + b.right) / 2 * DBU for q, b in o_pin.items()}
    for q in (o_t, o_f):
        b = o_pin[q]
        if not (b.bottom * DBU <= out_y[q] - reach + 1e-9 and out_y[q] + reach <= b.top * DBU + 1e-9):
            raise ArrayError(f"{plb_name}: out track of {q} at y {out_y[q]:g} has no Via2 landing on its Metal2 pin")
    link_x = [int(k) * m2p for k in lay["link_tracks"]]
    col_x = [int(k) * m2p for k in lay["column_tracks"]]
    if [round(x, 6) for x in link_x] != [round(o_x[o_t], 6), round(o_x[o_f], 6)]:
        raise ArrayError("spec [array_layout] link_tracks are not on the PLB's O and Obar Metal2 tracks")
    r_lo, r_hi = tp - reach, nk * tp + reach          # riser extent (frame): crosses every track
    if r_lo < R("Mn.b") / 2 - 1e-9 or H - r_hi < R("Mn.b") / 2 - 1e-9:
        raise ArrayError("risers closer to the row edge than Mn.b / 2")

    # the pin column (x from 0): one Metal2 line per pin; then the rows. x of PLB column 0: the
    # widest row's drivers after the edge cell
    if _metal_num(lay["pin_layer"]) != 2:
        raise ArrayError("spec [array_layout]: this drawing has its pin column on Metal2")
    pin_names = pin_lines(h, plans)
    px = len(pin_names) * m2p
    line_x = {n: round((j + 0.5) * m2p, 6) for j, n in enumerate(pin_names)}
    drv_w = {rp.r: sum(widths[driver_cell(q, arch)] for q in rp.pairs) for rp in plans}
    x0 = round(px + widths[edge_name] + max(drv_w.values(), default=0.0), 6)
    x_end = x0 + cols * W
    rw = float(t["rail_width"])
    strips = {n: _driver_columns(ly, cells[n], (drv["input"], drv["phase"]), H)
              for n in sorted({driver_cell(q, arch) for rp in plans for q in rp.pairs})}

    def rtrans(rp: RowPlan, x: float = 0.0) -> kdb.DCplxTrans:
        if rp.mirrored:
            return kdb.DCplxTrans(1, 0, True, x, (rp.L + 1) * H)    # mirror in x axis then shift
        return kdb.DCplxTrans(1, 0, False, x, rp.L * H)

    def frame_track(rp: RowPlan, k: int) -> float:
        """The y (the row's cells' frame) of track k counted from the row's lower edge."""
        return ((nk + 1 - k) if rp.mirrored else k) * tp

    def place(cell: str, rp: RowPlan, x: float, flip_x: bool = False):
        c = cells[cell]
        w = widths[cell]
        tr = rtrans(rp, x + (w if flip_x else 0.0))
        if flip_x:
            tr = tr * kdb.DCplxTrans(1, 180, True, 0, 0)      # mirror about the y axis
        top.insert(kdb.DCellInstArray(c.cell_index(), tr))
        return tr

    def dbox(tr, x0_, y0_, x1_, y1_) -> kdb.DBox:
        return tr * kdb.DBox(x0_, y0_, x1_, y1_)

    def via(layer: str, tr, x: float, y: float):
        cv.box(layer, dbox(tr, x - hv, y - hv, x + hv, y + hv))

    min_len = R("Mn.d") / mw                # a Metal2 strip in a driver's free column (Mn.d)

    def strip(tr, x: float, y0_: float, y1_: float):
        lo, hi = min(y0_, y1_) - reach, max(y0_, y1_) + reach
        if hi - lo < min_len:               # lengthened inside the column, which is free from 0 to H
            hi = lo + min_len
            if hi > H:
                lo, hi = H - min_len, H
        cv.box(RL, dbox(tr, x - mw / 2, lo, x + mw / 2, hi))

    instances = []
    vias_drawn = []
    out_abs: dict[tuple[int, int], dict[str, kdb.DPoint]] = {}   # (r, c) -> O/Obar Via3 centre (abs)
    bl_abs: dict[tuple[int, int], dict[str, kdb.DPoint]] = {}
    for rp in plans:
        # cells: edge, drivers, PLBs, edge mirrored in x
        x = x0 - drv_w[rp.r] - widths[edge_name]
        tr = place(edge_name, rp, x)
        instances.append({"cell": edge_name, "row": rp.r, "x_um": round(x, 6)})
        # the row's rails on Metal1 to the pin column's VDD and VSS lines (Via1 on each)
        for edge_k in (rp.L, rp.L + 1):
            sup = "VSS" if edge_k % 2 == 0 else "VDD"
            ye = edge_k * H
            cv.box("Metal1", kdb.DBox(line_x[sup] - reach, ye - rw / 2, x + m2p, ye + rw / 2))
            yv = ye if 0 < edge_k < rows else ye + (1 if edge_k == 0 else -1) * (rw / 2 - hv - v1enc)
            cv.box("Via1", kdb.DBox(line_x[sup] - v1 / 2, yv - v1 / 2, line_x[sup] + v1 / 2, yv + v1 / 2))
        # the row's lines to the pin column: one free Metal3 track for each input driver's X and
        # one for the row's EV (the track nearest the pin first)
        free = [k for k in range(1, nk + 1) if not any(k in sl for sl in rp.slots.values())]
        need = [q for q in rp.pairs if q.startswith("in")]
        if len(free) < len(need) + 1:
            raise ArrayError(f"row {rp.r}: {len(need) + 1} lines to the pin column but only the free tracks {free}")
        line_track: dict[str, int] = {}
        for key, pin in [(q, drv["input"]) for q in need] + [("EV", drv["phase"])]:
            qd = need[0] if key == "EV" and need else (key if key != "EV" else rp.pairs[0])
            yp = strips[driver_cell(qd, arch)][pin][1]
            k = min(free, key=lambda k_: (abs(frame_track(rp, k_) - yp), k_))
            free.remove(k)
            line_track[key] = k
        ev_x = []
        x += widths[edge_name]
        for q in rp.pairs:
            dc = driver_cell(q, arch)
            tr = place(dc, rp, x)
            instances.append({"cell": dc, "row": rp.r, "pair": q, "x_um": round(x, 6)})
            for pin in (drv["input"], drv["phase"]):
                sx, sy = strips[dc][pin]
                cv.box("Via1", dbox(tr, sx - v1 / 2, sy - v1 / 2, sx + v1 / 2, sy + v1 / 2))
                if pin == drv["input"] and not q.startswith("in"):
                    # a constant: X tied to its rail on Metal2 (Via1 inside the rail's Metal1)
                    yr = H - rw / 2 + hv + v1enc if x_net(q, inputs, arch) == "VDD" else rw / 2 - hv - v1enc
                    cv.box("Via1", dbox(tr, sx - v1 / 2, yr - v1 / 2, sx + v1 / 2, yr + v1 / 2))
                    strip(tr, sx, sy, yr)
                    continue
                yt_ = frame_track(rp, line_track[q if pin == drv["input"] else "EV"])
                via("Via2", tr, sx, yt_)
                strip(tr, sx, sy, yt_)
                xa_ = (tr * kdb.DPoint(sx, yt_)).x
                if pin == drv["input"]:
                    dest = x_net(q, inputs, arch)
                    cv.box(TL, dbox(rtrans(rp), line_x[dest] - reach, yt_ - mw / 2, xa_ + reach, yt_ + mw / 2))
                    cv.box("Via2", dbox(rtrans(rp), line_x[dest] - hv, yt_ - hv, line_x[dest] + hv, yt_ + hv))
                else:
                    ev_x.append(xa_)
            # the pair's tracks: from the driver's Y pin to the last column, Via2 on Y and Ybar
            kt, kf = rp.slots[q]
            yt, yf = frame_track(rp, kt), frame_track(rp, kf)
            ys = {}
            for pin, yy in ((drv["outputs"][0], yt), (drv["outputs"][1], yf)):
                b = _pin_region(ly, cells[dc], pin, "Metal2").bbox()
                bx0, bx1, by0, by1 = b.left * DBU, b.right * DBU, b.bottom * DBU, b.top * DBU
                cxp = round(round((bx0 + bx1) / 2 / tech.grid()) * tech.grid(), 6)
                if yy - reach < by0 or yy + reach > by1:        # the pin extended on Metal2 to the track
                    cv.box(RL, dbox(tr, bx0, min(by0, yy - reach), bx1, max(by1, yy + reach)))
                via("Via2", tr, cxp, yy)
                ys[pin] = cxp
            xa = (tr * kdb.DPoint(ys[drv["outputs"][0]] - reach, 0)).x
            for yy in (yt, yf):
                cv.box(TL, dbox(rtrans(rp), xa, yy - mw / 2, x_end - W + risers[a_[1]][0] + reach, yy + mw / 2))
            x += widths[dc]
        if ev_x:
            ph_ = lay["phase_pin"]
            yt_ = frame_track(rp, line_track["EV"])
            cv.box(TL, dbox(rtrans(rp), line_x[ph_] - reach, yt_ - mw / 2, max(ev_x) + reach, yt_ + mw / 2))
            cv.box("Via2", dbox(rtrans(rp), line_x[ph_] - hv, yt_ - hv, line_x[ph_] + hv, yt_ + hv))
        # PLB columns
        for c in range(cols):
            xc = x0 + c * W
            tr = place(plb_name, rp, xc)
            instances.append({"cell": plb_name, "row": rp.r, "col": c, "x_um": round(xc, 6)})
            for pin, (rx, ry) in risers.items():
                cv.box(RL, dbox(tr, rx - mw / 2, r_lo, rx + mw / 2, r_hi))
                cv.box("Via1", dbox(tr, rx - v1 / 2, ry - v1 / 2, rx + v1 / 2, ry + v1 / 2))
            # own outputs: Via2 on the pin, a Metal3 track across the column lines
            ends = {o_t: (o_x[o_t], col_x[1]), o_f: (col_x[0], o_x[o_f])}
            out_abs[(rp.r, c)] = {}
            for q in (o_t, o_f):
                yy = out_y[q]
                lo, hi = min(ends[q]), max(ends[q])
                cv.box(TL, dbox(tr, lo - reach, yy - mw / 2, hi + reach, yy + mw / 2))
                via("Via2", tr, o_x[q], yy)
                if rp.r > 0:               # up to the PLB above: Via3 onto the link
                    via("Via3", tr, o_x[q], yy)
                out_abs[(rp.r, c)][q] = tr * kdb.DPoint(o_x[q], yy)
            # the below link: a pair of Metal3 tracks across every riser, Via3 from the link
            if rp.below:
                bl_abs[(rp.r, c)] = {}
                xs = [xx for xx, _ in risers.values()]
                for q, k in zip((o_t, o_f), lay["below_tracks"]):
                    yy = frame_track(rp, int(k))
                    cv.box(TL, dbox(tr, min(xs) - reach, yy - mw / 2, max(xs) + reach, yy + mw / 2))
                    via("Via3", tr, o_x[q], yy)
                    bl_abs[(rp.r, c)][q] = tr * kdb.DPoint(o_x[q], yy)
            # configuration vias of this PLB
            for name in sorted(pts.get((rp.r, c), ()), key=lambda n_: arch.by_name[n_].index):
                p = arch.by_name[name]
                if p.pin == "out":
                    # Via3 at O's out track x true column line (straight) or complement (crossed)
                    for q, ci in ((o_t, 1 if p.crossed else 0), (o_f, 0 if p.crossed else 1)):
                        via("Via3", tr, col_x[ci], out_y[q])
                    vias_drawn.append((rp.r, c, name))
                    continue
                pin_t, pin_f = arch.pairs[p.pin]
                q = pair_of(p)
                if q:
                    kt, kf = rp.slots[q]
                    src_y = (frame_track(rp, kt), frame_track(rp, kf))
                elif p.source == "below":
                    src_y = tuple(frame_track(rp, int(k)) for k in lay["below_tracks"])
                else:
                    raise ArrayError(f"PLB ({rp.r}, {c}): point {name}: no via site for source {p.source}")
                if p.crossed:
                    src_y = (src_y[1], src_y[0])
                via("Via2", tr, risers[pin_t][0], src_y[0])
                via("Via2", tr, risers[pin_f][0], src_y[1])
                vias_drawn.append((rp.r, c, name))
        x = x0 + cols * W
        place(edge_name, rp, x, flip_x=True)
        instances.append({"cell": edge_name, "row": rp.r, "x_um": round(x, 6), "mirrored_x": True})
    # Metal4: links up (O of (r+1, c) -> below link of (r, c)), column lines to the top edge
    for (r, c), d in bl_abs.items():
        for q in (o_t, o_f):
            a, b = out_abs[(r + 1, c)][q], d[q]
            cv.box(LL, kdb.DBox(a.x - mw / 2, min(a.y, b.y) - reach, a.x + mw / 2, max(a.y, b.y) + reach))
    top_y = rows * H
    y_low = min(p.y for d in out_abs.values() for p in d.values()) - reach
    outs = {}
    for o, c in h["outputs"].items():
        outs[c] = o
    for c in range(cols):
        for i, xx in enumerate(col_x):
            xa = x0 + c * W + xx
            cv.box(LL, kdb.DBox(xa - mw / 2, y_low, xa + mw / 2, top_y))
            if c in outs:
                cv.box(LL + ".pin", kdb.DBox(xa - mw / 2, y_low, xa + mw / 2, top_y))
                cv.text(LL, outs[c] + ("" if i == 0 else "_bar"), xa, top_y - mw / 2)
    # the pin column: full-height Metal2 lines, each its own pin shape and label
    for n, xl in line_x.items():
        b = kdb.DBox(xl - mw / 2, 0.0, xl + mw / 2, top_y)
        cv.box(RL, b)
        cv.box(RL + ".pin", b)
        cv.text(RL, n, xl, mw / 2)
    cv.flush()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    xs_left = min(i["x_um"] for i in instances)
    return {"gds": str(out), "top": top_name, "rows": rows, "cols": cols,
            "width_um": round(x_end + widths[edge_name], 6), "height_um": round(top_y, 6),
            "x_column0_um": x0, "left_end_um": xs_left, "pin_column": [[n_, x_] for n_, x_ in line_x.items()],
            "row_plans": [{"row": rp.r, "layout_row": rp.L, "mirrored": rp.mirrored, "below_link": rp.below,
                           "pairs": {q: list(rp.slots[q]) for q in rp.pairs}} for rp in plans],
            "configuration_points": len(vias_drawn), "instances": len(instances)}


# ------------------------------------------------------------------------------------------
# the reference netlist, from the mapping (never from the layout)

def reference(h: dict, pts: dict, arch, cdl: dict[str, Path], out: Path, top_name: str) -> Path:
    from ..signoff.views import read_cdl_ports

    s = spec.load()
    rows, cols, inputs = h["rows"], h["cols"], h["inputs"]
    plans = plan(rows, cols, pts, arch)
    plb = arch.plb["name"]
    edge = next(n for n, c in s["cells"].items() if str(c.get("lef_class", "")).startswith("ENDCAP"))
    o_t, o_f = arch.pairs["out"]
    # nets of each PLB's outputs: the output's name where the map puts a column point on it
    onet = {}
    for r in range(rows):
        for c in range(cols):
            onet[(r, c)] = {o_t: f"o_{r}_{c}_t", o_f: f"o_{r}_{c}_f"}
    col_out = {c: o for o, c in h["outputs"].items()}
    for (r, c), names in pts.items():
        for name in names:
            p = arch.by_name[name]
            if p.pin == "out":
                if c not in col_out:
                    raise ArrayError(f"PLB ({r}, {c}): {name} onto column {c}, which carries no output")
                o = col_out[c]
                t_, f_ = (o + "_bar", o) if p.crossed else (o, o + "_bar")
                onet[(r, c)] = {o_t: t_, o_f: f_}
    cells = {plb, edge} | {driver_cell(q, arch) for rp in plans for q in rp.pairs}
    ports_of = {}
    text = [f"* {top_name}: the via-programmed array written from the mapping's placement and points",
            "* (omtile.arrays.via_array.reference), the leaf cells' schematics instantiated by position"]
    for name in sorted(cells):
        _c, ports = read_cdl_ports(cdl[name], name)
        ports_of[name] = [p for p, _ in ports]
        text.append(Path(cdl[name]).read_text())
    inst = []

    def sup(p, rp):                          # the pin column straps every row's rails
        return p
    phase = s["array_layout"]["phase_pin"]
    names = pin_lines(h, plans)

    for rp in plans:
        inst.append(f"XE{rp.r}_l " + " ".join(sup(p, rp) for p in ports_of[edge]) + f" {edge}")
        inst.append(f"XE{rp.r}_r " + " ".join(sup(p, rp) for p in ports_of[edge]) + f" {edge}")
        for q in rp.pairs:
            dc = driver_cell(q, arch)
            drv = s["drivers"]
            net = {drv["input"]: x_net(q, inputs, arch), drv["phase"]: phase}
            yt, yf = drv["outputs"]
            net[yt], net[yf] = f"g_{q}_r{rp.r}_t", f"g_{q}_r{rp.r}_f"
            inst.append(f"XD_{q}_r{rp.r} " + " ".join(sup(p, rp) if p in ("VDD", "VSS") else net[p]
                                                      for p in ports_of[dc]) + f" {dc}")
        for c in range(cols):
            conn = {}
            for name in sorted(pts.get((rp.r, c), ()), key=lambda n_: arch.by_name[n_].index):
                p = arch.by_name[name]
                if p.pin == "out":
                    continue
                q = pair_of(p)
                if q:
                    t_, f_ = f"g_{q}_r{rp.r}_t", f"g_{q}_r{rp.r}_f"
                elif p.source == "below":
                    t_, f_ = onet[(rp.r + 1, c)][o_t], onet[(rp.r + 1, c)][o_f]
                else:
                    raise ArrayError(f"PLB ({rp.r}, {c}): point {name}: no via site for source {p.source}")
                if p.crossed:
                    t_, f_ = f_, t_
                pt_, pf_ = arch.pairs[p.pin]
                for pin, n_ in ((pt_, t_), (pf_, f_)):
                    if pin in conn and conn[pin] != n_:
                        raise ArrayError(f"PLB ({rp.r}, {c}): two points on pin {pin}")
                    conn[pin] = n_
            conn[o_t], conn[o_f] = onet[(rp.r, c)][o_t], onet[(rp.r, c)][o_f]
            nets = []
            for p in ports_of[plb]:
                if p in ("VDD", "VSS"):
                    nets.append(sup(p, rp))
                else:
                    nets.append(conn.get(p, f"nc_{rp.r}_{c}_{p}"))
            inst.append(f"XP{rp.r}_{c} " + " ".join(nets) + f" {plb}")
    outs = []
    for o in h["outputs"]:
        outs += [o, o + "_bar"]
    text += [f".SUBCKT {top_name} " + " ".join(names[:-2] + outs + names[-2:])] + inst + [".ENDS", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out


# ------------------------------------------------------------------------------------------

def reference_pins(ref: Path, top: str) -> dict[str, list[str]]:
    """Net (upper case, as the LVS database names it) -> the instance pins the reference joins
    to it ("XP3_0.B"), read from the reference's top subcircuit and its cells' port lists."""
    from ..signoff.views import read_cdl_ports
    from .. import spec as _spec
    ports_of: dict[str, list[str]] = {}
    lines = ref.read_text().splitlines()
    inside, out = False, {}
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            inside = t[1] == top
            continue
        if t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0].upper().startswith("X"):
            cell = t[-1]
            if cell not in ports_of:
                ports_of[cell] = [q for q, _ in read_cdl_ports(_spec.ROOT / "cells" / cell / f"{cell}.cdl", cell)[1]]
            for q, n in zip(ports_of[cell], t[1:-1]):
                out.setdefault(n.upper(), []).append(f"{t[0]}.{q}")
    return out


def _name_reference_pins(causes: list[str], pins: dict[str, list[str]]) -> list[str]:
    import re
    named = []
    for c in causes:
        m = re.search(r"schematic ([^,\s]+),", c)
        if m and m.group(1).upper() in pins:
            c += f" (reference pins {', '.join(pins[m.group(1).upper()])})"
        named.append(c)
    return named


def _mapping_points(m) -> tuple[dict, dict]:
    pl = m.placement
    h = {"name": m.name, "rows": pl.rows, "cols": pl.cols, "inputs": list(m.order),
         "outputs": {o: rc[1] for o, rc in pl.outputs.items()}}
    pts = {rc: set(p.points) for rc, p in pl.grid.items() if p.points}
    return h, pts


def run(expr: str, order: str | None, name: str, out: Path, vias: Path | None = None, signoff: bool = True,
        simulate: bool = False, liberty: bool = False) -> dict:
    """Map, draw, write the reference, sign off. Raises ArrayError / SignoffError / MappingError
    when it cannot run; returns the result with its verdict."""
    from .. import mapping
    from ..mapping import expr as exprmod
    from ..mapping import readers

    t0 = time.monotonic()
    arch = mapping.Arch()
    order_l = [x.strip() for x in order.split(",")] if order else None
    funcs, order_l = exprmod.from_expr(expr, order_l, arch.max_inputs, name)
    m = mapping.map_functions(funcs, order_l, name, arch)
    mapping.write(m, out / "map")
    vias = Path(vias) if vias else out / "map" / f"{name}.vias"
    try:
        hv_, pv = readers.read_vias(vias, arch)
    except readers.ReadError as ex:
        raise ArrayError(f"via map: {ex}") from None
    hm, pm = _mapping_points(m)
    if (hv_["rows"], hv_["cols"], hv_["inputs"], hv_["outputs"]) != (hm["rows"], hm["cols"], hm["inputs"], hm["outputs"]):
        raise ArrayError(f"via map {vias}: its region, inputs or outputs are not the mapping's")
    names = {arch.plb["name"]} | set(spec.load()["drivers"][k] for k in ("select", "data"))
    names |= {n for n, c in spec.load()["cells"].items() if str(c.get("lef_class", "")).startswith("ENDCAP")}
    leaves = out / "leaves"
    leaves.mkdir(parents=True, exist_ok=True)
    gds = {n: leaf_gds(n, leaves) for n in sorted(names)}
    cdl = {n: spec.ROOT / "cells" / n / f"{n}.cdl" for n in names}
    top = f"{name}_array"
    res = {"name": name, "expr": expr, "order": ",".join(order_l), "via_map": str(vias)}
    res["layout"] = build(hv_, pv, arch, gds, out / f"{top}.gds", top)
    ref = reference(hm, pm, arch, cdl, out / f"{top}.cdl", top)
    res["reference"] = str(ref)
    res["build_seconds"] = round(time.monotonic() - t0, 1)
    if not signoff:
        return res
    from ..signoff import drc, lvs
    r_drc = drc.check(out / f"{top}.gds", out / "drc")
    r_lvs = lvs.check(out / f"{top}.gds", ref, out / "lvs", top)
    causes = [f"DRC: {p}" for p in r_drc["problems"]]
    causes += [f"LVS: {e}" for e in _name_reference_pins(r_lvs["errors"] + r_lvs["cross_reference"]
                                                          + r_lvs.get("problems", []), reference_pins(ref, top))]
    if r_lvs["verdict"] != "pass" and not any(c.startswith("LVS") for c in causes):
        causes.append("LVS: the netlists do not match (no cause in the database)")
    ok = r_drc["verdict"] == "pass" and r_lvs["verdict"] == "pass"
    res["ports"] = top_ports(hm, plan(hm["rows"], hm["cols"], pm, arch), arch)
    if ok:                                  # the LEF block view and its pin access (arrays.macro_lef)
        from . import macro_lef
        res["macro"] = macro_lef.signoff(out / f"{top}.gds", res["ports"], out)
        causes += res["macro"]["causes"]
        ok = res["macro"]["verdict"] == "pass"
    if simulate:
        from . import array_sim
        if not ok:
            raise ArrayError("the re-simulation needs an array that passes DRC, LVS and its LEF and pin-access checks: " + "; ".join(causes)[:300])
        sm = array_sim.run(out / f"{top}.gds", ref, top, hm, funcs, order_l, out / "map" / f"{name}.v", out / "sim",
                           res["ports"])
        res["sim"] = sm
        causes += [f"re-simulation: {p}" for p in sm["problems"]]
        ok = sm["verdict"] == "pass"
    if liberty:
        from . import macro_lib
        from ..signoff import pex
        if not (r_drc["verdict"] == "pass" and r_lvs["verdict"] == "pass"):
            raise ArrayError("the Liberty needs an array that passes DRC and LVS: " + "; ".join(causes)[:300])
        if "sim" in res:
            net = Path(res["sim"]["extraction"]["netlist"])
        else:
            net = Path(pex.extract(out / f"{top}.gds", top, out / "sim" / "pex", ref)["netlist"])
        # the phases: where the re-simulation derived them (at the bench load), the longer of each
        # derived phase and spec [macro_liberty]'s (set so that the table's largest load completes),
        # else the spec's
        sp, ph = res.get("sim", {}).get("phases", {}), None
        if sp.get("derived"):
            mp = macro_lib.phases()
            ph = {"pre_ns": max(float(sp["pre_ns"]), mp["pre_ns"]), "eval_ns": max(float(sp["ev_ns"]), mp["eval_ns"])}
        lb = macro_lib.run(net, top, hm, funcs, res["ports"],
                           res["layout"], out / "liberty", ph=ph)
        res["liberty_phases_ns"] = ph or macro_lib.phases()
        res["liberty"] = {k: lb[k] for k in ("verdict", "problems", "seconds", "seconds_characterise")}
        res["liberty"]["files"] = {c: r["liberty"] for c, r in lb["corners"].items()}
        res["liberty"]["result"] = str(out / "liberty" / f"{top}_liberty.json")
        causes += [f"Liberty: {p}" for p in lb["problems"]]
        ok = ok and lb["verdict"] == "pass"
    res.update({"verdict": "pass" if ok else "fail", "causes": causes,
                "drc": {k: r_drc.get(k) for k in ("verdict", "violations", "by_rule", "seconds")},
                "lvs": {k: r_lvs.get(k) for k in ("verdict", "log_match", "errors", "cross_reference", "seconds")},
                "seconds": round(time.monotonic() - t0, 1)})
    (out / f"{top}.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def main(argv=None) -> int:
    from ..mapping import MappingError

    ap = argparse.ArgumentParser(prog="python -m omtile.arrays.via_array", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--expr", required=True)
    ap.add_argument("--order")
    ap.add_argument("--name", default="f")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--vias", type=Path, help="draw from this via map instead of the one the mapping writes")
    ap.add_argument("--no-signoff", action="store_true", help="draw and write the netlist only")
    ap.add_argument("--sim", action="store_true", help="also extract (klayout-pex) and re-simulate in ngspice "
                    "against Icarus on the emitted Verilog (spec [array_sim])")
    ap.add_argument("--liberty", action="store_true", help="also write the macro's Liberty (arrays.macro_lib, spec "
                    "[macro_liberty]): characterised on the extraction, re-simulated arc, OpenSTA")
    a = ap.parse_args(argv)
    try:
        r = run(a.expr, a.order, a.name, a.out.resolve(), a.vias, not a.no_signoff, a.sim, a.liberty)
    except (ArrayError, SignoffError, MappingError, OSError) as ex:
        print(f"via array: cannot run: {' '.join(str(ex).split())[:400]}", file=sys.stderr)
        return 2
    lo = r["layout"]
    size = f"{lo['rows']} x {lo['cols']} PLBs, {lo['width_um']:g} x {lo['height_um']:g} um"
    if a.no_signoff:
        print(f"{r['name']}: {size}; {lo['gds']}; reference {r['reference']} (no sign-off run)")
        return 0
    if "sim" in r:
        from . import array_sim
    print(f"{r['name']}: {size}; DRC {r['drc']['verdict']} ({r['drc']['violations']} violations), "
          f"LVS {r['lvs']['verdict']}"
          + (f"; LEF {r['macro']['lef']}, pin access {(r['macro']['pin_access'] or {}).get('verdict', 'not run')}"
             if "macro" in r else "")
          + (f"; re-simulation {r['sim']['verdict']} ({array_sim.summary(r['sim'])})" if "sim" in r else "")
          + (f"; Liberty {r['liberty']['verdict']} ({', '.join(r['liberty']['files'].values())})"
             if "liberty" in r else "")
          + f"; {r['seconds']} s; {a.out}/{r['name']}_array.json")
    if r["verdict"] != "pass":
        print(f"via array: {r['name']}: fail: {'; '.join(r['causes'])[:1500]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
