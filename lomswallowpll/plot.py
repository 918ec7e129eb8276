import csv
from pathlib import Path

from lomswallowpll.overlap import BandError, read_bands


def tuning_curves(table, image, title="Ring tuning curves"):
    """Frequency against band code at the three control voltages, from bands.csv, to a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    bands = read_bands(table)
    with Path(table).open(newline="") as handle:
        records = {int(float(row["band"])): row for row in csv.DictReader(handle)}
    codes = [band.code for band in bands]
    try:
        middle = [float(records[code]["f_mid"]) / 1e9 for code in codes]
    except (KeyError, TypeError, ValueError) as error:
        raise BandError(f"{table}: f_mid missing or not a number") from error

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.plot(codes, [band.high / 1e9 for band in bands], label="vctrl = vdd - 0.2 V")
    axes.plot(codes, middle, label="vctrl = vmid")
    axes.plot(codes, [band.low / 1e9 for band in bands], label="vctrl = 0.2 V")
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)
    pyplot.close(figure)
    return Path(image)
