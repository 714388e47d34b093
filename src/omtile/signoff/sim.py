"""ngspice benches on extracted netlists (one thread per ngspice run).

* logic: the protocol of the cell's table (each evaluation code with every data value, each
  after a pre-discharge) at each corner; the sampled outputs are digitised against the stated
  swing and compared with the Verilog model in Icarus; or the DC tests of a check = "dc" cell;
* char: the Liberty tables (delay, transition, internal energy), pin capacitance, leakage;
* resim / crosscheck: separate benches that rebuild figures another way (waveform dump and
  crossings computed here, AC capacitance) to compare with the Liberty and the reports.
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from .. import spec, tech
from .kit import SignoffError, need_tool, run, tool_timeout

# ---------------------------------------------------------------------------------------------
# deck plumbing


def prepare_dir(run_dir: Path) -> Path:
    """A run folder with the kit's .spiceinit, set to one ngspice thread."""
    run_dir.mkdir(parents=True, exist_ok=True)
    src = tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.exists():
        raise SignoffError(f"kit .spiceinit missing: {src}")
    text = src.read_text().rstrip() + "\nset num_threads=1\n"
    dst = run_dir / ".spiceinit"
    if dst.exists() and dst.read_text() == text:
        return run_dir
    # written to a temporary name and renamed, so that a run starting in the same folder
    # never reads a half-written file
    tmp = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, dst)
    return run_dir


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for raw in netlist.read_text(errors="replace").splitlines():
        t = raw.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            ports = t[2:]
            break
    else:
        raise SignoffError(f"subcircuit {cell} not found in {netlist}")
    return ports


def instance(name: str, cell: str, ports: list[str], conn: dict[str, str]) -> str:
    missing = [p for p in ports if p not in conn]
    if missing:
        raise SignoffError(f"no connection for ports {missing} of {cell}")
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def header(corner: dict, includes: list[Path], title: str) -> list[str]:
    return [f"* {title}", f".lib cornerMOSlv.lib {corner['lib']}",
            *[f".include {p.resolve()}" for p in includes],
            f".temp {corner['temp']}", f".options TEMP={corner['temp']} TNOM=27"]


def ngspice(deck: list[str], run_dir: Path, name: str, timeout: float | None = None) -> str:
    """Run one deck in batch mode; return its output. Any error line or exit code fails.
    The time-out is spec timeouts.ngspice_s unless given."""
    need_tool("ngspice")
    if timeout is None:
        timeout = tool_timeout("ngspice_s")
    prepare_dir(run_dir)
    f = run_dir / f"{name}.sp"
    f.write_text("\n".join(deck + [".end", ""]))
    log = run_dir / f"{name}.out"
    code, _ = run(["ngspice", "-b", f.name], cwd=run_dir, log=log, timeout=timeout,
                  env={"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if code != 0:
        raise SignoffError(f"ngspice exit {code} on {f}; see {log}")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "no error" not in ln.lower()]
    if bad:
        raise SignoffError(f"ngspice reported errors on {f}: {bad[:3]}")
    return text


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I)


_MEAS_FAILED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*failed", re.I)
_MEAS_FAIL_MSG = re.compile(r"measure\s+([a-z_][a-z0-9_]*)\b.*fail", re.I)


def parse_meas(text: str, names: list[str]) -> dict[str, float]:
    """Each requested measurement exactly once, as a number; a failed or missing one raises."""
    found: dict[str, float] = {}
    want = {n.lower() for n in names}
    for ln in text.splitlines():
        for rx in (_MEAS_FAILED, _MEAS_FAIL_MSG):
            f = rx.search(ln) if rx is _MEAS_FAIL_MSG else rx.match(ln)
            if f and f.group(1).lower() in want:
                raise SignoffError(f"measurement {f.group(1).lower()} failed")
        m = _MEAS.match(ln)
        if m and m.group(1).lower() in want:
            k = m.group(1).lower()
            if k in found:
                raise SignoffError(f"measurement {k} printed twice")
            found[k] = float(m.group(2))
    missing = sorted(want - set(found))
    if missing:
        raise SignoffError(f"measurements missing from ngspice output: {missing[:5]}")
    return found


