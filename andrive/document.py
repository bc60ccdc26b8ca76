from andrive.block import ratings
from andrive.block.grid import DESIGN_PERIOD, RAIL_LAYER
from andrive.layout import catalogue, corners, flexcell, provenance

C4M_NAMES = {"hvinv_1": "inv_x1", "hvinv_2": "inv_x2", "hvinv_4": "inv_x4", "hvbuf_2": "buf_x2", "hvbuf_4": "buf_x4",
             "hvdfrtp_1": "dffnr_x1"}


def c4m_sizes():
    from c4m.pdk import ihpsg13g2

    sizes = {}
    for ours, theirs in C4M_NAMES.items():
        boundary = ihpsg13g2.stdcell3v3lib.cells[theirs].layout.boundary
        sizes[ours] = (theirs, round(boundary.right - boundary.left, 3), round(boundary.top - boundary.bottom, 3))
    return sizes


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        for cell in row[1:]:
            lines.append("     - " + str(cell))
    return lines + [""]


def number(value):
    return f"{value:g}"


def corners_section(t, generated):
    r = t.rules
    arrays = generated.arrays
    side, site = t.implant_side, t.site_width
    names = list(arrays)
    count = sum(array.count for array in arrays.values())
    rows = sum(len(array.rows) for array in arrays.values())
    largest = max(arrays.values(), key=lambda array: array.width * array.height)
    rules = corners.rule_names(generated.rules)
    source = f"which {rules} give alike" if len(generated.rules) > 1 else f"from {rules}"
    return ["Corner placement", "----------------", "",
            "Two rows that share a rail meet along it, and a placer can end a cell in one row exactly where a "
            "cell in the other row starts. A shape that reaches past a side edge then meets the other row's "
            "shape at that corner only. "
            f"The tie-band pSD reaches {number(side)} um past each side edge. If fill on the other "
            f"diagonal carried no band, the two cells' bands would meet through a neck of {number(round(2 * side, 4))} "
            f"um, below pSD.a ({number(r['pSD_a'])} um). "
            "No overhang of a band that stops at fill serves both that corner and a row of an active cell, "
            f"one fill site and an active cell, where the {number(site)} um site less both overhangs must "
            f"keep pSD.b ({number(r['pSD_b'])} um). "
            "The fill cells therefore carry the tie-band pSD as well, and the band runs unbroken along "
            "every row. "
            "The pSD in the well still stops at fill, and across one fill site it keeps "
            f"{number(round(site - 2 * side, 4))} um, which the template checks against pSD.b. "
            "NWell and ThickGateOx are drawn in every cell, fill included.", "",
            "Two row cells are of one edge class when their shapes on every layer within a halo of each side "
            "edge are equal. "
            "The halo is the largest distance among the rules that the template reads. "
            f"It is {number(generated.halo)} um, {source}. "
            "M1.d, an area, and M1.e_cr, the length of a parallel run, are not taken as distances. "
            "The contacts of each tie are laid from each end inward at the contact pitch, the first at Cnt.c "
            "from the end of the tie's Activ, and where the two runs meet closer than the pitch one contact "
            "at their midpoint takes the place of both. "
            "The contacts near a side edge therefore lie as far from it in every cell, whatever its width. "
            "``python -m andrive.layout.corners`` finds the classes on the built cells, comparing the shapes "
            "within the halo of the left edge and those within the halo of the right edge, each taken from its "
            "edge, exactly. "
            "A cell whose edges equal those of no earlier cell starts a class of its own. "
            f"The {len(generated.classes)} classes are these, each named by its first cell in catalogue order.", "",
            *table(["class", "cells"], [[members[0], ", ".join(members)] for members in generated.classes], [20, 80]),
            "The corner arrays are built from the first cell of each class. "
            "They hold every ordered pair of these cells corner to corner across a "
            "shared VSS rail and across a shared VDD rail, in each flip of either cell, once with fill on the "
            "other diagonal and once with the same two cells there, so that four cells meet. "
            "They also hold an active cell, one fill site and an active cell, for every ordered pair of "
            "active cells among them in each flip, in one row and across a corner at each rail. "
            "Rows alternate from a VSS edge at the bottom, so a block with an odd number of rows has a VDD edge "
            "at its top that meets no row. "
            "The bottom row of each array, whose VSS edge meets no row, and its top row, an upright row whose "
            "VDD edge meets no row, each hold every ordered pair side by side in each flip and the runs of an "
            "active cell, one fill site and an active cell. "
            "The rows between them are packed to the same length. "
            "The pairs are split by their lower or left cell, and the pairs of one lower cell are split "
            f"further by their upper cell so that no array holds more than {corners.MOST_DEVICES} transistors "
            "of the schematics, because netgen's time grows faster than the square of the devices in one "
            f"array. The arrays are named ``{names[0]}`` to ``{names[-1]}``, with a letter after the cell "
            "where its pairs take more than one array. "
            f"The {len(arrays)} arrays have {count} instances in {rows} rows in all, and the largest measures "
            f"{number(largest.width)} × {number(largest.height)} um. "
            "``make`` lays them out from the built cells with ``python -m andrive.layout.corners``, and the sign-off "
            "runs the kit's DRC and LVS on each as on any cell. "
            "``tests/test_corners.py`` requires every built cell to equal the first cell of its class within "
            "the halo, reading the built GDS. "
            "A neighbour's NWell, pSD and ThickGateOx reach past the shared edge into a cell, and the test also "
            "requires every such overhang, within the row, to fall on the same layer of each cell that the "
            "arrays leave out, so that such a cell meets its neighbours only through the halo. "
            "It requires every built cell's shapes above its top edge and below its bottom edge to equal those "
            "of the row frame of its width and kind, so that the cells of a class also meet a free row edge "
            "alike. "
            "It draws the fill cells without the band in a copy of the generators and requires an array to fail "
            "pSD.a, and it draws ``hvfill_2`` by c4m-flexcell with c4m's own NWell and pSD and requires the "
            "free VDD edge of its array to fail NW.b.", ""]


