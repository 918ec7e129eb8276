"""Phase-domain model of the loop: linear analysis and an event-driven plant."""

import json
import math
from dataclasses import dataclass, field, replace

import numpy as np

from lomswallowpll import registers
from lomswallowpll.registers import DIVISORS, PUMP_LSB_A, REFERENCE_HZ

# LINEAR ANALYSIS


@dataclass
class LoopParameters:
    """Small-signal loop at one N: pump, filter, ring gain and divider."""

    pump_a: float
    resistor_ohm: float
    c1_farad: float
    c2_farad: float
    ring_hz_per_v: float
    divisor: int
    reference_hz: float = REFERENCE_HZ

    @property
    def sample_delay_s(self):
        # a sampled detector acts as half a reference period of delay
        return 0.5 / self.reference_hz


def filter_impedance(s, loop):
    """Z(s) of R in series with C1, both shunted by C2."""
    r, c1, c2 = loop.resistor_ohm, loop.c1_farad, loop.c2_farad
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency_hz, loop):
    """G(j 2 pi f): detector and pump Icp / 2 pi, filter, ring 2 pi Kv / s, divider 1 / N, delay."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    detector = loop.pump_a / (2 * math.pi)
    ring = 2 * math.pi * loop.ring_hz_per_v / s
    delay = np.exp(-s * loop.sample_delay_s)
    return detector * filter_impedance(s, loop) * ring / loop.divisor * delay


def closed_loop(frequency_hz, loop):
    """Reference phase to output phase, N G / (1 + G)."""
    gain = open_loop(frequency_hz, loop)
    return loop.divisor * gain / (1 + gain)


def error_transfer(frequency_hz, loop):
    """Ring phase to output phase, 1 / (1 + G)."""
    return 1 / (1 + open_loop(frequency_hz, loop))


def _grid(low=1e4, high=1e9, points=6001):
    return np.logspace(math.log10(low), math.log10(high), points)


def bandwidth_hz(loop):
    """-3 dB frequency of the closed loop, normalised to N, above any peaking."""
    frequencies = _grid()
    magnitude = np.abs(closed_loop(frequencies, loop)) / loop.divisor
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(frequencies) - 1:
        raise ValueError("closed-loop response has no -3 dB point between 10 kHz and 1 GHz")
    index = above[-1]
    # log interpolation between the last point above and the first below
    low, high = magnitude[index], magnitude[index + 1]
    share = (math.log(low) - math.log(1 / math.sqrt(2))) / (math.log(low) - math.log(high))
    return float(frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share)


def crossover_hz(loop):
    frequencies = _grid()
    magnitude = np.abs(open_loop(frequencies, loop))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("open-loop gain does not cross unity between 10 kHz and 1 GHz")
    index = below[0] - 1
    low, high = magnitude[index], magnitude[index + 1]
    share = math.log(low) / (math.log(low) - math.log(high))
    return float(frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share)


def open_loop_phase_deg(frequency_hz, loop):
    """Phase of G, continuous from -180 degrees at low frequency (the angle alone wraps past -180)."""
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
    r, c1, c2 = loop.resistor_ohm, loop.c1_farad, loop.c2_farad
    zero = np.arctan(omega * r * c1)
    pole = np.arctan(omega * r * c1 * c2 / (c1 + c2))
    return np.degrees(-math.pi + zero - pole - omega * loop.sample_delay_s)


def phase_margin_deg(loop):
    crossing = crossover_hz(loop)
    return float(180 + open_loop_phase_deg(crossing, loop))


# BLOCK FIGURES


class UnmeasuredBand(ValueError):
    """A band that the ring table holds no reading of, where the table reads bands at vmid."""

    def __init__(self, band):
        super().__init__(f"band {band} was not read at vmid")
        self.band = band



@dataclass
class RingTable:
    """Ring frequency against band and control voltage, from the ring's transistor runs.

    controls: control voltages (V), increasing; frequencies[band][index] in Hz. centre holds
    the frequencies at centre_control (the preset vmid, where the search runs) of the bands read
    there; a band with no curve of its own takes the nearest curve's shape through its centre
    point. A band missing from both raises UnmeasuredBand when the table has a centre row, and is
    otherwise interpolated in period against the code, as the binary bank is close to linear in
    capacitance.
    """

    controls: np.ndarray
    frequencies: dict
    centre: dict = field(default_factory=dict)
    centre_control: float = 0.0
    shape: str = "linear"  # or "parabola", through the three points nearest the control

    def __post_init__(self):
        self.controls = np.asarray(self.controls, dtype=float)
        if self.controls.ndim != 1 or len(self.controls) < 2 or np.any(np.diff(self.controls) <= 0):
            raise ValueError(f"ring table controls must rise, at least two: {self.controls}")
        if self.shape not in ("linear", "parabola"):
            raise ValueError(f"ring table shape {self.shape!r} is neither linear nor parabola")
        if not self.frequencies:
            raise ValueError("ring table holds no band")
        self.frequencies = {band: [float(value) for value in row] for band, row in self.frequencies.items()}
        for band, row in self.frequencies.items():
            row = np.asarray(row, dtype=float)
            if row.shape != self.controls.shape or not np.all(np.isfinite(row)) or np.any(row <= 0):
                raise ValueError(f"ring table row of band {band} is garbled: {row}")
        for band, value in self.centre.items():
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"ring table centre of band {band} is garbled: {value}")

    def frequency(self, band, control):
        if isinstance(control, (float, int, np.floating)):
            control = float(min(max(control, self.controls[0] - 0.1), self.controls[-1] + 0.1))
        else:
            control = np.clip(control, self.controls[0] - 0.1, self.controls[-1] + 0.1)
        if band in self.frequencies:
            return self._curve(self.frequencies[band], control)
        if band in self.centre:
            nearest = min(self.frequencies, key=lambda code: abs(code - band))
            row = self.frequencies[nearest]
            return self.centre[band] * self._curve(row, control) / self._curve(row, self.centre_control)
        if self.centre:
            raise UnmeasuredBand(band)
        codes = sorted(self.frequencies)
        if not codes[0] <= band <= codes[-1]:
            raise ValueError(f"band {band} is outside the table ({codes[0]} to {codes[-1]})")
        upper = min(code for code in codes if code > band)
        lower = max(code for code in codes if code < band)
        share = (band - lower) / (upper - lower)
        period = ((1 - share) / self._curve(self.frequencies[lower], control)
                  + share / self._curve(self.frequencies[upper], control))
        return 1 / period

    def _scalar_curve(self, row, control):
        # the plant calls this a few times a substep, so it stays in plain Python; the parabola
        # through the three points nearest the control, as the ring bench reads its lock points,
        # keeps one point read a little off from setting the gain of a whole segment
        x = self.controls
        if self.shape == "linear" or len(x) == 2:
            # beyond the ends along the end segments
            last = len(x) - 1
            index = 0
            while index < last - 1 and control > x[index + 1]:
                index += 1
            return row[index] + (control - x[index]) * (row[index + 1] - row[index]) / (x[index + 1] - x[index])
        index = 1
        while index < len(x) - 2 and control > (x[index] + x[index + 1]) / 2:
            index += 1
        x0, x1, x2 = x[index - 1], x[index], x[index + 1]
        y0, y1, y2 = row[index - 1], row[index], row[index + 1]
        return (y0 * (control - x1) * (control - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (control - x0) * (control - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (control - x0) * (control - x1) / ((x2 - x0) * (x2 - x1)))

    def lock_control(self, band, target_hz):
        """Control voltage at which a band runs at target_hz, or None beyond the table's reach."""
        low, high = self.controls[0] - 0.1, self.controls[-1] + 0.1
        error_low = float(self.frequency(band, low)) - target_hz
        error_high = float(self.frequency(band, high)) - target_hz
        if error_low > 0 or error_high < 0:
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if float(self.frequency(band, middle)) > target_hz:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def to_dict(self):
        return {"controls": [float(value) for value in self.controls],
                "frequencies": {str(band): [float(value) for value in row] for band, row in self.frequencies.items()},
                "centre": {str(band): float(value) for band, value in self.centre.items()},
                "centre_control": float(self.centre_control), "shape": self.shape}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(controls=np.asarray(data["controls"], dtype=float),
                       frequencies={int(band): [float(value) for value in row]
                                    for band, row in data["frequencies"].items()},
                       centre={int(band): float(value) for band, value in data.get("centre", {}).items()},
                       centre_control=float(data.get("centre_control", 0.0)),
                       shape=data.get("shape", "linear"))
        except (KeyError, TypeError, AttributeError) as error:
            raise ValueError(f"ring table is garbled: {error}") from error

    def _curve(self, row, control):
        if isinstance(control, float):
            return self._scalar_curve(row, control)
        return np.vectorize(lambda value: self._scalar_curve(row, float(value)))(control)


