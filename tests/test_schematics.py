import runpy
import shutil
import sys
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
SCRIPTS = sorted(CELLS.glob("*_schematic.py"))


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_committed_schematic_is_what_its_script_writes(script, tmp_path):
    copy = tmp_path / script.name
    shutil.copyfile(script, copy)
    sys.path.insert(0, str(CELLS.parent))
    arguments = sys.argv
    sys.argv = [str(copy)]
    try:
        runpy.run_path(str(copy), run_name="__main__")
    finally:
        sys.argv = arguments
        sys.path.remove(str(CELLS.parent))
    name = script.name.removesuffix("_schematic.py") + ".sch"
    assert (tmp_path / name).read_text() == (CELLS / name).read_text()


def test_every_script_has_its_schematic():
    assert SCRIPTS
    for script in SCRIPTS:
        assert (CELLS / (script.name.removesuffix("_schematic.py") + ".sch")).exists()


# DIVIDER

def _divider_script(tmp_path):
    copy = tmp_path / "pll_div_schematic.py"
    shutil.copyfile(CELLS / "pll_div_schematic.py", copy)
    sys.path.insert(0, str(CELLS.parent))
    arguments = sys.argv
    sys.argv = [str(copy)]
    try:
        return runpy.run_path(str(copy), run_name="__main__")
    finally:
        sys.argv = arguments
        sys.path.remove(str(CELLS.parent))


@pytest.mark.parametrize("name", ["pll_prescaler.sch", "pll_prescaler.sym"])
def test_divider_child_is_what_the_script_writes(name, tmp_path):
    _divider_script(tmp_path)
    assert (tmp_path / name).read_text() == (CELLS / name).read_text()


def test_prescaler_ports_and_instance(tmp_path):
    script = _divider_script(tmp_path)
    assert script["PRESCALER_PORTS"] == ("vdd", "vss", "clock", "modulus_b", "q1", "q2", "q2_b", "q3")
    instances = [device for device in script["divider"]().devices if device[0] == "instance"]
    assert instances == [("instance", "xprescaler", "pll_prescaler", script["PRESCALER_PORTS"])]
    symbol = (tmp_path / "pll_prescaler.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert tuple(pins) == script["PRESCALER_PORTS"]


def test_divider_inner_nets_the_bench_reads(tmp_path):
    script = _divider_script(tmp_path)
    nets = {net for device in script["divider"]().devices if device[0] != "instance" for net in device[1:4]}
    for net in ("clock", "count_clock", "program0_clock_b", "load_sync2", "reload_first"):
        assert net in nets


def test_div_out_comes_from_one_flip_flop_on_the_ring_clock(tmp_path):
    script = _divider_script(tmp_path)
    devices = [device for device in script["divider"]().devices if device[0] != "instance"]
    drivers = [device for device in devices if device[1] == "div_out"]
    assert {device[2] for device in drivers} == {"output_b"}
    slave = [device for device in devices if device[1] == "output_slave" or device[3] == "output_slave"]
    assert {device[2] for device in slave} == {"clock", "output_clock_b"}


def test_divider_devices_have_a_length_and_known_models(tmp_path):
    script = _divider_script(tmp_path)
    for cell in (script["divider"](), script["prescaler"]()):
        for device in cell.devices:
            if device[0] != "instance":
                assert device[0] in ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt")
                assert device[5] >= 1
