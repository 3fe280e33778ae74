#!/usr/bin/env python3
"""Tests of benches/logic.py: its readers on logs with known answers, garbled and missing ones,
the reset test on calctl and on a copy that leaves an output unreset, and checks that can't run."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic as L  # noqa: E402

BENCH_LOG = """\
CASE null_20.3/quiet PASS code 20 for null 20.3000 (tolerance 0.50) cycles 38.25
CASE null_20.3/noisy FAIL code 23 for null 20.3000 (tolerance 1.60) cycles 38.25: code outside the tolerance
CASE flip_0_null_20.3/quiet PASS code 16 for code 16.0000 (tolerance 0.00) cycles 38.25
# noisy lane: 2 majorities of five split
END cases 3 failures 1
- calctl_model_tb.sv:300: Verilog $finish
"""


def reset_log(clock, unknown=()):
    """A reset test log as the bench prints it, with the given outputs unknown in the first phase."""
    phases = [f"power-up, clock {clock}"] + L.RESET_PHASES
    lines = [f"UNKNOWN {name} at 0.5 ns in {phases[0]}" for name in unknown]
    for i, phase in enumerate(phases):
        names = "".join(f" {name}" for name in unknown) if i == 0 else ""
        lines.append(f"PHASE {phase} checks 1000 unknown {len(unknown) if i == 0 else 0}{names}")
    lines.append(f"END clock {clock} checks {1000 * len(phases)} unknown {len(unknown)}")
    return "\n".join(lines) + "\n"


class BenchLog(unittest.TestCase):
    def test_known_answer(self):
        cases = L.parse_bench_log(BENCH_LOG)
        self.assertEqual([name for name, _, _ in cases],
                         ["null_20.3/quiet", "null_20.3/noisy", "flip_0_null_20.3/quiet"])
        self.assertEqual([name for name, passed, _ in cases if not passed], ["null_20.3/noisy"])
        self.assertIn("code outside the tolerance", cases[1][2])

    def test_all_pass(self):
        text = BENCH_LOG.replace("noisy FAIL", "noisy PASS").replace("failures 1", "failures 0")
        self.assertTrue(all(passed for _, passed, _ in L.parse_bench_log(text)))

    def test_bad_logs_fail(self):
        bad = {
            "empty": "",
            "no END": BENCH_LOG.replace("END cases 3 failures 1\n", ""),
            "a case lost": BENCH_LOG.replace("CASE null_20.3/quiet PASS", "CASE null_20.3/quiet"),
            "a failure not counted": BENCH_LOG.replace("failures 1", "failures 0"),
            "a case not counted": BENCH_LOG.replace("cases 3", "cases 4"),
            "a case twice": BENCH_LOG + BENCH_LOG.splitlines()[0] + "\n",
            "two ENDs": BENCH_LOG + "END cases 3 failures 1\n",
            "garbled END": BENCH_LOG.replace("failures 1", "failures one"),
            "an error": "ERROR no majority of the noisy lane was split\n" + BENCH_LOG,
            "no cases": "END cases 0 failures 0\n",
        }
        for name, text in bad.items():
            with self.subTest(name):
                with self.assertRaises(L.CheckError):
                    L.parse_bench_log(text)


class ResetLog(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(L.parse_reset_log(reset_log("running"), "running"), set())
        self.assertEqual(L.parse_reset_log(reset_log("stopped", ["sat", "trim[4]"]), "stopped"),
                         {"sat", "trim[4]"})

    def test_both_runs_count(self):
        # an output unknown in one clock case only counts, whichever case it is
        quiet = {"running": reset_log("running"), "stopped": reset_log("stopped")}
        self.assertEqual(L.read_reset_logs(quiet), (set(), []))
        for clock, other in (("running", "stopped"), ("stopped", "running")):
            with self.subTest(clock):
                texts = {clock: reset_log(clock, ["fen"]), other: reset_log(other, ["done"])}
                unknown, lines = L.read_reset_logs(texts)
                self.assertEqual(unknown, {"fen", "done"})
                self.assertEqual(len(lines), 2)
        both = {"running": reset_log("running", ["fen"]), "stopped": reset_log("stopped", ["fen"])}
        self.assertEqual(L.read_reset_logs(both)[0], {"fen"})
        with self.assertRaises(L.CheckError):
            L.read_reset_logs({"running": reset_log("running")})

    def test_bad_logs_fail(self):
        good = reset_log("running", ["sat"])
        bad = {
            "empty": "",
            "no END": good.replace(good.splitlines()[-1], ""),
            "other clock": reset_log("stopped"),
            "a phase lost": good.replace("PHASE reset in the wait", "PHASE reset in a wait"),
            "a phase twice": good + "PHASE reset in the wait checks 1000 unknown 0\n",
            "too few checks": good.replace("reset pulse of 2 ns checks 1000", "reset pulse of 2 ns checks 10"),
            "count without names": good.replace("unknown 1 sat", "unknown 1"),
            "unknown not in its phase": good.replace("unknown 1 sat", "unknown 0"),
            "END count off": good.replace("unknown 1\n", "unknown 0\n"),
            "garbled unknown": good.replace("UNKNOWN sat at 0.5 ns", "UNKNOWN sat at"),
            "an error": "ERROR reset of x at 1.0 ns is not AFTER_DONE\n" + good,
            "never done": "NOTDONE in first calibration after 60 cycles\n" + good,
        }
        for name, text in bad.items():
            with self.subTest(name):
                with self.assertRaises(L.CheckError):
                    L.parse_reset_log(text, "running")


class CantRun(unittest.TestCase):
    def test_missing_tool(self):
        with self.assertRaisesRegex(L.CheckError, "not found"):
            L.run(["no-such-simulator-here"], ".", 10)

    def test_exit_status(self):
        with self.assertRaisesRegex(L.CheckError, "exited with 3"):
            L.run(["sh", "-c", "exit 3"], ".", 10)

    def test_time_out(self):
        with self.assertRaisesRegex(L.CheckError, "timed out"):
            L.run(["sleep", "5"], ".", 0.5)

    def test_error_on_stderr(self):
        with self.assertRaisesRegex(L.CheckError, "reports an error"):
            L.run(["sh", "-c", "echo 'VVP ERROR: operand width mismatch' >&2"], ".", 10)

    def test_missing_model(self):
        with tempfile.TemporaryDirectory() as work:
            root = Path(work) / "root"
            for name in (L.CALCTL, L.SEQUENCE, L.BENCH):
                (root / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(ROOT / name, root / name)
            with self.assertRaisesRegex(L.CheckError, "micresidue.sv is missing"):
                L.logic_bench(root, work)


class ResetTest(unittest.TestCase):
    """The reset test itself in Icarus, on calctl and on copies of it."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RuntimeError("iverilog/vvp not found: the reset test cannot run")

    def copy(self, work, edit):
        text = (ROOT / L.CALCTL).read_text()
        changed = edit(text)
        self.assertNotEqual(changed, text, "the edit of calctl changed nothing")
        path = Path(work) / "calctl.sv"
        path.write_text(changed)
        return str(path)

    def test_calctl(self):
        with tempfile.TemporaryDirectory() as work:
            unknown, lines = L.reset_test(ROOT, work)
        self.assertEqual(unknown, set())
        self.assertEqual(lines, [])

    def test_output_left_unreset(self):
        # sat is no longer cleared by reset: it is unknown until the first done
        with tempfile.TemporaryDirectory() as work:
            calctl = self.copy(work, lambda t: t.replace("            sat        <= 1'b0;\n", "", 1))
            unknown, lines = L.reset_test(ROOT, work, calctl)
        self.assertEqual(unknown, {"sat"})
        self.assertTrue(any("in power-up, clock stopped" in line for line in lines))

    def test_preset_left_out(self):
        # cmfb_pre has its own flip-flop; without its reset value it is unknown at power-up
        with tempfile.TemporaryDirectory() as work:
            calctl = self.copy(work, lambda t: t.replace("if (!rst_n) cmfb_pre <= 1'b1;", "if (!rst_n) ;"))
            unknown, _ = L.reset_test(ROOT, work, calctl)
        self.assertEqual(unknown, {"cmfb_pre"})

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as work:
            calctl = self.copy(work, lambda t: t.replace("endmodule", ""))
            with self.assertRaisesRegex(L.CheckError, "iverilog exited"):
                L.reset_test(ROOT, work, calctl)


class Script(unittest.TestCase):
    def test_no_figure_when_a_part_cannot_run(self):
        # a project with no model: the bench part fails, the reset part still prints its figure
        with tempfile.TemporaryDirectory() as work:
            root = Path(work) / "root"
            for name in (L.CALCTL, L.SEQUENCE, L.BENCH, L.RESET):
                (root / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(ROOT / name, root / name)
            env = dict(os.environ, SIGNOFF_DIR=str(Path(work) / "run"))
            done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=root, env=env,
                                  capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("bench_failures", done.stdout)
        self.assertIn("reset_unknowns = 0", done.stdout)
        self.assertIn("micresidue.sv is missing", done.stderr)


if __name__ == "__main__":
    unittest.main()
