"""The tile step `energy` (issue 6, R5): the input drivers' supply charge and edge order, and the
PLB's per-cycle energy driven by them, at the corners of spec [energy].

Every bench runs cycles of one pre-discharge phase (EV = 0) then one evaluation phase (EV = 1),
spec bench phase_ns each; a phase starts at the start of the EV ramp (bench input_slew_ps); the
single-rail inputs X switch at spec energy.x_switch of the pre-discharge phase; the "X switch
window" runs from there to the end of pre-discharge (its energy is reported apart, so that the
cost of the input edges shows beside the rest of the cycle). Each energy window opens spec
energy.window_guard_ps before its edge; crossing times are given from the edge. All supplies are ideal sources;
the input sources (X, EV) are not counted (they stand for the logic outside the tile).

1. drivers: each driver cell (spec [drivers] select, data) in its four histories (previous X,
   X): one cycle with the previous X, then the measured cycle in which X switches in
   pre-discharge; the stated load (select_load_ff / data_load_ff) on each output. The charge
   drawn from the driver's VDD per cycle and per phase, NED and NSD over the four, and the
   cost of an X edge (mean charge of the two histories with an X edge minus that of the two
   without), and the driver rails' levels when X switches (are they back at their
   pre-discharge levels?). A report.
2. edge order (a gate): the same bench (all eight driver instances on one EV ramp). In
   evaluation each select rail that falls must reach low_max x VDD before any data rail rises
   through low_max x VDD; in pre-discharge each data rail must fall to low_max x VDD before any
   select rail rises through it. The margin (later crossing minus earlier one) must be at
   least spec drivers.edge_margin_min_ps at every corner; a miss names the corner, the phase,
   both rails and both crossing times.
3. PLB: one PLB (its netlist) driven by one select driver (S/Sbar) and one data driver per data
   pair (A/Abar, B/Bbar), bench load_ff on O and on Obar, over all 64 (previous, current)
   evaluation codes (A, B, S; complements on the bar rails). The codes follow a de Bruijn
   sequence of order 2 over the eight codes (every ordered pair once); it is cut into spec
   energy.chunks runs side by side, each starting with one cycle of its first pair's previous
   code. Counted: the VDD of the three drivers plus the PLB's own VDD (reported apart). NED and
   NSD per phase and per cycle (and of the cycle less the X switch window); the goal
   energy.ned_goal is a report target (a miss goes on the list of unmet figures, id
   R5-plb-ned-<corner>), not a verdict. The edge order seen in this bench (the drivers loaded by
   the PLB only) is reported too, from the same crossings as the gate.
4. broken order: the same 64-code bench with the select driver's EV delayed by
   energy.broken_select_delay_ps (its rails resolve after the data rails rise): the spread the
   broken order causes, beside the ordered one.

Independent rebuild: every bench dumps its supply voltages and currents (and the driver rails)
with wrdata; each .meas figure (charge INTEG x VDD; crossing WHEN) is rebuilt in Python from the
dump (v*i integrated; crossings interpolated) and must agree within limits.crosscheck_rel (or
the floors energy.crosscheck_abs_fj / crosscheck_abs_ps); a disagreement fails the step.

The step reads the extracted netlists build/cells/<cell>/pex/<cell>_pex.spice of the PLB and
both drivers. `python -m omtile.signoff.energy --schematic-drivers [DIR]` runs the same benches
with the drivers' schematics (cells/<cell>/<cell>.cdl, or DIR/<cell>.cdl, turned into kit device
calls with the same W/L) for development, before the drivers are drawn.
"""
from __future__ import annotations

import argparse
import bisect
import math
import re
import statistics
import sys
import time
from pathlib import Path

from .. import runinfo, spec
from . import sim
from .kit import SignoffError
from .xcheck import crossings, integrate, read_wrdata, source_power

WRDATA = "wave.txt"
PHASES = ("pre", "eval")              # pre-discharge, evaluation
FIGS = ("cycle",) + PHASES + ("xin",)   # xin: the end of pre-discharge from the X switch on
PHASE_NAME = {"pre": "pre-discharge", "eval": "evaluation", "cycle": "cycle",
              "xin": "X switch window", "rest": "cycle less the X switch window"}


# ---------------------------------------------------------------------------------------------
# settings


def cfg() -> dict:
    s = spec.load()
    if "energy" not in s:
        raise SignoffError("spec has no [energy] table")
    return s["energy"]


def drv_cfg() -> dict:
    return spec.load()["drivers"]


def corner_names() -> list[str]:
    names = list(cfg()["corners"])
    unknown = [c for c in names if c not in spec.corners()]
    if unknown or not names:
        raise SignoffError(f"spec energy.corners {names}: not spec corners {sorted(spec.corners())}")
    return names


def phase_s() -> float:
    return spec.load()["bench"]["phase_ns"] * 1e-9


def cycle_s() -> float:
    return 2 * phase_s()


def edges(k: int) -> dict[str, float]:
    """The stimulus edges of cycle k (s): the EV ramp starts of its pre-discharge and
    evaluation phases, the X switch."""
    t0 = k * cycle_s()
    return {"pre": t0, "eval": t0 + phase_s(), "xin": x_switch_s(k)}


def windows(k: int) -> dict[str, tuple[float, float]]:
    """(start, end) in s of cycle k (from 0), of its two phases and of the X switch window (from
    the X switch to the end of pre-discharge). Each opens spec energy.window_guard_ps before the
    edge that starts it, so that no window boundary falls on a stimulus edge (where the supply
    current steps and two integrations of the samples may book the step differently)."""
    g = cfg()["window_guard_ps"] * 1e-12
    e, e1 = edges(k), edges(k + 1)
    if not 0 <= g < min(e["xin"] - e["pre"], e["eval"] - e["xin"]):
        raise SignoffError(f"spec energy.window_guard_ps {cfg()['window_guard_ps']} does not fit between the edges")
    return {"cycle": (e["pre"] - g, e1["pre"] - g), "pre": (e["pre"] - g, e["eval"] - g),
            "eval": (e["eval"] - g, e1["pre"] - g), "xin": (e["xin"] - g, e["eval"] - g)}


def x_switch_s(k: int) -> float:
    """When the single-rail inputs take the value of cycle k (inside its pre-discharge)."""
    x = cfg()["x_switch"]
    if not 0 < x < 1:
        raise SignoffError(f"spec energy.x_switch {x} is not inside the pre-discharge phase (0 .. 1)")
    return k * cycle_s() + x * phase_s()


def ev_levels(n_cycles: int, vdd: float, delay_s: float = 0.0) -> list[tuple[float, float]]:
    """EV: 0 in each pre-discharge, VDD in each evaluation (ramp starts at the phase starts,
    plus delay_s)."""
    lv = [(0.0, 0.0)]
    for k in range(n_cycles):
        lv.append((edges(k)["eval"] + delay_s, vdd))
        if k + 1 < n_cycles:
            lv.append((edges(k + 1)["pre"] + delay_s, 0.0))
    return lv


