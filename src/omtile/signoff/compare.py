"""The PLB beside the kit's reference cell (spec kit.reference_cell, sg13g2_mux2_1): a gate on
its own figures. The figures are reported, not held to limits (the PLB need not be faster or
smaller than the kit cell); every one of them is cross-checked against an independent route
(crosscheck below), and the step's verdict is that cross-check's: a figure that disagrees fails
the step and CI (flow exit 1).

Both cells are extracted by the same tool and mode (klayout-pex 2.5D, mode CC, one thread, via
signoff.pex.extract) against their schematics, so kpex's own LVS must report "Netlists match":
the kit cell is copied out of the kit's standard-cell GDS into a GDS of its own under the build
folder and checked against the kit CDL; the PLB is built and checked against
cells/omtile_plb/omtile_plb.cdl, unless the caller passes a PLB netlist in (e.g. the flow's pex
step), which is then used as it is and the report says so.

One bench for both cells, at each corner of spec [compare] corners:
  * the selected data input (spec [compare] plb.pin / reference.pin) is driven by an ideal
    source 0 -> VDD -> 0, each edge a ramp of spec bench input_slew_ps (20-80 %); the selects
    are held so that this input passes (arc_hold); every other input is held at 0; each output
    (plb: O and Obar; reference: X) carries spec bench load_ff;
  * delay rise / fall: 50 %-50 % from the input edge to the output edge of the same direction;
  * input capacitance: the charge the data input's source delivers on a 0 -> VDD ramp, over VDD,
    with the path off (cap_hold);
  * energy over one full cycle (the rise and the fall of the data input), three ways:
      energy_fj      net energy delivered by every ideal source (supply VDD, VSS and each
                     input source, sum of v*i) from mid-way before the rising edge to the end of
                     the bench; over a full cycle this equals the energy dissipated in the cell
                     and its loads. An ideal source takes energy back when a node discharges into
                     it, so for a cell powered by its inputs this is far below C*VDD^2;
      energy_vdd_fj  the part delivered by the cell's VDD supply alone;
      energy_drv_fj  VDD times the charge every source sends into the cell while it is driven
                     high (rising edge included), plus the supply's energy: what the supplies of
                     ideal CMOS drivers at the same VDD would deliver (their own internal energy
                     excluded).
  * PLB only, one SDMLp cycle (protocol_energy_*): pre-discharge (S = Sbar = 1, data rails 0),
    then the evaluation levels of spec [compare] plb_protocol_eval (one rail of A/Abar and of
    B/Bbar rises, one select rail falls), then pre-discharge again; same three integrals.
  * area: PLB from spec template pitch_x * pitch_y; the kit cell from the kit LEF SIZE line.
  * the kit Liberty's A0 -> X cell_rise / cell_fall, A0 capacitance and internal rise / fall
    energy (+ C_load VDD^2: the supply energy of one cycle) at the bench slew and load, and the
    gap of the extracted figures to them. The kit Liberty is read with liberty-parser (the
    maintained reader of views.parse_liberty) and interpolated with views.table_at, before any
    extraction or simulation: a file the reader refuses stops the report, naming the file.

crosscheck(data, build_dir) rebuilds every figure by another route: delays, energies and the
input charge from a separate deck's waveform dump (wrdata, a finer time step), crossings and
integrals computed here; input capacitance also from small-signal AC at spec [compare]
ac_bias_points biases, integrated over 0..VDD (Simpson); areas from the prBoundary of the GDS
(kit cell, freshly built PLB); the Liberty gaps recomputed from the figures.

CLI: python -m omtile.signoff.compare [--build DIR] [--plb-netlist F]
     writes build/results/<cell>/compare.json and build/compare/compare.md; exit 0 when the
     cross-check passes, 1 when it fails, 2 when the report cannot be made.
"""
from __future__ import annotations

import argparse
import importlib
import concurrent.futures as cf
import math
import re
import sys
from pathlib import Path

import klayout.db as kdb

from .. import runinfo, spec, tech
from . import pex, sim
from .kit import SignoffError, kit_liberty

STEP = "compare"
UNITS = {"area_um2": "um2", "delay_rise_ps": "ps", "delay_fall_ps": "ps", "cin_ff": "fF",
         "energy_fj": "fJ", "energy_vdd_fj": "fJ", "energy_drv_fj": "fJ",
         "protocol_energy_fj": "fJ", "protocol_energy_vdd_fj": "fJ",
         "protocol_energy_drv_fj": "fJ"}
CORNER_FIGS = ["delay_rise_ps", "delay_fall_ps", "cin_ff", "energy_fj", "energy_vdd_fj",
               "energy_drv_fj"]
PROTOCOL_FIGS = ["protocol_energy_fj", "protocol_energy_vdd_fj", "protocol_energy_drv_fj"]

NOTES = [
    "omtile_plb is dual-rail: one cell holds two 2:1 muxes (O = Sbar?A:B and Obar = "
    "Sbar?Abar:Bbar); sg13g2_mux2_1 is one single-rail mux. The PLB area holds both rails.",
    "The PLB is a pass-transistor cell: the energy that charges its output comes from the "
    "driver of its data input, not from its VDD pin (its VDD only biases the PMOS bodies). "
    "sg13g2_mux2_1 is a restoring gate: its output energy comes from its VDD.",
    "energy (all sources): net energy delivered by every ideal source of the bench (the "
    "supply VDD, VSS and each input source; sum of v*i) over one full cycle, the rise and "
    "the fall of the data input. An ideal source takes energy back when a node discharges "
    "into it, so this is the energy dissipated in the cell and its loads, which for the "
    "PLB is far below C*VDD^2.",
    "energy with CMOS drivers: VDD times the charge each source sends into the cell while "
    "it is driven high (rising edge included), plus the energy of the cell's VDD: what the "
    "supplies of ideal CMOS drivers at the same VDD would deliver over the cycle (the "
    "drivers' own internal energy not included).",
    "The delays are from an ideal (zero-impedance) source at the data input: the PLB's pass "
    "path adds its resistance to its driver's in a real chain, while sg13g2_mux2_1 restores "
    "the level through its own output stage.",
    "PLB SDMLp cycle: pre-discharge (S = Sbar = 1, A = Abar = B = Bbar = 0), evaluation "
    "(S = 0, Sbar = 1, A = 1, Abar = 0, B = 0, Bbar = 1: one rail of each data pair rises, "
    "one select rail falls, O rises), pre-discharge again (O discharges through its NMOS into "
    "the data rails at 0); evaluation and pre-discharge edges start together, each a ramp of "
    "the bench slew; same integrals, same loads.",
]


