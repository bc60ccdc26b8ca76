import re
from pathlib import Path

import pytest

from andrive.block import platform

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


@pytest.fixture(scope="module")
def assembled(tmp_path_factory):
    output = tmp_path_factory.mktemp("platform") / "andrive"
    return output, platform.assemble(BUILD, output)


def test_platform_holds_the_kit_and_our_views(assembled):
    output, _ = assembled
    for name in platform.OWN_FILES + tuple(platform.KIT_FILES) + tuple(platform.FLOW_FILES):
        assert (output / name).is_file(), name
    for folder, suffix in (("lef", ".lef"), ("gds", ".gds"), ("lib", ".lib")):
        assert sorted(p.name for p in (output / folder).iterdir()) == \
            sorted(p.name for p in (BUILD / folder).glob(f"*{suffix}"))


def test_layer_map_is_named_by_full_path(assembled):
    output, _ = assembled
    maps = re.findall(r"<map-file>(.*?)</map-file>", (output / "sg13g2.lyt").read_text())
    assert maps == [str((output / "sg13g2.map").resolve())]


def test_grid_file_gives_the_plan(assembled):
    output, plan = assembled
    text = (output / "grid.tcl").read_text()
    assert f"set strap_pitch {plan.pitch:g}\n" in text
    assert f"set rail_width {plan.rail_width:g}\n" in text
    assert f"set strap_width {plan.strap_width:g}\n" in text
    assert f"set cross_pitch {plan.cross_pitch:g}\n" in text
    assert f"set cross_width {plan.cross_width:g}\n" in text
    assert f"set top_pitch {plan.top_pitch:g}\n" in text
    assert f"set top_width {plan.top_width:g}\n" in text
    assert plan.pitch <= plan.segment < plan.pitch + 0.48


def test_missing_views_fail(tmp_path):
    (tmp_path / "build" / "lef").mkdir(parents=True)
    with pytest.raises(platform.PlatformError, match="holds no .lef file"):
        platform.assemble(tmp_path / "build", tmp_path / "out")


def test_wrong_kit_root_fails(tmp_path):
    with pytest.raises(platform.PlatformError, match="not found"):
        platform.assemble(BUILD, tmp_path / "out", pdk_root=tmp_path / "nokit")


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME"):
        platform.assemble(BUILD, tmp_path / "out")
