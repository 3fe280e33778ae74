#!/usr/bin/env python3
"""Runs the loop bench on the core's extraction, opened at the OTA's input and VCMFB gates."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# (model, net, new port, least count): devices of that model whose gate is on net get the port
GATES = [
    ("sky130_fd_pr__nfet_01v8_lvt", "XM", "XMG", 2),
    ("sky130_fd_pr__nfet_01v8_lvt", "XP", "XPG", 2),
    ("sky130_fd_pr__nfet_01v8", "vcmfb", "VCMFBG", 2),
]
# inner nets the bench reaches as ports
EXPOSE = ["vcmfb", "vbcm"]


class BenchError(Exception):
    pass


def subckt_block(text, name):
    """The lines of '.subckt NAME ... .ends', continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    start = next((i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", l, re.I)), None)
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise BenchError(f".subckt {name} has no .ends")
    return lines[start:end + 1]


def open_loop(block, gates=GATES, expose=EXPOSE):
    """Returns the block as .subckt core_loop, the gates moved to new ports and the exposed nets added."""
    out = []
    counts = {g[2]: 0 for g in gates}
    nets = set()
    for line in block[1:]:
        tok = line.split()
        if tok and tok[0][0] in "xX" and len(tok) >= 6:
            nets.update(t.lower() for t in tok[1:5])
            for model, net, port, _ in gates:
                if tok[5].lower() == model.lower() and tok[2].lower() == net.lower():
                    tok[2] = port
                    counts[port] += 1
                    line = " ".join(tok)
                    break
        out.append(line)
    for model, net, port, least in gates:
        if counts[port] < least:
            raise BenchError(f"{counts[port]} {model} gates on {net}, expected at least {least}")
    for net in expose:
        if net.lower() not in nets:
            raise BenchError(f"net {net} is not in the core")
    head = block[0].split()
    return [" ".join([head[0], "core_loop"] + head[2:] + [g[2] for g in gates] + expose)] + out


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
        core = open_loop(subckt_block(netlist, "core"))
    except KeyError as e:
        print(f"loop_core: error: {e} is not set", file=sys.stderr)
        return 1
    except (OSError, BenchError) as e:
        print(f"loop_core: error: {e}", file=sys.stderr)
        return 1
    (work / "core_loop.spice").write_text("\n".join(core) + "\n")
    title, body = (ROOT / "benches" / "loop_core.sp").read_text().split("\n", 1)
    body = body.replace("../ip/", f"{ROOT}/ip/").replace(".include fixture.spice",
                                                          f".include {ROOT}/benches/fixture.spice")
    deck = work / "loop_core_run.sp"
    deck.write_text(f"{title}\n.include {header}\n.include core_loop.spice\n{body}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / "loop_core_run.log").write_text(run.stdout + run.stderr)
    figures = [l for l in run.stdout.splitlines() if re.match(r"^\w+ = \S+$", l)]
    if run.returncode != 0 or len(figures) < 6:
        print(f"loop_core: error: ngspice exited {run.returncode} with {len(figures)} figures; "
              f"see {work / 'loop_core_run.log'}", file=sys.stderr)
        return 1
    for line in run.stdout.splitlines():
        if line.startswith("info:") or line in figures:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
