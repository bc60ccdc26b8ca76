import re
from pathlib import Path

import pytest

from andrive.char import constraints, drivenhold, views
from andrive.char.constraints import SEARCHES, ConstraintError
from andrive.char.drivenhold import HoldError
from andrive.char.spice import Corner

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = Corner("typ_3p3V_25C", "tt", 3.3, 25)
VDD = TYPICAL.vdd
BAND = constraints.SETTLED * VDD
REFERENCE = 4.6e-10


def level(high):
    return VDD if high else 0.0


def step(steps=drivenhold.STEPS):
    return constraints.resolution(SEARCHES["hold_rise"], steps) * 1e-9


def run(search, offset, passed):
    """One run's figures as the deck prints them."""
    target = level(search.target)
    final = target if passed else VDD - target
    delay = 1.05 * REFERENCE if passed else 0.0
    excursion = 0.5 * BAND if passed else 0.0
    return [offset, level(search.initial), final, delay, excursion, abs(final - target) - BAND,
            delay - constraints.PUSH_OUT * REFERENCE, excursion - BAND]


def results(passing, gap=None, supply=VDD):
    """Results of both searches, each closed at its passing end in s, the failing end gap below it."""
    gap = step() if gap is None else gap
    found = {"supply": [[supply]], "reference": [], "low": [], "high": []}
    for number, (edge, name) in enumerate(drivenhold.SEARCHES.items()):
        search = SEARCHES[name]
        found["reference"].append([number, level(search.initial), level(search.target), REFERENCE])
        found["low"].append([number] + run(search, passing[edge] - gap, False))
        found["high"].append([number] + run(search, passing[edge], True))
    return found


# the transistors' requirement of each D edge, unequal in both orders
@pytest.mark.parametrize("rise, fall", [(97.3, -24.1), (-24.1, 97.3)], ids=["rise later", "fall later"])
def test_requirement_is_each_edge_own_passing_end(rise, fall):
    found = drivenhold.requirements(results({"rise": rise * 1e-12, "fall": fall * 1e-12}), TYPICAL, "test")
    assert found == pytest.approx({"rise": rise, "fall": fall}, abs=1e-6)


def test_passing_end_that_fails_is_refused():
    found = results({"rise": 97.3e-12, "fall": -24.1e-12})
    found["high"][1] = [1] + run(SEARCHES["hold_fall"], -24.1e-12, False)
    with pytest.raises(ConstraintError, match="does not meet the criterion"):
        drivenhold.requirements(found, TYPICAL, "test")


def test_search_at_the_characteriser_resolution_is_refused():
    found = results({"rise": 97.3e-12, "fall": -24.1e-12}, gap=step(constraints.STEPS))
    with pytest.raises(ConstraintError, match="not one step"):
        drivenhold.requirements(found, TYPICAL, "test")


def test_run_at_another_supply_fails():
    with pytest.raises(HoldError, match="not the 3.3 V"):
        drivenhold.requirements(results({"rise": 97.3e-12, "fall": -24.1e-12}, supply=3.6), TYPICAL, "test")


def test_missing_search_fails():
    found = results({"rise": 97.3e-12, "fall": -24.1e-12})
    found["low"].pop()
    with pytest.raises(ConstraintError, match="missing"):
        drivenhold.requirements(found, TYPICAL, "test")


def test_garbled_result_fails():
    found = results({"rise": 97.3e-12, "fall": -24.1e-12})
    found["reference"][0][3] = float("nan")
    with pytest.raises(ConstraintError, match="is not 4 numbers"):
        drivenhold.requirements(found, TYPICAL, "test")


# OpenSTA's slack, whose negative is the requirement at the driver's input
def test_slacks_give_the_requirement_of_each_edge():
    assert drivenhold.slacks("slack rise -0.083876\nslack fall 0.038794\n", "test") == pytest.approx(
        {"rise": 83.876, "fall": -38.794})


@pytest.mark.parametrize("text, message", [
    ("slack rise -0.083876\n", "no hold path to D fall"),
    ("", "no hold path to D rise or fall"),
    ("slack rise -0.08\nslack rise -0.07\nslack fall 0.03\n", "two hold paths to D rise"),
    ("Warning: path.v line 5, module hvinv_1 not found.\nslack rise -0.08\nslack fall 0.03\n", "no slack"),
    ("slack rise -0.08ns\nslack fall 0.03\n", "no number"),
    ("slack rise INF\nslack fall 0.03\n", "no finite slack"),
], ids=["one edge", "empty", "repeated", "warning", "unit", "infinite"])
def test_garbled_opensta_output_fails(text, message):
    with pytest.raises(HoldError, match=message):
        drivenhold.slacks(text, "test")


