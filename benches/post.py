#!/usr/bin/env python3
"""Post-processing of flagic's whole-filter records: prints `name = number` figures.

    post.py alternation FILE     the patterns at the half clock and at fclk/2 (design review R1,
                                 second review case 1)
    post.py psr VIN AVDD         band-pass gain at f0 from VIN, 20 kHz gain from AVDD, psr_db
    post.py thd FILE             harmonics 2 to 5 against the fundamental at 20 kHz
    post.py modes F0 F1 F2 F3    each mode's poles, gains at DC and at the step's edge, patterns

Raw files are named relative to $SIGNOFF_DIR when it is set. The clock rises at t = 0 and phase 1
runs while it is high, so the end of phase 1 is at k/fclk + 0.45/fclk and the end of phase 2 at
k/fclk + 0.95/fclk.

The half-clock pattern: VOUT sampled at the end of every half clock, h[k], filtered by the
binomial kernel (-1 4 -6 4 -1)/16, which passes a pattern that reverses every half clock with
gain 1 and a 20 kHz signal with a gain of about 2e-6; the figure is the largest |filtered|
value in a window, in mV. The fclk/2 pattern is the same on the once-a-clock samples.
"""
import math
import os
import sys

import numpy as np

from flagic.rawfile import read_vector
from flagic.ring import fit_record

FCLK = 1e6
TSTEP = 5e-6            # the benches' input step
VSTEP = 0.1
KERNEL = np.array([-1, 4, -6, 4, -1]) / 16.0


