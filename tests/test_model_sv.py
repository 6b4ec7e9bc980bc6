"""model/flagic_model.sv in Icarus, on cases of known answer: with ideal parts (no strays, FBRs
at their ideal conductance, op-amps of near-infinite gain and bandwidth, CD = CE = 0) the GIC is
the architecture's biquad, w0 = 4 fclk C_R / C and Q = C / Cx, mapped to the half clock by the
bilinear transform; the mode table gives each response's DC gain."""

import cmath
import math
import shutil
import subprocess

import numpy as np
import pytest

from flagic.rawfile import read_record
from flagic.response import from_record
from flagic.ring import fit_record
from flagic.step import find_step, fit_start

from conftest import ROOT

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")

TOP = "flagic_model_run"
IDEAL = {"CD_U": 0, "CE_U": 0, "CQOFF": 0, "CFA": 0, "CFB": 0, "CHA": 0, "CHB": 0, "CFAB": 0,
         "CHAB": 0, "CIN": 0, "CW3": 0, "CW4": 0, "CW5": 0, "A0_1": 1e12, "A0_2": 1e12,
         "GBW_1": 1e12, "GBW_2": 1e12,
         **{f"KG{c}": 1.0 for c in range(8)}, **{f"KGH{c}": 1.0 for c in range(8)}}
C, CXF = 535, 45       # the defaults' CA = CB and the fixed part of CXA, CXB (units)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "ideal.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp)]
    cmd += [f"-P{TOP}.{k}={float(v)!r}" for k, v in IDEAL.items()]
    cmd += [str(ROOT / "model/flagic_model.sv"), str(ROOT / "model/flagic_model_run.sv")]
    subprocess.run(cmd, check=True, capture_output=True)

    def run(mode=0, f=7, q=16, tstop_us=200):
        raw = folder / f"m{mode}_f{f}_q{q}.raw"
        subprocess.run(["vvp", "-n", str(vvp), f"+raw={raw}", f"+mode={mode}", f"+f={f}",
                        f"+q={q}", f"+tstop_ns={tstop_us * 1e3:g}"], check=True,
                       capture_output=True)
        return read_record(str(raw))
    return run


def bilinear_poles(f, q):
    """f0 and Q of the ideal GIC's pole pair at code f, Q code q, after the half-clock map."""
    th = 0.5e-6
    wa = 4 * 1e6 * 2 * (f + 1) / C
    qa = C / (2 * (CXF + q))
    sa = wa * complex(-1 / (2 * qa), math.sqrt(1 - 1 / (4 * qa * qa)))
    sd = cmath.log((1 + sa * th / 2) / (1 - sa * th / 2)) / th
    return abs(sd) / (2 * math.pi), abs(sd) / (2 * abs(sd.real))


@pytest.mark.parametrize("f,q", [(7, 16), (3, 16), (7, 0), (7, 31)])
def test_poles_of_the_ideal_gic(ideal, f, q):
    rec = ideal(f=f, q=q, tstop_us=5 + 100 * 8 / (f + 1))
    start = fit_start(find_step(rec.t, rec.x, 1e6, rec.vin), 1e6)
    ring = fit_record(rec.t, rec.x, 1e6, start=start)
    f0, qq = bilinear_poles(f, q)
    assert ring.f0_hz == pytest.approx(f0, rel=1e-4)
    assert ring.q == pytest.approx(qq, rel=1e-3)


@pytest.mark.parametrize("mode,dc", [(0, 0.0), (1, 1.0), (2, 0.0), (3, 1.0)])
def test_mode_table_dc_gain(ideal, mode, dc):
    rec = ideal(mode=mode, tstop_us=1000)
    assert rec.x[-1] / 0.1 == pytest.approx(dc, abs=1e-6)


def test_bandpass_gain_two_at_f0(ideal):
    rec = ideal(mode=0, tstop_us=1000)
    f0, _ = bilinear_poles(7, 16)
    r = from_record(rec.t, rec.x, rec.vin, 1e6, np.array([f0]))
    assert abs(r.h[0]) == pytest.approx(2.0, rel=1e-3)


def test_notch_zero_at_f0(ideal):
    rec = ideal(mode=3, tstop_us=1000)
    f0, _ = bilinear_poles(7, 16)
    r = from_record(rec.t, rec.x, rec.vin, 1e6, np.array([f0]))
    assert abs(r.h[0]) < 1e-3


def defaults(path):
    import re
    text = (ROOT / path).read_text()
    return dict(re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", text))


def test_the_run_top_passes_the_models_defaults():
    """flagic_model_run repeats flagic_model's parameters (iverilog -P reaches the top alone):
    the same names and the same defaults, so a run with no -P is the model's tt."""
    model = defaults("model/flagic_model.sv")
    top = defaults("model/flagic_model_run.sv")
    assert model and model == top
