"""flagic.spice: SPICE numbers, continuation lines and .subckt ports, known answers; and the one
parser in use by flagic.fingers."""

import pytest

from flagic.fingers import NetlistError, merge
from flagic.spice import SpiceValueError, logical_lines, subckt_ports, value


@pytest.mark.parametrize("text, number", [
    ("30f", 30e-15), ("1.62372e-14", 1.62372e-14), ("5.7u", 5.7e-6), ("5.7um", 5.7e-6),
    ("5.7U", 5.7e-6), ("5.7e-6", 5.7e-6), ("1m", 1e-3), ("1meg", 1e6), ("1MEG", 1e6),
    ("2mil", 50.8e-6), ("3k", 3e3), ("2g", 2e9), ("1t", 1e12), ("4n", 4e-9), ("1.9p", 1.9e-12),
    ("7a", 7e-18), ("10v", 10.0), ("1mf", 1e-3), ("2", 2.0), ("-1.5", -1.5), ("+.5", 0.5),
    ("5.", 5.0), ("1e3", 1e3), ("1E-3K", 1.0), (" 2u ", 2e-6),
])
def test_spice_numbers(text, number):
    assert value(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "u5", "5u7", "1.2.3", "{vdd}", "1,5", ".", "1e-",
                                  "--1", "5 u"])
def test_not_a_number(text):
    with pytest.raises(SpiceValueError):
        value(text)


def test_not_a_number_is_a_value_error():
    # the callers that take ValueError (benches/model.py) see the refusal too
    with pytest.raises(ValueError, match="not a SPICE number"):
        value("x1")


def test_continuations_joined():
    assert logical_lines("X1 A\n+ B C\n+D m\n* c\nR1 A B 1k\n") == ["X1 A B C D m", "* c",
                                                                 "R1 A B 1k"]


def test_subckt_ports_in_order_without_parameters():
    text = ("* top\n.subckt a P Q\nR1 P Q 1k\n.ends a\n.SUBCKT b X\n+ Y Z w=1u l=2u\n.ends\n"
            ".subckt c\n.ends\n")
    assert subckt_ports(text) == {"a": ["P", "Q"], "b": ["X", "Y", "Z"], "c": []}


def test_subckt_twice_or_nameless_refused():
    with pytest.raises(ValueError, match="twice"):
        subckt_ports(".subckt a P\n.ends\n.subckt a Q\n.ends\n")
    with pytest.raises(ValueError, match="without a name"):
        subckt_ports(".subckt\n")


def test_fingers_read_units_after_the_scale():
    # the merge reads 5.7um as 5.7u (its old parser refused it): two fingers become one
    text = ("X0 A G B S sg13_hv_nmos ad=1.9pF as=1p pd=1um ps=1u w=5.7um l=2u\n"
            "X1 A G B S sg13_hv_nmos ad=1.9p as=1p pd=1u ps=1u w=5.7um l=2u\n")
    out, read, written = merge(text)
    assert (read, written) == (2, 1)
    assert "m=2" in out
    assert "ad=1.9e-12" in out and "pd=1e-06" in out


def test_fingers_refuse_what_is_no_number():
    with pytest.raises(NetlistError, match="not a SPICE number"):
        merge("X0 A G B S sg13_hv_nmos ad=1.9p5 as=1p pd=1u ps=1u w=5u l=2u\n")
