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

@@RESULTS@@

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
transient is noiseless. The ring's phase noise comes from its impulse sensitivity function (44
charge kicks in one transient at the N = 24 band) and `.noise` at 16 frozen points of its cycle,
split into the ring's own devices and the bias path. The pump and detector noise comes from
`.noise` in each steering state, weighted by its share of the period at lock, and the filter
resistor, the divider's output stage and a −150 dBc/Hz reference are added. Each source passes
through the loop's transfer functions and is integrated from 10 kHz to 100 MHz at 6 GHz
(`doc/phase_noise.png`). The kit's cards carry no noise parameters, so flicker noise comes from
BSIM-CMG's defaults.

## Blocks

Leaf cells are xschem schematics in `cells/`. Each is written from a device list by its script
(`cells/NAME_schematic.py`, through `lomswallowpll/schematic.py`), with the reason for each size as
a text beside the device; `pll_outbuf` is drawn by hand. The top level `spice/pll_top.sp` is
hand-written SPICE and joins the blocks with no ideal element between them. `make` netlists the
schematics with xschem and adds the layout estimates that the kit cannot give pre-layout: 0.15 fF
of wire on every net (0.15 fF × `wire_div` in the divider) and junction areas from the fin count.
Resistors and capacitors are ideal, scaled by the corner's `rscale` and `cscale`.

| Cell | Design | Figures (schematic) | Run |
|---|---|---|---|
| `pll_pfd` | Two TSPC flip-flops with weak keepers, NAND and a three-stage reset delay whose last stage is a NAND with `preset_b`, so `preset` holds both flip-flops in reset | Reset pulse 64 ps (tt), 91 ps (ss), 47 ps (ff) | Pump bench, CI run |
| `pll_cp` | Binary current steering, one fin a 2.5 µA step; 12-fin switches with half-size dummies and matched drive that makes before it breaks; an amplifier trims the sink so that the real up and down currents meet on the dump node, and keeps running through `preset` | 41.1 / 41.0 µA up / down at code 18 (tt), match within 0.5% at every corner with a lock pattern; static offset 0.26, 0.50 and −0.04 ps (tt, ss, ff) | Pump bench, CI run |
| `pll_lf` | R 8 kOhm, C1 8 pF, C2 180 fF; lvt transmission gates preset vctrl and the R–C1 junction | Preset time constant 3.75 ns (tt), 5.46 ns (ss) | Pump bench, CI run |
| `pll_vco` | Three starved inverters (l = 40 nm) with a 6-bit bank; the fixed starve current comes from a degenerated replica of `pbias` through a 10 MOhm, 4 pF low-pass (4 kHz), bypassed while `preset` is high; light always-on devices and a 128-fin degenerated pair on vctrl | 2.55 to 7.76 GHz over the bands (tt); Kv/f 0.50 to 0.55 /V at the N lock points over corners (1.107:1); Kv 3.03 GHz/V at N = 24; 0.41 mW | Ring bench, CI run |
| `pll_div` | Merged-gate 4/5 TSPC prescaler, static program (M) and swallow (A) counters on the falling edge, retimed `div_load`, registered `div_out`; 301 devices | No miscount at 1 to 7.2 GHz and at the first ring's ceiling (7.94 GHz); load latency 33.7 ring cycles at N = 24 (tt) | `make divider-sweep CORNER=tt` on the first loop; model bench, CI run |
| `pll_bias` | 10 µA from Vgs over a resistor of the filter's kind, start-up path; vmid from 20 kOhm a side, and from 330 Ohm a side behind wide switches during `preset`, released after the filter's switches open | vmid 0.2 mV apart in and out of `preset` at tt (−3.6 mV at ss); start-up at the ring's starve node 57, 78 and 42 ns (tt, ss, ff); vctrl moves 1.6 mV at release (tt) | Ring, pump and model benches, CI run |
| `pll_outbuf` | Inverters of 2, 8 and 32 fins into the stub | See the stretch rows | Loop bench, CI run |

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
| `div_load` | in | Reloads both counters once, a fixed latency after its rising edge |

## Running

Two commands, from the project's root, after `python3 -m pip install -r requirements.txt`:

- `make loop` builds the netlists and runs the whole transistor loop at tt (N = 24), with the
  doubled-wire variant beside it, then draws the lock transient (`doc/lock_transient.png`) and
  prints the table of rows, whatever they read, and exits with the simulation's status. `make
  tuning` draws the ring's tuning curves (`doc/tuning_tt.png`) and `make phase-noise` the phase
  noise by source at ss (`doc/phase_noise.png`).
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
