import math
from dataclasses import replace
from pathlib import Path

import pytest

from andrive.block import grid, platform
from andrive.char.views import ViewError, find, max_capacitance, parse
from andrive.layout import catalogue, lef

CASES = Path(__file__).resolve().parent / "cases"
RAIL = 0.735
SITE = 0.48
HEIGHT = 6.72


@pytest.fixture(scope="module")
def kit():
    return grid.kit_rules()


def plan(draws, kit):
    return grid.plan(RAIL, draws, SITE, HEIGHT, *kit)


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
        grid.from_views(tmp_path / "none.lib", {}, 3.6, RAIL, SITE, HEIGHT)


def draw(name, density):
    return grid.Draw(name, 1.0, density)


@pytest.mark.parametrize("order", [1, -1], ids=["denser first", "denser last"])
def test_densest_cell_sets_the_pitch(order, kit):
    planned = plan([draw("dense", 0.04), draw("sparse", 0.02)][::order], kit)
    assert planned.worst.cell == "dense"
    assert planned.segment == pytest.approx(RAIL / 0.04)
    assert planned.pitch == pytest.approx(18.24)


# a segment of exactly 76 sites keeps them, and a hair less drops to 75
@pytest.mark.parametrize("density, pitch", [(RAIL / (76 * SITE), 76 * SITE), (RAIL / (76 * SITE - 1e-4), 75 * SITE)],
                         ids=["on a site", "just short"])
def test_pitch_is_whole_sites_within_the_segment(density, pitch, kit):
    assert plan([draw("cell", density)], kit).pitch == pytest.approx(pitch)


def test_rail_shorter_than_a_site_fails(kit):
    with pytest.raises(ViewError, match="less than one site"):
        plan([draw("cell", RAIL / SITE * 1.01)], kit)


def test_no_draw_fails(kit):
    with pytest.raises(ViewError, match="no cell"):
        plan([], kit)


# the design point of hvinv_4 at the fast corner, 41.48 uA per um of row
def test_widths_and_rows_by_hand(kit):
    planned = plan([draw("hvinv_4", 0.04148)], kit)
    assert planned.pitch == pytest.approx(17.28)
    assert planned.rail_current == pytest.approx(2 * 17.28 * 0.04148)
    assert planned.cuts == 4
    # one column of three cuts fits 0.76 um, two columns of three need 0.19 + 0.29 + 0.19 + 2 * 0.05 = 0.77 um
    assert planned.cut_width == pytest.approx(0.77)
    assert planned.rows == 2
    assert planned.strap_current == pytest.approx(2 * 17.28 * 0.04148)
    assert planned.strap_width == pytest.approx(0.77)
    assert planned.cross_pitch == pytest.approx(2 * HEIGHT)
    assert planned.cross_cuts == 4
    assert planned.cross_minimum == pytest.approx(0.77)
    assert planned.cross_current_per_um == pytest.approx(2 * 0.04148)

    # one TopVia1 cut under 1.64 um of TopMetal1 fits 0.77 um of Metal5, and the outermost strap draws one and a
    # half pitches of two rows: 1.4 / (1.5 * 2 * 0.04148) = 11.25 um, so 23 sites
    assert planned.cross_width == pytest.approx(0.77)
    assert planned.top_cuts == 1
    assert planned.top_pitch == pytest.approx(23 * SITE)
    assert planned.top_current == pytest.approx(1.5 * 2 * 0.04148 * 11.04)
    assert planned.top_width == pytest.approx(1.64)

    # 1.64 um at 15 mA/um from each end over 1.5 * 11.04 um of row every 6.72 um: 481.3 um, 71 rows
    assert planned.top_height == pytest.approx(71 * HEIGHT)


# the TopVia1 cut bound at exactly 23 sites, and a hair denser
@pytest.mark.parametrize("density, sites", [(1.4 / (3 * 23 * SITE), 23), (1.4 / (3 * 23 * SITE) * 1.0001, 22)],
                         ids=["at 23 sites", "just past"])
def test_top_pitch_from_the_cut(density, sites, kit):
    planned = plan([draw("cell", density)], kit)
    assert planned.top_pitch == pytest.approx(sites * SITE)
    assert planned.top_current <= planned.top_cuts * 1.4 + 1e-9