def x_levels(values: list[int], vdd: float) -> list[tuple[float, float]]:
    """X: values[0] from the start (cycle 0), values[k] from x_switch of cycle k."""
    lv = [(0.0, values[0] * vdd)]
    lv += [(x_switch_s(k), v * vdd) for k, v in enumerate(values) if k > 0]
    return lv


def ramp() -> float:
    return sim.ramp_s(spec.load()["bench"]["input_slew_ps"])


# ---------------------------------------------------------------------------------------------
# spread figures (R5)


def ned(values: list[float]) -> float:
    """Normalised energy deviation (max - min) / max."""
    if not values:
        raise SignoffError("NED of no values")
    hi, lo = max(values), min(values)
    if not hi > 0:
        raise SignoffError(f"NED: the largest energy {hi} is not positive")
    return (hi - lo) / hi


def nsd(values: list[float]) -> float:
    """Normalised standard deviation std / mean (population standard deviation)."""
    if not values:
        raise SignoffError("NSD of no values")
    m = statistics.fmean(values)
    if not m > 0:
        raise SignoffError(f"NSD: the mean energy {m} is not positive")
    return statistics.pstdev(values) / m


def spread(values: list[float], labels: list[str]) -> dict:
    """min, max (with the labels where they occur), mean, NED and NSD of a set of figures."""
    if len(values) != len(labels):
        raise SignoffError(f"{len(values)} values, {len(labels)} labels")
    i_lo = min(range(len(values)), key=lambda i: values[i])
    i_hi = max(range(len(values)), key=lambda i: values[i])
    return {"n": len(values), "min": values[i_lo], "min_at": labels[i_lo], "max": values[i_hi],
            "max_at": labels[i_hi], "mean": statistics.fmean(values), "ned": ned(values), "nsd": nsd(values)}


# ---------------------------------------------------------------------------------------------
# netlists


_MDEV = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)


def cdl_to_spice(cdl: Path, out: Path) -> Path:
    """A CDL schematic (M devices on the kit's MOS subcircuits) as a netlist ngspice can run:
    each M line becomes an X call of the same model with the same parameters (W, L, m, ng);
    .PININFO and other CDL-only comments are dropped. Anything but comments, .SUBCKT/.ENDS,
    continuation lines and M devices of the kit's sg13_lv models is refused."""
    if not Path(cdl).exists():
        raise SignoffError(f"schematic missing: {cdl}")
    kit = spec.load()["kit"]
    models = {kit["nmos"], kit["pmos"]}
    lines = [f"* {Path(cdl).name} as kit device calls (omtile.signoff.energy.cdl_to_spice)"]
    n = 0
    for no, raw in enumerate(Path(cdl).read_text().splitlines(), start=1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        head = s.split()[0].upper()
        if head in (".SUBCKT", ".ENDS"):
            lines.append(s)
            continue
        m = _MDEV.match(s)
        if not m:
            raise SignoffError(f"{cdl}:{no}: not a device of the kit's MOS models: {s!r}")
        name, d, g, src, b, model, params = m.groups()
        if model not in models:
            raise SignoffError(f"{cdl}:{no}: model {model} is not one of {sorted(models)}")
        lines.append(f"XM{name} {d} {g} {src} {b} {model}{params}")
        n += 1
    if n == 0:
        raise SignoffError(f"{cdl}: no devices")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def pex_netlist(build: Path, cell: str) -> Path:
    from ..flow import work_dir
    return work_dir(build, cell) / "pex" / f"{cell}_pex.spice"


def cells() -> dict[str, str]:
    """The roles of the benches: select driver, data driver, PLB (spec [drivers], [array])."""
    d = drv_cfg()
    return {"select": d["select"], "data": d["data"], "plb": spec.load()["array"]["plb"]}


def netlists(build: Path, schematic_drivers: Path | None = None, cdl_dir: Path | None = None) -> dict[str, dict]:
    """role -> {cell, netlist, kind}: the extracted netlists of the flow's pex step (a missing one
    raises, naming it), or with schematic_drivers (a folder) the drivers' schematics (from cells/,
    or cdl_dir/<cell>.cdl) turned into device calls there and the PLB's extraction."""
    out = {}
    for role, cell in cells().items():
        if schematic_drivers is not None and role != "plb":
            from ..spec import ROOT
            cdl = Path(cdl_dir) / f"{cell}.cdl" if cdl_dir else ROOT / "cells" / cell / f"{cell}.cdl"
            net = cdl_to_spice(cdl, Path(schematic_drivers) / f"{cell}_sch.spice")
            try:
                shown = Path(cdl).resolve().relative_to(ROOT)
            except ValueError:
                shown = Path(cdl).name
            out[role] = {"cell": cell, "netlist": net, "kind": f"schematic {shown} (CDL as device calls)"}
            continue
        net = pex_netlist(build, cell)
        if not net.exists():
            raise SignoffError(f"{net} is missing: run the 'pex' step of {cell} first")
        out[role] = {"cell": cell, "netlist": net, "kind": "extracted (pex step)"}
    return out


# ---------------------------------------------------------------------------------------------
# deck plumbing


def _control(t_stop: float, vecs: list[str]) -> list[str]:
    """The transient, the dump, and quit (without it ngspice -b runs the analysis a second time
    after the control block and prints every .meas twice)."""
    step = cfg()["step_ps"]
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {step}p {t_stop:.6e} 0 {step}p",
            f"wrdata {WRDATA} " + " ".join(vecs), "quit", ".endc"]


def _t_stop(n_cycles: int) -> float:
    return n_cycles * cycle_s() + 2 * cfg()["step_ps"] * 1e-12


def _driver_instance(tag: str, role: str, nets: dict, x: str, ev: str, y: str, yb: str, vdd: str) -> str:
    d = drv_cfg()
    cell = nets[role]["cell"]
    sup = spec.supplies(spec.cell(cell))
    if len(sup) != 2:
        raise SignoffError(f"{cell}: supplies {sup}, expected power and ground")
    conn = {d["input"]: x, d["phase"]: ev, d["outputs"][0]: y, d["outputs"][1]: yb, sup[0]: vdd, sup[1]: "0"}
    return sim.instance(tag, cell, sim.subckt_ports(nets[role]["netlist"], cell), conn)


