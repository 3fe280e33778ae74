#!/usr/bin/env python3
"""Tests of flow/reports.py on reports written the way the flow and OpenROAD write them."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import reports as R  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 33.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.5, 31.2 ) - ( 20.7, 31.4 ) on Layer met1
"""


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>calctl</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>calctl</name>
  </cell>
 </cells>
 <items>
{items} </items>
</report-database>
"""

LYRDB_ITEM = """  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>calctl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (20.5,31.2;20.7,31.2)|(20.7,31.3;20.5,31.3)</value>
   </values>
  </item>
"""
CLEAN = LYRDB.format(items="")


def slack_table(rows):
    lines = ["Group                                  Slack",
             "--------------------------------------------"]
    lines += [f"{group:<30}{slack:>14.2f}" for group, slack in rows]
    return "\n".join(lines) + "\n"


def check_log(slow_max=1.09, slow_min=0.82, fast_max=3.80, fast_min=0.25, electrical="",
              setup="", antennas=(0, 0), end=True):
    parts = ["== check_setup\n" + setup]
    for corner, setup_slack, hold_slack in (("slow", slow_max, slow_min), ("fast", fast_max, fast_min)):
        parts.append(f"== timing {corner} max\n" + slack_table(
            [("gated clock", 98.51), ("path delay", 6.02), ("clk", setup_slack)]))
        parts.append(f"== timing {corner} min\n" + slack_table(
            [("gated clock", 201.26), ("clk", hold_slack)]))
        parts.append(f"== electrical {corner}\n" + (electrical if corner == "slow" else ""))
    parts.append("== antennas\n[INFO ANT-0002] Found %d net violations.\n"
                 "[INFO ANT-0001] Found %d pin violations.\n" % antennas)
    if end:
        parts.append("== end\n")
    return "".join(parts)


class Slack(unittest.TestCase):
    def test_negative_slack_keeps_its_sign(self):
        table = slack_table([("gated clock", 98.5), ("clk", -0.37), ("path delay", 3.6)])
        self.assertEqual(R.worst_slack(table.splitlines(), "t"), -0.37)

    def test_worse_corner_in_both_orders(self):
        _, slack = R.figures("", ROUTE_LOG.format(count=0), CLEAN, check_log(slow_max=1.09, fast_max=3.80))
        self.assertEqual(min(slack[c, "max"] for c in R.CORNERS), 1.09)
        _, slack = R.figures("", ROUTE_LOG.format(count=0), CLEAN, check_log(slow_max=3.80, fast_max=1.09))
        self.assertEqual(min(slack[c, "max"] for c in R.CORNERS), 1.09)
        _, slack = R.figures("", ROUTE_LOG.format(count=0), CLEAN, check_log(slow_min=-0.12, fast_min=0.25))
        self.assertEqual(min(slack[c, "min"] for c in R.CORNERS), -0.12)
        _, slack = R.figures("", ROUTE_LOG.format(count=0), CLEAN, check_log(slow_min=0.25, fast_min=-0.12))
        self.assertEqual(min(slack[c, "min"] for c in R.CORNERS), -0.12)
        self.assertEqual(slack["fast", "min"], -0.12)

    def test_setup_and_hold_are_not_swapped(self):
        _, slack = R.figures("", ROUTE_LOG.format(count=0), CLEAN,
                             check_log(slow_max=2.0, slow_min=0.5, fast_max=4.0, fast_min=0.3))
        self.assertEqual((slack["slow", "max"], slack["slow", "min"]), (2.0, 0.5))
        self.assertEqual((slack["fast", "max"], slack["fast", "min"]), (4.0, 0.3))


class Violations(unittest.TestCase):
    def test_routing_count_agrees_with_the_log(self):
        self.assertEqual(R.routing_violations(DRC_VIOLATION * 2, ROUTE_LOG.format(count=2)), 2)
        self.assertEqual(R.routing_violations("", ROUTE_LOG.format(count=0)), 0)

    def test_counts_add_up(self):
        electrical = ("max slew\n\nPin  Limit  Slew  Slack\n------\n"
                      "_320_/Y  1.50  1.62  -0.12 (VIOLATED)\n"
                      "_321_/Y  1.50  1.55  -0.05 (VIOLATED)\n")
        setup = ("Warning: There is 1 output port missing set_output_delay.\n  half\n"
                 "Warning: There is 1 unconstrained endpoint.\n  half\n")
        counts, _ = R.figures(DRC_VIOLATION * 3, ROUTE_LOG.format(count=3), LYRDB.format(items=LYRDB_ITEM * 5),
                              check_log(electrical=electrical, setup=setup, antennas=(4, 6)))
        self.assertEqual(counts, {"routing": 3, "layout DRC": 5, "antenna nets": 4, "check_setup": 2,
                                  "electrical": 2})


class BadInput(unittest.TestCase):
    def assertFails(self, drc, route_log, log, lyrdb=CLEAN):
        with self.assertRaises(R.ReportError):
            R.figures(drc, route_log, lyrdb, log)

    def test_routing_report_and_log_disagree(self):
        self.assertFails(DRC_VIOLATION, ROUTE_LOG.format(count=0), check_log())
        self.assertFails("", "[INFO DRT-0198] Complete detail routing.\n", check_log())

    def test_cut_or_garbled_layout_drc(self):
        good = ROUTE_LOG.format(count=0)
        self.assertFails("", good, check_log(), lyrdb=CLEAN[:-40])
        self.assertFails("", good, check_log(), lyrdb=CLEAN.replace(" <items>\n </items>\n", ""))
        self.assertFails("", good, check_log(), lyrdb="")

    def test_cut_or_garbled_check_log(self):
        good = ROUTE_LOG.format(count=0)
        self.assertFails("", good, check_log(end=False))
        self.assertFails("", good, check_log().replace("== timing fast min\n", "== timing fast hold\n"))
        self.assertFails("", good, check_log().replace("201.26", "INF"))
        self.assertFails("", good, check_log().replace("-" * 44 + "\ngated clock                            98.51",
                                                      "No paths found."))
        self.assertFails("", good, check_log().replace("[INFO ANT-0002] Found 0 net violations.\n", ""))
        self.assertFails("", good, "")

    def test_no_path_is_no_slack(self):
        with self.assertRaises(R.ReportError):
            R.worst_slack(["No paths found."], "t")

    def test_missing_file_fails_and_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as tmp:
            names = ("drc.rpt", "route.log", "drc.lyrdb", "check.log")
            drc, route, lyrdb, check = (Path(tmp) / name for name in names)
            route.write_text(ROUTE_LOG.format(count=0))
            lyrdb.write_text(CLEAN)
            check.write_text(check_log())
            run = [sys.executable, str(ROOT / "flow" / "reports.py"), "--drc", str(drc),
                   "--route-log", str(route), "--layout-drc", str(lyrdb), "--check", str(check)]
            missing = subprocess.run(run, capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)
            self.assertNotIn("=", missing.stdout)

            drc.write_text("")
            good = subprocess.run(run, capture_output=True, text=True)
            self.assertEqual(good.returncode, 0, good.stderr)
            self.assertIn("violations = 0\n", good.stdout)
            self.assertIn("setup_slack_ns = 1.09\n", good.stdout)
            self.assertIn("hold_slack_ns = 0.25\n", good.stdout)


if __name__ == "__main__":
    unittest.main()
