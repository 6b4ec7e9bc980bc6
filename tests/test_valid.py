"""flagic valid: when VOUT is valid inside a phase, on synthetic records of known answer."""

import numpy as np
import pytest

import make_records as mk
import valid_records as vr
from conftest import ok, refused
from flagic.valid import settle


def test_settle_on_straight_lines():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert settle(t, np.array([5.0, 3.0, 1.0, 0.5, 0.0]), 2.0) == pytest.approx(1.5)
    assert settle(t, np.array([-5.0, -3.0, -1.0, 0.5, 0.0]), 2.0) == pytest.approx(1.5)
    assert settle(t, np.array([1.0, 3.0, 0.0, 0.0, 0.0]), 2.0) == pytest.approx(1 + 1 / 3)
    assert settle(t, np.array([0.1, -0.1, 0.0, 0.0, 0.0]), 2.0) == 0.0


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
def test_known_settling(tmp_path, measure, binary):
    path = vr.settling(tmp_path / "s.raw", binary=binary)
    got = ok(measure("valid", path, "--at", "100e-9"))
    p1, p2 = vr.settle_ns(-4e-3, 60e-9), vr.settle_ns(2.6e-3, 40e-9)
    assert (p1, p2) == (pytest.approx(220.0, abs=0.1), pytest.approx(130.3, abs=0.1))
    assert got["valid_p1_ns"] == pytest.approx(p1, abs=0.05)
    assert got["valid_p2_ns"] == pytest.approx(p2, abs=0.05)
    assert got["valid_ns"] == pytest.approx(p1, abs=0.05)
    # the deviation right after the edge: the most negative in phase 1, the most positive in 2
    assert got["edge_jump_min_mv"] == pytest.approx(1e3 * vr.deviation(-4e-3, 60e-9, 0), rel=1e-3)
    assert got["edge_jump_max_mv"] == pytest.approx(1e3 * vr.deviation(2.6e-3, 40e-9, 0), rel=1e-3)
    assert got["edge_jump_mv"] == got["edge_jump_min_mv"]
    assert got["sample_ns"] == 100
    assert got["sample_error_uv"] == pytest.approx(1e6 * vr.deviation(-4e-3, 60e-9, 100e-9),
                                                   rel=1e-3)
    # phases 10 (5 clocks) to 39 (its end-of-phase sample at 19.95 us, inside the 20 us record)
    assert got["valid_phases"] == 30


def test_phases_swapped_and_signs_flipped(tmp_path, measure):
    path = vr.settling(tmp_path / "s.raw", a1=-1e-3, tau1=30e-9, a2=5e-3, tau2=80e-9)
    got = ok(measure("valid", path))
    assert got["valid_p2_ns"] == pytest.approx(vr.settle_ns(5e-3, 80e-9), abs=0.05)
    assert got["valid_p1_ns"] == pytest.approx(vr.settle_ns(-1e-3, 30e-9), abs=0.05)
    assert got["valid_ns"] == got["valid_p2_ns"]
    assert got["edge_jump_mv"] == pytest.approx(1e3 * vr.deviation(5e-3, 80e-9, 0), rel=1e-3)
    # the default instant, 400 ns into the phase
    assert got["sample_ns"] == 400
    assert got["sample_error_uv"] == pytest.approx(1e6 * vr.deviation(5e-3, 80e-9, 400e-9),
                                                   rel=1e-3)


@pytest.mark.parametrize("stair", [2e-3, -2e-3])
def test_a_staircase_jumps_against_its_direction(tmp_path, measure, stair):
    # no settling: VOUT steps by `stair` at each edge, so at the edge it sits -stair from its
    # end-of-phase value, and it is valid from the edge on (within a picosecond)
    path = vr.settling(tmp_path / "s.raw", a1=0.0, a2=0.0, tau1=1e-9, tau2=1e-9, stair=stair)
    got = ok(measure("valid", path))
    assert got["edge_jump_mv"] == pytest.approx(-1e3 * stair, rel=1e-6)
    assert got["valid_ns"] == pytest.approx(0.0, abs=0.01)
    assert got["sample_error_uv"] == pytest.approx(0.0, abs=1e-6)


def test_the_startup_window_is_left_out(tmp_path, measure):
    path = vr.settling(tmp_path / "s.raw", a3=-50e-3, tau3=100e-9)
    got = ok(measure("valid", path))
    assert got["valid_ns"] == pytest.approx(vr.settle_ns(-4e-3, 60e-9), abs=0.05)
    early = ok(measure("valid", path, "--from", "0"))
    assert early["valid_ns"] == pytest.approx(vr.settle_ns(-50e-3, 100e-9), abs=0.05)
    assert early["edge_jump_mv"] == pytest.approx(1e3 * vr.deviation(-50e-3, 100e-9, 0), rel=1e-3)
    assert early["valid_phases"] == 40


def test_tolerance_option(tmp_path, measure):
    path = vr.settling(tmp_path / "s.raw")
    got = ok(measure("valid", path, "--tol", "1e-5"))
    assert got["valid_ns"] == pytest.approx(vr.settle_ns(-4e-3, 60e-9, tol=1e-5), abs=0.05)


def test_truncated_file_refused(tmp_path, measure):
    whole = vr.settling(tmp_path / "whole.raw")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size * 2 // 3])
    refused(measure("valid", cut), "cut.raw", "truncated")


def test_too_coarse_refused(tmp_path, measure):
    path = vr.settling(tmp_path / "c.raw", step=250e-9)
    refused(measure("valid", path), "c.raw", "too coarse")


def test_too_short_refused(tmp_path, measure):
    path = vr.settling(tmp_path / "short.raw", clocks=5)
    refused(measure("valid", path), "short.raw", "fewer than two whole phases")


@pytest.mark.parametrize("args, words", [(("--at", "0.5e-6"), "not inside a phase"),
                                         (("--at=-1e-9",), "not inside a phase"),
                                         (("--tol", "0"), "must be positive")])
def test_bad_options_refused(tmp_path, measure, args, words):
    path = vr.settling(tmp_path / "s.raw", clocks=8)
    refused(measure("valid", path, *args), "s.raw", words)


def test_missing_vector_refused(tmp_path, measure):
    t = mk.time_grid(10e-6)
    path = mk.write_raw(tmp_path / "n.raw", t, {"v(other)": np.full_like(t, mk.VCM)}, True)
    refused(measure("valid", path), "n.raw", "no vector v(vout)")
