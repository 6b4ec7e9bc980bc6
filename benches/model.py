#!/usr/bin/env python3
"""flagic model bench (a command bench of signoff, run once a corner): the real-number model
(model/flagic_model.sv) against the transistors, band-pass, F = 7, Q code 16, a 100 mV step.

The model's parameters come from this corner, each from a block run or the simulated netlist:
  - op-amp (model/opamp.inc, one flagic_opamp with its bias): A0 and GBW open loop into 10 pF,
    and the input capacitance of an input at a virtual short (a follower's INP);
  - FBR (model/fbr.inc, one flagic_fbr and one flagic_fbrh on the real clock generator): each
    FBR's effective conductance at F = 7 over 4 fclk (F + 1) C_Ru, C_Ru from the kit's unit at
    this corner (measured in the same run), and the node capacitance at A and B with the switches
    open;
  - the netlist that is simulated ($SIGNOFF_NETLIST): CA, CB, CD, CE and the fixed parts of CXA
    and CXB in units, the off Q bits' bottom-plate estimate (flagic_caps), each drawn FBR's
    extracted A-B coupling; cells/flagic.spice: the wire estimates at n3, n4, n5.
The model runs in Icarus (model/flagic_model_run.sv) and writes model.raw, an ngspice raw file
that `flagic ring` fits as it fits the transistors' record; the transistor record is the ringing
record of the psrr bench's band-pass step at this corner (benches/ringing.inc, 45 us: one record
for both benches, benches/records.py).

Prints, as `name = number`. From the model (its name starts with model_): model_f0_hz, model_q,
model_settle_residual (the largest element of the op-amps' half-clock residual matrix),
model_beta_a1, model_beta_a2 (each op-amp's own feedback factor in the GIC), and the parameters
it was given: model_a0_db, model_gbw_hz, model_cin_ff, model_cu_ff, model_kg_f7, model_kgh_f7
(full and half FBR's conductance factor), model_cfa_ff, model_cfb_ff, model_cha_ff, model_chb_ff
(FBR ends' node capacitance), model_cfab_ff, model_chab_ff. From the transistors: f0_hz, q.
Their agreement: f0_error_pct = 100 |model_f0_hz - f0_hz| / f0_hz (row model_f0), q_error_pct.

With --codes 0 3 7 (make codes): the same at each F code (records at most --jobs side by side), the FBR factor measured at each code
and each record long enough for its fit (5 us + 30 us x 8 / (F + 1)): f0_hz_F<c>, q_F<c> (the
transistors), model_f0_hz_F<c>, model_q_F<c>, f0_error_pct_F<c>.

Exits non-zero when a simulation or a fit fails.
"""
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import HEADER, NETLIST, RINGING, ROOT, RUN, figures, record, simulate  # noqa: E402

sys.path.insert(0, str(ROOT))
from flagic.spice import logical_lines, value  # noqa: E402

FCLK = 1e6
FIT = ("--fs", "1e6")
BANDPASS = {"mode": 0, "qcode": 16}
TSTEP_US = 5.0


def tstop_us(code):
    """Record length at code F: 35 us at F = 7 (benches/ringing_fit.inc), the same share of a
    period at the lower codes."""
    return TSTEP_US + 30.0 * 8 / (code + 1)


# ---- SPICE text ----
def subckt(text, name):
    """The element lines of subcircuit `name` (continuations joined), or exit."""
    lines = logical_lines(text)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return body
        if inside and not line.startswith("*"):
            body.append(words)
    sys.exit(f"model: no subcircuit {name} in the netlist")


