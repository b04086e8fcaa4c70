"""Datasheet and README generators on small runs

The datasheet generator (scripts/datasheet.py) on small runs made here, from the project's own
configuration: it refuses a missing run, a missing or garbled values.csv, a sweep file that is not the
run's, a short trim-law curve, a top cell whose pins it does not describe and a run without every row
of its power benches; it prints another row that the run lacks as "not in this run", takes a new row
of a power bench into its power section, of a supply detector's bench into that section and any other
new row under "Other rows", and removes a plot of an earlier generation that this run cannot make. It
opens with the design (its blocks' ports read from the cells) and ends with the provenance (the commit
checked out and its uncommitted changes); the supply detector's section reads the thresholds' spread
from the 3-sigma rows and says what the absent reference did, or that the run lacks it; the
reference's pin voltage, its tolerance and the source resistances it allows are derived from the
rows, and a slope row whose point at Rs = 0 found the DAC off is said to be no slope; the power
section gives ready per range, the brown-out, device voltages and the long sleep; its open items are
the pending list and the open entries of the failure notes, titles over two lines included; a drift
row's place is the temperature of its figure. The README's generated blocks (scripts/readme_table.py)
are checked on the same runs, and the README and the datasheet's simulator settings against the
benches."""

import json
import re
import tomllib
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet as ds  # noqa: E402
import readme_table as rt  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

PROJECT = tomllib.loads((ROOT / "signoff/jewdac.toml").read_text())


def toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    return "{" + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + "}"


def entries_toml(bench_pattern, kinds=("bench", "spec")):
    """The [[bench]] and [[spec]] entries of the project's configuration whose bench matches the
    pattern (datasheet.POWER_BENCH, datasheet.DETECTOR_BENCH), as TOML: the rows are the
    configuration's own, kept in one place."""
    text = ""
    for kind, entries, bench in (("bench", PROJECT.get("bench", []), lambda e: e["name"]),
                                 ("spec", PROJECT.get("spec", []), lambda e: e["figure"].split(".")[0])):
        if kind not in kinds:
            continue
        for entry in entries:
            if bench_pattern.match(bench(entry)):
                text += f"\n[[{kind}]]\n" + "".join(f"{k} = {toml_value(v)}\n" for k, v in entry.items())
    return text


def power_names():
    """The configuration's rows of the power benches."""
    return [r["name"] for r in PROJECT["spec"] if ds.POWER_BENCH.match(r["figure"].split(".")[0])]


def power_lines(root, skip=()):
    """values.csv lines for every row of the power benches (datasheet.POWER_BENCH) of the project's
    configuration at each of its corners; 'name' or 'name@corner' in skip leaves it out. tt holds the
    smallest figure, ff_hot the largest (worst)."""
    cfg = ds.load_config(root, ds.CONFIG)
    corners = [c["name"] for c in cfg["corners"]]
    out = ""
    for name, row in cfg["rows"].items():
        if not ds.POWER_BENCH.match(row["figure"].split(".")[0]):
            continue
        unit = row.get("unit", "")
        for i, corner in enumerate(row.get("corners") or corners):
            if name in skip or f"{name}@{corner}" in skip:
                continue
            i = corners.index(corner)
            value = {"us": 10.0 + i, "uA": 0.1 + 0.2 * i, "nA": 0.01 * (i + 1), "V": 0.01 * i}.get(unit, 0.1 * (i + 1))
            out += f"{name},{corner},{value:g},{unit},schematic\n"
    return out


# The supply detector's rows as signoff writes them (made-up figures): a 3sigma row is its two ends,
# "tt, 3sigma of 20 samples", mean - 3 sigma and mean + 3 sigma.
DETECTOR_LINES = (
    "detector_fall,tt,1.542,V,schematic\ndetector_fall,ss_cold,1.541,V,schematic\n"
    "detector_fall_mc,\"tt, 3sigma of 20 samples\",1.5193,V,schematic\n"
    "detector_fall_mc,\"tt, 3sigma of 20 samples\",1.5709,V,schematic\n"
    "detector_rise,tt,1.587,V,schematic\ndetector_rise,ss_cold,1.586,V,schematic\n"
    "detector_rise_mc,\"tt, 3sigma of 20 samples\",1.5644,V,schematic\n"
    "detector_rise_mc,\"tt, 3sigma of 20 samples\",1.6176,V,schematic\n"
    "detector_vref_absent,tt,1,count,schematic\ndetector_ramp,tt,0,count,schematic\n"
    "detector_hysteresis,tt,45,mV,schematic\ndetector_lag,tt,0.356,us,schematic\n"
    "detector_supply,tt,3.40,uA,schematic\n"
    "supply_floor_lo,tt,1.25,V,schematic\nsupply_floor_hi,tt,1.46,V,schematic\n"
    "supply_fall_lo,tt,1.52,V,schematic\nsupply_fall_hi,tt,1.52,V,schematic\n"
    "supply_rise_lo,tt,1.58,V,schematic\nsupply_rise_hi,tt,1.58,V,schematic\n"
    "supply_error_lo,tt,0.07,LSB,schematic\nsupply_error_hi,tt,0.25,LSB,schematic\n"
    "supply_ready_lo,tt,1,count,schematic\nsupply_ready_hi,tt,1,count,schematic\n"
    "vref_absent_ready,tt,0.002,V,schematic\nvref_absent_out,tt,0.03,LSB,schematic\n")


@pytest.fixture
def run(tmp_path):
    """A project root with the configuration, the pending list, the cells and the power-up decks,
    committed, and an empty sign-off run folder (report.json, no values.csv yet)."""
    root = tmp_path / "proj"
    rels = ["signoff/jewdac.toml", "signoff/jewdac.limits.toml", "signoff/pending", "rtl/jewdac_ctrl.sv",
            "flow/constraint.sdc", "doc/failures.md"]
    rels += [str(f.relative_to(ROOT)) for f in sorted((ROOT / "cells").glob("*.spice"))]
    rels += [str(f.relative_to(ROOT)) for f in sorted((ROOT / "benches").glob("powerup*.sp"))]
    rels += [str(f.relative_to(ROOT)) for f in sorted((ROOT / "benches").glob("brownout*.sp"))]
    for rel in rels:
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@example.org"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "-A"], check=True)
    subprocess.run(git + ["commit", "-qm", "test"], check=True)
    out = root / "build" / "signoff" / "jewdac"
    (out / "spec").mkdir(parents=True)
    (out / ".signoff").touch()
    (out / "report.json").write_text(json.dumps({"version": "test", "verdict": "OPEN", "inputs": {}}))
    wakeup_logs(root)
    return root


def wakeup_logs(root, skip=()):
    for i, corner in enumerate(CORNERS):
        folder = root / "build/signoff/jewdac/spec/wakeup" / corner
        folder.mkdir(parents=True, exist_ok=True)
        text = "" if corner in skip else f"pd_logic_ua = {0.02 * (i + 1):g}\n"
        (folder / "run.log").write_text(text + "ngspice-45 done\n")


def generate(root, tmp_path):
    return ds.main(["--run", str(root), "-o", str(tmp_path / "ds.md"), "--img", str(tmp_path / "img")])


def values(root, text, power=True, skip=()):
    """values.csv: the text, then (power) every power-up and power-down row but those in skip."""
    (root / "build/signoff/jewdac/spec/values.csv").write_text(text + (power_lines(root, skip) if power else ""))


