import math

import numpy as np
import pytest

from test_meas_support import run_ngspice

from meas.raw import read_plot
from meas.tone import tone_amplitude, tone_phasor, transducer_gain_db

FREQ = 5.8e9


def uneven_time(stop, points_per_cycle, seed=2):
    generator = np.random.default_rng(seed)
    step = 1 / (FREQ * points_per_cycle)
    steps = step * generator.uniform(0.4, 1.6, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.mark.parametrize("amplitude", [0.25, 1.3e-3])
def test_sine_with_offset_and_harmonic(amplitude):
    time = uneven_time(5e-9, 25)
    omega = 2 * math.pi * FREQ
    wave = 0.7 + amplitude * np.sin(omega * time + 0.4) + 0.3 * amplitude * np.sin(2 * omega * time + 1)
    # 10.3 cycles, trimmed to 10
    measured = tone_amplitude(time, wave, FREQ, 2e-9, 2e-9 + 10.3 / FREQ)
    assert measured == pytest.approx(amplitude, rel=1e-3)


def test_other_frequency_is_rejected():
    time = uneven_time(5e-9, 25)
    wave = np.sin(2 * math.pi * 2 * FREQ * time)
    assert tone_amplitude(time, wave, FREQ, 1e-9, 4e-9) < 1e-3


def test_window_shorter_than_a_cycle_raises():
    time = uneven_time(5e-9, 25)
    wave = np.sin(2 * math.pi * FREQ * time)
    with pytest.raises(ValueError, match="shorter than one cycle"):
        tone_amplitude(time, wave, FREQ, 1e-9, 1e-9 + 0.9 / FREQ)


def test_window_outside_record_raises():
    time = uneven_time(5e-9, 25)
    wave = np.sin(2 * math.pi * FREQ * time)
    with pytest.raises(ValueError, match="not inside the record"):
        tone_amplitude(time, wave, FREQ, 4e-9, 6e-9)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.where(time > 2e-9, np.nan, wave), FREQ, 1e-9, 4e-9)


def test_transducer_gain():
    assert transducer_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert transducer_gain_db(2.0, 1.0) == pytest.approx(20 * math.log10(4), abs=1e-12)
    assert transducer_gain_db(0.1, 2.0) == pytest.approx(-20.0, abs=1e-12)
    with pytest.raises(ValueError):
        transducer_gain_db(0.0, 1.0)
    with pytest.raises(ValueError):
        transducer_gain_db(1.0, 0.0)


def test_matched_through_line(tmp_path):
    run_ngspice("through_tone.cir", tmp_path)
    plot = read_plot(tmp_path / "through_tone.raw", "transient")
    time = plot["time"]
    out = tone_amplitude(time, plot["v(out)"], FREQ, 10e-9, 12e-9)
    emf = tone_amplitude(time, plot["v(emf)"], FREQ, 10e-9, 12e-9)
    assert emf == pytest.approx(0.2, rel=1e-3)
    assert out == pytest.approx(0.1, rel=1e-3)
    assert transducer_gain_db(out, emf) == pytest.approx(0.0, abs=0.05)


def test_phasor_ignores_a_point_attoseconds_after_the_last():
    freq = 5.8e9
    t = np.arange(0, 20e-9 + 1e-13, 2e-12)
    y = 0.05 * np.sin(2 * np.pi * freq * t + 0.3)
    t_bad = np.append(t, t[-1] + 3e-18)
    y_bad = np.append(y, y[-1] + 0.005)
    clean = tone_phasor(t, y, freq, 10e-9, t[-1])
    assert abs(tone_phasor(t_bad, y_bad, freq, 10e-9, t[-1]) - clean) < 1e-6 * abs(clean)
    assert abs(tone_phasor(t_bad, y_bad, 1e9, 10e-9, t[-1])) < 1e-4
