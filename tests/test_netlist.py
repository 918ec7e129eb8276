import pytest

from lomswallowpll.netlist import NetlistError, annotate

CELL = """.subckt cell vdd vss a y
N1 mid a vss vss nmos_rvt l=20n nfin=2
N2 y mid vdd vdd pmos_rvt l=20n nfin=3
R1 y vss {8k*rscale} m=1
.ends
"""


def test_internal_net_gets_one_wire_load():
    text = annotate(CELL)
    assert text.count("Cwire_") == 1
    assert "Cwire_mid mid vss {0.15f}" in text


def test_divider_cell_scales_its_wire_load():
    assert "Cwire_mid mid vss {0.15f*wire_div}" in annotate(CELL, {"cell"})


def test_junction_area_follows_fins():
    text = annotate(CELL)
    assert "nfin=2 asej=1.6e-15 adej=1.6e-15" in text
    assert "nfin=3 asej=2.4e-15 adej=2.4e-15" in text


def test_device_without_fins_fails():
    with pytest.raises(NetlistError):
        annotate(".subckt cell a b\nN1 a b a a nmos_rvt l=20n\n.ends\n")


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        annotate(".subckt cell a b\nR1 a b 1k\n")


def test_device_outside_subcircuit_fails():
    with pytest.raises(NetlistError):
        annotate("R1 a b 1k\n")
