lomswallowpll datasheet
=======================

lomswallowpll is a charge-pump PLL that multiplies a 250 MHz reference by an integer N from 16 to
24, for a 4.0 to 6.0 GHz core clock, on ASAP7 at 0.7 V ±5% from −40 to 125 C. It is delivered as a
transistor-level schematic (eight analog blocks) and a synthesisable SystemVerilog controller that
calibrates the oscillator's band for each N and reports lock. Figures are pre-layout: each names
the run that made it and says whether it comes from the schematic (ngspice on the kit's BSIM-CMG
models) or from the phase-domain model fed by block runs at the corner. Nothing analog is drawn on
this kit; the divider's doubled wire loads stand in for its layout.

Features
--------

- N = 16 to 24 from a 250 MHz reference: 4.0 to 6.0 GHz in 250 MHz steps.
- Three-stage current-starved ring with a 6-bit capacitor bank: 1.95 to 9.22 GHz over corners,
  bands overlapping by at least 9.9%.
- Self-calibrating: a seven-decision band search for each N (0.54 µs), cold lock in 0.82 to 0.94 µs,
  a stored band and pump code for every N, relock after an N change in 196 to 320 ns.
- A lock signal judged on phase: a lock window in the detector, ``locked`` 0.91 to 0.96 µs
  after power-up and 284 to 332 ns after an N change (output held until then); watchdogs for a lost reference and
  a lost ``div_out``.
- Pulse-swallow divider, N = 4M + A, with a merged-gate 4/5 prescaler carried from SiGe
  current-mode logic into TSPC latches; it divides past the ring's fastest frequency at every
  corner, with its wire loads doubled too.
- Type-II, third-order loop, bandwidth 9.7 to 12.5 MHz, phase margin 58.7 to 64.1° over corners
  and N.
- Random jitter 1.4 to 2.1 ps at 6 GHz (estimate), reference spur below −54 dBc.
- 1.4 to 2.4 mW at 6 GHz (post-divider at ÷1), output buffer into a 70 fF clock-tree stub included.
- Modes of a core clock: a post-divider (÷1, ÷2, ÷4: 1.0 to 6.0 GHz), bypass to
  ``ref_in``, an output held low whenever ``locked`` is low (the reset value), and power-down
  with a wake from the stored band.
- Controller through the kit's stock OpenROAD flow: two clock domains (reference and ``div_out``),
  Gray-coded crossing.

Block diagram
-------------

::

   ref_in ─▶ PFD ─UP/DN─▶ CP ─▶ filter ─vctrl─▶ ring + bank ─┬─▶ postdiv ─▶ outbuf ─▶ clock-tree stub
              ▲            ▲icp       ▲preset  ▲band          │    ▲ ref_in, post, bypass, hold, pd
              │            │   bias ──┴vmid    │              ▼    └▶ held
              └────div_out─┴───────── divider (4/5 prescaler, M and A counters) ◀─┘
                           controller (ref and div_out domains): band[N], icp[N], M, A,
                           preset, div_load, post, bypass, hold, pd, locked, cal_fail

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - ``pll_pfd``
     - Phase-frequency detector of two TSPC flip-flops with reset; a reset delay of 40 to 80 ps
       leaves no dead zone; ``preset`` holds both in reset. Lock window: the two pulses compared
       with each other, inside ±W and ±2W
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
   * - ``pll_postdiv``
     - ÷1, ÷2 and ÷4 of the ring and bypass to ``ref_in``, one enable a source set on that
       source's falling edge through two flip-flops once every other source is idle; ``hold`` and
       ``pd`` take the ring away, ``held`` reports it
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
   * - ``lock_window``
     - out
     - 1 while the last cycle in which both detector pulses fired had a phase error inside ±W
       (W 54.8 to 108.8 ps over corners); held through cycles with one pulse; 0 during
       ``preset``. The controller samples it through two flip-flops on the reference's falling
       edge
   * - ``lock_window_wide``
     - out
     - The same inside ±2W
   * - ``post0``, ``post1``
     - in
     - Post-divider ratio: 0 ÷1, 1 ÷2, 2 and 3 ÷4
   * - ``bypass``
     - in
     - ``clk_out`` carries ``ref_in``
   * - ``hold``
     - in
     - ``clk_out`` held low (bypass excepted); when it falls the ring clock returns, and its first
       high time can be short at the slow corner
   * - ``pd``
     - in
     - Power-down: bias, ring, pump and divider off, every node at a rail, ``clk_out`` low; the
       controller holds ``preset`` high with it
   * - ``held``
     - out
     - 1 while no ring clock reaches ``clk_out`` (also in bypass); asynchronous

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
   * - ``lock_window``, ``lock_window_wide``
     - in
     - From the detector, asynchronous: the last cycle's phase error inside ±W and ±2W
   * - ``post[1:0]``, ``bypass``, ``hold``, ``pd``
     - out
     - Modes to the post-divider and the blocks, from the MODE register and the sequencer
   * - ``held``
     - in
     - From the post-divider, asynchronous; two flip-flops on ``clk``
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
     - read only: bit 0 locked, 1 cal_fail, 2 busy (bias wait, search, preset, hold wait,
       power-down or wake), 3 refused, 4 calibrating, 5 searching, 6 reference_lost,
       7 feedback_lost
   * - 0x03
     - MODE
     - 0x08
     - bits 1:0 post-divider ratio (0 ÷1, 1 ÷2, 2 and 3 ÷4); bit 2 bypass; bit 3 hold
       (``clk_out`` held low while ``locked`` is low); bit 4 power-down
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
     - 4 × 12 + 2 × 34 + 18 periods (0.54 µs)
     - six binary decisions, a seventh between the two nearest bands; the first four count 10
       divider edges, the next two 32 and the seventh 16
   * - Release: ``preset`` falls, ``div_load`` rises at one reference edge
     - 1 period
     - ``icp`` already holds the pump code for N
   * - Phase settled within 5 ps
     - 0.82 to 0.94 µs after reset, search included
     - model; the specification allows 2 µs (stretch 1 µs)
   * - ``locked`` asserts
     - 0.91 to 0.96 µs after reset
     - model, window reading four standard deviations off; 24 in-window cycles with no slip of
       the count, so a 0.3% error never locks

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
     - 5 periods (20 ns), 3 periods after the write with the hold bit set (below)
     - M and A change at the start of the preset, so a reload never takes a mixed code
   * - Release with ``div_load``
     - 1 period
     - the first ``div_out`` edge comes about N ring cycles after the load
   * - Phase settled within 5 ps
     - 196 to 320 ns after the write, hold bit set
     - model, worst ordered pair of N; the specification allows 400 ns
   * - ``locked`` asserts
     - 284 to 332 ns after the write, hold bit set
     - model, worst ordered pair of N, window reading four standard deviations off

