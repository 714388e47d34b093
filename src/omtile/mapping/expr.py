"""Inputs of the mapping flow: a Boolean expression, or an espresso PLA file, and a variable order.

Expression grammar (lowest precedence first; `?:` is right-associative, the others left):
    expr    := or ['?' expr ':' expr]          a ? b : c  is the mux: b where a = 1, else c
    or      := xor ('|' xor)*
    xor     := and ('^' and)*
    and     := unary ('&' unary)*
    unary   := ('~' | '!') unary | atom
    atom    := NAME | '0' | '1' | '(' expr ')'
NAME is [A-Za-z_][A-Za-z0-9_]*. A syntax error raises MappingError naming the column (1-based).

PLA: the espresso format: `.i N`, `.o M`, optional `.ilb` and `.ob` names, `.p` (row count,
checked when given), rows of N input characters (0, 1, -) and M output characters (1 sets the
output on that cube; 0, - and ~ leave it), `.e` (or end of file). Type fd (the default): an
output is the OR of the cubes whose output character is 1. Any other directive, a row of the wrong
width or an unknown character is an error naming the line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


class MappingError(ValueError):
    """A bad input or a failed check of the mapping flow: one line naming the problem."""


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])(?![0-9A-Za-z_])|(?P<op>[~!&|^()?:]))")

# Verilog keywords cannot name a port of the emitted netlist
VERILOG_KEYWORDS = frozenset("""always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos
config deassign default defparam design disable edge else end endcase endconfig endfunction endgenerate
endmodule endprimitive endspecify endtable endtask event for force forever fork function generate genvar
highz0 highz1 if ifnone incdir include initial inout input instance integer join large liblist library
localparam macromodule medium module nand negedge nmos nor noshowcancelled not notif0 notif1 or output
parameter pmos posedge primitive pull0 pull1 pulldown pullup pulsestyle_onevent pulsestyle_ondetect rcmos
real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small
specify specparam strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1
triand trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor logic bit
""".split())


# names the emitted netlists use for their own wires and instances (omtile.mapping.emit, .readers)
_INTERNAL = re.compile(r"(g_in\d+|g_c[sd])_[tf]|o_\d+_\d+_[tf]|p_\d+_\d+_\w+_[tf]|col\d+_[tf]|drv_\w+|plb_\d+_\d+|dut|\w+_bar")


def port_name_problem(v: str) -> str | None:
    """Why v cannot name a port of the emitted netlist (None if it can)."""
    if v in VERILOG_KEYWORDS:
        return f"{v} is a Verilog keyword"
    if _INTERNAL.fullmatch(v):
        return f"{v} is a name the netlist uses for its own wires"
    if v == phase_port():
        return f"{v} is the netlist's phase port (spec [array_layout] phase_pin)"
    return None


def phase_port() -> str:
    """The phase input of the emitted netlists (as of the drawn array): spec [array_layout] phase_pin."""
    from .. import spec
    return spec.load()["array_layout"]["phase_pin"]


def tokenize(text: str) -> list[tuple[str, str, int]]:
    """(kind, text, column) tokens; kind is name, const or op; column is 1-based."""
    out, pos = [], 0
    while pos < len(text):
        if text[pos:].strip() == "":
            break
        m = _TOKEN.match(text, pos)
        if not m:
            col = pos + len(text[pos:]) - len(text[pos:].lstrip()) + 1
            raise MappingError(f"syntax error at column {col}: unexpected {text[col - 1]!r}")
        kind = m.lastgroup
        col = m.start(kind) + 1
        out.append((kind, m.group(kind), col))
        pos = m.end()
    return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = tokenize(text)
        self.k = 0

    def peek(self):
        return self.toks[self.k] if self.k < len(self.toks) else ("end", "", len(self.text) + 1)

    def take(self, op: str | None = None):
        t = self.peek()
        if op is not None and t[1] != op:
            what = "end of expression" if t[0] == "end" else repr(t[1])
            raise MappingError(f"syntax error at column {t[2]}: expected {op!r}, found {what}")
        self.k += 1
        return t

    def parse(self):
        if not self.toks:
            raise MappingError("empty expression")
        e = self.expr()
        t = self.peek()
        if t[0] != "end":
            raise MappingError(f"syntax error at column {t[2]}: unexpected {t[1]!r}")
        return e

    def expr(self):
        c = self.binary(0)
        if self.peek()[1] == "?":
            self.take("?")
            a = self.expr()
            self.take(":")
            b = self.expr()
            return ("ite", c, a, b)
        return c

    _LEVELS = [("|", "or"), ("^", "xor"), ("&", "and")]

    def binary(self, lvl: int):
        if lvl == len(self._LEVELS):
            return self.unary()
        op, name = self._LEVELS[lvl]
        e = self.binary(lvl + 1)
        while self.peek()[1] == op:
            self.take(op)
            e = (name, e, self.binary(lvl + 1))
        return e

    def unary(self):
        t = self.peek()
        if t[1] in ("~", "!"):
            self.take()
            return ("not", self.unary())
        if t[0] == "name":
            self.take()
            return ("var", t[1])
        if t[0] == "const":
            self.take()
            return ("const", int(t[1]))
        if t[1] == "(":
            self.take("(")
            e = self.expr()
            self.take(")")
            return e
        what = "end of expression" if t[0] == "end" else repr(t[1])
        raise MappingError(f"syntax error at column {t[2]}: expected a variable, 0, 1, '~', '!' or '(', found {what}")


def parse(text: str):
    """The expression's syntax tree: nested tuples (var name) (const v) (not e) (and|or|xor a b)
    (ite c a b)."""
    if text is None or not text.strip():
        raise MappingError("empty expression")
    return _Parser(text).parse()


def variables(tree) -> list[str]:
    """The variables of a tree in order of first appearance."""
    out: list[str] = []

    def walk(t):
        if t[0] == "var":
            if t[1] not in out:
                out.append(t[1])
        elif t[0] != "const":
            for s in t[1:]:
                walk(s)
    walk(tree)
    return out


def evaluate(tree, values: dict[str, int]) -> int:
    op = tree[0]
    if op == "var":
        return values[tree[1]]
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate(tree[1], values)
    if op == "ite":
        return evaluate(tree[2], values) if evaluate(tree[1], values) else evaluate(tree[3], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def vector(k: int, order: list[str]) -> dict[str, int]:
    """Vector k of the 2^n: the first variable of the order is the most significant bit."""
    n = len(order)
    return {v: (k >> (n - 1 - i)) & 1 for i, v in enumerate(order)}


@dataclass
class Function:
    """One output: its name and a truth table over the order (bit k = value at vector k)."""
    name: str
    evaluate: object            # values dict -> 0/1
    source: str                 # the expression text, or "PLA <file> output <name>"
    tree: object = None         # the expression tree (expressions)
    cubes: list | None = None   # the PLA cubes of this output: input strings of 0 1 -
    cubes_inputs: list | None = None   # the PLA's input names (.ilb), one a cube character

    def table(self, order: list[str]) -> int:
        t = 0
        for k in range(1 << len(order)):
            if self.evaluate(vector(k, order)):
                t |= 1 << k
        return t


def check_order(order: list[str], used: list[str], max_inputs: int) -> list[str]:
    """The order, checked: no duplicate, every variable used is in it, names are identifiers,
    and the array serves that many inputs."""
    if not order:
        raise MappingError("empty variable order")
    seen = set()
    for v in order:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", v):
            raise MappingError(f"variable order: {v!r} is not a variable name")
        if v in seen:
            raise MappingError(f"variable order: {v} appears twice")
        why = port_name_problem(v)
        if why:
            raise MappingError(f"variable {v} cannot name a port of the netlist: {why}")
        seen.add(v)
    missing = [v for v in used if v not in seen]
    if missing:
        raise MappingError(f"variable {missing[0]} is not in the order ({','.join(order)})")
    if len(order) > max_inputs:
        raise MappingError(f"{len(order)} inputs in the order; the array serves at most {max_inputs}")
    return list(order)


def from_expr(text: str, order: list[str] | None, max_inputs: int, name: str = "f") -> tuple[list[Function], list[str]]:
    tree = parse(text)
    used = variables(tree)
    if order is None:
        raise MappingError("no variable order given (ORDER=a,b,...)")
    order = check_order(order, used, max_inputs)
    if name in order:
        raise MappingError(f"output name {name} is also an input")
    return [Function(name, lambda v, t=tree: evaluate(t, v), text, tree=tree)], order


def read_pla(path: Path, order: list[str] | None, max_inputs: int) -> tuple[list[Function], list[str]]:
    """The PLA's outputs as functions and the order (the given one, else the .ilb order)."""
    p = Path(path)
    try:
        lines = p.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as ex:
        raise MappingError(f"PLA {p}: cannot read ({ex.__class__.__name__}: {ex})") from None
    ni = no = np_ = None
    ilb = ob = None
    rows: list[tuple[str, str, int]] = []
    ended = False
    for ln_no, raw in enumerate(lines, 1):
        ln = raw.split("#", 1)[0].strip()
        if not ln:
            continue
        if ended:
            raise MappingError(f"PLA {p} line {ln_no}: text after .e")
        if ln.startswith("."):
            parts = ln.split()
            d = parts[0]
            try:
                if d == ".i":
                    ni = int(parts[1]) if len(parts) == 2 else None
                    if ni is None or ni < 1:
                        raise ValueError
                elif d == ".o":
                    no = int(parts[1]) if len(parts) == 2 else None
                    if no is None or no < 1:
                        raise ValueError
                elif d == ".p":
                    np_ = int(parts[1]) if len(parts) == 2 else None
                    if np_ is None or np_ < 0:
                        raise ValueError
                elif d == ".ilb":
                    ilb = parts[1:]
                elif d == ".ob":
                    ob = parts[1:]
                elif d == ".type":
                    if parts[1:] != ["fd"]:
                        raise MappingError(f"PLA {p} line {ln_no}: only .type fd is read, not {' '.join(parts[1:])}")
                elif d in (".e", ".end"):
                    ended = True
                else:
                    raise MappingError(f"PLA {p} line {ln_no}: unknown directive {d}")
            except (ValueError, IndexError):
                raise MappingError(f"PLA {p} line {ln_no}: bad {d} line: {raw.strip()!r}") from None
            continue
        if ni is None or no is None:
            raise MappingError(f"PLA {p} line {ln_no}: a row before .i and .o")
        parts = ln.split()
        if len(parts) == 2:
            ins, outs = parts
        elif len(parts) == 1 and len(ln) == ni + no:
            ins, outs = ln[:ni], ln[ni:]
        else:
            raise MappingError(f"PLA {p} line {ln_no}: a row is {ni} input and {no} output characters: {raw.strip()!r}")
        if len(ins) != ni or len(outs) != no:
            raise MappingError(f"PLA {p} line {ln_no}: row has {len(ins)} inputs and {len(outs)} outputs, "
                               f".i {ni} .o {no}")
        bad = [ch for ch in ins if ch not in "01-"] + [ch for ch in outs if ch not in "01-~"]
        if bad:
            raise MappingError(f"PLA {p} line {ln_no}: unknown character {bad[0]!r}")
        rows.append((ins, outs, ln_no))
    if ni is None or no is None:
        raise MappingError(f"PLA {p}: no .i or no .o line")
    if np_ is not None and np_ != len(rows):
        raise MappingError(f"PLA {p}: .p {np_} but {len(rows)} rows")
    ilb = ilb if ilb is not None else [f"x{k}" for k in range(ni)]
    ob = ob if ob is not None else [f"y{k}" for k in range(no)]
    if len(ilb) != ni:
        raise MappingError(f"PLA {p}: .ilb names {len(ilb)} inputs, .i is {ni}")
    if len(ob) != no:
        raise MappingError(f"PLA {p}: .ob names {len(ob)} outputs, .o is {no}")
    if len(set(ob)) != len(ob):
        raise MappingError(f"PLA {p}: .ob names an output twice")
    if set(ob) & set(ilb):
        raise MappingError(f"PLA {p}: {sorted(set(ob) & set(ilb))[0]} is both an input and an output")
    for o in ob:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", o) or port_name_problem(o):
            raise MappingError(f"PLA {p}: output name {o!r} cannot name a netlist port")
    order = check_order(order if order is not None else ilb, ilb, max_inputs)
    funcs = []
    for j, o in enumerate(ob):
        cubes = [ins for ins, outs, _ in rows if outs[j] == "1"]

        def f(v, cubes=cubes):
            return int(any(all(ch == "-" or int(ch) == v[ilb[i]] for i, ch in enumerate(c)) for c in cubes))
        funcs.append(Function(o, f, f"PLA {p.name} output {o}", cubes=cubes, cubes_inputs=list(ilb)))
    return funcs, order
