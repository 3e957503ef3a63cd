"""Datasheet plots"""
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = 'signoff/datasheet.toml'
OUT = 'build/datasheet'
DOC = ROOT / 'doc' / 'datasheet'
BENCHES = ['response', 'wake_wave', 'trim']
CORNERS = ['tt', 'slow', 'fast']
COMMAND = ['signoff', 'sim', CONFIG, *BENCHES, '--corner', ','.join(CORNERS), '--samples', '0',
           '--out', OUT, '-j', '2']
STATISTICS = ROOT / 'build' / 'statistics'
HISTOGRAM_INPUTS = {'transistors': STATISTICS / 'transistors.csv', 'model': STATISTICS / 'model_draws.csv'}
# EN rises 20 us after power-up in benches/datasheet/wake_wave.sp
EN_RISE_S = 20e-6
CODES = range(8)
SOURCE = 'transistors with khn_core extracted'
FIGURE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$')
RESULT = re.compile(r'^(\w+) (\w+): (.*)$')
STYLE = {'tt': '-', 'slow': '--', 'fast': ':'}
COLOUR = {'tt': 'C0', 'slow': 'C3', 'fast': 'C2'}


class Unreadable(Exception):
    """A data file that is missing or cannot be read as written."""


# ---- Readers ----

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable('%s: %r is not a number' % (where, text)) from None
    if not math.isfinite(value):
        raise Unreadable('%s: %r is not a finite number' % (where, text))
    return value


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: a header line of names, then
    one row of numbers per point. Return {name: array} for the scale (first column) and NAMES."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable('%s: missing' % path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise Unreadable('%s: empty' % path)
    header = lines[0]
    absent = [n for n in names if n not in header[1:]]
    if absent:
        raise Unreadable('%s: no column %s in its header %s' % (path, ', '.join(absent), ' '.join(header)))
    rows = []
    for k, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise Unreadable('%s, line %d: %d fields, the header names %d' % (path, k, len(fields), len(header)))
        rows.append([number(f, '%s, line %d' % (path, k)) for f in fields])
    if len(rows) < 2:
        raise Unreadable('%s: %d rows of data' % (path, len(rows)))
    table = np.array(rows)
    columns = {header[0]: table[:, 0]}
    for n in names:
        columns[n] = table[:, header.index(n)]
    return columns


def read_figures(path, names):
    """Read the figures NAMES that an ngspice log prints as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable('%s: missing' % path)
    found = {}
    for line in path.read_text(errors='replace').splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = number(m.group(2), '%s, %s' % (path, m.group(1)))
    absent = [n for n in names if n not in found]
    if absent:
        raise Unreadable('%s: no figure %s' % (path, ', '.join(absent)))
    return found


def read_csv_column(path, column):
    """Read one numeric column of a CSV file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable('%s: missing' % path)
    with open(path, newline='') as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or column not in reader.fieldnames:
            raise Unreadable('%s: no column %s' % (path, column))
        values = [number(row[column], '%s, line %d' % (path, k)) for k, row in enumerate(reader, start=2)]
    if not values:
        raise Unreadable('%s: no rows' % path)
    return np.array(values)


def run_folder(bench, corner):
    return ROOT / OUT / 'spec' / bench / corner


# ---- Simulation ----

