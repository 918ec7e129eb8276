import sys
from pathlib import Path

PORTS = ("vdd", "vss", "clk", "m0", "m1", "m2", "a0", "a1", "div_load", "div_out")
PORT_SYMBOLS = {"vdd": "iopin", "vss": "iopin", "div_out": "opin"}
ROW_WIDTH = 2400
DEVICE_PITCH = 160
ROW_PITCH = 160
GROUP_PITCH = 240
TARGET = Path(__file__).resolve().parent / "pll_div.sch"


# GATES

class Cell:
    """Transistors in netlist order, with the notes that head each group."""

    def __init__(self):
        self.devices = []
        self.notes = []

    def note(self, text):
        self.notes.append((len(self.devices), text))

    def nmos(self, drain, gate, source, fins=2):
        self.devices.append(("nmos_rvt", drain, gate, source, "vss", fins))

    def pmos(self, drain, gate, source, fins=2):
        self.devices.append(("pmos_rvt", drain, gate, source, "vdd", fins))

    def inverter(self, a, y, fins_n=2, fins_p=2):
        self.pmos(y, a, "vdd", fins_p)
        self.nmos(y, a, "vss", fins_n)

    def nor2(self, a, b, y, fins=2):
        self.pmos(y + "_pu", a, "vdd", fins)
        self.pmos(y, b, y + "_pu", fins)
        self.nmos(y, a, "vss", fins)
        self.nmos(y, b, "vss", fins)

    def nand2(self, a, b, y, fins=2):
        self.pmos(y, a, "vdd", fins)
        self.pmos(y, b, "vdd", fins)
        self.nmos(y, a, y + "_pd", fins)
        self.nmos(y + "_pd", b, "vss", fins)

    def nor3(self, a, b, c, y, fins=2):
        self.pmos(y + "_pu1", a, "vdd", fins)
        self.pmos(y + "_pu2", b, y + "_pu1", fins)
        self.pmos(y, c, y + "_pu2", fins)
        self.nmos(y, a, "vss", fins)
        self.nmos(y, b, "vss", fins)
        self.nmos(y, c, "vss", fins)

    def aoi22(self, a, b, c, d, y, fins=2):
        """y = NOT (a AND b OR c AND d)"""
        self.nmos(y, a, y + "_pd1", fins)
        self.nmos(y + "_pd1", b, "vss", fins)
        self.nmos(y, c, y + "_pd2", fins)
        self.nmos(y + "_pd2", d, "vss", fins)
        self.pmos(y + "_pu", a, "vdd", fins)
        self.pmos(y + "_pu", b, "vdd", fins)
        self.pmos(y, c, y + "_pu", fins)
        self.pmos(y, d, y + "_pu", fins)

    def oai21(self, a, b, c, y, fins=2):
        """y = NOT ((a OR b) AND c)"""
        self.nmos(y, c, y + "_pd", fins)
        self.nmos(y + "_pd", a, "vss", fins)
        self.nmos(y + "_pd", b, "vss", fins)
        self.pmos(y + "_pu", a, "vdd", fins)
        self.pmos(y, b, y + "_pu", fins)
        self.pmos(y, c, "vdd", fins)

    def transmission_gate(self, a, y, gate_n, gate_p, fins=1):
        self.nmos(y, gate_n, a, fins)
        self.pmos(y, gate_p, a, fins)

    def flip_flop(self, name, d, clock, clock_b, fins=1):
        """Static master-slave flip-flop on the rising clock edge, output name and name_b"""
        master = name + "_master"
        master_b = name + "_master_b"
        hold = name + "_master_hold"
        slave = name + "_slave"
        self.transmission_gate(d, master, clock_b, clock, fins)
        self.inverter(master, master_b, fins, fins)
        self.inverter(master_b, hold, 1, 1)
        self.transmission_gate(hold, master, clock, clock_b, 1)
        self.transmission_gate(master_b, slave, clock, clock_b, fins)
        self.inverter(slave, name, fins, fins)
        self.inverter(name, name + "_b", fins, fins)
        self.transmission_gate(name + "_b", slave, clock_b, clock, 1)

    def tspc(self, name, inputs, clock, output):
        """TSPC flip-flop, its first stage a NOR of inputs (an inverter for one)"""
        first = name + "_first"
        second = name + "_second"
        chain = "vdd"
        for index, a in enumerate(inputs):
            stack = f"{name}_stack{index}"
            self.pmos(stack, a, chain)
            chain = stack
        self.pmos(first, clock, chain)
        for a in inputs:
            self.nmos(first, a, "vss")
        self.pmos(second, clock, "vdd")
        self.nmos(second, first, name + "_foot2")
        self.nmos(name + "_foot2", clock, "vss")
        self.pmos(output, second, "vdd")
        self.nmos(output, clock, name + "_foot3")
        self.nmos(name + "_foot3", second, "vss")


# DIVIDER

