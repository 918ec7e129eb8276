Phase-domain model
==================

The model closes the loop in Python with the blocks measured at the corner, and runs the
controller's start-up, search, N-change, loss, wake and lock sequences around it, with the held
output. The model bench (``lomswallowpll.model_bench``) makes the block runs, writes them to
``blocks.json`` in its run folder (``Blocks.to_json``), and prints the figures of the dynamics,
cold-start, relock, lock, held-output, wake and jitter rows.

Block runs
----------

Every run uses the corner's header and netlist. None is shared with another bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - Ring control input
     - ``benches/ring_input.sp`` (``lomswallowpll.ring_input``): ring, bias and buffer at band 20
       with vctrl at vdd/2 + 5 mV at 500 MHz and the bias filter open; the capacitance is the
       quadrature part of the source's current over two periods under a Hann window, integrated
       on the run's own steps, which rejects the ring's own current. Run first: the offset
       search's lock runs and the preset run load vctrl with the same reading
   * - Ring table
     - ``benches/model_ring.sp``: bands 16 and 32 at vmid with ``preset`` high, as the search sees
       them; then every band at vmid from two codes before the one that these two place at
       1.03 × 6 GHz (the period is close to linear in the code) until two bands in a row read
       below 98% of 4 GHz, the slowest target; then any band that a search visits off the sweep
       (with the coarse or with every decision at 32 edges), and the band each N's search ends on
       at 80 mV either side of vmid, bypass still closed. Each reading is the 2nd to 4th rise of
       ``out`` after 0.7 ns, and the bench fails if its two periods differ by more than 2%
   * - Bias filter opening
     - the start-up module's release run (``benches/ring_release.sp``): 10 ns of ring before the
       bypass opens, then step, drift and time constant
   * - Pump current
     - the pump bench's lock-rate current deck at each code in the register table, at 0.2 V,
       vdd/2 and vdd - 0.2 V
   * - Static offset
     - the pump bench's offset search at the N = 24 code, to 0.5 ps; its last lock run also gives
       the share of the period in each steering state for the jitter estimate
   * - Filter
     - R1, C1 and C2 of ``pll_lf`` read from the netlist, times ``rscale`` and ``cscale``; C2 also
       carries the vctrl wire and the ring's control input
   * - Filter preset
     - the pump bench's preset deck (``benches/pump_preset.sp``) with the ring's input on vctrl:
       the zero node pulled from vmid + 0.2 V, time to 1/e
   * - Load latency
     - ``benches/model_load.sp``: the divider at 6 GHz, one reload at N = 24, ``div_load`` one
       reference period long; ring cycles from ``div_load`` to the first reloaded ``div_out`` edge
       (see *Load latency*)
   * - Bias start-up
     - the start-up module's supply-ramp run (``benches/model_start.sp``), at the ring's starve
       node, stopped 100 ns after the ramp, where the controller's bias wait ends; the bench fails
       unless the starve node holds still over its last 10 ns
   * - Bias start-up from ``pd``
     - the start-up module's wake run (``benches/bias_wake.sp``, ``startup.bias_wake``): the
       supply steady, ``pd`` on every block high through the operating point and falling at
       20 ns, read at the ring's starve node as above; the slowest node sets the start-up that the
       wake carries (``wake_start_ns``)
   * - Ring at the supply's ends
     - ``benches/model_ring.sp`` with ``vdd`` set to 0.665 and 0.735 V (the ends of the range other
       than the corner's own) and vmid read at that supply: the middle N's lock band (N = 20) at
       vmid. Its ratio to the corner's reading scales every band for the wake from a band stored
       at the other end (one ngspice run an end; at tt the N = 16 and N = 24 bands read within
       0.6% of each other at each end)
   * - Jitter at N = 24
     - the jitter module's runs (``lomswallowpll.jitter.estimate``) in the run folder's ``jitter``
       folder, on the band and lock control that the model's search picked and the N = 24 code
   * - Detector noise
     - ``benches/jitter_detector.sp``, one run a stage: each stage of the detector's flip-flops
       and reset path (20 in all) in a detector of its own, the stage's inputs held at their levels
       after the edge, the next stage's output at its level before, the stage's output at
       mid-swing; a stage that drives the pump's switches has a pump on its outputs. The holding
       source gives the edge current, the node's capacitance (``.ac`` at 1 GHz) and its noise
       (``.noise`` at 1 GHz), and each stage's edge jitter is S t / (2 I²) with t = C (vdd/2) / I,
       as for the divider. The rising edges of up_b and dn and each pulse's own reset stages add;
       the reset stages that both pulses share enter through the pump's mismatch only

The ring table holds only the bands that the model's searches can reach. A band that the plant
asks for and the table lacks raises an error, and the bench then reads it at vmid and runs the
model again, at most three times.

Plant
-----

- One step is one reference period. The detector is tri-state and sees the reference shifted by
  the static offset, so the loop settles with the divider that far from the reference.
- The pump charges the filter exactly between events (R in series with C1, C2 shunt). The pump
  current is read from the table at the control voltage. In ``preset`` the filter is pulled to
  vmid with the measured preset time constant.
- The ring's phase is the integral of its table frequency, a parabola through the three nearest
  control points, times the bias's settling. With the bypass open the frequency also carries the
  filter's opening step and drift.
- ``div_load`` restarts the divider. Its first edge comes L ring cycles later, with L measured at
  N = 24 and N plus the same excess at the other N. The divider loads M - 1 at the first reload,
  so L is close to N and the first edge after a release lands near the next reference edge, the
  first one that the detector sees once ``preset`` has fallen.
- The ring's phase is integrated in 200 ps substeps, two Gauss points each.

Controller sequences
--------------------

The sequences follow the controller note, with the register table's constants.

- Cold start: the supply ramp (20 ns), ``BIAS_WAIT_CYCLES`` with ``preset`` high and the bias filter
  bypassed, six binary decisions and the nearest-band decision with the band alternating between
  c and c + 1, then the release with ``div_load``. The first ``SEARCH_COARSE_DECISIONS`` (4)
  decisions count ``SEARCH_COARSE_EDGES`` (10) divider edges, the next two ``SEARCH_EDGES`` (32)
  and the nearest-band decision ``SEARCH_NEAREST_EDGES`` (16); each decision takes K + 2 periods,
  134 in all (0.54 us, against 238 with every decision at 32).
- Relock: from a settled lock at one N, the stored band and pump code of the next N, five periods
  of ``preset``, then the release with ``div_load``. Every ordered pair of N is run.
- The bands come from a calibrate-all run of the search at the corner.

Held output
~~~~~~~~~~~

The rows run with the hold bit set, its reset value. ``hold`` is up whenever ``locked`` is low,
and the controller changes band, pump code, M, A or ``preset`` only ``HOLD_LATENCY_CYCLES`` (3)
reference edges after ``hold`` rises, the post-divider's turn-off and the two flops of ``held``.

- Cold start: ``hold`` is up from reset and ``held`` is back within the bias wait, so the sequence
  is unchanged.
- N change: ``locked`` falls with the N change and the loop runs on at the old N, band and control
  for three edges before the new band, pump code, M, A and ``preset`` come. The relock figures
  include the 12 ns.
- Capture time-outs and their retries wait for nothing more: ``hold`` is already up.
- ``clk_out`` carries the ring only while ``locked`` is high. The model counts every reference
  period from the rise of ``locked``, taking the release as whole; on transistors the first high
  time after it can be short at the slow corner, which the model leaves out. After a fall it counts
  the periods up to the controller's first change, three edges later, though the post-divider
  stops within two of its own periods.

The model runs four more sequences at every N, each from a settled lock on the stored band where
it has one:

- Loss of lock: ``locked`` falls at a reference edge with the ring, the filter and the band where
  the lock left them (the cause is not modelled). After the hold's three edges, a search for N and
  the release. Time from the loss.
- The reference's return: the reference stops for 200 ns and comes back on its old grid. While it
  is away the controller stands still, and the detector's down pulse stays on from the next
  divider edge, so the sink pulls vctrl to vss (the filter is held between the rails). The output
  runs until ``reference_lost`` has cleared ``locked`` (four divider edges) and a period more. The
  search starts three reference edges after the return, bit set or clear: ``held`` and
  ``reference_lost`` each cross on the returned reference. Time from the return.
- Wake: ``pd`` falls at time 0 with ``preset`` high (filter at vmid) and the stored band in the
  band register. ``WAKE_WAIT_CYCLES`` (25) of preset while the bias starts from zero, settling
  as after the supply ramp but within the start-up from ``pd``; then the stored band and pump code,
  ``PRESET_CYCLES`` of preset and the release. ``preset`` also bypasses the ring's bias filter, as
  in the RTL. A capture time-out runs the recovery search first. Time from ``pd`` falling.
- Wake from the other end of the supply range: the bands of a calibrate-all on the ring scaled to
  one end (0.665 or 0.735 V), the wake on the ring scaled to the other, both ways, at N = 16, 20
  and 24 on the window that set the wake row. Only the ring moves; pump, filter, vmid and bias stay
  at the corner's. The searches there visit bands that the corner's table lacks; those take the
  period's line through the four nearest bands read (within 1% against readings of bands 1, 2, 4
  and 38 at tt, hand run).

