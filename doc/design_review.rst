Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the specification and the
plan. The first review (DR-1 to DR-12) worked phase-domain cases by hand; the second (SR-1 to SR-5)
worked cases through the controller's sequences and the ports. Nothing in either was simulated by the
reviewers. The first transistor loop was then reviewed once it locked (RV-1 to RV-20), by reading its
netlists, benches and plots and by short decks at one corner at a time, and the calibrated loop
once the controller, the model and the flow had landed (RV-21 to RV-34), by reading, short decks,
cocotb cases around the plant and the whole transistor loop run outside CI. Each table keeps the failing
case, its severity, the fix, and what covers it now. A cover that names a part not built yet is a
promise, and the fault stands on the pending list until that part exists.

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
     - Logic bench case ``search_errors`` (±40% at the first decisions); row cold_start at
       every corner (model bench)
   * - DR-2
     - Lock windows bounded at rising reference edges meet a locked divider edge, so counts of 63,
       64 and 65 appear at random.
     - serious
     - Gray-coded ``div_out`` counter sampled on the reference's falling edge through two flops;
       ``div_out`` is a second, asynchronous clock in the flow.
     - Logic bench case ``held_lock`` (3 ps of offset, 3 ps rms of edge jitter); the flow's SDC
       bounds the Gray count into the first synchroniser stage to one ``div_out`` period, and the
       flow bench times it at the slow and fast corners (rows logic_setup_slack,
       logic_hold_slack)
   * - DR-3
     - The first-cut filter and a Vgs-referenced bias spread the loop gain past what 8 to 16 MHz
       and 55 degrees allow.
     - serious
     - 11.5 MHz centre, C1/C2 of at least 40, pump and ring starve from one bias, pump code in
       2.5 uA steps, Kv/f at lock within 1.35:1.
     - Ring bench prints Kv/f at the band that locks each N; rows bandwidth_low, bandwidth_high
       and phase_margin (model bench)
   * - DR-4
     - The binary search never measures code 0 and judges code 63 at vmid, so end codes give a
       false ``cal_fail``.
     - serious
     - Superseded by SR-3: at an end code the loop is closed and the capture timeout decides.
     - Logic bench cases ``end_code_low``, ``end_code_high`` and ``unreachable``
   * - DR-5
     - The first change to an unsearched N takes a full search, 1.2 us against 400 ns.
     - serious
     - A calibrate-all register bit searches every N once.
     - Row relock in the model bench, after calibrate-all; logic bench case ``calibrate_all``
   * - DR-6
     - A 20 ns preset holds vctrl but leaves C1 behind R, and the divider phase anywhere.
     - serious
     - Preset the R-C1 junction too, through at most 0.6 kOhm, and release with ``div_load``.
     - Pump bench preset transient (``preset_tau_ns``); row relock (model bench)
   * - DR-7
     - A 4 to 10 ps static offset is 10 to 25% of a 40 ps start, so the model agreement row can
       fail on a perfect model.
     - serious
     - The loop run starts at least 150 ps out and the model carries the measured static offset.
     - Row lock_start_error (loop bench); row model_agreement (loop bench against the model)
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
     - Ring bench (``room_low_min_pct``, ``room_high_min_pct``); logic bench case
       ``neighbour_retry``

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
     - Logic bench cases ``pinned_slow`` and ``slow_release``; the fault ``fault_logic`` judges
       each window alone and is caught
   * - SR-2
     - A registered ``div_load`` lasts at least 4 ns, several prescaler cycles, so a level load
       reloads repeatedly and counting starts a period late; its release is asynchronous to the
       prescaler.
     - serious
     - ``pll_div`` retimes ``div_load`` to the prescaler clock and reloads once per rising
       edge; the fixed latency goes into the search's bias and the model.
     - Divider bench load case (transistors): the reload lands M + 3 counter edges after the
       pulse at tt; the model bench measures the latency at each corner and the model carries it;
       the retimed reload lands about N ring cycles after the load, and the search bias it
       leaves is +0.28, −0.11 and +0.26% at tt, ss and ff, under the architecture's 1%
   * - SR-3
     - The end-code decision needs vctrl preset at the fine-range limit, which ``preset``
       cannot produce.
     - serious
     - No extra decision: at an end code the loop is closed and the capture timeout decides
       ``cal_fail``.
     - Logic bench cases ``end_code_low`` and ``end_code_high``
   * - SR-4
     - After calibrate-all at 0.735 V and a supply drop to 0.665 V, a stored band can no longer
       reach the target and the N change ends in ``cal_fail`` without a search.
     - serious
     - A release from a stored band that times out runs a full search and stores its result
       before ``cal_fail`` can be set.
     - Logic bench case ``stale_band``
   * - SR-5
     - The controller waits a fixed 100 ns for the bias, and no bench powers the bias up.
     - serious
     - Ramp the bias supply from zero at each corner, use the measured settling time in the
       cold start, fail if it does not start, and set the controller's wait from the worst corner.
     - Model bench start-up run, now at the ring's starve node with the ring running (79 ns at
       ss, the slowest); the controller waits 100 ns; row cold_start

