"""Datasheet and README generators on small runs

The datasheet generator (scripts/datasheet.py) on small runs made here: it refuses a missing run,
a missing or garbled values.csv, a sweep file that is not the run's, a short trim-law curve, a top
cell whose pins it does not describe and a run without every row of its power benches; it prints
another row that the run lacks as "not in this run", takes a new row of a power bench into its power
section and any other new row under "Other rows", and removes a plot of an earlier generation that
this run cannot make. It opens with the design and ends with the provenance (the commit checked out
and its uncommitted changes); its open items are the pending list and the open entries of the failure
notes, titles over two lines included; a drift row's place is the temperature of its figure. The
README's generated blocks (scripts/readme_table.py) are checked on the same runs, and the README and
the datasheet's simulator settings against the benches."""

import json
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

# The power-up and power-down rows as the configuration will hold them (made-up figures); added to the
# copied configuration where it lacks them.
POWER_TOML = """
[[bench]]
name = "powerup"
deck = "benches/powerup.sp"

[[bench]]
name = "powerup_slow"
deck = "benches/powerup_slow.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"
"""
POWER_SPEC = [
    # name, figure, unit, limits, corners
    ("powerup_overshoot", "powerup.overshoot_lsb", "LSB", {"max": 1}, None),
    ("powerup_rails", "powerup.rails_v", "V", {"max": 0.1}, None),
    ("powerup_release", "powerup.release_lsb", "LSB", {"max": 0.5}, None),
    ("powerup_peak0", "powerup.peak0_lsb", "LSB", {"stretch": True}, None),
    ("powerup_disp0", "powerup.disp0_lsb", "LSB", {"stretch": True}, None),
    ("powerup_ready", "powerup.ready_us", "us", {"stretch": True}, None),
    ("powerup_slow_overshoot", "powerup_slow.overshoot_lsb", "LSB", {"max": 1}, ["tt", "ss_cold"]),
    ("powerup_slow_rails", "powerup_slow.rails_v", "V", {"max": 0.1}, ["tt", "ss_cold"]),
    ("powerup_slow_release", "powerup_slow.release_lsb", "LSB", {"max": 0.5}, ["tt", "ss_cold"]),
    ("powerup_slow_peak0", "powerup_slow.peak0_lsb", "LSB", {"max": 0.5}, ["tt", "ss_cold"]),
    ("pd_supply", "wakeup.pd_supply_ua", "uA", {"max": 1}, ["tt", "ss_cold", "ss_hot"]),
    ("pd_supply_ff", "wakeup.pd_supply_ua", "uA", {"max": 10}, ["ff_hot"]),
    ("pd_out", "wakeup.pd_out_na", "nA", {"max": 1}, None),
    ("wake_ready", "wakeup.ready_us", "us", {"max": 50}, None),
    ("wake_release", "wakeup.release_lsb", "LSB", {"max": 0.5}, None),
]


def power_toml(have_rows, have_benches):
    text = "".join(block for block in POWER_TOML.split("\n\n")
                   if not any(f'name = "{b}"' in block for b in have_benches)) if have_benches else POWER_TOML
    for name, figure, unit, lim, corners in POWER_SPEC:
        if name in have_rows:
            continue
        text += f'\n[[spec]]\nname = "{name}"\nfigure = "{figure}"\nunit = "{unit}"\n'
        for key, value in lim.items():
            text += f"{key} = {str(value).lower()}\n"
        if corners:
            text += "corners = [" + ", ".join(f'"{c}"' for c in corners) + ']\nreason = "test"\n'
    return text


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


# The power-up benches' decks as the run's root holds them: the supply ramp is all the datasheet reads.
DECKS = {"benches/powerup.sp": "set pu_ramp = 1e-6\n", "benches/powerup_slow.sp": "set ramp = 1e-3\n"}


