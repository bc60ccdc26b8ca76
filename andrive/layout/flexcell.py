import contextlib
import warnings

from andrive.layout import draw as _draw

# c4m net names of each factory cell, mapped to the ports of a recipe by position
NETS = {
    "inv": ("i", "nq", "vdd", "vss"),
    "buf": ("i", "q", "vdd", "vss"),
    "zeroone": ("one", "zero", "vdd", "vss"),
    "tie": ("vdd", "vss"),
    "fill": ("vdd", "vss"),
    "dffnr": ("i", "clk", "nrst", "q", "vdd", "vss"),
}


class Failed(Exception):
    """The flexcell path could not make a cell; the reason says why."""

    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason


@contextlib.contextmanager
def _quiet():
    """c4m's own deprecation warnings say nothing about the cell: its 3.3 V canvas, made on import,
    passes the gate oxide as inside (as canvas() here does, for the template's margin), and its
    layouter calls asyncio.get_event_loop()."""
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", category=DeprecationWarning, module=r"c4m\.")
        yield


def _c4m():
    try:
        with _quiet():
            from c4m.flexcell import factory as fab
            from c4m.flexcell.canvas import StdCellCanvas
            from c4m.pdk.ihpsg13g2 import pdkmaster as pdk
            from pdkmaster.design import library as lbry
            from pdkmaster.io.klayout import export2db
            from pdkmaster.technology import property_ as prp
    except ImportError as error:
        raise Failed(f"c4m-flexcell or its IHP SG13G2 kit is not installed: {error}") from error
    return fab, StdCellCanvas, pdk, lbry, export2db, prp


def widths(template, recipe):
    """Least n- and p-type finger widths: those of the recipe's stages, or of the template for a
    recipe without transistors."""
    if recipe.stages:
        return max(s.n_width for s in recipe.stages), max(s.p_width for s in recipe.stages)
    return template.n_width, template.p_width


def canvas(template, recipe, grid_sites=1):
    """A c4m StdCellCanvas whose values all come from the template."""
    fab, StdCellCanvas, pdk, lbry, export2db, prp = _c4m()
    prims = pdk.tech.primitives
    nmos, pmos = prims["sg13g2_hv_nmos"], prims["sg13g2_hv_pmos"]
    oxide = nmos.gate.oxide
    if oxide is None or oxide.name != "ThickGateOx":
        raise Failed("sg13g2_hv_nmos of the c4m kit has no ThickGateOx gate oxide")
    n_width, p_width = widths(template, recipe)
    try:
        with _quiet():
            # ThickGateOx as inside with the template's margin; c4m would otherwise add the gate
            # oxide itself with the kit's enclosure
            return StdCellCanvas(
                tech=pdk.tech,
                nmos=nmos, nmos_min_w=n_width,
                pmos=pmos, pmos_min_w=p_width,
                l=template.gate_length,
                cell_height=template.height,
                cell_horplacement_grid=round(grid_sites * template.site_width, 4),
                m1_vssrail_width=template.rail_width,
                m1_vddrail_width=template.rail_width,
                well_edge_height=template.well_edge,
                inside=oxide, inside_enclosure=prp.Enclosure(template.oxide_margin),
            )
    except Exception as error:
        raise Failed(f"c4m StdCellCanvas refuses the template: {type(error).__name__}: {error}") from error


def factory_cell(factory, template, recipe, grid):
    """The closest c4m factory cell for a recipe and its c4m net names."""
    kind = recipe.kind
    if kind == "chain":
        stages = recipe.stages
        if len(stages) == 1:
            return factory.inv(drive=stages[0].fingers), NETS["inv"]
        if len({(stage.n_width, stage.p_width) for stage in stages}) > 1:
            raise Failed("c4m's cells give every stage the same finger widths, the recipe does not")
        if len(stages) == 2:
            # c4m's buf_xN has one finger in its first stage for N > 2
            if stages[0].fingers != 1:
                raise Failed(f"c4m's buf_x{stages[1].fingers} has one finger in its first stage, "
                             f"the recipe {stages[0].fingers}")
            if stages[1].fingers <= 2:
                raise Failed(f"c4m buf_x{stages[1].fingers} has a zero-drive first stage, not one finger")
            return factory.buf(drive=stages[1].fingers), NETS["buf"]
        raise Failed(f"no c4m factory cell for a chain of {len(stages)} stages")
    if kind == "tie":
        return factory.zeroone(), NETS["zeroone"]
    if kind == "flop":
        return factory.dffnr(), NETS["dffnr"]
    if kind in ("tap", "fill"):
        ratio = recipe.sites * template.site_width / grid
        if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 1:
            raise Failed(f"{recipe.sites} sites of {template.site_width} um is not a whole number "
                         f"of {grid} um placement pitches")
        width = int(round(ratio))
        if kind == "tap":
            return factory.fill(well_tie=True, width=width), NETS["tie"]
        return factory.fill(width=width), NETS["fill"]
    raise Failed(f"no c4m factory cell for recipe kind {kind!r}")


