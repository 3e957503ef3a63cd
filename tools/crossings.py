"""Crossings record"""
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = 'signoff/crossings.toml'
OUT = 'build/crossings'
DOC = ROOT / 'doc' / 'crossings.md'
BENCHES = ['ac', 'stb', 'psrr', 'margins', 'model', 'bias_dc', 'split_dc', 'hpsum_dc', 'ota5_ac', 'ota3_ac']
# 30 fixed-seed mismatch samples of the ac bench at the hottest low-supply and the coldest
# high-supply crossing, typical passives
MISMATCH = ['ss_typical_hot', 'ff_typical_cold']
SAMPLES = 30
SAMPLED = ['hp_5k_db', 'bp_q', 'bp_5k_db', 'bp_f0_khz']
RESULT = re.compile(r'^(\w+) (\w+): (.*)$')
FIGURE = re.compile(r'(\w+)=([^,\s]+)')


def run(jobs):
    """Run every bench at every crossing; return {(bench, corner): figures or error text}."""
    cmd = ['signoff', 'sim', CONFIG, *BENCHES, '--samples', '0', '--out', OUT, '-j', str(jobs)]
    print('running:', ' '.join(cmd), flush=True)
    results = {}
    proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in proc.stdout:
        line = line.rstrip()
        m = RESULT.match(line)
        if m and m.group(1) in BENCHES:
            bench, corner, rest = m.groups()
            figures = dict(FIGURE.findall(rest))
            if figures and '=' in rest.split(',')[0]:
                # signoff's summary line shortens a long list ('and 12 more'): read the run's log
                figures.update(logged(bench, corner))
                results[bench, corner] = figures
            else:
                results[bench, corner] = rest
            print('  %-9s %-15s %s' % (bench, corner, 'done' if isinstance(results[bench, corner], dict)
                                       else 'FAILED: ' + rest[:100]), flush=True)
    proc.wait()
    return results


LOGGED = re.compile(r'^\s*([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)\s*$', re.I)


