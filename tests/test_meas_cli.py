import math

import numpy as np
import pytest

from test_meas_support import assert_fails, figures, run_meas, run_ngspice, write_ascii_raw

TAU = 20e-9


def test_stab_on_pad(tmp_path):
    run_ngspice("pad_sp.cir", tmp_path)
    values = figures(run_meas("stab", tmp_path / "pad_sp.raw"))
    assert set(values) == {"k_min", "delta_max", "k_min_ghz"}
    product = 10 ** (-6 / 10)
    assert values["k_min"] == pytest.approx((1 + product ** 2) / (2 * product), abs=1e-4)
    assert values["delta_max"] == pytest.approx(product, abs=1e-4)
    assert 0.5 <= values["k_min_ghz"] <= 20


@pytest.mark.parametrize("reverse", [False, True])
def test_stab_finds_least_k_in_both_orders(tmp_path, reverse):
    freq = np.array([1e9, 2e9, 3e9])
    gains = np.array([0.9, 0.5, 0.3])
    if reverse:
        gains = gains[::-1]
    zeros = np.zeros(3, dtype=complex)
    raw = write_ascii_raw(tmp_path / "sp.raw", [("SP Analysis", {
        "frequency": freq, "s_1_1": zeros, "s_1_2": gains + 0j, "s_2_1": gains + 0j, "s_2_2": zeros})])
    values = figures(run_meas("stab", raw))
    assert values["k_min"] == pytest.approx((1 + 0.9 ** 4) / (2 * 0.9 ** 2), rel=1e-5)
    assert values["delta_max"] == pytest.approx(0.81, rel=1e-5)
    assert values["k_min_ghz"] == (3.0 if reverse else 1.0)


def test_stab_without_s_parameters_fails(tmp_path):
    raw = write_ascii_raw(tmp_path / "tran.raw", [("Transient Analysis", {
        "time": [0.0, 1e-9], "v(out)": [0.0, 1.0]})])
    assert_fails(run_meas("stab", raw))


def pad_nf_db(celsius):
    return 10 * math.log10(1 + (10 ** 0.6 - 1) * (celsius + 273.15) / 290)


@pytest.mark.parametrize("celsius", [27, 85])
@pytest.mark.parametrize("with_gain", [False, True])
def test_noise_on_pad(tmp_path, celsius, with_gain):
    run_ngspice("pad_noise.cir", tmp_path, ["-D", f"tempc={celsius}"])
    extra = ["--out", "v(out)", "--emf", "v(emf)"] if with_gain else []
    values = figures(run_meas("noise", tmp_path / "pad_noise.raw", "--freq", "5.8e9", *extra))
    assert values == {"nf_db": pytest.approx(pad_nf_db(celsius), abs=0.01)}


def test_noise_failures(tmp_path):
    run_ngspice("pad_noise.cir", tmp_path, ["-D", "tempc=27"])
    raw = tmp_path / "pad_noise.raw"
    assert_fails(run_meas("noise", raw, "--freq", "5.5e9"))
    assert_fails(run_meas("noise", raw, "--freq", "5.8e9", "--out", "v(in)", "--emf", "v(emf)"))
    assert_fails(run_meas("noise", raw, "--freq", "5.8e9", "--out", "v(out)"))
    assert_fails(run_meas("noise", raw, "--freq", "5.8e9", "--out", "v(nowhere)", "--emf", "v(emf)"))

    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    assert_fails(run_meas("noise", cut, "--freq", "5.8e9"))


def test_noise_on_batch_rawfile(tmp_path):
    run_ngspice("pad_noise_batch.cir", tmp_path, ["-r", "batch.raw"])
    raw = tmp_path / "batch.raw"
    values = figures(run_meas("noise", raw, "--freq", "5.8e9", "--out", "v(out)", "--emf", "v(emf)"))
    assert values == {"nf_db": pytest.approx(pad_nf_db(85), abs=0.01)}


@pytest.fixture(scope="module")
def wake_raw(tmp_path_factory):
    return run_ngspice("rc_wake.cir", tmp_path_factory.mktemp("wake")) / "rc_wake.raw"


