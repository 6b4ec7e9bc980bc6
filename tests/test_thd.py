"""flagic thd: the ideal band-pass biquad (f0 19.95 kHz, Q 3.994, gain 2 at f0) driven from rest
by 250 mV at 20 kHz switched on at t = 0, 150 us (the thd bench), with and without planted
harmonics. A DFT of the last 100 us of the same record reads -34 dBc (review-first-circuit.md)."""

import math

import pytest

import filter_records as fr
from conftest import ok, refused

A1_MV = 1e3 * 0.25 * abs(fr.response(fr.numerator("bp", 2.0), 2j * math.pi * 20e3))


def test_ideal_filter_below_minus_80_dbc(tmp_path, measure):
    got = ok(measure("thd", fr.thd_record(tmp_path / "thd.raw")))
    assert list(got) == ["fundamental_mv", "thd_dbc", "thd_fit_misfit_uv"]
    assert got["thd_dbc"] < -80
    assert got["fundamental_mv"] == pytest.approx(A1_MV, rel=1e-3)     # 499.9 mV
    assert got["thd_fit_misfit_uv"] < 1


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_planted_second_harmonic_minus_60(tmp_path, measure, binary):
    got = ok(measure("thd", fr.thd_record(tmp_path / "thd.raw", h2_dbc=-60, binary=binary)))
    assert got["thd_dbc"] == pytest.approx(-60, abs=1)
    assert got["thd_dbc"] == pytest.approx(-60, abs=0.05)
    assert got["fundamental_mv"] == pytest.approx(A1_MV, rel=1e-3)


def test_planted_second_and_third(tmp_path, measure):
    got = ok(measure("thd", fr.thd_record(tmp_path / "thd.raw", h2_dbc=-40, h3_dbc=-46)))
    want = 20 * math.log10(math.hypot(10 ** (-40 / 20), 10 ** (-46 / 20)))    # -39.03 dBc
    assert got["thd_dbc"] == pytest.approx(want, abs=0.05)


def test_thd_flat_record_has_no_fundamental(tmp_path, measure):
    t = fr.mk.time_grid(150e-6, seed=21)
    path = fr.write(tmp_path / "flat.raw", t, fr.VCM + 0 * t, fr.VCM + 0 * t)
    refused(measure("thd", path), "flat.raw", "fundamental")


def test_thd_fifth_harmonic_past_half_the_clock(tmp_path, measure):
    refused(measure("thd", fr.thd_record(tmp_path / "thd.raw"), "--f", 120e3), "thd.raw",
            "half the clock")


def test_thd_record_too_short(tmp_path, measure):
    refused(measure("thd", fr.thd_record(tmp_path / "short.raw", t_end=60e-6)), "short.raw",
            "periods")
