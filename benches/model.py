#!/usr/bin/env python3
"""Model bench: the stage model's parameters from block runs at the corner, then its figures."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as M  # noqa: E402

PERIOD = 200e-9

# SETTLING
# tau from the last times the error exceeds 1 % and 0.01 % of the final residue, slew as the
# largest rate while the residue passes from 10 % to 90 % of its final value
TAU_BAND = (1e-2, 1e-4)
SLEW_BAND = (0.1, 0.9)

# FEEDBACK FACTOR
# |T| / |A| of the loop bench at 10 MHz: far above the DC paths' poles (about 0.3 MHz) and below
# the crossover, where both are set by the capacitors
BETA_FREQ = 10e6

# CALIBRATION
POWER_UPS = 10000
RATIO_ENDS = (0.007, -0.007)
KERR_SIGMA = 3.0e-4        # sigma of K / (G / 2) over the mismatch seeds (gain bench, 30 seeds)
FAIL_PCT = 0.1
CAL_CYCLES = 40
DRAW_SEED = 1

# NOISE AND PREAMP AT THE CORNER
# The noise and preamp decks take about 3 CPU-minutes each a corner, more than the rest of this
# bench together, so the model takes their figures from runs of those benches at each corner
# (signoff sim, schematic): the noise bench's vn_in_uv at 85 C (the noise row's temperature) and
# the preamp bench's gain_vv and offset_uv. The preamp bench's offset is -(VOP - VON) / gain at
# a zero input, so the model's VOS_PRE is its negative.
CORNER_FIGURES = {      # vn_in_uv, gain_vv, offset_uv
    "tt":      (163.00, 366.32, 25.98),
    "ss_cold": (157.59, 393.43, 35.82),
    "ss_hot":  (157.59, 340.60, 30.25),
    "ff_cold": (171.72, 362.04, 101.80),
    "ff_hot":  (171.72, 265.66, 106.55),
}
# OTA gain at +-0.7 V differential output, from the ota bench at each corner (signoff sim,
# schematic, its a0_pos_db and a0_neg_db). That deck solves each point of its sweep by gmin stepping
# and takes about 3 CPU-minutes a corner, so it is not rerun here.
OTA_EDGE_DB = {         # a0_pos_db, a0_neg_db
    "tt":      (95.67, 95.67),
    "ss_cold": (91.86, 91.86),
    "ss_hot":  (85.93, 85.93),
    "ff_cold": (98.50, 98.50),
    "ff_hot":  (95.88, 95.88),
}
# The autozero's kT/C is that of the preamp's 200 fF input capacitors, both sides, at 85 C, as
# the cal bench sizes it. The latch offset on the preamp path is drawn a power-up from the
# comparator's budget (40 mV at 3 sigma), since the corner runs have no mismatch.
PRE_CIN = 200e-15
NOISE_TEMP_C = 85.0
LATCH_SIGMA = 40e-3 / 3.0
BOLTZMANN = 1.380649e-23

# TONE
TONE_POINTS = 4096
TONE_CYCLES = 401
TONE_AMPLITUDE = 0.566     # -0.5 dBFS of 0.6 V
MODEL_SEED = 1

DECKS = ("loop", "gain", "trim_step")

MODEL_SOURCES = ["benches/model_tb.sv", "model/micresidue.sv", "rtl/calctl.sv"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- decks

def subckt_names(text):
    return {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def resolve(text, base, provided):
    """Deck text with every .include made absolute or inlined: a file whose subcircuits all come
    from the sign-off netlist is dropped, any other is inlined (its own includes resolved)."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if not m:
            out.append(line)
            continue
        path = (base / m.group(1).strip("'\"")).resolve()
        try:
            inner = path.read_text()
        except OSError as e:
            raise BenchError(f"cannot read {path}: {e}")
        names = subckt_names(inner)
        if names and names <= provided:
            out.append(f"* {path.name}: from the sign-off netlist")
        else:
            out.append(f"* ---- {path.name}")
            out.extend(resolve(inner, path.parent, provided).splitlines())
    return "\n".join(out)


