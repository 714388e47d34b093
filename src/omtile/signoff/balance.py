"""Dual-rail balance of the extracted cell: the total capacitance of each true/complement pair,
and each coupling capacitance against its image under the true/complement swap.

Totals: mismatch = |C(true) - C(complement)| / max(C(true), C(complement)), against
limits.balance_rel.

Couplings (limits.coupling_image_rel): the swap maps each rail of a pair of the cell table to
its partner, every other port (supplies, single-rail inputs), the SPICE ground node "0" and
kpex's substrate nets to themselves, and an internal net by the cell table's `images` (a net
it does not name has no known image). The image of the coupling C(x, y) is C(image(x),
image(y)): C(x, y) against C(xbar, ybar), C(x, ybar) against C(xbar, y), C(x, VSS) against
C(xbar, VSS); a coupling absent from the netlist is 0. A coupling that is its own image
(C(x, xbar), C(VDD, VSS)) is equal to it by construction. The miss of a coupling,

    |C(x, y) - C(image)| / Cref,  Cref = min over the ends n of the coupling that are not their
                                  own image of max(C(n), C(image(n))) (totals),

is held to limits.coupling_image_rel. Why this reference: when the rails of a pair switch,
a coupling whose image differs by dC moves the energy of one data value against the other by
up to dC x VDD^2; the total check holds that energy to a fraction of the pair's larger total
C, so the coupling is held to the same kind of fraction of the same reference. (Relative to
the coupling itself, a miss on a 0.001 fF coupling, which moves a negligible part of the pair's
energy, would fail as readily as one on a coupling of half the pair's C.) A coupling between
two pairs moves the energy of both, so it is held against the smaller of the two references
(the stricter).

A miss on a pair in balance_gated (or a coupling that touches a rail of one) fails the step;
any other miss is listed (the list of unmet figures), and so is a coupling to a net with no
known image (which fails the step when it touches a gated rail: its balance cannot be judged).
"""
from __future__ import annotations

import re

from .. import spec
from .kit import SignoffError


def mismatch(ca: float, cb: float) -> float:
    big = max(ca, cb)
    if not big > 0:
        raise SignoffError(f"non-positive capacitance pair ({ca}, {cb})")
    return abs(ca - cb) / big


def judge(net_cap_ff: dict[str, float], pairs: list[list[str]], gated: list[list[str]],
          limit: float) -> dict:
    rows = []
    gated_set = {tuple(p) for p in gated}
    for a, b in pairs:
        if a not in net_cap_ff or b not in net_cap_ff:
            raise SignoffError(f"extraction holds no capacitance for {a if a not in net_cap_ff else b}")
        m = mismatch(net_cap_ff[a], net_cap_ff[b])
        rows.append({"pair": [a, b], "c_ff": [net_cap_ff[a], net_cap_ff[b]],
                     "mismatch": round(m, 6), "ok": m <= limit, "gated": (a, b) in gated_set})
    missing = [p for p in gated_set if list(p) not in [r["pair"] for r in rows]]
    if missing:
        raise SignoffError(f"gated pairs not among the pairs: {missing}")
    fail = [r for r in rows if r["gated"] and not r["ok"]]
    return {"verdict": "fail" if fail else "pass", "limit": limit, "pairs": rows,
            "problems": [unbalanced(r, limit) for r in fail],
            "listed": [r["pair"] for r in rows if not r["ok"] and not r["gated"]]}


def unbalanced(r: dict, limit: float) -> str:
    """A pair past the limit, named with both C values and the mismatch."""
    (a, b), (ca, cb) = r["pair"], r["c_ff"]
    return (f"unbalanced pair {a}/{b}: C({a}) = {ca:.4f} fF, C({b}) = {cb:.4f} fF, "
            f"mismatch {100 * r['mismatch']:.2f} % > {100 * limit:g} %")


_CAP_VALUE = re.compile(r"[+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[fapnum]?", re.I)


