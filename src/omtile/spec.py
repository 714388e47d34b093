"""The specification (spec/omtile.toml): the one file that holds the project's numbers."""
from __future__ import annotations

import os
import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC_FILE = Path(os.environ.get("OMTILE_SPEC", ROOT / "spec" / "omtile.toml"))


@lru_cache(maxsize=None)
def load(path: str | None = None) -> dict:
    p = Path(path) if path else SPEC_FILE
    with open(p, "rb") as f:
        return tomllib.load(f)


def corners() -> dict:
    return load()["corners"]


def limits() -> dict:
    return load()["limits"]


def cells() -> dict[str, dict]:
    """The cell table: name -> its [cells.<name>] table, in the spec's order."""
    return load()["cells"]


def cell(name: str | None = None) -> dict:
    """One cell's table. Without a name only while the table holds one cell."""
    cs = cells()
    if name is None:
        if len(cs) != 1:
            raise KeyError(f"the cell table holds {len(cs)} cells: name one of {list(cs)}")
        return next(iter(cs.values()))
    if name not in cs:
        raise KeyError(f"cell {name} is not in the spec's cell table ({list(cs)})")
    return cs[name]


def generated_by(module: str) -> dict:
    """The table of the cell whose `generator` is this module (a generator finds its own table)."""
    hits = [c for c in cells().values() if c.get("generator") == module]
    if len(hits) != 1:
        raise KeyError(f"{len(hits)} cells of the table name generator {module}")
    return hits[0]


def ports_by_direction(c: dict, direction: str) -> list[str]:
    """The cell's ports of one direction ("input", "output", "inout"), in port order."""
    d = c["directions"]
    missing = [p for p in c["ports"] if p not in d]
    if missing:
        raise KeyError(f"cell {c['name']}: no direction for ports {missing}")
    return [p for p in c["ports"] if d[p] == direction]


def inputs(c: dict) -> list[str]:
    return ports_by_direction(c, "input")


def outputs(c: dict) -> list[str]:
    return ports_by_direction(c, "output")


def signal_ports(c: dict) -> list[str]:
    """The ports that carry logic (inputs and outputs, in port order; supplies are inout)."""
    return [p for p in c["ports"] if p in inputs(c) or p in outputs(c)]


def supplies(c: dict) -> list[str]:
    """The supply ports (inout), in port order."""
    return ports_by_direction(c, "inout")


def output_pairs(c: dict) -> list[list[str]]:
    """The dual-rail pairs whose both rails are outputs."""
    outs = set(outputs(c))
    return [list(p) for p in c.get("pairs", []) if p[0] in outs and p[1] in outs]


def swing(c: dict) -> dict:
    """The stated swing of the cell (the table its `swing` key names)."""
    return load()[c["swing"]]


KINDS = ("pass", "restoring")


def kind(c: dict) -> str:
    """The cell's kind (its table's `kind`): "pass" (outputs driven through pass devices from the
    inputs) or "restoring" (outputs driven from the supplies by the cell's own devices)."""
    k = c.get("kind")
    if k not in KINDS:
        raise KeyError(f"cell {c.get('name')}: kind = {k!r} is not one of {KINDS}")
    return k


def conventions(c: dict) -> dict:
    """The characterisation conventions of the cell's kind ([characterisation.<kind>]): the
    rules (energy_sources, load_energy, leakage_states), the header text, the texts in order."""
    k = kind(c)
    conv = load().get("characterisation", {}).get(k)
    if not conv:
        raise KeyError(f"cell {c.get('name')}: the spec has no [characterisation.{k}] table")
    for key in ("header", "texts", "energy_sources", "load_energy", "leakage_states"):
        if key not in conv:
            raise KeyError(f"[characterisation.{k}] has no {key}")
    missing = [t for t in conv["texts"] if t not in conv]
    if missing:
        raise KeyError(f"[characterisation.{k}] names texts {missing} that it does not hold")
    return conv


def power_ground(c: dict) -> tuple[str, str]:
    """The cell's supply ports (inout), power first: exactly two, in port order (the cell tables
    list the power port before the ground port)."""
    s = supplies(c)
    if len(s) != 2:
        raise KeyError(f"cell {c.get('name')}: {len(s)} supply (inout) ports {s}; the benches need power and ground")
    return s[0], s[1]
