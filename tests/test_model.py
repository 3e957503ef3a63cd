"""Model tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'model'))
import bench  # noqa: E402
import blocks  # noqa: E402
import khn  # noqa: E402

GM = 10e-6
F0 = 500e3
C2 = GM / (2 * 2 * np.pi * F0)  # gm/(2*w0) with C1 = 4*C2: f0 = 500 kHz, Q = 2
C1 = 4 * C2
GRID = np.logspace(3, 7, 8001)


def ideal(gm1=GM, gm2=GM, c1=C1, c2=C2, b11=1.0, b21=1.0, yh=1e3):
    """The paper's ideal loop with unit mirror gains unless told; C1 runs from X1 to C1B, which
    khn_hpsum holds through its input admittance yh (S)."""
    k = khn.Response.constant
    cap = khn.Response.admittance
    return khn.Biquad(
        a1=k(1.0, 'a1'), ys1=k(0.0, 'ys1'), khp=k(1.0, 'khp'), yh=k(yh, 'yh'),
        y11=cap(b11 * gm1, c1, 'y11'), y12=k(-b21 * gm2, 'y12'), y21=k(gm1, 'y21'),
        y22=cap(0.0, c2, 'y22'), y13=k(gm1, 'y13'), y14=cap(0.0, c1, 'y14'), y22o=k(gm2, 'y22o'),
        y23=k(0.0, 'y23'), y1c=cap(0.0, c1, 'y1c'), ycc=cap(0.0, c1, 'ycc'))


def test_ideal_khn_gives_f0_and_q():
    lp, bp, hp = ideal().outputs(GRID)
    f0, q, peak = khn.peak_and_q(GRID, bp)
    print(f'ideal: f0 {f0 / 1e3:.3f} kHz, Q {q:.4f}, peak {peak:.4f} dB')
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(2.0, rel=5e-3)
    assert peak == pytest.approx(0.0, abs=0.01)
    assert khn.f0_ideal(GM, GM, C1, C2) == pytest.approx(F0, rel=1e-12)
    assert khn.q_ideal(GM, GM, C1, C2) == pytest.approx(2.0, rel=1e-12)


def test_outputs_sum_to_the_input():
    # HP = I - LP - BP in the KHN loop: a swapped sign anywhere breaks the sum
    lp, bp, hp = ideal().outputs(GRID)
    assert np.max(np.abs(lp + bp + hp - 1)) < 1e-9


def test_ideal_gains_at_5k():
    lp, bp, hp = ideal().outputs(5e3)
    assert 20 * np.log10(abs(hp)) == pytest.approx(-80.0, abs=0.01)   # (5k/500k)^2
    assert 20 * np.log10(abs(bp)) == pytest.approx(-46.02, abs=0.01)  # (5k/500k)/Q
    assert abs(lp) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize('b21', [1.01, 0.99])
def test_mirror_error_stays_out_of_hp(b21):
    # HP is C1's own current: a 1 % error in OTA3's feedback moves f0 and Q, not the rejection
    hp = ideal(b21=b21).outputs(5e3)[2]
    print(f'b21 = {b21}: HP(5k) {20 * np.log10(abs(hp)):.3f} dB')
    assert 20 * np.log10(abs(hp)) == pytest.approx(-80.0 - 20 * np.log10(b21), abs=0.01)
    assert khn.hp_leakage(1.0, b21) == pytest.approx(1 - b21)


@pytest.mark.parametrize('zin', [1e3, 300.0])
def test_sense_resistance_lowers_q(zin):
    # khn_hpsum's input as a resistance R in series with C1: the loop's characteristic equation
    # s^2*C1*C2*(1 + gm*R) + s*(gm*C2 + gm^2*C1*R) + gm^2 = 0 gives Q = 1.933 for 1 kohm
    _, bp, _ = ideal(yh=1 / zin).outputs(GRID)
    _, q, _ = khn.peak_and_q(GRID, bp)
    a = C1 * C2 * (1 + GM * zin)
    q_pole = np.sqrt(GM ** 2 * a) / (GM * C2 + GM ** 2 * C1 * zin)
    print(f'Zin {zin:g} ohm: Q {q:.4f}, pole Q {q_pole:.4f}')
    assert q == pytest.approx(q_pole, rel=5e-3)
    assert q < 2.0 * (1 - 0.5 * (2 * np.pi * F0 * C1 * zin))


def test_factor_of_two_in_c2():
    lp, bp, hp = ideal(c2=2 * C2).outputs(GRID)
    f0, q, _ = khn.peak_and_q(GRID, bp)
    assert f0 == pytest.approx(F0 / np.sqrt(2), rel=1e-3)
    assert q == pytest.approx(2.0 / np.sqrt(2), rel=5e-3)


def test_b11_divides_q():
    _, bp, _ = ideal(b11=1.25).outputs(GRID)
    _, q, _ = khn.peak_and_q(GRID, bp)
    assert q == pytest.approx(2.0 / 1.25, rel=5e-3)


def test_paper_resistance_terms():
    # the paper's example (section III and IV.A): gm 635 uA/V, Rout 150 kohm, R1 = Rout/2,
    # C1 = 40 pF, C2 = 5 pF: f0 7.146 MHz, Q 2.828, f0'/f0 1.00535, K_BP0 -39.7 dB, K_HP0 -73.2 dB
    gm = 635e-6
    assert khn.f0_ideal(gm, gm, 40e-12, 5e-12) == pytest.approx(7.146e6, rel=1e-3)
    assert khn.q_ideal(gm, gm, 40e-12, 5e-12) == pytest.approx(2.828, rel=1e-3)
    t = khn.resistance_terms(gm, gm, 75e3, 150e3, 2.828)
    assert t['f0_ratio'] == pytest.approx(1.00535, abs=2e-5)
    assert 20 * np.log10(t['k_bp0']) == pytest.approx(-39.7, abs=0.1)
    assert 20 * np.log10(t['k_hp0']) == pytest.approx(-73.2, abs=0.1)


def test_white_noise_bandwidth():
    # a white current density S at X1 reaches BP through H_BP: its noise bandwidth is
    # (pi/2)*f0/Q over all frequencies
    model = ideal()
    f = np.logspace(1, 9, 40001)
    s = 1e-24
    total = khn.integrated_noise(f, np.abs(model.noise_outputs(f, 'split')) ** 2 * s)
    assert total == pytest.approx(np.sqrt(s * np.pi / 2 * F0 / 2), rel=0.01)


def test_input_noise_of_ota5_reaches_bp():
    # OTA5's input noise at high frequency reaches BP through O_BP directly (C1 shorts X1)
    model = ideal()
    assert abs(model.noise_outputs(np.array([10e6]), 'vn1')[0]) == pytest.approx(GM, rel=0.05)
    assert abs(model.noise_outputs(np.array([10e6]), 'bp')[0]) == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize('order', [(1, 2), (2, 1)])
def test_peak_found_in_either_order(order):
    # two resonances of unequal height: the larger is taken, wherever it lies
    f = np.logspace(4, 7, 4001)
    def peak(f0, gain):
        s = 1j * f / f0
        return gain * (s / 4) / (s ** 2 + s / 4 + 1)
    bp = peak(100e3, order[0]) + peak(2e6, order[1])
    f0, _, _ = khn.peak_and_q(f, bp)
    assert f0 == pytest.approx(100e3 if order[0] > order[1] else 2e6, rel=0.01)


def test_missing_response_fails():
    with pytest.raises(ValueError, match='missing block responses: khp'):
        r = {n: khn.Response.constant(1.0, n) for n in khn.Biquad.NAMES if n != 'khp'}
        khn.Biquad(**r)


def test_response_outside_its_range_fails():
    r = khn.Response([1e3, 1e6], [1.0, 2.0], 'short')
    with pytest.raises(ValueError, match='outside'):
        r(5e6)


def test_block_files(tmp_path):
    (tmp_path / 'ac_y21.txt').write_text(' 1e3 2e-6 -1e-9\n 1e6 1e-6 -1e-6\n')
    r = blocks.complex_response(tmp_path, 'y21')
    assert r(1e3) == pytest.approx(2e-6 - 1e-9j)
    r = blocks.complex_response(tmp_path, 'y21', sign=-1)
    assert r(1e6) == pytest.approx(-1e-6 + 1e-6j)


@pytest.mark.parametrize('text, message', [
    (None, 'missing'),
    ('', 'fewer than two rows'),
    (' 1e3 2e-6\n 1e6 1e-6\n', '2 numbers, expected 3'),
    (' 1e3 2e-6 0\n 1e6 nan? 0\n', 'not numbers'),
    (' 1e3 2e-6 0\n 1e6 inf 0\n', 'not finite'),
])
def test_bad_block_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / 'ac_y21.txt').write_text(text)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.complex_response(tmp_path, 'y21')


def test_circuit_figures_read_and_fail():
    log = 'Doing analysis\nbp_f0_khz = 496.95\nbp_q = 2.03\n'
    assert bench.figures(log, ['bp_f0_khz', 'bp_q'], 'ac') == {'bp_f0_khz': 496.95, 'bp_q': 2.03}
    with pytest.raises(bench.BenchError, match='no figure hp_5k_db'):
        bench.figures(log, ['bp_f0_khz', 'hp_5k_db'], 'ac')
    with pytest.raises(bench.BenchError, match='not a number'):
        bench.figures('bp_q = 2.0x3\n', ['bp_q'], 'ac')
