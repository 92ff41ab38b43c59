import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import runlog  # noqa: E402
import stability  # noqa: E402

TOP = """
.subckt waver_trim vdd vss vref rst_n code0 code1 code2
xcore vdd vss vref pg ng add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3 wt_core
xstartup vdd vss pg ng wt_startup
.ends waver_trim
.subckt wt_startup vdd vss pg ng
xmi pg ng vss vss sg13_lv_nmos w=1u l=1u
.ends wt_startup
"""

SCHEMATIC = TOP + """
.subckt wt_core vdd vss vref pg ng add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3
xptat vdd vss pg pc ng nc nc2 wt_ptat
.ends wt_core
.subckt wt_ptat vdd vss pg pc ng nc nc2
* follower
xmf_1 vdd x1 f1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmf_2 f1 x1 ng vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmn1c x1 nc d1 vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmp1c x1 pc p1 vdd sg13_lv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xcx1 x1 vss cap_cmim w=40u l=40u
.ends wt_ptat
"""

# extracted core: flat, renumbered, with continuation lines and a device on the follower's gate
EXTRACTED = TOP + """
.subckt wt_core vdd vss vref pg ng add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3
X17 xptat_f1 xptat_x1 ng vss sg13_lv_nmos w=1u l=10u
+ as=0.34p ad=0.34p ps=2.7u pd=2.7u
X3 vdd xptat_x1 xptat_f1 vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
X40 xptat_x1 nc xptat_d1 vss sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.7u pd=8.7u
C9 xptat_x1 vss 1.2f
.ends wt_core
"""


def subckts_of(text):
    return stability.split_subckts(stability.logical_lines(text))[0]


def test_schematic_break_is_found_in_wt_ptat():
    path, subckt, net = stability.find_break(subckts_of(SCHEMATIC))
    assert (path, subckt, net) == (["xcore", "xptat"], "wt_ptat", "x1")


def test_schematic_loop_is_opened_at_every_follower_gate():
    lines = stability.logical_lines(SCHEMATIC)
    opened, moved = stability.open_loop(lines, "wt_ptat", "x1", 1, 0)
    assert moved == 2
    assert "xmf_1 vdd x1_break f1 vss" in " ".join(opened)
    assert "xmf_2 f1 x1_break ng vss" in " ".join(opened)
    # drains on x1 stay where they were
    assert any(line.startswith("xmn1c x1 nc d1") for line in opened)
    assert any(line.startswith("xmp1c x1 pc p1") for line in opened)
    assert "vstab x1 x1_break dc 0 ac 1" in opened
    assert "istab 0 x1 dc 0 ac 0" in opened
    # the sources sit inside wt_ptat
    ends = opened.index(next(line for line in opened if line.startswith(".ends wt_ptat")))
    assert opened[ends - 2].startswith("vstab") and opened[ends - 1].startswith("istab")


def test_extracted_break_is_found_by_its_gate_net():
    path, subckt, net = stability.find_break(subckts_of(EXTRACTED))
    assert (path, subckt, net) == (["xcore"], "wt_core", "xptat_x1")
    opened, moved = stability.open_loop(stability.logical_lines(EXTRACTED), subckt, net, 0, 1)
    assert moved == 2
    text = "\n".join(opened)
    assert "X17 xptat_f1 xptat_x1_break ng vss" in text
    assert "X3 vdd xptat_x1_break xptat_f1 vss" in text
    assert "X40 xptat_x1 nc xptat_d1" in text
    assert "C9 xptat_x1 vss 1.2f" in text
    assert "istab 0 xptat_x1 dc 0 ac 1" in text


def test_missing_follower_fails():
    netlist = SCHEMATIC.replace(" x1 f1 ", " x9 f1 ").replace(" x1 ng ", " x9 ng ")
    with pytest.raises(runlog.BenchError, match="found none"):
        stability.find_break(subckts_of(netlist))


def test_two_candidate_breaks_fail():
    netlist = SCHEMATIC.replace(
        "xptat vdd vss pg pc ng nc nc2 wt_ptat",
        "xptat vdd vss pg pc ng nc nc2 wt_ptat\nxspare vdd vss pg pc ng nc nc2 wt_ptat",
    )
    with pytest.raises(runlog.BenchError, match="expected one"):
        stability.find_break(subckts_of(netlist))


def test_missing_top_fails():
    with pytest.raises(runlog.BenchError, match="waver_trim"):
        stability.find_break(subckts_of(SCHEMATIC.replace("waver_trim", "other")))


def test_unclosed_subckt_fails():
    with pytest.raises(runlog.BenchError, match="no .ends"):
        subckts_of(SCHEMATIC.replace(".ends wt_ptat", ""))
