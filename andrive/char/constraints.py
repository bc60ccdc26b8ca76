import math
from dataclasses import dataclass
from functools import partial

from andrive.char.decks import DELAY, HIGH, LOW, instance, settle_ohm
from andrive.char.spice import header

CLOCK_SLEWS = (0.05, 0.5, 1.2)
PIN_SLEWS = (0.05, 0.5, 1.2)
LOAD = 0.02
PULSE_SLEW = 0.1
TABLES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery_rise", "removal_rise")

# pass criterion: Q within SETTLED of the swing from its rail at the end of the run, and clock-to-Q
# within PUSH_OUT of its reference
SETTLED = 0.1
PUSH_OUT = 1.1

# times in ns
START = 0.1
STEP = 0.04

# Q is given SETTLE, and the settling allowance of decks.py for LOAD, after the last edge of a run.
SETTLE = 1.0

# A run that needs Q at a level before its measured edge loads it with a pulse on CLK, PREAMBLE
# long, and starts its own edges QUIET after that pulse.
PREAMBLE = 1.0
QUIET = 0.5

# the setup, recovery and pulse width of the reference runs, and how long before the clock D takes the
# captured value in a hold run
LONG = 2.5

# Each search halves its bracket STEPS times, so an end is known to a 2**STEPS-th of the bracket.
STEPS = 9
BRACKET = (-0.6, 1.0)
PULSE_BRACKET = (0.05, 1.0)

# the figures that the deck prints for each run, in this order
FIGURES = ("offset", "before", "final", "delay", "excursion", "settle_excess", "delay_excess", "excursion_excess")
MARGINS = {"settle": "settle_excess", "delay": "delay_excess", "excursion": "excursion_excess"}

# echo prints six digits, so each printed margin is held to its figures within this part of its scale
PRINT_TOLERANCE = 1e-5


class ConstraintError(ValueError):
    pass


@dataclass(frozen=True)
class Search:
    """One bisection: the levels Q holds before the measured edge and must reach after it, and the margins
    of the pass criterion that apply."""
    kind: str
    initial: int
    target: int
    margins: tuple

    @property
    def bracket(self):
        return PULSE_BRACKET if self.kind == "pulse" else BRACKET

    @property
    def timed(self):
        return "delay" in self.margins


TIMED = ("settle", "delay")
GLITCH = ("settle", "delay", "excursion")
HELD = ("settle", "excursion")

SEARCHES = {
    "setup_rise": Search("setup", 0, 1, TIMED),
    "setup_fall": Search("setup", 1, 0, TIMED),
    "hold_rise": Search("hold", 1, 0, GLITCH),
    "hold_fall": Search("hold", 0, 1, GLITCH),
    "recovery_rise": Search("recovery", 0, 1, TIMED),
    "removal_rise": Search("removal", 0, 0, HELD),
}

# the pulse widths by figure and state, in the order the deck searches them
PULSES = (
    ("clock_high", "rise", Search("pulse", 0, 1, TIMED)),
    ("clock_high", "fall", Search("pulse", 1, 0, TIMED)),
    ("clock_low", "rise", Search("pulse", 0, 1, TIMED)),
    ("clock_low", "fall", Search("pulse", 1, 0, TIMED)),
    ("reset_low", "clock_low", Search("pulse", 1, 0, HELD)),
    ("reset_low", "clock_high", Search("pulse", 1, 0, HELD)),
)


def resolution(search, steps=STEPS):
    fail, passing = search.bracket
    return (passing - fail) / 2 ** steps


def ramp(slew):
    return slew / (HIGH - LOW)


def ports(recipe):
    data = [port for port in recipe.inputs if port not in (recipe.clock, recipe.clear)]
    if not recipe.clock or not recipe.clear or len(data) != 1:
        raise ConstraintError(f"{recipe.name} is not a flip-flop with one data input, a clock and a clear")
    return data[0], recipe.clock, recipe.clear


def source(port):
    return f"v{port.lower()}"


def circuit(recipe, corner, netlist, title):
    vdd = corner.vdd
    data, clock, clear = ports(recipe)
    lines = [header(title, corner, [netlist]), f"Vdd vdd 0 {vdd:g}"]
    lines += [f"V{port.lower()} {port.lower()} 0 pwl(0 0 1n 0)" for port in (data, clock, clear)]
    lines += [instance(recipe, "X1", {}, "q"), f"Cl q 0 {LOAD:g}p"]
    return lines + control(vdd)


