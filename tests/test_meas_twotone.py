import math

import numpy as np
import pytest

from test_meas_support import assert_fails, figures, run_meas, write_ascii_raw

F1, F2 = 5.80e9, 5.81e9
GAIN, CUBIC = 5.0, -2000.0
WINDOW = ["--f1", "5.80e9", "--f2", "5.81e9", "--from", "0", "--to", "100e-9"]


def iip3_dbm():
    # y = g x + c x^3: the extrapolated IM3 meets the fundamental at x^2 = 4 g / (3 |c|),
    # and x is half the EMF when the source is matched
    amplitude_squared = 4 * GAIN / (3 * abs(CUBIC))
    return 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)


def record(path, emf_peak, extra_low=0.0, extra_high=0.0):
    time = np.linspace(0, 100e-9, 100001)
    emf = emf_peak * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    vin = emf / 2
    out = GAIN * vin + CUBIC * vin ** 3
    out += extra_low * np.sin(2 * np.pi * (2 * F1 - F2) * time)
    out += extra_high * np.sin(2 * np.pi * (2 * F2 - F1) * time)
    return write_ascii_raw(path, [("Transient Analysis", {"time": time, "v(emf)": emf, "v(out)": out})])


def test_known_intercept_and_slope(tmp_path):
    low = record(tmp_path / "low.raw", 2e-3)
    high = record(tmp_path / "high.raw", 4e-3)
    values = figures(run_meas("twotone", low, high, "--out", "v(out)", "--emf", "v(emf)", *WINDOW))
    assert values["iip3_dbm"] == pytest.approx(iip3_dbm(), abs=0.05)
    assert values["gain_db"] == pytest.approx(20 * math.log10(GAIN / 2) + 10 * math.log10(4), abs=0.05)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert values["pin_dbm"] == pytest.approx(10 * math.log10((2e-3) ** 2 / 8 / 50 / 1e-3), abs=0.01)


@pytest.mark.parametrize("side", ["low", "high"])
def test_worse_product_sets_the_intercept(tmp_path, side):
    # a spur added at one product frequency must lower IIP3 whichever side it is on
    extra = {"extra_low": 6e-6} if side == "low" else {"extra_high": 6e-6}
    raw = record(tmp_path / "spur.raw", 2e-3, **extra)
    values = figures(run_meas("twotone", raw, "--out", "v(out)", "--emf", "v(emf)", *WINDOW))
    assert values["iip3_dbm"] < iip3_dbm() - 1


def test_failures(tmp_path):
    raw = record(tmp_path / "plain.raw", 2e-3)
    assert_fails(run_meas("twotone", raw, "--out", "v(out)", "--emf", "v(emf)",
                          "--f1", "5.80e9", "--f2", "5.81e9", "--from", "0", "--to", "50e-9"))
    assert_fails(run_meas("twotone", raw, raw, "--out", "v(out)", "--emf", "v(emf)", *WINDOW))
    assert_fails(run_meas("twotone", raw, "--out", "v(nowhere)", "--emf", "v(emf)", *WINDOW))
    cut = tmp_path / "cut.raw"
    cut.write_text(raw.read_text()[:3000])
    assert_fails(run_meas("twotone", cut, "--out", "v(out)", "--emf", "v(emf)", *WINDOW))
