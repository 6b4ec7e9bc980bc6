"""Bad input to the whole-filter measurements: a truncated, a garbled or a missing raw file in
any place of a command gives one line naming that file (and no other), exit 1, no figure."""

import pytest

import filter_records as fr
from conftest import refused


@pytest.fixture(scope="module")
def sets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bad")
    psr = fr.psr_records(folder, amps2=0.04)
    return {
        "folder": folder,
        "pattern": [fr.pattern_record(folder / "typical.raw")],
        "psr": [psr["step"], psr["ripple"], psr["quiet"]],
        "psr-scale": [psr["ripple"], psr["ripple2"], psr["quiet"]],
        "thd": [fr.thd_record(folder / "thd.raw")],
        "modes": fr.modes_records(folder),
    }


def spoil(path, kind, folder):
    good = path.read_bytes()
    bad = folder / f"{kind}_{path.name}"
    if kind == "truncated":
        bad.write_bytes(good[: len(good) * 2 // 3])
    elif kind == "garbled":
        bad.write_bytes(good.replace(b"No. Points: ", b"No. Points: lots ", 1))
    elif kind == "values":
        head = good.index(b"Binary:\n") + len(b"Binary:\n")
        bad.write_bytes(good[:head] + b"\xff" * 8 * 40 + good[head + 8 * 40:])
    else:
        return folder / f"missing_{path.name}"
    return bad


CASES = [(cmd, place) for cmd, n in (("pattern", 1), ("psr", 3), ("psr-scale", 3), ("thd", 1),
                                       ("modes", 4)) for place in range(n)]


@pytest.mark.parametrize("kind, words", [("truncated", ["truncated"]),
                                         ("garbled", ["header doesn't parse"]),
                                         ("values", ["not finite"]),
                                         ("missing", ["can't be read"])])
@pytest.mark.parametrize("command, place", CASES)
def test_bad_file_is_named(sets, measure, command, place, kind, words):
    files = list(sets[command])
    files[place] = spoil(files[place], kind, sets["folder"])
    line = refused(measure(command, *files), files[place].name, *words)
    for i, other in enumerate(files):
        if i != place and other.name not in files[place].name:
            assert str(other) not in line


def test_bad_notch_quiet_is_named(sets, measure):
    quiet = spoil(sets["psr"][2], "truncated", sets["folder"])
    refused(measure("modes", *sets["modes"], "--notch-quiet", quiet), quiet.name, "truncated")


def test_subprocess_exit_status(sets, flagic):
    # the command itself, not only main(): exit 1 and one line
    cut = spoil(sets["thd"][0], "truncated", sets["folder"])
    rc, out, err = flagic("thd", cut)
    assert rc == 1 and out == "" and cut.name in err and len(err.strip().splitlines()) == 1
