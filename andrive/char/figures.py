from dataclasses import dataclass
from pathlib import Path

from andrive.char import constraints, crosscheck, decks, kitcells, liberty, measure, pads, rate, views
from andrive.char import drive
from andrive.layout.rules import kit_root

SWING = decks.HIGH - decks.LOW
PLAIN_TOLERANCE = 0.05
VOL_TOLERANCE = 0.15
SEARCH_TOLERANCE = 0.05
RISE_TOLERANCE = 0.1
RATE_TOLERANCE = 0.2
CURRENT_TOLERANCE = 0.15
TABLE_SLEW = 0.1
PAD_LIBERTY = "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")
BALANCE_LIMIT = 0.05
DUTY_TOLERANCE = 0.05


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    measured: float
    reference: float
    tolerance: float
    unit: str

    @property
    def holds(self):
        return drive.within(self.measured, self.reference, self.tolerance)


def crossing(loads, values, limit):
    """The load at which values first exceed limit, by straight lines between the grid points."""
    if len(loads) != len(values) or len(loads) < 2:
        raise FigureError("a crossing needs matching loads and values, two at least")
    if values[0] > limit:
        raise FigureError(f"the values {values} exceed {limit} at the first load already")
    for k in range(len(loads) - 1):
        if values[k] <= limit < values[k + 1]:
            return loads[k] + (limit - values[k]) * (loads[k + 1] - loads[k]) / (values[k + 1] - values[k])
    raise FigureError(f"the values {values} do not cross {limit} upward within the load index")


def worse(first, second):
    if len(first) != len(second):
        raise FigureError("rise and fall rows differ in length")
    return [max(a, b) for a, b in zip(first, second)]


def row_at(record, name, slew):
    if slew not in record["slews"]:
        raise FigureError(f"{record['cell']} at {record['corner']}: the slew index lacks {slew} ns")
    return record[name][record["slews"].index(slew)]


def drive_figures(recipe, corners, build):
    slow = measure.corner_of(measure.DRIVE_PROCESS, corners)
    typical = measure.corner_of(measure.TYPICAL_PROCESS, corners)
    record = measure.load(build, "drive", slow, recipe)
    search = measure.load(build, "search", measure.corner_of(measure.SEARCH_PROCESS, corners), recipe)
    slow_grid = measure.load(build, "grid", slow, recipe)
    typical_grid = measure.load(build, "grid", typical, recipe)
    vdd = record["vdd"]
    load = slow_grid["loads"][-1]

    rout = drive.output_resistance(vdd, record["sink_current"])
    ron = drive.on_resistance(record["on_voltage"], record["on_current"])
    vol_estimate = drive.vol_estimate(vdd, rout, record["load_resistance"])
    vol_hand = drive.vol_hand(vdd, ron, record["load_resistance"])
    rise_estimate = drive.rise_time_estimate(load * 1e-12, SWING * vdd, record["source_current"]) * 1e9
    rise_simulated = row_at(slow_grid, "rise_transition", decks.SLEWS[0])[-1]
    rise_swept = load * 1e-12 * record["rise_integral"] * 1e9
    transitions = worse(row_at(slow_grid, "rise_transition", decks.MAX_TRANSITION),
                        row_at(slow_grid, "fall_transition", decks.MAX_TRANSITION))
    grid_capacitance = crossing(slow_grid["loads"], transitions, search["limit"])
    toggle = measure.load(build, "rate", measure.corner_of(measure.RATE_PROCESS, corners), recipe)
    hand_rate, hand_current = rate_by_hand(recipe, toggle, build, slow)

    values = {
        "max_capacitance": search["max_capacitance"], "sink_current": record["sink_current"],
        "source_current": record["source_current"], "rout": rout, "ron": ron, "vol": record["vol"],
        "vol_estimate": vol_estimate, "vol_hand": vol_hand, "rise_load": load,
        "rise_estimate": rise_estimate, "rise_simulated": rise_simulated, "rise_swept": rise_swept, "vdd": vdd,
        "load_resistance": record["load_resistance"], "corner": slow.name, "typical": typical.name,
        "loads": typical_grid["loads"], "cell_rise": row_at(typical_grid, "cell_rise", TABLE_SLEW),
        "cell_fall": row_at(typical_grid, "cell_fall", TABLE_SLEW),
        "rate": toggle["rate"], "rate_swing": toggle["swing"], "rate_current": toggle["current"],
        "rate_load": toggle["load"], "hand_rate": hand_rate, "hand_current": hand_current,
        "runs": {"drive": record["run"], "search": search["run"], "slow_grid": slow_grid["run"],
                 "typical_grid": typical_grid["run"], "rate": toggle["run"]},
    }
    comparisons = [
        Comparison("sink current against the plain n-type devices", record["sink_current"],
                   record["plain_sink_current"], PLAIN_TOLERANCE, "mA"),
        Comparison("source current against the plain p-type devices", record["source_current"],
                   record["plain_source_current"], PLAIN_TOLERANCE, "mA"),
        Comparison("VOL against VDD Ron / (Ron + Rload)", record["vol"], vol_hand, VOL_TOLERANCE, "V"),
        Comparison("max_capacitance against the slow grid", search["max_capacitance"], grid_capacitance,
                   SEARCH_TOLERANCE, "pF"),
        Comparison("simulated rise against C times the integral of dV / I", rise_simulated, rise_swept,
                   RISE_TOLERANCE, "ns"),
        Comparison("toggle rate against straight ramps of the slow Liberty's delays and transitions",
                   toggle["rate"] / 1e6, hand_rate / 1e6, RATE_TOLERANCE, "MHz"),
        Comparison("VDD current at the toggle rate against its rate times the slow Liberty's energy of a rise "
                   "and a fall", toggle["current"], hand_current, CURRENT_TOLERANCE, "mA"),
    ]
    checked = crosscheck.run_corners(corners)
    records = {corner.name: measure.load(build, "crosscheck", corner, recipe) for corner in checked}
    libraries = {corner.name: views.parse(Path(build) / "lib" / views.liberty_name(corner)) for corner in checked}
    comparisons += crosscheck.comparisons(recipe, records, libraries)
    return values, comparisons


