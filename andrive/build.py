import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from andrive import document
from andrive.layout import catalogue, corners, draw, flexcell, lef, provenance, template

CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "chain": "CORE", "tie": "CORE", "flop": "CORE"}
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "X": "OUTPUT", "HI": "OUTPUT", "LO": "OUTPUT", "D": "INPUT", "CLK": "INPUT",
              "RESET_B": "INPUT", "Q": "OUTPUT",
              "VDD": "INOUT", "VSS": "INOUT"}


def header(what):
    return f"{what} written by `python -m andrive.build`; do not edit."


def layouts(row, names, out):
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "paths").mkdir(parents=True, exist_ok=True)
    for name in names:
        recipe = catalogue.BY_NAME[name]
        workdir = out / "paths" / name
        workdir.mkdir(exist_ok=True)
        path, reason = flexcell.first(row, recipe, (out / "gds" / f"{name}.gds").resolve(), workdir.resolve())
        (out / "paths" / f"{name}.json").write_text(json.dumps({"path": path, "reason": reason}) + "\n")
        print(f"{name}: {path}" + (f" ({reason})" if reason else ""))


def recorded_layouts(row, names, out):
    """Each cell drawn again by the path that the last build chose for it, without trying c4m-flexcell first."""
    for name in names:
        record = out / "paths" / f"{name}.json"
        if not record.is_file():
            raise FileNotFoundError(f"{record} is needed to draw {name} by its recorded path")
        path = json.loads(record.read_text()).get("path")
        target = out / "gds" / f"{name}.gds"
        recipe = catalogue.BY_NAME[name]
        if path == "flexcell":
            flexcell.draw(row, recipe, target.resolve())
        elif path == "klayout.db":
            draw.draw(row, recipe, target)
        else:
            raise ValueError(f"{record} records no drawing path: {path!r}")
        print(f"{name}: {path}, as the last build chose")


def same_layout(first, second):
    layouts = []
    for path in (first, second):
        layout = kdb.Layout()
        layout.read(str(path))
        layouts.append(layout)
    difference = kdb.LayoutDiff()
    return difference.compare(layouts[0], layouts[1], kdb.LayoutDiff.SmartCellMapping)


def views(row, names, out):
    (out / "lef").mkdir(parents=True, exist_ok=True)
    for name in names:
        recipe = catalogue.BY_NAME[name]
        directions = {port: DIRECTIONS[port] for port in recipe.ports}
        abstract = lef.Abstract(out / "gds" / f"{name}.gds", recipe.ports, directions, CLASSES[recipe.kind])
        (out / "lef" / f"{name}.lef").write_text(abstract.text("hvsite", header("LEF")))
    (out / "lef" / "hvsite.lef").write_text(lef.site_text(row, header("LEF")))


def documents(row, out, generated):
    (out / "doc").mkdir(parents=True, exist_ok=True)
    sizes = {}
    for recipe in catalogue.CELLS:
        sizes[recipe.name] = lef.size(out / "lef" / f"{recipe.name}.lef")
    text = document.template_rst(row, sizes, document.c4m_sizes(), header("Document"), generated)
    (out / "doc" / "template.rst").write_text(text + "\n")
    paths = {}
    for recipe in catalogue.CELLS:
        record = out / "paths" / f"{recipe.name}.json"
        if not record.is_file():
            raise FileNotFoundError(f"{record} is needed for the path table")
        found = json.loads(record.read_text())
        paths[recipe.name] = (found["path"], found["reason"])
    text = document.provenance_rst(row, provenance.KNOWN, paths, header("Document"))
    (out / "doc" / "provenance.rst").write_text(text + "\n")


COMMITTED = {"lef": "views/lef", "doc": "doc"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: the whole catalogue)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--must-change", action="store_true",
                        help="draw the named cells by the paths that the last build chose, and fail if a new "
                             "layout equals the one already built")
    parser.add_argument("--commit", action="store_true",
                        help="copy the built LEF and documents over the committed ones")
    args = parser.parse_args(argv)
    names = args.cells or [recipe.name for recipe in catalogue.CELLS]
    unknown = [name for name in names if name not in catalogue.BY_NAME]
    if unknown:
        parser.error(f"no recipe for {', '.join(unknown)}")
    row = template.from_kit(*catalogue.widest())
    print("\n".join(provenance.report(provenance.check(row.rules, provenance.pdkmaster_tech()))))
    out = Path(args.out)
    if args.must_change:
        with tempfile.TemporaryDirectory() as folder:
            for name in names:
                built = out / "gds" / f"{name}.gds"
                if not built.is_file():
                    parser.error(f"{built} must be built before it can be compared")
                shutil.copy(built, Path(folder) / built.name)
            recorded_layouts(row, names, out)
            unchanged = [name for name in names if same_layout(Path(folder) / f"{name}.gds", out / "gds" / f"{name}.gds")]
        if unchanged:
            print(f"the change leaves these layouts as they were: {', '.join(unchanged)}", file=sys.stderr)
            return 1
    else:
        layouts(row, names, out)
    views(row, names, out)
    generated = corners.generate(out / "gds", out / "corners", row=row)
    documents(row, out, generated)
    if args.commit:
        for kind, folder in COMMITTED.items():
            Path(folder).mkdir(parents=True, exist_ok=True)
            for path in (out / kind).glob("*"):
                shutil.copy(path, Path(folder) / path.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
