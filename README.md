# lomswallowpll

lomswallowpll is a charge-pump PLL that multiplies a 250 MHz reference by an integer N from 16 to
24 (4.0 to 6.0 GHz) for the core clock of a many-core accelerator. It is transistor-level clocking
IP on ASAP7 at 0.7 V ±5% from −40 to 125 C, pre-layout. The ring oscillator's range is set by a
binary capacitor bank and its fine tuning by a light current starve, whose fixed part comes through
a 4 kHz low-pass. The divider is a pulse-swallow divider, N = 4M + A, whose 4/5 prescaler is the
merged-gate design carried from SiGe current-mode logic into TSPC latches. A SystemVerilog
controller searches the band for each N, sets the pump current from one register table, and
reports lock.

```
ref_in ─▶ PFD ─UP/DN─▶ CP ─▶ filter ─vctrl─▶ ring + bank ─┬─▶ outbuf ─▶ clock-tree stub
           ▲            ▲icp       ▲preset  ▲band          │
           │            │   bias ──┴vmid    │              ▼
           └────div_out─┴───────── divider (4/5 prescaler, M and A counters) ◀─┘
                        controller (ref and div_out domains): band[N], icp[N], M, A, preset, div_load, locked
```

## Results

The second loop, on the schematic, at N = 24 for the loop rows. "CI run" is `.ci/run` in a clean
clone of this project at commit a057a93, with an empty HOME. The model bench at ff stopped in that
run on a noise deck's operating point (see the note *Design notes*, *Model and jitter*); its ff column is
from `signoff sim signoff/lomswallowpll.toml model --corner ff` in a clean clone at 4f5ad8b, which
adds a 100 GOhm shunt to that deck and changes nothing else that the model bench reads. The tt and
ss jitter figures come from the deck without the shunt. Model rows come from the
phase-domain model fed by that bench's block runs at the corner; every other row from transistors.

| Row | Specification | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Coverage (GHz) | 4.0 to 6.0 | 2.55 to 7.76 | 1.94 to 6.55 | 3.30 to 8.76 | Ring bench, CI run |
| Band overlap | ≥ 3% | 12.4% | 10.6% | 14.2% | Ring bench, CI run |
| Bandwidth (MHz, worst over N) | 8 to 16 | 11.0 to 11.8 | 9.6 to 11.0 | 12.2 to 12.7 | Model bench (model) |
| Phase margin (worst over N) | ≥ 55° | 62.3° | 64.4° | 59.0° | Model bench (model) |
| Cold lock, band search included | ≤ 2 µs (stretch 1 µs) | 1.33 µs | 1.44 µs | 1.34 µs | Model bench (model) |
| Relock, worst ordered pair of N | ≤ 400 ns | 276 ns (18 → 17) | 384 ns (20 → 16) | 292 ns (22 → 16) | Model bench (model) |
| Random jitter at 6 GHz, estimate | ≤ 5 ps (stretch 4 ps) | 3.02 ps | 3.67 ps | 2.58 ps | Model bench (model, from simulated sensitivities and device noise) |
| Reference spur, worst of N = 16, 20, 24 and 10 seeds | ≤ −35 dBc | −63.9 dBc | −59.6 dBc | −61.5 dBc | Pump bench, CI run |
| Power at 6 GHz | ≤ 14 mW at tt | 0.73 mW | | | Loop bench, CI run |
| Start error of the loop run | ≥ 150 ps | 183.8 ps | 182.8 ps | 185.7 ps | Loop bench, CI run |
| Lock error, last 20 reference cycles | ≤ 10 ps | **15.5 ps, missed** | **11.4 ps, missed** | **13.9 ps, missed** | Loop bench, CI run |
| Lock error, doubled divider wires | ≤ 10 ps at tt | **16.6 ps, missed** | | | Loop bench, CI run |
| Model against transistors, phase step | ≤ 20% | 10.3% | 15.0% | 6.4% | Loop bench, CI run |
| Logic bench failures | 0 | 0 of 369 checks | | | Logic bench, CI run |
| Outputs unknown after reset | 0 | 0 of 29 bits | | | Logic bench, CI run |
| Division | No miscount, every N, 1.0 to 7.2 GHz | Not run in CI (pending); the first loop's sweep at tt counted every N right | | | `make divider-sweep CORNER=tt` |
| Logic slack and routing | | Not built yet (pending) | | | |
| Stub edge (stretch) | ≤ 25 ps | 37.6 ps | 42.5 ps | 25.8 ps | Loop bench, CI run |
| Duty error (stretch) | ≤ 5% | 2.0% | 2.8% | 0.8% | Loop bench, CI run |

