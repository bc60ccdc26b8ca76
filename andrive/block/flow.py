import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from andrive.block import fanout, grid, platform, powergrid, rails, ratings, taps
from andrive.char.views import ViewError, parse
from andrive.layout import catalogue

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "fanout"
CONFIG = ROOT / "block" / DESIGN / "config.mk"
RESULTS = Path("flow/results/andrive") / DESIGN / "base"
LOGS = Path("flow/logs/andrive") / DESIGN / "base"
CORNERS = {"typical": "andrive_typ_3p3V_25C.lib", "slow": "andrive_slow_3p0V_125C.lib"}
TAPS = tuple(recipe.name for recipe in catalogue.CELLS if recipe.kind == "tap")
FILLS = tuple(recipe.name for recipe in catalogue.CELLS if recipe.kind == "fill")
PHYSICAL = TAPS + FILLS
FLOW_LIMIT = 1800
TOOL_LIMIT = 300
METRICS = {"core_area": ("6_report.json", "finish__design__core__area"),
           "utilisation": ("6_report.json", "finish__design__instance__utilization"),
           "wire_length": ("5_2_route.json", "detailedroute__route__wirelength")}
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(")
KEYWORDS = {"module", "input", "output", "inout", "wire", "endmodule", "assign"}

DUMP = """read_db {odb}
foreach instance [[ord::get_db_block] getInsts] {{
  puts "instance [$instance getName] [[$instance getMaster] getName]"
}}
write_def {def_path}
puts "dump end"
"""

CHECKS = ("setup", "hold", "recovery", "removal")
TIMING = """read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
# the delay of the netlist's own clock tree, which a virtual clock lacks
foreach clock [all_clocks] {{
  if {{[llength [$clock sources]]}} {{
    set_propagated_clock $clock
  }}
}}
puts "== setup path"
report_check_types -max_delay -verbose -digits 4
puts "== hold path"
report_check_types -min_delay -verbose -digits 4
puts "== setup"
report_check_types -max_delay -format slack_only -digits 4
puts "== hold"
report_check_types -min_delay -format slack_only -digits 4
puts "== recovery"
report_check_types -recovery -format slack_only -digits 4
puts "== removal"
report_check_types -removal -format slack_only -digits 4
puts "== limit violations"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "== end"
"""


GRID_LIMIT = 600
COMPARISON_LIMIT = 0.10


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Usage:
    missing: tuple
    changed: tuple
    added: tuple

    @property
    def passed(self):
        return not (self.missing or self.changed or self.added)


@dataclass(frozen=True)
class Timing:
    corner: str
    slacks: dict
    paths: dict
    violations: tuple

    @property
    def failed(self):
        return tuple(check for check, slack in self.slacks.items() if slack < 0)

    @property
    def passed(self):
        return not self.failed and not self.violations


def netlist_instances(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"netlist {path} does not exist")
    found = {}
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line)
        if not match or match.group(1) in KEYWORDS:
            continue
        master, name = match.groups()
        if name in found:
            raise BlockError(f"netlist {path} names instance {name} twice")
        found[name] = master
    if not found:
        raise BlockError(f"netlist {path} holds no instance")
    return found


def dumped_instances(text):
    lines = text.splitlines()
    if "dump end" not in lines:
        raise BlockError("the database dump stopped before its end")
    found = {}
    for line in lines:
        if not line.startswith("instance "):
            continue
        words = line.split()
        if len(words) != 3:
            raise BlockError(f"unreadable instance line: {line!r}")
        found[words[1]] = words[2]
    if not found:
        raise BlockError("the database holds no instance")
    return found


def compare(netlist, final, physical=PHYSICAL):
    """Netlist instances that the final database lacks, holds as another cell, or holds beside them."""
    missing = tuple(sorted(name for name in netlist if name not in final))
    changed = tuple(sorted(f"{name}: {netlist[name]} became {final[name]}"
                           for name in netlist if name in final and final[name] != netlist[name]))
    added = tuple(sorted(f"{name} ({master})" for name, master in final.items()
                         if name not in netlist and master not in physical))
    return Usage(missing, changed, added)


