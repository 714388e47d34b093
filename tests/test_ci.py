""".ci/run itself, on a copy with stand-in tools: it installs the Debian-packaged tools that are
missing (apt-get update first), checks the rest, runs `make test`, keeps the test count in view
and prints the list of unmet figures last, with an empty HOME. The stand-ins are shell scripts in
a PATH that holds nothing else but the shell utilities the script uses."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CELL, ROOT
from omtile import spec

CI = ROOT / ".ci" / "run"
UTILS = ["bash", "date", "grep", "sed", "tail", "tr", "sort", "dirname", "timeout", "cat", "env",
         "mkdir"]


def debian_tools() -> dict[str, str]:
    """The script's command -> Debian package table."""
    m = re.search(r"declare -A DEB=\((.*?)\)\n", CI.read_text(), re.S)
    assert m, "no DEB table in .ci/run"
    return dict(re.findall(r"\[([\w-]+)\]=([\w.+-]+)", m.group(1)))


def _stub(path: Path, body: str) -> None:
    path.write_text("#!/bin/bash\n" + body + "\n")
    path.chmod(0o755)


def ci_tree(tmp_path: Path, missing=(), make_rc=0, unmet_rc=0) -> tuple[Path, dict]:
    tree = tmp_path / "tree"
    (tree / ".ci").mkdir(parents=True)
    shutil.copy(CI, tree / ".ci" / "run")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for u in UTILS:
        os.symlink(shutil.which(u), bin_ / u)
    log = tmp_path / "calls.log"
    for tool in debian_tools():
        if tool not in missing and tool != "make":
            _stub(bin_ / tool, "exit 0")
    if "make" not in missing:
        _stub(bin_ / "make", f"""echo "make $*" >> {log}
if [ "$1" = test ]; then
  mkdir -p build/test-flow
  printf '[gds     ] {CELL}: pass      0.1 s\\nwall time per step (benchmark, not a gate): {CELL}/gds 0.1 s\\n' > build/test-flow/flow.out
  printf '........\\n========== 8 passed in 1.00s ==========\\n' > build/pytest.out
  exit {make_rc}
fi
if [ "$1" = -s ] && [ "$2" = unmet ]; then
  echo "LIST OF UNMET FIGURES (stand-in)"
  echo "end of the list"
  exit {unmet_rc}
fi
exit 3""")
    # apt-get stand-in: logs its arguments; an install puts a stand-in for each command
    # of the packages it was asked for on PATH
    pkg_cmds = {}
    for cmd, pkg in debian_tools().items():
        pkg_cmds.setdefault(pkg, []).append(cmd)
    installs = "\n".join(f'  {pkg}) for c in {" ".join(cmds)}; do printf "#!/bin/bash\\nexit 0\\n" > {bin_}/$c; '
                         f'{shutil.which("chmod")} +x {bin_}/$c; done;;' for pkg, cmds in pkg_cmds.items())
    _stub(bin_ / "apt-get", f"""echo "apt-get $*" >> {log}
[ "$1" = install ] || exit 0
for p in "$@"; do
  case "$p" in
{installs}
  esac
done""")
    _stub(bin_ / "pyenv", 'echo /stand-in/python3.12')
    _stub(bin_ / "openroad", "exit 0")          # not a Debian package here: checked, never installed
    _stub(bin_ / "sta", "exit 0")               # the machine's OpenSTA: checked, never replaced
    _stub(bin_ / "yosys", "exit 0")             # the machine's Yosys (reference builds): checked
    flow = tmp_path / "orfs" / "flow"           # OpenROAD-flow-scripts (reference builds): checked
    flow.mkdir(parents=True)
    (flow / "Makefile").write_text("# stand-in\n")
    py = tmp_path / "kitpython"
    _stub(py, "exit 0")
    kit = tmp_path / "pdk"
    (kit / "ihp-sg13g2").mkdir(parents=True)
    env = {"PATH": str(bin_), "HOME": "", "PDK_ROOT": str(kit), "PYTHON_EXE": str(py), "FLOW_HOME": str(flow)}
    return tree, {"env": env, "log": log}


def run_ci(tree: Path, ctx: dict) -> subprocess.CompletedProcess:
    return subprocess.run([shutil.which("bash"), str(tree / ".ci" / "run")], env=ctx["env"],
                          capture_output=True, text=True,
                          timeout=spec.load()["timeouts"]["tool_s"])


