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
        f".control\nset num_threads=1\nset numdgt=12\noptran 1 1 1 0 10u 0\nalter vtrim dc = {trim}",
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
        self.log = open(workdir / f"{name}.log", "w")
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


def header_fields(rng, trim):
    """The measurement-file header for this run."""
    return {
        "corner": env("SIGNOFF_CORNER"),
        "range": rng,
        "trim": str(trim),
        "seed": os.environ.get("SIGNOFF_SEED") or "none",
    }


def rct_measurement(session, rng):
    """rct's 23 codes on the session's circuit (an operating point each, MSB transitions first, at
    the trim code the session holds, K0), written as a measurement file with this run's header in
    $SIGNOFF_DIR and read back through rct's checks (F7)."""
    measured = {c: session.scalar(f"alter vcode dc = {c}\nop", "i(vsense)") for c in core.rct_codes()}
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
