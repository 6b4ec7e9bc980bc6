#!/usr/bin/env python3
"""make model: the real-number model (model/flagic_model.sv, its tt defaults) over every F code,
trim code and response, and the datasheet's model curves.

  doc/model_responses.png   magnitude and phase of band-pass, low-pass, high-pass and notch at
                            F = 7, Q code 16 (the model's step responses, flagic.response)
  doc/model_f0_codes.png    f0 against the F code (band-pass, Q code 16; flagic ring's fit), beside
                            the ideal 2.5 kHz (F + 1), and its error
  doc/model_q_trim.png      Q against the trim code at F = 7 (the same fit), and 1/Q, linear in
                            the code

It prints the figures it plots as `name = number` (every one from the model). The runs and the
compiled model go to build/model/. Needs Icarus (iverilog, vvp) and, for the plots, matplotlib;
without matplotlib it prints the figures and says so.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from flagic.rawfile import read_record  # noqa: E402
from flagic.response import from_record  # noqa: E402
from flagic.ring import fit_record  # noqa: E402
from flagic.step import find_step, fit_start  # noqa: E402

OUT = ROOT / "build" / "model"
DOC = ROOT / "doc"
FS = 1e6
TSTEP_US = 5.0
MODES = {0: "band-pass", 1: "low-pass", 2: "high-pass", 3: "notch"}


def compile_model():
    OUT.mkdir(parents=True, exist_ok=True)
    vvp = OUT / "flagic_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/flagic_model.sv"),
                    str(ROOT / "model/flagic_model_run.sv")], check=True)
    return vvp


def run(vvp, mode, f, q, tstop_us):
    raw = OUT / f"m{mode}_f{f}_q{q}.raw"
    subprocess.run(["vvp", "-n", str(vvp), f"+raw={raw}", f"+mode={mode}", f"+f={f}", f"+q={q}",
                    "+vstep=0.1", f"+tstep_ns={TSTEP_US * 1e3:g}", f"+tstop_ns={tstop_us * 1e3:g}"],
                   check=True, capture_output=True)
    return read_record(str(raw))


def ring(rec):
    """f0 and Q by the transistors' fit: from the fit's start after the step in v(vin)
    (flagic.step)."""
    r = fit_record(rec.t, rec.x, FS, start=fit_start(find_step(rec.t, rec.x, FS, rec.vin), FS))
    return r.f0_hz, r.q


def main():
    vvp = compile_model()
    freqs = np.logspace(np.log10(200), np.log10(500e3), 400)

    records = {mode: run(vvp, mode, 7, 16, 3000) for mode in MODES}
    responses = {m: from_record(r.t, r.x, r.vin, FS, freqs) for m, r in records.items()}
    codes = list(range(8))
    f0s = []
    for f in codes:
        f0, _ = ring(run(vvp, 0, f, 16, TSTEP_US + 40 * 8 / (f + 1)))
        f0s.append(f0)
    trims = list(range(32))
    qs = [ring(run(vvp, 0, 7, q, 45))[1] for q in trims]

    f0_7 = f0s[7]
    at_f0 = {m: from_record(r.t, r.x, r.vin, FS, np.array([f0_7, 250e3, 1.0]))
             for m, r in records.items()}
    print(f"model_bp_gain_at_f0_db = {20 * np.log10(abs(at_f0[0].h[0])):.4g}")
    print(f"model_lp_dc_gain = {abs(at_f0[1].h[2]):.5g}")
    print(f"model_hp_gain_at_fclk4_db = {20 * np.log10(abs(at_f0[2].h[1])):.4g}")
    print(f"model_notch_depth_db = {20 * np.log10(max(abs(at_f0[3].h[0]), 1e-12)):.4g}")
    for f, f0 in zip(codes, f0s):
        ideal = 2500 * (f + 1)
        print(f"model_f0_hz_F{f} = {f0:.6g}")
        print(f"model_f0_error_pct_F{f} = {100 * (f0 - ideal) / ideal:.4g}")
    for q, qq in zip(trims, qs):
        print(f"model_q_code{q} = {qq:.5g}")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("make model: matplotlib is not installed: figures printed, no plots drawn")
        return

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for mode, name in MODES.items():
        r = responses[mode]
        ax1.semilogx(r.freq_hz, r.magnitude_db, label=name)
        ax2.semilogx(r.freq_hz, r.phase_deg, label=name)
    ax1.set_ylim(-60, 10)
    ax1.set_ylabel("VOUT / VIN, dB")
    ax2.set_ylabel("phase, deg")
    ax2.set_xlabel("frequency, Hz")
    ax1.legend(fontsize=8)
    for ax in (ax1, ax2):
        ax.grid(True, which="both", alpha=0.3)
    ax1.set_title("flagic model (tt): the four responses, F = 7, Q code 16", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "model_responses.png", dpi=80)
    plt.close(fig)

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    ideal = [2500 * (f + 1) for f in codes]
    ax1.plot(codes, np.array(f0s) / 1e3, "o-", label="model")
    ax1.plot(codes, np.array(ideal) / 1e3, "k--", lw=0.8, label="2.5 kHz x (F + 1)")
    ax1.set_ylabel("f0, kHz")
    ax1.legend(fontsize=8)
    ax2.plot(codes, [100 * (a - b) / b for a, b in zip(f0s, ideal)], "o-")
    ax2.axhspan(-3, 3, color="g", alpha=0.1)
    ax2.set_ylabel("f0 error, %")
    ax2.set_xlabel("F code")
    for ax in (ax1, ax2):
        ax.grid(True, alpha=0.3)
    ax1.set_title("flagic model (tt): f0 against the F code, band-pass, Q code 16", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "model_f0_codes.png", dpi=80)
    plt.close(fig)

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    ax1.plot(trims, qs, "o-", ms=3)
    ax1.axhline(4.0, color="k", ls="--", lw=0.8)
    ax1.set_ylabel("Q")
    ax2.plot(trims, 1 / np.array(qs), "o-", ms=3)
    ax2.set_ylabel("1/Q")
    ax2.set_xlabel("Q trim code")
    for ax in (ax1, ax2):
        ax.grid(True, alpha=0.3)
    ax1.set_title("flagic model (tt): Q against the trim code, F = 7", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "model_q_trim.png", dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    main()