def sections(text):
    try:
        return powergrid.split(text, "timing report")
    except powergrid.GridError as error:
        raise BlockError(str(error)) from error


def checked_sections(text, what, required):
    """Sections of an OpenSTA report that printed no error or warning and reached each required section."""
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise BlockError(f"OpenSTA, {what}: {line}")
    found = sections(text)
    for name in required:
        if name not in found:
            raise BlockError(f"the {what} report has no section {name!r}")
    return found


def read_slacks(corner, check, lines):
    """{path group: worst slack in ns} of a report_check_types -format slack_only section."""
    rows = [line.split() for line in lines if line.strip()]
    if rows[:1] != [["Group", "Slack"]] or len(rows) < 2 or set("".join(rows[1])) != {"-"}:
        raise BlockError(f"the {corner} {check} section does not begin with OpenSTA's group and slack header")
    if rows[2:] == [["No", "paths", "found."]]:
        return {}
    slacks = {}
    for row in rows[2:]:
        try:
            if len(row) != 2 or row[0] in slacks:
                raise ValueError
            slacks[row[0]] = float(row[1])
            if not math.isfinite(slacks[row[0]]):
                raise ValueError
        except ValueError:
            raise BlockError(f"the {corner} {check} section has a line not understood: {' '.join(row)}") from None
    return slacks


def read_timing(corner, text, checks=CHECKS):
    """Worst slack of each check over its path groups, the worst setup and hold paths and the limit violations.

    Every check in `checks` must be timed on at least one path."""
    found = checked_sections(text, f"{corner} timing", ("setup path", "hold path", *CHECKS, "limit violations",
                                                        "end"))
    paths = {}
    for check in ("setup", "hold"):
        paths[check] = "\n".join(found[f"{check} path"]).strip()
        if not re.search(r"slack \((MET|VIOLATED)\)", paths[check]):
            raise BlockError(f"the {corner} timing report gives no worst {check} path")
    slacks = {}
    for check in CHECKS:
        groups = read_slacks(corner, check, found[check])
        if groups:
            slacks[check] = min(groups.values())
        elif check in checks:
            raise BlockError(f"the {corner} timing report times no {check} check")
    violations = tuple(line for line in found["limit violations"] if line.strip())
    return Timing(corner, slacks, paths, violations)


def worst(timings, check="setup"):
    """The corner with the least slack of `check`."""
    timed = [timing for timing in timings if check in timing.slacks]
    if not timed:
        raise BlockError(f"no corner was timed for {check}")
    return min(timed, key=lambda timing: timing.slacks[check])


def metrics(logs):
    figures = {}
    for figure, (name, key) in METRICS.items():
        path = Path(logs) / name
        if not path.is_file():
            raise BlockError(f"the flow wrote no {path}")
        try:
            value = json.loads(path.read_text())[key]
        except (json.JSONDecodeError, KeyError) as error:
            raise BlockError(f"{path} gives no {key}") from error
        if not isinstance(value, (int, float)):
            raise BlockError(f"{path} gives {key} as {value!r}")
        figures[figure] = value
    return figures


def run(command, log, limit, cwd=None, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                                    timeout=limit)
        except subprocess.TimeoutExpired as error:
            raise BlockError(f"{command[0]} did not finish within {limit} s; see {log}") from error
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BlockError(f"{command[0]} exited with {result.returncode}; see {log}\n{tail}")
    return text


def cores():
    return len(os.sched_getaffinity(0))