@pytest.fixture
def run(tmp_path):
    """A project root with the configuration, the pending list and the top cell, committed, and an
    empty sign-off run folder (report.json, no values.csv yet)."""
    root = tmp_path / "proj"
    for rel in ("signoff/jewdac.toml", "signoff/jewdac.limits.toml", "signoff/pending", "cells/jewdac.spice",
                "rtl/jewdac_ctrl.sv", "flow/constraint.sdc", "doc/failures.md"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    cfg = tomllib.loads((root / "signoff/jewdac.toml").read_text())
    with open(root / "signoff/jewdac.toml", "a") as f:
        f.write(power_toml({r["name"] for r in cfg.get("spec", [])}, {b["name"] for b in cfg.get("bench", [])}))
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@example.org"]
    for rel, text in DECKS.items():
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text(f"jewdac {Path(rel).stem}\n.control\n{text}.endc\n.end\n")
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
    (run / "signoff/jewdac.toml").write_text('include = "signoff/jewdac.limits.toml"\n' + power_toml(set(), set()))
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
    for name, *_ in POWER_SPEC:
        assert f"(`{name}`)" in sec
    assert "SETTLE_CYCLES = 200" in sec and "10 MHz clock (20 us" in sec
    # ready at its slowest (ff_hot, 13 us) + two clock cycles + 20 us
    assert "`powerup_ready`: at the slowest (ff_hot) the controller releases the code 33.20 us after the end" in sec
    assert "`wake_ready`: at the slowest (ff_hot) the controller releases the code 33.20 us after `pd` falls" in sec
    assert "0.02000 uA (tt), 0.04000 uA (ss_cold), 0.06000 uA (ss_hot), 0.08000 uA (ff_hot)" in sec
    assert "`powerup_release`: 0.1000 to 0.4000 LSB; worst 0.4000 LSB (ff_hot; limit <= 0.5 LSB)" in sec
    assert "limit <= 50 us" in sec and "limit <= 10 uA" in sec
    for gone in ("powerup_settle", "powerup_peak`", "powerup_peak_code0"):
        assert gone not in text


def test_pin_timing_without_the_controller(run, tmp_path):
    values(run, HEADER + "settle_lo,tt,16.0,ns,schematic\nsettle_lo,ff_hot,15.7,ns,schematic\n")
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    sec = text.split("\n### Pin timing without the controller")[1].split("\n### ")[0]
    rows = {line.split(" | ")[0].lstrip("| "): line for line in sec.splitlines() if line.startswith("| `")}
    # the ramps the power-up decks run, with the state of each bench's rows
    assert "1 us (`powerup`: every row met), 1 ms (`powerup_slow`: every row met)" in rows["`vdd` ramps up (`vref` up, `pd` low)"]
    assert ds.BETWEEN_RAMPS in rows["`vdd` ramps up (`vref` up, `pd` low)"]
    assert "`powerup_ready`: 10.00 to 13.00 us; worst 13.00 us (ff_hot)" in rows["`vdd` up to `ready` high"]
    assert "`wake_ready`: 10.00 to 13.00 us" in rows["`pd` falling to `ready` high"]
    valid = rows["`ready` high to the output valid"]
    assert "wait 20.00 us from `ready`'s rise" in valid and "`powerup_release`" in valid and "`wake_release`" in valid
    assert "every element sits on `dump` until `ready` rises" in rows["`d` while `ready` is low"]
    assert ds.PD_OFF_WORDS in rows["`pd` rising to the output off"] and "`pd_out`" in rows["`pd` rising to the output off"]
    assert "`settle_lo`: 15.70 to 16.00 ns" in rows["`d` step, `ready` high"]
    assert "`range_settle_hilo`: not in this run" in rows["`rng` change"]
    # the procedure states the ramps too
    proc = text.split("\n## Power-up and trim procedure")[1].split("\n## ")[0]
    assert "linearly from 0 V in 1 us (`powerup`: every row met), 1 ms (`powerup_slow`: every row met)" in proc


def test_a_ramp_whose_rows_fail_says_so(run, tmp_path):
    values(run, HEADER + "".join(l.replace(",0.01,V,", ",0.5,V,") + "\n" for l in power_lines(run).splitlines()
                                 if l.startswith("powerup_slow_rails,ss_cold")), skip=("powerup_slow_rails@ss_cold",))
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    assert "1 ms (`powerup_slow`: not met: `powerup_slow_rails`)" in text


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
    (("powerup_slow_peak0",), "powerup_slow_peak0 (no figure at tt, ss_cold)"),
    (("wake_ready",), "wake_ready (no figure at tt, ss_cold, ss_hot, ff_hot)"),
])
def test_a_power_row_missing_from_the_run_fails(run, tmp_path, capsys, skip, words):
    values(run, HEADER, skip=skip)
    assert generate(run, tmp_path) == 1
    err = capsys.readouterr().err
    assert words in err and "needs every one of its rows" in err
    assert not (tmp_path / "ds.md").exists()


