# ============================================================================
# test_residue.py  -  gain error and residue peak of known stages
# ============================================================================

import numpy as np
import pytest

from herpipe.residue import MISMATCH_CODES, VREF, code_centre, residue_figures, segments

X = np.array([code_centre(code) for code in MISMATCH_CODES])
D = segments(X) - 1


def stage(gain, offset=0.0):
    return VREF * (gain * X - D) + offset


def test_ideal_stage_has_no_gain_error():
    figures = residue_figures(X, stage(2.0))
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["residue_peak_v"] == pytest.approx(VREF * (2 * 63.5 / 32 - 2 - 1), abs=1e-9)


def test_low_gain_reads_its_percentage():
    figures = residue_figures(X, stage(1.98))
    assert figures["gain_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain_error_signed_pct"] == pytest.approx(-1.0, rel=1e-6)


def test_high_gain_reads_positive():
    assert residue_figures(X, stage(2.01))["gain_error_signed_pct"] == pytest.approx(0.5, rel=1e-6)


def test_worst_segment_wins_in_either_order():
    for bad in (0, 2):
        residue = stage(2.0)
        chosen = segments(X) == bad
        residue[chosen] = VREF * (1.96 * X[chosen] - D[chosen])
        figures = residue_figures(X, residue)
        assert figures["gain_error_signed_pct"] == pytest.approx(-2.0, rel=1e-6)


def test_offset_reads_at_zero_and_moves_the_peak():
    figures = residue_figures(X, stage(2.0, offset=0.01))
    assert figures["residue_zero_v"] == pytest.approx(0.01, abs=1e-9)
    assert figures["residue_peak_v"] == pytest.approx(0.3875 + 0.01, abs=1e-9)


def test_negative_peak_counts():
    residue = stage(2.0)
    residue[0] = -0.45
    assert residue_figures(X, residue)["residue_peak_v"] == pytest.approx(0.45)


def test_segments_split_at_the_thresholds():
    assert list(segments([-0.26, -0.24, 0.24, 0.26])) == [0, 1, 1, 2]


def test_missing_segment_fails():
    keep = X < 0.25
    with pytest.raises(ValueError, match="segment"):
        residue_figures(X[keep], stage(2.0)[keep])


def test_nan_residue_fails():
    residue = stage(2.0)
    residue[3] = np.nan
    with pytest.raises(ValueError):
        residue_figures(X, residue)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        residue_figures(X, stage(2.0)[:-1])


def test_decisions_set_the_segments():
    # the comparator at +Vref/4 sits 0.03 Vref low, so x = 0.234 is in D = +1
    segment = (X > -0.25).astype(int) + (X > 0.22).astype(int)
    residue = VREF * (1.98 * X - (segment - 1))
    assert residue_figures(X, residue, segment)["gain_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert residue_figures(X, residue)["gain_error_pct"] > 10


def test_garbled_decisions_fail():
    with pytest.raises(ValueError, match="decisions for"):
        residue_figures(X, stage(2.0), segments(X)[1:])
    with pytest.raises(ValueError, match="not one of"):
        residue_figures(X, stage(2.0), segments(X) + 1)
