"""Remake a planted-fault patch against the current tree, so that it applies with `patch -F0`.

    python tools/remake_fault.py tests/faults/<cell>/<name>.patch
        re-anchor: each change of the patch (its removed lines, or for a pure insertion the
        line before it) is found again in the current file, the same change is made there and
        the diff is written anew with fresh context. Use it after the file was edited elsewhere
        (e.g. a generator redrawn) while the damaged lines themselves still exist.

    python tools/remake_fault.py tests/faults/<cell>/<name>.patch --file src/omtile/cells/plb.py \
        --old 'y_sb = g["S_y"][1] + m1s' --new 'y_sb = g["S_y"][1] + m1s - tech.grid()  # deliberate test bug'
        a new one-line edit: the one line of --file that holds --old gets --old replaced by --new.

Either way the patch keeps its header (the lines before the first '--- a/', which say that it is
a deliberate test bug; --header gives them for a new patch), and the result is checked with
`patch --dry-run -p1 -F0` on the tree. Exit 1 when a change cannot be placed (its lines are gone
or not unique): then edit the patch with --old/--new.
"""
from __future__ import annotations

import argparse
import difflib
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MARK = "DELIBERATE TEST BUG"


class RemakeError(RuntimeError):
    pass


def split_patch(text: str) -> tuple[str, list[tuple[str, list[str]]]]:
    """(header, [(relative path, hunk lines), ...]) of a unified diff."""
    i = text.find("--- a/")
    if i < 0:
        raise RemakeError("no '--- a/' line: not a unified diff")
    header, body = text[:i], text[i:]
    files = []
    for part in re.split(r"(?m)^(?=--- a/)", body):
        if not part.strip():
            continue
        lines = part.splitlines()
        rel = lines[0][len("--- a/"):].split("\t")[0].strip()
        if not lines[1].startswith("+++ b/"):
            raise RemakeError(f"{rel}: no '+++ b/' line")
        files.append((rel, lines[2:]))
    return header, files


def changes(hunk_lines: list[str]) -> list[tuple[list[str], list[str], list[str]]]:
    """Each run of -/+ lines in the hunks: (context lines before it, removed, added)."""
    out, ctx, rem, add = [], [], [], []

    def flush():
        if rem or add:
            out.append((list(ctx), list(rem), list(add)))

    for ln in hunk_lines:
        if ln.startswith("@@"):
            flush()
            ctx, rem, add = [], [], []
        elif ln.startswith("-"):
            if add:                        # a new run after an added block
                flush()
                ctx, rem, add = [], [], []
            rem.append(ln[1:])
        elif ln.startswith("+"):
            add.append(ln[1:])
        elif ln.startswith("\\"):
            continue
        else:
            if rem or add:
                flush()
                ctx, rem, add = [], [], []
            ctx.append(ln[1:] if ln.startswith(" ") else ln)
    flush()
    return out


def _find(lines: list[str], block: list[str], what: str) -> int:
    hits = [i for i in range(len(lines) - len(block) + 1) if lines[i:i + len(block)] == block]
    if len(hits) != 1:
        raise RemakeError(f"{what}: {len(hits)} places hold {block!r}")
    return hits[0]


def apply_changes(old: list[str], runs) -> list[str]:
    new = list(old)
    for ctx, rem, add in runs:
        if rem:
            try:
                i = _find(new, rem, "removed lines")
            except RemakeError:
                if not ctx:
                    raise
                # not unique alone: placed by the context lines before it as well
                i = _find(new, ctx + rem, "context and removed lines") + len(ctx)
            new[i:i + len(rem)] = add
        else:
            if not ctx:
                raise RemakeError("an insertion with no line before it cannot be placed")
            i = _find(new, ctx[-1:], "line before an insertion")
            new[i + 1:i + 1] = add
    return new


def diff(rel: str, old: list[str], new: list[str]) -> str:
    d = "".join(difflib.unified_diff([ln + "\n" for ln in old], [ln + "\n" for ln in new],
                                     f"a/{rel}", f"b/{rel}", n=3))
    if not d:
        raise RemakeError(f"{rel}: the change leaves the file as it was")
    return d


def one_line_edit(lines: list[str], old: str, new: str) -> list[str]:
    hits = [i for i, ln in enumerate(lines) if old in ln]
    if len(hits) != 1:
        raise RemakeError(f"{len(hits)} lines hold {old!r}")
    out = list(lines)
    out[hits[0]] = out[hits[0]].replace(old, new)
    return out


def check_applies(patch: Path, tree: Path = ROOT) -> str:
    """'' when the patch applies to the tree with no fuzz; else patch's message."""
    p = subprocess.run(["patch", "--dry-run", "-p1", "-F0", "--batch", "--forward", "-d", str(tree),
                        "-i", str(patch)], capture_output=True, text=True)
    return "" if p.returncode == 0 else (p.stdout + p.stderr).strip()


def remake(patch: Path, file: str | None = None, old: str | None = None, new: str | None = None,
           header: str | None = None, tree: Path = ROOT) -> str:
    text = patch.read_text() if patch.exists() else ""
    if file:
        head = header if header is not None else (text[:text.find("--- a/")] if "--- a/" in text else "")
        lines = (tree / file).read_text().splitlines()
        body = diff(file, lines, one_line_edit(lines, old, new))
    else:
        head, files = split_patch(text)
        if header is not None:
            head = header
        body = ""
        for rel, hunks in files:
            lines = (tree / rel).read_text().splitlines()
            body += diff(rel, lines, apply_changes(lines, changes(hunks)))
    if MARK not in "\n".join(head.splitlines()[:2]):
        raise RemakeError(f"the patch's first lines must say {MARK!r}")
    if not head.endswith("\n\n"):
        head = head.rstrip("\n") + "\n\n"
    return head + body


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("patch", type=Path)
    ap.add_argument("--file", help="a one-line edit of this file (relative to the tree)")
    ap.add_argument("--old")
    ap.add_argument("--new")
    ap.add_argument("--header", help="header text of a new patch (must say DELIBERATE TEST BUG)")
    a = ap.parse_args(argv)
    if a.file and (a.old is None or a.new is None):
        ap.error("--file needs --old and --new")
    try:
        text = remake(a.patch, a.file, a.old, a.new, a.header)
    except (RemakeError, OSError) as ex:
        print(f"remake_fault: {a.patch}: {ex}", file=sys.stderr)
        return 1
    a.patch.write_text(text)
    msg = check_applies(a.patch)
    if msg:
        print(f"remake_fault: {a.patch} does not apply with -F0:\n{msg}", file=sys.stderr)
        return 1
    print(f"rewrote {a.patch}; applies with patch -F0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
