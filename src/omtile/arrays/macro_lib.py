"""The Liberty timing view of a via-programmed array macro (issue 8): one library per corner of
spec [macro_liberty] corners, characterised in ngspice on the klayout-pex extraction of the drawn
array (the same extraction as arrays.array_sim), written as <name>_array_<corner liberty>.lib.

    python -m omtile.arrays.via_array --expr 'a ^ b' --order a,b --name f --out DIR --liberty
    make array EXPR='a ^ b' ORDER=a,b NAME=f LIB=1

The benches reach the array only through via_array.top_ports (ports by role); every port of a
role is tied to one bench node (one EV node, one node per input), so the benches hold for a
drawing with one port per role and for one with a port per driver.

The cell <name>_array: area from the layout (width x height), pins EV (clock : true), one per
input (named as the input), one per output rail (o, o_bar). Numbers in spec [macro_liberty].

* Arcs EV -> each output rail, tables over the EV slew (index_1) and the load on each output rail
  (index_2): rising_edge (cell_rise, rise_transition: the rail that rises in evaluation) and
  falling_edge (cell_fall, fall_transition: the same rail falling in the pre-discharge that
  follows). Arc bench: from the DC operating point in pre-discharge, cycles of evaluation
  (eval_ns) then pre-discharge (pre_ns), one vector per cycle, the inputs taking the next vector
  at x_switch of the pre-discharge. Each entry is the largest over the vectors in which that
  rail rises; the vector that gave it is written beside the table (Liberty comment, JSON).
  The vectors: `vectors_per_rail` vectors raising each output rail, the first such of a
  random.Random(seed) shuffle of the 2^n (parity5: 2 per rail, 4 vectors). Why so few: in a
  parity chain every evaluation runs the whole pass-gate chain, from the constant data pair at
  the bottom through every PLB to the top, whatever the vector; the vectors differ only in which
  rail of each PLB carries the wave. Any vector is a worst case up to that difference, and two
  per rail show its size. For another function the same count is taken; it is not the worst
  over every vector.
* Setup (setup_rising) and hold (hold_falling) of every input to EV, scalar, one value per input
  edge (rise_constraint: the input rising from the all-0 vector; fall_constraint: falling back
  to it); EV at constraint.ev_slew_ps, the input at bench input_slew_ps, constraint.load_ff on
  each rail. Bisection of the input's 50 % time against EV's 50 % time over the cycle (setup:
  from the input switching pre_ns before EV rises, which must pass, to eval_ns after, which
  must fail; hold: from eval_ns before EV falls, which must fail, to EV's fall, which must
  pass), bisect_steps steps after both bracket ends are run (an end that does not fail or pass
  as stated fails the search); the passing end of the last interval is written.
  - setup: from the DC operating point in pre-discharge with the old value; it passes when the
    rail that must rise crosses 50 % no later than (1 + setup_pushout) x its delay with the input
    settled (from the DC point with the new value), and the other rail stays at or below swing
    low_max x VDD until then;
  - hold: an input of a pre-discharged pass array must stay until the evaluation ends (a change
    in evaluation re-routes the chain and moves the output), so the hold is to EV falling. From
    the DC operating point in evaluation (the rails settled at the old value); it passes when,
    up to EV's falling 50 % crossing, the high rail stays at or above swing high_min x VDD and
    the low rail at or below low_max x VDD (the stated swing at the end of the phase). A
    negative value: the input may change that long before EV falls.
* Pin capacitance of EV and of each input: the charge its source delivers on a 0 -> VDD ramp
  (bench input_slew_ps), over VDD, in one run: each input ramped in turn in pre-discharge (EV = 0,
  the others at their levels), then EV with every input at 1; outputs unloaded.
* A separate bench (resim: its own deck, ngspice's waveform dump at bench step_ps and crossings
  computed here, from the DC operating point in pre-discharge, not the arc bench's cycles)
  re-simulates EV rising -> the first output's true rail at the table point resim_point with the
  vector the table names there, against the value read back from the written .lib: within
  limits resim_rel or resim_abs_ps.
* OpenSTA (signoff.sta.run_sta) reads each .lib with no warning, and a run with the macro in a
  one-instance Verilog top (create_clock on EV: period pre_ns + eval_ns, high for eval_ns;
  set_input_delay x_switch x pre_ns after EV falls; set_load on the outputs) reports a setup
  and a hold check on every input and the EV -> output paths (rise and fall) of every rail.

What the timing model leaves out (stated in each .lib's header and the datasheet):
* one clock edge model: EV is the only clock; the output arcs start at EV's edges. The data
  inputs have no arc to the outputs (in evaluation an input change re-routes the chain; the
  model forbids it by the hold to EV falling, it does not time it);
* no data-dependent delay beyond the largest over the vectors run (the vectors named); the
  smaller delays of other vectors are not in the tables, and vectors not run are not covered;
* setup and hold at one EV slew, one input slew and one load (scalars), one input edge from
  (or to) the all-0 vector with the other inputs at 0; other vectors are not run;
* the arc bench's phases are spec [macro_liberty] pre_ns / eval_ns; a shorter evaluation phase
  than the rail needs to pass 80 % at a table load fails the bench (no value is written); the
  swing at the end of each phase is reported;
* the outputs' transitions are those of an RC ladder of pass gates (about 1 ns and more), far
  beyond the cells' max_transition: a cell read past its table's end is not flagged here;
* no internal power, no leakage, no noise or crosstalk, no max_transition check on the
  outputs; nominal BEOL extraction (klayout-pex 2.5D, mode CC);
* EV's capacitance with every input at 1 (one state), the inputs' in pre-discharge (EV = 0).
"""
from __future__ import annotations

import json
import math
import random
import re
import textwrap
import time
from pathlib import Path

from .. import spec
from ..signoff import sim
from ..signoff.kit import SignoffError
from . import array_sim

TEMPLATE = "omtile_macro_delay_{n}x{m}"
STA_MARK = "omtile-macro"


# ------------------------------------------------------------------------------------------
# parameters, vectors, worst values


def params() -> dict:
    return spec.load()["macro_liberty"]


def rshunt() -> str:
    """The characterisation benches' resistance from every node to ground (spec rshunt_ohm), so
    that the extraction's floating metal does not leave the DC operating point singular. The
    separate resim bench runs without it."""
    return f".options rshunt={float(params()['rshunt_ohm']):g}"


def phases(given: dict | None = None) -> dict:
    """The phase lengths (ns) the benches use: the given ones (e.g. measured) or the spec's."""
    p = params()
    ph = {"pre_ns": float(p["pre_ns"]), "eval_ns": float(p["eval_ns"])}
    if given:
        if not any(k in given for k in ph):
            raise SignoffError(f"phases {given!r} give neither pre_ns nor eval_ns")
        for k in ph:
            if k in given:
                ph[k] = float(given[k])
    if not all(v > 0 for v in ph.values()):
        raise SignoffError(f"phase lengths {ph} are not all positive")
    return ph


def rails(outputs) -> list[str]:
    out = []
    for o in outputs:
        out += [o, o + "_bar"]
    return out


def rising_rail(out: str, value: int) -> str:
    """The rail of output `out` that rises in evaluation when the function is `value`."""
    if value not in (0, 1):
        raise SignoffError(f"output {out}: value {value!r} is not 0 or 1")
    return out if value == 1 else out + "_bar"


def values(funcs, order: list[str], v: int) -> dict[str, int]:
    from ..mapping.expr import vector
    vec = vector(v, order)
    return {f.name: int(f.evaluate(vec)) for f in funcs}


def vector_text(v: int, order: list[str]) -> str:
    n = len(order)
    return " ".join(f"{x}={(v >> (n - 1 - i)) & 1}" for i, x in enumerate(order))


