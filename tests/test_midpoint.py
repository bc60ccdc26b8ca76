import json
import shutil
from pathlib import Path

import pytest

from andrive.char import midpoint, spice, views
from andrive.char.midpoint import Figure, MidpointError
from andrive.char.spice import Corner
from andrive.layout import catalogue

CASES = Path(__file__).parent / "cases" / "midpoint"
TYPICAL = Corner("typ_3p3V_25C", "tt", 3.3, 25)
INVERTER = catalogue.BY_NAME["hvinv_1"]

# the bilinear figures of the case Liberty, which its tables interpolate exactly
COEFFICIENTS = {"cell_rise": (0.03, 0.2, 2.0, 0.5), "cell_fall": (0.02, 0.15, 1.5, 0.4),
                "rise_transition": (0.04, 0.1, 5.0, 1.0), "fall_transition": (0.03, 0.08, 4.0, 0.8)}


def figure(simulated, error, table="cell_fall"):
    return Figure(INVERTER.name, "A", TYPICAL.name, table, 0.7746, 0.005, simulated, simulated + error)


# bounds
# At 20 ps 5 % is 1 ps, so only the 2 ps bound can pass the figure.
@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_just_inside_two_picoseconds_holds(sign):
    assert figure(0.02, sign * 0.00199).holds


@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_just_past_two_picoseconds_fails(sign):
    assert not figure(0.02, sign * 0.00201).holds


# At 200 ps 2 ps is 1 %, so only the 5 % bound can pass the figure.
@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_just_inside_five_percent_holds(sign):
    assert figure(0.2, sign * 0.00998).holds


@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_just_past_five_percent_fails(sign):
    assert not figure(0.2, sign * 0.01002).holds


def test_excess_is_over_the_looser_bound():
    assert figure(0.02, -0.003).excess == pytest.approx(1.5)
    assert figure(0.2, 0.015).excess == pytest.approx(1.5)


# the worst figure
UNEQUAL = [figure(0.02, -0.003, "cell_rise"), figure(0.02, 0.005, "cell_fall"), figure(1.0, -0.008, "rise_transition")]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_worst_is_the_largest_excess_in_either_order(order):
    # the largest error, 8 ps on 1 ns, lies within 5 %
    found = midpoint.worst(UNEQUAL[::order])
    assert found.table == "cell_fall"
    assert found.error == pytest.approx(0.005)


def test_worst_of_nothing_fails():
    with pytest.raises(MidpointError):
        midpoint.worst([])


# midpoints
def test_midpoints_are_geometric_to_four_digits():
    assert midpoint.midpoints([0.02, 0.05, 0.5, 1.2]) == [0.03162, 0.1581, 0.7746]


def test_midpoints_of_an_index_that_does_not_increase_fail():
    with pytest.raises(MidpointError):
        midpoint.midpoints([0.5, 0.5, 1.2])


def test_check_loads_are_on_the_cell_index():
    for recipe in catalogue.CELLS:
        if recipe.kind == "chain":
            found = midpoint.check_loads(recipe)
            assert len(found) == len(set(found)) == 3 and set(found) <= set(recipe.loads)
            assert found[:2] == recipe.loads[:2]


# the check on the case Liberty, with ngspice's output written here
def exact(name, slew, load):
    a, b, c, d = COEFFICIENTS[name]
    return a + b * slew + c * load + d * slew * load


# the case Liberty's max_capacitance, 0.1 pF, lies below the centre 0.1183 pF of 0.1 and 0.14 pF
CENTRES = [(slew, load) for slew in (0.1, 0.7746)
           for load in (0.002236, 0.007071, 0.01414, 0.02828, 0.05292, 0.08367)]


def pairs():
    return [(slew, load) for slew in (0.1, 0.7746) for load in (0.001, 0.005, 0.07)] + CENTRES


def log(error=0.0, rows=None):
    """ngspice's output of the points deck for hvinv_1, whose first output edge falls, with every figure off by
    error ns."""
    lines = []
    for k, (slew, load) in enumerate(pairs()):
        values = [exact(name, slew, load) + error for name in ("cell_fall", "fall_transition", "cell_rise",
                                                                "rise_transition")]
        lines.append(f"result point {k} " + " ".join(f"{value * 1e-9:.6e}" for value in values) + " 0 3.3")
    if rows is not None:
        lines = rows(lines)
    return "\n".join(lines) + "\n"


