"""Power-down bench: supply current and mid-level nodes with every block's pd and preset high."""

import resource
from pathlib import Path

from lomswallowpll import spice
from lomswallowpll.divider import state_levels
from lomswallowpll.registers import PUMP_CODES, RESET_BAND, program

DECK = "benches/powerdown.sp"
DIVISOR = 24
# a node between these fractions of the supply is neither level: it floats or fights
MIDLEVEL = (0.1, 0.9)
# ref_in at each level in turn: the controller keeps the reference running in power-down, and
# with preset high it reaches only the detector's input stages, so each of its two levels is an
# operating point; a transient would hold a floating node where it started for microseconds
REFERENCE_LEVELS = (0, 1)
OUTPUTS = {"clk_out", "div_out", "lock_window", "lock_window_wide", "held"}
SUPPLIES = {"vdd", "vss"}
# the divider's nets that TSPC stages drive, and the prescaler's inverter
DYNAMIC_NETS = {"q1", "q2", "q2_b", "q3", "load_sync1", "load_sync2"}
POSTDIV_STATE = ("sync_ref", "enable_ref")


class PowerdownError(spice.BenchError):
    pass


# TOP LEVEL

def subckt_ports(text, cell="pll_top"):
    """Port names of a subcircuit, continuation lines joined."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise PowerdownError(f"no subcircuit {cell} in the netlist")


def levels(reference):
    """Level (0 or 1) of every pll_top input in power-down, as the controller holds them."""
    modulus, swallow = program(DIVISOR)
    found = {"ref_in": reference, "preset": 1, "pd": 1, "div_load": 0,
             "post0": 0, "post1": 0, "bypass": 0, "hold": 1}
    for prefix, code, width in (("band", RESET_BAND, 6), ("icp", PUMP_CODES[DIVISOR], 6),
                                ("m", modulus, 3), ("a", swallow, 2)):
        found.update({f"{prefix}{bit}": code >> bit & 1 for bit in range(width)})
    return found


def top_text(ports, reference, divider_ports=("div_out",)):
    """The pll_top instance, every port on the net of its name, a source on each input, and the
    divider's inner state as a guess for the operating point."""
    held = levels(reference)
    if "pd" not in ports:
        raise PowerdownError("pll_top has no pd port")
    lines = []
    for port in ports:
        if port in held:
            lines.append(f"v{port} {port} 0 {{{held[port]}*vdd}}")
        elif port not in SUPPLIES | OUTPUTS:
            raise PowerdownError(f"pll_top port {port} has no level in power-down")
    lines.append(f"xpll {' '.join(ports)} pll_top")
    # the divider's static state; the TSPC outputs and the prescaler's nets are left free, since
    # power-down must hold them itself
    lines += [f".ic v(xpll.xdivider.{net})={{{level}*vdd}}"
              for net, level in sorted(state_levels(DIVISOR).items())
              if net not in divider_ports and net not in DYNAMIC_NETS]
    # the post-divider's bypass pair, which pd does not clear: with bypass low it is low after the
    # first reference fall in power-down; left free, the operating point with ref_in high set it
    # and opened the output NAND3's stack to a mid-level node (ff, 125 C, 0.665 V)
    lines += [f".ic v(xpll.xpostdiv.{net})=0" for net in POSTDIV_STATE]
    return "\n".join(lines) + "\n"


# OPERATING POINT

def node_voltages(path):
    """Node voltages at the last point of an ASCII raw file, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise PowerdownError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise PowerdownError(f"{path}: garbled raw file") from error
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise PowerdownError(f"{path}: garbled variable line: {line}")
        names.append((words[1].lower(), words[2]))
    numbers = " ".join(lines[values:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise PowerdownError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    last = numbers[-count:]
    found = {}
    for (name, kind), value in zip(names, last):
        if kind != "voltage":
            continue
        try:
            found[name[2:-1] if name.startswith("v(") else name] = float(value)
        except ValueError as error:
            raise PowerdownError(f"{path}: {name} is not a number: {value}") from error
    if len(found) < 20:
        raise PowerdownError(f"{path}: only {len(found)} nodes")
    return found


def midlevel(voltages, vdd, bounds=MIDLEVEL):
    """Circuit nodes between the bounds' fractions of the supply, by name.

    Branch currents and the devices' internal nodes (named with #) are left out, and so are the
    supplies and the inputs' sources."""
    low, high = bounds[0] * vdd, bounds[1] * vdd
    return {name: value for name, value in voltages.items()
            if "#" not in name and name not in SUPPLIES and low < value < high}


def run(folder, corner, reference):
    target = spice.subfolder(folder, f"reference_{'high' if reference else 'low'}")
    cells = (target / "cells.spice").read_text()
    ports = subckt_ports(cells)
    (target / "top.spice").write_text(top_text(ports, reference, subckt_ports(cells, "pll_div")))
    results = spice.run(DECK, target)
    supply, = spice.need(results, "supply_current")
    voltages = node_voltages(target / "final.raw")
    if not any(name.startswith("xpll.") for name in voltages):
        raise PowerdownError("no node of pll_top in the operating point")
    return supply, midlevel(voltages, corner["vdd"])


def main():
    corner = spice.corner()
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"))
    currents = []
    nodes = {}
    for reference in REFERENCE_LEVELS:
        supply, found = run(folder, corner, reference)
        currents.append(supply)
        print(f"ref_in {'high' if reference else 'low'}: {supply * 1e6:.4g} uA from vdd, "
              f"{len(found)} nodes between 10% and 90% of the supply", flush=True)
        for name, value in sorted(found.items()):
            print(f"  mid-level {name} = {value:.4g} V", flush=True)
            nodes[name] = max(nodes.get(name, 0.0), value)
    spice.figure("supply_current_ua", max(currents) * 1e6)
    spice.figure("midlevel_nodes", len(nodes))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