Rows of our own configuration, from the same loop runs:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Static offset, mean over the lock window | ±3 ps | **−7.7 ps** | **−7.1 ps** | **−4.8 ps** |
| Drift over the lock window | ≤ 2 ps | **6.8 ps** | **4.3 ps** | **6.3 ps** |
| vctrl move from release to the first reference edge (printed) | | 1.5 mV | 1.2 mV | 1.9 mV |

The lock rows miss because the loop run is not long enough to settle. After a 184 ps phase step
the loop undershoots 14% (tt) and creeps back with the tail of the filter's zero (R × C1 = 64 ns),
so the window still drifts 4 to 7 ps and its mean carries the tail: the pump bench's offset search
at the lock pattern gives 0.26, 0.50 and −0.04 ps of static offset at tt, ss and ff, against the
−4.8 to −7.7 ps that the window's mean reads. Settling needs about 280 ns of loop, about
34 CPU-minutes a run, which is over the 30 a corner that the specification allows for a whole run,
so the fix is the specification's split form, which is not built. Each attempt is on the pending
list. The first loop met these rows with a start kick in its transient and a pump code chosen per
corner, which the repairs below removed.

The run starts with `preset` held through the operating point and released 1 ns before the first
reference edge, as the controller releases it. The band is chosen by a search at the preset level of
vmid, and the reference is that band's vmid frequency over 24 (247.8, 250.3 and 250.9 MHz at tt,
ss and ff), so that vmid is the lock voltage and the start is a phase step alone; at 250 MHz the
band's 0.9% error at tt makes a slow pull-in instead. `doc/lock_transient.png` shows the tt run with
the model from the same start, and vctrl over the first 10 ns.

### Crossings

The ring and pump benches at the crossings, each by `signoff sim signoff/lomswallowpll.toml BENCH`
with the corner and `--at` settings below (schematic, one run each, outside CI). Every row meets
its limit at every crossing.

| Crossing | `--corner`, `--at` | Coverage (GHz) | Overlap | Spur, worst of N and seeds | Offset, nominal (worst seed) | Ring, pump CPU-minutes |
|---|---|---|---|---|---|---|
| ss, −40 C | ss, temp=-40 | 1.91 to 6.63 | 9.4% | −59.2 dBc | −0.11 ps (36.9 ps) | 3.2, 11.3 |
| ff, 125 C, 0.665 V | ff, temp=125, vdd=0.665 | 3.04 to 7.86 | 11.9% | −63.5 dBc | 0.76 ps (21.4 ps) | 2.3, 7.3 |
| ss devices, low passives | ss, rscale=0.85, cscale=0.90 | 2.47 to 7.25 | 10.5% | −56.8 dBc | 0.76 ps (−16.1 ps) | 2.7, 7.5 |
| ff devices, high passives | ff, rscale=1.15, cscale=1.10 | 2.49 to 7.49 | 13.4% | −60.3 dBc | 0.34 ps (35.3 ps) | 3.4, 12.6 |

- The offset is the pump bench's static offset at the lock pattern; the worst seed is over its ten
  mismatch seeds (see the pending row on offset mismatch). At ss and −40 C and at ff with high
  passives the worst seed reaches 36.9 and 35.3 ps, against 18 to 21 ps at the corners, with the
  spur still at least 21 dB inside the specification.
- The pump bench's lock runs fall back from `reltol=1e-5` to the default where their operating
  point fails: 8 of 31 at ss and −40 C, 4 of 34 at ff with high passives, none at the other two
  (3 of 27 at tt).
- The pump bench took 7.3 to 12.6 CPU-minutes against its ceiling of 8, and the ring bench 2.3
  to 3.4 against 3.
- With the divider on the ring, the operating point needs the divider held in a legal state and
  nodesets on the bias (see *Design notes*, *Second loop: ring and bias*).

