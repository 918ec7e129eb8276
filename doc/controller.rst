Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/``. It runs on the reference clock (250 MHz)
and sets the band, the pump code and the divider program for each N, searches the bands, and
reports lock. Lock is judged on the detector's phase window, and the divider-minus-reference edge
count is kept for loss. A small block runs on ``div_out``, which is a second clock, asynchronous
to the reference; two watchdogs see either clock stop. Reset is active low. It acts at once,
asynchronously, and is released through two flops on ``clk``. Every output is a defined level
from the moment ``rst_n`` falls.

The controller also sequences the modes. The post-divider's ratio and the bypass pass straight to
``pll_postdiv``. With the hold bit set (its reset value), ``clk_out`` is held low whenever
``locked`` is low, and nothing that moves the ring (band, pump code, M, A, ``preset``) changes
until the post-divider has acknowledged the hold. Power-down stops every block behind the same
hold and wakes from the stored band.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Function
   * - ``pll_controller``
     - Top level and sequencer: start-up, release, retries, N changes, calibrate-all, the hold
       and its acknowledgement, power-down and wake; the reference's Gray count and the
       reference-loss flag
   * - ``pll_band_search``
     - Binary search over bands 0 to 63, coarse then fine, and the nearest-band decision
   * - ``pll_lock_monitor``
     - Synchronisers of the divider count and the lock window, lock, loss, capture timeout and
       the feedback watchdog
   * - ``pll_divider_counter``
     - ``div_out`` domain: Gray-coded edge count, the search flag and the reference watchdog
   * - ``pll_registers``
     - Register bus, N, control, modes, status, band and pump tables
   * - ``pll_controller_pkg``
     - Constants and pump defaults, generated from the register table in
       ``lomswallowpll/registers.py`` by ``python3 -m lomswallowpll.logic_package``

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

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
   * - ``lock_window``
     - in
     - From the detector: the last cycle's phase error, up pulse against down pulse, was inside
       ±W. A level, updated only in a cycle where both pulses fired, at the later pulse; held
       otherwise; 0 while ``preset`` is high. Asynchronous to ``clk``
   * - ``lock_window_wide``
     - in
     - As ``lock_window``, inside ±2W
   * - ``reg_write``, ``reg_address[5:0]``, ``reg_write_data[7:0]``
     - in
     - Register bus, taken at the rising edge of ``clk`` from the third edge after ``rst_n``
       rises
   * - ``reg_read_data[7:0]``
     - out
     - Register at ``reg_address``, registered at the rising edge
   * - ``band[5:0]``
     - out
     - Capacitor bank code; a higher code is a lower frequency
   * - ``icp[5:0]``
     - out
     - Pump code for the active N
   * - ``m[2:0]``, ``a[1:0]``
     - out
     - Divider program, N = 4M + A
   * - ``preset``
     - out
     - Filter held at vmid, detector cleared, ring bias filter bypassed; high in reset
   * - ``div_load``
     - out
     - One reference period at each search decision and at each release
   * - ``locked``
     - out
     - Lock indicator (below); cleared at once, with no clock, when the reference stops
   * - ``cal_fail``
     - out
     - Calibration failed after the retries
   * - ``post[1:0]``
     - out
     - Post-divider ratio code from MODE: 0 ÷1, 1 ÷2, 2 and 3 ÷4
   * - ``bypass``
     - out
     - ``clk_out`` carries ``ref_in``, from MODE
   * - ``hold``
     - out
     - ``clk_out`` held low (below); a flop, high in reset. With the hold bit set it also rises at
       once, with no clock, when the reference stops
   * - ``pd``
     - out
     - Power-down of bias, ring, pump, divider and post-divider; rises only after ``held`` or the
       hold's time-out, and ``preset`` is high with it
   * - ``held``
     - in
     - From the post-divider: no ring-derived clock reaches ``clk_out``. High in bypass and in
       power-down. Asynchronous to ``clk``

Clock domains
-------------

- ``div_out`` clocks an 8-bit counter and its Gray copy. The reference domain samples the Gray
  copy on the falling edge of ``clk`` through two flops, half a period from a locked divider edge,
  so a cycle's count never depends on the order of nearly coincident edges.
- ``lock_window`` and ``lock_window_wide`` pass two flops on the falling edge of ``clk``. At lock
  they change within a few ps of the reference's rising edge, so the sample lands half a period
  from the change.
- ``div_out`` also clocks the search counter, which sets a flag at the decision's K-th edge. The
  flag is monotonic and passes two flops on the rising edge of ``clk``. K comes from the reference
  domain (``coarse``); it changes only at a load, while the counter is held in its clear, so it is
  static whenever the counter counts.
- The search counter is cleared asynchronously while the search's ``div_load`` is high and
  ``clk`` has not yet fallen: a flop on the falling edge of ``clk`` ends the clear half a period
  after the load. The first divider edge after a reload comes about one period after the load,
  so the clear ends well before it unless the ring is over twice fast; such a ring loses its
  first edge and still reads fast. The clear is the AND of two flops that change on opposite
  edges, so it cannot glitch.
