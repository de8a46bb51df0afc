"""The model's compression to the 1 dB point and two-tone products, after the model bench's fit."""

import csv

import numpy as np

from meas.twotone import two_tone

from . import bench, fit

TONE_RANGE_DBM = (-40.0, 0.0)
TWO_TONE_LEVELS_DBM = np.arange(-40.0, -9.9, 5.0)


def tone_sweep(runner, tone, netlists, side, step):
    """Gain at rising levels of one tone until it is 1 dB down on the lowest level's."""
    levels, gains_db, compression, first = [], [], [], None
    for level in np.arange(TONE_RANGE_DBM[0], TONE_RANGE_DBM[1] + 0.1, step):
        plot = bench.tone_plot(runner, tone, netlists, f"{side}_tone", level, "compress.raw")
        gain = bench.gain(plot, *bench.COMPRESSION_WINDOW)
        first = gain if first is None else first
        levels.append(level)
        gains_db.append(20 * np.log10(2 * abs(gain)))
        compression.append(20 * np.log10(abs(gain / first)))
        bench.report(f"gain_{side}_{bench.label(level)}_db", gains_db[-1])
        if compression[-1] <= -1.0:
            break
    return levels, gains_db, compression


def main():
    runner, transistors, model, card, blocks = bench.setup()
    parameters, found = bench.fit_model(runner, transistors, model, card, blocks)
    bench.report_parameters(parameters, found)

    rows, failures = [], []
    tone = bench.body("benches/model/compress.sp")
    for side, netlists, step in (("transistors", transistors, 4.0), ("model", model, 2.0)):
        try:
            levels, gains_db, compression = tone_sweep(runner, tone, netlists, side, step)
            for level, gain_db, change in zip(levels, gains_db, compression):
                rows.append({"kind": f"tone_{side}", "pin_dbm": level, "gain_db": gain_db,
                             "compression_db": change})
            bench.report(f"p1db_{side}_dbm", fit.one_db_point(levels, compression))
        except (bench.BenchError, ValueError) as error:
            failures.append(f"{side}, one tone: {error}")

    twotone = bench.body("benches/model/twotone_level.sp")
    try:
        for level in TWO_TONE_LEVELS_DBM:
            plot = bench.tone_plot(runner, twotone, model, "model_twotone", level, "twotone.raw")
            result = two_tone(plot["time"], plot["v(emf)"], plot["v(out)"], **bench.TWO_TONE)
            bench.report(f"pim3_{bench.label(level)}_dbm", result["pim3_dbm"])
            bench.report(f"iip3_{bench.label(level)}_dbm", result["iip3_dbm"])
            rows.append({"kind": "twotone", "pin_dbm": result["pin_dbm"], "pout_dbm": result["pout_dbm"],
                         "pim3_dbm": result["pim3_dbm"], "iip3_dbm": result["iip3_dbm"]})
    except (bench.BenchError, ValueError) as error:
        failures.append(f"model, two tones: {error}")

    with open(runner.folder / "linearity.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["kind", "pin_dbm", "gain_db", "compression_db", "pout_dbm",
                                         "pim3_dbm", "iip3_dbm"])
        writer.writeheader()
        writer.writerows(rows)
    if failures:
        raise bench.BenchError("; ".join(failures))


if __name__ == "__main__":
    bench.run(main)
