import argparse
import shutil
import sys
from pathlib import Path

from andrive import catalogue, draw, lef, template, verilog

CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "chain": "CORE", "tie": "CORE TIEHIGH"}
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "X": "OUTPUT", "HI": "OUTPUT", "LO": "OUTPUT",
              "VDD": "INOUT", "VSS": "INOUT"}


def header(what):
    return f"{what} written by `python -m andrive.build`; do not edit."


def layouts(row, names, out):
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name in names:
        recipe = catalogue.BY_NAME[name]
        draw.draw(row, recipe, out / "gds" / f"{name}.gds")


def views(row, names, out):
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    for name in names:
        recipe = catalogue.BY_NAME[name]
        directions = {port: DIRECTIONS[port] for port in recipe.ports}
        cell_class = "CORE" if recipe.kind == "tie" else CLASSES[recipe.kind]
        abstract = lef.Abstract(out / "gds" / f"{name}.gds", recipe.ports, directions, cell_class)
        (out / "lef" / f"{name}.lef").write_text(abstract.text("hvsite", header("LEF")))
        (out / "verilog" / f"{name}.v").write_text(verilog.model(recipe, header("Verilog model")))
    (out / "lef" / "hvsite.lef").write_text(lef.site_text(row, header("LEF")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: the whole catalogue)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--views", default=None, help="copy the views to this folder too")
    args = parser.parse_args(argv)
    names = args.cells or [recipe.name for recipe in catalogue.CELLS]
    unknown = [name for name in names if name not in catalogue.BY_NAME]
    if unknown:
        parser.error(f"no recipe for {', '.join(unknown)}")
    row = template.from_kit(*catalogue.widest())
    out = Path(args.out)
    layouts(row, names, out)
    views(row, names, out)
    if args.views:
        for kind in ("lef", "verilog"):
            target = Path(args.views) / kind
            target.mkdir(parents=True, exist_ok=True)
            for path in (out / kind).glob("*"):
                shutil.copy(path, target / path.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
