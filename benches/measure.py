#!/usr/bin/env python3
"""Measurements of the micresidue stage benches, from the waveforms a deck writes.

Each stage bench (function, gain, settle, cal) runs a transient in ngspice, linearises it and writes
the vectors it needs with `wrdata` (wr_singlescale, wr_vecnames) into its run folder. This script
reads that file and prints the bench's figures as `name = number`, which the sign-off tool judges.

Conventions (micresidue architecture, sections 5 and 6): Vin = INP - INN read at the pins at the
sampling instant (P1E's fall); the residue R = RESP - RESN read at P2E's fall, when the next stage
samples it (design review L4); Vref = REFP - REFN read at the pins at the same P2E fall (design
review L5b); D read from the stage's DP/DN outputs at that P2E fall. Each is read READ_BEFORE
(0.5 ns) ahead of the 50 % crossing of its edge: at the crossing itself the comparators' kick-back
(at P1E's fall) and the next stage's own switch (at P2E's fall) are already moving the pins for a
nanosecond or two, and what a switch samples is the voltage as it starts to open.

A conversion k is the pair (sampling instant k, the first P2E fall after it). A missing file, a
missing vector, an unparsed line, too few conversions or a NaN is an error (exit status 1): no
figure is printed from an input that could not be read.

Usage: measure.py KIND FILE [FILE ...] [--vdd V] [--from T] [options]
  function  staircase with own decisions: residue_err_mv, out_cm_mv, power_mw, conversions
  gain      forced decisions at the points of the gain bench: gain_err_pct, gain_dev_pct,
            refterm_pretrim_pct, vref_mv
  settle    full-scale steps: settle_err_pct
  cal       after calibration, one file per calibration run: refterm_err_pct, cal_cycles, cal_code
  cal_null  the calibration's null against the reference-term figure at mid code
  trim_range  the reference term at codes 16, 31 and 0: c31_pct, c0_pct, step_pct, refterm_c16_pct
"""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


READ_BEFORE = 0.5e-9  # read each value this long before the 50 % crossing of its edge


# ---------------------------------------------------------------- reading

def load(path, need, scale="time", min_rows=10):
    """Read a wrdata file (single scale, vector names in the first line) into a dict of arrays."""
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = []
            for n, line in enumerate(f, start=2):
                parts = line.split()
                if not parts:
                    continue
                if len(parts) != len(header):
                    raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
                try:
                    rows.append([float(p) for p in parts])
                except ValueError:
                    raise MeasureError(f"{path}:{n}: unparsed line: {line.strip()[:60]}")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    if not header or header[0].lower() != scale:
        raise MeasureError(f"{path}: first column is not {scale} (header {header[:3]})")
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")

    # wrdata prints nine digits, so two time points closer than that at a breakpoint print alike:
    # keep the later of the two, and fail on a scale that goes back
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: {scale} is not increasing")
    data = data[np.append(step > 0, True)]
    out = {}
    for i, name in enumerate(header):
        out[normalise(name)] = data[:, i]
    missing = [v for v in need if v not in out]
    if missing:
        raise MeasureError(f"{path}: missing vectors {missing} (has {sorted(out)})")
    return out


def normalise(name):
    """'v(xst.p2e)' -> 'xst.p2e', 'i(vsup)' -> 'i:vsup', 'time' -> 'time'; lower case."""
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        return n[2:-1]
    if n.startswith("i(") and n.endswith(")"):
        return "i:" + n[2:-1]
    if n.endswith("#branch"):
        return "i:" + n[: -len("#branch")]
    return n


# ---------------------------------------------------------------- primitives

