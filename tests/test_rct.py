"""Tests of rct (reduced-code linearity) and the trim search, on synthetic DACs built here."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rct
from rct import core

ROOT = Path(__file__).resolve().parents[1]
LSB_HI = 64e-6 / 255
NOM_HI = 64e-6


def dac(weights, i0):
    """All 256 currents of a DAC that obeys superposition: I(c) = I0 + sum of on weights."""
    return i0 + core.STATES @ np.asarray(weights, dtype=float)


def unequal_weights(seed=3, gain=1.0, lsb=LSB_HI):
    """Known unequal weights: nominal units with 2 % random errors and one large MSB error."""
    rng = np.random.default_rng(seed)
    w = core.UNITS * lsb * gain * (1.0 + 0.02 * rng.standard_normal(12))
    w[core.ELEMENTS.index("u5")] *= 1.03
    return w


def by_code(i256, codes=None):
    codes = range(256) if codes is None else codes
    return {c: float(i256[c]) for c in codes}


def write(path, lines, corner="tt", rng="hi", trim=28, seed=1):
    text = f"# corner = {corner}\n# range = {rng}\n# trim = {trim}\n# seed = {seed}\n"
    path.write_text(text + "".join(line + "\n" for line in lines))
    return path


def lines_of(currents, order):
    return [f"{c} {currents[c]:.15e}" for c in order]


# ---- the code list and the map ---------------------------------------------------------------

def test_code_list_msb_transitions_first():
    codes = rct.rct_codes()
    assert len(codes) == 23 and len(set(codes)) == 23
    assert codes[:14] == [223, 224, 191, 192, 159, 160, 127, 128, 95, 96, 63, 64, 31, 32]
    assert codes[14:] == [15, 16, 7, 8, 3, 4, 1, 2, 0]


def test_map_stand_ins_switch_the_same_elements():
    rows = rct.code_map()
    assert len(rows) == 255
    for c, on, off, (m0, m1) in rows:
        assert (on, off) == rct.transition(m0) and m1 == m0 + 1
    assert rows[127][1:] == (["u4"], ["b0", "b1", "b2", "b3", "b4"], (127, 128))
    assert rows[5][1:] == (["b1"], ["b0"], (1, 2))
    assert "127 -> 128" in rct.format_map()


# ---- (a) exact rebuild -----------------------------------------------------------------------

@pytest.mark.parametrize("swap", [None, ("u2", "u6"), ("b3", "u1")])
def test_synthetic_dac_rebuilt_exactly(swap):
    w = unequal_weights()
    if swap:
        i, j = core.ELEMENTS.index(swap[0]), core.ELEMENTS.index(swap[1])
        w[i], w[j] = w[j], w[i]
    i0 = 0.1 * LSB_HI
    truth = dac(w, i0)
    rb = rct.rebuild(by_code(truth, rct.rct_codes()), "hi")
    np.testing.assert_allclose(rb.weights, w, rtol=1e-10, atol=1e-18)
    assert rb.i0 == pytest.approx(i0, rel=1e-10)
    np.testing.assert_allclose(rb.currents, truth, rtol=1e-10, atol=1e-18)
    dnl, inl = rct.linearity(truth)
    np.testing.assert_allclose(rb.dnl, dnl, atol=1e-9)
    np.testing.assert_allclose(rb.inl, inl, atol=1e-9)


def test_swapped_weights_are_told_apart():
    w = unequal_weights()
    i, j = core.ELEMENTS.index("u2"), core.ELEMENTS.index("u5")
    w2 = w.copy()
    w2[i], w2[j] = w[j], w[i]
    a = rct.rebuild(by_code(dac(w, 0.0), rct.rct_codes()))
    b = rct.rebuild(by_code(dac(w2, 0.0), rct.rct_codes()))
    assert b.weights[i] == pytest.approx(a.weights[j], rel=1e-10)
    assert b.weights[j] == pytest.approx(a.weights[i], rel=1e-10)
    assert not np.allclose(a.inl, b.inl, atol=1e-3)


def test_linearity_definitions():
    i = np.arange(256) * 2e-7 + 1e-9
    i[100:] += 0.5e-7                        # a +0.25 LSB step at 99 -> 100
    dnl, inl = rct.linearity(i)
    lsb_avg = (i[255] - i[0]) / 255
    assert dnl[99] == pytest.approx((i[100] - i[99]) / lsb_avg - 1)
    assert inl[0] == 0 and inl[255] == pytest.approx(0, abs=1e-9)
    assert inl[150] == pytest.approx((i[150] - i[0]) / lsb_avg - 150)


# ---- (b) order of the transitions --------------------------------------------------------------

def test_either_order_same_worst_dnl(tmp_path):
    truth = dac(unequal_weights(seed=7), 0.05 * LSB_HI)
    cur = by_code(truth, rct.rct_codes())
    msb_first = rct.rct_codes()
    lsb_first = sorted(msb_first)
    reverse = list(reversed(msb_first))
    worst = []
    for n, order in enumerate((msb_first, lsb_first, reverse)):
        f = write(tmp_path / f"m{n}.txt", lines_of(cur, order))
        m = rct.read_measurement(f, {"range": "hi"})
        rb = rct.rebuild(m.currents, "hi")
        worst.append((np.max(np.abs(rb.dnl)), np.max(np.abs(rb.inl))))
    assert worst[0] == worst[1] == worst[2]
    # the same steps measured downwards (code + 1 first, then code) give the same currents
    down = [c for _, c0, c1 in rct.measured_transitions() for c in (c1, c0)]
    down = list(dict.fromkeys(down))
    m = rct.read_measurement(write(tmp_path / "down.txt", lines_of(cur, down)), {"range": "hi"})
    assert np.max(np.abs(rct.rebuild(m.currents).dnl)) == worst[0][0]


# ---- (c) missing, short, garbled, mismatched files ---------------------------------------------

def good_lines(kind="rct"):
    truth = dac(unequal_weights(), 0.0)
    codes = rct.rct_codes() if kind == "rct" else range(256)
    return lines_of(by_code(truth), codes)


def test_good_files_read(tmp_path):
    m = rct.read_measurement(write(tmp_path / "r.txt", good_lines()),
                             {"corner": "tt", "range": "hi", "trim": 28, "seed": 1})
    assert m.header == {"corner": "tt", "range": "hi", "trim": 28, "seed": 1}
    assert len(m.currents) == 23
    s = rct.read_measurement(write(tmp_path / "s.txt", good_lines("sweep")), kind="sweep")
    assert len(s.currents) == 256


def test_missing_file_fails(tmp_path):
    with pytest.raises(rct.MeasurementError, match="no such measurement file"):
        rct.read_measurement(tmp_path / "absent.txt")


@pytest.mark.parametrize("kind", ["rct", "sweep"])
def test_short_file_fails(tmp_path, kind):
    lines = good_lines(kind)
    del lines[len(lines) // 2]
    with pytest.raises(rct.MeasurementError, match="short"):
        rct.read_measurement(write(tmp_path / "short.txt", lines), kind=kind)


def test_rct_file_is_short_as_a_sweep(tmp_path):
    with pytest.raises(rct.MeasurementError, match="short sweep"):
        rct.read_measurement(write(tmp_path / "r.txt", good_lines()), kind="sweep")


@pytest.mark.parametrize("bad", [
    "127 1.2e-5 3.0",          # a third field
    "127",                     # no current
    "abc 1.2e-5",              # not a code
    "127 1.2e-5x",             # not a number
    "127 nan",                 # not finite
    "300 1e-6",                # no such code
    "-1 1e-6",                 # no such code
    "12.5 1e-6",               # not an integer code
])
def test_garbled_line_fails(tmp_path, bad):
    lines = good_lines()
    lines.insert(5, bad)
    with pytest.raises(rct.MeasurementError):
        rct.read_measurement(write(tmp_path / "g.txt", lines))


def test_duplicate_code_fails(tmp_path):
    lines = good_lines()
    lines.append(lines[3])
    with pytest.raises(rct.MeasurementError, match="twice"):
        rct.read_measurement(write(tmp_path / "d.txt", lines))


@pytest.mark.parametrize("head", [
    "# corner = tt\n# range = hi\n# trim = 28\n",                         # no seed
    "# corner = tt\n# range = mid\n# trim = 28\n# seed = 1\n",            # no such range
    "# corner = tt\n# range = hi\n# trim = 64\n# seed = 1\n",             # trim outside 0..63
    "# corner = tt\n# range = hi\n# trim = 28\n# seed = 1\n# seed = 2\n",  # given twice
    "# corner = tt\n# range = hi\n# trim = 28\n# seed = 1\n# colour = red\n",   # unknown key
    "# corner = tt = ss\n# range = hi\n# trim = 28\n# seed = 1\n",        # garbled
    "# corner tt\n# range = hi\n# trim = 28\n# seed = 1\n",               # no '=': no corner
])
def test_garbled_header_fails(tmp_path, head):
    f = tmp_path / "h.txt"
    f.write_text(head + "\n".join(good_lines()) + "\n")
    with pytest.raises(rct.MeasurementError):
        rct.read_measurement(f)


@pytest.mark.parametrize("expect", [
    {"corner": "ss_cold"}, {"range": "lo"}, {"trim": 27}, {"seed": 2}, {"seed": None},
])
def test_mismatched_header_fails(tmp_path, expect):
    f = write(tmp_path / "m.txt", good_lines())
    with pytest.raises(rct.MeasurementError, match="expected"):
        rct.read_measurement(f, expect)


# ---- (d) a dead DAC, (e) a good untrimmed part -------------------------------------------------

def test_dead_dac_rejected(tmp_path):
    noise = np.random.default_rng(1).standard_normal(256) * 1e-13
    dead = {c: 1e-12 + noise[c] for c in range(256)}
    with pytest.raises(rct.ImplausibleError, match="full scale"):
        rct.read_measurement(write(tmp_path / "dead.txt", lines_of(dead, rct.rct_codes())))
    with pytest.raises(rct.ImplausibleError):
        rct.read_measurement(write(tmp_path / "deads.txt", lines_of(dead, range(256))), kind="sweep")


def test_implausible_zero_code_and_full_scale_rejected():
    w = core.UNITS * LSB_HI
    with pytest.raises(rct.ImplausibleError, match="I\\(0\\)"):
        rct.rebuild(by_code(dac(w, 0.6 * LSB_HI)), "hi")
    with pytest.raises(rct.ImplausibleError, match="full scale"):
        rct.rebuild(by_code(dac(w * 1.31, 0.0)), "hi")
    with pytest.raises(rct.ImplausibleError, match="full scale"):
        rct.rebuild(by_code(dac(w, 0.0)), "lo")            # a high-range part read as low
    with pytest.raises(rct.ImplausibleError, match="full scale"):
        rct.rebuild(by_code(-dac(w, 0.0)), "hi")           # currents of the wrong sign


def test_good_untrimmed_part_accepted(tmp_path):
    """Gain 0.857 and a DNL of -0.2 LSB at 127 -> 128: the MSB step is about 0.69 nominal LSB.
    It is a good part before trim, and rct reports the step as DNL rather than rejecting it."""
    gain = 0.857
    w = core.UNITS * LSB_HI * gain
    u4 = core.ELEMENTS.index("u4")
    w[u4] -= 0.2 * LSB_HI * gain
    truth = dac(w, 0.02 * LSB_HI)
    f = write(tmp_path / "good.txt", lines_of(by_code(truth), rct.rct_codes()))
    m = rct.read_measurement(f, {"corner": "tt", "range": "hi", "trim": 28, "seed": 1})
    rb = rct.rebuild(m.currents, "hi")
    step = (m.currents[128] - m.currents[127]) / LSB_HI
    assert step == pytest.approx(0.8 * gain, abs=1e-6)
    assert rb.dnl[127] == pytest.approx(-0.2, abs=0.002)
    assert np.max(np.abs(rb.dnl)) == pytest.approx(0.2, abs=0.002)
    assert rb.currents[255] / NOM_HI == pytest.approx(gain, abs=0.002)


# ---- (f) the trim search -----------------------------------------------------------------------

def law(untrimmed_error, nominal=NOM_HI, saturate_at=None):
    """Full scale against trim code: nominal (1 + error) r^(k - k0), optionally flat above a code.
    It fails the test if called outside 0..63 or with a non-integer code."""
    calls = []

    def fs(k):
        assert isinstance(k, int) and 0 <= k <= 63, f"fs called at {k!r}"
        calls.append(k)
        kk = k if saturate_at is None else min(k, saturate_at)
        return nominal * (1 + untrimmed_error) * core.R_TRIM ** (kk - core.K0)

    fs.calls = calls
    return fs


@pytest.mark.parametrize("err", [0.0, 0.05, -0.05, 0.15, -0.15, 0.199, -0.199])
def test_trim_found(err):
    fs = law(err)
    res = rct.trim_search(fs(core.K0), fs, "hi")
    assert abs(res.error_lsb) <= 1.0
    # it is the best code: no code in 0..63 does better
    best = min(range(64), key=lambda k: abs(law(err)(k) - NOM_HI))
    assert res.code == best
    assert res.error_lsb == pytest.approx((fs(res.code) - NOM_HI) / LSB_HI)


def test_trim_at_the_ends():
    hi = rct.trim_search(law(0.199)(28), law(0.199), "hi")
    lo = rct.trim_search(law(-0.199)(28), law(-0.199), "hi")
    assert hi.code == 0 and abs(hi.error_lsb) < 0.82
    assert lo.code == 62 and abs(lo.error_lsb) < 1.0


def test_trim_walks_from_a_poor_prediction():
    """rct's estimate 3 % off: the walk still ends on the best code."""
    fs = law(0.10)
    res = rct.trim_search(fs(28) * 1.03, fs, "hi")
    best = min(range(64), key=lambda k: abs(fs(k) - NOM_HI))
    assert res.code == best and abs(res.error_lsb) <= 1.0
    assert res.predicted != best


