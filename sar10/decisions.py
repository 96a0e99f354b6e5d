"""Each decision of a converter record against the sign of its ideal residue, and the kick."""
import numpy as np

from sar10 import measure

BITS = 10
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


def judge(inputs_v, time, clock, outp, top_p, top_n):
    """Figures of every decision in a record of one conversion an input, in print order."""
    inputs_v = np.asarray(inputs_v, dtype=float)
    rows = decisions(time, clock, outp, top_p, top_n)
    if len(rows) != inputs_v.size * BITS:
        raise ValueError(f"{len(rows)} comparisons, {inputs_v.size * BITS} expected")
    residue, kick, decision = rows.T
    decided = (decision > 0.5).reshape(inputs_v.size, BITS)
    ideal, (offset, attenuation) = ideal_residues(
        inputs_v, decided, residue.reshape(inputs_v.size, BITS)[:, -1])
    ideal = ideal.ravel()
    lsb = attenuation * measure.LSB_V

    # Judged on the ideal residue. The plates' difference before the edge is given
    # beside it, but an unsettled step moves it too.
    wrong = (ideal > 0) != (decision > 0.5)
    plate_wrong = (residue > 0) != (decision > 0.5)
    small = np.abs(residue) < SMALL_RESIDUE_LSB * measure.LSB_V
    if not small.any():
        raise ValueError(f"no comparison within {SMALL_RESIDUE_LSB} LSB of its threshold")
    return {
        "decisions": len(rows),
        "fit_offset_mv": offset * 1e3,
        "fit_attenuation": attenuation,
        "wrong_decisions": int(np.count_nonzero(wrong)),
        "wrong_residue_max_lsb": np.max(np.abs(ideal[wrong]), initial=0.0) / lsb,
        "wrong_plate_decisions": int(np.count_nonzero(plate_wrong)),
        "wrong_plate_residue_max_lsb": np.max(np.abs(residue[plate_wrong]), initial=0.0) / lsb,
        "plate_minus_ideal_max_lsb": np.max(np.abs(residue - ideal)) / lsb,
        "kick_diff_max_mv": np.max(np.abs(kick)) * 1e3,
        "kick_small_residue_max_mv": np.max(np.abs(kick[small])) * 1e3,
        "small_residue_decisions": int(np.count_nonzero(small)),
    }