def edit_loop(body):
    """The loop deck, also writing |T| and |A| against frequency for the feedback factor."""
    lines = body.splitlines()
    ends = [k for k, l in enumerate(lines) if l.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise BenchError("the loop deck has no single .endc")
    extra = ["* model bench: |T| and |A| for the feedback factor",
             "let tmag = abs(td)", "let amag = a0v",
             "set wr_singlescale", "set wr_vecnames", "wrdata loop_beta.dat tmag amag"]
    return "\n".join(lines[:ends[0]] + extra + lines[ends[0]:])


EDITS = {"gain": lambda body: body, "loop": edit_loop, "trim_step": lambda body: body}


def write_deck(name, header, netlist, work):
    source = ROOT / "benches" / f"{name}.sp"
    title, body = source.read_text().split("\n", 1)
    provided = subckt_names(Path(netlist).read_text())
    body = resolve(EDITS[name](body), source.parent, provided)
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    return deck


FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NGSPICE_ERRORS = re.compile(r"^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|no such vector",
                            re.M)


def run_deck(deck):
    """Runs one deck in its folder; returns its printed figures and the CPU seconds it took."""
    log_path = deck.parent / "ngspice.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text()
    if process.returncode != 0 or NGSPICE_ERRORS.search(text):
        raise BenchError(f"ngspice failed on {deck.name} (exit {process.returncode}), see {log_path}")
    return parse_figures(text), usage.ru_utime + usage.ru_stime


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                raise BenchError(f"figure {m.group(1)} is not a number: {m.group(2)}")
            if not math.isfinite(value):
                raise BenchError(f"figure {m.group(1)} is not finite")
            figures[m.group(1)] = value
    return figures


def need(figures, deck, names):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"the {deck} deck printed no {', '.join(missing)}")
    return [figures[n] for n in names]


# ---------------------------------------------------------------- parameters

def feedback_factor(freq, tmag, amag, at=BETA_FREQ):
    """|T| / |A| at `at`, interpolated in log frequency."""
    freq, tmag, amag = (np.asarray(x, dtype=float) for x in (freq, tmag, amag))
    if freq.size < 2 or not (freq[0] < at < freq[-1]):
        raise BenchError(f"the loop's sweep does not span {at:g} Hz")
    if np.any(amag <= 0) or not np.all(np.isfinite(tmag / amag)):
        raise BenchError("the loop's |A| is not positive and finite")
    beta = float(np.interp(np.log10(at), np.log10(freq), tmag / amag))
    if not 0.0 < beta < 1.0:
        raise BenchError(f"feedback factor {beta:.4f} lies outside 0 to 1")
    return beta


def read_table(path, columns):
    """A frequency-scale wrdata file (vector names in the first line) as a dict of arrays."""
    try:
        return M.load(str(path), columns, scale="frequency", min_rows=2)
    except M.MeasureError as e:
        raise BenchError(str(e))


def step_response(t, r, final, t_start):
    """tau and slew of one residue step that starts at t_start and ends at `final`."""
    if abs(final) < 0.1:
        raise BenchError(f"final residue {final:.3f} V is no full-scale step")
    m = t >= t_start
    t, r = t[m] - t_start, r[m]
    if t.size < 10:
        raise BenchError("too few samples in the step")
    error = np.abs(r - final) / abs(final)
    times = []
    for level in TAU_BAND:
        above = np.nonzero(error > level)[0]
        if not above.size or above[-1] == t.size - 1:
            raise BenchError(f"the step does not settle within {level:g} of its final value")
        times.append(t[above[-1]])
    tau = (times[1] - times[0]) / math.log(TAU_BAND[0] / TAU_BAND[1])
    share = r / final
    lo = np.nonzero(share >= SLEW_BAND[0])[0]
    hi = np.nonzero(share >= SLEW_BAND[1])[0]
    if not lo.size or not hi.size:
        raise BenchError("the step never passes 90 % of its final value")
    a, b = max(lo[0] - 1, 0), hi[0] + 1
    rate = np.abs(np.diff(r[a:b + 1]) / np.diff(t[a:b + 1]))
    if tau <= 0 or not rate.size:
        raise BenchError("no time constant or slew rate in the step")
    return tau, float(np.max(rate))


