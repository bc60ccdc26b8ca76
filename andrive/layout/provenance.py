"""Where the rule values come from, and how they compare with PDKMaster's technology for the kit.

The generators take every rule value from the kit's KLayout rule-value file (andrive.layout.rules). PDKMaster's
technology for the kit (package c4m-pdk-ihpsg13g2, ``c4m.pdk.ihpsg13g2.pdkmaster.tech``) is an independent
reading of the same rules; check() compares the two for every rule the generators read (READ), from the
front end to Metal1/Metal2, and for any rule KNOWN lists beyond those. The differences known and accepted
are listed in KNOWN; the kit's value is the one used. Any other difference, or a listed one whose values have moved, raises Mismatch.
"""
import math
from dataclasses import dataclass

TOLERANCE = 1e-6
NOT_MODELLED = "not modelled"

# Every rule that andrive/layout/template.py and andrive/layout/draw.py read as r["..."]; tests/test_provenance.py fails
# when the two disagree. draw.py reads none: it takes its values from the template.
READ = (
    "Act_b",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "Gat_a3", "Gat_a4", "Gat_c",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr",
    "Mn_a", "Mn_b", "Mn_c",
    "NW_c1", "NW_d1", "NW_e1",
    "TGO_a", "TGO_c", "TGO_f",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i1", "pSD_j1",
    "V1_a", "V1_c", "V1_c1",
)


class Mismatch(Exception):
    """The kit's rule values and PDKMaster's differ in a way that KNOWN does not list."""


@dataclass(frozen=True)
class Known:
    rule: str        # key in the kit's drc_rules table
    kit: float       # the kit's value, the one the generators use
    pdkmaster: object  # PDKMaster's value, or NOT_MODELLED
    note: str


KNOWN = (
    Known("Gat_a4", 0.40, 0.45,
          "PDKMaster has one minimum length for the thick-oxide gate and gives the NFET's 0.45 um to "
          "sg13g2_hv_pmos too. The template draws the larger of Gat.a3 and Gat.a4 in either case."),
    Known("Cnt_g1", 0.09, NOT_MODELLED, "PDKMaster has no pSD space to Cont on nSD-Activ."),
    Known("Cnt_g2", 0.09, NOT_MODELLED, "PDKMaster has no pSD overlap of Cont on pSD-Activ."),
    Known("pSD_d1", 0.03, 0.18,
          "PDKMaster has one pSD space to Activ, 0.18 um (pSD.d), which it applies in NWell too. Its 0.03 um "
          "labelled pSD.d1 is an NWell enclosure of Activ that binds no Activ here."),
    Known("TV1_c", 0.10, 0.01,
          "Metal5 enclosure of TopVia1. It lies outside the front end to Metal2 and is listed because the "
          "architecture names it."),
)
KNOWN_BY_RULE = {known.rule: known for known in KNOWN}


def dotted(rule):
    """The kit's rule-table key as the rule manual names it: Gat_a4 -> Gat.a4."""
    return rule.replace("_", ".", 1)


# PDKMaster is read by primitive name and duck typing, so a stand-in with a .primitives iterable will do.
def _prims(tech):
    return {prim.name: prim for prim in tech.primitives}


def _prim(tech, name):
    prims = _prims(tech)
    if name not in prims:
        raise LookupError(f"no primitive {name}")
    return prims[name]


def _by_name(items, name):
    for index, item in enumerate(items):
        if item.name == name:
            return index
    raise LookupError(f"no {name} among {[item.name for item in items]}")


def _keyed(mapping, name):
    for key, value in mapping.items():
        if key.name == name:
            return value
    raise LookupError(f"no {name} among {[key.name for key in mapping]}")


def _single(value):
    """An Enclosure (or a one-element tuple of them) as one number; an asymmetric one has no single value."""
    if isinstance(value, (tuple, list)):
        if len(value) != 1:
            raise LookupError(f"{len(value)} values where one was expected")
        value = value[0]
    if hasattr(value, "is_assymetric"):
        if value.is_assymetric:
            raise LookupError(f"asymmetric enclosure {value!r}")
        return value.first
    return value


