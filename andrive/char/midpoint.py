import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from andrive.char import decks, measure, spice, views

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# A figure holds where the table is within either bound of our own simulation.
DELAY_BOUND = 0.002
SHARE_BOUND = 0.05

# Midpoints are rounded to four digits, so that the deck and the interpolation use the same transition.
DIGITS = 4

RECORD = Path("char") / "midpoint.json"
RUNS = Path("char") / "midpoint"
PENDING = Path("signoff/pending")
MISS = "miss:midpoint-"


class MidpointError(RuntimeError):
    pass


def midpoints(index):
    """The geometric midpoint of each pair of neighbouring index points."""
    if len(index) < 2 or any(first >= second for first, second in zip(index, index[1:])):
        raise MidpointError(f"the index {index} is not increasing")
    return [float(f"{math.sqrt(first * second):.{DIGITS}g}") for first, second in zip(index, index[1:])]


def check_loads(recipe):
    """The two lightest loads of the cell's index and its fourth from the heaviest."""
    # At the light loads the output follows the input ramp and the delay bends most with the input transition.
    # The fourth from the heaviest is the heaviest place of the index whose load lies within max_capacitance in every
    # cell.
    return recipe.loads[0], recipe.loads[1], recipe.loads[-4]


@dataclass(frozen=True)
class Figure:
    cell: str
    pin: str
    corner: str
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float

    @property
    def error(self):
        return self.interpolated - self.simulated

    @property
    def holds(self):
        return abs(self.error) <= DELAY_BOUND or abs(self.error) <= SHARE_BOUND * abs(self.simulated)

    @property
    def excess(self):
        """The error over the looser of the two bounds at this figure."""
        share = SHARE_BOUND * abs(self.simulated)
        if share == 0:
            return abs(self.error) / DELAY_BOUND
        return min(abs(self.error) / DELAY_BOUND, abs(self.error) / share)

    @property
    def key(self):
        return f"{self.cell}-{self.pin}-{self.corner}-{self.table}-{self.slew:g}-{self.load:g}"

    def describe(self):
        share = self.error / self.simulated * 100 if self.simulated else math.inf
        return (f"{self.cell} from {self.pin} at {self.corner}, {self.table} at {self.slew:g} ns and {self.load:g} pF: table "
                f"{self.interpolated:.5g} ns, simulated {self.simulated:.5g} ns, {self.error * 1e3:+.2f} ps "
                f"({share:+.2f} %)")


def worst(figures):
    if not figures:
        raise MidpointError("there are no figures to judge")
    return max(figures, key=lambda figure: figure.excess)


def cells():
    """The eight drives and the flop, whose clock-to-Q and reset-to-Q tables share the drives' transition index."""
    return measure.timed_cells() + measure.flop_cells()


def arcs(recipe):
    """The input pin of each arc of the cell that the check covers."""
    if recipe.kind == "flop":
        names = decks.roles(recipe)
        return [names["clock"], names["clear"]]
    return [recipe.inputs[0]]


def clears(recipe, pin):
    return recipe.kind == "flop" and pin == decks.roles(recipe)["clear"]


def arc_tables(recipe, pin):
    # the clear only lets Q fall
    return ("cell_fall", "fall_transition") if clears(recipe, pin) else TABLES


def deck(recipe, pin, corner, netlist, pairs):
    if clears(recipe, pin):
        return decks.clear_points(recipe, corner, netlist, pairs)
    if recipe.kind == "flop":
        return decks.clock_points(recipe, corner, netlist, pairs)
    return decks.points(recipe, corner, netlist, pairs)


def layout(recipe, pin, vdd):
    """How a printed point reads: its count of values, the places that give its number, values that are fixed by
    place, its delays and transitions by table name and place, and its output levels by place with their targets."""
    if clears(recipe, pin):
        # the state, the point's places in both of the deck's vectors, then d1 t1 e1 q1 q2 start middle stop v0 v1 v2
        return 14, (1, 2), {0: 0}, {"cell_fall": 3, "fall_transition": 4}, {11: vdd, 12: 0.0, 13: 0.0}
    if recipe.kind == "flop":
        first, second = "rise", "fall"
        levels = {5: 0.0, 6: vdd, 7: vdd, 8: 0.0}
    else:
        first, second = decks.output_edges(recipe)
        levels = {5: vdd if first == "rise" else 0.0, 6: vdd if second == "rise" else 0.0}
    values = {f"cell_{first}": 1, f"{first}_transition": 2, f"cell_{second}": 3, f"{second}_transition": 4}
    return 5 + len(levels), (0,), {}, values, levels


