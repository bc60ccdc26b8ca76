import os
from pathlib import Path

import pytest

from andrive.char import constraints, decks, spice
from andrive.char.constraints import PULSES, SEARCHES, ConstraintError
from andrive.char.spice import Corner, SpiceError
from andrive.layout import catalogue

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "constraints"
TYPICAL = Corner("typ_3p3V_25C", "tt", 3.3, 25)
VDD = TYPICAL.vdd
BAND = constraints.SETTLED * VDD
FLOP = catalogue.BY_NAME["hvdfrtp_1"]
REFERENCE = 4.6e-10
POINTS = [(i, j) for i in range(len(constraints.CLOCK_SLEWS)) for j in range(len(constraints.PIN_SLEWS))]


def level(high):
    return VDD if high else 0.0


def run(search, offset, passed=True, final=None, delay=None, excursion=None, before=None, reference=REFERENCE):
    """One run's figures as the deck prints them. A run that did not settle prints no delay or excursion."""
    target = level(search.target)
    if final is None:
        final = target if passed else VDD - target
    settled = abs(final - target) <= BAND
    if delay is None:
        delay = 1.05 * reference if settled and search.timed else 0.0
    if excursion is None:
        excursion = 0.5 * BAND if settled else 0.0
    if before is None:
        before = level(search.initial)
    reference = reference if search.timed else 0.0
    return [offset, before, final, delay, excursion, abs(final - target) - BAND,
            delay - constraints.PUSH_OUT * reference, excursion - BAND]


def low_offset(search, number):
    # unequal at every point, well inside the bracket
    return (search.bracket[0] + (40 + 10 * number) * constraints.resolution(search)) * 1e-9


def table_results(name, low=None, high=None):
    """Results of a search that closed at every point, with the ends of one point replaced if given."""
    search = SEARCHES[name]
    step = constraints.resolution(search) * 1e-9
    results = {"supply": [[VDD]], "low": [], "high": []}
    if search.timed:
        results["reference"] = []
    for number, (i, j) in enumerate(POINTS):
        offset = low_offset(search, number)
        results["low"].append([i, j] + run(search, offset, passed=False))
        results["high"].append([i, j] + run(search, offset + step))
        if search.timed:
            results["reference"].append([i, j, level(search.initial), level(search.target), REFERENCE])
    if low:
        results["low"][4] = [1, 1] + low
    if high:
        results["high"][4] = [1, 1] + high
    return results


def pulse_results(widths=None, low=None, high=None):
    """Results of the pulse search, with a passing end in ns for some states and the ends of the first
    state replaced if given."""
    step = constraints.resolution(PULSES[0][2]) * 1e-9
    results = {"supply": [[VDD]], "reference": [], "low": [], "high": []}
    for number, (figure, state, search) in enumerate(PULSES):
        passing = (widths or {}).get((figure, state), 0.2 + 0.01 * number) * 1e-9
        results["low"].append([number] + run(search, passing - step, passed=False))
        results["high"].append([number] + run(search, passing))
        if search.timed:
            results["reference"].append([number, level(search.initial), level(search.target), REFERENCE])
    if low:
        results["low"][0] = [0] + low
    if high:
        results["high"][0] = [0] + high
    return results


# tables
@pytest.mark.parametrize("name", constraints.TABLES)
def test_record_reads_each_table(name):
    search = SEARCHES[name]
    record = constraints.record(name, table_results(name), "here")
    assert record["table"] == name
    assert record["index_1"] == list(constraints.CLOCK_SLEWS)
    assert record["index_2"] == list(constraints.PIN_SLEWS)
    for number, (i, j) in enumerate(POINTS):
        offset = low_offset(search, number) * 1e9
        assert record["failing"][i][j] == pytest.approx(offset, abs=1e-6)
        assert record["values"][i][j] == pytest.approx(offset + constraints.resolution(search), abs=1e-6)
    if search.timed:
        assert record["reference_delay"][2][1] == pytest.approx(REFERENCE * 1e9)


