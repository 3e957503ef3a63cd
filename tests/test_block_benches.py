"""Tests of the block benches' own measurements.

Each test runs a block bench (benches/blocks/) with its cell replaced by a stand-in from
tests/cases/ that has the cell's subcircuit name and ports and a known answer (ideal sources,
resistors, capacitors and, where the bench reads devices by name, the kit's MOS devices), and
checks the figures that the bench prints. The bench's own elements and measurement lines run
unchanged (run_bench of test_bench_measures.py). Where a bench picks a worst or a least, the
stand-in puts it first, then last, in the bench's order.
"""
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from test_bench_measures import CASES, FIGURE, SPICEINIT, failed, run_bench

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


# ---- bias_dc: outputs, VREF, supply, settling, trim ----

BIAS = dict(ibs=2.0e-6, ib5=2.2e-6, ib3=1.8e-6, ibh=2.5e-6, taus=0.2e-6, tau5=0.3e-6, tau3=0.25e-6,
            tauh=0.35e-6, vref_level=1.55, icell=9e-6, ioff=25e-9, trim_step=0.07, stop_code=-1)
# EN crosses VDD/2 half way up its 10 ns edge (1 kohm into the stand-in's 1 Mohm)
EN_EDGE_US = 0.005 * 1.001


@pytest.mark.parametrize("change", [
    dict(taus=0.6e-6),  # the slowest output first in the bench's list (IB_SPLIT)
    dict(tauh=0.5e-6, ibs=1.6e-6, ib5=2.4e-6, ib3=2.1e-6, ibh=1.9e-6, vref_level=1.41,
         icell=12e-6, ioff=80e-9, trim_step=-0.05),  # the slowest last (IB_HPSUM)
], ids=["slowest-first", "slowest-last"])
def test_bias_known_outputs(change):
    params = dict(BIAS, **change)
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
    assert fig["trim_011_rel"] == pytest.approx(1 - params["trim_step"], abs=1e-3)
    assert fig["trim_101_rel"] == pytest.approx(1 + params["trim_step"], abs=1e-3)
    assert fig["sim_ok"] == 1


def test_bias_missing_output_fails():
    # A stand-in without IB5: the bench's instance no longer fits, and nothing may be printed.
    fig, out, rc = run_edited("blocks/bias_dc.sp", "bias_outputs.sp", "IB_SPLIT IB5 IB3", "IB_SPLIT IB3",
                              BIAS)
    assert failed(out, rc)
    assert not fig


@pytest.mark.parametrize("code,lost",
                         [(4, "ib_split_ua"), (3, "trim_011_rel"), (5, "trim_101_rel")])
def test_bias_short_run_fails(code, lost):
    # The run at one code stops at 5 us: sim_ok must say so, and that run's figure is not printed.
    fig, out, rc = run_bench("blocks/bias_dc.sp", "bias_outputs.sp", dict(BIAS, stop_code=code))
    assert failed(out, rc)
    assert fig["sim_ok"] == 0
    assert lost not in fig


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


# ---- hpsum_dc: XHP level, input resistance, current gain, sweep worsts, supply, clamp ----

HPSUM_SWEEP = (1.4, 2.0, 2.5, 2.9)  # IB, uA
HPSUM_VREF = 3.3 * 31 / 66
HPSUM_CXHP = 0.3e-12  # the bench's own wire load on XHP


