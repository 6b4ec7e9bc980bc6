"""flagic ring on synthetic records of known f0 and Q, and on a record that ngspice writes."""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

import make_records as mk
from conftest import CASES, figures
from flagic import fit_record, read_vector


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
@pytest.mark.parametrize("f0, q, t_end", [(20e3, 4.0, 250e-6), (10e3, 8.0, 1e-3),
                                          (2.5e3, 3.2, 2e-3), (20e3, 5.3, 250e-6)])
def test_synthetic_within_0p2_percent(tmp_path, flagic, binary, f0, q, t_end):
    t = mk.time_grid(t_end, step=t_end / 25000)
    path = mk.write_raw(tmp_path / "ring.raw", t, {"v(vout)": mk.damped_step(t, f0, q)}, binary)
    rc, out, err = flagic("ring", path, "--fs", "1e6")
    assert rc == 0, err
    got = figures(out)
    assert list(got) == ["f0_hz", "q"]
    assert got["f0_hz"] == pytest.approx(f0, rel=2e-3)
    assert got["q"] == pytest.approx(q, rel=2e-3)


def test_f0_is_the_undamped_frequency(tmp_path):
    # at Q = 4 the ringing frequency is 0.8 % below f0: the fit must give f0, not it
    path = mk.ring_record(tmp_path / "r.raw", f0=20e3, q=4.0)
    r = fit_record(*read_vector(str(path), "v(vout)"), fs=1e6)
    assert r.f0_hz == pytest.approx(20e3, rel=1e-4)
    assert r.omega_d / (2 * math.pi) == pytest.approx(20e3 * math.sqrt(1 - 1 / 64), rel=1e-4)


def test_ascii_and_binary_agree(tmp_path, flagic):
    a = figures(flagic("ring", mk.ring_record(tmp_path / "a.raw", binary=False))[1])
    b = figures(flagic("ring", mk.ring_record(tmp_path / "b.raw", binary=True))[1])
    assert a["f0_hz"] == pytest.approx(b["f0_hz"], rel=1e-9)
    assert a["q"] == pytest.approx(b["q"], rel=1e-9)


def test_options_vector_start_t0(tmp_path, flagic):
    t = mk.time_grid(250e-6)
    path = mk.write_raw(tmp_path / "two.raw", t, {"v(vout)": mk.damped_step(t, 20e3, 4.0),
                                                  "v(other)": mk.damped_step(t, 15e3, 6.0)},
                        binary=True)
    rc, out, err = flagic("ring", path, "--vector", "other", "--start", "30e-6", "--t0", "0.2e-6")
    assert rc == 0, err
    got = figures(out)
    assert got["f0_hz"] == pytest.approx(15e3, rel=2e-3)
    assert got["q"] == pytest.approx(6.0, rel=2e-3)


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
def test_sampled_staircase_first_half_clock(tmp_path, flagic, binary):
    # default t0 = 0.45/fs samples each period in its first half clock, past the edge
    t, x = mk.staircase(20e3, 4.0)
    path = mk.write_raw(tmp_path / "sc.raw", t, {"v(vout)": x}, binary)
    got = figures(flagic("ring", path, "--fs", "1e6")[1])
    assert got["f0_hz"] == pytest.approx(20e3, rel=1e-4)
    assert got["q"] == pytest.approx(4.0, rel=1e-4)
    # sampled in the second half clock the same ringing is found again (shifted by a constant)
    got2 = figures(flagic("ring", path, "--fs", "1e6", "--t0", "0.9e-6")[1])
    assert got2["q"] == pytest.approx(4.0, rel=1e-4)


def test_noisy_record_is_refined(tmp_path):
    # a little noise on the samples: the nonlinear refinement keeps the fit close
    t = mk.time_grid(250e-6)
    x = mk.damped_step(t, 20e3, 4.0) + np.random.default_rng(7).normal(0, 2e-4, len(t))
    path = mk.write_raw(tmp_path / "n.raw", t, {"v(vout)": x}, binary=True)
    r = fit_record(*read_vector(str(path), "v(vout)"), fs=1e6)
    assert r.f0_hz == pytest.approx(20e3, rel=5e-3)
    assert r.q == pytest.approx(4.0, rel=2e-2)


def _deck_params():
    text = (CASES / "rlc_bandpass.cir").read_text()
    p = {k: float(v.replace("n", "e-9")) for k, v in
         re.findall(r"^\.param (\w+) = (\S+)", text, flags=re.M)}
    lval, cval, rval = p["lval"], p["cval"], p["rval"]
    return 1 / (2 * math.pi * math.sqrt(lval * cval)), rval * math.sqrt(cval / lval)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_ngspice_rlc_within_0p5_percent(tmp_path, flagic, ascii):
    deck = tmp_path / "rlc_bandpass.cir"
    shutil.copy(CASES / "rlc_bandpass.cir", deck)
    env = None
    if ascii:
        import os
        env = dict(os.environ, SPICE_ASCIIRAWFILE="1")
    subprocess.run(["ngspice", "-b", "-r", "rlc.raw", deck.name], cwd=tmp_path, env=env,
                   check=True, capture_output=True, timeout=120)
    assert (tmp_path / "rlc.raw").read_bytes().count(b"Values:" if ascii else b"Binary:") == 1
    f0, q = _deck_params()
    rc, out, err = flagic("ring", tmp_path / "rlc.raw", "--fs", "1e6")
    assert rc == 0, err
    got = figures(out)
    assert got["f0_hz"] == pytest.approx(f0, rel=5e-3)
    assert got["q"] == pytest.approx(q, rel=5e-3)


def test_fast_transient_after_the_step_is_not_fitted(tmp_path, flagic):
    # The filter's first samples after the step carry more than the poles' ringing (on the
    # extracted tt record the first sits 0.48 mV off): a fast real pole of 0.4 us and 1 mV here,
    # under 1 uV by the fit's start 2.5 clocks after the step. A 45 us record must give f0 and Q
    # within 0.05 %, as a clean one does (a fit from the first sample read Q 4 % high on tt).
    f0, q, t_step = 20e3, 4.0, 5e-6
    t = mk.time_grid(45e-6)
    x = mk.damped_step(t, f0, q, amplitude=0.05, t_step=t_step)
    x = x + np.where(t >= t_step, 1e-3 * np.exp(-(t - t_step) / 0.4e-6), 0.0)
    path = mk.write_raw(tmp_path / "fast.raw", t, {"v(vout)": x}, True)
    rc, out, err = flagic("ring", path, "--fs", "1e6", "--tstep", str(t_step))
    assert rc == 0, err
    got = figures(out)
    assert got["f0_hz"] == pytest.approx(f0, rel=5e-4)
    assert got["q"] == pytest.approx(q, rel=5e-4)
