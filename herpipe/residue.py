# ============================================================================
# residue.py  -  stage-1 gain error and residue peak from a staircase
# ============================================================================

import numpy as np

# input codes of the mismatch staircase: 8 centres around each threshold,
# and the two ends of the range
MISMATCH_CODES = (0, 20, 21, 22, 23, 24, 25, 26, 27, 36, 37, 38, 39, 40, 41, 42, 43, 63)

VREF = 0.4
THRESHOLD = 0.25


def code_centre(code):
    """Normalized input x = vin/Vref at the centre of a 6-bit code."""
    return (code + 0.5) / 32 - 1


def segments(x):
    """Index of each input's DAC segment: 0 for D = -1, 1 for D = 0, 2 for D = +1."""
    x = np.asarray(x, dtype=float)
    return (x > -THRESHOLD).astype(int) + (x > THRESHOLD).astype(int)


def residue_figures(x, residue, segment=None):
    """Gain error (%), residue peak (V) and residue at x = 0 (V) of one stage.

    x is the normalized input and residue the differential output in volts.
    segment is the stage's own decision for each input (0, 1, 2 for D = -1,
    0, +1); without it the ideal thresholds are used. The gain is the
    least-squares slope of each segment against the ideal 2, and the worst
    segment sets the gain error.
    """
    x = np.asarray(x, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if x.size == 0 or x.shape != residue.shape:
        raise ValueError(f"{x.size} inputs for {residue.size} residues")
    if not np.all(np.isfinite(residue)):
        raise ValueError("a residue is not a number")

    # comparator offsets move inputs near a threshold into the next segment
    if segment is None:
        segment = segments(x)
    segment = np.asarray(segment)
    if segment.shape != x.shape:
        raise ValueError(f"{segment.size} decisions for {x.size} inputs")
    if not np.all(np.isin(segment, (0, 1, 2))):
        raise ValueError("a decision is not one of D = -1, 0, +1")
    worst = 0.0
    offset = None
    for index in range(3):
        chosen = segment == index
        if np.count_nonzero(chosen) < 2:
            raise ValueError(f"segment {index - 1:+d} has fewer than two inputs")
        slope, intercept = np.polyfit(x[chosen] * VREF, residue[chosen], 1)
        error = 100 * (slope / 2 - 1)
        if abs(error) > abs(worst):
            worst = error
        if index == 1:
            offset = intercept

    return {
        "gain_error_pct": abs(worst),
        "gain_error_signed_pct": worst,
        "residue_peak_v": float(np.max(np.abs(residue))),
        "residue_zero_v": float(offset),
    }
