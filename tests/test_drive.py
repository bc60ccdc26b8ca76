import math

import pytest

from andrive.char import drive
from andrive.layout.rules import kit_root

IO_LIBERTY = "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
PAD_PIN = "pad"
PF = 1e-12

# sg13g2_io documentation, section 1.4.3: max_capacitance and index_2 range in pF
DOCUMENTED = {
    "sg13g2_IOPadOut4mA": (1.11, (1, 10)),
    "sg13g2_IOPadOut16mA": (4.21, (1, 15)),
    "sg13g2_IOPadOut30mA": (4.53, (2, 30)),
}

SMALL = """library (small) {
  capacitive_load_unit (1, pf);
  lu_table_template (load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("1, 4, 10");
  }
  cell (out) {
    pin (pad) {
      direction : output;
      max_capacitance : 3.5;
      timing () {
        related_pin : "a";
        cell_rise (load) {
          index_1 ("0.1, 1");
          index_2 ("1, 5, 10");
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (load) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"""


# worked example
# Each documented figure is rounded to the last digit it shows, so it is matched to half a unit of
# that digit. 3.3 V / 2.3 mA is 1434.8 ohm, 2.5 % above the documented 1.4 kohm.
@pytest.mark.parametrize("sink_current, documented, digit", [
    (2.3e-3, 1.4e3, 100),
    (9.3e-3, 355, 1),
    (17.4e-3, 190, 1),
])
def test_output_resistance_of_worked_example(sink_current, documented, digit):
    assert drive.output_resistance(3.3, sink_current) == pytest.approx(documented, abs=digit / 2)


def test_vol_of_worked_example():
    assert drive.vol_estimate(3.3, 1400, 10e3) == pytest.approx(0.41, abs=0.005)


def test_rise_time_of_worked_example():
    assert drive.rise_time_estimate(5e-12, 3.3, 2.3e-3) == pytest.approx(7.2e-9, abs=0.05e-9)


def test_vol_hand_is_the_same_divider():
    assert drive.vol_hand(3.3, 1400, 10e3) == drive.vol_estimate(3.3, 1400, 10e3)


def test_on_resistance():
    assert drive.on_resistance(0.1, 1e-3) == pytest.approx(100)


# rejected inputs, each naming the argument
@pytest.mark.parametrize("name, args, argument", [
    ("output_resistance", (3.3, 0.0), "sink_current"),
    ("output_resistance", (-3.3, 2.3e-3), "vdd"),
    ("output_resistance", (3.3, math.nan), "sink_current"),
    ("output_resistance", (math.inf, 2.3e-3), "vdd"),
    ("output_resistance", ("3.3", 2.3e-3), "vdd"),
    ("vol_estimate", (3.3, 0.0, 10e3), "rout"),
    ("vol_estimate", (3.3, 1400.0, -10e3), "rload"),
    ("vol_estimate", (math.nan, 1400.0, 10e3), "vdd"),
    ("vol_estimate", (3.3, math.inf, 10e3), "rout"),
    ("vol_estimate", (3.3, 1400.0, None), "rload"),
    ("vol_hand", (0.0, 100.0, 10e3), "vdd"),
    ("vol_hand", (3.3, -100.0, 10e3), "ron"),
    ("vol_hand", (3.3, 100.0, math.nan), "rload"),
    ("vol_hand", (-math.inf, 100.0, 10e3), "vdd"),
    ("vol_hand", (3.3, True, 10e3), "ron"),
    ("rise_time_estimate", (0.0, 3.3, 2.3e-3), "capacitance"),
    ("rise_time_estimate", (5e-12, -3.3, 2.3e-3), "swing"),
    ("rise_time_estimate", (5e-12, 3.3, math.nan), "current"),
    ("rise_time_estimate", (math.inf, 3.3, 2.3e-3), "capacitance"),
    ("rise_time_estimate", (5e-12, "3.3 V", 2.3e-3), "swing"),
    ("on_resistance", (0.1, 0.0), "current"),
    ("on_resistance", (-0.1, 1e-3), "drain_voltage"),
    ("on_resistance", (math.nan, 1e-3), "drain_voltage"),
    ("on_resistance", (0.1, -math.inf), "current"),
    ("on_resistance", ([0.1], 1e-3), "drain_voltage"),
    ("within", (math.nan, 1.0, 0.1), "measured"),
    ("within", (1.0, 0.0, 0.1), "reference"),
    ("within", (1.0, math.inf, 0.1), "reference"),
    ("within", (1.0, 1.0, -0.1), "tolerance"),
    ("within", (1.0, 1.0, 1.0), "tolerance"),
    ("within", (1.0, 1.0, "0.1"), "tolerance"),
])
def test_rejected(name, args, argument):
    with pytest.raises(ValueError, match=rf"\b{argument}\b"):
        getattr(drive, name)(*args)


# limits: one argument tiny passes, the same argument at zero fails
@pytest.mark.parametrize("name, args, position", [
    ("output_resistance", (3.3, 1e-15), 1),
    ("vol_estimate", (3.3, 1e-9, 10e3), 1),
    ("vol_hand", (3.3, 100.0, 1e-9), 2),
    ("rise_time_estimate", (1e-18, 3.3, 2.3e-3), 0),
    ("on_resistance", (1e-9, 1e-3), 0),
])
def test_limit_at_zero(name, args, position):
    function = getattr(drive, name)
    assert 0 < function(*args) < math.inf
    at_zero = list(args)
    at_zero[position] = 0.0
    with pytest.raises(ValueError, match="must be positive"):
        function(*at_zero)


