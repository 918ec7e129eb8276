import sys
from pathlib import Path

PORTS = ("vdd", "vss", "clk", "m0", "m1", "m2", "a0", "a1", "div_load", "div_out")
PRESCALER_PORTS = ("vdd", "vss", "clock", "modulus_b", "q1", "q2", "q2_b", "q3")
PORT_SYMBOLS = {"vdd": "iopin", "vss": "iopin", "div_out": "opin",
                "q1": "opin", "q2": "opin", "q2_b": "opin", "q3": "opin"}
ROW_WIDTH = 2400
DEVICE_PITCH = 160
ROW_PITCH = 160
GROUP_PITCH = 240
FOLDER = Path(__file__).resolve().parent


# GATES

class Cell:
    """Transistors and instances in netlist order, with the notes that head each group."""

    def __init__(self):
        self.devices = []
        self.notes = []

    def note(self, text):
        self.notes.append((len(self.devices), text))

    def nmos(self, drain, gate, source, fins=2, model="nmos_rvt"):
        self.devices.append((model, drain, gate, source, "vss", fins))

    def pmos(self, drain, gate, source, fins=2, model="pmos_rvt"):
        self.devices.append((model, drain, gate, source, "vdd", fins))

    def instance(self, name, cell, nets):
        self.devices.append(("instance", name, cell, tuple(nets)))

    def inverter(self, a, y, fins_n=2, fins_p=2):
        self.pmos(y, a, "vdd", fins_p)
        self.nmos(y, a, "vss", fins_n)

    def nor2(self, a, b, y, fins=1):
        self.pmos(y + "_pu", a, "vdd", fins)
        self.pmos(y, b, y + "_pu", fins)
        self.nmos(y, a, "vss", fins)
        self.nmos(y, b, "vss", fins)

    def nand2(self, a, b, y, fins=1):
        self.pmos(y, a, "vdd", fins)
        self.pmos(y, b, "vdd", fins)
        self.nmos(y, a, y + "_pd", fins)
        self.nmos(y + "_pd", b, "vss", fins)

    def nor3(self, a, b, c, y, fins=1):
        self.pmos(y + "_pu1", a, "vdd", fins)
        self.pmos(y + "_pu2", b, y + "_pu1", fins)
        self.pmos(y, c, y + "_pu2", fins)
        self.nmos(y, a, "vss", fins)
        self.nmos(y, b, "vss", fins)
        self.nmos(y, c, "vss", fins)

    def nand3(self, a, b, c, y, fins=1):
        self.pmos(y, a, "vdd", fins)
        self.pmos(y, b, "vdd", fins)
        self.pmos(y, c, "vdd", fins)
        self.nmos(y, a, y + "_pd1", fins)
        self.nmos(y + "_pd1", b, y + "_pd2", fins)
        self.nmos(y + "_pd2", c, "vss", fins)

    def aoi22(self, a, b, c, d, y, fins=1):
        """y = NOT (a AND b OR c AND d)"""
        self.nmos(y, a, y + "_pd1", fins)
        self.nmos(y + "_pd1", b, "vss", fins)
        self.nmos(y, c, y + "_pd2", fins)
        self.nmos(y + "_pd2", d, "vss", fins)
        self.pmos(y + "_pu", a, "vdd", fins)
        self.pmos(y + "_pu", b, "vdd", fins)
        self.pmos(y, c, y + "_pu", fins)
        self.pmos(y, d, y + "_pu", fins)

    def oai21(self, a, b, c, y, fins=1):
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

    def flip_flop(self, q, q_b, d, clock, fins=1):
        """Static master-slave flip-flop on the rising clock edge, its own clock inverter; q = D"""
        clock_b = q + "_clock_b"
        master = q + "_master"
        master_b = q + "_master_b"
        hold = q + "_master_hold"
        slave = q + "_slave"
        self.inverter(clock, clock_b, 1, 1)
        self.transmission_gate(d, master, clock_b, clock, fins)
        self.inverter(master, master_b, fins, fins)
        self.inverter(master_b, hold, 1, 1)
        self.transmission_gate(hold, master, clock, clock_b, 1)
        self.transmission_gate(master_b, slave, clock, clock_b, fins)
        self.inverter(slave, q, fins, fins)
        self.inverter(q, q_b, fins, fins)
        self.transmission_gate(q_b, slave, clock_b, clock, 1)

    def latch(self, q, q_b, d, enable, enable_b):
        """Static latch, transparent while enable is high"""
        node = q + "_latch"
        self.transmission_gate(d, node, enable, enable_b)
        self.inverter(node, q_b, 1, 1)
        self.inverter(q_b, q, 1, 1)
        self.transmission_gate(q, node, enable_b, enable)

    def tspc(self, name, inputs, clock, output, fins=2, pull_down=()):
        """TSPC flip-flop, its first stage a NOR of inputs (an inverter for one).

        pull_down: pairs of inputs, each pair in series, ORed into the NOR.
        """
        first = name + "_first"
        second = name + "_second"
        chain = "vdd"
        for index, a in enumerate(inputs):
            stack = f"{name}_stack{index}"
            self.pmos(stack, a, chain, fins)
            chain = stack
        for a, b in pull_down:
            # a pair in series pulls down, so its two pull-ups sit in parallel
            stack = f"{name}_stack_{a}"
            self.pmos(stack, a, chain, fins)
            self.pmos(stack, b, chain, fins)
            chain = stack
        self.pmos(first, clock, chain, fins)
        for a in inputs:
            self.nmos(first, a, "vss", fins)
        for a, b in pull_down:
            self.nmos(first, a, f"{name}_foot_{a}", fins)
            self.nmos(f"{name}_foot_{a}", b, "vss", fins)
        self.pmos(second, clock, "vdd", fins)
        self.nmos(second, first, name + "_foot2", fins)
        self.nmos(name + "_foot2", clock, "vss", fins)
        self.pmos(output, second, "vdd", fins)
        self.nmos(output, clock, name + "_foot3", fins)
        self.nmos(name + "_foot3", second, "vss", fins)


