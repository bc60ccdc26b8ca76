import argparse
import shutil
import sys
from pathlib import Path

from andrive.block import ratings
from andrive.block.grid import RAIL_LAYER
from andrive.char import figures, measure, spice, views
from andrive.char.measure import MeasureError
from andrive.char.views import ViewError
from andrive.layout import catalogue, lef, template

COMMITTED = Path("views/doc")
SLEW = 0.1
SUPPLIES = {"VDD": "power", "VSS": "ground"}


class DatasheetError(ValueError):
    pass


def header():
    return "Datasheet written by `python -m andrive.datasheet`; do not edit."


def describe(recipe):
    if recipe.kind == "chain" and recipe.balanced:
        return "a clock buffer of two stages, sized for equal rise and fall delay at the typical corner"
    if recipe.kind == "chain" and recipe.inverting:
        fingers = recipe.stages[0].fingers
        return f"an inverter of {fingers} finger{'s' if fingers > 1 else ''} of each device type"
    if recipe.kind == "chain":
        first, second = (stage.fingers for stage in recipe.stages)
        return (f"a buffer of two stages, {first} finger{'s' if first > 1 else ''} in the first and {second} in the "
                "second")
    if recipe.kind == "flop":
        return ("a master-slave D flip-flop of transmission gates, taken on the rising edge of CLK, with an "
                "active-low asynchronous reset that clears both latches")
    if recipe.kind == "tap":
        return ("a tap of a substrate tie under VSS and an NWell tie under VDD only, which the flow places at both "
                "ends of every row and at most 40 um apart")
    if recipe.kind == "tie":
        return "a tie cell whose HI is held at VDD and LO at VSS, with no gate on a rail"
    if recipe.kind == "fill":
        return (f"a fill cell of {recipe.sites} site{'s' if recipe.sites > 1 else ''} that carries the rails, "
                "wells, ThickGateOx and the tie-band pSD only")
    raise DatasheetError(f"{recipe.name} is of no kind that a datasheet describes ({recipe.kind})")


def loads(recipe):
    if recipe.kind != "tie":
        return None
    return ("HI and LO may drive gate inputs and nets whose capacitance is to VSS. The n-type device, gated by HI, "
            "pulls LO down and the p-type device, gated by LO, pulls HI up, so the two hold each other on. A load "
            "that couples LO to VDD more strongly than HI can therefore leave the cell after power-up with HI low, "
            "LO high and both devices off, a state that it leaves only through leakage. A net on LO with 20 fF to "
            "VDD and 50 fF from HI to VSS holds the cell in that state.")


def function(recipe):
    if recipe.kind == "flop":
        return f"Q = D on the rising edge of {recipe.clock}, and Q = 0 while {recipe.clear} is low"
    if not recipe.function:
        return "none"
    return ", ".join(f"{port} = {expression}" for port, expression in recipe.function.items())


def pin_of(library, recipe, port):
    cell = views.find(library.get_groups("cell"), recipe.name, "cell")
    return views.find(cell.get_groups("pin"), port, "pin")


def value_of(pin, name, where):
    value = pin[name]
    if value is None:
        raise DatasheetError(f"{where} has no {name}")
    return float(value)


def ports(recipe, typical):
    """The rows of the port table, and the inputs whose capacitance has a range."""
    rows, ranged = [], []
    for port in recipe.ports:
        if port in SUPPLIES:
            rows.append((port, SUPPLIES[port], "", ""))
            continue
        pin = pin_of(typical, recipe, port)
        where = f"pin {port} of {recipe.name}"
        if port in recipe.inputs:
            capacitance = f"{value_of(pin, 'capacitance', where) * 1e3:.3g}"
            span = capacitance_range(pin, where)
            if span:
                capacitance += f" ({span[0] * 1e3:.3g} to {span[1] * 1e3:.3g})"
                ranged.append(port)
            rows.append((port, "input", capacitance, ""))
        elif recipe.kind in ("chain", "flop"):
            rows.append((port, "output", "", f"{value_of(pin, 'max_capacitance', where) * 1e3:g}"))
        else:
            rows.append((port, "output", "", ""))
    return rows, ranged


