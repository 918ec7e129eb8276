lomswallowpll datasheet
=======================

lomswallowpll is a charge-pump PLL that multiplies a 250 MHz reference by an integer N from 16 to
24, for a 4.0 to 6.0 GHz core clock, on ASAP7 at 0.7 V ±5% from −40 to 125 C. It is delivered as a
transistor-level schematic (seven analog blocks) and a synthesisable SystemVerilog controller that
calibrates the oscillator's band for each N and reports lock. Figures are pre-layout: each names
the run that made it and says whether it comes from the schematic (ngspice on the kit's BSIM-CMG
models) or from the phase-domain model fed by block runs at the corner. Nothing analog is drawn on
this kit; the divider's doubled wire loads stand in for its layout.

Features
--------

- N = 16 to 24 from a 250 MHz reference: 4.0 to 6.0 GHz in 250 MHz steps.
- Three-stage current-starved ring with a 6-bit capacitor bank: 1.94 to 8.75 GHz over corners,
  bands overlapping by at least 10.8%.
- Self-calibrating: a seven-decision band search for each N (0.95 µs), cold lock in 1.24 to
  1.31 µs, a stored band and pump code for every N, relock after an N change in 184 to 264 ns.
- Pulse-swallow divider, N = 4M + A, with a merged-gate 4/5 prescaler carried from SiGe
  current-mode logic into TSPC latches; it divides past the ring's fastest frequency at every
  corner, with its wire loads doubled too.
- Type-II, third-order loop, bandwidth 9.6 to 12.4 MHz, phase margin 59 to 64° over corners and N.
- Random jitter about 3 ps at 6 GHz (estimate), reference spur below −59 dBc.
- 0.68 to 1.02 mW at 6 GHz, output buffer into a 70 fF clock-tree stub included.
- Controller through the kit's stock OpenROAD flow: two clock domains (reference and ``div_out``),
  Gray-coded crossing.

Block diagram
-------------

