# ============================================================================
# correction.py  -  raw comparator bits to the 6-bit output code
# ============================================================================

import numpy as np

# stage weights in LSB, stage 1 first
WEIGHTS = (16, 8, 4, 2)


def decision(high, low):
    """Stage decision D in {-1, 0, +1} from its comparators above +Vref/4 and -Vref/4."""
    return np.asarray(high, dtype=int) + np.asarray(low, dtype=int) - 1


def code(highs, lows, flash):
    """Output code 30 + 16 D1 + 8 D2 + 4 D3 + 2 D4 + F.

    highs and lows hold each stage's two comparator bits, stage 1 first, and
    flash holds the three flash bits (above +Vref/2, 0 and -Vref/2). With
    s = high + low this is 16 s1 + 8 s2 + 4 s3 + 2 s4 + F, always 0 to 63.
    """
    if len(highs) != len(WEIGHTS) or len(lows) != len(WEIGHTS) or len(flash) != 3:
        raise ValueError("need four stages of two bits and three flash bits")
    for bit in (*highs, *lows, *flash):
        if not np.all(np.isin(bit, (0, 1))):
            raise ValueError("a raw bit is not 0 or 1")

    total = 30 + sum(flash[index] for index in range(3))
    for weight, high, low in zip(WEIGHTS, highs, lows):
        total = total + weight * decision(high, low)
    return np.asarray(total, dtype=int)
