from andrive import catalogue
from andrive.char import decks

CAPACITANCE_SLEW = 0.1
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
    pad = "  " * (indent + 1)
    rows = (", \\\n" + pad + "        ").join(f'"{row(line)}"' for line in values)
    lines = [f'{pad}index_1 ("{row(record["slews"])}");', f'{pad}index_2 ("{row(record["loads"])}");',
             f"{pad}values ({rows});"]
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


def library(corner, areas, grids, searches, leakages, header):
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
    for recipe in catalogue.CELLS:
        if recipe.name in grids:
            body += templates(recipe, grids[recipe.name])
    for recipe in catalogue.CELLS:
        if recipe.name not in areas:
            raise LibertyError(f"{recipe.name} has no area")
        if recipe.kind == "chain" and recipe.name not in grids:
            raise LibertyError(f"{recipe.name} has no timing at {corner.name}")
        if recipe.stages and recipe.name not in leakages:
            raise LibertyError(f"{recipe.name} has no leakage at {corner.name}")
        body += cell_lines(recipe, areas[recipe.name], grids.get(recipe.name), searches.get(recipe.name),
                           leakages.get(recipe.name))
    return "\n".join([f"/* {header} */"] + group("library", name, body, 0)) + "\n"
