"""Short tests of the measurements that the whole-circuit benches make in ngspice.

Each test runs a bench deck with its fixture (the IP and its loads) replaced by a test circuit from
tests/cases/ whose answer is known, and checks the figures that the bench prints. The bench's own
measurement lines are run unchanged: only the bench's `.include` lines (its fixture) and the elements
that the test circuit defines again are dropped.
"""
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
KT = 1.380649e-23 * 300.15  # ngspice's default temperature, 27 C
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"  # no kit, no test
# ngspice set-up for cases that use the kit's MOS models (the wake case): its OSDI devices and
# the folder of its model libraries.
SPICEINIT = "set num_threads=1\n" + "".join(
    f"osdi '{KIT / 'osdi' / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
) + f"setcs sourcepath = ( $sourcepath {KIT / 'models'} )\n"


def element_names(text):
    names = set()
    for line in text.splitlines():
        s = line.strip()
        if s and s[0] not in "*.+":
            names.add(s.split()[0].lower())
    return names


def run_bench(bench, case, params=None, vdd=3.3, keep=None):
    """Run BENCH's deck around CASE; return (figures, ngspice output, return code).

    With KEEP (a set of element names), only those of the bench's elements are kept: the bench's
    circuit is replaced whole, and its measurement runs through those elements."""
    deck = (BENCHES / bench).read_text()
    circuit = (CASES / case).read_text()
    redefined = element_names(circuit)
    lines = deck.splitlines()
    kept = [lines[0]]
    in_control = False
    for line in lines[1:]:
        s = line.strip()
        low = s.lower()
        in_control = in_control or low.startswith(".control")
        element = not in_control and s and s[0] not in "*.+"
        if low.startswith(".include"):
            continue
        if element and low.split()[0] in redefined:
            continue
        if element and keep is not None and low.split()[0] not in keep:
            continue
        in_control = in_control and not low.startswith(".endc")
        kept.append(line)
    params = dict(params or {})
    params.setdefault("vdd", vdd)
    header = [".param " + " ".join(f"{k}={v}" for k, v in params.items())]
    body = kept[:1] + header + circuit.splitlines() + kept[1:]
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "test.sp"
        path.write_text("\n".join(body) + "\n")
        (Path(tmp) / ".spiceinit").write_text(SPICEINIT)
        proc = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp, capture_output=True,
                              text=True, timeout=300, env=dict(os.environ, HOME=tmp))
    out = proc.stdout + proc.stderr
    figures = {}
    for line in out.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, out, proc.returncode


def run_edited(bench, case, old, new, params, keep=None):
    """Run a bench on a copy of a test circuit with one piece of text replaced."""
    circuit = (CASES / case).read_text()
    assert old in circuit
    with tempfile.TemporaryDirectory() as tmp:
        edited = Path(tmp) / ("edited_" + case)
        edited.write_text(circuit.replace(old, new))
        return run_bench(bench, os.path.relpath(edited, CASES), params, keep=keep)


def check_biquad(fig, f0, q, kbp, x2off):
    """The figures that the ac and core_ac benches share, against the known biquad."""
    bp5, _, lp5 = biquad(5e3, f0, q, kbp)
    assert fig["bp_f0_khz"] == pytest.approx(f0 / 1e3, rel=2e-3)
    assert fig["bp_q"] == pytest.approx(q, rel=1e-2)
    assert fig["bp_peak_db"] == pytest.approx(20 * math.log10(kbp), abs=0.02)
    assert fig["bp_5k_db"] == pytest.approx(20 * math.log10(abs(bp5)), abs=0.02)
    assert fig["lp_5k_db"] == pytest.approx(20 * math.log10(abs(lp5)), abs=0.01)
    assert fig["x2_offset_mv"] == pytest.approx(x2off * 1e3, abs=0.01)


def failed(out, rc):
    return rc != 0 or "error" in out.lower()


# ---- ac: f0, Q, peak, BP and HP at 5 kHz, HP at 2 MHz, LP at 5 kHz, X2 offset ----

