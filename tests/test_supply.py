"""flagic supply: the mean supply currents of a synthetic record of known answer."""

import numpy as np
import pytest

import make_records as mk
from conftest import figures


def record(path, t_end=90e-6, binary=True, drop=()):
    """AVDD's source current: -200 uA plus a clock-rate square wave of +-50 uA (mean 0 over
    whole periods) and a start-up surge of -1 mA before 2 us; DVDD's: a steady -3 uA."""
    t = mk.time_grid(t_end, step=20e-9)
    square = 50e-6 * np.sign(np.sin(2 * np.pi * 1e6 * t + 0.3))
    vectors = {"v(vout)": np.full_like(t, mk.VCM),
               "i(vavdd)": -200e-6 + square - 1e-3 * (t < 2e-6),
               "i(vdvdd)": np.full_like(t, -3e-6)}
    for name in drop:
        vectors.pop(name)
    return mk.write_raw(path, t, vectors, binary=binary)


@pytest.mark.parametrize("binary", [True, False])
def test_known_means_and_their_sign(tmp_path, flagic, binary):
    rc, out, err = flagic("supply", record(tmp_path / "a.raw", binary=binary))
    assert rc == 0, err
    got = figures(out)
    # clocks 5 to 25 (5 to 25 us): 20 whole periods of the square wave, after the surge
    assert got["iavdd_ua"] == pytest.approx(200.0, abs=0.2)
    assert got["idvdd_ua"] == pytest.approx(3.0, rel=1e-6)


def test_the_window_is_the_one_given(tmp_path, flagic):
    rc, out, err = flagic("supply", record(tmp_path / "b.raw"), "--from", "0", "--to", "4e-6")
    assert rc == 0, err
    # half the window holds the 1 mA surge
    assert figures(out)["iavdd_ua"] == pytest.approx(700.0, abs=3.0)   # edges on a 20 ns grid


def test_a_record_shorter_than_the_window_fails(tmp_path, flagic):
    rc, out, err = flagic("supply", record(tmp_path / "c.raw", t_end=20e-6))
    assert rc == 1 and out == "" and "window" in err


def test_a_record_without_the_currents_fails(tmp_path, flagic):
    rc, out, err = flagic("supply", record(tmp_path / "d.raw", drop=("i(vdvdd)",)))
    assert rc == 1 and out == "" and "i(vdvdd)" in err


def test_a_truncated_file_fails(tmp_path, flagic):
    path = record(tmp_path / "e.raw")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    rc, out, err = flagic("supply", path)
    assert rc == 1 and out == ""
