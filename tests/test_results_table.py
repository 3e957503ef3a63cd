"""Results table tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'tools'))
import results_table  # noqa: E402

ROWS = [
    {'name': 'gain', 'about': 'Gain', 'min': -1, 'max': 1, 'unit': 'dB', 'figure': 'ac.gain_db'},
    {'name': 'q', 'about': 'Quality factor', 'min': 1.8, 'max': 2.2, 'figure': 'ac.q'},
    {'name': 'spread', 'about': 'Spread, stretch', 'max': -50, 'unit': 'dB', 'stretch': True,
     'figure': 'ac.hp_db'},
    {'name': 'model', 'about': 'Model error', 'max': 3, 'unit': '%', 'figure': 'model.f0_err_pct'},
]


def report(q_status='pass', q_text='2.144 (at least 1.8, at most 2.2) at fast; 3 values from 1.9332 to 2.144',
           stretch_state='missed'):
    return {'checks': {'spec': {
        'items': [
            {'name': 'gain', 'status': 'pass', 'text': '0.25 dB (at least -1, at most 1) at tt'},
            {'name': 'q', 'status': q_status, 'text': q_text},
            {'name': 'model', 'status': 'fail', 'text': 'no bench', 'pending': 'not built yet: later'},
        ],
        'notes': [f'stretch row spread, {stretch_state} on the schematic: -46.5 dB (at most -50) at tt sample 5; '
                  '30 values from -93.6 to -46.5, 2 outside'],
    }}}


def test_known_rows():
    lines = results_table.table(report(), ROWS).splitlines()
    print('\n'.join(lines))
    assert lines[2] == '| Gain | at least -1, at most 1 dB | 0.25 | 0.25 at tt | met | transistors |'
    assert lines[3] == ('| Quality factor | at least 1.8, at most 2.2 | 1.9332 to 2.144 (3 runs) | 2.144 at fast '
                        '| met | transistors |')
    assert lines[4] == ('| Spread, stretch | at most -50 dB | -93.6 to -46.5 (30 runs) | -46.5 at tt sample 5 '
                        '| missed (stretch) | transistors |')
    assert lines[5] == ('| Model error | at most 3 % | — | — | not measured: not built yet '
                        '| model against transistors |')


@pytest.mark.parametrize('state, shown', [('met', 'met (stretch)'), ('missed', 'missed (stretch)')])
def test_stretch_state_both_ways(state, shown):
    assert results_table.table(report(stretch_state=state), ROWS).splitlines()[4].endswith(f'| {shown} | transistors |')


def test_failed_row_is_shown_missed():
    line = results_table.table(report(q_status='fail'), ROWS).splitlines()[3]
    assert line.endswith('| MISSED | transistors |')


def test_garbled_text_fails():
    with pytest.raises(results_table.Unreadable):
        results_table.table(report(q_text='2.144 at fast, within limits'), ROWS)


def test_row_missing_from_report_fails():
    with pytest.raises(results_table.Unreadable):
        results_table.table(report(), ROWS + [{'name': 'absent', 'about': 'Absent', 'max': 1}])


def test_missing_report_file_fails(tmp_path, capsys):
    config = tmp_path / 'config.toml'
    config.write_text('[[spec]]\nname = "gain"\nabout = "Gain"\nfigure = "ac.gain_db"\nmax = 1\n')
    assert results_table.main(['results_table.py', str(tmp_path / 'absent.json'), str(config)]) == 1
    print('missing report:', capsys.readouterr().err.strip())


def test_pending_row_with_a_figure_is_shown_missed_with_it():
    # a measured row on the pending list keeps its figures; one with no figure reads not measured
    r = report(q_status='fail', q_text='2.3 (at least 1.8, at most 2.2) at fast; 3 values from 1.9 to 2.3, 1 outside')
    r['checks']['spec']['items'][1]['pending'] = 'unmet own row: slow mirrors'
    line = results_table.table(r, ROWS).splitlines()[3]
    assert line == ('| Quality factor | at least 1.8, at most 2.2 | 1.9 to 2.3 (3 runs) | 2.3 at fast '
                    '| missed (pending) | transistors |')
