from andrive.char import constraints, decks
from andrive.layout import catalogue

CAPACITANCE_SLEW = decks.CAPACITANCE_SLEW
EDGES = ("rise", "fall")


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def group(name, argument, body, indent):
    pad = "  " * indent
    return [f"{pad}{name} ({argument}) {{"] + body + [f"{pad}}}"]


def attribute(name, value, indent, quoted=False):
    text = f'"{value}"' if quoted else value
    return f"{'  ' * indent}{name} : {text};"


def table(name, template, record, values, indent):
    return lookup(name, template, [record["slews"], record["loads"]], values, indent)


def lookup(name, template, indices, values, indent):
    pad = "  " * (indent + 1)
    lines = [f'{pad}index_{number} ("{row(index)}");' for number, index in enumerate(indices, start=1)]
    if len(indices) == 1:
        lines.append(f'{pad}values ("{row(values)}");')
    else:
        rows = (", \\\n" + pad + "        ").join(f'"{row(line)}"' for line in values)
        lines.append(f"{pad}values ({rows});")
    return group(name, template, lines, indent)


def checked(record, name):
    values = record.get(name)
    slews, loads = record.get("slews"), record.get("loads")
    if not isinstance(values, list) or not slews or not loads or len(values) != len(slews) or any(
            not isinstance(line, list) or len(line) != len(loads) for line in values):
        raise LibertyError(f"{record.get('cell')} at {record.get('corner')}: table {name} is missing or misshapen")
    return values


def internal_energy(record, edge, leakage):
    """Supply energy of each output edge less leakage, and less the load's C VDD^2 where the output rises."""
    energy = checked(record, f"{edge}_supply_energy")
    window = checked(record, f"{edge}_window")
    vdd = record["vdd"]
    result = []
    for i, line in enumerate(energy):
        result.append([])
        for j, value in enumerate(line):
            value -= leakage * window[i][j] * 1e-9
            if edge == "rise":
                value -= record["loads"][j] * vdd * vdd
            result[-1].append(value)
    return result


def input_capacitance(record):
    if CAPACITANCE_SLEW not in record["slews"]:
        raise LibertyError(f"{record['cell']}: the slew index lacks {CAPACITANCE_SLEW} ns")
    i = record["slews"].index(CAPACITANCE_SLEW)
    rise = checked(record, "input_rise_charge")[i][0] / record["vdd"]
    fall = checked(record, "input_fall_charge")[i][0] / record["vdd"]
    return rise, fall


def mean_leakage(leakage):
    power = leakage["power"]
    return sum(power.values()) / len(power)


def leakage_lines(recipe, leakage, indent):
    if leakage is None:
        return [attribute("cell_leakage_power", "0", indent)]
    lines = [attribute("cell_leakage_power", number(mean_leakage(leakage)), indent)]
    if not recipe.inputs:
        return lines
    for state, value in leakage["power"].items():
        terms = [port if int(state) >> bit & 1 else f"!{port}" for bit, port in enumerate(recipe.inputs)]
        lines += group("leakage_power", "", [attribute("when", " & ".join(terms), indent + 1, quoted=True),
                                              attribute("value", number(value), indent + 1),
                                              attribute("related_pg_pin", "VDD", indent + 1)], indent)
    return lines


def pin_lines(recipe, pin, grid, search, leakage, indent):
    body = [attribute("related_power_pin", "VDD", indent + 1), attribute("related_ground_pin", "VSS", indent + 1)]
    if pin in recipe.inputs:
        body.insert(0, attribute("direction", "input", indent + 1))
        if grid is not None:
            rise, fall = input_capacitance(grid)
            body += [attribute("capacitance", number((rise + fall) / 2), indent + 1),
                     attribute("rise_capacitance", number(rise), indent + 1),
                     attribute("fall_capacitance", number(fall), indent + 1),
                     attribute("max_transition", number(decks.MAX_TRANSITION), indent + 1)]
        return group("pin", pin, body, indent)
    body.insert(0, attribute("direction", "output", indent + 1))
    body.insert(1, attribute("function", recipe.function[pin], indent + 1, quoted=True))
    if grid is None:
        return group("pin", pin, body, indent)
    if search is None:
        raise LibertyError(f"{recipe.name} has timing but no max_capacitance")
    body += [attribute("max_capacitance", number(search["max_capacitance"]), indent + 1),
             attribute("max_transition", number(decks.MAX_TRANSITION), indent + 1)]
    template = f"delay_{recipe.name}"
    timing = [attribute("related_pin", recipe.inputs[0], indent + 2, quoted=True),
              attribute("timing_sense", "negative_unate" if recipe.inverting else "positive_unate", indent + 2),
              attribute("timing_type", "combinational", indent + 2)]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        timing += table(name, template, grid, checked(grid, name), indent + 2)
    body += group("timing", "", timing, indent + 1)
    average = mean_leakage(leakage)
    power = [attribute("related_pin", recipe.inputs[0], indent + 2, quoted=True)]
    for edge in EDGES:
        power += table(f"{edge}_power", f"energy_{recipe.name}", grid,
                       internal_energy(grid, edge, average), indent + 2)
    body += group("internal_power", "", power, indent + 1)
    return group("pin", pin, body, indent)


