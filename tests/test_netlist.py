import re
from pathlib import Path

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


SHARED = """.subckt top vdd vss a y
X1 a mid vdd vss inverter nfin_n=2 nfin_p=3
X2 mid y vdd vss pll_stage
.ends
.subckt inverter a y vdd vss nfin_n=1 nfin_p=1
N1 y a vss vss nmos_rvt l=20n nfin=nfin_n
N2 y a vdd vdd pmos_rvt l=20n nfin={nfin_p}
.ends
.subckt pll_stage a y vdd vss
X1 a inner vdd vss inverter
X2 inner y vdd vss inverter
.ends
"""


def test_children_take_the_block_name():
    text = annotate(SHARED)
    assert ".subckt top_inverter a y vdd vss nfin_n=1 nfin_p=1" in text
    assert "X1 a mid vdd vss top_inverter nfin_n=2 nfin_p=3" in text
    # a child of the project's own keeps its name
    assert ".subckt pll_stage a y vdd vss" in text
    assert "X1 a inner vdd vss top_inverter" in text


def test_junction_area_follows_a_size_parameter():
    text = annotate(SHARED)
    assert "nfin=nfin_n asej={8e-16*nfin_n} adej={8e-16*nfin_n}" in text
    assert "nfin={nfin_p} asej={8e-16*nfin_p} adej={8e-16*nfin_p}" in text


def test_wire_scaling_reaches_every_child():
    text = annotate(SHARED, {"top"})
    assert "Cwire_mid mid vss {0.15f*wire_div}" in text
    assert "Cwire_inner inner vss {0.15f*wire_div}" in text


def test_unreadable_fins_fail():
    with pytest.raises(NetlistError):
        annotate(".subckt cell a b\nN1 a b a a nmos_rvt l=20n nfin=2*k\n.ends\n")


# BUILT DIVIDER NETLIST
# read from build/cells/pll_div.sp, which make cells writes; the estimate is typed in here as the
# netlister states it, so that a slip in the netlister's constants shows too
DIVIDER = Path(__file__).resolve().parent.parent / "build" / "cells" / "pll_div.sp"
ROUTE_LOCAL_GATES = 4
ROUTE_FEMTOFARAD_PER_GATE = 0.08
SCALED = re.compile(r"^\{([0-9.]+(?:e-?\d+)?)f\*wire_div\}$")


def divider_cells():
    """Ports and device lines (as words) of every subcircuit in the built divider netlist."""
    if not DIVIDER.exists():
        pytest.fail(f"{DIVIDER} is missing; run make cells first")
    cells = {}
    cell = None
    for line in DIVIDER.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1]
            cells[cell] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            cell = None
        elif cell is not None and not head.startswith("."):
            cells[cell][1].append(words)
    if "pll_div" not in cells:
        pytest.fail(f"{DIVIDER} holds no pll_div subcircuit")
    return cells


def gates_on(cells, cell, net):
    """Transistor gates that a net of cell reaches, through every instance below it."""
    total = 0
    for words in cells[cell][1]:
        kind = words[0][0].upper()
        if kind == "N" and words[2] == net:
            total += 1
        elif kind == "X":
            nets = [word for word in words[1:] if "=" not in word]
            child = nets[-1]
            if child not in cells:
                pytest.fail(f"{cell}: instance {words[0]} of {child}, which the netlist does not define")
            total += sum(gates_on(cells, child, port)
                         for node, port in zip(nets[:-1], cells[child][0]) if node == net)
    return total


def test_divider_netlist_holds_the_prescaler():
    cells = divider_cells()
    assert "pll_prescaler" in cells, "pll_prescaler is not netlisted inside pll_div"
    children = [words[-1] for words in cells["pll_div"][1] if words[0][0].upper() == "X"]
    assert "pll_prescaler" in children, "pll_div has no instance of pll_prescaler"


def test_every_divider_capacitor_scales_with_wire_div():
    cells = divider_cells()
    for cell, (ports, lines) in cells.items():
        capacitors = [words for words in lines if words[0][0].upper() == "C"]
        # an instance's nets: its words without parameters, less the subcircuit name last
        internal = {word for words in lines if words[0][0].upper() in "NX"
                    for word in ([w for w in words[1:] if "=" not in w][:4 if words[0][0].upper() == "N" else -1])}
        internal -= set(ports) | {"vdd", "vss", "0"}
        if internal:
            assert capacitors, f"{cell} carries no wire load on {sorted(internal)}"
        for words in capacitors:
            assert SCALED.match(words[3]), f"{cell}: {' '.join(words)} does not scale with wire_div"


def clock_nets(cells):
    """Internal nets of each divider subcircuit with clock in their name; a port's load is the parent's."""
    found = []
    for cell, (ports, lines) in cells.items():
        nets = {word for words in lines if words[0][0].upper() in "NX"
                for word in words[1:] if "=" not in word and "clock" in word}
        found += [(cell, net) for net in sorted(nets - set(ports))]
    return found


def test_divider_clocks_carry_route_estimate():
    cells = divider_cells()
    clocks = clock_nets(cells)
    assert ("pll_div", "count_clock") in clocks, f"counter clock not found among {clocks}"
    for cell, net in clocks:
        routes = {words[1]: words[3] for words in cells[cell][1] if words[0].lower().startswith("croute_")}
        gates = gates_on(cells, cell, net)
        expected = max(0, gates - ROUTE_LOCAL_GATES) * ROUTE_FEMTOFARAD_PER_GATE
        if expected == 0:
            assert net not in routes, f"{cell}: {net} reaches {gates} gates and carries a route load"
            continue
        assert net in routes, f"{cell}: {net} reaches {gates} gates and carries no route load"
        match = SCALED.match(routes[net])
        assert match, f"{cell}: route load on {net} is {routes[net]}, not scaled with wire_div"
        assert float(match.group(1)) == pytest.approx(expected, abs=0.006), \
            f"{cell}: route load on {net} is {routes[net]} for {gates} gates, {expected:.3g} fF expected"


def test_divider_counter_clock_is_wide():
    # the counter clock drives every counter flip-flop; a count near the local gates would leave
    # the route test above with nothing to hold
    assert gates_on(divider_cells(), "pll_div", "count_clock") >= 20
