#!/usr/bin/env python3
"""Reports of make sim, rct and trim.

What `make sim`, `make rct` and `make trim` show the user about their `signoff sim` run:

    python3 scripts/sim_report.py sweep RUN_DIR --range hi --corner tt -o FILE.meas
        reads the sweep's currents (sweep_currents.txt, in code order) and the trim code the bench
        printed (run.log) from the run's folder, writes them as a measurement file that
        `python3 -m rct FILE.meas --range hi --sweep` reads, and prints the sweep's figures.
    python3 scripts/sim_report.py rct RUN_DIR --range hi --corner tt
        prints, from the rct bench's own measurement file, the code-to-element map, the element
        weights, the rebuilt figures and the predicted trim code (python3 -m rct), then the bench's
        comparison with the full sweep.
    python3 scripts/sim_report.py trim RUN_DIR --range hi --corner tt
        prints the trim search: rct's full-scale estimate, the code the geometric law predicts from
        it, every code the walk simulated at 27 C, the code kept and its error, and the drift.
    python3 scripts/sim_report.py watch RUN_DIR --bench trim_hi --corner tt --label "make trim"
        while the run goes on (make starts it beside `signoff sim` and stops it after), prints every
        20 s the time since the start and how far the run has come, from the files in its folder:
        which step of how many ("step 2 of 3, the 256-code sweep (sweep 1 of 1): code 143 (113 of 256
        codes done)", "step 3 of 3, rct's codes: code 12 of 23 (64)"), read from the files the bench
        has written and the reference values that ngspice prints into its log.

RUN_DIR is the folder given to `signoff sim --out`; the bench's run folder is found below it. A
missing or unreadable file is an error (exit 1), never an empty report.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rct import core  # noqa: E402
from rct import __main__ as rct_cli  # noqa: E402

RANGE_WORDS = {"lo": "low range (16 uA)", "hi": "high range (64 uA)"}


def find_folder(out, bench, corner):
    """The bench's run folder for a corner: RUN_DIR/spec/BENCH/CORNER, or CORNER_... where a row runs
    the bench at a condition of its own (the trim rows at 27 C: tt_temp_27), or None."""
    base = Path(out) / "spec" / bench
    if (base / corner).is_dir():
        return base / corner
    found = sorted(p for p in base.glob(f"{corner}_*") if p.is_dir() and "sample" not in p.name)
    return found[0] if found else None


def run_folder(out, bench, corner):
    folder = find_folder(out, bench, corner)
    if folder is None:
        raise SystemExit(f"sim_report: no run folder of {bench} at {corner} under {Path(out) / 'spec'}: "
                         "did the bench run?")
    return folder


def bench_log(folder):
    """What the bench printed: run.log for a deck, command.log for a command bench (rct, trim)."""
    return folder / "command.log" if (folder / "command.log.cmd").is_file() else folder / "run.log"


def figures(log):
    """The `name = number` lines that a bench printed in its log (the last of each name)."""
    if not log.is_file():
        raise SystemExit(f"sim_report: {log} is missing: the bench did not finish")
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$", log.read_text(errors="replace"), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def need(found, names, log):
    missing = [n for n in names if n not in found]
    if missing:
        raise SystemExit(f"sim_report: {log} prints no {', '.join(missing)}: the bench did not finish")
    return [found[n] for n in names]


# ---- the reports ---------------------------------------------------------------------------------
def sweep_report(a):
    folder = run_folder(a.run_dir, f"sweep_{a.rng}", a.corner)
    data = folder / "sweep_currents.txt"
    log = folder / "run.log"
    for f in (data, log):
        if not f.is_file():
            raise SystemExit(f"sim_report: {f} is missing: the sweep did not finish")
    currents = {}
    for line in data.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            # wrdata's columns: scale, code, scale, current
            code, amps = int(round(float(fields[1]))), float(fields[3])
        except (IndexError, ValueError):
            raise SystemExit(f"sim_report: unparsed line in {data}: {line!r}") from None
        currents[code] = amps
    m = re.search(r"^trim_code = (\d+)\s*$", log.read_text(), re.M)
    if not m:
        raise SystemExit(f"sim_report: {log} prints no trim_code")
    trim = int(m.group(1))
    core.write_measurement(a.output, dict(sorted(currents.items())), a.corner, a.rng, trim, None)
    meas = core.read_measurement(a.output, {"range": a.rng, "corner": a.corner}, kind="sweep")
    i = np.array([meas.currents[c] for c in range(core.NCODES)])
    dnl, inl = core.linearity(i)
    one = core.lsb(a.rng)
    print(f"make sim: {a.corner}, range {a.rng}, trim code {trim} (the 27 C trim walk)")
    print(f"  I(0) = {i[0] * 1e9:.4g} nA, I(255) = {i[-1] * 1e6:.6g} uA "
          f"({(i[-1] - core.nominal_fs(a.rng)) / one:+.3f} LSB from nominal)")
    print(f"  worst |DNL| = {np.max(np.abs(dnl)):.4g} LSB, worst |INL| = {np.max(np.abs(inl)):.4g} LSB")
    print(f"  the 256 currents: {a.output}")
    print(f"  read it with: python3 -m rct {a.output} --range {a.rng} --sweep")
    return 0


def rct_report(a):
    folder = run_folder(a.run_dir, f"rct_{a.rng}", a.corner)
    meas = folder / f"rct_{a.rng}.meas"
    if not meas.is_file():
        raise SystemExit(f"sim_report: {meas} is missing: the rct bench did not finish")
    log = bench_log(folder)
    names = ("inl_err_lsb", "shared_max_lsb", "rct_inl_lsb", "sweep_inl_lsb", "rct_dnl_lsb", "sweep_dnl_lsb",
             "hold_error_lsb")
    err, shared, rct_inl, sweep_inl, rct_dnl, sweep_dnl, hold = need(figures(log), names, log)
    print(f"make rct: the rct bench's 23-code measurement, {meas}")
    rc = rct_cli.main([str(meas), "--range", a.rng])
    if rc != 0:
        return rc
    print(f"make rct: summary, {a.corner}, {RANGE_WORDS[a.rng]}, trim code {core.K0} (untrimmed), one session")
    print(f"  rct's 23 codes against the full 256-code sweep on the same circuit: "
          f"the shared codes agree within {shared:.3g} LSB")
    print(f"  worst |INL|: rct {rct_inl:.4g} LSB, sweep {sweep_inl:.4g} LSB; worst |DNL|: rct {rct_dnl:.4g} LSB, "
          f"sweep {sweep_dnl:.4g} LSB")
    print(f"  largest |INL by rct - INL of the sweep| = {err:.3g} LSB (rows rct_lo and rct_hi: at most 0.1 LSB)")
    print(f"  (the sweep holds the load node; bound on what that moves: {hold:.3g} LSB)")
    print(f"  the next step, the trim search from this estimate: make trim CORNER={a.corner} RANGE={a.rng}")
    return 0


def read_walk(path):
    """trim_walk.txt: {code: full scale at 27 C}, {temperature: full scale at the kept code}, kept code."""
    if not path.is_file():
        raise SystemExit(f"sim_report: {path} is missing: the trim bench did not finish")
    text = path.read_text()
    m = re.search(r"chosen code (\d+), untrimmed code (\d+)", text)
    if not m:
        raise SystemExit(f"sim_report: {path} has no 'chosen code N, untrimmed code N' line")
    at27, other = {}, {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            k, t, fs = line.split()
            k, t, fs = int(k), float(t), float(fs)
        except ValueError:
            raise SystemExit(f"sim_report: unparsed line in {path}: {line!r}") from None
        if t == 27:
            at27[k] = fs
        else:
            other[t] = fs
    return at27, other, int(m.group(1))


def trim_report(a):
    folder = run_folder(a.run_dir, f"trim_{a.rng}", a.corner)
    log = bench_log(folder)
    names = ("untrimmed_pct", "fs_est_err_lsb", "trim_code", "trim_visited", "fs_err_lsb", "trim_out_of_span",
             "drift_lsb")
    untrimmed, est_err, code, visited, err, out_of_span, drift = need(figures(log), names, log)
    meas = folder / f"rct_{a.rng}.meas"
    if not meas.is_file():
        raise SystemExit(f"sim_report: {meas} is missing: the trim bench did not finish its rct step")
    m = core.read_measurement(meas, {"range": a.rng}, kind="rct")
    fs_est = float(core.rebuild(m.currents, a.rng).currents[-1])
    trim0 = int(m.header["trim"])
    exact = core.predict_trim(fs_est, core.nominal_fs(a.rng), k0=trim0)
    predicted = int(min(max(round(exact), core.TRIM_MIN), core.TRIM_MAX))
    at27, other, kept = read_walk(folder / "trim_walk.txt")
    if kept != int(code):
        raise SystemExit(f"sim_report: run.log keeps trim code {int(code)}, trim_walk.txt {kept}")
    one = core.lsb(a.rng)
    nom = core.nominal_fs(a.rng)
    print(f"make trim: summary, {a.corner} at 27 C, {RANGE_WORDS[a.rng]}")
    print(f"  rct at trim {trim0}: full-scale estimate {fs_est * 1e6:.6g} uA, {est_err:+.3g} LSB from full scale "
          f"simulated there; untrimmed error {untrimmed:+.3g} % (inside the +-20 % trim span: rows untrimmed_lo/hi)")
    print(f"  predicted trim code {predicted} (geometric law from the estimate: {exact:.2f}); the walk on the part:")
    for k in sorted(at27):
        mark = "  <- kept" if k == kept else ("  <- predicted" if k == predicted else "")
        print(f"    trim {k:2d}: full scale {at27[k] * 1e6:.6g} uA, error {(at27[k] - nom) / one:+.3f} LSB{mark}")
    if predicted not in at27:
        raise SystemExit(f"sim_report: the walk in {folder / 'trim_walk.txt'} did not start at the predicted "
                         f"code {predicted}")
    verdict = ("confirms the prediction" if kept == predicted else
               f"moved {kept - predicted:+d} code(s) from the prediction")
    print(f"  the walk {verdict}: trim code {kept}, full-scale error {err:+.3f} LSB "
          f"(rows fs_trim_lo/hi: within +-1 LSB), {int(visited)} codes simulated")
    if out_of_span:
        print(f"  OUT OF SPAN: the walk reached an end code without a sign change (rows trim_span_lo/hi)")
    moves = ", ".join(f"{t:g} C {(fs - at27[kept]) / one:+.3f} LSB" for t, fs in sorted(other.items()))
    print(f"  drift with code {kept} kept: {moves}; largest {drift:.3g} LSB (rows drift_lo/hi, reported)")
    print(f"  the walk, code by code: {folder / 'trim_walk.txt'}")
    return 0


# ---- progress while the run goes on -----------------------------------------------------------------
# ngspice prints " Reference value : X" (to stderr, ended by a carriage return) every 0.25 s of a .dc or
# .tran, X being the swept source's value or the time; "Doing analysis at TEMP" starts an analysis and
# "No. of Data Rows : N" ends it. The benches' logs hold both streams.
EVENT = re.compile(r"Doing analysis at TEMP|Reference value\s*:\s*([-+0-9.eE]+)|No\. of Data Rows\s*:\s*(\d+)")
SWEEP_CODES = core.NCODES           # the sweeps run `dc vcode 255 0 -1`: from code 255 down to 0


def _since(path, start):
    return path.is_file() and path.stat().st_mtime >= start - 1


def analyses(text):
    """The analyses of an ngspice log, in order: [{"rows": N or None while it runs, "refs": [values]}]."""
    found = []
    for m in EVENT.finditer(text):
        if m.group(0).startswith("Doing"):
            found.append({"rows": None, "refs": []})
        elif not found:
            continue
        elif m.group(1) is not None:
            try:
                found[-1]["refs"].append(float(m.group(1)))
            except ValueError:
                pass
        else:
            found[-1]["rows"] = int(m.group(2))
    return found


def stepping(text):
    """Words for a running analysis that is in gmin or source stepping, from the log's last line."""
    lines = [line for line in re.split(r"[\r\n]+", text) if line.strip()]
    last = lines[-1] if lines else ""
    return (" (in gmin stepping)" if "gmin stepping" in last else
            " (in source stepping)" if "source stepping" in last else "")


