"""Writes an xschem leaf cell from a device list, with net labels on every pin."""

from pathlib import Path

COLUMNS = 8
PITCH = 200


def _escape(value):
    return value.replace("{", "\\{").replace("}", "\\}")


def write(path, ports, devices, notes=(), source=None):
    """Write path.

    ports: (kind, net) with kind ipin, opin or iopin, in the subcircuit's port order.
    devices: ("n" or "p", name, model, nfin, drain, gate, source, bulk[, length])
    or ("r" or "c", name, value, first, second).
    notes: (text, index of the first device it stands beside).
    """
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    if source:
        lines.append(f"T {{written by {source} from its device list; edit the script, not this file}}"
                     f" -400 -80 0 0 0.25 0.25 {{}}")
    labels = 0

    def label(x, y, net):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")

    for index, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {index * 20} 0 0 {{name=p{index + 1} lab={net}}}")
    for index, device in enumerate(devices):
        x = (index % COLUMNS) * PITCH
        y = PITCH + (index // COLUMNS) * PITCH
        if device[0] in "np":
            kind, name, model, fins, drain, gate, source_net, bulk = device[:8]
            length = device[8] if len(device) > 8 else "20n"
            symbol = "nfet.sym" if kind == "n" else "pfet.sym"
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} model={model} l={length} nfin={fins}}}")
            top, bottom = (drain, source_net) if kind == "n" else (source_net, drain)
            label(x + 20, y - 30, top)
            label(x + 20, y + 30, bottom)
            label(x - 20, y, gate)
            label(x + 20, y, bulk)
        elif device[0] in "rc":
            kind, name, value, first, second = device
            symbol = "res.sym" if kind == "r" else "capa.sym"
            lines.append(f'C {{{symbol}}} {x} {y} 0 0 {{name={name} value="{_escape(value)}" m=1}}')
            label(x, y - 30, first)
            label(x, y + 30, second)
        else:
            raise ValueError(f"unknown device kind in {device}")
    for text, index in notes:
        x = (index % COLUMNS) * PITCH + 40
        y = PITCH + (index // COLUMNS) * PITCH + 50
        lines.append(f"T {{{text}}} {x} {y} 0 0 0.15 0.15 {{}}")
    Path(path).write_text("\n".join(lines) + "\n")
