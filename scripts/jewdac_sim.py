"""Deck assembly and ngspice runs for jewdac's command benches (rct, trim).

A command bench simulates the circuit that signoff hands it: the corner's model header
($SIGNOFF_HEADER) and the leaf cells ($SIGNOFF_NETLIST), plus the levels above them and the bench
fixture from the project. Each run is one ngspice session on one loaded circuit, in $SIGNOFF_DIR,
with one thread; a failed run raises, so the bench exits non-zero.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_FS = {"lo": 16e-6, "hi": 64e-6}
K0 = 28  # untrimmed (unity-gain) trim code


class SimError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff")
    return value


def fixture_text():
    """The bench fixture with its project includes resolved to this checkout."""
    text = (ROOT / "benches" / "fixture.inc").read_text()
    return text.replace("$ROOT", str(ROOT))


def deck(title, rng, control, code=0, trim=K0, extra=""):
    """A whole deck: header, leaf cells, fixture at range rng, then the control block lines."""
    rng_v = "{vdd}" if rng == "hi" else "0"
    return "\n".join([
        f"* jewdac {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".param rng_v = {rng_v}",
        f"vcode code 0 {code}",
        extra,
        fixture_text(),
        f".control\nset num_threads=1\nset numdgt=12\nalter vtrim dc = {trim}",
        control,
        ".endc",
        ".end",
        "",
    ])


def run(name, text):
    """Runs one deck in $SIGNOFF_DIR and returns its output; raises on any ngspice error."""
    workdir = Path(env("SIGNOFF_DIR"))
    path = workdir / f"{name}.sp"
    path.write_text(text)
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    errors = [l for l in out.splitlines() if re.search(r"\berror\b", l, re.I)]
    if proc.returncode != 0 or errors:
        raise SimError(f"ngspice run {name} failed (exit {proc.returncode}): "
                       + "; ".join(errors[:3]) + f" (log {path.with_suffix('.log')})")
    return out


def values(out, tag):
    """Lines 'tag a b' printed by a control block, as a list of float tuples."""
    rows = []
    for line in out.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                rows.append(tuple(float(p) for p in parts[1:]))
            except ValueError as exc:
                raise SimError(f"unparsed line from ngspice: {line!r}") from exc
    return rows


def header_fields(rng, trim):
    """The measurement-file header for this run."""
    return {
        "corner": env("SIGNOFF_CORNER"),
        "range": rng,
        "trim": str(trim),
        "seed": os.environ.get("SIGNOFF_SEED") or "none",
    }
