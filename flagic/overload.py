"""Node swings of an overload step record (design review R7; benches/overload.sp).

The record holds v(vin), v(vcm), VOUT (A1's output), V1 (A2's output) and the op-amp inputs
n3, n4, n5. Voltages are taken against VCM (the mean of v(vcm)); every time point counts,
switching spikes included.

    vin_step_mv                 the input step, from v(vin) (its size and time: flagic.step)
    NODE_max_mv, NODE_min_mv    extremes of each node (vout v1 n3 n4 n5)
    in_cm_peak_mv, out_peak_mv  the largest |v - VCM| of the inputs, of the outputs
    in_cm_out_us, out_out_us    time during which some input leaves VCM +/- IN_CM, some output
                                VCM +/- OUT (0: never)
    in_cm_back_us, out_back_us  after the step, when the last such excursion ends (0: never out)
    back_before_end             1 when both excursions end at least END_MARGIN before the
                                record's end (the filter is linear again inside the record)
"""

from __future__ import annotations

import numpy as np

from .measure import Figures, MeasureError
from .rawfile import Plot
from .step import StepError, find_step

IN_CM = 0.3          # op-amp input common-mode range, V either side of VCM
OUT = 0.6            # op-amp output range, V either side of VCM
END_MARGIN = 10e-6   # s: an excursion ending later than this before the end is not yet over
NODES = {"vout": "v(vout)", "v1": "v(xdut.v1)", "n3": "v(xdut.n3)", "n4": "v(xdut.n4)",
         "n5": "v(xdut.n5)"}


def _vector(plot: Plot, name: str) -> np.ndarray:
    i = plot.index(name)
    if i is None:
        raise MeasureError(f"no vector {name} in the record")
    return plot.data[:, i]


def outside(t: np.ndarray, excess: np.ndarray) -> tuple[float, float]:
    """Total time with excess > 0 (each interval up to the next point) and the end of the last
    such interval (0 when there is none)."""
    out = excess > 0
    if not np.any(out):
        return 0.0, 0.0
    dt = np.diff(t, append=t[-1])
    last = int(np.nonzero(out)[0][-1])
    return float(np.sum(dt[out])), float(t[min(last + 1, len(t) - 1)])


def overload(plot: Plot, fs: float = 1e6) -> Figures:
    if plot.names[0].lower() != "time" or len(plot.data) < 3:
        raise MeasureError("not a transient record")
    t = plot.data[:, 0]
    if not t[-1] > t[0] or np.any(np.diff(t) < 0):
        raise MeasureError("the time vector runs backwards")
    vcm = float(np.mean(_vector(plot, "v(vcm)")))
    rel = {key: _vector(plot, name) - vcm for key, name in NODES.items()}
    try:
        step = find_step(t, rel["vout"], fs, _vector(plot, "v(vin)"))
    except StepError as e:
        raise MeasureError(str(e)) from None
    size, tstep = float(step.amplitude), step.time
    out = Figures()
    out.add("vin_step_mv", 1e3 * size, ".5g")
    for key, x in rel.items():
        out.add(f"{key}_max_mv", 1e3 * x.max(), ".5g")
        out.add(f"{key}_min_mv", 1e3 * x.min(), ".5g")
    ins = np.max([np.abs(rel[k]) for k in ("n3", "n4", "n5")], axis=0)
    outs = np.max([np.abs(rel[k]) for k in ("vout", "v1")], axis=0)
    over = True
    for name, peak, limit in (("in_cm", ins, IN_CM), ("out", outs, OUT)):
        span, end = outside(t, peak - limit)
        out.add(f"{name}_peak_mv", 1e3 * peak.max(), ".5g")
        out.add(f"{name}_out_us", 1e6 * span, ".4g")
        out.add(f"{name}_back_us", 1e6 * max(end - tstep, 0.0), ".4g")
        over = over and end <= t[-1] - END_MARGIN
    out.add("back_before_end", int(over), ".0f")
    return out