def capacitance_range(pin, where):
    """The least and greatest ends of a pin's rise and fall capacitance ranges, or None where it has neither."""
    spans = [pin[f"{edge}_capacitance_range"] for edge in ("rise", "fall")]
    if spans == [None, None]:
        return None
    if not all(isinstance(span, list) and len(span) == 2 for span in spans):
        raise DatasheetError(f"{where} has a rise_capacitance_range or fall_capacitance_range without the other, "
                             "or one that is not two numbers")
    return min(float(span[0]) for span in spans), max(float(span[1]) for span in spans)


def delay_arc(library, recipe):
    if recipe.kind == "flop":
        return views.flop_arc(library, recipe, recipe.outputs[0], recipe.clock, "rising_edge")
    return views.timing(library, recipe)


def delays(recipe, libraries):
    """cell_rise and cell_fall at SLEW over the load index, at each corner."""
    loads, found = None, []
    for corner, library in libraries:
        arc = delay_arc(library, recipe)
        rise, fall = (views.read_table(arc, name) for name in ("cell_rise", "cell_fall"))
        if loads is None:
            loads = rise[1]
        if rise[1] != loads or fall[1] != loads:
            raise DatasheetError(f"{recipe.name}: the load index at {corner.name} differs from the other corners'")
        found.append((corner.name, [views.interpolate(rise, SLEW, load) for load in loads],
                      [views.interpolate(fall, SLEW, load) for load in loads]))
    return {"loads": loads, "corners": found}


def leakages(recipe, libraries):
    found = []
    for corner, library in libraries:
        cell = views.find(library.get_groups("cell"), recipe.name, "cell")
        found.append((corner.name, value_of(cell, "cell_leakage_power", recipe.name)))
    return found


def row_figures():
    """The site width in um and the rating of one Metal1 rail in A."""
    row = template.from_kit(*catalogue.widest())
    return row.site_width, row.rail_width * ratings.rating(ratings.from_kit(), RAIL_LAYER) * 1e-3


def gather(recipe, build, corners, site, rating):
    build = Path(build)
    libraries = [(corner, views.parse(build / "lib" / views.liberty_name(corner))) for corner in corners]
    typical = measure.corner_of(measure.TYPICAL_PROCESS, corners)
    typical_library = dict((corner.name, library) for corner, library in libraries)[typical.name]
    fast = measure.corner_of(measure.FAST_PROCESS, corners)
    width, height = lef.size(build / "lef" / f"{recipe.name}.lef")
    rows, ranged = ports(recipe, typical_library)
    data = {"name": recipe.name, "description": describe(recipe), "function": function(recipe),
            "width": width, "height": height, "site": site, "sites": round(width / site),
            "devices": bool(recipe.stages),
            "ports": rows, "ranged": ranged,
            "typical": typical.name, "rating": rating, "delays": None, "drive": None, "flop": None,
            "clock": recipe.clock, "loads": loads(recipe),
            "leakage": leakages(recipe, libraries) if recipe.stages else None}
    if recipe.kind in ("chain", "flop"):
        data["delays"] = delays(recipe, libraries)
    if recipe.kind == "chain":
        values, _ = figures.drive_figures(recipe, corners, build)
        toggle = measure.load(build, "rate", measure.corner_of(measure.RATE_PROCESS, corners), recipe)
        _, fast_current = figures.rate_by_hand(recipe, toggle, build, fast)
        data["drive"] = {"corner": values["corner"], "vdd": values["vdd"],
                         "max_capacitance": values["max_capacitance"], "rout": values["rout"], "ron": values["ron"],
                         "vol": values["vol"], "load_resistance": values["load_resistance"],
                         "rate": values["rate"], "current": values["rate_current"], "fast": fast.name,
                         "fast_current": fast_current}
    if recipe.kind == "flop":
        timing = views.flop_timing(typical_library, recipe)
        data["flop"] = {name: timing[name] for name in ("setup", "hold", "recovery", "removal", "high", "low",
                                                         "clear_low", "clear")}
    return data


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def section(title):
    return [title, "-" * len(title), ""]


