import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from andrive.layout import catalogue, corners, draw, kitdrc, lef, provenance, template
from andrive.layout.rules import RuleTable

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/cases/corners/unbanded_fill.patch"
C4M_EDGES = ROOT / "tests/cases/corners/c4m_edges.patch"
SITE = 0.48
HEIGHT = 6.72
SIZES = {"hvinv_1": 1.44, "hvinv_4": 4.32, "hvbuf_4": 5.76, "hvtap": 0.96, "hvtie": 1.44, "hvfill_1": 0.48,
         "hvfill_2": 0.96}
NAMES = list(SIZES)
ACTIVE = [name for name in NAMES if not name.startswith("hvfill")]


def spans(row):
    x, found = 0.0, []
    for place in row:
        found.append((round(x, 4), round(x + SIZES[place.cell], 4), place))
        x += SIZES[place.cell]
    return found


def row_pairs(array):
    """(rail, lower row, upper row) of every two rows that share a rail, as spans."""
    for number in range(len(array.rows) - 1):
        rail = "VDD" if number % 2 == 0 else "VSS"
        yield rail, spans(array.rows[number]), spans(array.rows[number + 1])


def meetings(array):
    """Every x at which a cell of the lower row ends and a cell of the upper row starts, as
    (rail, lower left, upper right, lower right, upper left), the last two None at an array edge."""
    found = set()
    for rail, lower, upper in row_pairs(array):
        lower_ends = {end: place for start, end, place in lower}
        lower_starts = {start: place for start, end, place in lower}
        upper_ends = {end: place for start, end, place in upper}
        for start, end, place in upper:
            if start in lower_ends:
                found.add((rail, lower_ends[start], place, lower_starts.get(start), upper_ends.get(start)))
    return found


def runs_across(array):
    """(rail, a, b) where b in the upper row starts one site after a in the lower row ends, with fill
    on both rows over that site."""
    fill = corners.Place("hvfill_1")
    found = set()
    for rail, lower, upper in row_pairs(array):
        lower_at = {start: place for start, end, place in lower}
        upper_at = {start: place for start, end, place in upper}
        for start, end, place in lower:
            after = round(end + SITE, 4)
            if lower_at.get(end) == fill and upper_at.get(end) == fill and after in upper_at:
                found.add((rail, place, upper_at[after]))
    return found


@pytest.fixture(scope="module")
def array():
    return corners.build(NAMES, SIZES, SITE, HEIGHT)


def test_every_ordered_pair_meets_corner_to_corner_at_both_rails_in_each_flip(array):
    fill = corners.Place("hvfill_1")
    found = meetings(array)
    for rail, a, b, flip_a, flip_b in itertools.product(("VDD", "VSS"), NAMES, NAMES, corners.FLIPS, corners.FLIPS):
        lower, upper = corners.Place(a, flip_a), corners.Place(b, flip_b)
        assert (rail, lower, upper, fill, fill) in found, (rail, lower, upper, "fill")
        assert (rail, lower, upper, lower, upper) in found, (rail, lower, upper, "cells")


def test_active_fill_active_runs_in_a_row_and_across_both_rails(array):
    fill = corners.Place("hvfill_1")
    across = runs_across(array)
    straight = set()
    for row in array.rows:
        for first, middle, last in zip(row, row[1:], row[2:]):
            if middle == fill:
                straight.add((first, last))
    for a, b, flip_a, flip_b in itertools.product(ACTIVE, ACTIVE, corners.FLIPS, corners.FLIPS):
        lower, upper = corners.Place(a, flip_a), corners.Place(b, flip_b)
        assert (lower, upper) in straight
        for rail in ("VDD", "VSS"):
            assert (rail, lower, upper) in across, (rail, lower, upper)


def side_by_side(row):
    """(a, b) of every two neighbours in a row, and (a, b) of every active cell, one fill, active cell."""
    fill = corners.Place("hvfill_1")
    pairs = set(zip(row, row[1:]))
    runs = {(first, last) for first, middle, last in zip(row, row[1:], row[2:]) if middle == fill}
    return pairs, runs