- Reference edges enter the ``div_out`` domain as a 3-bit Gray count advanced on the falling edge
  of ``clk``, so that a divider edge at lock samples it half a period from a change. Two flops on
  ``div_out`` take it, and a third holds the last sample. ``~preset`` (the watchdogs' arming)
  crosses the same way.
- ``reference_lost`` is a reference-domain flop with an asynchronous set from the ``div_out``
  domain's still detector (below). It clears the lock monitor, and so ``locked``, through the
  monitor's asynchronous reset, with no edge of the stopped clock. Its release is a ``clk`` edge.
- ``held`` passes two flops on the rising edge of ``clk``. A sample counts only from the second
  edge after ``hold`` rose, when both flops hold samples taken under the hold, so a ``held`` left
  high from an earlier hold cannot pass a change.
- ``hold`` has an asynchronous set from ``reference_lost`` while the hold bit is set, since
  ``clk`` has stopped when the flag rises. The set ends only at a ``clk`` edge (the flag's release
  or a write of MODE), where D is already 1, as ``locked`` is low until the search after the
  return.
- ``pd`` clears the ``div_out`` domain's watchdog flops asynchronously: ``div_out`` stops in
  power-down, and the arming would otherwise sit there as it was before power-down until the
  divider runs again.
- The flow must declare ``div_out`` as a clock asynchronous to ``clk``.

Normal operation
----------------

- **Start-up.** After reset the controller holds ``preset`` high and waits ``BIAS_WAIT_CYCLES``
  for the bias. Its value (25 cycles, 100 ns) covers the slowest measured start-up, 79 ns at ss
  at the ring's starve node with the ring running (start-up run, schematic), with 21 ns to spare.
  The band search for the N register follows, with ``preset`` still high, so the ring's bias
  filter stays bypassed. The loop is then released at one reference edge: ``preset`` falls,
  ``div_load`` rises, and ``icp`` already holds the pump code for that N. The detector misses that
  edge, since ``preset`` falls just after it, and the first divider edge after the reload lands
  near the next reference edge, so the detector stays in reset until that first divider edge
  with no state of its own.
- **Band search.** Each decision loads the divider with ``div_load`` and reads the flag at the
  K-th reference edge after the load, so it takes K + 2 periods. A set flag means the ring is
  fast, so the code must go up. Six decisions find the boundary between a fast code c and a slow
  code c + 1. A seventh decision runs with the band alternating between c and c + 1 on alternate
  reference cycles, so the ring runs near the mean of the two; a set flag puts the target below
  the midpoint, and c + 1 is chosen. The first ``SEARCH_COARSE_DECISIONS`` (4) decisions count
  ``SEARCH_COARSE_EDGES`` (10) edges, the next two ``SEARCH_EDGES`` (32) and the nearest-band
  decision ``SEARCH_NEAREST_EDGES`` (16), so seven decisions take 4 × 12 + 2 × 34 + 18 = 134
  periods (0.54 us) against 238 with K = 32 throughout.
- **Coarse decisions.** They choose bits 5 to 3, whose trial bands lie 8 codes or more from the
  boundary unless the target is near a trial band. The reload latency biases a decision of K edges
  by (L/N − 1)/K (below): 1.1% at N = 16 and 0.57% at N = 24 with K = 8 (model bench at tt,
  e7a5aa2). A target within that much of a trial band may read the other way; the fine decisions
  then end on the trial band's neighbour, one code from the boundary that K = 32 would find.
- **Reload latency.** The divider retimes ``div_load`` on the ring clock and loads M − 1 at the
  first reload, so the first divider edge comes L ≈ N ring cycles after the load. A decision then
  reads fast only above (1 + (L/N − 1)/K) times the target, which the controller cannot correct.
  The model bench at tt reads L = 17.44 cycles at N = 16 and 25.10 at N = 24, a bias of +0.28%
  and +0.14% with K = 32. The model carries it.
- **Lock.** From two cycles after release, past the synchroniser, the monitor adds each cycle's
  divider edges less one to the count since release, and counts a run of consecutive cycles with
  ``lock_window`` high and exactly one divider edge. ``locked`` asserts when the run reaches
  ``LOCK_IN_CYCLES`` (R = 24); a cycle outside ±W or a slip of the count starts the run again.
  Since the window is cleared by ``preset`` and updates only when both pulses fire, the run counts
  from the first divider edge after release. A 0.3% error moves the phase by 12 ps a cycle, so it
  crosses the 2W of the window in 2W / 12 ps cycles, 18 at the widest W (108.8 ps at ss, pump
  bench at 895644b): R = 24 is never reached, and holds up to W = 144 ps. The logic bench reads
  ``locked`` 108 to 208 ns after release at the three corners, 288 and 308 ns at the end codes, and
  0.16 to 0.26 us after each N change from a stored band (run below).
- **Holding lock.** ``locked`` drops after ``LOCK_OUT_CYCLES`` (D = 4) consecutive cycles with
  ``lock_window_wide`` low, or once the count has moved by ``LOSS_COUNT`` (2) from its value at
  the first lock after release, in one cycle or over many. A window drop alone starts nothing:
  the run starts again and ``locked`` returns after R cycles inside ±W. A count loss drops
  ``locked`` and starts a search for the active N. Four cycles of D hold a die whose reading sits
  four standard deviations off (42 to 70 ps against W = 55 to 109 ps) with a few ps of jitter, while a lost
  loop, 0.3% off or more, leaves ±2W within 10 to 20 cycles and drops within D more.
- **N change.** A write of N drops ``locked`` and loads the stored band, ``icp[N]``, M and A.
  ``preset`` is held for ``PRESET_CYCLES`` (20 ns), and the release follows with ``div_load``.
  M and A change at the start of the preset, so a reload never takes a mixed code. Each release
  re-bases the count, so the old modulus through the preset is never seen as loss of lock. An N
  with no stored band is searched instead.
- **Calibrate-all.** Writing the calibrate bit searches N = 16 to 24 in turn with ``preset``
  high and ``locked`` low, stores each band, then changes to the N register's value from its
  stored band. It takes about 6 us.
- **Held output.** With the hold bit set, ``hold`` is high whenever ``locked`` is low, and rises
  at the edge at which the sequencer leaves TRACK for a step, one edge before ``locked`` falls.
  Before any step that changes band, pump code, M, A or ``preset`` (a search, a decision's band,
  an N change, a retry, a release, power-down), the sequencer waits until ``hold`` is high and its
  synchronised ``held`` is high, which with the post-divider's turn-off (two periods of its
  slowest output, 2 ns) and the two flops is ``HOLD_LATENCY_CYCLES`` (3) edges after ``hold``
  rose; or until ``HOLD_TIMEOUT_CYCLES`` (8) edges have passed, since a stopped ring never turns
  its enables off. A step due in TRACK, or at the end of a search, that cannot go at once waits
  in a state of its own (HOLD). ``hold`` falls at the edge at which ``locked`` rises, and the
  post-divider starts the selected clock on its own falling edge; its first high time can be
  short at the slow corner. Through a search and a preset ``hold`` stays high, so each later step
  goes at once.
  With the hold bit clear nothing waits, and every sequence keeps the timing above.