@pytest.mark.parametrize("err,end", [(0.205, 0), (-0.205, 63), (0.30, 0), (-0.30, 63)])
def test_trim_out_of_span(err, end):
    fs = law(err)
    with pytest.raises(rct.OutOfSpanError, match="out of span") as info:
        rct.trim_search(fs(28), fs, "hi")
    assert info.value.code == end
    assert info.value.error_lsb == pytest.approx((fs(end) - NOM_HI) / LSB_HI)
    assert abs(info.value.error_lsb) > 0.82
    assert all(0 <= k <= 63 for k in fs.calls)


def test_trim_saturating_law_is_out_of_span_not_a_wrap():
    """Gain that stops rising above code 40: the prediction lies high, the walk reaches 63
    with the error still negative, and the search fails with code 63's error; code 64 (which
    a 6-bit register wraps to 0) is never asked for."""
    fs = law(-0.15, saturate_at=40)
    with pytest.raises(rct.OutOfSpanError) as info:
        rct.trim_search(fs(28), fs, "hi")
    assert info.value.code == 63
    assert info.value.error_lsb < -1.0
    assert 0 not in fs.calls[1:] and max(fs.calls) == 63


def test_trim_low_range_and_nominal():
    fs = law(0.08, nominal=16e-6)
    a = rct.trim_search(fs(28), fs, "lo")
    b = rct.trim_search(fs(28), fs, nominal=16e-6)
    assert a.code == b.code and abs(a.error_lsb) <= 1.0


