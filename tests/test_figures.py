import pytest

from andrive.char import figures
from andrive.char.figures import Comparison, FigureError
from andrive.char.spice import Corner

LOADS = [0.01, 0.02, 0.04, 0.08]
LIMIT = 1.14


# crossing
def test_crossing_by_hand():
    # 0.02 pF + (1.14 - 1.0) / (1.5 - 1.0) * 0.02 pF
    assert figures.crossing(LOADS, [0.5, 1.0, 1.5, 2.5], LIMIT) == pytest.approx(0.0256)


def test_crossing_in_the_first_interval():
    assert figures.crossing(LOADS, [1.04, 1.24, 1.5, 2.5], LIMIT) == pytest.approx(0.015)


def test_crossing_in_the_last_interval():
    assert figures.crossing(LOADS, [0.2, 0.4, 0.9, 1.34], LIMIT) == pytest.approx(0.0618181818)


def test_crossing_at_the_first_load():
    assert figures.crossing(LOADS, [LIMIT, 1.5, 2.0, 2.5], LIMIT) == pytest.approx(0.01)


def test_crossing_just_below_the_last_value():
    assert figures.crossing(LOADS, [0.2, 0.4, 0.9, 1.1401], LIMIT) == pytest.approx(0.08, rel=1e-3)


@pytest.mark.parametrize("values", [
    [0.2, 0.4, 0.9, 1.1],
    [0.2, 0.4, 0.9, LIMIT],
], ids=["below", "reaching"])
def test_crossing_never_exceeding_fails(values):
    with pytest.raises(FigureError, match="do not cross"):
        figures.crossing(LOADS, values, LIMIT)


@pytest.mark.parametrize("values", [
    [1.1401, 1.5, 2.0, 2.5],
    [1.2, 1.5, 2.0, 2.5],
], ids=["just above", "above"])
def test_crossing_starting_above_fails(values):
    with pytest.raises(FigureError, match="first load"):
        figures.crossing(LOADS, values, LIMIT)


def test_crossing_starting_above_with_a_dip_fails():
    with pytest.raises(FigureError):
        figures.crossing(LOADS, [1.2, 1.0, 1.5, 2.5], LIMIT)


@pytest.mark.parametrize("loads, values", [
    (LOADS, [0.5, 1.0, 1.5]),
    (LOADS[:3], [0.5, 1.0, 1.5, 2.5]),
    ([0.01], [1.5]),
    ([], []),
], ids=["short values", "short loads", "one point", "none"])
def test_crossing_mismatched_lengths_fail(loads, values):
    with pytest.raises(FigureError, match="matching loads and values"):
        figures.crossing(loads, values, LIMIT)


# worse
@pytest.mark.parametrize("first, second", [
    ([1.0, 4.0, 2.0], [3.0, 2.0, 2.0]),
    ([3.0, 2.0, 2.0], [1.0, 4.0, 2.0]),
], ids=["rise first", "fall first"])
def test_worse_takes_the_larger(first, second):
    assert figures.worse(first, second) == [3.0, 4.0, 2.0]


def test_worse_of_mismatched_rows_fails():
    with pytest.raises(FigureError, match="differ in length"):
        figures.worse([1.0, 2.0], [1.0, 2.0, 3.0])


# comparisons
@pytest.mark.parametrize("measured, holds", [
    (1.149, True), (1.151, False), (0.851, True), (0.849, False),
], ids=["just inside above", "just outside above", "just inside below", "just outside below"])
def test_comparison_tolerance(measured, holds):
    assert Comparison("VOL", measured, 1.0, 0.15, "V").holds is holds


def test_comparison_with_negative_reference():
    assert Comparison("current", -1.04, -1.0, 0.05, "mA").holds
    assert not Comparison("current", -1.06, -1.0, 0.05, "mA").holds


@pytest.mark.parametrize("reference, tolerance", [(0.0, 0.1), (1.0, 1.0), (1.0, -0.01), (float("nan"), 0.1)],
                         ids=["zero reference", "whole tolerance", "negative tolerance", "nan reference"])
def test_comparison_that_cannot_run_fails(reference, tolerance):
    with pytest.raises(ValueError):
        Comparison("VOL", 1.0, reference, tolerance, "V").holds


# leakage section
CORNERS = [Corner("typ_3p3V_25C", "tt", 3.3, 25), Corner("slow_3p0V_125C", "ss", 3.0, 125)]


def test_leakage_section_gives_the_mean_and_names_cells_written_as_zero():
    leakages = {"hvinv_1": {"typ_3p3V_25C": {"0": 1.0, "1": 3.0}, "slow_3p0V_125C": {"0": 0.0, "1": 80.0}},
                "hvtie": {"typ_3p3V_25C": {"0": 0.0}, "slow_3p0V_125C": {"0": 0.0}}}
    text = "\n".join(figures.leakage_section(leakages, CORNERS))
    assert "hvtie draws less than the resolution" in text
    assert "hvinv_1 draws" not in text
    rows = text.split("   * - ")[1:]
    assert rows[1].split() == ["hvinv_1", "-", "2", "-", "40"]
    assert rows[2].split() == ["hvtie", "-", "0", "-", "0"]
