"""Independent benches that rebuild the Liberty entries and reported figures another way.

The characterisation (omtile.signoff.sim) measures with ngspice .meas lines in decks that hold
one cell instance per table point. The benches here write their own decks, each with ONE
instance of the cell and its own sources, dump the waveforms with ngspice `wrdata` and compute
every figure in Python from the dump:

* waveform_bench: the stimulus of a data arc (its pin rises then falls, the other inputs held):
  for every output that switches, the sense seen in the dump, 50 % delays, 20-80 % output
  transitions (linear interpolation between samples), and the energy delivered over each half
  cycle by the sources the cell kind's convention counts (every source of a pass cell, the
  supply of a restoring cell; trapezoid integration of the sum of -v*i), less the load's share
  as the characterisation books it (0.5*C_load*VDD^2 per switching output, or C_load*VDD^2 per
  rising output);
* select_bench: the select rails switch from the first evaluation code to the second and back
  (the same ramp on each), the data held in one of the states of the select arcs; for each
  (select pin, output) the sense seen in the dump, delays from that pin's own 50 % crossing,
  transitions, and the half-cycle energies;
* pin_cap_bench: the charge a pin's source delivers on a 0->VDD ramp, over VDD, by the
  Liberty's convention (the cell's pin_cap_hold: for the PLB, data pins with their own path
  ON, both outputs unloaded; a select pin with the other select held at VDD); path="off" gives
  the earlier convention for a data pin (the other evaluation code), for a test;
* leakage_bench: the time-averaged static power of all sources over the states of the cell
  kind's convention (a pass cell: the evaluation states of its protocol, each evaluation code
  with every data value; a restoring cell: every combination of input levels), then the mean.

What the benches drive comes from the cell's spec table (plan): its inputs, outputs and
supplies, its kind, the held levels of its data arcs (several per pin: one stimulus may end on
two outputs, and one pin may have arcs at other held levels), the states of its select arcs, its
two evaluation codes, its pin_cap_hold and its protocol (eval_codes, pairs). Each level is
checked against the table's Liberty functions, evaluated with liberty-parser's boolean reader,
before any bench runs: a data arc's held levels must make its output depend on its pin with the
arc's sense, each select state must make every output switch between the two codes, and an
input's pin_cap_hold must make an output depend on it;
a select arc's when is evaluated the same way to pick its bench. The figures are then
measured from the dumps, not taken from the table (every arc's sense is read from the
waveform). Only sim's deck plumbing (prepare_dir, ngspice, header, instance, subckt_ports,
pwl, ramp_s, interp2) and the swing summary (swing_rebuild) are shared; the energy and leakage
rules of the kind are read from the spec and applied here on their own.

resim re-simulates the arc named in the cell table's resim at the point of spec bench.resim and
compares both delays with the Liberty data interpolated at that point (within limits.resim_rel or limits.resim_abs_ps).
crosscheck compares, at one table point (slew index 1, load index 1) of every arc (data and
select), each entry type, every arc's timing_sense, and every pin capacitance and the
leakage, with the independent value within limits.crosscheck_rel.
limits_check reads the Liberty and rebuilds max_transition (the spec's limit, not past the last
slew index) and max_capacitance (benches at the first slew index and that load: the worst
output transition meets max_transition) within limits.crosscheck_rel.
antenna_check compares the LEF's ANTENNAGATEAREA / ANTENNADIFFAREA with the devices the kit's
LVS deck extracted (.lvsdb) within limits.antenna_rel.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import copy
import functools
import json
import os
import math
import sys
import time
from pathlib import Path

from .. import runinfo, spec
from . import sim
from .kit import SignoffError

ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
           "rise_energy_fj", "fall_energy_fj")
GRID_POINT = tuple(spec.load()["signoff"]["crosscheck_point"])  # (slew index, load index)
WRDATA = "wave.txt"


# ---------------------------------------------------------------------------------------------
# pure helpers


def within(sim_v: float, lib_v: float, rel: float, abs_ps: float) -> bool:
    """|sim - lib| <= max(rel * |lib|, abs_ps): the resim acceptance test."""
    return abs(sim_v - lib_v) <= max(rel * abs(lib_v), abs_ps)


def rel_diff(value: float, ref: float) -> float:
    """|value - ref| / |ref|; a zero reference gives inf unless the value is zero too."""
    if ref == 0:
        return 0.0 if value == 0 else math.inf
    return abs(value - ref) / abs(ref)


def read_wrdata(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The header must be `time` followed by exactly `names` (case-insensitive); every row must
    hold that many finite numbers; time must increase strictly. Anything else raises."""
    if not path.exists():
        raise SignoffError(f"wrdata file missing: {path}")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise SignoffError(f"wrdata file empty: {path}")
    head = lines[0].split()
    want = ["time"] + list(names)
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise SignoffError(f"wrdata header {head} is not {want} in {path}")
    ncol = len(want)
    cols: list[list[float]] = [[] for _ in range(ncol)]
    for no, ln in enumerate(lines[1:], start=2):
        toks = ln.split()
        if len(toks) != ncol:
            raise SignoffError(f"{path}:{no}: {len(toks)} columns, expected {ncol}")
        for c, tok in enumerate(toks):
            try:
                x = float(tok)
            except ValueError:
                raise SignoffError(f"{path}:{no}: column {c + 1} is not a number: {tok!r}") from None
            if not math.isfinite(x):
                raise SignoffError(f"{path}:{no}: column {c + 1} is not finite: {tok!r}")
            cols[c].append(x)
        if len(cols[0]) > 1 and not cols[0][-1] > cols[0][-2]:
            raise SignoffError(f"{path}:{no}: time does not increase ({cols[0][-2]} then {cols[0][-1]})")
    if len(cols[0]) < 2:
        raise SignoffError(f"wrdata file {path} holds fewer than two rows")
    return {n: col for n, col in zip(want, cols)}


def crossings(t: list[float], v: list[float], th: float, rising: bool,
              t0: float = -math.inf, t1: float = math.inf) -> list[float]:
    """Times in [t0, t1] at which v crosses th in the given sense (linear interpolation)."""
    out = []
    for k in range(len(t) - 1):
        a, b = v[k], v[k + 1]
        hit = (a < th <= b) if rising else (a > th >= b)
        if hit:
            tc = t[k] + (th - a) * (t[k + 1] - t[k]) / (b - a)
            if t0 <= tc <= t1:
                out.append(tc)
    return out


def first_crossing(t, v, th, rising, t0, t1, what: str) -> float:
    c = crossings(t, v, th, rising, t0, t1)
    if not c:
        raise SignoffError(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                           f"{th:.4g} V between {t0:.4g} s and {t1:.4g} s")
    return c[0]


def _at(t: list[float], y: list[float], x: float) -> float:
    """y linearly interpolated at x (x inside the sampled range)."""
    if not t[0] <= x <= t[-1]:
        raise SignoffError(f"time {x} outside the dump [{t[0]}, {t[-1]}]")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def integrate(t: list[float], y: list[float], a: float, b: float) -> float:
    """Trapezoid integral of y over [a, b], with y interpolated at the ends."""
    if not a < b:
        raise SignoffError(f"empty integration window [{a}, {b}]")
    pts = [(a, _at(t, y, a))] + [(tk, yk) for tk, yk in zip(t, y) if a < tk < b] + [(b, _at(t, y, b))]
    return sum(0.5 * (y0 + y1) * (t1 - t0) for (t0, y0), (t1, y1) in zip(pts, pts[1:]))


def source_power(cols: dict[str, list[float]], sources: list[tuple[str, str]]) -> list[float]:
    """Sum over (voltage column, current column) of -v*i at each sample (W delivered)."""
    n = len(cols["time"])
    return [-sum(cols[v][k] * cols[i][k] for v, i in sources) for k in range(n)]


# ---------------------------------------------------------------------------------------------
# what the benches drive: from the cell's table, checked against its functions


def _table(cell: str, cell_table: dict | None) -> dict:
    return cell_table if cell_table is not None else spec.cell(cell)


def plan(ct: dict) -> dict:
    """The bench plan of a cell table (see _plan), computed once per distinct table and spec
    [characterisation] (the conventions of its kind): every bench job asks for it, and each
    computation parses the table's functions."""
    key = {"table": ct, "characterisation": spec.load().get("characterisation")}
    return copy.deepcopy(_plan_of(json.dumps(key, sort_keys=True)))


@functools.lru_cache(maxsize=None)
def _plan_of(key: str) -> dict:
    return _plan(json.loads(key)["table"])


