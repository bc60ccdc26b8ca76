import pytest

from andrive import catalogue, template
from andrive.rules import RuleError, RuleTable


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
    assert template.build(kit, row.site_width, row.track, *widest).tracks == row.tracks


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


def test_unknown_kit(widest):
    with pytest.raises(RuleError, match="nokit"):
        template.from_kit(*widest, kit="nokit")


def test_missing_rule_names_it(kit, widest):
    values = dict(kit.values)
    del values["NW_c1"]
    with pytest.raises(RuleError, match=r"\bNW_c1\b"):
        template.from_kit(*widest, rules=RuleTable(values, source="a table without NW_c1"))
