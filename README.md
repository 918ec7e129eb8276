# lomswallowpll

lomswallowpll is a charge-pump PLL that multiplies a 250 MHz reference by an integer N from 16 to
24 (4.0 to 6.0 GHz) for the core clock of a many-core accelerator. It is transistor-level clocking
IP on ASAP7 at 0.7 V ±5% from −40 to 125 C, pre-layout. The ring oscillator's range is set by a
binary capacitor bank and its fine tuning by a light current starve. The divider is a pulse-swallow
divider, N = 4M + A, whose 4/5 prescaler is the merged-gate design carried from SiGe current-mode
logic into TSPC latches.

```
ref_in ─▶ PFD ─UP/DN─▶ CP ─▶ filter ─vctrl─▶ ring + bank ─┬─▶ outbuf ─▶ clock-tree stub
           ▲            ▲icp       ▲preset  ▲band          │
           │            │   bias ──┴vmid    │              ▼
           └────div_out─┴───────── divider (4/5 prescaler, M and A counters) ◀─┘
```

## Results

The first loop, on the schematic, at N = 24 for the loop rows. "CI run" is `.ci/run` with
`signoff run` in a clean clone of this project at commit 460aac8; "run directly" is the bench's own
module with the environment that signoff gives it.

| Row | Specification | Result | Run |
|---|---|---|---|
| Lock at tt | ≤ 10 ps over the last 20 reference cycles | 2.86 ps | Loop bench, CI run |
| Start error | ≥ 150 ps | 184.6 ps (tt), 182.6 ps (ss), 185.5 ps (ff) | Loop bench, CI run |
| Lock, doubled divider wires | ≤ 10 ps at tt | 2.11 ps | Loop bench, CI run |
| Lock at ss and ff | ≤ 10 ps | 9.39 ps (ss, little margin), 3.32 ps (ff) | Loop bench, CI run |
| Power at 6 GHz | ≤ 14 mW | 0.55 mW (the whole PLL; ring 0.24 mW) | Loop bench, CI run |
| Coverage | 4.0 to 6.0 GHz at every corner | 2.74 to 7.95 GHz (tt), 2.15 to 6.70 (ss), 3.38 to 8.84 (ff) | Ring bench, CI run |
| Band overlap | ≥ 3% | 11.8% (tt), 7.7% (ss), 15.1% (ff) | Ring bench, CI run |
| Reference spur | ≤ −35 dBc, worst of N = 16, 20, 24 and 10 mismatch seeds | −44.1 dBc (tt), −37.3 dBc (ss), −49.6 dBc (ff) | Pump bench, CI run |
| Division | No miscount, every N, 1.0 to 7.2 GHz | No miscount at tt at 1, 2, 3, 4, 5, 6 and 7.2 GHz (two periods of every N) and at the ring's ceiling, 7.94 GHz; ss, ff and doubled wires not run whole yet | Divider bench, `make divider-sweep CORNER=tt` (100 CPU minutes) |
| Bandwidth, phase margin, cold start, relock, jitter, model agreement | see the specification | not measured: the model is not built | |
| Stub edge (stretch) | ≤ 25 ps | 37 ps (tt), 41 ps (ss, swing 73% of the supply), 28 ps (ff) | Loop bench, CI run |
| Duty error (stretch) | ≤ 5% | 2.1% (tt), 3.0% (ss), 0.9% (ff) | Loop bench, CI run |

The loop run at tt takes 36 CPU minutes, over the 30-minute aim for one corner (loop bench, CI
run, 4 ps steps). The corners are run whole on transistors all the same; the split form, which the
specification allows where a corner's run exceeds 30 minutes, is the next step. The divider bench
needs about 90 CPU minutes a corner setting, so in CI it stops at its 10-minute limit and its three
rows stay pending; `make divider-sweep CORNER=tt` runs it whole outside CI. The CI run took
49 minutes of `signoff run` on 8 cores.

The loop starts from a preset band and vctrl with the reference 185 ps ahead of the divider, as
`doc/lock_transient.png` shows. In the first reference period vctrl rises from 0.33 V to 0.60 V
before the first reference edge, so the settling is not yet a clean phase-step response. The pump's
trimming loop is not at its lock state at the start of the run; this is open and bears on the model
agreement row, which comes with the model.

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
- **Retimed reload.** `div_load` comes from a 250 MHz controller and lasts several prescaler
  cycles, so it passes a two-flop synchroniser and an edge detector and reloads the counters once,
  a fixed latency after its rising edge.

