import os
import shutil
import stat
import subprocess
import sys
import textwrap

import klayout.db as kdb
import pytest

from andrive.layout import kitdrc
from andrive.layout.rules import kit_root

RUN_DRC = kit_root() / kitdrc.DRC_DIR / "run_drc.py"


def metal1_pair(path, name, space_um):
    """Two 1 um Metal1 squares side by side, space_um apart."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal1 = layout.layer(8, 0)
    gap = int(round(space_um * 1000))
    cell.shapes(metal1).insert(kdb.Box(0, 0, 1000, 1000))
    cell.shapes(metal1).insert(kdb.Box(1000 + gap, 0, 2000 + gap, 1000))
    layout.write(str(path))
    return path


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>Main DRC Run Report at</description>
 <top-cell>{top}</top-cell>
 <categories>
  <category><name>M1.a</name><categories></categories></category>
  <category><name>M1.b</name><categories></categories></category>
 </categories>
 <cells><cell><name>{top}</name></cell></cells>
 <items>{items}</items>
</report-database>
"""
ITEM = ("<item><category>'{rule}'</category><cell>{top}</cell>"
        "<values><value>edge-pair: (0,0;1,0)|(1,1;0,1)</value></values></item>")


def report(path, top="cell", rules=()):
    items = "".join(ITEM.format(rule=rule, top=top) for rule in rules)
    path.write_text(REPORT.format(top=top, items=items))
    return path


# quick: the report parser

def test_parse_counts_items_by_rule(tmp_path):
    counts, rules = kitdrc.parse(report(tmp_path / "r.lyrdb", rules=["M1.b", "M1.b", "M1.a"]), "cell")
    assert counts == {"M1.b": 2, "M1.a": 1}
    assert rules == ["M1.a", "M1.b"]


def test_parse_no_violation_is_empty(tmp_path):
    assert kitdrc.parse(report(tmp_path / "r.lyrdb"), "cell")[0] == {}


@pytest.mark.parametrize("text", ["", "not xml <", "<report-database><items/></report-database>",
                                  "<html><categories/><items/></html>"])
def test_parse_rejects_what_is_not_a_report(tmp_path, text):
    path = tmp_path / "r.lyrdb"
    path.write_text(text)
    with pytest.raises(kitdrc.KitDrcError):
        kitdrc.parse(path, "cell")


def test_parse_rejects_a_report_that_checked_no_rule(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<report-database><top-cell>cell</top-cell><categories/><items/></report-database>")
    with pytest.raises(kitdrc.KitDrcError, match="no rule"):
        kitdrc.parse(path, "cell")


def test_parse_rejects_a_missing_report(tmp_path):
    with pytest.raises(kitdrc.KitDrcError, match="no report"):
        kitdrc.parse(tmp_path / "none.lyrdb")


def test_parse_rejects_a_report_of_another_cell(tmp_path):
    with pytest.raises(kitdrc.KitDrcError, match="not 'cell'"):
        kitdrc.parse(report(tmp_path / "r.lyrdb", top="other"), "cell")


def test_parts_cover_the_full_set_both_ways():
    assert [name for name, *_ in kitdrc.parts(2)] == ["main", "maximal"]
    assert [name for name, *_ in kitdrc.parts(8)] == ["feol", "beol", "offgrid", "angle", "maximal"]


# quick: the tool missing, crashing, silent or hanging

def fake_klayout(folder, body):
    folder.mkdir(exist_ok=True)
    exe = folder / "klayout"
    exe.write_text("#!/bin/sh\n" + textwrap.dedent(body))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_klayout_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    gds = metal1_pair(tmp_path / "a.gds", "pair", 0.3)
    with pytest.raises(kitdrc.KitDrcError, match="not on PATH"):
        kitdrc.run(gds, "pair", tmp_path / "work")


def test_missing_gds_raises(tmp_path):
    with pytest.raises(kitdrc.KitDrcError, match="no GDS"):
        kitdrc.run(tmp_path / "none.gds", "pair", tmp_path / "work")


def test_crash_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_klayout(tmp_path / "bin", "echo 'ERROR: boom' >&2; exit 1\n")))
    gds = metal1_pair(tmp_path / "a.gds", "pair", 0.3)
    with pytest.raises(kitdrc.KitDrcError, match="exited with 1.*boom"):
        kitdrc.run(gds, "pair", tmp_path / "work")