### CPU time

CPU minutes of each bench in the CI run (8 cores), from the `cpu_minutes` that each bench prints:

| Bench | tt | ss | ff | Ceiling a run (architecture) |
|---|---|---|---|---|
| Ring | 2.7 | 3.2 | 2.5 | 3 |
| Pump | 9.6 | 8.8 | 10.6 | 8 |
| Model | 13.0 | 11.8 | 14.3 (run at 4f5ad8b) | 6 |
| Loop | 23.9 (22.4 with doubled wires) | 25.0 | 24.0 | 18 |
| Logic | 0.9 | | | 1 |
| Divider | stops at its time-out at each corner and wire load | | | 5 |

The whole CI run took 43.7 minutes on 8 cores and 209 CPU-minutes (the user time of `.ci/run`),
with `signoff run` and its two faults, against the architecture's budget of about 200 (aim 170).
The divider bench's time-outs took about 36 of them, since CI triples each time-out; its limit is
now one minute, which saves about 18. The loop-gain fault reruns the model bench at every corner,
about 38 CPU-minutes. On a 2-core machine the run would need about 105 of its 120 minutes, which
leaves little room; the model and loop benches are over their ceilings and stay on the pending list.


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
  and q1, so clock to `div_out` is one flip-flop (49 ps at tt, 94 ps at ss with doubled wires), and
  no gate joins two registers that switch on the same edge.
- **One counter clock stage.** The counter clock comes from `q2_b` through an inverter with a low
  trip point, so a dip of `q2_b` does not pass, and each counter flip-flop makes its own inverted
  phase.

The merged gates should remove the modulus-selection gates from the 4/5 loop. The divider bench
runs a conventional 4/5 prescaler beside ours, with the same three TSPC flip-flops, devices and
loads and the two AND gates as separate gates in the loop (kept in the bench, not in the product).
Driven through the divider's own input buffer, both reach the same ceiling within a bisection step:
the buffer's clock stops swinging first (at 22.7 GHz at tt it swings 0.04 to 0.62 V). So on this
kit, with this buffer, the merge gains nothing measurable at the ceiling, and both ceilings sit two
to three times above the ring's fastest frequency. The ratio is in the margins table below.

## Controller

The controller (`rtl/`, one block a file) runs on the reference clock, with a small Gray-coded
counter on `div_out`. After the bias wait it searches the band with `preset` high: seven decisions,
six binary and one between the two boundary bands, each counting K = 32 divider edges against 32
reference edges. It then releases the loop with `div_load`. It keeps a band and a pump code for
every N, relocks from the stored band after an N change, and drops `locked` once the
divider-minus-reference count, accumulated across 64-cycle windows, has moved by 2. The note
*Controller* gives its ports, register map, constants, special cases and logic bench.

## Model and jitter

The phase-domain model (`lomswallowpll/model.py`) closes the loop in Python around blocks measured
at the corner: the ring's table near each lock point, the pump current at each register code, the
static offset, the filter from the netlist, the divider's load latency and the bias start-up at the
ring's starve node. It runs the controller's sequences with the RTL's constants, and gives the
bandwidth and phase margin at every N, the cold lock and the worst relock over every ordered pair
of N. The note *Phase-domain model* has the details.

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice's
transient is noiseless. The ring's phase noise comes from its impulse sensitivity function (20
charge kicks in one transient at the N = 24 band) and `.noise` at 16 frozen points of its cycle,
split into the ring's own devices and the bias path. The pump and detector noise comes from
`.noise` in each steering state, weighted by its share of the period at lock, and the filter
resistor, the divider's five stages from the ring clock to `div_out` and a −150 dBc/Hz reference
are added. Each source passes through the loop's transfer functions and is integrated from 10 kHz
to 100 MHz at 6 GHz
(`doc/phase_noise.png`). The kit's cards carry no noise parameters, so flicker noise comes from
BSIM-CMG's defaults.

## Blocks

