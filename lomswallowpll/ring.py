import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lomswallowpll import spice
from lomswallowpll.overlap import (BandError, band_steps, covered_span, fine_range_percent, make_band,
                                  worst_overlap, write_bands)

DECK = "benches/ring.sp"
SWEEP_DECK = "benches/ring_sweep.sp"
NOISE_DECK = "benches/ring_noise.sp"
CODES = range(64)
HALVES = ((0, 31), (32, 63))
ANCHORS = ((0, 0), (63, 63))  # end bands alone, which predict every band's period
# each band of the one-transient sweep: a 20 ps band edge, SKIP predicted periods, then WINDOW
# predicted periods measured; 1/f is linear in the code within 2%, so WINDOW holds two edges
EDGE = 20e-12
SKIP = 0.8
WINDOW = 2.4
START = 0.8e-9  # the starve mirror settles about 0.6 ns after the ring's kick
CONTROL_STEP = 0.8e-9  # and after a vctrl step
ANCHOR_LIMIT = 0.5  # % between the sweep and the single-band runs at the end bands
PULL_LIMIT = 1.0  # % between the runs with and without pll_div; 4 ps steps alone give up to 0.2
REFERENCE = 250e6
DIVISORS = range(16, 25)
COVER_TARGET = 5e9  # centre of the 4.0 to 6.0 GHz range
NOISE_BAND = 12  # near the lock bands of N = 20 to 24 at tt
NOISE_POINTS = (1e6, 10e6, 100e6)
FILTER_RESISTOR = 8e3
BOLTZMANN = 1.380649e-23
# pll_vco devices and instances of the bias copy (replica, filter, bypass with its preset
# complement, and the degenerated copy); the tuning pair and the starve mirrors are the ring's own
BIAS_COPY = ("n1", "n2", "n3", "n4", "xcomplement", "n7", "r1", "r2", "r3")
STARVE = ("n8", "n9", "n10", "n11", "n12", "r4", "r5")


def lock_point(controls, frequencies, target):
    """Control voltage and Kv (Hz/V) where a band meets target, from a quadratic through its three points."""
    curve = numpy.polyfit(controls, frequencies, 2)
    grid = numpy.linspace(controls[0], controls[-1], 2001)
    values = numpy.polyval(curve, grid) - target
    crossings = numpy.nonzero(numpy.diff(numpy.sign(values)) > 0)[0]
    if values[0] == 0:
        crossings = numpy.array([0])
    if len(crossings) == 0:
        return None
    index = crossings[0]
    step = values[index + 1] - values[index]
    control = grid[index] - values[index] * (grid[index + 1] - grid[index]) / step
    return control, float(numpy.polyval(numpy.polyder(curve), control))


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, by name."""
    path = Path(path)
    if not path.exists():
        raise spice.BenchError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.BenchError(f"{path}: garbled raw file: {error}") from error
    if points < 2 or len(values) != count * points:
        raise spice.BenchError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    data = numpy.array(values).reshape(points, count)
    if not numpy.all(numpy.isfinite(data)):
        raise spice.BenchError(f"{path}: values not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def noise_split(vectors):
    """Noise at the starve node referred to vctrl (V/rtHz) by path: bias, starve and total."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise spice.BenchError(f"noise result has no {name}")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if numpy.any(gain <= 0):
        raise spice.BenchError("gain from vctrl to the starve node not positive")
    power = {"bias": 0.0, "starve": 0.0}
    found = {"bias": 0, "starve": 0}
    for name, value in vectors.items():
        parts = name.split(".")
        # one total a device: onoise_n.xvco.n7 or onoise_n.xvco.xcomplement.n1, without the _id,
        # _1overf ... parts
        if not name.startswith("onoise_") or len(parts) < 3 or "_" in parts[-1]:
            continue
        if parts[1] == "xbias" or (parts[1] == "xvco" and parts[2] in BIAS_COPY):
            path = "bias"
        elif parts[1] == "xvco" and parts[2] in STARVE:
            path = "starve"
        else:
            continue
        power[path] = power[path] + value ** 2
        found[path] += 1
    if found["bias"] == 0 or found["starve"] == 0:
        raise spice.BenchError(f"noise result lacks device totals: {found}")
    return {
        "frequency": vectors["frequency"],
        "bias": numpy.sqrt(power["bias"]) / gain,
        "starve": numpy.sqrt(power["starve"]) / gain,
        "total": vectors["inoise_spectrum"],
    }


