import math
import re
from pathlib import Path

import numpy
import pytest

from lomswallowpll import ring_noise
from lomswallowpll.spice import BenchError

CASES = Path(__file__).parent / "cases"
PERIOD = 165e-12
SUPPLY = 0.7


def known_isf(phase):
    return 0.8 * numpy.sin(phase + 2.0) + 0.3 * numpy.cos(2 * phase) + 0.05


def synthetic_ring(schedule, stop, charge, charge_max, step=1.3e-12):
    """Three ring nodes whose phase jumps at each kick by known_isf(phase) x charge / charge_max.

    Node n runs a third of a cycle behind node n - 1; the time step is uneven so that the crossing
    interpolation is tested as well.
    """
    generator = numpy.random.default_rng(7)
    time_s = numpy.cumsum(step * (0.6 + 0.8 * generator.random(int(1.2 * stop / step))))
    time_s = time_s[time_s < stop]
    omega = 2 * math.pi / PERIOD
    offset = numpy.zeros_like(time_s)
    expected = []
    phases = []
    for moment, node, scale in schedule:
        own = (omega * moment + offset[numpy.searchsorted(time_s, moment)] - node * 2 * math.pi / 3) % (2 * math.pi)
        jump = known_isf(own) * charge * scale / charge_max
        offset[time_s >= moment] += jump
        expected.append(jump)
        phases.append(own)
    nodes = []
    for node in range(3):
        angle = omega * time_s + offset - node * 2 * math.pi / 3
        nodes.append(SUPPLY / 2 * (1 + numpy.tanh(3 * numpy.sin(angle))))
    return time_s, nodes, numpy.array(expected), numpy.array(phases)


def extract(time_s, nodes, schedule):
    rising = [ring_noise.crossings(time_s, node, SUPPLY / 2, True) for node in nodes]
    falling = [ring_noise.crossings(time_s, node, SUPPLY / 2, False) for node in nodes]
    steps = ring_noise.phase_steps(rising + falling, schedule, PERIOD)
    phases = ring_noise.kick_phases(rising, schedule, PERIOD)
    return steps, phases


# IMPULSE SENSITIVITY

def test_phase_steps_recover_a_known_isf():
    schedule, stop = ring_noise.kick_schedule(PERIOD, first=20, other=3)
    charge, charge_max = 0.2e-15, 10e-15
    time_s, nodes, expected, phases = synthetic_ring(schedule, stop, charge, charge_max)
    steps, measured = extract(time_s, nodes, schedule)
    assert numpy.max(numpy.abs(steps - expected)) < 0.01 * numpy.max(numpy.abs(expected))
    wrapped = numpy.angle(numpy.exp(1j * (measured - phases)))
    assert numpy.max(numpy.abs(wrapped)) < 2e-3


def test_phase_advance_is_positive():
    schedule = [(20 * PERIOD, 0, 1)]
    time_s = numpy.linspace(0, 30 * PERIOD, 30 * 120)
    omega = 2 * math.pi / PERIOD
    advance = 0.02
    angle = omega * time_s + numpy.where(time_s >= schedule[0][0], advance, 0)
    nodes = [SUPPLY / 2 * (1 + numpy.tanh(3 * numpy.sin(angle - k * 2 * math.pi / 3))) for k in range(3)]
    steps, _ = extract(time_s, nodes, schedule)
    assert steps[0] == pytest.approx(advance, rel=5e-3)


def test_isf_figures_of_a_known_curve():
    phases = numpy.arange(64) * 2 * math.pi / 64
    charge_max = 10e-15
    sensitivity = known_isf(phases) / charge_max
    rms, dc = ring_noise.isf_figures(phases, sensitivity, charge_max)
    # rms over the cycle: 0.8^2 / 2 + 0.3^2 / 2 + 0.05^2
    assert rms == pytest.approx(math.sqrt(0.32 + 0.045 + 0.0025), rel=2e-3)
    assert dc == pytest.approx(0.05, abs=1e-3)


def test_kick_schedule_spreads_the_phases():
    schedule, stop = ring_noise.kick_schedule(PERIOD)
    first = sorted((moment / PERIOD) % 1 for moment, node, scale in schedule if node == 0 and scale == 1)
    gaps = numpy.diff(first + [first[0] + 1])
    assert max(gaps) < 2.5 / len(first)
    assert stop > schedule[-1][0] + PERIOD