def cell_lines(recipe, area, grid, search, leakage):
    body = [attribute("area", number(area), 2)]
    body += leakage_lines(recipe, leakage, 2)
    if recipe.kind in ("tap", "fill"):
        body += [attribute("dont_touch", "true", 2), attribute("dont_use", "true", 2)]
        if recipe.kind == "fill":
            body.append(attribute("is_filler_cell", "true", 2))
        body.append(attribute("is_physical_only", "true", 2))
    body += group("pg_pin", "VDD", [attribute("pg_type", "primary_power", 3), attribute("voltage_name", "VDD", 3)], 2)
    body += group("pg_pin", "VSS", [attribute("pg_type", "primary_ground", 3), attribute("voltage_name", "VSS", 3)], 2)
    for pin in recipe.inputs + recipe.outputs:
        body += pin_lines(recipe, pin, grid, search, leakage, 2)
    return group("cell", recipe.name, body, 1)


def templates(recipe, grid):
    lines = []
    # Power templates name the input edge input_transition_time; OpenSTA stops at any other name.
    for kind, name, edge in (("lu_table_template", f"delay_{recipe.name}", "input_net_transition"),
                             ("power_lut_template", f"energy_{recipe.name}", "input_transition_time")):
        lines += group(kind, name, [attribute("variable_1", edge, 2),
                                    attribute("variable_2", "total_output_net_capacitance", 2),
                                    f'    index_1 ("{row(grid["slews"])}");',
                                    f'    index_2 ("{row(grid["loads"])}");'], 1)
    return lines


FLOP_RECORDS = ("clock", "reset", "toggle", "leakage", "search", "constraint")


def flop_record(flop, name, where):
    record = flop.get(name)
    if not isinstance(record, dict):
        raise LibertyError(f"{where}: the {name} record is missing")
    return record


def constraint(flop, name, where):
    """One of the constraint module's records, a table checked against its indices."""
    records = flop_record(flop, "constraint", where).get("records")
    found = records.get(name) if isinstance(records, dict) else None
    if not isinstance(found, dict):
        raise LibertyError(f"{where}: the constraint record {name} is missing")
    if name == "pulse":
        for key in ("clock_high", "clock_low", "reset_low"):
            value = found.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise LibertyError(f"{where}: the pulse record has no positive {key}")
        return found
    index_1, index_2, values = (found.get(key) for key in ("index_1", "index_2", "values"))
    if not (isinstance(index_1, list) and index_1 and isinstance(index_2, list) and index_2
            and isinstance(values, list) and len(values) == len(index_1)
            and all(isinstance(line, list) and len(line) == len(index_2) for line in values)):
        raise LibertyError(f"{where}: the constraint table {name} is misshapen")
    return found


def lone_energy(toggle, entry, edge, leakage, where):
    """Supply energy of an input's lone edge less leakage, over the slew index."""
    energy, window = entry.get(f"{edge}_energy"), entry.get(f"{edge}_window")
    count = len(toggle["slews"])
    if not isinstance(energy, list) or not isinstance(window, list) or len(energy) != count or len(window) != count:
        raise LibertyError(f"{where}: the {edge} energy of {entry.get('pin')} when {entry.get('when')} is missing or "
                           "misshapen")
    return [value - leakage * time * 1e-9 for value, time in zip(energy, window)]


def data_capacitance(recipe, toggle, where):
    """Rise and fall capacitance of D from its lone edges in the state decks.DATA_CHARGE."""
    data = decks.roles(recipe)["data"]
    levels = decks.pins(recipe, decks.DATA_CHARGE)
    found = [entry for entry in toggle.get("toggles", []) if entry.get("pin") == data
             and all(entry.get("levels", {}).get(name) == level for name, level in levels.items())]
    if len(found) != 1:
        raise LibertyError(f"{where}: expected one lone edge of {data} with {levels}, found {len(found)}")
    return tuple(values[0] for values in lone_capacitances(toggle, found, data, where))


