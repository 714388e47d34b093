"""The via-programmed array re-simulated with parasitics: klayout-pex (signoff.pex: 2.5D, mode
CC, with the array's reference netlist, so its own LVS must match) on the drawn array, then
ngspice through the PLB protocol on vectors of the function, each output pair digitised against
the stated swing and compared with Icarus on the mapping's emitted Verilog (<name>.v, the
stand-in drivers: mapping.arraycheck) for the same vectors.

Protocol per vector: a pre-discharge phase (every driver's EV = 0; the single-rail inputs take
the vector's values at its start) then an evaluation phase (EV = 1); each phase lasts spec
[array_sim] phase_ns, the outputs are sampled bench sample_steps_before_end steps before it ends.
Every driver's EV is one source; the constant pairs' drivers get their constants on X. The
vectors: spec [array_sim] vectors of the 2^n, drawn with random.Random(seed) (all when n is
small enough). A check that cannot run raises SignoffError.
"""
from __future__ import annotations

import random
from pathlib import Path

from .. import spec
from ..signoff import pex, sim
from ..signoff.kit import SignoffError


def vectors(n_inputs: int, count: int, seed: int) -> list[int]:
    total = 1 << n_inputs
    if count >= total:
        return list(range(total))
    return random.Random(seed).sample(range(total), count)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The ports of a subcircuit, its '+' continuation lines joined."""
    for ln in pex.spice_lines(netlist):
        t = ln.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            return t[2:]
    raise SignoffError(f"subcircuit {cell} not found in {netlist}")


def deck(netlist: Path, top: str, corner: dict, h: dict, ports: dict, vecs: list[int]) -> tuple[list[str], list[str]]:
    """ports: the array's top-level ports by role (via_array.top_ports)."""
    s = spec.load()
    b, a = s["bench"], s["array_sim"]
    vdd = corner["vdd"]
    ph = float(a["phase_ns"]) * 1e-9
    tr = sim.ramp_s(b["input_slew_ps"])
    ins = h["inputs"]
    n = len(ins)
    sub_ports = subckt_ports(netlist, top)
    conn: dict[str, str] = {}
    L = sim.header(corner, [netlist], f"array bench {top} {corner['lib']}")
    L += [f"VVDD vdd 0 {vdd}"]
    evl = [(0.0, 0.0)]
    for k in range(len(vecs)):
        evl += [(2 * k * ph, 0.0), ((2 * k + 1) * ph, vdd)]
    L.append(f"VEV ev 0 {sim.pwl(evl, tr)}")
    for p in ports["phase"]:
        conn[p] = "ev"
    for i, x in enumerate(ins):
        if x not in ports["inputs"]:
            continue
        lv = [(2 * k * ph, vdd * ((v >> (n - 1 - i)) & 1)) for k, v in enumerate(vecs)]
        L.append(f"VX_{x} x_{x} 0 {sim.pwl(lv, tr)}")
        for p in ports["inputs"][x]:
            conn[p] = f"x_{x}"
    for p, const in ports["constants"].items():
        conn[p] = "vdd" if const else "0"
    outs = list(ports["outputs"])
    for o in outs:
        conn[o] = f"out_{o}"
    for p in ports["supplies"]["VDD"]:
        conn[p] = "vdd"
    for p in ports["supplies"]["VSS"]:
        conn[p] = "0"
    missing = [p for p in conn if p not in sub_ports]
    if missing:
        raise SignoffError(f"extracted {top} lacks the ports {missing}")
    k_int = 0
    for p in sub_ports:                      # nets kpex lists as ports beyond the labelled ones
        if p not in conn:
            conn[p] = f"int_{k_int}"
            k_int += 1
    L.append(f"X1 " + " ".join(conn[p] for p in sub_ports) + f" {top}")
    L += [f"CL_{o} out_{o} 0 {b['load_ff']}f" for o in outs]
    L.append(f".tran {b['step_ps']}p {2 * len(vecs) * ph:.6e} 0 {b['step_ps']}p")
    names = []
    for k in range(len(vecs)):
        for j, phase in enumerate(("pre", "ev")):
            t = (2 * k + j + 1) * ph - b["sample_steps_before_end"] * b["step_ps"] * 1e-12
            for i, o in enumerate(outs):
                nm = f"{phase}{k}_{i}"
                L.append(f".meas tran {nm} FIND v(out_{o}) AT={t:.6e}")
                names.append(nm)
    return L, names


def judge(m: dict[str, float], vecs: list[int], outs: list[str], ref_v: dict, order: list[str], vdd: float,
          cname: str) -> tuple[list[dict], list[str]]:
    """Each sampled output digitised against spec [swing] and compared with Icarus's value of
    the same vector and phase; a missing sample raises SignoffError."""
    s = spec.load()
    dig = sim.Digit(s["swing"]["high_min"], s["swing"]["low_max"])
    rows, problems = [], []
    for k, v in enumerate(vecs):
        for phase, key in (("pre", "PRE"), ("ev", "EVAL")):
            try:
                volts = {o: m[f"{phase}{k}_{i}"] for i, o in enumerate(outs)}
                want = ref_v[(key, v)]
            except KeyError as ex:
                raise SignoffError(f"{cname}: no sample {ex} of vector {v} {key}") from None
            bits = {o: str(dig(x, vdd)) for o, x in volts.items()}
            ok = all(bits[o] == want[o] for o in outs)
            rows.append({"vector": v, "phase": key, "volts": {o: round(x, 4) for o, x in volts.items()},
                         "ngspice": bits, "icarus": want, "agree": ok})
            if not ok:
                vt = " ".join(f"{x}={(v >> (len(order) - 1 - i)) & 1}" for i, x in enumerate(order))
                problems.append(f"{cname}: vector {v} ({vt}) {key}: ngspice "
                                + " ".join(f"{o}={bits[o]} ({volts[o]:.3f} V)" for o in outs)
                                + ", Icarus " + " ".join(f"{o}={want[o]}" for o in outs))
    return rows, problems


def run(gds: Path, ref: Path, top: str, h: dict, funcs, order, verilog: Path, work: Path, ports: dict) -> dict:
    from ..mapping import arraycheck

    s = spec.load()
    a = s["array_sim"]
    work = Path(work).resolve()
    ex = pex.extract(gds, top, work / "pex", ref)
    net = Path(ex["netlist"])
    vecs = vectors(len(h["inputs"]), int(a["vectors"]), int(a["seed"]))
    outs = []
    for o in h["outputs"]:
        outs += [o, o + "_bar"]
    # Icarus on the emitted Verilog: every vector of the function, pre-discharge then evaluation
    got = arraycheck.simulate(verilog, h["name"], order, list(h["outputs"]), work / "icarus")
    ref_v = {(ph, k): vals for ph, k, vals in got}
    caps = {o: ex["net_cap_ff"].get(o) for o in outs}
    res = {"extraction": {"netlist": str(net), "seconds": ex["seconds"], "devices": ex["devices"],
                          "output_net_cap_ff": caps},
           "vectors": vecs, "corners": {}}
    problems = []
    def one(cname):
        corner = spec.corners()[cname]
        L, names = deck(net, top, corner, h, ports, vecs)
        return sim.parse_meas(sim.ngspice(L, work / "ngspice" / cname, f"array_{cname}"), names)

    for cname, m in zip(a["corners"], sim.parallel(list(a["corners"]), one)):
        rows, probs = judge(m, vecs, outs, ref_v, order, spec.corners()[cname]["vdd"], cname)
        res["corners"][cname] = rows
        problems += probs
    res["problems"] = problems
    res["verdict"] = "fail" if problems else "pass"
    return res
