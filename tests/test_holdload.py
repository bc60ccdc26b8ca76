import re
import subprocess
from pathlib import Path

import pytest

from andrive.char import decks, holdload, midpoint, spice, views
from andrive.char.holdload import LoadError
from andrive.char.midpoint import Figure, MidpointError
from andrive.char.spice import Corner
from andrive.layout import catalogue

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "holdload"
TYPICAL = Corner("typ_3p3V_25C", "tt", 3.3, 25)
INVERTER = catalogue.BY_NAME["hvinv_1"]
FLOP = catalogue.BY_NAME["hvdfrtp_1"]

# the bilinear figures of the case Liberty, which its tables follow exactly and so also beyond their index
COEFFICIENTS = {"cell_rise": (0.03, 0.2, 2.0, 0.5), "cell_fall": (0.02, 0.15, 1.5, 0.4),
                "rise_transition": (0.04, 0.1, 5.0, 1.0), "fall_transition": (0.03, 0.08, 4.0, 0.8)}


def exact(name, slew, load):
    a, b, c, d = COEFFICIENTS[name]
    return a + b * slew + c * load + d * slew * load


def library():
    return views.parse(CASES / "andrive_typ_3p3V_25C.lib")


def tables():
    return midpoint.tables(library(), INVERTER, "A")


# D's capacitance ranges
def ranges(rise, fall):
    text = (CASES / "andrive_typ_3p3V_25C.lib").read_text()
    return text.replace("rise_capacitance_range (0.00145677, 0.00963103);", rise).replace(
        "fall_capacitance_range (0.00145706, 0.00961376);", fall)


def parsed(tmp_path, text):
    path = tmp_path / "andrive_typ_3p3V_25C.lib"
    path.write_text(text)
    return views.parse(path)


def test_least_load_of_each_edge_is_the_lower_end_of_its_range():
    assert holdload.lightest(library()) == {"rise": 0.00145677, "fall": 0.00145706}


@pytest.mark.parametrize("rise, fall", [(0.0012, 0.0019), (0.0019, 0.0012)], ids=["rise lighter", "fall lighter"])
def test_each_edge_keeps_its_own_range(tmp_path, rise, fall):
    text = ranges(f"rise_capacitance_range ({rise}, 0.0096);", f"fall_capacitance_range ({fall}, 0.0096);")
    assert holdload.lightest(parsed(tmp_path, text)) == {"rise": rise, "fall": fall}


@pytest.mark.parametrize("rise, message", [
    ("", "no rise_capacitance_range"),
    ("rise_capacitance_range (0.00145677);", "no rise_capacitance_range of two values"),
    ("rise_capacitance_range (0, 0.00963103);", "of 0 to"),
    ("rise_capacitance_range (0.0097, 0.00963103);", "of 0.0097 to"),
], ids=["missing", "one value", "zero", "reversed"])
def test_range_that_is_missing_or_garbled_fails(tmp_path, rise, message):
    text = ranges(rise, "fall_capacitance_range (0.00145706, 0.00961376);")
    with pytest.raises(LoadError, match=message):
        holdload.lightest(parsed(tmp_path, text))


# OpenSTA's reading of a table, which goes on along the outer steps beyond the index
@pytest.mark.parametrize("value, expected", [(0.5, 2.5), (2.5, 4.5), (-1.0, 1.0), (4.0, 6.0)],
                         ids=["inside", "second segment", "below", "above"])
def test_extrapolation_follows_the_outer_segments(value, expected):
    table = ([0.0, 1.0, 3.0], [0.0, 1.0], [[2.0, 2.0], [3.0, 3.0], [5.0, 5.0]])
    assert views.extrapolate(table, value, 0.5) == pytest.approx(expected)


def test_extrapolation_of_an_index_that_does_not_increase_fails():
    table = ([0.0, 1.0, 1.0], [0.0, 1.0], [[2.0, 2.0], [3.0, 3.0], [5.0, 5.0]])
    with pytest.raises(views.ViewError, match="not increasing"):
        views.extrapolate(table, 0.5, 0.5)


def test_extrapolation_below_the_load_index_is_the_bilinear_figure():
    for name, table in tables().items():
        assert views.extrapolate(table, 0.1, 0.0015) == pytest.approx(exact(name, 0.1, 0.0015), abs=1e-12)


NETLIST = "module top (A, Y);\n  input A;\n  output Y;\n  hvinv_1 u (.A(A), .Y(Y));\nendmodule\n"
SCRIPT = """read_liberty {liberty}
read_verilog top.v
link_design top
set_input_transition {slew} [get_ports A]
set_load {load} [get_ports Y]
report_dcalc -from [get_pins u/A] -to [get_pins u/Y] -digits 6
"""


