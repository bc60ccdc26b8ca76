import pytest

from andrive.block import ratings
from andrive.layout.rules import kit_root

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


@pytest.fixture(scope="module")
def kit():
    return ratings.from_kit()


def copy(tmp_path, old, new, count=1):
    text = (kit_root() / ratings.TECHNOLOGY_LEF).read_text()
    assert text.count(old) >= count
    path = tmp_path / "tech.lef"
    path.write_text(text.replace(old, new, count))
    return path


def test_every_metal_and_via_of_the_kit_is_rated(kit):
    for name in METALS:
        assert kit[name].kind == "ROUTING" and ratings.rating(kit, name) > 0
    for name in VIAS:
        assert kit[name].kind == "CUT" and ratings.rating(kit, name) > 0


def test_kit_values_and_directions(kit):
    # the values printed in the kit's technology LEF
    assert [ratings.rating(kit, name) for name in ("Metal1", "Metal4", "Metal5", "TopMetal1", "TopMetal2")] == \
        [1, 2, 2, 15, 16]
    assert [ratings.rating(kit, name) for name in ("Via1", "Via4", "TopVia1", "TopVia2")] == [0.4, 0.4, 1.4, 10]
    assert kit["Metal4"].direction == "VERTICAL"
    assert kit["Metal5"].direction == "HORIZONTAL"
    assert kit["TopMetal1"].direction == "VERTICAL"
    assert kit["TopMetal2"].direction == "HORIZONTAL"


def test_cut_between_neighbours(kit):
    assert ratings.cut_between(kit, "Metal1", "Metal2") == "Via1"
    assert ratings.cut_between(kit, "Metal4", "Metal3") == "Via3"
    assert ratings.cut_between(kit, "Metal5", "TopMetal1") == "TopVia1"
    assert ratings.cut_between(kit, "TopMetal1", "TopMetal2") == "TopVia2"
    with pytest.raises(ratings.RatingError, match="not joined by one cut layer"):
        ratings.cut_between(kit, "Metal1", "Metal3")
    with pytest.raises(ratings.RatingError, match="not a routing layer"):
        ratings.cut_between(kit, "Via1", "Metal2")


# TopVia1: 0.42 um cuts 0.42 um apart, enclosed by 0.1 um of Metal5 and 0.42 um of TopMetal1
def test_crossing_takes_each_metal_enclosure():
    rule = ratings.cut_rule(kit_root() / ratings.TECHNOLOGY_LEF, "TopVia1")
    assert (rule.width, rule.spacing, rule.below, rule.above) == (0.42, 0.42, 0.1, 0.42)
    assert rule.crossing(0.62, 1.64) == 1
    assert rule.crossing(0.61, 1.64) == 0
    assert rule.crossing(1.46, 1.64) == 2
    assert rule.crossing(1.45, 1.64) == 1
    assert rule.crossing(1.46, 2.1) == 4
    assert rule.crossing(1.46, 2.09) == 2


def test_plain_enclosure_holds_on_both_sides():
    rule = ratings.cut_rule(kit_root() / ratings.TECHNOLOGY_LEF, "Via4")
    assert rule.below == rule.above == rule.enclosure == 0.05


def test_unrated_layer_fails(kit):
    with pytest.raises(ratings.RatingError, match="no DCCURRENTDENSITY for Cont"):
        ratings.rating(kit, "Cont")


def test_layer_that_the_file_lacks_fails(kit):
    with pytest.raises(ratings.RatingError, match="no routing or cut layer Metal9"):
        ratings.rating(kit, "Metal9")


def test_garbled_value_fails(tmp_path):
    path = copy(tmp_path, "DCCURRENTDENSITY AVERAGE 0.4 ;", "DCCURRENTDENSITY AVERAGE 0,4 ;")
    with pytest.raises(ratings.RatingError, match="DCCURRENTDENSITY of Via1 is not understood"):
        ratings.read(path)


def test_value_without_semicolon_fails(tmp_path):
    path = copy(tmp_path, "DCCURRENTDENSITY AVERAGE 1 ;", "DCCURRENTDENSITY AVERAGE 1")
    with pytest.raises(ratings.RatingError, match="DCCURRENTDENSITY of Metal1 is not understood"):
        ratings.read(path)


def test_repeated_value_fails(tmp_path):
    path = copy(tmp_path, "DCCURRENTDENSITY AVERAGE 1 ;", "DCCURRENTDENSITY AVERAGE 1 ;\n  DCCURRENTDENSITY AVERAGE 2 ;")
    with pytest.raises(ratings.RatingError, match="Metal1 gives DCCURRENTDENSITY twice"):
        ratings.read(path)


def test_zero_value_fails(tmp_path):
    path = copy(tmp_path, "DCCURRENTDENSITY AVERAGE 10 ;", "DCCURRENTDENSITY AVERAGE 0 ;")
    with pytest.raises(ratings.RatingError, match="DCCURRENTDENSITY of TopVia2 is 0"):
        ratings.read(path)


def test_repeated_layer_fails(tmp_path):
    path = copy(tmp_path, "LAYER Metal3\n", "LAYER Metal2\n")
    path.write_text(path.read_text().replace("END Metal3\n", "END Metal2\n"))
    with pytest.raises(ratings.RatingError, match="defines layer Metal2 twice"):
        ratings.read(path)


def test_unclosed_layer_fails(tmp_path):
    path = copy(tmp_path, "END TopMetal2", "")
    with pytest.raises(ratings.RatingError, match="layer TopMetal2 has no END"):
        ratings.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ratings.RatingError, match="does not exist"):
        ratings.read(tmp_path / "tech.lef")


def test_wrong_kit_fails():
    with pytest.raises(ratings.RatingError, match="'nokit' not found"):
        ratings.from_kit("nokit")
