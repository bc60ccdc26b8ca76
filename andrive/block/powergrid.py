import csv
import math
import re
from collections import defaultdict
from dataclasses import dataclass

from andrive.block import ratings
from andrive.char.views import ViewError, max_capacitance
from andrive.layout import catalogue

NETS = ("VDD", "VSS")
EM_HEADER = ["Node0 Layer", "Node0 X location", "Node0 Y location", "Node1 Layer", "Node1 X location",
             "Node1 Y location", "Current"]
IR_DROP = re.compile(r"^Worstcase IR drop\s*:\s*(\S+) V$")
IR_NET = re.compile(r"^Net\s*:\s*(\S+)$")
RESISTANCE = re.compile(r"^\s+(\w+): (\S+) Ohm per (?:square|cut)$")
GRID_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
               "TopMetal1")
TOLERANCE = 1e-4

SOURCES = """# The block's pins span whole straps, which the analysis would take as ideal sources. The parent is taken to feed
# each TopMetal1 strap at the block's two edges, and between them wherever its TopMetal2 crosses, every {crossing} um.
set block [ord::get_db_block]
foreach {{name voltage file}} {{{feeds}}} {{
  set out [open $file w]
  foreach swire [[$block findNet $name] getSWires] {{
    foreach box [$swire getWires] {{
      if {{[$box isVia] || [[$box getTechLayer] getName] ne "{top}"}} {{
        continue
      }}
      set units [$block getDbUnitsPerMicron]
      set width [$box getDX]
      set x [expr {{([$box xMin] + [$box xMax]) / 2.0 / $units}}]
      set bottom [expr {{[$box yMin] + $width / 2.0}}]
      set length [expr {{[$box yMax] - $width / 2.0 - $bottom}}]
      set count [expr {{max(1, int(ceil($length / ({crossing} * $units))))}}]
      for {{set index 0}} {{$index <= $count}} {{incr index}} {{
        set y [expr {{($bottom + $length * $index / $count) / double($units)}}]
        puts $out "$x,$y,[expr {{$width / double($units)}}],$voltage"
      }}
    }}
  }}
  close $out
}}
"""

SESSION = """read_db {odb}
read_liberty {liberty}

# design point: every net toggles up and down once each period, and every driver carries its max_capacitance
set_power_activity -global -density {density} -duty 0.5
set_power_activity -input -density {density} -duty 0.5
{loads}

puts "== power"
report_power -instances [get_cells *] -digits 6

puts "== grid"
set block [ord::get_db_block]
puts "units [$block getDbUnitsPerMicron]"
foreach name {{{nets}}} {{
  set net [$block findNet $name]
  if {{$net eq "NULL"}} {{
    puts "missing $name"
    continue
  }}
  foreach swire [$net getSWires] {{
    foreach box [$swire getWires] {{
      if {{![$box isVia]}} {{
        puts "shape $name [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        continue
      }}
      set via [$box getBlockVia]
      if {{$via eq "NULL"}} {{
        set via [$box getTechVia]
      }}
      set cuts {{}}
      foreach shape [$via getBoxes] {{
        if {{[[$shape getTechLayer] getType] eq "CUT"}} {{
          lappend cuts [[$shape getTechLayer] getName]
        }}
      }}
      puts "via $name [lsort -unique $cuts] [llength $cuts] [[$via getBottomLayer] getName] [[$via getTopLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }}
  }}
}}

{sources}
# the kit's own sheet and cut resistances, where the database holds the flow's fit for signal wires
{resistances}
set_debug_level PSM resistance 1

puts "== analysis"
set_pdnsim_net_voltage -net VDD -voltage {vdd}
set_pdnsim_net_voltage -net VSS -voltage 0
{analyses}
puts "== end"
"""


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    left: float
    bottom: float
    right: float
    top: float

    def holds(self, point):
        x, y = point
        return (self.left - TOLERANCE <= x <= self.right + TOLERANCE
                and self.bottom - TOLERANCE <= y <= self.top + TOLERANCE)

    def meets(self, first, second):
        """Whether the box overlaps the rectangle spanned by two points. The analysis joins a via's two layers at
        the nodes nearest to it, which may lie beside its box, as at a TopVia1 crossing near a Metal4 strap."""
        (x0, y0), (x1, y1) = first, second
        return (self.left - TOLERANCE <= max(x0, x1) and min(x0, x1) <= self.right + TOLERANCE
                and self.bottom - TOLERANCE <= max(y0, y1) and min(y0, y1) <= self.top + TOLERANCE)


