import json
import math

import pytest

from andrive.char import constraints, decks, measure, views
from andrive.char.measure import MeasureError
from andrive.char.spice import Corner
from andrive.layout import catalogue

SLOW = Corner("slow_3p0V_125C", "ss", 3.0, 125)
TYPICAL = Corner("typ_3p3V_25C", "tt", 3.3, 25)
INVERTER = catalogue.BY_NAME["hvinv_1"]
BUFFER = catalogue.BY_NAME["hvbuf_4"]
LIMIT = decks.MARGIN * decks.MAX_TRANSITION


def point(recipe, i, j, vdd=SLOW.vdd):
    # the output after a rising input ends low in an inverter and high in a buffer
    start, middle, stop = 0.1e-9, 5e-9 + i * 1e-9, 10e-9 + (i + j) * 1e-9
    v1, v2 = (0.0, vdd) if recipe.inverting else (vdd, 0.0)
    return [i, j, (1 + i + 10 * j) * 1e-11, (2 + i + 10 * j) * 1e-11, (3 + i + 10 * j) * 1e-11,
            (4 + i + 10 * j) * 1e-11, (5 + i) * 1e-12, (6 + j) * 1e-12, -(7 + i) * 1e-14, (8 + j) * 1e-14,
            start, middle, stop, v1, v2]


def grid_results(recipe, change=None):
    rows = [point(recipe, i, j) for i in range(len(decks.SLEWS)) for j in range(len(recipe.loads))]
    if change:
        change(rows)
    return {"point": rows}


def with_excess(end):
    """An end of the search as the deck prints it: load, both transitions and the worse one less the limit."""
    if len(end) == 4:
        return list(end)
    return list(end) + [max(end[1:]) - LIMIT * 1e-9]


def search_results(low=(92, 1.13e-9, 1.12e-9), high=(93, 1.141e-9, 1.13e-9)):
    return {"low": [with_excess(low)], "high": [with_excess(high)]}


def drive_results(sink=-3.8e-4, loaded=0.64, plain_sink=-3.8e-4, plain_source=3.2e-4, on=-4.7e-5, source=3.2e-4,
                  sweep=1.04e4):
    return {"sink": [[sink, loaded, plain_sink, plain_source]], "on": [[on]], "source": [[source]],
            "sweep": [[sweep]]}


# grid
@pytest.mark.parametrize("recipe, first, second", [(INVERTER, "fall", "rise"), (BUFFER, "rise", "fall")],
                         ids=["hvinv_1", "hvbuf_4"])
def test_grid_fills_each_edge(recipe, first, second):
    record = measure.grid_record(recipe, SLOW, grid_results(recipe), "here")
    assert record["slews"] == list(decks.SLEWS)
    assert record["loads"] == list(recipe.loads)
    i, j = 2, 3
    d1, t1, d2, t2, e1, e2, q1, q2, start, middle, stop = point(recipe, i, j)[2:13]
    assert record[f"cell_{first}"][i][j] == pytest.approx(d1 * 1e9)
    assert record[f"{first}_transition"][i][j] == pytest.approx(t1 * 1e9)
    assert record[f"{first}_supply_energy"][i][j] == pytest.approx(e1 * 1e12)
    assert record[f"{first}_window"][i][j] == pytest.approx((middle - start) * 1e9)
    assert record[f"cell_{second}"][i][j] == pytest.approx(d2 * 1e9)
    assert record[f"{second}_transition"][i][j] == pytest.approx(t2 * 1e9)
    assert record[f"{second}_supply_energy"][i][j] == pytest.approx(e2 * 1e12)
    assert record[f"{second}_window"][i][j] == pytest.approx((stop - middle) * 1e9)
    assert record["input_rise_charge"][i][j] == pytest.approx(-q1 * 1e12)
    assert record["input_fall_charge"][i][j] == pytest.approx(q2 * 1e12)
    assert record["input_rise_charge"][i][j] > 0


def test_grid_row_and_column_follow_the_indices():
    record = measure.grid_record(INVERTER, SLOW, grid_results(INVERTER), "here")
    assert record["cell_fall"][1][0] == pytest.approx(0.02)
    assert record["cell_fall"][0][1] == pytest.approx(0.11)


def test_grid_accepts_a_negative_delay():
    def early(rows):
        rows[0][2] = -2e-11
    record = measure.grid_record(INVERTER, SLOW, grid_results(INVERTER, early), "here")
    assert record["cell_fall"][0][0] == pytest.approx(-0.02)


# a missing, repeated or misplaced point
def drop(rows):
    del rows[5]


def repeat(rows):
    rows[5][:2] = rows[4][:2]


def extra(rows):
    rows.append(list(rows[0]))


def past_slews(rows):
    rows[5][0] = len(decks.SLEWS)


def past_loads(rows):
    rows[5][1] = len(INVERTER.loads)


def negative_index(rows):
    rows[5][1] = -1


def short(rows):
    rows[5] = rows[5][:14]


def long(rows):
    rows[5] = rows[5] + [0.0]