def arc_vectors(funcs, order: list[str], per_rail: int, seed: int) -> list[int]:
    """The vectors of the arc benches: walking a random.Random(seed) shuffle of the 2^n, each
    vector that raises a rail still short of per_rail vectors is taken, until every rail of
    every output has per_rail. A rail that no vector raises (a constant output) raises."""
    n = len(order)
    allv = list(range(1 << n))
    random.Random(seed).shuffle(allv)
    need = {r: int(per_rail) for r in rails([f.name for f in funcs])}
    if per_rail < 1:
        raise SignoffError(f"vectors_per_rail = {per_rail}: at least one vector per rail is needed")
    chosen = []
    for v in allv:
        up = [rising_rail(o, x) for o, x in values(funcs, order, v).items()]
        if any(need[r] > 0 for r in up):
            chosen.append(v)
            for r in up:
                need[r] = max(0, need[r] - 1)
        if not any(need.values()):
            break
    short = sorted(r for r, k in need.items() if k > 0)
    if short:
        raise SignoffError(f"output rails {short} rise in fewer than {per_rail} of the {1 << n} vectors "
                           "(a constant output has no evaluation arc on that rail)")
    return chosen


def worst(samples: list[tuple[int, float]], what: str = "") -> tuple[float, int]:
    """The largest value of [(vector, value)] and its vector (the first of equal largest ones).
    No sample, or one that is not a finite number, raises."""
    if not samples:
        raise SignoffError(f"{what}: no vector gave a value")
    best = None
    for v, x in samples:
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise SignoffError(f"{what}: vector {v} gave {x!r}")
        if best is None or x > best[1]:
            best = (v, x)
    return best[1], best[0]


# ------------------------------------------------------------------------------------------
# deck plumbing


def parse_meas_tolerant(text: str, names: list[str]) -> dict[str, float | None]:
    """Each named measurement as a number, or None where ngspice reports it failed (a crossing
    that never happened); a measurement neither printed nor failed raises."""
    got: dict[str, float | None] = {}
    want = {n.lower() for n in names}
    num = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I)
    bad = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*failed", re.I)
    for ln in text.splitlines():
        m = num.match(ln)
        if m and m.group(1).lower() in want:
            if m.group(1).lower() in got:
                raise SignoffError(f"measurement {m.group(1).lower()} printed twice")
            got[m.group(1).lower()] = float(m.group(2))
            continue
        f = bad.match(ln)
        if f and f.group(1).lower() in want:
            got.setdefault(f.group(1).lower(), None)
    missing = sorted(want - set(got))
    if missing:
        raise SignoffError(f"measurements missing from ngspice output: {missing[:5]}")
    return got


def _nodes(inputs: list[str], outs: list[str]) -> dict:
    return {"phase": "ev", "inputs": {x: f"x_{x}" for x in inputs}, "outputs": {o: f"o_{o}" for o in outs},
            "vdd": "vdd", "vss": "0"}


def _bit(v: int, i: int, n: int) -> int:
    return (v >> (n - 1 - i)) & 1


# ------------------------------------------------------------------------------------------
# arc bench: cycles of evaluation and pre-discharge, one vector each


def arc_timeline(n_vec: int, ph: dict) -> dict:
    p = params()
    t0 = float(p["start_ps"]) * 1e-12
    ev, pre = ph["eval_ns"] * 1e-9, ph["pre_ns"] * 1e-9
    cyc = ev + pre
    return {"t0": t0, "rise": [t0 + k * cyc for k in range(n_vec)],
            "fall": [t0 + k * cyc + ev for k in range(n_vec)],
            "end": [t0 + (k + 1) * cyc for k in range(n_vec)],
            "x": [t0 + k * cyc + ev + float(p["x_switch"]) * pre for k in range(n_vec)]}


def arc_deck(netlist: Path, top: str, corner: dict, h: dict, ports: dict, funcs, vecs: list[int],
             slew_ps: float, load_ff: float, ph: dict) -> tuple[list[str], list[str], list[dict]]:
    p = params()
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    order = list(h["inputs"])
    n = len(order)
    outs = list(h["outputs"])
    rs = rails(outs)
    tl = arc_timeline(len(vecs), ph)
    tr_ev, tr_x = sim.ramp_s(slew_ps), sim.ramp_s(b["input_slew_ps"])
    L = sim.header(corner, [netlist], f"macro arc bench {top} {corner['lib']} EV slew {slew_ps} ps load {load_ff} fF")
    L += [rshunt(), f"VVDD vdd 0 {vdd}"]
    evl = [(0.0, 0.0)]
    for k in range(len(vecs)):
        evl += [(tl["rise"][k], vdd), (tl["fall"][k], 0.0)]
    L.append(f"VEV ev 0 {sim.pwl(evl, tr_ev)}")
    for i, x in enumerate(order):
        lv = [(0.0, vdd * _bit(vecs[0], i, n))]
        for k in range(1, len(vecs)):
            lv.append((tl["x"][k - 1], vdd * _bit(vecs[k], i, n)))
        L.append(f"VX_{x} x_{x} 0 {sim.pwl(lv, tr_x)}")
    nodes = _nodes(order, rs)
    L.append(array_sim.instance_line(netlist, top, ports, nodes))
    L += [f"CL_{o} o_{o} 0 {load_ff}f" for o in rs]
    stop = tl["end"][-1]
    st = float(p["step_ps"])
    L.append(f".tran {st}p {stop:.6e} 0 {st}p")
    lo, hi, dth = b["slew_lo"] * vdd, b["slew_hi"] * vdd, b["delay_th"] * vdd
    eps = int(b["sample_steps_before_end"]) * st * 1e-12
    names, plan = [], []
    for k, v in enumerate(vecs):
        L.append(f".meas tran evr{k} WHEN v(ev)={dth} RISE={k + 1}")
        L.append(f".meas tran evf{k} WHEN v(ev)={dth} FALL={k + 1}")
        names += [f"evr{k}", f"evf{k}"]
        for j, (o, x) in enumerate(values(funcs, order, v).items()):
            up = rising_rail(o, x)
            other = o if up != o else o + "_bar"
            tag = f"{k}_{j}"
            for nm, th in (("r20", lo), ("r50", dth), ("r80", hi)):
                L.append(f".meas tran {nm}_{tag} WHEN v(o_{up})={th} RISE=1 TD={tl['rise'][k]:.6e}")
                names.append(f"{nm}_{tag}")
            for nm, th in (("f80", hi), ("f50", dth), ("f20", lo)):
                L.append(f".meas tran {nm}_{tag} WHEN v(o_{up})={th} FALL=1 TD={tl['fall'][k]:.6e}")
                names.append(f"{nm}_{tag}")
            L.append(f".meas tran hi_{tag} FIND v(o_{up}) AT={tl['fall'][k]:.6e}")
            L.append(f".meas tran lo_{tag} FIND v(o_{up}) AT={tl['end'][k] - eps:.6e}")
            L.append(f".meas tran we_{tag} FIND v(o_{other}) AT={tl['fall'][k]:.6e}")
            L.append(f".meas tran wme_{tag} MAX v(o_{other}) FROM={tl['rise'][k]:.6e} TO={tl['fall'][k]:.6e}")
            L.append(f".meas tran wmp_{tag} MAX v(o_{other}) FROM={tl['fall'][k]:.6e} TO={tl['end'][k] - eps:.6e}")
            names += [f"hi_{tag}", f"lo_{tag}", f"we_{tag}", f"wme_{tag}", f"wmp_{tag}"]
            plan.append({"k": k, "vector": v, "out": o, "rail": up, "other": other, "tag": tag})
    return L, names, plan


