"""Third-order intercept from a two-tone transient."""

import numpy as np

from .tone import tone_amplitude


def dbm(volts_peak, resistance):
    power = volts_peak ** 2 / (2 * resistance)
    if not power > 0:
        raise ValueError(f"tone power is {power:g} W")
    return float(10 * np.log10(power / 1e-3))


def two_tone(t, vemf, vout, f1, f2, t_from, t_to, rs=50.0, rl=50.0):
    """Input tone power, output tone and third-order product powers and IIP3, all in dBm.

    The input is the power available from the source per tone, and the worse of the
    two third-order products (2 f1 - f2 and 2 f2 - f1) sets the intercept.
    """
    if not 0 < f1 < f2:
        raise ValueError(f"tones must satisfy 0 < f1 < f2, got {f1:g} and {f2:g} Hz")
    beats = (t_to - t_from) * (f2 - f1)
    if beats < 1 - 1e-9 or abs(beats - round(beats)) > 1e-6:
        raise ValueError(f"window of {t_to - t_from:g} s is not a whole number of beat periods")
    if 2 * f1 - f2 <= 0:
        raise ValueError("the lower third-order product falls at or below DC")

    def amplitude(wave, freq):
        return tone_amplitude(t, wave, freq, t_from, t_to)

    emf = [amplitude(vemf, freq) for freq in (f1, f2)]
    if abs(emf[0] - emf[1]) > 0.01 * max(emf):
        raise ValueError(f"the tones are unequal at the source ({emf[0]:g} and {emf[1]:g} V)")
    pin = dbm(np.mean(emf) / 2, rs)
    pout = dbm(np.sqrt(np.mean([amplitude(vout, freq) ** 2 for freq in (f1, f2)])), rl)
    pim3 = dbm(max(amplitude(vout, 2 * f1 - f2), amplitude(vout, 2 * f2 - f1)), rl)
    return {"pin_dbm": pin, "pout_dbm": pout, "pim3_dbm": pim3,
            "gain_db": pout - pin, "iip3_dbm": pin + (pout - pim3) / 2}
