#!/usr/bin/env python3
# =============================================================================
# lo_buffer.py            types out the lo_buffer schematic
# =============================================================================

from pathlib import Path

from kit_symbols import BOTTOM, MOS_PINS, SYMBOLS, TOP

NMOS, PMOS, RPPD, RHIGH, CMIM, CPARA = (SYMBOLS[kind] for kind in ("nmos", "pmos", "rppd", "rhigh", "cmim", "cpara"))

PINS = {SYMBOLS[kind]: [(pin, x, y) for pin, (x, y) in MOS_PINS[kind].items()] for kind in MOS_PINS}
PINS.update({RPPD: [('P', *TOP), ('M', *BOTTOM)], RHIGH: [('P', *TOP), ('M', *BOTTOM)],
             CMIM: [('c0', *TOP), ('c1', *BOTTOM)], CPARA: [('c0', *TOP), ('c1', *BOTTOM)]})

lines = []
label_count = 0


def text(string, x, y, size=0.3):
    lines.append(f'T {{{string}}} {x} {y} 0 0 {size} {size} {{}}')


def label(net, x, y, left):
    global label_count
    label_count += 1
    flip = 0 if left else 1
    lines.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {flip} '
                 f'{{name=l{label_count} sig_type=std_logic lab={net}}}')


def device(symbol, x, y, attributes, nets, note):
    lines.append(f'C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}')
    for (pin, dx, dy), net in zip(PINS[symbol], nets):
        label(net, x + dx, y + dy, left=(pin == 'G'))
    text(note, x + 60, y - 10, 0.25)


def mos(symbol, name, x, y, w, ng, nets, note, length='0.13u'):
    model = 'sg13_lv_nmos' if symbol == NMOS else 'sg13_lv_pmos'
    device(symbol, x, y, f'name={name} l={length} w={w} ng={ng} m=1 model={model} spiceprefix=X',
           nets, note)


def resistor(symbol, name, x, y, w, length, nets, note):
    model = 'rppd' if symbol == RPPD else 'rhigh'
    device(symbol, x, y, f'name={name} w={w} l={length} model={model} body=vss spiceprefix=X b=0 m=1',
           nets, note)


def mim(name, x, y, w, length, nets, note):
    device(CMIM, x, y, f'name={name} model=cap_cmim w={w} l={length} m=1 spiceprefix=X', nets, note)


RULE = '=' * 50
lines += ['v {xschem version=3.4.8RC file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
text(RULE, 0, -1160, 0.4)
text('lo_buffer.sch    inverter-chain LO driver for the quad gates', 0, -1130, 0.4)
text(RULE, 0, -1100, 0.4)
text('typed out by xschem/generators/lo_buffer.py', 0, -1070)

text('ports', -360, -1040)
for index, port in enumerate(['lop', 'lon', 'lo_p', 'lo_n', 'pbias', 'vdd', 'vss']):
    lines.append(f'C {{devices/iopin.sym}} -340 {-1000 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}')

# one chain per gate; three inversions, so lo_p follows lop
sizes = dict(cin=('13e-6', '13e-6'), rf=('0.5e-6', '38e-6'), rp=('0.5e-6', '73e-6'),
             n1=('10u', 7), p1=('20u', 13), n2=('6u', 4), p2=('14u', 9), n3=('9u', 6), p3=('16u', 11),
             cout=('23e-6', '23e-6'), rg=('0.5e-6', '1.6e-6'))
chains = [('lo_p phase', 'lon', 'lo_p', '_p', 0, -1040, 1), ('lo_n phase', 'lop', 'lo_n', '_n', 0, -480, 2)]
for title, source, gate, suffix, x0, y0, index in chains:
    text(title, x0, y0)
    text(f'fed from {source}, three inversions', x0 + 200, y0, 0.25)
    first, stage1, stage2, drive = (f'{net}{suffix}' for net in ('input', 'stage1', 'stage2', 'drive'))
    y = y0 + 120
    mim(f'C{index}1', x0 + 40, y, *sizes['cin'], [first, source], '0.25 pF, 4 % loss into stage 1')
    resistor(RPPD, f'R{index}1', x0 + 40, y + 200, *sizes['rf'], [stage1, first],
             '20 kohm self-bias, pole far below LO')
    resistor(RHIGH, f'R{index}2', x0 + 40, y + 340, *sizes['rp'], [first, 'vss'],
             '215 kohm idle pull, stage 3 high')
    mos(PMOS, f'M{index}1', x0 + 420, y, sizes['p1'][0], sizes['p1'][1], ['vdd', first, stage1, 'vdd'],
        'wide: gain from a 0.3 V input at ss_cold')
    mos(NMOS, f'M{index}2', x0 + 420, y + 120, sizes['n1'][0], sizes['n1'][1], [stage1, first, 'vss', 'vss'],
        'trip near vdd/2, sets idle crowbar')
    mos(PMOS, f'M{index}3', x0 + 780, y, sizes['p2'][0], sizes['p2'][1], ['vdd', stage1, stage2, 'vdd'],
        'ratio 2.3: trip raised for duty')
    mos(NMOS, f'M{index}4', x0 + 780, y + 120, sizes['n2'][0], sizes['n2'][1], [stage2, stage1, 'vss', 'vss'],
        'stage 1 fan-out under 1 for speed')
    mos(PMOS, f'M{index}5', x0 + 1140, y, sizes['p3'][0], sizes['p3'][1], ['vdd', stage2, drive, 'vdd'],
        'ratio 1.8: trip lowered for duty')
    mos(NMOS, f'M{index}6', x0 + 1140, y + 120, sizes['n3'][0], sizes['n3'][1], [drive, stage2, 'vss', 'vss'],
        '30 ps edges into 110 fF at tt')
    mim(f'C{index}2', x0 + 1500, y, *sizes['cout'], [gate, drive], '0.8 pF, 88 % of swing on gate')
    resistor(RHIGH, f'R{index}3', x0 + 1500, y + 200, *sizes['rg'], [gate, 'gate_bias'],
             '5 kohm, 4.5 ns gate bias recovery')

text('gate bias replica', 0, 100)
mos(PMOS, 'M1', 420, 220, '32u', 8, ['vdd', 'pbias', 'gate_bias', 'vdd'],
    '80 uA, recharges both gates at LO start', length='1u')
mos(NMOS, 'M2', 420, 380, '16u', 8, ['gate_bias', 'gate_bias', 'y_copy', 'vss'],
    'quad switch at 5 uA/um, threshold')
resistor(RPPD, 'R1', 40, 380, '1e-6', '11.8e-6', ['y_copy', 'vss'], '3.1 kohm, 80 uA gives V_Y')

text('wire loads', 1000, 100)
inner = [f'{net}{suffix}' for suffix in ('_p', '_n') for net in ('input', 'stage1', 'stage2', 'drive')]
inner += ['gate_bias', 'y_copy']
for index, net in enumerate(inner):
    x = 1000 + 160 * (index % 5)
    y = 220 + 160 * (index // 5)
    lines.append(f'C {{{CPARA}}} {x} {y} 0 0 {{name=C{index + 31} model=cparasitic C=5f spiceprefix=X}}')
    label(net, x, y - 30, left=False)
    label('vss', x, y + 30, left=False)

(Path(__file__).resolve().parents[1] / 'lo_buffer.sch').write_text('\n'.join(lines) + '\n')
