import bisect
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
# Stands in for the model bench's tt tables until they exist, and is the one place to read them
# then. Figures from the first loop: ring 2.74 to 7.95 GHz over bands 63 to 0 at vmid 0.35 V,
# period linear in the code (2.3% a band near 6 GHz), Kv/f 0.45 /V at vmid falling to 0.2 /V
# toward the rails, so that the fine range reaches 8.5% each side; pump 2.5 uA a code;
# R 8 kOhm, C1 8 pF, C2 0.19 pF with the ring's input; static offset 3 ps; bias settled 11 ns
# after the supply ramp; ring bias filter 160 ns. The reload comes from the retimed divider of the
# second loop: 17.44 and 25.10 ring cycles at N = 16 and 24 (model bench at tt).
RING_FASTEST_HZ = 7.95e9
RING_SLOWEST_HZ = 2.74e9
CONTROLS_V = (0.15, 0.25, 0.35, 0.45, 0.55)
TUNING = (0.935, 0.955, 1.0, 1.045, 1.065)  # frequency over its value at vmid
REACH = (0.915, 1.085)  # the table's ends extended 0.1 V, as RingTable clips


class ScalarRingTable(RingTable):
    """RingTable's own interpolation in scalar arithmetic, for speed, where every band is in the table."""

    def __init__(self, controls, frequencies):
        super().__init__(controls, frequencies)
        self._points = [float(value) for value in self.controls]
        self._rows = {band: [float(value) for value in row] for band, row in self.frequencies.items()}

    def frequency(self, band, control):
        row = self._rows.get(band)
        if row is None or np.ndim(control):
            return super().frequency(band, control)
        points = self._points
        control = min(max(float(control), points[0] - 0.1), points[-1] + 0.1)
        if control <= points[0]:
            index = 0
        elif control >= points[-1]:
            index = len(points) - 2
        else:
            index = bisect.bisect_right(points, control) - 1
        slope = (row[index + 1] - row[index]) / (points[index + 1] - points[index])
        return row[index] + (control - points[index]) * slope


def tt_blocks(**changes):
    fastest, slowest = 1 / RING_FASTEST_HZ, 1 / RING_SLOWEST_HZ
    frequencies = {}
    for code in range(64):
        centre = 1 / (fastest + code * (slowest - fastest) / 63)
        frequencies[code] = [centre * share for share in TUNING]
    figures = dict(ring=ScalarRingTable(np.array(CONTROLS_V), frequencies), pump_up_a={}, pump_down_a={},
                   resistor_ohm=8e3, c1_farad=8e-12, c2_farad=0.19e-12, vmid=0.35, vdd=0.7,
                   static_offset_s=3e-12, load_latency_cycles=25.10,
                   load_latency_by_divisor={16: 17.44, 24: 25.10}, bias_start_s=11e-9,
                   filter_tau_s=160e-9, notes={"source": "first-loop figures at tt"})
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