def make(template, recipe, grid_sites=1):
    """Make the c4m cell for a recipe and return (c4m cell, c4m net names)."""
    fab, StdCellCanvas, pdk, lbry, export2db, prp = _c4m()
    cv = canvas(template, recipe, grid_sites)
    try:
        lib = lbry.RoutingGaugeLibrary(name=f"andrive_{recipe.name}", tech=pdk.tech,
                                       routinggauge=cv.routinggauge)
        factory = fab.StdCellFactory(lib=lib, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab, canvas=cv)
        with _quiet():
            cell, nets = factory_cell(factory, template, recipe, cv._cell_horplacement_grid)
            cell.layout  # c4m may build the layout lazily; make it fail here
    except Failed:
        raise
    except Exception as error:
        raise Failed(f"c4m factory cannot make {recipe.name}: {type(error).__name__}: {error}") from error
    return cell, nets


def export(template, recipe, cell, nets):
    """Export a c4m cell to a klayout.db Layout with the andrive conventions."""
    import klayout.db as kdb

    fab, StdCellCanvas, pdk, lbry, export2db, prp = _c4m()
    try:
        layout = export2db(cell, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers,
                           add_pin_label=True)
    except Exception as error:
        raise Failed(f"pdkmaster export of {cell.name} fails: {type(error).__name__}: {error}") from error
    if abs(layout.dbu - _draw.DBU) > 1e-12:
        raise Failed(f"pdkmaster exports with a database unit of {layout.dbu} um, not {_draw.DBU} um")
    top = layout.cell(cell.name)
    if top is None:
        raise Failed(f"pdkmaster export has no cell {cell.name}")
    top.name = recipe.name

    layer = {key: layout.layer(*number) for key, number in _draw.layers().items()}
    names = dict(zip(nets, recipe.ports))
    if len(nets) != len(recipe.ports):
        raise Failed(f"c4m cell {cell.name} has nets {nets}, the recipe ports {recipe.ports}")

    # c4m's pin shapes and labels (its net names); ours replace them
    pin_shapes = kdb.Region(top.shapes(layer["Metal1.pin"]))
    labels = {shape.text_string: shape.text_trans
              for shape in top.shapes(layer["Metal1.text"]).each() if shape.is_text()}
    top.shapes(layer["Metal1.pin"]).clear()
    top.shapes(layer["Metal1.text"]).clear()
    missing = [net for net in nets if net not in labels]
    if missing:
        raise Failed(f"c4m cell {cell.name} has no pin label for {', '.join(missing)}")

    # as in draw.py: the pin of a port is all Metal1 of its net, here all Metal1 that touches c4m's pin
    metal = kdb.Region(top.begin_shapes_rec(layer["Metal1.drawing"])).merged()
    for net in nets:
        trans = labels[net]
        spot = kdb.Region(kdb.Box(trans.disp.x - 1, trans.disp.y - 1, trans.disp.x + 1, trans.disp.y + 1))
        own = pin_shapes.interacting(spot)
        port = metal.interacting(own if not own.is_empty() else spot)
        if port.is_empty():
            raise Failed(f"port {names[net]} of {recipe.name} has no Metal1 under its label")
        top.shapes(layer["Metal1.pin"]).insert(port)
        top.shapes(layer["Metal1.text"]).insert(kdb.Text(names[net], trans))

    width, height = cell.width, template.height
    if abs(cell.layout.boundary.top - height) > 1e-6:
        raise Failed(f"c4m cell height {cell.layout.boundary.top} is not the template's {height}")
    top.shapes(layer["prBoundary.boundary"]).insert(
        kdb.Box(_draw.nm(0), _draw.nm(0), _draw.nm(width), _draw.nm(height)))
    edges(template, recipe, layout, top, width)
    return layout, top