def _run(deck: list[str], run_dir: Path, name: str, vecs: list[str], t_stop: float,
         meas: list[str]) -> tuple[dict[str, float], dict[str, list[float]]]:
    """Run a deck (its .meas lines given), dump vecs; (.meas figures, dump columns)."""
    run_dir = Path(run_dir)
    dump = run_dir / WRDATA
    dump.unlink(missing_ok=True)
    text = sim.ngspice(deck + _control(t_stop, vecs), run_dir, name)
    m = sim.parse_meas(text, meas)
    cols = read_wrdata(dump, vecs)
    if cols["time"][-1] < t_stop * (1 - 1e-9):
        raise SignoffError(f"{dump}: the dump ends at {cols['time'][-1]} s, before {t_stop} s")
    return m, cols


def _integ(name: str, currents: list[str], w: tuple[float, float]) -> str:
    return (f".meas tran {name} INTEG par('-({'+'.join(f'i({c})' for c in currents)})') "
            f"FROM={w[0]:.6e} TO={w[1]:.6e}")


# ---------------------------------------------------------------------------------------------
# 1 + 2: the drivers' bench (histories and edge order)


HISTORIES = [(0, 0), (0, 1), (1, 0), (1, 1)]


def _tag(role: str, px: int, x: int) -> str:
    return f"{role[0]}{px}{x}"


def driver_rails(role: str, px: int, x: int) -> dict[str, tuple[str, bool]]:
    """The rail (output index, rising) that makes each edge-order crossing of a driver in
    history (px, x), measured cycle: select driver: in pre-discharge its rail that was low (in
    the previous evaluation) rises, in evaluation the rail that goes low falls; data driver:
    in pre-discharge its rail that was high falls, in evaluation the rail that goes high rises.
    Output index 0 = true rail (high for X = 1), 1 = complement."""
    if role == "select":
        return {"pre": (0 if px == 0 else 1, True), "eval": (0 if x == 0 else 1, False)}
    return {"pre": (0 if px == 1 else 1, False), "eval": (0 if x == 1 else 1, True)}


def driver_deck(nets: dict, corner_name: str) -> dict:
    """The drivers' bench of one corner: four instances of each driver (one per history) on one
    EV source, each with its own VDD source and the stated load on each output."""
    corner = spec.corners()[corner_name]
    vdd = corner["vdd"]
    d = drv_cfg()
    th = spec.swing(spec.cell(nets["select"]["cell"]))["low_max"] * vdd
    loads = {"select": d["select_load_ff"], "data": d["data_load_ff"]}
    deck = sim.header(corner, [nets["select"]["netlist"], nets["data"]["netlist"]],
                      f"energy: drivers, four histories each, {corner['lib']}")
    deck.append(f"VEV ev 0 {sim.pwl(ev_levels(2, vdd), ramp())}")
    meas, vecs, inst = [], ["v(ev)"], []
    w1 = windows(1)
    for role in ("select", "data"):
        for px, x in HISTORIES:
            tg = _tag(role, px, x)
            rails = [f"y_{tg}", f"yb_{tg}"]
            deck += [f"VDD_{tg} vdd_{tg} 0 {vdd}",
                     f"VX_{tg} x_{tg} 0 {sim.pwl(x_levels([px, x], vdd), ramp())}",
                     _driver_instance(tg, role, nets, f"x_{tg}", "ev", rails[0], rails[1], f"vdd_{tg}"),
                     f"CL_{rails[0]} {rails[0]} 0 {loads[role]}f", f"CL_{rails[1]} {rails[1]} 0 {loads[role]}f"]
            for f in FIGS:
                deck.append(_integ(f"q_{tg}_{f}", [f"VDD_{tg}"], w1[f]))
                meas.append(f"q_{tg}_{f}")
            for ph, (k, rising) in driver_rails(role, px, x).items():
                deck.append(f".meas tran t_{tg}_{ph} WHEN v({rails[k]})={th:.6g} "
                            f"{'RISE' if rising else 'FALL'}=1 TD={w1[ph][0]:.6e}")
                meas.append(f"t_{tg}_{ph}")
            vecs += [f"v(vdd_{tg})", f"i(VDD_{tg})", f"v({rails[0]})", f"v({rails[1]})"]
            inst.append({"role": role, "cell": nets[role]["cell"], "px": px, "x": x, "tag": tg, "rails": rails})
    return {"deck": deck, "meas": meas, "vecs": vecs, "instances": inst, "vdd": vdd, "th": th,
            "t_stop": _t_stop(2), "corner": corner_name, "loads": loads}


def driver_figures(bench: dict, m: dict, cols: dict) -> dict:
    """The figures of the drivers' bench from its .meas values, and the same rebuilt from the
    dump: {instances: [...], rebuilt: [...]} (charges fC, times ps from their phase start)."""
    w1 = windows(1)
    t = cols["time"]
    out, reb = [], []
    for it in bench["instances"]:
        tg = it["tag"]
        vdd = bench["vdd"]
        q = {f: m[f"q_{tg}_{f}"] * 1e15 for f in FIGS}
        p = source_power(cols, [(f"v(vdd_{tg})", f"i(VDD_{tg})")])
        e_dump = {f: integrate(t, p, *w1[f]) * 1e15 for f in FIGS}
        cr, cr_dump = {}, {}
        for ph, (k, rising) in driver_rails(it["role"], it["px"], it["x"]).items():
            cr[ph] = (m[f"t_{tg}_{ph}"] - edges(1)[ph]) * 1e12
            c = crossings(t, cols[f"v({it['rails'][k]})"], bench["th"], rising, w1[ph][0], w1[ph][1])
            if not c:
                raise SignoffError(f"{bench['corner']}: {it['cell']} {tg}: rail {it['rails'][k]} does not "
                                   f"{'rise' if rising else 'fall'} through {bench['th']:.4g} V in the "
                                   f"{PHASE_NAME[ph]} phase of the dump")
            cr_dump[ph] = (c[0] - edges(1)[ph]) * 1e12
        # the rails when X switches: both select rails high, both data rails low (a report)
        tx = x_switch_s(1)
        at_x = [value_at(t, cols[f"v({n})"], tx) / vdd for n in it["rails"]]
        out.append({**{k: it[k] for k in ("role", "cell", "px", "x")}, "rails_at_x_switch_vdd": at_x,
                    "rails": {ph: spec.load()["drivers"]["outputs"][k] for ph, (k, _) in
                              driver_rails(it["role"], it["px"], it["x"]).items()},
                    "q_fc": q, "e_fj": {f: q[f] * vdd for f in FIGS}, "crossing_ps": cr})
        reb.append({"e_fj": e_dump, "crossing_ps": cr_dump})
    return {"instances": out, "rebuilt": reb}


