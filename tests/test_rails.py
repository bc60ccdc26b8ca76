from pathlib import Path

import pytest

from andrive.block import rails

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rails"
LEFS = [CASES / "cells.lef"]
BUILT = ROOT / "build" / "block" / "final.def"
RAIL = 1.47
METAL1 = 1.0
REPORT = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 0.000000e+00 1.322870e-04 -3.200570e-17 1.322870e-04 constants
 6.986733e-05 4.988148e-05 1.283617e-11 1.197488e-04 lane_buffer_hvbuf_4_1
 1.859966e-05 6.794553e-05 1.026860e-11 8.654519e-05 second_hvbuf_4_0_hvinv_4
"""


def run(case, currents):
    return rails.check(CASES / f"{case}.def", LEFS, currents, METAL1)


def loads(result):
    return {(segment.net, segment.y, segment.left, segment.right): segment.current for segment in result.segments}


# power report
def test_power_report_is_read():
    assert rails.read_power(REPORT) == {"constants": 1.322870e-04, "lane_buffer_hvbuf_4_1": 1.197488e-04,
                                        "second_hvbuf_4_0_hvinv_4": 8.654519e-05}


# the report without its first line, with a short line or its last line again, and with no instance line
@pytest.mark.parametrize("text, message", [
    ("\n".join(REPORT.splitlines()[1:]), "does not begin"),
    (REPORT + " 1.0e-05 1.0e-05 late_line\n", "not understood"),
    (REPORT + REPORT.splitlines()[-1] + "\n", "names instance second_hvbuf_4_0_hvinv_4 twice"),
    ("\n".join(REPORT.splitlines()[:3]), "names no instance"),
], ids=["header", "short", "repeated", "empty"])
def test_garbled_power_report_fails(text, message):
    with pytest.raises(rails.RailError, match=message):
        rails.read_power(text)


# hvinv_1 "load" at x = 9.6 um alone on one segment of each 1.47 um rail, 1 uA under or over the limit
@pytest.mark.parametrize("current, passed", [(1.469, True), (1.471, False)])
def test_limit_of_one_segment(current, passed):
    result = run("limit", {"load": current})
    assert (result.worst.current, result.worst.limit) == (current, RAIL * METAL1)
    assert result.worst.ratio == current / (RAIL * METAL1)
    assert result.passed is passed
    assert {(segment.net, segment.y) for segment in result.violations} == (set() if passed else
                                                                           {("VSS", 0.0), ("VDD", 6.72)})
    assert result.judged == 6


# "lower" in the N row and "upper" in the FS row above, both left of the one VDD strap at 24 um
def test_shared_rail_carries_both_rows():
    lower, upper = 0.6, 0.7
    found = loads(run("shared", {"lower": lower, "upper": upper}))
    assert found[("VDD", 6.72, 0.0, 24.0)] == pytest.approx(lower + upper)
    assert found[("VSS", 0.0, 0.0, 33.6)] == lower
    assert found[("VSS", 13.44, 0.0, 33.6)] == upper
    assert found[("VDD", 6.72, 24.0, 38.4)] == 0


# "beyond" centred at 29.52 um, past the last VDD strap at 14.4 um and the last VSS strap at 19.2 um
def test_end_segment_beyond_the_last_strap():
    beyond, under = 1.2, 0.8
    result = run("end", {"beyond": beyond, "under": under})
    found = loads(result)
    assert found[("VSS", 0.0, 19.2, 38.4)] == beyond
    assert found[("VDD", 6.72, 14.4, 38.4)] == pytest.approx(beyond + under / 2)
    assert (result.worst.net, result.worst.left, result.worst.right) == ("VDD", 14.4, 38.4)


# "under" centred at 13.68 + 0.72 = 14.4 um, on the VDD strap, and between the VSS straps at 9.6 and 19.2 um
def test_cell_under_a_strap_is_split():
    under = 0.8
    found = loads(run("end", {"beyond": 0.0, "under": under}))
    assert found[("VDD", 6.72, 4.8, 14.4)] == found[("VDD", 6.72, 14.4, 38.4)] == under / 2
    assert found[("VSS", 0.0, 9.6, 19.2)] == under


# "left" (centre 8.88 um) and "right" (23.28 um) in two VDD segments, with VSS drawn 2.94 um wide to stay under
@pytest.mark.parametrize("left, right", [(1.5, 2.0), (2.0, 1.5)])
def test_worst_of_two_in_either_order(left, right):
    result = run("order", {"left": left, "right": right})
    heavy, light = ((4.8, 19.2), (19.2, 33.6)) if left > right else ((19.2, 33.6), (4.8, 19.2))
    assert (result.worst.net, (result.worst.left, result.worst.right), result.worst.current) == \
        ("VDD", heavy, max(left, right))
    assert [(segment.net, (segment.left, segment.right)) for segment in result.violations] == \
        [("VDD", heavy), ("VDD", light)]


@pytest.mark.parametrize("case, currents, message", [
    ("absent", {"load": 1.0}, "does not exist"),
    ("no_specialnets", {"load": 1.0}, "has no SPECIALNETS section"),
    ("limit", {}, "no current is given for load"),
    ("limit", {"load": 1.0, "ghost": 1.0}, "has no instance ghost"),
    ("swapped", {"load": 1.0}, "no VDD rail at its row edge, y = 0 um"),
])
def test_check_that_cannot_run_fails(case, currents, message):
    with pytest.raises(rails.RailError, match=message):
        run(case, currents)


# the routed block, built before the tests run
def test_built_block_has_straps_at_one_pitch_and_rails_at_every_row_edge():
    grid = rails.read_grid(BUILT)
    height = rails.read_sites([ROOT / "build" / "lef" / "hvsite.lef"])["hvsite"] * grid.units
    for net in rails.NETS:
        xs = sorted(strap.x for strap in grid.straps if strap.net == net)
        assert len(xs) > 1 and len({b - a for a, b in zip(xs, xs[1:])}) == 1, (net, xs)

    edges = set()
    for row in rails.read_rows(BUILT):
        below, above = ("VSS", "VDD") if row.orient in rails.VSS_BELOW else ("VDD", "VSS")
        edges |= {(below, row.y), (above, row.y + int(height))}
    assert {(rail.net, rail.y) for rail in grid.rails} == edges