- **Post-divider and bypass.** ``post`` and ``bypass`` pass from MODE to the post-divider, which
  makes each change itself (the datasheet's Modes says which are glitch-free); they do not change
  the sequence. ``held`` is high in bypass, so a step under the hold never waits on a bypassed
  output.
- **Watchdogs.** Both are armed while ``preset`` is low, which is only after a release: never in
  the bias wait, a search, a preset, power-down or the wake wait. The reference watchdog counts
  divider edges at which the reference's Gray count has not changed; ``REFERENCE_STILL_EDGES`` (4)
  of them set ``reference_lost``. The feedback watchdog counts reference cycles in which the
  divider count has not changed; ``FEEDBACK_STILL_CYCLES`` (8) of them set ``feedback_lost``.

Special cases
-------------

- **End codes.** A search whose sixth decision finds the ring fast even at code 63 makes no
  seventh decision and releases there. A search that finds no fast code ends at code 0 after the
  nearest-band decision between 0 and 1. In both cases the capture timeout decides, since
  ``preset`` can only drive vmid.
- **Capture timeout.** A loop not locked ``LOCK_CAPTURE_CYCLES`` (256, 1.02 us) after release is
  retried on the neighbouring band: the faster band if the count since release fell behind, the
  slower one if it ran ahead. The loop settles inside ±W in 0.1 to 0.3 us and R adds 0.1 us, so the
  timeout leaves three times the longest lock of the logic bench. A ring pinned at the end of its
  band slips the count once in 1/error cycles, so the count has moved by the timeout for errors
  over 0.4%; where it has not moved, the side is unknown and a search for the active N runs
  instead (counted as a retry). Each neighbour retry presets the filter for 20 ns and releases
  again. In the model the ring's table is flat past its reach, so a neighbour whose lock point lies
  within 0.3% of its band's end winds the filter past that end and takes about 400 cycles to pull
  in; the timeout then runs a search, which locks.
- **Loss of lock.** After the first lock since release, a move of the count by ``LOSS_COUNT``
  drops ``locked`` and starts a search for the active N. The count's value at loss becomes the
  new reference, so a loop left closed after ``cal_fail`` can show ``locked`` again.
- **Retries and cal_fail.** Neighbour retries, searches after a timeout with no count, searches
  started by loss of lock and by ``feedback_lost`` share one count. After ``RETRIES`` (2), the
  next failure sets ``cal_fail``. The loop then stays closed on its last band and no more
  retries are made; ``locked`` still follows the window. ``cal_fail`` is cleared by a write of N
  or by calibrate-all. The count clears after 64 windows of 64 cycles (16 us) of unbroken lock,
  so that rare losses over a long run do not add up.
- **Stale stored band.** The first timeout, loss or feedback loss after a release from a stored
  band starts a full search, which stores its result and does not count as a retry, because the
  supply or temperature may have moved since calibration.
- **Reference loss.** When the reference stops, the detector's down pulse stays on and the ring
  falls to its band's floor; the divider keeps running. Four divider edges with no change of the
  reference's count set ``reference_lost`` asynchronously, which clears the lock monitor and
  ``locked`` at once: 32 ns after the last reference edge at lock at tt, 64 ns on band 63 at N = 24
  at ss, where the divider falls to 80 MHz (logic bench, run below). The flag is sticky. When the
  reference returns, the sequencer sees the flag through two flops and starts a search for the
  active N; the flag is released at the first ``clk`` edge at which that search runs and the
  ``div_out`` domain, through two more flops, has seen the reference move, so its asynchronous set
  has ended while D still equals Q. No stale ``locked`` can return with the reference, since the
  monitor is held cleared until the search has started. A three-bit count aliases only near
  250 MHz / 8 = 31 MHz and below, under the slowest divider (80 MHz); four still edges with the
  reference running need a divider over 1 GHz.
- **Reference loss and retries.** A reference loss does not count toward the retries and does not
  set ``cal_fail``, and its search runs even after ``cal_fail``: a stopped reference is a fault of
  the host's clock, not of the band or the loop, and two outages of a good loop must not leave it
  failed. A loop that then fails to lock counts its retries as usual.
- **Reference stopped in a preset.** The reference watchdog is not armed while ``preset`` is high,
  so a reference that stops in the bias wait, a search or an N change's preset is not seen: the
  controller waits with its clock. A search decision in flight then counts its K divider edges
  long before its K-th reference edge and reads fast, so the search may end on a slower band,
  which the capture timeout's retries mend.
- **Feedback loss.** ``div_out`` still for ``FEEDBACK_STILL_CYCLES`` reference cycles while
  armed sets ``feedback_lost``, which drops ``locked`` and starts a search for the active N,
  counted as a retry (a divider that stops is a fault of the loop). The longest gap that the
  watchdog meets is the release's reload on the slowest band a release can use, band 63 at N = 24
  at ss: L / f = 23.2 cycles at 2.17 GHz, 10.7 ns, seen as up to 4 still cycles through the
  synchroniser (logic bench); a period of that band's floor is 12.4 ns, 3 still cycles. The
  longest reload gap on the slowest band a search visits, band 32 at ss (3.22 GHz at vmid), is
  one divider period and L cycles, 7.4 + 7.2 = 14.6 ns at N = 24 (model bench tables at ss,
  e7a5aa2), 3 still cycles. Eight is twice the longest. After lock the count's loss rule sees a
  stopped ``div_out`` first, within 4 cycles, and starts the same search; the watchdog covers the
  time before the first lock, when that rule does not yet hold.
- **Search or relock interrupted.** Reset returns every register to its reset value and starts
  from the bias wait at the default N. Clearing the enable bit returns to reset's state
  (``preset`` high, no search, ``locked`` low) with the registers kept; setting it starts again
  from the bias wait with a search for the N register. A write of N in a relock releases the new
  N from its stored band at once.
- **Refused write.** A write of N outside 16 to 24 sets the refused bit in status and changes
  nothing else. The next accepted write of N clears it.
- **Power-down entry.** Setting the power-down bit leaves any state at once: ``hold`` rises
  whatever the hold bit, ``locked`` falls at the next edge, a search stops on its present band
  and a calibrate-all is kept pending for the wake. After ``held`` (or the time-out), ``pd`` and
  ``preset`` rise together: the filter goes to vmid, the detector is cleared, and the blocks stop.
  Under a search with the hold bit set the hold is already acknowledged, so ``pd`` rises at the
  first edge. The watchdogs stay unarmed: ``preset`` is high and TRACK is not reached.
- **Power-down exit.** Clearing the bit lowers ``pd`` at the next edge, and the controller waits
  ``WAKE_WAIT_CYCLES`` (25, 100 ns) for the bias, whose start-up from ``pd`` takes 44.9 to 82.0 ns
  over corners (bias wake deck, schematic). It then runs an N change for the N register: the stored band
  and ``icp[N]`` with ``preset`` for ``PRESET_CYCLES``, and the release with ``div_load``. The
  release counts as one from a stored band, so a capture time-out runs the recovery search and
  stores its result before any retry counts; an N with no stored band is searched. A bit cleared
  before ``pd`` rose wakes the same way, with no ``pd``. Clearing the enable bit in power-down
  lowers ``pd`` and returns to reset's state.
- **Reference loss under the hold.** With the hold bit set, ``reference_lost`` sets ``hold`` at
  once, so the ring's fall to its band's floor is held after the post-divider's turn-off. The
  search after the return waits for ``held`` as any other step; the post-divider acknowledged in
  the stop, so it goes at once.
- **Hold bit set during a sequence.** The hold covers the steps after the edge at which the bit
  is set. A search already running changes its trial band at its own decisions, so up to one
  decision of trial band can reach ``clk_out`` before ``held``; the bit is meant to stay set.

Sequences
---------

Edges are rising edges of the reference (4 ns), counted from the edge at which the sequencer
takes the request, one edge after the register write. Read from the RTL and seen in the logic
bench (run below).

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Sequence
     - Edges
   * - N change from lock, hold bit set
     - 0: ``hold`` rises; 1: ``locked`` falls; 3: stored band, ``icp[N]``, M and A, ``preset``
       high (``held`` at the first flop at edge 1); 8: release with ``div_load``; ``hold``
       falls at the edge at which ``locked`` rises
   * - N change from lock, hold bit clear
     - 0: band, ``icp[N]``, M, A and ``preset``; 1: ``locked`` falls; 5: release (as before)
   * - N change in a relock (already held)
     - 0: the change; 5: release
   * - Hold not acknowledged
     - 0: ``hold`` rises; 8: the change (``HOLD_TIMEOUT_CYCLES``)
   * - Power-down entry from lock
     - 0: ``hold`` rises; 1: ``locked`` falls; 3: ``pd`` and ``preset`` (8 on the time-out)
   * - Power-down entry in a search, hold bit set
     - 0: ``pd``; the search stops on its band
   * - Power-down exit
     - 0: ``pd`` falls; 25: stored band, ``icp[N]``, M and A with ``preset``; 30: release;
       ``hold`` falls with ``locked``

Register map
------------

Every register is 8 bits. Unused bits read 0.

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
       power-down or wake), 3 refused,
       4 calibrating, 5 searching, 6 reference_lost, 7 feedback_lost. Bits 6 and 7 are set by
       their watchdogs and held through the search that they start until ``locked`` asserts
       again
   * - 0x03
     - MODE
     - 0x08
     - bits 1:0 post-divider ratio (0 ÷1, 1 ÷2, 2 and 3 ÷4); bit 2 bypass; bit 3 hold
       (``clk_out`` held while ``locked`` is low); bit 4 power-down
   * - 0x10 to 0x18
     - BAND for N = 16 to 24
     - 0x20
     - bits 5:0 band, bit 7 valid; written by each search, and by the bus
   * - 0x20 to 0x28
     - PUMP for N = 16 to 24
     - from the register table
     - bits 5:0 pump code, 2.5 uA a step