def free_edges(array):
    """The bottom row, upright with its VSS edge free, and the top row, which must be upright too so that its
    free edge is VDD."""
    assert len(array.rows) % 2 == 1
    return {"VSS": array.rows[0], "VDD": array.rows[-1]}


def test_both_free_edges_hold_every_ordered_pair_and_every_run_in_each_flip(array):
    for rail, row in free_edges(array).items():
        pairs, runs = side_by_side(row)
        for a, b, flip_a, flip_b in itertools.product(NAMES, NAMES, corners.FLIPS, corners.FLIPS):
            left, right = corners.Place(a, flip_a), corners.Place(b, flip_b)
            assert (left, right) in pairs, (rail, left, right)
            if a in ACTIVE and b in ACTIVE:
                assert (left, right) in runs, (rail, left, right)


def test_every_row_is_as_long_as_the_free_edge_rows(array):
    free = round(sum(SIZES[p.cell] for p in corners.free_edge_row(NAMES, NAMES, ACTIVE, ACTIVE)), 4)
    assert free > corners.ROW_LENGTH
    assert array.width == pytest.approx(free)


def test_rows_are_one_width_and_whole_sites(array):
    widths = {round(sum(SIZES[p.cell] for p in row), 4) for row in array.rows}
    assert widths == {array.width}
    assert len(array.rows) % 2 == 1


def test_schematic_names_each_instance_once_with_rails_shared(array):
    text = corners.cdl(array, SIZES)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == sum(len(row) for row in array.rows)
    for line in lines:
        words = line.split()
        ports = catalogue.BY_NAME[words[-1]].ports
        assert [node for port, node in zip(ports, words[1:-1]) if port in ("VDD", "VSS")] == \
            [port for port in ports if port in ("VDD", "VSS")]
    signals = [node for line in lines for node in line.split()[1:-1] if node not in ("VDD", "VSS")]
    assert len(signals) == len(set(signals))


# arrays split by their transistors
COUNTS = {"hvinv_1": 2, "hvinv_4": 8, "hvbuf_4": 10, "hvtap": 0, "hvtie": 2, "hvfill_1": 0, "hvfill_2": 0}


def split_arrays(most):
    return {cell: [corners.build(group, SIZES, SITE, HEIGHT, [cell])
                   for group in corners.groups(cell, NAMES, SIZES, HEIGHT, COUNTS, most)] for cell in NAMES}


def test_split_arrays_hold_every_pair_corner_to_corner_and_across_a_fill():
    fill = corners.Place("hvfill_1")
    pieces = [array for arrays in split_arrays(150).values() for array in arrays]
    assert len(pieces) > len(NAMES)
    found = set().union(*(meetings(array) for array in pieces))
    across = set().union(*(runs_across(array) for array in pieces))
    for rail, a, b, flip_a, flip_b in itertools.product(("VDD", "VSS"), NAMES, NAMES, corners.FLIPS, corners.FLIPS):
        lower, upper = corners.Place(a, flip_a), corners.Place(b, flip_b)
        assert (rail, lower, upper, fill, fill) in found, (rail, lower, upper, "fill")
        assert (rail, lower, upper, lower, upper) in found, (rail, lower, upper, "cells")
        if a in ACTIVE and b in ACTIVE:
            assert (rail, lower, upper) in across, (rail, lower, upper)


def test_split_arrays_hold_every_pair_and_run_at_both_free_edges():
    pieces = [array for arrays in split_arrays(150).values() for array in arrays]
    for rail in ("VDD", "VSS"):
        pairs, runs = set(), set()
        for array in pieces:
            found = side_by_side(free_edges(array)[rail])
            pairs |= found[0]
            runs |= found[1]
        for a, b, flip_a, flip_b in itertools.product(NAMES, NAMES, corners.FLIPS, corners.FLIPS):
            left, right = corners.Place(a, flip_a), corners.Place(b, flip_b)
            assert (left, right) in pairs, (rail, left, right)
            if a in ACTIVE and b in ACTIVE:
                assert (left, right) in runs, (rail, left, right)


