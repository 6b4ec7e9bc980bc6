"""Whole-filter records and decks for the command benches (trim, psrr, pm): one ngspice run each.

Each record is the fixture of every whole-filter deck (benches/fixture.inc and filter.inc) with
the kit's corner from $SIGNOFF_HEADER (or a header given), the cells from $SIGNOFF_NETLIST, a few
.param overrides and a transient; it writes NAME.raw with v(vout) and v(vin) into $SIGNOFF_DIR.
Records of one bench run side by side, at most SIDE_BY_SIDE at once, one ngspice thread each,
and no record starts while the machine already runs as many ngspice runs as it has cores (signoff
runs several benches at once, and its plain decks run ngspice too). A failed simulation exits
non-zero, naming its log.
"""
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = Path(os.environ["SIGNOFF_HEADER"]).read_text() if "SIGNOFF_HEADER" in os.environ else ""
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
RINGING = "ringing"          # the tran of benches/ringing.inc: the ringing record of `typical`
FIT_RINGING = "ringing_fit"  # benches/ringing_fit.inc: shorter, for a fit of f0 and Q alone


SAVES = ("v(vout)", "v(vin)")
SUPPLY = SAVES + ("i(vavdd)", "i(vdvdd)")   # and the supplies' currents (the idd bench)


def deck(name, params, tran, header, options="", saves=SAVES):
    """The deck text of one record; tran is a .tran card, RINGING or FIT_RINGING; options, an
    .options card after the corner's (the later one wins); saves, the vectors written."""
    sets = "\n".join(f".param {key}={value}" for key, value in params.items())
    if tran in (RINGING, FIT_RINGING):
        tran = f".include {ROOT}/benches/{tran}.inc"
    return f"""flagic record {name}: {', '.join(f'{k} = {v}' for k, v in params.items())}
{header}
{options}
.include {NETLIST}
.include {ROOT}/cells/flagic.spice
.include {ROOT}/benches/fixture.inc
{sets}
.include {ROOT}/benches/filter.inc
.save {' '.join(saves)}
{tran}
.control
run
write {name}.raw {' '.join(saves)}
.endc
.end
"""


CORES = len(os.sched_getaffinity(0))
LAUNCH_LOCK = ROOT / "build" / "ngspice-launch.lock"   # one launcher at a time checks the count
QUEUE = ROOT / "build" / "ngspice-queue"   # a ticket a waiting record: the longest starts first


def is_ngspice(pid):
    try:
        return Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice"
    except OSError:
        return False


def ngspice_runs():
    """ngspice processes running on this machine now."""
    return sum(is_ngspice(pid) for pid in filter(str.isdigit, os.listdir("/proc")))


def length_us(text):
    """A deck's simulated time in us (its .tran's stop, or its ringing include's), the weight
    of its place in the queue; a deck without a transient (pm's .op and .ac) counts as 50 us."""
    for inc in re.findall(r"^\.include (\S+/ringing\w*\.inc)$", text, flags=re.M):
        text += Path(inc).read_text()
    stops = re.findall(r"^\.tran\s+\S+\s+([0-9.]+)u", text, flags=re.M)
    return max(map(float, stops), default=50.0)


def first_in_queue(ticket):
    """Whether ticket is the longest record waiting (tickets of ended processes are dropped)."""
    for other in sorted(QUEUE.iterdir()):
        if other.name == ticket.name:
            return True
        if not Path(f"/proc/{other.name.split('-')[1]}").exists():
            other.unlink(missing_ok=True)
            continue
        return False
    return False