def params_of(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def units(body, inst):
    """Units of a cap_cmim element of flagic_caps: m of a 5.7 x 5.7 um instance."""
    for words in body:
        if words[0].upper() == inst:
            p = params_of(words)
            if value(p.get("w", "0")) != 5.7e-6 or value(p.get("l", "0")) != 5.7e-6:
                sys.exit(f"model: {inst} is not made of 5.7 x 5.7 um units")
            return float(p.get("m", "1"))
    sys.exit(f"model: no {inst} in flagic_caps")


def element_c(body, inst):
    for words in body:
        if words[0].upper() == inst:
            return value(params_of(words)["c"])
    sys.exit(f"model: no {inst}")


def coupling(body, a="A", b="B"):
    """The capacitance between ports a and b of an extracted cell (0 in a schematic)."""
    total = 0.0
    for words in body:
        if words[0][0] in "Cc" and len(words) >= 4 and {words[1], words[2]} == {a, b}:
            total += value(words[3])
    return total


def netlist_parameters():
    text = Path(NETLIST).read_text()
    caps = subckt(text, "flagic_caps")
    top = subckt((ROOT / "cells/flagic.spice").read_text(), "flagic_core")
    bit = units(caps, "XCXA0")
    return {
        "CA_U": units(caps, "XCA"), "CB_U": units(caps, "XCB"),
        "CD_U": units(caps, "XCD"), "CE_U": units(caps, "XCE"),
        "CXF_U": units(caps, "XCXAF"), "CXBF_U": units(caps, "XCXBF"),
        "CQOFF": element_c(caps, "XCPCXA0") / bit,
        "CFAB": coupling(subckt(text, "flagic_fbr")),
        "CHAB": coupling(subckt(text, "flagic_fbrh")),
        "CW3": element_c(top, "XWN3"), "CW4": element_c(top, "XWN4"),
        "CW5": element_c(top, "XWN5"),
    }


# ---- block runs ----
def deck(title, include, control):
    return f"""{title}
{HEADER}
.include {NETLIST}
.include {ROOT}/{include}
{control}
.end
"""


def numbers(log):
    """`name = number` lines of an ngspice log (meas, print, echo)."""
    return {k.lower(): float(v) for k, v in
            re.findall(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", log, flags=re.M)}


def opamp_run():
    log = simulate("model_opamp", deck("flagic model bench: op-amp A0, GBW, input capacitance",
                                       "model/opamp.inc", ""))
    got = numbers(log)
    for key in ("a0_db", "gbw_hz", "cin_ff"):
        if key not in got:
            sys.exit(f"model: the op-amp run printed no {key} (see {RUN}/model_opamp.log)")
    return got


FBR_CONTROL = """.control
let t4 = 4*$&fclk
foreach c {codes}
  alterparam fc = $c
  reset
  run
  meas tran q1 find v(qf) at=1.5u
  meas tran q2 find v(qf) at=4.5u
  meas tran q3 find v(qf) at=5.5u
  meas tran q4 find v(qf) at=8.5u
  meas tran h1 find v(qh) at=1.5u
  meas tran h2 find v(qh) at=4.5u
  meas tran h3 find v(qh) at=5.5u
  meas tran h4 find v(qh) at=8.5u
  meas tran qr0 find v(qr) at=0.1u
  meas tran qr1 find v(qr) at=1.0u
  let gf = abs((q2 - q1) - (q4 - q3))*1p/3u/(2*$&dv)
  let gh = abs((h2 - h1) - (h4 - h3))*1p/3u/(2*$&dv)
  let cu = (qr1 - qr0)*1p
  echo "g_full_$c = $&gf"
  echo "g_half_$c = $&gh"
  echo "cunit_$c = $&cu"
end
* node capacitance at 1 MHz, phase 2 held, A and B at VCM together, F = 0 and 7
alterparam va1 = $&vcm
alterparam va2 = $&vcm
setplot const
let ca = vector(2)
let cb = vector(2)
let cha = vector(2)
let chb = vector(2)
let j = 0
foreach c 0 7
  alterparam fc = $c
  reset
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let ca[j] = abs(imag(i(VMF)))/w
  let cb[j] = abs(imag(i(VBF)))/w
  let cha[j] = abs(imag(i(VMH)))/w
  let chb[j] = abs(imag(i(VBH)))/w
  let j = j + 1
end
let cfa = (ca[1] - (ca[1] - ca[0])*16/14)
let cfb = (cb[1] - (cb[1] - cb[0])*16/14)
let cha_open = (cha[1] - (cha[1] - cha[0])*16/14)
let chb_open = (chb[1] - (chb[1] - chb[0])*16/14)
echo "c_full_a = $&cfa"
echo "c_full_b = $&cfb"
echo "c_half_a = $&cha_open"
echo "c_half_b = $&chb_open"
.endc"""


def fbr_run(codes):
    text = deck("flagic model bench: FBR effective conductance, unit capacitor, node capacitance",
                "model/fbr.inc", FBR_CONTROL.format(codes=" ".join(map(str, codes))))
    got = numbers(simulate("model_fbr", text))
    need = [f"{k}_{c}" for c in codes for k in ("g_full", "g_half", "cunit")]
    need += ["c_full_a", "c_full_b", "c_half_a", "c_half_b"]
    for key in need:
        if key not in got:
            sys.exit(f"model: the FBR run printed no {key} (see {RUN}/model_fbr.log)")
    return got


# ---- the model ----
def compile_model(params):
    """The model and its Icarus top compiled with `params` (each a module parameter)."""
    vvp = RUN / "flagic_model.vvp"
    iverilog = shutil.which("iverilog")
    if not iverilog:
        sys.exit("model: iverilog is not on PATH")
    cmd = [iverilog, "-g2012", "-o", str(vvp)]
    cmd += [f"-Pflagic_model_run.{k}={v!r}" for k, v in params.items()]
    cmd += [str(ROOT / "model/flagic_model.sv"), str(ROOT / "model/flagic_model_run.sv")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"model: iverilog failed: {done.stderr.strip()}")
    return vvp


def model_run(vvp, code, name):
    """Run the compiled model at code F (band-pass, Q code 16, the step); its raw file and the
    figures it prints."""
    raw = RUN / f"{name}.raw"
    raw.unlink(missing_ok=True)
    done = subprocess.run([shutil.which("vvp") or "vvp", "-n", str(vvp), f"+raw={raw}",
                           f"+mode={BANDPASS['mode']}", f"+f={code}", f"+q={BANDPASS['qcode']}",
                           "+vstep=0.1", f"+tstep_ns={TSTEP_US * 1e3:g}",
                           f"+tstop_ns={tstop_us(code) * 1e3:g}"],
                          capture_output=True, text=True)
    if done.returncode or not raw.exists():
        sys.exit(f"model: the model's run failed: {done.stdout.strip()} {done.stderr.strip()}")
    return raw, numbers(done.stdout)


# Below F = 7 the plates of the bit groups that are off are reached only through off switches:
# nodesets at VCM for the record's DC point. At the whole-filter decks' reltol 3e-4 the F = 0
# and F = 3 records at tt stopped with 'timestep too small' at node avdd (40.6 and 59.0 us), so
# these records run at reltol 1e-4 (the setting of doc/design-notes.md, "Simulating the whole
# filter").
PLATES = "\n+ ".join(" ".join(f"v(xdut.xcore.xfbr{n}.{p}{g})={{vcm}}" for p in "tb"
                               for g in range(4)) for n in range(1, 6))


def transistors(code):
    """The transistors' ringing record at code F: a 100 mV step; at F = 7 the psrr bench's
    band-pass step record itself (the same parameters and transient, so one simulation)."""
    if code == 7:
        return record("model_ringing", {"vstep": 0.1}, RINGING)
    params = dict(BANDPASS, fcode=code)
    params["vstep"] = 0.1
    return record(f"model_ringing_f{code}", params,
                  f".nodeset {PLATES}\n.tran 20n {tstop_us(code):g}u 0 50n",
                  options=".options reltol=1e-4")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", type=int, nargs="+", default=None,
                        help="F codes to compare (make codes); default: F = 7 alone")
    parser.add_argument("--jobs", type=int, default=2,
                        help="transistor records side by side, at most (default 2)")
    args = parser.parse_args()
    codes = args.codes or [7]
    if any(not 0 <= c <= 7 for c in codes):
        sys.exit("model: F codes are 0 to 7")

    fixed = netlist_parameters()
    if fixed.pop("CXBF_U") != fixed["CXF_U"]:
        sys.exit("model: the fixed parts of CXA and CXB differ; the model takes them equal")

    # the transistor records (at most --jobs side by side) start first, the block runs (under a
    # minute) beside them
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(codes)))) as pool:
        records = pool.map(transistors, sorted(codes))
        opamp, fbr = opamp_run(), fbr_run(codes)
        raws = list(records)
    raws = [raws[sorted(codes).index(c)] for c in codes]

    cu = fbr[f"cunit_{codes[0]}"]
    params = dict(fixed)
    params.update({
        "CU": cu,
        "A0_1": 10 ** (opamp["a0_db"] / 20), "A0_2": 10 ** (opamp["a0_db"] / 20),
        "GBW_1": opamp["gbw_hz"], "GBW_2": opamp["gbw_hz"], "CIN": opamp["cin_ff"] * 1e-15,
        "CFA": fbr["c_full_a"], "CFB": fbr["c_full_b"],
        "CHA": fbr["c_half_a"], "CHB": fbr["c_half_b"],
    })
    for c in codes:
        params[f"KG{c}"] = fbr[f"g_full_{c}"] / (4 * FCLK * (c + 1) * 2 * cu)
        params[f"KGH{c}"] = fbr[f"g_half_{c}"] / (4 * FCLK * (c + 1) * cu)

    vvp = compile_model(params)
    results = {}
    for c, raw in zip(codes, raws):
        model_raw, settling = model_run(vvp, c, f"model_f{c}")
        mod = figures(["flagic", "ring", model_raw, *FIT])
        tr = figures(["flagic", "ring", raw, *FIT])
        results[c] = (float(mod["f0_hz"]), float(mod["q"]), float(tr["f0_hz"]), float(tr["q"]),
                      settling)

    print(f"model_a0_db = {opamp['a0_db']:.4g}")
    print(f"model_gbw_hz = {opamp['gbw_hz']:.5g}")
    print(f"model_cin_ff = {opamp['cin_ff']:.4g}")
    print(f"model_cu_ff = {cu * 1e15:.5g}")
    for key in ("CFA", "CFB", "CHA", "CHB", "CFAB", "CHAB"):
        print(f"model_{key.lower()}_ff = {params[key] * 1e15:.4g}")
    for c in codes:
        print(f"model_kg_f{c} = {params[f'KG{c}']:.6g}")
        print(f"model_kgh_f{c} = {params[f'KGH{c}']:.6g}")
    for c in codes:
        mf0, mq, f0, q, settling = results[c]
        tag = "" if args.codes is None else f"_F{c}"
        print(f"model_f0_hz{tag} = {mf0:.7g}")
        print(f"model_q{tag} = {mq:.5g}")
        print(f"f0_hz{tag} = {f0:.7g}")
        print(f"q{tag} = {q:.5g}")
        print(f"f0_error_pct{tag} = {100 * abs(mf0 - f0) / f0:.4g}")
        print(f"q_error_pct{tag} = {100 * abs(mq - q) / q:.4g}")
        if args.codes is None:
            for key in ("model_settle_residual", "model_beta_a1", "model_beta_a2"):
                print(f"{key} = {settling[key]:.4g}")


if __name__ == "__main__":
    main()
