"""Generated OpenROAD-flow-scripts platform"""

import re
import shutil
from pathlib import Path

import pytest

from ifguard.cells import GENERATORS
from ifguard.platform import ROLES, PlatformError, generate, kit_cell_names, flow_home

BUILD = Path("build")


@pytest.fixture(scope="module")
def platform(tmp_path_factory):
    out = tmp_path_factory.mktemp("platform") / "ifguard-sg13g2"
    return generate(sorted(GENERATORS), BUILD, out)


def test_platform_names_no_kit_cell(platform):
    kit = kit_cell_names(flow_home())
    assert kit, "the kit's Liberty lists no cell"
    texts = {path.name: path.read_text() for path in [platform / "config.mk"] + sorted(platform.glob("*.tcl"))}
    for name, text in texts.items():
        named = set(re.findall(r"\bsg13g2_\w+", text)) & kit
        assert not named, f"{name} names kit cells {sorted(named)}"
    libs = [line for line in texts["config.mk"].splitlines() if "LIB_FILES" in line]
    assert libs and all("ifguard_" in line or "$(TYP_LIB_FILES)" in line for line in libs)
    print(f"platform: {len(texts)} files hold none of the kit's {len(kit)} cells", flush=True)


def test_every_named_cell_is_built(platform):
    config = (platform / "config.mk").read_text()
    for key, value in ROLES.items():
        assert f"export {key} = {value}" in config
    assert "export PLACE_SITE = IfgSite" in config
    assert "SITE IfgSite" in (platform / "lef" / "ifguard.lef").read_text()


def test_cell_of_another_kit_fails(tmp_path):
    roles = dict(ROLES, ABC_DRIVER_CELL="nokit_buf_4")
    with pytest.raises(PlatformError, match="nokit_buf_4, named for the flow, is not a cell of the library"):
        generate(sorted(GENERATORS), BUILD, tmp_path / "platform", roles)


@pytest.mark.parametrize("view", ["lef/ifg_inv_2.lef", "lib/ifguard_slow_1p08V_125C.lib", "gds/ifg_buf_4.gds"])
def test_missing_view_fails(tmp_path, view):
    build = tmp_path / "build"
    shutil.copytree(BUILD / "lef", build / "lef")
    shutil.copytree(BUILD / "lib", build / "lib")
    shutil.copytree(BUILD / "gds", build / "gds")
    (build / view).unlink()
    with pytest.raises(PlatformError, match=f"missing {re.escape(str(build / view))}"):
        generate(sorted(GENERATORS), build, tmp_path / "platform")