def value_at(t: list[float], y: list[float], x: float) -> float:
    """y linearly interpolated at x (inside the sampled range)."""
    i = bisect.bisect_right(t, x)
    if i == 0 or i > len(t) or (i == len(t) and t[-1] != x):
        raise SignoffError(f"time {x} outside the dump [{t[0]}, {t[-1]}]")
    if i == len(t):
        return y[-1]
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def settled_at_x_switch(instances: list[dict]) -> dict:
    """Whether each driver's rails have reached their pre-discharge levels when X switches
    (select rails >= high_min x VDD, data rails <= low_max x VDD): the worst rail of each role."""
    out = {}
    for role in ("select", "data"):
        rows = [r for r in instances if r["role"] == role]
        sw = spec.swing(spec.cell(rows[0]["cell"]))
        if role == "select":
            v = min(x for r in rows for x in r["rails_at_x_switch_vdd"])
            out[role] = {"worst_vdd": v, "limit_vdd": sw["high_min"], "settled": v >= sw["high_min"]}
        else:
            v = max(x for r in rows for x in r["rails_at_x_switch_vdd"])
            out[role] = {"worst_vdd": v, "limit_vdd": sw["low_max"], "settled": v <= sw["low_max"]}
    return out


def history_label(px: int, x: int) -> str:
    return f"X {px}->{x}"


def driver_report(instances: list[dict], role: str) -> dict:
    """Per driver cell: its four histories, NED/NSD of the charge over them (per cycle and per
    phase) and the cost of an X edge (fC): mean of (0->1, 1->0) minus mean of (0->0, 1->1)."""
    rows = [r for r in instances if r["role"] == role]
    if sorted((r["px"], r["x"]) for r in rows) != HISTORIES:
        raise SignoffError(f"{role} driver: histories {[(r['px'], r['x']) for r in rows]}, expected {HISTORIES}")
    labels = [history_label(r["px"], r["x"]) for r in rows]
    spr = {f: spread([r["q_fc"][f] for r in rows], labels) for f in FIGS}
    edge = [r for r in rows if r["px"] != r["x"]]
    still = [r for r in rows if r["px"] == r["x"]]
    cost = {f: statistics.fmean(r["q_fc"][f] for r in edge) - statistics.fmean(r["q_fc"][f] for r in still)
            for f in FIGS}
    return {"cell": rows[0]["cell"], "histories": [{"history": lb, "q_fc": r["q_fc"], "e_fj": r["e_fj"]}
                                                   for lb, r in zip(labels, rows)],
            "spread_q": spr, "x_edge_cost_fc": cost}


def judge_margins(corners: dict[str, list[dict]], limit_ps: float) -> tuple[dict, list[str]]:
    """Edge-order margins of each corner from its drivers' crossings (rows with role, cell, px,
    x, rails {phase: rail}, crossing_ps {phase: t from the phase start}): evaluation margin =
    earliest data-rail rise minus latest select-rail fall; pre-discharge margin = earliest
    select-rail rise minus latest data-rail fall. (margins per corner and phase, problems)."""
    out, problems = {}, []
    for c, rows in corners.items():
        out[c] = {}
        for ph in PHASES:
            sel = [r for r in rows if r["role"] == "select"]
            dat = [r for r in rows if r["role"] == "data"]
            if not sel or not dat:
                raise SignoffError(f"{c}: no select or no data driver crossings")
            # the one that must come first, latest; the one that must come second, earliest
            first, second = (sel, dat) if ph == "eval" else (dat, sel)
            a = max(first, key=lambda r: r["crossing_ps"][ph])
            b = min(second, key=lambda r: r["crossing_ps"][ph])
            mg = b["crossing_ps"][ph] - a["crossing_ps"][ph]

            def desc(r, verb):
                return (f"{r['role']} driver {r['cell']} rail {r['rails'][ph]} (X {r['px']}->{r['x']}) {verb} "
                        f"through low_max at {r['crossing_ps'][ph]:.2f} ps")
            verbs = ("falls", "rises")      # both phases: the first rail falls, the second rises
            row = {"margin_ps": mg, "ok": mg >= limit_ps, "limit_ps": limit_ps,
                   "first": {k: a[k] for k in ("role", "cell", "px", "x")} | {"rail": a["rails"][ph], "t_ps": a["crossing_ps"][ph]},
                   "second": {k: b[k] for k in ("role", "cell", "px", "x")} | {"rail": b["rails"][ph], "t_ps": b["crossing_ps"][ph]}}
            out[c][ph] = row
            if not row["ok"]:
                problems.append(f"{c}: {PHASE_NAME[ph]}: {desc(a, verbs[0])}, {desc(b, verbs[1])} "
                                f"(from the phase start): margin {mg:.2f} ps < {limit_ps:g} ps")
    return out, problems


# ---------------------------------------------------------------------------------------------
# 3 + 4: the PLB's 64-code bench


def plb_pins() -> dict[str, tuple[str, str]]:
    """The PLB's pairs by role: select, inp0 (A), inp1 (B), out: (true, complement)."""
    a = spec.load()["array"]
    p = spec.cell(a["plb"])
    pairs = {pr[0]: tuple(pr) for pr in p["pairs"]}
    out = {}
    for role in ("select", "inp0", "inp1", "out"):
        if a[role] not in pairs:
            raise SignoffError(f"PLB pin {a[role]} ([array] {role}) is not the true rail of a pair of {p['name']}")
        out[role] = pairs[a[role]]
    return out


def code_bits(c: int) -> dict[str, int]:
    """Code 0..7 -> the true-rail values (A, B, S) of the evaluation phase."""
    pins = plb_pins()
    return {pins["inp0"][0]: (c >> 2) & 1, pins["inp1"][0]: (c >> 1) & 1, pins["select"][0]: c & 1}


def code_label(c: int) -> str:
    return " ".join(f"{k}={v}" for k, v in code_bits(c).items())


def de_bruijn(k: int, n: int) -> list[int]:
    """The lexicographically least de Bruijn sequence B(k, n) (cyclic, length k^n)."""
    a = [0] * k * n
    seq: list[int] = []

    def db(t: int, p: int):
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def code_sequence() -> list[int]:
    """65 codes whose 64 consecutive pairs are every (previous, current) pair once."""
    s = de_bruijn(8, 2)
    return s + s[:1]


def chunks() -> list[list[int]]:
    """The code sequence in spec energy.chunks runs; each run's first code is its warm-up cycle
    (the previous code of its first measured pair)."""
    seq = code_sequence()
    n = cfg()["chunks"]
    pairs = len(seq) - 1
    if not isinstance(n, int) or n < 1 or pairs % n:
        raise SignoffError(f"spec energy.chunks {n} does not divide the {pairs} code pairs")
    m = pairs // n
    return [seq[j * m: j * m + m + 1] for j in range(n)]