def arc_results(m: dict, plan: list[dict], vecs: list[int], ph: dict, vdd: float, what: str,
                order: list[str]) -> tuple[list[dict], list[str]]:
    """Per (cycle, output): the delays and transitions (ps) of the rail that rose, and the
    swing problems. A crossing that is missing or outside its phase raises (no table entry can
    be written from it)."""
    sw = spec.load()["swing"]
    tl = arc_timeline(len(vecs), ph)
    rows, problems = [], []
    for e in plan:
        k, tag = e["k"], e["tag"]
        vt = f"vector {e['vector']} ({vector_text(e['vector'], order)})"

        def get(nm):
            x = m.get(f"{nm}_{tag}".lower()) if nm not in ("evr", "evf") else m.get(f"{nm}{k}")
            if x is None:
                raise SignoffError(f"{what}: {vt}: {e['rail']}: measurement {nm} failed (no crossing)")
            return x

        evr, evf = get("evr"), get("evf")
        r = {n_: get(n_) for n_ in ("r20", "r50", "r80", "f80", "f50", "f20")}
        if not (tl["rise"][k] < r["r20"] <= r["r50"] <= r["r80"] < tl["fall"][k]):
            raise SignoffError(f"{what}: {vt}: {e['rail']} does not rise through 20/50/80 % VDD inside the "
                               f"evaluation phase ({ph['eval_ns']} ns)")
        if not (tl["fall"][k] < r["f80"] <= r["f50"] <= r["f20"] < tl["end"][k]):
            raise SignoffError(f"{what}: {vt}: {e['rail']} does not fall through 80/50/20 % VDD inside the "
                               f"pre-discharge phase ({ph['pre_ns']} ns)")
        row = {"vector": e["vector"], "out": e["out"], "rail": e["rail"],
               "cell_rise": (r["r50"] - evr) * 1e12, "rise_transition": (r["r80"] - r["r20"]) * 1e12,
               "cell_fall": (r["f50"] - evf) * 1e12, "fall_transition": (r["f20"] - r["f80"]) * 1e12,
               "high_end_eval_v": get("hi"), "low_end_pre_v": get("lo"), "other_end_eval_v": get("we"),
               "other_max_eval_v": get("wme"), "other_max_pre_v": get("wmp")}
        rows.append(row)
        if row["high_end_eval_v"] < sw["high_min"] * vdd:
            problems.append(f"{what}: {vt}: {e['rail']} at {row['high_end_eval_v'] / vdd:.3f} VDD at the end of "
                            f"evaluation (stated swing {sw['high_min']} VDD)")
        if row["low_end_pre_v"] > sw["low_max"] * vdd:
            problems.append(f"{what}: {vt}: {e['rail']} at {row['low_end_pre_v'] / vdd:.3f} VDD at the end of "
                            f"pre-discharge (stated swing {sw['low_max']} VDD)")
        if row["other_end_eval_v"] > sw["low_max"] * vdd:
            problems.append(f"{what}: {vt}: {e['other']} (the low rail) at {row['other_end_eval_v'] / vdd:.3f} VDD "
                            f"at the end of evaluation (stated swing {sw['low_max']} VDD)")
    return rows, problems


# ------------------------------------------------------------------------------------------
# setup and hold: bisection of the input's time against EV's edge


def bisect(passes, fail_at: float, pass_at: float, steps: int, what: str) -> tuple[float, list]:
    """The least offset that passes, by bisection between fail_at (must fail) and pass_at (must
    pass), `steps` halvings; returns (the passing end of the last interval, [(offset, pass)]).
    Both ends are run first; an end that does not behave as stated raises."""
    trace = []
    ok_hi = bool(passes(pass_at))
    trace.append((pass_at, ok_hi))
    if not ok_hi:
        raise SignoffError(f"{what}: fails at {pass_at:g} ps, the bracket end that must pass")
    ok_lo = bool(passes(fail_at))
    trace.append((fail_at, ok_lo))
    if ok_lo:
        raise SignoffError(f"{what}: passes at {fail_at:g} ps, the bracket end that must fail")
    lo, hi = fail_at, pass_at
    for _ in range(int(steps)):
        mid = (lo + hi) / 2
        ok = bool(passes(mid))
        trace.append((mid, ok))
        if ok:
            hi = mid
        else:
            lo = mid
    return hi, trace


def setup_bracket(ph: dict) -> tuple[float, float]:
    """(must fail, must pass) offsets in ps of the input's 50 % before EV's rising 50 %: the input
    switching eval_ns after EV rises (as the evaluation ends), and pre_ns before (as the
    pre-discharge starts)."""
    return -ph["eval_ns"] * 1e3, ph["pre_ns"] * 1e3


def hold_bracket(ph: dict) -> tuple[float, float]:
    """(must fail, must pass) offsets in ps of the input's 50 % after EV's falling 50 %: the input
    switching eval_ns before (as the evaluation starts), and with EV's fall itself."""
    return -ph["eval_ns"] * 1e3, 0.0


def _edge_vectors(order: list[str], inp: str, edge: str) -> tuple[int, int]:
    """(old, new) vector of one input edge: rise from all 0 to the input alone at 1, or back."""
    n = len(order)
    one = 1 << (n - 1 - order.index(inp))
    return (0, one) if edge == "rise" else (one, 0)


def _src_lines(order: list[str], levels: dict[str, list[tuple[float, float]]], tr_x: float) -> list[str]:
    return [f"VX_{x} x_{x} 0 {sim.pwl(levels[x], tr_x)}" for x in order]


def constraint_deck(kind: str, netlist: Path, top: str, corner: dict, h: dict, ports: dict, funcs,
                    inp: str | None, edge: str, offset_ps: float | None, deadline_ps: float | None,
                    ph: dict) -> tuple[list[str], list[str], dict]:
    """One setup or hold bench. kind "setup_ref": the new vector from the start, EV rises at
    start_ps (the settled delay); "setup": the input switches offset_ps before EV's rising
    50 % (negative: after), the rails read at deadline_ps after EV's 50 %; "hold": from the
    evaluated state, the input switches offset_ps after EV's falling 50 % (negative: before),
    the rails read up to EV's 50 %."""
    p = params()
    b = spec.load()["bench"]
    c = p["constraint"]
    vdd = corner["vdd"]
    order = list(h["inputs"])
    n = len(order)
    outs = list(h["outputs"])
    rs = rails(outs)
    old, new = _edge_vectors(order, inp, edge)
    t0 = float(p["start_ps"]) * 1e-12
    tr_ev, tr_x = sim.ramp_s(c["ev_slew_ps"]), sim.ramp_s(b["input_slew_ps"])
    st = float(c["step_ps"])
    L = sim.header(corner, [netlist], f"macro {kind} bench {top} {corner['lib']} input {inp} {edge}")
    L += [rshunt(), f"VVDD vdd 0 {vdd}"]
    info = {"old": old, "new": new}
    if kind == "setup_ref":
        t_ev = t0
        L.append(f"VEV ev 0 {sim.pwl([(0.0, 0.0), (t_ev - tr_ev / 2, vdd)], tr_ev)}")
        L += _src_lines(order, {x: [(0.0, vdd * _bit(new, i, n))] for i, x in enumerate(order)}, tr_x)
        stop = t_ev + ph["eval_ns"] * 1e-9
        vals, ref = values(funcs, order, new), new
    elif kind == "setup":
        off = offset_ps * 1e-12
        t_ev, t_x = (t0 + off, t0) if off >= 0 else (t0, t0 - off)
        L.append(f"VEV ev 0 {sim.pwl([(0.0, 0.0), (t_ev - tr_ev / 2, vdd)], tr_ev)}")
        lv = {x: [(0.0, vdd * _bit(old, i, n))] + ([(t_x - tr_x / 2, vdd * _bit(new, i, n))] if x == inp else [])
              for i, x in enumerate(order)}
        L += _src_lines(order, lv, tr_x)
        stop = t_ev + deadline_ps * 1e-12
        vals, ref = values(funcs, order, new), new
    elif kind == "hold":
        off = offset_ps * 1e-12
        t_ev, t_x = (t0, t0 + off) if off >= 0 else (t0 - off, t0)
        L.append(f"VEV ev 0 {sim.pwl([(0.0, vdd), (t_ev - tr_ev / 2, 0.0)], tr_ev)}")
        lv = {x: [(0.0, vdd * _bit(old, i, n))] + ([(t_x - tr_x / 2, vdd * _bit(new, i, n))] if x == inp else [])
              for i, x in enumerate(order)}
        L += _src_lines(order, lv, tr_x)
        stop = t_ev
        vals, ref = values(funcs, order, old), old
    else:
        raise SignoffError(f"constraint bench kind {kind!r}")
    L.append(array_sim.instance_line(netlist, top, ports, _nodes(order, rs)))
    L += [f"CL_{o} o_{o} 0 {c['load_ff']}f" for o in rs]
    L.append(f".tran {st}p {stop + int(b['sample_steps_before_end']) * st * 1e-12:.6e} 0 {st}p")
    names = []
    for j, (o, x) in enumerate(vals.items()):
        up = rising_rail(o, x)
        other = o if up != o else o + "_bar"
        if kind == "setup_ref":
            L.append(f".meas tran d_{j} WHEN v(o_{up})={b['delay_th'] * vdd} RISE=1 TD={t_ev - tr_ev:.6e}")
            L.append(f".meas tran w_{j} MAX v(o_{other}) FROM=0 TO={stop:.6e}")
            names += [f"d_{j}", f"w_{j}"]
        elif kind == "setup":
            L.append(f".meas tran v_{j} FIND v(o_{up}) AT={stop:.6e}")
            L.append(f".meas tran w_{j} MAX v(o_{other}) FROM=0 TO={stop:.6e}")
            names += [f"v_{j}", f"w_{j}"]
        else:
            L.append(f".meas tran v_{j} MIN v(o_{up}) FROM=0 TO={stop:.6e}")
            L.append(f".meas tran w_{j} MAX v(o_{other}) FROM=0 TO={stop:.6e}")
            names += [f"v_{j}", f"w_{j}"]
        info.setdefault("rails", []).append((up, other))
    info.update({"t_ev": t_ev, "vector": ref})
    return L, names, info


