"""flagic overload: node swings of a synthetic overload record of known answer."""

import numpy as np
import pytest

import make_records as mk
from conftest import figures

T_STEP = 5e-6


def record(path, size=1.0, n3_peak=0.5, out_peak=0.9, decay=10e-6, t_end=100e-6,
           t_step=T_STEP, binary=True, **drop):
    """VIN steps by `size` at t_step (5 us); n3 jumps to n3_peak above VCM and decays
    exponentially, VOUT to out_peak; the other nodes stay within range."""
    t = mk.time_grid(t_end, step=50e-9)
    after = t >= t_step
    fall = np.where(after, np.exp(-(t - t_step) / decay), 0.0)
    vectors = {"v(vout)": mk.VCM + out_peak * fall,
               "v(vin)": mk.VCM + size * after,
               "v(vcm)": np.full_like(t, mk.VCM),
               "v(xdut.v1)": mk.VCM - 0.1 * fall,
               "v(xdut.n3)": mk.VCM + n3_peak * fall,
               "v(xdut.n4)": mk.VCM + 0.05 * fall,
               "v(xdut.n5)": mk.VCM - 0.2 * fall}
    for name in drop:
        vectors.pop(name)
    return mk.write_raw(path, t, vectors, binary=binary)


def test_known_swings_and_times(tmp_path, flagic):
    rc, out, err = flagic("overload", record(tmp_path / "a.raw"))
    assert rc == 0, err
    got = figures(out)
    assert got["vin_step_mv"] == pytest.approx(1000, abs=0.1)
    assert got["n3_max_mv"] == pytest.approx(500, rel=1e-3)
    assert got["v1_min_mv"] == pytest.approx(-100, rel=1e-3)
    assert got["in_cm_peak_mv"] == pytest.approx(500, rel=1e-3)
    # 0.5 exp(-t/10us) > 0.3 for 10us ln(5/3) = 5.11 us; 0.9 exp(-t/10us) > 0.6: 4.05 us
    assert got["in_cm_out_us"] == pytest.approx(5.108, abs=0.1)
    assert got["in_cm_back_us"] == pytest.approx(5.108, abs=0.1)
    assert got["out_out_us"] == pytest.approx(4.055, abs=0.1)
    assert got["back_before_end"] == 1


def test_a_downward_step_reads_negative(tmp_path, flagic):
    rc, out, err = flagic("overload", record(tmp_path / "b.raw", size=-0.5, n3_peak=-0.5))
    assert rc == 0, err
    got = figures(out)
    assert got["vin_step_mv"] == pytest.approx(-500, abs=0.1)
    assert got["n3_min_mv"] == pytest.approx(-500, rel=1e-3)
    assert got["in_cm_peak_mv"] == pytest.approx(500, rel=1e-3)


def test_within_range_is_zero(tmp_path, flagic):
    rc, out, err = flagic("overload", record(tmp_path / "c.raw", n3_peak=0.2, out_peak=0.5))
    assert rc == 0, err
    got = figures(out)
    assert got["in_cm_out_us"] == 0 and got["in_cm_back_us"] == 0
    assert got["out_out_us"] == 0 and got["back_before_end"] == 1


def test_an_excursion_to_the_end_is_not_over(tmp_path, flagic):
    rc, out, err = flagic("overload", record(tmp_path / "d.raw", decay=1.0))
    assert rc == 0, err
    assert figures(out)["back_before_end"] == 0


def test_missing_vector_or_step_fails(tmp_path, flagic):
    rc, out, err = flagic("overload", record(tmp_path / "e.raw", **{"v(xdut.n4)": None}))
    assert rc == 1 and out == "" and "v(xdut.n4)" in err
    rc, out, err = flagic("overload", record(tmp_path / "f.raw", size=0.0))
    assert rc == 1 and out == "" and "no step" in err



@pytest.mark.parametrize("t_step", [5e-6, 23.2e-6])
def test_times_count_from_the_step(tmp_path, flagic, t_step):
    # the step's time is flagic.step's, from v(vin): the times after it move with it
    rc, out, err = flagic("overload", record(tmp_path / "s.raw", t_step=t_step), "--fs", "1e6")
    assert rc == 0, err
    got = figures(out)
    assert got["vin_step_mv"] == pytest.approx(1000, abs=0.1)
    assert got["in_cm_back_us"] == pytest.approx(5.108, abs=0.1)
    assert got["out_out_us"] == pytest.approx(4.055, abs=0.1)


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
def test_truncated_file_fails(tmp_path, flagic, binary):
    whole = record(tmp_path / "whole.raw", binary=binary)
    assert flagic("overload", whole)[0] == 0
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size * 2 // 3])
    rc, out, err = flagic("overload", cut)
    assert rc == 1 and out == ""
    assert "cut.raw" in err and "truncated" in err and len(err.strip().splitlines()) == 1


def test_time_running_backwards_fails(tmp_path):
    from flagic.measure import MeasureError
    from flagic.overload import overload
    from flagic.rawfile import read_raw
    plot = read_raw(str(record(tmp_path / "b.raw")))[-1]
    plot.data[100:110, 0] = plot.data[100:110, 0][::-1]
    with pytest.raises(MeasureError, match="backwards"):
        overload(plot)
