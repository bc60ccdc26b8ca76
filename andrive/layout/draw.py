import klayout.db as kdb

from andrive.layout import layers as kit_layers

USED = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text",
        "pSD.drawing", "NWell.drawing", "ThickGateOx.drawing", "prBoundary.boundary", "Via1.drawing",
        "Metal2.drawing")
DBU = 0.001
RAILS = ("VDD", "VSS")


def layers():
    return kit_layers.numbers(USED, kit_layers.kit_table())


def nm(value):
    return int(round(value / DBU))


class Canvas:
    def __init__(self, template, name, sites):
        self.t = template
        self.name = name
        self.width = round(sites * template.site_width, 4)
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in layers().items()}
        self.nets = {}

    def box(self, layer, left, bottom, right, top, net=None):
        shape = kdb.Box(nm(left), nm(bottom), nm(right), nm(top))
        self.cell.shapes(self.layers[layer]).insert(shape)
        if layer == "Metal1.drawing" and net:
            self.nets.setdefault(net, kdb.Region()).insert(shape)

    def column_x(self, column):
        return self.t.site_width / 2 + column * self.t.column_pitch

    # row frame
    def frame(self, well_implant=True):
        t, w, h = self.t, self.width, self.t.height
        self.box("prBoundary.boundary", 0, 0, w, h)
        self.box("Metal1.drawing", 0, 0, w, t.rail_width, "VSS")
        self.box("Metal1.drawing", 0, h - t.rail_width, w, h, "VDD")
        self.box("NWell.drawing", -t.nwell_side, t.well_edge, w + t.nwell_side, t.nwell_top)
        margin = t.oxide_margin
        self.box("ThickGateOx.drawing", -margin, -margin, w + margin, h + margin)
        side = t.implant_side
        self.box("pSD.drawing", -side, 0, w + side, t.implant_tie)
        if well_implant:
            self.box("pSD.drawing", -side, t.implant_bottom, w + side, t.implant_top)

    def ties(self):
        t, w, h = self.t, self.width, self.t.height
        low, high = t.tie_low, t.tie_low + t.tie_height
        self.box("Activ.drawing", low, low, w - low, high)
        self.box("Activ.drawing", low, h - high, w - low, h - low)
        for x in t.tie_centres(low, w - low):
            self.contact(x, (low + high) / 2)
            self.contact(x, h - (low + high) / 2)

    def contact(self, x, y):
        half = self.t.contact / 2
        self.box("Cont.drawing", x - half, y - half, x + half, y + half)

    def label(self, net, x, y):
        text = kdb.Text(net, kdb.Trans(nm(x), nm(y)))
        self.cell.shapes(self.layers["Metal1.text"]).insert(text)

    def pins(self, ports):
        t, w, h = self.t, self.width, self.t.height
        for net in ports:
            region = self.nets.get(net)
            if region is None or region.is_empty():
                raise ValueError(f"{self.name}: port {net} has no Metal1")
            self.cell.shapes(self.layers["Metal1.pin"]).insert(region.merged())
            if net not in RAILS:
                boxes = [polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region().each()]
                largest = max(boxes, key=lambda box: box.height() * box.width())
                centre = largest.center()
                self.label(net, centre.x * DBU, centre.y * DBU)
        self.label("VSS", w / 2, t.rail_width / 2)
        self.label("VDD", w / 2, h - t.rail_width / 2)

    def write(self, path):
        self.layout.write(str(path))


