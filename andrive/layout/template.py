import math
import re
from dataclasses import dataclass, field

from andrive.layout.provenance import dotted
from andrive.layout.rules import RuleError, RuleTable, kit_root

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# build() arguments that can bind a value, as the document names them
PARAMETERS = {
    "site_width": "Metal2 PITCH of the technology LEF",
    "track": "Metal1 PITCH of the technology LEF",
    "n_width": "the widest n-type finger",
    "p_width": "the widest p-type finger",
    "via_end": "Via1 ENCLOSURE ABOVE of the technology LEF",
}


def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


def snap_down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 4)


def lef_pitch(text, layer):
    match = re.search(rf"LAYER\s+{layer}\s*\n(.*?)END\s+{layer}", text, re.S)
    if not match:
        raise RuleError(f"layer {layer} is missing from the technology LEF")
    pitch = re.search(r"PITCH\s+([0-9.]+)", match.group(1))
    if not pitch:
        raise RuleError(f"layer {layer} of the technology LEF has no PITCH")
    return float(pitch.group(1))


def lef_enclosure(text, layer, side):
    """The larger Metal enclosure of a cut layer, BELOW or ABOVE, in the technology LEF."""
    match = re.search(rf"LAYER\s+{layer}\s*\n(.*?)END\s+{layer}", text, re.S)
    if not match:
        raise RuleError(f"layer {layer} is missing from the technology LEF")
    found = re.findall(rf"^\s*ENCLOSURE\s+{side}\s+([0-9.]+)\s+([0-9.]+)\s*;", match.group(1), re.M)
    if len(found) != 1:
        raise RuleError(f"layer {layer} of the technology LEF has {len(found)} ENCLOSURE {side} statements, not one")
    return max(float(value) for value in found[0])


def lef_grid(text):
    found = re.findall(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.M)
    if len(found) != 1:
        raise RuleError(f"the technology LEF has {len(found)} MANUFACTURINGGRID statements, not one")
    try:
        grid = float(found[0])
    except ValueError:
        raise RuleError(f"the technology LEF's MANUFACTURINGGRID {found[0]!r} is not a number") from None
    if not math.isfinite(grid) or grid <= 0:
        raise RuleError(f"the technology LEF's MANUFACTURINGGRID {found[0]} is not a positive length")
    return grid


def label(key):
    return PARAMETERS.get(key) or dotted(key)


def largest(candidates):
    """The greatest of {binding keys: value}, with the keys of every candidate that reaches it and the
    keys of the others."""
    top = max(candidates.values())
    binding = tuple(key for keys, value in candidates.items() if value > top - 1e-9 for key in keys)
    others = tuple(key for keys, value in candidates.items() if value <= top - 1e-9 for key in keys)
    return top, binding, others


@dataclass
class Value:
    name: str
    value: float
    binding: tuple
    others: tuple
    meaning: str

    @property
    def bound_by(self):
        if not self.binding:
            return "nothing"
        text = " and ".join(label(key) for key in self.binding)
        return text + (" (equal)" if len(self.binding) > 1 else "")

    @property
    def also_read(self):
        seen = []
        for key in self.others:
            if key not in self.binding and key not in seen:
                seen.append(key)
        return ", ".join(label(key) for key in seen)


