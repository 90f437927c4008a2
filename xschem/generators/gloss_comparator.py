import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch  # noqa: E402

s = Sch(os.path.basename(__file__))
for i, p in enumerate(['vdd', 'vss', 'inp', 'inn', 'swap', 'clk', 'out']):
    s.port(-400, -600 + 40 * i, p)

def inv(name, x, y, a, o, wn=0.42, wp=0.84):
    s.mos('pfet', name + 'P', x, y, o, a, 'vdd', 'vdd', wp, 0.15)
    s.mos('nfet', name + 'N', x, y + 100, o, a, 'vss', 'vss', wn, 0.15)

def nand(name, x, y, a, b, o):
    s.mos('pfet', name + 'PA', x, y, o, a, 'vdd', 'vdd', 0.84, 0.15)
    s.mos('pfet', name + 'PB', x + 160, y, o, b, 'vdd', 'vdd', 0.84, 0.15)
    s.mos('nfet', name + 'NA', x, y + 100, o, a, name.lower() + '_mid', 'vss', 0.84, 0.15)
    s.mos('nfet', name + 'NB', x, y + 200, name.lower() + '_mid', b, 'vss', 'vss', 0.84, 0.15)

def wire(name, x, y, net, value):
    s.lines.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"}'
                   % (x, y, name, value))
    s.label(x, y - 30, net, True)
    s.label(x, y + 30, 'vss', True)

# input low-pass
RLEN, CSIDE = 100, 31.6
s.text(-100, -180, 'input low-pass: 100 um of 0.35 um high-po and 2 pF, 283 ns at ss_85C_1v62 with res and cap high, inside the 300 ns that the controller waits for')
s.res('R1', 0, 0, 'inp', 'fp', 'vss', RLEN)
s.res('R2', 200, 0, 'inn', 'fn', 'vss', RLEN)
s.cap('C1', 0, 200, 'fp', 'vss', CSIDE, CSIDE)
s.cap('C2', 200, 200, 'fn', 'vss', CSIDE, CSIDE)

# swap switches
x0 = 600
s.text(x0, -180, 'swap: cmos transmission gates 4/0.15, wide so that the kickback through them stays small')
inv('MIS', x0, 0, 'swap', 'swapb')
s.mos('nfet', 'MSN1', x0 + 200, 0, 'fp', 'swapb', 'plus', 'vss', 4, 0.15)
s.mos('pfet', 'MSP1', x0 + 200, 200, 'fp', 'swap', 'plus', 'vdd', 4, 0.15)
s.mos('nfet', 'MSN2', x0 + 400, 0, 'fn', 'swap', 'plus', 'vss', 4, 0.15)
s.mos('pfet', 'MSP2', x0 + 400, 200, 'fn', 'swapb', 'plus', 'vdd', 4, 0.15)
s.mos('nfet', 'MSN3', x0 + 600, 0, 'fn', 'swapb', 'minus', 'vss', 4, 0.15)
s.mos('pfet', 'MSP3', x0 + 600, 200, 'fn', 'swap', 'minus', 'vdd', 4, 0.15)
s.mos('nfet', 'MSN4', x0 + 800, 0, 'fp', 'swap', 'minus', 'vss', 4, 0.15)
s.mos('pfet', 'MSP4', x0 + 800, 200, 'fp', 'swapb', 'minus', 'vdd', 4, 0.15)

# strongarm
x1 = 1800
s.text(x1, -180, 'pair 80/1.2, 96 um2, about 0.85 mV sigma of its own by area')
inv('MIC', x1 - 300, 0, 'clk', 'clkb', wn=2, wp=4)
s.text(x1 - 340, 260, 'clkb 2/4 drives the tail and the four 2/0.3 resets with a sharp edge')
s.text(x1 + 140, -460, 'tail 4/0.15 in triode, the pair sets the current')
s.mos('pfet', 'MT', x1 + 100, -400, 'tail', 'clkb', 'vdd', 'vdd', 4, 0.15, nf=2)
s.mos('pfet', 'M1', x1, -200, 'p1', 'plus', 'tail', 'vdd', 80, 1.2, nf=16)
s.mos('pfet', 'M2', x1 + 200, -200, 'p2', 'minus', 'tail', 'vdd', 80, 1.2, nf=16)
s.text(x1, 260, 'pfet cross pair 32/0.5, 16 um2, because its mismatch reaches the input nearly unattenuated')
s.text(x1, 300, 'nfet cross pair 8/0.5, short for regeneration near vdd = Vtn + |Vtp| at ss_m20C_1v62')
s.mos('pfet', 'M3', x1, 0, 'x', 'y', 'p1', 'vdd', 32, 0.5, nf=4)
s.mos('pfet', 'M4', x1 + 200, 0, 'y', 'x', 'p2', 'vdd', 32, 0.5, nf=4)
s.mos('nfet', 'M5', x1, 200, 'x', 'y', 'vss', 'vss', 8, 0.5)
s.mos('nfet', 'M6', x1 + 200, 200, 'y', 'x', 'vss', 'vss', 8, 0.5)
s.text(x1 + 400, -180, 'resets pull p1 p2 x y low while clk is low')
s.text(x1 + 400, -140, 'the pair channel pulls p1 and p2 below ground at the strobe, and the resets clamp them, so they are 2/0.3 for matching')
for i, n in enumerate(['p1', 'p2', 'x', 'y']):
    s.mos('nfet', 'MR%d' % (i + 1), x1 + 400 + 160 * i, 0, n, 'clkb', 'vss', 'vss', 2, 0.3)

# set-reset latch
x2 = 3000
s.text(x2, -180, 'nand latch holds the decision while x and y are reset low')
s.text(x2, 300, 'minimum inverters load x and y alike')
s.text(x2 + 1200, 300, 'output inverter drives the logic input')
inv('MIX', x2, 0, 'x', 'xb')
inv('MIY', x2 + 160, 0, 'y', 'yb')
nand('MNQ', x2 + 400, 0, 'yb', 'qb', 'q')
nand('MNQB', x2 + 800, 0, 'xb', 'q', 'qb')
inv('MIO', x2 + 1200, 0, 'qb', 'out', wn=0.84, wp=1.68)

# estimated wiring
s.text(x1, 700, 'estimated wiring, alike on both sides')
for i, (net, value) in enumerate([('plus', '5f'), ('minus', '5f'), ('tail', '3f'), ('p1', '2f'), ('p2', '2f'),
                                  ('x', '3f'), ('y', '3f'), ('out', '10f')]):
    wire('Cw_%s' % net, x1 + 160 * i, 800, net, value)
s.text(x1 + 1120, 860, 'out runs to the controller')

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'gloss_comparator.sch'))
