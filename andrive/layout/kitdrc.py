# The kit's decks run unchanged with the switches that run_drc.py passes, flat and side by side. Split
# this way they check the same rules as one run of run_drc.py --no_density, in about a quarter of its time.
import os
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from andrive.layout.rules import RuleError, kit_root

DRC_DIR = "libs.tech/klayout/tech/drc"
MAIN = "ihp-sg13g2.drc"
MAXIMAL = "rule_decks/sg13g2_maximal.drc"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
DEFAULT_JSON = "rule_decks/sg13g2_tech_default.json"
TIMEOUT = 600

# Parts of the full rule set, as switches of the kit's decks. Together they are one run of
# run_drc.py --no_density: the "main" table with every group on, plus the maximal deck.
_OFF = {"no_feol": "true", "no_beol": "true", "no_offgrid": "true", "no_angle": "true",
        "no_pin": "true", "no_forbidden": "true"}
SPLIT = (
    ("feol", MAIN, dict(_OFF, tables="main", no_feol="false")),
    ("beol", MAIN, dict(_OFF, tables="main", no_beol="false", no_pin="false", no_forbidden="false")),
    ("offgrid", MAIN, dict(_OFF, tables="offgrid")),
    ("angle", MAIN, dict(_OFF, tables="angle")),
    ("maximal", MAXIMAL, {}),
)
WHOLE = (
    ("main", MAIN, {"tables": "main", **{key: "false" for key in _OFF}}),
    ("maximal", MAXIMAL, {}),
)


class KitDrcError(RuntimeError):
    pass


def klayout():
    exe = shutil.which("klayout")
    if not exe:
        raise KitDrcError("klayout is not on PATH; the kit DRC cannot run")
    return exe


def deck_dir(pdk_root=None):
    try:
        root = kit_root(pdk_root=pdk_root) / DRC_DIR
    except RuleError as error:
        raise KitDrcError(str(error)) from error
    for name in (MAIN, MAXIMAL, DEFAULT_JSON):
        if not (root / name).is_file():
            raise KitDrcError(f"the kit DRC deck has no {root / name}")
    return root


def parts(cores=None):
    """The deck parts to run: split when there are cores for every part, else the whole main deck
    beside the maximal deck."""
    if not cores:
        try:
            cores = len(os.sched_getaffinity(0))
        except AttributeError:
            cores = os.cpu_count() or 1
    return SPLIT if cores >= len(SPLIT) else WHOLE


def switches(drc, gds, cell, report, log, run_mode="flat"):
    """The switches run_drc.py passes to every deck (see its generate_klayout_switches)."""
    # run_drc.py prefers the kit's pycell rule file, as the decks do when given no drc_json
    tech_json = drc.parents[len(Path(DRC_DIR).parts) - 1] / TECH_JSON
    default_json = drc / DEFAULT_JSON
    return {
        "threads": "1",
        "drc_json_default": str(default_json),
        "drc_json": str(tech_json if tech_json.is_file() else default_json),
        "run_mode": run_mode,
        "precheck_drc": "false",
        "disable_extra_rules": "false",
        "density": "false",
        "no_recommended": "false",
        "no_feol": "false", "no_beol": "false", "no_offgrid": "false", "no_angle": "false",
        "no_forbidden": "false", "no_pin": "false",
        "topcell": cell,
        "input": str(gds),
        "report": str(report),
        "log": str(log),
    }


def parse(report, cell=None):
    """Count the items of a KLayout report database by rule; raise KitDrcError if it is not one."""
    report = Path(report)
    if not report.is_file():
        raise KitDrcError(f"the kit DRC wrote no report {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise KitDrcError(f"the kit DRC report {report} is not XML: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise KitDrcError(f"{report} is not a KLayout report database")
    top = (root.findtext("top-cell") or "").strip()
    if cell is not None and top != cell:
        raise KitDrcError(f"{report} checked cell {top!r}, not {cell!r}")
    rules = [(c.findtext("name") or "").strip() for c in root.find("categories").iter("category")]
    if not rules:
        raise KitDrcError(f"{report} lists no rule: the deck ran no check")
    counts = {}
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise KitDrcError(f"{report} has an item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts, rules


def run(gds, cell, workdir, timeout=TIMEOUT, pdk_root=None, cores=None, rules=None):
    """Run the kit's DRC on cell of the GDS file; return {rule: count}, {} when clean.
    If rules is a list, the names of every rule that was checked are appended to it."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise KitDrcError(f"no GDS file {gds}")
    exe = klayout()
    drc = deck_dir(pdk_root)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    jobs = []
    try:
        for name, deck, extra in parts(cores):
            report = workdir / f"{cell}.{name}.lyrdb"
            log = workdir / f"{cell}.{name}.log"
            for old in (report, log):
                old.unlink(missing_ok=True)
            sw = dict(switches(drc, gds, cell, report, log), **extra)
            command = [exe, "-b", "-r", str(drc / deck)]
            for key, value in sw.items():
                command += ["-rd", f"{key}={value}"]
            out = open(workdir / f"{cell}.{name}.out", "w")
            jobs.append((name, report, out, subprocess.Popen(
                command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=workdir)))
        deadline = time.monotonic() + timeout
        for name, report, out, process in jobs:
            try:
                process.wait(timeout=max(0.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired as error:
                raise KitDrcError(f"the kit DRC ({name}) on {cell} ran past {timeout} s") from error
    except OSError as error:
        raise KitDrcError(f"klayout cannot start: {error}") from error
    finally:
        for name, report, out, process in jobs:
            if process.poll() is None:
                process.kill()
                process.wait()
            out.close()

    counts, checked = {}, []
    for name, report, out, process in jobs:
        if process.returncode != 0:
            tail = Path(out.name).read_text(errors="replace").strip().splitlines()[-5:]
            raise KitDrcError(f"the kit DRC ({name}) on {cell} exited with {process.returncode}: "
                              + " | ".join(tail))
        part, names = parse(report, cell)
        checked += names
        for rule, count in part.items():
            counts[rule] = counts.get(rule, 0) + count
    if rules is not None:
        rules += checked
    return counts
