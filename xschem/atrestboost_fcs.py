import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import write_sch, write_sym

OUT = dict(w='4u', l='1u')        # output unit, also the hold diode
SINK = dict(w='3.4u', l='4u')     # attack sink, 1.7 x Is
LEAK = dict(w='0.5u', l='60u')    # decay leak
CAP = dict(w='5e-6', l='5e-6')
SW = dict(w='1u', l='0.5u')
INV = dict(w='0.5u', l='1u')

ports = [('vdd', 'ipin'), ('vss', 'ipin'), ('flagp', 'ipin'), ('flagn', 'ipin'),
         ('nsense', 'ipin'), ('psense', 'ipin'), ('boost', 'opin')]

def n(name, d, g, s, p, note, b='vss'):
    return ('nmos', name, dict(d=d, g=g, s=s, b=b), p, note)

def p(name, d, g, s, pp, note, b='vdd'):
    return ('pmos', name, dict(d=d, g=g, s=s, b=b), pp, note)

rows = [
    [p('M1', 'flagnb', 'flagn', 'vdd', INV, 'local inverter, pmos switch needs low gate'),
     p('M3', 'diode', 'flagp', 'hold', SW, 'switch on flagp'),
     p('M4', 'diode', 'flagnb', 'hold', SW, 'switch on inverted flagn'),
     p('M5', 'diode', 'hold', 'vdd', OUT, 'hold diode, same as one output unit'),
     p('M7', 'hold', 'psense', 'vdd', LEAK, 'leak sets decay, long l'),
     ('cap', 'C1', dict(c0='hold', c1='vdd'), CAP, 'hold cap, trims decay')],
    [n('M2', 'flagnb', 'flagn', 'vss', INV, 'local inverter'),
     None, None,
     n('M6', 'diode', 'nsense', 'vss', SINK, 'attack sink 1.7 x Is sets the peak'),
     None, None],
    [p(f'M{8 + i}', 'boost', 'hold', 'vdd', OUT, 'output unit, 1/8 of peak') for i in range(4)],
    [p(f'M{12 + i}', 'boost', 'hold', 'vdd', OUT, 'output unit, 1/8 of peak') for i in range(4)],
]
notes = [(0, -120, 'flag on: hold settles at the diode vsg of the sink; flag off: the leak lifts hold and the output decays')]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, 'atrestboost_fcs.sch'), ports, rows, notes, 'atrestboost_fcs.py')
write_sym(os.path.join(here, 'atrestboost_fcs.sym'), ports, 'atrestboost_fcs.py')
