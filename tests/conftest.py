"""Shared helpers: the record generator in tests/cases/ and a runner of the flagic command."""

import os
import subprocess
import sys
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