@dataclass(frozen=True)
class Via:
    net: str
    cut: str
    cuts: int
    bottom_layer: str
    top_layer: str
    box: Shape


@dataclass(frozen=True)
class Layout:
    shapes: tuple
    vias: tuple


@dataclass(frozen=True)
class Branch:
    net: str
    layers: tuple
    points: tuple
    current: float


@dataclass(frozen=True)
class Finding:
    net: str
    kind: str
    layer: str
    where: str
    current: float
    limit: float
    size: float

    @property
    def ratio(self):
        return self.current / self.limit

    @property
    def density(self):
        return self.current / self.size


@dataclass(frozen=True)
class Judgement:
    findings: tuple
    drops: dict

    @property
    def violations(self):
        return tuple(sorted((finding for finding in self.findings if finding.current > finding.limit),
                            key=lambda finding: -finding.ratio))

    @property
    def passed(self):
        return not self.violations

    def worst(self, kind, layer=None):
        chosen = [finding for finding in self.findings
                  if finding.kind == kind and (layer is None or finding.layer == layer)]
        if not chosen:
            raise GridError(f"the analysis gives no {kind} branch{' on ' + layer if layer else ''}")
        return max(chosen, key=lambda finding: finding.ratio)

    def layers(self, kind):
        return sorted({finding.layer for finding in self.findings if finding.kind == kind})


def design_point(instances, library, tie_kinds=("tie",), driver_kinds=("chain", "flop")):
    """Tcl that loads each driver's output net with its max_capacitance and holds tie outputs still."""
    lines = []
    for name, master in sorted(instances.items()):
        recipe = catalogue.BY_NAME.get(master)
        if recipe is None:
            raise GridError(f"instance {name} is a {master}, which the catalogue lacks")
        if recipe.kind in tie_kinds:
            lines.append(f"set_power_activity -pins [get_pins {{{name}/*}}] -density 0")
            continue
        if not recipe.outputs or recipe.kind not in driver_kinds:
            continue
        try:
            load = max_capacitance(library, recipe)
        except ViewError as error:
            raise GridError(str(error)) from error
        pin = f"{name}/{recipe.outputs[0]}"
        lines.append(f"set_load -subtract_pin_load {load:.6g} [get_nets -of_objects [get_pins {{{pin}}}]]")
    if not lines:
        raise GridError("no instance drives a load")
    return "\n".join(lines)


def resistances(layers):
    """set_layer_rc lines for every metal and via that the technology LEF gives a resistance, in kohm."""
    lines = []
    for layer in layers.values():
        if layer.resistance is None or layer.name == "Cont":
            continue
        if layer.kind == "ROUTING":
            if layer.width is None:
                raise GridError(f"the technology LEF gives {layer.name} no WIDTH")
            lines.append(f"set_layer_rc -layer {layer.name} -resistance {layer.resistance / layer.width / 1000:.9g}")
        else:
            lines.append(f"set_layer_rc -via {layer.name} -resistance {layer.resistance / 1000:.9g}")
    return "\n".join(lines)


def session(odb, liberty, loads, vdd, files, period, top, crossing, layers):
    """Tcl of the analysis. `files` maps each net to the paths of its EM output and its source locations, and the
    parent feeds each strap of layer `top` at its ends and at most every `crossing` um between them."""
    analyses = "\n".join(f"analyze_power_grid -net {net} -vsrc {files[net][1]} -enable_em -em_outfile {files[net][0]}"
                         for net in NETS)
    return SESSION.format(odb=odb, liberty=liberty, loads=loads, density=f"{2 / period:g}",
                          nets=" ".join(NETS), vdd=f"{vdd:g}", analyses=analyses,
                          sources=sources({net: files[net][1] for net in NETS}, vdd, top, crossing),
                          resistances=resistances(layers))


