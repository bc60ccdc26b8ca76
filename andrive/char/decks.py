from andrive.char.spice import header

SLEWS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 2.5)
DELAY = 0.5
LOW = 0.1
HIGH = 0.9
MAX_TRANSITION = 1.2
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


def transient(recipe, vdd, slew_expression, load_expression):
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
        f"let beyond = stop + 0.5n + {STEP / 2:g}",
        "alter cl = $&load",
        f"alter @va[pulse] = [ 0 {vdd:g} $&start $&ramp $&ramp $&width $&period ]",
        "echo \"result until $&beyond\"",
        f"tran {STEP:g} $&beyond",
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


def search(recipe, corner, netlist, slew=MAX_TRANSITION, limit=MARGIN * MAX_TRANSITION):
    """Bisection for the largest whole-femtofarad load whose worse output transition stays within limit."""
    vdd = corner.vdd
    first, second = output_edges(recipe)
    lines = circuit(recipe, corner, netlist, f"{recipe.name} max_capacitance search at {corner.name}")
    run = transient(recipe, vdd, f"{slew:g}n", "farads")
    run += edge_measures(vdd, first, second)
    # the excess over the limit, since echo prints six digits and a transition at the limit would read as
    # meeting it
    run += ["let worst = t1", "if t2 > t1", "let worst = t2", "end", f"let excess = worst - {limit * 1e-9:g}"]
    lines += [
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
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