def build():
    cell = Cell()
    note = cell.note

    note("INPUT BUFFER")
    note("2 fins: small fixed load on the ring node")
    cell.inverter("clk", "clock_b", 2, 2)
    note("4 fins: drives 12 clocked gates of the prescaler")
    cell.inverter("clock_b", "clock", 4, 4)

    note("PRESCALER")
    note("FF1: NOT q2 AND NOT q3 merged as a NOR into the first stage, rvt (12 GHz at ss without lvt)")
    cell.tspc("ff1", ["q3", "q2"], "clock", "q1")
    note("FF2 plain, its output is NOT q1")
    cell.tspc("ff2", ["q1"], "clock", "q2_b")
    note("FF2 output inverter: the only gate between flip-flops, restores q2 polarity")
    cell.inverter("q2_b", "q2", 2, 2)
    note("FF3: q2 AND mc merged as NOR(q2_b, modulus_b) into the first stage, rvt")
    cell.tspc("ff3", ["modulus_b", "q2_b"], "clock", "q3")

    note("COUNTER CLOCK")
    note("counter clock rises when q2 falls, 2 fins keep q2 light")
    cell.inverter("q2", "count_clock_a", 2, 2)
    note("3 fins: each phase drives 36 transmission-gate fins")
    cell.inverter("count_clock_a", "count_clock_b", 3, 3)
    cell.inverter("count_clock_b", "count_clock", 3, 3)
    clock, clock_b = "count_clock", "count_clock_b"

    note("PROGRAM INPUTS")
    note("1 fin: static program bits")
    for bit in ("m0", "m1", "m2", "a0", "a1"):
        cell.inverter(bit, bit + "_b", 1, 1)

    note("PROGRAM COUNTER")
    note("down count from M to 1, count_odd is count1 XOR count0")
    cell.aoi22("count1", "count0", "count1_b", "count0_b", "count_odd")
    note("NOT next count2")
    cell.oai21("count1", "count0", "count2", "count2_next_b")
    note("terminal count at 1")
    cell.nor3("count2", "count1", "count0_b", "terminal")
    note("retimed load pulse, one counter cycle")
    cell.nor2("load_sync2_b", "load_sync3", "load_edge")
    note("reload at terminal count or retimed load")
    cell.nor2("terminal", "load_edge", "reload_b")
    cell.inverter("reload_b", "reload", 2, 2)
    note("load or count select, inverting")
    cell.aoi22("reload", "m0_b", "reload_b", "count0", "count0_d")
    cell.aoi22("reload", "m1_b", "reload_b", "count_odd", "count1_d")
    cell.aoi22("reload", "m2_b", "reload_b", "count2_next_b", "count2_d")
    note("static flip-flops: a counter clock phase lasts up to 3 ns at 1 GHz, too long for dynamic "
         "nodes when hot. 1 fin, they run at a quarter of the input rate")
    for index in range(3):
        cell.flip_flop(f"count{index}", f"count{index}_d", clock, clock_b)

    note("SWALLOW COUNTER")
    note("down count from A, holds at 0")
    cell.nand2("swallow1", "swallow0_b", "swallow0_next_b")
    cell.nand2("swallow1", "swallow0", "swallow1_next_b")
    note("load or count select, inverting")
    cell.aoi22("reload", "a0_b", "reload_b", "swallow0_next_b", "swallow0_d")
    cell.aoi22("reload", "a1_b", "reload_b", "swallow1_next_b", "swallow1_d")
    note("static flip-flops, 1 fin")
    for index in range(2):
        cell.flip_flop(f"swallow{index}", f"swallow{index}_d", clock, clock_b)
    note("modulus control low once the swallow count is 0")
    cell.nor2("swallow1", "swallow0", "modulus_b")

    note("LOAD RETIMING")
    note("two-flop synchroniser and edge detect, one reload per rising div_load")
    cell.flip_flop("load_sync1", "div_load", clock, clock_b)
    cell.flip_flop("load_sync2", "load_sync1", clock, clock_b)
    cell.flip_flop("load_sync3", "load_sync2", clock, clock_b)

    note("OUTPUT")
    note("rises at the reload edge, so each period holds its own swallowed cycles")
    cell.flip_flop("output_reg", "terminal", clock, clock_b)
    note("stretch to two counter cycles")
    cell.flip_flop("output_hold", "output_reg", clock, clock_b)
    cell.nor2("output_reg", "output_hold", "div_out_b")
    note("3 fins: drives the detector input")
    cell.inverter("div_out_b", "div_out", 3, 3)
    return cell


# SCHEMATIC

def schematic(cell):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by cells/pll_div_schematic.py, not edited by hand} -400 -480 0 0 0.3 0.3 {}"]
    for index, port in enumerate(PORTS):
        symbol = PORT_SYMBOLS.get(port, "ipin")
        lines.append(f"C {{{symbol}.sym}} -400 {-400 + index * 20} 0 0 {{name=p{index + 1} lab={port}}}")

    notes = {}
    for index, text in cell.notes:
        notes.setdefault(index, []).append(text)
    labels = 0

    def label(x, y, net):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")

    x = y = 0
    for index, (model, drain, gate, source, body, fins) in enumerate(cell.devices):
        if index in notes:
            x = 0
            y += GROUP_PITCH
            for row, text in enumerate(notes[index]):
                # capitals mark a section heading, set larger
                size = 0.3 if text.isupper() else 0.2
                lines.append(f"T {{{text}}} -40 {y - 150 + row * 25} 0 0 {size} {size} {{}}")
        elif x >= ROW_WIDTH:
            x = 0
            y += ROW_PITCH
        symbol = "nfet" if model.startswith("n") else "pfet"
        lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=N{index + 1} model={model} l=20n nfin={fins}}}")
        if symbol == "nfet":
            label(x + 20, y - 30, drain)
            label(x + 20, y + 30, source)
        else:
            label(x + 20, y + 30, drain)
            label(x + 20, y - 30, source)
        label(x - 20, y, gate)
        label(x + 20, y, body)
        x += DEVICE_PITCH
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else TARGET
    target.write_text(schematic(build()))
