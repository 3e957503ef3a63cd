"""Tests of the block benches' own measurements.

Each test runs a block bench (benches/blocks/) with its cell replaced by a stand-in from
tests/cases/ that has the cell's subcircuit name and ports and a known answer (ideal sources,
resistors, capacitors and, where the bench reads devices by name, the kit's MOS devices), and
checks the figures that the bench prints. The bench's own elements and measurement lines run
unchanged (run_bench of test_bench_measures.py). Where a bench picks a worst or a least, the
stand-in puts it first, then last, in the bench's order.
"""
import cmath
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from test_bench_measures import CASES, FIGURE, KT, SPICEINIT, failed, run_bench, two_pole

LN100 = math.log(100)


def edited(tmp, case, old, new):
    """A copy of CASE in TMP with OLD replaced by NEW; its path as run_bench takes it."""
    text = (CASES / case).read_text()
    assert old in text, f"{old!r} is not in {case}"
    path = Path(tmp) / case
    path.write_text(text.replace(old, new))
    return os.path.relpath(path, CASES)


def run_edited(bench, case, old, new, params):
    """Run a bench on a copy of a stand-in with one piece of text replaced."""
    with tempfile.TemporaryDirectory() as tmp:
        return run_bench(bench, edited(tmp, case, old, new), params)


def vdss(points):
    """Vdsat of the stand-ins' kit devices (W 2 um, L 1 um, Vgs or Vsg 1.0 V) at each (kind, |Vds|)
    of POINTS, read from the model in a run of its own."""
    lines = ["vdss probe", ".lib cornerMOShv.lib mos_tt", "vrail nrail 0 3.3", "vgp ngp 0 2.3",
             "vgn ngn 0 1.0"]
    reads = []
    for n, (kind, vds) in enumerate(points):
        if kind == "p":
            lines += [f"xm{n} d{n} ngp nrail nrail sg13_hv_pmos w=2u l=1u ng=1 m=1",
                      f"vd{n} d{n} 0 {3.3 - vds}"]
        else:
            lines += [f"xm{n} d{n} ngn 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1", f"vd{n} d{n} 0 {vds}"]
        reads += [f"let s{n} = @n.xm{n}.nsg13_hv_{kind}mos[vdss]", f'echo "vdss{n} = $&s{n}"']
    lines += [".control", "op", *reads, ".endc", ".end"]
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "probe.sp"
        path.write_text("\n".join(lines) + "\n")
        (Path(tmp) / ".spiceinit").write_text(SPICEINIT)
        proc = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp, capture_output=True, text=True,
                              timeout=60, env=dict(os.environ, HOME=tmp))
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    found = {m.group(1): float(m.group(2))
             for m in map(FIGURE.match, proc.stdout.splitlines()) if m}
    return [found[f"vdss{n}"] for n in range(len(points))]


