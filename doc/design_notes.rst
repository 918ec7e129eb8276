Design notes
============

Each failure met while building the first loop, with its cause and its fix. Figures are from the
schematic runs named beside them.

Ring
----

- **vctrl straight on a footer.** A first ring took vctrl on a footer in parallel with the nbias
  mirror. Kv/f ran from 0.8 to 2.4 /V over corners, because the subthreshold gate drive follows
  threshold and temperature. Fix: vctrl drives a resistor-degenerated complementary pair whose
  current adds to the mirrored starve current.
- **Partly starved ring.** With 24-fin inverters under 48-fin headers the frequency followed the
  starve current only to the power 0.3 to 0.5, and that power moved with the corner, so Kv/f spread
  3.5:1 even with an ideal bias. Fix: 64-fin inverters at l = 40 nm, so the headers and footers
  alone set the delay. With the real bias the spread came to 1.30:1, since the bias current falls
  with temperature and offsets the subthreshold slope.
- **Bank steps uneven.** Plain binary capacitors gave a 5.3% step at code 31 to 32 against 1.8% at
  0 to 1, because the 0.15 fF wire load on each floating switch node shunts the small bits. Fix:
  each capacitor is sized from C²/(C + P), with P the floating node's load (0.15 fF plus
  0.031 fF a fin). The largest step came to 2.2%.
- **Ring gain five times the plan.** The first cut reached 6.5 GHz/V at 6 GHz (Kv/f 1.1 /V), which
  left the pump at 21 uA, below its 30 to 160 uA range, and the loop's static offset at −8.2 ps
  (loop bench, tt). Fix: the pair's degeneration resistors went from 12 kOhm to 29 kOhm and the
  bank was rescaled. Kv is 2.9 GHz/V at N = 24 and tt, and the pump runs near 50 uA (codes 20 to
  23).
- **Ring gain floor set by the slow corner.** With 45 kOhm (Kv/f near 0.3 /V) the fine range could
  not span the bank step at ss band 0, and with 33 kOhm the room above vmid at ss was 3.9% against
  the 4.2% needed (step 2.7% plus 1.5%). 29 kOhm leaves 0.25% of margin there. The bank's steps
  alternate 2.3 and 2.6% because the LSB capacitor is large for its weight; trimming it would allow
  a lower gain and is not done yet.
- **Kv/f spread 1.44:1 over corners** against the 1.35:1 target (ss 0.38 /V, ff 0.55 /V). The
  pair's current gain is flat within 2%, but the ring follows its starve current more weakly at ss.
  Not mended yet.
- **Slow operating point per sweep point.** Holding all three ring nodes apart with initial
  conditions forced gmin and source stepping at every point. Holding one node is enough and cut the
  iterations about eight times.

Divider
-------

- **Wrong count when A changes.** At 2 GHz and tt, N = 19 read 18 and N = 20 read 21. The extra
  cycle of a swallow lands one counter cycle after MC is set, and with M = 4 and A = 3 the last one
  spilled into the next output period, because ``div_out`` rose at the count from 2 to 1. Fix:
  ``div_out`` rises at the reload edge, from a terminal-count register and a hold register.
- **Trap stalls at clock edges.** With steps over about 4 ps the run stopped with "timestep too
  small" at a clock edge (5 ps at ff and 125 C). Cause: ngspice's default ``chgtol`` is 1e-14 C,
  while a node of this divider holds under 1e-15 C, so trap's error check never acts and a whole
  edge falls in one step until Newton fails. Fix: ``chgtol=1e-16`` in the divider decks.
- **Divider bench too costly for CI.** With the error check working, an input cycle takes about
  145 time points, and the bench's 7 frequencies with 9 ratios and 2 periods each come to about
  90 CPU minutes a corner setting, against an aim of 8. Not mended yet: the rows stay pending and
  the sweep is run outside CI.

Pump, detector, filter and bias
-------------------------------

- **Matching loop stuck at the top of vctrl.** Trimming the source (pmos) gate failed there because
  the amplifier's output could not go low enough. Fix: trim the sink (nmos) gate instead.
- **Up and down 17% apart at the ends of the vctrl range.** The mirrors' drain voltage differs from
  the diodes'. Fix: a replica bit whose steering is sized as at code 43, held at vctrl by a matching
  amplifier that sets the sink gate.
- **Detector's reset loop has no operating point.** Fix: weak keepers on the TSPC nodes, and
  initial conditions on the detector nodes in the pump bench.
- **Reset pulse too long.** Five delay inverters gave 77 ps at tt in the real load. Fix: three
  inverters, 64 to 72 ps at tt.
- **Dump node collapsed with mismatch.** On one mismatch seed the dump node fell to 0.12 V: the
  buffer's offset (2-fin pair) drove more up/down difference than its 40 uA tail could absorb. Fix:
  an 8-fin pair and an 80 uA tail.
- **Mismatch spur.** With one fin per LSB in the mirrors, sigma Vt of 30 mV gives about 10% random
  up/down mismatch that the replica cannot see, and the worst of ten seeds read −20.7 dBc at N = 24
  (pump bench, tt, first cut) against the specification's −35 dBc. Fix: the replica is replaced by
  a loop on the real currents. At lock up and down overlap, so source and sink meet on the dump
  node, and an amplifier comparing dump with vctrl trims the sink reference. The worst seed now
  reads −43.7 dBc (pump bench run directly at tt).
- **Offset estimate misses near the overlap.** The bench's second pass, set from the first pass's
  net charge, left one seed 32 ps on the far side, because the net charge is not linear in the
  offset near the reset overlap. Fix: a secant step where more than 4 ps remains.
- **A faster trimming loop was worse.** A 40 uA tail, 16-fin pair and 0.5 pF dump capacitor cut
  the mismatch at code 12 to 2.1% but left the spur at −25 dBc, probably unsettled at the end of
  the run. The slower loop stays.
- **Pump current deck without an operating point at ff.** At ff and −40 C the pulsed current deck
  found no operating point and the pump bench stopped. Fix: ``rshunt=1e9`` in that deck, as in the
  others; the bench then read −49.6 dBc at ff.
- **vctrl kicked at the start of the loop run.** With the trimming loop in the pump, vctrl rises
  from 0.34 V to 0.60 V in the first 3 ns of the loop run, before the first reference edge, and the
  loop settles from a phase and frequency error together (loop bench, tt). With the replica pump the
  same run started clean. Cause: the detector's reset loop settles at an operating point with up
  and down both high, both steering switches conduct and the dump node loses its DC path. Fix:
  ``preset`` now holds the detector in reset and the loop run holds ``preset`` through the
  operating point (see *Second loop*).