@pytest.mark.parametrize("change, message", [
    (drop, "grid points"), (repeat, "repeated"), (extra, "grid points"), (past_slews, "out of range"),
    (past_loads, "out of range"), (negative_index, "out of range"), (short, "not 15"), (long, "not 15"),
], ids=["missing", "repeated", "extra", "past slews", "past loads", "negative index", "short row", "long row"])
def test_grid_garbled_points_fail(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.grid_record(INVERTER, SLOW, grid_results(INVERTER, change), "here")


def test_grid_without_points_fails():
    with pytest.raises(MeasureError, match="grid points"):
        measure.grid_record(INVERTER, SLOW, {"v": [[1.0]]}, "here")


# settling within 1 % of VDD, 30 mV at 3 V
@pytest.mark.parametrize("recipe", [INVERTER, BUFFER], ids=["hvinv_1", "hvbuf_4"])
@pytest.mark.parametrize("column", [13, 14], ids=["first edge", "second edge"])
@pytest.mark.parametrize("miss, settled", [(0.029, True), (0.031, False)], ids=["just inside", "just outside"])
def test_grid_settling(recipe, column, miss, settled):
    def shift(rows):
        final = rows[7][column]
        rows[7][column] = final - miss if final > 0 else final + miss
    if settled:
        measure.grid_record(recipe, SLOW, grid_results(recipe, shift), "here")
    else:
        with pytest.raises(MeasureError, match="had not settled"):
            measure.grid_record(recipe, SLOW, grid_results(recipe, shift), "here")


@pytest.mark.parametrize("column", [13, 14], ids=["first edge", "second edge"])
def test_grid_overshoot_fails(column):
    def shift(rows):
        rows[7][column] += 0.031 if rows[7][column] > 0 else -0.031
    with pytest.raises(MeasureError, match="had not settled"):
        measure.grid_record(INVERTER, SLOW, grid_results(INVERTER, shift), "here")


@pytest.mark.parametrize("column", [3, 5], ids=["first edge", "second edge"])
@pytest.mark.parametrize("value", [0.0, -1e-12], ids=["zero", "negative"])
def test_grid_transition_not_positive_fails(column, value):
    def flat(rows):
        rows[9][column] = value
    with pytest.raises(MeasureError, match="transition is not positive"):
        measure.grid_record(BUFFER, SLOW, grid_results(BUFFER, flat), "here")


# max_capacitance search
def test_search_record():
    record = measure.search_record(search_results(), LIMIT, "here")
    assert record["max_capacitance"] == pytest.approx(0.092)
    assert (record["low_ff"], record["high_ff"]) == (92, 93)
    assert record["low_transition"] == pytest.approx(1.13)
    assert record["high_transition"] == pytest.approx(1.141)
    assert record["limit"] == LIMIT


@pytest.mark.parametrize("low, high", [
    ((92, 1.13e-9, 1.12e-9), (94, 1.141e-9, 1.13e-9)),
    ((92, 1.13e-9, 1.12e-9), (92, 1.141e-9, 1.13e-9)),
    ((93, 1.13e-9, 1.12e-9), (92, 1.141e-9, 1.13e-9)),
], ids=["two apart", "same", "reversed"])
def test_search_ends_not_one_apart_fail(low, high):
    with pytest.raises(MeasureError, match="not one step apart"):
        measure.search_record(search_results(low, high), LIMIT, "here")


@pytest.mark.parametrize("low", [(92, 1.1401e-9, 1.12e-9), (92, 1.12e-9, 1.1401e-9)], ids=["rise", "fall"])
def test_search_low_end_just_past_the_limit_fails(low):
    with pytest.raises(MeasureError, match="even 92 fF"):
        measure.search_record(search_results(low=low), LIMIT, "here")


@pytest.mark.parametrize("high", [(93, 1.1399e-9, 1.12e-9), (93, 1.12e-9, 1.1399e-9)], ids=["rise", "fall"])
def test_search_high_end_still_meeting_the_limit_fails(high):
    with pytest.raises(MeasureError, match="still meets the limit"):
        measure.search_record(search_results(high=high), LIMIT, "here")


def test_search_high_end_at_the_limit_in_six_digits_passes_by_its_excess():
    # the deck's own numbers for hvinv_4 at typ_3p3V_25C, where 598 fF prints as 1.14 ns
    record = measure.search_record(search_results((597, 1.0033e-09, 1.13851e-09),
                                                  (598, 1.00448e-09, 1.14e-09, 3e-16)), LIMIT, "here")
    assert record["max_capacitance"] == pytest.approx(0.597)


@pytest.mark.parametrize("low, high", [
    ((92, 1.13e-9, 1.12e-9, 1e-12), (93, 1.141e-9, 1.13e-9)),
    ((92, 1.13e-9, 1.12e-9), (93, 1.141e-9, 1.13e-9, -1e-12)),
    ((92, 1.13e-9, 1.12e-9), (93, 1.141e-9, 1.13e-9, 1e-12 + 1.141e-9 - LIMIT * 1e-9)),
], ids=["low excess of the wrong sign", "high excess of the wrong sign", "high excess 1 ps off"])
def test_search_excess_that_disagrees_with_the_transitions_fails(low, high):
    with pytest.raises(MeasureError, match="does not agree"):
        measure.search_record(search_results(low, high), LIMIT, "here")


@pytest.mark.parametrize("low, high", [
    ((92, 1.13e-9, 1.10e-9), (93, 1.141e-9, 1.12e-9)),
    ((92, 1.10e-9, 1.13e-9), (93, 1.12e-9, 1.141e-9)),
], ids=["rise worse", "fall worse"])
def test_search_takes_the_worse_edge(low, high):
    record = measure.search_record(search_results(low, high), LIMIT, "here")
    assert record["low_transition"] == pytest.approx(1.13)
    assert record["high_transition"] == pytest.approx(1.141)


@pytest.mark.parametrize("results", [
    {"high": [[93, 1.141e-9, 1.13e-9, 1e-12]]},
    {"low": [[92, 1.13e-9, 1.12e-9, -1e-11]] * 2, "high": [[93, 1.141e-9, 1.13e-9, 1e-12]]},
    {"low": [[92, 1.13e-9, 1.12e-9]], "high": [[93, 1.141e-9, 1.13e-9, 1e-12]]},
], ids=["missing", "twice", "short"])
def test_search_garbled_ends_fail(results):
    with pytest.raises(MeasureError, match="result low"):
        measure.search_record(results, LIMIT, "here")


def test_search_bisection_closes_to_one_femtofarad():
    # the deck's bisection, for every threshold load it can meet
    for largest in range(decks.SEARCH_LOW, decks.SEARCH_HIGH):
        low, high = decks.SEARCH_LOW, decks.SEARCH_HIGH
        for _ in range(decks.SEARCH_STEPS):
            middle = (low + high) // 2
            low, high = (middle, high) if middle <= largest else (low, middle)
        assert (low, high) == (largest, largest + 1)


# leakage
def test_leakage_record():
    record = measure.leakage_record(INVERTER, SLOW, {"state": [[1, -2e-12], [0, -1e-12]]}, "here")
    assert record["inputs"] == ["A"]
    assert record["power"] == {"0": pytest.approx(3.0), "1": pytest.approx(6.0)}


@pytest.mark.parametrize("rows, message", [
    ([[0, -1e-12]], "states 0 to 1"),
    ([[0, -1e-12], [1, -2e-12], [2, -3e-12]], "states 0 to 1"),
    ([[0, -1e-12], [1, -2e-12, 0.0]], "not 2"),
    ([[0, -1e-12], [1]], "not 2"),
    ([], "states 0 to 1"),
], ids=["missing state", "extra state", "long row", "short row", "none"])
def test_leakage_garbled_states_fail(rows, message):
    with pytest.raises(MeasureError, match=message):
        measure.leakage_record(INVERTER, SLOW, {"state": rows}, "here")


# The supply's branch current is minus the current that the cell draws.
RESOLUTION = decks.LEAKAGE_RESOLUTION


@pytest.mark.parametrize("drawn", [0.9 * RESOLUTION, -0.9 * RESOLUTION], ids=["drawn", "returned"])
def test_leakage_within_the_resolution_is_zero(drawn):
    record = measure.leakage_record(INVERTER, SLOW, {"state": [[0, -drawn], [1, -2e-12]]}, "here")
    assert record["power"]["0"] == 0.0
    assert record["power"]["1"] == pytest.approx(2e-12 * SLOW.vdd * 1e12)


def test_leakage_drawn_just_past_the_resolution_is_kept():
    record = measure.leakage_record(INVERTER, SLOW, {"state": [[0, -1.1 * RESOLUTION], [1, -2e-12]]}, "here")
    assert record["power"]["0"] == pytest.approx(1.1 * RESOLUTION * SLOW.vdd * 1e12)


def test_leakage_returned_just_past_the_resolution_fails():
    with pytest.raises(MeasureError, match="returns .* to the supply"):
        measure.leakage_record(INVERTER, SLOW, {"state": [[0, 1.1 * RESOLUTION], [1, -2e-12]]}, "here")


def test_leakage_deck_sets_the_resolution():
    deck = decks.leakage(INVERTER, SLOW, "cell.spice")
    assert f".option abstol={RESOLUTION:g}" in deck.splitlines()


def test_leakage_repeated_state_fails():
    with pytest.raises(MeasureError):
        measure.leakage_record(INVERTER, SLOW, {"state": [[0, -1e-12], [1, -2e-12], [1, -5e-12]]}, "here")


# drive
def test_drive_record_scales_the_plain_devices_by_the_fingers():
    record = measure.drive_record(catalogue.BY_NAME["hvinv_4"], SLOW, drive_results(), "here")
    assert record["fingers"] == 4
    assert record["sink_current"] == pytest.approx(3.8e-4)
    assert record["plain_sink_current"] == pytest.approx(4 * 3.8e-4)
    assert record["plain_source_current"] == pytest.approx(4 * 3.2e-4)
    assert record["on_current"] == pytest.approx(4.7e-5)
    assert record["vol"] == 0.64


@pytest.mark.parametrize("name, value", [
    ("sink", 0.0), ("sink", 1e-6), ("plain_sink", 0.0), ("plain_source", 0.0), ("plain_source", -1e-6),
    ("on", 0.0), ("source", 0.0), ("source", -1e-6), ("sweep", 0.0),
])
def test_drive_current_not_positive_fails(name, value):
    with pytest.raises(MeasureError, match="is not positive"):
        measure.drive_record(INVERTER, SLOW, drive_results(**{name: value}), "here")


def test_drive_missing_figure_fails():
    results = drive_results()
    del results["sweep"]
    with pytest.raises(MeasureError, match="result sweep"):
        measure.drive_record(INVERTER, SLOW, results, "here")


# duty cycle through the clock chain
def duty_results(high_in=5.0e-9, high_out=5.02e-9, rising=8.0e-10, falling=8.2e-10):
    return {"duty": [[high_in, high_out, 1e-8]], "edges": [[rising, falling]]}


def test_duty_record_gives_the_change_in_points_of_the_period():
    record = measure.duty_record(duty_results(), "here")
    assert record["input_high"] == pytest.approx(5.0)
    assert record["output_high"] == pytest.approx(5.02)
    assert record["change"] == pytest.approx(0.2)
    assert record["edge_change"] == pytest.approx(0.2)


@pytest.mark.parametrize("changes, change, edge_change", [
    ({"high_out": 4.97e-9, "rising": 8.2e-10, "falling": 7.9e-10}, -0.3, -0.3),
    ({"high_out": 5.03e-9, "rising": 7.9e-10, "falling": 8.2e-10}, 0.3, 0.3),
], ids=["rise slower narrows", "fall slower widens"])
def test_duty_record_keeps_the_sense_of_each_measurement(changes, change, edge_change):
    record = measure.duty_record(duty_results(**changes), "here")
    assert record["change"] == pytest.approx(change)
    assert record["edge_change"] == pytest.approx(edge_change)


@pytest.mark.parametrize("changes", [{"high_out": 0.0}, {"high_out": 1e-8}, {"high_in": -1e-12}],
                         ids=["output never high", "output high all period", "input negative"])
def test_duty_phase_outside_the_period_fails(changes):
    with pytest.raises(MeasureError, match="does not lie within the period"):
        measure.duty_record(duty_results(**changes), "here")


@pytest.mark.parametrize("changes", [{"rising": 0.0}, {"falling": 5e-9}, {"falling": -1e-10}],
                         ids=["no rising delay", "falling a half period", "falling negative"])
def test_duty_edge_delay_outside_half_a_period_fails(changes):
    with pytest.raises(MeasureError, match="not within half a period"):
        measure.duty_record(duty_results(**changes), "here")


@pytest.mark.parametrize("name, rows", [("duty", None), ("duty", [[5e-9, 5e-9]]), ("duty", [[5e-9, 5e-9, 1e-8]] * 2),
                                        ("edges", None), ("edges", [[8e-10]])],
                         ids=["duty missing", "duty short", "duty twice", "edges missing", "edges short"])
def test_duty_garbled_result_fails(name, rows):
    results = duty_results()
    if rows is None:
        del results[name]
    else:
        results[name] = rows
    with pytest.raises(MeasureError, match=f"result {name}"):
        measure.duty_record(results, "here")


def test_duty_deck_chains_the_stages_and_measures_the_chosen_cycle():
    deck = decks.duty(catalogue.BY_NAME["hvclkbuf_4"], TYPICAL, "cell.spice")
    assert "X4 s3 s4 vdd 0 hvclkbuf_4" in deck and "X5" not in deck
    assert deck.count(f"{decks.CLOCK_LOAD:g}p") == decks.CLOCK_STAGES
    assert f"rise={decks.CLOCK_CYCLE} targ v(s4)" in deck


def test_duty_deck_refuses_an_inverter():
    with pytest.raises(ValueError, match="for buffers"):
        decks.duty(INVERTER, TYPICAL, "cell.spice")


# stored records
def store(build, record, kind="search", corner=SLOW, recipe=INVERTER):
    path = measure.record_path(build, kind, corner, recipe)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def stored(**changes):
    return {"cell": "hvinv_1", "corner": SLOW.name, "max_capacitance": 0.092, "loads": [0.005, 0.01], **changes}


def test_load_reads_the_record(tmp_path):
    store(tmp_path, stored())
    assert measure.load(tmp_path, "search", SLOW, INVERTER)["max_capacitance"] == 0.092


def test_load_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        measure.load(tmp_path, "search", SLOW, INVERTER)


@pytest.mark.parametrize("text, message", [
    ('{"cell": "hvinv_1", ', "not a measurement record"),
    ("", "not a measurement record"),
    (json.dumps(stored(cell="hvinv_4")), "holds hvinv_4"),
    (json.dumps(stored(corner=TYPICAL.name)), "holds hvinv_1 at typ_3p3V_25C"),
    (json.dumps(stored(max_capacitance=math.nan)), "not finite"),
    (json.dumps(stored(loads=[0.005, math.inf])), "not finite"),
    ("[1]", "not a measurement record"),
], ids=["cut", "empty", "other cell", "other corner", "nan", "infinite in a list", "a list"])
def test_load_bad_record_fails(tmp_path, text, message):
    store(tmp_path, text)
    with pytest.raises(MeasureError, match=message):
        measure.load(tmp_path, "search", SLOW, INVERTER)


def test_corner_of_needs_exactly_one():
    assert measure.corner_of("ss", [TYPICAL, SLOW]) == SLOW
    with pytest.raises(MeasureError, match="found 0"):
        measure.corner_of("ff", [TYPICAL, SLOW])
    with pytest.raises(MeasureError, match="found 2"):
        measure.corner_of("ss", [SLOW, SLOW])


# the balance bench of the sign-off
def test_balance_bench_loads_one_instance_at_each_load_of_the_index(tmp_path):
    text = views.balance_bench(tmp_path, "Bench deck").read_text()
    recipe = catalogue.BY_NAME["hvclkbuf_4"]
    loads = [float(line.split()[-1][:-1]) for line in text.splitlines() if line.startswith("C_hvclkbuf_4_")]
    assert loads == list(recipe.loads)
    assert text.count("meas tran rise_") == text.count("meas tran fall_") == len(recipe.loads)
    assert "Va a 0 pulse(0 {vdd} 0.1n 0.125n 0.125n" in text
    assert 'echo "hvclkbuf_4_gap = $&percent"' in text


def test_balance_bench_refuses_an_inverter(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "clock_cells", lambda: [INVERTER])
    with pytest.raises(ValueError, match="for buffers"):
        views.balance_bench(tmp_path, "Bench deck")


# the flip-flop
FLOP = catalogue.BY_NAME["hvdfrtp_1"]


def clock_point(i, j, vdd=SLOW.vdd):
    start, middle, fall, second = 2e-9, 6e-9 + i * 1e-9, 7e-9 + i * 1e-9, 10e-9 + 2 * i * 1e-9
    stop = 15e-9 + (i + j) * 1e-9
    return [i, j, (1 + i + 10 * j) * 1e-11, (2 + i + 10 * j) * 1e-11, (3 + i + 10 * j) * 1e-11,
            (4 + i + 10 * j) * 1e-11, (5 + i) * 1e-12, (6 + j) * 1e-12, -(7 + i) * 1e-14, (8 + j) * 1e-14,
            start, middle, fall, second, stop, 0.0, vdd, vdd, 0.0]


def clock_results(change=None):
    rows = [clock_point(i, j) for i in range(len(decks.SLEWS)) for j in range(len(FLOP.loads))]
    if change:
        change(rows)
    return {"point": rows}


def test_clock_record_fills_each_edge():
    record = measure.clock_record(FLOP, SLOW, clock_results(), "here")
    i, j = 2, 3
    d1, t1, d2, t2, e1, e2, q1, q2, start, middle, fall, second, stop = clock_point(i, j)[2:15]
    assert record["cell_rise"][i][j] == pytest.approx(d1 * 1e9)
    assert record["rise_transition"][i][j] == pytest.approx(t1 * 1e9)
    assert record["cell_fall"][i][j] == pytest.approx(d2 * 1e9)
    assert record["fall_transition"][i][j] == pytest.approx(t2 * 1e9)
    assert record["rise_supply_energy"][i][j] == pytest.approx(e1 * 1e12)
    assert record["fall_supply_energy"][i][j] == pytest.approx(e2 * 1e12)
    assert record["rise_window"][i][j] == pytest.approx((middle - start) * 1e9)
    assert record["fall_window"][i][j] == pytest.approx((stop - second) * 1e9)
    assert record["input_rise_charge"][i][j] == pytest.approx(-q1 * 1e12)
    assert record["input_fall_charge"][i][j] == pytest.approx(q2 * 1e12)


@pytest.mark.parametrize("column, miss, message", [
    (15, 0.031, "before the first clock edge"), (16, -0.031, "after the first clock edge"),
    (17, -0.031, "before the second clock edge"), (18, 0.031, "after the second clock edge"),
], ids=["low before", "high after the first", "high before the second", "low after the second"])
def test_clock_record_q_level(column, miss, message):
    def shift(rows, by):
        rows[9][column] += by
    measure.clock_record(FLOP, SLOW, clock_results(lambda rows: shift(rows, miss * 29 / 31)), "here")
    with pytest.raises(MeasureError, match=message):
        measure.clock_record(FLOP, SLOW, clock_results(lambda rows: shift(rows, miss)), "here")


@pytest.mark.parametrize("change, message", [
    (drop, "grid points"), (repeat, "repeated"), (extra, "grid points"), (past_slews, "out of range"),
    (lambda rows: rows[5].pop(), "not 19"), (lambda rows: rows[5].append(0.0), "not 19"),
    (lambda rows: rows[5].__setitem__(3, 0.0), "transition is not positive"),
    (lambda rows: rows[5].__setitem__(5, -1e-12), "transition is not positive"),
], ids=["missing", "repeated", "extra", "past slews", "short row", "long row", "rise flat", "fall negative"])
def test_clock_record_garbled_points_fail(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.clock_record(FLOP, SLOW, clock_results(change), "here")


RESET_STATES = decks.reset_states(FLOP)
RESET_POINTS = decks.reset_points(FLOP)
CHARGED = RESET_STATES.index(decks.pins(FLOP, decks.RESET_CHARGE))
CHARGE_POINT = (decks.SLEWS.index(decks.CAPACITANCE_SLEW), 0)


def reset_point(s, i, j, delay=None, vdd=SLOW.vdd):
    delay = (3 + i + 10 * j) * 1e-11 if delay is None else delay
    return [s, i, j, delay, (2 + s) * 1e-11, (5 + s) * 1e-12, (7 + s) * 1e-14, -(8 + s) * 1e-14,
            4e-9, 8e-9, 10e-9, vdd, 0.0, 0.0]


def reset_results(change=None):
    """The first state 1 ps slower than the others at every point where they are measured."""
    rows = [reset_point(s, i, j, (3 + i + 10 * j + 0.1 * (s == 0)) * 1e-11)
            for s, points in enumerate(RESET_POINTS) for i, j in points]
    if change:
        change(rows)
    return {"point": rows}


def test_reset_states_measure_the_clock_high_over_the_whole_index():
    assert RESET_STATES[0] == decks.pins(FLOP, {"clock": 1, "data": 1})
    assert len(RESET_POINTS[0]) == len(decks.SLEWS) * len(FLOP.loads)
    assert CHARGE_POINT in RESET_POINTS[CHARGED] and CHARGED != 0
    assert len(RESET_POINTS[CHARGED]) == 5


def test_reset_record_takes_the_first_state():
    record = measure.reset_record(FLOP, SLOW, reset_results(), "here")
    i, j = 1, 4
    assert record["cell_fall"][i][j] == pytest.approx((3 + i + 10 * j + 0.1) * 1e-2)
    assert record["fall_transition"][i][j] == pytest.approx(2e-2)
    assert record["fall_supply_energy"][i][j] == pytest.approx(5e-12 * 1e12)
    assert record["fall_window"][i][j] == pytest.approx(4.0)
    i, j = CHARGE_POINT
    assert record["input_fall_charge"][i][j] == pytest.approx((7 + CHARGED) * 1e-2)
    assert record["input_rise_charge"][i][j] == pytest.approx((8 + CHARGED) * 1e-2)
    assert record["charge_state"] == decks.pins(FLOP, decks.RESET_CHARGE)


@pytest.mark.parametrize("slower, passes", [(0, True), (1, False)], ids=["clock high slower", "clock low slower"])
def test_reset_record_refuses_a_faster_first_state(slower, passes):
    i, j = RESET_POINTS[1][-1]

    def swap(rows):
        for row in rows:
            if row[1:3] == [i, j]:
                row[3] = (1e-9 if row[0] == slower else 0.9e-9)
    if passes:
        assert measure.reset_record(FLOP, SLOW, reset_results(swap), "here")["cell_fall"][i][j] == pytest.approx(1.0)
    else:
        with pytest.raises(MeasureError, match="needs the whole index"):
            measure.reset_record(FLOP, SLOW, reset_results(swap), "here")


@pytest.mark.parametrize("column, level, message", [
    (11, SLOW.vdd - 0.031, "before the clear"), (12, 0.031, "after the clear"), (13, 0.031, "after the release"),
], ids=["not high before", "not cleared", "not held"])
def test_reset_record_q_level(column, level, message):
    def shift(rows):
        rows[30][column] = level
    with pytest.raises(MeasureError, match=message):
        measure.reset_record(FLOP, SLOW, reset_results(change=shift), "here")


def outside_the_spots(rows):
    i, j = next((i, j) for i, j in RESET_POINTS[0] if (i, j) not in RESET_POINTS[1])
    rows[-1][1:3] = [i, j]


@pytest.mark.parametrize("change, message", [
    (drop, "grid points"), (extra, "grid points"),
    (lambda rows: rows[5].__setitem__(0, len(RESET_STATES)), "out of range"),
    (lambda rows: rows[5].__setitem__(slice(0, 3), rows[4][:3]), "repeated"),
    (outside_the_spots, "out of range"),
    (lambda rows: rows[5].pop(), "not 14"),
    (lambda rows: rows[5].__setitem__(4, 0.0), "transition is not positive"),
], ids=["missing", "extra", "past states", "repeated", "off the spots", "short row", "flat"])
def test_reset_record_garbled_points_fail(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.reset_record(FLOP, SLOW, reset_results(change=change), "here")


TOGGLES = decks.toggle_states(FLOP)


def toggle_results(change=None, vdd=SLOW.vdd):
    rows = []
    for k, (pin, levels) in enumerate(TOGGLES):
        level = levels["IQ"] * vdd
        for i in range(len(decks.TOGGLE_SLEWS)):
            rows.append([k, i, (1 + k) * 1e-14, -(2 + k) * 1e-15, -(3 + k) * 1e-15, (4 + k) * 1e-15,
                         2e-9, 5e-9, 8e-9 + i * 1e-9, level, level])
    if change:
        change(rows)
    return {"toggle": rows}


@pytest.mark.parametrize("pin, first", [("D", "rise"), ("CLK", "rise"), ("RESET_B", "fall")])
def test_toggle_record_names_each_edge(pin, first):
    record = measure.toggle_record(FLOP, SLOW, toggle_results(), "here")
    k = next(k for k, (name, _) in enumerate(TOGGLES) if name == pin)
    entry = record["toggles"][k]
    second = "fall" if first == "rise" else "rise"
    assert entry["pin"] == pin
    assert entry[f"{first}_energy"][2] == pytest.approx((1 + k) * 1e-2)
    assert entry[f"{second}_energy"][2] == pytest.approx(-(2 + k) * 1e-3)
    assert entry[f"{first}_window"][2] == pytest.approx(3.0)
    assert entry[f"{second}_window"][2] == pytest.approx(5.0)
    # charge drawn on the rise and returned on the fall, each positive for a plain gate
    assert entry["rise_charge"][2] == pytest.approx(((3 + k) if first == "rise" else -(4 + k)) * 1e-3)
    assert entry["fall_charge"][2] == pytest.approx((-(3 + k) if first == "fall" else (4 + k)) * 1e-3)


def test_toggle_record_conditions():
    record = measure.toggle_record(FLOP, SLOW, toggle_results(), "here")
    conditions = [(entry["pin"], entry["when"]) for entry in record["toggles"]]
    assert ("D", "!CLK & RESET_B") in conditions
    assert ("CLK", "D & RESET_B & IQ") in conditions
    assert ("RESET_B", "D & CLK & !IQ") in conditions


@pytest.mark.parametrize("column", [9, 10], ids=["after the first edge", "after the second edge"])
def test_toggle_record_q_that_moves_fails(column):
    def move(rows):
        k = next(k for k, (_, levels) in enumerate(TOGGLES) if levels["IQ"] == 1)
        rows[k * len(decks.TOGGLE_SLEWS) + 2][column] = SLOW.vdd - 0.031
    with pytest.raises(MeasureError, match="Q moved"):
        measure.toggle_record(FLOP, SLOW, toggle_results(move), "here")


@pytest.mark.parametrize("change, message", [
    (drop, "lone edges"), (extra, "lone edges"), (lambda rows: rows[5].pop(), "not 11"),
    (lambda rows: rows[5].__setitem__(1, len(decks.TOGGLE_SLEWS)), "out of range"),
    (lambda rows: rows[5].__setitem__(slice(0, 2), rows[4][:2]), "repeated"),
], ids=["missing", "extra", "short row", "past slews", "repeated"])
def test_toggle_record_garbled_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.toggle_record(FLOP, SLOW, toggle_results(change), "here")


LEAKAGE_STATES = decks.leakage_states(FLOP)
HELD = [k for k, levels in enumerate(LEAKAGE_STATES) if not levels["RESET_B"]]


def flop_leakage_results(change=None, vdd=SLOW.vdd):
    rows = [[k, -(1 + k) * 1e-11, -(1 + k) * 1e-11 * 1.001, levels["IQ"] * vdd]
            for k, levels in enumerate(LEAKAGE_STATES)]
    operating = [[k, -(1 + k) * 1e-11 * 0.999] for k in HELD]
    results = {"state": rows, "operating": operating}
    if change:
        change(results)
    return results


def test_flop_leakage_record_by_condition():
    record = measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(), "here")
    assert len(record["power"]) == 12
    assert record["power"]["!D & !CLK & RESET_B & !IQ"] == pytest.approx(1e-11 * SLOW.vdd * 1e12)
    assert record["power"]["D & CLK & RESET_B & IQ"] == pytest.approx(8e-11 * SLOW.vdd * 1e12)
    assert record["power"]["D & CLK & !RESET_B & !IQ"] == pytest.approx(12e-11 * SLOW.vdd * 1e12)


@pytest.mark.parametrize("state", [0, 7, 10], ids=["low state", "high state", "clear held"])
@pytest.mark.parametrize("miss, holds", [(0.029, True), (0.031, False)], ids=["just inside", "just outside"])
def test_flop_leakage_q_at_the_wrong_level(state, miss, holds):
    def shift(results):
        row = results["state"][state]
        row[3] += -miss if row[3] > 0 else miss
    if holds:
        measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(shift), "here")
    else:
        with pytest.raises(MeasureError, match=f"state {state} Q is at"):
            measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(shift), "here")


