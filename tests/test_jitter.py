import math
from pathlib import Path

import numpy as np
import pytest

from lomswallowpll import jitter, model

CASES = Path(__file__).parent / "cases"
CARRIER = 6e9

# flat -100 dBc/Hz over 10 kHz to 100 MHz: phase variance 2e-10 (1e8 - 1e4) rad^2
FLAT_PS = 1e12 * math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
# -110 dBc/Hz at 1 MHz falling 20 dB a decade: 10^(L/10) = 10 / f^2, variance 2 x 10 (1e-4 - 1e-8)
SLOPE_PS = 1e12 * math.sqrt(20 * (1e-4 - 1e-8)) / (2 * math.pi * CARRIER)


def loop():
    return model.LoopParameters(pump_a=52.5e-6, resistor_ohm=8e3, c1_farad=8e-12, c2_farad=181e-15,
                                ring_hz_per_v=2.9e9, divisor=24)


# INTEGRATOR


def test_flat_known_answer():
    assert FLAT_PS == pytest.approx(3.7512, abs=1e-4)
    offsets = [1e4, 1e5, 1e6, 1e7, 1e8]
    value = 1e12 * jitter.rms_jitter_s(offsets, [-100] * 5, CARRIER)
    assert value == pytest.approx(FLAT_PS, rel=1e-9)


def test_slope_known_answer_between_decades():
    # decade points only: a linear trapezoid would read 2.2 times high
    offsets = np.logspace(3, 9, 7)
    levels = -110 - 20 * np.log10(offsets / 1e6)
    value = 1e12 * jitter.rms_jitter_s(offsets, levels, CARRIER)
    assert SLOPE_PS == pytest.approx(1.18622, abs=1e-5)
    assert value == pytest.approx(SLOPE_PS, rel=1e-9)


def test_band_edges_inside_segments():
    offsets = [3e3, 3e5, 3e8]
    assert 1e12 * jitter.rms_jitter_s(offsets, [-100] * 3, CARRIER) == pytest.approx(FLAT_PS, rel=1e-9)
    half = jitter.rms_jitter_s([1e4, 1e8], [-100, -100], CARRIER, band=(1e4, 5e7))
    assert 1e12 * half == pytest.approx(FLAT_PS * math.sqrt((5e7 - 1e4) / (1e8 - 1e4)), rel=1e-9)


