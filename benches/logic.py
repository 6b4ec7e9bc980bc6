#!/usr/bin/env python3
"""flagic logic bench (a command bench, no corners): the control logic in Icarus.

Compiles and runs two benches with Icarus Verilog (iverilog -g2012, vvp):
1. tb/flagic_ctrl_tb.sv around rtl/flagic_ctrl.sv and model/flagic_model.sv: the self-checking
   bench of the register interface, the apply point of the codes (after reset released at 22
   points of CLK's period, CLK high and low, too) and the filter's response;
2. tb/flagic_ctrl_reset_tb.sv around rtl/flagic_ctrl.sv: outputs known after reset.
Prints `failures = N` and `unknown_outputs = N` (rows logic_bench and logic_reset), and each
bench's other lines prefixed with '# '. Works in $SIGNOFF_DIR (else build/logic). Exits non-zero
when a compilation or a run fails, or a bench does not print its figure.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/flagic_ctrl.sv"
MODEL = "model/flagic_model.sv"
BENCHES = (
    # (name, top file, sources after the top, figure)
    ("ctrl", "tb/flagic_ctrl_tb.sv", (RTL, MODEL), "failures"),
    ("reset", "tb/flagic_ctrl_reset_tb.sv", (RTL,), "unknown_outputs"),
)


class BenchError(Exception):
    pass


def figure(text: str, name: str) -> int:
    """The one `name = N` line of a bench's output, N a whole number."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


def run_bench(name, top, sources, fig, workdir: Path, root: Path) -> int:
    vvp_file = workdir / f"{name}.vvp"
    files = [str(root / top)] + [str(root / s) for s in sources]
    for f in files:
        if not Path(f).is_file():
            raise BenchError(f"{name}: source missing: {f}")
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp_file), *files],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"{name}: iverilog failed:\n{comp.stdout}{comp.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp_file)], capture_output=True, text=True,
                         cwd=workdir)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    value = figure(run.stdout, fig)
    for line in run.stdout.splitlines():
        if not line.startswith(f"{fig} = ") and "$finish called" not in line:
            print(f"# {name}: {line}")
    return value


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=str(ROOT), help="the project's root (default: this tree)")
    args = ap.parse_args(argv)
    root = Path(args.root)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)
    values = {}
    try:
        for name, top, sources, fig in BENCHES:
            values[fig] = run_bench(name, top, sources, fig, workdir, root)
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    for fig, value in values.items():
        print(f"{fig} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
