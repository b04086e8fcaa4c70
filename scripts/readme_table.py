#!/usr/bin/env python3
"""README key figures from a sign-off run.

    python3 scripts/readme_table.py --run . --readme README.md          (make readme-table)
    python3 scripts/readme_table.py --run . --print                     (both blocks, on stdout)

Writes two blocks of the README, each between its marks, from the run: what the sign-off covers
(COVER_BEGIN, COVER_END: its corners, where and how many mismatch runs each bench took, the fast
cold corner, the full scale's move over temperature) and the table of key figures (MARK_BEGIN,
MARK_END). Reads the configuration (signoff/jewdac.toml and the limits file it includes: each row's
limit and unit), the run's spec/values.csv (build/signoff/jewdac/spec/values.csv: every row's figure
at every corner and mismatch run) and signoff/pending, through the datasheet generator's readers. For
each key row (KEY):
  typ    its value at tt with nominal devices, or the median of its mismatch runs where it has only those
         (the mean, for a row judged by its 3-sigma spread);
  worst  its worst point (datasheet.WORST_WORDS), with where it was: a drift row's place is the
         temperature at which its figure was taken (the trim bench's trim_walk.txt);
  limit  from the configuration; source: what was simulated (X, S, M, as the datasheet says) and the bench.
A key row missing from the configuration or from values.csv, or a README without both pairs of marks,
is an error: the script says what is missing and exits 1, and writes nothing.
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
COVER_BEGIN = "<!-- coverage: written by scripts/readme_table.py (make readme-table); do not edit by hand -->"
COVER_END = "<!-- end of coverage -->"

# The key rows: the specification's binding rows, drift over temperature, the supply detector's
# thresholds and the power sequence.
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
    ("detector_fall", "supply at which the supply detector powers the DAC down, supply falling"),
    ("detector_rise", "supply at which the supply detector lets the DAC start, supply rising"),
    ("pd_supply", "supply current in power-down (tt and the slow corners)"),
    ("wake_ready", "pd falling to ready"),
]


def read_run(root, config):
    cfg = ds.load_config(root, config)
    out = ds.run_folder(root, cfg["name"])
    report = ds.read_report(out)
    values = ds.read_values(ds.values_file(root, out), cfg["rows"])
    return cfg, out, report, values


def table(root, config=ds.CONFIG):
    """The Markdown lines of the key-figures table, from the run under root."""
    cfg, out, report, values = read_run(root, config)
    lacking = [f"{name} (not in the configuration)" for name, _ in KEY if name not in cfg["rows"]]
    lacking += [f"{name} (no figure in values.csv)" for name, _ in KEY if name in cfg["rows"] and not values.get(name)]
    if lacking:
        ds.fail("the key figures need every key row, and this run lacks: " + "; ".join(lacking))
    commit, _, dirty = ds.checkout(root)
    lines = [f"Key figures of the sign-off run in `{os.path.relpath(out, root)}` (`signoff run {config}`, "
             f"verdict SIGNOFF {report['verdict']}), made in a checkout of {ds.checkout_words(commit, dirty)}. "
             "Typ: at tt with nominal devices, or the median of the mismatch runs where the row has only those. "
             f"Worst, and where it was: {ds.WORST_WORDS}; a drift row's place names the temperature at which "
             "its figure was taken. Source: X the unit array simulated from its capacitance-only extraction and the "
             "other blocks from their schematics, S schematics only. Every row, with its conditions and its "
             "least and greatest: the datasheet, [doc/datasheet.md](doc/datasheet.md), section \"Electrical "
             "characteristics\".", "",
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
                     f"{ds.fmt(worst)} | {ds.place(cfg, out, name, where)} | {ds.limit_words(row)} | "
                     f"{ds.cell(row.get('unit', ''))} | {letter}, `{bench}` |")
    return lines


def pending_keys(root):
    path = root / "signoff" / "pending"
    if not path.is_file():
        ds.fail(f"no {path}")
    return [line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def coverage(root, config=ds.CONFIG):
    """The Markdown lines of what the sign-off covers, from the run under root."""
    cfg, out, report, values = read_run(root, config)
    corners = cfg["corners"]
    words = []
    for c in corners:
        passive = "" if c.get("res", "typ") in ("typ", "typical", "nom") else f"; {c['res']} resistors and capacitors"
        words.append(f"{c['name']} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C{passive})")
    text = (f"What the sign-off covers (the run in `{os.path.relpath(out, root)}`, verdict SIGNOFF "
            f"{report['verdict']}): the corners {', '.join(words)}.")
    # mismatch runs: how many each bench took, and at which corners
    runs, where = {}, set()
    for name, vals in values.items():
        bench = cfg["rows"][name]["figure"].split(".")[0]
        samples = {ds.parse_where(w)[1] for w, _, _ in vals} - {None}
        # a statistic row ('tt, 3sigma of 20 samples') names how many runs it took, not which
        counts = [ds.statistic(w)[1] for w, _, _ in vals if ds.statistic(w)]
        if counts:
            samples |= set(range(1, max(counts) + 1))
        if samples:
            runs.setdefault(bench, set()).update(samples)
            where.update(ds.parse_where(w)[0] for w, _, _ in vals
                         if ds.parse_where(w)[1] is not None or ds.statistic(w))
    if runs:
        by_count = {}
        for bench, samples in runs.items():
            by_count.setdefault(len(samples), []).append(bench)
        parts = [f"{n} runs for {', '.join(f'`{b}`' for b in sorted(benches))}"
                 for n, benches in sorted(by_count.items(), reverse=True)]
        at = " and ".join(sorted(where))
        text += f" Mismatch is simulated at {at} only: " + "; ".join(parts) + "."
    else:
        text += " The run holds no mismatch run."
    if not any(c["process"] == "ff" and c["temp"] <= -40 for c in corners):
        rows = [k for k in pending_keys(root) if "fast-cold" in k or "fast_cold" in k]
        text += (" The fast cold corner (ff, 1.98 V, -40 C) is not one of them"
                 + (f": its sweep is open (`signoff/pending`, row{'s' if len(rows) > 1 else ''} "
                    + ", ".join(rows) + ")." if rows else "."))
    drift = [n for n, row in cfg["rows"].items() if row["figure"].endswith(".drift_lsb") and values.get(n)]
    if drift:
        nums = [v for n in drift for _, v, _ in values[n]]
        unit = cfg["rows"][drift[0]].get("unit", "")
        text += (f" Full scale is trimmed at 27 C; with that trim code kept it moves {ds.fmt(min(nums))} to "
                 f"{ds.fmt(max(nums))} {unit} from its 27 C value at -40 C or 85 C (rows "
                 + ", ".join(drift) + ").")
    return [text]


def replace_between_marks(text, lines, path="README", begin=MARK_BEGIN, end=MARK_END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        ds.fail(f"{path} must hold each of these marks once, in order:\n  {begin}\n  {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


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
        cover = coverage(root, a.config)
        if a.show:
            print("\n".join(cover + [""] + lines))
            return 0
        readme = Path(a.readme)
        if not readme.is_file():
            ds.fail(f"no {readme}")
        text = replace_between_marks(readme.read_text(), cover, readme, COVER_BEGIN, COVER_END)
        readme.write_text(replace_between_marks(text, lines, readme))
    except ds.DatasheetError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    print(f"{PROG}: wrote what the sign-off covers and the key figures into {a.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