def _subckt_caps(netlist, cell: str) -> tuple[list[str], list[tuple[str, str, str]]]:
    """The ports and the C lines (node, node, value as written) of the subcircuit, read from the
    file here (not from pex.parse_netlist: the simulation is the separate route)."""
    from pathlib import Path

    from . import pex

    netlist = Path(netlist)
    if not netlist.exists():
        raise SignoffError(f"extracted netlist missing: {netlist}")
    caps, inside, ports, ended = [], False, None, False
    for ln in pex.spice_lines(netlist):
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == cell:
            inside, ports = True, t[2:]
        elif inside and t[0].upper() == ".ENDS":
            inside, ended = False, True
        elif inside and t[0][0].upper() == "C":
            if len(t) < 4:
                raise SignoffError(f"unparsable capacitor line: {ln}")
            if not _CAP_VALUE.fullmatch(t[3]):
                raise SignoffError(f"unparsable capacitance '{t[3]}': {ln}")
            caps.append((t[1].replace("\\", ""), t[2].replace("\\", ""), t[3]))
    if ports is None or not ended:
        raise SignoffError(f"subcircuit {cell} missing or unterminated in {netlist}")
    return ports, caps


def simulated_caps(netlist, cell: str, nets: list[str], run_dir) -> dict:
    """Total and coupling capacitances rebuilt by simulation instead of by summing C lines in
    Python, in one ngspice run: one copy of the extracted capacitors (devices left out) per net
    of `nets`, that net driven by a 0 -> 1 V ramp and every other node of the copy (the ground
    node "0" and the substrate included, each under its own name) held at 0 V by a source of
    its own. The charge the ramp delivers is the net's total C; the charge that flows into the
    source holding y is C(net, y) (fF at 1 V).
    Returns {"total": {x: C}, "coupling": {x: {y: C}}} for each x of nets, y every other node."""
    from pathlib import Path

    from . import sim

    ports, caps = _subckt_caps(netlist, cell)
    nodes = sorted({n for a, b, _ in caps for n in (a, b)})
    idx = {n: j for j, n in enumerate(nodes)}
    bn = spec.load()["bench"]
    deck = [f"* total and coupling capacitance of {cell} by charge (node names: index in the list below)"]
    deck += [f"* node {j}: {n}" for j, n in enumerate(nodes)]
    names = []
    for i, net in enumerate(nets):
        if net not in idx:
            raise SignoffError(f"no capacitor on net {net} of the extracted {cell}")
        for n in nodes:
            j = idx[n]
            src = f"PWL(0 0 {bn['netcap_ramp_ns']}n 1)" if n == net else "DC 0"
            deck.append(f"V{i}_{j} n{i}_{j} 0 {src}")
            deck.append(f".meas tran q{i}_{j} INTEG i(V{i}_{j}) FROM=0 TO={bn['netcap_tran_ns']}n")
            names.append(f"q{i}_{j}")
        for k, (a, b, v) in enumerate(caps):
            if a != b:
                deck.append(f"C{i}_{k} n{i}_{idx[a]} n{i}_{idx[b]} {v}")
    deck.append(f".tran {bn['netcap_step_ps']}p {bn['netcap_tran_ns']}n")
    out = sim.ngspice(deck, Path(run_dir), "caps")
    m = sim.parse_meas(out, names)
    total, coup = {}, {}
    for i, net in enumerate(nets):
        total[net] = -m[f"q{i}_{idx[net]}"] * 1e15
        coup[net] = {n: m[f"q{i}_{idx[n]}"] * 1e15 for n in nodes if n != net}
    return {"total": total, "coupling": coup}


def simulated_net_cap(netlist, cell: str, nets: list[str], run_dir) -> dict[str, float]:
    """Total capacitance of each net (a port of the extracted cell) rebuilt by simulation
    (simulated_caps): the charge that a 0 -> 1 V ramp on the net delivers, every other node at
    0 V (fF at 1 V)."""
    ports, _ = _subckt_caps(netlist, cell)
    for net in nets:
        if net not in ports:
            raise SignoffError(f"net {net} is not a port of the extracted {cell}")
    return simulated_caps(netlist, cell, nets, run_dir)["total"]


def crosscheck(parsed: dict[str, float], simulated: dict[str, float], rel: float) -> list[str]:
    """Nets whose summed capacitance differs from the simulated one by more than rel."""
    missing = [n for n in simulated if n not in parsed]
    if missing:
        raise SignoffError(f"nets without a summed capacitance: {missing}")
    return [n for n, c in simulated.items() if abs(parsed[n] - c) > rel * c]


# ------------------------------------------------------------------ couplings and their images

GROUND = "0"    # the SPICE ground node: a net of the cell like any other in the extracted netlist