def flow(build, netlist, platform_dir, number):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BlockError("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
    # yosys-abc hangs where TMPDIR is long and TERM is unset
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"PLATFORM_DIR={platform_dir.resolve()}", f"WORK_HOME={(build / 'flow').resolve()}",
               f"VERILOG_FILES={netlist.resolve()}", f"NUM_CORES={number}"]
    if (build / "flow").exists():
        shutil.rmtree(build / "flow")
    run(command, build / "flow.log", FLOW_LIMIT, env=env)


def time_corner(build, corner, liberty, results, checks=CHECKS):
    script = build / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
                                    sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], build / f"timing_{corner}.log", TOOL_LIMIT)
    return read_timing(corner, text, checks)


def analyse_grid(block, results, instances, liberty, layers, rail_width, crossing):
    """Instance currents in mA, the grid's branches and their judgement at the design point.

    `instances` maps the final database's instances to their cells, so that the loads follow what the flow
    kept."""
    try:
        library = parse(liberty)
    except ViewError as error:
        raise BlockError(str(error)) from error
    loads = powergrid.design_point(instances, library)
    files = {net: ((block / f"em_{net}.csv").resolve(), (block / f"sources_{net}.loc").resolve())
             for net in powergrid.NETS}
    for paths in files.values():
        for path in paths:
            path.unlink(missing_ok=True)
    script = block / "grid.tcl"
    script.write_text(powergrid.session(results / "6_final.odb", liberty, loads, platform.FAST_VDD, files,
                                        grid.DESIGN_PERIOD, grid.TOP_LAYER, crossing, layers))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], block / "grid.log", GRID_LIMIT)
    found = powergrid.sections(text)
    try:
        powers = rails.read_power("\n".join(found["power"]))
    except rails.RailError as error:
        raise BlockError(str(error)) from error
    currents = {name: power / platform.FAST_VDD * 1000 for name, power in powers.items()}
    layout = powergrid.read_layout(found["grid"])
    drops = powergrid.read_drops(found["analysis"])
    powergrid.check_resistances(found["analysis"], layers)
    branches = [branch for net in powergrid.NETS for branch in powergrid.read_em(files[net][0], net, layers)]
    judgement = powergrid.judge(branches, layout, layers, drops, (grid.RAIL_LAYER, rail_width))
    return currents, layout, branches, judgement


@dataclass(frozen=True)
class Comparison:
    net: str
    y: float
    computed: float
    analysed: float
    segment: rails.Segment
    peak: float
    division: rails.Division
    divided_peak: float

    @property
    def error(self):
        return abs(self.analysed - self.computed) / self.computed

    @property
    def passed(self):
        return self.error <= COMPARISON_LIMIT

    @property
    def segment_error(self):
        return abs(self.divided_peak - self.division.current) / self.division.current

    @property
    def segment_passed(self):
        return self.segment_error <= COMPARISON_LIMIT


def compare_rail(currents, branches, layout):
    """The rail of the worst segment, as the sum of its segments and as the analysis feeds it, and the worst
    segment between two straps, divided between them, against its largest branch in the analysis."""
    division = currents.worst_division
    if division is None:
        raise BlockError("no rail segment lies between two straps, so none can be compared with the analysis")
    if division.current <= 0:
        raise BlockError("no rail segment draws current, so none can be compared with the analysis")
    net, y = currents.worst.net, currents.worst.y
    computed = sum(segment.current for segment in currents.segments if (segment.net, segment.y) == (net, y))
    segment = currents.worst
    peak = powergrid.segment_peak(branches, net, y, segment.left, segment.right)
    divided_peak = powergrid.segment_peak(branches, division.net, division.y, division.left, division.right)
    return Comparison(net, y, computed, powergrid.rail_current(branches, layout, net, y), segment, peak, division,
                      divided_peak)


def describe_finding(finding):
    if finding.kind == "via":
        return (f"{finding.layer} of {finding.net} {finding.where} carries {finding.current:.4f} mA through "
                f"{finding.size:g} cuts, {finding.density:.4f} mA per cut of {finding.limit / finding.size:g}")
    return (f"{finding.layer} of {finding.net} from {finding.where} carries {finding.current:.4f} mA in "
            f"{finding.size:g} um, {finding.density:.4f} mA/um of {finding.limit / finding.size:g}")