def simulated(recipe, pin, pairs, results, where, vdd):
    """Delay and transition of each edge at each pair from a run of the arc's deck, in ns, by table name."""
    rows = results.get("point", [])
    if len(rows) != len(pairs):
        raise MidpointError(f"{where}: expected {len(pairs)} points, got {len(rows)}")
    count, places, fixed, values, levels = layout(recipe, pin, vdd)
    found = [None] * len(pairs)
    for row in rows:
        if len(row) != count:
            raise MidpointError(f"{where}: a point has {len(row)} values, not {count}")
        k = int(row[places[0]])
        if any(row[place] != k for place in places) or any(row[place] != value for place, value in fixed.items()):
            raise MidpointError(f"{where}: a point is numbered {' '.join(f'{value:g}' for value in row[:3])}")
        if not 0 <= k < len(pairs) or found[k] is not None:
            raise MidpointError(f"{where}: point {k} is out of range or repeated")
        slew, load = pairs[k]
        for column, target in levels.items():
            if abs(row[column] - target) > measure.SETTLED * vdd:
                raise MidpointError(f"{where}: at slew {slew:g} ns and load {load:g} pF the output was at "
                                    f"{row[column]:.4g} V where it should have settled at {target:g} V")
        if any(row[column] <= 0 for name, column in values.items() if name.endswith("transition")):
            raise MidpointError(f"{where}: a transition is not positive at slew {slew:g} ns and load {load:g} pF")
        found[k] = {name: row[column] * 1e9 for name, column in values.items()}
    return found


def tables(library, recipe, pin):
    if clears(recipe, pin):
        arc = views.flop_arc(library, recipe, recipe.outputs[0], pin, "clear")
    elif recipe.kind == "flop":
        arc = views.flop_arc(library, recipe, recipe.outputs[0], pin, "rising_edge")
    else:
        arc = views.timing(library, recipe)
    return {name: views.read_table(arc, name) for name in arc_tables(recipe, pin)}


def limits(library, recipe):
    """The max_transition of a drive's input and the max_capacitance of its output, in ns and pF."""
    cell = views.find(library.get_groups("cell"), recipe.name, "cell")
    found = []
    for port, name in ((recipe.inputs[0], "max_transition"), (recipe.outputs[0], "max_capacitance")):
        value = views.find(cell.get_groups("pin"), port, "pin")[name]
        try:
            found.append(float(value))
        except (TypeError, ValueError):
            raise MidpointError(f"{recipe.name}: pin {port} has no {name} that is a number") from None
    return tuple(found)


def centres(index_1, index_2, max_transition, max_capacitance):
    """The centre of each cell of a table's grid whose transition and load lie within the limits."""
    return [(slew, load) for slew in midpoints(index_1) if slew <= max_transition
            for load in midpoints(index_2) if load <= max_capacitance]


def plan(recipe, found, bounds=None):
    """The (slew, load) pairs of a cell: each midpoint of its transition index at each load of the check, then,
    where the limits of a drive are given, the centre of each cell of its grid within them."""
    slews = {tuple(table[0]) for table in found.values()}
    loads = {tuple(table[1]) for table in found.values()}
    if len(slews) != 1 or len(loads) != 1:
        raise MidpointError(f"{recipe.name}: its tables have different indices")
    index_1, index_2 = list(slews.pop()), list(loads.pop())
    chosen = check_loads(recipe)
    missing = [load for load in chosen if load not in index_2]
    if missing:
        raise MidpointError(f"{recipe.name}: the load index {index_2} lacks {missing[0]:g} pF")
    pairs = [(slew, load) for slew in midpoints(index_1) for load in chosen]
    if bounds is not None:
        pairs += centres(index_1, index_2, *bounds)
    return pairs


