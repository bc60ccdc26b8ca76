import copy

import pytest

from andrive.layout import catalogue, corners, template
from andrive.layout.rules import RuleError, RuleTable


@pytest.fixture(scope="module")
def kit():
    return RuleTable.from_kit()


@pytest.fixture(scope="module")
def widest():
    return catalogue.widest()


@pytest.fixture(scope="module")
def row(kit, widest):
    return template.from_kit(*widest, rules=kit)


def test_row_height_from_the_kit(row):
    assert row.tracks == 16
    assert row.height == pytest.approx(6.72)
    assert row.track == pytest.approx(0.42)
    assert row.site_width == pytest.approx(0.48)


def test_row_height_is_the_least(row, kit, widest):
    assert template.build(kit, row.site_width, row.track, row.grid, *widest, row.via_end).tracks == row.tracks


def finger_room(row):
    return round(row.p_top - row.p_bottom, 4)


def test_finger_room_holds_the_widest_p_finger(row, widest):
    assert finger_room(row) >= widest[1]


def test_p_finger_filling_the_room_keeps_the_height(row, kit, widest):
    assert template.from_kit(widest[0], finger_room(row), rules=kit).tracks == row.tracks


def test_p_finger_wider_than_the_room_needs_one_more_track(row, kit, widest):
    wider = template.from_kit(widest[0], round(finger_room(row) + 0.005, 4), rules=kit)
    assert wider.tracks == row.tracks + 1
    assert wider.height == pytest.approx(row.height + row.track)


def test_fewer_tracks_than_the_least_raise(row, kit, widest):
    with pytest.raises(RuleError, match=f"{row.tracks - 1} tracks cannot hold"):
        template.from_kit(*widest, rules=kit, tracks=row.tracks - 1)


def test_more_tracks_than_the_least(row, kit, widest):
    taller = template.from_kit(*widest, rules=kit, tracks=row.tracks + 2)
    assert taller.tracks == row.tracks + 2
    assert taller.height == pytest.approx(row.height + 2 * row.track)
    assert taller.p_top == pytest.approx(row.p_top + 2 * row.track)


def test_zero_tracks_raise(kit, widest):
    try:
        template.from_kit(*widest, rules=kit, tracks=0)
    except RuleError:
        return
    raise AssertionError("tracks=0 gave a row")


def test_nw_d_for_nw_d1_moves_the_well_edge_down(row, kit, widest):
    assert kit["NW_d1"] - kit["NW_d"] == pytest.approx(0.31)
    thin = template.from_kit(*widest, rules=kit.replaced(NW_d1=kit["NW_d"]))
    assert row.well_edge - thin.well_edge == pytest.approx(0.31)
    assert row.p_bottom - thin.p_bottom == pytest.approx(0.31)
    assert thin.n_top == row.n_top


# pSD where the tie band and the pSD in the well meet fill
def test_fill_band_at_psd_a_passes_and_one_step_past_fails(row, kit, widest):
    assert template.from_kit(*widest, rules=kit.replaced(pSD_a=row.implant_tie))
    with pytest.raises(RuleError, match="pSD.a"):
        template.from_kit(*widest, rules=kit.replaced(pSD_a=round(row.implant_tie + row.grid, 4)))


def test_well_psd_across_one_fill_site_at_psd_b_passes_and_one_step_past_fails(row, kit, widest):
    gap = round(row.site_width - 2 * row.implant_side, 4)
    assert gap == pytest.approx(0.33)
    assert template.from_kit(*widest, rules=kit.replaced(pSD_b=gap))
    with pytest.raises(RuleError, match="pSD.b"):
        template.from_kit(*widest, rules=kit.replaced(pSD_b=round(gap + row.grid, 4)))


def test_unknown_kit(widest):
    with pytest.raises(RuleError, match="nokit"):
        template.from_kit(*widest, kit="nokit")


def test_missing_rule_names_it(kit, widest):
    values = dict(kit.values)
    del values["NW_c1"]
    with pytest.raises(RuleError, match=r"\bNW_c1\b"):
        template.from_kit(*widest, rules=RuleTable(values, source="a table without NW_c1"))


