import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch  # noqa: E402

WE, LE, NSEG = 0.8, 17, 3
STACK_L = {0: 16.34, 1: 16.46, 2: 16.66}
s = Sch(os.path.basename(__file__))
for i, p in enumerate(['vdd', 'vss', 'ib', 'vg', 'vgr', 'vgd', 'b0', 'b1', 'b2', 'b3', 'b4', 'b5', 'b6', 'half']):
    s.port(-400, -1200 + 40 * i, p)

col = [0]
def element(prefix, top, bottom, x, y, w=WE, l=LE, nseg=NSEG):
    """nseg nfets in series from top to bottom, gates on ib"""
    nets = [top] + ['%s%d' % (prefix.lower(), i) for i in range(1, nseg)] + [bottom]
    for i in range(nseg):
        s.mos('nfet', '%s%d' % (prefix, i), x, y + 100 * i, nets[i], 'ib', nets[i + 1], 'vss', w, l)
    return y + 100 * nseg

def chain(prefix, top, n, x, y, l):
    """n elements in series"""
    nets = [top] + ['%s_%d' % (prefix.lower(), i) for i in range(1, n)] + ['vss']
    for i in range(n):
        y = element('%s_%d_' % (prefix, i), nets[i], nets[i + 1], x, y, l=l)
    return y

x = 0
s.text(-100, -200, 'diode: 15 elements and one 0.5 um wide copy so 5 uA gives 320 nA per element')
for i in range(15):
    element('MD%d_' % i, 'ib', 'vss', x, 0)
    x += 160
element('MD15_', 'ib', 'vss', x, 0, w=0.5)
x += 160

y0 = 600
s.text(-100, y0 - 200, 'element of three 0.8/17 nfets at 320 nA, vgs near 1 V, 41 um2 for about 0.1 lsb sigma on the 63 to 64 step')
x = 0
for k in range(7):
    node = 'd%d' % k
    if k >= 3:
        for j in range(2 ** (k - 3)):
            element('MB%d_%d_' % (k, j), node, 'vss', x, y0)
            x += 160
    else:
        chain('MB%d' % k, node, 2 ** (3 - k), x, y0, STACK_L[k])
        s.text(x + 40, y0 - 60, 'stack of %d, %s long segments make up for the stack error of the models' % (2 ** (3 - k), STACK_L[k]))
        x += 160

y1 = 3400
s.text(-100, y1 - 200, 'half-scale: eight elements, the same as bit 6, always on')
x = 0
for j in range(8):
    element('MH%d_' % j, 'dh', 'vss', x, y1)
    x += 160
s.text(x, y1 - 200, 'half lsb: 0.42 wide, 24 x 17 long gives 1/16 of an element')
nets = ['dl'] + ['hl_%d' % i for i in range(1, 24)] + ['vss']
for i in range(24):
    s.mos('nfet', 'ML%d' % i, x + 160 * (i // 8), y1 + 100 * (i % 8), nets[i], 'ib', nets[i + 1], 'vss', 0.42, 17)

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

y3 = -500
s.text(-100, y3 - 80, 'complements of the logic inputs, minimum inverters')
x = 0
for b in ['b0', 'b1', 'b2', 'b3', 'b4', 'b5', 'b6', 'half']:
    s.mos('pfet', 'MIP_%s' % b, x, y3, b + 'b', b, 'vdd', 'vdd', 0.84, 0.15)
    s.mos('nfet', 'MIN_%s' % b, x, y3 + 100, b + 'b', b, 'vss', 'vss', 0.42, 0.15)
    x += 160

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'gloss_dac.sch'))