def grid_lines(judgement, comparison):
    lines = [f"power grid at the design point, every driver at its max_capacitance and every net rising and "
             f"falling once each {grid.DESIGN_PERIOD:g} ns at {platform.FAST_VDD:g} V, "
             f"{len(judgement.findings)} branches and vias judged:"]
    lines += [f"  worst {layer}: {describe_finding(judgement.worst('metal', layer))}"
              for layer in judgement.layers("metal")]
    lines += [f"  worst cell pin: {describe_finding(judgement.worst('pin'))}"] if judgement.layers("pin") else []
    lines += [f"  worst {layer}: {describe_finding(judgement.worst('via', layer))}"
              for layer in judgement.layers("via")]
    lines += [f"  worst via: {describe_finding(judgement.worst('via'))}"]
    lines += [f"  worst static IR drop of {net}: {drop * 1000:.3f} mV" for net, drop in judgement.drops.items()]
    lines += [f"  beyond {describe_finding(finding)}" for finding in judgement.violations]
    lines += [f"rail of the worst segment compared: {comparison.net} rail at y = {comparison.y:g} um draws "
              f"{comparison.computed:.4f} mA by andrive/block/rails.py and {comparison.analysed:.4f} mA through its vias "
              f"in the analysis, {comparison.error * 100:.1f} % apart, limit {COMPARISON_LIMIT * 100:g} %",
              f"worst segment, fed from one end by andrive/block/rails.py: {describe_segment(comparison.segment)}, "
              f"and its largest branch in the analysis carries {comparison.peak:.4f} mA",
              f"worst segment between two straps, divided between them by andrive/block/rails.py: "
              f"{describe_segment(comparison.division)}, and its largest branch in the analysis carries "
              f"{comparison.divided_peak:.4f} mA, {comparison.segment_error * 100:.1f} % apart"]
    return lines


def describe_segment(segment):
    text = (f"{segment.net} rail at y = {segment.y:g} um from x = {segment.left:g} to {segment.right:g} um "
            f"carries {segment.current:.4f} mA of its {segment.limit:g} mA")
    if isinstance(segment, rails.Division):
        text += ", fed " + " and ".join(f"{current:.4f} mA from the strap at x = {x:g} um"
                                        for x, current in segment.ends)
    return text


def usage_lines(usage):
    lines = [f"cell usage: {'the netlist, all kept' if usage.passed else 'differs from the netlist'}"]
    lines += [f"  missing {name}" for name in usage.missing]
    lines += [f"  changed {text}" for text in usage.changed]
    lines += [f"  added {text}" for text in usage.added]
    return lines