def data_capacitance_ranges(recipe, toggle, where):
    """The least and greatest rise and fall capacitance of D over its lone edges in every state. A hold race falls
    just after the rising clock edge, where D sees only the closed master's diffusion, and OpenSTA times hold with
    the lower end of a range."""
    data, clock = (decks.roles(recipe)[role] for role in ("data", "clock"))
    found = [entry for entry in toggle.get("toggles", []) if entry.get("pin") == data]
    clocks = {entry.get("levels", {}).get(clock) for entry in found}
    if clocks != {0, 1}:
        raise LibertyError(f"{where}: the lone edges of {data} must hold {clock} low and high, found {clocks}")
    return [(min(values), max(values)) for values in lone_capacitances(toggle, found, data, where)]


def lone_capacitances(toggle, entries, pin, where):
    """The rise and the fall capacitance of each lone edge at CAPACITANCE_SLEW, charge over swing."""
    slews = toggle.get("slews", [])
    if CAPACITANCE_SLEW not in slews:
        raise LibertyError(f"{where}: the slew index of the lone edges lacks {CAPACITANCE_SLEW} ns")
    i = slews.index(CAPACITANCE_SLEW)
    found = []
    for edge in EDGES:
        charges = [entry.get(f"{edge}_charge") for entry in entries]
        if not all(isinstance(charge, list) and len(charge) == len(slews) for charge in charges):
            raise LibertyError(f"{where}: the {edge} charge of {pin} is missing or misshapen")
        found.append([charge[i] / toggle["vdd"] for charge in charges])
    return found


def capacitance_lines(rise, fall, indent, ranges=None):
    lines = [attribute("capacitance", number((rise + fall) / 2), indent),
             attribute("rise_capacitance", number(rise), indent),
             attribute("fall_capacitance", number(fall), indent)]
    for edge, (least, greatest) in zip(EDGES, ranges or ()):
        lines.append(f"{'  ' * indent}{edge}_capacitance_range ({number(least)}, {number(greatest)});")
    return lines


def constraint_lines(recipe, flop, related, timing_type, tables, where, indent):
    timing = [attribute("related_pin", related, indent + 1, quoted=True),
              attribute("timing_type", timing_type, indent + 1)]
    for kind, name in tables:
        found = constraint(flop, name, where)
        timing += lookup(kind, f"constraint_{recipe.name}", [found["index_1"], found["index_2"]], found["values"],
                         indent + 1)
    return group("timing", "", timing, indent)


def pulse_lines(recipe, pin, pulse, tables, indent):
    """A min_pulse_width group, whose rise_constraint is the least high pulse and fall_constraint the least low
    pulse, each a table of one point at the transition of the pulse-width runs."""
    timing = [attribute("related_pin", pin, indent + 1, quoted=True), attribute("timing_type", "min_pulse_width", indent + 1)]
    for kind, name in tables:
        timing += lookup(kind, f"pulse_{recipe.name}", [[pulse["slew"]]], [pulse[name]], indent + 1)
    return group("timing", "", timing, indent)


def flop_input(recipe, pin, flop, leakage, where, indent):
    names = decks.roles(recipe)
    pulse = constraint(flop, "pulse", where)
    body = [attribute("direction", "input", indent + 1)]
    if pin == names["clock"]:
        body.append(attribute("clock", "true", indent + 1))
    body += [attribute("related_power_pin", "VDD", indent + 1), attribute("related_ground_pin", "VSS", indent + 1)]
    ranges = None
    if pin == names["clock"]:
        rise, fall = input_capacitance(flop_record(flop, "clock", where))
    elif pin == names["clear"]:
        rise, fall = input_capacitance(flop_record(flop, "reset", where))
    else:
        toggle = flop_record(flop, "toggle", where)
        rise, fall = data_capacitance(recipe, toggle, where)
        ranges = data_capacitance_ranges(recipe, toggle, where)
    body += capacitance_lines(rise, fall, indent + 1, ranges)
    body.append(attribute("max_transition", number(decks.MAX_TRANSITION), indent + 1))
    if pin == names["clock"]:
        body += pulse_lines(recipe, pin, pulse, (("rise_constraint", "clock_high"), ("fall_constraint", "clock_low")),
                            indent + 1)
    if pin == names["clear"]:
        body += pulse_lines(recipe, pin, pulse, (("fall_constraint", "reset_low"),), indent + 1)
        body += constraint_lines(recipe, flop, names["clock"], "recovery_rising",
                                 [("rise_constraint", "recovery_rise")], where, indent + 1)
        body += constraint_lines(recipe, flop, names["clock"], "removal_rising",
                                 [("rise_constraint", "removal_rise")], where, indent + 1)
    if pin == names["data"]:
        for timing_type, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
            body += constraint_lines(recipe, flop, names["clock"], timing_type,
                                     [(f"{edge}_constraint", f"{kind}_{edge}") for edge in EDGES], where, indent + 1)
    toggle = flop_record(flop, "toggle", where)
    entries = [entry for entry in toggle.get("toggles", []) if entry.get("pin") == pin]
    if not entries:
        raise LibertyError(f"{where}: {pin} has no lone edges")
    for entry in entries:
        power = [attribute("when", entry["when"], indent + 2, quoted=True)]
        for edge in EDGES:
            power += lookup(f"{edge}_power", f"input_energy_{recipe.name}", [toggle["slews"]],
                            lone_energy(toggle, entry, edge, leakage, where), indent + 2)
        body += group("internal_power", "", power, indent + 1)
    return group("pin", pin, body, indent)