def _plan(ct: dict) -> dict:
    """What the benches of one cell drive, from its spec table ct (spec.cell(name)):

    inputs, outputs  the table's ports by direction; supplies: its (power, ground) ports;
    kind, energy_sources, load_energy
                     the cell's kind and the energy rules of its conventions
                     ([characterisation.<kind>]: every source or the supplies only; the load's
                     share 0.5*C*VDD^2 per switching output or C*VDD^2 per rising output);
    data_arcs        each arc without a partner, in the table's order: {pin, out, when, sense,
                     levels (every input; the pin itself ramps), stim (its stimulus)}; a pin may
                     have several (two outputs on one edge, or other held levels);
    stimuli          the distinct (pin, levels) of the data arcs: {pin, levels, name, arcs (their
                     indices)}; the waveform bench drives one: its pin rises then falls, the other
                     inputs held; name is the pin, or the pin and its held levels when the pin has
                     several stimuli;
    data_pins        the pins of the data arcs;
    selects, codes   the inputs that the two evaluation codes (eval_codes) set to different
                     levels, and the two codes: the select bench goes from the first to the
                     second and back (only for a table with select arcs, those with a partner);
    states           the held levels (every input but the selects) of the select arcs, distinct,
                     in the table's order;
    pin_cap          {pin: levels of every input} of pin_cap_hold (the pin itself ramps);
    cap_off          {data pin: levels} with the other evaluation code (the path off);
    eval_states      the protocol's evaluation steps (logic.vectors_all): each evaluation code
                     with every data value (a dual-rail pair complementary);
    leak_states      the states the leakage is averaged over, by the kind's leakage_states rule:
                     the evaluation states, or every combination of input levels.

    Every level is checked against the table's `functions` (liberty-parser's boolean reader):
    a data arc's output depends on its pin at the held levels with the arc's sense (positive:
    it follows the pin; negative: it follows the pin's complement), each output switches
    between the two codes in each select state, an input's pin_cap_hold makes an output depend
    on it. A table the benches cannot drive raises SignoffError."""
    import itertools
    from .logic import LogicError, vectors_all
    name = ct.get("name")
    ins, outs = spec.inputs(ct), spec.outputs(ct)
    arcs = sim.spec_arcs(ct)
    funcs = ct.get("functions") or {}
    if sorted(funcs) != sorted(outs):
        raise SignoffError(f"cell {name}: functions for {sorted(funcs)}, the outputs are {outs}")
    try:
        kind = spec.kind(ct)
        conv = spec.conventions(ct)
        supplies = spec.power_ground(ct)
    except KeyError as e:
        raise SignoffError(str(e.args[0])) from None
    if conv["energy_sources"] not in ("all", "supplies"):
        raise SignoffError(f"[characterisation.{kind}] energy_sources = {conv['energy_sources']!r}")
    if conv["load_energy"] not in ("half_per_switching_output", "full_per_rising_output"):
        raise SignoffError(f"[characterisation.{kind}] load_energy = {conv['load_energy']!r}")
    if conv["leakage_states"] not in ("evaluation", "all"):
        raise SignoffError(f"[characterisation.{kind}] leakage_states = {conv['leakage_states']!r}")

    def full(hold: dict) -> dict:
        lv = {q: 0 for q in ins}
        lv.update(hold)
        return lv

    def f(out: str, lv: dict) -> bool:
        return when_true(funcs[out], lv)

    def depends(pin: str, out: str, lv: dict) -> bool:
        return f(out, {**lv, pin: 1}) != f(out, {**lv, pin: 0})

    data_arcs: list[dict] = []
    stimuli: list[dict] = []
    for a in arcs:
        if "partner" in a:
            continue
        pin, out = a["related"], a["out"]
        lv = full(a["hold"])
        lv[pin] = 0
        if not depends(pin, out, lv):
            raise SignoffError(f"cell {name}: data arc {pin} -> {out}: at {a['hold']} the table's "
                               f"function of {out} does not follow {pin}")
        sense = "positive_unate" if f(out, {**lv, pin: 1}) else "negative_unate"
        if a["sense"] != sense:
            raise SignoffError(f"cell {name}: data arc {pin} -> {out} is {a['sense']}, but at {a['hold']} "
                               f"the table's function of {out} is {sense} in {pin}")
        k = next((n for n, st in enumerate(stimuli) if st["pin"] == pin and st["levels"] == lv), None)
        if k is None:
            k = len(stimuli)
            stimuli.append({"pin": pin, "levels": lv, "arcs": []})
        stimuli[k]["arcs"].append(len(data_arcs))
        data_arcs.append({"pin": pin, "out": out, "when": a["when"], "sense": a["sense"], "levels": lv,
                          "stim": k})
    for st in stimuli:
        several = sum(1 for x in stimuli if x["pin"] == st["pin"]) > 1
        st["name"] = st["pin"] + ("_" + "".join(f"{q}{v}" for q, v in st["levels"].items() if q != st["pin"])
                                  if several else "")
    data_pins = list(dict.fromkeys(a["pin"] for a in data_arcs))
    codes = [dict(c) for c in ct.get("eval_codes", [])]
    sel_arcs = [a for a in arcs if "partner" in a]
    selects: list[str] = []
    states: list[dict] = []
    if sel_arcs:
        if len(codes) != 2 or sorted(codes[0]) != sorted(codes[1]):
            raise SignoffError(f"cell {name}: the select bench needs two evaluation codes over the "
                               f"same inputs, the table has {codes}")
        c0, c1 = codes
        selects = [q for q in ins if q in c0 and c0[q] != c1[q]]
        for a in sel_arcs:
            if not {a["related"], a["partner"]} <= set(selects):
                raise SignoffError(f"cell {name}: select arc {a['related']}/{a['partner']} -> {a['out']}: "
                                   f"not the inputs the evaluation codes switch ({selects})")
            lv = full(a["hold"])
            st = {q: lv[q] for q in ins if q not in selects}
            if st not in states:
                states.append(st)
        for st in states:
            for o in outs:
                if f(o, {**st, **{q: c0[q] for q in selects}}) == f(o, {**st, **{q: c1[q] for q in selects}}):
                    raise SignoffError(f"cell {name}: select state {st}: by the table's function {o} does "
                                       f"not switch between the codes {c0} and {c1}")
    hold = ct.get("pin_cap_hold") or {}
    missing = [q for q in ins if q not in hold]
    if missing:
        raise SignoffError(f"cell {name}: no pin_cap_hold for inputs {missing}")
    pin_cap = {q: full(hold[q]) for q in ins}
    cap_off = {}
    for q in ins:
        if q in selects:
            continue
        on = pin_cap[q]
        if not any(depends(q, o, on) for o in outs):
            raise SignoffError(f"cell {name}: pin_cap_hold of {q} ({hold[q]}) opens no path from it by "
                               "the table's functions")
        if q not in data_pins:
            continue
        now = [c for c in codes if all(on[k] == v for k, v in c.items())]
        other = [c for c in codes if c not in now]
        if now and other:
            cap_off[q] = {**on, **other[0]}
    try:
        ev = vectors_all(ct, predischarge_first=False)
    except (LogicError, KeyError) as e:
        raise SignoffError(f"cell {name}: no evaluation states from its protocol: {e}") from None
    eval_states = [{q: st[q] for q in ins} for st in ev]
    if conv["leakage_states"] == "all":
        leak_states = [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]
    else:
        leak_states = eval_states
    return {"cell": name, "inputs": ins, "outputs": outs, "supplies": list(supplies), "kind": kind,
            "energy_sources": conv["energy_sources"], "load_energy": conv["load_energy"],
            "data_arcs": data_arcs, "stimuli": stimuli, "data_pins": data_pins, "selects": selects,
            "codes": codes[:2] if sel_arcs else codes, "states": states, "pin_cap": pin_cap,
            "cap_off": cap_off, "eval_states": eval_states, "leak_states": leak_states}


def load_share_fj(pl: dict, load_ff: float, vdd: float, rises: bool) -> float:
    """The load's share of one switching output in a half cycle (fJ), by the plan's load_energy
    rule: 0.5*C*VDD^2 whichever way it switches, or C*VDD^2 when it rises and 0 when it falls."""
    e = load_ff * vdd * vdd          # fF * V^2 = fJ
    if pl["load_energy"] == "half_per_switching_output":
        return 0.5 * e
    return e if rises else 0.0


def energy_pairs(pl: dict, pairs: list) -> list:
    """The (v, i) source pairs whose energy the plan's energy_sources rule counts: every source
    of the instance, or its two supply sources (the first two pairs of _sources_block)."""
    return list(pairs) if pl["energy_sources"] == "all" else list(pairs[:2])


# ---------------------------------------------------------------------------------------------
# decks


def _bench():
    return spec.load()["bench"]


def _times() -> tuple[float, float, float]:
    """(input rise, input fall, stop) in s for the waveform bench, spec bench char_window (the
    characterisation's times); the rise half-cycle window is [rise/2, (rise + fall)/2], the
    fall one [(rise + fall)/2, stop]."""
    ph, w = _bench()["char_phase_ns"] * 1e-9, _bench()["char_window"]
    return w["rise"] * ph, w["fall"] * ph, w["stop"] * ph


def _control(step_ps: float, t_stop: float, vecs: list[str]) -> list[str]:
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {step_ps}p {t_stop:.6e} 0 {step_ps}p",
            f"wrdata {WRDATA} " + " ".join(vecs), ".endc"]


def _dump_run(deck: list[str], run_dir: Path, name: str, vecs: list[str], step_ps: float,
              t_stop: float) -> dict[str, list[float]]:
    """Run a deck that ends in a transient to t_stop, dump vecs with wrdata, read them back."""
    deck = deck + _control(step_ps, t_stop, vecs)
    dump = run_dir / WRDATA
    dump.unlink(missing_ok=True)
    sim.ngspice(deck, run_dir, name)
    cols = read_wrdata(dump, vecs)
    t = cols["time"]
    if t[-1] < t_stop * (1 - 1e-9):
        raise SignoffError(f"{dump}: the dump ends at {t[-1]} s, before {t_stop} s")
    return cols