An N with no stored band is searched first (as at power-up).

**Special cases.** A loop not locked 256 periods (1.02 µs) after release is retried on the
neighbouring band (a search where the count has not moved, so its side is unknown); after two
retries ``cal_fail`` is set and the loop stays closed on its last band. Four cycles outside ±2W
drop ``locked``; a move of two counts from the count at lock drops it and starts a search. A
reference that stops is seen within four ``div_out`` edges: ``reference_lost`` clears ``locked``
at once, holds through the reference's return and the search that follows, and does not count as
a retry. A ``div_out`` still for 8 reference periods sets ``feedback_lost``, drops ``locked`` and
starts a search. Neither watchdog is armed in the bias wait or while ``preset`` is high, so a
reference lost in the middle of a search is not seen; the search's last decision then reads
fast and the capture time-out mends the band. The first
timeout after a release from a stored band runs a full search instead, since the supply or the
temperature may have moved since calibration. A write of N outside 16 to 24 sets STATUS bit 3 and
changes nothing else. The full rules are in the controller's note.

Modes
-----

The MODE register sets each mode; the controller sequences the ones that touch the loop. The post
and bypass changes that the post-divider bench and its sweep judge, ÷1 to ÷2, ÷2 to ÷4 and ÷4 to
bypass with the ring node on a bench driver, are glitch-free: no high or low time shorter than the
shorter half-period of the old and new clocks, up to the ring's fastest frequency at the corner.
The first high pulse after ``hold`` falls can be short at the slow corner. No run has judged a
change into ÷1, which sets the same enable as the release of ``hold``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 24 22 28

   * - Mode
     - MODE
     - ``clk_out``
     - Loop, ``div_out``, ``locked``
     - Timing
   * - Normal
     - 0x08
     - ring ÷1 while ``locked`` is high, low otherwise
     - running
     - as in Sequences
   * - Post-divider
     - bits 1:0
     - ring ÷2 or ÷4 (1.0 to 3.0 GHz)
     - unchanged
     - the old clock ends on a whole cycle, the new one starts on its falling edge after two
       of its periods
   * - Bypass
     - bit 2
     - ``ref_in``
     - unchanged; a held step goes at once, since ``held`` is high
     - two ``ref_in`` falling edges after the ring clock ends
   * - Held output
     - bit 3, reset 1
     - low whenever ``locked`` is low; its first high time can be short at the slow corner
     - every change of band, pump code, M, A or ``preset`` waits for ``held``
     - ``held`` seen 3 reference edges after ``hold`` rises (8 on the time-out)
   * - Power-down
     - bit 4
     - low
     - bias, ring, pump and divider off; ``div_out`` stopped; ``locked`` low; watchdogs unarmed
     - entry 3 edges after the request; wake 25 periods of bias wait, then a relock from the
       stored band

**Held output.** With the hold bit set (its reset value), ``hold`` rises at the edge that takes a
request, or at once when the reference is lost, and the controller changes nothing until the
post-divider's ``held`` has come back through two flip-flops: no cycle of a trial band, or of a new
band at the old control voltage, reaches the stub. ``hold`` falls at the edge at which ``locked``
rises, and the ring clock returns on its own falling edge; its first high time can be short at
the slow corner. With the bit clear nothing waits and the cores see the search's trial bands (a
period up to 21.9% short in the model, CI run at 1a309b4; 25.7% on transistors in the README's
held-output run).