def run_mismatch(jobs):
    """The ac bench's mismatch samples at the MISMATCH crossings: {corner: {figure: [values]}}."""
    cmd = ['signoff', 'sim', CONFIG, 'ac', '--corner', ','.join(MISMATCH), '--samples', str(SAMPLES),
           '--out', OUT + '/mismatch', '-j', str(jobs)]
    print('running:', ' '.join(cmd), flush=True)
    subprocess.run(cmd, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    found = {}
    for corner in MISMATCH:
        values = {name: [] for name in SAMPLED}
        missing = 0
        for k in range(1, SAMPLES + 1):
            figures = logged('ac', f'{corner}_sample_{k}', OUT + '/mismatch')
            if not all(name in figures for name in SAMPLED):
                missing += 1
                continue
            for name in SAMPLED:
                values[name].append(float(figures[name]))
        found[corner] = (values, missing)
        print('  mismatch  %-15s %d of %d samples' % (corner, SAMPLES - missing, SAMPLES), flush=True)
    return found


def logged(bench, corner, out=OUT):
    """Every 'name = number' line of a run's log (a deck's run.log or a command's command.log)."""
    folder = ROOT / out / 'spec' / bench / corner
    figures = {}
    for name in ('run.log', 'command.log'):
        log = folder / name
        if log.is_file():
            for line in log.read_text().splitlines():
                m = LOGGED.match(line)
                if m:
                    figures[m.group(1)] = m.group(2)
    return figures


def judged(config, results):
    """Per (figure, crossing): 'met' or 'MISS', the ac figures against the rows' limits."""
    verdict = {}
    for row in config.get('spec', []):
        bench, name = row['figure'].split('.')
        for (b, corner), figures in results.items():
            if b == bench and isinstance(figures, dict) and name in figures:
                value = float(figures[name])
                ok = row.get('min', -1e99) <= value <= row.get('max', 1e99)
                verdict[name, corner] = 'met' if ok else 'MISS'
    return verdict


def limit_text(row):
    parts = []
    if 'min' in row:
        parts.append('at least %g' % row['min'])
    if 'max' in row:
        parts.append('at most %g' % row['max'])
    return ', '.join(parts) + (' ' + row['unit'] if row.get('unit') else '')


def cell(value, mark=''):
    if mark == 'MISS':
        return '**%s MISS**' % value
    return value


def write(config, results, verdict, mismatch):
    corners = config['corner']
    commit = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    # documents do not change a figure, so edits under doc/ do not count as local changes
    dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no', '--', '.',
                            ':(exclude)doc'], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    date = datetime.date.today().isoformat()
    lines = ['# khn_biquad crossings', '',
             'This page records each block\'s shortest bench, the whole-circuit ac bench and the model '
             'bench (the model\'s figures beside the transistors\') at the '
             'crossings of process, passives, supply and temperature that the specification\'s ranges '
             'allow, beyond the three corners that sign-off judges. The figures come from `make '
             'crossings` (`python3 tools/crossings.py`, configuration %s) on commit %s%s, %s. The ac '
             'bench runs the whole circuit with khn_core drawn and extracted and the other blocks on '
             'their schematics; the block benches run the blocks\' schematics. Nothing here gates a release. A failed run is listed as it failed, and an ac '
             'figure outside the specification\'s limits is marked MISS.'
             % (CONFIG, commit, ' with local changes' if dirty else '', date), '',
             '## Crossings', '',
             '| Crossing | Process | Passives | Temperature | VDD |', '|---|---|---|---|---|']
    for c in corners:
        passives = c.get('res', 'typical')
        lines.append('| %s | %s | %s | %g °C | %g V |' % (c['name'], c['process'], passives, c['temp'], c['vdd']))
    rows = config.get('spec', [])
    lines += ['', 'The ac figures are held to these limits of the specification:', '',
              '| Figure | Limit |', '|---|---|']
    for row in rows:
        lines.append('| %s | %s |' % (row['figure'].split('.')[1], limit_text(row)))
    misses = [(f, c) for (f, c), v in verdict.items() if v == 'MISS']
    failed = [(b, c) for (b, c), r in results.items() if not isinstance(r, dict)]
    lines += ['', '## Summary', '']
    if misses:
        lines.append('Misses of the ac limits: ' + ', '.join('%s at %s' % m for m in sorted(misses)) + '.')
    else:
        lines.append('Every ac figure meets the specification\'s limits at every crossing.')
    if failed:
        lines.append('Failed runs: ' + ', '.join('%s at %s' % f for f in sorted(failed)) + '.')
    else:
        lines.append('Every run reached its figures.')
    lines += ['', '## Mismatch', '',
              'The ac bench with %d fixed-seed mismatch samples at %s: each figure\'s least and greatest '
              'value over the samples that ran.' % (SAMPLES, ' and '.join(MISMATCH)), '',
              '| Crossing | Samples | ' + ' | '.join(SAMPLED) + ' |', '|---|---|' + '---|' * len(SAMPLED)]
    for corner, (values, missing) in mismatch.items():
        ran = SAMPLES - missing
        spans = ['%.4g to %.4g' % (min(v), max(v)) if v else '—' for v in (values[n] for n in SAMPLED)]
        lines.append('| %s | %d of %d | ' % (corner, ran, SAMPLES) + ' | '.join(spans) + ' |')
    for bench in BENCHES:
        names = []
        for c in corners:
            r = results.get((bench, c['name']))
            if isinstance(r, dict):
                names += [n for n in r if n not in names and not n.startswith('m_')]
        lines += ['', '## ' + bench, '']
        if not names:
            lines.append('No run of this bench reached its figures.')
        lines.append('| Crossing | ' + ' | '.join(names) + ' |')
        lines.append('|---|' + '---|' * len(names))
        for c in corners:
            r = results.get((bench, c['name']))
            if r is None:
                lines.append('| %s | not run |' % c['name'])
            elif not isinstance(r, dict):
                lines.append('| %s | FAILED: %s |' % (c['name'], r.replace('|', '/')))
            else:
                lines.append('| %s | ' % c['name'] + ' | '.join(
                    cell(r.get(n, '—'), verdict.get((n, c['name']), '') if bench == 'ac' else '')
                    for n in names) + ' |')
    DOC.parent.mkdir(exist_ok=True)
    DOC.write_text('\n'.join(lines) + '\n')
    print('wrote', DOC.relative_to(ROOT), '(%d misses, %d failed runs)' % (len(misses), len(failed)))


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    with open(ROOT / CONFIG, 'rb') as f:
        config = tomllib.load(f)
    results = run(jobs)
    mismatch = run_mismatch(jobs)
    write(config, results, judged(config, results), mismatch)


if __name__ == '__main__':
    main()
