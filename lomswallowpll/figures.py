"""Datasheet plots from the run folders of the ring and loop benches."""

import argparse
import sys
from pathlib import Path

import numpy as np

from lomswallowpll.overlap import BandError
from lomswallowpll.plot import tuning_curves


def lock_transient(table, image, title):
    """Phase error and vctrl at each reference edge, from lock.csv, to a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {table}: {error}") from error
    if data.shape[1] != 3 or len(data) < 2:
        raise ValueError(f"{table}: expected reference edge, phase error and vctrl columns")
    times = data[:, 0] * 1e9
    figure, (error_axes, control_axes) = pyplot.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    error_axes.plot(times, data[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.8)
    error_axes.axhspan(-10, 10, color="0.9", zorder=0)
    error_axes.set_ylabel("phase error (ps)")
    error_axes.set_title(title)
    error_axes.grid(True, linewidth=0.3)
    control_axes.plot(times, data[:, 2] * 1e3, linewidth=0.8)
    control_axes.set_ylabel("vctrl (mV)")
    control_axes.set_xlabel("time (ns)")
    control_axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image)
    pyplot.close(figure)
    return Path(image)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("table")
    parser.add_argument("image")
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    try:
        if args.kind == "tuning":
            tuning_curves(args.table, args.image, args.title)
        else:
            lock_transient(args.table, args.image, args.title)
    except (BandError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
