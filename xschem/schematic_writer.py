import os

PIN = {
    'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    'pmos': {'d': (20, 30), 'g': (-20, 0), 's': (20, -30), 'b': (20, 0)},
    'res': {'p': (0, -30), 'm': (0, 30)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_hv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_hv_pmos.sym',
       'res': 'sg13g2_pr/rhigh.sym', 'cap': 'sg13g2_pr/cap_cmim.sym'}


def n(name, d, g, s, size, note, b='vss'):
    return ('nmos', name, dict(d=d, g=g, s=s, b=b), size, note)


def p(name, d, g, s, size, note, b='vdd'):
    return ('pmos', name, dict(d=d, g=g, s=s, b=b), size, note)


def attrs(kind, name, p):
    if kind in ('nmos', 'pmos'):
        model = 'sg13_hv_' + kind
        return f"name={name} l={p['l']} w={p['w']} ng=1 m=1 model={model} spiceprefix=X"
    if kind == 'res':
        return f"name={name} w={p['w']} l={p['l']} model=rhigh body=vss spiceprefix=X b=0 m=1"
    if kind == 'cap':
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"


def write_sch(path, ports, rows, notes, script):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    out.append(f'T {{typed out by xschem/{script}; edit the script, not this file}} -300 -200 0 0 0.3 0.3 {{}}')
    for i, (pname, ptype) in enumerate(ports):
        out.append(f"C {{{ptype}.sym}} -300 {i * 40} 0 0 {{name=p{i + 1} lab={pname}}}")
    lab = 0
    for r, row in enumerate(rows):
        for c, dev in enumerate(row):
            if dev is None:
                continue
            kind, name, nets, p, note = dev
            x, y = c * 360, r * 220
            out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, p)}}}")
            for pin, (dx, dy) in PIN[kind].items():
                lab += 1
                flip = 0 if dx < 0 else 1
                out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{lab} lab={nets[pin]}}}")
            out.append(f"T {{{note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    for (tx, ty, text) in notes:
        out.append(f"T {{{text}}} {tx} {ty} 0 0 0.3 0.3 {{}}")
    open(path, 'w').write('\n'.join(out) + '\n')


def write_sym(path, ports, script):
    left = [p for p in ports if p[1] == 'ipin']
    right = [p for p in ports if p[1] != 'ipin']
    n = max(len(left), len(right))
    h = 20 * n + 20
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           f'P 4 5 -80 -20 80 -20 80 {h - 20} -80 {h - 20} -80 -20 {{}}']
    pos = {}
    for i, p in enumerate(left):
        pos[p[0]] = ('l', i)
    for i, p in enumerate(right):
        pos[p[0]] = ('r', i)
    for pname, ptype in ports:
        side, i = pos[pname]
        y = 20 * i
        d = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[ptype]
        if side == 'l':
            out.append(f'B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={pname} dir={d}}}')
            out.append(f'L 4 -100 {y} -80 {y} {{}}')
            out.append(f'T {{{pname}}} -75 {y - 6} 0 0 0.2 0.2 {{}}')
        else:
            out.append(f'B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={pname} dir={d}}}')
            out.append(f'L 4 80 {y} 100 {y} {{}}')
            out.append(f'T {{{pname}}} 75 {y - 6} 0 1 0.2 0.2 {{}}')
    out.append(f'T {{@symname}} -40 {h - 15} 0 0 0.25 0.25 {{}}')
    out.append('T {@name} -40 -40 0 0 0.25 0.25 {}')
    out.append(f'T {{typed out by xschem/{script}}} -80 {h} 0 0 0.1 0.1 {{}}')
    open(path, 'w').write('\n'.join(out) + '\n')
