"""Post script of adc_decisions: each decision against the sign of its settled residue, and the kick."""
import sys

import numpy as np

from sar10 import measure
from sar10.waveform import read_columns, run_folder

CONVERSIONS = 5
DECISIONS = CONVERSIONS * 10
SETTLED_BEFORE_S = 0.3e-9
KICK_WINDOW_S = 2e-9
DECISION_READ_S = 55e-9

# The pair's own kickback grows with the residue and comes after a large residue
# is already decided, so the kick that can turn a decision is read where the
# residue is small.
SMALL_RESIDUE_LSB = 4


def decisions(time, clock, outp, top_p, top_n):
    """Settled residue, kick and decision of every comparison, one row each."""
    middle = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise ValueError("COMP_CLK never toggled")
    high = clock > middle
    edges = time[1:][high[1:] & ~high[:-1]]
    difference = top_p - top_n
    rows = []
    for edge in edges:
        if edge + DECISION_READ_S > time[-1]:
            raise ValueError(f"record ends before the decision at {edge:.4e} s")
        residue = np.interp(edge - SETTLED_BEFORE_S, time, difference)
        window = (time >= edge) & (time <= edge + KICK_WINDOW_S)
        if np.count_nonzero(window) < 3:
            raise ValueError(f"too few points in the kick window at {edge:.4e} s")
        kick = difference[window] - residue
        kick = kick[np.argmax(np.abs(kick))]
        decision = np.interp(edge + DECISION_READ_S, time, outp) > middle
        rows.append((residue, kick, decision))
    return np.array(rows, dtype=float)


def main():
    time, (clock, outp, top_p, top_n) = read_columns(run_folder() / "adc_decisions.txt", 4)
    rows = decisions(time, clock, outp, top_p, top_n)
    if len(rows) != DECISIONS:
        raise ValueError(f"{len(rows)} comparisons, {DECISIONS} expected")
    residue, kick, decision = rows.T
    wrong = (residue > 0) != (decision > 0.5)
    worst = np.max(np.abs(residue[wrong]), initial=0.0) / measure.LSB_V

    print(f"decisions = {len(rows)}")
    print(f"wrong_decisions = {int(np.count_nonzero(wrong))}")
    print(f"wrong_residue_max_lsb = {worst:.4f}")
    small = np.abs(residue) < SMALL_RESIDUE_LSB * measure.LSB_V
    if not small.any():
        raise ValueError(f"no comparison within {SMALL_RESIDUE_LSB} LSB of its threshold")
    print(f"kick_diff_max_mv = {np.max(np.abs(kick)) * 1e3:.4f}")
    print(f"kick_small_residue_max_mv = {np.max(np.abs(kick[small])) * 1e3:.4f}")
    print(f"small_residue_decisions = {int(np.count_nonzero(small))}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"adc_decisions: {error}")
