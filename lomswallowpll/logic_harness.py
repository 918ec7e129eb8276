import dataclasses
import json
import logging
import os
from collections import deque
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from lomswallowpll import registers
from lomswallowpll.logic_tables import TableError, read_table, table_path
from lomswallowpll.model import Plant, RingTable

PERIOD_PS = 4000
EDGE_MARGIN_PS = 2  # a divider edge this close to a sampling edge makes no verdict
TIE = 0.003  # a trial band this close to its threshold may read either way
KEPT_EDGES = 2000
RESET_RELEASE_CYCLES = 2
LOG = logging.getLogger("lomswallowpll.logic")

CONTROL = 0x00
DIVISOR = 0x01
STATUS = 0x02
MODE = 0x03
BAND_PAGE = 0x10
STATUS_BITS = {"locked": 0, "cal_fail": 1, "busy": 2, "refused": 3, "calibrating": 4, "searching": 5,
               "reference_lost": 6, "feedback_lost": 7}
OUTPUTS = ("band", "icp", "m", "a", "preset", "div_load", "locked", "cal_fail", "post", "bypass", "hold", "pd")
RESET_OUTPUTS = ("reg_read_data",) + OUTPUTS
# outputs that change only under the hold, once held
HELD_OUTPUTS = ("band", "icp", "m", "a", "preset", "pd")
# MODE register fields
HOLD_BIT = 0x08
BYPASS_BIT = 0x04
POWER_DOWN_BIT = 0x10
MODE_RESET = HOLD_BIT
# post-divider: output cycles of the ring from hold to its enables off
TURN_OFF_CYCLES = 2
STOPPED_RING_HZ = 10e6  # a ring this slow turns nothing off within the hold's time-out
# the sequencer's states of power-down entry, power-down and wake, as encoded in the RTL
POWERING_STATES = (6, 7, 8)
WAKE_STATE = 8


class HarnessError(Exception):
    pass


# BLOCKS
# Tables of the released ring at tt, ss and ff, written by lomswallowpll/logic_tables.py from the
# model bench's blocks.json of a run (each file names its run) with every band filled in: bands
# not read at vmid take the period interpolated in the code, bands past the last read one the
# period extended along the last two, each with the shape of the nearest measured row.
CORNERS = ("tt", "ss", "ff")
# W that the emulated detector reads at each corner: the widest at ss until measured
WINDOW_BY_CORNER_PS = {corner: entry["width_ps"] for corner, entry in registers.WINDOW_BY_CORNER.items()}
_TABLES = {}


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


def corner_blocks(corner, **changes):
    """The blocks of a corner's table, with the ring in scalar form, changed as given."""
    if corner not in _TABLES:
        try:
            blocks = read_table(table_path(corner))
        except TableError as error:
            raise HarnessError(str(error)) from error
        blocks.ring = ScalarRingTable(blocks.ring.controls, blocks.ring.frequencies)
        blocks.notes = dict(blocks.notes, corner=corner)
        _TABLES[corner] = blocks
    return dataclasses.replace(_TABLES[corner], **changes) if changes else _TABLES[corner]


def reach(blocks, band):
    """Lowest and highest frequency of a band over the table's reach, as shares of its vmid value."""
    controls = blocks.ring.controls
    centre = band_frequency(blocks, band)
    return (band_frequency(blocks, band, controls[0] - 0.1) / centre,
            band_frequency(blocks, band, controls[-1] + 0.1) / centre)


def band_frequency(blocks, band, control=None, scale=1.0):
    return float(blocks.ring.frequency(band, blocks.vmid if control is None else control)) * scale


def decision_edges(decision):
    """K of a search decision, counted from 0: the first ones are coarse."""
    if decision < registers.SEARCH_COARSE_DECISIONS:
        return registers.SEARCH_COARSE_EDGES
    return registers.SEARCH_NEAREST_EDGES if decision == 6 else registers.SEARCH_EDGES


def threshold_hz(blocks, divisor, edges=registers.SEARCH_EDGES):
    """Ring frequency above which a decision of K edges reads fast: the reload latency delays the count."""
    latency = blocks.latency(divisor) / divisor
    return divisor * registers.REFERENCE_HZ * (1 + (latency - 1) / edges)