# PRESCALER

def prescaler():
    cell = Cell()
    note = cell.note
    note("4/5 PRESCALER")
    note("states q1 q2 q3: 000 100 110 010 for 4, 000 100 110 011 001 for 5; modulus_b low selects 5")
    note("FF1: NOT q2 AND NOT q3 merged as a NOR into the first stage, 2 fins rvt (20 GHz at ss without lvt)")
    cell.tspc("ff1", ["q3", "q2"], "clock", "q1")
    note("FF2 plain, its output is NOT q1; 2 fins, drives FF3, its inverter and the counter clock")
    cell.tspc("ff2", ["q1"], "clock", "q2_b")
    note("FF2 output inverter: the only gate between flip-flops, restores q2 polarity")
    note("3 fins n against 2 p: trip point low, so q2 barely rises where q2_b dips at an edge it holds high")
    cell.inverter("q2_b", "q2", 3, 2)
    note("FF3: q2 AND mc merged as NOR(q2_b, modulus_b) into the first stage, 2 fins rvt")
    cell.tspc("ff3", ["modulus_b", "q2_b"], "clock", "q3")
    return cell


# DIVIDER

def divider():
    cell = Cell()
    note = cell.note

    note("INPUT BUFFER")
    note("2 fins: small fixed load on the ring node")
    cell.inverter("clk", "clock_b", 2, 2)
    note("6 fins: drives 32 clocked gates and their route")
    cell.inverter("clock_b", "clock", 6, 6)

    note("PRESCALER")
    cell.instance("xprescaler", "pll_prescaler", ("vdd", "vss", "clock", "modulus_b", "q1", "q2", "q2_b", "q3"))

    note("COUNTER CLOCK")
    note("counter clock rises when q2 falls; each counter flip-flop makes its own inverted phase, "
         "so there is no global count_clock_b: read the skew as count_clock against program0_clock_b")
    note("2 fins n against 1 p: trip point low, a dip of q2_b to 55% of the supply does not pass")
    cell.inverter("q2_b", "count_clock_early", 2, 1)
    note("4 fins p against 3 n: drives 36 gate fins of 6 flip-flops and their route")
    cell.inverter("count_clock_early", "count_clock", 3, 4)

    note("LOAD RETIMING")
    note("two TSPC flip-flops on the ring clock, 1 fin: load_sync1 may go metastable, load_sync2 is "
         "resolved one ring cycle later")
    cell.tspc("load_sync1", ["div_load"], "clock", "load_sync1", fins=1)
    cell.tspc("load_sync2", ["load_sync1"], "clock", "load_sync2", fins=1)
    note("frame enable: q2 low, states 000 and 100 (and 001 for 5); load_frame rises two to four ring "
         "cycles before q2 falls, never at that edge")
    note("enable straight from q2_b and q2, no decode gate: a decode of state 000 lagged the state by "
         "most of a ring cycle at ss with doubled wires and missed it in a divide-by-4 cycle. 1 fin: two "
         "gates on q2_b, as many as the decode had")
    note("load_frame takes load_sync2 only at an enabled edge, and holds otherwise; a div_load pulse "
         "must span one prescaler cycle (5 ring cycles) to be seen")
    cell.aoi22("q2_b", "load_sync2", "q2", "load_frame", "load_frame_d_b")
    note("static: holds a level while the counters read it")
    cell.flip_flop("load_frame_b", "load_frame", "load_frame_d_b", "clock")
    note("load_count: load_frame on the counter clock; the reload is the counter cycle where they differ")
    cell.flip_flop("load_count", "load_count_b", "load_frame", "count_clock")
    note("3 fins: reload_first and its complement drive 10 gates; at 1 fin reload_first took two "
         "ring cycles to rise at ss with doubled wires and the first reload loaded M in place of M - 1")
    cell.nor2("load_frame_b", "load_count", "reload_first", fins=3)
    cell.inverter("reload_first", "reload_first_b", 3, 3)

    note("PROGRAM REGISTER")
    note("latches open while load_sync2 is high, a prescaler cycle or more before the first reload, "
         "so that M - 1 has settled when reload_first rises. 1 fin")
    note("2 fins: the enable phases drive 20 gate fins of 5 latches")
    cell.inverter("load_sync2", "program_enable_b", 2, 2)
    cell.inverter("program_enable_b", "program_enable", 2, 2)
    for bit in ("m0", "m1", "m2", "a0", "a1"):
        cell.latch(f"program_{bit}", f"program_{bit}_b", bit, "program_enable", "program_enable_b")

    note("PROGRAM COUNTER")
    note("down count to 1; the terminal reload loads M, the first reload M - 1 so that the first "
         "div_out edge lands about N ring cycles after div_load")
    cell.aoi22("program1", "program0", "program1_b", "program0_b", "program_odd")
    cell.oai21("program1", "program0", "program2", "program2_next_b")
    note("terminal count at 1")
    cell.nor3("program2", "program1", "program0_b", "terminal")
    note("M - 1 from the latched program, static: bit 0 is program_m0_b. 1 fin, it settles while "
         "load_sync2 waits for the frame")
    cell.aoi22("program_m1", "program_m0_b", "program_m1_b", "program_m0", "program_less1")
    cell.nor2("program_m0", "program_m1", "borrow2")
    cell.inverter("borrow2", "borrow2_b", 1, 1)
    cell.aoi22("program_m2", "borrow2", "program_m2_b", "borrow2_b", "program_less2")
    note("M or M - 1, inverting: reload_first switches only this gate and the select. 1 fin, two "
         "ring cycles from reload_first to the counter edge")
    cell.aoi22("reload_first", "program_m0_b", "reload_first_b", "program_m0", "program_load0_b")
    cell.aoi22("reload_first", "program_less1", "reload_first_b", "program_m1", "program_load1_b")
    cell.aoi22("reload_first", "program_less2", "reload_first_b", "program_m2", "program_load2_b")
    note("reload at terminal count or at the first reload")
    note("2 fins: reload drives the 5 select gates")
    cell.nor2("terminal", "reload_first", "reload_b", fins=2)
    cell.inverter("reload_b", "reload", 2, 2)
    note("load or count select, inverting")
    cell.aoi22("reload", "program_load0_b", "reload_b", "program0", "program0_d")
    cell.aoi22("reload", "program_load1_b", "reload_b", "program_odd", "program1_d")
    cell.aoi22("reload", "program_load2_b", "reload_b", "program2_next_b", "program2_d")
    note("static flip-flops: a counter clock phase lasts up to 3 ns at 1 GHz, too long for dynamic "
         "nodes when hot. 1 fin, they run at a quarter of the input rate")
    for index in range(3):
        cell.flip_flop(f"program{index}", f"program{index}_b", f"program{index}_d", "count_clock")

    note("SWALLOW COUNTER")
    note("down count from A, holds at 0")
    cell.nand2("swallow1", "swallow0_b", "swallow0_next_b")
    cell.nand2("swallow1", "swallow0", "swallow1_next_b")
    note("first reload with M = 4 and A = 3 loads 2: the swallow must end within M - 2 cycles")
    cell.nand2("borrow2", "program_a1", "swallow_clamp_b")
    cell.nand2("program_a0", "swallow_clamp_b", "swallow_first0_b")
    cell.inverter("swallow_first0_b", "swallow_first0", 1, 1)
    cell.aoi22("reload_first", "swallow_first0", "reload_first_b", "program_a0", "swallow_load0_b")
    note("load or count select, inverting")
    cell.aoi22("reload", "swallow_load0_b", "reload_b", "swallow0_next_b", "swallow0_d")
    cell.aoi22("reload", "program_a1_b", "reload_b", "swallow1_next_b", "swallow1_d")
    note("static flip-flops, 1 fin")
    for index in range(2):
        cell.flip_flop(f"swallow{index}", f"swallow{index}_b", f"swallow{index}_d", "count_clock")
    note("modulus control low once the swallow count is 0, and during the first reload, so that "
         "the counters reload at a known edge")
    cell.oai21("swallow1", "swallow0", "reload_first_b", "modulus_b")

    note("OUTPUT")
    note("div_out high in states 100 and 110 of the terminal cycle, held low from load_sync2 "
         "until the counters have reloaded")
    cell.nand2("load_sync2", "load_count_b", "load_pending_b")
    cell.nand3("terminal", "q1", "load_pending_b", "output_d_b")
    note("static flip-flop on the ring clock: one flip-flop from clock to div_out, and no dip at the "
         "edge where div_out stays high. Output inverter 3 fins: drives the detector input")
    clock_b = "output_clock_b"
    cell.inverter("clock", clock_b, 1, 1)
    cell.transmission_gate("output_d_b", "output_master", clock_b, "clock")
    cell.inverter("output_master", "output_master_b", 1, 1)
    cell.inverter("output_master_b", "output_master_hold", 1, 1)
    cell.transmission_gate("output_master_hold", "output_master", "clock", clock_b)
    cell.transmission_gate("output_master_b", "output_slave", "clock", clock_b)
    cell.inverter("output_slave", "output_b", 2, 2)
    cell.inverter("output_b", "div_out", 3, 3)
    cell.transmission_gate("div_out", "output_slave", clock_b, "clock")
    return cell


