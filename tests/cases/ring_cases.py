"""Writes the sweep waveform and noise files of tests/test_ring.py; rerun after changing a case."""

from pathlib import Path

import numpy

HERE = Path(__file__).parent
SUPPLY = 0.7
# two segments: 5 GHz drawing 300 uA, then 4 GHz drawing 200 uA, the step at 2 ns
SEGMENTS = ((0.0, 2e-9, 5e9, 300e-6), (2e-9, 4e-9, 4e9, 200e-6))


def sweep_case():
    time = numpy.arange(0, 4e-9 + 1e-13, 2e-12)
    phase = numpy.where(time < 2e-9, 5e9 * time, 5e9 * 2e-9 + 4e9 * (time - 2e-9))
    out = SUPPLY / 2 * (1 + numpy.sin(2 * numpy.pi * phase))
    current = numpy.where(time < 2e-9, -300e-6, -200e-6)
    numpy.savetxt(HERE / "ring_sweep_good.txt", numpy.column_stack([time, out, current]), fmt="%.9e")
    rows = (HERE / "ring_sweep_good.txt").read_text().splitlines()
    rows[500] = rows[500].split()[0] + " 0.35"
    (HERE / "ring_sweep_short_row.txt").write_text("\n".join(rows) + "\n")


def raw(name, vectors, points=3, values=None):
    frequency = [1e6, 1e7, 1e8][:points]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index + 1}\t{name_}\tvoltage-density" for index, (name_, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{frequency[point]:.15e}")
        lines += [f"\t{value[point]:.15e}" for _, value in vectors]
    if values is not None:
        lines = lines[:values]
    (HERE / name).write_text("\n".join(lines) + "\n")


def noise_cases():
    # gain from vctrl to the starve node 0.1; bias devices 3 and 4 nV, starve devices 5 and 12 nV
    # at the node, so 50 and 130 nV referred to vctrl; a tuning-pair part that must be left out
    gain = 0.1
    vectors = [
        ("inoise_spectrum", [200e-9, 200e-9, 200e-9]),
        ("onoise_n.xbias.n1", [3e-9] * 3),
        ("onoise_n.xbias.n1_1overf", [2e-9] * 3),
        ("onoise_n.xvco.n7", [4e-9] * 3),
        ("onoise_r.xvco.r4", [5e-9] * 3),
        ("onoise_n.xvco.n10", [12e-9] * 3),
        ("onoise_n.xvco.n14", [7e-9] * 3),
        ("onoise_spectrum", [200e-9 * gain] * 3),
    ]
    raw("ring_noise_good.raw", vectors)
    raw("ring_noise_no_starve.raw", [vector for vector in vectors if "r4" not in vector[0] and "n10" not in vector[0]])
    raw("ring_noise_truncated.raw", vectors, values=-4)


if __name__ == "__main__":
    sweep_case()
    noise_cases()