def expected_bands(blocks, divisor, scale):
    """Bands a search of the settled ring may end on: each decision against its own threshold, both
    ways where the trial band is within 0.3% of it, and both bands of the nearest-band decision."""
    rates = [band_frequency(blocks, band, scale=scale) for band in range(64)]
    allowed = set()

    def walk(decision, code):
        if decision == 6:
            allowed.update({63} if code == 63 else {code, code + 1})
            return
        trial = code | (32 >> decision)
        ratio = rates[trial] / threshold_hz(blocks, divisor, decision_edges(decision))
        if ratio > 1 - TIE:
            walk(decision + 1, trial)
        if ratio < 1 + TIE:
            walk(decision + 1, code)

    walk(0, 0)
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

class HarnessPlant(Plant):
    """The model's plant, keeping the detector's pairs of edges for the lock window, with a run that
    has no reference edge.

    The pairs replay the plant's tri-state rule: a pulse starts at the first edge of either input
    and both end at the other input's edge, so each reset pairs a reference edge (as the detector
    sees it, static offset included) with a divider edge. A plant whose detector no longer follows
    that rule raises."""

    def __init__(self, *args, **options):
        self.pairs = []  # (reference, divider) of each reset, plant seconds
        self._up_start = None
        self._down_start = None
        self.powered_down = False
        super().__init__(*args, **options)

    def _raw_bias(self, time):
        # pd: the bias is off and the ring and divider stop; a wake restarts the bias as a supply ramp
        if self.powered_down:
            return 0.0
        return super()._raw_bias(time)

    def power(self, down):
        if down == self.powered_down:
            return
        self.powered_down = down
        if down:
            self.bias_copy = 0.0
        else:
            self.supply_time = self.time

    def ring_hz(self):
        return self._frequency(self.control)

    def _reference_event(self):
        before = self.detector
        super()._reference_event()
        if self.preset:
            return
        if before < 0 and self.detector == 0:
            self.pairs.append((self.time, self._down_start))
        elif before == 0 and self.detector > 0:
            self._up_start = self.time

    def _run(self, until):
        state = self.detector
        edges = super()._run(until)
        if not self.preset:
            for edge in edges:
                if state > 0:
                    self.pairs.append((self._up_start, edge))
                    state = 0
                elif state == 0:
                    self._down_start = edge
                    state = -1
        if state != self.detector:
            raise HarnessError("the plant's detector no longer follows the tri-state rule that the window replays")
        return edges

    def _rails(self):
        # the pump cannot drive the filter past the supply; the model's filter has no such limit
        self.control = min(max(self.control, 0.0), self.blocks.vdd)
        self.zero = min(max(self.zero, 0.0), self.blocks.vdd)

    def step(self, *args, **options):
        edges = super().step(*args, **options)
        self._rails()
        return edges

    def coast(self, duration):
        """Run on with no reference edge."""
        edges = self._run(self.time + duration)
        self.divider_edges.extend(edges)
        self._rails()
        return edges


class Search:
    def __init__(self, divisor, scale):
        self.divisor = divisor
        self.scale = scale
        self.loads = []  # (time ps, band)
        self.biases = []  # ring bias at each load, share of settled
        self.result = None
        self.muted = False  # div_out muted at a load: decisions are checked, the band is not


