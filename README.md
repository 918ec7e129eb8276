# lomswallowpll

lomswallowpll is a charge-pump PLL that multiplies a 250 MHz reference by an integer N from 16 to
24 (4.0 to 6.0 GHz) for the core clock of a many-core accelerator. It is transistor-level clocking
IP on ASAP7 at 0.7 V ±5% from −40 to 125 C, pre-layout. The ring oscillator's range is set by a
binary capacitor bank and its fine tuning by a light current starve, whose fixed part comes through
a 4 kHz low-pass. The divider is a pulse-swallow divider, N = 4M + A, whose 4/5 prescaler is the
merged-gate design carried from SiGe current-mode logic into TSPC latches. A SystemVerilog
controller searches the band for each N, sets the pump current from one register table, and
reports lock. A post-divider gives ÷1, ÷2 and ÷4 of the ring (1.0 to 6.0 GHz) or
bypasses it to the reference, and holds the output low while the loop is not locked; power-down
turns every block off and wakes from the stored band.

```
ref_in ─▶ PFD ─UP/DN─▶ CP ─▶ filter ─vctrl─▶ ring + bank ─┬─▶ postdiv ─▶ outbuf ─▶ clock-tree stub
           ▲            ▲icp       ▲preset  ▲band          │    ▲ ref_in, post, bypass, hold, pd
           │            │   bias ──┴vmid    │              ▼    └▶ held
           └────div_out─┴───────── divider (4/5 prescaler, M and A counters) ◀─┘
                        controller (ref and div_out domains): band[N], icp[N], M, A, preset, div_load,
                        post, bypass, hold, pd, locked
```

## Results

The design as it stands: cells drawn as schematics, the ring at four times its first sizes for
noise, the detector with its lock window, the post-divider with bypass and the held output,
power-down on every block, and the controller with the phase lock rule, the watchdogs and the
modes through the stock OpenROAD flow. On the schematic, at N = 24 for the loop rows. "CI run" is
`.ci/run` in a clean clone of this project at commit 1a309b4, with an empty HOME, alone on an
8-core machine: SIGNOFF PASS, every row met at every corner and all four faults caught (293 s).
Later commits change documents and three pieces of bench code: the model's sequences, refactored,
whose figures on the ss blocks of that run read the same before and after (offline); the
schedule of the held-output run (`make hold-run`, outside CI), refactored, whose tests pass; the
power-down deck, which now holds the post-divider's bypass pair low through its operating point
(rows at ss rerun: 2.42 µA, 0 mid-level nodes); and the ring release deck of the model bench, which
reruns on KLU where its step collapses (tests; no stall at tt, ss or ff in that run).
Model rows come from the phase-domain model fed by the model bench's
block runs at the corner, with the ring's measured control input and preset time constant; every
other row from transistors. The loop rows come from the loop bench's split form: lock error,
drift and static offset from its settling run, where only the ring and the divider are stand-ins
fitted at the corner and the detector, pump, filter and bias are transistors; the other loop rows
from its run of ten reference cycles of the whole transistor loop.

| Row | Specification | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Coverage (GHz) | 4.0 to 6.0 | 2.56 to 8.24 | 1.95 to 6.99 | 3.32 to 9.22 | Ring bench, CI run |
| Band overlap | ≥ 3% | 12.0% | 9.9% | 13.6% | Ring bench, CI run |
| Division, every N, 1.0 to 7.2 GHz (miscounts) | 0 | 0 | 0 | 0 | Divider bench, CI run |
| Division, doubled divider wires | 0 | 0 | 0 | 0 | Divider bench, CI run |
| Division at the ring's fastest frequency | 0 | 0 | 0 | 0 | Divider bench, CI run |
| Bandwidth (MHz, worst over N) | 8 to 16 | 11.10 to 11.56 | 9.67 to 10.71 | 12.16 to 12.50 | Model bench (model), CI run |
| Phase margin (worst over N) | ≥ 55° | 62.0° | 64.1° | 58.7° | Model bench (model), CI run |
| Cold lock, band search included | ≤ 2 µs (stretch 1 µs) | 0.87 µs | 0.94 µs | 0.82 µs | Model bench (model), CI run |
| Relock, worst ordered pair of N | ≤ 400 ns | 244 ns | 320 ns | 196 ns | Model bench (model), CI run |
| Random jitter at 6 GHz, estimate | ≤ 5 ps (stretch 4 ps) | 1.69 ps | 2.08 ps | 1.41 ps | Model bench (model, from simulated sensitivities and device noise), CI run |
| Reference spur, worst of N = 16, 20, 24 and 10 seeds | ≤ −35 dBc | −59.8 dBc | −54.9 dBc | −59.7 dBc | Pump bench, CI run |
| Power at 6 GHz | ≤ 14 mW at tt | 1.84 mW | 1.43 mW | 2.40 mW | Loop bench, ten-cycle run, CI run |
| Start error of the loop run | ≥ 150 ps | 184.2 ps | 182.6 ps | 185.0 ps | Loop bench, ten-cycle run, CI run |
| Lock error, last 20 reference cycles | ≤ 10 ps | 0.93 ps | 1.49 ps | 1.13 ps | Loop bench, settling run, CI run |
| Lock error, doubled divider wires | ≤ 10 ps at tt | 1.70 ps |  |  | Loop bench, settling run, CI run |
| Model against transistors, phase step | ≤ 20% | 2.1% | 7.6% | 5.1% | Loop bench, ten-cycle run, CI run |
| Logic bench failures | 0 | 0 |  |  | Logic bench, CI run |
| Outputs unknown after reset | 0 | 0 |  |  | Logic bench, CI run |
| Logic setup slack, slow and fast corners with 5% derates | ≥ 0 | 0.380 ns |  |  | Flow bench, routed controller, CI run |
| Logic hold slack, slow and fast corners with 5% derates | ≥ 0 | 0.016 ns |  |  | Flow bench, routed controller, CI run |
| Logic routing: DRC and antenna violations | 0 | 0 |  |  | Flow bench, CI run |
| Stub edge (stretch) | ≤ 25 ps | 14.1 ps | 21.6 ps | 10.1 ps | Loop bench, ten-cycle run, CI run |
| Duty error (stretch) | ≤ 5% | 1.35% | 1.23% | 1.52% | Loop bench, ten-cycle run, CI run |

The stretch row for cold lock (1 µs) is met at every corner (0.82 to 0.94 µs) with four coarse
search decisions of 10 divider edges and a nearest-band decision of 16; in the CI run at 9451d62,
with every decision at 32 edges, it was missed (1.24 to 1.34 µs), and with the nearest-band
decision at 32 the model bench at ss read 1.004 µs on the cells with power-down (design notes,
Nearest-band decision).

Rows of our own configuration, from the same runs:

| Row | Limit | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|---|
| `locked` after power-up, worst N (model, window reading 4 sigma off) | ≤ 2 µs | 0.92 µs | 0.96 µs | 0.91 µs |  |
| `locked` after an N change, worst ordered pair (model, 4 sigma off) | ≤ 400 ns | 300 ns | 332 ns | 284 ns |  |
| Held output: shortest period at clk_out short of the target, every sequence (model) | ≤ 1% | 0.070% | 0.068% | 0.045% |  |
| Wake from pd to `locked`, band stored at the same supply (model) | ≤ 500 ns | 388 ns | 420 ns | 372 ns |  |
| Post-divider: miscounted edges, /1, /2, /4 and bypass at the ring's fastest (postdiv bench) | 0 | 0 | 0 | 0 |  |
| Post-divider: shortest pulse over the shorter half-period, one post and one bypass change (postdiv bench) | ≥ 1 | 1.0038 | 1.0032 | 1.0045 |  |
| Post-divider: duty error at the stub, worst ratio (postdiv bench) | ≤ 5% | 0.74% | 1.03% | 0.76% |  |
| Power-down supply current, ss at 125 C only (power-down bench) | ≤ 20 µA | (ss only) | 2.41 µA | (ss only) |  |
| Power-down nodes between 10% and 90% of the supply, ss only (power-down bench) | 0 | (ss only) | 0 | (ss only) |  |
| Lock window W less the reading's mean and 4 sigma over ten seeds (pump bench) | ≥ 0 | 26.7 ps | 38.8 ps | 13.0 ps |  |
| Lock window misreads, nominal detector (pump bench) | 0 | 0 | 0 | 0 |  |
| Filter C1 / (C2 + ring input + wire) (filter bench) | ≥ 40 | 40.8 | 41.2 | 40.3 |  |
| Preset switch, vmid to vctrl (filter bench) | ≤ 600 Ohm | 240 Ohm | 343 Ohm | 162 Ohm |  |
| Static offset, mean over the lock window (settling run), read at half the supply with a reference edge from two kit inverters; the detector triggers below half the supply, so a slower reference edge reads as a later divider edge | ±3 ps | −0.84 ps | −1.08 ps | −1.10 ps | −1.62 ps |
| Drift over the lock window (settling run) | ≤ 2 ps | 0.058 ps | 0.336 ps | 0.047 ps | 0.048 ps |
| Ten-cycle count: divider intervals other than N ring cycles | 0 | 0 | 0 | 0 | 0 |
| Ten-cycle run: first correction of the wrong sign | 0 | 0 | 0 | 0 | 0 |
| Prescaler ceiling through the divider's buffer (GHz) | ≥ 10 (≥ 7.9 doubled, ss) | 20.5 | 15.1 (10.2 doubled) | 27.5 | |