def test_record_row_follows_the_clock_and_column_the_pin():
    record = constraints.record("setup_rise", table_results("setup_rise"), "here")
    resolution = constraints.resolution(SEARCHES["setup_rise"])
    assert record["values"][1][0] == pytest.approx(-0.6 + 71 * resolution, abs=1e-6)
    assert record["values"][0][1] == pytest.approx(-0.6 + 51 * resolution, abs=1e-6)


def test_record_takes_a_negative_constraint():
    search = SEARCHES["hold_fall"]
    step = constraints.resolution(search) * 1e-9
    record = constraints.record("hold_fall", table_results(
        "hold_fall", low=run(search, -0.1e-9, passed=False), high=run(search, -0.1e-9 + step)), "here")
    assert record["values"][1][1] == pytest.approx(-0.1 + step * 1e9, abs=1e-6)


@pytest.mark.parametrize("name", ["setup_rise", "hold_rise", "removal_rise"])
def test_bracket_whose_failing_end_passes_does_not_close(name):
    # the deck keeps an end that never moved, so a failing end that passed is printed as it ran
    search = SEARCHES[name]
    fail_end = search.bracket[0] * 1e-9
    step = constraints.resolution(search) * 1e-9
    results = table_results(name, low=run(search, fail_end), high=run(search, fail_end + step))
    with pytest.raises(ConstraintError, match="the bracket does not close, its failing end -0.6 ns passes"):
        constraints.record(name, results, "here")


@pytest.mark.parametrize("name", ["setup_fall", "hold_fall", "recovery_rise"])
def test_bracket_whose_passing_end_fails_does_not_close(name):
    search = SEARCHES[name]
    pass_end = search.bracket[1] * 1e-9
    step = constraints.resolution(search) * 1e-9
    results = table_results(name, low=run(search, pass_end - step, passed=False),
                            high=run(search, pass_end, passed=False))
    with pytest.raises(ConstraintError, match="the bracket does not close, its passing end 1 ns fails"):
        constraints.record(name, results, "here")


def figure_at(name, margin, part):
    """A run that passes but for one figure, set to part of its limit."""
    search = SEARCHES[name]
    target = level(search.target)
    if margin == "settle":
        # the miss is taken on the side of the initial level
        return {"final": target + (part * BAND if target == 0 else -part * BAND)}
    if margin == "delay":
        return {"delay": part * constraints.PUSH_OUT * REFERENCE}
    return {"excursion": part * BAND}


CRITERIA = [("setup_rise", "settle"), ("setup_fall", "delay"), ("hold_rise", "excursion"),
            ("hold_fall", "delay"), ("recovery_rise", "delay"), ("removal_rise", "excursion"),
            ("removal_rise", "settle")]


@pytest.mark.parametrize("name, margin", CRITERIA, ids=[f"{name}-{margin}" for name, margin in CRITERIA])
@pytest.mark.parametrize("part, meets", [(0.999, True), (1.001, False)], ids=["just inside", "just past"])
def test_passing_end_is_held_to_the_criterion(name, margin, part, meets):
    search = SEARCHES[name]
    offset = low_offset(search, 4)
    step = constraints.resolution(search) * 1e-9
    results = table_results(name, high=run(search, offset + step, **figure_at(name, margin, part)))
    if meets:
        constraints.record(name, results, "here")
    else:
        with pytest.raises(ConstraintError, match="does not meet the criterion"):
            constraints.record(name, results, "here")


@pytest.mark.parametrize("name, margin", CRITERIA, ids=[f"{name}-{margin}" for name, margin in CRITERIA])
@pytest.mark.parametrize("part, meets", [(0.999, True), (1.001, False)], ids=["just inside", "just past"])
def test_failing_end_is_held_to_the_criterion(name, margin, part, meets):
    search = SEARCHES[name]
    offset = low_offset(search, 4)
    results = table_results(name, low=run(search, offset, **figure_at(name, margin, part)))
    if meets:
        with pytest.raises(ConstraintError, match="meets the criterion"):
            constraints.record(name, results, "here")
    else:
        constraints.record(name, results, "here")