def load(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return read_vector(os.path.join(folder, name), "v(vout)")


def at(t, x, times):
    return np.interp(times, t, x)


def pattern_mv(t, x, t1, t2, per_clock):
    """The largest pattern amplitude between t1 and t2 (mV): per_clock 2 for the half clock."""
    k = np.arange(math.ceil(t1 * FCLK * per_clock), math.floor(t2 * FCLK * per_clock))
    if per_clock == 2:
        times = (k // 2) / FCLK + np.where(k % 2 == 0, 0.45, 0.95) / FCLK   # ends of P1, P2
    else:
        times = k / FCLK + 0.45 / FCLK
    h = at(t, x, times)
    if len(h) < len(KERNEL):
        sys.exit(f"post: the window {t1:g} to {t2:g} s holds too few samples")
    return 1e3 * float(np.max(np.abs(np.convolve(h, KERNEL, mode="valid"))))


def print_patterns(t, x, suffix=""):
    """The half-clock pattern early (after the start, before the step: six or seven half-clock
    samples) and late (the record's last 20 us); the fclk/2 pattern late only, since the few
    once-a-clock samples before the step are too few for the kernel."""
    early = (1.5e-6, TSTEP - 0.2e-6)
    late = (t[-1] - 20e-6, t[-1] - 1e-6)
    hc_early = pattern_mv(t, x, *early, per_clock=2)
    hc_late = pattern_mv(t, x, *late, per_clock=2)
    c2_late = pattern_mv(t, x, *late, per_clock=1)
    print(f"alt_hc_mv{suffix} = {hc_late:.4g}")
    print(f"alt_hc_early_mv{suffix} = {hc_early:.4g}")
    print(f"alt_c2_mv{suffix} = {c2_late:.4g}")
    print(f"alt_hc_growth{suffix} = {hc_late / max(hc_early, 1e-6):.4g}")


def tone(t, x, f, t1, t2):
    """Amplitude of the f component of x over [t1, t2] (a whole number of periods of f)."""
    n = 4096
    times = t1 + (t2 - t1) * np.arange(n) / n
    y = at(t, x, times)
    y = y - y.mean()
    return 2 * abs(np.sum(y * np.exp(-2j * math.pi * f * times))) / n


def clock_samples(t, x, t1):
    """VOUT at the end of phase 1 of every clock from t1 to the record's end."""
    tk = np.arange(math.ceil(t1 * FCLK), math.floor(t[-1] * FCLK)) / FCLK + 0.45 / FCLK
    return tk, at(t, x, tk)


def damped_fit(tk, xk, sigma, wd, t_origin, forced=None):
    """Least squares on [cos wt, sin wt (forced, optional), damped pair, constant]."""
    tau = tk - t_origin
    decay = np.exp(-sigma * tau)
    cols = [decay * np.cos(wd * tau), decay * np.sin(wd * tau), np.ones_like(tk)]
    if forced:
        cols = [np.cos(forced * tk), np.sin(forced * tk)] + cols
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, xk, rcond=None)
    return coef, float(np.sqrt(np.mean((a @ coef - xk) ** 2)))


def psr(vin_raw, avdd_raw, f=20e3, avdd_amp=0.02):
    t, x = load(vin_raw)
    ring = fit_record(t, x, FCLK, start=TSTEP + 0.5e-6)
    sigma, wd = ring.sigma, ring.omega_d
    tk, xk = clock_samples(t, x, TSTEP + 0.5e-6)
    coef, _ = damped_fit(tk, xk, sigma, wd, TSTEP)
    g_vin = math.hypot(coef[0], coef[1]) * wd / (2 * sigma * VSTEP)
    t, x = load(avdd_raw)
    tk, xk = clock_samples(t, x, 1e-6)
    coef, misfit = damped_fit(tk, xk, sigma, wd, 0.0, forced=2 * math.pi * f)
    g_avdd = math.hypot(coef[0], coef[1]) / avdd_amp
    print(f"gain_vin_db = {20 * math.log10(g_vin):.4g}")
    print(f"gain_avdd_db = {20 * math.log10(g_avdd):.4g}")
    print(f"psr_db = {20 * math.log10(g_vin / g_avdd):.4g}")
    print(f"psr_fit_misfit_uv = {1e6 * misfit:.3g}")


def thd(raw, f=20e3, q=4.0):
    t, x = load(raw)
    w = 2 * math.pi * f
    tk, xk = clock_samples(t, x, 1e-6)
    coef, _ = damped_fit(tk, xk, w / (2 * q), w * math.sqrt(1 - 1 / (4 * q * q)), 0.0, forced=w)
    a1 = math.hypot(coef[0], coef[1])
    t1, t2 = t[-1] - 100e-6, t[-1]
    harmonics = [tone(t, x, k * f, t1, t2) for k in range(2, 6)]
    print(f"fundamental_mv = {1e3 * a1:.4g}")
    print(f"thd_dbc = {20 * math.log10(math.sqrt(sum(a * a for a in harmonics)) / a1):.4g}")


def modes(*raws):
    names = ("bp", "lp", "hp", "notch")
    for name, raw in zip(names, raws):
        t, x = load(raw)
        ring = fit_record(t, x, FCLK, start=TSTEP + 0.5e-6)
        before = float(np.mean(at(t, x, np.arange(2, 5) * 1e-6 + 0.45e-6)))
        edge = float(at(t, x, [TSTEP + 1.45e-6])[0])
        print(f"f0_hz_{name} = {ring.f0_hz:.6g}")
        print(f"q_{name} = {ring.q:.5g}")
        print(f"dc_gain_{name} = {(ring.offset - before) / VSTEP:.4g}")
        print(f"edge_gain_{name} = {(edge - before) / VSTEP:.4g}")
        print_patterns(t, x, f"_{name}")


def main(argv):
    if not argv:
        sys.exit(__doc__)
    command, files = argv[0], argv[1:]
    if command == "alternation":
        print_patterns(*load(files[0]))
    elif command == "psr":
        psr(*files)
    elif command == "thd":
        thd(*files)
    elif command == "modes":
        modes(*files)
    else:
        sys.exit(f"post: unknown command {command}")


if __name__ == "__main__":
    main(sys.argv[1:])