def _sources_block(levels: dict[str, str], vdd: float, pl: dict, tag: str = "") -> tuple[list[str], dict, list]:
    """Supply and input sources of one instance of the cell of plan pl; (deck lines, port
    connections, [(v, i)]: the power and ground sources first, then the inputs). Output nodes:
    o, ob for the first two outputs, out_<name> beyond."""
    lines = [f"VDD{tag} vdd{tag} 0 {vdd}", f"VSS{tag} vss{tag} 0 0"]
    power, ground = pl["supplies"]
    conn = {power: f"vdd{tag}", ground: f"vss{tag}"}
    for k, o in enumerate(pl["outputs"]):
        conn[o] = (f"o{tag}", f"ob{tag}")[k] if k < 2 else f"out_{o.lower()}{tag}"
    pairs = [(f"v(vdd{tag})", f"i(VDD{tag})"), (f"v(vss{tag})", f"i(VSS{tag})")]
    for p in pl["inputs"]:
        node = f"in_{p.lower()}{tag}"
        conn[p] = node
        lines.append(f"V{p}{tag} {node} 0 {levels[p]}")
        pairs.append((f"v({node})", f"i(V{p}{tag})"))
    return lines, conn, pairs


def _data_arc(arc, pl: dict) -> dict:
    """The plan's data arc that `arc` names: a pin (it must have exactly one data arc, or all its
    data arcs on one stimulus: the first is taken), a (pin, out) pair (exactly one data arc) or a
    (pin, out, when) triple."""
    if isinstance(arc, str):
        arc = (arc,)
    arc = tuple(arc)
    pin = arc[0]
    hits = [a for a in pl["data_arcs"] if a["pin"] == pin]
    if not hits:
        raise SignoffError(f"no data arc from pin {pin!r} of {pl['cell']}; data pins are {sorted(pl['data_pins'])}")
    if len(arc) > 1:
        outs = [a for a in hits if a["out"] == arc[1]]
        if not outs:
            raise SignoffError(f"arc {pin}->{arc[1]}: {pin} drives {sorted({a['out'] for a in hits})} in "
                               f"the data arcs of {pl['cell']}")
        hits = outs
    if len(arc) > 2:
        hits = [a for a in hits if a["when"] == arc[2]]
        if not hits:
            raise SignoffError(f"no data arc {pin}->{arc[1]} when {arc[2]} in {pl['cell']}")
    if len({a["stim"] for a in hits}) != 1 or (len(arc) > 1 and len(hits) != 1):
        raise SignoffError(f"{'->'.join(arc)} names {len(hits)} data arcs of {pl['cell']} "
                           f"({[(a['out'], a['when']) for a in hits]}): name the output and when")
    return hits[0]


def _loads(conn: dict, pl: dict, load_ff: float) -> list[str]:
    return [f"CL_{conn[o]} {conn[o]} 0 {load_ff}f" for o in pl["outputs"]]


def _instance_deck(netlist: Path, cell: str, corner: dict, title: str, levels: dict[str, str],
                   pl: dict, load_ff: float | None) -> tuple[list[str], dict, list]:
    """Header, supplies, input sources at `levels`, one instance of the cell and (unless load_ff
    is None) load_ff on every output: (deck lines, port connections, [(v, i)] of the sources)."""
    deck = sim.header(corner, [netlist], title)
    src, conn, pairs = _sources_block(levels, corner["vdd"], pl)
    deck += src
    deck.append(sim.instance("1", cell, sim.subckt_ports(netlist, cell), conn))
    if load_ff is not None:
        deck += _loads(conn, pl, load_ff)
    return deck, conn, pairs


def waveform_bench(netlist: Path, cell: str, corner_name: str, arc, slew_ps: float,
                   load_ff: float, run_dir: Path, cell_table: dict | None = None) -> dict:
    """One instance; the stimulus of a data arc: its input rises then falls, every other input
    at the arc's held levels (see plan); load_ff on every output. `arc` is a data pin name, a
    (pin, out) pair, a (pin, out, when) triple or a char arc (related pin, output).

    Every output that crosses 50 % once in each half cycle switches (one that never crosses is
    static; anything else raises): for each, the sense seen in the dump (it rises in the half
    where the pin rises: positive_unate), 50 % delays from the pin's crossing in the same half,
    20-80 % transitions (outs). The energy of each half cycle (half_total_fj) from the sources
    the kind's convention counts (energy_pairs). The figures of the named arc's output are
    also given flat (cell_rise ... fall_transition, timing_sense, rise_total_fj: the half
    total of the half in which it rises, rise_energy_fj: that total less the load's share of
    every switching output, over the arcs of the stimulus). Times ps, energies fJ."""
    pl = plan(_table(cell, cell_table))
    da = _data_arc(arc, pl)
    pin, out = da["pin"], da["out"]
    stim = pl["stimuli"][da["stim"]]
    if not isinstance(arc, str) and len(arc) > 1 and arc[1] != out:
        raise SignoffError(f"arc {pin}->{arc[1]}: {pin} drives {out}")
    corner = spec.corners()[corner_name]
    b = _bench()
    vdd = corner["vdd"]
    t_r, t_f, t_stop = _times()
    netlist = Path(netlist)
    levels = {p: f"{vdd * v}" for p, v in stim["levels"].items()}
    levels[pin] = sim.pwl([(0.0, 0.0), (t_r, vdd), (t_f, 0.0)], sim.ramp_s(slew_ps))
    deck, conn, pairs = _instance_deck(netlist, cell, corner,
                                       f"xcheck waveform bench {stim['name']} {corner['lib']}", levels, pl, load_ff)
    vecs = [f"v({conn[o]})" for o in pl["outputs"]] + [x for pr in pairs for x in pr]
    cols = _dump_run(deck, Path(run_dir), "wave", vecs, b["step_ps"], t_stop)
    t = cols["time"]
    vin = cols[f"v({conn[pin]})"]
    lo, hi, dth = b["slew_lo"] * vdd, b["slew_hi"] * vdd, b["delay_th"] * vdd
    mid = (t_r + t_f) / 2
    wins = ((0.5 * t_r, mid), (mid, t[-1]))
    what = f"{cell} {corner_name} stimulus {stim['name']} slew {slew_ps} ps load {load_ff} fF"

    def slew_of(v, rising, w, label):
        a, z = (lo, hi) if rising else (hi, lo)
        t_a = first_crossing(t, v, a, rising, *w, label)
        t_z = first_crossing(t, v, z, rising, t_a, w[1], label)
        return (t_z - t_a) * 1e12

    in_r = slew_of(vin, True, wins[0], what + " input")
    in_f = slew_of(vin, False, wins[1], what + " input")
    t_in = [first_crossing(t, vin, dth, True, *wins[0], what + " input"),
            first_crossing(t, vin, dth, False, *wins[1], what + " input")]
    figs = {}
    for o in pl["outputs"]:
        vout = cols[f"v({conn[o]})"]
        n = [(len(crossings(t, vout, dth, True, *w)), len(crossings(t, vout, dth, False, *w))) for w in wins]
        if n == [(0, 0), (0, 0)]:
            continue                                  # a static output
        if n == [(1, 0), (0, 1)]:
            rh = 0
        elif n == [(0, 1), (1, 0)]:
            rh = 1
        else:
            raise SignoffError(f"{what}: {o} crosses {dth:.3g} V (rising, falling) {n[0]} times in the "
                               f"first half cycle and {n[1]} in the second")
        d = {"rise_half": rh, "timing_sense": "positive_unate" if rh == 0 else "negative_unate"}
        for h, kind in ((rh, "rise"), (1 - rh, "fall")):
            rising = kind == "rise"
            tout = first_crossing(t, vout, dth, rising, *wins[h], what + f" {o}")
            d[f"cell_{kind}"] = round((tout - t_in[h]) * 1e12, 4)
            d[f"{kind}_transition"] = round(slew_of(vout, rising, wins[h], what + f" {o}"), 4)
        figs[o] = d
    if out not in figs:
        raise SignoffError(f"{what}: {out} does not switch (the arc {pin} -> {out} when {da['when']})")
    p = source_power(cols, energy_pairs(pl, pairs))
    half = [integrate(t, p, *w) * 1e15 for w in wins]
    share = [sum(load_share_fj(pl, load_ff, vdd, figs[o]["rise_half"] == h) for o in figs) for h in (0, 1)]
    n_arcs = len(stim["arcs"])
    rh = figs[out]["rise_half"]
    res = {"cell": cell, "corner": corner_name, "pin": pin, "out": out, "when": da["when"],
           "stim": stim["name"], "hold": {q: v for q, v in stim["levels"].items() if q != pin},
           "slew_ps": slew_ps, "load_ff": load_ff, "vdd": vdd, "samples": len(t),
           "input_slew_rise_ps": round(in_r, 4), "input_slew_fall_ps": round(in_f, 4),
           "outs": figs, "half_total_fj": [round(e, 5) for e in half], "n_arcs": n_arcs,
           "load_share_fj": [round(e, 6) for e in share]}
    res.update({k: figs[out][k] for k in ("timing_sense", "cell_rise", "cell_fall", "rise_transition",
                                          "fall_transition")})
    for kind, h in (("rise", rh), ("fall", 1 - rh)):
        res[f"{kind}_total_fj"] = round(half[h], 5)
        res[f"{kind}_energy_fj"] = round((half[h] - share[h]) / n_arcs, 5)
    res["windows_ns"] = [[round(w[0] * 1e9, 4), round(w[1] * 1e9, 4)] for w in wins]
    return res


