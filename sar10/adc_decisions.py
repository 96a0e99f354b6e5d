"""Post script of adc_decisions: each decision against the sign of its ideal residue, and the kick."""
import sys

import numpy as np

from sar10 import measure
from sar10.waveform import read_columns, run_folder

# Differential DC inputs of benches/adc_decisions.sp, in the order converted
INPUTS_V = (-1.13, -0.1629, -0.0013, 0.0006, 0.1629, 0.57, 1.13)
CONVERSIONS = len(INPUTS_V)
BITS = 10
DECISIONS = CONVERSIONS * BITS
VREFP_V = 1.2

# Differential top-plate step of C8 down to C0 before attenuation
STEPS_V = VREFP_V * 2.0 ** np.arange(BITS - 2, -1, -1) / 512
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


def ideal_residues(inputs_v, decided, settled_end):
    """Ideal charge-redistribution residue before every decision, in volts on the top plates.

    `decided` holds each conversion's ten decisions (1 when TOPP was above TOPN) and
    `settled_end` the plates' difference before its last comparison, when all nine
    steps have settled. The top plates hold the input, and the converter's own offset
    and attenuation come from a least-squares fit of
    end = input + offset - attenuation * (sum of the decided steps),
    so the residue is that of an ideal quantizer at the converter's gain. Returns the
    residues and the fitted (offset, attenuation).
    """
    inputs_v = np.asarray(inputs_v, dtype=float)
    decided = np.asarray(decided, dtype=float)
    settled_end = np.asarray(settled_end, dtype=float)
    if decided.shape != (inputs_v.size, BITS) or settled_end.shape != inputs_v.shape:
        raise ValueError(f"decisions {decided.shape} and ends {settled_end.shape} "
                         f"do not match {inputs_v.size} inputs of {BITS} decisions")
    if inputs_v.size < 3 or np.ptp(inputs_v) <= 0:
        raise ValueError("at least three different inputs are needed to fit offset and attenuation")

    # Decision 1 moves the P side down, so the plates' difference falls by the step.
    # The end residue is small, so gain and attenuation cannot both be fitted: the
    # sampled input is taken at unit gain and the attenuation carries their ratio.
    signs = 2 * decided[:, :BITS - 1] - 1
    moved = np.concatenate([np.zeros((inputs_v.size, 1)), np.cumsum(signs * STEPS_V, axis=1)], axis=1)
    design = np.column_stack([np.ones_like(inputs_v), -moved[:, -1]])
    (offset, attenuation), *_ = np.linalg.lstsq(design, settled_end - inputs_v, rcond=None)
    if not 0.8 < attenuation < 1.0:
        raise ValueError(f"fit gives an attenuation of {attenuation:.4f}, no converter of this array")
    residues = inputs_v[:, None] + offset - attenuation * moved
    return residues, (offset, attenuation)


def main():
    time, (clock, outp, top_p, top_n) = read_columns(run_folder() / "adc_decisions.txt", 4)
    rows = decisions(time, clock, outp, top_p, top_n)
    if len(rows) != DECISIONS:
        raise ValueError(f"{len(rows)} comparisons, {DECISIONS} expected")
    residue, kick, decision = rows.T
    decided = (decision > 0.5).reshape(CONVERSIONS, BITS)
    ideal, (offset, attenuation) = ideal_residues(
        INPUTS_V, decided, residue.reshape(CONVERSIONS, BITS)[:, -1])
    ideal = ideal.ravel()
    lsb = attenuation * measure.LSB_V

    # Judged on the ideal residue. The plates' difference before the edge is printed
    # beside it, but an unsettled step moves it too.
    wrong = (ideal > 0) != (decision > 0.5)
    worst = np.max(np.abs(ideal[wrong]), initial=0.0) / lsb
    plate_wrong = (residue > 0) != (decision > 0.5)
    plate_worst = np.max(np.abs(residue[plate_wrong]), initial=0.0) / lsb
    plate_error = np.max(np.abs(residue - ideal)) / lsb

    print(f"decisions = {len(rows)}")
    for volts, row in zip(INPUTS_V, decided):
        name = f"{'m' if volts < 0 else 'p'}{abs(volts) * 1000:06.1f}mv".replace(".", "p")
        print(f"code_{name} = {int(''.join('1' if bit else '0' for bit in row), 2)}")
    print(f"fit_offset_mv = {offset * 1e3:.4f}")
    print(f"fit_attenuation = {attenuation:.5f}")
    print(f"wrong_decisions = {int(np.count_nonzero(wrong))}")
    print(f"wrong_residue_max_lsb = {worst:.4f}")
    print(f"wrong_plate_decisions = {int(np.count_nonzero(plate_wrong))}")
    print(f"wrong_plate_residue_max_lsb = {plate_worst:.4f}")
    print(f"plate_minus_ideal_max_lsb = {plate_error:.4f}")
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
