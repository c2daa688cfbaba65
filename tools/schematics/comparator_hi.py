#!/usr/bin/env python3
# ==========================================================================
#  comparator_hi.py -- upper comparator schematic with drawn wires
# ==========================================================================
"""Write sch/comparator_hi.sch: every device in its own column, one
horizontal trunk per net, vertical stubs from the pins, all wires drawn.
Checks that no wire end lands on a wire of another net."""
import collections
import sys
from pathlib import Path

OUT = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'sch' / 'comparator_hi.sch'
DX = 260            # column pitch
Y_VDD, Y_VSS = -120, 720
ROW = {'load': 0, 'mid': 105, 'cas': 200, 'pair': 400, 'tail': 600}

# name, kind, column, row, params, pins (kind order), reason text
D = []
def nmos(n, col, row, w, l, d, g, s, why, ng=1):
    D.append(dict(n=n, k='n', c=col, r=row, w=w, l=l, ng=ng, pins=dict(D=d, G=g, S=s, B='VSSA'), why=why))
def pmos(n, col, row, w, l, d, g, s, why):
    D.append(dict(n=n, k='p', c=col, r=row, w=w, l=l, ng=1, pins=dict(D=d, G=g, S=s, B='VDDA'), why=why))
def res(n, col, row, w, l, p, m, why, kind='r'):
    D.append(dict(n=n, k=kind, c=col, r=row, w=w, l=l, pins=dict(P=p, M=m), why=why))
def cap(n, col, row, w, l, top, bot, why):
    D.append(dict(n=n, k='c', c=col, r=row, w=w, l=l, pins=dict(c0=top, c1=bot), why=why))