@pytest.fixture
def build(tmp_path, monkeypatch):
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / "andrive_typ_3p3V_25C.lib", tmp_path / "lib")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "hvinv_1.spice").write_text("* hvinv_1\n")
    (tmp_path / "pending").write_text("plan:datasheets                    datasheets are not generated yet\n")
    monkeypatch.setattr(midpoint, "cells", lambda: [INVERTER])
    monkeypatch.setattr(midpoint.spice, "corners", lambda: [TYPICAL])
    return tmp_path


def check(build):
    return midpoint.main(["--build", str(build), "--pending", str(build / "pending")])


def simulate(monkeypatch, text):
    decks = []

    def run(deck, folder):
        decks.append(deck)
        return spice.parse(text, folder)

    monkeypatch.setattr(midpoint.spice, "run", run)
    return decks


def test_check_passes_within_the_bound(build, monkeypatch, capsys):
    decks = simulate(monkeypatch, log(0.0015))
    assert check(build) == 0
    assert len(decks) == 1
    assert "compose point_slews values " + " ".join(f"{slew:g}n" for slew, _ in pairs()) + "\n" in decks[0]
    assert "compose point_loads values " + " ".join(f"{load:g}p" for _, load in pairs()) + "\n" in decks[0]
    record = json.loads((build / midpoint.RECORD).read_text())
    assert record["count"] == len(pairs()) * len(midpoint.TABLES) and record["beyond"] == 0
    assert record["worst"]["interpolated"] - record["worst"]["simulated"] == pytest.approx(-0.0015, abs=1e-6)
    assert "worst: hvinv_1 from A at typ_3p3V_25C" in capsys.readouterr().out


def test_check_fails_beyond_the_bound_and_names_the_worst(build, monkeypatch, capsys):
    simulate(monkeypatch, log(rows=shifted_last_transition))
    assert check(build) == 1
    slew, load = pairs()[-1]
    assert f"hvinv_1 from A at typ_3p3V_25C, fall_transition at {slew:g} ns and {load:g} pF" in capsys.readouterr().out
    assert json.loads((build / midpoint.RECORD).read_text())["beyond"] == 1


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + lines[-1:],
    lambda lines: [lines[0].replace("result point 0", "result point 0.5")] + lines[1:],
    lambda lines: [" ".join(lines[0].split()[:-1])] + lines[1:],
    lambda lines: [lines[0].replace(" 0 3.3", " 1.2 3.3")] + lines[1:],
    lambda lines: [" ".join(lines[0].split()[:4] + ["-1e-10"] + lines[0].split()[5:])] + lines[1:],
], ids=["missing point", "repeated point", "fractional point", "short point", "unsettled", "negative transition"])
def test_check_fails_on_a_wrong_simulation_output(build, monkeypatch, capsys, change):
    simulate(monkeypatch, log(rows=change))
    # a record of an earlier run
    (build / midpoint.RECORD).parent.mkdir(parents=True)
    (build / midpoint.RECORD).write_text("{}\n")
    assert check(build) == 1
    assert "midpoint check failed" in capsys.readouterr().err
    assert not (build / midpoint.RECORD).exists()


@pytest.mark.parametrize("text", [
    "",
    "Error: no such vector d1\n",
    "result point 0 1e-10 garbled 1e-10 1e-10 0 3.3\n",
    "result point 0 1e-10 nan 1e-10 1e-10 0 3.3\n",
], ids=["empty", "error", "garbled", "not finite"])
def test_check_fails_on_a_missing_or_garbled_simulation_output(build, monkeypatch, capsys, text):
    simulate(monkeypatch, text)
    assert check(build) == 1
    assert "midpoint check failed" in capsys.readouterr().err


def test_check_fails_without_the_liberty(build, monkeypatch, capsys):
    simulate(monkeypatch, log())
    (build / "lib" / "andrive_typ_3p3V_25C.lib").unlink()
    assert check(build) == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ('"0.2726, 0.283,', '"0.2726, 0.2x3,'),
    ('"0.2726, 0.283,', '"0.283,'),
    ("cell_fall (delay_hvinv_1) {", "cell_fell (delay_hvinv_1) {"),
    ("      max_capacitance : 0.1;\n", ""),
    ("      max_transition : 1.2;\n", ""),
    ("max_capacitance : 0.1;", "max_capacitance : 0.1x;"),
], ids=["not a number", "short row", "missing table", "no max_capacitance", "no max_transition",
        "garbled max_capacitance"])
