"""Kit-XOR sign-off: shows that a generated cell is not a copy of a kit standard cell.

For each cell of the kit's standard-cell GDS, the layers named in spec [xor] layers
(Activ, GatPoly, Metal1) of our cell are XORed with the kit cell's, after both are aligned on
the lower-left corner of the bounding box of those layers taken together. Our cell is tried in
all 8 orientations (R0, R90, R180, R270, M0, M45, M90, M135), so a rotated or mirrored copy is
caught as well. Our cell *equals* a kit cell when, for one orientation, the XOR of every
compared layer is empty (exact, in database units); one layer matching alone is not equality.

Verdict "fail" when our cell equals any kit cell. Anything that stops the comparison from
running (missing or unreadable GDS, missing top cell, an empty compared layer in our cell,
kit GDS missing or holding no cells) raises XorError; the CLI then also records "fail" and
exits 2.

CLI:  python -m omtile.signoff.xor --gds build/omtile_plb.gds [--cell omtile_plb] [--out F]
      exit 0 pass, 1 fail, 2 error; the result JSON goes to F, or build/results/xor.json.
"""
from __future__ import annotations

import argparse
import json
import os
import shlex
import sys
import time
from pathlib import Path

import klayout.db as kdb

from .. import runinfo, spec, tech
from ..cells.common import read_layout

STEP = "xor"

# the 8 orientations of the square group, by KLayout's names
ORIENTATIONS: dict[str, kdb.Trans] = {
    "R0": kdb.Trans.R0,
    "R90": kdb.Trans.R90,
    "R180": kdb.Trans.R180,
    "R270": kdb.Trans.R270,
    "M0": kdb.Trans.M0,
    "M45": kdb.Trans.M45,
    "M90": kdb.Trans.M90,
    "M135": kdb.Trans.M135,
}


class XorError(RuntimeError):
    """The XOR comparison could not run (missing input, empty layer, no kit cells, ...)."""


def layer_names() -> list[str]:
    """The compared layers, from spec [xor] layers."""
    names = spec.load().get("xor", {}).get("layers")
    if not names or not isinstance(names, list) or not all(isinstance(n, str) for n in names):
        raise XorError("spec [xor] layers is missing or not a list of layer names")
    return list(names)


def default_kit_gds() -> Path:
    """The kit's standard-cell GDS: <stdcell_dir>/gds/<stdcell_lib>.gds."""
    try:
        return tech.stdcell_dir() / "gds" / f"{spec.load()['kit']['stdcell_lib']}.gds"
    except tech.KitMissing as e:
        raise XorError(f"kit not found: {e}") from e


def _shown(path: Path) -> str:
    """A path for the record: $PDK_ROOT/... inside the kit, repo-relative inside the repo."""
    p = Path(path).resolve()
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + str(p.relative_to(Path(root).resolve()))
        except ValueError:
            pass
    try:
        return str(p.relative_to(spec.ROOT))
    except ValueError:
        return str(path)


def _read(path: Path, what: str) -> kdb.Layout:
    return read_layout(path, what, XorError)


def _layer_numbers(names: list[str]) -> list[tuple[int, int]]:
    try:
        return [tech.layer(n) for n in names]
    except (KeyError, tech.KitMissing, OSError) as e:
        raise XorError(f"layer numbers unavailable: {e}") from e


def _regions(ly: kdb.Layout, cell: kdb.Cell, lds: list[tuple[int, int]],
             scale: float = 1.0) -> list[kdb.Region]:
    """Merged, flattened region of each layer (empty region if the layer is absent)."""
    out = []
    for l, d in lds:
        li = ly.find_layer(l, d)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        if scale != 1.0:
            r = r.transformed(kdb.ICplxTrans(scale))
        out.append(r.merged())
    return out


def _normalised(regs: list[kdb.Region], t: kdb.Trans) -> list[kdb.Region]:
    """Apply orientation t, then move the joint bounding box's lower-left corner to (0, 0)."""
    moved = [r.transformed(t) for r in regs]
    bb = kdb.Box()
    for r in moved:
        bb += r.bbox()
    if bb.empty():
        return moved
    shift = kdb.Trans(-bb.left, -bb.bottom)
    return [r.transformed(shift) for r in moved]


def _pick_cell(ly: kdb.Layout, cell: str | None, gds: Path) -> kdb.Cell:
    if cell is not None:
        c = ly.cell(cell)
        if c is None:
            raise XorError(f"cell {cell} not in {gds}")
        return c
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise XorError(f"{gds} has {len(tops)} top cells; name one with --cell")
    return tops[0]