Review of the first loop
------------------------

RV-15 to RV-19 came from a second reading of the changed plan, and RV-20 from running the project
as a new user would. The divider's findings (RV-6, RV-7, RV-10 to RV-12 and RV-17) were handled
together with its doubled wire loads.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - With ``preset`` low the detector's reset loop settles with up and down both high, the trim
       loop rails and vctrl jumps from 0.34 to 0.60 V before the first reference edge; the lock
       transient is a re-acquisition, not a phase step.
     - serious
     - ``preset`` holds both detector flip-flops in reset; the pump's trimming loop keeps running
       through ``preset``; the loop run holds ``preset`` through the operating point and releases
       it before the first reference edge.
     - Loop bench ``vctrl_kick_mv`` and the first 10 ns in the lock plot; pump bench
       ``release_kick_mv`` (22 mV before the vmid driver fix, 1.6 mV after at tt); row
       model_agreement
   * - RV-2
     - Bias noise reaches the ring unfiltered, about 12 ps rms at 6 GHz from that path alone.
     - serious
     - Low-pass on the ring's copy of the bias, longer and wider reference devices, lighter starve.
     - Ring bench ``bias_noise_*`` against ``filter_resistor_noise_nv``; model bench's jitter
       by source (``jitter_bias_ps``) and ``doc/phase_noise.png``; row jitter. Below 50 kHz the
       bias path still exceeds the ring's own noise (pending ``ring_bias_noise``)
   * - RV-3
     - The pump bench measured code 44 while the loop runs codes 20 to 23, and accepted 4 ps of
       residual offset.
     - serious
     - Each N's code from the register table, offset found to 0.5 ps, match read with a lock-like
       pattern.
     - Pump bench at each N's register code: ``offset_residual_ps``, ``cp_mismatch_pct`` with
       the lock pattern; row reference_spur
   * - RV-4
     - At ss 8.3 ps of the 9.39 ps lock error is static offset from steering switches driven
       through unequal paths and sized for 160 uA.
     - serious
     - Matched drive paths, switches sized for the codes in use, half-size dummies.
     - Pump bench ``static_offset_ps`` at each corner; loop bench ``static_offset_ps`` as our
       own row static_offset, from the split form's settling run; the offset under mismatch stays
       pending (``offset_mismatch``)
   * - RV-5
     - The loop bench recomputed the pump code at each corner from that corner's ring gain, which
       the chip cannot do.
     - serious
     - One register table of pump codes for every corner; the crossover aimed inside 8 to 16 MHz
       at every corner and N.
     - Register table ``PUMP_CODES`` (code 18 for every N and corner) read by the loop, pump
       and model benches; rows bandwidth_low, bandwidth_high and phase_margin at every corner
   * - RV-6
     - Counter clock skew dips ``div_out`` to 46% of the supply and doubles its count.
     - serious
     - ``div_out`` from one static flip-flop on the ring clock; one counter clock stage, with a
       local inverted phase in each counter flip-flop; a route estimate in the netlister of
       0.08 fF for each gate past four on a net, counted through instances and scaled by
       ``wire_div`` in the divider (about 2.6 fF on the counter clock).
     - Divider bench ``count_clock_skew_ps`` and ``div_out_high_min_pct`` at every corner and
       wire load; rows division and division_doubled_wires; the loop bench's ten-cycle count
       (row loop_count), which read divider intervals of 4 and 20 ring cycles with the old
       divider at ``wire_div`` 2; netlister tests and fault ``fault_wire_load``
   * - RV-7
     - The division rows have no evidence away from tt: the bench needs 90 CPU-minutes a corner.
     - serious
     - The divider bench of the architecture's table: every N at 7.2 GHz from initial
       conditions, reloads, 1.0 GHz at the swallow extremes, the ring at band 0; the prescaler
       and the conventional one bisected to their ceilings in a bench of their own
       (``prescaler``), a short bench, at which the divider fault is aimed.
     - Rows division, division_doubled_wires and divider_over_ring at every corner; fault
       ``fault_circuit_divider`` on row prescaler_ceiling
   * - RV-8
     - CI took 176 CPU-minutes before the model, logic and faults, past what a 2-core machine
       holds in 120 minutes.
     - serious
     - RV-1 shortens the loop run; each bench within its ceiling; about 200 CPU-minutes in all.
     - CPU time of each bench and of the CI run in the README; over budget, pending rows
       ``ci_cpu`` and ``bench_cpu``
   * - RV-9
     - Nothing showed the lock window had stopped drifting; the stub measure dropped edges and the
       stub ignored ``cscale``.
     - minor
     - ``lock_drift_ps`` printed and held as a row of our own; edge pick mended; stub scaled.
     - Loop bench ``lock_drift_ps`` as our own row lock_drift, from the split form's settling
       run; stub edge tests in ``tests/test_loop_edges.py``
   * - RV-10
     - The output buffer's last stage drives 70 fF at a fan-out of about 29.
     - minor
     - Chain of 4, 24 and 144 p / 112 n fins.
     - Short buffer deck at each corner and the crossings (stub edge 14.1, 21.5 and 10.1 ps at
       tt, ss and ff); loop bench rows clock_slew and clock_duty
   * - RV-11
     - ``q2_b`` dips to 54 to 58% of the supply where it should stay high.
     - minor
     - Checked with a mismatch seed at ss and ff; the counter clock now comes from ``q2_b``
       through an inverter with a low trip point.
     - ``q2_b`` holds 79 to 84% of the supply with and without mismatch, the counter clock 97%
       or more, and every counter edge matches a ``q2`` fall (scratch decks, one seed a corner;
       more seeds not run)
   * - RV-12
     - ``div_out`` is not retimed, its load latency varies and M and A are read unregistered.
     - minor
     - Retime ``div_out``; register M and A; the controller changes M and A a reference period
       before ``div_load``.
     - Logic bench checks that M and A never change in the period before a load; the divider
       latches M and A at the reload and retimes ``div_out`` on the ring clock (divider bench
       ``delay_ps``); the divider's jitter term in the model bench's estimate counts its five
       stages
   * - RV-13
     - vmid is 12.6 mV higher during ``preset`` at tt, and the loop bench picked its band at the
       released level.
     - minor
     - vmid centred in and out of ``preset``; the band taken at the preset level.
     - Ring bench ``vmid_preset_v`` and the released vmid; ring and loop benches take the band
       with ``preset`` high
   * - RV-14
     - No test swapped an edge, swapped the reference and feedback, or gave the lock window
       unequal errors in both orders; the stub measure and band choice had no tests.
     - minor
     - Tests added.
     - ``tests/test_loop_edges.py``, ``tests/test_figures.py``, ``tests/test_ring.py``
   * - RV-15
     - The ring's bias filter is still settling when the search starts, so the search ends
       several codes fast and sets a false ``cal_fail``.
     - serious
     - A switch across the filter's resistor, closed through the bias wait and the search, opened
       at release; start-up measured at the ring's starve node with the ring present.
     - Start-up run at the ring's starve node with the ring running (model bench); logic bench
       case ``bias_settling``; row cold_start
   * - RV-16
     - An ordinary N change moves the accumulated count by about 3 and starts a full search.
     - serious
     - ``locked`` drops and the count re-bases at every N change and release.
     - Logic bench case ``stored_changes`` (16 to 24 and back from stored bands, no search); row
       relock
   * - RV-17
     - The reload latency biases the search about 5% fast and misaligns the release.
     - serious
     - Retime ``div_load`` on the ring clock and load the counters so the first edge lands near
       a reference edge.
     - Divider bench ``load_latency_cycles`` at N = 16, 20 and 24; model bench
       ``search_bias_pct`` and row relock at every corner; logic bench with the new latency and
       the search count cleared until the falling edge after the load
   * - RV-18
     - Two quiet windows pass a 0.3% error, and a target 0.3% past an end band never sets
       ``cal_fail``.
     - serious
     - A quiet span that a 0.3% error cannot pass; searches started by loss of lock count toward
       ``cal_fail``.
     - Logic bench cases ``slow_release`` and ``past_band_zero`` (``cal_fail`` after three
       searches)
   * - RV-19
     - The plan's CPU ceilings add up to about 258 CPU-minutes against about 200.
     - serious
     - A ceiling for each bench from measured times; faults aimed at short benches.
     - CPU time of each bench in the README; the loop-gain fault aims at the model bench and
       the divider fault at the prescaler bench
   * - RV-20
     - ``make loop`` stopped with an error before drawing its plot on a fresh clone.
     - minor
     - The main command draws its plot and prints the rows whatever they read, then exits with
       the simulation's status.
     - ``make loop`` run on a clean clone, again at ded8c16 and at 6661fdf with an empty HOME: it
       draws its plot and prints the rows, then exits with the simulation's status (0)

