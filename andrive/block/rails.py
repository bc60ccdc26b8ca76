import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from fractions import Fraction

from andrive.block import taps

NETS = ("VDD", "VSS")
RAIL_LAYER = "Metal1"
STRAP_LAYER = "Metal4"
FILL = "hvfill_1"
VSS_BELOW = ("N", "FN")
VDD_BELOW = ("FS", "S")
ROUTING = ("ROUTED", "FIXED", "COVER")
WIRE_OPTIONS = ("SHAPE", "STYLE", "MASK")
GEOMETRY = ("RECT", "POLYGON")
HEADER = (["Internal", "Switching", "Leakage", "Total"], ["Power", "Power", "Power", "Power", "(Watts)"])


class RailError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    y: int
    orient: str


@dataclass(frozen=True)
class Rail:
    net: str
    y: int
    width: int
    left: int
    right: int


@dataclass(frozen=True)
class Strap:
    net: str
    x: int
    width: int
    bottom: int
    top: int


@dataclass(frozen=True)
class Grid:
    units: int
    rails: tuple
    straps: tuple


@dataclass
class Wire:
    layer: str
    width: int
    shape: str = None
    points: list = field(default_factory=list)
    via: str = None


@dataclass(frozen=True)
class Segment:
    net: str
    y: float
    left: float
    right: float
    current: float
    limit: float

    @property
    def ratio(self):
        return self.current / self.limit


@dataclass(frozen=True)
class Division:
    net: str
    y: float
    left: float
    right: float
    ends: tuple
    limit: float

    @property
    def current(self):
        return max(current for _, current in self.ends)

    @property
    def ratio(self):
        return self.current / self.limit


@dataclass(frozen=True)
class Stack:
    net: str
    y: float
    x: float
    current: float


@dataclass(frozen=True)
class Result:
    rating: float
    segments: tuple
    worst: Segment
    violations: tuple
    divisions: tuple
    worst_division: Division
    stacks: tuple

    @property
    def judged(self):
        return len(self.segments)

    @property
    def passed(self):
        return not self.violations


def read_power(text):
    """{instance: total power in W} from OpenSTA's report_power -instances."""
    lines = [words for words in (line.split() for line in text.splitlines()) if words]
    if len(lines) < 3 or tuple(lines[:2]) != HEADER or len(lines[2]) != 1 or set(lines[2][0]) != {"-"}:
        raise RailError("the power report does not begin with OpenSTA's header of internal, switching, "
                        "leakage and total power in watts")
    powers = {}
    for words in lines[3:]:
        shown = " ".join(words)
        if len(words) != 5:
            raise RailError(f"power report line not understood: {shown}")
        try:
            values = [float(word) for word in words[:4]]
        except ValueError:
            raise RailError(f"power report line not understood: {shown}") from None
        if not all(map(math.isfinite, values)):
            raise RailError(f"power report line not understood: {shown}")
        name = words[4]
        if name in powers:
            raise RailError(f"the power report names instance {name} twice")
        powers[name] = values[3]
    if not powers:
        raise RailError("the power report names no instance")
    return powers


def from_taps(reader, *args):
    try:
        return reader(*args)
    except taps.TapError as error:
        raise RailError(str(error)) from error


def um(value, units):
    return taps.show(float(Fraction(value, units)))


def read_rows(def_path):
    """ROW statements of a DEF, in its database units."""
    words = from_taps(taps.def_tokens, def_path)
    rows = []
    for start, word in enumerate(words):
        if word != "ROW" or start == 0 or words[start - 1] != ";":
            continue
        if ";" not in words[start:]:
            raise RailError(f"{def_path}: the last ROW statement has no ';'")
        statement = words[start:words.index(";", start)]
        shown = " ".join(statement)
        if len(statement) < 6 or not re.fullmatch(r"-?\d+", statement[3]) or not re.fullmatch(r"-?\d+", statement[4]):
            raise RailError(f"{def_path}: row statement not understood: {shown}")
        if statement[5] not in VSS_BELOW + VDD_BELOW:
            raise RailError(f"{def_path}: row {statement[1]} has orientation {statement[5]}, "
                            f"which the check does not know")
        if statement[6:7] == ["DO"] and statement[8:10] != ["BY", "1"]:
            raise RailError(f"{def_path}: row {statement[1]} is more than one site high: {shown}")
        rows.append(Row(statement[1], statement[2], int(statement[4]), statement[5]))
    if not rows:
        raise RailError(f"{def_path} has no ROW statement")
    return tuple(rows)


