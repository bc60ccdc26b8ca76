import dataclasses

import klayout.db as kdb
import pytest

from andrive import build
from andrive.layout import catalogue, corners, draw, flexcell, kitdrc, template


@pytest.fixture(scope="module")
def row():
    return template.from_kit(*catalogue.widest())


def check_abutment(row, tmp_path, flex_name, db_name, grid_sites=1, flex_path=None):
    """Kit DRC counts of flex_name (drawn by flex_path, flexcell by default) beside the klayout.db
    db_name in every flip."""
    flex_gds, db_gds = tmp_path / f"{flex_name}.first.gds", tmp_path / f"{db_name}.klayout_db.gds"
    if flex_path is None:
        flexcell.draw(row, catalogue.BY_NAME[flex_name], flex_gds, grid_sites=grid_sites)
    else:
        flex_path(row, catalogue.BY_NAME[flex_name], flex_gds)
    draw.draw(row, catalogue.BY_NAME[db_name], db_gds)
    gds = tmp_path / "abutment.gds"
    arrangements = flexcell.abutment(flex_gds, flex_name, db_gds, db_name, gds)
    assert len(arrangements) == 20
    return kitdrc.run(gds, "abutment", tmp_path / "drc")


# quick: what the flexcell path makes

REFUSED = {
    "hvbuf_2": "zero-drive first stage",
    "hvbuf_8": "one finger in its first stage, the recipe 2",
    "hvclkbuf_4": "same finger widths",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_flexcell_refuses_a_recipe_that_c4m_has_no_cell_for(row, tmp_path, name):
    with pytest.raises(flexcell.Failed, match=REFUSED[name]):
        flexcell.draw(row, catalogue.BY_NAME[name], tmp_path / f"{name}.gds")


@pytest.mark.parametrize("name", [recipe.name for recipe in catalogue.CELLS if recipe.name not in REFUSED])
def test_flexcell_cell_carries_our_conventions(row, tmp_path, name):
    recipe = catalogue.BY_NAME[name]
    layout = flexcell.draw(row, recipe, tmp_path / f"{name}.gds")
    cell = layout.cell(name)
    assert cell is not None and layout.top_cell().name == name
    box = flexcell.outline(layout, cell)
    assert (box.left, box.bottom, box.top) == (0, 0, draw.nm(row.height))
    assert box.width() % draw.nm(row.site_width) == 0
    pins = kdb.Region(cell.shapes(layout.layer(*draw.layers()["Metal1.pin"])))
    metal = kdb.Region(cell.shapes(layout.layer(*draw.layers()["Metal1.drawing"])))
    assert (pins - metal).is_empty()
    texts = cell.shapes(layout.layer(*draw.layers()["Metal1.text"]))
    labels = {s.text_string: s.text_trans.disp for s in texts.each()}
    assert sorted(labels) == sorted(recipe.ports)
    for port, spot in labels.items():
        dot = kdb.Region(kdb.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
        assert not pins.interacting(dot).is_empty(), port


def test_flexcell_canvas_comes_from_the_template(row):
    canvas = flexcell.canvas(row, catalogue.BY_NAME["hvinv_4"], grid_sites=2)
    assert canvas._cell_height == row.height
    assert canvas._cell_horplacement_grid == pytest.approx(2 * row.site_width)
    assert canvas._m1_vssrail_width == canvas._m1_vddrail_width == row.rail_width
    assert canvas._well_edge_height == row.well_edge
    assert (canvas._nmos_min_w, canvas._pmos_min_w) == (catalogue.N_WIDTH, catalogue.P_WIDTH)
    assert canvas.l == row.gate_length
    assert [p.name for p in canvas._inside] == ["ThickGateOx"]
    assert canvas._inside_enclosure[0].max() == row.oxide_margin


def test_flexcell_fill_of_one_site_fails_on_the_two_site_grid(row, tmp_path):
    with pytest.raises(flexcell.Failed, match="not a whole number"):
        flexcell.draw(row, catalogue.BY_NAME["hvfill_1"], tmp_path / "f.gds", grid_sites=2)


# slow: the kit's DRC

@pytest.mark.slow
def test_klayout_db_cells_abut_in_every_flip(row, tmp_path):
    """The harness itself: the same arrangements of two klayout.db cells are clean."""
    assert check_abutment(row, tmp_path, "hvfill_1", "hvinv_1", flex_path=draw.draw) == {}


@pytest.mark.slow
def test_flexcell_fill_abuts_klayout_db_inverter_in_every_flip(row, tmp_path):
    assert check_abutment(row, tmp_path, "hvfill_1", "hvinv_1") == {}


@pytest.mark.slow
def test_flexcell_fill_alone_is_clean(row, tmp_path):
    flexcell.draw(row, catalogue.BY_NAME["hvfill_1"], tmp_path / "hvfill_1.gds")
    assert kitdrc.run(tmp_path / "hvfill_1.gds", "hvfill_1", tmp_path / "drc") == {}


@pytest.mark.slow
def test_flexcell_tap_abuts_klayout_db_inverter_in_every_flip(row, tmp_path):
    assert check_abutment(row, tmp_path, "hvtap", "hvinv_1") == {}


EDGE_NAMES = ("hvfill_2", "hvtap", "hvinv_4")


def edge_zone(row, width):
    """All but the part of a cell of this width that lies farther than the halo from its side edges."""
    halo, right = draw.nm(corners.halo(row)[0]), draw.nm(width)
    whole = kdb.Region(kdb.Box(-draw.nm(100), -draw.nm(100), right + draw.nm(100), draw.nm(100)))
    if right <= 2 * halo:
        return whole, kdb.Region()
    core = kdb.Region(kdb.Box(halo, 0, right - halo, draw.nm(row.height)))
    return whole - core, core


@pytest.mark.parametrize("name", EDGE_NAMES)
def test_flexcell_wells_and_implant_at_the_edges_are_the_row_frame(row, tmp_path, name):
    recipe = catalogue.BY_NAME[name]
    layout = flexcell.draw(row, recipe, tmp_path / f"{name}.gds")
    cell = layout.cell(name)
    width = flexcell.outline(layout, cell).width() * layout.dbu
    frame = draw.framed(row, recipe, round(width / row.site_width))
    zone, _ = edge_zone(row, width)
    for key in flexcell.EDGE_LAYERS:
        own = kdb.Region(cell.shapes(layout.layer(*draw.layers()[key]))) & zone
        theirs = kdb.Region(frame.cell.shapes(frame.layers[key])) & zone
        assert (own ^ theirs).is_empty(), (name, key)


def test_flexcell_keeps_its_own_wells_and_implant_between_the_halos(row, tmp_path, monkeypatch):
    recipe = catalogue.BY_NAME["hvinv_4"]
    layout = flexcell.draw(row, recipe, tmp_path / "edges.gds")
    monkeypatch.setattr(flexcell, "edges", lambda *arguments: None)
    c4m = flexcell.draw(row, recipe, tmp_path / "c4m.gds")
    width = flexcell.outline(layout, layout.cell("hvinv_4")).width() * layout.dbu
    _, core = edge_zone(row, width)
    assert not core.is_empty()
    changed = []
    for key in flexcell.EDGE_LAYERS:
        number = draw.layers()[key]
        own = kdb.Region(layout.cell("hvinv_4").shapes(layout.layer(*number)))
        original = kdb.Region(c4m.cell("hvinv_4").shapes(c4m.layer(*number)))
        assert ((own ^ original) & core).is_empty(), key
        changed += [key] if not (own ^ original).is_empty() else []
    assert "NWell.drawing" in changed


def test_flexcell_cell_of_no_whole_number_of_sites_fails(row, tmp_path):
    layout = kdb.Layout()
    layout.dbu = draw.DBU
    top = layout.create_cell("hvfill_2")
    with pytest.raises(flexcell.Failed, match="not a whole number of 0.48 um sites"):
        flexcell.edges(row, catalogue.BY_NAME["hvfill_2"], layout, top, 0.5)


def test_tie_width_comes_from_its_recipe(row, tmp_path):
    tie = catalogue.BY_NAME["hvtie"]
    assert tie.sites == 3
    wider = dataclasses.replace(tie, sites=4)
    assert draw.draw(row, wider, tmp_path / "wide.gds").width == pytest.approx(4 * row.site_width)
    with pytest.raises(ValueError, match="three sites"):
        draw.draw(row, dataclasses.replace(tie, sites=2), tmp_path / "narrow.gds")


# the path chosen for a cell
def test_flexcell_cell_that_breaks_beside_a_klayout_db_cell_falls_back(row, tmp_path, monkeypatch):
    monkeypatch.setattr(kitdrc, "run", lambda *arguments: {})
    monkeypatch.setattr(flexcell, "beside", lambda *arguments: {"NBL.b": 2})
    path, reason = flexcell.first(row, catalogue.BY_NAME["hvfill_2"], tmp_path / "hvfill_2.gds", tmp_path)
    assert path == "klayout.db"
    assert reason == "beside the klayout.db hvinv_1 in every flip it breaks the kit's DRC: NBL.b 2"
    draw.draw(row, catalogue.BY_NAME["hvfill_2"], tmp_path / "klayout_db.gds")
    assert build.same_layout(tmp_path / "hvfill_2.gds", tmp_path / "klayout_db.gds")


def test_neighbour_is_not_set_beside_itself(row, tmp_path, monkeypatch):
    monkeypatch.setattr(kitdrc, "run", lambda *arguments: {})
    monkeypatch.setattr(flexcell, "off_grid_pins", lambda *arguments: [])

    def beside(*arguments):
        raise AssertionError("the neighbour was set beside itself")

    monkeypatch.setattr(flexcell, "beside", beside)
    assert flexcell.first(row, catalogue.BY_NAME["hvinv_1"], tmp_path / "hvinv_1.gds", tmp_path) == ("flexcell", None)


@pytest.mark.slow
def test_flexcell_two_site_fill_is_kept(row, tmp_path):
    assert flexcell.first(row, catalogue.BY_NAME["hvfill_2"], tmp_path / "hvfill_2.gds", tmp_path) == ("flexcell", None)
    assert (tmp_path / "abutment.gds").is_file()
