"""Measurements on ngspice results for the LNA benches."""

from .noise import noise_density_v2, noise_figure_db, noise_figure_from_input_db
from .raw import Plot, RawError, find_plot, read_plot, read_raw
from .settle import crossing_time, final_value, fit_time_constant, relative_band, settle_time
from .stability import delta_mag, rollett_k, stability
from .tone import tone_amplitude, tone_phasor, transducer_gain_db