The held figure of a sequence is the largest over the windows of its periods with ``clk_out`` on;
the unheld figure takes every period of the same run. The hold changes no other sequence than the
N change and the loss, and there the plant holds its lock exactly through the three edges, so the
run without the hold is the same run three edges earlier (a test checks it on the N change).

Lock rule
~~~~~~~~~

The model's copy of the lock monitor (``LockMonitor``) judges each release on the detector's
window, one reference cycle at a time:

- From the first divider edge after release, each reference edge is paired with the divider
  edges nearest it. One edge is a cycle in which both pulses fired: its reading is the divider
  minus the reference edge, less the static offset, plus the window's reading at lock. The
  controller sees it a cycle later and two more after, through the window's synchroniser.
- None or two edges is a slip of the edge count; it restarts the run of in-window cycles.
- ``locked`` asserts after ``LOCK_IN_CYCLES`` (24) readings in a row inside ±W, drops after
  ``LOCK_OUT_CYCLES`` (4) in a row outside ±2W or once the count has moved by ``LOSS_COUNT``
  from its value at lock.
- With no ``locked`` ``LOCK_CAPTURE_CYCLES`` (256) after a release, the capture times out: the
  neighbour band on the side the count says (up to ``RETRIES``), and a search first where the
  band was stored. A time-out already fails either row, so each window runs its retries at its
  first time-out in each sequence, and a window that has not locked once is watched no more in
  that sequence; its figure is then the window's end, a lower bound.
