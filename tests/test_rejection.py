"""HP rejection statistics tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'model'))
import rejection as hpstats  # noqa: E402
from test_model import ideal  # noqa: E402


@pytest.mark.parametrize('values', [[-60.0, -45.0, -80.0], [-45.0, -80.0, -60.0]])
def test_worst_in_either_order(values):
    s = hpstats.summary(values)
    assert s['worst_db'] == -45.0
    assert s['above_50'] == pytest.approx(1 / 3)
    assert s['above_40'] == 0.0


def test_summary_of_nothing_fails():
    with pytest.raises(hpstats.StatisticsError):
        hpstats.summary([])
    with pytest.raises(hpstats.StatisticsError):
        hpstats.summary([-50.0, float('nan')])


def test_draws_follow_the_sigma():
    # 1 % sigma on the sense gain khp scales HP(5k) by 1 +- 1 %: about +-0.09 dB about -80 dB
    hp, errors = hpstats.draw_hp(ideal(), {'khp': 0.01}, draws=400)
    db = 20 * np.log10(hp)
    assert np.std(db) == pytest.approx(0.087, rel=0.15)
    assert np.mean(db) == pytest.approx(-80.0, abs=0.02)
    hp0, _ = hpstats.draw_hp(ideal(), {'khp': 0.0}, draws=3)
    assert 20 * np.log10(hp0) == pytest.approx([-80.0] * 3, abs=0.05)


def test_sample_figures(tmp_path):
    for k, value in enumerate(['-61.5', '-48.25']):
        folder = tmp_path / 'ac' / f'tt_sample_{k + 1}'
        folder.mkdir(parents=True)
        (folder / 'run.log').write_text(f'Doing analysis\nhp_5k_db = {value}\n')
    assert list(hpstats.sample_figures(tmp_path, 'ac', 'hp_5k_db')) == [-61.5, -48.25]
    with pytest.raises(hpstats.StatisticsError, match='no figure bp_q'):
        hpstats.sample_figures(tmp_path, 'ac', 'bp_q')
    with pytest.raises(hpstats.StatisticsError, match='no mismatch samples'):
        hpstats.sample_figures(tmp_path, 'split_dc', 'split_mismatch_pct')
    (tmp_path / 'ac' / 'tt_sample_2' / 'run.log').write_text('hp_5k_db = -4x\n')
    with pytest.raises(hpstats.StatisticsError, match='not a number'):
        hpstats.sample_figures(tmp_path, 'ac', 'hp_5k_db')