def settling(w, vdd, steps, t_from):
    """tau (the largest) and slew (the smallest) over the steps at the given conversions (counted
    from t_from), each from the CLK fall that starts its phi2 to the residue read at P2E's fall."""
    c = M.read_conversions(w, vdd, t_from)
    t = w["time"]
    r = w["resp"] - w["resn"]
    clk_fall = M.crossings(t, w["clk"], vdd / 2.0, "fall")
    taus, slews = [], []
    for k in steps:
        if k >= len(c["ts"]):
            raise BenchError(f"conversion {k} is not in the record")
        start = clk_fall[clk_fall <= c["ts"][k] + M.READ_BEFORE + 1e-12]
        if not start.size:
            raise BenchError("no CLK fall before a sampling instant")
        m = t <= c["tr"][k]
        tau, slew = step_response(t[m], r[m], c["res"][k], start[-1])
        taus.append(tau)
        slews.append(slew)
    return max(taus), min(slews)


def stage_offset(c, by, g):
    """Residue at Vin = 0 in the D = 0 region, from the two D = 0 conversions."""
    a, b = by["tm0"], by["tp0"]
    return (c["res"][a] + c["res"][b]) / 2.0 - g * (c["vin"][a] + c["vin"][b]) / 2.0


GAIN_FROM = 0.25e-6        # the gain deck's first sampling instant lies after this


def gain_parameters(w, vdd):
    c = M.read_conversions(w, vdd, GAIN_FROM)
    plan, regions = M.GAIN_PLAN, M.GAIN_REGIONS
    g = M.gain_figures(c, plan, regions)
    by = M.check_plan(c, plan)
    rt = M.refterm(c, by, g["slopes"]["z"])
    tau, slew = settling(w, vdd, [by["m1"], by["p2"]], GAIN_FROM)
    return {
        "c": c, "slopes": g["slopes"],
        "kerr": float(np.mean(rt["errs"])) / 100.0,
        "vref": rt["vref"],
        "vos": stage_offset(c, by, g["slopes"]["z"]),
        "tau_ns": tau * 1e9, "slew_v_per_ns": slew * 1e-9,
    }


# ---------------------------------------------------------------- figures

def gain_agreement(model_slopes, transistor_slopes):
    """|G_model / G_transistors - 1| in %, the worst region."""
    if set(model_slopes) != set(transistor_slopes) or not model_slopes:
        raise BenchError("the model and the transistors have different regions")
    worst = 0.0
    for region, g in transistor_slopes.items():
        if not (math.isfinite(g) and g > 0 and math.isfinite(model_slopes[region])):
            raise BenchError(f"slope of region {region} is not positive and finite")
        worst = max(worst, abs(model_slopes[region] / g - 1.0) * 100.0)
    return worst


def sfdr(y, tone_bin):
    """Worst spur against the tone, dB, of a coherent record (no window)."""
    y = np.asarray(y, dtype=float)
    if y.size < 16 or not np.all(np.isfinite(y)):
        raise BenchError("the tone record is short or not finite")
    spectrum = np.abs(np.fft.rfft(y - np.mean(y)))
    if not 0 < tone_bin < spectrum.size - 1:
        raise BenchError(f"tone bin {tone_bin} lies outside the spectrum")
    if int(np.argmax(spectrum)) != tone_bin:
        raise BenchError(f"the largest bin is {int(np.argmax(spectrum))}, not the tone's {tone_bin}")
    spurs = np.delete(spectrum[1:], tone_bin - 1)
    return float(20.0 * math.log10(spectrum[tone_bin] / np.max(spurs)))


def reference_error_pct(kerr, code, step_pct):
    """K(code) / (G / 2) - 1 in %, as the model makes K."""
    return ((1.0 + kerr) * (1.0 + step_pct / 100.0 * (code - 16.0)) - 1.0) * 100.0