def test_trim_rejects_a_dead_estimate():
    with pytest.raises(rct.RctError):
        rct.trim_search(0.0, law(0.0), "hi")


# ---- the command line --------------------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "rct", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_prints_map_and_figures(tmp_path):
    truth = dac(unequal_weights(), 0.0)
    f = write(tmp_path / "s.txt", lines_of(by_code(truth), range(256)))
    p = run_cli(f, "--range", "hi", "--sweep", "--corner", "tt")
    assert p.returncode == 0, p.stderr
    assert "127 -> 128   on u4" in p.stdout
    figs = dict(line.split(" = ") for line in p.stdout.splitlines() if " = " in line
                and not line.startswith("#"))
    assert float(figs["rct_vs_sweep_inl_lsb"]) < 1e-9
    assert math.isclose(float(figs["fs_amps"]), truth[255], rel_tol=1e-9)


def test_cli_fails_on_a_dead_dac(tmp_path):
    f = write(tmp_path / "dead.txt", lines_of({c: 1e-12 for c in range(256)}, rct.rct_codes()))
    p = run_cli(f, "--range", "hi")
    assert p.returncode != 0 and "implausible" in p.stderr
    p = run_cli(tmp_path / "none.txt", "--range", "hi")
    assert p.returncode != 0 and "no such" in p.stderr


