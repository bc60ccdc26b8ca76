import math

from andrive.char import decks, figures, liberty, measure, views

# The deck of a corner holds the parts whose process is that corner's. Leakage is checked at the slow corner, where
# hvinv_1 draws about 27 pA, since at the typical corner it draws 0.2 pA, only some two hundred times the 1 fA that
# the runs resolve. This module refers to measure and figures inside its functions only, so that either of them
# may import it.
CAPACITANCE_PROCESS = "tt"
ENERGY_PROCESS = "tt"
LEAKAGE_PROCESS = "ss"
PARTS = (("capacitance", CAPACITANCE_PROCESS), ("energy", ENERGY_PROCESS), ("leakage", LEAKAGE_PROCESS))

# Input capacitance is taken from another edge and load than the grid's 0.1 ns and lightest load.
CAPACITANCE_SLEW = decks.MAX_TRANSITION

# Supply energy is taken at a point of the Liberty's own index, with ENERGY_SETTLING times the grid's settling
# allowance after each edge. ENERGY_LOAD is a place in the cell's load index, counted from its heaviest load. The
# input's edge couples charge into VDD through the p-type gates, which makes an inverter's falling output return
# energy to the supply at sharp inputs, so the slew is a slow one, where the fall's energy is mostly short-circuit
# current.
ENERGY_SLEW = 1.8
ENERGY_LOAD = -4
ENERGY_SETTLING = 2

# Each leakage state is reached by an edge from the other and held for decks.LEAKAGE_HOLD, with the flop's
# integration, steps and settling check.
LEAKAGE_RAMP = decks.SET_RAMP

# The capacitance runs take charge over other edges and loads than the grid, so their tolerance is a few times
# the differences seen on the eight drives. The energy and leakage runs reach the grid's point and the operating
# point again by another path and agree to a few parts per million, so theirs is set by the six digits that the
# Liberty and echo print, with a wide margin.
CAPACITANCE_TOLERANCE = 0.01
ENERGY_TOLERANCE = 0.001
LEAKAGE_TOLERANCE = 0.001


def parts(corner):
    found = [name for name, process in PARTS if process == corner.process]
    if not found:
        raise ValueError(f"no cross-check runs at {corner.name}, whose process is {corner.process}")
    return found


def run_corners(corners):
    """The corners at which the decks run, one of each process in PARTS, in the order given."""
    chosen = {measure.corner_of(process, corners).name for _, process in PARTS}
    return [corner for corner in corners if corner.name in chosen]


def chain(recipe):
    if recipe.kind != "chain" or len(recipe.inputs) != 1 or len(recipe.outputs) != 1:
        raise ValueError(f"{recipe.name} is no drive cell of one input and one output")


def capacitance_lines(recipe, vdd):
    lines = decks.transient(recipe, vdd, f"{CAPACITANCE_SLEW:g}n", f"{recipe.loads[-1]:g}p")
    return lines + [
        "meas tran q1 integ i(va) from=$&start to=$&middle",
        "meas tran q2 integ i(va) from=$&middle to=$&stop",
        "meas tran v1 find v(y) at=$&middle",
        "meas tran v2 find v(y) at=$&stop",
        "echo \"result capacitance $&q1 $&q2 $&start $&middle $&stop $&v1 $&v2\"",
        "destroy all",
    ]


def energy_lines(recipe, vdd):
    # decks.transient with a longer settling allowance
    return [
        f"let ramp = {ENERGY_SLEW:g}n/{decks.HIGH - decks.LOW:g}",
        f"let load = {recipe.loads[ENERGY_LOAD]:g}p",
        f"let settle = {ENERGY_SETTLING:g}*(1n + {decks.settle_ohm(recipe):g}*load)",
        "let width = ramp + settle",
        f"let start = {decks.START:g}",
        "let middle = start + ramp + width",
        "let stop = start + 2*ramp + 2*width",
        "let period = 4*ramp + 4*width",
        f"let beyond = stop + 0.5n + {decks.STEP / 2:g}",
        "alter cl = $&load",
        f"alter @va[pulse] = [ 0 {vdd:g} $&start $&ramp $&ramp $&width $&period ]",
        "echo \"result until $&beyond\"",
        f"tran {decks.STEP:g} $&beyond",
        f"let power = -{vdd:g}*i(vdd)",
        "meas tran e1 integ power from=$&start to=$&middle",
        "meas tran e2 integ power from=$&middle to=$&stop",
        "meas tran v1 find v(y) at=$&middle",
        "meas tran v2 find v(y) at=$&stop",
        "echo \"result energy $&e1 $&e2 $&start $&middle $&stop $&v1 $&v2\"",
        "destroy all",
    ]


