from pathlib import Path

import pytest

from andrive import datasheet
from andrive.char import spice
from andrive.char.views import ViewError
from andrive.layout import catalogue

ROOT = Path(__file__).resolve().parent.parent
CORNERS = spice.corners(ROOT / spice.LIMITS)


def drive_data(**changes):
    data = {
        "name": "hvinv_4", "description": "an inverter of 4 fingers of each device type", "function": "Y = !A",
        "width": 4.32, "height": 6.72, "site": 0.48, "sites": 9, "devices": True, "ports": [("A", "input", "6.5", ""), ("Y", "output", "", "375"),
                                                              ("VDD", "power", "", ""), ("VSS", "ground", "", "")],
        "ranged": [], "typical": "typ_3p3V_25C", "rating": 0.735e-3, "clock": "",
        "delays": {"loads": [0.005, 0.75], "corners": [("typ_3p3V_25C", [0.0365, 0.634], [0.0292, 0.578]),
                                                       ("slow_3p0V_125C", [0.05, 0.9], [0.04, 0.8])]},
        "drive": {"corner": "slow_3p0V_125C", "vdd": 3.0, "max_capacitance": 0.375, "rout": 1980.0, "ron": 537.0,
                  "vol": 0.155, "load_resistance": 10e3, "rate": 401.2e6, "current": 0.52e-3,
                  "fast": "fast_3p6V_m40C", "fast_current": 0.61e-3},
        "flop": None, "loads": None, "leakage": [("typ_3p3V_25C", 2.649), ("slow_3p0V_125C", 326.3)],
    }
    data.update(changes)
    return data


def test_page_of_a_drive_has_every_section():
    text = datasheet.page(drive_data())
    for title in ("Ports", "Size", "Drive", "Delay", "Leakage"):
        assert f"\n{title}\n{'-' * len(title)}\n" in text
    assert text.startswith(".. Datasheet written by `python -m andrive.datasheet`")
    assert "The cell is 4.32 um wide, 9 sites of 0.48 um, and 6.72 um high, 29.03 um²." in text


def test_page_gives_the_drive_figures_beside_the_rating():
    lines = datasheet.page(drive_data()).splitlines()
    rows = {lines[k][7:]: lines[k + 1][7:] for k in range(len(lines) - 1) if lines[k].startswith("   * - ")}
    assert rows["toggle rate at max_capacitance"] == "401.2 MHz"
    assert rows["VDD current at the toggle rate, slow_3p0V_125C"] == "0.52 mA"
    assert rows["VDD current at the toggle rate, fast_3p6V_m40C"] == "0.61 mA"
    assert rows["rating of one Metal1 rail"] == "0.735 mA"
    assert rows["max_capacitance"] == "375 fF"


def test_page_gives_each_corner_its_own_delay_columns():
    lines = datasheet.page(drive_data()).splitlines()
    at = lines.index("   * - 750")
    assert lines[at + 1:at + 5] == ["     - 0.634", "     - 0.578", "     - 0.9", "     - 0.8"]
    assert "     - slow_3p0V_125C fall (ns)" in lines


def test_page_of_a_fill_has_no_timing():
    text = datasheet.page(drive_data(delays=None, drive=None, leakage=None, ports=[("VDD", "power", "", "")]))
    for title in ("Drive", "Delay", "Leakage"):
        assert f"\n{title}\n" not in text


@pytest.mark.parametrize("name", [recipe.name for recipe in catalogue.CELLS])
def test_every_cell_is_described(name):
    assert datasheet.describe(catalogue.BY_NAME[name])


def test_the_tie_page_gives_the_loads_that_hold_it_off():
    recipe = catalogue.BY_NAME["hvtie"]
    text = datasheet.page(drive_data(name="hvtie", loads=datasheet.loads(recipe), delays=None, drive=None))
    section = text.split("\nLoads\n-----\n\n")[1].split("\n\n")[0]
    assert section.startswith("HI and LO may drive gate inputs and nets whose capacitance is to VSS.")
    assert "A net on LO with 20 fF to VDD and 50 fF from HI to VSS holds the cell in that state." in section
    assert text.index("\nLoads\n") < text.index("\nSize\n")


def test_only_the_tie_has_a_loads_section():
    assert [recipe.name for recipe in catalogue.CELLS if datasheet.loads(recipe) is not None] == ["hvtie"]


def test_a_cell_of_no_known_kind_fails():
    recipe = catalogue.Recipe("hvodd_1", "odd", ("VDD", "VSS"))
    with pytest.raises(datasheet.DatasheetError, match="no kind"):
        datasheet.describe(recipe)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(ViewError, match="does not exist"):
        datasheet.gather(catalogue.BY_NAME["hvinv_1"], tmp_path, CORNERS, 0.48, 0.735e-3)


def test_the_rail_rating_is_one_metal1_rail():
    # 0.735 um of Metal1 at 1 mA per um, as doc/template.rst gives it
    assert datasheet.row_figures() == pytest.approx((0.48, 0.735e-3))


@pytest.mark.parametrize("current, fast_current, says", [
    (0.52e-3, 0.61e-3, False),
    (0.52e-3, 0.736e-3, True),
    (0.736e-3, 0.61e-3, True),
], ids=["within", "fast past", "slow past"])
def test_a_current_past_the_rating_says_so(current, fast_current, says):
    data = drive_data()
    data["drive"] = dict(data["drive"], current=current, fast_current=fast_current)
    assert ("fed from both sides" in datasheet.page(data)) is says


def test_a_cell_without_devices_names_none():
    assert "sg13_hv_nmos" not in datasheet.page(drive_data(devices=False))


def test_a_capacitance_range_is_explained_where_a_pin_has_one():
    assert "rise_capacitance_range" not in datasheet.page(drive_data())
    text = datasheet.page(drive_data(ranged=["D"], clock="CLK",
                                     ports=[("D", "input", "9.62 (1.46 to 9.63)", ""), ("Q", "output", "", "98")]))
    assert "The bracket after the capacitance of D gives the least and the greatest value" in text
    assert "With CLK high D sees only the closed master's diffusion" in text


class Pin(dict):
    def __getitem__(self, name):
        return self.get(name)


@pytest.mark.parametrize("rise, fall, span", [
    ([0.00146, 0.00963], [0.00145, 0.00961], (0.00145, 0.00963)),
    ([0.00145, 0.00961], [0.00146, 0.00963], (0.00145, 0.00963)),
], ids=["fall lower", "rise lower"])
def test_capacitance_range_spans_both_edges(rise, fall, span):
    found = datasheet.capacitance_range(Pin(rise_capacitance_range=rise, fall_capacitance_range=fall), "D")
    assert found == pytest.approx(span)


@pytest.mark.parametrize("pin", [Pin(rise_capacitance_range=[0.001, 0.009]),
                                 Pin(rise_capacitance_range=[0.001], fall_capacitance_range=[0.001, 0.009])],
                         ids=["one edge", "one number"])
def test_a_garbled_capacitance_range_fails(pin):
    with pytest.raises(datasheet.DatasheetError, match="capacitance_range"):
        datasheet.capacitance_range(pin, "D")


def test_a_pin_without_ranges_has_none():
    assert datasheet.capacitance_range(Pin(capacitance=0.0065), "A") is None