def measured(out):
    """The figures of ngspice's meas lines ('name = number from= ... to= ...')."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+from=", out, re.M)}


def least_device(out):
    """The device that an OTA bench names as having the least margin."""
    m = re.search(r"^least margin: (\S+)\s*$", out, re.M)
    return m and m.group(1)


# ---- bias_dc: outputs, VREF, supply rejection, margins, settling, trim ----

BIAS = dict(ibs=2.0e-6, ib5=2.2e-6, ib3=1.8e-6, ibh=2.5e-6, taus=0.2e-6, tau5=0.3e-6, tau3=0.25e-6,
            tauh=0.35e-6, tauv=0.8e-6, vref_level=1.55, vref_step=0.04, icell=9e-6, ioff=25e-9,
            trim_step=0.07, psr_a=0.02, psr_fp=50e3, psr_hp=0, vd_first=1.0, vd_last=1.0,
            vd_rest=1.0, stop_code=-1, stop_t=0)
# EN crosses VDD/2 half way up its 10 ns edge (1 kohm into the stand-in's 1 Mohm)
EN_EDGE_US = 0.005 * 1.001
# the bench's ripple sweep: 100 points a decade from 1 kHz to 2 MHz, evenly on log f, both ends
PSR_F = 1e3 * 2000 ** (np.arange(331) / 330)


def psr_db(params, f):
    """The stand-in's VREF ripple, in dB of VDD's, at F."""
    x = f / params["psr_fp"]
    gain = params["psr_a"] * (x if params["psr_hp"] else 1) / math.sqrt(1 + x * x)
    return 20 * math.log10(gain)


def nearest(f):
    return PSR_F[int(np.argmin(abs(np.log10(PSR_F / f))))]


@pytest.mark.parametrize("change", [
    dict(taus=0.6e-6, vd_first=0.35),  # slowest output and least margin first (IB_SPLIT, MN1)
    dict(tauh=0.5e-6, ibs=1.6e-6, ib5=2.4e-6, ib3=2.1e-6, ibh=1.9e-6, vref_level=1.41, tauv=2.5e-6,
         vref_step=-0.03, icell=12e-6, ioff=80e-9, trim_step=-0.05, psr_hp=1, psr_a=0.005,
         psr_fp=300e3, vd_last=0.45),  # slowest and least margin last (IB_HPSUM, MNV)
], ids=["worst-first", "worst-last"])
def test_bias_known_outputs(change):
    params = dict(BIAS, **change)
    print("bias_dc on its stand-in:", change, flush=True)
    fig, out, rc = run_bench("blocks/bias_dc.sp", "bias_outputs.sp", params)
    assert not failed(out, rc), out[-2000:]
    outputs = {"ib_split_ua": "ibs", "ib5_ua": "ib5", "ib3_ua": "ib3", "ib_hpsum_ua": "ibh"}
    for name, key in outputs.items():
        assert fig[name] == pytest.approx(params[key] * 1e6, rel=1e-4)
    assert fig["vref_v"] == pytest.approx(params["vref_level"], rel=1e-4)
    total = params["icell"] + sum(params[key] for key in outputs.values())
    assert fig["idd_on_ua"] == pytest.approx(total * 1e6, rel=1e-4)
    assert fig["idd_cell_ua"] == pytest.approx(params["icell"] * 1e6, rel=1e-3)
    assert fig["idd_off_na"] == pytest.approx(params["ioff"] * 1e9, rel=1e-4)
    # the last sample outside +-1 % lies up to one 5 ns step before the crossing
    slowest = max(params["taus"], params["tau5"], params["tau3"], params["tauh"])
    settle = EN_EDGE_US + slowest * 1e6 * LN100
    assert settle - 0.006 < fig["bias_settle_us"] <= settle + 0.001
    settle_v = EN_EDGE_US + params["tauv"] * 1e6 * LN100
    assert settle_v - 0.006 < fig["vref_settle_us"] <= settle_v + 0.001
    assert fig["trim_011_rel"] == pytest.approx(1 - params["trim_step"], abs=1e-4)
    assert fig["trim_101_rel"] == pytest.approx(1 + params["trim_step"], abs=1e-4)
    assert fig["vref_000_v"] == pytest.approx(params["vref_level"] - 4 * params["vref_step"], abs=1e-4)
    assert fig["vref_111_v"] == pytest.approx(params["vref_level"] + 3 * params["vref_step"], abs=1e-4)
    # VREF's ripple at the sweep points nearest each frequency, and its worst over the sweep
    for name, f in [("1k", 1e3), ("10k", 1e4), ("100k", 1e5), ("1m", 1e6), ("2m", 2e6)]:
        assert fig[f"vref_psr_{name}_db"] == pytest.approx(psr_db(params, nearest(f)), abs=0.01)
    worst_f = 2e6 if params["psr_hp"] else 1e3
    assert fig["vref_psr_db"] == pytest.approx(psr_db(params, worst_f), abs=0.01)
    assert fig["vref_psr_khz"] == pytest.approx(worst_f / 1e3, rel=1e-6)
    # the least margin: the device set low, |Vds| less its Vdsat
    low = "first" if params["vd_first"] < params["vd_rest"] else "last"
    kind, device = ("n", "xmn1") if low == "first" else ("n", "xmnv")
    vds = params[f"vd_{low}"]
    assert fig["sat_margin_mv"] == pytest.approx((vds - vdss([(kind, vds)])[0]) * 1e3, abs=0.5)
    assert least_device(out) == f"{device}.nsg13_hv_nmos"
    assert fig["sim_ok"] == 1


def test_bias_missing_output_fails():
    # A stand-in without IB5: the bench's instance no longer fits, and nothing may be printed.
    print("bias_dc without IB5", flush=True)
    fig, out, rc = run_edited("blocks/bias_dc.sp", "bias_outputs.sp", "IB_SPLIT IB5 IB3", "IB_SPLIT IB3",
                              BIAS)
    assert failed(out, rc)
    assert not fig


def test_bias_missing_device_fails():
    # A device of the margin list missing: no margin may be printed.
    print("bias_dc without MNV", flush=True)
    fig, out, rc = run_edited("blocks/bias_dc.sp", "bias_outputs.sp", "xmnv dlast", "*xmnv dlast", BIAS)
    assert failed(out, rc)
    assert "sat_margin_mv" not in fig


@pytest.mark.parametrize("code,stop_t,lost", [
    (4, 0, {"ib_split_ua", "vref_v", "sat_margin_mv", "bias_settle_us", "trim_011_rel"}),
    (4, 5e-6, {"bias_settle_us", "vref_settle_us", "idd_off_na"}),
    (3, 0, {"trim_011_rel"}),
    (5, 0, {"trim_101_rel"}),
    (0, 0, {"vref_000_v"}),
    (7, 0, {"vref_111_v"}),
], ids=["op-100", "tran-100", "op-011", "op-101", "op-000", "op-111"])
def test_bias_failed_run(code, stop_t, lost):
    # The run at one code has no solution (its operating point, or the transient from 5 us on):
    # sim_ok must say so, and none of that run's figures may be printed.
    print(f"bias_dc with the run at code {code} failing from {stop_t} s", flush=True)
    fig, out, rc = run_bench("blocks/bias_dc.sp", "bias_outputs.sp",
                             dict(BIAS, stop_code=code, stop_t=stop_t))
    assert failed(out, rc)
    assert fig["sim_ok"] == 0
    assert not lost & set(fig)


# ---- split_dc: IN level, OUT1 DC, copy gain, input resistance, supply rejection, sweep worsts,
# headroom, power-down ----

SPLIT_LEVELS = (-1, 0, 1)  # the output level sweep, in steps of 80 mV about VREF
SPLIT_DEVICES = ["xmnb", "xmnpb", "xmppb", "xmns", "xmncg", "xmncc", "xmpcb", "xmncb1", "xmncb2",
                 "xmp1a", "xmp1b", "xmp1c", "xma1", "xma2", "xmac", "xmvc", "xmnvc", "xmnvcc", "xmo1",
                 "xmo1c", "xmvn", "xmpvn", "xmpvr", "xmplsb", "xmpls", "xmplrb", "xmplr", "xmpt",
                 "xmpr", "xmpi", "xmnl1", "xmnl2"]
SENSOR_R, SENSOR_C = 1e6, 2e-12


def split_kind(device):
    return "n" if device.startswith("xmn") or device in ("xmo1", "xmo1c", "xmvn") else "p"


def sensor(f):
    return 1 / (1 / SENSOR_R + 2j * np.pi * f * SENSOR_C)


def split_in(params, y):
    """V(IN): the stand-in's level divided by rin and the sensor's 1 Mohm."""
    return (params["in_level"] + params["in_y"] * y) * SENSOR_R / (SENSOR_R + params["rin"])


def split_gain(params, y, f):
    """|I(OUT1)/Isig|: the sensor's share of Isig into IN, times the copy's gain and pole."""
    a = params["a1"] * (1 + params["a1_y"] * y)
    zs = sensor(f)
    return np.abs(a * zs / (zs + params["rin"]) / (1 + 1j * f / params["f1"]))


def split_ripple(params, f):
    """|I(OUT1)| and |V(IN)| per volt of VDD ripple at OUT1 = VREF: the IN level's ripple, divided
    by rin and the sensor and copied to OUT1, beside the capacitor and conductance into OUT1."""
    level = (params["in_lp"] / (1 + 1j * f / params["in_fp"])
             + params["in_hp"] * (1j * f / params["in_fz"]) / (1 + 1j * f / params["in_fz"]))
    zs = sensor(f)
    copied = params["a1"] * level / (zs + params["rin"]) / (1 + 1j * f / params["f1"])
    out = copied + 2j * np.pi * f * params["c_out"] + params["g_out"] / (1 + 1j * f / params["fp_out"])
    return np.abs(out), np.abs(level * zs / (zs + params["rin"]))


def split_expected(params):
    expected = {}
    vin = split_in(params, 0)
    leak = vin / SENSOR_R
    expected["in_mv"] = vin * 1e3
    expected["ib_ua"] = params["ib_level"] * 1e6
    expected["vref_v"] = params["vref_level"]
    dc = params["a1"] * leak + params["residue1"]
    expected["out1_dc_na"] = dc * 1e9
    expected["out1_res_na"] = (dc - leak) * 1e9
    for f, name in ((5e3, "5k"), (500e3, "500k"), (2e6, "2m")):
        expected[f"a1_{name}"] = split_gain(params, 0, f)
    expected["a1_2m_vs_5k_db"] = 20 * math.log10(expected["a1_2m"] / expected["a1_5k"])
    expected["rin_kohm"] = params["rin"] / 1e3
    # ngspice 45 spreads the supply sweep's 331 points evenly on log f from end to end
    f = np.geomspace(1e3, 2e6, 331)
    out, vin_ripple = split_ripple(params, f)
    expected["psr_out1_ua_v"] = out.max() * 1e6
    expected["psr_out1_khz"] = f[out.argmax()] / 1e3
    expected["psr_in_mv_v"] = vin_ripple.max() * 1e3
    expected["psr_in_khz"] = f[vin_ripple.argmax()] / 1e3
    for fs, name in ((5e3, "5k"), (500e3, "500k")):
        gains = [split_gain(params, y, fs) for y in SPLIT_LEVELS]
        expected[f"a_{name}_min"], expected[f"a_{name}_max"] = min(gains), max(gains)
    levels = [split_in(params, y) for y in SPLIT_LEVELS]
    expected["in_max_mv"] = max(levels) * 1e3
    gains = [split_gain(params, y, 5e3) for y in SPLIT_LEVELS]
    # where the extremes lie: least and greatest gain, highest IN, worst OUT1 and IN ripple
    found = (gains.index(min(gains)), gains.index(max(gains)), levels.index(max(levels)),
             int(out.argmax()), int(vin_ripple.argmax()))
    # the selected device's least |Vds| over the sweep, then Vds - Vdsat from the model
    device = SPLIT_DEVICES[params["sat_device"] - 1]
    sat_vds = min(params["sat_low"] + params["sat_y"] * y for y in SPLIT_LEVELS)
    sat_s, p_s, n_s = vdss([(split_kind(device), sat_vds), ("p", 0.8), ("n", 0.8)])
    margins = [(sat_vds - sat_s if name == device else 0.8 - (p_s if split_kind(name) == "p" else n_s),
                name) for name in SPLIT_DEVICES]
    least = min(margins, key=lambda m: m[0])
    expected["sat_margin_mv"] = least[0] * 1e3
    expected["idd_ua"] = params["ion"] * 1e6
    expected["idd_pd_na"] = params["ipd"] * 1e9
    expected["in_pd_mv"] = params["in_pd"] * SENSOR_R / (SENSOR_R + params["rin"]) * 1e3
    expected["out1_pd_mv"] = params["out1_pd"] * 1e3
    return expected, found, f"{least[1]}.nsg13_hv_{split_kind(least[1])}mos"


# FIRST: the least gain, the highest IN, the worst OUT1 ripple (a conductance through a pole) and
# the least margin (device xmnb) lie first in their sweeps, the greatest gain and the worst IN
# ripple (a high-pass) last. LAST: each the other way round (the least margin in xmnl2).
SPLIT_FIRST = dict(rin=5e3, in_level=0.24, in_y=-0.01, a1=1.0, a1_y=0.004, f1=3e6,
                   residue1=-3e-9, ib_level=2.0e-6, vref_level=1.55, in_lp=0, in_fp=1e3,
                   in_hp=2e-3, in_fz=500e3, c_out=2e-15, g_out=0.3e-6, fp_out=20e3, ion=11e-6,
                   ipd=40e-12, in_pd=0.01, out1_pd=0.02, sat_device=1, sat_low=0.35, sat_y=0.05)
SPLIT_LAST = dict(rin=7e3, in_level=0.28, in_y=0.012, a1=1.01, a1_y=-0.005, f1=8e6,
                  residue1=5e-9, ib_level=2.6e-6, vref_level=1.41, in_lp=8e-3, in_fp=20e3,
                  in_hp=0, in_fz=1e6, c_out=20e-15, g_out=0.02e-6, fp_out=5e3, ion=15e-6,
                  ipd=300e-12, in_pd=0.05, out1_pd=0.11, sat_device=32, sat_low=0.4, sat_y=-0.06)


@pytest.mark.parametrize("params,order", [(SPLIT_FIRST, (0, 2, 0, 0, 330)),
                                          (SPLIT_LAST, (2, 0, 2, 330, 0))],
                         ids=["worst-first", "worst-last"])
def test_split_known_copy(params, order):
    expected, found, device = split_expected(params)
    assert found == order
    fig, out, rc = run_bench("blocks/split_dc.sp", "split_copies.sp", params)
    assert not failed(out, rc), out[-2000:]
    for name in ("in_mv", "ib_ua", "vref_v", "out1_dc_na", "out1_res_na", "in_max_mv", "in_pd_mv",
                 "out1_pd_mv", "idd_ua", "idd_pd_na", "rin_kohm"):
        assert fig[name] == pytest.approx(expected[name], rel=1e-4, abs=1e-3), name
    for name in ("a1_5k", "a1_500k", "a1_2m", "a_5k_min", "a_5k_max", "a_500k_min", "a_500k_max"):
        assert fig[name] == pytest.approx(expected[name], rel=2e-4), name
    assert fig["a1_2m_vs_5k_db"] == pytest.approx(expected["a1_2m_vs_5k_db"], abs=2e-3)
    for name in ("psr_out1_ua_v", "psr_in_mv_v", "psr_out1_khz", "psr_in_khz"):
        assert fig[name] == pytest.approx(expected[name], rel=1e-3), name
    assert fig["sat_margin_mv"] == pytest.approx(expected["sat_margin_mv"], abs=0.05)
    assert least_device(out) == device


# ---- hpsum_dc: C1B level, Zin, gain and pole, loop, PSR, noise, headroom, wake, supply, 2f0, burst ----

HPSUM_NMOS = ["xmnb", "xmnp", "xmnpc", "xmnt", "xmn1", "xmn2"]
HPSUM_PMOS = ["xmpb", "xmptd", "xmpcs", "xmps", "xmpsc", "xmpt", "xmp1", "xmp2", "xmcg"]
HPSUM_GRID = [(ib, vref) for ib in ("1.4u", "2.0u", "2.5u", "2.9u") for vref in ("1.4", "1.55", "1.7")]
HPSUM_CB = 0.3e-12                       # the bench's CC1B
HPSUM_C1 = 1.5e-3 * (66.2e-6) ** 2       # the bench's C1, near enough for a share of a percent
HPSUM_TPD = 1.010                        # first 5 ns sample after EN (and the stand-in's PD) switches, us
HPSUM_PSR_GRID = np.logspace(3, math.log10(2e6), 67)   # ngspice's dec 20 from 1 kHz to 2 MHz


def hpsum_xy(ib, vref):
    return ib / 1e-6 - 2, (vref - 1.55) / 0.15


def hpsum_z(params, f):
    """The stand-in's C1B impedance, and what the bench reads: that in parallel with CC1B."""
    w = 2 * math.pi * f
    zb = hpsum_rc(params, f) + 1j * w * params["lin"]
    return zb, 1 / (1 / zb + 1j * w * HPSUM_CB)


