"""Q trim: 1/Q is linear in the code, so two records at two codes give the code for a target Q.

    1/Q(m) = g0 + g1 m,   g1 = (1/Q_b - 1/Q_a) / (m_b - m_a),   g0 = 1/Q_a - g1 m_a
    m*     = (1/Q_target - g0) / g1,   code = m* rounded to the nearest integer, in 0..31
    Q_predicted = 1 / (g0 + g1 code)

The two records are ordered by code first, so the result does not depend on their order.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

CODE_MIN, CODE_MAX = 0, 31


class TrimError(Exception):
    """Codes or a target that give no code: the message names why."""


@dataclass
class Trim:
    code: int             # the code to program
    q_predicted: float    # Q at that code, from the line
    code_exact: float     # m*, before rounding
    g0: float             # 1/Q at code 0
    g1: float             # d(1/Q)/d(code)


def check(codes: tuple[int, int], target: float) -> None:
    """Two different codes inside 0..31 and a positive target, before any record is read."""
    for code in codes:
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    if codes[0] == codes[1]:
        raise TrimError(f"equal codes ({codes[0]} and {codes[1]}): 1/Q needs two codes")
    if not target > 0:
        raise TrimError(f"the target Q must be positive (got {target:g})")


def solve(codes: tuple[int, int], qs: tuple[float, float], target: float) -> Trim:
    check(codes, target)
    (ma, qa), (mb, qb) = sorted(zip(codes, qs))
    g1 = (1 / qb - 1 / qa) / (mb - ma)
    g0 = 1 / qa - g1 * ma
    if g1 == 0:
        raise TrimError(f"1/Q does not change between codes {ma} and {mb} (Q = {qa:.5g})")
    exact = (1 / target - g0) / g1
    code = math.floor(exact + 0.5)
    if not CODE_MIN <= code <= CODE_MAX:
        near = min(max(code, CODE_MIN), CODE_MAX)
        inv = g0 + g1 * near
        q_near = f"Q = {1 / inv:.5g}" if inv > 0 else "no positive Q"
        raise TrimError(f"target Q = {target:g} is out of reach: it needs code {exact:.3g}, "
                        f"outside {CODE_MIN}..{CODE_MAX}; the nearest code {near} gives {q_near}")
    inv = g0 + g1 * code
    if not inv > 0:
        raise TrimError(f"code {code} gives no positive Q (1/Q = {inv:.4g})")
    return Trim(code=code, q_predicted=1 / inv, code_exact=exact, g0=g0, g1=g1)
