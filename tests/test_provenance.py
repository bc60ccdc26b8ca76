import re
from pathlib import Path

import pytest

from andrive.layout import provenance
from andrive.layout.provenance import KNOWN, MAPPING, NOT_MODELLED, READ, Mismatch, check
from andrive.layout.rules import RuleError, RuleTable

PACKAGE = Path(provenance.__file__).parent
READERS = ("template.py", "draw.py")
# r["X"], r['X'], rules["X"], t.rules["X"], r.values["X"], rules.values.get("X")
RULE_USE = re.compile(r"""\b(?:r|rules)(?:\.values)?(?:\[|\.get\()\s*(['"])([^'"]+)\1""")


def rules_read():
    found = {}
    for name in READERS:
        for match in RULE_USE.finditer((PACKAGE / name).read_text()):
            found.setdefault(match.group(2), set()).add(name)
    return found


@pytest.fixture(scope="module")
def kit():
    return RuleTable.from_kit()


@pytest.fixture(scope="module")
def tech():
    from c4m.pdk.ihpsg13g2.pdkmaster import tech
    return tech


class Changed:
    """A PDKMaster primitive (or any object) with some attributes given other values."""

    def __init__(self, original, **attributes):
        self._original = original
        self._attributes = attributes

    def __getattr__(self, name):
        if name in self._attributes:
            return self._attributes[name]
        return getattr(self._original, name)


class StandIn:
    """PDKMaster's technology with one primitive changed (or left out, when no attribute is given)."""

    def __init__(self, tech, name, **attributes):
        names = [prim.name for prim in tech.primitives]
        assert name in names
        self.primitives = [
            (Changed(prim, **attributes) if attributes else None) if prim.name == name else prim
            for prim in tech.primitives
        ]
        self.primitives = [prim for prim in self.primitives if prim is not None]


# READ against the source
def test_read_holds_every_rule_the_generators_read():
    found = rules_read()
    missing = {rule: sorted(files) for rule, files in found.items() if rule not in READ}
    assert not missing, f"rules read but not in provenance.READ: {missing}"


def test_read_holds_only_rules_the_generators_read():
    assert sorted(set(READ) - set(rules_read())) == []


def test_read_has_no_repeats():
    assert len(READ) == len(set(READ))


def test_rule_use_pattern():
    text = """r["NW_a"] r['Cnt_f'] t.rules["M1_a"] rules.values.get("M1_b") r.values['M1_c'] far["X_a"]"""
    assert [m.group(2) for m in RULE_USE.finditer(text)] == ["NW_a", "Cnt_f", "M1_a", "M1_b", "M1_c"]


# the tables
def test_every_compared_rule_has_a_mapping():
    assert set(provenance.compared()) <= set(MAPPING)
    assert set(provenance.compared()) == set(READ) | {known.rule for known in KNOWN}


def test_known_rules_are_unique():
    assert len({known.rule for known in KNOWN}) == len(KNOWN)


def test_not_modelled_rules_are_known():
    for rule, (what, reader) in MAPPING.items():
        if reader is None:
            assert provenance.KNOWN_BY_RULE[rule].pdkmaster == NOT_MODELLED, rule


def test_known_names_the_architecture_differences():
    by_rule = provenance.KNOWN_BY_RULE
    assert (by_rule["Gat_a4"].kit, by_rule["Gat_a4"].pdkmaster) == (0.40, 0.45)
    assert (by_rule["TV1_c"].kit, by_rule["TV1_c"].pdkmaster) == (0.10, 0.01)
    assert all(known.note for known in KNOWN)


def test_dotted():
    assert provenance.dotted("Gat_a4") == "Gat.a4"
    assert provenance.dotted("M1_c1") == "M1.c1"


# the kit against PDKMaster
def test_kit_against_pdkmaster_sees_every_known_difference(kit, tech):
    seen = check(kit, tech)
    assert [known.rule for known in seen] == [rule for rule in provenance.compared()
                                              if rule in provenance.KNOWN_BY_RULE]
    assert set(seen) == set(KNOWN)


def test_report_lists_every_known_difference(kit, tech):
    lines = provenance.report(check(kit, tech))
    text = "\n".join(lines)
    assert f"({len(KNOWN)})" in lines[0]
    for known in KNOWN:
        assert provenance.dotted(known.rule) in text


def test_check_kit(tech):
    assert set(provenance.check_kit(tech=tech)) == set(KNOWN)


@pytest.mark.parametrize("rule", [rule for rule in READ if rule not in provenance.KNOWN_BY_RULE])
def test_pdkmaster_agrees(kit, tech, rule):
    assert provenance.pdkmaster_value(tech, rule) == pytest.approx(kit[rule], abs=1e-6)


def test_listed_difference_passes(kit, tech):
    assert provenance.KNOWN_BY_RULE["Gat_a4"] in check(kit, tech)


def test_within_tolerance_passes(kit, tech):
    assert set(check(kit.replaced(M1_a=0.16 + 5e-7), tech)) == set(KNOWN)


def test_beyond_tolerance_fails(kit, tech):
    with pytest.raises(Mismatch, match=r"M1\.a"):
        check(kit.replaced(M1_a=0.16 + 5e-6), tech)


# unlisted differences, in both orders
def test_unlisted_kit_above_pdkmaster_fails(kit, tech):
    with pytest.raises(Mismatch) as error:
        check(kit.replaced(M1_a=0.17), tech)
    message = str(error.value)
    assert "M1.a" in message
    assert "kit 0.17" in message and "PDKMaster 0.16" in message
    assert "Metal1 min_width" in message
    assert "Gat.a4" not in message


