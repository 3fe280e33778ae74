#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CALCTL = "rtl/calctl.sv"
MODEL = "model/micresidue.sv"
SEQUENCE = "tests/cases/calctl_sequence.sv"
BENCH = "tests/cases/calctl_model_tb.sv"
RESET = "tests/cases/calctl_reset_tb.sv"

RESET_PHASES = ["first calibration", "reset after done", "reset in the wait", "reset in the search",
                "reset pulse of 2 ns", "reset on a clock fall"]
CLOCKS = ["running", "stopped"]

BUILD_SECONDS = 300
RUN_SECONDS = 120


class CheckError(Exception):
    pass


# TOOLS
def run(args, cwd, timeout):
    if shutil.which(args[0]) is None:
        raise CheckError(f"{args[0]} not found")
    try:
        done = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{args[0]} timed out after {timeout} s") from None
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise CheckError(f"{args[0]} exited with {done.returncode}:\n{text[-3000:]}")
    # vvp reports some run-time errors on stderr and still exits 0
    if re.search(r"error", done.stderr, re.IGNORECASE):
        raise CheckError(f"{args[0]} reports an error:\n{done.stderr[-3000:]}")
    return done.stdout


def sources(root, names):
    paths = [Path(root) / name for name in names]
    for path in paths:
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    return [str(path) for path in paths]


# RESET TEST (ICARUS)
def parse_reset_log(text, clock):
    """Names of the outputs left unknown in one run of the reset test."""
    phases = {}
    unknown = set()
    end = None
    for line in text.splitlines():
        if line.startswith(("ERROR", "NOTDONE")):
            raise CheckError(f"reset test, clock {clock}: {line}")
        if line.startswith("UNKNOWN "):
            found = re.fullmatch(r"UNKNOWN (\S+) at [0-9.]+ ns in (.+)", line)
            if not found:
                raise CheckError(f"reset test, clock {clock}: garbled line '{line}'")
            unknown.add(found[1])
        elif line.startswith("PHASE "):
            found = re.fullmatch(r"PHASE (.+) checks (\d+) unknown (\d+)((?: \S+)*)", line)
            if not found or found[1] in phases:
                raise CheckError(f"reset test, clock {clock}: garbled line '{line}'")
            names = found[4].split()
            if int(found[3]) != len(names):
                raise CheckError(f"reset test, clock {clock}: garbled line '{line}'")
            phases[found[1]] = (int(found[2]), set(names))
        elif line.startswith("END"):
            found = re.fullmatch(r"END clock (\S+) checks (\d+) unknown (\d+)", line)
            if not found or end is not None:
                raise CheckError(f"reset test, clock {clock}: garbled line '{line}'")
            end = found
    if end is None:
        raise CheckError(f"reset test, clock {clock}: no END line, the run did not finish")
    if end[1] != clock:
        raise CheckError(f"reset test: clock {end[1]} reported for clock {clock}")
    expected = [f"power-up, clock {clock}"] + RESET_PHASES
    if sorted(phases) != sorted(expected):
        raise CheckError(f"reset test, clock {clock}: phases {sorted(phases)}, expected {sorted(expected)}")
    for name, (checks, _) in phases.items():
        if checks < 100:
            raise CheckError(f"reset test, clock {clock}: only {checks} checks in {name}")
    in_phases = set().union(*(names for _, names in phases.values()))
    if in_phases != unknown or int(end[3]) != len(unknown) or int(end[2]) != sum(c for c, _ in phases.values()):
        raise CheckError(f"reset test, clock {clock}: counts disagree")
    return unknown


def read_reset_logs(texts):
    """Outputs left unknown in any run of the reset test (texts by clock case), and the log lines
    that name them; every clock case must be there."""
    if sorted(texts) != sorted(CLOCKS):
        raise CheckError(f"reset test: runs {sorted(texts)}, expected {sorted(CLOCKS)}")
    unknown = set()
    lines = []
    for clock in CLOCKS:
        unknown |= parse_reset_log(texts[clock], clock)
        lines += [line for line in texts[clock].splitlines() if line.startswith("UNKNOWN")]
    return unknown, lines


def reset_test(root, work, calctl=CALCTL):
    exe = Path(work) / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(exe)] + sources(root, [RESET, calctl]), work, BUILD_SECONDS)
    texts = {}
    for clock in CLOCKS:
        texts[clock] = run(["vvp", "-n", str(exe), f"+clock={clock}"], work, RUN_SECONDS)
        (Path(work) / f"reset_{clock}.log").write_text(texts[clock])
    return read_reset_logs(texts)


# LOGIC BENCH (VERILATOR, AROUND THE MODEL)
def parse_bench_log(text):
    """Cases of the logic bench as (name, passed, detail); every case must be there exactly once."""
    cases = {}
    end = None
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise CheckError(f"logic bench: {line}")
        if line.startswith("CASE "):
            found = re.fullmatch(r"CASE (\S+) (PASS|FAIL)(?: (.*))?", line)
            if not found or found[1] in cases:
                raise CheckError(f"logic bench: garbled line '{line}'")
            cases[found[1]] = (found[2] == "PASS", found[3] or "")
        elif line.startswith("END"):
            found = re.fullmatch(r"END cases (\d+) failures (\d+)", line)
            if not found or end is not None:
                raise CheckError(f"logic bench: garbled line '{line}'")
            end = (int(found[1]), int(found[2]))
    if end is None:
        raise CheckError("logic bench: no END line, the run did not finish")
    failures = [name for name, (passed, _) in cases.items() if not passed]
    if end != (len(cases), len(failures)) or not cases:
        raise CheckError(f"logic bench: {len(cases)} cases and {len(failures)} failures read, "
                         f"the bench reports {end[0]} and {end[1]}")
    return [(name, passed, detail) for name, (passed, detail) in cases.items()]


def logic_bench(root, work, calctl=CALCTL):
    build = Path(work) / "verilator"
    # unoptimised C++: the bench runs for a fraction of a second, and -Os builds four times slower
    run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", "calctl_model_tb",
         "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         "--Mdir", str(build), "-o", "calctl_model_tb"] + sources(root, [BENCH, SEQUENCE, calctl, MODEL]),
        work, BUILD_SECONDS)
    text = run([str(build / "calctl_model_tb")], work, RUN_SECONDS)
    (Path(work) / "bench.log").write_text(text)
    return parse_bench_log(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--only", choices=["bench", "reset"])
    args = parser.parse_args()
    if not args.work:
        parser.error("no run folder: give --work or run under signoff")
    root = Path.cwd()
    Path(args.work).mkdir(parents=True, exist_ok=True)
    failed = False

    if args.only != "reset":
        try:
            cases = logic_bench(root, args.work)
            for name, passed, detail in cases:
                if not passed:
                    print(f"# miss: {name}: {detail}")
            for line in (Path(args.work) / "bench.log").read_text().splitlines():
                if line.startswith("# "):
                    print(line)
            print(f"# logic bench: {len(cases)} cases, Verilator, calctl around the model")
            print(f"bench_failures = {sum(not passed for _, passed, _ in cases)}")
        except CheckError as error:
            print(f"logic.py: error: {error}", file=sys.stderr)
            failed = True

    if args.only != "bench":
        try:
            unknown, lines = reset_test(root, args.work)
            for line in lines:
                print(f"# {line}")
            print(f"# reset test: clock running and stopped at power-up, five resets mid-run, Icarus")
            print(f"reset_unknowns = {len(unknown)}")
        except CheckError as error:
            print(f"logic.py: error: {error}", file=sys.stderr)
            failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
