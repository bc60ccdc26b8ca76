import re
import shutil
from pathlib import Path

import pytest

from andrive.block import fanout

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef"
LIBERTY = ROOT / "build" / "lib" / "andrive_typ_3p3V_25C.lib"
BUILT = set(fanout.planned())
FIRST = {"hvinv_1", "hvinv_4", "hvbuf_4", "hvtie"}


def connections(text):
    """{net: [(instance, pin)]} and {instance: master} of a generated netlist."""
    nets, masters = {}, {}
    for master, name, pins in re.findall(r"^\s+(\w+) (\w+) \((.*)\);$", text, re.MULTILINE):
        masters[name] = master
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", pins):
            nets.setdefault(net, []).append((name, pin))
    return nets, masters


def drivers(nets, net):
    return [(name, pin) for name, pin in nets.get(net, []) if pin in ("X", "Y", "HI", "LO", "Q")]


def test_built_cells_are_available():
    assert fanout.available(LEF, LIBERTY) == BUILT


def test_every_available_cell_is_used_and_the_rest_named():
    text, missing = fanout.netlist(FIRST)
    _, masters = connections(text)
    assert set(masters.values()) == FIRST
    assert missing == ["hvclkbuf_4", "hvbuf_8", "hvbuf_2", "hvinv_2", "hvinv_8", "hvdfrtp_1"]
    assert "Left out for want of a LEF or a Liberty entry: hvclkbuf_4, hvbuf_8" in text


def test_every_cell_is_used_several_times():
    text, missing = fanout.netlist(BUILT, 2)
    _, masters = connections(text)
    used = {name: list(masters.values()).count(name) for name in BUILT}
    assert missing == []
    # six flops take a clock root and two clock buffers, and two reset buffers
    assert used == {"hvclkbuf_4": 7, "hvbuf_8": 2, "hvbuf_4": 4, "hvbuf_2": 2, "hvinv_1": 12, "hvinv_2": 12,
                    "hvinv_4": 12, "hvinv_8": 12, "hvtie": 3, "hvdfrtp_1": 6}


def test_root_drives_one_trunk_for_each_kind_of_branch():
    text, _ = fanout.netlist(BUILT, 2)
    nets, masters = connections(text)
    assert sorted(name for name, pin in nets["root"] if pin == "A") == [
        "trunk_buffer_hvbuf_2", "trunk_buffer_hvbuf_4", "trunk_buffer_hvbuf_8"]
    assert sorted(name for name, pin in nets["trunk_hvbuf_8"] if pin == "A") == [
        "lane_buffer_hvbuf_8_0", "lane_buffer_hvbuf_8_1"]


def test_every_net_has_one_driver_and_every_wire_a_load():
    text, _ = fanout.netlist(BUILT | {"hvclkbuf_4", "hvbuf_2"})
    nets, _ = connections(text)
    outputs = re.findall(r"^\s+output (\w+);", text, re.MULTILINE)
    wires = re.findall(r"^\s+wire (\w+);", text, re.MULTILINE)
    for net in outputs + wires:
        assert len(drivers(nets, net)) == 1, net
    for net in wires:
        assert len(nets[net]) > 1, net
    for port in ("in", "clock", "reset_n"):
        assert nets[port] and drivers(nets, port) == [], port


# finding 7: a cell with no views is left out and named, and the block still drives its outputs
def test_cell_without_views_is_left_out_and_named(tmp_path):
    lefs = tmp_path / "lef"
    shutil.copytree(LEF, lefs)
    (lefs / "hvbuf_4.lef").unlink()
    cells = fanout.available(lefs, LIBERTY)
    assert "hvbuf_4" not in cells
    text, missing = fanout.netlist(cells)
    nets, masters = connections(text)
    assert "hvbuf_4" in missing and "hvbuf_4" not in masters.values()
    assert "trunk_hvbuf_4" not in nets and drivers(nets, "out_hvbuf_8_0_hvinv_1")