def sweep_words(refs):
    """The 256-code sweep's progress from its reference values (codes, 255 down to 0)."""
    if not refs:
        return "the first codes"
    code = int(round(refs[-1]))
    return f"code {code} ({SWEEP_CODES - code} of {SWEEP_CODES} codes done)"


def rct_words(refs):
    """rct's 23 codes' progress from the .dc of vridx (0 to 22, one code each)."""
    codes = core.rct_codes()
    if not refs:
        return f"code 1 of {len(codes)} ({codes[0]})"
    i = min(max(int(round(refs[-1])), 0), len(codes) - 1)
    return f"code {i + 1} of {len(codes)} ({codes[i]})"


def read_new(path, start):
    return path.read_text(errors="replace") if _since(path, start) else ""


def deck_sweep_stage(text):
    """A sweep deck's run.log: step 1 the 27 C trim walk (short .dc runs of the trim source, trim codes
    0..63), step 2 the 256-code sweep (256 rows), step 3 the output-conductance step."""
    if "Doing analysis" not in text:
        return "ngspice loads the netlist"
    runs = analyses(text)
    now = runs[-1]
    swept = [i for i, r in enumerate(runs) if r["rows"] == SWEEP_CODES
             or (r["rows"] is None and any(v > core.TRIM_MAX + 0.5 for v in r["refs"]))]
    if not swept:
        done = sum(1 for r in runs if r["rows"] is not None)
        return (f"step 1 of 3, the 27 C trim walk: {done} of its short runs done"
                + ("" if now["rows"] is not None else ", one running" + stepping(text)))
    if swept[0] == len(runs) - 1 and now["rows"] is None:
        return f"step 2 of 3, the 256-code sweep (sweep 1 of 1): {sweep_words(now['refs'])}{stepping(text)}"
    return "step 3 of 3, the output-conductance step at code 255 (the sweep is done)"