def hpsum_rc(params, f):
    return 1 / (1 / params["rin"] + 2j * math.pi * f * params["cin"])


def hpsum_gain(params, f):
    zb, zm = hpsum_z(params, f)
    return abs(params["gain"] * zm / zb / (1 + 1j * f / params["fp"]))


def hpsum_psr(params, f):
    return abs(params["psr_g"] / (1 + 1j * f / params["fpsr"]) + 2j * math.pi * f * params["cpsr"]) * 1e6


def hpsum_c1_share(params, f):
    """The share of the current into X1 that C1 carries (X1: 0.1 pF and 100 Mohm)."""
    w = 2 * math.pi * f
    zx = 1 / (1 / 100e6 + 1j * w * 0.1e-12)
    zc = 1 / (1j * w * HPSUM_C1) + hpsum_z(params, f)[1]
    return abs(zx / (zx + zc))


def hpsum_expected(params):
    e = {}
    x, y = hpsum_xy(params["ib"], params["vref_level"])
    e["c1b_vref_mv"] = (params["offset"] + params["offset_x"] * x + params["offset_y"] * y) * 1e3
    hp = params["hp_dc"] + params["hp_x"] * x
    e["hp_dc_ua"] = hp * 1e6
    e["ib_ua"] = params["ib"] * 1e6
    e["vref_v"] = params["vref_level"]
    _, zm = hpsum_z(params, 500e3)
    e["zin_500k_ohm"] = abs(zm)
    e["zin_500k_deg"] = math.degrees(cmath.phase(zm))
    e["gain_5k"] = hpsum_gain(params, 5e3)
    g3 = e["gain_5k"] / math.sqrt(2)
    e["pole_mhz"] = brentq(lambda f: hpsum_gain(params, f) - g3, 5e3, 1e9) / 1e6
    e["loop_ugf_mhz"], e["loop_pm_deg"] = two_pole(params["a0"], params["f2"])
    p = [hpsum_psr(params, f) for f in HPSUM_PSR_GRID]
    e["psr_hp_ua_v"], e["psr_1k_ua_v"], e["psr_2m_ua_v"] = max(p), p[0], p[-1]
    k = np.searchsorted(HPSUM_PSR_GRID, 500e3)
    fa, fb = HPSUM_PSR_GRID[k - 1], HPSUM_PSR_GRID[k]
    e["psr_500k_ua_v"] = p[k - 1] + (500e3 - fa) / (fb - fa) * (p[k] - p[k - 1])
    zb, zm = hpsum_z(params, 1e6)
    e["vn_nv"] = math.sqrt(4 * KT * hpsum_rc(params, 1e6).real) * abs(zm / zb) * 1e9
    # headroom: the nominal point, then the grid, in the bench's order
    kinds = ["n"] * len(HPSUM_NMOS) + ["p"] * len(HPSUM_PMOS)
    names = HPSUM_NMOS + HPSUM_PMOS
    dev = params["sat_device"] - 1
    points = [(params["ib"], params["vref_level"], "at the corner's bias")] + \
             [(float(ib[:-1]) * 1e-6, float(v), f"at ib {ib} vref {v}") for ib, v in HPSUM_GRID]
    vds = [params["sat_low"] + params["sat_x"] * hpsum_xy(ib, v)[0] + params["sat_y"] * hpsum_xy(ib, v)[1]
           for ib, v, _ in points]
    sat = vdss([(kinds[dev], v) for v in vds] + [("n", 0.8), ("p", 0.8)])
    margins = [v - s_ for v, s_ in zip(vds, sat[:-2])]
    least = min(range(len(points)), key=margins.__getitem__)
    e["sat_margin_mv"] = min(margins[least], 0.8 - sat[-2], 0.8 - sat[-1]) * 1e3
    e["least"] = f"{names[dev]} {points[least][2]}"
    # transient
    th = params["thold"] * 1e6
    e["release_us"] = th - HPSUM_TPD
    ramp = lambda t: 1 - math.exp(-(t - 1.005) / (params["tau_ib"] * 1e6))
    e["ib_release_pct"] = ramp(th) / ramp(19.9) * 100
    e["c1b_wake_us"] = th + params["tau_w"] * 1e6 * math.log(100) - HPSUM_TPD
    e["wake_hp_min_ua"] = (hp - params["dip"]) * 1e6
    e["idd_ua"] = (params["icell"] + hp + params["ib"]) * 1e6
    e["idd_pd_na"] = params["ioff"] * 1e9
    e["c1b_pd_mv"] = params["c1b_pd"] * 1e3
    e["x1_pd_mv"] = params["x1_pd"] * 1e3
    zb, zm = hpsum_z(params, 1e6)
    e["err_2f0_mv"] = params["a2"] * abs(zm / zb) * 1e3
    e["c1_h1_ua"] = 2.233 * hpsum_c1_share(params, 500e3)
    e["sense_min_ua"] = e["hp_dc_ua"] - 5.075 * hpsum_c1_share(params, 500e3) * hpsum_gain(params, 500e3)
    return e, least


