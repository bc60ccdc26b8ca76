import copy
import functools
import math
from pathlib import Path

import pytest

from andrive.char import crosscheck, measure, spice, views
from andrive.char.measure import MeasureError
from andrive.char.spice import Corner
from andrive.layout import catalogue

CASES = Path(__file__).parent / "cases" / "crosscheck"
ROOT = Path(__file__).resolve().parent.parent
TYPICAL = Corner("typ_3p3V_25C", "tt", 3.3, 25)
SLOW = Corner("slow_3p0V_125C", "ss", 3.0, 125)
FAST = Corner("fast_3p6V_m40C", "ff", 3.6, -40)
INVERTER = catalogue.BY_NAME["hvinv_1"]
BUFFER = catalogue.BY_NAME["hvbuf_4"]
NETLIST = Path("/nowhere/hvinv_1.spice")

# the five comparisons in their order, by the start of their names
NAMES = ("rise capacitance", "fall capacitance", "rise supply energy", "fall supply energy", "leakage")
TOLERANCES = {"rise capacitance": crosscheck.CAPACITANCE_TOLERANCE, "fall capacitance": crosscheck.CAPACITANCE_TOLERANCE,
              "rise supply energy": crosscheck.ENERGY_TOLERANCE, "fall supply energy": crosscheck.ENERGY_TOLERANCE,
              "leakage": crosscheck.LEAKAGE_TOLERANCE}


def levels(recipe, vdd):
    # the output after a rising input ends low in an inverter and high in a buffer
    return (0.0, vdd) if recipe.inverting else (vdd, 0.0)


def typical_results(recipe, q1=-2.6e-14, q2=2.5e-14, e1=0.9e-12, e2=0.1e-12):
    v1, v2 = levels(recipe, TYPICAL.vdd)
    return {"until": [[3.2e-8], [2.4e-8]],
            "capacitance": [[q1, q2, 1e-10, 1.55e-8, 3.09e-8, v1, v2]],
            "energy": [[e1, e2, 1e-10, 1.5e-8, 2.98e-8, v1, v2]]}


def slow_results(recipe, high=-4.5e-11, low=-9.5e-12):
    # state 1 holds the input high
    out_high, out_low = (0.0, SLOW.vdd) if recipe.inverting else (SLOW.vdd, 0.0)
    return {"until": [[0.1], [0.1]], "leakage": [[1, high, high, out_high], [0, low, low, out_low]]}


# deck
def test_typical_deck_names_its_corner_one_thread_and_the_chosen_edges():
    text = crosscheck.deck(INVERTER, TYPICAL, NETLIST)
    assert ".lib cornerMOShv.lib mos_tt" in text
    assert "set num_threads=1" in text
    assert ".temp 25" in text
    # input capacitance at a 1.2 ns edge and the largest load of hvinv_1
    assert "let ramp = 1.2n/0.8\nlet load = 0.19p\nlet settle = 1n + 60000*load\n" in text
    # supply energy at 1.8 ns and the fourth load from the heaviest, with twice the grid's settling
    assert "let ramp = 1.8n/0.8\nlet load = 0.07p\nlet settle = 2*(1n + 60000*load)\n" in text
    assert "meas tran e1 integ power from=$&start to=$&middle" in text
    assert "result capacitance" in text and "result energy" in text
    assert "result leakage" not in text and "abstol" not in text


def test_slow_deck_holds_each_state_after_an_edge_from_the_other():
    text = crosscheck.deck(INVERTER, SLOW, NETLIST)
    assert ".lib cornerMOShv.lib mos_ss" in text
    assert "set num_threads=1" in text
    assert ".option abstol=1e-15 method=gear\n.control\n" in text
    assert "alter @va[pulse] = [ 0 3 $&start 1.25e-10 1.25e-10 0.2 0.4 ]" in text
    assert "alter @va[pulse] = [ 3 0 $&start 1.25e-10 1.25e-10 0.2 0.4 ]" in text
    assert "let stop = ready + 0.1" in text
    assert text.count("tran 5e-11 $&beyond 0 0.001") == 2
    assert "result capacitance" not in text and "result energy" not in text