The bus runs on the reference, so STATUS cannot be read while the reference is stopped; bit 6
tells the host, once it returns, why ``locked`` fell.

Constants
---------

The constants live in the CONTROLLER, LOCK WINDOW AND WATCHDOGS and MODES sections of
``lomswallowpll/registers.py``, where the model's copy of the controller reads them too.
``rtl/pll_controller_pkg.sv`` is generated from them, and a test fails if the committed file
differs from the generator's output. The window's figures are provisional until the window is
measured over mismatch seeds at every corner.

.. list-table::
   :header-rows: 1
   :widths: 32 12 56

   * - Constant
     - Value
     - Meaning
   * - ``SEARCH_EDGES``
     - 32
     - K of the fine decisions and the nearest-band decision
   * - ``SEARCH_COARSE_DECISIONS``, ``SEARCH_COARSE_EDGES``
     - 4, 10
     - The first decisions and their K
   * - ``SEARCH_NEAREST_EDGES``
     - 16
     - K of the nearest-band decision; at 32 the worst cold lock at ss read 1.004 us
   * - ``WINDOW_BY_CORNER``
     - 76.7, 108.8, 54.8
     - W of the detector at tt, ss and ff (pump bench at 895644b, schematic; not in the RTL), with
       the mean and standard deviation of its reading at lock over ten mismatch seeds;
       ``lock_window_wide`` reads 2W
   * - ``WINDOW_WIDEST_PS``
     - 108.8
     - W at ss, the widest corner; sets R
   * - ``WINDOW_SIGMA_PS``
     - 16.31
     - The largest spread of the reading at lock, at ss
   * - ``LOCK_IN_CYCLES``
     - 24
     - R, in-window cycles with no slip for ``locked``; over 2 × 108.8 / 12 = 18
   * - ``LOCK_OUT_CYCLES``
     - 4
     - D, cycles outside ±2W that drop ``locked``
   * - ``LOCK_CAPTURE_CYCLES``
     - 256
     - Capture timeout from release, 1.02 us
   * - ``LOSS_COUNT``
     - 2
     - Move of the count from its value at lock that is loss of lock
   * - ``REFERENCE_STILL_EDGES``
     - 4
     - Divider edges with no reference edge that set ``reference_lost``
   * - ``FEEDBACK_STILL_CYCLES``
     - 8
     - Reference cycles with no divider edge that set ``feedback_lost``
   * - ``RETRIES``
     - 2
     - Retries before ``cal_fail``
   * - ``LOCK_WINDOW_CYCLES``, ``RETRY_CLEAR_WINDOWS``
     - 64, 64
     - Windows of unbroken lock that clear the retry count
   * - ``PRESET_CYCLES``
     - 5
     - Filter preset at an N change or retry
   * - ``BIAS_WAIT_CYCLES``
     - 25
     - Bias wait, 100 ns against a measured worst start-up of 79 ns at ss
   * - ``REBASE_CYCLES``
     - 2
     - From release to the first count
   * - ``DEFAULT_DIVISOR``, ``RESET_BAND``
     - 16, 32
     - Reset values
   * - ``HOLD_LATENCY_CYCLES``
     - 3
     - Edges from ``hold`` rising to a step on ``held``: the post-divider's turn-off and two flops
   * - ``HOLD_TIMEOUT_CYCLES``
     - 8
     - Edges from ``hold`` rising to a step with no ``held``
   * - ``WAKE_WAIT_CYCLES``
     - 25
     - Bias wait after ``pd`` falls; the start-up wait until measured from ``pd``