def flop_output(recipe, flop, leakage, where, indent):
    names = decks.roles(recipe)
    clock, reset = flop_record(flop, "clock", where), flop_record(flop, "reset", where)
    search = flop_record(flop, "search", where)
    if "max_capacitance" not in search:
        raise LibertyError(f"{where}: the search record has no max_capacitance")
    template = f"delay_{recipe.name}"
    body = [attribute("direction", "output", indent + 1),
            attribute("function", names["state"], indent + 1, quoted=True),
            attribute("related_power_pin", "VDD", indent + 1), attribute("related_ground_pin", "VSS", indent + 1),
            attribute("max_capacitance", number(search["max_capacitance"]), indent + 1),
            attribute("max_transition", number(decks.MAX_TRANSITION), indent + 1)]
    timing = [attribute("related_pin", names["clock"], indent + 2, quoted=True),
              attribute("timing_sense", "non_unate", indent + 2), attribute("timing_type", "rising_edge", indent + 2)]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        timing += table(name, template, clock, checked(clock, name), indent + 2)
    body += group("timing", "", timing, indent + 1)
    timing = [attribute("related_pin", names["clear"], indent + 2, quoted=True),
              attribute("timing_sense", "positive_unate", indent + 2), attribute("timing_type", "clear", indent + 2)]
    for name in ("cell_fall", "fall_transition"):
        timing += table(name, template, reset, checked(reset, name), indent + 2)
    body += group("timing", "", timing, indent + 1)
    power = [attribute("related_pin", names["clock"], indent + 2, quoted=True)]
    for edge in EDGES:
        power += table(f"{edge}_power", f"energy_{recipe.name}", clock, internal_energy(clock, edge, leakage),
                       indent + 2)
    body += group("internal_power", "", power, indent + 1)
    power = [attribute("related_pin", names["clear"], indent + 2, quoted=True)]
    power += table("fall_power", f"energy_{recipe.name}", reset, internal_energy(reset, "fall", leakage), indent + 2)
    body += group("internal_power", "", power, indent + 1)
    return group("pin", recipe.outputs[0], body, indent)


def flop_lines(recipe, area, flop, where):
    names = decks.roles(recipe)
    leakage = flop_record(flop, "leakage", where)
    if not isinstance(leakage.get("power"), dict) or not leakage["power"]:
        raise LibertyError(f"{where}: the leakage record has no states")
    average = mean_leakage(leakage)
    body = [attribute("area", number(area), 2), attribute("cell_leakage_power", number(average), 2)]
    for condition, value in leakage["power"].items():
        body += group("leakage_power", "", [attribute("when", condition, 3, quoted=True),
                                            attribute("value", number(value), 3),
                                            attribute("related_pg_pin", "VDD", 3)], 2)
    body += group("pg_pin", "VDD", [attribute("pg_type", "primary_power", 3), attribute("voltage_name", "VDD", 3)], 2)
    body += group("pg_pin", "VSS", [attribute("pg_type", "primary_ground", 3), attribute("voltage_name", "VSS", 3)], 2)
    body += group("ff", f"{names['state']}, {names['state']}N",
                  [attribute("next_state", names["data"], 3, quoted=True),
                   attribute("clocked_on", names["clock"], 3, quoted=True),
                   attribute("clear", f"!{names['clear']}", 3, quoted=True)], 2)
    for pin in recipe.inputs:
        body += flop_input(recipe, pin, flop, average, where, 2)
    body += flop_output(recipe, flop, average, where, 2)
    return group("cell", recipe.name, body, 1)