def cal_failures(rows, step_pct):
    """rows of (kerr, code, sat, cycles): failures (error beyond FAIL_PCT, or not done within
    CAL_CYCLES) and the largest |error| in %."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or not rows.shape[0]:
        raise BenchError("no power-ups to count")
    if not np.all(np.isfinite(rows)):
        raise BenchError("a power-up's result is not finite")
    error = np.abs(reference_error_pct(rows[:, 0], rows[:, 1], step_pct))
    late = (rows[:, 3] < 0) | (rows[:, 3] > CAL_CYCLES)
    return int(np.sum((error > FAIL_PCT) | late)), float(np.max(error))


def part_draws(kerr, end, count, seed):
    """A power-up's part: K(16) / (G / 2) - 1 (the corner's value, the counterpart ratio moved by
    `end` and drawn from the mismatch spread) and its latch offset on the preamp path."""
    rng = np.random.default_rng(seed)
    ratio = (1.0 + kerr) * (1.0 + end) * (1.0 + rng.normal(0.0, KERR_SIGMA, count)) - 1.0
    return np.column_stack([ratio, rng.normal(0.0, LATCH_SIGMA, count)])


# ---------------------------------------------------------------- model runs

def corner_figures(corner):
    if corner not in CORNER_FIGURES:
        raise BenchError(f"no noise and preamp figures for corner {corner}")
    if corner not in OTA_EDGE_DB:
        raise BenchError(f"no OTA gain at the output's edges for corner {corner}")
    noise_uv, gain, offset_uv = CORNER_FIGURES[corner]
    a_pos_db, a_neg_db = OTA_EDGE_DB[corner]
    return {"vn_rms": noise_uv * 1e-6, "pre_gain": gain, "vos_pre": -offset_uv * 1e-6,
            "a_pos_db": a_pos_db, "a_neg_db": a_neg_db}


def model_parameters(p):
    noise_az = math.sqrt(2.0 * BOLTZMANN * (NOISE_TEMP_C + 273.15) / PRE_CIN)
    return {
        "A0_DB": p["a0_db"], "A_POS_DB": p["a_pos_db"], "A_NEG_DB": p["a_neg_db"], "BETA": p["beta"], "TAU_NS": p["tau_ns"],
        "SLEW_V_PER_NS": p["slew_v_per_ns"], "TRIM_STEP_PCT": p["trim_step_pct"],
        "HALF_STEP_PCT": p["half_step_pct"], "VN_RMS": p["vn_rms"], "VN_AZ_RMS": noise_az,
        "VOS_STAGE": p["vos"], "VOS_PRE": p["vos_pre"], "PRE_GAIN": p["pre_gain"],
        "VREF": p["vref"], "SEED": MODEL_SEED,
    }


def build_model(work, parameters):
    folder = work / "model"
    folder.mkdir(parents=True, exist_ok=True)
    args = ["verilator", "--binary", "--timing", "-Wall", "-Wno-PINCONNECTEMPTY", "-O2", "-j", "1",
            "--top-module", "model_tb", "--Mdir", str(folder / "obj"), "-o", "model_tb"]
    for name, value in parameters.items():
        args.append(f"-G{name}={value}" if isinstance(value, int) else f"-G{name}={float(value):.10g}")
    args += [str(ROOT / s) for s in MODEL_SOURCES]
    run = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(run.stdout + run.stderr)
    exe = folder / "obj" / "model_tb"
    if run.returncode != 0 or not exe.exists():
        raise BenchError(f"the model did not build, see {folder}/verilator.log")
    return exe


def run_model(exe, *plusargs):
    run = subprocess.run([str(exe)] + list(plusargs), cwd=exe.parent.parent, capture_output=True, text=True)
    if run.returncode != 0 or "model_tb: error" in run.stdout:
        raise BenchError(f"model run {' '.join(plusargs)} failed: {run.stdout.strip()[-300:]}")


def read_rows(path, width):
    rows = []
    for n, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split()
        if len(parts) != width:
            raise BenchError(f"{path}:{n}: {len(parts)} columns, expected {width}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise BenchError(f"{path}:{n}: unparsed line")
    if not rows:
        raise BenchError(f"{path}: no rows")
    return np.array(rows)


# ---------------------------------------------------------------- bench

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--power-ups", type=int, default=POWER_UPS)
    a = ap.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as e:
        print(f"model: error: the sign-off environment is missing or wrong: {e}", file=sys.stderr)
        return 1
    try:
        figures = bench(header, netlist, work, vdd, corner, a.power_ups)
    except (BenchError, M.MeasureError, OSError) as e:
        print(f"model: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench(header, netlist, work, vdd, corner, power_ups):
    p = corner_figures(corner)

    # BLOCK RUNS
    decks = {name: write_deck(name, header, netlist, work) for name in DECKS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(decks, pool.map(run_deck, decks.values())))
    for name, (_, cpu) in results.items():
        print(f"# {name} deck: {cpu:.0f} s of CPU")

    # PARAMETERS
    p["a0_db"], = need(results["loop"][0], "loop", ["a0_db"])
    loop = read_table(decks["loop"].parent / "loop_beta.dat", ["frequency", "tmag", "amag"])
    p["beta"] = feedback_factor(loop["frequency"], loop["tmag"], loop["amag"])
    step, half = need(results["trim_step"][0], "trim_step", ["trim_step_pct", "trim_hs_pct"])
    if not step > 0 or not half < 0:
        raise BenchError("the trim step is not positive or the half step not negative")
    p["trim_step_pct"], p["half_step_pct"] = step, half
    w = M.load(str(decks["gain"].parent / "gain.dat"),
               ["time", "clk", "xst.p1e", "p2e", "inp", "inn", "refp", "refn", "resp", "resn",
                "vcm", "dp", "dn"])
    g = gain_parameters(w, vdd)
    p.update({k: g[k] for k in ("kerr", "vref", "vos", "tau_ns", "slew_v_per_ns")})
    parameters = model_parameters(p)
    exe = build_model(work, parameters)

    # GAIN AGAINST THE TRANSISTORS
    c = g["c"]
    plan = M.GAIN_PLAN
    plan_file = work / "model" / "gain_plan.txt"
    plan_file.write_text("".join(f"{c['vin'][k]:.9e} {d}\n" for k, (_, _, d) in enumerate(plan)))
    run_model(exe, "+gain", f"+in={plan_file}", f"+out={work / 'model' / 'gain.out'}")
    rows = read_rows(work / "model" / "gain.out", 3)
    if len(rows) != len(plan):
        raise BenchError(f"the model converted {len(rows)} of the plan's {len(plan)} inputs")
    cm = {"vin": rows[:, 0], "d": rows[:, 1].astype(int), "res": rows[:, 2],
          "vref": np.full(len(rows), p["vref"])}
    model_slopes = M.gain_figures(cm, plan, M.GAIN_REGIONS)["slopes"]
    agree = gain_agreement(model_slopes, g["slopes"])
    for region in ("m", "z", "p"):
        print(f"# slope {region}: transistors {g['slopes'][region]:.7f}, model {model_slopes[region]:.7f}")

    # CALIBRATION
    populations = [("mismatch spread", 0.0)] + [(f"ratio {e * 100:+.1f} %", e) for e in RATIO_ENDS]
    counts, worst_error = [], 0.0
    for n, (label, end) in enumerate(populations):
        draws = work / "model" / f"ratios{n}.txt"
        np.savetxt(draws, part_draws(p["kerr"], end, power_ups, DRAW_SEED + n), fmt="%.9e")
        out = work / "model" / f"cal{n}.out"
        run_model(exe, "+cal", f"+in={draws}", f"+out={out}")
        rows = read_rows(out, 5)
        if len(rows) != power_ups:
            raise BenchError(f"{len(rows)} of {power_ups} power-ups finished ({label})")
        failures, worst = cal_failures(rows[:, [0, 2, 3, 4]], p["trim_step_pct"])
        per_10k = failures * 1e4 / power_ups
        print(f"# calibration, {label}: {failures} failures in {power_ups} power-ups, "
              f"worst |error| {worst:.4f} %, codes {int(rows[:, 2].min())} to {int(rows[:, 2].max())}")
        counts.append(per_10k)
        worst_error = max(worst_error, worst)

    # TONE
    out = work / "model" / "tone.out"
    run_model(exe, "+tone", f"+kerr={p['kerr']:.9e}", f"+points={TONE_POINTS}",
              f"+cycles={TONE_CYCLES}", f"+amplitude={TONE_AMPLITUDE}", f"+out={out}")
    rows = read_rows(out, 3)
    if len(rows) != TONE_POINTS:
        raise BenchError(f"the tone record holds {len(rows)} of {TONE_POINTS} conversions")
    y = rows[:, 2] + rows[:, 1] * p["vref"]

    return {
        "gain_agree_pct": agree,
        "sfdr_db": sfdr(y, TONE_CYCLES),
        "cal_failures": max(counts),
        "cal_worst_pct": worst_error,
        "a0_db": p["a0_db"],
        "beta": p["beta"],
        "tau_ns": p["tau_ns"],
        "slew_v_per_ns": p["slew_v_per_ns"],
        "trim_step_pct": p["trim_step_pct"],
        "kerr_pct": p["kerr"] * 100.0,
    }


if __name__ == "__main__":
    sys.exit(main())
