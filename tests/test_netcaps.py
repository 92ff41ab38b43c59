import pytest

from measure.errors import MeasureError
from measure.netcaps import capacitance, flatten, on_net, read_subckts

CASE = "tests/cases/netcaps/two_levels.sp"


def elements():
    return flatten(read_subckts([CASE]), "top", "xdut", ["vdd", "0", "vref"])


def test_gate_net_through_two_levels():
    queries, fixed = on_net(elements(), "xdut.g")
    assert sorted(queries) == [("n.xdut.xinner.xm1.nsg13_lv_nmos", "cgg"),
                               ("n.xdut.xinner.xm2.nsg13_lv_pmos", "cgg"),
                               ("n.xdut.xmload.nsg13_lv_pmos", "cgg")]
    assert fixed == pytest.approx(3.5e-15)


def test_drain_net_counts_junctions_not_gates():
    queries, fixed = on_net(elements(), "vref")
    assert sorted(queries) == [("n.xdut.xinner.xm1.nsg13_lv_nmos", "cdd"), ("n.xdut.xmload.nsg13_lv_pmos", "cdd")]
    assert fixed == pytest.approx(1.5e-15)


def test_values_with_suffixes():
    assert capacitance("16f") == pytest.approx(16e-15)
    assert capacitance("2.5p") == pytest.approx(2.5e-12)
    assert capacitance("3.729e-17") == pytest.approx(3.729e-17)
    with pytest.raises(MeasureError):
        capacitance("big")


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_subckts([tmp_path / "none.sp"])
    with pytest.raises(MeasureError):
        flatten(read_subckts([CASE]), "nothing", "xdut", [])
    with pytest.raises(MeasureError):
        flatten(read_subckts([CASE]), "top", "xdut", ["vdd", "0"])
    with pytest.raises(MeasureError):
        on_net(elements(), "xdut.nowhere")