# c4m sizes these layers by its own rules, which reach past the edges by other amounts than the template's
EDGE_LAYERS = ("NWell.drawing", "pSD.drawing", "ThickGateOx.drawing")


def edges(template, recipe, layout, top, width):
    """Replace c4m's wells, implant and thick oxide past the outline and within the halo of each side edge by
    the template's row frame, so that a flexcell cell meets its neighbours, and a free row edge, as a klayout.db
    cell of the same kind does."""
    import klayout.db as kdb

    from andrive.layout import corners

    sites = width / template.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise Failed(f"c4m cell width {width} is not a whole number of {template.site_width} um sites")
    frame = _draw.framed(template, recipe, round(sites))
    halo = _draw.nm(corners.halo(template)[0])
    right, height = _draw.nm(width), _draw.nm(template.height)
    whole = (top.bbox() + frame.cell.bbox()).enlarged(halo)
    core = kdb.Region(kdb.Box(halo, 0, right - halo, height)) if right > 2 * halo else kdb.Region()
    zone = kdb.Region(whole) - core
    for key in EDGE_LAYERS:
        index = layout.layer(*_draw.layers()[key])
        own = kdb.Region(top.shapes(index)) & core
        taken = kdb.Region(frame.cell.shapes(frame.layers[key])) & zone
        top.shapes(index).clear()
        top.shapes(index).insert((own + taken).merged())


def draw(template, recipe, path, grid_sites=1):
    """Draw a recipe by c4m-flexcell into the GDS file path; return the klayout.db Layout.
    grid_sites is the c4m horizontal placement grid in sites of the template (1 or 2)."""
    cell, nets = make(template, recipe, grid_sites)
    layout, top = export(template, recipe, cell, nets)
    layout.write(str(path))
    return layout


def off_grid_pins(template, layout, recipe):
    import klayout.db as kdb

    top = layout.top_cells()[0]
    pins = kdb.Region(top.shapes(layout.layer(*_draw.layers()["Metal1.pin"]))).merged()
    found = []
    for port in recipe.ports:
        if port in _draw.RAILS:
            continue
        for shape in top.shapes(layout.layer(*_draw.layers()["Metal1.text"])).each():
            if not shape.is_text() or shape.text_string != port:
                continue
            spot = kdb.Region(kdb.Box(shape.text_pos, shape.text_pos).enlarged(1))
            for polygon in pins.interacting(spot).each():
                centre = (polygon.bbox().left + polygon.bbox().right) / 2 * layout.dbu
                steps = (centre - template.site_width / 2) / template.site_width
                if abs(steps - round(steps)) > 1e-6:
                    found.append(f"{port} at x = {centre:.3f}")
    return found


FLIPS = {"R0": (0, False), "MY": (2, True), "MX": (0, True), "R180": (2, False)}
ROWS = {"N": ("R0", "MY"), "FS": ("MX", "R180")}
GAP = 10.0  # um between arrangements, far past every rule distance

# the klayout.db cell that a flexcell cell must abut
NEIGHBOUR = "hvinv_1"


def outline(layout, cell):
    import klayout.db as kdb

    box = kdb.Region(cell.shapes(layout.layer(*_draw.layers()["prBoundary.boundary"]))).bbox()
    if box.empty():
        raise ValueError(f"{cell.name} has no prBoundary")
    return box


def place(top, cell, flip, x, y, box):
    """Place cell with its outline's lower left corner at (x, y) after the flip (in dbu)."""
    import klayout.db as kdb

    rotation, mirror = FLIPS[flip]
    dx = box.right if flip in ("MY", "R180") else -box.left
    dy = box.top if flip in ("MX", "R180") else -box.bottom
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(rotation, mirror, x + dx, y + dy)))