`locked` is judged on phase (architecture, Lock detection): 24 consecutive cycles inside the
detector's window W with no slip of the edge count, and it drops after 4 cycles outside 2W or a
move of two counts from the count at lock. The model rows above run that rule with the window's
reading at lock four standard deviations off, the worse sign, from the register table's window
table (pump bench at 895644b, schematic: W 76.7, 108.8 and 54.8 ps, reading −3.6 ± 11.6,
−4.2 ± 16.3 and −4.2 ± 9.5 ps at tt, ss and ff). The window's margin holds at the ss, −40 C
crossing too: W 89.0 ps against a bound of 63.7 ps (pump bench at 895644b, `--corner ss --at
temp=-40`, outside CI). Ten seeds pin the reading's spread only to about ±25%: on another draw of
ten seeds the bound at tt read 79 ps against W of 77 ps (design notes, Lock window), so the
window's margin is thinner than the row shows.

The whole transistor run is too long for CI: after a 184 ps phase step the loop creeps back with the
tail of the filter's zero (R × C1 = 64 ns) and needs about 280 ns to settle, 35 to 40 CPU-minutes
for that and the window (scaled from the whole runs below), over the 30 a corner that a whole run
may take. So the loop bench uses the specification's split form. The settling run replaces only the
ring, by a phase integrator on a parabola through three ring points read at the corner, and the
divider, by a divided output with the delay and rise measured at the corner; it runs 70 reference
cycles (280 ns) past release plus the 20-cycle window. The ten-cycle run is the whole transistor
loop from the same start, and shows the right count and a correction of the right sign; its samples
are compared with the model for `step_error_pct`. With doubled divider wires the settling run
carries the doubled wires only through its fitted `div_out` edge (the delay and rise of the fit run,
whose divider has them); the ten-cycle run is the one run of the doubled-wire divider on transistors
in a closed loop, and our rows `loop_count_doubled_wires` and `loop_correction_doubled_wires` hold
its count and its first correction there. The settling deck runs trap at chgtol 1e-16 and trtol 1:
at ngspice's default chgtol the error check never acts on the detector's nodes, which hold under 1
fC, and the run read a static offset of −5.5 ps at ff with high passives that was the numerical
error of the detector's charge (design notes, Schematics, controller flow and release).

N is the configuration's variable `divisor` (24 in CI): `-D divisor=16` on the command line, or
`DIVISOR=16` to `make loop` and `make loop-whole`, each N and corner in a folder of its own. Every
run is sized from the frequency: ring runs for 20 rises at the frequency expected, the fit,
ten-cycle, settling and whole runs in reference cycles.

The convergence shunt (`rshunt`, on every node for the TSPC nodes' operating point) is taken off
the ring's bias filter and the loop filter's two nodes in the loop decks, by resistors of minus the
shunt over each net's count of nodes: ngspice puts the shunt on the transistors' internal source
and drain nodes too, so vctrl carries nine, the filter's zero node three and the bias filter three.
The bench checks each count against the netlist and the bias filter's in an operating point, and
the runs print the bias filter's step at release and its drift after it (design notes, Loop bench
at any N). On the bias filter the shunt drew about 1 nA once the bypass opened, and on the loop
filter 4 nA at tt, which the pump made up with about +0.36 ps of static offset; the CI run's
offsets above carry that.

Loop bench after these changes (schematic, N = 24, `signoff sim signoff/lomswallowpll.toml loop
--corner C`, which runs the doubled-wire setting beside each corner; one run each, beside 8 to 12
other simulations on the 8-core machine, so the CPU reads high):

| Loop bench | tt | ss | ff | tt, doubled wires | ss, doubled wires | ff, doubled wires |
|---|---|---|---|---|---|---|
| Lock error, last 20 reference cycles (settling run) | 1.48 ps | 1.98 ps | 1.49 ps | 2.02 ps | 2.95 ps | 1.93 ps |
| Static offset (settling run) | −1.42 ps | −1.55 ps | −1.46 ps | −1.95 ps | −2.51 ps | −1.89 ps |
| Drift over the lock window (settling run) | 0.045 ps | 0.354 ps | 0.049 ps | 0.043 ps | 0.360 ps | 0.050 ps |
| Start error (ten-cycle run) | 184.4 ps | 182.8 ps | 185.4 ps | 184.6 ps | 182.9 ps | 185.5 ps |
| Model against transistors, phase step (ten-cycle run) | 2.6% | 8.4% | 5.1% | 2.5% | 8.3% | 5.1% |
| Miscounts, wrong corrections (ten-cycle run) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Power (ten-cycle run) | 1.83 mW | 1.41 mW | 2.38 mW | 1.85 mW | 1.43 mW | 2.40 mW |
| Stub edge, duty error (ten-cycle run) | 14.1 ps, 0.75% | 21.5 ps, 0.64% | 10.1 ps, 0.85% | 14.1 ps, 0.77% | 21.5 ps, 0.71% | 10.1 ps, 0.79% |
| Bias filter: step at release; drift to the run's end (ten-cycle run) | +0.10 mV; +0.02 µV | +0.08 mV; −0.11 µV | +0.14 mV; −1.5 µV | +0.10 mV; +0.02 µV | +0.08 mV; +0.14 µV | +0.13 mV; +1.5 µV |
| Bias filter leakage, bypass open, no shunt (leakage run) | 2.8 pA | 5.9 pA | 1.6 pA | | | |
| CPU-minutes: block runs, ten-cycle run, settling run; bench | 3.5, 4.3, 2.2; 10.9 | 3.5, 4.2, 2.0; 10.6 | 4.3, 4.4, 4.2; 13.9 | 4.5, 5.4, 3.0; 14.0 | 3.5, 3.8, 2.0; 10.2 | 4.1, 4.3, 3.9; 13.2 |

tt and ss ran at abbfda7, ff at 49b3dc6, which differs only in reading a settling run's collapsed
step from its log: at ff the 12 ps settling run stopped with the time step too small at 10.7 ns,
at the reference driver's input, and reran at 6 ps (`settling_step_retries` 1). Every row holds,
the doubled-wire count and correction too. Against the CI run the static offsets read 0.3 to
0.4 ps more negative, the loop filter's shunt gone; the ss, doubled-wire run (not a CI setting)
comes to −2.51 ps of the ±3 ps. The crossings were not rerun.

`make loop-whole CORNER=C DIVISOR=N` runs the whole transistor loop, 100 reference cycles past
release and the 20-cycle window, as the bench `loop_whole`, which no row reads and CI does not
run. Its run at N = 16 and ss after these changes, the setting where the whole run at d9baebb read
13.3 ps of lock error on the 100 MOhm fallback (`make loop-whole CORNER=ss DIVISOR=16` at abbfda7,
schematic, `wire_div` 1, beside other simulations; the earlier figures in brackets):

| Whole transistor run, N = 16, ss | abbfda7 |
|---|---|
| Lock error, last 20 reference cycles | 0.81 ps (13.26 ps) |
| Static offset (mean over the window) | −0.77 ps (+13.21 ps) |
| Drift over the window | 0.036 ps |
| Start error | 182.9 ps |
| Step error against the model | 5.3% (5.6%) |
| Undershoot | 11.6% |
| Miscounts, wrong corrections (121 divider edges) | 0, 0 |
| Power, stub edge, duty error | 1.31 mW, 21.7 ps, 0.68% |
| Bias filter: step at release; drift from 5 ns after it to the end; over the window | +0.081 mV; −2.4 µV; −1.1 µV |
| vctrl over the window (last ten edges' mean less the first ten's) | −1.2 µV |
| CPU-minutes (transistor run, whole bench); wall minutes | 46.2, 51.7; 52 |