@pytest.mark.parametrize("column, value", [(5, -1e-3), (6, -1e-12), (7, -0.2)],
                         ids=["settle", "delay", "excursion"])
def test_printed_margin_that_disagrees_with_its_figures_fails(column, value):
    search = SEARCHES["hold_rise"]
    offset = low_offset(search, 4)
    high = run(search, offset + constraints.resolution(search) * 1e-9)
    high[column] = value
    with pytest.raises(ConstraintError, match="does not agree with its figures"):
        constraints.record("hold_rise", table_results("hold_rise", high=high), "here")


@pytest.mark.parametrize("steps", [2, 0, -1], ids=["two apart", "same", "reversed"])
def test_ends_not_one_step_apart_fail(steps):
    search = SEARCHES["setup_rise"]
    offset = low_offset(search, 4)
    high = run(search, offset + steps * constraints.resolution(search) * 1e-9)
    with pytest.raises(ConstraintError, match="not one step"):
        constraints.record("setup_rise", table_results("setup_rise", high=high), "here")


def test_ends_outside_the_bracket_fail():
    search = SEARCHES["removal_rise"]
    step = constraints.resolution(search) * 1e-9
    fail_end = search.bracket[0] * 1e-9
    results = table_results("removal_rise", low=run(search, fail_end - 2 * step, passed=False),
                            high=run(search, fail_end - step))
    with pytest.raises(ConstraintError, match="outside its bracket"):
        constraints.record("removal_rise", results, "here")


@pytest.mark.parametrize("end", ["low", "high"])
def test_run_whose_q_was_not_at_its_initial_level_fails(end):
    search = SEARCHES["setup_fall"]
    offset = low_offset(search, 4)
    step = constraints.resolution(search) * 1e-9
    ends = {"low": run(search, offset, passed=False), "high": run(search, offset + step)}
    ends[end] = run(search, ends[end][0], passed=end == "high", before=0.5 * VDD)
    with pytest.raises(ConstraintError, match="was at 1.65 V before the edge"):
        constraints.record("setup_fall", table_results("setup_fall", **ends), "here")


@pytest.mark.parametrize("row, message", [
    ([3.3, 3.3, REFERENCE], "before the edge of the reference run"),
    ([0.0, 0.5, REFERENCE], "ended at 0.5 V in the reference run"),
    ([0.0, 3.3, 0.0], "not positive"),
    ([0.0, 3.3, -1e-11], "not positive"),
], ids=["not started low", "not settled", "zero delay", "negative delay"])
def test_reference_run_that_is_not_clean_fails(row, message):
    results = table_results("setup_rise")
    results["reference"][3] = results["reference"][3][:2] + row
    with pytest.raises(ConstraintError, match=message):
        constraints.record("setup_rise", results, "here")


# a missing, repeated, misplaced or garbled result
def drop(results):
    del results["high"][6]


def repeat(results):
    results["low"][6][:2] = results["low"][5][:2]


def extra(results):
    results["high"].append([3, 0] + results["high"][0][2:])


def fractional(results):
    results["low"][6][1] = 0.5


def short(results):
    results["high"][6] = results["high"][6][:-1]


def long(results):
    results["high"][6] = results["high"][6] + [0.0]


def word(results):
    results["low"][6][4] = "3.3V"


def nan(results):
    results["high"][6][5] = float("nan")


def flag(results):
    results["high"][6][0] = True


def no_high(results):
    del results["high"]


def no_reference(results):
    del results["reference"]


def no_supply(results):
    del results["supply"]


def two_supplies(results):
    results["supply"].append([VDD])


def zero_supply(results):
    results["supply"] = [[0.0]]


