Phase-domain model
==================

The model closes the loop in Python with the blocks measured at the corner, and runs the
controller's start-up, search and N-change sequences around it. The model bench
(``lomswallowpll.model_bench``) makes the block runs, writes them to ``blocks.json`` in its run
folder (``Blocks.to_json``), and prints the figures of the dynamics, cold-start and relock rows.

Block runs
----------

Every run uses the corner's header and netlist. None is shared with another bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - Ring table
     - ``benches/model_ring.sp``: bands at vmid with ``preset`` high, as the search sees them,
       from band 0 until two bands in a row read below 98% of 4 GHz, the slowest target; then
       the band each N's search ends on at 80 mV either side of vmid, bypass still closed, and
       any band that a search visits past the sweep's end. Each reading is the 2nd to 4th rise
       of ``out`` after 0.7 ns, and the bench fails if its two periods differ by more than 2%
   * - Bias filter opening
     - the start-up module's release run (``benches/ring_release.sp``): 10 ns of ring before the
       bypass opens, then step, drift and time constant
   * - Pump current
     - the pump bench's lock-rate current deck at each code in the register table, at 0.2 V,
       vdd/2 and vdd - 0.2 V
   * - Static offset
     - the pump bench's offset search at the N = 24 code, to 0.5 ps
   * - Filter
     - R1, C1 and C2 of ``pll_lf`` read from the netlist, times ``rscale`` and ``cscale``; C2 also
       carries the vctrl wire and the ring's control input, measured at the corner
   * - Ring control input
     - ``benches/ring_input.sp`` (``lomswallowpll.ring_input``): ring, bias and buffer at band 20
       with vctrl at vdd/2 + 5 mV at 500 MHz and the bias filter open; the capacitance is the
       quadrature part of the source's current over two periods under a Hann window, which rejects
       the ring's own current. The offset search's lock runs load vctrl with the same reading
   * - Load latency
     - ``benches/model_load.sp``: the divider at 6 GHz, a reload at N = 16 and then one at
       N = 24, each ``div_load`` one reference period long; ring cycles from ``div_load`` to the
       first reloaded ``div_out`` edge
   * - Bias start-up
     - the start-up module's supply-ramp run (``benches/model_start.sp``), at the ring's starve
       node, stopped 100 ns after the ramp, where the controller's bias wait ends; the bench fails
       unless the starve node holds still over its last 10 ns
   * - Jitter at N = 24
     - the jitter module's runs (``lomswallowpll.jitter.estimate``) in the run folder's ``jitter``
       folder, on the band and lock control that the model's search picked and the N = 24 code

The ring table holds only the bands that the model's searches can reach. A band that the plant
asks for and the table lacks raises an error, and the bench then reads it at vmid and runs the
model again, at most three times.

Plant
-----

- One step is one reference period. The detector is tri-state and sees the reference shifted by
  the static offset, so the loop settles with the divider that far from the reference.
- The pump charges the filter exactly between events (R in series with C1, C2 shunt). The pump
  current is read from the table at the control voltage.
- The ring's phase is the integral of its table frequency, a parabola through the three nearest
  control points, times the bias's settling. With the bypass open the frequency also carries the
  filter's opening step and drift.
- ``div_load`` restarts the divider. Its first edge comes L ring cycles later, with L measured at
  N = 16 and 24 and N plus their mean excess in between. The divider loads M - 1 at the first
  reload, so L is close to N and the first edge after a release lands near the next reference
  edge, the first one that the detector sees once ``preset`` has fallen.
- The ring's phase is integrated in 200 ps substeps, two Gauss points each.

Controller sequences
--------------------

The sequences follow the controller note, with the register table's constants.

- Cold start: the supply ramp (20 ns), ``BIAS_WAIT_CYCLES`` with ``preset`` high and the bias filter
  bypassed, six binary decisions of K + 2 periods, the nearest-band decision with the band
  alternating between c and c + 1, then the release with ``div_load``.
- Relock: from a settled lock at one N, the stored band and pump code of the next N, five periods
  of ``preset``, then the release with ``div_load``. Every ordered pair of N is run.
- The bands come from a calibrate-all run of the search at the corner.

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
- ``jitter_ps`` is random jitter at 6 GHz over 10 kHz to 100 MHz, with ``jitter_ring_ps``,
  ``jitter_bias_ps``, ``jitter_pump_ps``, ``jitter_resistor_ps``, ``jitter_divider_ps`` and
  ``jitter_reference_ps`` by source. It is an estimate from simulated sensitivities and device
  noise (the transient is noiseless), through the model's loop at N = 24. The spectra go to
  ``phase_noise.csv`` in the run folder.
- ``search_bias_pct`` is the largest bias of a search decision over N, (L - N) / (K N), from the
  load latency; ``load_latency_n16_cycles`` and ``load_latency_cycles`` are L at N = 16 and 24.
- ``cpu_minutes`` is the whole bench's CPU time, ngspice runs and the model together.

Results
-------