def control(vdd):
    lines = [
        ".control",
        "set num_threads=1",
        # no operating point listing before each of the hundreds of transients
        "set noinit",
        f"echo \"result supply {vdd:g}\"",
    ]
    # every variable that must outlive "destroy all" is made before the first transient
    names = ["clock_ramp", "pin_ramp", "offset", "reference", "passed", "clock_time", "clock_start", "clock_end",
             "pin_start", "pin_end", "first_start", "first_end", "second_start", "second_end", "pulse_start",
             "pulse_end", "middle", "apex", "narrow", "width", "edge_start", "stop", "until", "band_time", "step"]
    names += list(FIGURES)
    names += [f"{end}_{figure}" for end in ("low", "high") for figure in FIGURES]
    lines += [f"let {name} = 0" for name in names]
    return lines


def pwl(name, points):
    values = " ".join(f"{time} {value}" if isinstance(value, str) else f"{time} {value:g}" for time, value in points)
    return f"alter @{name}[pwl] = [ {values} ]"


def settle_time(recipe):
    return SETTLE + settle_ohm(recipe) * LOAD * 1e-3


def preamble(vdd):
    """CLK points of one sharp pulse that loads D before the measured edge, and the time after it."""
    edge = ramp(PULSE_SLEW)
    points = [("0", 0.0), (f"{START:g}n", 0.0), (f"{START + edge:g}n", vdd), (f"{START + edge + PREAMBLE:g}n", vdd),
              (f"{START + 2 * edge + PREAMBLE:g}n", 0.0)]
    return points, START + 2 * edge + PREAMBLE + QUIET


def measures(search, vdd, settle, step=STEP):
    """Control lines that run the transient and judge it. The waveform lines set clock_time, edge_start and
    stop first; Q is meant to be at the other level before edge_start and at the target level at stop. step, in
    ns, is also the largest time step of the transient."""
    target = level(search.target, vdd)
    initial = level(search.initial, vdd)
    band = SETTLED * vdd
    toward = "rise" if search.target else "fall"
    lines = [
        f"let stop = stop + {settle:g}n",
        f"let until = stop + {step / 2:g}n",
        "echo \"result until $&until\"",
        f"tran {step:g}n $&until",
        "meas tran at_edge find v(q) at=$&edge_start",
        "meas tran at_stop find v(q) at=$&stop",
        "let before = at_edge",
        "let final = at_stop",
        f"let settle_excess = abs(final - {target:g}) - {band:g}",
        "let delay = 0",
        "let excursion = 0",

        # delay and excursion are measured where Q went from its initial level to its target
        f"if (settle_excess le 0) & (abs(before - {initial:g}) le {band:g})",
    ]
    if search.timed:
        lines += [
            f"meas tran crossing when v(q)={DELAY * vdd:g} {toward}=last",
            "let delay = crossing - clock_time",
        ]
    if search.initial == search.target:
        lines += ["let band_time = edge_start"]
    else:
        lines += [
            f"meas tran entered when v(q)={target - band if search.target else band:g} {toward}=1 from=$&edge_start",
            # Q stands on the band's edge where it enters it, so the window starts one step later
            f"let band_time = entered + {step:g}n",
        ]
    lines += [
        "meas tran top max v(q) from=$&band_time to=$&stop",
        "meas tran bottom min v(q) from=$&band_time to=$&stop",
        f"let excursion = top - {target:g}",
        f"if {target:g} - bottom > excursion",
        f"let excursion = {target:g} - bottom",
        "end",
        "end",
        f"let delay_excess = delay - {PUSH_OUT:g}*reference",
        f"let excursion_excess = excursion - {band:g}",
        "let passed = 1",
    ]
    for margin in search.margins:
        lines += [f"if {MARGINS[margin]} > 0", "let passed = 0", "end"]
    lines.append("destroy all")
    return lines


def keep(end):
    return [f"let {end}_{figure} = {figure}" for figure in FIGURES]


