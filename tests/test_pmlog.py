"""flagic.pmlog: the pm bench's log read into the worst margin and DC point (known answers)."""

import pytest

from flagic.measure import MeasureError
from flagic.pmlog import figures, parse


def log(cases):
    """A pm log: cases as {(mode, F, phase): (dc mV V1, dc mV V2, (ugf1, pm1), (ugf2, pm2))}."""
    lines = ["ngspice chatter", "Note: Starting dynamic gmin stepping"]
    for (m, f, c), (v1, v2, a1, a2) in cases.items():
        q = 0 if f == 0 else 31
        lines.append(f"dc point mode {m} F {f} Q {q} clk {c}: V1 {v1} mV, V2 {v2} mV off VCM")
        for a, (ugf, pm) in ((1, a1), (2, a2)):
            lines.append(f"case mode {m} F {f} Q {q} clk {c} loop A{a}: ugf {ugf} Hz, pm {pm} deg")
    return "\n".join(lines) + "\n"


CASES = {(0, 0, 0): (0.3, 0.02, (3.2e6, 62.9), (6.6e6, 64.5)),
         (1, 7, 1): (100.5, 6.3, (2.5e6, 68.2), (5.9e6, 67.3)),
         (3, 7, 0): (0.29, 0.001, (2.4e6, 61.8), (5.8e6, 70.0))}


def test_worst_of_every_figure():
    got = figures(*parse(log(CASES)))
    assert got["pm_min_deg"] == pytest.approx(61.8)
    assert got["ugf_min_hz"] == pytest.approx(2.4e6)
    assert got["dc_max_mv"] == pytest.approx(100.5)
    assert got["pm_loops"] == 6
    assert got["pm_unmeasured"] == 0


def test_order_does_not_matter():
    reverse = dict(reversed(list(CASES.items())))
    assert figures(*parse(log(reverse))).lines() == figures(*parse(log(CASES))).lines()


def test_v2_counts_as_well_as_v1():
    cases = {(0, 0, 0): (0.3, 42.0, (3.2e6, 62.9), (6.6e6, 64.5))}
    assert figures(*parse(log(cases)))["dc_max_mv"] == pytest.approx(42.0)


def test_a_loop_without_crossover_is_zero_degrees():
    cases = dict(CASES)
    cases[(2, 0, 1)] = (0.4, 0.1, (0, 0), (6.0e6, 66.0))
    got = figures(*parse(log(cases)))
    assert got["pm_min_deg"] == 0
    assert got["pm_unmeasured"] == 1
    assert got["ugf_min_hz"] == pytest.approx(2.4e6)      # the lowest measured crossover


def test_a_missing_loop_fails():
    text = "\n".join(line for line in log(CASES).splitlines()
                     if not line.startswith("case mode 1 F 7 Q 31 clk 1 loop A2"))
    with pytest.raises(MeasureError, match="no loop A2"):
        parse(text)


def test_a_case_printed_twice_fails():
    text = log(CASES)
    with pytest.raises(MeasureError, match="twice"):
        parse(text + text)


def test_an_empty_or_garbled_log_fails():
    with pytest.raises(MeasureError, match="no DC point"):
        parse("ngspice-45 done\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        parse(log(CASES).replace("V1 0.3 mV", "V1 -nan mV"))
    with pytest.raises(MeasureError, match="not a finite number"):
        parse(log(CASES).replace("pm 61.8 deg", "pm 61.8.2 deg"))