def test_deck_of_a_buffer_loads_its_own_index():
    text = crosscheck.deck(BUFFER, TYPICAL, NETLIST)
    assert "let load = 0.85p" in text and "let load = 0.2p" in text
    assert "let settle = 2*(1n + 15000*load)" in text


def test_deck_at_a_corner_of_no_part_fails():
    with pytest.raises(ValueError, match="no cross-check runs"):
        crosscheck.deck(INVERTER, FAST, NETLIST)


def test_deck_of_a_flop_fails():
    with pytest.raises(ValueError, match="no drive cell"):
        crosscheck.deck(catalogue.BY_NAME["hvdfrtp_1"], TYPICAL, NETLIST)


def test_run_corners_are_the_typical_and_the_slow():
    corners = spice.corners(ROOT / spice.LIMITS)
    assert [corner.process for corner in crosscheck.run_corners(corners)] == ["tt", "ss"]


def test_run_corners_without_a_slow_corner_fail():
    with pytest.raises(MeasureError, match="process ss"):
        crosscheck.run_corners([TYPICAL, FAST])


# record
@pytest.mark.parametrize("recipe, first, second", [(INVERTER, "fall", "rise"), (BUFFER, "rise", "fall")],
                         ids=["hvinv_1", "hvbuf_4"])
def test_typical_record_fills_each_edge(recipe, first, second):
    found = crosscheck.record(recipe, TYPICAL, typical_results(recipe), "here")
    assert found["process"] == "tt" and found["vdd"] == 3.3 and "leakage" not in found
    capacitance = found["capacitance"]
    assert capacitance["slew"] == 1.2 and capacitance["load"] == recipe.loads[-1]
    assert capacitance["rise_charge"] == pytest.approx(0.026)
    assert capacitance["fall_charge"] == pytest.approx(0.025)
    assert capacitance["rise_capacitance"] == pytest.approx(0.026 / 3.3)
    assert capacitance["fall_capacitance"] == pytest.approx(0.025 / 3.3)
    energy = found["energy"]
    assert energy["slew"] == 1.8 and energy["load"] == recipe.loads[crosscheck.ENERGY_LOAD]
    assert energy[f"{first}_supply_energy"] == pytest.approx(0.9)
    assert energy[f"{second}_supply_energy"] == pytest.approx(0.1)
    assert energy[f"{first}_window"] == pytest.approx(14.9)
    assert energy[f"{second}_window"] == pytest.approx(14.8)


@pytest.mark.parametrize("recipe", [INVERTER, BUFFER], ids=["hvinv_1", "hvbuf_4"])
def test_slow_record_gives_the_power_of_each_state(recipe):
    found = crosscheck.record(recipe, SLOW, slow_results(recipe), "here")
    assert "capacitance" not in found and "energy" not in found
    assert found["leakage"]["power"] == {"0": pytest.approx(28.5), "1": pytest.approx(135.0)}


def change(results, name, index, value, row=0):
    results = copy.deepcopy(results)
    results[name][row][index] = value
    return results


def without(results, name):
    return {key: rows for key, rows in results.items() if key != name}


def repeated(results, name):
    results = copy.deepcopy(results)
    results[name].append(list(results[name][0]))
    return results


TYPICAL_FAULTS = {
    "no capacitance": (without(typical_results(INVERTER), "capacitance"), "one result capacitance"),
    "no energy": (without(typical_results(INVERTER), "energy"), "one result energy"),
    "capacitance twice": (repeated(typical_results(INVERTER), "capacitance"), "one result capacitance"),
    "energy twice": (repeated(typical_results(INVERTER), "energy"), "one result energy"),
    "energy short": ({**typical_results(INVERTER), "energy": [typical_results(INVERTER)["energy"][0][:6]]},
                     "one result energy of 7"),
    "capacitance not a number": (change(typical_results(INVERTER), "capacitance", 0, math.nan), "no finite"),
    "windows out of order": (change(typical_results(INVERTER), "energy", 3, 3e-8), "not in order"),
    "leakage at the typical corner": ({**typical_results(INVERTER), **slow_results(INVERTER)},
                                      "leakage belong to no part"),
    # the output falls after the rising input, so it should be at 0 V; 1 % of 3.3 V is 0.033 V
    "unsettled capacitance run": (change(typical_results(INVERTER), "capacitance", 5, 0.034), "not settled"),
    "unsettled energy run": (change(typical_results(INVERTER), "energy", 6, 3.3 - 0.034), "not settled"),
    "rise charge negative": (change(typical_results(INVERTER), "capacitance", 0, 2.6e-14), "rise charge"),
    "fall charge zero": (change(typical_results(INVERTER), "capacitance", 1, 0.0), "fall charge"),
    "rise energy negative": (change(typical_results(INVERTER), "energy", 1, -1e-14), "rise is not positive"),
    "fall energy zero": (change(typical_results(INVERTER), "energy", 0, 0.0), "fall is not positive"),
}