Verification
------------

The logic bench (``python3 -m lomswallowpll.logic``, run by signoff as bench ``logic`` with no
corner) builds the RTL in Icarus 13 and runs its cases through cocotb. At each rising reference
edge it reads the controller's outputs, steps the phase-domain plant of the model one period
(``Plant.step`` with band, pump code, N from M and A, ``preset``, ``div_load``, and the bias
bypass equal to ``preset``), and drives ``div_out`` high at each divider edge that the plant
returns, for 45% of the last edge spacing.

- **Blocks.** Each case runs on the blocks of one corner, tt, ss or ff, from
  ``tests/cases/logic_blocks_CORNER.json``. ``python3 -m lomswallowpll.logic_tables FOLDER
  --corner C --run TEXT`` writes each file from a model bench run's ``blocks.json`` (the folder
  of ``signoff sim ... model --out FOLDER``, or the folder that holds the file), with a note at
  its top that names the run. The committed tables come from ``signoff sim
  signoff/lomswallowpll.toml model --corner C -j 1`` at e7a5aa2 (schematic, the released ring). The
  script fills every band: a band not read at vmid takes the period interpolated in the code, a
  band past the last read one the period extended along the last two, each with the tuning shape
  of the nearest measured row; so band 63 at ss is an extrapolation (2.17 GHz at vmid).