class Harness:
    """Steps the plant at every reference edge, drives div_out at the plant's edges and the lock
    window from the plant's phase error."""

    def __init__(self, dut, results, case, clock=None):
        self.dut = dut
        self.results = results
        self.case = case
        self.clock = clock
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
        self.aborted = []  # searches cut short by reset or disable
        self.open_search = None
        self.releases = []  # (cycle, band, divisor)
        self.release_pumps = []  # (divisor, icp)
        self.locked_rises = []
        self.locked_falls = []
        self.cal_fail_rises = []
        self.pending_table = {}  # divisor -> expected band from a calibrate-all search
        self.mixed_loads = []  # loads in the period that M or A changed
        # lock window: W of the corner, the die's reading offset and the reading's noise
        self.window_ps = registers.WINDOW_PS
        self.window_offset_s = 0.0
        self.window_noise_s = 0.0
        self.window_random = np.random.default_rng(7)
        self.readings = deque(maxlen=KEPT_EDGES)  # (cycle, reading s)
        self.divider_muted = False
        self.flags = {"reference_lost": 0, "feedback_lost": 0}
        self.flag_rises = {name: [] for name in self.flags}
        self.still_max = (0, 0)  # reference cycles with no divider edge, divider edges with no reference edge
        # MODES
        self.mode = MODE_RESET
        self.ring_enabled = False  # post-divider: the ring path reaches clk_out
        self.turn_off_ps = None  # the ring path's enables turn off then
        self.held_value = 1
        self.held_task = None
        self.held_stuck = False  # a stopped ring: the enables never turn off, no ring edge reaches clk_out
        self.outputs_at_lock = None  # held outputs at the last cycle with locked high
        self.history = deque(maxlen=registers.HOLD_TIMEOUT_CYCLES + 2)  # (hold, held, wanted) at each edge
        self.clock_out = []  # (cycle, source, band, divisor, post ratio) at each change of what reaches clk_out
        self.hold_rises = []
        self.hold_falls = []
        self.held_changes = []  # (cycle, latency from the hold's rise, by time-out)
        self.wait_violations = []
        self.output_violations = []
        self.in_reset = False
        self.wake_cycles = []  # pd falls
        self.pd_rises = []
        self.watch_armed = []  # cycles with a watchdog armed in power-down or the wake wait
        self._handles = {}

    def check(self, name, passed, detail=""):
        return self.results.check(self.case, name, passed, detail)

    # BUS AND RESET

    def _cancel_drivers(self):
        for driver in self.drivers:
            driver.cancel()
        self.drivers = []

    async def reset(self, cycles=3):
        """Reset before a plant exists, with the detector's window cleared."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.div_out.value = 0
        dut.lock_window.value = 0
        dut.lock_window_wide.value = 0
        dut.held.value = 1
        self.held_value = 1
        self.mode = MODE_RESET
        # a new plant follows: nothing before the reset is compared with it
        self.outputs = {}
        self.history.clear()
        self._cancel_drivers()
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

    async def reset_pulse(self, cycles=3):
        """Reset in the middle of a case, with the plant running on."""
        await self._falling()
        self.dut.rst_n.value = 0
        self.in_reset = True
        self.mode = MODE_RESET
        self.abort_search()
        for _ in range(cycles):
            await self.cycle()
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        # the first edges after reset carry no check of the hold: the outputs took reset values
        for _ in range(RESET_RELEASE_CYCLES):
            await self.cycle()
        self.in_reset = False
        await FallingEdge(self.dut.clk)
        self.at_falling = True

    async def _falling(self):
        # a bus call that ended on a falling edge must not wait for the next one, or the
        # rising edge between them would pass without a plant step
        if not self.at_falling:
            await FallingEdge(self.dut.clk)
        self.at_falling = False

    async def write(self, address, value):
        if address == MODE:
            self.mode = value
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

    async def set_mode(self, post=0, bypass=False, hold=True, power_down=False):
        await self.write(MODE, post | BYPASS_BIT * bypass | HOLD_BIT * hold | POWER_DOWN_BIT * power_down)

    # STEPPING

    def _integer(self, name):
        value = self._handle(name).value
        try:
            return int(value)
        except ValueError as error:
            raise HarnessError(f"{name} is not known: {value}") from error

    def _read_outputs(self):
        return {name: self._integer(name) for name in OUTPUTS}

    def _read_flags(self):
        # internal: the watchdogs' flags have no port of their own
        return {"reference_lost": self._internal("reference_lost"),
                "feedback_lost": self._internal("lock_monitor.feedback_lost")}

    async def begin(self, blocks, **plant_options):
        """Create the plant at the next reference edge from the controller's outputs there."""
        self.blocks = blocks
        self.window_ps = WINDOW_BY_CORNER_PS[blocks.notes.get("corner", "tt")]
        self.at_falling = False
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        outputs = self._read_outputs()
        self.start_ps = cocotb.utils.get_sim_time("ps")
        self.plant = HarnessPlant(blocks, outputs["band"], outputs["icp"], 4 * outputs["m"] + outputs["a"],
                                  bypass=bool(outputs["preset"]), **plant_options)
        self.plant.preset = bool(outputs["preset"])
        # the post-divider's flops start cleared: no ring path
        self.ring_enabled = False
        self.turn_off_ps = None
        self.outputs_at_lock = None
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
        self._modes(outputs, now)
        self.plant.power(bool(outputs["pd"]))
        self.plant.pairs = []
        edges = self.plant.step(band=outputs["band"], code=outputs["icp"], divisor=divisor,
                                preset=bool(outputs["preset"]), load=bool(outputs["div_load"]),
                                bypass=bool(outputs["preset"]))
        self._drive_edges(edges, now)
        if outputs["preset"]:
            # preset clears the detector's window flop
            self._start([(now + 1, 0, 0)], self._drive_window)
        elif not self.divider_muted:
            self._window(self.plant.pairs, now)
        self.previous = self.outputs
        self.outputs = outputs
        self.cycle_count += 1

    # MODES

    def _schedule_held(self, time, value):
        if self.held_task is not None and not self.held_task.done():
            self.held_task.cancel()
        self.held_task = cocotb.start_soon(self._drive_held(time, value))

    async def _drive_held(self, time, value):
        now = cocotb.utils.get_sim_time("ps")
        if time > now:
            await Timer(time - now, unit="ps")
        self.dut.held.value = value

    def _handle(self, path):
        handle = self._handles.get(path)
        if handle is None:
            handle = self.dut
            for name in path.split("."):
                handle = getattr(handle, name)
            self._handles[path] = handle
        return handle

    def _internal(self, path):
        return int(self._handle(path).value)

    def _modes(self, outputs, now):
        """The post-divider at this edge: its enables, held and what reaches clk_out; the hold's
        checks against the edges before."""
        cycle = self.cycle_count
        previous = self.outputs
        hold, pd, bypass = outputs["hold"], outputs["pd"], outputs["bypass"]
        ratio = registers.POST_RATIOS[outputs["post"]]
        held = self._internal("held")  # as the first synchroniser flop takes it at this edge
        state = self._internal("state")
        hold_enable = self._internal("hold_enable")
        wanted = bool(hold_enable or state in POWERING_STATES or self._internal("power_down"))
        if previous and not self.in_reset:
            if hold and not previous["hold"]:
                self.hold_rises.append(cycle)
            if previous["hold"] and not hold:
                self.hold_falls.append(cycle)
            changed = [name for name in HELD_OUTPUTS if outputs[name] != previous[name]]
            if changed and self.history and self.history[-1][3]:
                self._check_wait(cycle, changed)
        if self.history and cycle - 1 != self.history[-1][0]:
            self.history.clear()
        self.history.append((cycle, hold, held, wanted))

        # POST-DIVIDER
        if self.turn_off_ps is not None and self.turn_off_ps <= now:
            self.ring_enabled = False
            self.turn_off_ps = None
        enabled_before = self.ring_enabled
        if pd:
            # pd clears the flops at once
            self.ring_enabled = False
            self.turn_off_ps = None
            if not self.held_value:
                self._set_held(now + 1, 1)
        elif hold or bypass:
            ring_hz = self.plant.ring_hz()
            if self.ring_enabled and self.turn_off_ps is None and not self.held_stuck and ring_hz > STOPPED_RING_HZ:
                self.turn_off_ps = now + max(1, round(TURN_OFF_CYCLES * ratio / ring_hz * 1e12))
                self._set_held(self.turn_off_ps, 1)
            elif not self.ring_enabled and not self.held_value:
                self._set_held(now + 1, 1)
        elif not self.ring_enabled or self.turn_off_ps is not None:
            # the selected clock starts on its falling edge; held falls with hold
            self.ring_enabled = True
            self.turn_off_ps = None
            self._set_held(now + 1, 0)
        ring = (enabled_before or self.ring_enabled) and not self.held_stuck and not pd
        source = "ring" if ring else "reference" if bypass and not pd else "none"
        entry = (source, outputs["band"] if ring else None, 4 * outputs["m"] + outputs["a"] if ring else None,
                 ratio if ring else None)
        if not self.clock_out or self.clock_out[-1][1:] != entry:
            self.clock_out.append((cycle,) + entry)

        # NO UNLOCKED CYCLE AT CLK_OUT
        state = tuple(outputs[name] for name in HELD_OUTPUTS)
        if outputs["locked"]:
            self.outputs_at_lock = state
        if ring and hold_enable and not self.in_reset:
            if state != self.outputs_at_lock or outputs["preset"]:
                self.output_violations.append((cycle, dict(zip(HELD_OUTPUTS, state))))

        # WATCHDOGS IN POWER-DOWN AND THE WAKE WAIT
        if previous and pd and not previous["pd"]:
            self.pd_rises.append(cycle)
        if previous and previous["pd"] and not pd:
            self.wake_cycles.append(cycle)
        if pd or state == WAKE_STATE:
            armed = self._internal("divider_counter.watch_sync") or self._internal("lock_monitor.track")
            if armed:
                self.watch_armed.append(cycle)

    def _set_held(self, time, value):
        self.held_value = value
        self._schedule_held(time, value)

    def _check_wait(self, cycle, changed):
        """A change under the hold: held at the first synchroniser flop two edges before, with the
        hold high from the edge before that; or the hold high for its time-out."""
        samples = {entry[0]: entry for entry in self.history}
        rise = cycle
        while rise - 1 in samples and samples[rise - 1][1]:
            rise -= 1
        latency = cycle - rise
        by_held = latency >= registers.HOLD_LATENCY_CYCLES and cycle - 2 in samples and samples[cycle - 2][2]
        by_timeout = latency >= registers.HOLD_TIMEOUT_CYCLES
        if not (by_held or by_timeout):
            self.wait_violations.append((cycle, changed, latency))
        # the first change after each rise of the hold
        if self.hold_rises and latency < len(self.history) and not any(
                entry[0] == self.hold_rises[-1] for entry in self.held_changes):
            self.held_changes.append((self.hold_rises[-1], cycle, latency, not by_held))

    def hold_in_stop(self, now):
        """With the reference stopped, the hold can only rise at once from the loss; the ring runs on."""
        if int(self.dut.hold.value) and self.ring_enabled and self.turn_off_ps is None and not self.held_stuck:
            ring_hz = self.plant.ring_hz()
            if ring_hz > STOPPED_RING_HZ:
                ratio = registers.POST_RATIOS[self.outputs["post"]]
                self.turn_off_ps = now + max(1, round(TURN_OFF_CYCLES * ratio / ring_hz * 1e12))
                self._set_held(self.turn_off_ps, 1)
        if self.turn_off_ps is not None and self.turn_off_ps <= now:
            self.ring_enabled = False
            self.turn_off_ps = None

    def _start(self, items, driver):
        if items:
            self.drivers.append(cocotb.start_soon(driver(items)))
            self.drivers = [task for task in self.drivers if not task.done()]

    def _drive_edges(self, edges, now):
        if self.divider_muted:
            return
        times = [max(self.start_ps + round(edge * 1e12), now + 1) for edge in edges]
        self._start(times, self._drive)
        self.edges.extend(times)

    def _window(self, pairs, now):
        """The detector's window flops, updated at the later edge of each pair."""
        updates = []
        for reference, divider in pairs:
            reading = divider - reference + self.blocks.static_offset_s + self.window_offset_s
            if self.window_noise_s:
                reading += self.window_random.normal(0, self.window_noise_s)
            self.readings.append((self.cycle_count, reading))
            width = self.window_ps * 1e-12
            time = max(self.start_ps + round(max(reference, divider) * 1e12), now + 1)
            updates.append((time, int(abs(reading) <= width), int(abs(reading) <= 2 * width)))
        self._start(updates, self._drive_window)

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

    async def _drive_window(self, updates):
        for time, narrow, wide in updates:
            now = cocotb.utils.get_sim_time("ps")
            if time > now:
                await Timer(time - now, unit="ps")
            self.dut.lock_window.value = narrow
            self.dut.lock_window_wide.value = wide

    async def run(self, limit, until=None):
        """Up to limit cycles; True once until() holds."""
        for _ in range(limit):
            await self.cycle()
            if until is not None and until():
                return True
        return until is None

    # REFERENCE STOP

    async def stop_reference(self, cycles, high=False):
        """Stop clk for cycles periods, high after a rising edge or low after a falling one, with the
        plant running on and div_out following it; clk starts again on its grid. Returns the time
        (ns from the last rising edge) at which locked and reference_lost were first seen low and
        high, and the longest divider gap in the stop (ns)."""
        dut = self.dut
        if self.clock is None:
            raise HarnessError("the case has no clock to stop")
        await self.cycle()
        last_ps = cocotb.utils.get_sim_time("ps")
        if high:
            await Timer(1, unit="ps")
        else:
            await FallingEdge(dut.clk)
        self.clock.stop()
        resume_ps = self.start_ps + round(self.plant.time * 1e12)
        await Timer(resume_ps - cocotb.utils.get_sim_time("ps"), unit="ps")
        figures = {"locked_low_ns": None, "reference_lost_ns": None, "hold_high_ns": None}
        previous_edge = self.edges[-1] if self.edges else None
        longest = 0
        for index in range(cycles):
            now = cocotb.utils.get_sim_time("ps")
            edges = self.plant.coast(self.plant.period)
            self._drive_edges(edges, now)
            for time in (self.start_ps + round(edge * 1e12) for edge in edges):
                if previous_edge is not None:
                    longest = max(longest, time - previous_edge)
                previous_edge = time
            # the last period ends half a period early, where clk starts low
            await Timer(PERIOD_PS if index < cycles - 1 else PERIOD_PS // 2, unit="ps")
            elapsed = (cocotb.utils.get_sim_time("ps") - last_ps) / 1e3
            if figures["locked_low_ns"] is None and not int(dut.locked.value):
                figures["locked_low_ns"] = elapsed
            if figures["reference_lost_ns"] is None and int(dut.reference_lost.value):
                figures["reference_lost_ns"] = elapsed
            if figures["hold_high_ns"] is None and int(dut.hold.value):
                figures["hold_high_ns"] = elapsed
            self.hold_in_stop(cocotb.utils.get_sim_time("ps"))
        self.clock.start(start_high=False)
        self.at_falling = False
        if int(dut.hold.value) and self.history:
            # the hold rose in the stop, before the first edge after it
            self.history[-1] = (self.history[-1][0], 1) + self.history[-1][2:]
        figures["longest_gap_ns"] = longest / 1e3
        return figures

    # EVENTS

    def _events(self, outputs, divisor, now):
        previous = self.outputs
        self._track_searches(outputs, previous, divisor, now)
        if previous:
            if outputs["locked"] and not previous["locked"]:
                self.locked_rises.append(self.cycle_count)
            if previous["locked"] and not outputs["locked"]:
                self.locked_falls.append(self.cycle_count)
            if outputs["cal_fail"] and not previous["cal_fail"]:
                self.cal_fail_rises.append(self.cycle_count)
        flags = self._read_flags()
        for name, value in flags.items():
            if value and not self.flags[name]:
                self.flag_rises[name].append(self.cycle_count)
        self.flags = flags
        if not self.divider_muted:
            # internal: the longest runs that each watchdog counted with both clocks running
            stills = (self._internal("lock_monitor.still"), self._internal("divider_counter.still_edges"))
            self.still_max = tuple(max(pair) for pair in zip(self.still_max, stills))

    def _track_searches(self, outputs, previous, divisor, now):
        """Loads and releases: each search's decisions, and each release's band and pump code."""
        search = self.open_search
        if search is not None and not outputs["div_load"]:
            # no load or release when one was due: reset or disable cut the search short, unless its
            # decisions were all made (calibrate-all presets the loop at another N after the last)
            due = search.loads[-1][0] + (decision_edges(len(search.loads) - 1) + 2) * PERIOD_PS
            if now > due + 2 * PERIOD_PS:
                self._close_search(None, aborted=len(search.loads) < 6)
        if outputs["div_load"] and outputs["preset"]:
            search = self.open_search
            if search is not None and search.divisor != divisor:
                self._close_search(None)
            elif search is not None:
                # a load off the decision's time starts a new search: the open one was cut short
                expected = search.loads[-1][0] + (decision_edges(len(search.loads) - 1) + 2) * PERIOD_PS
                if len(search.loads) >= 7:
                    self._close_search(None)
                elif now != expected:
                    self._close_search(None, aborted=True)
            if self.open_search is None:
                self.open_search = Search(divisor, self.plant.frequency_scale)
            self.open_search.loads.append((now, outputs["band"]))
            self.open_search.biases.append(self.plant.bias_copy)
            self.open_search.muted |= self.divider_muted
        if outputs["div_load"] and previous and 4 * previous["m"] + previous["a"] != divisor:
            self.mixed_loads.append(self.cycle_count)
        if outputs["div_load"] and not outputs["preset"]:
            if self.open_search is not None:
                # calibrate-all ends on a release at another N
                self._close_search(outputs["band"] if self.open_search.divisor == divisor else None)
            self.releases.append((self.cycle_count, outputs["band"], divisor))
            self.release_pumps.append((divisor, outputs["icp"]))

    def abort_search(self):
        if self.open_search is not None:
            self._close_search(None, aborted=True)

    def finish_searches(self):
        if self.open_search is not None:
            self._close_search(None)

    def _flag(self, load_ps, edges=registers.SEARCH_EDGES):
        """Whether the K-th divider edge after the load's clear came before the K-th reference edge."""
        clear_end = load_ps + PERIOD_PS // 2
        sample = load_ps + edges * PERIOD_PS
        if any(abs(edge - clear_end) <= EDGE_MARGIN_PS for edge in self.edges):
            return None
        counted = sorted(edge for edge in self.edges if clear_end < edge <= sample + EDGE_MARGIN_PS)
        if len(counted) < edges:
            return False
        edge = counted[edges - 1]
        if abs(edge - sample) <= EDGE_MARGIN_PS:
            return None
        return edge < sample

    def _close_search(self, result, aborted=False):
        """Check each decision against the divider edges that it counted. A search cut short is
        checked up to its last decision with a successor, and kept apart from the whole ones."""
        search, self.open_search = self.open_search, None
        loads = search.loads
        if aborted:
            self.aborted.append(search)
            name = f"aborted search {len(self.aborted)} (N = {search.divisor})"
        else:
            self.searches.append(search)
            name = f"search {len(self.searches)} (N = {search.divisor})"
        code, trial_bit = 0, 32
        for decision in range(6):
            trial = code | trial_bit
            if decision >= len(loads):
                if not aborted:
                    self.check(f"{name}: decisions", False, f"{len(loads)} loads")
                return
            if not self.check(f"{name}: decision {decision + 1} band", loads[decision][1] == trial,
                              f"band {loads[decision][1]}, expected {trial}"):
                return
            if aborted and decision + 1 >= len(loads):
                return
            flag = self._flag(loads[decision][0], decision_edges(decision))
            if flag is None:
                # a tie: follow the controller
                if decision + 1 < len(loads):
                    flag = bool(loads[decision + 1][1] & trial_bit)
                else:
                    flag = decision == 5
            code = trial if flag else code
            trial_bit >>= 1
        if aborted:
            if len(loads) == 7:
                self.check(f"{name}: nearest-band decision", loads[6][1] == code,
                           f"band {loads[6][1]}, expected {code}")
            return
        if code == 63:
            expected = 63
            self.check(f"{name}: no decision past band 63", len(loads) == 6, f"{len(loads)} loads")
        else:
            if not self.check(f"{name}: nearest-band decision", len(loads) == 7 and loads[6][1] == code,
                              f"{len(loads)} loads, last band {loads[-1][1]}, expected {code}"):
                return
            flag = self._flag(loads[6][0], decision_edges(6))
            if flag is None:
                flag = result == code + 1
            expected = code + 1 if flag else code
        if result is None:
            self.pending_table[search.divisor] = expected
        else:
            self.check(f"{name}: result", result == expected, f"band {result}, expected {expected}")
        if search.muted:
            return
        allowed = expected_bands(self.blocks, search.divisor, search.scale)
        self.check(f"{name}: nearest band", expected in allowed,
                   f"band {expected}, settled ring allows {sorted(allowed)}")
