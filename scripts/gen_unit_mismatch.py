#!/usr/bin/env python3
"""Generate benches/unit_mismatch.sp: the within-run spread of unit currents in both ranges.

Each range has its own bias block and unit array (for vbp and the reference element's drain er) and
COPIES separate test units, exact copies of the array's unit, each its own instance so that each draws
its own mismatch (copies made with m share one draw). The bench prints 100 sigma(I)/mean(I) over the
test units of one run (sigma_lo_pct, sigma_hi_pct), the figures of rows unit_sigma_lo and unit_sigma_hi.

The count: an estimate of sigma from N copies spreads by sigma / sqrt(2 (N - 1)) by itself. With 64
copies that was ~0.115 %-points at the low range's ~1.3 %, so the worst of the row's 20 runs read 1.68 %
against the 1.5 % limit while the mean was 1.28 % (design failure notes, entry 54). 256 copies bring
it to ~0.057 %-points: the worst of 20 runs then lies about 0.11 %-points above the mean (1.87 of
its sigma), and at a true 1.29 % the chance that any of the 20 reads over 1.5 % falls from about one
half (64 copies) to about 0.2 %. 512 copies (0.04 %-points) would take that to 2e-6 for twice the
test units; 256 already leaves the row to the units, and the bench to about 40 s a run.

    python3 scripts/gen_unit_mismatch.py      rewrite benches/unit_mismatch.sp
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "benches" / "unit_mismatch.sp"
BIAS = ROOT / "cells" / "jewdac_bias.spice"
ARRAY = ROOT / "cells" / "jewdac_array.spice"

COPIES = 256
# What each port of the bias block is tied to, {r} the range (pd low: running); every other port
# stops the generator, so a new input is never left open.
BIAS_PORTS = {"vdd": "vdd", "vss": "vss", "pd": "vss", "iref": "iref_{r}", "ibc": "ibc_{r}",
              "er": "er_{r}", "vbp": "vbp_{r}", "vbc": "vbc_{r}", "ready": "ready_{r}",
              "hold": "hold_{r}"}
# The array: supply, gates and reference element; every element net goes to the held node d_{r}.
ARRAY_PORTS = {"vdd": "vdd", "vbp": "vbp_{r}", "er": "er_{r}"}
# range: (iref = 32 LSB, ibc = 4 LSB, LSB), A
RANGES = {
    "hi": ("8.0314u", "1.00393u", "251.0e-9"),
    "lo": ("2.00784u", "0.25098u", "62.745e-9"),
}
TITLE = {"hi": "high range: iref = 32 LSB = 8.0314uA", "lo": "low range: iref = 32 LSB = 2.00784uA"}


def ports(path, cell):
    """The port list of a subcircuit in a cell file."""
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n=]*?)(\s+\w+=\S+)*\s*$", path.read_text())
    if not found:
        raise SystemExit(f"gen_unit_mismatch: no subcircuit {cell} in {path.name}")
    return found.group(1).split()


def unit():
    """The array's unit: the model and sizes of its first unit, which every unit shares."""
    found = re.search(r"(?im)^X\S+\s+\S+\s+vbp\s+vdd\s+vdd\s+(sky130_fd_pr__pfet\S*\s+[^\n$]*?)\s*$",
                      ARRAY.read_text())
    if not found:
        raise SystemExit(f"gen_unit_mismatch: no unit found in {ARRAY.name}")
    return found.group(1)


def bias_nodes(name):
    nodes = []
    for port in ports(BIAS, "jewdac_bias"):
        if port not in BIAS_PORTS:
            raise SystemExit(f"gen_unit_mismatch: jewdac_bias has a port {port}: say what it is tied to")
        nodes.append(BIAS_PORTS[port].format(r=name))
    return nodes


def array_nodes(name):
    return [ARRAY_PORTS.get(port, "d_{r}").format(r=name) for port in ports(ARRAY, "jewdac_array")]


def range_lines(name):
    iref, ibc, _ = RANGES[name]
    device = unit()
    lines = [
        f"* ---- {TITLE[name]}",
        f"isk_{name} iref_{name} vss {iref}",
        "* the vbc generator's 4 LSB (ibc), which the V-to-I sources in the DAC; pd held low",
        f"iibc_{name} vdd ibc_{name} {ibc}",
        f"xbias_{name} " + " ".join(bias_nodes(name)) + " jewdac_bias",
        f"xarr_{name} " + " ".join(array_nodes(name)) + " jewdac_array",
        f"e_{name} d_{name} 0 er_{name} 0 1",
        f"* {COPIES} test units, each through its own 0 V sense source",
    ]
    for k in range(COPIES):
        lines.append(f"XT{name}{k} s{name}{k} vbp_{name} vdd vdd {device}")
        lines.append(f"vm{name}{k} s{name}{k} d_{name} 0")
    return lines


def control_lines(name):
    _, _, lsb = RANGES[name]
    lines = [f"* {'high' if name == 'hi' else 'low'} range: the mean, then the spread about it",
             "let total = 0",
             "let squares = 0"]
    for step in ("let total = total + i(vm{r}{{$&k}})",
                 "let squares = squares + (i(vm{r}{{$&k}}) - average) ^ 2"):
        lines += ["let k = 0", f"while k < {COPIES}", "  " + step.format(r=name), "  let k = k + 1", "end"]
        if step.startswith("let total"):
            lines.append(f"let average = total / {COPIES}")
    lines += [
        f"let sigma = sqrt(squares / {COPIES - 1})",
        "let pct = 100 * sigma / average",
        f"let unit_lsb = average / {lsb}",
        f'echo "sigma_{name}_pct = $&pct"',
        f'echo "unit_{name}_lsb = $&unit_lsb"',
    ]
    return lines


def deck():
    lines = [
        "jewdac unit mismatch: within-run spread of unit currents in both ranges (review finding F5)",
        "* GENERATED by scripts/gen_unit_mismatch.py: edit the generator, not this file.",
        f"* Each range has its own bias block and unit array (for the reference units and vbp) and {COPIES}",
        "* separate test units, exact copies of the array unit, gates on that range's vbp. Each test",
        "* unit's drain goes through its own 0 V sense source to a node held by an ideal buffer at the",
        "* reference element's drain voltage er, so the test units see the array's own VSG and VSD.",
        f"* {COPIES} copies, so that the estimate's own spread (~{1.3 / (2 * (COPIES - 1)) ** 0.5:.2f} %-points at 1.3 %) "
        "does not decide the",
        "* row (the generator's notes; design failure notes, entry 54).",
        "* Prints sigma_hi_pct and sigma_lo_pct = 100 sigma(I)/mean(I) over the test units of one run,",
        "* and the mean unit current in LSB (unit_hi_lsb, unit_lo_lsb). Run with samples for mismatch.",
        ".option reltol=1e-6",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
    ]
    lines += range_lines("hi")
    lines += range_lines("lo")
    lines += [".control", "set num_threads=1", "op", ""]
    lines += control_lines("hi")
    lines.append("")
    lines += control_lines("lo")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    text = deck()
    if "--check" in argv:
        same = OUT.exists() and OUT.read_text() == text
        print(f"{OUT.relative_to(ROOT)}: {'up to date' if same else 'differs: regenerate'}")
        return 0 if same else 1
    OUT.write_text(text)
    print(f"wrote {OUT.relative_to(ROOT)}: {COPIES} test units a range")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