def _constraint_run(kind, netlist, top, cname, h, ports, funcs, inp, edge, offset, deadline, ph, run_dir,
                    tag) -> tuple[dict, dict]:
    corner = spec.corners()[cname]
    L, names, info = constraint_deck(kind, Path(netlist), top, corner, h, ports, funcs, inp, edge, offset,
                                     deadline, ph)
    out = sim.ngspice(L, Path(run_dir), tag)
    return parse_meas_tolerant(out, names), info


def _rails_hold(mm: dict, rails: list, v_min: float, w_max: float, what: str, off: float) -> bool:
    """One constraint run passes when, for every output pair, the rail that must rise is at
    v_min or above (v_j) and the other at w_max or below (w_j); a missing value raises."""
    ok = True
    for j, _ in enumerate(rails):
        v, w = mm[f"v_{j}"], mm[f"w_{j}"]
        if v is None or w is None:
            raise SignoffError(f"{what}: measurement failed at offset {off:g} ps")
        ok &= v >= v_min and w <= w_max
    return ok


def setup_search(netlist, top, cname, h, ports, funcs, inp, edge, ph, run_dir) -> dict:
    p = params()
    corner = spec.corners()[cname]
    vdd = corner["vdd"]
    sw = spec.load()["swing"]
    b = spec.load()["bench"]
    what = f"{cname}: setup of {inp} ({edge}) to EV rising"
    m, info = _constraint_run("setup_ref", netlist, top, cname, h, ports, funcs, inp, edge, None, None, ph,
                              run_dir, f"setup_{inp}_{edge}_ref")
    d_ref = []
    for j, (up, other) in enumerate(info["rails"]):
        d = m[f"d_{j}"]
        if d is None:
            raise SignoffError(f"{what}: {up} never crosses 50 % with the input settled")
        if m[f"w_{j}"] is None or m[f"w_{j}"] > sw["low_max"] * vdd:
            raise SignoffError(f"{what}: {other} rises with the input settled")
        d_ref.append((d - info["t_ev"]) * 1e12)
    deadline = (1 + float(p["setup_pushout"])) * max(d_ref)
    k = [0]

    def passes(off):
        k[0] += 1
        mm, inf = _constraint_run("setup", netlist, top, cname, h, ports, funcs, inp, edge, off, deadline, ph,
                                  run_dir, f"setup_{inp}_{edge}_{k[0]}")
        return _rails_hold(mm, inf["rails"], b["delay_th"] * vdd, sw["low_max"] * vdd, what, off)

    lo, hi = setup_bracket(ph)
    val, trace = bisect(passes, lo, hi, int(p["bisect_steps"]), what)
    return {"corner": cname, "input": inp, "edge": edge, "kind": "setup_rising", "value_ps": round(val, 3),
            "settled_delay_ps": [round(x, 3) for x in d_ref], "deadline_ps": round(deadline, 3),
            "old_vector": info["old"], "new_vector": info["new"],
            "trace": [[round(x, 3), ok] for x, ok in trace]}


def hold_search(netlist, top, cname, h, ports, funcs, inp, edge, ph, run_dir) -> dict:
    p = params()
    corner = spec.corners()[cname]
    vdd = corner["vdd"]
    sw = spec.load()["swing"]
    what = f"{cname}: hold of {inp} ({edge}) to EV falling"
    k = [0]
    old = new = None

    def passes(off):
        nonlocal old, new
        k[0] += 1
        mm, inf = _constraint_run("hold", netlist, top, cname, h, ports, funcs, inp, edge, off, None, ph,
                                  run_dir, f"hold_{inp}_{edge}_{k[0]}")
        old, new = inf["old"], inf["new"]
        return _rails_hold(mm, inf["rails"], sw["high_min"] * vdd, sw["low_max"] * vdd, what, off)

    lo, hi = hold_bracket(ph)
    val, trace = bisect(passes, lo, hi, int(p["bisect_steps"]), what)
    return {"corner": cname, "input": inp, "edge": edge, "kind": "hold_falling", "value_ps": round(val, 3),
            "old_vector": old, "new_vector": new, "trace": [[round(x, 3), ok] for x, ok in trace]}


# ------------------------------------------------------------------------------------------
# pin capacitance


def pincap_deck(netlist: Path, top: str, corner: dict, h: dict, ports: dict) -> tuple[list[str], list[str], list[str]]:
    """One run: each input ramped 0 -> VDD in turn with EV = 0, then EV with every input at 1;
    the charge of each source over its own window, outputs unloaded."""
    p = params()
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    order = list(h["inputs"])
    rs = rails(h["outputs"])
    t0 = float(p["start_ps"]) * 1e-12
    w = float(p["pincap_window_ns"]) * 1e-9
    tr = sim.ramp_s(b["input_slew_ps"])
    L = sim.header(corner, [netlist], f"macro pin capacitance {top} {corner['lib']}")
    L += [rshunt(), f"VVDD vdd 0 {vdd}"]
    pins = order + ["EV"]
    starts = {x: t0 + i * w for i, x in enumerate(pins)}
    for x in order:
        L.append(f"VX_{x} x_{x} 0 {sim.pwl([(0.0, 0.0), (starts[x], vdd)], tr)}")
    L.append(f"VEV ev 0 {sim.pwl([(0.0, 0.0), (starts['EV'], vdd)], tr)}")
    L.append(array_sim.instance_line(netlist, top, ports, _nodes(order, rs)))
    stop = t0 + len(pins) * w
    st = float(p["step_ps"])
    L.append(f".tran {st}p {stop:.6e} 0 {st}p")
    names = []
    for i, x in enumerate(pins):
        src = "VEV" if x == "EV" else f"VX_{x}"
        L.append(f".meas tran q{i} INTEG i({src}) FROM={starts[x]:.6e} TO={starts[x] + w:.6e}")
        names.append(f"q{i}")
    return L, names, pins


# ------------------------------------------------------------------------------------------
# characterisation of one array at the corners


def _job(job):
    kind = job[0]
    if kind == "arc":
        _, netlist, top, cname, h, ports, funcs, vecs, si, li, ph, run_dir = job
        p = params()
        corner = spec.corners()[cname]
        slew, load = float(p["slews_ps"][si]), float(p["loads_ff"][li])
        L, names, plan = arc_deck(Path(netlist), top, corner, h, ports, funcs, vecs, slew, load, ph)
        out = sim.ngspice(L, Path(run_dir), f"arc_{si}_{li}")
        m = parse_meas_tolerant(out, names)
        rows, probs = arc_results(m, plan, vecs, ph, corner["vdd"],
                                  f"{cname} EV slew {slew:g} ps load {load:g} fF", list(h["inputs"]))
        return {"job": "arc", "corner": cname, "si": si, "li": li, "rows": rows, "problems": probs}
    if kind == "setup":
        _, netlist, top, cname, h, ports, funcs, inp, edge, ph, run_dir = job
        return {**setup_search(netlist, top, cname, h, ports, funcs, inp, edge, ph, run_dir), "job": "constraint"}
    if kind == "hold":
        _, netlist, top, cname, h, ports, funcs, inp, edge, ph, run_dir = job
        return {**hold_search(netlist, top, cname, h, ports, funcs, inp, edge, ph, run_dir), "job": "constraint"}
    if kind == "pincap":
        _, netlist, top, cname, h, ports, run_dir = job
        corner = spec.corners()[cname]
        L, names, pins = pincap_deck(Path(netlist), top, corner, h, ports)
        m = sim.parse_meas(sim.ngspice(L, Path(run_dir), "pincap"), names)
        caps = {x: round(-m[f"q{i}"] / corner["vdd"] * 1e15, 4) for i, x in enumerate(pins)}
        bad = [x for x, c in caps.items() if not (math.isfinite(c) and c >= 0)]
        if bad:
            raise SignoffError(f"{cname}: pin capacitance of {bad} is not a non-negative number: {caps}")
        return {"job": "pincap", "corner": cname, "caps": caps}
    raise SignoffError(f"job kind {kind!r}")


