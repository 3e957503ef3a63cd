"""Tests of the saturation margins bench (tools/margins.py)"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'tools'))
import margins  # noqa: E402
from test_bench_measures import SPICEINIT  # noqa: E402
from test_block_benches import vdss  # noqa: E402

NETLIST = '''* two levels
.subckt inner A B VSS
xm1 A G VSS VSS sg13_hv_nmos w=2u l=1u
xcap VSS A VSS VSS sg13_hv_nmos w=2u l=1u
xr A B rppd w=1u l=1u
.ends inner
.subckt outer VDD VSS OUT
xp OUT OUT VDD VDD sg13_hv_pmos w=2u
+ l=1u
xi OUT mid VSS inner
.ends outer
'''


def test_devices_follow_the_hierarchy():
    cells = margins.subcircuits(NETLIST)
    found = margins.devices(cells, [['xdut', 'vdd', '0', 'out', 'outer'], ['xl', 'out', 'g', '0', '0', 'sg13_hv_nmos']])
    paths = {path: (kind, pins) for path, kind, pins in found}
    print(sorted(paths))
    assert set(paths) == {'n.xdut.xp.nsg13_hv_pmos', 'n.xdut.xi.xm1.nsg13_hv_nmos',
                          'n.xdut.xi.xcap.nsg13_hv_nmos', 'n.xl.nsg13_hv_nmos'}
    kind, pins = paths['n.xdut.xi.xm1.nsg13_hv_nmos']
    assert kind == 'sg13_hv_nmos'
    assert pins == {'D': 'out', 'G': 'xdut.xi.g', 'S': '0', 'B': '0'}
    assert paths['n.xdut.xi.xcap.nsg13_hv_nmos'][1]['D'] == paths['n.xdut.xi.xcap.nsg13_hv_nmos'][1]['S']


def test_wrong_port_count_fails():
    cells = margins.subcircuits(NETLIST)
    with pytest.raises(margins.MarginError, match='2 nets for the 3 ports of outer'):
        margins.devices(cells, [['xdut', 'vdd', '0', 'outer']])


FOUND = [('n.a', 'sg13_hv_nmos', {'D': 'd1', 'G': 'g', 'S': '0', 'B': '0'}),
         ('n.b', 'sg13_hv_pmos', {'D': 'd2', 'G': 'g', 'S': 'vdd', 'B': 'vdd'}),
         ('n.cap', 'sg13_hv_nmos', {'D': '0', 'G': 'x', 'S': '0', 'B': '0'}),
         ('n.off', 'sg13_hv_nmos', {'D': 'd3', 'G': 'pd', 'S': '0', 'B': '0'}),
         ('n.sw', 'sg13_hv_nmos', {'D': 'd4', 'G': 'en', 'S': 'd5', 'B': '0'})]


@pytest.mark.parametrize('a, b', [(0.31, 0.45), (0.45, 0.31)])
def test_least_margin_in_either_order(a, b, capsys):
    # vds - vdss: 0.31 - 0.20 = 110 mV against 0.45 - 0.20 = 250 mV; a PMOS reads as magnitudes.
    # The capacitor, the device that is off and the switch (gate at the rail) are left out.
    rows = {'n.a': (a, 0.2, 0.9, 2e-6), 'n.b': (b, 0.2, 1.0, -2e-6),
            'n.cap': (0.0, 0.5, 1.5, 1e-6), 'n.off': (1.0, 0.1, 0.0, 1e-12),
            'n.sw': (0.001, 1.5, 3.2, 3e-6)}
    least, where, below = margins.judge(rows, FOUND, 3.3)
    assert least == pytest.approx(0.11)
    assert where == ('n.a' if a < b else 'n.b')
    assert below == 0
    rows['n.a'] = (0.25, 0.2, 0.9, 2e-6)
    least, where, below = margins.judge(rows, FOUND, 3.3)
    assert least == pytest.approx(0.05) and where == 'n.a' and below == 1
    assert 'under the floor: n.a 50.0 mV' in capsys.readouterr().out


def test_nothing_on_fails():
    rows = {'n.off': (1.0, 0.1, 0.0, 1e-12)}
    with pytest.raises(margins.MarginError, match='no device carries current'):
        margins.judge(rows, FOUND[3:4], 3.3)


def test_missing_or_garbled_rows_fail():
    log = 'dev n.a 0.3 0.2 0.9 2e-06\ndev n.b 0.4 0.2 1.0 -2e-06\n'
    with pytest.raises(margins.MarginError, match='no figures for 3 devices, first n.cap'):
        margins.read_rows(log, FOUND)
    with pytest.raises(margins.MarginError, match='not numbers'):
        margins.read_rows('dev n.a 0.3 nan? 0.9 1e-6\n', FOUND[:1])


def test_known_devices_in_ngspice(tmp_path):
    # Two kit devices at 0.5 V and 0.3 V of Vds, gate at 1.0 V (Vsg 1.0 V for the PMOS):
    # the bench's figures must be the model's own vds - vdss of the lower one.
    circuit = ['margins probe', '.lib cornerMOShv.lib mos_tt', 'vrail nrail 0 3.3', 'vgp ngp 0 2.3',
               'vgn ngn 0 1.0', 'xn dn ngn 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1', 'vdn dn 0 0.5',
               'xp dp ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1', 'vdp dp 0 3.0']
    cells = margins.subcircuits('\n'.join(circuit))
    tops = [line.split() for line in circuit if line.startswith('x')]
    found = margins.devices(cells, tops)
    (tmp_path / 'op').mkdir()
    (tmp_path / 'op' / '.spiceinit').write_text(SPICEINIT)
    log = margins.run(tmp_path / 'op', circuit + ['.control', 'op', *margins.probes(found), '.endc', '.end'])
    least, where, below = margins.judge(margins.read_rows(log, found), found, 3.3)
    expect = dict(zip(('n', 'p'), vdss([('n', 0.5), ('p', 0.3)])))
    assert where == 'n.xp.nsg13_hv_pmos'
    assert least == pytest.approx(0.3 - expect['p'], abs=1e-4)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(margins.MarginError, match='ngspice failed'):
        margins.run(tmp_path / 'op', ['broken', 'xq a b nosuchmodel', '.control', 'op', '.endc', '.end'])


def test_main_needs_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
    done = subprocess.run([sys.executable, str(Path(margins.__file__))], capture_output=True, text=True, env=env)
    assert done.returncode == 2
    assert 'runs under signoff' in done.stderr