def rate_by_hand(recipe, toggle, build, corner):
    """The toggle rate from straight output ramps, and the mean VDD current at the measured rate from the energy
    of one rise and one fall, each from the corner's Liberty at the rate's input transition and load."""
    library = views.parse(Path(build) / "lib" / views.liberty_name(corner))
    arc = views.timing(library, recipe)
    power = views.internal_power(library, recipe)
    slew, load = toggle["slew"], toggle["load"]
    at = {name: liberty_value(arc, name, slew, load)
          for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    hand = rate.hand_rate(at["cell_rise"], at["cell_fall"], at["rise_transition"], at["fall_transition"])
    energy = sum(liberty_value(power, name, slew, load) for name in ("rise_power", "fall_power"))
    energy += load * corner.vdd ** 2
    return hand, toggle["rate"] * energy * 1e-12 / corner.vdd


def balance(record, slew=decks.CLOCK_SLEW):
    """The worst distance of cell_rise or cell_fall from their mean over the load index, as a fraction."""
    rises, falls = row_at(record, "cell_rise", slew), row_at(record, "cell_fall", slew)
    gaps = [abs(rise - fall) / (rise + fall) for rise, fall in zip(rises, falls, strict=True)]
    worst = max(range(len(gaps)), key=gaps.__getitem__)
    return gaps[worst], record["loads"][worst]


def chain_change(library, recipe, stages=decks.CLOCK_STAGES, load=decks.CLOCK_LOAD, slew=decks.CLOCK_SLEW,
                 period=decks.CLOCK_PERIOD * 1e9):
    """Change of the duty cycle in percent through a chain of the cell, from its Liberty. Each stage widens the
    high phase by its cell_fall less its cell_rise, at its load and at the transition that the stage before it
    gives."""
    cell = views.find(library.get_groups("cell"), recipe.name, "cell")
    capacitance = cell_input_capacitance(cell, recipe)
    arc = views.timing(library, recipe)
    tables = {name: views.read_table(arc, name)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rise_slew = fall_slew = slew
    widening = 0.0
    for stage in range(stages):
        stage_load = load + (capacitance if stage < stages - 1 else 0.0)
        widening += (views.interpolate(tables["cell_fall"], fall_slew, stage_load)
                     - views.interpolate(tables["cell_rise"], rise_slew, stage_load))
        rise_slew = views.interpolate(tables["rise_transition"], rise_slew, stage_load)
        fall_slew = views.interpolate(tables["fall_transition"], fall_slew, stage_load)
    return widening / period * 100


def cell_input_capacitance(cell, recipe):
    pin = views.find(cell.get_groups("pin"), recipe.inputs[0], "pin")
    value = pin["capacitance"]
    if value is None:
        raise FigureError(f"{recipe.name} pin {recipe.inputs[0]} has no capacitance")
    return float(value)


def clock_figures(recipe, corners, build):
    typical = measure.corner_of(measure.TYPICAL_PROCESS, corners)
    slow = measure.corner_of(measure.SLOW_PROCESS, corners)
    gap, at = balance(measure.load(build, "grid", typical, recipe))
    duties = []
    for corner in corners:
        record = measure.load(build, "duty", corner, recipe)
        library = views.parse(Path(build) / "lib" / views.liberty_name(corner))
        duties.append((corner.name, record, chain_change(library, recipe)))
    record = measure.load(build, "duty", slow, recipe)
    comparison = Comparison(f"duty-cycle change at {slow.name} against the delays of two lone edges",
                            record["change"], record["edge_change"], DUTY_TOLERANCE, "points")
    return {"gap": gap, "at": at, "typical": typical.name, "duties": duties, "comparison": comparison}


def milli(value):
    return f"{value * 1e3:.3g}"


def leakage_section(leakages, corners):
    """leakages: {cell: {corner name: {state: pW}}}."""
    resolution = decks.LEAKAGE_RESOLUTION
    lines = ["Leakage", "-------", "",
             "cell_leakage_power is the mean over the input states of the power that each state draws from "
             "VDD in an operating point. ngspice ends an operating point once each branch current moves by "
             f"less than its abstol, which the leakage deck sets to {resolution * 1e15:g} fA, so a smaller "
             "current is not resolved. A state whose current lies within that resolution is written as zero, "
             "and one that returns more than it to the supply fails the run.", ""]
    zero = [name for name, by_corner in leakages.items()
            if all(value == 0 for states in by_corner.values() for value in states.values())]
    if zero:
        lines += [f"{', '.join(zero)} {'draws' if len(zero) == 1 else 'draw'} less than the resolution in every "
                  "state at every corner, and its leakage is written as zero.", ""]
    lines += ["The table gives cell_leakage_power from the runs in ``build/char/runs/leakage``.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - cell"]
    lines += [f"     - {corner.name} (pW)" for corner in corners]
    for name, by_corner in leakages.items():
        lines.append(f"   * - {name}")
        for corner in corners:
            lines.append(f"     - {liberty.mean_leakage({'power': by_corner[corner.name]}):.4g}")
    return lines + [""]


def clock_section(name, clock):
    limit = BALANCE_LIMIT * 100
    lines = [f"Clock buffer {name}", "-" * len(f"Clock buffer {name}"), "",
             f"{name} is sized for equal rise and fall delay at {clock['typical']}. Its cell_rise and cell_fall with "
             f"an input transition of {decks.CLOCK_SLEW:g} ns lie within {limit:g} % of their mean at every load "
             "of its index, which the sign-off holds with a bench of our own. In the build's grid at "
             f"{clock['typical']} the worst distance is {clock['gap'] * 100:.2f} % at {clock['at'] * 1e3:g} fF.", "",
             f"The duty cycle is measured through a chain of {decks.CLOCK_STAGES} cells at "
             f"{1e-6 / decks.CLOCK_PERIOD:g} MHz. Each output carries {decks.CLOCK_LOAD * 1e3:g} fF besides the next "
             f"input, and the chain is driven with {decks.CLOCK_SLEW:g} ns edges. The change is the width of the "
             f"high phase at the last output less that at the input, in cycle {decks.CLOCK_CYCLE} of the clock, as "
             "a share of the period in points of duty cycle. The same deck then sends one rising and one falling edge "
             "through the chain, far apart, and the falling delay less the rising delay over the period is the "
             "second simulation of the change. The Liberty estimate adds cell_fall less cell_rise of each stage "
             "from the corner's Liberty, at the stage's load and at the transition that the stage before it "
             "gives. Each term is the difference of two delays of a few tenths of a nanosecond taken with straight "
             "input ramps, and one picosecond on either moves the sum by 0.01 points, so the estimate can lie "
             "several times the change away from the chain.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - high phase in (ns)", "     - high phase out (ns)",
             "     - change (points)", "     - lone edges (points)", "     - Liberty estimate (points)",
             "     - run"]
    for corner, record, hand in clock["duties"]:
        lines += [f"   * - {corner}", f"     - {record['input_high']:.4f}", f"     - {record['output_high']:.4f}",
                  f"     - {record['change']:+.3f}", f"     - {record['edge_change']:+.3f}", f"     - {hand:+.3f}",
                  f"     - ``{record['run']}``"]
    comparison = clock["comparison"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - comparison", "     - figure",
              "     - reference", "     - tolerance", "     - holds",
              f"   * - {comparison.name}", f"     - {comparison.measured:+.4f} points",
              f"     - {comparison.reference:+.4f} points", f"     - {comparison.tolerance * 100:g} %",
              f"     - {'yes' if comparison.holds else 'no'}"]
    return lines + [""]


FLOP_LOAD = 0.02
CONSTRAINT_NAMES = {"setup_rise": "setup, D rising", "setup_fall": "setup, D falling", "hold_rise": "hold, D rising",
                    "hold_fall": "hold, D falling", "recovery_rise": "recovery of RESET_B",
                    "removal_rise": "removal of RESET_B"}


def flop_section(recipe, corners, build):
    """The flip-flop's constraints at every corner and its delays at the typical one."""
    typical = measure.corner_of(measure.TYPICAL_PROCESS, corners)
    slow = measure.corner_of(measure.SLOW_PROCESS, corners)
    title = f"Flip-flop {recipe.name}"
    lines = [title, "-" * len(title), "",
             f"{recipe.name} is a master-slave flip-flop of transmission gates that takes D on the rising edge of "
             "CLK, and RESET_B low clears both latches. Each constraint is the least time between the constrained "
             "edge and the clock's edge, at their 50 % points, at which the flip-flop still works. It works where Q "
             f"settles within {constraints.SETTLED * 100:g} % of its rail by the end of the run and clock-to-Q is "
             f"no more than {(constraints.PUSH_OUT - 1) * 100:g} % above its value with a long setup, or with the "
             "reset released long before for recovery. Removal works where Q stays within "
             f"{constraints.SETTLED * 100:g} % of VSS, and hold where Q also keeps the captured level within "
             f"{constraints.SETTLED * 100:g} % of the swing once it has settled. Q carries {constraints.LOAD * 1e3:g} fF. "
             f"Each table is found by bisection over {constraints.STEPS} halvings of a bracket from "
             f"{constraints.BRACKET[0]:g} to {constraints.BRACKET[1]:g} ns, inside one ngspice control loop, on an "
             f"index of CLK transitions of {', '.join(f'{slew:g}' for slew in constraints.CLOCK_SLEWS)} ns by D or "
             f"RESET_B transitions of {', '.join(f'{slew:g}' for slew in constraints.PIN_SLEWS)} ns. Both ends of "
             "every bracket are simulated first, and a bracket whose ends do not fail and pass is an error. The "
             f"pulse widths are found in the same way with {constraints.PULSE_SLEW:g} ns edges, each the worse of "
             "its two states. ``tests/test_constraints.py`` sets one setup figure at the typical corner against a "
             "second simulation that moves the D edge in fixed steps of 5 ps.", ""]
    for corner in corners:
        records = measure.load(build, "constraint", corner, recipe)["records"]
        lines += [f"Constraints at {corner.name}, from ``build/char/runs/constraint/{corner.name}/{recipe.name}``.",
                  "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - constraint",
                  f"     - at {constraints.CLOCK_SLEWS[0]:g} ns on both pins (ns)",
                  "     - least over the index (ns)", "     - greatest over the index (ns)"]
        for name in constraints.TABLES:
            values = [value for row in records[name]["values"] for value in row]
            lines += [f"   * - {CONSTRAINT_NAMES[name]}", f"     - {records[name]['values'][0][0]:.4f}",
                      f"     - {min(values):.4f}", f"     - {max(values):.4f}"]
        pulse = records["pulse"]
        for key, name in (("clock_high", "CLK high"), ("clock_low", "CLK low"), ("reset_low", "RESET_B low")):
            lines += [f"   * - least {name} pulse", f"     - {pulse[key]:.4f}", "     -", "     -"]
        lines.append("")

    grid = measure.load(build, "clock", typical, recipe)
    reset = measure.load(build, "reset", typical, recipe)
    search = measure.load(build, "search", slow, recipe)
    i, j = grid["slews"].index(TABLE_SLEW), grid["loads"].index(FLOP_LOAD)
    library = views.parse(Path(build) / "lib" / views.liberty_name(typical))
    edge = views.flop_arc(library, recipe, recipe.outputs[0], recipe.clock, "rising_edge")
    at_limit = [liberty_value(edge, name, TABLE_SLEW, search["max_capacitance"]) for name in ("cell_rise", "cell_fall")]
    lines += [f"Delays at {typical.name} with a CLK or RESET_B transition of {TABLE_SLEW:g} ns, from "
              f"``build/char/runs/clock/{typical.name}/{recipe.name}`` and "
              f"``build/char/runs/reset/{typical.name}/{recipe.name}``. max_capacitance comes from the search at "
              f"{slow.name} by the library's rule.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - figure", "     - value",
              f"   * - clock-to-Q at {FLOP_LOAD * 1e3:g} fF, Q rising and falling",
              f"     - {grid['cell_rise'][i][j]:.3f} and {grid['cell_fall'][i][j]:.3f} ns",
              f"   * - clock-to-Q at max_capacitance, Q rising and falling (typical Liberty)",
              f"     - {at_limit[0]:.3f} and {at_limit[1]:.3f} ns",
              f"   * - reset-to-Q at {FLOP_LOAD * 1e3:g} fF",
              f"     - {reset['cell_fall'][i][j]:.3f} ns",
              "   * - max_capacitance of Q", f"     - {search['max_capacitance'] * 1e3:g} fF"]
    return lines + [""]


def liberty_value(timing, name, slew, load):
    return views.interpolate(views.read_table(timing, name), slew, load)


def document(results, pads, header, leakage_lines=(), clock_lines=(), kit_lines=()):
    lines = [f".. {header}", "", "Drive figures", "=============", "",
             "The drive figures follow the method of the sg13g2_io documentation (Choosing the Right Drive "
             "Strength, section 1.4.3). Every figure is simulated by our own ngspice decks on the netlist that "
             "``signoff extract`` writes, at the corner named in each table, and each names the run folder of "
             "the build that made it.", "",
             "Rout is VDD / Isink with the output driven low and held at VDD. VOL is simulated against "
             "10 kΩ to VDD, with the documentation's VDD · Rout / (Rout + Rload) beside it as its pessimistic "
             "estimate and VDD · Ron / (Ron + Rload) as the hand calculation, where Ron is measured at a drain "
             "voltage of 0.1 V. The rise-time estimate is C · ΔV / I with the source current and the swing "
             "between the 10 % and 90 % thresholds, set against the simulated rise_transition at the largest "
             "load of the index, driven by the sharpest input of the index (0.02 ns). The simulated rise is "
             "checked against C times the integral of dV / I over the same swing, from a DC sweep of the "
             "output with the output stage fully on. max_capacitance is the largest load at which the "
             "worse output transition at the slow corner, driven by a 1.2 ns input, stays within "
             "0.95 × 1.2 ns, rounded down to 1 fF.", "",
             "The toggle rate is the highest frequency of a square input of half duty, with straight edges of "
             f"{rate.SLEW:g} ns from 10 % to 90 %, at which the output, loaded with its max_capacitance at the "
             f"slow corner, swings by at least {rate.SWING * 100:g} % of VDD in every cycle after the first "
             f"{rate.JUDGED}. It is found by bisection over {rate.STEPS} steps of equal ratio between "
             f"{rate.BRACKET[0] / 1e6:g} MHz and {rate.BRACKET[1] / 1e6:g} MHz, and both ends of that bracket are "
             f"simulated first. The input itself swings fully up to {rate.INPUT_BOUND / 1e9:g} GHz, above the "
             "bracket, so every rate here is bounded by the cell and not by its input. The hand calculation takes "
             "the output as straight ramps, each over its 10 % to 90 % transition divided by 0.8, with the phases "
             "between the output's 50 % points shorter and longer than half the period by the difference of the "
             f"two delays, and asks the shorter phase to hold {rate.SWING * 100:g} % of the mean ramp. Its delays "
             f"and transitions are the slow Liberty's at {rate.SLEW:g} ns and max_capacitance. The mean VDD "
             "current over the judged cycles at the toggle rate is set against the rate times the supply energy "
             "of one rise and one fall in the slow Liberty, which is the internal energy of both edges and the "
             "load's C · VDD².", "",
             "The Liberty's input capacitance, supply energy and leakage are each compared once with a second "
             "simulation in its own deck, whose runs lie in ``build/char/runs/crosscheck``. The input charge is "
             f"taken over an edge of {crosscheck.CAPACITANCE_SLEW:g} ns at the largest load of the index, where the "
             "Liberty's is taken at 0.1 ns and the lightest load. The supply energy of each output edge is "
             f"integrated over a window of {crosscheck.ENERGY_SETTLING:g} times the grid's settling, at "
             f"{crosscheck.ENERGY_SLEW:g} ns and the fourth load from the heaviest of the index, and set against the "
             "Liberty's internal energy there with the leakage over the window and, on a rising output, the load's "
             "C · VDD². The "
             "supply energies of a rise and a fall differ by that C · VDD², so a swap of the two edges fails. The "
             "leakage is the supply current at the end of a transient that holds each input state for "
             f"{decks.LEAKAGE_HOLD:g} s, where the Liberty's comes from an operating point, at the slow corner where "
             "it is largest.", "",
             "Drive strength selection", "------------------------", "",
             "The table sets out each drive as the documentation sets out its output pads.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - max_capacitance (fF)", "     - load index (fF)", "     - Rout at the slow corner"]
    for name, (values, _) in results.items():
        lines += [f"   * - {name}", f"     - {values['max_capacitance'] * 1e3:g}",
                  f"     - {values['loads'][0] * 1e3:g} to {values['loads'][-1] * 1e3:g}",
                  f"     - {values['rout'] / 1e3:.3g} kΩ ({values['vdd']:g} V / {milli(values['sink_current'])} mA)"]
    lines += ["", "The kit's output pads, as its typical sg13g2_io Liberty gives them, are read back for "
              "comparison only and set no limit of ours.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - pad", "     - max_capacitance (fF)", "     - load index (fF)"]
    for pad, (capacitance, (low, high)) in pads.items():
        lines += [f"   * - {pad}", f"     - {capacitance * 1e15:.0f}", f"     - {low * 1e15:g} to {high * 1e15:g}"]
    lines.append("")
    lines += list(kit_lines)
    lines += list(leakage_lines)
    lines += list(clock_lines)
    for name, (values, comparisons) in results.items():
        runs = {key: f"``{value}``" for key, value in values["runs"].items()}
        lines += [name, "-" * len(name), "",
                  f"Figures at {values['corner']} ({values['vdd']:g} V).", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 40 20 40", "",
                  "   * - figure", "     - value", "     - run"]
        rows = [
            ("max_capacitance", f"{values['max_capacitance'] * 1e3:g} fF", runs["search"]),
            ("load index", f"{values['loads'][0] * 1e3:g} to {values['loads'][-1] * 1e3:g} fF", "the recipe"),
            ("Isink", f"{milli(values['sink_current'])} mA", runs["drive"]),
            ("Isource", f"{milli(values['source_current'])} mA", runs["drive"]),
            ("Rout", f"{values['rout'] / 1e3:.3g} kΩ", runs["drive"]),
            ("Ron at 0.1 V", f"{values['ron'] / 1e3:.3g} kΩ", runs["drive"]),
            ("VOL, simulated", f"{values['vol']:.3g} V", runs["drive"]),
            ("VOL, documentation's estimate", f"{values['vol_estimate']:.3g} V", runs["drive"]),
            ("VOL, hand calculation with Ron", f"{values['vol_hand']:.3g} V", runs["drive"]),
            (f"rise, estimate C · ΔV / I at {values['rise_load'] * 1e3:g} fF", f"{values['rise_estimate']:.3g} ns",
             runs["drive"]),
            (f"rise, simulated at {values['rise_load'] * 1e3:g} fF", f"{values['rise_simulated']:.3g} ns",
             runs["slow_grid"]),
            ("rise, simulated over estimate", f"{values['rise_simulated'] / values['rise_estimate']:.3g}", ""),
            (f"toggle rate at {values['rate_load'] * 1e3:g} fF", f"{values['rate'] / 1e6:.4g} MHz", runs["rate"]),
            ("toggle rate, straight ramps of the Liberty", f"{values['hand_rate'] / 1e6:.4g} MHz", ""),
            ("mean VDD current at the toggle rate", f"{milli(values['rate_current'])} mA", runs["rate"]),
        ]
        for figure, value, run in rows:
            lines += [f"   * - {figure}", f"     - {value}", f"     - {run}"]
        lines += ["", f"Delays at {values['typical']} with an input transition of {TABLE_SLEW:g} ns, "
                  f"from {runs['typical_grid']}.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - load (fF)", "     - cell_rise (ns)",
                  "     - cell_fall (ns)"]
        for load, rise, fall in zip(values["loads"], values["cell_rise"], values["cell_fall"]):
            lines += [f"   * - {load * 1e3:g}", f"     - {rise:.3g}", f"     - {fall:.3g}"]
        lines += ["", "Comparisons with a hand calculation or a second simulation.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - comparison", "     - figure",
                  "     - reference", "     - tolerance", "     - holds"]
        for comparison in comparisons:
            scale = 1e3 if comparison.unit == "mA" else 1
            lines += [f"   * - {comparison.name}", f"     - {comparison.measured * scale:.4g} {comparison.unit}",
                      f"     - {comparison.reference * scale:.4g} {comparison.unit}",
                      f"     - {comparison.tolerance * 100:g} %", f"     - {'yes' if comparison.holds else 'no'}"]
        lines.append("")
    return "\n".join(lines)


def kit_pads():
    path = kit_root() / PAD_LIBERTY
    return {pad: drive.read_pad_drive(path, pad, "pad") for pad in PADS}


def write_document(build, corners, header):
    results = {recipe.name: drive_figures(recipe, corners, build) for recipe in measure.timed_cells()}
    leakages = {recipe.name: {corner.name: measure.load(build, "leakage", corner, recipe)["power"]
                              for corner in corners} for recipe in measure.leaky_cells()}
    clocks = []
    for recipe in measure.clock_cells():
        clocks += clock_section(recipe.name, clock_figures(recipe, corners, build))
    for recipe in measure.flop_cells():
        clocks += flop_section(recipe, corners, build)
    slow = measure.corner_of(measure.SLOW_PROCESS, corners)
    typical = measure.corner_of(measure.TYPICAL_PROCESS, corners)
    kit_lines = pads.section(pads.read_pads(), pads.drive_limits(Path(build) / "lib" / views.liberty_name(slow)))
    kit_lines += kitcells.section(kitcells.kit_rows(Path(build) / "lib" / views.liberty_name(typical),
                                                    Path(build) / "lef"))
    path = Path(build) / "doc" / "drive.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document(results, kit_pads(), header, leakage_section(leakages, corners), clocks, kit_lines))
    return results
