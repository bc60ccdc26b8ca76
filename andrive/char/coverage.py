import argparse
import json
import re
import sys
from typing import NamedTuple

from andrive.layout import catalogue

REPORT = "build/signoff/andrive/report.json"
CHECKS = ("drc", "lvs", "lef", "abutment", "logic")
BAR = 10
CUT = 200

# signoff lists at most eight names in this note and ends a longer list with "and N more".
# The names it leaves out are not excused.
NO_LOGIC = re.compile(r"no output, so no logic to simulate: ([^\s,]+(?:, [^\s,]+)*?)(?: and \d+ more)?")


class ReportError(Exception):
    pass


class Miss(NamedTuple):
    cell: str
    check: str
    reason: str


def load(path):
    try:
        with open(path, encoding="utf-8") as file:
            return json.load(file)
    except OSError as error:
        raise ReportError(f"{path} cannot be read ({error.strerror})") from error
    except ValueError as error:
        raise ReportError(f"{path} is not JSON ({error})") from error


def checked(report):
    """The five checks of the report, each as (its items, its notes), once their shape is known to be sound."""
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError("the report has no checks")
    found = {}
    for check in CHECKS:
        result = report["checks"].get(check)
        if not isinstance(result, dict):
            raise ReportError(f"the report has no check {check}")
        items, notes = result.get("items"), result.get("notes", [])
        if not isinstance(items, list):
            raise ReportError(f"the check {check} has no items")
        for number, item in enumerate(items):
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
                raise ReportError(f"item {number} of the check {check} lacks a name or a status")
        if not isinstance(notes, list):
            raise ReportError(f"the notes of the check {check} are not a list")
        found[check] = items, notes
    return found


def without_logic(notes):
    names = set()
    for note in notes:
        match = NO_LOGIC.fullmatch(note) if isinstance(note, str) else None
        if match:
            names.update(match.group(1).split(", "))
    return names


def owned(items, cell):
    return [item for item in items if item["name"] == cell or item["name"].startswith(cell + "/")]


def named(cell, item):
    return re.search(rf"(?<!\w){re.escape(cell)}(?!\w)", f"{item['name']} {item.get('text', '')}") is not None


def fault(items):
    failed = [item for item in items if item["status"] != "pass"]
    if not failed:
        return None
    text = " ".join(str(failed[0].get("text", "")).split())
    if len(text) > CUT:
        text = text[:CUT - 3] + "..."
    more = f" (and {len(failed) - 1} more)" if len(failed) > 1 else ""
    return f"{failed[0]['name']}: {text}{more}"


def judge_cell(cell, check, items, excused):
    mine = owned(items, cell)
    if reason := fault(mine):
        return reason
    whole = any(item["name"] == cell for item in mine)
    parts = any(item["name"] != cell for item in mine)
    if check in ("drc", "lvs") and not whole:
        return "not in the report"
    if check in ("lef", "logic") and not parts and cell not in excused:
        return "not in the report"
    return None


def judge_rows(cell, rows, cells):
    """A failing abutment item is laid on the cells it names, or on all of them when it names none."""
    if not rows:
        return "not in the report"
    return fault([item for item in rows if named(cell, item) or not any(named(other, item) for other in cells)])


def judge(report, cells):
    found = checked(report)
    excused = without_logic(found["logic"][1])
    misses = []
    for cell in cells:
        for check in CHECKS:
            items = found[check][0]
            reason = judge_rows(cell, items, cells) if check == "abutment" else judge_cell(cell, check, items, excused)
            if reason:
                misses.append(Miss(cell, check, reason))
    return misses


def main(argv=None, cells=None, bar=BAR):
    parser = argparse.ArgumentParser(prog="python -m andrive.char.coverage")
    parser.add_argument("report", nargs="?", default=REPORT)
    args = parser.parse_args(argv)
    cells = [recipe.name for recipe in catalogue.CELLS] if cells is None else list(cells)
    try:
        misses = judge(load(args.report), cells)
    except ReportError as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1
    clean = len(cells) - len({miss.cell for miss in misses})
    print(f"coverage: {clean} of {len(cells)} cells clean")
    for miss in misses:
        print(f"miss: {miss.cell} {miss.check}: {miss.reason}")
    return 0 if clean >= bar else 1


if __name__ == "__main__":
    sys.exit(main())