def simulate():
    """Run the datasheet's benches; print each run's figures as it ends."""
    # a run that fails must not leave the last run's data in its place
    shutil.rmtree(ROOT / OUT / 'spec', ignore_errors=True)
    print('running:', ' '.join(COMMAND), flush=True)
    proc = subprocess.Popen(COMMAND, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in proc.stdout:
        line = line.rstrip()
        m = RESULT.match(line)
        if m and m.group(1) in BENCHES:
            print('  %-9s %-5s %s' % (m.group(1), m.group(2), m.group(3)[:110]), flush=True)
        elif line.startswith('SIGNOFF') or 'rror' in line:
            print('  ' + line, flush=True)
    proc.wait()
    print('signoff sim ended with exit code %d' % proc.returncode, flush=True)
    return proc.returncode


# ---- Plots ----

def corner_labels(config):
    """'slow (ss, 3 V, -40 °C, wcs)' for each corner of the configuration."""
    labels = {}
    for c in config['corner']:
        passives = (', ' + c['res']) if 'res' in c else ''
        labels[c['name']] = '%s (%s, %g V, %g °C%s)' % (c['name'], c['process'], c['vdd'], c['temp'], passives)
    return labels


def figure(title, caption):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    fig = plt.figure(figsize=(7, 4.5), dpi=100)
    fig.suptitle(title, fontsize=11)
    fig.text(0.5, 0.015, caption, ha='center', va='bottom', fontsize=7)
    return fig


def save(fig, name):
    import io
    import matplotlib.pyplot as plt
    from PIL import Image
    path = DOC / name
    # a 256-colour palette keeps a line plot's PNG at about a third of its RGBA size
    buffer = io.BytesIO()
    fig.savefig(buffer, format='png', dpi=100)
    plt.close(fig)
    Image.open(buffer).convert('RGB').quantize(256).save(path, optimize=True)
    print('wrote %s (%.0f kB)' % (path.relative_to(ROOT), path.stat().st_size / 1e3), flush=True)


def plot_responses(config):
    curves = {}
    for corner in CORNERS:
        path = run_folder('response', corner) / 'gains.data'
        print('reading', path.relative_to(ROOT), flush=True)
        curves[corner] = read_columns(path, ['lp_db', 'bp_db', 'hp_db'])
    fig = figure('khn_biquad: BP, HP and LP gain |I_out/Isig|',
                 'Whole circuit, %s; ac at three corners. signoff/datasheet.toml, bench response.' % SOURCE)
    ax = fig.add_axes([0.1, 0.16, 0.86, 0.73])
    colours = {'bp_db': 'C0', 'hp_db': 'C1', 'lp_db': 'C2'}
    lowest = 0
    for corner in CORNERS:
        data = curves[corner]
        for name, colour in colours.items():
            ax.semilogx(data['frequency'], data[name], color=colour, ls=STYLE[corner], lw=1.2)
            lowest = min(lowest, data[name].min())
    ax.set_xlim(1e3, 1e7)
    ax.set_ylim(max(lowest - 5, -130), 10)
    ax.set_xlabel('frequency (Hz)')
    ax.set_ylabel('gain (dB)')
    ax.grid(True, which='both', lw=0.3)
    outputs = [ax.plot([], [], color=c, lw=1.2, label=n[:2].upper())[0] for n, c in colours.items()]
    labels = corner_labels(config)
    corners = [ax.plot([], [], color='k', ls=STYLE[c], lw=1.2, label=labels[c])[0] for c in CORNERS]
    first = ax.legend(handles=outputs, loc='lower right', fontsize=8, title='output', title_fontsize=8)
    ax.add_artist(first)
    ax.legend(handles=corners, loc='lower center', fontsize=8, title='corner', title_fontsize=8)
    save(fig, 'responses.png')


def plot_wake(config):
    path = run_folder('wake_wave', 'tt') / 'currents.data'
    print('reading', path.relative_to(ROOT), flush=True)
    data = read_columns(path, ['idd', 'i_lp', 'i_bp', 'i_hp'])
    figures = read_figures(run_folder('wake_wave', 'tt') / 'run.log', ['idd_on_ua', 'wake_us'])
    t_us = (data['time'] - EN_RISE_S) * 1e6
    shown = t_us >= -5
    fig = figure('khn_biquad: wake from EN, zero input, at %s' % corner_labels(config)['tt'],
                 'Whole circuit, %s; transient, EN rising 20 µs after power-up. '
                 'signoff/datasheet.toml, bench wake_wave.' % SOURCE)
    top = fig.add_axes([0.1, 0.57, 0.86, 0.31])
    bottom = fig.add_axes([0.1, 0.18, 0.86, 0.31], sharex=top)
    top.plot(t_us[shown], data['idd'][shown] * 1e6, color='k', lw=1.2, label='supply, I(VDD)')
    top.set_ylabel('supply (µA)')
    for name, label, colour in [('i_lp', 'LP', 'C2'), ('i_bp', 'BP', 'C0'), ('i_hp', 'HP', 'C1')]:
        bottom.plot(t_us[shown], data[name][shown] * 1e6, color=colour, lw=1.2, label=label + ' load')
    bottom.set_ylabel('output (µA)')
    bottom.set_xlabel('time after EN rises (µs)')
    for ax in (top, bottom):
        ax.axvline(figures['wake_us'], color='grey', ls='--', lw=0.8)
        ax.grid(True, lw=0.3)
        ax.legend(loc='center right', fontsize=8)
    top.text(figures['wake_us'], 0.3, '  all within 1 %% of final %.1f µs after EN; %.1f µA enabled'
             % (figures['wake_us'], figures['idd_on_ua']), transform=top.get_xaxis_transform(), fontsize=8)
    top.set_xlim(t_us[shown][0], t_us[shown][-1])
    top.tick_params(labelbottom=False)
    save(fig, 'wake.png')


def plot_trim(config):
    names = ['f0_code%d_khz' % code for code in CODES]
    fig = figure('khn_biquad: BP centre frequency against trim code',
                 'Whole circuit, %s; ac at each code and three corners. signoff/datasheet.toml, bench trim.'
                 % SOURCE)
    ax = fig.add_axes([0.1, 0.16, 0.86, 0.73])
    labels = corner_labels(config)
    table = {}
    for corner in CORNERS:
        path = run_folder('trim', corner) / 'run.log'
        print('reading', path.relative_to(ROOT), flush=True)
        figures = read_figures(path, names)
        table[corner] = [figures[n] for n in names]
        ax.plot(list(CODES), table[corner], color=COLOUR[corner], marker='o', ms=4, lw=1.2, label=labels[corner])
    ax.axhline(500, color='grey', ls='--', lw=0.8)
    ax.text(0, 500, ' 500 kHz', va='bottom', ha='left', fontsize=8, color='grey')
    ax.set_xticks(list(CODES), [format(code, '03b') for code in CODES])
    ax.set_xlabel('trim code TRIM2 TRIM1 TRIM0 (100: untrimmed)')
    ax.set_ylabel('f0 (kHz)')
    ax.grid(True, lw=0.3)
    ax.legend(loc='upper left', fontsize=8, title='corner', title_fontsize=8)
    save(fig, 'trim.png')
    return table


def read_histogram_inputs():
    """The histogram's two inputs as arrays, or None with the reason it is skipped."""
    missing = [str(p.relative_to(ROOT)) for p in HISTOGRAM_INPUTS.values() if not p.is_file()]
    if missing:
        return None, 'no %s (written by another part of the project)' % ' and no '.join(missing)
    values = {}
    for key, path in HISTOGRAM_INPUTS.items():
        print('reading', path.relative_to(ROOT), flush=True)
        values[key] = read_csv_column(path, 'hp_5k_db')
    return values, ''


def plot_histogram(values):
    transistors, model = values['transistors'], values['model']
    fig = figure('khn_biquad: HP gain at 5 kHz under mismatch',
                 'Transistors: %d mismatch samples at tt, build/statistics/transistors.csv; model: %d draws, '
                 'build/statistics/model_draws.csv.' % (len(transistors), len(model)))
    ax = fig.add_axes([0.1, 0.16, 0.86, 0.73])
    # 2.5 dB bins: a few samples a bin for the 30 transistor runs
    both = np.concatenate([transistors, model])
    bins = np.arange(math.floor(both.min() / 2.5) * 2.5, both.max() + 2.5, 2.5)
    ax.hist(model, bins=bins, density=True, color='C0', alpha=0.5, label='model, %d draws' % len(model))
    ax.hist(transistors, bins=bins, density=True, histtype='step', color='k', lw=1.4,
            label='transistors, %d samples' % len(transistors))
    ax.axvline(-40, color='C3', ls='--', lw=1, label='limit, -40 dB')
    ax.axvline(-50, color='C1', ls=':', lw=1, label='stretch, -50 dB')
    ax.set_xlabel('HP gain at 5 kHz (dB)')
    ax.set_ylabel('density (1/dB)')
    ax.grid(True, lw=0.3)
    ax.legend(loc='upper left', fontsize=8)
    save(fig, 'hp5k_histogram.png')


# ---- Record ----

def provenance():
    commit = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    # documents do not change a figure, so edits under doc/ do not count as local changes
    dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no', '--', '.',
                            ':(exclude)doc'], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return commit + (' with local changes' if dirty else '')