def hpsum_expected(params):
    expected = {}
    ctot = params["cin"] + HPSUM_CXHP
    for f, name in ((5e3, "5k"), (2e6, "2m")):
        w = 2 * math.pi * f
        share = 1 / (1 + 1j * w * params["rin"] * ctot)  # of the AC current into XHP, through rin
        expected[f"rin_{name}_kohm"] = abs(params["rin"] * share) / 1e3
        expected[f"gain_{name}"] = abs(params["gain"] * share / (1 + 1j * f / params["fp"]))
    expected["xhp_vref_mv"] = params["offset"] * 1e3
    expected["hp_dc_ua"] = params["hp_dc"] * 1e6
    xs = [ib - 2.0 for ib in HPSUM_SWEEP]
    offsets = [params["offset"] + params["offset_x"] * x for x in xs]
    worst = max(range(len(xs)), key=lambda n: abs(offsets[n]))
    expected["xhp_vref_worst_mv"] = offsets[worst] * 1e3
    hp = [params["hp_dc"] + params["hp_x"] * x for x in xs]
    expected["hp_dc_min_ua"] = min(hp) * 1e6
    points = [("n", params["nr_vds"] + params["nr_x"] * x) for x in xs] + \
             [("p", params["cg_vds"] + params["cg_x"] * x) for x in xs]
    margins = [vds - s for (_, vds), s in zip(points, vdss(points))]
    least = min(range(len(margins)), key=margins.__getitem__)
    expected["replica_margin_mv"] = margins[least] * 1e3
    expected["idd_ua"] = (params["icell"] + params["hp_dc"]) * 1e6
    expected["xhp_min_clamp_mv"] = (HPSUM_VREF + params["offset"] - 8e-6 * params["rin"]) * 1e3
    return expected, (worst, hp.index(min(hp)), least)


HPSUM_FIRST = dict(rin=10e3, cin=1e-12, offset=-2e-3, offset_x=5e-3, hp_dc=3.4e-6, hp_x=0.5e-6,
                   gain=1.02, fp=1e6, icell=1.1e-6, nr_vds=0.4, nr_x=0.05, cg_vds=0.6, cg_x=0.02)
HPSUM_LAST = dict(rin=6e3, cin=0.5e-12, offset=1e-3, offset_x=4e-3, hp_dc=3.0e-6, hp_x=-0.4e-6,
                  gain=0.97, fp=3e6, icell=0.8e-6, nr_vds=0.6, nr_x=-0.02, cg_vds=0.4, cg_x=-0.05)


@pytest.mark.parametrize("params,where", [(HPSUM_FIRST, (0, 0, 0)), (HPSUM_LAST, (3, 3, 7))],
                         ids=["worst-first", "worst-last"])
def test_hpsum_known_copy(params, where):
    # In worst-first the largest offset, the least HP DC and the least margin (MNR) lie at the
    # sweep's first bias; in worst-last at its last (the least margin in MPCG1).
    expected, found = hpsum_expected(params)
    assert found == where
    fig, out, rc = run_bench("blocks/hpsum_dc.sp", "hpsum_copy.sp", params)
    assert not failed(out, rc), out[-2000:]
    for name in ("xhp_vref_mv", "hp_dc_ua", "xhp_vref_worst_mv", "hp_dc_min_ua", "idd_ua"):
        assert fig[name] == pytest.approx(expected[name], rel=1e-4, abs=1e-3), name
    for name in ("rin_5k_kohm", "rin_2m_kohm", "gain_5k", "gain_2m"):
        assert fig[name] == pytest.approx(expected[name], rel=1e-3), name
    assert fig["replica_margin_mv"] == pytest.approx(expected["replica_margin_mv"], abs=0.05)
    # Gear integration overshoots the clamp's 100 ns edge by a fraction of a millivolt
    assert fig["xhp_min_clamp_mv"] == pytest.approx(expected["xhp_min_clamp_mv"], abs=1.0)


# ---- ota5_ac, ota3_ac: DC residues, gm, gain ratios, lags, Rout, margin, supply, power-down ----

OTA5_DEVICES = ["xmpa", "xmpac", "xmpb", "xmpbc", "xmpfda", "xmpfdac", "xmpfdb", "xmpfdbc",
                "xmpint", "xmpintc", "xmpfb", "xmpfbc", "xmphp", "xmphpc", "xmpbp", "xmpbpc", "xmt",
                "xmna", "xmnac", "xmnb", "xmnbc", "xmnint", "xmnintc", "xmnfb", "xmnfbc", "xmnhp",
                "xmnhpc", "xmnbp"]
