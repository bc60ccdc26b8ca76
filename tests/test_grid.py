from pathlib import Path

import pytest

from andrive import catalogue, grid
from andrive.char.views import ViewError, parse

CASES = Path(__file__).resolve().parent / "cases"
RAIL = 0.735
SITE = 0.48


@pytest.fixture(scope="module")
def library():
    return parse(CASES / "grid_cells.lib")


# at 1.2 ns and 0.1 pF: rise 0.2 and 0.4 at the two slews, 0.2 + 0.2 * 7 / 15 between them; fall 0.1
def test_supply_draw_by_hand(library):
    drawn = grid.supply_draw(library, catalogue.BY_NAME["hvinv_4"], vdd=3.0, width=2.0)
    internal = 0.2 + 0.2 * 7 / 15 + 0.1
    assert drawn.current == pytest.approx((0.1 * 3.0 + internal / 3.0) / 10.0, rel=1e-9)
    assert drawn.current == pytest.approx(0.0431111, rel=1e-5)
    assert drawn.density == pytest.approx(drawn.current / 2.0)


def test_cell_without_internal_power_fails(library):
    with pytest.raises(ViewError, match="internal_power"):
        grid.supply_draw(library, catalogue.BY_NAME["hvinv_1"], vdd=3.0, width=1.0)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ViewError, match="does not exist"):
        grid.from_views(tmp_path / "none.lib", {}, 3.6, RAIL, SITE)


def draw(name, density):
    return grid.Draw(name, 1.0, density)


@pytest.mark.parametrize("order", [1, -1], ids=["denser first", "denser last"])
def test_densest_cell_sets_the_pitch(order):
    plan = grid.plan(RAIL, [draw("dense", 0.04), draw("sparse", 0.02)][::order], SITE)
    assert plan.worst.cell == "dense"
    assert plan.segment == pytest.approx(RAIL / 0.04)
    assert plan.pitch == pytest.approx(18.24)


# a segment of exactly 76 sites keeps them, and a hair less drops to 75
@pytest.mark.parametrize("density, pitch", [(RAIL / (76 * SITE), 76 * SITE), (RAIL / (76 * SITE - 1e-4), 75 * SITE)],
                         ids=["on a site", "just short"])
def test_pitch_is_whole_sites_within_the_segment(density, pitch):
    assert grid.plan(RAIL, [draw("cell", density)], SITE).pitch == pytest.approx(pitch)


def test_rail_shorter_than_a_site_fails():
    with pytest.raises(ViewError, match="less than one site"):
        grid.plan(RAIL, [draw("cell", RAIL / SITE * 1.01)], SITE)


def test_no_draw_fails():
    with pytest.raises(ViewError, match="no cell"):
        grid.plan(RAIL, [], SITE)
