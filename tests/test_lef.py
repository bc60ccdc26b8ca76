import klayout.db as kdb
import pytest

from andrive import build
from andrive.layout import catalogue, draw, lef, template


@pytest.fixture(scope="module")
def row():
    return template.from_kit(*catalogue.widest())


@pytest.fixture(scope="module")
def drawn(row, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for recipe in catalogue.CELLS:
        paths[recipe.name] = folder / f"{recipe.name}.gds"
        draw.draw(row, recipe, paths[recipe.name])
    return paths


def abstract(drawn, name):
    recipe = catalogue.BY_NAME[name]
    directions = {port: build.DIRECTIONS[port] for port in recipe.ports}
    return lef.Abstract(drawn[name], recipe.ports, directions)


def test_gate_area_of_hvinv_1_by_hand(drawn, row):
    gate, _ = abstract(drawn, "hvinv_1").antenna["A"]
    assert gate == pytest.approx(row.gate_length * (catalogue.N_WIDTH + catalogue.P_WIDTH), abs=1e-6)
    assert gate == pytest.approx(1.665, abs=1e-6)


def test_gate_area_of_hvbuf_4_is_its_first_stage_only(drawn, row):
    gate, _ = abstract(drawn, "hvbuf_4").antenna["A"]
    assert gate == pytest.approx(row.gate_length * (catalogue.N_WIDTH + catalogue.P_WIDTH), abs=1e-6)


def test_drain_area_of_hvinv_1_by_hand(drawn, row):
    _, diffusion = abstract(drawn, "hvinv_1").antenna["Y"]

    # the end column sits off the grid by the end shift
    gate_edge = row.site_width / 2 + row.column_pitch + row.gate_length / 2
    activ_edge = row.site_width / 2 + 2 * row.column_pitch - row.end_nudge + row.contact / 2 + row.contact_enclosure
    assert diffusion == pytest.approx((activ_edge - gate_edge) * (catalogue.N_WIDTH + catalogue.P_WIDTH), abs=1e-6)


def test_four_fingers_have_four_times_the_gate(drawn):
    one, _ = abstract(drawn, "hvinv_1").antenna["A"]
    four, _ = abstract(drawn, "hvinv_4").antenna["A"]
    assert four == pytest.approx(4 * one, abs=1e-6)


def test_signal_pins_are_centred_on_the_metal2_grid(drawn, row):
    for recipe in catalogue.CELLS:
        cell = abstract(drawn, recipe.name)
        for port, shapes in cell.pins.items():
            if port in lef.RAILS:
                continue
            strips = [box for box in cell.rectangles(shapes) if box.height() >= 2 * row.track / cell.dbu]
            assert strips, f"{recipe.name}/{port} has no strip that crosses two tracks"
            for box in strips:
                centre = box.center().x * cell.dbu
                assert (centre - row.site_width / 2) / row.site_width == pytest.approx(
                    round((centre - row.site_width / 2) / row.site_width), abs=1e-6), f"{recipe.name}/{port}"


def test_size_is_the_boundary(drawn, row):
    text = abstract(drawn, "hvbuf_4").text("hvsite", "test")
    assert "SIZE 5.76 BY 6.72 ;" in text
    assert "SITE hvsite ;" in text


def test_label_off_every_pin_fails(drawn, tmp_path):
    layout = kdb.Layout()
    layout.read(str(drawn["hvinv_1"]))
    cell = layout.top_cells()[0]
    texts = cell.shapes(layout.layer(*draw.layers()["Metal1.text"]))
    for shape in list(texts.each()):
        if shape.text.string == "A":
            texts.erase(shape)
    texts.insert(kdb.Text("A", kdb.Trans(-5000, -5000)))
    path = tmp_path / "moved.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="label of A lies on no pin"):
        abstract({"hvinv_1": path}, "hvinv_1")


def test_missing_label_fails(drawn, tmp_path):
    layout = kdb.Layout()
    layout.read(str(drawn["hvinv_1"]))
    cell = layout.top_cells()[0]
    cell.shapes(layout.layer(*draw.layers()["Metal1.text"])).clear()
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="has no label"):
        abstract({"hvinv_1": path}, "hvinv_1")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        lef.Abstract(tmp_path / "none.gds", ("VDD", "VSS"), {"VDD": "INOUT", "VSS": "INOUT"})