- W and the reading's mean and standard deviation come from the register table's
  ``WINDOW_BY_CORNER`` at the corner (provisional: W 60, 100 and 45 ps at tt, ss and ff, mean 0,
  sigma 12 ps). The model reads the window four standard deviations off, each way, on the same
  runs, and the worse sign sets each figure.

Figures
-------

- Bandwidth is the -3 dB point of reference to output phase and the phase margin counts half a
  reference period of sample delay. Both are taken at each N's lock point on the band the search
  picked, with the register table's pump code, and the worst over N is printed.
- ``cold_lock_us`` and ``relock_ns`` end at the first divider edge after which the phase error stays
  within 5 ps of the static offset for 200 ns. The error is judged against the offset because the
  relock row is about settling, and the offset is a property of the pump held by the lock rows
  (its own limit is 3 ps). A loop that has not settled by the end of its window prints the window
  as a lower bound, with ``cold_lock_settled`` or ``relock_settled`` at 0.
- ``locked_start_us`` (from the supply ramp's start) and ``locked_relock_ns`` (from the N change)
  end where ``locked`` last rose, worst over N or over every ordered pair of N and over both
  signs of the window's offset; ``locked_start_held`` and ``locked_relock_held`` are 0 where a
  sequence never locked, and the figure is then a lower bound. ``*_worst_n``, ``*_from_n``,
  ``*_to_n`` and ``*_offset_ps`` name the case.
- ``search_error_pct`` is the largest error of a searched band at vmid against its target, and
  ``search_coarse_changes`` the N whose band a search with every decision at 32 edges would
  change. ``search_bias_pct`` and ``search_coarse_bias_pct`` are a decision's bias over N,
  (L - N) / (K N), at K = 32 and at the coarse K; ``load_latency_cycles`` is L at N = 24.
- ``jitter_ps`` is random jitter at 6 GHz over 10 kHz to 100 MHz, with ``jitter_ring_ps``,
  ``jitter_bias_ps``, ``jitter_pump_ps``, ``jitter_detector_ps``, ``jitter_resistor_ps``,
  ``jitter_divider_ps`` and ``jitter_reference_ps`` by source. It is an estimate from simulated
  sensitivities and device noise (the transient is noiseless), through the model's loop at
  N = 24. The spectra go to ``phase_noise.csv`` in the run folder, each detector stage's edge
  jitter to ``jitter/detector_stages.csv``.
- ``held_period_error_pct`` is how much shorter than 1 / (N x 250 MHz), the target at /1, the
  shortest ring period on the held output is, in per cent (0 if none is shorter), over power-up,
  every ordered pair of N, the loss and the return at every N and the wake at every N, both window
  signs. N is the one in force in the loop, so the old lock's periods before an N change count
  against the old N. The shortest period is the inverse of the highest frequency at the plant's
  Gauss points, a substep's end while a pulse runs and each divider edge, a bound.
  ``unheld_period_error_pct`` takes every period of the same runs (the cores' view with the hold
  bit clear: the search's trial bands and the new band at the old control voltage).
  ``held_*_pct`` and ``unheld_*_pct`` give each kind (start, change, loss, return, wake);
  ``*_period_sequence`` (0 to 4 in that order) and ``*_period_n`` (and ``*_period_from_n``) name
  the case.
- ``wake_ns`` is from ``pd`` falling to ``locked``, worst over N and window sign, ``wake_held`` 0
  where a wake never locked. ``wake_other_supply_ns`` is the worst wake from the other end of the
  range, ``wake_other_supply_stored_v`` the end that stored the band and
  ``wake_other_supply_timeouts`` the wakes whose stored band missed capture. ``wake_start_ns`` is
  the bias start-up from ``pd`` that the wake carries.
  ``locked_loss_ns`` and ``locked_return_ns`` are the time to ``locked`` after a loss and after the
  reference's return. ``supply_665mv_bandB_pct`` (and 735) is the ring's band B at that end over
  the corner's reading.
- ``ring_input_ff``, ``c2_ff`` and ``preset_tau_ns`` are the measured ring input, the C2 the model
  carries and the preset time constant.
- ``cpu_minutes`` is the whole bench's CPU time, ngspice runs and the model together.

Results
-------

Model bench on the schematic, pump code 18 for every N, from ``signoff sim
signoff/lomswallowpll.toml model --corner C -j 1`` at f1fd09e, one corner at a time beside other
benches on the same machine. "Before" is the CI run at 9451d62, with the first ring's control
input, a 3.5 ns preset and every search decision at 32 edges. Jitter is estimated from simulated
sensitivities and device noise, not simulated (the transient is noiseless).

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - tt before, after
     - ss before, after
     - ff before, after
   * - Bandwidth (MHz)
     - 8 to 16
     - 11.16 to 11.58, 11.19 to 11.61
     - 9.39 to 10.29, 9.42 to 10.32
     - 12.04 to 12.46, 12.06 to 12.49
   * - Phase margin (degrees)
     - at least 55
     - 62.3, 62.1
     - 64.1, 63.9
     - 58.8, 58.6
   * - Cold lock (us)
     - at most 2 (stretch 1)
     - 1.28, 0.93
     - 1.34, 0.98
     - 1.24, 0.88
   * - Relock (ns)
     - at most 400
     - 228, 232 (22 to 19)
     - 284, 284 (18 to 23)
     - 184, 184 (23 to 17)
   * - ``locked`` after power-up (us)
     - at most 2 (own row)
     - 1.01 (N = 19)
     - 1.00 (N = 23)
     - not held: over 2.52
   * - ``locked`` after an N change (ns)
     - at most 400 (own row)
     - 312 (16 to 19)
     - 300 (16 to 23)
     - not held: over 1200
   * - Jitter, estimated (ps)
     - at most 5 (stretch 4)
     - 1.65, 1.68 (detector 0.30)
     - 2.02, 2.08 (detector 0.48)
     - 1.39, 1.40 (detector 0.22)
   * - Ring control input (fF), C2 in brackets
     - C1/C2 at least 40 (architecture)
     - 4.8 (185.0), 15.86 (196.0)
     - 4.8 (203.4), 15.40 (213.6)
     - 4.8 (166.5), 16.41 (178.6)
   * - Preset time constant (ns)
     - 
     - 3.5, 3.75
     - 3.5, 5.47
     - 3.5, 2.49
   * - Search: largest band error at vmid, bands changed by the coarse decisions
     - relock error within 2.5% (architecture)
     - 0.92%, 0
     - 1.58%, 0
     - 0.80%, 0
   * - CPU (minutes)
     - 10 a run (architecture)
     - 9.8, 6.1
     - 8.2, 6.0
     - 12.9, 7.1

At ff the register table's provisional window (W 45 ps) is narrower than the reading's four
standard deviations (4 × 12 ps), so neither sign ever reads inside it once the loop has settled:
the two ``locked`` rows fail there and stand in pending until the window's own runs replace the
table. With sigma at 10 ps the model on the ff blocks reads 0.99 us and 288 ns, with 11 ps
1.09 us and 388 ns.

Held output and wake
~~~~~~~~~~~~~~~~~~~~

Model bench on the schematic with the bias's power-down merged (the ring, pump and divider not
yet), hold bit set, from ``signoff sim signoff/lomswallowpll.toml model --corner C -j 1`` at
422fbf5 (tt, ss) and dd598b2 (ff, whose supply-ramp run reran at trtol=1 where it stalled), one
corner at a time on one core. Those runs read the start-up from ``pd`` with a deck of their own,
since replaced by the shared wake run (power-down on every block, KLU). The N-change figures
before are the CI run at ba7f8c4, without the hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Held output: shortest period's shortfall (%)
     - at most 1 (own row)
     - 0.066 (loss, N = 24)
     - 0.525 (wake, N = 20)
     - 0.035 (start, N = 19)
   * - Unheld output, printed (%)
     - 
     - 20.9 (search after a loss, N = 17); N change 3.6
     - 14.3 (N = 18); N change 1.7
     - 21.8 (N = 16); N change 4.5
   * - Wake from the stored band (ns)
     - at most 500 (own row)
     - 384 (N = 19)
     - 408 (N = 23)
     - 372 (N = 16)
   * - Wake from the other end of the supply range, printed (ns)
     - 
     - 2008 (stored at 0.735 V, N = 16; 6 of 6 time out)
     - 1976 (stored at 0.735 V, N = 20; 5 of 6)
     - 1988 (stored at 0.665 V, N = 16; 6 of 6)
   * - Ring at 0.665 and 0.735 V against the corner's (%)
     - 
     - -7.0, +5.9
     - (the corner), +12.3
     - -12.0, (the corner)
   * - Bias start-up from ``pd``, from the supply ramp (ns)
     - under the 100 ns wait
     - 60.4, 57.7
     - 81.7, 77.9
     - 44.9, 42.5
   * - Relock, before and with the hold (ns)
     - at most 400
     - 232, 244
     - 284, 296
     - 184, 196
   * - ``locked`` after an N change, before and with the hold (ns)
     - at most 400 (own row)
     - 284, 296
     - 304, 316
     - 272, 284
   * - ``locked`` after power-up (us)
     - at most 2 (own row)
     - 0.984
     - 1.004
     - 0.972
   * - ``locked`` after a loss, after the reference's return (ns)
     - 
     - 876, 876
     - 896, 896
     - 864, 864
   * - CPU (minutes)
     - 10 a run (architecture)
     - 8.65
     - 8.84
     - 18.9

Every other row of the bench reads as before (cold lock 0.932, 0.984 and 0.884 us, bandwidth
11.19 to 11.61, 9.42 to 10.32 and 12.06 to 12.49 MHz, margin 62.1, 63.9 and 58.6 degrees, jitter
1.68, 2.09 and 1.41 ps at tt, ss and ff). The cold start is unchanged by the hold, which is up from reset. The held figure is
the pump's pulses while the loop still settles inside the window after ``locked`` rises; it is
largest at ss, whose window is the widest (108.8 ps, read 61 ps off). The bench's new runs cost
about 1 CPU-minute a corner at tt: that wake deck 43 CPU-s (block runs 6.68 against 5.97 minutes
in a run of the same tree without it, alone), the two supply readings about 10 and the model's
new sequences about 7 (``model_cpu_minutes`` 0.39 against 0.27 in the CI run at ba7f8c4). At ff
the bench took 18.9: the supply-ramp run stalled near 100 ns and reran at trtol=1, and the wake
deck stalled at reltol 3e-3 and reran with the supply-ramp run's options (block runs 17.1
minutes); the ff stall came with the bias's power-down, and both start-up decks now run with KLU
instead (design notes, power-down).

