Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/``. It runs on the reference clock (250 MHz)
and sets the band, the pump code and the divider program for each N, searches the bands, and
reports lock. A small block runs on ``div_out``, which is a second clock, asynchronous to the
reference. Reset is active low. It acts at once, asynchronously, and is released through two flops
on ``clk``. Every output is a defined level from the moment ``rst_n`` falls.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Function
   * - ``pll_controller``
     - Top level and sequencer: start-up, release, retries, N changes, calibrate-all
   * - ``pll_band_search``
     - Binary search over bands 0 to 63 and the nearest-band decision
   * - ``pll_lock_monitor``
     - Gray synchroniser, 64-cycle windows, accumulated edge count, capture, lock and loss
   * - ``pll_divider_counter``
     - ``div_out`` domain: Gray-coded edge count and the search flag
   * - ``pll_registers``
     - Register bus, N, control, status, band and pump tables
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
     - Lock indicator (below)
   * - ``cal_fail``
     - out
     - Calibration failed after the retries

Clock domains
-------------

- ``div_out`` clocks an 8-bit counter and its Gray copy. The reference domain samples the Gray
  copy on the falling edge of ``clk`` through two flops, half a period from a locked divider edge,
  so a window never depends on the order of nearly coincident edges.
- ``div_out`` also clocks the search counter, which sets a flag at its K-th edge (K = 32). The flag
  is monotonic and passes two flops on the rising edge of ``clk``.
- The search counter is cleared asynchronously while the search's ``div_load`` is high and
  ``clk`` has not yet fallen: a flop on the falling edge of ``clk`` ends the clear half a period
  after the load. The first divider edge after a reload comes about one period after the load,
  so the clear ends well before it unless the ring is over twice fast; such a ring loses its
  first edge and still reads fast. The clear is the AND of two flops that change on opposite
  edges, so it cannot glitch.
- The flow must declare ``div_out`` as a clock asynchronous to ``clk``.

Normal operation
----------------

- **Start-up.** After reset the controller holds ``preset`` high and waits ``BIAS_WAIT_CYCLES``
  for the bias. Its value (25 cycles, 100 ns) covers the slowest measured start-up, 79 ns at ss
  at the ring's starve node with the ring running (start-up run, schematic), with 21 ns to spare. The band search for the N register follows, with
  ``preset`` still high, so the ring's bias filter stays bypassed. The loop is then released at
  one reference edge: ``preset`` falls, ``div_load`` rises, and ``icp`` already holds the pump
  code for that N. The detector misses that edge, since ``preset`` falls just after it, and the
  first divider edge after the reload lands near the next reference edge, so the detector stays
  in reset until that first divider edge with no state of its own.
- **Band search.** Each decision loads the divider with ``div_load`` and reads the flag at the
  K-th reference edge after the load, so it takes K + 2 = 34 periods. A set flag means the ring is
  fast, so the code must go up. Six decisions find the boundary between a fast code c and a slow
  code c + 1. A seventh decision runs with the band alternating between c and c + 1 on alternate
  reference cycles, so the ring runs near the mean of the two; a set flag puts the target below
  the midpoint, and c + 1 is chosen. Seven decisions take 238 periods (0.95 us).
- **Reload latency.** The divider retimes ``div_load`` on the ring clock and loads M − 1 at the
  first reload, so the first divider edge comes L ≈ N ring cycles after the load. A decision then
  reads fast only above (1 + (L/N − 1)/K) times the target, which the controller cannot correct.
  The model bench at tt reads L = 17.44 cycles at N = 16 and 25.10 at N = 24, a bias of +0.28%
  and +0.14%. The model carries it.
- **Lock.** Once released, the divider-minus-reference edge count is accumulated over 64-cycle
  windows from a base taken two cycles after release, past the synchroniser. The loop counts as
  captured after two windows with no change (``CAPTURE_QUIET_WINDOWS``), and ``locked`` asserts
  after eight (``QUIET_WINDOWS``, 512 cycles, 2.05 us). A span that long with no slip excludes any
  error above 1/512 (0.2%); a 0.3% error slips an edge every 333 cycles. ``locked`` therefore comes
  at least 2.06 us after each release. It says nothing about the phase error that the relock row
  judges.
- **N change.** A write of N drops ``locked`` and loads the stored band, ``icp[N]``, M and A.
  ``preset`` is held for ``PRESET_CYCLES`` (20 ns), and the release follows with ``div_load``.
  M and A change at the start of the preset, so a reload never takes a mixed code. Each release
  re-bases the count, so the old modulus through the preset is never seen as loss of lock. An N
  with no stored band is searched instead.
