import math
from pathlib import Path

import pytest

from andrive.block import powergrid, ratings
from andrive.block.powergrid import Branch, Finding, GridError, Judgement, Layout, Shape, Via
from andrive.block.rails import Segment
from andrive.char import views
from andrive.layout import catalogue

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "powergrid"
BUILT_FAST = ROOT / "build" / "lib" / "andrive_fast_3p6V_m40C.lib"
FAST = BUILT_FAST if BUILT_FAST.is_file() else ROOT / "views" / "lib" / "andrive_fast_3p6V_m40C.lib"
PIN = ("Metal1", 0.735)
HEADER = ",".join(powergrid.EM_HEADER)
DUMP = ["units 1000", "shape VDD Metal1 0 -735 20000 735", "shape VSS Metal1 0 2625 20000 4095"]
REPORT = ["Net              : VDD", "Worstcase IR drop: 3.94e-03 V",
          "Net              : VSS", "Worstcase IR drop: 4.11e-03 V"]


@pytest.fixture(scope="module")
def kit():
    return ratings.from_kit()


@pytest.fixture(scope="module")
def fixtures(kit):
    found = powergrid.sections((FIXTURES / "session.txt").read_text())
    layout = powergrid.read_layout(found["grid"])
    drops = powergrid.read_drops(found["analysis"])
    powergrid.check_resistances(found["analysis"], kit)
    branches = [branch for net in powergrid.NETS
                for branch in powergrid.read_em(FIXTURES / f"em_{net}.csv", net, kit)]
    return powergrid.judge(branches, layout, kit, drops, PIN)


def em_file(tmp_path, *rows, header=HEADER):
    path = tmp_path / "em_VDD.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def log(*names):
    return "".join(f"== {name}\nline of {name}\n" for name in names)


def strap(left, right):
    return Shape("VDD", "Metal4", left, 0.0, right, 80.64)


def vertical(x, current):
    return Branch("VDD", ("Metal4", "Metal4"), ((x, 10.0), (x, 20.0)), current)


def via1(x, cuts, net="VDD"):
    return Via(net, "Via1", cuts, "Metal1", "Metal2", Shape(net, "Metal2", x - 0.385, -0.735, x + 0.385, 0.735))


def through(x, current, net="VDD", metal1_x=None):
    return Branch(net, ("Metal1", "Metal2"), ((x if metal1_x is None else metal1_x, 0.0), (x, 0.0)), current)


def rail(start, end, current):
    return Branch("VDD", ("Metal1", "Metal1"), ((start, 0.0), (end, 0.0)), current)


def judge(kit, branches, shapes=(), vias=(), pin_width=None):
    return powergrid.judge(branches, Layout(tuple(shapes), tuple(vias)), kit, {"VDD": 0.0, "VSS": 0.0}, pin_width)


# fixtures of one run of the block of ten rows of 640 sites
def test_fixtures_read_and_pass(fixtures):
    assert len(fixtures.findings) == 79
    assert fixtures.layers("metal") == ["Metal1", "Metal4", "Metal5", "TopMetal1"]
    assert fixtures.layers("via") == ["TopVia1", "Via1", "Via2", "Via3", "Via4"]
    assert fixtures.layers("pin") == []
    assert fixtures.drops == {"VDD": 0.00865, "VSS": 0.0081}
    assert fixtures.passed


# worst finding
@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
@pytest.mark.parametrize("kind, layer", [("metal", "Metal4"), ("via", None)])
def test_worst_is_the_largest_ratio(kind, layer, reverse):
    findings = [Finding("VDD", kind, layer or "Via1", "here", 0.6, 1.0, 1.0),
                Finding("VDD", kind, layer or "Via2", "there", 0.9, 1.2, 1.0)]
    other = Finding("VDD", "metal", "Metal1", "elsewhere", 5.0, 1.0, 1.0)
    judgement = Judgement(tuple((findings[::-1] if reverse else findings) + [other]), {})
    assert judgement.worst(kind, layer).where == "there"


