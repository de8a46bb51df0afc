"""Envelope of a tone across one control edge: settling and overshoot of the bypass switch."""

import numpy as np

from .settle import _waveform, crossing_time, settle_time
from .tone import tone_phasor

STEPS_PER_CYCLE = 8
MARGIN = 4


def single_edge(t, y, rising):
    """The one crossing of the level halfway between the first and last values, in the given direction."""
    t, y = _waveform(t, y)
    level = (y[0] + y[-1]) / 2
    side = np.sign(y - level)
    side = side[side != 0]
    crossings = int(np.count_nonzero(np.diff(side)))
    if crossings == 0:
        raise ValueError(f"the event never crosses {level:g}, halfway between its first and last values")
    if crossings > 1:
        raise ValueError(f"the event crosses {level:g} {crossings} times, expected once")

    rose = y[-1] > y[0]
    if rose != rising:
        raise ValueError(f"the event {'rises' if rose else 'falls'} through {level:g}, "
                         f"expected it to {'rise' if rising else 'fall'}")
    return crossing_time(t, y, level, rising=rising)


def whole_cycles(length, freq):
    cycles = int(np.floor(length * freq * (1 + 1e-9)))
    if cycles < 1:
        raise ValueError(f"window of {length:g} s is shorter than one cycle at {freq:g} Hz")
    return cycles / freq


def amplitude_over(t, y, freq, t_from, t_to):
    # Pass only the samples near the window, because tone_phasor checks every sample it is given.
    first = max(int(np.searchsorted(t, t_from, side="right")) - MARGIN, 0)
    last = min(int(np.searchsorted(t, t_to, side="left")) + MARGIN, t.size)
    return abs(tone_phasor(t[first:last], y[first:last], freq, t_from, t_to))


def envelope(t, y, freq, t_from, t_to, cycles=2):
    """Tone amplitude over windows of whole cycles stepped by an eighth of a cycle, at the window centres."""
    t, y = _waveform(t, y)
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"the envelope window must be a whole number of cycles, not {cycles}")
    length = cycles / freq
    step = 1 / (freq * STEPS_PER_CYCLE)
    if not (t[0] <= t_from and t_from + length <= t_to <= t[-1]):
        raise ValueError(f"envelope span {t_from:g} to {t_to:g} s is not inside the record "
                         f"or shorter than one window")

    count = int(np.floor((t_to - t_from - length) / step * (1 + 1e-9))) + 1
    starts = t_from + step * np.arange(count)
    ends = np.minimum(starts + length, t_to)
    amplitude = np.array([amplitude_over(t, y, freq, start, end) for start, end in zip(starts, ends)])
    return starts + length / 2, amplitude


def level_dbv(amplitude, what):
    if not amplitude > 0:
        raise ValueError(f"the tone amplitude {what} is {amplitude:g} V")
    return float(20 * np.log10(amplitude))


def switch_transition(t, out, event, freq, rising, band_db, final_window, before_window, cycles=2):
    """Settling and overshoot of the tone at out after the one edge of event, in ns and dB."""
    t, out = _waveform(t, out)
    _, event = _waveform(t, event)
    if not freq > 0:
        raise ValueError(f"frequency must be positive, got {freq:g}")
    if not band_db > 0:
        raise ValueError(f"band must be positive, got {band_db:g} dB")
    crossing = single_edge(t, event, rising)

    final_length = whole_cycles(final_window, freq)
    before_length = whole_cycles(before_window, freq)
    window = cycles / freq
    if t[-1] - final_length < crossing:
        raise ValueError("the final window begins before the event")
    if crossing - max(before_length, window) < t[0]:
        raise ValueError("the window before the event begins before the record")

    after = level_dbv(amplitude_over(t, out, freq, t[-1] - final_length, t[-1]), "over the final window")
    before = level_dbv(amplitude_over(t, out, freq, crossing - before_length, crossing),
                       "before the event")

    # the first window ends at the crossing, so the envelope has a centre on either side of it
    centres, amplitude = envelope(t, out, freq, crossing - window, t[-1], cycles)
    if not np.all(amplitude > 0):
        raise ValueError("the tone amplitude drops to zero after the event")
    level = 20 * np.log10(amplitude)
    if abs(level[-1] - after) > band_db:
        raise ValueError(f"the tone ends {level[-1] - after:+.3g} dB off its final level, outside "
                         f"+/- {band_db:g} dB, it never settles")
    settle = settle_time(centres, level, crossing, band_db, final=after)

    later = centres > crossing
    peak = max(float(np.interp(crossing, centres, level)), float(np.max(level[later])))
    return {"event_ns": crossing * 1e9, "before_dbv": before, "after_dbv": after,
            "settle_ns": settle * 1e9, "peak_over_db": peak - max(before, after)}
