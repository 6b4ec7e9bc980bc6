"""Shared helpers: the record generator in tests/cases/ and a runner of the flagic command."""

import io
import os
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT))


def run_flagic(*args, cwd=None):
    """`python3 -m flagic ARGS` on the working tree: (exit status, stdout, stderr)."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "flagic", *map(str, args)], capture_output=True,
                       text=True, env=env, cwd=cwd)
    return p.returncode, p.stdout, p.stderr


def figures(stdout: str) -> dict[str, float]:
    """The `name = number` lines of an output."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


@pytest.fixture
def flagic():
    return run_flagic


def run_inprocess(*args):
    """flagic's main() in this process (faster than a subprocess): (exit status, stdout, stderr)."""
    from flagic.cli import main
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        try:
            rc = main([str(a) for a in args])
        except SystemExit as e:
            rc = e.code
    return rc, out.getvalue(), err.getvalue()


@pytest.fixture
def measure():
    return run_inprocess


def ok(result) -> dict[str, float]:
    """The figures of a run that must succeed."""
    rc, out, err = result
    assert rc == 0, err
    assert err == ""
    return figures(out)


def refused(result, name, *words) -> str:
    """A run that must fail: exit 1, nothing on stdout, one line on stderr naming `name`."""
    rc, out, err = result
    assert rc == 1, (rc, out, err)
    assert out == ""
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert name in lines[0], lines[0]
    for w in words:
        assert w in lines[0], lines[0]
    return lines[0]