def test_worst_of_nothing_fails():
    with pytest.raises(GridError, match="no via branch"):
        Judgement((), {}).worst("via")


# strap width
STRAP = 0.77


def test_strap_at_its_limit_passes(kit):
    judgement = judge(kit, [vertical(STRAP / 2, 2 * STRAP)], [strap(0.0, STRAP)])
    assert judgement.passed
    assert judgement.findings[0].limit == pytest.approx(2 * STRAP)


def test_strap_one_grid_step_narrow_fails(kit):
    judgement = judge(kit, [vertical(STRAP / 2, 2 * STRAP)], [strap(0.0, STRAP - 0.01)])
    assert not judgement.passed
    assert [violation.layer for violation in judgement.violations] == ["Metal4"]


def test_branch_of_no_length_takes_the_narrower_side(kit):
    point = Branch("VDD", ("Metal4", "Metal4"), ((STRAP / 2, 10.0), (STRAP / 2, 10.0)), 2 * STRAP)
    judgement = judge(kit, [point], [strap(0.0, STRAP)])
    assert judgement.findings[0].size == pytest.approx(STRAP) and judgement.passed


def test_strap_at_its_limit_passes_anywhere(kit, tmp_path):
    layout = powergrid.read_layout(["units 1000", "shape VDD Metal4 86495 0 87265 80640", DUMP[2]])
    branches = powergrid.read_em(em_file(tmp_path, "Metal4,86.8800,10.0000,Metal4,86.8800,20.0000,1.54e-03"),
                                 "VDD", kit)
    assert powergrid.judge(branches, layout, kit, {}).passed


# TopMetal1 strap of least width at 15 mA/um, and one grid step narrower
TOP = 1.64


def top_strap(left, right):
    return Shape("VDD", "TopMetal1", left, 0.0, right, 80.64)


def top_branch(x, current):
    return Branch("VDD", ("TopMetal1", "TopMetal1"), ((x, 15.0), (x, 30.24)), current)


@pytest.mark.parametrize("width, passed", [(TOP, True), (TOP - 0.01, False)], ids=["at_limit", "one_step_narrow"])
def test_top_strap_width(kit, width, passed):
    judgement = judge(kit, [top_branch(TOP / 2, 15 * TOP)], [top_strap(0.0, width)])
    assert judgement.passed is passed
    assert [(finding.layer, finding.size) for finding in judgement.findings] == [("TopMetal1", pytest.approx(width))]
    assert judgement.findings[0].limit == pytest.approx(15 * width)


# via cuts
VIA_CURRENT = 1.434


@pytest.mark.parametrize("short, passed", [(0, True), (1, False)], ids=["enough", "one_short"])
def test_via_cuts(kit, short, passed):
    cuts = math.ceil(VIA_CURRENT / ratings.rating(kit, "Via1")) - short
    judgement = judge(kit, [through(0.0, VIA_CURRENT)], vias=[via1(0.0, cuts)])
    assert judgement.passed == passed
    assert [(finding.kind, finding.layer, finding.size) for finding in judgement.findings] == [("via", "Via1", cuts)]


# one TopVia1 cut at 1.4 mA, and two cuts; the analysis joins the Metal5 node beside the via's box, at a
# Metal4 strap 1.44 um away, to a TopMetal1 node below it
def top_via(cuts):
    return Via("VDD", "TopVia1", cuts, "Metal5", "TopMetal1", Shape("VDD", "TopMetal1", 180.86, 16.17, 182.5, 17.43))


def top_through(current):
    return Branch("VDD", ("Metal5", "TopMetal1"), ((180.24, 16.8), (181.68, 15.0)), current)


@pytest.mark.parametrize("current, cuts, passed", [(1.4, 1, True), (1.401, 1, False), (1.401, 2, True)],
                         ids=["at_one_cut", "past_one_cut", "two_cuts"])