def _spacing(tech, first, second):
    found = []
    for prim in tech.primitives:
        one, two = getattr(prim, "primitives1", None), getattr(prim, "primitives2", None)
        if not one or not two:
            continue
        names1, names2 = {p.name for p in one}, {p.name for p in two}
        if (first in names1 and second in names2) or (second in names1 and first in names2):
            found.append(prim.min_space)
    if len(found) != 1:
        raise LookupError(f"{len(found)} spacings between {first} and {second}")
    return found[0]


def _activ_implant(tech, attribute):
    activ = _prim(tech, "Activ")
    return _single(getattr(activ, attribute)[_by_name(activ.implant, "pSD")])


def _activ_oxide(tech):
    activ = _prim(tech, "Activ")
    return _single(activ.min_oxide_enclosure[_by_name(activ.oxide, "ThickGateOx")])


def _gate_oxide(tech):
    return _prim(tech, "sg13g2_hv_nmos").gate.min_gateoxide_enclosure.max()


def _activ_oxide_well(tech):
    activ = _prim(tech, "Activ")
    encs = _keyed(activ.min_well_enclosure4oxide, "ThickGateOx")
    return _single(encs[_by_name(activ.well, "NWell")])


def _activ_oxide_substrate(tech):
    return _single(_keyed(_prim(tech, "Activ").min_substrate_enclosure4oxide, "ThickGateOx"))


def _cont_bottom(tech, layer):
    cont = _prim(tech, "Cont")
    return _single(cont.min_bottom_enclosure[_by_name(cont.bottom, layer)])


def _cont_endcap(tech):
    cont = _prim(tech, "Cont")
    enclosure = cont.min_top_enclosure[_by_name(cont.top, "Metal1")]
    return enclosure.max()


def _cont_side(tech):
    cont = _prim(tech, "Cont")
    enclosure = cont.min_top_enclosure[_by_name(cont.top, "Metal1")]
    return enclosure.min()


def _via_enclosure(tech, layer, bottom, side):
    via = _prim(tech, "Via1")
    enclosures = via.min_bottom_enclosure if bottom else via.min_top_enclosure
    enclosure = enclosures[_by_name(via.bottom if bottom else via.top, layer)]
    return enclosure.min() if side else enclosure.max()


def _space_table(tech, metal, width, length):
    for (w, l), space in _prim(tech, metal).space_table:
        if abs(w - width) <= TOLERANCE and abs(l - length) <= TOLERANCE:
            return space
    raise LookupError(f"no {metal} space_table row for width {width} and length {length}")


def _narrowest_row(tech, metal):
    rows = _prim(tech, metal).space_table
    if not rows:
        raise LookupError(f"{metal} has no space_table")
    return min(rows)[0]


def _mosfet(tech, name, attribute):
    return _single(getattr(_prim(tech, name).computed, attribute))


