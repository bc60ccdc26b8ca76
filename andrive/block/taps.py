import argparse
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

from andrive.layout import lef

LIMIT = 20.0
TAP = "hvtap"
ACTIVE = "Activ.drawing"
KEEP_X = ("N", "FS")
MIRROR_X = ("FN", "S")
PLACEMENTS = ("PLACED", "FIXED")
IGNORED = ("SOURCE", "WEIGHT")
TOKEN = re.compile(r"[();]|[^\s();]+")


class TapError(ValueError):
    pass


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class Placement:
    units: int
    components: tuple


@dataclass(frozen=True)
class Finding:
    component: str
    master: str
    row: float
    distance: float


@dataclass(frozen=True)
class Result:
    limit: float
    judged: int
    worst: Finding
    violations: tuple

    @property
    def passed(self):
        return not self.violations


def def_tokens(path):
    path = Path(path)
    if not path.is_file():
        raise TapError(f"DEF {path} does not exist")
    return TOKEN.findall(re.sub(r"#[^\n]*", "", path.read_text()))


def def_section(words, name, path):
    """Statements between 'name n ;' and 'END name', each as a list of words."""
    starts = [i for i, word in enumerate(words) if word == name and (i == 0 or words[i - 1] != "END")]
    if not starts:
        raise TapError(f"{path} has no {name} section")
    if len(starts) > 1:
        raise TapError(f"{path} has {len(starts)} {name} sections")
    start = starts[0]
    header = words[start:start + 3]
    if len(header) != 3 or not header[1].isdigit() or header[2] != ";":
        raise TapError(f"{path}: the {name} header is not '{name} n ;': {' '.join(header)}")
    ends = [i for i in range(start + 3, len(words) - 1) if words[i:i + 2] == ["END", name]]
    if not ends:
        raise TapError(f"{path}: the {name} section has no END {name}")

    statements, statement = [], []
    for word in words[start + 3:ends[0]]:
        if word == ";":
            statements.append(statement)
            statement = []
        else:
            statement.append(word)
    if statement:
        raise TapError(f"{path}: the last statement of {name} has no ';': {' '.join(statement)}")
    if len(statements) != int(header[1]):
        raise TapError(f"{path}: the {name} header gives {header[1]} statements, the section holds {len(statements)}")
    return statements


def read_def(path):
    """Units and placed components of a DEF, in its database units."""
    tokens = def_tokens(path)
    units = def_units(tokens, path)
    components = tuple(component(words, path) for words in def_section(tokens, "COMPONENTS", path))
    return Placement(units, components)


def def_units(tokens, path):
    for i, word in enumerate(tokens):
        if word == "UNITS":
            words = tokens[i:i + 5]
            if words[1:3] != ["DISTANCE", "MICRONS"] or len(words) < 5 or not words[3].isdigit() or words[4] != ";":
                raise TapError(f"{path}: the units are not 'UNITS DISTANCE MICRONS n ;': {' '.join(words)}")
            return int(words[3])
    raise TapError(f"{path} has no UNITS DISTANCE MICRONS statement")


def component(words, path):
    shown = " ".join(words)
    if len(words) < 3 or words[0] != "-" or words[1] == "+" or words[2] == "+":
        raise TapError(f"{path}: component statement not understood: {shown}")
    name, master, rest = words[1], words[2], words[3:]
    if rest and rest[0] != "+":
        raise TapError(f"{path}: component statement not understood: {shown}")

    # attributes, each starting with +
    attributes = []
    for word in rest:
        if word == "+":
            attributes.append([])
        else:
            attributes[-1].append(word)
    place = None
    for attribute in attributes:
        keyword = attribute[0] if attribute else ""
        if keyword in IGNORED:
            continue
        if keyword == "UNPLACED":
            raise TapError(f"{path}: component {name} is UNPLACED")
        if keyword not in PLACEMENTS:
            raise TapError(f"{path}: attribute '+ {' '.join(attribute)}' of component {name} is not understood")
        if place is not None:
            raise TapError(f"{path}: component {name} is placed twice")
        if len(attribute) != 6 or attribute[1] != "(" or attribute[4] != ")":
            raise TapError(f"{path}: the placement of component {name} is not '( X Y ) ORIENT': {shown}")
        try:
            x, y = int(attribute[2]), int(attribute[3])
        except ValueError:
            raise TapError(f"{path}: the placement of component {name} has no integer X and Y: {shown}") from None
        if attribute[5] not in KEEP_X + MIRROR_X:
            raise TapError(f"{path}: component {name} has orientation {attribute[5]}, which no row cell takes")
        place = (x, y, attribute[5])
    if place is None:
        raise TapError(f"{path}: component {name} is not placed")
    return Component(name, master, *place)