def template_rst(t, sizes, theirs, header, generated):
    per_um = ratings.rating(ratings.from_kit(), RAIL_LAYER)
    rating = t.rail_width * per_um
    r, rail = t.rules, t.values["rail_width"]
    low, high = t.strap_ends
    lines = [f".. {header}", "", "Row template", "============", "",
             "The row is derived from the kit's rule values by ``andrive/layout/template.py``. "
             "Each value below names the rule or finger width that binds it now, and after it the other "
             "rules and widths that it reads. "
             f"Every value lies on the kit's manufacturing grid of {number(t.grid)} um, the MANUFACTURINGGRID "
             "of the technology LEF. "
             "The cells sit in rows of their own, which never abut ``sg13g2_stdcell`` rows.", "",
             "Row height", "----------", "",
             f"The row is {t.tracks} Metal1 tracks of {number(t.track)} um high ({number(t.height)} um). "
             "This is the least whole number of tracks that holds the widest n-type finger of the catalogue "
             f"({number(catalogue.N_WIDTH)} um) and the widest p-type finger ({number(catalogue.P_WIDTH)} um) "
             "between the ties, with NW.d1 and NW.c1 on either side of the well edge and pSD.j1 and pSD.i1 "
             "between the transistors and the tie implants. "
             "The starting value of the architecture, 16 tracks, is confirmed.", "",
             "Values", "------", ""]
    rows = [[v.name, number(v.value), v.bound_by, v.also_read or "none", v.meaning] for v in t.values.values()]
    lines += table(["name", "value (um)", "bound by", "also read", "meaning"], rows, [16, 9, 18, 22, 35])
    lines += ["Edges", "-----", "",
              "The edges follow c4m-flexcell's canvas. "
              "The Metal1 rails lie inside the outline, VSS from the bottom edge up and VDD from the top edge "
              "down, so flipped rows form a rail of twice the width on the shared edge. "
              "The substrate tie and the NWell tie lie under the rails, inset from every edge by half of Act.b, "
              "so that ties of abutted and flipped cells keep their spacing. "
              "NWell reaches past the top edge and past the sides far enough to enclose the NWell tie by NW.e1, "
              "and ThickGateOx covers the outline grown by half of TGO.f less one site, so that a one-site fill "
              "alone is TGO.f wide. This also reaches TGO.a past the tie and finger Activ nearest each edge, "
              "and abutted and flipped cells form one well and one oxide band. "
              "pSD runs from the well edge up to the NWell tie and over the substrate tie. "
              "The substrate-tie band is drawn in fill cells too. "
              "A lone cell is clean as it stands.", "",
              "Transistor columns and gates lie on the Metal2 grid, every 0.24 um plus a multiple of the site "
              "width. "
              "The contact column at each end of an Activ island moves inward by the end shift, and the "
              "Metal1 strap above it stays on the grid. "
              "Each signal pin is a Metal1 strap centred on a Metal2 track and crosses several Metal1 tracks.", "",
              "Taps", "----", "",
              "Every logic cell carries a substrate tie under VSS and an NWell tie under VDD, so each cell "
              "is correct in LVS on its own. "
              "The ``hvtap`` cell holds only ties. "
              "It is placed at both ends of every row and at most 40 um apart, which keeps every active area "
              "within the 20 um of LU.a and LU.b even where a cell has no ties. "
              "Fill cells have no active area.", "",
              *corners_section(t, generated),
              "Rails", "-----", "",
              f"Each rail is as wide as the Metal1 space allows to the nearest strap end that faces it. "
              f"The lowest end of an n-side strap lies {number(low)} um above the bottom edge, "
              "below the lowest contact of the widest n-type finger, which the contacts are centred in. "
              f"The highest end of a p-side strap or an input pin lies {number(round(t.height - high, 4))} um "
              "below the top edge. "
              f"An end faces the rail over the strap's width of {number(t.strap_width)} um only. "
              f"M1.e ({number(r['M1_e'])} um) applies where the parallel run is longer than M1.e_cr "
              f"({number(r['M1_e_cr'])} um) and one line is wider than M1.e_w ({number(r['M1_e_w'])} um), "
              f"so the rail keeps {rail.bound_by} ({number(r[rail.binding[0]])} um) from the nearer end "
              f"and is {number(t.rail_width)} um wide. "
              "One grid step more breaks the kit's DRC, which ``tests/test_rail.py`` runs.", "",
              "Rail rating", "-----------", "",
              f"Metal1 is rated for {number(per_um)} mA per um of width above 0.36 um, the DCCURRENTDENSITY "
              "of the kit's technology LEF "
              "(SG13G2 Process Specification, section 2.15, 11 years at 105 °C). "
              f"One rail of a lone row is {number(t.rail_width)} um wide and carries {number(rating)} mA. "
              f"The shared rail of two flipped rows carries {number(2 * rating)} mA. "
              "The platform spaces its straps so that a rail segment fed from one end alone stays within this "
              "rating while every cell on it drives its max_capacitance once every "
              f"{number(DESIGN_PERIOD)} ns, which the fan-out block document derives under Power grid. "
              "The block driver checks the rail current of the placed block at that design point, with each "
              "cell where it is placed, and OpenROAD's grid analysis checks every rail, strap and via of the "
              "block there.", "",
              "Cells", "-----", "",
              "The table sets each cell's size, as its LEF gives it, beside c4m-flexcell's own 3.3 V cell of "
              "the same function and drive where there is one.", ""]
    rows = []
    for name, (width, height) in sizes.items():
        other = theirs.get(name)
        compared = f"{other[0]}, {number(other[1])} × {number(other[2])}, {number(round(other[1] * other[2], 2))}" \
            if other else "none"
        rows.append([name, f"{number(width)} × {number(height)}", number(round(width * height, 2)), compared])
    lines += table(["cell", "size (um)", "area (um²)", "c4m-flexcell 3.3 V cell, size and area"], rows,
                   [14, 18, 12, 40])
    return "\n".join(lines)