**N change, hold bit set.**

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time
     - Notes
   * - ``hold`` rises at the edge that takes the write; ``locked`` falls one edge later
     - edge 0, 1
     - ``clk_out`` low within two periods of the running clock
   * - Stored band, ``icp[N]``, M and A loaded; ``preset`` high
     - edge 3, for 5 periods
     - after ``held``, seen through two flip-flops
   * - Release with ``div_load``
     - edge 8
     - as without the hold
   * - ``locked`` asserts, ``hold`` falls
     - 284 to 332 ns after the write
     - model, worst ordered pair of N; 12 ns more than with the bit clear

**Power-down.** Setting MODE bit 4 raises ``hold`` whatever the hold bit; after ``held`` (3
edges, or 8 on the time-out) ``pd`` and ``preset`` rise together, the filter goes to vmid, which
the bias then pulls low, and the blocks stop with every node at a rail. A search in progress stops
on its band, and a pending calibrate-all runs after the wake.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time
     - Notes
   * - MODE bit 4 cleared: ``pd`` falls
     - edge 0
     - watchdogs stay unarmed
   * - Bias wait
     - 25 periods (100 ns)
     - the bias's start-up from ``pd`` takes 44.9 to 82.0 ns over corners (bias wake deck,
       schematic)
   * - Stored band, ``icp[N]``, M and A with ``preset``; release with ``div_load``
     - edge 25, edge 30
     - as an N change; no search while the stored band captures
   * - ``locked`` asserts, ``hold`` falls
     - 372 to 420 ns after ``pd`` falls
     - model, band stored at the same supply (row wake)

A band stored at the other end of the supply range (0.665 against 0.735 V) lies 12 to 13% of
frequency away, past the fine range, so the capture time-out runs the recovery search: about
2.0 µs in the model. An N with no stored band is searched.

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the corners tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives
+15% and +10%) and ff (0.735 V, −40 C, passives −15% and −10%), N = 24 for the loop rows. The
margin is the worst corner's distance to the limit. Figures from the CI run at 1a309b4 (a clean
clone, alone, SIGNOFF PASS). "Model" figures come from the phase-domain
model fed by block runs at the corner; "schematic" figures from transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 10 14

   * - Row
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Margin
     - Source
     - Run
   * - Coverage, lowest frequency
     - ≤ 4 GHz
     - 1.95
     - 2.56
     - 3.32
     - 0.68 GHz
     - schematic
     - Ring bench, CI run at 1a309b4
   * - Coverage, highest frequency
     - ≥ 6 GHz
     - 6.99
     - 8.24
     - 9.22
     - 0.99 GHz
     - schematic
     - Ring bench, CI run at 1a309b4
   * - Band overlap
     - ≥ 3 %
     - 9.9
     - 12.0
     - 13.6
     - 6.9 %
     - schematic
     - Ring bench, CI run at 1a309b4
   * - Division, every N, 1.0 to 7.2 GHz
     - ≤ 0 miscounts
     - 0
     - 0
     - 0
     - 0
     - schematic
     - Divider bench, CI run at 1a309b4
   * - Division, doubled divider wires
     - ≤ 0 miscounts
     - 0
     - 0
     - 0
     - 0
     - schematic
     - Divider bench, CI run at 1a309b4
   * - Division at the ring's fastest frequency
     - ≤ 0 miscounts
     - 0
     - 0
     - 0
     - 0
     - schematic
     - Divider bench, CI run at 1a309b4
   * - Closed-loop bandwidth, lowest over N
     - ≥ 8 MHz
     - 9.67
     - 11.10
     - 12.16
     - 1.67 MHz
     - model
     - Model bench, CI run at 1a309b4
   * - Closed-loop bandwidth, highest over N
     - ≤ 16 MHz
     - 10.71
     - 11.56
     - 12.50
     - 3.50 MHz
     - model
     - Model bench, CI run at 1a309b4
   * - Phase margin, worst over N
     - ≥ 55 °
     - 58.7
     - 62.0
     - 64.1
     - 3.7 °
     - model
     - Model bench, CI run at 1a309b4
   * - Cold lock, band search included
     - ≤ 2 µs (stretch 1 µs)
     - 0.82
     - 0.87
     - 0.94
     - 1.06 µs
     - model
     - Model bench, CI run at 1a309b4
   * - Relock after an N change, worst pair
     - ≤ 400 ns
     - 196
     - 244
     - 320
     - 80 ns
     - model
     - Model bench, CI run at 1a309b4
   * - ``locked`` after power-up, worst N (own row)
     - ≤ 2 µs
     - 0.91
     - 0.92
     - 0.96
     - 1.04 µs
     - model
     - Model bench, CI run at 1a309b4
   * - ``locked`` after an N change, worst pair (own row)
     - ≤ 400 ns
     - 284
     - 300
     - 332
     - 68 ns
     - model
     - Model bench, CI run at 1a309b4
   * - Random jitter at 6 GHz (estimate)
     - ≤ 5 ps (stretch 4 ps)
     - 1.41
     - 1.69
     - 2.08
     - 2.92 ps
     - model
     - Model bench, CI run at 1a309b4
   * - Reference spur
     - ≤ -35 dBc
     - -59.8
     - -59.8
     - -54.9
     - 19.9 dBc
     - schematic
     - Pump bench, CI run at 1a309b4
   * - Lock error, N = 24
     - ≤ 10 ps
     - 0.93
     - 0.93
     - 1.49
     - 8.51 ps
     - schematic
     - Loop bench, CI run at 1a309b4
   * - Lock error, doubled divider wires (tt)
     - ≤ 10 ps
     - 1.70
     - 1.70
     - 1.70
     - 8.30 ps
     - schematic
     - Loop bench, CI run at 1a309b4
   * - Start error of the lock run
     - ≥ 150 ps
     - 182.6
     - 184.2
     - 185.0
     - 32.6 ps
     - schematic
     - Loop bench, CI run at 1a309b4
   * - Power at 6 GHz
     - ≤ 14 mW
     - 1.43
     - 1.84
     - 2.40
     - 11.60 mW
     - schematic
     - Loop bench, CI run at 1a309b4
   * - Model against transistors, step error
     - ≤ 20 %
     - 2.1
     - 2.1
     - 7.6
     - 12.4 %
     - schematic and model
     - Loop bench, CI run at 1a309b4
   * - Duty-cycle error at the stub (stretch)
     - ≤ 5 %
     - 1.23
     - 1.35
     - 1.52
     - 3.48 %
     - schematic
     - Loop bench, CI run at 1a309b4
   * - Edge at the stub, 20 to 80% (stretch)
     - ≤ 25 ps
     - 10.1
     - 14.1
     - 21.6
     - 3.4 ps
     - schematic
     - Loop bench, CI run at 1a309b4