def plb_deck(nets: dict, corner_name: str, codes: list[int], broken: bool) -> dict:
    """One run of the PLB bench: cycles with the given codes (the first a warm-up)."""
    corner = spec.corners()[corner_name]
    vdd = corner["vdd"]
    pins = plb_pins()
    n = len(codes)
    delay = cfg()["broken_select_delay_ps"] * 1e-12 if broken else 0.0
    deck = sim.header(corner, [nets["select"]["netlist"], nets["data"]["netlist"], nets["plb"]["netlist"]],
                      f"energy: PLB driven by the drivers, {'broken' if broken else 'ordered'} order, {corner['lib']}")
    deck.append(f"VEV ev 0 {sim.pwl(ev_levels(n, vdd), ramp())}")
    ev_sel = "ev"
    if broken:
        deck.append(f"VEVS evs 0 {sim.pwl(ev_levels(n, vdd, delay), ramp())}")
        ev_sel = "evs"
    sup = {"s": "vdd_s", "a": "vdd_a", "b": "vdd_b", "p": "vdd_p"}
    deck += [f"V{v.upper()} {v} 0 {vdd}" for v in sup.values()]
    plb_conn, rails = {}, {}
    for key, role, pr, ev in (("s", "select", pins["select"], ev_sel), ("a", "data", pins["inp0"], "ev"),
                              ("b", "data", pins["inp1"], "ev")):
        vals = [code_bits(c)[pr[0]] for c in codes]
        deck.append(f"VX_{key} x_{key} 0 {sim.pwl(x_levels(vals, vdd), ramp())}")
        y, yb = f"n_{pr[0].lower()}", f"n_{pr[1].lower()}b"
        deck.append(_driver_instance(f"D{key}", role, nets, f"x_{key}", ev, y, yb, sup[key]))
        plb_conn[pr[0]], plb_conn[pr[1]] = y, yb
        rails[key] = (pr, (y, yb))
    plb = nets["plb"]["cell"]
    psup = spec.supplies(spec.cell(plb))
    plb_conn |= {pins["out"][0]: "o", pins["out"][1]: "ob", psup[0]: sup["p"], psup[1]: "0"}
    deck.append(sim.instance("P", plb, sim.subckt_ports(nets["plb"]["netlist"], plb), plb_conn))
    load = spec.load()["bench"]["load_ff"]
    deck += [f"CL_o o 0 {load}f", f"CL_ob ob 0 {load}f"]
    drv = [f"V{sup[k].upper()}" for k in ("s", "a", "b")]
    meas, cross = [], []
    th = spec.swing(spec.cell(nets["select"]["cell"]))["low_max"] * vdd
    for k in range(1, n):
        w = windows(k)
        for f in FIGS:
            deck.append(_integ(f"qd_{k}_{f}", drv, w[f]))
            deck.append(_integ(f"qp_{k}_{f}", [f"V{sup['p'].upper()}"], w[f]))
            meas += [f"qd_{k}_{f}", f"qp_{k}_{f}"]
        # the edge order in the bench itself: the crossings of low_max x VDD (see plb_crossings)
        for key, ph, rail, node, rising in plb_crossings(rails, codes[k - 1], codes[k]):
            nm = f"t{key}_{k}_{ph}"
            deck.append(f".meas tran {nm} WHEN v({node})={th:.6g} {'RISE' if rising else 'FALL'}=1 TD={w[ph][0]:.6e}")
            meas.append(nm)
            cross.append({"k": k, "key": key, "phase": ph, "rail": rail, "node": node, "rising": rising, "meas": nm})
    vecs = [x for v in sup.values() for x in (f"v({v})", f"i(V{v.upper()})")]
    vecs += [f"v({nd})" for _, nodes in rails.values() for nd in nodes]
    return {"deck": deck, "meas": meas, "vecs": vecs, "vdd": vdd, "codes": codes, "t_stop": _t_stop(n),
            "corner": corner_name, "broken": broken, "th": th, "cross": cross,
            "sources": {k: (f"v({v})", f"i(V{v.upper()})") for k, v in sup.items()}}


def plb_crossings(rails: dict, prev: int, cur: int) -> list[tuple[str, str, str, str, bool]]:
    """The crossings that make the edge order of one cycle of the PLB bench: (driver key s|a|b,
    phase, rail pin, node, rising). Pre-discharge: the data rails that were high fall, the select
    rail that was low rises; evaluation: the select rail that goes low falls, the data rails that
    go high rise."""
    out = []
    pv, cv = code_bits(prev), code_bits(cur)
    for key, (pins, nodes) in rails.items():
        sel = key == "s"
        i_pre = (0 if pv[pins[0]] == 0 else 1) if sel else (0 if pv[pins[0]] == 1 else 1)
        i_ev = (0 if cv[pins[0]] == 0 else 1) if sel else (0 if cv[pins[0]] == 1 else 1)
        out.append((key, "pre", pins[i_pre], nodes[i_pre], sel))
        out.append((key, "eval", pins[i_ev], nodes[i_ev], not sel))
    return out


def plb_figures(bench: dict, m: dict, cols: dict) -> list[dict]:
    """One row per measured cycle: previous and current code, energies (fJ) of the drivers'
    VDD, of the PLB's VDD and their total, per cycle and phase; from .meas and rebuilt."""
    vdd, codes, t = bench["vdd"], bench["codes"], cols["time"]
    src = bench["sources"]
    p_drv = source_power(cols, [src[k] for k in ("s", "a", "b")])
    p_plb = source_power(cols, [src["p"]])
    rows = []
    for k in range(1, len(codes)):
        w = windows(k)
        drv = {f: m[f"qd_{k}_{f}"] * vdd * 1e15 for f in FIGS}
        own = {f: m[f"qp_{k}_{f}"] * vdd * 1e15 for f in FIGS}
        r_drv = {f: integrate(t, p_drv, *w[f]) * 1e15 for f in FIGS}
        r_own = {f: integrate(t, p_plb, *w[f]) * 1e15 for f in FIGS}
        cr = {c["key"] + "_" + c["phase"]: c for c in bench["cross"] if c["k"] == k}
        t_m, t_d = {}, {}
        for nm, c in cr.items():
            ph0 = edges(k)[c["phase"]]
            t_m[nm] = (m[c["meas"]] - ph0) * 1e12
            hit = crossings(t, cols[f"v({c['node']})"], bench["th"], c["rising"], w[c["phase"]][0],
                            w[c["phase"]][1])
            if not hit:
                raise SignoffError(f"{bench['corner']} PLB bench cycle {k}: rail {c['rail']} does not "
                                   f"{'rise' if c['rising'] else 'fall'} through {bench['th']:.4g} V in the dump")
            t_d[nm] = (hit[0] - ph0) * 1e12
        rows.append({"prev": codes[k - 1], "cur": codes[k], "crossing_ps": t_m,
                     "rails": {nm: c["rail"] for nm, c in cr.items()},
                     "e_fj": {f: drv[f] + own[f] for f in FIGS}, "e_drivers_fj": drv, "e_plb_vdd_fj": own,
                     "rebuilt": {"e_fj": {f: r_drv[f] + r_own[f] for f in FIGS}, "e_drivers_fj": r_drv,
                                 "e_plb_vdd_fj": r_own, "crossing_ps": t_d}})
    return rows