def page(data):
    name = data["name"]
    devices = " It is drawn with sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um." if data["devices"] else ""
    lines = [f".. {header()}", "", name, "=" * len(name), "",
             f"{name} is {data['description']}, in the 3.3 V thick-oxide row for IHP SG13G2. Its function is "
             f"{data['function']}.{devices} Every figure below is taken from the Liberty files and measurements "
             "of the build that wrote this page.", ""]

    lines += section("Ports")
    if any(row[2] or row[3] for row in data["ports"]):
        lines += [f"Input capacitance is the {data['typical']} Liberty's, at an input transition of 0.1 ns. "
                  "max_capacitance is the largest load at which the worse output transition at the slow corner, "
                  "driven by a 1.2 ns input, stays within 0.95 × 1.2 ns.", ""]
    lines += table(["port", "direction", "capacitance (fF)", "max_capacitance (fF)"],
                   [list(row) for row in data["ports"]])
    if data["ranged"]:
        names = " and ".join(data["ranged"])
        lines += [f"The bracket after the capacitance of {names} gives the least and the greatest value over every "
                  "state of the cell, which the Liberty holds as rise_capacitance_range and "
                  "fall_capacitance_range. OpenSTA takes the lower end for hold and the upper end for setup."]
        if data["clock"]:
            lines[-1] += (f" With {data['clock']} high {names} sees only the closed master's diffusion, and with "
                          f"{data['clock']} low it drives the open master.")
        lines.append("")

    if data["loads"]:
        lines += section("Loads")
        lines += [data["loads"], ""]

    lines += section("Size")
    site = data["site"]
    sites = f"{data['sites']} site{'s' if data['sites'] > 1 else ''} of {site:g} um"
    lines += [f"The cell is {data['width']:g} um wide, {sites}, and {data['height']:g} um high, "
              f"{data['width'] * data['height']:.2f} um².", ""]

    drive = data["drive"]
    if drive:
        lines += section("Drive")
        lines += [f"Rout is VDD / Isink with the output driven low and held at VDD, and VOL the output low level "
                  f"against {drive['load_resistance'] / 1e3:g} kΩ to VDD, both at {drive['corner']} "
                  f"({drive['vdd']:g} V). The toggle rate is the highest frequency of a square input with 0.1 ns "
                  "edges at which the output, loaded with its max_capacitance at the slow corner, still swings by "
                  "90 % of VDD in every cycle after the first two. The VDD current at that rate and load is "
                  f"simulated at {drive['corner']}, and taken from the {drive['fast']} Liberty's energy of a rise "
                  "and a fall, where the supply is highest. The same current returns through VSS. The rating is "
                  "that of one Metal1 rail of a lone row, and two flipped rows share a rail of twice it."]
        if max(drive["current"], drive["fast_current"]) > data["rating"]:
            lines[-1] += (" The current exceeds the rating of one rail, so the rail must be fed from both sides "
                          "of the cell, as the block's straps do.")
        lines.append("")
        rows = [["max_capacitance", f"{drive['max_capacitance'] * 1e3:g} fF"],
                ["Rout", f"{drive['rout'] / 1e3:.3g} kΩ"],
                ["Ron at 0.1 V", f"{drive['ron'] / 1e3:.3g} kΩ"],
                [f"VOL against {drive['load_resistance'] / 1e3:g} kΩ", f"{drive['vol']:.3g} V"],
                ["toggle rate at max_capacitance", f"{drive['rate'] / 1e6:.4g} MHz"],
                [f"VDD current at the toggle rate, {drive['corner']}", f"{drive['current'] * 1e3:.3g} mA"],
                [f"VDD current at the toggle rate, {drive['fast']}", f"{drive['fast_current'] * 1e3:.3g} mA"],
                ["rating of one Metal1 rail", f"{data['rating'] * 1e3:.3g} mA"]]
        lines += table(["figure", "value"], rows)

    found = data["delays"]
    if found:
        lines += section("Delay")
        edge = f"from the rising edge of {data['clock']}" if data.get("clock") else "from the input"
        lines += [f"cell_rise and cell_fall {edge}, with an input transition of {SLEW:g} ns, from the Liberty of "
                  "each corner.", ""]
        header_row = ["load (fF)"]
        for corner, _, _ in found["corners"]:
            header_row += [f"{corner} rise (ns)", f"{corner} fall (ns)"]
        rows = []
        for j, load in enumerate(found["loads"]):
            row = [f"{load * 1e3:g}"]
            for _, rises, falls in found["corners"]:
                row += [f"{rises[j]:.3g}", f"{falls[j]:.3g}"]
            rows.append(row)
        lines += table(header_row, rows)

    flop = data["flop"]
    if flop:
        lines += section("Timing checks")
        lines += [f"Each check is the typical Liberty's at {SLEW:g} ns on both pins, the larger of its rise and "
                  "fall constraint.", ""]
        lines += table(["check", "value (ns)"], [
            ["setup of D", f"{flop['setup']:.3f}"], ["hold of D", f"{flop['hold']:.3f}"],
            ["recovery of RESET_B", f"{flop['recovery']:.3f}"], ["removal of RESET_B", f"{flop['removal']:.3f}"],
            ["least CLK high pulse", f"{flop['high']:.3f}"], ["least CLK low pulse", f"{flop['low']:.3f}"],
            ["least RESET_B low pulse", f"{flop['clear_low']:.3f}"],
            ["reset-to-Q delay at 20 fF", f"{flop['clear']:.3f}"]])
        lines += ["Rout, VOL and the toggle rate are measured for the eight drives and not for the flip-flop.", ""]

    if data["leakage"] is not None:
        lines += section("Leakage")
        lines += ["cell_leakage_power is the mean over the input states of the power drawn from VDD.", ""]
        lines += table(["corner", "leakage (pW)"], [[corner, f"{value:.4g}"] for corner, value in data["leakage"]])
    return "\n".join(lines).rstrip("\n") + "\n"


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    found = data["delays"]
    figure, axes = pyplot.subplots(figsize=(6, 4))
    loads = [load * 1e3 for load in found["loads"]]
    for corner, rises, falls in found["corners"]:
        line, = axes.plot(loads, rises, marker="o", label=f"{corner} rise")
        axes.plot(loads, falls, marker="s", linestyle="--", color=line.get_color(), label=f"{corner} fall")
    axes.set_xlabel("load (fF)")
    axes.set_ylabel(f"delay at {SLEW:g} ns input (ns)")
    axes.set_title(data["name"])
    axes.grid(True)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.datasheet")
    parser.add_argument("--build", default="build")
    parser.add_argument("--commit", action="store_true", help="copy the built datasheets over the committed ones")
    args = parser.parse_args(argv)
    build = Path(args.build)
    out = build / "datasheet"
    out.mkdir(parents=True, exist_ok=True)
    try:
        corners = spice.corners()
        site, rating = row_figures()
        for recipe in catalogue.CELLS:
            data = gather(recipe, build, corners, site, rating)
            (out / f"{recipe.name}.rst").write_text(page(data))
            if data["delays"]:
                plot(data, out / f"{recipe.name}.png")
    except (DatasheetError, ViewError, MeasureError, spice.SpiceError, ValueError, OSError) as error:
        print(f"datasheets failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(catalogue.CELLS)} datasheets in {out}")
    if args.commit:
        COMMITTED.mkdir(parents=True, exist_ok=True)
        for path in sorted(out.glob("*.rst")):
            shutil.copy(path, COMMITTED / path.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
