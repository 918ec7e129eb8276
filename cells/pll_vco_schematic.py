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
        [('ipin', 'nbias'), ('ipin', 'pbias'), ('opin', 'out')]
for index, (kind, net) in enumerate(ports):
    lines.append(f'C {{{kind}.sym}} -400 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}')

# CONTROL CURRENT
text(-400, -480, 'starve current: 60 uA from nbias plus a resistor-degenerated complementary pair on vctrl, Kv/f near 0.45 /V')
fet('n', 0, -300, 'N1', 'nmos_rvt', '20n', 24, 'starve_p', 'nbias', 'vss', 'vss', 'nfin 24: 60 uA fixed part of the starve')
fet('n', 300, -300, 'N2', 'nmos_rvt', '20n', 32, 'starve_p', 'vctrl', 'source_n', 'vss', 'nfin 32: low Vgs leaves headroom for R1, 1/gm small beside R1')
res(300, -200, 'R1', '29k', 'source_n', 'vss', '29k with R2 sets Kv/f; more leaves ss bands short of room')
fet('p', 600, -300, 'N3', 'pmos_rvt', '20n', 32, 'starve_p', 'vctrl', 'source_p', 'vdd', 'nfin 32: takes current away as vctrl falls')
res(600, -400, 'R2', '29k', 'vdd', 'source_p')
fet('p', 900, -300, 'N4', 'pmos_rvt', '20n', 8, 'starve_p', 'starve_p', 'vdd', 'vdd', 'diode, headers mirror 6:1')
fet('p', 1200, -300, 'N5', 'pmos_rvt', '20n', 8, 'starve_n', 'starve_p', 'vdd', 'vdd', 'copy to the footer diode')
fet('n', 1500, -300, 'N6', 'nmos_rvt', '20n', 8, 'starve_n', 'starve_n', 'vss', 'vss', 'diode, footers mirror 6:1')

# RING
name = [7]
def next_name():
    name[0] += 1
    return f'N{name[0] - 1}'
weights = [0.457, 0.816, 1.521, 2.921, 5.711, 11.289]
cap_index = [1]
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
    cap_index[0] += 1
    cap(400, y, f'C{cap_index[0] - 1}', '1.5f', node, 'vss', 'fixed load, sets band 0 just above 6.24 GHz at ss' if stage == 0 else None)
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
text(-400, -520, 'pbias unused: the starve mirrors from nbias only')

Path(__file__).with_name('pll_vco.sch').write_text('\n'.join(lines) + '\n')
