import copy
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from andrive.char import constraints, decks, liberty, measure, views
from andrive.char.spice import Corner
from andrive.layout import catalogue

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


FLOP = catalogue.BY_NAME["hvdfrtp_1"]
CONSTRAINT_SLEWS = [0.05, 0.5, 1.2]
EARLY = [[0.30, 0.40, 0.50], [0.25, 0.35, 0.45], [0.20, 0.30, 0.40]]
LATE = [[0.60, 0.70, 0.80], [0.55, 0.65, 0.75], [0.50, 0.60, 0.70]]
PULSE = {"table": "pulse", "clock_high": 0.45, "clock_low": 0.40, "reset_low": 0.35, "slew": 0.1}


def toggle_entry(pin, levels, number):
    """Unequal rise and fall energy, the rise the larger for an even number, and charges of 3.3 fC a volt."""
    big, small = (0.12 + 0.01 * number, 0.05) if number % 2 == 0 else (0.05, 0.12 + 0.01 * number)
    return {"pin": pin, "levels": levels, "when": decks.toggle_when(FLOP, pin, levels),
            "rise_energy": [big] * len(SLEWS), "fall_energy": [small] * len(SLEWS),
            "rise_window": [4.0] * len(SLEWS), "fall_window": [4.0] * len(SLEWS),
            "rise_charge": [0.0330 + 0.001 * number] * len(SLEWS),
            "fall_charge": [0.0297 + 0.001 * number] * len(SLEWS)}


def flop_records(clock_rise=FAST, clock_fall=SLOW, tables=None):
    """Records of the flop as measure writes them. tables: constraint values by table name."""
    tables = {name: EARLY for name in constraints.TABLES} | (tables or {})
    clock = grid(FLOP, clock_rise, clock_fall)
    reset = grid(FLOP, SLOW, FAST)
    reset["input_rise_charge"] = [[0.0495, 0.0495] for _ in SLEWS]
    reset["input_fall_charge"] = [[0.0462, 0.0462] for _ in SLEWS]
    toggle = {"cell": FLOP.name, "corner": CORNER.name, "vdd": CORNER.vdd, "slews": SLEWS,
              "toggles": [toggle_entry(pin, levels, number)
                          for number, (pin, levels) in enumerate(decks.toggle_states(FLOP))]}
    leakage = {"power": {decks.when(FLOP, levels): 5.0 + number for number, levels in
                         enumerate(decks.leakage_states(FLOP))}}
    records = {name: {"table": name, "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
                      "values": copy.deepcopy(values)} for name, values in tables.items()}
    records["pulse"] = dict(PULSE)
    return {"clock": clock, "reset": reset, "toggle": toggle, "leakage": leakage,
            "search": {"max_capacitance": 0.061}, "constraint": {"records": records}}


def write(rise=FAST, fall=SLOW, change=None, flops=None):
    timed = measure.timed_cells()
    grids = {recipe.name: grid(recipe, rise, fall) for recipe in timed}
    if change:
        change(grids)
    searches = {recipe.name: {"max_capacitance": 0.092} for recipe in timed}
    leakages = {recipe.name: {"power": {str(state): 10.0 * (state + 1) for state in range(2 ** len(recipe.inputs))}}
                for recipe in measure.leaky_cells()}
    areas = {recipe.name: 9.6768 for recipe in catalogue.CELLS}
    flops = {FLOP.name: flop_records()} if flops is None else flops
    return liberty.library(CORNER, areas, grids, searches, leakages, "Liberty written by a test", flops)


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


# the flip-flop
def flop_pin(text, name):
    return pin(text, FLOP.name, name)


def timing_of(group, related, timing_type):
    found = [timing for timing in group.get_groups("timing")
             if views.text_of(timing["related_pin"]) == related and timing["timing_type"] == timing_type]
    assert len(found) == 1, f"{len(found)} {timing_type} groups from {related}"
    return found[0]