def read_sizes(paths, keyword="MACRO"):
    """{name: (width, height) in um} of each MACRO or SITE that the LEF files define."""
    sizes, source = {}, {}
    what = keyword.lower()
    for path in map(Path, paths):
        if not path.is_file():
            raise TapError(f"LEF {path} does not exist")
        name = size = None
        for line in path.read_text().splitlines():
            words = line.split("#")[0].replace(";", " ; ").split()

            # a MACRO names its site as 'SITE name ;', which is not a definition
            if words[:1] == [keyword] and len(words) == 2:
                name, size = words[1], None
            elif name is None:
                continue
            elif words == ["END", name]:
                if size is None:
                    raise TapError(f"{path}: {what} {name} has no SIZE")
                if name in sizes:
                    raise TapError(f"{what} {name} is in both {source[name]} and {path}")
                sizes[name], source[name] = size, path
                name = None
            elif words[:1] == ["SIZE"]:
                if len(words) != 5 or words[2] != "BY":
                    raise TapError(f"{path}: the SIZE of {what} {name} is not 'SIZE w BY h ;'")
                size = (decimal(words[1], f"{path}: the width of {what} {name}"),
                        decimal(words[3], f"{path}: the height of {what} {name}"))
            elif words[:1] == ["ORIGIN"] and keyword == "MACRO":
                # the GDS origin is taken as the cell's lower-left corner
                if len(words) != 4 or any(decimal(word, f"{path}: the ORIGIN of {name}") for word in words[1:3]):
                    raise TapError(f"{path}: macro {name} needs ORIGIN 0 0")
        if name is not None:
            raise TapError(f"{path}: {what} {name} has no END")
    return sizes


def read_lef(paths):
    """{macro: width in um} from the SIZE of each MACRO in the LEF files."""
    return {macro: width for macro, (width, _) in read_sizes(paths).items()}


def decimal(text, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise TapError(f"{what} is not a number: {text}") from None
    if not value.is_finite():
        raise TapError(f"{what} is not a number: {text}")
    return value


def read_gds(paths):
    """{top cell: (left, right) of its Activ drawing in um, or None where it has none}."""
    extents, source = {}, {}
    for path in map(Path, paths):
        if not path.is_file():
            raise TapError(f"GDS {path} does not exist")
        try:
            layout, top = lef.read(path)
        except (RuntimeError, ValueError) as error:
            raise TapError(f"GDS {path} cannot be read: {error}") from error
        if top.name in extents:
            raise TapError(f"cell {top.name} is in both {source[top.name]} and {path}")
        active = lef.region(layout, top, ACTIVE)
        if active.is_empty():
            extents[top.name] = None
        else:
            box = active.bbox()
            dbu = Decimal(repr(layout.dbu))
            extents[top.name] = (box.left * dbu, box.right * dbu)
        source[top.name] = path
    return extents


def units_of(value, units, what):
    scaled = Decimal(value) * units
    if scaled != scaled.to_integral_value():
        raise TapError(f"{what} ({value} um) is off the DEF grid of 1/{units} um")
    return int(scaled)


def interval(component, width, extent, units):
    """Active x-interval of a placed component in DEF units."""
    left, right = (units_of(value, units, f"the active extent of {component.master}") for value in extent)
    if component.orient in MIRROR_X:
        size = units_of(width, units, f"the width of {component.master}")
        left, right = size - right, size - left
    return component.x + left, component.x + right


def merged(spans):
    joined = []
    for left, right in sorted(spans):
        if joined and left <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], right))
        else:
            joined.append((left, right))
    return joined


