from pathlib import Path

from lomswallowpll.schematic import write

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "up_b"), ("ipin", "dn"), ("ipin", "dn_b")]
ports += [("ipin", f"icp{k}") for k in range(6)]
ports += [("ipin", "nbias"), ("ipin", "pbias"), ("iopin", "vctrl")]
devs, notes = [], []
STEERING_FINS = 12
DUMMY_FINS = STEERING_FINS // 2
STEERING_THRESHOLD = "rvt"
LOOP_PAIR_FINS = 8
DUMP_C = "{1p*cscale}"
for k in range(6):
    f = 2 ** k
    notes.append((f"bit {k}: {f} fin mirror, 2.5 uA a fin", len(devs)))
    devs.append(("n", f"Ncode{k}a", "nmos_rvt", 2, f"enable{k}_b", f"icp{k}", "vss", "vss"))
    devs.append(("p", f"Ncode{k}b", "pmos_rvt", 2, f"enable{k}_b", f"icp{k}", "vdd", "vdd"))
    devs.append(("n", f"Ncode{k}c", "nmos_rvt", 2, f"enable{k}", f"enable{k}_b", "vss", "vss"))
    devs.append(("p", f"Ncode{k}d", "pmos_rvt", 2, f"enable{k}", f"enable{k}_b", "vdd", "vdd"))
    devs.append(("n", f"Nsink{k}", "nmos_rvt", f, f"sink{k}", "ngate", "vss", "vss"))
    devs.append(("n", f"Nsink{k}s", "nmos_rvt", 2 * f, "sink", f"enable{k}", f"sink{k}", "vss"))
    devs.append(("p", f"Nsource{k}", "pmos_rvt", f, f"source{k}", "pbias", "vdd", "vdd"))
    devs.append(("p", f"Nsource{k}s", "pmos_rvt", 2 * f, "source", f"enable{k}_b", f"source{k}", "vdd"))
notes.append((f"steering pairs nfin {STEERING_FINS}: sized for codes near 20 (50 uA), little stored charge", len(devs)))
devs.append(("p", "Nup", "pmos_" + STEERING_THRESHOLD, STEERING_FINS, "vctrl", "up_b", "source", "vdd"))
devs.append(("p", "Nupdump", "pmos_" + STEERING_THRESHOLD, STEERING_FINS, "dump", "up", "source", "vdd"))
devs.append(("n", "Ndn", "nmos_" + STEERING_THRESHOLD, STEERING_FINS, "vctrl", "dn", "sink", "vss"))
devs.append(("n", "Ndndump", "nmos_" + STEERING_THRESHOLD, STEERING_FINS, "dump", "dn_b", "sink", "vss"))
notes.append(("half-size dummies: cancel the switches' channel charge, equal load on each gate pair", len(devs)))
devs.append(("p", "Nupdummy", "pmos_" + STEERING_THRESHOLD, DUMMY_FINS, "vctrl", "up", "vctrl", "vdd"))
devs.append(("p", "Nupdumpdummy", "pmos_" + STEERING_THRESHOLD, DUMMY_FINS, "dump", "up_b", "dump", "vdd"))
devs.append(("n", "Ndndummy", "nmos_" + STEERING_THRESHOLD, DUMMY_FINS, "vctrl", "dn_b", "vctrl", "vss"))
devs.append(("n", "Ndndumpdummy", "nmos_" + STEERING_THRESHOLD, DUMMY_FINS, "dump", "dn", "dump", "vss"))
notes.append(("dump balance loop: sets the sink gate so the real source and sink currents match at dump", len(devs)))
devs.append(("n", "Nloop1", "nmos_slvt", LOOP_PAIR_FINS, "vdd", "vctrl", "loop_tail", "vss"))
devs.append(("n", "Nloop2", "nmos_slvt", LOOP_PAIR_FINS, "loop_mirror", "dump", "loop_tail", "vss"))
notes.append(("tail 40 uA: trim range 0 to 200 percent of the sink, for bias mismatch", len(devs)))
devs.append(("n", "Nloop3", "nmos_rvt", 16, "loop_tail", "nbias", "vss", "vss"))
notes.append(("slvt load: leaves the pair headroom at vdd - 0.2 V", len(devs)))
devs.append(("p", "Nloop4", "pmos_slvt", 8, "loop_mirror", "loop_mirror", "vdd", "vdd"))
devs.append(("p", "Nloop5", "pmos_slvt", 8, "ngate", "loop_mirror", "vdd", "vdd"))
notes.append(("sink reference diode: 20 uA, 2.5 uA a fin", len(devs)))
devs.append(("n", "Nloop7", "nmos_rvt", 8, "ngate", "ngate", "vss", "vss"))
notes.append(("dominant pole of the balance loop; holds dump through the steering edges", len(devs)))
devs.append(("c", "C1", DUMP_C, "dump", "vss"))
write(Path(__file__).with_name("pll_cp.sch"), ports, devs, notes, source="cells/pll_cp_schematic.py")
