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
     - ``benches/model_ring.sp``: every band at vmid with ``preset`` high, as the search sees it,
       then the band each N's search ends on at vmid and 80 mV either side, bypass still closed;
       each reading is the 2nd to 4th rise of ``out`` after 0.7 ns, and the bench fails if its two
       periods differ by more than 2%
   * - Bias filter opening
     - the start-up module's release run: step, drift and time constant as the bypass opens
   * - Pump current
     - the pump bench's lock-rate current deck at each code in the register table, at 0.2 V,
       vdd/2 and vdd - 0.2 V
   * - Static offset
     - the pump bench's offset search at the N = 24 code, to 0.5 ps
   * - Filter
     - R1, C1 and C2 of ``pll_lf`` read from the netlist, times ``rscale`` and ``cscale``; C2 also
       carries the ring's control input (1.2 fF) and the vctrl wire
   * - Load latency
     - ``benches/model_load.sp``: the divider at 6 GHz and N = 24, ring cycles from ``div_load``
       to the first reloaded ``div_out`` edge
   * - Bias start-up
     - the start-up module's supply-ramp run, at the ring's starve node, stopped 110 ns after the
       ramp; the bench fails unless the starve node holds still over its last 20 ns
   * - Jitter at N = 24
     - the jitter module's runs (``lomswallowpll.jitter.estimate``) in the run folder's ``jitter``
       folder, on the band and lock control that the model's search picked and the N = 24 code

Plant
-----

- One step is one reference period. The detector is tri-state and sees the reference shifted by
  the static offset, so the loop settles with the divider that far from the reference.
- The pump charges the filter exactly between events (R in series with C1, C2 shunt). The pump
  current is read from the table at the control voltage.
- The ring's phase is the integral of its table frequency, a parabola through the three nearest
  control points, times the bias's settling. With the bypass open the frequency also carries the
  filter's opening step and drift.
- ``div_load`` restarts the divider. Its first edge comes L ring cycles later, with L = N plus the
  excess measured at N = 24.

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
- ``cpu_minutes`` is the whole bench's CPU time, ngspice runs and the model together.

Results
-------

Model bench on the schematic (``signoff sim signoff/lomswallowpll.toml model --corner C``), pump
code 18 for every N. The tt run was made before the last change to the start-up deck.

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - tt
     - ss
   * - Bandwidth
     - 8 to 16 MHz
     - 10.08 to 11.69 MHz
     - 9.53 to 10.91 MHz
   * - Phase margin
     - at least 55 degrees
     - 61.6 degrees
     - 64.3 degrees
   * - Cold lock
     - at most 2 us (stretch 1 us)
     - 1.384 us
     - 1.432 us
   * - Relock
     - at most 400 ns
     - 328 ns (24 to 18)
     - 380 ns (20 to 16)

At ff the bench stops: band 35 reads 3.84 GHz at vmid - 80 mV, against about 4.6 GHz from its
neighbours, so N = 19 has no lock point. The runs take about 8 (tt), 9 (ss) and 13 (ff) CPU
minutes, over the 6-minute aim.

Loop-gain fault
---------------

``fault_circuit_loop_gain`` enters the filter's C1 as 0.8 pF instead of 8 pF. With it, the model
bench at tt gives a phase margin of 12.1 degrees and a bandwidth of 19.9 to 21.9 MHz. This is the
patched copy's run inside ``signoff run signoff/lomswallowpll.toml --only faults -j 1``, which was
stopped before its clean comparison run finished. At ss and ff the bench stops in the start-up
run, with or without the fault, so the fault is caught at tt alone for now.
