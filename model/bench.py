#!/usr/bin/env python3
"""Model bench

The model command bench of signoff (one run a corner): simulates the blocks (benches/model/core,
split and hpsum, with khn_bias), builds the model from their responses (model/khn.py), simulates
the whole circuit's ac and noise as the ac and noise benches do, and prints the model's figures
beside the transistors'. Needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR; exits non-zero
when a simulation fails or a figure cannot be read.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import khn  # noqa: E402
import noise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ('core', 'split', 'hpsum')
ERROR = re.compile(r'^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|'
                   r'no such (command|vector|variable)|unable to find|^\s*warning: .*measure', re.I)
FIGURE = re.compile(r'^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$', re.I)
BAND = (100e3, 2e6)


class BenchError(Exception):
    pass


def deck_body(path, strip_includes=True):
    """A deck's lines without its title and, if asked, its .include lines."""
    lines = Path(path).read_text().splitlines()[1:]
    if strip_includes:
        lines = [line for line in lines if not line.lower().startswith('.include')]
    return lines


def write_deck(folder, title, body, header, netlist, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    text = [title, f'.include "{header}"', f'.include "{netlist}"', *extra, *body]
    (folder / 'run.sp').write_text('\n'.join(text) + '\n')


def run(folder):
    """Run folder/run.sp in ngspice; return its output, or stop on any error line."""
    print(f'model: simulating {folder.name}', flush=True)
    done = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / 'run.log').write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f'{folder.name}: ngspice failed: ' + (bad[0].strip() if bad else f'exit {done.returncode}'))
    return log


def figures(log, names, where):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f'{where}: {match.group(1)} is not a number: {match.group(2)}')
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f'{where}: no figure ' + ', '.join(missing))
    return found


def circuit_decks(folder, header, netlist):
    """The whole circuit's ac and noise benches, on the same cells."""
    fixture = deck_body(ROOT / 'benches' / 'fixture.spice')
    top = [f'.include "{ROOT / "spice" / "khn_biquad.spice"}"']
    for name in ('ac', 'noise'):
        write_deck(folder / f'circuit_{name}', f'khn_biquad {name}, for the model bench', 
                   fixture + deck_body(ROOT / 'benches' / f'{name}.sp'), header, netlist, top)


def db(x):
    return 20 * np.log10(np.abs(x))


def evaluate(folder):
    """The model's figures from the block runs in folder."""
    model = khn.Biquad(**blocks.responses(folder / 'blocks'))
    f = np.logspace(3, 7, 4001)
    lp, bp, hp = model.outputs(f)
    f0, q, peak = khn.peak_and_q(f, bp)
    lp5, bp5, hp5 = model.outputs(5e3)
    nf, sources = noise.densities(folder / 'blocks', model)
    band = (nf >= BAND[0] * 0.999) & (nf <= BAND[1] * 1.001)
    total, shares = noise.bp_noise(nf[band], {k: v[band] for k, v in sources.items()}, model)
    # paper terms from the same responses, at 5 kHz (gains) and 500 kHz (capacitors, lags)
    r = model.r
    low, w0 = 5e3, 2 * np.pi * 500e3
    gm1, gm2 = r['y21'](low).real, -r['y12'](low).real
    fb = model.gm_part_y11(np.array([low, 500e3]))
    c1 = r['y14'](500e3).imag / w0
    c2 = r['y22'](500e3).imag / w0
    r1 = 1 / r['ys1'](low).real if r['ys1'](low).real > 0 else np.inf
    r2 = 1 / r['y22'](low).real if r['y22'](low).real > 0 else np.inf
    b11 = fb[0].real / gm1
    terms = khn.resistance_terms(gm1, gm2, r1, r2, khn.q_ideal(gm1, gm2, c1, c2, b11))
    zin = 1 / r['yh'](500e3)
    out = {
        'model_f0_khz': f0 / 1e3, 'model_q': q, 'model_bp_peak_db': peak,
        'model_bp_5k_db': db(bp5), 'model_hp_5k_db': db(hp5), 'model_lp_5k_db': db(lp5),
        'model_noise_na': total * 1e9,
        'gm1_us': gm1 * 1e6, 'gm2_us': gm2 * 1e6, 'c1_pf': c1 * 1e12, 'c2_pf': c2 * 1e12,
        'b11': b11, 'b13': r['y13'](low).real / gm1, 'b22': r['y22o'](low).real / gm2,
        'a1': -r['a1'](low).real, 'khp': r['khp'](low).real,
        'lag_int_deg': -np.degrees(np.angle(r['y21'](500e3) / r['y21'](low))),
        'lag_fb3_deg': -np.degrees(np.angle(r['y12'](500e3) / r['y12'](low))),
        'lag_fb5_deg': -np.degrees(np.angle(fb[1] / fb[0])),
        'zin_500k_ohm': abs(zin), 'zin_500k_deg': np.degrees(np.angle(zin)),
        'r2_mohm': r2 / 1e6,
        'f0_ideal_khz': khn.f0_ideal(gm1, gm2, c1, c2) / 1e3,
        'q_ideal': khn.q_ideal(gm1, gm2, c1, c2, b11),
        'k_bp0_db': db(terms['k_bp0']),
    }
    for name, value in shares.items():
        out[f'noise_{name}_na'] = value * 1e9
    return out