HPSUM_FIRST = dict(ib=3.2e-6, tau_ib=0.5e-6, vref_level=1.75, rin=1e3, cin=1e-18, lin=100e-6, offset=-2e-3,
                   offset_x=5e-3, offset_y=1e-3, hp_dc=8e-6, hp_x=2e-6, gain=1.0, fp=20e6, a0=100,
                   f2=2e6, psr_g=40e-9, fpsr=10e3, cpsr=1e-15, icell=5e-6, ioff=3e-9, c1b_pd=0.02,
                   x1_pd=0.03, thold=2.5e-6, tau_w=0.8e-6, dip=3e-6, tdip=12e-6, a2=0.4e-3,
                   sat_device=1, sat_low=0.35, sat_x=-0.02, sat_y=-0.03)
HPSUM_LAST = dict(ib=1.5e-6, tau_ib=0.4e-6, vref_level=1.45, rin=600, cin=0.3e-9, lin=1e-12, offset=1e-3,
                  offset_x=-3e-3, offset_y=2e-3, hp_dc=7e-6, hp_x=3e-6, gain=0.98, fp=40e6, a0=300,
                  f2=400e3, psr_g=5e-9, fpsr=100e3, cpsr=5e-15, icell=4e-6, ioff=20e-9, c1b_pd=0.01,
                  x1_pd=0.05, thold=3.2e-6, tau_w=0.5e-6, dip=2e-6, tdip=10e-6, a2=0.25e-3,
                  sat_device=15, sat_low=0.30, sat_x=-0.03, sat_y=-0.04)


