"""Reduced-code linearity (rct) and gain-trim search for jewdac.

The DAC has twelve elements: b0..b4 (1, 2, 4, 8, 16 units) follow d[4:0], and u1..u7 (32 units
each) are on when d[7:5] >= j. Every code's output is the zero-code current plus the weights of
the elements that are on, so one transition per element fixes every code:

    u7..u1 first (codes 32j-1 and 32j), then b4..b0 (codes 2^k-1 and 2^k): 23 distinct codes.

A transition's step is the weight of the element turning on less the weights of those turning
off. From the twelve measured steps and I(0), the weights follow exactly (under superposition),
then all 256 outputs, DNL and endpoint INL with the specification's definitions:

    LSB_avg = (I(255) - I(0)) / 255
    DNL(c)  = (I(c+1) - I(c)) / LSB_avg - 1          c = 0..254
    INL(c)  = (I(c) - I(0)) / LSB_avg - c             c = 0..255

Trim: the gain law is geometric, gain(k) proportional to R_TRIM**k with R_TRIM = 1.5**(1/63), and
the untrimmed code is K0 = 28. The search predicts the code from rct's full-scale estimate, clamps
it to 0..63 and walks to the sign change of the full-scale error (design review, F8).
"""

from __future__ import annotations

import math
import os
import re
from typing import Callable, Dict, Iterable, List, Mapping, NamedTuple, Optional, Tuple

import numpy as np

ELEMENTS: Tuple[str, ...] = ("b0", "b1", "b2", "b3", "b4", "u1", "u2", "u3", "u4", "u5", "u6", "u7")
UNITS = np.array([1, 2, 4, 8, 16, 32, 32, 32, 32, 32, 32, 32], dtype=float)
NCODES = 256

NOMINAL_FS = {"lo": 16e-6, "hi": 64e-6}      # amps, the specification's nominal full scale
PLAUSIBLE_FS = 0.30                           # rebuilt I(255) - I(0) within +-30 % of nominal
PLAUSIBLE_I0_LSB = 0.5                        # |I(0)| at most 0.5 LSB

K0 = 28                                       # untrimmed (unity-gain) trim code
TRIM_MIN, TRIM_MAX = 0, 63
R_TRIM = 1.5 ** (1.0 / 63.0)                  # gain ratio between neighbouring trim codes

HEADER_KEYS = ("corner", "range", "trim", "seed")


class RctError(Exception):
    """Base of every rct failure."""


class MeasurementError(RctError):
    """A measurement file that is missing, short, garbled or not the one expected."""


class ImplausibleError(MeasurementError):
    """A well-formed measurement that cannot come from a working DAC (design review, F7)."""


class OutOfSpanError(RctError):
    """The trim reached an end code without a sign change and cannot hold full scale there."""

    def __init__(self, code: int, error_amps: float, error_lsb: float, message: str):
        super().__init__(message)
        self.code = code
        self.error_amps = error_amps
        self.error_lsb = error_lsb


def lsb(rng: str) -> float:
    """One nominal LSB in amps: nominal full scale / 255 (62.75 nA lo, 251.0 nA hi)."""
    return nominal_fs(rng) / 255.0


def nominal_fs(rng: str) -> float:
    if rng not in NOMINAL_FS:
        raise RctError(f"range must be 'lo' or 'hi', not {rng!r}")
    return NOMINAL_FS[rng]


# ---- elements and codes -------------------------------------------------------------------

def element_states(code: int) -> np.ndarray:
    """0/1 for each element of ELEMENTS at a code: b_k = d[k], u_j = (d[7:5] >= j)."""
    if not 0 <= code < NCODES:
        raise RctError(f"code {code} outside 0..255")
    msb = code >> 5
    s = [(code >> k) & 1 for k in range(5)] + [1 if msb >= j else 0 for j in range(1, 8)]
    return np.array(s, dtype=float)


STATES = np.array([element_states(c) for c in range(NCODES)])   # 256 x 12


def measured_transitions() -> List[Tuple[str, int, int]]:
    """The measured transitions, MSB transitions first: (element turning on, code, code + 1)."""
    out = [(f"u{j}", 32 * j - 1, 32 * j) for j in range(7, 0, -1)]
    out += [(f"b{k}", 2 ** k - 1, 2 ** k) for k in range(4, -1, -1)]
    return out


def rct_codes() -> List[int]:
    """The 23 distinct codes to measure, in measurement order (MSB transitions first)."""
    codes: List[int] = []
    for _, c0, c1 in measured_transitions():
        for c in (c0, c1):
            if c not in codes:
                codes.append(c)
    return codes