class Row:
    """Columns of a one-row cell: diffusion columns carry an n-side and a p-side net, gate columns an n-side
    and a p-side gate net."""

    def __init__(self, canvas, n_width, p_width):
        self.c = canvas
        self.t = canvas.t
        self.n_low, self.p_high = self.edges(n_width, p_width)
        self.columns = []
        self.spans = []

    def edges(self, n_width, p_width):
        """Bottom of the n-type and top of the p-type finger; both are aligned to the template's band."""
        n_low = round(self.t.n_top - n_width, 4)
        p_high = round(self.t.p_bottom + p_width, 4)
        if n_low < self.t.n_bottom - 1e-9 or p_high > self.t.p_top + 1e-9:
            raise ValueError(f"{self.c.name}: a finger does not fit the template")
        return n_low, p_high

    @property
    def band_low(self):
        return self.t.n_top + self.t.band_offset

    @property
    def band_high(self):
        return self.t.p_bottom - self.t.band_offset

    def add_island(self, columns, n_width=None, p_width=None):
        start = len(self.columns)
        span = (self.n_low, self.p_high)
        if n_width is not None:
            span = self.edges(n_width, p_width)
        self.spans += [span] * len(columns)
        for index, column in enumerate(columns):
            kind = column[0]
            end = 0
            if kind == "sd" and index == 0:
                end = 1
            elif kind == "sd" and index == len(columns) - 1:
                end = -1
            self.columns.append((kind, column[1], column[2], end, start))
        return start

    def draw(self):
        t, c = self.t, self.c
        islands = {}
        for number, (kind, net_n, net_p, end, start) in enumerate(self.columns):
            islands.setdefault(start, []).append(number)
        for members in islands.values():
            left = c.column_x(members[0]) + t.end_nudge - t.contact / 2 - t.contact_enclosure
            right = c.column_x(members[-1]) - t.end_nudge + t.contact / 2 + t.contact_enclosure
            n_low, p_high = self.spans[members[0]]
            c.box("Activ.drawing", left, n_low, right, t.n_top)
            c.box("Activ.drawing", left, t.p_bottom, right, p_high)
        for number, (kind, net_n, net_p, end, start) in enumerate(self.columns):
            if kind == "sd":
                self.diffusion_column(number, net_n, net_p, end)
            else:
                self.gate_column(number, net_n, net_p)

    def contact_column(self, x, low, high):
        t = self.t
        ys = t.contact_centres(low, high)
        for y in ys:
            self.c.contact(x, y)
        return ys[0] - t.contact / 2 - t.metal_endcap, ys[-1] + t.contact / 2 + t.metal_endcap

    def diffusion_column(self, number, net_n, net_p, end):
        t, c = self.t, self.c
        x = c.column_x(number)
        contact_x = x + end * t.end_nudge
        finger_low, finger_high = self.spans[number]
        n_low, n_high = self.contact_column(contact_x, finger_low, t.n_top)
        p_low, p_high = self.contact_column(contact_x, t.p_bottom, finger_high)
        half = t.strap_width / 2
        if net_n == "VSS":
            c.box("Metal1.drawing", x - half, t.rail_width / 2, x + half, n_high, "VSS")
        if net_p == "VDD":
            c.box("Metal1.drawing", x - half, p_low, x + half, t.height - t.rail_width / 2, "VDD")
        if net_n == net_p:
            c.box("Metal1.drawing", x - half, n_low, x + half, p_high, net_n)
            return
        run = t.run_width / 2
        if net_n != "VSS":
            c.box("Metal1.drawing", x - half, n_low, x + half, self.band_high + run, net_n)
        if net_p != "VDD":
            c.box("Metal1.drawing", x - half, self.band_low - run, x + half, p_high, net_p)

    def gate_column(self, number, net_n, net_p):
        t, c = self.t, self.c
        x = c.column_x(number)
        half = t.gate_length / 2
        finger_low, finger_high = self.spans[number]
        low = finger_low - t.gate_endcap
        high = finger_high + t.gate_endcap
        if net_n == net_p:
            c.box("GatPoly.drawing", x - half, low, x + half, high)
        else:
            pad = t.poly_pad / 2
            c.box("GatPoly.drawing", x - half, low, x + half, self.band_low + pad)
            c.box("GatPoly.drawing", x - half, self.band_high - pad, x + half, high)

    def gate_contact(self, number, band, net):
        t, c = self.t, self.c
        x = c.column_x(number)
        y = self.band_low if band == "low" else self.band_high
        c.contact(x, y)
        pad = t.contact / 2 + t.metal_endcap
        c.box("Metal1.drawing", x - pad, y - pad, x + pad, y + pad, net)

    def poly_bar(self, first, last, band):
        t, c = self.t, self.c
        y = self.band_low if band == "low" else self.band_high
        half = t.gate_length / 2
        c.box("GatPoly.drawing", c.column_x(first) - half, y - t.poly_pad / 2, c.column_x(last) + half, y + t.poly_pad / 2)

    def run(self, first, last, band, net, to_contact=False):
        t, c = self.t, self.c
        y = self.band_low if band == "low" else self.band_high
        half = t.run_width / 2
        reach = t.contact / 2 + t.metal_endcap if to_contact else t.strap_width / 2
        c.box("Metal1.drawing", c.column_x(first) - t.strap_width / 2, y - half, c.column_x(last) + reach, y + half, net)

    def input_strip(self, number, net):
        t, c = self.t, self.c
        x = c.column_x(number)
        half = t.strap_width / 2
        c.box("Metal1.drawing", x - half, self.band_low - t.run_width / 2, x + half, t.pin_top(self.spans[number][1]), net)


