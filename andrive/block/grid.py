import math
from dataclasses import dataclass

from andrive.block import ratings
from andrive.char import decks
from andrive.char.views import ViewError, find, interpolate, max_capacitance, parse, read_table
from andrive.layout import catalogue
from andrive.layout.rules import kit_root

DESIGN_PERIOD = 10.0
RAIL_LAYER = "Metal1"
STRAP_LAYER = "Metal4"
CROSS_LAYER = "Metal5"
STACK = ("Via1", "Via2", "Via3")
CROSS_VIA = "Via4"
TOP_LAYER = "TopMetal1"
TOP_VIA = "TopVia1"
STEP = 0.01

# pdngen starts each net's straps a quarter or three quarters of a pitch inside the core and stops at the last
# one that fits, so the outermost strap of a net draws half a pitch on one side and up to a whole pitch on the
# other.
OUTER_REACH = 1.5


@dataclass(frozen=True)
class Draw:
    cell: str
    width: float
    current: float

    @property
    def density(self):
        return self.current / self.width


@dataclass(frozen=True)
class Grid:
    rail_width: float
    rail_rating: float
    worst: Draw
    segment: float
    pitch: float
    rail_current: float
    cuts: int
    cut_width: float
    rows: int
    strap_current: float
    strap_rating: float
    strap_width: float
    cross_pitch: float
    cross_cuts: int
    cross_minimum: float
    cross_rating: float
    cross_width: float
    top_pitch: float
    top_width: float
    top_rating: float
    top_cuts: int
    top_current: float
    top_height: float

    @property
    def cross_current_per_um(self):
        """mA per um of core width that one Metal5 strap collects from the rows it serves."""
        return self.rows * self.worst.density


def supply_draw(library, recipe, vdd, width, period=DESIGN_PERIOD):
    """Mean supply current in mA of a cell that drives its max_capacitance through one cycle each period."""
    load = max_capacitance(library, recipe)
    cell = find(library.get_groups("cell"), recipe.name, "cell")
    pin = find(cell.get_groups("pin"), recipe.outputs[0], "pin")
    powers = pin.get_groups("internal_power")
    if len(powers) != 1:
        raise ViewError(f"{recipe.name} has {len(powers)} internal_power groups, not one")
    internal = sum(interpolate(read_table(powers[0], name), decks.MAX_TRANSITION, load)
                   for name in ("rise_power", "fall_power"))
    charge = load * vdd + internal / vdd
    return Draw(recipe.name, width, charge / period)


def worst_draw(draws):
    if not draws:
        raise ViewError("no cell draws current")
    return max(draws, key=lambda draw: draw.density)


def up(value, step=STEP):
    return round(math.ceil(round(value / step, 6)) * step, 6)


def least_width(rule, height, cuts, start=STEP, crossing=False):
    """Least width on the step grid whose overlap with `height` of metal holds `cuts` cuts, or with `crossing`, whose
    crossing with a strap `height` wide on the metal above holds them."""
    count = rule.crossing if crossing else rule.array
    width = up(start)
    while count(width, height) < cuts:
        width = round(width + STEP, 6)
        if width > 100 * height + 100:
            raise ViewError(f"no width holds {cuts} cuts of {rule.name} across {height} um")
    return width


def floor_sites(length, site):
    return round(math.floor(round(length / site, 6)) * site, 6)


def plan(rail_width, draws, site, row_height, layers, rules):
    """Strap pitches and widths of every layer of the grid for the densest cell at the design point.

    `layers` maps layer names to their ratings and `rules` cut layer names to their cut rules."""
    worst = worst_draw(draws)
    rail_rating = ratings.rating(layers, RAIL_LAYER)
    strap_rating = ratings.rating(layers, STRAP_LAYER)
    cross_rating = ratings.rating(layers, CROSS_LAYER)

    # Metal4 pitch: a rail segment fed from one end alone
    segment = rail_width * rail_rating / worst.density
    pitch = floor_sites(segment, site)
    if pitch <= 0:
        raise ViewError(f"a rail of {rail_width} um carries less than one site of {worst.cell}")

    # cuts at a shared rail, where a strap collects one pitch of two rows
    rail_current = 2 * pitch * worst.density
    cuts = max(math.ceil(round(rail_current / ratings.rating(layers, via), 6)) for via in STACK)
    cut_width = max(least_width(rules[via], 2 * rail_width, cuts) for via in STACK)

    # rows between Metal5 straps: as many as the cut width carries, each segment fed from one end
    rows = max(1, math.floor(round(strap_rating * cut_width / (pitch * worst.density), 6)))
    strap_current = rows * pitch * worst.density
    strap_width = max(up(strap_current / strap_rating), cut_width)

    # Metal5 straps: the Via4 cuts that one strap segment's current needs
    cross_cuts = math.ceil(round(strap_current / ratings.rating(layers, CROSS_VIA), 6))
    cross_minimum = least_width(rules[CROSS_VIA], strap_width, cross_cuts)

    # TopMetal1 pitch: the outermost strap draws through the cuts of one crossing of least widths, and a Metal5
    # segment beyond it to the core's edge is fed from that strap alone
    top_rule = rules[TOP_VIA]
    top_width = ratings.given(layers, TOP_LAYER, "width", "WIDTH")
    top_rating = ratings.rating(layers, TOP_LAYER)
    per_um = rows * worst.density
    cross_width = least_width(top_rule, top_width, 1, start=cross_minimum, crossing=True)
    top_cuts = top_rule.crossing(cross_width, top_width)
    top_pitch = floor_sites(min(top_cuts * ratings.rating(layers, TOP_VIA) / (OUTER_REACH * per_um),
                                cross_width * cross_rating / per_um), site)
    if top_pitch <= 0:
        raise ViewError(f"a {TOP_VIA} crossing carries less than one site of {rows} rows of {worst.cell}")
    top_current = OUTER_REACH * per_um * top_pitch

    # block height that least-width TopMetal1 serves when fed at its two ends, in whole rows
    column = OUTER_REACH * top_pitch * worst.density / row_height
    top_height = round(math.floor(round(2 * top_width * top_rating / column / row_height, 6)) * row_height, 6)
    return Grid(rail_width, rail_rating, worst, segment, pitch, rail_current, cuts, cut_width, rows,
                strap_current, strap_rating, strap_width, round(rows * row_height, 6), cross_cuts, cross_minimum,
                cross_rating, cross_width, top_pitch, top_width, top_rating, top_cuts, top_current, top_height)


def kit_rules(pdk_root=None):
    layers = ratings.from_kit(pdk_root=pdk_root)
    path = kit_root(pdk_root=pdk_root) / ratings.TECHNOLOGY_LEF
    return layers, {via: ratings.cut_rule(path, via) for via in (*STACK, CROSS_VIA, TOP_VIA)}


def from_views(liberty, widths, vdd, rail_width, site, row_height, pdk_root=None):
    library = parse(liberty)
    # A flop has several internal energy tables, which supply_draw does not add up. Its draw per um of row is
    # bounded below that of the densest chain cell by tests/test_grid.py.
    draws = [supply_draw(library, recipe, vdd, widths[recipe.name])
             for recipe in catalogue.CELLS if recipe.outputs and recipe.kind == "chain"]
    return plan(rail_width, draws, site, row_height, *kit_rules(pdk_root))