def report(figures, usage, tapped, currents, judgement, comparison, timings, number, seconds, analysis):
    lines = [f"block {DESIGN}: {figures['cells']} cells, {figures['taps']} taps, {figures['fills']} fill cells",
             f"core area {figures['core_area']:g} um2, utilisation {figures['utilisation']:.3f}, "
             f"wire length {figures['wire_length']:g} um",
             f"flow {seconds:.0f} s and grid analysis {analysis:.0f} s on {number} cores"]
    lines += usage_lines(usage)
    lines += [f"tap distance: {taps.describe(tapped.worst)}, limit {tapped.limit:g} um"]
    lines += [f"  beyond {taps.describe(finding)}" for finding in tapped.violations]
    lines += [f"rail current at the design point, each segment fed from one end, "
              f"worst of {currents.judged} segments: {describe_segment(currents.worst)}"]
    lines += [f"  beyond {describe_segment(segment)}" for segment in currents.violations]
    lines += grid_lines(judgement, comparison)
    for timing in timings:
        slacks = ", ".join(f"{check} {timing.slacks[check]:g} ns" for check in CHECKS if check in timing.slacks)
        lines.append(f"timing {timing.corner}: worst slack of {slacks}, "
                     f"{len(timing.violations)} limit violation lines")
        lines += [f"  {line}" for line in timing.violations]
    for check in ("setup", "hold"):
        chosen = worst(timings, check)
        lines += [f"worst {check} path at the {chosen.corner} corner:", chosen.paths[check]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.block")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    build = Path(args.build)
    block = build / "block"
    block.mkdir(parents=True, exist_ok=True)
    try:
        # netlist and platform
        text, missing, _ = fanout.generate(build / "lef", build / "lib" / CORNERS["typical"],
                                           "Written by `python -m andrive.block.fanout`; do not edit.")
        netlist = block / f"{DESIGN}.v"
        netlist.write_text(text)
        if missing:
            print(f"block: left out for want of views: {', '.join(missing)}")
        platform_dir = build / "platform"
        plan = platform.assemble(build, platform_dir)

        # place and route
        number = cores()
        start = time.monotonic()
        flow(block, netlist, platform_dir, number)
        seconds = time.monotonic() - start

        # cell usage of the final database
        results = block / RESULTS
        final_def = block / "final.def"
        dump = block / "dump.tcl"
        dump.write_text(DUMP.format(odb=results / "6_final.odb", def_path=final_def))
        final = dumped_instances(run(["openroad", "-no_init", "-no_splash", "-exit", str(dump)],
                                     block / "dump.log", TOOL_LIMIT))
        instances = netlist_instances(netlist)
        usage = compare(instances, final)

        # The later checks load and time the netlist's own cells, so a block that lost or changed any of them
        # goes no further.
        if not usage.passed:
            print("\n".join(usage_lines(usage)))
            print("block: failed cell usage", file=sys.stderr)
            return 1

        # tap distance
        lefs = sorted((build / "lef").glob("*.lef"))
        tapped = taps.check(final_def, lefs, sorted((build / "gds").glob("*.gds")))

        # power grid and rails at the design point
        layers = ratings.from_kit()
        start = time.monotonic()
        instance_currents, layout, branches, judgement = analyse_grid(
            block, results, final, build / "lib" / platform.FAST_LIBERTY, layers, plan.rail_width, plan.top_height)
        analysis = time.monotonic() - start
        currents = rails.check(final_def, lefs, instance_currents, ratings.rating(layers, grid.RAIL_LAYER))
        comparison = compare_rail(currents, branches, layout)

        # timing, with recovery and removal wherever the netlist holds a flop
        required = CHECKS if fanout.FLOP in instances.values() else ("setup", "hold")
        timings = [time_corner(block, corner, build / "lib" / name, results, required)
                   for corner, name in CORNERS.items()]

        figures = metrics(block / LOGS)
        figures["cells"] = sum(1 for master in final.values() if master not in PHYSICAL)
        figures["taps"] = sum(1 for master in final.values() if master in TAPS)
        figures["fills"] = sum(1 for master in final.values() if master in FILLS)
    except (BlockError, fanout.FanoutError, platform.PlatformError, taps.TapError, rails.RailError,
            powergrid.GridError, ratings.RatingError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    text = report(figures, usage, tapped, currents, judgement, comparison, timings, number, seconds, analysis)
    (block / "report.txt").write_text(text)
    print(text, end="")
    checks = (("cell usage", usage.passed), ("tap distance", tapped.passed), ("rail current", currents.passed),
              ("power grid", judgement.passed), ("rail comparison", comparison.passed))
    failed = [name for name, passed in checks if not passed]
    for timing in timings:
        failed += [f"{check} at the {timing.corner} corner" for check in timing.failed]
        failed += [f"limits at the {timing.corner} corner"] if timing.violations else []
    if failed:
        print(f"block: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
