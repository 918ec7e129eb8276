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
  small" at a clock edge (5 ps at ff and 125 C). Fix in the bench: the step is capped.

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
  (pump bench, tt, first cut) against the specification's −35 dBc.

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
- **Behavioural detector fired at time zero.** In the behavioural loop deck the XSPICE bridge read
  a feedback clock that started high as a rising edge and held DN on for the first reference
  period, driving vctrl below ground. Fix: the feedback phase starts low.
