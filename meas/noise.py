"""Noise figure from ngspice .noise results, source and load resistors noiseless."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

SQUARED_PLOT_MARK = "(v^2 or a^2)/hz"


def _checked(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def _result(values):
    return float(values) if np.ndim(values) == 0 else values


def noise_figure_db(onoise_v2_per_hz, gain_from_emf, rs=50.0, t0=T0):
    """NF = 10 log10(1 + N_out / (4 k t0 Rs |H|^2)).

    onoise_v2_per_hz is the output noise power density in V^2/Hz. ngspice's
    onoise_spectrum is in V/sqrt(Hz) unless `set sqrnoise` is given, so square
    it first (noise_density_v2 does this from the plot name). gain_from_emf is
    the voltage gain H from the source EMF to the output, complex or magnitude.
    """
    noise = _checked("output noise", onoise_v2_per_hz).astype(float)
    gain = np.abs(_checked("gain", gain_from_emf))
    if np.any(noise < 0):
        raise ValueError("output noise power density is negative")
    if np.any(gain == 0):
        raise ValueError("gain from the EMF is zero")
    if rs <= 0 or t0 <= 0:
        raise ValueError("rs and t0 must be positive")
    return _result(10 * np.log10(1 + noise / (4 * BOLTZMANN * t0 * rs * gain ** 2)))


def noise_figure_from_input_db(inoise_v2_per_hz, rs=50.0, t0=T0):
    """NF from ngspice's inoise_spectrum (squared), referred to the EMF source.

    This holds when the .noise input source is the EMF in series with the
    noiseless source resistor, because inoise is then N_out / |H|^2.
    """
    noise = _checked("input noise", inoise_v2_per_hz).astype(float)
    if np.any(noise < 0):
        raise ValueError("input noise power density is negative")
    if rs <= 0 or t0 <= 0:
        raise ValueError("rs and t0 must be positive")
    return _result(10 * np.log10(1 + noise / (4 * BOLTZMANN * t0 * rs)))


def noise_density_v2(plot, vector):
    """A noise spectrum of a raw plot in V^2/Hz (A^2/Hz for a current).

    ngspice names the density plot "Noise Spectral Density Curves" when it
    holds V/sqrt(Hz) and appends " - (V^2 or A^2)/Hz" under `set sqrnoise`.
    """
    name = plot.name.lower()
    if "noise spectral density" not in name:
        raise ValueError(f"plot '{plot.name}' is not a noise spectral density plot")
    values = np.abs(_checked(vector, plot[vector]))
    return values if SQUARED_PLOT_MARK in name else values ** 2