def bias_noise(folder, corner, vmid):
    target = spice.prepare(Path(folder) / "noise", include_top=False)
    spice.run(NOISE_DECK, target, {"vctrl": f"{vmid:.6g}",
                                   **{f"b{bit}": (NOISE_BAND >> bit) & 1 for bit in range(6)}})
    split = noise_split(read_raw(target / "ring_noise.raw"))
    kelvin = corner["temp"] + 273.15
    split["filter"] = numpy.sqrt(4 * BOLTZMANN * kelvin * FILTER_RESISTOR * corner["rscale"])
    return split


def schedule(points, periods):
    """Segments (code, control index, start, measure from, end) of a one-transient sweep.

    points: (code, control index) in the order run; periods: for each control index, a function
    of the code giving the predicted period."""
    segments = []
    time = 0.0
    for position, (code, index) in enumerate(points):
        period = periods[index](code)
        lead = START if position == 0 else CONTROL_STEP if index != points[position - 1][1] else 0.0
        measure_from = time + EDGE + SKIP * period + lead
        end = measure_from + WINDOW * period
        segments.append((code, index, time, measure_from, end))
        time = end
    return segments


def pwl(name, plus, points):
    pairs = [f"{time:.6g} {value:.6g}" for time, value in points]
    lines = [f"{name} {plus} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def schedule_text(segments, controls, supply):
    """PWL sources for the band bits and vctrl, each level held through its segment."""
    sources = []
    for bit in range(6):
        points = []
        for code, _, start, _, _ in segments:
            level = supply * ((code >> bit) & 1)
            if points:
                points.append((start, points[-1][1]))
            points.append((start + EDGE if points else 0.0, level))
        sources.append(pwl(f"Vb{bit}", f"b{bit}_source", points))
    points = []
    for _, index, start, _, _ in segments:
        if not points or points[-1][1] != controls[index]:
            if points:
                points.append((start, points[-1][1]))
            points.append((start + EDGE if points else 0.0, controls[index]))
    sources.append(pwl("Vctrl", "vctrl", points))
    return "\n".join(sources) + "\n"


def rising_edges(time, value, level):
    above = value >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def read_sweep(path, segments, supply):
    """Frequency and ring power of each segment from the sweep's v(out) and i(Vring)."""
    path = Path(path)
    if not path.exists():
        raise spice.BenchError(f"{path}: no sweep waveform")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.BenchError(f"{path}: garbled sweep waveform: {error}") from error
    if data.shape[1] != 3 or len(data) < 100 or not numpy.all(numpy.isfinite(data)):
        raise spice.BenchError(f"{path}: garbled sweep waveform")
    time, out, current = data[:, 0], data[:, 1], data[:, 2]
    if time[-1] < segments[-1][4] * 0.999:
        raise spice.BenchError(f"{path}: sweep ends at {time[-1] * 1e9:.2f} ns, before its last band")
    edges = rising_edges(time, out, supply / 2)
    charge = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)))
    results = {}
    for code, index, _, measure_from, end in segments:
        inside = edges[(edges >= measure_from) & (edges <= end)]
        if len(inside) < 2:
            raise spice.BenchError(f"band {code}, control {index}: {len(inside)} edges in its window")
        span = inside[-1] - inside[0]
        average = (numpy.interp(inside[-1], time, charge) - numpy.interp(inside[0], time, charge)) / span
        results[f"f_{index}_{code}"] = (len(inside) - 1) / span
        results[f"p_{index}_{code}"] = -average * supply
    return results


