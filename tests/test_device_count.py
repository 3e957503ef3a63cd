"""Device count of netlists."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'tools'))
import device_count  # noqa: E402

CASE = ROOT / 'tests' / 'cases' / 'device_count.spice'


def test_known_counts():
    cells = device_count.count(CASE)
    one = cells['one']
    assert one['instances'] == 5          # m=2 counts twice
    assert one['mos'] == 4
    assert one['fingers'] == 4 + 2 + 2    # ng of each copy
    # finger sizes: 1u/1u twice (XM1 split in 4, XM2), 1u/3u PMOS
    assert one['sizes'] == {('sg13_hv_nmos', 1000, 1000), ('sg13_hv_pmos', 1000, 3000)}
    assert one['other'] == {'rppd': 1}
    assert cells['two']['other'] == {'cap_cmim': 1, 'one': 1}


def test_report_line(capsys):
    assert device_count.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert 'one: 5 instances, 4 MOS with 8 fingers in 2 finger sizes; 1 rppd' in out
    assert 'total: 7 instances' in out


def test_missing_file_fails(tmp_path):
    assert device_count.main([str(tmp_path / 'none.spice')]) == 1


@pytest.mark.parametrize('text', [
    '.subckt a X\nXM1 X X sg13_hv_nmos w=1u l=1u\n',                        # no .ends
    '.subckt a X\nM1 X X X X nmos w=1u l=1u\n.ends a\n',                      # line not read
    '.subckt a X\nXM1 X X X X sg13_hv_nmos l=1u\n.ends a\n',                  # no w
    '.subckt a X\nXM1 X X X X sg13_hv_nmos w=1q l=1u\n.ends a\n',             # bad number
    '+ w=1u\n',                                                               # stray continuation
    '* nothing here\n',                                                       # no .subckt
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / 'bad.spice'
    path.write_text(text)
    assert device_count.main([str(path)]) == 1
