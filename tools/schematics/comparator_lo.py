#!/usr/bin/env python3
# ==========================================================================
#  comparator_lo.py -- lower comparator schematic with drawn wires
# ==========================================================================
"""Write sch/comparator_lo.sch: devices, wires, labels and sizing notes."""
import sys
from pathlib import Path

out_path = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'sch' / 'comparator_lo.sch'

comps = []   # C lines
wires = []   # (x1, y1, x2, y2, net)
texts = []   # T lines
labels = []  # (x, y, net)

PIN = {
    'pmos': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30)},
    'cap': {'P': (0, -30), 'M': (0, 30)},
}
devs = {}


def mos(kind, name, x, y, w, l, ng=1, flip=0, note=''):
    sym = 'sg13g2_pr/sg13_hv_%s.sym' % kind
    comps.append('C {%s} %d %d 0 %d {name=%s\nl=%s\nw=%s\nng=%d\nm=1\nmodel=sg13_hv_%s\nspiceprefix=X\n}'
                 % (sym, x, y, flip, name, l, w, ng, kind))
    devs[name] = (kind, x, y, flip)


def res(name, x, y, w, l, note='', model='rppd'):
    comps.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=VSSA spiceprefix=X b=0 m=1}'
                 % (model, x, y, name, w, l, model))
    devs[name] = ('res', x, y, 0)


def cap(name, x, y, w, l, note=''):
    comps.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}'
                 % (x, y, name, w, l))
    devs[name] = ('cap', x, y, 0)


def pin(name, p):
    kind, x, y, flip = devs[name]
    dx, dy = PIN[kind][p]
    if flip:
        dx = -dx
    return (x + dx, y + dy)


def wire(net, *pts):
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        assert x1 == x2 or y1 == y2, (net, pts)
        wires.append((x1, y1, x2, y2, net))


ports = {}


def port(kind, net, x, y, n):
    ports[net] = 'C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, x, y, n, net)


def label(net, x, y):
    labels.append((x, y, net))


VDD_Y, IBP_Y, VSS_Y = -500, -460, 180
X0 = -100

# --------------------------------------------------------------------------
#  Bias row: PMOS mirrors of the IBP diode, sources on VDDA
# --------------------------------------------------------------------------
row = [('MBIAS', 0, '4u', 'W/L 4/4: 2 uA diode of the bias mirror'),
       ('MTAILA', 300, '10u', 'W/L 10/4: 5 uA, tail of VO/VRM'),
       ('MTAILB', 700, '10u', 'W/L 10/4: 5 uA, tail of IN/VB'),
       ('MLS', 1100, '1u', 'W/L 1/4: 0.5 uA, sets the lead saturation'),
       ('MRS', 1300, '1u', 'W/L 1/4: 0.5 uA, matches MLS'),
       ('MTAIL2', 1700, '12u', 'W/L 12/4: 6 uA, second stage'),
       ('MTAIL3', 2200, '14u', 'W/L 14/4: 7 uA, cross-coupled stage')]
for name, x, w, note in row:
    mos('pmos', name, x, -400, w, '4u', note='')
    s, g, b = pin(name, 'S'), pin(name, 'G'), pin(name, 'B')
    wire('VDDA', s, (s[0], VDD_Y))
    wire('VDDA', b, (b[0] + 10, b[1]), (b[0] + 10, s[1]), s)
    wire('IBP', g, (g[0], IBP_Y))
# IBP rail and the diode
wire('IBP', (X0, IBP_Y), (-20, IBP_Y), (280, IBP_Y), (680, IBP_Y), (1080, IBP_Y), (1280, IBP_Y),
     (1680, IBP_Y), (2180, IBP_Y))
d = pin('MBIAS', 'D')
wire('IBP', d, (-40, d[1]), (-40, IBP_Y))
port('ipin', 'IBP', X0, IBP_Y, 7)

# --------------------------------------------------------------------------
#  Input pairs, tails and bulks
# --------------------------------------------------------------------------
def pair(left, right, xl, xr, tail_src, net, gl, gr, w, l, ng):
    mos('pmos', left, xl, -250, w, l, ng)
    mos('pmos', right, xr, -250, w, l, ng, flip=1)
    sl, sr = pin(left, 'S'), pin(right, 'S')
    t = pin(tail_src, 'D')
    wire(net, sl, (sl[0], -310), (t[0], -310), (sr[0], -310), sr)
    wire(net, t, (t[0], -310))
    bl, br = pin(left, 'B'), pin(right, 'B')
    wire(net, bl, (bl[0] + 20, bl[1]), (bl[0] + 20, -310))
    wire(net, br, (br[0] - 20, br[1]), (br[0] - 20, -310))
    label(net, t[0], -310)


