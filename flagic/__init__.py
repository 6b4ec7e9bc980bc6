"""flagic: the measurements of a switched-capacitor biquad's records (ringing fit, Q trim,
alternation patterns, supply rejection, distortion, the step response in each mode, when VOUT
is valid inside a phase)."""

from .clock import SampleError, sample, window
from .fit import FitFailure, fit_free_pair, response_at_f0
from .measure import Figures, MeasureError
from .modes import modes
from .pattern import patterns
from .psr import psr, psr_scale
from .rawfile import RawError, Record, read_raw, read_record, read_vector
from .ring import FitError, Ringing, fit_record, fit_samples
from .step import Step, StepError, find_step, fit_start
from .thd import thd
from .trim import Trim, TrimError, solve
from .valid import valid

__all__ = ["SampleError", "sample", "window", "FitFailure", "fit_free_pair", "response_at_f0",
           "Figures", "MeasureError", "modes", "patterns", "psr", "psr_scale", "RawError",
           "Record", "read_raw", "read_record", "read_vector", "FitError", "Ringing",
           "fit_record", "fit_samples", "Step", "StepError", "find_step", "fit_start", "thd",
           "Trim", "TrimError", "solve", "valid"]
__version__ = "0.2.0"