def test_missing_run_folder_fails(tmp_path, capsys):
    assert generate(tmp_path / "nowhere", tmp_path) == 1
    assert "does not exist" in capsys.readouterr().err


def test_root_without_a_signoff_run_fails(run, tmp_path, capsys):
    shutil.rmtree(run / "build")
    assert generate(run, tmp_path) == 1
    assert "no sign-off run folder" in capsys.readouterr().err


def test_missing_values_fails(run, tmp_path, capsys):
    assert generate(run, tmp_path) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "ds.md").exists()


def test_missing_report_fails(run, tmp_path, capsys):
    values(run, HEADER)
    (run / "build/signoff/jewdac/report.json").unlink()
    assert generate(run, tmp_path) == 1
    assert "report.json" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [
    ("row,where,value\n", "first line"),
    (HEADER + "power,tt,sixty,uW,schematic\n", "unparsed value"),
    (HEADER + "power,tt,64\n", "unparsed line"),
    (HEADER + "power,tt,nan,uW,schematic\n", "not a finite number"),
    (HEADER + "no_such_row,tt,1,uW,schematic\n", "not in the configuration"),
    (HEADER + "power,tt,64,mW,schematic\n", "configuration says"),
])
def test_garbled_values_fail(run, tmp_path, capsys, text, words):
    values(run, text)
    assert generate(run, tmp_path) == 1
    assert words in capsys.readouterr().err


def test_missing_rows_are_printed_as_not_in_this_run(run, tmp_path):
    # the specification's rows and the power rows alone: the project's own rows (model_lo_mc among
    # them) are absent
    (run / "signoff/jewdac.toml").write_text('include = "signoff/jewdac.limits.toml"\n' + entries_toml(ds.POWER_BENCH))
    values(run, HEADER + "power,tt,64.3,uW,schematic\n")
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    assert text.startswith("# jewdac datasheet\n\nGenerated by `scripts/datasheet.py`")
    assert commit[:12] in text.split("\n## ")[-1]
    assert "| 64.30 | 64.30 | 64.30 | uW | <= 150 | met |" in text
    assert "(`model_lo`) | | | | | LSB | <= 0.15 | not in this run |" in text
    assert "(`model_lo_mc`) | | | | | | | not in this run (no such row in the configuration)" in text
    assert "- row dnl_lo: no figure in values.csv" in text
    # the detector's section says that the configuration holds none of its rows
    detector = text.split("\n## Supply detector and ready")[1].split("\n## ")[0]
    assert "The configuration holds no row of the supply detector or the supply sweeps: not in this run." in detector


def test_pins_must_match_the_top_cell(run, tmp_path, capsys):
    values(run, HEADER)
    spice = run / "cells/jewdac.spice"
    spice.write_text(spice.read_text().replace(" out dump ready\n", " out dump ready extra\n", 1))
    assert generate(run, tmp_path) == 1
    assert "pin table" in capsys.readouterr().err


def sweep_run(root, seed, currents):
    folder = root / "build/signoff/jewdac/spec/sweep_lo" / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    codes = np.arange(255, -1, -1)
    (folder / "sweep_currents.txt").write_text(
        "".join(f" {c:.12e}  {c:.12e}  {c:.12e}  {currents[c]:.12e} \n" for c in codes))


def test_sweep_file_must_agree_with_values(run, tmp_path, capsys):
    rng = np.random.default_rng(1)
    cur = 62.75e-9 * (np.arange(256) + np.cumsum(rng.normal(0, 0.05, 256)))
    dnl, inl = ds.core.linearity(cur)
    worst_dnl = float(np.max(np.abs(dnl)))
    sweep_run(run, 1, cur)
    values(run, HEADER + f"dnl_lo,tt sample 1,{worst_dnl:.6g},LSB,schematic\n")
    assert generate(run, tmp_path) == 0
    assert (tmp_path / "img" / "ds_linearity_lo.png").is_file()
    values(run, HEADER + f"dnl_lo,tt sample 1,{worst_dnl * 1.01:.6g},LSB,schematic\n")
    assert generate(run, tmp_path) == 1
    assert "not the run's" in capsys.readouterr().err


def test_short_sweep_file_fails(run, tmp_path, capsys):
    sweep_run(run, 1, 62.75e-9 * np.arange(256))
    path = run / "build/signoff/jewdac/spec/sweep_lo/tt_sample_1/sweep_currents.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    values(run, HEADER)
    assert generate(run, tmp_path) == 1
    assert "not 0..255" in capsys.readouterr().err


def test_trim_law_file_must_hold_every_code(run, tmp_path, capsys):
    folder = run / "build/signoff/jewdac/spec/trim_law/tt"
    folder.mkdir(parents=True)
    steps = np.arange(0, 62.125, 0.125)           # stops at code 62
    (folder / "trim_law_lo.txt").write_text("".join(f" {s:.6e}  {16e-6 * 1.0065 ** (s - 28):.9e}\n" for s in steps))
    values(run, HEADER)
    assert generate(run, tmp_path) == 1
    assert "not 0..63" in capsys.readouterr().err


def test_a_plot_this_run_cannot_make_is_removed(run, tmp_path):
    (tmp_path / "img").mkdir()
    stale = tmp_path / "img" / "ds_compliance.png"
    stale.write_bytes(b"an earlier run's plot")
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    assert not stale.exists()
    assert "Not in this run: the compliance bench" in (tmp_path / "ds.md").read_text()


# ---- the design first, the provenance last; the power-up and power-down section --------------------

def sections(text):
    return [line[3:] for line in text.splitlines() if line.startswith("## ")]


def test_design_first_provenance_last(run, tmp_path):
    values(run, HEADER + "power,tt,64.3,uW,schematic\n")
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    heads = sections(text)
    assert heads[:2] == ["What it is", "Pins"] and heads[-1] == "Provenance"
    assert "### Blocks" in text.split("## Pins")[0] and "ready <-- bias up" in text
    pins = text.split("## Pins")[1].split("\n## ")[0]
    assert "`pd`" in pins and "`ready`" in pins and "vdd vss vref rng pd t5" in pins
    prov = text.split("\n## Provenance")[1]
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    assert commit[:12] in prov and "signoff test" in prov and "ngspice 45 (the run's logs)" in prov
    assert commit[:12] not in text.split("\n## ")[0]


