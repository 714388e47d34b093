"""Dual-rail balance of the extracted cell: the total capacitance of each true/complement pair,
and each coupling capacitance against its image under the cell's own symmetries.

Totals: mismatch = |C(true) - C(complement)| / max(C(true), C(complement)), against
limits.balance_rel.

Images (the cell table's `images`): each dual-rail pair has one image, a swap of nets under
which the cell's schematic maps onto itself with that pair's two rails exchanged (for the PLB,
O/Obar, A/Abar and B/Bbar share {O:Obar, A:Abar, B:Bbar} with S, Sbar fixed; S/Sbar has
{S:Sbar, A:B, Abar:Bbar} with O, Obar fixed, the mux's own symmetry). A net the swap does not
name maps to itself; so do the SPICE ground node "0" and kpex's substrate nets. The step checks
each swap against the schematic (check_symmetry: every device's terminals mapped, the device
multiset unchanged, apart from the devices the table names in `except`, which must each break
it), so a stated swap cannot hide a miss.

Couplings (limits.coupling_image_rel): under each image, the coupling C(x, y) is compared with
C(image(x), image(y)) (a coupling absent from the netlist is 0; a coupling that is its own image
is equal to it by construction). The miss,

    |C(x, y) - C(image)| / Cref,  Cref = min over the ends n of the coupling that the swap moves
                                  of max(C(n), C(image(n))) (totals),

is held to limits.coupling_image_rel. Why this reference: when the data flips the rails of a
pair, a coupling whose image differs by dC moves the energy of one data value against the
other by up to dC x VDD^2; the total check holds that energy to a fraction of the pair's larger
total C, so the coupling is held to the same kind of fraction of the same reference. (Relative to
the coupling itself, a miss on a 0.001 fF coupling, which moves a negligible part of the pair's
energy, would fail as readily as one on a coupling of half the pair's C.) A coupling between
two moved nets is held against the smaller of the two references (the stricter).

A miss on a gated pair fails the step: under the image of a pair in balance_gated, a coupling that
touches a rail of a gated pair; any other miss is listed (the list of unmet figures). Internal nets take their schematic names from the LVS
cross-reference of a kpex extraction with the schematic (extracted_names); a coupling to a net
with no name is listed, and fails the step when it touches a gated rail. The swap of every pair
at once is reported beside, not judged (all_pairs_report says why).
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


# ------------------------------------------------------------------ the schematic and its symmetries

def _num(tok: str) -> float:
    from . import pex
    v = pex._value(tok)
    return float(f"{v:.9g}")


def read_schematic(cdl, cell: str) -> dict:
    """The cell's schematic (.cdl, SPICE written for the cell): its ports, its nets and its MOS
    devices, each {"name", "model", "d", "g", "s", "b", "params": {k: value}} (values as
    numbers, 9 significant digits). Inside the subcircuit only comments, blank lines and M
    devices (name d g s b model k=v ...) are read; any other line is an error."""
    from pathlib import Path

    from . import pex

    cdl = Path(cdl)
    if not cdl.is_file():
        raise SignoffError(f"schematic missing: {cdl}")
    ports, devs, inside, ended = None, [], False, False
    for ln in pex.spice_lines(cdl):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == cell:
            inside, ports = True, t[2:]
        elif inside and t[0].upper() == ".ENDS":
            inside, ended = False, True
        elif inside:
            if t[0][0].upper() != "M" or len(t) < 6 or any("=" in x for x in t[1:6]):
                raise SignoffError(f"unparsed line in the schematic {cdl}: {ln}")
            params = {}
            for x in t[6:]:
                k, eq, v = x.partition("=")
                if not eq or not k or not v:
                    raise SignoffError(f"unparsed parameter '{x}' in the schematic {cdl}: {ln}")
                try:
                    params[k.lower()] = _num(v)
                except SignoffError:
                    params[k.lower()] = v
            devs.append({"name": t[0], "d": t[1], "g": t[2], "s": t[3], "b": t[4], "model": t[5],
                         "params": params})
    if ports is None or not ended:
        raise SignoffError(f"subcircuit {cell} missing or unterminated in {cdl}")
    if not devs:
        raise SignoffError(f"schematic {cdl} of {cell} holds no device")
    nets = set(ports) | {d[k] for d in devs for k in "dgsb"}
    return {"cell": cell, "path": str(cdl), "ports": ports, "nets": nets, "devices": devs}


def cell_images(p: dict) -> list[dict]:
    """The images of the cell table (key `images`, see the spec's cell-table header), checked:
    each entry {pairs = [true rails], swap = {net = net}, except = [device names]}; the swap is
    read both ways (a net named twice fails), exchanges the two rails of each pair it lists, and
    every pair of the table has exactly one image. Returns per entry: label ("O/Obar, A/Abar"),
    pairs, swap (as the table writes it), map (both ways; a net not named maps to itself),
    except, gated (an entry holding a pair of balance_gated)."""
    cell = p.get("name", "?")
    pairs = [tuple(x) for x in p.get("pairs", [])]
    if not pairs:
        return []
    gated = [tuple(g) for g in p.get("balance_gated", [])]
    ents = p.get("images")
    if not isinstance(ents, list) or not ents:
        raise SignoffError(f"cell {cell}: no images: each dual-rail pair needs the swap of nets under "
                           f"which the schematic maps onto itself with that pair's rails exchanged")
    true_of = {a: (a, b) for a, b in pairs}
    seen: dict[str, int] = {}
    out = []
    for k, e in enumerate(ents):
        if (not isinstance(e, dict) or set(e) - {"pairs", "swap", "except"} or not isinstance(e.get("pairs"), list)
                or not e["pairs"] or not isinstance(e.get("swap"), dict)):
            raise SignoffError(f"cell {cell}: images[{k}] is not {{pairs = [...], swap = {{...}}, except = [...]}}: {e}")
        m: dict[str, str] = {}
        for a, b in e["swap"].items():
            if not isinstance(b, str) or a == b:
                raise SignoffError(f"cell {cell}: images[{k}] swap {a} = {b!r} is not a net exchanged with another")
            for x, y in ((a, b), (b, a)):
                if m.get(x, y) != y:
                    raise SignoffError(f"cell {cell}: images[{k}]: net {x} has two images ({m[x]}, {y})")
                m[x] = y
        for t in e["pairs"]:
            if t not in true_of:
                raise SignoffError(f"cell {cell}: images[{k}] names {t}, which is not the true rail of a pair")
            if t in seen:
                raise SignoffError(f"cell {cell}: pair {'/'.join(true_of[t])} has two images ({seen[t]}, {k})")
            seen[t] = k
            a, b = true_of[t]
            if m.get(a) != b:
                raise SignoffError(f"cell {cell}: images[{k}] does not exchange {a} and {b}")
        exc = e.get("except", [])
        if not isinstance(exc, list) or not all(isinstance(x, str) for x in exc) or len(set(exc)) != len(exc):
            raise SignoffError(f"cell {cell}: images[{k}] except is not a list of distinct device names: {exc}")
        prs = [true_of[t] for t in e["pairs"]]
        out.append({"label": ", ".join(f"{a}/{b}" for a, b in prs), "pairs": [list(x) for x in prs],
                    "swap": dict(e["swap"]), "map": m, "except": list(exc),
                    "gated": any(x in gated for x in prs)})
    missing = [f"{a}/{b}" for a, b in pairs if a not in seen]
    if missing:
        raise SignoffError(f"cell {cell}: no image for the pairs {missing}")
    return out


def all_pairs_image(p: dict) -> dict:
    """The swap of every pair's rails at once (every other net fixed): reported, not judged."""
    m = {}
    for a, b in p.get("pairs", []):
        m[a], m[b] = b, a
    prs = [list(x) for x in p.get("pairs", [])]
    return {"label": "every pair at once", "pairs": prs, "swap": {a: b for a, b in prs}, "map": m,
            "except": [], "gated": False}


def _dev_text(d: dict, f=lambda n: n) -> str:
    w, l = d["params"].get("w"), d["params"].get("l")
    size = (f" W {w * 1e6:g} L {l * 1e6:g}" if isinstance(w, float) and isinstance(l, float) else "")
    return f"{d['model']}{size}: D {f(d['d'])} G {f(d['g'])} S {f(d['s'])} B {f(d['b'])}"


def check_symmetry(sch: dict, im: dict) -> dict:
    """Whether the swap of an image (cell_images) is a symmetry of the schematic (read_schematic):
    applied to every device's terminals (gate to gate, bulk to bulk, drain and source as a set),
    the devices outside the image's `except` must be the same multiset (model, parameters,
    connections) as before, and each device of `except` must map onto no device of the
    schematic (an exception that is not needed, or names no device, fails: the list cannot hide
    more than the devices that break the symmetry). Returns ok, problems (each naming its device
    or net), mapped (the count of devices that map), except and a plain statement."""
    from collections import Counter

    f = lambda n: im["map"].get(n, n)

    def key(d: dict, g=lambda n: n) -> tuple:
        return (d["model"], tuple(sorted(d["params"].items(), key=str)), g(d["g"]), g(d["b"]),
                tuple(sorted((g(d["d"]), g(d["s"])))))

    lab = im["label"]
    problems = [f"swap of {lab}: net {n} is not a net of the schematic {sch['cell']}"
                for n in sorted(im["map"]) if n not in sch["nets"]]
    names = [d["name"] for d in sch["devices"]]
    problems += [f"swap of {lab}: except names {x}, which is not a device of the schematic {sch['cell']}"
                 for x in im["except"] if x not in names]
    exc = set(im["except"])
    keep = [d for d in sch["devices"] if d["name"] not in exc]
    have = Counter(key(d) for d in keep)
    left = Counter(have)
    for d in keep:
        k = key(d, f)
        if left[k] > 0:
            left[k] -= 1
        else:
            problems.append(f"swap of {lab} is not a symmetry of the schematic {sch['cell']}: device {d['name']} "
                            f"({_dev_text(d)}) maps to ({_dev_text(d, f)}), which no device of the schematic"
                            + (" outside the exception" if exc else "") + " is")
    every = Counter(key(d) for d in sch["devices"])
    for d in sch["devices"]:
        if d["name"] in exc and every[key(d, f)] > 0:
            problems.append(f"swap of {lab}: except names {d['name']}, which maps onto a device of the "
                            f"schematic ({_dev_text(d, f)}): the exception is not needed")
    n_ok = len(keep) - sum(1 for q in problems if " is not a symmetry " in q)
    if im["except"]:
        st = (f"Under the swap of {lab}, devices {', '.join(im['except'])} are outside the symmetry by design "
              f"(their images are not devices of the schematic); every other device ({len(keep)}) maps onto a "
              f"device of the schematic" if not problems else f"The swap of {lab} is not a symmetry of the schematic")
    else:
        st = (f"Under the swap of {lab}, every device ({len(keep)}) maps onto a device of the schematic"
              if not problems else f"The swap of {lab} is not a symmetry of the schematic")
    return {"image": lab, "ok": not problems, "problems": problems, "mapped": n_ok, "devices": len(sch["devices"]),
            "except": list(im["except"]), "statement": st}


# ------------------------------------------------------------------ names of the extracted nets

def lvs_names(lvsdb, cell: str, sch_nets) -> dict[str, str]:
    """{layout net: schematic net} from the cross-reference of an LVS database (nets that
    match), the schematic names spelt as in the schematic (KLayout's reader upper-cases them)."""
    import klayout.db as kdb

    from .lvs import read_lvsdb

    spell: dict[str, str] = {}
    for n in sch_nets:
        if spell.setdefault(n.upper(), n) != n:
            raise SignoffError(f"schematic nets {spell[n.upper()]} and {n} differ only in case")
    db = read_lvsdb(lvsdb)
    x = db.xref()
    if x is None:
        raise SignoffError(f"LVS database without a cross-reference: {lvsdb}")
    out = {}
    cps = [cp for cp in x.each_circuit_pair() if cp.first() is not None and cp.first().name == cell]
    if len(cps) != 1:
        raise SignoffError(f"LVS database {lvsdb} holds no cross-reference of circuit {cell}")
    for np_ in x.each_net_pair(cps[0]):
        a, b = np_.first(), np_.second()
        if a is None or b is None or np_.status() != kdb.NetlistCrossReference.Match:
            continue
        s = b.expanded_name()
        if s.upper() not in spell:
            raise SignoffError(f"LVS database {lvsdb}: schematic net {s} is not a net of the schematic")
        out[a.expanded_name()] = spell[s.upper()]
    return out


def extracted_names(netlist, cell: str, sch_nets) -> dict:
    """Schematic names for the nets of the pex step's netlist, in which kpex writes an unlabelled
    net as "$<n>". The pex step extracts with the schematic, so kpex runs its own LVS on the same
    extraction (it must report "Netlists match", pex.extract checks that): the cross-reference
    of that run's LVS database (kpex/*/<cell>.lvsdb.gz beside the netlist) names its nets. The
    numbering of one run only: kpex numbers unlabelled nets differently with and without a
    schematic (measured on omtile_drvd: two nets exchanged), and the kit LVS numbers them its own
    way, so no other run's names are used. Returns names ({extracted net: schematic net}, for the
    nets whose name differs), unnamed (nets of the netlist with no name) and the database used."""
    from pathlib import Path

    from . import pex

    netlist = Path(netlist)
    dbs = sorted((netlist.parent / "kpex").glob(f"*/{cell}.lvsdb.gz"))
    if len(dbs) != 1:
        raise SignoffError(f"{len(dbs)} kpex LVS databases of {cell} beside {netlist} (one expected: "
                           "the pex step extracts with the schematic)")
    xr = lvs_names(dbs[0], cell, sch_nets)
    net = pex.parse_netlist(netlist, cell)
    nets = {n for k in net["coupling_ff"] for n in k} | set(net["net_cap_ff"]) | set(net["ports"])
    names, unnamed = {}, []
    for a in sorted(nets):
        s = xr.get(a)
        if s is None:
            if a.startswith("$"):
                unnamed.append(a)
            continue
        if not a.startswith("$") and s != a:
            raise SignoffError(f"layout net {a} of {cell} matches the schematic net {s}")
        if s != a:
            names[a] = s
    taken = nets - set(names)
    clash = sorted(s for s in names.values() if s in taken)
    if clash:
        raise SignoffError(f"schematic names {clash} are also names of other extracted nets of {cell}")
    return {"names": names, "unnamed": unnamed, "lvsdb": str(dbs[0])}


def renamed(coupling_ff: dict, names: dict[str, str]) -> dict:
    """coupling_ff with its nets renamed (names; a net not named keeps its name)."""
    out: dict = {}
    for (a, b), v in coupling_ff.items():
        k = tuple(sorted((names.get(a, a), names.get(b, b))))
        if k in out:
            raise SignoffError(f"two couplings become C{k} after renaming")
        out[k] = v
    return out


# ------------------------------------------------------------------ each coupling against its images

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
                    images: list[dict], known) -> dict:
    """Each coupling against its image under each image of the cell (cell_images; see the
    module's docstring). coupling_ff: {(a, b): C} with the nets under their schematic names
    (pex.parse_netlist's coupling_ff, renamed); net_cap_ff: the totals, same names; known: the
    nets with a known name (the schematic's nets, the ports, the ground node and the substrate);
    a coupling to any other net is not judged but listed (and fails on a gated rail).
    Returns rows (every comparison, once per image, under the coupling named first), unknown,
    self_image (per image, the count of couplings that are their own image), problems (the
    misses on a gated rail under a gated image and the gated couplings to unknown nets: they fail the step) and
    listed (the ids of every miss and every coupling to an unknown net)."""
    cell = p.get("name", "?")
    nets = {n for k in coupling_ff for n in k}
    for pr in p.get("pairs", []):
        for n in pr:
            if n not in net_cap_ff:
                raise SignoffError(f"extraction holds no capacitance for {n}")
    pairs = [list(pr) for pr in p.get("pairs", [])]
    for g in p.get("balance_gated", []):
        if list(g) not in pairs:
            raise SignoffError(f"gated pair {g} is not among the pairs")
    gated = {n for pr in p.get("balance_gated", []) for n in pr}
    known = set(known)
    rank = {n: i for i, n in enumerate(net_order(p, nets | {n for im in images for n in im["map"]}))}

    def named(a: str, b: str) -> tuple[str, str]:
        return (a, b) if rank[a] <= rank[b] else (b, a)

    def value(a: str, b: str) -> float:
        return coupling_ff.get(tuple(sorted((a, b))), 0.0)

    order = sorted(coupling_ff, key=lambda k: sorted(rank[n] for n in k))
    unknown = []
    for key in order:
        a, b = named(*key)
        c = coupling_ff[key]
        if c < 0:
            raise SignoffError(f"negative coupling C({a}, {b}) = {c} fF")
        no = [n for n in (a, b) if n not in known]
        if no:
            unknown.append({"id": f"coupling-{cell}-{a}-{b}", "coupling": [a, b], "c_ff": c, "no_name": no,
                            "gated": any(n in gated for n in (a, b))})
    rows, selfs = [], {}
    for im in images:
        f = lambda n, m=im["map"]: m.get(n, n)
        done, nself = set(), 0
        for key in order:
            a, b = named(*key)
            if a not in known or b not in known:
                continue
            ia, ib = named(f(a), f(b))
            if {ia, ib} == {a, b}:
                nself += 1
                continue
            if min((a, b), (ia, ib), key=lambda k: sorted(rank[n] for n in k)) != (a, b):
                a, b, ia, ib = ia, ib, a, b
            ck = frozenset({(a, b), (ia, ib)})
            if ck in done:
                continue
            done.add(ck)
            c, ci = value(a, b), value(ia, ib)
            refs = []
            for n in (a, b):
                if f(n) != n:
                    big = max(net_cap_ff.get(n, 0.0), net_cap_ff.get(f(n), 0.0))
                    if not big > 0:
                        raise SignoffError(f"non-positive total capacitance on {n}/{f(n)}")
                    refs.append((big, sorted((n, f(n)), key=rank.get)))
            ref, ref_nets = min(refs)
            miss = abs(c - ci) / ref
            rows.append({"id": f"coupling-{cell}-{a}-{b}", "image_of": im["label"], "coupling": [a, b], "c_ff": c,
                         "image": [ia, ib], "c_image_ff": ci, "diff_ff": round(abs(c - ci), 9),
                         "ref": {"nets": ref_nets, "c_ff": ref}, "miss": round(miss, 6),
                         "ok": miss <= limit,
                         # a miss fails the step when it is on a gated pair: under a gated pair's
                         # image, a coupling that touches a rail of a gated pair
                         "gated": im["gated"] and any(n in gated for n in (a, b, ia, ib))})
        selfs[im["label"]] = nself
    problems = [image_miss(r, limit) for r in rows if r["gated"] and not r["ok"]]
    problems += [no_image(u) for u in unknown if u["gated"]]
    listed = list(dict.fromkeys([r["id"] for r in rows if not r["ok"]] + [u["id"] for u in unknown]))
    return {"limit": limit, "images": [{k: im[k] for k in ("label", "pairs", "swap", "except", "gated")}
                                       for im in images],
            "rows": rows, "unknown": unknown, "self_image": selfs, "problems": problems, "listed": listed}