@pytest.mark.parametrize("band, expected", [
    (["--band-rel", "0.02"], TAU * math.log(50)),
    (["--band-abs", "0.01"], TAU * math.log(1.8 / 0.01)),
])
def test_settle_on_rc_wake(wake_raw, band, expected):
    values = figures(run_meas("settle", wake_raw, "--signal", "v(out)", "--en", "v(en)",
                              *band, "--name", "ic_settle_ns"))
    assert values == {"ic_settle_ns": pytest.approx(expected * 1e9, abs=0.2)}


def test_settle_failures(wake_raw, tmp_path):
    common = ["--signal", "v(out)", "--en", "v(en)", "--band-rel", "0.02", "--name", "settle_ns"]
    assert_fails(run_meas("settle", wake_raw, *common, "--final-window", "2e-6"))
    assert_fails(run_meas("settle", wake_raw, *common[:-1], "settle ns"))
    assert_fails(run_meas("settle", wake_raw, "--signal", "v(nowhere)", *common[2:]))

    time = np.linspace(0, 1e-6, 1001)
    falling = np.where(time < 100e-9, 1.8, 0.0)
    raw = write_ascii_raw(tmp_path / "falling.raw", [("Transient Analysis", {
        "time": time, "v(en)": falling, "v(out)": 1 - np.exp(-time / TAU)})])
    assert_fails(run_meas("settle", raw, *common))


def test_tone_on_through_line(tmp_path):
    run_ngspice("through_tone.cir", tmp_path)
    raw = tmp_path / "through_tone.raw"
    window = ["--freq", "5.8e9", "--from", "10e-9", "--to", "12e-9"]
    values = figures(run_meas("tone", raw, "--out", "v(out)", "--emf", "v(emf)", *window))
    assert values == {"gain_db": pytest.approx(0.0, abs=0.05)}

    swapped = figures(run_meas("tone", raw, "--out", "v(emf)", "--emf", "v(out)", *window))
    assert swapped["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.05)

    assert_fails(run_meas("tone", raw, "--out", "v(out)", "--emf", "v(emf)",
                          "--freq", "5.8e9", "--from", "10e-9", "--to", "10.1e-9"))


@pytest.mark.parametrize("slow_current", [True, False])
def test_wake_takes_the_later_of_both_bands(tmp_path, slow_current):
    # 2 % of a 3 mA current takes tau ln 50; 10 mV of a 0.5 V step takes tau ln 50 too
    time = np.linspace(0, 2e-6, 20001)
    enable = np.where(time < 100e-9, 0.0, 1.8)
    after = np.clip(time - 100e-9, 0, None)
    slow, fast = 40e-9, 10e-9
    current = 3e-3 * (1 - np.exp(-after / (slow if slow_current else fast)))
    cascode = 1.4 - 0.5 * np.exp(-after / (fast if slow_current else slow))
    raw = write_ascii_raw(tmp_path / "wake.raw", [("Transient Analysis", {
        "time": time, "v(en)": enable, "i(ile)": current, "v(vcas)": cascode})])
    values = figures(run_meas("wake", raw, "--en", "v(en)", "--current", "i(ile)", "--vcas", "v(vcas)"))
    expected_slow, expected_fast = slow * math.log(50) * 1e9, fast * math.log(50) * 1e9
    assert values["ic_settle_ns"] == pytest.approx(expected_slow if slow_current else expected_fast, abs=0.3)
    assert values["vcas_settle_ns"] == pytest.approx(expected_fast if slow_current else expected_slow, abs=0.3)
    assert values["settle_ns"] == pytest.approx(expected_slow, abs=0.3)


def test_wake_failures(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    enable = np.where(time < 100e-9, 0.0, 1.8)
    raw = write_ascii_raw(tmp_path / "short.raw", [("Transient Analysis", {
        "time": time, "v(en)": enable, "i(ile)": np.full_like(time, 3e-3)})])
    assert_fails(run_meas("wake", raw, "--en", "v(en)", "--current", "i(ile)", "--vcas", "v(vcas)"))
    truncated = tmp_path / "cut.raw"
    truncated.write_text(raw.read_text()[:500])
    assert_fails(run_meas("wake", truncated, "--en", "v(en)", "--current", "i(ile)", "--vcas", "v(vcas)"))