@pytest.mark.parametrize("name", TYPICAL_FAULTS)
def test_typical_record_fails(name):
    results, message = TYPICAL_FAULTS[name]
    with pytest.raises(MeasureError, match=message):
        crosscheck.record(INVERTER, TYPICAL, results, "here")


def test_settling_just_inside_one_percent_holds():
    results = change(typical_results(INVERTER), "capacitance", 5, 0.032)
    assert crosscheck.record(INVERTER, TYPICAL, results, "here")["capacitance"]["rise_charge"] > 0


SLOW_FAULTS = {
    "no leakage": ({"until": [[0.1]]}, "states 0 and 1"),
    "one state": ({"leakage": slow_results(INVERTER)["leakage"][:1]}, "states 0 and 1"),
    "state twice": (repeated(slow_results(INVERTER), "leakage"), "appears twice"),
    "state two": (change(slow_results(INVERTER), "leakage", 0, 2), "states 0 and 1"),
    "state short": ({"leakage": [row[:3] for row in slow_results(INVERTER)["leakage"]]}, "not 4"),
    "energy at the slow corner": ({**slow_results(INVERTER), "energy": typical_results(INVERTER)["energy"]},
                                  "energy belong to no part"),
    # the output is high with the input low; 1 % of 3 V is 0.03 V
    "output off its level": (change(slow_results(INVERTER), "leakage", 3, 3.0 - 0.031, row=1), "not 3 V"),
    # 1 % of 45 pA is 0.45 pA
    "unsettled current": (change(slow_results(INVERTER), "leakage", 2, -4.5e-11 - 0.46e-12), "not settled"),
    "current returned": (change(change(slow_results(INVERTER), "leakage", 1, 1e-12, row=1), "leakage", 2, 1e-12,
                                row=1), "no more than the run resolves"),
    "current below the resolution": (change(change(slow_results(INVERTER), "leakage", 1, -0.5e-15), "leakage", 2,
                                            -0.5e-15), "no more than the run resolves"),
}


@pytest.mark.parametrize("name", SLOW_FAULTS)
def test_slow_record_fails(name):
    results, message = SLOW_FAULTS[name]
    with pytest.raises(MeasureError, match=message):
        crosscheck.record(INVERTER, SLOW, results, "here")


SLOW_NEAR_MISSES = {
    "output just on its level": change(slow_results(INVERTER), "leakage", 3, 3.0 - 0.029, row=1),
    "current just settled": change(slow_results(INVERTER), "leakage", 2, -4.5e-11 - 0.44e-12),
    "current just resolved": change(change(slow_results(INVERTER), "leakage", 1, -1.1e-15), "leakage", 2, -1.1e-15),
}


@pytest.mark.parametrize("name", SLOW_NEAR_MISSES)
def test_slow_record_holds_just_inside_its_limits(name):
    assert crosscheck.record(INVERTER, SLOW, SLOW_NEAR_MISSES[name], "here")["leakage"]["power"]["1"] > 0


def test_record_at_a_corner_of_no_part_fails():
    with pytest.raises(MeasureError, match="no cross-check runs"):
        crosscheck.record(INVERTER, FAST, typical_results(INVERTER), "here")


# comparisons
@functools.cache
def libraries(typical="typ.lib"):
    return {TYPICAL.name: views.parse(CASES / typical), SLOW.name: views.parse(CASES / "slow.lib")}