@pytest.mark.parametrize("params,where", [(HPSUM_FIRST, 0), (HPSUM_LAST, len(HPSUM_GRID))],
                         ids=["worst-first", "worst-last"])
def test_hpsum_known_sense(params, where):
    # In worst-first the least margin lies in the first device of the bench's list at the corner's
    # own bias, and the worst supply rejection at 1 kHz (a conductance behind a 10 kHz pole); in
    # worst-last in the last device at the grid's last point, and the worst at 2 MHz (a
    # capacitance). LAST's Zin is capacitive (a lead), FIRST's inductive.
    expected, least = hpsum_expected(params)
    assert least == where
    fig, out, rc = run_bench("blocks/hpsum_dc.sp", "hpsum_sense.sp", params)
    assert not failed(out, rc), out[-3000:]
    for name in ("c1b_vref_mv", "hp_dc_ua", "ib_ua", "vref_v", "idd_ua", "idd_pd_na", "c1b_pd_mv",
                 "x1_pd_mv"):
        assert fig[name] == pytest.approx(expected[name], rel=1e-3, abs=1e-3), name
    for name in ("zin_500k_ohm", "gain_5k", "psr_hp_ua_v", "psr_1k_ua_v", "psr_2m_ua_v"):
        assert fig[name] == pytest.approx(expected[name], rel=1e-3), name
    assert fig["zin_500k_deg"] == pytest.approx(expected["zin_500k_deg"], abs=0.05)
    assert fig["psr_500k_ua_v"] == pytest.approx(expected["psr_500k_ua_v"], rel=2e-3)
    assert fig["pole_mhz"] == pytest.approx(expected["pole_mhz"], rel=5e-3)
    assert fig["loop_ugf_mhz"] == pytest.approx(expected["loop_ugf_mhz"], rel=0.01)
    assert fig["loop_pm_deg"] == pytest.approx(expected["loop_pm_deg"], abs=0.5)
    assert fig["vn_nv"] == pytest.approx(expected["vn_nv"], rel=0.01)
    assert fig["sat_margin_mv"] == pytest.approx(expected["sat_margin_mv"], abs=0.05)
    assert re.search(r"^least margin: (.*\S)\s*$", out, re.M).group(1) == expected["least"]
    # the transient's figures, to a 5 ns sample
    assert fig["release_us"] == pytest.approx(expected["release_us"], abs=0.006)
    assert fig["ib_release_pct"] == pytest.approx(expected["ib_release_pct"], abs=0.3)
    assert fig["c1b_wake_us"] == pytest.approx(expected["c1b_wake_us"], abs=0.01)
    assert fig["wake_hp_min_ua"] == pytest.approx(expected["wake_hp_min_ua"], abs=0.02)
    assert fig["err_2f0_mv"] == pytest.approx(expected["err_2f0_mv"], rel=0.01)
    assert fig["c1_h1_ua"] == pytest.approx(expected["c1_h1_ua"], rel=5e-3)
    assert fig["sense_min_ua"] == pytest.approx(expected["sense_min_ua"], abs=0.05)


