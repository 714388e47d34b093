"""The via-programmed array re-simulated with parasitics on every input vector: klayout-pex
(signoff.pex: 2.5D, mode CC, with the array's reference netlist, so its own LVS must match) on
the drawn array, then ngspice through the PLB protocol, each output pair digitised against the
stated swing (spec [swing]) and compared with Icarus on the mapping's emitted Verilog
(<name>.v, with the driver cells' and the PLB's Verilog models: mapping.arraycheck) for the same vector and phase.

Vectors: all 2^n, in the order of random.Random(seed).shuffle (spec [array_sim] seed), so that
successive cycles have varied histories. They are cut into spec [array_sim] chunks contiguous
pieces of that order, each run as one ngspice deck (one thread), spec jobs decks side by side
(signoff.sim.parallel). Each chunk starts with one dummy cycle on the vector that precedes its
first one in the order (the last vector for the first chunk), so every measured vector follows
the same vector as it would in one long run. The dummy cycle is neither judged nor measured.

Protocol per cycle: a pre-discharge phase (every driver's EV = 0; the single-rail inputs take
the cycle's vector at its start) of t_pre, then an evaluation phase (EV = 1) of t_ev. The rails
are sampled bench sample_steps_before_end x [array_sim] step_ps before each phase ends.

Measured per vector from the waveform (ngspice .meas, never assumed), each from the crossing of
EV through bench delay_th x VDD:
  * evaluation delay: EV rising to the output rail that Icarus says rises crossing delay_th x VDD;
  * time to swing: EV rising to that rail crossing [swing] high_min x VDD;
  * pre-discharge time: EV falling to the rail that rose in the previous cycle falling below
    [swing] low_max x VDD;
  * charge drawn from the VDD source in each phase (.meas INTEG of its current); energy = VDD x
    charge, per phase and per cycle; NED = (max E - min E) / max E and NSD = std(E) / mean E over
    the vectors (requirements R5), reported, not gated.
A crossing that ngspice does not find, or finds only after the phase has ended (in a later
cycle), is a failure of that vector (named in the problems), not a figure.

Two passes (chosen because the phases must come from the array's own measurement and the check
must run at those phases):
  1. measuring pass, at the spec's derive_corner (slow) only, with long phases (measure_pre_ns,
     measure_ev_ns) on every vector; its samples are judged too;
  2. the phases derived from it: t_ev = grid-ceil(worst time to swing x (1 + margin) + the EV
     ramp's time to delay_th + the sample offset), t_pre = grid-ceil(worst pre-discharge time x
     (1 + margin) + the EV ramp's time to fall to delay_th + the sample offset), on
     phase_grid_ns;
  3. checking pass, at every corner of the spec at the derived phases on every vector: the
     agreement with Icarus, the per-corner figures (worst and least of each time, with the
     vector) and the energy come from this pass.
If the measuring pass leaves a vector without a figure, no phase is derived and the checking
pass does not run (written in the result). The O/Obar extracted capacitance of every output
pair is judged against [array_sim] balance_rel; a miss is listed in the result (balance.misses)
with both figures and does not fail the run. A check that cannot run (a missing measurement, a
vector Icarus lacks, an Icarus result that is not dual-rail) raises SignoffError.
"""
from __future__ import annotations

import math
import random
import time
from pathlib import Path

from .. import spec
from ..signoff import balance, energy, pex, sim
from ..signoff.kit import SignoffError

# the ngspice .meas names of one measured cycle c (c >= 1; 0 is the dummy)
KINDS = {"eval_delay": "ed", "swing": "sw", "pre_discharge": "pd"}


def vectors(n_inputs: int, seed: int) -> list[int]:
    """All 2^n vectors once each, in the order random.Random(seed).shuffle gives."""
    v = list(range(1 << n_inputs))
    random.Random(seed).shuffle(v)
    return v