@pytest.mark.parametrize("change, message", [
    (drop, "missing for"), (repeat, "repeated"), (extra, "out of range"), (fractional, "no whole number"),
    (short, "not 10 numbers"), (long, "not 10 numbers"), (word, "not 10 numbers"), (nan, "not 10 numbers"),
    (flag, "not 10 numbers"), (no_high, "no result high"), (no_reference, "no result reference"),
    (no_supply, "supply"), (two_supplies, "supply"), (zero_supply, "supply"),
], ids=["missing point", "repeated point", "point past the index", "fractional index", "short row", "long row",
        "word", "not a number", "flag", "no high ends", "no references", "no supply", "two supplies",
        "zero supply"])
def test_garbled_results_fail(change, message):
    results = table_results("setup_rise")
    change(results)
    with pytest.raises(ConstraintError, match=message):
        constraints.record("setup_rise", results, "here")


def test_unknown_table_fails():
    with pytest.raises(ConstraintError, match="no constraint table called setup_both"):
        constraints.record("setup_both", table_results("setup_rise"), "here")


def test_constraint_error_is_a_value_error():
    assert issubclass(ConstraintError, ValueError)


# pulse widths
def test_pulse_record_reads_each_state():
    record = constraints.pulse_record(pulse_results(), "here")
    assert record == constraints.record("pulse", pulse_results(), "here")
    assert record["table"] == "pulse"
    assert record["slew"] == constraints.PULSE_SLEW
    assert record["states"] == {"clock_high": {"rise": 0.2, "fall": 0.21}, "clock_low": {"rise": 0.22, "fall": 0.23},
                                "reset_low": {"clock_low": 0.24, "clock_high": 0.25}}
    assert record["reference_delay"]["clock_low"]["fall"] == pytest.approx(REFERENCE * 1e9)
    assert "reset_low" not in record["reference_delay"]


STATES = {"clock_high": ("rise", "fall"), "clock_low": ("rise", "fall"), "reset_low": ("clock_low", "clock_high")}


@pytest.mark.parametrize("figure", STATES)
@pytest.mark.parametrize("wider", [0, 1], ids=["first state wider", "second state wider"])
def test_pulse_width_is_the_wider_state(figure, wider):
    widths = {(figure, state): 0.3 if number == wider else 0.25 for number, state in enumerate(STATES[figure])}
    record = constraints.record("pulse", pulse_results(widths), "here")
    assert record[figure] == pytest.approx(0.3, abs=1e-6)
    assert record["states"][figure][STATES[figure][wider]] == pytest.approx(0.3, abs=1e-6)


def test_pulse_bracket_that_does_not_close_fails():
    search = PULSES[0][2]
    fail_end = search.bracket[0] * 1e-9
    step = constraints.resolution(search) * 1e-9
    results = pulse_results(low=run(search, fail_end), high=run(search, fail_end + step))
    with pytest.raises(ConstraintError, match="clock_high with rise: the bracket does not close"):
        constraints.record("pulse", results, "here")


def test_pulse_passing_end_just_past_the_delay_fails():
    search = PULSES[0][2]
    high = run(search, 0.2e-9, delay=1.001 * constraints.PUSH_OUT * REFERENCE)
    with pytest.raises(ConstraintError, match="does not meet the criterion"):
        constraints.record("pulse", pulse_results(high=high), "here")


@pytest.mark.parametrize("name, message", [("low", "missing for"), ("reference", "missing for")])
def test_pulse_missing_state_fails(name, message):
    results = pulse_results()
    del results[name][-1 if name == "low" else 2]
    with pytest.raises(ConstraintError, match=message):
        constraints.record("pulse", results, "here")


def test_pulse_reference_for_a_state_without_delay_fails():
    results = pulse_results()
    results["reference"].append([4, VDD, 0.0, REFERENCE])
    with pytest.raises(ConstraintError, match="out of range"):
        constraints.record("pulse", results, "here")


# decks
def test_decks_give_each_table_and_the_pulse_widths():
    assert [name for name, _ in constraints.decks(FLOP, TYPICAL, "stand-in.spice")] == list(constraints.TABLES) + \
        ["pulse"]