def test_linearity_pair_lands_at_one_phase():
    reference = 3.1 * PERIOD
    phase = 2.5
    advance = 0.03
    schedule, stop = ring_noise.linearity_schedule(PERIOD, reference, phase, advance)
    (first, _, one), (second, _, two) = schedule
    assert (one, two) == (1, 2)
    assert ((first - reference) / PERIOD) % 1 == pytest.approx(phase / (2 * math.pi), abs=1e-9)
    # the second kick, on the advanced phase, comes advance / omega earlier than whole periods
    shifted = (second - reference) / PERIOD + advance / (2 * math.pi)
    assert shifted % 1 == pytest.approx(phase / (2 * math.pi), abs=1e-9)
    assert stop > second

def test_crossings_of_a_ramp():
    time_s = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 0.1, 0.3, 0.5, 0.7])
    assert ring_noise.crossings(time_s, values, 0.35, True)[0] == pytest.approx(2.25, abs=0.02)
    assert len(ring_noise.crossings(time_s, values, 0.35, False)) == 0


# PHASE NOISE RELATIONS

def test_white_noise_known_answer():
    # 0.5^2 x 1e-22 / (2 x (10 fC)^2 x (2 pi 1 MHz)^2) = 3.166e-9, -85.0 dBc/Hz
    value = ring_noise.white_phase_noise(0.5, 1e-22, 10e-15, 1e6)
    assert 10 * math.log10(value) == pytest.approx(-84.995, abs=0.01)


def test_flicker_uses_the_dc_value():
    value = ring_noise.flicker_phase_noise(0.1, 1e-22, 10e-15, 1e6)
    assert value == pytest.approx(ring_noise.white_phase_noise(0.1, 1e-22, 10e-15, 1e6))
    assert ring_noise.flicker_phase_noise(0.0, 1e-22, 10e-15, 1e6) == 0


def test_frequency_noise_is_single_sideband():
    # S_f = 1e6 Hz^2/Hz at 1 MHz: S_phi = 1e-6 rad^2/Hz, L = S_phi / 2 = -63.01 dBc/Hz
    value = ring_noise.frequency_noise_to_phase_noise(1e6, 1e6)
    assert 10 * math.log10(value) == pytest.approx(-63.0103, abs=1e-3)


def test_rms_jitter_of_a_flat_curve():
    offsets = numpy.array([1e4, 1e8])
    jitter = ring_noise.rms_jitter(numpy.array([-100.0, -100.0]), offsets, 6e9)
    assert jitter == pytest.approx(math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 6e9), rel=1e-9)


def test_node_sum_matches_hajimiri_for_a_white_source():
    frequency = numpy.logspace(3, 11, 25)
    sensitivity = numpy.full(8, 0.5 / 10e-15)
    white = numpy.full_like(frequency, 1e-22)
    spectra = [(frequency, {"n.one": (white, numpy.zeros_like(frequency))})] * 8
    phase, _ = ring_noise.ring_noise_sum(sensitivity, spectra, 6e9, [1e6])
    assert phase[0] / 2 == pytest.approx(ring_noise.white_phase_noise(0.5, 1e-22, 10e-15, 1e6), rel=1e-9)


def test_flicker_of_separate_devices_does_not_cancel():
    frequency = numpy.logspace(3, 11, 25)
    flicker = 1e-22 * 1e6 / frequency
    nothing = numpy.zeros_like(frequency)
    sensitivity = numpy.array([1.0, -1.0])
    # one device at each half of the cycle, against one device at both
    apart = [(frequency, {"a": (flicker, flicker), "b": (nothing, nothing)}),
             (frequency, {"a": (nothing, nothing), "b": (flicker, flicker)})]
    together = [(frequency, {"a": (flicker, flicker)}), (frequency, {"a": (flicker, flicker)})]
    separate, _ = ring_noise.ring_noise_sum(sensitivity, apart, 6e9, [1e6])
    shared, _ = ring_noise.ring_noise_sum(sensitivity, together, 6e9, [1e6])
    assert separate[0] == pytest.approx(2 * 0.25 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-6)
    assert shared[0] == pytest.approx(0, abs=1e-30)


# FROZEN CYCLE

def frozen_voltages(count=6):
    return numpy.column_stack([numpy.linspace(0, 0.6, count)] * 3)