Logic rows (no corner; the flow times its own slow and fast corners with 5% derates):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source
     - Run
   * - Logic bench failures
     - 0
     - 0
     - RTL in Icarus around the model's plant
     - Logic bench, CI run at 1a309b4
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL in Icarus
     - Logic bench, CI run at 1a309b4
   * - Setup slack, worst of slow and fast
     - ≥ 0 ns
     - 0.380 ns
     - routed controller, OpenSTA
     - Flow bench, CI run at 1a309b4
   * - Hold slack, worst of slow and fast
     - ≥ 0 ns
     - 0.016 ns
     - routed controller, OpenSTA
     - Flow bench, CI run at 1a309b4
   * - DRC and antenna violations
     - 0
     - 0
     - routed controller
     - Flow bench, CI run at 1a309b4


Rows of our own configuration (model, loop, pump, post-divider, filter, power-down and prescaler benches, CI run at 1a309b4, schematic; model rows from the phase-domain model):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - tt, doubled wires
   * - Time to ``locked`` after power-up, worst N
     - ≤ 2 µs
     - 0.924 µs
     - 0.956 µs
     - 0.908 µs
     - 
   * - Time to ``locked`` after an N change, worst pair
     - ≤ 400 ns
     - 300 ns
     - 332 ns
     - 284 ns
     - 
   * - Held output: shortest period at ``clk_out`` short of the target, every sequence
     - ≤ 1 %
     - 0.070 %
     - 0.068 %
     - 0.045 %
     - 
   * - Wake from ``pd`` to ``locked``, band stored at the same supply
     - ≤ 500 ns
     - 388 ns
     - 420 ns
     - 372 ns
     - 
   * - Static offset, mean over the lock window, read at half the supply with a reference edge
       from two kit inverters; the detector triggers below half the supply, so a slower
       reference edge reads as a later divider edge
     - ±3 ps
     - −0.84 ps
     - −1.08 ps
     - −1.10 ps
     - −1.62 ps
   * - Drift over the lock window
     - ≤ 2 ps
     - 0.058 ps
     - 0.336 ps
     - 0.047 ps
     - 0.048 ps
   * - Ten-cycle count: intervals other than N ring cycles
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Ten-cycle run: first correction of the wrong sign
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Lock window W less the reading's mean and four standard deviations
     - ≥ 0 ps
     - 26.7 ps
     - 38.8 ps
     - 13.0 ps
     - 
   * - Lock window misreads, nominal detector
     - 0
     - 0
     - 0
     - 0
     - 
   * - Post-divider: miscounted edges, ÷1, ÷2, ÷4 and bypass at the ring's fastest
     - 0
     - 0
     - 0
     - 0
     - 
   * - Post-divider: shortest pulse over the shorter half-period, a post and a bypass change
     - ≥ 1
     - 1.0038
     - 1.0032
     - 1.0045
     - 
   * - Post-divider: duty error at the stub, worst ratio
     - ≤ 5 %
     - 0.74 %
     - 1.03 %
     - 0.76 %
     - 
   * - Filter C1 over C2 with the ring's input and the vctrl wire
     - ≥ 40
     - 40.8
     - 41.2
     - 40.3
     - 
   * - Preset switch, vmid to vctrl
     - ≤ 600 Ohm
     - 240 Ohm
     - 343 Ohm
     - 162 Ohm
     - 
   * - Power-down supply current (ss at 125 C only)
     - ≤ 20 µA
     - (ss only)
     - 2.41 µA
     - 
     - 
   * - Power-down nodes between 10% and 90% of the supply (ss only)
     - 0
     - 
     - 0
     - 
     - 
   * - Prescaler ceiling through the divider's buffer
     - ≥ 10 GHz (≥ 7.9 doubled, ss)
     - 20.5 GHz
     - 15.1 GHz (10.2 doubled)
     - 27.5 GHz
     - 

