"""Settle wait: the benches' controller model against the controller's count

The power-up, wake-up and brown-out benches hold the data code at 0 until ready has been high for the
controller's settle wait (benches/controller.inc: a timer node charged by a current into a capacitor
and a resistor, whose data gate opens as it passes 1 V); the controller counts the wait in clock
cycles. This keeps the two equal: SETTLE_CYCLES of rtl/jewdac_ctrl.sv times the clock period of the
controller's constraints (flow/constraint.sdc) against the model's time to 1 V."""
from pathlib import Path
import math
import re

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def controller_wait_s():
    rtl = (ROOT / "rtl" / "jewdac_ctrl.sv").read_text()
    cycles = re.search(r"parameter\s+int\s+unsigned\s+SETTLE_CYCLES\s*=\s*(\d+)", rtl)
    period = re.search(r"set\s+clk_period\s+([\d.]+)", (ROOT / "flow" / "constraint.sdc").read_text())
    assert cycles and period, "SETTLE_CYCLES or the clock period not found"
    return int(cycles.group(1)) * float(period.group(1)) * 1e-9


def value(text):
    m = re.fullmatch(r"([0-9.eE+-]+?)(meg|[fpnumk]?)", text.strip().lower())
    assert m, f"not a number: {text}"
    return float(m.group(1)) * SCALE[m.group(2)]


def model_wait_s():
    """Time for the timer node to reach 1 V from 0 V: it charges as I into C || R."""
    text = (ROOT / "benches" / "controller.inc").read_text()
    current = re.search(r"^btimer 0 tmr i = ([0-9.eE+-]+) \*", text, re.M)
    cap = re.search(r"^ctimer tmr 0 (\S+)$", text, re.M)
    res = re.search(r"^rtimer tmr 0 (\S+)$", text, re.M)
    threshold = re.search(r"^bgate dgate 0 v = .*\(v\(tmr\) - ([0-9.]+)\)", text, re.M)
    assert current and cap and res and threshold, "benches/controller.inc: timer not found"
    i, c, r, v = float(current.group(1)), value(cap.group(1)), value(res.group(1)), float(threshold.group(1))
    assert i * r > v, "the timer never reaches its threshold"
    return -r * c * math.log(1 - v / (i * r))


def test_benches_release_at_the_controllers_wait():
    wait, model = controller_wait_s(), model_wait_s()
    assert abs(model - wait) < 1e-3 * wait, f"the benches wait {model} s, the controller {wait} s"


def test_release_benches_use_the_controller_model():
    for name in ("powerup.inc", "wakeup.sp", "wakeup_sleep.sp", "brownout.inc"):
        text = (ROOT / "benches" / name).read_text()
        assert "alter vcontrol dc = 1" in text, f"benches/{name} does not run the controller's sequence"
        assert "when v(dgate)=0.5 rise=last" in text, f"benches/{name} does not judge from the release"