def leakage_lines(recipe, vdd):
    lines = []
    for state in (1, 0):
        # the input starts at the other level, so the state is reached by the transient and not by its
        # operating point
        low, high = (0.0, vdd) if state else (vdd, 0.0)
        lines += [
            f"let start = {decks.START:g}",
            f"let ready = start + {LEAKAGE_RAMP:g}",
            f"let check = ready + {decks.LEAKAGE_HOLD / 10:g}",
            f"let stop = ready + {decks.LEAKAGE_HOLD:g}",
            f"let beyond = stop + {decks.LEAKAGE_STEP / 2:g}",
            f"alter @va[pulse] = [ {low:g} {high:g} $&start {LEAKAGE_RAMP:g} {LEAKAGE_RAMP:g} "
            f"{2 * decks.LEAKAGE_HOLD:g} {4 * decks.LEAKAGE_HOLD:g} ]",
            "echo \"result until $&beyond\"",
            f"tran {decks.LEAKAGE_STEP:g} $&beyond 0 {decks.LEAKAGE_HOLD / 100:g}",
            "meas tran early find vdd#branch at=$&check",
            "let last = length(time) - 1",
            "let current = vdd#branch[last]",
            "let level = v(y)[last]",
            f"echo \"result leakage {state} $&current $&early $&level\"",
            "destroy all",
        ]
    return lines


PART_LINES = {"capacitance": capacitance_lines, "energy": energy_lines, "leakage": leakage_lines}


def deck(recipe, corner, netlist):
    """Input charge over a 1.2 ns edge at the largest load, supply energy of each output edge with a longer
    settling time, and leakage at the end of a held transient, as far as each runs at this corner."""
    chain(recipe)
    chosen = parts(corner)
    lines = decks.circuit(recipe, corner, netlist, f"{recipe.name} {', '.join(chosen)} cross-check at {corner.name}")
    if "leakage" in chosen:
        lines.insert(lines.index(".control"), f".option abstol={decks.LEAKAGE_RESOLUTION:g} method=gear")
    for part in chosen:
        lines += PART_LINES[part](recipe, corner.vdd)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def single(results, name, count, where):
    rows = results.get(name)
    if not rows or len(rows) != 1 or len(rows[0]) != count:
        raise measure.MeasureError(f"{where}: expected one result {name} of {count} values, got {rows}")
    return rows[0]


def settled(recipe, corner, levels, where, part):
    for edge, level in zip(decks.output_edges(recipe), levels):
        target = corner.vdd if edge == "rise" else 0.0
        if abs(level - target) > measure.SETTLED * corner.vdd:
            raise measure.MeasureError(f"{where}: the output had not settled after its {edge} in the {part} run "
                                       f"({level:.4g} V)")


def windows(start, middle, stop, where, part):
    if not 0 <= start < middle < stop:
        raise measure.MeasureError(f"{where}: the {part} run's windows {start:g}, {middle:g} and {stop:g} s are "
                                   "not in order")
    return (middle - start) * 1e9, (stop - middle) * 1e9


def capacitance_record(recipe, corner, results, where):
    q1, q2, start, middle, stop, v1, v2 = single(results, "capacitance", 7, where)
    windows(start, middle, stop, where, "capacitance")
    settled(recipe, corner, (v1, v2), where, "capacitance")
    found = {"slew": CAPACITANCE_SLEW, "load": recipe.loads[-1]}
    # the source's branch current is negative where it drives charge into the input
    for edge, charge in (("rise", -q1 * 1e12), ("fall", q2 * 1e12)):
        if not charge > 0:
            raise measure.MeasureError(f"{where}: the input's {edge} charge is not positive ({charge:g} pC)")
        found[f"{edge}_charge"] = charge
        found[f"{edge}_capacitance"] = charge / corner.vdd
    return found