def run_pool(jobs: list, fn, workers: int) -> list:
    """fn(job) for each job on `workers` threads (each runs one single-threaded ngspice at a time),
    results in job order. The first job that raises cancels the jobs not yet started, and its
    error is raised once the running ones end."""
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = [ex.submit(fn, j) for j in jobs]
        for f in cf.as_completed(futs):
            if f.exception() is not None:
                for g in futs:
                    g.cancel()
                raise f.exception()
        return [f.result() for f in futs]


def tables(arc_jobs: list[dict], rails_: list[str], n: int, m: int, order: list[str]) -> list[dict]:
    """The arcs of one corner from its arc benches: each entry the largest over the vectors in
    which the rail rises (worst), with the vector named."""
    arcs = []
    for r in rails_:
        a = {"pin": r, "related_pin": "EV"}
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            a[key] = [[None] * m for _ in range(n)]
            a[key + "_vector"] = [[None] * m for _ in range(n)]
        for j in arc_jobs:
            rows = [x for x in j["rows"] if x["rail"] == r]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                val, vec = worst([(x["vector"], x[key]) for x in rows],
                                 f"{j['corner']} {r} {key} at ({j['si']}, {j['li']})")
                a[key][j["si"]][j["li"]] = round(val, 3)
                a[key + "_vector"][j["si"]][j["li"]] = vec
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if any(x is None for row in a[key] for x in row):
                raise SignoffError(f"{r} {key}: table points without a bench")
        a["vectors"] = sorted({x["vector"] for j in arc_jobs for x in j["rows"] if x["rail"] == r})
        arcs.append(a)
    return arcs


def characterise(netlist: Path, top: str, h: dict, funcs, ports: dict, area_um2: float, run_dir: Path,
                 corners: list[str] | None = None, ph: dict | None = None, inputs: list[str] | None = None) -> dict:
    """Every corner's data (ps, fF): {corner: char dict}; all benches of all corners in one pool
    of spec [macro_liberty] jobs. `inputs`: the inputs whose setup and hold are run (all by
    default); the others are named in the result and the Liberty as not characterised."""
    p = params()
    ph = phases(ph)
    corners = list(corners or p["corners"])
    order = list(h["inputs"])
    run_dir = Path(run_dir)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SignoffError(f"extracted netlist missing: {netlist}")
    array_sim.subckt_ports(netlist, top)
    vecs = arc_vectors(funcs, order, int(p["vectors_per_rail"]), int(p["seed"]))
    chosen = list(order if inputs is None else inputs)
    bad = [x for x in chosen if x not in order]
    if bad:
        raise SignoffError(f"inputs {bad} are not inputs of {top}")
    jobs = []
    for c in corners:               # the arc benches first: the longest runs, and the first to fail
        d = run_dir / c
        for si in range(len(p["slews_ps"])):
            for li in range(len(p["loads_ff"])):
                jobs.append(("arc", str(netlist), top, c, h, ports, funcs, vecs, si, li, ph, str(d / "arcs")))
    for c in corners:
        d = run_dir / c
        for inp in chosen:
            for edge in ("rise", "fall"):
                jobs.append(("setup", str(netlist), top, c, h, ports, funcs, inp, edge, ph, str(d / f"setup_{inp}_{edge}")))
                jobs.append(("hold", str(netlist), top, c, h, ports, funcs, inp, edge, ph, str(d / f"hold_{inp}_{edge}")))
        jobs.append(("pincap", str(netlist), top, c, h, ports, str(d / "pincap")))
    t0 = time.monotonic()
    results = run_pool(jobs, _job, int(p["jobs"]))
    secs = round(time.monotonic() - t0, 1)
    out = {}
    rs = rails(h["outputs"])
    for c in corners:
        cc = spec.corners()[c]
        arcs_c = [r for r in results if r["job"] == "arc" and r["corner"] == c]
        cons = [r for r in results if r["job"] == "constraint" and r["corner"] == c]
        caps = next(r["caps"] for r in results if r["job"] == "pincap" and r["corner"] == c)
        constraints = {}
        for r in cons:
            constraints.setdefault(r["input"], {}).setdefault(r["kind"], {})[r["edge"]] = r
        out[c] = {"cell": top, "corner": c, "process": cc["lib"], "vdd": cc["vdd"], "temp": cc["temp"],
                  "liberty_name": cc["liberty"], "area_um2": round(float(area_um2), 6),
                  "slews_ps": [float(x) for x in p["slews_ps"]], "loads_ff": [float(x) for x in p["loads_ff"]],
                  "inputs": order, "outputs": list(h["outputs"]), "rails": rs,
                  "pin_cap_ff": caps, "arcs": tables(arcs_c, rs, len(p["slews_ps"]), len(p["loads_ff"]), order),
                  "constraints": constraints, "constrained_inputs": chosen,
                  "unconstrained_inputs": [x for x in order if x not in chosen],
                  "vectors": vecs, "phases": ph, "constraint_bench": dict(p["constraint"]),
                  "problems": [q for r in arcs_c for q in r["problems"]],
                  "other_rail_max_v": {
                      "evaluation": max(x["other_max_eval_v"] for r in arcs_c for x in r["rows"]),
                      "pre_discharge": max(x["other_max_pre_v"] for r in arcs_c for x in r["rows"])},
                  "bench_rows": {f"{r['si']},{r['li']}": r["rows"] for r in arcs_c},
                  "seconds_all_corners": secs}
    return out


# ------------------------------------------------------------------------------------------
# the Liberty text


def _g(v: float) -> str:
    from ..signoff.views import _g as g
    return g(v)


def library_name(char: dict) -> str:
    return f"omtile_{char['cell']}_{char['liberty_name']}"


def lib_filename(char: dict) -> str:
    return f"{char['cell']}_{char['liberty_name']}.lib"


def _validate(char: dict) -> None:
    need = ["cell", "corner", "process", "vdd", "temp", "liberty_name", "area_um2", "slews_ps", "loads_ff",
            "inputs", "outputs", "rails", "pin_cap_ff", "arcs", "constraints", "vectors", "phases"]
    missing = [k for k in need if k not in char]
    if missing:
        raise SignoffError(f"macro characterisation: keys {missing} missing")
    n, m = len(char["slews_ps"]), len(char["loads_ff"])
    for x in list(char["inputs"]) + ["EV"]:
        c = char["pin_cap_ff"].get(x)
        if not isinstance(c, (int, float)) or not math.isfinite(c) or c < 0:
            raise SignoffError(f"macro characterisation: pin {x} capacitance {c!r}")
    if sorted(a["pin"] for a in char["arcs"]) != sorted(char["rails"]):
        raise SignoffError(f"macro characterisation: arcs end on {[a['pin'] for a in char['arcs']]}, "
                           f"the rails are {char['rails']}")
    for a in char["arcs"]:
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            t = a.get(key)
            if not isinstance(t, list) or len(t) != n or any(not isinstance(r, list) or len(r) != m for r in t):
                raise SignoffError(f"macro characterisation: EV->{a['pin']} {key} is not {n} x {m}")
            for r in t:
                for v in r:
                    if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                        raise SignoffError(f"macro characterisation: EV->{a['pin']} {key} holds {v!r}")
    if sorted(char["constraints"]) != sorted(char.get("constrained_inputs", [])):
        raise SignoffError(f"macro characterisation: constraints on {sorted(char['constraints'])}, the inputs run "
                           f"are {sorted(char.get('constrained_inputs', []))}")
    if sorted(list(char["constraints"]) + list(char.get("unconstrained_inputs", []))) != sorted(char["inputs"]):
        raise SignoffError(f"macro characterisation: constrained {sorted(char['constraints'])} and unconstrained "
                           f"{char.get('unconstrained_inputs')} inputs are not the inputs {char['inputs']}")
    for x, kinds in char["constraints"].items():
        if x not in char["inputs"]:
            raise SignoffError(f"macro characterisation: constraint on {x}, not an input")
        for kind in ("setup_rising", "hold_falling"):
            for edge in ("rise", "fall"):
                v = kinds.get(kind, {}).get(edge, {}).get("value_ps")
                if not isinstance(v, (int, float)) or not math.isfinite(v):
                    raise SignoffError(f"macro characterisation: {x} {kind} {edge} = {v!r}")