def substrate_nets() -> list[str]:
    """The names under which kpex writes the substrate of a cell: its technology's substrate net
    names (ihp-sg13g2: "sub!", used when no tap ties the substrate to a labelled net; with taps
    kpex puts the substrate's capacitances on that net, e.g. VSS) and its internal substrate
    name (VSUBS). Read from the installed klayout-pex; unreadable is an error."""
    import importlib.resources
    import json
    try:
        from klayout_pex.rcx25.netlist_expander import SUBSTRATE
        kit = spec.load()["kit"]["name"]
        f = importlib.resources.files("klayout_pex_protobuf") / f"{kit}_tech.pb.json"
        names = json.loads(f.read_text())["substrate"]["net_names"]
    except (ImportError, OSError, KeyError, ValueError) as ex:
        raise SignoffError(f"cannot read kpex's substrate net names: {type(ex).__name__}: {ex}") from ex
    return [*names, SUBSTRATE]


def image_map(p: dict, nets, own: list[str]) -> dict[str, str | None]:
    """The image of each net under the true/complement swap: a rail of a pair of the cell table
    (p["pairs"]) its partner; a net the table's `images` names (internal nets, or a single-rail
    port whose complement is an internal net) the name it gives, both ways; every other port of
    the table and each name of `own` (the ground node and the substrate) itself; any other net
    None (no known image)."""
    img: dict[str, str] = {}

    def put(a: str, b: str, why: str):
        for x, y in ((a, b), (b, a)):
            if img.get(x, y) != y:
                raise SignoffError(f"cell {p.get('name')}: net {x} has two images ({img[x]}, {y}; {why})")
            img[x] = y

    for a, b in p.get("pairs", []):
        if a == b:
            raise SignoffError(f"cell {p.get('name')}: pair {a}/{b} of one net")
        put(a, b, "pairs")
    paired = set(img)
    nets = set(nets)
    for a, b in p.get("images", {}).items():
        if a in paired or b in paired:
            raise SignoffError(f"cell {p.get('name')}: images {a} = {b} names a rail of a pair "
                               f"(pairs set those images)")
        stale = [n for n in (a, b) if n not in nets]
        if stale:
            raise SignoffError(f"cell {p.get('name')}: images {a} = {b} names {stale}, which the "
                               f"extracted netlist does not hold (nets: {sorted(nets)})")
        put(a, b, "images")
    out: dict[str, str | None] = {}
    for n in nets:
        if n in img:
            out[n] = img[n]
        elif n in p["ports"] or n in own:
            out[n] = n
        else:
            out[n] = None
    return out


def net_order(p: dict, nets) -> list[str]:
    """The order in which nets are named: the rails of the pairs in the table's order, the other
    ports in port order, then the rest sorted."""
    first = [n for pr in p.get("pairs", []) for n in pr] + [n for n in p["ports"]]
    seen: list[str] = []
    for n in first + sorted(set(nets) - set(first)):
        if n not in seen:
            seen.append(n)
    return seen