def chain(template, recipe):
    """Inverter stages in a row; a stage of f fingers takes the columns S G D G S ..."""
    ports = recipe.ports
    nets = [ports[0]] + [f"n{i}" for i in range(1, len(recipe.stages))] + [ports[1]]
    islands = []
    for index, stage in enumerate(recipe.stages):
        columns = []
        for finger in range(stage.fingers):
            side = ("sd", "VSS", "VDD") if finger % 2 == 0 else ("sd", nets[index + 1], nets[index + 1])
            columns += [side, ("gate", nets[index], nets[index])]
        last = ("sd", "VSS", "VDD") if stage.fingers % 2 == 0 else ("sd", nets[index + 1], nets[index + 1])
        columns.append(last)

        # two sources side by side share one diffusion column where the fingers are as wide
        widths = (stage.n_width, stage.p_width)
        if islands and islands[-1][1] == widths and islands[-1][0][-1] == columns[0]:
            islands[-1][0].extend(columns[1:])
        else:
            islands.append((columns, widths))
    canvas = Canvas(template, recipe.name, sum(len(columns) for columns, _ in islands))
    canvas.frame()
    canvas.ties()
    row = Row(canvas, max(s.n_width for s in recipe.stages), max(s.p_width for s in recipe.stages))
    for columns, widths in islands:
        row.add_island(columns, *widths)
    row.draw()

    # gate bars, contacts and the runs between stages
    for index, stage in enumerate(recipe.stages):
        gates = [n for n, col in enumerate(row.columns) if col[0] == "gate" and col[1] == nets[index]]
        drains = [n for n, col in enumerate(row.columns) if col[0] == "sd" and col[1] == nets[index + 1]]
        if len(gates) > 1:
            row.poly_bar(gates[0], gates[-1], "low")
        if index == 0:
            row.gate_contact(gates[0], "low", nets[0])
            row.input_strip(gates[0], nets[0])
        else:
            row.gate_contact(gates[0], "low", nets[index])
        if index + 1 < len(recipe.stages):
            following = [n for n, col in enumerate(row.columns) if col[0] == "gate" and col[1] == nets[index + 1]]
            row.run(drains[0], following[0], "low", nets[index + 1], to_contact=True)
        elif len(drains) > 1:
            row.run(drains[0], drains[-1], "high", nets[index + 1])
    canvas.pins(ports)
    return canvas


def tie(template, recipe):
    stage = recipe.stages[0]
    if recipe.sites < 3:
        raise ValueError(f"{recipe.name}: a tie needs three sites, the recipe gives {recipe.sites}")
    canvas = Canvas(template, recipe.name, recipe.sites)
    canvas.frame()
    canvas.ties()
    row = Row(canvas, stage.n_width, stage.p_width)
    row.add_island([("sd", "LO", "VDD"), ("gate", "HI", "LO"), ("sd", "VSS", "HI")])
    row.draw()
    row.gate_contact(1, "low", "HI")
    row.gate_contact(1, "high", "LO")
    row.run(1, 2, "low", "HI")
    row.run(0, 1, "high", "LO", to_contact=True)
    canvas.pins(recipe.ports)
    return canvas


def framed(template, recipe, sites):
    """A canvas of the given width with the row frame of the recipe's kind. Fill carries no pSD in the well."""
    canvas = Canvas(template, recipe.name, sites)
    canvas.frame(well_implant=recipe.kind != "fill")
    return canvas


def tap(template, recipe):
    canvas = framed(template, recipe, recipe.sites)
    canvas.ties()
    canvas.pins(recipe.ports)
    return canvas


def fill(template, recipe):
    canvas = framed(template, recipe, recipe.sites)
    canvas.pins(recipe.ports)
    return canvas


