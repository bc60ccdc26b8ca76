import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

from andrive.char import decks, measure, midpoint, spice, views
from andrive.layout import catalogue

FLOP = "hvdfrtp_1"

LIBERTY = Path("views/lib")
EXTRACTED = Path("build/extracted")
RECORD = "figures.json"

# A quarter of the characteriser's time steps. At 5 ps the fall transition of hvinv_2 at 0.1 ns and 1.457 fF reads
# 31.52 ps, at 1.25 ps 30.95 ps and at 0.625 ps 30.92 ps.
STEP = decks.STEP / 4
FLOP_STEP = decks.FLOP_STEP / 4

# OpenSTA loads a driver's rising output with the rise capacitance of the pins it drives, its falling output with
# their fall capacitance.
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class LoadError(RuntimeError):
    pass


def lightest(library):
    """The lower end of D's rise and fall capacitance ranges, which OpenSTA takes on hold paths, in pF."""
    flop = catalogue.BY_NAME[FLOP]
    cell = views.find(library.get_groups("cell"), FLOP, "cell")
    data = decks.roles(flop)["data"]
    pin = views.find(cell.get_groups("pin"), data, "pin")
    found = {}
    for edge in EDGES:
        span = pin[f"{edge}_capacitance_range"]
        if not isinstance(span, list) or len(span) != 2:
            raise LoadError(f"{FLOP} pin {data} has no {edge}_capacitance_range of two values")
        try:
            low, high = (float(value) for value in span)
        except (TypeError, ValueError):
            raise LoadError(f"{FLOP} pin {data} has a {edge}_capacitance_range that is not two numbers") from None
        if not (math.isfinite(high) and 0 < low <= high):
            raise LoadError(f"{FLOP} pin {data} has a {edge}_capacitance_range of {low:g} to {high:g} pF")
        found[edge] = low
    return found


def arcs():
    """Each drive from its input and the flop from its clock."""
    found = [(recipe, recipe.inputs[0]) for recipe in measure.timed_cells()]
    found += [(recipe, decks.roles(recipe)["clock"]) for recipe in measure.flop_cells()]
    return found


def max_transition(library, recipe, pin):
    cell = views.find(library.get_groups("cell"), recipe.name, "cell")
    value = views.find(cell.get_groups("pin"), pin, "pin")["max_transition"]
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LoadError(f"{recipe.name} pin {pin} has no max_transition that is a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LoadError(f"{recipe.name} pin {pin} has a max_transition of {value:g} ns")
    return value


def plan(tables, limit, loads):
    """The (slew, load) pairs of an arc: every point of its transition index up to limit at each load."""
    slews = {tuple(table[0]) for table in tables.values()}
    if len(slews) != 1:
        raise LoadError("the tables of the arc have different transition indices")
    chosen = [slew for slew in slews.pop() if slew <= limit]
    if not chosen:
        raise LoadError(f"no transition of the index lies within {limit:g} ns")
    return [(slew, load) for slew in chosen for load in sorted(set(loads.values()))]


def judge(recipe, pin, corner, pairs, tables, loads, results, where):
    """Each table at each transition and at the load of its output edge, against the run of that pair."""
    figures = []
    for (slew, load), values in zip(pairs, midpoint.simulated(recipe, pin, pairs, results, where, corner.vdd)):
        for edge, names in EDGES.items():
            if load != loads[edge]:
                continue
            for name in names:
                figures.append(midpoint.Figure(recipe.name, pin, corner.name, name, slew, load, values[name],
                                               views.extrapolate(tables[name], slew, load)))
    return figures


def deck(recipe, corner, netlist, pairs):
    if recipe.kind == "flop":
        return decks.clock_points(recipe, corner, netlist, pairs, FLOP_STEP)
    return decks.points(recipe, corner, netlist, pairs, STEP)


def with_header(text, corner, header):
    """A deck of the characteriser with signoff's models, temperature and parameters in place of its own."""
    ours = [f".lib {spice.MODELS} {corner.section}", f".temp {corner.temp:g}"]
    lines = text.splitlines()
    for line in ours:
        if lines.count(line) != 1:
            raise LoadError(f"the deck does not hold {line} once")
    lines[lines.index(ours[0])] = f".include {Path(header).resolve()}"
    lines.remove(ours[1])
    return "\n".join(lines) + "\n"


def check(corner, header, flop_netlist, liberty, folder, workers=None):
    library = views.parse(liberty)
    loads = lightest(library)
    work = []
    for recipe, pin in arcs():
        netlist = Path(flop_netlist) if recipe.name == FLOP else EXTRACTED / f"{recipe.name}.spice"
        if not netlist.is_file():
            raise LoadError(f"{netlist} does not exist; run signoff extract first")
        tables = midpoint.tables(library, recipe, pin)
        pairs = plan(tables, max_transition(library, recipe, pin), loads)
        text = with_header(deck(recipe, corner, netlist, pairs), corner, header)
        work.append((recipe, pin, pairs, tables, text, Path(folder) / recipe.name))
    outcomes = spice.run_all([(text, where) for *_, text, where in work], workers)
    figures = []
    for (recipe, pin, pairs, tables, _, where), results in zip(work, outcomes):
        figures += judge(recipe, pin, corner, pairs, tables, loads, results, str(where))
    return loads, figures


def share(figure):
    """The error as a share of the looser of the two bounds, in percent."""
    return figure.excess * 100


def printed(figures):
    lines = [f"worst_bound_pct = {share(midpoint.worst(figures)):.3f}"]
    for recipe, _ in arcs():
        own = [figure for figure in figures if figure.cell == recipe.name]
        if not own:
            raise LoadError(f"there are no figures of {recipe.name}")
        lines.append(f"{recipe.name}_bound_pct = {share(midpoint.worst(own)):.3f}")
    return lines


def record(loads, figures):
    return {
        "loads": loads,
        "delay_bound": midpoint.DELAY_BOUND,
        "share_bound": midpoint.SHARE_BOUND,
        "count": len(figures),
        "beyond": sum(not figure.holds for figure in figures),
        "figures": [asdict(figure) | {"holds": figure.holds} for figure in figures],
    }


def main():
    try:
        env, corner = spice.bench_environment()
        folder = Path(env["SIGNOFF_DIR"])
        # signoff gives the netlist of the flop, and the drives' are the ones that signoff extract wrote
        loads, figures = check(corner, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                               LIBERTY / views.liberty_name(corner), folder / "ngspice")
        lines = printed(figures)
    except (LoadError, spice.SpiceError, midpoint.MidpointError, ValueError) as error:
        print(f"hold load bench failed: {error}", file=sys.stderr)
        return 1
    (folder / RECORD).write_text(json.dumps(record(loads, figures), indent=1) + "\n")
    for figure in figures:
        if not figure.holds:
            print(f"beyond the bound: {figure.describe()}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
