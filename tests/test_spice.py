import os
from pathlib import Path

import pytest

from andrive.char import spice
from andrive.char.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

CORNERS = """[[corner]]
name = "typ_3p3V_25C"
process = "tt"
vdd = 3.3
temp = 25
"""

UNTIL = 5.0025e-08
TIMESTEP = ('doAnalyses: TRAN:  Timestep too small; time = {time:.6e}, timestep = 6.25e-24: '
            'trouble with node "vdd#branch"')
ABORTED = "tran simulation(s) aborted"


def divider(top="1k", bottom="2k"):
    return "\n".join([
        "* divider",
        ".lib cornerMOShv.lib mos_tt",
        "V1 top 0 3",
        f"R1 top mid {top}",
        f"R2 mid 0 {bottom}",
        ".control",
        "op",
        'echo "result v $&v(mid)"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def never_crossing():
    return "\n".join([
        "* divider whose output never reaches 2.5 V",
        ".lib cornerMOShv.lib mos_tt",
        "V1 top 0 3",
        "R1 top mid 1k",
        "R2 mid 0 2k",
        ".control",
        "tran 1n 10n",
        "meas tran cross when v(mid)=2.5 rise=1",
        'echo "result cross $&cross"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def write_corners(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# corners
def test_corners_of_the_limits_file():
    found = {corner.name: corner for corner in spice.corners(ROOT / spice.LIMITS)}
    assert sorted(found) == ["fast_3p6V_m40C", "slow_3p0V_125C", "typ_3p3V_25C"]
    assert (found["typ_3p3V_25C"].process, found["typ_3p3V_25C"].vdd, found["typ_3p3V_25C"].temp) == ("tt", 3.3, 25)
    assert (found["slow_3p0V_125C"].process, found["slow_3p0V_125C"].vdd, found["slow_3p0V_125C"].temp) == \
        ("ss", 3.0, 125)
    assert (found["fast_3p6V_m40C"].process, found["fast_3p6V_m40C"].vdd, found["fast_3p6V_m40C"].temp) == \
        ("ff", 3.6, -40)
    assert found["slow_3p0V_125C"].section == "mos_ss"


def test_corner_file_that_does_not_exist(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        spice.corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = ", "is not TOML"),
    ("", "no \\[\\[corner\\]\\]"),
    ('kind = "cells"\n[limits]\narc_error_pct = 5\n', "no \\[\\[corner\\]\\]"),
    ('corner = []\n', "no \\[\\[corner\\]\\]"),
    (CORNERS.replace("vdd = 3.3\n", ""), "lacks"),
    (CORNERS.replace("temp = 25\n", ""), "lacks"),
    (CORNERS.replace("vdd = 3.3", 'vdd = "high"'), "lacks"),
    (CORNERS.replace('"tt"', '"sf"'), "process 'sf'"),
    (CORNERS.replace('"tt"', '"TT"'), "process 'TT'"),
    (CORNERS.replace("vdd = 3.3", "vdd = 0.0"), "no usable supply"),
    (CORNERS.replace("vdd = 3.3", "vdd = nan"), "no usable supply"),
    (CORNERS.replace("temp = 25", "temp = inf"), "no usable supply"),
    (CORNERS.replace("vdd = 3.3", 'vdd = "3.3"'), "lacks"),
    ('corner = ["typ"]\n', "no table"),
    (CORNERS + "\n" + CORNERS, "appears twice"),
], ids=["not toml", "empty", "no corner", "empty corner list", "no vdd", "no temp", "vdd text", "process sf",
        "process upper case", "zero vdd", "nan vdd", "infinite temp", "quoted vdd", "corner not a table",
        "repeated corner"])
def test_corner_file_rejected(tmp_path, text, message):
    with pytest.raises(SpiceError, match=message):
        spice.corners(write_corners(tmp_path, text))


def test_corner_supply_that_is_a_flag(tmp_path):
    with pytest.raises(SpiceError):
        spice.corners(write_corners(tmp_path, CORNERS.replace("vdd = 3.3", "vdd = true")))


def test_corner_by_name(tmp_path):
    path = write_corners(tmp_path, CORNERS)
    assert spice.corner("typ_3p3V_25C", path).vdd == 3.3
    with pytest.raises(SpiceError, match="no corner slow"):
        spice.corner("slow", path)


# log reading
def test_results_are_collected():
    log = "Circuit: * deck\nresult v 2\nsome other line\nresult point 0 1 2.5e-10\nresult v 1.5\n"
    assert spice.parse(log) == {"v": [[2.0], [1.5]], "point": [[0.0, 1.0, 2.5e-10]]}


@pytest.mark.parametrize("line", [
    "Error: measure  cross  when(WHEN) : out of interval",
    "Error: Could not find library file cornerMOShv.lib",
    " meas tran cross when v(mid)=2.5 rise=1 failed!",
    "Warning: singular matrix:  check node mid",
    "can't open file deck.sp",
    "unknown parameter (wx)",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-24: trouble with node \"y\"",
    ABORTED,
])
def test_failure_line_raises(line):
    with pytest.raises(SpiceError, match="reports"):
        spice.parse(f"result v 2\n{line}\nresult w 1\n")


@pytest.mark.parametrize("line", [
    "result v two", "result v 1 x", "result v", "result v inf", "result v -inf", "result v nan", "result",
], ids=["text", "text after number", "empty", "infinite", "minus infinite", "nan", "no name"])
def test_garbled_result_raises(line):
    with pytest.raises(SpiceError, match="result"):
        spice.parse(f"result w 1\n{line}\n")


def test_log_without_result_raises():
    with pytest.raises(SpiceError, match="no result"):
        spice.parse("Circuit: * deck\nngspice-45 done\n")


def test_non_zero_return_code_raises():
    with pytest.raises(SpiceError, match="exited with 1"):
        spice.parse("result v 2\n", returncode=1)


# timestep too small at the announced final time
@pytest.mark.parametrize("gap", ["\n", "\n\n", "\n  \n\n"], ids=["next line", "one blank", "two blanks"])
def test_timestep_at_final_time_passes(gap):
    log = f"result until {UNTIL:g}\n{TIMESTEP.format(time=UNTIL)}{gap}{ABORTED}\nresult point 0 0 1e-10\n"
    assert spice.parse(log)["point"] == [[0.0, 0.0, 1e-10]]


@pytest.mark.parametrize("time", [UNTIL * (1 + 0.5e-5), UNTIL * (1 - 0.5e-5)], ids=["late", "early"])
def test_timestep_just_inside_the_allowance_passes(time):
    log = f"result until {UNTIL:g}\n{TIMESTEP.format(time=time)}\n{ABORTED}\nresult point 0 0 1e-10\n"
    assert spice.parse(log)["until"] == [[UNTIL]]


@pytest.mark.parametrize("time", [UNTIL * (1 + 2e-5), UNTIL * (1 - 2e-5), UNTIL * 1.01, UNTIL * 0.99],
                         ids=["just late", "just early", "one percent late", "one percent early"])
def test_timestep_away_from_final_time_fails(time):
    log = f"result until {UNTIL:g}\n{TIMESTEP.format(time=time)}\n{ABORTED}\nresult point 0 0 1e-10\n"
    with pytest.raises(SpiceError, match="Timestep too small"):
        spice.parse(log)


def test_timestep_before_any_until_fails():
    log = f"{TIMESTEP.format(time=UNTIL)}\n{ABORTED}\nresult until {UNTIL:g}\nresult point 0 0 1e-10\n"
    with pytest.raises(SpiceError, match="Timestep too small"):
        spice.parse(log)


def test_aborted_without_timestep_fails():
    log = f"result until {UNTIL:g}\n{ABORTED}\nresult point 0 0 1e-10\n"
    with pytest.raises(SpiceError, match="aborted"):
        spice.parse(log)


def test_timestep_does_not_excuse_a_later_fault():
    log = f"result until {UNTIL:g}\n{TIMESTEP.format(time=UNTIL)}\nError: measure d1 out of interval\n"
    with pytest.raises(SpiceError, match="out of interval"):
        spice.parse(log)


# ngspice runs
def test_run_returns_the_result(tmp_path):
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "stale.log").write_text("from an earlier run\n")
    assert spice.run(divider(), folder) == {"v": [[pytest.approx(2.0)]]}
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.sp", "run.log"]
    assert (folder / "deck.sp").read_text() == divider()


def test_run_with_unknown_kit_names_it(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        spice.run(divider(), tmp_path / "divider", kit="nokit")


def test_run_without_the_model_library_fails(tmp_path, monkeypatch):
    def environment(kit=spice.KIT):
        return {**os.environ, "PDK": "nokit", "OMP_NUM_THREADS": "1"}
    monkeypatch.setattr(spice, "environment", environment)
    folder = tmp_path / "divider"
    with pytest.raises(SpiceError, match="cornerMOShv.lib"):
        spice.run(divider(), folder)
    assert (folder / ".spiceinit").is_file()
    assert "nokit" in (folder / "run.log").read_text()


def test_run_with_failing_measure_raises(tmp_path):
    folder = tmp_path / "never"
    with pytest.raises(SpiceError, match="out of interval"):
        spice.run(never_crossing(), folder)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.sp", "run.log"]


def test_run_all_keeps_job_order(tmp_path):
    jobs = [(divider("1k", "2k"), tmp_path / "a"), (divider("2k", "1k"), tmp_path / "b"),
            (divider("1k", "1k"), tmp_path / "c")]
    outcomes = spice.run_all(jobs, workers=3)
    assert [outcome["v"][0][0] for outcome in outcomes] == pytest.approx([2.0, 1.0, 1.5])


def test_run_all_names_the_failed_job(tmp_path):
    jobs = [(divider(), tmp_path / "good"), (never_crossing(), tmp_path / "bad")]
    with pytest.raises(SpiceError) as error:
        spice.run_all(jobs, workers=2)
    assert str(tmp_path / "bad") in str(error.value)
    assert str(tmp_path / "good") not in str(error.value)
