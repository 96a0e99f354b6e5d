"""Readers for what the decks write with wrdata."""
import os
from pathlib import Path

import numpy as np

BITS = 10


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def read_columns(path, count):
    """Time and `count` vectors from an ngspice wrdata file (a time column before each vector)."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing; the deck did not write it")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path}: expected {2 * count} finite columns, found {table.shape[1]}")
    return table[:, 0], table[:, 1::2].T


def done_codes(time, done, bits, delay=60e-9):
    """Codes latched at each rising DONE, read `delay` after the edge."""
    threshold = 0.5 * (done.max() + done.min())
    if done.max() - done.min() < 0.5:
        raise SystemExit("DONE never toggled")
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