def test_hpsum_hold_never_released():
    # the hold stays past the run: no release, and C1B never reaches its level
    fig, out, rc = run_bench("blocks/hpsum_dc.sp", "hpsum_sense.sp", dict(HPSUM_FIRST, thold=1e-3))
    assert fig["release_us"] == 999
    assert fig["c1b_wake_us"] == 999
    assert fig["wake_hp_min_ua"] == -999


def test_hpsum_positive_loop_has_no_margin():
    fig, out, rc = run_bench("blocks/hpsum_dc.sp", "hpsum_sense.sp", dict(HPSUM_FIRST, a0=-100))
    assert fig["loop_pm_deg"] == -999


# ---- ota5_ac, ota3_ac: DC residues, gm, gain ratios, lags, Rout, margin, supply, power-down ----

OTA5_DEVICES = ["xmpa", "xmpac", "xmpb", "xmpbc", "xmpfda", "xmpfdac", "xmpfdb", "xmpfdbc",
                "xmpint", "xmpintc", "xmpfb", "xmpfbc", "xmpbp", "xmpbpc", "xmt", "xmna", "xmnac",
                "xmnb", "xmnbc", "xmnint", "xmnintc", "xmnfb", "xmnfbc", "xmnbp"]
OTA3_DEVICES = ["xmpa", "xmpac", "xmpfd", "xmpfdc", "xmplp", "xmplpc", "xmx", "xmpbc", "xmpfbc",
                "xmpb", "xmpfb", "xmt", "xmxs", "xmnac", "xmnfbc", "xmna", "xmnfb"]
