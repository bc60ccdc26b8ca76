import math
from fractions import Fraction
from pathlib import Path

import pytest

from andrive.block import flow, powergrid, rails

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


def divided(result):
    return {(division.net, division.y, division.left, division.right): dict(division.ends)
            for division in result.divisions}


def taken(result):
    return {(stack.net, stack.y, stack.x): stack.current for stack in result.stacks}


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


# segments fed from both ends
# "load" centred at 8.4 um, a quarter of the way along the VDD segment from 4.8 to 19.2 um and three quarters of the
# way along the VSS segment from 1.2 to 10.8 um
def test_cell_at_a_quarter_of_its_segment():
    load = 0.8
    result = run("quarter", {"load": load})
    found = divided(result)
    assert found[("VDD", 6.72, 4.8, 19.2)] == pytest.approx({4.8: 0.75 * load, 19.2: 0.25 * load})
    assert found[("VSS", 0.0, 1.2, 10.8)] == pytest.approx({1.2: 0.25 * load, 10.8: 0.75 * load})
    assert found[("VDD", 6.72, 0.0, 4.8)] == {4.8: 0.0}
    assert found[("VDD", 6.72, 19.2, 38.4)] == {19.2: 0.0}
    assert result.worst_division.current == pytest.approx(0.75 * load)
    assert result.worst.current == load


# "left" and "right" sit 4.08 um from the VDD strap on their left, in the segments from 4.8 and from 19.2 um
@pytest.mark.parametrize("left, right", [(1.5, 2.0), (2.0, 1.5)])
def test_worst_divided_segment_of_two_in_either_order(left, right):
    result = run("order", {"left": left, "right": right})
    heavy = (4.8, 19.2) if left > right else (19.2, 33.6)
    worst = result.worst_division
    assert (worst.net, (worst.left, worst.right)) == ("VDD", heavy)
    assert dict(worst.ends) == pytest.approx({heavy[0]: max(left, right) * 10.32 / 14.4,
                                              heavy[1]: max(left, right) * 4.08 / 14.4})
    assert worst.current == pytest.approx(max(left, right) * 10.32 / 14.4)


# "beyond" centred at 29.52 um, past the last VDD strap at 14.4 um and the last VSS strap at 19.2 um
def test_end_segment_is_fed_from_its_one_strap():
    beyond = 1.2
    result = run("end", {"beyond": beyond, "under": 0.0})
    found = divided(result)
    assert found[("VSS", 0.0, 19.2, 38.4)] == {19.2: beyond}
    assert found[("VDD", 6.72, 14.4, 38.4)] == {14.4: beyond}
    assert found[("VDD", 6.72, 0.0, 4.8)] == {4.8: 0.0}
    assert len(result.worst_division.ends) == 2


# "under" in end.def is centred on the VDD strap at 14.4 um, 4.31 um wide, and midway between the VSS straps at 9.6
# and 19.2 um. "under" in divider.def is centred at 19.44 um, 0.24 um off the VDD strap at 19.2 um, 0.77 um wide.
# Neither loads the VDD segments beside its strap, of which the one in end.def ends at the rail's end, 38.4 um.
@pytest.mark.parametrize("case, strap, beside", [("end", 14.4, (4.8, 38.4)), ("divider", 19.2, (4.8, 33.6))])
def test_cell_under_a_strap_goes_to_that_strap(case, strap, beside):
    under = 0.8
    others = ("beyond",) if case == "end" else ("near", "middle", "far")
    result = run(case, dict.fromkeys(others, 0.0) | {"under": under})
    found = divided(result)
    assert set(found[("VDD", 6.72, beside[0], strap)].values()) == {0.0}
    assert set(found[("VDD", 6.72, strap, beside[1])].values()) == {0.0}
    assert taken(result)[("VDD", 6.72, strap)] == under
    if case == "end":
        assert found[("VSS", 0.0, 9.6, 19.2)] == {9.6: under / 2, 19.2: under / 2}