def test_cell_missing_from_liberty_is_left_out(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(LIBERTY.read_text().replace("cell (hvinv_4)", "cell (hvinv_4_renamed)"))
    assert fanout.available(LEF, liberty) == BUILT - {"hvinv_4"}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(fanout.FanoutError, match="does not exist"):
        fanout.available(LEF, tmp_path / "none.lib")


def test_missing_lef_folder_fails(tmp_path):
    with pytest.raises(fanout.FanoutError, match="does not exist"):
        fanout.available(tmp_path / "none", LIBERTY)


def test_liberty_without_cells_fails(tmp_path):
    liberty = tmp_path / "empty.lib"
    liberty.write_text("library (empty) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(fanout.FanoutError, match="holds no cell"):
        fanout.available(LEF, liberty)


def test_garbled_liberty_fails(tmp_path):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text("library (garbled) {\n  time_unit : \"1ns\";\n")
    with pytest.raises(fanout.FanoutError, match="cannot be parsed"):
        fanout.available(LEF, liberty)


def test_nothing_to_drive_fails():
    with pytest.raises(fanout.FanoutError, match="drive nothing"):
        fanout.netlist({"hvbuf_4"})


# lanes sized to the core
SIZES = {"hvbuf_4": 5.76, "hvinv_1": 1.44, "hvinv_4": 4.32, "hvtie": 1.44}
ALL_SIZES = {"hvclkbuf_4": 5.76, "hvbuf_8": 10.08, "hvbuf_4": 5.76, "hvbuf_2": 3.84, "hvinv_1": 1.44, "hvinv_2": 2.4,
             "hvinv_4": 4.32, "hvinv_8": 8.16, "hvtie": 1.44}


def test_lanes_fill_the_share_of_the_rows():
    # 0.45 * 864 um less the tie leaves 387.36 um, and a lane of hvbuf_4 and two pairs is 17.28 um
    assert fanout.lanes(FIRST, SIZES, 864) == 22
    assert fanout.lanes(FIRST, SIZES, (22 * 17.28 + 1.44) / 0.45) == 22
    assert fanout.lanes(FIRST, SIZES, (22 * 17.28 + 1.44) / 0.45 - 0.01) == 21


def test_lanes_leave_room_for_the_root_and_a_trunk_and_tie_for_each_branch():
    # the root and three trunks of hvclkbuf_4 and three ties take 27.36 um, and one lane of each branch with
    # its four inverter pairs 117.6 um
    tree = BUILT - {"hvdfrtp_1"}
    assert fanout.lanes(tree, ALL_SIZES, 864) == 3
    assert fanout.lanes(tree, ALL_SIZES, (3 * 117.6 + 27.36) / 0.45) == 3
    assert fanout.lanes(tree, ALL_SIZES, (3 * 117.6 + 27.36) / 0.45 - 0.01) == 2


def test_lane_that_does_not_fit_fails():
    with pytest.raises(fanout.FanoutError, match="does not fit"):
        fanout.lanes(FIRST, SIZES, 17.28 / 0.45)


def test_lanes_repeat_in_the_netlist():
    text, _ = fanout.netlist(FIRST, 4)
    _, masters = connections(text)
    assert sum(master == "hvbuf_4" for master in masters.values()) == 4
    assert sum(master == "hvinv_4" for master in masters.values()) == 8


# An odd number of rows leaves the top row's VDD edge free, which the routed check must see.
def test_core_length_of_the_block():
    assert fanout.core_length(fanout.CONFIG, 6.72) == pytest.approx(11 * 307.2)


@pytest.mark.parametrize("line, message", [
    (None, "does not exist"),
    ("export DIE_AREA = 0 0 10 10\n", "no CORE_AREA"),
    ("export CORE_AREA = 0 0 10 ten\n", "no CORE_AREA"),
    ("export CORE_AREA = 0 0 10 10\n", "not a whole number of rows"),
], ids=["missing", "absent", "garbled", "part of a row"])
def test_bad_core_fails(tmp_path, line, message):
    config = tmp_path / "config.mk"
    if line is not None:
        config.write_text(line)
    with pytest.raises(fanout.FanoutError, match=message):
        fanout.core_length(config, 6.72)


def test_generated_block_is_the_committed_one():
    text, missing, count = fanout.generate(LEF, LIBERTY, "Written by `python -m andrive.block.fanout`; do not edit.")
    assert count == 8 and missing == []
    assert text == (ROOT / "block" / "fanout" / "fanout.v").read_text()


def test_tree_without_branches_has_one_lane():
    assert fanout.lanes({"hvinv_1", "hvtie"}, SIZES, 1.0) == 1


# register stage
FLOP_SIZES = dict(ALL_SIZES, hvdfrtp_1=14.88)


def without_flop(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(LIBERTY.read_text().replace("cell (hvdfrtp_1)", "cell (hvdfrtp_1_renamed)"))
    return liberty


def test_library_without_the_flop_gives_the_netlist_before_the_register_stage(tmp_path):
    narrow = ROOT / "tests" / "cases" / "fanout" / "narrow.mk"
    text, missing, count = fanout.generate(LEF, without_flop(tmp_path), "", narrow)
    assert missing == ["hvdfrtp_1"] and count == 3
    assert text == (ROOT / "tests" / "cases" / "fanout" / "without_flop.v").read_text()


@pytest.mark.parametrize("count", [1, 2, 3])
def test_one_flop_registers_the_hvinv_1_pair_of_each_lane(count):
    text, _ = fanout.netlist(BUILT, count)
    nets, masters = connections(text)
    registers = sorted(name for name, master in masters.items() if master == "hvdfrtp_1")
    assert len(registers) == 3 * count == fanout.flops(BUILT, count)
    for name in registers:
        prefix = name.removeprefix("register_").removesuffix("_hvinv_1")
        assert drivers(nets, f"out_{prefix}_hvinv_1") == [(name, "Q")]
        assert (name, "D") in nets[f"data_{prefix}_hvinv_1"]
        assert drivers(nets, f"data_{prefix}_hvinv_1") == [(f"second_{prefix}_hvinv_1", "Y")]


def test_the_weakest_pair_with_views_is_registered():
    text, _ = fanout.netlist(BUILT - {"hvinv_1"}, 1)
    nets, _ = connections(text)
    assert drivers(nets, "out_hvbuf_4_0_hvinv_2") == [("register_hvbuf_4_0_hvinv_2", "Q")]


def follow(nets, masters, port, pin):
    """{flop: [buffers from the port]} for every flop that the port reaches on `pin`, and the loads of each net."""
    driven = {name: net for net, ends in nets.items() for name, end in ends if end == "X"}
    paths, loads, queue = {}, {}, [(port, [])]
    while queue:
        net, path = queue.pop()
        sinks = [(name, end) for name, end in nets[net] if end not in ("X", "Q")]
        loads[net] = len(sinks)
        for name, end in sinks:
            if masters[name] == "hvdfrtp_1":
                assert end == pin, (net, name, end)
                paths[name] = path
            else:
                queue.append((driven[name], path + [masters[name]]))
    return paths, loads


@pytest.mark.parametrize("count", [1, 2, 3, 6])
def test_clock_tree_has_one_root_and_drives_at_most_four_loads_a_net(count):
    text, _ = fanout.netlist(BUILT, count)
    nets, masters = connections(text)
    paths, loads = follow(nets, masters, "clock", "CLK")
    assert len(paths) == 3 * count
    assert loads["clock"] == 1 and max(loads.values()) <= fanout.FANOUT
    assert {tuple(path) for path in paths.values()} == {("hvclkbuf_4",) * len(fanout.levels(3 * count, True))}


@pytest.mark.parametrize("count", [1, 2, 3, 6])
def test_reset_is_buffered_only_beyond_four_flops(count):
    text, _ = fanout.netlist(BUILT, count)
    nets, masters = connections(text)
    paths, loads = follow(nets, masters, "reset_n", "RESET_B")
    assert len(paths) == 3 * count and max(loads.values()) <= fanout.FANOUT
    assert {len(path) for path in paths.values()} == {len(fanout.levels(3 * count, False))}
    assert all(set(path) <= {"hvbuf_4"} for path in paths.values())


@pytest.mark.parametrize("count, root, found", [
    (4, True, [1]), (5, True, [1, 2]), (16, True, [1, 4]), (17, True, [1, 2, 5]),
    (4, False, []), (5, False, [2]), (16, False, [4]), (17, False, [2, 5]),
], ids=["4 root", "5 root", "16 root", "17 root", "4", "5", "16", "17"])
def test_tree_levels_at_the_fan_out_bound(count, root, found):
    assert fanout.levels(count, root) == found


def test_ports_drive_the_flops_without_buffer_cells():
    text, _ = fanout.netlist(BUILT - {"hvclkbuf_4", "hvbuf_4"}, 2)
    nets, masters = connections(text)
    assert "hvclkbuf_4" not in masters.values()
    assert sorted(pin for _, pin in nets["clock"]) == ["CLK"] * 4
    assert sorted(pin for _, pin in nets["reset_n"]) == ["RESET_B"] * 4


def test_lanes_leave_room_for_the_register_stage():
    # two lanes with six flops, a clock root, two clock buffers and two reset buffers take 380.64 um
    assert fanout.length_used(BUILT, FLOP_SIZES, 2) == pytest.approx(380.64)
    assert fanout.lanes(BUILT, FLOP_SIZES, 864) == 2
    assert fanout.lanes(BUILT, FLOP_SIZES, 380.64 / 0.45) == 2
    assert fanout.lanes(BUILT, FLOP_SIZES, 380.64 / 0.45 - 0.01) == 1


def test_garbled_flop_lef_fails(tmp_path):
    lefs = tmp_path / "lef"
    shutil.copytree(LEF, lefs)
    (lefs / "hvdfrtp_1.lef").write_text((LEF / "hvdfrtp_1.lef").read_text().replace("SIZE 14.88 BY", "SIZE BY"))
    with pytest.raises(fanout.FanoutError, match="cell width not read"):
        fanout.generate(lefs, LIBERTY, "")