c = iter(range(0, 100))
nmos('MBIAS',   next(c), 'tail', '8u', '8u', 'IBN', 'IBN', 'VSSA', 'W/L 8/8: 2 uA diode,\nlong L for the mirrors')
nmos('MTAILA',  next(c), 'tail', '20u', '8u', 'TAILA', 'IBN', 'VSSA', 'W/L 20/8: 5 uA,\n53 uS a device')
nmos('MTAILB',  next(c), 'tail', '20u', '8u', 'TAILB', 'IBN', 'VSSA', 'W/L 20/8:\nmatches MTAILA')
nmos('MVO',     next(c), 'pair', '40u', '2.5u', 'XL', 'VO', 'TAILA', 'W/L 40/2.5, 2 fingers:\n100 um2 for the offset', ng=2)
nmos('MVRP',    next(c), 'pair', '40u', '2.5u', 'XR', 'VRP', 'TAILA', 'W/L 40/2.5:\nmatches MVO', ng=2)
nmos('MVB',     next(c), 'pair', '40u', '2.5u', 'XL', 'VB', 'TAILB', 'W/L 40/2.5:\nmatches MVO', ng=2)
nmos('MIN',     next(c), 'pair', '40u', '2.5u', 'XR', 'IN', 'TAILB', 'W/L 40/2.5:\nmatches MVO', ng=2)
nmos('MCASL',   next(c), 'cas', '2u', '0.5u', 'P1L', 'VDDA', 'XL', 'W/L 2/0.5: small\ndrain on P1L')
nmos('MCASR',   next(c), 'cas', '2u', '0.5u', 'P1R', 'VDDA', 'XR', 'W/L 2/0.5:\nmatches MCASL')
res('RLOADL',   next(c), 'load', '0.5u', '124u', 'VDDA', 'P1L', '0.5/124: 64 kOhm,\nA1 = 3.4')
res('RLOADR',   next(c), 'load', '0.5u', '124u', 'VDDA', 'P1R', '0.5/124:\nmatches RLOADL')
nmos('MLEADL',  next(c), 'cas', '1u', '0.5u', 'P1L', 'VDDA', 'SL', 'W/L 1/0.5: balances\nMLEADR, no capacitor')
nmos('MLEADR',  next(c), 'cas', '1u', '0.5u', 'P1R', 'VDDA', 'SR', 'W/L 1/0.5: common\ngate, 17 uS')
nmos('MSINKL',  next(c), 'tail', '3u', '8u', 'SL', 'IBN', 'VSSA', 'W/L 3/8: 0.73 uA,\n24 um2 for matching')
nmos('MSINKR',  next(c), 'tail', '3u', '8u', 'SR', 'IBN', 'VSSA', 'W/L 3/8:\nmatches MSINKL')
cap('CLEAD',    next(c), 'pair', '14u', '14u', 'SR', 'LEAD', '14 x 14 um: 0.30 pF, 5.4 ns\nadvance, bottom plate on LEAD')
nmos('MTAIL2',  next(c), 'tail', '16u', '8u', 'TAIL2', 'IBN', 'VSSA', 'W/L 16/8: 4 uA,\n2 uA a side')
nmos('MPAIR2L', next(c), 'pair', '4u', '1u', 'P2L', 'P1R', 'TAIL2', 'W/L 4/1: 4 um2,\noffset over A1')
nmos('MPAIR2R', next(c), 'pair', '4u', '1u', 'P2R', 'P1L', 'TAIL2', 'W/L 4/1:\nmatches MPAIR2L')
pmos('MLOAD2L', next(c), 'load', '1u', '1u', 'P2L', 'P2L', 'VDDA', 'W/L 1/1: diode,\ngain 2.9')
pmos('MLOAD2R', next(c), 'load', '1u', '1u', 'P2R', 'P2R', 'VDDA', 'W/L 1/1:\nmatches MLOAD2L')
nmos('MTAIL3',  next(c), 'tail', '16u', '8u', 'TAIL3', 'IBN', 'VSSA', 'W/L 16/8: 4 uA,\n2 uA a side')
nmos('MPAIR3L', next(c), 'pair', '2u', '0.5u', 'P3L', 'P2R', 'TAIL3', 'W/L 2/0.5:\nlight on P2')
nmos('MPAIR3R', next(c), 'pair', '2u', '0.5u', 'P3R', 'P2L', 'TAIL3', 'W/L 2/0.5:\nmatches MPAIR3L')
pmos('MLOAD3L', next(c), 'load', '0.5u', '1u', 'P3L', 'P3L', 'VDDA', 'W/L 0.5/1: diode,\ngain 4.7')
pmos('MLOAD3R', next(c), 'load', '0.5u', '1u', 'P3R', 'P3R', 'VDDA', 'W/L 0.5/1:\nmatches MLOAD3L')
nmos('MTAIL4',  next(c), 'tail', '16u', '8u', 'TAIL4', 'IBN', 'VSSA', 'W/L 16/8: 4 uA,\n2 uA a side')
nmos('MTAILX',  next(c), 'tail', '4u', '8u', 'TAILX', 'IBN', 'VSSA', 'W/L 4/8: 1 uA,\nweak cross-coupling')
nmos('MPAIR4L', next(c), 'pair', '2u', '0.5u', 'P4L', 'P3R', 'TAIL4', 'W/L 2/0.5:\nlight on P3')
nmos('MPAIR4R', next(c), 'pair', '2u', '0.5u', 'P4R', 'P3L', 'TAIL4', 'W/L 2/0.5:\nmatches MPAIR4L')
nmos('MCROSSL', next(c), 'pair', '0.5u', '0.5u', 'P4L', 'P4R', 'TAILX', 'W/L 0.5/0.5: loop\ngain 0.5, no hysteresis')
nmos('MCROSSR', next(c), 'pair', '0.5u', '0.5u', 'P4R', 'P4L', 'TAILX', 'W/L 0.5/0.5:\nmatches MCROSSL')
nmos('MCAPL',   next(c), 'pair', '0.6u', '1u', 'VSSA', 'P4L', 'VSSA', 'W/L 0.6/1: 4 fF, makes\nthe clamped swing visible')
nmos('MCAPR',   next(c), 'pair', '0.6u', '1u', 'VSSA', 'P4R', 'VSSA', 'W/L 0.6/1:\nmatches MCAPL')
pmos('MCLAMPL', next(c), 'load', '1u', '0.5u', 'P4L', 'P4L', 'VDDA', 'W/L 1/0.5: diode\nclamp, copy master')
pmos('MCLAMPR', next(c), 'load', '1u', '0.5u', 'P4R', 'P4R', 'VDDA', 'W/L 1/0.5:\nmatches MCLAMPL')
pmos('MUP',     next(c), 'load', '1u', '0.5u', 'SUM', 'P4L', 'VDDA', 'W/L 1/0.5: 1:1\ncopy of MCLAMPL')
pmos('MCOPY',   next(c), 'load', '1u', '0.5u', 'MIR', 'P4R', 'VDDA', 'W/L 1/0.5: 1:1\ncopy of MCLAMPR')
nmos('MMIR',    next(c), 'pair', '0.3u', '0.5u', 'MIR', 'MIR', 'VSSA', 'W/L 0.3/0.5:\nsmall, light on SUM')
nmos('MDOWN',   next(c), 'pair', '0.3u', '0.5u', 'SUM', 'MIR', 'VSSA', 'W/L 0.3/0.5:\nmatches MMIR')
pmos('MINV1P',  next(c), 'load', '0.6u', '3u', 'BUF1', 'SUM', 'VDDA', 'W/L 0.6/3: long, about\n7 uA at its threshold')
nmos('MINV1N',  next(c), 'pair', '0.3u', '3u', 'BUF1', 'SUM', 'VSSA', 'W/L 0.3/3:\nmatches MINV1P')
res('RFB',      next(c), 'mid', '0.5u', '92u', 'SUM', 'BUF1', 'rhigh 0.5/92: 300 kOhm\nfeedback, bounds the gain', kind='h')
pmos('MINV2P',  next(c), 'load', '0.6u', '0.45u', 'BUF2', 'BUF1', 'VDDA', 'W/L 0.6/0.45:\ntaper x2')
nmos('MINV2N',  next(c), 'pair', '0.3u', '0.45u', 'BUF2', 'BUF1', 'VSSA', 'W/L 0.3/0.45:\nhalf of MINV2P')
pmos('MINV3P',  next(c), 'load', '1.2u', '0.45u', 'BUF3', 'BUF2', 'VDDA', 'W/L 1.2/0.45:\ntaper x2')
nmos('MINV3N',  next(c), 'pair', '0.6u', '0.45u', 'BUF3', 'BUF2', 'VSSA', 'W/L 0.6/0.45:\nhalf of MINV3P')
pmos('MINV4P',  next(c), 'load', '3u', '0.45u', 'OUT', 'BUF3', 'VDDA', 'W/L 3/0.45: 15 fF\nlatch input in 0.15 ns')
nmos('MINV4N',  next(c), 'pair', '1.5u', '0.45u', 'OUT', 'BUF3', 'VSSA', 'W/L 1.5/0.45:\nhalf of MINV4P')

