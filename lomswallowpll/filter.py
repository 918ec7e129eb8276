"""Filter bench: the loop filter's values at the corner, the ring's load on vctrl and the preset switch."""

import resource
from pathlib import Path

from lomswallowpll import ring_input, spice
from lomswallowpll.model_bench import filter_values

SWITCH_DECK = "benches/filter_switch.sp"
PULL_A = 1e-6  # moves vctrl well under a millivolt through the switch
VCTRL_WIRE_F = 0.15e-15


def switch_resistance(folder, corner):
    """Preset switch from vmid to vctrl (ohm), with the junction's path beside it."""
    results = spice.run(spice.ROOT / SWITCH_DECK, folder, {"ipull": PULL_A})
    drop, = spice.need(results, "vctrl_drop")
    if not 0 < drop < 0.1 * corner["vdd"]:
        raise spice.BenchError(f"preset switch drops {drop:.4g} V at {PULL_A:g} A")
    return drop / PULL_A


def main():
    corner = spice.corner()
    folder = spice.prepare(spice.environment("SIGNOFF_DIR"), include_top=False)
    cells = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    resistor, c1, c2 = filter_values(cells, corner)
    load = ring_input.measure(folder, corner)
    shunt = c2 + load + VCTRL_WIRE_F * corner["cscale"]
    spice.figure("filter_r_kohm", resistor / 1e3)
    spice.figure("filter_c1_pf", c1 * 1e12)
    spice.figure("filter_c2_ff", c2 * 1e15)
    spice.figure("ring_input_ff", load * 1e15)
    # the ring's control input and the wire sit on vctrl beside C2
    spice.figure("filter_ratio", c1 / shunt)
    spice.figure("preset_switch_ohm", switch_resistance(spice.subfolder(folder, "switch"), corner))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    spice.main_guard(main)
