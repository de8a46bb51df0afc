"""Amplitude of a tone of known frequency in a transient waveform, and transducer gain."""

import numpy as np

POINTS_PER_CYCLE = 64


def tone_phasor(t, y, freq, t_from, t_to):
    """Complex amplitude of the tone at freq over whole cycles starting at t_from."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise ValueError("waveform is complex, expected a transient vector")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 4:
        raise ValueError("time and waveform must be equal 1-D arrays of four points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("waveform holds NaN or infinity")
    if not freq > 0:
        raise ValueError(f"frequency must be positive, got {freq:g}")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:g} to {t_to:g} s is not inside the record "
                         f"{t[0]:g} to {t[-1]:g} s")

    # whole cycles only, with a little slack so that an exact window keeps its last one
    cycles = int(np.floor((t_to - t_from) * freq * (1 + 1e-9)))
    if cycles < 1:
        raise ValueError(f"window of {t_to - t_from:g} s is shorter than one cycle at {freq:g} Hz")
    t_end = t_from + cycles / freq

    # samples around the window, without repeated time points. ngspice can end a run
    # with a second point a few attoseconds after the last one and a different value,
    # which would throw the spline far off, so a point closer than a thousandth of the
    # typical step to the one kept before it is dropped.
    first = max(int(np.searchsorted(t, t_from, side="right")) - 3, 0)
    last = min(int(np.searchsorted(t, t_end, side="left")) + 3, t.size)
    times, values = t[first:last], y[first:last]
    steps = np.diff(times)
    if steps.size:
        floor = 1e-3 * np.median(steps[steps > 0]) if np.any(steps > 0) else 0.0
        keep = np.concatenate(([True], np.zeros(steps.size, dtype=bool)))
        kept = times[0]
        for index in range(1, times.size):
            if times[index] - kept > floor:
                keep[index] = True
                kept = times[index]
        times, values = times[keep], values[keep]
    if times.size < 4:
        raise ValueError("too few samples in the window to interpolate")

    # scipy is imported here because it takes most of a second and only this command needs it
    from scipy.interpolate import CubicSpline

    in_window = np.count_nonzero((times >= t_from) & (times <= t_end))
    count = max(POINTS_PER_CYCLE * cycles, 4 * in_window)
    grid = t_from + np.arange(count) * (cycles / freq) / count
    samples = CubicSpline(times, values)(grid)
    samples -= samples.mean()
    return complex(2 / count * np.sum(samples * np.exp(-2j * np.pi * freq * (grid - t_from))))


def tone_amplitude(t, y, freq, t_from, t_to):
    return abs(tone_phasor(t, y, freq, t_from, t_to))


def transducer_gain_db(vout_amp, vemf_amp):
    """20 log10(2 |Vout| / |Vemf|), the transducer gain when source and load resistances are equal."""
    vout = abs(vout_amp)
    vemf = abs(vemf_amp)
    if not (np.isfinite(vout) and np.isfinite(vemf)):
        raise ValueError("amplitude is NaN or infinity")
    if vemf == 0 or vout == 0:
        raise ValueError(f"amplitude is zero (out {vout:g}, emf {vemf:g})")
    return float(20 * np.log10(2 * vout / vemf))