Lock window (pump bench at 895644b, schematic, one run a corner, outside CI; our own rows are the
margin and the misreads). W is the input phase error at which ``lock_window`` turns outside on
nominal devices, the smaller sign; the reading is each of ten mismatch seeds' phase error at lock
as the window sees it, its own mismatch included:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - ss, −40 C
   * - W, smaller sign (other sign)
     - 
     - 76.7 ps (78.9)
     - 108.8 ps (111.4)
     - 54.8 ps (57.0)
     - 89.0 ps (91.5)
   * - Reading at lock, mean ± standard deviation
     - 
     - −3.6 ± 11.6 ps
     - −4.2 ± 16.3 ps
     - −4.2 ± 9.5 ps
     - −3.7 ± 15.0 ps
   * - Margin: W less the mean and four standard deviations
     - ≥ 0
     - 26.6 ps
     - 39.4 ps
     - 12.5 ps
     - 25.3 ps
   * - Misreads on nominal devices
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``lock_window_wide`` edge
     - 
     - 157.5 ps (2.05 W)
     - 
     - 110.3 ps (2.01 W)
     - 


Plots
-----

Each plot is drawn by a make target from the run folder named in its title; the lock transient from ``make loop`` in a clean clone at 6661fdf (lock error 1.12 ps at tt), the tuning curves, relock and spur from the CI run at 22fc3af (the same cells and the same figures), and the phase noise from the model bench at ss at 511c4a1.

.. figure:: tuning.png
   :width: 90%

   Ring tuning curves at tt, ss and ff: every band at vctrl 0.20 V, vmid and vdd − 0.20 V, with
   the 4.0 to 6.0 GHz target (ring bench, schematic; ``make tuning``).

.. figure:: lock_transient.png
   :width: 90%

   Lock at tt, N = 24, from a 184 ps phase step: the settling run (ring and divider fitted at the
   corner, detector, pump, filter and bias on transistors), the model from the same start, and the
   ten-cycle run of the whole transistor loop (loop bench, schematic and model; ``make loop``).

.. figure:: relock_transient.png
   :width: 90%

   The worst relock after an N change at tt (N = 18 to 21): phase error from the static offset and
   vctrl at each divider edge, with the 5 ps band and the 400 ns limit (model bench, phase-domain
   model; ``make relock``).

.. figure:: phase_noise.png
   :width: 90%

   Phase noise at 6 GHz by source at ss, the worst corner: ring, its bias path, pump and
   detector, filter resistor, divider and reference, each through the loop (model bench,
   estimate from simulated sensitivities and device noise; ``make phase-noise``).

.. figure:: spur.png
   :width: 90%

   Reference spur at tt, worst of N = 16, 20, 24 and the ten mismatch seeds: vctrl ripple over
   two reference periods and the sideband at each reference harmonic, against the
   specification's −35 dBc (pump bench, schematic; ``make spur``).

Whole transistor loop
---------------------

The electrical table's loop rows come from the split form. The whole transistor loop, 100
reference cycles past release and the 20-cycle window, is the bench ``loop_whole`` (``make
loop-whole CORNER=C DIVISOR=N``), run outside CI at f3bce6a (schematic, ``wire_div`` 1, six runs
side by side), with no convergence shunt on the ring's bias filter or the loop filter. Its ring
has the bypass pmos alone; the released ring keeps the nmos beside it (see Known limits).

.. list-table::
   :header-rows: 1

   * - Whole transistor run
     - tt, N = 16
     - tt, N = 24
     - ss, N = 16
     - ss, N = 24
     - ff, N = 16
     - ff, N = 24
   * - Lock error, last 20 reference cycles
     - 0.36 ps
     - 0.32 ps
     - 0.44 ps
     - 0.25 ps
     - 0.93 ps
     - 0.90 ps
   * - Static offset (mean over the window)
     - −0.36 ps
     - −0.31 ps
     - −0.40 ps
     - −0.25 ps
     - −0.93 ps
     - −0.89 ps
   * - Drift over the window
     - 0.002 ps
     - 0.009 ps
     - 0.034 ps
     - 0.003 ps
     - 0.001 ps
     - 0.001 ps
   * - Start error
     - 184.7 ps
     - 184.5 ps
     - 182.6 ps
     - 15.8 ps (failed)
     - 185.4 ps
     - 185.1 ps
   * - Miscounts, wrong corrections
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 1 (no step)
     - 0, 0
     - 0, 0
   * - Step error against the model
     - 6.0%
     - 4.7%
     - 4.6%
     - no step
     - 7.9%
     - 6.1%
   * - CPU-minutes (whole bench)
     - 56.0
     - 58.0
     - 56.2
     - 55.6
     - 56.2
     - 58.8

