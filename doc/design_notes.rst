Design notes
============

Each failure met while building the first loop, with its cause and its fix. Figures are from the
schematic runs named beside them.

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