def transition(code: int) -> Tuple[List[str], List[str]]:
    """Elements switching on and off on the transition code -> code + 1."""
    if not 0 <= code < NCODES - 1:
        raise RctError(f"transition from code {code} outside 0..254")
    d = STATES[code + 1] - STATES[code]
    on = [ELEMENTS[i] for i in range(12) if d[i] > 0]
    off = [ELEMENTS[i] for i in range(12) if d[i] < 0]
    return on, off


def code_map() -> List[Tuple[int, List[str], List[str], Tuple[int, int]]]:
    """Each of the 255 transitions: (code, on, off, the measured transition that stands for it).

    Exactly one element turns on at every transition, and the elements turning off follow from
    it, so the measured transition of that element switches the same set."""
    stand = {e: (c0, c1) for e, c0, c1 in measured_transitions()}
    rows = []
    for c in range(NCODES - 1):
        on, off = transition(c)
        if len(on) != 1:
            raise RctError(f"transition {c} -> {c + 1} turns on {on}: the decoding is not segmented")
        rows.append((c, on, off, stand[on[0]]))
    return rows


def format_map() -> str:
    lines = ["code map: transition, elements on, elements off, measured transition standing for it"]
    for c, on, off, (m0, m1) in code_map():
        offs = " ".join(off) if off else "-"
        lines.append(f"  {c:3d} -> {c + 1:3d}   on {' '.join(on):<3}  off {offs:<15} by {m0:3d} -> {m1:3d}")
    return "\n".join(lines)


# ---- rebuild and linearity ----------------------------------------------------------------

class Rebuild(NamedTuple):
    weights: np.ndarray      # amps, one per element of ELEMENTS
    i0: float                # amps, zero-code current
    currents: np.ndarray     # amps, all 256 codes
    dnl: np.ndarray          # LSB_avg, 255 transitions
    inl: np.ndarray          # LSB_avg, 256 codes (endpoint)


def _step_matrix() -> np.ndarray:
    """13 x 13: row 0 is I(0); row 1 + i is the measured step of element i = w_i - sum(w_off)."""
    a = np.zeros((13, 13))
    a[0, 0] = 1.0
    for e, c0, c1 in measured_transitions():
        i = ELEMENTS.index(e)
        a[1 + i, 1:] = STATES[c1] - STATES[c0]
    return a


_STEP_MATRIX = _step_matrix()


def _need(currents: Mapping[int, float], codes: Iterable[int], what: str) -> None:
    missing = [c for c in codes if c not in currents]
    if missing:
        shown = ", ".join(str(c) for c in missing[:12]) + (" ..." if len(missing) > 12 else "")
        raise MeasurementError(f"short {what}: {len(missing)} needed code(s) absent: {shown}")
    bad = [c for c in codes if not math.isfinite(float(currents[c]))]
    if bad:
        raise MeasurementError(f"{what}: non-finite current at code(s) {bad[:12]}")


def linearity(currents256) -> Tuple[np.ndarray, np.ndarray]:
    """DNL (255) and endpoint INL (256) of 256 output currents, in LSB_avg."""
    i = np.asarray(currents256, dtype=float)
    if i.shape != (NCODES,):
        raise RctError(f"linearity needs 256 currents, got shape {i.shape}")
    if not np.all(np.isfinite(i)):
        raise MeasurementError("linearity: non-finite current")
    lsb_avg = (i[-1] - i[0]) / (NCODES - 1)
    if not lsb_avg > 0:
        raise ImplausibleError(f"full scale I(255) - I(0) = {i[-1] - i[0]:.4g} A is not positive")
    dnl = np.diff(i) / lsb_avg - 1.0
    inl = (i - i[0]) / lsb_avg - np.arange(NCODES)
    return dnl, inl


def check_plausible(i0: float, i255: float, rng: str) -> None:
    """F7: a dead or railed DAC parses as data; reject it by its full scale and zero-code current.

    Single element steps are not judged: a good part can have a small MSB step (0.69 LSB at a
    gain of 0.857 with a DNL of -0.2) and that is reported as DNL."""
    nom = nominal_fs(rng)
    span = i255 - i0
    if not (1.0 - PLAUSIBLE_FS) * nom <= span <= (1.0 + PLAUSIBLE_FS) * nom:
        raise ImplausibleError(
            f"implausible measurement: full scale I(255) - I(0) = {span * 1e6:.4g} uA is outside "
            f"+-{PLAUSIBLE_FS * 100:.0f} % of the {rng} range's {nom * 1e6:g} uA")
    one = lsb(rng)
    if abs(i0) > PLAUSIBLE_I0_LSB * one:
        raise ImplausibleError(
            f"implausible measurement: I(0) = {i0 * 1e9:.4g} nA is above {PLAUSIBLE_I0_LSB} LSB "
            f"({PLAUSIBLE_I0_LSB * one * 1e9:.4g} nA, {rng} range)")


