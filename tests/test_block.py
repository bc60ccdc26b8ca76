import json
import re
import subprocess
from pathlib import Path

import pytest

from andrive.block import flow as block, grid, platform, powergrid, rails, ratings
from andrive.char import decks
from andrive.char.drive import group_name
from andrive.char.views import find, interpolate, parse, read_table
from andrive.layout import catalogue, lef, template

ROOT = Path(__file__).resolve().parent.parent
SLOW = ROOT / "views" / "lib" / "andrive_slow_3p0V_125C.lib"
NETLIST = {"lane": "hvbuf_4", "first": "hvinv_1", "second": "hvinv_1"}
CONSTRAINTS = ("create_clock -name clock -period 10\nset_input_delay 0 -clock clock [all_inputs]\n"
               "set_output_delay 0 -clock clock [all_outputs]\nset_input_transition 0.1 [all_inputs]\n"
               "set_load 0.05 [all_outputs]\n")


# cell usage
def test_same_cells_pass():
    usage = block.compare(NETLIST, dict(NETLIST, tap_1="hvtap", fill_1="hvfill_1"))
    assert usage.passed


def test_missing_cell_fails():
    usage = block.compare(NETLIST, {"lane": "hvbuf_4", "first": "hvinv_1"})
    assert not usage.passed and usage.missing == ("second",)


def test_resized_cell_fails():
    usage = block.compare(NETLIST, dict(NETLIST, lane="hvinv_4"))
    assert not usage.passed and usage.changed == ("lane: hvbuf_4 became hvinv_4",)


def test_added_buffer_fails():
    usage = block.compare(NETLIST, dict(NETLIST, port_buffer="hvbuf_4"))
    assert not usage.passed and usage.added == ("port_buffer (hvbuf_4)",)


REGISTERED = dict(NETLIST, clock_buffer_0_0="hvclkbuf_4", register="hvdfrtp_1")


def test_clock_buffer_added_by_the_flow_fails():
    usage = block.compare(REGISTERED, dict(REGISTERED, clkbuf_0_clock="hvclkbuf_4"))
    assert not usage.passed and usage.added == ("clkbuf_0_clock (hvclkbuf_4)",)


def test_missing_flop_and_clock_buffer_fail():
    final = {name: master for name, master in REGISTERED.items() if master not in ("hvdfrtp_1", "hvclkbuf_4")}
    usage = block.compare(REGISTERED, final)
    assert not usage.passed and usage.missing == ("clock_buffer_0_0", "register")


def test_netlist_instances(tmp_path):
    path = tmp_path / "block.v"
    path.write_text("module block (a, y);\n  input a;\n  output y;\n  wire m;\n\n"
                    "  hvinv_1 first (.A(a), .Y(m));\n  hvinv_1 second (.A(m), .Y(y));\nendmodule\n")
    assert block.netlist_instances(path) == {"first": "hvinv_1", "second": "hvinv_1"}


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("module block (a);\n  input a;\nendmodule\n", "no instance"),
    ("  hvinv_1 twice (.A(a), .Y(b));\n  hvinv_4 twice (.A(b), .Y(c));\n", "twice"),
], ids=["missing", "empty", "repeated"])
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "block.v"
    if text is not None:
        path.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.netlist_instances(path)


def test_dump_is_read():
    text = "read_db x\ninstance lane hvbuf_4\ninstance tap_1 hvtap\ndump end\n"
    assert block.dumped_instances(text) == {"lane": "hvbuf_4", "tap_1": "hvtap"}


@pytest.mark.parametrize("text, message", [
    ("instance lane hvbuf_4\n", "before its end"),
    ("instance lane\ndump end\n", "unreadable"),
    ("dump end\n", "no instance"),
], ids=["cut short", "garbled", "empty"])
def test_bad_dump_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.dumped_instances(text)


# timing reports
TIMING_CASES = ROOT / "tests" / "cases" / "timing"
MET = (TIMING_CASES / "met.txt").read_text()


def with_slack(text, check, group, slack):
    """The report with the slack line of `group` in the section of `check` set to `slack`."""
    head, tail = text.split(f"== {check}\n", 1)
    body, rest = tail.split("\n== ", 1)
    lines = [f"{group:<36}{slack:>10}" if line.split()[:1] == [group] else line for line in body.splitlines()]
    return f"{head}== {check}\n" + "\n".join(lines) + "\n== " + rest