def bisection(search, run, index, steps=STEPS):
    """Control lines that run the reference, both ends of the bracket and the bisection for one point."""
    fail, passing = search.bracket
    lines = []
    if search.timed:
        lines += [f"let offset = {LONG:g}n", "let reference = 0"]
        lines += run(reference=True)
        lines += ["let reference = delay", f"echo \"result reference {index} $&before $&final $&delay\""]
    else:
        lines += ["let reference = 0"]
    for end, offset in (("low", fail), ("high", passing)):
        lines += [f"let offset = {offset:g}n"]
        lines += run(reference=False)
        lines += keep(end)
    lines += [
        "let step = 0",
        f"while step < {steps}",
        "let offset = (low_offset + high_offset)/2",
    ]
    lines += run(reference=False)
    lines += ["if passed > 0.5"]
    lines += keep("high")
    lines += ["else"]
    lines += keep("low")
    lines += ["end", "let step = step + 1", "end"]
    for end in ("low", "high"):
        values = " ".join(f"$&{end}_{figure}" for figure in FIGURES)
        lines.append(f"echo \"result {end} {index} {values}\"")
    return lines


def later(name, first, second):
    return [f"let {name} = {first}", f"if {second} > {name}", f"let {name} = {second}", "end"]


def table_run(recipe, search, vdd, reference, driven=None, step=STEP):
    """Control lines of one run at offset: the sources, the transient and its judgement. With driven, the name of
    the source of an inverting cell whose output is D, that source takes D's wave inverted."""
    data, clock, clear = ports(recipe)
    inverted = driven is not None
    captured = level(search.target != inverted, vdd)
    other = level(search.initial != inverted, vdd)
    wave = driven or source(data)
    kind = "setup" if reference and search.kind == "hold" else search.kind
    lines = []
    if kind in ("setup", "hold"):
        # a preamble loads the other value, and D takes the captured value before the measured edge
        points, free = preamble(vdd)
        lead = "offset" if kind == "setup" else f"{LONG:g}n"
        lines += later("clock_time", "clock_ramp/2", f"{lead} + pin_ramp/2")
        lines += [
            f"let clock_time = clock_time + {free:g}n",
            "let clock_start = clock_time - clock_ramp/2",
            "let clock_end = clock_time + clock_ramp/2",
            "let edge_start = clock_start",
        ]
        if kind == "setup":
            lines += [
                "let pin_start = clock_time - offset - pin_ramp/2",
                "let pin_end = pin_start + pin_ramp",
                pwl(wave, [("0", other), ("$&pin_start", other), ("$&pin_end", captured)]),
            ]
        else:
            lines += [
                f"let first_start = clock_time - {LONG:g}n - pin_ramp/2",
                "let first_end = first_start + pin_ramp",
                "let pin_start = clock_time + offset - pin_ramp/2",
                "let pin_end = pin_start + pin_ramp",
                pwl(wave, [("0", other), ("$&first_start", other), ("$&first_end", captured),
                                   ("$&pin_start", captured), ("$&pin_end", other)]),
            ]
        lines += [
            pwl(source(clock), points + [("$&clock_start", 0.0), ("$&clock_end", vdd)]),
            pwl(source(clear), [("0", vdd), ("1n", vdd)]),
        ]
    else:
        # the clear, held from the operating point, starts Q low and is released at the offset
        sign = "-" if kind == "recovery" else "+"
        lead = "offset + pin_ramp/2" if kind == "recovery" else "pin_ramp/2 - offset"
        lines += later("clock_time", "clock_ramp/2", lead)
        lines += [
            f"let clock_time = clock_time + {START:g}n",
            "let clock_start = clock_time - clock_ramp/2",
            "let clock_end = clock_time + clock_ramp/2",
            f"let pin_start = clock_time {sign} offset - pin_ramp/2",
            "let pin_end = pin_start + pin_ramp",
            pwl(source(data), [("0", vdd), ("1n", vdd)]),
            pwl(source(clock), [("0", 0.0), ("$&clock_start", 0.0), ("$&clock_end", vdd)]),
            pwl(source(clear), [("0", 0.0), ("$&pin_start", 0.0), ("$&pin_end", vdd)]),
        ]
        lines += ["let edge_start = clock_start", "if pin_start < edge_start", "let edge_start = pin_start", "end"]
    lines += later("stop", "clock_end", "pin_end")
    lines += measures(search, vdd, settle_time(recipe), step)
    return lines


