"""Mean supply currents of a record: the idd bench (row supply_current).

The current of an ngspice voltage source is positive into its + terminal, so the current that
the filter draws from AVDD is -i(vavdd). The mean over [t1, t2] is the trapezoidal integral over
the record's own (unequal) time points, the window's ends interpolated, over t2 - t1: what
ngspice's `meas tran avg` gives.

    iavdd_ua   mean of -i(vavdd), uA        idvdd_ua   mean of -i(vdvdd), uA
"""

from __future__ import annotations

import numpy as np

from .measure import Figures, MeasureError

FROM_CLOCKS = 5     # clock periods from the DC point: the clock generator and the bias settled
TO_CLOCKS = 25      # 20 clock periods in the mean


def mean(t: np.ndarray, x: np.ndarray, t1: float, t2: float) -> float:
    """The mean of x over [t1, t2] (trapezoids on the record's points)."""
    if not t2 > t1:
        raise MeasureError(f"the window {t1:g} to {t2:g} s is empty")
    if t1 < t[0] or t2 > t[-1]:
        raise MeasureError(f"the record runs {t[0]:g} to {t[-1]:g} s, not over the window "
                           f"{t1:g} to {t2:g} s")
    inside = (t > t1) & (t < t2)
    tw = np.concatenate(([t1], t[inside], [t2]))
    xw = np.concatenate(([np.interp(t1, t, x)], x[inside], [np.interp(t2, t, x)]))
    return float(np.sum(0.5 * (xw[1:] + xw[:-1]) * np.diff(tw)) / (t2 - t1))


def supply(plot, fs: float, t1: float | None = None, t2: float | None = None) -> Figures:
    """iavdd_ua and idvdd_ua of a transient plot (flagic.rawfile.Plot) holding both sources'
    currents, over [t1, t2] (default FROM_CLOCKS to TO_CLOCKS periods of the clock fs)."""
    t1 = FROM_CLOCKS / fs if t1 is None else t1
    t2 = TO_CLOCKS / fs if t2 is None else t2
    out = Figures()
    t = plot.data[:, 0]
    for name, vector in (("iavdd_ua", "i(vavdd)"), ("idvdd_ua", "i(vdvdd)")):
        i = plot.index(vector)
        if i is None:
            raise MeasureError(f"the record holds no {vector}")
        out.add(name, -1e6 * mean(t, plot.data[:, i], t1, t2), ".5g")
    return out