def steps(currents: Mapping[int, float]) -> Dict[str, float]:
    """The twelve measured steps I(code + 1) - I(code), by the element turning on (amps)."""
    _need(currents, rct_codes(), "rct measurement")
    return {e: float(currents[c1]) - float(currents[c0]) for e, c0, c1 in measured_transitions()}


def rebuild(currents: Mapping[int, float], rng: Optional[str] = None) -> Rebuild:
    """Weights, I(0), all 256 outputs, DNL and INL from the 23 rct currents (code -> amps).

    Other codes in `currents` are ignored. With `rng`, the result is also checked for
    plausibility (F7) and ImplausibleError raised."""
    st = steps(currents)
    b = np.zeros(13)
    b[0] = float(currents[0])
    for i, e in enumerate(ELEMENTS):
        b[1 + i] = st[e]
    x = np.linalg.solve(_STEP_MATRIX, b)
    i0, w = float(x[0]), x[1:]
    i256 = i0 + STATES @ w
    if rng is not None:
        check_plausible(i0, float(i256[-1]), rng)
    dnl, inl = linearity(i256)
    return Rebuild(w, i0, i256, dnl, inl)


# ---- measurement files --------------------------------------------------------------------

class Measurement(NamedTuple):
    header: Dict[str, object]       # corner (str), range ('lo'|'hi'), trim (int), seed (int or None)
    currents: Dict[int, float]      # code -> amps


_HEADER_RE = re.compile(r"^#\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def _header_value(key: str, text: str, where: str):
    if key == "corner":
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", text):
            raise MeasurementError(f"{where}: garbled corner {text!r}")
        return text
    if key == "range":
        if text not in NOMINAL_FS:
            raise MeasurementError(f"{where}: range must be lo or hi, not {text!r}")
        return text
    if key == "trim":
        if not re.fullmatch(r"\d+", text) or not TRIM_MIN <= int(text) <= TRIM_MAX:
            raise MeasurementError(f"{where}: trim must be a code 0..63, not {text!r}")
        return int(text)
    if key == "seed":
        if text.lower() == "none":
            return None
        if not re.fullmatch(r"-?\d+", text):
            raise MeasurementError(f"{where}: seed must be an integer or none, not {text!r}")
        return int(text)
    raise MeasurementError(f"{where}: unknown header key {key!r}")


def _same(key: str, have, want) -> bool:
    if key in ("trim", "seed"):
        if want is None or (isinstance(want, str) and want.lower() == "none"):
            return have is None
        try:
            return have is not None and int(have) == int(want)
        except (TypeError, ValueError):
            return False
    return str(have) == str(want)


def write_measurement(path, currents: Mapping[int, float], corner: str, rng: str, trim: int,
                      seed=None) -> None:
    """Write a measurement file: the four header lines, then `code current_amps` lines."""
    nominal_fs(rng)
    with open(path, "w") as f:
        f.write(f"# corner = {corner}\n# range = {rng}\n# trim = {int(trim)}\n")
        f.write(f"# seed = {'none' if seed is None else int(seed)}\n")
        for c in currents:
            f.write(f"{int(c)} {float(currents[c]):.12e}\n")


def read_measurement(path, expect: Optional[Mapping[str, object]] = None,
                     kind: str = "rct") -> Measurement:
    """Read and check a measurement file.

    expect: header values the caller requires (any of corner, range, trim, seed); a mismatch is
    an error. kind: "rct" needs the 23 rct codes, "sweep" all 256. The data are then checked for
    plausibility (F7) in the header's range: rct files through their rebuild, sweep files
    directly. Every failure raises MeasurementError (ImplausibleError for F7)."""
    if kind not in ("rct", "sweep"):
        raise RctError(f"kind must be 'rct' or 'sweep', not {kind!r}")
    p = os.fspath(path)
    if os.path.isdir(p):
        raise MeasurementError(f"{p}: is a folder, not a measurement file")
    if not os.path.isfile(p):
        raise MeasurementError(f"{p}: no such measurement file")
    try:
        with open(p, encoding="utf-8") as f:
            text = f.read()
    except UnicodeDecodeError as exc:
        raise MeasurementError(f"{p}: not a text file (byte {exc.start} is not UTF-8); "
                               "a measurement file is plain text") from None
    header: Dict[str, object] = {}
    currents: Dict[int, float] = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{p}:{n}"
        if not line:
            continue
        if line.startswith("#"):
            if "=" not in line:
                continue                      # a free comment
            m = _HEADER_RE.match(line)
            if not m:
                raise MeasurementError(f"{where}: garbled header line {line!r}")
            key = m.group(1).lower()
            if key not in HEADER_KEYS:
                raise MeasurementError(f"{where}: unknown header key {key!r}")
            if key in header:
                raise MeasurementError(f"{where}: header {key} given twice")
            header[key] = _header_value(key, m.group(2), where)
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"\d+", fields[0]):
            raise MeasurementError(f"{where}: garbled line {line!r} (want 'code current_amps')")
        code = int(fields[0])
        try:
            amps = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{where}: garbled current in {line!r}") from None
        if not 0 <= code < NCODES:
            raise MeasurementError(f"{where}: code {code} outside 0..255")
        if not math.isfinite(amps):
            raise MeasurementError(f"{where}: non-finite current in {line!r}")
        if code in currents:
            raise MeasurementError(f"{where}: code {code} given twice")
        currents[code] = amps
    absent = [k for k in HEADER_KEYS if k not in header]
    if absent:
        raise MeasurementError(f"{p}: header lacks {', '.join(absent)}")
    for key, want in (expect or {}).items():
        if key not in HEADER_KEYS:
            raise RctError(f"cannot expect unknown header key {key!r}")
        if not _same(key, header[key], want):
            raise MeasurementError(f"{p}: header says {key} = {header[key]}, expected {want}")
    rng = str(header["range"])
    if kind == "sweep":
        _need(currents, range(NCODES), f"sweep file {p}")
        check_plausible(currents[0], currents[NCODES - 1], rng)
    else:
        _need(currents, rct_codes(), f"rct file {p}")
        extra = sorted(set(currents) - set(rct_codes()))
        if extra:
            shown = ", ".join(str(c) for c in extra[:12]) + (" ..." if len(extra) > 12 else "")
            raise MeasurementError(
                f"{p}: code(s) {shown} are not among the {len(rct_codes())} rct codes; a full "
                "256-code sweep is read with --sweep")
        rebuild(currents, rng)
    return Measurement(header, currents)