def test_report_without_violation_passes():
    timing = block.read_timing("slow", MET)
    assert timing.passed
    assert timing.slacks == {"setup": 8.8975, "hold": 0.3366, "recovery": 4.812, "removal": 4.3391}
    assert "register_hvbuf_8_0_hvinv_1/D" in timing.paths["hold"]


def test_report_with_a_hold_violation_fails():
    timing = block.read_timing("slow", (TIMING_CASES / "hold_violated.txt").read_text())
    assert not timing.passed and timing.failed == ("hold",)
    assert timing.slacks["hold"] == -0.4023


def test_report_without_a_removal_section_fails():
    with pytest.raises(block.BlockError, match="no section 'removal'"):
        block.read_timing("slow", (TIMING_CASES / "no_removal.txt").read_text())


@pytest.mark.parametrize("check, group", [("setup", "clock"), ("hold", "clock"), ("recovery", "asynchronous"),
                                          ("removal", "asynchronous")])
@pytest.mark.parametrize("slack, passed", [("0.0000", True), ("-0.0001", False)], ids=["zero", "just negative"])
def test_slack_limit_of_each_check(check, group, slack, passed):
    timing = block.read_timing("slow", with_slack(MET, check, group, slack))
    assert timing.passed is passed
    assert timing.failed == (() if passed else (check,))


@pytest.mark.parametrize("order", [1, -1], ids=["violated group first", "violated group last"])
def test_worst_group_of_a_check(order):
    groups = ["clock                                   0.2500", "asynchronous                           -0.0100"]
    text = MET.replace("asynchronous                            4.8120", "\n".join(groups[::order]))
    timing = block.read_timing("slow", text)
    assert timing.slacks["recovery"] == -0.01 and timing.failed == ("recovery",)


def test_limit_violation_fails():
    text = MET.replace("== limit violations\n", "== limit violations\nmax slew\n\nPin  Limit  Slew  Slack\n"
                                                 "second/Y  1.2000  1.3000  -0.1000 (VIOLATED)\n")
    timing = block.read_timing("slow", text)
    assert not timing.passed and len(timing.violations) == 3


def test_check_without_paths_fails_only_where_required():
    text = MET.replace("asynchronous                            4.8120", "No paths found.")
    with pytest.raises(block.BlockError, match="times no recovery check"):
        block.read_timing("slow", text)
    assert "recovery" not in block.read_timing("slow", text, ("setup", "hold")).slacks


@pytest.mark.parametrize("text, message", [
    (MET.replace("== end\n", ""), "no section 'end'"),
    (MET.replace("== hold path", "== hold route"), "no section 'hold path'"),
    (with_slack(MET, "setup", "clock", "n/a"), "not understood: clock n/a"),
    (with_slack(MET, "hold", "clock", "inf"), "not understood: clock inf"),
    (MET.replace("clock                                   0.3366", "clock 0.3366 extra"), "not understood"),
    (MET.replace("Group                                    Slack\n", "", 1), "header"),
    (MET.replace("slack (MET)", "slack"), "no worst setup path"),
    ("Error: unknown cell hvinv_9\n" + MET, "unknown cell"),
    ("Warning: clock has no sources\n" + MET, "no sources"),
    (MET + "== end\n", "prints section 'end' twice"),
], ids=["cut short", "no hold path", "garbled slack", "infinite slack", "extra word", "no header", "no path",
        "error", "warning", "repeated"])
def test_bad_timing_report_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.read_timing("slow", text)


@pytest.mark.parametrize("order", [1, -1], ids=["slow first", "slow last"])
@pytest.mark.parametrize("check, group", [("setup", "clock"), ("hold", "clock"), ("removal", "asynchronous")])
def test_worst_corner_of_two(order, check, group):
    timings = [block.read_timing("typical", with_slack(MET, check, group, "0.5000")),
               block.read_timing("slow", with_slack(MET, check, group, "0.3000"))][::order]
    assert block.worst(timings, check).corner == "slow"


def test_worst_corner_of_an_untimed_check_fails():
    text = MET.replace("asynchronous                            4.8120", "No paths found.")
    with pytest.raises(block.BlockError, match="no corner was timed for recovery"):
        block.worst([block.read_timing("slow", text, ("setup", "hold"))], "recovery")


