# ============================================================================
# test_spectrum.py  -  SNDR, SFDR and ENOB of known records
# ============================================================================

import numpy as np
import pytest

from herpipe.spectrum import tone_figures

SAMPLES = 128
SIGNAL_BIN = 61


def tone(amplitude, harmonic=0, harmonic_amplitude=0.0):
    phase = 2 * np.pi * SIGNAL_BIN * np.arange(SAMPLES) / SAMPLES
    return amplitude * np.sin(phase + 0.3) + harmonic_amplitude * np.sin(harmonic * phase)


def test_harmonic_at_minus_40_dbc():
    figures = tone_figures(tone(1.0, 3, 0.01), SIGNAL_BIN)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["enob"] == pytest.approx((40.0 - 1.76) / 6.02, abs=0.01)


def test_doubled_harmonic_costs_6_db():
    figures = tone_figures(tone(1.0, 3, 0.02), SIGNAL_BIN)
    assert figures["sndr_db"] == pytest.approx(33.98, abs=0.01)


def test_two_spurs_sfdr_takes_the_larger_in_either_order():
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    small, large = 0.001 * np.sin(5 * phase), 0.01 * np.sin(17 * phase)
    for record in (tone(1.0) + small + large, tone(1.0) + large + small):
        figures = tone_figures(record, SIGNAL_BIN)
        assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
        assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-4 + 1e-6), abs=0.01)


def test_ideal_6_bit_quantizer_near_theory():
    full_scale = 32.0
    codes = np.floor(tone(full_scale * 10 ** (-0.5 / 20)) + full_scale).clip(0, 63)
    figures = tone_figures(codes, SIGNAL_BIN)
    assert 36.0 < figures["sndr_db"] < 39.0


def test_wrong_bin_reads_low():
    figures = tone_figures(tone(1.0, 3, 0.01), SIGNAL_BIN - 1)
    assert figures["sndr_db"] < -20


@pytest.mark.parametrize("record", [
    np.array([]),
    np.ones(SAMPLES),
    np.append(tone(1.0)[:-1], np.nan),
    tone(1.0).reshape(2, -1),
])
def test_unusable_record_fails(record):
    with pytest.raises(ValueError):
        tone_figures(record, SIGNAL_BIN)


def test_bin_out_of_range_fails():
    with pytest.raises(ValueError):
        tone_figures(tone(1.0), SAMPLES // 2)