- **Lock window.** The harness replays the plant's tri-state detector: each reset pairs a
  reference edge with a divider edge, and the reading is their difference plus the plant's static
  offset and the case's reading offset (and, where a case asks, a few ps of noise). At the later
  edge of each pair it sets ``lock_window`` to abs(reading) ≤ W and ``lock_window_wide`` to
  abs(reading) ≤ 2W; a cycle with no pair leaves them, and ``preset`` clears them. W is
  the corner's entry of ``WINDOW_BY_CORNER``.
- **Stops.** A stopped reference stops ``clk`` (high or low) while the plant runs on with no
  reference edge, and ``clk`` starts again on its grid. A stopped ``div_out`` drives no edge and no
  window change while the plant runs on. The plant's filter has no rails, so the harness holds
  vctrl and the R–C1 junction between 0 and vdd after each period, as the pump cannot pass them.
- **Post-divider.** The harness keeps the post-divider's ring path: it turns off
  ``TURN_OFF_CYCLES`` (2) periods of the divided ring after ``hold`` or ``bypass`` rises, where
  ``held`` rises; at once in power-down; and it turns on, with ``held`` falling, when ``hold``,
  ``bypass`` and ``pd`` are all low. A ring under 10 MHz turns nothing off, and a case can make
  the ring path never acknowledge, as a stopped ring. The path starts off, as its flops start
  cleared. At each reference edge the harness records which clock reaches ``clk_out`` (the ring
  with its band, N and ratio, the reference, or nothing).
- **Power-down.** While ``pd`` is high the plant's bias is 0, so the ring and ``div_out`` stop;
  when it falls the bias starts again as from a supply ramp, settling in the corner's bias
  start-up time.

Three checks run in every case, whatever its sequence:

- with the hold bit set or in power-down, every change of band, pump code, M, A, ``preset`` or
  ``pd`` comes with ``hold`` high for three edges and ``held`` high at the first synchroniser flop
  two edges before, or with ``hold`` high for ``HOLD_TIMEOUT_CYCLES``;
- with the hold bit set, no reference cycle in which the ring reaches ``clk_out`` runs on
  outputs other than those of the last cycle with ``locked`` high, nor with ``preset`` high: no
  trial band, no changed band or N, no preset loop;
- neither watchdog is armed (the ``div_out`` domain's arming flop or the monitor's track) while
  ``pd`` is high or in the wake wait.

