"""The model's compression to the 1 dB point and two-tone products, after the model bench's fit."""

import csv

import numpy as np

from meas.raw import find_plot, read_raw
from meas.twotone import two_tone

from . import bench, fit

TONE_LEVELS_DBM = np.arange(-40.0, 0.1, 2.0)
TWO_TONE_LEVELS_DBM = np.arange(-40.0, -9.9, 5.0)
TONE_WINDOW = (40e-9, 60e-9)
TWO_TONE_WINDOW = (100e-9, 200e-9)


def label(level):
    return f"m{-level:g}" if level < 0 else f"p{level:g}"


def main():
    runner, transistors, model, card, blocks = bench.setup()
    parameters, found = bench.fit_model(runner, transistors, model, card, blocks)
    bench.report_parameters(parameters, found)

    rows = []
    # one tone, rising until the gain is 1 dB down
    tone = bench.body("benches/model/sweep_tone.sp")
    levels, compression, first = [], [], None
    for level in TONE_LEVELS_DBM:
        folder, _ = runner.run(f"model_tone_{label(level)}", tone, model, ["tone.raw"],
                               [f".param amp={fit.emf_amplitude(level):.9g}"])
        plot = find_plot(read_raw(folder / "tone.raw"), ["time", "v(emf)", "v(out)"])
        gain = bench.gain(plot, *TONE_WINDOW)
        first = gain if first is None else first
        levels.append(level)
        compression.append(20 * np.log10(abs(gain / first)))
        gain_db = 20 * np.log10(2 * abs(gain))
        bench.report(f"gain_{label(level)}_db", gain_db)
        rows.append({"kind": "tone", "pin_dbm": level, "gain_db": gain_db,
                     "compression_db": compression[-1]})
        if compression[-1] <= -1.0:
            break
    bench.report("p1db_in_dbm", fit.one_db_point(levels, compression))

    twotone = bench.body("benches/model/sweep_twotone.sp")
    for level in TWO_TONE_LEVELS_DBM:
        folder, _ = runner.run(f"model_twotone_{label(level)}", twotone, model, ["twotone.raw"],
                               [f".param amp={fit.emf_amplitude(level):.9g}"])
        plot = find_plot(read_raw(folder / "twotone.raw"), ["time", "v(emf)", "v(out)"])
        result = two_tone(plot["time"], plot["v(emf)"], plot["v(out)"], 5.80e9, 5.81e9,
                          *TWO_TONE_WINDOW)
        bench.report(f"pim3_{label(level)}_dbm", result["pim3_dbm"])
        bench.report(f"iip3_{label(level)}_dbm", result["iip3_dbm"])
        rows.append({"kind": "twotone", "pin_dbm": result["pin_dbm"], "pout_dbm": result["pout_dbm"],
                     "pim3_dbm": result["pim3_dbm"], "iip3_dbm": result["iip3_dbm"]})

    with open(runner.folder / "linearity.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["kind", "pin_dbm", "gain_db", "compression_db", "pout_dbm",
                                         "pim3_dbm", "iip3_dbm"])
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    bench.run(main)
