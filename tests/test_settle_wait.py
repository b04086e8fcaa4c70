"""The power-up and wake-up benches judge the output at the controller's release: ready's rise plus the
controller's settle wait. The benches write that wait as a number of seconds; the controller counts it in
clock cycles. This keeps the two equal: SETTLE_CYCLES of rtl/jewdac_ctrl.sv times the clock period of the
controller's constraints (flow/constraint.sdc) against every wait the benches use."""
from pathlib import Path
import re

ROOT = Path(__file__).resolve().parent.parent


def controller_wait_s():
    rtl = (ROOT / "rtl" / "jewdac_ctrl.sv").read_text()
    cycles = re.search(r"parameter\s+int\s+unsigned\s+SETTLE_CYCLES\s*=\s*(\d+)", rtl)
    period = re.search(r"set\s+clk_period\s+([\d.]+)", (ROOT / "flow" / "constraint.sdc").read_text())
    assert cycles and period, "SETTLE_CYCLES or the clock period not found"
    return int(cycles.group(1)) * float(period.group(1)) * 1e-9


def bench_waits_s():
    waits = []
    for name in ("powerup.sp", "powerup_slow.sp"):
        text = (ROOT / "benches" / name).read_text()
        found = re.findall(r"^set pu_twait = ([0-9.eE+-]+)$", text, re.M)
        assert found, f"benches/{name}: no pu_twait"
        waits += [float(w) for w in found]
    text = (ROOT / "benches" / "wakeup.sp").read_text()
    found = re.findall(r"let trel = trdy \+ ([0-9.eE+-]+)$", text, re.M)
    assert found, "benches/wakeup.sp: no release wait"
    return waits + [float(w) for w in found]


def test_benches_release_at_the_controllers_wait():
    wait = controller_wait_s()
    for w in bench_waits_s():
        assert abs(w - wait) < 1e-12, f"a bench waits {w} s, the controller {wait} s"