def earlier_rows(path):
    """The table rows of an earlier runs.md, by PNG name."""
    rows = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            cells = [c.strip() for c in line.strip('|').split('|')]
            if line.startswith('| ') and cells[0].endswith('.png'):
                rows[cells[0]] = line
    return rows


def write_runs(rows, notes):
    path = DOC / 'runs.md'
    lines = ['# Datasheet plots: the runs that made them', '',
             'Written by `make datasheet` (`python3 tools/datasheet.py`). A commit marked "with local '
             'changes" had tracked files outside doc/ changed when the plot was made.', '',
             '| PNG | Command | Configuration | Commit |', '|---|---|---|---|'] + rows
    if notes:
        lines += [''] + notes
    path.write_text('\n'.join(lines) + '\n')
    print('wrote', path.relative_to(ROOT), flush=True)


def main():
    with open(ROOT / CONFIG, 'rb') as f:
        config = tomllib.load(f)
    DOC.mkdir(parents=True, exist_ok=True)
    commit = provenance()
    status = simulate()
    if status:
        print('datasheet: signoff sim failed (exit code %d); see %s' % (status, OUT))
        return 1
    try:
        plot_responses(config)
        plot_wake(config)
        table = plot_trim(config)
        values, reason = read_histogram_inputs()
        if values:
            plot_histogram(values)
    except Unreadable as error:
        print('datasheet: unreadable data file:', error)
        return 1
    sim = '`%s`' % ' '.join(COMMAND)
    rows = ['| %s | %s | %s, bench %s, %s | %s |' % (png, sim, CONFIG, bench, corners, commit)
            for png, bench, corners in [('responses.png', 'response', 'corners ' + ', '.join(CORNERS)),
                                        ('wake.png', 'wake_wave', 'corner tt'),
                                        ('trim.png', 'trim', 'corners ' + ', '.join(CORNERS))]]
    notes = []
    if values:
        rows.append('| hp5k_histogram.png | `python3 tools/datasheet.py` | %s | %s |'
                    % (' and '.join(str(p.relative_to(ROOT)) for p in HISTOGRAM_INPUTS.values()), commit))
    else:
        print('histogram skipped:', reason, flush=True)
        earlier = earlier_rows(DOC / 'runs.md').get('hp5k_histogram.png')
        if earlier and (DOC / 'hp5k_histogram.png').is_file():
            rows.append(earlier)
            notes.append('hp5k_histogram.png was not made again on %s: %s; its row is from the run that '
                         'made it.' % (commit, reason))
        else:
            notes.append('hp5k_histogram.png was not made: %s.' % reason)
    write_runs(rows, notes)
    print('f0 (kHz) by trim code:')
    print('  %-5s ' % 'code' + ' '.join('%7s' % c for c in CORNERS))
    for code in CODES:
        print('  %-5s ' % format(code, '03b') + ' '.join('%7.1f' % table[c][code] for c in CORNERS))
    return 0


if __name__ == '__main__':
    sys.exit(main())
