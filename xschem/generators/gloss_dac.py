import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch  # noqa: E402

WE, LE = 1.0, 17
STACK = 4
s = Sch(os.path.basename(__file__))
for i, p in enumerate(['vdd', 'vss', 'ib', 'vg', 'vgr', 'vgd', 'b0', 'b1', 'b2', 'b3', 'b4', 'b5', 'b6', 'half']):
    s.port(-400, -1200 + 40 * i, p)


def mos(kind, name, x, y, drain, gate, source, w, l, copies=1):
    body = 'vss' if kind == 'nfet' else 'vdd'
    s.mos(kind, name, x, y, drain, gate, source, body, w, l)
    if copies > 1:
        line = s.lines[-5]
        assert ' mult=1 ' in line, line
        s.lines[-5] = line.replace(' mult=1 ', ' mult=%d ' % copies)


def element(name, drain, gate, x, y, copies=1, w=WE, lengths=None):
    lengths = lengths or [LE] * STACK
    below = 'vss'
    for i, length in enumerate(lengths):
        above = drain if i == len(lengths) - 1 else '%s_%d' % (name.lower(), i + 1)
        mos('nfet', '%s_%d' % (name, i), x, y - 100 * i, above, gate, below, w, length, copies)
        below = above


# diode
y = 600
s.text(-100, y - 600, 'element: four 1.0/17 nfets in series, 68 um2, so that 320 nA (8 lsb) mismatches by about 0.25 percent; three 0.8/17 (40.8 um2) left the carry row at 0.40 lsb')
s.text(-100, y - 560, 'one 0.8/17 device mismatched by 1 percent; lengths stop at 17 below the kit bin limit of 20, and the bias settles to 0.01 lsb 6 us after the supply ramp at ss_m20C_1v62')
s.text(-100, y - 520, 'the copies of an element are one instance with mult; the kit scales its mismatch draw by 1/sqrt(mult), right for the sum a bit carries')
s.text(-100, y - 480, 'diode: 15 elements and a copy of six 1.0/20 nfets, so 5 uA gives 320 nA per element')
element('MD', 'ib', 'ib', 0, y, copies=15)
element('MDN', 'ib', 'ib', 160, y, lengths=[20] * 6)

# bits 3 to 6 and the half-scale sink
y0 = 1500
x = 0
for k in range(3, 7):
    element('MB%d' % k, 'd%d' % k, 'ib', x, y0, copies=2 ** (k - 3))
    x += 160
element('MH', 'dh', 'ib', x, y0, copies=8)
s.text(x, y0 - 300, 'half-scale: eight elements like bit 6, always on')

# bits 0 to 2 and the half-lsb cell
y1 = 2400
s.text(-100, y1 - 340, 'bits 0 to 2 and the half lsb: one element split sixteen ways by common-gate nfets, 20 nA each')
s.text(-100, y1 - 300, 'splitter at 4/4 in weak inversion, so its source sits about 0.6 V below vg and the feed element stays in saturation')
s.text(-100, y1 - 260, 'feed: top device 16.65 long, since its drain sits about 0.6 V below those of the other elements and loses 0.5 percent to output conductance')
element('MF', 'split', 'ib', 0, y1, lengths=[17, 17, 17, 16.65])
x = 160
for name, drain, copies in [('MS0', 'd0', 2), ('MS1', 'd1', 4), ('MS2', 'd2', 8), ('MSHL', 'dl', 1), ('MSX', 'vg', 1)]:
    mos('nfet', name, x, y1 - 200, drain, 'vg', 'split', 4, 4, copies)
    x += 160
s.text(x, y1 - 220, 'the sixteenth share returns to vg')

# steering
y2 = -1000
s.text(-100, y2 - 200, 'steering pfets: gate at 0 leaves more than 1 V of drive from vg, an nfet would not turn on')
x = 0
for k, w in zip(range(7), [0.42, 0.42, 0.42, 0.42, 0.42, 0.84, 1.68]):
    mos('pfet', 'MSR%d' % k, x, y2, 'd%d' % k, 'b%db' % k, 'vgr', w, 0.15)
    mos('pfet', 'MSG%d' % k, x + 160, y2, 'd%d' % k, 'b%d' % k, 'vg', w, 0.15)
    x += 320
mos('pfet', 'MSH', x, y2, 'dh', 'vss', 'vgd', 1.68, 0.15)
s.text(x, y2 - 60, 'always on, copies the bit 6 switch')
x += 320
mos('pfet', 'MSLD', x, y2, 'dl', 'halfb', 'vgd', 0.42, 0.15)
mos('pfet', 'MSLG', x + 160, y2, 'dl', 'half', 'vg', 0.42, 0.15)

# complements
y3 = -700
s.text(-100, y3 - 80, 'complements of the logic inputs, minimum inverters')
x = 0
for b in ['b0', 'b1', 'b2', 'b3', 'b4', 'b5', 'b6', 'half']:
    mos('pfet', 'MIP_%s' % b, x, y3, b + 'b', b, 'vdd', 0.84, 0.15)
    mos('nfet', 'MIN_%s' % b, x, y3 + 100, b + 'b', b, 'vss', 0.42, 0.15)
    x += 160

# labels of different nets on one point would short them
points = {}
for line in s.lines:
    if line.startswith('C {lab_pin.sym}'):
        fields = line.split()
        point, net = (fields[2], fields[3]), line.split('lab=')[1].rstrip('}')
        assert points.setdefault(point, net) == net, (point, net, points[point])

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'gloss_dac.sch'))