def records(recipe):
    return {TYPICAL.name: crosscheck.record(recipe, TYPICAL, typical_results(recipe), "here"),
            SLOW.name: crosscheck.record(recipe, SLOW, slow_results(recipe), "here")}


def compared(recipe, found):
    return compared_with(recipe, found, libraries())


def compared_with(recipe, found, given):
    result = {}
    for comparison in crosscheck.comparisons(recipe, found, given):
        matches = [name for name in NAMES if comparison.name.startswith(name)]
        assert len(matches) == 1 and matches[0] not in result, comparison.name
        result[matches[0]] = comparison
    assert list(result) == list(NAMES)
    return result


def test_references_by_hand():
    found = compared(INVERTER, records(INVERTER))
    assert found["rise capacitance"].reference == 0.0079
    assert found["fall capacitance"].reference == 0.0077
    # rise_power at 1.8 ns and 0.07 pF, leakage over the window and the load's C VDD^2
    assert found["rise supply energy"].reference == pytest.approx(0.2 + 0.5 * 14.8e-9 + 0.07 * 3.3 ** 2)
    assert found["fall supply energy"].reference == pytest.approx(0.11 + 0.5 * 14.9e-9)
    assert found["leakage"].reference == 82.5
    assert found["leakage"].measured == pytest.approx((28.5 + 135) / 2)
    for name, comparison in found.items():
        assert comparison.tolerance == TOLERANCES[name]


def test_buffer_energy_reference_by_hand():
    found = compared(BUFFER, records(BUFFER))
    assert found["rise supply energy"].reference == pytest.approx(0.62 + 2 * 14.9e-9 + 0.2 * 3.3 ** 2)
    assert found["fall supply energy"].reference == pytest.approx(0.41 + 2 * 14.8e-9)


def setting(recipe, name, factor):
    """Records whose figure of one comparison is its reference times factor."""
    found = records(recipe)
    reference = compared(recipe, found)[name].reference
    typical, slow = found[TYPICAL.name], found[SLOW.name]
    edge = name.split()[0]
    if name.endswith("capacitance"):
        typical["capacitance"][f"{edge}_capacitance"] = reference * factor
    elif name.endswith("energy"):
        typical["energy"][f"{edge}_supply_energy"] = reference * factor
    else:
        slow["leakage"]["power"] = {"0": reference * factor, "1": reference * factor}
    return found


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", NAMES)
def test_just_inside_the_tolerance_holds(name, sign):
    found = setting(INVERTER, name, 1 + sign * 0.99 * TOLERANCES[name])
    assert compared(INVERTER, found)[name].holds


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", NAMES)
def test_just_outside_the_tolerance_fails(name, sign):
    found = setting(INVERTER, name, 1 + sign * 1.01 * TOLERANCES[name])
    assert not compared(INVERTER, found)[name].holds


@pytest.mark.parametrize("factor", [0.5, 2.0], ids=["half", "twice"])
@pytest.mark.parametrize("name", NAMES)
def test_half_or_twice_the_reference_fails(name, factor):
    found = setting(INVERTER, name, factor)
    assert not compared(INVERTER, found)[name].holds


@pytest.mark.parametrize("recipe", [INVERTER, BUFFER], ids=["hvinv_1", "hvbuf_4"])
def test_swapped_supply_energies_fail(recipe):
    found = records(recipe)
    references = compared(recipe, found)
    energy = found[TYPICAL.name]["energy"]
    energy["rise_supply_energy"] = references["fall supply energy"].reference
    energy["fall_supply_energy"] = references["rise supply energy"].reference
    swapped = compared(recipe, found)
    assert not swapped["rise supply energy"].holds
    assert not swapped["fall supply energy"].holds


def test_missing_slow_record_fails():
    found = records(INVERTER)
    del found[SLOW.name]
    with pytest.raises(MeasureError, match="process ss"):
        crosscheck.comparisons(INVERTER, found, libraries())


def test_two_typical_records_fail():
    found = records(INVERTER)
    found["other"] = dict(found[TYPICAL.name], corner="other")
    with pytest.raises(MeasureError, match="process tt"):
        crosscheck.comparisons(INVERTER, found, libraries())