def pin_cap_bench(netlist: Path, cell: str, corner_name: str, pin: str, run_dir: Path,
                  path: str = "on", cell_table: dict | None = None) -> dict:
    """Input capacitance (fF) of one pin: -integral of its source current over a 0->VDD ramp
    (spec bench input_slew_ps) and the following settling, over VDD. The Liberty's convention
    (path="on"): the other inputs at the cell's pin_cap_hold (for the PLB: a data pin with its
    own path ON, a select pin with the other select at VDD), every output unloaded. path="off"
    is the convention before it for a data pin (the other evaluation code, spec bench load_ff
    on every output), kept to show that the two differ."""
    pl = plan(_table(cell, cell_table))
    if pin not in pl["inputs"]:
        raise SignoffError(f"{pin!r} is no input of {cell}")
    corner = spec.corners()[corner_name]
    b = _bench()
    vdd = corner["vdd"]
    ph = b["phase_ns"] * 1e-9
    t_r, t_end = b["pincap_window"]["rise"] * ph, b["pincap_window"]["stop"] * ph
    netlist = Path(netlist)
    if path not in ("on", "off"):
        raise SignoffError(f"pin_cap_bench path {path!r}")
    if path == "on" or pin not in pl["data_pins"]:   # a select pin has no path of its own to turn off
        hold = pl["pin_cap"][pin]
    elif pin in pl["cap_off"]:
        hold = pl["cap_off"][pin]
    else:
        raise SignoffError(f"{cell}: no evaluation code turns the path of {pin} off")
    levels = {p: f"{vdd * v}" for p, v in hold.items()}
    levels[pin] = sim.pwl([(0.0, 0.0), (t_r, vdd)], sim.ramp_s(b["input_slew_ps"]))
    deck, conn, pairs = _instance_deck(netlist, cell, corner, f"xcheck pin capacitance {pin} {corner['lib']}",
                                       levels, pl, b["load_ff"] if path == "off" else None)
    vecs = [f"v({conn[pin]})", f"i(V{pin})"]
    cols = _dump_run(deck, Path(run_dir), "pincap", vecs, b["step_ps"], t_end)
    dump = Path(run_dir) / WRDATA
    t = cols["time"]
    v = cols[vecs[0]]
    if abs(v[-1] - vdd) > b["ramp_check_rel"] * vdd or abs(_at(t, v, 0.5 * t_r)) > b["ramp_check_rel"] * vdd:
        raise SignoffError(f"{dump}: pin {pin} does not ramp from 0 to {vdd} V")
    q = -integrate(t, cols[vecs[1]], 0.5 * t_r, t[-1])
    c = q / vdd * 1e15
    if not c > 0:
        raise SignoffError(f"non-positive input capacitance {c} fF on {pin} ({dump})")
    return {"cell": cell, "corner": corner_name, "pin": pin,
            "hold": {p: v for p, v in hold.items() if p != pin}, "path": path,
            "cap_ff": round(c, 5), "samples": len(t)}


def select_bench(netlist: Path, cell: str, corner_name: str, state: int, slew_ps: float,
                 load_ff: float, run_dir: Path, cell_table: dict | None = None) -> dict:
    """One instance; the select rails go from the first evaluation code to the second and back
    with the same ramp (for the PLB: S rises then falls, Sbar the opposite, from O = A to O = B
    and back), the other inputs held at plan states[state]; load_ff on every output. For each
    (select pin, output): the sense seen in the dump (the output rises when the select pin
    rises: positive_unate), 50 % delays from that pin's own crossing, 20-80 % output
    transitions; the energy of all sources over each half cycle. Times ps, energies fJ."""
    pl = plan(_table(cell, cell_table))
    if not pl["selects"]:
        raise SignoffError(f"{cell}: no select arcs in its table")
    if not 0 <= state < len(pl["states"]):
        raise SignoffError(f"{cell}: no select state {state}")
    c0, c1 = pl["codes"]
    corner = spec.corners()[corner_name]
    b = _bench()
    vdd = corner["vdd"]
    t_r, t_f, t_stop = _times()
    mid = (t_r + t_f) / 2
    netlist = Path(netlist)
    data = pl["states"][state]
    ramp = sim.ramp_s(slew_ps)
    levels = {p: f"{vdd * v}" for p, v in data.items()}
    for p in pl["selects"]:
        levels[p] = sim.pwl([(0.0, vdd * c0[p]), (t_r, vdd * c1[p]), (t_f, vdd * c0[p])], ramp)
    deck, conn, pairs = _instance_deck(netlist, cell, corner, f"xcheck select bench state {state} {corner['lib']}",
                                       levels, pl, load_ff)
    vecs = [f"v({conn[o]})" for o in pl["outputs"]] + [x for pr in pairs for x in pr]
    cols = _dump_run(deck, Path(run_dir), "select", vecs, b["step_ps"], t_stop)
    t = cols["time"]
    lo, hi, dth = b["slew_lo"] * vdd, b["slew_hi"] * vdd, b["delay_th"] * vdd
    wins = ((0.5 * t_r, mid), (mid, t[-1]))
    what = f"{cell} {corner_name} select state {data} slew {slew_ps} ps load {load_ff} fF"
    outs = {o: cols[f"v({conn[o]})"] for o in pl["outputs"]}
    res = {"cell": cell, "corner": corner_name, "state": dict(data), "slew_ps": slew_ps,
           "load_ff": load_ff, "vdd": vdd, "samples": len(t), "arcs": {}, "input_slew_ps": {}}

    def sel_rises(sel: str, h: int) -> bool:
        """Whether select pin sel rises in half cycle h (first code -> second, then back)."""
        return (c1[sel] > c0[sel]) == (h == 0)

    for sel in pl["selects"]:
        vin = cols[f"v({conn[sel]})"]
        for h, w in enumerate(wins):
            rising = sel_rises(sel, h)
            a, z = (lo, hi) if rising else (hi, lo)
            i_a = first_crossing(t, vin, a, rising, *w, what + f" {sel}")
            i_z = first_crossing(t, vin, z, rising, i_a, w[1], what + f" {sel}")
            res["input_slew_ps"][f"{sel} {'rise' if rising else 'fall'}"] = round((i_z - i_a) * 1e12, 4)
    out_rise_half = {}
    for out, vout in outs.items():
        r0 = crossings(t, vout, dth, True, *wins[0])
        f0 = crossings(t, vout, dth, False, *wins[0])
        if len(r0) + len(f0) != 1:
            raise SignoffError(f"{what}: {out} crosses {dth:.3g} V {len(r0) + len(f0)} times in the first half")
        out_rise_half[out] = 0 if r0 else 1
        for sel in pl["selects"]:
            vin = cols[f"v({conn[sel]})"]
            d = {}
            for h, w in enumerate(wins):
                sel_rising = sel_rises(sel, h)
                out_rising = out_rise_half[out] == h
                t_in = first_crossing(t, vin, dth, sel_rising, *w, what + f" {sel}")
                t_out = first_crossing(t, vout, dth, out_rising, *w, what + f" {out}")
                aa, zz = (lo, hi) if out_rising else (hi, lo)
                t_a = first_crossing(t, vout, aa, out_rising, *w, what + f" {out}")
                t_z = first_crossing(t, vout, zz, out_rising, t_a, w[1], what + f" {out}")
                kind = "rise" if out_rising else "fall"
                d[f"cell_{kind}"] = round((t_out - t_in) * 1e12, 4)
                d[f"{kind}_transition"] = round((t_z - t_a) * 1e12, 4)
                if sel_rising:
                    d["timing_sense"] = "positive_unate" if out_rising else "negative_unate"
            res["arcs"][f"{sel}->{out}"] = d
    p = source_power(cols, energy_pairs(pl, pairs))
    res["half_total_fj"] = [round(integrate(t, p, *w) * 1e15, 5) for w in wins]
    res["out_rise_half"] = out_rise_half
    return res


def when_true(when: str, levels: dict[str, int]) -> bool:
    """A Liberty when/function expression evaluated on levels, read with liberty-parser's
    boolean-function reader; a pin the levels do not give raises."""
    from liberty.boolean_functions import parse_boolean_function
    import sympy
    try:
        expr = parse_boolean_function(when)
    except Exception as e:
        raise SignoffError(f"when {when!r} does not parse: {e}") from None
    names = {str(x) for x in expr.free_symbols}
    if not names <= set(levels):
        raise SignoffError(f"when {when!r} names {sorted(names - set(levels))}, not given")
    v = expr.subs({sympy.Symbol(k): bool(levels[k]) for k in names})
    return bool(v)


