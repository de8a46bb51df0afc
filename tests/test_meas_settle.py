import math

import numpy as np
import pytest

import test_meas_support  # noqa: F401

from meas.settle import (crossing_time, final_value, fit_time_constant, relative_band,
                         settle_time)

TAU = 20e-9
START = 100e-9


def uneven_time(stop, step, seed=1):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def exponential(time, final, start_value):
    since = np.clip(time - START, 0, None)
    return final + (start_value - final) * np.exp(-since / TAU)


@pytest.mark.parametrize("final, start_value", [(1.0, 0.0), (1.0, 1.8), (-0.4, 0.0)])
def test_exponential_settles_at_tau_ln_50(final, start_value):
    time = uneven_time(2e-6, 0.2e-9)
    wave = exponential(time, final, start_value)
    band = relative_band(0.02, final_value(time, wave))
    assert band == pytest.approx(0.02 * abs(final), rel=1e-9)

    deviation = abs(start_value - final)
    expected = TAU * math.log(deviation / band)
    assert settle_time(time, wave, START, band) == pytest.approx(expected, rel=1e-3)
    assert fit_time_constant(time, wave, START + 10e-9, START + 150e-9) == pytest.approx(TAU, rel=0.01)


def test_settle_time_counts_from_start():
    time = uneven_time(2e-6, 0.2e-9)
    wave = exponential(time, 1.0, 0.0)
    early = settle_time(time, wave, START, 0.02)
    late = settle_time(time, wave, START + 30e-9, 0.02)
    assert late == pytest.approx(early - 30e-9, rel=1e-3)


@pytest.mark.parametrize("glitch_at", [400e-9, 900e-9])
def test_last_exit_counts(glitch_at):
    time = np.array([0, START, START + 50e-9, glitch_at, glitch_at + 10e-9, glitch_at + 20e-9, 2e-6])
    wave = np.array([0.0, 0.0, 1.0, 1.0, 1.05, 1.0, 1.0])
    # the triangle leaves the 2 % band at 0.4 of its rise and returns at 0.6 of its fall
    expected = glitch_at + 10e-9 + 0.6 * 10e-9 - START
    assert settle_time(time, wave, START, 0.02, final=1.0) == pytest.approx(expected, rel=1e-9)


def test_inside_from_the_start_is_zero():
    time = np.linspace(0, 2e-6, 201)
    assert settle_time(time, np.full_like(time, 3.0), START, 0.01) == 0.0


def test_never_settling_raises():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError, match="never settles"):
        settle_time(time, time * 1e6, START, 0.01, final=1.0)


def test_short_record_and_bad_start_raise():
    time = np.linspace(0, 0.4e-6, 101)
    wave = exponential(time, 1.0, 0.0)
    with pytest.raises(ValueError, match="shorter"):
        settle_time(time, wave, START, 0.02)
    with pytest.raises(ValueError, match="outside the record"):
        settle_time(time, wave, 0.5e-6, 0.02, final=1.0)
    with pytest.raises(ValueError, match="final window begins"):
        settle_time(time, wave, START, 0.02, final_window=0.35e-6)
    with pytest.raises(ValueError):
        settle_time(time, wave, START, 0.0, final=1.0)
    with pytest.raises(ValueError):
        settle_time(time, np.where(time > 0.2e-6, np.nan, wave), START, 0.02, final=1.0)


def test_relative_band_of_zero_raises():
    with pytest.raises(ValueError):
        relative_band(0.02, 0.0)


def test_fit_raises_when_window_reaches_final():
    time = np.linspace(0, 2e-6, 2001)
    wave = np.where(time < 0.5e-6, 1 - time / 0.5e-6, 0.0)
    with pytest.raises(ValueError):
        fit_time_constant(time, wave, 0.2e-6, 0.8e-6, final=0.0)


def enable_pulse():
    time = np.array([0, 100e-9, 101e-9, 500e-9, 502e-9, 1e-6])
    level = np.array([0, 0, 1.8, 1.8, 0, 0])
    return time, level


def test_crossing_edges():
    time, level = enable_pulse()
    assert crossing_time(time, level, 0.9, rising=True) == pytest.approx(100.5e-9, rel=1e-12)
    assert crossing_time(time, level, 0.9, rising=False) == pytest.approx(501e-9, rel=1e-12)


def test_crossing_after_a_time():
    time, level = enable_pulse()
    assert crossing_time(time, level, 0.9, rising=False, after=200e-9) == pytest.approx(501e-9)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing_time(time, level, 0.9, rising=True, after=200e-9)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing_time(time, level, 2.0, rising=True)