def test_missing_liberty_fails():
    with pytest.raises(MeasureError, match="no Liberty of slow"):
        crosscheck.comparisons(INVERTER, records(INVERTER), {TYPICAL.name: libraries()[TYPICAL.name]})


def test_liberty_of_another_supply_fails():
    swapped = {TYPICAL.name: libraries()[SLOW.name], SLOW.name: libraries()[TYPICAL.name]}
    with pytest.raises(MeasureError, match="at 3 V, not 3.3 V"):
        crosscheck.comparisons(INVERTER, records(INVERTER), swapped)


def test_garbled_capacitance_fails():
    with pytest.raises(MeasureError, match="no number rise_capacitance"):
        crosscheck.comparisons(INVERTER, records(INVERTER), libraries("typ_garbled.lib"))


def test_missing_power_tables_fail():
    with pytest.raises(MeasureError, match="0 internal_power groups"):
        crosscheck.comparisons(BUFFER, records(BUFFER), libraries("typ_garbled.lib"))


def test_cell_missing_from_the_liberty_fails():
    recipe = catalogue.BY_NAME["hvinv_2"]
    with pytest.raises(MeasureError, match="cell hvinv_2"):
        crosscheck.comparisons(recipe, records(recipe), libraries())


def test_record_of_another_cell_fails():
    with pytest.raises(MeasureError, match="of hvbuf_4 holds hvinv_1"):
        crosscheck.comparisons(BUFFER, records(INVERTER), libraries())


@pytest.mark.parametrize("part, name", [("capacitance", "rise_capacitance"), ("energy", "fall_window"),
                                        ("energy", "rise_supply_energy")])
def test_record_without_a_figure_fails(part, name):
    found = records(INVERTER)
    del found[TYPICAL.name][part][name]
    with pytest.raises(MeasureError, match=f"no number {name}"):
        crosscheck.comparisons(INVERTER, found, libraries())


def test_record_with_a_garbled_leakage_fails():
    found = records(INVERTER)
    found[SLOW.name]["leakage"]["power"]["1"] = "many"
    with pytest.raises(MeasureError, match="no number 1"):
        crosscheck.comparisons(INVERTER, found, libraries())


def test_energy_point_outside_the_index_fails():
    found = records(INVERTER)
    found[TYPICAL.name]["energy"]["load"] = 0.19
    with pytest.raises(MeasureError, match="outside the index"):
        crosscheck.comparisons(INVERTER, found, libraries())


# built files
BUILD = ROOT / "build"
KIND = "crosscheck"
CELLS = [recipe.name for recipe in measure.timed_cells()]


@functools.cache
def built(cell):
    recipe = catalogue.BY_NAME[cell]
    corners = crosscheck.run_corners(spice.corners(ROOT / spice.LIMITS))
    found = {corner.name: measure.load(BUILD, KIND, corner, recipe) for corner in corners}
    libraries = {corner.name: views.parse(BUILD / "lib" / views.liberty_name(corner)) for corner in corners}
    return found, libraries


@pytest.mark.slow
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("cell", CELLS)
def test_built_comparison_holds(cell, name):
    found, libraries = built(cell)
    comparison = compared_with(catalogue.BY_NAME[cell], found, libraries)[name]
    assert comparison.holds, (f"{cell} {comparison.name}: {comparison.measured:.6g} {comparison.unit} against "
                              f"{comparison.reference:.6g} {comparison.unit}, tolerance "
                              f"{comparison.tolerance * 100:g} %")


@pytest.mark.slow
@pytest.mark.parametrize("cell", CELLS)
def test_built_supply_energies_tell_rise_from_fall(cell):
    recipe = catalogue.BY_NAME[cell]
    found, libraries = built(cell)
    found = copy.deepcopy(found)
    energy = next(entry for entry in found.values() if "energy" in entry)["energy"]
    energy["rise_supply_energy"], energy["fall_supply_energy"] = energy["fall_supply_energy"], energy["rise_supply_energy"]
    swapped = compared_with(recipe, found, libraries)
    assert not swapped["rise supply energy"].holds and not swapped["fall supply energy"].holds
