"""Phase-domain model of the loop: linear analysis and an event-driven plant."""

import math
from dataclasses import dataclass, field

import numpy as np

from lomswallowpll.registers import PUMP_LSB_A, REFERENCE_HZ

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


def phase_margin_deg(loop):
    crossing = crossover_hz(loop)
    return float(180 + np.degrees(np.angle(open_loop(crossing, loop))))


# BLOCK FIGURES


@dataclass
class RingTable:
    """Ring frequency against band and control voltage, from the ring's transistor runs.

    controls: control voltages (V), increasing; frequencies[band][index] in Hz. Bands missing
    from the table are interpolated in period against the code, as the binary bank is close to
    linear in capacitance.
    """

    controls: np.ndarray
    frequencies: dict

    def frequency(self, band, control):
        control = np.clip(control, self.controls[0] - 0.1, self.controls[-1] + 0.1)
        if band in self.frequencies:
            return self._curve(self.frequencies[band], control)
        codes = sorted(self.frequencies)
        if not codes[0] <= band <= codes[-1]:
            raise ValueError(f"band {band} is outside the table ({codes[0]} to {codes[-1]})")
        upper = min(code for code in codes if code > band)
        lower = max(code for code in codes if code < band)
        share = (band - lower) / (upper - lower)
        period = ((1 - share) / self._curve(self.frequencies[lower], control)
                  + share / self._curve(self.frequencies[upper], control))
        return 1 / period

    def _curve(self, row, control):
        # linear between points, and beyond the ends along the end segments
        row = np.asarray(row, dtype=float)
        x = self.controls
        inside = np.interp(control, x, row)
        below = row[0] + (control - x[0]) * (row[1] - row[0]) / (x[1] - x[0])
        above = row[-1] + (control - x[-1]) * (row[-1] - row[-2]) / (x[-1] - x[-2])
        return np.where(control < x[0], below, np.where(control > x[-1], above, inside))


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
    preset_tau_s: float = 3.5e-9  # filter preset time constant
    reference_hz: float = REFERENCE_HZ
    notes: dict = field(default_factory=dict)

    def pump_current(self, code):
        """Source and sink current at a code: measured, else scaled from the nearest measured code."""
        if code <= 0:
            return 0.0, 0.0
        if code in self.pump_up_a:
            return self.pump_up_a[code], self.pump_down_a[code]
        if not self.pump_up_a:
            return code * PUMP_LSB_A, code * PUMP_LSB_A
        nearest = min(self.pump_up_a, key=lambda known: abs(known - code))
        return (self.pump_up_a[nearest] * code / nearest, self.pump_down_a[nearest] * code / nearest)

    def ring_gain(self, band, control, step=0.01):
        return float((self.ring.frequency(band, control + step) - self.ring.frequency(band, control - step))
                     / (2 * step))

    def loop(self, divisor, band, code, control):
        up, down = self.pump_current(code)
        return LoopParameters(pump_a=(up + down) / 2, resistor_ohm=self.resistor_ohm, c1_farad=self.c1_farad,
                              c2_farad=self.c2_farad, ring_hz_per_v=self.ring_gain(band, control),
                              divisor=divisor, reference_hz=self.reference_hz)


# PLANT

SUBSTEP_S = 100e-12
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
                 frequency_scale=1.0, supply_time_s=None, bypass=False, edge_jitter_s=0.0, seed=1):
        """first_edge_s: the first divider edge against the reference edge at time 0 (default one
        period). supply_time_s: end of the supply ramp (default long before), from which the bias
        settles."""
        self.blocks = blocks
        self.band = band
        self.code = code
        self.divisor = divisor
        self.period = 1 / blocks.reference_hz
        self.time = 0.0
        self.control = blocks.vmid if control is None else control
        self.zero = self.control if zero is None else zero
        self.frequency_scale = frequency_scale
        self.preset = False
        self.bypass = bypass
        self.detector = 0  # +1 up, -1 down, 0 idle
        self.ring_phase = 0.0
        self.bias_tau = blocks.bias_start_s / math.log(100) if blocks.bias_start_s > 0 else 0.0
        self.supply_time = -1.0 if supply_time_s is None else supply_time_s
        self.bias_copy = self._raw_bias(0.0)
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
        if self.bypass or self.blocks.filter_tau_s <= 0:
            bias = self._raw_bias(self.time + duration)
        else:
            target = self._raw_bias(self.time + duration / 2)
            bias = target + (self.bias_copy - target) * math.exp(-duration / self.blocks.filter_tau_s)
        return control, zero, bias

    def _pump(self):
        if self.preset or self.detector == 0:
            return 0.0
        up, down = self.blocks.pump_current(self.code)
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
                share = (node + 1) / 2
                rates.append(self._frequency(self.control + share * (control - self.control),
                                             self.bias_copy + share * (bias - self.bias_copy)))
            cycles = step * sum(rates) / 2
            if self.ring_phase + cycles < self.next_edge:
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
        if code is not None:
            self.code = code
        if divisor is not None:
            self.divisor = divisor
        if bypass is not None:
            self.bypass = bypass
        released = False
        if preset is not None:
            if preset:
                self.detector = 0
            released = self.preset and not preset
            self.preset = preset
        if load:
            self.next_edge = self.ring_phase + self.blocks.load_latency_cycles
        reference = self.time
        self.reference_edges.append(reference)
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
        if self.edge_jitter_s:
            return [edge + self.random.normal(0, self.edge_jitter_s) for edge in edges]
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