def session_stage(folder, bench, rng, start):
    """A command bench's progress from its files and its ngspice session's log (BENCH.log)."""
    text = read_new(folder / f"{bench}.log", start)
    runs = analyses(text)
    running = runs[-1] if runs and runs[-1]["rows"] is None else None
    kind = bench.rpartition("_")[0]
    if kind == "rct":
        if not _since(folder / f"sweep_{rng}.txt", start):
            if not runs:
                return "step 1 of 3, the 256-code sweep: ngspice loads the netlist (one session)"
            return (f"step 1 of 3, the 256-code sweep (sweep 1 of 1): "
                    f"{sweep_words(running['refs'] if running else [])}{stepping(text)}")
        if not _since(folder / f"sweep_{rng}_g.txt", start):
            return "step 2 of 3, the output-conductance step at code 255 (the sweep is done)"
        if not _since(folder / f"rct_{rng}_codes.txt", start):
            return f"step 3 of 3, rct's codes: {rct_words(running['refs'] if running else [])}{stepping(text)}"
        return "steps 1 to 3 done: rct rebuilds the 256 codes and compares them with the sweep"
    # trim: rct's codes, then the walk (one operating point a code), then the drift at -40 C and 85 C
    if not _since(folder / f"rct_{rng}_codes.txt", start):
        if not runs:
            return "step 1 of 3, rct's 23 codes at trim 28: ngspice loads the netlist (one session)"
        return (f"step 1 of 3, rct's 23 codes at trim 28: {rct_words(running['refs'] if running else [])}"
                f"{stepping(text)}")
    # the printed values (the bench's Session.scalar), not the echoed `let jewdac_value = ...`
    value = re.compile(r"^\s*(?:ngspice \d+ -> )?jewdac_value\s*=\s*[-+]?[0-9.]+(?:[eE][-+]?\d+)?\s*$", re.M)
    drift = list(re.finditer(r"dc vcode 255 255 1 temp (\S+)", text))
    walk_end = drift[0].start() if drift else len(text)
    points = len(value.findall(text, 0, walk_end))
    if not drift:
        return (f"step 2 of 3, the trim walk at 27 C: {points} full-scale point(s) so far (trim 28, the "
                "predicted code, its neighbours to the sign change)")
    return (f"step 3 of 3, the drift with the kept code: {drift[-1].group(1)} C, {len(drift)} of 2 "
            f"temperatures (the walk took {points} full-scale point(s))")


