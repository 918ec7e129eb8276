import json
import logging
import os
from collections import deque
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from lomswallowpll import registers
from lomswallowpll.model import Blocks, Plant, RingTable

PERIOD_PS = 4000
EDGE_MARGIN_PS = 2  # a divider edge this close to a sampling edge makes no verdict
KEPT_EDGES = 2000
RESET_RELEASE_CYCLES = 2
LOG = logging.getLogger("lomswallowpll.logic")

CONTROL = 0x00
DIVISOR = 0x01
STATUS = 0x02
BAND_PAGE = 0x10
STATUS_BITS = {"locked": 0, "cal_fail": 1, "busy": 2, "refused": 3, "calibrating": 4, "searching": 5,
               "captured": 6}
OUTPUTS = ("band", "icp", "m", "a", "preset", "div_load", "locked", "cal_fail")
RESET_OUTPUTS = ("reg_read_data",) + OUTPUTS


class HarnessError(Exception):
    pass


# TT BLOCKS
# The model bench's tt tables of the second loop (its run in the CI run at c82f208), the one place
# that reads them. Ring: frequency at vmid of each band the model bench measures, and the tuning
# rows at vmid and 80 mV either side, read as a parabola as the model reads them; RingTable
# extends each row 0.1 V past its ends. Bands between measured ones take the period interpolated
# in the code, and bands past 48 the period extended from 40 to 48 (3.6 ps a code), which puts
# band 63 at 2.78 GHz at vmid; the ring bench's coverage at tt is 2.55 to 7.76 GHz over the
# control range. Each band takes the tuning shape of the nearest measured row.
RING_CONTROLS_V = (0.270152, 0.350152, 0.430152)
RING_CENTRE_HZ = {
    0: 7.25812e9, 1: 7.09453e9, 2: 6.93250e9, 3: 6.78628e9, 4: 6.61717e9,
    5: 6.48921e9, 6: 6.34807e9, 7: 6.21678e9, 8: 6.07211e9, 9: 5.95554e9,
    10: 5.83125e9, 11: 5.72348e9, 12: 5.60584e9, 13: 5.50983e9, 14: 5.39951e9,
    15: 5.30586e9, 16: 5.19491e9, 17: 5.10414e9, 18: 5.01832e9, 19: 4.93389e9,
    20: 4.84601e9, 21: 4.76640e9, 22: 4.69129e9, 23: 4.61823e9, 24: 4.53546e9,
    25: 4.46666e9, 26: 4.39558e9, 27: 4.33482e9, 28: 4.26477e9, 29: 4.20316e9,
    30: 4.14118e9, 31: 4.08377e9, 32: 4.01577e9, 33: 3.95804e9, 34: 3.90528e9,
    35: 3.85524e9, 36: 3.79924e9, 40: 3.60345e9, 48: 3.26812e9,
}
RING_ROWS_HZ = {
    9: (5.68667e9, 5.95554e9, 6.21448e9),
    11: (5.46428e9, 5.72348e9, 5.97288e9),
    13: (5.25765e9, 5.50983e9, 5.74691e9),
    15: (5.06370e9, 5.30586e9, 5.54178e9),
    18: (4.78384e9, 5.01832e9, 5.23974e9),
    21: (4.54913e9, 4.76640e9, 4.98030e9),
    24: (4.32335e9, 4.53546e9, 4.73362e9),
    28: (4.06723e9, 4.26477e9, 4.45365e9),
    32: (3.82836e9, 4.01577e9, 4.19284e9),
}
# code 18 at vmid, and against vctrl
PUMP_UP_A = {18: 41.1393e-6}
PUMP_DOWN_A = {18: 40.9698e-6}
PUMP_TABLE = {18: [[0.2, 0.35, 0.5], [40.5809e-6, 41.1428e-6, 37.6439e-6], [38.6233e-6, 40.9726e-6, 38.1472e-6]]}


def ring_centres():
    """Frequency at vmid of every band: measured, else from the period in the code."""
    measured = sorted(RING_CENTRE_HZ)
    centres = {}
    for band in range(64):
        if band in RING_CENTRE_HZ:
            centres[band] = RING_CENTRE_HZ[band]
            continue
        lower = max(code for code in measured if code < band)
        upper = min((code for code in measured if code > band), default=None)
        if upper is None:
            # past the last measured band, along the last measured segment
            lower, upper = measured[-2], measured[-1]
        share = (band - lower) / (upper - lower)
        period = (1 - share) / RING_CENTRE_HZ[lower] + share / RING_CENTRE_HZ[upper]
        centres[band] = 1 / period
    return centres


