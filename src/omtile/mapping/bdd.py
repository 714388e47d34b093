"""ROBDD by cofactoring along the variable order ("DPA Resistant Logic Arrays for Security
Applications", sections 3.2 and 3.6): each output's truth table is split into its two cofactors
by the first variable of the order, recursively; a unique table merges isomorphic nodes, a node
whose two children are equal is dropped, and (with complement edges) a node is merged with its
complement: on dual rails a complement edge is a swap of the two rails.

The graph is a networkx MultiDiGraph. Nodes are ints: 0 is the terminal 1 (and, without
complement edges, 1 is the terminal 0); internal nodes count from 2 in creation order and carry
`var` (the variable) and `level` (its place in the order). Each internal node has two out-edges,
keyed "lo" (the variable at 0) and "hi" (at 1), each with `comp` (complement edge). With
complement edges the hi edge is never complemented (the convention of CUDD), so a function and its
complement share a node. An edge is a pair (node, comp).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import networkx as nx

T1 = 0        # terminal 1
T0 = 1        # terminal 0 (only without complement edges)


@dataclass
class Robdd:
    order: list[str]
    complement: bool
    graph: nx.MultiDiGraph = field(default_factory=nx.MultiDiGraph)
    roots: dict[str, tuple[int, bool]] = field(default_factory=dict)   # output -> edge

    # ---------------------------------------------------------------- queries
    def is_terminal(self, n: int) -> bool:
        return n in (T1, T0) and self.graph.nodes[n].get("terminal") is not None

    def lo(self, n: int) -> tuple[int, bool]:
        d = self.graph.get_edge_data(n, self._child(n, "lo"), key="lo")
        return self._child(n, "lo"), d["comp"]

    def hi(self, n: int) -> tuple[int, bool]:
        d = self.graph.get_edge_data(n, self._child(n, "hi"), key="hi")
        return self._child(n, "hi"), d["comp"]

    def _child(self, n: int, key: str) -> int:
        for _u, v, k in self.graph.out_edges(n, keys=True):
            if k == key:
                return v
        raise KeyError(f"node {n} has no {key} edge")

    def internal(self) -> list[int]:
        """Internal nodes reachable from the roots, in creation order."""
        seen: set[int] = set()
        for n, _c in self.roots.values():
            seen.add(n)
            seen |= nx.descendants(self.graph, n)
        return sorted(n for n in seen if not self.is_terminal(n))

    def count(self) -> int:
        return len(self.internal())

    def value(self, edge: tuple[int, bool], values: dict[str, int]) -> int:
        """The function of an edge at one vector (walks the graph)."""
        n, c = edge
        while not self.is_terminal(n):
            nxt = self.hi(n) if values[self.graph.nodes[n]["var"]] else self.lo(n)
            n, c = nxt[0], c ^ nxt[1]
        v = 1 if n == T1 else 0
        return v ^ int(c)

    def name(self, n: int) -> str:
        if self.is_terminal(n):
            return "terminal-1" if n == T1 else "terminal-0"
        return f"n{n}({self.graph.nodes[n]['var']})"


class Builder:
    """Shannon cofactoring of truth tables along the order with a unique table."""

    def __init__(self, order: list[str], complement: bool = True):
        self.bdd = Robdd(list(order), complement)
        self.n = len(order)
        g = self.bdd.graph
        g.add_node(T1, terminal=1)
        if not complement:
            g.add_node(T0, terminal=0)
        self.unique: dict[tuple, int] = {}
        self.computed: dict[tuple[int, int], tuple[int, bool]] = {}
        self.next_id = 2

    def const(self, v: int) -> tuple[int, bool]:
        if self.bdd.complement:
            return (T1, not v)
        return (T1 if v else T0, False)

    def key(self, level: int, lo: tuple[int, bool], hi: tuple[int, bool]) -> tuple:
        """The unique table's key: the node's level and both its edges (child and complement)."""
        return (level, lo, hi)

    def make(self, level: int, lo: tuple[int, bool], hi: tuple[int, bool]) -> tuple[int, bool]:
        """The node (level, lo, hi), reduced: equal children drop the node; with complement edges
        a complemented hi edge is moved to the node's output; the unique table merges isomorphic
        nodes."""
        if lo == hi:
            return lo
        out_comp = False
        if self.bdd.complement and hi[1]:
            lo, hi, out_comp = (lo[0], not lo[1]), (hi[0], False), True
        key = self.key(level, lo, hi)
        n = self.unique.get(key)
        if n is None:
            n = self.next_id
            self.next_id += 1
            self.unique[key] = n
            g = self.bdd.graph
            g.add_node(n, var=self.bdd.order[level], level=level)
            g.add_edge(n, lo[0], key="lo", comp=lo[1])
            g.add_edge(n, hi[0], key="hi", comp=hi[1])
        return (n, out_comp)

    def build(self, table: int, level: int = 0) -> tuple[int, bool]:
        """The edge of the function whose truth table over the variables level..n-1 is `table`
        (bit k: the vector k of those variables, the first one most significant)."""
        width = 1 << (self.n - level)
        full = (1 << width) - 1
        if table == 0:
            return self.const(0)
        if table == full:
            return self.const(1)
        memo = self.computed.get((level, table))
        if memo is not None:
            return memo
        half = width >> 1
        lo_t = table & ((1 << half) - 1)    # vectors whose variable `level` is 0 (the lower half)
        hi_t = table >> half
        e = self.make(level, self.build(lo_t, level + 1), self.build(hi_t, level + 1))
        self.computed[(level, table)] = e
        return e


def build(tables: dict[str, int], order: list[str], complement: bool = True) -> Robdd:
    """The shared ROBDD of the outputs (name -> truth table over the order)."""
    b = Builder(order, complement)
    for name, t in tables.items():
        b.bdd.roots[name] = b.build(t)
    return b.bdd
