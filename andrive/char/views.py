from pathlib import Path

from liberty.parser import LibertyParser, LibertyParserError

from andrive.char import decks, liberty, measure
from andrive.char.drive import group_name
from andrive.layout import catalogue, lef

SPECIFY_SLEW = 0.1
SPECIFY_LOAD = 0.02


class ViewError(ValueError):
    pass


def liberty_name(corner):
    return f"andrive_{corner.name}.lib"


def write_liberty(build, corners, header):
    build = Path(build)
    search_corner = measure.corner_of(measure.SEARCH_PROCESS, corners)
    areas = {}
    for recipe in catalogue.CELLS:
        width, height = lef.size(build / "lef" / f"{recipe.name}.lef")
        areas[recipe.name] = round(width * height, 6)
    searches = {recipe.name: measure.load(build, "search", search_corner, recipe) for recipe in measure.timed_cells()}
    written = []
    for corner in corners:
        grids = {recipe.name: measure.load(build, "grid", corner, recipe) for recipe in measure.timed_cells()}
        leakages = {recipe.name: measure.load(build, "leakage", corner, recipe) for recipe in measure.leaky_cells()}
        flops = {recipe.name: flop_records(build, corner, search_corner, recipe) for recipe in measure.flop_cells()}
        text = liberty.library(corner, areas, grids, searches, leakages, header, flops)
        path = build / "lib" / liberty_name(corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def flop_records(build, corner, search_corner, recipe):
    records = {kind: measure.load(build, kind, corner, recipe) for kind in liberty.FLOP_RECORDS if kind != "search"}
    records["search"] = measure.load(build, "search", search_corner, recipe)
    return records


def parse(path, keep=None):
    """The library group of a Liberty file, built only for the cells whose names keep accepts, where it is given."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"Liberty file {path} does not exist")
    try:
        text = path.read_text()
    except OSError as error:
        raise ViewError(f"Liberty file {path} cannot be read: {error}") from error
    except UnicodeDecodeError as error:
        raise ViewError(f"Liberty file {path} is not text: {error}") from error
    parser = LibertyParser()
    if keep is not None:
        parser.set_cell_name_filter(lambda name: keep(str(getattr(name, "value", name))))
    try:
        return parser.parse_liberty(text)
    except LibertyParserError as error:
        raise ViewError(f"Liberty file {path} cannot be parsed: {error}") from error


def find(groups, name, what):
    found = [group for group in groups if group_name(group) == name]
    if len(found) != 1:
        raise ViewError(f"expected one {what} {name}, found {len(found)}")
    return found[0]


def numbers(attribute):
    parts = attribute if isinstance(attribute, list) else [attribute]
    text = ",".join(str(getattr(part, "value", part)) for part in parts)
    return [float(item) for item in text.replace("\\", "").split(",") if item.strip()]


def read_table(timing, name):
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise ViewError(f"expected one {name} table, found {len(tables)}")
    table = tables[0]
    index_1 = numbers(table["index_1"])
    index_2 = numbers(table["index_2"])
    rows = [list(map(float, line)) for line in table.get_array("values")]
    if len(rows) != len(index_1) or any(len(line) != len(index_2) for line in rows):
        raise ViewError(f"table {name} does not match its indices")
    return index_1, index_2, rows


def table_values(timing, name):
    """The index and values of a table of one index."""
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise ViewError(f"expected one {name} table, found {len(tables)}")
    index = numbers(tables[0]["index_1"])
    values = numbers(tables[0]["values"])
    if len(values) != len(index):
        raise ViewError(f"table {name} does not match its index")
    return index, values


def between(index, value):
    if not index[0] <= value <= index[-1]:
        raise ViewError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    for k in range(len(index) - 1):
        if index[k] <= value <= index[k + 1]:
            return k, (value - index[k]) / (index[k + 1] - index[k])
    raise ViewError(f"index {index} is not increasing")


def interpolate(table, slew, load):
    index_1, index_2, rows = table
    i, u = between(index_1, slew)
    j, v = between(index_2, load)
    return blend(rows, i, u, j, v)


def segment(index, value):
    """The step of the index that OpenSTA reads at value, the outer one where value lies beyond the index, and the
    fraction of that step at which value lies."""
    if len(index) < 2 or any(first >= second for first, second in zip(index, index[1:])):
        raise ViewError(f"index {index} is not increasing")
    k = max(0, min(len(index) - 2, sum(1 for point in index[1:-1] if point <= value)))
    return k, (value - index[k]) / (index[k + 1] - index[k])


def extrapolate(table, slew, load):
    """The table at slew and load as OpenSTA reads it, which goes on linearly beyond either index."""
    index_1, index_2, rows = table
    return blend(rows, *segment(index_1, slew), *segment(index_2, load))


def blend(rows, i, u, j, v):
    """The table between rows i and i + 1 and columns j and j + 1, at fractions u and v of each step."""
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def output_group(library, recipe, name):
    """The one group of a kind of a cell's output."""
    cell = find(library.get_groups("cell"), recipe.name, "cell")
    pin = find(cell.get_groups("pin"), recipe.outputs[0], "pin")
    groups = pin.get_groups(name)
    if len(groups) != 1:
        raise ViewError(f"{recipe.name} has {len(groups)} {name} groups, not one")
    return groups[0]


def timing(library, recipe):
    return output_group(library, recipe, "timing")


def internal_power(library, recipe):
    return output_group(library, recipe, "internal_power")


def arc_delays(library, recipe, slew=SPECIFY_SLEW, load=SPECIFY_LOAD):
    arc = timing(library, recipe)
    return tuple(interpolate(read_table(arc, name), slew, load) for name in ("cell_rise", "cell_fall"))


def max_capacitance(library, recipe):
    cell = find(library.get_groups("cell"), recipe.name, "cell")
    pin = find(cell.get_groups("pin"), recipe.outputs[0], "pin")
    value = pin["max_capacitance"]
    if value is None:
        raise ViewError(f"{recipe.name} has no max_capacitance")
    return float(value)


def verilog(recipe, header, delays=None, corner=None):
    signals = [port for port in recipe.ports if port not in ("VDD", "VSS")]
    lines = [f"// {header}", "`timescale 1ns/1ps", "", f"module {recipe.name} ({', '.join(signals)});"]
    lines += [f"  input {port};" for port in recipe.inputs]
    lines += [f"  output {port};" for port in recipe.outputs]
    for port, expression in recipe.function.items():
        if expression in ("0", "1"):
            expression = f"1'b{expression}"
        lines.append(f"  assign {port} = {expression};")
    if delays is not None:
        rise, fall = delays
        lines += ["",
                  f"  // cell_rise and cell_fall of the {corner} Liberty at {SPECIFY_SLEW:g} ns and {SPECIFY_LOAD:g} pF",
                  "  specify",
                  f"    ({recipe.inputs[0]} => {recipe.outputs[0]}) = ({rise:.3f}, {fall:.3f});",
                  "  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def text_of(value):
    return str(getattr(value, "value", value))


def flop_arc(library, recipe, pin, related, timing_type):
    cell = find(library.get_groups("cell"), recipe.name, "cell")
    found = [timing for timing in find(cell.get_groups("pin"), pin, "pin").get_groups("timing")
             if text_of(timing["related_pin"]) == related and text_of(timing["timing_type"]) == timing_type]
    if len(found) != 1:
        raise ViewError(f"{recipe.name} pin {pin} has {len(found)} {timing_type} groups from {related}, not one")
    return found[0]


def pulse_width(library, recipe, pin, name):
    """The one value of a min_pulse_width table of pin: rise_constraint for a high pulse, fall_constraint for a low."""
    arc = flop_arc(library, recipe, pin, pin, "min_pulse_width")
    index, rows = table_values(arc, name)
    if len(index) != 1 or len(rows) != 1:
        raise ViewError(f"{recipe.name} pin {pin} has a {name} of {len(rows)} values, not one")
    return rows[0]


def flop_timing(library, recipe, slew=SPECIFY_SLEW, load=SPECIFY_LOAD):
    """The specify values of a flop: delays at slew and load, each check at slew on both pins and the larger of its
    rise and fall constraint, and the pulse widths."""
    names = decks.roles(recipe)
    clock, data, clear, output = names["clock"], names["data"], names["clear"], recipe.outputs[0]
    edge = flop_arc(library, recipe, output, clock, "rising_edge")
    cleared = flop_arc(library, recipe, output, clear, "clear")

    def check(pin, timing_type, kinds):
        arc = flop_arc(library, recipe, pin, clock, timing_type)
        return max(interpolate(read_table(arc, kind), slew, slew) for kind in kinds)

    return {
        "rise": interpolate(read_table(edge, "cell_rise"), slew, load),
        "fall": interpolate(read_table(edge, "cell_fall"), slew, load),
        "clear": interpolate(read_table(cleared, "cell_fall"), slew, load),
        "setup": check(data, "setup_rising", ("rise_constraint", "fall_constraint")),
        "hold": check(data, "hold_rising", ("rise_constraint", "fall_constraint")),
        "recovery": check(clear, "recovery_rising", ("rise_constraint",)),
        "removal": check(clear, "removal_rising", ("rise_constraint",)),
        "high": pulse_width(library, recipe, clock, "rise_constraint"),
        "low": pulse_width(library, recipe, clock, "fall_constraint"),
        "clear_low": pulse_width(library, recipe, clear, "fall_constraint"),
    }


def flop_verilog(recipe, header, timing, corner):
    names = decks.roles(recipe)
    clock, data, clear, state, output = (names["clock"], names["data"], names["clear"], names["state"],
                                         recipe.outputs[0])
    signals = [port for port in recipe.ports if port not in ("VDD", "VSS")]
    lines = [f"// {header}", "`timescale 1ns/1ps", "", f"module {recipe.name} ({', '.join(signals)});"]
    lines += [f"  input {port};" for port in recipe.inputs]
    lines += [f"  output {output};", f"  reg {state};", "",
              f"  always @(posedge {clock} or negedge {clear})",
              f"    if (!{clear})",
              f"      {state} <= 1'b0;",
              "    else",
              f"      {state} <= {data};", "",
              f"  assign {output} = {state};", "",
              f"  // clock-to-Q and reset-to-Q of the {corner} Liberty at {SPECIFY_SLEW:g} ns and {SPECIFY_LOAD:g} pF",
              f"  // setup, hold, recovery and removal of its tables at {SPECIFY_SLEW:g} ns on both pins, the larger of "
              "rise and fall",
              "  // pulse widths from its min_pulse_width groups",
              "  specify",
              f"    (posedge {clock} => ({output} +: {data})) = ({timing['rise']:.3f}, {timing['fall']:.3f});",
              f"    (negedge {clear} => ({output} +: {clear})) = {timing['clear']:.3f};",
              f"    $setup({data}, posedge {clock}, {timing['setup']:.3f});",
              f"    $hold(posedge {clock}, {data}, {timing['hold']:.3f});",
              f"    $recovery(posedge {clear}, posedge {clock}, {timing['recovery']:.3f});",
              f"    $removal(posedge {clear}, posedge {clock}, {timing['removal']:.3f});",
              f"    $width(posedge {clock}, {timing['high']:.3f});",
              f"    $width(negedge {clock}, {timing['low']:.3f});",
              f"    $width(negedge {clear}, {timing['clear_low']:.3f});",
              "  endspecify",
              "endmodule"]
    return "\n".join(lines) + "\n"


def write_verilog(build, typical, header):
    build = Path(build)
    library = parse(build / "lib" / liberty_name(typical))
    folder = build / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    for recipe in catalogue.CELLS:
        if recipe.kind == "flop":
            text = flop_verilog(recipe, header, flop_timing(library, recipe), typical.name)
        else:
            delays = arc_delays(library, recipe) if recipe.kind == "chain" else None
            text = verilog(recipe, header, delays, typical.name)
        (folder / f"{recipe.name}.v").write_text(text)


def input_pulse(slew, settle):
    """The input source of a bench, one rise and one fall of the given slew in ns, each followed by settle ns,
    and the time in ns at which both edges have settled."""
    ramp = slew / (decks.HIGH - decks.LOW)
    width = ramp + settle
    stop = decks.START * 1e9 + 2 * ramp + 2 * width
    return f"Va a 0 pulse(0 {{vdd}} {decks.START * 1e9:g}n {ramp:g}n {ramp:g}n {width:g}n {2 * stop:g}n)", stop


def flop_stimulus(recipe, load, slew=decks.MAX_TRANSITION):
    """Sources of a flop's inputs in the bench, named after the cell, whose clock rises twice with slew in ns, Q
    rising at the first edge and falling at the second, and the time in ns at which Q has settled."""
    edges, times = decks.clock_sequence(recipe)
    values = {"ramp": slew * 1e-9 / (decks.HIGH - decks.LOW), "settle": 1e-9 + decks.settle_ohm(recipe) * load * 1e-12}
    for name, terms in times.items():
        values[name] = decks.evaluate(terms, values)
    points = {port: [(0.0, 0)] for port in recipe.inputs}
    for port, start, ramp, level in edges:
        begin = decks.evaluate(start, values)
        points[port] += [(begin, points[port][-1][1]), (begin + decks.evaluate(ramp, values), level)]
    lines = []
    for port in recipe.inputs:
        wave = " ".join(f"{time * 1e9:g}n {'{vdd}' if level else 0}" for time, level in points[port])
        lines.append(f"V{port.lower()}_{recipe.name} {port.lower()}_{recipe.name} 0 pwl({wave})")
    return lines, values["stop"] * 1e9


def bench(build, slow, header):
    """The own bench: each drive at the max_capacitance of the built slow Liberty, driven by a 1.2 ns input, and each
    flop at its max_capacitance, its clock driven by 1.2 ns edges."""
    build = Path(build)
    source = build / "lib" / liberty_name(slow)
    library = parse(source)
    cells = measure.timed_cells()
    flops = measure.flop_cells()
    loads = {recipe.name: max_capacitance(library, recipe) for recipe in cells + flops}
    settle = max(1.0 + decks.settle_ohm(recipe) * loads[recipe.name] * 1e-3 for recipe in cells)
    pulse, stop = input_pulse(decks.MAX_TRANSITION, settle)
    lines = [f"* {header}", f"* from {source}", "Vdd vdd 0 {vdd}", pulse]
    for recipe in cells:
        output = f"y_{recipe.name}"
        lines.append(decks.instance(recipe, f"X_{recipe.name}", {recipe.inputs[0]: "a"}, output))
        lines.append(f"C_{recipe.name} {output} 0 {loads[recipe.name]:g}p")
    end = stop
    for recipe in flops:
        sources, settled = flop_stimulus(recipe, loads[recipe.name])
        output = f"y_{recipe.name}"
        lines += sources
        lines.append(decks.instance(recipe, f"X_{recipe.name}",
                                    {port: f"{port.lower()}_{recipe.name}" for port in recipe.inputs}, output))
        lines.append(f"C_{recipe.name} {output} 0 {loads[recipe.name]:g}p")
        end = max(end, settled)
    lines += [".control", f"tran {decks.STEP:g} {end + 0.5:g}n", "let supply = v(vdd)[0]",
              f"let low = {decks.LOW:g}*supply", f"let high = {decks.HIGH:g}*supply"]
    for recipe in cells + flops:
        output = f"y_{recipe.name}"
        lines += [f"meas tran rise_{recipe.name} trig v({output}) val=$&low rise=1 targ v({output}) val=$&high rise=1",
                  f"meas tran fall_{recipe.name} trig v({output}) val=$&high fall=1 targ v({output}) val=$&low fall=1",
                  f"let worst = rise_{recipe.name}",
                  f"if fall_{recipe.name} > rise_{recipe.name}",
                  f"let worst = fall_{recipe.name}",
                  "end",
                  "let nanoseconds = worst*1e9",
                  f"echo \"{recipe.name}_transition = $&nanoseconds\""]
    lines += [".endc", ".end"]
    path = build / "bench" / "max_transition.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def balance_bench(build, header):
    """The own bench of a balanced cell: cell_rise and cell_fall at every load of its index with the
    clock's input transition, and the worst distance of either from their mean in percent."""
    build = Path(build)
    cells = measure.clock_cells()
    settle = max(1.0 + decks.settle_ohm(recipe) * max(recipe.loads) * 1e-3 for recipe in cells)
    pulse, stop = input_pulse(decks.CLOCK_SLEW, settle)
    lines = [f"* {header}", "Vdd vdd 0 {vdd}", pulse]
    for recipe in cells:
        if recipe.inverting:
            raise ValueError(f"{recipe.name}: the balance bench is for buffers")
        for number, load in enumerate(recipe.loads):
            output = f"y_{recipe.name}_{number}"
            lines.append(decks.instance(recipe, f"X_{recipe.name}_{number}", {recipe.inputs[0]: "a"}, output))
            lines.append(f"C_{recipe.name}_{number} {output} 0 {load:g}p")
    lines += [".control", f"tran {decks.STEP:g} {stop + 0.5:g}n", "let middle = v(vdd)[0]/2"]
    for recipe in cells:
        lines.append("let worst = 0")
        for number, load in enumerate(recipe.loads):
            output = f"y_{recipe.name}_{number}"
            lines += [f"meas tran rise_{number} trig v(a) val=$&middle rise=1 targ v({output}) val=$&middle rise=1",
                      f"meas tran fall_{number} trig v(a) val=$&middle fall=1 targ v({output}) val=$&middle fall=1",
                      f"let gap = abs(rise_{number} - fall_{number})/(rise_{number} + fall_{number})",
                      "if gap > worst",
                      "let worst = gap",
                      "end"]
        lines += ["let percent = worst*100", f"echo \"{recipe.name}_gap = $&percent\""]
    lines += [".endc", ".end"]
    path = build / "bench" / "clock_balance.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