def reach(low, high, spans):
    """Largest distance from a point of [low, high] to the nearest of the merged spans."""
    if not spans:
        return math.inf

    def nearest(x):
        return min(max(left - x, x - right, 0) for left, right in spans)

    # the distance peaks at the ends of the interval or midway between two taps
    found = max(nearest(low), nearest(high))
    for (_, right), (left, _) in zip(spans, spans[1:]):
        if low <= Fraction(left + right, 2) <= high:
            found = max(found, Fraction(left - right, 2))
    return found


def check(def_path, lef_paths, gds_paths, limit=LIMIT, tap=TAP):
    placement = read_def(def_path)
    widths = read_lef(lef_paths)
    extents = read_gds(gds_paths)
    units = placement.units
    if tap not in widths:
        raise TapError(f"the LEFs have no tap macro {tap}")

    # active intervals, taps by row
    judged, taps = [], {}
    for placed in placement.components:
        if placed.master not in widths:
            raise TapError(f"component {placed.name}: no LEF defines its master {placed.master}")
        if placed.master not in extents:
            raise TapError(f"component {placed.name}: no GDS holds its master {placed.master}")
        extent = extents[placed.master]
        if extent is None:
            if placed.master == tap:
                raise TapError(f"the tap {tap} has no {ACTIVE}")
            continue
        span = interval(placed, widths[placed.master], extent, units)
        if placed.master == tap:
            taps.setdefault(placed.y, []).append(span)
        else:
            judged.append((placed, span))
    if not judged:
        raise TapError(f"{def_path}: no placed component other than a tap has active area, so nothing is checked")
    rows = {y: merged(spans) for y, spans in taps.items()}

    # distances in DEF units
    found = []
    for placed, (low, high) in judged:
        distance = reach(low, high, rows.get(placed.y, []))
        um = math.inf if distance == math.inf else float(Fraction(distance) / units)
        found.append((distance, Finding(placed.name, placed.master, float(Fraction(placed.y, units)), um)))
    bound = Fraction(str(limit)) * units
    worst = max(found, key=lambda pair: pair[0])[1]
    beyond = sorted((pair for pair in found if pair[0] > bound), key=lambda pair: -pair[0])
    return Result(limit, len(found), worst, tuple(finding for _, finding in beyond))


def show(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def describe(finding):
    where = f"{finding.component} ({finding.master}) in the row at y = {show(finding.row)} um"
    if finding.distance == math.inf:
        return f"{where} has no tap in its row"
    return f"{where} is {show(finding.distance)} um from a tap"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.block.taps",
                                     description="distance from active area to a tap along each row (LU.a, LU.b)")
    parser.add_argument("def_path", metavar="DEF", help="placed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files of the placed masters")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS files of the placed masters")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"largest distance in um (default {show(LIMIT)})")
    parser.add_argument("--tap", default=TAP, help=f"tap master (default {TAP})")
    args = parser.parse_args(argv)
    try:
        result = check(args.def_path, args.lef, args.gds, args.limit, args.tap)
    except ValueError as error:
        print(f"tap distance not checked: {error}", file=sys.stderr)
        return 1
    for finding in result.violations:
        print(f"{describe(finding)}, beyond {show(result.limit)} um")
    verdict = "pass" if result.passed else f"{len(result.violations)} beyond the limit"
    print(f"worst of {result.judged}: {describe(result.worst)}, limit {show(result.limit)} um, {verdict}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