def biquad(f, f0, q, kbp):
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0
    d = s * s + s * w0 / q + w0 * w0
    bp, lp = s * w0 / q / d, w0 * w0 / d
    return kbp * bp, 1 - bp - lp, lp


@pytest.mark.parametrize("f0,q,kbp,x2off", [(500e3, 2.0, 1.0, 0.012), (380e3, 4.0, 2.0, -0.007)])
def test_ac_known_biquad(f0, q, kbp, x2off):
    fig, out, rc = run_bench("ac.sp", "ac_biquad.sp", dict(f0=f0, q=q, kbp=kbp, x2off=x2off))
    assert not failed(out, rc), out[-2000:]
    check_biquad(fig, f0, q, kbp, x2off)
    _, hp5, _ = biquad(5e3, f0, q, kbp)
    _, hp2m, _ = biquad(2e6, f0, q, kbp)
    assert fig["hp_5k_db"] == pytest.approx(20 * math.log10(abs(hp5)), abs=0.05)
    assert fig["hp_2m_db"] == pytest.approx(20 * math.log10(abs(hp2m)), abs=0.02)


def test_ac_missing_output_fails():
    # The HP reading source is gone: the measurement must not print an HP figure.
    fig, out, rc = run_edited("ac.sp", "ac_biquad.sp", "vihp hpn 0 0", "rhpx hpn 0 1",
                              dict(f0=5e5, q=2, kbp=1, x2off=0))
    assert failed(out, rc)
    assert "hp_5k_db" not in fig


def test_ac_no_peak_fails():
    # A BP output with no peak in the band (a flat copy of the input): no -3 dB crossing, so the
    # bandwidth measure fails and no Q is printed.
    fig, out, rc = run_edited("ac.sp", "ac_biquad.sp", "gbp 0 bpn x1 0 {kbp*gm}", "fbp 0 bpn vin 1",
                              dict(f0=5e5, q=2, kbp=1, x2off=0))
    assert failed(out, rc)
    assert "bp_q" not in fig


# ---- core_ac: the same measurements on khn_core alone (X2 read as xdut.x2, VREF at the top) ----

def core_case(tmp, edit=lambda text: text):
    """The known biquad with its nodes named as the core bench reads them."""
    circuit = (CASES / "ac_biquad.sp").read_text()
    circuit = circuit.replace("xdut.xcore.x2", "xdut.x2").replace("xdut.vref", "vref")
    case = Path(tmp) / "core_biquad.sp"
    case.write_text(edit(circuit))
    return os.path.relpath(case, CASES)


@pytest.mark.parametrize("f0,q,kbp,x2off", [(500e3, 2.0, 1.0, 0.012), (380e3, 4.0, 2.0, -0.007)])
def test_core_ac_known_biquad(f0, q, kbp, x2off):
    with tempfile.TemporaryDirectory() as tmp:
        fig, out, rc = run_bench("core_ac.sp", core_case(tmp), dict(f0=f0, q=q, kbp=kbp, x2off=x2off),
                                 keep=set())
    assert not failed(out, rc), out[-2000:]
    check_biquad(fig, f0, q, kbp, x2off)


def test_core_ac_missing_bp_fails():
    # The BP reading source is gone: no BP figure may be printed.
    with tempfile.TemporaryDirectory() as tmp:
        case = core_case(tmp, lambda text: text.replace("vibp bpn 0 0", "rbpx bpn 0 1"))
        fig, out, rc = run_bench("core_ac.sp", case, dict(f0=5e5, q=2, kbp=1, x2off=0), keep=set())
    assert failed(out, rc)
    assert "bp_f0_khz" not in fig and "bp_5k_db" not in fig


# ---- datasheet trim: f0 at each of the eight codes ----

@pytest.mark.parametrize("f0,step", [(420e3, 0.05), (500e3, -0.04)])
def test_trim_f0_per_code(f0, step):
    # f0 rises (or falls) by step a code; a swapped bit or code number breaks the straight line
    fig, out, rc = run_bench("datasheet/trim.sp", "trim_biquad.sp", dict(f0=f0, q=2.0, step=step),
                             keep={"vdd"})
    assert not failed(out, rc), out[-2000:]
    for code in range(8):
        expect = f0 * (1 + step * code) / 1e3
        assert fig[f"f0_code{code}_khz"] == pytest.approx(expect, rel=2e-3), code


