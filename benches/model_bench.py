"""Model bench (command bench of model_lo and model_hi): the Verilog-A model against the transistors.

    python3 benches/model_bench.py --range lo|hi      (run by signoff: needs SIGNOFF_HEADER, ...)

One run is one corner and one mismatch sample, at the untrimmed code 28:
  1. Characterisation, on the transistor DAC that signoff hands the bench (leaf cells through
     $SIGNOFF_NETLIST, the corner's models through $SIGNOFF_HEADER), its output held by a voltage
     source at 0 V and then at the range's nominal full-scale voltage (4 kOhm x FS), dump at 0 V: the
     currents of the 23 rct codes at each voltage (one .dc walk each). Their differences give each
     element's weight, b_k = I(2^k) - I(0) and u_j = I(32 j) - I(32 (j - 1)), at both voltages, and so
       i_unit = (sum of the 12 weights at 0 V) / 255          the unit weight, A
       err_k  = w_k(0 V) / i_unit - n_k                       each element's weight error, LSB
       g_k    = (w_k(0 V) - w_k(V_fs)) / V_fs                 each element's output conductance, S
       i_zero = I(0) at 0 V, g_zero likewise                  the code-0 current and its conductance
  2. The transistor DAC's 256-code sweep in the same ngspice session on the same loaded circuit (one
     mismatch draw), the load node held as in benches/sweep.inc (jewdac_sim.held_sweep).
  3. The model, compiled by OpenVAF into this run's folder, runs the same 256-code .dc into the same
     4 kOhm || 5 pF load (load node free), from the same code and trim sources (benches/code_bits.inc),
     reference 0.4 V through 10 kOhm, in a second ngspice run with the parameters of step 1.
Figure: inl_err_lsb = max over codes of |model INL - transistor INL| (endpoint INL, the specification's
definitions). Printed beside it: the transistor's and the model's worst |INL| and |DNL| (so a run shows
that the model followed a real bow), the parameters, and hold_error_lsb of the sweep.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rct import core  # noqa: E402
import jewdac_sim as js  # noqa: E402

ROOT = js.ROOT
RLOAD = 4000.0
# The output node is held by vfix through rfix (open, 1 TOhm, until the characterisation closes it).
FIX = "rfix outl fixn 1e12\nvfix fixn 0 0"


def element_weights(currents):
    """The 12 element weights (rct's order b0..b4, u1..u7) and I(0) from currents at rct's codes."""
    w = [currents[2 ** k] - currents[0] for k in range(5)]
    w += [currents[32 * j] - currents[32 * (j - 1)] for j in range(1, 8)]
    return np.array(w), currents[0]


def characterise(session, rng):
    """Currents of rct's 23 codes with the output held at 0 V and at the nominal full-scale voltage."""
    vfs = RLOAD * core.nominal_fs(rng)
    codes = core.rct_codes()
    out = {}
    session.send("alter vcode dc = 0\nalter rfix = 1e-3")
    for v in (0.0, vfs):
        rows = session.vector_file(f"alter vfix dc = {v}\ndc vridx 0 {len(codes) - 1} 1",
                                   "v(code) i(vsense)", f"model_{rng}_held_{v:.3f}.txt")
        got = [int(round(r[1])) for r in rows]
        if got != codes:
            raise js.SimError(f"the characterisation at {v} V visited {got}, not {codes}")
        out[v] = {c: r[3] for c, r in zip(codes, rows)}
    session.send("alter vfix dc = 0\nalter rfix = 1e12")
    (w0, i00), (w1, i01) = element_weights(out[0.0]), element_weights(out[vfs])
    i_unit = w0.sum() / (core.NCODES - 1)
    params = {"i_unit": i_unit, "rng_char": 1 if rng == "hi" else 0, "trim_char": core.K0,
              "vref_char": 0.4, "trim_ratio": core.R_TRIM,
              "i_zero": i00, "g_zero": (i00 - i01) / vfs}
    for name, n, a, b in zip(core.ELEMENTS, core.UNITS, w0, w1):
        params[f"err_{name}"] = a / i_unit - n
        params[f"g_{name}"] = (a - b) / vfs
    return params


def model_deck(rng, params, osdi):
    """The model's 256-code sweep: the compiled model in the transistor DAC's place, same sources and load."""
    card = " ".join(f"{k}={v:.12g}" if isinstance(v, float) else f"{k}={v}" for k, v in params.items())
    bits = (ROOT / "benches" / "code_bits.inc").read_text()
    return "\n".join([
        f"* jewdac model_{rng}: the Verilog-A model's 256-code sweep",
        ".control", f"pre_osdi {osdi}", ".endc",
        f".model jewdac_va jewdac {card}",
        "nmod vdd 0 vref rng t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump jewdac_va",
        f"vdd vdd 0 {js.env('SIGNOFF_VDD')}",
        "vrefs vrefs 0 0.4", "rrefs vrefs vref 10k",
        f"brng rng 0 v = v(vdd)*{1 if rng == 'hi' else 0}",
        "vsense out outl 0", "rload outl 0 4k", "cload outl 0 5p",
        "vdump dump 0 0",
        "vcode code 0 0",
        "vgate dgate 0 1",
        bits,
        ".control", "set num_threads=1", "set numdgt=12",
        f"alter vtrim dc = {core.K0}",
        "dc vcode 0 255 1",
        "wrdata model_sweep.txt i(vsense)",
        "quit 0", ".endc", ".end", ""])


def run_model(rng, params):
    """Compiles model/jewdac.va into the run folder, runs its sweep, returns the 256 currents."""
    work = Path(js.env("SIGNOFF_DIR"))
    if shutil.which("openvaf") is None:
        raise js.SimError("openvaf is missing: the model cannot be compiled")
    osdi = work / "jewdac.osdi"
    res = subprocess.run(["openvaf", str(ROOT / "model" / "jewdac.va"), "-o", str(osdi)],
                         capture_output=True, text=True)
    if res.returncode != 0 or not osdi.is_file():
        raise js.SimError(f"openvaf failed: {res.stdout[-500:]} {res.stderr[-500:]}")
    deck = work / f"model_{rng}_va.sp"
    deck.write_text(model_deck(rng, params, osdi))
    out = work / "model_sweep.txt"
    if out.exists():
        out.unlink()
    res = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    (work / f"model_{rng}_va.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not out.is_file() or "rror" in res.stdout + res.stderr:
        raise js.SimError(f"the model's sweep failed (log {work / f'model_{rng}_va.log'})")
    rows = [[float(x) for x in line.split()] for line in out.read_text().splitlines() if line.strip()]
    if len(rows) != core.NCODES or [int(round(r[0])) for r in rows] != list(range(core.NCODES)):
        raise js.SimError(f"the model's sweep gave {len(rows)} rows, not codes 0..255")
    return np.array([r[1] for r in rows])


def main():
    rng = js.range_argument(__doc__)
    s = js.Session(f"model_{rng}", js.deck(f"model_{rng}: characterisation and sweep in one session",
                                           rng, "", code=0, trim=core.K0, hold=True, extra=FIX + "\n"
                                           + ".save i(vsense) v(code) i(vhs)"))
    try:
        params = characterise(s, rng)
        sweep, hold_error = js.held_sweep(s, rng, f"sweep_{rng}")
    finally:
        s.close()
    i_tr = np.array([sweep[c] for c in range(core.NCODES)])
    i_md = run_model(rng, params)
    dnl_tr, inl_tr = core.linearity(i_tr)
    dnl_md, inl_md = core.linearity(i_md)
    one = core.lsb(rng)
    for k, v in params.items():
        print(f"param {k} = {v:.6g}", file=sys.stderr)
    print(f"hold_error_lsb = {hold_error:.6g}")
    print(f"i_unit_na = {params['i_unit'] * 1e9:.6g}")
    print(f"err_max_lsb = {max(abs(params[f'err_{e}']) for e in core.ELEMENTS):.6g}")
    print(f"g_total_ns = {sum(params[f'g_{e}'] for e in core.ELEMENTS) * 1e9:.6g}")
    print(f"fs_err_lsb = {(i_md[255] - i_tr[255]) / one:.6g}")
    print(f"sweep_dnl_lsb = {np.max(np.abs(dnl_tr)):.6g}")
    print(f"model_dnl_lsb = {np.max(np.abs(dnl_md)):.6g}")
    print(f"sweep_inl_lsb = {np.max(np.abs(inl_tr)):.6g}")
    print(f"model_inl_lsb = {np.max(np.abs(inl_md)):.6g}")
    print(f"inl_err_lsb = {np.max(np.abs(inl_md - inl_tr)):.6g}")
    return 0


if __name__ == "__main__":
    js.bench_main(main, "model bench")