def test_a_group_at_the_bound_stays_whole_and_one_past_it_splits():
    cell = "hvbuf_4"
    whole = corners.devices(corners.build(NAMES, SIZES, SITE, HEIGHT, [cell]), COUNTS)
    assert corners.groups(cell, NAMES, SIZES, HEIGHT, COUNTS, whole) == [NAMES]
    assert len(corners.groups(cell, NAMES, SIZES, HEIGHT, COUNTS, whole - 1)) == 2


def test_groups_keep_the_order_of_the_upper_cells():
    for cell in NAMES:
        groups = corners.groups(cell, NAMES, SIZES, HEIGHT, COUNTS, 150)
        assert [name for group in groups for name in group] == NAMES


def test_each_split_array_is_within_the_bound_unless_it_holds_one_pair():
    for cell, arrays in split_arrays(150).items():
        for array in arrays:
            uppers = {place.cell for row in array.rows for place in row} - {cell, "hvfill_1", "hvfill_2"}
            assert corners.devices(array, COUNTS) <= 150 or len(uppers) <= 1, cell


def test_devices_are_counted_from_the_schematics(tmp_path):
    (tmp_path / "hvinv_1.cdl").write_text(".SUBCKT hvinv_1 A Y VDD VSS\nMN0 Y A VSS VSS n\nMP0 Y A VDD VDD p\n.ENDS\n")
    assert corners.schematic_devices(["hvinv_1"], tmp_path) == {"hvinv_1": 2}
    with pytest.raises(FileNotFoundError, match="hvtie"):
        corners.schematic_devices(["hvtie"], tmp_path)


def test_piece_names():
    assert corners.piece_name("hvinv_1") == "hvcorners_hvinv_1"
    assert corners.piece_name("hvdfrtp_1", 1) == "hvcorners_hvdfrtp_1_b"


def test_padding_takes_two_sites_to_a_fill_cell():
    assert corners.padded([], 5 * SITE, SIZES, SITE) == [corners.Place("hvfill_2")] * 2 + [corners.Place("hvfill_1")]
    assert corners.padded([corners.Place("hvinv_1")], 1.44 + 4 * SITE, SIZES, SITE)[1:] == [
        corners.Place("hvfill_2")] * 2
    assert corners.padded([], SITE, SIZES, SITE) == [corners.Place("hvfill_1")]


def test_gap_of_no_whole_site_fails():
    with pytest.raises(ValueError, match="no whole number of sites"):
        corners.padded([], 0.5, SIZES, SITE)
    with pytest.raises(ValueError, match="no whole number of sites"):
        corners.padded([corners.Place("hvinv_4")], 1.0, SIZES, SITE)


def one_cell(path, name, width, height, boundary=True):
    layout = kdb.Layout()
    layout.dbu = draw.DBU
    cell = layout.create_cell(name)
    layer = draw.layers()["prBoundary.boundary" if boundary else "Metal1.drawing"]
    cell.shapes(layout.layer(*layer)).insert(kdb.Box(0, 0, draw.nm(width), draw.nm(height)))
    layout.write(str(path / f"{name}.gds"))


def test_missing_cell_fails(tmp_path):
    one_cell(tmp_path, "hvinv_1", 1.44, HEIGHT)
    with pytest.raises(FileNotFoundError, match="hvinv_4"):
        corners.widths(tmp_path, ["hvinv_1", "hvinv_4"])


def test_cells_of_two_heights_fail(tmp_path):
    one_cell(tmp_path, "hvinv_1", 1.44, HEIGHT)
    one_cell(tmp_path, "hvinv_4", 4.32, HEIGHT + 0.42)
    with pytest.raises(ValueError, match="not one row height"):
        corners.widths(tmp_path, ["hvinv_1", "hvinv_4"])