def read_sites(lef_paths):
    """{site: height in um} from the SITE definitions in the LEF files."""
    return {site: height for site, (_, height) in from_taps(taps.read_sizes, lef_paths, "SITE").items()}


def point(inside, points, net, path):
    if len(inside) not in (2, 3):
        raise RailError(f"{path}: a point of {net} is not '( x y )': ( {' '.join(inside)} )")
    found = []
    for axis, word in enumerate(inside[:2]):
        if word == "*" and points:
            found.append(points[-1][axis])
        elif re.fullmatch(r"-?\d+", word):
            found.append(int(word))
        else:
            raise RailError(f"{path}: a point of {net} is not '( x y )': ( {' '.join(inside)} )")
    return tuple(found)


def integer(word, what, path):
    if not re.fullmatch(r"\d+", word):
        raise RailError(f"{path}: {what} is not a whole number of database units: {word}")
    return int(word)


def wires(statement, path):
    """Every wire and via of a special net's routing, in the order written."""
    net = statement[1]
    found, wire, index = [], None, 2
    while index < len(statement):
        word = statement[index]
        following = statement[index + 1] if index + 1 < len(statement) else None

        # a connection before the routing, or a point of the wire
        if word == "(":
            if ")" not in statement[index:]:
                raise RailError(f"{path}: a '(' of {net} is not closed")
            close = statement.index(")", index)
            if wire is not None:
                wire.points.append(point(statement[index + 1:close], wire.points, net, path))
            index = close + 1

        # a new wire
        elif word == "NEW" or (word == "+" and following in ROUTING + ("SHIELD",)):
            start = index + 1 if word == "NEW" else index + (3 if following == "SHIELD" else 2)
            if len(statement) < start + 2:
                raise RailError(f"{path}: a wire of {net} has no layer and width")
            layer = statement[start]
            wire = Wire(layer, integer(statement[start + 1], f"the width of a {layer} wire of {net}", path))
            found.append(wire)
            index = start + 2

        elif word == "+" and wire is not None and following in WIRE_OPTIONS:
            if len(statement) < index + 3:
                raise RailError(f"{path}: '+ {following}' of {net} has no value")
            if following == "SHAPE":
                wire.shape = statement[index + 2]
            index += 3

        # any other attribute ends the routing
        elif word == "+":
            if following in GEOMETRY and statement[index + 2:index + 3] in ([RAIL_LAYER], [STRAP_LAYER]):
                raise RailError(f"{path}: {net} has a {following} on {statement[index + 2]}, "
                                f"which the check does not know")
            wire = None
            index += 1
            while index < len(statement) and statement[index] != "+":
                index += 1

        # a via at the last point, with any orientation or array after its name
        elif wire is not None and wire.points:
            if wire.via is None:
                wire.via = word
            index += 1
        else:
            raise RailError(f"{path}: the routing of {net} is not understood at '{word}'")
    return found