class ScalarRingTable(RingTable):
    """RingTable's parabola through three controls in scalar arithmetic, for speed, where every band
    is in the table."""

    def __init__(self, controls, frequencies):
        super().__init__(controls, frequencies, shape="parabola")
        if len(self.controls) != 3:
            raise ValueError("the scalar table holds three controls a band")
        x0, x1, x2 = (float(value) for value in self.controls)
        self._low, self._high, self._middle = x0 - 0.1, x2 + 0.1, x1
        self._coefficients = {}
        for band, (y0, y1, y2) in self.frequencies.items():
            # y1 + slope (x - x1) + curvature (x - x1)^2 through the three points
            left, right = (y0 - y1) / (x0 - x1), (y2 - y1) / (x2 - x1)
            curvature = (right - left) / (x2 - x0)
            self._coefficients[band] = (y1, left - curvature * (x0 - x1), curvature)

    def frequency(self, band, control):
        coefficients = self._coefficients.get(band)
        if coefficients is None or np.ndim(control):
            return super().frequency(band, control)
        offset = min(max(float(control), self._low), self._high) - self._middle
        centre, slope, curvature = coefficients
        return centre + offset * (slope + offset * curvature)


def ring_table():
    centre_index = RING_CONTROLS_V.index(0.350152)
    rows = {}
    for band, centre in ring_centres().items():
        nearest = min(RING_ROWS_HZ, key=lambda code: (abs(code - band), code))
        shape = RING_ROWS_HZ[nearest]
        rows[band] = [centre * value / shape[centre_index] for value in shape]
    return ScalarRingTable(np.array(RING_CONTROLS_V), rows)


def reach(blocks, band):
    """Lowest and highest frequency of a band over the table's reach, as shares of its vmid value."""
    controls = blocks.ring.controls
    centre = band_frequency(blocks, band)
    return (band_frequency(blocks, band, controls[0] - 0.1) / centre,
            band_frequency(blocks, band, controls[-1] + 0.1) / centre)


def tt_blocks(**changes):
    figures = dict(ring=ring_table(), pump_up_a=dict(PUMP_UP_A), pump_down_a=dict(PUMP_DOWN_A),
                   pump_table={code: [list(column) for column in columns] for code, columns in PUMP_TABLE.items()},
                   resistor_ohm=8e3, c1_farad=8e-12, c2_farad=0.18135e-12, vmid=0.350152, vdd=0.7,
                   static_offset_s=0.40081e-12, load_latency_cycles=25.0959,
                   load_latency_by_divisor={16: 17.4359, 24: 25.0959}, bias_start_s=57.4312e-9,
                   filter_tau_s=39.968e-6, bypass_step=0.000115952, bypass_drift=-0.000374612,
                   preset_tau_s=3.5e-9, notes={"source": "model bench at tt, second loop"})
    figures.update(changes)
    return Blocks(**figures)


def band_frequency(blocks, band, control=None, scale=1.0):
    return float(blocks.ring.frequency(band, blocks.vmid if control is None else control)) * scale


def threshold_hz(blocks, divisor):
    """Ring frequency above which a decision reads fast: the reload latency delays the count."""
    latency = blocks.latency(divisor) / divisor
    return divisor * registers.REFERENCE_HZ * (1 + (latency - 1) / registers.SEARCH_EDGES)


def expected_bands(blocks, divisor, scale):
    """Bands a settled search may end on: the boundary at the threshold and its neighbour."""
    threshold = threshold_hz(blocks, divisor)
    rates = [band_frequency(blocks, band, scale=scale) for band in range(64)]
    fast = [band for band in range(64) if rates[band] >= threshold]
    boundary = max(fast) if fast else 0
    allowed = {boundary, min(boundary + 1, 63)}
    # a threshold within 0.3% of a band may fall either way
    for band in (boundary, boundary + 1):
        if 0 <= band < 64 and abs(rates[band] / threshold - 1) < 0.003:
            allowed |= {max(band - 1, 0), min(band + 1, 63)}
    return allowed


# RESULTS

class Results:
    def __init__(self, path):
        self.path = Path(path)
        self.checks = []
        self.figures = {}
        self.cases = {}
        self.expected_cases = []

    def check(self, case, name, passed, detail=""):
        self.checks.append({"case": case, "check": name, "passed": bool(passed), "detail": str(detail)})
        LOG.info("%s %s: %s %s", "PASS" if passed else "FAIL", case, name, detail)
        return passed

    def write(self):
        failures = sum(1 for entry in self.checks if not entry["passed"])
        record = {"checks": self.checks, "failures": failures, "figures": self.figures, "cases": self.cases,
                  "expected_cases": self.expected_cases}
        self.path.write_text(json.dumps(record, indent=1))


