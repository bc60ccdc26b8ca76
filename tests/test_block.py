import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from andrive import block, catalogue, grid, lef, platform, template
from andrive.char.views import find, interpolate, parse, read_table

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
def report(slack="9.3359", violations="", state="MET", drop=None):
    sections = {
        "worst path": f"Startpoint: in (input port clocked by clock)\n          {slack}   slack ({state})\n",
        "worst slack": f"worst slack max {slack}\n",
        "limit violations": violations,
        "end": "",
    }
    return "".join(f"== {name}\n{body}" for name, body in sections.items() if name != drop)


@pytest.mark.parametrize("slack, passed", [("0.0000", True), ("-0.0001", False)], ids=["zero", "just negative"])
def test_slack_limit(slack, passed):
    assert block.read_timing("slow", report(slack, state="MET" if passed else "VIOLATED")).passed is passed


def test_limit_violation_fails():
    text = report(violations="max slew\n\nPin  Limit  Slew  Slack\nsecond/Y  1.2000  1.3000  -0.1000 (VIOLATED)\n")
    timing = block.read_timing("slow", text)
    assert not timing.passed and len(timing.violations) == 3


@pytest.mark.parametrize("text, message", [
    (report(drop="end"), "no section 'end'"),
    (report(drop="worst slack"), "no section 'worst slack'"),
    (report(slack="n/a"), "not a number"),
    (report().replace("slack (MET)", ""), "no worst path"),
    ("Error: unknown cell hvinv_9\n" + report(), "unknown cell"),
], ids=["cut short", "no slack", "garbled slack", "no path", "error"])
def test_bad_timing_report_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.read_timing("slow", text)


@pytest.mark.parametrize("order", [1, -1], ids=["slow first", "slow last"])
def test_worst_corner_of_two(order):
    timings = [block.read_timing("typical", report("9.5")), block.read_timing("slow", report("9.3"))][::order]
    assert block.worst(timings).corner == "slow"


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
    timing = block.read_timing("slow", result.stdout + result.stderr)

    library = parse(SLOW)
    arrivals = []
    for rising in (True, False):
        load = input_capacitance(library, "hvinv_1", rising)
        first, slew = edge_delays(library, "hvbuf_4", "X", 0.1, load, rising)
        second, _ = edge_delays(library, "hvinv_1", "Y", slew, 0.05, not rising)
        arrivals.append(first + second)
    assert timing.slack == pytest.approx(10 - max(arrivals), abs=2e-4)
    assert abs(arrivals[0] - arrivals[1]) > 0.01, "the two edges must differ for the sense to be checked"


# the strap width and pitch that pdn.tcl derived, against the plan computed here
def test_straps_follow_the_grid_plan():
    text = (ROOT / "build" / "block" / "final.def").read_text()
    special = text[text.index("\nSPECIALNETS"):text.index("\nEND SPECIALNETS")]
    straps = {}
    for net, body in re.findall(r"^    - (VDD|VSS) (.*?);$", special, re.MULTILINE | re.DOTALL):
        straps[net] = sorted((int(width), int(x)) for width, x in
                             re.findall(r"Metal4 (\d+) \+ SHAPE STRIPE \( (\d+) \d+ \)", body))
    widths = {recipe.name: lef.size(ROOT / "build" / "lef" / f"{recipe.name}.lef")[0] for recipe in catalogue.CELLS}
    row = template.from_kit(*catalogue.widest())
    plan = grid.from_views(ROOT / "build" / "lib" / platform.FAST_LIBERTY, widths, platform.FAST_VDD,
                           row.rail_width, row.site_width)
    rows = len(re.findall(r"^ROW ", text, re.MULTILINE))
    width = math.ceil(round(rows * 2 * plan.worst.density * plan.pitch / grid.JMAX_M1 / 0.01, 6)) * 0.01
    for net in ("VDD", "VSS"):
        assert len(straps[net]) > 1
        assert {found for found, _ in straps[net]} == {round(width * 1000)}
        xs = [x for _, x in straps[net]]
        assert {b - a for a, b in zip(xs, xs[1:])} == {round(plan.pitch * 1000)}


# supply current
FAST = ROOT / "views" / "lib" / "andrive_fast_3p6V_m40C.lib"
POWER_REPORT = ("     Internal    Switching      Leakage        Total\n"
                "        Power        Power        Power        Power (Watts)\n"
                "----------------------------------------------------\n"
                " 1.800000e-05 5.400000e-05 1.000000e-11 7.200000e-05 second\n")


def test_supply_current_is_power_over_vdd():
    currents = block.supply_currents(f"== power\n{POWER_REPORT}== end\n", 3.6)
    assert currents == {"second": pytest.approx(0.02, rel=1e-6)}


@pytest.mark.parametrize("text, message", [
    (f"== power\n{POWER_REPORT}", "no section 'end'"),
    (f"== power\n{POWER_REPORT.replace('7.200000e-05', 'seven')}== end\n", "not understood"),
    (f"Error: no liberty\n== power\n{POWER_REPORT}== end\n", "no liberty"),
], ids=["cut short", "garbled", "error"])
def test_bad_power_report_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.supply_currents(text, 3.6)


def test_supply_current_by_hand(tmp_path):
    (tmp_path / "one.v").write_text("module one (in, out, high);\n  input in;\n  output out, high;\n"
                                    "  hvinv_4 leaf (.A(in), .Y(out));\n  hvtie constants (.HI(high), .LO());\n"
                                    "endmodule\n")
    (tmp_path / "one.sdc").write_text(CONSTRAINTS)
    script = block.POWER.format(liberty=FAST, netlist="one.v", design="one", sdc="one.sdc", spef="none",
                                ties=" ".join(block.TIES)).replace("read_spef none\n", "")
    (tmp_path / "power.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    currents = block.supply_currents(result.stdout + result.stderr, platform.FAST_VDD)

    # one rise and one fall of the output each 10 ns: the load's C * VDD and both internal energies over VDD
    library = parse(FAST)
    pin = find(find(library.get_groups("cell"), "hvinv_4", "cell").get_groups("pin"), "Y", "pin")
    power = pin.get_groups("internal_power")[0]
    internal = sum(interpolate(read_table(power, name), 0.1, 0.05) for name in ("rise_power", "fall_power"))
    charge = 0.05 * platform.FAST_VDD + internal / platform.FAST_VDD
    assert currents["leaf"] == pytest.approx(charge / 10, rel=0.01)
    assert abs(currents["constants"]) < 1e-6
