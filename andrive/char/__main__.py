import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from andrive.char import figures, measure, spice, views
from andrive.layout import catalogue, template

COMMITTED = {"lib": "views/lib", "verilog": "views/verilog", "doc/drive.rst": "doc"}


def header(what):
    return f"{what} written by `python -m andrive.char`; do not edit."


def write(build, corners):
    typical = measure.corner_of(measure.TYPICAL_PROCESS, corners)
    slow = measure.corner_of(measure.SLOW_PROCESS, corners)
    written = views.write_liberty(build, corners, header("Liberty"))
    views.write_verilog(build, typical, header("Verilog model"))
    views.bench(build, slow, header("Bench deck"))
    views.balance_bench(build, header("Bench deck"))
    figures.write_document(build, corners, header("Document"))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.char")
    parser.add_argument("--simulate", nargs="*", choices=measure.KINDS,
                        help="measurements to run again (default: all; none writes from the stored ones)")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells whose measurements run again (default: every cell of each measurement)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--must-change", action="store_true",
                        help="fail if every rewritten Liberty file equals the one already built")
    parser.add_argument("--commit", action="store_true",
                        help="copy the built Liberty, Verilog and drive document over the committed ones")
    args = parser.parse_args(argv)
    kinds = measure.KINDS if args.simulate is None else args.simulate
    build = Path(args.build)
    try:
        corners = spice.corners()
        with tempfile.TemporaryDirectory() as folder:
            before = Path(folder)
            if args.must_change:
                for corner in corners:
                    built = build / "lib" / views.liberty_name(corner)
                    if not built.is_file():
                        parser.error(f"{built} must be built before it can be compared")
                    shutil.copy(built, before / built.name)
            if kinds:
                length = template.from_kit(*catalogue.widest()).gate_length
                count = measure.simulate(kinds, build, length, corners, names=args.cells)
                print(f"ran {count} decks: {', '.join(kinds)}")
            written = write(build, corners)
            if args.must_change and all((before / path.name).read_text() == path.read_text() for path in written):
                print("the change leaves every Liberty file as it was", file=sys.stderr)
                return 1
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    if args.commit:
        for kind, folder in COMMITTED.items():
            Path(folder).mkdir(parents=True, exist_ok=True)
            source = build / kind
            for path in ([source] if source.is_file() else sorted(source.glob("*"))):
                shutil.copy(path, Path(folder) / path.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