def energy_record(recipe, corner, results, where):
    e1, e2, start, middle, stop, v1, v2 = single(results, "energy", 7, where)
    first, second = windows(start, middle, stop, where, "energy")
    settled(recipe, corner, (v1, v2), where, "energy")
    found = {"slew": ENERGY_SLEW, "load": recipe.loads[ENERGY_LOAD]}
    for edge, energy, window in zip(decks.output_edges(recipe), (e1, e2), (first, second)):
        if not energy > 0:
            raise measure.MeasureError(f"{where}: the supply energy of the output's {edge} is not positive "
                                       f"({energy:g} J)")
        found[f"{edge}_supply_energy"] = energy * 1e12
        found[f"{edge}_window"] = window
    return found


def leakage_record(recipe, corner, results, where):
    vdd = corner.vdd
    states = {}
    for row in results.get("leakage", []):
        if len(row) != 4:
            raise measure.MeasureError(f"{where}: a leakage state has {len(row)} values, not 4")
        if row[0] in states:
            raise measure.MeasureError(f"{where}: leakage state {row[0]:g} appears twice")
        states[row[0]] = row[1:]
    if sorted(states) != [0, 1]:
        raise measure.MeasureError(f"{where}: expected leakage states 0 and 1, got {sorted(states)}")
    power = {}
    for state, (current, early, level) in sorted(states.items()):
        state = int(state)
        target = vdd if state != recipe.inverting else 0.0
        if abs(level - target) > measure.SETTLED * vdd:
            raise measure.MeasureError(f"{where}: with the input at {state} the output is at {level:.4g} V, not "
                                       f"{target:g} V")
        if abs(early - current) > max(decks.LEAKAGE_RESOLUTION, measure.LEAKAGE_AGREEMENT * abs(current)):
            raise measure.MeasureError(f"{where}: leakage state {state} had not settled ({-early:.4g} A at a tenth "
                                       f"of the hold, {-current:.4g} A at its end)")
        # the supply's branch current is negative where the cell draws current
        if not -current > decks.LEAKAGE_RESOLUTION:
            raise measure.MeasureError(f"{where}: leakage state {state} draws {-current:.3g} A, no more than the run "
                                       f"resolves ({decks.LEAKAGE_RESOLUTION:g} A)")
        power[str(state)] = -current * vdd * 1e12
    return {"hold": decks.LEAKAGE_HOLD, "power": power}


# each part prints one kind of result line, named as the part
READERS = {"capacitance": capacitance_record, "energy": energy_record, "leakage": leakage_record}


def record(recipe, corner, results, where):
    """The cross-check figures of one cell at one corner: charges in pC, capacitances in pF, energies in pJ,
    windows in ns and leakage in pW."""
    try:
        chain(recipe)
        chosen = parts(corner)
    except ValueError as error:
        raise measure.MeasureError(f"{where}: {error}") from error
    unknown = sorted(set(results) - set(chosen) - {"until"})
    if unknown:
        raise measure.MeasureError(f"{where}: results {', '.join(unknown)} belong to no part run at {corner.name}")
    for rows in results.values():
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for row in rows for value in row):
            raise measure.MeasureError(f"{where}: a result holds a value that is no finite number")
    found = {"cell": recipe.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd}
    for part in chosen:
        found[part] = READERS[part](recipe, corner, results, where)
    return found


def part_of(recipe, records, library_by_corner, part):
    """The record that holds a part and the Liberty of its corner."""
    process = dict(PARTS)[part]
    found = [entry for entry in records.values() if isinstance(entry, dict) and entry.get("process") == process]
    if len(found) != 1 or not isinstance(found[0].get(part), dict):
        raise measure.MeasureError(f"expected one cross-check record of process {process} with its {part}, "
                                   f"found {len(found)}")
    entry = found[0]
    if entry.get("cell") != recipe.name:
        raise measure.MeasureError(f"the {part} cross-check record of {recipe.name} holds {entry.get('cell')}")
    library = library_by_corner.get(entry.get("corner"))
    if library is None:
        raise measure.MeasureError(f"no Liberty of {entry.get('corner')} for the {part} cross-check")
    voltage = attribute(library, "nom_voltage", f"the Liberty of {entry['corner']}")
    vdd = value(entry, "vdd", recipe)
    if not math.isclose(voltage, vdd, rel_tol=1e-6):
        raise measure.MeasureError(f"the Liberty given for {entry['corner']} is at {voltage:g} V, not {vdd:g} V")
    return entry, library


