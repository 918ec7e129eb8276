import re
import shutil
from pathlib import Path

import pytest

from lomswallowpll.divider import flatten, state_levels

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SCHEMATICS = sorted(CELLS.glob("*.sch"))
SYMBOLS = sorted(CELLS.glob("*.sym"))
LABELS = {"lab_pin", "lab_wire", "ipin", "opin", "iopin"}
PORTS = {"ipin", "opin", "iopin"}
# blocks on this branch still written by their scripts or drawn with a label on every pin; each
# leaves these sets when it is redrawn
SCRIPT_WRITTEN = {"pll_bias", "pll_cp", "pll_lf", "pll_pfd", "pll_vco"}
LABEL_DRAWN = SCRIPT_WRITTEN | {"pll_outbuf"}
DIVIDER = {"pll_div", "pll_prescaler", "flop_tspc", "flop_merged", "flop_static", "latch",
           "transmission_gate", "aoi22", "oai21", "nand3", "nor3"}
DIVIDER_PORTS = ["vdd", "vss", "clk", "m0", "m1", "m2", "a0", "a1", "div_load", "div_out"]
PRESCALER_PORTS = ["vdd", "vss", "clock", "modulus_b", "q1", "q2", "q2_b", "q3"]


def not_redrawn(path, names):
    marks = [pytest.mark.xfail(strict=True, reason="not redrawn yet")]
    return pytest.param(path, id=path.stem, marks=marks if path.stem in names else [])


# READING

def components(path):
    """(symbol, x, y, rotation, flip, attributes) of every component of a schematic."""
    found = []
    for match in re.finditer(r"^C \{([^}]+)\.sym\} (\S+) (\S+) (\d) (\d) \{([^}]*)\}", path.read_text(), re.M):
        symbol, x, y, rotation, flip, attributes = match.groups()
        found.append((symbol, float(x), float(y), int(rotation), int(flip), attributes))
    return found


def attribute(attributes, key):
    match = re.search(rf"(?:^|\s){key}=(\S+)", attributes)
    return match.group(1) if match else None


def wires(path):
    return [tuple(map(float, match.groups()))
            for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", path.read_text(), re.M)]


def symbol_file(name):
    for folder in (CELLS, ROOT / "xschem"):
        if (folder / f"{name}.sym").exists():
            return folder / f"{name}.sym"
    program = shutil.which("xschem")
    assert program, f"xschem is not installed, so {name}.sym can't be read"
    system = Path(program).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
    assert (system / f"{name}.sym").exists(), f"symbol {name} not found"
    return system / f"{name}.sym"


def pins(path):
    """Pin name, position and direction of a symbol, in its pin order."""
    found = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", path.read_text(), re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        found.append((attribute(match.group(5), "name"), ((x1 + x2) / 2, (y1 + y2) / 2),
                      attribute(match.group(5), "dir")))
    return found


def placed(x, y, rotation, flip, point):
    """A symbol point in the schematic: xschem flips, then turns by quarter turns."""
    px, py = point
    if flip:
        px = -px
    for _ in range(rotation):
        px, py = -py, px
    return round(x + px), round(y + py)


def on_wire(point, wire):
    x, y = point
    x1, y1, x2, y2 = wire
    if (x2 - x1) * (y - y1) != (y2 - y1) * (x - x1):
        return False
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


def device_pins(path):
    """Position of every pin of every component that is not a label or port."""
    found = []
    for symbol, x, y, rotation, flip, attributes in components(path):
        if symbol in LABELS:
            continue
        for name, point, _ in pins(symbol_file(symbol)):
            found.append((f"{attribute(attributes, 'name')}.{name}", placed(x, y, rotation, flip, point)))
    return found


def wired_share(path):
    """Share of device pins that touch a wire or another device's pin."""
    found = device_pins(path)
    lines = wires(path)
    points = [point for _, point in found]
    touching = [name for name, point in found
                if any(on_wire(point, wire) for wire in lines) or points.count(point) > 1]
    return len(touching) / len(found) if found else 1.0


# SOURCES

@pytest.mark.parametrize("symbol", SYMBOLS, ids=[path.stem for path in SYMBOLS])
def test_symbol_ports_match_its_schematic(symbol):
    schematic = symbol.with_suffix(".sch")
    assert schematic.exists(), f"{symbol.name} has no schematic"
    ports = {}
    for kind, *_, attributes in components(schematic):
        if kind in PORTS:
            number = attribute(attributes, "name")
            assert re.fullmatch(r"p\d+", number), f"{schematic.name}: port {number} is not numbered p1, p2 .."
            ports[int(number[1:])] = attribute(attributes, "lab")
    assert [ports[number] for number in sorted(ports)] == [name for name, _, _ in pins(symbol)]