# How PDKMaster expresses each rule: (what, reader). A reader of None means PDKMaster has no such value.
MAPPING = {
    "Act_b": ("Activ min_space", lambda tech: _prim(tech, "Activ").min_space),
    "Cnt_a": ("Cont width", lambda tech: _prim(tech, "Cont").width),
    "Cnt_b": ("Cont min_space", lambda tech: _prim(tech, "Cont").min_space),
    "Cnt_c": ("Cont min_bottom_enclosure of Activ", lambda tech: _cont_bottom(tech, "Activ")),
    "Cnt_d": ("Cont min_bottom_enclosure of GatPoly", lambda tech: _cont_bottom(tech, "GatPoly")),
    "Cnt_e": ("Spacing(Cont, Activ)", lambda tech: _spacing(tech, "Cont", "Activ")),
    "Cnt_f": ("sg13g2_hv_nmos min_contactgate_space (hvmosgate; also Spacing(Cont, GatPoly))",
              lambda tech: _mosfet(tech, "sg13g2_hv_nmos", "min_contactgate_space")),
    "Cnt_g1": ("no pSD space to Cont on nSD-Activ", None),
    "Cnt_g2": ("no pSD overlap of Cont on pSD-Activ", None),
    "Gat_a3": ("sg13g2_hv_nmos min_l", lambda tech: _mosfet(tech, "sg13g2_hv_nmos", "min_l")),
    "Gat_a4": ("sg13g2_hv_pmos min_l", lambda tech: _mosfet(tech, "sg13g2_hv_pmos", "min_l")),
    "Gat_c": ("sg13g2_hv_nmos min_polyactive_extension (hvmosgate)",
              lambda tech: _mosfet(tech, "sg13g2_hv_nmos", "min_polyactive_extension")),
    "M1_a": ("Metal1 min_width", lambda tech: _prim(tech, "Metal1").min_width),
    "M1_b": ("Metal1 min_space", lambda tech: _prim(tech, "Metal1").min_space),
    "M1_c": ("Cont min_top_enclosure of Metal1, smaller side", _cont_side),
    "M1_c1": ("Cont min_top_enclosure of Metal1, larger side", _cont_endcap),
    "M1_d": ("Metal1 min_area", lambda tech: _prim(tech, "Metal1").min_area),
    "M1_e": ("Metal1 space_table row for width 0.3 and length 1.0",
             lambda tech: _space_table(tech, "Metal1", 0.3, 1.0)),
    "M1_e_w": ("Metal1 space_table, width of its narrowest row", lambda tech: _narrowest_row(tech, "Metal1")[0]),
    "M1_e_cr": ("Metal1 space_table, run length of its narrowest row",
                lambda tech: _narrowest_row(tech, "Metal1")[1]),
    "Mn_a": ("Metal2 min_width", lambda tech: _prim(tech, "Metal2").min_width),
    "Mn_b": ("Metal2 min_space", lambda tech: _prim(tech, "Metal2").min_space),
    "Mn_c": ("Via1 min_top_enclosure of Metal2, smaller side",
             lambda tech: _via_enclosure(tech, "Metal2", bottom=False, side=True)),
    "NW_c1": ("Activ min_well_enclosure4oxide[ThickGateOx] for NWell", _activ_oxide_well),
    "NW_d1": ("Activ min_substrate_enclosure4oxide[ThickGateOx]", _activ_oxide_substrate),
    "NW_e1": ("Activ min_well_enclosure4oxide[ThickGateOx] for NWell (binds every Activ in the oxide, "
              "the NWell tie too; shared with NW.c1)", _activ_oxide_well),
    "TGO_a": ("Activ min_oxide_enclosure for ThickGateOx", _activ_oxide),
    "TGO_c": ("gate of sg13g2_hv_nmos min_gateoxide_enclosure, larger side", _gate_oxide),
    "TGO_f": ("ThickGateOx min_width", lambda tech: _prim(tech, "ThickGateOx").min_width),
    "pSD_a": ("pSD min_width", lambda tech: _prim(tech, "pSD").min_width),
    "pSD_b": ("pSD min_space", lambda tech: _prim(tech, "pSD").min_space),
    "pSD_c": ("Activ min_implant_enclosure for pSD",
              lambda tech: _activ_implant(tech, "min_implant_enclosure")),
    "pSD_c1": ("Activ min_implant_enclosure_same_type for pSD (Activ in the p substrate)",
               lambda tech: _activ_implant(tech, "min_implant_enclosure_same_type")),
    "pSD_d": ("Spacing(Activ, pSD)", lambda tech: _spacing(tech, "Activ", "pSD")),
    "pSD_d1": ("Spacing(Activ, pSD), which binds N+Activ in NWell too", lambda tech: _spacing(tech, "Activ", "pSD")),
    "pSD_i1": ("sg13g2_hv_pmos min_gateimplant_enclosure",
               lambda tech: _single(_prim(tech, "sg13g2_hv_pmos").min_gateimplant_enclosure)),
    "pSD_j1": ("Spacing(gate of sg13g2_hv_nmos, pSD)",
               lambda tech: _spacing(tech, "gate:mosfet:sg13g2_hv_nmos", "pSD")),
    "V1_a": ("Via1 width", lambda tech: _prim(tech, "Via1").width),
    "V1_c": ("Via1 min_bottom_enclosure of Metal1, smaller side",
             lambda tech: _via_enclosure(tech, "Metal1", bottom=True, side=True)),
    "V1_c1": ("Via1 min_bottom_enclosure of Metal1, larger side",
              lambda tech: _via_enclosure(tech, "Metal1", bottom=True, side=False)),
    "TV1_c": ("TopVia1 min_bottom_enclosure",
              lambda tech: _single(_prim(tech, "TopVia1").min_bottom_enclosure)),
}


