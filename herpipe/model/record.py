# ============================================================================
# record.py  -  the sine bench's record through the model
# ============================================================================

import numpy as np
from scipy.stats import beta

from herpipe.spectrum import tone_figures
from herpipe.stimuli import EDGE_NS, FIRST_SAMPLE, PERIOD_NS

# the sine bench's own record (benches/sine.sp)
PERIOD_S = 1e-9 * PERIOD_NS
SIGNAL_BIN = 61
SAMPLES = 128
AMPLITUDE_V = 0.2 * 10 ** (-0.5 / 20)   # each side, so 2x differential

# clk's first falling edge (50 %) in the lane benches (benches/clock.inc)
FIRST_CLK_FALL_S = 1.5 * PERIOD_S + 0.5e-9 * EDGE_NS

ENOB_TARGET = 5.3


def sample_times(delay_s):
    """Stage-1 sampling instants of the record's samples."""
    numbers = FIRST_SAMPLE + np.arange(SAMPLES)
    return FIRST_CLK_FALL_S + delay_s + numbers * PERIOD_S


def sine_inputs(delay_s, vref_v):
    """Normalized differential input x = vin / Vref at each sampling instant."""
    frequency = SIGNAL_BIN / SAMPLES / PERIOD_S
    return 2 * AMPLITUDE_V * np.sin(2 * np.pi * frequency * sample_times(delay_s)) / vref_v


def sine_codes(lane, delay_s, vref_v, generator=None):
    """The lane's codes of the record."""
    return lane.convert(sine_inputs(delay_s, vref_v), generator)


def sine_figures(lane, delay_s, vref_v, generator=None):
    """SNDR, SFDR and ENOB of the lane's codes for the sine record."""
    return tone_figures(sine_codes(lane, delay_s, vref_v, generator), SIGNAL_BIN)


def enob_yield(lanes, delay_s, vref_v, generator):
    """Share in percent of the lanes whose ENOB reaches the target, and each ENOB."""
    enobs = np.array([sine_figures(lane, delay_s, vref_v, generator)["enob"] for lane in lanes])
    if enobs.size == 0:
        raise ValueError("no lanes drawn")
    return 100.0 * np.count_nonzero(enobs >= ENOB_TARGET) / enobs.size, enobs


def yield_lower_bound(passed, total, confidence=0.95):
    """One-sided Clopper-Pearson lower bound of a yield, in percent."""
    if total <= 0 or not 0 <= passed <= total:
        raise ValueError(f"{passed} passed of {total}")
    if passed == 0:
        return 0.0
    return 100.0 * beta.ppf(1 - confidence, passed, total - passed + 1)
