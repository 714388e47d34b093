"""DRC gate: the kit's run_drc.py verdict read from its report database."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import CELL, result, work
from omtile import spec
from omtile.signoff import drc
from omtile.signoff.kit import SignoffError

ITEM = "<item><category>'{cat}'</category><cell>c</cell><visited>false</visited><multiplicity>{n}</multiplicity></item>"


def lyrdb(tmp_path: Path, items: list[tuple[str, int]], name="r.lyrdb") -> Path:
    body = "".join(ITEM.format(cat=c, n=n) for c, n in items)
    p = tmp_path / name
    p.write_text(f"<?xml version='1.0'?><report-database><categories/><cells/><items>{body}</items></report-database>")
    return p


def test_plb_and_array_are_clean(signoff_build):
    r = result(signoff_build, "drc")
    assert r["verdict"] == "pass"
    assert r["cell"]["violations"] == 0 and r["array_4x4"]["violations"] == 0


def test_limit_is_the_specs():
    assert spec.limits()["drc_errors"] == 0


def test_zero_passes_one_fails(tmp_path):
    # just inside the limit (0 violations) and just past it (1 violation)
    assert drc.verdict(drc.parse_lyrdb(lyrdb(tmp_path, [])), 0)["verdict"] == "pass"
    r = drc.verdict(drc.parse_lyrdb(lyrdb(tmp_path, [("M1.b", 1)])), 1)
    assert r["verdict"] == "fail" and r["violations"] == 1


def test_multiplicity_counts(tmp_path):
    c = drc.parse_lyrdb(lyrdb(tmp_path, [("M1.b", 3), ("Gat.a", 1), ("M1.b", 1)]))
    assert c == {"M1.b": 4, "Gat.a": 1}


def test_exit_code_must_agree(tmp_path):
    assert drc.verdict({}, 1)["verdict"] == "fail"          # script failed, report empty
    assert drc.verdict({"M1.b": 1}, 0)["verdict"] == "fail"  # script passed, report has items
    assert drc.verdict({}, 2)["verdict"] == "fail"


def test_missing_report_fails(tmp_path):
    with pytest.raises(SignoffError):
        drc.parse_lyrdb(tmp_path / "none.lyrdb")


def test_truncated_report_fails(tmp_path):
    p = lyrdb(tmp_path, [("M1.b", 1)])
    p.write_text(p.read_text()[:60])
    with pytest.raises(SignoffError):
        drc.parse_lyrdb(p)


def test_report_without_items_section_fails(tmp_path):
    p = tmp_path / "x.lyrdb"
    p.write_text("<?xml version='1.0'?><report-database><categories/></report-database>")
    with pytest.raises(SignoffError):
        drc.parse_lyrdb(p)


def test_item_without_category_fails(tmp_path):
    p = tmp_path / "x.lyrdb"
    p.write_text("<?xml version='1.0'?><report-database><categories/><items><item><multiplicity>1</multiplicity></item></items></report-database>")
    with pytest.raises(SignoffError):
        drc.parse_lyrdb(p)


def test_missing_kit_python_fails(tmp_path, monkeypatch, signoff_build):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(SignoffError):
        drc.check(work(signoff_build) / "gds" / f"{CELL}.gds", tmp_path / "run")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SignoffError):
        drc.check(tmp_path / "none.gds", tmp_path / "run")


def test_step_fails_when_only_the_array_fails(monkeypatch, tmp_path, signoff_build):
    """The step spans the lone cell and the 4x4 array: one failing item fails the step,
    whichever it is."""
    from omtile import flow
    import shutil
    b = tmp_path / "b"
    shutil.copytree(work(signoff_build) / "gds", work(b) / "gds")
    for bad in ("cell", "array"):
        def fake(gds, run_dir, topcell=None, bad=bad):
            fails = (run_dir.name == bad)
            return {"verdict": "fail" if fails else "pass", "violations": int(fails)}
        monkeypatch.setattr(drc, "check", fake)
        assert flow.Flow(b, CELL).step_drc()["verdict"] == "fail"
    monkeypatch.setattr(drc, "check", lambda gds, run_dir, topcell=None: {"verdict": "pass", "violations": 0})
    assert flow.Flow(b, CELL).step_drc()["verdict"] == "pass"


@pytest.mark.parametrize("items,code,want", [
    ([], 0, "pass"),                 # clean report, clean exit
    ([], 1, "fail"),                 # script says violations, report has none
    ([("M1.b", 1)], 0, "fail"),      # report has one, script says clean
    ([("M1.b", 1)], 1, "fail"),      # agreed: one violation is past the limit
    ([], 2, "fail"),                 # script crashed
], ids=["clean", "exit1-empty", "exit0-item", "agreed-item", "exit2"])
def test_faked_runner_exit_is_judged_against_the_report(tmp_path, monkeypatch, items, code, want):
    """check() with run_drc.py replaced by a fake that writes a report and exits with a given
    code: the exit code and the report must agree, and the count must be within the limit."""
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")

    def fake_run(cmd, cwd=None, log=None, timeout=None, env=None):
        run_dir = Path(next(a for a in cmd if a.startswith("--run_dir=")).split("=", 1)[1])
        lyrdb(run_dir, items, name="x.lyrdb")
        return code, 0.0
    monkeypatch.setattr(drc, "run", fake_run)
    r = drc.check(gds, tmp_path / "run")
    assert r["verdict"] == want, r
    assert r["violations"] == sum(n for _c, n in items)


def test_each_deck_runs_the_specs_thread_count(tmp_path, monkeypatch):
    """The kit's run_drc.py gets --density_thr = spec flow.drc_threads (it sets the KLayout
    threads of every deck it runs), beside --no_density."""
    seen = {}

    def fake_run(cmd, log=None, **kw):
        seen["cmd"] = cmd
        return 0, 0.0

    monkeypatch.setattr(drc, "run", fake_run)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    with pytest.raises(SignoffError):
        drc.check(gds, tmp_path / "run", "x")      # no report: fails after the call
    assert "--no_density" in seen["cmd"]
    assert f"--density_thr={spec.load()['flow']['drc_threads']}" in seen["cmd"]
