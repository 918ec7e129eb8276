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
       carries the ring's control input (1.2 fF) and the vctrl wire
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

Model bench on the schematic, pump code 18 for every N: tt and ss from the CI run at a057a93, ff
from ``signoff sim signoff/lomswallowpll.toml model --corner ff`` in a clean clone at 4f5ad8b (the CI
run's ff bench stopped in the frozen-cycle noise deck, mended there). Jitter is estimated from
simulated sensitivities and device noise, not simulated (the transient is noiseless).

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - tt
     - ss
     - ff
   * - Bandwidth
     - 8 to 16 MHz
     - 11.02 to 11.76 MHz
     - 9.62 to 11.04 MHz
     - 12.18 to 12.68 MHz
   * - Phase margin
     - at least 55 degrees
     - 62.3 degrees
     - 64.4 degrees
     - 59.0 degrees
   * - Cold lock
     - at most 2 us (stretch 1 us)
     - 1.328 us
     - 1.436 us
     - 1.344 us
   * - Relock
     - at most 400 ns
     - 276 ns (18 to 17)
     - 384 ns (20 to 16)
     - 292 ns (22 to 16)
   * - Jitter, estimated
     - at most 5 ps (stretch 4 ps)
     - 3.02 ps
     - 3.67 ps
     - 2.58 ps
   * - Ring, bias
     - 2 ps budget together
     - 2.08, 2.04 ps
     - 2.68, 2.31 ps
     - 1.71, 1.81 ps
   * - Pump, resistor
     - 1 ps budget
     - 0.62, 0.50 ps
     - 0.74, 0.62 ps
     - 0.51, 0.41 ps
   * - Divider, reference
     - 0.3 ps budget each
     - 0.036, 0.118 ps
     - 0.059, 0.108 ps
     - 0.022, 0.124 ps
   * - CPU time
     - 6 minutes
     - 13.0 minutes
     - 11.8 minutes
     - 14.3 minutes

The relock at ss is near its limit: the first divider edge after a reload lands 0.4 to 0.5 of a
period from the reference. The ring and its bias together give 2.5 to 3.5 ps against the ring's
2 ps share, so the total is over the 3 ps budget at tt and ss, though inside the specification and
its stretch.

CPU time at ff, by run, in an earlier run of the bench: start-up 5.7 minutes, ring table 3.5, pump
currents and offset 1.1, load latency 1.2, release 0.8, jitter 1.7. The start-up run's time varies
from run to run. The bench is over its 6-minute aim at every corner.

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
