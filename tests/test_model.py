#!/usr/bin/env python3
"""Tests of benches/model.py's measurements on inputs with known answers."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model as X  # noqa: E402
from test_measure import build, VDD  # noqa: E402


class FeedbackFactor(unittest.TestCase):
    def setUp(self):
        self.freq = 10.0 ** np.arange(0, 10.05, 0.05)
        self.amag = 8e4 / np.abs(1 + 1j * self.freq / 1e3)

    def test_known_answer(self):
        self.assertAlmostEqual(X.feedback_factor(self.freq, 0.42 * self.amag, self.amag), 0.42, places=6)
        self.assertAlmostEqual(X.feedback_factor(self.freq, 0.21 * self.amag, self.amag), 0.21, places=6)

    def test_read_at_10_mhz(self):
        # a factor that changes below 1 MHz must not show
        tmag = self.amag * np.where(self.freq < 1e6, 0.9, 0.4)
        self.assertAlmostEqual(X.feedback_factor(self.freq, tmag, self.amag), 0.4, places=6)

    def test_bad_inputs_fail(self):
        with self.assertRaises(X.BenchError):
            X.feedback_factor(self.freq[:100], self.amag[:100], self.amag[:100])   # ends at 100 kHz
        with self.assertRaises(X.BenchError):
            X.feedback_factor(self.freq, 1.5 * self.amag, self.amag)               # beta above 1
        with self.assertRaises(X.BenchError):
            X.feedback_factor(self.freq, self.amag, 0 * self.amag)


def step(tau, final=0.6, slew=None, dt=0.1e-9, length=95e-9, delay=2e-9):
    """A residue step from 0 at t = delay: a ramp at `slew` (V/s) until the error is slew * tau,
    then a single pole."""
    t = np.arange(0.0, length, dt)
    x = np.clip(t - delay, 0.0, None)
    size = abs(final)
    if slew is None or size <= slew * tau:
        r = size * (1 - np.exp(-x / tau))
    else:
        t_slew = (size - slew * tau) / slew
        r = np.where(x <= t_slew, slew * x, size - slew * tau * np.exp(-(x - t_slew) / tau))
    return t, math.copysign(1.0, final) * r


class StepResponse(unittest.TestCase):
    def test_single_pole(self):
        for final in (0.6, -0.6):
            t, r = step(3e-9, final)
            tau, slew = X.step_response(t, r, final, 0.0)
            self.assertAlmostEqual(tau * 1e9, 3.0, delta=0.03)
            # steepest at 10 % of the step: 0.9 * 0.6 V / 3 ns
            self.assertAlmostEqual(slew * 1e-9, 0.18, delta=0.005)

    def test_slewing_then_single_pole(self):
        t, r = step(2e-9, 0.6, slew=0.05e9)
        tau, slew = X.step_response(t, r, 0.6, 0.0)
        self.assertAlmostEqual(tau * 1e9, 2.0, delta=0.03)
        self.assertAlmostEqual(slew * 1e-9, 0.05, delta=0.001)

    def test_unsettled_or_small_step_fails(self):
        t, r = step(30e-9)
        with self.assertRaises(X.BenchError):
            X.step_response(t, r, r[-1] * 1.01, 0.0)
        t, r = step(3e-9, 0.05)
        with self.assertRaises(X.BenchError):
            X.step_response(t, r, 0.05, 0.0)

    def test_worst_over_steps_both_orders(self):
        # the stage waveform of test_measure: residues settle with the tau given a conversion
        for taus in ((3e-9, 4e-9), (4e-9, 3e-9)):
            convs = [(-0.6, -1, -0.6, taus[0]), (0.6, 1, 0.6, taus[1])]
            w = build(convs)
            tau, slew = X.settling(w, VDD, [0, 1], 1e-6)
            self.assertAlmostEqual(tau * 1e9, 4.0, delta=0.05)
            self.assertAlmostEqual(slew * 1e-9, 0.9 * 0.6 / 4.0, delta=0.01)
        with self.assertRaises(X.BenchError):
            X.settling(build(convs), VDD, [0, 2], 1e-6)


class GainAgreement(unittest.TestCase):
    def test_known_answer(self):
        t = {"m": 2.0001, "z": 2.0, "p": 1.9999}
        m = {"m": 2.0001, "z": 2.0 * 1.0002, "p": 1.9999}
        self.assertAlmostEqual(X.gain_agreement(m, t), 0.02, places=9)

    def test_worst_region_both_orders(self):
        t = {"m": 2.0, "z": 2.0, "p": 2.0}
        for a, b in ((1.0001, 0.9996), (0.9996, 1.0001)):
            m = {"m": 2.0 * a, "z": 2.0, "p": 2.0 * b}
            self.assertAlmostEqual(X.gain_agreement(m, t), 0.04, places=9)

    def test_bad_inputs_fail(self):
        with self.assertRaises(X.BenchError):
            X.gain_agreement({"m": 2.0, "z": 2.0}, {"m": 2.0, "z": 2.0, "p": 2.0})
        with self.assertRaises(X.BenchError):
            X.gain_agreement({"m": 2.0}, {"m": 0.0})
        with self.assertRaises(X.BenchError):
            X.gain_agreement({"m": float("nan")}, {"m": 2.0})


class Sfdr(unittest.TestCase):
    N, BIN = 4096, 401

    def tone(self, spurs):
        n = np.arange(self.N)
        y = 0.566 * np.sin(2 * np.pi * self.BIN * n / self.N)
        for k, db in spurs:
            y += 0.566 * 10 ** (db / 20) * np.sin(2 * np.pi * k * n / self.N + 0.3)
        return y

    def test_known_answer(self):
        self.assertAlmostEqual(X.sfdr(self.tone([(3 * self.BIN, -80.0)]), self.BIN), 80.0, places=6)
        self.assertAlmostEqual(X.sfdr(self.tone([(2 * self.BIN, -40.0)]), self.BIN), 40.0, places=6)

    def test_worst_spur_both_orders(self):
        for spurs in (((803, -70.0), (1203, -85.0)), ((803, -85.0), (1203, -70.0))):
            self.assertAlmostEqual(X.sfdr(self.tone(spurs), self.BIN), 70.0, places=6)

    def test_bad_inputs_fail(self):
        with self.assertRaises(X.BenchError):
            X.sfdr(self.tone([]), 400)                   # the tone is not where it is said to be
        y = self.tone([])
        y[10] = np.nan
        with self.assertRaises(X.BenchError):
            X.sfdr(y, self.BIN)
        with self.assertRaises(X.BenchError):
            X.sfdr(np.zeros(8), 1)


class CalibrationFailures(unittest.TestCase):
    def test_error_known_answer(self):
        # K 0.3 % high, code 10 takes 6 steps of 0.05 % off
        self.assertAlmostEqual(X.reference_error_pct(0.003, 10, 0.05), -0.0009, places=9)
        self.assertAlmostEqual(X.reference_error_pct(0.003, 8, 0.05), -0.1012, places=9)
        self.assertAlmostEqual(X.reference_error_pct(-0.003, 22, 0.05), -0.0009, places=9)

    def test_count(self):
        good = (0.003, 10, 0, 38.25)
        # -0.1012 % and +0.14865 % fail, +0.0988 % does not
        rows = [good, (0.003, 8, 0, 38.25), good, (-0.003, 25, 0, 38.25), (-0.003, 24, 0, 38.25)]
        for order in (rows, rows[::-1]):
            failures, worst = X.cal_failures(order, 0.05)
            self.assertEqual(failures, 2)
            self.assertAlmostEqual(worst, 0.14865, places=9)

    def test_late_or_unfinished_counts(self):
        good = (0.003, 10, 0, 38.25)
        self.assertEqual(X.cal_failures([good, (0.003, 10, 0, -1.0)], 0.05)[0], 1)
        self.assertEqual(X.cal_failures([good, (0.003, 10, 0, 40.25)], 0.05)[0], 1)
        self.assertEqual(X.cal_failures([good, good], 0.05)[0], 0)

    def test_bad_inputs_fail(self):
        with self.assertRaises(X.BenchError):
            X.cal_failures([], 0.05)
        with self.assertRaises(X.BenchError):
            X.cal_failures([(0.003, 10, 0)], 0.05)
        with self.assertRaises(X.BenchError):
            X.cal_failures([(float("nan"), 10, 0, 38.25)], 0.05)

    def test_corner_figures(self):
        f = X.corner_figures("ff_hot")
        self.assertAlmostEqual(f["vn_rms"], X.CORNER_FIGURES["ff_hot"][0] * 1e-6, places=15)
        # the preamp bench's offset is -(VOP - VON) / gain: the model's VOS_PRE has the other sign
        self.assertAlmostEqual(f["vos_pre"], -X.CORNER_FIGURES["ff_hot"][2] * 1e-6, places=15)
        with self.assertRaises(X.BenchError):
            X.corner_figures("ss_rc_low_hot")

    def test_edge_gain_reaches_model(self):
        f = X.corner_figures("ss_hot")
        self.assertEqual((f["a_pos_db"], f["a_neg_db"]), X.OTA_EDGE_DB["ss_hot"])
        p = dict(f, a0_db=96.0, beta=0.5, tau_ns=4.0, slew_v_per_ns=0.1, trim_step_pct=0.05,
                 half_step_pct=0.025, vos=0.0, vref=0.6)
        m = X.model_parameters(p)
        self.assertEqual((m["A_POS_DB"], m["A_NEG_DB"]), X.OTA_EDGE_DB["ss_hot"])
        self.assertLess(m["A_POS_DB"], m["A0_DB"])

    def test_part_draws(self):
        parts = X.part_draws(0.001, 0.007, 10000, 1)
        ratio, offset = parts[:, 0], parts[:, 1]
        self.assertAlmostEqual(np.mean(ratio), 1.001 * 1.007 - 1, delta=3 * X.KERR_SIGMA / 100)
        self.assertAlmostEqual(np.std(ratio) / X.KERR_SIGMA, 1.0, delta=0.03)
        self.assertAlmostEqual(np.std(offset) / X.LATCH_SIGMA, 1.0, delta=0.03)
        self.assertTrue(np.array_equal(parts, X.part_draws(0.001, 0.007, 10000, 1)))


class Reading(unittest.TestCase):
    def test_figures(self):
        self.assertEqual(X.parse_figures("info: x\na0_db = 97.9\n  b = -1e-3 \n"), {"a0_db": 97.9, "b": -1e-3})
        for bad in ("a0_db = 9x7", "a0_db = nan"):
            with self.assertRaises(X.BenchError):
                X.parse_figures(bad)
        with self.assertRaises(X.BenchError):
            X.need({"a": 1.0}, "loop", ["a0_db"])

    def test_tables(self):
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "t.dat"
            path.write_text(" frequency tmag amag\n 1 2 3\n 10 4 5\n 100 6 7\n")
            self.assertEqual(list(X.read_table(path, ["tmag"])["tmag"]), [2, 4, 6])
            with self.assertRaises(X.BenchError):
                X.read_table(path, ["beta"])
            path.write_text(" frequency tmag amag\n 1 2 3\n 10 4x 5\n 100 6 7\n")
            with self.assertRaises(X.BenchError):
                X.read_table(path, ["tmag"])
            with self.assertRaises(X.BenchError):
                X.read_table(Path(d) / "missing.dat", ["tmag"])
            path.write_text("# code 16\n1 0 2\n3 1 4\n")
            self.assertEqual(X.read_rows(path, 3).tolist(), [[1, 0, 2], [3, 1, 4]])
            with self.assertRaises(X.BenchError):
                X.read_rows(path, 4)
            path.write_text("# nothing\n")
            with self.assertRaises(X.BenchError):
                X.read_rows(path, 3)


class Decks(unittest.TestCase):
    def test_includes(self):
        with tempfile.TemporaryDirectory() as d:
            ip, benches = Path(d) / "ip", Path(d) / "benches"
            ip.mkdir()
            benches.mkdir()
            (ip / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
            (ip / "top.spice").write_text(".include cell.spice\n.subckt top a\n.include wires.spice\n.ends top\n")
            (ip / "wires.spice").write_text("cw1 a 0 5f\n")
            text = X.resolve(".include ../ip/top.spice\nx1 n top\n", benches, {"cell"})
            self.assertNotIn(".include", text)
            self.assertNotIn(".subckt cell", text)
            self.assertIn(".subckt top a", text)
            self.assertIn("cw1 a 0 5f", text)
            self.assertIn(".subckt cell", X.resolve(".include ../ip/cell.spice\n", benches, set()))
            with self.assertRaises(X.BenchError):
                X.resolve(".include ../ip/none.spice\n", benches, set())

    def test_loop_edit(self):
        loop = X.edit_loop(".control\nrun\n.endc\n.end\n").splitlines()
        self.assertLess(loop.index("wrdata loop_beta.dat tmag amag"), loop.index(".endc"))
        with self.assertRaises(X.BenchError):
            X.edit_loop(".control\n")


if __name__ == "__main__":
    unittest.main()
