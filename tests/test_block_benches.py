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


# ---- split_dc: IN level, output DC, copy gains, input resistance, sweep worsts, power-down ----

# the bench's sweep: IB (uA) by output level (V), less the top bias at the two upper levels
SPLIT_GRID = [(ib, vo) for ib in (1.4, 2.0, 2.5, 2.9) for vo in (1.3, 1.5, 1.7, 1.85)
              if not (ib > 2.7 and vo > 1.6)]
SENSOR_R, SENSOR_C = 1e6, 2e-12


def split_in(params, x, y):
    """V(IN): the stand-in's level divided by rin and the sensor's 1 Mohm."""
    level = params["in_level"] + params["in_x"] * x + params["in_y"] * y
    return level * SENSOR_R / (SENSOR_R + params["rin"])


def split_gain(params, k, x, y, f):
    """|I(OUTk)/Isig|: the sensor's share of Isig into IN, times copy k's gain and pole."""
    a = params[f"a{k}"] * (1 + params[f"a{k}_x"] * x + params[f"a{k}_y"] * y)
    zs = 1 / (1 / SENSOR_R + 2j * math.pi * f * SENSOR_C)
    return abs(a * zs / (zs + params["rin"]) / (1 + 1j * f / params[f"f{k}"]))


def split_expected(params):
    expected = {}
    vin = split_in(params, 0, 0)
    leak = vin / SENSOR_R
    expected["in_mv"] = vin * 1e3
    for k in (1, 2):
        dc = params[f"a{k}"] * leak + params[f"residue{k}"]
        expected[f"out{k}_dc_na"] = dc * 1e9
        expected[f"out{k}_res_na"] = (dc - leak) * 1e9
        for f, name in ((5e3, "5k"), (500e3, "500k"), (2e6, "2m")):
            expected[f"a{k}_{name}"] = split_gain(params, k, 0, 0, f)
    expected["a1_2m_vs_5k_db"] = 20 * math.log10(expected["a1_2m"] / expected["a1_5k"])
    expected["split_mismatch_pct"] = (expected["a2_5k"] - expected["a1_5k"]) * 100
    expected["rin_kohm"] = params["rin"] / 1e3
    points = [(ib - 2.0, (vo - 1.5) / 0.1) for ib, vo in SPLIT_GRID]
    for f, name in ((5e3, "5k"), (500e3, "500k")):
        gains = [split_gain(params, k, x, y, f) for x, y in points for k in (1, 2)]
        expected[f"a_{name}_min"], expected[f"a_{name}_max"] = min(gains), max(gains)
    d = [split_gain(params, 2, x, y, 5e3) - split_gain(params, 1, x, y, 5e3) for x, y in points]
    worst = max(range(len(d)), key=lambda n: abs(d[n]))
    expected["mismatch_worst_pct"] = d[worst] * 100
    levels = [split_in(params, x, y) for x, y in points]
    expected["in_max_mv"] = max(levels) * 1e3
    # where the sweep's extremes lie: least and greatest gain at 5 kHz, worst mismatch, highest IN
    gains = [[split_gain(params, k, x, y, 5e3) for k in (1, 2)] for x, y in points]
    found = (min(range(len(points)), key=lambda n: min(gains[n])),
             max(range(len(points)), key=lambda n: max(gains[n])), worst, levels.index(max(levels)))
    # the selected devices' least Vds over the sweep, then Vds - Vdsat from the model
    sat_vds = min(params["sat_low"] + params["sat_x"] * x for x, _ in points)
    sink_vds = min(params["sink_low"] + params["sink_x"] * x for x, _ in points)
    kind = "p" if params["sat_device"] <= 9 else "n"
    sat_s, sink_s, p_s, n_s = vdss([(kind, sat_vds), ("n", sink_vds), ("p", 0.8), ("n", 0.8)])
    expected["sat_margin_mv"] = min(sat_vds - sat_s, 0.8 - p_s, 0.8 - n_s) * 1e3
    expected["sink_margin_mv"] = min(sink_vds - sink_s, 0.8 - n_s) * 1e3
    expected["idd_ua"] = params["ion"] * 1e6
    expected["idd_pd_na"] = params["ipd"] * 1e9
    expected["in_pd_mv"] = params["in_pd"] * SENSOR_R / (SENSOR_R + params["rin"]) * 1e3
    expected["out1_pd_mv"] = params["out1_pd"] * 1e3
    expected["out2_pd_mv"] = params["out2_pd"] * 1e3
    return expected, found


SPLIT_FIRST = dict(rin=5e3, in_level=0.2, in_x=-0.05, in_y=-0.004, a1=1.0, a1_x=0.01, a1_y=0.0005,
                   a2=1.004, a2_x=-0.01, a2_y=-0.0005, f1=3e6, f2=5e6, residue1=-3e-9,
                   residue2=4e-9, ion=15e-6, ipd=40e-12, in_pd=0.01, out1_pd=0.02, out2_pd=0.03,
                   sat_device=1, sat_low=0.4, sat_x=0.05, sink_device=1, sink_low=0.45,
                   sink_x=0.04)
