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


FANOUT = """.subckt cell vdd vss a y
N1 clock a vss vss nmos_rvt l=20n nfin=2
""" + "".join(f"N{10 + i} y{i} clock vss vss nmos_rvt l=20n nfin=1\n" for i in range(10)) + """.ends
"""


def test_wide_net_gets_route_load_by_fanout():
    text = annotate(FANOUT)
    # ten gates, four of them local
    assert "Croute_clock clock vss {0.48f}" in text
    assert "Croute_a" not in text


def test_local_net_gets_no_route_load():
    assert "Croute_" not in annotate(CELL)


def test_route_load_scales_with_wire_div():
    assert "Croute_clock clock vss {0.48f*wire_div}" in annotate(FANOUT, {"cell"})


def test_route_counts_gates_through_instances():
    text = """.subckt leaf vdd vss d q
N1 q d vss vss nmos_rvt l=20n nfin=1
N2 q d vdd vdd pmos_rvt l=20n nfin=1
.ends
.subckt top vdd vss a
X1 vdd vss clock n1 leaf
X2 vdd vss clock n2 leaf
X3 vdd vss clock n3 leaf
N1 clock a vss vss nmos_rvt l=20n nfin=2
.ends
"""
    # six gates in three instances
    assert "Croute_clock clock vss {0.16f}" in annotate(text)