def test_metrics_need_every_figure(tmp_path):
    (tmp_path / "6_report.json").write_text(json.dumps({"finish__design__core__area": 1741.82}))
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__wirelength": 174}))
    with pytest.raises(block.BlockError, match="finish__design__instance__utilization"):
        block.metrics(tmp_path)


# the worst slack against the Liberty tables, stage by stage
def edge_delays(library, cell, output, slew, load, rising):
    pin = find(find(library.get_groups("cell"), cell, "cell").get_groups("pin"), output, "pin")
    timing = pin.get_groups("timing")[0]
    edge = "rise" if rising else "fall"
    return (interpolate(read_table(timing, f"cell_{edge}"), slew, load),
            interpolate(read_table(timing, f"{edge}_transition"), slew, load))


def input_capacitance(library, cell, rising):
    pin = find(find(library.get_groups("cell"), cell, "cell").get_groups("pin"), "A", "pin")
    return float(pin["rise_capacitance" if rising else "fall_capacitance"])


def test_worst_slack_by_hand(tmp_path):
    (tmp_path / "chain.v").write_text("module chain (in, out);\n  input in;\n  output out;\n  wire middle;\n"
                                      "  hvbuf_4 lane (.A(in), .X(middle));\n"
                                      "  hvinv_1 leaf (.A(middle), .Y(out));\nendmodule\n")
    (tmp_path / "chain.sdc").write_text(CONSTRAINTS)
    (tmp_path / "empty.spef").write_text("")
    script = block.TIMING.format(liberty=SLOW, netlist="chain.v", design="chain", sdc="chain.sdc", spef="empty.spef")
    script = script.replace("read_spef empty.spef\n", "")
    (tmp_path / "chain.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    timing = block.read_timing("slow", result.stdout + result.stderr, ("setup", "hold"))

    library = parse(SLOW)
    arrivals = []
    for rising in (True, False):
        load = input_capacitance(library, "hvinv_1", rising)
        first, slew = edge_delays(library, "hvbuf_4", "X", 0.1, load, rising)
        second, _ = edge_delays(library, "hvinv_1", "Y", slew, 0.05, not rising)
        arrivals.append(first + second)
    assert timing.slacks["setup"] == pytest.approx(10 - max(arrivals), abs=2e-4)
    assert abs(arrivals[0] - arrivals[1]) > 0.01, "the two edges must differ for the sense to be checked"


# setup, hold, recovery and removal of one flop against the Liberty tables
BUILT_SLOW = ROOT / "build" / "lib" / "andrive_slow_3p0V_125C.lib"
FLOP = ("module one (clock, in, reset_n, out);\n  input clock, in, reset_n;\n  output out;\n  wire clock_0;\n"
        "  hvclkbuf_4 clock_buffer (.A(clock), .X(clock_0));\n"
        "  hvdfrtp_1 register (.D(in), .CLK(clock_0), .RESET_B(reset_n), .Q(out));\nendmodule\n")
FLOP_CONSTRAINTS = ("create_clock -name clock -period 10 [get_ports clock]\n"
                    "set_input_delay 0 -clock clock [get_ports in]\n"
                    "set_input_delay 0 -clock clock -clock_fall [get_ports reset_n]\n"
                    "set_input_transition 0.1 [all_inputs]\n"
                    "set_load 0.01 [get_nets clock_0]\n")


def constraint(library, pin, timing_type, edge, related, constrained):
    """A constraint of the flop at the given related and constrained pin transitions."""
    cell = find(library.get_groups("cell"), "hvdfrtp_1", "cell")
    timings = [timing for timing in find(cell.get_groups("pin"), pin, "pin").get_groups("timing")
               if str(timing["timing_type"]) == timing_type]
    assert len(timings) == 1, (pin, timing_type)
    name = f"{edge}_constraint"
    template = find(library.get_groups("lu_table_template"), group_name(timings[0].get_groups(name)[0]), "template")
    values = {"related_pin_transition": related, "constrained_pin_transition": constrained}
    return interpolate(read_table(timings[0], name), *(values[str(template[f"variable_{n}"])] for n in (1, 2)))


def test_flop_checks_by_hand(tmp_path):
    (tmp_path / "one.v").write_text(FLOP)
    (tmp_path / "one.sdc").write_text(FLOP_CONSTRAINTS)
    script = block.TIMING.format(liberty=BUILT_SLOW, netlist="one.v", design="one", sdc="one.sdc", spef="none")
    (tmp_path / "one.tcl").write_text(script.replace("read_spef none\n", ""))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "one.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    timing = block.read_timing("slow", result.stdout + result.stderr)

    # the clock reaches CLK through one buffer and 10 fF of wire, the data and the reset come straight from their
    # ports
    library = parse(BUILT_SLOW)
    clock_pin = find(find(library.get_groups("cell"), "hvdfrtp_1", "cell").get_groups("pin"), "CLK", "pin")
    load = 0.01 + float(clock_pin["rise_capacitance"])
    latency, slew = edge_delays(library, "hvclkbuf_4", "X", 0.1, load, True)
    setup = max(constraint(library, "D", "setup_rising", edge, slew, 0.1) for edge in ("rise", "fall"))
    hold = max(constraint(library, "D", "hold_rising", edge, slew, 0.1) for edge in ("rise", "fall"))
    recovery = constraint(library, "RESET_B", "recovery_rising", "rise", slew, 0.1)
    removal = constraint(library, "RESET_B", "removal_rising", "rise", slew, 0.1)
    expected = {"setup": 10 + latency - setup, "hold": 0 - latency - hold,
                "recovery": 10 + latency - recovery - 5, "removal": 5 - latency - removal}
    assert timing.slacks == pytest.approx(expected, abs=2e-4)


# the straps and cuts that pdn.tcl and pdngen made, against the plan computed here
def special_nets():
    text = (ROOT / "build" / "block" / "final.def").read_text()
    return text, text[text.index("\nSPECIALNETS"):text.index("\nEND SPECIALNETS")]


def straps(special, layer):
    found = {}
    for net, body in re.findall(r"^    - (VDD|VSS) (.*?);$", special, re.MULTILINE | re.DOTALL):
        pattern = (rf"{layer} (\d+) \+ SHAPE STRIPE \( (\d+) \d+ \) \(" if layer in VERTICAL
                   else rf"{layer} (\d+) \+ SHAPE STRIPE \( \d+ (\d+) \) \(")
        found[net] = sorted((int(width), int(at)) for width, at in re.findall(pattern, body))
    return found


VERTICAL = (grid.STRAP_LAYER, grid.TOP_LAYER)


@pytest.fixture(scope="module")
def plan():
    widths = {recipe.name: lef.size(ROOT / "build" / "lef" / f"{recipe.name}.lef")[0] for recipe in catalogue.CELLS}
    row = template.from_kit(*catalogue.widest())
    return grid.from_views(ROOT / "build" / "lib" / platform.FAST_LIBERTY, widths, platform.FAST_VDD,
                           row.rail_width, row.site_width, row.height)


def test_straps_follow_the_grid_plan(plan):
    text, special = special_nets()
    rows = len(re.findall(r"^ROW ", text, re.MULTILINE))
    for layer, width, pitch in ((grid.STRAP_LAYER, plan.strap_width, plan.pitch),
                                (grid.CROSS_LAYER, plan.cross_width, plan.cross_pitch),
                                (grid.TOP_LAYER, plan.top_width, plan.top_pitch)):
        found = straps(special, layer)
        for net in ("VDD", "VSS"):
            assert len(found[net]) > 1, (layer, net)
            assert {drawn for drawn, _ in found[net]} == {round(width * 1000)}, (layer, net)
            places = [at for _, at in found[net]]
            assert {b - a for a, b in zip(places, places[1:])} == {round(pitch * 1000)}, (layer, net)
    assert plan.rows * 2 < rows, "the block must span more than one Metal5 pitch"


def test_cuts_follow_the_grid_plan(plan):
    text, special = special_nets()
    used = set(re.findall(r"\b(via\d_\d_\S+)", special))
    arrays = {}
    for name, body in re.findall(r"^ *- (via\d_\d_\S+) (.*?);$", text, re.MULTILINE):
        found = re.search(r"\+ ROWCOL (\d+) (\d+)", body)
        arrays[name] = int(found.group(1)) * int(found.group(2)) if found else 1
    assert used and used <= set(arrays)
    stack = [name for name in used if name.startswith(("via1", "via2", "via3"))]
    cross = [name for name in used if name.startswith("via4")]
    top = [name for name in used if name.startswith("via5")]
    assert stack and cross and top and len(stack) + len(cross) + len(top) == len(used)
    assert all(arrays[name] >= plan.cuts for name in stack)
    assert all(arrays[name] >= plan.cross_cuts for name in cross)
    assert all(arrays[name] >= plan.top_cuts for name in top)

    # the cut model of andrive/block/ratings.py gives the arrays that pdngen drew at the rails and under TopMetal1
    layers, rules = grid.kit_rules()
    assert {arrays[name] for name in stack} == {rules["Via1"].array(plan.strap_width, 2 * plan.rail_width)}
    assert {arrays[name] for name in top} == {rules[grid.TOP_VIA].crossing(plan.cross_width, plan.top_width)}


# supply current at the design point
FAST = ROOT / "views" / "lib" / "andrive_fast_3p6V_m40C.lib"


def test_design_point_current_by_hand(tmp_path):
    (tmp_path / "one.v").write_text("module one (in, out, high);\n  input in;\n  output out, high;\n"
                                    "  hvinv_4 leaf (.A(in), .Y(out));\n  hvtie constants (.HI(high), .LO());\n"
                                    "endmodule\n")
    library = parse(FAST)
    loads = powergrid.design_point({"leaf": "hvinv_4", "constants": "hvtie"}, library)
    script = (f"read_liberty {FAST}\nread_verilog one.v\nlink_design one\n"
              f"set_input_transition {decks.MAX_TRANSITION} [all_inputs]\n"
              f"set_power_activity -global -density {2 / grid.DESIGN_PERIOD:g} -duty 0.5\n"
              f"set_power_activity -input -density {2 / grid.DESIGN_PERIOD:g} -duty 0.5\n{loads}\n"
              "report_power -instances [get_cells *] -digits 6\n")
    (tmp_path / "power.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert "Error" not in result.stdout + result.stderr
    powers = rails.read_power(result.stdout[result.stdout.index("     Internal"):])

    # the load's C * VDD and both internal energies over VDD, each 10 ns, at max_capacitance
    drawn = grid.supply_draw(library, catalogue.BY_NAME["hvinv_4"], platform.FAST_VDD, 4.32)
    assert powers["leaf"] / platform.FAST_VDD * 1000 == pytest.approx(drawn.current, rel=0.01)
    assert abs(powers["constants"]) < 1e-9


# rail against the analysis, just inside and just past 10 % in both senses
@pytest.mark.parametrize("analysed, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)],
                         ids=["high inside", "high past", "low inside", "low past"])
def test_rail_comparison_limit(analysed, passed):
    segment = rails.Segment("VDD", 13.44, 35.04, 52.32, 0.5, 1.47)
    division = rails.Division("VDD", 13.44, 35.04, 52.32, ((35.04, 0.3), (52.32, 0.2)), 1.47)
    assert block.Comparison("VDD", 13.44, 1.0, analysed, segment, 0.2, division, 0.3).passed is passed


# the analysis of the routed block
@pytest.fixture(scope="module")
def analysis(plan):
    folder = ROOT / "build" / "block"
    found = powergrid.sections((folder / "grid.log").read_text())
    layers = ratings.from_kit()
    layout = powergrid.read_layout(found["grid"])
    branches = [branch for net in powergrid.NETS
                for branch in powergrid.read_em(folder / f"em_{net}.csv", net, layers)]
    judgement = powergrid.judge(branches, layout, layers, powergrid.read_drops(found["analysis"]),
                                (grid.RAIL_LAYER, plan.rail_width))
    return layers, layout, branches, judgement


@pytest.fixture(scope="module")
def segments(analysis):
    layers, _, branches, _ = analysis
    folder = ROOT / "build" / "block"
    powers = rails.read_power("\n".join(powergrid.sections((folder / "grid.log").read_text())["power"]))
    currents = {name: power / platform.FAST_VDD * 1000 for name, power in powers.items()}
    return rails.check(folder / "final.def", sorted((ROOT / "build" / "lef").glob("*.lef")), currents,
                       ratings.rating(layers, grid.RAIL_LAYER))


SPREAD_MISS = ("a strap's via stack, three levels of six cuts at 20 ohm, has about 10 ohm, more than the 1.5 ohm of a "
               "rail segment between straps, so current passes along a rail from one segment to the next, which "
               "neither the one-end figure nor the divider on the rail alone follows")


# within 10 % on the core of ten rows (6.2 %), 31.5 % apart on the core of eleven rows
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SPREAD_MISS)
def test_worst_segment_within_ten_percent_of_the_analysis(analysis, segments):
    _, _, branches, _ = analysis
    worst = segments.worst_division
    peak = powergrid.segment_peak(branches, worst.net, worst.y, worst.left, worst.right)
    assert abs(peak - worst.current) <= 0.10 * worst.current


# every segment between two straps that the divider loads to a quarter of its rating
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SPREAD_MISS)
def test_every_loaded_segment_divided_within_ten_percent(analysis, segments):
    _, _, branches, _ = analysis
    loaded = [division for division in segments.divisions
              if len(division.ends) == 2 and division.current >= division.limit / 4]
    assert loaded
    apart = [abs(powergrid.segment_peak(branches, division.net, division.y, division.left, division.right)
                 - division.current) / division.current for division in loaded]
    assert max(apart) <= 0.10


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SPREAD_MISS)
def test_one_end_figure_bounds_every_rail_branch(analysis, segments):
    _, _, branches, _ = analysis
    beyond = [segment for segment in segments.segments if segment.current > 0
              and powergrid.segment_peak(branches, segment.net, segment.y, segment.left, segment.right)
              > segment.current * 1.001]
    assert not beyond


