#!/usr/bin/env python3
"""Results table of a sign-off run.

Reads the report.json of `signoff run` and the configuration that it ran, and prints a Markdown
table with one line per [[spec]] row: its description, limit, range over the runs, worst value,
status and what the figure comes from (the model bench, or the transistors of the whole circuit). Stretch rows are read from the report's notes. A row of the configuration that the
report does not hold, or a line that cannot be read, stops the script.

    python3 tools/results_table.py build/signoff/khn_biquad/report.json signoff/khn_biquad.toml
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ITEM = re.compile(r'^(?P<value>[-+0-9.eE]+)(?: (?P<unit>\S+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)'
                  r'(?:; (?P<count>\d+) values from (?P<low>[-+0-9.eE]+) to (?P<high>[-+0-9.eE]+)'
                  r'(?:, (?P<outside>\d+) outside)?)?$')
STRETCH = re.compile(r'^stretch row (?P<name>\w+), (?P<state>met|missed) on the \w+: (?P<rest>.*)$')


class Unreadable(Exception):
    pass


def rows_of(config_path):
    """The [[spec]] rows of a configuration and of the file it includes, in order."""
    config = tomllib.loads(Path(config_path).read_text())
    rows = []
    if 'include' in config:
        rows += tomllib.loads(Path(config['include']).read_text()).get('spec', [])
    rows += config.get('spec', [])
    return rows


def parse(text):
    match = ITEM.match(text)
    if not match:
        raise Unreadable(f'cannot read the figure text: {text!r}')
    return match.groupdict()


def table(report, rows):
    spec = report['checks']['spec']
    items = {item['name']: item for item in spec['items']}
    stretch = {}
    for note in spec.get('notes', []):
        match = STRETCH.match(note)
        if match:
            stretch[match['name']] = (match['state'], match['rest'])
    lines = ['| Row | Limit | Range | Worst, where | Status | From |', '|---|---|---|---|---|---|']
    for row in rows:
        name = row['name']
        if name in items and items[name]['status'] == 'fail' and 'pending' in items[name]:
            if not ITEM.match(items[name]['text']):
                lines.append(f"| {row['about']} | {limit_of(row)} | — | — | not measured: "
                             f"{items[name]['pending'].split(':')[0]} | {source(row)} |")
                continue
            status = 'missed (pending)'
            figure = parse(items[name]['text'])
        elif name in items:
            status = {'pass': 'met', 'fail': 'MISSED'}.get(items[name]['status'])
            if status is None:
                raise Unreadable(f'{name}: status {items[name]["status"]!r}')
            figure = parse(items[name]['text'])
        elif name in stretch:
            state, text = stretch[name]
            status = 'met (stretch)' if state == 'met' else 'missed (stretch)'
            figure = parse(text)
        else:
            raise Unreadable(f'{name}: not in the report')
        unit = figure['unit'] or ''
        if figure['count']:
            span = f"{figure['low']} to {figure['high']} ({figure['count']} runs)"
        else:
            span = figure['value']
        limit = f"{figure['limit']} {unit}".strip()
        lines.append(f"| {row['about']} | {limit} | {span} | "
                     f"{figure['value']} at {figure['where']} | {status} | {source(row)} |")
    return '\n'.join(lines)


def source(row):
    if row['figure'].startswith('model.'):
        return 'model against transistors'
    return 'transistors'


def limit_of(row):
    parts = []
    if 'min' in row:
        parts.append(f"at least {row['min']}")
    if 'max' in row:
        parts.append(f"at most {row['max']}")
    return ', '.join(parts) + (f" {row['unit']}" if row.get('unit') else '')


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        report = json.loads(Path(argv[1]).read_text())
        print(table(report, rows_of(argv[2])))
    except (OSError, KeyError, ValueError, Unreadable) as error:
        print(f'results_table: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
