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


_SLOTS_LOCK = threading.Lock()
_SLOTS: list[threading.BoundedSemaphore] = []


def ngspice_slots() -> threading.BoundedSemaphore:
    """The process-wide bound on ngspice runs at once (spec flow.ngspice_jobs; 0: one per core),
    shared by every step and cell that runs side by side in this process."""
    with _SLOTS_LOCK:
        if not _SLOTS:
            n = int(spec.load()["flow"]["ngspice_jobs"]) or (os.cpu_count() or 1)
            _SLOTS.append(threading.BoundedSemaphore(max(1, n)))
        return _SLOTS[0]


def ngspice(deck: list[str], run_dir: Path, name: str, timeout: float | None = None,
            meas_may_fail: set[str] | frozenset = frozenset()) -> str:
    """Run one deck in batch mode; return its output. Any error line or exit code fails, apart
    from ngspice's "Error: measure <name> ..." line of a measurement named in meas_may_fail (a
    crossing that a bench reads as a finding, parse_meas(failed_ok=True)).
    The time-out is spec timeouts.ngspice_s unless given (counted from the run's start, not
    from the wait for a free slot)."""
    need_tool("ngspice")
    if timeout is None:
        timeout = tool_timeout("ngspice_s")
    prepare_dir(run_dir)
    f = run_dir / f"{name}.sp"
    f.write_text("\n".join(deck + [".end", ""]))
    log = run_dir / f"{name}.out"
    with ngspice_slots():
        code, _ = run(["ngspice", "-b", f.name], cwd=run_dir, log=log, timeout=timeout,
                      env={"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if code != 0:
        raise SignoffError(f"ngspice exit {code} on {f}; see {log}")
    may = {n.lower() for n in meas_may_fail}
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "no error" not in ln.lower()
           and not ((f := _MEAS_ERROR.match(ln)) and f.group(1).lower() in may)]
    if bad:
        raise SignoffError(f"ngspice reported errors on {f}: {bad[:3]}")
    return text


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I)


_MEAS_FAILED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*failed", re.I)
_MEAS_FAIL_MSG = re.compile(r"measure\s+([a-z_][a-z0-9_]*)\b.*fail", re.I)
_MEAS_ERROR = re.compile(r"^\s*error:\s*measure\s+([a-z_][a-z0-9_]*)\b", re.I)
_MEAS_TRAN_FAILED = re.compile(r"^\s*\.meas\w*\s+tran\s+([a-z_][a-z0-9_]*)\b.*\bfailed!?\s*$", re.I)


def parse_meas(text: str, names: list[str], failed_ok: bool = False) -> dict[str, float]:
    """Each requested measurement exactly once, as a number; a failed or missing one raises.
    failed_ok: a measurement that ngspice reports as failed is None instead (a bench that reads
    "no crossing" as a finding); one neither printed nor reported failed still raises."""
    found: dict[str, float] = {}
    failed: set[str] = set()
    want = {n.lower() for n in names}
    for ln in text.splitlines():
        for rx in (_MEAS_FAILED, _MEAS_FAIL_MSG) + ((_MEAS_ERROR, _MEAS_TRAN_FAILED) if failed_ok else ()):
            f = rx.search(ln) if rx is _MEAS_FAIL_MSG else rx.match(ln)
            if f and f.group(1).lower() in want:
                if not failed_ok:
                    raise SignoffError(f"measurement {f.group(1).lower()} failed")
                failed.add(f.group(1).lower())
        m = _MEAS.match(ln)
        if m and m.group(1).lower() in want:
            k = m.group(1).lower()
            if k in found:
                raise SignoffError(f"measurement {k} printed twice")
            found[k] = float(m.group(2))
    both = sorted(failed & set(found))
    if both:
        raise SignoffError(f"measurements both printed and reported failed: {both[:5]}")
    missing = sorted(want - set(found) - failed)
    if missing:
        raise SignoffError(f"measurements missing from ngspice output: {missing[:5]}")
    return {**found, **{k: None for k in failed}}


