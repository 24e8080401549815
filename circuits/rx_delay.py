#!/usr/bin/env python3
# ==============================================================================
# rx_delay.py   Writes the strobe delay line's netlist
# ==============================================================================

import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().parent / "rx_delay.spice"

DN, DP = 0.84, 1.93          # chain stage
SW = 0.84                    # switch width, n and p
CW, CL = 0.52, 0.15          # gate load
GN, GP = 2.00, 4.00          # gate line driver
STAGES = 33                  # loaded nodes n1, n3 ... n15 and n18, n20 ... n32


def geometry(w):
    return round(w * 0.29, 3), round(2 * (w + 0.29), 2)


def device(name, d, g, s, b, typ, w, l, comment=''):
    ad, pd = geometry(w)
    line = '%-11s %-6s %-6s %-6s %-4s sky130_fd_pr__%s_01v8 w=%.2f l=%.2f ad=%.3g as=%.3g pd=%.3g ps=%.3g' % (
        name, d, g, s, b, typ, w, l, ad, ad, pd, pd)
    line = '%-112s' % line
    return (line + '   $ ' + comment).rstrip() if comment else line.rstrip()


def ruled(title):
    return ['* ' + '-' * 78, '* ' + title, '* ' + '-' * 78, '']


out = ['* ' + '=' * 78,
       '* rx_delay.spice   64-code switched-load strobe delay line',
       '* ' + '=' * 78,
       '* Written by circuits/rx_delay.py; change the generator, not this file.', '',
       '.subckt rx_delay in out c0 c1 c2 c3 c4 c5 vdd vss', '']

out += ruled('Code decode')
out += ['* code inputs']
for k in range(4):
    note = 'static, min size' if k == 0 else ''
    out += [device('xmnc%di' % k, 'c%di' % k, 'c%d' % k, 'vss', 'vss', 'nfet', 0.42, 0.15, note),
            device('xmpc%di' % k, 'c%di' % k, 'c%d' % k, 'vdd', 'vdd', 'pfet', 0.42, 0.15, note)]
out += ['', '* thermometer of c5 c4']
out += [device('xmnor4', 's0', 'c4', 'vss', 'vss', 'nfet', 0.42, 0.15, 'static, min size'),
        device('xmnor5', 's0', 'c5', 'vss', 'vss', 'nfet', 0.42, 0.15),
        device('xmpor4', 'nor', 'c4', 'vdd', 'vdd', 'pfet', 0.84, 0.15, '2x, series pair'),
        device('xmpor5', 's0', 'c5', 'nor', 'vdd', 'pfet', 0.84, 0.15),
        device('xmns1', 's1', 'c5', 'vss', 'vss', 'nfet', 0.42, 0.15),
        device('xmps1', 's1', 'c5', 'vdd', 'vdd', 'pfet', 0.42, 0.15),
        device('xmnand4', 'nand', 'c4', 'vss', 'vss', 'nfet', 0.84, 0.15, '2x, series pair'),
        device('xmnand5', 's2', 'c5', 'nand', 'vss', 'nfet', 0.84, 0.15),
        device('xmpand4', 's2', 'c4', 'vdd', 'vdd', 'pfet', 0.42, 0.15),
        device('xmpand5', 's2', 'c5', 'vdd', 'vdd', 'pfet', 0.42, 0.15)]
out += ['', '* gate line drivers',
        '* Every switch gate line, true and complement, has its own strong driver.',
        '* Behind the min-size decode the segment units loaded the line about 5%',
        '* more than the binary units, and the carry steps came out 1.7 times the',
        '* mean at ss.']
first = True
for src, en in [('c%di' % k, 'e%d' % k) for k in range(4)] + [('s%d' % k, 't%d' % k) for k in range(3)]:
    n1 = 'holds the gate while the line swings under it' if first else ''
    p1 = '2x' if first else ''
    out += [device('xmn' + en, en, src, 'vss', 'vss', 'nfet', GN, 0.15, n1),
            device('xmp' + en, en, src, 'vdd', 'vdd', 'pfet', GP, 0.15, p1),
            device('xmn' + en + 'b', en + 'b', en, 'vss', 'vss', 'nfet', GN, 0.15),
            device('xmp' + en + 'b', en + 'b', en, 'vdd', 'vdd', 'pfet', GP, 0.15)]
    first = False
out += ['']