def calls(ctx: dict) -> list[str]:
    return ctx["log"].read_text().splitlines() if ctx["log"].exists() else []


def test_the_tools_the_code_calls_are_installed_or_checked():
    """Every external command that src/ and tests/ run is in the Debian table or, for OpenROAD
    (not a Debian package here) and OpenSTA's sta (the machine's build, not Debian's opensta),
    checked on PATH; Magic, which nothing calls, is not asked for."""
    deb = debian_tools()
    for t in ("klayout", "ngspice", "iverilog", "vvp", "patch", "make", "git"):
        assert t in deb, t
    for t in ("openroad", "sta"):
        assert t not in deb and "opensta" not in deb.values()
        assert f"command -v {t} " in CI.read_text(), t
    assert "magic" not in CI.read_text().lower()


@pytest.mark.parametrize("tool", ["openroad", "sta", "yosys"])
def test_missing_openroad_or_sta_fails_with_a_message(tmp_path, tool):
    """OpenROAD and OpenSTA are not installed from Debian: the absence of either fails CI by
    name, before make test."""
    tree, ctx = ci_tree(tmp_path)
    (Path(ctx["env"]["PATH"]) / tool).unlink()
    p = run_ci(tree, ctx)
    assert p.returncode == 2 and f"'{tool}'" in p.stderr and "not on PATH" in p.stderr
    assert "make test" not in calls(ctx)
    assert not any(c.startswith("apt-get") for c in calls(ctx))


def test_all_present_with_an_empty_home(tmp_path):
    tree, ctx = ci_tree(tmp_path)
    p = run_ci(tree, ctx)
    assert p.returncode == 0, p.stdout + p.stderr
    assert not any(c.startswith("apt-get") for c in calls(ctx))
    assert calls(ctx) == ["make test", "make -s unmet"]
    lines = [ln for ln in p.stdout.splitlines() if ln.strip()]
    # the list of unmet figures is last; the test count and the wall time come before it
    assert lines[-2:] == ["LIST OF UNMET FIGURES (stand-in)", "end of the list"]
    head = lines[:-2]
    assert any("CI: tests: 8 passed in 1.00s" in ln for ln in head)
    assert any(ln.startswith("CI: wall time") for ln in head)


@pytest.mark.parametrize("missing", [("ngspice",), ("patch", "git"), ("iverilog", "vvp")])
def test_missing_debian_tools_are_installed_after_an_update(tmp_path, missing):
    tree, ctx = ci_tree(tmp_path, missing=missing)
    p = run_ci(tree, ctx)
    assert p.returncode == 0, p.stdout + p.stderr
    apt = [c for c in calls(ctx) if c.startswith("apt-get")]
    pkgs = sorted({debian_tools()[t] for t in missing})
    assert apt[0] == "apt-get update -qq"
    assert apt[1] == "apt-get install -y -qq " + " ".join(pkgs)
    assert len(apt) == 2


def test_a_tool_that_cannot_be_installed_fails(tmp_path):
    tree, ctx = ci_tree(tmp_path, missing=("klayout",))
    (Path(ctx["env"]["PATH"]) / "apt-get").write_text("#!/bin/bash\nexit 100\n")
    p = run_ci(tree, ctx)
    assert p.returncode == 2 and "apt-get update failed" in p.stderr


@pytest.mark.parametrize("drop,text", [("PDK_ROOT", "PDK_ROOT is not set"),
                                       ("PYTHON_EXE", "PYTHON_EXE"), ("FLOW_HOME", "FLOW_HOME")])
def test_what_debian_does_not_package_is_checked(tmp_path, drop, text):
    tree, ctx = ci_tree(tmp_path)
    del ctx["env"][drop]
    p = run_ci(tree, ctx)
    assert p.returncode == 2 and text in p.stderr
    assert "make test" not in calls(ctx)


def test_failing_tests_fail_ci_and_the_list_is_still_last(tmp_path):
    tree, ctx = ci_tree(tmp_path, make_rc=1)
    p = run_ci(tree, ctx)
    assert p.returncode == 1
    assert [ln for ln in p.stdout.splitlines() if ln.strip()][-1] == "end of the list"


def test_a_list_that_cannot_be_printed_fails_ci(tmp_path):
    tree, ctx = ci_tree(tmp_path, unmet_rc=1)
    p = run_ci(tree, ctx)
    assert p.returncode == 1 and "could not print the list" in p.stderr