Every search in every case is checked decision by decision: the bench counts the plant's divider
edges after each load against the decision's K and compares the controller's next band with what
a correct search would load, and checks that the result is a band a correct search of the settled
ring ends on (each decision against its own threshold, both ways within 0.3% of it). A search that
reset or disable cuts short (a load off its decision's time, or no load when one was due) is
checked as far as it went and kept apart, so it never merges into the next search.

.. list-table::
   :header-rows: 1
   :widths: 24 8 68

   * - Case
     - Corner
     - What must happen
   * - ``cold_start_tt``, ``_ss``, ``_ff``
     - each
     - Power-up at N = 16 with the bias ramping from time 0: one search, one release, ``locked``
   * - ``bias_settling``
     - tt
     - Power-up at N = 24 with a 150 ns bias start-up, the ring bias 4% low at the first decision:
       the right band and ``locked``
   * - ``search_errors``
     - tt
     - First decisions with the ring 40% fast (N = 16) and 40% slow (N = 24): every decision right,
       ``locked``
   * - ``end_code_low``, ``end_code_high``
     - ss
     - Targets reachable only at band 0 (vctrl near 0.43 V) and band 63 (near 0.25 V): released
       there, ``locked``, no ``cal_fail``; no seventh decision at band 63
   * - ``neighbour_retry``
     - tt
     - The ring turns 1% faster than its band's lowest reach at release (N = 20): timeout, one
       retry on the next slower band, ``locked``, no ``cal_fail``
   * - ``unreachable``
     - ss
     - Target 20% past band 0 at full tuning: two neighbour retries, then ``cal_fail``, never
       ``locked`` (the case where calibration cannot succeed)
   * - ``past_band_zero``
     - ss
     - Target 0.3% past band 0: ``locked`` never asserts, two retries on band 0 after the capture
       timeouts, then ``cal_fail``
   * - ``calibrate_all``
     - tt
     - Every N searched in turn with ``locked`` low, each band stored
   * - ``stored_changes``
     - tt
     - N through 24, 16, 17, ..., 23 from the stored bands: ``locked`` drops at each write, one
       release on the stored band, no search, ``locked`` again
   * - ``stale_band``
     - tt
     - The ring 10% slower after calibration, the stored band for N = 24 out of reach: one search
       after the timeout, its band stored, ``locked``, no ``cal_fail``
   * - ``slow_release``
     - tt
     - A stored band whose full tuning is 0.3% short: ``locked`` never asserts before the search
       that the timeout starts
   * - ``pinned_slow``
     - tt
     - The ring pinned 1% slow after lock: ``locked`` drops on the window, then the count's loss
       starts a search, and ``locked`` returns
   * - ``held_lock``
     - tt
     - 3 ps rms of edge jitter and of window reading for 66 windows: ``locked`` holds, and the
       retry counted for the pinned ring is cleared
   * - ``refused_write``
     - tt
     - N = 25, 15, 0 and 48 refused and flagged, nothing else changes; an accepted N clears the
       flag
   * - ``disable``
     - tt
     - Enable cleared: ``preset`` high, ``locked`` low, nothing runs; set again: one search and
       ``locked``
   * - ``disable_in_search``, ``reset_in_search``
     - tt
     - Enable cleared at the third decision, reset at the fifth: the search is cut short and kept
       apart, one whole search follows (at the default N after reset), ``locked``
   * - ``divisor_in_relock``
     - tt
     - N = 20 written 20 cycles into a relock to 24: one release on the stored band for 20, no
       search, one ``locked``
   * - ``disable_in_relock``, ``reset_in_relock``
     - tt
     - Enable cleared or reset 20 cycles into a relock: ``preset`` high and ``locked`` low, then
       one search and ``locked``
   * - ``reference_stopped``
     - tt
     - The reference stops low for 10 us after lock at N = 16: ``locked`` low within 100 ns,
       ``reference_lost`` set; on the return STATUS bit 6 reads 1, one search starts within 8
       cycles, the flag is released in it, no ``locked`` before that search's release, ``locked``
       again, bit 6 clears, no retry counted
   * - ``reference_stopped_slow_band``
     - ss
     - As above with the reference stopped high, N = 24 released on band 63 from a written table
       entry, the divider falling to its slowest (80 MHz): ``reference_lost`` set, and the same
       return
   * - ``feedback_stopped``
     - ff
     - ``div_out`` stops 4 cycles into a relock from a stored band: ``feedback_lost`` within 16
       cycles, a search, STATUS bit 7, ``locked`` when it returns, bit 7 clears
   * - ``feedback_stopped_locked``, ``feedback_dead``
     - ff
     - ``div_out`` stops after lock: ``locked`` drops within 16 cycles, a search counted as a
       retry, ``locked``; then it stops for good: searches release on band 0 until ``cal_fail``,
       never ``locked``
   * - ``watchdogs_quiet``
     - ss
     - The reference stopped for 1 us in the bias wait, then ``div_out`` still for the rest of it
       (over 8 cycles): neither watchdog fires, STATUS bits 6 and 7 read 0, one search, ``locked``
   * - ``offset_die_tt``, ``offset_die_ff``
     - tt, ff
     - The window reading 4σ off (the corner's mean plus or minus four of its standard deviations, ``WINDOW_BY_CORNER``) with 2 ps
       of jitter: ``locked`` after power-up and after an N change, and held for 500 cycles each
   * - ``held_divisor_change``
     - tt
     - Hold bit set, N changed from lock: ``hold`` rises at the edge that takes the write, the
       change comes 3 edges later on ``held``, ``hold`` falls at the edge at which ``locked``
       rises
   * - ``held_divisor_in_relock``
     - tt
     - N changed again in the relock, under an acknowledged hold: the change at the next edge,
       no new rise of ``hold``, the release on the stored band
   * - ``unheld_divisor_change``
     - tt
     - Hold bit cleared: ``hold`` low, the N change at the edge after the write as before, no rise
       of ``hold``, and the relocking ring at ``clk_out`` (so the check of ring cycles has
       something to find)
   * - ``hold_timeout``
     - tt
     - A ring path that never acknowledges: the N change comes ``HOLD_TIMEOUT_CYCLES`` edges
       after ``hold`` rises, then ``locked``
   * - ``power_down_in_search``
     - tt
     - Power-down at the third decision of the first search: ``pd`` at the next edge with the
       search's band kept, ``div_out`` stopped for 2 us, the search cut short; the wake finds no
       stored band and searches after ``WAKE_WAIT_CYCLES``, ``locked``
   * - ``bypass_in_relock``
     - tt
     - Bypass set in a relock from a stored band: the reference at ``clk_out``, no ring cycle
       there, the relock as before and ``held`` high; an N change in bypass goes 3 edges after
       ``hold``; bypass cleared after lock: the ring on the new band; ``post`` through 1, 2, 3
       and 0: the ring divided by 2, 4, 4 and 1, nothing else changed
   * - ``power_down_watchdogs``
     - ss
     - Lock at N = 24 after a search, 4 us of power-down: neither watchdog armed or set, STATUS
       bits 6 and 7 read 0; the wake releases on the stored band after the wake wait and preset,
       with no search, ``locked``
   * - ``wake_stale``
     - tt
     - The ring 10% slower in power-down, the stored band for N = 24 out of reach: the stale
       release, the capture time-out, one recovery search, its band stored, ``locked``, no
       ``cal_fail``
   * - ``reference_lost_held``, ``reference_lost_in_relock``
     - tt
     - Hold bit set, the reference stopped for 2 us after lock: ``hold`` high no later than
       ``reference_lost``, then the return as in ``reference_stopped``, ``hold`` falling with
       ``locked``; then stopped in a relock: ``hold`` high throughout, the same return

Every case also checks that M and A never change in the period before a load, that each release
carries the pump code of its N, and that no watchdog fires outside the cases that stop a clock.
Every case runs with the hold bit at its reset value, set, unless it says otherwise, so the three
checks of the hold cover every earlier sequence too (searches, retries, losses, stale bands,
interruptions, stops).
The reset test holds ``rst_n`` low from time 0, samples every output bit at 1 ns and at two
rising edges in reset and three after it, and counts the bits ever unknown.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Result
     - CPU
   * - ``signoff sim signoff/lomswallowpll.toml logic -j 1`` at ac7ab55, tables of e7a5aa2
     - ``failures = 0`` of 948 checks, ``reset_unknowns = 0`` of 34 bits
     - 31.3 s (the bench's ``cpu_s``), 32.7 s the whole command (``time``), with the machine's
       load average at 6.4 on 8 cores; 24.7 s at a494755 (942 checks) on a quieter machine
   * - The logic bench at a494755 with ``tests/faults/fault_logic.patch`` applied, in a scratch
       copy
     - caught: 4 failures (``pinned_slow``, ``held_lock``)
     - 29.6 s
   * - ``yosys -m slang -p "read_slang rtl/*.sv --top pll_controller; synth -top pll_controller"``
       at a494755
     - 2764 generic cells, 371 of them flip-flops (26 on the falling edge, ``reference_lost``
       with an asynchronous set and no reset, ``hold`` with one asynchronous set for reset and
       reference loss), no latch
     - 3 s

Figures from that run: ``locked`` 0.91, 0.88 and 0.98 us after power-up at tt, ss and ff (search
0.66 us); 108, 140 and 208 ns from release to ``locked``; 164 to 256 ns from each write of N to
``locked`` on stored bands at tt, against 2.08 us with the count's quiet windows; the window's
reading at lock 48.2 and −47.8 ps on the 4σ dies; ``locked`` 0.79 to 0.82 us after the reference
returns; at most 4 still cycles of the feedback watchdog and 1 still edge of the reference
watchdog with both clocks running.

The same cases ran at 9880bb1, before the modes, on the same tables with 660 checks and 19.5 CPU-s
(scratch copy, one core; this branch read 27.4 CPU-s run straight after it the same way). With the
hold bit set the figures that do not include an N change from lock are unchanged to the ns; the
relocks of ``stored_changes`` take 160 to 256 ns from the write (148 to 244 before), 12 ns more,
the hold's three edges, and those of the 4σ dies 156 and 288 ns (144 and 268), where the window's
noise draws also fall on other cycles. The modes' cases read (run above): an N change from lock 4
edges after the write with the hold bit set and 1 with it clear; 8 edges from ``hold`` to the
change when the hold is never acknowledged; ``pd`` 4 edges after the write from lock and 1 in a
search; a wake from the stored band at ss 232 ns from the write to ``locked`` (100 ns of wake
wait); a wake with no stored band 0.85 us to ``locked``, as a cold start; a stale band 1.99 us,
through the capture time-out and the recovery search; ``hold`` high 32 ns after the reference's
last edge at lock at tt, with ``reference_lost``, and 8 ns after it on band 63 at ss, where
``locked`` fell on the window first. The figures of ac7ab55 and a494755 agree.

The fault ``fault_logic`` judges each cycle's move of the count alone instead of the count since
lock. A drift of one edge in many cycles then never drops ``locked``, nor starts a search, and the
bench catches it in ``pinned_slow`` and ``held_lock``.

Flow
----

The controller goes through the kit's stock OpenROAD flow (bench ``flow``, ``make flow``) with
``flow/config.mk`` and ``flow/constraint.sdc``: ``clk`` at 4 ns and ``div_out`` at 1.8 ns (the
ring's top frequency at ff over N = 16) as two clocks. The crossings:

- the divider's Gray count, the search flag and ``reference_still`` into ``clk``, and the
  reference's Gray count and the watchdogs' arming into ``div_out``: each bit into its first
  synchroniser stage bounded to one ``div_out`` period, with no hold check;
- the synchronised reset and the search clear into the ``div_out`` counters' clears, and the
  decision's K into the search flag: 1 ns, a quarter of a reference period, with no hold check;
- every path through the asynchronous set of ``reference_lost``: false, since clk is stopped when
  it sets and D equals Q when it ends; what it clears at once is asynchronous assertion;
- ``lock_window`` and ``lock_window_wide``: inputs on ``clk`` with no delay outside, into flops on
  the falling edge.

- ``held``: an input on ``clk`` with no delay outside, into the first flop of its synchroniser;
  ``post``, ``bypass``, ``hold`` and ``pd`` as the other outputs into the blocks.

The routed design is timed at the slow and the fast corner, each alone with 5% derates. A run of
``signoff sim signoff/lomswallowpll.toml flow -j 2`` at 1c24aa6 (the RTL of a494755 but for a
comment), beside other work on the machine, met both: setup slack 0.371 ns (slow), hold slack
0.0097 ns (fast; 0.0189 ns slow), no DRC, antenna or electrical violation, 3,944 instances and
440 um² at 33% utilisation, 22.97 CPU-minutes (the bench's ``cpu_minutes``; 13.6 minutes of wall
time). Before the modes, at e76c63e alone: 0.318 ns, 0.014 ns, 3,480 instances, 20.7
CPU-minutes. The README's *Controller flow* part gives the constraints and the result.