def pair_label(prev: int, cur: int) -> str:
    return f"({code_label(prev)}) -> ({code_label(cur)})"


def plb_report(rows: list[dict]) -> dict:
    """Spread of the 64 per-cycle and per-phase energies (total), and of each part."""
    pairs = sorted((r["prev"], r["cur"]) for r in rows)
    want = [(a, b) for a in range(8) for b in range(8)]
    if pairs != want:
        raise SignoffError(f"the PLB bench covers {len(set(pairs))} distinct (previous, current) code pairs, "
                           f"not the 64")
    labels = [pair_label(r["prev"], r["cur"]) for r in rows]
    spr = {f: spread([r["e_fj"][f] for r in rows], labels) for f in FIGS}
    spr["rest"] = spread([r["e_fj"]["cycle"] - r["e_fj"]["xin"] for r in rows], labels)
    return {"spread": spr, "edge_order": bench_margins(rows, labels),
            "drivers_mean_fj": {f: statistics.fmean(r["e_drivers_fj"][f] for r in rows) for f in FIGS},
            "plb_vdd_mean_fj": {f: statistics.fmean(r["e_plb_vdd_fj"][f] for r in rows) for f in FIGS},
            "plb_vdd_max_abs_fj": {f: max(abs(r["e_plb_vdd_fj"][f]) for r in rows) for f in FIGS},
            "codes": [{"prev": r["prev"], "cur": r["cur"], "label": lb,
                       **{k: {f: round(r[k][f], 5) for f in FIGS} for k in ("e_fj", "e_drivers_fj", "e_plb_vdd_fj")}}
                      for r, lb in zip(rows, labels)]}


def bench_margins(rows: list[dict], labels: list[str]) -> dict:
    """The edge order seen in the PLB bench (a report; the gate is the drivers' bench): per
    phase, the least margin over the cycles (evaluation: earliest data-rail rise minus the
    select-rail fall; pre-discharge: the select-rail rise minus the latest data-rail fall), ps
    from the phase start, with the cycle and rails where it occurs."""
    out = {}
    for ph in PHASES:
        best = None
        for r, lb in zip(rows, labels):
            t, rails = r["crossing_ps"], r["rails"]
            data = [k for k in ("a", "b") if f"{k}_{ph}" in t]
            s_t = t[f"s_{ph}"]
            if ph == "eval":
                d = min(data, key=lambda k: t[f"{k}_{ph}"])
                mg = t[f"{d}_{ph}"] - s_t
            else:
                d = max(data, key=lambda k: t[f"{k}_{ph}"])
                mg = s_t - t[f"{d}_{ph}"]
            if best is None or mg < best["margin_ps"]:
                best = {"margin_ps": mg, "at": lb, "select_rail": rails[f"s_{ph}"], "select_ps": s_t,
                        "data_rail": rails[f"{d}_{ph}"], "data_ps": t[f"{d}_{ph}"]}
        out[ph] = best
    return out


# ---------------------------------------------------------------------------------------------
# cross-check


def agree(a: float, b: float, rel: float, floor: float) -> bool:
    return abs(a - b) <= max(rel * abs(b), floor)


def crosscheck(items: list[tuple[str, str, float, float]]) -> dict:
    """items: (what, kind "energy" | "time", .meas figure, rebuilt figure). Each must agree within
    limits.crosscheck_rel of the rebuilt figure or the floor of its kind."""
    rel = spec.limits()["crosscheck_rel"]
    floors = {"energy": cfg()["crosscheck_abs_fj"], "time": cfg()["crosscheck_abs_ps"]}
    failed, worst = [], {}
    for what, kind, a, b in items:
        if kind not in floors:
            raise SignoffError(f"cross-check of {what}: unknown kind {kind}")
        if not (math.isfinite(a) and math.isfinite(b)):
            failed.append(f"{what}: .meas {a}, dump {b}: not a number")
            continue
        d = abs(a - b)
        if d > worst.get(kind, (-1.0,))[0]:
            worst[kind] = (d, what)
        if not agree(a, b, rel, floors[kind]):
            unit = "fJ" if kind == "energy" else "ps"
            failed.append(f"{what}: .meas {a:.5g} {unit}, rebuilt from the dump {b:.5g} {unit}: off by more "
                          f"than max({100 * rel:g} %, {floors[kind]:g} {unit})")
    return {"compared": len(items), "rel": rel, "floors": floors, "failed": failed,
            "worst_abs_diff": {k: {"diff": v[0], "what": v[1]} for k, v in worst.items()}}


def driver_xcheck_items(corner: str, fig: dict) -> list[tuple]:
    items = []
    for r, rb in zip(fig["instances"], fig["rebuilt"]):
        nm = f"{corner} {r['cell']} X {r['px']}->{r['x']}"
        items += [(f"{nm} {PHASE_NAME[f]} energy", "energy", r["e_fj"][f], rb["e_fj"][f]) for f in FIGS]
        items += [(f"{nm} {PHASE_NAME[ph]} crossing of rail {r['rails'][ph]}", "time", r["crossing_ps"][ph],
                   rb["crossing_ps"][ph]) for ph in PHASES]
    return items


def plb_xcheck_items(corner: str, bench: str, rows: list[dict]) -> list[tuple]:
    items = []
    for r in rows:
        nm = f"{corner} {bench} {pair_label(r['prev'], r['cur'])}"
        for key in ("e_fj", "e_drivers_fj", "e_plb_vdd_fj"):
            items += [(f"{nm} {PHASE_NAME[f]} {key}", "energy", r[key][f], r["rebuilt"][key][f]) for f in FIGS]
        items += [(f"{nm} crossing of rail {r['rails'][c]} ({c})", "time", r["crossing_ps"][c],
                   r["rebuilt"]["crossing_ps"][c]) for c in r["crossing_ps"]]
    return items


# ---------------------------------------------------------------------------------------------
# the step


def _job(job: tuple) -> tuple:
    kind, corner, nets, run_dir, extra = job
    if kind == "drivers":
        b = driver_deck(nets, corner)
        m, cols = _run(b["deck"], run_dir, "drivers", b["vecs"], b["t_stop"], b["meas"])
        return job[:2] + (extra,), driver_figures(b, m, cols)
    codes, broken = extra
    b = plb_deck(nets, corner, codes, broken)
    m, cols = _run(b["deck"], run_dir, "plb", b["vecs"], b["t_stop"], b["meas"])
    return job[:2] + (extra,), plb_figures(b, m, cols)


