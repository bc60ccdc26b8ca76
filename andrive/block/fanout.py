import argparse
import math
import re
import sys
from pathlib import Path

from andrive.char.drive import group_name
from andrive.char.views import ViewError, parse
from andrive.layout import lef

ROOT = "hvclkbuf_4"
BRANCHES = ("hvbuf_8", "hvbuf_4", "hvbuf_2")
LEAVES = ("hvinv_1", "hvinv_2", "hvinv_4", "hvinv_8")
TIE = "hvtie"
FLOP = "hvdfrtp_1"
CLOCK_BUFFER = "hvclkbuf_4"
RESET_BUFFER = "hvbuf_4"
# No net of the clock or the reset tree drives more than this many flops or buffers. The bound is set low, so that
# the block's few flops need a tree of more than one buffer.
FANOUT = 4
CONFIG = Path(__file__).resolve().parents[2] / "block" / "fanout" / "config.mk"
SITE = "hvsite"
# share of the core's rows taken by the tree, which leaves about a twentieth for taps
UTILISATION = 0.45
PINS = {"hvclkbuf_4": ("A", "X"), "hvbuf_8": ("A", "X"), "hvbuf_4": ("A", "X"), "hvbuf_2": ("A", "X"),
        "hvinv_1": ("A", "Y"), "hvinv_2": ("A", "Y"), "hvinv_4": ("A", "Y"), "hvinv_8": ("A", "Y"),
        "hvdfrtp_1": ("D", "CLK", "RESET_B", "Q")}
MODULE = "fanout"


class FanoutError(ValueError):
    pass


def planned():
    return (ROOT, *BRANCHES, *LEAVES, TIE, FLOP)


def available(lef_folder, liberty):
    lef_folder = Path(lef_folder)
    if not lef_folder.is_dir():
        raise FanoutError(f"LEF folder {lef_folder} does not exist")
    try:
        library = parse(liberty)
    except ViewError as error:
        raise FanoutError(str(error)) from error
    in_liberty = {group_name(cell) for cell in library.get_groups("cell")}
    if not in_liberty:
        raise FanoutError(f"Liberty file {liberty} holds no cell")
    return {name for name in planned() if name in in_liberty and (lef_folder / f"{name}.lef").is_file()}


def widths(lef_folder, cells):
    try:
        return {name: lef.size(Path(lef_folder) / f"{name}.lef")[0] for name in cells}
    except (OSError, ValueError) as error:
        raise FanoutError(f"cell width not read: {error}") from error


def core_length(config, row_height):
    """Total row length in um of the core that the block's config.mk gives."""
    config = Path(config)
    if not config.is_file():
        raise FanoutError(f"block configuration {config} does not exist")
    found = re.findall(r"^export CORE_AREA = (.*)$", config.read_text(), re.MULTILINE)
    try:
        left, bottom, right, top = (float(word) for word in found[0].split())
    except (IndexError, ValueError):
        raise FanoutError(f"{config} gives no CORE_AREA of four numbers") from None
    rows = (top - bottom) / row_height
    if len(found) != 1 or right <= left or rows < 1 or abs(rows - round(rows)) > 1e-6:
        raise FanoutError(f"{config}: the core {found} is not a whole number of rows of {row_height} um")
    return round(rows) * (right - left)


def registered(cells):
    """The leaf whose pair output is registered in every lane, the weakest with views, or None."""
    leaves = [name for name in LEAVES if name in cells]
    return leaves[0] if FLOP in cells and leaves else None


def flops(cells, count):
    """Flops of the register stage, one for each lane."""
    if registered(cells) is None:
        return 0
    return count * sum(1 for name in BRANCHES if name in cells) or 1


def levels(count, root):
    """Buffers at each level of a tree to `count` flops, from the top, so that no net drives more than FANOUT.

    With `root` the tree has one buffer at its top, otherwise the port drives the top level."""
    found = []
    while count > FANOUT:
        count = math.ceil(count / FANOUT)
        found.insert(0, count)
    if root and count and found[:1] != [1]:
        found.insert(0, 1)
    return found


def buffers(cells, count):
    """{cell: number} of the clock and reset buffers for `count` flops."""
    return {cell: sum(levels(count, root)) for cell, root in ((CLOCK_BUFFER, True), (RESET_BUFFER, False))
            if cell in cells}


def length_used(cells, sizes, count):
    """Row length in um of the tree with `count` lanes of each branch cell and its register stage."""
    branches = [name for name in BRANCHES if name in cells]
    used = sizes[ROOT] if ROOT in cells else 0.0
    used += len(branches) * sum(sizes[name] for name in (ROOT, TIE) if name in cells)
    pair = 2 * sum(sizes[name] for name in LEAVES if name in cells)
    used += count * sum(sizes[name] + pair for name in branches)
    number = flops(cells, count)
    if number:
        used += number * sizes[FLOP]
    used += sum(sizes[cell] * amount for cell, amount in buffers(cells, number).items())
    return used


def lanes(cells, sizes, length, utilisation=UTILISATION):
    """Lanes for each branch cell, so that the tree and its register stage fill about `utilisation` of `length` um
    of row."""
    if not any(name in cells for name in BRANCHES):
        return 1
    budget = round(utilisation * length, 6)
    if round(length_used(cells, sizes, 1), 6) > budget:
        raise FanoutError(f"the tree with one lane, {length_used(cells, sizes, 1):g} um, does not fit in "
                          f"{utilisation:g} of {length:g} um of row")
    count = 1
    while round(length_used(cells, sizes, count + 1), 6) <= budget:
        count += 1
    return count


