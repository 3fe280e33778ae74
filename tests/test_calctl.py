#!/usr/bin/env python3
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 38.25  # reset released mid-phi1, done on a CLK fall: 10 waiting + 14 comparisons of 2

# nulls in codes: both sides of half codes, mid code, both ends and beyond them
NULLS = [16.0, 15.49, 15.51, 20.3, 20.7, 7.5001, 23.4999, 0.2, 0.49, 0.51, -0.49, -3.0,
         30.49, 30.51, 31.2, 31.6, 40.0]


def flips(*comparisons):
    return sum(1 << n for n in comparisons)


# (null, inverted comparisons, code that must come out); comparisons 0..3 are the single votes
# (steps 8, 4, 2, 1), 4..8 the redundant step's five votes, 9..13 the final step's five
NOISY = [
    (21.4, flips(3), 21),                 # a close single vote lost: the redundant step mends it
    (19.6, flips(2), 20),
    (20.3, flips(4, 8), 20),              # two of five outvoted, first and last
    (20.3, flips(9, 13), 20),
    (20.3, flips(5, 7, 10, 12), 20),
    (20.3, flips(10, 11, 12), 19),        # three of five: the majority decides
    (20.3, flips(4, 5, 6), 21),
]


def run(exe, x, flip=0, expect=None):
    args = ["vvp", "-n", str(exe), f"+x={x}", f"+flip={flip}"]
    if expect is not None:
        args.append(f"+expect={expect}")
    r = subprocess.run(args, capture_output=True, text=True, check=True)
    lines = [l for l in r.stdout.splitlines() if l.startswith(("PASS", "FAIL"))]
    if len(lines) != 1:
        raise AssertionError(f"no verdict from the bench: {r.stdout}")
    return lines[0]


class CalctlSearch(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RuntimeError("iverilog/vvp not found: the calctl test cannot run")
        cls.tmp = tempfile.TemporaryDirectory()
        cls.exe = Path(cls.tmp.name) / "tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.exe),
                        str(ROOT / "tests/cases/calctl_search_tb.sv"),
                        str(ROOT / "tests/cases/calctl_sequence.sv"), str(ROOT / "rtl/calctl.sv")],
                       check=True)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def check(self, line):
        self.assertTrue(line.startswith("PASS"), line)
        cycles = float(re.search(r"cycles (\S+)", line)[1])
        self.assertAlmostEqual(cycles, CYCLES, places=6, msg=line)

    def test_nearest_code(self):
        for x in NULLS:
            with self.subTest(x=x):
                self.check(run(self.exe, x))

    def test_sat_at_both_ends(self):
        for x, code in ((-3.0, 0), (0.2, 0), (31.6, 31), (40.0, 31)):
            with self.subTest(x=x):
                self.assertIn(f"code {code} ", run(self.exe, x))
        self.assertIn("FAIL", run(self.exe, 0.2, expect=1))

    def test_noisy_votes(self):
        for x, flip, code in NOISY:
            with self.subTest(x=x, flip=flip):
                self.check(run(self.exe, x, flip, code))

    def test_wrong_expectation_fails(self):
        # the bench itself must be able to fail: one code off, and a majority lost
        self.assertIn("expected 21", run(self.exe, 20.3, expect=21))
        self.assertIn("FAIL", run(self.exe, 20.3, flips(10, 11, 12)))


if __name__ == "__main__":
    unittest.main()