# Columns of the flip-flop, left to right: ("sd", n-side net, p-side net) with None where the diffusion
# between two series gates has no contact, and ("gate", n-side gate, p-side gate). The islands break
# before the columns in FLOP_BREAKS; the last island is the output inverter.
FLOP_COLUMNS = (
    ("sd", "ckb", "ckb"), ("gate", "CLK", "CLK"), ("sd", "VSS", "VDD"), ("gate", "ckb", "ckb"), ("sd", "ck", "ck"),
    ("sd", "D", "D"), ("gate", "ckb", "ck"), ("sd", "ma", "ma"), ("gate", "ck", "ckb"), ("sd", "mf", "mf"),
    ("gate", "mb", "mb"), ("sd", "VSS", "VDD"), ("gate", "ma", "ma"), ("sd", None, "mb"),
    ("gate", "RESET_B", "RESET_B"), ("sd", "mb", "VDD"),
    ("sd", "mb", "mb"), ("gate", "ck", "ckb"), ("sd", "sa", "sa"), ("gate", "ckb", "ck"), ("sd", "sf", "sf"),
    ("gate", "RESET_B", "RESET_B"), ("sd", None, "VDD"), ("gate", "s2", "s2"), ("sd", "VSS", "sf"),
    ("sd", "s2", "s2"), ("gate", "sa", "sa"), ("sd", "VSS", "VDD"),
    ("sd", "VSS", "VDD"), ("gate", "sa", "sa"), ("sd", "Q", "Q"),
)
FLOP_BREAKS = (5, 16, 25, 28)

# Gate contacts: (column, band, net, reach), where reach names the Metal2 track that the gate's
# Metal1 runs to, or None
FLOP_GATES = (
    (1, "high", "CLK", None), (3, "low", "ckb", None), (6, "low", "ckb", "below2"), (6, "high", "ck", "above0"),
    (8, "low", "ck", "below1"), (8, "high", "ckb", "above1"), (10, "high", "mb", None), (12, "low", "ma", "below0"),
    (14, "low", "RESET_B", "below0"), (17, "low", "ck", "below1"), (17, "high", "ckb", "above1"),
    (19, "low", "ckb", "below2"), (19, "high", "ck", "above0"), (21, "low", "RESET_B", "below0"),
    (23, "low", "s2", None), (26, "high", "sa", "above2"), (29, "high", "sa", "above2"),
)

# Metal2 tracks: name, net and the columns whose Metal1 it joins by Via1
FLOP_WIRES = (
    ("below2", "ckb", (3, 6, 19)), ("below1", "ck", (4, 8, 17)), ("below0", "ma", (7, 12)),
    ("below0", "RESET_B", (14, 21)), ("above0", "ck", (4, 6, 19)), ("above1", "ckb", (3, 8, 17)),
    ("above2", "sa", (18, 26, 29)),
)

# Metal1 runs in the gap: first and last column, band, net
FLOP_RUNS = ((0, 3, "low", "ckb"), (10, 16, "high", "mb"), (20, 24, "high", "sf"), (23, 25, "low", "s2"))


class ContactRow(Row):
    """A row that draws the contacts of its diffusion columns and leaves their straps to the cell."""

    def __init__(self, canvas, n_width, p_width):
        super().__init__(canvas, n_width, p_width)
        self.reach = {}

    def diffusion_column(self, number, net_n, net_p, end):
        t = self.t
        x = self.c.column_x(number) + end * t.end_nudge
        finger_low, finger_high = self.spans[number]
        if net_n is not None:
            self.reach[number, "n"] = self.contact_column(x, finger_low, t.n_top)
        if net_p is not None:
            self.reach[number, "p"] = self.contact_column(x, t.p_bottom, finger_high)