On the merge with power-down on every block and the shared wake run, at 0a80c91 (tt only, same
command): every row met; held output 0.070% (N = 17), unheld 21.0%, wake 388 ns, from the other
end of the range 1984 ns (stored at 0.665 V, 6 of 6 time out), ring -6.9% and +6.0% at the ends,
start-up from ``pd`` 61.9 ns against 57.3 ns from the ramp, relock 244 ns, ``locked`` after an N
change 300 ns and after power-up 0.988 us, cold lock 0.932 us, bandwidth 11.10 to 11.51 MHz,
margin 62.0 degrees, jitter 1.69 ps. The bench took 11.5 CPU-minutes (block runs 9.3), over the
architecture's 10: the two start-up runs with KLU and the wake run's operating point and 120 ns
cost more than the runs above. ss and ff were not run on the merge.

Load latency
~~~~~~~~~~~~

The reload waits for a frame at a prescaler state, so the latency depends on the prescaler's
state when the retimed ``div_load`` arrives: one ring cycle less for each cycle later, over one
prescaler cycle. On the load deck of 9451d62 at tt, the N = 24 reload moved 1, 2, 3 and 4 cycles
later read 24.10, 23.10, 26.10 and 25.10 cycles against 25.10 (hand runs of the deck). The divider
bench reads 22.97 at N = 24 (CI run at 9451d62): it loads from its own initial counter state at
7.2 GHz, and both readings lie in the same 4-cycle range. A second reload in the model's deck read
a second state, not a property of N, so the deck now makes one reload, at N = 24 (25.44, 23.56 and
25.35 cycles at tt, ss and ff), and the model carries that excess over N at every N.

