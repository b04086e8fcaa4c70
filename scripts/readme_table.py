#!/usr/bin/env python3
"""Writes the README's table of key figures from a sign-off run.

    python3 scripts/readme_table.py --run . --readme README.md          (make readme-table)
    python3 scripts/readme_table.py --run . --print                     (the table alone, on stdout)

Reads the configuration (signoff/jewdac.toml and the limits file it includes: each row's limit and
unit) and the run's spec/values.csv (build/signoff/jewdac/spec/values.csv: every row's figure at
every corner and mismatch run), through the datasheet generator's readers. For each key row (KEY):
  typ    its value at tt with nominal devices, or the median of its mismatch runs where it has only those;
  worst  its worst point over every corner and mismatch run, by its limit: the least against a lone
         min, the farthest from the middle of a window, the greatest against a lone max, and the
         largest in magnitude for a reported row (never its tt value by default), with where it was;
  limit  from the configuration; source: what was simulated (X, S, M, as the datasheet says) and the bench.
The table replaces what stands between the two key-figures marks of the README (MARK_BEGIN, MARK_END).
A key row missing from the configuration or from values.csv, or a README without both marks, is an
error: the script says what is missing and exits 1, and writes nothing.
"""
import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import datasheet as ds  # noqa: E402

PROG = "scripts/readme_table.py"
MARK_BEGIN = "<!-- key figures: written by scripts/readme_table.py (make readme-table); do not edit by hand -->"
MARK_END = "<!-- end of key figures -->"

# The key rows: the specification's binding rows, drift over temperature, and the power sequence.
KEY = [
    ("dnl_lo", "DNL, low range, 20 mismatch runs, unit array extracted"),
    ("dnl_hi", "DNL, high range, 20 mismatch runs, unit array extracted"),
    ("inl_lo", "endpoint INL, low range, 20 mismatch runs"),
    ("inl_hi", "endpoint INL, high range, 20 mismatch runs"),
    ("fs_trim_lo", "full-scale error after trim at 27 C, low range, each process and supply corner"),
    ("fs_trim_hi", "full-scale error after trim at 27 C, high range, each process and supply corner"),
    ("untrimmed_lo", "full-scale error before trim, low range (inside the +-20 % trim span)"),
    ("untrimmed_hi", "full-scale error before trim, high range (inside the +-20 % trim span)"),
    ("drift_lo", "full-scale move at -40 C or 85 C, 27 C trim kept, low range"),
    ("drift_hi", "full-scale move at -40 C or 85 C, 27 C trim kept, high range"),
    ("compliance_hi", "output current move, output 0 to 0.7 V, code 255, high range, ss_cold"),
    ("settle_lo", "127 to 128 settling to 0.5 LSB, low range"),
    ("settle_hi", "127 to 128 settling to 0.5 LSB, high range"),
    ("power", "static supply power less VDD times the array current, worse range"),
    ("rct_lo", "INL rebuilt by rct against the full sweep, low range"),
    ("rct_hi", "INL rebuilt by rct against the full sweep, high range"),
    ("pd_supply", "supply current in power-down (tt and the slow corners)"),
    ("wake_ready", "pd falling to ready"),
]


def table(root, config=ds.CONFIG):
    """The Markdown lines of the key-figures table, from the run under root."""
    cfg = ds.load_config(root, config)
    out = ds.run_folder(root, cfg["name"])
    report = ds.read_report(out)
    values = ds.read_values(ds.values_file(root, out), cfg["rows"])
    lacking = [f"{name} (not in the configuration)" for name, _ in KEY if name not in cfg["rows"]]
    lacking += [f"{name} (no figure in values.csv)" for name, _ in KEY if name in cfg["rows"] and not values.get(name)]
    if lacking:
        ds.fail("the key figures need every key row, and this run lacks: " + "; ".join(lacking))
    commit = ds.git(root, "rev-parse", "HEAD")[:12]
    lines = [f"Key figures of the sign-off run in `{os.path.relpath(out, root)}` (`signoff run {config}`, "
             f"verdict SIGNOFF {report['verdict']}, checkout at commit {commit}). Typ: at tt with nominal "
             "devices, or the median of the mismatch runs where the row has only those. Worst: the worst point "
             "over every corner and mismatch run that the row ran at, by its limit (the largest in magnitude "
             "where it has none), and where it was. Source: X the unit array from its capacitance-only "
             "extraction and the other blocks from their schematics, S schematics only. Every row, with its "
             "conditions and its least and greatest: the datasheet, doc/datasheet.md (section \"Electrical "
             "characteristics\"), and the sign-off's own table below.", "",
             "| figure (row) | typ | worst | where | limit | unit | source |", "|---|---|---|---|---|---|---|"]
    sources = {}
    for name, words in KEY:
        row, vals = cfg["rows"][name], values[name]
        typ, mark = ds.typical(vals)
        where, worst, _ = ds.worst_point(row, vals)
        bench = row["figure"].split(".")[0]
        if bench not in sources:
            sources[bench] = ds.bench_source(cfg, out, bench)
        letter = {"extraction": "X", "schematic": "S", "model": "M", **ds.LOGIC_SOURCES}.get(sources[bench], "?")
        lines.append(f"| {ds.cell(words)} (`{name}`) | {ds.fmt(typ) + mark if typ is not None else ''} | "
                     f"{ds.fmt(worst)} | {where} | {ds.limit_words(row)} | {ds.cell(row.get('unit', ''))} | "
                     f"{letter}, `{bench}` |")
    return lines


def replace_between_marks(text, lines, path="README"):
    if text.count(MARK_BEGIN) != 1 or text.count(MARK_END) != 1 or text.index(MARK_BEGIN) > text.index(MARK_END):
        ds.fail(f"{path} must hold each key-figures mark once, in order:\n  {MARK_BEGIN}\n  {MARK_END}")
    head, rest = text.split(MARK_BEGIN)
    _, tail = rest.split(MARK_END)
    return head + MARK_BEGIN + "\n" + "\n".join(lines) + "\n" + MARK_END + tail


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.splitlines()[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", required=True, help="project root of the sign-off run (e.g. .)")
    ap.add_argument("--readme", help="the README whose key-figures marks the table goes between")
    ap.add_argument("--print", dest="show", action="store_true", help="print the table instead")
    ap.add_argument("--config", default=ds.CONFIG)
    a = ap.parse_args(argv)
    if not a.readme and not a.show:
        ap.error("give --readme FILE or --print")
    try:
        root = Path(a.run).resolve()
        if not root.is_dir():
            ds.fail(f"the run folder {a.run} does not exist")
        lines = table(root, a.config)
        if a.show:
            print("\n".join(lines))
            return 0
        readme = Path(a.readme)
        if not readme.is_file():
            ds.fail(f"no {readme}")
        readme.write_text(replace_between_marks(readme.read_text(), lines, readme))
    except ds.DatasheetError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    print(f"{PROG}: wrote the key figures into {a.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
