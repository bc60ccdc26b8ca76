import math
from dataclasses import dataclass

from andrive import catalogue
from andrive.char import decks
from andrive.char.views import ViewError, find, interpolate, max_capacitance, parse, read_table

JMAX_M1 = 1.0
DESIGN_PERIOD = 10.0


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
    worst: Draw
    segment: float
    pitch: float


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


def plan(rail_width, draws, site):
    """Strap pitch at which a rail segment fed from one end alone stays within Metal1's rating."""
    worst = worst_draw(draws)
    segment = rail_width * JMAX_M1 / worst.density
    pitch = math.floor(round(segment / site, 6)) * site
    if pitch <= 0:
        raise ViewError(f"a rail of {rail_width} um carries less than one site of {worst.cell}")
    return Grid(rail_width, worst, segment, round(pitch, 6))


def from_views(liberty, widths, vdd, rail_width, site):
    library = parse(liberty)
    draws = [supply_draw(library, recipe, vdd, widths[recipe.name])
             for recipe in catalogue.CELLS if recipe.outputs and recipe.kind == "chain"]
    return plan(rail_width, draws, site)
