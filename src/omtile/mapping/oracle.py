"""The mapping check: the ROBDD against `dd` (its CUDD binding, complement edges, dynamic
reordering off, variables declared in the order) as an independent oracle.

- `nodes` equals CUDD's node count of the outputs (shared, less the terminal);
- `nodes_plain` equals the number of distinct non-constant cofactors of the outputs along the order
  as CUDD computes them (`let`), i.e. the ROBDD without complement edges;
- node by node: walking the ROBDD from each root, every node is reached only by paths whose
  cofactor (computed by CUDD) is one function up to complement, and every CUDD node by one of our
  nodes: two different functions on one node are two nodes merged wrongly, and the check names
  both (their paths and a vector on which they differ);
- the function of every output equals the expression (and CUDD's) on all 2^n vectors.
Each problem is one line; an empty list is a pass.
"""
from __future__ import annotations

from dd import cudd

from .bdd import Robdd
from .expr import Function, vector


def _manager(order: list[str]) -> cudd.BDD:
    b = cudd.BDD()
    b.configure(reordering=False)
    b.declare(*order)
    return b


def dd_function(b: cudd.BDD, f: Function, order: list[str]):
    """The output as a CUDD function, built by CUDD's own operators from the expression tree (or
    the PLA cubes), not from our truth table."""
    if f.tree is not None:
        def walk(t):
            op = t[0]
            if op == "var":
                return b.var(t[1])
            if op == "const":
                return b.true if t[1] else b.false
            if op == "not":
                return ~walk(t[1])
            if op == "ite":
                return b.ite(walk(t[1]), walk(t[2]), walk(t[3]))
            return b.apply(op, walk(t[1]), walk(t[2]))
        return walk(f.tree)
    if f.cubes is not None:
        u = b.false
        names = f.cubes_inputs
        for c in f.cubes:
            term = b.true
            for i, ch in enumerate(c):
                if ch == "1":
                    term &= b.var(names[i])
                elif ch == "0":
                    term &= ~b.var(names[i])
            u |= term
        return u
    raise ValueError(f"output {f.name}: neither an expression nor PLA cubes")


def _path_text(path: dict[str, int]) -> str:
    return " ".join(f"{k}={v}" for k, v in path.items()) or "(root)"


def check(bdd: Robdd, plain: Robdd, funcs: list[Function], order: list[str]) -> tuple[list[str], dict]:
    """(problems, figures): dd's counts and the node-by-node and function comparison."""
    b = _manager(order)
    roots = {f.name: dd_function(b, f, order) for f in funcs}
    problems: list[str] = []
    dd_nodes = cudd.count_nodes(list(roots.values())) - 1
    # distinct non-constant cofactors along the order: the ROBDD without complement edges
    funcs_seen: set = set()

    def cof(u, level):
        if u == b.true or u == b.false or u in funcs_seen:
            return
        funcs_seen.add(u)
        v = u.var
        cof(b.let({v: False}, u), level + 1)
        cof(b.let({v: True}, u), level + 1)
    for u in roots.values():
        cof(u, 0)
    dd_plain = len(funcs_seen)
    dd_classes = len({(u if not u.negated else ~u) for u in funcs_seen})
    figs = {"dd_nodes": dd_nodes, "dd_nodes_plain": dd_plain, "dd_nodes_modulo_complement": dd_classes}
    if bdd.count() != dd_nodes:
        problems.append(f"nodes: {bdd.count()} in the ROBDD, {dd_nodes} in dd (CUDD) for the order {','.join(order)}")
    if dd_classes != dd_nodes:
        problems.append(f"dd: {dd_nodes} CUDD nodes but {dd_classes} cofactor classes (oracle inconsistent)")
    if plain.count() != dd_plain:
        problems.append(f"nodes_plain: {plain.count()} in the ROBDD without complement edges, {dd_plain} distinct "
                        f"cofactors in dd for the order {','.join(order)}")
    # node by node: these name the cause (two nodes merged wrongly, a merge missed), so first
    problems[:0] = [p for which, g in (("ROBDD", bdd), ("plain ROBDD", plain))
                    for p in _node_by_node(which, g, b, roots, order)]
    # the function on every vector
    n = len(order)
    for f in funcs:
        u = roots[f.name]
        for k in range(1 << n):
            vec = vector(k, order)
            want = f.evaluate(vec)
            got_dd = int(b.let({x: bool(vv) for x, vv in vec.items()}, u) == b.true)
            for which, g in (("ROBDD", bdd), ("plain ROBDD", plain)):
                got = g.value(g.roots[f.name], vec)
                if got != want:
                    problems.append(f"output {f.name}: the {which} gives {got}, the expression {want} at vector {k} "
                                    f"({_path_text(vec)})")
                    break
            if got_dd != want:
                problems.append(f"output {f.name}: dd gives {got_dd}, the expression {want} at vector {k} ({_path_text(vec)})")
            if problems and problems[-1].startswith(f"output {f.name}:"):
                break
    return problems, figs


