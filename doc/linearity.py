#!/usr/bin/env python3
"""Plot compression, the model's and the transistors', and the model's two-tone products from a `make linearity` run."""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    tone = {side: [row for row in rows if row["kind"] == f"tone_{side}"] for side in ("model", "transistors")}
    twotone = [row for row in rows if row["kind"] == "twotone"]
    if min(len(tone["model"]), len(tone["transistors"]), len(twotone)) < 3:
        raise SystemExit(f"{path}: too few tone or two-tone rows")
    return tone, twotone


def column(rows, name):
    return np.array([float(row[name]) for row in rows])


def main(csv_path, png_path, corner):
    tone, twotone = read(csv_path)
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)

    for side, marker in (("model", "."), ("transistors", "x")):
        left.plot(column(tone[side], "pin_dbm"), column(tone[side], "gain_db"), marker=marker, label=side)
    left.legend(fontsize=7)
    left.set_xlabel("input, one tone (dBm)")
    left.set_ylabel("transducer gain (dB)")
    left.set_title("compression at 5.8 GHz", fontsize=9)
    left.grid(True, linewidth=0.3)

    pin = column(twotone, "pin_dbm")
    pout = column(twotone, "pout_dbm")
    pim3 = column(twotone, "pim3_dbm")
    iip3 = float(column(twotone, "iip3_dbm")[0])
    line = np.linspace(pin[0], max(iip3, pin[-1]) + 2, 50)
    right.plot(pin, pout, "o", markersize=3, label="tone")
    right.plot(pin, pim3, "s", markersize=3, label="2f1-f2 or 2f2-f1")
    right.plot(line, pout[0] + (line - pin[0]), linewidth=0.6, color="C0")
    right.plot(line, pim3[0] + 3 * (line - pin[0]), linewidth=0.6, color="C1")
    right.axvline(iip3, color="0.5", linewidth=0.6)
    right.set_xlabel("input, each tone (dBm)")
    right.set_ylabel("output (dBm)")
    right.set_title(f"two tones, IIP3 {iip3:.1f} dBm at -40 dBm", fontsize=9)
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)

    figure.suptitle(f"Model fitted to the extracted core, and the extracted core, {corner}, `make linearity`", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.94))
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: doc/linearity.py LINEARITY_CSV OUT_PNG CORNER")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