def leakage_bench(netlist: Path, cell: str, corner_name: str, run_dir: Path,
                  cell_table: dict | None = None) -> dict:
    """Static power (nW) of all sources in each state of the plan's leak_states (the evaluation
    states of the cell's protocol, or every combination of input levels, by its kind),
    time-averaged over the second half of a 1-phase transient with constant sources, and its
    mean over the states."""
    pl = plan(_table(cell, cell_table))
    corner = spec.corners()[corner_name]
    b = _bench()
    vdd = corner["vdd"]
    ph = b["phase_ns"] * 1e-9
    netlist = Path(netlist)
    ports = sim.subckt_ports(netlist, cell)
    deck = sim.header(corner, [netlist], f"xcheck leakage {corner['lib']}")
    states = pl["leak_states"]
    all_pairs, vecs = [], []
    for k, st in enumerate(states):
        levels = {p: f"{vdd * st[p]}" for p in pl["inputs"]}
        src, conn, pairs = _sources_block(levels, vdd, pl, tag=f"_{k}")
        deck += src
        deck.append(sim.instance(f"L{k}", cell, ports, conn))
        all_pairs.append(pairs)
        vecs += [x for pr in pairs for x in pr]
    cols = _dump_run(deck, Path(run_dir), "leak", vecs, b["xcheck_leak_step_ratio"] * b["step_ps"], ph)
    t = cols["time"]
    a, z = b["xcheck_leak_from"] * ph, t[-1]
    per = []
    for pairs in all_pairs:
        p = source_power(cols, pairs)
        per.append(integrate(t, p, a, z) / (z - a) * 1e9)
    return {"cell": cell, "corner": corner_name, "leakage_nw": round(sum(per) / len(per), 7),
            "states": states, "states_nw": [round(x, 7) for x in per], "samples": len(t)}


# ---------------------------------------------------------------------------------------------
# jobs (one run folder each, so that parallel ngspice runs never share a folder)


def run_jobs(jobs: list[tuple]) -> list[dict]:
    """Run the bench jobs in threads, one per core; each job is one single-threaded ngspice
    process plus a little Python (threads, so no fork of a multi-threaded parent)."""
    n = max(1, min(len(jobs), os.cpu_count() or 1))
    with cf.ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(_run_job, jobs))


def _run_job(job: tuple):
    kind, args = job[0], job[1:]
    if kind == "wave":
        return waveform_bench(*args)
    if kind == "pincap":
        return pin_cap_bench(*args)
    if kind == "select":
        return select_bench(*args)
    if kind == "leak":
        return leakage_bench(*args)
    raise SignoffError(f"unknown bench job {kind}")


def _grid_point(char: dict) -> tuple[float, float]:
    si, li = GRID_POINT
    try:
        return float(char["slews_ps"][si]), float(char["loads_ff"][li])
    except (KeyError, IndexError, TypeError, ValueError) as ex:
        raise SignoffError(f"char data has no table point {GRID_POINT}: {ex!r}") from None


def crosscheck_jobs(char: dict, netlist: Path, run_dir: Path, cell_table: dict | None = None) -> list[tuple]:
    cell, corner = char["cell"], char["corner"]
    if corner not in spec.corners():
        raise SignoffError(f"char corner {corner!r} is not a spec corner")
    ct = _table(cell, cell_table)
    pl = plan(ct)
    slew, load = _grid_point(char)
    base = Path(run_dir) / corner
    jobs = [("wave", str(netlist), cell, corner, _stim_arc(pl, st), slew, load, str(base / f"wave_{st['name']}"), ct)
            for st in pl["stimuli"]]
    jobs += [("select", str(netlist), cell, corner, k, slew, load, str(base / f"select_{k}"), ct)
             for k in range(len(pl["states"]))]
    jobs += [("pincap", str(netlist), cell, corner, pin, str(base / f"pincap_{pin}"), "on", ct)
             for pin in pl["inputs"]]
    jobs.append(("leak", str(netlist), cell, corner, str(base / "leak"), ct))
    return jobs


def _stim_arc(pl: dict, st: dict) -> tuple:
    """The (pin, out, when) of the first data arc of a stimulus (a waveform bench's arc)."""
    a = pl["data_arcs"][st["arcs"][0]]
    return (a["pin"], a["out"], a["when"])


def resim_arc(ct: dict) -> dict:
    """The arc re-simulated by resim: pin and out from the cell's table (its resim), the slew
    and load of spec bench.resim; the pin must have a data arc to that output."""
    own = ct.get("resim")
    if not own or "pin" not in own or "out" not in own:
        raise SignoffError(f"cell {ct.get('name')}: its table names no resim arc (resim = {{ pin, out }})")
    pl = plan(ct)
    hits = [a for a in pl["data_arcs"] if a["pin"] == own["pin"]]
    if not hits:
        raise SignoffError(f"cell {ct.get('name')}: resim names {own['pin']}->{own['out']}, but {own['pin']} "
                           "has no data arc")
    outs = [a for a in hits if a["out"] == own["out"]]
    if len(outs) != 1:
        raise SignoffError(f"cell {ct.get('name')}: resim names {own['pin']}->{own['out']}, but "
                           f"{own['pin']} drives {sorted({a['out'] for a in hits})} "
                           f"({len(outs)} data arcs to {own['out']})")
    r = spec.load()["bench"]["resim"]
    return {"pin": own["pin"], "out": own["out"], "when": outs[0]["when"], "slew_ps": float(r["slew_ps"]),
            "load_ff": float(r["load_ff"])}


def resim_job(char: dict, netlist: Path, run_dir: Path, cell_table: dict | None = None) -> tuple:
    ct = _table(char["cell"], cell_table)
    r = resim_arc(ct)
    corner = char["corner"]
    return ("wave", str(netlist), char["cell"], corner, (r["pin"], r["out"], r["when"]), r["slew_ps"],
            r["load_ff"], str(Path(run_dir) / corner / "resim"), ct)


def _index(results: list[dict]) -> dict:
    ind = {"wave": {}, "select": [], "pin_cap_ff": {}, "leakage_nw": None, "raw": results}
    for r in results:
        if "state" in r:
            ind["select"].append(r)
        elif "cap_ff" in r:
            ind["pin_cap_ff"][r["pin"]] = r["cap_ff"]
        elif "leakage_nw" in r:
            ind["leakage_nw"] = r["leakage_nw"]
            ind["leakage_states_nw"] = r["states_nw"]
        else:
            ind["wave"][r["stim"]] = r
    return ind


def independent(char: dict, netlist: Path, run_dir: Path, cell_table: dict | None = None) -> dict:
    """The independent figures for char's cell and corner at its crosscheck table point."""
    return _index(run_jobs(crosscheck_jobs(char, netlist, run_dir, cell_table)))


# ---------------------------------------------------------------------------------------------
# comparisons


def compare(char: dict, ind: dict, rel: float | None = None, cell_table: dict | None = None) -> dict:
    """Compare char with independent figures (from `independent`). Each item passes iff
    |lib - indep| <= rel * |indep|; energies are compared as the total source energy of the
    half cycle (entry + 0.5*C*VDD^2), relative to the larger of that total and the load's
    0.5*C*VDD^2: a falling half cycle returns almost all of 0.5*C*VDD^2 to the source, so its
    total is a near-cancellation whose own size is no scale. A missing arc, pin or figure is a
    failed item."""
    rel = spec.limits()["crosscheck_rel"] if rel is None else rel
    pl = plan(_table(char["cell"], cell_table))
    corner = spec.corners()[char["corner"]]
    b = spec.load()["bench"]
    si, li = GRID_POINT
    slew, load = _grid_point(char)
    vdd = float(char["vdd"])
    items: list[dict] = []

    def item(name, lib, ref, ok=None, note=None, scale=0.0):
        d = rel_diff(lib, ref) if isinstance(lib, (int, float)) and isinstance(ref, (int, float)) else math.inf
        if scale and math.isfinite(d):
            d = abs(lib - ref) / max(abs(ref), scale)
        good = (d <= rel) if ok is None else ok
        it = {"name": name, "lib": lib, "indep": ref, "rel_diff": round(d, 6) if math.isfinite(d) else None,
              "ok": bool(good)}
        if note:
            it["note"] = note
        items.append(it)

    # the figures' conditions: supply of the corner and the table axes of the spec
    item("vdd", vdd, corner["vdd"], ok=math.isclose(vdd, corner["vdd"], rel_tol=1e-9))
    item("slews_ps", char["slews_ps"], b["slews_ps"], ok=list(char["slews_ps"]) == list(b["slews_ps"]))
    item("loads_ff", char["loads_ff"], b["loads_ff"], ok=list(char["loads_ff"]) == list(b["loads_ff"]))
    e_load = 0.5 * load * vdd * vdd
    arcs = {(a.get("related_pin"), a.get("pin"), a.get("when")): a for a in char.get("arcs", [])}
    pairs = [(d["pin"], d["out"]) for d in pl["data_arcs"]]
    for da in pl["data_arcs"]:
        pin, out = da["pin"], da["out"]
        st = pl["stimuli"][da["stim"]]
        w = ind["wave"].get(st["name"])
        a = arcs.get((pin, out, da["when"]))
        tag = f"{pin}->{out}" + (f" when {da['when']}" if pairs.count((pin, out)) > 1 else "")
        if a is None or w is None:
            item(f"{tag} arc", None, None, ok=False, note="arc missing from the char data or the bench")
            continue
        fig = w["outs"].get(out)
        if fig is None:
            item(f"{tag} arc", None, None, ok=False, note=f"{out} does not switch in the bench")
            continue
        # the sense seen in the dump
        item(f"{tag} timing_sense", a.get("timing_sense"), fig["timing_sense"],
             ok=a.get("timing_sense") == fig["timing_sense"])
        # the bench drives the slew that the table index names
        item(f"{tag} input slew rise", slew, w["input_slew_rise_ps"])
        item(f"{tag} input slew fall", slew, w["input_slew_fall_ps"])
        n_arcs = len(st["arcs"])
        for k in ENTRIES:
            try:
                lib = float(a[k][si][li])
            except (KeyError, IndexError, TypeError, ValueError):
                item(f"{tag} {k}", None, None, ok=False, note="entry missing")
                continue
            if k.endswith("energy_fj"):
                # the half cycle in which the output rises (rise_energy) or falls, as a total:
                # the entry times the arcs of the stimulus plus the load's share of every
                # output that switches in the bench
                h = fig["rise_half"] if k.startswith("rise") else 1 - fig["rise_half"]
                tot = lib * n_arcs + sum(load_share_fj(pl, load, vdd, f["rise_half"] == h) for f in w["outs"].values())
                item(f"{tag} {k} (half-cycle total)", round(tot, 6), w["half_total_fj"][h], scale=e_load)
            else:
                item(f"{tag} {k}", lib, fig[k])
    _compare_select(char, ind, item, si, li, slew, e_load, pl)
    caps = char.get("pin_cap_ff", {})
    for pin in pl["inputs"]:
        if pin not in caps or pin not in ind["pin_cap_ff"]:
            item(f"pin_cap_ff {pin}", caps.get(pin), ind["pin_cap_ff"].get(pin), ok=False, note="missing")
        else:
            item(f"pin_cap_ff {pin}", float(caps[pin]), ind["pin_cap_ff"][pin])
    if "leakage_nw" not in char or ind.get("leakage_nw") is None:
        item("leakage_nw", char.get("leakage_nw"), ind.get("leakage_nw"), ok=False, note="missing")
    else:
        item("leakage_nw", float(char["leakage_nw"]), ind["leakage_nw"])
    bad = [it["name"] for it in items if not it["ok"]]
    return {"cell": char["cell"], "corner": char["corner"], "rel": rel,
            "point": {"slew_index": si, "load_index": li, "slew_ps": slew, "load_ff": load},
            "items": items, "failed": bad, "ok": not bad, "verdict": "fail" if bad else "pass",
            "max_rel_diff": max((it["rel_diff"] for it in items if it["rel_diff"] is not None), default=None)}