- **Still open in the pump.** Up/down mismatch at code 12 is 17.9% (the trimming loop's gain
  scales with the code), code 63 gives 144 uA against 160 uA (the mirror drains sit below the
  diode's), and the reset pulse is 92 ps at ss against 80 ps (it scales 1.9 times from ff to ss).

Loop and benches
----------------

- **No operating point with the divider.** Every deck that held ``pll_div`` failed its operating
  point (gmin and source stepping both gave up). Cause: the TSPC nodes of the prescaler have no DC
  path, so the matrix is singular at DC. Fix: the loop decks set ``rshunt=1e9``, a 1 GOhm shunt on
  every node, which leaks under 1 nA; the bias, pump and ring then start from their operating
  point.
- **Bias too slow from a cold start.** Starting the loop decks with ``uic`` left ``nbias`` at
  0.31 V after 5 ns against 0.365 V at its operating point, and initial conditions on the bias
  nodes alone did not hold, because the devices' internal nodes started at zero. Cause: the bias
  start-up path charges a 200 fF pole through 400 kOhm. Fix for the benches: start from the
  operating point (above). The start-up time itself is a finding of the second review (SR-5) and
  stays on the pending list until the model bench ramps the supply.
- **Loop run over its CPU aim.** The whole transistor loop needs about 18 ms of CPU a time point
  with its 490 devices; 300 ns at 3 ps steps took 37 CPU minutes at tt. Steps of 4 ps (42 points a
  6 GHz cycle, 0.18% frequency error against 1 ps, which the loop absorbs) brought it to 33 CPU
  minutes on a loaded machine, still over the 30-minute aim. Not mended yet: the split form comes
  next.
- **Pump current read with the pump held in up.** The loop bench first read the pump current with
  up or down held on. Once the pump trimmed its sink from the real currents, that rails the
  trimming loop: at tt it read 47 uA up against 71 uA down, and at ff ngspice stopped. Fix: the loop
  bench reads the current with the pump bench's pulsed deck, in which up and down overlap as at
  lock.
- **Ring measure too short at ss.** The loop bench's band search starts at band 32, which runs near
  3.7 GHz at ss, and 13 rising edges did not fit its 3.5 ns run. Fix: six periods from the second
  rising edge in 4.5 ns, enough for the slowest band at ss.
- **Behavioural detector fired at time zero.** In the behavioural loop deck the XSPICE bridge read
  a feedback clock that started high as a rising edge and held DN on for the first reference
  period, driving vctrl below ground. Fix: the feedback phase starts low.

Second loop: ring and bias
--------------------------

- **Bias noise straight into the ring.** The undegenerated 20 nm copy of ``nbias`` put about
  380 nV/√Hz, referred to vctrl, on the starve node at 1 MHz (scratch ``.noise`` deck, tt). Fix:
  the ring's fixed starve current comes from a degenerated replica of ``pbias`` through a
  10 MOhm and 4 pF low-pass (4 kHz), with a lighter starve and a stronger tuning pair. The bias
  path now reads 21.6 nV/√Hz at 1 MHz (ring bench's ``.noise``, tt).
- **Slow filter node at start-up.** With a 40 uA replica and an 8-fin bypass the filter node took
  about 150 ns to settle. Fix: a 120 uA replica and a 24-fin bypass, 79 ns at ss.
- **Spread between ss and ff.** Five always-on fins beside the starve devices put ff's top band at
  9.39 GHz and N = 16 on band 63. Fix: three fins, 0.5 fF fixed load and a 10 kOhm pair.
- **Ring read fast.** Single-band runs read the second period after the kick, 1.5% fast on this
  ring, because the starve mirror had not settled. Fix: periods are read after 0.7 ns.
- **Single band read before td at ff.** With the tapered output buffer the ring bench's anchor
  check read 4.21% at ff (limit 0.5%): band 0's first rise after 0.7 ns fell 0.3 ps after ``td``,
  inside the first time step, and ngspice read it at 0.690 ns. Fix: the single-band runs read
  rises 2 to 4 after ``td``, and an edge read before ``td`` stops the run.
- **No operating point at the crossings.** The decks that load the ring with the divider
  (``pump_ring.sp`` and the ring bench's loaded sweep) failed Newton, gmin and source stepping at ff
  with 125 C and 0.665 V, and at ss with rscale 0.85 and cscale 0.90. Cause: at 125 C the divider's
  TSPC and latch nodes leak to near mid-rail with the clock held, and the matrix has no good
  starting point. Nodesets on ``nbias``, ``pbias`` and the ring's bias copy at their running levels
  let source stepping converge in some runs (20 to 35 CPU-seconds each) but not at band 12 of the
  pump bench or in the loaded sweep, and nodesets for a legal divider state did not help. Fix: the
  divider held by ``.ic`` in a legal state (N = 24, prescaler in 110, count at 2) for the operating
  point, with the bias nodesets; both decks then converge at tt, at the four crossings and, for the
  ring bench, at ss and ff. The pump bench's lock deck, which holds no ring, still falls back from
  ``reltol=1e-5`` to the default in some runs: 3 of 27 at tt, 8 of 31 at ss and −40 C, 4 of 34 at
  ff with high passives.
- **Ring bench over its ceiling.** It took 4.4 to 7.9 CPU-minutes a corner. Fix: each half of the
  codes runs in one transient, 2.5 to 3.0 CPU-minutes.
- **Start-up deck stalls.** The supply-ramp deck stopped with "timestep too small" near the end of
  the ramp. Only ``chgtol=1e-16`` with ``trtol=1`` ran at ss and ff, and it is costly.
- **Supply ripple in the settle check.** The ring's current through the 10 Ohm source ripples the
  bias nodes and failed the settle check. Fix: a 2 ns window average.
- **Shunt on the filter node.** The 1 GOhm ``rshunt`` pulls the 10 MOhm filter node about 6 mV low
  in decks that start released. Fix: ring decks hold the bypass closed, and the noise decks run
  without the shunt.
- **vmid set by the switches.** In preset the switches, not the resistors, set vmid, and larger
  resistors let the off-switch leakage move the released vmid by 10.9 mV at ss. Fix: 330 Ohm a side
  behind wider switches in preset, 20 kOhm a side released.

Controller
----------

- **Band output glitch at release.** The search-to-sequencer multiplexer switched its select and
  data on the same edge. Fix: the hand-over happens a cycle later, between equal values.
- **Writes lost after reset.** With the reset released through a synchroniser, the first N writes
  of four bench cases were lost. Fix: the bench waits two edges after reset.
- **Lost plant step.** A bus write followed by a read waited for a second falling edge, so one
  reference period passed without a plant step. The bench's own check of plant time against
  simulation time raised it. Fix: bus calls remember where they ended.
- **Stale-band case never searched.** The bench's first tt tuning curve reached 9.5% past its last
  point, so a band stored for a ring 10% slower still captured. Fix: the curve flattens toward the
  rails and the case runs at N = 24.
- **Slow plant.** ``RingTable.frequency`` cost 3.2 ms a reference period. The bench uses a scalar
  table with the same values, 1.15 ms.

Model and jitter
----------------

- **Phase margin wrapped.** The first phase margin took the principal angle, which wraps past
  −180° with the sampling delay. Fix: unwrapped phase.
- **Load latency read the same value three times.** ``td=`` took a vector name and the failed
  measures kept their old value. Fix: values passed explicitly, and the load edge checked against
  where it must fall.
- **One low ring point set a whole segment's gain.** Band 23 at tt gave 7.8 MHz. Fix: lock gain
  from a parabola through three points, as the ring bench reads it.
- **Kicks bunched at a few phases.** A guessed period sent the impulse-sensitivity kicks to about
  11 distinct phases. Fix: a short free run first, and a golden-ratio walk between kicks.
- **Linearity check on a steep slope.** The doubled kick read 1.15, then 2.04 times the single,
  because the pair landed on steep parts of the sensitivity. Fix: a separate run kicks at its peak.
- **Costly ``.noise``.** Every analysis redoes its operating point with gmin stepping. Fix: 16
  frozen points of the cycle, with the bias path read at four.
- **Frozen-cycle noise deck without an operating point at ff.** Once vmid's preset drivers gained
  their delay stages, one of the 16 frozen points of the ring's cycle failed gmin and source
  stepping at ff, and the model bench stopped (CI run at a057a93). Fix: a 100 GOhm shunt on every
  node of that deck, far above the 10 MOhm filter; every point then converges, in 18 CPU-s.
- **Noise deck without an operating point at ff, again.** On the N = 24 lock band at ff (band 18,
  four bank sections switched off), one frozen point failed every operating-point fallback with the
  100 GOhm shunt. Fix: 10 GOhm shunts; each point's noise moves by under 0.04 dB.
- **Load deck stalled at ff on the repaired divider.** Trap at reltol 3e-3 and gear both stalled at
  the first reloaded ``div_out`` edge. Fix: trap at 3e-3, then at 1e-3, then gear; ff pays for the
  stalled attempt.
- **Flicker weighting of the pump.** Weighting the pump's states by their share of the period is
  exact for white noise and an upper bound for flicker (about 8% on the pump term at tt).

Second loop: detector, pump and loop run
----------------------------------------

- **Detector with up and down both high (RV-1).** The TSPC reset loop had an operating point with
  no reset. Fix: the last reset-delay stage is a NAND with ``preset_b``, so ``preset`` holds both
  flip-flops in reset; the pump's codes no longer follow ``preset``, and its currents flow into the
  dump node, so the trimming loop stays at its lock state.
- **Steering skew (RV-4).** The 2-fin pass-gate path led the two-inverter path by about 5 ps, so
  the sink switches were both off at set and the down switch drew the sink node's missing charge
  from vctrl (net charge about −I × 7.6 ps). Fix: a 1-fin pass gate, skewed drivers that make
  before they break, 12-fin switches for the codes in use and half-size dummies. A scratch pump
  deck at code 21 read 0.13 ps (tt), 1.2 ps (ss) and 0.5 ps (ff) against about 6 and 7 ps before.
- **Offset read while the release settled.** The old bench's offset window read the filter while
  it still settled from the release (10.7 ps at tt, 25 ps at ss, where the settled values were 6.1
  and 6.9 ps). Fix: the bench releases only the detector and reads the net charge on both filter
  nodes.
- **Trimming loop railed on a mismatch seed.** Its range was 50 to 150% of the sink, and bias
  mismatch halved the down current (60 ps of offset). Fix: no fixed half in the sink reference, a
  40 uA tail, 0 to 200% of range.
- **Numerical noise in the net charge.** At the default ``reltol`` the net charge wandered by about
  25 aC (0.5 ps). Fix: ``reltol=1e-5`` in the lock runs and a bracketed search; a seed whose
  operating point fails there is rerun at the default and counted.
- **vctrl kicked 22 mV at release.** vmid's 215-fin n driver took ``preset`` directly while its
  300-fin p partner took it through a 2-fin inverter, so vmid rose to 0.73 V for a moment with the
  filter's switches still closed (pump bench, 20 to 23 mV at every corner). Fix: vmid's drivers
  release two and three stages after ``preset`` falls, once the filter's switches are open; the
  same pump bench reads 1.6 mV at tt.
- **Ring table read fast in the loop bench.** The first cycles after the operating point run 0.35%
  fast. Fix: the period is timed over rises 8 to 20.
- **Band quantization at a vmid start.** The band chosen for 6 GHz is up to 0.9% off at vmid, so a
  run released at vmid and 250 MHz made a slow pull-in rather than a phase step (19.5 ps at tt).
  Fix: the run's reference is the band's vmid frequency over 24 (247.8 MHz at tt), so vmid is the
  lock voltage and the start is a phase step alone.
- **Loop run too short to settle.** After a 184 ps step the loop creeps back with the filter zero's
  tail (R × C1 = 64 ns); the window still moves 6.8 ps at tt and the lock row misses (15.5 ps).
  Settling needs about 280 ns, about 34 CPU-minutes, over 30 a corner. Fix: the split form (see
  *Divider, buffer and split loop*).
- **Wall-clock limits inside the benches.** The loop bench gave its ring runs 300 s of wall time
  and its loop run 3600 s. Beside a CI run on the same machine, a ``make loop`` run stopped at the
  first of them, and on a 2-core machine the second could stop CI. Fix: no limit inside a bench;
  signoff's bench time-out bounds the whole run.
- **Model ring reading at ff.** Band 35 read 3.84 GHz at vmid − 80 mV against 4.6 GHz from its
  neighbours. Cause: the first rise fell 1.2 ps after ``td``, inside the first time step, and
  ngspice read it before ``td``. Fix: rises 2 to 4, and the bench fails if the two periods differ by
  more than 2%.

Divider, buffer and split loop
------------------------------

Figures here come from scratch decks and from ``signoff sim`` runs of single benches, schematic,
as each item says.

- **Counter clock skew doubled ``div_out`` (RV-6).** With the fanout route estimate the two
  counter clock phases carry about 3 fF each, and the old divider's ``div_out``, a NOR of two
  registers that switch on the same edge, dipped mid-pulse: the loop bench's ten-cycle count read
  divider intervals of 4 and 20 ring cycles at ``wire_div`` 2. Fix: ``div_out`` from one static
  flip-flop on the ring clock, one counter clock stage and a local inverted phase in each counter
  flip-flop. ``div_out`` now holds 98.5% or more of the supply while high, and the skew is 25.7 ps
  at ss with doubled wires (divider bench).
- **First reload loaded the wrong count at ss with doubled wires.** ``reload_first`` rose one ring
  cycle after ``load_frame``, and the program latches, the 1-fin gate computing M − 1 and the
  counters' select did not settle before the next counter edge: the counter loaded 7 for 3 at
  N = 16, and the first edge came 16 to 19 ring cycles late. Decoding prescaler state 000 with a
  NOR or a NAND of q1 and q2 lagged by most of a ring cycle and missed the divide-by-4 frame. Fix:
  ``load_frame`` taken at states where q2 is low, straight from ``q2_b`` and ``q2``; the program
  latches open on ``load_sync2``; M − 1 computed ahead from the latched program, so that
  ``reload_first`` switches only the last select. The first edge then lands N − 1 to N + 3 ring
  cycles after ``div_load`` at every N (ss, doubled wires, scratch deck). Open: the first whole
  period after a reload reads N + 1 at N = 18 and 23 there, as the forced divide-by-4 frame lets
  the A divide-by-5 cycles reach the terminal cycle (pending ``divider_first_period``).
- **Merged and conventional prescalers reach the same ceiling.** Both are limited by the
  divider's input buffer, whose clock swings only 0.04 to 0.62 V at 22.7 GHz (tt) and drops one
  edge in 15; above the ceiling the count grows by one a step. On the first divider, with a
  lighter clock net, the merged divide-by-5 reached 33.0 GHz against 29.5 GHz, and divide-by-4
  26.7 against 28.1. Open: pending ``ceiling_ratio``.
- **Bench judged the period that holds the initial state.** The start state has the swallow count
  spent, and N = 19 runs its last divide-by-5 in the terminal cycle, so that period read 18 at ss
  with doubled wires. Fix: each run starts from its own N's counter state (swallow count
  max(A − (M − 2), 0)) and counts the next whole period.
- **Time step collapsed at 1 GHz.** Every static counter flip-flop switches at one edge, and trap
  stalled there at 10 and 25 steps a cycle. Fix: 50 steps a cycle at 1 GHz and below, trtol 1
  first and gear last.
- **Ceiling passed at 25 steps a cycle.** The conventional prescaler divided right at 18.55 GHz
  with 25 steps and by 6 with 50 (ss). Fix: the ceiling bisection at 50 steps a cycle, from 8 to
  64 GHz; ff at −40 C divides right above 31 GHz, past the first bracket's top, and the bench fails
  rather than print a bracket end as a ceiling.
- **Last buffer stage too small (RV-10).** 56 to 64 fins gave 34.9 ps at the stub end at ss.
  Fix: 4, 24 and 144 p / 112 n fins; 21.5 ps at ss, and the stub now swings the whole supply where
  it reached 68% (short buffer deck).
- **Loop run too short to settle, mended.** The split form settles 280 ns with the ring and the
  divider as fitted stand-ins (a phase integrator on a parabola through three ring points, and a
  divided output with the measured delay and rise), the detector, pump, filter and bias as
  transistors, and ten reference cycles of the whole transistor loop for the count, the sign of
  the correction and the comparison with the model.
- **Stand-in edge rate moved the offset.** With a 20 ps ``div_out`` edge the settling run read
  about 10 ps more negative. Fix: the stand-in uses the measured rise, 4.4 to 6.2 ps.
- **Settling deck stopped at 10 ps steps.** The detector's reset met a singular matrix on the
  pump's shorted dummies. Fix: 6 ps steps, which move edges by under 0.7 ps against 4 ps.
- **Ring's load on vctrl.** With the ring running it reads 3.6 to 4.0 fF, against the 1.2 fF
  that the pump bench and the model take. The loop bench uses its measured value; in the model the
  difference is about 2% of C2 (180 fF), which moves the phase margin by well under a degree.
- **Program read only at a reload.** The repaired divider latches M and A at a ``div_load``
  reload, so a divider that never saw one counts its power-up program. Fix: the loop bench pulses
  ``div_load`` in ``preset``, as the controller does at release.
- **Search count cleared too late.** With the first divider edge about one reference period after
  the load, it raced the controller's clear of the search counter. Fix: the clear ends at the
  falling reference edge after the load (model and logic benches).

Schematics, controller flow and release
---------------------------------------

Figures here come from ``signoff sim`` runs of single benches on the schematic, and from the
controller's flow bench, as each item says.

- **Leaf cells unreadable.** The blocks were written by scripts that set every device in a grid
  joined only by net labels (301 transistors in one sheet for ``pll_div``). Fix: each block is
  drawn in xschem from small symbols, each drawn once and sized by instance parameters:
  ``inverter``, ``nand2``, ``nor2``, ``nand3``, ``nor3``, ``aoi22``, ``oai21``,
  ``transmission_gate``, ``latch``, ``flop_tspc``, ``flop_merged`` (the prescaler's TSPC
  flip-flop with its merged NOR), ``flop_static``, ``flop_reset`` (the detector's flip-flop),
  ``steering_bit`` (one pump current bit), ``ring_stage`` and ``bank_bit``. Devices and symbols
  are joined by wires, with supplies and bias rails by label. The scripts and the schematic writer
  are gone; the ``.sch`` files are the sources.
- **Two blocks sharing a symbol.** signoff joins every block's netlist into one deck, and the
  divider's wire loads scale with ``wire_div`` where the others' do not. Fix: the netlister names
  each child after its block (``pll_div_inverter``), scales a wire-scaled block's children too,
  and writes junction areas from a size parameter.
- **Crossing wires do not connect in xschem.** An output wire drawn across a drain wire left the
  drain open in a first NAND. Fix: every junction is a wire end.
- **Mismatch shared by every instance.** The pump bench appended one threshold offset to each
  device line of a subcircuit, so every instance of a symbol would have drawn the same offset.
  Fix: each child instance in a mismatch cell gets its own renamed copy, down every level, with
  its own draws; the count of draws equals the flattened cell's transistors (146). The draws'
  order changed, so the seeds' offsets changed (pump bench, tt: worst seed 20.2 ps before,
  15.5 ps after; spur −64.2 and −59.3 dBc).
- **A seed's operating point with no solution.** Under the new draws, seed 7's first lock run
  found no operating point at either tolerance; it converges with a 100 GOhm shunt, which the
  lock runs now try last.
- **First period one ring cycle long (mended).** At ss with doubled wires the output flip-flop
  sampled the three-input terminal decode (three 1-fin p-devices in series) as it crossed
  mid-rail, 1.26 ring cycles after q2 fell: in a divide-by-4 terminal cycle ``div_out`` rose a
  cycle late. Steady frames cancel the delay; when A = M − 2 the first frame after a reload ends
  in a divide-by-5 cycle and the next in a divide-by-4, so N = 18 and 23 read N + 1. Clamping A
  to M − 3, as first proposed, would by analysis move the error to N = 19. A first fix sampled
  q2 instead of q1 (18 and 23 right), but its gate sits in the 4/5 loop and cost 2.3% of ceiling
  with 38 ps of slack. Fix: a flip-flop on the counter clock holds "count at 2, no first reload",
  and the output gate reads it with q1 (28 transistors; 443 in the divider). Scratch deck at ss
  with doubled wires, 7.2 GHz: N = 18 reads 18, 18 and N = 23 reads 23, 23 (they read 19, 18 and
  24, 23); the held terminal settles 101 ps before its sampling edge. Divider bench at ss with
  doubled wires: no miscount, ceilings 11.07 / 10.55 GHz.
- **Controller setup miss at the slow corner.** The flow's first run missed setup by about
  100 ps after global routing: the lock monitor's window arithmetic runs from the falling-edge
  Gray synchroniser to the rising edge, half a reference period, and the platform's adder map
  built ripple chains of full adders. Fix: ABC gets a 2 ns target and the adder map is off;
  setup slack +0.617 ns (flow bench).
- **Routing cost.** Detailed routing on this kit costs 6 to 8 CPU-minutes an iteration, with
  pin access, and four iterations reach zero violations (598, 47, 7, 0). 40% and then 30%
  utilisation gave the same violations at a similar cost.

- **Load deck without an operating point at ss (mended).** With the terminal count held in a
  flip-flop, the model bench's divider load deck found no operating point at ss in the CI run at
  22fc3af (gmin and source stepping failed, every node nan): the flip-flop's nodesets, taken from
  the divider bench, fought the deck's fixed legal state. Fix: that flip-flop is left to the
  operating point; the deck then gives the CI run's latencies at tt and ff to the last digit and
  15.57 and 23.23 ring cycles at ss (scratch rerun of the CI deck), and the model bench at ss and at
  ss with low passives runs through (511c4a1).
- **Settling run stalled at ff on the scaled ring (mended).** In the CI run at 22fc3af the loop
  bench's settling run at ff stopped with the time step too small at 12.8 ns, at the reference
  driver's input behind its 200 Ohm source resistor; the same deck under gear stopped at 8.6 ns.
  Fix: 1 fF on that node (df7679b); trap runs through, and so does trap at trtol 1 without it.
  The ten-cycle transistor run at ff ran in CI.
- **Two sign-off runs at once.** The CI run and the release run, started together on 8 cores with
  crossing runs beside them, ran the divider bench past its 35-minute wall-time limit at
  ``wire_div`` 1; alone, the same bench takes 5.8 to 6.9 CPU-minutes.
- **Noise deck without an operating point at ss and −40 C (mended).** Frozen point 14 of 16
  (ring1 just fallen, ring3 at 0.19 V) failed every operating-point method, and the model bench
  stopped at that crossing. At every point the direct Newton step overflows to nan (the bank's
  plates and the ``high`` tie jump to 6e4 and 2e18 V) and gmin stepping then finds the point; here
  gmin stepping stalled at 9.7e-5 S and source stepping at 15.8% of the supply. The failure is
  numerical: 1 µV more on the held node, any nodeset, or ``noopiter`` converge, and over 64 points
  of the cycle gmin stepping failed at 2 with either start. Fix: the driver reruns a failed point,
  and the points after it, with the other start, and prints ``jitter_ring_rerun_points``; a point
  that fails both ways stops the bench (83e8f0b). ss reads 2.02 ps as before; ss at −40 C reads
  1.80 ps with one point rerun (model bench, one run each).
- **Settling run stopped at ff with high passives and doubled wires (mended).** At that crossing
  the settling run stopped with the time step too small at 24.5 ns, at the detector's reset right
  after a stand-in ``div_out`` edge (the node that the log names, vdd, is not the cause). The
  detector's nodes hold under 1 fC, so at ngspice's default chgtol of 1e-14 C trap's error check
  never acts on them, each edge falls in one or two 6 ps steps, and Newton sometimes fails there.
  1 fF on the stand-in's ``div_out`` took the old deck through with its figures unchanged; with
  chgtol 1e-16 (next item) the deck stopped again at 155 to 175 ns. Fix: trtol 1 beside chgtol
  1e-16, the pair of the start-up deck, and the 1 fF kept (30f44d0).
- **Static offset −5.5 ps at ff with high passives (bench, mended).** At wire_div 1 the settling
  run read a static offset of −5.48 ps against our row's ±3 ps, still creeping; run on to 1.2 µs,
  the same deck wandered to −1.6 ps at 760 ns and −2.3 ps at 1.1 µs. The pump's trim (dump −
  vctrl within 21 µV), nbias and pbias (within 1 µV) held still, and the shunt's 0.4 nA on vctrl
  is worth 0.08 ps. Cause: the same blind error check; started 14 ps out, the deck departed from a
  1 ps-step run by up to 2.2 ps, and with chgtol 1e-16 by under 0.45 ps. Fix: chgtol 1e-16 and trtol
  1 in the settling deck (7a2e0c1, 30f44d0); that crossing then reads −2.07 ps (bench run at
  7a2e0c1) and the standard ff corner −1.13 ps, which read −2.24 ps. The settling run costs about
  2 CPU-minutes more a run (4.5 to 5.2 against 3.0, on a loaded machine).
- **Reference edge against divider edge (open, within the rows).** The bench's reference driver
  gives a 1.7 ps edge at ff and the stand-in's ``div_out`` 4.6 ps; the bench reads both at half
  the supply, while the detector's flip-flop triggers lower on its n-device. That skew accounts for
  about −1 to −1.4 ps of the loop's static offset at ff: given ``div_out``'s edge, the reference
  reads +0.04 ps in the same deck, near the pump bench's +0.34 ps, whose inputs come through
  equal drivers. It is why the loop bench reads more negative than the pump bench at every
  corner. Not mended; every row is met with it.
- **Whole transistor loop past the loop bench's time-out.** ``make loop-whole`` ran the loop bench
  with its whole form, whose 56 to 62 CPU-minutes a run exceed the bench's 50-minute limit. Fix:
  the whole form is a bench of its own, ``loop_whole``, with a 100-minute limit, which no row reads
  and so CI does not run.

Equality of the redrawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each redrawn block's netlist (``build/cells/NAME.sp``, wire, route and junction estimates
included) was compared with the one built from the scripts at 98cb608. Both are read by ngspice
with the kit's TT models and expanded flat (``listing e``, so that symbol parameters are
evaluated); netgen's ``lvs`` then compares the flat lists: topology, fins and length of every
transistor, and the value of every capacitor and resistor. The script for this lived outside the
project and was run once a cell; it is not kept, since the scripts it compared against are gone.
A changed fin count and a changed wire load, planted in copies, each read as different.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors, capacitors, resistors
     - netgen
   * - ``pll_div`` (``wire_div`` 1 and 2)
     - 415, 212, 0
     - Circuits match uniquely
   * - ``pll_vco``
     - 52, 60, 5
     - Circuits match uniquely
   * - ``pll_bias``
     - 20, 11, 6
     - Circuits match uniquely
   * - ``pll_pfd``
     - 58, 25, 0
     - Circuits match uniquely
   * - ``pll_cp``
     - 62, 32, 0
     - Circuits match uniquely
   * - ``pll_lf``
     - 6, 4, 1
     - Circuits match uniquely
   * - ``pll_outbuf``
     - 6, 2, 0
     - Circuits match uniquely

