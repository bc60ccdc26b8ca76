import math
import re
from dataclasses import dataclass, field

from andrive.rules import RuleError, RuleTable, kit_root

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
GRID = 0.005


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def snap_down(value):
    return round(math.floor(round(value / GRID, 6)) * GRID, 4)


def lef_pitch(text, layer):
    match = re.search(rf"LAYER\s+{layer}\s*\n(.*?)END\s+{layer}", text, re.S)
    if not match:
        raise RuleError(f"layer {layer} is missing from the technology LEF")
    pitch = re.search(r"PITCH\s+([0-9.]+)", match.group(1))
    if not pitch:
        raise RuleError(f"layer {layer} of the technology LEF has no PITCH")
    return float(pitch.group(1))


@dataclass
class Value:
    name: str
    value: float
    bound_by: str
    meaning: str


@dataclass
class Template:
    rules: RuleTable
    site_width: float
    track: float
    n_width: float
    p_width: float
    values: dict = field(default_factory=dict)

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name].value
        raise AttributeError(name)

    def set(self, name, value, bound_by, meaning):
        self.values[name] = Value(name, round(value, 4), bound_by, meaning)
        return self.values[name].value


def build(rules, site_width, track, n_width, p_width, tracks=None):
    r = rules
    t = Template(rules, site_width, track, n_width, p_width)
    t.set("site_width", site_width, "Metal2 PITCH of the technology LEF", "width of hvsite")
    t.set("track", track, "Metal1 PITCH of the technology LEF", "Metal1 track pitch")

    # devices and contacts
    length = t.set("gate_length", max(r["Gat_a3"], r["Gat_a4"]), "Gat.a3, Gat.a4",
                   "drawn L of sg13_hv_nmos and sg13_hv_pmos")
    contact = t.set("contact", r["Cnt_a"], "Cnt.a", "contact size")
    t.set("contact_pitch", r["Cnt_a"] + r["Cnt_b"], "Cnt.a, Cnt.b", "contact pitch in a column or a tie")
    t.set("contact_enclosure", r["Cnt_c"], "Cnt.c", "Activ enclosure of a contact")
    t.set("metal_endcap", r["M1_c1"], "M1.c1", "Metal1 end enclosure of a contact")
    t.set("gate_endcap", r["Gat_c"], "Gat.c", "GatPoly past Activ")

    # columns on the Metal2 grid
    pitch = t.set("column_pitch", site_width, "Metal2 pitch",
                  "distance between a diffusion column and a gate column")
    spacing = pitch - length / 2 - contact / 2
    if spacing < r["Cnt_f"]:
        raise RuleError(f"contact to gate {spacing:.3f} um is below Cnt.f {r['Cnt_f']}")
    reach = contact / 2 + r["Cnt_c"]
    nudge = t.set("end_nudge", snap_up(max(0.0, r["Act_b"] / 2 - (pitch / 2 - reach))), "Act.b, Cnt.c",
                  "inward shift of the contact column at each end of an Activ island")
    if spacing - nudge < r["Cnt_f"]:
        raise RuleError("the end shift breaks Cnt.f")
    t.set("activ_inset", pitch / 2 + nudge - reach, "Act.b", "Activ to the side edge of the cell")
    t.set("strap_width", snap_up(max(r["M1_a"], contact + 2 * (nudge + r["M1_c"]))), "M1.a, M1.c",
          "Metal1 strap on the grid over a contact column, which may lie off the grid by the end shift")

    # ties under the rails
    tie_low = t.set("tie_low", r["Act_b"] / 2, "Act.b", "tie Activ above the bottom edge, so flipped rows keep Act.b")
    tie_height = t.set("tie_height", contact + 2 * r["Cnt_c"], "Cnt.a, Cnt.c", "height of a tie Activ")
    tie_top = tie_low + tie_height
    tie_contact_top = tie_top - r["Cnt_c"]
    implant_tie = t.set("implant_tie", max(tie_top + r["pSD_c1"], tie_contact_top + r["Cnt_g2"]),
                        "pSD.c1, Cnt.g2", "top of pSD over the substrate tie")
    implant_tie_top = max(tie_top + r["pSD_d1"], tie_contact_top + r["Cnt_g1"])
    n_bottom = t.set("n_bottom", snap_up(max(implant_tie + r["pSD_j1"], tie_top + r["Act_b"],
                                            implant_tie + r["pSD_d"])),
                     "pSD.j1, pSD.d, Act.b", "bottom of the n-type Activ")
    rail = t.set("rail_width", snap_down(n_bottom + r["Cnt_c"] - r["M1_c1"] - r["M1_e"]),
                 "M1.e, M1.c1, Cnt.c", "Metal1 rail width inside the outline")
    if rail < tie_contact_top + r["M1_c1"]:
        raise RuleError("the rail does not cover the tie contacts")
    if rail < r["M1_a"]:
        raise RuleError("the rail is narrower than M1.a")
    top_margin = snap_up(implant_tie_top + r["pSD_i1"])
    if top_margin + r["Cnt_c"] - r["M1_c1"] - rail < r["M1_e"] - 1e-9:
        raise RuleError("a p-type drain strap would come closer than M1.e to the VDD rail")
    t.set("p_top_margin", top_margin, "pSD.i1, pSD.d1, Cnt.g1", "least distance from the p-type Activ to the top edge")

    # well edge and row height
    n_top = t.set("n_top", n_bottom + n_width, "the widest n-type finger of the catalogue",
                  "top of the n-type Activ, to which every n-type finger is aligned")
    well = t.set("well_edge", n_top + r["NW_d1"], "NW.d1", "bottom edge of NWell")
    p_bottom = t.set("p_bottom", well + r["NW_c1"], "NW.c1",
                     "bottom of the p-type Activ, to which every p-type finger is aligned")
    least = math.ceil(round((p_bottom + p_width + top_margin) / track, 6))
    tracks = least if tracks is None else tracks
    if tracks < least:
        raise RuleError(f"{tracks} tracks cannot hold a p-type finger of {p_width} um")
    height = t.set("height", tracks * track, "NW.c1, NW.d1, pSD.i1, pSD.j1, the widest fingers",
                   f"row height, {tracks} Metal1 tracks")
    t.set("tracks", tracks, "NW.c1, NW.d1, pSD.i1, pSD.j1, the widest fingers", "Metal1 tracks in the row height")
    t.set("p_top", height - top_margin, "pSD.i1, pSD.d1, Cnt.g1", "highest top of a p-type finger")

    # pSD in the well, from the well edge unless its own rules need more
    implant_bottom = t.set("implant_bottom", max(well, n_top + max(r["pSD_j1"], r["pSD_d"])),
                           "pSD.j1, pSD.d, the well edge", "bottom of pSD in the NWell")
    if implant_bottom > p_bottom - max(r["pSD_i1"], r["pSD_c"]) + 1e-9:
        raise RuleError("pSD cannot meet pSD.j1 and pSD.i1 between the fingers")

    # wells, implants, thick oxide
    t.set("nwell_top", height - tie_low + r["NW_e1"], "NW.e1", "top of NWell, past the top edge")
    t.set("nwell_side", max(r["NW_e1"] - tie_low, r["NW_c1"] - t.activ_inset), "NW.e1, NW.c1",
          "NWell past each side edge")
    t.set("implant_side", max(r["pSD_c"] - t.activ_inset, r["pSD_c1"] - tie_low, 0.0), "pSD.c, pSD.c1",
          "pSD past each side edge")
    t.set("implant_top", height - implant_tie_top, "pSD.d1, Cnt.g1", "top of pSD in the NWell")
    t.set("oxide_margin", r["TGO_a"], "TGO.a", "ThickGateOx past every edge")

    # Metal1 runs in the gap
    run = t.set("run_width", snap_up(max(r["M1_a"], contact + 2 * r["M1_c"])), "M1.a, M1.c",
                "height of a Metal1 run in the gap")
    lower = max(r["Cnt_e"] + contact / 2,
                r["M1_b"] + run / 2 - (r["Cnt_c"] - r["M1_c1"]))
    t.set("band_offset", snap_up(lower), "Cnt.e, M1.b, M1.c1",
          "from each Activ edge into the gap to the centre of a Metal1 run")
    t.set("poly_pad", contact + 2 * r["Cnt_d"], "Cnt.d", "GatPoly around a gate contact")
    return t


def from_kit(n_width, p_width, kit="ihp-sg13g2", pdk_root=None, tracks=None, rules=None):
    root = kit_root(kit, pdk_root)
    rules = rules or RuleTable.from_kit(kit, pdk_root)
    lef = (root / TECH_LEF)
    if not lef.is_file():
        raise RuleError(f"technology LEF {lef} does not exist")
    text = lef.read_text()
    return build(rules, lef_pitch(text, "Metal2"), lef_pitch(text, "Metal1"), n_width, p_width, tracks)
