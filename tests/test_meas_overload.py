import numpy as np
import pytest

from test_meas_support import assert_fails, figures, run_meas, write_ascii_raw

from meas.sequence import largest_while_conducting_averaged, period_average

FREQ = 5.8e9
PERIOD = 1 / FREQ
ACTIVE = 3.4e-3
OFF = 60e-9
STEP = PERIOD / 20
TIME = np.arange(0, 120e-9, STEP)
OMEGA = 2 * np.pi * FREQ


def coil_current(time, circulating=2e-3):
    """Q2's current, off with a 2 ns fall at OFF, beside the tank's circulating current."""
    q2 = ACTIVE * np.exp(-np.clip(time - OFF, 0, None) / 2e-9)
    return q2 + circulating * np.sin(OMEGA * time)


def collector(time, bumps=((1e-9, 4e-9, 0.2),)):
    """1.2 V with the tone's 0.1 V on it, the bumps (start after OFF, end, height) while Q2
    still conducts, and 1.76 V from 30 ns after OFF, when Q2 is off."""
    vce = 1.2 + 0.1 * np.sin(OMEGA * time)
    for start, end, height in bumps:
        vce = vce + np.where((time >= OFF + start) & (time < OFF + end), height, 0.0)
    return vce + np.where(time >= OFF + 30e-9, 0.56, 0.0)


def measure(vce, current, time=TIME, period=PERIOD):
    return largest_while_conducting_averaged(time, vce, current, (40e-9, OFF), period,
                                             [(20e-9, OFF), (OFF, float(time[-1]))])


def test_period_average_of_a_sine_and_a_constant():
    mean = period_average(TIME, 1e-3 + 2e-3 * np.sin(OMEGA * TIME), PERIOD)
    whole = ~np.isnan(mean)
    assert np.isnan(mean[0]) and whole[-1]
    assert np.allclose(mean[whole], 1e-3, atol=2e-6)


def test_tank_current_is_not_taken_for_q2():
    active, (hold, edge) = measure(collector(TIME), coil_current(TIME))
    assert active == pytest.approx(ACTIVE, rel=1e-3)
    assert hold == pytest.approx(1.3, abs=2e-3)
    # the bump while Q2 still conducts counts, the 1.76 V after it stops doesn't
    assert edge == pytest.approx(1.5, abs=2e-3)


def test_half_a_period_leaves_the_tank_current_in():
    _, (_, edge) = measure(collector(TIME), coil_current(TIME), period=PERIOD / 2)
    assert edge == pytest.approx(1.86, abs=5e-3)


@pytest.mark.parametrize("bumps", [((1e-9, 2e-9, 0.3), (3e-9, 4e-9, 0.2)),
                                   ((1e-9, 2e-9, 0.2), (3e-9, 4e-9, 0.3))])
def test_larger_bump_in_either_order(bumps):
    _, (_, edge) = measure(collector(TIME, bumps), coil_current(TIME))
    assert edge == pytest.approx(1.6, abs=2e-3)


def test_reversed_current_fails():
    with pytest.raises(ValueError, match="active current"):
        measure(collector(TIME), -coil_current(TIME))


@pytest.mark.parametrize("time", [TIME[:100], TIME[::-1]])
def test_short_or_reversed_record_fails(time):
    with pytest.raises(ValueError):
        measure(collector(time), coil_current(time), time=time)


def test_cli_on_a_raw_file(tmp_path):
    raw = tmp_path / "overload.raw"
    write_ascii_raw(raw, [("Transient Analysis", {"time": TIME, "vce2": collector(TIME),
                                                  "i(ic2)": coil_current(TIME)})])
    arguments = ["overload", raw, "--vce2", "vce2", "--ic2", "i(ic2)", "--event", OFF, "--hold-from", 20e-9,
                 "--active-from", 40e-9, "--active-to", OFF, "--period", PERIOD]
    values = figures(run_meas(*arguments))
    assert values["ic2_active_ma"] == pytest.approx(3.4, rel=1e-3)
    assert values["vce2_hold_v"] == pytest.approx(1.3, abs=2e-3)
    assert values["vce2_edge_v"] == pytest.approx(1.5, abs=2e-3)
    assert_fails(run_meas(*[argument if argument != "i(ic2)" else "i(none)" for argument in arguments]))
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(raw.read_text().replace("Values:", "Valuse:"))
    assert_fails(run_meas(*[argument if argument != raw else garbled for argument in arguments]))
    assert_fails(run_meas(*[argument if argument != 40e-9 else 70e-9 for argument in arguments]))