def extended_ring(ring, fit=4):
    """A copy of the ring table whose vmid row holds every code: a band not read takes the period
    linear in the code through the fit nearest bands read (the bank is close to linear in
    capacitance)."""
    known = sorted(ring.centre)
    centre = dict(ring.centre)
    for code in range(64):
        if code not in centre:
            nearest = sorted(known, key=lambda read: abs(read - code))[:fit]
            slope, intercept = np.polyfit(nearest, [1 / ring.centre[read] for read in nearest], 1)
            centre[code] = 1 / (intercept + slope * code)
    return RingTable(controls=ring.controls, frequencies=ring.frequencies, centre=centre,
                     centre_control=ring.centre_control, shape=ring.shape)


@dataclass
class Blocks:
    """Block figures at one corner, as the model bench measures them."""

    ring: RingTable
    pump_up_a: dict  # code -> source current at lock (A)
    pump_down_a: dict  # code -> sink current at lock (A)
    resistor_ohm: float
    c1_farad: float
    c2_farad: float  # C2 with the ring's control input and wires
    vmid: float
    vdd: float
    static_offset_s: float = 0.0  # divider minus reference edge at lock
    load_latency_cycles: float = 0.0  # ring cycles from the loading reference edge to the first divider edge
    bias_start_s: float = 0.0  # supply ramp end to bias settled within 1%, at the ring's starve node
    filter_tau_s: float = 0.0  # time constant of the ring's bias filter once its bypass opens
    bypass_step: float = 0.0  # relative ring frequency step as the bypass opens
    bypass_drift: float = 0.0  # further relative change over filter_tau_s after the step
    preset_tau_s: float = 3.5e-9  # filter preset time constant
    reference_hz: float = REFERENCE_HZ
    notes: dict = field(default_factory=dict)
    pump_table: dict = field(default_factory=dict)  # code -> (controls, source, sink) against vctrl
    load_latency_by_divisor: dict = field(default_factory=dict)  # N -> ring cycles, measured N only
    # pd falling to bias settled, at the ring's starve node; 0: not measured, the supply ramp's
    # start-up stands in
    wake_start_s: float = 0.0
    supply_ring: dict = field(default_factory=dict)  # supply (V) -> {band: Hz at that supply's vmid}

    def __post_init__(self):
        for name in ("resistor_ohm", "c1_farad", "c2_farad", "vmid", "vdd"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"block figure {name} is garbled: {value}")
        for name in ("static_offset_s", "load_latency_cycles", "bias_start_s", "filter_tau_s", "bypass_step",
                     "bypass_drift", "wake_start_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"block figure {name} is garbled: {value}")
        for table in (self.pump_up_a, self.pump_down_a):
            for code, value in table.items():
                if not (math.isfinite(value) and value > 0):
                    raise ValueError(f"pump current at code {code} is garbled: {value}")
        for code, columns in self.pump_table.items():
            controls, up, down = (np.asarray(column, dtype=float) for column in columns)
            if not (len(controls) == len(up) == len(down) >= 2) or np.any(np.diff(controls) <= 0) \
                    or np.any(up <= 0) or np.any(down <= 0):
                raise ValueError(f"pump table of code {code} is garbled")
        self.supply_ring = {float(supply): {int(band): float(value) for band, value in readings.items()}
                            for supply, readings in self.supply_ring.items()}
        for supply, readings in self.supply_ring.items():
            if not readings or not all(math.isfinite(value) and value > 0 for value in readings.values()):
                raise ValueError(f"ring readings at {supply} V are garbled: {readings}")

    def pump_current(self, code, control=None):
        """Source and sink current at a code: measured, else scaled from the nearest measured code.

        control: vctrl at which to read the pump table; None reads the currents at vmid."""
        if code <= 0:
            return 0.0, 0.0
        if control is not None and self.pump_table:
            nearest = min(self.pump_table, key=lambda known: abs(known - code))
            controls, up, down = self.pump_table[nearest]
            scale = code / nearest
            return (float(np.interp(control, controls, up)) * scale, float(np.interp(control, controls, down)) * scale)
        if code in self.pump_up_a:
            return self.pump_up_a[code], self.pump_down_a[code]
        if not self.pump_up_a:
            return code * PUMP_LSB_A, code * PUMP_LSB_A
        nearest = min(self.pump_up_a, key=lambda known: abs(known - code))
        return (self.pump_up_a[nearest] * code / nearest, self.pump_down_a[nearest] * code / nearest)

    @property
    def opened_scale(self):
        """Ring frequency with the bias filter open and settled, over the bypassed frequency of the table."""
        return 1 + self.bypass_step + self.bypass_drift

    def latency(self, divisor):
        """Ring cycles from the loading reference edge to the first divider edge at N.

        The first reload loads M - 1, so the latency is N plus the retiming and framing cycles, and
        N without a measurement takes the mean excess of the measured programs."""
        table = self.load_latency_by_divisor
        if not table:
            return self.load_latency_cycles
        if divisor in table:
            return table[divisor]
        return divisor + sum(value - known for known, value in table.items()) / len(table)

    def to_json(self):
        data = {name: getattr(self, name) for name in (
            "resistor_ohm", "c1_farad", "c2_farad", "vmid", "vdd", "static_offset_s", "load_latency_cycles",
            "bias_start_s", "filter_tau_s", "bypass_step", "bypass_drift", "preset_tau_s", "reference_hz",
            "notes", "wake_start_s")}
        data["supply_ring"] = {f"{supply:g}": {str(band): value for band, value in readings.items()}
                               for supply, readings in self.supply_ring.items()}
        data["ring"] = self.ring.to_dict()
        data["pump_up_a"] = {str(code): value for code, value in self.pump_up_a.items()}
        data["pump_down_a"] = {str(code): value for code, value in self.pump_down_a.items()}
        data["pump_table"] = {str(code): [[float(value) for value in column] for column in columns]
                              for code, columns in self.pump_table.items()}
        data["load_latency_by_divisor"] = {str(divisor): value for divisor, value in self.load_latency_by_divisor.items()}
        return json.dumps(data, indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        """Block figures from to_json's text; a garbled or partial file raises ValueError."""
        try:
            data = json.loads(text)
            codes = lambda table: {int(key): float(value) for key, value in table.items()}
            return cls(
                ring=RingTable.from_dict(data["ring"]),
                pump_up_a=codes(data["pump_up_a"]), pump_down_a=codes(data["pump_down_a"]),
                resistor_ohm=data["resistor_ohm"], c1_farad=data["c1_farad"], c2_farad=data["c2_farad"],
                vmid=data["vmid"], vdd=data["vdd"], static_offset_s=data["static_offset_s"],
                load_latency_cycles=data["load_latency_cycles"], bias_start_s=data["bias_start_s"],
                filter_tau_s=data["filter_tau_s"], bypass_step=data["bypass_step"],
                bypass_drift=data["bypass_drift"],
                preset_tau_s=data["preset_tau_s"], reference_hz=data["reference_hz"], notes=data["notes"],
                pump_table={int(code): [[float(value) for value in column] for column in columns]
                            for code, columns in data["pump_table"].items()},
                load_latency_by_divisor={int(divisor): float(value)
                                         for divisor, value in data["load_latency_by_divisor"].items()},
                wake_start_s=data.get("wake_start_s", 0.0), supply_ring=data.get("supply_ring", {}))
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
            raise ValueError(f"block figures are garbled: {error}") from error

    @property
    def wake_bias_s(self):
        """Bias start-up after pd falls: measured, else the supply ramp's start-up."""
        return self.wake_start_s if self.wake_start_s > 0 else self.bias_start_s

    def supply_scale(self, supply):
        """Ring frequency at another supply over the table's, as a function of the band: the ratio at
        vmid of each band read there, linear in the code between them and flat beyond; None at the
        corner's own supply."""
        if abs(supply - self.vdd) < 1e-6:
            return None
        readings = self.supply_ring.get(supply)
        if readings is None:
            raise ValueError(f"the ring was not read at {supply:g} V")
        codes = sorted(readings)
        ratios = [readings[code] / float(self.ring.frequency(code, self.vmid)) for code in codes]
        return lambda band: float(np.interp(band, codes, ratios))

    def ring_gain(self, band, control, step=0.01):
        """Kv (Hz/V) in the closed loop, with the bias filter open."""
        return float((self.ring.frequency(band, control + step) - self.ring.frequency(band, control - step))
                     / (2 * step)) * self.opened_scale

    def lock_control(self, band, target_hz):
        """vctrl at which a band runs at target_hz in the closed loop, or None beyond reach."""
        return self.ring.lock_control(band, target_hz / self.opened_scale)

    def loop(self, divisor, band, code, control):
        up, down = self.pump_current(code, control)
        return LoopParameters(pump_a=(up + down) / 2, resistor_ohm=self.resistor_ohm, c1_farad=self.c1_farad,
                              c2_farad=self.c2_farad, ring_hz_per_v=self.ring_gain(band, control),
                              divisor=divisor, reference_hz=self.reference_hz)


# PLANT

SUBSTEP_S = 200e-12
GAUSS_NODES = np.array([-1, 1]) / math.sqrt(3)


class Plant:
    """Detector, pump, filter, ring and divider in the phase domain, one reference period a step.

    Time 0 is the first reference edge, with the supply up. The plant sits on a reference rising
    edge; step() takes the controller's outputs as registered at that edge and runs to the next
    one, returning the divider's rising edges in between. The detector is tri-state and sees the
    reference shifted by the measured static offset, so that the loop settles with the divider
    that far from the reference. The pump charges the filter exactly; the ring's phase is the
    integral of its table frequency at the filter voltage, times the settling of its bias.
    """

    def __init__(self, blocks, band, code, divisor, control=None, zero=None, first_edge_s=None,
                 frequency_scale=1.0, supply_time_s=None, bypass=False, edge_jitter_s=0.0, seed=1,
                 bias_start_s=None, band_scale=None):
        """first_edge_s: the first divider edge against the reference edge at time 0 (default one
        period). supply_time_s: end of the supply ramp (default long before), from which the bias
        settles within bias_start_s (default the blocks' supply-ramp start-up). band_scale: the
        ring's frequency at another supply over the table's, a function of the band."""
        self.blocks = blocks
        self.band = band
        self.code = code
        self.divisor = divisor
        self.period = 1 / blocks.reference_hz
        self.time = 0.0
        self.control = blocks.vmid if control is None else control
        self.zero = self.control if zero is None else zero
        self.band_scale = band_scale
        self.frequency_scale = frequency_scale if band_scale is None else band_scale(band)
        self.preset = False
        self.bypass = bypass
        self.detector = 0  # +1 up, -1 down, 0 idle
        self.ring_phase = 0.0
        start = blocks.bias_start_s if bias_start_s is None else bias_start_s
        self.bias_tau = start / math.log(100) if start > 0 else 0.0
        self.supply_time = -1.0 if supply_time_s is None else supply_time_s
        self.bias_copy = self._raw_bias(0.0) * (1.0 if bypass else blocks.opened_scale)
        self.random = np.random.default_rng(seed)
        self.edge_jitter_s = edge_jitter_s
        rate = self._frequency(self.control)
        if first_edge_s is None:
            self.next_edge = float(divisor)
        elif first_edge_s >= 0:
            self.next_edge = first_edge_s * rate
        else:
            # the divider edge came first: down pulse already on
            self.detector = -1
            self.next_edge = (self.period + first_edge_s) * rate
        self.divider_edges = []
        self.reference_edges = []
        self.controls = []  # vctrl at each reference edge, for plots
        self.peak = 0.0  # highest ring frequency since the last reference edge
        self.periods = []  # (start, highest ring frequency over N x reference) of each period run
        if blocks.static_offset_s < 0:
            # the detector saw the reference edge at time 0 before the plant starts
            self._reference_event()

    # FREQUENCY

    def _raw_bias(self, time):
        if self.bias_tau == 0:
            return 1.0
        return 1 - math.exp(-max(0.0, time - self.supply_time) / self.bias_tau)

    def _frequency(self, control, bias=None):
        bias = self.bias_copy if bias is None else bias
        return float(self.blocks.ring.frequency(self.band, control)) * self.frequency_scale * bias

    # FILTER AND BIAS

    def _state_after(self, current, duration):
        """Control, zero and ring bias after duration with a constant pump current (exact)."""
        if self.preset:
            target = self.blocks.vmid
            decay = math.exp(-duration / self.blocks.preset_tau_s)
            control = target + (self.control - target) * decay
            zero = target + (self.zero - target) * decay
        else:
            c1, c2, r = self.blocks.c1_farad, self.blocks.c2_farad, self.blocks.resistor_ohm
            charge = c2 * self.control + c1 * self.zero + current * duration
            tau = r * c1 * c2 / (c1 + c2)
            final = current * tau / c2
            difference = final + (self.control - self.zero - final) * math.exp(-duration / tau)
            control = (charge + c1 * difference) / (c1 + c2)
            zero = (charge - c2 * difference) / (c1 + c2)
        if self.bypass:
            bias = self._raw_bias(self.time + duration)
        elif self.blocks.filter_tau_s <= 0:
            bias = self._raw_bias(self.time + duration) * self.blocks.opened_scale
        else:
            target = self._raw_bias(self.time + duration / 2) * self.blocks.opened_scale
            bias = target + (self.bias_copy - target) * math.exp(-duration / self.blocks.filter_tau_s)
        return control, zero, bias

    def _pump(self):
        if self.preset or self.detector == 0:
            return 0.0
        up, down = self.blocks.pump_current(self.code, self.control)
        return up if self.detector > 0 else -down

    # RUN

    def _run(self, until):
        """Run to until; return the divider edges met, each acting on the detector."""
        edges = []
        while self.time < until - 1e-18:
            step = min(SUBSTEP_S, until - self.time)
            current = self._pump()
            control, zero, bias = self._state_after(current, step)
            rates = []
            for node in GAUSS_NODES:
                inside = self._state_after(current, step * (node + 1) / 2)
                rates.append(self._frequency(inside[0], inside[2]))
            cycles = step * (rates[0] + rates[1]) / 2
            if self.ring_phase + cycles < self.next_edge:
                # the held-output figures take the highest frequency, a bound on the shortest period
                if rates[0] > self.peak or rates[1] > self.peak:
                    self.peak = max(rates)
                if current:
                    # a pulse moves vctrl one way to the substep's end
                    self.peak = max(self.peak, self._frequency(control, bias))
                self.ring_phase += cycles
                self.control, self.zero, self.bias_copy = control, zero, bias
                self.time += step
                continue
            # divider edge inside the substep: stop there exactly
            needed = self.next_edge - self.ring_phase
            start_rate = self._frequency(self.control)
            end_rate = self._frequency(control, bias)
            into = min(step, _crossing_time(needed, start_rate, end_rate, step))
            self.control, self.zero, self.bias_copy = self._state_after(current, into)
            # the edge ends the pulse, so the substep's rates past it do not count
            self.peak = max(self.peak, start_rate, self._frequency(self.control))
            self.time += into
            self.ring_phase = self.next_edge
            self.next_edge += self.divisor
            edges.append(self.time)
            if not self.preset:
                self.detector = -1 if self.detector <= 0 else 0
        return edges

    def _reference_event(self):
        if not self.preset:
            self.detector = 1 if self.detector >= 0 else 0

    def step(self, band=None, code=None, divisor=None, preset=None, load=False, bypass=None):
        """Apply the controller's outputs at this reference edge and run one reference period.

        load: div_load at this edge; the divider restarts and its first edge comes
        load_latency_cycles ring cycles later. preset: filter held at vmid and detector cleared.
        bypass: the ring's bias filter bypassed. Returns the divider's rising edges (s).
        """
        if band is not None:
            self.band = band
            if self.band_scale is not None:
                self.frequency_scale = self.band_scale(band)
        if code is not None:
            self.code = code
        if divisor is not None:
            self.divisor = divisor
        if bypass is not None:
            if self.bypass and not bypass:
                self.bias_copy *= 1 + self.blocks.bypass_step
            self.bypass = bypass
        released = False
        if preset is not None:
            if preset:
                self.detector = 0
            released = self.preset and not preset
            self.preset = preset
        if load:
            self.next_edge = self.ring_phase + self.blocks.latency(self.divisor)
        reference = self.time
        self.reference_edges.append(reference)
        self.controls.append(self.control)
        until = reference + self.period
        offset = self.blocks.static_offset_s
        if offset >= 0:
            edges = self._run(reference + offset)
            # preset falls just after its releasing edge, so the detector misses that edge
            if not released:
                self._reference_event()
            edges += self._run(until)
        else:
            edges = self._run(until + offset)
            # the next reference edge, as the detector sees it
            self._reference_event()
            edges += self._run(until)
        self.time = until
        self.divider_edges.extend(edges)
        self._close_period(reference)
        if self.edge_jitter_s:
            return [edge + self.random.normal(0, self.edge_jitter_s) for edge in edges]
        return edges

    def _close_period(self, start):
        # the pump cannot drive the filter past the supply
        self.control = min(max(self.control, 0.0), self.blocks.vdd)
        self.zero = min(max(self.zero, 0.0), self.blocks.vdd)
        self.periods.append((start, self.peak / (self.divisor * self.blocks.reference_hz)))
        self.peak = 0.0

    def coast(self, duration):
        """Run on with no reference edge: the detector's down pulse stays on from the next divider
        edge. Returns the divider edges."""
        start = self.time
        edges = self._run(start + duration)
        self.time = start + duration
        self.divider_edges.extend(edges)
        self._close_period(start)
        return edges

    def phase_errors(self):
        """Divider minus nearest reference edge (s) for every divider edge so far."""
        references = np.asarray(self.reference_edges + [self.time])
        errors = []
        for edge in self.divider_edges:
            nearest = references[np.argmin(np.abs(references - edge))]
            errors.append(edge - nearest)
        return np.asarray(self.divider_edges), np.asarray(errors)


def _crossing_time(needed, start_rate, end_rate, step):
    """Time into a substep at which a rate moving linearly from start to end integrates to needed."""
    slope = (end_rate - start_rate) / step
    if abs(slope) * step < 1e-9 * max(start_rate, 1.0):
        return needed / start_rate
    root = start_rate ** 2 + 2 * slope * needed
    return (-start_rate + math.sqrt(max(root, 0.0))) / slope


# LOCK WINDOW
# the detector's window and the controller's lock rule, one reference cycle a step

# lock_window leaves the detector between reference edges, so it crosses into the reference
# domain through two flip-flops
WINDOW_SYNC_CYCLES = 2


@dataclass
class LockWindow:
    """The detector's lock window as the model reads it.

    width_s: W; lock_window reads inside +-W and lock_window_wide inside +-2W. offset_s: the
    window's reading at lock (its mean over mismatch seeds plus or minus four standard
    deviations), added to the plant's error from its lock point."""

    width_s: float
    offset_s: float = 0.0

    def __post_init__(self):
        if not (math.isfinite(self.width_s) and self.width_s > 0 and math.isfinite(self.offset_s)):
            raise ValueError(f"lock window {self.width_s} s, offset {self.offset_s} s is garbled")


def corner_windows(corner):
    """The register table's window at a corner, read four standard deviations off each way."""
    table = constant("WINDOW_BY_CORNER")
    if corner not in table:
        raise ValueError(f"the register table has no lock window at corner {corner}")
    entry = table[corner]
    width, mean, sigma = (1e-12 * entry[name] for name in ("width_ps", "mean_ps", "sigma_ps"))
    return [LockWindow(width, mean + 4 * sigma), LockWindow(width, mean - 4 * sigma)]


class LockMonitor:
    """The controller's lock rule on the detector's window.

    From the first divider edge after release, each reference edge pairs with the divider edges
    nearest it. One edge gives the window a reading (divider minus reference edge, less the static
    offset, plus the window's offset at lock), seen one cycle later and WINDOW_SYNC_CYCLES after
    that; none or two is a slip of the edge count. locked asserts after LOCK_IN_CYCLES readings in
    a row inside +-W with no slip, drops after LOCK_OUT_CYCLES in a row outside +-2W or once the
    count has moved LOSS_COUNT from its value at lock. With no locked LOCK_CAPTURE_CYCLES after
    release, the capture has timed out."""

    def __init__(self, window, static_offset_s, released_s, period_s):
        self.window = window
        self.static_offset = static_offset_s
        self.released = released_s
        self.period = period_s
        self.pairs = {}  # reference edge, counted in periods -> divider edges nearest it
        self.first = None  # reference edge of the first divider edge after release
        self.run = 0
        self.outside = 0
        self.count = 0  # divider minus reference edges from the first divider edge
        self.count_at_lock = 0
        self.locked = False
        self.locked_at = None  # latest rise of locked
        self.dropped = 0
        self.timed_out = False
        self.spans = []  # [rise, end] of locked, each end where a held output has stopped

    def feed(self, reference_s, edges):
        """One reference period from reference_s with the divider edges in it."""
        following = reference_s + self.period
        for edge in edges:
            if edge <= self.released:
                continue
            nearest = reference_s if edge - reference_s < following - edge else following
            key = round(nearest / self.period)
            if self.first is None:
                self.first = key
            self.pairs.setdefault(key, []).append(edge)
        # the pairs of the edge at reference_s are complete once its second half has run
        key = round(reference_s / self.period)
        seen = following + WINDOW_SYNC_CYCLES * self.period
        if self.first is not None and key >= self.first:
            self._judge(reference_s, self.pairs.pop(key, []), seen)
        if self.locked_at is None and seen - self.released > constant("LOCK_CAPTURE_CYCLES") * self.period:
            self.timed_out = True

    def _judge(self, reference_s, found, seen):
        self.count += len(found) - 1
        if self.locked and abs(self.count - self.count_at_lock) >= constant("LOSS_COUNT"):
            self._drop(seen)
        if len(found) != 1:
            self.run = 0
            return
        reading = found[0] - reference_s - self.static_offset + self.window.offset_s
        width = self.window.width_s
        self.run = self.run + 1 if abs(reading) <= width else 0
        self.outside = self.outside + 1 if abs(reading) > 2 * width else 0
        if self.locked and self.outside >= constant("LOCK_OUT_CYCLES"):
            self._drop(seen)
        elif not self.locked and self.run >= constant("LOCK_IN_CYCLES"):
            self.locked = True
            self.locked_at = seen
            self.count_at_lock = self.count
            self.spans.append([seen, math.inf])

    def _drop(self, seen):
        self.locked = False
        self.dropped += 1
        self.run = 0
        # a held output stops before the controller's first change, HOLD_LATENCY_CYCLES later
        self.spans[-1][1] = seen + constant("HOLD_LATENCY_CYCLES") * self.period

    @property
    def slow(self):
        """The count fell behind: the ring is slow, and the neighbour to try is the faster band."""
        return self.count < 0


# CONTROLLER
# the start-up, search and N-change sequences of the controller description, one reference
# period a step, with the register table's constants

SETTLED_S = 5e-12  # phase error the lock and relock figures hold to
TAIL_S = 200e-9  # the error must stay inside SETTLED_S this long to count as settled
RAMP_S = 20e-9  # supply ramp before the bias starts, as the start-up deck drives it
COLD_WINDOW_S = 2.5e-6  # from release; past the capture timeout, so a retry is never needed inside
RELOCK_WINDOW_S = 1.2e-6  # from the N change
REFERENCE_LOSS_S = 200e-9  # the reference's absence in the return sequence, whole periods
SUPPLY_ENDS_V = (0.665, 0.735)  # 0.7 V +-5%: a band stored at one end wakes at the other
OTHER_SUPPLY_DIVISORS = (16, 20, 24)  # a printed figure, so the ends and the middle of N only
CHECK_CYCLES = 25  # reference cycles between settling checks


def constant(name):
    value = getattr(registers, name, None)
    if value is None:
        raise ValueError(f"the register table has no {name}")
    return value


def decision_edges(index):
    """Divider edges that search decision index (from 0) counts: fewer in the first decisions."""
    if index < constant("SEARCH_COARSE_DECISIONS"):
        return constant("SEARCH_COARSE_EDGES")
    if index == 6:
        return constant("SEARCH_NEAREST_EDGES")
    return constant("SEARCH_EDGES")


def decision(plant, divisor, bands, edges=None):
    """One search decision: div_load at this edge, K divider edges against K reference edges.

    bands: the band code, or two codes that alternate on alternate reference cycles. edges: K,
    SEARCH_EDGES by default. Returns True when the ring is fast."""
    edges = constant("SEARCH_EDGES") if edges is None else edges
    counted = 0
    # the flag sampled at the K-th reference edge is read two edges later, past its synchroniser
    for cycle in range(edges + 2):
        band = bands[cycle % len(bands)]
        found = plant.step(band=band, divisor=divisor, preset=True, bypass=True, load=cycle == 0)
        if cycle < edges:
            counted += len(found)
    return counted >= edges


def search(plant, divisor):
    """Binary search at vmid, then the nearer of the two boundary codes; no extra decision at 63."""
    band = 0
    for index, bit in enumerate(reversed(range(6))):
        trial = band | (1 << bit)
        if decision(plant, divisor, (trial,), decision_edges(index)):
            band = trial
    if band == 63:
        return band
    # the ring runs near the mean of the two codes; fast means the slower code is nearer
    return band + 1 if decision(plant, divisor, (band, band + 1), decision_edges(6)) else band


def release(plant, divisor, band):
    plant.step(band=band, code=registers.PUMP_CODES[divisor], divisor=divisor, preset=False, load=True,
               bypass=False)


def settled_from(plant, start_s):
    """Time from start_s to the first divider edge after which every edge has stayed within
    SETTLED_S of the static offset for TAIL_S, or None."""
    edges, errors = plant.phase_errors()
    keep = edges > start_s
    edges, errors = edges[keep], errors[keep] - plant.blocks.static_offset_s
    outside = np.nonzero(np.abs(errors) >= SETTLED_S)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first < len(edges) and edges[-1] - edges[first] >= TAIL_S:
        return float(edges[first] - start_s)
    return None


def track(plant, start_s, window_s, monitors=(), stop_on_timeout=False, stop_on_all_timeouts=False):
    """Run from a release until the loop has settled and every monitor has locked or timed out, or to
    start_s + window_s; with stop_on_timeout, also at a monitor's capture time-out, and with
    stop_on_all_timeouts once every monitor has timed out. Returns the settling time from start_s,
    or None."""
    settled = None
    cycle = 0
    while True:
        reference = plant.time
        edges = plant.step()
        for monitor in monitors:
            monitor.feed(reference, edges)
        if stop_on_timeout and any(monitor.timed_out for monitor in monitors):
            return settled
        if stop_on_all_timeouts and monitors and all(monitor.timed_out for monitor in monitors):
            return settled
        cycle += 1
        if cycle % CHECK_CYCLES:
            continue
        if settled is None:
            settled = settled_from(plant, start_s)
        done = all(monitor.locked or monitor.timed_out for monitor in monitors)
        if (settled is not None and done) or plant.time >= start_s + window_s:
            return settled


def capture(plant, divisor, band, window, start_s, window_s, search_first):
    """Release on band and run the capture time-out's retries on one window: a search first where
    the band was stored (search_first), then up to RETRIES neighbour bands. Returns the monitor
    that ended it: locked, or timed out where cal_fail would be set."""
    tries = 0
    while True:
        monitor = LockMonitor(window, plant.blocks.static_offset_s, plant.time, plant.period)
        release(plant, divisor, band)
        track(plant, start_s, window_s, (monitor,), stop_on_timeout=True)
        if not monitor.timed_out:
            return monitor
        if search_first:
            search_first = False
            band = search(plant, divisor)
            continue
        if tries == constant("RETRIES"):
            return monitor
        tries += 1
        # the ring is slow when the count fell behind, so the neighbour is the faster band
        band = max(0, band - 1) if monitor.slow else min(63, band + 1)
        for _ in range(constant("PRESET_CYCLES")):
            plant.step(band=band, preset=True)


def lock_times(monitors, start_s):
    """Each monitor's time from start_s to its last rise of locked, or None where it is not locked."""
    return [monitor.locked_at - start_s if monitor.locked and monitor.locked_at is not None else None
            for monitor in monitors]


def shortfall_pct(plant, spans=None):
    """How much shorter than the target, 1 / (N x reference), the shortest ring period is, in per
    cent (0 if none is shorter), over the periods that start inside spans ((start, end) pairs), by
    default all. N is the one in force in the loop, so the old lock's periods before an N change
    are judged against the old N. The shortest period is taken as the inverse of the highest
    frequency, a bound."""
    worst = 0.0
    for start, ratio in plant.periods:
        if ratio > 1 and (spans is None or any(low <= start < high for low, high in spans)):
            worst = max(worst, 1 - 1 / ratio)
    return 100 * worst


def report(output, ends, plants):
    """Held and unheld figures of one sequence: ends holds (plant, monitor, spans before release) for
    each window; the held output carries the ring only while that window's locked is high."""
    if output is None:
        return
    output["held"] = [shortfall_pct(plant, [tuple(span) for span in spans + monitor.spans])
                      for plant, monitor, spans in ends]
    output["unheld"] = max(shortfall_pct(plant) for plant in plants)


def cold_start(blocks, divisor, window_s=COLD_WINDOW_S, windows=(), retry=None, output=None):
    """Supply ramp start to settled lock at N: bias wait, search with the bias filter bypassed, release.

    Returns (seconds, settled, band, locked): locked holds, for each window, the time from the
    supply ramp's start to locked, or None. Time 0 of the plant is the end of the supply ramp. A
    loop that has not settled by the window's end gives the window's end, a lower bound. retry:
    a set of the windows (indices) whose capture time-out is run through its retries, each taken
    from the set when it is; by default all, and the others give None at a time-out. output: a
    dict that gets the held and unheld figures (report)."""

    def start():
        plant = Plant(blocks, band=constant("RESET_BAND"), code=registers.PUMP_CODES[divisor], divisor=divisor,
                      supply_time_s=0.0, bypass=True)
        plant.preset = True
        # the hold is up from reset and held is back within the bias wait
        for _ in range(max(constant("BIAS_WAIT_CYCLES"), constant("HOLD_LATENCY_CYCLES"))):
            plant.step(preset=True, bypass=True)
        return plant, search(plant, divisor)

    plant, band = start()
    released = plant.time
    monitors = [LockMonitor(window, blocks.static_offset_s, released, plant.period) for window in windows]
    release(plant, divisor, band)
    settled = track(plant, released, window_s, monitors)
    locked = [None if time is None else RAMP_S + released + time for time in lock_times(monitors, released)]
    ends = [(plant, monitor, []) for monitor in monitors]
    plants = [plant]
    for index, monitor in enumerate(monitors):
        if monitor.timed_out and (retry is None or index in retry):
            if retry is not None:
                retry.discard(index)
            # the capture time-out changes the sequence: run it again on this window alone
            again, band_again = start()
            ended = capture(again, divisor, band_again, windows[index], again.time, 2 * window_s, False)
            (time,) = lock_times([ended], 0.0)
            locked[index] = None if time is None else RAMP_S + time
            ends[index] = (again, ended, [])
            plants.append(again)
    report(output, ends, plants)
    if settled is None:
        return RAMP_S + plant.time, False, band, locked
    return RAMP_S + released + settled, True, band, locked


def calibrate_all(blocks, band_scale=None):
    """Every N searched in turn, as the calibrate-all register bit runs it; returns N -> band.

    band_scale: the ring at another supply (Plant)."""
    plant = Plant(blocks, band=constant("RESET_BAND"), code=registers.PUMP_CODES[DIVISORS[0]], divisor=DIVISORS[0],
                  bypass=True, band_scale=band_scale)
    plant.preset = True
    return {divisor: search(plant, divisor) for divisor in DIVISORS}


def locked_plant(blocks, band, divisor, cycles=0):
    """A plant at lock at N on band, the divider edge at the static offset, as relock starts, run
    for cycles reference periods."""
    control = blocks.lock_control(band, divisor * blocks.reference_hz)
    plant = Plant(blocks, band=band, code=registers.PUMP_CODES[divisor], divisor=divisor,
                  control=blocks.vmid if control is None else control, first_edge_s=blocks.static_offset_s)
    for _ in range(cycles):
        plant.step()
    return plant


def hold_wait(plant, hold):
    """The edges from raising the hold to the first change: the controller waits for held."""
    for _ in range(constant("HOLD_LATENCY_CYCLES") if hold else 0):
        plant.step()


def relock(blocks, bands, start, target, window_s=RELOCK_WINDOW_S, locked_cycles=8, trace=None, windows=(),
           retry=None, hold=True, output=None):
    """N change from a settled lock at start to target with stored bands.

    Returns (seconds, settled, locked): locked holds, for each window, the time from the N change
    to locked, or None. An unsettled loop gives the window, a lower bound. trace: a dict that gets
    the plant and the time of the N change. retry: as for cold_start. hold: the hold bit; locked
    falls with the N change, and nothing changes for HOLD_LATENCY_CYCLES. output: as for
    cold_start; the old lock runs on the held output until the first change."""

    def change():
        plant = locked_plant(blocks, bands[start], start, locked_cycles)
        changed = plant.time
        hold_wait(plant, hold)
        before = [(0.0, plant.time)]
        for _ in range(constant("PRESET_CYCLES")):
            plant.step(band=bands[target], code=registers.PUMP_CODES[target], divisor=target, preset=True)
        return plant, changed, before

    plant, changed, before = change()
    if trace is not None:
        trace.update(plant=plant, changed=changed)
    monitors = [LockMonitor(window, blocks.static_offset_s, plant.time, plant.period) for window in windows]
    release(plant, target, bands[target])
    settled = track(plant, changed, window_s, monitors)
    locked = lock_times(monitors, changed)
    ends = [(plant, monitor, before) for monitor in monitors]
    plants = [plant]
    for index, monitor in enumerate(monitors):
        if monitor.timed_out and (retry is None or index in retry):
            if retry is not None:
                retry.discard(index)
            # a release from a stored band that times out searches first
            again, changed_again, before_again = change()
            ended = capture(again, target, bands[target], windows[index], changed_again, 2 * window_s, True)
            (locked[index],) = lock_times([ended], changed_again)
            ends[index] = (again, ended, before_again)
            plants.append(again)
    report(output, ends, plants)
    if settled is None:
        return plant.time - changed, False, locked
    return settled, True, locked


def sequence(begin, divisor, window_s, windows, search_first, output):
    """Release after begin() and track to lock, with the capture time-out's retries; a window that
    times out runs the sequence again on its own. begin() returns the plant, the time the figures
    count from, the spans before release in which a held output runs, and the band to release on.
    Returns (locked, settled): for each window the time to locked or None, and whether the loop
    settled."""
    plant, start, before, band = begin()
    monitors = [LockMonitor(window, plant.blocks.static_offset_s, plant.time, plant.period) for window in windows]
    release(plant, divisor, band)
    # each time-out runs the sequence again, so a run in which every window has timed out stops
    settled = track(plant, start, window_s, monitors, stop_on_all_timeouts=True)
    locked = lock_times(monitors, start)
    ends = [(plant, monitor, before) for monitor in monitors]
    plants = [plant]
    for index, monitor in enumerate(monitors):
        if monitor.timed_out:
            again, start_again, before_again, band_again = begin()
            ended = capture(again, divisor, band_again, windows[index], start_again, 2 * window_s, search_first)
            (locked[index],) = lock_times([ended], start_again)
            ends[index] = (again, ended, before_again)
            plants.append(again)
    report(output, ends, plants)
    if output is not None:
        output["timeouts"] = sum(monitor.timed_out for monitor in monitors)
    return locked, settled is not None


def lost(blocks, bands, divisor, windows=(), hold=True, locked_cycles=8, output=None):
    """Loss of lock at a settled lock at N on its stored band, then a search for N and a release.

    The loss itself is not modelled: locked falls at a reference edge with the ring, the filter and
    the band where the lock left them, and the held output runs on them until the search starts.
    Returns the locked times from the loss (sequence)."""

    def begin():
        plant = locked_plant(blocks, bands[divisor], divisor, locked_cycles)
        loss = plant.time
        hold_wait(plant, hold)
        before = [(0.0, plant.time)]
        return plant, loss, before, search(plant, divisor)

    return sequence(begin, divisor, COLD_WINDOW_S, windows, False, output)


def reference_return(blocks, bands, divisor, windows=(), locked_cycles=8, loss_s=None, output=None):
    """The reference stops at a settled lock at N for loss_s and comes back on its old grid; then a
    search for N and a release.

    While the reference is away, the controller stands still and the detector's down pulse stays
    on from the next divider edge, so the sink pulls vctrl towards vss; reference_lost clears
    locked after REFERENCE_STILL_EDGES divider edges, and the held output runs to one period
    after that. The search starts HOLD_LATENCY_CYCLES reference edges after the return, hold bit
    set or clear: the hold has been up since the loss, and held and reference_lost each cross on
    the returned reference. Returns the locked times from the return (sequence)."""
    loss_s = REFERENCE_LOSS_S if loss_s is None else loss_s

    def begin():
        plant = locked_plant(blocks, bands[divisor], divisor, locked_cycles)
        edges, stopped = 0, None
        for _ in range(round(loss_s * blocks.reference_hz)):
            edges += len(plant.coast(plant.period))
            if stopped is None and edges >= constant("REFERENCE_STILL_EDGES"):
                stopped = plant.time + plant.period
        returned = plant.time
        before = [(0.0, returned if stopped is None else stopped)]
        hold_wait(plant, True)
        return plant, returned, before, search(plant, divisor)

    return sequence(begin, divisor, COLD_WINDOW_S, windows, False, output)


def wake(blocks, bands, divisor, windows=(), band_scale=None, output=None):
    """Power-down exit at N: pd falls at time 0 with preset high (filter at vmid) and the stored
    band in the band register; WAKE_WAIT_CYCLES for the bias, then the stored band and pump code,
    PRESET_CYCLES of preset and the release. Preset also bypasses the ring's bias filter. The bias
    starts from zero after pd as after the supply ramp, within the blocks' wake start-up. A capture
    time-out searches first. band_scale: the ring at another supply than the one that stored the
    band (Plant). Returns the locked times from pd falling (sequence)."""

    def begin():
        plant = Plant(blocks, band=bands[divisor], code=registers.PUMP_CODES[divisor], divisor=divisor,
                      supply_time_s=0.0, bypass=True, bias_start_s=blocks.wake_bias_s, band_scale=band_scale)
        plant.preset = True
        for _ in range(constant("WAKE_WAIT_CYCLES")):
            plant.step(preset=True, bypass=True)
        for _ in range(constant("PRESET_CYCLES")):
            plant.step(band=bands[divisor], code=registers.PUMP_CODES[divisor], divisor=divisor, preset=True,
                       bypass=True)
        return plant, 0.0, [], bands[divisor]

    return sequence(begin, divisor, COLD_WINDOW_S, windows, True, output)


# FIGURES

def linear_figures(blocks, bands):
    """Bandwidth and phase margin at each N, at the lock point of the band the search picked."""
    figures = {}
    for divisor in DIVISORS:
        target = divisor * blocks.reference_hz
        control = blocks.lock_control(bands[divisor], target)
        if control is None:
            raise ValueError(f"N = {divisor}: band {bands[divisor]} does not reach {target / 1e9:.3f} GHz")
        loop = blocks.loop(divisor, bands[divisor], registers.PUMP_CODES[divisor], control)
        figures[divisor] = {"band": bands[divisor], "control_v": control, "kv_hz_per_v": loop.ring_hz_per_v,
                            "pump_a": loop.pump_a, "bandwidth_hz": bandwidth_hz(loop),
                            "phase_margin_deg": phase_margin_deg(loop)}
    return figures


def search_figures(blocks, bands):
    """The largest error of the searched bands at vmid, and the N whose band a search with every
    decision at SEARCH_EDGES would change."""
    error = max(abs(float(blocks.ring.frequency(bands[divisor], blocks.vmid)) / (divisor * blocks.reference_hz) - 1)
                for divisor in DIVISORS)
    plant = Plant(blocks, band=constant("RESET_BAND"), code=registers.PUMP_CODES[DIVISORS[0]], divisor=DIVISORS[0],
                  bypass=True)
    plant.preset = True
    changes = 0
    for divisor in DIVISORS:
        band = 0
        for bit in reversed(range(6)):
            trial = band | (1 << bit)
            if decision(plant, divisor, (trial,)):
                band = trial
        if band != 63 and decision(plant, divisor, (band, band + 1)):
            band += 1
        changes += int(band != bands[divisor])
    return {"search_error_pct": 100 * error, "search_coarse_changes": changes}


class Watch:
    """The windows still watched through one kind of sequence: a window drops out once a sequence
    has not locked on it, and keeps its retries for its first time-out."""

    def __init__(self, windows):
        self.all = list(windows)
        self.active = list(range(len(self.all)))
        self.unretried = set(self.active)
        self.retry = set()

    def windows(self):
        # the retry set is indexed by position in the watched list
        self.retry.clear()
        self.retry.update(position for position, index in enumerate(self.active) if index in self.unretried)
        return [self.all[index] for index in self.active]

    def seen(self, locked):
        """Results of the watched windows, spread back over all, None for the dropped ones."""
        result = [None] * len(self.all)
        used = set(position for position in range(len(self.active))) - self.retry
        for position, index in enumerate(self.active):
            result[index] = locked[position]
            if position in used:
                self.unretried.discard(index)
        self.active = [index for index in self.active if result[index] is not None]
        return result


def _worst_lock(times, limit_s):
    """(worst time, all locked) over {key: [time or None for each window]}; None counts as limit_s."""
    worst, held = None, True
    for key, values in times.items():
        for index, value in enumerate(values):
            if value is None:
                held, value = False, limit_s
            if worst is None or value > worst[0]:
                worst = (value, key, index)
    return worst, held


def evaluate(blocks, pairs=None, windows=()):
    """The model bench's figures at one corner.

    windows: the lock windows that the lock rule runs on (corner_windows); the time to locked is
    the worst over them."""
    bands = calibrate_all(blocks)
    linear = linear_figures(blocks, bands)
    figures = {
        "bw_min_mhz": min(item["bandwidth_hz"] for item in linear.values()) / 1e6,
        "bw_max_mhz": max(item["bandwidth_hz"] for item in linear.values()) / 1e6,
        "pm_min_deg": min(item["phase_margin_deg"] for item in linear.values()),
    }
    for divisor, item in linear.items():
        figures[f"band_n{divisor}"] = item["band"]
        figures[f"vctrl_n{divisor}"] = item["control_v"]
        figures[f"bw_n{divisor}_mhz"] = item["bandwidth_hz"] / 1e6
        figures[f"pm_n{divisor}_deg"] = item["phase_margin_deg"]
    figures.update(search_figures(blocks, bands))

    # a time-out fails either row (it comes 1.02 us after release), so each window runs its retries
    # at its first time-out of each sequence; a window that has not locked once is watched no more
    # in that sequence, and its figure is a lower bound
    # outputs: the held and unheld figures of each kind of sequence, each case
    outputs = {kind: {} for kind in SEQUENCES}
    colds, cold_locks = {}, {}
    watch = Watch(windows)
    for divisor in DIVISORS:
        output = outputs["start"][divisor] = {}
        seconds, settled, _, locked = cold_start(blocks, divisor, windows=watch.windows(), retry=watch.retry,
                                                 output=output)
        colds[divisor] = (seconds, settled)
        cold_locks[divisor] = watch.seen(locked)
    worst = max(colds, key=lambda divisor: colds[divisor][0])
    figures["cold_lock_us"] = colds[worst][0] * 1e6
    figures["cold_lock_settled"] = int(all(settled for _, settled in colds.values()))
    figures["cold_lock_worst_n"] = worst

    times, relock_locks = {}, {}
    watch = Watch(windows)
    for start, target in pairs or [(a, b) for a in DIVISORS for b in DIVISORS if a != b]:
        output = outputs["change"][(start, target)] = {}
        seconds, settled, locked = relock(blocks, bands, start, target, windows=watch.windows(), retry=watch.retry,
                                          output=output)
        times[(start, target)] = (seconds, settled)
        relock_locks[(start, target)] = watch.seen(locked)
    worst = max(times, key=lambda pair: times[pair][0])
    figures["relock_ns"] = times[worst][0] * 1e9
    figures["relock_settled"] = int(all(settled for _, settled in times.values()))
    figures["relock_worst_from_n"], figures["relock_worst_to_n"] = worst

    if windows:
        (value, divisor, index), held = _worst_lock(cold_locks, RAMP_S + COLD_WINDOW_S)
        figures["locked_start_us"] = value * 1e6
        figures["locked_start_held"] = int(held)
        figures["locked_start_worst_n"] = divisor
        figures["locked_start_offset_ps"] = windows[index].offset_s * 1e12
        (value, pair, index), held = _worst_lock(relock_locks, RELOCK_WINDOW_S)
        figures["locked_relock_ns"] = value * 1e9
        figures["locked_relock_held"] = int(held)
        figures["locked_relock_worst_from_n"], figures["locked_relock_worst_to_n"] = pair
        figures["locked_relock_offset_ps"] = windows[index].offset_s * 1e12
        figures["window_ps"] = windows[0].width_s * 1e12
        figures.update(mode_figures(blocks, bands, windows, outputs))
    return figures


SEQUENCES = ("start", "change", "loss", "return", "wake")


def mode_figures(blocks, bands, windows, outputs):
    """The held output over every sequence that relocks or searches, and the wake.

    outputs: the start and N-change sequences' held and unheld figures, by kind and case; this
    adds the loss, return and wake sequences at every N. The unheld figure of each sequence is
    read from the same run: the hold changes no sequence but the N change and the loss, and there
    the plant holds its lock exactly through the hold's edges, so the run without the hold is the
    same run those edges earlier."""
    figures = {}
    limit = COLD_WINDOW_S
    locks = {"loss": {}, "return": {}, "wake": {}}
    runs = {"loss": lambda divisor, output: lost(blocks, bands, divisor, windows, output=output),
            "return": lambda divisor, output: reference_return(blocks, bands, divisor, windows, output=output),
            "wake": lambda divisor, output: wake(blocks, bands, divisor, windows, output=output)}
    for kind, run in runs.items():
        for divisor in DIVISORS:
            output = outputs[kind][divisor] = {}
            locks[kind][divisor], _ = run(divisor, output)
    for kind, name in (("loss", "locked_loss_ns"), ("return", "locked_return_ns")):
        (value, divisor, _), held = _worst_lock(locks[kind], limit)
        figures[name] = value * 1e9
        figures[name.replace("_ns", "_held")] = int(held)
        figures[name.replace("_ns", "_worst_n")] = divisor
    (value, divisor, worst), held = _worst_lock(locks["wake"], limit)
    figures["wake_ns"] = value * 1e9
    figures["wake_held"] = int(held)
    figures["wake_worst_n"] = divisor

    held, unheld = {}, {}
    for kind in SEQUENCES:
        cases = outputs[kind]
        held[kind] = max(((max(output["held"], default=0.0), case) for case, output in cases.items()),
                         key=lambda item: item[0])
        unheld[kind] = max(((output["unheld"], case) for case, output in cases.items()), key=lambda item: item[0])
        figures[f"held_{kind}_pct"] = held[kind][0]
        figures[f"unheld_{kind}_pct"] = unheld[kind][0]
    for label, table in (("held", held), ("unheld", unheld)):
        kind = max(table, key=lambda name: table[name][0])
        value, case = table[kind]
        figures[f"{label}_period_error_pct"] = value
        figures[f"{label}_period_sequence"] = SEQUENCES.index(kind)
        if isinstance(case, tuple):
            figures[f"{label}_period_from_n"], figures[f"{label}_period_n"] = case
        else:
            figures[f"{label}_period_n"] = case

    # WAKE AT THE OTHER END OF THE SUPPLY RANGE
    # the band stored by a calibrate-all at one end, the wake at the other; only the ring moves
    # blocks with no reading at another supply (hand-made blocks) have no such wake
    if blocks.supply_ring:
        cases, timeouts = {}, 0
        # the searches there visit bands that the corner's do not, which take the period's line; on
        # the window that set the wake row, as each time-out runs the wake again
        blocks = replace(blocks, ring=extended_ring(blocks.ring))
        windows = [windows[worst]]
        for stored, woken in (SUPPLY_ENDS_V, SUPPLY_ENDS_V[::-1]):
            stored_bands = calibrate_all(blocks, blocks.supply_scale(stored))
            scale = blocks.supply_scale(woken)
            for divisor in OTHER_SUPPLY_DIVISORS:
                output = {}
                cases[(stored, divisor)], _ = wake(blocks, stored_bands, divisor, windows, band_scale=scale,
                                                   output=output)
                timeouts += output["timeouts"]
        (value, (stored, divisor), _), held = _worst_lock(cases, limit)
        figures["wake_other_supply_ns"] = value * 1e9
        figures["wake_other_supply_held"] = int(held)
        figures["wake_other_supply_worst_n"] = divisor
        figures["wake_other_supply_stored_v"] = stored
        figures["wake_other_supply_timeouts"] = timeouts
    return figures
