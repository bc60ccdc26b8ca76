import copy
import dataclasses

import klayout.db as kdb
import pytest

from andrive.layout import catalogue, draw, kitdrc, template


@pytest.fixture(scope="module")
def row():
    return template.from_kit(*catalogue.widest())


def wider(row, steps=1):
    changed = copy.deepcopy(row)
    rail = changed.values["rail_width"]
    changed.values["rail_width"] = dataclasses.replace(rail, value=round(rail.value + steps * row.grid, 4))
    return changed


def rows(row, folder):
    """Every cell of the catalogue side by side, upright and mirrored, with flipped rows above and below
    sharing the VDD and the VSS edge, in one top cell 'rows'."""
    layout = kdb.Layout()
    layout.dbu = draw.DBU
    top = layout.create_cell("rows")
    height = draw.nm(row.height)
    x = 0
    for recipe in catalogue.CELLS:
        path = folder / f"{recipe.name}.gds"
        canvas = draw.draw(row, recipe, path)
        width = draw.nm(canvas.width)
        layout.read(str(path))
        cell = layout.cell(recipe.name)
        for column, mirrored in ((0, False), (1, True)):
            left = x + column * width
            shift = width if mirrored else 0
            top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(2 if mirrored else 0, mirrored, left + shift, 0)))
            for y in (-height, height):
                flip = kdb.Trans(2, False, left + shift, y + height) if mirrored else \
                    kdb.Trans(0, True, left, y + height)
                top.insert(kdb.CellInstArray(cell.cell_index(), flip))
        x += 2 * width
    path = folder / "rows.gds"
    layout.write(str(path))
    return path


@pytest.mark.slow
def test_derived_rail_is_clean_in_every_flip_and_abutment(row, tmp_path):
    assert kitdrc.run(rows(row, tmp_path), "rows", tmp_path / "drc") == {}


@pytest.mark.slow
def test_rail_one_grid_step_wider_breaks_m1_b(row, tmp_path):
    recipe = catalogue.BY_NAME["hvinv_1"]
    draw.draw(wider(row), recipe, tmp_path / "hvinv_1.gds")
    counts = kitdrc.run(tmp_path / "hvinv_1.gds", "hvinv_1", tmp_path / "drc")
    assert counts.get("M1.b", 0) > 0, counts


def test_the_wider_copy_leaves_the_template(row):
    assert wider(row).rail_width == pytest.approx(row.rail_width + row.grid)
    assert template.from_kit(*catalogue.widest()).rail_width == row.rail_width