ALL_PAIRS_WHY = ("Not judged: exchanging the rails of every pair at once is not a symmetry of the schematic "
                 "({why}), so these figures set couplings against ones that no change of data exchanges; "
                 "each pair is judged under its own image (the swap that maps the schematic onto itself).")


def all_pairs_report(coupling_ff: dict, net_cap_ff: dict, p: dict, limit: float, known, sch: dict) -> dict:
    """The couplings under the swap of every pair at once (all_pairs_image): figures reported,
    not judged, not listed, with the sentence saying why (from check_symmetry on the schematic)."""
    im = all_pairs_image(p)
    sym = check_symmetry(sch, im)
    j = judge_couplings(coupling_ff, net_cap_ff, p, limit, [im], known)
    rows = [{k: r[k] for k in ("coupling", "c_ff", "image", "c_image_ff", "diff_ff", "ref", "miss")}
            | {"past_limit": not r["ok"]} for r in j["rows"]]
    if sym["ok"]:
        why = ("Not judged: each pair is judged under its own image; this swap maps the schematic onto "
               "itself as well, and its figures are given for comparison.")
    else:
        why = ALL_PAIRS_WHY.format(why=sym["problems"][0].split(": ", 1)[1])
    return {"judged": False, "swap": im["swap"], "symmetry": sym["ok"], "why": why, "rows": rows,
            "past_limit": sum(1 for r in rows if r["past_limit"])}


def image_miss(r: dict, limit: float) -> str:
    """A coupling past the limit under an image, named with its image, both values and the reference."""
    (a, b), (ia, ib) = r["coupling"], r["image"]
    n0, n1 = r["ref"]["nets"]
    g = " (gated)" if r["gated"] else ""
    return (f"coupling image miss under the swap of {r['image_of']}{g}: C({a}, {b}) = {r['c_ff']:.4f} fF vs its "
            f"image C({ia}, {ib}) = {r['c_image_ff']:.4f} fF: difference {r['diff_ff']:.4f} fF = "
            f"{100 * r['miss']:.2f} % of max C({n0}), C({n1}) = {r['ref']['c_ff']:.4f} fF "
            f"> {100 * limit:g} %")


def no_image(u: dict) -> str:
    a, b = u["coupling"]
    g = " on a gated rail" if u["gated"] else ""
    return (f"coupling C({a}, {b}) = {u['c_ff']:.4f} fF{g} cannot be judged: no schematic name for "
            f"{', '.join(u['no_name'])} (the LVS cross-reference does not name it)")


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