def table(recipe, corner, netlist, name):
    search = SEARCHES[name]
    vdd = corner.vdd
    lines = circuit(recipe, corner, netlist, f"{recipe.name} {name} search at {corner.name}")
    lines += [
        "compose clock_slews values " + " ".join(f"{slew:g}n" for slew in CLOCK_SLEWS),
        "compose pin_slews values " + " ".join(f"{slew:g}n" for slew in PIN_SLEWS),
        "let i = 0",
        f"while i < {len(CLOCK_SLEWS)}",
        "let j = 0",
        f"while j < {len(PIN_SLEWS)}",
        f"let clock_ramp = clock_slews[i]/{HIGH - LOW:g}",
        f"let pin_ramp = pin_slews[j]/{HIGH - LOW:g}",
    ]
    lines += bisection(search, partial(table_run, recipe, search, vdd), "$&i $&j")
    lines += ["let j = j + 1", "end", "let i = i + 1", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_run(recipe, figure, state, search, vdd, reference):
    """Control lines of one run with a pulse of width offset, or LONG for the reference."""
    data, clock, clear = ports(recipe)
    edge = ramp(PULSE_SLEW)
    captured = level(search.target, vdd)
    other = level(search.initial, vdd)
    points, free = preamble(vdd)
    lines = [f"let width = {LONG:g}n" if reference else "let width = offset"]
    if figure == "clock_high":
        # D takes its new value after the preamble, long before the pulse
        lines += shape(free + edge + LONG, edge, 0.0, vdd)
        lines += [
            pwl(source(data), [("0", other), (f"{free:g}n", other), (f"{free + edge:g}n", captured)]),
            pwl(source(clear), [("0", vdd), ("1n", vdd)]),
        ]
        lines += pulse_pwl(source(clock), points, 0.0, vdd)
        lines += ["let clock_time = pulse_start"]
    elif figure == "clock_low":
        # the preamble loads the other value, D changes while CLK is high, and the low phase ends in the
        # measured edge
        change = START + edge + PREAMBLE / 2
        lines += shape(START + edge + PREAMBLE + edge / 2, edge, vdd, 0.0)
        lines += [
            pwl(source(data), [("0", other), (f"{change:g}n", other), (f"{change + edge:g}n", captured)]),
            pwl(source(clear), [("0", vdd), ("1n", vdd)]),
        ]
        lines += pulse_pwl(source(clock), points[:3], vdd, 0.0)
        lines += ["let clock_time = pulse_end"]
    else:
        # the preamble loads a one, and CLK stays at the state's level through the pulse on the clear
        held = points if state == "clock_low" else points[:4]
        lines += shape(free + edge / 2, edge, vdd, 0.0)
        lines += [
            pwl(source(data), [("0", vdd), ("1n", vdd)]),
            pwl(source(clock), held),
        ]
        lines += pulse_pwl(source(clear), [("0", vdd)], vdd, 0.0)
        lines += ["let clock_time = pulse_start"]
    lines += ["let edge_start = first_start", "let stop = second_end"]
    lines += measures(search, vdd, settle_time(recipe))
    return lines


def shape(start, edge, rest, peak):
    """A pulse from rest towards peak with its edges at start and start + width, by their 50 % points.
    A pulse narrower than its ramp turns back before it reaches the peak."""
    return [
        f"let pulse_start = {start:g}n",
        "let pulse_end = pulse_start + width",
        f"let first_start = pulse_start - {edge / 2:g}n",
        f"let first_end = pulse_start + {edge / 2:g}n",
        f"let second_start = pulse_end - {edge / 2:g}n",
        f"let second_end = pulse_end + {edge / 2:g}n",
        "let middle = (pulse_start + pulse_end)/2",
        f"let apex = {rest:g} + {peak - rest:g}*(0.5 + width/{2 * edge:g}n)",
        f"let narrow = width lt {edge:g}n",
    ]


def pulse_pwl(name, points, rest, peak):
    return [
        "if narrow",
        pwl(name, points + [("$&first_start", rest), ("$&middle", "$&apex"), ("$&second_end", rest)]),
        "else",
        pwl(name, points + [("$&first_start", rest), ("$&first_end", peak), ("$&second_start", peak),
                            ("$&second_end", rest)]),
        "end",
    ]


def pulse(recipe, corner, netlist):
    vdd = corner.vdd
    lines = circuit(recipe, corner, netlist, f"{recipe.name} pulse width search at {corner.name}")
    for number, (figure, state, search) in enumerate(PULSES):
        lines.append(f"* {figure} {state}")
        lines += bisection(search, partial(pulse_run, recipe, figure, state, search, vdd), str(number))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decks(recipe, corner, netlist):
    found = [(name, table(recipe, corner, netlist, name)) for name in TABLES]
    return found + [("pulse", pulse(recipe, corner, netlist))]


def record(name, results, where):
    if name == "pulse":
        return pulse_record(results, where)
    if name not in SEARCHES:
        raise ConstraintError(f"{where}: no constraint table called {name}")
    search = SEARCHES[name]
    vdd = supply(results, where)
    points = [(i, j) for i in range(len(CLOCK_SLEWS)) for j in range(len(PIN_SLEWS))]
    references = indexed(results, "reference", 2, 3, points, where) if search.timed else {}
    lows = indexed(results, "low", 2, len(FIGURES), points, where)
    highs = indexed(results, "high", 2, len(FIGURES), points, where)
    values, failing, delays = ([[None] * len(PIN_SLEWS) for _ in CLOCK_SLEWS] for _ in range(3))
    for i, j in points:
        at = f"{where}: {name} at a CLK transition of {CLOCK_SLEWS[i]:g} ns and a pin transition of {PIN_SLEWS[j]:g} ns"
        delay = reference_delay(search, vdd, references.get((i, j)), at)
        low, high = ends(search, vdd, delay, lows[i, j], highs[i, j], at)
        values[i][j], failing[i][j], delays[i][j] = nanoseconds(high), nanoseconds(low), nanoseconds(delay)
    found = {"table": name, "index_1": list(CLOCK_SLEWS), "index_2": list(PIN_SLEWS), "values": values,
             "failing": failing, "resolution": resolution(search), "load": LOAD}
    if search.timed:
        found["reference_delay"] = delays
    return found


def pulse_record(results, where):
    vdd = supply(results, where)
    numbers = list(range(len(PULSES)))
    timed = [number for number, (_, _, search) in enumerate(PULSES) if search.timed]
    references = indexed(results, "reference", 1, 3, [(number,) for number in timed], where)
    lows = indexed(results, "low", 1, len(FIGURES), [(number,) for number in numbers], where)
    highs = indexed(results, "high", 1, len(FIGURES), [(number,) for number in numbers], where)
    states, failing, delays = {}, {}, {}
    for number, (figure, state, search) in enumerate(PULSES):
        at = f"{where}: {figure} with {state}"
        delay = reference_delay(search, vdd, references.get((number,)), at)
        low, high = ends(search, vdd, delay, lows[number,], highs[number,], at)
        states.setdefault(figure, {})[state] = nanoseconds(high)
        failing.setdefault(figure, {})[state] = nanoseconds(low)
        if search.timed:
            delays.setdefault(figure, {})[state] = nanoseconds(delay)
    found = {"table": "pulse"}
    found.update(worst(states))
    found.update({"slew": PULSE_SLEW, "states": states, "failing": failing, "reference_delay": delays,
                  "resolution": resolution(PULSES[0][2]), "load": LOAD})
    return found


def nanoseconds(seconds):
    # to the femtosecond, without the bisection's rounding noise or a negative zero
    return round(seconds * 1e9, 6) + 0.0


def worst(states):
    """Each pulse width is the widest of its states."""
    return {figure: max(widths.values()) for figure, widths in states.items()}


def supply(results, where):
    rows = results.get("supply")
    if not isinstance(rows, list) or len(rows) != 1 or not numeric(rows[0], 1) or not rows[0][0] > 0:
        raise ConstraintError(f"{where}: expected one result supply of one positive value, got {rows}")
    return float(rows[0][0])


def numeric(row, count):
    return (isinstance(row, (list, tuple)) and len(row) == count
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in row))