def start_ngspice(deck_name, out, weight):
    """Start `ngspice -b DECK` in the run folder once fewer ngspice runs than cores are running
    and no longer record (weight, in simulated us) waits, across every bench on this machine:
    signoff runs several benches at once, and the longest records first leave the shortest
    tail. One launcher at a time checks and starts, and the new run is counted before the
    next."""
    QUEUE.mkdir(parents=True, exist_ok=True)
    ticket = QUEUE / f"{1e6 - weight:011.3f}-{os.getpid()}-{threading.get_ident()}-{time.time():.6f}"
    ticket.touch()
    try:
        while True:
            with LAUNCH_LOCK.open("w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                if first_in_queue(ticket) and ngspice_runs() < CORES:
                    run = subprocess.Popen(["ngspice", "-b", deck_name], cwd=RUN, stdout=out,
                                           stderr=subprocess.STDOUT)
                    while run.poll() is None and not is_ngspice(run.pid):
                        time.sleep(0.05)
                    return run
            time.sleep(1)
    finally:
        ticket.unlink(missing_ok=True)


STOP = "Timestep too small"
TIGHT = ".options reltol=1e-4"   # ran every record that the whole-filter decks' 3e-4 stopped
RERUN = []                       # records that ran again at TIGHT, in this process


def simulate(name, text, may_stop=False, chain=1):
    """Run one deck as NAME.sp in the run folder, one ngspice thread; return its log's text
    (exit naming the log when the simulation fails). With may_stop, a run that ngspice stopped
    with 'timestep too small' returns None instead."""
    path = RUN / f"{name}.sp"
    path.write_text(text)
    log = RUN / f"{name}.log"
    with log.open("w") as out:
        if name in RERUN:
            out.write(f"records: {name} runs again with {TIGHT}: its first run stopped at the "
                      f"configuration's reltol (its log: {name}.stopped.txt)\n")
            out.flush()
        run = start_ngspice(path.name, out, chain * length_us(text))
        _, status, usage = os.wait4(run.pid, 0)
        out.write(f"records: {name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU\n")
    returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if may_stop and STOP in text:
        return None
    if returncode or re.search(r"^\s*Error", text, flags=re.M):
        sys.exit(f"records: the simulation of {name} failed (see {log})")
    return text


SHARED = ROOT / "build" / "records"   # records by content, for every bench of this tree


def spice_lines(text):
    """A SPICE text's lines less its comment lines (a '*' first) and blank ones."""
    return "\n".join(line for line in text.splitlines() if line.strip() and line[0] != "*")


def content_key(params, tran, header, options, saves):
    """What a record's simulation depends on: its deck without its name, with the text of every
    file it includes that is not the kit's (the netlist, the top, the fixture, the transient) in
    place of its path (each bench's netlist is a file of its own run folder), comments left out
    (the corner's name in the header, the bench's in the netlist)."""
    kit = os.environ.get("PDK_ROOT", "/nonexistent")

    def inline(m):
        path = m.group(1)
        return m.group(0) if path.startswith(kit) else spice_lines(Path(path).read_text())

    text = deck("RECORD", params, tran, header, options, saves)
    text = re.sub(r"^\.include (\S+)$", inline, text, flags=re.M)
    return hashlib.sha256(spice_lines(text).encode()).hexdigest()[:24]


def record(name, params, tran=RINGING, header=None, options="", chain=1, saves=SAVES):
    """One record's raw file in the run folder (exit on failure). A record of the same content
    that another bench of this tree has simulated (build/records) is taken from there, and one
    that another bench is simulating is waited for: psrr's band-pass and notch records are the
    model bench's transistor records too."""
    header = HEADER if header is None else header
    key = content_key(params, tran, header, options, saves)
    SHARED.mkdir(parents=True, exist_ok=True)
    store, raw = SHARED / key, RUN / f"{name}.raw"
    with (SHARED / f"{key}.lock").open("w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "made.json").exists():
            made = json.loads((store / "made.json").read_text())
            raw.unlink(missing_ok=True)
            shutil.copyfile(store / "record.raw", raw)
            (RUN / f"{name}.log").write_text(
                f"records: {name} is the record {made['name']} of {made['run']} (build/records/"
                f"{key}), simulated once; its CPU is counted there\n")
            if made["reran"]:
                RERUN.append(name)
            return raw
        simulated = simulate_record(name, params, tran, header, options, chain, saves)
        store.mkdir(exist_ok=True)
        shutil.copyfile(simulated, store / "record.raw")
        (store / "made.json").write_text(json.dumps(
            {"name": name, "run": str(RUN.resolve()), "reran": name in RERUN}))
    return simulated


def simulate_record(name, params, tran, header, options, chain, saves):
    """Simulate one record; return its raw file (exit on failure). A record that ngspice stops
    with 'timestep too small' at the configuration's reltol runs again at TIGHT (its first log
    kept as NAME.stopped.txt; doc/design-notes.md, "The stops at the phase-2 edge"). chain: how
    many such records the bench runs one after another from this one (its place in the queue)."""
    raw = RUN / f"{name}.raw"
    raw.unlink(missing_ok=True)
    text = deck(name, params, tran, header, options, saves)
    if simulate(name, text, may_stop=TIGHT not in options, chain=chain) is None:
        # signoff voids a run whose output carries ngspice's stop: the note goes in the logs
        (RUN / f"{name}.log").rename(RUN / f"{name}.stopped.txt")
        RERUN.append(name)
        start_twin(name)
        raw.unlink(missing_ok=True)
        simulate(name, deck(name, params, tran, header, f"{options}\n{TIGHT}", saves), chain=chain)
    if not raw.exists():
        sys.exit(f"records: the simulation of {name} wrote no {raw.name}")
    return raw


SIDE_BY_SIDE = 4     # records of one bench at once: psrr's seven records side by side at four
                     # corners put 37 runs on 8 cores (CI run 4); the machine-wide queue now
                     # holds the count near the cores, and four lets psrr's step and mode
                     # records run beside its ripple pair, which is twice as long


def side_by_side(jobs, twins=()):
    """Run records (name, params, tran[, header[, options[, chain[, saves]]]]), at most
    SIDE_BY_SIDE at once, in the order given; return their raw files in that order. twins: pairs
    of names whose records make a difference (one setting: see start_twin and as_twins)."""
    for pair in twins:
        first, second = (next(job for job in jobs if job[0] == n) for n in pair)
        TWIN_OF[first[0]], TWIN_OF[second[0]] = second, first
    with ThreadPoolExecutor(max_workers=min(len(jobs), SIDE_BY_SIDE)) as pool:
        return list(pool.map(lambda job: record(*job), jobs))


def at_tight(job, name=None):
    """record()'s arguments for job (name, params, tran[, header[, options[, chain[, saves]]]])
    at TIGHT, under name (job's own by default)."""
    header = job[3] if len(job) > 3 else None
    return (name or job[0], job[1], job[2], header, TIGHT, 1, *job[6:7])


TWIN_OF = {}     # a record's name -> its twin's job, for the pairs that side_by_side is given
EARLY = []       # threads running a twin again at TIGHT beside its partner's own rerun


def start_twin(name):
    """Where the stopped record `name` has a twin, run the twin again at TIGHT now, under the
    name TWIN_tight, beside name's own rerun: as_twins then finds it by its content."""
    job = TWIN_OF.get(name)
    if job is not None:
        thread = threading.Thread(target=record, args=at_tight(job, f"{job[0]}_tight"))
        thread.start()
        EARLY.append(thread)


def as_twins(jobs, raws, pair):
    """A difference of two records (the names in pair) is one setting: where one of them ran
    again at TIGHT after a stop, its twin runs at TIGHT too. Returns raws, the twin's replaced."""
    again = [name for name in pair if name in RERUN]
    if len(again) == 1:
        i = next(k for k, job in enumerate(jobs) if job[0] in pair and job[0] not in again)
        log = RUN / f"{jobs[i][0]}.log"
        if log.exists():               # its first run's log, for the CPU it took
            log.rename(RUN / f"{jobs[i][0]}.first.txt")
        raws = list(raws)
        raws[i] = record(*at_tight(jobs[i]))
    return raws


def figures(command, echo=False):
    """Run a flagic command; return its `name = value` lines as a dict (exit on failure).
    echo prints them too, as the bench's own figures."""
    done = subprocess.run([str(c) for c in command], capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"records: {' '.join(map(str, command))} failed: {done.stderr.strip()}")
    if echo:
        print(done.stdout, end="")
    return dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.M))
