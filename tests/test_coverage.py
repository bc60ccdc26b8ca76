import json
from pathlib import Path

import pytest

from andrive.char.coverage import CHECKS, Miss, ReportError, judge, main
from andrive.layout import catalogue

FIXTURE = Path(__file__).parent / "fixtures" / "coverage" / "report.json"
TWELVE_FIXTURE = Path(__file__).parent / "fixtures" / "coverage" / "report_twelve.json"
CASES = Path(__file__).parent / "cases" / "coverage"

CELLS = [recipe.name for recipe in catalogue.CELLS]
TWELVE = [name for name in CELLS if name != "hvdfrtp_1"]
QUIET = [recipe.name for recipe in catalogue.CELLS if not recipe.outputs]
SIX = ["hvinv_1", "hvinv_4", "hvbuf_4", "hvtap", "hvtie", "hvfill_1"]
NO_LOGIC = "no output, so no logic to simulate: "


def passed(name, text="as expected"):
    return {"name": name, "status": "pass", "text": text}


def clean_report(cells, quiet=()):
    checks = {check: {"status": "pass", "notes": [], "items": []} for check in CHECKS}
    for cell in cells:
        checks["drc"]["items"].append(passed(cell, "no violation"))
        checks["lvs"]["items"] += [passed(cell, "2 devices and 4 ports match"), passed(f"{cell}/port_order", "as the LEF's pins")]
        checks["lef"]["items"] += [passed(f"{cell}/{part}") for part in ("cover", "pins", "size")]
        if cell not in quiet:
            checks["logic"]["items"].append(passed(f"{cell}/typ_3p3V_25C/liberty/Y", "3 steps agree"))
    checks["abutment"]["items"].append(passed("rows_6.72um", "no violation on 78 side-by-side junctions in 13 rows"))
    if quiet:
        checks["logic"]["notes"].append(NO_LOGIC + ", ".join(quiet))
    return {"name": "andrive", "checks": checks}


def find(report, check, name):
    return next(item for item in report["checks"][check]["items"] if item["name"] == name)


def fail(report, check, name, text="broken"):
    find(report, check, name).update(status="fail", text=text)


def drop(report, check, name):
    report["checks"][check]["items"].remove(find(report, check, name))