def test_cell_without_boundary_fails(tmp_path):
    one_cell(tmp_path, "hvinv_1", 1.44, HEIGHT, boundary=False)
    with pytest.raises(ValueError, match="no prBoundary"):
        corners.widths(tmp_path, ["hvinv_1"])


def test_file_holding_another_cell_fails(tmp_path):
    one_cell(tmp_path, "hvinv_4", 4.32, HEIGHT)
    (tmp_path / "hvinv_4.gds").rename(tmp_path / "hvinv_1.gds")
    with pytest.raises(ValueError, match="holds hvinv_4, not hvinv_1"):
        corners.widths(tmp_path, ["hvinv_1"])


def test_widths_read_from_built_cells(tmp_path):
    one_cell(tmp_path, "hvinv_1", 1.44, HEIGHT)
    one_cell(tmp_path, "hvtap", 0.96, HEIGHT)
    assert corners.widths(tmp_path, ["hvinv_1", "hvtap"]) == ({"hvinv_1": 1.44, "hvtap": 0.96}, HEIGHT)


# edge classes
@pytest.fixture(scope="module")
def row():
    return template.from_kit(*catalogue.widest())


@pytest.fixture(scope="module")
def halo(row):
    return corners.halo(row)[0]


def test_halo_is_the_largest_rule_distance_that_the_template_reads(row):
    distance, rules = corners.halo(row)
    assert (distance, rules) == (0.86, ("TGO_f",))
    read = set(provenance.READ) - set(corners.NOT_DISTANCES)
    assert distance == max(row.rules[key] for key in read)
    assert row.rules["M1_e_cr"] > distance


def test_halo_follows_a_larger_rule():
    wider = template.from_kit(*catalogue.widest(), rules=RuleTable.from_kit().replaced(TGO_a=0.95))
    assert corners.halo(wider) == (0.95, ("TGO_a",))