# With a TopVia1 rating ten times the kit's, the Metal5 segment beyond the outermost strap sets the pitch instead.
def test_top_pitch_from_the_end_segment(kit):
    layers, rules = kit
    rated = {name: replace(layer, rating=layer.rating * 10) if name == grid.TOP_VIA else layer
             for name, layer in layers.items()}
    planned = grid.plan(RAIL, [draw("cell", 0.04148)], SITE, HEIGHT, rated, rules)
    assert planned.top_pitch == pytest.approx(math.floor(0.77 * 2 / (2 * 0.04148) / SITE) * SITE)
    assert planned.cross_width == pytest.approx(0.77)


# a TopVia1 cut of 0.05 mA carries 0.40 um of two rows of hvinv_4
def test_top_crossing_shorter_than_a_site_fails(kit):
    layers, rules = kit
    rated = {name: replace(layer, rating=0.05) if name == grid.TOP_VIA else layer for name, layer in layers.items()}
    with pytest.raises(ViewError, match="TopVia1 crossing carries less than one site"):
        grid.plan(RAIL, [draw("cell", 0.04148)], SITE, HEIGHT, rated, rules)


def test_top_strap_that_holds_no_cut_fails(kit):
    layers, rules = kit
    enclosed = {name: replace(rule, above=1.0) if name == grid.TOP_VIA else rule for name, rule in rules.items()}
    with pytest.raises(ViewError, match="no width holds 1 cuts of TopVia1 across 1.64 um"):
        grid.plan(RAIL, [draw("cell", 0.04148)], SITE, HEIGHT, layers, enclosed)


def test_metal5_that_holds_no_top_cut_widens(kit):
    layers, rules = kit
    narrow = {name: replace(rule, below=0.5) if name == grid.TOP_VIA else rule for name, rule in rules.items()}
    planned = grid.plan(RAIL, [draw("cell", 0.04148)], SITE, HEIGHT, layers, narrow)
    assert planned.cross_width == pytest.approx(1.42)
    assert narrow[grid.TOP_VIA].crossing(1.41, 1.64) == 0


# a via rating of a quarter of the rail current needs four cuts, and one a hair lower a fifth
@pytest.mark.parametrize("share, cuts", [(4, 4), (4.001, 5)], ids=["at four cuts", "just past"])
def test_cuts_at_a_shared_rail(share, cuts, kit):
    layers, rules = kit
    rail_current = 2 * 17.28 * 0.04148
    rated = {name: replace(layer, rating=rail_current / share) if name in grid.STACK else layer
             for name, layer in layers.items()}
    planned = grid.plan(RAIL, [draw("hvinv_4", 0.04148)], SITE, HEIGHT, rated, rules)
    assert planned.cuts == cuts
    assert planned.cut_width == pytest.approx(0.77)


def test_rows_are_the_most_that_the_cut_width_carries(kit):
    rules = kit[1]
    assert rules["Via1"].array(0.76, 2 * RAIL) == 3
    assert rules["Via1"].array(0.77, 2 * RAIL) == 6
    for density in (0.01, 0.04148, 0.05):
        planned = plan([draw("cell", density)], kit)
        capacity = planned.cut_width * planned.strap_rating
        assert planned.strap_current <= capacity < (planned.rows + 1) * planned.pitch * density
        assert planned.strap_width == pytest.approx(max(planned.cut_width,
                                                        grid.up(planned.strap_current / planned.strap_rating)))


# The strap plan takes its densest cell from the chain cells. The flop at the design point, bounded by every one of
# its internal energy tables at its largest value and its max_capacitance switched once each way, draws less per um
# of row than the densest of them.
def test_flop_draws_less_than_the_densest_chain_cell():
    root = Path(__file__).resolve().parent.parent
    library = parse(root / "build" / "lib" / platform.FAST_LIBERTY)
    widths = {recipe.name: lef.size(root / "build" / "lef" / f"{recipe.name}.lef")[0] for recipe in catalogue.CELLS}
    densest = grid.worst_draw([grid.supply_draw(library, recipe, platform.FAST_VDD, widths[recipe.name])
                               for recipe in catalogue.CELLS if recipe.kind == "chain"])

    recipe = catalogue.BY_NAME["hvdfrtp_1"]
    cell = find(library.get_groups("cell"), recipe.name, "cell")
    tables = [table for pin in cell.get_groups("pin") for power in pin.get_groups("internal_power")
              for table in (*power.get_groups("rise_power"), *power.get_groups("fall_power"))]
    assert len(tables) > 4
    internal = sum(max(float(value) for row in table.get_array("values") for value in row) for table in tables)
    load = max_capacitance(library, recipe)
    flop = (load * platform.FAST_VDD + internal / platform.FAST_VDD) / grid.DESIGN_PERIOD / widths[recipe.name]
    assert flop < densest.density