def instance(master, name, pins):
    connections = ", ".join(f".{pin}({net})" for pin, net in pins)
    return f"  {master} {name} ({connections});"


def split(items, parts):
    """`items` in `parts` consecutive groups whose sizes differ by one at most."""
    size, extra = divmod(len(items), parts)
    groups, start = [], 0
    for part in range(parts):
        end = start + size + (part < extra)
        groups.append(items[start:end])
        start = end
    return groups


def tree(port, sinks, cell, name, root):
    """Wires, instances and {sink: net} of a tree of `cell` buffers from `port` to `sinks`; no cell, no buffers."""
    wires, body, nets = [], [], [port]
    for level, number in enumerate(levels(len(sinks), root) if cell else []):
        driven = []
        for net, group in zip(nets, split(range(number), len(nets))):
            for index in group:
                output = f"{name}_{level}_{index}"
                wires.append(output)
                driven.append(output)
                body.append(instance(cell, f"{name}_buffer_{level}_{index}", zip(PINS[cell], (net, output))))
        nets = driven
    return wires, body, {sink: net for net, group in zip(nets, split(list(sinks), len(nets))) for sink in group}


def netlist(cells, count=1, header=""):
    """The fan-out tree over the planned cells in `cells`, and the planned cells left out."""
    missing = [name for name in planned() if name not in cells]
    inputs, outputs, wires, body = ["in"], [], [], []
    flop = registered(cells)
    registers = []

    # root
    root = "in"
    if ROOT in cells:
        root = "root"
        wires.append(root)
        body.append(instance(ROOT, "root_buffer", zip(PINS[ROOT], ("in", root))))

    # a trunk and constants for each kind of branch, then its lanes and their leaf pairs
    branches = [name for name in BRANCHES if name in cells]
    leaves = [name for name in LEAVES if name in cells]
    for branch in branches or [None]:
        trunk = root
        if branch and ROOT in cells:
            trunk = f"trunk_{branch}"
            wires.append(trunk)
            body.append(instance(ROOT, f"trunk_buffer_{branch}", zip(PINS[ROOT], (root, trunk))))
        if TIE in cells:
            suffix = f"_{branch}" if branch else ""
            outputs += [f"high{suffix}", f"low{suffix}"]
            body.append(instance(TIE, f"constants{suffix}", (("HI", f"high{suffix}"), ("LO", f"low{suffix}"))))
        for lane in range(count if branch else 1):
            lane_net = trunk
            prefix = f"{branch}_{lane}" if branch else "direct"
            if branch:
                lane_net = f"lane_{prefix}"
                wires.append(lane_net)
                body.append(instance(branch, f"lane_buffer_{prefix}", zip(PINS[branch], (trunk, lane_net))))
            for leaf in leaves:
                middle, port = f"middle_{prefix}_{leaf}", f"out_{prefix}_{leaf}"
                wires.append(middle)
                outputs.append(port)
                body.append(instance(leaf, f"first_{prefix}_{leaf}", zip(PINS[leaf], (lane_net, middle))))
                second = port
                if leaf == flop:
                    second = f"data_{prefix}_{leaf}"
                    wires.append(second)
                    registers.append((f"register_{prefix}_{leaf}", second, port))
                body.append(instance(leaf, f"second_{prefix}_{leaf}", zip(PINS[leaf], (middle, second))))

    # register stage, with its own clock and reset trees
    if registers:
        inputs += ["clock", "reset_n"]
        names = [name for name, _, _ in registers]
        trees = [tree("clock", names, CLOCK_BUFFER if CLOCK_BUFFER in cells else None, "clock", True),
                 tree("reset_n", names, RESET_BUFFER if RESET_BUFFER in cells else None, "reset", False)]
        for tree_wires, tree_body, _ in trees:
            wires += tree_wires
            body += tree_body
        clocks, resets = (driving for _, _, driving in trees)
        for name, data, port in registers:
            body.append(instance(FLOP, name, zip(PINS[FLOP], (data, clocks[name], resets[name], port))))

    if not outputs:
        raise FanoutError("no planned cell has views, so the block would drive nothing")
    ports = inputs + outputs
    lines = [f"// {line}" for line in header.splitlines()]
    if missing:
        lines.append(f"// Left out for want of a LEF or a Liberty entry: {', '.join(missing)}.")
    lines += [f"module {MODULE} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    lines += [f"  wire {name};" for name in wires]
    lines += [""] + body + ["endmodule", ""]
    return "\n".join(lines), missing


def generate(lef_folder, liberty, header, config=CONFIG):
    """The block's netlist over the cells with views, sized to its core, with the cells left out and the lanes."""
    cells = available(lef_folder, liberty)
    sizes = widths(lef_folder, [name for name in planned() if name in cells])
    try:
        row_height = lef.size(Path(lef_folder) / f"{SITE}.lef")[1]
    except ValueError as error:
        raise FanoutError(str(error)) from error
    count = lanes(cells, sizes, core_length(config, row_height))
    text, missing = netlist(cells, count, header)
    return text, missing, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m andrive.block.fanout")
    parser.add_argument("--lef", required=True, help="folder of cell LEFs")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        text, missing, count = generate(args.lef, args.liberty, "Written by `python -m andrive.block.fanout`; do not edit.")
    except FanoutError as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    used = [name for name in planned() if name not in missing]
    print(f"fanout: {output} uses {', '.join(used)} in {count} lanes")
    if missing:
        print(f"fanout: left out for want of views: {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
