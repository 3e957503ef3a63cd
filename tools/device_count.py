#!/usr/bin/env python3
"""Device count of netlists."""
import re
import sys
from pathlib import Path

MOS = ('sg13_hv_nmos', 'sg13_hv_pmos')
PARAMETER = re.compile(r'^(\w+)=(\S+)$')
SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, '': 1.0}


class Unreadable(Exception):
    pass


def number(text):
    match = re.fullmatch(r'([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)', text.lower())
    if not match:
        raise Unreadable(f'not a number: {text}')
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith('+'):
            if not lines:
                raise Unreadable('continuation line with nothing before it')
            lines[-1] += ' ' + line[1:].strip()
        elif line and not line.startswith('*'):
            lines.append(line)
    return lines


def count(path):
    """{cell: {'instances', 'mos', 'fingers', 'sizes', 'other'}} for each .subckt in path."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f'{path}: no such file')
    cells = {}
    cell = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == '.subckt':
            if cell is not None or len(words) < 2:
                raise Unreadable(f'{path}: unexpected line: {line}')
            cell = words[1]
            cells[cell] = dict(instances=0, mos=0, fingers=0, sizes=set(), other={})
        elif head == '.ends':
            if cell is None:
                raise Unreadable(f'{path}: .ends outside a subcircuit')
            cell = None
        elif head.startswith('x'):
            if cell is None:
                raise Unreadable(f'{path}: instance outside a subcircuit: {line}')
            names = [w for w in words[1:] if not PARAMETER.match(w)]
            params = dict(PARAMETER.match(w).groups() for w in words[1:] if PARAMETER.match(w))
            if len(names) < 2:
                raise Unreadable(f'{path}: instance without nodes and model: {line}')
            model = names[-1]
            entry = cells[cell]
            copies = int(number(params.get('m', '1')))
            entry['instances'] += copies
            if model in MOS:
                if 'w' not in params or 'l' not in params:
                    raise Unreadable(f'{path}: MOS without w or l: {line}')
                fingers = int(number(params.get('ng', '1')))
                entry['mos'] += copies
                entry['fingers'] += copies * fingers
                width = number(params['w']) / fingers
                entry['sizes'].add((model, round(width * 1e9), round(number(params['l']) * 1e9)))
            else:
                entry['other'][model] = entry['other'].get(model, 0) + copies
        elif head.startswith('.'):
            continue
        else:
            raise Unreadable(f'{path}: line not read: {line}')
    if cell is not None:
        raise Unreadable(f'{path}: .subckt {cell} has no .ends')
    if not cells:
        raise Unreadable(f'{path}: no .subckt')
    return cells


def main(paths):
    if not paths:
        print('usage: device_count.py NETLIST ...', file=sys.stderr)
        return 2
    total = 0
    try:
        for path in paths:
            for cell, entry in count(path).items():
                others = ', '.join(f'{n} {m}' for m, n in sorted(entry['other'].items()))
                print(f'{cell}: {entry["instances"]} instances, {entry["mos"]} MOS with '
                      f'{entry["fingers"]} fingers in {len(entry["sizes"])} finger sizes'
                      + (f'; {others}' if others else ''))
                total += entry['instances']
    except Unreadable as error:
        print(f'device_count: {error}', file=sys.stderr)
        return 1
    print(f'total: {total} instances')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