def indexed(results, name, count, width, keys, where):
    """The rows of one result name by their leading indices, each key of keys once."""
    rows = results.get(name)
    if not isinstance(rows, list):
        raise ConstraintError(f"{where}: no result {name}")
    found = {}
    for row in rows:
        if not numeric(row, count + width):
            raise ConstraintError(f"{where}: a result {name} is not {count + width} numbers: {row}")
        if not all(float(value).is_integer() for value in row[:count]):
            raise ConstraintError(f"{where}: a result {name} has an index that is no whole number: {row}")
        key = tuple(int(value) for value in row[:count])
        if key not in keys:
            raise ConstraintError(f"{where}: result {name} {key} is out of range")
        if key in found:
            raise ConstraintError(f"{where}: result {name} {key} is repeated")
        found[key] = [float(value) for value in row[count:]]
    missing = [key for key in keys if key not in found]
    if missing:
        raise ConstraintError(f"{where}: result {name} is missing for {missing}")
    return found


def reference_delay(search, vdd, row, at):
    if not search.timed:
        return 0.0
    before, final, delay = row
    if abs(before - level(search.initial, vdd)) > SETTLED * vdd:
        raise ConstraintError(f"{at}: Q was at {before:.4g} V before the edge of the reference run")
    if abs(final - level(search.target, vdd)) > SETTLED * vdd:
        raise ConstraintError(f"{at}: Q ended at {final:.4g} V in the reference run")
    if not delay > 0:
        raise ConstraintError(f"{at}: the reference clock-to-Q of {delay:g} s is not positive")
    return delay


