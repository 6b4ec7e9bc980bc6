"""The alternation patterns of a record (design review R1, second review case 1).

The half-clock pattern: VOUT sampled at the end of every half clock, h[m] (flagic.clock), is
filtered by the binomial kernel (-1 4 -6 4 -1)/16, which passes a pattern that reverses every
half clock with gain 1 and a 20 kHz signal at 2 MHz sampling with a gain of about 1e-6; the
figure is the largest |filtered| value in a window, in mV. The fclk/2 pattern is the same on the
once-a-clock samples (a pattern that reverses every clock); a half-clock pattern does not reach
it (the kernel's taps sum to zero), while an fclk/2 pattern reaches the half-clock figure with a
gain of 1/4.

Windows, in clock periods: early from 1.5 after the start to 0.2 before the step (six half-clock
samples before a step at 5 clocks); late, the record's last 20 clocks but the last one. The
fclk/2 pattern is taken late only: the once-a-clock samples before the step are too few.

    alt_hc_mv        half-clock pattern, late        alt_hc_early_mv   the same, early
    alt_c2_mv        fclk/2 pattern, late            alt_hc_growth     late over early
"""

from __future__ import annotations

import numpy as np

from .clock import window
from .measure import Figures, MeasureError
from .step import fit_start

KERNEL = np.array([-1, 4, -6, 4, -1]) / 16.0
EARLY_FROM = 1.5         # clocks after t = 0
EARLY_BEFORE_STEP = 0.2  # clocks before the step
LATE_CLOCKS = 20         # the late window's length, clocks
LATE_BEFORE_END = 1      # clocks left out at the record's end
GROWTH_FLOOR_MV = 1e-6   # the early figure's floor in the growth ratio


def pattern_mv(t, x, fs: float, t1: float, t2: float, per_clock: int) -> float:
    """The largest pattern amplitude in [t1, t2), mV: per_clock 2 for the half clock, 1 for
    the fclk/2 pattern."""
    _, h = window(t, x, fs, t1, t2, per_clock)
    if len(h) < len(KERNEL):
        raise MeasureError(f"the window {t1:.6g} to {t2:.6g} s holds {len(h)} samples, "
                           f"fewer than the kernel's {len(KERNEL)}")
    return 1e3 * float(np.max(np.abs(np.convolve(h, KERNEL, mode="valid"))))


def patterns(t, x, fs: float, step, suffix: str = "") -> Figures:
    """The four pattern figures of one record with its step (flagic.step.Step)."""
    early = (EARLY_FROM / fs, step.time - EARLY_BEFORE_STEP / fs)
    late = (t[-1] - LATE_CLOCKS / fs, t[-1] - LATE_BEFORE_END / fs)
    if late[0] < fit_start(step, fs) + len(KERNEL) / fs:
        raise MeasureError(f"too short for the late window: it ends at {t[-1]:.6g} s, the step is "
                           f"at {step.time:.6g} s (the late window is the last {LATE_CLOCKS} "
                           f"clocks and must start after the step)")
    hc_early = pattern_mv(t, x, fs, *early, per_clock=2)
    hc_late = pattern_mv(t, x, fs, *late, per_clock=2)
    c2_late = pattern_mv(t, x, fs, *late, per_clock=1)
    f = Figures()
    f.add(f"alt_hc_mv{suffix}", hc_late, ".4g")
    f.add(f"alt_hc_early_mv{suffix}", hc_early, ".4g")
    f.add(f"alt_c2_mv{suffix}", c2_late, ".4g")
    f.add(f"alt_hc_growth{suffix}", hc_late / max(hc_early, GROWTH_FLOOR_MV), ".4g")
    return f