def read_grid(def_path):
    """Metal1 follow-pin rails and Metal4 straps of VDD and VSS from SPECIALNETS, in DEF units."""
    words = from_taps(taps.def_tokens, def_path)
    units = from_taps(taps.def_units, words, def_path)
    rails, straps, seen = [], [], set()
    for statement in from_taps(taps.def_section, words, "SPECIALNETS", def_path):
        if len(statement) < 2 or statement[0] != "-":
            raise RailError(f"{def_path}: special net statement not understood: {' '.join(statement[:6])}")
        net = statement[1]
        if net not in NETS:
            continue
        if net in seen:
            raise RailError(f"{def_path}: SPECIALNETS holds {net} twice")
        seen.add(net)

        for wire in wires(statement, def_path):
            if wire.layer not in (RAIL_LAYER, STRAP_LAYER):
                continue
            if wire.via is not None:
                if len(wire.points) != 1:
                    raise RailError(f"{def_path}: a {wire.layer} wire of {net} runs through via {wire.via}, "
                                    f"which the check does not know")
                continue
            shown = f"{wire.layer} {wire.width} + SHAPE {wire.shape} {wire.points}"
            if len(wire.points) != 2 or wire.width == 0:
                raise RailError(f"{def_path}: a {wire.layer} wire of {net} is not one straight piece: {shown}")
            (x0, y0), (x1, y1) = wire.points
            if wire.layer == RAIL_LAYER:
                if wire.shape != "FOLLOWPIN" or y0 != y1 or x0 == x1:
                    raise RailError(f"{def_path}: {net} has a Metal1 wire that is not a horizontal "
                                    f"follow-pin rail: {shown}")
                rails.append(Rail(net, y0, wire.width, min(x0, x1), max(x0, x1)))
            else:
                if wire.shape != "STRIPE" or x0 != x1:
                    raise RailError(f"{def_path}: {net} has a Metal4 wire that is not a vertical "
                                    f"stripe: {shown}")
                straps.append(Strap(net, x0, wire.width, min(y0, y1), max(y0, y1)))

    for net in NETS:
        if not any(rail.net == net for rail in rails):
            raise RailError(f"{def_path} has no {RAIL_LAYER} follow-pin rail of {net}")
        if not any(strap.net == net for strap in straps):
            raise RailError(f"{def_path} has no {STRAP_LAYER} strap of {net}")

    # one wire per rail, so that no segment is split between two wires
    rails.sort(key=lambda rail: (rail.y, rail.net, rail.left))
    for before, after in zip(rails, rails[1:]):
        if (before.net, before.y) == (after.net, after.y) and after.left <= before.right:
            raise RailError(f"{def_path}: two rails of {after.net} at y = {um(after.y, units)} um touch or overlap")
    straps.sort(key=lambda strap: (strap.net, strap.x, strap.bottom))
    return Grid(units, tuple(rails), tuple(straps))


def row_edges(rows, heights, units, def_path):
    """{bottom of a row: (its orientation, its top)} in DEF units."""
    found = {}
    for row in rows:
        if row.site not in heights:
            raise RailError(f"{def_path}: no LEF defines site {row.site} of row {row.name}")
        top = row.y + from_taps(taps.units_of, heights[row.site], units, f"the height of site {row.site}")
        orient, known = found.setdefault(row.y, (row.orient, top))
        if (orient in VSS_BELOW) != (row.orient in VSS_BELOW) or known != top:
            raise RailError(f"{def_path}: the rows at y = {um(row.y, units)} um differ in orientation or height")
    return found


def feeds(rail, straps, units):
    """{x: half width} of the straps of the rail's own net that cross it."""
    found = {}
    for strap in straps:
        if strap.net == rail.net and rail.left <= strap.x <= rail.right and strap.bottom <= rail.y <= strap.top:
            found[strap.x] = max(found.get(strap.x, 0), Fraction(strap.width, 2))
    if not found:
        raise RailError(f"no {STRAP_LAYER} strap of {rail.net} crosses the rail at y = {um(rail.y, units)} um")
    return found


def shares(centre, bounds, straps):
    """(segment index, share) of a cell centred at centre on a rail cut at bounds."""
    # a cell whose centre lies under a strap's drawn width is split evenly between the segments beside it
    for x, half in straps.items():
        if abs(centre - x) <= half:
            index = bounds.index(x)
            beside = [i for i in (index - 1, index) if 0 <= i < len(bounds) - 1]
            return [(i, 1 / len(beside)) for i in beside]
    index = min(max(bisect_right(bounds, centre) - 1, 0), len(bounds) - 2)
    return [(index, 1.0)]


def divide(bounds, straps, cells):
    """((x, current), ...) that the straps at the ends of each segment feed into it, and {x: current} that each strap
    takes from the rail, for cells given as (centre, current) on a rail cut at bounds."""
    ends = [{x: 0.0 for x in pair if x in straps} for pair in zip(bounds, bounds[1:])]
    under = dict.fromkeys(straps, 0.0)
    for centre, current in cells:
        # a cell whose centre lies under a strap's drawn width draws through the strap's vias and loads neither
        # segment beside it
        strap = next((x for x, half in straps.items() if abs(centre - x) <= half), None)
        if strap is not None:
            under[strap] += current
            continue
        index = min(max(bisect_right(bounds, centre) - 1, 0), len(bounds) - 2)
        left, right = bounds[index], bounds[index + 1]
        fed = ends[index]

        # a divider on the rail's uniform resistance, or the one strap of a segment at the rail's end
        if len(fed) == 1:
            fed[next(iter(fed))] += current
        else:
            fed[left] += current * float(Fraction(right - centre, right - left))
            fed[right] += current * float(Fraction(centre - left, right - left))

    taken = dict(under)
    for fed in ends:
        for x, current in fed.items():
            taken[x] += current
    return [tuple(fed.items()) for fed in ends], taken


