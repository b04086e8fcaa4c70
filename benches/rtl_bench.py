"""Controller bench (command bench rtl_bench): the jewdac controller's Icarus bench.

    python3 benches/rtl_bench.py

Compiles rtl/jewdac_ctrl.sv with its bench rtl/tb_jewdac_ctrl.sv (iverilog -g2012) and runs it
with vvp, in $SIGNOFF_DIR when signoff sets it, else in build/rtl/bench. The bench compares the
controller with its reference model in every cycle, drives the DAC's ready pin (power-up, wake-up,
drops during a range change and during rct runs), runs a seeded random stream of 2000 operations
with ready moved by a seeded model of the analog block, and is bounded by a cycle count; it
prints each failure and, last, one line
    rtl_failures = N
which this script prints as the bench's figure. The logic's function does not depend on the
analog corner, so the bench runs once.

Exits non-zero, printing no figure, when iverilog or vvp is missing, the compile fails or warns,
vvp fails, or the output lacks exactly one count line, or holds failure lines beside a count of 0.
A count above 0 is a measured figure, not an error: the script exits 0 and the row judges it.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "jewdac_ctrl.sv", ROOT / "rtl" / "tb_jewdac_ctrl.sv"]
COUNT = re.compile(r"^rtl_failures = (\d+)$")


def error(msg: str) -> int:
    print(f"rtl bench: {msg}", file=sys.stderr)
    return 1


def main() -> int:
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            return error(f"{name} not found on PATH")
    for src in SOURCES:
        if not src.is_file():
            return error(f"missing source {src.relative_to(ROOT)}")
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "rtl" / "bench"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_jewdac_ctrl.vvp"
    if image.exists():
        image.unlink()

    comp = subprocess.run([tools["iverilog"], "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES],
                          cwd=work, capture_output=True, text=True)
    if comp.stdout or comp.stderr:
        print(comp.stdout + comp.stderr, end="", file=sys.stderr)
    if comp.returncode != 0 or not image.is_file():
        return error(f"iverilog failed (exit {comp.returncode})")
    if comp.stderr.strip():
        return error("iverilog warned: the sources must compile cleanly")

    run = subprocess.run([tools["vvp"], "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "rtl_bench.log").write_text(run.stdout + run.stderr)
    if run.stderr:
        print(run.stderr, end="", file=sys.stderr)
    if run.returncode != 0:
        print(run.stdout, end="")
        return error(f"vvp failed (exit {run.returncode})")

    counts, fails = [], 0
    for line in run.stdout.splitlines():
        m = COUNT.match(line.strip())
        if m:
            counts.append(int(m.group(1)))
            continue
        if line.startswith("FAIL"):
            fails += 1
        print(line)
    if len(counts) != 1:
        return error(f"expected one 'rtl_failures = N' line from the bench, found {len(counts)}")
    if fails and counts[0] == 0:
        return error(f"{fails} failure lines but a count of 0")
    print(f"rtl_failures = {counts[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