# ============================================================================ kit cell

def kit_files() -> dict[str, Path]:
    d = tech.stdcell_dir()
    lib = spec.load()["kit"]["stdcell_lib"]
    f = {"gds": d / "gds" / f"{lib}.gds", "cdl": d / "cdl" / f"{lib}.cdl",
         "lef": d / "lef" / f"{lib}.lef"}
    for k, p in f.items():
        if not p.is_file():
            raise SignoffError(f"kit {k} file missing: {p}")
    return f


def kit_cell_gds(cell: str, out: Path) -> Path:
    """Copy one cell (and its subcells) of the kit GDS into a GDS of its own, the top cell."""
    src = kit_files()["gds"]
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.cell(cell)
    if c is None:
        raise SignoffError(f"cell {cell} is not in the kit GDS {src.name}")
    new = kdb.Layout()
    new.dbu = ly.dbu
    top = new.create_cell(cell)
    top.copy_tree(c)
    out.parent.mkdir(parents=True, exist_ok=True)
    new.write(str(out))
    return out


def lef_size(cell: str, lef: Path | None = None) -> tuple[float, float]:
    """(width, height) um from the SIZE line of MACRO cell in the kit LEF."""
    lef = lef or kit_files()["lef"]
    text = lef.read_text(errors="replace")
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text,
                  re.M | re.S)
    if not m:
        raise SignoffError(f"MACRO {cell} not in the kit LEF {lef.name}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise SignoffError(f"MACRO {cell} of {lef.name} has no SIZE line")
    return float(s.group(1)), float(s.group(2))


def gds_boundary(gds: Path, cell: str) -> dict:
    """Width, height, area (um) of the cell's prBoundary (kit layer prBoundary.boundary)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise SignoffError(f"cell {cell} not in {gds.name}")
    li = ly.find_layer(*tech.layer("prBoundary.boundary"))
    if li is None:
        raise SignoffError(f"{gds.name} has no prBoundary.boundary layer")
    box = c.dbbox_per_layer(li)
    if box.empty():
        raise SignoffError(f"cell {cell} of {gds.name} has no prBoundary")
    return {"w_um": box.width(), "h_um": box.height(), "area_um2": box.width() * box.height()}


# ------------------------------------------------------------------------------- Liberty

def _one(groups: list[dict], what: str, path: Path) -> dict:
    if len(groups) != 1:
        raise SignoffError(f"kit Liberty {path.name}: {len(groups)} {what}")
    return groups[0]


def liberty_reference(cell: str, related: str, pin: str, corner_name: str, slew_ps: float,
                      load_ff: float) -> dict:
    """The kit Liberty's related -> pin cell_rise / cell_fall (ps) and internal rise / fall
    energy (fJ) at the slew and load, and the related pin's capacitance (fF). The kit Liberty
    is read with liberty-parser (views.parse_liberty, the cell alone kept) and its tables
    interpolated with views.table_at; a file the reader refuses, a missing group or a second
    one raises SignoffError naming the file."""
    from . import views
    path = kit_liberty(corner_name)
    try:
        lib = views.parse_liberty(path, cells=[cell])
        t_ps, c_ff = views.time_unit_ps(lib, path.name), views.cap_unit_ff(lib, path.name)
    except views.ViewError as ex:
        raise SignoffError(f"kit {ex}") from None
    if str(lib["attrs"].get("voltage_unit", "")).strip() != "1V":
        raise SignoffError(f"kit Liberty {path.name}: voltage unit 1V not found")
    cg = _one([g for g in lib["groups"] if g["type"] == "cell" and g["args"] == [cell]],
              f"cell groups {cell}", path)

    def pin_group(name: str) -> dict:
        return _one([g for g in cg["groups"] if g["type"] == "pin" and g["args"] == [name]],
                    f"pin groups {name} in {cell}", path)

    rp, pp = pin_group(related), pin_group(pin)
    cap = rp["attrs"].get("capacitance")
    if not isinstance(cap, float):
        raise SignoffError(f"kit Liberty {path.name}: {cell} pin {related} has no capacitance")
    arc = _one([g for g in pp["groups"] if g["type"] == "timing"
                and g["attrs"].get("related_pin") == related],
               f"timing groups {related} -> {pin} in {cell}", path)
    power = _one([g for g in pp["groups"] if g["type"] == "internal_power"
                  and g["attrs"].get("related_pin") == related],
                 f"internal_power groups {related} -> {pin} in {cell}", path)
    if "when" in power["attrs"]:
        raise SignoffError(f"kit Liberty {path.name}: internal_power {related} -> {pin} of {cell} "
                           "has a when (expected one unconditional group)")
    out = {"liberty": path.name, "cin_ff": cap * c_ff}
    s, l = slew_ps / t_ps, load_ff / c_ff
    for grp, kind, key, scale in ((arc, "cell_rise", "delay_rise_ps", t_ps),
                                  (arc, "cell_fall", "delay_fall_ps", t_ps),
                                  # energy unit = voltage unit x capacitance unit (1 V x 1 pF = 1 pJ)
                                  (power, "rise_power", "internal_rise_fj", c_ff),
                                  (power, "fall_power", "internal_fall_fj", c_ff)):
        tab = _one([g for g in grp["groups"] if g["type"] == kind],
                   f"{kind} tables {related} -> {pin} in {cell}", path)
        try:
            v = views.table_at(tab, s, l, f"kit Liberty {path.name} {cell} {related} -> {pin}")
        except views.ViewError as ex:
            raise SignoffError(str(ex)) from None
        out[key] = v * scale
    return out


# ================================================================================= benches

def _cfg() -> dict:
    return spec.load()["compare"]


def bench_cell(role: str, name: str, netlist: Path) -> dict:
    """The bench description of one cell: pins from its extracted subcircuit, arc from spec."""
    cfg = _cfg()
    a = cfg["plb" if role == "plb" else "reference"]
    ports = sim.subckt_ports(netlist, name)
    sup = list(cfg["supplies"])
    outs = list(a["outputs"])
    missing = [p for p in sup + outs + [a["pin"]] + list(a["arc_hold"]) + list(a["cap_hold"])
               if p not in ports]
    if missing:
        raise SignoffError(f"{name}: ports {missing} not in its extracted subcircuit {ports}")
    inputs = [p for p in ports if p not in sup and p not in outs]
    d = {"role": role, "cell": name, "netlist": str(netlist), "ports": ports, "inputs": inputs,
         "pin": a["pin"], "out": a["out"], "outputs": outs,
         "arc_hold": dict(a["arc_hold"]), "cap_hold": dict(a["cap_hold"])}
    if role == "plb":
        pre = {q: 0 for q in inputs}
        pre.update(spec.cell(name)["predischarge"])
        ev = dict(cfg["plb_protocol_eval"])
        if set(ev) != set(inputs):
            raise SignoffError(f"plb_protocol_eval pins {sorted(ev)} differ from the inputs {inputs}")
        d["protocol"] = {"pre": pre, "eval": ev}
    return d


def window() -> dict:
    """Bench times (s): rising edge start, falling edge start, integration start (half-way to
    the rising edge), stop; spec [compare] window, multiples of bench phase_ns."""
    ph = spec.load()["bench"]["phase_ns"] * 1e-9
    w = _cfg()["window"]
    t_r, t_f = w["rise"] * ph, w["fall"] * ph
    return {"t_r": t_r, "t_f": t_f, "t0": 0.5 * t_r, "stop": w["stop"] * ph}


def levels(cell: dict, kind: str) -> dict[str, list[tuple[float, float]]]:
    """Per input pin, its levels (fraction of VDD) at times (s); changes ramp over the slew."""
    w = window()
    out = {}
    for p in cell["inputs"]:
        if kind == "arc":
            lv = [(0.0, 0), (w["t_r"], 1), (w["t_f"], 0)] if p == cell["pin"] else [(0.0, cell["arc_hold"].get(p, 0))]
        elif kind == "cap":
            lv = [(0.0, 0), (w["t_r"], 1)] if p == cell["pin"] else [(0.0, cell["cap_hold"].get(p, 0))]
        elif kind == "pro":
            pre, ev = cell["protocol"]["pre"][p], cell["protocol"]["eval"][p]
            lv = [(0.0, pre), (w["t_r"], ev), (w["t_f"], pre)]
        else:
            raise ValueError(kind)
        if any(v not in (0, 1) for _t, v in lv):
            raise SignoffError(f"{cell['cell']} {kind}: levels must be 0 or 1: {lv}")
        out[p] = lv
    return out


def high_intervals(lv: list[tuple[float, float]], t0: float, t1: float) -> list[tuple[float, float]]:
    """Where a source is driven high, clipped to [t0, t1]: from the start of each rising edge
    (or the start) to the start of the next falling edge (or the end)."""
    out = []
    cur = lv[0][1]
    start = 0.0 if cur == 1 else None
    for t, v in lv[1:]:
        if v == cur:
            continue
        if v == 1:
            start = t
        else:
            out.append((start, t))
            start = None
        cur = v
    if start is not None:
        out.append((start, math.inf))
    clipped = [(max(a, t0), min(b, t1)) for a, b in out]
    return [(a, b) for a, b in clipped if b > a]


def _node(tag: str, p: str) -> str:
    return f"{p.lower()}_{tag}"


def _src(tag: str, p: str) -> str:
    return f"V{tag}_{p}"


def _instance_lines(cell: dict, corner: dict, tag: str, lv: dict, dc: dict | None = None) -> list[str]:
    """Sources, cell instance and loads of one bench instance. dc: {pin: 'DC ... AC ...'}."""
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    tr = sim.ramp_s(b["input_slew_ps"])
    sup_hi, sup_lo = _cfg()["supplies"]
    lines = [f"{_src(tag, sup_hi)} {_node(tag, sup_hi)} 0 {vdd}",
             f"{_src(tag, sup_lo)} {_node(tag, sup_lo)} 0 0"]
    conn = {sup_hi: _node(tag, sup_hi), sup_lo: _node(tag, sup_lo)}
    for p in cell["inputs"]:
        conn[p] = _node(tag, p)
        if dc and p in dc:
            src = dc[p]
        elif len(lv[p]) == 1:
            src = f"{vdd * lv[p][0][1]:.6g}"
        else:
            src = sim.pwl([(t, vdd * v) for t, v in lv[p]], tr)
        lines.append(f"{_src(tag, p)} {conn[p]} 0 {src}")
    for o in cell["outputs"]:
        conn[o] = _node(tag, o)
    lines.append(sim.instance(tag, cell["cell"], cell["ports"], conn))
    for o in cell["outputs"]:
        lines.append(f"CL{tag}_{o} {conn[o]} 0 {b['load_ff']}f")
    return lines


def _sources(cell: dict) -> list[str]:
    return list(_cfg()["supplies"]) + list(cell["inputs"])


def drive_intervals(p: str, lv: dict, t0: float, t1: float) -> list[tuple[float, float]]:
    """Where source p counts as driven high: the supply throughout, VSS never, an input source
    by its levels (high_intervals)."""
    sup_hi, sup_lo = _cfg()["supplies"]
    if p == sup_hi:
        return [(t0, t1)]
    if p == sup_lo:
        return []
    return high_intervals(lv[p], t0, t1)


def _energy_meas(cell: dict, corner: dict, tag: str, lv: dict) -> tuple[list[str], list[str]]:
    """.meas lines: e_<tag> (all sources), ev_<tag> (supply), q_<tag>_<k> (charges of the
    high intervals; the supply counts as high throughout)."""
    w = window()
    t0, t1 = w["t0"], w["stop"] - 1e-12
    terms = [f"v({_node(tag, p)})*i({_src(tag, p)})" for p in _sources(cell)]
    lines = [f".meas tran e_{tag} INTEG par('-({'+'.join(terms)})') FROM={t0:.6e} TO={t1:.6e}",
             f".meas tran ev_{tag} INTEG par('-({terms[0]})') FROM={t0:.6e} TO={t1:.6e}"]
    names = [f"e_{tag}", f"ev_{tag}"]
    k = 0
    for p in _sources(cell):
        for a, b in drive_intervals(p, lv, t0, t1):
            lines.append(f".meas tran q_{tag}_{k} INTEG par('-i({_src(tag, p)})') FROM={a:.6e} TO={b:.6e}")
            names.append(f"q_{tag}_{k}")
            k += 1
    return lines, names


def _sum_q(m: dict, tag: str) -> float:
    return sum(v for n, v in m.items() if n.startswith(f"q_{tag}_"))


def bench_deck(cell: dict, corner_name: str) -> tuple[list[str], list[str]]:
    """The report bench of one cell at one corner: arc, input capacitance, (PLB) SDMLp cycle."""
    corner = spec.corners()[corner_name]
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    w = window()
    deck = sim.header(corner, [Path(cell["netlist"])], f"compare bench {cell['cell']} {corner_name}")
    names = []
    lv = levels(cell, "arc")
    deck += _instance_lines(cell, corner, "arc", lv)
    h = b["delay_th"] * vdd
    i_n, o_n = _node("arc", cell["pin"]), _node("arc", cell["out"])
    deck += [f".meas tran dr TRIG v({i_n}) VAL={h} RISE=1 TARG v({o_n}) VAL={h} RISE=1",
             f".meas tran df TRIG v({i_n}) VAL={h} FALL=1 TARG v({o_n}) VAL={h} FALL=1"]
    names += ["dr", "df"]
    ml, mn = _energy_meas(cell, corner, "arc", lv)
    deck += ml
    names += mn
    deck += _instance_lines(cell, corner, "cap", levels(cell, "cap"))
    deck.append(f".meas tran qcap INTEG i({_src('cap', cell['pin'])}) FROM={w['t0']:.6e} TO={w['t_f']:.6e}")
    names.append("qcap")
    if "protocol" in cell:
        lvp = levels(cell, "pro")
        deck += _instance_lines(cell, corner, "pro", lvp)
        ml, mn = _energy_meas(cell, corner, "pro", lvp)
        deck += ml
        names += mn
    deck.append(f".tran {b['step_ps']}p {w['stop']:.6e} 0 {b['step_ps']}p")
    return deck, names


def figures_from_meas(cell: dict, corner_name: str, m: dict) -> dict:
    vdd = spec.corners()[corner_name]["vdd"]
    f = {"delay_rise_ps": m["dr"] * 1e12, "delay_fall_ps": m["df"] * 1e12,
         "cin_ff": -m["qcap"] / vdd * 1e15,
         "energy_fj": m["e_arc"] * 1e15, "energy_vdd_fj": m["ev_arc"] * 1e15,
         "energy_drv_fj": vdd * _sum_q(m, "arc") * 1e15}
    if "protocol" in cell:
        f.update({"protocol_energy_fj": m["e_pro"] * 1e15,
                  "protocol_energy_vdd_fj": m["ev_pro"] * 1e15,
                  "protocol_energy_drv_fj": vdd * _sum_q(m, "pro") * 1e15})
    return {k: round(v, 4) for k, v in f.items()}


def _bench_job(job) -> dict:
    cell, corner_name, run_dir = job
    deck, names = bench_deck(cell, corner_name)
    out = sim.ngspice(deck, Path(run_dir), f"bench_{cell['cell']}_{corner_name}")
    return figures_from_meas(cell, corner_name, sim.parse_meas(out, names))


# ============================================================================== the report

def _rel(p: Path, base: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(base.resolve()))
    except ValueError:
        return str(p)


def _resolve(p: str, base: Path) -> Path:
    q = Path(p)
    return q if q.is_absolute() else base / q


def _extract_job(job) -> dict:
    gds, cell, run_dir, cdl, ports = job
    return pex.extract(Path(gds), cell, Path(run_dir), Path(cdl), ports)


def compare(build_dir: Path, plb_netlist: Path | None = None, *, ref_cell: str | None = None,
            corners: list[str] | None = None, check: bool = True, cell: str | None = None) -> dict:
    """Extract (as needed), simulate and report both cells; write build/results/<cell>/compare.json.

    With check, the cross-check runs too and its result and verdict go into the report."""
    build_dir = Path(build_dir).resolve()
    work = build_dir / "compare"
    s = spec.load()
    ref = ref_cell or s["kit"]["reference_cell"]
    plb_name = cell or _cfg()["cell"]
    corners = list(corners or _cfg()["corners"])
    for c in corners:
        if c not in spec.corners():
            raise SignoffError(f"corner {c} not in spec [corners]")
    # the kit cell first: a missing kit cell or a kit Liberty that cannot be read stops the
    # report before any run
    kf = kit_files()
    ref_gds = kit_cell_gds(ref, work / "gds" / f"{ref}.gds")
    w, h = lef_size(ref, kf["lef"])
    b = s["bench"]
    rcfg = _cfg()["reference"]
    kit_lib = {c: liberty_reference(ref, rcfg["pin"], rcfg["out"], c, b["input_slew_ps"], b["load_ff"])
               for c in corners}
    jobs = [(str(ref_gds), ref, str(work / f"pex_{ref}"), str(kf["cdl"]), None)]
    if plb_netlist is None:
        plb_gds = work / "gds" / f"{plb_name}.gds"
        importlib.import_module(spec.cell(plb_name)["generator"]).build(plb_gds)
        cdl = spec.ROOT / "cells" / plb_name / f"{plb_name}.cdl"
        jobs.append((str(plb_gds), plb_name, str(work / f"pex_{plb_name}"), str(cdl), spec.cell(plb_name)["ports"]))
        plb_src = f"built and extracted here, LVS against {cdl.name}: Netlists match"
    elif not Path(plb_netlist).is_file():
        raise SignoffError(f"PLB netlist missing: {plb_netlist}")
    with cf.ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        ext = list(ex.map(_extract_job, jobs))
    ref_net = Path(ext[0]["netlist"])
    plb_net = Path(plb_netlist).resolve() if plb_netlist is not None else Path(ext[1]["netlist"])
    cells = {plb_name: bench_cell("plb", plb_name, plb_net), ref: bench_cell("reference", ref, ref_net)}
    t = s["template"]
    cells[plb_name]["area_um2"] = round(t["pitch_x"] * t["pitch_y"], 6)
    cells[plb_name]["area_source"] = "spec template pitch_x * pitch_y"
    cells[ref]["area_um2"] = round(w * h, 6)
    cells[ref]["area_source"] = f"kit LEF {kf['lef'].name} SIZE {w:g} BY {h:g}"
    cells[plb_name]["extraction"] = (
        {"source": plb_src, "seconds": ext[1]["seconds"], "devices": ext[1]["devices"]}
        if plb_netlist is None else {"source": f"netlist {Path(plb_netlist).name} passed in (its "
                                               "extraction step, not checked here)"})
    cells[ref]["extraction"] = {"source": f"kit GDS {kf['gds'].name} cell copied out, LVS against "
                                          f"kit CDL {kf['cdl'].name}: Netlists match",
                                "seconds": ext[0]["seconds"], "devices": ext[0]["devices"]}
    run_dir = work / "sim"
    bjobs = [(cells[n], c, str(run_dir)) for n in cells for c in corners]
    res = sim.parallel(bjobs, _bench_job)
    for (cell, c, _r), f in zip(bjobs, res):
        cells[cell["cell"]].setdefault("corners", {})[c] = f
    lib = {}
    for c in corners:
        r = dict(kit_lib[c])
        m = cells[ref]["corners"][c]
        r["gap_rise"] = round(m["delay_rise_ps"] / r["delay_rise_ps"] - 1, 4)
        r["gap_fall"] = round(m["delay_fall_ps"] / r["delay_fall_ps"] - 1, 4)
        r["gap_cin"] = round(m["cin_ff"] / r["cin_ff"] - 1, 4)
        # the supply energy of one bench cycle by the Liberty: internal energy of the output's
        # rise and fall plus C_load VDD^2 (the load's switching energy, booked apart)
        vdd = spec.corners()[c]["vdd"]
        r["energy_vdd_fj"] = r["internal_rise_fj"] + r["internal_fall_fj"] + b["load_ff"] * vdd * vdd
        r["gap_energy_vdd"] = round(m["energy_vdd_fj"] / r["energy_vdd_fj"] - 1, 4)
        lib[c] = {k: (round(v, 4) if isinstance(v, float) else v) for k, v in r.items()}
    for cd in cells.values():
        cd["netlist"] = _rel(Path(cd["netlist"]), build_dir)
    data = {
        "step": STEP,
        "plb": plb_name, "reference": ref, "corners": corners,
        "cells": cells,
        "liberty": lib,
        "units": dict(UNITS, gap="fraction: extracted / Liberty - 1"),
        "bench": {"input_slew_ps_20_80": b["input_slew_ps"],
                  "ramp_0_100_ps": round(sim.ramp_s(b["input_slew_ps"]) * 1e12, 3),
                  "load_ff": b["load_ff"], "step_ps": b["step_ps"],
                  "delay_threshold": b["delay_th"],
                  "window_ns": {k: round(v * 1e9, 4) for k, v in window().items()},
                  "corners": {c: {k: spec.corners()[c][k] for k in ("lib", "vdd", "temp")} for c in corners},
                  "extraction": spec.corners()[corners[0]]["extraction"]},
        "notes": NOTES,
        "run": runinfo.stamp(),
    }
    if check:
        data["crosscheck"] = crosscheck(data, build_dir)
        data["verdict"] = data["crosscheck"]["verdict"]
    runinfo.write_result(STEP, data, build_dir, plb_name)
    return data


# ============================================================================= cross-check

def dump_deck(cell: dict, corner_name: str, out_name: str) -> tuple[list[str], list[str]]:
    """A separate deck: the arc, input-capacitance and (PLB) SDMLp instances, a waveform dump
    of every source's voltage and current and every output, no .meas."""
    corner = spec.corners()[corner_name]
    b = spec.load()["bench"]
    w = window()
    step = b["step_ps"] * _cfg()["dump_step_ratio"]
    deck = sim.header(corner, [Path(cell["netlist"])], f"compare cross-check dump {cell['cell']} {corner_name}")
    tags = ["arc", "cap"] + (["pro"] if "protocol" in cell else [])
    vecs = []
    for tag in tags:
        lv = levels(cell, tag)
        deck += _instance_lines(cell, corner, tag, lv)
        vecs += [f"v({_node(tag, p)})" for p in _sources(cell)]
        vecs += [f"i({_src(tag, p)})" for p in _sources(cell)]
        vecs += [f"v({_node(tag, o)})" for o in cell["outputs"]]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step}p {w['stop']:.6e} 0 {step}p",
             f"wrdata {out_name} " + " ".join(vecs), ".endc"]
    return deck, vecs