def test_opensta_reads_the_tables_below_their_index_as_we_do(tmp_path):
    # the case's load index starts at 5 fF and the load is 1.5 fF
    slew, load = 0.1, 0.0015
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "top.tcl").write_text(SCRIPT.format(liberty=CASES / "andrive_typ_3p3V_25C.lib", slew=slew, load=load))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "top.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = [float(value) for value in re.findall(r"^Table value = (\S+)$", done.stdout, re.MULTILINE)]
    # A rising input makes Y fall first
    names = ("cell_fall", "fall_transition", "cell_rise", "rise_transition")
    assert len(values) == len(names), done.stdout
    found = tables()
    for name, value in zip(names, values):
        assert value == pytest.approx(views.extrapolate(found[name], slew, load), abs=2e-6), name
        assert value == pytest.approx(exact(name, slew, load), abs=2e-6), name


# the points of each arc
def test_every_transition_up_to_max_transition_at_each_load():
    pairs = holdload.plan(tables(), 1.2, {"rise": 0.0014, "fall": 0.0015})
    assert pairs == [(0.02, 0.0014), (0.02, 0.0015), (0.5, 0.0014), (0.5, 0.0015), (1.2, 0.0014), (1.2, 0.0015)]


def test_transition_just_past_max_transition_is_left_out():
    pairs = holdload.plan(tables(), 1.1999, {"rise": 0.0015, "fall": 0.0015})
    assert pairs == [(0.02, 0.0015), (0.5, 0.0015)]


def test_tables_with_different_indices_fail():
    found = tables()
    index_1, index_2, rows = found["cell_rise"]
    found["cell_rise"] = ([0.03, 0.5, 1.2], index_2, rows)
    with pytest.raises(LoadError, match="different transition indices"):
        holdload.plan(found, 1.2, {"rise": 0.0015, "fall": 0.0015})


def test_max_transition_is_read_from_the_arc_input():
    assert holdload.max_transition(library(), INVERTER, "A") == 1.2
    assert holdload.max_transition(library(), FLOP, "CLK") == 0.8


def test_arcs_are_the_drives_and_the_clock():
    found = [(recipe.name, pin) for recipe, pin in holdload.arcs()]
    assert ("hvdfrtp_1", "CLK") in found and ("hvinv_1", "A") in found
    assert len(found) == 9 and all(pin != "RESET_B" for _, pin in found)


# the judgement of a run
def log(pairs, shift=0.0):
    """ngspice's output of the points deck for hvinv_1, whose first output edge falls, the simulation off the bilinear
    figures by shift ns."""
    lines = []
    for k, (slew, load) in enumerate(pairs):
        values = [exact(name, slew, load) + shift for name in ("cell_fall", "fall_transition", "cell_rise",
                                                               "rise_transition")]
        lines.append(f"result point {k} " + " ".join(f"{value * 1e-9:.6e}" for value in values) + " 0 3.3")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rise, fall", [(0.0012, 0.0019), (0.0019, 0.0012)], ids=["rise lighter", "fall lighter"])
def test_each_table_is_judged_at_the_load_of_its_edge(rise, fall):
    loads = {"rise": rise, "fall": fall}
    pairs = holdload.plan(tables(), 1.2, loads)
    # every figure is shifted by 1 ps on the run at the fall load only
    lines = log(pairs).splitlines()
    shifted = log(pairs, 0.001).splitlines()
    text = "\n".join(shifted[k] if load == fall else lines[k] for k, (_, load) in enumerate(pairs)) + "\n"
    figures = holdload.judge(INVERTER, "A", TYPICAL, pairs, tables(), loads, spice.parse(text), "test")
    assert len(figures) == 3 * 4
    for figure in figures:
        edge = "rise" if figure.table in ("cell_rise", "rise_transition") else "fall"
        assert figure.load == loads[edge]
        assert figure.error == pytest.approx(0.0 if edge == "rise" else -0.001, abs=1e-8), figure.key


def test_missing_point_fails():
    loads = {"rise": 0.0015, "fall": 0.0015}
    pairs = holdload.plan(tables(), 1.2, loads)
    text = "\n".join(log(pairs).splitlines()[:-1]) + "\n"
    with pytest.raises(MidpointError, match="expected 3 points, got 2"):
        holdload.judge(INVERTER, "A", TYPICAL, pairs, tables(), loads, spice.parse(text), "test")


def test_unsettled_output_fails():
    loads = {"rise": 0.0015, "fall": 0.0015}
    pairs = holdload.plan(tables(), 1.2, loads)
    text = log(pairs).replace(" 0 3.3\n", " 0 2.9\n", 1)
    with pytest.raises(MidpointError, match="should have settled"):
        holdload.judge(INVERTER, "A", TYPICAL, pairs, tables(), loads, spice.parse(text), "test")


# the printed figures
def figure(cell, simulated, error):
    return Figure(cell, "A", TYPICAL.name, "cell_fall", 0.1, 0.0015, simulated, simulated + error)


def every(errors):
    return [figure(recipe.name, 0.02, errors.get(recipe.name, 0.0)) for recipe, _ in holdload.arcs()]


def printed(figures):
    return {name: float(value) for name, value in (line.split(" = ") for line in holdload.printed(figures))}


