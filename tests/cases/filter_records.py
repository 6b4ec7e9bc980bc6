"""Generator of the whole-filter test records of known answer: ngspice raw files written at test
time (ASCII or binary, through make_records.write_raw), each with v(vout) and v(vin).

The filter is an ideal continuous-time biquad H(s) = N(s) / D(s), D(s) = s^2 + (w0/Q) s + w0^2,
with poles p, p* = -sigma +- j omega_d. Its responses are written in closed form, by residues:

    step of size V at t_step:   y = V N(0)/D(0) + 2 Re[V N(p) / (p (p - p*)) e^(p tau)]
    sine A sin(w tau) from tau = 0:
                                y = A |H(jw)| sin(w tau + arg H(jw))
                                    + 2 Re[N(p) A w / ((p - p*)(p^2 + w^2)) e^(p tau)]

(tau = t - t_on, zero before). Numerators of each mode at gain K: band-pass K (w0/Q) s (gain K
at f0), low-pass K w0^2, high-pass K s^2, notch s^2 + a s + b, whose response at f0 is
|H(j w0)| = Q |b/w0^2 - 1 + j a/w0| (`notch_numerator` plants a depth). The time grids are
uneven (make_records.time_grid), each record on its own seed, as a simulator's. Run as a script
it writes one set of records into a folder: python3 filter_records.py OUTDIR.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

import make_records as mk

VCM = mk.VCM
F0 = 19.95e3            # the first circuit's poles (review-first-circuit.md)
Q = 3.994
FCLK = 1e6


def poles(f0: float = F0, q: float = Q) -> complex:
    w0 = 2 * math.pi * f0
    return complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))


def den(f0: float = F0, q: float = Q) -> np.ndarray:
    w0 = 2 * math.pi * f0
    return np.array([1.0, w0 / q, w0 * w0])


def numerator(mode: str, gain: float = 1.0, f0: float = F0, q: float = Q) -> np.ndarray:
    w0 = 2 * math.pi * f0
    return {"bp": [0.0, gain * w0 / q, 0.0], "lp": [0.0, 0.0, gain * w0 * w0],
            "hp": [gain, 0.0, 0.0], "notch": [1.0, 0.0, w0 * w0]}[mode]


def notch_numerator(depth_db: float, angle_deg: float = 0.0, f0: float = F0,
                    q: float = Q) -> np.ndarray:
    """s^2 + a s + b with |H(j w0)| = 10^(depth_db/20): b/w0^2 - 1 = e cos(angle),
    a/w0 = e sin(angle), e = |H(j w0)| / Q."""
    w0 = 2 * math.pi * f0
    e = 10 ** (depth_db / 20) / q
    ang = math.radians(angle_deg)
    return np.array([1.0, w0 * e * math.sin(ang), w0 * w0 * (1 + e * math.cos(ang))])


def response(num, s: complex, f0: float = F0, q: float = Q) -> complex:
    return np.polyval(num, s) / np.polyval(den(f0, q), s)


def step_response(t, num, vstep: float, t_step: float, f0: float = F0, q: float = Q):
    p = poles(f0, q)
    tau = t - t_step
    n_p = np.polyval(num, p)
    r = vstep * n_p / (p * (p - p.conjugate()))
    y = vstep * num[2] / den(f0, q)[2] + 2 * np.real(r * np.exp(p * np.maximum(tau, 0)))
    return np.where(tau > 0, y, 0.0)


def sine_response(t, num, amp: float, f: float, t_on: float = 0.0, f0: float = F0,
                  q: float = Q):
    p = poles(f0, q)
    w = 2 * math.pi * f
    tau = np.maximum(t - t_on, 0)
    h = response(num, 1j * w, f0, q)
    forced = amp * abs(h) * np.sin(w * tau + np.angle(h))
    r = np.polyval(num, p) * amp * w / ((p - p.conjugate()) * (p * p + w * w))
    return np.where(t > t_on, forced + 2 * np.real(r * np.exp(p * tau)), 0.0)


def startup(t, amp: float = 5e-3, phase: float = 0.7, offset: float = 1e-3, f0: float = F0,
            q: float = Q):
    """The filter's own start-up from its initial condition: a ringing at the poles and the
    offset it settles to, from t = 0 (a pole pair and a constant, as a biquad's transient)."""
    p = poles(f0, q)
    decay = np.exp(p.real * t)
    return offset * (1 - decay * np.cos(p.imag * t)) + amp * decay * np.sin(p.imag * t + phase)


def vin_step(t, vstep: float, t_step: float, edge: float = 2e-9, kick: float = 4e-3):
    """VIN at the pin: a step with a 2 ns edge, and a kick at every clock edge from the switched
    capacitors (decaying in 5 ns, settled long before the end of each phase)."""
    v = VCM + vstep * np.clip((t - t_step) / edge, 0, 1)
    since_edge = np.mod(t * 2 * FCLK, 1.0) / (2 * FCLK)
    return v + kick * np.exp(-since_edge / 5e-9)


def write(path, t, vout, vin, binary: bool = True) -> Path:
    return mk.write_raw(path, t, {"v(vout)": vout, "v(vin)": vin}, binary)


# --- the benches' records -------------------------------------------------------------------

def step_record(path, mode: str = "bp", gain: float = 2.0, vstep: float = 0.1,
                t_step: float = 5e-6, t_end: float = 85e-6, num=None, start=None,
                seed: int = 1, binary: bool = True, with_vin: bool = True) -> Path:
    """A step on VIN at t_step in one mode (num overrides the mode's numerator), on top of the
    start-up (none when start is None)."""
    t = mk.time_grid(t_end, seed=seed)
    n = numerator(mode, gain) if num is None else num
    y = VCM + step_response(t, n, vstep, t_step) + (0 if start is None else start(t))
    if with_vin:
        return write(path, t, y, vin_step(t, vstep, t_step), binary)
    return mk.write_raw(path, t, {"v(vout)": y}, binary)


def psr_records(folder, amp: float = 0.02, avdd_num=None, t_end: float = 100e-6,
                step_end: float = 85e-6, amps2=None, binary: bool = True) -> dict[str, Path]:
    """psrr_step, psrr_ripple, psrr_quiet (and psrr_ripple2 at amps2 when given): band-pass of
    gain 2 at f0, a 0.1 V step at 5 us; AVDD reaches VOUT through avdd_num / D(s)."""
    folder = Path(folder)
    n_a = AVDD_NUM if avdd_num is None else avdd_num
    out = {}
    t = mk.time_grid(step_end, seed=11)
    out["step"] = write(folder / "psrr_step.raw", t,
                        VCM + startup(t) + step_response(t, numerator("bp", 2.0), 0.1, 5e-6),
                        vin_step(t, 0.1, 5e-6), binary)
    t = mk.time_grid(t_end, seed=12)
    out["quiet"] = write(folder / "psrr_quiet.raw", t, VCM + startup(t), vin_step(t, 0, 5e-6),
                         binary)
    t = mk.time_grid(t_end, seed=13)
    out["ripple"] = write(folder / "psrr_ripple.raw", t,
                          VCM + startup(t) + sine_response(t, n_a, amp, 20e3),
                          vin_step(t, 0, 5e-6), binary)
    if amps2 is not None:
        t = mk.time_grid(t_end, seed=14)
        out["ripple2"] = write(folder / "psrr_ripple2.raw", t,
                               VCM + startup(t) + sine_response(t, n_a, amps2, 20e3),
                               vin_step(t, 0, 5e-6), binary)
    return out


# AVDD's path to VOUT: |H(j 2 pi 20 kHz)| = AVDD_GAIN (about -40 dB), a zero and its own phase
AVDD_NUM_SHAPE = np.array([0.3, -0.2 * 2 * math.pi * F0, 0.5 * (2 * math.pi * F0) ** 2])
AVDD_GAIN = 0.0125
AVDD_NUM = AVDD_NUM_SHAPE * AVDD_GAIN / abs(response(AVDD_NUM_SHAPE, 2j * math.pi * 20e3))


def thd_record(path, h2_dbc: float | None = None, h3_dbc: float | None = None,
               amp: float = 0.25, t_end: float = 150e-6, binary: bool = True) -> Path:
    """The thd bench's record: the ideal band-pass (gain 2 at f0) driven from rest by amp at
    20 kHz switched on at t = 0; planted harmonics are steady sines of the given level against
    the fundamental's steady amplitude."""
    t = mk.time_grid(t_end, seed=21)
    n = numerator("bp", 2.0)
    y = sine_response(t, n, amp, 20e3)
    a1 = amp * abs(response(n, 2j * math.pi * 20e3))
    for k, level in ((2, h2_dbc), (3, h3_dbc)):
        if level is not None:
            y = y + a1 * 10 ** (level / 20) * np.sin(2 * math.pi * k * 20e3 * t + 0.4 * k)
    return write(path, t, VCM + y, VCM + amp * np.sin(2 * math.pi * 20e3 * t), binary)


def pattern_record(path, hc_early: float = 0.0, hc_late: float = 0.0, c2: float = 0.0,
                   t_step: float = 5e-6, t_end: float = 85e-6, early_from: float = 0.0,
                   binary: bool = True) -> Path:
    """A band-pass step record with planted patterns (V): hc_early from early_from to the step
    and hc_late after it reverse every half clock (+ in phase 1, - in phase 2); c2 reverses
    every clock."""
    t = mk.time_grid(t_end, seed=31)
    y = VCM + step_response(t, numerator("bp", 2.0), 0.1, t_step)
    phase1 = np.mod(t * FCLK, 1.0) < 0.5
    level = np.where(t < t_step, np.where(t >= early_from, hc_early, 0.0), hc_late)
    hc = level * np.where(phase1, 1.0, -1.0)
    odd = np.mod(np.floor(t * FCLK), 2) == 1
    y = y + hc + c2 * np.where(odd, -1.0, 1.0)
    return write(path, t, y, vin_step(t, 0.1, t_step), binary)


def modes_records(folder, notch_db: float = -40.0, notch_angle: float = 0.0,
                  t_end: float = 45e-6, t_step: float = 5e-6, start=None,
                  binary: bool = True) -> list[Path]:
    """modes_0..3: band-pass (gain 2), low-pass, high-pass, notch of the given depth at f0, each
    a 0.1 V step at t_step, 45 us, on top of `start` (none when None)."""
    folder = Path(folder)
    nums = [numerator("bp", 2.0), numerator("lp"), numerator("hp"),
            notch_numerator(notch_db, notch_angle)]
    return [step_record(folder / f"modes_{i}.raw", num=n, t_step=t_step, t_end=t_end,
                        start=start, seed=41 + i, binary=binary) for i, n in enumerate(nums)]


def quiet_record(path, t_end: float = 45e-6, start=startup, seed: int = 51,
                 binary: bool = True) -> Path:
    t = mk.time_grid(t_end, seed=seed)
    return write(path, t, VCM + start(t), vin_step(t, 0, 5e-6), binary)


def dt_step_record(path, num, vstep: float = 0.1, k_step: int = 5, periods: int = 45,
                   phase2_offset: float = 0.02, binary: bool = True) -> tuple[Path, float]:
    """A switched-capacitor record: the bilinear map of num / D(s) at FCLK, its step response
    y[n] to a step at clock k_step held through each clock (phase 2 off by phase2_offset), with
    1 ns edges; and the discrete-time truth |H(exp(j theta0))|, theta0 = |s| / FCLK for the
    discrete poles' s = FCLK ln z (the f0 that flagic ring reports)."""
    from scipy import signal
    bz, az = signal.bilinear(num, den(), FCLK)
    u = np.where(np.arange(periods) >= k_step, vstep, 0.0)
    y = signal.lfilter(bz, az, u)
    t, x, v = [0.0], [VCM], [VCM]
    for k in range(periods):
        for frac, level in ((0.0, y[k]), (0.5, y[k] + phase2_offset)):
            t0 = (k + frac) / FCLK
            t += [t0 + 1e-9, t0 + 0.5 / FCLK]
            x += [VCM + level] * 2
            v += [VCM + u[k]] * 2
    z = np.roots(az)
    z = z[np.argmax(z.imag)]
    theta0 = abs(np.log(z))
    h = np.polyval(bz, np.exp(1j * theta0)) / np.polyval(az, np.exp(1j * theta0))
    return write(path, np.array(t), np.array(x), np.array(v), binary), float(abs(h))


def main(outdir: str) -> None:
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    psr_records(out, amps2=0.04)
    thd_record(out / "thd.raw")
    pattern_record(out / "typical.raw", hc_early=0.3e-3, hc_late=1.2e-3)
    modes_records(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
