"""Datasheet data readers"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'tools'))
import datasheet  # noqa: E402

# wrdata with wr_singlescale and wr_vecnames, as benches/datasheet/response.sp writes it
GAINS = """ frequency         lp_db             bp_db             hp_db            
 1.0000000000e+03  4.6893379673e-02 -6.0031318725e+01 -1.0045517373e+02 
 1.0232929923e+03  4.6894970988e-02 -5.9832238099e+01 -1.0020990523e+02 
 5.0118723363e+05  6.1250000000e+00  3.0160000000e-01  6.5000000000e+00 
"""

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
f0_code0_khz = 419.914
Note: Simulation executed from .control section
f0_code1_khz = 436.779
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    print('wrote', path)
    return path


def test_columns_read_back(tmp_path):
    data = datasheet.read_columns(write(tmp_path, 'gains.data', GAINS), ['lp_db', 'bp_db', 'hp_db'])
    assert np.allclose(data['frequency'], [1e3, 1.0232929923e3, 5.0118723363e5])
    assert np.allclose(data['bp_db'], [-60.031318725, -59.832238099, 0.3016])
    assert np.allclose(data['hp_db'], [-100.45517373, -100.20990523, 6.5])
    assert data['lp_db'][2] == pytest.approx(6.125)


@pytest.mark.parametrize('text, says', [
    (GAINS.replace('-5.9832238099e+01', '-5.98322x8099e+01'), 'not a number'),
    (GAINS.replace(' 6.5000000000e+00 \n', '\n'), 'fields'),
    (GAINS.replace('hp_db', 'hp_mag'), 'no column hp_db'),
    (GAINS.replace('-1.0045517373e+02', 'nan'), 'not a finite number'),
    (GAINS.splitlines()[0] + '\n', 'rows of data'),
    ('', 'empty'),
])
def test_garbled_columns_fail(tmp_path, text, says):
    with pytest.raises(datasheet.Unreadable, match=says):
        datasheet.read_columns(write(tmp_path, 'gains.data', text), ['lp_db', 'bp_db', 'hp_db'])


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.Unreadable, match='missing'):
        datasheet.read_columns(tmp_path / 'gains.data', ['bp_db'])
    with pytest.raises(datasheet.Unreadable, match='missing'):
        datasheet.read_figures(tmp_path / 'run.log', ['f0_code0_khz'])
    with pytest.raises(datasheet.Unreadable, match='missing'):
        datasheet.read_csv_column(tmp_path / 'transistors.csv', 'hp_5k_db')


def test_figures_read_back(tmp_path):
    figures = datasheet.read_figures(write(tmp_path, 'run.log', LOG), ['f0_code0_khz', 'f0_code1_khz'])
    assert figures == {'f0_code0_khz': 419.914, 'f0_code1_khz': 436.779}


def test_absent_or_garbled_figure_fails(tmp_path):
    with pytest.raises(datasheet.Unreadable, match='no figure f0_code2_khz'):
        datasheet.read_figures(write(tmp_path, 'run.log', LOG), ['f0_code0_khz', 'f0_code2_khz'])
    with pytest.raises(datasheet.Unreadable, match='not a number'):
        datasheet.read_figures(write(tmp_path, 'run.log', LOG.replace('436.779', '436.7.79')), ['f0_code1_khz'])


def test_csv_column_read_back(tmp_path):
    path = write(tmp_path, 'transistors.csv', 'sample,hp_5k_db\n1,-78.45\n2,-46.54\n3,-93.58\n')
    assert np.allclose(datasheet.read_csv_column(path, 'hp_5k_db'), [-78.45, -46.54, -93.58])


@pytest.mark.parametrize('text, says', [
    ('sample,hp_2m_db\n1,0.97\n', 'no column hp_5k_db'),
    ('sample,hp_5k_db\n1,-78.45\n2,\n', 'not a number'),
    ('sample,hp_5k_db\n', 'no rows'),
])
def test_garbled_csv_fails(tmp_path, text, says):
    with pytest.raises(datasheet.Unreadable, match=says):
        datasheet.read_csv_column(write(tmp_path, 'transistors.csv', text), 'hp_5k_db')


def test_histogram_skipped_without_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, 'HISTOGRAM_INPUTS', {'transistors': tmp_path / 'transistors.csv',
                                                        'model': tmp_path / 'model_draws.csv'})
    monkeypatch.setattr(datasheet, 'ROOT', tmp_path)
    write(tmp_path, 'transistors.csv', 'sample,hp_5k_db\n1,-78.45\n')
    values, reason = datasheet.read_histogram_inputs()
    print('skipped:', reason)
    assert values is None and 'model_draws.csv' in reason and 'transistors.csv' not in reason
