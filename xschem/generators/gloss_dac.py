import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch  # noqa: E402

WE, LE = 0.8, 17
s = Sch(os.path.basename(__file__))
for i, p in enumerate(['vdd', 'vss', 'ib', 'vg', 'vgr', 'vgd', 'b0', 'b1', 'b2', 'b3', 'b4', 'b5', 'b6', 'half']):
    s.port(-400, -1200 + 40 * i, p)


def element(name, drain, gate, x, y, w=WE):
    s.mos('nfet', name, x, y, drain, gate, 'vss', 'vss', w, LE)


# diode
x = 0
s.text(-100, -200, 'diode: 15 elements and one 0.5 um wide copy, so 5 uA gives 320 nA (8 lsb) per element')
for i in range(15):
    element('MD%d' % i, 'ib', 'ib', x, 0)
    x += 160
element('MD15', 'ib', 'ib', x, 0, w=0.5)

# bits 3 to 6 and the half-scale sink
y0 = 400
s.text(-100, y0 - 200, 'element: one 0.8/17 nfet, 13.6 um2; a single device, since series stacks cost simulation time and shifted the ratios')
x = 0
for k in range(3, 7):
    for j in range(2 ** (k - 3)):
        element('MB%d_%d' % (k, j), 'd%d' % k, 'ib', x, y0)
        x += 160
s.text(x, y0 - 60, 'half-scale: eight elements like bit 6, always on')
for j in range(8):
    element('MH%d' % j, 'dh', 'ib', x, y0)
    x += 160

# lsb group from its own diode
y1 = 800
s.text(-100, y1 - 200, 'bits 0 to 2 and the half-lsb cell: one element mirrored by pfets into eight devices, 40 nA each')
element('MF', 'lsb_feed', 'ib', 0, y1)
s.mos('pfet', 'MPF', 160, y1, 'lsb_feed', 'lsb_feed', 'vdd', 'vdd', 2, 4)
s.mos('pfet', 'MPL', 320, y1, 'vbl', 'lsb_feed', 'vdd', 'vdd', 2, 4)
x = 480
for i in range(8):
    element('ML%d' % i, 'vbl', 'vbl', x, y1)
    x += 160
for k in range(3):
    for j in range(2 ** k):
        element('MB%d_%d' % (k, j), 'd%d' % k, 'vbl', x, y1)
        x += 160
element('MHL', 'dl', 'vbl', x, y1, w=0.42)
s.text(x, y1 - 60, 'half lsb: 0.42 wide on the lsb line, about 20 nA')

# steering
y2 = -800
s.text(-100, y2 - 200, 'steering pfets: gate at 0 leaves more than 1 V of drive from vg, an nfet would not turn on')
x = 0
for k, w in zip(range(7), [0.42, 0.42, 0.42, 0.42, 0.42, 0.84, 1.68]):
    s.mos('pfet', 'MSR%d' % k, x, y2, 'd%d' % k, 'b%db' % k, 'vgr', 'vdd', w, 0.15)
    s.mos('pfet', 'MSG%d' % k, x + 160, y2, 'd%d' % k, 'b%d' % k, 'vg', 'vdd', w, 0.15)
    x += 320
s.mos('pfet', 'MSH', x, y2, 'dh', 'vss', 'vgd', 'vdd', 1.68, 0.15)
s.text(x, y2 - 60, 'always on, copies the bit 6 switch')
x += 320
s.mos('pfet', 'MSLD', x, y2, 'dl', 'halfb', 'vgd', 'vdd', 0.42, 0.15)
s.mos('pfet', 'MSLG', x + 160, y2, 'dl', 'half', 'vg', 'vdd', 0.42, 0.15)

# complements
y3 = -500
s.text(-100, y3 - 80, 'complements of the logic inputs, minimum inverters')
x = 0
for b in ['b0', 'b1', 'b2', 'b3', 'b4', 'b5', 'b6', 'half']:
    s.mos('pfet', 'MIP_%s' % b, x, y3, b + 'b', b, 'vdd', 'vdd', 0.84, 0.15)
    s.mos('nfet', 'MIN_%s' % b, x, y3 + 100, b + 'b', b, 'vss', 'vss', 0.42, 0.15)
    x += 160

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'gloss_dac.sch'))