def compared():
    """The rules check() compares: READ, then any rule KNOWN lists beyond it (TV1_c)."""
    return READ + tuple(known.rule for known in KNOWN if known.rule not in READ)


def pdkmaster_value(tech, rule):
    """PDKMaster's value for a kit rule, or NOT_MODELLED."""
    what, reader = MAPPING[rule]
    if reader is None:
        return NOT_MODELLED
    try:
        value = reader(tech)
    except (LookupError, AttributeError, TypeError) as error:
        raise Mismatch(f"{dotted(rule)}: PDKMaster's {what} cannot be read: {error}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Mismatch(f"{dotted(rule)}: PDKMaster's {what} is not a number: {value!r}")
    return float(value)


def _same(one, other):
    if one == NOT_MODELLED or other == NOT_MODELLED:
        return one == other
    return abs(one - other) <= TOLERANCE


def _show(value):
    return value if value == NOT_MODELLED else f"{value:g}"


def check(rules, tech):
    """Compare the kit's rule table with PDKMaster's technology for every rule in compared().

    Returns the KNOWN entries seen, for the build to print. Raises Mismatch, naming both values, for any
    difference KNOWN does not list, for a listed one whose kit or PDKMaster value is not the listed one, and
    for a listed one that is gone (KNOWN must then lose the entry).
    """
    seen, problems = [], []
    for rule in compared():
        kit = rules[rule]
        what = MAPPING[rule][0]
        try:
            pdk = pdkmaster_value(tech, rule)
        except Mismatch as error:
            problems.append(str(error))
            continue
        known = KNOWN_BY_RULE.get(rule)
        both = f"kit {_show(kit)} ({rules.source}), PDKMaster {_show(pdk)} ({what})"
        if known is None:
            if not _same(kit, pdk):
                problems.append(f"{dotted(rule)}: {both}; not a known difference (provenance.KNOWN)")
        elif _same(kit, pdk):
            problems.append(f"{dotted(rule)}: {both} agree now; provenance.KNOWN still lists kit "
                            f"{_show(known.kit)}, PDKMaster {_show(known.pdkmaster)}")
        elif not _same(kit, known.kit) or not _same(pdk, known.pdkmaster):
            problems.append(f"{dotted(rule)}: {both}; provenance.KNOWN lists kit {_show(known.kit)}, "
                            f"PDKMaster {_show(known.pdkmaster)}")
        else:
            seen.append(known)
    if problems:
        raise Mismatch("rule values differ from PDKMaster's:\n  " + "\n  ".join(problems))
    return seen


def report(seen):
    """Lines for the build to print: one per known difference seen."""
    lines = [f"known differences from PDKMaster ({len(seen)}), the kit's value is used:"]
    for known in seen:
        lines.append(f"  {dotted(known.rule)}: kit {_show(known.kit)}, PDKMaster {_show(known.pdkmaster)}: "
                     f"{known.note}")
    return lines


def pdkmaster_tech():
    from c4m.pdk.ihpsg13g2.pdkmaster import tech
    return tech


def check_kit(kit=None, pdk_root=None, tech=None):
    """check() for the installed kit and PDKMaster's technology."""
    from andrive.layout.rules import KIT, RuleTable
    rules = RuleTable.from_kit(kit or KIT, pdk_root)
    return check(rules, tech if tech is not None else pdkmaster_tech())


if __name__ == "__main__":
    print("\n".join(report(check_kit())))