# trunk height of every net
TRUNK = {
    'VDDA': Y_VDD, 'VSSA': Y_VSS,
    'P1L': 60, 'P1R': 80, 'P2L': 100, 'P2R': 120, 'P3L': 140, 'P3R': 160,
    'P4L': 45, 'P4R': 65, 'SUM': 85, 'MIR': 105, 'BUF1': 125, 'BUF2': 145,
    'BUF3': 165, 'OUT': 35,
    'XL': 255, 'XR': 275, 'SL': 295, 'SR': 315, 'LEAD': 520, 'VO': 355,
    'VRP': 345, 'VB': 325, 'IN': 305,
    'TAILA': 455, 'TAILB': 475, 'TAIL2': 495, 'TAIL3': 455, 'TAIL4': 475,
    'TAILX': 495, 'IBN': 540,
}
PORTS = [('VDDA', 'iopin'), ('VSSA', 'iopin'), ('VO', 'ipin'), ('IN', 'ipin'),
         ('VRP', 'ipin'), ('VB', 'ipin'), ('IBN', 'ipin'), ('LEAD', 'ipin'), ('OUT', 'opin')]
X_PIN = -260

# pin coordinates
def pin_xy(d, p):
    x, y = d['c'] * DX, ROW[d['r']]
    if d['k'] in 'np':
        off = {'G': (-20, 0), 'B': (20, 0)}
        if d['k'] == 'n':
            off.update(D=(20, -30), S=(20, 30))
        else:
            off.update(S=(20, -30), D=(20, 30))
        dx, dy = off[p]
    else:
        dx, dy = {'P': (0, -30), 'M': (0, 30), 'c0': (0, -30), 'c1': (0, 30)}[p]
    return x + dx, y + dy

wires = collections.defaultdict(list)      # net -> segments
junction = collections.defaultdict(set)    # net -> points on its trunk
for d in D:
    for p, net in d['pins'].items():
        x, y = pin_xy(d, p)
        yt = TRUNK[net]
        if p == 'B':                       # body: step right, then to the rail
            wires[net].append(((x, y), (x + 20, y)))
            x = x + 20
        wires[net].append(((x, y), (x, yt)))
        junction[net].add(x)