def read_dump(path: Path) -> dict[str, list[float]]:
    if not path.is_file():
        raise SignoffError(f"waveform dump missing: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SignoffError(f"waveform dump {path.name} is empty")
    head = lines[0].split()
    cols = {h.lower(): [] for h in head}
    keys = [h.lower() for h in head]
    for ln in lines[1:]:
        vals = ln.split()
        if len(vals) != len(keys):
            raise SignoffError(f"waveform dump {path.name}: ragged line")
        for k, v in zip(keys, vals):
            cols[k].append(float(v))
    return cols


def crossing(t: list[float], v: list[float], level: float, rising: bool) -> float:
    """First time v crosses level in the given direction (linear between samples)."""
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    raise SignoffError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V in the dump")


def integral(t: list[float], y: list[float], a: float, b: float) -> float:
    """Trapezoid integral of y over [a, b] (samples linearly interpolated at the ends)."""
    def at(x):
        for k in range(1, len(t)):
            if t[k] >= x:
                f = (x - t[k - 1]) / (t[k] - t[k - 1])
                return y[k - 1] + f * (y[k] - y[k - 1])
        raise SignoffError(f"time {x:g} beyond the dump")
    pts = [(a, at(a))] + [(t[k], y[k]) for k in range(len(t)) if a < t[k] < b] + [(b, at(b))]
    return sum((pts[k][0] - pts[k - 1][0]) * (pts[k][1] + pts[k - 1][1]) / 2 for k in range(1, len(pts)))


def _dump_job(job) -> dict:
    cell, corner_name, run_dir = job
    vdd = spec.corners()[corner_name]["vdd"]
    name = f"dump_{cell['cell']}_{corner_name}"
    deck, _vecs = dump_deck(cell, corner_name, f"{name}.txt")
    sim.ngspice(deck, Path(run_dir), name)
    d = read_dump(Path(run_dir) / f"{name}.txt")
    t = d["time"]
    w = window()
    t0, t1 = w["t0"], w["stop"] - 1e-12
    h = spec.load()["bench"]["delay_th"] * vdd
    vin, vout = d[f"v({_node('arc', cell['pin'])})"], d[f"v({_node('arc', cell['out'])})"]
    f = {"delay_rise_ps": (crossing(t, vout, h, True) - crossing(t, vin, h, True)) * 1e12,
         "delay_fall_ps": (crossing(t, vout, h, False) - crossing(t, vin, h, False)) * 1e12}
    i_cap = [-x for x in d[f"i({_src('cap', cell['pin'])})".lower()]]
    f["cin_ff"] = integral(t, i_cap, t0, w["t_f"]) / vdd * 1e15
    sup_hi = _cfg()["supplies"][0]
    for tag, pre in (("arc", ""), ("pro", "protocol_")):
        if tag == "pro" and "protocol" not in cell:
            continue
        lv = levels(cell, tag)
        e = ev = drv = 0.0
        for p in _sources(cell):
            v = d[f"v({_node(tag, p)})"]
            i = [-x for x in d[f"i({_src(tag, p)})".lower()]]
            pw = [a * b for a, b in zip(v, i)]
            ep = integral(t, pw, t0, t1)
            e += ep
            if p == sup_hi:
                ev = ep
            drv += sum(integral(t, i, a, b) for a, b in drive_intervals(p, lv, t0, t1)) * vdd
        f[f"{pre}energy_fj"] = e * 1e15
        f[f"{pre}energy_vdd_fj"] = ev * 1e15
        f[f"{pre}energy_drv_fj"] = drv * 1e15
    return {k: round(v, 4) for k, v in f.items()}


def ac_deck(cell: dict, corner_name: str) -> tuple[list[str], list[str]]:
    """Small-signal input capacitance of the data pin at ac_bias_points biases 0..VDD, path off."""
    corner = spec.corners()[corner_name]
    vdd = corner["vdd"]
    cfg = _cfg()
    n = cfg["ac_bias_points"]
    f = cfg["ac_freq_hz"]
    deck = sim.header(corner, [Path(cell["netlist"])], f"compare cross-check AC {cell['cell']} {corner_name}")
    lv = levels(cell, "cap")
    names = []
    for j in range(n):
        vb = vdd * j / (n - 1)
        tag = f"ac{j}"
        deck += _instance_lines(cell, corner, tag, lv, dc={cell["pin"]: f"DC {vb:.6g} AC 1"})
        names.append(f"cac{j}")
    deck += [".control", f"ac lin 1 {f:g} {f:g}"]
    for j in range(n):
        deck.append(f"let cac{j} = -imag(i({_src(f'ac{j}', cell['pin'])}))/(2*pi*{f:g})")
    deck += ["print " + " ".join(names), ".endc"]
    return deck, names


def _ac_job(job) -> float:
    cell, corner_name, run_dir = job
    n = _cfg()["ac_bias_points"]
    if n < 3 or n % 2 == 0:
        raise SignoffError("spec [compare] ac_bias_points must be odd and at least 3 (Simpson)")
    deck, names = ac_deck(cell, corner_name)
    out = sim.ngspice(deck, Path(run_dir), f"ac_{cell['cell']}_{corner_name}")
    m = sim.parse_meas(out, names)
    c = [m[f"cac{j}"] for j in range(n)]
    wts = [1] + [4 if j % 2 else 2 for j in range(1, n - 1)] + [1]
    # (1/VDD) * integral of C(V) dV over 0..VDD, Simpson with h = VDD/(n-1)
    return round(sum(a * b for a, b in zip(wts, c)) / (3 * (n - 1)) * 1e15, 4)


def _agree(a: float, b: float, rel: float, ab: float) -> tuple[bool, float]:
    if not (isinstance(a, (int, float)) and math.isfinite(a)):
        return False, math.inf
    d = abs(a - b)
    return d <= max(rel * abs(b), ab), (d / abs(b) if b else math.inf)


def crosscheck(data: dict, build_dir: Path) -> dict:
    """Every figure of the report beside its independent route; verdict pass only when all agree."""
    build_dir = Path(build_dir).resolve()
    work = build_dir / "compare" / "xcheck"
    tol = _cfg()["xcheck"]
    cells = {}
    for name, cd in data["cells"].items():
        c = dict(cd)
        c["netlist"] = str(_resolve(cd["netlist"], build_dir))
        if not Path(c["netlist"]).is_file():
            raise SignoffError(f"cross-check: netlist of {name} missing: {c['netlist']}")
        cells[name] = c
    corners = data["corners"]
    jobs = [(cells[n], c, str(work)) for n in cells for c in corners]
    dumps = sim.parallel(jobs, _dump_job)
    acs = sim.parallel(jobs, _ac_job)
    indep: dict = {n: {"corners": {}} for n in cells}
    for (cell, c, _w), dmp, ac in zip(jobs, dumps, acs):
        indep[cell["cell"]]["corners"][c] = dict(dmp, cin_ac_ff=ac)
    # areas: prBoundary of the kit cell (copied from the kit GDS) and of a freshly built PLB
    plb_name = data["plb"]
    ref = data["reference"]
    pg = work / f"{plb_name}.gds"
    importlib.import_module(spec.cell(plb_name)["generator"]).build(pg)
    indep[plb_name]["area_um2"] = round(gds_boundary(pg, plb_name)["area_um2"], 6)
    rg = kit_cell_gds(ref, work / f"{ref}.gds")
    indep[ref]["area_um2"] = round(gds_boundary(rg, ref)["area_um2"], 6)
    rows = []

    def row(cell, corner, fig, rep, ind, rel, ab, route):
        ok, rd = _agree(rep, ind, rel, ab)
        rows.append({"cell": cell, "corner": corner, "figure": fig, "reported": rep,
                     "independent": ind, "rel_diff": round(rd, 5) if math.isfinite(rd) else None,
                     "tol_rel": rel, "tol_abs": ab, "route": route, "ok": ok})

    for n in cells:
        row(n, "-", "area_um2", data["cells"][n].get("area_um2"), indep[n]["area_um2"],
            tol["area_rel"], 0.0, "GDS prBoundary")
        for c in corners:
            rep = data["cells"][n].get("corners", {}).get(c, {})
            ind = indep[n]["corners"][c]
            for fig in CORNER_FIGS + (PROTOCOL_FIGS if "protocol" in cells[n] else []):
                if fig.startswith("delay"):
                    rel, ab, route = tol["delay_rel"], tol["delay_abs_ps"], "waveform dump, 50 % crossings in Python"
                elif fig == "cin_ff":
                    rel, ab, route = tol["cap_rel"], tol["cap_abs_ff"], "waveform dump, source current integrated in Python"
                else:
                    rel, ab, route = tol["energy_rel"], tol["energy_abs_fj"], "waveform dump, v*i and charges integrated in Python"
                row(n, c, fig, rep.get(fig), ind[fig], rel, ab, route)
            row(n, c, "cin_ff", rep.get("cin_ff"), ind["cin_ac_ff"], _cfg()["ac_cap_rel"],
                tol["cap_abs_ff"], f"AC C(V) at {_cfg()['ac_freq_hz']:g} Hz, Simpson over 0..VDD")
    rows += liberty_gap_rows(data)
    bad = [r for r in rows if not r["ok"]]
    return {"verdict": "fail" if bad else "pass", "rows": rows, "failed": len(bad),
            "independent": indep, "tolerances": tol, "run": runinfo.stamp()}


GAPS = (("gap_rise", "delay_rise_ps"), ("gap_fall", "delay_fall_ps"), ("gap_cin", "cin_ff"),
        ("gap_energy_vdd", "energy_vdd_fj"))


def liberty_gap_rows(data: dict) -> list[dict]:
    """The reported gaps of the reference cell to its kit Liberty, each recomputed from the
    reported figure and the Liberty value: they agree within spec [compare] xcheck.gap_abs, the
    one value both written to the row and judged with."""
    tol = float(_cfg()["xcheck"]["gap_abs"])
    ref = data["reference"]
    rows = []
    for c in data["corners"]:
        lb = data.get("liberty", {}).get(c, {})
        m = data["cells"][ref].get("corners", {}).get(c, {})
        for key, fig in GAPS:
            try:
                ind = m[fig] / lb[fig] - 1
            except (KeyError, TypeError, ZeroDivisionError):
                ind = math.nan
            rep = lb.get(key)
            ok = (isinstance(rep, (int, float)) and math.isfinite(rep) and math.isfinite(ind)
                  and abs(rep - ind) <= tol)
            rows.append({"cell": ref, "corner": c, "figure": key, "reported": rep,
                         "independent": round(ind, 5) if math.isfinite(ind) else None,
                         "rel_diff": None, "tol_rel": None, "tol_abs": tol,
                         "route": "recomputed from the reported delay and the Liberty value", "ok": ok})
    return rows


# ================================================================================ markdown

def _fmt(v, nd=3) -> str:
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.{nd}f}"
    return str(v)


