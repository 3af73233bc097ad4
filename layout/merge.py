"""Join parallel fingers of Magic's flat netlist of the resonator core, and give it the schematic's port order.

Usage: python3 layout/merge.py DRAWN.spice OUT.spice

Magic writes every finger as a device, and puts a shared diffusion's whole area and perimeter
on one of the fingers that touch it (the others get zero). Its own merge keeps the first
finger's values and multiplies them by the count, which overstates the junction capacitance
by up to the count. Here parallel devices (same model, w, l, gate, bulk, and the same pair of
source and drain nets in either order) become one device with m = N and the mean of their
areas and perimeters, each taken from the first finger's drain and source, so the junction
capacitance of every net is kept exactly. MIM units with the
same plates join the same way. Resistors pass through unchanged. Parasitic capacitors of zero
value are dropped, and the others are sorted by their nets and renamed, because Magic lists them
in an order that changes from one run to the next: the same layout then gives the same netlist.
"""
import re
import sys

SCHEMATIC_PORTS = ('inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en rng '
                   'b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 '
                   'cmo1 cmi1 cmo2 cmi2 ib1 ib2 ib3 vcm vdda vssa').split()
GEOMETRY = ('ad', 'as', 'pd', 'ps')


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """X line -> (nets, model, params) for kit devices; params keep their order."""
    fields = line.split()
    positional = [f for f in fields[1:] if '=' not in f]
    params = dict(f.split('=', 1) for f in fields[1:] if '=' in f)
    return positional[:-1], positional[-1], params


def key_of(nets, model, params):
    if 'fet' in model:
        drain, gate, source, bulk = nets
        return (model, params.get('w'), params.get('l'), gate, bulk, frozenset((drain, source)))
    if 'cap_mim' in model:
        return (model, params.get('w'), params.get('l'), tuple(nets))
    return None


def merge(lines):
    groups = {}
    order = []
    passed = []
    for line in lines:
        if not line.startswith('X'):
            if line.startswith('C') and float_value(line.split()[3]) == 0.0:
                continue
            passed.append(line)
            continue
        nets, model, params = parse_device(line)
        if 'm' in {k.lower() for k in params}:
            raise SystemExit(f'merge: a device already carries a multiplier: {line}')
        key = key_of(nets, model, params)
        if key is None:
            passed.append(line)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((nets, model, params))
    capacitors = canonical_capacitors([line for line in passed if line.startswith('C')])
    passed = [line for line in passed if not line.startswith('C')] + capacitors
    devices = []
    for index, key in enumerate(order):
        members = groups[key]
        nets, model, params = members[0]
        merged = dict(params)
        count = len(members)
        for name in GEOMETRY:
            if name in params:
                total = sum(float_value(oriented(nets, m_nets, m_params)[name])
                            for m_nets, _, m_params in members)
                merged[name] = f'{total / count:.6g}'
        text = ' '.join(f'{k}={v}' for k, v in merged.items())
        devices.append(f'XM{index} {" ".join(nets)} {model} {text} m={count}')
    return devices, passed


def canonical_capacitors(lines):
    """Capacitor lines with their two nets in order, sorted and renamed C0, C1, ..."""
    found = []
    for line in lines:
        body, mark, note = line.partition('$')
        fields = body.split()
        if len(fields) != 4:
            raise SystemExit(f'merge: unread capacitor line: {line}')
        first, second = sorted(fields[1:3])
        found.append((first, second, float_value(fields[3]), fields[3], f' ${note}' if mark else ''))
    found.sort()
    return [f'C{index} {first} {second} {value}{note}'
            for index, (first, second, _, value, note) in enumerate(found)]


def oriented(nets, member_nets, member_params):
    """A member's areas and perimeters seen from the first member's drain and source."""
    if member_nets[0] == nets[0]:
        return member_params
    swapped = dict(member_params)
    for d, s in (('ad', 'as'), ('pd', 'ps')):
        if d in member_params and s in member_params:
            swapped[d], swapped[s] = member_params[s], member_params[d]
    return swapped


def float_value(text):
    scale = {'a': 1e-18, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}
    match = re.fullmatch(r'([-+0-9.eE]+)([afpnumk]?)', text)
    if not match:
        raise SystemExit(f'merge: unread value {text}')
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main(source, target):
    lines = logical_lines(open(source).read())
    header = [i for i, l in enumerate(lines) if l.lower().startswith('.subckt resonator ')]
    end = [i for i, l in enumerate(lines) if l.lower().startswith('.ends')]
    if len(header) != 1 or not end:
        raise SystemExit('merge: no single .subckt resonator in ' + source)
    ports = lines[header[0]].split()[2:]
    if sorted(ports) != sorted(SCHEMATIC_PORTS):
        raise SystemExit('merge: drawn ports differ from the schematic: '
                         + ' '.join(sorted(set(ports) ^ set(SCHEMATIC_PORTS))))
    body = [l for l in lines[header[0] + 1:end[0]] if l.strip() and not l.startswith('*')]
    devices, passed = merge(body)
    with open(target, 'w') as out:
        out.write('* resonator core extracted by Magic from build/layout/resonator.gds (capacitance only),\n')
        out.write('* parallel fingers joined by layout/merge.py; generated by make extract, do not edit\n')
        out.write(f'.subckt resonator_drawn {" ".join(ports)}\n')
        out.write('\n'.join(devices + passed) + '\n.ends resonator_drawn\n\n')
        out.write(f'.subckt resonator {" ".join(SCHEMATIC_PORTS)}\n')
        out.write(f'xdrawn {" ".join(ports)} resonator_drawn\n.ends resonator\n')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