def test_unlisted_pdkmaster_above_kit_fails(kit, tech):
    with pytest.raises(Mismatch) as error:
        check(kit, StandIn(tech, "Metal1", min_width=0.17))
    message = str(error.value)
    assert "M1.a" in message
    assert "kit 0.16" in message and "PDKMaster 0.17" in message


@pytest.mark.parametrize("rule", [rule for rule in READ if rule not in provenance.KNOWN_BY_RULE])
def test_every_unlisted_rule_is_compared(kit, tech, rule):
    value = round(kit[rule] + 0.01, 4)
    with pytest.raises(Mismatch) as error:
        check(kit.replaced(**{rule: value}), tech)
    assert provenance.dotted(rule) in str(error.value)
    assert f"kit {value:g}" in str(error.value)


def spacing_between(tech, first, second):
    return next(prim for prim in tech.primitives
                if getattr(prim, "primitives1", None)
                and [p.name for p in prim.primitives1] == [first]
                and [p.name for p in prim.primitives2] == [second])


def test_pdkmaster_spacing_change_fails(kit, tech):
    spacing = spacing_between(tech, "Cont", "Activ")
    with pytest.raises(Mismatch) as error:
        check(kit, StandIn(tech, spacing.name, min_space=0.12))
    assert "Cnt.e: kit 0.14" in str(error.value) and "PDKMaster 0.12" in str(error.value)


def test_pdkmaster_device_change_fails(kit, tech):
    nmos = tech.primitives["sg13g2_hv_nmos"]
    with pytest.raises(Mismatch) as error:
        check(kit, StandIn(tech, "sg13g2_hv_nmos", computed=Changed(nmos.computed, min_l=0.5)))
    assert "Gat.a3: kit 0.45" in str(error.value) and "PDKMaster 0.5" in str(error.value)


# listed differences that moved
def test_listed_difference_with_other_kit_value_fails(kit, tech):
    with pytest.raises(Mismatch) as error:
        check(kit.replaced(Gat_a4=0.35), tech)
    message = str(error.value)
    assert "Gat.a4: kit 0.35" in message and "PDKMaster 0.45" in message
    assert "lists kit 0.4" in message


def test_listed_not_modelled_with_other_kit_value_fails(kit, tech):
    with pytest.raises(Mismatch, match=r"Cnt\.g1: kit 0\.1 .*PDKMaster not modelled"):
        check(kit.replaced(Cnt_g1=0.10), tech)


def test_listed_difference_with_other_pdkmaster_value_fails(kit, tech):
    spacing = spacing_between(tech, "Activ", "pSD")
    with pytest.raises(Mismatch) as error:
        check(kit.replaced(pSD_d=0.20), StandIn(tech, spacing.name, min_space=0.20))
    message = str(error.value)
    assert "pSD.d1: kit 0.03" in message and "PDKMaster 0.2" in message and "lists kit 0.03, PDKMaster 0.18" in message
    assert "pSD.d:" not in message


def test_listed_difference_gone_fails(kit, tech):
    pmos = tech.primitives["sg13g2_hv_pmos"]
    with pytest.raises(Mismatch, match=r"Gat\.a4: kit 0\.4 .*PDKMaster 0\.4 .*agree now"):
        check(kit, StandIn(tech, "sg13g2_hv_pmos", computed=Changed(pmos.computed, min_l=0.40)))


def test_listed_difference_gone_from_kit_side_fails(kit, tech):
    with pytest.raises(Mismatch, match=r"Gat\.a4: kit 0\.45 .*agree now"):
        check(kit.replaced(Gat_a4=0.45), tech)


def test_outside_range_listed_difference_is_checked(kit, tech):
    with pytest.raises(Mismatch, match=r"TV1\.c: kit 0\.2"):
        check(kit.replaced(TV1_c=0.2), tech)


# failures that are not differences
def test_every_problem_is_in_one_message(kit, tech):
    with pytest.raises(Mismatch) as error:
        check(kit.replaced(M1_a=0.17, Act_b=0.25), tech)
    assert "M1.a" in str(error.value) and "Act.b" in str(error.value)


def test_bad_kit_value_names_the_rule(kit, tech):
    with pytest.raises(RuleError, match=r"\bCnt_a\b"):
        check(kit.replaced(Cnt_a="No value"), tech)


def test_missing_kit_rule_names_the_rule(kit, tech):
    values = dict(kit.values)
    del values["NW_d1"]
    with pytest.raises(RuleError, match=r"\bNW_d1\b"):
        check(RuleTable(values, source="a table without NW_d1"), tech)


def test_pdkmaster_without_a_primitive(kit, tech):
    with pytest.raises(Mismatch, match=r"TGO\.a: PDKMaster's .* cannot be read"):
        check(kit, StandIn(tech, "Activ"))


def test_pdkmaster_value_not_a_number(kit, tech):
    with pytest.raises(Mismatch, match=r"M1\.a: PDKMaster's Metal1 min_width is not a number"):
        check(kit, StandIn(tech, "Metal1", min_width="0.16"))


def test_doc_lists_every_known_difference():
    text = (PACKAGE.parents[1] / "doc" / "provenance.rst").read_text().split("Drawing paths")[0]
    rows = dict((rule, (kit, pdk)) for rule, kit, pdk in re.findall(
        r"\* - (\S+)\s*\n\s*- ([^\n]+?)\s*\n\s*- ([^\n]+?)\s*\n", text))
    rows.pop("Rule")
    assert set(rows) == {provenance.dotted(known.rule) for known in KNOWN}
    for known in KNOWN:
        kit, pdk = rows[provenance.dotted(known.rule)]
        assert float(kit) == known.kit
        assert (pdk if known.pdkmaster == NOT_MODELLED else float(pdk)) == known.pdkmaster