def abutment(flex_gds, flex_name, db_gds, db_name, path):
    """Every flip of a flexcell cell F beside a klayout.db cell D, and stacked rows flipped on the VSS and
    the VDD edge, in one top cell 'abutment'. Returns the arrangements as (name, left, right) in dbu."""
    import klayout.db as kdb

    if flex_name == db_name:
        raise ValueError("a cell is arranged beside another cell, not itself")
    layout = kdb.Layout()
    layout.read(str(flex_gds))
    layout.read(str(db_gds))
    flex, db = layout.cell(flex_name), layout.cell(db_name)
    flex_box, db_box = outline(layout, flex), outline(layout, db)
    if flex_box.height() != db_box.height():
        raise ValueError("the two paths give different row heights")
    height = flex_box.height()
    gap = int(round(GAP / layout.dbu))
    top = layout.create_cell("abutment")
    x, arrangements = 0, []

    # side by side, sharing the outline edge, in each row orientation and each order
    for row_name, flips in ROWS.items():
        for flex_flip in flips:
            for db_flip in flips:
                for order in ("FD", "DF"):
                    left = x
                    for key in order:
                        cell, flip, box = (flex, flex_flip, flex_box) if key == "F" else (db, db_flip, db_box)
                        place(top, cell, flip, x, 0, box)
                        x += box.width()
                    arrangements.append((f"{row_name} {order} F={flex_flip} D={db_flip}", left, x))
                    x += gap

    # three rows: the middle one upright (R0 or MY), the rows above (on the VDD edge) and below (on the
    # VSS edge) flipped (MX or R180); the cells of a row either over the same cells or shifted
    for middle, flipped in (("R0", "MX"), ("MY", "R180")):
        for name, orders in (("stack", ("FD", "FD", "FD")), ("stack swapped", ("DF", "FD", "DF"))):
            left, right = x, x
            for order, (y, flip) in zip(orders, ((-height, flipped), (0, middle), (height, flipped))):
                xx = left
                for key in order:
                    cell, box = (flex, flex_box) if key == "F" else (db, db_box)
                    place(top, cell, flip, xx, y, box)
                    xx += box.width()
                right = max(right, xx)
            arrangements.append((f"{name} {middle}/{flipped}", left, right))
            x = right + gap
    layout.write(str(path))
    return arrangements


def beside(template, recipe, path, workdir):
    """Kit DRC counts of the flexcell cell in path beside the klayout.db NEIGHBOUR in every flip."""
    from andrive.layout import catalogue, kitdrc

    neighbour = workdir / f"{NEIGHBOUR}.klayout_db.gds"
    _draw.draw(template, catalogue.BY_NAME[NEIGHBOUR], neighbour)
    arrangement = workdir / "abutment.gds"
    abutment(path, recipe.name, neighbour, NEIGHBOUR, arrangement)
    return kitdrc.run(arrangement, "abutment", workdir / "abutment")


def first(template, recipe, path, workdir, grid_sites=1):
    """c4m-flexcell first, kept only where the kit's DRC finds the cell clean alone and beside a
    klayout.db cell in every flip, and its pins lie on the Metal2 grid; else the klayout.db path.
    Returns the path and the reason for a fallback."""
    from andrive.layout import kitdrc

    try:
        layout = draw(template, recipe, path, grid_sites)
    except Failed as error:
        _draw.draw(template, recipe, path)
        return "klayout.db", f"flexcell failed: {error.reason}"
    counts = kitdrc.run(path, recipe.name, workdir)
    off = off_grid_pins(template, layout, recipe)
    joined = {}
    if not counts and not off:
        if recipe.name != NEIGHBOUR:
            joined = beside(template, recipe, path, workdir)
        if not joined:
            return "flexcell", None
    _draw.draw(template, recipe, path)
    reasons = []
    if counts:
        reasons.append("the flexcell cell breaks the kit's DRC alone: "
                       + ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())))
    if off:
        reasons.append("its pins lie off the Metal2 grid: " + ", ".join(off))
    if joined:
        reasons.append(f"beside the klayout.db {NEIGHBOUR} in every flip it breaks the kit's DRC: "
                       + ", ".join(f"{rule} {count}" for rule, count in sorted(joined.items())))
    return "klayout.db", "; ".join(reasons)