@dataclass
class Template:
    rules: RuleTable
    site_width: float
    track: float
    grid: float
    n_width: float
    p_width: float
    via_end: float
    values: dict = field(default_factory=dict)
    strap_ends: tuple = ()

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name].value
        raise AttributeError(name)

    def set(self, name, value, binding, meaning, others=()):
        binding = (binding,) if isinstance(binding, str) else tuple(binding)
        self.values[name] = Value(name, round(value, 4), binding, tuple(others), meaning)
        return self.values[name].value

    def up(self, value):
        return snap_up(value, self.grid)

    def down(self, value):
        return snap_down(value, self.grid)

    def contact_centres(self, low, high):
        """Centres of the contacts that fit between low and high, as a column or a row, centred."""
        span = high - low - 2 * self.contact_enclosure
        count = int((span - self.contact + 1e-9) // self.contact_pitch) + 1
        if count < 1:
            raise RuleError(f"no room for a contact between {low} and {high}")
        used = (count - 1) * self.contact_pitch
        first = (low + high) / 2 - used / 2
        return [round(first + i * self.contact_pitch, 4) for i in range(count)]

    def tie_centres(self, low, high):
        """Centres of the contacts in a tie from low to high, laid from each end inward at the contact pitch.
        The contacts near an end then lie as far from it in every cell, so that cells of different widths
        can share an edge class. The two runs meet in the middle, and where they come closer than the pitch
        one contact at their midpoint takes the place of both."""
        pitch = self.contact_pitch
        first = low + self.contact_enclosure + self.contact / 2
        last = high - self.contact_enclosure - self.contact / 2
        middle = (low + high) / 2
        if last < first - 1e-9:
            raise RuleError(f"no room for a tie contact between {low} and {high}")
        count = int((middle - first + 1e-9) // pitch) + 1
        left = [first + i * pitch for i in range(count)]
        right = [last - i * pitch for i in reversed(range(count))]
        if right[0] - left[-1] < pitch - 1e-9:
            left, right = left[:-1] + [middle], right[1:]
        return [round(x, 4) for x in left + right]

    def pin_top(self, p_high):
        """Top of an input pin strap, which runs over its gate into the p-type finger of height p_high."""
        return round(p_high - self.contact_enclosure + self.metal_endcap, 4)


def build(rules, site_width, track, grid, n_width, p_width, via_end, tracks=None):
    r = rules
    t = Template(rules, site_width, track, grid, n_width, p_width, via_end)
    t.set("site_width", site_width, "site_width", "width of hvsite")
    t.set("track", track, "track", "Metal1 track pitch")

    # devices and contacts
    length, binding, others = largest({("Gat_a3",): r["Gat_a3"], ("Gat_a4",): r["Gat_a4"]})
    length = t.set("gate_length", length, binding, "drawn L of sg13_hv_nmos and sg13_hv_pmos", others)
    contact = t.set("contact", r["Cnt_a"], "Cnt_a", "contact size")
    t.set("contact_pitch", r["Cnt_a"] + r["Cnt_b"], "Cnt_b", "contact pitch in a column or a tie", ["Cnt_a"])
    t.set("contact_enclosure", r["Cnt_c"], "Cnt_c", "Activ enclosure of a contact")
    t.set("metal_endcap", r["M1_c1"], "M1_c1", "Metal1 end enclosure of a contact")
    t.set("gate_endcap", r["Gat_c"], "Gat_c", "GatPoly past Activ")

    # columns on the Metal2 grid
    pitch = t.set("column_pitch", site_width, "site_width", "distance between a diffusion column and a gate column")
    spacing = pitch - length / 2 - contact / 2
    if spacing < r["Cnt_f"]:
        raise RuleError(f"contact to gate {spacing:.3f} um is below Cnt.f {r['Cnt_f']}")
    reach = contact / 2 + r["Cnt_c"]
    nudge, binding, others = largest({("Act_b",): r["Act_b"] / 2 - (pitch / 2 - reach), (): 0.0})
    nudge = t.set("end_nudge", t.up(nudge), binding,
                  "inward shift of the contact column at each end of an Activ island",
                  others + ("Cnt_a", "Cnt_c", "site_width"))
    if spacing - nudge < r["Cnt_f"]:
        raise RuleError("the end shift breaks Cnt.f")
    t.set("activ_inset", pitch / 2 + nudge - reach, binding if nudge else "site_width",
          "Activ to the side edge of the cell", ["Cnt_a", "Cnt_c"])
    strap, binding, others = largest({("M1_a",): r["M1_a"], ("Cnt_a",): contact + 2 * (nudge + r["M1_c"])})
    t.set("strap_width", t.up(strap), binding,
          "Metal1 strap on the grid over a contact column, which may lie off the grid by the end shift",
          others + ("Act_b", "M1_c"))

    # ties under the rails
    tie_low = t.set("tie_low", r["Act_b"] / 2, "Act_b", "tie Activ above the bottom edge, so flipped rows keep Act.b")
    tie_height = t.set("tie_height", contact + 2 * r["Cnt_c"], "Cnt_a", "height of a tie Activ", ["Cnt_c"])
    tie_top = tie_low + tie_height
    tie_contact_top = tie_top - r["Cnt_c"]
    implant, binding, others = largest({("pSD_c1",): tie_top + r["pSD_c1"],
                                        ("Cnt_g2",): tie_contact_top + r["Cnt_g2"]})
    implant_tie = t.set("implant_tie", implant, binding, "top of pSD over the substrate tie", others)
    implant_tie_top, tie_binding, tie_others = largest({("pSD_d1",): tie_top + r["pSD_d1"],
                                                        ("Cnt_g1",): tie_contact_top + r["Cnt_g1"]})
    bottom, binding, others = largest({("pSD_j1",): implant_tie + r["pSD_j1"], ("Act_b",): tie_top + r["Act_b"],
                                       ("pSD_d",): implant_tie + r["pSD_d"]})
    n_bottom = t.set("n_bottom", t.up(bottom), binding, "bottom of the n-type Activ", others)
    top_margin = t.set("p_top_margin", t.up(implant_tie_top + r["pSD_i1"]), "pSD_i1",
                       "least distance from the p-type Activ to the top edge", tie_binding + tie_others)

    # well edge and row height
    n_top = t.set("n_top", n_bottom + n_width, "n_width",
                  "top of the n-type Activ, to which every n-type finger is aligned", t.values["n_bottom"].binding)
    well = t.set("well_edge", n_top + r["NW_d1"], "NW_d1", "bottom edge of NWell")
    p_bottom = t.set("p_bottom", well + r["NW_c1"], "NW_c1",
                     "bottom of the p-type Activ, to which every p-type finger is aligned")
    least = math.ceil(round((p_bottom + p_width + top_margin) / track, 6))
    tracks = least if tracks is None else tracks
    if tracks < least:
        raise RuleError(f"{tracks} tracks cannot hold a p-type finger of {p_width} um")
    stack = ("NW_c1", "NW_d1", "pSD_i1", "pSD_j1", "n_width", "p_width")
    height = t.set("height", tracks * track, "track", f"row height, {tracks} Metal1 tracks", stack)
    t.set("tracks", tracks, "track", "least whole number of Metal1 tracks in the row height", stack)
    t.set("p_top", height - top_margin, "pSD_i1", "highest top of a p-type finger", ["track"])

    # rails, as wide as the strap ends that face them allow; an end faces a rail over the strap's
    # width, so M1.e applies only where that run is longer than M1.e_cr
    lowest = t.contact_centres(n_bottom, n_top)[0] - contact / 2 - r["M1_c1"]
    p_high = p_bottom + p_width
    highest = max(t.contact_centres(p_bottom, p_high)[-1] + contact / 2 + r["M1_c1"], t.pin_top(p_high))
    t.strap_ends = (round(lowest, 4), round(highest, 4))
    room = min(lowest, height - highest)
    space = "M1_b"
    long_run = t.strap_width > r["M1_e_cr"]
    if long_run and max(t.down(room - r["M1_b"]), t.strap_width) > r["M1_e_w"] and r["M1_e"] > r["M1_b"]:
        space = "M1_e"
    rail = t.set("rail_width", t.down(room - r[space]), space, "Metal1 rail width inside the outline",
                 ["M1_e", "M1_e_w", "M1_e_cr", "M1_b", "M1_c1", "Cnt_c", "n_width", "p_width"])
    if rail < tie_contact_top + r["M1_c1"]:
        raise RuleError("the rail does not cover the tie contacts")
    if rail < r["M1_a"]:
        raise RuleError("the rail is narrower than M1.a")

    # pSD in the well, from the well edge unless its own rules need more
    implant_bottom, binding, others = largest({("NW_d1",): well, ("pSD_j1",): n_top + r["pSD_j1"],
                                               ("pSD_d",): n_top + r["pSD_d"]})
    implant_bottom = t.set("implant_bottom", implant_bottom, binding, "bottom of pSD in the NWell", others)
    if implant_bottom > p_bottom - max(r["pSD_i1"], r["pSD_c"]) + 1e-9:
        raise RuleError("pSD cannot meet pSD.j1 and pSD.i1 between the fingers")

    # wells, implants, thick oxide
    t.set("nwell_top", height - tie_low + r["NW_e1"], "NW_e1", "top of NWell, past the top edge", ["Act_b"])
    side, binding, others = largest({("NW_e1",): r["NW_e1"] - tie_low, ("NW_c1",): r["NW_c1"] - t.activ_inset})
    t.set("nwell_side", side, binding, "NWell past each side edge", others)
    side, binding, others = largest({("pSD_c",): r["pSD_c"] - t.activ_inset, ("pSD_c1",): r["pSD_c1"] - tie_low,
                                     (): 0.0})
    t.set("implant_side", side, binding, "pSD past each side edge", others)
    t.set("implant_top", height - implant_tie_top, tie_binding, "top of pSD in the NWell", tie_others)

    # Fill carries the tie-band pSD alone, so the band runs unbroken along a row. The pSD in the
    # well stops at a fill, and one fill site must keep two cells' shapes pSD.b apart.
    if implant_tie < r["pSD_a"] - 1e-9:
        raise RuleError(f"the tie-band pSD of a fill cell, {implant_tie:.3f} um high, breaks pSD.a")
    if site_width - 2 * t.implant_side < r["pSD_b"] - 1e-9:
        raise RuleError(f"pSD in the well of two cells one fill site apart lies "
                        f"{site_width - 2 * t.implant_side:.3f} um apart, below pSD.b")
    # TGO.a is measured from Activ, so the oxide need only reach TGO.a past the tie and finger Activ
    # nearest the edge; a one-site fill alone must still be TGO.f wide
    inset = min(tie_low, t.activ_inset)
    gate_inset = site_width / 2 + pitch - length / 2
    margin, binding, others = largest({("TGO_a",): r["TGO_a"] - inset, ("TGO_c",): r["TGO_c"] - gate_inset,
                                       ("TGO_f",): (r["TGO_f"] - site_width) / 2, (): 0.0})
    t.set("oxide_margin", t.up(margin), binding, "ThickGateOx past every edge", others + ("Act_b", "site_width"))

    # Metal1 runs in the gap
    run, binding, others = largest({("M1_a",): r["M1_a"], ("Cnt_a",): contact + 2 * r["M1_c"]})
    run = t.set("run_width", t.up(run), binding, "height of a Metal1 run in the gap", others + ("M1_c",))
    offset, binding, others = largest({("Cnt_e",): r["Cnt_e"] + contact / 2,
                                       ("M1_b",): r["M1_b"] + run / 2 - (r["Cnt_c"] - r["M1_c1"])})
    t.set("band_offset", t.up(offset), binding,
          "from each Activ edge into the gap to the centre of a Metal1 run", others)
    t.set("poly_pad", contact + 2 * r["Cnt_d"], "Cnt_d", "GatPoly around a gate contact", ["Cnt_a"])

    # Metal2 wires and Via1, for cells whose inner wires cross
    via = t.set("via", r["V1_a"], "V1_a", "Via1 size")
    t.set("via_metal1_side", r["V1_c"], "V1_c", "Metal1 enclosure of Via1 across a strap")
    t.set("via_metal1_end", r["V1_c1"], "V1_c1", "Metal1 enclosure of Via1 along a strap")
    t.set("via_metal2_side", r["Mn_c"], "Mn_c", "Metal2 enclosure of Via1 across a wire")
    t.set("via_metal2_end", via_end, "via_end", "Metal2 enclosure of Via1 along a wire")
    width, binding, others = largest({("Mn_a",): r["Mn_a"], ("Mn_c",): via + 2 * r["Mn_c"]})
    width = t.set("metal2_width", t.up(width), binding, "width of a Metal2 wire", others + ("V1_a",))
    t.set("metal2_pitch", width + r["Mn_b"], "Mn_b", "distance between parallel Metal2 wires", ["Mn_a"])
    return t


def from_kit(n_width, p_width, kit="ihp-sg13g2", pdk_root=None, tracks=None, rules=None):
    root = kit_root(kit, pdk_root)
    rules = rules or RuleTable.from_kit(kit, pdk_root)
    lef = root / TECH_LEF
    if not lef.is_file():
        raise RuleError(f"technology LEF {lef} does not exist")
    text = lef.read_text()
    return build(rules, lef_pitch(text, "Metal2"), lef_pitch(text, "Metal1"), lef_grid(text), n_width, p_width,
                 lef_enclosure(text, "Via1", "ABOVE"), tracks)