The first-period fix came after the comparison, and adds 28 transistors to ``pll_div``. Each
bench was then rerun at tt on the redrawn cells (schematic): the ring, model and loop benches
gave the figures of the CI run at c82f208 to the fourth digit or better; the divider bench gave
its ceilings, skew and latency within a bisection step; the pump bench gave the same nominal
figures, and new mismatch figures from the new order of draws.

Pump offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

Traced on scratch decks at tt (schematic, first cut of the pump, before the redraw): each of the
146 devices of the detector, pump, filter and bias moved by +1 sigma alone, the first period's
net charge read at the nominal offset and divided by the charge's slope in skew.

.. list-table::
   :header-rows: 1

   * - Group
     - ps per sigma (root sum of squares)
   * - Detector, late side / early side
     - 5.13 / 5.06
   * - Balance loop (pair, tail, mirror, sink diode)
     - 3.86
   * - Bias (``pbias`` diode and its feed)
     - 3.50
   * - Sink bits / steering switches / source bits
     - 1.50 / 1.12 / 1.08
   * - All
     - 9.15

- **Balance loop too weak.** Its gain is about 3: the pair's current feeds a sink diode at
  2.5 uA a fin, so the gain is (gm/I) × I_sink/2 × R at dump whatever the fins, and about a
  quarter of any source/sink mismatch reaches vctrl. The largest single devices are the
  detector's 1-fin eval keepers (±3 ps) and its 2-fin output inverters (±2.7 ps).
