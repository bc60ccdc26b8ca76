import math
import re
from dataclasses import dataclass
from pathlib import Path

from andrive.layout.rules import KIT, RuleError, kit_root

TECHNOLOGY_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KINDS = ("ROUTING", "CUT")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RatingError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    kind: str
    direction: str
    rating: float
    resistance: float = None
    width: float = None

    @property
    def unit(self):
        return "mA/um" if self.kind == "ROUTING" else "mA per cut"


def statements(text):
    """Each LAYER block of a technology LEF as (name, its statements), in the file's order."""
    blocks, name, body = [], None, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if name is None:
            if words[0] == "LAYER" and len(words) == 2:
                name, body = words[1], []
            continue
        if words == ["END", name]:
            blocks.append((name, body))
            name = None
            continue
        body.append((number, line))
    if name is not None:
        raise RatingError(f"layer {name} has no END")
    return blocks


def value(name, what, line, number, path, pattern):
    match = re.fullmatch(pattern, line)
    if not match:
        raise RatingError(f"{path}:{number}: {what} of {name} is not understood: {line}")
    found = float(match.group(1))
    if not math.isfinite(found) or found <= 0:
        raise RatingError(f"{path}:{number}: {what} of {name} is {found:g}")
    return found


def layer(name, body, path):
    kind = direction = rating = resistance = width = None
    for number, line in body:
        words = line.rstrip(";").split()
        if words[0] == "TYPE":
            kind = words[1] if len(words) == 2 else None
        elif words[0] == "DIRECTION":
            direction = words[1] if len(words) == 2 else None
        elif words[0] == "DCCURRENTDENSITY":
            if rating is not None:
                raise RatingError(f"{path}:{number}: layer {name} gives DCCURRENTDENSITY twice")
            rating = value(name, "DCCURRENTDENSITY", line, number, path, rf"DCCURRENTDENSITY\s+AVERAGE\s+({NUMBER})\s*;")
        elif words[0] == "RESISTANCE":
            if resistance is not None:
                raise RatingError(f"{path}:{number}: layer {name} gives RESISTANCE twice")
            resistance = value(name, "RESISTANCE", line, number, path, rf"RESISTANCE\s+(?:RPERSQ\s+)?({NUMBER})\s*;")

        # a WIDTH row of a spacing table has more than one value and no semicolon
        elif words[0] == "WIDTH" and re.fullmatch(rf"WIDTH\s+({NUMBER})\s*;", line):
            width = value(name, "WIDTH", line, number, path, rf"WIDTH\s+({NUMBER})\s*;")
    return Layer(name, kind, direction, rating, resistance, width)


def read(path):
    """{name: Layer} of every routing and cut layer of a technology LEF, bottom up."""
    path = Path(path)
    if not path.is_file():
        raise RatingError(f"technology LEF {path} does not exist")
    found = {}
    for name, body in statements(path.read_text()):
        entry = layer(name, body, path)
        if entry.kind not in KINDS:
            continue
        if name in found:
            raise RatingError(f"{path} defines layer {name} twice")
        found[name] = entry
    if not found:
        raise RatingError(f"{path} defines no routing or cut layer")
    return found


def from_kit(kit=KIT, pdk_root=None):
    try:
        root = kit_root(kit, pdk_root)
    except RuleError as error:
        raise RatingError(str(error)) from error
    return read(root / TECHNOLOGY_LEF)


def given(layers, name, field, statement):
    if name not in layers:
        raise RatingError(f"the technology LEF has no routing or cut layer {name}")
    found = getattr(layers[name], field)
    if found is None:
        raise RatingError(f"the technology LEF gives no {statement} for {name}")
    return found


def rating(layers, name):
    """A layer's DC current rating, in mA per um of width for a metal and mA per cut for a via."""
    return given(layers, name, "rating", "DCCURRENTDENSITY")


def resistance(layers, name):
    """A layer's resistance, in ohm per square for a metal and ohm per cut for a via."""
    return given(layers, name, "resistance", "RESISTANCE")