def bench_instance(i: int, cell: str, ports: list[str], vdd: float, sources: dict[str, str],
                   inputs, outputs) -> tuple[list[str], dict]:
    """One cell instance with its own supplies and one source per input (nodes suffixed i);
    inputs and outputs from the cell's table (cell_inputs, cell_outputs).
    `sources` gives each input's source text; an input not named there is held at 0 V.
    Output nodes: o<i> for the first output, ob<i> for the second, out_<name><i> beyond."""
    lines = [f"VDD{i} vdd{i} 0 {vdd}", f"VSS{i} vss{i} 0 0"]
    conn = {"VDD": f"vdd{i}", "VSS": f"vss{i}"}
    for k, o in enumerate(outputs):
        conn[o] = (f"o{i}", f"ob{i}")[k] if k < 2 else f"out_{o.lower()}{i}"
    unknown = sorted(set(sources) - set(inputs))
    if unknown:
        raise SignoffError(f"sources for {unknown}, which are not inputs of {cell}")
    for p in inputs:
        conn[p] = f"{p.lower()}{i}"
        lines.append(f"V{p}{i} {conn[p]} 0 {sources.get(p, '0')}")
    lines.append(instance(str(i), cell, ports, conn))
    return lines, conn


def ramp_s(slew_ps: float) -> float:
    """Full 0-100 % ramp time (s) for a 20-80 % input slew."""
    b = spec.load()["bench"]
    return slew_ps * 1e-12 / (b["slew_hi"] - b["slew_lo"])


def pwl(levels: list[tuple[float, float]], ramp: float) -> str:
    """PWL for a signal that takes level v at time t (each change ramps over `ramp`)."""
    pts = [(0.0, levels[0][1])]
    cur = levels[0][1]
    for t, v in levels[1:]:
        if v == cur:
            continue
        pts.append((t, cur))
        pts.append((t + ramp, v))
        cur = v
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def parallel(jobs: list, fn, workers: int | None = None):
    """Run fn(job) for each job in threads, one per core: each job is one single-threaded
    ngspice process plus a little Python (threads, so no fork of a multi-threaded parent)."""
    n = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    if n == 1:
        return [fn(j) for j in jobs]
    with cf.ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(fn, jobs))


# ---------------------------------------------------------------------------------------------
# logic and swing


@dataclass
class Digit:
    high_min: float
    low_max: float

    def __call__(self, v: float, vdd: float) -> str:
        if v >= self.high_min * vdd:
            return "1"
        if v <= self.low_max * vdd:
            return "0"
        return "x"


def out_node(pin: str) -> str:
    """The bench node of an output pin."""
    return f"out_{pin.lower()}"


