"""SPICE text as the project reads it: numbers, continuation lines, subcircuits and their ports.

A SPICE number is a decimal number with an optional exponent, then an optional scale factor,
then optional letters that SPICE ignores (a unit):

    t 1e12   g 1e9   meg 1e6   k 1e3   mil 25.4e-6   m 1e-3   u 1e-6   n 1e-9   p 1e-12
    f 1e-15   a 1e-18

matched without case, the longest first (meg and mil before m): 5.7u, 5.7um and 5.7e-6 are the
same number, 1m is a thousandth, 1meg a million, 10v is 10. Anything else (a parameter
expression, a digit after the letters, a second decimal point) is no number and is refused.
"""

from __future__ import annotations

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


class SpiceValueError(ValueError):
    """Text that is not a SPICE number: the message quotes it."""


def value(text: str) -> float:
    """The number that a SPICE value means (see the module)."""
    m = _NUMBER.fullmatch(text.strip().lower())
    if not m:
        raise SpiceValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def logical_lines(text: str) -> list[str]:
    """The lines of a netlist with '+' continuations joined onto the line before."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(text: str) -> dict[str, list[str]]:
    """Each subcircuit of a netlist and its ports in the order of its .subckt line (parameters,
    the words with '=', left out). A subcircuit defined twice is refused."""
    ports: dict[str, list[str]] = {}
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise ValueError(f"a .subckt line without a name: {line!r}")
        name = words[1]
        if name in ports:
            raise ValueError(f"subcircuit {name} is defined twice")
        ports[name] = [w for w in words[2:] if "=" not in w]
    return ports