def test_check_fails_on_a_liberty_it_cannot_read(build, monkeypatch, capsys, old, new):
    simulate(monkeypatch, log())
    path = build / "lib" / "andrive_typ_3p3V_25C.lib"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert check(build) == 1
    assert "midpoint check failed" in capsys.readouterr().err


def test_check_fails_without_a_netlist(build, monkeypatch):
    simulate(monkeypatch, log())
    (build / "extracted" / "hvinv_1.spice").unlink()
    assert check(build) == 1


def test_check_reads_the_tables_of_the_case():
    library = views.parse(CASES / "andrive_typ_3p3V_25C.lib")
    found = midpoint.tables(library, INVERTER, "A")
    for name, table in found.items():
        assert views.interpolate(table, 0.7746, 0.02) == pytest.approx(exact(name, 0.7746, 0.02))


# listed misses
def shifted_last_transition(lines):
    """The last point's first transition at 9 ns, far beyond the bound."""
    fields = lines[-1].split()
    return lines[:-1] + [" ".join(fields[:4] + ["9e-9"] + fields[5:])]


def last_key():
    slew, load = pairs()[-1]
    return f"hvinv_1-A-typ_3p3V_25C-fall_transition-{slew:g}-{load:g}"


def test_listed_miss_is_excused_and_printed(build, monkeypatch, capsys):
    simulate(monkeypatch, log(rows=shifted_last_transition))
    with open(build / "pending", "a") as file:
        file.write(f"miss:midpoint-{last_key()} far beyond in this case\n")
    assert check(build) == 0
    assert f"listed miss: hvinv_1 from A at typ_3p3V_25C, fall_transition" in capsys.readouterr().out
    record = json.loads((build / midpoint.RECORD).read_text())
    assert record["beyond"] == 1 and record["listed"] == [last_key()]


def test_listed_miss_within_the_bound_fails(build, monkeypatch, capsys):
    simulate(monkeypatch, log())
    with open(build / "pending", "a") as file:
        file.write(f"miss:midpoint-{last_key()} far beyond in this case\n")
    assert check(build) == 1
    assert "its row must go" in capsys.readouterr().err


def test_listed_miss_of_no_figure_fails(build, monkeypatch, capsys):
    simulate(monkeypatch, log())
    with open(build / "pending", "a") as file:
        file.write("miss:midpoint-hvinv_1-A-typ_3p3V_25C-fall_transition-0.3-0.005 no such point\n")
    assert check(build) == 1
    assert "no figure of the check" in capsys.readouterr().err


@pytest.mark.parametrize("row", ["miss:midpoint-hvinv_1-A-typ_3p3V_25C-fall_transition-0.1 a short name",
                                 "miss:midpoint-hvinv_1-A-typ_3p3V_25C-fall_transition-0.1-0.005"],
                         ids=["short name", "no reason"])
def test_garbled_miss_row_fails(build, monkeypatch, capsys, row):
    simulate(monkeypatch, log())
    with open(build / "pending", "a") as file:
        file.write(row + "\n")
    assert check(build) == 1
    assert "names no figure or gives no reason" in capsys.readouterr().err


def test_missing_pending_list_fails(build, monkeypatch, capsys):
    simulate(monkeypatch, log())
    (build / "pending").unlink()
    assert check(build) == 1
    assert "does not exist" in capsys.readouterr().err


# centres of the grid
INDEX_1 = [0.02, 0.5, 1.2]
INDEX_2 = [0.005, 0.01, 0.02]


def test_centres_lie_within_both_limits():
    assert midpoint.centres(INDEX_1, INDEX_2, 1.2, 0.1) == [(0.1, 0.007071), (0.1, 0.01414), (0.7746, 0.007071),
                                                          (0.7746, 0.01414)]


def test_centre_on_a_limit_is_taken():
    assert midpoint.centres(INDEX_1, INDEX_2, 0.7746, 0.01414) == midpoint.centres(INDEX_1, INDEX_2, 1.2, 0.1)


def test_centre_just_past_the_capacitance_is_left_out():
    assert midpoint.centres(INDEX_1, INDEX_2, 1.2, 0.01413) == [(0.1, 0.007071), (0.7746, 0.007071)]


def test_centre_just_past_the_transition_is_left_out():
    assert midpoint.centres(INDEX_1, INDEX_2, 0.7745, 0.1) == [(0.1, 0.007071), (0.1, 0.01414)]


def test_limits_are_the_input_s_transition_and_the_output_s_capacitance():
    library = views.parse(CASES / "andrive_typ_3p3V_25C.lib")
    assert midpoint.limits(library, INVERTER) == (1.2, 0.1)


