"""Datasheet plots from the run folders of the ring, loop, pump and model benches."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from lomswallowpll.overlap import BandError, read_bands
from lomswallowpll.pump import LOCK_PERIODS as SPUR_PERIODS
from lomswallowpll.registers import PUMP_CODES, REFERENCE_HZ
from lomswallowpll.spur import HARMONICS, SpurError, read_waveform, ripple, sideband_dbc

CORNERS = ("tt", "ss", "ff")
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SPUR_LIMIT_DBC = -35.0  # the specification's reference spur
SPUR_FLOOR_DBC = -140.0


def read_table(path, columns):
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns} numeric columns and at least two rows")
    return data


def middle_frequencies(path, codes):
    """f_mid of each code from the ring bench's bands.csv (Hz)."""
    with Path(path).open(newline="") as handle:
        records = {row.get("band"): row.get("f_mid") for row in csv.DictReader(handle)}
    try:
        values = [float(records[str(code)]) for code in codes]
    except (KeyError, TypeError, ValueError) as error:
        raise BandError(f"{path}: f_mid missing or not a number") from error
    if not np.all(np.isfinite(values)):
        raise BandError(f"{path}: f_mid not finite")
    return np.array(values)


def tuning_corners(template, corners, image, title):
    """Each corner's bands in one plot: the span from vctrl = 0.2 V to vdd - 0.2 V, and vmid.

    template names each corner's bands.csv, with {corner} in place of the corner's name.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    if "{corner}" not in template:
        raise ValueError(f"{template}: no {{corner}} in the path of the band tables")
    curves = []
    for corner in corners:
        path = template.format(corner=corner)
        bands = read_bands(path)
        codes = [band.code for band in bands]
        curves.append((corner, codes, bands, middle_frequencies(path, codes)))

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.axhspan(4.0, 6.0, color="0.92", zorder=0)
    for corner, codes, bands, middle in curves:
        colour = CORNER_COLOURS.get(corner, "0.3")
        axes.fill_between(codes, [band.low / 1e9 for band in bands], [band.high / 1e9 for band in bands],
                          color=colour, alpha=0.25, linewidth=0, label=f"{corner}, vctrl 0.2 V to vdd - 0.2 V")
        axes.plot(codes, middle / 1e9, color=colour, linewidth=1.0, label=f"{corner}, vctrl = vmid")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image)
    pyplot.close(figure)
    return Path(image)


def lock_transient(folder, image, title):
    """Phase error and model at each reference edge, vctrl, and vctrl over 10 ns around the release
    in the transistor run, from a loop run folder.

    A split-form folder holds the settling run in lock.csv and the ten-cycle transistor run in
    ten_cycles.csv; a whole-form folder holds the whole transistor run in lock.csv alone."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    lock = read_table(Path(folder) / "lock.csv", 4)
    start = read_table(Path(folder) / "start.csv", 3)
    split = (Path(folder) / "ten_cycles.csv").exists()
    ten = read_table(Path(folder) / "ten_cycles.csv", 4) if split else None
    label = "settling run (ring and divider fitted)" if split else "whole transistor run"
    times = lock[:, 0] * 1e9
    figure, (error_axes, control_axes, start_axes) = pyplot.subplots(
        3, 1, figsize=(7, 7.5), dpi=100, gridspec_kw={"height_ratios": [3, 2, 2]})
    error_axes.plot(times, lock[:, 1] * 1e12, marker=".", markersize=4, linewidth=0.8, label=label)
    error_axes.plot(times, lock[:, 2] * 1e12, marker="x", markersize=3, linewidth=0.8,
                    label="model from the same start")
    if split:
        error_axes.plot(ten[:, 0] * 1e9, ten[:, 1] * 1e12, marker="o", markersize=4, linewidth=0,
                        fillstyle="none", label="ten-cycle run (transistors)")
    error_axes.axhspan(-10, 10, color="0.9", zorder=0)
    error_axes.set_ylabel("phase error (ps)")
    error_axes.set_title(title, fontsize=10)
    error_axes.grid(True, linewidth=0.3)
    error_axes.legend(fontsize=8)
    control_axes.plot(times, lock[:, 3] * 1e3, marker=".", markersize=3, linewidth=0.8, label=label)
    if split:
        control_axes.plot(ten[:, 0] * 1e9, ten[:, 3] * 1e3, marker="o", markersize=4, linewidth=0,
                          fillstyle="none", label="ten-cycle run (transistors)")
        control_axes.legend(fontsize=7)
    control_axes.set_ylabel("vctrl at ref. edges (mV)")
    control_axes.set_xlabel("time from the first reference edge (ns)")
    control_axes.grid(True, linewidth=0.3)

    # vctrl around the preset release
    start_axes.plot(start[:, 0] * 1e9, start[:, 1] * 1e3, linewidth=0.8, label="vctrl")
    released = start[:, 2] < start[:, 2].max() / 2
    if released.any():
        start_axes.axvline(start[np.argmax(released), 0] * 1e9, color="0.5", linewidth=0.6, linestyle=":",
                           label="preset released")
    start_axes.axvline(0, color="0.5", linewidth=0.6, linestyle="--", label="first reference edge")
    start_axes.set_ylabel("vctrl (mV)")
    run = "ten-cycle" if split else "whole"
    start_axes.set_xlabel(f"time from the first reference edge (ns), {run} transistor run")
    start_axes.grid(True, linewidth=0.3)
    start_axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image)
    pyplot.close(figure)
    return Path(image)


