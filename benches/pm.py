#!/usr/bin/env python3
"""flagic pm bench (a command bench): each op-amp's loop phase margin in the GIC, clock held.

ngspice runs of benches/pm.sp (the held-clock filter, Tian's probes, 16 cases of two loops) with
the corner from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST:
1. the DC start: one held-clock .op (band-pass, F = 0, Q code 0, phase 2), whose DC levels of
   the nets of the bias, the switch rail and both op-amps become nodesets (pm_start.inc);
2. the loops: every case with those nodesets;
3. a case whose DC point lies more than RETRY_MV off VCM (a .op that fell back to a transient
   op) runs again alone, its nets started at the DC point of a case of the same F, Q code and
   phase in another mode (the mode selectors and the logic keep held.inc's nodesets).
Without the start, at 3.0 V (slow, slow_hot) the direct solve failed on every .op and gmin
stepping took 5 to 8 s each; with it, at slow_hot, band-pass, F = 7, Q code 31, phase 2 still
fell back 100.5 mV off VCM (NaN in the Newton iterations, gmin and source stepping failed), and
its rerun from the low-pass case's DC point converged directly, 0.30 mV off (doc/design-notes.md,
"The held-clock DC point at 3.0 V").
Prints flagic.pmlog's figures of the 32 loops (pm_min_deg, ugf_min_hz, dc_max_mv, pm_loops,
pm_unmeasured), pm_reruns and dc_start_mv. Exits non-zero when a run fails or a case is missing.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import HEADER, NETLIST, ROOT, RUN, simulate  # noqa: E402

sys.path.insert(0, str(ROOT))
from flagic.measure import MeasureError  # noqa: E402
from flagic.pmlog import figures, parse  # noqa: E402
from flagic.rawfile import RawError, read_raw  # noqa: E402

MODES, FCODES, PHASES = (0, 1, 2, 3), (0, 7), (0, 1)
BLOCKS = ("xdut.xbias.", "xdut.xvsw.", "xdut.xa1.", "xdut.xa2.", "xdut.ib")
RETRY_MV = 5.0     # as in pm.sp, which skips such a case's loops; direct DC points read under 1 mV
START = """alterparam mode = 0
alterparam fcode = 0
alterparam qcode = 0
alterparam clkhold = 0
reset
op
write pm_start.raw
"""


def deck(title, circuit, control):
    return f"{title}\n{HEADER}\n.include {NETLIST}\n{circuit}\n.control\n{control}.endc\n.end\n"


def dc_levels(raw):
    """Every net's DC level of an .op's raw file (the models' internal nodes left out)."""
    try:
        plot = read_raw(str(raw))[0]
    except (OSError, RawError) as e:
        sys.exit(f"pm: {raw.name} can't be read: {e}")
    level = {}
    for i, name in enumerate(plot.names):
        net = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
        if "#" not in net:
            level[net] = float(plot.data[0, i])
    return level


def nodesets(level, keep):
    return "".join(f".nodeset v({net})={value:.6g}\n" for net, value in level.items() if keep(net))


def read_log(text, where):
    try:
        return parse(text)
    except MeasureError as e:
        sys.exit(f"pm: {where}: {e}")


def main():
    title, body = (ROOT / "benches" / "pm.sp").read_text().split("\n", 1)
    body = re.sub(r"^\.include (cells|benches)/", rf".include {ROOT}/\1/", body, flags=re.M)
    circuit, control = body.split("\n.control\n", 1)
    control = control.split(".endc", 1)[0]

    raw = RUN / "pm_start.raw"
    raw.unlink(missing_ok=True)
    simulate("pm_start", deck(f"{title} (DC start)", circuit, START))
    start = dc_levels(raw)
    start_mv = 1000 * max(abs(start["v1"] - start["vcm"]), abs(start["vout"] - start["vcm"]))
    held = set(re.findall(r"v\(([^)]+)\)=", (ROOT / "benches" / "held.inc").read_text().lower()))
    (RUN / "pm_start.inc").write_text(nodesets(start, lambda net: net.startswith(BLOCKS)))

    dc, loops = read_log(simulate("pm_loops", deck(title, f"{circuit}\n.include pm_start.inc",
                                                control)), "pm_loops")
    want = {(m, f, c) for m in MODES for f in FCODES for c in PHASES}
    if set(dc) != want:
        sys.exit(f"pm: pm_loops printed the cases {sorted(dc)}")
    reruns = 0
    for case in sorted(k for k, mv in dc.items() if mv > RETRY_MV):
        m, f, c = case
        near = [k for k in sorted(dc, key=lambda k: abs(k[0] - m))
                if k[1:] == (f, c) and dc[k] <= RETRY_MV]
        if not near:
            continue
        level = dc_levels(RUN / "pm_op_m{}f{}c{}.raw".format(*near[0]))
        name = "pm_rerun_m{}f{}c{}".format(*case)
        (RUN / f"{name}.inc").write_text(nodesets(level, lambda net: net.startswith("xdut.") and
                                                  not net.startswith(("xdut.xmode.", *BLOCKS)) and
                                                  net not in held))
        one = control
        for loop, value in (("md 0 1 2 3", m), ("fc 0 7", f), ("ck 0 1", c)):
            assert f"foreach {loop}\n" in one, loop
            one = one.replace(f"foreach {loop}\n", f"foreach {loop.split()[0]} {value}\n")
        text = deck(f"{title} (case {case} again)",
                    f"{circuit}\n.include pm_start.inc\n.include {name}.inc", one)
        again, again_loops = read_log(simulate(name, text), name)
        dc.update(again)
        loops.update(again_loops)
        reruns += 1

    print("\n".join(figures(dc, loops).lines()))
    print(f"pm_reruns = {reruns}")
    print(f"dc_start_mv = {start_mv:.4g}")


if __name__ == "__main__":
    main()