def test_top_via_cuts(kit, current, cuts, passed):
    judgement = judge(kit, [top_through(current)], vias=[top_via(cuts)])
    assert judgement.passed is passed
    assert [(finding.kind, finding.layer, finding.size) for finding in judgement.findings] == [("via", "TopVia1", cuts)]


def test_branch_beside_every_via_fails(kit):
    far = Branch("VDD", ("Metal5", "TopMetal1"), ((170.0, 16.8), (170.0, 15.0)), 0.1)
    with pytest.raises(GridError, match="meets 0 vias"):
        judge(kit, [far], vias=[top_via(1)])


def test_branches_of_one_via_are_summed(kit):
    judgement = judge(kit, [through(0.0, 0.3), through(0.2, 0.3)], vias=[via1(0.0, 1)])
    assert len(judgement.findings) == 1
    assert judgement.findings[0].current == pytest.approx(0.6)
    assert not judgement.passed


# EM file
@pytest.mark.parametrize("rows, header, message", [
    (["Metal1,0,0,Metal1,1,0,1e-04"], "Layer,X,Y,Layer,X,Y,Current", "does not begin"),
    (["Metal1,0,0,Metal1,1,0"], HEADER, "not understood"),
    (["Metal1,0,0,Metal1,one,0,1e-04"], HEADER, "not understood"),
    (["Metal1,0,0,Metal1,1,0,-1e-04"], HEADER, "not understood"),
    (["Metal9,0,0,Metal9,1,0,1e-04"], HEADER, "not understood"),
    (["Via1,0,0,Metal2,0,0,1e-04"], HEADER, "not understood"),
    ([], HEADER, "holds no branch"),
    ([], "", "does not begin"),
], ids=["header", "six_fields", "not_a_number", "negative", "unknown_layer", "cut_layer", "header_only", "blank"])
def test_garbled_em_file_fails(kit, tmp_path, rows, header, message):
    with pytest.raises(GridError, match=message):
        powergrid.read_em(em_file(tmp_path, *rows, header=header), "VDD", kit)


def test_missing_em_file_fails(kit, tmp_path):
    with pytest.raises(GridError, match="EM file of VDD not read"):
        powergrid.read_em(tmp_path / "em_VDD.csv", "VDD", kit)


def test_em_currents_in_milliampere(kit, tmp_path):
    branches = powergrid.read_em(em_file(tmp_path, "Metal1,0,0,Metal2,0.145,0,5.945e-04"), "VDD", kit)
    assert branches == [Branch("VDD", ("Metal1", "Metal2"), ((0.0, 0.0), (0.145, 0.0)), pytest.approx(0.5945))]


# session sections
def test_sections_are_split():
    found = powergrid.sections(log("power", "grid", "analysis", "end"))
    assert found == {name: [f"line of {name}"] for name in ("power", "grid", "analysis", "end")}


@pytest.mark.parametrize("text, message", [
    (log("power", "grid", "analysis"), "stopped before section 'end'"),
    (log("power", "grid", "grid", "analysis", "end"), "prints section 'grid' twice"),
    ("[ERROR PSM-0001] no source\n" + log("power", "grid", "analysis", "end"), "reported: \\[ERROR PSM-0001"),
    (log("power", "grid", "analysis") + "[WARNING PSM-0002] floating\n== end\n", "reported: \\[WARNING PSM-0002"),
], ids=["no_end", "twice", "error", "warning"])
def test_broken_session_fails(text, message):
    with pytest.raises(GridError, match=message):
        powergrid.sections(text)


# grid dump
def test_grid_dump_is_read():
    layout = powergrid.read_layout(DUMP + ["via VDD Via1 4 Metal1 Metal2 -385 -735 385 735"])
    assert layout.shapes[0] == Shape("VDD", "Metal1", 0.0, -0.735, 20.0, 0.735)
    assert layout.vias == (via1(0.0, 4),)


