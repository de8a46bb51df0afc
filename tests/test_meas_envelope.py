import math

import numpy as np
import pytest

from test_meas_support import assert_fails, figures, run_meas, write_ascii_raw

from meas.envelope import single_edge

FREQ = 5.8e9
EVENT = 20e-9
STOP = 80e-9
TAU = 2e-9
BUMP_AT, BUMP_WIDTH = 30e-9, 3e-9
BAND = 10 ** (0.5 / 20)
WINDOWS = ["--freq", "5.8e9", "--band-db", "0.5", "--final-window", "10e-9", "--before-window", "10e-9"]


def uneven_time(seed=3):
    generator = np.random.default_rng(seed)
    step = 1 / (FREQ * 25)
    time = np.concatenate(([0.0], np.cumsum(step * generator.uniform(0.4, 1.6, int(2 * STOP / step)))))
    return np.append(time[time < STOP], STOP)


def byp(time, rising):
    # 50 ps ramp of 1.2 V, halfway at EVENT
    ramp = 1.2 * np.clip((time - EVENT) / 50e-12 + 0.5, 0, 1)
    return ramp if rising else 1.2 - ramp


def bench(path, before, after, rising, bump=0.0, amplitude=None, event=None):
    time = uneven_time()
    since = np.clip(time - EVENT, 0, None)
    if amplitude is None:
        amplitude = after + (before - after) * np.exp(-since / TAU)
        amplitude += bump * np.exp(-((since - BUMP_AT) / BUMP_WIDTH) ** 2)
    out = 0.3 + amplitude * np.sin(2 * math.pi * FREQ * time + 0.4)
    vectors = {"time": time, "v(out)": out, "v(byp)": byp(time, rising) if event is None else event(time)}
    return write_ascii_raw(path, [("Transient Analysis", vectors)])


def envelope(raw, edge, *extra):
    return run_meas("envelope", raw, "--out", "v(out)", "--event", "v(byp)", "--edge", edge, *WINDOWS, *extra)


@pytest.mark.parametrize("before, after, edge", [(0.05, 0.005, "rise"), (0.005, 0.05, "fall")])
def test_exponential_settling(tmp_path, before, after, edge):
    raw = bench(tmp_path / "step.raw", before, after, edge == "rise")
    values = figures(envelope(raw, edge))

    # the envelope leaves the band where |after + (before - after) exp(-t / tau)| / after is BAND or 1 / BAND
    ratio = before / after
    edge_ratio = BAND if ratio > 1 else 1 / BAND
    expected = TAU * math.log((ratio - 1) / (edge_ratio - 1))
    assert values["settle_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    assert values["event_ns"] == pytest.approx(EVENT * 1e9, abs=1e-6)
    assert values["before_dbv"] == pytest.approx(20 * math.log10(before), abs=0.01)
    assert values["after_dbv"] == pytest.approx(20 * math.log10(after), abs=0.01)
    assert -0.3 < values["peak_over_db"] <= 0.01


@pytest.mark.parametrize("before, after, bump, edge", [(1.0, 0.4, 0.75, "rise"), (0.4, 1.0, 0.2, "fall")])
def test_overshoot_over_the_larger_level(tmp_path, before, after, bump, edge):
    raw = bench(tmp_path / "bump.raw", before, after, edge == "rise", bump=bump)
    values = figures(envelope(raw, edge))

    # the Gaussian bump on the settled level leaves the band BUMP_WIDTH sqrt(ln(bump / (after (BAND - 1)))) after its peak
    expected = BUMP_AT + BUMP_WIDTH * math.sqrt(math.log(bump / (after * (BAND - 1))))
    assert values["settle_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    assert values["peak_over_db"] == pytest.approx(20 * math.log10((after + bump) / max(before, after)), abs=0.02)


@pytest.mark.parametrize("rising, edge", [(True, "fall"), (False, "rise")])
def test_wrong_edge_fails(tmp_path, rising, edge):
    raw = bench(tmp_path / "step.raw", 0.05, 0.005, rising)
    assert_fails(envelope(raw, edge))


def test_event_crossings():
    time = uneven_time()
    assert single_edge(time, byp(time, False), rising=False) == pytest.approx(EVENT, rel=1e-9)
    with pytest.raises(ValueError, match="never crosses"):
        single_edge(time, np.full_like(time, 1.2), rising=True)
    with pytest.raises(ValueError, match="3 times"):
        single_edge(time, byp(time, True) - byp(time - 20e-9, True) + byp(time - 40e-9, True), rising=True)


def test_failures(tmp_path):
    raw = bench(tmp_path / "step.raw", 0.05, 0.005, True)
    assert_fails(envelope(tmp_path / "absent.raw", "rise"))
    assert_fails(run_meas("envelope", raw, "--out", "v(nowhere)", "--event", "v(byp)", "--edge", "rise", *WINDOWS))

    # a final window that reaches back over the event, a window before it that starts before the record
    assert_fails(envelope(raw, "rise", "--final-window", "70e-9"))
    assert_fails(envelope(raw, "rise", "--before-window", "25e-9"))

    # a tone that still grows at the end, and one with a NaN
    time = uneven_time()
    growing = 0.005 * np.exp(np.clip(time - EVENT, 0, None) / 10e-9)
    assert_fails(envelope(bench(tmp_path / "growing.raw", 0, 0, True, amplitude=growing), "rise"))
    holed = np.where(np.abs(time - 50e-9) < 0.1e-9, np.nan, 0.005)
    assert_fails(envelope(bench(tmp_path / "nan.raw", 0, 0, True, amplitude=holed), "rise"))

    text = raw.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:len(text) // 2])
    assert_fails(envelope(cut, "rise"))
    marker = "Values:\n 0\t"
    position = text.index(marker) + len(marker)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text[:position] + "0.0e+0x" + text[position + 7:])
    assert_fails(envelope(garbled, "rise"))