# ---- what a new user may hand the command line (review of the first landing, N4) ----------------

def test_cli_refuses_a_binary_file(tmp_path):
    f = tmp_path / "b.txt"
    f.write_bytes(b"# corner = tt\n\xff\xfe\x00 garbage\n")
    p = run_cli(f, "--range", "hi")
    assert p.returncode == 1 and "not a text file" in p.stderr and "Traceback" not in p.stderr


def test_cli_refuses_a_folder(tmp_path):
    p = run_cli(tmp_path, "--range", "hi")
    assert p.returncode == 1 and "is a folder" in p.stderr and "Traceback" not in p.stderr


def test_extra_code_in_an_rct_file_fails(tmp_path):
    truth = dac(unequal_weights(), 0.0)
    codes = rct.rct_codes() + [100]
    f = write(tmp_path / "r.txt", lines_of(by_code(truth), codes))
    with pytest.raises(rct.MeasurementError, match="not among the 23 rct codes"):
        rct.read_measurement(f, kind="rct")
    p = run_cli(f, "--range", "hi")
    assert p.returncode == 1 and "100" in p.stderr


def test_cli_knows_the_short_corner_names(tmp_path):
    truth = dac(unequal_weights(), 0.0)
    f = write(tmp_path / "r.txt", lines_of(by_code(truth), rct.rct_codes()), corner="ss_cold")
    assert run_cli(f, "--range", "hi", "--corner", "ss", "--no-map").returncode == 0
    p = run_cli(f, "--range", "hi", "--corner", "ff", "--no-map")
    assert p.returncode == 1 and "expected ff_hot" in p.stderr