- **Three attempts** (pump bench, tt, ten seeds, code 18; spread is the seeds' rms about the
  nominal):

  .. list-table::
     :header-rows: 1

     * - Design
       - Nominal
       - Worst seed
       - Spread
       - Spur
     * - First cut
       - 0.40 ps
       - 20.17 ps
       - 10.2 ps
       - −64.2 dBc
     * - 1: detector stages, keepers and pass gate at four times
       - 2.58 ps
       - 21.73 ps
       - 9.2 ps
       - −66.3 dBc
     * - 2: 1, and the balance pair drives the sink gate (sink diode removed)
       - 3.24 ps
       - 8.73 ps
       - 4.6 ps
       - −63.6 dBc
     * - 3: 2, pair and mirror at 32 fins, pass gate 2 and loop inverter 6 fins
       - 1.09 ps
       - 10.92 ps
       - 4.6 ps
       - −62.7 dBc

  Attempt 3 at ss reads 13.8 ps worst and at ff 10.8 ps, with the detector's reset pulse down to
  37 to 39 ps at ff, under its 40 ps floor, and the spur at −54.9 dBc. What is left after
  attempt 2 is spread over the detector's flip-flops, the balance pair and the steering switches at
  1 to 2 ps per sigma each, and the bias reference's level, which moves the offset more than
  linearly (not traced further).
- **Not carried.** None of the three reaches the architecture's 3 ps on the worst seed, and
  attempts 2 and 3 change the pump's balance loop, which the loop, model and crossing runs have
  not seen. The pump stays as it was; pending ``offset_mismatch`` holds the best figure (8.73 ps,
  attempt 2, tt). The sizes of attempt 3 and the reset chain's missing stage are the next step.

Ring noise
~~~~~~~~~~

Model bench runs (schematic; jitter is an estimate from simulated sensitivities and device noise),
N = 24, on the ring scaled in the old device lists and then carried onto the drawn ring; the
carried ring was shown equal to the scaled one in netgen.