for net, kind in PORTS:
    junction[net].add(X_PIN if net != 'OUT' else max(junction['OUT']) + 100)
for net, xs in junction.items():
    xs = sorted(xs)
    for a, b in zip(xs, xs[1:]):
        wires[net].append(((a, TRUNK[net]), (b, TRUNK[net])))

# a wire end may touch only its own net
def on_seg(pt, seg):
    (x1, y1), (x2, y2) = seg
    x, y = pt
    if x1 == x2 == x:
        return min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) <= x <= max(x1, x2)
    return False
ends = [(net, e) for net, segs in wires.items() for s in segs for e in s]
pins = [(net, pin_xy(d, p)) for d in D for p, net in d['pins'].items()]
bad = []
for net, segs in wires.items():
    for s in segs:
        for onet, e in ends + pins:
            if onet != net and on_seg(e, s):
                bad.append((net, s, onet, e))
if bad:
    for b in bad[:20]:
        print('short:', b)
    sys.exit(1)

# write the file
L = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
L.append('T {============================================================\n'
         'comparator_hi.sch -- upper window comparator with lead input\n'
         '============================================================} -260 -520 0 0 0.4 0.4 {}')
L.append('T {Written by tools/schematics/comparator_hi.py, edit that file and run make schematics} -260 -430 0 0 0.25 0.25 {}')
for net, segs in wires.items():
    for (x1, y1), (x2, y2) in segs:
        if (x1, y1) != (x2, y2):
            L.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')
for i, (net, kind) in enumerate(PORTS):
    x = X_PIN if net != 'OUT' else max(junction['OUT'])
    L.append(f'C {{devices/{kind}.sym}} {x} {TRUNK[net]} 0 0 {{name=p{i + 1} lab={net}}}')
PORTNETS = {n for n, k in PORTS}
for i, net in enumerate(sorted(n for n in junction if n not in PORTNETS)):
    x = sorted(junction[net])[0]
    L.append(f'C {{devices/lab_wire.sym}} {x} {TRUNK[net]} 0 0 {{name=l{i + 1} sig_type=std_logic lab={net}}}')
SYM = {'n': 'sg13g2_pr/sg13_hv_nmos.sym', 'p': 'sg13g2_pr/sg13_hv_pmos.sym',
       'r': 'sg13g2_pr/rppd.sym', 'h': 'sg13g2_pr/rhigh.sym', 'c': 'sg13g2_pr/cap_cmim.sym'}
for d in D:
    x, y = d['c'] * DX, ROW[d['r']]
    if d['k'] in 'np':
        model = 'sg13_hv_nmos' if d['k'] == 'n' else 'sg13_hv_pmos'
        attr = f"name={d['n']}\nl={d['l']}\nw={d['w']}\nng={d['ng']}\nm=1\nmodel={model}\nspiceprefix=X\n"
    elif d['k'] in 'rh':
        model = 'rppd' if d['k'] == 'r' else 'rhigh'
        attr = f"name={d['n']}\nw={d['w']}\nl={d['l']}\nmodel={model}\nbody=VSSA\nspiceprefix=X\nb=0\nm=1\n"
    else:
        attr = f"name={d['n']}\nmodel=cap_cmim\nw={d['w']}\nl={d['l']}\nm=1\nspiceprefix=X\n"
    L.append(f"C {{{SYM[d['k']]}}} {x} {y} 0 0 {{{attr}}}")
    L.append(f"T {{{d['why']}}} {x + 45} {y + 38} 0 0 0.15 0.15 {{}}")
TITLES = [('Bias', 0), ('Differential-difference input pairs', 3), ('Cascodes, loads and lead input', 7),
          ('Second stage', 16), ('Third stage', 21), ('Clamped stage with cross-coupled pair', 26),
          ('Current comparison and output', 34)]
for t, col in TITLES:
    L.append(f'T {{{t}}} {col * DX - 40} -260 0 0 0.4 0.4 {{}}')
open(OUT, 'w').write('\n'.join(L) + '\n')
print('devices', len(D), 'wires', sum(len(s) for s in wires.values()))