At tt the deck's reading is the top of its range: with its load 1, 2 and 3 cycles later it reads
24.44, 23.44 and 22.44 (hand runs). On the tt blocks, with L moved by -3 to +3 cycles, every
model row stays met: cold lock 0.90 to 0.96 us, relock 204 to 256 ns, ``locked`` after power-up
0.98 to 1.04 us and after an N change 284 to 340 ns. The coarse decisions end on the band of a
search with every decision at 32 edges at every corner for L moved by -3 to +1; one band moves by
one code at +2 at ff and at +3 at tt.

On the divider of 48d71dc the load deck stopped at ff: trap at reltol 3e-3 stalled near 4.1 ns,
at the first reloaded ``div_out`` edge (time step too small at the clock driver), and gear, the
fallback, stalled there as well. Trap at reltol 1e-3 runs (102 CPU seconds alone) and reads
17.35 and 25.01 cycles, as trap at 3e-3 read on the divider before. Fix: the bench tries trap at
3e-3, then trap at 1e-3, then gear (c401c22). At tt and ss the first attempt ran, so their
figures stand.

The ring's frozen-cycle noise deck stopped at ff on the N = 24 lock point (band 18, 0.361 V):
at one of its 16 points (ring1 0.025 V, ring2 0.426 V, ring3 0.725 V) the operating point failed
from scratch, gmin stepping, source stepping and the transient start all in turn, and every node
read NaN. The singular-matrix warnings name the internal drain of an open bank switch and the
output buffer's last stage; band 18 leaves four of the six banks open, and their nodes reach DC
only through the open switch's leakage at -40 C and the 100 GOhm shunt. We did not isolate the
node further. Fix: a 10 GOhm shunt on every node of that deck (e667b89), no change to the
circuit. Against 100 GOhm it moves each frozen point's noise by under 0.04 dB (points 0 to 10 at
ff, ring and bias path), and the tt estimate reads 2.987 against 2.985 ps before, with the divider changed as well. The bench
refuses the failed run on its own: ngspice's error line stops it, and a noise plot that was not
made leaves the next ``setplot`` with no plot.