out += ruled('Inverter chain')
out += ['* Loads sit on every other stage, so an unloaded stage separates any two',
        '* loaded nodes. With loads on adjacent stages the slow input edge of a',
        '* loaded stage made its load weigh more, and the step grew by about 20% from',
        '* the lowest codes to the highest.',
        '* The loaded nodes are the odd stages of the first half (n1 to n15) and the',
        '* even stages of the second (n18 to n32), so every group but bit 0 loads',
        '* rising and falling edges alike. With one polarity alone the falling step',
        '* ran 8% above the rising one at ss, and the duty-cycle distortion of the',
        '* output grew by 70 ps from code 0 to code 63.', '']
out += ['* input stage',
        device('xmn0', 'n0', 'in', 'vss', 'vss', 'nfet', DN, 0.15, 'same as xmn1'),
        device('xmp0', 'n0', 'in', 'vdd', 'vdd', 'pfet', DP, 0.15, 'same as xmp1'), '']
out += ['* loaded and unloaded stages in turn']
for k in range(1, STAGES + 1):
    if k == 1:
        cn, cp = 'sets the unit step with the load', '2.3x for equal edges'
    elif k == 2:
        cn, cp = 'unloaded, same as xmn1', ''
    elif k == 17:
        cn, cp = 'second unloaded stage, turns the loaded polarity', ''
    else:
        cn, cp = '', ''
    out += [device('xmn%d' % k, 'n%d' % k, 'n%d' % (k - 1), 'vss', 'vss', 'nfet', DN, 0.15, cn),
            device('xmp%d' % k, 'n%d' % k, 'n%d' % (k - 1), 'vdd', 'vdd', 'pfet', DP, 0.15, cp)]
out += ['', '* end stage and output buffer']
N = STAGES
out += [device('xmn%d' % (N + 1), 'n%d' % (N + 1), 'n%d' % N, 'vss', 'vss', 'nfet', 0.84, 0.15),
        device('xmp%d' % (N + 1), 'n%d' % (N + 1), 'n%d' % N, 'vdd', 'vdd', 'pfet', 2.10, 0.15),
        device('xmn%d' % (N + 2), 'out', 'n%d' % (N + 1), 'vss', 'vss', 'nfet', 1.68, 0.15, 'drives the divider input'),
        device('xmp%d' % (N + 2), 'out', 'n%d' % (N + 1), 'vdd', 'vdd', 'pfet', 4.20, 0.15, '2.5x for equal edges'), '']

out += ruled('Switched loads')
out += ['* Each unit is a transmission gate to an NMOS and a PMOS gate load, so the',
        '* stored node follows the line at both rails and keeps no history of idle time.',
        '* Every group is spread over the sixteen loaded nodes, so a segment and the',
        '* fifteen binary units it replaces load the line in the same pattern.', '']

groups = [('segment 0', 's0', 't0', list(range(1, 17))),
          ('segment 1', 's1', 't1', list(range(1, 17))),
          ('segment 2', 's2', 't2', list(range(1, 17))),
          ('bit 3', 'b3', 'e3', [1, 4, 5, 8, 9, 12, 13, 16]),
          ('bit 2', 'b2', 'e2', [2, 7, 10, 15]),
          ('bit 1', 'b1', 'e1', [6, 11]),
          ('bit 0', 'b0', 'e0', [3])]
first = True
for title, tag, en, nodes in groups:
    out += ['* ' + title]
    for index in nodes:
        node = 2 * index - 1 if index <= 8 else 2 * index
        ls = 'l%sn%d' % (tag, node)
        if first:
            c = ['2x min width, less of the load hidden behind the switch',
                 '2x min width, less of the load hidden behind the switch',
                 'inverts above VTN, sets the step with the switches',
                 'inverts below VDD-VTP, flattens the sum']
            first = False
        else:
            c = ['unit'] * 4
        out += [device('xmns%sn%d' % (tag, node), 'n%d' % node, en, ls, 'vss', 'nfet', SW, 0.15, c[0]),
                device('xmps%sn%d' % (tag, node), 'n%d' % node, en + 'b', ls, 'vdd', 'pfet', SW, 0.15, c[1]),
                device('xmnc%sn%d' % (tag, node), 'vss', ls, 'vss', 'vss', 'nfet', CW, CL, c[2]),
                device('xmpc%sn%d' % (tag, node), 'vdd', ls, 'vdd', 'vdd', 'pfet', CW, CL, c[3])]
    out += ['']
out += ['.ends rx_delay']
Path(sys.argv[1] if len(sys.argv) > 1 else NETLIST).write_text('\n'.join(out) + '\n')
