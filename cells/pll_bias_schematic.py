from pathlib import Path

from lomswallowpll.schematic import write

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "preset"), ("opin", "nbias"), ("opin", "pbias"), ("opin", "vmid")]
R = "{36k*rscale}"
devs = [
    ("n", "N1", "nmos_rvt", 4, "nbias", "nbias", "vss", "vss"),
    ("p", "N2", "pmos_rvt", 4, "pbias", "pbias", "vdd", "vdd"),
    ("n", "N3", "nmos_rvt", 4, "pbias", "nbias", "vss", "vss"),
    ("p", "N4", "pmos_rvt", 4, "sense", "drive", "vdd", "vdd"),
    ("p", "N5", "pmos_rvt", 4, "nbias", "drive", "vdd", "vdd"),
    ("r", "R1", R, "sense", "vss"),
    ("n", "N6", "nmos_rvt", 8, "mirror", "sense", "tail", "vss"),
    ("n", "N7", "nmos_rvt", 8, "drive", "nbias", "tail", "vss"),
    ("p", "N8", "pmos_rvt", 2, "mirror", "mirror", "vdd", "vdd"),
    ("p", "N9", "pmos_rvt", 2, "drive", "mirror", "vdd", "vdd"),
    ("n", "N10", "nmos_rvt", 2, "tail", "nbias", "vss", "vss"),
    ("c", "C1", "{200f*cscale}", "vdd", "drive"),
    ("r", "R2", "{400k*rscale}", "vdd", "kick"),
    ("n", "N11", "nmos_rvt", 2, "kick", "nbias", "vss", "vss"),
    ("n", "N12", "nmos_rvt", 1, "drive", "kick", "vss", "vss"),
    ("r", "R3", "{20k*rscale}", "vdd", "vmid"),
    ("r", "R4", "{20k*rscale}", "vmid", "vss"),
    ("n", "N13", "nmos_rvt", 2, "preset_b", "preset", "vss", "vss"),
    ("p", "N14", "pmos_rvt", 2, "preset_b", "preset", "vdd", "vdd"),
    ("p", "N15", "pmos_rvt", 300, "top", "preset_b", "vdd", "vdd"),
    ("r", "R5", "{330*rscale}", "top", "vmid"),
    ("r", "R6", "{330*rscale}", "vmid", "bottom"),
    ("n", "N16", "nmos_rvt", 215, "bottom", "preset", "vss", "vss"),
]
notes = [
    ("nfin 4 diode: 10 uA, 2.5 uA per mirror fin", 0),
    ("nfin 4 diode: 10 uA, 2.5 uA per mirror fin", 1),
    ("copies nbias into the pbias diode", 2),
    ("current source: sense held at the nbias Vgs", 3),
    ("same size and drain voltage as N4", 4),
    ("sets 10 uA = Vgs(N1) / R1, same kind as the filter R", 5),
    ("nfin 8: low Vgs leaves headroom for the tail", 6),
    ("amplifier load", 7),
    ("tail 5 uA", 10),
    ("dominant pole of the reference loop", 11),
    ("start-up: pulls drive low while nbias is off", 14),
    ("20k: the off preset switches leak into vmid when hot", 15),
    ("preset complement", 16),
    ("nfin 300 and 215: about 40 Ohm each, so R5 and R6 set vmid and its 0.19 kOhm source in preset; preset time constant 5.2 ns at ss", 18),
]
write(Path(__file__).with_name("pll_bias.sch"), ports, devs, notes, source="cells/pll_bias_schematic.py")
