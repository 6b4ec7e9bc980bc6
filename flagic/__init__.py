"""flagic: fit the ringing of a band-pass step response (f0, Q) and solve the Q trim code."""

from .rawfile import RawError, read_raw, read_vector
from .ring import FitError, Ringing, fit_record, fit_samples
from .trim import Trim, TrimError, solve

__all__ = ["RawError", "read_raw", "read_vector", "FitError", "Ringing", "fit_record",
           "fit_samples", "Trim", "TrimError", "solve"]
__version__ = "0.1.0"