def test_trim_missing_source_fails():
    # A circuit without the TRIM0 source: the bench's alter fails and the run must say so.
    fig, out, rc = run_edited("datasheet/trim.sp", "trim_biquad.sp", "vtrim0 trim0 0 0", "rtrim0 trim0 0 1",
                              dict(f0=420e3, q=2.0, step=0.05), keep={"vdd"})
    assert failed(out, rc)


# ---- wake: the worse of two wakes, in both orders, against the enabled operating point ----

WAKE = dict(ta=5, tb=8, tc=2, tail=0, tau=200, vtail=0, vtau=1, ctail=0, ctau=1, stop=1000)


@pytest.mark.parametrize("ta,tb,tc", [(5, 8, 2), (8, 5, 2), (3, 0.5, 2), (3, 4, 9.5)])
def test_wake_worst_of_two(ta, tb, tc):
    # ta: I(VDD) in the first wake; tb: BP in the second; tc: the splitter's branch in both
    fig, out, rc = run_bench("wake.sp", "wake_steps.sp", dict(WAKE, ta=ta, tb=tb, tc=tc))
    assert not failed(out, rc), out[-2000:]
    assert fig["wake1_us"] == pytest.approx(max(ta, tc, 1), abs=0.05)
    assert fig["wake2_us"] == pytest.approx(max(tb, tc, 1), abs=0.05)
    assert fig["wake_us"] == pytest.approx(max(ta, tb, tc, 1), abs=0.05)
    assert fig["wake_dead"] == 0


def test_wake_slow_tail_fails():
    # A 3 % tail of I(VDD) with a 200 us time constant is 2.2 % off at the next edge, 60 us on,
    # but only 0.4 % off its mean over the last 10 us: against the operating point it never
    # settles, so each wake lasts to its next edge.
    fig, out, rc = run_bench("wake.sp", "wake_steps.sp", dict(WAKE, ta=1, tb=1, tc=1, tail=0.03))
    assert not failed(out, rc), out[-2000:]
    assert fig["wake1_us"] == pytest.approx(60, abs=0.05)
    assert fig["wake2_us"] == pytest.approx(60, abs=0.05)
    assert fig["wake_us"] > 20
    assert fig["wake_dead"] == 0


@pytest.mark.parametrize("quantity", ["current", "voltage", "c1b"])
def test_wake_exponential_settling(quantity):
    # An exponential tail crosses 1 % of its final value at tau*ln(tail/1 %): I(VDD) with 3 %
    # and 2 us settles 2.197 us after the edge, VREF with 5 % and 3 us at 4.828 us, C1B with 5 %
    # and 2 us at 3.219 us.
    if quantity == "current":
        params, expect = dict(WAKE, ta=1, tb=1, tc=1, tail=0.03, tau=2), 2 * math.log(3)
    elif quantity == "voltage":
        params, expect = dict(WAKE, ta=1, tb=1, tc=1, vtail=0.05, vtau=3), 3 * math.log(5)
    else:
        params, expect = dict(WAKE, ta=1, tb=1, tc=1, ctail=0.05, ctau=2), 2 * math.log(5)
    fig, out, rc = run_bench("wake.sp", "wake_steps.sp", params)
    assert not failed(out, rc), out[-2000:]
    assert fig["wake1_us"] == pytest.approx(expect, abs=0.02)
    assert fig["wake2_us"] == pytest.approx(expect, abs=0.02)
    assert fig["wake_us"] == pytest.approx(expect, abs=0.02)


def test_wake_dead_branch_fails():
    # The splitter's branch never turns on: its end value lies far from the enabled operating
    # point, which wake_dead counts.
    fig, out, rc = run_bench("wake.sp", "wake_steps.sp", dict(WAKE, tc=1000))
    assert not failed(out, rc), out[-2000:]
    assert fig["wake_dead"] == 1
    assert fig["wake_us"] == 999