@pytest.mark.parametrize("rise, fall", [(FAST, SLOW), (SLOW, FAST)], ids=["rise faster", "fall faster"])
def test_clock_to_q_keeps_each_edge(rise, fall):
    text = write(flops={FLOP.name: flop_records(rise, fall)})
    arc = timing_of(flop_pin(text, "Q"), "CLK", "rising_edge")
    assert values(arc, "cell_rise") == rise
    assert values(arc, "cell_fall") == fall
    assert values(arc, "rise_transition") == [[2 * v for v in line] for line in rise]
    assert values(arc, "fall_transition") == [[2 * v for v in line] for line in fall]


def test_clear_arc_gives_the_fall_only():
    arc = timing_of(flop_pin(write(), "Q"), "RESET_B", "clear")
    assert arc["timing_sense"] == "positive_unate"
    assert values(arc, "cell_fall") == FAST
    assert values(arc, "fall_transition") == [[2 * v for v in line] for line in FAST]
    assert not arc.get_groups("cell_rise") and not arc.get_groups("rise_transition")


@pytest.mark.parametrize("first, second", [(EARLY, LATE), (LATE, EARLY)], ids=["rise earlier", "fall earlier"])
@pytest.mark.parametrize("kind, timing_type", [("setup", "setup_rising"), ("hold", "hold_rising")])
def test_data_constraints_keep_each_edge(first, second, kind, timing_type):
    text = write(flops={FLOP.name: flop_records(tables={f"{kind}_rise": first, f"{kind}_fall": second})})
    arc = timing_of(flop_pin(text, "D"), "CLK", timing_type)
    assert values(arc, "rise_constraint") == first
    assert values(arc, "fall_constraint") == second
    table = arc.get_groups("rise_constraint")[0]
    assert table.args[0] == "constraint_hvdfrtp_1"
    assert views.numbers(table["index_1"]) == CONSTRAINT_SLEWS


@pytest.mark.parametrize("name, timing_type", [("recovery_rise", "recovery_rising"),
                                               ("removal_rise", "removal_rising")])
def test_clear_constraints_come_from_their_own_tables(name, timing_type):
    text = write(flops={FLOP.name: flop_records(tables={name: LATE})})
    arc = timing_of(flop_pin(text, "RESET_B"), "CLK", timing_type)
    assert values(arc, "rise_constraint") == LATE
    assert not arc.get_groups("fall_constraint")
    other = "removal_rising" if timing_type == "recovery_rising" else "recovery_rising"
    assert values(timing_of(flop_pin(text, "RESET_B"), "CLK", other), "rise_constraint") == EARLY


def test_constraint_template_names_the_related_and_constrained_pins():
    library = parse_liberty(write())
    template, = [group for group in library.get_groups("lu_table_template") if group.args[0] == "constraint_hvdfrtp_1"]
    assert template["variable_1"] == "related_pin_transition"
    assert template["variable_2"] == "constrained_pin_transition"


def test_flop_function_and_pins():
    text = write()
    cell = cell_group(text, FLOP.name)
    ff, = cell.get_groups("ff")
    assert [str(arg) for arg in ff.args] == ["IQ", "IQN"]
    assert [views.text_of(ff[key]) for key in ("next_state", "clocked_on", "clear")] == ["D", "CLK", "!RESET_B"]
    assert views.text_of(flop_pin(text, "Q")["function"]) == "IQ"
    clock = flop_pin(text, "CLK")
    assert clock["clock"] == "true"
    library = parse_liberty(text)
    assert views.pulse_width(library, FLOP, "CLK", "rise_constraint") == 0.45
    assert views.pulse_width(library, FLOP, "CLK", "fall_constraint") == 0.40
    assert views.pulse_width(library, FLOP, "RESET_B", "fall_constraint") == 0.35
    with pytest.raises(views.ViewError, match="expected one rise_constraint table, found 0"):
        views.pulse_width(library, FLOP, "RESET_B", "rise_constraint")
    assert float(flop_pin(text, "Q")["max_capacitance"]) == pytest.approx(0.061)