- **Ring over its jitter share.** The ring and its bias path gave 2.5 to 3.5 ps against the
  architecture's 2 ps share (3.63 ps in all at ss). The noise that sets the jitter lies from 1 to
  30 MHz, where both the ring's and the bias path's noise are white, so current is the lever and
  longer devices would not help. Fix: every device of the ring core and the starve mirror chain,
  and the bank capacitors, at four times their fins and capacitance (k = 4); the replica, the
  filter, its bypass and the buffer stay. Frequencies move by a few per cent (only the wire
  estimates and the buffer's input stay fixed). Jitter 2.02, 1.65 and 1.39 ps at ss, tt and ff
  (k = 2 gave 2.67 ps at ss); ring power 1.04, 1.39 and 1.91 mW in the ring bench; every ring and
  model row stays met; the ring's vctrl load grows to about 4.8 fF, which the pump and model
  benches now take.
- **Release deck without an operating point at ff.** With the ring at k = 4 the open-filter
  operating point failed gmin and source stepping. Fix: the ring bench's nodesets on the bias
  nodes.
- **Bias path above the ring at low offsets (open).** The filter's noise is a voltage on
  ``bias_ring``, so it gives the same fractional starve current at any k while the ring's own
  falls as 1/k: the excess at 10 kHz grew from +11.0 to +16.0 dB at ss (+17.0 tt, +18.9 ff).
  Below 1 MHz the filter resistor (55%) and the off bypass (29%) dominate; from 1 to 10 MHz the
  mirror diodes (70 to 80%) and the fixed copy. Attempts at ss: C1 at 16 pF with the bypass four
  times fails the bias start-up (``bias_ring`` at 0.37 V after the 100 ns wait); R2 at 40 MOhm
  gives +12.0 dB; R2 at 40 MOhm with the mirror diodes at l = 80n gives +11.0 dB, below the ring
  from 126 kHz, with a mirror ratio that moves about 6% over corners. None is carried. At 10 kHz
  the pump lies 29 dB above the bias path, so the excess costs no jitter.

CPU time
~~~~~~~~

CPU minutes from each bench's ``cpu_minutes``, schematic runs as named.

- **CI at 258.3 CPU-minutes with the modes (CI run at 1a309b4, alone; open).** Against 214.5 the
  round before (beside other runs). The loop bench rose to 22.1 to 27.0 a run: its ten-cycle run,
  the whole transistor loop, took 8.8 to 10.2 against 4.3 to 5.4, with the post-divider's ÷1
  path (four clock inverters, two static flip-flops and two NANDs) switching at the ring's rate.
  The model bench rose to 10.5 to 15.9 with the wake deck from ``pd`` and the supply-ramp deck on
  the power-down cells (3 to 5 minutes of wall time each at ff). Not yet tried: a one-latch clock
  gate on the ÷1 synchroniser, so that it is clocked only while a change is pending, and one
  deck for the supply ramp and the wake.
- **The same code at half the CPU (CI runs at 0dac085 and a732f7d, alone).** 132.4 and 125.8
  CPU-minutes against 258.3 and 292.3 at 1a309b4 and 16783a2, with no bench code changed; every
  bench read about half, within its ceiling. The machine's speed, not the design: ``ci_cpu`` and
  ``bench_cpu`` stay open at the slow end.
- **Divider bench, 10 to 21 a setting (CI run at c82f208).** Fix: the prescaler ceilings moved to
  a bench of their own, so the divider fault reruns only the division runs; one clock inverter in
  the bench driver, 50 ps reload edges and 1 fF behind the detector stand-in (trap stalled at ff
  on the driver at ``div_out`` edges), KLU, reload runs of 2N + 6 cycles and one settling cycle,
  the power read in the N = 24 run at 7.2 GHz. 5.8 to 8.4 a setting after (runs alone and the CI
  run at 22fc3af). Fewer steps a cycle and a looser reltol did not lower the step count.
- **Divider bench, 6.3 to 7.8 a setting (CI run at 9451d62), over the architecture's 6.** The
  nine 7.2 GHz runs took about half, the two 1 GHz runs a quarter, the ring runs a sixth
  (``signoff sim`` at a078259, tt and ss with doubled wires). CPU follows the Newton iterations, as
  the devices' evaluation is nine tenths of a run. The counts below are ngspice's for one of the
  bench's decks rerun on its own, ``ngspice -b`` in a copy of its run folder from ``signoff sim``
  at a078259 (7.2 GHz N = 17, 1 GHz N = 16 or 19, ring N = 24; ss with doubled wires unless
  named), and edges are compared with the same deck at a078259's settings. Kept:

  - The clock's trapezoid from a B source, with time-step breaks only at the ramps' ends, from a
    PWL source that drives nothing. ngspice restarts the step at a tenth after every break, and
    the pulse source broke it at all four corners. 2965 to 2627 iterations at 7.2 GHz (3532 to
    2919 at ff); clk edges 0.25 and 0.37 ps earlier, the same at every edge, ``div_out`` and the
    counter clock within 0.24 ps. At ff clk moves up to 0.95 ps, towards a run at 100 steps a
    cycle and reltol 1e-3, from which a078259's settings stand 0.9 ps there. One run in 18 at ff
    stalled with it (N = 20, ``wire_div`` 1) and reruns with the pulse source.
  - vntol 1 mV (default 1 uV) in the whole-divider and ring runs: 2627 to 2372 with the marks
    (2965 to 2772 alone), edges within 0.05 ps; ring 5101 to 4497, 0.015% faster.
  - Only the written vectors saved: the same time points, 44 to 25 MB at 1 GHz, 1 to 7% less CPU.
  - At 1 GHz, 15 steps a cycle at trtol 1 in place of 50: 8855 to 7523 with vntol (10691 to 9036
    at tt, N = 19), edges within 0.3 ps at every corner with doubled wires and at ff without. The
    three or four cycles before the first ``div_out`` edge run at 7.2 GHz, and no settling cycle
    follows the counted edge: 7523 to 6436, ``div_out`` and counter clock edges within 0.3 ps of
    the clock edge before them.
  - Ring runs sized at 7.0 GHz, the next at the frequency that the first read, in place of
    6.0 GHz: 9.3 ns of runs to 7.6 at ss, 7.1 at tt, 6.7 at ff.
  - Runs without a reload a cycle shorter except N = 19, and reload runs with room for a first
    edge N + 2 cycles after the pulse in place of N + 4 (it came N − 1.1 to N − 0.1 cycles late):
    294 to 283 cycles at 7.2 GHz.

  The bench at a078259 and the new one side by side on a shared 8-core machine, other runs beside
  them, 17 to 26% less: tt 4.97 to 3.68 CPU-minutes (7.2 GHz 2.69 to 2.03, 1 GHz 1.13 to 0.98,
  ring 0.99 to 0.51), ss 4.64 to 3.85, ss with doubled wires 3.58 to 2.91, ff with doubled wires
  4.59 to 3.66, ff 6.38 to 5.28 with the stalled run (load 12). The six settings at d2386a0, two at
  a time there (load 9 to 12): tt 4.93 and 4.75, ss 4.08 and 3.96, ff 4.72 (the stalled run) and
  4.28; 3.0 to 3.9 at 07c0676, less loaded. Every figure as before within 0.2 ps, 0.01 cycles or
  0.22%; the ring's frequency reads up to 0.14% higher (ff), over a window that now ends nearer
  the counted period, and ``div_out``'s lowest level while high moves by −1.2 to +0.4 points
  (below). Not kept:

  - The B source without marks: 2220 iterations, but clk 0.59 ps late at every fall (1.2 ps at ff),
    and at 1 GHz it stalls at the first edge. Marks at the ramps' starts or middles: 0.6 to 1.3 ps.
    The B source at trtol 1 to 3: more iterations, or 0.6 to 1.4 ps.
  - 20 or 22 steps a cycle at 7.2 GHz: 8% fewer iterations with ``div_out`` 0.73 ps, or 1% fewer.
  - At 1 GHz, trap at the default trtol stalls (tt, doubled wires), trtol 2 or 3 or gear at reltol
    3e-3 take 27 to 29% off but move counter clock edges 1.0 to 2.2 ps, and 10 steps a cycle stall.
  - reltol 5e-3, abstol 1e-10, and the operating point's noopiter, gminfactor, gminsteps and gmin
    (the operating point is 160 of about 3000 iterations a run): no gain, or another path to it.
  - Ring step 5 ps: 14% fewer iterations, the ring 0.2% slower, a coarser check.
  - A later counter state, which would save three cycles a run without a reload: the counters'
    clock is high there, so every flip-flop's master would need setting too. Not tried.

  ``div_out``'s lowest level while high is mostly the integration's: a pause in the rise, read as
  a dip, 95.6% at ff and 97.5% at ss with doubled wires (7.2 GHz, a078259's settings) where the
  100-step reference rises straight to 99.6% at both; after the cut 96.0% and 97.5%, and 96.7%
  at tt where it read 97.9%.
- **Stall retry voided the rows.** The bench told a stalled run's retry on stderr in ngspice's
  words, "Timestep too small", and signoff read the output as a simulator error: all three
  division rows unmeasured (ff, ``wire_div`` 1, 07c0676 and 19c3c93), as at a078259 on any stall.
  Fix: the bench tells the collapse in its own words, and the stalled attempt's log keeps
  ngspice's. The prescaler bench shares the retry.
- **Model bench, 8 to 13 a corner.** Start-up 2.9, ring table 2.6, jitter estimate 2.0, load deck
  1.2 at tt. The start-up run at reltol 3e-3 saves a third at tt but stalls at ff at the ramp's
  end; options changed between stop and resume do not reach the resumed run; a coarser load deck
  saves nothing; a coarser pump current deck moves the up-down difference by a fifth. None kept.
- **Loop bench, 17 to 23 a run.** Block runs go to the 100 MOhm shunt once one has needed it, and
  the pump is read in one run at the lock voltage: the ss block runs fell from 9.8 to 7.5. The
  settling deck's chgtol 1e-16 and trtol 1, which the ff, high-passive crossing needed, add about
  1.5 a run (settling run 4.1 to 4.6, CI run at 9451d62).
- **Flow, 27 a run.** Pin access and detailed routing take 18 to 20 of them on this kit; a looser
  floorplan gave the same first routing iteration at about the same cost.
- **The whole CI run**, 262 CPU-minutes at 22fc3af against about 200, beside a second sign-off run;
  211 in the review's clean-clone run at d9baebb; 257 at 9451d62, alone on 8 cores, where every
  bench read 10 to 35% above its d9baebb figure on the same cells. Over budget by the loop bench
  (four runs), the divider bench (six) and the model bench with its fault chiefly; pending
  ``ci_cpu`` and ``bench_cpu``.
- **Divider fault on the divider bench.** It reran the divider bench at three corners, about 17
  CPU-minutes. Fix: it is aimed at the prescaler bench's row prescaler_ceiling, which the faulty
  prescaler fails at under half the cost (2.6 CPU-minutes at tt, scratch run of the patched
  cells: it divides wrong in ÷4 at the bracket's bottom and prints no ceiling).

Lock on phase and the model's inputs
------------------------------------

Model bench runs at f1fd09e (schematic; ``signoff sim signoff/lomswallowpll.toml model --corner
C``, beside other benches on the same machine), and hand runs of its decks and of the model on its
blocks. Jitter is an estimate from simulated sensitivities and device noise.

- **The ring's control input was the first ring's.** The model, pump and jitter benches loaded
  vctrl with 4.8 fF (four times the first starve pair), while the ring at four times its sizes
  presents 15.86, 15.40 and 16.41 fF at tt, ss and ff. Fix: one shared reading
  (``lomswallowpll.ring_input``, a 5 mV sine at 500 MHz with the ring running, 4 to 7 CPU-s), taken
  once a bench run and used for C2, the offset search's and preset deck's vctrl load and the jitter
  estimate. C2 goes from 185.0 to 196.0 fF at tt and C1/C2 to 40.8, 41.2 and 40.3 at tt, ss and ff,
  just over the architecture's 40; the phase margin falls by 0.2° at every corner (ff 58.6°, was
  58.8°). The loop bench's own fit reads 15.6, 15.4 and 12.9 fF: it resamples one period at 200
  points, which aliases the ring's own current onto the reading. On one tt record the resampled
  reading moved from 15.4 to 17.1 fF with the position of its periods and read up to 1.2 fF with no
  sine at all, where the windowed integral on the run's own steps reads 0.000 fF with no sine and
  15.85 to 15.86 fF at 250 MHz, 500 MHz and 1 GHz and at bands 10, 20 and 34. The loop bench keeps
  its own reading.
- **Preset time constant.** The model carried 3.5 ns; the pump's preset deck in the model bench
  reads 3.75, 5.47 and 2.49 ns at tt, ss and ff, and the plant now uses it.
- **Load latency is a property of the prescaler's state.** The divider bench reads 22.97 ring
  cycles at N = 24 and the model bench read 25.10 (tt). The reload waits for a frame at a prescaler
  state, so a load one ring cycle later reads one cycle less, through one prescaler cycle: the
  model's load deck with its second reload 1, 2, 3 and 4 cycles later read 24.10, 23.10, 26.10 and
  25.10 (hand runs, tt). The two benches load at different states (the divider bench from its
  initial counter state at 7.2 GHz, the model's deck after a reload at N = 16 at 6 GHz), and both
  readings lie in that 4-cycle range. The model's deck now makes one reload at N = 24 (25.44 at tt,
  23.56 at ss, 25.35 at ff) and carries its excess at every N. At tt that reading is the top of its
  range (24.44, 23.44 and 22.44 with the load 1, 2 and 3 cycles later); with L moved by -3 to +3
  cycles on the tt blocks the model's figures stay met: cold lock 0.90 to 0.96 us, relock 204 to
  256 ns, locked after power-up 0.98 to 1.04 us, after an N change 284 to 340 ns, and the coarse
  search changes one band only at +3.
- **Coarse first decisions.** Four decisions of 10 edges and three of 32 take the search from 238
  to 150 periods. Each N's band is the band of a search with every decision at 32 edges at tt, ss
  and ff, and with the latency moved by -3 to +1 cycles; one band moves by a code at +2 at ff and
  at +3 at tt, where four decisions of 8 already move one at +1 at ff (model on the model bench's
  blocks); three decisions of 8 would leave ss at 1.05 us. Cold lock 0.93, 0.98 and 0.88 us at tt,
  ss and ff, within the 1 us stretch row; the searched band's largest error at vmid is 0.92, 1.58
  and 0.80%.
- **The provisional window at ff cannot hold the 4-sigma reading.** W is 45 ps at ff, under the
  reading's four standard deviations (48 ps), so neither sign ever reads in the window once the
  loop has settled and ``locked`` never asserts: rows locked_start and locked_relock fail at ff
  (lower bounds 2.52 us and 1.2 us). With sigma 10 ps at ff the model reads 0.99 us and 288 ns,
  with 11 ps 1.09 us and 388 ns. Fix: the table from the pump bench's window runs at 895644b
  (W 54.8 ps at ff, reading -4.23 ± 9.50 ps); the model bench at ff then reads 0.97 us and 272 ns
  (schematic, run of the merged tree before the CI run).
- **Detector noise deck.** All 20 stages in one deck took 175 CPU-s: every analysis redoes its
  operating point with gmin stepping, since devices whose terminals all sit on held nodes leave
  singular internal nodes. Fix: one run a stage, 17 CPU-s at tt, the same figure to 0.02%. The
  first table read 137 to 191 fF on the flip-flops' internal nodes: the next stage, held at its
  trip point by the node under test, multiplied the load by its gain. Fix: the next stage's output
  held at its level before the edge (0.4 to 2.5 fF). The detector adds 0.30, 0.48 and 0.22 ps at
  tt, ss and ff; its two evaluate stages and the reset's own pull-down of each flip-flop, fighting
  their keepers with 11 to 38 uA, give most of it.
- **A sweep that starts late needs no band 0.** The plant started at band 0, which the shorter
  sweep no longer reads, so the bench read it and ran the model twice. Fix: the plant starts at the
  reset band, 32, as the controller does.
- **Paying for the new runs.** The ring input (3 to 5 CPU-s), the preset (6 to 7) and the detector
  (14 to 18) are paid by one reload in the load deck instead of two (41 to 24 CPU-s at tt, 65 to 25
  at ff, where trap at 3e-3 no longer stalls), a sweep from two bands before the top target (54 to
  46 at tt, 93 to 61 at ff) and the steering shares from the offset search's last lock run instead
  of the detector pulse deck (11 at tt); each deck run again alone from the bench's folders. The
  bench took 6.1, 6.0 and 7.1 CPU-minutes at tt, ss and ff (model bench at f1fd09e, beside other
  benches), against 9.8, 8.2 and 12.9 in the CI run at 9451d62.

Lock window
-----------

Figures here come from the pump bench (``signoff sim signoff/lomswallowpll.toml pump --corner C
-j 1``) at 895644b, schematic, one run a corner, and from scratch decks of the detector alone (the
bench's window deck run by hand on the cells named), as each item says.

The detector's ``early`` and ``late`` nodes each drive a 1-fin inverter. A NAND of the two gives
their OR, which rises with the earlier pulse, and a NOR their AND, which rises with the later one
and clocks two flip-flops. The OR goes through a delay of W (four inverters at l = 60 nm) to the
first flip-flop and through two more (l = 135 nm) to the second. At the later pulse's rise the
delayed OR is still low when the error is under W and already high otherwise, since it stays high
for the error plus the reset pulse: the reset pulse cancels. A cycle in which one pulse is missing
has no AND, so both flip-flops hold, and ``preset`` clears both to 0 (outside). The flip-flops
(``flop_clear``) are static master-slave ones with the clear as a NOR in the slave's loop and an
inverter between master and slave. Each output settles to a rail within 1.1 ns of the later rise
in every cycle of the window runs, near the edge too (the deck fails a level between 10 and 90% of
the supply), and the controller samples it 2 ns after that edge through two flip-flops. 66
devices.

- **Slave held by a weak keeper (first cut).** A dynamic master and a slave held by a long 1-fin
  inverter read inside at every error at ss (detector-alone deck at ss): the master's 1-fin
  inverter, through the slave's pass gate, pulled the slave only to 0.27 V against the keeper.
  Fix: the slave is held through a clocked feedback gate, off while it takes the master, and the
  clear is a NOR in its loop, so nothing fights.
- **A reading near the edge followed the last one.** With the clocked slave the edge moved by
  about 2 ps with the previous cycle's reading at ss (an error of 106 ps read inside after an
  inside cycle and outside after an outside one; detector-alone deck at ss), a static master
  (feedback gate while the clock is high) did not change it: the slave's old level reached the
  master's loop through the slave's pass gate when it opened. Fix: an inverter between master and
  slave; the band fell to about 0.5 ps at ss and ff (same deck, on a line of four stages at
  l = 80 nm).
- **Long stages lost W when cold.** Three stages at l = 100 nm gave W of 105 ps at ss and 83 ps at
  ss, −40 C (detector-alone deck), a fall of 21% where the reset pulse falls 14% (97.9 to 84.1 ps)
  and the reading's spread 8% (pump bench): the long devices' delay follows temperature more than
  the detector's short ones. Fix: four stages at l = 60 nm, which fall 18% (108.8 to 89.0 ps, pump
  bench).
- **W sized from the ten seeds at ff and at ss, −40 C.** Those two have the least margin (12.5 and
  25.3 ps, below); W at ss comes out at 109 ps, since the gate delay grows about 2.0 times from ff
  to ss while the spread of the reading grows 1.7 times.
- **First cycle after preset's release.** It reads about 3 ps less slack at the flip-flop than
  the later ones at tt (detector-alone deck). Fix: each window run starts with a cycle at no error
  and drops it; the lock runs read their second period.
- **Window deck stopped at ss, −40 C.** With steps up to 10 ps the deck stopped with the time step
  too small at the reference driver's edge. Fix: 5 ps steps, with chgtol 1e-16 so that trap's error
  check acts on the window's nodes (each slack within 0.9 ps of the other fixes tried: 5 ps
  steps alone, trtol 1, gear).
