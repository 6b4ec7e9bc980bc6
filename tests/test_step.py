"""The step's time, named once (flagic.step): from v(vin), from --tstep, or the ring fit's old
fallback; and no fixed step time anywhere in the package."""

import re
from pathlib import Path

import numpy as np
import pytest

import filter_records as fr
import make_records as mk
from conftest import ROOT, ok, refused
from flagic import find_step, fit_start, read_record


@pytest.mark.parametrize("t_step", [5e-6, 7.3e-6, 12e-6])
def test_step_time_from_vin(tmp_path, t_step):
    rec = read_record(str(fr.step_record(tmp_path / "s.raw", t_step=t_step)))
    step = find_step(rec.t, rec.x, 1e6, rec.vin)
    assert step.source == "v(vin)"
    # the 2 ns edge's middle, within the record's 5 to 15 ns time steps
    assert step.time == pytest.approx(t_step + 1e-9, abs=1e-8)
    assert step.amplitude == pytest.approx(0.1, rel=1e-9)
    assert fit_start(step, 1e6) == pytest.approx(step.time + 2.5e-6, abs=1e-15)


def test_negative_step_size(tmp_path):
    rec = read_record(str(fr.step_record(tmp_path / "s.raw", vstep=-0.05)))
    step = find_step(rec.t, rec.x, 1e6, rec.vin)
    assert step.amplitude == pytest.approx(-0.05, rel=1e-9)


def test_tstep_option_wins(tmp_path):
    rec = read_record(str(fr.step_record(tmp_path / "s.raw", t_step=7.3e-6)))
    step = find_step(rec.t, rec.x, 1e6, rec.vin, tstep=7e-6)
    assert (step.time, step.source) == (7e-6, "--tstep")
    assert step.amplitude == pytest.approx(0.1, rel=1e-9)


def test_fallback_is_the_first_sample_after_the_largest_jump(tmp_path):
    # no v(vin): the old default of flagic ring, the fit from the sample after the largest jump
    # (the staircase leaves VCM at 6 us: the jump is from the sample at 5.45 us to 6.45 us)
    t, x = mk.staircase(20e3, 4.0)
    step = find_step(t, x, 1e6)
    assert step.source.startswith("largest jump")
    assert step.time == pytest.approx(5.95e-6, abs=1e-12)
    assert fit_start(step, 1e6) == pytest.approx(8.45e-6, abs=1e-12)


def test_ring_uses_the_step_in_vin(tmp_path, measure):
    # a ringing whose step is at 30 us, a larger glitch of VOUT at 10 us: the largest jump would
    # start the fit too early, v(vin) starts it after the step
    t = mk.time_grid(250e-6)
    x = mk.damped_step(t, 20e3, 4.0, t_step=30e-6) + np.where(abs(t - 10.45e-6) < 0.2e-6, 0.5, 0)
    vin = fr.vin_step(t, 0.1, 30e-6)
    path = mk.write_raw(tmp_path / "r.raw", t, {"v(vout)": x, "v(vin)": vin}, True)
    got = ok(measure("ring", path))
    assert got["f0_hz"] == pytest.approx(20e3, rel=2e-3)
    assert got["q"] == pytest.approx(4.0, rel=2e-3)
    no_vin = mk.write_raw(tmp_path / "n.raw", t, {"v(vout)": x}, True)
    refused(measure("ring", no_vin), "n.raw", "ringing")
    assert ok(measure("ring", no_vin, "--tstep", 30e-6)) == got


def test_quiet_vin_is_no_step(tmp_path, measure):
    t = mk.time_grid(250e-6)
    path = mk.write_raw(tmp_path / "q.raw", t, {"v(vout)": mk.damped_step(t, 20e3, 4.0),
                                                "v(vin)": fr.vin_step(t, 0.0, 5e-6)}, True)
    refused(measure("ring", path), "q.raw", "no step in v(vin)", "--tstep")
    assert ok(measure("ring", path, "--tstep", 5e-6))["q"] == pytest.approx(4.0, rel=2e-3)


def test_tstep_outside_the_record(tmp_path, measure):
    path = fr.step_record(tmp_path / "s.raw")
    refused(measure("pattern", path, "--tstep", 1e-3), "s.raw", "outside the record")


def test_no_fixed_step_time_in_the_package():
    for source in sorted((ROOT / "flagic").glob("*.py")):
        text = source.read_text()
        for pattern in (r"\b5e-0?6\b", r"\b5\.5e-0?6\b", r"\b5u\b"):
            assert not re.search(pattern, text), f"{source.name} names {pattern}"


def test_trim_bench_names_only_the_clock():
    text = (ROOT / "benches" / "trim.py").read_text()
    fit = re.search(r"^FIT = (.*)$", text, flags=re.M).group(1)
    assert fit.startswith('("--fs", "1e6")')


def test_the_step_is_searched_in_flagic_step_alone():
    # ring's fallback, overload, response and the model's curves call flagic.step
    for source in sorted((ROOT / "flagic").glob("*.py")):
        if source.name != "step.py":
            assert "argmax(np.abs(np.diff" not in source.read_text(), source.name
    curves = (ROOT / "model" / "curves.py").read_text()
    assert "fit_start(find_step(" in curves
    assert not re.search(r"\+ 2\.5\)", curves)