def crossings(t, v, level, edge):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(t, v, times):
    """Values of v at the given times (linear interpolation); times must lie inside t."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling time lies outside the simulated interval")
    return np.interp(times, t, v)


def conversions(w, vdd, t_from):
    """Sampling instants (P1E falls after t_from) and the P2E fall that follows each one."""
    half = vdd / 2.0
    ts = crossings(w["time"], w["xst.p1e"], half, "fall")
    tr = crossings(w["time"], w["p2e"], half, "fall")
    ts = ts[ts >= t_from]
    pairs = []
    for s in ts:
        later = tr[tr > s]
        if later.size:
            pairs.append((s, later[0]))
    if not pairs:
        raise MeasureError("no complete conversion after t_from")
    return np.array(pairs)


def read_conversions(w, vdd, t_from):
    """Per conversion: sampling time, read time, Vin, R, Vref, D, output common mode."""
    pairs = conversions(w, vdd, t_from)
    t = w["time"]
    ts, tr = pairs[:, 0] - READ_BEFORE, pairs[:, 1] - READ_BEFORE
    vin = at(t, w["inp"], ts) - at(t, w["inn"], ts)
    res = at(t, w["resp"], tr) - at(t, w["resn"], tr)
    vref = at(t, w["refp"], tr) - at(t, w["refn"], tr)
    cm = (at(t, w["resp"], tr) + at(t, w["resn"], tr)) / 2.0 - at(t, w["vcm"], tr)
    dp = at(t, w["dp"], tr) > vdd / 2.0
    dn = at(t, w["dn"], tr) > vdd / 2.0
    if np.any(dp & dn):
        raise MeasureError("DP and DN both high in one conversion")
    d = dp.astype(int) - dn.astype(int)
    return {"ts": ts, "tr": tr, "vin": vin, "res": res, "vref": vref, "d": d, "cm": cm}


def cycle_average(t, y, tclk_rise, t_from):
    """Average of y over the whole clock cycles between rising edges after t_from."""
    edges = tclk_rise[tclk_rise >= t_from]
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges to average power over")
    a, b = edges[0], edges[-1]
    m = (t >= a) & (t <= b)
    tt, yy = t[m], y[m]
    return np.trapezoid(yy, tt) / (tt[-1] - tt[0]) if hasattr(np, "trapezoid") else np.trapz(yy, tt) / (tt[-1] - tt[0])


# ---------------------------------------------------------------- figures

def function_figures(w, vdd, vcm, t_from):
    c = read_conversions(w, vdd, t_from)
    ideal = 2.0 * c["vin"] - c["d"] * c["vref"]
    err = c["res"] - ideal
    tclk = crossings(w["time"], w["clk"], vdd / 2.0, "rise")
    # supply power: the bench's supply source current, negative out of the source
    p = cycle_average(w["time"], -w["i:vsup"] * vdd, tclk, t_from)
    return {
        "residue_err_mv": float(np.max(np.abs(err)) * 1e3),
        "out_cm_mv": float(np.max(np.abs(c["cm"])) * 1e3),
        "power_mw": float(p * 1e3),
        "conversions": int(len(err)),
    }, c, err


def check_plan(c, plan):
    """Map each label of the plan to its conversion, checking the forced D and the input."""
    if len(c["res"]) < len(plan):
        raise MeasureError(f"{len(c['res'])} conversions, the plan has {len(plan)}")
    by = {}
    for k, (label, vnom, dforced) in enumerate(plan):
        if c["d"][k] != dforced:
            raise MeasureError(f"conversion {k} ({label}): D = {c['d'][k]}, forced {dforced}")
        if abs(c["vin"][k] - vnom) > 0.02:
            raise MeasureError(f"conversion {k} ({label}): Vin {c['vin'][k]:.4f} V, planned {vnom}")
        by[label] = k
    return by


def slope(c, by, a, b):
    """End-point slope dR/dVin between the conversions labelled a and b."""
    ka, kb = by[a], by[b]
    return (c["res"][kb] - c["res"][ka]) / (c["vin"][kb] - c["vin"][ka])


def gain_figures(c, plan, regions):
    """plan: list of (label, vin_nominal, d_forced) per conversion, in order; regions: the two
    labels that end each region, {'m': D = -1, 'z': D = 0, 'p': D = +1}.

    Labels 'tp0'/'tp1' are at +Vref/4 with D = 0 / +1, 'tm0'/'tm1' at -Vref/4 with D = 0 / -1.
    G is the worst region's end-point slope; the reference term is taken against the D = 0 slope.
    """
    by = check_plan(c, plan)
    if sorted(regions) != ["m", "p", "z"]:
        raise MeasureError(f"regions {sorted(regions)}, not m, z and p")
    for ends in regions.values():
        if not set(ends) <= set(by):
            raise MeasureError(f"the plan lacks {ends[0]} or {ends[1]}")
    g = {r: slope(c, by, *regions[r]) for r in ("m", "z", "p")}
    dev = {r: (g[r] / 2.0 - 1.0) * 100.0 for r in g}
    worst = max(dev, key=lambda r: abs(dev[r]))
    rt = refterm(c, by, g["z"])
    return {
        "gain_err_pct": abs(dev[worst]),
        "gain_dev_pct": dev[worst],
        "refterm_pretrim_pct": rt["signed_worst"],
        "refterm_abs_pct": rt["abs_worst"],
        "vref_mv": rt["vref"] * 1e3,
        "slopes": g,
    }


def refterm(c, by, g):
    """Reference-term error K Vref / (G Vref / 2) - 1 at both transitions (architecture, section 5).

    K Vref = R(Vt, D = 0) - R(Vt, D = +1) at +Vt (mirror at -Vt: R(-Vt, D = -1) - R(-Vt, D = 0)),
    corrected for the small difference of the two conversions' inputs by the slope G.
    Returns the signed error of the transition with the larger magnitude, and that magnitude.
    """
    errs = []
    vrefs = []
    for lo, hi, sign in (("tp0", "tp1", 1.0), ("tm1", "tm0", 1.0)):
        if lo not in by or hi not in by:
            raise MeasureError(f"the plan lacks {lo} or {hi}")
        ka, kb = by[lo], by[hi]
        step = (c["res"][ka] - c["res"][kb]) - g * (c["vin"][ka] - c["vin"][kb])
        vref = (c["vref"][ka] + c["vref"][kb]) / 2.0
        errs.append(sign * (step / (g * vref / 2.0) - 1.0) * 100.0)
        vrefs.append(vref)
    k = int(np.argmax(np.abs(errs)))
    return {"signed_worst": errs[k], "abs_worst": abs(errs[k]), "errs": errs,
            "vref": float(np.mean(vrefs))}


def settle_figures(w, vdd, t_from, t_settle):
    """Error 40 ns after the CLK edge that starts amplification, as % of the final value
    (the residue at P2E's fall), worst over the conversions after t_from."""
    t = w["time"]
    pairs = conversions(w, vdd, t_from)
    tclk_fall = crossings(t, w["clk"], vdd / 2.0, "fall")
    worst = 0.0
    finals = []
    for ts, tr in pairs:
        # the CLK fall that starts this amplification: the last one at or before the sampling instant
        cands = tclk_fall[tclk_fall <= ts + 1e-12]
        if not cands.size:
            raise MeasureError("no CLK fall before a sampling instant")
        t0 = cands[-1]
        if t0 + t_settle >= tr:
            raise MeasureError("the settling instant lies after P2E's fall")
        r40 = at(t, w["resp"], t0 + t_settle) - at(t, w["resn"], t0 + t_settle)
        tf = tr - READ_BEFORE
        rf = at(t, w["resp"], tf) - at(t, w["resn"], tf)
        if abs(rf[0]) < 0.1:
            raise MeasureError(f"final residue {rf[0]:.3f} V is no full-scale step")
        e = abs(r40[0] - rf[0]) / abs(rf[0]) * 100.0
        worst = max(worst, e)
        finals.append(rf[0])
    return {"settle_err_pct": worst, "steps": len(finals)}


def cal_run(w, vdd, t_from, plan, period):
    """One calibration run: cycles from reset release to done, chosen code, remaining error."""
    t = w["time"]
    trst = crossings(t, w["rst_n"], vdd / 2.0, "rise")
    tdone = crossings(t, w["done"], vdd / 2.0, "rise")
    if not trst.size:
        raise MeasureError("reset is never released")
    if not tdone.size:
        raise MeasureError("calibration never reports done")
    tcode = tdone[0] + period / 4.0
    code = 0
    for b in range(5):
        if at(t, w[f"t{b}"], tcode)[0] > vdd / 2.0:
            code |= 1 << b
    sat = at(t, w["sat"], tcode)[0] > vdd / 2.0
    c = read_conversions(w, vdd, max(t_from, tdone[0]))
    by = check_plan(c, plan)
    rt = refterm(c, by, slope(c, by, "tm0", "tp0"))
    return {"cycles": (tdone[0] - trst[0]) / period, "code": code, "sat": int(sat),
            "err_abs": rt["abs_worst"], "err_signed": rt["signed_worst"], "vref": rt["vref"]}


def cal_null_figures(c, w, plan):
    """The calibration's null against the reference-term figure at one code (cal_null bench).

    Pairs a0/b0, a1/b1 and a2/b2 are the calibration's comparisons (A: shorted input, D = -1;
    B: reference input, D = +1), the third with the half step; then the cal plan at +-Vref/4.
    The calibration's null is K / (G / 2) - 1 = -(R_B - R_A) / (G Vref) from the second pair,
    which follows a B as in the calibration. pre_null_pct is the same null read through the
    preamp: its outputs at b1 and b2 interpolated to zero across the half step (only while both
    lie within its linear range).
    """
    by = check_plan(c, plan)
    g = slope(c, by, "tm0", "tp0")
    figure = refterm(c, by, g)
    k = refterm(c, by, 2.0)
    res = c["res"]
    d1 = res[by["b1"]] - res[by["a1"]]
    d2 = res[by["b2"]] - res[by["a2"]]
    vref = c["vref"][by["b1"]]
    cal_null = -d1 / (g * vref) * 100.0
    half_step = -(d2 - d1) / (2.0 * vref) * 100.0
    out = {
        "null_pct": figure["signed_worst"],
        "gain_dev_pct": (g / 2.0 - 1.0) * 100.0,
        "k_err_pct": k["signed_worst"],
        "cal_null_pct": cal_null,
        "static_pct": cal_null - figure["signed_worst"],
        "half_step_pct": half_step,
    }
    t = w["time"]
    pre = at(t, w["xst.pvop"], c["tr"]) - at(t, w["xst.pvon"], c["tr"])
    v1, v2 = pre[by["b1"]], pre[by["b2"]]
    if max(abs(v1), abs(v2)) < PRE_LINEAR and v1 != v2:
        out["pre_null_pct"] = v1 * half_step / (v2 - v1)
    return out, (v1, v2)


def trim_range_figures(c, plan, codes):
    """The reference term 2K/G - 1 at each trim code, from three conversions a code (trim_range bench).

    sm: input shorted, D = -1 (R = +K Vref); sp: input shorted, D = +1 (R = -K Vref); rp: input on
    the reference, D = +1 (R = G Vref - K Vref). So 2K/G - 1 = (R_sm - R_sp) / (R_rp - R_sp) - 1,
    in which Vref cancels. The range is that figure at the end codes against the mid code (16).
    """
    by = check_plan(c, plan)
    res = c["res"]
    rt = {}
    for code in codes:
        sm, sp, rp = (res[by[f"{kind}{code}"]] for kind in ("sm", "sp", "rp"))
        two_k, g = sm - sp, rp - sp
        if two_k <= 0 or g <= 0:
            raise MeasureError(f"code {code}: 2K Vref {two_k:.4f} V, G Vref {g:.4f} V; both must be positive")
        rt[code] = (two_k / g - 1.0) * 100.0
    lo, mid, hi = min(codes), 16, max(codes)
    return {
        f"c{hi}_pct": rt[hi] - rt[mid],
        f"c{lo}_pct": rt[lo] - rt[mid],
        "step_pct": (rt[hi] - rt[lo]) / (hi - lo),
        f"refterm_c{mid}_pct": rt[mid],
    }


# the trim_range bench: three conversions at each code, in the order it runs them; with the input
# mux on, the pins read 0 V
TRIM_CODES = (16, 31, 0)
TRIM_RANGE_PLAN = [(f"{kind}{code}", 0.0, d) for code in TRIM_CODES
                   for kind, d in (("sm", -1), ("sp", 1), ("rp", 1))]


PRE_LINEAR = 0.35  # preamp output (V, differential) below which it is taken as linear

# the conversions of the gain bench, in the order it runs them, and the ends of its regions, which
# end at the transitions (D = -1: -0.6 to -0.15 V, D = 0: -0.15 to +0.15 V, D = +1: +0.15 to +0.6 V)
GAIN_PLAN = [
    ("m1", -0.60, -1), ("tm1", -0.15, -1), ("tm0", -0.15, 0),
    ("tp0", 0.15, 0), ("tp1", 0.15, 1), ("p2", 0.60, 1),
]
GAIN_REGIONS = {"m": ("m1", "tm1"), "z": ("tm0", "tp0"), "p": ("tp1", "p2")}

# the conversions that the cal bench runs after calibration, with the chosen code; G is the
# slope between the two D = 0 conversions that the transitions use anyway
CAL_PLAN = [
    ("tp0", 0.15, 0), ("tp1", 0.15, 1),
    ("tm0", -0.15, 0), ("tm1", -0.15, -1),
]

# the cal_null bench: three calibration pairs at mid code (the third with the half step), then
# the cal plan; A and B take their input through the input mux, so the pins read 0 V
CAL_NULL_PLAN = [
    ("a0", 0.0, -1), ("b0", 0.0, 1), ("a1", 0.0, -1), ("b1", 0.0, 1),
    ("a2", 0.0, -1), ("b2", 0.0, 1),
] + CAL_PLAN


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("kind", choices=["function", "gain", "settle", "cal", "cal_null", "trim_range"])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--vcm", type=float, default=0.9)
    ap.add_argument("--from", dest="t_from", type=float, required=True,
                    help="first sampling instant of the measurement (s)")
    ap.add_argument("--period", type=float, default=200e-9)
    ap.add_argument("--settle", type=float, default=40e-9)
    a = ap.parse_args(argv)
    try:
        base = ["time", "clk", "xst.p1e", "p2e", "inp", "inn", "refp", "refn", "resp",
                "resn", "vcm", "dp", "dn"]
        if a.kind == "function":
            if len(a.files) != 1:
                raise MeasureError("function takes one file")
            w = load(a.files[0], base + ["i:vsup"])
            f, c, err = function_figures(w, a.vdd, a.vcm, a.t_from)
            for k in range(len(err)):
                print(f"# conversion {k}: vin {c['vin'][k]*1e3:+9.3f} mV  D {c['d'][k]:+d}  "
                      f"R {c['res'][k]*1e3:+9.3f} mV  error {err[k]*1e3:+7.3f} mV")
            out = f
        elif a.kind == "gain":
            if len(a.files) != 1:
                raise MeasureError("gain takes one file")
            w = load(a.files[0], base)
            c = read_conversions(w, a.vdd, a.t_from)
            g = gain_figures(c, GAIN_PLAN, GAIN_REGIONS)
            for k, (label, _, _) in enumerate(GAIN_PLAN):
                print(f"# {label}: vin {c['vin'][k]*1e3:+9.3f} mV  D {c['d'][k]:+d}  "
                      f"R {c['res'][k]*1e3:+9.3f} mV")
            for region, value in g["slopes"].items():
                print(f"# slope {region}: {value:.6f}")
            out = {k: g[k] for k in ("gain_err_pct", "gain_dev_pct", "refterm_pretrim_pct", "vref_mv")}
        elif a.kind == "settle":
            if len(a.files) != 1:
                raise MeasureError("settle takes one file")
            w = load(a.files[0], base)
            out = settle_figures(w, a.vdd, a.t_from, a.settle)
        elif a.kind == "cal_null":
            if len(a.files) != 1:
                raise MeasureError("cal_null takes one file")
            w = load(a.files[0], base + ["xst.pvop", "xst.pvon"])
            c = read_conversions(w, a.vdd, a.t_from)
            out, (v1, v2) = cal_null_figures(c, w, CAL_NULL_PLAN)
            print(f"# preamp output at B's read: {v1 * 1e3:+.2f} mV, with the half step {v2 * 1e3:+.2f} mV")
            if "pre_null_pct" not in out:
                print("# the preamp is outside its linear range: no pre_null_pct")
        elif a.kind == "trim_range":
            if len(a.files) != 1:
                raise MeasureError("trim_range takes one file")
            w = load(a.files[0], base)
            c = read_conversions(w, a.vdd, a.t_from)
            out = trim_range_figures(c, TRIM_RANGE_PLAN, TRIM_CODES)
            for k, (label, _, _) in enumerate(TRIM_RANGE_PLAN):
                print(f"# {label}: D {c['d'][k]:+d}  R {c['res'][k]*1e3:+9.3f} mV  "
                      f"Vref {c['vref'][k]*1e3:.3f} mV")
        else:
            runs = []
            for path in a.files:
                w = load(path, base + ["rst_n", "done", "sat", "t0", "t1", "t2", "t3", "t4"])
                r = cal_run(w, a.vdd, a.t_from, CAL_PLAN, a.period)
                print(f"# {'/'.join(path.split('/')[-2:])}: code {r['code']} sat {r['sat']} cycles "
                      f"{r['cycles']:.2f} error {r['err_signed']:+.4f} %")
                runs.append(r)
            worst = max(runs, key=lambda r: r["err_abs"])
            out = {"refterm_err_pct": worst["err_abs"],
                   "cal_cycles": max(r["cycles"] for r in runs),
                   "cal_code": worst["code"], "cal_sat": max(r["sat"] for r in runs),
                   "vref_mv": worst["vref"] * 1e3}
    except MeasureError as e:
        print(f"measure.py: error: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        if isinstance(v, float) and not math.isfinite(v):
            print(f"measure.py: error: {k} is not finite", file=sys.stderr)
            return 1
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
