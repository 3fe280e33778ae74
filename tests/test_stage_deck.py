#!/usr/bin/env python3
"""Tests of benches/stage_deck.sh: the core's estimated wiring goes with its schematic only."""
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SCHEMATIC = """.subckt core VDD VSS SINP
xsamp VDD VSS SINP sampnet
.ends core
"""
EXTRACTED = """.subckt core VDD VSS SINP
X0 xsamp_a1 xsamp_b1 sky130_fd_pr__cap_mim_m3_1 l=11.07 w=11.07
.ends core
"""


def deck(netlist_text):
    d = tempfile.mkdtemp()
    netlist = Path(d) / "cells.spice"
    netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(Path(d) / "header.spice"))
    return subprocess.run(["bash", "-c", f'source benches/stage_deck.sh && stage_deck "title" "{ROOT}"'],
                          cwd=ROOT, env=env, capture_output=True, text=True)


class StageDeck(unittest.TestCase):
    def test_schematic_core_takes_its_wiring(self):
        r = deck(SCHEMATIC)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("* core: schematic", r.stdout)
        self.assertIn("cw_a1 ", r.stdout)
        self.assertIn("cw_ym ", r.stdout)

    def test_extracted_core_takes_none(self):
        r = deck(EXTRACTED)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("* core: extracted", r.stdout)
        self.assertNotIn("cw_a1 ", r.stdout)
        self.assertIn("cw_ym ", r.stdout)
        self.assertNotIn(".include core.spice", r.stdout)

    def test_no_core_fails(self):
        r = deck(".subckt other A\n.ends other\n")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("no schematic or extracted core", r.stderr)


if __name__ == "__main__":
    unittest.main()
