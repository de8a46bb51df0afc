#!/usr/bin/env python3
"""Plot the S-parameters and the wake-up of the LNA at tt from a `make plots` run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.raw import read_plot  # noqa: E402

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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    sparameters(spec, out)
    wake(spec, out)
