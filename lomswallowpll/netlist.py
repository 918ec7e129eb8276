"""Layout estimates added to a netlist that xschem wrote: wire loads, route loads and junction areas."""

import argparse
import re
import sys

# LAYOUT ESTIMATE
# every internal net: one local wire
WIRE_FARAD = 0.15e-15
# a net that reaches more gates than one cell holds spans several cells; each further gate adds
# about 0.4 um of M2 route at about 0.2 fF/um, so the estimate grows with the net's fanout
LOCAL_GATES = 4
ROUTE_FARAD_PER_GATE = 0.08e-15
JUNCTION_AREA_PER_FIN = 8e-16  # m2, fin pitch by contacted source or drain length
SUPPLIES = {"vdd", "vss", "0"}


class NetlistError(Exception):
    pass


def _device_nets(line):
    """Nets of one device line; a line that is not a device raises."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "N":
        return words[1:5]
    if kind in "RC":
        return words[1:3]
    if kind == "X":
        nets = [w for w in words[1:] if "=" not in w]
        return nets[:-1]
    raise NetlistError(f"unknown device line: {line}")


def _with_junctions(line):
    words = line.split()
    fins = [w for w in words if w.startswith("nfin=")]
    if len(fins) != 1:
        raise NetlistError(f"device without nfin: {line}")
    value = fins[0].split("=", 1)[1]
    if re.fullmatch(r"\d+", value):
        area = f"{int(value) * JUNCTION_AREA_PER_FIN:.3g}"
    elif re.fullmatch(r"[A-Za-z_]\w*|\{[^{}]+\}", value):
        # a symbol's size parameter: the area follows each instance's fins
        area = f"{{{JUNCTION_AREA_PER_FIN:.3g}*{value.strip('{}')}}}"
    else:
        raise NetlistError(f"unreadable nfin: {line}")
    return f"{line} asej={area} adej={area}"


def route_farad(gates):
    """Route estimate of a net that reaches this many transistor gates."""
    return max(0, gates - LOCAL_GATES) * ROUTE_FARAD_PER_GATE


def _subcircuits(text):
    """Each subcircuit's ports and device lines, in the order of the text."""
    cells = {}
    cell = None
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            cell = words[1]
            cells[cell] = ([w for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            if cell is None:
                raise NetlistError(".ends without .subckt")
            cell = None
        elif line and not line.startswith("*") and not line.startswith("."):
            if cell is None:
                raise NetlistError(f"device outside a subcircuit: {line}")
            cells[cell][1].append(line)
    if cell is not None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return cells


def gate_counts(text):
    """Transistor gates on every net of every subcircuit, counted through instances."""
    cells = _subcircuits(text)
    counts = {}

    def count(cell, stack=()):
        if cell in counts:
            return counts[cell]
        if cell in stack:
            raise NetlistError(f"subcircuit {cell} instantiates itself")
        ports, lines = cells[cell]
        gates = {}
        for line in lines:
            words = line.split()
            kind = words[0][0].upper()
            if kind == "N":
                gates[words[2]] = gates.get(words[2], 0) + 1
            elif kind == "X":
                nets = _device_nets(line)
                child = _instance_cell(words)
                if child in cells:
                    child_gates = count(child, stack + (cell,))
                    for net, port in zip(nets, cells[child][0]):
                        gates[net] = gates.get(net, 0) + child_gates.get(port, 0)
        counts[cell] = gates
        return gates

    for cell in cells:
        count(cell)
    return counts


def _instance_cell(words):
    """Subcircuit name of an instance line's words."""
    nets = [w for w in words[1:] if "=" not in w]
    if not nets:
        raise NetlistError(f"instance without a subcircuit: {' '.join(words)}")
    return nets[-1]


def block_names(text):
    """Name each child subcircuit after its block, so that two blocks' netlists can share a symbol
    such as an inverter. The first subcircuit is the block; children named pll_* keep their names."""
    cells = list(_subcircuits(text))
    if not cells:
        raise NetlistError("no subcircuit")
    block = cells[0]
    names = {cell: cell if cell == block or cell.startswith("pll_") else f"{block}_{cell}" for cell in cells}
    out = []
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            words[1] = names[words[1]]
            raw = " ".join(words)
        elif words and words[0][0].upper() == "X":
            child = _instance_cell(words)
            if child in names:
                index = max(i for i, w in enumerate(words) if w == child)
                words[index] = names[child]
                raw = " ".join(words)
        out.append(raw)
    return "\n".join(out) + "\n"


def scaled_cells(text, roots):
    """The listed subcircuits and every subcircuit below them."""
    cells = _subcircuits(text)
    found = set()

    def visit(cell):
        if cell in found or cell not in cells:
            return
        found.add(cell)
        for line in cells[cell][1]:
            words = line.split()
            if words[0][0].upper() == "X":
                visit(_instance_cell(words))

    for root in roots:
        visit(root)
    return found


def _capacitor(prefix, net, ground, farad, scale):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return f"C{prefix}_{name} {net} {ground} {{{farad * 1e15:.3g}f{scale}}}"


def annotate(text, wire_scaled_cells=()):
    """Add a wire load on every internal net, a route load on nets of wide fanout and junction
    areas on every fin. A wire-scaled cell scales its children's loads too."""
    text = block_names(text)
    wire_scaled_cells = scaled_cells(text, wire_scaled_cells)
    gates = gate_counts(text)
    out = []
    cell = None
    ports = []
    nets = []
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            cell = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            nets = []
            out.append(line)
            continue
        if low.startswith(".ends"):
            ground = "vss" if "vss" in ports else "0"
            scale = "*wire_div" if cell in wire_scaled_cells else ""
            for net in nets:
                # a port's load belongs to the level above
                if net in ports or net.lower() in SUPPLIES:
                    continue
                out.append(_capacitor("wire", net, ground, WIRE_FARAD, scale))
                route = route_farad(gates[cell].get(net, 0))
                if route > 0:
                    out.append(_capacitor("route", net, ground, route, scale))
            out.append(".ends")
            cell = None
            continue
        if not line or line.startswith("*") or line.startswith("."):
            out.append(raw)
            continue
        for net in _device_nets(line):
            if net not in nets:
                nets.append(net)
        out.append(_with_junctions(line) if line[0] in "Nn" else line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--wire-scaled", action="append", default=[])
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        result = annotate(text, set(args.wire_scaled))
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
