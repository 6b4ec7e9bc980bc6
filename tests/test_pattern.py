"""flagic pattern: planted alternations of known amplitude on a 20 kHz band-pass ringing."""

import pytest

import filter_records as fr
from conftest import ok, refused


def test_half_clock_pattern_growing(tmp_path, measure):
    path = fr.pattern_record(tmp_path / "typical.raw", hc_early=0.3e-3, hc_late=1.2e-3)
    got = ok(measure("pattern", path))
    assert list(got) == ["alt_hc_mv", "alt_hc_early_mv", "alt_c2_mv", "alt_hc_growth"]
    assert got["alt_hc_mv"] == pytest.approx(1.2, rel=0.01)
    assert got["alt_hc_early_mv"] == pytest.approx(0.3, rel=0.01)
    assert got["alt_hc_growth"] == pytest.approx(4.0, rel=0.02)
    assert got["alt_c2_mv"] < 0.005          # a half-clock pattern does not reach the fclk/2 one


def test_half_clock_pattern_shrinking(tmp_path, measure):
    # the other order: the early pattern is the larger, so growth is below 1
    path = fr.pattern_record(tmp_path / "typical.raw", hc_early=1.2e-3, hc_late=0.3e-3)
    got = ok(measure("pattern", path))
    assert got["alt_hc_mv"] == pytest.approx(0.3, rel=0.01)
    assert got["alt_hc_early_mv"] == pytest.approx(1.2, rel=0.01)
    assert got["alt_hc_growth"] == pytest.approx(0.25, rel=0.02)


def test_fclk2_pattern(tmp_path, measure):
    # reversing every clock: gain 1 in the once-a-clock samples, 1/4 in the half-clock ones
    path = fr.pattern_record(tmp_path / "typical.raw", c2=0.8e-3)
    got = ok(measure("pattern", path))
    assert got["alt_c2_mv"] == pytest.approx(0.8, rel=0.01)
    assert got["alt_hc_mv"] == pytest.approx(0.2, rel=0.02)


def test_clean_ringing_reads_no_pattern(tmp_path, measure):
    got = ok(measure("pattern", fr.pattern_record(tmp_path / "typical.raw")))
    assert got["alt_hc_mv"] < 1e-3 and got["alt_c2_mv"] < 2e-3 and got["alt_hc_early_mv"] < 1e-6


def test_early_window_ends_at_the_step_found_in_vin(tmp_path, measure):
    # the step at 12 us, the early pattern only from 6 us to the step: an early window that
    # ended at a fixed 5 us would read nothing
    path = fr.pattern_record(tmp_path / "late_step.raw", hc_early=0.5e-3, hc_late=0.1e-3,
                             t_step=12e-6, early_from=6e-6)
    got = ok(measure("pattern", path))
    assert got["alt_hc_early_mv"] == pytest.approx(0.5, rel=0.01)
    # told a step at 5 us, the early window ends before the pattern starts
    told = ok(measure("pattern", path, "--tstep", "5e-6"))
    assert told["alt_hc_early_mv"] < 1e-3


def test_record_too_short_for_the_late_window(tmp_path, measure):
    # 24 us: the last 20 clocks would hold the step at 5 us
    path = fr.pattern_record(tmp_path / "short.raw", t_end=24e-6)
    refused(measure("pattern", path), "short.raw", "late window")


def test_pattern_needs_the_step(tmp_path, measure):
    # no v(vin): the largest jump of VOUT is not the step's time, so it is not guessed
    t = fr.mk.time_grid(85e-6, seed=31)
    y = fr.VCM + fr.step_response(t, fr.numerator("bp", 2.0), 0.1, 5e-6)
    path = fr.mk.write_raw(tmp_path / "novin.raw", t, {"v(vout)": y}, True)
    refused(measure("pattern", path), "novin.raw", "--tstep")
    assert ok(measure("pattern", path, "--tstep", 5e-6))["alt_hc_mv"] < 1e-3