# a second method: node voltages of a rail of uniform resistance held at 0 V at its straps
def nodal(left, right, straps, sinks):
    """{(strap, side): current} that each strap feeds into the rail piece on its left and on its right, by an exact
    nodal solve, for sinks {x: current} on a rail from left to right with 1 ohm per um."""
    nodes = sorted({left, right, *straps, *sinks})
    free = [x for x in nodes if x not in straps]
    index = {x: number for number, x in enumerate(free)}
    size = len(free)

    # conductances and the currents drawn at the free nodes
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for a, b in zip(nodes, nodes[1:]):
        conductance = 1 / (b - a)
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here]][index[here]] += conductance
                if there in index:
                    matrix[index[here]][index[there]] -= conductance
    for x, current in sinks.items():
        if x in index:
            matrix[index[x]][size] -= current

    # Gauss-Jordan elimination
    for column in range(size):
        pivot = next(row for row in range(column, size) if matrix[row][column] != 0)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column] != 0:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [value - factor * lead for value, lead in zip(matrix[row], matrix[column])]
    voltage = {x: Fraction(0) for x in straps}
    voltage |= {x: matrix[index[x]][size] / matrix[index[x]][index[x]] for x in free}

    fed = {}
    for a, b in zip(nodes, nodes[1:]):
        current = (voltage[a] - voltage[b]) / (b - a)
        if a in straps:
            fed[(a, "right")] = current
        if b in straps:
            fed[(b, "left")] = -current
    return fed


# centres of the cells of divider.def in um and their currents in mA, each on both rails of the row
DIVIDER = {"near": (Fraction("6.48"), 0.9), "middle": (Fraction("13.68"), 0.5), "under": (Fraction("19.44"), 0.4),
           "far": (Fraction("36.24"), 0.3)}
DIVIDER_STRAPS = {("VDD", 6.72): (Fraction("4.8"), Fraction("19.2"), Fraction("33.6")),
                  ("VSS", 0.0): (Fraction("9.6"), Fraction("28.8"))}
HALF_STRAP = Fraction("0.385")


def test_divider_against_a_nodal_solve():
    result = run("divider", {name: current for name, (_, current) in DIVIDER.items()})
    found = divided(result)
    stacks = taken(result)
    for (net, y), straps in DIVIDER_STRAPS.items():
        # a cell under a strap draws at the strap's node
        sinks = {}
        for centre, current in DIVIDER.values():
            at = next((x for x in straps if abs(centre - x) <= HALF_STRAP), centre)
            sinks[at] = sinks.get(at, 0) + Fraction(current)
        fed = nodal(Fraction(0), Fraction("38.4"), straps, sinks)

        bounds = (Fraction(0), *straps, Fraction("38.4"))
        for left, right in zip(bounds, bounds[1:]):
            expected = {float(x): float(fed[(x, side)]) for x, side in ((left, "right"), (right, "left"))
                        if x in straps}
            assert found[(net, y, float(left), float(right))] == pytest.approx(expected, rel=1e-9, abs=1e-12)
        for x in straps:
            drawn = fed[(x, "left")] + fed[(x, "right")] + sinks.get(x, 0)
            assert stacks[(net, y, float(x))] == pytest.approx(float(drawn), rel=1e-9)

    # the two ends of the VDD segment with "near" and "middle" differ, so a swap of the ends would show
    ends = found[("VDD", 6.72, 4.8, 19.2)]
    assert ends[4.8] - ends[19.2] > 0.5


# the segment comparison with the analysis, just inside and just past 10 % in both senses
@pytest.mark.parametrize("peak, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)],
                         ids=["high inside", "high past", "low inside", "low past"])
def test_segment_comparison_limit(peak, passed):
    segment = rails.Segment("VDD", 13.44, 35.04, 52.32, 1.4, 1.47)
    division = rails.Division("VDD", 13.44, 35.04, 52.32, ((35.04, 1.0), (52.32, 0.4)), 1.47)
    comparison = flow.Comparison("VDD", 13.44, 2.0, 2.0, segment, 0.9, division, peak)
    assert comparison.segment_passed is passed
    assert comparison.passed


# one VDD rail at y = 6.72 um with straps at 4.8, 19.2 and 33.6 um, worst from one end left of 19.2 um, worst
# between two straps right of it, and the end segment beyond 33.6 um heavier than both
def hand_result(scale=1.0):
    one_end = (rails.Segment("VDD", 6.72, 4.8, 19.2, 1.0 * scale, 1.47),
               rails.Segment("VDD", 6.72, 19.2, 33.6, 0.8 * scale, 1.47),
               rails.Segment("VDD", 6.72, 33.6, 38.4, 0.9 * scale, 1.47))
    divisions = (rails.Division("VDD", 6.72, 4.8, 19.2, ((4.8, 0.5 * scale), (19.2, 0.5 * scale)), 1.47),
                 rails.Division("VDD", 6.72, 19.2, 33.6, ((19.2, 0.7 * scale), (33.6, 0.1 * scale)), 1.47),
                 rails.Division("VDD", 6.72, 33.6, 38.4, ((33.6, 0.9 * scale),), 1.47))
    return rails.Result(METAL1, one_end, one_end[0], (), divisions, divisions[1], ())