def jobs(nets: dict, work_dir: Path) -> list[tuple]:
    out = []
    for c in corner_names():
        out.append(("drivers", c, nets, work_dir / c / "drivers", None))
        for bench in ("ordered", "broken"):
            for j, codes in enumerate(chunks()):
                out.append(("plb", c, nets, work_dir / c / f"{bench}_{j}", (tuple(codes), bench == "broken")))
    return out


def bench_order_notes(plb: dict) -> list[str]:
    """What the PLB benches' own crossings say about their names: the ordered bench should keep
    the order in both phases, the broken bench should break it in evaluation. A note (the
    figures stand as measured) whenever either is not so."""
    out = []
    for c, bb in plb.items():
        for ph, m in bb["ordered"]["edge_order"].items():
            if m["margin_ps"] < 0:
                out.append(f"{c}: the ordered PLB bench does not keep the order in {PHASE_NAME[ph]} (least margin "
                           f"{m['margin_ps']:.2f} ps at {m['at']}): its figures include the drivers' own order "
                           "faults")
        m = bb["broken"]["edge_order"]["eval"]
        if m["margin_ps"] >= 0:
            out.append(f"{c}: the broken PLB bench keeps the order in evaluation (least margin {m['margin_ps']:.2f} ps): "
                       "spec energy.broken_select_delay_ps is too short to break it")
    return out


def assemble(results: list[tuple], nets: dict) -> dict:
    """The step's result from the jobs' figures: reports, the edge-order gate, the cross-check
    and the unmet figures."""
    d, lim = drv_cfg(), spec.load()["drivers"]["edge_margin_min_ps"]
    cornered = corner_names()
    drivers, crossings_of, items = {}, {}, []
    plb_rows: dict[str, dict[str, list]] = {c: {"ordered": [], "broken": []} for c in cornered}
    for (kind, c, extra), fig in results:
        if kind == "drivers":
            drivers[c] = {role: driver_report(fig["instances"], role) for role in ("select", "data")}
            drivers[c]["settled_at_x_switch"] = settled_at_x_switch(fig["instances"])
            crossings_of[c] = fig["instances"]
            items += driver_xcheck_items(c, fig)
        else:
            bench = "broken" if extra[1] else "ordered"
            plb_rows[c][bench] += fig
            items += plb_xcheck_items(c, bench, fig)
    margins, problems = judge_margins({c: crossings_of[c] for c in cornered}, lim)
    plb = {c: {b: plb_report(rows) for b, rows in v.items()} for c, v in plb_rows.items()}
    xc = crosscheck(items)
    goal = cfg()["ned_goal"]
    unmet = []
    for c in cornered:
        n = plb[c]["ordered"]["spread"]["cycle"]["ned"]
        if n > goal:
            unmet.append({"id": f"R5-plb-ned-{c}",
                          "text": f"PLB driven by the drivers, {c}: per-cycle NED {100 * n:.2f} % over the 64 "
                                  f"(previous, current) codes > goal {100 * goal:g} %"})
    problems += [f"cross-check: {f}" for f in xc["failed"]]
    notes = bench_order_notes(plb)
    return {"verdict": "fail" if problems else "pass", "problems": problems, "unmet": unmet, "notes": notes,
            "netlists": {r: {"cell": v["cell"], "netlist": str(v["netlist"]), "kind": v["kind"]} for r, v in nets.items()},
            "settings": {"corners": cornered, "phase_ns": spec.load()["bench"]["phase_ns"],
                         "x_switch_ns": x_switch_s(0) * 1e9, "input_slew_ps": spec.load()["bench"]["input_slew_ps"],
                         "select_load_ff": d["select_load_ff"], "data_load_ff": d["data_load_ff"],
                         "plb_load_ff": spec.load()["bench"]["load_ff"],
                         "broken_select_delay_ps": cfg()["broken_select_delay_ps"], "ned_goal": goal,
                         "window_guard_ps": cfg()["window_guard_ps"], "step_ps": cfg()["step_ps"],
                         "edge_margin_min_ps": lim, "chunks": cfg()["chunks"],
                         "supplies": "drivers' VDD (three drivers in the PLB bench) plus the PLB's own VDD; "
                                     "input sources X and EV not counted"},
            "drivers": drivers, "margins": margins, "plb": plb, "crosscheck": xc}


def report(build: Path, work_dir: Path, schematic_drivers: bool = False, workers: int | None = None,
           cdl_dir: Path | None = None) -> dict:
    """The tile step: see the module's docstring. SignoffError when it cannot run."""
    t0 = time.monotonic()
    work_dir = Path(work_dir)
    nets = netlists(Path(build), work_dir / "schematic" if schematic_drivers else None, cdl_dir)
    js = jobs(nets, work_dir)
    results = sim.parallel(js, _job, workers)
    res = assemble(results, nets)
    res["sim_seconds"] = round(time.monotonic() - t0, 1)
    res["runs"] = len(js)
    return res


def unmet_rows(result: dict) -> list[dict]:
    """The rows of the list of unmet figures that a result of this step finds."""
    return list(result.get("unmet", []))


# ---------------------------------------------------------------------------------------------
# datasheet


def _pct(x: float) -> str:
    return f"{100 * x:.2f} %"


