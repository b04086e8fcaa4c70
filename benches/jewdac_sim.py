"""Deck assembly and ngspice runs for jewdac's command benches (rct, trim).

A command bench simulates the circuit that signoff hands it: the corner's model header
($SIGNOFF_HEADER) and the leaf cells ($SIGNOFF_NETLIST), plus the levels above them and the bench
fixture from the project. Each run is one ngspice session on one loaded circuit, in $SIGNOFF_DIR,
with one thread; a failed run raises, so the bench exits non-zero.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rct import core  # noqa: E402

K0 = core.K0  # untrimmed (unity-gain) trim code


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


# The code node: the code source vcode (node cset) plus rct's 23 codes in their order, walked by vridx
# (node ridx) from 0 to 22; at rest (ridx = -1) the code is v(cset). One .dc of vridx measures the 23
# codes, each point a DC solution from the one before.
RCT_ORDER = ("vridx ridx 0 -1\nbcode code 0 v = v(cset) + pwl(v(ridx), -1, 0, "
             + ", ".join(f"{i}, {c}" for i, c in enumerate(core.rct_codes())) + ")")


def deck(title, rng, control, code=0, trim=K0, extra="", hold=False):
    """A whole deck: header, leaf cells, fixture at range rng, then the control block lines. With
    hold, the sweep's holding source of the load node (benches/load_hold.inc, open until a sweep
    closes rhold) is added; see held_sweep."""
    rng_sel = 1 if rng == "hi" else 0
    hold_text = ""
    if hold:
        hold_text = (f".param fsnom_hold = {core.nominal_fs(rng):g}\n"
                     + (ROOT / "benches" / "load_hold.inc").read_text())
    return "\n".join([
        f"* jewdac {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".param rng_sel = {rng_sel}",
        f"vcode cset 0 {code}",
        RCT_ORDER,
        extra,
        fixture_text(),
        hold_text,
        f".control\nset num_threads=1\nset numdgt=12\noptran 1 1 1 0 10u 0\nalter rpdi = 1m\nalter vtrim dc = {trim}",
        control,
        ".endc",
        ".end",
        "",
    ])


class Session:
    """One ngspice process in pipe mode on one loaded circuit: the deck is read once (one mismatch
    draw), then commands are sent one batch at a time. Every batch ends with an echoed marker, so
    its output is known to be complete; an error line or a dead process raises SimError."""

    MARK = "@@jewdac-batch-done@@"

    def __init__(self, name, text):
        workdir = Path(env("SIGNOFF_DIR"))
        self.path = workdir / f"{name}.sp"
        self.path.write_text(text)
        self.log = open(workdir / f"{name}.log", "w", buffering=1)
        self.proc = subprocess.Popen(["ngspice", "-p", str(self.path)], cwd=workdir,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send("set numdgt=12")

    def send(self, commands):
        """Runs the commands (a string, one per line) and returns their output lines."""
        self.proc.stdin.write(commands.rstrip("\n") + f"\necho {self.MARK}\n")
        self.proc.stdin.flush()
        lines = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip().endswith(self.MARK) and not line.lstrip().startswith("ngspice"):
                break
            lines.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise SimError(f"ngspice stopped during: {commands.splitlines()[0]!r} (log {self.log.name})")
        self.log.flush()
        errors = [l for l in lines if re.search(r"\berror\b", l, re.I)
                  or "simulation(s) aborted" in l or "Timestep too small" in l]
        if errors:
            raise SimError(f"ngspice failed on {commands.splitlines()[0]!r}: "
                           + "; ".join(errors[:3]) + f" (log {self.log.name})")
        return lines

    def scalar(self, commands, expr):
        """Runs the commands, then returns the value of the expression expr (one number)."""
        out = self.send(commands + f"\nlet jewdac_value = {expr}\nprint jewdac_value")
        for line in reversed(out):
            m = re.match(r"\s*(?:ngspice \d+ -> )?jewdac_value\s*=\s*(\S+)\s*$", line)
            if m:
                return float(m.group(1))
        raise SimError(f"no value of {expr!r} in the output (log {self.log.name})")

    def vector_file(self, commands, vectors, name):
        """Runs the commands, writes the vectors with wrdata and returns the rows of numbers."""
        path = Path(env("SIGNOFF_DIR")) / name
        if path.exists():
            path.unlink()
        self.send(commands + f"\nwrdata {path} {vectors}")
        if not path.is_file():
            raise SimError(f"wrdata wrote no {path}")
        rows = []
        for line in path.read_text().splitlines():
            if line.strip():
                try:
                    rows.append([float(x) for x in line.split()])
                except ValueError as exc:
                    raise SimError(f"unparsed line in {path}: {line!r}") from exc
        return rows

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        self.proc.wait(timeout=60)
        self.log.close()


HOLD_ERROR_LSB = 1e-3        # largest difference the held load node may make to a current, LSB
CODE255_AGREE_LSB = 1e-3     # the sweep's code 255 against the conductance step's first point


def held_sweep(session, rng, name):
    """The 256-code sweep of benches/sweep.inc in a session whose deck has hold=True: from code 255
    down to 0 with the load node held on the nominal straight line, then the output conductance g
    at code 255 from a 10 mV step of the hold. Returns {code: current} and the bound
    g R / (1 + g R) x max |i_hold| in LSB (R = 4 kOhm) on how far the hold can move any code's
    current from the one into the sensor model alone; raises SimError when a point does not
    converge or the bound exceeds HOLD_ERROR_LSB. Leaves the hold open (rhold 1 TOhm)."""
    one = core.lsb(rng)
    rows = session.vector_file("alter vcode dc = 255\nalter rhold = 1e-3\ndc vcode 255 0 -1",
                               "i(vsense) i(vhs)", f"{name}.txt")
    if len(rows) != core.NCODES:
        raise SimError(f"the sweep converged on {len(rows)} of {core.NCODES} codes")
    # wrdata's columns: code, i(vsense), code, i(vhs)
    sweep = {int(round(r[0])): r[1] for r in rows}
    if sorted(sweep) != list(range(core.NCODES)):
        raise SimError("the sweep's code column is not 0..255")
    ihold = max(abs(r[3]) for r in rows)
    step = session.vector_file("alter vdh dc = 0\ndc vdh 0 0.01 0.01", "i(vsense)", f"{name}_g.txt")
    if len(step) != 2:
        raise SimError("the output-conductance step did not converge")
    g = abs(step[0][1] - step[1][1]) / 0.01
    bound = 4000.0 * g / (1.0 + 4000.0 * g) * ihold / one
    agree = abs(step[0][1] - sweep[255]) / one
    if not bound <= HOLD_ERROR_LSB:
        raise SimError(f"holding the load node may move a current by {bound:.3g} LSB")
    if not agree <= CODE255_AGREE_LSB:
        raise SimError(f"code 255 reads {agree:.3g} LSB apart in the sweep and the conductance step")
    session.send("alter vdh dc = 0\nalter rhold = 1e12")
    return sweep, bound


def header_fields(rng, trim):
    """The measurement-file header for this run."""
    return {
        "corner": env("SIGNOFF_CORNER"),
        "range": rng,
        "trim": str(trim),
        "seed": os.environ.get("SIGNOFF_SEED") or "none",
    }


def rct_measurement(session, rng):
    """rct's 23 codes on the session's circuit, the load node free (the sensor model alone), at the
    trim code the session holds (K0), in rct's order (MSB transitions first): one .dc of vridx over
    the 23 codes, every point converged; written as a measurement file with this run's header in
    $SIGNOFF_DIR and read back through rct's checks (F7). Leaves vcode at 0 and vridx at rest."""
    codes = core.rct_codes()
    rows = session.vector_file(f"alter vcode dc = 0\ndc vridx 0 {len(codes) - 1} 1",
                               "v(code) i(vsense)", f"rct_{rng}_codes.txt")
    if len(rows) != len(codes):
        raise SimError(f"rct's codes converged on {len(rows)} of {len(codes)}")
    # wrdata's columns: ridx, v(code), ridx, i(vsense)
    got = [int(round(r[1])) for r in rows]
    if got != codes:
        raise SimError(f"rct's code walk visited {got}, not {codes}")
    measured = {c: r[3] for c, r in zip(codes, rows)}
    return measurement_file(f"rct_{rng}", measured, rng, "rct")


def measurement_file(name, currents, rng, kind):
    """Writes currents (code -> amps) as NAME.meas in $SIGNOFF_DIR with this run's header at trim
    K0 and reads it back through rct's checks of that kind ("rct" or "sweep")."""
    hdr = header_fields(rng, K0)
    seed = None if hdr["seed"] == "none" else int(hdr["seed"])
    path = Path(env("SIGNOFF_DIR")) / f"{name}.meas"
    core.write_measurement(path, currents, hdr["corner"], rng, K0, seed)
    expect = {"corner": hdr["corner"], "range": rng, "trim": K0, "seed": hdr["seed"]}
    return core.read_measurement(path, expect, kind=kind)


def range_argument(doc):
    """The command line of a bench: --range lo|hi."""
    import argparse
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--range", dest="rng", choices=("lo", "hi"), required=True)
    return ap.parse_args().rng


def bench_main(main, what):
    """Runs a bench's main(); a simulation or rct error is printed and exits 1."""
    try:
        sys.exit(main())
    except (SimError, core.RctError) as exc:
        print(f"{what}: error: {exc}", file=sys.stderr)
        sys.exit(1)
