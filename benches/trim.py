#!/usr/bin/env python3
"""flagic trim bench (a command bench of signoff, run once a corner and sample).

Production trim as the specification gives it: two ringing records of the whole filter at the
corner's process, 3.3 V and 27 C (band-pass, F = 7), at the nominal Q code 16 and at one other
code; `flagic trim` solves 1/Q as linear in the code for target Q = 4; then a verify record at
the corner's own supply and temperature with that code held. Prints f0_hz and q of the verify
record, q_code, q_predicted and q_untrimmed (Q of the code-16 record: the untrimmed filter).

Every record is the deck of `make typical` (benches/fixture.inc and benches/ringing.inc) with the
kit's corner from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST. Exits non-zero when a
simulation or a fit fails.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"]).read_text()
NETLIST = os.environ["SIGNOFF_NETLIST"]
CODES = (16, 6)          # the nominal code (untrimmed Q is a record) and one well below it
TARGET_Q = 4.0
FIT = ("--fs", "1e6")   # the clock; the fit starts half a clock after the step in v(vin)


def at_trim_conditions(header):
    """The corner's process models, at the trim's 3.3 V, 27 C (DVDD 1.2 V)."""
    header = re.sub(r"^\.temp .*$", ".temp 27", header, flags=re.M)
    header = re.sub(r"^\.param vdd=.*$", ".param vdd=3.3", header, flags=re.M)
    return re.sub(r"^\.param dvdd=.*$", ".param dvdd=1.2", header, flags=re.M)


def record(name, header, qcode):
    """Simulate one ringing record; return its raw file."""
    deck = RUN / f"{name}.sp"
    deck.write_text(f"""flagic trim record {name}: band-pass, F = 7, Q code {qcode}
{header}
.include {NETLIST}
.include {ROOT}/cells/flagic.spice
.include {ROOT}/benches/fixture.inc
.param qcode={qcode}
.include {ROOT}/benches/filter.inc
.include {ROOT}/benches/ringing.inc
.control
run
write {name}.raw v(vout) v(vin)
.endc
.end
""")
    raw = RUN / f"{name}.raw"
    raw.unlink(missing_ok=True)
    log = RUN / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, stdout=log.open("w"),
                          stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or not raw.exists() or re.search(r"^\s*Error", text, flags=re.M):
        sys.exit(f"trim: the simulation of {name} failed (see {log})")
    return raw


def figures(command):
    """Run a flagic command and return its `name = value` lines as a dict."""
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"trim: {' '.join(map(str, command))} failed: {done.stderr.strip()}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.M))
    return values


def main():
    trim_header = at_trim_conditions(HEADER)
    with ThreadPoolExecutor(max_workers=2) as pool:
        raws = list(pool.map(lambda code: record(f"trim_q{code}", trim_header, code), CODES))
    untrimmed = figures(["flagic", "ring", raws[0], *FIT])
    solved = figures(["flagic", "trim", *raws, "--codes", *map(str, CODES),
                      "--target", str(TARGET_Q), *FIT])
    code = int(solved["q_code"])
    verify = figures(["flagic", "ring", record("verify", HEADER, code), *FIT])
    print(f"f0_hz = {verify['f0_hz']}")
    print(f"q = {verify['q']}")
    print(f"q_code = {code}")
    print(f"q_predicted = {solved['q_predicted']}")
    print(f"q_untrimmed = {untrimmed['q']}")


if __name__ == "__main__":
    main()
