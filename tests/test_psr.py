"""flagic psr and psr-scale on synthetic records: a band-pass of gain 2 at f0 (6.02 dB), AVDD
reaching VOUT through a known transfer function, the filter's own start-up in every record."""

import math

import numpy as np
import pytest

import filter_records as fr
from conftest import ok, refused

VIN_DB = 20 * math.log10(2.0)
AVDD_DB = 20 * math.log10(fr.AVDD_GAIN)          # -38.06 dB


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    return fr.psr_records(tmp_path_factory.mktemp("psr"), amps2=0.04)


def test_psr_known_gains(records, measure):
    got = ok(measure("psr", records["step"], records["ripple"], records["quiet"]))
    assert list(got) == ["gain_vin_db", "gain_avdd_db", "psr_db", "psr_fit_misfit_uv"]
    assert got["gain_vin_db"] == pytest.approx(VIN_DB, abs=0.02)
    assert got["gain_avdd_db"] == pytest.approx(AVDD_DB, abs=0.02)
    assert got["psr_db"] == pytest.approx(VIN_DB - AVDD_DB, abs=0.03)   # 44.08 dB
    assert got["psr_fit_misfit_uv"] < 1.0


def test_psr_amp_option_scales_the_avdd_gain(records, measure):
    # the same records read as a 40 mV ripple: 6.02 dB less gain from AVDD, 6.02 dB more psr
    got = ok(measure("psr", records["step"], records["ripple"], records["quiet"], "--amp", 0.04))
    assert got["gain_avdd_db"] == pytest.approx(AVDD_DB - VIN_DB, abs=0.02)
    assert got["psr_db"] == pytest.approx(2 * VIN_DB - AVDD_DB, abs=0.03)


def test_psr_supply_stronger_than_input(tmp_path, measure):
    # AVDD gain 4 against the input's 2: psr is -6.02 dB (the sign is not lost)
    recs = fr.psr_records(tmp_path, avdd_num=fr.AVDD_NUM * 4 / fr.AVDD_GAIN)
    got = ok(measure("psr", recs["step"], recs["ripple"], recs["quiet"]))
    assert got["gain_avdd_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert got["psr_db"] == pytest.approx(-VIN_DB, abs=0.03)


def test_psr_ascii_records(tmp_path, measure):
    recs = fr.psr_records(tmp_path, binary=False)
    got = ok(measure("psr", recs["step"], recs["ripple"], recs["quiet"]))
    assert got["psr_db"] == pytest.approx(VIN_DB - AVDD_DB, abs=0.03)


def test_psr_vstep_without_vin(tmp_path, measure, records):
    # a step record with no v(vin): its time from --tstep, its size from --vstep
    t = fr.mk.time_grid(85e-6, seed=11)
    y = fr.VCM + fr.startup(t) + fr.step_response(t, fr.numerator("bp", 2.0), 0.1, 5e-6)
    step = fr.mk.write_raw(tmp_path / "novin.raw", t, {"v(vout)": y}, True)
    refused(measure("psr", step, records["ripple"], records["quiet"]), "novin.raw", "--tstep")
    refused(measure("psr", step, records["ripple"], records["quiet"], "--tstep", 5e-6),
            "novin.raw", "--vstep")
    told = ("--tstep", 5e-6, "--vstep")
    got = ok(measure("psr", step, records["ripple"], records["quiet"], *told, 0.1))
    assert got["gain_vin_db"] == pytest.approx(VIN_DB, abs=0.02)
    # a step twice the size told: half the gain
    got = ok(measure("psr", step, records["ripple"], records["quiet"], *told, 0.2))
    assert got["gain_vin_db"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("with_step", [False, True], ids=["poles-fitted", "poles-from-step"])
def test_psr_scale_linear(records, measure, with_step):
    extra = ["--step", records["step"]] if with_step else []
    got = ok(measure("psr-scale", records["ripple"], records["ripple2"], records["quiet"], *extra))
    assert list(got) == ["psr_scale_db"]
    assert got["psr_scale_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    # the other order
    got = ok(measure("psr-scale", records["ripple2"], records["ripple"], records["quiet"], *extra))
    assert got["psr_scale_db"] == pytest.approx(-20 * math.log10(2), abs=0.02)


def test_psr_scale_compressed(tmp_path, measure):
    # a second response 1.8 times the first, not 2: 5.11 dB, outside 6.0 +/- 0.3
    recs = fr.psr_records(tmp_path, amps2=0.036)
    got = ok(measure("psr-scale", recs["ripple"], recs["ripple2"], recs["quiet"]))
    assert got["psr_scale_db"] == pytest.approx(20 * math.log10(1.8), abs=0.02)


def test_psr_identical_ripple_and_quiet(records, measure):
    line = refused(measure("psr", records["step"], records["quiet"], records["quiet"]),
                   "psrr_quiet.raw", "same")
    assert "psrr_step.raw" not in line


def test_psr_pair_of_different_lengths(tmp_path, records, measure):
    t = fr.mk.time_grid(80e-6, seed=13)
    short = fr.write(tmp_path / "short_ripple.raw", t,
                     fr.VCM + fr.startup(t) + fr.sine_response(t, fr.AVDD_NUM, 0.02, 20e3),
                     fr.vin_step(t, 0, 5e-6))
    refused(measure("psr", records["step"], short, records["quiet"]), "short_ripple.raw",
            "same record")


def test_psr_ripple_record_with_a_vin_step(tmp_path, records, measure):
    t = fr.mk.time_grid(100e-6, seed=13)
    bad = fr.write(tmp_path / "stepped_ripple.raw", t,
                   fr.VCM + fr.startup(t) + fr.sine_response(t, fr.AVDD_NUM, 0.02, 20e3),
                   fr.vin_step(t, 0.1, 5e-6))
    refused(measure("psr", records["step"], bad, records["quiet"]), "stepped_ripple.raw",
            "VIN is not quiet")


def test_psr_step_record_that_is_not_a_pair_with_quiet(tmp_path, records, measure):
    # the step record with the ripple on as well: it differs from the quiet record before the step
    t = fr.mk.time_grid(85e-6, seed=11)
    y = (fr.VCM + fr.startup(t) + fr.step_response(t, fr.numerator("bp", 2.0), 0.1, 5e-6)
         + fr.sine_response(t, fr.AVDD_NUM * 200, 0.02, 20e3))
    bad = fr.write(tmp_path / "rippled_step.raw", t, y, fr.vin_step(t, 0.1, 5e-6))
    refused(measure("psr", bad, records["ripple"], records["quiet"]), "rippled_step.raw",
            "before the step")


def test_psr_tone_above_half_the_clock(records, measure):
    refused(measure("psr", records["step"], records["ripple"], records["quiet"], "--f", 600e3),
            "psrr_ripple.raw", "half the clock")
