import os
import re
import subprocess
from pathlib import Path

import pytest

from andrive.block import grid, platform, powergrid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "grid_step"
SITE = 0.48
ROW = 6.72
MARGIN = (4.80, 6.72)
LAYERS = (grid.STRAP_LAYER, grid.CROSS_LAYER, grid.TOP_LAYER)


@pytest.fixture(scope="module")
def assembled(tmp_path_factory):
    output = tmp_path_factory.mktemp("platform") / "andrive"
    return output, platform.assemble(ROOT / "build", output)


def grid_step(platform_dir, sites, rows, folder):
    """Straps of the floorplan's grid as {(net, layer): {widths}} in um, from the platform's own pdn.tcl.

    Any error of pdngen, or a run that stops before its end, fails."""
    width, height = round(sites * SITE, 6), round(rows * ROW, 6)
    core = (MARGIN[0], MARGIN[1], MARGIN[0] + width, MARGIN[1] + height)
    die = (0, 0, width + 2 * MARGIN[0], height + 2 * MARGIN[1])
    output = folder / "grid.def"
    environment = {"PATH": os.environ["PATH"], "PLATFORM_DIR": str(platform_dir),
                   "NETLIST": str(CASES / "empty.v"), "OUTPUT": str(output),
                   "DIE_AREA": " ".join(f"{value:g}" for value in die),
                   "CORE_AREA": " ".join(f"{value:g}" for value in core)}
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CASES / "floorplan.tcl")],
                            capture_output=True, text=True, timeout=120, env=environment, cwd=folder)
    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines() if "[ERROR" in line or line.startswith("Error")]
    if result.returncode != 0 or errors or "grid step end" not in text:
        raise AssertionError(f"the grid step failed: {errors or text.splitlines()[-5:]}")
    special = output.read_text()
    special = special[special.index("\nSPECIALNETS"):special.index("\nEND SPECIALNETS")]
    found = {}
    for net, body in re.findall(r"^    - (VDD|VSS) (.*?);$", special, re.MULTILINE | re.DOTALL):
        for layer, drawn in re.findall(r"(\w+) (\d+) \+ SHAPE STRIPE \( \S+ \S+ \) \(", body):
            found.setdefault((net, layer), set()).add(int(drawn) / 1000)
    return found


def test_strip_floorplan_takes_the_grid(assembled, tmp_path):
    output, plan = assembled
    found = grid_step(output, 640, 6, tmp_path)
    expected = {grid.STRAP_LAYER: plan.strap_width, grid.CROSS_LAYER: plan.cross_width, grid.TOP_LAYER: plan.top_width}
    for net in ("VDD", "VSS"):
        for layer in LAYERS:
            assert found[(net, layer)] == {expected[layer]}, (net, layer)


def test_narrow_and_wide_cores_get_the_same_widths(assembled, tmp_path):
    output, _ = assembled
    (tmp_path / "narrow").mkdir()
    (tmp_path / "wide").mkdir()
    narrow = grid_step(output, 180, 10, tmp_path / "narrow")
    wide = grid_step(output, 1250, 10, tmp_path / "wide")
    assert narrow == wide
    assert all((net, layer) in wide for net in ("VDD", "VSS") for layer in LAYERS)


# a Metal5 width that leaves no spacing in its pitch, as the grid fed from the side edges did for a wide core
def test_grid_step_error_fails(assembled, tmp_path):
    output, plan = assembled
    text = (output / "grid.tcl").read_text()
    (output / "grid.tcl").write_text(text.replace(f"set cross_width {plan.cross_width:g}\n",
                                                  f"set cross_width {plan.cross_pitch / 2:g}\n"))
    try:
        with pytest.raises(AssertionError, match="PDN-0108"):
            grid_step(output, 640, 6, tmp_path)
    finally:
        (output / "grid.tcl").write_text(text)


# sources at both ends of each TopMetal1 strap, and in a core of 80 rows, taller than least-width TopMetal1
# serves, at its middle too
@pytest.mark.parametrize("rows, points", [(10, 2), (80, 3)])
def test_sources_where_the_parent_feeds(assembled, tmp_path, rows, points):
    output, plan = assembled
    grid_step(output, 180, rows, tmp_path)
    paths = {net: tmp_path / f"sources_{net}.loc" for net in powergrid.NETS}
    script = tmp_path / "sources.tcl"
    script.write_text(f"read_db {tmp_path / 'grid.odb'}\n"
                      + powergrid.sources(paths, platform.FAST_VDD, grid.TOP_LAYER, plan.top_height))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    height = rows * ROW + 2 * MARGIN[1]
    for net, voltage in (("VDD", platform.FAST_VDD), ("VSS", 0.0)):
        found = [tuple(map(float, line.split(","))) for line in paths[net].read_text().splitlines()]
        straps = sorted({x for x, _, _, _ in found})
        assert len(straps) > 1 and len(found) == points * len(straps)
        for x in straps:
            places = sorted(y for at, y, _, _ in found if at == x)
            half = plan.top_width / 2
            assert places[0] == pytest.approx(half) and places[-1] == pytest.approx(height - half)
            assert max(b - a for a, b in zip(places, places[1:])) <= plan.top_height
        assert {(width, level) for _, _, width, level in found} == {(plan.top_width, voltage)}