def logic_deck(netlist: Path, c: dict, corner: dict, vectors: list[dict]) -> tuple[list[str], list[str]]:
    """The logic bench of cell table c: one source per input (the table's inputs), the bench
    load on every output (node out_<pin>), each output sampled at the end of every step."""
    b = spec.load()["bench"]
    cell = c["name"]
    vdd = corner["vdd"]
    ph = b["phase_ns"] * 1e-9
    ports = subckt_ports(netlist, cell)
    ins, outs = spec.inputs(c), spec.outputs(c)
    sup = [q for q in c["ports"] if q not in ins and q not in outs]
    deck = header(corner, [netlist], f"logic bench {cell} {corner['lib']}")
    deck += [f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    tr = ramp_s(b["input_slew_ps"])
    for pin in ins:
        lv = [(k * ph, vdd * int(v[pin])) for k, v in enumerate(vectors)]
        deck.append(f"V{pin} in_{pin} 0 {pwl(lv, tr)}")
    conn = {p: f"in_{p}" for p in ins}
    conn.update({p: out_node(p) for p in outs})
    conn.update({p: p.lower() for p in sup})          # VDD, VSS: the supply nodes above
    deck.append(instance("1", cell, ports, conn))
    deck += [f"CL{p} {out_node(p)} 0 {b['load_ff']}f" for p in outs]
    deck.append(f".tran {b['step_ps']}p {len(vectors) * ph:.6e} 0 {b['step_ps']}p")
    names = []
    for k in range(len(vectors)):
        t = (k + 1) * ph - b["sample_steps_before_end"] * b["step_ps"] * 1e-12
        for j, p in enumerate(outs):
            deck.append(f".meas tran o{j}_{k} FIND v({out_node(p)}) AT={t:.6e}")
            names.append(f"o{j}_{k}")
    return deck, names


def run_logic(netlist: Path, c: dict, corner_name: str, vectors: list[dict], run_dir: Path) -> list[dict]:
    """Sampled output voltages at the end of each step: [{<output>: v}]."""
    corner = spec.corners()[corner_name]
    deck, names = logic_deck(netlist, c, corner, vectors)
    out = ngspice(deck, run_dir, f"logic_{corner_name}")
    m = parse_meas(out, names)
    outs = spec.outputs(c)
    return [{p: m[f"o{j}_{k}"] for j, p in enumerate(outs)} for k in range(len(vectors))]


def digitise(samples: list[dict], vdd: float, c: dict) -> list[dict]:
    """Each sample as 0, 1 or x against the cell's stated swing."""
    s = spec.swing(c)
    d = Digit(s["high_min"], s["low_max"])
    return [{k: d(v, vdd) for k, v in smp.items()} for smp in samples]


def swing_summary(samples: list[dict], vectors: list[dict], vdd: float, c: dict) -> dict:
    """Worst rails, as fractions of VDD, over the cell's dual-rail output pairs: the lowest high
    rail and the highest low rail at the end of evaluation, and the highest rail at the end of
    pre-discharge; judged against the cell's stated swing."""
    pairs = spec.output_pairs(c)
    if not pairs:
        raise SignoffError(f"{c['name']}: no dual-rail output pair to judge the swing on")
    hi, lo, pre = [], [], []
    for smp, vec in zip(samples, vectors, strict=True):
        for t, f in pairs:
            if vec["phase"] == "pre":
                pre += [smp[t] / vdd, smp[f] / vdd]
            else:
                hi.append(max(smp[t], smp[f]) / vdd)
                lo.append(min(smp[t], smp[f]) / vdd)
    if not hi or not pre:
        raise SignoffError("swing summary needs evaluation and pre-discharge samples")
    s = spec.swing(c)
    res = {"eval_high_min": round(min(hi), 4), "eval_low_max": round(max(lo), 4),
           "pre_max": round(max(pre), 4)}
    res["ok"] = (res["eval_high_min"] >= s["high_min"] and res["eval_low_max"] <= s["low_max"]
                 and res["pre_max"] <= s["low_max"])
    return res


def swing_problems(sw: dict, c: dict) -> list[str]:
    """The swing figures past the cell's stated swing, each named with its figure and limit."""
    s = spec.swing(c)
    out = []
    if sw["eval_high_min"] < s["high_min"]:
        out.append(f"swing: lowest high rail at the end of evaluation {sw['eval_high_min']} VDD < {s['high_min']} VDD")
    if sw["eval_low_max"] > s["low_max"]:
        out.append(f"swing: highest low rail at the end of evaluation {sw['eval_low_max']} VDD > {s['low_max']} VDD")
    if sw["pre_max"] > s["low_max"]:
        out.append(f"swing: highest rail at the end of pre-discharge {sw['pre_max']} VDD > {s['low_max']} VDD")
    return out


# ---------------------------------------------------------------------------------------------
# DC test of a cell with check = "dc" (no logic): each entry an operating point


def dc_entries(c: dict) -> list[dict]:
    """The cell's stated DC tests, checked: [{"inputs": {pin: level}, "expect": {pin: [lo, hi]}}]
    (levels and bounds in fractions of VDD); an entry may also (a cell with no outputs: only)
    give max_supply_na, the most current (nA, either sign) the VDD source may deliver."""
    ents = c.get("dc")
    if not ents:
        raise SignoffError(f"{c['name']}: check = \"dc\" but the table has no dc entries")
    ins, outs = spec.inputs(c), spec.outputs(c)
    for k, e in enumerate(ents):
        bad = [p for p in e.get("inputs", {}) if p not in ins]
        if bad:
            raise SignoffError(f"{c['name']} dc[{k}]: {bad} are not inputs")
        _dc_supply_limit(c, k, e)
        if not e.get("expect") and "max_supply_na" not in e:
            raise SignoffError(f"{c['name']} dc[{k}]: no expected output and no max_supply_na")
        for p, rng in e.get("expect", {}).items():
            if p not in outs:
                raise SignoffError(f"{c['name']} dc[{k}]: {p} is not an output")
            if len(rng) != 2 or not rng[0] <= rng[1]:
                raise SignoffError(f"{c['name']} dc[{k}]: expect {p} = {rng} is not [lo, hi]")
    return ents


def _dc_supply_limit(c: dict, k: int, e: dict) -> float | None:
    """An entry's max_supply_na, checked (a number >= 0), or None."""
    if "max_supply_na" not in e:
        return None
    v = e["max_supply_na"]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v >= 0:
        raise SignoffError(f"{c['name']} dc[{k}]: max_supply_na = {v!r} is not a number >= 0")
    return float(v)


def _dc_supply_rows(c: dict, ents: list[dict], m: dict, corner_name: str) -> tuple[list, list]:
    """The supply-current rows and problems of the entries that give max_supply_na."""
    rows, problems = [], []
    for k, e in enumerate(ents):
        lim = _dc_supply_limit(c, k, e)
        if lim is None:
            continue
        i_na = -m[f"idd{k}"] * 1e9           # current delivered by the VDD source
        ok = abs(i_na) <= lim
        rows.append({"entry": k, "inputs": e.get("inputs", {}), "supply": "VDD", "i_na": i_na,
                     "max_na": lim, "ok": ok})
        if not ok:
            problems.append(f"dc[{k}] {corner_name} inputs {e.get('inputs', {})}: supply current I(VDD) = "
                            f"{i_na:.4g} nA, more than max_supply_na {lim:g} nA")
    return rows, problems


def run_dc(netlist: Path, c: dict, corner_name: str, run_dir: Path) -> dict:
    """The cell's DC tests at one corner: one instance per entry (own supplies and sources), its
    outputs at the operating point (a transient of constant sources, spec bench dc_tran_ns at
    dc_step_ps, sampled at dc_sample_ns, each output loaded with the bench load). Returns the
    voltages and the problems."""
    corner = spec.corners()[corner_name]
    b = spec.load()["bench"]
    cell = c["name"]
    vdd = corner["vdd"]
    ents = dc_entries(c)
    ports = subckt_ports(netlist, cell)
    ins, outs = spec.inputs(c), spec.outputs(c)
    deck = header(corner, [netlist], f"DC test {cell} {corner['lib']}")
    names = []
    for k, e in enumerate(ents):
        conn = {"VDD": f"vdd{k}", "VSS": f"vss{k}"}
        deck += [f"VDD{k} vdd{k} 0 {vdd}", f"VSS{k} vss{k} 0 0"]
        for p in ins:
            conn[p] = f"in{k}_{p.lower()}"
            deck.append(f"V{p}{k} {conn[p]} 0 {vdd * float(e.get('inputs', {}).get(p, 0))}")
        for j, p in enumerate(outs):
            conn[p] = f"out{k}_{p.lower()}"
            deck.append(f"CL{k}_{j} {conn[p]} 0 {b['load_ff']}f")
        deck.append(instance(f"D{k}", cell, ports, conn))
        for j, p in enumerate(outs):
            if p in e.get("expect", {}):
                deck.append(f".meas tran dc{k}_{j} FIND v({conn[p]}) AT={b['dc_sample_ns']}n")
                names.append(f"dc{k}_{j}")
        if "max_supply_na" in e:
            deck.append(f".meas tran idd{k} FIND i(VDD{k}) AT={b['dc_sample_ns']}n")
            names.append(f"idd{k}")
    deck.append(f".tran {b['dc_step_ps']}p {b['dc_tran_ns']}n")   # constant sources, held
    out = ngspice(deck, run_dir, f"dc_{corner_name}")
    m = parse_meas(out, names)
    rows, problems = [], []
    for k, e in enumerate(ents):
        for j, p in enumerate(outs):
            if p not in e.get("expect", {}):
                continue
            v = m[f"dc{k}_{j}"] / vdd
            lo, hi = e["expect"][p]
            ok = lo <= v <= hi
            rows.append({"entry": k, "inputs": e.get("inputs", {}), "pin": p, "v_vdd": round(v, 4),
                         "expect": [lo, hi], "ok": ok})
            if not ok:
                problems.append(f"dc[{k}] {corner_name} inputs {e.get('inputs', {})}: {p} = {v:.4f} VDD "
                                f"outside [{lo}, {hi}] VDD")
    srows, sprob = _dc_supply_rows(c, ents, m, corner_name)
    return {"points": rows, "problems": problems + sprob, **({"supply": srows} if srows else {})}


# ---------------------------------------------------------------------------------------------
# characterisation: the arcs of the cell's spec table ([cells.<name>] arcs)


def cell_inputs(cell_table: dict) -> list[str]:
    return spec.inputs(cell_table)


def cell_outputs(cell_table: dict) -> list[str]:
    return spec.outputs(cell_table)


def spec_arcs(cell_table: dict) -> list[dict]:
    """The arcs of a cell's table, checked: related/partner are inputs, out an output, the
    hold names inputs other than the switching ones with levels 0/1, the sense is one of
    positive_unate/negative_unate, no (related, out, when) twice."""
    ins, outs = cell_inputs(cell_table), cell_outputs(cell_table)
    arcs = cell_table.get("arcs")
    if not arcs:
        raise SignoffError(f"cell {cell_table.get('name')}: no arcs in its spec table")
    seen = set()
    for k, a in enumerate(arcs):
        what = f"cell {cell_table.get('name')} arc {k}"
        for key in ("related", "out", "hold", "when", "sense"):
            if key not in a:
                raise SignoffError(f"{what}: no {key}")
        sw = [a["related"]] + ([a["partner"]] if "partner" in a else [])
        if any(p not in ins for p in sw):
            raise SignoffError(f"{what}: {sw} are not all inputs of the cell")
        if a["out"] not in outs:
            raise SignoffError(f"{what}: {a['out']} is not an output of the cell")
        bad = [p for p, v in a["hold"].items() if p not in ins or p in sw or v not in (0, 1)]
        if bad:
            raise SignoffError(f"{what}: hold {bad} is not a 0/1 level of another input")
        if a["sense"] not in ("positive_unate", "negative_unate"):
            raise SignoffError(f"{what}: sense {a['sense']!r}")
        key = (a["related"], a["out"], a["when"])
        if key in seen:
            raise SignoffError(f"{what}: {key} twice")
        seen.add(key)
    return arcs


def _stimulus_key(a: dict) -> tuple:
    """Arcs with the same switching pins and the same held levels share one stimulus."""
    sw = frozenset([a["related"]] + ([a["partner"]] if "partner" in a else []))
    return sw, tuple(sorted(a["hold"].items()))


def arc_groups(cell_table: dict) -> list[list[dict]]:
    """The spec arcs grouped by stimulus, in the spec's order; the first arc of a group
    defines the stimulus (its related pin rises first)."""
    groups: dict[tuple, list[dict]] = {}
    for a in spec_arcs(cell_table):
        groups.setdefault(_stimulus_key(a), []).append(a)
    return list(groups.values())


def _arc_window() -> tuple[float, float, float]:
    """(rise start, fall start, stop) in s for a characterisation transient, spec bench
    char_window (multiples of char_phase_ns); the first half-cycle energy window is
    [rise/2, (rise + fall)/2], the second [(rise + fall)/2, stop] (the same convention as the
    independent bench in xcheck)."""
    b = spec.load()["bench"]
    ph, w = b["char_phase_ns"] * 1e-9, b["char_window"]
    return ph * w["rise"], ph * w["fall"], ph * w["stop"]


def _edges(sense: str) -> dict[str, str]:
    """Output edge -> the related pin's edge that causes it."""
    return ({"RISE": "RISE", "FALL": "FALL"} if sense == "positive_unate"
            else {"RISE": "FALL", "FALL": "RISE"})


def group_sources(group: list[dict], vdd: float, slew_ps: float) -> dict[str, str]:
    """Source text for each driven input of one stimulus (an input not named: 0 V)."""
    first = group[0]
    t_r, t_f, _ = _arc_window()
    tr = ramp_s(slew_ps)
    srcs = {p: f"{vdd * v}" for p, v in first["hold"].items()}
    srcs[first["related"]] = pwl([(0, 0), (t_r, vdd), (t_f, 0)], tr)
    if "partner" in first:
        srcs[first["partner"]] = pwl([(0, vdd), (t_r, 0), (t_f, vdd)], tr)
    return srcs


def _group_name(group: list[dict]) -> str:
    a = group[0]
    hold = "".join(f"{p}{v}" for p, v in sorted(a["hold"].items()))
    return f"{a['related']}{'_' + a['partner'] if 'partner' in a else ''}_{hold}"


def char_deck(netlist: Path, cell: str, corner: dict, group: list[dict], points: list[tuple[float, float]],
              cell_table: dict | None = None):
    """One deck for one stimulus, one cell instance per (slew, load) point, each with its own
    sources; the load on every output. Measures each arc's delays and transitions and the
    energy of each half cycle."""
    ct = cell_table or spec.cell(cell)
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell)
    t_r, t_f, t_stop = _arc_window()
    deck = header(corner, [netlist], f"char {_group_name(group)} {corner['lib']}")
    names = []
    lo, hi, dth = b["slew_lo"], b["slew_hi"], b["delay_th"]
    half = dth * vdd
    ins, outs = cell_inputs(ct), cell_outputs(ct)
    for i, (slew, load) in enumerate(points):
        lines, conn = bench_instance(i, cell, ports, vdd, group_sources(group, vdd, slew), ins, outs)
        deck += lines
        for o in outs:
            deck.append(f"CL{o}{i} {conn[o]} 0 {load}f")
        for k, a in enumerate(group):
            inp, o = conn[a["related"]], conn[a["out"]]
            e = _edges(a["sense"])
            deck += [
                f".meas tran dr{i}_{k} TRIG v({inp}) VAL={half} {e['RISE']}=1 TARG v({o}) VAL={half} RISE=1",
                f".meas tran df{i}_{k} TRIG v({inp}) VAL={half} {e['FALL']}=1 TARG v({o}) VAL={half} FALL=1",
                f".meas tran tr{i}_{k} TRIG v({o}) VAL={lo * vdd} RISE=1 TARG v({o}) VAL={hi * vdd} RISE=1",
                f".meas tran tf{i}_{k} TRIG v({o}) VAL={hi * vdd} FALL=1 TARG v({o}) VAL={lo * vdd} FALL=1",
                # the output's rising 50 % crossing: which half cycle it rises in
                f".meas tran or{i}_{k} WHEN v({o})={half} RISE=1",
            ]
            names += [f"dr{i}_{k}", f"df{i}_{k}", f"tr{i}_{k}", f"tf{i}_{k}", f"or{i}_{k}"]
        # energy delivered by every source of this instance over each half of the cycle
        deck += [
            f".meas tran e1_{i} INTEG par('-({_power_expr(i, ins)})') FROM={t_r * 0.5:.6e} TO={(t_r + t_f) / 2:.6e}",
            f".meas tran e2_{i} INTEG par('-({_power_expr(i, ins)})') FROM={(t_r + t_f) / 2:.6e} TO={t_stop:.6e}",
        ]
        names += [f"e1_{i}", f"e2_{i}"]
    deck.append(f".tran {b['step_ps']}p {t_stop:.6e} 0 {b['step_ps']}p")
    return deck, names


