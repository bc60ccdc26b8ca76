import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from andrive.layout.rules import KIT, RuleError, kit_root

SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "cornerMOShv.lib"
LIMITS = Path("signoff/andrive.limits.toml")
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

# A deck prints each figure on a line of its own: "result NAME VALUE ...".
RESULT = re.compile(r"^result\s+(\S+)((?:\s+\S+)*)\s*$")

# ngspice goes on after most faults and exits 0, so its log is read for them.
FAILURE = re.compile(r"error|could not|couldn't|can't|cannot|not found|no such|failed|fatal|abort"
                     r"|singular|too small|unknown|undefined|warning", re.I)

# ngspice 45 can end a transient that has reached its final time with "Timestep too small" at
# that very time, after the last point that any measure reads. Such a line is let pass only where
# the deck announced that final time just before ("result until T") and the line names T itself.
TIMESTEP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+),")
ABORTED = "tran simulation(s) aborted"

# A hang guard only. No result depends on it: a run that reaches it has failed.
GUARD_SECONDS = 3600


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"corner file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpiceError(f"corner file {path} is not TOML: {error}") from error
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"corner file {path} has no [[corner]] entries")
    found = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise SpiceError(f"corner file {path} has a [[corner]] entry that is no table")
        name, process, vdd, temp = (entry.get(key) for key in ("name", "process", "vdd", "temp"))
        # bool is an int in Python, and a flag is no supply
        if not (isinstance(name, str) and isinstance(process, str)
                and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (vdd, temp))):
            raise SpiceError(f"corner {name or '?'} of {path} lacks a name, process, vdd or temp of its kind")
        corner = Corner(name, process, float(vdd), float(temp))
        if any(other.name == name for other in found):
            raise SpiceError(f"corner {name} appears twice in {path}")
        if corner.process not in SECTIONS:
            raise SpiceError(f"corner {corner.name} has process {corner.process!r}, which {MODELS} lacks here")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise SpiceError(f"corner {corner.name} has no usable supply or temperature")
        found.append(corner)
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpiceError(f"no corner {name} in {path}")


def bench_environment():
    """The variables that signoff sets for a command bench, and the corner that they name."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"the bench runs under signoff, which sets {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    found = corner(env["SIGNOFF_CORNER"])
    if not math.isclose(float(env["SIGNOFF_VDD"]), found.vdd, rel_tol=1e-6):
        raise SpiceError(f"signoff gives {env['SIGNOFF_VDD']} V for {found.name}, whose supply is {found.vdd:g} V")
    return env, found


def header(title, corner, netlists):
    lines = [f"* {title}", f".lib {MODELS} {corner.section}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines)


def environment(kit=KIT):
    env = dict(os.environ)
    env["PDK"] = kit
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, kit=KIT, pdk_root=None):
    """Runs one deck in its own folder and returns its result lines as {name: [values]}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        root = kit_root(kit, pdk_root)
    except RuleError as error:
        raise SpiceError(str(error)) from error
    spiceinit = root / SPICEINIT
    if not spiceinit.is_file():
        raise SpiceError(f"the kit's {spiceinit} does not exist")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    command = shutil.which("ngspice")
    if command is None:
        raise SpiceError("ngspice is not on PATH")
    env = environment(kit)
    if pdk_root:
        env["PDK_ROOT"] = str(pdk_root)
    try:
        done = subprocess.run([command, "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice in {folder} did not finish within the hang guard") from error
    (folder / "run.log").write_text(done.stdout)
    return parse(done.stdout, folder, done.returncode)


def parse(log, where="ngspice", returncode=0):
    if returncode != 0:
        raise SpiceError(f"ngspice in {where} exited with {returncode}: {last_lines(log)}")
    results = {}
    until = None
    ended = False
    for line in log.splitlines():
        if not line.strip():
            continue
        if ended and line.strip() == ABORTED:
            ended = False
            continue
        ended = at_end(line, until)
        if FAILURE.search(line) and not ended:
            raise SpiceError(f"ngspice in {where} reports: {line.strip()}")
        if line.startswith("result"):
            match = RESULT.match(line)
            if not match:
                raise SpiceError(f"ngspice in {where} printed an unreadable result line: {line.strip()}")
            try:
                values = [float(token) for token in match.group(2).split()]
            except ValueError as error:
                raise SpiceError(f"ngspice in {where} printed a result that is no number: {line.strip()}") from error
            if not values or not all(math.isfinite(value) for value in values):
                raise SpiceError(f"ngspice in {where} printed an empty or infinite result: {line.strip()}")
            results.setdefault(match.group(1), []).append(values)
            if match.group(1) == "until":
                until = values[0]
    if not results:
        raise SpiceError(f"ngspice in {where} printed no result: {last_lines(log)}")
    return results


def at_end(line, until):
    match = TIMESTEP.search(line)
    if not match or until is None:
        return False
    try:
        time = float(match.group(1))
    except ValueError:
        return False
    return abs(time - until) <= 1e-5 * until


def last_lines(log, count=5):
    return " | ".join(line.strip() for line in log.strip().splitlines()[-count:])


def run_all(jobs, workers=None):
    """Runs (deck, folder) pairs, one thread each, as many at once as this process may use cores."""
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, folder) for deck, folder in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except SpiceError as error:
                outcomes.append(error)
    failures = [outcome for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        raise SpiceError("; ".join(str(failure) for failure in failures))
    return outcomes
