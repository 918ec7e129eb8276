import re
from pathlib import Path

import pytest

from lomswallowpll import powerdown
from lomswallowpll.powerdown import PowerdownError, midlevel, node_voltages, subckt_ports, top_text

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TOP = (ROOT / "spice" / "pll_top.sp").read_text()


# TOP LEVEL

def test_ports_of_pll_top_end_with_pd():
    ports = subckt_ports(TOP)
    assert ports[:2] == ["vdd", "vss"] and "pd" in ports and "preset" in ports


def test_every_block_of_pll_top_takes_pd():
    for cell in ("pll_bias", "pll_cp", "pll_vco", "pll_div"):
        lines = [line.split() for line in TOP.splitlines() if line.split() and line.split()[-1] == cell]
        assert len(lines) == 1 and lines[0][-2] == "pd", f"{cell} is not on pll_top's pd net"


def test_top_holds_pd_and_preset_high_and_the_reference_at_its_level():
    ports = subckt_ports(TOP)
    for reference in (0, 1):
        text = top_text(ports, reference)
        assert "vpd pd 0 {1*vdd}" in text and "vpreset preset 0 {1*vdd}" in text
        assert f"vref_in ref_in 0 {{{reference}*vdd}}" in text
        assert "vdiv_load div_load 0 {0*vdd}" in text
        instance = [line for line in text.splitlines() if line.startswith("xpll ")]
        assert instance == [f"xpll {' '.join(ports)} pll_top"]


def test_divider_state_leaves_the_dynamic_nets_free():
    text = top_text(subckt_ports(TOP), 0)
    held = set(re.findall(r"^\.ic v\(xpll\.xdivider\.(\S+)\)=", text, re.M))
    assert "load_frame" in held and "xload_count.slave" in held
    assert not held & powerdown.DYNAMIC_NETS and "div_out" not in held


def test_contract_ports_get_their_power_down_levels():
    ports = subckt_ports(TOP) + ["post0", "post1", "bypass", "hold", "held"]
    text = top_text(ports, 0)
    assert "vhold hold 0 {1*vdd}" in text and "vbypass bypass 0 {0*vdd}" in text
    assert "vheld" not in text


def test_unknown_port_fails():
    with pytest.raises(PowerdownError, match="spare"):
        top_text(subckt_ports(TOP) + ["spare"], 0)


def test_top_without_pd_fails():
    ports = [port for port in subckt_ports(TOP) if port != "pd"]
    with pytest.raises(PowerdownError, match="no pd port"):
        top_text(ports, 0)


def test_missing_subcircuit_fails():
    with pytest.raises(PowerdownError):
        subckt_ports(".subckt other a b\n.ends\n")


# DECK

def test_deck_raises_the_shunt():
    deck = (ROOT / "benches" / "powerdown.sp").read_text()
    shunt = re.search(r"^\.options .*rshunt=(\S+)", deck, re.M)
    assert shunt and float(shunt.group(1)) >= 1e14
    assert ".include top.spice" in deck and "write final.raw" in deck


# READING

def test_last_point_is_read():
    voltages = node_voltages(CASES / "powerdown_final.raw")
    assert voltages["xpll.node0"] == 0.0 and voltages["xpll.node19"] == 0.7
    assert voltages["xpll.xring.replica"] == pytest.approx(0.082)
    assert "vsupply" not in voltages and "i(vsupply)" not in voltages


def test_midlevel_names_the_floating_node_only():
    voltages = node_voltages(CASES / "powerdown_final.raw")
    assert midlevel(voltages, 0.7) == {"xpll.xring.replica": pytest.approx(0.082)}
    assert midlevel(voltages, 0.7, (0.2, 0.8)) == {}


@pytest.mark.parametrize("name", ["powerdown_truncated.raw", "powerdown_garbled.raw", "missing.raw"])
def test_bad_raw_files_fail(name):
    with pytest.raises(PowerdownError):
        node_voltages(CASES / name)