def bench_instance(i: int, cell: str, ports: list[str], vdd: float, sources: dict[str, str],
                   inputs, outputs, supplies: tuple[str, str] = ("VDD", "VSS")) -> tuple[list[str], dict]:
    """One cell instance with its own supplies and one source per input (nodes suffixed i);
    inputs, outputs and the (power, ground) ports from the cell's table (cell_inputs,
    cell_outputs, spec.power_ground). Bench nodes vdd<i>, vss<i> and sources VDD<i>, VSS<i>
    whatever the ports are called.
    `sources` gives each input's source text; an input not named there is held at 0 V.
    Output nodes: o<i> for the first output, ob<i> for the second, out_<name><i> beyond."""
    lines = [f"VDD{i} vdd{i} 0 {vdd}", f"VSS{i} vss{i} 0 0"]
    conn = {supplies[0]: f"vdd{i}", supplies[1]: f"vss{i}"}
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


def schematic_netlist(cdl: Path, out: Path) -> Path:
    """A netlist ngspice can simulate from a cell's schematic (SPICE, M devices): each
    `M<name> d g s b <model> <params>` line becomes `XM<name> d g s b <model> <params>` (the kit's
    devices are subcircuits), every other line kept as it stands. For benches before a layout
    exists (no parasitics); the flow itself runs on the extracted netlist. A device whose model is
    not the spec's kit nmos/pmos raises."""
    kit = spec.load()["kit"]
    models = {kit["nmos"], kit["pmos"]}
    lines, n = [], 0
    for raw in Path(cdl).read_text().splitlines():
        t = raw.split()
        if t and t[0][0] in "mM" and not raw.lstrip().startswith("*"):
            if len(t) < 6 or t[5] not in models:
                raise SignoffError(f"{cdl}: device line {raw!r} is not d g s b <{'|'.join(sorted(models))}>")
            lines.append("X" + raw.lstrip())
            n += 1
        else:
            lines.append(raw)
    if n == 0:
        raise SignoffError(f"{cdl}: no MOS devices")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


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
    power, ground = spec.power_ground(c)
    deck = header(corner, [netlist], f"logic bench {cell} {corner['lib']}")
    deck += [f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    tr = ramp_s(b["input_slew_ps"])
    for pin in ins:
        lv = [(k * ph, vdd * int(v[pin])) for k, v in enumerate(vectors)]
        deck.append(f"V{pin} in_{pin} 0 {pwl(lv, tr)}")
    conn = {p: f"in_{p}" for p in ins}
    conn.update({p: out_node(p) for p in outs})
    conn.update({power: "vdd", ground: "vss"})        # the supply nodes above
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


def expected_levels(c: dict, step: dict) -> dict[str, int]:
    """Each output's level (0/1) at one step's input levels by the cell table's Liberty
    functions (read with liberty-parser's boolean reader, as xcheck does); an input level the
    step does not give as 0 or 1 raises."""
    from .xcheck import when_true
    ins = spec.inputs(c)
    funcs = c.get("functions") or {}
    outs = spec.outputs(c)
    if sorted(funcs) != sorted(outs):
        raise SignoffError(f"{c['name']}: functions for {sorted(funcs)}, the outputs are {outs}")
    lv = {}
    for p in ins:
        v = str(step.get(p, "")).strip()
        if v not in ("0", "1"):
            raise SignoffError(f"{c['name']}: step {step} gives {p} = {step.get(p)!r}, not 0 or 1: "
                               "no expected output level")
        lv[p] = int(v)
    return {o: int(when_true(funcs[o], lv)) for o in outs}


# the swing figures: (phase, expected level) -> (name, worst of, limit key, limit sense)
SWING_FIGURES = {
    ("eval", 1): ("eval_high_min", min, "high_min", ">="),
    ("eval", 0): ("eval_low_max", max, "low_max", "<="),
    ("pre", 0): ("pre_max", max, "low_max", "<="),
    ("pre", 1): ("pre_min", min, "high_min", ">="),
}
SWING_TEXT = {
    "eval_high_min": "lowest high rail at the end of evaluation",
    "eval_low_max": "highest low rail at the end of evaluation",
    "pre_max": "highest low rail at the end of pre-discharge",
    "pre_min": "lowest high rail at the end of pre-discharge",
}


def swing_summary(samples: list[dict], vectors: list[dict], vdd: float, c: dict) -> dict:
    """Worst rails, as fractions of VDD, over the cell's dual-rail output pairs, each rail
    classed by its expected level at the step (expected_levels: the table's functions at the
    step's inputs): at the end of evaluation the lowest rail expected high (eval_high_min) and
    the highest expected low (eval_low_max); at the end of pre-discharge the highest rail
    expected low (pre_max: both rails of a cell that pre-discharges to 0) and the lowest expected
    high (pre_min: a cell that pre-charges to 1). A figure no rail falls under is absent;
    evaluation needs both, pre-discharge at least one. Judged against the cell's stated swing."""
    pairs = spec.output_pairs(c)
    if not pairs:
        raise SignoffError(f"{c['name']}: no dual-rail output pair to judge the swing on")
    got: dict[str, list[float]] = {}
    for smp, vec in zip(samples, vectors, strict=True):
        ph = vec.get("phase")
        if ph not in ("pre", "eval"):
            raise SignoffError(f"{c['name']}: step {vec} is neither pre-discharge nor evaluation")
        exp = expected_levels(c, vec)
        for pr in pairs:
            for o in pr:
                name = SWING_FIGURES[(ph, exp[o])][0]
                got.setdefault(name, []).append(smp[o] / vdd)
    if not ("eval_high_min" in got and "eval_low_max" in got) or not ("pre_max" in got or "pre_min" in got):
        raise SignoffError("swing summary needs evaluation samples of both levels and pre-discharge samples")
    res = {}
    for name, worst, _lim, _sense in SWING_FIGURES.values():
        if name in got:
            res[name] = round(worst(got[name]), 4)
    res["ok"] = not swing_problems(res, c)
    return res


def swing_problems(sw: dict, c: dict) -> list[str]:
    """The swing figures past the cell's stated swing, each named with its figure and limit."""
    s = spec.swing(c)
    out = []
    for name, _worst, lim, sense in SWING_FIGURES.values():
        if name not in sw:
            continue
        v = sw[name]
        bad = v < s[lim] if sense == ">=" else v > s[lim]
        if bad:
            out.append(f"swing: {SWING_TEXT[name]} {v} VDD {'<' if sense == '>=' else '>'} {s[lim]} VDD")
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
        lines, conn = bench_instance(i, cell, ports, vdd, group_sources(group, vdd, slew), ins, outs,
                                     spec.power_ground(ct))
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
        # energy delivered over each half of the cycle by the sources of the cell kind's
        # convention (energy_sources: every source of the instance, or its supply only)
        pw = _power_expr(i, ins if energy_sources(ct) == "all" else [])
        deck += [
            f".meas tran e1_{i} INTEG par('-({pw})') FROM={t_r * 0.5:.6e} TO={(t_r + t_f) / 2:.6e}",
            f".meas tran e2_{i} INTEG par('-({pw})') FROM={(t_r + t_f) / 2:.6e} TO={t_stop:.6e}",
        ]
        names += [f"e1_{i}", f"e2_{i}"]
    deck.append(f".tran {b['step_ps']}p {t_stop:.6e} 0 {b['step_ps']}p")
    return deck, names


def energy_sources(ct: dict) -> str:
    """"all" (every source of the instance: supply and inputs) or "supplies", by the
    characterisation conventions of the cell's kind (spec.conventions)."""
    v = spec.conventions(ct)["energy_sources"]
    if v not in ("all", "supplies"):
        raise SignoffError(f"characterisation energy_sources = {v!r} is neither \"all\" nor \"supplies\"")
    return v


def load_energy_j(ct: dict, load_ff: float, vdd: float, rises: bool) -> float:
    """The load's share taken out of the half-cycle energy of one output (J), by the conventions
    of the cell's kind: half_per_switching_output, 0.5*C*VDD^2 whichever way the output switches
    (every source counted: a falling output returns its charge to the source it came from);
    full_per_rising_output, C*VDD^2 when it rises (the charge drawn from the supply), 0 when it
    falls (its load discharges into ground)."""
    rule = spec.conventions(ct)["load_energy"]
    e = load_ff * 1e-15 * vdd * vdd
    if rule == "half_per_switching_output":
        return 0.5 * e
    if rule == "full_per_rising_output":
        return e if rises else 0.0
    raise SignoffError(f"characterisation load_energy = {rule!r} is not a known rule")


def _power_expr(i: int, inputs) -> str:
    # the supply of the instance and each input named (the switching ones carry the charge of a
    # pass cell; the static ones are included so that nothing is left out)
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


def group_arcs(group: list[dict], m: dict, slews: list[float], loads: list[float], vdd: float,
               cell_table: dict | None = None) -> list[dict]:
    """The Liberty data of each arc of one stimulus from its measurements (ps, fJ).

    Internal energy of a half cycle: the energy from the sources of the kind's convention minus
    the load's share of each output of the group's arcs (load_energy_j: for a pass cell
    0.5*C*VDD^2 for each output that switches, for a restoring cell C*VDD^2 for each output that
    rises in that half), split equally among the group's arcs; an arc's rise_energy is the half
    cycle in which its output rises. Without a cell table: the pass convention."""
    t_r, t_f, _ = _arc_window()
    mid = (t_r + t_f) / 2
    ct = cell_table if cell_table is not None else {"kind": "pass", "name": "(no table)"}
    outs = list(dict.fromkeys(a["out"] for a in group))
    first = {a["out"]: k for k, a in reversed(list(enumerate(group)))}     # an arc of each output
    arcs = []
    for k, a in enumerate(group):
        tab = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                   "rise_energy_fj", "fall_energy_fj")}
        for si, _s in enumerate(slews):
            rows = {key: [] for key in tab}
            for li, load in enumerate(loads):
                i = si * len(loads) + li
                # each output rises in one half (the half of its rising 50 % crossing)
                r1 = {o: m[f"or{i}_{first[o]}"] < mid for o in outs}
                halves = [(m[f"e{h}_{i}"] - sum(load_energy_j(ct, load, vdd, r1[o] == (h == 1)) for o in outs))
                          / len(group) for h in (1, 2)]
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
        for a in group_arcs(group, m, slews, loads, vdd, ct):
            by_key[(a["related_pin"], a["pin"], a["when"])] = a
    arcs = [by_key[(a["related"], a["out"], a["when"])] for a in spec_arcs(ct)]   # the spec's order
    caps, leak = pin_caps_and_leakage(netlist, cell, corner_name, run_dir, ct)
    return {"cell": cell, "corner": corner_name, "process": corner["lib"], "vdd": vdd,
            "temp": corner["temp"], "liberty_name": corner["liberty"], "area_um2": area_um2,
            "slews_ps": slews, "loads_ff": loads, "pin_cap_ff": caps, "arcs": arcs,
            "leakage_nw": leak, "conventions": dict(spec.conventions(ct))}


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
        lines, _conn = bench_instance(i, cell, ports, vdd, srcs, ins, outs, spec.power_ground(cell_table))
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
    """The static states the leakage is averaged over, by the conventions of the cell's kind
    (leakage_states): "evaluation", the evaluation states of the cell's protocol (each evaluation
    code of its table with every data value, a dual-rail data pair complementary;
    logic.vectors_all); "all", every combination of input levels (inputs in port order, the
    last one toggling fastest). As input levels."""
    import itertools
    from .logic import LogicError, vectors_all
    ins = cell_inputs(cell_table)
    rule = spec.conventions(cell_table)["leakage_states"]
    if rule == "all":
        return [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]
    if rule != "evaluation":
        raise SignoffError(f"characterisation leakage_states = {rule!r} is neither \"evaluation\" nor \"all\"")
    try:
        steps = vectors_all(cell_table, predischarge_first=False)
    except (LogicError, KeyError) as e:
        raise SignoffError(f"cell {cell_table.get('name')}: no evaluation states from its protocol: {e}") from None
    return [{p: st[p] for p in ins} for st in steps]


def leakage(netlist: Path, cell: str, corner_name: str, run_dir: Path,
            cell_table: dict | None = None) -> float:
    """Mean static power (nW) of all sources over the states of leakage_states (the evaluation
    states of the protocol of a pass cell, every input combination of a restoring cell;
    constant sources held for spec bench leak_tran_ns, read at leak_sample_ns)."""
    ct = cell_table or spec.cell(cell)
    corner = spec.corners()[corner_name]
    b = spec.load()["bench"]
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell)
    ins, outs = cell_inputs(ct), cell_outputs(ct)
    deck = header(corner, [netlist], f"leakage {corner['lib']}")
    names = []
    for k, lv in enumerate(leakage_states(ct)):
        lines, _conn = bench_instance(k, cell, ports, vdd, {p: f"{vdd * v}" for p, v in lv.items()}, ins, outs,
                                      spec.power_ground(ct))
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
    slew (a cell driving more load is never faster, through a pass path or from its own
    devices). The transition tables are not judged for order: through a pass gate a slow input
    edge sets the output edge, and the measured output transition at the largest slews dips
    with load by a few ps."""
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