- **Delay line read at the flip-flop's input.** The line's delay read to its last node grew with
  the pulse difference (58 ps at the nominal lock point, 66 ps at a seed 38 ps out; pump bench at
  tt before 895644b), since the flip-flop's master gate loads that node until the clock closes it.
  A reading corrected by that delay would have moved large readings toward zero. Fix: each lock run's slack is compared
  with the nominal detector's slack at the same pulse difference, in one window run after the
  seeds (below).
- **Drawing the window in netlist order redrew the pump.** The draws run depth first through the
  cells, so 66 more devices in ``pll_pfd`` moved every later draw of ``pll_cp``, ``pll_lf`` and
  ``pll_bias``. The ten seeds then spread wider at tt (pulse difference 20 ps rms, reading bound
  79 ps against W of 77 ps) and narrower at ss (15 ps rms, bound 61 ps against 109 ps), and seed 1
  had no operating point at ff by any method the bench tries, nor with the window's nodes set
  (pump bench at tt, ss and ff with the window drawn in netlist order, before 895644b). Fix: the
  window's devices draw from a second stream of each seed, so the pump keeps the draws that every
  released pump figure came from. Ten seeds estimate a spread to about ±25% (one standard
  deviation), so the two draws differ by about two of those at tt. On the other draw the tt row
  would have failed by 2.6 ps; W is not widened for it (open).
- **A mismatch seed's lock run stopped at the first edge at ff.** With the window the time step
  became too small at the reference driver's edge in one run of seed 6 (pump bench at ff); the
  same run at chgtol 1e-16, at 4 ps steps or at trtol 1 runs through. Fix: a lock run that stops
  so is repeated at chgtol 1e-16, and the rest of its search runs so at once
  (``offset_careful_runs``: 3 runs at ff, none at tt, ss and ss, −40 C).
- **CPU.** The window added about 30% to each lock run (one lock deck run four times each way,
  8.6 against 6.6 CPU-seconds) and 35 to 40 CPU-seconds of window runs a corner, over the
  architecture's 1 CPU-minute a corner for it. Fix: the ring gain at N = 24 alone while every N
  shares one pump code (four ring runs fewer, 74 at tt and 78 CPU-seconds at ff), and the lock
  deck's six code lines set by sources, not drivers (7.4 against 9.4 CPU-seconds a lock run at tt,
  the same figures to every printed digit). The whole bench then took 5.64 CPU-minutes at tt and
  6.80 at ff, against 6.33 and 7.45 for the bench at e7a5aa2 run just after on the same loaded
  machine.
- **Load on the detector.** Each tap is a 1-fin inverter, two gate fins on each of ``early`` and
  ``late`` beside the ten there. Against the release runs at ded8c16 the reset pulse grew 2.4, 4.1
  and 1.7 ps (66.4 to 68.8 ps at tt, 93.8 to 97.9 at ss, 48.8 to 50.5 at ff), the nominal offset
  moved +0.39, +0.22 and +0.41 ps (0.40 to 0.80 ps at tt), the worst seed by −0.7, −1.1 and 0.0 ps
  and the spur by +0.3, +1.0 and −1.2 dB. The loop bench at tt (split form, ``signoff sim ...
  loop --corner tt -j 1`` at 895644b) met every loop row: static offset −0.70 ps and −1.22 ps with
  doubled wires (−1.06 and −1.61 ps in the CI run at 9451d62), lock error 0.76 and 1.30 ps, model
  against transistors 2.8%, 17.3 and 19.3 CPU-minutes. It was not run at ss and ff.

Reading
~~~~~~~

Each seed's lock run is the run that its offset search kept, 0.5 ps or less from the null. In
its second period the bench reads the pulse difference at the window's inputs (the taps' outputs,
late less early) and the slack at the first flip-flop (the delayed OR's rise after the clock's,
both at half the supply). A run of the nominal detector alone then takes one cycle at each lock
run's pulse difference. The reading is the pulse difference moved by the window's own shift: the
lock run's slack less the nominal detector's at that pulse difference, less the same for the
nominal lock run (the pump and the 4 ns period of the lock run against the deck's gate loads and
1.2 ns), divided by the slack's slope at that sign's edge (0.99 and 0.96 at tt in a scratch run of
the same decks) and taken toward the edge when the slack is short. So the taps', gates' and delay line's mismatch all count; the
flip-flops' own setup does not (one 1-fin pass gate and inverter each). W is the input error at
which ``lock_window`` turns outside on nominal devices, by bisection of the detector alone to
0.5 ps, each sign, starting from 1.0 to 1.3 reset pulses; ``window_ps`` is the smaller.

Pump bench at 895644b, schematic, ten seeds (+: the feedback late, up leads):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, −40 C
   * - W, up leads / down leads (ps)
     - 76.7 / 78.9
     - 108.8 / 111.4
     - 54.8 / 57.0
     - 89.0 / 91.5
   * - Reading mean, standard deviation (ps)
     - −3.58, 11.63
     - −4.21, 16.31
     - −4.23, 9.50
     - −3.71, 15.01
   * - Bound, mean + 4 sigma (ps)
     - 50.1
     - 69.4
     - 42.2
     - 63.7
   * - Margin, W less the bound (ps)
     - 26.6
     - 39.4
     - 12.5
     - 25.3
   * - Misreads (2 W inside, W / 2 outside, wide outside at W, wide inside at 3 W)
     - 0
     - 0
     - 0
     - 0
   * - Pulse difference mean, standard deviation (ps)
     - −5.02, 11.95
     - −6.18, 17.19
     - −5.00, 9.76
     - −5.65, 16.27
   * - Window's own shift, standard deviation (ps)
     - 3.81
     - 5.79
     - 2.38
     - 5.39
   * - Worst reading (ps)
     - −22.3
     - −28.2
     - −20.7
     - −27.7
   * - Seeds reading outside at lock
     - 0
     - 0
     - 0
     - 0
   * - Reset pulse (ps)
     - 68.8
     - 97.9
     - 50.5
     - 84.1
   * - Window runs (bisection and reference)
     - 4
     - 5
     - 4
     - 5
   * - CPU-minutes, whole bench
     - 5.64
     - 5.96
     - 6.80
     - 6.10

``lock_window_wide`` reads inside at W and outside at 3 W at every corner; it turns outside at
157.5 ps at tt and 110.3 ps at ff, 2.05 and 2.01 W (up leading; scratch bisections with the bench's
window deck on the cells of 895644b). The controller's R > 2 W / 12 ps
needs R ≥ 19 for the widest W (111.4 ps at ss, down leading).

Loop bench at any N
-------------------

Figures here come from ``signoff sim`` runs of the loop bench on the schematic, as each item names
them, and from scratch decks cut from those runs' folders. The runs were made beside 8 to 12 other
simulations on the 8-core machine, so their CPU reads high.

- **Ring table out of interval at N = 16 (RV-25, mended).** The loop bench fixed N at 24 and sized
  its ring runs for 6 GHz, 20 rises in a 4.2 ns table run: at N = 16 (4 GHz) the 20th rise never
  came, ngspice's measure failed and the bench stopped (ff, band 53). Fix: N is the configuration's
  variable ``divisor``, passed into both loop benches' commands (CI keeps 24), and every run is
  sized from the frequency. A ring run lasts 15% over the 21st rise at the frequency expected, and
  twice as long while it falls short; a search trial runs for 20 rises at 0.8 of the target, and
  one with fewer is slower than the target, which is all the search needs of it. The fit, first
  edge, ten-cycle, settling (70 reference cycles) and whole (100) runs are sized in reference
  periods. The bench counts the rises in the waveform, so a short run reads as short, not as a
  failed measure.
- **Whole form past its time-out.** A whole run took 56 to 62 CPU-minutes at N = 24 against the
  bench's 50-minute limit. Fix: ``loop_whole`` has a limit of its own, 120 minutes of wall time;
  the N = 16 run at ss took 51.7 CPU-minutes and 52 minutes (``make loop-whole CORNER=ss
  DIVISOR=16`` at abbfda7), where it read 0.81 ps of lock error and −0.77 ps of static offset
  against 13.3 and +13.2 ps with the shunt on its filters.
- **Convergence shunt on the ring's bias filter (RV-33, mended).** ``rshunt`` adds its conductance
  to every node, the transistors' internal source and drain nodes behind their contact
  resistance too, so a net carries one shunt and one more for each source or drain on it. The
  bias filter's net carried three with the nmos bypass beside the pmos: with the bypass open, an
  operating point put the node 16.7 mV below the replica at tt (11.2 mV with the pmos alone),
  against 0.03 mV from the node's own leakage (scratch decks of ring and bias), and a long run
  tracked a ring drifting toward that. Fix: the loop deck holds a resistor of minus the shunt over
  the net's count of nodes; the bench counts each such net's nodes in the netlist and stops on a
  resistor that does not match, and its leakage run checks the bias filter in an operating point
  with the deck's shunt and resistor against one with no shunt (58.3 against 58.8 µV at ss, loop
  bench at abbfda7). Both forms print the node's step at release and its drift after it.