def test_each_deck_runs_one_thread_on_its_corner():
    netlist = Path("stand-in.spice").resolve()
    for name, deck in constraints.decks(FLOP, TYPICAL, "stand-in.spice"):
        lines = deck.splitlines()
        for line in (".lib cornerMOShv.lib mos_tt", f".include {netlist}", ".temp 25", "set num_threads=1",
                     "X1 d clk reset_b q vdd 0 hvdfrtp_1", f"Cl q 0 {constraints.LOAD:g}p", 'echo "result supply 3.3"'):
            assert line in lines, f"{name} lacks {line}"
        assert lines[-3:] == ["quit", ".endc", ".end"], name


def test_deck_of_a_cell_without_a_clock_fails():
    with pytest.raises(ConstraintError, match="hvinv_1 is not a flip-flop"):
        constraints.decks(catalogue.BY_NAME["hvinv_1"], TYPICAL, "hvinv_1.spice")


def test_hold_run_keeps_its_two_data_edges_apart():
    # D takes the captured value LONG before the clock and leaves it at the hold, each over its full ramp
    assert constraints.LONG + constraints.BRACKET[0] > max(constraints.PIN_SLEWS) / (decks.HIGH - decks.LOW)


# real ngspice text, cut to its result lines
@pytest.mark.parametrize("name, fixture, figure, value", [
    ("setup_rise", "setup_rise_typ.txt", lambda record: record["values"][0][0], 0.003125),
    ("pulse", "pulse_typ.txt", lambda record: record["reset_low"], 0.242969),
], ids=["setup_rise", "pulse"])
def test_fixture_gives_its_record(name, fixture, figure, value):
    results = spice.parse((FIXTURES / fixture).read_text(), fixture)
    assert figure(constraints.record(name, results, fixture)) == pytest.approx(value, abs=1e-6)


def fixture_lines():
    return (FIXTURES / "setup_rise_typ.txt").read_text().splitlines()


def test_fixture_with_a_value_that_is_no_number_fails():
    lines = [line.replace("E-10 ", "E-1O ", 1) if line.startswith("result high 1 1") else line
             for line in fixture_lines()]
    with pytest.raises(SpiceError, match="no number"):
        spice.parse("\n".join(lines), "here")


def test_fixture_with_a_cut_line_fails():
    lines = [line.rsplit(" ", 1)[0] if line.startswith("result high 1 1") else line for line in fixture_lines()]
    with pytest.raises(ConstraintError, match="not 10 numbers"):
        constraints.record("setup_rise", spice.parse("\n".join(lines), "here"), "here")


def test_fixture_without_a_line_fails():
    lines = [line for line in fixture_lines() if not line.startswith("result low 2 0")]
    with pytest.raises(ConstraintError, match=r"result low is missing for \[\(2, 0\)\]"):
        constraints.record("setup_rise", spice.parse("\n".join(lines), "here"), "here")


# slow: the setup_rise search against a sweep of the D edge
NETLIST = os.environ.get("ANDRIVE_FLOP_NETLIST", str(ROOT / "build" / "extracted" / "hvdfrtp_1.spice"))
SWEEP_STEP = 0.005
SWEEP_SPAN = 6
AGREEMENT = 0.010

# the sharpest CLK and the slowest D, where the stand-in's setup is about 0.15 ns; at the sharpest D it is
# within a few picoseconds of zero, where a factor of two would pass
SWEEP_POINT = (0, 2)


