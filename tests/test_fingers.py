"""flagic.fingers: parallel fingers of an extracted netlist merged, known answers."""

import pytest

from flagic.fingers import NetlistError, merge

CELL = """* a cell
.subckt c A B G AVSS
X0 A G B AVSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=2u pre_layout=0
X1 B G A AVSS sg13_hv_nmos ad=3p pd=8u
+ as=4p ps=10u w=5u l=2u pre_layout=0
X2 A B B AVSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X3 A G B AVSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
X4 A G B AVSS sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X5 A B cap_cmim l=5u w=5u
C0 A AVSS 1.5f
.ends
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


def params_of(line):
    return dict(w.split("=") for w in line.split()[6:])


def test_two_fingers_one_flipped():
    out, read, written = merge(CELL)
    assert (read, written) == (5, 4)
    x0 = lines_of(out)["X0"]
    assert x0.split()[1:6] == ["A", "G", "B", "AVSS", "sg13_hv_nmos"]
    p = params_of(x0)
    assert p["m"] == "2"
    # X1 is flipped: its as (4p) is on X0's drain side A, its ad (3p) on the source side B.
    assert float(p["ad"]) == pytest.approx((1e-12 + 4e-12) / 2)
    assert float(p["as"]) == pytest.approx((2e-12 + 3e-12) / 2)
    assert float(p["pd"]) == pytest.approx((4e-6 + 10e-6) / 2)
    assert float(p["ps"]) == pytest.approx((6e-6 + 8e-6) / 2)
    assert "X1" not in lines_of(out)


def test_other_gate_width_or_model_kept_apart():
    out, _, _ = merge(CELL)
    got = lines_of(out)
    for name in ("X2", "X3", "X4"):
        assert params_of(got[name])["m"] == "1"


def test_everything_else_kept():
    got = lines_of(merge(CELL)[0])
    assert got["X5"] == "X5 A B cap_cmim l=5u w=5u"
    assert got["C0"] == "C0 A AVSS 1.5f"


def test_existing_multiplier_counts():
    text = ("X0 A G B S sg13_lv_pmos ad=1p as=1p pd=1u ps=1u w=1u l=1u m=3\n"
            "X1 A G B S sg13_lv_pmos ad=2p as=2p pd=1u ps=1u w=1u l=1u\n")
    p = params_of(lines_of(merge(text)[0])["X0"])
    assert p["m"] == "4"
    assert float(p["ad"]) == pytest.approx((3 * 1e-12 + 2e-12) / 4)


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge("X0 A G B S sg13_hv_nmos w=1u l\n")
    with pytest.raises(NetlistError):
        merge("X0 A G B S sg13_hv_nmos w=1u l=1u m=1.5\n")