def test_plan_adds_the_centres_after_the_midpoints():
    library = views.parse(CASES / "andrive_typ_3p3V_25C.lib")
    found = midpoint.tables(library, INVERTER, "A")
    assert midpoint.plan(INVERTER, found, (1.2, 0.1)) == pairs()
    assert midpoint.plan(INVERTER, found) == pairs()[:6]


# the decks and the flop
FLOP = catalogue.BY_NAME["hvdfrtp_1"]


@pytest.mark.parametrize("recipe", [INVERTER, FLOP], ids=["hvinv_1", "hvdfrtp_1"])
def test_deck_runs_each_pair_once(recipe):
    deck = midpoint.deck(recipe, recipe.inputs[0] if recipe is INVERTER else "CLK", TYPICAL, "cell.spice",
                         [(0.7746, 0.005), (2.121, 0.07)])
    assert "compose point_slews values 0.7746n 2.121n" in deck
    assert "compose point_loads values 0.005p 0.07p" in deck
    assert deck.count("echo \"result point $&k ") == 1
    assert sum(line.startswith("tran ") for line in deck.splitlines()) == 1


def flop_row(levels=(0.0, 3.3, 3.3, 0.0)):
    return [0, 5.0e-10, 1.2e-10, 4.5e-10, 1.1e-10, *levels]


def test_flop_output_rises_at_the_first_clock_edge():
    values, = midpoint.simulated(FLOP, "CLK", [(0.7746, 0.005)], {"point": [flop_row()]}, "here", TYPICAL.vdd)
    assert values == pytest.approx({"cell_rise": 0.5, "rise_transition": 0.12, "cell_fall": 0.45,
                                    "fall_transition": 0.11})


@pytest.mark.parametrize("place", range(4))
def test_flop_output_off_its_level_fails(place):
    levels = [0.0, 3.3, 3.3, 0.0]
    levels[place] = 1.65
    with pytest.raises(MidpointError, match="should have settled"):
        midpoint.simulated(FLOP, "CLK", [(0.7746, 0.005)], {"point": [flop_row(levels)]}, "here", TYPICAL.vdd)


def test_flop_point_of_the_inverter_length_fails():
    with pytest.raises(MidpointError, match="not 9"):
        midpoint.simulated(FLOP, "CLK", [(0.7746, 0.005)], {"point": [flop_row()[:7]]}, "here", TYPICAL.vdd)


def clear_row(state=0, places=(0, 0), levels=(3.3, 0.0, 0.0)):
    return [state, *places, 6.0e-10, 1.3e-10, 1e-13, 1e-14, 1e-14, 1e-9, 3e-9, 5e-9, *levels]


def test_clear_deck_runs_the_pairs_in_the_first_state_only():
    deck = midpoint.deck(FLOP, "RESET_B", TYPICAL, "cell.spice", [(0.7746, 0.005), (2.121, 0.07)])
    assert "compose slews values 0.7746n 2.121n" in deck and "compose loads values 0.005p 0.07p" in deck
    assert "compose point_slews values 0 1" in deck and "compose point_loads values 0 1" in deck
    assert deck.count("echo \"result point 0 $&i $&j ") == 1 and "result point 1 " not in deck
    assert sum(line.startswith("tran ") for line in deck.splitlines()) == 1


def test_clear_gives_the_fall_only():
    values, = midpoint.simulated(FLOP, "RESET_B", [(0.7746, 0.005)], {"point": [clear_row()]}, "here", TYPICAL.vdd)
    assert values == pytest.approx({"cell_fall": 0.6, "fall_transition": 0.13})
    assert midpoint.arc_tables(FLOP, "RESET_B") == ("cell_fall", "fall_transition")


@pytest.mark.parametrize("row", [clear_row(state=1), clear_row(places=(0, 1)), clear_row(levels=(3.3, 1.65, 0.0))],
                         ids=["second state", "places apart", "Q not low"])
def test_clear_point_that_is_not_the_deck_s_fails(row):
    with pytest.raises(MidpointError):
        midpoint.simulated(FLOP, "RESET_B", [(0.7746, 0.005)], {"point": [row]}, "here", TYPICAL.vdd)


def test_flop_arcs_are_the_clock_and_the_clear():
    assert midpoint.arcs(FLOP) == ["CLK", "RESET_B"] and midpoint.arcs(INVERTER) == ["A"]