def test_overflowing_quotient_is_rejected():
    with pytest.raises(ValueError, match="out of range"):
        drive.output_resistance(3.3, math.ulp(0.0))


@pytest.mark.parametrize("tolerance, accepted", [
    (0.0, True),
    (-math.ulp(0.0), False),
    (math.nextafter(1.0, 0.0), True),
    (1.0, False),
])
def test_within_tolerance_limits(tolerance, accepted):
    if accepted:
        assert drive.within(1.0, 1.0, tolerance)
    else:
        with pytest.raises(ValueError, match="tolerance"):
            drive.within(1.0, 1.0, tolerance)


def test_within_tiny_reference():
    assert drive.within(math.ulp(0.0), math.ulp(0.0), 0.0)


# 0.25 of 8 is exactly 2, so the band edges 6 and 10 are exact
@pytest.mark.parametrize("measured, reference, expected", [
    (10.0, 8.0, True),
    (math.nextafter(10.0, 0.0), 8.0, True),
    (math.nextafter(10.0, math.inf), 8.0, False),
    (6.0, 8.0, True),
    (math.nextafter(6.0, math.inf), 8.0, True),
    (math.nextafter(6.0, 0.0), 8.0, False),
    (-6.0, -8.0, True),
    (math.nextafter(-6.0, -math.inf), -8.0, True),
    (math.nextafter(-6.0, 0.0), -8.0, False),
    (-10.0, -8.0, True),
    (math.nextafter(-10.0, 0.0), -8.0, True),
    (math.nextafter(-10.0, -math.inf), -8.0, False),
])
def test_within_band_edges(measured, reference, expected):
    assert drive.within(measured, reference, 0.25) is expected


# kit read-back
@pytest.fixture(scope="module")
def kit_drive():
    path = kit_root() / IO_LIBERTY
    return {cell: drive.read_pad_drive(path, cell, PAD_PIN) for cell in DOCUMENTED}


# read back for the report only; the project takes no limit from these figures
@pytest.mark.parametrize("cell", DOCUMENTED)
def test_kit_max_capacitance_matches_document(kit_drive, cell):
    max_capacitance, _ = kit_drive[cell]
    assert round(max_capacitance / PF, 2) == DOCUMENTED[cell][0]


@pytest.mark.parametrize("cell", DOCUMENTED)
def test_kit_index_2_bounds_match_document(kit_drive, cell):
    _, (low, high) = kit_drive[cell]
    assert (low / PF, high / PF) == pytest.approx(DOCUMENTED[cell][1])


# read-back function on small files
@pytest.mark.parametrize("unit, farad", [("pf", 1e-12), ("ff", 1e-15)])
def test_read_small_file(tmp_path, unit, farad):
    path = tmp_path / "small.lib"
    path.write_text(SMALL.replace("(1, pf)", f"(1, {unit})"))
    max_capacitance, (low, high) = drive.read_pad_drive(path, "out", "pad")
    assert max_capacitance == pytest.approx(3.5 * farad)
    assert (low, high) == pytest.approx((1 * farad, 10 * farad))


def test_missing_liberty_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        drive.read_pad_drive(tmp_path / "absent.lib", "out", "pad")


@pytest.mark.parametrize("text", [
    SMALL[:len(SMALL) // 2],
    "this is no Liberty file\n",
    "",
    SMALL + SMALL,
])
def test_garbled_liberty_file(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match="cannot be parsed"):
        drive.read_pad_drive(path, "out", "pad")


def test_liberty_file_not_text(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) {\xff\xfe}\n")
    with pytest.raises(ValueError, match="not text"):
        drive.read_pad_drive(path, "out", "pad")


@pytest.mark.parametrize("old, new, cell, pin, message", [
    ("", "", "absent", "pad", "cell absent is missing"),
    ("", "", "out", "absent", "pin absent is missing"),
    ("max_capacitance : 3.5;", "", "out", "pad", "max_capacitance is missing"),
    ("max_capacitance : 3.5;", "max_capacitance : -3.5;", "out", "pad", "must be positive"),
    ('index_2 ("1, 4, 10");', "", "out", "pad", "index_2 of cell_fall .* is missing"),
    ('index_2 ("1, 5, 10");', 'index_2 ("1, x, 10");', "out", "pad", "not a list of numbers"),
    ('index_2 ("1, 5, 10");', 'index_2 ("2, 5, 10");', "out", "pad", "disagree on index_2"),
    ("cell_rise (load)", "cell_rise (elsewhere)", "out", "pad", "lu_table_template elsewhere is missing"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;", "out", "pad",
     "variable_2"),
    ("capacitive_load_unit (1, pf);", "", "out", "pad", "capacitive_load_unit"),
    ("timing ()", "internal_power ()", "out", "pad", "no timing table"),
])
def test_faulty_small_file(tmp_path, old, new, cell, pin, message):
    path = tmp_path / "faulty.lib"
    path.write_text(SMALL.replace(old, new) if old else SMALL)
    with pytest.raises(ValueError, match=message):
        drive.read_pad_drive(path, cell, pin)
