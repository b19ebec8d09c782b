import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import n, p, write_sch, write_sym

OUT = dict(w='4u', l='1u')        # output unit, also the hold diode
SINK = dict(w='3.4u', l='4u')     # attack sink, 1.7 x Is
LEAK = dict(w='0.5u', l='60u')    # decay leak, four in series
CAP = dict(w='5e-6', l='5e-6')
SW = dict(w='1u', l='0.5u')
INV = dict(w='0.5u', l='1u')
PULL = dict(w='1u', l='0.5u')     # stretch pull-down, empties the stretch node within a few ns
REARM = dict(w='4u', l='4u')      # same as the psense diode, so it copies Is
STRETCH_CAP = dict(w='4e-6', l='4e-6')  # 30 fF with the gates, Is reaches switch-off in 1.2 us at 50 nA

ports = [('vdd', 'ipin'), ('vss', 'ipin'), ('flagp', 'ipin'), ('flagn', 'ipin'),
         ('nsense', 'ipin'), ('psense', 'ipin'), ('boost', 'opin')]

rows = [
    [p('M1', 'flagpb', 'flagp', 'vdd', INV, 'local inverter, flagp pull-down needs high gate'),
     p('M18', 'stretch', 'psense', 'vdd', REARM, 'rearm, copies Is so the stretch scales with Is'),
     p('M4', 'diode', 'stretch', 'hold', SW, 'switch, closed while stretch is low'),
     p('M5', 'diode', 'hold', 'vdd', OUT, 'hold diode, same as one output unit'),
     p('M7', 'hold', 'psense', 'decay1', LEAK, 'leak sets decay, long l'),
     ('cap', 'C1', dict(c0='hold', c1='vdd'), CAP, 'hold cap, trims decay')],
    [n('M2', 'flagpb', 'flagp', 'vss', INV, 'local inverter'),
     n('M16', 'stretch', 'flagn', 'vss', PULL, 'pull-down on flagn, many times Is'),
     n('M17', 'stretch', 'flagpb', 'vss', PULL, 'pull-down on flagp, many times Is'),
     n('M6', 'diode', 'nsense', 'vss', SINK, 'attack sink 1.7 x Is sets the peak'),
     None,
     ('cap', 'C2', dict(c0='stretch', c1='vdd'), STRETCH_CAP, 'stretch cap, sets the stretch with Is')],
    [p(f'M{8 + i}', 'boost', 'hold', 'vdd', OUT, 'output unit, 1/8 of peak') for i in range(4)],
    [p('M19', 'decay1', 'psense', 'decay2', LEAK, 'leak in series'),
     p('M20', 'decay2', 'psense', 'decay3', LEAK, 'leak in series'),
     p('M21', 'decay3', 'psense', 'vdd', LEAK, 'leak in series, a quarter of one device, so the output error under a dc load follows the decay')],
    [p(f'M{12 + i}', 'boost', 'hold', 'vdd', OUT, 'output unit, 1/8 of peak') for i in range(4)],
]
notes = [(0, -160, 'either flag pulls stretch low and closes the switch; m18 lifts it back with Is, so even a short flag keeps the switch closed for the attack time'),
         (0, -120, 'flag on: hold settles at the diode vsg of the sink; switch open: the leak lifts hold and the output decays')]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, 'atrestboost_fcs.sch'), ports, rows, notes, 'atrestboost_fcs.py')
write_sym(os.path.join(here, 'atrestboost_fcs.sym'), ports, 'atrestboost_fcs.py')
