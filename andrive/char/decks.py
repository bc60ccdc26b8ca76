from andrive.char.spice import header

# 0.8 and 1.8 ns keep the tables' interpolation above 0.5 ns close to our own simulation, which
# python -m andrive.char.midpoint checks between the points.
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.5, 0.8, 1.2, 1.8, 2.5)
DELAY = 0.5
LOW = 0.1
HIGH = 0.9
MAX_TRANSITION = 1.2
CAPACITANCE_SLEW = 0.1
MARGIN = 0.95
START = 0.1e-9
STEP = 5e-12

# A run whose end falls on a multiple of the step can end on a step of 1e-23 s, which ngspice
# reports as a time step too small, so each run ends half a step off that grid.

# Settling allowance per farad of load, for one finger of the output stage: five times a
# pessimistic 12 kOhm. Each run checks that its output did settle, so this sets run time only.
SETTLE_OHM = 5 * 12e3

# Bisection of max_capacitance over whole femtofarads from 1 fF to 4.096 pF.
SEARCH_LOW = 1
SEARCH_HIGH = 4096
SEARCH_STEPS = 12

# ngspice ends an operating point once each branch current moves by less than abstol plus reltol times
# the current, so the leakage run resolves no current below abstol. Its deck sets abstol to this value,
# below the default of 1 pA, because an inverter leaks about 0.1 pA.
LEAKAGE_RESOLUTION = 1e-15

LOAD_RESISTANCE = 10e3
SWEEP_STEP = 0.005
ON_VOLTAGE = 0.1


def output_edges(recipe):
    """The output edges that follow a rising and then a falling input."""
    return ("fall", "rise") if recipe.inverting else ("rise", "fall")


def instance(recipe, name, inputs, output):
    nodes = {port: port.lower() for port in recipe.ports}
    nodes.update(inputs)
    nodes[recipe.outputs[0]] = output
    nodes["VDD"], nodes["VSS"] = "vdd", "0"
    return f"{name} {' '.join(nodes[port] for port in recipe.ports)} {recipe.name}"


def settle_ohm(recipe):
    return SETTLE_OHM / recipe.stages[-1].fingers


def edge_measures(vdd, first, second):
    """ngspice measures of delay and transition for the output edges after each input edge."""
    lines = []
    for number, (edge, output) in enumerate(zip(("rise", "fall"), (first, second)), start=1):
        low, high = (LOW * vdd, HIGH * vdd) if output == "rise" else (HIGH * vdd, LOW * vdd)
        lines += [
            f"meas tran d{number} trig v(a) val={DELAY * vdd:g} {edge}=1 targ v(y) val={DELAY * vdd:g} {output}=1",
            f"meas tran t{number} trig v(y) val={low:g} {output}=1 targ v(y) val={high:g} {output}=1",
        ]
    return lines


def transient(recipe, vdd, slew_expression, load_expression, step=STEP):
    """Control lines that run one rising and one falling input edge at a slew and a load."""
    return [
        f"let ramp = {slew_expression}/{HIGH - LOW:g}",
        f"let load = {load_expression}",
        f"let settle = 1n + {settle_ohm(recipe):g}*load",
        "let width = ramp + settle",
        f"let start = {START:g}",
        "let middle = start + ramp + width",
        "let stop = start + 2*ramp + 2*width",
        "let period = 4*ramp + 4*width",
        f"let beyond = stop + 0.5n + {step / 2:g}",
        "alter cl = $&load",
        f"alter @va[pulse] = [ 0 {vdd:g} $&start $&ramp $&ramp $&width $&period ]",
        "echo \"result until $&beyond\"",
        f"tran {step:g} $&beyond",
    ]


def circuit(recipe, corner, netlist, title):
    vdd = corner.vdd
    return [
        header(title, corner, [netlist]),
        f"Vdd vdd 0 {vdd:g}",
        f"Va a 0 pulse(0 {vdd:g} {START:g} 1n 1n 10n 22n)",
        instance(recipe, "X1", {recipe.inputs[0]: "a"}, "y"),
        "Cl y 0 1f",
        ".control",
        "set num_threads=1",
    ]