def sources(paths, vdd, top, crossing):
    """Tcl that writes the source locations of each net to its path in `paths`."""
    feeds = " ".join(f"{net} {vdd if net == 'VDD' else 0:g} {paths[net]}" for net in NETS)
    return SOURCES.format(feeds=feeds, top=top, crossing=f"{crossing:g}")


def split(text, what):
    """Lines under each '== name' heading of a tool's report."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise GridError(f"the {what} prints section {name!r} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def sections(text):
    found = split(text, "grid session")
    for required in ("power", "grid", "analysis", "end"):
        if required not in found:
            raise GridError(f"the grid session stopped before section {required!r}")
    for line in text.splitlines():
        if line.startswith(("Error", "[ERROR", "[WARNING")):
            raise GridError(f"the grid session reported: {line}")
    return found


def read_layout(lines):
    """Supply shapes and vias that the session dumped, in um."""
    units, shapes, vias = None, [], []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "missing":
            raise GridError(f"the routed block has no net {' '.join(words[1:])}")
        if words[0] != "units" and units is None:
            raise GridError("the grid dump gives no database units before its shapes")
        try:
            if words[0] == "units" and len(words) == 2 and int(words[1]) > 0:
                units = int(words[1])
            elif words[0] == "shape" and len(words) == 7:
                shapes.append(Shape(words[1], words[2], *(int(word) / units for word in words[3:])))
            elif words[0] == "via" and len(words) == 10:
                box = Shape(words[1], words[5], *(int(word) / units for word in words[6:]))
                vias.append(Via(words[1], words[2], int(words[3]), words[4], words[5], box))
            else:
                raise ValueError
        except ValueError:
            raise GridError(f"grid dump line not understood: {line}") from None
    for net in NETS:
        if not any(shape.net == net for shape in shapes):
            raise GridError(f"the grid dump holds no shape of {net}")
    return Layout(tuple(shapes), tuple(vias))


def read_em(path, net, layers):
    """Branches of one net from analyze_power_grid's EM file, currents in mA."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise GridError(f"EM file of {net} not read: {error}") from error
    if not rows or rows[0] != EM_HEADER:
        raise GridError(f"{path} does not begin with analyze_power_grid's EM header")
    branches = []
    for number, row in enumerate(rows[1:], 2):
        try:
            if len(row) != 7 or any(layers.get(name) is None or layers[name].kind != "ROUTING"
                                    for name in (row[0], row[3])):
                raise ValueError
            values = [float(value) for value in (*row[1:3], *row[4:7])]
            if not all(map(math.isfinite, values)) or values[4] < 0:
                raise ValueError
        except ValueError:
            raise GridError(f"{path}:{number}: EM line not understood: {','.join(row)}") from None
        branches.append(Branch(net, (row[0], row[3]), ((values[0], values[1]), (values[2], values[3])),
                               values[4] * 1000))
    if not branches:
        raise GridError(f"{path} holds no branch")
    return branches


def read_drops(lines):
    """{net: worst static IR drop in V} from analyze_power_grid's IR reports."""
    drops, net = {}, None
    for line in lines:
        line = line.strip()
        match = IR_NET.match(line)
        if match:
            net = match.group(1)
            continue
        match = IR_DROP.match(line)
        if match:
            if net is None or net in drops:
                raise GridError(f"IR report line without its own net: {line}")
            try:
                drops[net] = float(match.group(1))
                if not math.isfinite(drops[net]):
                    raise ValueError
            except ValueError:
                raise GridError(f"IR drop not understood: {line}") from None
            net = None
    for net in NETS:
        if net not in drops:
            raise GridError(f"the analysis gives no IR drop for {net}")
    return drops


def check_resistances(lines, layers):
    """Every resistance that the analysis prints for a metal or via of the grid must be the kit's own."""
    found = {}
    for line in lines:
        match = RESISTANCE.match(line)
        if match:
            found.setdefault(match.group(1), set()).add(float(match.group(2)))
    for name in GRID_LAYERS:
        kit = ratings.resistance(layers, name)
        if name not in found:
            raise GridError(f"the analysis prints no resistance for {name}")
        if any(abs(value - kit) > 1e-6 * kit for value in found[name]):
            raise GridError(f"the analysis takes {name} as {sorted(found[name])} ohm, not the kit's {kit:g}")
    return found


