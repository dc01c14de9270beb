from .checks import MeasurementError
from .loop import phase_margin, tian_loop_gain
from .noise import noise_factor, noise_figure_db, noise_figure_from_raw, noise_figure_from_spectra
from .raw import Plot, RawFileError, read_plot, read_raw
from .search import CODES, MID_CODE, SearchResult, reached_code, search, search_ratio
from .sparameters import differential_two_port, mu, mu_min, s11, s11_db, worst_s11_db
from .statistics import worst, yield_fraction
from .tone import drift_percent, imbalance_db, tone_amplitude, tone_average