def test_cli_help_describes_the_file():
    p = run_cli("--help")
    assert p.returncode == 0 and "# corner = " in p.stdout and "23 rct codes" in p.stdout


# ---- the predicted trim code on the command line (design review, N9) ---------------------------

def figures(stdout):
    return dict(line.split(" = ", 1) for line in stdout.splitlines()
                if " = " in line and not line.startswith(("#", " ")))


@pytest.mark.parametrize("gain, trim", [(0.95, 28), (1.08, 28), (1.0, 40), (0.97, 5)])
def test_cli_prints_the_trim_code_that_the_walk_starts_from(tmp_path, gain, trim):
    fs = law(gain * core.R_TRIM ** (core.K0 - trim) - 1.0)     # full scale against trim code
    truth = dac(core.UNITS * LSB_HI * gain, 0.0)
    f = write(tmp_path / "r.txt", lines_of(by_code(truth), rct.rct_codes()), trim=trim)
    p = run_cli(f, "--range", "hi", "--no-map")
    assert p.returncode == 0, p.stderr
    figs = figures(p.stdout)
    exact = trim + math.log(1.0 / gain) / math.log(core.R_TRIM)
    assert float(figs["trim_predicted_exact"]) == pytest.approx(exact, abs=2e-3 * max(1.0, abs(exact)))
    # the same code as the search's own prediction, and on an ideal geometric part the walk keeps it
    res = rct.trim_search(float(truth[255]) * core.R_TRIM ** (core.K0 - trim), fs, "hi")
    assert int(figs["trim_predicted"]) == res.predicted == res.code
    assert abs(float(figs["trim_predicted_fs_error_lsb"])) <= 0.5 * (core.R_TRIM - 1) * 255 + 1e-6
    assert "the trim walk on the part confirms it" in p.stdout


def test_cli_says_when_the_prediction_is_out_of_span(tmp_path):
    truth = dac(core.UNITS * LSB_HI * 0.78, 0.0)                 # 22 % low: beyond code 63
    f = write(tmp_path / "r.txt", lines_of(by_code(truth), rct.rct_codes()))
    p = run_cli(f, "--range", "hi", "--no-map")
    assert p.returncode == 0, p.stderr
    figs = figures(p.stdout)
    assert int(figs["trim_predicted"]) == 63 and float(figs["trim_predicted_exact"]) > 63.5
    assert "outside 0..63" in p.stdout and "out of span" in p.stdout


def test_cli_predicts_from_a_sweep_file_too(tmp_path):
    truth = dac(core.UNITS * LSB_HI * 1.02, 0.0)
    f = write(tmp_path / "s.txt", lines_of(by_code(truth), range(256)))
    p = run_cli(f, "--range", "hi", "--sweep", "--no-map")
    assert p.returncode == 0, p.stderr
    assert int(figures(p.stdout)["trim_predicted"]) == round(28 + math.log(1 / 1.02) / math.log(core.R_TRIM))


