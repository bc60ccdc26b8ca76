import functools
import math
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb
import pytest

from andrive.block import taps
from andrive.layout import draw, lef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "taps"
CELLS = ("hvinv_1", "hvinv_4", "hvtap", "hvfill_1")
LEFS = [ROOT / "build" / "lef" / f"{cell}.lef" for cell in CELLS] + [ROOT / "build" / "lef" / "hvsite.lef"]
GDS = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]


@functools.cache
def active(cell):
    layout, top = lef.read(ROOT / "build" / "gds" / f"{cell}.gds")
    box = lef.region(layout, top, "Activ.drawing").bbox()
    dbu = Decimal(repr(layout.dbu))
    return box.left * dbu, box.right * dbu


def run(case, lefs=LEFS, gds=GDS):
    return taps.check(CASES / f"{case}.def", lefs, gds)


@pytest.fixture
def lopsided(tmp_path):
    # 4.8 um wide, with its active area from 0.2 to 1.0 um near the left edge
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lopsided")
    cell.shapes(layout.layer(*draw.layers()["Activ.drawing"])).insert(kdb.Box(200, 1000, 1000, 2000))
    path = tmp_path / "lopsided.gds"
    layout.write(str(path))
    return path


# the tap at x = 0 and hvinv_1 placed where its far active edge lies 20 um, or 20.005 um, beyond the tap's
@pytest.mark.parametrize("case, x, distance, passed", [
    ("just_inside", "19.52", "20", True),
    ("just_outside", "19.525", "20.005", False),
])
def test_limit_is_exact(case, x, distance, passed):
    assert Decimal(x) + active("hvinv_1")[1] - active("hvtap")[1] == Decimal(distance)
    result = run(case)
    assert result.worst.distance == float(distance)
    assert result.passed is passed


# taps at x = 0 and 40.32 um, hvinv_1 at 19.92 um holds the midpoint of the gap between their active areas
def test_taps_at_both_ends():
    tap, cell = active("hvtap"), active("hvinv_1")
    assert Decimal("19.92") + cell[1] - tap[1] > 20
    assert Decimal("40.32") + tap[0] - Decimal("19.92") - cell[0] > 20
    result = run("both_ends")
    assert result.passed
    assert result.worst.distance == float((Decimal("40.32") + tap[0] - tap[1]) / 2)


# the tap at x = 0, hvinv_1 "near" at 24 um and hvinv_4 "far" at 28.8 um, both beyond the limit
@pytest.mark.parametrize("case", ["near_first", "far_first"])
def test_worst_of_two_in_either_order(case):
    tap = active("hvtap")[1]
    near = float(Decimal("24") + active("hvinv_1")[1] - tap)
    far = float(Decimal("28.8") + active("hvinv_4")[1] - tap)
    result = run(case)
    assert (result.worst.component, result.worst.distance) == ("far", far)
    assert [(found.component, found.distance) for found in result.violations] == [("far", far), ("near", near)]


# lopsided FN at x = 18 um has its active area from 21.8 to 22.6 um, and unmirrored it would end at 19 um
def test_mirrored_extent_decides(lopsided):
    tap = active("hvtap")[1]
    assert Decimal("19") - tap < 20
    result = run("mirrored", LEFS + [CASES / "lopsided.lef"], GDS + [lopsided])
    assert result.worst.distance == float(Decimal("22.6") - tap)
    assert not result.passed


# hvfill_1 at x = 100 um lies far from the tap at 0, hvinv_1 at 2.4 um close to it
def test_fill_is_not_judged():
    result = run("fill_far")
    assert result.passed
    assert (result.judged, result.worst.component) == (1, "near")


# the only tap lies in the row at y = 6.72 um, next to "upper" and above "lower"
def test_tap_in_another_row_does_not_count():
    result = run("other_row")
    assert [(found.component, found.row, found.distance) for found in result.violations] == [("lower", 0.0, math.inf)]


@pytest.mark.parametrize("case, message", [
    ("absent", "does not exist"),
    ("garbled", "placement of component cell"),
    ("wrong_count", "gives 3 statements, the section holds 2"),
    ("unknown_master", "no LEF defines its master hvinv_9"),
])
def test_check_that_cannot_run_fails(case, message):
    with pytest.raises(taps.TapError, match=message):
        run(case)


@pytest.mark.parametrize("case, code, last", [
    ("just_inside", 0, "20 um from a tap"),
    ("just_outside", 1, "20.005 um from a tap"),
    ("garbled", 1, None),
])
def test_command_line(case, code, last, capsys):
    argv = [str(CASES / f"{case}.def"), "--lef", *map(str, LEFS), "--gds", *map(str, GDS)]
    assert taps.main(argv) == code
    lines = capsys.readouterr().out.splitlines()
    if last is None:
        assert lines == []
    else:
        assert last in lines[-1]
        assert len(lines) == 1 + code