OTA3_DEVICES = ["xmpa", "xmpac", "xmpfd", "xmpfdc", "xmplp", "xmplpc", "xmx", "xmpbc", "xmpfbc",
                "xmphpc", "xmpd1", "xmpf1", "xmph1", "xmt", "xmxs", "xmnac", "xmnfbc", "xmnhpc",
                "xmnd1", "xmnf1", "xmnh1"]
OTA_VREF = 1.5  # the benches' VREF, where O_INT and O_FB are held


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


OTA5_A = dict(gm_int=10.7e-6, gm_fb=-17.7e-6, gm_hp=-17.8e-6, gm_bp=10.9e-6, tau_int=2e-8,
              tau_fb=4e-8, tau_hp=5e-8, tau_bp=1e-8, dc_int=7.5e-9, dc_fb=-167e-9, dc_hp=-160e-9,
              dc_bp=2.0e-6, rout=1e9, r_switch=5.5e3, ion=17.7e-6, ioff=30e-12, sat_device=1,
              sat_low=0.35)
OTA5_B = dict(gm_int=9.2e-6, gm_fb=-15.1e-6, gm_hp=-14.9e-6, gm_bp=9.3e-6, tau_int=6e-8,
              tau_fb=2.5e-8, tau_hp=1.5e-8, tau_bp=3e-8, dc_int=-2.2e-9, dc_fb=-150e-9,
              dc_hp=-170e-9, dc_bp=2.1e-6, rout=1.5e9, r_switch=7.5e3, ion=19.1e-6, ioff=160e-12,
              sat_device=28, sat_low=0.4)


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
    for out_name in ("int", "fb", "hp"):
        assert fig[f"dc_{out_name}_na"] == pytest.approx(params[f"dc_{out_name}"] * 1e9, rel=1e-4)
    assert fig["dc_bp_ua"] == pytest.approx(params["dc_bp"] * 1e6, rel=1e-4)
    gm = {name: ota_gm(params, name) for name in ("int", "fb", "hp", "bp")}
    for name, value in gm.items():
        assert fig[f"gm_{name}_us"] == pytest.approx(value, rel=1e-4)
        assert fig[f"lag_{name}_deg"] == pytest.approx(ota_lag(params, name), abs=1e-3)
    assert fig["b11"] == pytest.approx(-gm["fb"] / gm["int"], rel=1e-4)
    assert fig["b14"] == pytest.approx(-gm["hp"] / gm["int"], rel=1e-4)
    assert fig["b13"] == pytest.approx(gm["bp"] / gm["int"], rel=1e-4)
    assert fig["b14_b11_pct"] == pytest.approx((gm["hp"] / gm["fb"] - 1) * 100, abs=1e-3)
    check_ota_supply_and_margin(fig, out, params, "int", OTA5_DEVICES)


OTA3_A = dict(gm_fb=-12.3e-6, gm_lp=12.4e-6, gm_hp=-12.2e-6, tau_fb=3e-8, tau_lp=6e-9, tau_hp=4e-8,
              dc_fb=-5e-9, dc_lp=3.9e-6, dc_hp=-6e-9, rout=2.2e9, r_switch=5.5e3, ion=25.4e-6,
              ioff=90e-12, vcn_level=1.9, vcp_level=1.6, sat_device=1, sat_low=0.4)
OTA3_B = dict(gm_fb=-10.4e-6, gm_lp=10.2e-6, gm_hp=-10.5e-6, tau_fb=5e-8, tau_lp=1.5e-8,
              tau_hp=2e-8, dc_fb=4e-9, dc_lp=4.1e-6, dc_hp=-9e-9, rout=1.4e9, r_switch=8e3,
              ion=26.7e-6, ioff=250e-12, vcn_level=1.52, vcp_level=1.66, sat_device=21,
              sat_low=0.45)