@pytest.mark.parametrize("factor, settled", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["early higher inside", "early higher outside", "early lower inside",
                              "early lower outside"])
def test_flop_leakage_settling(factor, settled):
    def early(results):
        results["state"][3][2] = results["state"][3][1] * factor
    if settled:
        measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(early), "here")
    else:
        with pytest.raises(MeasureError, match="had not settled"):
            measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(early), "here")


@pytest.mark.parametrize("factor, agrees", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["higher inside", "higher outside", "lower inside", "lower outside"])
def test_flop_leakage_against_the_operating_point(factor, agrees):
    def shift(results):
        current = results["operating"][1][1] * factor
        results["state"][HELD[1]][1:3] = [current, current]
    if agrees:
        measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(shift), "here")
    else:
        with pytest.raises(MeasureError, match="in its operating point"):
            measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(shift), "here")


def test_flop_leakage_within_the_resolution_is_zero():
    def tiny(results):
        results["state"][2][1:3] = [-0.5 * RESOLUTION, -0.4 * RESOLUTION]
    record = measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(tiny), "here")
    assert record["power"]["!D & CLK & RESET_B & !IQ"] == 0.0


def test_flop_leakage_returned_past_the_resolution_fails():
    def returned(results):
        results["state"][2][1:3] = [1.1e-13, 1.1e-13]
    with pytest.raises(MeasureError, match="returns .* to the supply"):
        measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(returned), "here")


