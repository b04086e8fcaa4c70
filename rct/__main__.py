"""python3 -m rct FILE --range lo|hi: rebuild a DAC from its rct measurement and print the map,
the worst DNL and INL, the full-scale estimate and the trim code that the geometric law predicts
from it. With --sweep, FILE holds all 256 codes: the sweep's own linearity is printed too, and
rct's rebuild from the same file is compared with it.

The predicted trim code is k = trim + ln(FS_nominal / I(255)) / ln(1.5^(1/63)), rounded and held
to 0..63, where trim is the code the part ran at (the file's header) and I(255) rct's estimate.
It is where the trim walk starts: on the part, the walk (`make trim`, the trim bench) simulates
full scale at that code and steps against the sign of its error until the sign changes between
neighbours, and keeps the code with the smaller error; that confirms or corrects the prediction."""

FILE_FORMAT = """measurement file (plain UTF-8 text): four header lines, then one line a code
  # corner = tt          the corner's name (tt, ss_cold, ss_hot, ff_hot, ...)
  # range = hi           lo (16 uA) or hi (64 uA)
  # trim = 28            the trim code the part ran at, 0..63
  # seed = 1             the mismatch seed, or none
  255 6.4001234e-05      code (0..255) and output current in amperes
An rct file holds exactly the 23 rct codes (u7..u1 at 32j-1 and 32j, then b4..b0 at 2^k-1 and
2^k); a sweep file (--sweep) holds all 256. `make sim` and `make rct` write such files.
--corner accepts the short names ss (ss_cold) and ff (ff_hot)."""

SHORT_CORNERS = {"ss": "ss_cold", "ff": "ff_hot"}

import argparse
import sys

import numpy as np

from . import core


def print_trim(fs: float, trim: int, rng: str) -> None:
    """The predicted trim code from rct's full-scale estimate fs (A) at the code `trim`, and what
    confirms it."""
    nom = core.nominal_fs(rng)
    pred = core.predict_trim(fs, nom, k0=trim)
    code = int(min(max(round(pred), core.TRIM_MIN), core.TRIM_MAX))
    after = (fs * core.R_TRIM ** (code - trim) - nom) / core.lsb(rng)
    print(f"trim predicted from the estimate (geometric law, {(core.R_TRIM - 1) * 100:.4f} % a code, "
          f"from trim {trim}):")
    print(f"trim_predicted = {code}")
    print(f"trim_predicted_exact = {pred:.4g}")
    print(f"trim_predicted_fs_error_lsb = {after:.4g}")
    if code != round(pred):
        print(f"  the law puts the code at {pred:.2f}, outside {core.TRIM_MIN}..{core.TRIM_MAX}: the walk starts "
              f"at {code} and fails as out of span if that end is more than half a trim step off")
    print(f"  the trim walk on the part confirms it: `make trim` (the trim bench) measures full scale at code "
          f"255 at trim {code}, steps one code against the sign of the error until it changes sign between "
          "neighbours and keeps the code with the smaller error (rct.trim_search)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m rct", description=__doc__, epilog=FILE_FORMAT,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file")
    ap.add_argument("--range", dest="rng", choices=("lo", "hi"), required=True)
    ap.add_argument("--corner")
    ap.add_argument("--trim", type=int)
    ap.add_argument("--seed")
    ap.add_argument("--sweep", action="store_true", help="FILE is a full 256-code sweep")
    ap.add_argument("--no-map", action="store_true", help="leave out the 255-line code map")
    a = ap.parse_args(argv)
    if a.corner is not None:
        a.corner = SHORT_CORNERS.get(a.corner, a.corner)
    expect = {"range": a.rng}
    for key in ("corner", "trim", "seed"):
        if getattr(a, key) is not None:
            expect[key] = getattr(a, key)
    try:
        m = core.read_measurement(a.file, expect, kind="sweep" if a.sweep else "rct")
        rb = core.rebuild(m.currents, a.rng)
    except core.RctError as exc:
        print(f"rct: error: {exc}", file=sys.stderr)
        return 1
    h = m.header
    one = core.lsb(a.rng)
    nom = core.nominal_fs(a.rng)
    print(f"# {a.file}: corner {h['corner']}, range {h['range']}, trim {h['trim']}, seed {h['seed']}")
    if not a.no_map:
        print(core.format_map())
    print("element weights, in nominal LSB (nominal units):")
    for e, w, u in zip(core.ELEMENTS, rb.weights, core.UNITS):
        print(f"  {e}: {w / one:9.4f}  ({u:g})")
    print(f"rebuilt from {len(core.rct_codes())} codes:")
    print(f"rct_dnl_lsb = {np.max(np.abs(rb.dnl)):.6g}")
    print(f"rct_inl_lsb = {np.max(np.abs(rb.inl)):.6g}")
    print(f"i0_lsb = {rb.i0 / one:.6g}")
    print(f"fs_amps = {rb.currents[-1]:.9g}")
    print(f"fs_error_lsb = {(rb.currents[-1] - nom) / one:.6g}")
    print(f"fs_error_pct = {(rb.currents[-1] / nom - 1) * 100:.6g}")
    print_trim(rb.currents[-1], int(h["trim"]), a.rng)
    if a.sweep:
        i = np.array([m.currents[c] for c in range(core.NCODES)])
        dnl, inl = core.linearity(i)
        print("full sweep:")
        print(f"sweep_dnl_lsb = {np.max(np.abs(dnl)):.6g}")
        print(f"sweep_inl_lsb = {np.max(np.abs(inl)):.6g}")
        print(f"rct_vs_sweep_inl_lsb = {np.max(np.abs(inl - rb.inl)):.6g}")
        print(f"sweep_fs_amps = {i[-1]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