- **Convergence shunt on the loop filter (mended).** The same count puts nine shunts on vctrl (the
  pump's output pair and dummies, the preset switches) and three on the filter's zero node:
  4 nA at tt, which the pump made up with a static offset. Taken off in a scratch rerun of the tt
  settling deck of f4b048e, the offset read −1.37 ps where it read −1.01 ps; on the 100 MOhm
  fallback the shunts draw ten times as much. Fix: the settling and loop decks take the shunt off
  both nodes as off the bias filter. The static offsets move by 0.3 to 0.4 ps (loop bench: −1.42,
  −1.55 and −1.46 ps at tt, ss and ff; −1.95, −2.51 and −1.89 ps with doubled wires). The
  crossings were not rerun but the thinnest, ss at −40 C with doubled wires: −2.75 ps against
  ±3 ps with the shunt, −2.61 ps without it (loop bench at c46aea5, beside the CI run).
- **Bypass nmos with no gate drive (RV-26, tried, not kept).** The filter's bypass passes the
  replica at 0.52 to 0.58 V, so its nmos, gated at vdd, has 0.09 to 0.15 V of gate drive and passes
  little, and off it leaks 8.4 pA of GIDL into the filter node at ss, over half of the node's
  15.1 pA (operating points with no shunt on the cells of e7a5aa2). Tried: the pmos alone. The
  node then leaks 5.9 pA at ss and 4.4 pA at ff, 125 C, 0.665 V; the ring bench at tt and the model
  bench at ss read as before (``bias_start_ns`` 81.3 against 77.6). In the clean-clone CI run at
  bcc4a45 the ring bench then found no operating point at ss (its band sweep) and at ff (its noise
  deck), where every earlier CI run had. Fix for now: the nmos is kept, with the reason beside it;
  the loop deck takes three shunts off the bias filter's net again. The whole runs at N = 16 and 24
  were made on the pmos-alone ring; the nmos's 8.4 pA at ss would add about 0.006 ps of static
  offset there (the leakage hand calculation in the README). The bypass's drive stays open (RV-26).
- **Start edge from the fit run (tried, not kept).** Taking the loop runs' start edge from the fit
  run would save the first-edge run, but the fit's divider, on the same ring at the same control,
  reloaded one ring cycle apart from the loop's at ss: the ten-cycle run started 16 ps out where
  183 ps was set, and the whole run at N = 16 one period of 4 GHz early. The first-edge run stays
  on the loop deck. The six whole runs were started from a tree with that bench (f3bce6a), and the
  one at ss, N = 24 started 15.8 ps out: its lock figures stand, its step error and first
  correction judge no step.
- **Loop bench over its CPU ceiling (mended).** 18.0 to 19.7 CPU-minutes a run in the CI run at
  9451d62 against 16; 18.8 at tt with doubled wires at e7a5aa2 here (block runs 7.3, of them the
  ring runs 6.0; first-edge run 1.3, ten-cycle run 6.2, settling run 4.1). A third of each ring
  run went to the operating point's gmin stepping (12 of 33 s, tt, band 12); the ring bench's
  nodesets on the bias nodes cut it to 4 s, and KLU takes another 15%, the ring the same to the
  last digit. The settling run, with its charge tolerance at 1e-16 C, keeps every edge within
  0.04 ps of 6 ps steps at 12 ps steps, and within 0.07 ps with KLU as well, at half the CPU
  (scratch reruns of the tt doubled-wire settling deck); 20 ps steps stopped with the time step
  too small at the reference driver, and at ff 12 ps did too, at 10.7 ns, so a settling run that
  stops so reruns at 6 ps and prints ``settling_step_retries`` (ff: 4.2 CPU-minutes with the failed
  start). ngspice exits 1 there, so the bench reads the cause from the log. The loop deck takes
  KLU and the nodesets too. After: 10.2 to 14.0 a run (loop bench at abbfda7 at tt and ss, at
  49b3dc6 at ff, each with doubled wires too; block runs 3.5 to 4.5, ten-cycle run 3.8 to 5.4,
  settling run 2.0 to 4.2).

Held output and wake
--------------------

Model bench runs on the merge of the bias's power-down (schematic; ``signoff sim
signoff/lomswallowpll.toml model --corner C -j 1`` at 422fbf5 for tt and ss, dd598b2 for ff, one
corner at a time on one core), with the hold bit set and its three edges of latency.

