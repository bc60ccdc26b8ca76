from pathlib import Path

import klayout.db as kdb

from andrive.layout.draw import RAILS, layers


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layers()[name])))


def labels(layout, cell):
    found = {}
    iterator = cell.begin_shapes_rec(layout.layer(*layers()["Metal1.text"]))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = iterator.trans() * kdb.Point(shape.text.x, shape.text.y)
            found.setdefault(shape.text.string, []).append(point)
        iterator.next()
    return found


def size(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return float(words[1]), float(words[3])
    raise ValueError(f"{path} has no SIZE line")


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


class Abstract:
    def __init__(self, path, ports, directions, cell_class="CORE"):
        layout, cell = read(path)
        self.name = cell.name
        self.dbu = layout.dbu
        boundary = region(layout, cell, "prBoundary.boundary")
        if boundary.count() != 1:
            raise ValueError(f"{path}: the cell needs one prBoundary box")
        self.box = boundary.bbox()
        metal = region(layout, cell, "Metal1.drawing").merged()
        pins = region(layout, cell, "Metal1.pin").merged()
        texts = labels(layout, cell)
        self.pins = {}
        for port in ports:
            points = texts.get(port)
            if not points:
                raise ValueError(f"{path}: port {port} has no label")
            shapes = kdb.Region()
            for point in points:
                probe = kdb.Region(kdb.Box(point, point).enlarged(1))
                shapes += pins.interacting(probe)
            if shapes.is_empty():
                raise ValueError(f"{path}: the label of {port} lies on no pin shape")
            self.pins[port] = shapes.merged()
        covered = kdb.Region()
        for shapes in self.pins.values():
            covered += shapes
        self.obstruction = (metal - covered).merged()
        self.upper = region(layout, cell, "Metal2.drawing").merged()
        self.directions = directions
        self.cell_class = cell_class
        self.antenna = antenna(layout, cell, self.pins)

    def rectangles(self, shapes):
        boxes = []
        for polygon in shapes.each():
            for part in kdb.Region(polygon).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
                boxes.append(part.bbox())
        return sorted(boxes, key=lambda b: (b.bottom, b.left))

    def text(self, site, header):
        d = self.dbu
        width, height = self.box.width() * d, self.box.height() * d
        lines = [f"# {header}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {self.name}",
                 f"  CLASS {self.cell_class} ;",
                 f"  ORIGIN {um(-self.box.left * d)} {um(-self.box.bottom * d)} ;",
                 f"  FOREIGN {self.name} {um(self.box.left * d)} {um(self.box.bottom * d)} ;",
                 f"  SIZE {um(width)} BY {um(height)} ;",
                 "  SYMMETRY X Y ;",
                 f"  SITE {site} ;"]
        for port, shapes in self.pins.items():
            lines.append(f"  PIN {port}")
            lines.append(f"    DIRECTION {self.directions[port]} ;")
            if port in RAILS:
                lines.append(f"    USE {'POWER' if port == 'VDD' else 'GROUND'} ;")
                lines.append("    SHAPE ABUTMENT ;")
            else:
                lines.append("    USE SIGNAL ;")
            gate, diffusion = (0.0, 0.0) if port in RAILS else self.antenna[port]
            if gate:
                lines.append(f"    ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;")
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal1 ;")
            lines.append("    PORT")
            lines.append("      LAYER Metal1 ;")
            for box in self.rectangles(shapes):
                lines.append("        RECT " + " ".join(um(v * d) for v in (box.left, box.bottom, box.right, box.top)) + " ;")
            lines.append("    END")
            lines.append(f"  END {port}")
        if not self.obstruction.is_empty() or not self.upper.is_empty():
            lines.append("  OBS")
            for name, shapes in (("Metal1", self.obstruction), ("Metal2", self.upper)):
                if shapes.is_empty():
                    continue
                lines.append(f"    LAYER {name} ;")
                for box in self.rectangles(shapes):
                    lines.append("      RECT " + " ".join(um(v * d) for v in (box.left, box.bottom, box.right, box.top)) + " ;")
            lines.append("  END")
        lines.append(f"END {self.name}")
        lines.append("")
        lines.append("END LIBRARY")
        return "\n".join(lines) + "\n"


def antenna(layout, cell, pins):
    """Gate area under each pin's net and diffusion area on it, in um2, from Cont, GatPoly and Activ."""
    d2 = layout.dbu ** 2
    poly = region(layout, cell, "GatPoly.drawing").merged()
    activ = region(layout, cell, "Activ.drawing").merged()
    contacts = region(layout, cell, "Cont.drawing")
    metal = region(layout, cell, "Metal1.drawing").merged()
    vias = region(layout, cell, "Via1.drawing")
    upper = region(layout, cell, "Metal2.drawing").merged()
    diffusion = activ - poly
    found = {}
    for port, shapes in pins.items():
        net = metal.interacting(shapes)

        # Metal1 joined through Via1 and Metal2
        while True:
            wires = upper.interacting(vias.interacting(net))
            joined = (metal.interacting(vias.interacting(wires)) + net).merged()
            if joined.count() == net.count():
                break
            net = joined
        touching = contacts.interacting(net)
        gates = poly.interacting(touching) & activ
        drains = diffusion.interacting(touching)
        found[port] = (gates.area() * d2, drains.area() * d2)
    return found


def site_text(template, header):
    return "\n".join([
        f"# {header}", "VERSION 5.8 ;", "",
        "SITE hvsite",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(template.site_width)} BY {um(template.height)} ;",
        "END hvsite", "", "END LIBRARY", ""])