def header_text(char: dict) -> list[str]:
    """The Liberty comment: what was run and what the model leaves out."""
    order = char["inputs"]
    ph = char["phases"]
    p = params()
    c = char["constraint_bench"]
    b = spec.load()["bench"]
    sw = spec.load()["swing"]
    vt = "; ".join(f"{v} ({vector_text(v, order)})" for v in char["vectors"])
    unc = char.get("unconstrained_inputs", [])
    paras = [
        f"{char['cell']}, corner {char['corner']} ({char['process']}, {_g(char['vdd'])} V, {_g(char['temp'])} C): "
        "the via-programmed array macro, Liberty view written by omtile.arrays.macro_lib from ngspice runs on "
        "the klayout-pex extraction of the drawn array. Units: time ns, capacitance pF.",
        "EV is the phase input (0: pre-discharge, every output rail falls to 0; 1: evaluation, one rail of each "
        "output pair rises) and the only clock. Arcs: EV rising -> each rail (rising_edge: cell_rise, "
        "rise_transition of the rail rising in evaluation) and EV falling -> each rail (falling_edge: cell_fall, "
        "fall_transition of the same rail in pre-discharge). index_1 is the EV slew (20-80 %), index_2 the load "
        "on each output rail (the other rail carries the same load).",
        f"Each table entry is the largest over the vectors run in which that rail rises: {vt}. Arc bench: from "
        f"the DC operating point in pre-discharge, cycles of evaluation {_g(ph['eval_ns'])} ns then "
        f"pre-discharge {_g(ph['pre_ns'])} ns, the inputs taking the next vector at {_g(p['x_switch'])} of "
        "pre-discharge. In a parity chain every evaluation runs the whole pass-gate chain, so any vector is a "
        "worst case up to which rail of each PLB carries the wave; vectors not run are not covered.",
        f"Setup (setup_rising) and hold (hold_falling) of each input to EV, scalar: rise_constraint for the "
        f"input rising from the all-0 vector, fall_constraint for it falling back, the other inputs at 0; EV "
        f"slew {_g(c['ev_slew_ps'])} ps, input slew {_g(b['input_slew_ps'])} ps, {_g(c['load_ff'])} fF on "
        f"each rail; bisection ({p['bisect_steps']} steps, the passing end written). Setup passes when the "
        f"rail that must rise crosses 50 % no later than {_g(1 + float(p['setup_pushout']))} x its delay with "
        f"the input settled and the other rail stays at or below {sw['low_max']} VDD. Hold is to EV falling "
        f"(an input must stay until evaluation ends): from the evaluated state, up to EV's falling 50 % "
        f"crossing the high rail stays at or above {sw['high_min']} VDD and the low rail at or below "
        f"{sw['low_max']} VDD; a negative hold lets the input change that long before EV falls.",
        ("Inputs without setup and hold (not characterised): " + ", ".join(unc) + "."
         if unc else "Setup and hold were run on every input."),
        "Pin capacitance: the charge of the pin's source on a 0 -> VDD ramp over VDD, outputs unloaded: each "
        "input in pre-discharge (EV = 0), EV with every input at 1.",
        "Left out of this model: the data inputs have no arc to the outputs (a change in evaluation is "
        "forbidden by the hold, not timed); no data-dependent delay beyond the largest over the vectors run; "
        "constraints at one slew, one load and one vector pair per edge; the output transitions are those of "
        "an RC ladder of pass gates (about 1 ns and more), beyond the cells' max_transition; no internal "
        "power, leakage, noise or crosstalk; nominal BEOL extraction.",
    ]
    L = ["/*"]
    for para in paras:
        L += ["   " + ln for ln in textwrap.wrap(para.replace("*/", "* /"), 94)]
    L[-1] += " */"
    return L


def liberty_text(char: dict) -> str:
    from ..signoff.views import library_head
    _validate(char)
    s = spec.load()
    n, m = len(char["slews_ps"]), len(char["loads_ff"])
    tpl = TEMPLATE.format(n=n, m=m)
    idx1 = ", ".join(_g(v * 1e-3) for v in char["slews_ps"])
    idx2 = ", ".join(_g(v * 1e-3) for v in char["loads_ff"])
    max_tr = float(s["limits"]["max_transition_ps"]) * 1e-3
    L = header_text(char)
    L += library_head(library_name(char), char)
    L += [f"  lu_table_template ({tpl}) {{", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }"]
    L.append(f"  cell ({char['cell']}) {{")
    L.append(f"    area : {_g(char['area_um2'])};")
    L += ["    pin (EV) {", "      direction : input;", "      clock : true;",
          f"      capacitance : {_g(char['pin_cap_ff']['EV'] * 1e-3)};",
          f"      max_transition : {_g(char['slews_ps'][-1] * 1e-3)};", "    }"]
    for x in char["inputs"]:
        L += [f"    pin ({x}) {{", "      direction : input;",
              f"      capacitance : {_g(char['pin_cap_ff'][x] * 1e-3)};", f"      max_transition : {_g(max_tr)};"]
        for kind in ("setup_rising", "hold_falling"):
            k = char["constraints"].get(x, {}).get(kind)
            if not k:
                continue
            L += ["      timing () {", '        related_pin : "EV";', f"        timing_type : {kind};"]
            for edge in ("rise", "fall"):
                L += [f"        {edge}_constraint (scalar) {{", f'          values ("{_g(k[edge]["value_ps"] * 1e-3)}");',
                      "        }"]
            L.append("      }")
        L.append("    }")
    for a in char["arcs"]:
        L += [f"    pin ({a['pin']}) {{", "      direction : output;",
              f"      max_capacitance : {_g(char['loads_ff'][-1] * 1e-3)};"]
        for ttype, keys in (("rising_edge", ("cell_rise", "rise_transition")),
                            ("falling_edge", ("cell_fall", "fall_transition"))):
            L += ["      timing () {", '        related_pin : "EV";', f"        timing_type : {ttype};"]
            for key in keys:
                vv = "; ".join(" ".join(str(v) for v in row) for row in a[key + "_vector"])
                L.append(f"        /* {key}: the vector of each entry, rows by index_1: {vv} */")
                L += [f"        {key} ({tpl}) {{", "          values ( \\"]
                rows = ['"' + ", ".join(_g(v * 1e-3) for v in r) + '"' for r in a[key]]
                for i, r in enumerate(rows):
                    L.append(f"            {r}{', ' if i < len(rows) - 1 else ' '}\\")
                L += ["          );", "        }"]
            L.append("      }")
        L.append("    }")
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


def write_liberty(char: dict, out_dir: Path) -> Path:
    out = Path(out_dir) / lib_filename(char)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(liberty_text(char))
    return out