def _power_expr(i: int, inputs) -> str:
    # every source of the instance: the supply and each input (the switching ones carry the
    # charge of a pass cell; the static ones are included so that nothing is left out)
    terms = [f"v(vdd{i})*i(VDD{i})"]
    for p in inputs:
        terms.append(f"v({p.lower()}{i})*i(V{p}{i})")
    return "+".join(terms)


def _char_job(job):
    netlist, cell, corner_name, gi, points, run_dir, ct = job
    corner = spec.corners()[corner_name]
    group = arc_groups(ct)[gi]
    deck, names = char_deck(Path(netlist), cell, corner, group, points, ct)
    out = ngspice(deck, Path(run_dir), f"char_{corner_name}_{_group_name(group)}")
    return parse_meas(out, names)


def group_arcs(group: list[dict], m: dict, slews: list[float], loads: list[float], vdd: float) -> list[dict]:
    """The Liberty data of each arc of one stimulus from its measurements (ps, fJ).

    Internal energy of a half cycle: the energy from all sources minus 0.5*C*VDD^2 for each
    output that switches, split equally among the group's arcs; an arc's rise_energy is the
    half cycle in which its output rises."""
    t_r, t_f, _ = _arc_window()
    mid = (t_r + t_f) / 2
    n_out = len({a["out"] for a in group})
    arcs = []
    for k, a in enumerate(group):
        tab = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                   "rise_energy_fj", "fall_energy_fj")}
        for si, _s in enumerate(slews):
            rows = {key: [] for key in tab}
            for li, load in enumerate(loads):
                i = si * len(loads) + li
                e_load = 0.5 * load * 1e-15 * vdd * vdd
                halves = [(m[f"e{h}_{i}"] - n_out * e_load) / len(group) for h in (1, 2)]
                rise_first = m[f"or{i}_{k}"] < mid
                e_rise, e_fall = (halves[0], halves[1]) if rise_first else (halves[1], halves[0])
                rows["cell_rise"].append(round(m[f"dr{i}_{k}"] * 1e12, 3))
                rows["cell_fall"].append(round(m[f"df{i}_{k}"] * 1e12, 3))
                rows["rise_transition"].append(round(m[f"tr{i}_{k}"] * 1e12, 3))
                rows["fall_transition"].append(round(m[f"tf{i}_{k}"] * 1e12, 3))
                rows["rise_energy_fj"].append(round(e_rise * 1e15, 6))
                rows["fall_energy_fj"].append(round(e_fall * 1e15, 6))
            for key in tab:
                tab[key].append(rows[key])
        entry = {"related_pin": a["related"], "pin": a["out"], "timing_sense": a["sense"],
                 "when": a["when"], **tab}
        if "partner" in a:
            entry["partner"] = a["partner"]
        arcs.append(entry)
    return arcs


