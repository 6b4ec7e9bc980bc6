#!/usr/bin/env python3
"""flagic pm bench (a command bench): each op-amp's loop phase margin in the GIC, clock held.

benches/pm.sp is the deck (Tian's probe at each op-amp output, every case of design review R3);
this runs it once for each mode, side by side (its loop over the modes cut to one), and prints
the worst of all: pm_min_deg, ugf_min_hz, dc_max_mv, pm_loops, pm_unmeasured. Exits non-zero
when a run fails or prints no figure.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import HEADER, NETLIST, ROOT, RUN  # noqa: E402

DECK = (ROOT / "benches" / "pm.sp").read_text()
LOOP = "foreach md 0 1 2 3"


def run(mode):
    if LOOP not in DECK:
        sys.exit(f"pm: benches/pm.sp has no line '{LOOP}'")
    title, body = DECK.split("\n", 1)
    body = body.replace(LOOP, f"foreach md {mode}")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    body = body.replace(".include cells/", f".include {ROOT}/cells/")
    deck = RUN / f"pm_{mode}.sp"
    deck.write_text(f"{title} (mode {mode})\n{HEADER}\n.include {NETLIST}\n{body}")
    log = RUN / f"pm_{mode}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.M))
    if done.returncode or re.search(r"^\s*Error", text, flags=re.M) or "pm_loops" not in values:
        sys.exit(f"pm: the run of mode {mode} failed (see {log})")
    return {k: float(v) for k, v in values.items()}


def main():
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = list(pool.map(run, range(4)))
    print(f"pm_min_deg = {min(r['pm_min_deg'] for r in runs):.6g}")
    print(f"ugf_min_hz = {min(r['ugf_min_hz'] for r in runs):.6g}")
    print(f"dc_max_mv = {max(r['dc_max_mv'] for r in runs):.6g}")
    print(f"pm_loops = {sum(r['pm_loops'] for r in runs):.0f}")
    print(f"pm_unmeasured = {sum(r['pm_unmeasured'] for r in runs):.0f}")


if __name__ == "__main__":
    main()