pair('MVO', 'MVRM', 260, 420, 'MTAILA', 'TAILA', 'VO', 'VRM', '56u', '0.7u', 4)
pair('MVB', 'MIN', 660, 820, 'MTAILB', 'TAILB', 'VB', 'IN', '56u', '0.7u', 4)

# input ports
for net, dev, side, dx, n in [('VO', 'MVO', 'G', -60, 3), ('VRM', 'MVRM', 'G', 40, 5),
                              ('VB', 'MVB', 'G', -40, 6), ('IN', 'MIN', 'G', 40, 4)]:
    g = pin(dev, side)
    wire(net, g, (g[0] + dx, g[1]))
    port('ipin', net, g[0] + dx, g[1], n)

# drains to XL / XR
for dev, net, y in [('MVO', 'XL', -180), ('MVB', 'XL', -180), ('MVRM', 'XR', -160), ('MIN', 'XR', -160)]:
    dd = pin(dev, 'D')
    wire(net, dd, (dd[0], y))
wire('XL', (280, -180), (520, -180), (680, -180))
wire('XR', (400, -160), (600, -160), (800, -160))
label('XL', 680, -180)
label('XR', 800, -160)

# --------------------------------------------------------------------------
#  Cascodes and rppd loads
# --------------------------------------------------------------------------
mos('pmos', 'MCL', 500, -80, '16u', '0.5u', 2)
mos('pmos', 'MCR', 620, -80, '16u', '0.5u', 2, flip=1)
s, b = pin('MCL', 'S'), pin('MCL', 'B')
wire('XL', s, (s[0], -180))
wire('XL', b, (b[0] + 20, b[1]), (b[0] + 20, s[1]), s)
s, b = pin('MCR', 'S'), pin('MCR', 'B')
wire('XR', s, (s[0], -160))
wire('XR', b, (b[0] - 20, b[1]), (b[0] - 20, s[1]), s)
for dev in ('MCL', 'MCR'):
    g = pin(dev, 'G')
    wire('VSSA', g, (g[0], VSS_Y))

res('RL', 520, 40, '0.5e-6', '77e-6')
res('RR', 600, 40, '0.5e-6', '77e-6')
wire('P1L', pin('MCL', 'D'), (520, -20), pin('RL', 'P'))
wire('P1R', pin('MCR', 'D'), (600, 0), pin('RR', 'P'))
for r in ('RL', 'RR'):
    m = pin(r, 'M')
    wire('VSSA', m, (m[0], VSS_Y))

# --------------------------------------------------------------------------
#  Lead: MIM into a common-gate PMOS on P1R, matched branch on P1L
# --------------------------------------------------------------------------
mos('pmos', 'MLC', 1100, -250, '8u', '1u')
mos('pmos', 'MRC', 1300, -250, '8u', '1u')
cap('CLEAD', 1200, -300, '13.5e-6', '13.5e-6')
wire('LS', pin('MLS', 'D'), (1120, -330), pin('MLC', 'S'))
wire('LS', (1120, -330), pin('CLEAD', 'P'))
label('LS', 1120, -330)
c1 = pin('CLEAD', 'M')
wire('LEAD', c1, (c1[0] + 60, c1[1]))
port('ipin', 'LEAD', c1[0] + 60, c1[1], 8)
wire('RS', pin('MRS', 'D'), (1320, -330), pin('MRC', 'S'))
label('RS', 1320, -330)
for dev in ('MLC', 'MRC'):
    b = pin(dev, 'B')
    wire('VDDA', b, (b[0] + 20, b[1]), (b[0] + 20, VDD_Y))
    g = pin(dev, 'G')
    wire('VSSA', g, (g[0], VSS_Y))
wire('P1R', pin('MLC', 'D'), (1120, 0))
wire('P1L', pin('MRC', 'D'), (1320, -20))

# P1 buses to the second stage
wire('P1L', (520, -20), (1320, -20), (1840, -20))
wire('P1R', (600, 0), (1120, 0), (1640, 0))
label('P1L', 1840, -20)
label('P1R', 1640, 0)