def test_power_rows_missing_from_the_configuration_fail(run, tmp_path, capsys):
    (run / "signoff/jewdac.toml").write_text('include = "signoff/jewdac.limits.toml"\n' + POWER_TOML)
    values(run, HEADER, power=False)
    assert generate(run, tmp_path) == 1
    assert "the rows of the power benches (none in the configuration)" in capsys.readouterr().err
    (run / "signoff/jewdac.toml").write_text('include = "signoff/jewdac.limits.toml"\n')
    assert generate(run, tmp_path) == 1
    err = capsys.readouterr().err
    assert "a powerup bench" in err and "a wakeup bench" in err


def test_a_new_row_of_a_power_bench_is_taken_without_code(run, tmp_path, capsys):
    with open(run / "signoff/jewdac.toml", "a") as f:
        f.write('\n[[bench]]\nname = "brownout_hi"\ndeck = "benches/brownout_hi.sp"\n'
                '\n[[spec]]\nname = "brownout_hi_release"\nfigure = "brownout_hi.release_lsb"\nunit = "LSB"\n'
                'max = 0.5\ncorners = ["tt"]\nreason = "test"\nabout = "brown-out: output from the release on"\n'
                '\n[[spec]]\nname = "supply_sweep_error"\nfigure = "supply_hi.error_lsb"\nunit = "LSB"\n'
                'max = 0.5\ncorners = ["tt"]\nreason = "test"\nabout = "supply sweep: largest error"\n')
    values(run, HEADER, skip=("brownout_hi_release",))
    assert generate(run, tmp_path) == 1
    assert "brownout_hi_release (no figure at tt)" in capsys.readouterr().err
    values(run, HEADER + "supply_sweep_error,tt,0.1,LSB,schematic\n")
    assert generate(run, tmp_path) == 0
    text = (tmp_path / "ds.md").read_text()
    power = text.split("\n## Power-up and power-down")[1].split("\n## ")[0]
    assert "| brown-out: output from the release on (`brownout_hi_release`) | tt |" in power
    assert "`brownout_hi_release`: 0.1000 LSB (tt)" in power      # a release row: the pin-timing table
    other = text.split("\n### Other rows")[1].split("\n### ")[0]
    assert "(`supply_sweep_error`)" in other and "brownout_hi_release" not in other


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
    assert sheet.worst("powerup_peak0")[0] == "ff_hot"



def key_values(skip=()):
    """Every key row at tt and ff_hot (and two mismatch runs for the sampled rows); the reported drift
    rows are larger in magnitude at ff_hot than at tt."""
    cfg = ds.load_config(ROOT, ds.CONFIG)
    rows = {**cfg["rows"], **{n: {"unit": u} for n, _, u, _, _ in POWER_SPEC}}
    out = ""
    for name, _ in rt.KEY:
        if name in skip:
            continue
        unit = rows[name]["unit"]
        if rows[name].get("samples"):
            out += f"{name},tt sample 1,0.2,{unit},schematic\n{name},tt sample 2,0.3,{unit},schematic\n"
        elif name.startswith("drift"):
            out += f"{name},tt,7.5,{unit},schematic\n{name},ff_hot,-7.9,{unit},schematic\n"
        elif not name.startswith(("pd_", "wake_")):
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
        if deck.name.startswith(("powerup", "wakeup")):
            lines = text.splitlines()
            for i, line in enumerate(lines):
                if re.match(r"^\s*tran\s", line):
                    assert any("option reltol=1e-4" in l for l in lines[max(0, i - 3):i]), f"{deck.name}: {line}"
        for m in re.finditer(r"^\s*set\s+\w*ramp\w*\s*=\s*(\S+)", text, re.M):
            tmax = re.search(r"^\s*set\s+\w*tmax\w*\s*=\s*(\S+)", text, re.M)
            assert tmax, f"{deck.name}: a ramp without its largest time step"
            assert float(tmax.group(1)) == {1e-6: 100e-9, 1e-3: 1e-6}[float(m.group(1))], deck.name
    assert re.search(r"^tran 0\.2n 2\.7u 0 1n\s*$", (benches / "settle.inc").read_text(), re.M)
    for name in ("range_step.sp", "trim_step.sp"):
        assert re.search(r"^tran \S+ \S+ 0 40n\s*$", (benches / name).read_text(), re.M), name
    for name in ("fixture.inc", "trim27.inc", "settle.inc", "powerup.inc", "wakeup.sp"):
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