def built(tmp_path, drawn, path="klayout.db"):
    (tmp_path / "gds").mkdir()
    (tmp_path / "paths").mkdir()
    for name in ("hvinv_1", "hvbuf_4"):
        (tmp_path / "gds" / f"{name}.gds").write_bytes(drawn[name].read_bytes())
    (tmp_path / "paths" / "hvinv_1.json").write_text(f'{{"path": "{path}", "reason": null}}\n')


def test_unchanged_layout_is_reported(row, drawn, tmp_path, monkeypatch):
    built(tmp_path, drawn)

    def refuse(*arguments):
        raise AssertionError("a build that must change tried c4m-flexcell again")
    monkeypatch.setattr(build.flexcell, "first", refuse)
    assert build.main(["hvinv_1", "--out", str(tmp_path), "--must-change"]) == 1


def test_must_change_needs_the_recorded_path(drawn, tmp_path):
    built(tmp_path, drawn)
    (tmp_path / "paths" / "hvinv_1.json").unlink()
    with pytest.raises(FileNotFoundError, match="recorded path"):
        build.main(["hvinv_1", "--out", str(tmp_path), "--must-change"])


def test_must_change_refuses_an_unknown_path(drawn, tmp_path):
    built(tmp_path, drawn, "none")
    with pytest.raises(ValueError, match="records no drawing path"):
        build.main(["hvinv_1", "--out", str(tmp_path), "--must-change"])


def test_layout_comparison(drawn):
    assert build.same_layout(drawn["hvinv_1"], drawn["hvinv_1"])
    assert not build.same_layout(drawn["hvinv_1"], drawn["hvtie"])
    assert not build.same_layout(drawn["hvtie"], drawn["hvinv_1"])


# the flip-flop's Metal2
def test_reset_gate_area_counts_both_latches_through_metal2(drawn, row):
    inner = catalogue.BY_NAME["hvdfrtp_1"].stages[0]
    gate, diffusion = abstract(drawn, "hvdfrtp_1").antenna["RESET_B"]
    assert gate == pytest.approx(2 * row.gate_length * (inner.n_width + inner.p_width), abs=1e-6)
    assert gate == pytest.approx(1.62, abs=1e-6)
    assert diffusion == 0


def test_clock_gate_area_is_the_first_clock_inverter(drawn, row):
    inner = catalogue.BY_NAME["hvdfrtp_1"].stages[0]
    gate, _ = abstract(drawn, "hvdfrtp_1").antenna["CLK"]
    assert gate == pytest.approx(row.gate_length * (inner.n_width + inner.p_width), abs=1e-6)


def test_metal2_is_an_obstruction(drawn):
    cell = abstract(drawn, "hvdfrtp_1")
    layout, top = lef.read(drawn["hvdfrtp_1"])
    metal2 = lef.region(layout, top, "Metal2.drawing").merged()
    assert not metal2.is_empty()
    text = cell.text("hvsite", "test")
    obstruction = text[text.index("  OBS"):]
    assert "LAYER Metal2 ;" in obstruction
    area = 0.0
    for line in obstruction[obstruction.index("LAYER Metal2"):].splitlines()[1:]:
        if "RECT" not in line:
            break
        left, bottom, right, top_edge = (float(word) for word in line.split()[1:5])
        area += (right - left) * (top_edge - bottom)
    assert area == pytest.approx(metal2.area() * cell.dbu ** 2, abs=1e-6)


def test_cells_without_metal2_have_none_in_their_lef(drawn):
    for name in ("hvinv_1", "hvbuf_8", "hvtie"):
        assert "Metal2" not in abstract(drawn, name).text("hvsite", "test")
