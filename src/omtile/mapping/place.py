"""MSBT and placement ("DPA Resistant Logic Arrays for Security Applications", sections 3.7 and
3.8), on the ROBDD with complement edges.

The ROBDD is unfolded into a tree from each output (a node reached by two paths is placed twice,
as the document's binary tree), except where a node's two children are one node with opposite
polarity (every node of a parity chain): that child is placed once, below, and feeds both inputs.

MSBT: from the root, nodes are projected onto their leftmost descendants (down the 0-edges): one
chain of 0-edges is one MSBT vertex, one column. The chain is walked bottom-up and each node's
1-child that is not placed yet starts the next vertex, depth first. Placement: the chain of a
vertex goes down its column from the row of its parent (row 0 for an output); the 0-child is
directly below its parent (Inp_0 from the PLB below), the 1-child in the parent's row (Inp_1 from
the PLB on the right); where the 1-child's column is not the next one, buffer PLBs on the
parent's row carry it leftwards. Rows: the lowest row used; the most nodes in one vertex is
reported beside it (`msbt_max_nodes`).

Row 0 is the top row, column 0 the left column; signals move up and left.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import networkx as nx

from .arch import Arch
from .bdd import Robdd
from .expr import MappingError


@dataclass
class Plb:
    kind: str                       # "node" or "buffer"
    node: int | None = None         # the ROBDD node (kind node)
    var: str | None = None
    points: set[str] = field(default_factory=set)
    chain: int | None = None        # MSBT vertex (column) of a node


@dataclass
class Placement:
    grid: dict[tuple[int, int], Plb]
    rows: int
    cols: int
    outputs: dict[str, tuple[int, int]]     # output -> (row, col) of its PLB
    vertices: list[list[tuple[int, int]]]   # MSBT vertices: the node PLBs of each, top to bottom
    shared: int = 0                         # 1-edges reached through buffers instead of a copy

    @property
    def plbs(self) -> int:
        return len(self.grid)

    @property
    def buffers(self) -> int:
        return sum(1 for p in self.grid.values() if p.kind == "buffer")

    @property
    def msbt_max_nodes(self) -> int:
        return max((len(v) for v in self.vertices), default=0)


def place(bdd: Robdd, arch: Arch, share: bool = True) -> Placement:
    """share: a 1-child already placed (below and to the right) is reached through buffers
    when that costs no more PLBs than placing its subtree again."""
    order = bdd.order
    copies: dict[int, list[tuple[int, int]]] = {}
    shared = [0]
    grid: dict[tuple[int, int], Plb] = {}
    vertices: list[list[tuple[int, int]]] = []
    outputs: dict[str, tuple[int, int]] = {}
    next_col = [0]

    def put(r: int, c: int, plb: Plb):
        if (r, c) in grid:
            raise MappingError(f"placement: PLB ({r}, {c}) used twice")   # a placer bug, never expected
        grid[(r, c)] = plb
        if plb.kind == "node":
            copies.setdefault(plb.node, []).append((r, c))

    size_memo: dict[int, int] = {}

    def tree_size(n: int) -> int:
        """PLBs of a copy of the subtree under n (nodes only, a lower bound of its cost)."""
        if bdd.is_terminal(n):
            return 0
        if n not in size_memo:
            lo, hi = bdd.lo(n)[0], bdd.hi(n)[0]
            size_memo[n] = 1 + tree_size(lo) + (0 if hi == lo else tree_size(hi))
        return size_memo[n]

    def monotone_path(src: tuple[int, int], dst: tuple[int, int]) -> list[tuple[int, int]] | None:
        """Free cells from the one after src to dst, each step up or left; None if there is none."""
        (rs, cs), (rd, cd) = src, dst
        if rd > rs or cd > cs:
            return None
        if src == dst:
            return []
        reach: dict[tuple[int, int], tuple[int, int]] = {}
        for r in range(rs, rd - 1, -1):
            for c in range(cs, cd - 1, -1):
                if (r, c) == src or (r, c) in grid:
                    continue
                for prev in ((r + 1, c), (r, c + 1)):      # from below, from the right
                    if prev == src or prev in reach:
                        reach[(r, c)] = prev
                        break
        if dst not in reach:
            return None
        path, cur = [], dst
        while cur != src:
            path.append(cur)
            cur = reach[cur]
        return path[::-1]

    def route(child: int, r: int, col: int, lo_terminal: bool) -> bool:
        """Reach an already placed copy of the 1-child through buffers instead of placing the
        subtree again: into Inp_1 from the right, or from below when the 0-edge is a constant.
        Taken when the buffers are no more than the subtree's nodes."""
        best = None
        for src in copies.get(child, []):
            for entry, via in (((r, col + 1), "right"), ((r + 1, col), "below")):
                if via == "below" and not lo_terminal:
                    continue
                path = monotone_path(src, entry)
                if path is not None and (best is None or len(path) < len(best[0])):
                    best = (path, via, src)
        if best is None or len(best[0]) > tree_size(child):
            return False
        path, via, src = best
        prev = src
        for cell in path:
            b = Plb("buffer")
            if prev == (cell[0] + 1, cell[1]):             # from below: pass Inp_0
                b.points |= {arch.pass_point("inp0").name, arch.find("inp0", "below", False).name,
                             arch.const_point("inp1", arch.const_data).name}
            else:                                         # from the right: pass Inp_1
                b.points |= {arch.pass_point("inp1").name, arch.find("inp1", "right", False).name,
                             arch.const_point("inp0", arch.const_data).name}
            put(cell[0], cell[1], b)
            prev = cell
        if via == "below":
            pts = grid[(r, col)].points
            pts.discard(arch.find("inp1", "right", False).name)
            pts.add(arch.find("inp1", "below", False).name)
        shared[0] += 1
        return True

    def data_point(pin: str, edge: tuple[int, bool], source: str) -> str:
        n, comp = edge
        if bdd.is_terminal(n):
            return arch.const_point(pin, int(not comp)).name
        return arch.find(pin, source, comp).name

    def chain(node: int, row: int, col: int):
        vertex = []
        members = []
        n, r = node, row
        while True:
            lo, hi = bdd.lo(n), bdd.hi(n)
            var = bdd.graph.nodes[n]["var"]
            plb = Plb("node", n, var, chain=len(vertices))
            plb.points.add(arch.find("select", "input", False, order.index(var)).name)
            plb.points.add(data_point("inp0", lo, "below"))
            if bdd.is_terminal(hi[0]):
                plb.points.add(data_point("inp1", hi, "right"))
            elif hi[0] == lo[0]:
                plb.points.add(data_point("inp1", hi, "below"))
            else:
                plb.points.add(data_point("inp1", hi, "right"))
            put(r, col, plb)
            vertex.append((r, col))
            members.append((n, r))
            if bdd.is_terminal(lo[0]):
                break
            n, r = lo[0], r + 1
        vertices.append(vertex)
        for n, r in reversed(members):          # bottom-up: each 1-child starts the next vertex
            lo, hi = bdd.lo(n), bdd.hi(n)
            if bdd.is_terminal(hi[0]) or hi[0] == lo[0]:
                continue
            if share and route(hi[0], r, col, bdd.is_terminal(lo[0])):
                continue
            c_new = next_col[0]
            next_col[0] += 1
            for cb in range(col + 1, c_new):    # buffers carry the 1-child leftwards on row r
                b = Plb("buffer")
                b.points |= {arch.pass_point("inp1").name, arch.find("inp1", "right", False).name,
                             arch.const_point("inp0", arch.const_data).name}
                put(r, cb, b)
            chain(hi[0], r, c_new)

    for name, (n, comp) in bdd.roots.items():
        col = next_col[0]
        next_col[0] += 1
        if bdd.is_terminal(n):                  # a constant output: one buffer of the constant pair
            b = Plb("buffer")
            b.points |= {arch.pass_point("inp0").name, arch.const_point("inp0", int(not comp)).name,
                         arch.const_point("inp1", arch.const_data).name}
            put(0, col, b)
            vertices.append([])
        else:
            chain(n, 0, col)
        # a constant output's buffer already gives its value: its output pair goes out straight
        grid[(0, col)].points.add(arch.find("out", "column_out", comp and not bdd.is_terminal(n)).name)
        outputs[name] = (0, col)
    rows = 1 + max(r for r, _c in grid)
    cols = next_col[0]
    if len(outputs) > arch.max_outputs:
        raise MappingError(f"{len(outputs)} outputs; the array serves at most {arch.max_outputs}")
    if rows > arch.max_rows or cols > arch.max_cols:
        raise MappingError(f"the placement needs {rows} rows x {cols} columns; the array has at most "
                           f"{arch.max_rows} x {arch.max_cols}")
    return Placement(grid, rows, cols, outputs, vertices, shared[0])


