"""Bad input: a one-line error naming the file and the fault, a non-zero exit, nothing written."""

import numpy as np
import pytest

import make_records as mk


def assert_refused(result, folder, name, *words):
    rc, out, err = result
    assert rc != 0
    assert out == ""
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert name in lines[0]
    for w in words:
        assert w in lines[0], lines[0]
    return lines[0]


def files(folder):
    return sorted(p.name for p in folder.iterdir())


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
def test_truncated_file_fails(tmp_path, flagic, binary):
    whole = mk.ring_record(tmp_path / "whole.raw", binary=binary).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) * 2 // 3])
    before = files(tmp_path)
    assert_refused(flagic("ring", cut), tmp_path, "cut.raw", "truncated")
    assert files(tmp_path) == before


def test_truncated_header_fails(tmp_path, flagic):
    whole = mk.ring_record(tmp_path / "whole.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[:150])
    assert_refused(flagic("ring", cut), tmp_path, "cut.raw", "header")


@pytest.mark.parametrize("old, new", [(b"No. Points: ", b"No. Points: many "),
                                      (b"Variables:\n", b"Variables\n"),
                                      (b"Title:", b"garbage line without a colon\nTitle:"),
                                      (b"\t1\tv(vout)", b"\t7\tv(vout)")])
def test_header_that_does_not_parse(tmp_path, flagic, old, new):
    good = mk.ring_record(tmp_path / "good.raw", binary=True).read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(good.replace(old, new, 1))
    assert_refused(flagic("ring", bad), tmp_path, "bad.raw", "header doesn't parse")


def test_empty_and_missing_files(tmp_path, flagic):
    (tmp_path / "empty.raw").write_bytes(b"")
    assert_refused(flagic("ring", tmp_path / "empty.raw"), tmp_path, "empty.raw", "empty")
    assert_refused(flagic("ring", tmp_path / "none.raw"), tmp_path, "none.raw", "can't be read")


def test_missing_vector(tmp_path, flagic):
    path = mk.ring_record(tmp_path / "r.raw")
    assert_refused(flagic("ring", path, "--vector", "v(nowhere)"), tmp_path, "r.raw",
                   "no vector v(nowhere)")


def test_complex_data_refused(tmp_path, flagic):
    path = mk.ring_record(tmp_path / "ac.raw", binary=False)
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    assert_refused(flagic("ring", path), tmp_path, "ac.raw", "complex")


@pytest.mark.parametrize("kind", ["exponential", "flat", "short", "noise", "tiny"])
def test_record_with_no_ringing(tmp_path, flagic, kind):
    t = mk.time_grid(8e-6 if kind == "short" else 250e-6)
    if kind == "exponential":
        x = mk.exponential_step(t)
    elif kind == "flat":
        x = np.full_like(t, mk.VCM)
    elif kind == "short":
        x = mk.damped_step(t, 20e3, 4.0)
    elif kind == "noise":
        x = mk.VCM + np.random.default_rng(3).normal(0, 1e-3, len(t))
    else:
        x = mk.VCM + (mk.damped_step(t, 20e3, 4.0) - mk.VCM) * 1e-9
    path = mk.write_raw(tmp_path / f"{kind}.raw", t, {"v(vout)": x}, binary=True)
    before = files(tmp_path)
    assert_refused(flagic("ring", path), tmp_path, f"{kind}.raw", "ringing")
    assert files(tmp_path) == before


def test_trim_equal_codes(tmp_path, flagic):
    a = mk.ring_record(tmp_path / "a.raw", q=mk.trim_q(3))
    b = mk.ring_record(tmp_path / "b.raw", q=mk.trim_q(12))
    assert_refused(flagic("trim", a, b, "--codes", 5, 5, "--target", 4), tmp_path, "a.raw",
                   "equal codes")


@pytest.mark.parametrize("target, near, q_near", [(10, 0, 509 / 96), (2, 31, 509 / 158)])
def test_trim_target_out_of_reach(tmp_path, flagic, target, near, q_near):
    a = mk.ring_record(tmp_path / "a.raw", q=mk.trim_q(3))
    b = mk.ring_record(tmp_path / "b.raw", q=mk.trim_q(12))
    line = assert_refused(flagic("trim", a, b, "--codes", 3, 12, "--target", target), tmp_path,
                          "b.raw", "out of reach", f"nearest code {near} gives Q = ")
    assert float(line.rsplit("Q = ", 1)[1]) == pytest.approx(q_near, rel=2e-3)


def test_trim_bad_record_names_it(tmp_path, flagic):
    a = mk.ring_record(tmp_path / "a.raw", q=mk.trim_q(3))
    t = mk.time_grid(250e-6)
    b = mk.write_raw(tmp_path / "flatb.raw", t, {"v(vout)": mk.exponential_step(t)}, binary=True)
    line = assert_refused(flagic("trim", a, b, "--codes", 3, 12, "--target", 4), tmp_path,
                          "flatb.raw", "ringing")
    assert "a.raw" not in line