def write(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


# the six-cell run
def test_catalogue_has_thirteen_cells():
    assert len(CELLS) == 13
    assert QUIET == ["hvtap", "hvfill_1", "hvfill_2"]


def test_six_cell_run_is_clean():
    assert judge(json.loads(FIXTURE.read_text()), SIX) == []


def test_six_cell_run_does_not_count_hvcorners(capsys):
    assert main([str(FIXTURE)], cells=SIX, bar=6) == 0
    assert capsys.readouterr().out == "coverage: 6 of 6 cells clean\n"


def test_twelve_cell_run_is_clean(capsys):
    assert main([str(TWELVE_FIXTURE)], cells=TWELVE) == 0
    assert capsys.readouterr().out == "coverage: 12 of 12 cells clean\n"


# the bar
def test_twelve_cell_run_misses_the_flop(capsys):
    assert main([str(TWELVE_FIXTURE)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "coverage: 12 of 13 cells clean",
        "miss: hvdfrtp_1 drc: not in the report",
        "miss: hvdfrtp_1 lvs: not in the report",
        "miss: hvdfrtp_1 lef: not in the report",
        "miss: hvdfrtp_1 logic: not in the report",
    ]


def test_nine_of_thirteen_fails(tmp_path, capsys):
    report = clean_report(CELLS, QUIET)
    fail(report, "lvs", "hvdfrtp_1", "25 devices in the layout, 26 in the schematic")
    fail(report, "drc", "hvinv_2", "KLayout: 1 of 'NW.b' at (0.4, 2.1)")
    for part in ("cover", "pins", "size"):
        drop(report, "lef", f"hvbuf_8/{part}")
    drop(report, "logic", "hvclkbuf_4/typ_3p3V_25C/liberty/Y")
    assert main([str(write(tmp_path, report))]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "coverage: 9 of 13 cells clean",
        "miss: hvinv_2 drc: hvinv_2: KLayout: 1 of 'NW.b' at (0.4, 2.1)",
        "miss: hvbuf_8 lef: not in the report",
        "miss: hvclkbuf_4 logic: not in the report",
        "miss: hvdfrtp_1 lvs: hvdfrtp_1: 25 devices in the layout, 26 in the schematic",
    ]


def test_ten_of_thirteen_passes(tmp_path, capsys):
    report = clean_report(CELLS, QUIET)
    fail(report, "lvs", "hvbuf_2", "3 nets in the layout, 4 in the schematic")
    fail(report, "logic", "hvdfrtp_1/typ_3p3V_25C/liberty/Y", "Q stays at 0 after the clock")
    fail(report, "lef", "hvfill_2/pins", "PIN VDD is off its net's Metal1 at (0.24, 6.72)")
    assert main([str(write(tmp_path, report))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "coverage: 10 of 13 cells clean",
        "miss: hvbuf_2 lvs: hvbuf_2: 3 nets in the layout, 4 in the schematic",
        "miss: hvdfrtp_1 logic: hvdfrtp_1/typ_3p3V_25C/liberty/Y: Q stays at 0 after the clock",
        "miss: hvfill_2 lef: hvfill_2/pins: PIN VDD is off its net's Metal1 at (0.24, 6.72)",
    ]


# cells the report lacks
def test_cell_without_drc_item_is_a_miss():
    report = clean_report(["hvinv_1", "hvinv_2"])
    drop(report, "drc", "hvinv_2")
    assert judge(report, ["hvinv_1", "hvinv_2"]) == [Miss("hvinv_2", "drc", "not in the report")]


def test_cell_with_only_a_failing_drc_rule_names_the_rule():
    # signoff writes no item named after a cell with violations, one item per rule instead
    report = clean_report(["hvinv_1"])
    drop(report, "drc", "hvinv_1")
    report["checks"]["drc"]["items"].append({"name": "hvinv_1/NW.d1", "status": "fail", "text": "KLayout: 2 of 'NW.d1'"})
    assert judge(report, ["hvinv_1"]) == [Miss("hvinv_1", "drc", "hvinv_1/NW.d1: KLayout: 2 of 'NW.d1'")]


def test_cell_without_logic_item_and_not_in_the_note_is_a_miss():
    report = clean_report(["hvinv_1", "hvtap"], quiet=["hvtap"])
    drop(report, "logic", "hvinv_1/typ_3p3V_25C/liberty/Y")
    assert judge(report, ["hvinv_1", "hvtap"]) == [Miss("hvinv_1", "logic", "not in the report")]


def test_cell_in_the_note_is_clean():
    report = clean_report(["hvtap", "hvfill_1"], quiet=["hvtap", "hvfill_1", "hvcorners"])
    assert judge(report, ["hvtap", "hvfill_1"]) == []


def test_note_cut_short_by_signoff_keeps_its_listed_names():
    report = clean_report(["hvtap", "hvfill_2"], quiet=["hvtap", "hvfill_2"])
    report["checks"]["logic"]["notes"] = [NO_LOGIC + "hvtap and 1 more"]
    assert judge(report, ["hvtap", "hvfill_2"]) == [Miss("hvfill_2", "logic", "not in the report")]


@pytest.mark.parametrize("note", [
    "no output, so nothing to simulate: hvtap",
    NO_LOGIC + "hvtap hvfill_1",
    NO_LOGIC,
])
def test_note_that_does_not_parse_excuses_no_one(note):
    report = clean_report(["hvtap"], quiet=["hvtap"])
    report["checks"]["logic"]["notes"] = [note]
    assert judge(report, ["hvtap"]) == [Miss("hvtap", "logic", "not in the report")]


# abutment
def test_failing_abutment_item_naming_one_cell_misses_only_that_cell():
    report = clean_report(["hvinv_1", "hvbuf_4"])
    fail(report, "abutment", "rows_6.72um", "KLayout: 1 of 'NW.b', first in hvbuf_4 (2.9, 4.4)")
    assert judge(report, ["hvinv_1", "hvbuf_4"]) == [
        Miss("hvbuf_4", "abutment", "rows_6.72um: KLayout: 1 of 'NW.b', first in hvbuf_4 (2.9, 4.4)"),
    ]


def test_failing_abutment_item_naming_no_cell_misses_all():
    report = clean_report(["hvinv_1", "hvbuf_4"])
    fail(report, "abutment", "rows_6.72um", "KLayout: 1 of 'NW.b', first in the array's edge (0, 0)")
    assert [miss.cell for miss in judge(report, ["hvinv_1", "hvbuf_4"])] == ["hvinv_1", "hvbuf_4"]


def test_abutment_matches_whole_names_only():
    cells = ["hvinv_1", "hvinv_10", "xhvinv_1"]
    report = clean_report(cells)
    fail(report, "abutment", "rows_6.72um", "KLayout: 1 of 'M1.b', first in hvinv_1 (0.7, 3.4)")
    assert [miss.cell for miss in judge(report, cells)] == ["hvinv_1"]


def test_abutment_without_items_misses_all():
    report = clean_report(["hvinv_1"])
    report["checks"]["abutment"]["items"] = []
    assert judge(report, ["hvinv_1"]) == [Miss("hvinv_1", "abutment", "not in the report")]


# lvs
def test_failing_port_order_is_a_miss_although_the_cell_matches():
    report = clean_report(["hvinv_1"])
    fail(report, "lvs", "hvinv_1/port_order", "the .subckt line has Y A VDD VSS")
    assert judge(report, ["hvinv_1"]) == [Miss("hvinv_1", "lvs", "hvinv_1/port_order: the .subckt line has Y A VDD VSS")]


def test_long_text_is_cut_and_further_faults_are_counted():
    report = clean_report(["hvinv_1"])
    fail(report, "lvs", "hvinv_1", "x" * 500)
    fail(report, "lvs", "hvinv_1/port_order")
    reason = judge(report, ["hvinv_1"])[0].reason
    assert reason.startswith("hvinv_1: xxx")
    assert reason.endswith("... (and 1 more)")
    assert len(reason) < 250


# errors
def test_missing_report_is_an_error(tmp_path, capsys):
    assert main([str(tmp_path / "report.json")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "cannot be read" in err


def test_garbled_report_is_an_error(capsys):
    assert main([str(CASES / "cut_short.json")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "is not JSON" in err


@pytest.mark.parametrize("check", CHECKS)
def test_report_without_a_check_is_an_error(tmp_path, capsys, check):
    report = clean_report(CELLS, QUIET)
    del report["checks"][check]
    assert main([str(write(tmp_path, report))]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"no check {check}" in err


def test_report_without_checks_is_an_error():
    with pytest.raises(ReportError, match="no checks"):
        judge({"name": "andrive"}, SIX)


def test_item_without_status_is_an_error(tmp_path, capsys):
    report = clean_report(CELLS, QUIET)
    del find(report, "lef", "hvinv_4/pins")["status"]
    assert main([str(write(tmp_path, report))]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "lef lacks a name or a status" in err


# order of misses
@pytest.mark.parametrize("reverse", [False, True])
def test_misses_come_in_cell_then_check_order(reverse):
    cells = ["hvinv_1", "hvbuf_4"]
    report = clean_report(cells)
    fail(report, "logic", "hvinv_1/typ_3p3V_25C/liberty/Y")
    fail(report, "drc", "hvbuf_4")
    fail(report, "lef", "hvinv_1/size")
    if reverse:
        for check in CHECKS:
            report["checks"][check]["items"].reverse()
    assert [(miss.cell, miss.check) for miss in judge(report, cells)] == [
        ("hvinv_1", "lef"), ("hvinv_1", "logic"), ("hvbuf_4", "drc"),
    ]


# shapes of a check that could not run for one cell
def test_error_item_named_after_the_cell_is_a_miss():
    report = clean_report(["hvinv_1"])
    report["checks"]["lef"]["items"].append({"name": "hvinv_1", "status": "error", "text": "views/lef/hvinv_1.lef has no MACRO"})
    assert judge(report, ["hvinv_1"]) == [Miss("hvinv_1", "lef", "hvinv_1: views/lef/hvinv_1.lef has no MACRO")]


def test_abutment_item_named_after_a_cell_misses_that_cell():
    report = clean_report(["hvinv_1", "hvinv_8"])
    report["checks"]["abutment"]["items"].append({"name": "hvinv_8", "status": "error", "text": "the LEF has no SIZE"})
    assert judge(report, ["hvinv_1", "hvinv_8"]) == [Miss("hvinv_8", "abutment", "hvinv_8: the LEF has no SIZE")]