CPU time
--------

Whole bench, ``cpu_minutes`` (ngspice runs and the model together): 6.1, 6.0 and 7.1 at tt, ss
and ff at f1fd09e, one corner at a time with other benches running on the same machine, against
9.8, 8.2 and 12.9 in the CI run at 9451d62, and 10.0 at tt for the benches of 9451d62 run the same
way on the same day. CPU read beside other runs moves by 10 to 35%, so the table below is the
better measure. The model's own arithmetic takes 0.20 to 0.29 of them, the jitter estimate's ring
runs 0.6 to 0.7.

The runs that changed, CPU seconds, each deck run again alone from the bench's folders, two at a
time (before: the decks of 9451d62):

.. list-table::
   :header-rows: 1

   * - Run
     - tt before, after
     - ff before, after
     - Change
   * - Ring table sweep at vmid
     - 53.6, 46.0
     - 92.7, 61.2
     - anchor bands 16 and 32 (4.0), then the sweep from two bands before the top target (from
       band 7 at tt, 16 at ff, 0 at ss: 31, 42 and 23 readings, against 40, 58 and 23)
   * - Load latency
     - 41.4, 23.9
     - 64.9, 24.5
     - one reload at N = 24 instead of two; at ff trap at 3e-3 now runs where it stalled before
       the 1e-3 attempt (at ss it stalls and 1e-3 runs)
   * - Detector pulses for the jitter estimate
     - 10.5, 0
     - 0
     - the steering states' shares from the offset search's last lock run, which the bench makes
       anyway (61.4 against 61.2 ps of overlap at tt)
   * - Ring control input
     - new, 3.2
     - new, 4.5
     - 
   * - Filter preset
     - new, 6.1
     - new, 7.2
     - 
   * - Detector noise, 20 runs
     - new, 13.7
     - new, 17.5
     - one run a stage; all in one deck took 175
   * - Model
     - 17, 12
     - 18, 18
     - two windows on the same runs; a window that has not locked once is watched no more (ff
       took 101 before that)