## Blocks

Leaf cells are xschem schematics in `cells/`. Each is written from a device list by its script
(`cells/NAME_schematic.py`, through `lomswallowpll/schematic.py`), with the reason for each size as
a text beside the device; `pll_outbuf` is drawn by hand. The top level `spice/pll_top.sp` is
hand-written SPICE and joins the blocks with no ideal element between them. `make` netlists the
schematics with xschem and adds the layout estimates that the kit cannot give pre-layout: 0.15 fF
of wire on every net (0.15 fF × `wire_div` in the divider) and junction areas from the fin count.
Resistors and capacitors are ideal, scaled by the corner's `rscale` and `cscale`.

| Cell | Design | First figures, tt | Run |
|---|---|---|---|
| `pll_pfd` | Two TSPC flip-flops with weak keepers, NAND and a three-inverter reset delay | Reset pulse 64 to 74 ps (92 ps at ss, over the 80 ps target) | Pump bench, run directly; ss from a scratch deck |
| `pll_cp` | Binary current steering, one fin a 2.5 µA step; an amplifier trims the sink so that the real up and down currents meet on the dump node | 26.3, 101.4 and 144.0 µA at codes 12, 44 and 63; up/down within 3.3% at code 44, 17.9% at code 12 | Pump bench, run directly |
| `pll_lf` | R 8 kOhm, C1 8 pF, C2 180 fF; lvt transmission gates preset vctrl and the R–C1 junction | Preset time constant 3.44 ns (250 Ohm switches) | Pump bench, run directly |
| `pll_vco` | Three fully starved inverters (l = 40 nm) with a 6-bit bank; starve current 60 µA from the bias plus a degenerated complementary pair on vctrl | 2.74 to 7.95 GHz over the bands; Kv 2.9 GHz/V at N = 24 (band 11); 0.24 mW | Ring bench |
| `pll_div` | Merged-gate 4/5 TSPC prescaler, static program (M) and swallow (A) counters on the falling edge, retimed `div_load`, registered `div_out`; 301 devices | No miscount at 1 to 7.2 GHz and at the ring's ceiling (7.94 GHz); reload 30 input cycles (M + 3 counter edges) after `div_load` at M = 5; 0.018 mW at 6 GHz as the bench reads it, far under the 1.5 mW budget and not yet checked against a hand estimate | `make divider-sweep CORNER=tt` |
| `pll_bias` | 10 µA from Vgs over a resistor of the filter's kind, start-up path, vmid from a divider with strong drivers during preset | icp × R within 1.063:1 over corners; bias settled 11.0 ns after a 20 ns supply ramp | Pump bench, run directly; corners from scratch decks |
| `pll_outbuf` | Inverters of 2, 8 and 32 fins into the stub | Stub edge 37 ps (stretch 25 ps), duty error 2.1% | Loop bench, CI run |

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
| `preset` | in | Pump off, vctrl and the R–C1 junction held at vmid |
| `div_load` | in | Reloads both counters once, a fixed latency after its rising edge |

The controller that drives `band`, `icp`, `m`, `a`, `preset` and `div_load` is not built yet. Its
rules, including the fixes from the second review of the plan, are in the note *Controller*. In the
loop bench these inputs are static levels.

## Running

Two commands, from the project's root, after `python3 -m pip install -r requirements.txt`:

- `make loop` builds the netlists and runs the whole transistor loop at tt (N = 24), then writes
  the lock transient to `doc/lock_transient.png`. `make tuning` does the same for the ring's tuning
  curves (`doc/tuning_tt.png`).
- `make test` runs the Python tests and then `signoff run signoff/lomswallowpll.toml`. This is what
  `.ci/run` calls, after it installs the Python packages.

`signoff` is the project's sign-off tool, and the project needs it installed (`signoff help`). It
runs every bench at the corners of the specification and holds each figure to its limit. Its last
line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which `.ci/run` prints. Each row there gives the
reason, and every row of the specification that is not met yet, and every part not built yet, is
listed.

Every figure in this file comes from the schematic (nothing is drawn on this kit), from the run
named beside it. Random jitter is not estimated yet: the noiseless transient gives no random
jitter, and the estimate from the ring's impulse sensitivity and `.noise` of the pump and detector
is still to be built.
