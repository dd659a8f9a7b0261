"""Reader of the .noise spectrum that the resolution bench writes (ngspice wrdata).

    python -m budget.noisefile FILE [F_LO F_HI]    the points and the white level; exit 1 if refused
"""

import math
import re
import sys

import numpy as np

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.()#:\[\]-]*$")


def _is_name(token):
    """A vector name of the header line: an identifier that is not a number (not nan, inf)."""
    if not _NAME.match(token):
        return False
    try:
        float(token)
    except ValueError:
        return True
    return False


class NoiseFileError(ValueError):
    """The noise data cannot be used."""


def _number(token, path, lineno):
    try:
        value = float(token)
    except ValueError:
        raise NoiseFileError(f"{path}:{lineno}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise NoiseFileError(f"{path}:{lineno}: '{token}' is not finite")
    return value


def read(path):
    """Returns (freq, noise): freq in Hz (n,), noise in V/rtHz (n, vectors).
    One point a line, pairs "frequency value", one pair a vector, every frequency column equal to
    the first; an optional first line of vector names (`set wr_vecnames`)."""
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise NoiseFileError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise NoiseFileError(f"{path}: not ASCII text") from None
    rows = []
    width = None
    for lineno, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if not rows and width is None and all(_is_name(t) for t in tokens):
            if len(tokens) % 2:
                raise NoiseFileError(f"{path}:{lineno}: header has an odd number of names")
            width = len(tokens)          # vector names (wr_vecnames): fixes the width
            continue
        if len(tokens) < 2 or len(tokens) % 2:
            raise NoiseFileError(f"{path}:{lineno}: {len(tokens)} column(s); expected pairs "
                                 "of frequency and noise")
        if width is None:
            width = len(tokens)
        elif len(tokens) != width:
            raise NoiseFileError(f"{path}:{lineno}: {len(tokens)} columns where the file has "
                                 f"{width}")
        rows.append([_number(t, path, lineno) for t in tokens])
    if not rows:
        raise NoiseFileError(f"{path}: no data")
    data = np.array(rows)
    freq = data[:, 0]
    for j in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, j], freq):
            raise NoiseFileError(f"{path}: frequency column {j + 1} differs from column 1")
    noise = data[:, 1::2]
    if np.any(freq <= 0.0):
        bad = int(np.argmax(freq <= 0.0))
        raise NoiseFileError(f"{path}: frequency {freq[bad]:g} Hz at point {bad + 1} is not "
                             "positive")
    steps = np.diff(freq)
    if np.any(steps <= 0.0):
        bad = int(np.argmax(steps <= 0.0)) + 1
        kind = "repeats" if steps[bad - 1] == 0.0 else "falls"
        raise NoiseFileError(f"{path}: frequency {kind} at point {bad + 1} "
                             f"({freq[bad - 1]:g} then {freq[bad]:g} Hz)")
    if np.any(noise < 0.0):
        bad = int(np.argmax(np.any(noise < 0.0, axis=1)))
        raise NoiseFileError(f"{path}: negative noise at point {bad + 1} "
                             f"({freq[bad]:g} Hz)")
    return freq, noise


def white_level(freq, noise, f_lo, f_hi, min_points=5):
    """Mean of the PSD (noise^2, V^2/Hz) over the points with f_lo <= f <= f_hi, first vector
    unless noise is one-dimensional.  Refuses a band with fewer than min_points points."""
    if not (0.0 < f_lo < f_hi):
        raise NoiseFileError(f"band {f_lo:g} to {f_hi:g} Hz is not a band")
    v = np.asarray(noise, dtype=float)
    if v.ndim == 2:
        v = v[:, 0]
    f = np.asarray(freq, dtype=float)
    inside = (f >= f_lo) & (f <= f_hi)
    count = int(inside.sum())
    if count < min_points:
        raise NoiseFileError(f"band {f_lo:g} to {f_hi:g} Hz holds {count} point(s), "
                             f"fewer than {min_points}")
    return float(np.mean(v[inside] ** 2))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 3):
        print("usage: python -m budget.noisefile FILE [F_LO F_HI]", file=sys.stderr)
        return 2
    try:
        freq, noise = read(argv[0])
        print(f"points = {len(freq)}")
        print(f"vectors = {noise.shape[1]}")
        print(f"f_min_hz = {freq[0]:g}")
        print(f"f_max_hz = {freq[-1]:g}")
        if len(argv) == 3:
            level = white_level(freq, noise, float(argv[1]), float(argv[2]))
            print(f"white_nv = {math.sqrt(level) * 1e9:.4g}")
    except (NoiseFileError, ValueError) as err:
        print(f"noisefile: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
