"""The conventions' port table (doc/conventions.md, "Ports of the cells") against the .subckt
lines of cells/*.spice: every cell (each file's subcircuit of its own name) once, its ports in
order."""

import re

import pytest

from conftest import ROOT
from flagic.spice import subckt_ports

SECTION = "## Ports of the cells"


def port_table(text):
    """{cell: ports} from the section's table; a row that is not `| names | ports |` fails."""
    if SECTION not in text:
        raise ValueError(f"no section {SECTION!r}")
    body = text.split(SECTION, 1)[1]
    body = re.split(r"^## ", body, maxsplit=1, flags=re.M)[0]
    rows = [line for line in body.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not re.fullmatch(r"\|\s*cell\s*\|\s*ports\s*\|", rows[0]):
        raise ValueError("no table with the header | cell | ports |")
    table = {}
    for row in rows[2:]:
        cells = [c.strip() for c in row.strip().strip("|").split("|")]
        if len(cells) != 2 or not cells[0] or not cells[1]:
            raise ValueError(f"a row that is not | cell | ports |: {row!r}")
        for name in cells[0].split(","):
            name = re.sub(r"\s*\(top\)$", "", name.strip())
            if name in table:
                raise ValueError(f"{name} is in the table twice")
            table[name] = cells[1].split()
    return table


def cell_ports(folder):
    """{cell: ports} of each cell file's own subcircuit (the file's name)."""
    out = {}
    for path in sorted(folder.glob("*.spice")):
        ports = subckt_ports(path.read_text())
        if path.stem not in ports:
            raise ValueError(f"{path.name} defines no subcircuit {path.stem}")
        out[path.stem] = ports[path.stem]
    return out


def mismatches(table, cells):
    """What the table gets wrong against the cells, one line each."""
    out = [f"{c}: missing from the table" for c in sorted(set(cells) - set(table))]
    out += [f"{c}: in the table but no cell" for c in sorted(set(table) - set(cells))]
    out += [f"{c}: the table has {' '.join(table[c])}, the .subckt line {' '.join(cells[c])}"
            for c in sorted(set(table) & set(cells)) if table[c] != cells[c]]
    return out


def test_the_table_is_the_cells():
    table = port_table((ROOT / "doc" / "conventions.md").read_text())
    cells = cell_ports(ROOT / "cells")
    assert len(cells) == 10
    assert mismatches(table, cells) == []


TABLE = """# x
## Ports of the cells

| cell | ports |
|---|---|
| a, b | P Q VSW AVSS |
| top (top) | IN OUT |

## Benches
| cell | ports |
"""


def test_synthetic_table_read():
    assert port_table(TABLE) == {"a": ["P", "Q", "VSW", "AVSS"], "b": ["P", "Q", "VSW", "AVSS"],
                                 "top": ["IN", "OUT"]}


def test_drift_is_caught():
    cells = {"a": ["P", "Q", "VSW", "AVSS"], "b": ["P", "Q", "VSW", "AVSS"], "top": ["IN", "OUT"],
             "new": ["X"]}
    table = port_table(TABLE.replace("Q VSW", "Q AVDD"))
    got = mismatches(table, cells)
    assert got == ["new: missing from the table",
                   "a: the table has P Q AVDD AVSS, the .subckt line P Q VSW AVSS",
                   "b: the table has P Q AVDD AVSS, the .subckt line P Q VSW AVSS"]
    # two ports swapped are a mismatch too
    assert mismatches(port_table(TABLE.replace("P Q", "Q P")), cells)[1:] == [
        "a: the table has Q P VSW AVSS, the .subckt line P Q VSW AVSS",
        "b: the table has Q P VSW AVSS, the .subckt line P Q VSW AVSS"]


@pytest.mark.parametrize("text", ["no table here", TABLE.replace("| cell | ports |\n|---", "|---"),
                                  TABLE.replace("| top (top) | IN OUT |", "| top | IN | OUT |"),
                                  TABLE.replace("| top (top) |", "| a |")])
def test_garbled_table_refused(text):
    with pytest.raises(ValueError):
        port_table(text)


def test_a_cell_file_without_its_subcircuit_refused(tmp_path):
    (tmp_path / "c.spice").write_text(".subckt other A\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit c"):
        cell_ports(tmp_path)
