"""Merge the parallel fingers of an extracted netlist into one instance each.

    python3 -m flagic.fingers build/extracted/CELL.spice build/pex/CELL.spice

signoff's extraction (`signoff extract`) writes every finger of a drawn MOS as an instance of its
own. Fingers in parallel (the same model, gate, bulk, w and l, and the same two source/drain nets
in either order) become one instance with m = the number of fingers and the mean of their
junction areas and perimeters, each finger's ad/pd taken on the merged instance's drain side.
The kit's MOS subcircuit scales the device, its junctions and its mismatch sigma (1/sqrt(m w l))
by m, so the merged netlist is the same circuit with the same mismatch of the whole device; every
capacitor and every other instance is kept as it is. The whole-filter benches evaluate about 2.5
times fewer transistors (doc/design-notes.md, "CI time").
"""

from __future__ import annotations

import re
import sys
from collections import OrderedDict

from .spice import SpiceValueError, logical_lines, value

MOS = re.compile(r"^sg13_(hv|lv)_(n|p)mos$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """A netlist that this merge can't read: the message names the line."""


def _value(text: str) -> float:
    """A SPICE number (flagic.spice.value); anything else names the text."""
    try:
        return value(text)
    except SpiceValueError as e:
        raise NetlistError(str(e)) from None


def _params(words: list[str]) -> "OrderedDict[str, str]":
    params: OrderedDict[str, str] = OrderedDict()
    for w in words:
        if "=" not in w:
            raise NetlistError(f"a parameter without '=': {w}")
        key, val = w.split("=", 1)
        params[key.lower()] = val
    return params


def merge(text: str) -> tuple[str, int, int]:
    """Return the merged netlist, the MOS instances read and the MOS instances written."""
    lines = logical_lines(text)
    groups: OrderedDict[tuple, dict] = OrderedDict()
    slots: list = []          # each line as it is, or a group key where the group's line goes
    read = 0
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][:1] in "xX" and MOS.match(words[5]):
            name, d, g, s, b, model = words[:6]
            params = _params(words[6:])
            mult = _value(params.pop("m", "1"))
            if mult != int(mult) or mult < 1:
                raise NetlistError(f"{name}: m must be a whole number")
            read += 1
            for key in JUNCTION:
                params.setdefault(key, "0")
            rest = tuple((k, v) for k, v in params.items() if k not in JUNCTION)
            key = (model.lower(), g, b, frozenset((d, s)), rest)
            flip = key in groups and groups[key]["d"] != d
            junction = {k: _value(params[k]) for k in JUNCTION}
            if flip:      # this finger's drain is the merged instance's source
                junction = {"ad": junction["as"], "as": junction["ad"],
                            "pd": junction["ps"], "ps": junction["pd"]}
            if key not in groups:
                groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                               "rest": rest, "m": 0, "sum": dict.fromkeys(JUNCTION, 0.0)}
                slots.append(key)
            grp = groups[key]
            grp["m"] += int(mult)
            for k in JUNCTION:
                grp["sum"][k] += junction[k] * mult
        else:
            slots.append(line)
    out = []
    for slot in slots:
        if isinstance(slot, str):
            out.append(slot)
            continue
        grp = groups[slot]
        mean = " ".join(f"{k}={grp['sum'][k] / grp['m']:.6g}" for k in JUNCTION)
        rest = " ".join(f"{k}={v}" for k, v in grp["rest"])
        out.append(f"{grp['name']} {grp['d']} {grp['g']} {grp['s']} {grp['b']} {grp['model']} "
                   f"{mean} {rest} m={grp['m']}".replace("  ", " "))
    return "\n".join(out) + "\n", read, len(groups)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m flagic.fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    src, dst = args
    try:
        with open(src) as f:
            text = f.read()
        merged, read, written = merge(text)
    except (OSError, NetlistError) as e:
        print(f"fingers: {src}: {e}", file=sys.stderr)
        return 1
    if read == 0:
        print(f"fingers: {src}: no MOS instance", file=sys.stderr)
        return 1
    with open(dst, "w") as f:
        f.write(f"* {dst}: {src} with its parallel fingers merged (python3 -m flagic.fingers); "
                f"{read} MOS instances as {written}\n")
        f.write(merged)
    print(f"fingers: {src}: {read} MOS instances as {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