@pytest.mark.parametrize("lines", [
    DUMP + ["missing VDD"],
    DUMP + ["shape VDD Metal4 0 0 770"],
    DUMP + ["shape VDD Metal4 0 0 770 80640.5"],
    DUMP[1:] + DUMP[:1],
    DUMP[:2],
], ids=["missing_net", "short_shape", "fraction", "units_late", "no_vss"])
def test_garbled_grid_dump_fails(lines):
    with pytest.raises(GridError):
        powergrid.read_layout(lines)


@pytest.mark.parametrize("lines, message", [
    (DUMP + ["missing VDD"], "no net VDD"),
    (DUMP[1:] + DUMP[:1], "no database units"),
], ids=["missing_net", "units_late"])
def test_grid_dump_names_its_fault(lines, message):
    with pytest.raises(GridError, match=message):
        powergrid.read_layout(lines)


def test_zero_units_fails():
    with pytest.raises(GridError, match="units 0"):
        powergrid.read_layout(["units 0"] + DUMP[1:])


# IR drops
def test_ir_drops_are_read():
    assert powergrid.read_drops(REPORT) == {"VDD": 0.00394, "VSS": 0.00411}


@pytest.mark.parametrize("lines, message", [
    (REPORT[:2], "no IR drop for VSS"),
    (REPORT[1:], "without its own net"),
    (REPORT[:3] + ["Worstcase IR drop: nan V"], "not understood"),
], ids=["no_vss", "no_net", "not_a_number"])
def test_broken_ir_report_fails(lines, message):
    with pytest.raises(GridError, match=message):
        powergrid.read_drops(lines)


# branches that the layout does not hold
def test_strap_branch_off_every_shape_fails(kit):
    with pytest.raises(GridError, match="Metal4 from .* lies on no drawn shape"):
        judge(kit, [vertical(5.0, 0.1)], [strap(0.0, STRAP)], pin_width=PIN)


def test_rail_branch_off_every_shape_is_a_pin(kit):
    judgement = judge(kit, [rail(1.0, 2.0, 0.1)], [strap(0.0, STRAP)], pin_width=PIN)
    assert [(finding.kind, finding.layer, finding.size) for finding in judgement.findings] == [("pin", *PIN)]
    assert judgement.findings[0].limit == pytest.approx(PIN[1] * ratings.rating(kit, "Metal1"))


def test_rail_branch_off_every_shape_without_pin_width_fails(kit):
    with pytest.raises(GridError, match="Metal1 from .* lies on no drawn shape"):
        judge(kit, [rail(1.0, 2.0, 0.1)], [strap(0.0, STRAP)])


@pytest.mark.parametrize("vias, count", [
    ([via1(10.0, 4), via1(0.0, 4, "VSS")], 0),
    ([via1(0.0, 4), via1(0.2, 4)], 2),
], ids=["no_via", "two_vias"])
def test_via_branch_in_other_than_one_via_fails(kit, vias, count):
    with pytest.raises(GridError, match=f"meets {count} vias of the grid dump"):
        judge(kit, [through(0.0, 0.1)], vias=vias)


# design point
@pytest.fixture(scope="module")
def library():
    return views.parse(FAST)


def test_design_point_loads_chain_cells(library):
    load = views.max_capacitance(library, catalogue.BY_NAME["hvinv_4"])
    lines = powergrid.design_point({"leaf": "hvinv_4", "constants": "hvtie", "fill_1": "hvfill_1"},
                                   library).splitlines()
    assert lines == ["set_power_activity -pins [get_pins {constants/*}] -density 0",
                     f"set_load -subtract_pin_load {load:.6g} [get_nets -of_objects [get_pins {{leaf/Y}}]]"]
    assert float(lines[1].split()[2]) == pytest.approx(load, rel=1e-6)


def test_design_point_loads_the_flop_output():
    library = views.parse(BUILT_FAST)
    load = views.max_capacitance(library, catalogue.BY_NAME["hvdfrtp_1"])
    lines = powergrid.design_point({"register": "hvdfrtp_1"}, library).splitlines()
    assert lines == [f"set_load -subtract_pin_load {load:.6g} [get_nets -of_objects [get_pins {{register/Q}}]]"]