def cut_between(layers, lower, upper):
    """The cut layer that joins two routing layers that lie next to each other."""
    names = list(layers)
    for name in (lower, upper):
        if name not in layers or layers[name].kind != "ROUTING":
            raise RatingError(f"{name} is not a routing layer of the technology LEF")
    bottom, top = sorted((names.index(lower), names.index(upper)))
    between = names[bottom + 1:top]
    if len(between) != 1 or layers[between[0]].kind != "CUT":
        raise RatingError(f"{lower} and {upper} are not joined by one cut layer")
    return between[0]


@dataclass(frozen=True)
class CutRule:
    name: str
    width: float
    spacing: float
    adjacent_spacing: float
    enclosure: float
    below: float = None
    above: float = None

    def across(self, length, dense, enclosure=None):
        """Cuts in a line across `length` of metal, at the spacing of a dense array or a single line."""
        spacing = self.adjacent_spacing if dense else self.spacing
        enclosure = self.enclosure if enclosure is None else enclosure
        return max(0, math.floor(round((length - 2 * enclosure + spacing) / (self.width + spacing), 6)))

    def array(self, width, height, enclosures=(None, None)):
        """Cuts in a width x height overlap, with the adjacent-cut spacing wherever the array has two rows and
        two columns, since a corner cut then has three neighbours."""
        columns, rows = self.across(width, False, enclosures[0]), self.across(height, False, enclosures[1])
        if columns >= 2 and rows >= 2:
            columns, rows = self.across(width, True, enclosures[0]), self.across(height, True, enclosures[1])
        return columns * rows

    def crossing(self, lower_width, upper_width):
        """Cuts where a strap of the lower metal crosses one of the upper metal at right angles. Each metal
        encloses the cuts by its own enclosure across its width and runs on past them along its length."""
        return self.array(upper_width, lower_width, (self.above, self.below))


def cut_rule(path, name):
    """Cut width, spacings and the larger metal enclosure of a cut layer of a technology LEF."""
    path = Path(path)
    if not path.is_file():
        raise RatingError(f"technology LEF {path} does not exist")
    text = path.read_text()
    bodies = [body for found, body in statements(text) if found == name]
    if len(bodies) != 1:
        raise RatingError(f"{path} defines cut layer {name} {len(bodies)} times")
    width = spacing = adjacent = None
    enclosures, sides = [], {"BELOW": [], "ABOVE": []}
    for number, line in bodies[0]:
        words = line.rstrip(";").split()
        try:
            if words[0] == "WIDTH":
                width = float(words[1])
            elif words[0] == "SPACING" and len(words) == 2:
                spacing = float(words[1])
            elif words[0] == "SPACING" and "ADJACENTCUTS" in words:
                adjacent = float(words[1])
            elif words[0] == "ENCLOSURE":
                values = [float(word) for word in words[1:] if word not in ("BELOW", "ABOVE")]
                enclosures += values
                for side in sides:
                    if side in words or not {"BELOW", "ABOVE"} & set(words):
                        sides[side] += values
        except (IndexError, ValueError):
            raise RatingError(f"{path}:{number}: {name} rule not understood: {line}") from None

    # a cut layer without WIDTH takes the cut of its default vias
    if width is None:
        sizes = set()
        for via in re.findall(r"^\s*VIA\s+\S+\s+DEFAULT\s*$(.*?)^\s*END\s", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
            for cut in re.findall(rf"^\s*LAYER\s+{re.escape(name)}\s*;\s*RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})",
                                  via, re.MULTILINE):
                x0, y0, x1, y1 = map(float, cut)
                sizes.add((round(x1 - x0, 6), round(y1 - y0, 6)))
        if len(sizes) != 1 or len({*next(iter(sizes))}) != 1:
            raise RatingError(f"{path} gives {name} no WIDTH and no single square cut in its default vias")
        width = next(iter(sizes))[0]
    if spacing is None or not enclosures:
        raise RatingError(f"{path} gives {name} no SPACING or no ENCLOSURE")
    return CutRule(name, width, spacing, adjacent if adjacent is not None else spacing, max(enclosures),
                   max(sides["BELOW"]) if sides["BELOW"] else max(enclosures),
                   max(sides["ABOVE"]) if sides["ABOVE"] else max(enclosures))