Every lock figure is met in all six runs. At ss, N = 24 the start failed: the bench took its
start edge from its fit run, whose divider reloaded one ring cycle apart, so the step was 15.8 ps;
the loop bench now takes the start edge from the loop deck, and the run again at 65758e7 started
182.8 ps out: lock error 0.34 ps, static offset −0.30 ps, step error 10.9%, no miscounts or
wrong corrections. See the README's *Results*.

Doubled divider wires
---------------------

The divider's wire loads, doubled (``wire_div`` = 2), stand in for its layout (divider and
prescaler benches, and the loop bench at tt; runs as in the electrical table).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``wire_div`` 1
     - ``wire_div`` 2
   * - Division miscounts (tt, ss, ff)
     - 0
     - 0, 0, 0
     - 0, 0, 0
   * - Ring's fastest frequency with the divider (tt, ss, ff), GHz; divided right
     - divided right
     - 8.37, 7.17, 9.35
     - 8.37, 7.17, 9.34
   * - Prescaler ceiling through the divider's buffer (tt, ss, ff), GHz
     - ≥ 10 at ss (architecture), ≥ 7.9 doubled; above the ring
     - 20.5, 15.1, 27.9
     - ss 10.2
   * - Merged over conventional, bench driver (tt, ss, ff)
     - 
     - 1.050, 1.050, 1.085
     - ss 1.050
   * - Counter clock skew (tt, ss, ff), ps
     - 
     - 13.8, 18.2, 10.1
     - 20.7, 27.5, 15.1
   * - ``div_out`` lowest level while high (tt, ss, ff), %
     - 
     - 97.9, 98.6, 94.4
     - 98.4, 97.4, 95.6
   * - Delay, ring clock to ``div_out`` (tt, ss, ff), ps
     - 
     - 49, 68, 36
     - 66, 94, 47
   * - Divider power at 7.2 GHz, N = 24 (tt, ss, ff), µW
     - 100 (architecture, at 6 GHz)
     - 42, 36, 49
     - 62, 53, 72
   * - Load latency, largest of N = 16, 20, 24 (tt, ss, ff), ring cycles
     - about N at N = 24
     - 22.97, 23.11, 22.87
     - 23.09, 23.29, 22.95
   * - Lock error at tt, ps
     - ≤ 10
     - 1.13
     - 1.66
   * - Static offset at tt, ps
     - ±3
     - −1.06
     - −1.61


Crossings
---------

The crossings, each by ``signoff sim signoff/lomswallowpll.toml BENCH`` with the corner and ``--at``
settings below (schematic, one run each, one thread, outside CI), all on the released cells. The
ring and model benches ran at 22fc3af (the model at ss, −40 C at 83e8f0b); the pump, divider and
prescaler benches at d9baebb, and the loop bench at e28731d, whose cells equal those of 22fc3af
(only bench decks changed between them).

Ring and model benches:

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``--corner``, ``--at``
     - Coverage (GHz)
     - Overlap
     - Ring power
     - Bandwidth (MHz)
     - Phase margin
     - Relock
     - Jitter
     - CPU-minutes (ring, model)
   * - ss, −40 C
     - ss, temp=-40
     - 1.92 to 7.09
     - 8.2%
     - 0.99 mW
     - 10.03 to 10.65
     - 64.5°
     - 308 ns
     - 1.80 ps
     - 4.2, 9.0 (model at 83e8f0b)
   * - ff, 125 C, 0.665 V
     - ff, temp=125, vdd=0.665
     - 3.05 to 8.27
     - 11.6%
     - 1.51 mW
     - 10.83 to 11.30
     - 57.6°
     - 232 ns
     - 1.77 ps
     - 4.6, 11.5
   * - ss devices, low passives
     - ss, rscale=0.85, cscale=0.90
     - 2.49 to 7.72
     - 9.8%
     - 1.21 mW
     - 9.93 to 10.59
     - 56.4°
     - 272 ns
     - 1.79 ps
     - 2.9, 8.0 (model at 511c4a1)
   * - ff devices, high passives
     - ff, rscale=1.15, cscale=1.10
     - 2.50 to 7.89
     - 12.5%
     - 1.50 mW
     - 10.51 to 11.03
     - 64.8°
     - 292 ns
     - 1.61 ps
     - 3.5, 11.2

At ss and −40 C the model bench first stopped where one frozen point of the ring's noise deck
found no operating point; the driver now reruns such a point with the other start (83e8f0b), and
the row above is from that run, one point rerun. At low passives the model bench first stopped in its divider load deck, as at ss
in the CI run at 22fc3af; the row above is from the mended deck (511c4a1).

