"""Post-processing commands for the benches: python3 -m meas {stab,noise,settle,wake,sequence,twotone,tone,envelope,overload} RAW ..."""

import argparse
import re
import sys

import numpy as np

from .envelope import switch_transition
from .noise import noise_density_v2, noise_figure_db, noise_figure_from_input_db
from .raw import find_plot, read_raw
from .sequence import (largest_while_conducting, largest_while_conducting_averaged, last_rising_edge, settle_times,
                       sleep_current)
from .settle import enable_edge, settle_after
from .stability import stability
from .tone import tone_amplitude, transducer_gain_db
from .twotone import two_tone

FREQ_TOLERANCE = 0.01
NF_AGREEMENT_DB = 0.01


def report(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def nearest_point(freq, target, tolerance, what):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > tolerance * target:
        raise ValueError(f"{what} has no point within {tolerance:.0%} of {target:g} Hz "
                         f"(nearest {freq[index]:g} Hz)")
    return index


def run_stab(args):
    plot = find_plot(read_raw(args.raw), ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    result = stability(plot["frequency"], plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"])
    report("k_min", result["k_min"])
    report("delta_max", result["delta_max"])
    report("k_min_ghz", result["k_min_freq"] / 1e9)


def run_noise(args):
    if (args.out is None) != (args.emf is None):
        raise ValueError("--out and --emf must be given together")
    plots = read_raw(args.raw)
    spectra = find_plot(plots, ["frequency", "onoise_spectrum", "inoise_spectrum"],
                        name_contains="noise spectral density")
    freq = spectra["frequency"]
    index = nearest_point(freq, args.freq, FREQ_TOLERANCE, "noise plot")
    nf_input = noise_figure_from_input_db(noise_density_v2(spectra, "inoise_spectrum")[index],
                                          args.rs, args.t0)
    if args.out is None:
        report("nf_db", nf_input)
        return

    sweep = find_plot(plots, ["frequency", args.out, args.emf], name_contains="ac analysis")
    ac_index = nearest_point(sweep["frequency"], freq[index], 1e-6, "AC plot")
    gain = sweep[args.out][ac_index] / sweep[args.emf][ac_index]
    nf = noise_figure_db(noise_density_v2(spectra, "onoise_spectrum")[index], gain, args.rs, args.t0)

    # a mismatch means .noise names another input source or output node than the gain
    if abs(nf - nf_input) > NF_AGREEMENT_DB:
        raise ValueError(f"NF from onoise and gain ({nf:.4f} dB) disagrees with NF from inoise "
                         f"({nf_input:.4f} dB): .noise must name the EMF source and {args.out}")
    report("nf_db", nf)


def run_settle(args):
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        raise ValueError(f"--name '{args.name}' is not a plain identifier")
    plot = find_plot(read_raw(args.raw), ["time", args.signal, args.en])
    time = plot["time"]
    start = enable_edge(time, plot[args.en], args.final_window)
    seconds = settle_after(time, plot[args.signal], start, args.band_rel, args.band_abs, args.final_window)
    report(args.name, seconds * 1e9)


def run_wake(args):
    plot = find_plot(read_raw(args.raw), ["time", args.en, args.current, args.vcas])
    time = plot["time"]
    start = enable_edge(time, plot[args.en], args.final_window)
    current = settle_after(time, plot[args.current], start, 0.02, None, args.final_window)
    cascode = settle_after(time, plot[args.vcas], start, None, 0.01, args.final_window)
    report("ic_settle_ns", current * 1e9)
    report("vcas_settle_ns", cascode * 1e9)
    report("settle_ns", max(current, cascode) * 1e9)


def run_sequence(args):
    given = [value is not None for value in (args.supply, args.sleep_from, args.sleep_to)]
    if any(given) and not all(given):
        raise ValueError("--supply, --sleep-from and --sleep-to must be given together")
    vectors = ["time", args.event, args.current, args.vcas, args.vce2, args.ic2]
    plot = find_plot(read_raw(args.raw), vectors + ([args.supply] if args.supply else []))
    time = plot["time"]

    start = last_rising_edge(time, plot[args.event], args.final_window)
    current, cascode = settle_times(time, plot[args.current], plot[args.vcas], start, args.final_window)
    figures = {"event_ns": start * 1e9, "ic_settle_ns": current * 1e9, "vcas_settle_ns": cascode * 1e9,
               "settle_ns": max(current, cascode) * 1e9,
               "vce2_max_v": largest_while_conducting(time, plot[args.vce2], plot[args.ic2], args.final_window)}
    if args.supply:
        figures["idd_sleep_ua"] = sleep_current(time, plot[args.supply], args.sleep_from, args.sleep_to) * 1e6
    for name, value in figures.items():
        report(name, value)


def run_overload(args):
    plot = find_plot(read_raw(args.raw), ["time", args.vce2, args.ic2])
    time = plot["time"]
    if not args.active_from < args.active_to <= args.event:
        raise ValueError("the active window must end by the event")
    active, (hold, edge) = largest_while_conducting_averaged(
        time, plot[args.vce2], plot[args.ic2], (args.active_from, args.active_to), args.period,
        [(args.hold_from, args.event), (args.event, float(time[-1]))])
    report("ic2_active_ma", active * 1e3)
    report("vce2_hold_v", hold)
    report("vce2_edge_v", edge)


def run_tone(args):
    plot = find_plot(read_raw(args.raw), ["time", args.out, args.emf])
    time = plot["time"]
    out = tone_amplitude(time, plot[args.out], args.freq, args.t_from, args.t_to)
    emf = tone_amplitude(time, plot[args.emf], args.freq, args.t_from, args.t_to)
    report("gain_db", transducer_gain_db(out, emf))


def run_envelope(args):
    plot = find_plot(read_raw(args.raw), ["time", args.out, args.event])
    figures = switch_transition(plot["time"], plot[args.out], plot[args.event], args.freq,
                                args.edge == "rise", args.band_db, args.final_window,
                                args.before_window, args.cycles)
    for name, value in figures.items():
        report(name, value)


def run_twotone(args):
    if len(args.raw) > 2:
        raise ValueError("give one raw file, or two at rising tone levels")
    results = []
    for raw in args.raw:
        plot = find_plot(read_raw(raw), ["time", args.out, args.emf])
        results.append(two_tone(plot["time"], plot[args.emf], plot[args.out], args.f1, args.f2,
                                args.t_from, args.t_to))
    low = results[0]
    figures = {name: low[name] for name in ("pin_dbm", "gain_db", "pim3_dbm", "iip3_dbm")}
    if len(results) == 2:
        high = results[1]
        step = high["pin_dbm"] - low["pin_dbm"]
        if not step > 1:
            raise ValueError(f"the second run's tones must be at least 1 dB above the first's, not {step:.3g} dB")
        figures["im3_slope"] = (high["pim3_dbm"] - low["pim3_dbm"]) / step
    for name, value in figures.items():
        report(name, value)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m meas")
    commands = top.add_subparsers(dest="command", required=True)

    stab = commands.add_parser("stab", help="least Rollett K and greatest |delta| of an .sp plot")
    stab.add_argument("raw")
    stab.set_defaults(run=run_stab)

    noise = commands.add_parser("noise", help="noise figure at one frequency")
    noise.add_argument("raw")
    noise.add_argument("--freq", type=float, required=True)
    noise.add_argument("--out", help="AC output vector, e.g. v(out)")
    noise.add_argument("--emf", help="AC vector of the EMF node, e.g. v(emf)")
    noise.add_argument("--rs", type=float, default=50.0)
    noise.add_argument("--t0", type=float, default=290.0)
    noise.set_defaults(run=run_noise)

    settle = commands.add_parser("settle", help="settling time after the enable edge")
    settle.add_argument("raw")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--en", required=True)
    band = settle.add_mutually_exclusive_group(required=True)
    band.add_argument("--band-rel", type=float)
    band.add_argument("--band-abs", type=float)
    settle.add_argument("--name", required=True)
    settle.add_argument("--final-window", type=float, default=0.5e-6)
    settle.set_defaults(run=run_settle)

    wake = commands.add_parser("wake", help="collector current and cascode base settling after the enable edge")
    wake.add_argument("raw")
    wake.add_argument("--en", required=True)
    wake.add_argument("--current", required=True, help="Q1's emitter current, within 2 %% of final")
    wake.add_argument("--vcas", required=True, help="cascode base, within 10 mV of final")
    wake.add_argument("--final-window", type=float, default=0.5e-6)
    wake.set_defaults(run=run_wake)

    sequence = commands.add_parser("sequence", help="settling after the last event, Vce2 while Q2 conducts, sleep current")
    sequence.add_argument("raw")
    sequence.add_argument("--event", required=True, help="the last event's signal, timed at its last rising 50 %% point")
    sequence.add_argument("--current", required=True, help="Q1's collector current, within 2 %% of final")
    sequence.add_argument("--vcas", required=True, help="cascode base, within 10 mV of final")
    sequence.add_argument("--vce2", required=True)
    sequence.add_argument("--ic2", required=True, help="Q2's collector current, positive when active")
    sequence.add_argument("--supply", help="supply current to average while asleep")
    sequence.add_argument("--sleep-from", type=float)
    sequence.add_argument("--sleep-to", type=float)
    sequence.add_argument("--final-window", type=float, default=0.5e-6)
    sequence.set_defaults(run=run_sequence)

    overload = commands.add_parser("overload", help="Vce2 while Q2 conducts with a tone on, before and after one event")
    overload.add_argument("raw")
    overload.add_argument("--vce2", required=True)
    overload.add_argument("--ic2", required=True, help="current of the coil that feeds Q2's collector, positive when active")
    overload.add_argument("--event", type=float, required=True, help="time of the event, which ends the hold")
    overload.add_argument("--hold-from", type=float, required=True, help="start of the hold, once the tone is on")
    overload.add_argument("--active-from", type=float, required=True)
    overload.add_argument("--active-to", type=float, required=True)
    overload.add_argument("--period", type=float, required=True, help="one period of the tone, over which the current is averaged")
    overload.set_defaults(run=run_overload)

    twotone = commands.add_parser("twotone", help="IIP3 from two tones, and the third-order slope from a second level")
    twotone.add_argument("raw", nargs="+", help="one run, or two with the second at a higher level")
    twotone.add_argument("--out", required=True)
    twotone.add_argument("--emf", required=True)
    twotone.add_argument("--f1", type=float, required=True)
    twotone.add_argument("--f2", type=float, required=True)
    twotone.add_argument("--from", dest="t_from", type=float, required=True)
    twotone.add_argument("--to", dest="t_to", type=float, required=True)
    twotone.set_defaults(run=run_twotone)

    tone = commands.add_parser("tone", help="transducer gain of a tone")
    tone.add_argument("raw")
    tone.add_argument("--out", required=True)
    tone.add_argument("--emf", required=True)
    tone.add_argument("--freq", type=float, required=True)
    tone.add_argument("--from", dest="t_from", type=float, required=True)
    tone.add_argument("--to", dest="t_to", type=float, required=True)
    tone.set_defaults(run=run_tone)

    envelope = commands.add_parser("envelope", help="settling and overshoot of a tone across one control edge")
    envelope.add_argument("raw")
    envelope.add_argument("--out", required=True)
    envelope.add_argument("--event", required=True, help="the control signal, crossing its 50 %% level once")
    envelope.add_argument("--freq", type=float, required=True)
    envelope.add_argument("--edge", choices=["rise", "fall"], required=True)
    envelope.add_argument("--band-db", type=float, default=0.5)
    envelope.add_argument("--final-window", type=float, required=True)
    envelope.add_argument("--before-window", type=float, required=True)
    envelope.add_argument("--cycles", type=int, default=2, help="cycles in each envelope window")
    envelope.set_defaults(run=run_envelope)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (ValueError, OSError) as error:
        print(f"meas {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
