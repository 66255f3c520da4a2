# Tests of the wiring capacitance reader

import pytest

from measure.wiring import femtofarads, node_capacitance


def test_prefixes_scale_to_femtofarads():
    assert femtofarads("2.5f") == pytest.approx(2.5)
    assert femtofarads("0.003p") == pytest.approx(3.0)
    assert femtofarads("450a") == pytest.approx(0.45)
    assert femtofarads("1e-15") == pytest.approx(1.0)


def test_each_capacitor_counts_on_both_nets():
    netlist = "* test\nX0 n1 n0 q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 n1 vss 3f\nC1 n1 n2 0.5f\nC2 n2 vss 2f\n"
    totals = node_capacitance(netlist)
    assert totals["n1"] == pytest.approx(3.5)
    assert totals["n2"] == pytest.approx(2.5)
    assert "n0" not in totals


def test_a_capacitor_without_a_value_fails():
    with pytest.raises(ValueError):
        node_capacitance("C0 n1 vss\n")


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        node_capacitance("C0 n1 vss 3xf\n")