def section(build: Path) -> list[str]:
    """The datasheet's section of this step (markdown lines)."""
    from ..flow import TILE
    L = ["## Input drivers and per-cycle energy (tile step energy, R5)", ""]
    try:
        r = runinfo.read_result("energy", build, TILE)
    except FileNotFoundError:
        return L + ["Not run.", ""]
    if r.get("verdict") not in ("pass", "fail"):
        return L + [f"The step did not run to the end ({r.get('verdict')}): {r.get('error', '?')}", ""]
    s = r["settings"]
    run = r.get("run", {})
    L += [f"Run `{run.get('command', '?')}`, {run.get('date', '?')}, commit {run.get('commit', '?')} "
          f"({run.get('where', '?')}); verdict {r['verdict']} (the drivers' edge order is the gate; the "
          f"energies are a report); {r.get('runs', '?')} ngspice runs side by side, "
          f"{r.get('seconds', r.get('sim_seconds', '?'))} s.", "",
          "Netlists: " + "; ".join(f"{v['cell']} {v['kind']}" for v in r["netlists"].values()) + ".", "",
          f"Cycles of one pre-discharge (EV = 0) then one evaluation phase (EV = 1), {s['phase_ns']} ns each, "
          f"EV ramps of {s['input_slew_ps']} ps (20-80 %), phases from the start of the EV ramp (each energy window opens "
          f"{s.get('window_guard_ps', '?')} ps before its edge; crossing times from the edge); ngspice maximum "
          f"time step {s.get('step_ps', '?')} ps; the "
          f"single-rail inputs X switch {s['x_switch_ns']:.3f} ns into pre-discharge (spec energy.x_switch); "
          f"the X switch window runs from there to the end of pre-discharge. Supplies counted: {s['supplies']}. "
          "NED = (max E - min E) / max E, NSD = std(E) / mean(E) (population std), over the figures named.", ""]
    L += [f"### Drivers: charge from VDD, four histories (previous X -> X), {s['select_load_ff']} fF (select) / "
          f"{s['data_load_ff']} fF (data) on each rail", "",
          "One cycle with the previous X, then the measured cycle (X switches in its pre-discharge). X edge cost: "
          "mean charge of the histories with an X edge minus that of the two without.", "",
          "| corner | cell | X 0->0 fC | X 0->1 fC | X 1->0 fC | X 1->1 fC | NED / NSD cycle | NED pre / eval | "
          "X edge cost fC (cycle / X window) |", "|---|---|---|---|---|---|---|---|---|"]
    for c, dd in r["drivers"].items():
        for role in ("select", "data"):
            rep = dd[role]
            q = {h["history"]: h["q_fc"]["cycle"] for h in rep["histories"]}
            sp = rep["spread_q"]
            L.append(f"| {c} | {rep['cell']} | " + " | ".join(f"{q[history_label(a, b)]:.3f}" for a, b in HISTORIES)
                     + f" | {_pct(sp['cycle']['ned'])} / {_pct(sp['cycle']['nsd'])} | {_pct(sp['pre']['ned'])} / "
                       f"{_pct(sp['eval']['ned'])} | {rep['x_edge_cost_fc']['cycle']:.3f} / "
                       f"{rep['x_edge_cost_fc']['xin']:.3f} |")
    L.append("")
    for c, dd in r["drivers"].items():
        st = dd["settled_at_x_switch"]
        L.append(f"- {c}, rails when X switches: select rails >= {st['select']['worst_vdd']:.3f} VDD "
                 f"({'settled' if st['select']['settled'] else 'NOT settled'}, high_min {st['select']['limit_vdd']}), "
                 f"data rails <= {st['data']['worst_vdd']:.3f} VDD "
                 f"({'settled' if st['data']['settled'] else 'NOT settled'}, low_max {st['data']['limit_vdd']}).")
    L += ["", f"### Edge order (gate: margin >= {s['edge_margin_min_ps']} ps at each corner)", "",
          "Both drivers on one EV ramp, stated loads; crossings of low_max x VDD in ps from the phase start; "
          "the worst pair over the histories.", "",
          "| corner | phase | must cross first | ps | must cross second | ps | margin ps | meets |",
          "|---|---|---|---|---|---|---|---|"]
    for c, mm in r["margins"].items():
        for ph, m in mm.items():
            a, b = m["first"], m["second"]
            L.append(f"| {c} | {PHASE_NAME[ph]} | {a['cell']} {a['rail']} (X {a['px']}->{a['x']}) | {a['t_ps']:.2f} | "
                     f"{b['cell']} {b['rail']} (X {b['px']}->{b['x']}) | {b['t_ps']:.2f} | {m['margin_ps']:.2f} | "
                     f"{'yes' if m['ok'] else 'NO'} |")
    L += ["", f"### PLB over the 64 (previous, current) evaluation codes, driven by the drivers", "",
          f"{s['plb_load_ff']} fF on O and on Obar; the drivers see only the PLB's pins. Ordered: the drivers' own "
          f"edge order. Broken: the select driver's EV {s['broken_select_delay_ps']} ps after the data drivers' EV "
          f"(spec energy.broken_select_delay_ps). Goal (report target, spec energy.ned_goal): per-cycle NED <= "
          f"{_pct(s['ned_goal'])} in the ordered bench.", "",
          "| corner | bench | mean E cycle fJ | NED / NSD cycle | NED / NSD pre | NED / NSD eval | "
          "NED / NSD cycle less X window | PLB VDD mean fJ | max at | min at |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c, bb in r["plb"].items():
        for bench in ("ordered", "broken"):
            p = bb[bench]
            sp = p["spread"]
            L.append(f"| {c} | {bench} | {sp['cycle']['mean']:.3f} | "
                     + " | ".join(f"{_pct(sp[f]['ned'])} / {_pct(sp[f]['nsd'])}" for f in ("cycle", "pre", "eval", "rest"))
                     + f" | {p['plb_vdd_mean_fj']['cycle']:.4f} | {sp['cycle']['max_at']} | {sp['cycle']['min_at']} |")
    L += ["", "Edge order seen in the PLB bench (a report): the least margin over the 64 cycles, ps.", "",
          "| corner | bench | phase | margin ps | select rail ps | data rail ps | at |", "|---|---|---|---|---|---|---|"]
    for c, bb in r["plb"].items():
        for bench in ("ordered", "broken"):
            for ph, m in bb[bench]["edge_order"].items():
                L.append(f"| {c} | {bench} | {PHASE_NAME[ph]} | {m['margin_ps']:.2f} | {m['select_rail']} "
                         f"{m['select_ps']:.2f} | {m['data_rail']} {m['data_ps']:.2f} | {m['at']} |")
    xc = r["crosscheck"]
    L += ["", f"Independent rebuild: {xc['compared']} figures (every energy per cycle, phase and window, every "
          "crossing time) from the .meas lines against the same run's waveform dump (v x i integrated and "
          f"crossings interpolated in Python): {len(xc['failed'])} disagree beyond max({100 * xc['rel']:g} %, "
          f"{xc['floors']['energy']} fJ / {xc['floors']['time']} ps).", ""]
    if r.get("notes"):
        L += ["Notes:", ""] + [f"- {n}" for n in r["notes"]] + [""]
    if r.get("problems"):
        L += ["Problems:", ""] + [f"- {p}" for p in r["problems"]] + [""]
    if r.get("unmet"):
        L += ["Unmet figures:", ""] + [f"- {u['id']}: {u['text']}" for u in r["unmet"]] + [""]
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", type=Path, default=runinfo.BUILD)
    ap.add_argument("--schematic-drivers", nargs="?", const=True, default=False, metavar="DIR",
                    help="the drivers' schematics (CDL as device calls) instead of their extraction: "
                         "cells/<cell>/<cell>.cdl, or DIR/<cell>.cdl")
    a = ap.parse_args(argv)
    from ..flow import TILE, work_dir
    t0 = time.monotonic()
    try:
        sch = a.schematic_drivers
        res = report(a.build, work_dir(a.build, TILE) / "energy", schematic_drivers=bool(sch),
                     cdl_dir=Path(sch) if isinstance(sch, str) else None)
    except SignoffError as ex:
        res = {"verdict": "error", "error": f"SignoffError: {ex}"}
    res["seconds"] = round(time.monotonic() - t0, 1)
    out = runinfo.write_result("energy", res, a.build.resolve(), TILE)
    print("\n".join(section(a.build.resolve())))
    print(f"result: {out}")
    return 0 if res["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