def sweep_run(folder, points, controls, periods, supply, divider=0):
    """Bands and controls in one transient, on the periods predicted for them."""
    segments = schedule(points, periods)
    name = f"sweep_{points[0][0]}_{points[-1][0]}" + ("_divider" if divider else "")
    part = spice.prepare(Path(folder) / name, include_top=False)
    (part / "schedule.spice").write_text(schedule_text(segments, controls, supply))
    spice.run(SWEEP_DECK, part, {"stop": f"{segments[-1][4] + 20e-12:.6g}", "divider": divider})
    return read_sweep(part / "sweep.txt", segments, supply)


def predicted_periods(anchors, count):
    """1/f linear in the code between the end bands, for each control."""
    periods = []
    for index in range(count):
        first, last = 1 / anchors[f"f_{index}_0"], 1 / anchors[f"f_{index}_63"]
        periods.append(lambda code, first=first, last=last: first + (last - first) * code / 63)
    return periods


def sweep(folder, first, last):
    part = spice.prepare(Path(folder) / f"codes_{first}_{last}", include_top=False)
    return spice.run(DECK, part, {"first_code": first, "last_code": last})


def measure():
    corner = spice.corner()
    folder = Path(spice.environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)

    # SWEEP
    # the end bands alone first, which give vmid and predict every band's period; then the two
    # halves of the codes side by side, each in one transient, the loaded end bands and the noise run
    with ThreadPoolExecutor(max_workers=len(HALVES)) as pool:
        anchors = {}
        for part in [pool.submit(sweep, folder, first, last) for first, last in ANCHORS]:
            anchors.update(part.result())
        (vmid,) = spice.need(anchors, "vmid")
        controls = [0.2, vmid, corner["vdd"] - 0.2]
        keys = [f"f_{index}_{code}" for code in (0, 63) for index in range(3)]
        spice.need(anchors, *keys)
        periods = predicted_periods(anchors, len(controls))
        parts = [pool.submit(sweep_run, folder, [(code, index) for index in range(len(controls))
                                                 for code in range(first, last + 1)],
                             controls, periods, corner["vdd"]) for first, last in HALVES]
        # loaded: both end bands at vmid, then band 0 at the supply, the fastest the divider sees,
        # predicted no slower than band 0 at the top control
        check = pool.submit(sweep_run, folder, [(0, 0), (63, 0), (0, 1)], [vmid, corner["vdd"]],
                            [periods[1], periods[2]], corner["vdd"], 1)
        noise = pool.submit(bias_noise, folder, corner, corner["vdd"] / 2)
        results = {key: anchors[key] for key in ("vmid", "vmid_released") if key in anchors}
        for part in parts:
            results.update(part.result())
        loaded = check.result()
        noise = noise.result()

    # SWEEP AGAINST SINGLE BANDS
    anchor_error = max(100 * abs(results[key] / anchors[key] - 1) for key in keys)
    spice.figure("sweep_anchor_pct", anchor_error)
    if anchor_error > ANCHOR_LIMIT:
        raise spice.BenchError(f"the one-transient sweep reads the end bands {anchor_error:.2f}% off their own runs")

    # BAND TABLE
    (vmid,) = spice.need(results, "vmid")
    controls = [0.2, vmid, corner["vdd"] - 0.2]
    names = [f"f_{index}_{code}" for code in CODES for index in range(3)]
    spice.need(results, *names)
    table = {}
    for code in CODES:
        row = [results[f"f_{index}_{code}"] for index in range(3)]
        if min(row) <= 0:
            raise spice.BenchError(f"band {code}: frequency not positive: {row}")
        table[code] = row
    write_bands(folder / "bands.csv", [(code, *table[code]) for code in CODES])
    try:
        bands = [make_band(code, table[code][0], table[code][2]) for code in CODES]
    except BandError as error:
        raise spice.BenchError(f"ring gain not positive: {error}") from error

    # COVERAGE
    low, high = covered_span(bands, COVER_TARGET)
    worst = worst_overlap(bands)
    spice.figure("cover_low_ghz", low / 1e9)
    spice.figure("cover_high_ghz", high / 1e9)
    spice.figure("overlap_min_pct", worst.percent)
    spice.figure("overlap_min_band", worst.faster)
    room_low = min(100 * (mid - slow) / mid for slow, mid, _ in table.values())
    room_high = min(100 * (fast - mid) / mid for _, mid, fast in table.values())
    spice.figure("room_low_min_pct", room_low)
    spice.figure("room_high_min_pct", room_high)

    # FINE RANGE AGAINST THE BAND STEP
    # fine range at least twice the largest step plus 3%, room at least the largest step plus 1.5%
    step = max(band_steps([table[code][1] for code in CODES]))
    fine = min(fine_range_percent(band) for band in bands)
    spice.figure("band_step_max_pct", step)
    spice.figure("fine_min_pct", fine)
    spice.figure("fine_margin_pct", fine - (2 * step + 3))
    spice.figure("room_margin_pct", min(room_low, room_high) - (step + 1.5))
    spice.figure("vmid_v", vmid)
    (released,) = spice.need(results, "vmid_released")
    spice.figure("vmid_released_v", released)
    spice.figure("vmid_preset_shift_mv", 1e3 * (vmid - released))

    # LOCK POINTS
    # the band that meets N x 250 MHz nearest vmid, as the band search picks it
    gains = []
    missing = []
    for divisor in DIVISORS:
        target = divisor * REFERENCE
        best = None
        for code in CODES:
            point = lock_point(controls, table[code], target)
            if point and (best is None or abs(point[0] - vmid) < abs(best[1] - vmid)):
                best = (code, *point)
        if best is None:
            missing.append(divisor)
            continue
        code, control, gain = best
        gains.append(gain / target)
        spice.figure(f"band_n{divisor}", code)
        spice.figure(f"vctrl_n{divisor}", control)
        spice.figure(f"kvf_n{divisor}", gain / target)
        if divisor == max(DIVISORS):
            spice.figure(f"kv_n{divisor}_ghz_per_v", gain / 1e9)
            powers = [results.get(f"p_{index}_{code}") for index in range(3)]
            if None not in powers:
                spice.figure("ring_power_mw", 1e3 * float(numpy.interp(control, controls, powers)))
    if gains:
        spice.figure("kvf_spread", max(gains) / min(gains))
    # BIAS NOISE
    # referred to vctrl, against the loop filter resistor's own noise
    for point in NOISE_POINTS:
        label = f"{point / 1e6:.0f}mhz"
        spice.figure(f"bias_noise_{label}_nv", 1e9 * float(numpy.interp(point, noise["frequency"], noise["bias"])))
        spice.figure(f"starve_noise_{label}_nv", 1e9 * float(numpy.interp(point, noise["frequency"], noise["starve"])))
    above = noise["frequency"] >= NOISE_POINTS[0]
    spice.figure("bias_noise_max_nv", 1e9 * float(noise["bias"][above].max()))
    spice.figure("filter_resistor_noise_nv", 1e9 * float(noise["filter"]))

    # DIVIDER LOAD
    # the ceiling comes from the loaded run, the fastest clock the divider must count
    pull = max(100 * abs(loaded[f"f_0_{code}"] / results[f"f_1_{code}"] - 1) for code in (0, 63))
    spice.figure("divider_pull_pct", pull)
    spice.figure("ceiling_ghz", loaded["f_1_0"] / 1e9)
    if pull > PULL_LIMIT:
        raise spice.BenchError(f"pll_div on out moves the end bands by {pull:.2f}%")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    if missing:
        raise spice.BenchError("no band reaches N = " + ", ".join(str(n) for n in missing))


if __name__ == "__main__":
    spice.main_guard(measure)