def check(def_path, lef_paths, currents, rating, tap=taps.TAP, fill=FILL):
    """Current of each Metal1 rail segment between straps against the rail's rating, fed from one end, and the same
    segments fed from both ends, currents in mA."""
    grid = read_grid(def_path)
    edges = row_edges(read_rows(def_path), read_sites(lef_paths), grid.units, def_path)
    placement = from_taps(taps.read_def, def_path)
    widths = from_taps(taps.read_lef, lef_paths)
    units = grid.units

    # currents against the placement
    placed = {component.name: component for component in placement.components}
    unknown = sorted(name for name in currents if name not in placed)
    if unknown:
        raise RailError(f"{def_path} has no instance {', '.join(unknown)}, for which a current is given")
    silent = sorted(name for name, component in placed.items()
                    if name not in currents and component.master not in (tap, fill))
    if silent:
        raise RailError(f"no current is given for {', '.join(silent)}")
    for name, current in currents.items():
        if not math.isfinite(current):
            raise RailError(f"the current of {name} is {current}")

    # segments of each rail
    cuts, loads, cells = {}, {}, {}
    for rail in grid.rails:
        straps = feeds(rail, grid.straps, units)
        cuts[rail] = (sorted({rail.left, rail.right, *straps}), straps)
        loads[rail] = [0.0] * (len(cuts[rail][0]) - 1)
        cells[rail] = []

    # each cell on the rails at its row's edges
    for name, current in currents.items():
        component = placed[name]
        if component.master not in widths:
            raise RailError(f"component {name}: no LEF defines its master {component.master}")
        if component.y not in edges:
            raise RailError(f"component {name} at y = {um(component.y, units)} um lies on no row")
        orient, top = edges[component.y]
        if (orient in VSS_BELOW) != (component.orient in VSS_BELOW):
            raise RailError(f"component {name} is placed {component.orient} in a row of orientation {orient}")
        width = from_taps(taps.units_of, widths[component.master], units, f"the width of {component.master}")
        centre = Fraction(2 * component.x + width, 2)
        below, above = ("VSS", "VDD") if orient in VSS_BELOW else ("VDD", "VSS")
        for net, y in ((below, component.y), (above, top)):
            rail = next((rail for rail in grid.rails
                         if (rail.net, rail.y) == (net, y) and rail.left <= centre <= rail.right), None)
            if rail is None:
                raise RailError(f"component {name} ({component.master}) has no {net} rail at its row edge, "
                                f"y = {um(y, units)} um")

            # OpenSTA reports a slightly negative total for a tie that does not switch, as its leakage model
            # is negative. Such a cell is counted as drawing nothing so that it never relieves its segment.
            drawn = max(current, 0.0)
            for index, share in shares(centre, *cuts[rail]):
                loads[rail][index] += share * drawn
            cells[rail].append((centre, drawn))

    # segments against the rating
    segments, divisions, stacks = [], [], []
    for rail in grid.rails:
        bounds, straps = cuts[rail]
        y = float(Fraction(rail.y, units))
        limit = float(Fraction(rail.width, units)) * rating
        segments += [Segment(rail.net, y, float(Fraction(left, units)), float(Fraction(right, units)), load, limit)
                     for left, right, load in zip(bounds, bounds[1:], loads[rail])]

        # the same segments fed from both ends
        ends, taken = divide(bounds, straps, cells[rail])
        divisions += [Division(rail.net, y, float(Fraction(left, units)), float(Fraction(right, units)),
                               tuple((float(Fraction(x, units)), current) for x, current in fed), limit)
                      for left, right, fed in zip(bounds, bounds[1:], ends)]
        stacks += [Stack(rail.net, y, float(Fraction(x, units)), current) for x, current in sorted(taken.items())]

    worst = max(segments, key=lambda segment: segment.ratio)
    violations = sorted((segment for segment in segments if segment.current > segment.limit),
                        key=lambda segment: -segment.ratio)

    # A segment between the rail's end and its last strap is fed from that strap alone, whatever the grid's
    # resistances, so only segments between two straps test the divider.
    between = [division for division in divisions if len(division.ends) == 2]
    worst_division = max(between, key=lambda division: division.ratio) if between else None
    return Result(rating, tuple(segments), worst, tuple(violations), tuple(divisions), worst_division,
                  tuple(stacks))
