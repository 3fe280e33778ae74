#!/usr/bin/env python3
"""Tests of benches/measure.py on synthetic waveforms with known answers.

Each waveform is built here the way a stage bench writes it (wrdata, single scale, vector names):
CLK, P1E (falls 1 ns after CLK falls), P2E (high from 3 ns after CLK falls to 1 ns after CLK
rises), the pins, a residue that settles with a single time constant in phi2 and is reset to VCM
in phi1, and the decisions. The known answers are tight enough to catch a factor of 2, a swapped
edge or a swapped sign; the worst-of cases are tried with the unequal values in both orders; a
missing, garbled or incomplete input must fail.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as M  # noqa: E402

T = 200e-9
VDD = 1.8
VCM = 0.9
DT = 0.1e-9


def build(convs, t0=1e-6, tau=2e-9, i_supply=-0.5e-3, extra=None, vref=0.6):
    """convs: list of (vin, D, R) per conversion, conversion k sampling in cycle starting at
    t0 + k*T. Returns the waveform dict with the names that measure.load gives."""
    n = len(convs)
    tstop = t0 + n * T + 5e-9
    t = np.arange(0.0, tstop, DT)
    ph = np.mod(t, T)
    clk = np.where(ph < T / 2, VDD, 0.0)
    p1e = np.where((ph < T / 2 + 1e-9) & (ph >= 2e-9), VDD, 0.0)  # rises 2 ns after CLK rises
    p2e = np.where((ph >= T / 2 + 3e-9) | (ph < 1e-9), VDD, 0.0)
    p2e[t < T / 2] = 0.0
    vin = np.zeros_like(t)
    res = np.zeros_like(t)
    dp = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k, conv in enumerate(convs):
        v, d, r = conv[:3]
        tk = conv[3] if len(conv) > 3 else tau
        start = t0 + k * T
        m1 = (t >= start) & (t < start + T)
        vin[m1] = v
        t2 = start + T / 2 + 3e-9
        m2 = (t >= t2) & (t < start + T + 2e-9)
        res[m2] = r * (1.0 - np.exp(-(t[m2] - t2) / tk))
        md = (t >= start + T / 2 + 2e-9) & (t < start + T + 2e-9)
        dp[md] = VDD if d == 1 else 0.0
        dn[md] = VDD if d == -1 else 0.0
    w = {
        "time": t, "clk": clk, "xst.p1e": p1e, "p2e": p2e,
        "inp": VCM + vin / 2, "inn": VCM - vin / 2,
        "refp": np.full_like(t, VCM + vref / 2), "refn": np.full_like(t, VCM - vref / 2),
        "resp": VCM + res / 2, "resn": VCM - res / 2, "vcm": np.full_like(t, VCM),
        "dp": dp, "dn": dn, "i:vsup": np.full_like(t, i_supply),
    }
    if extra:
        w.update(extra(t))
    return w


def write(w, path, drop=None, garble=False):
    names = [k for k in w if k != drop]
    header = ["time"] + [f"v({k})" if not k.startswith("i:") else f"i({k[2:]})"
                         for k in names if k != "time"]
    cols = np.column_stack([w[k] for k in names])
    with open(path, "w") as f:
        f.write(" ".join(header) + "\n")
        for i, row in enumerate(cols):
            if garble and i == 50:
                f.write(" ".join(["1.0x"] * len(row)) + "\n")
            else:
                f.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *args],
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("=")
            out[k.strip()] = float(v)
    return out


class Primitives(unittest.TestCase):
    def test_crossings_edges(self):
        t = np.arange(0, 10.0, 1.0)
        v = np.array([0, 0, 2, 2, 0, 0, 2, 2, 0, 0], dtype=float)
        np.testing.assert_allclose(M.crossings(t, v, 1.0, "rise"), [1.5, 5.5])
        np.testing.assert_allclose(M.crossings(t, v, 1.0, "fall"), [3.5, 7.5])
        with self.assertRaises(M.MeasureError):
            M.crossings(t, v, 1.0, "up")


class Function(unittest.TestCase):
    def test_known_error_and_power(self):
        vins = [-0.5, -0.2, 0.0, 0.2, 0.5]
        convs = []
        for v in vins:
            d = 1 if v > 0.15 else (-1 if v < -0.15 else 0)
            convs.append((v, d, 2 * v - d * 0.6))
        v, d, r = convs[3]
        convs[3] = (v, d, r + 0.003)           # 3 mV error on one conversion
        w = build(convs)
        f, c, err = M.function_figures(w, VDD, VCM, 1.05e-6)
        self.assertAlmostEqual(f["residue_err_mv"], 3.0, delta=0.02)
        self.assertEqual(f["conversions"], 5)
        self.assertEqual(list(c["d"]), [-1, -1, 0, 1, 1])
        self.assertAlmostEqual(f["power_mw"], 0.9, delta=0.001)   # 0.5 mA at 1.8 V
        self.assertAlmostEqual(f["out_cm_mv"], 0.0, delta=1e-6)

    def test_sign_of_d_matters(self):
        # a residue made with the wrong sign of D must show a 1.2 V error
        w = build([(0.5, 1, 2 * 0.5 + 0.6), (0.0, 0, 0.0)])
        f, _, _ = M.function_figures(w, VDD, VCM, 1.05e-6)
        self.assertAlmostEqual(f["residue_err_mv"], 1200.0, delta=1.0)


def gain_convs(gm, gz, gp, kp, km, vref=0.6, plan=M.GAIN_PLAN, cubic=0.0):
    """Residues of a gain plan: one line for each D, of slope gm, gz or gp (R = gz v + cubic v^3
    for D = 0), with the steps kp Vref at +Vref/4 and km Vref at -Vref/4."""
    vt = vref / 4

    def zero(v):
        return gz * v + cubic * v ** 3

    out = []
    for label, v, d in plan:
        if d == 0:
            r = zero(v)
        elif d == 1:
            r = zero(vt) - kp * vref + gp * (v - vt)
        else:
            r = zero(-vt) + km * vref + gm * (v + vt)
        out.append((v, d, r))
    return out


class Gain(unittest.TestCase):
    def fig(self, plan=M.GAIN_PLAN, regions=M.GAIN_REGIONS, **kw):
        w = build(gain_convs(plan=plan, **kw))
        c = M.read_conversions(w, VDD, 1.05e-6)
        return M.gain_figures(c, plan, regions)

    def test_known_gain(self):
        g = self.fig(gm=2.002, gz=2.002, gp=2.002, kp=1.001, km=1.001)
        self.assertAlmostEqual(g["gain_err_pct"], 0.1, delta=1e-4)
        self.assertAlmostEqual(g["gain_dev_pct"], 0.1, delta=1e-4)
        self.assertAlmostEqual(g["refterm_pretrim_pct"], 0.0, delta=1e-4)
        self.assertAlmostEqual(g["vref_mv"], 600.0, delta=1e-6)

    def test_worst_region_both_orders(self):
        g = self.fig(gm=1.996, gz=2.0, gp=2.002, kp=1.0, km=1.0)
        self.assertAlmostEqual(g["gain_err_pct"], 0.2, delta=1e-4)
        self.assertAlmostEqual(g["gain_dev_pct"], -0.2, delta=1e-4)
        g = self.fig(gm=2.002, gz=2.0, gp=1.996, kp=1.0, km=1.0)
        self.assertAlmostEqual(g["gain_err_pct"], 0.2, delta=1e-4)
        self.assertAlmostEqual(g["gain_dev_pct"], -0.2, delta=1e-4)

    def test_refterm_signed_worst_both_orders(self):
        # K/(G/2) - 1 is +0.3 % at +Vt and -0.2 % at -Vt, then the other way round
        g = self.fig(gm=2.0, gz=2.0, gp=2.0, kp=1.003, km=0.998)
        self.assertAlmostEqual(g["refterm_pretrim_pct"], 0.3, delta=1e-4)
        g = self.fig(gm=2.0, gz=2.0, gp=2.0, kp=0.998, km=1.003)
        self.assertAlmostEqual(g["refterm_pretrim_pct"], 0.3, delta=1e-4)
        g = self.fig(gm=2.0, gz=2.0, gp=2.0, kp=0.997, km=1.002)
        self.assertAlmostEqual(g["refterm_pretrim_pct"], -0.3, delta=1e-4)

    def test_refterm_against_half_gain(self):
        # K equal to G/2 is no error even when G is off by 0.5 %
        g = self.fig(gm=2.01, gz=2.01, gp=2.01, kp=1.005, km=1.005)
        self.assertAlmostEqual(g["refterm_pretrim_pct"], 0.0, delta=1e-4)
        self.assertAlmostEqual(g["gain_err_pct"], 0.5, delta=1e-4)

    def test_plan_is_six_conversions(self):
        self.assertEqual(len(M.GAIN_PLAN), 6)
        self.assertEqual(len({label for label, _, _ in M.GAIN_PLAN}), 6)

    def test_region_ends(self):
        # a cubic D = 0 line: the end-point slope is gz + cubic x^2 over -x..+x, so +0.072 % over
        # +-0.15 V
        g = self.fig(gm=2.0, gz=2.0, gp=2.0, kp=1.0, km=1.0, cubic=0.064)
        self.assertAlmostEqual(g["gain_dev_pct"], 0.072, delta=1e-4)

    def test_plan_on_a_longer_record(self):
        convs = gain_convs(1.9984, 2.0, 2.0, 1.003, 1.0)
        w = build(convs + [(-0.1, -1, convs[1][2] + 1.9984 * 0.05), (0.25, 0, 0.5)])
        c = M.read_conversions(w, VDD, 1.05e-6)
        g = M.gain_figures(c, M.GAIN_PLAN, M.GAIN_REGIONS)
        self.assertAlmostEqual(g["gain_dev_pct"], -0.08, delta=1e-4)
        self.assertAlmostEqual(g["refterm_pretrim_pct"], 0.3, delta=1e-4)

    def test_short_record_fails(self):
        w = build(gain_convs(2.0, 2.0, 2.0, 1.0, 1.0)[:5])
        c = M.read_conversions(w, VDD, 1.05e-6)
        with self.assertRaises(M.MeasureError):
            M.gain_figures(c, M.GAIN_PLAN, M.GAIN_REGIONS)

    def test_regions_that_the_plan_lacks_fail(self):
        w = build(gain_convs(2.0, 2.0, 2.0, 1.0, 1.0))
        c = M.read_conversions(w, VDD, 1.05e-6)
        for regions in ({"m": ("m1", "m2"), "z": ("tm0", "tp0"), "p": ("tp1", "p2")},
                        {"m": ("m1", "tm1"), "p": ("tp1", "p2")}):
            with self.assertRaises(M.MeasureError):
                M.gain_figures(c, M.GAIN_PLAN, regions)

    def test_wrong_forced_decision_fails(self):
        # D = -1 read as 0 on m1, and D = 0 read as +1 on tm0
        for k, wrong in ((0, 0), (2, 1)):
            convs = gain_convs(2.0, 2.0, 2.0, 1.0, 1.0)
            v, d, r = convs[k]
            self.assertNotEqual(d, wrong)
            convs[k] = (v, wrong, r)
            c = M.read_conversions(build(convs), VDD, 1.05e-6)
            with self.assertRaises(M.MeasureError):
                M.gain_figures(c, M.GAIN_PLAN, M.GAIN_REGIONS)


def cal_null_convs(k_cal=1.001, k_plus=1.001, k_minus=1.001, g=2.0, g_cal=None, vref=0.6):
    """Residues of the cal_null plan: the pairs see K = k_cal (half a step, 0.025 %, lower in the
    third) and the chord G_cal; the transitions see k_plus, k_minus and the D = 0 slope g."""
    g_cal = g if g_cal is None else g_cal
    out = []
    for label, v, d in M.CAL_NULL_PLAN:
        k = k_cal * (1.0 - 0.00025 * (label in ("a2", "b2")))
        if label.startswith("a"):
            r = k * vref
        elif label.startswith("b"):
            r = (g_cal - k) * vref
        elif label in ("tp0", "tm0"):
            r = g * v
        elif label == "tp1":
            r = g * v - k_plus * vref
        else:
            r = g * v + k_minus * vref
        out.append((v, d, r))
    return out


def preamp(gain=200.0, offset=0.0, clamp=0.8):
    """Preamp outputs for the cal_null plan: gain x (R_B - R_A - offset), clamped, at each B."""
    def extra(t):
        out = np.zeros_like(t)
        convs = extra.convs
        for k, (label, _, _) in enumerate(M.CAL_NULL_PLAN):
            if label.startswith("b"):
                d = convs[k][2] - convs[k - 1][2]
                start = 1e-6 + k * T
                m = (t >= start + T / 2) & (t < start + T + 2e-9)
                out[m] = float(np.clip(gain * (d - offset), -clamp, clamp))
        return {"xst.pvop": VCM + out / 2, "xst.pvon": VCM - out / 2}
    return extra


class CalNull(unittest.TestCase):
    def fig(self, convs, **kw):
        extra = preamp(**kw)
        extra.convs = convs
        w = build(convs, extra=extra)
        c = M.read_conversions(w, VDD, 1.05e-6)
        return M.cal_null_figures(c, w, M.CAL_NULL_PLAN)[0]

    def test_known_null_and_terms(self):
        # K 0.1 % high against G 0.1 % low: the null is +0.2 %, the calibration sees the same
        f = self.fig(cal_null_convs(k_cal=1.001, k_plus=1.001, k_minus=1.001, g=1.998))
        self.assertAlmostEqual(f["gain_dev_pct"], -0.1, delta=1e-4)
        self.assertAlmostEqual(f["k_err_pct"], 0.1, delta=1e-4)
        self.assertAlmostEqual(f["null_pct"], 0.2002, delta=1e-3)
        self.assertAlmostEqual(f["cal_null_pct"], 0.2002, delta=1e-3)
        self.assertAlmostEqual(f["static_pct"], 0.0, delta=1e-4)
        self.assertAlmostEqual(f["half_step_pct"], -0.025, delta=1e-4)

    def test_static_term_sign(self):
        # the chord that the calibration sees 0.04 % lower than the D = 0 slope: its null is
        # 0.04 % higher than the figure's, so it leaves the figure 0.04 % low
        f = self.fig(cal_null_convs(g=2.0, g_cal=1.9992))
        self.assertAlmostEqual(f["static_pct"], 0.04, delta=1e-3)
        f = self.fig(cal_null_convs(g=2.0, g_cal=2.0008))
        self.assertAlmostEqual(f["static_pct"], -0.04, delta=1e-3)

    def test_preamp_null(self):
        # a preamp offset of 0.12 mV at its input is 0.01 % of K (2 Vref K is 1.2 V)
        f = self.fig(cal_null_convs(k_cal=1.0), offset=0.12e-3)
        self.assertAlmostEqual(f["cal_null_pct"], 0.0, delta=1e-4)
        self.assertAlmostEqual(f["pre_null_pct"], 0.01, delta=2e-4)
        f = self.fig(cal_null_convs(k_cal=1.0), offset=-0.12e-3)
        self.assertAlmostEqual(f["pre_null_pct"], -0.01, delta=2e-4)

    def test_saturated_preamp_gives_no_null(self):
        f = self.fig(cal_null_convs(k_cal=1.01), gain=300.0)
        self.assertNotIn("pre_null_pct", f)

    def test_missing_preamp_output_fails(self):
        convs = cal_null_convs()
        extra = preamp()
        extra.convs = convs
        path = os.path.join(tempfile.mkdtemp(), "n.dat")
        write(build(convs, extra=extra), path, drop="xst.pvon")
        r = run_cli("cal_null", path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("missing vectors", r.stderr)

    def test_cli(self):
        convs = cal_null_convs(k_cal=1.0005, k_plus=1.0005, k_minus=1.0003)
        extra = preamp()
        extra.convs = convs
        path = os.path.join(tempfile.mkdtemp(), "n.dat")
        write(build(convs, extra=extra), path)
        r = run_cli("cal_null", path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertEqual(r.returncode, 0, r.stderr)
        f = figures(r.stdout)
        self.assertAlmostEqual(f["k_err_pct"], 0.05, delta=1e-4)
        self.assertAlmostEqual(f["static_pct"], 0.0, delta=1e-4)


def trim_range_convs(k, g=2.0, vref=0.6):
    """The trim_range bench's conversions: per code of M.TRIM_CODES, with the reference term k[code]
    (as K, 1 at the ideal), shorted input at D = -1 and +1, then the reference input at D = +1."""
    out = []
    for code in M.TRIM_CODES:
        kv = k[code] * vref
        out += [(0.0, -1, kv), (0.0, 1, -kv), (0.0, 1, g * vref - kv)]
    return out


class TrimRange(unittest.TestCase):
    def fig(self, k, g=2.0):
        c = M.read_conversions(build(trim_range_convs(k, g)), VDD, 1.05e-6)
        return M.trim_range_figures(c, M.TRIM_RANGE_PLAN, M.TRIM_CODES)

    def test_known_range_and_step(self):
        # K at code 16 0.05 % above half of G = 1.998; +0.7 % at code 31, -0.8 % at code 0
        k = {16: 0.9995, 31: 0.9995 * 1.007, 0: 0.9995 * 0.992}
        f = self.fig(k, g=1.998)
        self.assertAlmostEqual(f["refterm_c16_pct"], 0.05, delta=1e-4)
        self.assertAlmostEqual(f["c31_pct"], 0.70035, delta=1e-4)
        self.assertAlmostEqual(f["c0_pct"], -0.8004, delta=1e-4)
        self.assertAlmostEqual(f["step_pct"], (0.70035 + 0.8004) / 31, delta=1e-5)

    def test_ends_swapped_change_sign(self):
        # a trim wired the wrong way round: code 31 lowers K, code 0 raises it
        f = self.fig({16: 1.0, 31: 0.992, 0: 1.0075})
        self.assertAlmostEqual(f["c31_pct"], -0.8, delta=1e-4)
        self.assertAlmostEqual(f["c0_pct"], 0.75, delta=1e-4)
        self.assertLess(f["step_pct"], 0)

    def test_against_half_the_gain(self):
        # the same K against a gain 1 % low reads 1 % higher at every code, the range unchanged
        k = {16: 1.0, 31: 1.0075, 0: 0.992}
        a, b = self.fig(k, g=2.0), self.fig(k, g=1.98)
        self.assertAlmostEqual(b["refterm_c16_pct"] - a["refterm_c16_pct"], 1.0101, delta=1e-3)
        self.assertAlmostEqual(b["c31_pct"], a["c31_pct"] * 1.0101, delta=1e-4)

    def test_wrong_forced_decision_fails(self):
        convs = trim_range_convs({16: 1.0, 31: 1.0075, 0: 0.992})
        convs[4] = (0.0, -1, convs[4][2])
        c = M.read_conversions(build(convs), VDD, 1.05e-6)
        with self.assertRaisesRegex(M.MeasureError, "forced"):
            M.trim_range_figures(c, M.TRIM_RANGE_PLAN, M.TRIM_CODES)

    def test_no_gain_fails(self):
        convs = trim_range_convs({16: 1.0, 31: 1.0075, 0: 0.992})
        convs[2] = (0.0, 1, convs[1][2])
        c = M.read_conversions(build(convs), VDD, 1.05e-6)
        with self.assertRaisesRegex(M.MeasureError, "positive"):
            M.trim_range_figures(c, M.TRIM_RANGE_PLAN, M.TRIM_CODES)

    def test_cli_and_short_or_garbled_record(self):
        path = os.path.join(tempfile.mkdtemp(), "t.dat")
        convs = trim_range_convs({16: 1.0, 31: 1.0075, 0: 0.992})
        write(build(convs), path)
        r = run_cli("trim_range", path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertEqual(r.returncode, 0, r.stderr)
        f = figures(r.stdout)
        self.assertAlmostEqual(f["c31_pct"], 0.75, delta=1e-4)
        self.assertAlmostEqual(f["c0_pct"], -0.8, delta=1e-4)
        write(build(convs[:8]), path)
        r = run_cli("trim_range", path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("c31_pct", r.stdout)
        write(build(convs), path, garble=True)
        r = run_cli("trim_range", path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("unparsed", r.stderr)


class Settle(unittest.TestCase):
    def test_single_pole(self):
        # residue starts 3 ns after CLK falls with tau = 5 ns: error at 40 ns is exp(-37/5)
        w = build([(0.6, 1, 0.6), (-0.6, -1, -0.6)], tau=5e-9)
        f = M.settle_figures(w, VDD, 1.05e-6, 40e-9)
        expect = math.exp(-37.0 / 5.0) / (1 - math.exp(-95.0 / 5.0)) * 100.0
        self.assertAlmostEqual(f["settle_err_pct"], expect, delta=0.002)
        self.assertEqual(f["steps"], 2)

    def test_worst_of_two_both_orders(self):
        slow, fast = 6e-9, 3e-9
        for taus in ((slow, fast), (fast, slow)):
            w = build([(0.6, 1, 0.6, taus[0]), (-0.6, -1, -0.6, taus[1])])
            f = M.settle_figures(w, VDD, 1.05e-6, 40e-9)
            self.assertAlmostEqual(f["settle_err_pct"], math.exp(-37.0 / 6.0) * 100.0, delta=0.01)


class Cli(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "w.dat")

    def tearDown(self):
        self.dir.cleanup()

    def test_cli_function(self):
        w = build([(0.2, 1, 2 * 0.2 - 0.6 + 0.001), (-0.05, 0, -0.1)])
        write(w, self.path)
        r = run_cli("function", self.path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertEqual(r.returncode, 0, r.stderr)
        f = figures(r.stdout)
        self.assertAlmostEqual(f["residue_err_mv"], 1.0, delta=0.02)

    def test_cli_gain(self):
        write(build(gain_convs(2.0, 2.003, 2.0, 1.0015, 1.0015)), self.path)
        r = run_cli("gain", self.path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertEqual(r.returncode, 0, r.stderr)
        f = figures(r.stdout)
        self.assertAlmostEqual(f["gain_dev_pct"], 0.15, delta=1e-4)
        self.assertAlmostEqual(f["refterm_pretrim_pct"], 0.0, delta=1e-4)
        write(build(gain_convs(2.0, 2.003, 2.0, 1.0015, 1.0015)[:5]), self.path)
        r = run_cli("gain", self.path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("gain_err_pct", r.stdout)

    def test_missing_file(self):
        r = run_cli("function", self.path, "--vdd", "1.8", "--from", "1e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("residue_err_mv", r.stdout)

    def test_garbled_line(self):
        write(build([(0.2, 1, -0.2)]), self.path, garble=True)
        r = run_cli("function", self.path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("unparsed", r.stderr)

    def test_time_printed_alike_keeps_the_later_point(self):
        with open(self.path, "w") as f:
            f.write("time v(a)\n")
            for k in range(12):
                f.write(f"{k * 1e-9:.8e} {float(k):.8e}\n")
            f.write(f"{11e-9:.8e} {99.0:.8e}\n")
            f.write(f"{12e-9:.8e} {12.0:.8e}\n")
        w = M.load(self.path, ["a"])
        self.assertEqual(len(w["time"]), 13)
        self.assertEqual(w["a"][11], 99.0)

    def test_time_going_back_fails(self):
        with open(self.path, "w") as f:
            f.write("time v(a)\n")
            for k in range(12):
                f.write(f"{k * 1e-9:.8e} {float(k):.8e}\n")
            f.write(f"{5e-9:.8e} {5.0:.8e}\n")
        with self.assertRaisesRegex(M.MeasureError, "not increasing"):
            M.load(self.path, ["a"])

    def test_missing_vector(self):
        write(build([(0.2, 1, -0.2)]), self.path, drop="dn")
        r = run_cli("function", self.path, "--vdd", "1.8", "--from", "1.05e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("missing vectors", r.stderr)

    def test_no_conversion_after_from(self):
        write(build([(0.2, 1, -0.2)]), self.path)
        r = run_cli("function", self.path, "--vdd", "1.8", "--from", "5e-6")
        self.assertNotEqual(r.returncode, 0)

    def cal_file(self, name, kp=1.0, km=1.0, g=2.0, code=22, sat=0, t_rst=0.25e-6, vref=0.6):
        """A calibration run: reset released at t_rst, done at 7.1 us, then the cal plan with
        reference terms kp (at +Vt) and km (at -Vt), as K Vref, and the D = 0 slope g."""
        def extra(t):
            e = {"rst_n": np.where(t > t_rst, VDD, 0.0), "done": np.where(t > 7.1e-6, VDD, 0.0),
                 "sat": np.full_like(t, VDD * sat)}
            for b in range(5):
                e[f"t{b}"] = np.full_like(t, VDD * ((code >> b) & 1))
            return e
        convs = []
        for label, v, d in M.CAL_PLAN:
            k = kp if v > 0 else km
            convs.append((v, d, g * v - d * vref * k))
        path = os.path.join(self.dir.name, name)
        write(build(convs, t0=7.2e-6, extra=extra, vref=vref), path)
        return path

    def cal(self, *paths):
        return run_cli("cal", *paths, "--vdd", "1.8", "--from", "7.25e-6")

    def test_cal_code_and_cycles(self):
        # reset released at 0.25 us, done at 7.1 us: 34.25 cycles; code 0b10110 = 22
        r = self.cal(self.cal_file("a.dat", kp=1.0015))
        self.assertEqual(r.returncode, 0, r.stderr)
        f = figures(r.stdout)
        self.assertAlmostEqual(f["cal_cycles"], 34.25, delta=0.01)
        self.assertEqual(f["cal_code"], 22)
        self.assertEqual(f["cal_sat"], 0)
        self.assertAlmostEqual(f["refterm_err_pct"], 0.15, delta=1e-3)
        self.assertAlmostEqual(f["vref_mv"], 600.0, delta=1e-3)

    def test_cal_against_half_gain(self):
        # K = G/2 with G 0.4 % low is no error; the same K against G = 2 would read -0.2 %
        r = self.cal(self.cal_file("a.dat", kp=0.998, km=0.998, g=1.996))
        f = figures(r.stdout)
        self.assertAlmostEqual(f["refterm_err_pct"], 0.0, delta=1e-3)
        r = self.cal(self.cal_file("b.dat", kp=0.998, km=0.998, g=2.0))
        f = figures(r.stdout)
        self.assertAlmostEqual(f["refterm_err_pct"], 0.2, delta=1e-3)

    def test_cal_worst_of_two_runs_both_orders(self):
        # run a: -0.08 % at -Vt, code 9, 34.25 cycles; run b: +0.05 % at +Vt, code 23, sat, 34.75 cycles
        a = self.cal_file("a.dat", km=0.9992, code=9)
        b = self.cal_file("b.dat", kp=1.0005, code=23, sat=1, t_rst=0.15e-6)
        for order in ((a, b), (b, a)):
            r = self.cal(*order)
            self.assertEqual(r.returncode, 0, r.stderr)
            f = figures(r.stdout)
            self.assertAlmostEqual(f["refterm_err_pct"], 0.08, delta=1e-3)
            self.assertEqual(f["cal_code"], 9)
            self.assertEqual(f["cal_sat"], 1)
            self.assertAlmostEqual(f["cal_cycles"], 34.75, delta=0.01)

    def test_cal_swapped_forcing_fails(self):
        path = self.cal_file("a.dat")
        # a D = +1 conversion read as D = -1 must not give a figure
        text = open(path).read().split("\n")
        header = text[0].split()
        idp, idn = header.index("v(dp)"), header.index("v(dn)")
        rows = [line.split() for line in text[1:] if line.strip()]
        for row in rows:
            row[idp], row[idn] = row[idn], row[idp]
        with open(path, "w") as f:
            f.write(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
        r = self.cal(path)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("refterm_err_pct", r.stdout)

    def test_cal_missing_or_garbled_run_fails(self):
        good = self.cal_file("a.dat")
        r = self.cal(good, os.path.join(self.dir.name, "absent.dat"))
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("refterm_err_pct", r.stdout)
        bad = os.path.join(self.dir.name, "bad.dat")
        def extra(t):
            e = {"rst_n": np.where(t > 0.25e-6, VDD, 0.0), "done": np.where(t > 7.1e-6, VDD, 0.0),
                 "sat": np.zeros_like(t)}
            for b in range(5):
                e[f"t{b}"] = np.zeros_like(t)
            return e
        convs = [(v, d, 2.0 * v - d * 0.6) for _, v, d in M.CAL_PLAN]
        write(build(convs, t0=7.2e-6, extra=extra), bad, garble=True)
        r = self.cal(good, bad)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("unparsed", r.stderr)

    def test_cal_never_done(self):
        def extra(t):
            e = {"rst_n": np.where(t > 0.25e-6, VDD, 0.0), "done": np.zeros_like(t),
                 "sat": np.zeros_like(t)}
            for b in range(5):
                e[f"t{b}"] = np.zeros_like(t)
            return e
        convs = [(v, d, 2.0 * v - d * 0.6) for _, v, d in M.CAL_PLAN]
        write(build(convs, t0=7.2e-6, extra=extra), self.path)
        r = run_cli("cal", self.path, "--vdd", "1.8", "--from", "7.25e-6")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("never reports done", r.stderr)

if __name__ == "__main__":
    unittest.main()