Pump bench (spur over N = 16, 20 and 24 and ten mismatch seeds; static offset nominal and at the
worst seed, which the pending row ``offset_mismatch`` carries):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Spur, worst of N and seeds
     - Offset, nominal (worst seed)
     - Reset pulse
     - CPU-minutes
   * - ss, −40 C
     - −54.7 dBc
     - −0.11 ps (−34.9 ps)
     - 80 ps
     - 7.8
   * - ff, 125 C, 0.665 V
     - −59.6 dBc
     - 1.22 ps (−22.8 ps)
     - 66 ps
     - 6.4
   * - ss devices, low passives
     - −52.9 dBc
     - 0.76 ps (−23.0 ps)
     - 94 ps
     - 5.6
   * - ff devices, high passives
     - −57.1 dBc
     - 0.34 ps (−36.7 ps)
     - 49 ps
     - 7.2

The ss, −40 C crossing of the pump bench was rerun with the lock window at 895644b (``--corner ss
--at temp=-40``): spur −54.3 dBc, offset 0.31 ps nominal (worst seed −36.3 ps), reset pulse 84 ps,
W 89.0 ps against a reading of −3.7 ± 15.0 ps (margin 25.3 ps), no misread, 6.10 CPU-minutes.

Divider and prescaler benches at the two temperature crossings (the divider holds no resistor or
capacitor, so the passive crossings do not bear on it), ``wire_div`` 1 and 2:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Miscounts, every N at 7.2 and 1.0 GHz
     - Miscounts at the ring's fastest
     - Ring's fastest
     - Prescaler ceiling through the divider's buffer
     - Merged over conventional
     - 0.5 GHz miscounts
     - Delay
     - CPU-minutes (divider, prescaler)
   * - ss, −40 C
     - 0 and 0
     - 0 and 0
     - 7.22 GHz
     - 16.1 and 10.9 GHz
     - 1.067 and 1.050
     - 0 and 0
     - 60 and 83 ps
     - 5.5, 5.8; 2.3, 2.1
   * - ff, 125 C, 0.665 V
     - 0 and 0
     - 0 and 0
     - 8.49 GHz
     - 21.9 and 15.6 GHz
     - 1.085 and 1.067
     - 0 and 0
     - 47 and 62 ps
     - 5.8, 6.0; 2.3, 2.1

Loop bench, split form, ``wire_div`` 1 (2):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lock error
     - Static offset
     - Drift
     - Step error
     - Power
     - Ten-cycle count, wrong corrections
     - Stub edge, duty error
     - CPU-minutes
   * - ss, −40 C
     - 2.28 ps (3.19 ps)
     - −1.83 ps (−2.75 ps)
     - 0.37 ps (0.36 ps)
     - 3.8% (3.9%)
     - 1.38 mW
     - 0, 0 (0, 0)
     - 17.9 ps, 0.42%
     - 16.2, 15.8
   * - ff, 125 C, 0.665 V
     - 0.73 ps (1.20 ps)
     - −0.67 ps (−1.13 ps)
     - 0.10 ps (0.10 ps)
     - 1.6% (1.6%)
     - 1.89 mW
     - 0, 0 (0, 0)
     - 12.6 ps, 1.09%
     - 17.3, 17.2
   * - ss devices, low passives
     - 0.97 ps (1.87 ps)
     - −0.88 ps (−1.79 ps)
     - 0.12 ps (0.13 ps)
     - 4.7% (4.1%)
     - 1.60 mW
     - 0, 0 (0, 0)
     - 17.8 ps, 0.61%
     - 16.0, 16.0
   * - ff devices, high passives
     - 2.30 ps (2.38 ps)
     - −1.83 ps (−1.91 ps)
     - 0.38 ps (0.39 ps)
     - 1.2% (1.6%)
     - 2.00 mW
     - 0, 0 (0, 0)
     - 12.6 ps, 1.10%
     - 16.5, 16.6

Every figure of the crossing runs meets its limit. At ff with high passives the loop bench first
read a static offset of −5.48 ps against our row's ±3 ps at ``wire_div`` 1 and stopped in its
settling run at ``wire_div`` 2; both came from the settling deck's charge tolerance, mended at
30f44d0 (design notes), and every loop row above is from the mended deck. The thinnest margin is
the static offset at ss, −40 C with doubled wires, −2.75 ps against ±3 ps; about 1 ps of every
loop offset is the edge-rate skew between the bench's reference driver and ``div_out`` (design
notes). The loop crossings were run before the convergence shunt came off the loop filter and the
ring's bias filter; the thinnest of them, ss at −40 C with doubled wires, run again after (``signoff
sim signoff/lomswallowpll.toml loop --corner ss --at temp=-40 --at wire_div=2`` at c46aea5,
whose cells and loop bench are 6661fdf's, schematic, beside the CI run), reads a static offset of −2.61 ps and a lock error
of 3.08 ps, every loop row met; the other crossings were not run again.


Known limits
------------

The clean-clone CI runs passed (SIGNOFF PASS), alone on the 8-core machine, in 258.3 and 292.3
CPU-minutes at 1a309b4 and 16783a2 and in 132.4 and 125.8 at 0dac085 and a732f7d, with the same
bench code: the machine's speed moves the run by about a factor of two. The later runs are within
the architecture's budget of about 200; at the slow end a 2-core machine would need about 130 to
146 of its 120 minutes (pending ``ci_cpu``).

- The lock window's margin stands on ten mismatch seeds, which pin the reading's spread only to
  about ±25%; on another draw of ten seeds the bound at tt read 79 ps against W of 77 ps.