def compare(gds: Path, cell: str | None = None, kit_gds: Path | None = None,
            may_be_empty: tuple[str, ...] = ()) -> dict:
    """XOR our cell against every kit cell; see the module docstring for the rule.

    Returns {"verdict", "cell", "kit_cells_compared", "equal_to", "matches", "closest",
    "closest_relative", "layers", "orientations", "gds", "kit_gds", "rule", "wall_s"};
    "closest" is the kit cell (and orientation) with the least total XOR area,
    "closest_relative" the one with the least XOR area / (our area + kit area), summed over
    the layers (0 = equal, 1 = no overlap), which does not favour the smallest kit cells.
    may_be_empty: compared layers our cell may lack (GatPoly of a cell with no devices); every
    other compared layer must hold shapes, and at least one must. Raises XorError if it cannot run.
    """
    t0 = time.perf_counter()
    gds = Path(gds)
    names = layer_names()
    kit_path = Path(kit_gds) if kit_gds is not None else default_kit_gds()
    lds = _layer_numbers(names)

    ours_ly = _read(gds, "cell")
    ours = _pick_cell(ours_ly, cell, gds)
    kit_ly = _read(kit_path, "kit")
    kit_cells = [c for c in kit_ly.each_cell()]
    if not kit_cells:
        raise XorError(f"kit GDS {kit_path} holds no cells")
    for (l, d), n in zip(lds, names):
        if kit_ly.find_layer(l, d) is None:
            raise XorError(f"kit GDS {kit_path} has no {n} ({l}/{d}) shapes at all")

    # work in the finer of the two database units; the coarser must be a whole multiple
    dbu = min(ours_ly.dbu, kit_ly.dbu)
    scales = []
    for d in (ours_ly.dbu, kit_ly.dbu):
        k = d / dbu
        if abs(k - round(k)) > 1e-9:
            raise XorError(f"database units {ours_ly.dbu} and {kit_ly.dbu} are not commensurate")
        scales.append(float(round(k)))
    ours_scale, kit_scale = scales
    ours_regs = _regions(ours_ly, ours, lds, ours_scale)
    for n, r in zip(names, ours_regs):
        if r.is_empty() and n not in may_be_empty:
            raise XorError(f"cell {ours.name} in {gds} has no {n} shapes")
    if all(r.is_empty() for r in ours_regs):
        raise XorError(f"cell {ours.name} in {gds} has none of the compared layers {names}")
    um2 = dbu ** 2
    ours_orients = {o: _normalised(ours_regs, t) for o, t in ORIENTATIONS.items()}

    matches: list[dict] = []
    closest: dict | None = None
    closest_rel: dict | None = None           # least XOR area / (our area + kit area)
    ours_area = sum(r.area() for r in ours_regs) * um2
    for kc in kit_cells:
        kregs = _normalised(_regions(kit_ly, kc, lds, kit_scale), kdb.Trans.R0)
        kit_area = sum(r.area() for r in kregs) * um2
        best: dict | None = None              # this kit cell's least-XOR orientation
        for o, oregs in ours_orients.items():
            x = [a ^ b for a, b in zip(oregs, kregs)]
            if all(r.is_empty() for r in x):
                matches.append({"kit_cell": kc.name, "orientation": o})
            dbu_areas = [r.area() for r in x]   # integers, dbu^2
            if best is None or sum(dbu_areas) < best["_a"]:
                best = {"kit_cell": kc.name, "orientation": o, "_a": sum(dbu_areas),
                        "xor_area_um2": round(sum(dbu_areas) * um2, 6),
                        "xor_area_by_layer_um2": {n: round(a * um2, 6)
                                                  for n, a in zip(names, dbu_areas)}}
        rel = best["_a"] * um2 / (ours_area + kit_area)
        best["xor_rel"] = round(rel, 6)
        if closest is None or best["_a"] < closest["_a"]:
            closest = best
        if closest_rel is None or rel < closest_rel["_rel"]:
            closest_rel = dict(best, _rel=rel)

    equal_to = sorted({m["kit_cell"] for m in matches})
    return {
        "verdict": "fail" if equal_to else "pass",
        "cell": ours.name,
        "gds": _shown(gds),
        "kit_gds": _shown(kit_path),
        "kit_cells_compared": len(kit_cells),
        "equal_to": equal_to,
        "matches": matches,
        "closest": {k: v for k, v in closest.items() if not k.startswith("_")},
        "closest_relative": {k: v for k, v in closest_rel.items() if not k.startswith("_")},
        "layers": names,
        "orientations": list(ORIENTATIONS),
        "rule": "equal = empty XOR on every layer, lower-left of the joint bbox aligned, "
                "any of the 8 orientations of our cell",
        "wall_s": round(time.perf_counter() - t0, 3),
    }


def _write(data: dict, out: Path | None) -> Path:
    if out is None:
        return runinfo.write_result(STEP, data)
    data = dict(data)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omtile.signoff.xor", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True, type=Path, help="our GDS")
    ap.add_argument("--cell", default=None, help="cell to compare (default: the only top cell)")
    ap.add_argument("--kit-gds", default=None, type=Path, help="kit GDS (default: the kit's stdcell GDS)")
    ap.add_argument("--out", default=None, type=Path, help="result JSON (default: build/results/xor.json)")
    a = ap.parse_args(argv)
    args = sys.argv[1:] if argv is None else argv
    command = " ".join(shlex.quote(x) for x in ["python", "-m", "omtile.signoff.xor", *args])
    t0 = time.perf_counter()
    try:
        data = compare(a.gds, a.cell, a.kit_gds)
        rc = 0 if data["verdict"] == "pass" else 1
    except XorError as e:
        data = {"verdict": "fail", "error": str(e), "gds": _shown(a.gds), "cell": a.cell,
                "wall_s": round(time.perf_counter() - t0, 3)}
        rc = 2
        print(f"xor: ERROR: {e}", file=sys.stderr)
    data["run"] = runinfo.stamp(command)
    out = _write(data, a.out)
    if rc != 2:
        c, r = data["closest"], data["closest_relative"]
        print(f"xor: {data['verdict']}: {data['cell']} vs {data['kit_cells_compared']} kit cells "
              f"({', '.join(data['layers'])}; 8 orientations); equal to: "
              f"{', '.join(data['equal_to']) or 'none'}; closest {c['kit_cell']} ({c['orientation']}) "
              f"XOR {c['xor_area_um2']} um2; least relative XOR {r['kit_cell']} ({r['orientation']}) "
              f"{r['xor_rel']}")
    print(f"xor: wall time {data['wall_s']:.3f} s; result {out}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
