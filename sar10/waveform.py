"""Readers for what the decks write with wrdata."""
import os
import sys
from pathlib import Path

import numpy as np

BITS = 10


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; the bench runs under signoff")
    return Path(folder)


def unset_variable(bench, error):
    """Stop with one line for a KeyError of a variable that signoff sets; any other KeyError goes on."""
    name = error.args[0] if error.args else None
    if not (isinstance(name, str) and name.startswith("SIGNOFF_") and name not in os.environ):
        raise error
    sys.exit(f"{bench}: {name} is not set; the bench runs under signoff")


def check_waveform(source, time, vectors):
    """Refuse a record that is short, holds NaN or infinity, or whose time does not strictly increase."""
    time = np.asarray(time, dtype=float)
    vectors = [np.asarray(vector, dtype=float) for vector in vectors]
    if time.ndim != 1 or time.size < 2:
        raise SystemExit(f"{source}: {time.size} time points, at least 2 needed")
    for number, vector in enumerate(vectors, 1):
        if vector.shape != time.shape:
            raise SystemExit(f"{source}: vector {number} has {vector.size} points, time has {time.size}")
    for number, values in enumerate([time, *vectors]):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            what = f"vector {number}" if number else "time"
            raise SystemExit(f"{source}: {what} is {values[bad[0]]} at point {bad[0] + 1}")
    falls = np.flatnonzero(np.diff(time) <= 0)
    if falls.size:
        point = falls[0] + 1
        raise SystemExit(f"{source}: time does not increase at point {point + 1} "
                         f"({time[point - 1]:.9e} s, then {time[point]:.9e} s)")


def read_columns(path, count):
    """Time and `count` vectors from an ngspice wrdata file (a time column before each vector).

    The time columns must all be equal, as they are for vectors of one plot,
    linearized or not.
    """
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing; the deck did not write it")
    if not path.read_text(errors="replace").strip():
        raise SystemExit(f"{path}: empty; the deck wrote no points")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    if table.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {2 * count} columns, found {table.shape[1]}")
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        line, column = bad[0]
        raise SystemExit(f"{path}: {table[line, column]} at line {line + 1}, column {column + 1}, "
                         "not a finite number")
    time = table[:, 0]
    check_waveform(path, time, [])
    for column in range(2, 2 * count, 2):
        differ = np.flatnonzero(table[:, column] != time)
        if differ.size:
            raise SystemExit(f"{path}: column {column + 1} is another time base "
                             f"(differs from column 1 at line {differ[0] + 1})")
    return time, table[:, 1::2].T


def done_codes(time, done, bits, delay=60e-9, source="DONE record"):
    """Codes latched at each rising DONE, read `delay` after the edge."""
    check_waveform(source, time, [done, *bits])
    threshold = 0.5 * (done.max() + done.min())
    if done.max() - done.min() < 0.5:
        raise SystemExit(f"{source}: DONE never toggled")
    high = done > threshold
    edges = time[1:][high[1:] & ~high[:-1]]
    codes = []
    for edge in edges:
        index = np.searchsorted(time, edge + delay)
        if index >= time.size:
            break
        code = 0
        for bit in bits:
            code = (code << 1) | int(bit[index] > threshold)
        codes.append(code)
    return edges[:len(codes)], np.array(codes, dtype=int)