def provenance_rst(t, known, paths, header):
    r = t.rules
    lines = [f".. {header}", "", "Provenance", "==========", "",
             "Rule values", "-----------", "",
             "The rule table comes from the kit's KLayout rule-value file, "
             "``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`` of ``ihp-sg13g2``. "
             "Every rule value that the generators read comes from there, and ``andrive.layout.provenance.READ`` "
             "lists each of them. The site width and the track pitch come from the kit's technology LEF.", "",
             "The build compares those rules with PDKMaster's technology for the kit "
             "(``c4m-pdk-ihpsg13g2`` 0.1.3) to within 1e-6 um. "
             "Where the two differ, the kit's value is the one used. "
             "The known differences are these.", ""]
    rows = [[provenance.dotted(known_row.rule), f"{known_row.kit:.2f}",
             known_row.pdkmaster if isinstance(known_row.pdkmaster, str) else f"{known_row.pdkmaster:.2f}",
             known_row.note] for known_row in known]
    lines += table(["Rule", "Kit (used)", "PDKMaster", "Note"], rows, [10, 10, 15, 65])
    lines += ["Every build prints the known differences that it sees. "
              "Any other difference stops the build with both values, and so does a listed one whose "
              "values are no longer the listed ones, or one that is gone.", "",
              "Drawing paths", "-------------", "",
              "Each cell is drawn first by the c4m-flexcell path on a canvas computed from the template. "
              "The flexcell cell is kept only where the kit's DRC finds it clean on its own and beside the "
              f"klayout.db ``{flexcell.NEIGHBOUR}`` in every flip and in rows stacked on either rail, and its "
              "signal pins lie on the Metal2 grid. Otherwise the klayout.db path draws the cell from the same "
              "rule table. The build records the path of every cell and the reason for every fallback. "
              "c4m-flexcell has no cell whose stages differ in finger width, no buffer with more than one finger "
              "in its first stage, and no two-finger buffer with one finger in its first stage, so those recipes "
              "fall back without a drawing.", "",
              "c4m-flexcell sizes NWell, pSD and ThickGateOx by its own rules. Its NWell reached "
              f"{number(r['NW_c1'])} um (NW.c1) past the top and side edges of a fill cell, where the template's "
              "reaches "
              f"{number(round(t.nwell_top - t.height, 4))} um, and at a row edge that meets no row two such "
              "fills around a short run of other cells left an NWell notch that broke NW.b. "
              "The flexcell path therefore replaces these three layers past the outline and within the "
              "corner arrays' halo of each side edge by the template's row frame, and keeps c4m's own between "
              "the halos.", "",
              "c4m-flexcell puts the rail-side source contacts and the ties under the rails and takes the "
              "transistors' Activ edges from the rails' inner edges. Its own 3.3 V canvas has rails of 1.22 um "
              "for this. With the template's narrower rails its gates and contacts run over the substrate tie "
              "and its p-type pSD covers the NWell tie, which the DRC counts below show.", ""]
    rows = [[name, path, reason or "kept"] for name, (path, reason) in paths.items()]
    lines += table(["cell", "path", "reason for the fallback"], rows, [12, 12, 76])
    return "\n".join(lines)