@pytest.mark.parametrize("params", [OTA3_A, OTA3_B], ids=["least-first", "least-last"])
def test_ota3_known_outputs(params):
    fig, out, rc = run_bench("blocks/ota3_ac.sp", "ota3_vccs.sp", params)
    assert not failed(out, rc), out[-2000:]
    for out_name in ("fb", "hp"):
        assert fig[f"dc_{out_name}_na"] == pytest.approx(params[f"dc_{out_name}"] * 1e9, rel=1e-4)
    assert fig["dc_lp_ua"] == pytest.approx(params["dc_lp"] * 1e6, rel=1e-4)
    assert fig["vcn_v"] == pytest.approx(params["vcn_level"], rel=1e-5)
    assert fig["vcp_v"] == pytest.approx(params["vcp_level"], rel=1e-5)
    gm = {name: ota_gm(params, name) for name in ("fb", "hp", "lp")}
    for name, value in gm.items():
        assert fig[f"gm_{name}_us"] == pytest.approx(value, rel=1e-4)
        assert fig[f"lag_{name}_deg"] == pytest.approx(ota_lag(params, name), abs=1e-3)
    assert fig["b23_b21_pct"] == pytest.approx((gm["hp"] / gm["fb"] - 1) * 100, abs=1e-3)
    assert fig["b22"] == pytest.approx(-gm["lp"] / gm["fb"], rel=1e-4)
    check_ota_supply_and_margin(fig, out, params, "fb", OTA3_DEVICES)


# ---- every block bench: a stand-in without a port, a device or a node that the bench reads ----

MISSING_OUTPUT = [
    ("blocks/split_dc.sp", "split_copies.sp", "PDB LBA LBB", "PDB LBA", SPLIT_FIRST),
    ("blocks/hpsum_dc.sp", "hpsum_copy.sp", "VSS XHP HP VREF", "VSS XHP VREF", HPSUM_FIRST),
    ("blocks/ota5_ac.sp", "ota5_vccs.sp", "O_BP O_HP IB", "O_BP IB", OTA5_A),
    ("blocks/ota3_ac.sp", "ota3_vccs.sp", "O_FB O_LP O_HP", "O_FB O_HP", OTA3_A),
]


@pytest.mark.parametrize("bench, case, old, new, params", MISSING_OUTPUT,
                         ids=["split without LBB", "hpsum without HP", "ota5 without O_HP",
                              "ota3 without O_LP"])
def test_missing_output_fails(bench, case, old, new, params):
    # the bench's instance no longer fits, and nothing may be printed
    fig, out, rc = run_edited(bench, case, old, new, params)
    assert failed(out, rc)
    assert not fig


MISSING_READ = [
    ("blocks/split_dc.sp", "split_copies.sp", "xmnl2 d32", "xmnlx d32", SPLIT_FIRST, "xmnl2"),
    ("blocks/hpsum_dc.sp", "hpsum_copy.sp", "xmpcg1 dcg", "xmpcgx dcg", HPSUM_FIRST, "xmpcg1"),
    ("blocks/ota5_ac.sp", "ota5_vccs.sp", "xmnbp d28", "xmnbx d28", OTA5_A, "xmnbp"),
    ("blocks/ota3_ac.sp", "ota3_vccs.sp", "vcp_hold vcpa", "vcp_hold vcpx", OTA3_A, "vcpa"),
]


@pytest.mark.parametrize("bench, case, old, new, params, missing", MISSING_READ,
                         ids=["split without XMNL2", "hpsum without MPCG1", "ota5 without XMNBP",
                              "ota3 without node VCPA"])
def test_missing_device_or_node_fails(bench, case, old, new, params, missing):
    # a device (the last that a margin reads) or a node that the bench reads is gone: the run
    # must fail and name it
    fig, out, rc = run_edited(bench, case, old, new, params)
    assert failed(out, rc)
    assert missing in out.lower()
