"""Draws the datasheet's curves from the waveforms of one sign-off run (build/signoff/micresidue)."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure as M  # noqa: E402

VDD = {"tt": 1.8, "ss_cold": 1.7, "ss_hot": 1.7, "ff_cold": 1.9, "ff_hot": 1.9}
BASE = ["time", "clk", "xst.p1e", "p2e", "inp", "inn", "refp", "refn", "resp", "resn", "vcm", "dp", "dn"]
PERIOD = 200e-9


def transfer(run, corner, png):
    w = M.load(run / "spec" / "function" / corner / "function.dat", BASE + ["i:vsup"])
    _, c, err = M.function_figures(w, VDD[corner], 0.9, 0.25e-6)
    vref = float(np.mean(c["vref"]))
    order = np.argsort(c["vin"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})

    # ideal transfer, one line a decision region
    for d, lo, hi in ((-1, -0.6, -vref / 4), (0, -vref / 4, vref / 4), (1, vref / 4, 0.6)):
        x = np.array([lo, hi])
        top.plot(x, 2 * x - d * vref, color="0.6", lw=1)
    top.plot(c["vin"][order], c["res"][order], "o", color="C0", ms=4, label="transistors")
    top.set_ylabel("residue (V)")
    top.legend(loc="upper left", frameon=False)
    top.grid(alpha=0.3)

    bottom.plot(c["vin"][order], err[order] * 1e3, "o-", color="C3", ms=3, lw=1)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error (mV)")
    bottom.grid(alpha=0.3)
    fig.suptitle(f"Residue transfer, function bench, {corner}, schematic", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=100)


def settling(run, corner, png):
    vdd = VDD[corner]
    w = M.load(run / "spec" / "settle" / corner / "settle.dat", BASE)
    t = w["time"]
    res = w["resp"] - w["resn"]
    pairs = M.conversions(w, vdd, 0.25e-6)
    falls = M.crossings(t, w["clk"], vdd / 2.0, "fall")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)

    # each step from the CLK fall that starts its amplification to P2E's fall
    for ts, tr in pairs:
        t0 = falls[falls <= ts + 1e-12][-1]
        m = (t >= t0) & (t <= tr - M.READ_BEFORE)
        final = M.at(t, res, tr - M.READ_BEFORE)[0]
        x = (t[m] - t0) * 1e9
        top.plot(x, res[m], lw=1)
        bottom.semilogy(x, np.abs(res[m] - final) / abs(final) * 100 + 1e-6, lw=1)
    bottom.axhline(0.05, color="k", lw=0.8, ls="--")
    bottom.axvline(40, color="k", lw=0.8, ls=":")
    bottom.set_ylim(1e-4, 200)
    top.set_ylabel("residue (V)")
    bottom.set_ylabel("|error| (% of final)")
    bottom.set_xlabel("time from the CLK fall (ns)")
    for a in (top, bottom):
        a.grid(alpha=0.3)
    fig.suptitle(f"Full-scale steps, settle bench, {corner}, schematic", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=100)


def search(run, corner, png):
    vdd = VDD[corner]
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for name, label in (("up", "ratio +0.7 %"), ("dn", "ratio -0.7 %")):
        w = M.load(run / "spec" / "cal" / corner / name / "cal.dat",
                   ["time", "clk", "rst_n", "done", "t0", "t1", "t2", "t3", "t4"])
        t = w["time"]
        start = M.crossings(t, w["rst_n"], vdd / 2.0, "rise")[0]
        done = M.crossings(t, w["done"], vdd / 2.0, "rise")[0]
        cycles = np.arange(0.0, (done - start) / PERIOD + 2, 0.25)
        times = np.clip(start + cycles * PERIOD, t[0], t[-1])
        code = sum((M.at(t, w[f"t{b}"], times) > vdd / 2.0).astype(int) << b for b in range(5))
        ax.step(cycles, code, where="post", label=label)
    ax.set_xlabel("clock cycles from reset release")
    ax.set_ylabel("trim code")
    ax.set_ylim(-1, 32)
    ax.legend(frameon=False)
    ax.grid(alpha=0.3)
    ax.set_title(f"Calibration's code search, cal bench, {corner}, schematic", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=100)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", type=Path, help="a sign-off run's folder, such as build/signoff/micresidue")
    ap.add_argument("--out", type=Path, default=ROOT / "doc")
    a = ap.parse_args()
    transfer(a.run, "tt", a.out / "residue_transfer.png")
    settling(a.run, "ss_hot", a.out / "settling.png")
    search(a.run, "tt", a.out / "cal_search.png")


if __name__ == "__main__":
    main()