def characterise(netlist: Path, cell: str, corner_name: str, run_dir: Path, area_um2: float,
                 cell_table: dict | None = None) -> dict:
    """The Liberty data of one corner, in the views module's JSON format (ps, fF, fJ)."""
    ct = cell_table or spec.cell(cell)
    b = spec.load()["bench"]
    corner = spec.corners()[corner_name]
    vdd = corner["vdd"]
    slews, loads = b["slews_ps"], b["loads_ff"]
    points = [(s, l) for s in slews for l in loads]
    groups = arc_groups(ct)
    jobs = [(str(netlist), cell, corner_name, gi, points, str(run_dir), ct) for gi in range(len(groups))]
    results = parallel(jobs, _char_job)
    by_key = {}
    for group, m in zip(groups, results):
        for a in group_arcs(group, m, slews, loads, vdd):
            by_key[(a["related_pin"], a["pin"], a["when"])] = a
    arcs = [by_key[(a["related"], a["out"], a["when"])] for a in spec_arcs(ct)]   # the spec's order
    caps, leak = pin_caps_and_leakage(netlist, cell, corner_name, run_dir, ct)
    return {"cell": cell, "corner": corner_name, "process": corner["lib"], "vdd": vdd,
            "temp": corner["temp"], "liberty_name": corner["liberty"], "area_um2": area_um2,
            "slews_ps": slews, "loads_ff": loads, "pin_cap_ff": caps, "arcs": arcs,
            "leakage_nw": leak, "conventions": dict(spec.load()["characterisation"])}