def split(vecs: list[int], n_chunks: int) -> list[dict]:
    """n_chunks contiguous pieces of the order (fewer when there are fewer vectors), of sizes
    differing by at most one; each with its dummy: the vector before its first one (the last
    vector of the order for the first piece)."""
    if not vecs or n_chunks < 1:
        raise SignoffError(f"cannot split {len(vecs)} vectors into {n_chunks} chunks")
    n = min(n_chunks, len(vecs))
    b = [(j * len(vecs)) // n for j in range(n + 1)]
    return [{"dummy": vecs[b[j] - 1], "vectors": vecs[b[j]:b[j + 1]]} for j in range(n)]


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The ports of a subcircuit, its '+' continuation lines joined."""
    for ln in pex.spice_lines(netlist):
        t = ln.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            return t[2:]
    raise SignoffError(f"subcircuit {cell} not found in {netlist}")


def pairs(h: dict) -> list[tuple[str, str]]:
    return [(o, o + "_bar") for o in h["outputs"]]


def rising(ref_v: dict, v: int, h: dict, cname: str = "") -> dict[str, str]:
    """For each output pair, the rail that Icarus says rises in the evaluation of vector v."""
    try:
        want = ref_v[("EVAL", v)]
    except KeyError:
        raise SignoffError(f"{cname}: Icarus gives no evaluation of vector {v}") from None
    res = {}
    for o, ob in pairs(h):
        vals = (want.get(o), want.get(ob))
        if vals == ("1", "0"):
            res[o] = o
        elif vals == ("0", "1"):
            res[o] = ob
        else:
            raise SignoffError(f"{cname}: Icarus's evaluation of vector {v} is not dual-rail on {o}/{ob}: {vals}")
    return res


def phase_times(t_pre: float, t_ev: float, step_ps: float | None = None) -> dict:
    """Seconds: where the cycles and the samples lie (cycle c starts at c x (t_pre + t_ev));
    step_ps: the maximum time step (spec [array_sim] step_ps unless given)."""
    s = spec.load()
    b, a = s["bench"], s["array_sim"]
    step = a["step_ps"] if step_ps is None else step_ps
    return {"pre": t_pre, "ev": t_ev, "cycle": t_pre + t_ev, "ramp": sim.ramp_s(b["input_slew_ps"]),
            "sample": b["sample_steps_before_end"] * step * 1e-12, "step_ps": step}


def instance_line(netlist: Path, top: str, ports: dict, nodes: dict) -> str:
    """The array instance: every port of a role (via_array.top_ports) on one bench node.
    nodes: {"phase": node, "inputs": {input: node}, "outputs": {rail: node}, "vdd", "vss"}.
    Ports that the extraction lists beyond the labelled ones get nodes of their own."""
    sub = subckt_ports(netlist, top)
    conn: dict[str, str] = {}
    if not ports.get("phase"):
        raise SignoffError(f"{top}: no phase (EV) port")
    for p in ports["phase"]:
        conn[p] = nodes["phase"]
    for x, ps in ports["inputs"].items():
        if x not in nodes["inputs"]:
            raise SignoffError(f"{top}: input {x} has no bench node")
        for p in ps:
            conn[p] = nodes["inputs"][x]
    missing_in = sorted(set(nodes["inputs"]) - set(ports["inputs"]))
    if missing_in:
        raise SignoffError(f"{top}: inputs {missing_in} have no port")
    for p, v in ports.get("constants", {}).items():
        conn[p] = nodes["vdd"] if int(v) else nodes["vss"]
    for o in ports["outputs"]:
        conn[o] = nodes["outputs"][o]
    for p in ports["supplies"]["VDD"]:
        conn[p] = nodes["vdd"]
    for p in ports["supplies"]["VSS"]:
        conn[p] = nodes["vss"]
    absent = [p for p in conn if p not in sub]
    if absent:
        raise SignoffError(f"extracted {top} lacks the ports {absent}")
    k = 0
    for p in sub:
        if p not in conn:
            conn[p] = f"nc_{k}"
            k += 1
    return "X1 " + " ".join(conn[p] for p in sub) + f" {top}"


def deck(netlist: Path, top: str, corner: dict, h: dict, ports: dict, cycle_vecs: list[int],
         rises: list[dict[str, str]], t_pre: float, t_ev: float,
         step_ps: float | None = None) -> tuple[list[str], list[str]]:
    """One chunk: cycle 0 is the dummy, cycles 1.. the measured vectors. rises[c]: the rail of
    each output pair that rises in cycle c (Icarus). ports: the array's top-level ports by role
    (via_array.top_ports). step_ps: the maximum time step (spec [array_sim] step_ps unless
    given: the step study)."""
    s = spec.load()
    b = s["bench"]
    vdd = corner["vdd"]
    pt = phase_times(t_pre, t_ev, step_ps)
    T, tr = pt["cycle"], pt["ramp"]
    ins = h["inputs"]
    n = len(ins)
    L = sim.header(corner, [netlist], f"array bench {top} {corner['lib']}")
    L += [f"VVDD vdd 0 {vdd}"]
    evl = [(0.0, 0.0)]
    for k in range(len(cycle_vecs)):
        evl += [(k * T, 0.0), (k * T + t_pre, vdd)]
    L.append(f"VEV ev 0 {sim.pwl(evl, tr)}")
    used = [x for x in ins if x in ports["inputs"]]
    for i, x in enumerate(ins):
        if x not in ports["inputs"]:
            continue
        lv = [(k * T, vdd * ((v >> (n - 1 - i)) & 1)) for k, v in enumerate(cycle_vecs)]
        L.append(f"VX_{x} x_{x} 0 {sim.pwl(lv, tr)}")
    outs = list(ports["outputs"])
    L.append(instance_line(netlist, top, ports, {"phase": "ev", "inputs": {x: f"x_{x}" for x in used},
                                                 "outputs": {o: f"out_{o}" for o in outs}, "vdd": "vdd", "vss": "0"}))
    L += [f"CL_{o} out_{o} 0 {b['load_ff']}f" for o in outs]
    step = pt["step_ps"]
    L.append(".save v(ev) " + " ".join(f"v(out_{o})" for o in outs) + " i(vvdd)")
    L.append(f".tran {step}p {len(cycle_vecs) * T:.6e} 0 {step}p")
    th, hi, lo = b["delay_th"] * vdd, s["swing"]["high_min"] * vdd, s["swing"]["low_max"] * vdd
    names = []

    def meas(nm, text):
        L.append(f".meas tran {nm} {text}")
        names.append(nm)
    for c in range(1, len(cycle_vecs)):
        t0, t1 = c * T, c * T + t_pre
        for j, o in enumerate(outs):
            meas(f"pre{c}_{j}", f"FIND v(out_{o}) AT={t1 - pt['sample']:.6e}")
            meas(f"ev{c}_{j}", f"FIND v(out_{o}) AT={(c + 1) * T - pt['sample']:.6e}")
        for i, (o, _) in enumerate(pairs(h)):
            r, rp = rises[c][o], rises[c - 1][o]
            ev_up = f"TRIG v(ev) VAL={th:.6g} RISE=1 TD={t1:.6e}"
            meas(f"ed{c}_{i}", f"{ev_up} TARG v(out_{r}) VAL={th:.6g} RISE=1 TD={t1:.6e}")
            meas(f"sw{c}_{i}", f"{ev_up} TARG v(out_{r}) VAL={hi:.6g} RISE=1 TD={t1:.6e}")
            meas(f"pd{c}_{i}", f"TRIG v(ev) VAL={th:.6g} FALL=1 TD={t0:.6e} "
                               f"TARG v(out_{rp}) VAL={lo:.6g} FALL=1 TD={t0:.6e}")
        meas(f"qp{c}", f"INTEG i(vvdd) FROM={t0:.6e} TO={t1:.6e}")
        meas(f"qe{c}", f"INTEG i(vvdd) FROM={t1:.6e} TO={(c + 1) * T:.6e}")
    return L, names


def vector_text(v: int, order: list[str]) -> str:
    return " ".join(f"{x}={(v >> (len(order) - 1 - i)) & 1}" for i, x in enumerate(order))


def judge(m: dict[str, float | None], cycle_vecs: list[int], h: dict, outs: list[str], ref_v: dict,
          order: list[str], vdd: float, cname: str, t_pre: float, t_ev: float) -> tuple[list[dict], list[str]]:
    """One chunk's measurements judged: one row per measured vector (cycles 1..), with its
    samples digitised against [swing] and compared with Icarus for the same vector and phase,
    its times (ps) and charges (fC). A sample or charge missing from m, or a vector Icarus lacks,
    raises SignoffError; a time that is None (ngspice found no crossing) or that ends after its
    phase (the crossing of a later cycle) is a problem of that vector and no figure."""
    s = spec.load()
    dig = sim.Digit(s["swing"]["high_min"], s["swing"]["low_max"])
    pt = phase_times(t_pre, t_ev)
    th = spec.load()["bench"]["delay_th"]
    # the longest time each figure can take and still end inside its phase, before the sample
    room = {"eval_delay": t_ev - pt["ramp"] * th - pt["sample"], "swing": t_ev - pt["ramp"] * th - pt["sample"],
            "pre_discharge": t_pre - pt["ramp"] * (1 - th) - pt["sample"]}
    rows, problems = [], []

    def get(key, what):
        if key not in m:
            raise SignoffError(f"{cname}: no measurement {key} ({what})")
        return m[key]
    for c in range(1, len(cycle_vecs)):
        v, u = cycle_vecs[c], cycle_vecs[c - 1]
        vt = f"vector {v} ({vector_text(v, order)}, after {u})"
        row = {"vector": v, "previous": u, "agree": True}
        for phase, key in (("pre", "PRE"), ("ev", "EVAL")):
            volts = {}
            for j, o in enumerate(outs):
                x = get(f"{phase}{c}_{j}", f"{o} at the end of {key} of vector {v}")
                if x is None:
                    raise SignoffError(f"{cname}: sample {phase}{c}_{j} of vector {v} failed")
                volts[o] = x
            try:
                want = ref_v[(key, v)]
            except KeyError:
                raise SignoffError(f"{cname}: Icarus gives no {key} of vector {v}") from None
            bits = {o: dig(x, vdd) for o, x in volts.items()}
            ok = all(bits[o] == want.get(o) for o in outs)
            row[key] = {"volts": {o: round(x, 4) for o, x in volts.items()}, "ngspice": bits,
                        "icarus": {o: want.get(o) for o in outs}, "agree": ok}
            if not ok:
                row["agree"] = False
                problems.append(f"{cname}: {vt} {key}: ngspice "
                                + " ".join(f"{o}={bits[o]} ({volts[o]:.3f} V)" for o in outs)
                                + ", Icarus " + " ".join(f"{o}={want.get(o)}" for o in outs))
        rise = rising(ref_v, v, h, cname)
        prev = rising(ref_v, u, h, cname)
        for kind, tag in KINDS.items():
            row[kind + "_ps"] = {}
            for i, (o, _) in enumerate(pairs(h)):
                x = get(f"{tag}{c}_{i}", f"{kind} of {o} in vector {v}")
                rail = prev[o] if kind == "pre_discharge" else rise[o]
                if x is None or not 0 < x <= room[kind]:
                    row[kind + "_ps"][o] = None
                    row["agree"] = False
                    seen = ("no crossing" if x is None else f"the crossing only after {x * 1e12:.0f} ps" if x > 0
                            else f"the crossing {-x * 1e12:.0f} ps before EV's")
                    problems.append(f"{cname}: {vt}: {kind.replace('_', ' ')} of rail {rail}: {seen}, "
                                    f"the phase leaves {room[kind] * 1e12:.0f} ps")
                else:
                    row[kind + "_ps"][o] = round(x * 1e12, 2)
        q = {}
        for ph, tag in (("pre", "qp"), ("eval", "qe")):
            x = get(f"{tag}{c}", f"the charge of vector {v} in {ph}")
            if x is None:
                raise SignoffError(f"{cname}: charge {tag}{c} of vector {v} failed")
            q[ph] = round(-x * 1e15, 5)            # drawn from the source: -INTEG i(VVDD), fC
        q["cycle"] = round(q["pre"] + q["eval"], 5)
        row["charge_fc"] = q
        rows.append(row)
    return rows, problems


def worst_least(values: list[float], labels: list[str]) -> dict:
    """The greatest (worst) and least value with the label where each first occurs."""
    if not values or len(values) != len(labels):
        raise SignoffError(f"worst/least of {len(values)} values and {len(labels)} labels")
    i_hi = max(range(len(values)), key=lambda i: values[i])
    i_lo = min(range(len(values)), key=lambda i: values[i])
    return {"n": len(values), "worst": values[i_hi], "worst_at": labels[i_hi],
            "least": values[i_lo], "least_at": labels[i_lo]}


def _label(r: dict, o: str, h: dict) -> str:
    return f"vector {r['vector']} after {r['previous']}" + (f" ({o})" if len(h["outputs"]) > 1 else "")


def figures(rows: list[dict], h: dict) -> dict:
    """Per kind of time, the worst (greatest) and least over the vectors that have it (ps); the
    greatest and least sampled voltage of the rails Icarus gives high (high_v) and low (low_v)."""
    res = {}
    for kind in KINDS:
        vals, labs = [], []
        for r in rows:
            for o, x in r[kind + "_ps"].items():
                if x is not None:
                    vals.append(x)
                    labs.append(_label(r, o, h))
        res[kind + "_ps"] = worst_least(vals, labs) if vals else None
    # the sampled rails (V): those Icarus gives high at the end of evaluation (the least is the
    # worst) and those it gives low at the end of either phase (the greatest is the worst)
    for key, want, phases in (("high_v", "1", ("EVAL",)), ("low_v", "0", ("PRE", "EVAL"))):
        vals, labs = [], []
        for r in rows:
            for ph in phases:
                for o, x in r[ph]["volts"].items():
                    if r[ph]["icarus"][o] == want:
                        vals.append(x)
                        labs.append(f"vector {r['vector']} after {r['previous']} {ph} {o}")
        res[key] = worst_least(vals, labs) if vals else None
    return res


def energies(rows: list[dict], vdd: float) -> dict:
    """Energy (fJ = VDD x fC) per vector and phase: min, max, mean, NED, NSD per phase and per
    cycle (signoff.energy.spread)."""
    labs = [f"vector {r['vector']} after {r['previous']}" for r in rows]
    return {ph: {k: (round(x, 6) if isinstance(x, float) else x) for k, x in
                 energy.spread([vdd * r["charge_fc"][ph] for r in rows], labs).items()}
            for ph in ("pre", "eval", "cycle")}


def ceil_grid(x: float, grid: float) -> float:
    if not grid > 0:
        raise SignoffError(f"phase grid {grid} is not positive")
    return round(math.ceil(x / grid - 1e-9) * grid, 9)


def derive(rows: list[dict], h: dict) -> dict:
    """The shortest safe phases from the measuring pass's rows (spec [array_sim] margin,
    phase_grid_ns); raises SignoffError when a vector has no figure (nothing can be derived)."""
    a = spec.load()["array_sim"]
    th = spec.load()["bench"]["delay_th"]
    missing = [r["vector"] for r in rows for k in ("swing_ps", "pre_discharge_ps") if None in r[k].values()]
    if missing or not rows:
        raise SignoffError(f"no phases derived: vectors {sorted(set(missing))[:8]} have no time to swing or "
                           "pre-discharge time in the measuring pass")
    f = figures(rows, h)
    pt = phase_times(0.0, 0.0)
    k = 1 + a["margin"]
    ev = f["swing_ps"]["worst"] * 1e-12 * k + pt["ramp"] * th + pt["sample"]
    pre = f["pre_discharge_ps"]["worst"] * 1e-12 * k + pt["ramp"] * (1 - th) + pt["sample"]
    g = a["phase_grid_ns"]
    return {"ev_ns": ceil_grid(ev * 1e9, g), "pre_ns": ceil_grid(pre * 1e9, g),
            "from": {"swing_ps": f["swing_ps"], "pre_discharge_ps": f["pre_discharge_ps"]},
            "margin": a["margin"], "grid_ns": g}


def judge_balance(caps: dict[str, float | None], h: dict, limit: float) -> dict:
    """Each output pair's extracted net capacitances against limit (|C(O) - C(Obar)| / the larger,
    signoff.balance.mismatch); a miss is listed with both figures and does not fail the run. A
    pair without a positive figure raises SignoffError."""
    rows, misses = [], []
    for o, ob in pairs(h):
        co, cb = caps.get(o), caps.get(ob)
        if co is None or cb is None:
            raise SignoffError(f"extraction holds no capacitance for {o if co is None else ob}")
        mm = balance.mismatch(co, cb)
        r = {"pair": [o, ob], "c_ff": [co, cb], "mismatch": round(mm, 6), "ok": mm <= limit}
        rows.append(r)
        if not r["ok"]:
            misses.append(dict(r, text=balance.unbalanced(r, limit)))
    return {"limit": limit, "pairs": rows, "misses": misses}


def parse(text: str, names: list[str]) -> dict[str, float | None]:
    """ngspice's measurements: each one once, a number or None where ngspice reports that it
    failed (no crossing); one not printed at all raises (signoff.sim.parse_meas)."""
    return sim.parse_meas(text, names, failed_ok=True)


def run_pass(net: Path, top: str, h: dict, ports: dict, vecs: list[int], ref_v: dict, order: list[str],
             corners: list[str], t_pre: float, t_ev: float, work: Path, tag: str) -> dict:
    """One pass: every vector at each corner at phases (t_pre, t_ev), in chunks side by side."""
    a = spec.load()["array_sim"]
    chunks = split(vecs, int(a["chunks"]))
    outs = []
    for o, ob in pairs(h):
        outs += [o, ob]
    jobs = [(cn, j) for cn in corners for j in range(len(chunks))]

    def one(job):
        cn, j = job
        cyc = [chunks[j]["dummy"]] + chunks[j]["vectors"]
        rises = [rising(ref_v, v, h, cn) for v in cyc]
        corner = spec.corners()[cn]
        L, names = deck(net, top, corner, h, ports, cyc, rises, t_pre, t_ev)
        t0 = time.monotonic()
        timed = {nm for nm in names if nm.startswith(tuple(KINDS.values()))}
        text = sim.ngspice(L, work / tag / cn, f"array_{cn}_{j}", meas_may_fail=timed)
        secs = time.monotonic() - t0
        rows, probs = judge(parse(text, names), cyc, h, outs, ref_v, order, corner["vdd"], cn, t_pre, t_ev)
        return rows, probs, secs

    t0 = time.monotonic()
    got = sim.parallel(jobs, one, workers=max(1, min(int(a["jobs"]), len(jobs))))
    res = {"phases_ns": {"pre": round(t_pre * 1e9, 6), "ev": round(t_ev * 1e9, 6)}, "chunks": len(chunks),
           "corners": {}, "problems": [], "seconds": round(time.monotonic() - t0, 1)}
    for cn in corners:
        rows, secs = [], []
        for (c, j), (r, p, sec) in zip(jobs, got):
            if c == cn:
                rows += r
                res["problems"] += p
                secs.append(round(sec, 1))
        if sorted(r["vector"] for r in rows) != sorted(vecs):
            raise SignoffError(f"{tag} {cn}: the chunks hold {len(rows)} vectors, not the {len(vecs)} of the order")
        res["corners"][cn] = {"rows": rows, "figures": figures(rows, h), "ngspice_seconds": secs,
                              "agree": sum(r["agree"] for r in rows)}
    return res


def step_study(net: Path, top: str, h: dict, ports: dict, ref_v: dict, cyc: list[int], corner_name: str,
               t_pre: float, t_ev: float, steps: list[float], work: Path) -> dict[float, dict]:
    """The same cycles (cyc[0] the dummy) run at each maximum time step (ps), side by side:
    {step: {"meas": the measurements, "seconds": ngspice wall time}}."""
    corner = spec.corners()[corner_name]
    rises = [rising(ref_v, v, h, corner_name) for v in cyc]

    def one(step):
        L, names = deck(net, top, corner, h, ports, cyc, rises, t_pre, t_ev, step)
        timed = {nm for nm in names if nm.startswith(tuple(KINDS.values()))}
        t0 = time.monotonic()
        text = sim.ngspice(L, Path(work) / f"step_{step:g}", "step", meas_may_fail=timed)
        return {"meas": parse(text, names), "seconds": round(time.monotonic() - t0, 1)}
    a = spec.load()["array_sim"]
    return dict(zip(steps, sim.parallel(list(steps), one, workers=max(1, min(int(a["jobs"]), len(steps))))))


def compare_step(ref: dict, got: dict) -> tuple[list[dict], list[str]]:
    """Each time (ed, sw, pd: s) and charge (qp, qe) of a run at a larger step against the same
    measurement at the reference step: a time within max(limits resim_rel x ref, resim_abs_ps),
    a charge within resim_rel x ref. A measurement missing from either raises SignoffError; one
    that found no crossing is a problem."""
    lim = spec.limits()
    rows, problems = [], []
    keys = sorted(k for k in ref if k.startswith(tuple(KINDS.values()) + ("qp", "qe")))
    if not keys:
        raise SignoffError("step comparison: the reference run holds no times or charges")
    for k in keys:
        if k not in got:
            raise SignoffError(f"step comparison: no measurement {k} in the run at the larger step")
        r, g = ref[k], got[k]
        if r is None or g is None:
            problems.append(f"{k}: no crossing ({'reference' if r is None else 'larger step'})")
            continue
        is_time = not k.startswith(("qp", "qe"))
        tol = max(lim["resim_rel"] * abs(r), lim["resim_abs_ps"] * 1e-12) if is_time else lim["resim_rel"] * abs(r)
        ok = abs(g - r) <= tol
        rows.append({"name": k, "ref": r, "got": g, "tol": tol, "ok": ok})
        if not ok:
            unit, f = ("ps", 1e12) if is_time else ("fC", -1e15)
            problems.append(f"{k}: {g * f:.2f} {unit} at the larger step against {r * f:.2f} {unit} "
                            f"(allowed {tol * abs(f):.2f} {unit})")
    return rows, problems


def run(gds: Path, ref: Path, top: str, h: dict, funcs, order, verilog: Path, work: Path, ports: dict) -> dict:
    from ..mapping import arraycheck

    s = spec.load()
    a = s["array_sim"]
    work = Path(work).resolve()
    steps = {}
    ex = pex.extract(gds, top, work / "pex", ref)
    steps["extraction"] = ex["seconds"]
    net = Path(ex["netlist"])
    vecs = vectors(len(h["inputs"]), int(a["seed"]))
    outs = []
    for o, ob in pairs(h):
        outs += [o, ob]
    # Icarus on the emitted Verilog: every vector of the function, pre-discharge then evaluation
    t0 = time.monotonic()
    try:
        got = arraycheck.simulate(verilog, h["name"], order, list(h["outputs"]), work / "icarus")
    except arraycheck.ArrayCheckError as e:
        raise SignoffError(str(e)) from None
    steps["icarus"] = round(time.monotonic() - t0, 1)
    ref_v = {(ph, k): vals for ph, k, vals in got}
    caps = {o: ex["net_cap_ff"].get(o) for o in outs}
    res = {"extraction": {"netlist": str(net), "seconds": ex["seconds"], "devices": ex["devices"],
                          "output_net_cap_ff": caps},
           "balance": judge_balance(caps, h, float(a["balance_rel"])),
           "vectors": vecs, "step_ps": a["step_ps"], "seconds": steps}
    problems = []
    mp = run_pass(net, top, h, ports, vecs, ref_v, order, [a["derive_corner"]], a["measure_pre_ns"] * 1e-9,
                  a["measure_ev_ns"] * 1e-9, work, "measure")
    steps["measure"] = mp["seconds"]
    problems += [f"measuring pass: {p}" for p in mp["problems"]]
    res["measure"] = mp
    try:
        ph = derive(mp["corners"][a["derive_corner"]]["rows"], h)
    except SignoffError as e:
        ph = None
        res["phases"] = {"derived": False, "reason": str(e)}
        problems.append(str(e) + "; the checking pass did not run")
    if ph:
        res["phases"] = dict(ph, derived=True)
        cp = run_pass(net, top, h, ports, vecs, ref_v, order, list(a["corners"]), ph["pre_ns"] * 1e-9,
                      ph["ev_ns"] * 1e-9, work, "check")
        steps["check"] = cp["seconds"]
        problems += cp["problems"]
        for cn, c in cp["corners"].items():
            c["energy_fj"] = energies(c["rows"], spec.corners()[cn]["vdd"])
        res["check"] = cp
    res["problems"] = problems
    res["verdict"] = "fail" if problems else "pass"
    return res


def summary(sm: dict) -> str:
    """One line: vectors, phases, corners that agree, the balance misses."""
    ph = sm.get("phases", {})
    txt = f"{len(sm['vectors'])} vectors"
    if ph.get("derived"):
        txt += f"; phases pre-discharge {ph['pre_ns']:g} ns, evaluation {ph['ev_ns']:g} ns"
        txt += "; " + ", ".join(f"{cn} {c['agree']}/{len(c['rows'])} agree" for cn, c in sm["check"]["corners"].items())
    else:
        txt += "; no phases derived"
    mis = sm["balance"]["misses"]
    txt += (f"; O/Obar balance listed (not failed): " + "; ".join(m["text"] for m in mis)) if mis \
        else f"; O/Obar balance within {sm['balance']['limit']:g}"
    return txt