Review of the calibrated loop
-----------------------------

RV-21 to RV-27 came from reading and running the calibrated loop, RV-33 and RV-34 from running the
whole transistor loop and its output path outside CI, and RV-28 to RV-32 from reading the changed
plan once more.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-21
     - ``locked`` came ten times later than the loop locks: ten quiet 64-cycle windows of the edge
       count, 2.08 us after an N change against 0.2 to 0.3 us of settling.
     - serious
     - Lock judged on phase: the detector's lock window, ``locked`` after R = 24 in-window cycles
       with no slip of the count, dropped after D = 4 cycles outside 2W; the count kept for loss;
       capture time-out cut to 256 cycles.
     - Rows locked_start and locked_relock at every corner (model bench); logic bench cases
       ``slow_release``, ``end_code_low``, ``end_code_high``
   * - RV-22
     - With the reference stopped after lock, ``locked`` stayed high and ``preset`` low, since
       every lock-monitor register runs on the reference.
     - serious
     - Reference watchdog in the ``div_out`` domain that clears ``locked`` and the lock monitor
       asynchronously; feedback watchdog in the reference domain; both in STATUS.
     - Logic bench cases of the reference stopped for 10 us and its return, at lock (tt) and at N
       = 24 on band 63 (ss), and of ``div_out`` stopped
   * - RV-23
     - The model, pump and jitter benches carried the first ring's 4.8 fF on ``vctrl``, against
       about 15.7 fF.
     - moderate
     - The ring's control input measured at the corner by a short sine-current deck, used by the
       model, pump and jitter benches.
     - Rows phase_margin, model_agreement and filter_ratio (filter bench, with the measured input
       beside C2)
   * - RV-24
     - The doubled-wire lock row never had the doubled-wire divider in its run.
     - moderate
     - Rows loop_count and loop_correction at ``wire_div`` = 2; the README says that the settling
       run carries the doubled wires only through its fitted ``div_out`` edge.
     - Rows loop_count_doubled_wires and loop_correction_doubled_wires (loop bench, tt)
   * - RV-25
     - Lock on transistors was shown at one N, and the whole transistor loop had not been run on
       the released design.
     - moderate
     - N a variable of the loop bench, every run sized from the frequency; the whole form with a
       time-out of its own.
     - Whole transistor runs at N = 16 and 24 at tt, ss and ff, outside CI, recorded in the README
   * - RV-26
     - Minor: the preset time constant not passed to the model; reload latencies read differently;
       no detector noise; no logic case of disable or reset mid-search; logic bench on the first
       ring's tables; bypass nmos with 0.12 V of drive; a comment blaming the circuit for the
       shunt's effect.
     - minor
     - Preset time constant measured by the model bench; the latency's dependence on the
       prescaler's state stated; ``.noise`` of the detector's flip-flops and reset path; the
       search checker mended; tables of the released ring at tt, ss and ff from a committed
       script; the bypass nmos kept (the pmos alone failed the ring bench's operating point at ss and
       ff); the comment mended.
     - Model bench figures ``preset_tau_ns`` and ``jitter_detector_ps``; logic bench cases of
       disable and reset in a search and a relock; row jitter
   * - RV-27
     - CI took 211 CPU-minutes with no room for new benches.
     - minor
     - New runs paid for inside the total; each bench's CPU in the README's table.
     - CPU of the CI run in the README; pending ``ci_cpu`` and ``bench_cpu`` while over
   * - RV-28
     - A window sized from the relock row cannot hold the offset that mismatch leaves, and one
       threshold chatters.
     - serious
     - The two detector pulses compared with each other; W at least the mean plus four standard
       deviations of the reading over ten seeds at each corner; hysteresis between W and 2W; R >
       2W / 12 ps; the model runs with the reading four standard deviations off.
     - Rows window_margin and window_misreads at every corner (pump bench), and once at the ss,
       -40 C crossing; rows locked_start and locked_relock; logic bench cases of a die four
       standard deviations off
   * - RV-29
     - The held output covers only N changes and releases, and closes after the ring has moved.
     - serious
     - ``pll_postdiv`` with one enable a source; ``hold`` whenever ``locked`` is low while the
       bit is set (reset value 1), and at once on reference loss; the controller waits for
       ``held`` through two flip-flops (or 8 edges) before it changes band, pump code, M, A or
       ``preset``.
     - Row held_period_error at every corner (model bench, every N change, release, search after
       loss and reference return); logic bench checks in every case (no change under the hold
       before ``held``, no unlocked cycle at ``clk_out``); ``make hold-run`` on transistors
       through a band step and a search's trial bands, recorded in the README
   * - RV-30
     - A one-bit reference toggle aliases, samples the locked edge and lets a stale ``locked``
       back.
     - serious
     - A three-bit Gray count of reference edges on the falling edge; four still divider edges;
       ``reference_lost`` sticky until the search has started; ``feedback_lost`` longer than the
       longest reload gap; both armed only after the bias wait and outside ``preset``.
     - Logic bench cases of a stopped and returning reference at the lowest divider frequency (80
       MHz, ss), and of the watchdogs through ``preset`` and the bias wait
   * - RV-31
     - Both power-down rows are measured where they cannot fail.
     - serious
     - ``pd`` on bias, ring, pump and divider with every node driven to a rail; current row at
       ss (125 C) with the deck's shunt raised to 1e15 Ohm and a count of mid-level nodes; wake
       from a band stored at the same supply, with the bias start-up from ``pd`` measured at the
       corner; the capture time-out cut for a phase lock (256 cycles).
     - Rows powerdown_current and powerdown_midlevel (power-down bench, ss) and ``make
       powerdown-crossing`` (ff, 125 C, 0.665 V, recorded); row wake at every corner and the
       other-supply wake printed (model bench); logic bench cases of power-down in a search, the
       watchdogs through power-down, and the wakes
   * - RV-32
     - CI has no room for the new runs.
     - serious
     - Faults aimed at the shortest bench whose row they fail (the loop-gain fault now at the
       filter bench, a few CPU-seconds a corner); the model and pump benches' block runs cut; the
       post-divider bench one change of each kind at one phase a corner, the sweeps and the
       held-output run make targets; each bench's CPU recorded.
     - CPU of the CI run in the README's table; pending ``ci_cpu`` and ``bench_cpu`` while over
   * - RV-33
     - The bench's convergence shunt drained the ring's 10 MOhm bias-filter node, so a long
       transistor run tracked a drifting ring.
     - moderate
     - No shunt on the bias filter's node (nor the loop filter's) in the loop decks; the node's
       drift after release printed; its real leakage at ss and 125 C stated with the static offset
       it makes.
     - Whole transistor runs at N = 16 and 24 recorded in the README (RV-25), with the node's
       drift
   * - RV-34
     - Documents claimed a whole first high time after ``hold`` falls, and a static offset for any
       reference edge.
     - minor
     - Words narrowed: the first pulse can be short at ss; the offset assumes a sharp reference
       edge.
     - Datasheet and README
