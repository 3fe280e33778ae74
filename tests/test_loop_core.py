#!/usr/bin/env python3
"""Tests of benches/loop_core.py's netlist surgery on a small known netlist."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_core as L  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core VDD VSS XM XP RESP RESN
+ IB
X0 fp XM tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5
X1 fm XP tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5
X2 fp XM tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5
X3 fm XP tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5
X4 sm vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X5 sp vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X6 a1 g1 XM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
X7 vbcm vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X8 vcmfb P2 a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
C0 XM VSS 1f
.ends core
"""


class OpenLoop(unittest.TestCase):
    def test_gates_move_and_nothing_else(self):
        out = L.open_loop(L.subckt_block(NETLIST, "core"))
        self.assertEqual(out[0].split(), ".subckt core_loop VDD VSS XM XP RESP RESN IB XMG XPG VCMFBG vcmfb vbcm".split())
        body = {l.split()[0]: l.split() for l in out[1:] if l[:1] in "XC"}
        self.assertEqual([body[d][2] for d in ("X0", "X2")], ["XMG", "XMG"])
        self.assertEqual([body[d][2] for d in ("X1", "X3")], ["XPG", "XPG"])
        self.assertEqual([body[d][2] for d in ("X4", "X5")], ["VCMFBG", "VCMFBG"])
        # a source on XM (the plate switch), a drain on vcmfb and a plain node keep their nets
        self.assertEqual(body["X6"][1:4], ["a1", "g1", "XM"])
        self.assertEqual(body["X8"][1:4], ["vcmfb", "P2", "a"])
        self.assertEqual(body["C0"][1:3], ["XM", "VSS"])

    def test_too_few_gates_fail(self):
        one = NETLIST.replace("X2 fp XM", "X2 fp XQ")
        with self.assertRaises(L.BenchError):
            L.open_loop(L.subckt_block(one, "core"))

    def test_missing_or_garbled_netlist_fails(self):
        with self.assertRaises(L.BenchError):
            L.subckt_block("* nothing here\n", "core")
        with self.assertRaises(L.BenchError):
            L.subckt_block(NETLIST.replace(".ends core", ""), "core")
        with self.assertRaises(L.BenchError):
            L.open_loop(L.subckt_block(NETLIST.replace("vbcm vbcm", "vb vb"), "core"))


if __name__ == "__main__":
    unittest.main()
