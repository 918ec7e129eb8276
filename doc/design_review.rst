Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the specification and the
plan. The first review (DR-1 to DR-12) worked phase-domain cases by hand; the second (SR-1 to SR-5)
worked cases through the controller's sequences and the ports. Nothing in either was simulated by the
reviewers. The table keeps each fault that held for the plan, its fix, and what covers it now. A cover
that names a part not built yet is a promise, and the fault stands on the pending list until that part
exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Sampling the level of ``div_out`` K reference cycles after a reload reads phase modulo one
       divider period; at tt, N = 24, band 32 (5.3 GHz) reads fast and the search ends 21% off.
     - serious
     - A counter on ``div_out`` sets a flag at its K-th edge, sampled at the K-th reference edge.
     - Controller and logic bench (not built yet)
   * - DR-2
     - Lock windows bounded at rising reference edges meet a locked divider edge, so counts of 63,
       64 and 65 appear at random.
     - serious
     - Gray-coded ``div_out`` counter sampled on the reference's falling edge through two flops;
       ``div_out`` is a second, asynchronous clock in the flow.
     - Controller, logic bench and flow (not built yet)
   * - DR-3
     - The first-cut filter and a Vgs-referenced bias spread the loop gain past what 8 to 16 MHz
       and 55 degrees allow.
     - serious
     - 11.5 MHz centre, C1/C2 of at least 40, pump and ring starve from one bias, pump code in
       2.5 uA steps, Kv/f at lock within 1.35:1.
     - Ring bench prints Kv/f at the band that locks each N; rows bandwidth_low, bandwidth_high
       and phase_margin need the model (not built yet)
   * - DR-4
     - The binary search never measures code 0 and judges code 63 at vmid, so end codes give a
       false ``cal_fail``.
     - serious
     - Superseded by SR-3: at an end code the loop is closed and the capture timeout decides.
     - Logic bench (not built yet)
   * - DR-5
     - The first change to an unsearched N takes a full search, 1.2 us against 400 ns.
     - serious
     - A calibrate-all register bit searches every N once.
     - Row relock in the model bench (not built yet)
   * - DR-6
     - A 20 ns preset holds vctrl but leaves C1 behind R, and the divider phase anywhere.
     - serious
     - Preset the R-C1 junction too, through at most 0.6 kOhm, and release with ``div_load``.
     - Pump bench preset transient (``preset_tau_ns``); row relock (model, not built yet)
   * - DR-7
     - A 4 to 10 ps static offset is 10 to 25% of a 40 ps start, so the model agreement row can
       fail on a perfect model.
     - serious
     - The loop run starts at least 150 ps out and the model carries the measured static offset.
     - Row lock_start_error (loop bench); row model_agreement (model, not built yet)
   * - DR-8
     - Doubled wires slow the TSPC prescaler by 21 to 31%, yet the row holds 7.2 GHz at ss.
     - serious
     - Budget of at least 7.9 GHz at ss with ``wire_div`` = 2 and lvt in the merged first stages
       where needed.
     - Rows division and division_doubled_wires (divider bench)
   * - DR-9
     - With characterisation inside the loop command the ss loop bench needs 21 to 43 minutes.
     - serious
     - The loop bench measures only what it needs; explicit ``minutes``; full or split loop form
       chosen per corner from the first measured run.
     - CPU time of the loop run in the README
   * - DR-10
     - Counters clocked on Q2 rising leave the MC path 278 ps at 7.2 GHz.
     - minor
     - Counters on the prescaler output's falling edge, which gives a whole prescaler cycle.
     - Divider bench at 7.2 GHz and at the ring's ceiling, with doubled wires
   * - DR-11
     - A three-stage TSPC flip-flop returns its first stage's function, so FF2 needs an output
       inverter in the prescaler loop.
     - minor
     - FF2's output inverter is the only gate between flip-flops; the README says so.
     - The prescaler schematic
   * - DR-12
     - Nothing checks that the loop can move a band step from vmid, and a failed capture repeats
       the same search forever.
     - minor
     - The ring bench reports the room on each side of vmid; the controller retries the
       neighbouring band and sets ``cal_fail`` after two retries.
     - Ring bench (``room_low_min_pct``, ``room_high_min_pct``); logic bench (not built yet)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Each lock window is judged alone and only a difference of 2 drops ``locked``, so a ring
       pinned 1% slow at its vctrl limit slips a cycle every 100 reference periods and stays
       locked; a release 0.3% slow can assert ``locked``.
     - serious
     - Accumulate the divider-minus-reference edge count across windows; drop ``locked`` and
       start a search when it has moved by 2 from its value at lock.
     - Controller description; logic bench case (not built yet)
   * - SR-2
     - A registered ``div_load`` lasts at least 4 ns, several prescaler cycles, so a level load
       reloads repeatedly and counting starts a period late; its release is asynchronous to the
       prescaler.
     - serious
     - ``pll_div`` retimes ``div_load`` to the prescaler clock and reloads once per rising
       edge; the fixed latency goes into the search's bias and the model.
     - Divider bench load case (transistors): the reload lands M + 3 counter edges after the
       pulse at tt; search bias and model (not built yet)
   * - SR-3
     - The end-code decision needs vctrl preset at the fine-range limit, which ``preset``
       cannot produce.
     - serious
     - No extra decision: at an end code the loop is closed and the capture timeout decides
       ``cal_fail``.
     - Controller description; logic bench case (not built yet)
   * - SR-4
     - After calibrate-all at 0.735 V and a supply drop to 0.665 V, a stored band can no longer
       reach the target and the N change ends in ``cal_fail`` without a search.
     - serious
     - A release from a stored band that times out runs a full search and stores its result
       before ``cal_fail`` can be set.
     - Controller description; logic bench case (not built yet)
   * - SR-5
     - The controller waits a fixed 100 ns for the bias, and no bench powers the bias up.
     - serious
     - Ramp the bias supply from zero at each corner, use the measured settling time in the
       cold start, fail if it does not start, and set the controller's wait from the worst corner.
     - Pump bench ``bias_start_ns`` (supply ramped from zero through a source resistance);
       its use in the cold start and the controller's wait come with the model bench (not built
       yet)
