import copy
import subprocess

import pytest
from liberty.parser import parse_liberty

from andrive import catalogue
from andrive.char import liberty, measure
from andrive.char.spice import Corner

CORNER = Corner("typ_3p3V_25C", "tt", 3.3, 25)
SLEWS = [0.02, 0.1, 1.2]
LOADS = [0.005, 0.05]
FAST = [[0.10, 0.20], [0.15, 0.25], [0.40, 0.60]]
SLOW = [[0.30, 0.50], [0.35, 0.55], [0.80, 1.10]]


def grid(recipe, rise=FAST, fall=SLOW):
    rise, fall = copy.deepcopy(rise), copy.deepcopy(fall)
    return {
        "cell": recipe.name, "corner": CORNER.name, "vdd": CORNER.vdd, "slews": SLEWS, "loads": LOADS,
        "cell_rise": rise, "cell_fall": fall,
        "rise_transition": [[2 * value for value in line] for line in rise],
        "fall_transition": [[2 * value for value in line] for line in fall],
        "rise_supply_energy": [[1.0, 2.0] for _ in SLEWS], "fall_supply_energy": [[0.1, 0.2] for _ in SLEWS],
        "rise_window": [[10.0, 10.0] for _ in SLEWS], "fall_window": [[10.0, 10.0] for _ in SLEWS],
        "input_rise_charge": [[0.033, 0.033] for _ in SLEWS], "input_fall_charge": [[0.0297, 0.0297] for _ in SLEWS],
    }


def write(rise=FAST, fall=SLOW, change=None):
    timed = measure.timed_cells()
    grids = {recipe.name: grid(recipe, rise, fall) for recipe in timed}
    if change:
        change(grids)
    searches = {recipe.name: {"max_capacitance": 0.092} for recipe in timed}
    leakages = {recipe.name: {"power": {str(state): 10.0 * (state + 1) for state in range(2 ** len(recipe.inputs))}}
                for recipe in measure.leaky_cells()}
    areas = {recipe.name: 9.6768 for recipe in catalogue.CELLS}
    return liberty.library(CORNER, areas, grids, searches, leakages, "Liberty written by a test")


def pin(text, cell, name):
    library = parse_liberty(text)
    found = [group for group in library.get_groups("cell") if group.args[0] == cell]
    return [group for group in found[0].get_groups("pin") if group.args[0] == name][0]


def values(group, name):
    return [[float(value) for value in line] for line in group.get_groups(name)[0].get_array("values")]


# the swapped-edges fault: rise and fall tables in both orders
@pytest.mark.parametrize("rise, fall", [(FAST, SLOW), (SLOW, FAST)], ids=["rise faster", "fall faster"])
def test_each_edge_keeps_its_own_table(rise, fall):
    timing = pin(write(rise, fall), "hvinv_1", "Y").get_groups("timing")[0]
    assert values(timing, "cell_rise") == rise, "cell_rise does not hold the rise delays"
    assert values(timing, "cell_fall") == fall, "cell_fall does not hold the fall delays"
    assert values(timing, "rise_transition") == [[2 * v for v in line] for line in rise], \
        "rise_transition does not hold the rise transitions"
    assert values(timing, "fall_transition") == [[2 * v for v in line] for line in fall], \
        "fall_transition does not hold the fall transitions"


def test_first_line_names_the_generator():
    assert write().splitlines()[0] == "/* Liberty written by a test */"


def test_sense_follows_the_stage_count():
    text = write()
    assert pin(text, "hvinv_1", "Y").get_groups("timing")[0]["timing_sense"] == "negative_unate"
    assert pin(text, "hvbuf_4", "X").get_groups("timing")[0]["timing_sense"] == "positive_unate"


