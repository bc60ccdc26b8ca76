import pytest

from andrive.layout import draw, layers
from andrive.layout.rules import RuleError

ENTRY = "<properties><name>{name}</name><source>{source}</source></properties>"


def layer_file(path, *entries):
    body = "".join(ENTRY.format(name=name, source=source) for name, source in entries)
    path.write_text(f'<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>{body}</layer-properties>\n')
    return path


def test_kit_numbers_of_the_drawn_layers():
    found = draw.layers()
    assert found["Activ.drawing"] == (1, 0)
    assert found["Metal1.drawing"] == (8, 0)
    assert found["Metal1.pin"] == (8, 2)
    assert found["Metal1.text"] == (8, 25)
    assert found["ThickGateOx.drawing"] == (44, 0)
    assert found["prBoundary.boundary"] == (189, 4)
    assert sorted(found) == sorted(draw.USED)


def test_groups_and_view_suffixes_are_read(tmp_path):
    path = tmp_path / "kit.lyp"
    path.write_text('<layer-properties><properties><name>group</name><group-members>'
                    + ENTRY.format(name="Metal2.drawing", source="10/0@1")
                    + "</group-members></properties></layer-properties>")
    assert layers.read(path) == {"Metal2.drawing": (10, 0)}


def test_layer_the_kit_file_lacks_raises(tmp_path):
    table = layers.read(layer_file(tmp_path / "kit.lyp", ("Activ.drawing", "1/0")))
    with pytest.raises(RuleError, match="no layer Metal1.drawing"):
        layers.numbers(("Activ.drawing", "Metal1.drawing"), table)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RuleError, match="does not exist"):
        layers.read(tmp_path / "none.lyp")


def test_file_that_is_not_xml_raises(tmp_path):
    path = tmp_path / "kit.lyp"
    path.write_text("<layer-properties><properties>")
    with pytest.raises(RuleError, match="not XML"):
        layers.read(path)


def test_file_of_another_kind_raises(tmp_path):
    path = tmp_path / "kit.lyp"
    path.write_text("<technology><name>sg13g2</name></technology>")
    with pytest.raises(RuleError, match="not a KLayout layer properties file"):
        layers.read(path)


@pytest.mark.parametrize("source", ["*/*", "8", "8/x", "eight/0", ""])
def test_garbled_source_raises(tmp_path, source):
    with pytest.raises(RuleError, match="no GDS layer and datatype"):
        layers.read(layer_file(tmp_path / "kit.lyp", ("Metal1.drawing", source)))


def test_name_given_twice_with_other_numbers_raises(tmp_path):
    path = layer_file(tmp_path / "kit.lyp", ("Metal1.drawing", "8/0"), ("Metal1.drawing", "9/0"))
    with pytest.raises(RuleError, match="given as"):
        layers.read(path)


def test_file_without_layers_raises(tmp_path):
    with pytest.raises(RuleError, match="names no layer"):
        layers.read(layer_file(tmp_path / "kit.lyp"))


def test_unknown_kit_raises():
    with pytest.raises(RuleError, match="nokit"):
        layers.kit_table("nokit")
