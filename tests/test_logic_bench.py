"""benches/logic.py, the control logic's command bench: its reading of the benches' figures, its
refusals, and (where Icarus and the model are there) the form of a whole run's output."""

import os
import shutil
import subprocess
import sys

import pytest

from benches import logic
from conftest import ROOT

HAVE_ICARUS = shutil.which("iverilog") is not None and shutil.which("vvp") is not None
HAVE_MODEL = (ROOT / logic.MODEL).is_file()


def test_figure_reads_the_one_line():
    text = "dc gain low-pass: 0.9999\nchecks: 171\nfailures = 0\n"
    assert logic.figure(text, "failures") == 0
    assert logic.figure("unknown_outputs = 12\n", "unknown_outputs") == 12


@pytest.mark.parametrize("text", [
    "",                                      # the bench died before its figure
    "failures = 1\nfailures = 0\n",          # two figures: which one?
    "failures = 0.5\n",                      # not a count
    "# ctrl: failures = 0\n",                # a quoted line is not the figure
])
def test_figure_refuses(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def copy_tree(dst, with_model=True):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, dst / part)
    if with_model:
        (dst / "model").mkdir()
        shutil.copy(ROOT / logic.MODEL, dst / logic.MODEL)


def run_bench(root, tmp_path):
    env_dir = tmp_path / "run"
    env_dir.mkdir()
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--root", str(root)],
                       capture_output=True, text=True,
                       env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(env_dir)})
    return p.returncode, p.stdout, p.stderr


def figures_of(stdout):
    return {k: int(v) for k, _, v in (line.partition(" = ") for line in stdout.splitlines()
                                      if not line.startswith("#"))}


@pytest.mark.skipif(not HAVE_ICARUS, reason="Icarus Verilog is not on PATH")
def test_missing_model_fails_the_run(tmp_path):
    root = tmp_path / "tree"
    root.mkdir()
    copy_tree(root, with_model=False)
    rc, out, err = run_bench(root, tmp_path)
    assert rc == 1
    assert "failures = " not in out
    assert "source missing" in err and "flagic_model.sv" in err


@pytest.mark.skipif(not (HAVE_ICARUS and HAVE_MODEL), reason="needs Icarus and model/flagic_model.sv")
def test_run_prints_both_figures(tmp_path):
    """A whole run: exit 0, the two figures as whole numbers, every other line quoted with '#'
    (what the figures must be is the rows' business, not this test's)."""
    root = tmp_path / "tree"
    root.mkdir()
    copy_tree(root)
    rc, out, err = run_bench(root, tmp_path)
    assert rc == 0, err
    assert sorted(figures_of(out)) == ["failures", "unknown_outputs"]
    assert (tmp_path / "run" / "ctrl.log").is_file() and (tmp_path / "run" / "reset.log").is_file()