def flop_templates(recipe, flop, where):
    lines = templates(recipe, flop_record(flop, "clock", where))
    toggle = flop_record(flop, "toggle", where)
    lines += group("power_lut_template", f"input_energy_{recipe.name}",
                   [attribute("variable_1", "input_transition_time", 2), f'    index_1 ("{row(toggle["slews"])}");'], 1)
    first = constraint(flop, constraints.TABLES[0], where)
    lines += group("lu_table_template", f"constraint_{recipe.name}",
                   [attribute("variable_1", "related_pin_transition", 2),
                    attribute("variable_2", "constrained_pin_transition", 2),
                    f'    index_1 ("{row(first["index_1"])}");', f'    index_2 ("{row(first["index_2"])}");'], 1)
    pulse = constraint(flop, "pulse", where)
    lines += group("lu_table_template", f"pulse_{recipe.name}",
                   [attribute("variable_1", "related_pin_transition", 2), f'    index_1 ("{row([pulse["slew"]])}");'], 1)
    return lines


def library(corner, areas, grids, searches, leakages, header, flops=None):
    name = f"andrive_{corner.name}"
    body = [
        attribute("comment", "3.3 V thick-oxide cells for IHP SG13G2, characterised on the netlists of signoff extract", 1, True),
        attribute("delay_model", "table_lookup", 1),
        attribute("time_unit", "1ns", 1, True),
        attribute("voltage_unit", "1V", 1, True),
        attribute("current_unit", "1mA", 1, True),
        attribute("pulling_resistance_unit", "1kohm", 1, True),
        attribute("leakage_power_unit", "1pW", 1, True),
        "  capacitive_load_unit (1, pf);",
        attribute("nom_process", "1", 1),
        attribute("nom_voltage", number(corner.vdd), 1),
        attribute("nom_temperature", number(corner.temp), 1),
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
    ]
    for edge in EDGES:
        body += [attribute(f"input_threshold_pct_{edge}", number(100 * decks.DELAY), 1),
                 attribute(f"output_threshold_pct_{edge}", number(100 * decks.DELAY), 1),
                 attribute(f"slew_lower_threshold_pct_{edge}", number(100 * decks.LOW), 1),
                 attribute(f"slew_upper_threshold_pct_{edge}", number(100 * decks.HIGH), 1)]
    body += [
        attribute("slew_derate_from_library", "1", 1),
        attribute("default_max_transition", number(decks.MAX_TRANSITION), 1),
        attribute("default_input_pin_cap", "0", 1),
        attribute("default_output_pin_cap", "0", 1),
        attribute("default_inout_pin_cap", "0", 1),
        attribute("default_cell_leakage_power", "0", 1),
        attribute("default_leakage_power_density", "0", 1),
        attribute("default_fanout_load", "1", 1),
        attribute("default_operating_conditions", corner.name, 1),
    ]
    body += group("operating_conditions", corner.name, [attribute("process", "1", 2),
                                                         attribute("voltage", number(corner.vdd), 2),
                                                         attribute("temperature", number(corner.temp), 2)], 1)
    flops = flops or {}
    for recipe in catalogue.CELLS:
        if recipe.name in grids:
            body += templates(recipe, grids[recipe.name])
        elif recipe.name in flops:
            body += flop_templates(recipe, flops[recipe.name], f"{recipe.name} at {corner.name}")
    for recipe in catalogue.CELLS:
        if recipe.name not in areas:
            raise LibertyError(f"{recipe.name} has no area")
        if recipe.kind == "flop":
            if recipe.name not in flops:
                raise LibertyError(f"{recipe.name} has no timing at {corner.name}")
            body += flop_lines(recipe, areas[recipe.name], flops[recipe.name], f"{recipe.name} at {corner.name}")
            continue
        if recipe.kind == "chain" and recipe.name not in grids:
            raise LibertyError(f"{recipe.name} has no timing at {corner.name}")
        if recipe.stages and recipe.name not in leakages:
            raise LibertyError(f"{recipe.name} has no leakage at {corner.name}")
        body += cell_lines(recipe, areas[recipe.name], grids.get(recipe.name), searches.get(recipe.name),
                           leakages.get(recipe.name))
    return "\n".join([f"/* {header} */"] + group("library", name, body, 0)) + "\n"