def pin_cap_deck(netlist: Path, cell: str, corner: dict, cell_table: dict) -> tuple[list[str], list[str], list[str]]:
    """Input capacitance by charge: one instance per input, the pin ramped 0 -> VDD at the
    bench input slew with the levels of the cell's pin_cap_hold, both outputs unloaded."""
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell)
    ins, outs = cell_inputs(cell_table), cell_outputs(cell_table)
    holds = cell_table["pin_cap_hold"]
    deck = header(corner, [netlist], f"pin capacitance {corner['lib']}")
    names = []
    t_r, t_f, _ = _arc_window()
    for i, pin in enumerate(ins):
        if pin not in holds:
            raise SignoffError(f"cell {cell}: no pin_cap_hold for input {pin}")
        srcs = {p: f"{vdd * v}" for p, v in holds[pin].items()}
        srcs[pin] = pwl([(0, 0), (t_r, vdd)], ramp_s(b["input_slew_ps"]))
        lines, _conn = bench_instance(i, cell, ports, vdd, srcs, ins, outs)
        deck += lines
        deck.append(f".meas tran q{i} INTEG i(V{pin}{i}) FROM={t_r * 0.5:.6e} TO={t_f:.6e}")
        names.append(f"q{i}")
    deck.append(f".tran {b['step_ps']}p {t_f:.6e} 0 {b['step_ps']}p")
    return deck, names, ins