Leaf cells are xschem schematics in `cells/`. Each is written from a device list by its script
(`cells/NAME_schematic.py`, through `lomswallowpll/schematic.py`), with the reason for each size as
a text beside the device; `pll_outbuf` is drawn by hand. The top level `spice/pll_top.sp` is
hand-written SPICE and joins the blocks with no ideal element between them. `make` netlists the
schematics with xschem and adds the layout estimates that the kit cannot give pre-layout: 0.15 fF
of wire on every net, a route load of 0.08 fF for each transistor gate past four on a net that
spans several cells (counted through instances; about 2.6 fF on the counter clock), both times
`wire_div` in the divider, and junction areas from the fin count. Top-level nets carry their wire
load only: they are bias lines, static codes and point-to-point signals.
Resistors and capacitors are ideal, scaled by the corner's `rscale` and `cscale`.

| Cell | Design | Figures (schematic) | Run |
|---|---|---|---|
| `pll_pfd` | Two TSPC flip-flops with weak keepers, NAND and a three-stage reset delay whose last stage is a NAND with `preset_b`, so `preset` holds both flip-flops in reset | Reset pulse 64 ps (tt), 91 ps (ss), 47 ps (ff) | Pump bench, CI run |
| `pll_cp` | Binary current steering, one fin a 2.5 µA step; 12-fin switches with half-size dummies and matched drive that makes before it breaks; an amplifier trims the sink so that the real up and down currents meet on the dump node, and keeps running through `preset` | 41.1 / 41.0 µA up / down at code 18 (tt), match within 0.5% at every corner with a lock pattern; static offset 0.26, 0.50 and −0.04 ps (tt, ss, ff) | Pump bench, CI run |
| `pll_lf` | R 8 kOhm, C1 8 pF, C2 180 fF; lvt transmission gates preset vctrl and the R–C1 junction | Preset time constant 3.75 ns (tt), 5.46 ns (ss) | Pump bench, CI run |
| `pll_vco` | Three starved inverters (l = 40 nm) with a 6-bit bank; the fixed starve current comes from a degenerated replica of `pbias` through a 10 MOhm, 4 pF low-pass (4 kHz), bypassed while `preset` is high; light always-on devices and a 128-fin degenerated pair on vctrl | 2.55 to 7.76 GHz over the bands (tt); Kv/f 0.50 to 0.55 /V at the N lock points over corners (1.107:1); Kv 3.03 GHz/V at N = 24; 0.41 mW | Ring bench, CI run |
| `pll_div` | Merged-gate 4/5 TSPC prescaler (child cell `pll_prescaler`), static program (M) and swallow (A) counters on the falling edge, `div_load` retimed on the ring clock, M and A latched at the reload, `div_out` from one flip-flop on the ring clock; 415 devices | See the divider's margins below | Divider bench |
| `pll_bias` | 10 µA from Vgs over a resistor of the filter's kind, start-up path; vmid from 20 kOhm a side, and from 330 Ohm a side behind wide switches during `preset`, released after the filter's switches open | vmid 0.2 mV apart in and out of `preset` at tt (−3.6 mV at ss); start-up at the ring's starve node 57, 78 and 42 ns (tt, ss, ff); vctrl moves 1.6 mV at release (tt) | Ring, pump and model benches, CI run |
| `pll_outbuf` | Inverters of 4, 24 and 144 p / 112 n fins into the stub | Stub edge 14.1, 21.5 and 10.1 ps, duty error 0.75, 0.62 and 0.94%, 0.27 mW at 6 GHz (tt, ss, ff) | Short buffer deck (ring, bias, divider and buffer into the loop's stub), outside CI; loop bench |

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

## Running

Two commands, from the project's root, after `python3 -m pip install -r requirements.txt`:

- `make loop` builds the netlists and runs the loop bench at tt (N = 24), with the doubled-wire
  variant beside it: a settling run with the ring and divider fitted at the corner and ten
  reference cycles of the whole transistor loop. It draws the lock transient
  (`doc/lock_transient.png`), prints the table of rows, whatever they read, and exits with the
  simulation's status. `make loop-whole CORNER=tt WIRE_DIV=1` runs the whole transistor loop long
  enough to settle (about 45 CPU-minutes, outside CI). `make tuning` draws the ring's tuning curves
  at tt, ss and ff (`doc/tuning.png`), `make phase-noise` the phase noise by source at ss
  (`doc/phase_noise.png`) and `make divider-sweep CORNER=ss WIRE_DIV=2` the divider at every N
  from 1.0 to 7.2 GHz.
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