# the rule or width that binds each value, as the template names it
BINDING = {
    "site_width": ("site_width",),
    "track": ("track",),
    "gate_length": ("Gat_a3",),
    "contact": ("Cnt_a",),
    "contact_pitch": ("Cnt_b",),
    "contact_enclosure": ("Cnt_c",),
    "metal_endcap": ("M1_c1",),
    "gate_endcap": ("Gat_c",),
    "column_pitch": ("site_width",),
    "end_nudge": ("Act_b",),
    "activ_inset": ("Act_b",),
    "strap_width": ("Cnt_a",),
    "tie_low": ("Act_b",),
    "tie_height": ("Cnt_a",),
    "implant_tie": ("pSD_c1",),
    "n_bottom": ("pSD_j1",),
    "p_top_margin": ("pSD_i1",),
    "n_top": ("n_width",),
    "well_edge": ("NW_d1",),
    "p_bottom": ("NW_c1",),
    "height": ("track",),
    "tracks": ("track",),
    "p_top": ("pSD_i1",),
    "rail_width": ("M1_b",),
    "implant_bottom": ("NW_d1",),
    "nwell_top": ("NW_e1",),
    "nwell_side": ("NW_e1", "NW_c1"),
    "implant_side": ("pSD_c",),
    "implant_top": ("pSD_d1",),
    "oxide_margin": ("TGO_f",),
    "run_width": ("M1_a", "Cnt_a"),
    "band_offset": ("M1_b",),
    "poly_pad": ("Cnt_d",),
    "via": ("V1_a",),
    "via_metal1_side": ("V1_c",),
    "via_metal1_end": ("V1_c1",),
    "via_metal2_side": ("Mn_c",),
    "via_metal2_end": ("via_end",),
    "metal2_width": ("Mn_a", "Mn_c"),
    "metal2_pitch": ("Mn_b",),
}
LOWER = 0.01


def lowered(row, kit, keys):
    """The template built again with each of keys, a rule or a build() argument, 0.01 um lower."""
    arguments = {name: getattr(row, name) for name in template.PARAMETERS}
    rules = {}
    for key in keys:
        if key in arguments:
            arguments[key] = round(arguments[key] - LOWER, 4)
        else:
            # a rule smaller than the step goes to zero, its least valid value
            rules[key] = round(kit[key] - min(LOWER, kit[key]), 4)
    return template.build(kit.replaced(**rules), arguments["site_width"], arguments["track"], row.grid,
                          arguments["n_width"], arguments["p_width"], arguments["via_end"])


def row_widths(row):
    return row.n_width, row.p_width


def test_every_value_has_a_binding(row):
    assert sorted(row.values) == sorted(BINDING)


@pytest.mark.parametrize("name", sorted(BINDING))
def test_the_template_names_the_binding(row, name):
    assert row.values[name].binding == BINDING[name]


@pytest.mark.parametrize("name", sorted(BINDING))
def test_lowering_the_binding_moves_the_value(row, kit, name):
    moved = lowered(row, kit, BINDING[name])
    assert getattr(moved, name) != getattr(row, name)


@pytest.mark.parametrize("rule", ["M1_e", "M1_e_w", "M1_e_cr"])
def test_rail_ignores_the_wide_metal_rule_it_does_not_meet(row, kit, rule):
    assert lowered(row, kit, (rule,)).rail_width == row.rail_width


def test_rail_takes_m1_e_where_a_strap_end_runs_longer_than_m1_e_cr(row, kit):
    short = template.build(kit.replaced(M1_e_cr=0.1), row.site_width, row.track, row.grid, *row_widths(row), row.via_end)
    assert short.values["rail_width"].binding == ("M1_e",)
    assert row.rail_width - short.rail_width == pytest.approx(kit["M1_e"] - kit["M1_b"])


def test_rail_keeps_m1_b_where_no_line_is_wider_than_m1_e_w(row, kit):
    wide = kit.replaced(M1_e_cr=0.1, M1_e_w=5.0)
    assert template.build(wide, row.site_width, row.track, row.grid, *row_widths(row), row.via_end).rail_width == row.rail_width


def test_rail_stops_m1_b_short_of_the_nearer_strap_end(row, kit):
    lowest, highest = row.strap_ends
    assert min(lowest, row.height - highest) - row.rail_width == pytest.approx(kit["M1_b"])


def test_grid_comes_from_the_technology_lef(row):
    assert row.grid == pytest.approx(0.005)


@pytest.mark.parametrize("text, message", [
    ("VERSION 5.7 ;\n", "0 MANUFACTURINGGRID"),
    ("MANUFACTURINGGRID 0.005 ;\nMANUFACTURINGGRID 0.001 ;\n", "2 MANUFACTURINGGRID"),
    ("MANUFACTURINGGRID five ;\n", "not a number"),
    ("MANUFACTURINGGRID 0 ;\n", "not a positive length"),
    ("MANUFACTURINGGRID nan ;\n", "not a positive length"),
])
def test_garbled_grid_raises(text, message):
    with pytest.raises(RuleError, match=message):
        template.lef_grid(text)


def test_missing_technology_lef_raises(tmp_path, widest):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(RuleError, match="technology LEF .* does not exist"):
        template.from_kit(*widest, pdk_root=str(tmp_path), rules=RuleTable.from_kit())