SPLIT_LAST = dict(rin=7e3, in_level=0.25, in_x=0.05, in_y=0.004, a1=1.01, a1_x=0.01, a1_y=0.0005,
                  a2=0.995, a2_x=-0.02, a2_y=-0.001, f1=8e6, f2=2e6, residue1=5e-9, residue2=-2e-9,
                  ion=12e-6, ipd=300e-12, in_pd=0.05, out1_pd=0.11, out2_pd=0.07, sat_device=11,
                  sat_low=0.45, sat_x=-0.05, sink_device=3, sink_low=0.5, sink_x=-0.06)


@pytest.mark.parametrize("params,where", [(SPLIT_FIRST, 0), (SPLIT_LAST, len(SPLIT_GRID) - 1)],
                         ids=["worst-first", "worst-last"])
def test_split_known_copies(params, where):
    # In worst-first the sweep's least and greatest gain, worst mismatch and highest IN lie at its
    # first point and the least margins in the first device of each list; in worst-last at its
    # last point (where the skipped points at IB 2.9 uA would be worse still) and in the last
    # devices.
    expected, found = split_expected(params)
    assert found == (where,) * 4
    fig, out, rc = run_bench("blocks/split_dc.sp", "split_copies.sp", params)
    assert not failed(out, rc), out[-2000:]
    for name in ("in_mv", "out1_dc_na", "out2_dc_na", "out1_res_na", "out2_res_na", "in_max_mv",
                 "in_pd_mv", "out1_pd_mv", "out2_pd_mv", "idd_ua", "idd_pd_na", "rin_kohm"):
        assert fig[name] == pytest.approx(expected[name], rel=1e-4, abs=1e-3), name
    for name in ("a1_5k", "a2_5k", "a1_500k", "a2_500k", "a1_2m", "a2_2m", "a_5k_min", "a_5k_max",
                 "a_500k_min", "a_500k_max"):
        assert fig[name] == pytest.approx(expected[name], rel=2e-4), name
    assert fig["a1_2m_vs_5k_db"] == pytest.approx(expected["a1_2m_vs_5k_db"], abs=2e-3)
    assert fig["split_mismatch_pct"] == pytest.approx(expected["split_mismatch_pct"], abs=2e-3)
    assert fig["mismatch_worst_pct"] == pytest.approx(expected["mismatch_worst_pct"], abs=2e-3)
    assert fig["sat_margin_mv"] == pytest.approx(expected["sat_margin_mv"], abs=0.05)
    assert fig["sink_margin_mv"] == pytest.approx(expected["sink_margin_mv"], abs=0.05)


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
    ("blocks/split_dc.sp", "split_copies.sp", "IN OUT1 OUT2 IB", "IN OUT1 IB", SPLIT_FIRST),
    ("blocks/hpsum_dc.sp", "hpsum_copy.sp", "VSS XHP HP VREF", "VSS XHP VREF", HPSUM_FIRST),
    ("blocks/ota5_ac.sp", "ota5_vccs.sp", "O_FB O_BP IB", "O_FB IB", OTA5_A),
    ("blocks/ota3_ac.sp", "ota3_vccs.sp", "O_FB O_LP IB", "O_FB IB", OTA3_A),
]


@pytest.mark.parametrize("bench, case, old, new, params", MISSING_OUTPUT,
                         ids=["split without OUT2", "hpsum without HP", "ota5 without O_BP",
                              "ota3 without O_LP"])
def test_missing_output_fails(bench, case, old, new, params):
    # the bench's instance no longer fits, and nothing may be printed
    fig, out, rc = run_edited(bench, case, old, new, params)
    assert failed(out, rc)
    assert not fig


MISSING_READ = [
    ("blocks/split_dc.sp", "split_copies.sp", "xmo2c d11", "xmo2x d11", SPLIT_FIRST, "xmo2c"),
    ("blocks/hpsum_dc.sp", "hpsum_copy.sp", "xmpcg1 dcg", "xmpcgx dcg", HPSUM_FIRST, "xmpcg1"),
    ("blocks/ota5_ac.sp", "ota5_vccs.sp", "xmnbp d24", "xmnbx d24", OTA5_A, "xmnbp"),
    ("blocks/ota3_ac.sp", "ota3_vccs.sp", "vcp_hold vcpa", "vcp_hold vcpx", OTA3_A, "vcpa"),
]


@pytest.mark.parametrize("bench, case, old, new, params, missing", MISSING_READ,
                         ids=["split without XMO2C", "hpsum without MPCG1", "ota5 without XMNBP",
                              "ota3 without node VCPA"])
def test_missing_device_or_node_fails(bench, case, old, new, params, missing):
    # a device (the last that a margin reads) or a node that the bench reads is gone: the run
    # must fail and name it
    fig, out, rc = run_edited(bench, case, old, new, params)
    assert failed(out, rc)
    assert missing in out.lower()
