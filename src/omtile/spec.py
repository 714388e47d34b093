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