@pytest.mark.parametrize("change, message", [
    (lambda results: results["state"].pop(4), "states 0 to 11"),
    (lambda results: results["state"].append(list(results["state"][0])), "appears twice"),
    (lambda results: results["state"][4].pop(), "not 4"),
    (lambda results: results.pop("operating"), "operating points"),
    (lambda results: results["operating"].pop(), "operating points"),
    (lambda results: results["operating"].append([0, -1e-11]), "operating points"),
    (lambda results: results["operating"][0].append(0.0), "not 2"),
    (lambda results: results.pop("state"), "states 0 to 11"),
], ids=["missing state", "repeated state", "short state", "no operating points", "missing operating point",
        "operating point of a bistable state", "long operating point", "nothing"])
def test_flop_leakage_garbled_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.flop_leakage_record(FLOP, SLOW, flop_leakage_results(change), "here")


def test_flop_leakage_deck_holds_the_state_with_gear():
    deck = decks.flop_leakage(FLOP, SLOW, "cell.spice")
    assert f".option abstol={RESOLUTION:g} method=gear" in deck.splitlines()
    lines = deck.splitlines()
    assert sum(line.startswith("tran ") for line in lines) == len(LEAKAGE_STATES)
    assert lines.count("op") == len(HELD)


# constraint records
def test_constraint_record_needs_every_table_and_the_pulse():
    records = {name: {"table": name} for name in constraints.TABLES + ("pulse",)}
    assert measure.constraint_record(records, "here") == {"records": records}
    for name in records:
        fewer = {key: value for key, value in records.items() if key != name}
        with pytest.raises(MeasureError, match="expected constraint records"):
            measure.constraint_record(fewer, "here")