def pin_caps_and_leakage(netlist: Path, cell: str, corner_name: str, run_dir: Path,
                         cell_table: dict | None = None):
    """Input capacitance (fF) of every input (see pin_cap_deck and the spec's
    [characterisation] pin_cap) and the leakage (see leakage)."""
    ct = cell_table or spec.cell(cell)
    corner = spec.corners()[corner_name]
    vdd = corner["vdd"]
    deck, names, pins = pin_cap_deck(netlist, cell, corner, ct)
    out = ngspice(deck, run_dir, f"pincap_{corner_name}")
    m = parse_meas(out, names)
    caps = {pin: round(-m[f"q{i}"] / vdd * 1e15, 4) for i, pin in enumerate(pins)}
    leak = leakage(netlist, cell, corner_name, run_dir, ct)
    return caps, leak


def leakage_states(cell_table: dict) -> list[dict[str, int]]:
    """The evaluation states of the cell's protocol (each evaluation code of its table with every
    data value, a dual-rail data pair complementary; logic.vectors_all), as input levels."""
    from .logic import LogicError, vectors_all
    ins = cell_inputs(cell_table)
    try:
        steps = vectors_all(cell_table, predischarge_first=False)
    except (LogicError, KeyError) as e:
        raise SignoffError(f"cell {cell_table.get('name')}: no evaluation states from its protocol: {e}") from None
    return [{p: st[p] for p in ins} for st in steps]


