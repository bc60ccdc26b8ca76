import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from andrive import catalogue, fanout, grid, platform, powergrid, rails, ratings, taps, template
from andrive.char.views import ViewError, parse

ROOT = Path(__file__).resolve().parent.parent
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

TIMING = """read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
puts "== worst path"
report_checks -path_delay max -digits 4 -fields {{slew cap}}
puts "== worst slack"
report_worst_slack -max -digits 4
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
    slack: float
    path: str
    violations: tuple

    @property
    def passed(self):
        return self.slack >= 0 and not self.violations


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


def read_timing(corner, text):
    found = checked_sections(text, f"{corner} timing", ("worst path", "worst slack", "limit violations", "end"))
    path = "\n".join(found["worst path"]).strip()
    if not re.search(r"slack \((MET|VIOLATED)\)", path):
        raise BlockError(f"the {corner} timing report gives no worst path")
    slacks = [line.split() for line in found["worst slack"] if line.strip()]
    if len(slacks) != 1 or slacks[0][:3] != ["worst", "slack", "max"] or len(slacks[0]) != 4:
        raise BlockError(f"the {corner} timing report gives no worst slack: {found['worst slack']!r}")
    try:
        slack = float(slacks[0][3])
    except ValueError as error:
        raise BlockError(f"the {corner} worst slack is not a number: {slacks[0][3]!r}") from error
    violations = tuple(line for line in found["limit violations"] if line.strip())
    return Timing(corner, slack, path, violations)


def worst(timings):
    if not timings:
        raise BlockError("no corner was timed")
    return min(timings, key=lambda timing: timing.slack)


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


def time_corner(build, corner, liberty, results):
    script = build / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
                                    sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], build / f"timing_{corner}.log", TOOL_LIMIT)
    return read_timing(corner, text)


def analyse_grid(block, results, instances, liberty, layers, rail_width):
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
                                        grid.DESIGN_PERIOD, grid.CROSS_LAYER, layers))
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

    @property
    def error(self):
        return abs(self.analysed - self.computed) / self.computed

    @property
    def passed(self):
        return self.error <= COMPARISON_LIMIT


def compare_rail(currents, branches, layout):
    """The rail of the worst segment, as the sum of its segments and as the analysis feeds it."""
    net, y = currents.worst.net, currents.worst.y
    computed = sum(segment.current for segment in currents.segments if (segment.net, segment.y) == (net, y))
    segment = currents.worst
    peak = powergrid.segment_peak(branches, net, y, segment.left, segment.right)
    return Comparison(net, y, computed, powergrid.rail_current(branches, layout, net, y), segment, peak)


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
              f"{comparison.computed:.4f} mA by andrive/rails.py and {comparison.analysed:.4f} mA through its vias "
              f"in the analysis, {comparison.error * 100:.1f} % apart, limit {COMPARISON_LIMIT * 100:g} %",
              f"worst segment, fed from one end by andrive/rails.py: {describe_segment(comparison.segment)}, "
              f"and its largest branch in the analysis carries {comparison.peak:.4f} mA"]
    return lines


def describe_segment(segment):
    return (f"{segment.net} rail at y = {segment.y:g} um from x = {segment.left:g} to {segment.right:g} um "
            f"carries {segment.current:.4f} mA of its {segment.limit:g} mA")


def report(figures, usage, tapped, currents, judgement, comparison, timings, number, seconds, analysis):
    slowest = worst(timings)
    lines = [f"block {DESIGN}: {figures['cells']} cells, {figures['taps']} taps, {figures['fills']} fill cells",
             f"core area {figures['core_area']:g} um2, utilisation {figures['utilisation']:.3f}, "
             f"wire length {figures['wire_length']:g} um",
             f"flow {seconds:.0f} s and grid analysis {analysis:.0f} s on {number} cores"]
    lines += [f"cell usage: {'the netlist, all kept' if usage.passed else 'differs from the netlist'}"]
    lines += [f"  missing {name}" for name in usage.missing]
    lines += [f"  changed {text}" for text in usage.changed]
    lines += [f"  added {text}" for text in usage.added]
    lines += [f"tap distance: {taps.describe(tapped.worst)}, limit {tapped.limit:g} um"]
    lines += [f"  beyond {taps.describe(finding)}" for finding in tapped.violations]
    lines += [f"rail current at the design point, each segment fed from one end, "
              f"worst of {currents.judged} segments: {describe_segment(currents.worst)}"]
    lines += [f"  beyond {describe_segment(segment)}" for segment in currents.violations]
    lines += grid_lines(judgement, comparison)
    for timing in timings:
        lines.append(f"timing {timing.corner}: worst slack {timing.slack:g} ns, "
                     f"{len(timing.violations)} limit violation lines")
        lines += [f"  {line}" for line in timing.violations]
    lines += [f"worst path at the {slowest.corner} corner:", slowest.path]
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
                                           "Written by `python -m andrive.fanout`; do not edit.")
        netlist = block / f"{DESIGN}.v"
        netlist.write_text(text)
        if missing:
            print(f"block: left out for want of views: {', '.join(missing)}")
        platform_dir = build / "platform"
        platform.assemble(build, platform_dir)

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
        usage = compare(netlist_instances(netlist), final)

        # tap distance
        lefs = sorted((build / "lef").glob("*.lef"))
        tapped = taps.check(final_def, lefs, sorted((build / "gds").glob("*.gds")))

        # power grid and rails at the design point
        layers = ratings.from_kit()
        rail_width = template.from_kit(*catalogue.widest()).rail_width
        start = time.monotonic()
        instance_currents, layout, branches, judgement = analyse_grid(
            block, results, final, build / "lib" / platform.FAST_LIBERTY, layers, rail_width)
        analysis = time.monotonic() - start
        currents = rails.check(final_def, lefs, instance_currents, ratings.rating(layers, grid.RAIL_LAYER))
        comparison = compare_rail(currents, branches, layout)

        # timing
        timings = [time_corner(block, corner, build / "lib" / name, results) for corner, name in CORNERS.items()]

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
    failed += [f"timing {timing.corner}" for timing in timings if not timing.passed]
    if failed:
        print(f"block: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