def _compare_select(char: dict, ind: dict, item, si: int, li: int, slew: float, e_load: float,
                    pl: dict) -> None:
    """Each select arc of char (its related pin one of the plan's selects) against the select bench of the data state
    its when holds in: sense, both delays and transitions, and the energy of each half cycle
    (entry x the number of select arcs that state exercises + 0.5*C*VDD^2 per switching output)
    against the bench's half-cycle total."""
    states = pl["states"]
    if not pl["selects"] and not any("partner" in a for a in char.get("arcs", [])):
        return                                      # a cell whose table has no select arcs
    sel_arcs = [a for a in char.get("arcs", []) if a.get("related_pin") in pl["selects"]]
    benches = ind.get("select", [])
    if not sel_arcs or len(benches) != len(states):
        item("select arcs", len(sel_arcs), len(benches), ok=False,
             note="select arcs missing from the char data, or select benches missing")
        return
    by_state: dict[int, list[dict]] = {}
    for a in sel_arcs:
        tag = f"{a['related_pin']}->{a.get('pin')} when {a.get('when')}"
        try:
            hits = [k for k, st in enumerate(states) if when_true(a["when"], st)]
        except (SignoffError, KeyError) as e:
            item(f"{tag} when", a.get("when"), None, ok=False, note=str(e))
            continue
        if len(hits) != 1:
            item(f"{tag} when", a.get("when"), len(hits), ok=False,
                 note="holds in no data state of the select bench, or in more than one")
            continue
        by_state.setdefault(hits[0], []).append(a)
    for k, arcs in by_state.items():
        w = next(r for r in benches if r["state"] == states[k])
        for sel in pl["selects"]:
            for edge in ("rise", "fall"):
                key = f"{sel} {edge}"
                item(f"select state {k} {key} input slew", slew, w["input_slew_ps"].get(key))
        for a in arcs:
            tag = f"{a['related_pin']}->{a['pin']} when {a['when']}"
            b = w["arcs"].get(f"{a['related_pin']}->{a['pin']}")
            if b is None:
                item(f"{tag} arc", None, None, ok=False, note="no bench figures for this pin pair")
                continue
            item(f"{tag} timing_sense", a.get("timing_sense"), b["timing_sense"],
                 ok=a.get("timing_sense") == b["timing_sense"])
            for key in ENTRIES:
                try:
                    lib = float(a[key][si][li])
                except (KeyError, IndexError, TypeError, ValueError):
                    item(f"{tag} {key}", None, None, ok=False, note="entry missing")
                    continue
                if key.endswith("energy_fj"):
                    rise_half = w["out_rise_half"][a["pin"]]
                    half = rise_half if key.startswith("rise") else 1 - rise_half
                    tot = lib * len(arcs) + sum(load_share_fj(pl, w["load_ff"], w["vdd"], rh == half)
                                                for rh in w["out_rise_half"].values())
                    item(f"{tag} {key} (half-cycle total)", round(tot, 6), w["half_total_fj"][half], scale=e_load)
                else:
                    item(f"{tag} {key}", lib, b[key])


def liberty_limits(lib: dict) -> dict:
    """{pin: {"max_transition_ps", "max_capacitance_ff" (outputs)}} of a Liberty read with
    views.parse_liberty, in ps and fF (the library's units by views.time_unit_ps and
    views.cap_unit_ff)."""
    from . import views
    tu, cu = views.time_unit_ps(lib), views.cap_unit_ff(lib)
    cells = [g for g in lib["groups"] if g["type"] == "cell"]
    if len(cells) != 1:
        raise SignoffError(f"Liberty: {len(cells)} cells")
    out = {}
    for p in cells[0]["groups"]:
        if p["type"] != "pin":
            continue
        a = p["attrs"]
        d = {"direction": a.get("direction")}
        if "max_transition" in a:
            d["max_transition_ps"] = a["max_transition"] * tu
        if "max_capacitance" in a:
            d["max_capacitance_ff"] = a["max_capacitance"] * cu
        out[p["args"][0]] = d
    return out


def limits_jobs(char: dict, limits: dict, netlist: Path, run_dir: Path,
                cell_table: dict | None = None) -> list[tuple[str, tuple]]:
    """(output, job) pairs: per output, at the first slew index and the output's
    max_capacitance, the waveform bench of each stimulus of a data arc ending on it and the
    select bench of each data state."""
    ct = _table(char["cell"], cell_table)
    pl = plan(ct)
    slew = float(char["slews_ps"][0])
    base = Path(run_dir) / char["corner"] / "limits"
    jobs = []
    for out in pl["outputs"]:
        cap = limits.get(out, {}).get("max_capacitance_ff")
        if cap is None:
            continue
        stims = list(dict.fromkeys(a["stim"] for a in pl["data_arcs"] if a["out"] == out))
        jobs += [(out, ("wave", str(netlist), char["cell"], char["corner"], _stim_arc(pl, pl["stimuli"][k]), slew,
                        cap, str(base / f"{out}_wave_{pl['stimuli'][k]['name']}"), ct))
                 for k in stims]
        jobs += [(out, ("select", str(netlist), char["cell"], char["corner"], k, slew, cap,
                        str(base / f"{out}_select_{k}"), ct))
                 for k in range(len(pl["states"]))]
    return jobs


def limits_compare(char: dict, limits: dict, results: dict[str, list[dict]], rel: float | None = None,
                   cell_table: dict | None = None) -> dict:
    """max_transition on every signal pin is the spec's limits.max_transition_ps and not past the
    last slew index; each output's max_capacitance is not past the last load index, and at that
    load with the sharpest input (first slew index) the worst output transition of every arc
    ending on the output, from the benches, equals max_transition within rel (or stays below it
    where max_capacitance is the last load index)."""
    rel = spec.limits()["crosscheck_rel"] if rel is None else rel
    pl = plan(_table(char["cell"], cell_table))
    mt = float(spec.limits()["max_transition_ps"])
    items = []

    def item(name, lib, ref, ok, note=None):
        it = {"name": name, "lib": lib, "indep": ref, "ok": bool(ok)}
        if note:
            it["note"] = note
        items.append(it)

    for pin in pl["inputs"] + pl["outputs"]:
        got = limits.get(pin, {}).get("max_transition_ps")
        item(f"{pin} max_transition", got, mt, got is not None and math.isclose(got, mt, rel_tol=1e-6)
             and got <= float(char["slews_ps"][-1]) * (1 + 1e-9))
    last = float(char["loads_ff"][-1])
    for out in pl["outputs"]:
        cap = limits.get(out, {}).get("max_capacitance_ff")
        if cap is None:
            item(f"{out} max_capacitance", None, None, False, "missing")
            continue
        rs = [r for r in results.get(out, []) if abs(r["load_ff"] - cap) <= 1e-9 * max(cap, 1.0)]
        trans = []
        for r in rs:
            if "state" in r:
                trans += [v for k, d in r["arcs"].items() if k.endswith("->" + out)
                          for kk, v in d.items() if kk.endswith("_transition")]
            else:
                f = r["outs"].get(out)
                if f is not None:
                    trans += [f["rise_transition"], f["fall_transition"]]
        n_expect = (len({a["stim"] for a in pl["data_arcs"] if a["out"] == out}) * 2
                    + len(pl["states"]) * len(pl["selects"]) * 2)
        if len(trans) != n_expect:
            item(f"{out} max_capacitance", cap, None, False, f"{len(trans)} bench transitions, expected {n_expect}")
            continue
        worst = max(trans)
        if cap > last * (1 + 1e-9):
            item(f"{out} max_capacitance", cap, last, False, "past the last load index")
        elif cap >= last * (1 - 1e-9):
            item(f"{out} max_capacitance (last load index): worst transition", round(worst, 4), mt,
                 worst <= mt * (1 + rel))
        else:
            item(f"{out} max_capacitance: worst transition", round(worst, 4), mt, abs(worst - mt) <= rel * mt)
    bad = [it["name"] for it in items if not it["ok"]]
    return {"corner": char["corner"], "rel": rel, "max_transition_ps": mt, "items": items, "failed": bad,
            "ok": not bad, "verdict": "fail" if bad else "pass"}