def main():
    try:
        header = Path(os.environ['SIGNOFF_HEADER'])
        netlist = Path(os.environ['SIGNOFF_NETLIST'])
        folder = Path(os.environ['SIGNOFF_DIR'])
    except KeyError as missing:
        print(f'model: {missing.args[0]} is not set (the bench runs under signoff)', file=sys.stderr)
        return 2
    try:
        for name in BLOCKS:
            write_deck(folder / 'blocks' / name, f'khn_biquad model: {name} block',
                       deck_body(ROOT / 'benches' / 'model' / f'{name}.sp'), header, netlist)
        circuit_decks(folder, header, netlist)
        for name in BLOCKS:
            log = run(folder / 'blocks' / name)
            if name in ('core', 'split') and 'noise = done' not in log:
                raise BenchError(f'{name}: its noise runs did not finish')
        # the block files go in one folder for the model
        for name in BLOCKS:
            for path in (folder / 'blocks' / name).glob('*.txt'):
                path.replace(folder / 'blocks' / path.name)
        ac = figures(run(folder / 'circuit_ac'), ['bp_f0_khz', 'bp_q', 'bp_5k_db', 'hp_5k_db'], 'circuit ac')
        nz = figures(run(folder / 'circuit_noise'), ['bp_noise_na'], 'circuit noise')
        out = evaluate(folder)
    except (BenchError, blocks.BlockError, ValueError, OSError) as error:
        print(f'model: {error}', file=sys.stderr)
        return 1
    out.update({
        'f0_khz': ac['bp_f0_khz'], 'q': ac['bp_q'], 'bp_5k_db': ac['bp_5k_db'],
        'hp_5k_db': ac['hp_5k_db'], 'noise_na': nz['bp_noise_na'],
    })
    out['f0_err_signed_pct'] = 100 * (out['model_f0_khz'] - out['f0_khz']) / out['f0_khz']
    out['f0_err_pct'] = abs(out['f0_err_signed_pct'])
    out['q_err_pct'] = abs(100 * (out['model_q'] - out['q']) / out['q'])
    out['bp_5k_err_db'] = abs(out['model_bp_5k_db'] - out['bp_5k_db'])
    out['hp_5k_err_db'] = abs(out['model_hp_5k_db'] - out['hp_5k_db'])
    out['noise_err_pct'] = abs(100 * (out['model_noise_na'] - out['noise_na']) / out['noise_na'])
    for name, value in out.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