def test_via_enclosure_comes_from_the_technology_lef(row):
    assert row.via_end == pytest.approx(0.05)


@pytest.mark.parametrize("text, message", [
    ("LAYER Via2\n  ENCLOSURE ABOVE 0.005 0.05 ;\nEND Via2\n", "Via1 is missing"),
    ("LAYER Via1\n  ENCLOSURE BELOW 0.01 0.05 ;\nEND Via1\n", "0 ENCLOSURE ABOVE"),
    ("LAYER Via1\n  ENCLOSURE ABOVE 0.005 0.05 ;\n  ENCLOSURE ABOVE 0.01 0.06 ;\nEND Via1\n", "2 ENCLOSURE ABOVE"),
    ("LAYER Via1\n  ENCLOSURE ABOVE 0.005 wide ;\nEND Via1\n", "0 ENCLOSURE ABOVE"),
])
def test_garbled_via_enclosure_raises(text, message):
    with pytest.raises(RuleError, match=message):
        template.lef_enclosure(text, "Via1", "ABOVE")


# ThickGateOx reaches TGO.a past the Activ nearest an edge, and a one-site fill alone is TGO.f wide

def tgo_a_margin(row, kit):
    return kit["TGO_a"] - min(row.tie_low, row.activ_inset)


def tgo_f_margin(row, kit):
    return (kit["TGO_f"] - row.site_width) / 2


def test_oxide_margin_is_the_larger_of_its_two_bounds(row, kit):
    assert row.oxide_margin == pytest.approx(max(tgo_a_margin(row, kit), tgo_f_margin(row, kit)), abs=1e-9)
    assert row.oxide_margin < kit["TGO_a"]


def drawn_with_margin(row, name, margin, folder):
    """The kit's DRC on a cell drawn with ThickGateOx margin um past its edges."""
    from andrive.layout import draw, kitdrc

    moved = copy.deepcopy(row)
    moved.values["oxide_margin"].value = round(margin, 4)
    draw.draw(moved, catalogue.BY_NAME[name], folder / f"{name}.gds")
    return kitdrc.run(folder / f"{name}.gds", name, folder / "work")


@pytest.mark.slow
def test_one_site_fill_one_step_inside_tgo_f_fails_it(row, kit, tmp_path):
    found = drawn_with_margin(row, "hvfill_1", row.up(tgo_f_margin(row, kit)) - row.grid, tmp_path)
    assert "TGO.f" in found


@pytest.mark.slow
def test_tap_one_step_inside_tgo_a_fails_it(row, kit, tmp_path):
    found = drawn_with_margin(row, "hvtap", row.up(tgo_a_margin(row, kit)) - row.grid, tmp_path)
    assert "TGO.a" in found


# tie contacts from each end inward
WIDTHS = (0.96, 1.44, 2.40, 3.84, 4.32, 5.76, 8.16, 10.08, 14.88)


def test_tie_contacts_start_at_cnt_c_from_each_end_and_keep_the_pitch(row):
    low = row.tie_low
    for width in WIDTHS:
        centres = row.tie_centres(low, width - low)
        half = row.contact / 2
        assert centres[0] - half == pytest.approx(low + row.contact_enclosure)
        assert width - low - centres[-1] - half == pytest.approx(row.contact_enclosure)
        assert min(b - a for a, b in zip(centres, centres[1:])) >= row.contact_pitch - 1e-9
        assert len(centres) == len(row.contact_centres(low, width - low))


def test_tie_contacts_near_each_edge_lie_alike_in_every_width(row):
    low, reach = row.tie_low, corners.halo(row)[0] + row.contact / 2
    lefts = {tuple(x for x in row.tie_centres(low, width - low) if x < reach) for width in WIDTHS[2:]}
    rights = {tuple(sorted(round(width - x, 4) for x in row.tie_centres(low, width - low) if width - x < reach))
              for width in WIDTHS[2:]}
    assert lefts == {(0.255, 0.595, 0.935)}
    assert rights == {(0.255, 0.595, 0.935)}


def test_tie_runs_closer_than_the_pitch_meet_in_one_contact(row):
    low = row.tie_low
    assert row.tie_centres(low, 1.44 - low) == [0.255, 0.72, 1.185]
    assert row.tie_centres(low, 0.96 - low) == [0.255, 0.705]


def test_tie_without_room_for_a_contact_raises(row):
    with pytest.raises(RuleError, match="no room for a tie contact"):
        row.tie_centres(0.0, row.contact + 2 * row.contact_enclosure - row.grid)
    assert row.tie_centres(0.0, row.contact + 2 * row.contact_enclosure) == [round(row.contact / 2 + row.contact_enclosure, 4)]