def limits_check(char: dict, netlist: Path, run_dir: Path, lib_path: Path | None = None,
                 cell_table: dict | None = None) -> dict:
    """Read the Liberty (lib_path, or the one views writes from char) with the maintained reader
    and judge its max_transition and max_capacitance with limits_compare."""
    from . import views
    run_dir = Path(run_dir)
    if lib_path is None:
        lib_path = views.write_liberty(char, run_dir / char["corner"] / "limits.lib")
    limits = liberty_limits(views.parse_liberty(lib_path))
    jobs = limits_jobs(char, limits, netlist, run_dir, cell_table)
    by_out: dict[str, list[dict]] = {}
    for (out, _j), r in zip(jobs, run_jobs([j for _o, j in jobs])):
        by_out.setdefault(out, []).append(r)
    res = limits_compare(char, limits, by_out, cell_table=cell_table)
    res["liberty"] = str(lib_path)
    res["limits"] = limits
    return res


def device_antenna(lvsdb: Path, cell: str) -> dict[str, dict[str, float]]:
    """{net: {"gate": um2, "diff": um2}} from the devices that the kit's LVS deck extracted from
    the layout (its .lvsdb, read with klayout.db.LayoutVsSchematic): gate area = sum of W*L of
    the devices whose gate terminal is on the net; diffusion area = the area of the source and
    drain terminal shapes on the net (the deck's own device geometry, merged, so a diffusion that
    two fingers share counts once). Not the AS/AD parameters: on a device the deck combined from
    fingers whose source and drain alternate, they are split between source and drain unlike the
    layout (measured on the drivers' two-finger output inverters: Y 0.486, Ybar 0.763 um2 against
    0.547 um2 of diffusion each). A device without G, S, D, W or L raises."""
    import klayout.db as kdb

    from .lvs import read_lvsdb
    db = read_lvsdb(lvsdb)          # held while its netlist is read (the netlist belongs to it)
    nl = db.netlist()
    c = nl.circuit_by_name(cell) if nl is not None else None
    if c is None:
        raise SignoffError(f"LVS database {lvsdb} has no extracted circuit {cell}")
    dbu2 = db.internal_layout().dbu ** 2
    out: dict[str, dict[str, float]] = {}
    diff: dict[str, dict[int, kdb.Region]] = {}
    n = 0
    for d in c.each_device():
        dc = d.device_class()
        terms = {t.name: t.id() for t in dc.terminal_definitions()}
        pars = {p.name: p.id() for p in dc.parameter_definitions()}
        missing = [k for k in ("G", "S", "D") if k not in terms] + [k for k in ("W", "L") if k not in pars]
        if missing:
            raise SignoffError(f"{lvsdb}: device {d.expanded_name()} ({dc.name}) has no {missing}")
        net = d.net_for_terminal(terms["G"])
        if net is not None and net.name:
            out.setdefault(net.name, {"gate": 0.0, "diff": 0.0})["gate"] += d.parameter(pars["W"]) * d.parameter(pars["L"])
        n += 1
    if n == 0:
        raise SignoffError(f"{lvsdb}: no devices in {cell}")
    for net in c.each_net():
        if not net.name:
            continue
        for tr in net.each_terminal():
            name = tr.device().device_class().terminal_definitions()[tr.terminal_id()].name
            if name not in ("S", "D"):
                continue
            for li, reg in db.shapes_of_terminal(tr, kdb.ICplxTrans()).items():
                diff.setdefault(net.name, {}).setdefault(li, kdb.Region()).insert(reg)
    for name, layers in diff.items():
        area = 0.0
        for reg in layers.values():
            reg.merge()
            area += reg.area() * dbu2
        out.setdefault(name, {"gate": 0.0, "diff": 0.0})["diff"] = area
    return {k: {kk: round(vv, 6) for kk, vv in v.items()} for k, v in out.items()}


def antenna_compare(lef_pins: dict, devices: dict, signal_pins: list[str], rel: float | None = None) -> dict:
    """Each signal pin's ANTENNAGATEAREA and ANTENNADIFFAREA of the LEF (views.parse_lef) against
    device_antenna: within rel of the device figure; a pin with no gate (diffusion) on its net
    must have none in the LEF."""
    rel = spec.limits()["antenna_rel"] if rel is None else rel
    items = []
    for pin in signal_pins:
        lp = lef_pins.get(pin)
        dv = devices.get(pin, {"gate": 0.0, "diff": 0.0})
        for key, lkey, word in (("gate", "antenna_gate", "ANTENNAGATEAREA"), ("diff", "antenna_diff", "ANTENNADIFFAREA")):
            lib = None if lp is None else lp.get(lkey)
            ref = dv[key]
            ok = lib is not None and (abs(lib - ref) <= rel * ref if ref > 0 else lib == 0)
            items.append({"name": f"{pin} {word}", "lib": lib, "indep": ref, "ok": bool(ok)})
    bad = [it["name"] for it in items if not it["ok"]]
    return {"rel": rel, "items": items, "failed": bad, "ok": not bad, "verdict": "fail" if bad else "pass"}


def antenna_check(lef: Path, lvsdb: Path, cell: str) -> dict:
    """The committed LEF's antenna areas (read with views.parse_lef) against the devices of the
    kit LVS deck's extraction of the same layout (its .lvsdb; antenna_compare)."""
    from . import views
    macro = views.parse_lef(lef)["macros"].get(cell)
    if macro is None:
        raise SignoffError(f"LEF {lef} has no MACRO {cell}")
    signal = [p for p, d in macro["pins"].items() if d["use"] == "SIGNAL"]
    res = antenna_compare(macro["pins"], device_antenna(lvsdb, cell), signal)
    res["lef"], res["lvsdb"] = str(lef), str(lvsdb)
    return res


def crosscheck(char: dict, netlist: Path, run_dir: Path, cell_table: dict | None = None) -> dict:
    """Run the independent benches for char's corner and compare (see compare); the benches
    drive what the cell's table gives (plan; cell_table, else spec.cell(char["cell"]))."""
    t0 = time.monotonic()
    ind = independent(char, netlist, run_dir, cell_table)
    res = compare(char, ind, cell_table=cell_table)
    res["independent"] = _public(ind)
    res["seconds"] = round(time.monotonic() - t0, 1)
    return res


def _public(ind: dict) -> dict:
    return {"wave": ind["wave"], "select": ind.get("select", []), "pin_cap_ff": ind["pin_cap_ff"],
            "leakage_nw": ind["leakage_nw"], "leakage_states_nw": ind.get("leakage_states_nw")}


def resim_compare(char: dict, w: dict) -> dict:
    """Both delays of the bench result w against the Liberty data of the same arc, interpolated
    at the bench point with sim.interp2."""
    lim = spec.limits()
    rel, abs_ps = lim["resim_rel"], lim["resim_abs_ps"]
    arc = next((a for a in char.get("arcs", [])
                if a.get("related_pin") == w["pin"] and a.get("pin") == w["out"]
                and ("when" not in w or a.get("when") == w["when"])), None)
    if arc is None:
        raise SignoffError(f"arc {w['pin']}->{w['out']} {w.get('when', '')} missing from the char data ({char['corner']})")
    res = {"cell": char["cell"], "corner": char["corner"], "pin": w["pin"], "out": w["out"],
           "when": arc.get("when"),
           "slew_ps": w["slew_ps"], "load_ff": w["load_ff"], "rel": rel, "abs_ps": abs_ps}
    ok = True
    for k, name in (("cell_rise", "rise"), ("cell_fall", "fall")):
        lib = sim.interp2(char["slews_ps"], char["loads_ff"], arc[k], w["slew_ps"], w["load_ff"])
        s = w[k]
        good = within(s, lib, rel, abs_ps)
        ok &= good
        res[name] = {"sim_ps": round(s, 4), "lib_ps": round(lib, 4), "diff_ps": round(s - lib, 4),
                     "limit_ps": round(max(rel * abs(lib), abs_ps), 4), "ok": good}
    res["ok"] = bool(ok)
    res["verdict"] = "pass" if ok else "fail"
    return res