def read_back(path: Path, char: dict) -> list[str]:
    """The written file read with the Liberty reader (signoff.views.parse_liberty): every table
    and constraint equal to the characterisation (to the written 6 digits); problems."""
    from ..signoff.views import ViewError, parse_liberty
    try:
        lib = parse_liberty(path, [char["cell"]])
    except ViewError as ex:
        raise SignoffError(str(ex)) from None
    cell = next(g for g in lib["groups"] if g["type"] == "cell")
    pins = {g["args"][0]: g for g in cell["groups"] if g["type"] == "pin"}
    problems = []
    want = ["EV"] + list(char["inputs"]) + list(char["rails"])
    if sorted(pins) != sorted(want):
        problems.append(f"{path.name}: pins {sorted(pins)}, expected {sorted(want)}")
        return problems

    def close(a, b):
        return abs(a - b) <= 1e-5 * max(abs(a), abs(b), 1e-9)

    for x in ["EV"] + list(char["inputs"]):
        c = pins[x]["attrs"].get("capacitance")
        if not isinstance(c, float) or not close(c * 1e3, char["pin_cap_ff"][x]):
            problems.append(f"{path.name}: pin {x} capacitance reads {c}, written {char['pin_cap_ff'][x] * 1e-3}")
    for x, kinds in char["constraints"].items():
        for kind, edges in kinds.items():
            ts = [t for t in pins[x]["groups"] if t["type"] == "timing" and t["attrs"].get("timing_type") == kind
                  and t["attrs"].get("related_pin") == "EV"]
            if len(ts) != 1:
                problems.append(f"{path.name}: pin {x} has {len(ts)} {kind} groups related to EV")
                continue
            for edge in ("rise", "fall"):
                g = [t for t in ts[0]["groups"] if t["type"] == f"{edge}_constraint"]
                v = edges[edge]["value_ps"]
                if len(g) != 1 or not close(g[0]["values"][0][0] * 1e3, v):
                    problems.append(f"{path.name}: pin {x} {kind} {edge}_constraint does not read {v * 1e-3}")
    for a in char["arcs"]:
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            got = arc_table(lib, char["cell"], a["pin"], key)
            for i, row in enumerate(a[key]):
                for j, v in enumerate(row):
                    if not close(got["values"][i][j] * 1e3, v):
                        problems.append(f"{path.name}: EV->{a['pin']} {key}[{i}][{j}] reads "
                                        f"{got['values'][i][j]}, written {v * 1e-3}")
    return problems


def arc_table(lib: dict, cell: str, rail: str, key: str) -> dict:
    """The table `key` (cell_rise, rise_transition, cell_fall, fall_transition) of the arc EV ->
    rail in a tree of parse_liberty: {"index_1", "index_2", "values", "timing_type"} (Liberty
    units). Exactly one such table must be there."""
    cells = [g for g in lib["groups"] if g["type"] == "cell" and g["args"] == [cell]]
    if len(cells) != 1:
        raise SignoffError(f"Liberty: cell {cell} found {len(cells)} times")
    pins = [g for g in cells[0]["groups"] if g["type"] == "pin" and g["args"] == [rail]]
    if len(pins) != 1:
        raise SignoffError(f"Liberty: pin {rail} of {cell} found {len(pins)} times")
    hits = []
    for t in pins[0]["groups"]:
        if t["type"] != "timing" or t["attrs"].get("related_pin") != "EV":
            continue
        for tab in t["groups"]:
            if tab["type"] == key:
                hits.append({"index_1": tab["index_1"], "index_2": tab["index_2"], "values": tab["values"],
                             "timing_type": t["attrs"].get("timing_type")})
    if len(hits) != 1:
        raise SignoffError(f"Liberty: arc EV->{rail} {key} found {len(hits)} times")
    return hits[0]


# ------------------------------------------------------------------------------------------
# the separate bench: EV rising -> one rail at one table point, rebuilt from a waveform dump


def resim_bench(netlist: Path, top: str, cname: str, ports: dict, inputs: list[str], outputs: list[str],
                rail: str, vector: int, slew_ps: float, load_ff: float, ph: dict, run_dir: Path) -> dict:
    """Its own deck: the array from the DC operating point in pre-discharge with `vector` on its
    inputs, EV rising once at slew_ps, load_ff on every rail, ngspice's maximum step bench
    step_ps; v(EV) and v(rail) dumped (wrdata) and their crossings computed here."""
    from ..signoff import xcheck
    b = spec.load()["bench"]
    corner = spec.corners()[cname]
    vdd = corner["vdd"]
    n = len(inputs)
    t_ev = float(params()["start_ps"]) * 1e-12
    ramp = sim.ramp_s(slew_ps)
    stop = t_ev + ph["eval_ns"] * 1e-9
    deck = sim.header(corner, [Path(netlist)], f"macro resim {top} {cname} EV -> {rail} vector {vector}")
    deck += [f"Vsup sup 0 {vdd}", f"Vev evn 0 PWL(0 0 {t_ev:.6e} 0 {t_ev + ramp:.6e} {vdd})"]
    node = {}
    for i, x in enumerate(inputs):
        node[x] = f"in{i}"
        deck.append(f"Vin{i} in{i} 0 {vdd * ((vector >> (n - 1 - i)) & 1)}")
    rs = []
    for o in outputs:
        rs += [o, o + "_bar"]
    deck.append(array_sim.instance_line(Path(netlist), top, ports,
                                        {"phase": "evn", "inputs": {x: node[x] for x in ports["inputs"]}, "outputs": {o: f"out{k}" for k, o in enumerate(rs)},
                                         "vdd": "sup", "vss": "0"}))
    deck += [f"Cload{k} out{k} 0 {load_ff}f" for k in range(len(rs))]
    r_node = f"out{rs.index(rail)}"
    cols = xcheck._dump_run(deck, Path(run_dir), "resim", ["v(evn)", f"v({r_node})"], b["step_ps"], stop)
    t = cols["time"]
    what = f"resim {cname} EV -> {rail}"
    lo, hi, th = b["slew_lo"] * vdd, b["slew_hi"] * vdd, b["delay_th"] * vdd
    t_in = xcheck.first_crossing(t, cols["v(evn)"], th, True, 0.0, stop, what + " EV")
    v = cols[f"v({r_node})"]
    t50 = xcheck.first_crossing(t, v, th, True, t_in, stop, what)
    t20 = xcheck.first_crossing(t, v, lo, True, t_ev, stop, what)
    t80 = xcheck.first_crossing(t, v, hi, True, t20, stop, what)
    return {"corner": cname, "rail": rail, "vector": vector, "slew_ps": slew_ps, "load_ff": load_ff,
            "cell_rise": round((t50 - t_in) * 1e12, 4), "rise_transition": round((t80 - t20) * 1e12, 4),
            "samples": len(t)}


def resim_compare(lib_path: Path, cell: str, bench: dict) -> dict:
    """The bench's cell_rise and rise_transition against the written .lib's EV -> rail entry at
    the bench's point (interpolated in the file's table: the point is a table point), each
    within limits resim_rel x |lib| or resim_abs_ps. The arc is named on a miss."""
    from ..signoff.views import ViewError, parse_liberty
    from ..signoff.xcheck import within
    lim = spec.limits()
    rel, abs_ps = float(lim["resim_rel"]), float(lim["resim_abs_ps"])
    try:
        lib = parse_liberty(Path(lib_path), [cell])
    except ViewError as ex:
        raise SignoffError(str(ex)) from None
    rows, problems = {}, []
    for key in ("cell_rise", "rise_transition"):
        t = arc_table(lib, cell, bench["rail"], key)
        lib_ps = sim.interp2([x * 1e3 for x in t["index_1"]], [x * 1e3 for x in t["index_2"]],
                             [[v * 1e3 for v in r] for r in t["values"]], bench["slew_ps"], bench["load_ff"])
        s = bench[key]
        ok = within(s, lib_ps, rel, abs_ps)
        lim_ps = max(rel * abs(lib_ps), abs_ps)
        rows[key] = {"sim_ps": round(s, 4), "lib_ps": round(lib_ps, 4), "diff_ps": round(s - lib_ps, 4),
                     "limit_ps": round(lim_ps, 4), "ok": ok}
        if not ok:
            problems.append(f"{Path(lib_path).name}: arc EV -> {bench['rail']} ({t['timing_type']}) {key} at EV "
                            f"slew {bench['slew_ps']:g} ps, load {bench['load_ff']:g} fF: the .lib gives "
                            f"{lib_ps:.2f} ps, the separate bench {s:.2f} ps (|diff| {abs(s - lib_ps):.2f} > "
                            f"{lim_ps:.2f} ps)")
    return {"arc": f"EV -> {bench['rail']}", "rows": rows, "problems": problems,
            "verdict": "fail" if problems else "pass"}


def resim_point(char: dict) -> tuple[str, int, float, float]:
    """(rail, vector, slew, load) of the resim: the first output's true rail at resim_point,
    the vector the table names there."""
    si, li = (int(x) for x in params()["resim_point"])
    rail = char["rails"][0]
    a = next(a for a in char["arcs"] if a["pin"] == rail)
    return rail, int(a["cell_rise_vector"][si][li]), float(char["slews_ps"][si]), float(char["loads_ff"][li])


# ------------------------------------------------------------------------------------------
# OpenSTA