def test_internal_energy_takes_off_leakage_and_the_load_on_the_rising_edge():
    power = pin(write(), "hvinv_1", "Y").get_groups("internal_power")[0]
    leakage = (10.0 + 20.0) / 2 * 10.0 * 1e-9
    rise = values(power, "rise_power")
    fall = values(power, "fall_power")
    for line_rise, line_fall in zip(rise, fall):
        assert line_rise[0] == pytest.approx(1.0 - leakage - 0.005 * 3.3 ** 2, rel=1e-5)
        assert line_rise[1] == pytest.approx(2.0 - leakage - 0.05 * 3.3 ** 2, rel=1e-5)
        assert line_fall[0] == pytest.approx(0.1 - leakage, rel=1e-5)
        assert line_fall[1] == pytest.approx(0.2 - leakage, rel=1e-5)


def test_input_capacitance_is_charge_over_swing():
    group = pin(write(), "hvinv_1", "A")
    assert float(group["rise_capacitance"]) == pytest.approx(0.01)
    assert float(group["fall_capacitance"]) == pytest.approx(0.009)
    assert float(group["capacitance"]) == pytest.approx(0.0095)


def test_leakage_states_are_named():
    library = parse_liberty(write())
    cell = [group for group in library.get_groups("cell") if group.args[0] == "hvinv_1"][0]
    states = {getattr(group["when"], "value", group["when"]): float(group["value"])
              for group in cell.get_groups("leakage_power")}
    assert states == {"!A": 10.0, "A": 20.0}
    assert float(cell["cell_leakage_power"]) == pytest.approx(15.0)


def cell_group(text, name):
    return [group for group in parse_liberty(text).get_groups("cell") if group.args[0] == name][0]


@pytest.mark.parametrize("name, filler", [("hvtap", False), ("hvfill_1", True)])
def test_tap_and_fill_are_never_picked(name, filler):
    cell = cell_group(write(), name)
    assert cell["dont_use"] == "true" and cell["dont_touch"] == "true"
    assert (cell.get("is_filler_cell") == "true") is filler


@pytest.mark.parametrize("name", ["hvinv_1", "hvtie"])
def test_logic_cells_may_be_picked(name):
    cell = cell_group(write(), name)
    assert all(cell.get(key) is None for key in ("dont_use", "dont_touch", "is_filler_cell"))


def test_max_capacitance_is_written():
    assert float(pin(write(), "hvinv_4", "Y")["max_capacitance"]) == pytest.approx(0.092)


# missing or garbled measurements
def test_missing_table_fails():
    def drop(grids):
        del grids["hvinv_1"]["cell_fall"]
    with pytest.raises(liberty.LibertyError, match="cell_fall"):
        write(change=drop)


def test_short_row_fails():
    def cut(grids):
        grids["hvinv_4"]["cell_rise"][1] = [0.1]
    with pytest.raises(liberty.LibertyError, match="cell_rise"):
        write(change=cut)


def test_missing_cell_fails():
    def drop(grids):
        del grids["hvbuf_4"]
    with pytest.raises(liberty.LibertyError, match="hvbuf_4"):
        write(change=drop)


def test_capacitance_needs_its_slew():
    def move(grids):
        grids["hvinv_1"]["slews"] = [0.02, 0.2, 1.2]
    with pytest.raises(liberty.LibertyError, match="0.1 ns"):
        write(change=move)


def test_opensta_reports_power_from_the_tables(tmp_path):
    (tmp_path / "cells.lib").write_text(write())
    (tmp_path / "one.v").write_text("module one (a, y);\n  input a;\n  output y;\n  hvinv_1 inverter (.A(a), .Y(y));\nendmodule\n")
    (tmp_path / "power.tcl").write_text(
        "read_liberty cells.lib\nread_verilog one.v\nlink_design one\ncreate_clock -name clock -period 10\n"
        "set_input_delay 0 -clock clock [all_inputs]\nset_output_delay 0 -clock clock [all_outputs]\n"
        "set_load 0.05 [all_outputs]\nreport_power -digits 6\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Critical" not in output and "Error" not in output, output
    total = [line.split() for line in output.splitlines() if line.startswith("Total")]
    assert total and float(total[0][1]) > 0, output