# ------------------------------------------------------------------------------ placement check

def connection_graph(points: dict[tuple[int, int], set[str]], arch: Arch) -> nx.MultiDiGraph:
    """The placed array as a graph of its configured points: an edge (src -> (r, c)) per data or
    output point, keyed by the PLB pin, with `crossed`; sources are PLBs, ("const", value) or
    ("out", col)."""
    g = nx.MultiDiGraph()
    for (r, c), pts in points.items():
        g.add_node((r, c))
        for name in pts:
            p = arch.by_name.get(name)
            if p is None:
                raise MappingError(f"PLB ({r}, {c}): unknown configuration point {name}")
            if p.pin == "select":
                continue
            if p.source == "below":
                g.add_edge((r + 1, c), (r, c), key=p.pin, crossed=p.crossed)
            elif p.source == "right":
                g.add_edge((r, c + 1), (r, c), key=p.pin, crossed=p.crossed)
            elif p.source == "const_data":
                g.add_edge(("const", arch.const_data ^ int(p.crossed)), (r, c), key=p.pin, crossed=False)
            elif p.source == "column_out":
                g.add_edge((r, c), ("out", c), key=p.pin, crossed=p.crossed)
    return g


def check(bdd: Robdd, pl: Placement, arch: Arch) -> list[str]:
    """Every ROBDD edge of every placed node is a neighbour connection or a path through buffers
    with the edge's polarity; each output pair is driven by one PLB, the output's root; each node
    PLB selects on its variable; the MSBT rule holds (one 0-edge chain a column, contiguous,
    each 0-child directly below its parent, each vertex starting in its parent's row)."""
    pts = {rc: p.points for rc, p in pl.grid.items()}
    g = connection_graph(pts, arch)
    out: list[str] = []
    sel = {p.name: p for p in arch.points if p.pin == "select"}

    def select_of(rc):
        s = [sel[n] for n in pts.get(rc, ()) if n in sel]
        return s[0] if len(s) == 1 else None

    def source(rc, pin, depth=0):
        """(node or ("const", v), polarity) feeding pin of the PLB at rc, through buffers."""
        if rc not in g:
            return None, f"no PLB at {rc}"
        ins = [(u, d) for u, _v, k, d in g.in_edges(rc, keys=True, data=True) if k == pin]
        if len(ins) != 1:
            return None, f"{len(ins)} sources"
        u, d = ins[0]
        if isinstance(u, tuple) and u[0] == "const":
            return ("const", u[1]), False
        if u not in pl.grid:
            return None, f"source {u} is not a placed PLB"
        src = pl.grid[u]
        if src.kind == "node":
            return src.node, d["crossed"]
        s = select_of(u)
        if s is None or s.source != "const_select" or depth > arch.max_rows + arch.max_cols:
            return None, f"buffer {u} has no constant select"
        passed = "inp0" if (arch.const_select ^ int(s.crossed)) == 0 else "inp1"
        n, pol = source(u, passed, depth + 1)
        if n is None:
            return None, pol
        return n, (pol ^ d["crossed"])

    order = bdd.order
    for rc, p in sorted(pl.grid.items()):
        if p.kind != "node":
            continue
        s = select_of(rc)
        if s is None or s.source != "input" or s.k != order.index(p.var):
            out.append(f"PLB {rc} ({bdd.name(p.node)}): select is not the pair of {p.var}")
        for role, edge in (("inp0", bdd.lo(p.node)), ("inp1", bdd.hi(p.node))):
            n, pol = source(rc, role)
            if n is None:
                out.append(f"PLB {rc} ({bdd.name(p.node)}): {role}: {pol}")
                continue
            cn, cc = edge
            if bdd.is_terminal(cn):
                want = ("const", int(not cc))
                if n != want:
                    out.append(f"PLB {rc} ({bdd.name(p.node)}): {role} should be the constant {want[1]}, is {n}")
            elif n != cn or pol != cc:
                out.append(f"PLB {rc} ({bdd.name(p.node)}): {role} edge to {bdd.name(cn)}{'~' if cc else ''} "
                           f"is not kept (found {n if isinstance(n, tuple) else bdd.name(n)}{'~' if pol else ''})")
    for name, (n, comp) in bdd.roots.items():
        rc = pl.outputs[name]
        drv = [(u, d) for u, v, k, d in g.edges(keys=True, data=True) if v == ("out", rc[1])]
        if len(drv) != 1 or drv[0][0] != rc:
            out.append(f"output {name}: column {rc[1]} output pair driven by {[u for u, _ in drv]}, not by {rc} alone")
            continue
        p = pl.grid[rc]
        pol = drv[0][1]["crossed"]
        if bdd.is_terminal(n):
            got, gp = source(rc, "inp0")
            if got != ("const", int(not comp)) or pol:
                out.append(f"output {name}: constant {int(not comp)} not given")
        elif p.node != n or pol != comp:
            out.append(f"output {name}: PLB {rc} is not its root {bdd.name(n)}{'~' if comp else ''}")
    # MSBT rule
    cols_nodes: dict[int, list[int]] = {}
    for (r, c), p in pl.grid.items():
        if p.kind == "node":
            cols_nodes.setdefault(c, []).append(r)
    if len(cols_nodes) != sum(1 for v in pl.vertices if v) or pl.cols != len(pl.vertices):
        out.append(f"MSBT: {len(pl.vertices)} vertices but {len(cols_nodes)} columns hold nodes, {pl.cols} columns")
    for c, rs in cols_nodes.items():
        rs.sort()
        if rs != list(range(rs[0], rs[0] + len(rs))):
            out.append(f"MSBT: the nodes of column {c} are not contiguous (rows {rs})")
        for r in rs[:-1]:
            lo = bdd.lo(pl.grid[(r, c)].node)
            below = pl.grid.get((r + 1, c))
            if below is None or below.node != lo[0]:
                out.append(f"MSBT: PLB ({r + 1}, {c}) is not the 0-child of ({r}, {c})")
        top = pl.grid[(rs[0], c)]
        if rs[0] == 0 and (0, c) in pl.outputs.values():
            continue
        left = [(rs[0], cc) for cc in range(c) if pl.grid.get((rs[0], cc)) and pl.grid[(rs[0], cc)].kind == "node"
                and bdd.hi(pl.grid[(rs[0], cc)].node)[0] == top.node]
        if not left:
            out.append(f"MSBT: column {c} starts at row {rs[0]} with no parent in that row to its left")
    if pl.rows != 1 + max(r for r, _ in pl.grid):
        out.append(f"rows {pl.rows} is not the lowest row used + 1")
    return out
