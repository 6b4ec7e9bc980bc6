"""benches/model.py: what it reads from the simulated netlist (no simulation)."""

import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402


def test_spice_numbers_are_the_packages():
    # one parser of SPICE numbers (flagic.spice, its cases in test_spice.py)
    import flagic.spice
    assert bench.value is flagic.spice.value


def test_reads_the_cells_and_the_extracted_coupling(tmp_path, monkeypatch):
    """The committed capacitor block and a drawn-FBR stand-in with two A-B capacitors."""
    fbr = """.subckt flagic_fbr A B K0P1 VSW AVSS
Cw0 A AVSS 1e-14
Cw1 A B 1.5e-14
Cw2 B A 0.5e-14
.ends flagic_fbr
.subckt flagic_fbrh A B K0P1 VSW AVSS
Cw1 A
+ B 2f
.ends flagic_fbrh
"""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(fbr + (ROOT / "cells/flagic_caps.spice").read_text())
    monkeypatch.setattr(bench, "NETLIST", str(netlist))
    got = bench.netlist_parameters()
    assert got["CA_U"] == got["CB_U"] == 562
    assert (got["CD_U"], got["CE_U"], got["CXF_U"], got["CXBF_U"]) == (30, 44, 48, 48)
    assert got["CQOFF"] == pytest.approx(0.4e-15)
    assert got["CFAB"] == pytest.approx(2e-14)
    assert got["CHAB"] == pytest.approx(2e-15)
    assert got["CW3"] == got["CW4"] == got["CW5"] == pytest.approx(30e-15)


def test_record_lengths():
    # F = 7 is the fit's ringing record (benches/ringing_fit.inc); F = 0 the same share of its
    # eight times longer period after the step
    tran = re.search(r"^\.tran \S+ (\d+)u", (ROOT / "benches/ringing_fit.inc").read_text(), re.M)
    assert bench.tstop_us(7) == pytest.approx(float(tran.group(1)))
    assert bench.tstop_us(0) - bench.TSTEP_US == pytest.approx(8 * (bench.tstop_us(7) - bench.TSTEP_US))
    assert bench.tstop_us(0) == pytest.approx(245.0)