def sweep_deck(corner, netlist, middle):
    """D rises once, in steps of SWEEP_STEP ns around middle, before a CLK edge. The clear starts Q low."""
    vdd = corner.vdd
    i, j = SWEEP_POINT
    clock_ramp = constraints.CLOCK_SLEWS[i] / (decks.HIGH - decks.LOW)
    pin_ramp = constraints.PIN_SLEWS[j] / (decks.HIGH - decks.LOW)
    clock = 3.0
    stop = clock + clock_ramp / 2 + constraints.SETTLE + decks.settle_ohm(FLOP) * constraints.LOAD * 1e-3
    until = stop + constraints.STEP / 2
    return "\n".join([
        spice.header("hvdfrtp_1 setup_rise sweep", corner, [netlist]),
        f"Vdd vdd 0 {vdd:g}",
        f"Vrb rb 0 pwl(0 0 0.1n 0 0.2n {vdd:g})",
        f"Vclk clk 0 pwl(0 0 {clock - clock_ramp / 2:g}n 0 {clock + clock_ramp / 2:g}n {vdd:g})",
        "Vd d 0 pwl(0 0 1n 0)",
        "X1 d clk rb q vdd 0 hvdfrtp_1",
        f"Cl q 0 {constraints.LOAD:g}p",
        ".control",
        "set num_threads=1",
        "set noinit",
        "let setup = 0",
        "let start = 0",
        "let finish = 0",
        "let final = 0",
        "let delay = 0",
        "let k = -1",
        f"while k <= {2 * SWEEP_SPAN}",
        # the first run is the reference, with D two nanoseconds ahead
        "if k < 0",
        "let setup = 2n",
        "else",
        f"let setup = {middle - SWEEP_SPAN * SWEEP_STEP:g}n + k*{SWEEP_STEP:g}n",
        "end",
        f"let start = {clock - pin_ramp / 2:g}n - setup",
        f"let finish = start + {pin_ramp:g}n",
        f"alter @vd[pwl] = [ 0 0 $&start 0 $&finish {vdd:g} ]",
        f"echo \"result until {until * 1e-9:g}\"",
        f"tran {constraints.STEP:g}n {until:g}n",
        f"meas tran at_stop find v(q) at={stop:g}n",
        "let final = at_stop",
        "let delay = 0",
        # Q starts low, so it crossed half the supply if it ended above it
        f"if final > {vdd / 2:g}",
        f"meas tran crossing when v(q)={vdd / 2:g} rise=last",
        f"let delay = crossing - {clock:g}n",
        "end",
        "echo \"result sweep $&k $&setup $&final $&delay\"",
        "destroy all",
        "let k = k + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def first_passing(rows, vdd):
    """The first passing setup of the sweep, which must start with a failing one."""
    reference = [row for row in rows if row[0] < 0]
    assert len(reference) == 1, f"the sweep printed {len(reference)} reference runs"
    _, _, final, delay = reference[0]
    assert abs(final - vdd) <= 0.1 * vdd and delay > 0, f"the sweep's reference run ended at {final} V"
    sweep = sorted(row[1:] for row in rows if row[0] >= 0)
    assert len(sweep) == 2 * SWEEP_SPAN + 1, f"the sweep printed {len(sweep)} runs"
    passed = [abs(final_q - vdd) <= 0.1 * vdd and delay_q <= 1.1 * delay for _, final_q, delay_q in sweep]
    assert not passed[0], f"the sweep passes already at {sweep[0][0] * 1e9:.4g} ns"
    assert any(passed), f"the sweep still fails at {sweep[-1][0] * 1e9:.4g} ns"
    return sweep[passed.index(True)][0] * 1e9


@pytest.mark.slow
def test_setup_rise_agrees_with_a_sweep_of_the_data_edge(tmp_path):
    netlist = Path(NETLIST)
    assert netlist.is_file(), f"{netlist} does not exist; run signoff extract, or name a netlist in " \
                              "ANDRIVE_FLOP_NETLIST"
    corner = spice.corner("typ_3p3V_25C", ROOT / spice.LIMITS)
    deck = dict(constraints.decks(FLOP, corner, netlist))["setup_rise"]
    record = constraints.record("setup_rise", spice.run(deck, tmp_path / "search"), "search")
    i, j = SWEEP_POINT
    bisected = record["values"][i][j]
    rows = spice.run(sweep_deck(corner, netlist, bisected), tmp_path / "sweep")["sweep"]
    swept = first_passing(rows, corner.vdd)
    assert abs(swept - bisected) <= AGREEMENT, f"the bisection gives {bisected:.4g} ns, the sweep {swept:.4g} ns"
