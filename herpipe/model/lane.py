# ============================================================================
# lane.py  -  stage, flash and lane equations of the model
# ============================================================================
"""Inputs and residues are normalized to the reference: x = v / Vref."""

from dataclasses import dataclass, field, replace

import numpy as np

from herpipe.model.correction import code

THRESHOLD = 0.25
FLASH_THRESHOLDS = (0.5, 0.0, -0.5)


@dataclass(frozen=True)
class Stage:
    """One 1.5-bit MDAC stage.

    The flip-around MDAC with sampling capacitor Cs and feedback capacitor Cf
    settles towards ((1 + Cs/Cf) x - (Cs/Cf) D) / (1 + 1/T), where T is its
    loop gain (OTA gain times feedback factor). At the read instant a share
    settling of the step from reset (zero) is still missing. The settled output
    r compresses by compression times r cubed, and offset adds to it. The
    comparators decide at +1/4 and -1/4 plus their offsets.
    """
    ratio: float = 1.0          # Cs / Cf
    loop_gain: float = np.inf   # T, as a plain ratio
    settling: float = 0.0       # share of the step missing at the read instant
    compression: float = 0.0    # cubic term of the output, normalized
    offset: float = 0.0         # output offset, normalized
    high_offset: float = 0.0    # comparator offsets, normalized
    low_offset: float = 0.0

    def decide(self, x):
        high = (x > THRESHOLD + self.high_offset).astype(int)
        low = (x > -THRESHOLD + self.low_offset).astype(int)
        return high, low

    def residue(self, x, high, low):
        decision = high + low - 1
        closed = 1.0 / (1.0 + 1.0 / self.loop_gain)
        settled = closed * ((1.0 + self.ratio) * x - self.ratio * decision)
        settled = settled + self.compression * settled ** 3
        return settled * (1.0 - self.settling) + self.offset


@dataclass(frozen=True)
class Lane:
    """Four stages and a 2-bit flash; noise is input-referred and normalized."""
    stages: tuple = field(default_factory=lambda: (Stage(),) * 4)
    flash_offsets: tuple = (0.0, 0.0, 0.0)
    noise: float = 0.0

    def bits(self, x, generator=None):
        """Raw bits of each sample: the stages' (high, low) pairs and the flash."""
        x = np.asarray(x, dtype=float)
        if self.noise > 0.0:
            if generator is None:
                raise ValueError("a lane with noise needs a random generator")
            x = x + self.noise * generator.standard_normal(x.shape)
        highs, lows = [], []
        for stage in self.stages:
            high, low = stage.decide(x)
            highs.append(high)
            lows.append(low)
            x = stage.residue(x, high, low)
        flash = [(x > level + offset).astype(int)
                 for level, offset in zip(FLASH_THRESHOLDS, self.flash_offsets)]
        return highs, lows, flash

    def convert(self, x, generator=None):
        return code(*self.bits(x, generator))


def ideal_code(x):
    """The 6-bit code of an ideal lane: floor(32 (x + 1)), clipped to 0..63."""
    return np.clip(np.floor(32 * (np.asarray(x, dtype=float) + 1)), 0, 63).astype(int)


def with_stage(lane, index, **changes):
    """A copy of lane with one stage's parameters changed."""
    stages = list(lane.stages)
    stages[index] = replace(stages[index], **changes)
    return replace(lane, stages=tuple(stages))


# ============================================================================
# lanes from a parameter file
# ============================================================================

def from_params(params, generator=None):
    """The lane at one corner; with a generator, one mismatch draw and noise.

    Stages 2 to 4 are one cell and take the later values. Without a
    generator the lane is the transistor sine bench's own case: no device
    noise and no mismatch.
    """
    vref = params["vref_v"]
    comparator = params["comparator_offset_v"] / vref

    def offsets(count):
        if generator is None:
            return np.full(count, comparator)
        return comparator + params["comparator_sigma_v"] / vref * generator.standard_normal(count)

    stages = []
    for index in range(4):
        prefix = "stage1" if index == 0 else "later"
        ratio = params[f"{prefix}_ratio"]
        if generator is not None:
            ratio *= 1 + params[f"{prefix}_ratio_sigma"] * generator.standard_normal()
        high, low = offsets(2)
        stages.append(Stage(ratio=ratio,
                            loop_gain=10 ** (params[f"{prefix}_loop_gain_db"] / 20),
                            settling=params[f"{prefix}_settling"],
                            compression=params[f"{prefix}_compression_per_v2"] * vref ** 2,
                            offset=params[f"{prefix}_offset_v"] / vref,
                            high_offset=high, low_offset=low))
    noise = 0.0 if generator is None else params["noise_v"] / vref
    return Lane(stages=tuple(stages), flash_offsets=tuple(offsets(3)), noise=noise)