def test_one_over_f_segment():
    # 10 dB a decade: 10^(L/10) = 1e-6 / f, variance 2e-6 ln(1e4)
    offsets = [1e4, 1e8]
    levels = [-100, -140]
    expected = math.sqrt(2e-6 * math.log(1e4)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter_s(offsets, levels, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_carrier_scales_jitter():
    offsets = [1e4, 1e8]
    at_six = jitter.rms_jitter_s(offsets, [-100, -100], 6e9)
    at_three = jitter.rms_jitter_s(offsets, [-100, -100], 3e9)
    assert at_three == pytest.approx(2 * at_six, rel=1e-12)


def test_files_known_answers():
    assert 1e12 * jitter.file_jitter_s(CASES / "jitter_flat.csv") == pytest.approx(FLAT_PS, rel=1e-9)
    assert 1e12 * jitter.file_jitter_s(CASES / "jitter_slope.csv") == pytest.approx(SLOPE_PS, rel=1e-9)
    offsets, columns = jitter.read_spectra(CASES / "jitter_sources.csv")
    assert list(columns) == ["ring", "pump", "total"]
    ring = jitter.file_jitter_s(CASES / "jitter_sources.csv", "ring")
    pump = jitter.file_jitter_s(CASES / "jitter_sources.csv", "pump")
    total = jitter.file_jitter_s(CASES / "jitter_sources.csv", "total")
    assert 1e12 * ring == pytest.approx(FLAT_PS, rel=1e-9)
    assert pump == pytest.approx(ring / math.sqrt(10), rel=1e-9)
    assert total == pytest.approx(math.hypot(ring, pump), rel=1e-6)


def test_missing_column():
    with pytest.raises(jitter.JitterError, match="no column bias"):
        jitter.file_jitter_s(CASES / "jitter_sources.csv", "bias")


# WORST OF SEVERAL


def test_worst_in_both_orders():
    quiet = CASES / "jitter_corner_quiet.csv"
    noisy = CASES / "jitter_corner_noisy.csv"
    for paths in ([quiet, noisy], [noisy, quiet]):
        name, value = jitter.worst_file(paths)
        assert name == str(noisy)
        assert 1e12 * value == pytest.approx(FLAT_PS, rel=1e-9)
    for order in (("ss", "ff"), ("ff", "ss")):
        values = {"ss": 2.5, "ff": 1.5}
        assert jitter.worst({key: values[key] for key in order}) == ("ss", 2.5)


def test_worst_rejects_nan_and_empty():
    with pytest.raises(jitter.JitterError):
        jitter.worst({})
    with pytest.raises(jitter.JitterError, match="tt"):
        jitter.worst({"ss": 2.0, "tt": float("nan")})


# BAD INPUTS


@pytest.mark.parametrize("name, message", [
    ("jitter_missing.csv", "no such spectrum file"),
    ("jitter_empty.csv", "empty"),
    ("jitter_garbled.csv", "line 3 is not numbers"),
    ("jitter_short_row.csv", "line 3 has 2 fields"),
    ("jitter_decreasing.csv", "strictly increasing"),
    ("jitter_narrow.csv", "do not cover the band"),
    ("jitter_nan.csv", "NaN"),
    ("jitter_no_offset.csv", "offset_hz"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(jitter.JitterError, match=message):
        jitter.file_jitter_s(CASES / name)


@pytest.mark.parametrize("offsets, levels, message", [
    ([1e4, 1e8], [-100, float("nan")], "NaN"),
    ([1e8, 1e4], [-100, -100], "strictly increasing"),
    ([1e4, 1e4, 1e8], [-100, -100, -100], "strictly increasing"),
    ([2e4, 1e8], [-100, -100], "do not cover"),
    ([1e4, 5e7], [-100, -100], "do not cover"),
    ([1e4], [-100], "two points"),
    ([1e4, 1e8], [-100], "shape"),
])
def test_bad_arrays_fail(offsets, levels, message):
    with pytest.raises(jitter.JitterError, match=message):
        jitter.rms_jitter_s(offsets, levels, CARRIER)


# LOOP TRANSFER


def test_reference_through_low_pass():
    offsets = np.array([1e3, 1e4, 1e9])
    spectra = jitter.combine(loop(), offsets, {"reference": jitter.reference_input_density(offsets)}, {})
    # N^2 inside the loop bandwidth, filtered far outside it
    assert spectra["reference"][0] == pytest.approx(-150 + 20 * math.log10(24), abs=0.05)
    assert spectra["reference"][2] < -150 + 20 * math.log10(24) - 40
    assert spectra["total"] == pytest.approx(spectra["reference"])


def test_ring_through_high_pass():
    offsets = np.array([1e4, 1e9])
    level = np.array([-60.0, -150.0])
    spectra = jitter.combine(loop(), offsets, {}, {"ring": level})
    assert spectra["ring"][1] == pytest.approx(-150, abs=0.5)
    assert spectra["ring"][0] < -60 - 40


def test_sources_add_in_power():
    offsets = np.array([1e4, 1e6, 1e8])
    inputs = {"reference": jitter.reference_input_density(offsets),
              "divider": jitter.reference_input_density(offsets)}
    spectra = jitter.combine(loop(), offsets, inputs, {})
    assert spectra["total"] == pytest.approx(spectra["reference"] + 10 * math.log10(2), abs=1e-9)


def test_resistor_current_far_above_zero():
    # above 1 / (2 pi R C1) the resistor acts as a current noise 4kT/R
    current_scale = (loop().pump_a / (2 * math.pi)) ** 2
    density = jitter.resistor_input_density(loop(), np.array([1e9]), 300.0)[0] * current_scale
    assert density == pytest.approx(4 * jitter.BOLTZMANN * 300.0 / 8e3, rel=1e-3)
    low = jitter.resistor_input_density(loop(), np.array([1e3]), 300.0)[0] * current_scale
    assert low < density / 1e4


def test_pump_referred_through_detector_gain():
    density = jitter.pump_input_density(loop(), np.array([1e-24]))[0]
    assert density == pytest.approx(1e-24 / (52.5e-6 / (2 * math.pi)) ** 2, rel=1e-12)


def test_edge_density_integrates_to_edge_variance():
    offsets = np.array([1e4, 1e8])
    density = jitter.edge_input_density(offsets, 1e-12, 250e6)
    # one-sided over 0 to half the reference rate holds the whole variance
    assert density[0] * 125e6 == pytest.approx((2 * math.pi * 250e6 * 1e-12) ** 2, rel=1e-12)


def test_stand_in_ring_estimate_to_figures():
    offsets = jitter.GRID_HZ
    ring = {"ring": -100 - 20 * np.log10(offsets / 1e6), "bias": -110 - 20 * np.log10(offsets / 1e6)}
    inputs = {"reference": jitter.reference_input_density(offsets)}
    spectra = jitter.combine(loop(), offsets, inputs, ring)
    figures = jitter.jitter_figures(offsets, spectra)
    assert set(figures) == {"jitter_ps", "jitter_ring_ps", "jitter_bias_ps", "jitter_reference_ps"}
    parts = math.sqrt(sum(figures[name] ** 2 for name in figures if name != "jitter_ps"))
    assert figures["jitter_ps"] == pytest.approx(parts, rel=1e-3)
    assert figures["jitter_ring_ps"] == pytest.approx(figures["jitter_bias_ps"] * math.sqrt(10), rel=1e-6)


# LOCK STATE


def test_on_fractions_of_overlapping_pulses():
    results = {"up_rise": 19.000e-9, "up_fall": 19.070e-9, "down_rise": 19.002e-9, "down_fall": 19.070e-9}
    fractions = jitter.on_fractions(results)
    assert fractions["both"] == pytest.approx(68e-12 * 250e6)
    assert fractions["up"] == pytest.approx(2e-12 * 250e6)
    assert fractions["down"] == pytest.approx(0, abs=1e-12)
    assert sum(fractions.values()) == pytest.approx(1)


def test_on_fractions_reject_missing_and_apart():
    with pytest.raises(jitter.spice.BenchError, match="down_fall"):
        jitter.on_fractions({"up_rise": 0, "up_fall": 7e-11, "down_rise": 0})
    apart = {"up_rise": 19.0e-9, "up_fall": 19.07e-9, "down_rise": 19.1e-9, "down_fall": 19.17e-9}
    with pytest.raises(jitter.spice.BenchError, match="overlap"):
        jitter.on_fractions(apart)


def test_divider_edge_known_answer():
    # 1 fF at 100 uA to 0.35 V takes 3.5 ps; 1e-24 A^2/Hz over it is a charge variance of 1.75e-36 C^2
    results = {"edge_current": 100e-6, "susceptance": -2 * math.pi * 1e9 * 1e-15, "noise_density": 1e-12}
    edge, capacitance, _ = jitter.divider_edge_jitter(results, 0.7)
    assert capacitance == pytest.approx(1e-15)
    stage = math.sqrt(1e-24 * 3.5e-12 / 2) / 100e-6
    assert edge == pytest.approx(stage * math.sqrt(jitter.DIVIDER_PATH_STAGES), rel=1e-9)


def test_pump_density_weighted_by_state():
    fractions = {"off": 0.97, "up": 0.005, "down": 0.005, "both": 0.02}
    offsets = np.array([1e4, 1e6, 1e8])
    density = jitter.pump_current_density(CASES / "jitter_pump_noise", fractions, offsets)
    expected = 0.97 * 1e-30 + 0.005 * 4e-22 + 0.005 * 1e-22 + 0.02 * 9e-22
    assert density == pytest.approx(np.full(3, expected), rel=1e-9)


def test_pump_density_missing_and_garbled():
    fractions = {"off": 1.0, "up": 0.0, "down": 0.0, "both": 0.0}
    with pytest.raises(jitter.spice.BenchError, match="no noise spectrum"):
        jitter.pump_current_density(CASES / "jitter_no_such_folder", fractions, np.array([1e4]))
    with pytest.raises(jitter.spice.BenchError, match="garbled"):
        jitter.pump_current_density(CASES / "jitter_pump_noise_garbled", fractions, np.array([1e4]))


# DETECTOR

def stage_results(current=50e-6, susceptance=2 * math.pi * 1e9 * 1e-15, density=2e-12):
    results = {}
    for index in range(len(jitter.DETECTOR_STAGES)):
        results[f"edge_current_{index}"] = current
        results[f"susceptance_{index}"] = susceptance
        results[f"noise_density_{index}"] = density
    return results


def test_detector_stage_jitter_and_the_shared_reset_path():
    vdd = 0.7
    stage, capacitance = jitter.stage_jitter(-50e-6, 2 * math.pi * 1e9 * 1e-15, 2e-12, vdd)
    duration = 1e-15 * vdd / 2 / 50e-6
    assert capacitance == pytest.approx(1e-15)
    assert stage == pytest.approx(math.sqrt(4e-24 * duration / (2 * 2.5e-9)))
    paths = [stage[1] for stage in jitter.DETECTOR_STAGES]
    separate = sum(1 for path in paths if path != "common")
    total, by_stage = jitter.detector_edge_jitter(stage_results(), vdd, 0.0)
    assert total == pytest.approx(stage * math.sqrt(separate))
    # the shared reset path enters only through the pump's mismatch
    matched, _ = jitter.detector_edge_jitter(stage_results(), vdd, 1.0)
    assert matched == pytest.approx(stage * math.sqrt(len(paths)))
    assert set(by_stage) == {stage[0] for stage in jitter.DETECTOR_STAGES}


def test_detector_stage_with_no_edge_current_fails():
    with pytest.raises(jitter.spice.BenchError, match="no edge"):
        jitter.detector_edge_jitter(stage_results(current=1e-9), 0.7, 0.0)
    results = stage_results()
    del results["noise_density_3"]
    with pytest.raises(jitter.spice.BenchError):
        jitter.detector_edge_jitter(results, 0.7, 0.0)


def test_detector_deck_holds_each_stage_once():
    text = jitter.detector_stages_text(jitter.DETECTOR_STAGES[2:3], 2)
    assert "xd2 vdd vss ref_2 fb_2 preset_2 up_2 up_b_2 dn_2 dn_b_2 lock_window_2 lock_window_wide_2 pll_pfd" in text
    assert "vsense2 up_b_2 hold2 0" in text
    # a drive stage brings its pump, which its own outputs steer
    assert "xpump2 vdd vss up_2 up_b_2 dn_2 dn_b_2" in text
    assert "vlevel2_early xd2.early 0 {1*vdd}" in text and "vlevel2_fb fb_2 0 {0*vdd}" in text
    assert text.count("noise v(sense2) vhold2") == 1 and "sense3" not in text


def test_pulse_fractions_from_a_lock_run(tmp_path):
    time = np.linspace(0, 8e-9, 8001)
    up = np.where((time > 5.00e-9) & (time < 5.06e-9), 0.7, 0.0)
    down = np.where((time > 5.01e-9) & (time < 5.065e-9), 0.7, 0.0)
    path = tmp_path / "pulses.txt"
    np.savetxt(path, np.column_stack([time, up, time, down]))
    fractions = jitter.pulse_fractions(path)
    assert fractions["both"] * 4e-9 == pytest.approx(50e-12, abs=2e-12)
    assert fractions["up"] * 4e-9 == pytest.approx(10e-12, abs=2e-12)
    assert sum(fractions.values()) == pytest.approx(1.0)
    np.savetxt(path, np.column_stack([time, up, time, np.zeros_like(time)]))
    with pytest.raises(jitter.spice.BenchError, match="no down pulse"):
        jitter.pulse_fractions(path)