# ---- what make rct and make trim print (scripts/sim_report.py), on run folders made here ------------

def sim_report(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sim_report.py"), *map(str, args)],
                          capture_output=True, text=True)


def trim_run(tmp_path, gain=0.977, walk=((28, None), (32, None), (31, None)), kept=32):
    """A trim bench's run folder as signoff leaves it: its command log with the bench's figures, rct's
    measurement file at trim 28 and the walk (trim_walk.txt)."""
    folder = tmp_path / "run" / "spec" / "trim_hi" / "tt_temp_27"
    folder.mkdir(parents=True)
    truth = dac(core.UNITS * LSB_HI * gain, 0.0)
    write(folder / "rct_hi.meas", lines_of(by_code(truth), rct.rct_codes()), seed="none")
    fs = {k: float(truth[255]) * core.R_TRIM ** (k - 28) for k, _ in walk}
    rows = [f"{k} 27 {fs[k]:.12e}" for k in sorted(fs)] + [f"{kept} -40 {fs[kept] * 1.03:.12e}",
                                                          f"{kept} 85 {fs[kept] * 0.98:.12e}"]
    (folder / "trim_walk.txt").write_text(f"# trim walk, range hi: chosen code {kept}, untrimmed code 28\n"
                                          "# trim_code temp_c full_scale_a\n" + "\n".join(rows) + "\n")
    err = (fs[kept] - NOM_HI) / LSB_HI
    (folder / "command.log.cmd").write_text("python3 benches/trim_bench.py --range hi\n")
    (folder / "command.log").write_text(
        f"untrimmed_pct = {(fs[28] / NOM_HI - 1) * 100:.6g}\nfs_est_err_lsb = 0\ntrim_code = {kept}\n"
        f"trim_visited = {len(fs)}\nfs_err_lsb = {err:.6g}\ntrim_out_of_span = 0\n"
        f"drift_lsb = {fs[kept] * 0.03 / LSB_HI:.6g}\n")
    return tmp_path / "run", folder


def test_trim_summary_names_the_prediction_and_the_walk(tmp_path):
    run, _ = trim_run(tmp_path)
    p = sim_report("trim", run, "--range", "hi", "--corner", "tt")
    assert p.returncode == 0, p.stderr
    assert "predicted trim code 32" in p.stdout
    assert "the walk confirms the prediction: trim code 32" in p.stdout
    for k in (28, 31, 32):
        assert f"trim {k}: full scale" in p.stdout
    assert "-40 C" in p.stdout and "85 C" in p.stdout


def test_trim_summary_says_when_the_walk_moved(tmp_path):
    run, _ = trim_run(tmp_path, walk=((28, None), (32, None), (33, None)), kept=33)
    p = sim_report("trim", run, "--range", "hi", "--corner", "tt")
    assert p.returncode == 0, p.stderr
    assert "moved +1 code(s) from the prediction" in p.stdout


@pytest.mark.parametrize("lose", ["trim_walk.txt", "rct_hi.meas", "command.log"])
def test_trim_summary_fails_on_a_missing_file(tmp_path, lose):
    run, folder = trim_run(tmp_path)
    (folder / lose).unlink()
    p = sim_report("trim", run, "--range", "hi", "--corner", "tt")
    assert p.returncode == 1 and lose in p.stderr and "Traceback" not in p.stderr


def test_progress_of_a_trim_run(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import sim_report as sr
    run, folder = trim_run(tmp_path)
    assert "netlist" in sr.stage(run / "nowhere", "trim_hi", "tt", 0)
    (folder / "rct_hi_codes.txt").write_text("0 0 0 0\n")
    (folder / "trim_hi.log").write_text("ngspice 28 -> let jewdac_value = i(vsense)\nngspice 29 -> print jewdac_value\n"
                                        "jewdac_value = 6.2e-05\nngspice 30 -> let jewdac_value = i(vsense)\n"
                                        "jewdac_value = 6.4e-05\n")
    assert "2 full-scale point(s) so far" in sr.stage(run, "trim_hi", "tt", 0)
