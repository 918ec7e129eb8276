from pathlib import Path

from lomswallowpll.schematic import write

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "up_b"), ("ipin", "dn"), ("ipin", "dn_b")]
ports += [("ipin", f"icp{k}") for k in range(6)]
ports += [("ipin", "preset"), ("ipin", "nbias"), ("ipin", "pbias"), ("iopin", "vctrl")]
devs, notes = [], []
STEERING_FINS = 32
STEERING_THRESHOLD = "rvt"
PAIR_FINS = 8
for k in range(6):
    f = 2 ** k
    notes.append((f"bit {k}: {f} fin mirror, 2.5 uA a fin", len(devs)))
    devs.append(("n", f"Ncode{k}a", "nmos_rvt", 2, f"code{k}_b", f"icp{k}", "vss", "vss"))
    devs.append(("p", f"Ncode{k}b", "pmos_rvt", 2, f"code{k}_b", f"icp{k}", "vdd", "vdd"))
    devs.append(("p", f"Ncode{k}c", "pmos_rvt", 2, f"enable{k}_stack", f"code{k}_b", "vdd", "vdd"))
    devs.append(("p", f"Ncode{k}d", "pmos_rvt", 2, f"enable{k}", "preset", f"enable{k}_stack", "vdd"))
    devs.append(("n", f"Ncode{k}e", "nmos_rvt", 2, f"enable{k}", f"code{k}_b", "vss", "vss"))
    devs.append(("n", f"Ncode{k}f", "nmos_rvt", 2, f"enable{k}", "preset", "vss", "vss"))
    devs.append(("n", f"Ncode{k}g", "nmos_rvt", 2, f"enable{k}_b", f"enable{k}", "vss", "vss"))
    devs.append(("p", f"Ncode{k}h", "pmos_rvt", 2, f"enable{k}_b", f"enable{k}", "vdd", "vdd"))
    devs.append(("n", f"Nsink{k}", "nmos_rvt", f, f"sink{k}", "ngate", "vss", "vss"))
    devs.append(("n", f"Nsink{k}s", "nmos_rvt", 2 * f, "sink", f"enable{k}", f"sink{k}", "vss"))
    devs.append(("p", f"Nsource{k}", "pmos_rvt", f, f"source{k}", "pbias", "vdd", "vdd"))
    devs.append(("p", f"Nsource{k}s", "pmos_rvt", 2 * f, "source", f"enable{k}_b", f"source{k}", "vdd"))
notes.append((f"steering pairs nfin {STEERING_FINS}: 50 mV at 160 uA", len(devs)))
devs.append(("p", "Nup", "pmos_" + STEERING_THRESHOLD, STEERING_FINS, "vctrl", "up_b", "source", "vdd"))
devs.append(("p", "Nupdump", "pmos_" + STEERING_THRESHOLD, STEERING_FINS, "dump", "up", "source", "vdd"))
devs.append(("n", "Ndn", "nmos_" + STEERING_THRESHOLD, STEERING_FINS, "vctrl", "dn", "sink", "vss"))
devs.append(("n", "Ndndump", "nmos_" + STEERING_THRESHOLD, STEERING_FINS, "dump", "dn_b", "sink", "vss"))
notes.append(("dump buffer: unity gain, slvt pair for inputs down to 0.2 V", len(devs)))
devs.append(("n", "Nbuf1", "nmos_slvt", 8, "buffer_mirror", "vctrl", "buffer_tail", "vss"))
devs.append(("n", "Nbuf2", "nmos_slvt", 8, "dump", "dump", "buffer_tail", "vss"))
devs.append(("p", "Nbuf3", "pmos_rvt", 8, "buffer_mirror", "buffer_mirror", "vdd", "vdd"))
devs.append(("p", "Nbuf4", "pmos_rvt", 8, "dump", "buffer_mirror", "vdd", "vdd"))
notes.append(("tail 80 uA: absorbs the up/down mismatch of the mirrors", len(devs)))
devs.append(("n", "Nbuf5", "nmos_rvt", 32, "buffer_tail", "nbias", "vss", "vss"))
notes.append(("holds dump through the steering edges", len(devs)))
devs.append(("c", "C1", "{1p*cscale}", "dump", "vss"))
notes.append(("replica: 4-fin bit, steering sized as at code 43", len(devs)))
devs.append(("p", "Nreplica1", "pmos_rvt", 4, "replica_source", "pbias", "vdd", "vdd"))
devs.append(("p", "Nreplica2", "pmos_rvt", 8, "replica_code", "vss", "replica_source", "vdd"))
devs.append(("p", "Nreplica3", "pmos_rvt", 3, "replica", "vss", "replica_code", "vdd"))
devs.append(("n", "Nreplica4", "nmos_rvt", 3, "replica", "vdd", "replica_switch", "vss"))
devs.append(("n", "Nreplica5", "nmos_rvt", 8, "replica_switch", "vdd", "replica_sink", "vss"))
devs.append(("n", "Nreplica6", "nmos_rvt", 4, "replica_sink", "ngate", "vss", "vss"))
notes.append(("matching amplifier: sets the sink gate so the replica sits at vctrl", len(devs)))
devs.append(("n", "Namp1", "nmos_slvt", PAIR_FINS, "amp_mirror", "replica", "amp_tail", "vss"))
devs.append(("n", "Namp2", "nmos_slvt", PAIR_FINS, "ngate", "vctrl", "amp_tail", "vss"))
devs.append(("p", "Namp3", "pmos_rvt", 4, "amp_mirror", "amp_mirror", "vdd", "vdd"))
devs.append(("p", "Namp4", "pmos_rvt", 4, "ngate", "amp_mirror", "vdd", "vdd"))
devs.append(("n", "Namp5", "nmos_rvt", 4, "amp_tail", "nbias", "vss", "vss"))
notes.append(("dominant pole of the matching loop", len(devs)))
devs.append(("c", "C2", "{1p*cscale}", "ngate", "vss"))
write(Path(__file__).with_name("pll_cp.sch"), ports, devs, notes, source="cells/pll_cp_schematic.py")