def value(entry, name, recipe):
    """A finite number of a record."""
    found = entry.get(name)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise measure.MeasureError(f"the cross-check record of {recipe.name} has no number {name}")
    return found


def attribute(group, name, where):
    value = group[name]
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{where} has no number {name}: {value!r}") from error
    if not math.isfinite(value):
        raise measure.MeasureError(f"{where} has no finite {name}")
    return value


def cell_of(library, recipe):
    try:
        return views.find(library.get_groups("cell"), recipe.name, "cell")
    except views.ViewError as error:
        raise measure.MeasureError(str(error)) from error


def power_tables(library, recipe):
    try:
        group = views.internal_power(library, recipe)
        return {edge: views.read_table(group, f"{edge}_power") for edge in liberty.EDGES}
    except (views.ViewError, ValueError) as error:
        raise measure.MeasureError(f"{recipe.name}: {error}") from error


def comparisons(recipe, records, library_by_corner):
    """Rise and fall capacitance, rise and fall supply energy and leakage of the cross-check runs against the
    Liberty. records and library_by_corner are keyed by corner name."""
    found = []

    entry, library = part_of(recipe, records, library_by_corner, "capacitance")
    cell = cell_of(library, recipe)
    try:
        pin = views.find(cell.get_groups("pin"), recipe.inputs[0], "pin")
    except views.ViewError as error:
        raise measure.MeasureError(str(error)) from error
    part = entry["capacitance"]
    slew, load = value(part, "slew", recipe), value(part, "load", recipe)
    for edge in liberty.EDGES:
        reference = attribute(pin, f"{edge}_capacitance", f"{recipe.name} pin {recipe.inputs[0]}")
        found.append(figures.Comparison(
            f"{edge} capacitance at a {slew:g} ns edge and {load * 1e3:g} fF against the Liberty's at "
            f"{entry['corner']}", value(part, f"{edge}_capacitance", recipe), reference, CAPACITANCE_TOLERANCE,
            "pF"))

    entry, library = part_of(recipe, records, library_by_corner, "energy")
    cell = cell_of(library, recipe)
    tables = power_tables(library, recipe)
    leakage = attribute(cell, "cell_leakage_power", recipe.name)
    part = entry["energy"]
    slew, load, vdd = value(part, "slew", recipe), value(part, "load", recipe), value(entry, "vdd", recipe)
    for edge in liberty.EDGES:
        try:
            internal = views.interpolate(tables[edge], slew, load)
        except views.ViewError as error:
            raise measure.MeasureError(f"{recipe.name} {edge}_power: {error}") from error
        reference = internal + leakage * value(part, f"{edge}_window", recipe) * 1e-9
        if edge == "rise":
            reference += load * vdd * vdd
        found.append(figures.Comparison(
            f"{edge} supply energy at {slew:g} ns and {load * 1e3:g} fF with {ENERGY_SETTLING:g} times the settling "
            f"against the Liberty's at {entry['corner']}", value(part, f"{edge}_supply_energy", recipe), reference,
            ENERGY_TOLERANCE, "pJ"))

    entry, library = part_of(recipe, records, library_by_corner, "leakage")
    cell = cell_of(library, recipe)
    power = entry["leakage"].get("power")
    if not isinstance(power, dict) or sorted(power) != ["0", "1"]:
        raise measure.MeasureError(f"{recipe.name}: the leakage cross-check lacks its two states")
    mean = sum(value(power, state, recipe) for state in power) / len(power)
    found.append(figures.Comparison(
        f"leakage at the end of a held transient against cell_leakage_power at {entry['corner']}", mean,
        attribute(cell, "cell_leakage_power", recipe.name), LEAKAGE_TOLERANCE, "pW"))
    return found
