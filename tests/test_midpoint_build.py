import functools
import json
from pathlib import Path

import pytest

from andrive.char import decks, measure, midpoint, spice, views

pytestmark = pytest.mark.slow

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PENDING = ROOT / midpoint.PENDING
CORNERS = spice.corners(ROOT / spice.LIMITS)
CELLS = {recipe.name: recipe for recipe in midpoint.cells()}

# the figures that signoff/pending lists, each with its reason
MISSES = {
    "hvinv_8-A-slow_3p0V_125C-rise_transition-0.1414-0.01":
        "the interpolation between 0.1 and 0.2 ns, where the index gains no point, is 3.8 ps and 5.9 % faster",
    "hvinv_4-A-slow_3p0V_125C-rise_transition-0.1414-0.005":
        "the interpolation between 0.1 and 0.2 ns, where the index gains no point, is 3.7 ps and 5.7 % faster",
    "hvinv_8-A-typ_3p3V_25C-rise_transition-0.07071-0.001":
        "the interpolation between 0.05 and 0.1 ns at 1 fF is 2.04 ps and 6.6 % faster",
    "hvinv_2-A-slow_3p0V_125C-rise_transition-0.1414-0.002236":
        "the interpolation between 0.1 and 0.2 ns and between 1 and 5 fF is 3.9 ps and 5.9 % faster",
    "hvinv_8-A-slow_3p0V_125C-rise_transition-0.03162-0.003162":
        "the interpolation between 0.02 and 0.05 ns and between 1 and 10 fF is 2.0 ps and 7.3 % slower",
}


@functools.cache
def record():
    path = BUILD / midpoint.RECORD
    assert path.is_file(), f"{path} does not exist; run python -m andrive.char.midpoint after the characterisation"
    return json.loads(path.read_text())


def figures():
    return [midpoint.Figure(**{key: value for key, value in entry.items() if key != "holds"})
            for entry in record()["figures"]]


@functools.cache
def library(corner):
    return views.parse(BUILD / "lib" / views.liberty_name(corner))


def test_index_keeps_the_max_capacitance_and_capacitance_slews():
    assert decks.MAX_TRANSITION in decks.SLEWS and decks.CAPACITANCE_SLEW in decks.SLEWS


def pairs(recipe, corner):
    found = [(slew, load) for slew in midpoint.midpoints(decks.SLEWS) for load in midpoint.check_loads(recipe)]
    if recipe.kind == "chain":
        capacitance = views.max_capacitance(library(corner), recipe)
        found += [(slew, load) for slew in midpoint.midpoints(decks.SLEWS) if slew <= decks.MAX_TRANSITION
                  for load in midpoint.midpoints(recipe.loads) if load <= capacitance]
    return found


def test_record_covers_every_midpoint_at_both_loads_and_every_centre_of_a_drive():
    expected = {f"{cell}-{pin}-{corner.name}-{table}-{slew:g}-{load:g}"
                for cell, recipe in CELLS.items() for pin in midpoint.arcs(recipe) for corner in CORNERS
                for table in midpoint.arc_tables(recipe, pin) for slew, load in pairs(recipe, corner)}
    found = [figure.key for figure in figures()]
    assert len(found) == len(set(found)) == record()["count"]
    assert set(found) == expected


def test_record_is_the_built_liberty():
    for corner in CORNERS:
        for cell, recipe in CELLS.items():
            for pin in midpoint.arcs(recipe):
                tables = midpoint.tables(library(corner), recipe, pin)
                for figure in figures():
                    if (figure.cell, figure.pin, figure.corner) == (cell, pin, corner.name):
                        table = tables[figure.table]
                        assert figure.interpolated == views.interpolate(table, figure.slew, figure.load), figure.key


def test_record_lists_the_pending_misses():
    assert record()["listed"] == midpoint.listed(PENDING) == list(MISSES)


@pytest.mark.parametrize("cell", list(CELLS))
def test_heaviest_check_load_lies_within_max_capacitance(cell):
    slow = measure.corner_of(measure.SLOW_PROCESS, CORNERS)
    recipe = CELLS[cell]
    assert midpoint.check_loads(recipe)[-1] <= views.max_capacitance(library(slow), recipe)


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
@pytest.mark.parametrize("cell", list(CELLS))
def test_midpoints_lie_within_the_bound(cell, corner):
    found = [figure for figure in figures() if (figure.cell, figure.corner) == (cell, corner)]
    assert found, f"the record has no figure of {cell} at {corner}"
    beyond = [figure.describe() for figure in found if not figure.holds and figure.key not in MISSES]
    assert not beyond, "; ".join(beyond)


@pytest.mark.parametrize("key", [pytest.param(key, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                                            reason=reason), id=key)
                                 for key, reason in MISSES.items()])
def test_listed_miss_lies_within_the_bound(key):
    found = [figure for figure in figures() if figure.key == key]
    if len(found) != 1:
        pytest.fail(f"the record has {len(found)} figures {key}")
    assert found[0].holds, found[0].describe()
