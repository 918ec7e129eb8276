lomswallowpll datasheet (draft)
===============================

This draft is for the engineer who integrates the PLL. It will gain the register map, the
sequences with their timing and the plots once the controller's flow is built. Every figure names
its run; "model" figures come from the phase-domain model fed by block runs, the rest from the
schematic (nothing is drawn on this kit).

Features
--------

- Multiplies a 250 MHz reference by N = 16 to 24 (4.0 to 6.0 GHz), ASAP7, 0.7 V ±5%, −40 to 125 C.
- Three-stage starved ring with a 6-bit capacitor bank; calibrates its band for each N and keeps a
  band and a pump code for every N.
- Pulse-swallow divider, N = 4M + A, with a merged-gate 4/5 TSPC prescaler; `div_load` retimed on
  the ring clock, so that the first divided edge lands near a reference edge.
- Type-II, third-order charge-pump loop, bandwidth about 11 MHz, 59 to 64° of phase margin.
- About 0.8 mW at 6 GHz (tt), output buffer for a clock-tree stub included.

Block diagram
-------------

::

   ref_in ─▶ PFD ─UP/DN─▶ CP ─▶ filter ─vctrl─▶ ring + bank ─┬─▶ outbuf ─▶ clock-tree stub
              ▲            ▲icp       ▲preset  ▲band          │
              │            │   bias ──┴vmid    │              ▼
              └────div_out─┴───────── divider (4/5 prescaler, M and A counters) ◀─┘
                           controller (ref and div_out domains)

Ports of pll_top
----------------

.. list-table::
   :header-rows: 1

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
     - Detector held in reset, pump's trimming loop left running with no output current, vctrl and the R–C1 junction held at vmid, the ring's bias filter bypassed
   * - ``div_load``
     - in
     - One reference period long; retimed on the ring clock, it latches M and A and reloads both counters once, so that the first ``div_out`` edge comes about N ring cycles after its rising edge


Electrical characteristics
--------------------------

From the CI run at c82f208 (``.ci/run`` in a clean clone), N = 24 for the loop rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Specification
     - tt
     - ss
     - ff
     - Run
   * - Coverage (GHz)
     - 4.0 to 6.0
     - 2.55 to 7.76
     - 1.94 to 6.56
     - 3.30 to 8.75
     - Ring bench, CI run
   * - Band overlap
     - ≥ 3%
     - 12.5%
     - 10.8%
     - 14.2%
     - Ring bench, CI run
   * - Division, every N, 1.0 to 7.2 GHz (miscounts)
     - 0
     - 0
     - 0
     - 0
     - Divider bench, CI run
   * - Division, doubled divider wires
     - 0
     - 0
     - 0
     - 0
     - Divider bench, CI run
   * - Division at the ring's fastest frequency
     - 0
     - 0 (7.90 GHz)
     - 0 (6.73 GHz)
     - 0 (8.90 GHz)
     - Divider bench, CI run
   * - Bandwidth (MHz, worst over N)
     - 8 to 16
     - 10.86 to 11.49
     - 9.64 to 10.56
     - 12.13 to 12.42
     - Model bench (model), CI run
   * - Phase margin (worst over N)
     - ≥ 55°
     - 62.2°
     - 64.4°
     - 59.0°
     - Model bench (model), CI run
   * - Cold lock, band search included
     - ≤ 2 µs (stretch 1 µs)
     - 1.28 µs
     - 1.31 µs
     - 1.24 µs
     - Model bench (model), CI run
   * - Relock, worst ordered pair of N
     - ≤ 400 ns
     - 228 ns
     - 264 ns
     - 184 ns
     - Model bench (model), CI run
   * - Search bias from the divider's load latency (architecture: under 1%)
     - 
     - +0.28%
     - −0.11%
     - +0.26%
     - Model bench, CI run
   * - Random jitter at 6 GHz, estimate
     - ≤ 5 ps (stretch 4 ps)
     - 2.99 ps
     - 3.63 ps
     - 2.53 ps
     - Model bench (model, from simulated sensitivities and device noise), CI run
   * - Reference spur, worst of N = 16, 20, 24 and 10 seeds
     - ≤ −35 dBc
     - −64.2 dBc
     - −59.2 dBc
     - −59.8 dBc
     - Pump bench, CI run
   * - Power at 6 GHz
     - ≤ 14 mW at tt
     - 0.82 mW
     - 0.68 mW
     - 1.02 mW
     - Loop bench, ten-cycle run, CI run
   * - Start error of the loop run
     - ≥ 150 ps
     - 184.5 ps
     - 182.9 ps
     - 185.3 ps
     - Loop bench, ten-cycle run, CI run
   * - Lock error, last 20 reference cycles
     - ≤ 10 ps
     - 0.81 ps
     - 1.64 ps
     - 2.77 ps
     - Loop bench, settling run, CI run
   * - Lock error, doubled divider wires
     - ≤ 10 ps at tt
     - 1.53 ps
     - 
     - 
     - Loop bench, settling run, CI run
   * - Model against transistors, phase step
     - ≤ 20%
     - 2.2%
     - 8.5%
     - 4.1%
     - Loop bench, ten-cycle run, CI run
   * - Logic bench failures
     - 0
     - 0 of 369 checks
     - 
     - 
     - Logic bench, CI run
   * - Outputs unknown after reset
     - 0
     - 0
     - 
     - 
     - Logic bench, CI run
   * - Logic slack and routing
     - 
     - Not built yet (pending)
     - 
     - 
     - 
   * - Stub edge (stretch)
     - ≤ 25 ps
     - 14.1 ps
     - 21.5 ps
     - 10.1 ps
     - Loop bench, ten-cycle run, CI run
   * - Duty error (stretch)
     - ≤ 5%
     - 0.67%
     - 0.62%
     - 0.96%
     - Loop bench, ten-cycle run, CI run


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
