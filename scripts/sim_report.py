#!/usr/bin/env python3
"""What `make sim` and `make rct` show the user after their `signoff sim` run.

    python3 scripts/sim_report.py sweep RUN_DIR --range hi --corner tt -o FILE.meas
        reads the sweep's currents (sweep_currents.txt, in code order) and the trim code the bench
        printed (run.log) from the run's folder, writes them as a measurement file that
        `python3 -m rct FILE.meas --range hi --sweep` reads, and prints the sweep's figures.
    python3 scripts/sim_report.py rct RUN_DIR --range hi
        prints, from the rct bench's own measurement file, the code-to-element map, the element
        weights and the rebuilt figures (python3 -m rct), on the terminal.

RUN_DIR is the folder given to `signoff sim --out`; the bench's run folder is found below it. A
missing or unreadable file is an error (exit 1), never an empty report.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rct import core  # noqa: E402
from rct import __main__ as rct_cli  # noqa: E402


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"sim_report: no run folder {folder}: did the bench run?")
    return folder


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
    print(f"make rct: the rct bench's 23-code measurement, {meas}")
    return rct_cli.main([str(meas), "--range", a.rng])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("kind", choices=("sweep", "rct"))
    ap.add_argument("run_dir")
    ap.add_argument("--range", dest="rng", choices=("lo", "hi"), required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("-o", "--output", help="measurement file to write (sweep)")
    a = ap.parse_args(argv)
    if a.kind == "sweep":
        if not a.output:
            ap.error("sweep needs -o FILE")
        return sweep_report(a)
    return rct_report(a)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except core.RctError as exc:
        print(f"sim_report: {exc}", file=sys.stderr)
        sys.exit(1)