def bench_figures(path):
    """name = value lines that a bench printed, as numbers."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such bench log")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                continue
    return values


def spur_spectrum(folder, image, title):
    """The worst reference spur of a pump bench run: the control ripple over the lock run's last
    two periods, and the sideband of each reference harmonic against the specification's limit.

    The worst N and seed and the ring gain come from the figures in the run's command.log; the
    lock run is the one the offset search kept (the last of its runs), as in the bench."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    figures = bench_figures(folder / "command.log")
    try:
        divisor = int(figures["spur_worst_n"])
        seed = int(figures["spur_worst_seed"])
        gain = figures[f"kv_n{divisor}_ghz_per_v"] * 1e9
        level = figures["spur_dbc"]
    except KeyError as error:
        raise ValueError(f"{folder / 'command.log'}: figure {error} missing") from error
    if divisor not in PUMP_CODES:
        raise ValueError(f"{folder}: worst N {divisor} outside the register table")
    prefix = f"lock_code{PUMP_CODES[divisor]}_seed{seed}_run"
    runs = [path for path in folder.glob(prefix + "*") if path.name[len(prefix):].isdigit()]
    if not runs:
        raise ValueError(f"{folder}: no lock run {prefix}N")
    run = max(runs, key=lambda path: int(path.name[len(prefix):]))
    try:
        time, value = read_waveform(run / "vctrl.txt")
        amplitudes = ripple(time, value, REFERENCE_HZ, SPUR_PERIODS)
    except SpurError as error:
        raise ValueError(str(error)) from error
    levels = [sideband_dbc(amplitudes[harmonic], harmonic, gain, REFERENCE_HZ) for harmonic in HARMONICS]
    total = 10 * np.log10(sum(10 ** (entry / 10) for entry in levels))
    if abs(total - level) > 0.05:
        raise ValueError(f"{run.name}: spur {total:.2f} dBc, where the bench printed {level:.2f} dBc")

    # the window the bench reads, with its end-to-end drift removed
    start = time[-1] - SPUR_PERIODS / REFERENCE_HZ
    window = time >= start
    drift = np.interp(time[window], [start, time[-1]], [np.interp(start, time, value), value[-1]])
    figure, (ripple_axes, spectrum_axes) = pyplot.subplots(2, 1, figsize=(6, 6), dpi=100)
    ripple_axes.plot((time[window] - start) * 1e9, (value[window] - drift) * 1e3, linewidth=0.8)
    ripple_axes.set_xlabel("time in the window (ns)")
    ripple_axes.set_ylabel("vctrl ripple (mV)")
    ripple_axes.set_title(title, fontsize=10)
    ripple_axes.grid(True, linewidth=0.3)

    offsets = [harmonic * REFERENCE_HZ / 1e6 for harmonic in HARMONICS]
    spectrum_axes.stem(offsets, [max(entry, SPUR_FLOOR_DBC) for entry in levels], bottom=SPUR_FLOOR_DBC,
                       basefmt=" ")
    spectrum_axes.axhline(total, color="tab:blue", linewidth=0.8, linestyle="--",
                          label=f"spur, sum of harmonics: {total:.1f} dBc")
    spectrum_axes.axhline(SPUR_LIMIT_DBC, color="tab:red", linewidth=1.0,
                          label=f"specification: {SPUR_LIMIT_DBC:.0f} dBc")
    spectrum_axes.set_xlim(0, (len(HARMONICS) + 1) * REFERENCE_HZ / 1e6)
    spectrum_axes.set_ylim(SPUR_FLOOR_DBC, 0)
    spectrum_axes.set_xlabel("offset from the carrier (MHz)")
    spectrum_axes.set_ylabel("sideband (dBc)")
    spectrum_axes.set_title(f"N = {divisor}, seed {seed} (0 is nominal), Kv {gain / 1e9:.2f} GHz/V", fontsize=9)
    spectrum_axes.grid(True, linewidth=0.3)
    spectrum_axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)
    pyplot.close(figure)
    return Path(image)


