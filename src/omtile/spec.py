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