@pytest.mark.parametrize("transistors, opensta, margins", [
    ({"rise": 97.0, "fall": -24.0}, {"rise": 84.0, "fall": -20.0}, (-13.0, 4.0)),
    ({"rise": 84.0, "fall": -20.0}, {"rise": 97.0, "fall": -24.0}, (13.0, -4.0)),
], ids=["opensta early", "opensta late"])
def test_margin_is_opensta_less_the_transistors(transistors, opensta, margins):
    printed = dict(line.split(" = ") for line in drivenhold.figures(transistors, opensta))
    assert (float(printed["hold_rise_margin_ps"]), float(printed["hold_fall_margin_ps"])) == pytest.approx(margins)


# the deck: the driver between the wave and D
def test_deck_drives_d_through_the_driver():
    text = drivenhold.deck(TYPICAL, "header.spice", "flop.spice", "driver.spice")
    for name in ("header.spice", "flop.spice", "driver.spice"):
        assert f".include {Path(name).resolve()}" in text
    assert "X2 a d vdd 0 hvinv_1" in text
    assert "X1 d clk reset_b q vdd 0 hvdfrtp_1" in text
    assert "@vd[pwl]" not in text and not re.search(r"^Vd ", text, re.MULTILINE)
    assert text.count(f"while step < {drivenhold.STEPS}") == 2
    assert f"tran {drivenhold.TIME_STEP:g}n" in text and "tran 0.04n" not in text


def waves(text):
    return re.findall(r"alter @va\[pwl\] = \[ (.*) \]", text)


def test_driver_input_is_the_inverse_of_d():
    text = drivenhold.deck(TYPICAL, "header.spice", "flop.spice", "driver.spice")
    rise, fall = text.split("result low 0")
    # the last level of each hold run: A falls after the clock for a rising D, and rises for a falling D
    assert waves(rise)[-1].split()[-1] == "0"
    assert waves(fall)[-1].split()[-1] == f"{VDD:g}"


# OpenSTA against the Liberty tables composed here, at the typical corner
def table_at(library, timing, name, variables):
    group = timing.get_groups(name)[0]
    template = views.find(library.get_groups("lu_table_template"), str(group.args[0]), "template")
    return views.extrapolate(views.read_table(timing, name),
                             *(variables[str(template[f"variable_{number}"])] for number in (1, 2)))


def test_opensta_agrees_with_the_liberty_composed(tmp_path):
    liberty = ROOT / "views" / "lib" / views.liberty_name(TYPICAL)
    found = drivenhold.timing(liberty, tmp_path)
    library = views.parse(liberty)
    cells = library.get_groups("cell")
    flop = views.find(cells, drivenhold.FLOP, "cell")
    driver = views.find(cells, drivenhold.DRIVER, "cell")
    data = views.find(flop.get_groups("pin"), "D", "pin")
    arc = views.find(driver.get_groups("pin"), "Y", "pin").get_groups("timing")[0]
    hold = [timing for timing in data.get_groups("timing") if str(timing["timing_type"]) == "hold_rising"][0]
    expected = {}
    for edge in ("rise", "fall"):
        span = data[f"{edge}_capacitance_range"]
        assert span, f"D of the committed Liberty has no {edge}_capacitance_range"
        load = span[0]
        delay = views.extrapolate(views.read_table(arc, f"cell_{edge}"), drivenhold.SLEW, load)
        slew = views.extrapolate(views.read_table(arc, f"{edge}_transition"), drivenhold.SLEW, load)
        required = table_at(library, hold, f"{edge}_constraint",
                            {"related_pin_transition": drivenhold.SLEW, "constrained_pin_transition": slew})
        expected[edge] = (required - delay) * 1e3
    assert found == pytest.approx(expected, abs=0.01)
    assert abs(found["rise"] - found["fall"]) > 20, "the two edges must differ for a swap to show"


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(HoldError, match="does not exist"):
        drivenhold.timing(tmp_path / "andrive_nokit.lib", tmp_path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert drivenhold.main() == 1
    assert "which sets SIGNOFF_CORNER" in capsys.readouterr().err
