# ============================================================================
# test_settling.py  -  settling time against exponential steps
# ============================================================================

import numpy as np
import pytest

from herpipe.settling import falling_edges, rising_edges, settle_time

TAU = 5e-9


def exponential(start, step, tau=TAU, span=120e-9, points=24001):
    time = np.linspace(0, span, points)
    wave = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, wave


def test_single_pole_settles_in_ln200_tau():
    time, wave = exponential(10e-9, 0.4)
    # the end of the window is 110 ns = 22 tau after the step, so the final
    # value is exact to 3e-10 and the answer is tau ln(200)
    settled = settle_time(time, wave, 10e-9, 120e-9)
    assert settled == pytest.approx(TAU * np.log(200), rel=2e-3)


def test_twice_the_time_constant_takes_twice_as_long():
    time, wave = exponential(10e-9, 0.4, tau=2 * TAU)
    assert settle_time(time, wave, 10e-9, 120e-9) == pytest.approx(2 * TAU * np.log(200), rel=2e-3)


def test_falling_step_settles_alike():
    time, wave = exponential(10e-9, -0.3)
    assert settle_time(time, wave, 10e-9, 120e-9) == pytest.approx(TAU * np.log(200), rel=2e-3)


def test_wider_band_settles_sooner():
    time, wave = exponential(10e-9, 0.4)
    assert settle_time(time, wave, 10e-9, 120e-9, band=0.01) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_overshoot_counts_its_last_exit():
    time = np.linspace(0, 100e-9, 10001)
    wave = np.where(time < 20e-9, 0.0, 1.0)
    wave[(time > 40e-9) & (time < 50e-9)] = 1.02
    settled = settle_time(time, wave, 10e-9, 100e-9)
    assert settled == pytest.approx(40e-9, abs=0.05e-9)


def test_window_outside_the_wave_fails():
    time, wave = exponential(10e-9, 0.4)
    with pytest.raises(ValueError, match="outside"):
        settle_time(time, wave, 10e-9, 200e-9)


def test_flat_wave_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError, match="no step"):
        settle_time(time, np.zeros(101), 10e-9, 90e-9)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        settle_time(np.arange(5.0), np.arange(4.0), 1.0, 3.0)


def test_edges_are_found_in_their_direction():
    time = np.linspace(0, 10, 1001)
    wave = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert rising_edges(time, wave, 0.5) == pytest.approx([2.0], abs=0.011)
    assert falling_edges(time, wave, 0.5) == pytest.approx([6.0], abs=0.011)


def test_band_is_of_the_step_from_its_initial_value():
    # the wave jumps to 70% of its step at once, then settles with tau; the
    # band of the whole step is reached after tau ln(0.3/0.005) = tau ln 60,
    # the band of what is left after the jump only after tau ln 200
    time = np.linspace(0, 120e-9, 24001)
    after = time - 10e-9
    wave = np.where(after < 0, 0.0, 0.4 - 0.12 * np.exp(-np.maximum(after, 0) / TAU))
    whole = settle_time(time, wave, 10e-9, 120e-9, initial=0.0)
    assert whole == pytest.approx(TAU * np.log(60), rel=3e-3)
    assert settle_time(time, wave, 10e-9, 120e-9) == pytest.approx(TAU * np.log(200), rel=3e-3)