OTA_VREF = 1.5  # the khn_bias stand-in's VREF, where O_INT and O_FB are held


def ota_gm(params, out):
    """Real part of I(out)/V(INP) at 5 kHz, in uA/V."""
    return (params[f"gm_{out}"] / (1 + 2j * math.pi * 5e3 * params[f"tau_{out}"])).real * 1e6


def ota_lag(params, out):
    return math.degrees(math.atan(2 * math.pi * 500e3 * params[f"tau_{out}"]))


def ota_margin(params, devices):
    """The least Vds - Vdsat (mV) and its device: the selected device at sat_low, the others at
    0.8 V; the first of equals, as the bench takes it."""
    kinds = ["p" if name.startswith("xmp") or name == "xmx" else "n" for name in devices]
    vds = [params["sat_low"] if n + 1 == params["sat_device"] else 0.8 for n in range(len(devices))]
    margins = [v - s for v, s in zip(vds, vdss(list(zip(kinds, vds))))]
    least = min(range(len(devices)), key=margins.__getitem__)
    return margins[least] * 1e3, f"{devices[least]}.nsg13_hv_{kinds[least]}mos"


OTA5_A = dict(gm_int=10.7e-6, gm_fb=-17.7e-6, gm_bp=10.9e-6, tau_int=2e-8,
              tau_fb=4e-8, tau_bp=1e-8, dc_int=7.5e-9, dc_fb=-167e-9,
              dc_bp=2.0e-6, rout=1e9, r_switch=5.5e3, ion=17.7e-6, ioff=30e-12, sat_device=1,
              sat_low=0.35)
OTA5_B = dict(gm_int=9.2e-6, gm_fb=-15.1e-6, gm_bp=9.3e-6, tau_int=6e-8,
              tau_fb=2.5e-8, tau_bp=3e-8, dc_int=-2.2e-9, dc_fb=-150e-9,
              dc_bp=2.1e-6, rout=1.5e9, r_switch=7.5e3, ion=19.1e-6, ioff=160e-12,
              sat_device=24, sat_low=0.4)


def check_ota_supply_and_margin(fig, out, params, held, devices):
    """Rout, supply, power-down and saturation figures that both OTA benches print; held is the
    output whose Rout and power-down pull the bench reads (int for OTA5, fb for OTA3)."""
    assert fig[f"rout_{held}_mohm"] == pytest.approx(params["rout"] / 1e6, rel=1e-4)
    assert fig["idd_ua"] == pytest.approx(params["ion"] * 1e6, rel=1e-4)
    assert fig["idd_off_na"] == pytest.approx(params["ioff"] * 1e9, rel=1e-3)
    assert fig[f"pd_{held}_ua"] == pytest.approx(OTA_VREF / params["r_switch"] * 1e6, rel=1e-4)
    meas = measured(out)
    assert meas["idd_on"] == pytest.approx(params["ion"], rel=1e-4)
    assert meas["idd_off"] == pytest.approx(params["ioff"], rel=1e-3)
    assert meas[f"i{held}_off"] == pytest.approx(-OTA_VREF / params["r_switch"], rel=1e-4)
    margin, device = ota_margin(params, devices)
    assert fig["sat_margin_mv"] == pytest.approx(margin, abs=0.05)
    assert least_device(out) == device


@pytest.mark.parametrize("params", [OTA5_A, OTA5_B], ids=["least-first", "least-last"])
def test_ota5_known_outputs(params):
    fig, out, rc = run_bench("blocks/ota5_ac.sp", "ota5_vccs.sp", params)
    assert not failed(out, rc), out[-2000:]
    for out_name in ("int", "fb"):
        assert fig[f"dc_{out_name}_na"] == pytest.approx(params[f"dc_{out_name}"] * 1e9, rel=1e-4)
    assert fig["dc_bp_ua"] == pytest.approx(params["dc_bp"] * 1e6, rel=1e-4)
    gm = {name: ota_gm(params, name) for name in ("int", "fb", "bp")}
    for name, value in gm.items():
        assert fig[f"gm_{name}_us"] == pytest.approx(value, rel=1e-4)
        assert fig[f"lag_{name}_deg"] == pytest.approx(ota_lag(params, name), abs=1e-3)
    assert fig["b11"] == pytest.approx(-gm["fb"] / gm["int"], rel=1e-4)
    assert fig["b13"] == pytest.approx(gm["bp"] / gm["int"], rel=1e-4)
    check_ota_supply_and_margin(fig, out, params, "int", OTA5_DEVICES)