def flop(template, recipe):
    t = template
    inner, output = recipe.stages
    canvas = Canvas(t, recipe.name, recipe.sites)
    if len(FLOP_COLUMNS) != recipe.sites:
        raise ValueError(f"{recipe.name}: {len(FLOP_COLUMNS)} columns do not fill {recipe.sites} sites")
    canvas.frame()
    canvas.ties()
    row = ContactRow(canvas, output.n_width, output.p_width)
    starts = (0,) + FLOP_BREAKS + (len(FLOP_COLUMNS),)
    for index, (first, last) in enumerate(zip(starts, starts[1:])):
        stage = output if index == len(starts) - 2 else inner
        row.add_island(list(FLOP_COLUMNS[first:last]), stage.n_width, stage.p_width)
    row.draw()
    ports = set(recipe.ports)

    def net_of(name):
        return name if name in ports else None

    def strap(column, low, high, net):
        x = canvas.column_x(column)
        canvas.box("Metal1.drawing", x - t.strap_width / 2, low, x + t.strap_width / 2, high, net_of(net))

    # Metal2 tracks above and below the gap, one Metal2 pitch apart
    tracks = {}
    for level in range(3):
        tracks[f"below{level}"] = round(row.band_low - level * t.metal2_pitch, 4)
        tracks[f"above{level}"] = round(row.band_high + (level + 1) * t.metal2_pitch, 4)

    # diffusion straps to the rails, to the runs and across the gap
    run = t.run_width / 2
    for number, column in enumerate(FLOP_COLUMNS):
        kind, net_n, net_p = column
        if kind != "sd":
            continue
        n_low, n_high = row.reach.get((number, "n"), (None, None))
        p_low, p_high = row.reach.get((number, "p"), (None, None))
        if net_n == "VSS":
            strap(number, t.rail_width / 2, n_high, "VSS")
        if net_p == "VDD":
            strap(number, p_low, t.height - t.rail_width / 2, "VDD")
        if net_n == net_p:
            strap(number, n_low, p_high, net_n)
        elif net_n not in (None, "VSS"):
            strap(number, n_low, row.band_high + run, net_n)
        elif net_p not in (None, "VDD"):
            strap(number, row.band_high - run, p_high, net_p)

    # gate contacts and their Metal1 towards a track, as wide as the contact's pad so that no notch
    # forms between the pad and a via; a pad alone is made tall enough for M1.d
    pad = t.contact / 2 + t.metal_endcap
    tall = max(pad, t.up(t.rules["M1_d"] / (2 * pad)) / 2)
    via_reach = t.via / 2 + t.via_metal1_end
    for number, band, net, reach in FLOP_GATES:
        x = canvas.column_x(number)
        y = row.band_low if band == "low" else row.band_high
        canvas.contact(x, y)
        canvas.box("Metal1.drawing", x - pad, y - tall, x + pad, y + tall, net_of(net))
        if reach is not None and tracks[reach] != y:
            target = tracks[reach] - via_reach if tracks[reach] < y else tracks[reach] + via_reach
            canvas.box("Metal1.drawing", x - pad, min(y, target), x + pad, max(y, target), net_of(net))

    # the clock inverter's gate reaches both ckb tracks
    strap(3, tracks["below2"] - via_reach, tracks["above1"] + via_reach, "ckb")

    # pins that run along their column
    strap(1, row.band_high, t.pin_top(row.spans[1][1]), "CLK")
    strap(21, t.strap_ends[0], row.band_low, "RESET_B")

    for first, last, band, net in FLOP_RUNS:
        y = row.band_low if band == "low" else row.band_high
        canvas.box("Metal1.drawing", canvas.column_x(first) - t.strap_width / 2, y - run,
                   canvas.column_x(last) + t.strap_width / 2, y + run, net_of(net))

    # Metal2 tracks with their vias
    metal1 = (t.via / 2 + t.via_metal1_side, via_reach)
    metal2 = (t.via / 2 + t.via_metal2_end, t.metal2_width / 2)
    for level, net, columns in FLOP_WIRES:
        y = tracks[level]
        for number in columns:
            x = canvas.column_x(number)
            canvas.box("Via1.drawing", x - t.via / 2, y - t.via / 2, x + t.via / 2, y + t.via / 2)
            canvas.box("Metal1.drawing", x - metal1[0], y - metal1[1], x + metal1[0], y + metal1[1], net_of(net))
        canvas.box("Metal2.drawing", canvas.column_x(min(columns)) - metal2[0], y - metal2[1],
                   canvas.column_x(max(columns)) + metal2[0], y + metal2[1])
    canvas.pins(recipe.ports)
    return canvas


DRAWERS = {"chain": chain, "tie": tie, "tap": tap, "fill": fill, "flop": flop}


def draw(template, recipe, path):
    canvas = DRAWERS[recipe.kind](template, recipe)
    canvas.write(path)
    return canvas