# SCHEMATIC

def schematic(cell, ports, source):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{written by {source}, not edited by hand}} -400 -480 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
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
    for index, device in enumerate(cell.devices):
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
        if device[0] == "instance":
            _, name, child, nets = device
            lines.append(f"C {{{child}.sym}} {x} {y} 0 0 {{name={name}}}")
            for row, net in enumerate(nets):
                label(x - 60, y - 70 + row * 20, net)
            x += DEVICE_PITCH
            continue
        model, drain, gate, source_net, body, fins = device
        symbol = "nfet" if model.startswith("n") else "pfet"
        lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=N{index + 1} model={model} l=20n nfin={fins}}}")
        if symbol == "nfet":
            label(x + 20, y - 30, drain)
            label(x + 20, y + 30, source_net)
        else:
            label(x + 20, y + 30, drain)
            label(x + 20, y - 30, source_net)
        label(x - 20, y, gate)
        label(x + 20, y, body)
        x += DEVICE_PITCH
    return "\n".join(lines) + "\n"


def symbol(name, ports):
    """xschem symbol of a child cell, its pins at the left edge in port order."""
    lines = ["v {xschem version=3.4.6 file_version=1.2}",
             'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}',
             "V {}", "S {}", "E {}"]
    height = 20 * len(ports)
    lines.append(f"L 4 -40 -80 40 -80 {{}}")
    lines.append(f"L 4 -40 {height - 80} 40 {height - 80} {{}}")
    lines.append(f"L 4 -40 -80 -40 {height - 80} {{}}")
    lines.append(f"L 4 40 -80 40 {height - 80} {{}}")
    for index, port in enumerate(ports):
        y = -70 + index * 20
        direction = "inout" if port in ("vdd", "vss") else "out" if PORT_SYMBOLS.get(port) == "opin" else "in"
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 -60 {y} -40 {y} {{}}")
        lines.append(f"T {{{port}}} -35 {y - 5} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -35 {height - 75} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -35 -100 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER / "pll_div.sch"
    source = "cells/pll_div_schematic.py"
    # the child cell and its symbol go beside the divider, where xschem looks for them
    (target.parent / "pll_prescaler.sch").write_text(schematic(prescaler(), PRESCALER_PORTS, source))
    (target.parent / "pll_prescaler.sym").write_text(symbol("pll_prescaler", PRESCALER_PORTS))
    target.write_text(schematic(divider(), PORTS, source))