def leakage(netlist: Path, cell: str, corner_name: str, run_dir: Path,
            cell_table: dict | None = None) -> float:
    """Mean static power (nW) over the evaluation states of the cell's protocol
    (leakage_states; constant sources held for spec bench leak_tran_ns, read at
    leak_sample_ns)."""
    ct = cell_table or spec.cell(cell)
    corner = spec.corners()[corner_name]
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell)
    ins, outs = cell_inputs(ct), cell_outputs(ct)
    deck = header(corner, [netlist], f"leakage {corner['lib']}")
    names = []
    for k, lv in enumerate(leakage_states(ct)):
        lines, _conn = bench_instance(k, cell, ports, vdd, {p: f"{vdd * v}" for p, v in lv.items()}, ins, outs)
        deck += lines
        terms = [f"v(vdd{k})*i(VDD{k})"] + [f"v({p.lower()}{k})*i(V{p}{k})" for p in lv]
        deck.append(f".meas tran p{k} FIND par('-({'+'.join(terms)})') AT={b['leak_sample_ns']}n")
        names.append(f"p{k}")
    deck.append(f".tran {b['leak_step_ps']}p {b['leak_tran_ns']}n")  # constant sources, held
    out = ngspice(deck, run_dir, f"leak_{corner_name}")
    m = parse_meas(out, names)
    vals = [m[n] * 1e9 for n in names]
    return round(sum(vals) / len(vals), 6)


DELAY_TABLES = ("cell_rise", "cell_fall")


def judge_char(char: dict) -> list[str]:
    """Problems of one corner's characterised values (empty: none). Every pin capacitance is a
    finite number >= 0; every delay table is finite and non-decreasing in load at each input
    slew (a pass path driving more load is never faster). The transition tables are not
    judged for order: through a pass gate a slow input edge sets the output edge, and the
    measured output transition at the largest slews dips with load by a few ps."""
    import math
    out = []
    for pin, c in char["pin_cap_ff"].items():
        if not (isinstance(c, (int, float)) and math.isfinite(c) and c >= 0):
            out.append(f"pin {pin}: capacitance {c} fF is not a non-negative number")
    loads = char["loads_ff"]
    for a in char["arcs"]:
        for kind in DELAY_TABLES:
            for si, row in enumerate(a[kind]):
                if len(row) != len(loads) or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in row):
                    out.append(f"{a['related_pin']}->{a['pin']} {kind} slew {char['slews_ps'][si]} ps: "
                               f"row {row} is not {len(loads)} finite numbers")
                    continue
                for li in range(1, len(row)):
                    if row[li] < row[li - 1]:
                        out.append(f"{a['related_pin']}->{a['pin']} {kind} slew {char['slews_ps'][si]} ps: "
                                   f"{row[li]} ps at {loads[li]} fF < {row[li - 1]} ps at {loads[li - 1]} fF "
                                   "(delay falls with load)")
    return out


def judge_char_files(files: dict[str, str]) -> dict:
    """The char step's result: each corner's characterisation file judged (judge_char)."""
    import json
    problems = {c: judge_char(json.loads(Path(f).read_text())) for c, f in files.items()}
    return {"verdict": "fail" if any(problems.values()) else "pass", "files": files,
            "problems": problems}


def interp2(xs: list[float], ys: list[float], table: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation (and linear extrapolation) in a [x][y] table."""
    def seg(v, axis):
        if len(axis) == 1:
            return 0, 0, 0.0
        j = max(0, min(len(axis) - 2, next((k for k in range(len(axis) - 1) if v <= axis[k + 1]), len(axis) - 2)))
        return j, j + 1, (v - axis[j]) / (axis[j + 1] - axis[j])
    i0, i1, fx = seg(x, xs)
    j0, j1, fy = seg(y, ys)
    a = table[i0][j0] * (1 - fy) + table[i0][j1] * fy
    b = table[i1][j0] * (1 - fy) + table[i1][j1] * fy
    return a * (1 - fx) + b * fx
