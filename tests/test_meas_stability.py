import numpy as np
import pytest
import skrf

import test_meas_support  # noqa: F401

from meas.stability import delta_mag, rollett_k, stability


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


LECTURE = (polar(0.552, 169), polar(0.049, 23), polar(1.681, 26), polar(0.839, -67))


def test_lecture_example():
    assert rollett_k(*LECTURE)[0] == pytest.approx(1.0121032, abs=1e-6)
    assert delta_mag(*LECTURE)[0] == pytest.approx(0.4187563, abs=1e-6)


def test_lecture_example_against_scikit_rf():
    s11, s12, s21, s22 = LECTURE
    network = skrf.Network(frequency=skrf.Frequency.from_f([5.8], unit="ghz"),
                           s=np.array([[[s11, s12], [s21, s22]]]), z0=50)
    assert rollett_k(*LECTURE)[0] == pytest.approx(network.stability[0], rel=1e-12)


@pytest.mark.parametrize("s12, s21", [(0.5, 0.5), (0.1, 3.0), (0.02j, -4.0)])
def test_matched_two_port(s12, s21):
    product = abs(s12 * s21)
    assert rollett_k(0, s12, s21, 0)[0] == pytest.approx((1 + product ** 2) / (2 * product), rel=1e-12)
    assert delta_mag(0, s12, s21, 0)[0] == pytest.approx(product, rel=1e-12)


def test_six_db_pad():
    result = stability([1e9], [0], [0.5], [0.5], [0])
    assert result["k_min"] == pytest.approx(2.125, rel=1e-12)
    assert result["delta_max"] == pytest.approx(0.25, rel=1e-12)


# point A: matched, |S21| 0.9, K 1.022, |delta| 0.81
# point B: S11 0.95, |S21| 0.3, K 0.587, |delta| 0.09
POINT_A = (0, 0.9, 0.9, 0)
POINT_B = (0.95, 0.3, 0.3, 0)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_worst_points_in_both_orders(order):
    points = [POINT_A, POINT_B] if order == "ab" else [POINT_B, POINT_A]
    freq = [1e9, 2e9]
    s11, s12, s21, s22 = (np.array(column) for column in zip(*points))
    result = stability(freq, s11, s12, s21, s22)

    assert result["k_min"] == pytest.approx((1 - 0.95 ** 2 + 0.09 ** 2) / 0.18, rel=1e-12)
    assert result["delta_max"] == pytest.approx(0.81, rel=1e-12)
    assert result["k_min_freq"] == (2e9 if order == "ab" else 1e9)
    assert result["delta_max_freq"] == (1e9 if order == "ab" else 2e9)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_k_of_a_sweep_in_both_orders(reverse):
    gains = np.array([0.3, 0.5, 0.7, 0.9])
    freq = np.array([1e9, 2e9, 3e9, 4e9])
    if reverse:
        gains, freq = gains[::-1], freq[::-1]
    zeros = np.zeros_like(gains)
    result = stability(freq, zeros, gains, gains, zeros)
    assert result["k_min"] == pytest.approx((1 + 0.9 ** 4) / (2 * 0.9 ** 2), rel=1e-12)
    assert result["k_min_freq"] == 4e9
    assert result["delta_max_freq"] == 4e9


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        stability([1e9, 2e9], [0, np.nan], [0.5, 0.5], [0.5, 0.5], [0, 0])
    with pytest.raises(ValueError):
        stability([1e9, 2e9], [0, 0], [0.5, 0.5], [0.5], [0, 0])
    with pytest.raises(ValueError):
        stability([1e9], [0], [0], [2.0], [0])
    with pytest.raises(ValueError):
        stability([], [], [], [], [])
