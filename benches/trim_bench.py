"""Trim bench (command bench of fs_trim, untrimmed and drift, each range): the product's trim flow
on transistors, in one ngspice session on one loaded circuit at 27 C.

    python3 benches/trim_bench.py --range lo|hi      (run by signoff: needs SIGNOFF_HEADER, ...)

  1. rct at the untrimmed code 28: the 23 codes, written as a measurement file (corner, range, trim,
     seed) and read back through rct's checks (F7); rct rebuilds I(255), the full-scale estimate.
  2. untrimmed_pct: full scale simulated at code 255 and trim 28, in % of nominal.
  3. The trim search of F8 (rct.trim_search): the code predicted from the estimate and the
     geometric law, then the walk to the sign change, each visited code simulated at code 255.
     fs_err_lsb: full-scale error at the chosen code, in LSB of the range; trim_out_of_span = 1
     when the walk reached an end code without a sign change, more than half a step off (F8; the
     end code's error is then fs_err_lsb, and drift is taken at that code).
  4. drift_lsb: with that code kept, full scale at -40 C and 85 C; the larger move from 27 C, in LSB.
Also printed: trim_code, fs_est_err_lsb (rct's estimate less the simulated untrimmed full scale).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rct import core  # noqa: E402
import jewdac_sim as js  # noqa: E402


def main():
    rng = js.range_argument(__doc__)
    one = core.lsb(rng)
    nominal = core.nominal_fs(rng)
    temp = float(js.env("SIGNOFF_TEMP"))
    if temp != 27.0:
        raise js.SimError(f"the trim rows are judged at 27 C, and this run is at {temp} C")

    s = js.Session(f"trim_{rng}", js.deck(f"trim_{rng}: rct, trim search and drift", rng, "",
                                          code=255, trim=core.K0, extra=".save i(vsense) v(code)"))
    try:
        red = js.rct_measurement(s, rng)
        fs_est = float(core.rebuild(red.currents, rng).currents[-1])
        simulated = {}  # trim code -> full scale: the untrimmed code is not simulated twice

        def fs(k):
            if k not in simulated:
                simulated[k] = s.scalar(f"alter vcode dc = 255\nalter vtrim dc = {k}\nop", "i(vsense)")
            return simulated[k]

        fs_k0 = fs(core.K0)
        # Out of span (F8): the search reached an end code without a sign change and more than half
        # a trim step off. The run goes on at that end code so that its error is printed (row
        # fs_trim) and the failure itself is a figure, trim_out_of_span = 1 (rows trim_span_lo/hi).
        try:
            result = core.trim_search(fs_est, fs, rng=rng)
            out_of_span = 0
        except core.OutOfSpanError as exc:
            print(f"trim bench: {exc}", file=sys.stderr)
            result = core.TrimResult(exc.code, simulated[exc.code], exc.error_lsb, exc.code,
                                     dict(simulated))
            out_of_span = 1
        s.send(f"alter vtrim dc = {result.code}\nalter vcode dc = 255")
        moves = []
        at_temp = {}
        for t in (-40, 85):
            # a DC sweep of the temperature from 27 C, 1 K a step: a fresh operating point at ff, -40 C
            # found none (design failure notes, entry 64); each step starts from the last
            step = 1 if t > 27 else -1
            ft = s.scalar(f"dc temp 27 {t} {step}", "i(vsense)[length(i(vsense)) - 1]")
            at_temp[t] = ft
            moves.append(abs(ft - result.fs) / one)
    finally:
        s.close()

    # The walk for the datasheet, in the run's folder: every trim code simulated at 27 C and the
    # chosen code at -40 C and 85 C (columns: trim code, temperature in C, full scale in A).
    rows = [f"{k} 27 {v:.12e}" for k, v in sorted(simulated.items())]
    rows += [f"{result.code} {t} {v:.12e}" for t, v in sorted(at_temp.items())]
    (Path(js.env("SIGNOFF_DIR")) / "trim_walk.txt").write_text(
        f"# trim walk, range {rng}: chosen code {result.code}, untrimmed code {core.K0}\n"
        "# trim_code temp_c full_scale_a\n" + "\n".join(rows) + "\n")

    print(f"untrimmed_pct = {(fs_k0 / nominal - 1) * 100:.6g}")
    print(f"fs_est_err_lsb = {(fs_est - fs_k0) / one:.6g}")
    print(f"trim_code = {result.code}")
    print(f"trim_visited = {len(result.visited)}")
    print(f"fs_err_lsb = {result.error_lsb:.6g}")
    print(f"trim_out_of_span = {out_of_span}")
    print(f"drift_lsb = {max(moves):.6g}")
    return 0


if __name__ == "__main__":
    js.bench_main(main, "trim bench")
