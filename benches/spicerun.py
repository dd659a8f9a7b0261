"""Runs ngspice decks for the command benches, on sign-off's header and the cells' netlists."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def env(name):
    if name not in os.environ or not os.environ[name]:
        raise BenchError(f"${name} is not set (run this bench through signoff)")
    return os.environ[name]


INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def source(rel):
    """A project file's text, with $ROOT made absolute and the project files that it includes
    written in place (ngspice itself would read a nested $ROOT literally)."""
    with open(os.path.join(ROOT, rel)) as f:
        text = f.read()
    text = INCLUDE.sub(lambda m: source(m.group(1)).rstrip("\n"), text)
    return text.replace("$ROOT", ROOT)


def run(work, name, title, header, netlist, body, wanted):
    """Writes TITLE, the header, the netlist and BODY (strings) as NAME.sp in WORK, runs it in
    ngspice and returns the figures named in WANTED, each printed once as `name = number`."""
    deck = os.path.join(work, f"{name}.sp")
    with open(deck, "w") as f:
        f.write("\n".join([f"* {title}", header, f".include {netlist}", *body, ".end"]) + "\n")
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT,
                              cwd=work)
    with open(log) as f:
        text = f.read()
    errors = [l for l in text.splitlines() if l.lstrip().lower().startswith(("error", "fatal"))
              or "can not be reused" in l or "transient op started" in l.lower()]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice run {name} failed (exit {done.returncode}); see {log}: "
                         + "; ".join(errors[:3]))
    figures = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in wanted:
            if m.group(1) in figures:
                raise BenchError(f"run {name} printed {m.group(1)} twice; see {log}")
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"run {name}: '{line.strip()}' is not a number") from None
    missing = [k for k in wanted if k not in figures]
    if missing:
        raise BenchError(f"run {name} printed no {', '.join(missing)}; see {log}")
    return figures