@pytest.mark.parametrize("schematic", [not_redrawn(path, SCRIPT_WRITTEN) for path in SCHEMATICS])
def test_schematic_is_a_source(schematic):
    text = schematic.read_text().lower()
    for phrase in ("written by", "generated", "edit the script", "not edited by hand", "do not edit"):
        assert phrase not in text


@pytest.mark.parametrize("schematic", [not_redrawn(path, LABEL_DRAWN) for path in SCHEMATICS])
def test_devices_are_joined_by_wires(schematic):
    if not device_pins(schematic):
        pytest.skip("no devices")
    assert wires(schematic), f"{schematic.name} has no wire"
    assert wired_share(schematic) > 0.5


@pytest.mark.parametrize("name", sorted(DIVIDER))
def test_every_divider_pin_is_wired(name):
    assert wired_share(CELLS / f"{name}.sch") == 1.0


def test_placement_reads_a_known_drawing():
    # the inverter's transistors sit on its wires, one turned symbol included
    assert wired_share(CELLS / "inverter.sch") == 1.0
    assert placed(100, 0, 2, 1, (20, -30)) == (120, 30)
    assert placed(0, 0, 1, 0, (20, -30)) == (30, 20)


# DIVIDER

def divider_netlist():
    netlist = ROOT / "build" / "xschem" / "pll_div.spice"
    assert netlist.exists(), "run make first: build/xschem/pll_div.spice is missing"
    return netlist.read_text()


def subcircuit_lines(text, cell):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].strip() == ".ends")
    return lines[start].split(), [line.split() for line in lines[start + 1:end]
                                  if line.strip() and not line.startswith("*")]


def test_divider_ports_and_prescaler_instance():
    text = divider_netlist()
    head, lines = subcircuit_lines(text, "pll_div")
    assert [word for word in head[2:] if "=" not in word] == DIVIDER_PORTS
    instances = [words for words in lines if words[0] == "xprescaler"]
    assert instances == [["xprescaler"] + PRESCALER_PORTS + ["pll_prescaler"]]
    head, _ = subcircuit_lines(text, "pll_prescaler")
    assert head[2:] == PRESCALER_PORTS


def bench_nodes():
    """Inner divider nets that the decks set or probe."""
    nodes = set()
    for deck in list((ROOT / "benches").glob("*.sp")) + list((ROOT / "tests" / "cases").glob("*.sp")):
        nodes |= set(re.findall(r"v\((?:xpll\.)?x(?:divider|div)\.([\w.]+)\)", deck.read_text(), re.I))
    return nodes


def test_inner_nets_the_benches_read_exist():
    _, lines = flatten(divider_netlist(), "pll_div", keep=("pll_prescaler",))
    nets = {word for line in lines for word in line.split()[1:] if "=" not in word}
    read = bench_nodes() | set(state_levels(20)) | {"clock", "clock_b", "count_clock", "xprogram0.clock_b",
                                                     "reload_first", "load_sync2"}
    assert len(bench_nodes()) > 30
    assert sorted(read - nets) == []


def test_div_out_comes_from_one_flip_flop_on_the_ring_clock():
    _, lines = subcircuit_lines(divider_netlist(), "pll_div")
    outputs = {}
    for words in lines:
        nets = [word for word in words[1:] if "=" not in word]
        symbol = CELLS / f"{nets[-1]}.sym"
        assert symbol.exists(), f"{words[0]} is not a symbol of cells"
        for (pin, _, direction), net in zip(pins(symbol), nets[:-1]):
            outputs.setdefault(net, []).append((words[0], nets[-1], pin, direction, dict(zip(
                [name for name, _, _ in pins(symbol)], nets[:-1]))))
    drivers = [entry for entry in outputs["div_out"] if entry[3] == "out"]
    assert len(drivers) == 1
    name, cell, pin, _, connections = drivers[0]
    assert cell == "flop_static" and pin == "q_b"
    assert connections["clock"] == "clock"
    # the ring clock: two inverters from clk
    buffer = [entry for entry in outputs["clock"] if entry[3] == "out"]
    assert [(entry[1], entry[4]["a"]) for entry in buffer] == [("inverter", "clock_b")]
    first = [entry for entry in outputs["clock_b"] if entry[3] == "out"]
    assert [(entry[1], entry[4]["a"]) for entry in first] == [("inverter", "clk")]
