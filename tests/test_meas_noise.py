import math

import numpy as np
import pytest

from test_meas_support import run_ngspice

from meas.noise import (BOLTZMANN, noise_density_v2, noise_figure_db,
                        noise_figure_from_input_db)
from meas.raw import find_plot, read_raw

PAD_LOSS = 10 ** 0.6


def pad_nf_db(celsius):
    return 10 * math.log10(1 + (PAD_LOSS - 1) * (celsius + 273.15) / 290)


def test_resistor_noise_units(tmp_path):
    run_ngspice("resistor_noise.cir", tmp_path)
    plain, squared = read_raw(tmp_path / "resistor_noise.raw")
    thermal = 4 * BOLTZMANN * 300.15 * 50

    assert plain.name == "Noise Spectral Density Curves"
    assert np.allclose(plain["onoise_spectrum"] ** 2, thermal, rtol=1e-5, atol=0)
    assert squared.name == "Noise Spectral Density Curves - (V^2 or A^2)/Hz"
    assert np.allclose(squared["onoise_spectrum"], thermal, rtol=1e-5, atol=0)

    for plot in (plain, squared):
        assert np.allclose(noise_density_v2(plot, "onoise_spectrum"), thermal, rtol=1e-5, atol=0)


@pytest.mark.parametrize("celsius", [16.85, 27, 85])
def test_pad_noise_figure(tmp_path, celsius):
    run_ngspice("pad_noise.cir", tmp_path, ["-D", f"tempc={celsius}"])
    plots = read_raw(tmp_path / "pad_noise.raw")
    sweep = find_plot(plots, ["v(out)", "v(emf)"], name_contains="ac analysis")
    spectra = find_plot(plots, ["onoise_spectrum"], name_contains="noise spectral density")
    assert np.array_equal(sweep["frequency"], spectra["frequency"])

    gain = sweep["v(out)"] / sweep["v(emf)"]
    assert np.allclose(np.abs(gain), 0.5 / math.sqrt(PAD_LOSS), rtol=1e-5, atol=0)

    expected = pad_nf_db(celsius)
    if celsius == 16.85:
        assert expected == pytest.approx(6.0, abs=1e-9)
    output = noise_figure_db(noise_density_v2(spectra, "onoise_spectrum"), gain)
    referred = noise_figure_from_input_db(noise_density_v2(spectra, "inoise_spectrum"))
    assert np.allclose(output, expected, atol=0.01)
    assert np.allclose(referred, expected, atol=0.01)


def test_known_ratio():
    reference = 4 * BOLTZMANN * 290 * 50
    assert noise_figure_db(reference * 4, 2.0) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert noise_figure_db(reference * 4, -2.0j) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert noise_figure_db(0.0, 1.0) == 0.0
    assert noise_figure_from_input_db(reference * 9) == pytest.approx(10.0, abs=1e-12)
    assert noise_figure_from_input_db(reference * 3, rs=100) == pytest.approx(
        10 * math.log10(2.5), abs=1e-12)


def test_bad_noise_inputs_raise():
    with pytest.raises(ValueError):
        noise_figure_db(1e-18, 0.0)
    with pytest.raises(ValueError):
        noise_figure_db(np.nan, 1.0)
    with pytest.raises(ValueError):
        noise_figure_db(-1e-18, 1.0)
    with pytest.raises(ValueError):
        noise_figure_from_input_db(np.array([]))