def grid(recipe, corner, netlist):
    vdd = corner.vdd
    first, second = output_edges(recipe)
    lines = circuit(recipe, corner, netlist, f"{recipe.name} delay, transition, energy and charge grid at {corner.name}")
    lines += [
        "compose slews values " + " ".join(f"{slew:g}n" for slew in SLEWS),
        "compose loads values " + " ".join(f"{load:g}p" for load in recipe.loads),
        "let i = 0",
        "while i < length(slews)",
        "let j = 0",
        "while j < length(loads)",
    ]
    lines += transient(recipe, vdd, "slews[i]", "loads[j]")
    lines += edge_measures(vdd, first, second)
    lines += [
        f"let power = -{vdd:g}*i(vdd)",
        "meas tran e1 integ power from=$&start to=$&middle",
        "meas tran e2 integ power from=$&middle to=$&stop",
        "meas tran q1 integ i(va) from=$&start to=$&middle",
        "meas tran q2 integ i(va) from=$&middle to=$&stop",
        "meas tran v1 find v(y) at=$&middle",
        "meas tran v2 find v(y) at=$&stop",
        "echo \"result point $&i $&j $&d1 $&t1 $&d2 $&t2 $&e1 $&e2 $&q1 $&q2 $&start $&middle $&stop $&v1 $&v2\"",
        "destroy all",
        "let j = j + 1",
        "end",
        "let i = i + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


POINT_LOOP_END = ["destroy all", "let k = k + 1", "end", "quit", ".endc", ".end"]


def point_loop(pairs):
    """A control loop over (slew, load) pairs, in ns and pF, that ends with POINT_LOOP_END."""
    return [
        "compose point_slews values " + " ".join(f"{slew:g}n" for slew, _ in pairs),
        "compose point_loads values " + " ".join(f"{load:g}p" for _, load in pairs),
        "let k = 0",
        "while k < length(point_slews)",
    ]


def points(recipe, corner, netlist, pairs, step=STEP):
    """Delay and transition of both output edges at each (slew, load) pair, in ns and pF, with the grid's runs."""
    vdd = corner.vdd
    first, second = output_edges(recipe)
    lines = circuit(recipe, corner, netlist, f"{recipe.name} delay and transition at chosen points at {corner.name}")
    lines += point_loop(pairs)
    lines += transient(recipe, vdd, "point_slews[k]", "point_loads[k]", step)
    lines += edge_measures(vdd, first, second)
    lines += [
        "meas tran v1 find v(y) at=$&middle",
        "meas tran v2 find v(y) at=$&stop",
        "echo \"result point $&k $&d1 $&t1 $&d2 $&t2 $&v1 $&v2\"",
    ] + POINT_LOOP_END
    return "\n".join(lines) + "\n"


def search(recipe, corner, netlist, slew=MAX_TRANSITION, limit=MARGIN * MAX_TRANSITION):
    """Bisection for the largest whole-femtofarad load whose worse output transition stays within limit."""
    vdd = corner.vdd
    first, second = output_edges(recipe)
    lines = circuit(recipe, corner, netlist, f"{recipe.name} max_capacitance search at {corner.name}")
    run = transient(recipe, vdd, f"{slew:g}n", "farads")
    run += edge_measures(vdd, first, second)
    return "\n".join(lines + bisection(run, limit)) + "\n"


def bisection(run, limit):
    """Control lines of the search around a run that leaves the output transitions in t1 and t2."""
    # the excess over the limit, since echo prints six digits and a transition at the limit would read as
    # meeting it
    run = run + ["let worst = t1", "if t2 > t1", "let worst = t2", "end", f"let excess = worst - {limit * 1e-9:g}"]
    lines = [
        f"let low = {SEARCH_LOW}",
        f"let high = {SEARCH_HIGH}",
        "let step = 0",
        f"while step < {SEARCH_STEPS}",
        "let middle_ff = floor((low + high)/2)",
        "let farads = middle_ff*1f",
    ]
    lines += run
    lines += [
        "if excess <= 0",
        "let low = middle_ff",
        "else",
        "let high = middle_ff",
        "end",
        "destroy all",
        "let step = step + 1",
        "end",
    ]
    for name in ("low", "high"):
        lines += [f"let farads = {name}*1f"]
        lines += run
        lines += [f"echo \"result {name} $&{name} $&t1 $&t2 $&excess\"", "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def leakage(recipe, corner, netlist):
    vdd = corner.vdd
    lines = [header(f"{recipe.name} leakage by state at {corner.name}", corner, [netlist]), f"Vdd vdd 0 {vdd:g}"]
    inputs = recipe.inputs
    for port in inputs:
        lines.append(f"V{port.lower()} {port.lower()} 0 0")
    nodes = {port: port.lower() for port in recipe.ports}
    nodes["VDD"], nodes["VSS"] = "vdd", "0"
    lines.append(f"X1 {' '.join(nodes[port] for port in recipe.ports)} {recipe.name}")
    lines += [f".option abstol={LEAKAGE_RESOLUTION:g}", ".control", "set num_threads=1"]
    for state in range(2 ** len(inputs)):
        for bit, port in enumerate(inputs):
            level = vdd if state >> bit & 1 else 0
            lines.append(f"alter v{port.lower()} dc = {level:g}")
        lines += ["op", f"echo \"result state {state} $&vdd#branch\"", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drive(recipe, corner, netlist, length):
    """Sink and source current, Ron, VOL and the source current from 10 % to 90 % of the swing."""
    vdd = corner.vdd
    low_in = vdd if recipe.inverting else 0
    high_in = 0 if recipe.inverting else vdd
    stage = recipe.stages[-1]
    lines = [
        header(f"{recipe.name} drive figures at {corner.name}", corner, [netlist]),
        f"Vdd vdd 0 {vdd:g}",
        f"Va a 0 {low_in:g}",
        instance(recipe, "X1", {recipe.inputs[0]: "a"}, "held"),
        f"Vheld held 0 {vdd:g}",
        instance(recipe, "X2", {recipe.inputs[0]: "a"}, "loaded"),
        f"Rload loaded vdd {LOAD_RESISTANCE:g}",
        f"Xn ndrain vdd 0 0 sg13_hv_nmos w={stage.n_width:g}u l={length:g}u ng=1 m=1",
        f"Vndrain ndrain 0 {vdd:g}",
        f"Xp pdrain 0 vdd vdd sg13_hv_pmos w={stage.p_width:g}u l={length:g}u ng=1 m=1",
        "Vpdrain pdrain 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "echo \"result sink $&vheld#branch $&v(loaded) $&vndrain#branch $&vpdrain#branch\"",
        "destroy all",
        f"alter vheld dc = {ON_VOLTAGE:g}",
        "op",
        "echo \"result on $&vheld#branch\"",
        "destroy all",
        f"alter va dc = {high_in:g}",
        "alter vheld dc = 0",
        "op",
        "echo \"result source $&vheld#branch\"",
        "destroy all",
        f"dc vheld {LOW * vdd:g} {HIGH * vdd:g} {SWEEP_STEP * vdd:g}",
        "let inverse = 1/vheld#branch",
        "let area = integ(inverse)",
        "let total = area[length(area) - 1]",
        "echo \"result sweep $&total\"",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# a chain of clock buffers at one clock, each stage loaded with the next and a fixed capacitor
CLOCK_STAGES = 4
CLOCK_PERIOD = 10e-9
CLOCK_LOAD = 0.05
CLOCK_SLEW = 0.1
CLOCK_CYCLE = 3
EDGE_WIDTH = 20e-9


def duty(recipe, corner, netlist):
    """Width of the high phase at the input and at the end of the chain, in the cycle CLOCK_CYCLE."""
    if recipe.inverting:
        raise ValueError(f"{recipe.name}: the duty-cycle chain is for buffers")
    vdd = corner.vdd
    ramp = CLOCK_SLEW * 1e-9 / (HIGH - LOW)
    width = CLOCK_PERIOD / 2 - ramp
    stop = START + (CLOCK_CYCLE + 1) * CLOCK_PERIOD + STEP / 2
    edges_stop = START + EDGE_WIDTH + 2 * ramp + CLOCK_PERIOD / 2 + STEP / 2
    lines = [
        header(f"{recipe.name} duty cycle through {CLOCK_STAGES} stages at {corner.name}", corner, [netlist]),
        f"Vdd vdd 0 {vdd:g}",
        f"Va s0 0 pulse(0 {vdd:g} {START:g} {ramp:g} {ramp:g} {width:g} {CLOCK_PERIOD:g})",
    ]
    for stage in range(1, CLOCK_STAGES + 1):
        lines.append(instance(recipe, f"X{stage}", {recipe.inputs[0]: f"s{stage - 1}"}, f"s{stage}"))
        lines.append(f"C{stage} s{stage} 0 {CLOCK_LOAD:g}p")
    middle = DELAY * vdd
    last = f"s{CLOCK_STAGES}"
    lines += [
        ".control",
        "set num_threads=1",
        f"echo \"result until {stop:g}\"",
        f"tran {STEP:g} {stop:g}",
        f"meas tran input trig v(s0) val={middle:g} rise={CLOCK_CYCLE} targ v(s0) val={middle:g} fall={CLOCK_CYCLE}",
        f"meas tran output trig v({last}) val={middle:g} rise={CLOCK_CYCLE} targ v({last}) val={middle:g} fall={CLOCK_CYCLE}",
        f"echo \"result duty $&input $&output {CLOCK_PERIOD:g}\"",
        "destroy all",

        # one rising and one falling edge, apart, through the same chain
        f"alter @va[pulse] = [ 0 {vdd:g} {START:g} {ramp:g} {ramp:g} {EDGE_WIDTH:g} {2 * EDGE_WIDTH + 4 * ramp:g} ]",
        f"echo \"result until {edges_stop:g}\"",
        f"tran {STEP:g} {edges_stop:g}",
        f"meas tran rising trig v(s0) val={middle:g} rise=1 targ v({last}) val={middle:g} rise=1",
        f"meas tran falling trig v(s0) val={middle:g} fall=1 targ v({last}) val={middle:g} fall=1",
        "echo \"result edges $&rising $&falling\"",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The flop's runs are long, so they take steps of up to FLOP_STEP. Against steps of 5 ps, its clock-to-Q grid at
# the typical corner moved no delay by more than 0.1 ps and no transition by more than 0.9 ps.
FLOP_STEP = 10e-12

# Settling allowance per farad of load for the flop's output inverter. Each run checks that Q did settle.
FLOP_SETTLE_OHM = 2 * 12e3


def flop_settle_ohm(recipe):
    return FLOP_SETTLE_OHM / recipe.stages[-1].fingers


# Edges that only bring a flop into a state, and the time after each of them
SET_SLEW = 0.1
SET_GAP = 1e-9
SET_RAMP = SET_SLEW * 1e-9 / (HIGH - LOW)

# The clock stays low this long between the two measured edges, so that the master takes the new D.
CLOCK_LOW = 2e-9

# A lone input edge moves only inner nodes. At the slow corner, twice this time after each edge moved no energy
# by more than 0.6 fJ.
TOGGLE_SETTLE = 2e-9

# The flop is bistable, so its leakage is the supply current at the end of a transient that sets the state.
# Trapezoidal integration leaves a ringing of tens of nanoamperes in that current after the last edge, so these
# runs integrate with gear. The inner node of a series pair that was charged to a threshold below the rail goes
# on charging through the device in weak inversion, with a current that falls as one over time, about 2 nA at
# 10 ns. The state is therefore held for LEAKAGE_HOLD, with steps of up to a hundredth of it, and the current at
# a tenth of the hold is printed beside the last one to show that it has settled.
LEAKAGE_HOLD = 0.1
LEAKAGE_STEP = 50e-12

# D's input capacitance is taken with the clock low and the clear released, where D drives the open master.
DATA_CHARGE = {"clock": 0, "clear": 1}

# RESET_B's input capacitance is taken with the clock low and D high, where its fall also lifts the master's
# inner node.
RESET_CHARGE = {"clock": 0, "data": 1}


def roles(recipe):
    """The data, clock and clear pins of a flop, and the name of its state."""
    data = [port for port in recipe.inputs if port not in (recipe.clock, recipe.clear)]
    if recipe.kind != "flop" or not recipe.clock or not recipe.clear or len(data) != 1 or len(recipe.outputs) != 1:
        raise ValueError(f"{recipe.name} is no flop with one data input, a clock, a clear and one output")
    return {"data": data[0], "clock": recipe.clock, "clear": recipe.clear, "state": recipe.function[recipe.outputs[0]]}


def pins(recipe, levels):
    """Levels given by role, as levels by pin and state name."""
    names = roles(recipe)
    return {names[role]: level for role, level in levels.items()}


def when(recipe, levels):
    """A Liberty condition over the inputs in port order and then the state."""
    order = list(recipe.inputs) + [roles(recipe)["state"]]
    return " & ".join(name if levels[name] else f"!{name}" for name in order if name in levels)


# Times of the flop's runs are sums of terms, each a number of seconds or the name of a value that the run sets.
def expression(terms):
    return " + ".join(term if isinstance(term, str) else f"{term:g}" for term in terms)


def evaluate(terms, values):
    return sum(values[term] if isinstance(term, str) else term for term in terms)


def preparation(recipe, levels):
    """Edges (pin, start, ramp, level) that bring the flop from the cleared operating point, every input low, to
    levels by pin, and the time at which it is there. settle names the time that the output takes to charge its
    load."""
    names = roles(recipe)
    data, clock, clear, state = (names[role] for role in ("data", "clock", "clear", "state"))
    if levels[state] and not levels[clear]:
        raise ValueError(f"{recipe.name}: a state of 1 needs the clear released")
    steps = []
    if levels[clear] or levels[state]:
        steps.append((clear, 1, (SET_GAP,)))
    if levels[state]:
        steps += [(data, 1, (SET_GAP,)), (clock, 1, ("settle", SET_GAP))]
    elif levels[clock]:
        steps.append((clock, 1, (SET_GAP,)))
    reached = {data: levels[state], clock: levels[state] or levels[clock]}
    for port in (clock, data):
        if reached[port] != levels[port]:
            steps.append((port, levels[port], (SET_GAP,)))
    time = (START,)
    edges = []
    for port, level, wait in steps:
        edges.append((port, time, (SET_RAMP,), level))
        time = time + (SET_RAMP,) + wait
    return edges, time


def schedule(recipe, vdd, edges):
    """Control lines that give each input a piecewise-linear source through edges of (pin, start, ramp, level),
    every input starting at 0 V."""
    lines = []
    points = {port: ["0", "0"] for port in recipe.inputs}
    levels = {port: 0 for port in recipe.inputs}
    for number, (port, start, ramp, level) in enumerate(edges):
        lines += [f"let edge{number} = {expression(start)}",
                  f"let edge{number}_end = edge{number} + {expression(ramp)}"]
        points[port] += [f"$&edge{number}", f"{levels[port] * vdd:g}", f"$&edge{number}_end", f"{level * vdd:g}"]
        levels[port] = level
    for port in recipe.inputs:
        lines.append(f"alter @v{port.lower()}[pwl] = [ {' '.join(points[port])} ]")
    return lines


def clock_sequence(recipe):
    """The edges of a clock-to-Q run, and its times by name, in order. The clock rises with D high, so that Q rises,
    and rises again after D has fallen, so that Q falls. ramp names the clock's ramp, settle the output's time."""
    names = roles(recipe)
    clock, data = names["clock"], names["data"]
    edges, ready = preparation(recipe, pins(recipe, {"clock": 0, "data": 1, "clear": 1, "state": 0}))
    times = {"start": ready, "middle": ("start", "ramp", "settle"), "fall": ("middle", SET_GAP),
             "second": ("fall", "ramp", CLOCK_LOW), "stop": ("second", "ramp", "settle")}
    edges += [(clock, ("start",), ("ramp",), 1), (data, ("middle",), (SET_RAMP,), 0),
              (clock, ("fall",), ("ramp",), 0), (clock, ("second",), ("ramp",), 1)]
    return edges, times


def flop_circuit(recipe, corner, netlist, title, options=()):
    lines = [header(title, corner, [netlist]), f"Vdd vdd 0 {corner.vdd:g}"]
    lines += [f"V{port.lower()} {port.lower()} 0 pwl(0 0 1n 0)" for port in recipe.inputs]
    nodes = {port: port.lower() for port in recipe.ports}
    nodes["VDD"], nodes["VSS"] = "vdd", "0"
    lines.append(f"X1 {' '.join(nodes[port] for port in recipe.ports)} {recipe.name}")
    lines.append(f"Cl {recipe.outputs[0].lower()} 0 1f")
    lines += list(options)
    return lines + [".control", "set num_threads=1"]


def clock_run(recipe, vdd, slew_expression, load_expression, step=FLOP_STEP):
    """Control lines of one clock-to-Q run, which leave Q's rise and fall transitions in t1 and t2."""
    clock = roles(recipe)["clock"].lower()
    output = recipe.outputs[0].lower()
    edges, times = clock_sequence(recipe)
    threshold, low, high = DELAY * vdd, LOW * vdd, HIGH * vdd
    lines = [
        f"let ramp = {slew_expression}/{HIGH - LOW:g}",
        f"let load = {load_expression}",
        f"let settle = 1n + {flop_settle_ohm(recipe):g}*load",
    ]
    lines += [f"let {name} = {expression(terms)}" for name, terms in times.items()]
    lines += [f"let beyond = stop + 0.5n + {step / 2:g}", "alter cl = $&load"]
    lines += schedule(recipe, vdd, edges)
    lines += [
        "echo \"result until $&beyond\"",
        f"tran {step:g} $&beyond",
        f"meas tran d1 trig v({clock}) val={threshold:g} rise=1 targ v({output}) val={threshold:g} rise=1",
        f"meas tran t1 trig v({output}) val={low:g} rise=1 targ v({output}) val={high:g} rise=1",
        f"meas tran d2 trig v({clock}) val={threshold:g} rise=2 targ v({output}) val={threshold:g} fall=1",
        f"meas tran t2 trig v({output}) val={high:g} fall=1 targ v({output}) val={low:g} fall=1",
    ]
    return lines


def index_vectors(recipe, names):
    lines = []
    if "slews" in names:
        lines.append("compose slews values " + " ".join(f"{slew:g}n" for slew in SLEWS))
    if "loads" in names:
        lines.append("compose loads values " + " ".join(f"{load:g}p" for load in recipe.loads))
    return lines


def clock_grid(recipe, corner, netlist):
    """Clock-to-Q delay, transition, supply energy and clock charge over the slew and load index."""
    vdd = corner.vdd
    clock = roles(recipe)["clock"].lower()
    output = recipe.outputs[0].lower()
    lines = flop_circuit(recipe, corner, netlist, f"{recipe.name} clock-to-Q grid at {corner.name}")
    lines += index_vectors(recipe, ("slews", "loads"))
    lines += ["let i = 0", "while i < length(slews)", "let j = 0", "while j < length(loads)"]
    lines += clock_run(recipe, vdd, "slews[i]", "loads[j]")
    lines += [
        f"let power = -{vdd:g}*i(vdd)",
        "meas tran e1 integ power from=$&start to=$&middle",
        "meas tran e2 integ power from=$&second to=$&stop",
        f"meas tran q1 integ i(v{clock}) from=$&start to=$&middle",
        f"meas tran q2 integ i(v{clock}) from=$&fall to=$&second",
        f"meas tran v0 find v({output}) at=$&start",
        f"meas tran v1 find v({output}) at=$&middle",
        f"meas tran v2 find v({output}) at=$&second",
        f"meas tran v3 find v({output}) at=$&stop",
        "echo \"result point $&i $&j $&d1 $&t1 $&d2 $&t2 $&e1 $&e2 $&q1 $&q2 "
        "$&start $&middle $&fall $&second $&stop $&v0 $&v1 $&v2 $&v3\"",
        "destroy all",
        "let j = j + 1",
        "end",
        "let i = i + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_points(recipe, corner, netlist, pairs, step=FLOP_STEP):
    """Clock-to-Q delay and transition of both edges at each (slew, load) pair, with the clock grid's runs."""
    output = recipe.outputs[0].lower()
    lines = flop_circuit(recipe, corner, netlist, f"{recipe.name} clock-to-Q at chosen points at {corner.name}")
    lines += point_loop(pairs)
    lines += clock_run(recipe, corner.vdd, "point_slews[k]", "point_loads[k]", step)
    lines += [
        f"meas tran v0 find v({output}) at=$&start",
        f"meas tran v1 find v({output}) at=$&middle",
        f"meas tran v2 find v({output}) at=$&second",
        f"meas tran v3 find v({output}) at=$&stop",
        "echo \"result point $&k $&d1 $&t1 $&d2 $&t2 $&v0 $&v1 $&v2 $&v3\"",
    ] + POINT_LOOP_END
    return "\n".join(lines) + "\n"


# The clear reaches Q through the slave, from the master's NAND while the clock is high and from the slave's own
# NAND while it is low, so the clock's level is a side state of the clear arc. D is not: in a typical grid of all
# four states, run on the schematic's netlist, the two levels of D moved no delay by more than 0.1 ps.
# The clock high is the slower state at every point of every corner, in a grid of both states at every point.
# It is measured over the whole index, and the clock low only at the index's corners and at the point where the
# clear's charge is taken, each run checking that the clock high is still the slower there.
def reset_states(recipe):
    """The levels of clock and data, by pin, under which the clear is measured, the slower state first."""
    return [pins(recipe, {"clock": clock, "data": 1}) for clock in (1, 0)]


def reset_points(recipe):
    """(slew, load) index pairs of each state of reset_states: the whole index for the first, a few for the rest."""
    whole = [(i, j) for i in range(len(SLEWS)) for j in range(len(recipe.loads))]
    last_slew, last_load = len(SLEWS) - 1, len(recipe.loads) - 1
    spots = {(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (SLEWS.index(CAPACITANCE_SLEW), 0)}
    return [whole] + [sorted(spots)] * (len(reset_states(recipe)) - 1)


def reset_grid(recipe, corner, netlist):
    """Reset-to-Q delay, transition, supply energy and clear charge over the slew and load index, from Q high, in
    each state of reset_states."""
    return reset_deck(recipe, corner, netlist, f"{recipe.name} reset-to-Q grid at {corner.name}",
                      index_vectors(recipe, ("slews", "loads")), list(zip(reset_states(recipe), reset_points(recipe))))


def clear_points(recipe, corner, netlist, pairs):
    """Reset-to-Q delay and transition at each (slew, load) pair in the first state of reset_states, with the reset
    grid's runs."""
    vectors = ["compose slews values " + " ".join(f"{slew:g}n" for slew, _ in pairs),
               "compose loads values " + " ".join(f"{load:g}p" for _, load in pairs)]
    points = [(k, k) for k in range(len(pairs))]
    return reset_deck(recipe, corner, netlist, f"{recipe.name} reset-to-Q at chosen points at {corner.name}",
                      vectors, [(reset_states(recipe)[0], points)])


def reset_deck(recipe, corner, netlist, title, vectors, states):
    """Reset-to-Q runs at (i, j) pairs of places in the vectors slews and loads, for each (levels, pairs) of
    states."""
    vdd = corner.vdd
    names = roles(recipe)
    clear = names["clear"]
    output = recipe.outputs[0].lower()
    threshold, low, high = DELAY * vdd, LOW * vdd, HIGH * vdd
    lines = flop_circuit(recipe, corner, netlist, title)
    lines += vectors
    for number, (levels, points) in enumerate(states):
        edges, ready = preparation(recipe, {**levels, clear: 1, names["state"]: 1})
        edges += [(clear, ("start",), ("ramp",), 0), (clear, ("middle",), ("ramp",), 1)]
        lines += [
            "compose point_slews values " + " ".join(str(i) for i, _ in points),
            "compose point_loads values " + " ".join(str(j) for _, j in points),
            "let k = 0",
            "while k < length(point_slews)",
            "let i = point_slews[k]",
            "let j = point_loads[k]",
            f"let ramp = slews[i]/{HIGH - LOW:g}",
            "let load = loads[j]",
            f"let settle = 1n + {flop_settle_ohm(recipe):g}*load",
            f"let start = {expression(ready)}",
            "let middle = start + ramp + settle",
            f"let stop = middle + ramp + {SET_GAP:g}",
            f"let beyond = stop + 0.5n + {FLOP_STEP / 2:g}",
            "alter cl = $&load",
        ]
        lines += schedule(recipe, vdd, edges)
        lines += [
            "echo \"result until $&beyond\"",
            f"tran {FLOP_STEP:g} $&beyond",
            f"meas tran d1 trig v({clear.lower()}) val={threshold:g} fall=1 targ v({output}) val={threshold:g} fall=1",
            f"meas tran t1 trig v({output}) val={high:g} fall=1 targ v({output}) val={low:g} fall=1",
            f"let power = -{vdd:g}*i(vdd)",
            "meas tran e1 integ power from=$&start to=$&middle",
            f"meas tran q1 integ i(v{clear.lower()}) from=$&start to=$&middle",
            f"meas tran q2 integ i(v{clear.lower()}) from=$&middle to=$&stop",
            f"meas tran v0 find v({output}) at=$&start",
            f"meas tran v1 find v({output}) at=$&middle",
            f"meas tran v2 find v({output}) at=$&stop",
            f"echo \"result point {number} $&i $&j $&d1 $&t1 $&e1 $&q1 $&q2 $&start $&middle $&stop $&v0 $&v1 $&v2\"",
            "destroy all",
            "let k = k + 1",
            "end",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Lone input edges are measured at three input transitions, the sharpest of the library's index, the one at which
# input capacitance is taken and the inputs' max_transition.
TOGGLE_SLEWS = (SLEWS[0], CAPACITANCE_SLEW, MAX_TRANSITION)


def toggle_states(recipe):
    """Each input's lone edges, as (pin, levels by pin) with the pin at the level where it starts. The output keeps
    its level throughout."""
    found = [("data", {"data": 0, "clock": clock, "clear": clear, "state": 0})
             for clock, clear in ((0, 1), (1, 1), (0, 0), (1, 0))]
    found += [("clock", {"clock": 0, "data": data, "clear": clear, "state": state})
              for data, clear, state in ((0, 1, 0), (1, 1, 1), (0, 0, 0), (1, 0, 0))]
    found += [("clear", {"clear": 1, "clock": clock, "data": data, "state": 0}) for clock in (0, 1) for data in (0, 1)]
    names = roles(recipe)
    return [(names[role], pins(recipe, levels)) for role, levels in found]


def toggle_when(recipe, pin, levels):
    """The Liberty condition of a lone edge: the other inputs' levels, and the state unless the pin is D, whose
    lone edges move the master only."""
    names = roles(recipe)
    kept = {name: level for name, level in levels.items()
            if name != pin and not (pin == names["data"] and name == names["state"])}
    return when(recipe, kept)


def toggles(recipe, corner, netlist):
    """Supply energy and charge of each input's lone edges over the slew index, in each state of toggle_states."""
    vdd = corner.vdd
    output = recipe.outputs[0].lower()
    lines = flop_circuit(recipe, corner, netlist, f"{recipe.name} lone input edges at {corner.name}")
    lines.append("compose slews values " + " ".join(f"{slew:g}n" for slew in TOGGLE_SLEWS))
    lines += [f"let load = {recipe.loads[0]:g}p", f"let settle = 1n + {flop_settle_ohm(recipe):g}*load", "alter cl = $&load"]
    for number, (pin, levels) in enumerate(toggle_states(recipe)):
        edges, ready = preparation(recipe, levels)
        begin = levels[pin]
        edges += [(pin, ("start",), ("ramp",), 1 - begin), (pin, ("middle",), ("ramp",), begin)]
        lines += [
            "let i = 0",
            "while i < length(slews)",
            f"let ramp = slews[i]/{HIGH - LOW:g}",
            f"let start = {expression(ready)}",
            f"let middle = start + ramp + {TOGGLE_SETTLE:g}",
            f"let stop = middle + ramp + {TOGGLE_SETTLE:g}",
            f"let beyond = stop + 0.5n + {FLOP_STEP / 2:g}",
        ]
        lines += schedule(recipe, vdd, edges)
        lines += [
            "echo \"result until $&beyond\"",
            f"tran {FLOP_STEP:g} $&beyond",
            f"let power = -{vdd:g}*i(vdd)",
            "meas tran e1 integ power from=$&start to=$&middle",
            "meas tran e2 integ power from=$&middle to=$&stop",
            f"meas tran q1 integ i(v{pin.lower()}) from=$&start to=$&middle",
            f"meas tran q2 integ i(v{pin.lower()}) from=$&middle to=$&stop",
            f"meas tran v1 find v({output}) at=$&middle",
            f"meas tran v2 find v({output}) at=$&stop",
            f"echo \"result toggle {number} $&i $&e1 $&e2 $&q1 $&q2 $&start $&middle $&stop $&v1 $&v2\"",
            "destroy all",
            "let i = i + 1",
            "end",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_states(recipe):
    """Levels by pin and state: clock and data each low and high with the clear released and the state either way,
    then the clear held with the state low."""
    found = [{"data": data, "clock": clock, "clear": 1, "state": state}
             for state in (0, 1) for clock in (0, 1) for data in (0, 1)]
    found += [{"data": data, "clock": clock, "clear": 0, "state": 0} for clock in (0, 1) for data in (0, 1)]
    return [pins(recipe, levels) for levels in found]


def flop_leakage(recipe, corner, netlist):
    """Supply current at the end of a hold in each state, the current at a tenth of the hold and the output level
    beside it, and where the clear is held, which leaves one state only, the operating point's current."""
    vdd = corner.vdd
    clear = roles(recipe)["clear"]
    output = recipe.outputs[0].lower()
    options = [f".option abstol={LEAKAGE_RESOLUTION:g} method=gear"]
    lines = flop_circuit(recipe, corner, netlist, f"{recipe.name} leakage by state at {corner.name}", options)
    lines += [f"let settle = 1n + {flop_settle_ohm(recipe):g}*{recipe.loads[0]:g}p", f"alter cl = {recipe.loads[0]:g}p"]
    for number, levels in enumerate(leakage_states(recipe)):
        edges, ready = preparation(recipe, levels)
        lines += [f"let ready = {expression(ready)}", f"let check = ready + {LEAKAGE_HOLD / 10:g}",
                  f"let stop = ready + {LEAKAGE_HOLD:g}", f"let beyond = stop + {LEAKAGE_STEP / 2:g}"]
        lines += schedule(recipe, vdd, edges)
        lines += [
            "echo \"result until $&beyond\"",
            f"tran {LEAKAGE_STEP:g} $&beyond 0 {LEAKAGE_HOLD / 100:g}",
            "meas tran early find vdd#branch at=$&check",
            "let last = length(time) - 1",
            "let current = vdd#branch[last]",
            f"let level = v({output})[last]",
            f"echo \"result state {number} $&current $&early $&level\"",
            "destroy all",
        ]
        if not levels[clear]:
            lines += [f"alter @v{port.lower()}[pwl] = [ 0 {levels[port] * vdd:g} ]" for port in recipe.inputs]
            lines += ["op", f"echo \"result operating {number} $&vdd#branch\"", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flop_search(recipe, corner, netlist, slew=MAX_TRANSITION, limit=MARGIN * MAX_TRANSITION):
    """Bisection for the largest whole-femtofarad load on the output whose worse transition stays within limit, the
    clock driven with slew."""
    lines = flop_circuit(recipe, corner, netlist, f"{recipe.name} max_capacitance search at {corner.name}")
    run = clock_run(recipe, corner.vdd, f"{slew:g}n", "farads")
    return "\n".join(lines + bisection(run, limit)) + "\n"
