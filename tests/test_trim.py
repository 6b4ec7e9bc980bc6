"""flagic trim: two synthetic records at codes 3 and 12, 1/Q = (96 + 2 code) / 509."""

import pytest

import make_records as mk
from conftest import figures


@pytest.fixture
def records(tmp_path):
    return {code: mk.ring_record(tmp_path / f"trim_{code}.raw", q=mk.trim_q(code))
            for code in (3, 12)}


def test_trim_code_and_prediction(records, flagic):
    rc, out, err = flagic("trim", records[3], records[12], "--codes", 3, 12, "--target", 4)
    assert rc == 0, err
    got = figures(out)
    assert list(got) == ["q_code", "q_predicted"]
    # exact: code (509/4 - 96)/2 = 15.6 -> 16, Q = 509/128
    assert got["q_code"] == 16
    assert got["q_predicted"] == pytest.approx(mk.trim_q(16), rel=2e-3)


def test_trim_order_does_not_matter(records, flagic):
    ab = flagic("trim", records[3], records[12], "--codes", 3, 12, "--target", 4)
    ba = flagic("trim", records[12], records[3], "--codes", 12, 3, "--target", 4)
    assert ab[0] == ba[0] == 0
    assert ab[1] == ba[1]


@pytest.mark.parametrize("target, code", [(4.5, 9), (3.5, 24.7), (5.0, 2.9)])
def test_trim_other_targets(records, flagic, target, code):
    rc, out, err = flagic("trim", records[12], records[3], "--codes", 12, 3, "--target", target)
    assert rc == 0, err
    assert figures(out)["q_code"] == round(code)


def test_trim_fs_and_vector_options(tmp_path, flagic):
    a = mk.ring_record(tmp_path / "a.raw", q=mk.trim_q(3), vector="v(n2)")
    b = mk.ring_record(tmp_path / "b.raw", q=mk.trim_q(12), vector="v(n2)")
    rc, out, err = flagic("trim", a, b, "--codes", 3, 12, "--target", 4, "--vector", "n2",
                          "--fs", "2e6")
    assert rc == 0, err
    assert figures(out)["q_code"] == 16
