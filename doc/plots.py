#!/usr/bin/env python3
"""Plot the main curves of the LNA at tt from a `make plots` run."""

import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.noise import noise_density_v2, noise_figure_db, noise_figure_from_input_db  # noqa: E402
from meas.raw import find_plot, read_plot, read_raw  # noqa: E402
from meas.stability import delta_mag, rollett_k  # noqa: E402

NOTE = "extracted core, tt (27 C, 1.8 V), `make plots`"


def sparameters(spec, out):
    plot = read_plot(spec / "sparam" / "tt" / "sparam.raw")
    ghz = plot["frequency"] / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in (("s_2_1", "S21"), ("s_1_1", "S11"), ("s_2_2", "S22"), ("s_1_2", "S12")):
        axis.plot(ghz, 20 * np.log10(np.abs(plot[name])), label=label)
    axis.axvspan(5.725, 5.85, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"S-parameters, {NOTE}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, ncol=4)
    figure.tight_layout()
    figure.savefig(out / "sparam_tt.png")


def wake(spec, out):
    plot = read_plot(spec / "wake" / "tt" / "wake.raw")
    microseconds = plot["time"] * 1e6
    figure, current = plt.subplots(figsize=(6, 3.6), dpi=100)
    current.plot(microseconds, plot["i(ile)"] * 1e3, label="Le current (mA)")
    current.set_xlabel("time (us)")
    current.set_ylabel("mA")
    current.set_xlim(0, 0.6)
    cascode = current.twinx()
    cascode.plot(microseconds, plot["v(vcas)"], color="tab:orange", label="VCAS (V)")
    cascode.plot(microseconds, plot["v(en)"], color="0.5", linewidth=0.8, label="EN (V)")
    cascode.set_ylabel("V")
    current.set_title(f"Wake-up from EN, {NOTE}", fontsize=9)
    current.grid(True, linewidth=0.3)
    figure.legend(fontsize=8, loc="lower right", bbox_to_anchor=(0.88, 0.2))
    figure.tight_layout()
    figure.savefig(out / "wake_tt.png")


def noise_band(spec, out):
    plots = read_raw(spec / "noise_band" / "tt" / "noise_band.raw")
    spectra = find_plot(plots, ["frequency", "onoise_spectrum", "inoise_spectrum"],
                        name_contains="noise spectral density")
    sweep = find_plot(plots, ["frequency", "v(out)", "v(emf)"], name_contains="ac analysis")
    freq = spectra["frequency"]
    if not np.allclose(sweep["frequency"], freq, rtol=1e-9, atol=0):
        raise SystemExit("noise_band.raw: the ac and noise sweeps are on different grids")
    gain = sweep["v(out)"] / sweep["v(emf)"]
    nf = noise_figure_db(noise_density_v2(spectra, "onoise_spectrum"), gain)

    # Both routes to NF must agree, or .noise named another source or node than the gain.
    nf_input = noise_figure_from_input_db(noise_density_v2(spectra, "inoise_spectrum"))
    if np.max(np.abs(nf - nf_input)) > 0.01:
        raise SystemExit("noise_band.raw: NF from onoise and gain disagrees with NF from inoise")

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(freq / 1e9, nf)
    axis.axvspan(5.725, 5.85, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB), 290 K source")
    axis.set_ylim(0, max(4, np.ceil(np.max(nf))))
    axis.set_title(f"Noise figure, noise_band bench, {NOTE}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "nf_tt.png")


def stability(spec, out):
    plot = read_plot(spec / "stab" / "tt" / "stab.raw")
    ghz = plot["frequency"] / 1e9
    s11, s12, s21, s22 = (plot[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    figure, (k_axis, delta_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    k_axis.semilogy(ghz, rollett_k(s11, s12, s21, s22))
    k_axis.axhline(1, color="tab:red", linewidth=0.8)
    k_axis.set_ylabel("Rollett K")
    k_axis.grid(True, which="both", linewidth=0.3)
    delta_axis.plot(ghz, delta_mag(s11, s12, s21, s22))
    delta_axis.axhline(1, color="tab:red", linewidth=0.8)
    delta_axis.set_ylabel("|delta|")
    delta_axis.set_ylim(0, 1.1)
    delta_axis.set_xscale("log")
    delta_axis.set_xticks([0.5, 1, 2, 5, 10, 20], labels=["0.5", "1", "2", "5", "10", "20"])
    delta_axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    delta_axis.set_xlabel("frequency (GHz)")
    delta_axis.grid(True, which="both", linewidth=0.3)
    k_axis.set_title(f"Stability, stab bench, {NOTE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "stab_tt.png")


def timing(spec, out):
    runs = (
        ("wake", read_plot(spec / "wake" / "tt" / "wake.raw"), (0.0, 0.5)),
        ("pdown", read_plot(spec / "pdown" / "tt" / "pdown.raw"), (0.9, 1.4)),
    )
    figure, axes = plt.subplots(3, 2, sharex="col", sharey="row", figsize=(6, 4), dpi=100)
    for column, (name, plot, window) in enumerate(runs):
        microseconds = plot["time"] * 1e6
        axes[0, column].plot(microseconds, plot["v(en)"], color="0.4")
        axes[1, column].plot(microseconds, plot["i(ile)"] * 1e3)
        axes[2, column].plot(microseconds, plot["v(vcas)"], color="tab:orange")
        axes[0, column].set_title(f"{name} bench", fontsize=8)
        axes[2, column].set_xlabel("time (us)", fontsize=8)
        axes[2, column].set_xlim(*window)
    for row, label in enumerate(("EN (V)", "Ic1 (mA)", "VCAS (V)")):
        axes[row, 0].set_ylabel(label, fontsize=8)
    for axis in axes.flat:
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Waking and going to sleep, {NOTE}", fontsize=9)
    figure.text(0.5, 0.005, "Ic1 is shown as the current in Le, which also carries Q1's base current.",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "timing_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    sparameters(spec, out)
    wake(spec, out)
    noise_band(spec, out)
    stability(spec, out)
    timing(spec, out)