Earlier cuts and the attempts that were not kept are in the design notes (CPU time).

Ring readings at ff
-------------------

At ff, band 35 once read 3.84 GHz at vmid - 80 mV against 4.60 GHz from a longer run. The ring
was steady from its first period (217.5 ps); the measure was wrong. ngspice read the first rise
after ``td = 0.7n`` at 614 ps, before ``td``, because the real rise fell 1.2 ps after it, within
the first step past ``td``. Each reading now takes the 2nd to 4th rises, and the bench fails if
the two periods differ by more than 2%. The ff run now reads band 35 at 4.595 GHz; at ss and ff
every reading's two periods agree within 0.3%.

Loop-gain fault
---------------

``fault_circuit_loop_gain`` enters the filter's C1 as 0.8 pF instead of 8 pF. In a patched copy of
the tree at f1fd09e the model bench fails the phase margin row at tt (12.2 degrees, bandwidth 21.0
to 21.5 MHz, 5.7 CPU minutes; preset time constant 0.36 ns); before, at tt 12.6 degrees and at ff
9.0 degrees (10.9 and 12.0 CPU minutes). At ss, the model on
the clean run's blocks with C1 at 0.8 pF times ``cscale`` gives 15.3 degrees; the fault enters the
block runs only through the offset search and the jitter estimate, which do not set the margin.
In the CI run at a057a93 signoff's fault check could not judge it, because the clean model bench
had stopped at ff; that deck is mended at 4f5ad8b.
