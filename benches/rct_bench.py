"""rct bench (command bench of rct_lo and rct_hi): the reduced-code linearity test against the full
256-code sweep, both on transistors, in one ngspice session on one loaded circuit (design review, F3).

    python3 benches/rct_bench.py --range lo|hi      (run by signoff: needs SIGNOFF_HEADER, ...)

At the untrimmed code 28 (where the product runs rct, before its trim), the session
  1. sweeps all 256 codes in one .dc of the code source (reltol 1e-6, every point converged), with
     the load node held as in benches/sweep.inc (jewdac_sim.held_sweep),
  2. then measures the 23 rct codes with the load node free (the 4 kOhm || 5 pF model alone), in
     one .dc that walks them in rct's order, MSB transitions first (jewdac_sim.rct_measurement),
and both are written as measurement files with corner, range, trim and seed in their headers and
read back through rct's checks (F7). The 23 shared codes must agree within 0.01 LSB, or the bench
fails before any figure. Then rct rebuilds all 256 codes from its 23 and the figure is
    inl_err_lsb = max over codes of |INL rebuilt by rct - INL of the full sweep|.
Also printed: shared_max_lsb (largest disagreement of the shared codes), rct_inl_lsb, sweep_inl_lsb,
sweep_dnl_lsb, rct_dnl_lsb.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rct import core  # noqa: E402
import jewdac_sim as js  # noqa: E402

SHARED_LIMIT_LSB = 0.01


def main():
    rng = js.range_argument(__doc__)
    one = core.lsb(rng)
    s = js.Session(f"rct_{rng}", js.deck(f"rct_{rng}: sweep and rct in one session", rng, "",
                                         code=0, trim=core.K0, hold=True,
                                         extra=".save i(vsense) v(code) i(vhs)"))
    try:
        # 1. the full sweep, downward, with the load node held as in benches/sweep.inc
        sweep, hold_error = js.held_sweep(s, rng, f"sweep_{rng}")
        # 2. the 23 rct codes in one .dc walk, MSB transitions first, the load node free
        red = js.rct_measurement(s, rng)
    finally:
        s.close()
    full = js.measurement_file(f"sweep_{rng}", sweep, rng, "sweep")

    shared = max(abs(red.currents[c] - full.currents[c]) for c in core.rct_codes()) / one
    print(f"hold_error_lsb = {hold_error:.6g}")
    print(f"shared_max_lsb = {shared:.6g}")
    if not shared <= SHARED_LIMIT_LSB:
        print(f"rct bench: the 23 shared codes disagree by {shared:.4g} LSB, more than "
              f"{SHARED_LIMIT_LSB} LSB: the sweep and rct did not see one circuit (F3)", file=sys.stderr)
        return 1
    i256 = np.array([full.currents[c] for c in range(core.NCODES)])
    dnl, inl = core.linearity(i256)
    rb = core.rebuild(red.currents, rng)
    print(core.format_map(), file=sys.stderr)
    print(f"sweep_dnl_lsb = {np.max(np.abs(dnl)):.6g}")
    print(f"sweep_inl_lsb = {np.max(np.abs(inl)):.6g}")
    print(f"rct_dnl_lsb = {np.max(np.abs(rb.dnl)):.6g}")
    print(f"rct_inl_lsb = {np.max(np.abs(rb.inl)):.6g}")
    print(f"inl_err_lsb = {np.max(np.abs(rb.inl - inl)):.6g}")
    return 0


if __name__ == "__main__":
    js.bench_main(main, "rct bench")