def test_exit_zero_without_report_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_klayout(tmp_path / "bin", "exit 0\n")))
    gds = metal1_pair(tmp_path / "a.gds", "pair", 0.3)
    with pytest.raises(kitdrc.KitDrcError, match="no report"):
        kitdrc.run(gds, "pair", tmp_path / "work")


def test_garbled_report_raises(tmp_path, monkeypatch):
    # writes half a report wherever -rd report= points
    body = """
    for a in "$@"; do case "$a" in report=*) printf '<report-database><items>' > "${a#report=}";; esac; done
    exit 0
    """
    monkeypatch.setenv("PATH", str(fake_klayout(tmp_path / "bin", body)))
    gds = metal1_pair(tmp_path / "a.gds", "pair", 0.3)
    with pytest.raises(kitdrc.KitDrcError, match="not XML"):
        kitdrc.run(gds, "pair", tmp_path / "work")


def test_timeout_raises_and_ends_the_tool(tmp_path, monkeypatch):
    sleep = shutil.which("sleep")
    monkeypatch.setenv("PATH", str(fake_klayout(tmp_path / "bin", f"exec {sleep} 30\n")))
    gds = metal1_pair(tmp_path / "a.gds", "pair", 0.3)
    with pytest.raises(kitdrc.KitDrcError, match="ran past 1 s"):
        kitdrc.run(gds, "pair", tmp_path / "work", timeout=1)


# slow: the kit's decks on a kit-free fixture

@pytest.fixture(scope="module")
def spacing_error(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kitdrc")
    gds = metal1_pair(folder / "kitdrc_m1b.gds", "kitdrc_m1b", 0.10)
    checked = []
    counts = kitdrc.run(gds, "kitdrc_m1b", folder / "work", rules=checked)
    return gds, counts, checked


@pytest.mark.slow
def test_metal1_spacing_error_gives_m1b(spacing_error):
    gds, counts, checked = spacing_error
    assert counts == {"M1.b": 1}


@pytest.mark.slow
def test_every_part_of_the_deck_ran(spacing_error):
    gds, counts, checked = spacing_error
    # one rule of each part: FEOL, BEOL, pin, forbidden, offgrid, angle and the maximal deck
    for rule in ("NW.b", "M1.b", "Pin.a", "forbidden.biwind", "metal1_drw_Offgrid",
                 "metal1_drw_Angle45", "NW.a"):
        assert rule in checked
    assert len(set(checked)) == len(checked) > 800


@pytest.mark.slow
def test_clean_fixture_gives_empty(tmp_path):
    gds = metal1_pair(tmp_path / "kitdrc_clean.gds", "kitdrc_clean", 0.30)
    assert kitdrc.run(gds, "kitdrc_clean", tmp_path / "work") == {}


@pytest.mark.slow
def test_same_as_the_kits_run_drc(spacing_error, tmp_path):
    """One run_drc.py --no_density run checks the same rules and finds the same errors."""
    gds, counts, checked = spacing_error
    python = os.environ.get("PYTHON_EXE") or sys.executable
    run = subprocess.run([python, str(RUN_DRC), f"--path={gds}", f"--run_dir={tmp_path}", "--no_density"],
                         capture_output=True, text=True, timeout=300)
    reports = sorted(tmp_path.glob("*.lyrdb"))
    assert len(reports) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    theirs, rules = kitdrc.parse(reports[0], "kitdrc_m1b")
    assert theirs == counts
    assert sorted(rules) == sorted(checked)