def test_error_just_past_two_picoseconds_is_past_the_bound():
    assert printed(every({"hvinv_1": 0.00201}))["hvinv_1_bound_pct"] > 100
    assert printed(every({"hvinv_1": -0.00199}))["hvinv_1_bound_pct"] < 100


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_worst_is_the_largest_share_of_the_bound_in_either_order(order):
    found = printed(every({"hvinv_1": 0.003, "hvbuf_8": -0.005})[::order])
    assert found["worst_bound_pct"] == pytest.approx(250, abs=0.01)
    assert found["hvinv_1_bound_pct"] == pytest.approx(150, abs=0.01)


def test_cell_without_figures_fails():
    with pytest.raises(LoadError, match="no figures of hvbuf_8"):
        holdload.printed([entry for entry in every({}) if entry.cell != "hvbuf_8"])


# the deck
def test_deck_takes_signoff_header_in_place_of_the_models():
    text = holdload.deck(INVERTER, TYPICAL, "hvinv_1.spice", [(0.1, 0.0015)])
    found = holdload.with_header(text, TYPICAL, "header.spice")
    assert f".include {Path('header.spice').resolve()}" in found
    assert ".lib" not in found and ".temp" not in found
    assert f"tran {holdload.STEP:g} $&beyond" in found and holdload.STEP < decks.STEP


def test_flop_deck_takes_the_finer_step():
    text = holdload.deck(FLOP, TYPICAL, "hvdfrtp_1.spice", [(0.1, 0.0015)])
    assert f"tran {holdload.FLOP_STEP:g} $&beyond" in text and holdload.FLOP_STEP < decks.FLOP_STEP


def test_deck_without_the_models_fails():
    text = holdload.deck(INVERTER, TYPICAL, "hvinv_1.spice", [(0.1, 0.0015)])
    with pytest.raises(LoadError, match="does not hold .temp 25 once"):
        holdload.with_header(text.replace(".temp 25\n", ""), TYPICAL, "header.spice")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert holdload.main() == 1
    assert "which sets SIGNOFF_CORNER" in capsys.readouterr().err


def under_signoff(tmp_path, monkeypatch, vdd="3.3"):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "hvdfrtp_1.spice").write_text("* hvdfrtp_1\n")
    for name, value in (("SIGNOFF_CORNER", TYPICAL.name), ("SIGNOFF_VDD", vdd),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "hvdfrtp_1.spice"),
                        ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.chdir(ROOT)


def test_bench_at_another_supply_fails(tmp_path, monkeypatch, capsys):
    under_signoff(tmp_path, monkeypatch, "3.6")
    assert holdload.main() == 1
    assert "signoff gives 3.6 V for typ_3p3V_25C" in capsys.readouterr().err


def test_bench_without_a_drive_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(holdload, "EXTRACTED", tmp_path / "extracted")
    under_signoff(tmp_path, monkeypatch)
    assert holdload.main() == 1
    assert "hvinv_1.spice does not exist" in capsys.readouterr().err
    assert not (tmp_path / holdload.RECORD).exists()


# a second simulation: the bench's deck at the first load of the built index, against the built Liberty
@pytest.mark.slow
def test_deck_at_the_first_load_of_the_index_gives_the_built_table(tmp_path):
    build = ROOT / "build"
    liberty = build / "lib" / views.liberty_name(TYPICAL)
    netlist = build / "extracted" / f"{INVERTER.name}.spice"
    assert liberty.is_file() and netlist.is_file(), "the library must be built and characterised"
    found = midpoint.tables(views.parse(liberty), INVERTER, "A")
    load = INVERTER.loads[0]
    pairs = [(0.1, load), (1.2, load)]
    results = spice.run(holdload.deck(INVERTER, TYPICAL, netlist, pairs), tmp_path / "run")
    simulated = midpoint.simulated(INVERTER, "A", pairs, results, str(tmp_path), TYPICAL.vdd)
    for (slew, _), values in zip(pairs, simulated):
        for name, table in found.items():
            # the characteriser's time step is four times the bench's
            assert values[name] == pytest.approx(views.interpolate(table, slew, load), abs=0.001), (slew, name)
        assert abs(values["cell_rise"] - values["cell_fall"]) > 0.002, "the edges must differ for a swap to show"


# the committed Liberty
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def least_input_capacitance(library):
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) != "input":
                continue
            found += [float(pin[name]) for name in CAPACITANCES if pin[name] is not None]
            found += [float(pin[f"{edge}_capacitance_range"][0]) for edge in holdload.EDGES
                      if pin[f"{edge}_capacitance_range"] is not None]
    return min(found)


@pytest.mark.parametrize("corner", [corner.name for corner in spice.corners(ROOT / spice.LIMITS)])
def test_every_load_index_starts_at_or_below_the_least_input_capacitance(corner):
    library = views.parse(ROOT / "views" / "lib" / f"andrive_{corner}.lib")
    least = least_input_capacitance(library)
    assert least == min(holdload.lightest(library).values())
    for recipe, pin in holdload.arcs():
        for name, (_, loads, _) in midpoint.tables(library, recipe, pin).items():
            assert loads[0] <= least, f"{recipe.name} {name} starts at {loads[0]:g} pF, above {least:g} pF"
