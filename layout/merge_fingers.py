#!/usr/bin/env python3
"""The core's extraction with each set of parallel fingers as one instance.

    python3 layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice
"""
import re
import sys
from collections import OrderedDict

SIZES = ("ad", "pd", "as", "ps")


def fail(message):
    print(f"merge_fingers: {message}", file=sys.stderr)
    sys.exit(1)


def number(text, line):
    try:
        return float(text)
    except ValueError:
        fail(f"cannot read '{text}' in '{line}'")


def merge(lines):
    """The lines with the transistors of each parallel set merged; (lines, fingers, instances).

    Fingers of one model, w and l on the same gate, bulk and drain/source pair become one instance
    with m = mult = N: m multiplies the device, mult divides the kit's mismatch terms by sqrt(N) as
    N fingers' own draws do. Areas and perimeters are summed with each finger turned to the first
    one's orientation, then divided by N. Other lines are kept as they are.
    """
    groups, out, fingers = OrderedDict(), [], 0
    for line in lines:
        tok = line.split()
        if not tok or tok[0][0] not in "Xx" or len(tok) < 6 or "fet" not in tok[5]:
            out.append(line)
            continue
        d, g, s, b, model = tok[1:6]
        par = {}
        for word in tok[6:]:
            key, eq, value = word.partition("=")
            if not eq:
                fail(f"unexpected word '{word}' in '{line}'")
            par[key.lower()] = value
        missing = [k for k in ("w", "l", *SIZES) if k not in par]
        if missing or set(par) - {"w", "l", *SIZES}:
            fail(f"'{line}' needs exactly w, l, ad, pd, as and ps")
        fingers += 1
        key = (model, g, b, frozenset((d, s)), par["w"], par["l"])
        if key not in groups:
            groups[key] = {"name": tok[0], "d": d, "s": s, "g": g, "b": b, "model": model,
                           "w": par["w"], "l": par["l"], "n": 0, **{k: 0.0 for k in SIZES}}
            out.append(key)
        group = groups[key]
        same = d == group["d"]
        group["n"] += 1
        group["ad"] += number(par["ad" if same else "as"], line)
        group["pd"] += number(par["pd" if same else "ps"], line)
        group["as"] += number(par["as" if same else "ad"], line)
        group["ps"] += number(par["ps" if same else "pd"], line)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        gr = groups[item]
        n = gr["n"]
        sizes = " ".join(f"{k}={gr[k] / n:.6g}" for k in SIZES)
        text.append(f"{gr['name']} {gr['d']} {gr['g']} {gr['s']} {gr['b']} {gr['model']} {sizes} "
                    f"w={gr['w']} l={gr['l']} mult={n} m={n}")
    return text, fingers, len(groups)


def main(args):
    if len(args) != 2:
        fail("usage: merge_fingers.py EXTRACTION OUT")
    try:
        with open(args[0]) as f:
            lines = f.read().splitlines()
    except OSError as error:
        fail(f"cannot read {args[0]}: {error}")
    if not any(re.match(r"\.subckt\s", x, re.I) for x in lines):
        fail(f"{args[0]} has no .subckt")
    if any(x.startswith("+") for x in lines):
        fail(f"{args[0]} has continuation lines, which this script does not read")
    text, fingers, instances = merge(lines)
    if not fingers:
        fail(f"{args[0]} has no transistor")
    with open(args[1], "w") as f:
        f.write(f"* {args[1]}: written by layout/merge_fingers.py from {args[0]}; "
                f"{fingers} fingers as {instances} instances\n")
        f.write("\n".join(text) + "\n")
    print(f"{args[1]}: {fingers} fingers as {instances} instances")


if __name__ == "__main__":
    main(sys.argv[1:])