def _dd_side(which: str, g: Robdd, b: cudd.BDD, roots: dict, order: list[str]) -> list[str]:
    """Each dd node (a distinct cofactor, up to complement with complement edges) is reached by
    a path; the same path followed in our graph (while its node tests a variable of the path)
    reaches one of our nodes. Two different dd nodes of one variable reaching the same node of
    ours are two nodes merged wrongly: named with both paths and a vector where they differ."""
    reached: dict[int, list] = {}
    seen = set()
    for name, u in roots.items():
        stack = [(u, {})]
        while stack:
            f, path = stack.pop()
            if f == b.true or f == b.false:
                continue
            rep = f if not (g.complement and f.negated) else ~f
            if rep in seen:
                continue
            seen.add(rep)
            n, _c = g.roots[name]
            while not g.is_terminal(n) and g.graph.nodes[n]["var"] in path:
                n = (g.hi(n) if path[g.graph.nodes[n]["var"]] else g.lo(n))[0]
            reached.setdefault(n, []).append((rep, path, f.var))
            stack.append((b.let({f.var: True}, f), {**path, f.var: 1}))
            stack.append((b.let({f.var: False}, f), {**path, f.var: 0}))
    out = []
    for n, hits in reached.items():
        if g.is_terminal(n):
            continue
        var = g.graph.nodes[n]["var"]
        same = [h for h in hits if h[2] == var]
        if len(same) > 1:
            (r0, p0, _), (r1, p1, _) = same[0], same[1]
            diff = b.pick(b.apply("xor", r0, r1), care_vars=set(order)) or {}
            vec = " ".join(f"{x}={int(diff[x])}" for x in order if x in diff)
            out.append(f"{which}: nodes merged wrongly into {g.name(n)}: dd's node at path {_path_text(p0)} "
                       f"and its node at path {_path_text(p1)} are two different nodes of {var} "
                       f"(they differ at {vec})")
    return out


def _node_by_node(which: str, g: Robdd, b: cudd.BDD, roots: dict, order: list[str]) -> list[str]:
    """Walk the graph from each root with the path's cofactor in CUDD beside it (after the dd
    side's walk, whose findings name merged nodes)."""
    first = _dd_side(which, g, b, roots, order)
    seen: dict[int, tuple] = {}      # node -> (dd function of the node's regular polarity, path)
    back: dict = {}                  # dd representative -> node
    out: list[str] = []
    stack = []
    for name, (n, c) in g.roots.items():
        u = roots[name]
        stack.append((n, ~u if c else u, {}, name))
    while stack:
        n, u, path, name = stack.pop()
        if g.is_terminal(n):
            want = b.true if n == 0 else b.false   # terminal-1 is node 0, terminal-0 node 1
            if u != want:
                out.append(f"{which}: output {name} path {_path_text(path)} reaches {g.name(n)} but its cofactor "
                           f"is not that constant")
            continue
        var = g.graph.nodes[n]["var"]
        if u == b.true or u == b.false:
            out.append(f"{which}: node {g.name(n)} stands for a constant (output {name} path {_path_text(path)})")
            continue
        if u.var != var:
            out.append(f"{which}: node {g.name(n)} tests {var} but its cofactor (output {name} path "
                       f"{_path_text(path)}) depends first on {u.var}")
        rep = u if not (g.complement and u.negated) else ~u
        if n in seen:
            u0, p0 = seen[n]
            if u0 != u:
                diff = b.pick(b.apply("xor", u0, u), care_vars=set(order)) or {}
                vec = " ".join(f"{x}={int(diff[x])}" for x in order if x in diff)
                r0 = u0 if not (g.complement and u0.negated) else ~u0
                out.append(f"{which}: nodes merged wrongly into {g.name(n)}: the node at path {_path_text(p0)} "
                           f"(output {name}) and the node at path {_path_text(path)} are different nodes in dd "
                           f"(their functions differ at {vec})")
            continue
        seen[n] = (u, path)
        if rep in back and back[rep] != n:
            out.append(f"{which}: {g.name(back[rep])} and {g.name(n)} are one node in dd (path {_path_text(path)}): "
                       f"a merge was missed")
        back[rep] = n
        lo, hi = g.lo(n), g.hi(n)
        ulo, uhi = b.let({var: False}, u), b.let({var: True}, u)
        # u is the node's own function; an edge (child, comp) carries child's function, negated
        # when comp: the child's own function is the cofactor, negated back when comp
        stack.append((lo[0], ~ulo if lo[1] else ulo, {**path, var: 0}, name))
        stack.append((hi[0], ~uhi if hi[1] else uhi, {**path, var: 1}, name))
    return first + out