def test_points_control_from_a_later_point():
    text = ring_noise.points_control(frozen_voltages(), ["n.xvco.n1"], ["r.xvco.r1"], every=4, first=3,
                                     skip_newton=True)
    lines = text.splitlines()
    assert lines[2] == "option noopiter"
    assert [line for line in lines if line.startswith("echo \"frozen")] == \
        ['echo "frozen point 3"', 'echo "frozen point 4"', 'echo "frozen point 5"']
    # plots count from this run's first analysis; point 4 keeps its absolute index
    assert "setplot noise1" in lines and "write current_3.raw" in text and "capacitance_4" in text
    assert "capacitance_0" not in text
    assert "noopiter" not in ring_noise.points_control(frozen_voltages(), ["n.xvco.n1"], ["r.xvco.r1"])


def noise_log(points, failed=None):
    lines = []
    for index in points:
        lines.append(f"frozen point {index}")
        if index % 4 == 0:
            lines.append(f"result capacitance_{index} = 4.0E-14")
        if index == failed:
            lines += ["NOISE operating point failed -", "Last Node Voltages"]
        lines.append("Using SPARSE 1.3 as Direct Linear Solver")
    return "\n".join(lines) + "\nError: The operating point could not be simulated successfully.\n"


def test_failed_point_and_the_results_before_it():
    log = noise_log(range(16), failed=14)
    assert ring_noise.failed_point(log) == 14
    assert ring_noise.point_results(log, 14) == {f"capacitance_{index}": 4e-14 for index in (0, 4, 8, 12)}
    assert ring_noise.failed_point(noise_log(range(16))) is None


def fake_noise_deck(monkeypatch, fails):
    """spice.run stand-in: fails the points in fails[start] for a run with that start."""
    runs = []

    def run(deck, folder, params=None, timeout=None, name=None):
        control = (Path(folder) / "ring_points.spice").read_text()
        points = [int(word) for word in re.findall(r"frozen point (\d+)", control)]
        skip = "option noopiter" in control
        runs.append((points[0], skip))
        failed = next((point for point in points if point in fails[skip]), None)
        shown = [point for point in points if failed is None or point <= failed]
        (Path(folder) / name).with_suffix(".log").write_text(noise_log(shown, failed))
        if failed is not None:
            raise BenchError(f"{name}: Error: Transient op failed")
        return {f"capacitance_{point}": 4e-14 for point in points if point % 4 == 0}

    monkeypatch.setattr(ring_noise.spice, "run", run)
    return runs


def test_failed_point_runs_again_with_the_other_start(monkeypatch, tmp_path):
    runs = fake_noise_deck(monkeypatch, {False: {14}, True: {15}})
    results, rerun = ring_noise.frozen_noise(tmp_path, 0.32, frozen_voltages(16), ["n.xvco.n1"], ["r.xvco.r1"])
    assert runs == [(0, False), (14, True), (15, False)]
    assert rerun == [14, 15]
    assert set(results) == {f"capacitance_{index}" for index in (0, 4, 8, 12)}
    assert (tmp_path / "ring_cycle_noise_from_14.log").exists()


def test_point_that_fails_both_ways_stops_the_bench(monkeypatch, tmp_path):
    fake_noise_deck(monkeypatch, {False: {14}, True: {14}})
    with pytest.raises(BenchError, match="frozen point 14"):
        ring_noise.frozen_noise(tmp_path, 0.32, frozen_voltages(16), ["n.xvco.n1"], ["r.xvco.r1"])


# FILES THAT MUST FAIL

def test_waveform_missing():
    with pytest.raises(BenchError):
        ring_noise.read_columns(CASES / "ring_noise_absent.txt", 10)


@pytest.mark.parametrize("name", ["ring_waves_garbled.txt", "ring_waves_short_row.txt",
                                  "ring_waves_time_back.txt", "ring_waves_empty.txt"])
def test_waveform_garbled(name):
    with pytest.raises(BenchError):
        ring_noise.read_columns(CASES / name, 10)


def test_raw_reads_a_good_file():
    plots = ring_noise.read_raw(CASES / "ring_cycle_noise_good.raw")
    frequency, found = ring_noise.device_spectra(plots[-1][1], {"xvco.n8": "n.xvco.n8"}, ["xvco.n8"])
    assert list(frequency) == [1e3, 1e6]
    total, flicker = found["xvco.n8"]
    assert total[0] == pytest.approx(4e-28)
    assert flicker[1] == pytest.approx(1e-32)


@pytest.mark.parametrize("name", ["ring_cycle_noise_truncated.raw", "ring_cycle_noise_garbled.raw",
                                  "ring_cycle_noise_no_header.raw", "ring_cycle_noise_absent.raw"])