# the state a flop run starts from
def test_preparation_reaches_a_high_state_through_a_clock_edge():
    edges, ready = decks.preparation(FLOP, decks.pins(FLOP, {"data": 0, "clock": 0, "clear": 1, "state": 1}))
    assert [(pin, level) for pin, _, _, level in edges] == [("RESET_B", 1), ("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0)]
    assert "settle" in ready


@pytest.mark.parametrize("levels, steps", [
    ({"data": 1, "clock": 1, "clear": 1, "state": 0}, [("RESET_B", 1), ("CLK", 1), ("D", 1)]),
    ({"data": 1, "clock": 1, "clear": 0, "state": 0}, [("CLK", 1), ("D", 1)]),
    ({"data": 0, "clock": 0, "clear": 0, "state": 0}, []),
], ids=["clock before data", "clear held", "as cleared"])
def test_preparation_keeps_q_low(levels, steps):
    edges, _ = decks.preparation(FLOP, decks.pins(FLOP, levels))
    assert [(pin, level) for pin, _, _, level in edges] == steps


def test_preparation_refuses_a_high_state_under_the_clear():
    with pytest.raises(ValueError, match="needs the clear released"):
        decks.preparation(FLOP, decks.pins(FLOP, {"data": 1, "clock": 0, "clear": 0, "state": 1}))


def test_roles_refuse_a_chain_cell():
    with pytest.raises(ValueError, match="no flop"):
        decks.roles(INVERTER)


# jobs
def test_jobs_keep_the_chain_cells_and_add_the_flop(tmp_path):
    for recipe in catalogue.CELLS:
        if recipe.stages:
            path = tmp_path / "extracted" / f"{recipe.name}.spice"
            path.parent.mkdir(exist_ok=True)
            path.write_text("")
    assert [recipe.kind for recipe in measure.timed_cells()] == ["chain"] * 8
    found = measure.jobs(["grid", "search", "clock", "constraint"], [TYPICAL, SLOW], tmp_path, 0.45)
    cells = {(kind, recipe.name) for kind, recipe, *_ in found}
    assert ("grid", "hvdfrtp_1") not in cells and ("clock", "hvinv_1") not in cells
    assert ("search", "hvdfrtp_1") in cells and ("clock", "hvdfrtp_1") in cells
    parts = [part for kind, _, corner, part, *_ in found if kind == "constraint" and corner == SLOW]
    assert parts == list(constraints.TABLES) + ["pulse"]
    only = measure.jobs(["leakage"], [TYPICAL], tmp_path, 0.45, ["hvdfrtp_1"])
    assert [(recipe.name, "method=gear" in deck) for _, recipe, _, _, deck, _ in only] == [("hvdfrtp_1", True)]


def test_jobs_with_an_unknown_cell_fail(tmp_path):
    with pytest.raises(MeasureError, match="no cell called nocell"):
        measure.jobs(["grid"], [TYPICAL], tmp_path, 0.45, ["nocell"])
