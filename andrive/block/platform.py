import argparse
import os
import shutil
import sys
from pathlib import Path

from andrive.block import grid, ratings
from andrive.char.views import ViewError
from andrive.layout import catalogue, lef, template
from andrive.layout.rules import RuleError, kit_root

SOURCE = Path(__file__).resolve().parents[2] / "platform"
OWN_FILES = ("config.mk", "pdn.tcl", "tapcell.tcl", "make_tracks.tcl")
KIT_FILES = {"sg13g2_tech.lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
             "sg13g2.lyp": "libs.tech/klayout/tech/sg13g2.lyp",
             "sg13g2.map": "libs.tech/klayout/tech/sg13g2.map"}
FLOW_FILES = {"setRC.tcl": "platforms/ihp-sg13g2/setRC.tcl",
              "rcx_patterns.rules": "platforms/ihp-sg13g2/IHP_rcx_patterns.rules"}
KIT_TECHNOLOGY = "libs.tech/klayout/tech/sg13g2.lyt"
FAST_LIBERTY = "andrive_fast_3p6V_m40C.lib"
FAST_VDD = 3.6


class PlatformError(RuntimeError):
    pass


def copy(source, target):
    if not Path(source).is_file():
        raise PlatformError(f"{source} does not exist")
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)


def views(build, kinds=(("lef", ".lef"), ("gds", ".gds"), ("lib", ".lib"))):
    """Each cell's LEF and GDS, the site LEF and the Liberty files that the build wrote."""
    found = {}
    for folder, suffix in kinds:
        found[folder] = sorted((Path(build) / folder).glob(f"*{suffix}"))
        if not found[folder]:
            raise PlatformError(f"{Path(build) / folder} holds no {suffix} file; run make library characterise")
    return found


def technology(kit):
    """The kit's KLayout technology, with its layer map named by full path."""
    text = (kit / KIT_TECHNOLOGY).read_text()
    if "<map-file>sg13g2.map</map-file>" not in text:
        raise PlatformError(f"{kit / KIT_TECHNOLOGY} does not name sg13g2.map as its LEF/DEF layer map")
    return text


def grid_tcl(plan, header):
    lines = [f"# {header}",
             f"# The densest cell is {plan.worst.cell}, at {plan.worst.density * 1000:.2f} uA per um of row "
             f"when it drives its max_capacitance once every {grid.DESIGN_PERIOD:g} ns at {FAST_VDD:g} V.",
             f"# A rail of {plan.rail_width:g} um fed from one end reaches {grid.RAIL_LAYER}'s "
             f"{plan.rail_rating:g} mA per um after {plan.segment:.2f} um of row.",
             f"# A strap draws {plan.rail_current:.3f} mA from a shared rail, which needs {plan.cuts} cuts a level.",
             f"# A {grid.STRAP_LAYER} segment between {grid.CROSS_LAYER} straps serves {plan.rows} rows and carries "
             f"{plan.strap_current:.3f} mA, which needs {plan.cross_cuts} {grid.CROSS_VIA} cuts.",
             f"# The outermost {grid.TOP_LAYER} strap of a net draws {plan.top_current:.3f} mA from a "
             f"{grid.CROSS_LAYER} strap through {plan.top_cuts} {grid.TOP_VIA} cuts, and least-width "
             f"{grid.TOP_LAYER} fed at both ends serves a block up to {plan.top_height:g} um high.",
             f"set rail_width {plan.rail_width:g}",
             f"set strap_pitch {plan.pitch:g}",
             f"set strap_width {plan.strap_width:g}",
             f"set cross_pitch {plan.cross_pitch:g}",
             f"set cross_width {plan.cross_width:g}",
             f"set top_pitch {plan.top_pitch:g}",
             f"set top_width {plan.top_width:g}",
             ""]
    return "\n".join(lines)


def assemble(build, output, pdk_root=None):
    build, output = Path(build), Path(output)
    try:
        kit = kit_root(pdk_root=pdk_root)
    except RuleError as error:
        raise PlatformError(str(error)) from error
    flow = os.environ.get("FLOW_HOME")
    if not flow or not Path(flow).is_dir():
        raise PlatformError("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
    found = views(build)
    if output.exists():
        shutil.rmtree(output)
    output.mkdir(parents=True)

    # own and kit files
    for name in OWN_FILES:
        copy(SOURCE / name, output / name)
    for name, path in KIT_FILES.items():
        copy(kit / path, output / name)
    for name, path in FLOW_FILES.items():
        copy(Path(flow) / path, output / name)
    (output / "sg13g2.lyt").write_text(
        technology(kit).replace("<map-file>sg13g2.map</map-file>", f"<map-file>{(output / 'sg13g2.map').resolve()}</map-file>"))

    # our views
    for folder, paths in found.items():
        for path in paths:
            copy(path, output / folder / path.name)

    # strap pitch from the rail rating
    widths = {recipe.name: lef.size(build / "lef" / f"{recipe.name}.lef")[0] for recipe in catalogue.CELLS}
    row = template.from_kit(*catalogue.widest())
    try:
        plan = grid.from_views(build / "lib" / FAST_LIBERTY, widths, FAST_VDD, row.rail_width, row.site_width,
                               row.height, pdk_root)
    except (ViewError, ratings.RatingError) as error:
        raise PlatformError(str(error)) from error
    (output / "grid.tcl").write_text(grid_tcl(plan, "Written by `python -m andrive.block.platform`; do not edit."))
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.block.platform")
    parser.add_argument("output", help="folder to assemble the platform in")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        plan = assemble(args.build, args.output)
    except PlatformError as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"platform: {args.output}, {grid.STRAP_LAYER} straps every {plan.pitch:g} um, {plan.strap_width:g} um wide, "
          f"{grid.CROSS_LAYER} straps every {plan.rows} rows, {plan.cross_width:g} um wide, {grid.TOP_LAYER} straps "
          f"every {plan.top_pitch:g} um, {plan.top_width:g} um wide, set by {plan.worst.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