Every lock row holds there, and the static offset now has the split form's sign and size (−1.55 ps
in the settling run at N = 24, ss). The bias filter's drift of a few µV is the run's integration
error on a 0.54 V node (the node's own leakage moves it by −0.7 µV in the run, below); the
shunt moved it by −2.05 mV over 560 ns on 100 MOhm and −0.21 mV on 1 GOhm (the design review's
short deck).

The whole runs at N = 16 and 24 at tt, ss and ff (`make loop-whole CORNER=C DIVISOR=N` at
f3bce6a, schematic, `wire_div` 1, the six runs side by side with other simulations on the 8-core
machine, 103 to 106 minutes of wall time each). Their cells are this release's but for the ring's
bias-filter bypass, which had the pmos alone (the release keeps the nmos beside it, whose 8.4 pA
of leakage at ss is worth about 0.006 ps of static offset by the hand calculation below), and
their loop bench is 5ad6b4e's, before the start-edge mend of abbfda7:

| Whole transistor run | tt, N = 16 | tt, N = 24 | ss, N = 16 | ss, N = 24 | ff, N = 16 | ff, N = 24 |
|---|---|---|---|---|---|---|
| Lock error, last 20 reference cycles | 0.36 ps | 0.32 ps | 0.44 ps | 0.25 ps | 0.93 ps | 0.90 ps |
| Static offset (mean over the window) | −0.36 ps | −0.31 ps | −0.40 ps | −0.25 ps | −0.93 ps | −0.89 ps |
| Drift over the window | 0.002 ps | 0.009 ps | 0.034 ps | 0.003 ps | 0.001 ps | 0.001 ps |
| Bias filter drift after release; over the window | −2.1; −0.7 µV | −1.3; −1.5 µV | −2.3; −1.1 µV | −0.8; +1.3 µV | −3.0; +0.2 µV | −4.1; −0.9 µV |
| Start error | 184.7 ps | 184.5 ps | 182.6 ps | 15.8 ps (failed) | 185.4 ps | 185.1 ps |
| Miscounts, wrong corrections | 0, 0 | 0, 0 | 0, 0 | 0, 1 | 0, 0 | 0, 0 |
| Step error against the model | 6.0% | 4.7% | 4.6% | 132.9% (no step) | 7.9% | 6.1% |
| Operating point | 1 GOhm | 1 GOhm | 100 MOhm fallback | 100 MOhm fallback | 1 GOhm | 1 GOhm |
| CPU-minutes, whole bench | 56.0 | 58.0 | 56.2 | 55.6 | 56.2 | 58.8 |

Every lock figure is met in all six. The run at ss, N = 24 failed its start: the bench took the
start edge from its fit run, whose divider reloaded one ring cycle apart from the loop deck's, so
the phase step came to 15.8 ps where 183 ps was set, and its step error and first correction
judge no step. The loop bench now takes the start edge from the loop deck itself (abbfda7); the
run again on the mended bench (`make loop-whole CORNER=ss DIVISOR=24` at 65758e7, the same
pmos-alone ring, beside the CI run) started 182.8 ps out and read a lock error of 0.34 ps, a static
offset of −0.30 ps, a step error of 10.9% against the model, no miscounts and no wrong correction,
in 59.6 CPU-minutes.

The runs at 3ae7fe2's cells (schematic, N = 24, `wire_div` 1, one run a corner) had the 1 GOhm
shunt on every node, the filters' too:

| Whole transistor run, shunt on every node | tt | ss | ff |
|---|---|---|---|
| Lock error, last 20 reference cycles | 0.73 ps | 0.60 ps | 1.24 ps |
| Static offset (mean over the window) | +0.73 ps | +0.57 ps | +1.23 ps |
| Drift over the window | 0.001 ps | 0.037 ps | 0.002 ps |
| Step error against the model | 4.3% | 10.5% | 5.8% |
| Undershoot | 13.8% | 6.4% | 19.5% |
| Miscounts, wrong corrections (120 or 121 divider edges) | 0, 0 | 0, 0 | 0, 0 |
| Power | 1.82 mW | 1.41 mW | 2.37 mW |
| CPU-minutes (transistor run, whole bench) | 53.5, 61.9 | 53.5, 62.4 | 55.9, 63.8 |

The shunt drained the ring's bias filter once the bypass opened, so vctrl crept up by about 0.2 mV
over the last 250 ns at ss and the loop followed a drifting ring; with the shunt on the loop
filter as well, these runs' offsets read positive where the settling run's read negative.

The bias filter's own leakage, by hand from the loop bench's leakage run at ss (125 C) in the run of
abbfda7 (`signoff sim signoff/lomswallowpll.toml loop --corner ss`, schematic, N = 24, band 3): with
the bypass open and no shunt the node leaks 5.9 pA, mostly the gate current of the fixed starve
device, and sits 58.8 µV below the replica across the 11.5 MOhm filter resistor. With C1 at 4.4 pF
it starts to fall at 5.9 pA / 4.4 pF = 1.3 µV/µs and settles in R × C1 = 51 µs. The starve current
moves 2.96 times as much for the node as for vctrl (same run), so the loop holds the ring by ramping
vctrl at 2.96 × 1.3 = 4.0 µV/µs, and the pump supplies that ramp's charge, C1 + C2 + the ring's
input = 9.0 pF × 4.0 V/s = 36 pA, with a static offset of 36 pA / 33.7 µA × 4.02 ns = 0.004 ps,
fading with the 51 µs settling. A whole run of 0.5 µs sees the node move by 0.7 µV. At ff, 125 C and
0.665 V the node leaks 4.4 pA (the bench's leakage deck in a scratch run at that crossing). The
bench's shunt drew far more: on the node and the bypass's internal node 1.08 nA, 0.78 ps of static
offset with 1 GOhm; with the former nmos bypass's node as well 1.6 nA, a vctrl ramp of 11 mV/µs and
11.7 ps with the 100 MOhm fallback, where the whole run at N = 16 and ss read a 10 mV/µs ramp and
+13.2 ps (design review, RV-33); the loop filter's shunts add up to 4.7 ps more there.

The run starts with `preset` held through the operating point, with one `div_load` pulse in
`preset` (the divider latches M and A only at a reload), and `preset` released 1 ns before the
first reference edge, as the controller releases it. The band is chosen by a search at the preset
level of vmid, and the reference is that band's vmid frequency over N, so that vmid is the lock
voltage and the start is a phase step alone. `doc/lock_transient.png` shows the tt run of `make loop` in a clean clone at 9652738 with an empty HOME (exit status 0, every loop row met, post-divider at ÷1): the settling run, the model
from the same start and the ten-cycle run's samples.

### Crossings

The crossings, each by `signoff sim signoff/lomswallowpll.toml BENCH` with the corner and `--at`
settings below (schematic, one run each, one thread, outside CI), all on the released cells. The
ring and model benches ran at 22fc3af (the model at ss, −40 C at 83e8f0b); the pump, divider and
prescaler benches at d9baebb, and the loop bench at e28731d, whose cells equal those of 22fc3af
(only bench decks changed between them).

Ring and model benches:

| Crossing | `--corner`, `--at` | Coverage (GHz) | Overlap | Ring power | Bandwidth (MHz) | Phase margin | Relock | Jitter | CPU-minutes (ring, model) |
|---|---|---|---|---|---|---|---|---|---|
| ss, −40 C | ss, temp=-40 | 1.92 to 7.09 | 8.2% | 0.99 mW | 10.03 to 10.65 | 64.5° | 308 ns | 1.80 ps | 4.2, 9.0 (model at 83e8f0b) |
| ff, 125 C, 0.665 V | ff, temp=125, vdd=0.665 | 3.05 to 8.27 | 11.6% | 1.51 mW | 10.83 to 11.30 | 57.6° | 232 ns | 1.77 ps | 4.6, 11.5 |
| ss devices, low passives | ss, rscale=0.85, cscale=0.90 | 2.49 to 7.72 | 9.8% | 1.21 mW | 9.93 to 10.59 | 56.4° | 272 ns | 1.79 ps | 2.9, 8.0 (model at 511c4a1) |
| ff devices, high passives | ff, rscale=1.15, cscale=1.10 | 2.50 to 7.89 | 12.5% | 1.50 mW | 10.51 to 11.03 | 64.8° | 292 ns | 1.61 ps | 3.5, 11.2 |

On the cells with power-down, the post-divider and the 16-edge nearest-band decision, the model
bench at ss, −40 C (`signoff sim signoff/lomswallowpll.toml model --corner ss --at temp=-40`,
schematic, after the CI run at 1a309b4) first stopped in its ring release deck, whose operating
point found no start; the deck now reruns on KLU where its step collapses, and then reads:
bandwidth 10.14 to 10.69 MHz, phase margin 64.4°, cold lock 0.948 µs, relock 324 ns, `locked`
0.96 µs after power-up and 336 ns after an N change, held-output error 0.18%, wake 424 ns (1952
ns from a band stored at the other supply end, every wake there through the recovery search),
jitter 1.84 ps, bias start-up 68.5 ns from the supply ramp and 69.1 ns from `pd`; 14.4
CPU-minutes, beside two other runs. The other crossings were not run again on these cells.

At ss and −40 C the model bench first stopped where one frozen point of the ring's noise deck
found no operating point; the driver now reruns such a point with the other start (83e8f0b), and
the row above is from that run, one point rerun. At low passives the model bench first stopped in its divider load deck, as at ss
in the CI run at 22fc3af; the row above is from the mended deck (511c4a1).

Pump bench (spur over N = 16, 20 and 24 and ten mismatch seeds; static offset nominal and at the
worst seed, which the pending row `offset_mismatch` carries):

| Crossing | Spur, worst of N and seeds | Offset, nominal (worst seed) | Reset pulse | CPU-minutes |
|---|---|---|---|---|
| ss, −40 C | −54.7 dBc | −0.11 ps (−34.9 ps) | 80 ps | 7.8 |
| ff, 125 C, 0.665 V | −59.6 dBc | 1.22 ps (−22.8 ps) | 66 ps | 6.4 |
| ss devices, low passives | −52.9 dBc | 0.76 ps (−23.0 ps) | 94 ps | 5.6 |
| ff devices, high passives | −57.1 dBc | 0.34 ps (−36.7 ps) | 49 ps | 7.2 |

The ss, −40 C crossing of the pump bench was rerun with the lock window at 895644b (`--corner ss
--at temp=-40`): spur −54.3 dBc, offset 0.31 ps nominal (worst seed −36.3 ps), reset pulse 84 ps,
W 89.0 ps against a reading of −3.71 ± 15.01 ps (bound 63.7 ps, margin 25.3 ps), no misread,
6.10 CPU-minutes.

Divider and prescaler benches at the two temperature crossings (the divider holds no resistor or
capacitor, so the passive crossings do not bear on it), `wire_div` 1 and 2:

| Crossing | Miscounts, every N at 7.2 and 1.0 GHz | Miscounts at the ring's fastest | Ring's fastest | Prescaler ceiling through the divider's buffer | Merged over conventional | 0.5 GHz miscounts | Delay | CPU-minutes (divider, prescaler) |
|---|---|---|---|---|---|---|---|---|
| ss, −40 C | 0 and 0 | 0 and 0 | 7.22 GHz | 16.1 and 10.9 GHz | 1.067 and 1.050 | 0 and 0 | 60 and 83 ps | 5.5, 5.8; 2.3, 2.1 |
| ff, 125 C, 0.665 V | 0 and 0 | 0 and 0 | 8.49 GHz | 21.9 and 15.6 GHz | 1.085 and 1.067 | 0 and 0 | 47 and 62 ps | 5.8, 6.0; 2.3, 2.1 |

Loop bench, split form, `wire_div` 1 (2):

| Crossing | Lock error | Static offset | Drift | Step error | Power | Ten-cycle count, wrong corrections | Stub edge, duty error | CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| ss, −40 C | 2.28 ps (3.19 ps) | −1.83 ps (−2.75 ps) | 0.37 ps (0.36 ps) | 3.8% (3.9%) | 1.38 mW | 0, 0 (0, 0) | 17.9 ps, 0.42% | 16.2, 15.8 |
| ff, 125 C, 0.665 V | 0.73 ps (1.20 ps) | −0.67 ps (−1.13 ps) | 0.10 ps (0.10 ps) | 1.6% (1.6%) | 1.89 mW | 0, 0 (0, 0) | 12.6 ps, 1.09% | 17.3, 17.2 |
| ss devices, low passives | 0.97 ps (1.87 ps) | −0.88 ps (−1.79 ps) | 0.12 ps (0.13 ps) | 4.7% (4.1%) | 1.60 mW | 0, 0 (0, 0) | 17.8 ps, 0.61% | 16.0, 16.0 |
| ff devices, high passives | 2.30 ps (2.38 ps) | −1.83 ps (−1.91 ps) | 0.38 ps (0.39 ps) | 1.2% (1.6%) | 2.00 mW | 0, 0 (0, 0) | 12.6 ps, 1.10% | 16.5, 16.6 |

Every figure of the crossing runs meets its limit. At ff with high passives the loop bench first
read a static offset of −5.48 ps against our row's ±3 ps at `wire_div` 1 and stopped in its
settling run at `wire_div` 2; both came from the settling deck's charge tolerance, mended at
30f44d0 (design notes), and every loop row above is from the mended deck. The thinnest margin is
the static offset at ss, −40 C with doubled wires, −2.75 ps against ±3 ps; about 1 ps of every
loop offset is the edge-rate skew between the bench's reference driver and `div_out` (design
notes). The loop crossings were run before the convergence shunt came off the loop filter and the
ring's bias filter; the thinnest of them, ss at −40 C with doubled wires, run again after (`signoff
sim signoff/lomswallowpll.toml loop --corner ss --at temp=-40 --at wire_div=2` at c46aea5,
whose cells and loop bench are 6661fdf's, schematic, beside the CI run), reads a static offset of −2.61 ps and a lock error
of 3.08 ps, every loop row met; the other crossings were not run again.

### CPU time

CPU minutes of each bench a run, from the `cpu_minutes` that each prints, in the CI run at 1a309b4
(a clean clone, alone on the 8-core machine), against the architecture's ceiling a run:

| CPU-minutes | tt | ss | ff | tt, doubled wires | ss, doubled wires | ff, doubled wires | Ceiling |
|---|---|---|---|---|---|---|---|
| Ring | 3.5 | 3.9 | 3.3 |  |  |  | 3 |
| Filter | 0.1 | 0.1 | 0.1 |  |  |  | (new) |
| Pump | 8.9 | 7.9 | 10.8 |  |  |  | 9, +1 for the window |
| Model | 12.4 | 10.5 | 15.9 |  |  |  | 10 |
| Loop | 22.1 | 23.8 | 27.0 | 22.4 |  |  | 16 |
| Divider | 4.5 | 4.3 | 6.1 | 4.5 | 4.3 | 4.9 | 6 |
| Prescaler | 2.6 | 2.5 | 2.9 |  | 2.6 |  | 2.5 |
| Post-divider | 1.7 | 1.6 | 1.9 |  |  |  | 2 |
| Power-down |  | 1.3 |  |  |  |  | (new) |
| Logic (once) | 0.6 | | | | | | 1 |
| Flow (once) | 29.2 | | | | | | 20 |

A second clean-clone CI run at 16783a2 (the tree after the documents, the power-down deck's
bypass state and the release deck's KLU rerun; alone, empty HOME) also ended SIGNOFF PASS, in
292.3 CPU-minutes and 52.3 minutes of wall time, every bench 10 to 35% above the first with the
same code (divider 5.5 to 7.9, model 13.8 to 17.5, loop 25.0 to 28.5): the machine's speed moved
between the two runs, which were made alone an hour apart. The table holds the first.

Two more clean-clone CI runs, at 0dac085 and a732f7d (documents and comments only since 16783a2;
alone, empty HOME), ended SIGNOFF PASS in 132.4 and 125.8 CPU-minutes (the user and system time of
`.ci/run`) and 23.9 and 22.7 minutes of wall time, within the architecture's budget. Every bench
read about half its figure in the table, within its ceiling; at a732f7d: ring 1.4 to 1.7, filter
0.1, pump 4.2 to 5.6, model 5.7 to 8.2, loop 11.0 to 12.8 (ten-cycle run 4.5 to 4.8), divider 2.0
to 2.9, prescaler 1.2 to 1.3, post-divider 0.7 to 0.8, power-down 0.6, logic 0.3, flow 12.0
(0dac085's per-bench figures were not kept). The machine's speed moves the whole run by about a
factor of two; the table holds the slow end, where the budget is missed, and `ci_cpu` and
`bench_cpu` stay open until the run fits there.

The CI run took 258.3 CPU-minutes (the user and system time of `.ci/run`: the build, pytest, and
`signoff run` with its four faults, caught in 293 s of wall time) and 45.9 minutes of wall time,
against the architecture's budget of about 200 to 210 and the 214.5 that the lock window's round
left (beside other runs); the benches above come to 248.3. A 2-core machine would need about 130
minutes, over its 120: pending `ci_cpu` and `bench_cpu`. Where the modes added, against the ba7f8c4 run
(made beside other runs, so its figures read high):

- Loop, 22.1 to 27.0 a run against 17.7 to 20.5: the ten-cycle run of the whole transistor loop
  takes 8.8 to 10.2 CPU-minutes, against 4.3 to 5.4 before the post-divider (loop bench at tt on
  the post-divider's branch, against the CI run at 9451d62). At ÷1 the post-divider switches its
  clock inverters, two static flip-flops and the output NANDs at the ring's rate; by count of
  devices (not measured apart) that is about as many as the ring, the divider's input and the
  buffer switch.
- Model, 10.5 to 15.9 against 8.6 to 10.6: the wake deck from `pd` (bias and ring through 100 ns,
  179 to 305 s of wall time a corner by the run's file times) and the supply-ramp deck (144 to
  321 s, the most at ff) on the cells with power-down.
- Post-divider 1.6 to 1.9 a corner and power-down 1.3 at ss, both new; the flow 29.2 against
  26.3 with the modes' registers (3,944 instances against 3,480).

The next cuts: clock the post-divider's ÷1 synchroniser only while a change is pending (an
integrated clock gate of one latch, in place of two flip-flops at the ring's rate), and one
start-up deck in the model bench that runs the supply ramp and then the wake from `pd`.

### Release

`signoff run signoff/lomswallowpll.toml --release` at ded8c16 (the cells and benches of the CI run
at 9451d62, with documents after it), in a clean clone, ended **SIGNOFF PASS**: 30 of 30 rows
passed at every corner on the schematic and all four faults were caught. The stretch row for cold
lock (1 µs) is missed and printed; the pending list holds only our own rows, the CPU rows
`ci_cpu` and `bench_cpu` (missed after the recorded attempts) and `ring_bias_noise` and
`offset_mismatch` (out of reach after three attempts each).

## The prescaler

The prescaler follows the merged-gate 4/5 stage of *36 GHz Dual-Modulus Prescaler in SiGe Bipolar
Technology* (Knapp et al., section II): three synchronous flip-flops, with the two AND gates that
select the modulus folded into the flip-flops so that no gate sits in the 4/5 loop. With MC = 1
for divide-by-5, D1 = NOT Q2 AND NOT Q3, D2 = Q1 and D3 = Q2 AND MC. What we changed, and why:

- **TSPC latches at 0.7 V.** Current-mode logic with emitter followers and a level-shift resistor
  needs about 3 V. True single-phase clocked latches run rail to rail at 0.7 V with no tail current.
- **The AND is merged into the first TSPC stage.** Each merged gate is a NOR stack in the clocked
  first stage of FF1 and FF3, where the SiGe design merged it into the master latch's series gating.
- **FF2's output inverter is the only gate between flip-flops.** A three-stage TSPC flip-flop
  returns its first stage's function, so FF2 needs an inverter to keep the loop's polarity. The
  published design had no gate there. FF3 takes FF2's inverted output directly, so that inverter is
  not in FF3's path.
- **Counters on the falling edge.** MC acts only at the edge where Q2 falls, so the program and
  swallow counters are clocked on the prescaler output's falling edge. That gives the swallow
  decode, reload and MC path a whole prescaler cycle (556 ps at 7.2 GHz).
- **Static counters.** The counters hold state for up to 3 ns at 1 GHz input, too long for dynamic
  nodes when hot, so they are static. Only the prescaler's dynamic nodes set the lowest input
  frequency, as for the dynamic dividers of *An Ultra-High-Speed GaAs Prescaler Using a Dynamic
  Frequency Divider* (Osafune and Ohwada, section IV).
- **Retimed reload.** `div_load` comes from the 250 MHz controller, one reference period long. Two
  TSPC flip-flops on the ring clock retime it; a static flip-flop frames it at a prescaler state
  where q2 is low, and the counters reload once, at the next counter edge. The first reload loads
  M − 1 with the prescaler forced to divide by 4 for that cycle, so that the first `div_out` edge
  comes about N ring cycles after `div_load` rises, near the next reference edge. M and A are
  latched only at a `div_load` reload. The prescaler's state is not reset, so the latency spreads
  over one prescaler cycle.
- **One register drives `div_out`.** A static flip-flop on the ring clock takes the terminal count
  and q1, so clock to `div_out` is one flip-flop (49 ps at tt, 94 ps at ss with doubled wires; divider
  bench, CI run, schematic), and
  no gate joins two registers that switch on the same edge.
- **One counter clock stage.** The counter clock comes from `q2_b` through an inverter with a low
  trip point, so a dip of `q2_b` does not pass, and each counter flip-flop makes its own inverted
  phase.

The merged gates remove the modulus-selection gates from the 4/5 loop. The prescaler bench runs a
conventional 4/5 prescaler beside ours, with the same three TSPC flip-flops, devices and loads
and the two AND gates as separate gates in the loop (kept in the bench, not in the product).
Driven alike from the bench's own inverters (4 fins into 12), strong enough that the prescaler
limits, the merged prescaler divides by 4 about 5% faster than the conventional one at tt and ss
and 8.5% faster at ff (`ceiling_ratio` 1.050, 1.050 and 1.085; ss with doubled wires 1.050: 25.8
against 24.5 GHz at tt); by 5 the two meet within a step at tt and ff. Driven through the divider's own input buffer both
reach the same ceiling, since the buffer's clock stops swinging first (at 22.7 GHz at tt it swings
0.04 to 0.62 V, in a divider bench run at tt at 1bc98e0). Ceilings and ratios: prescaler bench, CI run at
22fc3af, schematic.

## Divider bench and margins

The divider bench (`python3 -m lomswallowpll.divider`) runs at each corner with the divider's wire
loads normal and doubled (`wire_div` 1 and 2). What each run shows:

- **Whole divider at 7.2 GHz, every N = 16 to 24**, each from initial conditions on the counters
  a few ring edges before its terminal cycle, counting one whole period closed by the divider's own
  reloads; `div_load` reloads at N = 16, 20 and 24, each at a different clock phase, give the
  latency from `div_load` to the first `div_out` edge, the skew of the counter clock,
  `div_out`'s lowest level while high and the divider's power over the N = 24 period.
- **Whole divider at 1.0 GHz at the swallow extremes** (N = 16 with A = 0 and N = 19 with A = 3):
  the counters and the modulus switching at the low end, and the delay from the ring clock to
  `div_out`; the prescaler alone at 1.0 GHz in both moduli counts toward `miscounts` too.
- **Ring, bias and divider at band 0** with vctrl at vdd, N = 16 and 24: the divider follows the
  ring's fastest frequency at the corner (`ceiling_miscounts`).

The prescaler bench (`python3 -m lomswallowpll.prescaler`) bisects the prescaler alone and the
conventional one, ÷4 and ÷5, from 8 to 64 GHz in 1.6% steps at 50 steps a cycle, once inside the
divider's own input buffer and port loads (`ceiling_ghz`, our rows prescaler_ceiling at every
corner and prescaler_ceiling_doubled_wires at ss) and once from the bench's own driver
(`ceiling_ratio`), and runs 0.5 GHz to show that the dynamic nodes hold. It is a bench of its own,
under half the divider bench's CPU, and the divider fault (FF1 reading q1 for q3) is aimed at it:
the faulty prescaler divides by 3, wrong in ÷4 at the bracket's bottom, so it prints no ceiling
and the row prescaler_ceiling fails.

The division row asks for every N from 1.0 to 7.2 GHz. The middle frequencies are covered by
argument: the counters are static and see only the prescaler's output, whose period at any input
between the end points lies between the periods already run, so a miscount in the middle would
need a prescaler failure, which the prescaler's sweep would show in both moduli, or a dynamic node
that leaks, which the 1.0 GHz runs bound. `make divider-sweep` runs every N at 1.0 to 7.2 GHz
outside CI. At ss with doubled wires, the slowest setting, `make divider-sweep CORNER=ss WIRE_DIV=2
JOBS=2` at 22fc3af read every N right at 1, 2, 3, 4, 5, 6 and 7.2 GHz (63 runs, no miscount,
`div_out` at least 93.4% of the supply while high; 32.2 CPU-minutes, schematic). It is not run at
tt or ff.

Margins with the divider's wire loads normal and doubled (schematic): divider, prescaler and loop
benches from the CI run at 9451d62.

| Figure | Limit | `wire_div` 1 | `wire_div` 2 |
|---|---|---|---|
| Division miscounts (tt, ss, ff) | 0 | 0, 0, 0 | 0, 0, 0 |
| Ring's fastest frequency with the divider (tt, ss, ff), GHz; divided right | divided right | 8.37, 7.17, 9.35 | 8.37, 7.17, 9.34 |
| Prescaler ceiling through the divider's buffer (tt, ss, ff), GHz | ≥ 10 at ss (architecture), ≥ 7.9 doubled; above the ring | 20.5, 15.1, 27.9 | ss 10.2 |
| Merged over conventional, bench driver (tt, ss, ff) | | 1.050, 1.050, 1.085 | ss 1.050 |
| Counter clock skew (tt, ss, ff), ps | | 13.8, 18.2, 10.1 | 20.7, 27.5, 15.1 |
| `div_out` lowest level while high (tt, ss, ff), % | | 97.9, 98.6, 94.4 | 98.4, 97.4, 95.6 |
| Delay, ring clock to `div_out` (tt, ss, ff), ps | | 49, 68, 36 | 66, 94, 47 |
| Divider power at 7.2 GHz, N = 24 (tt, ss, ff), µW | 100 (architecture, at 6 GHz) | 42, 36, 49 | 62, 53, 72 |
| Load latency, largest of N = 16, 20, 24 (tt, ss, ff), ring cycles | about N at N = 24 | 22.97, 23.11, 22.87 | 23.09, 23.29, 22.95 |
| Lock error at tt, ps | ≤ 10 | 1.13 | 1.66 |
| Static offset at tt, ps | ±3 | −1.06 | −1.61 |

Doubling the wires slows the prescaler by about a third, lengthens the divider's delay by a third
to a half and raises its power by about half; division stays right everywhere, and the loop rows at
tt barely move: the divider's delay is under half a degree of phase at the crossover.

Binding rows within 10% of their limit, left there:

- **Phase margin at ff**, 58.8° against 55° (above the architecture's 57° budget). The loop gain
  is highest at ff, so its crossover sits above the filter's best point; C1/C2 = 44 and the sample
  delay set the peak, and a lower gain at ff would pull the ss bandwidth toward 8 MHz.

Coverage at ss, binding before the ring was scaled (6.56 GHz), now reaches 7.00 GHz.

## Lock window

`pll_pfd` reports on `lock_window` whether the last cycle's phase error, up pulse against down
pulse, was inside ±W, and on `lock_window_wide` inside ±2W, for the controller's phase lock rule.
Both compare the two detector pulses with each other, so that the reset pulse cancels: 1-fin taps
on the detector's `early` and `late` nodes feed an OR, delayed by W in four inverters at
l = 60 nm (two more at l = 135 nm for the wide tap), and an AND that clocks two static flip-flops
at the later pulse's rise; a flip-flop reads inside while its delayed OR is still low. Only
cycles in which both pulses fired clock them, and `preset` clears both (outside). The design
notes (*Lock window*) give each step and failure.

W has to hold the static offset that mismatch leaves at lock. The pump bench reads, at each of
its ten seeds' lock points (the offset search's kept run), the pulse difference at the window's
inputs and the slack at its flip-flop, and moves the pulse difference by the window's own shift
against the nominal detector at the same pulse difference, so the taps', gates' and delay line's
mismatch count in the reading. W is the error at which `lock_window` turns on nominal devices,
by bisection of the detector alone to 0.5 ps, each sign. Pump bench at 895644b, schematic, one run
a corner:

| Figure | tt | ss | ff | ss, −40 C |
|---|---|---|---|---|
| W, smaller sign (other sign) | 76.7 ps (78.9) | 108.8 ps (111.4) | 54.8 ps (57.0) | 89.0 ps (91.5) |
| Reading at lock, mean and standard deviation over ten seeds | −3.6 ± 11.6 ps | −4.2 ± 16.3 ps | −4.2 ± 9.5 ps | −3.7 ± 15.0 ps |
| Bound, mean + 4 standard deviations | 50.1 ps | 69.4 ps | 42.2 ps | 63.7 ps |
| Margin, W less the bound (our row, ≥ 0) | 26.6 ps | 39.4 ps | 12.5 ps | 25.3 ps |
| Misreads (our row, 0): 2W inside, W/2 outside, wide outside at W, wide inside at 3W | 0 | 0 | 0 | 0 |
| Reset pulse, with the window (release run at ded8c16 without) | 68.8 ps (66.4) | 97.9 ps (93.8) | 50.5 ps (48.8) | 84.1 ps |
| CPU-minutes, whole bench | 5.64 | 5.96 | 6.80 | 6.10 |

Ff and ss at −40 C have the least margin, and W at ss comes out at 109 ps, since the delay line
grows about twice from ff to ss while the spread of the reading grows 1.7 times. The widest W, 111
ps, needs R ≥ 19 in-window cycles for `locked`. The window's devices draw their mismatch from a
second stream of each seed, so the pump keeps the draws of every released figure; drawn in netlist
order, the other devices' draws moved and ten new seeds at tt read 20 ps rms (bound 79 ps against
W of 77 ps), at ss 15 ps rms (bound 61 ps): ten seeds pin the spread only to about ±25%. The window
moved the pump bench's nominal offset by +0.2 to +0.4 ps and its spur by −1.2 to +1.0 dB. The loop
bench at tt at 895644b met every loop row, with a static offset of −0.70 ps (−1.22 ps with doubled
wires) against −1.06 ps (−1.61 ps) in the CI run, lock error 0.76 ps (1.30 ps); it was not run at
ss and ff.

The window adds about 30% to each lock run (66 devices; one lock deck run four times each way,
8.6 against 6.6 CPU-seconds) and 35 to 40 CPU-seconds of runs of the detector alone, about 1.5
CPU-minutes a corner in all. It is paid for inside the bench: the ring gain is measured at N = 24
alone while every N shares one pump code (the spur then grows with the ring gain alone, and Kv/f
is flat in N), four ring runs fewer (74 to 78 CPU-seconds), and the lock deck's code lines are set
by sources, with no driver devices (7.4 against 9.4 CPU-seconds a lock run, the same figures to
every printed digit). Against the bench at e7a5aa2, run just after on the same machine under the
same load from other runs: 5.64 against 6.33 CPU-minutes at tt and 6.80 against 7.45 at ff.

## Controller

The controller (`rtl/`, one block a file) runs on the reference clock, with a small Gray-coded
counter on `div_out`. After the bias wait it searches the band with `preset` high: seven decisions,
six binary and one between the two boundary bands, the first four counting K = 10 divider edges
against 10 reference edges, the next two K = 32 and the last K = 16 (0.54 µs in all). It then releases the loop with
`div_load`. It keeps a band and a pump code for every N and relocks from the stored band after an
N change. `locked` asserts after 24 consecutive cycles in which the detector's lock window read
inside ±W with no slip of the divider-minus-reference count, and drops after 4 cycles outside ±2W
or once the count has moved by 2 from its value at lock; the logic bench reads it 0.16 to 0.26 µs
after each N change. A watchdog on `div_out` clears `locked` at once when the reference stops, and
one on the reference starts a search when `div_out` stops. A MODE register sets the post-divider's
ratio, bypass, the hold bit (reset value 1: `clk_out` held low whenever `locked` is low) and
power-down; before it changes band, pump code, M, A or `preset` under the hold, the controller
waits for the post-divider's `held` through two flip-flops (3 reference edges, or 8 on a
time-out). The note *Controller* gives its ports, register map, constants, sequences, special
cases and logic bench.

## Controller flow

`make flow` (the bench `flow`, `lomswallowpll/flow.py`) takes `pll_controller` through the stock
ORFS Makefile on ASAP7 from an empty folder, with `flow/config.mk` and `flow/constraint.sdc`, and
then times the routed design itself with OpenSTA.

- Synthesis: slang front end, slow Liberty (`CORNER = WC`). ABC gets a 2 ns target and the
  platform's adder map is off: the lock monitor's window arithmetic runs from the falling-edge
  synchroniser to the rising edge, half a reference period, and the ripple full adders of the map
  missed it by about 100 ps at the slow corner after global routing.
- Floorplan: 30% core utilisation, placement density 0.40, 1 µm margin: a 34.7 µm square die.
- Repair: `CORNERS = slow fast` (the platform's WC and BC Liberty), 20 ps setup and hold margins.
  Repair after the tree runs in `flow/post_cts.tcl` with the SDC read again and the tree marked
  built (`SKIP_CTS_REPAIR_TIMING = 1`).
- Judgement: one OpenSTA session a corner, that corner's Liberty alone, RC from the routed
  design's SPEF, the committed SDC, propagated clocks and 5% derates (late 1.05, early 0.95).
  `violations` is the detailed router's DRC count, checked against its metrics, plus the antenna
  violations of `check_antennas`. A missing report or figure, or an SDC pattern that matches
  nothing, fails the bench.

| Clock or port | Constraint | Reason |
|---|---|---|
| `clk` | 4 ns | Reference, 250 MHz |
| `div_out` | 1.8 ns | The ring's top frequency at ff (8.75 GHz) over N = 16 |
| Gray counts and flags into the first synchroniser stage, both ways (divider count, search flag, reference watchdog's flag; reference count, watchdogs' arming) | Max delay 1.8 ns, latency ignored; no hold check | A sample reads one of two neighbouring Gray codes; OpenSTA has no bus skew check |
| Synchronised reset and search clear into the `div_out` counters' clears, the decision's K into the search flag | Max delay 1.0 ns, latency ignored; no hold check | The clear ends at the falling edge, 2 ns before the first divider edge; K changes only inside the clear |
| Paths through the asynchronous set of `reference_lost` | False path | It sets while `clk` is stopped, and ends while D equals Q |
| `lock_window`, `lock_window_wide` | Input on `clk`, no delay outside | Asynchronous, into two flops on the falling edge |
| Register bus in, `reg_read_data`, `locked`, `cal_fail` | 1.6 ns outside (40%), input at least 50 ps | Host logic on the reference clock |
| `band`, `icp`, `m`, `a`, `preset`, `div_load` | 2.0 ns outside, 4 fF | Route into the transistor blocks and the divider's retiming of `div_load` |
| `rst_n` | False path | Asynchronous assertion, release through the two-flop reset synchroniser |

The result, from a single run of `signoff sim signoff/lomswallowpll.toml flow -j 1` at e76c63e,
made alone, with the phase-window lock monitor and both watchdogs:

| Figure | Slow (WC Liberty) | Fast (BC Liberty) |
|---|---|---|
| Worst setup slack | 0.318 ns (the lock monitor's half-period path from the falling-edge Gray synchroniser into the count's value at lock) | 0.842 ns |
| Worst hold slack | 0.024 ns | 0.014 ns |
| Slew, capacitance and fanout violations | 0 | 0 |
| Detailed-route DRC violations | 0 | |
| Antenna violations | 0 | |

- 3,480 instances in a 36.5 µm square die; the router needed four iterations (583, 81, 43 and 0
  violations).
- The bench took 20.7 CPU-minutes in that run (12.7 minutes of wall time on two threads), against
  the architecture's ceiling of 20; before the watchdogs it took 22.8 in the CI run at 22fc3af
  (setup slack 0.617 ns, 3,135 instances).

## Model and jitter

The phase-domain model (`lomswallowpll/model.py`) closes the loop in Python around blocks measured
at the corner: the ring's table near each lock point, the ring's control input, the pump current at
each register code, the static offset, the filter from the netlist, the filter's preset time
constant, the divider's load latency and the bias start-up at the ring's starve node. It runs the
controller's sequences and its lock rule with the RTL's constants, and gives the bandwidth and
phase margin at every N, the cold lock and the worst relock over every ordered pair of N, and the
time to `locked` after power-up and after each N change. The note *Phase-domain model* has the
details.

- **Ring control input.** 15.86, 15.40 and 16.41 fF at tt, ss and ff (model bench at f1fd09e),
  measured once a bench run by `lomswallowpll.ring_input` and carried by the model, pump and
  jitter benches; the first ring's 4.8 fF was carried before.
- **Load latency.** The model bench reads 25.44 ring cycles at N = 24 at tt (at f1fd09e) and the
  divider bench 22.97 (CI run at 9451d62). Neither is wrong: the reload waits for a frame at a
  prescaler state, so the latency depends on the prescaler's state when `div_load` arrives, one
  cycle less for each cycle later, over one prescaler cycle of 4 ring cycles. The model's load
  deck with its load 1, 2 and 3 cycles later reads 24.44, 23.44 and 22.44, and the second reload
  of the older deck, 1 to 4 cycles later, read 24.10, 23.10, 26.10 and 25.10 (hand runs, tt). The
  two benches load at different states and clock rates, and each reads one point of that range.
  The model carries its one reading at every N; over L ± 3 cycles its rows stay met at tt (design
  notes, Lock on phase and the model's inputs).

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice's
transient is noiseless. The ring's phase noise comes from its impulse sensitivity function (20
charge kicks in one transient at the N = 24 band) and `.noise` at 16 frozen points of its cycle,
split into the ring's own devices and the bias path. The pump and detector noise comes from
`.noise` in each steering state, weighted by its share of the period at lock; the detector's
flip-flops and reset path come from `.noise` of each stage at mid-swing of its edge, as the
divider's five stages from the ring clock to `div_out` do; the filter resistor and a −150 dBc/Hz
reference are added. Each source passes through the loop's transfer functions and is integrated
from 10 kHz to 100 MHz at 6 GHz (`doc/phase_noise.png`, from the model bench at ss at 511c4a1,
before the detector's term). The kit's cards carry no noise parameters, so flicker noise comes
from BSIM-CMG's defaults.

## Post-divider

`pll_postdiv` sits between the ring and the output buffer (architecture, Modes). Each source (the
ring, its /2 and /4 toggles and `ref_in`) has an enable, set by two static flip-flops on that
source's falling edge only while the source is wanted and every other source is idle, so that a
change ends the old clock on a whole cycle, leaves the output low for at least the new clock's low
time and starts the new one on its falling edge. The first high pulse after `hold` falls can be
short at the slow corner: the /1 enable's flip-flops are clocked three inverters past the ring's
fall, and the enable can come after the ring's next rising edge. Out is the OR of each clock AND
its enable, a NAND a source, the three slower ones joined off the /1 path. The toggles run only
while their ratio is wanted or enabled. `hold` and `pd` take every ring source away, `held`
reports that none is enabled, and `pd` clears every flip-flop but the bypass enable, which drops on
`ref_in`'s falling edge so that `pd` cuts no bypassed pulse. The ring node sees 2 + 2 gate fins in
the /1 gate and 2 + 2 in the inverter that clocks the flip-flops, about the buffer's first stage
that it drove before. The cell adds 380 transistors to `pll_top`.

The post-divider bench drives the ring node with a sine squared by a 16-fin driver at or above the
ring's fastest frequency at the corner (8.37, 7.17 and 9.35 GHz, the divider bench's band-0 run
with the divider on the ring, CI run at 9451d62; the bench runs 8.4, 7.2 and 9.4 GHz), and
`ref_in` at 1 GHz, four times the chip's, so that the bypass's two-flop waits fit the run. One run
a corner: `pd` released to /1, a post change to /2, one to /4, and bypass, each counted in a
window of its own, with the duty at the end of the loop bench's stub. The pulse ratio judges the
changes /1 to /2, /2 to /4 and /4 to bypass, in this bench and its sweep; no run judges the first
pulse after the release from `pd`, or a change into /1, which sets the same enable as the release
of `hold`. A pulse within 1 ps of its clock's shortest steady pulse counts as whole: at 50 points
a ring cycle the widths move by up to 0.6 ps with the step sequence (design notes, Post-divider).
`signoff sim signoff/lomswallowpll.toml postdiv --corner C -j 1` at fc9d496, whose cells are
1a66c3d's (schematic, one run at a time, beside other sessions' runs):

| Post-divider bench | tt | ss | ff |
|---|---|---|---|
| Ring (GHz) | 8.4 | 7.2 | 9.4 |
| Miscounts, /1, /2, /4 and bypass | 0 | 0 | 0 |
| Pulse ratio | 1.0038 | 1.0032 | 1.0045 |
| Each change's ratio before the 1 ps allowance (/1 to /2, /2 to /4, bypass) | 1.0043, 0.9993, 0.9995 | 1.0000, 1.0000, 0.9995 | 0.9887, 0.9969, 0.9997 |
| Duty error at the stub, worst of the four | 0.74% | 1.03% | 0.76% |
| CPU-minutes | 1.96 | 1.59 | 1.90 |

The same rows read 0.95 to 1.16 CPU-minutes at 1a66c3d, whose deck had a resistor between the
sine and its first inverter; the rise was not separated from the machine's load.

The loop bench at tt with the post-divider at /1 (`signoff sim signoff/lomswallowpll.toml loop
--corner tt -j 1` at 1a66c3d, schematic, N = 24, with its doubled-wire setting): every loop row
met. Stub duty error 1.34% (0.75% before, with the buffer on the ring), stub edge 14.1 ps, power
1.84 mW, lock error 1.09 ps, static offset −1.03 ps, step error 2.7%, no miscount and no wrong
correction; doubled wires 1.34%, 14.1 ps, lock error 1.63 ps. It took 20.1 CPU-minutes (ten-cycle
run 9.2, settling run 3.8, block runs 5.2) and 17.2 with doubled wires (ten-cycle run 7.6), 37.4
for the command, beside other sessions' simulations: the ten-cycle run, the whole transistor loop,
costs about 1.7 times its 4.3 to 5.4 before, and the loop run is over its ceiling of 16.

`make postdiv-sweep CORNER=C` runs the bench's sequence sixteen times: at 4.0 GHz and at the
ring's fastest, eight runs each, moving the post changes by a quarter ring cycle, the bypass change
by half a ring cycle and the reference by an eighth of its period from run to run, so that the
runs cover both phases of /2 at the /2 to /4 change, every quarter of /4 at the bypass change and
the reference's whole period. ss at a035b0e (`make postdiv-sweep CORNER=ss`, with a resistor
before the sine then and 50 points a cycle at each frequency); ff at ed217b5, each frequency a run
of its own (`signoff sim signoff/lomswallowpll.toml postdiv_sweep --corner ff -D
sweep_frequencies=low` and `=high`, side by side), every run at the 9.4 GHz step, since the
4.0 GHz runs at 50 points a cycle stopped at ff (design notes). Both on the cells of 1a66c3d,
schematic:

| Sweep, 16 runs | ss | ff |
|---|---|---|
| Miscounts | 0 | 0 |
| Pulse ratio, worst (worst change before the allowance) | 1.0021 (0.9972) | 1.0020 (0.9887) |
| Duty error at the stub, worst | 1.03% | 0.78% |
| CPU-minutes | 19.7 | 17.4 (4.0 GHz) + 11.2 (9.4 GHz) |

It was not run at tt.

`make hold-run` runs the ring, bias, post-divider and buffer on transistors into the stub at tt,
with vctrl held at vmid and no divider on the ring, through the same sequence twice: an N change
from 16 to 24 (band 34 to 10) and a search toward N = 17 (trial bands 32, 16, 24, 28 and 30,
ending on 29), first unheld and then held as the contract's controller holds: `hold` rises on a
reference edge, the band steps three reference edges later, and `hold` falls on a reference edge
after the search. Each band runs 2.5 ns where the controller's trials run 128 ns; the ring takes a
band within a cycle or two. Bands from the model bench's tt ring table at vmid (e7a5aa2). At
a035b0e (schematic, 4.7 CPU-minutes); run again on the merged tree with power-down (`make
hold-run` after the CI run at 1a309b4, 6.3 CPU-minutes): unheld 174.2 ps (25.6% short), held
234.16 ps against 234.26 (0.04% short), no output rise between the band step and the release,
`held` before the change, shortest pulse 1.009 of the shorter half-period:

| Held-output run, tt | Unheld | Held |
|---|---|---|
| Shortest period at the stub over the search | 174.1 ps (25.7% short) | 234.1 ps (0.15% short) |
| Shortest period in trial band 16, band 24 | 185.7 ps, 215.0 ps | no output |
| Output rises between the band step and the release | | 0 |

The target is the final band's period after the release, 234.5 ps (4.26 GHz); the held run's
shortest, 234.1 ps, is band 29's own cycle spread (234.3 ps unheld). The unheld 174.1 ps is the
first period across the step from band 10 into the first trial. `held` rose 0.42 ns after
`hold`, before the first of the three reference edges, and the output's shortest pulse around the
hold is 1.010 of the steady clocks' shorter half-period (1 ps allowance). In the first 7 ns the
bypass enable, set by the operating point and not cleared by `pd` (tied low in this deck), kept
the ring off the output until `ref_in`'s second fall; the unheld search starts at 8 ns.

## Power-down

`pd` (active high) is the last port of `pll_bias`, `pll_vco`, `pll_cp` and `pll_div`, and the
post-divider clears its ring enables on it. The controller raises `pd` only after `held`, and holds
`preset` high with it, so the filter follows vmid down.

- Bias: reference, start-up and vmid divider cut off; nbias and vmid low, pbias high. nbias held
  low means the start-up kicks when `pd` falls.
- Ring: each stage loses its supply and a 1-fin pull-down holds each ring node low; the replica
  and the starve node low.
- Pump: every mirror off; source, dump and sink held low.
- Divider: its clock stops low with the ring; the five TSPC outputs held low, so every other node
  sits at a rail.

The power-down bench takes the operating point of `pll_top` with `pd` and `preset` high and
`ref_in` at each level, its shunt raised from 1 GOhm to 1e15 Ohm (with gmin 1e-15) so that a node
held only by leakage shows, and counts the nodes between 10% and 90% of the supply. Taking out the
replica's pull-down reads 82 mV on it and on the ring's bias-filter node, which the count then
finds. The divider's static flip-flops are held at a state the divider stops in through the
operating point and then released for 2 ns, since one settled at its balanced point at the
crossing, and the post-divider's bypass pair, which `pd` does not clear, is held low as the
chip leaves it (design notes, Power-down). Schematic:

| Power-down bench | Supply current | Mid-level nodes | CPU-minutes | Run |
|---|---|---|---|---|
| ss (125 C), rows | 2.41 µA (≤ 20) | 0 | 1.36 | `signoff sim signoff/lomswallowpll.toml powerdown --corner ss` at the post-divider's merge, beside two other runs |
| ff, 125 C, 0.665 V | 5.84 µA | 0 | 1.02 | `make powerdown-crossing` after the post-divider, with its bypass pair held low through the operating point (4.18 µA before the post-divider, at 1fd952f) |

The bias's start-up from `pd` falling to the ring's starve node settling (bias wake deck, cells of
d2540e6, schematic) takes 61.9, 82.0 and 44.9 ns at tt, ss and ff, against 57.3, 77.9 and
42.2 ns from the supply ramp; the controller's wake wait of 100 ns leaves 18 ns at ss. The model
bench runs the same deck at its corner for the wake row.

## Blocks

Leaf cells are xschem schematics in `cells/`, drawn from small symbols that are each drawn once
and sized by instance parameters (inverter, NAND and NOR gates, AOI and OAI gates, transmission
gate, latch, the TSPC, merged-gate, static, reset and clear flip-flops, the detector's delay stage,
the pump's steering bit, the ring stage and its bank bit), joined by wires, with the reason for each size beside the device.
The `.sch` files are the sources. The top level `spice/pll_top.sp` is
hand-written SPICE and joins the blocks with no ideal element between them. `make` netlists the
schematics with xschem and adds the layout estimates that the kit cannot give pre-layout: 0.15 fF
of wire on every net, a route load of 0.08 fF for each transistor gate past four on a net that
spans several cells (counted through instances; about 2.6 fF on the counter clock), both times
`wire_div` in the divider and its symbols, and junction areas from the fin count. A symbol's
subcircuit takes its block's name in the netlist (`pll_div_inverter`), so that blocks share
symbols. Top-level nets carry their wire load only: they are bias lines, static codes and
point-to-point signals. Resistors and capacitors are ideal, scaled by the corner's `rscale` and
`cscale`.

| Cell | Design | Figures (schematic) | Run |
|---|---|---|---|
| `pll_pfd` | Two TSPC flip-flops with weak keepers, NAND and a three-stage reset delay whose last stage is a NAND with `preset_b`, so `preset` holds both flip-flops in reset; the lock window (1-fin taps, OR delayed by W, AND clocking two static flip-flops with a clear, `flop_clear`) | Reset pulse 64 ps (tt), 91 ps (ss), 47 ps (ff) before the window; with it 68.8, 97.9 and 50.5 ps, W 76.7, 108.8 and 54.8 ps | Pump bench, CI run; with the window, pump bench at 895644b |
| `pll_cp` | Binary current steering, one fin a 2.5 µA step; 12-fin switches with half-size dummies and matched drive that makes before it breaks; an amplifier trims the sink so that the real up and down currents meet on the dump node, and keeps running through `preset` | 41.1 / 41.0 µA up / down at code 18 (tt), match within 0.5% at every corner with a lock pattern; static offset 0.26, 0.50 and −0.04 ps (tt, ss, ff) | Pump bench, CI run |
| `pll_lf` | R 8 kOhm, C1 8 pF, C2 180 fF; lvt transmission gates preset vctrl and the R–C1 junction | Preset time constant 3.75 ns (tt), 5.46 ns (ss) | Pump bench, CI run |
| `pll_vco` | Three starved inverters (256 fins, l = 40 nm) with a 6-bit bank, at four times the first ring's sizes for noise; the fixed starve current comes from a degenerated replica of `pbias` through a 10 MOhm, 4 pF low-pass (4 kHz), bypassed while `preset` is high; light always-on devices and a 512-fin degenerated pair on vctrl | 2.56 to 8.23 GHz over the bands (tt); Kv 3.19 GHz/V at N = 24 (tt); ring power 1.39 mW (tt), 1.04 (ss), 1.91 (ff) | Ring bench, CI run at 22fc3af |
| `pll_div` | Merged-gate 4/5 TSPC prescaler (child cell `pll_prescaler`), static program (M) and swallow (A) counters on the falling edge, `div_load` retimed on the ring clock, M and A latched at the reload, the terminal count held in a flip-flop on the counter clock, `div_out` from one flip-flop on the ring clock; 443 devices | See the divider's margins above | Divider and prescaler benches |
| `pll_bias` | 10 µA from Vgs over a resistor of the filter's kind, start-up path; vmid from 20 kOhm a side, and from 330 Ohm a side behind wide switches during `preset`, released after the filter's switches open | vmid 0.2 mV apart in and out of `preset` at tt (−3.6 mV at ss); start-up at the ring's starve node 57, 78 and 42 ns (tt, ss, ff); vctrl moves 1.6 mV at release (tt) | Ring, pump and model benches, CI run |
| `pll_outbuf` | Inverters of 4, 24 and 144 p / 112 n fins into the stub | Stub edge 14.1, 21.5 and 10.1 ps, duty error 0.75, 0.62 and 0.94%, 0.27 mW at 6 GHz (tt, ss, ff) | Short buffer deck (ring, bias, divider and buffer into the loop's stub), outside CI; loop bench |
| `pll_postdiv` | /1, /2 and /4 of the ring and `ref_in` (bypass), one enable a source set on its own clock's falling edge through two static flip-flops once every other source is idle, out = OR of clock AND enable (a NAND a source); /2 and /4 toggles stopped by gating their clocks; `hold` and `pd` leave out low, `held` is high while no ring source is enabled; 2 + 2 gate fins on the ring, 380 transistors | Each ratio counted right and changes whole at 8.4, 7.2 and 9.4 GHz (tt, ss, ff); duty error at the stub 0.74, 1.03 and 0.76% | Post-divider bench at fc9d496 (cells of 1a66c3d) |

## Ports of pll_top

| Port | Dir | Description |
|---|---|---|
| `vdd`, `vss` | supply | 0.7 V ±5% |
| `ref_in` | in | 250 MHz reference |
| `clk_out` | out | Output clock to the clock-tree stub |
| `div_out` | out | Divided clock to the detector and to the controller |
| `band0` … `band5` | in | Capacitor bank code; a higher code is a lower frequency |
| `icp0` … `icp5` | in | Pump current code, 2.5 µA a step |
| `m0` … `m2`, `a0`, `a1` | in | Divider program, N = 4M + A, M = 4 to 6, A = 0 to 3 |
| `preset` | in | Detector held in reset, pump's trimming loop left running with no output current, vctrl and the R–C1 junction held at vmid, the ring's bias filter bypassed |
| `div_load` | in | One reference period long; retimed on the ring clock, it latches M and A and reloads both counters once, so that the first `div_out` edge comes about N ring cycles after its rising edge |
| `lock_window` | out | 1 while the last cycle in which both detector pulses fired had a phase error inside ±W (W 54.8 to 108.8 ps over corners); held through cycles with one pulse, 0 during `preset` |
| `lock_window_wide` | out | The same inside ±2W |
| `post0`, `post1` | in | Post-divider ratio: 0 = /1, 1 = /2, 2 and 3 = /4 |
| `bypass` | in | `clk_out` carries `ref_in` |
| `hold` | in | `clk_out` held low; its first high time after `hold` falls can be short at the slow corner |
| `pd` | in | Power-down: bias, ring, pump and divider off with every node at a rail, `clk_out` low, the post-divider's ring enables cleared; the controller holds `preset` high with it |
| `held` | out | No ring clock reaches `clk_out` (high in bypass too); asynchronous to the reference |

## Running

Two commands, from the project's root, after `python3 -m pip install -r requirements.txt`:

- `make loop` builds the netlists and runs the loop bench at tt (N = 24), with the doubled-wire
  variant beside it: a settling run with the ring and divider fitted at the corner and ten
  reference cycles of the whole transistor loop. It draws the lock transient
  (`doc/lock_transient.png`), prints the table of rows, whatever they read, and exits with the
  simulation's status; `make loop CORNER=ss DIVISOR=16` runs another corner and N, into a folder
  of its own and a plot under `build/`. `make loop-whole CORNER=ss WIRE_DIV=1 DIVISOR=16` runs the
  whole transistor loop long enough to settle (about 50 CPU-minutes, outside CI). `make tuning` draws
  the ring's tuning curves at tt, ss and ff (`doc/tuning.png`), `make phase-noise` the phase noise
  by source at ss (`doc/phase_noise.png`), `make spur` the reference spur at tt from the pump
  bench's worst N and seed (`doc/spur.png`), `make relock` the model's worst relock at tt
  (`doc/relock_transient.png`), `make flow` the controller's flow, and `make divider-sweep
  CORNER=ss WIRE_DIV=2 JOBS=2` the divider at every N from 1.0 to 7.2 GHz, `make postdiv-sweep
  CORNER=ss` the post-divider's changes over phases at 4.0 GHz and the ring's fastest, and `make
  hold-run` the held output on transistors through a band step and a search.
- `make test` runs the Python tests and then `signoff run signoff/lomswallowpll.toml`. This is what
  `.ci/run` calls, after it installs the Python packages (cocotb among them) and, where the machine
  lacks them, the EDA tools.

`signoff` is the project's sign-off tool, and the project needs it installed (`signoff help`). It
runs every bench at the corners of the specification, reruns the rows that each fault must fail,
and holds each figure to its limit. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which
`.ci/run` prints. Each row there gives the reason, and every row of the specification that is not
met yet, and every part not built yet, is listed.

Every figure in this file comes from the schematic or from the model, as its row says (nothing is
drawn on this kit), from the run named beside it.