- The watchdogs are not armed while ``preset`` is high, so a reference lost in the middle of a band
  search is not seen; the search's decision in flight reads fast and the capture time-out mends
  the band after the reference returns.
- The whole transistor runs were made with the ring's bypass pmos alone and, at ss with N = 24,
  with a start that failed (see Whole transistor loop), before the post-divider and power-down.
- A hold bit set while a search runs covers only the steps after it: up to one decision's trial
  band can reach ``clk_out`` before ``held``.
- A band stored at the other end of the supply range does not capture on a wake: the recovery
  search makes that wake about 2.0 µs (model).
- The crossings other than the model bench at ss, −40 C and power-down at ff, 125 C, 0.665 V were
  not run again on the cells with the modes.

The pending list, ``signoff/pending``, holds our own rows and the parts not built yet; each gives
its reason:

- ``bench_cpu``: each bench within the architecture's ceiling a run in the clean-clone CI run at a732f7d, made alone (loop 11.0 to 12.8 against 16, model 5.7 to 8.2 against 10, flow 12.0 against 20, ring 1.4 to 1.7 against 3, pump 4.2 to 5.6 against 9 to 10, prescaler 1.2 to 1.3 against 2.5, divider 2.0 to 2.9 against 6), but over it with the same bench code in the one at 1a309b4, also made alone: loop 22.1 to 27.0 (its ten-cycle run 8.8 to 10.2, about twice what it took before the post-divider joined pll_top), model 10.5 to 15.9 (the wake deck from pd and the supply-ramp deck on the power-down cells), flow 29.2, ring 3.3 to 3.9, pump 10.8 at ff, prescaler 2.6 to 2.9; the machine's speed moves every bench by about a factor of two, and the row stays open until the benches fit at the slow end; attempts on each bench: design notes, CPU time, Lock on phase and the model's inputs, Lock window, Loop bench at any N; next cuts in the README's CPU time
- ``ci_cpu``: met in the latest clean-clone CI runs, missed at the slow end, with the same bench code: alone on the 8-core machine, the runs at 0dac085 and a732f7d took 132.4 and 125.8 CPU-minutes and 23.9 and 22.7 minutes of wall time (SIGNOFF PASS), within the architecture's budget of about 200 to 210, and those at 1a309b4 and 16783a2 took 258.3 and 292.3 CPU-minutes and 45.9 and 52.3 minutes (SIGNOFF PASS), where a 2-core machine would need about 130 to 146 of its 120 minutes; open until a run at the slow end fits; the modes added about 44 at 1a309b4 (loop ten-cycle runs about 20 with the post-divider, model about 10 with the wake deck, post-divider and power-down benches 6.5, flow 3); the earlier cuts: the loop-gain fault at the filter bench, the divider bench 17 to 26% less a setting, the model and pump benches' block runs, the loop bench's ring runs on KLU and nodesets; next cuts: the post-divider's /1 synchroniser clocked only while a change is pending, one start-up deck for the supply ramp and the wake; design notes, CPU time
- ``ring_bias_noise``: out of reach after three attempts (best figure +11.0 dB at 10 kHz, attempt 3 at ss): the bias path's phase noise stays above the ring's own below about 126 kHz, against the architecture's target of below at every offset; with the ring at four times its sizes the excess at 10 kHz reads +16.0, +17.0 and +18.9 dB at ss, tt and ff (model bench at the jitter branch's k = 4), since the filter's noise is a voltage on bias_ring that k does not lower; attempts (model bench, ss): C1 4 to 16 pF with the bypass four times fails the bias start-up (bias_ring at 0.37 V after the 100 ns wait); R2 10 to 40 MOhm gives +12.0 dB; R2 40 MOhm with the mirror diodes at l = 80n gives +11.0 dB, its mirror ratio moving about 6% over corners; the excess costs no jitter, as the pump lies 29 dB above the bias path at 10 kHz; design notes, Ring noise
- ``offset_mismatch``: out of reach after three attempts (best worst seed 8.73 ps, attempt 2, pump bench at tt): with ten mismatch seeds the pump's static offset reaches 15.5 ps on the redrawn cells (pump bench at tt; 20.2 ps with the old order of draws) against the architecture's 3 ps; traced device by device to the detector's flip-flops (5.1 ps per sigma each side), a balance loop of gain 3 (3.9) and the bias (3.5); attempts: detector stages at four times (worst 21.7 ps), the balance pair driving the sink gate (8.7 ps, nominal 3.24 ps), and that with a 32-fin pair and a rebalanced pass gate (10.9 ps at tt, 13.8 at ss, reset pulse 37 ps at ff); none carried, since they change the balance loop that the loop and model benches have not run; design notes, Pump offset under mismatch
- ``RV-26``: open in part: the ring's bias-filter bypass nmos has 0.09 to 0.15 V of gate drive; the pmos alone (tried) failed the ring bench's operating point at ss and ff in the clean-clone CI run at bcc4a45, so the nmos is kept; the review's other minor items are done (design notes, Loop bench at any N)
