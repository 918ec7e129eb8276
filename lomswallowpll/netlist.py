"""Layout estimates added to a netlist that xschem wrote: wire loads and junction areas."""

import argparse
import re
import sys

WIRE_FARAD = "0.15f"
JUNCTION_AREA_PER_FIN = 8e-16  # m2, fin pitch by contacted source or drain length
SUPPLIES = {"vdd", "vss", "0"}


class NetlistError(Exception):
    pass


def _device_nets(line):
    """Nets of one device line, or None for a line that is not a device."""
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
    area = int(fins[0].split("=")[1]) * JUNCTION_AREA_PER_FIN
    return f"{line} asej={area:.3g} adej={area:.3g}"


def annotate(text, wire_scaled_cells=()):
    """Add a wire load on every internal net and junction areas on every fin."""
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
            if cell is None:
                raise NetlistError(".ends without .subckt")
            ground = "vss" if "vss" in ports else "0"
            scale = "*wire_div" if cell in wire_scaled_cells else ""
            for net in nets:
                if net in ports or net.lower() in SUPPLIES:
                    continue
                out.append(f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} {ground} {{{WIRE_FARAD}{scale}}}")
            out.append(".ends")
            cell = None
            continue
        if not line or line.startswith("*") or line.startswith("."):
            out.append(raw)
            continue
        if cell is None:
            raise NetlistError(f"device outside a subcircuit: {line}")
        for net in _device_nets(line):
            if net not in nets:
                nets.append(net)
        out.append(_with_junctions(line) if line[0] in "Nn" else line)
    if cell is not None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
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
