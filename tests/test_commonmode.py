# ============================================================================
# test_commonmode.py  -  common-mode error at read instants
# ============================================================================

import numpy as np
import pytest

from herpipe.commonmode import common_mode_errors, worst

TIME = np.linspace(0, 100e-9, 1001)


def waves(offset, reference=0.6):
    # a common-mode error that steps from +offset to -offset at 50 ns under a
    # 0.2 V differential output
    common = np.where(TIME < 50e-9, reference + offset, reference - offset)
    return {"outp": common + 0.1, "outn": common - 0.1, "vcm": np.full(TIME.size, reference)}


def test_error_at_each_instant():
    errors = common_mode_errors(TIME, waves(0.012), "outp", "outn", "vcm", [20e-9, 80e-9])
    assert errors == pytest.approx([0.012, -0.012], abs=1e-9)


def test_differential_output_is_not_an_error():
    errors = common_mode_errors(TIME, waves(0.0), "outp", "outn", "vcm", [10e-9, 90e-9])
    assert errors == pytest.approx([0.0, 0.0], abs=1e-12)


def test_reference_is_subtracted_not_assumed():
    errors = common_mode_errors(TIME, waves(0.005, reference=0.55), "outp", "outn", "vcm", [20e-9])
    assert errors == pytest.approx([0.005], abs=1e-9)


def test_worst_keeps_its_sign_in_either_order():
    assert worst([0.003, -0.009, 0.004]) == pytest.approx(-0.009)
    assert worst([-0.004, 0.009, -0.003]) == pytest.approx(0.009)


@pytest.mark.parametrize("names", [("outp", "outx", "vcm"), ("outp", "outn", "vcmx")])
def test_missing_wave_fails(names):
    with pytest.raises(ValueError, match="lack"):
        common_mode_errors(TIME, waves(0.01), *names, [20e-9])


def test_instant_outside_the_waves_fails():
    with pytest.raises(ValueError, match="outside"):
        common_mode_errors(TIME, waves(0.01), "outp", "outn", "vcm", [120e-9])


def test_nothing_to_judge_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.01, np.nan])