def stack_at(x, current):
    box = powergrid.Shape("VDD", "Metal2", x - 0.385, 5.985, x + 0.385, 7.455)
    return (powergrid.Via("VDD", "Via1", 6, "Metal1", "Metal2", box),
            powergrid.Branch("VDD", ("Metal1", "Metal2"), ((x, 6.72), (x, 6.72)), current))


def rail_branch(left, right, current):
    return powergrid.Branch("VDD", ("Metal1", "Metal1"), ((left, 6.72), (right, 6.72)), current)


def test_comparison_takes_the_worst_divided_segment():
    vias, through = zip(stack_at(4.8, 0.7), stack_at(19.2, 1.1), stack_at(33.6, 1.0))
    branches = [*through, rail_branch(5.0, 6.0, 0.52), rail_branch(20.0, 21.0, 0.72), rail_branch(34.0, 35.0, 0.9)]
    comparison = flow.compare_rail(hand_result(), branches, powergrid.Layout((), vias))
    assert (comparison.division.left, comparison.division.right, comparison.divided_peak) == (19.2, 33.6, 0.72)
    assert comparison.segment_error == pytest.approx(0.02 / 0.7) and comparison.segment_passed
    assert (comparison.segment.left, comparison.peak) == (4.8, 0.52)
    assert (comparison.computed, comparison.analysed) == pytest.approx((2.7, 2.8))
    assert flow.describe_segment(comparison.division) == ("VDD rail at y = 6.72 um from x = 19.2 to 33.6 um carries "
                                                          "0.7000 mA of its 1.47 mA, fed 0.7000 mA from the strap at "
                                                          "x = 19.2 um and 0.1000 mA from the strap at x = 33.6 um")


def test_comparison_without_the_divided_segment_in_the_analysis_fails():
    vias, through = zip(stack_at(4.8, 0.7), stack_at(19.2, 1.1))
    branches = [*through, rail_branch(5.0, 6.0, 0.52)]
    with pytest.raises(powergrid.GridError, match="between x = 19.2 and 33.6 um"):
        flow.compare_rail(hand_result(), branches, powergrid.Layout((), vias))


def test_comparison_without_a_segment_between_two_straps_fails():
    result = hand_result()
    with pytest.raises(flow.BlockError, match="between two straps"):
        flow.compare_rail(rails.Result(METAL1, result.segments, result.worst, (), result.divisions, None, ()),
                          [rail_branch(20.0, 21.0, 0.7)], powergrid.Layout((), ()))


def test_comparison_without_current_fails():
    with pytest.raises(flow.BlockError, match="no rail segment draws current"):
        flow.compare_rail(hand_result(0.0), [rail_branch(20.0, 21.0, 0.0)], powergrid.Layout((), ()))


# quarter.def with a strap width that is not a number, with its cell unplaced, with a current that is not a number
# and without its LEF
@pytest.mark.parametrize("change, currents, lefs, message", [
    (("Metal4 770 + SHAPE STRIPE ( 4800", "Metal4 wide + SHAPE STRIPE ( 4800"), {"load": 1.0}, LEFS,
     "not a whole number of database units: wide"),
    (("+ PLACED ( 7680 0 ) N", "+ UNPLACED"), {"load": 1.0}, LEFS, "is UNPLACED"),
    (None, {"load": math.nan}, LEFS, "the current of load is nan"),
    (None, {"load": 1.0}, [CASES / "absent.lef"], "absent.lef does not exist"),
], ids=["strap width", "unplaced", "nan", "no lef"])
def test_divider_that_cannot_run_fails(tmp_path, change, currents, lefs, message):
    text = (CASES / "quarter.def").read_text()
    if change is not None:
        assert change[0] in text
        text = text.replace(*change)
    (tmp_path / "quarter.def").write_text(text)
    with pytest.raises(rails.RailError, match=message):
        rails.check(tmp_path / "quarter.def", lefs, currents, METAL1)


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
