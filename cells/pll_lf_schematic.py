from pathlib import Path

from lomswallowpll.schematic import write

ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vctrl"), ("ipin", "vmid"), ("ipin", "preset")]
devs, notes = [], []
notes.append(("zero resistor", 0))
devs.append(("r", "R1", "{8k*rscale}", "vctrl", "zero"))
devs.append(("c", "C1", "{8p*cscale}", "zero", "vss"))
notes.append(("C1/C2 = 43 with pump, switches and ring input", 2))
devs.append(("c", "C2", "{180f*cscale}", "vctrl", "vss"))
notes.append(("preset complement", 3))
devs.append(("n", "N1", "nmos_rvt", 4, "preset_b", "preset", "vss", "vss"))
devs.append(("p", "N2", "pmos_rvt", 4, "preset_b", "preset", "vdd", "vdd"))
notes.append(("lvt nfin 32: 0.36 kOhm at mid-rail and 0.665 V", 5))
devs.append(("n", "N3", "nmos_lvt", 32, "vctrl", "preset", "vmid", "vss"))
devs.append(("p", "N4", "pmos_lvt", 32, "vmid", "preset_b", "vctrl", "vdd"))
devs.append(("n", "N5", "nmos_lvt", 32, "zero", "preset", "vmid", "vss"))
devs.append(("p", "N6", "pmos_lvt", 32, "vmid", "preset_b", "zero", "vdd"))
write(Path(__file__).with_name("pll_lf.sch"), ports, devs, notes, source="cells/pll_lf_schematic.py")
