import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import n, p, write_sch, write_sym

# sizes
SN = dict(w='20u', l='4u')        # nmos sense device
SP = dict(w='20u', l='4u')        # pmos sense device
U = dict(w='10u', l='8u')         # selector mirror, unit
K = dict(w='14u', l='8u')         # comparator source, 7 units of 2 um to the loads' 5
KN = dict(w='14u', l='8u')        # 7 units of 2 um to the loads' 5
HOLD = dict(w='0.5u', l='16u')    # hold-off, 1/32 of Is
BLEEDN = dict(w='2.25u', l='8u')  # 3/8 of the tail, so a starved branch recovers in microseconds
BLEEDP = dict(w='4.5u', l='8u')   # 3/8 of the tail
PULL = dict(w='4u', l='0.5u')       # flag pull-up
PULLN = dict(w='2u', l='0.5u')      # flag pull-down
CLAMP = dict(w='1u', l='2u')        # comparator clamp diode

ports = [('vdd', 'ipin'), ('vss', 'ipin'), ('sensep', 'ipin'), ('sensen', 'ipin'),
         ('nsense', 'ipin'), ('psense', 'ipin'), ('flagp', 'opin'), ('flagn', 'opin')]

rows = [
    # nmos pair, loads and copies
    [p('M5', 'nload1', 'nload1', 'vdd', U, 'branch 1 load, 80 um2 min'),
     p('M6', 'ncmp1', 'nload1', 'vdd', K, 'ratio sets dead zone'),
     p('M7', 'ncopy1', 'nload1', 'vdd', U, 'branch 1 copy'),
     p('M8', 'nload2', 'nload2', 'vdd', U, 'branch 2 load, 80 um2 min'),
     p('M9', 'ncmp2', 'nload2', 'vdd', K, 'ratio sets dead zone'),
     p('M10', 'ncopy2', 'nload2', 'vdd', U, 'branch 2 copy'),
     p('M11', 'ncmp1', 'psense', 'vdd', HOLD, 'hold-off 1/32 Is, long l'),
     p('M12', 'ncmp2', 'psense', 'vdd', HOLD, 'hold-off 1/32 Is, long l'),
     p('M17', 'flagn', 'ncmp1', 'vdd', PULL, 'flag on, trips near vdd - vt'),
     p('M18', 'flagn', 'ncmp2', 'vdd', PULL, 'flag on, trips near vdd - vt')],
    [n('M1', 'nload1', 'sensep', 'ntail', SN, '80 um2 for sense offset'),
     n('M2', 'nload2', 'sensen', 'ntail', SN, '80 um2 for sense offset'),
     n('M3', 'ntail', 'nsense', 'vss', dict(w='3u', l='4u'), 'tail, 1.5 x Is for speed'),
     n('M13', 'ncopy1', 'ncopy1', 'vss', U, 'branch 1 copy diode'),
     n('M14', 'ncopy2', 'ncopy2', 'vss', U, 'branch 2 copy diode'),
     n('M15', 'ncmp1', 'ncopy2', 'vss', U, 'branch 2 to comparator 1'),
     n('M16', 'ncmp2', 'ncopy1', 'vss', U, 'branch 1 to comparator 2'),
     n('M41', 'nload1', 'nsense', 'vss', BLEEDN, 'bleed, 18 um2 against a false flag'),
     n('M19', 'flagn', 'nsense', 'vss', dict(w='2u', l='4u'), 'flag off, 1 x Is only while on'),
     n('M42', 'nload2', 'nsense', 'vss', BLEEDN, 'bleed, 18 um2 against a false flag')],
    # pmos pair, loads and copies
    [p('M21', 'pload1', 'sensep', 'ptail', SP, '80 um2 for sense offset'),
     p('M22', 'pload2', 'sensen', 'ptail', SP, '80 um2 for sense offset'),
     p('M23', 'ptail', 'psense', 'vdd', dict(w='6u', l='4u'), 'tail, 1.5 x Is for speed'),
     p('M33', 'pcopy1', 'pcopy1', 'vdd', U, 'branch 1 copy diode'),
     p('M34', 'pcopy2', 'pcopy2', 'vdd', U, 'branch 2 copy diode'),
     p('M35', 'pcmp1', 'pcopy2', 'vdd', U, 'branch 2 to comparator 1'),
     p('M36', 'pcmp2', 'pcopy1', 'vdd', U, 'branch 1 to comparator 2'),
     p('M43', 'pload1', 'psense', 'vdd', BLEEDP, 'bleed, 36 um2 against a false flag'),
     p('M37', 'flagp', 'psense', 'vdd', dict(w='4u', l='4u'), 'flag off, 1 x Is only while on'),
     p('M44', 'pload2', 'psense', 'vdd', BLEEDP, 'bleed, 36 um2 against a false flag')],
    [n('M25', 'pload1', 'pload1', 'vss', U, 'branch 1 load, 80 um2 min'),
     n('M26', 'pcmp1', 'pload1', 'vss', KN, 'ratio sets dead zone'),
     n('M27', 'pcopy1', 'pload1', 'vss', U, 'branch 1 copy'),
     n('M28', 'pload2', 'pload2', 'vss', U, 'branch 2 load, 80 um2 min'),
     n('M29', 'pcmp2', 'pload2', 'vss', KN, 'ratio sets dead zone'),
     n('M30', 'pcopy2', 'pload2', 'vss', U, 'branch 2 copy'),
     n('M31', 'pcmp1', 'nsense', 'vss', HOLD, 'hold-off 1/32 Is, long l'),
     n('M32', 'pcmp2', 'nsense', 'vss', HOLD, 'hold-off 1/32 Is, long l'),
     n('M39', 'flagp', 'pcmp1', 'vss', PULLN, 'flag on, trips near vt'),
     n('M40', 'flagp', 'pcmp2', 'vss', PULLN, 'flag on, trips near vt'),
     n('M45', 'pcmp1', 'pcmp1', 'pclamp1', CLAMP, 'clamps at two vgs, so a starved pair recovers fast'),
     n('M46', 'pclamp1', 'pclamp1', 'vss', CLAMP, 'second clamp diode'),
     n('M47', 'pcmp2', 'pcmp2', 'pclamp2', CLAMP, 'clamps at two vgs, so a starved pair recovers fast'),
     n('M48', 'pclamp2', 'pclamp2', 'vss', CLAMP, 'second clamp diode')],
]
notes = [(0, -120, 'nmos pair selector: flagn high when the smaller branch is under 0.35 of the sum'),
         (0, 320, 'pmos pair selector: flagp low when the smaller branch is under 0.35 of the sum')]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, 'atrestboost_mcs.sch'), ports, rows, notes, 'atrestboost_mcs.py')
write_sym(os.path.join(here, 'atrestboost_mcs.sym'), ports, 'atrestboost_mcs.py')
