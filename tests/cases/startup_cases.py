"""Writes the start-up and release waveforms of tests/test_startup.py; rerun after changing a case."""

from pathlib import Path

import numpy

HERE = Path(__file__).parent
STEP = 100e-12
RING = 1e9  # slow ring, so that 100 ps steps resolve its edges


def ring(time, frequency):
    return 0.35 + 0.35 * numpy.sin(2 * numpy.pi * frequency * time)


def settling(time, start, final, at):
    """start before at, final from at on."""
    return numpy.where(time < at, start, final)


def start_case(name, nbias_at, starve_at, stop=150e-9, nbias_final=0.324, running=True):
    time = numpy.arange(0, stop + STEP / 2, STEP)
    supply = numpy.minimum(time / 20e-9, 1) * 0.7
    nbias = settling(time, 0.2, nbias_final, nbias_at)
    pbias = settling(time, 0.6, 0.297, 30e-9)
    vmid = settling(time, 0.2, 0.350, 25e-9)
    starve = settling(time, 0.33, 0.30, starve_at) + 0.02 * numpy.sin(2 * numpy.pi * RING * time)
    bias_ring = settling(time, 0.4, 0.56, starve_at)
    out = ring(time, RING) if running else numpy.zeros_like(time)
    columns = [time, nbias, pbias, vmid, supply, starve, bias_ring, out]
    numpy.savetxt(HERE / name, numpy.column_stack(columns), fmt="%.6e")


def release_case(name, before, after, stop=30e-9, release=10e-9):
    time = numpy.arange(0, stop + STEP / 4, STEP / 2)
    phase = numpy.where(time < release, before * time, before * release + after * (time - release))
    out = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * phase)
    bias_ring = numpy.where(time < release, 0.560, 0.559)
    starve = numpy.full_like(time, 0.30)
    numpy.savetxt(HERE / name, numpy.column_stack([time, out, bias_ring, starve]), fmt="%.6e")


if __name__ == "__main__":
    start_case("startup_starve_last.txt", nbias_at=50e-9, starve_at=80e-9)
    start_case("startup_nbias_last.txt", nbias_at=90e-9, starve_at=40e-9)
    start_case("startup_stuck.txt", nbias_at=50e-9, starve_at=80e-9, nbias_final=0.0)
    start_case("startup_ring_stopped.txt", nbias_at=50e-9, starve_at=80e-9, running=False)
    start_case("startup_short.txt", nbias_at=30e-9, starve_at=40e-9, stop=60e-9)
    release_case("release_faster.txt", 1.00e9, 1.01e9)
    release_case("release_slower.txt", 1.00e9, 0.98e9)
    release_case("release_settled.txt", 1.02e9, 1.02e9)
    rows = (HERE / "startup_starve_last.txt").read_text().splitlines()[:800]
    rows[400] = rows[400].replace(rows[400].split()[5], "0.3O1", 1)
    (HERE / "startup_garbled.txt").write_text("\n".join(rows) + "\n")
    rows = (HERE / "startup_starve_last.txt").read_text().splitlines()
    rows[-1] = " ".join(rows[-1].split()[:5])
    (HERE / "startup_truncated.txt").write_text("\n".join(rows) + "\n")
