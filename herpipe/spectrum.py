# ============================================================================
# spectrum.py  -  SNDR, SFDR and ENOB of a coherent record
# ============================================================================

import numpy as np


def bin_powers(samples):
    """One-sided power per FFT bin, DC removed, for a real record."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise ValueError("need a one-dimensional record of 8 samples or more")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds a value that is not finite")

    spectrum = np.fft.rfft(record - record.mean())
    power = np.abs(spectrum) ** 2

    # bins below Nyquist stand for two sides of the spectrum
    weight = np.full(power.size, 2.0)
    weight[0] = 0.0
    if record.size % 2 == 0:
        weight[-1] = 1.0
    return power * weight


def tone_figures(samples, signal_bin):
    """SNDR, SFDR and ENOB in dB and bits for a tone exactly on signal_bin."""
    power = bin_powers(samples)
    if not 0 < signal_bin < power.size - 1:
        raise ValueError(f"signal bin {signal_bin} is outside 1..{power.size - 2}")

    signal = power[signal_bin]
    others = power.copy()
    others[signal_bin] = 0.0
    if signal <= 0.0 or others.sum() <= 0.0:
        raise ValueError("record has no signal or no error to measure")

    sndr_db = 10.0 * np.log10(signal / others.sum())
    sfdr_db = 10.0 * np.log10(signal / others.max())
    return {
        "sndr_db": sndr_db,
        "sfdr_db": sfdr_db,
        "enob": (sndr_db - 1.76) / 6.02,
    }