# ---- trim search --------------------------------------------------------------------------

class TrimResult(NamedTuple):
    code: int               # chosen trim code
    fs: float               # amps, full scale simulated at that code
    error_lsb: float        # (fs - nominal) / LSB
    predicted: int          # code predicted from rct's estimate, after clamping
    visited: Dict[int, float]   # every code simulated -> its full scale


def predict_trim(fs_k0: float, nominal: float, k0: int = K0, r: float = R_TRIM) -> float:
    """Unrounded, unclamped code that the geometric law gives for full scale `nominal`."""
    if not (math.isfinite(fs_k0) and fs_k0 > 0):
        raise ImplausibleError(f"full-scale estimate {fs_k0!r} A at trim {k0} is not a positive number")
    return k0 + math.log(nominal / fs_k0) / math.log(r)


def trim_search(fs_k0: float, fs: Callable[[int], float], rng: Optional[str] = None,
                nominal: Optional[float] = None, k0: int = K0, r: float = R_TRIM,
                lo: int = TRIM_MIN, hi: int = TRIM_MAX) -> TrimResult:
    """Pick the trim code whose simulated full scale fs(k) is nearest nominal.

    fs_k0: rct's full-scale estimate I(255) at the untrimmed code k0 (amps). fs(k): a callable
    that simulates full scale at trim code k (an int in lo..hi; never called outside it).
    Give the range (`rng`) or the `nominal` full scale. The walk starts at the predicted code,
    goes against the sign of the error until it changes sign between neighbours and keeps the
    smaller |error|. At an end code without a sign change the code is kept only if its error is
    within half a trim step (the best the trim can do there); otherwise OutOfSpanError."""
    if nominal is None:
        if rng is None:
            raise RctError("trim_search needs rng or nominal")
        nominal = nominal_fs(rng)
    one = nominal / 255.0
    half_step = 0.5 * (r - 1.0) * nominal
    visited: Dict[int, float] = {}

    def err(k: int) -> float:
        if not lo <= k <= hi:
            raise RctError(f"trim code {k} outside {lo}..{hi}")     # never wraps
        if k not in visited:
            v = float(fs(int(k)))
            if not math.isfinite(v):
                raise RctError(f"full scale at trim {k} is not a number: {v!r}")
            visited[k] = v
        return visited[k] - nominal

    pred = predict_trim(fs_k0, nominal, k0, r)
    k = int(min(max(round(pred), lo), hi))
    start = k
    e = err(k)
    direction = -1 if e > 0 else 1
    while e != 0:
        kn = k + direction
        if not lo <= kn <= hi:
            if abs(e) <= half_step:
                break
            raise OutOfSpanError(
                k, e, e / one,
                f"out of span: trim code {k} is the end of {lo}..{hi} and leaves a full-scale error "
                f"of {e / one:+.3f} LSB ({e / nominal * 100:+.2f} %), more than half a trim step "
                f"({half_step / one:.3f} LSB)")
        en = err(kn)
        if en == 0 or (en > 0) != (e > 0):
            if abs(en) < abs(e):
                k, e = kn, en
            break
        k, e = kn, en
    return TrimResult(k, visited[k], e / one, start, dict(visited))
