Controller
==========

The controller is not built yet. This is its description, and the rules below bind its RTL, its
logic bench and the model that closes the bench's loop.

The controller runs on the reference clock. A small counter block runs on ``div_out``, and its
results cross into the reference domain as Gray code through two-flop synchronisers. ``div_out``
is a second clock, asynchronous to the reference.

Normal operation
----------------

- Start-up: wait for the bias, search the band for the current N, then close the loop with
  ``icp[N]`` and ``div_load`` at the releasing reference edge. The wait is set from the bias
  start-up time measured with the supply ramped from zero at each corner, worst corner plus
  margin, not from an assumed 100 ns.
- Band search: ``preset`` holds the filter at vmid. Each decision asserts ``div_load`` at a
  reference edge. The ``div_out`` counter sets a flag at its K-th edge (K = 32), sampled at the
  K-th reference edge; a set flag means the ring is fast. ``pll_div`` retimes ``div_load`` to the
  prescaler and reloads once per rising edge, so counting restarts after a fixed latency. That
  latency, measured on the divider bench, is the search's bias over K periods and is carried by
  the model.
- End codes: a search that ends at code 0 or 63 makes no extra decision. The loop is closed there
  and the capture timeout decides, since ``preset`` can only drive vmid.
- Capture: a loop that does not lock within 2 us of release retries the neighbouring band, and
  ``cal_fail`` is set after two retries.
- Calibrate-all: a register bit searches every N in turn (``locked`` low) and stores each band.
- N change: the stored band and ``icp[N]`` are loaded, the filter is preset to vmid for 20 ns, and
  the loop is released with ``div_load``. A missing band starts a search.

Lock and loss of lock
---------------------

- The ``div_out`` Gray counter is sampled on the reference's falling edge, 2 ns from a locked
  divider edge.
- The difference between divider and reference edge counts is accumulated across 64-cycle
  windows. Two consecutive windows with no change assert ``locked``, and the accumulated count at
  that moment is kept. ``locked`` drops, and a search for the current N starts, once the
  accumulated count has moved by 2 from that value, whether in one window or over many.

Recovery
--------

- A release from a stored band that times out runs a full search for that N and stores its result
  before ``cal_fail`` can be set, because supply or temperature may have moved since calibration.

Logic bench cases that these rules require
------------------------------------------

- Search decisions with ring errors of plus and minus 40%.
- A ring pinned 1% slow after lock: ``locked`` must drop and a search start.
- A release 0.3% slow: ``locked`` must not assert.
- A stored band made stale by a 10% slower ring: the N change must search and lock, not set
  ``cal_fail``.
- Targets reachable only at code 0 or 63 away from vmid, and an unreachable target that must set
  ``cal_fail``.
- A locked model with a few picoseconds of offset and edge jitter: ``locked`` must hold.
