"""python3 -m rct FILE --range lo|hi: rebuild a DAC from its rct measurement and print the map,
the worst DNL and INL and the full-scale estimate. With --sweep, FILE holds all 256 codes: the
sweep's own linearity is printed too, and rct's rebuild from the same file is compared with it."""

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
