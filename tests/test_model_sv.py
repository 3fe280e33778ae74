#!/usr/bin/env python3
"""Tests of the stage model (model/micresidue.sv) with the model bench's testbench, in Icarus."""
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as X  # noqa: E402

SOURCES = [str(ROOT / s) for s in X.MODEL_SOURCES]
QUIET = {"VN_RMS": 0.0, "VN_AZ_RMS": 0.0}


class ModelRuns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp", "verilator"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} not found: the model tests cannot run")
        cls.tmp = tempfile.TemporaryDirectory()
        cls.dir = Path(cls.tmp.name)
        cls.count = 0

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def build(self, **parameters):
        ModelRuns.count += 1
        exe = self.dir / f"tb{self.count}.vvp"
        args = ["iverilog", "-g2012", "-o", str(exe)]
        args += [f"-Pmodel_tb.{k}={v}" for k, v in parameters.items()]
        subprocess.run(args + SOURCES, check=True)
        return exe

    def run_tb(self, exe, *plusargs):
        out = self.dir / f"out{self.count}.txt"
        r = subprocess.run(["vvp", "-n", str(exe), f"+out={out}"] + list(plusargs),
                           capture_output=True, text=True, check=True)
        self.assertNotIn("error", r.stdout)
        return out

    def test_timing(self):
        exe = self.dir / "timing.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(ROOT / "tests/cases/model_timing_tb.sv"),
                        str(ROOT / "model/micresidue.sv")], check=True)
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
        self.assertIn("PASS", r.stdout, r.stdout)

    def test_gain_known_answer(self):
        # A = 60 dB, beta = 0.5: G = 2 / (1 + 1 / 500) in every region, R = G Vin - D G / 2 Vref
        exe = self.build(A0_DB=60.0, BETA=0.5, **QUIET)
        plan = self.dir / "plan.txt"
        plan.write_text("-0.6 -1\n-0.15 -1\n-0.15 0\n0.15 0\n0.15 1\n0.6 1\n")
        rows = X.read_rows(self.run_tb(exe, "+gain", f"+in={plan}"), 3)
        g = 2.0 / (1.0 + 1.0 / 500.0)
        self.assertEqual(rows[:, 1].tolist(), [-1, -1, 0, 0, 1, 1])
        expect = g * rows[:, 0] - rows[:, 1] * g / 2.0 * 0.6
        np.testing.assert_allclose(rows[:, 2], expect, rtol=1e-9, atol=1e-12)

    def test_noise_known_answer(self):
        # a zero input: the residue is G times the input-referred noise, 2 mV rms for 1 mV
        exe = self.build(VN_RMS=1e-3, VN_AZ_RMS=0.0)
        rows = X.read_rows(self.run_tb(exe, "+tone", "+amplitude=0", "+points=4096"), 3)
        self.assertTrue(np.all(rows[:, 1] == 0))
        self.assertAlmostEqual(np.std(rows[:, 2]), 2e-3, delta=0.05 * 2e-3)
        self.assertAlmostEqual(np.mean(rows[:, 2]), 0.0, delta=4 * 2e-3 / 64)

    def cal(self, exe, parts):
        parts_file = self.dir / f"parts{self.count}.txt"
        np.savetxt(parts_file, np.array(parts), fmt="%.9e")
        rows = X.read_rows(self.run_tb(exe, "+cal", f"+in={parts_file}"), 5)
        self.assertEqual(len(rows), len(parts))
        return rows

    def test_calibration_count_known_answer(self):
        # noiseless: each null 0.2 code above a code lands on that code; beyond the range every
        # power-up ends at an end code with sat and fails
        step = 0.05
        exe = self.build(TRIM_STEP_PCT=step, **QUIET)
        codes = np.arange(2, 31, 3)
        inside = [(1.0 / (1.0 + step / 100 * (c + 0.2 - 16)) - 1.0, 0.0) for c in codes]
        rows = self.cal(exe, inside)
        self.assertEqual(rows[:, 2].tolist(), codes.tolist())
        self.assertTrue(np.all(rows[:, 4] == 38.25))
        self.assertEqual(X.cal_failures(rows[:, [0, 2, 3, 4]], step)[0], 0)
        beyond = [(0.015, 0.0), (-0.015, 0.0), (0.015, 0.0)]
        rows = self.cal(exe, beyond)
        self.assertEqual(rows[:, 2].tolist(), [0, 31, 0])
        self.assertEqual(rows[:, 3].tolist(), [1, 1, 1])
        self.assertEqual(X.cal_failures(rows[:, [0, 2, 3, 4]], step)[0], 3)

    def test_latch_offset_sign(self):
        # a latch offset far above the preamp's output (233 x a few mV) says 'up' at every
        # comparison, one far below it 'down'
        exe = self.build(**QUIET)
        rows = self.cal(exe, [(0.0, 100.0), (0.0, -100.0)])
        self.assertEqual(rows[:, 2].tolist(), [31, 0])

    def test_same_draws_in_verilator(self):
        parameters = {"VN_RMS": 171.7e-6, "VN_AZ_RMS": 222e-6, "SEED": 7}
        exe = self.build(**parameters)
        parts = X.part_draws(0.0, 0.0, 40, 3)
        icarus = self.cal(exe, parts)
        folder = self.dir / "verilator"
        args = ["verilator", "--binary", "--timing", "-Wall", "-Wno-PINCONNECTEMPTY", "-j", "1",
                "--top-module", "model_tb", "--Mdir", str(folder), "-o", "model_tb"]
        args += [f"-G{k}={v}" for k, v in parameters.items()]
        subprocess.run(args + SOURCES, check=True, capture_output=True)
        parts_file = self.dir / "parts_v.txt"
        np.savetxt(parts_file, parts, fmt="%.9e")
        out = self.dir / "out_v.txt"
        subprocess.run([str(folder / "model_tb"), f"+in={parts_file}", f"+out={out}", "+cal"],
                       check=True, capture_output=True)
        verilator = X.read_rows(out, 5)
        self.assertEqual(icarus.tolist(), verilator.tolist())
        self.assertGreater(len(set(icarus[:, 2])), 1)     # the noise moved some decisions


if __name__ == "__main__":
    unittest.main()
