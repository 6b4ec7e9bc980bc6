"""benches/records.py: a record of the same content is simulated once for every bench of a tree
(no simulation: ngspice is replaced by a stand-in that writes a marked raw file)."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project tree with the files a deck includes, two benches' run folders, and a stand-in
    for ngspice that counts its runs and writes RUN/NAME.raw holding the deck's text."""
    for rel in ("cells/flagic.spice", "benches/fixture.inc", "benches/filter.inc",
                "benches/ringing.inc"):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text(f"* {rel}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* the cells\nR1 a b 1k\n")
    monkeypatch.setattr(records, "ROOT", tmp_path)
    monkeypatch.setattr(records, "SHARED", tmp_path / "build" / "records")
    monkeypatch.setattr(records, "NETLIST", str(netlist))
    monkeypatch.setattr(records, "RERUN", [])
    monkeypatch.setattr(records, "TWIN_OF", {})
    monkeypatch.setattr(records, "EARLY", [])
    runs = []

    def simulate(name, text, may_stop=False, chain=1):
        runs.append(name)
        (records.RUN / f"{name}.raw").write_text(text)
        (records.RUN / f"{name}.log").write_text(f"records: {name} took 1.0 s of CPU\n")
        return text

    monkeypatch.setattr(records, "simulate", simulate)

    def bench(folder):
        """A bench's run folder, with its own copy of the netlist (as signoff writes one for
        every run)."""
        run = tmp_path / "build" / "signoff" / folder
        run.mkdir(parents=True, exist_ok=True)
        own = run / "cells.spice"
        own.write_text(f"* The cells of bench {folder}\n" + netlist.read_text())
        monkeypatch.setattr(records, "RUN", run)
        monkeypatch.setattr(records, "NETLIST", str(own))
        return run

    return tmp_path, netlist, runs, bench


def test_the_same_record_is_simulated_once(tree):
    _, _, runs, bench = tree
    bench("psrr")
    first = records.record("psrr_step", {"vstep": 0.1}, records.RINGING, "* tt\n")
    model = bench("model")
    second = records.record("model_step", {"vstep": 0.1}, records.RINGING, "* tt\n")
    assert runs == ["psrr_step"]
    assert second == model / "model_step.raw"
    assert second.read_text() == first.read_text()
    log = (model / "model_step.log").read_text()
    assert "is the record psrr_step" in log and "took" not in log   # its CPU counted once


@pytest.mark.parametrize("change", ["params", "header", "options", "netlist"])
def test_a_record_of_other_content_is_simulated_again(tree, change):
    _, netlist, runs, bench = tree
    bench("psrr")
    records.record("a", {"vstep": 0.1}, records.RINGING, "* tt\n")
    if change == "netlist":
        netlist.write_text("* the cells\nR1 a b 2k\n")     # the next bench's copy differs
    bench("model")
    params, header, options = {"vstep": 0.1}, "* tt\n", ""
    if change == "params":
        params = {"vstep": 0.2}
    elif change == "header":
        header = "* tt\n.temp 85\n"
    elif change == "options":
        options = records.TIGHT
    records.record("b", params, records.RINGING, header, options)
    assert runs == ["a", "b"]


def test_a_shared_record_that_ran_again_takes_its_twin_along(tree, monkeypatch):
    _, _, runs, bench = tree
    bench("psrr")
    records.record("notch", {"mode": 3, "vstep": 0.1}, records.RINGING, "* tt\n")
    records.RERUN.append("notch")            # as if its first run had stopped
    shared = sorted((records.SHARED).glob("*/made.json"))
    shared[0].write_text(shared[0].read_text().replace('"reran": false', '"reran": true'))
    monkeypatch.setattr(records, "RERUN", [])
    bench("model")
    monkeypatch.setattr(records, "HEADER", "* tt\n")
    jobs = [("n", {"mode": 3, "vstep": 0.1}, records.RINGING),
            ("q", {"mode": 3}, ".tran 20n 45u 0 50n")]
    raws = [records.record(*job, "* tt\n") for job in jobs]
    assert records.RERUN == ["n"]
    raws = records.as_twins(jobs, raws, ("n", "q"))
    assert runs == ["notch", "q", "q"]
    assert records.TIGHT in raws[1].read_text()


def test_comments_do_not_make_another_record(tree):
    """The trim pair at slow and at slow_hot: the same header at the trim's conditions but for
    its first line, the corner's name; the netlists differ in their banner."""
    _, netlist, runs, bench = tree
    bench("trim_slow")
    records.record("trim_q16", {"qcode": 16}, records.RINGING, "* slow\n.temp 27\n")
    bench("trim_slow_hot")
    records.record("trim_q16", {"qcode": 16}, records.RINGING, "* slow_hot\n.temp 27\n")
    assert runs == ["trim_q16"]


def test_a_stopped_record_starts_its_twin_again_at_once(tree, monkeypatch):
    """psrr's notch pair: the notch record stops at the configuration's reltol, so its quiet
    twin runs again at TIGHT beside the notch's own rerun, and as_twins takes that run."""
    _, _, runs, bench = tree
    run = bench("psrr")
    monkeypatch.setattr(records, "HEADER", "* tt\n")
    stand_in = records.simulate

    def simulate(name, text, may_stop=False, chain=1):
        if name == "n" and may_stop:
            runs.append("n stopped")
            (records.RUN / f"{name}.log").write_text(f"{records.STOP}\n")
            return None
        return stand_in(name, text, may_stop, chain)

    monkeypatch.setattr(records, "simulate", simulate)
    jobs = [("n", {"mode": 3, "vstep": 0.1}, records.RINGING),
            ("q", {"mode": 3}, ".tran 20n 45u 0 50n")]
    raws = records.side_by_side(jobs, [("n", "q")])
    for thread in records.EARLY:
        thread.join()
    raws = records.as_twins(jobs, raws, ("n", "q"))
    assert sorted(runs) == ["n", "n stopped", "q", "q_tight"]
    assert records.TIGHT in raws[0].read_text() and records.TIGHT in raws[1].read_text()
    assert "is the record q_tight" in (run / "q.log").read_text()
    assert (run / "q.first.txt").exists() and (run / "n.stopped.txt").exists()
