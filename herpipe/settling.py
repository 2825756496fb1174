# ============================================================================
# settling.py  -  step settling time of a residue waveform
# ============================================================================

import numpy as np


def rising_edges(time, wave, threshold):
    """Times at which the wave crosses the threshold upwards, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, wave, threshold):
    """Times at which the wave crosses the threshold downwards, interpolated."""
    return rising_edges(time, -np.asarray(wave, dtype=float), -threshold)


def settle_time(time, wave, start, end, band=0.005, initial=None):
    """Time from start until the wave stays within band of the step.

    The step runs from initial (by default the value at start) to the value
    at end, and the wave must stay inside band times the step around its end
    value from the returned time on.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape:
        raise ValueError("settling needs a time and a wave of one length")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:.3e} to {end:.3e} s lies outside the wave")

    at_start = np.interp(start, time, wave)
    if initial is None:
        initial = at_start
    final = np.interp(end, time, wave)
    step = abs(final - initial)
    if step == 0:
        raise ValueError("the wave makes no step in the window")

    inside = (time >= start) & (time <= end)
    window_time = np.concatenate([[start], time[inside], [end]])
    window_wave = np.concatenate([[at_start], wave[inside], [final]])
    outside = np.abs(window_wave - final) > band * step
    last = np.nonzero(outside)[0]
    if last.size == 0:
        return 0.0

    # interpolate the last exit from the band
    index = last[-1]
    edge = final + np.sign(window_wave[index] - final) * band * step
    t0, t1 = window_time[index], window_time[index + 1]
    v0, v1 = window_wave[index], window_wave[index + 1]
    crossing = t0 + (edge - v0) / (v1 - v0) * (t1 - t0) if v1 != v0 else t1
    return crossing - start
