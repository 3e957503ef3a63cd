#!/usr/bin/env python3
"""Saturation margins

A command bench of signoff (one run a corner): the whole circuit's enabled operating point, with
Vds - Vdsat of every MOS transistor that works as an amplifying, mirroring or biasing device.
Prints sat_margin_mv (the least, in mV), sat_below_count (devices under 100 mV) and a line
'least margin: NAME' for the device that has it. Needs SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR; exits non-zero when the simulation fails or a device's figures cannot be read.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KINDS = ('sg13_hv_nmos', 'sg13_hv_pmos')
FLOOR = 0.1             # the margin that the design keeps, V
OFF = 10e-9             # a device under 10 nA is off (power-down switches, kick devices)
SWITCH = 0.9            # a gate driven within 10 % of the rail is a switch, in triode by design
ERROR = re.compile(r'^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|'
                   r'timestep too small|no such (vector|variable)|unable to find', re.I)
ROW = re.compile(r'^dev (\S+) (\S+) (\S+) (\S+) (\S+)\s*$')


class MarginError(Exception):
    pass


def subcircuits(text):
    """Subcircuit name -> (ports, instance lines), from a netlist's text."""
    cells, name = {}, None
    lines = []
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        key = words[0].lower()
        if key == '.subckt':
            name = words[1].lower()
            cells[name] = ([w.lower() for w in words[2:] if '=' not in w], [])
        elif key == '.ends':
            name = None
        elif name and key[0] == 'x':
            cells[name][1].append(words)
    return cells


def devices(cells, top):
    """(ngspice device path, kind, {D, G, S, B: net}) of every kit MOS under the instance lines TOP."""
    found = []

    def walk(instances, path, nets):
        for words in instances:
            args = [w for w in words[1:] if '=' not in w]
            cell = args[-1].lower()
            pins = [nets.get(a.lower(), f'{path}{a.lower()}') for a in args[:-1]]
            name = f'{path}{words[0].lower()}'
            if cell in KINDS:
                found.append((f'n.{name}.n{cell}', cell, dict(zip('DGSB', pins))))
            elif cell in cells:
                ports, inner = cells[cell]
                if len(ports) != len(pins):
                    raise MarginError(f'{name}: {len(pins)} nets for the {len(ports)} ports of {cell}')
                walk(inner, name + '.', dict(zip(ports, pins)))
    walk(top, '', {})
    return found


def probes(found):
    """The control lines that print each device's vds, vdss, vgs and ids."""
    out = []
    for path, _, _ in found:
        for k, quantity in enumerate(('vds', 'vdss', 'vgs', 'ids')):
            out.append(f'let q{k} = @{path}[{quantity}]')
        out.append(f'echo "dev {path} $&q0 $&q1 $&q2 $&q3"')
    return out


def judge(rows, found, vdd):
    """(least margin in V, its device, count under the floor) over the devices that count."""
    kinds = {path: pins for path, _, pins in found}
    margins = []
    for path, (vds, vdss, vgs, ids) in rows.items():
        pins = kinds[path]
        if pins['D'] == pins['S'] or abs(ids) < OFF or abs(vgs) > SWITCH * vdd:
            continue
        margins.append((abs(vds) - abs(vdss), path))
    if not margins:
        raise MarginError('no device carries current')
    below = sorted((m, path) for m, path in margins if m < FLOOR)
    for m, path in below:
        print(f'under the floor: {path} {m * 1e3:.1f} mV')
    least = min(margins)
    return least[0], least[1], len(below)


def read_rows(log, found):
    rows = {}
    for line in log.splitlines():
        match = ROW.match(line.strip())
        if match:
            try:
                rows[match.group(1)] = tuple(float(v) for v in match.groups()[1:])
            except ValueError:
                raise MarginError(f'{match.group(1)}: figures not numbers: {line.strip()}')
    missing = [path for path, _, _ in found if path not in rows]
    if missing:
        raise MarginError(f'no figures for {len(missing)} devices, first {missing[0]}')
    return rows


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / 'run.sp').write_text('\n'.join(deck) + '\n')
    print(f'margins: simulating {len(deck)} lines in {folder}', flush=True)
    done = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / 'run.log').write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise MarginError('ngspice failed: ' + (bad[0].strip() if bad else f'exit {done.returncode}'))
    return log


def circuit(header, netlist):
    """The whole circuit, enabled at full VDD with no signal: the fixture of the benches."""
    fixture = [line for line in (ROOT / 'benches' / 'fixture.spice').read_text().splitlines()[1:]
               if not line.lower().startswith('.include')]
    top = ROOT / 'spice' / 'khn_biquad.spice'
    text = Path(netlist).read_text() + '\n' + top.read_text()
    deck = ['khn_biquad margins', f'.include "{header}"', f'.include "{netlist}"', f'.include "{top}"',
            *fixture, 'vdd VDD 0 {vdd}', 'ven en_drv 0 {vdd}', 'isig 0 IN dc 0']
    tops = [line.split() for line in fixture if line.lower().startswith('x')]
    return deck, subcircuits(text), tops


def main():
    try:
        header = Path(os.environ['SIGNOFF_HEADER'])
        netlist = Path(os.environ['SIGNOFF_NETLIST'])
        folder = Path(os.environ['SIGNOFF_DIR'])
        vdd = float(os.environ['SIGNOFF_VDD'])
    except (KeyError, ValueError) as missing:
        print(f'margins: {missing} (the bench runs under signoff)', file=sys.stderr)
        return 2
    try:
        deck, cells, tops = circuit(header, netlist)
        found = devices(cells, tops)
        print(f'margins: {len(found)} MOS devices', flush=True)
        log = run(folder / 'op', deck + ['.control', 'op', *probes(found), '.endc', '.end'])
        least, where, below = judge(read_rows(log, found), found, vdd)
    except (MarginError, OSError) as error:
        print(f'margins: {error}', file=sys.stderr)
        return 1
    print(f'least margin: {where}')
    print(f'sat_margin_mv = {least * 1e3:.4g}')
    print(f'sat_below_count = {below}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