def resim(char: dict, netlist: Path, run_dir: Path, cell_table: dict | None = None) -> dict:
    """Re-simulate the cell's resim arc (resim_arc) with waveform_bench; compare both delays."""
    t0 = time.monotonic()
    w = _run_job(resim_job(char, netlist, run_dir, cell_table))
    res = resim_compare(char, w)
    res["bench"] = w
    res["seconds"] = round(time.monotonic() - t0, 1)
    return res


def reported_delays(chars: list[dict], netlist: Path, run_dir: Path, cell_table: dict | None = None) -> dict:
    """The delays the datasheet reports (every arc, every corner, at the spec's bench point
    input_slew_ps / load_ff, interpolated in the tables) against waveform_bench at that point,
    each within the resim limits."""
    b = spec.load()["bench"]
    slew, load = float(b["input_slew_ps"]), float(b["load_ff"])
    cells = {ch["cell"] for ch in chars}
    if len(cells) != 1:
        raise SignoffError(f"char data of {len(cells)} cells: {sorted(cells)}")
    ct = _table(next(iter(cells)), cell_table)
    pl = plan(ct)
    jobs = [("wave", str(netlist), ch["cell"], ch["corner"], _stim_arc(pl, st), slew, load,
             str(Path(run_dir) / ch["corner"] / f"reported_{st['name']}"), ct)
            for ch in chars for st in pl["stimuli"]
            if any((a["related_pin"], a["pin"], a["when"]) == (d["pin"], d["out"], d["when"])
                   for a in ch["arcs"] for d in (pl["data_arcs"][k] for k in st["arcs"]))]
    if not jobs:
        raise SignoffError("no arcs to re-simulate")
    sel = [(ch, k) for ch in chars for k in range(len(pl["states"]))
           if any(a["related_pin"] in pl["selects"] for a in ch["arcs"])]
    jobs += [("select", str(netlist), ch["cell"], ch["corner"], k, slew, load,
              str(Path(run_dir) / ch["corner"] / f"reported_select_{k}"), ct) for ch, k in sel]
    by_corner = {ch["corner"]: ch for ch in chars}
    rows = []
    for r in run_jobs(jobs):
        ch = by_corner[r["corner"]]
        if "state" not in r:
            st = next(x for x in pl["stimuli"] if x["name"] == r["stim"])
            for k in st["arcs"]:
                d = pl["data_arcs"][k]
                f = r["outs"].get(d["out"])
                if f is None:
                    raise SignoffError(f"{r['corner']}: {d['out']} does not switch in the bench of {st['name']}")
                rows.append(resim_compare(ch, {"pin": d["pin"], "out": d["out"], "when": d["when"], "slew_ps": slew,
                                               "load_ff": load, "cell_rise": f["cell_rise"],
                                               "cell_fall": f["cell_fall"]}))
            continue
        for a in ch["arcs"]:
            if a["related_pin"] in pl["selects"] and when_true(a["when"], r["state"]):
                d = r["arcs"][f"{a['related_pin']}->{a['pin']}"]
                w = {"pin": a["related_pin"], "out": a["pin"], "when": a["when"], "slew_ps": slew,
                     "load_ff": load, "cell_rise": d["cell_rise"], "cell_fall": d["cell_fall"]}
                rows.append(resim_compare(ch, w))
    n_arcs = sum(len(ch["arcs"]) for ch in chars)
    if len(rows) != n_arcs:
        raise SignoffError(f"{len(rows)} re-simulated arcs for {n_arcs} arcs of the char data")
    return {"rows": rows, "verdict": "pass" if all(r["verdict"] == "pass" for r in rows) else "fail"}


def run_all(chars: list[dict], netlist: Path, run_dir: Path, cell_table: dict | None = None) -> dict:
    """crosscheck and resim for every char dict (one per corner), all benches in one pool."""
    t0 = time.monotonic()
    jobs, spans = [], []
    for ch in chars:
        cj = crosscheck_jobs(ch, netlist, run_dir, cell_table)
        spans.append((len(jobs), len(jobs) + len(cj)))
        jobs += cj + [resim_job(ch, netlist, run_dir, cell_table)]
    results = run_jobs(jobs)
    out = {"corners": {}, "ok": True}
    for ch, (a, z) in zip(chars, spans):
        ind = _index(results[a:z])
        cx = compare(ch, ind, cell_table=cell_table)
        cx["independent"] = _public(ind)
        rs = resim_compare(ch, results[z])
        rs["bench"] = results[z]
        out["corners"][ch["corner"]] = {"crosscheck": cx, "resim": rs}
        out["ok"] = out["ok"] and cx["ok"] and rs["ok"]
    if {c["corner"] for c in chars} != set(spec.corners()):
        out["ok"] = False
        out["missing_corners"] = sorted(set(spec.corners()) - {c["corner"] for c in chars})
    out["verdict"] = "pass" if out["ok"] else "fail"
    out["seconds"] = round(time.monotonic() - t0, 1)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, required=True, help="extracted netlist of the cell")
    ap.add_argument("--char", type=Path, action="append", required=True,
                    help="characterisation JSON, one per corner (repeat)")
    ap.add_argument("--run-dir", type=Path, default=runinfo.BUILD / "xcheck")
    ap.add_argument("--step", default=None, help="write build/results/<step>.json")
    a = ap.parse_args(argv)
    try:
        chars = [json.loads(p.read_text()) for p in a.char]
        res = run_all(chars, a.netlist, a.run_dir)
    except (SignoffError, OSError, ValueError, KeyError) as ex:
        print(f"XCHECK: cannot run: {ex}", file=sys.stderr)
        return 2
    if a.step:
        runinfo.write_result(a.step, res)
    for corner, r in res["corners"].items():
        cx, rs = r["crosscheck"], r["resim"]
        print(f"XCHECK {corner}: crosscheck {'pass' if cx['ok'] else 'FAIL'} "
              f"({len(cx['items'])} items, max rel diff {cx['max_rel_diff']}, limit {cx['rel']}); "
              f"resim {rs['pin']}->{rs['out']} rise {rs['rise']['sim_ps']} vs {rs['rise']['lib_ps']} ps, "
              f"fall {rs['fall']['sim_ps']} vs {rs['fall']['lib_ps']} ps: {'pass' if rs['ok'] else 'FAIL'}")
        for it in cx["items"]:
            if not it["ok"]:
                print(f"  fail: {it['name']}: lib {it['lib']} indep {it['indep']} rel {it['rel_diff']}")
    if "missing_corners" in res:
        print(f"XCHECK: no char data for corners {res['missing_corners']}")
    print(f"XCHECK {'pass' if res['ok'] else 'FAIL'} in {res['seconds']} s")
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------------------------------------
# the swing figures of the logic bench, rebuilt from a waveform dump


def swing_rebuild(netlist: Path, c: dict, corner_name: str, vectors: list[dict], run_dir: Path) -> dict:
    """The logic bench's stimulus on the extracted cell (table c), its output waveforms dumped
    with wrdata instead of sampled by .meas, sampled here (linear interpolation) at the end of
    each step, and summarised as sim.swing_summary does."""
    corner = spec.corners()[corner_name]
    b = _bench()
    ph = b["phase_ns"] * 1e-9
    deck, _names = sim.logic_deck(Path(netlist), c, corner, vectors)
    deck = [ln for ln in deck if not ln.lower().startswith((".meas", ".tran"))]
    cols = {p: f"v({sim.out_node(p)})" for p in spec.outputs(c)}
    w = _dump_run(deck, Path(run_dir), f"swing_{corner_name}", list(cols.values()), b["step_ps"],
                  len(vectors) * ph)
    t = w["time"]

    def at(col: list[float], x: float) -> float:
        import bisect
        k = bisect.bisect_left(t, x)
        if k <= 0 or k >= len(t):
            raise SignoffError(f"sample time {x} outside the dump")
        f = (x - t[k - 1]) / (t[k] - t[k - 1])
        return col[k - 1] + f * (col[k] - col[k - 1])

    samples = []
    for k in range(len(vectors)):
        x = (k + 1) * ph - b["sample_steps_before_end"] * b["step_ps"] * 1e-12
        samples.append({p: at(w[col], x) for p, col in cols.items()})
    return sim.swing_summary(samples, vectors, corner["vdd"], c)


def swing_compare(reported: dict, rebuilt: dict, rel: float | None = None) -> list[str]:
    """Swing figures (fractions of VDD) that differ by more than rel (of VDD)."""
    rel = spec.limits()["crosscheck_rel"] if rel is None else rel
    bad = []
    keys = [k for k in ("eval_high_min", "eval_low_max", "pre_max", "pre_min") if k in reported or k in rebuilt]
    for k in ("eval_high_min", "eval_low_max"):
        if k not in keys:
            keys.append(k)
    if "pre_max" not in keys and "pre_min" not in keys:
        keys.append("pre_max")
    for k in keys:
        if k not in reported or k not in rebuilt:
            bad.append(f"{k} missing")
        elif abs(reported[k] - rebuilt[k]) > rel:
            bad.append(f"{k}: reported {reported[k]} rebuilt {rebuilt[k]}")
    return bad
