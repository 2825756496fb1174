# ============================================================================
# commonmode.py  -  stage output common mode at the instants read
# ============================================================================

import numpy as np


def common_mode_errors(time, waves, positive, negative, reference, instants):
    """Output common mode less the reference, in volts, at each instant."""
    missing = [name for name in (positive, negative, reference) if name not in waves]
    if missing:
        raise ValueError(f"waves lack {', '.join(missing)}")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError(f"no read instant for {positive}")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"a read instant of {positive} lies outside the waves")
    average = (np.asarray(waves[positive]) + np.asarray(waves[negative])) / 2
    return np.interp(instants, time, average - np.asarray(waves[reference]))


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite common-mode error to judge")
    return float(errors[np.argmax(np.abs(errors))])