def test_design_point_of_unknown_master_fails(library):
    with pytest.raises(GridError, match="leaf is a hvinv_9, which the catalogue lacks"):
        powergrid.design_point({"leaf": "hvinv_9"}, library)


def test_design_point_without_a_driver_fails(library):
    with pytest.raises(GridError, match="no instance drives a load"):
        powergrid.design_point({"tap_1": "hvtap", "fill_1": "hvfill_1"}, library)


# rail current through its vias, and the largest branch of a segment
RAIL_BRANCHES = [through(0.0, 0.3, metal1_x=0.145), through(10.0, 0.45, metal1_x=9.855),
                 through(10.0, 0.7, net="VSS"),
                 rail(0.145, 2.0, 0.3), rail(2.0, 8.0, 0.1), rail(8.0, 9.855, 0.2), rail(9.855, 12.0, 0.25),
                 rail(12.0, 20.0, 0.05)]
RAIL_LAYOUT = Layout((Shape("VDD", "Metal1", 0.0, -0.735, 20.0, 0.735),),
                     (via1(0.0, 4), via1(10.0, 4), via1(10.0, 4, net="VSS")))


def test_rail_current_is_the_sum_of_its_vias():
    assert powergrid.rail_current(RAIL_BRANCHES, RAIL_LAYOUT, "VDD", 0.0) == pytest.approx(0.75)
    assert powergrid.rail_current(RAIL_BRANCHES, RAIL_LAYOUT, "VSS", 0.0) == pytest.approx(0.7)


def test_rail_without_vias_fails():
    with pytest.raises(GridError, match="no via joins the VDD rail at y = 5"):
        powergrid.rail_current(RAIL_BRANCHES, RAIL_LAYOUT, "VDD", 5.0)


@pytest.mark.parametrize("left, right, peak", [(0.0, 10.0, 0.3), (9.8, 20.0, 0.25)], ids=["first", "second"])
def test_segment_peak(left, right, peak):
    assert powergrid.segment_peak(RAIL_BRANCHES, "VDD", 0.0, left, right) == pytest.approx(peak)


def test_segment_without_branches_fails():
    with pytest.raises(GridError, match="no branch on the VDD rail"):
        powergrid.segment_peak(RAIL_BRANCHES, "VDD", 3.0, 0.0, 10.0)


# resistances of the analysis
def test_resistance_lines_give_the_kit_values(kit):
    lines = powergrid.resistances(kit).splitlines()
    assert "set_layer_rc -layer Metal1 -resistance 0.00084375" in lines
    assert "set_layer_rc -via Via1 -resistance 0.02" in lines
    assert not any("Cont" in line for line in lines)


PRINTED = ["Layer resistance:", "  Metal1: 0.135 Ohm per square", "  Via1: 20 Ohm per cut",
           "  Metal2: 0.103 Ohm per square", "  Via2: 20 Ohm per cut", "  Metal3: 0.103 Ohm per square",
           "  Via3: 20 Ohm per cut", "  Metal4: 0.103 Ohm per square", "  Via4: 20 Ohm per cut",
           "  Metal5: 0.103 Ohm per square", "  TopVia1: 4 Ohm per cut", "  TopMetal1: 0.021 Ohm per square"]


def test_printed_resistances_are_the_kits(kit):
    found = powergrid.check_resistances(PRINTED, kit)
    assert (found["Via4"], found["TopVia1"], found["TopMetal1"]) == ({20.0}, {4.0}, {0.021})


@pytest.mark.parametrize("lines, message", [
    ([line for line in PRINTED if "Via4" not in line], "no resistance for Via4"),
    ([line for line in PRINTED if "TopMetal1" not in line], "no resistance for TopMetal1"),
    (PRINTED + ["  Via1: 2 Ohm per cut"], r"takes Via1 as \[2.0, 20.0\] ohm"),
], ids=["missing", "missing_top", "flow_value"])
def test_other_resistances_fail(kit, lines, message):
    with pytest.raises(GridError, match=message):
        powergrid.check_resistances(lines, kit)
