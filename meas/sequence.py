"""Settling after the last event, Q2's peak Vce while it conducts, and the sleep current."""

import numpy as np

from .settle import _mean_over, _waveform, crossing_time, final_value, settle_after

CURRENT_BAND_REL = 0.02
VCAS_BAND_ABS = 0.01
CONDUCTING_FRACTION = 0.01
SLEEP_AGREEMENT = 0.02


def last_rising_edge(t, y, final_window=0.5e-6):
    """Last rising crossing of half the final value, which must lie before the final window."""
    t, y = _waveform(t, y)
    final = final_value(t, y, final_window)
    if not final > 0:
        raise ValueError(f"the event signal ends at {final:g}, it never rises")
    level = final / 2
    if y[-1] < level:
        raise ValueError(f"the event signal ends below half its final value {final:g}")

    # the last sample below the level, so that crossing_time interpolates the last edge
    below = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    if below.size == 0:
        raise ValueError(f"the event signal never rises through {level:g}")
    edge = crossing_time(t, y, level, rising=True, after=t[below[-1]])

    if t[-1] - final_window < edge:
        raise ValueError("the final window begins before the last event")
    return edge


def settle_times(t, current, vcas, start, final_window=0.5e-6):
    """Seconds from start until the current is within 2 % and VCAS within 10 mV of their finals."""
    return (settle_after(t, current, start, CURRENT_BAND_REL, None, final_window),
            settle_after(t, vcas, start, None, VCAS_BAND_ABS, final_window))


def largest_while_conducting(t, vce, current, final_window=0.5e-6):
    """Largest vce over the samples where current exceeds 1 % of its final (active) value."""
    t, vce = _waveform(t, vce)
    _, current = _waveform(t, current)
    active = final_value(t, current, final_window)
    if not active > 0:
        raise ValueError(f"Q2's active current is {active:g} A, it must end conducting")
    conducting = current > CONDUCTING_FRACTION * active
    return float(np.max(vce[conducting]))


def sleep_current(t, current, t_from, t_to):
    """Mean current over the window, which fails if its two halves disagree by more than 2 %."""
    t, current = _waveform(t, current)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"sleep window {t_from:g} to {t_to:g} s is not inside the record")

    middle = (t_from + t_to) / 2
    early = _mean_over(t, current, t_from, middle)
    late = _mean_over(t, current, middle, t_to)
    mean = (early + late) / 2
    if not mean > 0:
        raise ValueError(f"the sleep current averages {mean:g} A, it must be positive")
    if abs(late - early) > SLEEP_AGREEMENT * mean:
        raise ValueError(f"the sleep current still moves, {early:g} A then {late:g} A "
                         f"over the window's two halves")
    return mean


def period_average(t, y, period):
    """Mean of y over the period that ends at each sample, NaN where the record is shorter than that."""
    t, y = _waveform(t, y)
    if not period > 0:
        raise ValueError(f"the averaging period must be positive, not {period:g} s")
    if t[-1] - t[0] < period:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is shorter than the averaging period of {period:g} s")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    begins = t - period
    whole = begins >= t[0]
    mean = np.full(t.shape, np.nan)
    mean[whole] = (integral[whole] - np.interp(begins[whole], t, integral)) / period
    return mean


def largest_while_conducting_averaged(t, vce, current, active_window, period, windows):
    """Largest vce in each window where the current, averaged over one period, exceeds 1 % of its active mean.

    With a tone on, the coil that feeds Q2's collector carries the tank's circulating
    current as well, which averages out over one period of the tone while Q2's own
    current does not. Returns the active current and one figure a window."""
    t, vce = _waveform(t, vce)
    _, current = _waveform(t, current)
    active_from, active_to = active_window
    if not t[0] <= active_from < active_to <= t[-1]:
        raise ValueError(f"active window {active_from:g} to {active_to:g} s is not inside the record")
    active = _mean_over(t, current, active_from, active_to)
    if not active > 0:
        raise ValueError(f"Q2's active current is {active:g} A, it must conduct in the active window")
    averaged = period_average(t, current, period)
    conducting = np.nan_to_num(averaged, nan=-np.inf) > CONDUCTING_FRACTION * active
    largest = []
    for low, high in windows:
        if not t[0] <= low < high <= t[-1]:
            raise ValueError(f"window {low:g} to {high:g} s is not inside the record")
        inside = conducting & (t >= low) & (t <= high)
        if not inside.any():
            raise ValueError(f"Q2 does not conduct between {low:g} and {high:g} s")
        largest.append(float(np.max(vce[inside])))
    return active, largest