def show(point):
    return f"({point[0]:g}, {point[1]:g})"


def metal(branch, layout, layers, pin_width):
    """A branch within one layer against the widest drawn shape that holds both its ends."""
    layer = branch.layers[0]
    (x0, y0), (x1, y1) = branch.points
    rating = ratings.rating(layers, layer)
    where = f"{show(branch.points[0])} to {show(branch.points[1])}"
    widths = []
    for shape in layout.shapes:
        if shape.net == branch.net and shape.layer == layer and all(map(shape.holds, branch.points)):
            height, width = shape.top - shape.bottom, shape.right - shape.left
            if branch.points[0] == branch.points[1]:
                across = min(height, width)
            else:
                across = height if abs(y1 - y0) <= abs(x1 - x0) else width
            widths.append(round(across, 6))
    if widths:
        return Finding(branch.net, "metal", layer, where, branch.current, max(widths) * rating, max(widths))

    # PSM joins each instance's pin to the grid by a branch from the pin's mean point
    if pin_width is not None and layer == pin_width[0]:
        return Finding(branch.net, "pin", layer, where, branch.current, pin_width[1] * rating, pin_width[1])
    raise GridError(f"{branch.net} branch on {layer} from {where} lies on no drawn shape")


def judge(branches, layout, layers, drops, pin_width=None):
    """Every metal branch and every via of the grid against the technology LEF's ratings.

    A via's current is the sum of its branches in the analysis, against its cuts at the rating per cut.
    `pin_width` is (layer, width) of one cell's rail, which the branches from a cell's pin are judged by."""
    findings = []
    through = defaultdict(float)
    for branch in branches:
        lower, upper = branch.layers
        if lower == upper:
            findings.append(metal(branch, layout, layers, pin_width))
            continue
        cut = ratings.cut_between(layers, lower, upper)
        held = [via for via in layout.vias if via.net == branch.net and via.cut == cut and via.box.meets(*branch.points)]
        if len(held) != 1:
            raise GridError(f"{branch.net} branch through {cut} from {show(branch.points[0])} to "
                            f"{show(branch.points[1])} meets {len(held)} vias of the grid dump, not one")
        through[held[0]] += branch.current
    for via, current in through.items():
        rating = ratings.rating(layers, via.cut)
        where = f"at ({(via.box.left + via.box.right) / 2:g}, {(via.box.bottom + via.box.top) / 2:g})"
        findings.append(Finding(via.net, "via", via.cut, where, current, via.cuts * rating, via.cuts))
    return Judgement(tuple(findings), dict(drops))


def rail_current(branches, layout, net, y, layer="Metal1"):
    """Current that the analysis sends into the rail of `net` at height y through the via stacks on it, in mA.

    The rail joins the rest of the grid through these vias only, so it is the rail's whole load."""
    stacks = [via for via in layout.vias if via.net == net and via.bottom_layer == layer
              and via.box.bottom - TOLERANCE <= y <= via.box.top + TOLERANCE]
    if not stacks:
        raise GridError(f"no via joins the {net} rail at y = {y:g} um to its straps")
    total = 0.0
    for branch in branches:
        if branch.net != net or set(branch.layers) != {layer, stacks[0].top_layer}:
            continue
        ends = dict(zip(branch.layers, branch.points))
        if any(via.box.holds(ends[via.top_layer]) for via in stacks):
            total += branch.current
    return total


def segment_peak(branches, net, y, left, right, layer="Metal1"):
    """Largest current of the analysis in a rail branch between two x on the rail at height y, in mA."""
    found = [branch.current for branch in branches
             if branch.net == net and branch.layers == (layer, layer)
             and all(abs(point[1] - y) <= TOLERANCE and left - TOLERANCE <= point[0] <= right + TOLERANCE
                     for point in branch.points)]
    if not found:
        raise GridError(f"the analysis has no branch on the {net} rail at y = {y:g} um between x = {left:g} "
                        f"and {right:g} um")
    return max(found)
