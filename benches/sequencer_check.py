#!/usr/bin/env python3
"""Sequencer bench: rtl/sequencer.sv with benches/sequencer_tb.sv in Icarus; prints its figures."""
import os
import re
import subprocess
import sys

FIGURES = ["overlap_ticks", "ticks_checked", "chop_outside_ph1e", "min_gap_ticks",
           "pattern_errors", "valid_errors", "unknown_ticks", "model_samples", "model_errors"]
LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def fail(message):
    print(f"sequencer bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    root = os.getcwd()
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "rtl", "sequencer_bench")
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "sequencer_tb.vvp")
    sources = [os.path.join(root, "rtl", "sequencer.sv"), os.path.join(root, "model", "maucap.sv"),
               os.path.join(root, "benches", "sequencer_tb.sv")]
    for source in sources:
        if not os.path.isfile(source):
            fail(f"missing source {source}")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp, "-s", "sequencer_tb"] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        fail("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
    if run.returncode != 0:
        fail("vvp failed:\n" + run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                fail(f"figure {match.group(1)} printed twice")
            figures[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail("the bench printed no " + ", ".join(missing) + ":\n" + run.stdout)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
