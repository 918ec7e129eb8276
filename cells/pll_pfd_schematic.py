from pathlib import Path

from lomswallowpll.schematic import write

DELAY_INVERTERS = 3
EARLY_DRIVER = (8, 4)
LATE_DRIVER = (4, 8)
PASS_FINS = 1
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ref"), ("ipin", "fb"), ("ipin", "preset"), ("opin", "up"), ("opin", "up_b"), ("opin", "dn"), ("opin", "dn_b")]
devs, notes = [], []
def inv(name, a, y, n=2, p=2):
    devs.append(("n", name + "n", "nmos_rvt", n, y, a, "vss", "vss"))
    devs.append(("p", name + "p", "pmos_rvt", p, y, a, "vdd", "vdd"))
def side(tag, clk, out, out_b, driver):
    a, b, s, n, o = tag + "_pre", tag + "_eval", tag + "_stack", tag + "_source", tag
    notes.append((f"{tag} flip-flop: TSPC, reset clears the precharge node", len(devs)))
    devs.append(("p", f"N{tag}1", "pmos_rvt", 2, a, "reset", s, "vdd"))
    devs[-1] = ("p", f"N{tag}1", "pmos_rvt", 3, a, "reset", "vdd_" + tag, "vdd")
    devs.append(("p", f"N{tag}2", "pmos_rvt", 3, "vdd_" + tag, clk, "vdd", "vdd"))
    devs.append(("n", f"N{tag}3", "nmos_rvt", 2, a, "reset", "vss", "vss"))
    devs.append(("p", f"N{tag}4", "pmos_rvt", 2, b, a, "vdd", "vdd"))
    devs.append(("n", f"N{tag}5", "nmos_rvt", 2, b, clk, n, "vss"))
    devs.append(("n", f"N{tag}6", "nmos_rvt", 2, n, a, "vss", "vss"))
    inv(f"N{tag}7", b, o)
    notes.append(("weak keepers: hold the dynamic nodes at DC and leakage", len(devs)))
    inv(f"N{tag}13", o, b, 1, 1)
    inv(f"N{tag}14", a, a + "_b", 1, 1)
    inv(f"N{tag}15", a + "_b", a, 1, 1)
    notes.append(("TG always on, 1 fin: keeps up_b and dn_b from leading", len(devs)))
    devs.append(("n", f"N{tag}8", "nmos_rvt", PASS_FINS, o, "vdd", o + "_pass", "vss"))
    devs.append(("p", f"N{tag}9", "pmos_rvt", PASS_FINS, o + "_pass", "vss", o, "vdd"))
    notes.append(("drivers n-strong on up, p-strong on down: each steering pair crosses with both switches on", len(devs)))
    inv(f"N{tag}10", o + "_pass", out_b, *driver)
    inv(f"N{tag}11", o, o + "_inverse")
    inv(f"N{tag}12", o + "_inverse", out, *driver)
side("early", "ref", "up", "up_b", EARLY_DRIVER)
side("late", "fb", "dn", "dn_b", LATE_DRIVER)
notes.append(("reset AND", len(devs)))
devs.append(("p", "Nand1", "pmos_rvt", 2, "both_b", "early", "vdd", "vdd"))
devs.append(("p", "Nand2", "pmos_rvt", 2, "both_b", "late", "vdd", "vdd"))
devs.append(("n", "Nand3", "nmos_rvt", 2, "both_b", "early", "and_stack", "vss"))
devs.append(("n", "Nand4", "nmos_rvt", 2, "and_stack", "late", "vss", "vss"))
notes.append(("reset delay: pulse 40 to 80 ps, no dead zone", len(devs)))
# two inverters and a NAND
chain = ["both_b"] + [f"delay{i}" for i in range(1, DELAY_INVERTERS)]
for i in range(len(chain) - 1):
    inv(f"Ndelay{i}", chain[i], chain[i + 1])
notes.append(("last delay stage a NAND: preset holds both flip-flops in reset", len(devs)))
devs.append(("p", "Nreset1", "pmos_rvt", 2, "reset", chain[-1], "vdd", "vdd"))
devs.append(("p", "Nreset2", "pmos_rvt", 2, "reset", "preset_b", "vdd", "vdd"))
devs.append(("n", "Nreset3", "nmos_rvt", 2, "reset", chain[-1], "reset_stack", "vss"))
devs.append(("n", "Nreset4", "nmos_rvt", 2, "reset_stack", "preset_b", "vss", "vss"))
inv("Npreset", "preset", "preset_b")
write(Path(__file__).with_name("pll_pfd.sch"), ports, devs, notes, source="cells/pll_pfd_schematic.py")