def test_raw_garbled(name):
    with pytest.raises(BenchError):
        ring_noise.read_raw(CASES / name)


def test_device_without_noise_vector_fails():
    plots = ring_noise.read_raw(CASES / "ring_cycle_noise_good.raw")
    with pytest.raises(BenchError):
        ring_noise.device_spectra(plots[-1][1], {"xvco.n9": "n.xvco.n9"}, ["xvco.n9"])


def test_kick_without_crossings_fails():
    schedule = [(20 * PERIOD, 0, 1)]
    time_s = numpy.linspace(0, 30 * PERIOD, 3000)
    flat = [numpy.zeros_like(time_s)] * 3
    with pytest.raises(BenchError):
        extract(time_s, flat, schedule)


def test_negative_phase_noise_fails():
    with pytest.raises(BenchError):
        ring_noise.decibels(numpy.array([1e-9, 0.0]))


# NETLIST

def test_classes_of_a_ring_behind_a_filtered_bias():
    cells = ring_noise.subcircuits((CASES / "ring_classify.sp").read_text())
    classes = ring_noise.classify(cells)
    assert classes["gates"] == ["starve_n", "starve_p"]
    stages = {f"xvco.n{number}" for number in (9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21)}
    assert classes["ring"] == stages
    # the filter, its source and its bypass are reached through the fixed starve device's gate
    mirror = {f"xvco.n{number}" for number in range(1, 9)} | {"xvco.r1", "xvco.r2"}
    assert classes["bias"] == mirror | {"xbias.n1", "xbias.n2", "xbias.r1"}
    # the buffer on ring1 is in neither
    assert not {"xvco.n22", "xvco.n23", "xvco.n24", "xvco.n25"} & (classes["ring"] | classes["bias"])


def test_classes_through_the_ring_stage_and_bank_bit_instances():
    cells = ring_noise.subcircuits((CASES / "ring_classify_hierarchy.sp").read_text())
    classes = ring_noise.classify(cells)
    assert classes["gates"] == ["starve_n", "starve_p"]
    stages = {f"xvco.xstage{stage}.{device}" for stage in (1, 2, 3)
              for device in ("n1", "n2", "n3", "n4", "n5", "n6", "xbit0.n1")}
    # the power-down gates are digital, not starve gates
    assert classes["ring"] == stages | {"xvco.n10"}
    # the preset complement drives the bypass, so it is reached through the bypass gate
    mirror = {f"xvco.n{number}" for number in range(1, 10)} | {"xvco.r1", "xvco.r2"} \
        | {"xvco.xcomplement.n1", "xvco.xcomplement.n2"}
    bias = {"xbias.n1", "xbias.n2", "xbias.r1", "xbias.xcomplement.n1", "xbias.xcomplement.n2"}
    assert classes["bias"] == mirror | bias
    assert not {"xvco.xbuffer.n1", "xvco.xdriver.n1"} & (classes["ring"] | classes["bias"])


def test_instance_with_missing_nets_fails():
    text = (CASES / "ring_classify_hierarchy.sp").read_text().replace(
        "xstage2 ring1 ring2 starve_p", "xstage2 ring1 ring2")
    with pytest.raises(BenchError):
        ring_noise.classify(ring_noise.subcircuits(text))


def test_instances_tie_the_band_preset_and_power_down():
    cells = ring_noise.subcircuits((CASES / "ring_classify.sp").read_text())
    text = ring_noise.instances(cells, 1, ["starve_n", "starve_p"])
    assert "xbias vdd vss low nbias pbias vmid low pll_bias" in text
    assert "xvco vdd vss vctrl high nbias pbias low out low pll_vco" in text
    assert "Eprobe2 gate_probe2 0 xvco.starve_p 0 1" in text
    with pytest.raises(BenchError):
        ring_noise.instances(cells, 64, ["starve_n"])


def test_ring_without_its_nodes_fails():
    text = (CASES / "ring_classify.sp").read_text().replace("ring3", "node3")
    with pytest.raises(BenchError):
        ring_noise.classify(ring_noise.subcircuits(text))


def test_settled_period_extrapolates_a_geometric_approach():
    final = 165e-12
    periods = final - 2e-12 * 0.6 ** numpy.arange(8)
    assert ring_noise.settled_period(periods) == pytest.approx(final, rel=1e-9)
    assert ring_noise.settled_period(numpy.full(4, final)) == final