def judge_couplings(coupling_ff: dict, net_cap_ff: dict[str, float], p: dict, limit: float,
                    own: list[str]) -> dict:
    """Each coupling against its image (see the module's docstring). coupling_ff: {(a, b): C}
    (pex.parse_netlist's coupling_ff); net_cap_ff: the totals; p: the cell's table; own: the
    names that are their own image besides the ports (the ground node and the substrate).
    Returns rows (every comparison, once, under the coupling named first), unknown (the
    couplings to a net with no known image), self_image (the couplings that are their own
    image), problems (the misses that fail the step) and listed (the ids of every miss)."""
    cell = p.get("name", "?")
    nets = {n for k in coupling_ff for n in k}
    for pr in p.get("pairs", []):
        for n in pr:
            if n not in net_cap_ff:
                raise SignoffError(f"extraction holds no capacitance for {n}")
    img = image_map(p, nets | {n for pr in p.get("pairs", []) for n in pr}, own)
    rank = {n: i for i, n in enumerate(net_order(p, nets))}
    gated = {n for pr in p.get("balance_gated", []) for n in pr}
    pairs = [list(pr) for pr in p.get("pairs", [])]
    for g in p.get("balance_gated", []):
        if list(g) not in pairs:
            raise SignoffError(f"gated pair {g} is not among the pairs")

    def named(a: str, b: str) -> tuple[str, str]:
        return (a, b) if rank[a] <= rank[b] else (b, a)

    def value(a: str, b: str) -> float:
        return coupling_ff.get(tuple(sorted((a, b))), 0.0)

    rows, unknown, selfs, done = [], [], [], set()
    for key in sorted(coupling_ff, key=lambda k: sorted(rank[n] for n in k)):
        a, b = named(*key)
        c = coupling_ff[key]
        if c < 0:
            raise SignoffError(f"negative coupling C({a}, {b}) = {c} fF")
        touch = sorted({n for n in (a, b, img[a] or a, img[b] or b) if n in gated}, key=rank.get)
        no = [n for n in (a, b) if img[n] is None]
        if no:
            unknown.append({"id": f"coupling-{cell}-{a}-{b}", "coupling": [a, b], "c_ff": c,
                            "no_image": no, "gated": bool(touch)})
            continue
        ia, ib = named(img[a], img[b])
        if {ia, ib} == {a, b}:
            selfs.append({"coupling": [a, b], "c_ff": c})
            continue
        first = min((a, b), (ia, ib), key=lambda k: sorted(rank[n] for n in k))
        if first != (a, b):
            a, b, ia, ib = ia, ib, a, b
        cmp_key = frozenset({(a, b), (ia, ib)})
        if cmp_key in done:
            continue
        done.add(cmp_key)
        c, ci = value(a, b), value(ia, ib)
        refs = []
        for n in (a, b):
            if img[n] != n:
                big = max(net_cap_ff[n], net_cap_ff[img[n]])
                if not big > 0:
                    raise SignoffError(f"non-positive total capacitance on {n}/{img[n]}")
                refs.append((big, sorted((n, img[n]), key=rank.get)))
        ref, ref_nets = min(refs)
        miss = abs(c - ci) / ref
        rows.append({"id": f"coupling-{cell}-{a}-{b}", "coupling": [a, b], "c_ff": c,
                     "image": [ia, ib], "c_image_ff": ci, "diff_ff": round(abs(c - ci), 9),
                     "ref": {"nets": ref_nets, "c_ff": ref}, "miss": round(miss, 6),
                     "ok": miss <= limit, "gated": bool(touch), "gated_rails": touch})
    problems = [image_miss(r, limit) for r in rows if r["gated"] and not r["ok"]]
    problems += [no_image(u) for u in unknown if u["gated"]]
    listed = [r["id"] for r in rows if not r["ok"]] + [u["id"] for u in unknown]
    return {"limit": limit, "rows": rows, "unknown": unknown, "self_image": selfs,
            "images": {n: img[n] for n in sorted(img, key=rank.get)},
            "problems": problems, "listed": listed}


def image_miss(r: dict, limit: float) -> str:
    """A coupling past the limit, named with its image, both values and the reference."""
    (a, b), (ia, ib) = r["coupling"], r["image"]
    n0, n1 = r["ref"]["nets"]
    g = f" (gated rail {', '.join(r['gated_rails'])})" if r["gated"] else ""
    return (f"coupling image miss{g}: C({a}, {b}) = {r['c_ff']:.4f} fF vs its image "
            f"C({ia}, {ib}) = {r['c_image_ff']:.4f} fF: difference {r['diff_ff']:.4f} fF = "
            f"{100 * r['miss']:.2f} % of max C({n0}), C({n1}) = {r['ref']['c_ff']:.4f} fF "
            f"> {100 * limit:g} %")


def no_image(u: dict) -> str:
    a, b = u["coupling"]
    g = " on a gated rail" if u["gated"] else ""
    return (f"coupling C({a}, {b}) = {u['c_ff']:.4f} fF{g} cannot be judged: no known image for "
            f"{', '.join(u['no_image'])} (name it in the cell table's images)")


def crosscheck_couplings(coupling_ff: dict, simulated: dict, keys, rel: float) -> list[str]:
    """Each coupling of `keys` ((a, b) pairs, a coupling absent from the netlist being 0) against
    every simulated value of it (simulated_caps' coupling: from the ramp on a, on b or both):
    |summed - simulated| <= rel x simulated. At least one simulated value per coupling."""
    bad = []
    for a, b in keys:
        c = coupling_ff.get(tuple(sorted((a, b))), 0.0)
        sims = [simulated[x][y] for x, y in ((a, b), (b, a)) if x in simulated and y in simulated[x]]
        if not sims:
            raise SignoffError(f"coupling C({a}, {b}) has no simulated value")
        for s in sims:
            if abs(c - s) > rel * abs(s):
                bad.append(f"coupling C({a}, {b}): summed {c:.6f} fF, simulated {s:.6f} fF, "
                           f"off by more than {100 * rel:g} %")
                break
    return bad
