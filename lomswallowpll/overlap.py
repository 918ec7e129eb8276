import csv
import math
from dataclasses import dataclass
from pathlib import Path


class BandError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    code: int
    low: float
    high: float

    @property
    def centre(self):
        return (self.low + self.high) / 2


@dataclass(frozen=True)
class Overlap:
    faster: int
    slower: int
    percent: float


def make_band(code, low, high):
    """One band, checked: finite, positive, low end not above high end."""
    for name, value in (("low", low), ("high", high)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BandError(f"band {code}: {name} end is not a number: {value!r}")
        if value <= 0:
            raise BandError(f"band {code}: {name} end is not positive: {value!r}")
    if low > high:
        raise BandError(f"band {code}: low end {low:g} Hz is above high end {high:g} Hz")
    return Band(int(code), float(low), float(high))


def overlap_percent(first, second):
    """Overlap of two bands in % of the overlap's centre frequency; a gap is negative.

    The slower band is the one with the lower centre. Overlap is the slower band's high end minus
    the faster band's low end, over the mean of those two frequencies.
    """
    slower, faster = sorted((first, second), key=lambda band: band.centre)
    top, bottom = slower.high, faster.low
    return 100.0 * (top - bottom) / ((top + bottom) / 2)


def _checked(bands):
    bands = sorted(bands, key=lambda band: band.code)
    if not bands:
        raise BandError("no bands")
    codes = [band.code for band in bands]
    if len(set(codes)) != len(codes):
        raise BandError("a band code appears twice")
    for band in bands:
        make_band(band.code, band.low, band.high)
    return bands


def neighbour_overlaps(bands):
    """Overlap of every pair of neighbouring codes, in code order."""
    bands = _checked(bands)
    result = []
    for first, second in zip(bands, bands[1:]):
        slower, faster = sorted((first, second), key=lambda band: band.centre)
        result.append(Overlap(faster.code, slower.code, overlap_percent(first, second)))
    return result


def worst_overlap(bands):
    """The smallest neighbour overlap; the first such pair in code order on a tie."""
    overlaps = neighbour_overlaps(bands)
    if not overlaps:
        raise BandError("one band has no neighbour")
    return min(overlaps, key=lambda overlap: overlap.percent)


def spans(bands):
    """Continuous spans of the union of the band ranges, lowest first."""
    bands = _checked(bands)
    merged = []
    for band in sorted(bands, key=lambda band: band.low):
        if merged and band.low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], band.high)
        else:
            merged.append([band.low, band.high])
    return [tuple(span) for span in merged]


def covered_span(bands, target=None):
    """The continuous span that holds target, or the widest span (by ratio) when none does."""
    found = spans(bands)
    if target is not None:
        for low, high in found:
            if low <= target <= high:
                return low, high
    return max(found, key=lambda span: span[1] / span[0])


def band_steps(middles):
    """Step between neighbouring codes at vmid, in % of the slower one; middles in code order (Hz)."""
    if len(middles) < 2:
        raise BandError("one band has no neighbour")
    steps = []
    for first, second in zip(middles, middles[1:]):
        for value in (first, second):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BandError(f"band frequency not positive: {value!r}")
        steps.append(100.0 * (max(first, second) / min(first, second) - 1))
    return steps


def fine_range_percent(band):
    """Fine range of one band: high end over low end, minus 1, in %."""
    return 100.0 * (band.high / band.low - 1)


# CSV

REQUIRED = ("band", "f_low", "f_high")


def _number(text, row, column):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BandError(f"row {row}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BandError(f"row {row}: {column} is not finite: {text!r}")
    return value


def read_bands(path):
    """Bands from a CSV with columns band, f_low, f_high (Hz); other columns are ignored."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"band table missing: {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = [name.strip() for name in (reader.fieldnames or [])]
        missing = [name for name in REQUIRED if name not in columns]
        if missing:
            raise BandError(f"{path}: missing columns: {', '.join(missing)}")
        bands = []
        for row, record in enumerate(reader, start=2):
            record = {key.strip(): value for key, value in record.items() if key is not None}
            code = _number(record.get("band"), row, "band")
            if code != int(code):
                raise BandError(f"row {row}: band code is not an integer: {record.get('band')!r}")
            low = _number(record.get("f_low"), row, "f_low")
            high = _number(record.get("f_high"), row, "f_high")
            bands.append(make_band(int(code), low, high))
    if not bands:
        raise BandError(f"{path}: no bands")
    return _checked(bands)


def write_bands(path, rows):
    """rows: (band, f_low, f_mid, f_high) in Hz."""
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_low", "f_mid", "f_high"])
        for code, low, mid, high in rows:
            writer.writerow([code, f"{low:.6e}", f"{mid:.6e}", f"{high:.6e}"])
