"""Kit facts: layer numbers from the kit's sg13g2.lyp, rule values from its DRC rule table.

Rule values are looked up under the kit's own rule names (``rule("M1.b")``); nothing here
restates a number.
"""
from __future__ import annotations

import json
import os
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

from . import spec


class KitMissing(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set")
    kit = Path(root) / spec.load()["kit"]["name"]
    if not kit.is_dir():
        raise KitMissing(f"kit {kit} not found")
    return kit


def klayout_tech() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "tech"


def stdcell_dir() -> Path:
    return pdk_root() / "libs.ref" / spec.load()["kit"]["stdcell_lib"]


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """'Metal1.drawing' -> (8, 0), read from the kit's layer properties file."""
    tree = ET.parse(klayout_tech() / "sg13g2.lyp")
    out: dict[str, tuple[int, int]] = {}
    for p in tree.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if not name or not src or "/" not in src:
            continue
        ld = src.split("@")[0]
        try:
            l, d = (int(x) for x in ld.split("/"))
        except ValueError:
            continue
        out.setdefault(name, (l, d))
    return out


def layer(name: str) -> tuple[int, int]:
    """layer('Metal1') is Metal1.drawing; layer('Metal1.pin') the pin purpose."""
    full = name if "." in name else name + ".drawing"
    try:
        return layers()[full]
    except KeyError:
        raise KeyError(f"layer {full} not in the kit's sg13g2.lyp") from None


@lru_cache(maxsize=None)
def _rules() -> dict[str, float]:
    with open(klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json") as f:
        return json.load(f)["drc_rules"]


def rule(name: str) -> float:
    """rule('M1.b') -> the kit's value; Metal2..5 rules are the kit's Mn.*, vias Vn.*."""
    key = name.replace(".", "_")
    r = _rules()
    if key not in r:
        raise KeyError(f"rule {name} not in the kit's rule table")
    return float(r[key])


def grid() -> float:
    return float(_rules()["grid"])
