"""The datasheet generator (scripts/datasheet.py) on small runs made here: it refuses a missing run,
a missing or garbled values.csv, a sweep file that is not the run's, a short trim-law curve, a top
cell whose pins it does not describe and a run without every power-up and power-down row; it prints
another row that the run lacks as "not in this run" and removes a plot of an earlier generation that
this run cannot make. It opens with the design and ends with the provenance; its open items are the
pending list and the open entries of the failure notes. The README's key-figures table
(scripts/readme_table.py) is checked on the same runs."""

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


def power_lines(skip=()):
    """values.csv lines for every power row at each of its corners; 'name' or 'name@corner' in skip
    leaves it out. tt holds the smallest figure, ff_hot the largest (worst)."""
    out = ""
    for name, _, unit, lim, corners in POWER_SPEC:
        for i, corner in enumerate(corners or CORNERS):
            if name in skip or f"{name}@{corner}" in skip:
                continue
            value = {"us": 10.0 + i, "uA": 0.1 + 0.2 * i, "nA": 0.01 * (i + 1), "V": 0.01 * i}.get(unit, 0.1 * (i + 1))
            out += f"{name},{corner},{value:g},{unit},schematic\n"
    return out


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
    (root / "build/signoff/jewdac/spec/values.csv").write_text(text + (power_lines(skip) if power else ""))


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
    assert "released 33.20 us after it at the slowest (ff_hot" in sec
    assert "0.02000 uA (tt), 0.04000 uA (ss_cold), 0.06000 uA (ss_hot), 0.08000 uA (ff_hot)" in sec
    assert "within 0.4000 LSB (ff_hot; limit <= 0.5 LSB) of its final value" in sec
    assert "limit <= 50 us" in sec and "limit <= 10 uA" in sec
    for gone in ("powerup_settle", "powerup_peak`", "powerup_peak_code0"):
        assert gone not in text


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


def test_a_power_row_missing_from_the_configuration_fails(run, tmp_path, capsys):
    (run / "signoff/jewdac.toml").write_text('include = "signoff/jewdac.limits.toml"\n' + POWER_TOML)
    values(run, HEADER, power=False)
    assert generate(run, tmp_path) == 1
    assert "powerup_overshoot (not in the configuration)" in capsys.readouterr().err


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


def test_readme_key_figures_typ_and_worst(run, tmp_path, capsys):
    values(run, HEADER + key_values())
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\nbefore\n{rt.MARK_BEGIN}\nold table\n{rt.MARK_END}\nafter\n")
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old table" not in text and text.startswith("# x\n\nbefore\n") and text.endswith("after\n")
    table = {l.split(" | ")[0].split("(`")[-1].rstrip("`)"): l for l in text.splitlines() if l.startswith("| ") and "(`" in l}
    assert set(table) == {name for name, _ in rt.KEY}
    # a reported row: typ is its tt value, worst its largest magnitude, where it was
    assert "| 7.500 | -7.900 | ff_hot | reported | LSB |" in table["drift_lo"]
    assert "| 0.2500 (median) | 0.3000 | tt sample 2 | <= 0.6 | LSB |" in table["dnl_lo"]
    assert "| 0.1000 | 0.4000 | ss_cold | -1 to 1 | LSB |" in table["fs_trim_hi"]
    assert "| 0.1000 | 0.5000 | ss_hot | <= 1 | uA |" in table["pd_supply"]


def test_readme_key_figures_fail_on_a_missing_row_or_mark(run, tmp_path, capsys):
    values(run, HEADER + key_values(skip=("settle_hi",)))
    readme = tmp_path / "README.md"
    readme.write_text(f"{rt.MARK_BEGIN}\n{rt.MARK_END}\n")
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 1
    assert "settle_hi (no figure in values.csv)" in capsys.readouterr().err
    values(run, HEADER + key_values())
    readme.write_text("no marks\n")
    assert rt.main(["--run", str(run), "--readme", str(readme)]) == 1
    assert "key-figures mark" in capsys.readouterr().err and readme.read_text() == "no marks\n"