def sta_verilog(char: dict, top: str) -> str:
    ports = ["EV"] + list(char["inputs"]) + list(char["rails"])
    L = [f"// {char['cell']} in a one-instance top (omtile.arrays.macro_lib)", f"module {top} ({', '.join(ports)});"]
    L += [f"  input {p};" for p in ["EV"] + list(char["inputs"])]
    L += [f"  output {p};" for p in char["rails"]]
    L += [f"  {char['cell']} u1 ({', '.join(f'.{p}({p})' for p in ports)});", "endmodule", ""]
    return "\n".join(L)


def sta_script(lib: Path, verilog: Path, top: str, char: dict) -> str:
    p = params()
    ph = char["phases"]
    period = ph["pre_ns"] + ph["eval_ns"]
    ins = " ".join(char["inputs"])
    outs = " ".join(char["rails"])
    L = [f"read_liberty {{{Path(lib).resolve()}}}", f"read_verilog {{{Path(verilog).resolve()}}}",
         f"link_design {top}",
         f"create_clock -name EV -period {_g(period)} -waveform {{0 {_g(ph['eval_ns'])}}} [get_ports EV]",
         f"set_input_delay -clock EV -clock_fall {_g(float(p['x_switch']) * ph['pre_ns'])} [get_ports {{{ins}}}]",
         f"set_output_delay -clock EV 0 [get_ports {{{outs}}}]",
         f"set_load {_g(float(p['sta_load_ff']) * 1e-3)} [get_ports {{{outs}}}]"]
    for x in char["inputs"]:
        for kind, pd in (("setup", "max"), ("hold", "min")):
            L.append(f'puts "{STA_MARK} {kind} {x}"')
            L.append(f"report_checks -path_delay {pd} -to [get_pins u1/{x}] -digits 4")
    for r in char["rails"]:
        for edge in ("rise", "fall"):
            L.append(f'puts "{STA_MARK} arc {r} {edge}"')
            L.append(f"report_checks -path_delay max -{edge}_to [get_ports {r}] -digits 4")
    L.append(f'puts "{STA_MARK} end"')
    return "\n".join(L) + "\n"


def sta_judge(code: int, text: str, char: dict, what: str) -> dict:
    """Problems of one OpenSTA log: a warning or error line, a non-zero exit, no end marker, a
    setup/hold section without its library check on the input, an arc section without a path
    from EV to the rail; the slacks found."""
    from ..signoff.sta import _ALARM
    problems = []
    out, _, err = text.partition("\n--- stderr ---\n")
    for ln in out.splitlines() + err.splitlines():
        if _ALARM.search(ln):
            problems.append(f"{what}: OpenSTA: {ln.strip()}")
    if code != 0:
        problems.append(f"{what}: OpenSTA exit code {code}")
    sec: dict[tuple, list[str]] = {}
    cur = None
    for ln in out.splitlines():
        s = ln.strip()
        if s.startswith(STA_MARK + " "):
            t = s.split()
            cur = tuple(t[1:])
            sec[cur] = []
        elif cur is not None:
            sec[cur].append(s)
    if ("end",) not in sec:
        problems.append(f"{what}: OpenSTA did not reach the end of its script")
    slacks = {}
    slack_re = re.compile(r"^(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)")

    def slack(body):
        for s in body:
            m = slack_re.match(s)
            if m:
                return float(m.group(1)), m.group(2)
        return None

    for x in char["inputs"]:
        for kind in ("setup", "hold"):
            body = sec.get((kind, x))
            if body is None:
                problems.append(f"{what}: no {kind} report for input {x}")
                continue
            lib_line = f"library {kind} time"
            end = any(re.match(rf"^Endpoint:\s+u1\b", s) for s in body)
            if not (end and any(lib_line in s for s in body) and slack(body)):
                problems.append(f"{what}: the {kind} report of input {x} holds no '{lib_line}' check on u1: "
                                f"{[s for s in body if s][:3]}")
                continue
            slacks[f"{kind} {x}"] = slack(body)
    for r in char["rails"]:
        for edge in ("rise", "fall"):
            body = sec.get(("arc", r, edge))
            if body is None:
                problems.append(f"{what}: no report for EV -> {r} ({edge})")
                continue
            start = any(re.match(r"^Startpoint:\s+u1\b", s) for s in body)
            endp = any(re.match(rf"^Endpoint:\s+{re.escape(r)}\s+\(output port", s) for s in body)
            via = any(re.search(rf"u1/{re.escape(r)}\b", s) for s in body)
            if not (start and endp and via and slack(body)):
                problems.append(f"{what}: no path EV -> u1/{r} -> {r} ({edge}) in the report: "
                                f"{[s for s in body if s][:3]}")
                continue
            slacks[f"EV -> {r} {edge}"] = slack(body)
    return {"problems": problems, "slacks": {k: {"slack_ns": v[0], "status": v[1]} for k, v in slacks.items()}}


def sta_check(lib: Path, char: dict, run_dir: Path) -> dict:
    from ..signoff.sta import run_sta
    lib = Path(lib)
    if not lib.is_file():
        return {"file": str(lib), "verdict": "fail", "problems": [f"Liberty missing: {lib}"]}
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = f"{char['cell']}_sta_top"
    v = run_dir / f"{lib.stem}_top.v"
    v.write_text(sta_verilog(char, top))
    code, text = run_sta(sta_script(lib, v, top, char), run_dir, lib.stem)
    j = sta_judge(code, text, char, lib.name)
    return {"file": str(lib), "verdict": "fail" if j["problems"] else "pass", **j}


# ------------------------------------------------------------------------------------------
# the step


def run(netlist: Path, top: str, h: dict, funcs, ports: dict, layout: dict, work: Path,
        ph: dict | None = None, corners: list[str] | None = None, inputs: list[str] | None = None) -> dict:
    """Characterise, write one .lib per corner into work/, read each back, re-simulate the
    resim arc with the separate bench, run OpenSTA. Raises SignoffError when it cannot run;
    returns the result with its verdict and problems."""
    t0 = time.monotonic()
    work = Path(work).resolve()
    try:
        area = float(layout["width_um"]) * float(layout["height_um"])
    except (KeyError, TypeError, ValueError):
        raise SignoffError(f"layout result without width_um / height_um: {layout!r}") from None
    chars = characterise(Path(netlist), top, h, funcs, ports, area, work / "bench", corners, ph, inputs)
    t_char = round(time.monotonic() - t0, 1)
    res = {"cell": top, "netlist": str(netlist), "corners": {}, "problems": [], "seconds_characterise": t_char}
    jobs = []
    for c, ch in chars.items():
        lib = write_liberty(ch, work)
        (work / f"{lib.stem}.json").write_text(json.dumps(ch, indent=1, sort_keys=True) + "\n")
        rail, vec, slew, load = resim_point(ch)
        jobs.append((c, ch, lib, rail, vec, slew, load))

    def one(j):
        c, ch, lib, rail, vec, slew, load = j
        b = resim_bench(Path(netlist), top, c, ports, list(h["inputs"]), list(h["outputs"]), rail, vec, slew, load,
                        ch["phases"], work / "resim" / c)
        return b

    benches = run_pool(jobs, one, int(params()["jobs"]))
    for (c, ch, lib, *_), b in zip(jobs, benches):
        rb = read_back(lib, ch)
        rs = resim_compare(lib, top, b)
        rs["bench"] = b
        st = sta_check(lib, ch, work / "sta")
        probs = [f"{c}: {q}" for q in ch["problems"]] + rb + rs["problems"] + st["problems"]
        res["corners"][c] = {"liberty": str(lib), "read_back": rb, "resim": rs, "sta": st,
                             "swing_problems": ch["problems"],
                             "setup_hold_ps": {x: {k: {e: ch["constraints"][x][k][e]["value_ps"] for e in ("rise", "fall")}
                                                   for k in ch["constraints"][x]} for x in ch["constraints"]},
                             "pin_cap_ff": ch["pin_cap_ff"], "vectors": ch["vectors"],
                             "other_rail_max_vdd": {k: round(v / ch["vdd"], 4) for k, v in ch["other_rail_max_v"].items()},
                             "unconstrained_inputs": ch["unconstrained_inputs"]}
        res["problems"] += probs
    res["verdict"] = "fail" if res["problems"] else "pass"
    res["seconds"] = round(time.monotonic() - t0, 1)
    (work / f"{top}_liberty.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res