def test_power_section_from_the_rows(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    sec = text.split("\n## Power-up and power-down")[1].split("\n## ")[0]
    names = power_names()
    assert {"powerup_ready_lo", "powerup_ready_hi", "wake_ready", "sleep_ready", "brownout_error_hi"} <= set(names)
    for name in names:
        assert f"(`{name}`)" in sec
    assert "SETTLE_CYCLES = 200" in sec and "10 MHz clock (20 us" in sec
    # ready at its slowest (ff_hot, 13 us) + two clock cycles + 20 us
    for name in ("powerup_ready_lo", "powerup_ready_hi"):
        assert f"`{name}`: at the slowest (ff_hot) the controller releases the code 33.20 us after the end" in sec
    assert "`wake_ready`: at the slowest (ff_hot) the controller releases the code 33.20 us after `pd` falls" in sec
    assert "`sleep_ready`: at the slowest (ff_hot) the controller releases the code 33.20 us after `pd` falls" in sec
    assert "0.02000 uA (tt), 0.04000 uA (ss_cold), 0.06000 uA (ss_hot), 0.08000 uA (ff_hot)" in sec
    assert "`powerup_release_lo`: 0.1000 to 0.4000 LSB; worst 0.4000 LSB (ff_hot; limit <= 0.5 LSB)" in sec
    assert "limit <= 50 us" in sec and "limit <= 10 uA" in sec
    # the range is said in the row's words, and the rows of a range sit together
    assert "1 us supply ramp: end of the ramp to ready's last rise, low range (`powerup_ready_lo`)" in sec
    assert names.index("powerup_ready_lo") < names.index("powerup_ready_hi")
    for gone in ("powerup_settle", "powerup_peak`", "powerup_peak_code0", "`powerup_ready`", "`powerup_rails`"):
        assert gone not in text


def test_pin_timing_without_the_controller(run, tmp_path):
    values(run, HEADER + "settle_lo,tt,16.0,ns,schematic\nsettle_lo,ff_hot,15.7,ns,schematic\n")
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    sec = text.split("\n### Pin timing without the controller")[1].split("\n### ")[0]
    rows = {line.split(" | ")[0].lstrip("| "): line for line in sec.splitlines() if line.startswith("| `")}
    # the ramps the power-up decks run, with the state of each bench's rows
    ramp = rows["`vdd` ramps up (`vref` up, `pd` low)"]
    assert ("1 us (`powerup_lo`, `powerup_hi`: every row met), 1 ms (`powerup_slow_lo`, `powerup_slow_hi`: "
            "every row met)") in ramp
    assert ds.BETWEEN_RAMPS + " (rising threshold not in this run, `detector_rise`; the wake-up rows `wake_ready`, " \
        "`wake_release`, run at a steady supply)" in ramp
    up = rows["`vdd` up to `ready` high, each range"]
    assert "`powerup_ready_lo`: 10.00 to 13.00 us; worst 13.00 us (ff_hot)" in up and "`powerup_ready_hi`: 10.00" in up
    # ready can fall back in the low range: every row of its rise times the last rise
    assert "wait for `ready`'s last rise: " + ds.READY_REPEATS + "; the rows time the last rise" in up
    wake = rows["`pd` falling to `ready` high (after 24 us of power-down; after a long sleep)"]
    assert "`wake_ready`: 10.00 to 13.00 us" in wake and "`sleep_ready`: 10.00 to 13.00 us" in wake
    assert "`wake_ready` and `sleep_ready` are the low range's last rise" in wake
    valid = rows["`ready` high to the output valid"]
    assert "wait 20.00 us from `ready`'s last rise" in valid and "a fall of `ready` starts the wait again" in valid and "`powerup_release_lo`" in valid and "`wake_release`" in valid
    assert "`sleep_release`" in valid and "`brownout_release_hi`" in valid
    dip = rows["`vdd` dips below the detector's falling threshold (brown-out)"]
    assert "`brownout_ready_low_lo`" in dip and "`brownout_error_hi`" in dip
    assert "`vref_absent_ready`: not in this run" in rows["`vref` absent or late"]
    assert "every element sits on `dump` until `ready` rises" in rows["`d` while `ready` is low"]
    assert ds.PD_OFF_WORDS in rows["`pd` rising to the output off"] and "`pd_out`" in rows["`pd` rising to the output off"]
    assert "`settle_lo`: 15.70 to 16.00 ns" in rows["`d` step, `ready` high"]
    assert "`range_settle_hilo`: not in this run" in rows["`rng` change"]
    # the procedure states the ramps too
    proc = text.split("\n## Power-up and trim procedure")[1].split("\n## ")[0]
    assert "linearly from 0 V in 1 us (`powerup_lo`, `powerup_hi`: every row met), 1 ms (" in proc
    assert ds.BETWEEN_RAMPS in proc


def test_a_ramp_whose_rows_fail_says_so(run, tmp_path):
    values(run, HEADER + "".join(l.replace(",0.01,V,", ",0.5,V,") + "\n" for l in power_lines(run).splitlines()
                                 if l.startswith("powerup_slow_rails_lo,ss_cold")), skip=("powerup_slow_rails_lo@ss_cold",))
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    assert "1 ms (`powerup_slow_lo`, `powerup_slow_hi`: not met: `powerup_slow_rails_lo`)" in text


# ---- the supply detector and ready ------------------------------------------------------------------

def detector_section(tmp_path):
    text = (tmp_path / "ds.md").read_text()
    return text.split("\n## Supply detector and ready")[1].split("\n## ")[0]


def test_a_statistic_row_is_read_as_its_two_ends():
    assert ds.parse_where("tt, 3sigma of 20 samples") == ("tt", None, "3sigma of 20 samples")
    assert ds.statistic("tt, 3sigma of 20 samples") == ("3sigma", 20) and ds.statistic("tt sample 3") is None
    vals = [("tt, 3sigma of 20 samples", 1.5193, "schematic"), ("tt, 3sigma of 20 samples", 1.5709, "schematic")]
    mean, sigma, n = ds.spread(vals)
    assert abs(mean - 1.5451) < 1e-9 and abs(sigma - 0.0086) < 1e-9 and n == 20
    assert ds.typical(vals) == (mean, " (mean)")
    assert ds.conditions(vals) == "20 mismatch runs, tt: mean - 3 sigma and mean + 3 sigma"


def test_detector_section_from_the_rows(run, tmp_path):
    values(run, HEADER + DETECTOR_LINES)
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    heads = sections(text)
    assert heads.index("Supply detector and ready") < heads.index("Power-up and power-down")
    sec = detector_section(tmp_path)
    assert sec.startswith("\n\n`ready` is high when three things hold: `pd` is low; the supply detector finds the "
                          "supply above its threshold and the reference present; and a replica of one element's "
                          "path carries 90 % of its current")
    # thresholds over the corners, and the mismatch runs' spread from the 3sigma rows
    assert "falling 1.541 to 1.542 V (`detector_fall`, limit >= 1.48 V)" in sec
    assert "rising 1.586 to 1.587 V (`detector_rise`, limit <= 1.62 V)" in sec
    assert ("falling mean 1.545 V, sigma 8.600 mV over 20 runs; mean - 3 sigma 1.519 V (limit >= 1.48 V: met) "
            "(`detector_fall_mc`)") in sec
    assert "rising mean 1.591 V, sigma 8.867 mV over 20 runs; mean + 3 sigma 1.618 V (limit <= 1.62 V: met)" in sec
    # the DAC's floor, the margin, the supply sweeps' error while ready is high
    assert "low range 1.250 V (tt), high range 1.460 V (tt) (`supply_floor_lo`, `supply_floor_hi`)" in sec
    assert "`ready` falls 60.00 to 270.0 mV above the DAC's floor" in sec
    assert ("the largest error while `ready` is high is 0.07000 LSB (tt; limit <= 0.5 LSB) in the low range and "
            "0.2500 LSB (tt; limit <= 0.5 LSB) in the high range") in sec
    assert "low range not in this run and not in this run" in sec      # trims 0 and 63: not in the run
    assert ("With `vref` at 0 V (a reference that is absent, or that comes up after the supply) `ready` stays low "
            "(at most 0.002000 V) and the output stays below 0.5 LSB (at most 0.03000 LSB) (rows vref_absent_ready, "
            "vref_absent_out; tt, a 1 us supply ramp, code 255, both ranges).") in sec
    # every row of the section's benches, the detector's first, none of them under Other rows
    rows = [l.split("(`")[-1].split("`)")[0] for l in sec.splitlines() if l.startswith("| ") and "(`" in l]
    want = [r["name"] for r in PROJECT["spec"] if ds.DETECTOR_BENCH.match(r["figure"].split(".")[0])]
    assert sorted(rows) == sorted(want) and rows[0] == "detector_fall"
    assert "| 20 mismatch runs, tt: mean - 3 sigma and mean + 3 sigma | 1.519 | 1.545 (mean) | 1.571 | V |" in sec
    other = text.split("\n### Other rows")[1].split("\n## ")[0] if "\n### Other rows" in text else ""
    assert not any(f"(`{name}`)" in other for name in want)


# The vref pin's input resistance and the gain's slope at three corners (made-up figures near the
# design's); at ss_hot the slope's point at Rs = 0 found the DAC off, as the bench's log says.
VREF_LINES = ("vref_rin,tt,399.386,kOhm,schematic\nvref_rin,ss_hot,465.395,kOhm,schematic\n"
              "vref_rin,ff_hot,354.443,kOhm,schematic\n"
              "vref_rs_gain,tt,-0.2438,%/kOhm,schematic\nvref_rs_gain,ss_hot,4.897,%/kOhm,schematic\n"
              "vref_rs_gain,ff_hot,-0.2738,%/kOhm,schematic\n"
              "supply_rise_lo,ss_hot,1.595,V,schematic\nsupply_rise_hi,ss_hot,1.595,V,schematic\n"
              "supply_fall_hi,ff_hot,1.515,V,schematic\n")


def test_reference_tolerance_from_the_detector_rows(run, tmp_path):
    values(run, HEADER + DETECTOR_LINES + VREF_LINES)
    log = run / "build/signoff/jewdac/spec/vref/ss_hot/run.log"
    log.parent.mkdir(parents=True)
    log.write_text("gain_rs10_lo_pct = 3.16576E+06\ngain_rs10_hi_pct = 1.26156E+07\n")
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    pins = [l for l in text.splitlines() if l.startswith("| `vref` |")][0]
    cond = text.split("\n## Operating conditions")[1].split("\n## ")[0]
    ref = text.split("\n## Reference input")[1].split("\n## ")[0]
    det = detector_section(tmp_path)
    # the pin's voltage from its input resistance: 0.400 V Rin / (Rin + 10 kOhm)
    assert "0.400 V through 10 kOhm (0.3890 to 0.3916 V at the pin)" in pins
    assert "0.400 V through 10 kOhm: 0.3890 to 0.3916 V at the pin over the corners (`vref_rin`)" in cond
    # a stiff source: detector_rise (1.586, 1.587 V, the bench's pin at 0.390 V) scaled to 0.400 V
    assert "a stiff 0.400 V source puts the rising threshold at 1.626 to 1.627 V, above the lowest supply of 1.62 V" in pins
    assert "From a stiff 0.400 V source the rising threshold is 1.626 to 1.627 V" in cond
    # the tolerance takes the three-sigma rows (1.6176 V against 1.62 V; 1.5193 V against 1.48 V)
    assert "the pin's voltage within +0.1 % / -2.5 % of that" in cond
    assert "The stated tolerance, +0.1 % / -2.5 % of the pin's voltage, is what the mismatch rows leave" in cond
    assert "With nominal devices the detector alone leaves +2.0 % / -3.9 %" in cond
    assert "`ready` rises at up to 1.595 V (ss_hot;" in cond and "which leaves 1.5 %" in cond
    # mismatch runs at tt only: the whole DAC's thresholds at the other corners, against what is left
    assert ("`ready` rises at ss_hot 15.00 mV above tt (`supply_rise_*`), more than the 2.400 mV left at three "
            "sigma: no run shows a part at ss_hot with mismatch at three sigma starting at 1.62 V") in cond
    assert "it falls at ff_hot 5.000 mV below tt (`supply_fall_*`), which takes about 0.3300 % off" in cond
    # (364.443 / 1.001 - 354.443 = 9.63 kOhm; 364.443 / 0.975 - 354.443 = 19.34 kOhm)
    assert "a source resistance of 9.7 to 19.3 kOhm" in cond
    assert "which gives the reference its tolerance, +0.1 % / -2.5 % of the pin's voltage" in det
    # the slope where the DAC ran, and the corner where the point at Rs = 0 found it off
    assert "-0.2738 to -0.2438 %/kOhm of full scale per kOhm (tt, ff_hot)" in ref
    assert f"At ss_hot the row reads 4.897 %/kOhm, which is no slope" in ref
    assert f"found the output at or below {ds.fmt(1 / (1 + 3.16576e4))} of its value at 10 kOhm" in ref
    assert "(9.7 to 19.3 kOhm with an exact 0.400 V" in ref
    # a log without the figures fails
    log.write_text("ngspice-45 done\n")
    assert generate(run, tmp_path) == 1


def test_reference_constants_are_the_benches():
    fixture = (ROOT / "benches/fixture.inc").read_text()
    detector = (ROOT / "benches/detector.sp").read_text()
    assert re.search(rf"^vrefs vrefs 0 {ds.REF_V:g}$", fixture, re.M)
    assert re.search(rf"^rrefs vrefs vref {ds.REF_RS_KOHM:g}k$", fixture, re.M)
    assert re.search(rf"^vrefs vrefs 0 {ds.REF_V:g}$", detector, re.M)
    assert re.search(rf"^rrefs vrefs vref {ds.REF_RS_KOHM:g}k$", detector, re.M)
    assert re.search(rf"^rdiv vref 0 {ds.DETECTOR_LOAD_KOHM:g}k$", detector, re.M)


def test_detector_section_without_its_rows_says_so(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    sec = detector_section(tmp_path)
    assert ("This run holds none of the rows of the benches `detector`, `supply_lo`, `supply_hi`, `vref_absent`: "
            "every figure below is not in this run.") in sec
    assert ("With `vref` at 0 V (a reference that is absent, or that comes up after the supply): not in this run "
            "(rows vref_absent_ready, vref_absent_out).") in sec
    assert "| as detector_fall over 20 mismatch runs" in sec and "| not in this run |" in sec
    assert "mean 1." not in sec


def test_an_absent_reference_that_lets_ready_rise_says_so(run, tmp_path):
    values(run, HEADER + DETECTOR_LINES.replace("vref_absent_ready,tt,0.002", "vref_absent_ready,tt,1.8"))
    assert generate(run, tmp_path) == 0
    sec = detector_section(tmp_path)
    assert "`ready` rises (up to 1.800 V, limit <= 0.1 V: NOT MET) and the output stays below 0.5 LSB" in sec
    assert "`ready` stays low" not in sec


def test_blocks_and_their_ports_from_the_cells(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    design = (tmp_path / "ds.md").read_text().split("\n## Pins")[0]
    assert "| `jewdac_detector` | `vdd vss pd vref pdi` |" in design
    assert "| `jewdac_bias` | `vdd vss pd iref ibc er vbp vbc ready hold` |" in design
    assert "| `jewdac_swcell` | `vdd vss src vbc sw swb hold out dump` |" in design
    assert "| `jewdac_opamp` |" in design
    bias = run / "cells/jewdac_bias.spice"
    bias.write_text(bias.read_text().replace("vbc ready hold\n", "vbc ready hold extra\n", 1))
    assert generate(run, tmp_path) == 0
    assert "`vdd vss pd iref ibc er vbp vbc ready hold extra`" in (tmp_path / "ds.md").read_text()


def test_unit_copies_are_read_from_the_configuration(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    about = PROJECT["spec"][[r["name"] for r in PROJECT["spec"]].index("unit_sigma_lo")]["about"]
    copies = __import__("re").search(r"(\d+) unit copies", about).group(1)
    line = next(l for l in text.splitlines() if "(`unit_sigma_lo`)" in l)
    assert f"{copies} unit copies on the low range's vbp" in line and "64 units" not in text


def test_brownout_devices_and_sleep_subsections(run, tmp_path):
    bad = "".join(l.replace(",0.03,V,", ",2.1,V,") + "\n" for l in power_lines(run).splitlines()
                  if l.startswith("brownout_devices_hi,ff_hot"))
    values(run, HEADER + bad, skip=("brownout_devices_hi@ff_hot",))
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    power = text.split("\n## Power-up and power-down")[1].split("\n## ")[0]
    brown = power.split("\n### Brown-out")[1].split("\n### ")[0]
    assert "| largest error while `ready` is still high, 10 us edges | 0.4000 LSB (ff_hot; limit <= 0.5 LSB) |" in brown
    assert "(`brownout_lo`, `brownout_hi`: 10 us edges, tt, ss_cold, ss_hot, ff_hot; `brownout_fast_lo`, " in brown
    assert "| largest error while `ready` is still high, 1 us edges |" in brown
    devices = power.split("\n### Device voltages and junctions")[1].split("\n### ")[0]
    line = next(l for l in devices.splitlines() if "(`brownout_devices_hi`, `brownout_junctions_hi`)" in l)
    assert "| 2.100 V (ff_hot; limit <= 1.98 V): NOT MET |" in line and "brown-out to 1.3 V, 10 us edges, high range" in line
    for name in power_names():
        if name.endswith(("_devices", "_devices_lo", "_devices_hi")):
            assert f"(`{name}`, `{name.replace('_devices', '_junctions')}`)" in devices
    sleep = power.split("\n### Wake-up after a long sleep")[1].split("\n### ")[0]
    assert "`wakeup_sleep` starts from the operating point with `pd` high (tt, ff_hot)" in sleep
    assert "`ready` then rises 10.00 to 13.00 us after `pd` falls (`sleep_ready`, limit <= 50 us)" in sleep


def devices_file(root, bench, ramp, ready_at):
    """A power-up run's devices_powerup_0 at tt: the supply ramps in ramp, ready rises at ready_at and the
    output steps to 255 LSB 20 us later."""
    folder = root / "build/signoff/jewdac/spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    lsb = 64e-6 / 255 if bench.endswith("_hi") else 16e-6 / 255
    t = np.linspace(0, ready_at + 40e-6, 200)
    vdd = np.minimum(t / ramp, 1) * 1.8
    ready = np.where(t > ready_at, 1.8, 0.0)
    out = np.where(t > ready_at + 20e-6, 255 * lsb * 4000, 0.0)
    names = ["time", "v(vdd)", "v(dump)", "v(out)", "v(ready)"]
    (folder / "devices_powerup_0").write_text(" ".join(names) + "\n" + "".join(
        f"{a:.6e} {b:.6e} 0 {c:.6e} {d:.6e}\n" for a, b, c, d in zip(t, vdd, out, ready)))


def test_the_power_up_plot_from_the_benches_files(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    assert not (tmp_path / "img/ds_powerup.png").exists()
    assert "- the power-up benches: no devices_powerup_0 at tt: no power-up plot" in (tmp_path / "ds.md").read_text()
    devices_file(run, "powerup_lo", 1e-6, 40e-6)
    devices_file(run, "powerup_slow_hi", 1e-3, 1.1e-3)
    (run / "build/signoff/jewdac/spec/powerup_hi/tt").mkdir(parents=True)
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    assert (tmp_path / "img/ds_powerup.png").is_file()
    power = text.split("\n## Power-up and power-down")[1].split("\n## ")[0]
    assert "![power-up](img/ds_powerup.png)" in power
    assert "(`powerup_lo`, `powerup_slow_hi`; the devices_powerup_0 file of each run at tt)" in power
    assert "- powerup_hi: no devices_powerup_0 in its run folder (tt)" in text


def test_power_down_output_is_worded_as_gmin(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    sec = (tmp_path / "ds.md").read_text().split("\n## Power-up and power-down")[1].split("\n## ")[0]
    line = next(l for l in sec.splitlines() if l.startswith("- Output current in power-down (`pd_out`)"))
    # tt 1.8 V: 0.01 nA; ff_hot 1.98 V: 0.04 nA
    assert "0.005556 to 0.02020 nA per volt of vdd" in line
    assert "gmin" in line and "output switches' drains" in line and "not a leakage figure" in line
    assert "leak" not in line.replace("leakage figure", "")


@pytest.mark.parametrize("skip, words", [
    (("pd_out@ff_hot",), "pd_out (no figure at ff_hot)"),
    (("powerup_slow_peak0_lo",), "powerup_slow_peak0_lo (no figure at tt, ss_cold)"),
    (("wake_ready",), "wake_ready (no figure at tt, ss_cold, ss_hot, ff_hot)"),
    (("sleep_junctions@ff_hot",), "sleep_junctions (no figure at ff_hot)"),
    (("brownout_error_hi@ss_hot",), "brownout_error_hi (no figure at ss_hot)"),
])
def test_a_power_row_missing_from_the_run_fails(run, tmp_path, capsys, skip, words):
    values(run, HEADER, skip=skip)
    assert generate(run, tmp_path) == 1
    err = capsys.readouterr().err
    assert words in err and "needs every one of its rows" in err
    assert not (tmp_path / "ds.md").exists()


def test_power_rows_missing_from_the_configuration_fail(run, tmp_path, capsys):
    (run / "signoff/jewdac.toml").write_text('include = "signoff/jewdac.limits.toml"\n'
                                             + entries_toml(ds.POWER_BENCH, kinds=("bench",)))
    values(run, HEADER, power=False)
    assert generate(run, tmp_path) == 1
    assert "the rows of the power benches (none in the configuration)" in capsys.readouterr().err
    (run / "signoff/jewdac.toml").write_text('include = "signoff/jewdac.limits.toml"\n')
    assert generate(run, tmp_path) == 1
    err = capsys.readouterr().err
    assert "a powerup bench" in err and "a wakeup bench" in err


def test_a_new_row_of_a_power_bench_is_taken_without_code(run, tmp_path, capsys):
    with open(run / "signoff/jewdac.toml", "a") as f:
        f.write('\n[[bench]]\nname = "brownout_slow_hi"\ndeck = "benches/brownout_slow_hi.sp"\n'
                '\n[[spec]]\nname = "brownout_slow_hi_release"\nfigure = "brownout_slow_hi.release_lsb"\nunit = "LSB"\n'
                'max = 0.5\ncorners = ["tt"]\nreason = "test"\nabout = "brown-out: output from the release on"\n'
                '\n[[spec]]\nname = "supply_sweep_slope"\nfigure = "supply_hi.slope_lsb"\nunit = "LSB"\n'
                'max = 0.5\ncorners = ["tt"]\nreason = "test"\nabout = "supply sweep: largest slope"\n'
                '\n[[spec]]\nname = "settle_overshoot_hi"\nfigure = "settle_hi.overshoot_lsb"\nunit = "LSB"\n'
                'max = 0.5\ncorners = ["tt"]\nreason = "test"\nabout = "code step: overshoot"\n')
    values(run, HEADER, skip=("brownout_slow_hi_release",))
    assert generate(run, tmp_path) == 1
    assert "brownout_slow_hi_release (no figure at tt)" in capsys.readouterr().err
    # a row of the detector's benches is taken into its section and, missing, printed as not in this run
    values(run, HEADER + "settle_overshoot_hi,tt,0.1,LSB,schematic\n")
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    power = text.split("\n## Power-up and power-down")[1].split("\n## ")[0]
    assert "| brown-out: output from the release on (`brownout_slow_hi_release`) | tt |" in power
    assert "`brownout_slow_hi_release`: 0.1000 LSB (tt)" in power      # a release row: the pin-timing table
    detector = text.split("\n## Supply detector and ready")[1].split("\n## ")[0]
    assert "| supply sweep: largest slope (`supply_sweep_slope`) | | | | | LSB | <= 0.5 | not in this run |" in detector
    other = text.split("\n### Other rows")[1].split("\n### ")[0]
    assert "(`settle_overshoot_hi`)" in other and "brownout_slow_hi_release" not in other
    assert "supply_sweep_slope" not in other


def test_the_logic_share_of_the_power_down_current_is_needed(run, tmp_path, capsys):
    wakeup_logs(run, skip=("ss_hot",))
    values(run, HEADER)
    assert generate(run, tmp_path) == 1
    assert "pd_logic_ua in" in capsys.readouterr().err


def test_the_settle_wait_is_read_from_the_controller(run, tmp_path, capsys):
    rtl = run / "rtl/jewdac_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("SETTLE_CYCLES = 200", "SETTLE_CYCLES = 300"))
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    assert "SETTLE_CYCLES = 300 cycles of its 10 MHz clock (30 us" in (tmp_path / "ds.md").read_text()
    rtl.write_text("module jewdac_ctrl; endmodule\n")
    assert generate(run, tmp_path) == 1
    assert "no SETTLE_CYCLES" in capsys.readouterr().err


# ---- open items: the pending list and the open entries of the failure notes ------------------------

def test_open_items_are_pending_and_the_open_failure_notes(run, tmp_path):
    (run / "signoff/pending").write_text("# comment\nsweep-time   the sweep takes minutes\njewdac:spec:x   not built yet\n")
    (run / "doc/failures.md").write_text(
        "# Failures\n\n## Stage 1\n\n"
        "1. **A slow sweep (open).** Cause: gmin stepping.\n"
        "2. **A fixed thing**: it was fixed.\n"
        "3. **Overshoot at power-up** (open; a design finding, no limit bears on it): the output peaks.\n"
        "4. **A slow bench**: Fix: one step; a source that switches only the bits that differ would\n"
        "    make it one edge (open).\n")
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    items = (tmp_path / "ds.md").read_text().split("\n## Open items")[1].split("\n## ")[0]
    lines = [l for l in items.splitlines() if l.startswith("- ")]
    assert lines == [
        "- **sweep-time**: the sweep takes minutes",
        "- **jewdac:spec:x**: not built yet",
        "- **design failure notes, entry 1**: A slow sweep (open).",
        "- **design failure notes, entry 3**: Overshoot at power-up (open; a design finding, no limit bears on it)",
        "- **design failure notes, entry 4**: A slow bench: a source that switches only the bits that differ "
        "would make it one edge (open)",
    ]


def test_open_items_hold_every_row_of_the_real_pending_list(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    items = (tmp_path / "ds.md").read_text().split("\n## Open items")[1].split("\n## ")[0]
    keys = [l.split()[0] for l in (ROOT / "signoff/pending").read_text().splitlines()
            if l.strip() and not l.lstrip().startswith("#")]
    for key in keys:
        assert f"- **{key}**:" in items
    for number, title, _ in ds.open_failures(ROOT):
        assert f"entry {number}**: {title}" in items


# ---- the model lines of each corner, and the HSPICE-mode rule ----------------------------------------

def test_model_lines_of_each_corner():
    kit = "$PDK_ROOT/sky130A/libs.tech/combined"
    tt = ds.model_lines({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})
    assert tt == [f".lib {kit}/sky130.lib.spice tt", ".temp 27", ".param vdd = 1.8"]
    ss = ds.model_lines({"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"})
    assert not any(l.startswith(".lib") for l in ss)
    for want in (f"{kit}/continuous/parameters_fet_ss.spice", f"{kit}/continuous/parameters_res_high.spice",
                 f"{kit}/continuous/parameters_cap_high.spice", f"{kit}/corners/ss.spice",
                 f"{kit}/rescap/res_high__cap_high.spice", f"{kit}/rescap/res_high__cap_high__lin.spice"):
        assert f".include {want}" in ss
    assert ss[-2:] == [".temp -40", ".param vdd = 1.62"]
    ff = ds.model_lines({"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"})
    assert f".include {kit}/rescap/res_low__cap_low.spice" in ff and f".include {kit}/corners/ff.spice" in ff
    assert not any("nom" in l or "typical" in l for l in ss + ff)


def test_deck_section_names_every_corner_and_the_hspice_rule(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    sec = (tmp_path / "ds.md").read_text().split("\n## Using the DAC in your own deck")[1].split("\n## ")[0]
    for corner in CORNERS:
        assert f"\n{corner} (" in sec
    assert sec.count("parameters_res_high.spice") == 2 and sec.count("parameters_res_low.spice") == 1
    assert "cells/jewdac_blocks.spice" in sec and "without its HSPICE compatibility mode" in sec
    assert "`unset ngbehavior`" in sec


# ---- the worst of a reported row, and the README's key figures ---------------------------------------

def test_worst_of_a_reported_row_is_its_worst_not_its_tt_value(run, tmp_path):
    values(run, HEADER + "glitch_charge_lo,tt,-0.15,fC,schematic\nglitch_charge_lo,ss_cold,-0.18,fC,schematic\n"
           "glitch_charge_lo,ff_hot,0.10,fC,schematic\n")
    sheet = ds.Sheet(ds.argparse.Namespace(run=str(run), output=str(tmp_path / "ds.md"), img=str(tmp_path / "img"),
                                           config=ds.CONFIG, argv=[]))
    assert sheet.worst("glitch_charge_lo") == ("ss_cold", -0.18, "schematic")
    assert sheet.worst("powerup_peak0_hi")[0] == "ff_hot"



def key_values(skip=()):
    """Every key row at tt and ff_hot (and two mismatch runs for the sampled rows); the reported drift
    rows are larger in magnitude at ff_hot than at tt."""
    cfg = ds.load_config(ROOT, ds.CONFIG)
    rows = cfg["rows"]
    out = ""
    for name, _ in rt.KEY:
        if name in skip:
            continue
        unit = rows[name]["unit"]
        if rows[name].get("samples"):
            out += f"{name},tt sample 1,0.2,{unit},schematic\n{name},tt sample 2,0.3,{unit},schematic\n"
        elif name.startswith("drift"):
            out += f"{name},tt,7.5,{unit},schematic\n{name},ff_hot,-7.9,{unit},schematic\n"
        elif not ds.POWER_BENCH.match(rows[name]["figure"].split(".")[0]):
            out += f"{name},tt,0.1,{unit},schematic\n{name},ss_cold,0.4,{unit},schematic\n"
    return out


def readme_with_marks(path, inner="old"):
    path.write_text(f"# x\n\nbefore\n{rt.COVER_BEGIN}\n{inner} coverage\n{rt.COVER_END}\nmiddle\n"
                    f"{rt.MARK_BEGIN}\n{inner} table\n{rt.MARK_END}\nafter\n")


def test_readme_key_figures_typ_and_worst(run, tmp_path, capsys):
    values(run, HEADER + key_values())
    readme = tmp_path / "README.md"
    readme_with_marks(readme)
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old table" not in text and "old coverage" not in text
    assert text.startswith("# x\n\nbefore\n") and text.endswith("after\n") and "\nmiddle\n" in text
    table = {l.split(" | ")[0].split("(`")[-1].rstrip("`)"): l for l in text.splitlines() if l.startswith("| ") and "(`" in l}
    assert set(table) == {name for name, _ in rt.KEY}
    # a reported row: typ is its tt value, worst its largest magnitude, where it was (no trim_walk.txt
    # in this run: the temperature is not known)
    assert "| 7.500 | -7.900 | ff_hot at -40 C or 85 C, no trim_walk.txt | reported | LSB |" in table["drift_lo"]
    assert "| 0.2500 (median) | 0.3000 | tt sample 2 | <= 0.6 | LSB |" in table["dnl_lo"]
    assert "| 0.1000 | 0.4000 | ss_cold | -1 to 1 | LSB |" in table["fs_trim_hi"]
    assert "| 0.1000 | 0.5000 | ss_hot | <= 1 | uA |" in table["pd_supply"]
    assert ds.WORST_WORDS in text and "[doc/datasheet.md](doc/datasheet.md)" in text


def test_readme_coverage_from_the_run(run, tmp_path):
    values(run, HEADER + key_values())
    readme = tmp_path / "README.md"
    readme_with_marks(readme)
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 0
    cover = readme.read_text().split(rt.COVER_BEGIN)[1].split(rt.COVER_END)[0]
    assert "tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C; high resistors and capacitors)" in cover
    assert "Mismatch is simulated at tt only: 2 runs for `sweep_hi`, `sweep_lo`." in cover
    keys = [l.split()[0] for l in (run / "signoff/pending").read_text().splitlines() if l.strip() and not l.startswith("#")]
    if "sweep-fast-cold" in keys:
        assert "The fast cold corner (ff, 1.98 V, -40 C) is not one of them: its sweep is open" in cover
    assert "it moves -7.900 to 7.500 LSB from its 27 C value at -40 C or 85 C (rows drift_lo, drift_hi)" in cover


def test_readme_coverage_counts_the_runs_of_a_statistic_row(run, tmp_path):
    values(run, HEADER + key_values(skip=("detector_fall", "detector_rise")) + DETECTOR_LINES)
    readme = tmp_path / "README.md"
    readme_with_marks(readme)
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 0
    text = readme.read_text()
    cover = text.split(rt.COVER_BEGIN)[1].split(rt.COVER_END)[0]
    assert "Mismatch is simulated at tt only: 20 runs for `detector`; 2 runs for `sweep_hi`, `sweep_lo`." in cover
    line = next(l for l in text.splitlines() if "(`detector_fall`)" in l)
    assert "| 1.542 | 1.541 | ss_cold | >= 1.48 | V |" in line


def trim_walk(root, bench, folder, kept, at27, cold, hot):
    path = root / "build/signoff/jewdac/spec" / bench / folder / "trim_walk.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# trim walk, range lo: chosen code {kept}, untrimmed code 28\n# trim_code temp_c full_scale_a\n"
                    f"28 27 1.5e-05\n{kept} 27 {at27:.6e}\n{kept} -40 {cold:.6e}\n{kept} 85 {hot:.6e}\n")


def test_drift_place_is_the_temperature_of_its_figure(run, tmp_path):
    lsb = 16e-6 / 255
    trim_walk(run, "trim_lo", "ss_cold_temp_27", 49, 16e-6, 16e-6 - 7.9 * lsb, 16e-6 + 2 * lsb)
    trim_walk(run, "trim_lo", "tt_temp_27", 31, 16e-6, 16e-6 - 1 * lsb, 16e-6 + 7.5 * lsb)
    values(run, HEADER + key_values().replace("drift_lo,ff_hot,-7.9", "drift_lo,ss_cold temp=27,7.9")
           .replace("drift_lo,tt,7.5", "drift_lo,tt temp=27,7.5"))
    cfg = ds.load_config(run, ds.CONFIG)
    out = run / "build/signoff/jewdac"
    assert ds.place(cfg, out, "drift_lo", "ss_cold temp=27") == "ss_cold at -40 C"
    assert ds.place(cfg, out, "drift_lo", "tt temp=27") == "tt at 85 C"
    assert ds.place(cfg, out, "fs_trim_lo", "ss_cold temp=27") == "ss_cold at 27 C"
    assert ds.place(cfg, out, "drift_lo", "ff_hot temp=27") == "ff_hot at -40 C or 85 C, no trim_walk.txt"
    readme = tmp_path / "README.md"
    readme_with_marks(readme)
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 0
    line = next(l for l in readme.read_text().splitlines() if "(`drift_lo`)" in l)
    assert "| 7.500 | 7.900 | ss_cold at -40 C | reported |" in line and "temp=27" not in line
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    row = next(l for l in text.splitlines() if "(`drift_lo`)" in l)
    assert "(trimmed at 27 C, moved to -40 C and 85 C; worst ss_cold at -40 C)" in row and "temp=27" not in row
    assert "worst 7.900 LSB (ss_cold at -40 C)" in text


def test_readme_key_figures_fail_on_a_missing_row_or_mark(run, tmp_path, capsys):
    values(run, HEADER + key_values(skip=("settle_hi",)))
    readme = tmp_path / "README.md"
    readme_with_marks(readme)
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 1
    assert "settle_hi (no figure in values.csv)" in capsys.readouterr().err
    values(run, HEADER + key_values())
    for text in ("no marks\n", f"{rt.MARK_BEGIN}\n{rt.MARK_END}\n"):
        readme.write_text(text)
        assert rt.main(["--run", str(run), "--readme", str(readme)]) == 1
        assert "must hold each of these marks once" in capsys.readouterr().err and readme.read_text() == text


# ---- the failure notes' entries, and open items equal to the pending list ----------------------------

def test_an_entry_title_over_two_lines(tmp_path):
    notes = tmp_path / "doc" / "failures.md"
    notes.parent.mkdir()
    notes.write_text(
        "# Failures\n\n## Stage 4\n\n"
        "54. **unit_sigma_lo moved with the draws, not with the units** (stage 4): the row judges the spread;\n"
        "    signoff/pending holds the row with its figure.\n"
        "55. **With a 1 ms supply ramp `ready` rises at about 1.2 V, and the controller would release the code\n"
        "    mid-ramp** (open; rows powerup_slow_overshoot, powerup_slow_release on signoff/pending). Runs\n"
        "    of the bench.\n"
        "56. **A closed one over\n    two lines**: fixed.\n")
    entries = ds.failure_entries(notes)
    assert [n for n, _, _ in entries] == [54, 55, 56]
    assert entries[1][1] == ("With a 1 ms supply ramp `ready` rises at about 1.2 V, and the controller would "
                             "release the code mid-ramp")
    assert entries[2][1] == "A closed one over two lines"
    assert ds.open_failures(tmp_path) == [
        (55, entries[1][1], "(open; rows powerup_slow_overshoot, powerup_slow_release on signoff/pending)")]
    notes.write_text("1. **A title that never closes\n    and runs on.\n")
    with pytest.raises(ds.DatasheetError, match="entry 1: its title has no closing"):
        ds.failure_entries(notes)


def test_every_entry_of_the_failure_notes_is_read():
    path = ROOT / "doc" / "failures.md"
    starts = [int(m) for m in __import__("re").findall(r"^(\d+)\.\s+\*\*", path.read_text(), flags=8)]
    entries = ds.failure_entries(path)
    assert [n for n, _, _ in entries] == starts
    for number, title, _ in entries:
        assert "**" not in title and title.strip() == title, number


def test_open_items_equal_the_pending_list(run, tmp_path):
    shutil.copy(ROOT / "signoff" / "pending", run / "signoff" / "pending")
    shutil.copy(ROOT / "doc" / "failures.md", run / "doc" / "failures.md")
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    items = (tmp_path / "ds.md").read_text().split("\n## Open items")[1].split("\n## ")[0]
    bullets = [l for l in items.splitlines() if l.startswith("- **")]
    pending = [l.split(None, 1) for l in (ROOT / "signoff/pending").read_text().splitlines()
               if l.strip() and not l.lstrip().startswith("#")]
    listed = [b for b in bullets if not b.startswith("- **design failure notes")]
    assert [b[4:].split("**:")[0] for b in listed] == [key for key, _ in pending]
    for bullet, (key, reason) in zip(listed, pending):
        assert bullet == f"- **{key}**: {reason.strip()}"
    notes = [b for b in bullets if b.startswith("- **design failure notes")]
    assert [int(b.split("entry ")[1].split("**")[0]) for b in notes] == [n for n, _, _ in ds.open_failures(ROOT)]


# ---- provenance: the commit checked out and its uncommitted changes ------------------------------------

def test_provenance_names_the_checkout_and_its_changes(run, tmp_path):
    values(run, HEADER)
    assert generate(run, tmp_path) == 0
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    prov = (tmp_path / "ds.md").read_text().split("\n## Provenance")[1]
    assert f"- The checkout: commit {commit[:12]}, with no uncommitted change (" in prov
    with open(run / "signoff/pending", "a") as f:
        f.write("extra-row   an uncommitted row\n")
    assert generate(run, tmp_path) == 0
    prov = (tmp_path / "ds.md").read_text().split("\n## Provenance")[1]
    assert f"- The checkout: commit {commit[:12]}, with uncommitted changes to signoff/pending (" in prov


def test_the_kit_is_named_by_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/some/where/pdk")
    assert ds.kit_path("/some/where/pdk/sky130A/libs.tech/combined/continuous") == \
        "$PDK_ROOT/sky130A/libs.tech/combined/continuous"
    assert ds.kit_path("/elsewhere/sky130A/libs.tech/combined") == "$PDK_ROOT/sky130A/libs.tech/combined"


# ---- the simulator settings that README and datasheet state, against the benches ------------------------

def bench_text(deck):
    """A bench deck with the project's .inc files it includes, in one string."""
    text = deck.read_text()
    for inc in __import__("re").findall(r"\$ROOT/(benches/\S+\.inc)", text):
        text += "\n" + (ROOT / inc).read_text()
    return text


def test_the_stated_simulator_settings_are_the_benches():
    import re
    benches = ROOT / "benches"
    assert re.search(r"^\.options reltol=1e-6\s*$", (benches / "fixture.inc").read_text(), re.M)
    with_fixture = {d: bench_text(d) for d in sorted(benches.glob("*.sp")) if "benches/fixture.inc" in d.read_text()}
    transient = {d: t for d, t in with_fixture.items() if re.search(r"^\s*tran\s", t, re.M)}
    assert transient
    for deck, text in transient.items():
        assert re.search(r"^\.options\b.*\bmethod=gear\b", text, re.M), f"{deck.name}: no method=gear"
    for deck, text in with_fixture.items():
        if deck.name.startswith(("powerup", "wakeup", "brownout", "vref_absent")):
            lines = text.splitlines()
            for i, line in enumerate(lines):
                if re.match(r"^\s*tran\s", line):
                    assert any("option reltol=1e-4" in l for l in lines[max(0, i - 3):i]), f"{deck.name}: {line}"
        for m in re.finditer(r"^\s*set\s+\w*ramp\w*\s*=\s*(\S+)", text, re.M):
            tmax = re.search(r"^\s*set\s+\w*tmax\w*\s*=\s*(\S+)", text, re.M)
            assert tmax, f"{deck.name}: a ramp without its largest time step"
            assert float(tmax.group(1)) == {1e-6: 100e-9, 1e-3: 1e-6}[float(m.group(1))], deck.name
        if deck.name.startswith("brownout"):
            assert re.search(r"^\s*set\s+tmax\s*=\s*100e-9\s*$", text, re.M), deck.name
        if deck.name.startswith(("wakeup", "vref_absent")):
            for m in re.finditer(r"^\s*tran\s+\S+\s+\S+\s+0\s+(\S+)\s*$", text, re.M):
                assert m.group(1) == "100e-9", f"{deck.name}: {m.group(0)}"
    # the detector alone: no bench fixture, ngspice's default reltol, 5 ns steps
    detector = (benches / "detector.sp").read_text()
    assert "fixture.inc" not in detector and "reltol" not in detector
    assert re.search(r"^\s*tran\s", detector, re.M)
    assert all(m.group(1) == "5n" for m in re.finditer(r"^\s*tran\s+\S+\s+\S+\s+0\s+(\S+)", detector, re.M))
    # the supply sweeps' one transient operating point, and its return to the rule
    supply = (benches / "supply.inc").read_text()
    assert supply.count("optran 1 1 1 100n 20u 0") == 1
    assert re.search(r"optran 1 1 1 100n 20u 0\n\s*dc vdd 1\.0 \S+ \S+\n\s*optran 1 1 1 0 10u 0", supply)
    assert re.search(r"^tran 0\.2n 2\.7u 0 1n\s*$", (benches / "settle.inc").read_text(), re.M)
    for name in ("range_step.sp", "trim_step.sp"):
        assert re.search(r"^tran \S+ \S+ 0 40n\s*$", (benches / name).read_text(), re.M), name
    for name in ("fixture.inc", "trim27.inc", "settle.inc", "powerup.inc", "wakeup.sp", "wakeup_sleep.sp",
                 "brownout.inc", "vref_absent.sp", "supply.inc", "detector.sp"):
        text = (benches / name).read_text()
        if name != "fixture.inc":
            assert "optran 1 1 1 0 10u 0" in text, name
    readme = " ".join((ROOT / "README.md").read_text().split())
    for setting in ds.SIM_SETTINGS:
        words = " ".join(setting.split())
        assert words in readme, setting[:40]


# ---- the README: key figures and a link, no second copy of the datasheet's table -------------------------

def test_readme_keeps_its_key_figures_and_links_the_datasheet():
    text = (ROOT / "README.md").read_text()
    for mark in (rt.COVER_BEGIN, rt.COVER_END, rt.MARK_BEGIN, rt.MARK_END):
        assert text.count(mark) == 1
    assert "[doc/datasheet.md](doc/datasheet.md)" in text
    assert "| Row | Limit | Worst |" not in text and "on the schematic |" not in text
    assert "/opt/pdk" not in text and "architecture" not in text
    tables = [l for l in text.splitlines() if l.startswith("| ") and "(`" in l and "` |" in l]
    assert len(tables) <= len(rt.KEY) + 12
