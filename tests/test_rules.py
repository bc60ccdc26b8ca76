import math
from pathlib import Path

import pytest

from andrive.layout.rules import KIT, RULE_FILE, RuleError, RuleTable

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return RuleTable.from_kit()


@pytest.fixture(scope="module")
def values():
    # loading succeeds whatever the entries hold: a value is checked only when it is asked for
    return RuleTable.from_file(CASES / "rules_values.json")


# the kit's own table
def test_kit_loads_from_its_rule_value_file(kit):
    assert kit.source.endswith(RULE_FILE)
    assert KIT in kit.source
    assert kit["NW_a"] == pytest.approx(0.62)


def test_kit_zero_is_accepted(kit):
    assert kit["M1_c"] == 0.0


def test_kit_no_value_is_rejected_when_asked(kit):
    assert "LBE_h" in kit
    with pytest.raises(RuleError, match=r"\bLBE_h\b"):
        kit["LBE_h"]


def test_kit_missing_rule_names_it(kit):
    with pytest.raises(RuleError, match=r"\bNW_zz\b"):
        kit["NW_zz"]


# accepted values
@pytest.mark.parametrize("name, expected", [
    ("good", 0.21), ("whole", 4.0), ("zero", 0.0), ("zero_float", 0.0), ("negative_zero", 0.0),
])
def test_accepted(values, name, expected):
    value = values[name]
    assert isinstance(value, float)
    assert value == expected


# rejected values, each naming the rule
@pytest.mark.parametrize("name", [
    "negative", "text", "no_value", "flag_true", "flag_false", "null", "list", "nan", "infinite", "huge",
    "huge_whole",
])
def test_rejected_with_rule_name(values, name):
    with pytest.raises(RuleError) as error:
        values[name]
    assert name in str(error.value)
    assert "rules_values.json" in str(error.value)


def test_nan_really_is_nan_in_the_file(values):
    assert math.isnan(values.values["nan"])


def test_missing_rule_with_rule_name(values):
    with pytest.raises(RuleError, match=r"rule absent_rule is missing"):
        values["absent_rule"]


def test_contains_says_present_not_valid(values):
    assert "no_value" in values
    assert "absent_rule" not in values


def test_replaced_is_a_copy(values):
    changed = values.replaced(good=0.3, negative=0.1)
    assert changed["good"] == 0.3
    assert changed["negative"] == 0.1
    assert values["good"] == 0.21
    with pytest.raises(RuleError):
        values["negative"]
    assert "good" in changed.source and "negative" in changed.source


def test_replaced_values_are_checked_on_reading(values):
    changed = values.replaced(good="wide")
    with pytest.raises(RuleError, match=r"\bgood\b"):
        changed["good"]


def test_table_from_values():
    table = RuleTable({"a": 1, "b": -1}, source="here")
    assert table["a"] == 1.0
    with pytest.raises(RuleError, match=r"rule b .* in here"):
        table["b"]


# rule-value files that fail to load
def test_file_that_does_not_exist():
    path = CASES / "rules_absent.json"
    assert not path.exists()
    with pytest.raises(RuleError, match="does not exist") as error:
        RuleTable.from_file(path)
    assert "rules_absent.json" in str(error.value)


def test_folder_is_not_a_file():
    with pytest.raises(RuleError, match="does not exist"):
        RuleTable.from_file(CASES)


@pytest.mark.parametrize("name", ["rules_not_json.json", "rules_empty.json", "rules_not_utf8.json"])
def test_file_that_is_not_json(name):
    with pytest.raises(RuleError, match="is not JSON") as error:
        RuleTable.from_file(CASES / name)
    assert name in str(error.value)


@pytest.mark.parametrize("name", ["rules_no_table.json", "rules_table_list.json", "rules_top_list.json"])
def test_file_without_drc_rules(name):
    with pytest.raises(RuleError, match="has no drc_rules table") as error:
        RuleTable.from_file(CASES / name)
    assert name in str(error.value)


# kits
def test_unknown_kit_names_the_kit():
    with pytest.raises(RuleError, match=r"kit 'nokit' not found") as error:
        RuleTable.from_kit("nokit")
    assert "nokit" in str(error.value)


def test_unknown_kit_under_given_root(tmp_path):
    with pytest.raises(RuleError, match=r"kit 'nokit' not found under") as error:
        RuleTable.from_kit("nokit", pdk_root=tmp_path)
    assert str(tmp_path) in str(error.value)


def test_pdk_root_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match=str(tmp_path)):
        RuleTable.from_kit()


def test_kit_without_rule_value_file(tmp_path):
    (tmp_path / "emptykit").mkdir()
    with pytest.raises(RuleError, match="does not exist") as error:
        RuleTable.from_kit("emptykit", pdk_root=tmp_path)
    assert "emptykit" in str(error.value)