def judge(recipe, pin, corner, pairs, found, results, where):
    figures = []
    for (slew, load), values in zip(pairs, simulated(recipe, pin, pairs, results, where, corner.vdd)):
        for name in arc_tables(recipe, pin):
            figures.append(Figure(recipe.name, pin, corner.name, name, slew, load, values[name],
                                  views.interpolate(found[name], slew, load)))
    return figures


def check(build, corners, workers=None):
    build = Path(build)
    work = []
    for corner in corners:
        library = views.parse(build / "lib" / views.liberty_name(corner))
        for recipe in cells():
            for pin in arcs(recipe):
                found = tables(library, recipe, pin)
                pairs = plan(recipe, found, limits(library, recipe) if recipe.kind == "chain" else None)
                text = deck(recipe, pin, corner, measure.netlist(recipe, build), pairs)
                work.append((recipe, pin, corner, pairs, found, text, build / RUNS / corner.name / recipe.name / pin))
    outcomes = spice.run_all([(text, folder) for *_, text, folder in work], workers)
    figures = []
    for (recipe, pin, corner, pairs, found, _, folder), results in zip(work, outcomes):
        figures += judge(recipe, pin, corner, pairs, found, results, str(folder))
    return figures


def listed(path=PENDING):
    """The keys of the figures that signoff/pending lists as misses of this check."""
    path = Path(path)
    if not path.is_file():
        raise MidpointError(f"the pending list {path} does not exist")
    keys = []
    for line in path.read_text().splitlines():
        if line.startswith(MISS):
            name = line.split()[0][len(MISS):]
            if len(name.split("-")) != 6 or len(line.split()) < 2:
                raise MidpointError(f"{path}: the row {line.split()[0]} names no figure or gives no reason")
            keys.append(name)
    return keys


def verdict(figures, keys):
    """Figures beyond the bound that are not listed, listed figures within it, and listed keys that name no
    figure."""
    found = {figure.key for figure in figures}
    beyond = [figure for figure in figures if not figure.holds and figure.key not in keys]
    healed = [figure for figure in figures if figure.holds and figure.key in keys]
    unknown = [key for key in keys if key not in found]
    return beyond, healed, unknown


def record(figures, keys):
    return {
        "delay_bound": DELAY_BOUND,
        "share_bound": SHARE_BOUND,
        "count": len(figures),
        "beyond": sum(not figure.holds for figure in figures),
        "listed": keys,
        "worst": asdict(worst(figures)),
        "figures": [asdict(figure) | {"holds": figure.holds} for figure in figures],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.char.midpoint")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    build = Path(args.build)
    path = build / RECORD
    # a record of an earlier build must not stand for this one
    path.unlink(missing_ok=True)
    try:
        keys = listed(args.pending)
        figures = check(build, spice.corners())
        found = worst(figures)
    except (spice.SpiceError, measure.MeasureError, MidpointError, ValueError) as error:
        print(f"midpoint check failed: {error}", file=sys.stderr)
        return 1
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record(figures, keys), indent=1) + "\n")
    beyond, healed, unknown = verdict(figures, keys)
    misses = [figure for figure in figures if not figure.holds and figure.key in keys]
    print(f"{len(figures)} figures between the points of the index, {len(beyond) + len(misses)} beyond "
          f"{DELAY_BOUND * 1e3:g} ps and {SHARE_BOUND * 100:g} %, of which {len(misses)} listed in {args.pending}")
    print(f"worst: {found.describe()}")
    for figure in misses:
        print(f"listed miss: {figure.describe()}")
    for figure in beyond:
        print(f"beyond the bound: {figure.describe()}", file=sys.stderr)
    for figure in healed:
        print(f"listed as a miss but within the bound, so its row must go: {figure.describe()}", file=sys.stderr)
    for key in unknown:
        print(f"listed as a miss but no figure of the check: {key}", file=sys.stderr)
    print(f"wrote {path}")
    return 1 if beyond or healed or unknown else 0


if __name__ == "__main__":
    sys.exit(main())