def level(high, vdd):
    return vdd if high else 0.0


def passes(search, vdd, reference, figures, at):
    """Whether one run meets the criterion, from its figures, which must agree with the margins printed."""
    target = level(search.target, vdd)
    if abs(figures["before"] - level(search.initial, vdd)) > SETTLED * vdd:
        raise ConstraintError(f"{at}: Q was at {figures['before']:.4g} V before the edge of the run at "
                              f"{figures['offset'] * 1e9:.5g} ns")
    expected = {
        "settle_excess": (abs(figures["final"] - target) - SETTLED * vdd, vdd),
        "delay_excess": (figures["delay"] - PUSH_OUT * reference, reference),
        "excursion_excess": (figures["excursion"] - SETTLED * vdd, vdd),
    }
    for name, (value, scale) in expected.items():
        if abs(figures[name] - value) > PRINT_TOLERANCE * scale:
            raise ConstraintError(f"{at}: the printed {name} {figures[name]:g} of the run at "
                                  f"{figures['offset'] * 1e9:.5g} ns does not agree with its figures ({value:g})")
    return all(figures[MARGINS[margin]] <= 0 for margin in search.margins)


def ends(search, vdd, reference, low, high, at, steps=STEPS):
    """The failing and the passing end of one search, in s, checked against the criterion."""
    fail_end, pass_end = (value * 1e-9 for value in search.bracket)
    tolerance = PRINT_TOLERANCE * (pass_end - fail_end)
    low, high = dict(zip(FIGURES, low)), dict(zip(FIGURES, high))
    if passes(search, vdd, reference, low, at):
        if abs(low["offset"] - fail_end) <= tolerance:
            raise ConstraintError(f"{at}: the bracket does not close, its failing end {fail_end * 1e9:g} ns passes")
        raise ConstraintError(f"{at}: the failing end {low['offset'] * 1e9:.5g} ns meets the criterion")
    if not passes(search, vdd, reference, high, at):
        if abs(high["offset"] - pass_end) <= tolerance:
            raise ConstraintError(f"{at}: the bracket does not close, its passing end {pass_end * 1e9:g} ns fails")
        raise ConstraintError(f"{at}: the passing end {high['offset'] * 1e9:.5g} ns does not meet the criterion")
    step = resolution(search, steps) * 1e-9
    if abs(high["offset"] - low["offset"] - step) > tolerance:
        raise ConstraintError(f"{at}: the search ended at {low['offset'] * 1e9:.5g} and {high['offset'] * 1e9:.5g} "
                              f"ns, not one step of {step * 1e9:.4g} ns apart")
    if not (fail_end - tolerance <= low["offset"] and high["offset"] <= pass_end + tolerance):
        raise ConstraintError(f"{at}: the search ended outside its bracket")
    return low["offset"], high["offset"]
