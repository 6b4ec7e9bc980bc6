"""The pm bench's log: each case's DC point and each loop's margin, and the worst of them.

benches/pm.sp prints, for each held-clock case (mode, F, Q code, phase),

    dc point mode M F F Q Q clk C: V1 X mV, V2 Y mV off VCM
    case mode M F F Q Q clk C loop A1: ugf U Hz, pm P deg      (and loop A2)

A loop whose crossover was not found reads ugf 0 and pm 0 (counted in pm_unmeasured, and its
0 deg stands as the margin). The figures:

    pm_min_deg      the least margin of all loops
    ugf_min_hz      the lowest crossover of the measured loops
    dc_max_mv       the largest |V1 - VCM| or |V2 - VCM| of all cases
    pm_loops        loops read
    pm_unmeasured   loops without a crossover
"""

from __future__ import annotations

import math
import re

from .measure import Figures, MeasureError

DC = re.compile(r"^dc point mode (\d) F (\d) Q (\d+) clk (\d): V1 (\S+) mV, V2 (\S+) mV off VCM$",
                re.M)
LOOP = re.compile(r"^case mode (\d) F (\d) Q (\d+) clk (\d) loop A([12]): ugf (\S+) Hz, "
                  r"pm (\S+) deg$", re.M)


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{what}: not a finite number: {text}")
    return value


def parse(text: str) -> tuple[dict, dict]:
    """The cases' DC points {(mode, F, phase): mV, the larger of V1's and V2's} and the loops
    {(mode, F, phase, loop): (ugf Hz, pm deg)}; every case must have both loops, and every
    loop its case."""
    dc: dict = {}
    for m, f, _, c, v1, v2 in DC.findall(text):
        key = (int(m), int(f), int(c))
        if key in dc:
            raise MeasureError(f"the DC point of case {key} is printed twice")
        dc[key] = max(_number(v1, f"case {key} V1"), _number(v2, f"case {key} V2"))
    loops: dict = {}
    for m, f, _, c, a, ugf, pm in LOOP.findall(text):
        key = (int(m), int(f), int(c), int(a))
        if key in loops:
            raise MeasureError(f"loop {key} is printed twice")
        loops[key] = (_number(ugf, f"loop {key} ugf"), _number(pm, f"loop {key} pm"))
    if not dc:
        raise MeasureError("no DC point in the log")
    for key in dc:
        for a in (1, 2):
            if (*key, a) not in loops:
                raise MeasureError(f"case {key} has no loop A{a}")
    for key in loops:
        if key[:3] not in dc:
            raise MeasureError(f"loop {key} has no DC point")
    return dc, loops


def figures(dc: dict, loops: dict) -> Figures:
    out = Figures()
    measured = [ugf for ugf, _ in loops.values() if ugf > 0]
    out.add("pm_min_deg", min(pm for _, pm in loops.values()))
    out.add("ugf_min_hz", min(measured) if measured else 0.0)
    out.add("dc_max_mv", max(dc.values()))
    out.add("pm_loops", len(loops), ".0f")
    out.add("pm_unmeasured", len(loops) - len(measured), ".0f")
    return out