def test_flop_input_capacitances():
    text = write()
    # CLK from the clock grid at 0.1 ns, RESET_B from the reset grid, D from its lone edges in DATA_CHARGE
    assert float(flop_pin(text, "CLK")["rise_capacitance"]) == pytest.approx(0.01)
    assert float(flop_pin(text, "RESET_B")["rise_capacitance"]) == pytest.approx(0.015)
    assert float(flop_pin(text, "RESET_B")["fall_capacitance"]) == pytest.approx(0.014)
    number = decks.toggle_states(FLOP).index(("D", decks.pins(FLOP, {"data": 0, "clock": 0, "clear": 1, "state": 0})))
    data = flop_pin(text, "D")
    assert float(data["rise_capacitance"]) == pytest.approx((0.0330 + 0.001 * number) / 3.3)
    assert float(data["fall_capacitance"]) == pytest.approx((0.0297 + 0.001 * number) / 3.3)


def test_flop_leakage_states_name_the_pins_and_the_state():
    cell = cell_group(write(), FLOP.name)
    states = {views.text_of(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert len(states) == 12
    assert states["!D & !CLK & RESET_B & !IQ"] == 5.0
    assert states["D & CLK & !RESET_B & !IQ"] == 16.0
    assert float(cell["cell_leakage_power"]) == pytest.approx(10.5)


def test_flop_input_energy_by_state_less_leakage():
    group = flop_pin(write(), "CLK")
    powers = {views.text_of(power["when"]): power for power in group.get_groups("internal_power")}
    assert sorted(powers) == sorted(["!D & RESET_B & !IQ", "D & RESET_B & IQ", "!D & !RESET_B & !IQ",
                                     "D & !RESET_B & !IQ"])
    leakage = 10.5 * 4.0 * 1e-9
    # the clock's second state has its larger energy on the fall, by toggle_entry
    power = powers["D & RESET_B & IQ"]
    rise = [float(value) for value in power.get_groups("rise_power")[0].get_array("values")[0]]
    fall = [float(value) for value in power.get_groups("fall_power")[0].get_array("values")[0]]
    assert rise == pytest.approx([0.05 - leakage] * len(SLEWS))
    assert fall == pytest.approx([0.12 + 0.05 - leakage] * len(SLEWS))


def test_data_energy_conditions_leave_out_the_state():
    group = flop_pin(write(), "D")
    assert sorted(views.text_of(power["when"]) for power in group.get_groups("internal_power")) == \
        sorted(["!CLK & RESET_B", "CLK & RESET_B", "!CLK & !RESET_B", "CLK & !RESET_B"])


def test_flop_output_energy_from_each_arc():
    output = flop_pin(write(), "Q")
    powers = {views.text_of(power["related_pin"]): power for power in output.get_groups("internal_power")}
    leakage = 10.5 * 10.0 * 1e-9
    clock = values(powers["CLK"], "rise_power")
    assert clock[0][1] == pytest.approx(2.0 - leakage - 0.05 * 3.3 ** 2, rel=1e-5)
    assert values(powers["CLK"], "fall_power")[0][1] == pytest.approx(0.2 - leakage, rel=1e-5)
    assert values(powers["RESET_B"], "fall_power")[0][1] == pytest.approx(0.2 - leakage, rel=1e-5)
    assert not powers["RESET_B"].get_groups("rise_power")


# missing or garbled records of the flop
def flop_without(change):
    records = flop_records()
    change(records)
    return {FLOP.name: records}


@pytest.mark.parametrize("name", liberty.FLOP_RECORDS)
def test_missing_flop_record_fails(name):
    with pytest.raises(liberty.LibertyError, match=f"the {name} record is missing"):
        write(flops=flop_without(lambda records: records.pop(name)))


@pytest.mark.parametrize("name", constraints.TABLES + ("pulse",))
def test_missing_constraint_record_fails(name):
    with pytest.raises(liberty.LibertyError, match=f"constraint record {name} is missing"):
        write(flops=flop_without(lambda records: records["constraint"]["records"].pop(name)))


@pytest.mark.parametrize("key", ["clock_high", "clock_low", "reset_low"])
@pytest.mark.parametrize("value", [None, 0.0, -0.1, True], ids=["missing", "zero", "negative", "a flag"])
def test_pulse_width_not_positive_fails(key, value):
    def garble(records):
        pulse = records["constraint"]["records"]["pulse"]
        if value is None:
            del pulse[key]
        else:
            pulse[key] = value
    with pytest.raises(liberty.LibertyError, match=f"no positive {key}"):
        write(flops=flop_without(garble))


@pytest.mark.parametrize("garble", [
    lambda table: table.update(values=table["values"][:2]),
    lambda table: table["values"].__setitem__(1, [0.1, 0.2]),
    lambda table: table.pop("index_2"),
    lambda table: table.update(index_1=[]),
], ids=["short", "short row", "no index_2", "empty index_1"])
def test_misshapen_constraint_table_fails(garble):
    with pytest.raises(liberty.LibertyError, match="constraint table hold_fall is misshapen"):
        write(flops=flop_without(lambda records: garble(records["constraint"]["records"]["hold_fall"])))


def test_flop_without_records_fails():
    with pytest.raises(liberty.LibertyError, match="hvdfrtp_1 has no timing"):
        write(flops={})


def test_flop_short_clock_table_fails():
    def cut(records):
        records["clock"]["cell_fall"][2] = [0.1]
    with pytest.raises(liberty.LibertyError, match="cell_fall"):
        write(flops=flop_without(cut))


def test_flop_lone_energy_short_fails():
    def cut(records):
        records["toggle"]["toggles"][5]["fall_energy"] = [0.1]
    with pytest.raises(liberty.LibertyError, match="fall energy of CLK"):
        write(flops=flop_without(cut))


def test_flop_data_capacitance_needs_its_state():
    def drop(records):
        records["toggle"]["toggles"] = [entry for entry in records["toggle"]["toggles"]
                                        if not (entry["pin"] == "D" and entry["levels"]["CLK"] == 0
                                                and entry["levels"]["RESET_B"] == 1)]
    with pytest.raises(liberty.LibertyError, match="expected one lone edge of D"):
        write(flops=flop_without(drop))


# D's capacitance ranges: the least and greatest lone-edge charge over every state, in both orders
def data_charges(charges):
    def change(records):
        entries = [entry for entry in records["toggle"]["toggles"] if entry["pin"] == "D"]
        assert len(entries) == len(charges)
        for entry, charge in zip(entries, charges):
            entry["rise_charge"] = [charge] * len(SLEWS)
            entry["fall_charge"] = [0.9 * charge] * len(SLEWS)
    return change


@pytest.mark.parametrize("charges", [(0.0330, 0.0050, 0.0310, 0.0048), (0.0048, 0.0310, 0.0050, 0.0330)],
                         ids=["clock high least", "clock low least"])
def test_flop_data_capacitance_ranges_span_every_state(charges):
    data = flop_pin(write(flops=flop_without(data_charges(charges))), "D")
    least, greatest = min(charges) / CORNER.vdd, max(charges) / CORNER.vdd
    assert data["rise_capacitance_range"] == pytest.approx([least, greatest], rel=1e-5)
    assert data["fall_capacitance_range"] == pytest.approx([0.9 * least, 0.9 * greatest], rel=1e-5)
    assert float(data["rise_capacitance"]) == pytest.approx(charges[0] / CORNER.vdd, rel=1e-5)


def test_only_data_has_capacitance_ranges():
    text = write()
    for name in ("CLK", "RESET_B"):
        assert flop_pin(text, name)["rise_capacitance_range"] is None
        assert flop_pin(text, name)["fall_capacitance_range"] is None


def test_flop_data_capacitance_ranges_need_both_clock_levels():
    def drop(records):
        records["toggle"]["toggles"] = [entry for entry in records["toggle"]["toggles"]
                                        if not (entry["pin"] == "D" and entry["levels"]["CLK"] == 1)]
    with pytest.raises(liberty.LibertyError, match="must hold CLK low and high"):
        write(flops=flop_without(drop))


def test_flop_data_charge_of_a_clock_high_state_cut_short_fails():
    def cut(records):
        entry = [entry for entry in records["toggle"]["toggles"]
                 if entry["pin"] == "D" and entry["levels"]["CLK"] == 1][0]
        entry["fall_charge"] = [0.005]
    with pytest.raises(liberty.LibertyError, match="fall charge of D is missing or misshapen"):
        write(flops=flop_without(cut))


def test_flop_leakage_without_states_fails():
    with pytest.raises(liberty.LibertyError, match="leakage record has no states"):
        write(flops=flop_without(lambda records: records["leakage"].update(power={})))


# readers
def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_opensta_and_yosys_read_the_library_without_warnings(tmp_path):
    (tmp_path / "cells.lib").write_text(write())
    (tmp_path / "read.tcl").write_text("read_liberty cells.lib\nreport_lib_cell andrive_typ_3p3V_25C/hvdfrtp_1\n")
    code, output = run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert code == 0 and "Warning" not in output and "Error" not in output, output
    assert "IQ internal" in output and "recovery" in output, output
    code, output = run(["yosys", "-p", "read_liberty -lib cells.lib"], tmp_path)
    assert code == 0 and "Warning" not in output and "ERROR" not in output, output


# the Verilog model
def model(tables=None):
    text = write(flops={FLOP.name: flop_records(tables=tables)})
    library = parse_liberty(text)
    return views.flop_verilog(FLOP, "Verilog model written by a test", views.flop_timing(library, FLOP),
                              CORNER.name)


def specify(text):
    lines = text.splitlines()
    return lines[lines.index("  specify") + 1:lines.index("  endspecify")]


def test_flop_model_text():
    text = model()
    assert text.splitlines()[:4] == ["// Verilog model written by a test", "`timescale 1ns/1ps", "",
                                     "module hvdfrtp_1 (D, CLK, RESET_B, Q);"]
    assert "  always @(posedge CLK or negedge RESET_B)" in text and "      IQ <= 1'b0;" in text
    assert "  assign Q = IQ;" in text
    # delays at 0.1 ns and 0.02 pF: FAST and SLOW at 0.1 ns are 0.15, 0.25 and 0.35, 0.55 at 5 and 50 fF
    rise, fall, clear = 0.15 + 0.1 * 15 / 45, 0.35 + 0.2 * 15 / 45, 0.15 + 0.1 * 15 / 45
    # EARLY at 0.1 ns on both pins
    u = 0.05 / 0.45
    check = (1 - u) * (1 - u) * 0.30 + u * (1 - u) * 0.25 + (1 - u) * u * 0.40 + u * u * 0.35
    assert specify(text) == [
        f"    (posedge CLK => (Q +: D)) = ({rise:.3f}, {fall:.3f});",
        f"    (negedge RESET_B => (Q +: RESET_B)) = {clear:.3f};",
        f"    $setup(D, posedge CLK, {check:.3f});",
        f"    $hold(posedge CLK, D, {check:.3f});",
        f"    $recovery(posedge RESET_B, posedge CLK, {check:.3f});",
        f"    $removal(posedge RESET_B, posedge CLK, {check:.3f});",
        "    $width(posedge CLK, 0.450);",
        "    $width(negedge CLK, 0.400);",
        "    $width(negedge RESET_B, 0.350);",
    ]


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rise, fall", [(EARLY, LATE), (LATE, EARLY)], ids=["fall later", "rise later"])
def test_flop_model_takes_the_larger_constraint(kind, rise, fall):
    text = model({f"{kind}_rise": rise, f"{kind}_fall": fall})
    u = 0.05 / 0.45
    later = (1 - u) * (1 - u) * 0.60 + u * (1 - u) * 0.55 + (1 - u) * u * 0.70 + u * u * 0.65
    found = [line for line in specify(text) if line.startswith(f"    ${kind}(")]
    assert len(found) == 1 and found[0].endswith(f", {later:.3f});"), found


def test_flop_model_reads_in_icarus_and_yosys(tmp_path):
    # hold and removal may be negative
    negative = [[-value for value in line] for line in EARLY]
    text = model({"hold_rise": negative, "hold_fall": negative, "removal_rise": negative})
    assert "$hold(posedge CLK, D, -" in text and "$removal(posedge RESET_B, posedge CLK, -" in text
    (tmp_path / "hvdfrtp_1.v").write_text(text)
    code, output = run(["iverilog", "-o", "model.out", "hvdfrtp_1.v"], tmp_path)
    assert code == 0 and not output.strip(), output
    code, output = run(["yosys", "-p", "read_verilog hvdfrtp_1.v"], tmp_path)
    assert code == 0 and "Warning" not in output and "ERROR" not in output, output


# the own bench
def test_bench_drives_the_flop_clock_at_its_max_capacitance(tmp_path):
    slow = Corner("slow_3p0V_125C", "ss", 3.0, 125)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / views.liberty_name(slow)).write_text(write())
    text = views.bench(tmp_path, slow, "Bench deck").read_text()
    lines = text.splitlines()
    assert "X_hvdfrtp_1 d_hvdfrtp_1 clk_hvdfrtp_1 reset_b_hvdfrtp_1 y_hvdfrtp_1 vdd 0 hvdfrtp_1" in lines
    assert "C_hvdfrtp_1 y_hvdfrtp_1 0 0.061p" in lines
    clock, = [line for line in lines if line.startswith("Vclk_hvdfrtp_1 clk_hvdfrtp_1 0 pwl(")]
    points = clock[clock.index("(") + 1:-1].split()
    times = [float(time[:-1]) for time in points[::2]]
    levels = points[1::2]
    rises = [later - earlier for earlier, later, low, high in zip(times, times[1:], levels, levels[1:])
             if (low, high) == ("0", "{vdd}")]
    assert rises == pytest.approx([1.2 / 0.8] * 2)
    assert 'echo "hvdfrtp_1_transition = $&nanoseconds"' in lines
    assert text.count("meas tran rise_hvdfrtp_1 trig v(y_hvdfrtp_1)") == 1


@pytest.mark.parametrize("cut, message", [
    ("timing_type : clear;", "0 clear groups from RESET_B"),
    ("timing_type : removal_rising;", "0 removal_rising groups from CLK"),
    ('related_pin : "RESET_B";\n        timing_type : min_pulse_width;',
     "RESET_B has 0 min_pulse_width groups from RESET_B"),
], ids=["clear arc", "removal", "reset pulse"])
def test_flop_model_from_a_liberty_without_a_value_fails(cut, message):
    text = write()
    assert text.count(cut) == 1
    library = parse_liberty(text.replace(cut, ""))
    with pytest.raises(views.ViewError, match=message):
        views.flop_timing(library, FLOP)


# reading a Liberty file
def test_parse_builds_only_the_kept_cells():
    path = Path(__file__).parent / "cases" / "grid_cells.lib"
    library = views.parse(path, lambda name: name == "hvinv_4")
    assert [views.group_name(cell) for cell in library.get_groups("cell")] == ["hvinv_4"]
    assert len(views.parse(path).get_groups("cell")) == 2


def test_parse_of_a_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(views.ViewError, match="is not text"):
        views.parse(path)


def test_parse_of_a_missing_file_fails(tmp_path):
    with pytest.raises(views.ViewError, match="does not exist"):
        views.parse(tmp_path / "absent.lib")