def clipped_window(path, side, distance):
    """The shapes of one cell within distance of its left or right edge, cut out by Layout.clip and moved to
    that edge: {(layer, datatype): (region, texts)} without empty layers."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    edge = kdb.Region(cell.begin_shapes_rec(layout.layer(*draw.layers()["prBoundary.boundary"]))).bbox()
    x = edge.left if side == "left" else edge.right
    reach = draw.nm(distance)
    whole = cell.bbox()
    cut = layout.cell(layout.clip(cell.cell_index(), kdb.Box(x - reach, whole.bottom, x + reach, whole.top)))
    found = {}
    for index in layout.layer_indexes():
        region = kdb.Region(cut.begin_shapes_rec(index)).merged().moved(-x, 0)
        texts = sorted((text.string, text.x - x, text.y) for text in kdb.Texts(cut.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            info = layout.get_info(index)
            found[info.layer, info.datatype] = (region, texts)
    return found


def same_windows(first, second):
    return first.keys() == second.keys() and all(
        first[key][1] == second[key][1] and (first[key][0] ^ second[key][0]).is_empty() for key in first)


def test_every_built_cell_equals_the_first_of_its_class_within_the_halo(halo):
    gds = ROOT / "build" / "gds"
    names = [recipe.name for recipe in catalogue.CELLS]
    classes = corners.classes(gds, names, halo)
    assert sorted(name for members in classes for name in members) == sorted(names)
    for members in classes:
        for name in members[1:]:
            for side in ("left", "right"):
                assert same_windows(clipped_window(gds / f"{members[0]}.gds", side, halo),
                                    clipped_window(gds / f"{name}.gds", side, halo)), (name, members[0], side)
    firsts = [members[0] for members in classes]
    for number, first in enumerate(firsts):
        for other in firsts[number + 1:]:
            assert not all(same_windows(clipped_window(gds / f"{first}.gds", side, halo),
                                        clipped_window(gds / f"{other}.gds", side, halo))
                           for side in ("left", "right")), (first, other)


def past_rows(path, row, recipe):
    """Layers on which the cell in path and the row frame of its width and kind differ above its top edge or
    below its bottom edge, texts included."""
    layout, cell = corners.read_cell(path, recipe.name)
    box = lef.region(layout, cell, "prBoundary.boundary").bbox()
    frame = draw.framed(row, recipe, round(box.width() * layout.dbu / row.site_width))
    far = 10 * max(cell.bbox().width(), cell.bbox().height(), frame.cell.bbox().height())
    outside = kdb.Region(kdb.Box(-far, -far, far, far)) - kdb.Region(kdb.Box(-far, box.bottom, far, box.top))
    found = []
    for key, number in draw.layers().items():
        own = kdb.Region(cell.begin_shapes_rec(layout.layer(*number))) & outside
        theirs = kdb.Region(frame.cell.begin_shapes_rec(frame.layers[key])) & outside
        texts = [text for text in kdb.Texts(cell.begin_shapes_rec(layout.layer(*number))).each()
                 if outside.interacting(kdb.Region(text.bbox().enlarged(1))).count()]
        if not (own ^ theirs).is_empty() or texts:
            found.append(key)
    return found


def test_every_built_cell_reaches_past_its_top_and_bottom_edges_as_its_row_frame(row):
    for recipe in catalogue.CELLS:
        assert past_rows(ROOT / "build" / "gds" / f"{recipe.name}.gds", row, recipe) == [], recipe.name


def test_nwell_one_grid_step_higher_past_the_top_edge_is_found(row, tmp_path):
    recipe = catalogue.BY_NAME["hvinv_1"]
    canvas = draw.draw(row, recipe, tmp_path / "hvinv_1.gds")
    assert past_rows(tmp_path / "hvinv_1.gds", row, recipe) == []
    canvas.box("NWell.drawing", 0.2, row.nwell_top, 0.4, row.nwell_top + 0.005)
    canvas.write(tmp_path / "hvinv_1.gds")
    assert past_rows(tmp_path / "hvinv_1.gds", row, recipe) == ["NWell.drawing"]


def test_pin_label_below_the_bottom_edge_is_found(row, tmp_path):
    recipe = catalogue.BY_NAME["hvfill_1"]
    canvas = draw.draw(row, recipe, tmp_path / "hvfill_1.gds")
    canvas.label("VSS", 0.24, -0.005)
    canvas.write(tmp_path / "hvfill_1.gds")
    assert past_rows(tmp_path / "hvfill_1.gds", row, recipe) == ["Metal1.text"]


def test_missing_cell_fails_the_frame_comparison(row, tmp_path):
    with pytest.raises(FileNotFoundError, match="hvtap.gds"):
        past_rows(tmp_path / "hvtap.gds", row, catalogue.BY_NAME["hvtap"])


def test_a_flexcell_cell_equals_its_klayout_db_drawing_within_the_halo_or_starts_a_class(row, halo, tmp_path):
    """A flexcell cell whose side edges differ from the klayout.db drawing of its recipe must be the first of
    its edge class, so that the corner arrays, which the sign-off checks, place it."""
    gds = ROOT / "build" / "gds"
    names = [recipe.name for recipe in catalogue.CELLS]
    firsts = {members[0] for members in corners.classes(gds, names, halo)}
    flexcell_cells = [name for name in names
                      if json.loads((ROOT / "build" / "paths" / f"{name}.json").read_text())["path"] == "flexcell"]
    assert "hvfill_2" in flexcell_cells
    for name in flexcell_cells:
        draw.draw(row, catalogue.BY_NAME[name], tmp_path / f"{name}.gds")
        same = all(same_windows(clipped_window(gds / f"{name}.gds", side, halo),
                                clipped_window(tmp_path / f"{name}.gds", side, halo)) for side in ("left", "right"))
        assert same or name in firsts, name


def depth_bands(path, name):
    """Per layer, the shapes within the row's height past each side edge (outside) and inside it (inside),
    with x taken as the distance from that edge, so that a neighbour's overhang and a cell's own band can
    be compared whichever way either is flipped."""
    layout, cell = corners.read_cell(path, name)
    box = lef.region(layout, cell, "prBoundary.boundary").bbox()
    far = 10 * cell.bbox().width()
    outside, inside = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(cell.begin_shapes_rec(index))
        mirrored = region.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))
        past = (region & kdb.Region(kdb.Box(box.right, box.bottom, box.right + far, box.top))).moved(-box.right, 0)
        past += (mirrored & kdb.Region(kdb.Box(-box.left, box.bottom, -box.left + far, box.top))).moved(box.left, 0)
        within = [(region & kdb.Region(box)).moved(-box.left, 0),
                  (mirrored & kdb.Region(box.transformed(kdb.Trans(kdb.Trans.M90, 0, 0)))).moved(box.right, 0)]
        outside[info.layer, info.datatype] = past.merged()
        inside[info.layer, info.datatype] = within
    return outside, inside


def uncovered(bands, later):
    found = []
    for name in later:
        _, inside = bands[name]
        for neighbour, (outside, _) in bands.items():
            for key, overhang in outside.items():
                for side, own in zip(("left", "right"), inside.get(key, [kdb.Region(), kdb.Region()])):
                    if not (overhang - own).is_empty():
                        found.append(f"{neighbour} on {key[0]}/{key[1]} at the {side} edge of {name}")
    return found


@pytest.fixture(scope="module")
def built_bands():
    gds = ROOT / "build" / "gds"
    return {recipe.name: depth_bands(gds / f"{recipe.name}.gds", recipe.name) for recipe in catalogue.CELLS}


def test_every_overhang_lies_inside_the_cells_not_placed_in_the_arrays(halo, built_bands):
    """A class's later cells meet their neighbours only through the halo if every shape that a neighbour
    draws past its side edge, within the row, falls on the same layer of the later cell."""
    names = list(built_bands)
    later = [name for members in corners.classes(ROOT / "build" / "gds", names, halo) for name in members[1:]]
    assert later
    assert uncovered(built_bands, later) == []


def test_an_overhang_past_a_cell_without_that_band_is_found(built_bands):
    # the one-site fill stops the pSD of the well, which its neighbours carry 0.075 um past their edges
    found = uncovered(built_bands, ["hvfill_1"])
    assert "hvinv_1 on 14/0 at the left edge of hvfill_1" in found
    assert "hvinv_1 on 14/0 at the right edge of hvfill_1" in found


def test_built_arrays_hold_only_the_first_cells_and_are_the_ones_signed_off(halo):
    names = [recipe.name for recipe in catalogue.CELLS]
    firsts = {members[0] for members in corners.classes(ROOT / "build" / "gds", names, halo)}
    built = sorted((ROOT / "build" / "corners").glob(f"{corners.NAME}_*.gds"))
    placed = set()
    for path in built:
        layout = kdb.Layout()
        layout.read(str(path))
        placed |= {instance.cell.name for instance in layout.top_cell().each_inst()}
    assert placed == firsts
    listed = re.findall(rf'^name = "({corners.NAME}_\w+)"', (ROOT / "signoff/andrive.toml").read_text(), re.M)
    assert sorted(listed) == [path.stem for path in built]


WIDTH = 3.84


def edge_cell(folder, name, width=WIDTH, extra=()):
    """A cell with a rail, an Activ and a label at the same distances from each side edge, whatever its
    width, and extra Metal1 boxes (left, right) in um."""
    layout = kdb.Layout()
    layout.dbu = draw.DBU
    cell = layout.create_cell(name)
    numbers = draw.layers()

    def box(layer, left, right, bottom, top):
        cell.shapes(layout.layer(*numbers[layer])).insert(
            kdb.Box(draw.nm(left), draw.nm(bottom), draw.nm(right), draw.nm(top)))

    box("prBoundary.boundary", 0, width, 0, HEIGHT)
    box("Metal1.drawing", 0, width, 0, 0.5)
    box("NWell.drawing", -0.5, width + 0.5, 3.5, HEIGHT + 0.5)
    box("Activ.drawing", 0.3, 1.0, 1.0, 2.0)
    box("Activ.drawing", width - 1.0, width - 0.3, 1.0, 2.0)
    cell.shapes(layout.layer(*numbers["Metal1.text"])).insert(kdb.Text("VSS", kdb.Trans(draw.nm(0.2), draw.nm(0.25))))
    for left, right in extra:
        box("Metal1.drawing", left, right, 3.0, 3.5)
    layout.write(str(folder / f"{name}.gds"))


def test_cells_of_two_widths_with_equal_edges_form_one_class(tmp_path, halo):
    edge_cell(tmp_path, "narrow", 2.40)
    edge_cell(tmp_path, "wide", 8.16, extra=[(halo + 1.0, 8.16 - halo - 1.0)])
    assert corners.classes(tmp_path, ["narrow", "wide"], halo) == [["narrow", "wide"]]


def test_a_shape_just_inside_the_halo_of_the_left_edge_splits_a_class(tmp_path, halo):
    edge_cell(tmp_path, "plain")
    edge_cell(tmp_path, "inside", extra=[(halo - 0.005, halo + 0.5)])
    assert corners.classes(tmp_path, ["plain", "inside"], halo) == [["plain"], ["inside"]]


def test_a_shape_just_outside_the_halo_keeps_the_class(tmp_path, halo):
    edge_cell(tmp_path, "plain")
    edge_cell(tmp_path, "outside", extra=[(halo, halo + 0.5), (WIDTH - halo - 0.5, WIDTH - halo)])
    assert corners.classes(tmp_path, ["plain", "outside"], halo) == [["plain", "outside"]]


def test_a_shape_just_inside_the_halo_of_the_right_edge_splits_a_class(tmp_path, halo):
    edge_cell(tmp_path, "plain")
    edge_cell(tmp_path, "inside", extra=[(WIDTH - halo - 0.5, WIDTH - halo + 0.005)])
    assert corners.classes(tmp_path, ["plain", "inside"], halo) == [["plain"], ["inside"]]


def test_a_label_within_the_halo_splits_a_class(tmp_path, halo):
    edge_cell(tmp_path, "plain")
    edge_cell(tmp_path, "labelled")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "labelled.gds"))
    text = kdb.Text("VDD", kdb.Trans(draw.nm(WIDTH - halo + 0.005), draw.nm(HEIGHT - 0.25)))
    layout.top_cell().shapes(layout.layer(*draw.layers()["Metal1.text"])).insert(text)
    layout.write(str(tmp_path / "labelled.gds"))
    assert corners.classes(tmp_path, ["plain", "labelled"], halo) == [["plain"], ["labelled"]]


def test_a_cell_that_matches_no_class_forms_its_own_and_later_cells_join_theirs(tmp_path, halo):
    edge_cell(tmp_path, "first")
    edge_cell(tmp_path, "odd", extra=[(0.1, 0.3)])
    edge_cell(tmp_path, "second", 5.76)
    edge_cell(tmp_path, "also_odd", 2.40, extra=[(0.1, 0.3)])
    edge_cell(tmp_path, "right_odd", extra=[(WIDTH - 0.3, WIDTH - 0.1)])
    names = ["first", "odd", "second", "also_odd", "right_odd"]
    assert corners.classes(tmp_path, names, halo) == [["first", "second"], ["odd", "also_odd"], ["right_odd"]]


def test_missing_gds_fails_the_classes(tmp_path, halo):
    edge_cell(tmp_path, "first")
    with pytest.raises(FileNotFoundError, match="second.gds"):
        corners.classes(tmp_path, ["first", "second"], halo)


def test_unreadable_gds_fails_the_classes(tmp_path, halo):
    edge_cell(tmp_path, "first")
    (tmp_path / "second.gds").write_bytes(b"not a layout\n")
    with pytest.raises(ValueError, match="second.gds cannot be read"):
        corners.classes(tmp_path, ["first", "second"], halo)


def test_gds_holding_another_cell_fails_the_classes(tmp_path, halo):
    edge_cell(tmp_path, "other")
    (tmp_path / "other.gds").rename(tmp_path / "first.gds")
    with pytest.raises(ValueError, match="holds other, not first"):
        corners.classes(tmp_path, ["first"], halo)


def test_generate_prints_the_classes_and_removes_arrays_of_an_earlier_build(tmp_path, row, capsys):
    gds, out = tmp_path / "gds", tmp_path / "corners"
    gds.mkdir()
    out.mkdir()
    for recipe in catalogue.CELLS:
        draw.draw(row, recipe, gds / f"{recipe.name}.gds")
    (out / "hvcorners_hvbuf_8_c.gds").write_bytes(b"")
    (out / "hvcorners_hvbuf_8_c.cdl").write_text("")
    generated = corners.generate(gds, out, row=row)
    assert sorted(path.stem for path in out.glob("*.gds")) == sorted(generated.arrays)
    assert sorted(path.stem for path in out.glob("*.cdl")) == sorted(generated.arrays)
    printed = capsys.readouterr().out
    assert "hvcorners: halo 0.86 um, from TGO.f" in printed
    for members in generated.classes:
        assert f"hvcorners: class {members[0]}: {' '.join(members)}" in printed


DRAW_ALL = """
import sys
from pathlib import Path
from andrive.layout import catalogue, corners, draw, flexcell, template
row = template.from_kit(*catalogue.widest())
gds = Path(sys.argv[1])
gds.mkdir()
by_flexcell = set(sys.argv[3:])
for recipe in catalogue.CELLS:
    (flexcell.draw if recipe.name in by_flexcell else draw.draw)(row, recipe, gds / f"{recipe.name}.gds")