SETTLED_PS = 5  # the specification's relock band
RELOCK_LIMIT_NS = 400  # the specification's relock time


def relock_transient(table, image, title):
    """Error from the static offset and vctrl at each divider edge through the worst relock, from
    the model bench's relock.csv; the 5 ps band, the 400 ns limit and the settling edge marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = read_table(table, 4)
    times, errors, controls, divisors = data[:, 0] * 1e9, data[:, 1] * 1e12, data[:, 2], data[:, 3]
    after = times > 0
    if not after.any() or after.all():
        raise ValueError(f"{table}: no divider edges on both sides of the N change")
    start, target = int(divisors[~after][-1]), int(divisors[after][0])
    outside = np.nonzero(after & (np.abs(errors) >= SETTLED_PS))[0]
    settled = times[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(times) else None

    figure, (error_axes, control_axes) = pyplot.subplots(
        2, 1, figsize=(7, 5.5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    error_axes.axhspan(-SETTLED_PS, SETTLED_PS, color="0.9", zorder=0, label=f"±{SETTLED_PS} ps")
    error_axes.plot(times, errors, marker=".", markersize=3, linewidth=0.8,
                    label=f"N = {start} to {target}")
    for axes in (error_axes, control_axes):
        axes.axvline(0, color="0.5", linewidth=0.6, linestyle="--")
        axes.axvline(RELOCK_LIMIT_NS, color="tab:red", linewidth=0.8, linestyle="-")
        axes.grid(True, linewidth=0.3)
    if settled is not None:
        error_axes.axvline(settled, color="tab:green", linewidth=0.8, linestyle=":",
                           label=f"inside {SETTLED_PS} ps from {settled:.0f} ns")
    error_axes.plot([], [], color="tab:red", linewidth=0.8, label=f"limit, {RELOCK_LIMIT_NS} ns")
    # the first edges after the change lie far out, so the error axis is clipped
    error_axes.set_ylim(-8 * SETTLED_PS, 8 * SETTLED_PS)
    error_axes.set_ylabel("error from static offset (ps), clipped")
    error_axes.set_title(title, fontsize=10)
    error_axes.legend(fontsize=7, loc="upper right")
    control_axes.plot(times, controls * 1e3, marker=".", markersize=3, linewidth=0.8)
    control_axes.set_ylabel("vctrl at divider edges (mV)")
    control_axes.set_xlabel("time from the N change (ns)")
    figure.text(0.99, 0.01, "drawn by make relock from the model bench's relock.csv", fontsize=6, ha="right",
                va="bottom")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(image)
    pyplot.close(figure)
    return Path(image)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tuning", "lock", "spur", "relock"])
    parser.add_argument("table", help="for tuning, the path of bands.csv with {corner} in place of the "
                                          "corner; for lock and spur, the run folder; for relock, relock.csv")
    parser.add_argument("image")
    parser.add_argument("--title", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS), help="for tuning, corners with commas")
    args = parser.parse_args(argv)
    try:
        if args.kind == "tuning":
            tuning_corners(args.table, args.corners.split(","), args.image, args.title)
        elif args.kind == "spur":
            spur_spectrum(args.table, args.image, args.title)
        elif args.kind == "relock":
            relock_transient(args.table, args.image, args.title)
        else:
            lock_transient(args.table, args.image, args.title)
    except (BandError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