def stage(out, bench, corner, start):
    """Words for how far a run has come, from the files in its folders that are newer than start."""
    netlists = Path(out) / "netlists"
    folder = find_folder(out, bench, corner)
    if folder is None or not any(_since(p, start) for p in folder.iterdir()):
        if netlists.is_dir() and any(_since(p, start) for p in netlists.iterdir()):
            return "signoff has written the netlists (the unit array extracted from its GDS); the run starts"
        return "signoff prepares the netlists (the unit array's extraction from its GDS)"
    kind, _, rng = bench.rpartition("_")
    if kind in ("rct", "trim"):
        return session_stage(folder, bench, rng, start)
    return deck_sweep_stage(read_new(folder / "run.log", start))


def watch(a):
    start = a.start if a.start is not None else time.time()
    parent = os.getppid()
    while True:
        time.sleep(a.every)
        if os.getppid() != parent:        # the shell that started it is gone
            return 0
        try:
            words = stage(a.run_dir, a.bench, a.corner, start)
        except OSError as exc:             # a file that signoff is replacing at this moment
            words = f"({exc.strerror})"
        print(f"{a.label}: {time.time() - start:.0f} s: {words}", flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("kind", choices=("sweep", "rct", "trim", "watch"))
    ap.add_argument("run_dir")
    ap.add_argument("--range", dest="rng", choices=("lo", "hi"))
    ap.add_argument("--corner", required=True)
    ap.add_argument("-o", "--output", help="measurement file to write (sweep)")
    ap.add_argument("--bench", help="the bench (watch)")
    ap.add_argument("--label", default="signoff sim", help="what each progress line starts with (watch)")
    ap.add_argument("--start", type=float, help="the run's start, seconds since the epoch (watch)")
    ap.add_argument("--every", type=float, default=20.0, help="seconds between progress lines (watch)")
    a = ap.parse_args(argv)
    if a.kind == "watch":
        if not a.bench:
            ap.error("watch needs --bench")
        return watch(a)
    if not a.rng:
        ap.error(f"{a.kind} needs --range")
    if a.kind == "sweep":
        if not a.output:
            ap.error("sweep needs -o FILE")
        return sweep_report(a)
    if a.kind == "rct":
        return rct_report(a)
    return trim_report(a)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except core.RctError as exc:
        print(f"sim_report: {exc}", file=sys.stderr)
        sys.exit(1)
    except KeyboardInterrupt:
        sys.exit(130)
