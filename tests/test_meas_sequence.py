import math

import numpy as np
import pytest

from test_meas_support import assert_fails, figures, run_meas, write_ascii_raw

from meas.sequence import largest_while_conducting, last_rising_edge, sleep_current

VDD = 1.8
ACTIVE = 3e-3
VECTORS = ["--event", "v(en)", "--current", "ic1", "--vcas", "v(vcas)", "--vce2", "vce2", "--ic2", "i(ic2)"]


def enable(time, edges):
    """EN from 0, toggled at each time in edges with 1 ns ramps."""
    level = np.zeros_like(time)
    for count, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 1e-9, 0, 1)
        level = level + (ramp if count % 2 == 0 else -ramp)
    return VDD * level


def approach(time, start, tau, final, begin):
    since = np.clip(time - start, 0, None)
    return final + (begin - final) * np.exp(-since / tau)


def bench(time, edges, current_tau, vcas_tau, **extra):
    # the bias moves from the 50 % point of the last rising edge on
    start = edges[-1] + 0.5e-9
    vectors = {"time": time, "v(en)": enable(time, edges),
               "ic1": approach(time, start, current_tau, ACTIVE, 0.0),
               "v(vcas)": approach(time, start, vcas_tau, 1.4, 0.9),
               "vce2": np.full_like(time, 1.17), "i(ic2)": np.full_like(time, ACTIVE)}
    vectors.update(extra)
    return [("Transient Analysis", vectors)]


@pytest.mark.parametrize("slow_current", [True, False])
def test_settling_counts_from_the_last_rising_edge(tmp_path, slow_current):
    # EN rises, falls and rises again; 2 % of 3 mA and 10 mV of 0.5 V both take tau ln 50
    time = np.linspace(0, 2e-6, 10001)
    slow, fast = 40e-9, 10e-9
    edges = [100e-9, 300e-9, 600e-9]
    raw = write_ascii_raw(tmp_path / "seq.raw", bench(time, edges, slow if slow_current else fast,
                                                      fast if slow_current else slow))
    values = figures(run_meas("sequence", raw, *VECTORS))

    expected_slow, expected_fast = slow * math.log(50) * 1e9, fast * math.log(50) * 1e9
    assert values["event_ns"] == pytest.approx(600.5, abs=1e-6)
    assert values["ic_settle_ns"] == pytest.approx(expected_slow if slow_current else expected_fast, abs=0.3)
    assert values["vcas_settle_ns"] == pytest.approx(expected_fast if slow_current else expected_slow, abs=0.3)
    assert values["settle_ns"] == pytest.approx(expected_slow, abs=0.3)
    assert values["vce2_max_v"] == pytest.approx(1.17)
    assert "idd_sleep_ua" not in values


def test_last_edge_of_an_event_that_starts_high():
    time = np.linspace(0, 2e-6, 2001)
    level = VDD - enable(time, [1e-6, 1.2e-6])
    assert last_rising_edge(time, level) == pytest.approx(1.2005e-6, rel=1e-9)


def conducting_pattern(first_peak, second_peak):
    # (Q2's current as a fraction of its active value, Vce2) held 10 ns each
    steps = [(0.0, 1.9), (0.006, 1.9), (0.015, first_peak), (0.5, 1.2), (1.0, 1.17),
             (0.4, second_peak), (0.006, 1.8), (0.0, 1.8), (1.0, 1.17)]
    time = np.arange(len(steps) * 2) * 10e-9
    time[-1] = 2e-6
    fraction = np.repeat([step[0] for step in steps], 2)
    vce = np.repeat([step[1] for step in steps], 2)
    return time, vce, ACTIVE * fraction


@pytest.mark.parametrize("peaks", [(1.45, 1.35), (1.35, 1.45)])
def test_largest_vce_only_while_conducting(peaks):
    time, vce, current = conducting_pattern(*peaks)
    assert largest_while_conducting(time, vce, current) == pytest.approx(1.45)


def test_vce_with_the_current_sign_swapped_raises():
    time, vce, current = conducting_pattern(1.45, 1.35)
    with pytest.raises(ValueError, match="active current"):
        largest_while_conducting(time, vce, -current)


def test_sleep_current_is_the_window_mean(tmp_path):
    # 100 uA with a 1 uA ripple of 100 ns period, and a tail that has died by 4 us
    time = np.linspace(0, 9e-6, 18001)
    edges = [0.0, 1e-6, 5e-6]
    ripple = 1e-6 * np.sin(2 * math.pi * time / 100e-9)
    tail = 50e-6 * np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9) * (time > 1e-6)
    supply = np.where((time > 1e-6) & (time < 5.1e-6), 100e-6 + ripple + tail, 5e-3)
    raw = write_ascii_raw(tmp_path / "sleep.raw", bench(time, edges, 20e-9, 5e-9, isupply=supply))
    values = figures(run_meas("sequence", raw, *VECTORS, "--supply", "isupply",
                              "--sleep-from", "4e-6", "--sleep-to", "5e-6"))
    assert values["idd_sleep_ua"] == pytest.approx(100.0, abs=1e-3)
    assert values["event_ns"] == pytest.approx(5000.5, abs=1e-6)

    # the same window 1 us earlier still holds the tail
    assert_fails(run_meas("sequence", raw, *VECTORS, "--supply", "isupply",
                          "--sleep-from", "1.1e-6", "--sleep-to", "1.5e-6"))


def test_sleep_current_failures():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(ValueError, match="still moves"):
        sleep_current(time, 1e-6 * (1 + time / 1e-6), 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError, match="positive"):
        sleep_current(time, np.full_like(time, -1e-6), 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError, match="not inside"):
        sleep_current(time, np.full_like(time, 1e-6), 1.5e-6, 2.5e-6)


def test_sequence_failures(tmp_path):
    time = np.linspace(0, 2e-6, 4001)
    raw = write_ascii_raw(tmp_path / "seq.raw", bench(time, [100e-9], 20e-9, 5e-9))

    # a vector that is not in the file, a cut file, a half-given sleep window
    assert_fails(run_meas("sequence", raw, *VECTORS[:-1], "i(nowhere)"))
    cut = tmp_path / "cut.raw"
    cut.write_text(raw.read_text()[:2000])
    assert_fails(run_meas("sequence", cut, *VECTORS))
    assert_fails(run_meas("sequence", raw, *VECTORS, "--supply", "ic1", "--sleep-from", "1e-6"))
    assert_fails(run_meas("sequence", raw, *VECTORS, "--sleep-from", "1e-6", "--sleep-to", "2e-6"))

    # EN that never rises, that falls again, or whose last edge is inside the final window
    for name, edges in [("low", []), ("falls", [100e-9, 1.8e-6]), ("late", [1.7e-6])]:
        vectors = bench(time, [100e-9], 20e-9, 5e-9)[0][1]
        vectors["v(en)"] = enable(time, edges)
        broken = write_ascii_raw(tmp_path / f"{name}.raw", [("Transient Analysis", vectors)])
        assert_fails(run_meas("sequence", broken, *VECTORS))

    # Ic1 still climbing at the end of the record
    vectors = bench(time, [100e-9], 20e-9, 5e-9)[0][1]
    vectors["ic1"] = ACTIVE * time / time[-1]
    climbing = write_ascii_raw(tmp_path / "climbing.raw", [("Transient Analysis", vectors)])
    assert_fails(run_meas("sequence", climbing, *VECTORS))