# the worst static IR drop against a path through the worst of each part of the grid
def test_ir_drop_by_hand(plan, analysis):
    layers, layout, branches, judgement = analysis
    resistance = {name: ratings.resistance(layers, name) for name in layers if layers[name].resistance}

    for net in powergrid.NETS:
        def worst(kind, layer):
            return max((finding for finding in judgement.findings
                        if (finding.net, finding.kind, finding.layer) == (net, kind, layer)),
                       key=lambda finding: finding.current)

        # TopMetal1 from the block's edge, where the parent feeds it, to its middle, loaded evenly
        top = next(shape for shape in layout.shapes if shape.net == net and shape.layer == grid.TOP_LAYER)
        metal = worst("metal", grid.TOP_LAYER)
        drop = resistance[grid.TOP_LAYER] * (top.top - top.bottom) / 2 / metal.size * metal.current / 2
        via = worst("via", grid.TOP_VIA)
        drop += resistance[grid.TOP_VIA] / via.size * via.current

        # Metal5 from a TopMetal1 strap to the farthest point that it feeds, loaded evenly
        cross = next(shape for shape in layout.shapes if shape.net == net and shape.layer == grid.CROSS_LAYER)
        feeds = sorted(shape.left / 2 + shape.right / 2 for shape in layout.shapes
                       if shape.net == net and shape.layer == grid.TOP_LAYER)
        farthest = max(feeds[0] - cross.left, cross.right - feeds[-1],
                       *((right - left) / 2 for left, right in zip(feeds, feeds[1:])))
        metal5 = worst("metal", grid.CROSS_LAYER)
        drop += resistance["Metal5"] * farthest / metal5.size * metal5.current / 2

        # Via4, then Metal4 from its Metal5 strap to the farthest rail, then the stack to the rail
        via4 = worst("via", grid.CROSS_VIA)
        drop += resistance["Via4"] / via4.size * via4.current
        crossings = [shape.bottom / 2 + shape.top / 2 for shape in layout.shapes
                     if shape.net == net and shape.layer == grid.CROSS_LAYER]
        rails_at = [via.box.bottom / 2 + via.box.top / 2 for via in layout.vias if via.net == net and via.cut == "Via1"]
        farthest = max(min(abs(y - crossing) for crossing in crossings) for y in rails_at)
        metal4 = worst("metal", grid.STRAP_LAYER)
        drop += resistance["Metal4"] * farthest / metal4.size * metal4.current
        via1 = worst("via", "Via1")
        drop += sum(resistance[name] for name in grid.STACK) / via1.size * via1.current

        # Metal1 from the strap to the middle of the segment, loaded evenly
        metal1 = worst("metal", grid.RAIL_LAYER)
        drop += resistance["Metal1"] * plan.pitch / 2 / metal1.size * metal1.current / 2

        analysed = judgement.drops[net] * 1000
        assert analysed <= drop <= 2 * analysed, (net, analysed, drop)