OTA3_A = dict(gm_fb=-12.3e-6, gm_lp=12.4e-6, tau_fb=3e-8, tau_lp=6e-9,
              dc_fb=-5e-9, dc_lp=3.9e-6, rout=2.2e9, r_switch=5.5e3, ion=25.4e-6,
              ioff=90e-12, vcn_level=1.9, vcp_level=1.6, sat_device=1, sat_low=0.4)
OTA3_B = dict(gm_fb=-10.4e-6, gm_lp=10.2e-6, tau_fb=5e-8, tau_lp=1.5e-8,
              dc_fb=4e-9, dc_lp=4.1e-6, rout=1.4e9, r_switch=8e3,
              ion=26.7e-6, ioff=250e-12, vcn_level=1.52, vcp_level=1.66, sat_device=17,
              sat_low=0.45)


@pytest.mark.parametrize("params", [OTA3_A, OTA3_B], ids=["least-first", "least-last"])
def test_ota3_known_outputs(params):
    fig, out, rc = run_bench("blocks/ota3_ac.sp", "ota3_vccs.sp", params)
    assert not failed(out, rc), out[-2000:]
    for out_name in ("fb",):
        assert fig[f"dc_{out_name}_na"] == pytest.approx(params[f"dc_{out_name}"] * 1e9, rel=1e-4)
    assert fig["dc_lp_ua"] == pytest.approx(params["dc_lp"] * 1e6, rel=1e-4)
    assert fig["vcn_v"] == pytest.approx(params["vcn_level"], rel=1e-5)
    assert fig["vcp_v"] == pytest.approx(params["vcp_level"], rel=1e-5)
    gm = {name: ota_gm(params, name) for name in ("fb", "lp")}
    for name, value in gm.items():
        assert fig[f"gm_{name}_us"] == pytest.approx(value, rel=1e-4)
        assert fig[f"lag_{name}_deg"] == pytest.approx(ota_lag(params, name), abs=1e-3)
    assert fig["b22"] == pytest.approx(-gm["lp"] / gm["fb"], rel=1e-4)
    check_ota_supply_and_margin(fig, out, params, "fb", OTA3_DEVICES)


# ---- every block bench: a stand-in without a port, a device or a node that the bench reads ----

MISSING_OUTPUT = [
    ("blocks/split_dc.sp", "split_copies.sp", "PDB LBA LBB", "PDB LBA", SPLIT_FIRST),
    ("blocks/hpsum_dc.sp", "hpsum_sense.sp", "C1B X1 HP VREF", "C1B X1 VREF", HPSUM_FIRST),
    ("blocks/ota5_ac.sp", "ota5_vccs.sp", "O_FB O_BP IB", "O_FB IB", OTA5_A),
    ("blocks/ota3_ac.sp", "ota3_vccs.sp", "O_FB O_LP IB", "O_FB IB", OTA3_A),
]


@pytest.mark.parametrize("bench, case, old, new, params", MISSING_OUTPUT,
                         ids=["split without LBB", "hpsum without HP", "ota5 without O_BP",
                              "ota3 without O_LP"])
def test_missing_output_fails(bench, case, old, new, params):
    # the bench's instance no longer fits, and nothing may be printed
    fig, out, rc = run_edited(bench, case, old, new, params)
    assert failed(out, rc)
    assert not fig


MISSING_READ = [
    ("blocks/split_dc.sp", "split_copies.sp", "xmnl2 d32", "xmnlx d32", SPLIT_FIRST, "xmnl2"),
    ("blocks/hpsum_dc.sp", "hpsum_sense.sp", "xmcg d15", "xmcgx d15", HPSUM_FIRST, "xmcg"),
    ("blocks/ota5_ac.sp", "ota5_vccs.sp", "xmnbp d24", "xmnbx d24", OTA5_A, "xmnbp"),
    ("blocks/ota3_ac.sp", "ota3_vccs.sp", "vcp_hold vcpa", "vcp_hold vcpx", OTA3_A, "vcpa"),
]


@pytest.mark.parametrize("bench, case, old, new, params, missing", MISSING_READ,
                         ids=["split without XMNL2", "hpsum without MCG", "ota5 without XMNBP",
                              "ota3 without node VCPA"])
def test_missing_device_or_node_fails(bench, case, old, new, params, missing):
    # a device (the last that a margin reads) or a node that the bench reads is gone: the run
    # must fail and name it
    fig, out, rc = run_edited(bench, case, old, new, params)
    assert failed(out, rc)
    assert missing in out.lower()