- **Without the hold the cores see the search.** With the hold bit clear, the shortest ring period
  on ``clk_out`` is 20.9% short of the target at tt (N = 17, a trial band of the search after a
  loss of lock, the reference's return and power-up alike; 14.3% at ss, 21.8% at ff) and 3.6% short
  at an N change (the new band at the old control voltage; 1.7% at ss, 4.5% at ff). With the bit
  set, the output carries the ring only while ``locked`` is high and the shortest period is 0.066,
  0.525 and 0.035% short at tt, ss and ff, the pump's pulses while the loop still settles inside
  the window (widest at ss). The N-change rows
  take the hold's 12 ns: relock 244 ns, ``locked`` after an N change 296 ns at tt.
- **A band stored at the other end of the supply range never captures.** The ring runs 7.0% slow
  at 0.665 V and 5.9% fast at 0.735 V against 0.70 V (tt, N = 20's band at vmid), about 13% from
  end to end (12.3% at ss, 12.0% at ff), several times the loop's reach on one band. Every wake
  from a band stored at the other end (N = 16, 20 and 24, both ways) times out and runs the
  recovery search, but one at ss: 2.0 us at every corner against 372 to 408 ns from a band stored
  at the same supply. The architecture expects this (a printed
  figure); a wake that must stay near 0.4 us across a supply move needs a stored band for each end
  of the range, or a search on every wake (about 1 us).
- **A rate read past a divider edge counted as a short period.** The model's first held figure
  read 1.8% at tt on a steady lock: the plant evaluates a substep's rates with the pump on for the
  whole 200 ps before it finds the divider edge that ends the pulse. Fix: the peak takes only
  substeps that run whole, the start of the cut one, the state at the edge, and a whole substep's
  end while a pulse runs; a steady lock now reads 0.000% (test).
- **The operating point with pd high did not converge** with only the bias powered down (the
  pump's and ring's mirrors carry no current; singular matrix at the pump's dummy node). The deck
  of these runs started every node from zero with ``pd`` high and let it fall at 10 ns: the
  start-up from ``pd`` read 60.4, 81.7 and 44.9 ns at tt, ss and ff, against 57.7, 77.9 and
  42.5 ns from the supply ramp, all inside the 100 ns wake wait (18 ns to spare at ss). The model
  bench now takes the shared wake run, with ``pd`` on every block and a 1 GOhm shunt.
- **The supply-ramp run stalled at ff on the bias's power-down.** Trap at chgtol 1e-16 and trtol 3
  stopped with the time step too small on vdd at 99.9 ns; trtol 1 ran in 6.1 CPU-minutes and gear
  in 5.0 (hand runs). The ff run above reran at trtol 1 and took 18.9 CPU-minutes, against the
  architecture's 10. Mended with KLU in both start-up decks (power-down, below); the merged
  bench is run again at tt only.
- **The new runs are over the CPU given to them.** The ring runs through most of the wake run's
  100 ns, about 1 CPU-s a nanosecond at reltol 1e-3 with the charge floor (108 CPU-s, tt, hand
  run; 49 at reltol 3e-3 without the floor, 0.4 ns sooner). With the supply readings (two ring
  runs of one band) and the model's new sequences, the bench gained about 1 CPU-minute a corner
  at tt against the half minute set for it.

Controller modes
----------------

The held output, bypass, the post-divider's ratio and power-down in the controller, and the
logic bench's post-divider and power-down (logic bench runs on one core at 74c94e5 to a494755,
tables of e7a5aa2). No check of the RTL failed once the bench's own faults below were mended; the
first two items are design points found in review before the first run.

- **Arming frozen through power-down.** The reference watchdog's arming crosses into the
  ``div_out`` domain through two flops, and ``div_out`` stops in power-down: entered from lock,
  the flops would keep the loop's arming through power-down and count the first divider edges of
  the wake with it. Fix: ``pd`` clears those flops asynchronously, under the constraint that
  already bounds the domain's other clears.
- **Hold and locked at one edge.** A ``hold`` made of the hold bit and ``locked`` in gates can
  glitch when a write of the bit or ``pd`` meets a change of ``locked`` at one edge, and an N
  change taken at the edge at which ``locked`` rises would change the band with the output
  running. Fix: ``hold`` is a flop whose D is the lock monitor's next ``locked``, forced high at
  the edge at which the sequencer leaves TRACK; so it falls at the edge at which ``locked`` rises
  and rises one edge before ``locked`` falls.
- **The bench's wait check read held in place of the hold bit.** It checked a change only when
  ``held`` was already high, so a change before ``held`` could not fail it; found when the
  time-out case recorded no change at all. Fix: the check reads whether the hold is wanted, and
  tests give it six histories, early changes and stale ``held`` among them.
- **A fresh reset compared with the last plant.** A case that resets twice compared its new
  plant's first outputs with the old plant's last and read a change before ``held``. Fix: reset
  forgets the outputs and the hold's history.
- **Hold set in a stopped reference.** The harness takes no sample while ``clk`` is stopped, so a
  hold set by ``reference_lost`` looked as if it rose at the first edge after the return, and the
  search three edges after it read as two edges early. Fix: the last sample before the return
  carries the hold.
- **Watchdog check in the power-down entry.** The check first covered the entry, where the loop is
  still released and armed until ``pd`` rises. Fix: it covers ``pd`` high and the wake wait.
- **Time-out case left a stuck ring path on.** The case that never acknowledges the hold let the
  ring path run again with ``preset`` high. Fix: the path stays stuck until ``locked``.
- **Fault patch context.** The logic fault's patch finds its place by the lock monitor's section
  comment, which the next-``locked`` term had renamed, so the patch no longer applied. Fix: the
  comment stays; the patched bench still fails 4 checks in ``pinned_slow`` and ``held_lock``.
- **CPU.** One run read 46 CPU-s on a loaded machine; straight after a run of the bench before the
  modes (19.5 CPU-s), this branch reads 27.4, and the recorded runs 24.7 and 31.3 (the second at a
  load average of 6.4 on 8 cores), within the bench's minute. The plant's steps take over half of it, as before.

Power-down
----------

Figures here come from ``signoff sim`` runs of the power-down, ring, filter, divider, prescaler
and pump benches on the schematic, and from hand runs of the bias wake deck
(``benches/bias_wake.sp``) and of scratch decks cut from them, as each item names them.

``pd`` (active high) is the last port of ``pll_bias``, ``pll_vco``, ``pll_cp`` and ``pll_div``.
The controller holds ``preset`` high with it, so the filter follows vmid down.

- Bias: the reference's drive, the amplifier's mirror and pbias pulled to vdd; nbias, the tail,
  the start-up's kick and vmid pulled low; the start-up resistor and the vmid divider cut from the
  supply; the preset pull-up of vmid (N15) gated off by a NAND with ``pd_b``. nbias held low means
  the start-up kicks when ``pd`` falls.
- Ring: the always-on header and footer devices beside the starve mirror take ``pd`` and ``pd_b``
  on their gates, so each stage loses its supply; a 1-fin pull-down holds each ring node low (an
  unpowered inverter drives nothing against it). The replica and starve_n are held low; vctrl low
  holds starve_p at vdd through the control pair.
- Pump: the balance loop's mirror to vdd and its tail low, so ngate and every sink are off; with
  pbias at vdd every source is off; source, dump and sink held low.
- Divider: the ring's output is low, so the divider's clock stops low; with the clock low a TSPC
  output stage is off both ways, so the prescaler's three outputs and the reload synchroniser's
  two are held low. The other TSPC nodes then sit at rails.
- Every new device is 1 fin except the vmid divider's two switches; on the ring nodes and the
  prescaler's outputs they add only their drain. The power-down devices draw their mismatch from a
  stream of their own in the pump bench, so the other devices keep their draws.

Failures met:

- **A mid-level node in the post-divider at the hot crossing (mended in the bench).** With the
  post-divider in ``pll_top``, ``make powerdown-crossing`` (ff, 125 C, 0.665 V) read one node at
  0.59 V, inside the output NAND3's stack, and 9.05 µA. Cause: the operating point with ``ref_in``
  high set the bypass enable, which ``pd`` does not clear (it drops on ``ref_in``'s next fall);
  with bypass low the chip reaches power-down with that pair low. Fix: the deck holds the bypass
  pair low through the operating point, as it holds the divider's static state. Then 0 nodes and
  5.84 µA at the crossing, 0 nodes and 2.42 µA at ss (power-down bench).
- **vmid moved by its supply switch (mended).** A 16-fin pmos in series with R3 alone moved vmid
  from 0.3347 to 0.3290 V at ss (operating points of the bias alone, scratch decks). Fix: a
  matching nmos in series with R4, sized for equal resistance: with 11 fins vmid reads +0.26,
  −0.14 and +0.54 mV from the cell before at tt, ss and ff.
- **A latch at its balanced point in the power-down operating point (mended).** With the shunt
  raised, the operating point at the ff, 125 C, 0.665 V crossing fell back on gmin stepping and
  settled the divider's reload flip-flops at mid-supply: 9 mid-level nodes and 20.0 µA, against
  4.2 µA with the reference at its other level. Nodesets did not hold it, and 500 Newton steps
  held it for one reference level only. Fix: the deck holds the divider's static flip-flops and
  latches at a state the divider stops in (``.ic``, from the divider bench's start for N = 24)
  through the operating point and then releases them for 2 ns; the TSPC outputs and the
  prescaler's nets are left free, since ``pd`` must hold them.
- **No operating point in power-down when cold.** At ff (−40 C) the power-down bench's operating
  point, with its 1e15 Ohm shunt, finds a singular matrix: leakage is too small to give every node
  a path. The bench is for the hot corners its rows name (ss, and the ff, 125 C crossing). The
  wake deck uses the usual 1 GOhm shunt, which it needs at ff for the same reason.
- **Supply-ramp start-up stalled at ff (mended).** With the power-down devices the bias and ring
  start-up run from the supply ramp (the model bench's) stopped with its time step collapsing on
  vdd at 89.6 ns at ff, where the cells before ran through (42.5 ns to the starve node). With KLU
  it ran through: 42.2 ns. A rerun with KLU only after a stall cost the stalled run's 4.7
  CPU-minutes too. Fix: both start-up decks (supply ramp and wake) run with KLU.
- **Pump offset search on redrawn seeds (mended).** The new pump devices came before the filter's
  and the bias's in the pump bench's one stream of mismatch draws, so every seed was a new sample;
  at tt the search for seed 2 (about −24 ps) did not converge to 0.5 ps in 6 runs. Fix: the
  power-down devices draw from a third stream, and the other devices keep their draws but for the
  bias's two preset drivers behind the new NAND.


Results (schematic). The power-down bench at 1fd952f; the start-up decks (with KLU) through
``startup.bias_start`` and ``startup.bias_wake`` by hand on the cells of d2540e6, one run a corner;
the ring, filter, divider, prescaler and pump benches at d2540e6, whose cells differ from 1fd952f's
in device names only. "Before" is the ring bench at 9880bb1 at tt (rerun here) and the README's CI
run at ss and ff.

===================================  ============  ============  ============  ===========
Figure                               tt            ss            ff            ff, 125 C, 0.665 V
===================================  ============  ============  ============  ==================
Supply current in power-down (µA)    0.076         2.21                        4.18
Mid-level nodes in power-down        0             0                           0
pd falling to the starve node (ns)   61.9          82.0          44.9
Supply ramp to the starve node (ns)  57.3          77.9          42.2
Ring coverage (GHz)                  2.56 to 8.24  1.95 to 6.99  3.32 to 9.22
Ring coverage before (GHz)           2.56 to 8.23  1.95 to 7.00  3.31 to 9.21
Band overlap                         12.0%         9.9%          13.6%
Band overlap before                  12.2%         9.9%          13.6%
===================================  ============  ============  ============  ==================

- The wake from ``pd`` takes 4.5, 4.1 and 2.7 ns longer than the start from the supply ramp (tt,
  ss, ff). The controller's bias wait (BIAS_WAIT_CYCLES, 100 ns) covers both, with 18 ns of margin
  at ss.
- The ring's coverage edges move by under 0.2% and its smallest overlap by 0.26 points at tt (its
  nodes carry three more 1-fin drains); vctrl at each N's lock point moves down by 1.0 to 7.4 mV at
  tt, on the same bands. The filter (40.8, 240 Ohm), divider (no miscount, ring's fastest 8.37 GHz,
  counter clock skew 13.8 and 20.8 ps), prescaler (20.5 and 14.1 GHz) and pump (spur −59.8 dBc
  against −59.7 before, nominal offset 0.79 ps as before, window margin 26.7 ps against 27.1 ps)
  read as before at tt.
- The power-down bench took 0.47 CPU-minutes at ss and 0.44 at the crossing; it is not run at ff
  or tt in CI, since its rows are at ss.
=======
Post-divider
------------

``pll_postdiv`` gives one enable to each source (the ring, its /2 and /4 toggles, ``ref_in``). An
enable is set through two static flip-flops on its own clock's falling edge, only while the source
is wanted and every other source is idle (both of its flip-flops low), and out is the OR of each
clock AND its enable. Figures here come from the post-divider bench (``signoff sim
signoff/lomswallowpll.toml postdiv --corner C -j 1``) and from scratch reruns of its deck, on the
schematic, as each item says.

- **/2 at 43% duty from a NOR output.** The first toggles were ``flop_clear`` flip-flops, whose q
  is a 1-fin NOR with its clear: q rose through two series pmos about 30 ps later than it fell, so
  /2 read 103.6 ps high and 134.5 ps low at 8.4 GHz (tt, bench deck by hand). Fix: the toggles are
  ``flop_static`` flip-flops, whose q and q_b are inverters, stopped by gating their clocks with a
  NOR; their state is free, since an enable waits two whole cycles of its clock. The rest of /2's
  duty error came from the output gates (below).
- **AOI output gates: the /1 edges moved with the other clocks.** Two AOI22 gates and a NAND2
  joined the four sources, the ring and /2 in one AOI. Sized 2 and 2 fins they added 5.5 ps to the
  ring's high time at 8.4 GHz (stub duty error 6.6%, tt); resized, they left it, but at ff the
  last /1 high time before a /1 to /2 change read 50.4 ps against 52.7 ps: once /2 ran beside the
  ring in the AOI's pull-up stack, its pmos added to the ring's and moved the /1 edges by about 3
  ps. Fix: a NAND2 a source, the three slower ones joined by a NAND3 and an inverter off the /1
  path, and the /1 path NAND2 at 2 fins a side, which takes 1.5 ps off the ring's high time at
  8.4 GHz (tt; 3 n and 2 p fins added 1.2 ps). The ring sees 4 gate fins there and 4 in the
  inverter that clocks the flip-flops, as it saw in the buffer's first stage.
- **A change's last pulse read short from the time step (bench).** At ff (9.4 GHz) the last /1
  high time before the change read 52.49 ps against steady ones of 53.09 to 53.15 ps, 0.989 of the
  shorter half-period, in the bench's run of 50 points a ring cycle; rerun at 0.5 ps steps, every
  high time read 52.78 ps, the last one too. The /1 enable's flip-flops had been moved to three
  inverters past the ring's fall first, which changed nothing. Fix: the bench counts a pulse
  within 1 ps of its clock's shortest steady pulse as whole (a runt is tens of ps short), and
  prints each change's ratio before that allowance as well.
- **/2 duty error 3.4% through the NAND3.** The slower sources' NAND3 at 2 fins falls through
  three series nmos, so /2 read 126.7 ps high and 111.4 ps low at the output at 4.2 GHz, a 3.4%
  duty error at the stub (4.1% at ss). Fix: its nmos at 6 fins; 0.5% at tt (bench deck by hand).
- **Pulse source at the ring node: 6.5 CPU-minutes a run.** An ideal pulse at 8.4 GHz puts four
  corners a ring cycle into the run, and ngspice takes a short step at each: 2250 points a
  nanosecond, 6.5 CPU-minutes for 31 ns. Fix: a sine squared by two inverters, 50 points a ring
  cycle, and a reference at 1 GHz in the bench, so that the bypass's two-flop waits fit; a run of
  13 ns takes about 1.1 CPU-minutes a corner.
- **Operating point singular at ff.** At ff (−40 C) the bench's operating point stopped on a
  stopped toggle's slave node, which sits behind off pass gates. Fix: the 1 GOhm shunt of the
  other decks; the loop decks already carry it.
- **Bypass enable from the operating point.** ``pd`` clears every flip-flop but the bypass enable,
  which drops on ``ref_in``'s falling edge, so that ``pd`` while bypassed cuts no pulse. In the
  bench the operating point left that enable set, and ``ref_in`` reached the output until its
  second falling edge. Fix: the bench's reference falls first just after ``pd`` does, and the /1
  window opens after its second fall.
- **Sweep stopped at ff, 4.0 GHz.** The sweep's first run at ff stopped with the time step too small
  on the node between the ring source's resistor and its first inverter, with trap and with gear
  (``make postdiv-sweep CORNER=ff`` at a035b0e); with 1 fF behind the resistor it stopped there
  again, and with the sine straight onto the inverter's gate it stopped at the inverter's output.
  A rerun with trap at trtol 1 went 1.4 ns further and stopped there too (the bench now tries it
  before gear, as the divider bench does). Fix: every sweep run takes the step of the corner's
  fastest frequency, 2.1 ps at ff, which ran through in a scratch rerun of the first 10 ns.
- **Loop run over its ceiling (open).** The post-divider's 380 transistors sit in the whole
  transistor loop: the loop bench's ten-cycle run took 9.2 CPU-minutes at tt and 7.6 with doubled
  wires, against 4.3 and 5.4 before, and the bench 20.1 and 17.2 against the ceiling of 16 (loop
  bench at 1a66c3d, beside other sessions' runs). Most of them are the ten static flip-flops of the
  enables and toggles, idle at /1 but evaluated at every step. Not mended: lighter flip-flops for
  the idle sources (a clearable TSPC cell, which would need keepers where a clock stops) are the
  next step.

Nearest-band decision
---------------------

- **Cold lock over the stretch row at ss (mended).** With power-down on the ring, pump and
  divider, the model bench at ss (after the post-divider's merge, schematic) read cold lock
  1.004 us against the 1 us stretch row: N = 23 searched band 4, its target midway between bands
  4 and 5 (vctrl 0.303 V at lock against vmid 0.331 V), and settled 284 ns after release, the
  other N 108 to 252 ns. The earlier 0.98 us had no N that far from vmid. Cause: a target midway
  between two bands is the worst case of a nearest-band search, and 20 + 100 + 600 + 284 ns left no
  room. Fix: the nearest-band decision counts 16 edges, 64 ns less. On the model bench's blocks
  of that run (ss) and of the merged tree (tt, ff), offline: cold lock 0.944, 0.868 and 0.820 us,
  relock 320, 244 and 196 ns, the search's worst error at vmid 1.56, 1.14 and 1.20% (0.97 and
  0.79% at tt and ff before); one band a corner moves to the other of its two nearest. The logic
  bench with the 16-edge decision: 0 failures of 948 checks.