def test_wake_short_run_fails():
    # The run stops at 100 us, in the EN-low gap: no wake figure may be printed.
    fig, out, rc = run_bench("wake.sp", "wake_steps.sp", dict(WAKE, stop=100))
    assert failed(out, rc)
    assert not {"wake_us", "wake1_us", "wake2_us"} & set(fig)
    assert "the run stopped" in out


@pytest.mark.parametrize("old,new", [("vibp nbp 0 0", "rbpx nbp 0 1"),
                                     ("vref 0", "vref_moved 0"), ("c1b 0", "c1b_moved 0")])
def test_wake_missing_quantity_fails(old, new):
    # The BP reading source, the VREF node or the C1B node is gone: no wake figure may be printed.
    fig, out, rc = run_edited("wake.sp", "wake_steps.sp", old, new, WAKE)
    assert failed(out, rc)
    assert not {"wake_us", "wake1_us", "wake2_us"} & set(fig)


# ---- supply: window averages, sign of the supply current ----

@pytest.mark.parametrize("ion,ioff", [(80e-6, 50e-9), (37e-6, 120e-9)])
def test_supply_windows(ion, ioff):
    fig, out, rc = run_bench("supply.sp", "supply_windows.sp", dict(ion=ion, ioff=ioff))
    assert not failed(out, rc), out[-2000:]
    assert fig["idd_on_ua"] == pytest.approx(ion * 1e6, rel=1e-3)
    assert fig["idd_off_na"] == pytest.approx(ioff * 1e9, rel=1e-3)


# ---- thd: harmonic sum against a known third harmonic, at the measured f0 ----

@pytest.mark.parametrize("f0,a1,a3", [(380e3, 1e-6, 1e-8), (620e3, 0.5e-6, 5e-8)])
def test_thd_known_harmonic_at_f0(f0, a1, a3):
    # The stand-in gives a1 and a3 only when driven at its own f0: driven at 494 kHz, h1 would
    # read 0.69*a1 (380 kHz) or 0.74*a1 (620 kHz).
    fig, out, rc = run_bench("thd.sp", "thd_tone.sp", dict(f0=f0, a1=a1, a3=a3, stop=1000))
    assert not failed(out, rc), out[-2000:]
    assert fig["thd_f0_khz"] == pytest.approx(f0 / 1e3, rel=2e-3)
    assert fig["bp_h1_ua"] == pytest.approx(a1 * 1e6, rel=1e-3)
    assert fig["bp_thd_db"] == pytest.approx(20 * math.log10(a3 / a1), abs=0.1)


THD_NAMES = {"thd_f0_khz", "bp_h1_ua", "bp_thd_db"}


def test_thd_missing_output_fails():
    # The BP reading source is gone: no figure may be printed.
    fig, out, rc = run_edited("thd.sp", "thd_tone.sp", "vibp nbp 0 0", "rbpx nbp 0 1",
                              dict(f0=380e3, a1=1e-6, a3=1e-8, stop=1000))
    assert failed(out, rc)
    assert not THD_NAMES & set(fig)


def test_thd_short_run_fails():
    # The run stops at 40 us, inside the Fourier window: no figure may be printed.
    fig, out, rc = run_bench("thd.sp", "thd_tone.sp", dict(f0=380e3, a1=1e-6, a3=1e-8, stop=40))
    assert failed(out, rc)
    assert not THD_NAMES & set(fig)
    assert "the run stopped" in out


# ---- ping: burst gain and ring-down ----

def expected_ring_db(tau):
    f = 500e3
    t_b = np.linspace(56e-6, 60e-6, 40001)[:-1]
    t_r = np.linspace(70e-6, 74e-6, 40001)[:-1]
    yb = np.sin(2 * np.pi * f * t_b)
    yr = np.sin(2 * np.pi * f * t_r) * np.exp(-(t_r - 60e-6) / tau)
    return 20 * np.log10(np.sqrt(np.mean(yr ** 2)) / np.sqrt(np.mean(yb ** 2)))


