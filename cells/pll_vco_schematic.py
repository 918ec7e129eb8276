from pathlib import Path

lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {written by cells/pll_vco_schematic.py from its device list; edit the script, not this file}'
         ' -400 -600 0 0 0.25 0.25 {}']
label = [0]
def lab(x, y, net):
    label[0] += 1
    lines.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label[0]} lab={net}}}')
def text(x, y, s):
    lines.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')
def fet(kind, x, y, name, model, l, nfin, d, g, s, b, note=None):
    sym = 'nfet.sym' if kind == 'n' else 'pfet.sym'
    lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}')
    if kind == 'n':
        lab(x + 20, y - 30, d); lab(x + 20, y + 30, s)
    else:
        lab(x + 20, y - 30, s); lab(x + 20, y + 30, d)
    lab(x - 20, y, g); lab(x + 20, y, b)
    if note:
        text(x + 60, y - 10, note)
def cap(x, y, name, value, a, b, note=None):
    lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*cscale\\}}" m=1}}')
    lab(x, y - 30, a); lab(x, y + 30, b)
    if note:
        text(x + 30, y - 10, note)
def res(x, y, name, value, a, b, note=None):
    lines.append(f'C {{res.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*rscale\\}}" m=1}}')
    lab(x, y - 30, a); lab(x, y + 30, b)
    if note:
        text(x + 30, y - 10, note)

# PORTS
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vctrl')] + [('ipin', f'band{k}') for k in range(6)] + \
        [('ipin', 'nbias'), ('ipin', 'pbias'), ('ipin', 'preset'), ('opin', 'out')]
for index, (kind, net) in enumerate(ports):
    lines.append(f'C {{{kind}.sym}} -400 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}')

# BIAS COPY
text(-400, -1080, 'fixed starve current: a degenerated copy of pbias, low-passed at 4 kHz; nbias unused')
fet('p', 0, -900, 'N1', 'pmos_rvt', '20n', 48, 'replica', 'pbias', 'vdd', 'vdd', 'nfin 48: 120 uA, 2.5 uA a fin as in the pbias diode, charges C1 in about 30 ns')
fet('n', 300, -900, 'N2', 'nmos_rvt', '20n', 24, 'replica', 'replica', 'replica_source', 'vss', 'diode, 24 fins of the 36-fin copy')
res(300, -800, 'R1', '1.867k', 'replica_source', 'vss', '0.22 V of degeneration at 120 uA')
res(600, -900, 'R2', '10meg', 'replica', 'bias_ring', 'filter corner 4 kHz; noise of R2 falls as 1/f above it')
cap(900, -900, 'C1', '4p', 'bias_ring', 'vss', 'C1 and R2: the kT/C floor and the leakage across R2 meet here')
text(-400, -1040, 'bypass closed while preset is high, so the filter follows the bias through start-up and band search')
fet('n', 1200, -900, 'N3', 'nmos_rvt', '20n', 4, 'replica', 'preset', 'bias_ring', 'vss', 'bypass, rvt so it leaks little across R2 when hot')
fet('p', 1500, -900, 'N4', 'pmos_rvt', '20n', 24, 'replica', 'preset_b', 'bias_ring', 'vdd', 'nfin 24: about 1.5 kOhm near 0.55 V, so C1 settles in 100 ns at ss; 8 fins took 140 ns')
fet('n', 1800, -900, 'N5', 'nmos_rvt', '20n', 2, 'preset_b', 'preset', 'vss', 'vss', 'preset complement')
fet('p', 2100, -900, 'N6', 'pmos_rvt', '20n', 2, 'preset_b', 'preset', 'vdd', 'vdd')
fet('n', 0, -600, 'N7', 'nmos_rvt', '20n', 36, 'starve_p', 'bias_ring', 'fixed_source', 'vss',
    'nfin 36: 180 uA, 1.5 times the replica')
res(300, -600, 'R3', '1.244k', 'fixed_source', 'vss', '1.867k x 24 / 36; degeneration sets the noise near 4kT/R')