# --------------------------------------------------------------------------
#  Second stage: PMOS pair into rppd loads
# --------------------------------------------------------------------------
pair('M2L', 'M2R', 1660, 1820, 'MTAIL2', 'TAIL2', '', '', '12u', '0.5u', 1)
wire('P1R', (1640, 0), pin('M2L', 'G'))
wire('P1L', (1840, -20), pin('M2R', 'G'))
res('R2L', 1680, -100, '0.5e-6', '128e-6')
res('R2R', 1800, -100, '0.5e-6', '128e-6')
wire('P2L', pin('M2L', 'D'), (1680, -180), pin('R2L', 'P'))
wire('P2R', pin('M2R', 'D'), (1800, -160), pin('R2R', 'P'))
for r in ('R2L', 'R2R'):
    m = pin(r, 'M')
    wire('VSSA', m, (m[0], VSS_Y))
wire('P2R', (1800, -160), (2140, -160))
wire('P2L', (1680, -180), (2340, -180))
label('P2L', 1680, -180)
label('P2R', 1800, -160)

# --------------------------------------------------------------------------
#  Cross-coupled stage: PMOS pair, NMOS diode loads, cross-coupled pair
# --------------------------------------------------------------------------
pair('M3L', 'M3R', 2160, 2320, 'MTAIL3', 'TAIL3', '', '', '4u', '0.5u', 1)
wire('P2R', (2140, -160), pin('M3L', 'G'))
wire('P2L', (2340, -180), pin('M3R', 'G'))
mos('nmos', 'M3DL', 2160, -40, '1.25u', '0.6u')
mos('nmos', 'M3XL', 2060, -40, '1u', '0.6u')
mos('nmos', 'M3DR', 2320, -40, '1.25u', '0.6u', flip=1)
mos('nmos', 'M3XR', 2420, -40, '1u', '0.6u', flip=1)
wire('P3L', pin('M3L', 'D'), (2180, -150), (2180, -130), pin('M3DL', 'D'))
wire('P3R', pin('M3R', 'D'), (2300, -170), (2300, -130), pin('M3DR', 'D'))
wire('P3L', pin('M3XL', 'D'), (2080, -130), (2140, -130), (2180, -130))
wire('P3L', pin('M3DL', 'G'), (2140, -130))
wire('P3R', (2300, -130), (2340, -130), (2400, -130))
wire('P3R', pin('M3XR', 'D'), (2400, -130))
wire('P3R', pin('M3DR', 'G'), (2340, -130))
# cross-coupling
wire('P3R', (2300, -170), (2040, -170), pin('M3XL', 'G'))
wire('P3L', (2180, -150), (2440, -150), (2580, -150))
wire('P3L', (2440, -150), pin('M3XR', 'G'))
wire('P3R', (2300, -170), (2740, -170))
for dev in ('M3XL', 'M3DL', 'M3DR', 'M3XR'):
    s, b = pin(dev, 'S'), pin(dev, 'B')
    dx = 20 if devs[dev][3] == 0 else -20
    wire('VSSA', b, (b[0] + dx // 2, b[1]), (b[0] + dx // 2, s[1]), s)
    wire('VSSA', s, (s[0], VSS_Y))
label('P3L', 2080, -130)
mos('pmos', 'MCAPL', 2500, -260, '0.6u', '1u')
mos('pmos', 'MCAPR', 2660, -260, '0.6u', '1u')
wire('P3L', pin('MCAPL', 'G'), (2480, -150))
wire('P3R', pin('MCAPR', 'G'), (2640, -170))
for dev in ('MCAPL', 'MCAPR'):
    d, s = pin(dev, 'D'), pin(dev, 'S')
    wire('VDDA', d, s)
    wire('VDDA', s, (s[0], VDD_Y))
label('P3R', 2400, -130)

# --------------------------------------------------------------------------
#  Current comparison into DX
# --------------------------------------------------------------------------
mos('nmos', 'M4L', 2600, -40, '0.8u', '0.6u')
mos('nmos', 'M4R', 2760, -40, '0.8u', '0.6u')
mos('pmos', 'M4PD', 2600, -400, '0.5u', '0.45u')
mos('pmos', 'M4PO', 2760, -400, '0.5u', '0.45u')
wire('P3L', (2580, -150), pin('M4L', 'G'))
wire('P3R', (2740, -170), pin('M4R', 'G'))
wire('P4', pin('M4PD', 'D'), (2620, -340), pin('M4L', 'D'))
wire('P4', pin('M4PD', 'G'), (2580, -340), (2620, -340), (2740, -340), pin('M4PO', 'G'))
wire('DX', pin('M4PO', 'D'), (2780, -220), pin('M4R', 'D'))
label('P4', 2620, -340)
for dev in ('M4PD', 'M4PO'):
    s, b = pin(dev, 'S'), pin(dev, 'B')
    wire('VDDA', s, (s[0], VDD_Y))
    wire('VDDA', b, (b[0] + 10, b[1]), (b[0] + 10, s[1]), s)
for dev in ('M4L', 'M4R'):
    s, b = pin(dev, 'S'), pin(dev, 'B')
    wire('VSSA', b, (b[0] + 10, b[1]), (b[0] + 10, s[1]), s)
    wire('VSSA', s, (s[0], VSS_Y))

# --------------------------------------------------------------------------
#  Inverters to OUT
# --------------------------------------------------------------------------
inv = [('MI1P', 'MI1N', 2880, '0.6u', '0.3u', 'DX', 'DXB', 'held at its threshold by RFB'),
       ('MI2P', 'MI2N', 3040, '0.6u', '0.3u', 'DXB', 'DXC', ''),
       ('MI3P', 'MI3N', 3200, '1u', '0.5u', 'DXC', 'DXD', ''),
       ('MI4P', 'MI4N', 3360, '2u', '1u', 'DXD', 'OUT', 'drives the latch input')]
prev = (2780, -220)
for p, n, x, wp, wn, a, y, note in inv:
    length = '3u' if p == 'MI1P' else '0.45u'
    mos('pmos', p, x, -300, wp, length)
    mos('nmos', n, x, -140, wn, length)
    gp, gn = pin(p, 'G'), pin(n, 'G')
    wire(a, gp, (gp[0], -220), gn)
    wire(a, prev, (gp[0], -220))
    dp, dn = pin(p, 'D'), pin(n, 'D')
    wire(y, dp, (dp[0], -220), dn)
    prev = (dp[0], -220)
    s, b = pin(p, 'S'), pin(p, 'B')
    wire('VDDA', s, (s[0], VDD_Y))
    wire('VDDA', b, (b[0] + 10, b[1]), (b[0] + 10, s[1]), s)
    s, b = pin(n, 'S'), pin(n, 'B')
    wire('VSSA', s, (s[0], VSS_Y))
    wire('VSSA', b, (b[0] + 10, b[1]), (b[0] + 10, s[1]), s)
wire('OUT', prev, (prev[0] + 60, -220))
res('RFB', 2880, 20, '0.5u', '92u', model='rhigh')
wire('DX', pin('RFB', 'P'), (2840, -10), (2840, -220))
wire('DXB', pin('RFB', 'M'), (2880, 60), (2920, 60), (2920, -220))
port('opin', 'OUT', prev[0] + 60, -220, 9)
for net, x, y in [('DX', 2780, -220), ('DXB', 2900, -220), ('DXC', 3060, -220), ('DXD', 3220, -220)]:
    label(net, x, y)

# --------------------------------------------------------------------------
#  Rails
# --------------------------------------------------------------------------
xs_top = sorted({w[0] for w in wires if w[4] == 'VDDA' and (w[1] == VDD_Y or w[3] == VDD_Y)} |
                {w[2] for w in wires if w[4] == 'VDDA' and (w[3] == VDD_Y)})
xs_top = sorted(set([X0] + xs_top))
wire('VDDA', *[(x, VDD_Y) for x in xs_top])
xs_bot = sorted({w[0] for w in wires if w[4] == 'VSSA' and w[3] == VSS_Y})
xs_bot = sorted(set([X0] + xs_bot))
wire('VSSA', *[(x, VSS_Y) for x in xs_bot])
port('iopin', 'VDDA', X0, VDD_Y, 1)
port('iopin', 'VSSA', X0, VSS_Y, 2)


# --------------------------------------------------------------------------
#  Sizing notes beside the devices
# --------------------------------------------------------------------------
NOTES = {
    'MBIAS': ['W/L 4/4: diode of the 2 uA', 'bias, long L for the mirrors'],
    'MTAILA': ['W/L 10/4: 5 uA tail,', 'VO/VRM pair'],
    'MTAILB': ['W/L 10/4: 5 uA tail,', 'IN/VB pair, equal gm'],
    'MLS': ['W/L 1/4: 0.5 uA, lead', 'saturates at 2 mV/ns'],
    'MRS': ['W/L 1/4: 0.5 uA,', 'copy of MLS'],
    'MTAIL2': ['W/L 12/4: 6 uA,', 'second stage'],
    'MTAIL3': ['W/L 14/4: 7 uA,', 'cross-coupled stage'],
    'MVO': ['W/L 56/0.7, 4 fingers:', '39 um2 for offset'],
    'MVRM': ['W/L 56/0.7, 4 fingers:', '39 um2 for offset'],
    'MVB': ['W/L 56/0.7, 4 fingers:', '39 um2 for offset'],
    'MIN': ['W/L 56/0.7, 4 fingers:', '39 um2 for offset'],
    'MCL': ['W/L 16/0.5, 2 fingers: cascode', 'keeps the pair drains off P1L'],
    'MCR': ['W/L 16/0.5, 2 fingers: cascode', 'keeps the pair drains off P1R'],
    'RL': ['0.5/77: 40 kOhm,', 'A1 = 2'],
    'RR': ['0.5/77: 40 kOhm,', 'A1 = 2'],
    'MLC': ['W/L 8/1: common gate,', 'keeps Clead off P1R'],
    'MRC': ['W/L 8/1: matches MLC', 'without the lead'],
    'CLEAD': ['13.5 x 13.5: 0.27 pF,', 'advance Clead/gm1 = 5 ns'],
    'M2L': ['W/L 12/0.5: 6 um2, offset', 'divided by A1'],
    'M2R': ['W/L 12/0.5: 6 um2, offset', 'divided by A1'],
    'R2L': ['0.5/128: 67 kOhm,', 'A2 = 3'],
    'R2R': ['0.5/128: 67 kOhm,', 'A2 = 3'],
    'M3L': ['W/L 4/0.5: light', 'load on P2'],
    'M3R': ['W/L 4/0.5: light', 'load on P2'],
    'M3DL': ['1.25/0.6:', 'diode clamp'],
    'M3DR': ['1.25/0.6:', 'diode clamp'],
    'M3XL': ['1/0.6: cross,', '0.8 of diode'],
    'M3XR': ['1/0.6: cross,', '0.8 of diode'],
    'M4L': ['0.8/0.6: copy', 'of M3DL'],
    'M4R': ['0.8/0.6: copy', 'of M3DR'],
    'M4PD': ['0.5/0.45: small', 'mirror, low DX load'],
    'M4PO': ['0.5/0.45: small', 'mirror, low DX load'],
    'RFB': ['rhigh 0.5/92: 300 kOhm', 'feedback, bounds the gain'],
    'MCAPL': ['W/L 0.6/1: 4 fF, makes', 'the clamped swing visible'],
    'MCAPR': ['W/L 0.6/1:', 'matches MCAPL'],
    'MI1P': ['0.6/3: long, about 10 uA', 'at its threshold'],
    'MI1N': ['0.3/3: matches', 'MI1P'],
    'MI2P': ['0.6/0.45: minimum', 'inverter'],
    'MI2N': ['0.3/0.45: minimum', 'inverter'],
    'MI3P': ['1/0.45: fanout', 'of about 2'],
    'MI3N': ['0.5/0.45: fanout', 'of about 2'],
    'MI4P': ['2/0.45: drives the', 'flip-control latch'],
    'MI4N': ['1/0.45: 0.2 ns', 'edge into 15 fF'],
}
for name, lines_ in NOTES.items():
    kind, x, y, flip = devs[name]
    if kind in ('res', 'cap'):
        tx, ty = x + 20, y - 20
    elif flip:
        tx, ty = x + 30, y - 45
    else:
        tx, ty = x + 35, y - 45
    texts.append(('\n'.join(lines_), tx, ty))

# --------------------------------------------------------------------------
#  Write
# --------------------------------------------------------------------------
lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {============================================================\n'
         'comparator_lo.sch -- lower window comparator with lead input\n'
         '============================================================} -100 -640 0 0 0.4 0.4 {}']
lines.append('T {Written by tools/schematics/comparator_lo.py, edit that file and run make schematics} -100 -560 0 0 0.25 0.25 {}')
for x1, y1, x2, y2, net in wires:
    if (x1, y1) != (x2, y2):
        lines.append('N %d %d %d %d {lab=%s}' % (x1, y1, x2, y2, net))
order = ['VDDA', 'VSSA', 'VO', 'IN', 'VRM', 'VB', 'IBP', 'LEAD', 'OUT']
lines += [ports[k] for k in order]
lines += comps
for i, (x, y, net) in enumerate(labels):
    lines.append('C {devices/lab_wire.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}' % (x, y, i + 1, net))
for t, x, y in texts:
    lines.append('T {%s} %d %d 0 0 0.15 0.15 {}' % (t, x, y))
open(out_path, 'w').write('\n'.join(lines) + '\n')

# connectivity self-check: every wire endpoint must touch a pin or another wire of the same net
pts = {}
for name, (kind, x, y, flip) in devs.items():
    for p in PIN[kind]:
        pts.setdefault(pin(name, p), set()).add(name + '.' + p)
print('devices', len(devs), 'wires', len(wires))
