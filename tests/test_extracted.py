"""Every npn13G2 in the extracted netlist that signoff simulates carries selft=0."""
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from selft import missing_selft, with_selft  # noqa: E402

CONFIGS = [ROOT / "signoff" / "wt_core.toml", ROOT / "signoff" / "waver_trim.toml"]


def simulated_netlists():
    """The `extracted` netlists that the configurations name for their cells, with [vars] filled in."""
    found = []
    for config in CONFIGS:
        data = tomllib.loads(config.read_text())
        names = data.get("vars", {})
        for cell in data.get("cell", []):
            if cell.get("extracted"):
                path = re.sub(r"\$(\w+)", lambda m: names.get(m.group(1), m.group(0)), cell["extracted"])
                found.append((config.name, cell["name"], ROOT / os.path.expandvars(path)))
    return found


def test_the_core_is_simulated_from_the_projects_extraction():
    assert ("wt_core.toml", "wt_core") in [(config, cell) for config, cell, _ in simulated_netlists()]


@pytest.mark.parametrize("config,cell,path", simulated_netlists())
def test_every_npn_carries_selft_0(config, cell, path):
    assert path.is_file(), f"{config}: the netlist of {cell}, {path}, is missing (make layout)"
    text = path.read_text()
    assert re.search(r"\bnpn13g2\b", text, re.I), f"{path} holds no npn13G2"
    assert not missing_selft(text), f"{path}: npn13G2 without selft=0: {missing_selft(text)}"


def test_a_bare_npn_is_reported():
    text = "X0 a b vss vss sg13_lv_nmos w=1u l=1u\nXq1 ve ve vss vss npn13g2 nx=1\nXq2 c b e s npn13G2 selft=1\n"
    assert [number for number, _ in missing_selft(text)] == [2, 3]


def test_selft_0_passes_and_is_added():
    assert not missing_selft("Xq1 ve ve vss vss npn13g2 nx=1 selft=0\n")
    fixed, count = with_selft("Xq1 ve ve vss vss npn13g2 nx=1\nXq2 c b e s npn13G2 selft=1\n")
    assert count == 2 and not missing_selft(fixed)


def test_a_missing_netlist_fails(tmp_path):
    from selft import main
    with pytest.raises(SystemExit):
        main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))


def test_inner_nets_are_named_as_in_the_schematic():
    from selft import hierarchical_names
    text = hierarchical_names("Xctat_xq1 ve ve vss vss npn13g2 nx=1\nX17 xptat_d1 ng vss vss sg13_lv_nmos w=8u l=2u\n"
                              "C1 xtca_a0_4 net_9_7 1f\n")
    assert text.splitlines() == ["Xctat_xq1 ve ve vss vss npn13g2 nx=1", "X17 xptat.d1 ng vss vss sg13_lv_nmos w=8u l=2u",
                                 "C1 xtca.a0_4 net_9_7 1f"]
