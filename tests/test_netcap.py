"""layout/netcap.py: wiring and gate oxide capacitance on a net, on a small netlist written here."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from netcap import NetcapError, main, net_capacitance, oxide_capacitance, value  # noqa: E402


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_the_kits_oxide_capacitance():
    cox = oxide_capacitance()
    # eps0 * 3.9 / 2.2404 nm and / 1.9704 nm, in fF/um2
    assert cox["nmos"] * 1e3 == pytest.approx(15.41, rel=2e-3)
    assert cox["pmos"] * 1e3 == pytest.approx(17.53, rel=2e-3)


def test_a_net_sums_its_wiring_and_gates():
    cox = oxide_capacitance()
    wiring, gates, count = net_capacitance(lines("netcap_small.spice"), "pg", cox)
    assert wiring == pytest.approx(100e-15 + 25e-15 + 5e-15)
    assert count == 2
    assert gates == pytest.approx(cox["pmos"] * 80e-12 + cox["nmos"] * 10e-12)


def test_a_schematic_name_finds_magics_net():
    wiring, gates, count = net_capacitance(lines("netcap_small.spice"), "xtca.pt", oxide_capacitance())
    assert (wiring, count) == (0.0, 1)
    assert gates == pytest.approx(oxide_capacitance()["pmos"] * 20e-12)


def test_numbers_with_units():
    assert value("2.5e-14") == pytest.approx(25e-15)
    assert value("0.68p") == pytest.approx(0.68e-12)
    assert value("10u") == pytest.approx(10e-6)
    assert value("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("case,net,says", [
    ("netcap_small.spice", "nc", "no net nc"),
    ("netcap_garbled.spice", "pg", "without two nets and a value"),
    ("netcap_bad_value.spice", "pg", "not a number"),
])
def test_bad_input_fails(case, net, says):
    with pytest.raises(NetcapError, match=says):
        net_capacitance(lines(case), net, oxide_capacitance())


def test_a_missing_netlist_or_card_fails(tmp_path):
    assert main(["netcap.py", str(tmp_path / "none.spice"), "pg"]) == 2
    with pytest.raises(NetcapError, match="can't read"):
        oxide_capacitance(tmp_path / "none.lib")


def gates_in_schematic(net):
    """MOS gates on a net of wt_core, whose blocks all name it as the core does (pg)."""
    count = 0
    for block in ("wt_ptat", "wt_bias", "wt_ctat", "wt_out", "wt_tca"):
        for line in (ROOT / "ip" / f"{block}.sp").read_text().splitlines():
            words = line.split()
            if len(words) > 5 and words[0].startswith("xm") and words[2] == net:
                count += 1
    return count


def test_the_drawn_core(capsys):
    netlist = ROOT / "build" / "extracted" / "wt_core.spice"
    assert netlist.is_file(), f"{netlist} is missing (make layout)"
    assert main(["netcap.py", str(netlist), "pg"]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("pg ")).split()
    assert int(row[2]) == gates_in_schematic("pg") > 0
    assert 0.01 < float(row[1]) / 1e3 < 1.0
