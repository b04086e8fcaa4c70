"""Progress lines of make sim, rct and trim

scripts/sim_report.py's watcher on run folders and ngspice logs made here: each line says which step
of how many the run is in and, inside the 256-code sweep and rct's codes, the code it has reached, from
the files the bench has written and the reference values that ngspice prints into its log."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sim_report as sr  # noqa: E402

# ngspice's own lines, as a batch run writes them (stderr's reference values end in a carriage return)
START = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n"


def done(rows):
    return f"\nNo. of Data Rows : {rows}\n"


def refs(*values):
    return "".join(f" Reference value :  {v:.5e}\r" for v in values)


def sweep_folder(tmp_path, log):
    folder = tmp_path / "run" / "spec" / "sweep_hi" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    return tmp_path / "run"


def test_the_log_is_read_as_analyses():
    text = START + done(1) + START + refs(28, 29) + done(3) + START + refs(255, 254.0, 143)
    runs = sr.analyses(text)
    assert [r["rows"] for r in runs] == [1, 3, None]
    assert runs[2]["refs"] == [255.0, 254.0, 143.0]


@pytest.mark.parametrize("log, words", [
    ("Circuit: jewdac sweep_hi\n", "ngspice loads the netlist"),
    (START + done(1) + START + refs(30), "step 1 of 3, the 27 C trim walk: 1 of its short runs done, one running"),
    (START + done(1) + START + refs(31) + done(3), "step 1 of 3, the 27 C trim walk: 2 of its short runs done"),
    (START + done(1) + START + done(3) + START + refs(255, 200, 143),
     "step 2 of 3, the 256-code sweep (sweep 1 of 1): code 143 (113 of 256 codes done)"),
    (START + done(1) + START + refs(255, 20) + "Note: Starting dynamic gmin stepping\n",
     "step 2 of 3, the 256-code sweep (sweep 1 of 1): code 20 (236 of 256 codes done) (in gmin stepping)"),
    (START + done(1) + START + refs(255, 3) + done(256) + START,
     "step 3 of 3, the output-conductance step at code 255 (the sweep is done)"),
])
def test_progress_of_a_sweep(tmp_path, log, words):
    run = sweep_folder(tmp_path, log)
    assert sr.stage(run, "sweep_hi", "tt", 0) == words


def test_progress_of_an_rct_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "rct_hi" / "tt"
    folder.mkdir(parents=True)
    log = folder / "rct_hi.log"
    log.write_text("Circuit: rct_hi\n")
    run = tmp_path / "run"
    assert sr.stage(run, "rct_hi", "tt", 0).startswith("step 1 of 3, the 256-code sweep: ngspice loads")
    log.write_text(START + refs(255, 100))
    assert sr.stage(run, "rct_hi", "tt", 0) == "step 1 of 3, the 256-code sweep (sweep 1 of 1): code 100 (156 of 256 codes done)"
    (folder / "sweep_hi.txt").write_text("0 0 0 0\n")
    log.write_text(START + refs(255, 0) + done(256) + START)
    assert sr.stage(run, "rct_hi", "tt", 0).startswith("step 2 of 3, the output-conductance step")
    (folder / "sweep_hi_g.txt").write_text("0 0\n")
    log.write_text(START + done(256) + START + done(2) + START + refs(0, 5, 11))
    # vridx 11 is the twelfth of rct's codes, 64 (MSB transitions first)
    assert sr.stage(run, "rct_hi", "tt", 0) == "step 3 of 3, rct's codes: code 12 of 23 (64)"
    (folder / "rct_hi_codes.txt").write_text("0 0 0 0\n")
    assert sr.stage(run, "rct_hi", "tt", 0).startswith("steps 1 to 3 done")


def test_progress_of_a_trim_run_by_step(tmp_path):
    folder = tmp_path / "run" / "spec" / "trim_lo" / "tt_temp_27"
    folder.mkdir(parents=True)
    run = tmp_path / "run"
    log = folder / "trim_lo.log"
    log.write_text(START + refs(0, 1, 2))
    assert sr.stage(run, "trim_lo", "tt", 0) == "step 1 of 3, rct's 23 codes at trim 28: code 3 of 23 (191)"
    (folder / "rct_lo_codes.txt").write_text("0 0 0 0\n")
    walk = "".join(f"ngspice {n} -> let jewdac_value = i(vsense)\njewdac_value = 1.6e-05\n" for n in range(3))
    log.write_text(START + done(23) + walk)
    assert sr.stage(run, "trim_lo", "tt", 0).startswith("step 2 of 3, the trim walk at 27 C: 3 full-scale point(s)")
    log.write_text(START + done(23) + walk + "ngspice 9 -> dc vcode 255 255 1 temp -40 -40 1\n" + START)
    assert sr.stage(run, "trim_lo", "tt", 0) == ("step 3 of 3, the drift with the kept code: -40 C, 1 of 2 "
                                                  "temperatures (the walk took 3 full-scale point(s))")