Model bench on the schematic with the retimed divider (divider at 48d71dc, merged in 61e0cf5),
pump code 18 for every N, from ``signoff sim signoff/lomswallowpll.toml model --corner C``.
"Before" is the first retimed divider as this note gave it (12438d3 at tt and ss, 9afe81e at ff);
"after" is 61e0cf5 at tt and ss and c401c22 at ff (the same divider). On the divider of
4e18f08 (d5e061b) ff gave the same figures, with 12.5 CPU minutes and trap at 3e-3. Jitter is estimated from simulated sensitivities and device noise, not
simulated (the transient is noiseless).

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - tt before, after
     - ss before, after
     - ff before, after
   * - Bandwidth (MHz)
     - 8 to 16
     - 10.92 to 11.56, 10.92 to 11.56
     - 9.67 to 10.58, 9.67 to 10.58
     - 12.11 to 12.43, 12.11 to 12.43
   * - Phase margin (degrees)
     - at least 55
     - 62.3, 62.3
     - 64.4, 64.4
     - 59.0, 59.0
   * - Cold lock (us)
     - at most 2 (stretch 1)
     - 1.280, 1.280
     - 1.316, 1.316
     - 1.236, 1.236
   * - Relock (ns)
     - at most 400
     - 228 (18 to 21), 228 (18 to 21)
     - 260 (17 to 23), 260 (17 to 23)
     - 184 (20 to 16), 184 (20 to 16)
   * - Search bias, largest over N
     - under 1% (architecture)
     - +0.28%, +0.28%
     - -0.11%, -0.11%
     - +0.26%, +0.26%
   * - Jitter, estimated (ps)
     - at most 5 (stretch 4)
     - 2.98, 2.99
     - 3.63, 3.63
     - not run, 2.53
   * - CPU (minutes)
     - 6 (architecture)
     - 8.8, 9.7
     - 6.9, 8.3
     - over 9.6, 12.7

The divider's latency is 17.44 and 25.10 ring cycles at N = 16 and 24 at tt, 15.56 and 23.22 at ss
and 17.35 and 25.01 at ff, the same on every divider merged since 12438d3: the new frame enable
moves where the load meets the prescaler, not the cycle of the first reload. The load deck's
nodesets name nets that the divider still has.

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

Block runs at tt, CPU seconds, one run at a time (before at 0e76194, after at 12438d3):

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
     - Cut
   * - Ring table
     - 174
     - 126
     - vmid sweep from band 0 only until two bands read below 98% of 4 GHz, plus the search's
       bands past it; lock curves at vmid ± 80 mV, the vmid point from the sweep
   * - Start-up
     - 233
     - 119
     - trap at trtol 3 instead of 1, run ends 100 ns after the ramp with a 10 ns quiet window
   * - Load latency
     - 56
     - 62
     - two reloads (N = 16 and 24) on the retimed divider, trap at reltol 3e-3
   * - Release
     - 37
     - 32
     - 13 and 26 ns runs instead of 20 and 35 ns
   * - Pump currents, offset
     - 54
     - 58
     - none
   * - Jitter
     - 107
     - 76 to 111 (two runs)
     - 20 kicks on ring1 instead of 32, no doubled-kick run; the divider's term over five stages
       instead of eleven
   * - Model
     - 36
     - 18
     - 200 ps plant substeps instead of 100 ps

At ss the after run takes 77, 82, 74, 28, 54, 83 and 16 s in the same order (6.9 minutes).
The after runs ran beside other benches on the same machine, which adds 5 to 40% to a run
(the pump runs, which did not change, read 58 s against 54 s, and the jitter's loop decks 25 to
54 s). Each cut was checked against the
figures: the ring table's readings are the same decks at the same settings (every band read
agrees exactly), and the model on the tt blocks of 0e76194 gives the same bands, bandwidth,
margin, cold lock and relock with the sweep cut, the start-up run of the new deck (58.2 ns
against 57.4 ns), the release run's step and drift (0.0149% and -0.041% against 0.0124% and
-0.036%) and 200 ps substeps. On the blocks of the after runs, 32 kicks give 3.007 ps at tt and
3.646 ps at ss against 2.985 and 3.629 ps with 20 (ring term 2.069 and 2.659 against 2.037 and
2.636 ps). A shorter settle (0.35 ns) moved band readings by up to 0.3%, and
an 8 ps step by up to 1%, so neither was taken. The start-up deck at trtol 3 reads the same
start-up as at trtol 1 to 0.1 ns (58.2 ns at tt on a 110 ns run, 78.5 and 41.9 ns at ss and ff
on 130 ns runs); trtol 7 runs little faster, and a charge floor of 1e-15 C stalls at ff. The
120 ns run reads 58.0, 77.7 and 41.9 ns.

The bench is still over its 6 minutes. At 61e0cf5, two block runs at once beside other benches
on the same machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - Block runs
     - Jitter, loop decks
     - Jitter, ring
     - Model
     - Whole bench
   * - tt
     - 7.60
     - 0.70
     - 1.05
     - 0.32
     - 9.68
   * - ss
     - 6.51
     - 0.44
     - 0.96
     - 0.34
     - 8.27
   * - ff
     - 10.68
     - 0.69
     - 1.02
     - 0.30
     - 12.71

The start-up run (about 200 s at ff) and the ring table cost most. No cut was added in this
round. At ff the load deck now costs a stalled trap attempt and a second one at the tighter
reltol. The cuts left (a start-up run that ends at each corner's settling, a ring table without
the full vmid sweep) change what the runs read and were not checked.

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
the tree the model bench fails the phase margin row at tt (12.6 degrees, bandwidth 21.0 to 21.9 MHz,
10.9 CPU minutes) and at ff (9.0 degrees, 24.4 to 25.0 MHz, 12.0 CPU minutes). At ss, the model on
the clean run's blocks with C1 at 0.8 pF times ``cscale`` gives 15.3 degrees; the fault enters the
block runs only through the offset search and the jitter estimate, which do not set the margin.
In the CI run at a057a93 signoff's fault check could not judge it, because the clean model bench
had stopped at ff; that deck is mended at 4f5ad8b.