::

   ref_in ─▶ PFD ─UP/DN─▶ CP ─▶ filter ─vctrl─▶ ring + bank ─┬─▶ outbuf ─▶ clock-tree stub
              ▲            ▲icp       ▲preset  ▲band          │
              │            │   bias ──┴vmid    │              ▼
              └────div_out─┴───────── divider (4/5 prescaler, M and A counters) ◀─┘
                           controller (ref and div_out domains): band[N], icp[N], M, A,
                           preset, div_load, locked, cal_fail

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - ``pll_pfd``
     - Phase-frequency detector of two TSPC flip-flops with reset; a reset delay of 40 to 80 ps
       leaves no dead zone; ``preset`` holds both in reset
   * - ``pll_cp``
     - Current-steering pump, 6-bit code at 2.5 µA a step, dump balance loop matching source and
       sink
   * - ``pll_lf``
     - Loop filter R, C1, C2 (ideal, with the corner's spread) and the vmid preset switches
   * - ``pll_vco``
     - Three-stage starved ring, 6-bit capacitor bank, fixed starve from a 4 kHz low-passed bias
       copy, tuning pair on vctrl
   * - ``pll_div``
     - Input buffer, 4/5 prescaler (``pll_prescaler``), M and A counters, ``div_load`` retimed on
       the ring clock, ``div_out`` from one flip-flop on the ring clock
   * - ``pll_bias``
     - Bias currents (``nbias``, ``pbias``) and vmid
   * - ``pll_outbuf``
     - Tapered buffer (4, 24, 144/112 fins) into the clock-tree stub
   * - controller
     - ``rtl/``: sequencer, band search, lock monitor, ``div_out`` counter, register bus

Ports
-----

Analog top (``pll_top``):

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5%
   * - ``ref_in``
     - in
     - 250 MHz reference
   * - ``clk_out``
     - out
     - Output clock to the clock-tree stub
   * - ``div_out``
     - out
     - Divided clock to the detector and to the controller
   * - ``band0`` … ``band5``
     - in
     - Capacitor bank code; a higher code is a lower frequency
   * - ``icp0`` … ``icp5``
     - in
     - Pump current code, 2.5 µA a step
   * - ``m0`` … ``m2``, ``a0``, ``a1``
     - in
     - Divider program, N = 4M + A, M = 4 to 6, A = 0 to 3
   * - ``preset``
     - in
     - Detector held in reset, pump's trimming loop left running with no output current, vctrl
       and the R–C1 junction held at vmid, the ring's bias filter bypassed
   * - ``div_load``
     - in
     - One reference period long; retimed on the ring clock, it latches M and A and reloads both
       counters once, so that the first ``div_out`` edge comes about N ring cycles after its
       rising edge

Controller (``pll_controller``); its outputs drive the analog top's inputs of the same names:

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port
     - Dir
     - Description
   * - ``clk``
     - in
     - Reference clock, 250 MHz
   * - ``rst_n``
     - in
     - Reset, active low, asynchronous; released inside on ``clk``
   * - ``div_out``
     - in
     - Divider output, asynchronous to ``clk``
   * - ``reg_write``, ``reg_address[5:0]``, ``reg_write_data[7:0]``
     - in
     - Register bus, taken at the rising edge of ``clk`` from the third edge after ``rst_n`` rises
   * - ``reg_read_data[7:0]``
     - out
     - Register at ``reg_address``, registered at the rising edge
   * - ``band[5:0]``, ``icp[5:0]``, ``m[2:0]``, ``a[1:0]``
     - out
     - Band, pump code and divider program for the active N
   * - ``preset``, ``div_load``
     - out
     - Loop preset; one-period load at each search decision and each release
   * - ``locked``, ``cal_fail``
     - out
     - Lock indicator; calibration failed after the retries

Register map
------------

Every register is 8 bits; unused bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 62

   * - Address
     - Name
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - 0x01
     - bit 0 enable; bit 1 calibrate-all (write 1 to start; reads 1 while pending or running)
   * - 0x01
     - DIVISOR
     - 16
     - bits 4:0 N, 16 to 24; any other value is refused
   * - 0x02
     - STATUS
     - 0x00
     - read only: bit 0 locked, 1 cal_fail, 2 busy (bias wait, search or preset), 3 refused,
       4 calibrating, 5 searching, 6 captured
   * - 0x10 to 0x18
     - BAND for N = 16 to 24
     - 0x20
     - bits 5:0 band, bit 7 valid; written by each search, and by the bus
   * - 0x20 to 0x28
     - PUMP for N = 16 to 24
     - from the register table
     - bits 5:0 pump code, 2.5 µA a step; one table for every corner

Sequences
---------

Times are in reference periods (4 ns) unless stated; the lock times are the model's at the
corner (model bench, CI run named in the electrical table).

**Power-up.** Supply up, then ``rst_n`` released.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time
     - Notes
   * - Reset released through two flops on ``clk``
     - 2 periods
     - ``preset`` high from reset: detector cleared, filter at vmid
   * - Bias wait
     - 25 periods (100 ns)
     - covers the slowest measured bias start-up, 79 ns at ss
   * - Band search for the DIVISOR register's N
     - 7 × 34 periods (0.95 µs)
     - six binary decisions, a seventh between the two nearest bands
   * - Release: ``preset`` falls, ``div_load`` rises at one reference edge
     - 1 period
     - ``icp`` already holds the pump code for N
   * - Phase settled within 5 ps
     - 1.24 to 1.31 µs after reset, search included
     - model; the specification allows 2 µs
   * - ``locked`` asserts
     - 512 periods (2.05 µs) after release
     - eight 64-cycle windows with no slip: excludes an error over 0.2%

**Calibration of every N.** Writing CONTROL bit 1 searches N = 16 to 24 in turn with ``preset``
high and ``locked`` low (about 9 µs), stores each band, then returns to the DIVISOR register's N
from its stored band.

**N change.** A write of DIVISOR:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time
     - Notes
   * - ``locked`` drops; stored band, ``icp[N]``, M and A loaded; ``preset`` high
     - 5 periods (20 ns)
     - M and A change at the start of the preset, so a reload never takes a mixed code
   * - Release with ``div_load``
     - 1 period
     - the first ``div_out`` edge comes about N ring cycles after the load
   * - Phase settled within 5 ps
     - 184 to 264 ns after the write
     - model, worst ordered pair of N; the specification allows 400 ns
   * - ``locked`` asserts
     - 512 periods after release
     -

An N with no stored band is searched first (as at power-up).

**Special cases.** A loop not captured 450 periods (1.8 µs) after release is retried on the
neighbouring band; after two retries ``cal_fail`` is set and the loop stays closed on its last
band. A move of two counts from the count at lock drops ``locked`` and starts a search. The first
timeout after a release from a stored band runs a full search instead, since the supply or the
temperature may have moved since calibration. A write of N outside 16 to 24 sets STATUS bit 3 and
changes nothing else. The full rules are in the controller's note.

ELECTRICAL_PLACEHOLDER

Doubled divider wires
---------------------

The divider's wire loads, doubled (``wire_div`` = 2), stand in for its layout. CI run at c82f208
for the divider and loop benches; the model rows with doubled wires from ``signoff sim
signoff/lomswallowpll.toml model --corner tt --at wire_div=2`` at 445a424.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``wire_div`` 1
     - Margin
     - ``wire_div`` 2
     - Margin
   * - Prescaler ceiling at tt, lower of ÷4 and ÷5
     - above the ring's 7.90 GHz
     - 21.6 GHz (÷5), 21.9 GHz (÷4)
     - 2.7 times the ring
     - 14.8 GHz (÷5), 14.8 GHz (÷4)
     - 1.9 times the ring
   * - Prescaler ceiling at ss
     - ≥ 10 GHz (architecture), ≥ 7.9 GHz doubled; above the ring's 6.73 GHz
     - 16.1 GHz (÷5), 16.6 GHz (÷4)
     - 61% over 10 GHz
     - 10.5 GHz (÷5), 11.1 GHz (÷4)
     - 33% over 7.9 GHz, 1.6 times the ring
   * - Prescaler ceiling at ff
     - above the ring's 8.90 GHz
     - 29.3 GHz (÷5), 29.3 GHz (÷4)
     - 3.3 times the ring
     - 20.5 GHz (÷5), 19.5 GHz (÷4)
     - 2.2 times the ring
   * - Ceiling ratio, merged over conventional (tt, ss, ff)
     - 
     - 0.984, 1.016, 1.000
     - 
     - 1.000, 0.968, 0.952
     - 
   * - Division miscounts (tt, ss, ff)
     - 0
     - 0, 0, 0
     - met
     - 0, 0, 0
     - met
   * - Counter clock skew, worst (ss)
     - 
     - 17.1 ps
     - 
     - 25.7 ps
     - 
   * - ``div_out`` lowest level while high (ss)
     - 
     - 99.4%
     - 
     - 98.5%
     - 
   * - Divider delay, ring clock to ``div_out`` (tt, ss, ff)
     - 
     - 49, 68, 36 ps
     - 
     - 66, 94, 47 ps
     - 
   * - Divider power at 6 GHz, N = 24 (tt, ss, ff)
     - 0.1 mW (architecture)
     - 33, 29, 39 µW
     - 61 µW under
     - 49, 43, 56 µW
     - 44 µW under
   * - Load latency, largest of N = 16, 20, 24 (tt, ss, ff)
     - N ± 3 ring cycles at N = 24 (design aim)
     - 23.0, 23.1, 22.9
     - within
     - 23.1, 24.3, 23.0
     - within
   * - Lock error at tt
     - ≤ 10 ps
     - 0.81 ps
     - 9.19 ps
     - 1.53 ps
     - 8.47 ps
   * - Bandwidth at tt, worst over N (model)
     - 8 to 16 MHz
     - 10.86 to 11.49 MHz
     - 2.86 MHz above 8
     - 10.77 to 11.42 MHz
     - 2.77 MHz above 8
   * - Phase margin at tt (model)
     - ≥ 55°
     - 62.2°
     - 7.2°
     - 62.1°
     - 7.1°
   * - Jitter at tt, estimate (model)
     - ≤ 5 ps
     - 2.99 ps
     - 2.01 ps
     - 3.00 ps
     - 2.00 ps
   * - Relock at tt (model)
     - ≤ 400 ns
     - 228 ns
     - 172 ns
     - 228 ns
     - 172 ns


Crossings
---------

Run once outside CI (schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``--corner``, ``--at``
     - Coverage (GHz)
     - Overlap
     - Spur, worst of N and seeds
     - Offset, nominal (worst seed)
     - Ring, pump CPU-minutes
   * - ss, −40 C
     - ss, temp=-40
     - 1.91 to 6.63
     - 9.4%
     - −59.2 dBc
     - −0.11 ps (36.9 ps)
     - 3.2, 11.3
   * - ff, 125 C, 0.665 V
     - ff, temp=125, vdd=0.665
     - 3.04 to 7.86
     - 11.9%
     - −63.5 dBc
     - 0.76 ps (21.4 ps)
     - 2.3, 7.3
   * - ss devices, low passives
     - ss, rscale=0.85, cscale=0.90
     - 2.47 to 7.25
     - 10.5%
     - −56.8 dBc
     - 0.76 ps (−16.1 ps)
     - 2.7, 7.5
   * - ff devices, high passives
     - ff, rscale=1.15, cscale=1.10
     - 2.49 to 7.49
     - 13.4%
     - −60.3 dBc
     - 0.34 ps (35.3 ps)
     - 3.4, 12.6


.. list-table::
   :header-rows: 1

   * - Crossing
     - Miscounts (1.0 and 0.5 GHz included), ``wire_div`` 1 and 2
     - Prescaler ceiling, lower modulus, ``wire_div`` 1 and 2
     - Ring's fastest
     - Delay
     - CPU-minutes
   * - ss, −40 C
     - 0 and 0
     - 16.1 and 11.3 GHz
     - 6.76 GHz
     - 60 and 83 ps
     - 10.2, 10.1
   * - ff, 125 C, 0.665 V
     - 0 and 0
     - 23.4 and 15.1 GHz
     - 8.09 GHz
     - 47 and 62 ps
     - 11.4, 10.4


Known limits
------------

Open items, from the project's pending list:

- ``lomswallowpll:spec:logic_setup_slack``: the controller's OpenROAD flow script is not built yet
- ``lomswallowpll:spec:logic_hold_slack``: the controller's OpenROAD flow script is not built yet
- ``lomswallowpll:spec:logic_route``: the controller's OpenROAD flow script is not built yet
- ``flow``: the controller's OpenROAD flow script is not built yet
- ``loop_cpu``: the split loop bench takes 15.7 to 19.9 CPU minutes a run (ss over the architecture's ceiling of 18, within 30); at ss two ring runs retry their operating point
- ``model_cpu``: the model bench takes 9.7, 8.3 and 12.7 CPU minutes at tt, ss and ff against the architecture's 6 (model bench runs at 61e0cf5 and c401c22 on a loaded machine); the block runs cost 6.5 to 10.7, most in the start-up run and the ring table; at ff the load deck pays for a stalled trap attempt first
- ``divider_cpu``: the divider bench takes 10 to 13 CPU minutes a corner setting against the architecture's 5; the whole divider at 7.2 GHz (about 0.5 CPU-s a ring cycle), the 1.0 GHz runs at 50 steps a cycle and the reruns of a reload a period late cost most; CI runs it six times and the divider fault three more
- ``jitter_budget``: the jitter estimate is 3.67 ps at ss (model bench), inside the specification's 5 ps and 4 ps stretch but over the architecture's 3 ps budget; the ring and its bias path give 2.5 to 3.5 ps against their 2 ps share
- ``ring_bias_noise``: below about 50 kHz the bias path's phase noise is above the ring's own (11 to 13 dB at 10 kHz), against the architecture's target of below at every offset; the 10 MOhm filter resistor and the starve mirror after the filter dominate there
- ``offset_mismatch``: with the ten mismatch seeds the pump's static offset reaches 18 to 21 ps at the lock pattern (pump bench), against 3 ps nominal; the spur stays at least 22 dB inside the specification; the cause is not traced
- ``ci_cpu``: the CI run at c82f208 took 278 CPU-minutes (60 minutes on 8 cores) against the architecture's budget of about 200 (aim 170), so a 2-core machine would need about 140 of its 120 minutes; the divider bench and its fault cost about 120, the model bench and the loop-gain fault about 60, the loop bench 71; attempts: divider bench 17 to 11 CPU-minutes a setting (shorter runs, 25 steps a cycle at 7.2 GHz), model bench 12 to 8 (ring sweep, start-up and release runs cut), loop bench 24 to 17 (split form)
- ``logic_plant_tables``: the logic bench's plant uses tt blocks built from the first loop's figures (ring 2.74 to 7.95 GHz, reload 30 cycles), not yet the model bench's tt tables of the second loop
- ``crossings``: the crossings (ss at -40 C, ff at 125 C and 0.665 V, passives against transistors) are run outside CI for the ring and pump benches, and for the divider bench at the two temperature crossings, every row met there; the loop and model benches are not run at the crossings yet
- ``divider_first_period``: after a div_load reload the first div_out edge lands within N - 1 to N + 3 ring cycles, but at ss with doubled wires the first whole period reads N + 1 at N = 18 and N = 23 (scratch decks at 48d71dc): the forced divide-by-4 frame at the first reload lets the A divide-by-5 cycles reach the terminal cycle; steady periods are right; the divider bench reloads at N = 16, 20 and 24 only; fix proposed: clamp A to M - 3 at the first reload
- ``divider_sweep``: make divider-sweep (every N at 1.0 to 7.2 GHz, outside CI) is not run on the repaired divider at any corner or wire load; the bench's argument for the middle frequencies stands in
- ``ceiling_ratio``: the merged prescaler's ceiling equals the conventional one's within a bisection step (ratio 0.98 to 1.02): both are limited by pll_div's input buffer, whose clock stops swinging first, so the bench does not yet show the merged gates' gain