- **Calibrate-all.** Writing the calibrate bit searches N = 16 to 24 in turn with ``preset``
  high and ``locked`` low, stores each band, then changes to the N register's value from its
  stored band. It takes about 9 us.

Special cases
-------------

- **End codes.** A search whose sixth decision finds the ring fast even at code 63 makes no
  seventh decision and releases there. A search that finds no fast code ends at code 0 after the
  nearest-band decision between 0 and 1. In both cases the capture timeout decides, since
  ``preset`` can only drive vmid.
- **Capture timeout.** A loop not captured at the seventh window end (450 cycles, 1.8 us after
  release) is retried on the neighbouring band, which is the faster band if the last window that
  moved fell behind and the slower one otherwise. Each retry presets the filter for 20 ns and
  releases again.
- **Loss of lock.** Once captured or locked, a move of ``LOSS_COUNT`` (2) from the count at capture
  or at lock, in one window or over many, drops ``locked`` and starts a search for the active N.
- **Retries and cal_fail.** Neighbour retries and searches started by loss of lock share one
  count. After ``RETRIES`` (2), the next failure sets ``cal_fail``. The loop then stays closed on
  its last band and no more retries are made; ``locked`` still follows the count. ``cal_fail`` is
  cleared by a write of N or by calibrate-all. The count clears after 64 windows (16 us) of lock,
  so that rare losses over a long run do not add up.
- **Stale stored band.** The first timeout or loss after a release from a stored band starts a full
  search, which stores its result and does not count as a retry, because the supply or temperature
  may have moved since calibration.
- **Refused write.** A write of N outside 16 to 24 sets the refused bit in status and changes
  nothing else. The next accepted write of N clears it.
- **Disable.** Clearing the enable bit returns to reset's state (``preset`` high, no search). Setting
  it starts again from the bias wait.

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
     - read only: bit 0 locked, 1 cal_fail, 2 busy (bias wait, search or preset), 3 refused,
       4 calibrating, 5 searching, 6 captured
   * - 0x10 to 0x18
     - BAND for N = 16 to 24
     - 0x20
     - bits 5:0 band, bit 7 valid; written by each search, and by the bus
   * - 0x20 to 0x28
     - PUMP for N = 16 to 24
     - from the register table
     - bits 5:0 pump code, 2.5 uA a step

Constants
---------

The constants live in the CONTROLLER section of ``lomswallowpll/registers.py``, where the model's
copy of the sequence reads them too. ``rtl/pll_controller_pkg.sv`` is generated from them, and a
test fails if the committed file differs from the generator's output.

.. list-table::
   :header-rows: 1
   :widths: 32 12 56

   * - Constant
     - Value
     - Meaning
   * - ``SEARCH_EDGES``
     - 32
     - K, divider edges a decision counts
   * - ``LOCK_WINDOW_CYCLES``
     - 64
     - Window of the lock count
   * - ``CAPTURE_QUIET_WINDOWS``
     - 2
     - Windows with no change that count as capture
   * - ``CAPTURE_CYCLES``, ``CAPTURE_WINDOWS``
     - 500, 7
     - Capture timeout, judged at window ends
   * - ``QUIET_WINDOWS``
     - 8
     - Windows with no change before ``locked``
   * - ``LOSS_COUNT``
     - 2
     - Move of the accumulated count that is loss of lock
   * - ``RETRIES``
     - 2
     - Retries before ``cal_fail``
   * - ``RETRY_CLEAR_WINDOWS``
     - 64
     - Windows of lock that clear the retry count
   * - ``PRESET_CYCLES``
     - 5
     - Filter preset at an N change or retry
   * - ``BIAS_WAIT_CYCLES``
     - 25
     - Bias wait, 100 ns against a measured worst start-up of 79 ns at ss
   * - ``REBASE_CYCLES``
     - 2
     - From release to the first window
   * - ``DEFAULT_DIVISOR``, ``RESET_BAND``
     - 16, 32
     - Reset values

Verification
------------

The logic bench (``python3 -m lomswallowpll.logic``, run by signoff as bench ``logic`` with no
corner) builds the RTL in Icarus 13 and runs its cases through cocotb. At each rising reference
edge it reads the controller's outputs, steps the phase-domain plant of the model one period
(``Plant.step`` with band, pump code, N from M and A, ``preset``, ``div_load``, and the bias
bypass equal to ``preset``), and drives ``div_out`` high at each divider edge that the plant
returns, for 45% of the last edge spacing. The plant uses tt blocks from the model bench's tt
tables of the second loop (``tt_blocks``, from the CI run at c82f208): the ring read as the model
reads it, a parabola through the measured points near each lock point, unmeasured bands
interpolated in period and bands past 48 extended along the slope of 40 to 48; the pump at each
code; R 8 kOhm, C1 8 pF, C2 0.181 pF; static offset 0.40 ps; bias start-up 57 ns; reload latency
17.44 and 25.10 ring cycles at N = 16 and 24. The ring was scaled four times for noise after
those tables were taken; its bands at tt moved by a few per cent (2.56 to 8.23 GHz against 2.55
to 7.76 GHz), which the cases' margins cover, and the tables are not taken again.