corners.generate(gds, sys.argv[2])
"""


def patched_arrays(tmp_path, patch, by_flexcell=()):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "andrive", copy / "andrive", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", copy / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-c", DRAW_ALL, str(tmp_path / "gds"), str(tmp_path / "corners"), *by_flexcell],
                   cwd=copy, check=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    return tmp_path / "corners"


@pytest.mark.slow
def test_fill_without_tie_band_breaks_psd_a_in_the_array(tmp_path):
    folder = patched_arrays(tmp_path, PATCH)
    name = min(path.stem for path in folder.glob(f"{corners.piece_name('hvinv_1')}*.gds"))
    counts = kitdrc.run(folder / f"{name}.gds", name, tmp_path / "drc")
    assert counts.get("pSD.a", 0) > 0, counts


def markers(report, rule):
    """Bounding boxes in um of the items of one rule in a KLayout report database."""
    database = rdb.ReportDatabase("")
    database.load(str(report))
    category = database.category_by_path(rule) or database.category_by_path(f"'{rule}'")
    if category is None:
        return []
    found = []
    for item in database.each_item_per_category(category.rdb_id()):
        box = kdb.DBox()
        for value in item.each_value():
            if value.is_edge_pair():
                box += value.edge_pair().bbox()
            elif value.is_polygon():
                box += value.polygon().bbox()
            elif value.is_box():
                box += value.box()
        assert not box.empty(), f"an item of {rule} in {report} has no shape that this reader knows"
        found.append(box)
    return found


@pytest.mark.slow
def test_c4m_edges_of_the_two_site_fill_break_nw_b_at_the_free_vdd_edge(tmp_path):
    folder = patched_arrays(tmp_path, C4M_EDGES, ["hvfill_2"])
    name = min(path.stem for path in folder.glob(f"{corners.piece_name('hvfill_2')}*.gds"))
    counts = kitdrc.run(folder / f"{name}.gds", name, tmp_path / "drc")
    assert counts.get("NW.b", 0) > 0, counts
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    edge = kdb.Region(layout.top_cell().begin_shapes_rec(
        layout.layer(*draw.layers()["prBoundary.boundary"]))).bbox().top * layout.dbu
    found = [box for report in sorted((tmp_path / "drc").glob("*.lyrdb")) for box in markers(report, "NW.b")]
    assert len(found) == counts["NW.b"]
    assert all(box.bottom >= edge for box in found), (edge, [str(box) for box in found])