# CONTROL CURRENT
text(-400, -480, 'tuning: resistor-degenerated complementary pair on vctrl, Kv/f near 0.5 /V with the light starve')
fet('n', 600, -300, 'N8', 'nmos_rvt', '20n', 128, 'starve_p', 'vctrl', 'source_n', 'vss', 'nfin 128: 1/gm small beside R4')
res(600, -200, 'R4', '10k', 'source_n', 'vss', '10k with R5 sets Kv/f')
fet('p', 900, -300, 'N9', 'pmos_rvt', '20n', 128, 'starve_p', 'vctrl', 'source_p', 'vdd', 'nfin 128: takes current away as vctrl falls')
res(900, -400, 'R5', '10k', 'vdd', 'source_p')
fet('p', 1200, -300, 'N10', 'pmos_rvt', '20n', 30, 'starve_p', 'starve_p', 'vdd', 'vdd', 'diode, headers mirror 1.6:1')
fet('p', 1500, -300, 'N11', 'pmos_rvt', '20n', 30, 'starve_n', 'starve_p', 'vdd', 'vdd', 'copy to the footer diode')
fet('n', 1800, -300, 'N12', 'nmos_rvt', '20n', 30, 'starve_n', 'starve_n', 'vss', 'vss', 'diode, footers mirror 1.6:1')

# RING
name = [13]
def next_name():
    name[0] += 1
    return f'N{name[0] - 1}'
weights = [0.457, 0.816, 1.521, 2.921, 5.711, 11.289]
cap_index = [2]
for stage in range(3):
    node_in = f'ring{(stage + 2) % 3 + 1}'
    node = f'ring{stage + 1}'
    y = 200 + 700 * stage
    text(-400, y - 80, f'stage {stage + 1}')
    fet('p', 0, y, next_name(), 'pmos_rvt', '20n', 48, f'header{stage + 1}', 'starve_p', 'vdd', 'vdd',
        'nfin 48: starve header' if stage == 0 else None)
    fet('p', 0, y + 120, next_name(), 'pmos_rvt', '40n', 64, node, node_in, f'header{stage + 1}', 'vdd',
        'l=40n for flicker, nfin 64 so the headers and footers set the delay' if stage == 0 else None)
    fet('n', 0, y + 240, next_name(), 'nmos_rvt', '40n', 64, node, node_in, f'footer{stage + 1}', 'vss')
    fet('n', 0, y + 360, next_name(), 'nmos_rvt', '20n', 48, f'footer{stage + 1}', 'starve_n', 'vss', 'vss',
        'nfin 48: starve footer' if stage == 0 else None)
    fet('p', -300, y, next_name(), 'pmos_rvt', '20n', 3, f'header{stage + 1}', 'vss', 'vdd', 'vdd',
        'nfin 3: always on beside the header, so the starve is light; 5 fins spread ff from ss too far' if stage == 0 else None)
    fet('n', -300, y + 360, next_name(), 'nmos_rvt', '20n', 3, f'footer{stage + 1}', 'vdd', 'vss', 'vss')
    cap_index[0] += 1
    cap(400, y, f'C{cap_index[0] - 1}', '0.5f', node, 'vss', 'fixed load, sets band 0 near 6.6 GHz at ss and 8.7 GHz at ff' if stage == 0 else None)
    for bit in range(6):
        x = 700 + 300 * bit
        cap_index[0] += 1
        cap(x, y, f'C{cap_index[0] - 1}', f'{weights[bit]}f', node, f'bank{stage + 1}_{bit}')
        fet('n', x, y + 200, next_name(), 'nmos_rvt', '20n', 2 ** bit, f'bank{stage + 1}_{bit}', f'band{bit}', 'vss', 'vss')
    if stage == 0:
        text(700, y - 80, 'bank: switch nfin = bit weight, C raised on low bits for the 0.15 fF floating-node load; 26 fF in all puts band 63 below 3.85 GHz at ff')

# OUTPUT BUFFER
y = 2400
text(-400, y - 80, 'buffer keeps divider and output loads off the ring')
fet('p', 0, y, next_name(), 'pmos_rvt', '20n', 2, 'buffer', 'ring1', 'vdd', 'vdd', 'nfin 2: light load on ring1')
fet('n', 0, y + 120, next_name(), 'nmos_rvt', '20n', 2, 'buffer', 'ring1', 'vss', 'vss')
fet('p', 300, y, next_name(), 'pmos_rvt', '20n', 6, 'out', 'buffer', 'vdd', 'vdd', 'nfin 6: drives divider clock and output buffer')
fet('n', 300, y + 120, next_name(), 'nmos_rvt', '20n', 6, 'out', 'buffer', 'vss', 'vss')

Path(__file__).with_name('pll_vco.sch').write_text('\n'.join(lines) + '\n')