@pytest.mark.parametrize("amp,tau", [(0.5e-6, 2e-6), (2e-6, 4e-6)])
def test_ping_gain_and_ring(amp, tau):
    fig, out, rc = run_bench("ping.sp", "ping_burst.sp", dict(amp=amp, tau=tau))
    assert not failed(out, rc), out[-2000:]
    assert fig["bp_gain_db"] == pytest.approx(20 * math.log10(amp / 1e-6), abs=0.02)
    assert fig["ring_db"] == pytest.approx(expected_ring_db(tau), abs=0.3)


# ---- noise: a resistor's thermal noise current over 100 kHz to 2 MHz, the path's gain ----

@pytest.mark.parametrize("r,g,fp", [(1e6, 1.0, 500e3), (250e3, 0.25, 2e6)])
def test_noise_resistor(r, g, fp):
    fig, out, rc = run_bench("noise.sp", "noise_resistor.sp", dict(r=r, g=g, fp=fp))
    assert not failed(out, rc), out[-2000:]
    expected = math.sqrt(4 * KT / r * (2e6 - 100e3)) * 1e9
    assert fig["bp_noise_na"] == pytest.approx(expected, rel=0.02)
    gain = g / abs(1 + 1j * 500e3 / fp)
    assert fig["bp_gain_f0_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_noise_missing_output_fails():
    # The BP reading source is gone: the run must fail and print neither figure.
    fig, out, rc = run_edited("noise.sp", "noise_resistor.sp", "vibp nbp 0 0", "rbpx nbp 0 1",
                              dict(r=1e6, g=1.0, fp=500e3))
    assert failed(out, rc)
    assert not {"bp_noise_na", "bp_gain_f0_db"} & set(fig)


# ---- psrr: the worst BP and HP current per volt of supply ripple, and where ----

PSR_ZERO = {f"{name}_{out}": value for out in ("bp", "hp")
            for name, value in (("c", 0), ("g", 0), ("fp", 1e3), ("k", 0), ("fc", 1e6))}


def ripple_path(params, out, f):
    """|I(out)| per volt of ripple: a capacitor, a conductance through a pole, a band-pass."""
    p = {name: params[f"{name}_{out}"] for name in ("c", "g", "fp", "k", "fc")}
    band = 1 / (1 + 1j * (f / p["fc"] - p["fc"] / f))
    return np.abs(2j * np.pi * f * p["c"] + p["g"] / (1 + 1j * f / p["fp"]) + p["k"] * band)


@pytest.mark.parametrize("paths", [
    # BP worst at 2 MHz (10 fF), HP worst at 1 kHz (0.15 uS through a 10 kHz pole), and swapped
    dict(c_bp=10e-15, g_hp=0.15e-6, fp_hp=10e3),
    dict(c_hp=10e-15, g_bp=0.15e-6, fp_bp=10e3),
    # worsts inside the band: band-passes at 300 and 40 kHz over smaller edges
    dict(k_bp=0.08e-6, fc_bp=300e3, c_bp=2e-15, k_hp=0.3e-6, fc_hp=40e3, g_hp=0.05e-6, fp_hp=2e3),
])
def test_psrr_worst_ripple(paths):
    params = dict(PSR_ZERO, **paths)
    fig, out, rc = run_bench("psrr.sp", "psr_paths.sp", params)
    assert not failed(out, rc), out[-2000:]
    # ngspice 45 spreads the sweep's 331 points evenly on log f from end to end
    f = np.geomspace(1e3, 2e6, 331)
    for name in ("bp", "hp"):
        y = ripple_path(params, name, f)
        assert fig[f"psr_{name}_ua_v"] == pytest.approx(y.max() * 1e6, rel=1e-3), name
        assert fig[f"psr_{name}_khz"] == pytest.approx(f[y.argmax()] / 1e3, rel=1e-3), name


@pytest.mark.parametrize("old,new,lost", [("vibp nbp 0 0", "rbpx nbp 0 1", "psr_bp_ua_v"),
                                          ("vihp nhp 0 0", "rhpx nhp 0 1", "psr_hp_ua_v")])
def test_psrr_missing_output_fails(old, new, lost):
    # One reading source is gone: the run must fail and print no figure for it.
    params = dict(PSR_ZERO, c_bp=10e-15, c_hp=10e-15)
    fig, out, rc = run_edited("psrr.sp", "psr_paths.sp", old, new, params)
    assert failed(out, rc)
    assert lost not in fig


# ---- startup: least currents over three cases, against each current's nominal; VREF ----

START_NOMINAL = dict(na=2.0e-6, nb=2.2e-6, nc=1.9e-6, nd=2.4e-6, vnom=1.55)
START_FRACTIONS = {  # each current in cases 1, 2, 3 over its nominal; VREF likewise
    "a": (0.95, 1.0, 0.98), "b": (1.0, 0.99, 1.0), "c": (0.97, 1.0, 0.99), "d": (1.0, 0.98, 0.99),
    "g": (1.0, 0.999, 0.997)}


def startup_params(fractions, **extra):
    params = dict(START_NOMINAL, **dict(dict(stop_case=-1, stop_t=0), **extra))
    for key, values in fractions.items():
        for case, value in enumerate(values, 1):
            params[f"f{key}{case}" if key != "g" else f"g{case}"] = value
    return params


def startup_expected(fractions):
    """Per case: the least current (uA), the least ratio to its nominal, VREF (V)."""
    nominal = [START_NOMINAL[k] for k in ("na", "nb", "nc", "nd")]
    rows = {}
    for case in (1, 2, 3):
        ratios = [fractions[k][case - 1] for k in "abcd"]
        currents = [n * r for n, r in zip(nominal, ratios)]
        rows[case] = (min(currents) * 1e6, min(ratios), START_NOMINAL["vnom"] * fractions["g"][case - 1])
    return rows


# the least ratio and the least current in the first case and first output, then in the last
START_LAST = dict(START_FRACTIONS, a=(1.0, 1.0, 1.0), d=(1.0, 0.98, 0.9), g=(0.999, 0.999, 1.02))


@pytest.mark.parametrize("fractions", [START_FRACTIONS, START_LAST], ids=["least-first", "least-last"])
def test_startup_known_currents(fractions):
    print("startup on its stand-in", flush=True)
    fig, out, rc = run_bench("startup.sp", "startup_currents.sp", startup_params(fractions))
    assert not failed(out, rc), out[-2000:]
    rows = startup_expected(fractions)
    for case, (least, ratio, vref) in rows.items():
        assert fig[f"ibias_c{case}_ua"] == pytest.approx(least, abs=1e-4)
        assert fig[f"ibias_rel_c{case}"] == pytest.approx(ratio, abs=1e-5)
        assert fig[f"vref_c{case}_v"] == pytest.approx(vref, abs=1e-5)
    assert fig["ibias_min_ua"] == pytest.approx(min(r[0] for r in rows.values()), abs=1e-4)
    assert fig["ibias_min_rel"] == pytest.approx(min(r[1] for r in rows.values()), abs=1e-5)
    assert fig["ibias_nom_ua"] == pytest.approx(1.9, abs=1e-4)
    worst = max(abs(r[2] / START_NOMINAL["vnom"] - 1) * 100 for r in rows.values())
    assert fig["vref_err_pct"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("case", [1, 2, 3])
def test_startup_short_case_fails(case):
    # One case stops half way: its figures and the least of all read -1, VREF's error 999.
    print(f"startup with case {case} cut short", flush=True)
    stop = 0.5e-3 if case == 1 else 8e-6
    fig, out, rc = run_bench("startup.sp", "startup_currents.sp",
                             startup_params(START_FRACTIONS, stop_case=case, stop_t=stop))
    assert failed(out, rc)
    assert fig[f"ibias_c{case}_ua"] == -1 and fig[f"ibias_rel_c{case}"] == -1
    assert fig["ibias_min_ua"] == -1 and fig["ibias_min_rel"] == -1
    assert fig["vref_err_pct"] == 999


def test_startup_no_nominal_fails():
    # Without the enabled operating point no ratio or VREF figure may be printed.
    print("startup without its nominal operating point", flush=True)
    fig, out, rc = run_bench("startup.sp", "startup_currents.sp",
                             startup_params(START_FRACTIONS, stop_case=0, stop_t=0))
    assert failed(out, rc)
    assert not {"ibias_nom_ua", "ibias_min_rel", "vref_err_pct"} & set(fig)


# the bench's own sources and drives; its reading sources and instances come from the stand-in
START_BENCH = {"vdd", "rtie", "ven", "ren", "vtrim2", "rtrim2", "rtrim1", "rtrim0"}


@pytest.mark.parametrize("old,new", [("vi5 ni5 0 0", "ri5 ni5 0 1k"), ("VREF 0", "VREFX 0")],
                         ids=["no-IB5-reading", "no-VREF"])
def test_startup_missing_quantity_fails(old, new):
    # A current or VREF that cannot be read: every case reads -1, never a stale value.
    print(f"startup with {old!r} replaced", flush=True)
    fig, out, rc = run_edited("startup.sp", "startup_currents.sp", old, new, startup_params(START_FRACTIONS),
                              keep=START_BENCH)
    assert failed(out, rc)
    for case in (1, 2, 3):
        assert fig[f"ibias_c{case}_ua"] == -1
    assert fig["ibias_min_ua"] == -1
    assert fig.get("ibias_min_rel", -1) == -1


# ---- stb: phase margin and crossover of two known two-pole loops ----

STB_SOURCES = {"vinj", "iinj", "vinjs", "iinjs"}


def two_pole(a0, f2):
    f = np.logspace(3, 9, 200001)
    t = a0 / ((1 + 1j * f / 10e3) * (1 + 1j * f / f2))
    k = np.argmax(np.abs(t) < 1)
    return f[k] / 1e6, 180 + np.degrees(np.angle(t[k]))


def run_stb(a0, f2, a0s, f2s):
    return run_bench("stb.sp", "stb_loop.sp", dict(a0=a0, f2=f2, a0s=a0s, f2s=f2s), keep=STB_SOURCES)


@pytest.mark.parametrize("split,sense", [((100, 2e6), (300, 400e3)), ((300, 400e3), (100, 2e6))])
def test_stb_known_loops(split, sense):
    # Two different loops, in both places: each loop's figures come from its own ports.
    fig, out, rc = run_stb(*split, *sense)
    assert not failed(out, rc), out[-2000:]
    for loop, (a0, f2) in (("split", split), ("sense", sense)):
        ugf, pm = two_pole(a0, f2)
        assert fig[f"{loop}_t_1k"] == pytest.approx(a0 / abs(1 + 1j * 1e3 / 10e3), rel=1e-3)
        assert fig[f"{loop}_ugf_mhz"] == pytest.approx(ugf, rel=0.01)
        assert fig[f"{loop}_pm_deg"] == pytest.approx(pm, abs=0.5)
    assert fig["stb_in_mv"] == pytest.approx(200, abs=0.01)


@pytest.mark.parametrize("loop", ["split", "sense"])
def test_stb_no_crossing_fails_the_row(loop):
    # A loop gain below 1 everywhere has no crossover: the figure is -999, which fails the row.
    weak, good = (0.5, 2e6), (100, 2e6)
    fig, out, rc = run_stb(*(weak if loop == "split" else good), *(good if loop == "split" else weak))
    assert fig[f"{loop}_pm_deg"] == -999
    other = "sense" if loop == "split" else "split"
    assert fig[f"{other}_pm_deg"] > 0


@pytest.mark.parametrize("loop", ["split", "sense"])
def test_stb_positive_feedback_fails_the_row(loop):
    # The second stage's sign reversed: the loop gain is negative at low frequency, so the loop
    # feeds back positively and has no phase margin, whatever its phase at the crossover.
    bad, good = (-100, 2e6), (100, 2e6)
    fig, out, rc = run_stb(*(bad if loop == "split" else good), *(good if loop == "split" else bad))
    assert fig[f"{loop}_pm_deg"] == -999
    assert fig[f"{loop}_ugf_mhz"] == -999
