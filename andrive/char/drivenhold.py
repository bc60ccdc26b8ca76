import math
import re
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

from andrive.char import constraints, spice, views
from andrive.char.decks import instance
from andrive.layout import catalogue

FLOP = "hvdfrtp_1"
DRIVER = "hvinv_1"

# the driver's input and CLK, from 10 % to 90 %, in ns
SLEW = 0.1

# The bracket of the hold searches halved this many times ends within 0.4 ps of the least passing offset.
STEPS = 12

# Largest time step in ns. At typ_3p3V_25C the requirement of the falling D edge moved by 1.2 ps from the
# characteriser's 40 ps to 10 ps and by 0.4 ps, one bisection step, from 10 ps to 5 ps, and not from 5 ps to 2.5 ps.
TIME_STEP = 0.005

# the search of each D edge, by the edge
SEARCHES = {"rise": "hold_rise", "fall": "hold_fall"}
WORDS = {"rise": "rising", "fall": "falling"}

LIBERTY = Path("views/lib")
EXTRACTED = Path("build/extracted")

# OpenSTA gives the hold slack of each D edge with the driver's input at the clock edge, so the least time from
# the clock edge to the driver's input edge at which it meets hold is the slack's negative.
TIMING = """read_liberty {liberty}
read_verilog path.v
link_design path
set_cmd_units -time ns
create_clock -name clock -period 10 [get_ports CLK]
set_clock_transition {slew} [get_clocks clock]
set_input_delay 0 -clock clock [get_ports A]
set_input_transition {slew} [get_ports A]
set_load {load} [get_ports Q]
foreach edge {{rise fall}} {{
  foreach path [find_timing_paths -path_delay min -${{edge}}_to [get_pins flop/D]] {{
    puts "slack $edge [get_property $path slack]"
  }}
}}
"""

SLACK = re.compile(r"^slack (rise|fall) (\S+)$")


class HoldError(RuntimeError):
    pass


def recipes():
    return catalogue.BY_NAME[FLOP], catalogue.BY_NAME[DRIVER]


def deck(corner, header, flop_netlist, driver_netlist):
    """Bisections of the time from CLK to the driver's input edge, for each D edge, in one ngspice control loop."""
    flop, driver = recipes()
    data, clock, clear = constraints.ports(flop)
    lines = [f"* hold of {flop.name} with D driven by {driver.name} at {corner.name}"]
    lines += [f".include {Path(path).resolve()}" for path in (header, flop_netlist, driver_netlist)]
    lines += [f"Vdd vdd 0 {corner.vdd:g}"]
    lines += [f"V{node} {node} 0 pwl(0 0 1n 0)" for node in ("a", clock.lower(), clear.lower())]
    lines += [instance(flop, "X1", {}, "q"), instance(driver, "X2", {driver.inputs[0]: "a"}, data.lower()),
              f"Cl q 0 {constraints.LOAD:g}p"]
    lines += constraints.control(corner.vdd)
    lines += [f"let clock_ramp = {constraints.ramp(SLEW):g}n", f"let pin_ramp = {constraints.ramp(SLEW):g}n"]
    for number, name in enumerate(SEARCHES.values()):
        search = constraints.SEARCHES[name]
        run = partial(constraints.table_run, flop, search, corner.vdd, driven="va", step=TIME_STEP)
        lines += constraints.bisection(search, run, str(number), STEPS)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def requirements(results, corner, where):
    """The least passing offset of each D edge's search, in ps, with both ends held to the criterion."""
    vdd = constraints.supply(results, where)
    if not math.isclose(vdd, corner.vdd, rel_tol=1e-6):
        raise HoldError(f"{where}: the deck ran at {vdd:g} V, not the {corner.vdd:g} V of {corner.name}")
    keys = [(number,) for number in range(len(SEARCHES))]
    references = constraints.indexed(results, "reference", 1, 3, keys, where)
    lows = constraints.indexed(results, "low", 1, len(constraints.FIGURES), keys, where)
    highs = constraints.indexed(results, "high", 1, len(constraints.FIGURES), keys, where)
    found = {}
    for number, (edge, name) in enumerate(SEARCHES.items()):
        search = constraints.SEARCHES[name]
        at = f"{where}: hold with D {WORDS[edge]}"
        delay = constraints.reference_delay(search, vdd, references[number,], at)
        _, passing = constraints.ends(search, vdd, delay, lows[number,], highs[number,], at, STEPS)
        found[edge] = passing * 1e12
    return found


def netlist(instances):
    wires = "\n".join(f"  {line}" for line in instances)
    return f"module path (A, CLK, Q);\n  input A, CLK;\n  output Q;\n  wire d;\n{wires}\nendmodule\n"


def timing(liberty, folder):
    """OpenSTA's least time from the clock edge to the driver's input edge that meets hold, by D edge, in ps."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise HoldError(f"{liberty} does not exist")
    command = shutil.which("sta")
    if command is None:
        raise HoldError("sta is not on PATH")
    flop, driver = recipes()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(netlist([f"{driver.name} driver (.{driver.inputs[0]}(A), .{driver.outputs[0]}(d));",
                                            f"{flop.name} flop (.D(d), .CLK(CLK), .RESET_B(1'b1), .Q(Q));"]))
    (folder / "path.tcl").write_text(TIMING.format(liberty=liberty.resolve(), slew=SLEW, load=constraints.LOAD))
    try:
        done = subprocess.run([command, "-no_init", "-no_splash", "-exit", "path.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise HoldError(f"sta in {folder} did not finish") from error
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise HoldError(f"sta in {folder} exited with {done.returncode}: {spice.last_lines(done.stdout + done.stderr)}")
    return slacks(done.stdout + done.stderr, folder)


def slacks(text, where):
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK.match(line)
        if not match:
            raise HoldError(f"sta in {where} printed a line that is no slack: {line}")
        edge, value = match.groups()
        if edge in found:
            raise HoldError(f"sta in {where} printed two hold paths to D {edge}")
        try:
            slack = float(value)
        except ValueError as error:
            raise HoldError(f"sta in {where} printed a slack that is no number: {line}") from error
        if not math.isfinite(slack):
            raise HoldError(f"sta in {where} printed no finite slack: {line}")
        found[edge] = -slack * 1e3
    missing = [edge for edge in SEARCHES if edge not in found]
    if missing:
        raise HoldError(f"sta in {where} printed no hold path to D {' or '.join(missing)}")
    return found


def figures(transistors, opensta):
    lines = []
    for edge in SEARCHES:
        lines += [f"hold_{edge}_transistors_ps = {transistors[edge]:.3f}",
                  f"hold_{edge}_opensta_ps = {opensta[edge]:.3f}",
                  f"hold_{edge}_margin_ps = {opensta[edge] - transistors[edge]:.3f}"]
    return lines


def main():
    try:
        env, corner = spice.bench_environment()
        driver = EXTRACTED / f"{DRIVER}.spice"
        if not driver.is_file():
            raise HoldError(f"{driver} does not exist; run signoff extract first")
        folder = Path(env["SIGNOFF_DIR"])
        # signoff gives the netlist of the flop, and the driver's is the one that signoff extract wrote
        text = deck(corner, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], driver)
        results = spice.run(text, folder / "ngspice")
        transistors = requirements(results, corner, f"{FLOP} at {corner.name}")
        opensta = timing(LIBERTY / views.liberty_name(corner), folder / "sta")
    except (HoldError, spice.SpiceError, constraints.ConstraintError, ValueError) as error:
        print(f"driven hold bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(transistors, opensta)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
