"""flagic modes: step responses of an ideal biquad in each mode (band-pass gain 2, low-pass,
high-pass, a notch of planted depth), 0.1 V at 5 us, 45 us, as the modes bench writes them."""

import math

import numpy as np
import pytest

import filter_records as fr
from conftest import ok, refused

W0 = 2 * math.pi * fr.F0
FIRST_FIT = 6.45e-6      # the first once-a-clock sample at or after the step + half a clock


def expected_gains(num):
    """DC gain and the response at the first fitted sample, over the step."""
    dc = num[2] / fr.den()[2]
    edge = fr.step_response(np.array([FIRST_FIT]), num, 1.0, 5e-6)[0]
    return dc, edge


NUMS = {"bp": fr.numerator("bp", 2.0), "lp": fr.numerator("lp"), "hp": fr.numerator("hp"),
        "notch": fr.notch_numerator(-40)}


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    return fr.modes_records(tmp_path_factory.mktemp("modes"))


def test_each_mode(records, measure):
    got = ok(measure("modes", *records))
    names = list(got)
    assert names[-2:] == ["notch_depth_db", "mode_shape_errors"]
    for mode, num in NUMS.items():
        if mode == "notch":   # fitted with the band-pass poles: no poles of its own
            assert f"f0_hz_{mode}" not in got and f"q_{mode}" not in got
        else:
            assert got[f"f0_hz_{mode}"] == pytest.approx(fr.F0, rel=1e-4)
            assert got[f"q_{mode}"] == pytest.approx(fr.Q, rel=1e-4)
        dc, edge = expected_gains(num)
        assert got[f"dc_gain_{mode}"] == pytest.approx(dc, abs=1e-4)
        assert got[f"edge_gain_{mode}"] == pytest.approx(edge, abs=1e-4)
        for name in ("alt_hc_mv", "alt_hc_early_mv", "alt_c2_mv", "alt_hc_growth"):
            assert f"{name}_{mode}" in got
    assert got["dc_gain_lp"] == pytest.approx(1, abs=1e-4)
    assert got["edge_gain_hp"] == pytest.approx(0.9395, abs=1e-3)
    assert got["notch_depth_db"] == pytest.approx(-40, abs=0.3)
    assert got["mode_shape_errors"] == 0


@pytest.mark.parametrize("order, errors", [((1, 0, 2, 3), 2), ((0, 2, 1, 3), 4),
                                           ((3, 1, 2, 0), 4), ((0, 1, 2, 3), 0)])
def test_mode_table_catches_swapped_records(records, measure, order, errors):
    got = ok(measure("modes", *[records[i] for i in order]))
    assert got["mode_shape_errors"] == errors


@pytest.mark.parametrize("depth, angle", [(-30, 0), (-46, 90), (-40, 45), (-55, 180), (-46, -90)])
def test_notch_of_known_depth(tmp_path, measure, depth, angle):
    recs = fr.modes_records(tmp_path, notch_db=depth, notch_angle=angle)
    got = ok(measure("modes", *recs))
    assert got["notch_depth_db"] == pytest.approx(depth, abs=0.3)
    assert got["mode_shape_errors"] == 0


def test_start_up_ringing_and_the_quiet_notch_record(tmp_path, measure):
    # a 5 mV start-up ringing at the poles in every record: the depth of a single record is off,
    # the notch record minus its quiet twin reads the planted -46 dB again
    recs = fr.modes_records(tmp_path, notch_db=-46, start=fr.startup)
    quiet = fr.quiet_record(tmp_path / "modes_3_quiet.raw")
    alone = ok(measure("modes", *recs))
    assert abs(alone["notch_depth_db"] + 46) > 6
    got = ok(measure("modes", *recs, "--notch-quiet", quiet))
    assert got["notch_depth_db"] == pytest.approx(-46, abs=0.3)
    assert got["mode_shape_errors"] == 0
    # the notch's gains too come from the difference: the clean record's
    (tmp_path / "clean").mkdir()
    clean = ok(measure("modes", *fr.modes_records(tmp_path / "clean", notch_db=-46)))
    assert got["dc_gain_notch"] == pytest.approx(clean["dc_gain_notch"], abs=2e-3)


def test_switched_capacitor_notch(tmp_path, measure):
    # a discrete-time notch (the bilinear map of a -40 dB notch at 1 MHz, a staircase whose
    # phase 2 is 20 mV off): the depth of its own response at f0, within 0.5 dB
    recs = fr.modes_records(tmp_path)
    path, truth = fr.dt_step_record(tmp_path / "dt_notch.raw", fr.notch_numerator(-40))
    got = ok(measure("modes", *recs[:3], path))
    assert got["notch_depth_db"] == pytest.approx(20 * math.log10(truth), abs=0.5)
    assert got["mode_shape_errors"] == 0


def test_negative_step(tmp_path, measure):
    recs = [fr.step_record(tmp_path / f"m{i}.raw", num=n, vstep=-0.1, t_end=45e-6, seed=41 + i)
            for i, n in enumerate(NUMS.values())]
    got = ok(measure("modes", *recs))
    assert got["dc_gain_lp"] == pytest.approx(1, abs=1e-4)
    assert got["notch_depth_db"] == pytest.approx(-40, abs=0.3)
    assert got["mode_shape_errors"] == 0


def test_modes_without_vin_need_tstep_and_vstep(tmp_path, measure):
    recs = [fr.step_record(tmp_path / f"novin_{i}.raw", num=n, t_end=45e-6, seed=41 + i,
                           with_vin=False) for i, n in enumerate(NUMS.values())]
    refused(measure("modes", *recs), "novin_0.raw", "--tstep")
    refused(measure("modes", *recs, "--tstep", 5e-6), "novin_0.raw", "--vstep")
    got = ok(measure("modes", *recs, "--tstep", 5e-6, "--vstep", 0.1))
    assert got["notch_depth_db"] == pytest.approx(-40, abs=0.3)
    assert got["mode_shape_errors"] == 0
    # told twice the step: every gain halves, and the table counts it
    half = ok(measure("modes", *recs, "--tstep", 5e-6, "--vstep", 0.2))
    assert half["dc_gain_lp"] == pytest.approx(0.5, abs=1e-4)
    assert half["mode_shape_errors"] == 4


def test_step_later_than_5us(tmp_path, measure):
    recs = fr.modes_records(tmp_path, t_step=9e-6, t_end=49e-6)
    got = ok(measure("modes", *recs))
    assert got["dc_gain_lp"] == pytest.approx(1, abs=1e-4)
    assert got["edge_gain_hp"] == pytest.approx(0.9395, abs=1e-3)
    assert got["notch_depth_db"] == pytest.approx(-40, abs=0.3)


def test_notch_quiet_record_of_another_mode(tmp_path, measure):
    # a quiet twin whose start-up differs from the notch record's (another mode's): refused
    recs = fr.modes_records(tmp_path, start=fr.startup)
    other = fr.quiet_record(tmp_path / "other_quiet.raw", start=lambda t: fr.startup(t, amp=-5e-3))
    refused(measure("modes", *recs, "--notch-quiet", other), "modes_3.raw", "before the step")