def results_path():
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise HarnessError("LOGIC_RESULTS is not set")
    return path


# HARNESS

class Search:
    def __init__(self, divisor, scale):
        self.divisor = divisor
        self.scale = scale
        self.loads = []  # (time ps, band)
        self.biases = []  # ring bias at each load, share of settled
        self.result = None


class Harness:
    """Steps the plant at every reference edge and drives div_out at the plant's edges."""

    def __init__(self, dut, results, case):
        self.dut = dut
        self.results = results
        self.case = case
        self.plant = None
        self.blocks = None
        self.at_falling = False
        self.cycle_count = 0
        self.start_ps = 0
        self.edges = deque(maxlen=KEPT_EDGES)
        self.last_edge_ps = None
        self.drivers = []
        self.outputs = {}
        self.previous = {}
        self.searches = []
        self.open_search = None
        self.releases = []  # (cycle, band, divisor)
        self.release_pumps = []  # (divisor, icp)
        self.locked_rises = []
        self.locked_falls = []
        self.cal_fail_rises = []
        self.pending_table = {}  # divisor -> expected band from a calibrate-all search
        self.mixed_loads = []  # loads in the period that M or A changed

    def check(self, name, passed, detail=""):
        return self.results.check(self.case, name, passed, detail)

    # BUS AND RESET

    async def reset(self, cycles=3):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.div_out.value = 0
        for driver in self.drivers:
            driver.cancel()
        self.drivers = []
        for _ in range(cycles):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.div_out.value = 0
        dut.rst_n.value = 1
        # the controller's reset synchroniser ignores the bus for two edges
        for _ in range(RESET_RELEASE_CYCLES):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        self.at_falling = True

    async def _falling(self):
        # a bus call that ended on a falling edge must not wait for the next one, or the
        # rising edge between them would pass without a plant step
        if not self.at_falling:
            await FallingEdge(self.dut.clk)
        self.at_falling = False

    async def write(self, address, value):
        await self._falling()
        self.dut.reg_write.value = 1
        self.dut.reg_address.value = address
        self.dut.reg_write_data.value = value
        await self.cycle()
        await FallingEdge(self.dut.clk)
        self.dut.reg_write.value = 0
        self.at_falling = True

    async def read(self, address):
        await self._falling()
        self.dut.reg_address.value = address
        await self.cycle()
        return self._integer("reg_read_data")

    async def status(self):
        value = await self.read(STATUS)
        return {name: bool(value >> bit & 1) for name, bit in STATUS_BITS.items()}

    # STEPPING

    def _integer(self, name):
        value = getattr(self.dut, name).value
        try:
            return int(value)
        except ValueError as error:
            raise HarnessError(f"{name} is not known: {value}") from error

    def _read_outputs(self):
        return {name: self._integer(name) for name in OUTPUTS}

    async def begin(self, blocks, **plant_options):
        """Create the plant at the next reference edge from the controller's outputs there."""
        self.blocks = blocks
        self.at_falling = False
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        outputs = self._read_outputs()
        self.start_ps = cocotb.utils.get_sim_time("ps")
        self.plant = Plant(blocks, outputs["band"], outputs["icp"], 4 * outputs["m"] + outputs["a"],
                           bypass=bool(outputs["preset"]), **plant_options)
        self.plant.preset = bool(outputs["preset"])
        self._step(outputs)

    async def cycle(self):
        self.at_falling = False
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self._step(self._read_outputs())

    def _step(self, outputs):
        divisor = 4 * outputs["m"] + outputs["a"]
        now = cocotb.utils.get_sim_time("ps")
        if now - self.start_ps != round(self.plant.time * 1e12):
            raise HarnessError(f"plant at {self.plant.time * 1e12:.0f} ps, simulation at {now - self.start_ps} ps")
        self._events(outputs, divisor, now)
        edges = self.plant.step(band=outputs["band"], code=outputs["icp"], divisor=divisor,
                                preset=bool(outputs["preset"]), load=bool(outputs["div_load"]),
                                bypass=bool(outputs["preset"]))
        times = [self.start_ps + round(edge * 1e12) for edge in edges]
        times = [max(time, now + 1) for time in times]
        if times:
            self.drivers.append(cocotb.start_soon(self._drive(times)))
            self.drivers = [driver for driver in self.drivers if not driver.done()]
        self.edges.extend(times)
        self.previous = self.outputs
        self.outputs = outputs
        self.cycle_count += 1

    async def _drive(self, times):
        for time in times:
            gap = PERIOD_PS if self.last_edge_ps is None else time - self.last_edge_ps
            self.last_edge_ps = time
            high = int(min(max(0.45 * gap, 100), 2000))
            now = cocotb.utils.get_sim_time("ps")
            if time > now:
                await Timer(time - now, unit="ps")
            self.dut.div_out.value = 1
            await Timer(high, unit="ps")
            self.dut.div_out.value = 0

    async def run(self, limit, until=None):
        """Up to limit cycles; True once until() holds."""
        for _ in range(limit):
            await self.cycle()
            if until is not None and until():
                return True
        return until is None

    # EVENTS

    def _events(self, outputs, divisor, now):
        previous = self.outputs
        if outputs["div_load"] and outputs["preset"]:
            if self.open_search is not None and self.open_search.divisor != divisor:
                self._close_search(None)
            if self.open_search is None:
                self.open_search = Search(divisor, self.plant.frequency_scale)
            self.open_search.loads.append((now, outputs["band"]))
            self.open_search.biases.append(self.plant.bias_copy)
        if outputs["div_load"] and previous and 4 * previous["m"] + previous["a"] != divisor:
            self.mixed_loads.append(self.cycle_count)
        if outputs["div_load"] and not outputs["preset"]:
            if self.open_search is not None:
                # calibrate-all ends on a release at another N
                self._close_search(outputs["band"] if self.open_search.divisor == divisor else None)
            self.releases.append((self.cycle_count, outputs["band"], divisor))
            self.release_pumps.append((divisor, outputs["icp"]))
        if previous:
            if outputs["locked"] and not previous["locked"]:
                self.locked_rises.append(self.cycle_count)
            if previous["locked"] and not outputs["locked"]:
                self.locked_falls.append(self.cycle_count)
            if outputs["cal_fail"] and not previous["cal_fail"]:
                self.cal_fail_rises.append(self.cycle_count)

    def finish_searches(self):
        if self.open_search is not None:
            self._close_search(None)

    def _flag(self, load_ps):
        """Whether the K-th divider edge after the load's clear came before the K-th reference edge."""
        clear_end = load_ps + PERIOD_PS // 2
        sample = load_ps + registers.SEARCH_EDGES * PERIOD_PS
        if any(abs(edge - clear_end) <= EDGE_MARGIN_PS for edge in self.edges):
            return None
        counted = sorted(edge for edge in self.edges if clear_end < edge <= sample + EDGE_MARGIN_PS)
        if len(counted) < registers.SEARCH_EDGES:
            return False
        edge = counted[registers.SEARCH_EDGES - 1]
        if abs(edge - sample) <= EDGE_MARGIN_PS:
            return None
        return edge < sample

    def _close_search(self, result):
        search, self.open_search = self.open_search, None
        self.searches.append(search)
        loads = search.loads
        name = f"search {len(self.searches)} (N = {search.divisor})"
        code, trial_bit = 0, 32
        for decision in range(6):
            trial = code | trial_bit
            if decision >= len(loads):
                self.check(f"{name}: decisions", False, f"{len(loads)} loads")
                return
            if not self.check(f"{name}: decision {decision + 1} band", loads[decision][1] == trial,
                              f"band {loads[decision][1]}, expected {trial}"):
                return
            flag = self._flag(loads[decision][0])
            if flag is None:
                # a tie: follow the controller
                if decision + 1 < len(loads):
                    flag = bool(loads[decision + 1][1] & trial_bit)
                else:
                    flag = decision == 5
            code = trial if flag else code
            trial_bit >>= 1
        if code == 63:
            expected = 63
            self.check(f"{name}: no decision past band 63", len(loads) == 6, f"{len(loads)} loads")
        else:
            if not self.check(f"{name}: nearest-band decision", len(loads) == 7 and loads[6][1] == code,
                              f"{len(loads)} loads, last band {loads[-1][1]}, expected {code}"):
                return
            flag = self._flag(loads[6][0])
            if flag is None:
                flag = result == code + 1
            expected = code + 1 if flag else code
        if result is None:
            self.pending_table[search.divisor] = expected
        else:
            self.check(f"{name}: result", result == expected, f"band {result}, expected {expected}")
        allowed = expected_bands(self.blocks, search.divisor, search.scale)
        self.check(f"{name}: nearest band", expected in allowed,
                   f"band {expected}, settled ring allows {sorted(allowed)}")
