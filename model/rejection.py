#!/usr/bin/env python3
"""HP rejection statistics

1000 fixed-seed draws of HP(5k) at tt from the model, with the spread of each block gain taken
from the block mismatch runs, beside the 30 transistor samples of the ac bench.

HP is C1's own current, so no mirror ratio leaks the input into it; the gains that still move
HP(5k) scale it or move f0:
  khp   khn_hpsum's gain from C1B to HP      hpsum_dc   gain_5k
  y21   OTA5's gm into X2 (gm1)              ota5_ac    gm_int_us
  y12   OTA3's feedback gm into X1 (b21*gm2) ota3_ac    gm_fb_us
Each draw scales those responses of the nominal model by (1 + e), e normal about zero with the
runs' relative sigma. `make statistics` runs the simulations and this script; it writes
build/statistics/model_draws.csv, build/statistics/transistors.csv and doc/statistics.md.

    python3 model/rejection.py build/statistics
"""
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import khn  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 1000
SEED = 20261225
RATIOS = {'khp': ('hpsum_dc', 'gain_5k'), 'y21': ('ota5_ac', 'gm_int_us'),
          'y12': ('ota3_ac', 'gm_fb_us')}
FIGURE = re.compile(r'^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$', re.I)


class StatisticsError(Exception):
    pass


def sample_figures(runs, bench, name):
    """One figure from every mismatch sample of a bench (folders tt_sample_N)."""
    folders = sorted((Path(runs) / bench).glob('tt_sample_*'))
    if not folders:
        raise StatisticsError(f'{bench}: no mismatch samples in {runs}')
    values = []
    for folder in folders:
        found = None
        log = folder / 'run.log'
        if not log.is_file():
            raise StatisticsError(f'{bench}/{folder.name}: no run.log')
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) == name:
                try:
                    found = float(match.group(2))
                except ValueError:
                    raise StatisticsError(f'{bench}/{folder.name}: {name} is not a number')
        if found is None:
            raise StatisticsError(f'{bench}/{folder.name}: no figure {name}')
        values.append(found)
    return np.array(values)


def scaled(response, factor):
    return khn.Response(response.frequency, response.value * factor, response.name)


def draw_hp(nominal, sigmas, draws=DRAWS, seed=SEED):
    """|HP(5k)| of each draw, and the draws of each ratio's error."""
    rng = np.random.default_rng(seed)
    errors = {name: rng.normal(0.0, sigma, draws) for name, sigma in sigmas.items()}
    hp = np.empty(draws)
    for k in range(draws):
        r = dict(nominal.r)
        for name in sigmas:
            r[name] = scaled(r[name], 1 + errors[name][k])
        hp[k] = abs(khn.Biquad(**r).outputs(5e3)[2])
    return hp, errors


def summary(hp_db):
    """Worst, 99th percentile and the shares above -40 and -50 dB of HP(5k) in dB."""
    hp_db = np.asarray(hp_db, dtype=float)
    if hp_db.size == 0 or not np.all(np.isfinite(hp_db)):
        raise StatisticsError('no finite HP(5k) values')
    return {'worst_db': float(np.max(hp_db)), 'p99_db': float(np.percentile(hp_db, 99)),
            'above_40': float(np.mean(hp_db > -40)), 'above_50': float(np.mean(hp_db > -50)),
            'rms_leak': float(np.sqrt(np.mean(10 ** (hp_db / 10))))}


def commit():
    head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no', '--', '.', ':(exclude)doc'],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (' with local changes' if dirty else '')


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1])
    try:
        runs = out / 'runs' / 'spec'
        sigmas = {}
        for name, (bench, figure) in RATIOS.items():
            values = sample_figures(runs, bench, figure)
            sigmas[name] = float(np.std(values, ddof=1) / abs(np.mean(values)))
            print(f'statistics: relative sigma of {figure} over {len(values)} samples: '
                  f'{100 * sigmas[name]:.4f} %', flush=True)
        transistors = sample_figures(runs, 'ac', 'hp_5k_db')
        folder = out / 'model' / 'spec' / 'model' / 'tt' / 'blocks'
        nominal = khn.Biquad(**blocks.responses(folder))
        print(f'statistics: {DRAWS} model draws (seed {SEED})', flush=True)
        hp, _ = draw_hp(nominal, sigmas)
    except (StatisticsError, blocks.BlockError, ValueError, OSError) as error:
        print(f'statistics: {error}', file=sys.stderr)
        return 1
    model_db = 20 * np.log10(hp)
    with open(out / 'model_draws.csv', 'w', newline='') as f:
        w = csv.writer(f)
        w.writerow(['hp_5k_db'])
        w.writerows([[f'{v:.4f}'] for v in model_db])
    with open(out / 'transistors.csv', 'w', newline='') as f:
        w = csv.writer(f)
        w.writerow(['hp_5k_db'])
        w.writerows([[f'{v:.4f}'] for v in transistors])
    m, t = summary(model_db), summary(transistors)
    lines = [
        '# khn_biquad HP rejection statistics', '',
        f'Written by `make statistics` (model/rejection.py) on commit {commit()}, '
        f'{datetime.date.today().isoformat()}, at tt. The block gains\' relative sigma come from 30 '
        'fixed-seed mismatch samples of the block benches on the schematics (hpsum_dc, ota5_ac, '
        f'ota3_ac); the model draws {DRAWS} sets of them (seed {SEED}) on its nominal blocks (the '
        'model bench at tt, khn_core extracted); the transistor column is the ac bench on the same '
        '30 samples, khn_core extracted.', '',
        '| Gain | Block figure | relative sigma (%) |', '|---|---|---|']
    for name, (bench, figure) in RATIOS.items():
        lines.append(f'| {name} | {bench} {figure} | {100 * sigmas[name]:.4f} |')
    lines += ['', '| HP(5k) | Model, 1000 draws | Transistors, 30 samples |', '|---|---|---|',
              f"| worst | {m['worst_db']:.2f} dB | {t['worst_db']:.2f} dB |",
              f"| 99th percentile | {m['p99_db']:.2f} dB | {t['p99_db']:.2f} dB |",
              f"| share above -40 dB | {100 * m['above_40']:.1f} % | {100 * t['above_40']:.1f} % |",
              f"| share above -50 dB | {100 * m['above_50']:.1f} % | {100 * t['above_50']:.1f} % |",
              f"| rms HP at 5 kHz | {m['rms_leak']:.3g} | {t['rms_leak']:.3g} |", '']
    (ROOT / 'doc' / 'statistics.md').write_text('\n'.join(lines))
    print('\n'.join(lines[6:]))
    print('statistics: wrote doc/statistics.md')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