Every search in every case is checked decision by decision: the bench counts the plant's divider
edges after each load and compares the controller's next band with what a correct search would
load, and checks that the result lies at the band boundary of the settled ring.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - What must happen
   * - ``cold_start``
     - Power-up at N = 16 with the bias ramping from time 0: one search, one release, ``locked``
   * - ``bias_settling``
     - Power-up at N = 24 with a 150 ns bias start-up, the ring bias 4% low at the first decision:
       the right band and ``locked``
   * - ``search_errors``
     - First decisions with the ring 40% fast (N = 16) and 40% slow (N = 24): every decision right,
       ``locked``
   * - ``end_code_low``, ``end_code_high``
     - Targets reachable only at band 0 (vctrl near 0.47 V) and band 63 (near 0.24 V): released
       there, ``locked``, no ``cal_fail``; no seventh decision at band 63
   * - ``neighbour_retry``
     - The ring turns 1% faster than its band's lowest reach at release (N = 20): timeout, one
       retry on the next slower band, ``locked``, no ``cal_fail``
   * - ``unreachable``
     - Target 20% past band 0 at full tuning: two neighbour retries, then ``cal_fail``, never
       ``locked`` (the case where calibration cannot succeed)
   * - ``past_band_zero``
     - Target 0.3% past band 0: ``locked`` never asserts, three searches, then ``cal_fail``
   * - ``calibrate_all``
     - Every N searched in turn with ``locked`` low, each band stored
   * - ``stored_changes``
     - N through 24, 16, 17, ..., 23 from the stored bands: ``locked`` drops at each write, one
       release on the stored band, no search, ``locked`` again
   * - ``stale_band``
     - The ring 10% slower after calibration, the stored band for N = 24 out of reach: one search
       after the timeout, its band stored, ``locked``, no ``cal_fail``
   * - ``slow_release``
     - A stored band whose full tuning is 0.3% short: ``locked`` never asserts before the search
       that the drift starts
   * - ``pinned_slow``
     - The ring pinned 1% slow after lock: ``locked`` drops and a search starts
   * - ``held_lock``
     - 3 ps of static offset and 3 ps rms of edge jitter for 66 windows: ``locked`` holds, and the
       retry counted for the pinned ring is cleared
   * - ``refused_write``
     - N = 25, 15, 0 and 48 refused and flagged, nothing else changes; an accepted N clears the
       flag
   * - ``disable``
     - Enable cleared: ``preset`` high, ``locked`` low, nothing runs; set again: one search and
       ``locked``

Every case also checks that M and A never change in the period before a load, and that each
release carries the pump code of its N. The reset test
holds ``rst_n`` low from time 0, samples every output bit at 1 ns and at two rising edges in
reset and three after it, and counts the bits ever unknown.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Result
     - CPU
   * - ``signoff sim signoff/lomswallowpll.toml logic --corner tt``
     - ``failures = 0`` of 369 checks, ``reset_unknowns = 0`` of 29 bits, with the retimed
       divider's reload and the half-period search clear
     - 45 s
   * - ``signoff run signoff/lomswallowpll.toml --only faults`` (``fault_logic``), before the
       retimed divider
     - caught: 13 failures on row logic_bench
     - 126 s (clean and faulted runs)
   * - ``yosys -p "read_slang rtl/*.sv; synth -top pll_controller"``
     - 2105 generic cells, 304 of them flip-flops (17 on the falling edge), no latch
     - 3 s

The fault ``fault_logic`` judges each lock window alone instead of the count accumulated since
lock. A drift of one edge a window then never drops ``locked``, and the bench catches it in the
``past_band_zero``, ``stale_band``, ``slow_release``, ``pinned_slow`` and ``held_lock`` cases.

Flow
----

The controller goes through the kit's stock OpenROAD flow (bench ``flow``, ``make flow``) with
``flow/config.mk`` and ``flow/constraint.sdc``: ``clk`` at 4 ns and ``div_out`` at 1.8 ns (the
ring's top frequency at ff over N = 16) as two clocks, and the Gray count and the search flag into
the first synchroniser stage bounded to one ``div_out`` period with no hold check. The routed
design is timed at the slow and the fast corner, each alone with 5% derates. The README's
*Controller flow* part gives the constraints and the result.