def markdown(data: dict) -> str:
    """The datasheet table: figures of both cells at each corner, each naming its run."""
    plb_name, ref = data["plb"], data["reference"]
    P, R = data["cells"][plb_name], data["cells"][ref]
    run = data["run"]
    rn = f"`{run['command']}`, {run['date']}"
    b = data["bench"]
    L = [f"Bench (both cells, same deck form): ideal-source ramp 0 -> VDD -> 0 on the selected data input "
         f"({b['input_slew_ps_20_80']:g} ps 20-80 %, {b['ramp_0_100_ps']:g} ps 0-100 %), select held, "
         f"{b['load_ff']:g} fF on every output; PLB {P['pin']} -> {P['out']} with "
         + ", ".join(f"{k} = {v}" for k, v in P["arc_hold"].items())
         + f" (O and Obar loaded); {ref} {R['pin']} -> {R['out']} with "
         + ", ".join(f"{k} = {v}" for k, v in R["arc_hold"].items())
         + f". Extraction: {b['extraction']}; {plb_name}: {P['extraction']['source']}; "
         f"{ref}: {R['extraction']['source']}. "
         f"Delays 50 %-50 %; input capacitance = charge of a 0 -> VDD ramp / VDD with the path off "
         f"(PLB " + ", ".join(f"{k} = {v}" for k, v in P["cap_hold"].items()) + f"; {ref} "
         + ", ".join(f"{k} = {v}" for k, v in R["cap_hold"].items()) + ").", "",
         f"| figure | unit | corner | {plb_name} | {ref} | PLB / {ref} | run |",
         "|---|---|---|---|---|---|---|"]

    def ratio(a, c):
        return f"{a / c:.2f}" if isinstance(a, (int, float)) and isinstance(c, (int, float)) and c else "-"

    L.append(f"| area (PLB: two rails) | um2 | - | {_fmt(P['area_um2'])} | {_fmt(R['area_um2'])} | "
             f"{ratio(P['area_um2'], R['area_um2'])} | {rn} |")
    labels = {"delay_rise_ps": ("delay rise", 1), "delay_fall_ps": ("delay fall", 1),
              "cin_ff": ("input capacitance (data pin, its path off as held above; the Liberty holds it with the path on)", 3),
              "energy_fj": ("energy per cycle, all sources (net)", 3),
              "energy_vdd_fj": ("  of which from the cell's VDD", 3),
              "energy_drv_fj": ("energy per cycle with CMOS drivers", 3),
              "protocol_energy_fj": ("PLB SDMLp cycle, all sources (net)", 3),
              "protocol_energy_vdd_fj": ("  of which from the cell's VDD", 3),
              "protocol_energy_drv_fj": ("PLB SDMLp cycle with CMOS drivers", 3)}
    for c in data["corners"]:
        pc, rc = P["corners"][c], R["corners"].get(c, {})
        for k, (lab, nd) in labels.items():
            a, r = pc.get(k), rc.get(k)
            rt = "-" if "vdd" in k else ratio(a, r)
            L.append(f"| {lab} | {UNITS[k]} | {c} | {_fmt(a, nd)} | {_fmt(r, nd)} | {rt} | {rn} |")
        lb = data["liberty"].get(c)
        if lb:
            L.append(f"| kit Liberty ({lb['liberty']}) {R['pin']} -> {R['out']} rise / fall | ps | {c} | - | "
                     f"{lb['delay_rise_ps']:.1f} / {lb['delay_fall_ps']:.1f} | - | {rn} |")
            L.append(f"| extracted vs kit Liberty, rise / fall | % | {c} | - | "
                     f"{100 * lb['gap_rise']:+.1f} / {100 * lb['gap_fall']:+.1f} | - | {rn} |")
            L.append(f"| kit Liberty {R['pin']} capacitance (extracted vs Liberty) | fF | {c} | - | "
                     f"{lb['cin_ff']:.3f} ({100 * lb['gap_cin']:+.1f} %) | - | {rn} |")
            L.append(f"| kit Liberty VDD energy per cycle: internal rise + fall + C_load VDD^2 "
                     f"(extracted vs Liberty) | fJ | {c} | - | {lb['energy_vdd_fj']:.3f} "
                     f"({100 * lb['gap_energy_vdd']:+.1f} %) | - | {rn} |")
    L.append("")
    L += [f"- {n}" for n in data["notes"]]
    xc = data.get("crosscheck")
    if xc:
        L.append(f"- Cross-check ({xc['run']['command']}, {xc['run']['date']}): **{xc['verdict']}**, "
                 f"{len(xc['rows']) - xc['failed']} of {len(xc['rows'])} figures agree with an independent "
                 "route (delays, energies and input charge from a separate deck's waveform dump at a "
                 "finer time step, computed in Python; input capacitance also from small-signal AC "
                 "C(V) integrated over 0..VDD, within the looser spec compare.ac_cap_rel because the "
                 "off A0 stack of the kit cell holds a slowly settling internal node, so its "
                 "capacitance depends on the rate; areas from the GDS prBoundary; Liberty gaps "
                 "recomputed).")
    else:
        L.append("- Cross-check: not run for this report.")
    L.append(f"- Commit {run['commit']}, {run['where']}.")
    return "\n".join(L)


# ===================================================================================== CLI

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    ap.add_argument("--plb-netlist", type=Path, default=None)
    a = ap.parse_args(argv)
    try:
        data = compare(a.build, a.plb_netlist)
    except (SignoffError, tech.KitMissing) as ex:
        print(f"COMPARE: cannot run: {ex}", file=sys.stderr)
        return 2
    md = markdown(data)
    out = Path(a.build) / "compare" / "compare.md"
    out.write_text(md + "\n")
    print(md)
    return 0 if data["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
