"""Datasheet from a sign-off run.

    python3 scripts/datasheet.py --run ROOT -o doc/datasheet.md --img doc/img      (make datasheet)

Writes jewdac's datasheet (Markdown) and its plots (PNG). ROOT is the project root of the checkout in
which `signoff run signoff/jewdac.toml` ran (`.` for this one). Read from it, each at the time of
generation:
  - the configuration (signoff/jewdac.toml and the limits file it includes): rows, limits, units;
  - the sign-off run folder build/signoff/jewdac/: report.json (verdict, the sha256 of every input)
    and spec/values.csv (every row's figure at every corner and mismatch run), or spec/values.csv
    in ROOT where the run left it there;
  - the benches' own output files in the run folders build/signoff/jewdac/spec/BENCH/POINT/:
    sweep_currents.txt (sweep_lo, sweep_hi), compliance_iv.txt (compliance), settle_step.txt
    (settle_lo, settle_hi), trim_walk.txt (trim_lo, trim_hi: also where each drift figure was
    taken), trim_law_lo.txt and trim_law_hi.txt (trim_law), and the fs_supply runs' logs;
  - signoff/pending and every entry of the design failure notes, doc/failures.md (the open items),
    cells/jewdac.spice (the pins, and the blocks it instantiates), cells/BLOCK.spice (each block's
    ports), rtl/jewdac_ctrl.sv (the controller's settle wait, SETTLE_CYCLES) and
    flow/constraint.sdc (its clock), the power-up benches' decks (the supply ramps they run),
    build/layout/jewdac_array.geom (the drawn array's bounding box, written by `make layout`) and
    git: the commit checked out in ROOT and its uncommitted changes;
  - the wake-up benches' logs (run.log, or command.log for a command bench): pd_logic_ua, the
    logic's share of the power-down current; the power-up benches' devices_powerup_0 files (supply,
    ready and output against time, for the power-up plot); the vref bench's log at a corner whose
    vref_rs_gain is positive (gain_rs10_*_pct: how far the output fell at Rs = 0).
The reference's pin voltage and tolerance are derived from the rows: vref_rin gives the pin's
voltage, detector_rise_mc and detector_fall_mc (three sigma) the tolerance, detector_rise,
detector_fall and supply_rise / supply_fall (the whole DAC) the nominal margins.
The datasheet opens with the design (what it is, its blocks, its pins) and ends with its provenance
(the run, the commit, the tools). A figure that values.csv lacks is printed as "not in this run".
The section on the supply detector and ready takes every row of its benches (DETECTOR_BENCH:
detector, supply_lo, supply_hi, vref_absent) and prints those that the run lacks as not in this run,
and says so where it lacks them all. The power-up and power-down section takes every row of the
power benches (POWER_BENCH: their names start with powerup, wakeup or brownout), and each of those
rows must be in values.csv at each of its corners, or the script fails and names what is missing; a
row of the configuration that no section lists is printed under "Other rows". A curve whose bench file is missing is named as missing in the
datasheet and drawn from what exists; a ds_*.png in the plot folder that this run cannot make is
removed. A missing or unreadable run folder, report.json, values.csv or configuration, an unparsed
line, or a sweep file that disagrees with the figure the sign-off recorded for it is an error: the
script prints why and exits 1.
"""
import argparse
import csv
import datetime
import functools
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from rct import core  # noqa: E402

PROG = "scripts/datasheet.py"
CONFIG = "signoff/jewdac.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_IN_RUN = "not in this run"


class DatasheetError(Exception):
    """Anything that stops the datasheet from being written truthfully."""


# ---- the rows, as the datasheet groups them ---------------------------------------------------
# (row name, parameter, trim state). A row of the configuration that is not listed here is printed
# under "Other rows"; a row listed here that the configuration lacks is printed as not in this run.
AFTER = "after trim (27 C)"
BEFORE = "before trim (code 28)"
SECTIONS = [
    ("Static linearity", [
        ("dnl_lo", "DNL, low range, worst of 255 transitions", AFTER),
        ("dnl_hi", "DNL, high range, worst of 255 transitions", AFTER),
        ("inl_lo", "endpoint INL, low range, worst |INL|", AFTER),
        ("inl_hi", "endpoint INL, high range, worst |INL|", AFTER),
        ("inl_lo_stretch", "endpoint INL, low range (stretch limit)", AFTER),
        ("inl_lo_corners", "endpoint INL, low range, nominal devices", AFTER),
        ("inl_hi_corners", "endpoint INL, high range, nominal devices", AFTER),
        ("function_lo_dnl", "DNL, low range, nominal devices", AFTER),
        ("function_hi_dnl", "DNL, high range, nominal devices", AFTER),
        ("function_lo", "endpoint INL, low range, nominal devices (working-DAC check)", AFTER),
        ("function_hi", "endpoint INL, high range, nominal devices (working-DAC check)", AFTER),
    ]),
    ("Full scale, trim, drift and supply", [
        ("untrimmed_lo", "full-scale error, low range", BEFORE),
        ("untrimmed_hi", "full-scale error, high range", BEFORE),
        ("fs_trim_lo", "full-scale error, low range", "after trim (27 C)"),
        ("fs_trim_hi", "full-scale error, high range", "after trim (27 C)"),
        ("compliance_fs27", "full-scale error, high range, in the compliance run", AFTER),
        ("f2_fs_lo", "full-scale error in the 256-code sweep, low range, nominal devices", AFTER),
        ("f2_fs_hi", "full-scale error in the 256-code sweep, high range, nominal devices", AFTER),
        ("f2_fs_lo_mc", "full-scale error in the 256-code sweep, low range, mismatch runs", AFTER),
        ("f2_fs_hi_mc", "full-scale error in the 256-code sweep, high range, mismatch runs", AFTER),
        ("f2_i0_lo", "zero-code current |I(0)| (offset), low range, nominal devices", AFTER),
        ("f2_i0_hi", "zero-code current |I(0)| (offset), high range, nominal devices", AFTER),
        ("f2_i0_lo_mc", "zero-code current |I(0)| (offset), low range, mismatch runs", AFTER),
        ("f2_i0_hi_mc", "zero-code current |I(0)| (offset), high range, mismatch runs", AFTER),
        ("trim_span_lo", "trim search out of span, low range (1 = out of span)", "the trim search"),
        ("trim_span_hi", "trim search out of span, high range (1 = out of span)", "the trim search"),
        ("trim_law", "worst step of full scale between neighbouring trim codes, against the geometric "
         "design step, both ranges, code 255", "all 64 trim codes"),
        ("drift_lo", "full-scale drift, low range: largest move at -40 C or 85 C from 27 C",
         "after trim (27 C code kept)"),
        ("drift_hi", "full-scale drift, high range: largest move at -40 C or 85 C from 27 C",
         "after trim (27 C code kept)"),
        ("fs_supply_lo", "full-scale move at 1.62 V or 1.98 V from 1.80 V, low range",
         "after one trim at 1.80 V, 27 C"),
        ("fs_supply_hi", "full-scale move at 1.62 V or 1.98 V from 1.80 V, high range",
         "after one trim at 1.80 V, 27 C"),
        ("fs_supply_coef_lo", "full-scale supply coefficient, low range", "after one trim at 1.80 V, 27 C"),
        ("fs_supply_coef_hi", "full-scale supply coefficient, high range", "after one trim at 1.80 V, 27 C"),
    ]),
    ("Output compliance and headroom", [
        ("compliance_hi", "output current move, code 255, high range, output 0 to 0.7 V", AFTER),
        ("stack_margin", "smallest VSD - VDsat of units and cascodes, code 255, out at 0.7 V",
         "trim codes 0 and 63"),
        ("ref_margin", "smallest VDS - VDsat in the reference branch", "trim codes 0 and 63"),
        ("opamp_headroom", "VDD - V(op-amp output) of the V-to-I, smallest", "trim codes 0 and 63"),
    ]),
    ("Code step (127 to 128)", [
        ("settle_lo", "settling to 0.5 LSB, low range", AFTER),
        ("settle_hi", "settling to 0.5 LSB, high range", AFTER),
        ("glitch_lo", "glitch area beyond the load's own response, low range", AFTER),
        ("glitch_hi", "glitch area beyond the load's own response, high range", AFTER),
        ("glitch_charge_lo", "glitch charge beyond an ideal current step (signed), low range", AFTER),
        ("glitch_charge_hi", "glitch charge beyond an ideal current step (signed), high range", AFTER),
    ]),
    ("Mode changes (design review R2)", [
        ("range_settle_hilo", "range change high to low, code 255, to 0.5 LSB", "27 C codes of each range"),
        ("range_settle_lohi", "range change low to high, code 255, to 0.5 LSB", "27 C codes of each range"),
        ("range_ready_low_lohi", "time ready spends low after the range change low to high", "27 C codes of each range"),
        ("range_ready_low_hilo", "time ready spends low after the range change high to low (0: it stays high)",
         "27 C codes of each range"),
        ("trim_settle_1", "one-code trim step, code 255, low range, to 0.5 LSB (slower direction)",
         "trim 28 to 29 and back"),
        ("trim_settle_32", "32-code trim step 60 to 28, code 255, low range, to 0.5 LSB", "trim 60 to 28"),
        ("startup", "iref 20 us after a 1 us or 100 us supply ramp, V-to-I alone, error",
         "trim codes 0 and 63"),
    ]),
    ("Reference input", [
        ("vref_rin", "input resistance of the vref pin", BEFORE),
        ("vref_rs_gain", "full-scale change with the reference's source resistance, per kOhm", BEFORE),
    ]),
    ("Supply power", [
        ("power", "static supply power less VDD x the array current (worse range)", AFTER),
    ]),
    ("Reduced-code test (rct) against the full sweep", [
        ("rct_lo", "largest |INL by rct - INL of the full sweep|, low range", BEFORE),
        ("rct_hi", "largest |INL by rct - INL of the full sweep|, high range", BEFORE),
        ("rct_lo_mc", "as rct_lo, mismatch runs", BEFORE),
        ("rct_hi_mc", "as rct_hi, mismatch runs", BEFORE),
    ]),
    ("Behavioural model against the transistors", [
        ("model_lo", "largest |model INL - transistor INL|, low range", BEFORE),
        ("model_hi", "largest |model INL - transistor INL|, high range", BEFORE),
        ("model_lo_mc", "as model_lo, mismatch runs", BEFORE),
        ("model_hi_mc", "as model_hi, mismatch runs", BEFORE),
    ]),
    ("Controller (synthesised logic on sky130hd)", [
        ("rtl_failures", "controller bench failures against its reference model (Icarus)", "no trim"),
        ("flow_setup_slack", "worst setup slack of the routed controller at 10 MHz", "no trim"),
        ("flow_hold_slack", "worst hold slack of the routed controller", "no trim"),
        ("flow_drc", "router design-rule violations left in the routed controller", "no trim"),
        ("flow_klayout_drc", "KLayout DRC violations of the controller's GDS (the flow's deck)", "no trim"),
        ("flow_unrouted", "unrouted signal nets of the routed controller", "no trim"),
        ("flow_cells", "standard cells of the routed controller", "no trim"),
        ("flow_core_area", "core area of the controller's die", "no trim"),
    ]),
    ("Internal checks (design review findings)", [
        ("loop_pm", "phase margin, V-to-I main loop and mirror regulator, smallest", "trim codes 0, 28, 63"),
        ("unit_sigma_lo", "unit current mismatch sigma(I)/I, {copies} on the low range's vbp", "no trim"),
        ("unit_sigma_hi", "unit current mismatch sigma(I)/I, {copies} on the high range's vbp", "no trim"),
        ("logic_errors", "decoder and driver outputs off their logic level, 256 codes", "no trim"),
        ("driver_crossing", "sw / swb crossing, share of vdd (make before break)", "no trim"),
    ]),
]

# The reference as every bench drives it (benches/fixture.inc: 0.400 V through 10 kOhm) and the vref
# pin's load in the supply detector's own bench (benches/detector.sp: an ideal 400 kOhm in the trim
# divider's place); tests/test_datasheet.py checks the three against the decks. The detector's
# thresholds are ratios of the supply to the pin's voltage, REF_V * Rin / (Rin + Rs).
REF_V, REF_RS_KOHM, DETECTOR_LOAD_KOHM = 0.400, 10.0, 400.0

# The top cell's pins, as cells/jewdac.spice orders them (checked against it at every run).
PINS = [
    ("vdd", "supply", "1.62 to 1.98 V", "supply of every block; the logic inputs swing 0 to vdd"),
    ("vss", "ground", "0 V", "ground"),
    ("vref", "analog in", "0.400 V through 10 kOhm ({pin_v} at the pin)", "reference voltage. The part is specified with 0.400 V through a source resistance of 10 kOhm, within the tolerance under Operating conditions. The supply detector compares a divider of the supply with this pin, so its thresholds follow the pin's voltage: a lower source resistance or a higher reference raises them, and a stiff 0.400 V source puts the rising threshold at {stiff_rise}, above the lowest supply of {low_supply} V, where the part can then stay off. While the reference is absent `ready` stays low (Supply detector and ready)"),
    ("rng", "logic in", "0 / vdd", "range select: high = 64 uA full scale, low = 16 uA"),
    ("pd", "logic in", "0 / vdd", "power-down: high cuts every bias current, the supply detector's included, and pulls ready low; tie low (or drive from the controller) to run"),
    ("t5 .. t0", "logic in", "0 / vdd", "6-bit gain trim code, t5 the MSB; 28 = untrimmed (unity-gain) code; span about +-20 % of full scale, 0.646 % a code"),
    ("d7 .. d0", "logic in", "0 / vdd", "data code, d7 the MSB; d7..d5 drive the 7 unary elements (thermometer), d4..d0 the 5 binary ones"),
    ("out", "analog out", "0 to 0.7 V (compliance row)", "output current, 0 to full scale in 256 steps, into the sensor (4 kOhm || 5 pF)"),
    ("dump", "analog out", "held at 0 V by the benches", "takes the current of the elements that are off; tie to ground"),
    ("ready", "logic out", "0 / vdd", "high when `pd` is low, the supply is above the supply detector's threshold with the reference present, and a replica of one element's path carries 90 % of its current (Supply detector and ready); while it is low every element sits on dump. In the low range it can fall back briefly (for tens of nanoseconds) a few times within microseconds of its first rise, at power-up, at wake-up and after a brown-out; the high range rises once, much sooner. The output is valid a settle wait after its last rise, and the rows time that last rise (Power-up and power-down: pin timing). The controller synchronises it with two flops and starts its settle wait again on every fall that a clock edge samples"),
]
PIN_ORDER = ["vdd", "vss", "vref", "rng", "pd", "t5", "t4", "t3", "t2", "t1", "t0",
             "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "out", "dump", "ready"]

# What each block of the top cell does; its ports are read from its file in cells/. A block that the
# top cell instantiates and this table lacks is described by its file's title line.
BLOCK_WORDS = {
    "jewdac_detector": "supply and reference detector: pdi (the internal power-down) high with `pd`, with the "
                       "supply below its threshold or with `vref` absent",
    "jewdac_vtoi": "V-to-I converter with the geometric gain trim: sinks iref (32 LSB), sources ibc (4 LSB) "
                   "into the bias block; holds the op-amp `jewdac_opamp`",
    "jewdac_opamp": "two-stage Miller op-amp of the V-to-I converter",
    "jewdac_bias": "wide-swing cascode bias over the 32 reference units: vbp, vbc, ready (a replica of one "
                   "element's path at 90 %) and hold (the switch cells' clamps while ready is low)",
    "jewdac_array": "255 element units and 32 reference units, gates on vbp, drains on 13 nets (drawn)",
    "jewdac_decoder": "3-to-7 thermometer for d7..d5 and five delay-matched binary paths; every output off "
                      "while ready is low",
    "jewdac_driver": "switch driver for one element: sw and swb, crossing low (make before break)",
    "jewdac_swcell": "cascode and differential switch pair for one element; clamps its element net and "
                     "switch source while hold is high",
}

# The section on the supply detector and ready takes every row of the benches whose names match
# DETECTOR_BENCH (the detector alone, the whole DAC's supply sweeps, the absent reference). A row that
# the run lacks is printed as not in this run; the section says so where the run lacks them all.
DETECTOR_BENCH = re.compile(r"^(detector|supply_(lo|hi)|vref_absent)$")

# The power-up and power-down section takes every row of the benches whose names match POWER_BENCH
# (powerup_lo, powerup_hi: 1 us supply ramp, every corner; powerup_slow_lo, powerup_slow_hi: 1 ms ramp;
# wakeup: power-down entered from the running DAC, then wake-up from that state, every corner;
# wakeup_sleep: wake-up after a long sleep; brownout_lo, brownout_hi, brownout_fast_lo,
# brownout_fast_hi: supply dips). Each such row must be in the run at each of its corners: a missing one
# fails the datasheet (no silent gap in this section). POWER_WORDS gives the words of the rows known
# today by their name without the range (_lo, _hi), in their order; a row it lacks is printed with its
# own "about" from the configuration, after them.
POWER_BENCH = re.compile(r"^(powerup|wakeup|brownout)")
RAMP_1US, RAMP_1MS = "1 us supply ramp", "1 ms supply ramp"
WAKE = "wake-up after 24 us of power-down"
SLEEP = "wake-up after a long sleep"
BROWN, BROWN_FAST = "brown-out to 1.3 V, 10 us edges", "brown-out to 1.3 V, 1 us edges"
DEVICES = "largest |VGS|, |VGD| or |VDS| of the element path's devices"
JUNCTIONS = "largest forward bias of their junctions and of the n-wells not on vdd"
POWER_WORDS = {
    "powerup_overshoot": ("largest output above its final value, code 255 in the controller's sequence "
                          "(code 0 at the pins: powerup_peak0)", RAMP_1US),
    "powerup_rails": ("largest excursion of a saved node above vdd or below ground", RAMP_1US),
    "powerup_release": ("largest |output - final value| from 2 us after the controller's release (ready's last "
                        "rise plus the settle wait) on", RAMP_1US),
    "powerup_devices": (DEVICES, RAMP_1US),
    "powerup_junctions": (JUNCTIONS, RAMP_1US),
    "powerup_peak0": ("largest output at code 0 (the controller's reset code)", RAMP_1US),
    "powerup_disp0": ("the same at code 0 with pd held high: the ramp's displacement current alone",
                      RAMP_1US),
    "powerup_ready": ("end of the ramp to ready's last rise", RAMP_1US),
    "powerup_slow_overshoot": ("largest output above its final value, code 255 in the controller's sequence",
                               RAMP_1MS),
    "powerup_slow_rails": ("largest excursion of a saved node above vdd or below ground", RAMP_1MS),
    "powerup_slow_release": ("largest |output - final value| from 2 us after the controller's release on",
                             RAMP_1MS),
    "powerup_slow_peak0": ("largest output at code 0", RAMP_1MS),
    "powerup_slow_devices": (DEVICES, RAMP_1MS),
    "powerup_slow_junctions": (JUNCTIONS, RAMP_1MS),
    "pd_supply": ("supply current, code 255, both ranges", "pd high"),
    "pd_supply_ff": ("supply current, code 255, both ranges, fast corner", "pd high"),
    "pd_out": ("|current out of out|, code 255, both ranges: the simulator's gmin across the output switches' "
               "drains (see below)", "pd high"),
    "wake_ready": ("pd falling to ready's last rise, code 255, both ranges", WAKE),
    "wake_release": ("largest |output - final value| from 2 us after the controller's release to the end of "
                     "the run", WAKE),
    "wake_devices": (DEVICES, WAKE),
    "wake_junctions": (JUNCTIONS, WAKE),
    "sleep_ready": ("pd falling to ready's last rise, code 255, both ranges", SLEEP),
    "sleep_release": ("largest |output - final value| from 2 us after the controller's release to the end of "
                      "the run", SLEEP),
    "sleep_devices": (DEVICES, SLEEP),
    "sleep_junctions": (JUNCTIONS, SLEEP),
    "brownout_error": ("largest |output - final value| while ready is still high, code 255", BROWN),
    "brownout_release": ("largest |output - final value| from 2 us after the controller's release after the "
                         "supply's return", BROWN),
    "brownout_ready_low": ("the supply at which ready fell", BROWN),
    "brownout_devices": (DEVICES, BROWN),
    "brownout_junctions": (JUNCTIONS, BROWN),
    "brownout_fast_error": ("largest |output - final value| while ready is still high, code 255", BROWN_FAST),
    "brownout_fast_release": ("largest |output - final value| from 2 us after the controller's release after "
                              "the supply's return", BROWN_FAST),
    "brownout_fast_devices": (DEVICES, BROWN_FAST),
    "brownout_fast_junctions": (JUNCTIONS, BROWN_FAST),
}
RANGE_WORDS = {"lo": "low range", "hi": "high range"}

# What pd high does to the output in time: no row of the run times it unless a row matches PD_OFF_ROW.
PD_OFF_ROW = re.compile(r"^pd_.*(off|_us)$")
PD_OFF_WORDS = ("not timed by a row of this run: `pd` high pulls `ready` low, which puts every element on "
                "`dump`; the wake-up bench checks that `ready` is low and reads its power-down rows 19 to 24 us "
                "after `pd` rises")

# What ready does in the first microseconds after it rises, as the power-up and wake-up runs show it
# (design notes "jewdac: power sequence, ready and power-down", order at power-up, step 7).
READY_REPEATS = ("in the low range it can fall back briefly (for tens of nanoseconds) a few times within "
                 "microseconds of its first rise; the high range rises once, much sooner")

# The supply ramps between those that the power-up benches run: what the benches show and what the
# design says of them.
BETWEEN_RAMPS = ("no other ramp is simulated: the supply detector holds the DAC in power-down until the supply "
                 "passes its rising threshold, so from that point a ramp between these starts the DAC as a "
                 "wake-up from power-down does")


# The simulator settings of the benches (tests/test_datasheet.py checks them against benches/).
SIM_SETTINGS = [
    "`set num_threads=1` in every run.",
    "`.options method=gear` in every bench that runs the DAC in a transient: trapezoidal integration rings on the "
    "charge of the large gates and leaves a standing offset of ~0.2 % of iref (design failure notes, entry 14).",
    "`.options reltol=1e-6` (the bench fixture) for operating points, DC sweeps and the code-step, range "
    "and trim transients: 0.1 LSB is 4e-4 of full scale.",
    "`option reltol=1e-4` set just before the power-up, wake-up, brown-out and absent-reference transients and "
    "1e-6 again after them (0.03 LSB of full scale, five times fewer time steps); their operating points stay "
    "at 1e-6.",
    "`optran 1 1 1 0 10u 0` before the first operating point: a DC point that fails Newton, gmin and "
    "source stepping fails the run instead of being taken from the end of a short transient. The supply "
    "sweeps' up sweep alone lets its first point, the DAC in power-down at 1.0 V, come from a transient "
    "(`optran 1 1 1 100n 20u 0`; design failure notes, entry 52).",
    "Largest time step: 1 ns for the 127 to 128 step (`tran 0.2n 2.7u 0 1n`), 40 ns for range and trim "
    "changes, 100 ns for the 1 us supply ramp, the wake-ups and the brown-outs, 1 us for the 1 ms ramp.",
    "The supply detector's own bench (`detector`) simulates the detector alone, without the bench fixture: "
    "ngspice's default reltol and a largest time step of 5 ns.",
]

# The kit's models as the sign-off loads them (signoff writes them out for each corner in every run's
# deck): the combined models' section of the corner's process, with the passive corner (res, cap)
# swapped in where it is not typical. The kit's sections ss and ff keep typical resistors and capacitors.
KIT_MODELS = "$PDK_ROOT/sky130A/libs.tech/combined"
MODEL_PARAMS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]

# Benches that simulate no SPICE: the controller's RTL bench and its flow.
LOGIC_SOURCES = {"rtl_bench": "R", "flow": "L"}

SOURCE_WORDS = {
    "extraction": "unit array from its capacitance-only extraction, the other blocks from their schematics",
    "schematic": "schematics only (the bench holds no unit array)",
    "model": "the Verilog-A model against the transistor DAC (array extracted, other blocks schematic)",
}


# ---- reading the run ------------------------------------------------------------------------
def fail(msg):
    raise DatasheetError(msg)


def load_config(root, rel):
    path = root / rel
    if not path.is_file():
        fail(f"no configuration {path}")
    try:
        top = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        fail(f"{path}: {exc}")
    parts = [top]
    inc = top.get("include")
    for name in ([inc] if isinstance(inc, str) else inc or []):
        ipath = root / name
        if not ipath.is_file():
            fail(f"{path} includes {name}, which is missing")
        try:
            parts.append(tomllib.loads(ipath.read_text()))
        except tomllib.TOMLDecodeError as exc:
            fail(f"{ipath}: {exc}")
    rows, benches, corners, cells = {}, {}, [], {}
    # the limits file's rows first (the specification's order), then the project's own
    for part in parts[1:] + parts[:1]:
        for row in part.get("spec", []):
            if "name" not in row or "figure" not in row:
                fail(f"a [[spec]] entry without name or figure in {path} or its include")
            rows[row["name"]] = row
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        corners += part.get("corner", [])
        for cell in part.get("cell", []):
            cells[cell["name"]] = cell
    name = top.get("name", path.stem)
    spice, library = {}, {}
    for part in parts:
        for key, value in part.get("spice", {}).items():
            spice.setdefault(key, value)
        for key, value in part.get("library", {}).items():
            library.setdefault(key, value)
    return {"path": path, "name": name, "rows": rows, "benches": benches, "corners": corners, "spice": spice,
            "cells": cells, "library": library}


def run_folder(root, name):
    """The sign-off output folder: ROOT/build/signoff/NAME, or ROOT itself if it is one."""
    for cand in (root / "build" / "signoff" / name, root):
        if (cand / ".signoff").exists() and (cand / "spec").is_dir():
            return cand
    fail(f"no sign-off run folder under {root} (looked for build/signoff/{name}/ with its spec/ "
         f"folder): run `signoff run {CONFIG}` first")


def values_file(root, out):
    for cand in (out / "spec" / "values.csv", root / "spec" / "values.csv"):
        if cand.is_file():
            return cand
    fail(f"no spec/values.csv in {out} or {root}: the sign-off run has not finished, or did not run")


def read_values(path, rows):
    """{row: [(where, value, netlist)]} from values.csv; an unparsed line or an unknown row is an error."""
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        fail(f"{path}: the first line is {lines[0] if lines else 'missing'}, not {','.join(VALUES_HEADER)}")
    for n, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            fail(f"{path}, line {n}: unparsed line {line!r}")
        row, where, value, unit, netlist = line
        try:
            number = float(value)
        except ValueError:
            fail(f"{path}, line {n}: unparsed value {value!r}")
        if not math.isfinite(number):
            fail(f"{path}, line {n}: value {value!r} is not a finite number")
        if row not in rows:
            fail(f"{path}, line {n}: row {row!r} is not in the configuration (another run's file?)")
        if unit != rows[row].get("unit", ""):
            fail(f"{path}, line {n}: row {row} in {unit!r}, the configuration says {rows[row].get('unit')!r}")
        found.setdefault(row, []).append((where, number, netlist))
    return found


def read_report(out):
    path = out / "report.json"
    if not path.is_file():
        fail(f"no report.json in {out}: the sign-off run has not finished, or did not run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        fail(f"{path}: {exc}")
    for key in ("verdict", "version", "inputs"):
        if key not in report:
            fail(f"{path}: no {key!r}")
    report["_date"] = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report


def git(root, *args):
    try:
        res = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        fail("git is not on this machine: the datasheet must name the run's commit")
    if res.returncode != 0:
        fail(f"git {' '.join(args)} in {root}: {res.stderr.strip() or 'failed'}")
    return res.stdout.strip()


def checkout(root):
    """The commit checked out in ROOT now (git rev-parse HEAD), its date, and the tracked files whose
    content differs from it there (uncommitted changes, staged or not)."""
    commit = git(root, "rev-parse", "HEAD")
    date = git(root, "show", "-s", "--format=%cd", "--date=format:%Y-%m-%d %H:%M %z", "HEAD")
    dirty = [name for name in git(root, "diff", "--name-only", "HEAD").splitlines() if name.strip()]
    return commit, date, dirty


def some(names, most=8):
    """A list of names in words, cut after the first few."""
    return ", ".join(names[:most]) + (f" and {len(names) - most} more" if len(names) > most else "")


def checkout_words(commit, dirty):
    """'commit 1234abcd5678, with no uncommitted change' or '..., with uncommitted changes to a, b'."""
    return f"commit {commit[:12]}, " + (f"with uncommitted changes to {some(dirty)}" if dirty
                                        else "with no uncommitted change")


def provenance(root, report):
    """The commit checked out in ROOT and its uncommitted changes, and how the run's inputs
    (report.json's sha256 of each) stand against that commit: committed files that differ from it,
    and files outside it (built ones, such as the array's GDS) that differ from what is on disk now."""
    commit, date, dirty = checkout(root)
    tracked = set(git(root, "ls-tree", "-r", "--name-only", "HEAD").splitlines())
    differ, built, changed = [], [], []
    for rel, digest in sorted(report["inputs"].items()):
        if rel in tracked:
            blob = subprocess.run(["git", "-C", str(root), "show", f"HEAD:{rel}"], capture_output=True)
            if blob.returncode != 0 or hashlib.sha256(blob.stdout).hexdigest() != digest:
                differ.append(rel)
        else:
            built.append(rel)
            path = root / rel
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(rel)
    return {"commit": commit, "date": date, "dirty": dirty, "differ": differ, "built": built,
            "changed": changed, "checked": len(report["inputs"])}


def kit_path(path):
    """A path into the kit with this machine's kit folder written as $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if root and path.startswith(root + "/"):
        return "$PDK_ROOT" + path[len(root):]
    m = re.match(r"^\S*?(/sky130[A-Z]?/libs\.tech/.*)$", path)
    return "$PDK_ROOT" + m.group(1) if m else path


def sanitize(where):
    """signoff's folder name for a run point ("tt sample 3" -> tt_sample_3)."""
    return re.sub(r"[^\w.+-]", "_", where)


def parse_where(where):
    """(corner, sample or None, rest) of a values.csv 'where': 'tt sample 3' -> ('tt', 3, ''),
    'ss_cold temp=27' -> ('ss_cold', None, 'temp=27'), and a statistic row's 'tt, 3sigma of 20 samples'
    -> ('tt', None, '3sigma of 20 samples')."""
    parts = where.replace(",", " ").split()
    corner, sample, rest = parts[0], None, []
    i = 1
    while i < len(parts):
        if parts[i] == "sample" and i + 1 < len(parts):
            sample = int(parts[i + 1])
            i += 2
        else:
            rest.append(parts[i])
            i += 1
    return corner, sample, " ".join(rest)


def number_rows(path, ncols):
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            fail(f"{path}, line {n}: unparsed line {line!r}")
        if len(vals) != ncols:
            fail(f"{path}, line {n}: {len(vals)} columns, {ncols} expected")
        rows.append(vals)
    if not rows:
        fail(f"{path}: no data")
    return np.array(rows)


def number_rows_fast(path, ncols):
    """A wrdata file with its vector names on the first line: the numbers below them, ncols a line."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        fail(f"{path}: unparsed ({exc})")
    if data.shape[0] == 0 or data.shape[1] != ncols:
        fail(f"{path}: {data.shape[1] if data.size else 0} columns or no data, {ncols} columns expected")
    return data


def read_sweep(path):
    """sweep_currents.txt (columns: sweep, code, sweep, current in A) -> 256 currents by code."""
    data = number_rows(path, 4)
    codes = np.rint(data[:, 1]).astype(int)
    if sorted(codes.tolist()) != list(range(core.NCODES)):
        fail(f"{path}: the codes are not 0..255 once each")
    out = np.empty(core.NCODES)
    out[codes] = data[:, 3]
    return out


# ---- the design's own files -----------------------------------------------------------------
def model_lines(corner):
    """The lines that load the kit's models for a corner of the configuration, as the sign-off loads
    them, then its temperature and supply: the kit's .lib section where the passives are typical, or
    that section written out with the corner's resistor and capacitor parameters in place of the
    nominal ones (the kit has no section for slow or fast devices with high or low passives)."""
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    tail = [f".temp {corner['temp']:g}", f".param vdd = {corner['vdd']:g}"]
    if res in ("typ", "typical", "nom") and cap in ("typ", "typical", "nom"):
        return [f".lib {KIT_MODELS}/sky130.lib.spice {process}"] + tail
    if res not in ("low", "high") or cap not in ("low", "high"):
        fail(f"corner {corner['name']}: no model lines for res {res!r}, cap {cap!r}")
    c = f"{KIT_MODELS}/continuous"
    return ([f".param {p}" for p in MODEL_PARAMS]
            + [f".include {c}/parameters_fet_{process}.spice", f".include {c}/parameters_res_{res}.spice",
               f".include {c}/parameters_cap_{cap}.spice"]
            + [f".include {c}/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
            + [f".include {KIT_MODELS}/corners/{process}.spice",
               f".include {KIT_MODELS}/corners/{process}/specialized_cells.spice",
               f".include {KIT_MODELS}/rescap/res_{res}__cap_{cap}.spice",
               f".include {KIT_MODELS}/rescap/res_{res}__cap_{cap}__lin.spice"]
            + tail)


def settle_cycles(root):
    """The controller's settle wait (cycles) and its clock period (ns): SETTLE_CYCLES in
    rtl/jewdac_ctrl.sv and clk_period in flow/constraint.sdc."""
    rtl, sdc = root / "rtl" / "jewdac_ctrl.sv", root / "flow" / "constraint.sdc"
    for path in (rtl, sdc):
        if not path.is_file():
            fail(f"no {path}: the power-up section states the controller's settle wait from it")
    m = re.search(r"\bSETTLE_CYCLES\s*=\s*(\d+)", rtl.read_text())
    if not m:
        fail(f"{rtl}: no SETTLE_CYCLES = N: the power-up section states the controller's settle wait from it")
    k = re.search(r"^\s*set\s+clk_period\s+([0-9.]+)", sdc.read_text(), re.M)
    if not k:
        fail(f"{sdc}: no 'set clk_period N': the controller's clock")
    return int(m.group(1)), float(k.group(1))


def spice_lines(path):
    """The lines of a SPICE file with its continuation lines ('+ ...') joined to the line before."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(path, name):
    """The ports of '.subckt NAME ...' in a SPICE file, parameters (n=1) left out."""
    for line in spice_lines(path):
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == name:
            return [t for t in parts[2:] if "=" not in t]
    fail(f"{path}: no .subckt {name} line")


def subckt_body(path, name):
    """The lines between '.subckt NAME' and its '.ends'."""
    body, inside = [], False
    for line in spice_lines(path):
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == name:
            inside = True
        elif inside and parts[:1] and parts[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    if not inside:
        fail(f"{path}: no .subckt {name} line")
    return body


ENTRY_START = re.compile(r"^(\d+)\.\s+\*\*")
ENTRY = re.compile(r"^(\d+)\.\s+\*\*(.+?)\*\*(.*)$", re.S)


def failure_entries(path):
    """Every entry of the design failure notes: [(number, title, text)]. An entry starts at a line
    'N. **'; its title runs to the closing '**', over as many lines as it takes; its text runs to the
    next entry or heading, its lines joined by one space. A title without its closing '**' is an error."""
    blocks, block = [], None
    for line in path.read_text().splitlines():
        if ENTRY_START.match(line):
            block = [line.strip()]
            blocks.append(block)
        elif line.startswith("#"):
            block = None
        elif block is not None and line.strip():
            block.append(line.strip())
    entries = []
    for block in blocks:
        text = " ".join(block)
        m = ENTRY.match(text)
        if not m:
            fail(f"{path}: entry {ENTRY_START.match(block[0]).group(1)}: its title has no closing **")
        entries.append((int(m.group(1)), " ".join(m.group(2).split()), text))
    return entries


def open_failures(root):
    """The open entries of the design failure notes (doc/failures.md): every entry whose text says
    "(open". Returns [(number, title, the clause that says it is open)]."""
    path = root / "doc" / "failures.md"
    if not path.is_file():
        fail(f"no {path}: the open items include its open entries")
    entries = failure_entries(path)
    out = []
    for number, title, text in entries:
        at = text.find("(open")
        if at < 0:
            continue
        if "(open" in title:
            clause = ""
        else:
            depth, end = 0, len(text)
            for i in range(at, len(text)):
                depth += {"(": 1, ")": -1}.get(text[i], 0)
                if depth == 0:
                    end = i + 1
                    break
            begin = max(text.rfind(b, 0, at) + len(b) if text.rfind(b, 0, at) >= 0 else 0
                        for b in (". ", "; ", ": ", "**"))
            clause = text[begin:end].strip()
        out.append((number, title, clause))
    return out


# ---- what each bench simulated --------------------------------------------------------------
def bench_source(cfg, out, bench):
    """'extraction', 'schematic' or 'model' for a bench, from its run folders: the folder's cells.spice
    says whether the unit array came from its extraction, and the bench's deck (run.sp) or its command
    (its cell list) whether the circuit holds the array."""
    if bench.startswith("model"):
        return "model"
    if bench in LOGIC_SOURCES:
        return bench
    folders = sorted(p for p in (out / "spec" / bench).glob("*") if p.is_dir())
    if not folders:
        return None
    f = folders[0]
    cells_text = (f / "cells.spice").read_text() if (f / "cells.spice").is_file() else ""
    extracted = "jewdac_array, extracted" in cells_text
    entry = cfg["benches"].get(bench, {})
    if "command" in entry:
        holds = "jewdac_array" in entry.get("cell", [])
    else:
        deck = (f / "run.sp").read_text() if (f / "run.sp").is_file() else ""
        holds = bool(re.search(r"^\s*x\S*\s[^\n]*\bjewdac_array\s*$", deck, re.M | re.I))
    return "extraction" if (holds and extracted) else "schematic"


# ---- formatting -----------------------------------------------------------------------------
def fmt(v):
    if v is None:
        return ""
    if v == 0:
        return "0"
    a = abs(v)
    if 1e-3 <= a < 1e5:
        digits = max(0, 3 - int(math.floor(math.log10(a))))
        s = f"{v:.{digits}f}"
        return s
    m, e = f"{v:.3e}".split("e")
    return f"{m}e{int(e)}"


def time_words(seconds):
    """1e-6 -> '1 us', 1e-3 -> '1 ms', 2.5e-5 -> '25 us'."""
    for unit, scale in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if abs(seconds) >= scale * 0.9999:
            return f"{seconds / scale:g} {unit}"
    return f"{seconds:g} s"


def limit_words(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if hi is not None:
        return f"<= {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    return "reported"


def cell(text):
    """Text for a Markdown table cell."""
    return str(text).replace("|", "\\|")


def state(row, values):
    if not values:
        return NOT_IN_RUN
    lo, hi = row.get("min"), row.get("max")
    if lo is None and hi is None:
        return "reported"
    ok = all((lo is None or v >= lo) and (hi is None or v <= hi) for _, v, _ in values)
    words = "met" if ok else "NOT MET"
    return words + (" (stretch)" if row.get("stretch") else "")


STATISTIC = re.compile(r"^(\S+) of (\d+) samples$")


def statistic(where):
    """(statistic, number of mismatch runs) of a statistic row's point ('tt, 3sigma of 20 samples' ->
    ('3sigma', 20)), or None. signoff writes such a row as its statistic's two ends: for 3sigma, the
    mean less and plus three sigma of the runs' figures."""
    m = STATISTIC.match(parse_where(where)[2])
    return (m.group(1), int(m.group(2))) if m else None


def spread(values):
    """(mean, sigma, runs) of a 3sigma row from its two points (mean -+ 3 sigma), or None."""
    stats = [(statistic(w), v) for w, v, _ in values if statistic(w)]
    if len(stats) != 2 or any(st[0] != "3sigma" for st, _ in stats):
        return None
    lo, hi = sorted(v for _, v in stats)
    return (lo + hi) / 2, (hi - lo) / 6, stats[0][0][1]


def conditions(values):
    corners, samples, rests = [], set(), set()
    for where, _, _ in values:
        c, s, rest = parse_where(where)
        if c not in corners:
            corners.append(c)
        if s is not None:
            samples.add(s)
        if rest:
            rests.add(rest)
    text = ", ".join(corners)
    stat = {statistic(w) for w, _, _ in values} - {None}
    if stat and len(stat) == 1 and len(rests) == 1:
        kind, n = stat.pop()
        ends = "mean - 3 sigma and mean + 3 sigma" if kind == "3sigma" else kind
        return f"{n} mismatch runs, {text}: {ends}"
    if samples:
        text = f"{len(samples)} mismatch runs, {text}"
    if rests:
        text += " (" + "; ".join(sorted(rests)).replace("temp=", "") + (" C)" if all(r.startswith("temp=") for r in rests) else ")")
    return text


def typical(values):
    tt = [v for w, v, _ in values if parse_where(w)[0] == "tt" and parse_where(w)[1] is None
          and not statistic(w)]
    if tt:
        return tt[0], ""
    mean = spread(values)
    if mean:
        return mean[0], " (mean)"
    samples = [v for w, v, _ in values if parse_where(w)[1] is not None]
    if samples:
        return float(np.median(samples)), " (median)"
    return None, ""


# What "worst" means wherever the README or the datasheet gives a row's worst figure (worst_point).
WORST_WORDS = ("the worst point over every corner and mismatch run that the row ran at, by its limit (the "
               "least against a lone minimum, the farthest from the middle of a window, the greatest against "
               "a lone maximum); for a reported row, which has no limit, the point largest in magnitude")


def worst_point(row, vals):
    """A row's worst (where, value, netlist) over its points, by its limits: the least against a lone
    min, the farthest from the middle of a window, the greatest against a lone max, and the largest
    in magnitude where the row has no limit (a reported row's worst is never its tt value by default)."""
    if row.get("min") is not None and row.get("max") is None:
        return min(vals, key=lambda x: x[1])
    if row.get("min") is not None and row.get("max") is not None:
        mid = (row["min"] + row["max"]) / 2
        return max(vals, key=lambda x: abs(x[1] - mid))
    if row.get("max") is not None:
        return max(vals, key=lambda x: x[1])
    return max(vals, key=lambda x: abs(x[1]))


def drift_temperature(path):
    """The temperature (C) of a trim run's drift figure, the larger full-scale move from 27 C with the
    27 C code kept, from its trim_walk.txt (columns: trim code, temperature, full scale), or None
    where the file is missing."""
    if not path.is_file():
        return None
    text = path.read_text()
    m = re.search(r"chosen code (\d+)", text)
    if not m:
        fail(f"{path}: no 'chosen code N' line")
    rows = number_rows(path, 3)
    kept = int(m.group(1))
    at27 = [fs for k, t, fs in rows if t == 27 and int(round(k)) == kept]
    others = [(t, fs) for k, t, fs in rows if t != 27]
    if not at27 or not others:
        fail(f"{path}: no full scale of code {kept} at 27 C and at another temperature")
    return max(others, key=lambda tf: abs(tf[1] - at27[0]))[0]


def place(cfg, out, name, where):
    """Where a row's point was taken, in words: values.csv's 'where' ('ss_cold temp=27' -> 'ss_cold at
    27 C'), except for a drift row, whose figure is taken at -40 C or 85 C while its run sits at 27 C
    ('ss_cold temp=27' -> 'ss_cold at 85 C', from the run's trim_walk.txt)."""
    row = cfg["rows"][name]
    if not row["figure"].endswith(".drift_lsb"):
        return re.sub(r"\btemp=(\S+)", r"at \1 C", where)
    corner, sample, _ = parse_where(where)
    point = corner + (f" sample {sample}" if sample is not None else "")
    bench = row["figure"].split(".")[0]
    temp = drift_temperature(out / "spec" / bench / sanitize(where) / "trim_walk.txt")
    return f"{point} at {temp:g} C" if temp is not None else f"{point} at -40 C or 85 C, no trim_walk.txt"


# ---- the document -----------------------------------------------------------------------------
class Sheet:
    def __init__(self, args):
        self.args = args
        self.root = Path(args.run).resolve()
        if not self.root.is_dir():
            fail(f"the run folder {args.run} does not exist")
        self.cfg = load_config(self.root, args.config)
        self.out = run_folder(self.root, self.cfg["name"])
        self.report = read_report(self.out)
        self.values_path = values_file(self.root, self.out)
        self.values = read_values(self.values_path, self.cfg["rows"])
        self.prov = provenance(self.root, self.report)
        self.settle = settle_cycles(self.root)
        self.md_path = Path(args.output).resolve()
        self.img = Path(args.img).resolve()
        self.lines = []
        self.missing = []       # curves or figures that the run lacks, for the summary
        self.lacking = {}       # (bench, file) -> run folders without that file
        self.sources = {}
        self.extra_plots = set()    # plots made outside curves(): kept by build()
        self.plot_run = (f"{PROG}: sign-off run {self.shown(self.out)}, checkout "
                         f"{checkout_words(self.prov['commit'], self.prov['dirty'])}")

    # helpers
    def w(self, *lines):
        self.lines.extend(lines)

    def shown(self, path):
        """A path of the run as the command line named the run's root (--run)."""
        rel = Path(path).resolve().relative_to(self.root)
        return str(Path(self.args.run) / rel) if self.args.run not in (".", "./") else str(rel)

    def rel(self, path):
        return os.path.relpath(path, self.md_path.parent)

    def source(self, bench):
        if bench not in self.sources:
            self.sources[bench] = bench_source(self.cfg, self.out, bench)
        return self.sources[bench]

    def lack(self, bench, name, folder):
        """A bench output file that a run folder lacks, gathered by bench and file for the summary."""
        self.lacking.setdefault((bench, name), []).append(folder)

    def corner_order(self, folder):
        """Sort key of a run folder: the configuration's corner order, then the name."""
        names = [c["name"] for c in self.cfg["corners"]]
        first = next((i for i, n in enumerate(names) if folder == n or folder.startswith(n + "_")), len(names))
        return (first, folder)

    def points(self, name):
        return self.values.get(name, [])

    def figure(self, name):
        """(least, typical, greatest) of a row, or None when the run lacks it."""
        vals = self.points(name)
        if not vals:
            return None
        nums = [v for _, v, _ in vals]
        typ, _ = typical(vals)
        return min(nums), typ, max(nums)

    def worst(self, name):
        """The row's worst (where, value, netlist) over its points (worst_point), or None."""
        vals = self.points(name)
        return worst_point(self.cfg["rows"][name], vals) if vals else None

    def where(self, name, where):
        """Where a row's point was taken, in words (place)."""
        return place(self.cfg, self.out, name, where)

    def say(self, name):
        """A row's worst figure (WORST_WORDS) with where it was, or 'not in this run'."""
        point = self.worst(name)
        if point is None:
            return NOT_IN_RUN
        unit = self.cfg["rows"][name].get("unit", "")
        return f"{fmt(point[1])} {unit} ({self.where(name, point[0])})"

    def span(self, name):
        f = self.figure(name)
        if f is None:
            return NOT_IN_RUN
        unit = self.cfg["rows"][name].get("unit", "")
        if f[0] == f[2]:
            return f"{fmt(f[0])} {unit} ({self.where(name, self.points(name)[0][0])})"
        return f"{fmt(f[0])} to {fmt(f[2])} {unit}"

    # sections
    def title(self):
        self.w("# jewdac datasheet", "",
               f"Generated by `{PROG}` from a sign-off run of `{self.args.config}`; do not edit by hand. The run, "
               f"the commit and the tools are under Provenance, at the end.", "")

    def provenance_section(self):
        cmd = "python3 " + PROG + " " + shlex.join(self.args.argv)
        p = self.prov
        report = self.report
        self.w("## Provenance", "",
               f"- Written by `{cmd}`.",
               f"- The run: the sign-off run in `{self.shown(self.out)}` (`signoff run {self.args.config}`; "
               f"report.json written {report['_date']:%Y-%m-%d %H:%M} UTC, verdict SIGNOFF {report['verdict']}); figures "
               f"from `{self.shown(self.values_path)}`, curves from the benches' own files in the run's folders.",
               f"- The checkout: {checkout_words(p['commit'], p['dirty'])} ({p['date']}), the commit "
               f"checked out in the run's root (`{self.args.run}`) when this text was written. A datasheet committed after "
               "its run names the commit of the run's checkout, not the later commit that holds the datasheet.")
        n_committed = p["checked"] - len(p["built"])
        if p["differ"]:
            self.w(f"- **The run's inputs are not all the committed files**: of the {n_committed} committed "
                   f"input files whose sha256 report.json records, these differ from commit "
                   f"{p['commit'][:12]}: {some(p['differ'])}. The figures are the run's, of the files it read.")
        else:
            self.w(f"- Each of the {n_committed} committed input files whose sha256 report.json records is "
                   f"the file of commit {p['commit'][:12]}.")
        if p["built"]:
            words = (f"these have changed since: {some(p['changed'])}" if p["changed"]
                     else "each is on disk as the run read it")
            self.w(f"- Inputs built, not committed: {some(p['built'])}; {words}.")
        tools = self.tools()
        self.w(f"- The tools: signoff {report['version']} (report.json); {tools['ngspice']}; device models: "
               f"{tools['models']}; this text and its plots: Python {sys.version.split()[0]}, numpy "
               f"{np.__version__}{tools['matplotlib']}.",
               "- Open items: `signoff/pending` and the design failure notes as they stood at generation.", "")

    def tools(self):
        """What the run's own files say of its simulator and models: the ngspice version that its
        logs end with (a pipe session's, a command bench's: ngspice -b prints none), and the model
        files that a run's deck includes."""
        versions, models = set(), None
        for log in sorted((self.out / "spec").glob("*/*/*.log")):
            versions.update(re.findall(r"^ngspice-(\S+) done", log.read_text(errors="replace"), re.M))
            deck = log.with_name("run.sp")
            if models is None and log.name == "run.log" and deck.is_file():
                m = re.search(r"^\.(?:include|lib)\s+\"?(\S*?libs\.tech/\S+?)/[^/\s]+\.spice", deck.read_text(), re.M)
                if m:
                    models = f"the kit's `{kit_path(m.group(1))}` (as signoff writes them into each run's deck)"
        ngspice = ("ngspice " + ", ".join(sorted(versions)) + " (the run's logs)") if versions else \
            "ngspice (its version is not in the run's logs)"
        try:
            import matplotlib
            mpl = f", matplotlib {matplotlib.__version__}"
        except ImportError:
            mpl = ""
        return {"ngspice": ngspice, "models": models or "not named in the run's decks", "matplotlib": mpl}

    def intro(self):
        self.w("## What it is", "",
               "jewdac is an 8-bit segmented current-steering DAC for exciting resistive sensors, on SKY130 "
               "(sky130A, 1.8 V devices). It sources 0 to 16 uA (low range) or 0 to 64 uA (high range) in "
               "256 steps into a sensor modelled as 4 kOhm || 5 pF, from a 0.400 V reference. 255 unit PMOS "
               "current sources in a common-centroid array are steered to `out` or to `dump` by 12 cascoded "
               "switch cells: 5 binary elements (1 to 16 units) for d4..d0 and 7 unary elements of 32 units "
               "for d7..d5 through a 3-to-7 thermometer decoder. A V-to-I converter (two-stage Miller op-amp, "
               "NMOS follower, res_high_po ladder) sets the reference current with a 6-bit geometric gain trim "
               "of +-20 %, set for each range from a reduced-code linearity measurement (rct): 23 codes, one "
               "transition per element, from which DNL and INL of all 255 transitions and the full scale are "
               "rebuilt.", "",
               "| item | value |", "|---|---|",
               "| resolution | 8 bits, 256 codes |",
               "| full scale (nominal) | 16 uA (low range), 64 uA (high range) |",
               f"| LSB | {core.lsb('lo') * 1e9:.2f} nA (low range), {core.lsb('hi') * 1e9:.1f} nA (high range): nominal full scale / 255 |",
               "| elements | b0..b4 (1, 2, 4, 8, 16 units), u1..u7 (32 units each) |",
               f"| gain trim | 6 bits, geometric: {(core.R_TRIM - 1) * 100:.3f} % a code, codes 0..63 span 0.833 to 1.25 of the untrimmed gain; untrimmed code {core.K0} |",
               "| blocks | supply detector, V-to-I with trim, cascode PMOS bias, unit array (drawn), switch cells, decoder and drivers |",
               "| power-down | `pd` high cuts every bias current; the supply detector does the same while the supply is below the DAC's operating range or the reference is absent |",
               "| ready | high when `pd` is low, the supply and the reference are up and the bias regulates |",
               "")
        self.w("### Blocks", "",
               "```",
               " vref 0.400 V --10k--> V-to-I: geometric trim divider (t5..t0) --> op-amp --> NMOS follower --> R_set (rng)",
               "                       follower drain --> lvt PMOS mirror --> NMOS mirror, regulated --> iref (32 LSB)",
               " bias: lvt cascode over the 32 reference units --> vbp (unit gates), vbc (cascodes)",
               " supply detector: vdd divider against vref, and vref present --> pdi (internal power-down), also high with pd",
               " pdi --> cuts the tails and bias currents; defined levels on every high-impedance node",
               " ready <-- bias up (a replica of one element's path at 90 %, hysteresis) and pdi low;",
               "           low: the decoder keeps every element on dump, the switch cells clamp their nets",
               " unit array (drawn): 255 + 32 unit pfet_01v8 sources, gates on vbp, 12 element nets",
               " d7..d0 --> decoder (3->7 thermometer, 5 binary) --> 12 drivers --> 12 cascoded switch cells --> out (4k || 5p)",
               "                                                                                               \\--> dump",
               "```", "")
        blocks = self.blocks()
        self.w("One hand-written SPICE subcircuit a block in `cells/`, under the top cell `jewdac`; "
               "`cells/jewdac_blocks.spice` includes them all (see Using the DAC in your own deck). Ports as "
               "each block's file declares them:", "",
               "| block | ports | function |", "|---|---|---|",
               *[f"| `{name}` | `{' '.join(ports)}` | {cell(words)} |" for name, ports, words in blocks], "")

    def blocks(self):
        """[(block, ports, words)] of the blocks under the top cell: those that cells/jewdac.spice
        instantiates, in its order, then the configuration's other library cells (the op-amp inside the
        V-to-I), each with the ports of its .subckt line in cells/BLOCK.spice."""
        top = self.root / "cells" / "jewdac.spice"
        if not top.is_file():
            fail(f"no {top}: the block table is read from the top cell")
        names = []
        for line in subckt_body(top, "jewdac"):
            if line[:1].lower() == "x":
                name = [t for t in line.split() if "=" not in t][-1]
                if name not in names:
                    names.append(name)
        for name in self.cfg.get("library", {}).get("cells", []):
            if name not in names:
                names.append(name)
        out = []
        for name in names:
            path = self.root / "cells" / f"{name}.spice"
            if not path.is_file():
                fail(f"no {path}: the top cell instantiates {name} (the block table reads its ports)")
            ports = subckt_ports(path, name)
            title = path.read_text().splitlines()[0].lstrip("* ").strip()
            out.append((name, ports, BLOCK_WORDS.get(name, title)))
        return out

    def pins(self):
        spice = self.root / "cells" / "jewdac.spice"
        if not spice.is_file():
            fail(f"no {spice}: the pin table is checked against the top cell")
        m = re.search(r"^\.subckt\s+jewdac\s+([^\n]*)$", spice.read_text(), re.M | re.I)
        if not m:
            fail(f"{spice}: no .subckt jewdac line")
        ports = m.group(1).split()
        if ports != PIN_ORDER:
            fail(f"{spice}: the ports are {' '.join(ports)}; the datasheet's pin table describes "
                 f"{' '.join(PIN_ORDER)}: update {PROG}")
        self.w("## Pins", "",
               f"The top cell `jewdac` (cells/jewdac.spice), ports in this order: `{' '.join(ports)}`.", "",
               "| pin | direction | level | function |", "|---|---|---|---|")
        for pin, d, level, what in PINS:
            if pin == "vref":
                level, what = level.format(**self.ref), what.format(**self.ref)
            self.w(f"| `{pin}` | {d} | {level} | {what} |")
        self.w("")

    # ---- the reference: the pin's voltage and the tolerance that the detector's rows leave
    def margin_pct(self, value, name, upward):
        """How far, in % of the pin's voltage, the reference can move before a threshold at `value`
        reaches the limit of row `name` (upward: a rising threshold against its maximum; else a
        falling one against its minimum), rounded down to 0.1 %; None where the row has no limit."""
        row = self.cfg["rows"].get(name, {})
        lim = row.get("max") if upward else row.get("min")
        if lim is None or not value:
            return None
        pct = (lim / value - 1) * 100 if upward else (1 - lim / value) * 100
        return math.floor(pct * 10 + 1e-9) / 10

    @functools.cached_property
    def ref(self):
        """Words and figures of the reference (pins, Operating conditions, Reference input, the
        detector's section), each from the run's rows, or 'not in this run'; computed once. The pin's
        voltage with the specified source is REF_V Rin / (Rin + Rs), Rin from vref_rin at each corner."""
        f = {k: NOT_IN_RUN for k in ("pin_v", "stiff_rise", "per_kohm", "tol", "rs_window")}
        f.update(rise_lim=self.cfg["rows"].get("detector_rise", {}).get("max"),
                 fall_lim=self.cfg["rows"].get("detector_fall", {}).get("min"),
                 low_supply=f"{self.cfg['rows'].get('detector_rise', {}).get('max', 1.62):g}",
                 tol_hi=None, tol_lo=None, nom_hi=None, nom_lo=None, rise_3s=None, fall_3s=None)
        rins = [r for w, r, _ in self.points("vref_rin") if parse_where(w)[1] is None]
        if rins:
            f["pin_v"] = (f"{fmt(REF_V * min(rins) / (min(rins) + REF_RS_KOHM))} to "
                          f"{fmt(REF_V * max(rins) / (max(rins) + REF_RS_KOHM))} V")
            f["per_kohm"] = f"{fmt(100 / (max(rins) + REF_RS_KOHM))} to {fmt(100 / (min(rins) + REF_RS_KOHM))} %"
        bench_pin = REF_V * DETECTOR_LOAD_KOHM / (DETECTOR_LOAD_KOHM + REF_RS_KOHM)
        rise = [v for w, v, _ in self.points("detector_rise")]
        fall = [v for w, v, _ in self.points("detector_fall")]
        if rise:
            f["stiff_rise"] = f"{fmt(min(rise) * REF_V / bench_pin)} to {fmt(max(rise) * REF_V / bench_pin)} V"
            f["nom_hi"] = self.margin_pct(max(rise), "detector_rise", True)
        if fall:
            f["nom_lo"] = self.margin_pct(min(fall), "detector_fall", False)
        up, down = spread(self.points("detector_rise_mc")), spread(self.points("detector_fall_mc"))
        if up:
            f["rise_3s"] = up[0] + 3 * up[1]
            f["tol_hi"] = self.margin_pct(f["rise_3s"], "detector_rise_mc", True)
        if down:
            f["fall_3s"] = down[0] - 3 * down[1]
            f["tol_lo"] = self.margin_pct(f["fall_3s"], "detector_fall_mc", False)
        if f["tol_hi"] is not None and f["tol_lo"] is not None:
            f["tol"] = f"+{f['tol_hi']:.1f} % / -{f['tol_lo']:.1f} %"
            if rins and f["tol_hi"] >= 0 and f["tol_lo"] >= 0:
                # the pin moves by (Rin + 10) / (Rin + Rs): the source resistances that keep it inside
                lo = max((r + REF_RS_KOHM) / (1 + f["tol_hi"] / 100) - r for r in rins)
                hi = min((r + REF_RS_KOHM) / (1 - f["tol_lo"] / 100) - r for r in rins)
                f["rs_window"] = f"{math.ceil(lo * 10 - 1e-9) / 10:.1f} to {math.floor(hi * 10 + 1e-9) / 10:.1f} kOhm"
        return f

    def whole_dac(self, prefix):
        """{corner: the worse of the two ranges} of the whole DAC's supply_rise or supply_fall rows."""
        pick = max if prefix == "supply_rise" else min
        out = {}
        for n in (f"{prefix}_lo", f"{prefix}_hi"):
            for w, v, _ in self.points(n):
                c, sample, _ = parse_where(w)
                if sample is None:
                    out[c] = pick(out.get(c, v), v)
        return out

    def tolerance_words(self):
        """The reference's tolerance, in words, from the detector's rows and the whole DAC's."""
        f = self.ref
        if f["tol"] == NOT_IN_RUN:
            return (f"The reference's tolerance is taken from the supply detector's mismatch rows "
                    f"(`detector_rise_mc`, `detector_fall_mc`): {NOT_IN_RUN}.")
        words = [
            "The reference's tolerance. The supply detector compares a divider of the supply with the `vref` pin, "
            f"so both of its thresholds follow the pin's voltage, {REF_V:.3f} V Rin / (Rin + Rs): a higher reference "
            f"or a lower source resistance raises them (each kOhm below {REF_RS_KOHM:g} kOhm raises the pin by "
            f"{f['per_kohm']}, from `vref_rin`). From a stiff {REF_V:.3f} V source the rising threshold is "
            f"{f['stiff_rise']} (`detector_rise` scaled by the pin's voltage: the detector's bench loads the pin with "
            f"{DETECTOR_LOAD_KOHM:g} kOhm through {REF_RS_KOHM:g} kOhm), above the lowest supply, {f['low_supply']} V, "
            "so a part on that supply can stay off.",
            f"The stated tolerance, {f['tol']} of the pin's voltage, is what the mismatch rows leave at three sigma "
            f"(tt): `detector_rise_mc` (mean + 3 sigma {fmt(f['rise_3s'])} V) leaves {f['tol_hi']:.1f} % below "
            f"its limit of {f['rise_lim']:g} V, and `detector_fall_mc` (mean - 3 sigma {fmt(f['fall_3s'])} V) "
            f"leaves {f['tol_lo']:.1f} % above its limit of {f['fall_lim']:g} V, set above the DAC's highest floor. "
            + (f"With nominal devices the detector alone leaves +{f['nom_hi']:.1f} % / -{f['nom_lo']:.1f} % over "
               "the corners (`detector_rise`, `detector_fall`); " if f["nom_hi"] is not None and f["nom_lo"] is not None
               else f"The detector's corner rows (`detector_rise`, `detector_fall`) are {NOT_IN_RUN}; "),
        ]
        rises, falls = self.whole_dac("supply_rise"), self.whole_dac("supply_fall")
        shifts = []
        if not rises:
            words[-1] += f"the whole DAC's rising threshold (`supply_rise_lo`, `supply_rise_hi`) is {NOT_IN_RUN}."
        else:
            corner, top = max(rises.items(), key=lambda x: x[1])
            words[-1] += (f"in the whole DAC `ready` rises at up to {fmt(top)} V ({corner}; `supply_rise_lo`, "
                          f"`supply_rise_hi`, 5 mV steps), which leaves {self.margin_pct(top, 'detector_rise', True):.1f} %: "
                          "the pin sits higher where the trim divider's resistance is higher.")
            left = (f["rise_lim"] - f["rise_3s"]) * 1000
            if "tt" in rises and top > rises["tt"]:
                step = (top - rises["tt"]) * 1000
                shifts.append(f"`ready` rises at {corner} {fmt(step)} mV above tt (`supply_rise_*`), "
                              + (f"more than the {fmt(left)} mV left at three sigma: no run shows a part at {corner} "
                                 f"with mismatch at three sigma starting at {f['low_supply']} V, even with the "
                                 "reference at its nominal value" if step > left
                                 else f"within the {fmt(left)} mV left at three sigma"))
        if "tt" in falls:
            corner, low = min(falls.items(), key=lambda x: x[1])
            if low < falls["tt"]:
                step = (falls["tt"] - low) * 1000
                shifts.append(f"it falls at {corner} {fmt(step)} mV below tt (`supply_fall_*`), which takes about "
                              f"{fmt(step / 1000 / low * 100)} % off the low side of the tolerance there")
        if shifts:
            words[-1] += " The mismatch runs are at tt only; in the whole DAC, with nominal devices, " + \
                "; ".join(shifts) + "."
        if f["rs_window"] != NOT_IN_RUN:
            words[-1] += (f" With an exact {REF_V:.3f} V the tolerance allows a source resistance of {f['rs_window']} "
                          "(over the corners of `vref_rin`).")
        return " ".join(words)

    def conditions_section(self):
        ref = self.ref
        self.w("## Operating conditions", "",
               "| condition | value | source |", "|---|---|---|",
               "| supply vdd | 1.62 to 1.98 V | specification |",
               "| temperature | -40 to 85 C | specification |",
               "| load at `out` | 4 kOhm in parallel with 5 pF (sensor model) | specification |",
               f"| reference at `vref` | 0.400 V through 10 kOhm: {ref['pin_v']} at the pin over the corners "
               f"(`vref_rin`); the pin's voltage within {ref['tol']} of that (below) | the specification's "
               "reference through the benches' source resistance (benches/fixture.inc); the tolerance from the "
               "supply detector's rows |",
               "| output voltage | 0 to 0.7 V (compliance row, high range) | specification |",
               "| logic levels | 0 and vdd | benches |",
               "", self.tolerance_words(), "")
        self.w("Corners of the sign-off (each row says which it was run at):", "",
               "| corner | process | vdd (V) | temperature (C) | resistors, capacitors |", "|---|---|---|---|---|")
        for c in self.cfg["corners"]:
            self.w(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | "
                   f"{c.get('res', 'typical')}, {c.get('cap', 'typical')} |")
        seeds = {parse_where(w)[1] for vals in self.values.values() for w, _, _ in vals} - {None}
        if seeds:
            self.w("", f"Mismatch runs are drawn at tt with fixed seeds: {min(seeds)} to {max(seeds)} in this run "
                   "(each row says how many it took).", "")
        else:
            self.w("", "This run holds no mismatch run.", "")

    def table(self):
        self.w("## Electrical characteristics", "",
               "From the sign-off run's spec/values.csv. Min and Max are the least and greatest of the row's "
               "figure over every corner and mismatch run it was run at; Typ is its value at tt with nominal "
               "devices, or the median of the mismatch runs (marked). Where the text gives a row's worst "
               f"figure, it is {WORST_WORDS}; a drift row's place names the temperature at which its figure was "
               "taken. Trim: whether the figure is taken before "
               "the gain trim (at the untrimmed code 28) or after it. Source: what was simulated (X: the unit "
               "array from its capacitance-only extraction and every other block from its schematic; "
               "S: schematics only; M: the Verilog-A model against the transistors; R: the controller's RTL "
               "in Icarus; L: the controller's routed layout, from its flow on sky130hd) and the bench, whose run "
               "folders are build/signoff/jewdac/spec/BENCH/; the letter is read from the bench's run folder. "
               "The sign-off's own table (spec/table.md) prints \"on the schematic\" in its Status column for "
               "every analog row: those are its words for a row judged before every block is drawn (only the "
               "unit array has a layout), and an X row here did simulate the extracted array. A row that values.csv "
               f"lacks reads \"{NOT_IN_RUN}\". The rows of the supply detector and of the power sequence are in "
               "their own sections, Supply detector and ready, and Power-up and power-down.", "")
        listed = set(self.power_rows()) | set(self.detector_rows())
        for title, rows in SECTIONS:
            self.w(f"### {title}", "",
                   "| parameter (row) | conditions | Min | Typ | Max | unit | limit | state | trim | source |",
                   "|---|---|---|---|---|---|---|---|---|---|")
            for name, words, trim in rows:
                listed.add(name)
                self.table_row(name, words.replace("{copies}", self.copies(name)), trim)
            self.w("")
        other = [n for n in self.cfg["rows"] if n not in listed]
        if other:
            self.w("### Other rows", "",
                   "| parameter (row) | conditions | Min | Typ | Max | unit | limit | state | trim | source |",
                   "|---|---|---|---|---|---|---|---|---|---|")
            for name in other:
                self.table_row(name, self.cfg["rows"][name].get("about", name), "see the row")
            self.w("")

    def copies(self, name):
        """'256 unit copies', as the row's about in the configuration says, or 'unit copies'."""
        m = re.search(r"\b(\d+) unit copies\b", self.cfg["rows"].get(name, {}).get("about", ""))
        return f"{m.group(1)} unit copies" if m else "unit copies (the count: the row's about)"

    def table_row(self, name, words, trim):
        row = self.cfg["rows"].get(name)
        if row is None:
            self.missing.append(f"row {name}: not in the configuration")
            self.w(f"| {cell(words)} (`{name}`) | | | | | | | {NOT_IN_RUN} (no such row in the configuration) | {trim} | |")
            return
        vals = self.points(name)
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        if not vals:
            self.missing.append(f"row {name}: no figure in values.csv")
            self.w(f"| {cell(words)} (`{name}`) | | | | | {cell(unit)} | {limit_words(row)} | {NOT_IN_RUN} | {trim} | `{bench}` |")
            return
        nums = [v for _, v, _ in vals]
        typ, mark = typical(vals)
        src = self.source(bench)
        letter = {"extraction": "X", "schematic": "S", "model": "M", **LOGIC_SOURCES}.get(src, "?")
        cond = conditions(vals)
        if row["figure"].endswith(".drift_lsb"):
            corners = ", ".join(dict.fromkeys(parse_where(w)[0] for w, _, _ in vals))
            cond = (f"{corners} (trimmed at 27 C, moved to -40 C and 85 C; worst "
                    f"{self.where(name, self.worst(name)[0])})")
        self.w(f"| {cell(words)} (`{name}`) | {cond} | {fmt(min(nums))} | "
               f"{fmt(typ) + mark if typ is not None else ''} | {fmt(max(nums))} | {cell(unit)} | "
               f"{limit_words(row)} | {state(row, vals)} | {trim} | {letter}, `{bench}` |")

    # curves
    def sweep_runs(self, bench):
        """[(seed, dnl, inl)] of the bench's mismatch runs, checked against values.csv's figures."""
        folders = sorted((self.out / "spec" / bench).glob("tt_sample_*"),
                         key=lambda p: int(p.name.rsplit("_", 1)[1]))
        recorded = {}
        for name, row in self.cfg["rows"].items():
            if row["figure"] in (f"{bench}.dnl_lsb", f"{bench}.inl_lsb"):
                for where, v, _ in self.points(name):
                    c, s, _ = parse_where(where)
                    if s is not None:
                        recorded[(row["figure"].split(".")[1], s)] = v
        runs, checked = [], 0
        for f in folders:
            seed = int(f.name.rsplit("_", 1)[1])
            path = f / "sweep_currents.txt"
            if not path.is_file():
                self.lack(bench, "sweep_currents.txt", f.name)
                continue
            cur = read_sweep(path)
            dnl, inl = core.linearity(cur)
            for key, got in (("dnl_lsb", np.max(np.abs(dnl))), ("inl_lsb", np.max(np.abs(inl)))):
                want = recorded.get((key, seed))
                if want is None:
                    continue
                if abs(got - want) > 1e-4 * max(abs(want), 1e-3):
                    fail(f"{path}: worst {key} {got:.6g} from the file, {want:.6g} in values.csv: "
                         "the file is not the run's")
                checked += 1
            runs.append((seed, dnl, inl))
        return runs, checked

    def curves(self):
        import ds_plots
        self.img.mkdir(parents=True, exist_ok=True)
        rows = self.cfg["rows"]
        made = {}
        # DNL and INL, 20 mismatch runs a range
        for rng in ("lo", "hi"):
            runs, checked = self.sweep_runs(f"sweep_{rng}")
            if runs:
                p = self.img / f"ds_linearity_{rng}.png"
                ds_plots.linearity(p, rng, runs, rows.get(f"dnl_{rng}", {}).get("max"),
                                   rows.get(f"inl_{rng}", {}).get("max"), self.plot_run)
                made[f"lin_{rng}"] = (p, len(runs), checked)
            else:
                self.missing.append(f"sweep_{rng}: no mismatch run with sweep_currents.txt: no DNL/INL plot")
        # compliance at ss_cold
        f = self.out / "spec" / "compliance" / "ss_cold" / "compliance_iv.txt"
        if f.is_file():
            d = number_rows(f, 4)
            p = self.img / "ds_compliance.png"
            ds_plots.compliance(p, "ss_cold", d[:, 3], d[:, 1], core.lsb("hi"),
                                rows.get("compliance_hi", {}).get("max"), self.plot_run)
            made["compliance"] = (p, len(d))
        else:
            self.missing.append(f"compliance: no {f.relative_to(self.out)} (the compliance bench writes it "
                                "from the change that added it on): no output-voltage curve")
        # settling, every corner of each range
        steps = {}
        for rng in ("lo", "hi"):
            found = []
            folders = sorted((p for p in (self.out / "spec" / f"settle_{rng}").glob("*") if p.is_dir()),
                             key=lambda p: self.corner_order(p.name))
            for folder in folders:
                path = folder / "settle_step.txt"
                if path.is_file():
                    d = number_rows(path, 4)
                    found.append((folder.name, d[:, 0] - 200.1e-9, d[:, 1], d[:, 3]))
                else:
                    self.lack(f"settle_{rng}", "settle_step.txt", folder.name)
            if found:
                steps[rng] = found
        if steps:
            p = self.img / "ds_settle.png"
            ds_plots.settling(p, steps, 0.5, self.plot_run)
            made["settle"] = (p, {r: [s[0] for s in v] for r, v in steps.items()})
        # trim walk
        walks = {}
        for rng in ("lo", "hi"):
            found = []
            for folder in sorted((p for p in (self.out / "spec" / f"trim_{rng}").glob("*") if p.is_dir()),
                             key=lambda p: self.corner_order(p.name)):
                path = folder / "trim_walk.txt"
                if not path.is_file():
                    self.lack(f"trim_{rng}", "trim_walk.txt", folder.name)
                    continue
                text = path.read_text()
                m = re.search(r"chosen code (\d+), untrimmed code (\d+)", text)
                if not m:
                    fail(f"{path}: no 'chosen code N, untrimmed code N' line")
                d = number_rows(path, 3)
                errs = {int(k): (fs / core.nominal_fs(rng) - 1) * 100 for k, t, fs in d if t == 27}
                chosen = int(m.group(1))
                if chosen not in errs:
                    fail(f"{path}: the chosen code {chosen} has no 27 C point")
                found.append((folder.name.split("_temp")[0], errs, chosen, int(m.group(2))))
            if found:
                walks[rng] = found
        # the trim law: full scale at every trim code (trim_law bench), at each corner
        laws = {}
        for folder in sorted((p for p in (self.out / "spec" / "trim_law").glob("*") if p.is_dir()),
                         key=lambda p: self.corner_order(p.name)):
            for rng in ("lo", "hi"):
                path = folder / f"trim_law_{rng}.txt"
                if not path.is_file():
                    self.lack("trim_law", path.name, folder.name)
                    continue
                d = number_rows(path, 2)
                whole = np.abs(d[:, 0] - np.rint(d[:, 0])) < 1e-6
                codes = np.rint(d[whole, 0]).astype(int)
                if codes.tolist() != list(range(core.TRIM_MIN, core.TRIM_MAX + 1)):
                    fail(f"{path}: the whole trim codes are not 0..63 once each")
                laws.setdefault(rng, []).append((folder.name, codes, (d[whole, 1] / core.nominal_fs(rng) - 1) * 100))
        if "trim_law" in self.cfg["benches"] and not (self.out / "spec" / "trim_law").is_dir():
            self.missing.append("trim_law: no run folder: no full-scale curve over all trim codes")
        if walks or laws:
            p = self.img / "ds_trim.png"
            ds_plots.trim_walk(p, walks, laws, 100 / 255, self.plot_run)
            made["trim"] = (p, walks, laws)
        return made

    def curve_section(self, made):
        self.w("## Curves", "")
        self.w("### DNL and INL against code", "")
        for rng, words in (("lo", "low range"), ("hi", "high range")):
            if f"lin_{rng}" in made:
                p, n, checked = made[f"lin_{rng}"]
                agree = (f"the worst \\|DNL\\| and \\|INL\\| of each run agree with values.csv ({checked} figures "
                         "checked)" if checked else "values.csv holds no figure of these runs to check them against")
                self.w(f"![DNL and INL, {words}]({self.rel(p)})", "",
                       f"*{words.capitalize()}: DNL and endpoint INL of each of the {n} mismatch runs of "
                       f"`sweep_{rng}` at tt (256-code DC sweep of the whole DAC, trimmed at 27 C; X), from "
                       f"each run's sweep_currents.txt with the specification's definitions; {agree}.*", "")
            else:
                self.w(f"DNL and INL, {words}: no sweep currents in this run.", "")
        self.w("### Full scale against trim code", "")
        if "trim" in made:
            p, walks, laws = made["trim"]
            law_words = ("Lines: full scale at code 255 at every trim code, each corner at its own "
                         "temperature (`trim_law`, untrimmed part; "
                         + ", ".join(sorted({c for v in laws.values() for c, _, _ in v}, key=self.corner_order))
                         + "). " if laws else
                         "No bench of this run simulates all 64 trim codes, so there is no whole curve. ")
            walk_words = ("Dots: the full-scale error at 27 C of every trim code that the trim search simulated "
                          "(`trim_lo`, `trim_hi`, each corner's process and supply at 27 C): the untrimmed code "
                          f"{core.K0}, the code predicted from rct's estimate and the walk to the sign change."
                          if walks else "The trim benches of this run wrote no trim_walk.txt.")
            self.w(f"![full scale against trim code]({self.rel(p)})", "",
                   f"*{law_words}{walk_words} Source X.*", "")
            if walks:
                self.w("| range | corner | trim code: full-scale error at 27 C (LSB) | kept |", "|---|---|---|---|")
                for rng, found in walks.items():
                    for corner, errs, chosen, _ in found:
                        pts = ", ".join(f"{k}: {fmt(e / 100 * 255)}" for k, e in sorted(errs.items()))
                        self.w(f"| {rng} | {corner} | {pts} | {chosen} |")
                self.w("")
        else:
            self.w("Not in this run: the trim benches of this run wrote no trim_walk.txt (they write it from "
                   "the change that added it on), and no trim_law curve is in it.", "")
        self.w("### Output current against output voltage", "")
        if "compliance" in made:
            p, n = made["compliance"]
            self.w(f"![compliance]({self.rel(p)})", "",
                   f"*High range, code 255, trimmed at 27 C, at ss_cold (1.62 V, -40 C, slow): the output "
                   f"held at {n} voltages from 0 to 0.7 V (`compliance`; X). Compliance row: "
                   f"{self.say('compliance_hi')}.*", "")
        else:
            self.w("Not in this run: the compliance bench of this run wrote no compliance_iv.txt. "
                   f"Compliance row: {self.say('compliance_hi')}.", "")
        self.w("### The 127 to 128 step", "")
        if "settle" in made:
            p, corners = made["settle"]
            self.w(f"![settling]({self.rel(p)})", "",
                   "*Output current less its value at code 128 after the input edge (`settle_lo`, "
                   "`settle_hi`; X; corners: " + "; ".join(f"{r}: {', '.join(c)}" for r, c in corners.items())
                   + "). Dotted: the load's own response to an ideal current step; the difference is the "
                   "glitch. Settling rows: low " + self.span("settle_lo") + ", high " + self.span("settle_hi")
                   + ".*", "")
        else:
            self.w("Not in this run: the settling benches of this run wrote no settle_step.txt. Settling: "
                   f"low range {self.span('settle_lo')}, high range {self.span('settle_hi')}.", "")
        self.w("### Layout", "")
        own = self.root / "doc" / "img" / "jewdac_array.png"
        beside = self.img / "jewdac_array.png"
        if beside.is_file():
            same = own.is_file() and own.read_bytes() == beside.read_bytes()
            self.w(f"![unit array]({self.rel(beside)})", "",
                   "*The drawn unit array (`make layout`)" + ("." if same else
                   f"; this picture is the one beside the plots, not the run checkout's own "
                   f"doc/img/jewdac_array.png, which " + ("differs." if own.is_file() else "is missing."))
                   + "*", "")
        elif own.is_file():
            self.w(f"![unit array]({self.rel(own)})", "", "*The drawn unit array (`make layout`).*", "")
        else:
            self.missing.append("doc/img/jewdac_array.png: missing (made by make layout)")
            self.w("The array's picture (doc/img/jewdac_array.png, made by `make layout`) is missing.", "")

    def bench_of(self, name):
        return self.cfg["rows"][name]["figure"].split(".")[0]

    def power_rows(self):
        """Every row of the power benches (POWER_BENCH): POWER_WORDS's rows first, in its order (each name
        alone, then with _lo and _hi), then the others in the configuration's order."""
        rows = [n for n in self.cfg["rows"] if POWER_BENCH.match(self.bench_of(n))]
        known = [n for base in POWER_WORDS for n in (base, f"{base}_lo", f"{base}_hi") if n in rows]
        return known + [n for n in rows if n not in known]

    def detector_rows(self):
        """Every row of the detector's and the supply sweeps' benches (DETECTOR_BENCH): the detector's
        first, then the supply sweeps', then the absent reference's, each in the configuration's order."""
        rows = [n for n in self.cfg["rows"] if DETECTOR_BENCH.match(self.bench_of(n))]
        order = ("detector", "supply_lo", "supply_hi", "vref_absent")
        return sorted(rows, key=lambda n: order.index(self.bench_of(n)) if self.bench_of(n) in order else len(order))

    def power_words(self, name):
        """(words, condition) of a power row: POWER_WORDS by its name without the range, with the range
        said, or its own about from the configuration."""
        m = re.match(r"^(.*)_(lo|hi)$", name)
        base, rng = (m.group(1), m.group(2)) if m and m.group(1) in POWER_WORDS else (name, None)
        if base not in POWER_WORDS:
            return self.cfg["rows"][name].get("about", name), ""
        words, what = POWER_WORDS[base]
        return words + (f", {RANGE_WORDS[rng]}" if rng else ""), what

    def rows_like(self, pattern, among=None):
        """The rows (of among, or of the configuration) whose names match the pattern."""
        return [n for n in (self.cfg["rows"] if among is None else among) if re.search(pattern, n)]

    def power_rows_present(self):
        """A power-up and a wake-up bench in the configuration, every row of the power benches in
        values.csv at each of its corners, and pd_logic_ua in every run folder of a wake-up bench that
        prints it (at least one does), or the datasheet fails. Returns [(run folder, pd_logic_ua)]."""
        lacking = []
        names = [c["name"] for c in self.cfg["corners"]]
        for kind in ("powerup", "wakeup"):
            if not any(b.startswith(kind) for b in self.cfg["benches"]):
                lacking.append(f"a {kind} bench (a bench named {kind}...: not in the configuration)")
        rows = self.power_rows()
        if not rows:
            lacking.append("the rows of the power benches (none in the configuration)")
        for name in rows:
            have = {parse_where(w)[0] for w, _, _ in self.points(name)}
            want = self.cfg["rows"][name].get("corners") or names
            absent = [c for c in want if c not in have]
            if absent:
                lacking.append(f"{name} (no figure at {', '.join(absent)})")
        logic, folders = [], []
        for bench in sorted(b for b in self.cfg["benches"] if b.startswith("wakeup")):
            found, missing = [], []
            for f in sorted((p for p in (self.out / "spec" / bench).glob("*") if p.is_dir()),
                            key=lambda p: self.corner_order(p.name)):
                folders.append(f)
                log = f / ("command.log" if (f / "command.log.cmd").is_file() else "run.log")   # a deck, or a command bench
                m = re.findall(r"^pd_logic_ua = (\S+)\s*$", log.read_text(errors="replace"), re.M) if log.is_file() else []
                try:
                    found.append((f"{bench}, {f.name}" if bench != "wakeup" else f.name, float(m[-1])))
                except (IndexError, ValueError):
                    missing.append(f"pd_logic_ua in {self.shown(log)}")
            if found:
                lacking += missing
                logic += found
        if not folders:
            lacking.append("pd_logic_ua (no run folder of a wake-up bench)")
        elif not logic:
            lacking.append("pd_logic_ua (no wake-up bench's log prints it)")
        if lacking:
            fail("the section on power-up and power-down needs every one of its rows at each of its corners, "
                 "and this run lacks: " + "; ".join(lacking) + f". Run `signoff run {self.args.config}` with the "
                 "power-up, wake-up and brown-out benches, then make datasheet again")
        return logic

    def ramp_words(self):
        """The supply ramps of the run's power-up benches, each with its benches and the state of their
        rows: '1 us (`powerup_lo`, `powerup_hi`: every row met), 1 ms (...)'."""
        groups = {}
        for bench, ramp in self.supply_ramps():
            groups.setdefault(ramp, []).append(bench)
        return ", ".join(f"{time_words(ramp)} ({', '.join(f'`{b}`' for b in benches)}: "
                         f"{self.bench_state(*benches)})" for ramp, benches in groups.items()) or NOT_IN_RUN

    def between_ramps(self):
        """BETWEEN_RAMPS with the detector's rising threshold and the wake-up rows of this run."""
        wake = self.rows_like(r"^wake_(ready|release)$")
        return (BETWEEN_RAMPS + " (rising threshold " + self.span("detector_rise") + ", `detector_rise`"
                + ("; the wake-up rows " + ", ".join(f"`{n}`" for n in wake) + ", run at a steady supply"
                   if wake else "") + ")")

    def supply_ramps(self):
        """[(bench, ramp in s)] of the power-up benches (powerup...) whose decks set a control variable
        named like *ramp* (`set ramp = 1e-6`): the supply ramps that the run simulated."""
        ramps = []
        for bench, entry in self.cfg["benches"].items():
            deck = self.root / entry.get("deck", "")
            if bench.startswith("powerup") and entry.get("deck") and deck.is_file():
                m = re.search(r"^\s*set\s+\w*ramp\w*\s*=\s*([0-9.eE+-]+)\s*$", deck.read_text(), re.M)
                if m:
                    ramps.append((bench, float(m.group(1))))
        return sorted(ramps, key=lambda br: br[1])

    def bench_state(self, *benches):
        """'every row met' or the rows of the benches that are not, in words."""
        rows = [n for n in self.cfg["rows"] if self.bench_of(n) in benches]
        bad = [n for n in rows if state(self.cfg["rows"][n], self.points(n)).startswith(("NOT", NOT_IN_RUN))]
        if not rows:
            return "no row"
        return "every row met" if not bad else "not met: " + ", ".join(f"`{n}`" for n in bad)

    def figure_cell(self, names):
        """Table text for rows: each row's least to greatest and its worst with where, or a dash."""
        parts = []
        for n in names:
            point = self.worst(n)
            if point is None:
                parts.append(f"`{n}`: {NOT_IN_RUN}")
                continue
            parts.append(f"`{n}`: {self.span(n)}; worst {self.said(n)}")
        return "; ".join(parts) if parts else "-"

    def verdict(self, name):
        """A row's worst with where and its limit, and whether the run meets it: '0.40 LSB (ff_hot;
        limit <= 0.5 LSB)', '... : NOT MET', or 'not in this run'."""
        if self.worst(name) is None:
            return NOT_IN_RUN
        words = self.said(name)
        return words + (": NOT MET" if state(self.cfg["rows"][name], self.points(name)).startswith("NOT") else "")

    def pin_timing(self, ramps, wait_us, sync_us):
        """The pins' timing for a part used without the controller, from the rows that time each event."""
        release = self.rows_like(r"release")
        ready_up = self.rows_like(r"^powerup.*ready")
        ready_wake = self.rows_like(r"^(wake|sleep).*ready")
        pd_off = self.rows_like(PD_OFF_ROW.pattern)
        dip = self.rows_like(r"^brownout_ready_low") + self.rows_like(r"^brownout_error")
        absent = self.rows_like(r"^vref_absent_")
        self.w("### Pin timing without the controller", "",
               "What a system that drives the pins itself waits for, from the rows that time each event "
               "(least to greatest over the row's corners, and its worst). The controller does the same: it "
               f"synchronises `ready` with two flops ({fmt(sync_us)} us) and counts its settle wait from there.", "",
               "| event at the pins | what holds, what to wait for | figures (row) |", "|---|---|---|",
               f"| `vdd` ramps up (`vref` up, `pd` low) | the benches ramp the supply linearly from 0 V in "
               f"{self.ramp_words()}; {self.between_ramps()} | rows of each power-up bench, below |",
               f"| `vdd` up to `ready` high, each range | wait for `ready`'s last rise: {READY_REPEATS}; the rows "
               f"time the last rise; `d` may change meanwhile | {self.figure_cell(ready_up)} |",
               f"| `pd` falling to `ready` high (after 24 us of power-down; after a long sleep) | wait for "
               f"`ready`'s last rise, as at power-up (`wake_ready` and `sleep_ready` are the low range's last rise; "
               f"the high range rises once, much sooner); `d` may change meanwhile | {self.figure_cell(ready_wake)} |",
               f"| `ready` high to the output valid | wait {fmt(wait_us)} us from `ready`'s last rise (the settle "
               f"wait, SETTLE_CYCLES of rtl/jewdac_ctrl.sv): a fall of `ready` starts the wait again; the release "
               f"rows judge the output from then on | {self.figure_cell(release)} |",
               "| `d` while `ready` is low | may change at any time: every element sits on `dump` until `ready` "
               "rises; the output follows `d` from `ready`'s rise and is valid only after the settle wait | - |",
               f"| `pd` rising to the output off | {'' if pd_off else PD_OFF_WORDS} | "
               f"{self.figure_cell(pd_off + self.rows_like(r'^pd_out'))} |",
               "| `vdd` dips below the detector's falling threshold (brown-out) | `ready` falls and every element "
               "goes to `dump`; once the supply is back `ready` rises (in the low range falling back briefly as at "
               "power-up) and the output is valid a settle wait after its last rise (the release rows); the error "
               "rows are the output while `ready` is still high | "
               f"{self.figure_cell(dip)} |",
               "| `vref` absent or late | `ready` stays low and every element sits on `dump`; no row times `ready`'s "
               f"rise once the reference arrives | {self.figure_cell(absent)} |",
               f"| `d` step, `ready` high | the output settles to 0.5 LSB | "
               f"{self.figure_cell(self.rows_like(r'^settle_(lo|hi)$'))} |",
               f"| `rng` change | wait for the output to settle; from low to high `ready` may fall meanwhile, "
               f"and the settle wait counts again from its next rise | "
               f"{self.figure_cell(self.rows_like(r'^range_settle') + self.rows_like(r'^range_ready_low'))} |",
               f"| `t5..t0` change | wait for the output to settle | {self.figure_cell(self.rows_like(r'^trim_settle'))} |",
               "")

    def rows_table(self, rows, words_of, trim):
        self.w("| parameter (row) | conditions | Min | Typ | Max | unit | limit | state | trim | source |",
               "|---|---|---|---|---|---|---|---|---|---|")
        for name in rows:
            self.table_row(name, *words_of(name), trim)
        self.w("")

    def detector(self):
        """The supply detector and what ready means, from the rows of DETECTOR_BENCH."""
        rows = self.detector_rows()
        benches = list(dict.fromkeys(self.bench_of(n) for n in rows))
        self.w("## Supply detector and ready", "",
               "`ready` is high when three things hold: `pd` is low; the supply detector finds the supply above "
               "its threshold and the reference present; and a replica of one element's path carries 90 % of "
               "its current, so the bias regulates. The detector compares a divider of the supply with `vref` "
               "(with hysteresis) and checks `vref` against a fraction of the supply; its output, the internal "
               "power-down pdi, is high with `pd`, with a supply below its threshold or with `vref` absent, and "
               "puts the V-to-I and the bias block into power-down. A low supply or a missing reference therefore "
               "takes the same path as `pd`: `ready` falls, the decoder keeps every element on `dump`, the switch "
               "cells clamp their element nets and switch sources, and the controller holds `d` at 0; when the "
               "cause goes, the DAC starts as in a wake-up (design notes \"jewdac: power sequence, ready and "
               "power-down\", sections \"What `ready` means\" and \"Supply detector\").", "")
        if not rows:
            self.w(f"The configuration holds no row of the supply detector or the supply sweeps: {NOT_IN_RUN}.", "")
            return
        if not any(self.points(n) for n in rows):
            self.w("This run holds none of the rows of the benches "
                   + ", ".join(f"`{b}`" for b in benches) + f": every figure below is {NOT_IN_RUN}.", "")
        fall, rise = self.spread_words("detector_fall_mc"), self.spread_words("detector_rise_mc")
        self.w(f"- Thresholds of the detector alone (`detector`, DC sweeps of the supply in 1 mV steps): "
               f"falling {self.span('detector_fall')} (`detector_fall`, {self.lim('detector_fall')}), rising "
               f"{self.span('detector_rise')} (`detector_rise`, {self.lim('detector_rise')}) over the corners; "
               f"hysteresis {self.span('detector_hysteresis')}. Over the mismatch runs at tt: falling {fall} "
               f"(`detector_fall_mc`), rising {rise} (`detector_rise_mc`). " + self.tolerance_brief(),
               f"- The DAC's own floor, the highest supply at which the output at code 255 leaves 0.5 LSB of its "
               f"value with the detector held off (trim 28 and the trimmed code): low range "
               f"{self.span('supply_floor_lo')}, high range {self.span('supply_floor_hi')} (`supply_floor_lo`, "
               f"`supply_floor_hi`). In the whole DAC at trim 28 `ready` falls at low range "
               f"{self.span('supply_fall_lo')}, high range {self.span('supply_fall_hi')}, and rises at low range "
               f"{self.span('supply_rise_lo')}, high range {self.span('supply_rise_hi')} (`supply_fall_lo`, "
               f"`supply_fall_hi`, `supply_rise_lo`, `supply_rise_hi`); " + self.margin_words() + ".",
               f"- Supply sweeps of the whole DAC (`supply_lo`, `supply_hi`: DC, from the corner's supply down to "
               f"1.0 V and back, code 255, trim 28 and the trimmed code): the largest error while `ready` is high "
               f"is {self.verdict('supply_error_lo')} in the low range and {self.verdict('supply_error_hi')} in "
               f"the high range (`supply_error_lo`, `supply_error_hi`); `ready` is high again at the corner's supply after every sweep pair "
               f"(`supply_ready_lo`, `supply_ready_hi`: {self.joint_state('supply_ready_lo', 'supply_ready_hi')}). "
               f"At trim codes 0 and 63 (down sweep, reported): low range {self.span('supply_error_t0_lo')} and "
               f"{self.span('supply_error_t63_lo')}, high range {self.span('supply_error_t0_hi')} and "
               f"{self.span('supply_error_t63_hi')}.",
               "- " + self.vref_absent_words(),
               f"- On a falling supply the detector answers {self.span('detector_lag')} after the supply crosses "
               f"its threshold (`detector_lag`, the worse of a 0.05 V/us and a 0.5 V/us fall); the brown-out "
               f"rows under Power-up and power-down show what passes meanwhile. The detector draws "
               f"{self.span('detector_supply')} running (`detector_supply`); `pd` cuts it.", "")
        self.w("### Rows", "")
        self.rows_table(rows, lambda n: (self.cfg["rows"][n].get("about", n).removeprefix("reported: "),),
                        "see the row")

    def tolerance_brief(self):
        """The reference's tolerance where the detector's thresholds are given (Operating conditions has
        the whole of it)."""
        f = self.ref
        nominal = (f"; `detector_rise` over the corners, with nominal devices, would leave +{f['nom_hi']:.1f} %"
                   if f["nom_hi"] is not None else "")
        return ("Both thresholds are taken with 0.400 V through 10 kOhm and scale with the `vref` pin's voltage, "
                f"which gives the reference its tolerance, {f['tol']} of the pin's voltage (Operating conditions): "
                f"the stated tolerance takes the three-sigma rows{nominal}. A stiff 0.400 V source puts the rising "
                f"threshold at {f['stiff_rise']}.")

    def spread_words(self, name):
        """'mean 1.545 V, sigma 4.3 mV over 20 runs; mean - 3 sigma 1.519 V (limit >= 1.48 V)' for a 3sigma
        row, its span for another, or not in this run."""
        mean = spread(self.points(name))
        if mean is None:
            return self.span(name)
        m, sigma, n = mean
        row = self.cfg["rows"][name]
        end = "mean - 3 sigma" if row.get("min") is not None else "mean + 3 sigma"
        value = m - 3 * sigma if row.get("min") is not None else m + 3 * sigma
        verdict = state(row, self.points(name))
        return (f"mean {fmt(m)} V, sigma {fmt(sigma * 1000)} mV over {n} runs; {end} {fmt(value)} V "
                f"({self.lim(name)}: {verdict})")

    def margin_words(self):
        """The detector's margin in the whole DAC: supply_fall less supply_floor at each corner."""
        margins = []
        for rng in ("lo", "hi"):
            fall = {parse_where(w)[0]: v for w, v, _ in self.points(f"supply_fall_{rng}")}
            floor = {parse_where(w)[0]: v for w, v, _ in self.points(f"supply_floor_{rng}")}
            margins += [fall[c] - floor[c] for c in fall if c in floor]
        if not margins:
            return f"the margin between them (supply_fall less supply_floor): {NOT_IN_RUN}"
        return (f"`ready` falls {fmt(min(margins) * 1000)} to {fmt(max(margins) * 1000)} mV above the DAC's floor "
                "(supply_fall less supply_floor, at each corner and range)")

    def joint_state(self, *names):
        states = {state(self.cfg["rows"][n], self.points(n)) if n in self.cfg["rows"] else NOT_IN_RUN
                  for n in names}
        return states.pop() if len(states) == 1 else ", ".join(
            f"{n} {state(self.cfg['rows'][n], self.points(n)) if n in self.cfg['rows'] else NOT_IN_RUN}"
            for n in names)

    def vref_absent_words(self):
        """The absent reference, as the run's rows vref_absent_ready and vref_absent_out found it."""
        ready, out = "vref_absent_ready", "vref_absent_out"
        head = "With `vref` at 0 V (a reference that is absent, or that comes up after the supply)"
        rows = "(rows vref_absent_ready, vref_absent_out"
        if self.worst(ready) is None and self.worst(out) is None:
            return f"{head}: {NOT_IN_RUN} {rows})."
        parts = []
        for name, good, bad in ((ready, "`ready` stays low", "`ready` rises"),
                                (out, "the output stays below {lim} LSB", "the output does not stay below {lim} LSB")):
            point = self.worst(name)
            if point is None:
                parts.append(f"`{name}` is {NOT_IN_RUN}")
                continue
            lim = self.cfg["rows"][name].get("max")
            ok = state(self.cfg["rows"][name], self.points(name)).startswith("met")
            words = (good if ok else bad).format(lim=f"{lim:g}" if lim is not None else "")
            parts.append(f"{words} ({'at most' if ok else 'up to'} {fmt(point[1])} "
                         f"{self.cfg['rows'][name].get('unit', '')}{'' if ok else ', ' + self.lim(name) + ': NOT MET'})")
        cond = self.corners_of(ready if self.points(ready) else out)
        return f"{head} {parts[0]} and {parts[1]} {rows}; {cond}, a 1 us supply ramp, code 255, both ranges)."

    def power(self):
        logic = self.power_rows_present()
        cycles, period_ns = self.settle
        wait_us = cycles * period_ns / 1000
        sync_us = 2 * period_ns / 1000
        ramps = self.supply_ramps()
        rows = self.power_rows()
        self.w("## Power-up and power-down", "",
               "Against the supply and `pd`; the whole DAC on transistors, nominal devices (benches "
               + ", ".join(f"`{b}`" for b in dict.fromkeys(self.bench_of(n) for n in rows))
               + "; each row says its corners). While `ready` is low the decoder keeps every element on "
               "`dump`. The controller (rtl/jewdac_ctrl.sv) synchronises `ready` with two flops and then waits "
               f"SETTLE_CYCLES = {cycles} cycles of its {1000 / period_ns:g} MHz clock ({wait_us:g} us, "
               f"flow/constraint.sdc: {period_ns:g} ns) before it releases the code to `d` (held at 0 until "
               "then); the release rows are the output from 2 us after that moment on. The power-up benches run "
               "code 255 in the controller's sequence and code 0 held at the pins from the start, as a part "
               "without the controller sees its reset code.", "")
        self.pin_timing(ramps, wait_us, sync_us)
        self.powerup_curve()
        self.w("### Rows", "")
        self.rows_table(rows, lambda n: (lambda words, what: (f"{what}: {words}" if what else words,))(
            *self.power_words(n)), "trim 28 (the controller's reset code)")
        bullets = []
        for name in self.rows_like(r"^(powerup|wake|sleep).*ready", rows):
            point = self.worst(name)
            start = "the end of the ramp" if name.startswith("powerup") else "`pd` falls"
            bullets.append(f"- `{name}`: at the slowest ({self.where(name, point[0])}) the controller releases the "
                           f"code {fmt(point[1] + sync_us + wait_us)} us after {start} (`ready`, two clock cycles, "
                           "the settle wait).")
        peak0 = [n for n in self.rows_like(r"^powerup.*peak0", rows) if "slow" not in n]
        disp0 = self.rows_like(r"^powerup.*disp0", rows)
        if peak0 and disp0:
            bullets.append("- At code 0, the controller's reset code, the output peaks during the fast ramp at "
                           + "; ".join(f"{self.span(n)} (`{n}`)" for n in peak0) + "; with `pd` held high (no bias "
                           "current, nothing steered) the same ramp gives "
                           + "; ".join(f"{self.span(n)} (`{n}`)" for n in disp0) + ": the ramp's displacement "
                           "current through the output switches alone, which reaches the sensor before the logic "
                           "is valid.")
        supply = self.rows_like(r"^pd_supply", rows)
        if supply:
            bullets.append("- Power-down (`pd` high): supply current " + "; ".join(
                self.span(n) + (f" at {conditions(self.points(n))}" if len(self.points(n)) > 1 else "")
                + f" ({self.lim(n)})" for n in supply)
                + "; of it the logic (decoder and drivers) draws "
                + ", ".join(f"{fmt(v)} uA ({c})" for c, v in logic) + " (pd_logic_ua, the wake-up bench's log).")
        for name in self.rows_like(r"^pd_out", rows):
            per_volt = self.per_volt(name)
            bullets.append(f"- Output current in power-down (`{name}`): {self.span(name)}"
                           + (f", {per_volt} nA per volt of vdd" if per_volt else "")
                           + ": the simulator's gmin conductances (1e-12 S across every junction) across the "
                           "output switches' drains, as ngspice computes them, like I(0) under Electrical "
                           "characteristics; not a leakage figure of the devices.")
        self.w(*bullets, "")
        self.sleep_section(rows)
        self.brownout_section(rows)
        self.devices_section(rows)

    def corners_of(self, name):
        """The corners a row ran at in this run, or those the configuration gives it."""
        if self.points(name):
            return conditions(self.points(name))
        row = self.cfg["rows"].get(name, {})
        return ", ".join(row.get("corners") or [c["name"] for c in self.cfg["corners"]])

    def edge(self, bench):
        """A brown-out bench's supply edges from its deck (`set edge = 10e-6`: '10 us'), or words that say
        the deck does not give them."""
        entry = self.cfg["benches"].get(bench, {})
        deck = self.root / entry.get("deck", "")
        if entry.get("deck") and deck.is_file():
            m = re.search(r"^\s*set\s+edge\s*=\s*([0-9.eE+-]+)\s*$", deck.read_text(), re.M)
            if m:
                return time_words(float(m.group(1)))
        return f"its deck's ({bench})"

    def sleep_section(self, rows):
        sleep = self.rows_like(r"^sleep_", rows)
        self.w("### Wake-up after a long sleep", "")
        if not sleep:
            self.w(f"No row of this configuration wakes the DAC after a long sleep: {NOT_IN_RUN}.", "")
            return
        self.w(f"The wake-up bench (`wakeup`) enters power-down from the running DAC and wakes it 24 us later, at "
               f"every corner: `ready` rises {self.span('wake_ready')} after `pd` falls (`wake_ready`). After a "
               f"long sleep the high-impedance nodes have settled on their clamps and leakages: `wakeup_sleep` "
               f"starts from the operating point with `pd` high ({self.corners_of('sleep_ready')}). "
               f"`ready` then rises {self.span('sleep_ready')} after `pd` falls (`sleep_ready`, "
               f"{self.lim('sleep_ready')}), and from 2 us after the controller's release the output is within "
               f"{self.verdict('sleep_release')} of its final value (`sleep_release`).", "")

    def brownout_section(self, rows):
        self.w("### Brown-out", "")
        if not self.rows_like(r"^brownout_", rows):
            self.w(f"No row of this configuration dips the supply: {NOT_IN_RUN}.", "")
            return
        slow, fast = self.edge("brownout_lo"), self.edge("brownout_fast_lo")
        runs = []
        for benches, edge, row in ((("brownout_lo", "brownout_hi"), slow, "brownout_error_lo"),
                                   (("brownout_fast_lo", "brownout_fast_hi"), fast, "brownout_fast_error_lo")):
            if row in self.cfg["rows"]:
                reported = ", reported" if limit_words(self.cfg["rows"][row]) == "reported" else ""
                runs.append(", ".join(f"`{b}`" for b in benches) + f": {edge} edges, {self.corners_of(row)}{reported}")
        self.w("From the running DAC (code 255 in the controller's sequence, trim 28) the supply falls from the "
               "corner's supply to 1.3 V, stays there 20 us and returns (" + "; ".join(runs) + "). The detector "
               "sends the DAC into power-down and `ready` falls; once the supply is back the DAC wakes as from "
               "`pd`.", "",
               "| what | low range | high range |", "|---|---|---|",
               f"| supply at which `ready` fell, {slow} edges | {self.span('brownout_ready_low_lo')} | "
               f"{self.span('brownout_ready_low_hi')} |",
               f"| largest error while `ready` is still high, {slow} edges | "
               f"{self.verdict('brownout_error_lo')} | {self.verdict('brownout_error_hi')} |",
               f"| largest error from 2 us after the release, {slow} edges | {self.verdict('brownout_release_lo')} "
               f"| {self.verdict('brownout_release_hi')} |",
               f"| largest error while `ready` is still high, {fast} edges | "
               f"{self.span('brownout_fast_error_lo')} | {self.span('brownout_fast_error_hi')} |",
               f"| largest error from 2 us after the release, {fast} edges | {self.span('brownout_fast_release_lo')} "
               f"| {self.span('brownout_fast_release_hi')} |", "",
               "The error while `ready` is still high is what passes before `ready` falls: the supply's slew "
               "through the DAC, and on a fast edge the detector's lag on a falling supply "
               f"({self.span('detector_lag')}, `detector_lag`) (design notes \"jewdac: power sequence, ready and "
               "power-down\", section \"Supply slew\").", "")

    def devices_section(self, rows):
        """Device voltages and junctions of every power run: the *_devices and *_junctions rows in pairs."""
        devices = self.rows_like(r"_devices(_lo|_hi)?$", rows)
        self.w("### Device voltages and junctions", "")
        if not devices:
            self.w(f"No row of this configuration judges device voltages: {NOT_IN_RUN}.", "")
            return
        dev_lim = self.lim(devices[0])
        junctions = [n.replace("_devices", "_junctions") for n in devices]
        jun_lim = self.lim(junctions[0]) if junctions[0] in self.cfg["rows"] else NOT_IN_RUN
        self.w("The kit's 1.8 V device models carry no safe-operating-area parameters, so ngspice never warns of "
               "a gate above the supply: the power benches save the element path's nodes and judge them "
               "themselves. Devices: the largest |VGS|, |VGD| or |VDS| of the units, cascodes, both switches and "
               "the x clamps of u1 and b0, the reference unit and cascode, and the replica's unit, cascode and "
               f"switch ({dev_lim}). Junctions: the largest forward bias of their junctions and of the n-wells not "
               f"on vdd, whose diodes to the substrate are in the bench fixture ({jun_lim}).", "",
               "| run | largest device voltage | largest forward bias |", "|---|---|---|")
        for dev, jun in zip(devices, junctions):
            what = self.power_words(dev)[1] or f"`{self.bench_of(dev)}`"
            m = re.search(r"_(lo|hi)$", dev)
            run = what + (f", {RANGE_WORDS[m.group(1)]}" if m else "")
            self.w(f"| {cell(run)} (`{dev}`, `{jun}`) | {cell(self.verdict(dev))} | "
                   f"{cell(self.verdict(jun) if jun in self.cfg['rows'] else NOT_IN_RUN)} |")
        self.w("")

    def powerup_curve(self):
        """Supply, ready and output against time in the power-up benches at tt (their devices_powerup_0
        files: code 255 in the controller's sequence), one panel a supply ramp."""
        import ds_plots
        runs, benches = {}, []
        for bench, ramp in self.supply_ramps():
            path = self.out / "spec" / bench / "tt" / "devices_powerup_0"
            if not path.is_file():
                if (self.out / "spec" / bench).is_dir():
                    self.lack(bench, "devices_powerup_0", "tt")
                continue
            names = path.read_text(errors="replace").split("\n", 1)[0].split()
            for want in ("time", "v(vdd)", "v(ready)", "v(out)"):
                if want not in names:
                    fail(f"{path}: no column {want}")
            data = number_rows_fast(path, len(names))
            col = {n: data[:, i] for i, n in enumerate(names)}
            rng = "hi" if bench.endswith("_hi") else "lo"
            benches.append(bench)
            runs.setdefault(ramp, []).append((rng, col["time"], col["v(vdd)"], col["v(ready)"],
                                              col["v(out)"] / 4000 / core.lsb(rng)))
        if not runs:
            self.missing.append("the power-up benches: no devices_powerup_0 at tt: no power-up plot")
            return
        p = self.img / "ds_powerup.png"
        self.img.mkdir(parents=True, exist_ok=True)
        ds_plots.powerup(p, {time_words(r): v for r, v in runs.items()}, self.plot_run)
        self.extra_plots.add(p.name)
        self.w(f"![power-up]({self.rel(p)})", "",
               "*Power-up at tt, code 255 in the controller's sequence, trim 28: the supply, `ready` and the output "
               "current in LSB of its range against time from the start of the ramp ("
               + ", ".join(f"`{b}`" for b in benches) + "; the devices_powerup_0 file of each run at tt). The "
               "output carries code 0 until the controller releases code 255 a settle wait after `ready`'s "
               "last rise; in the low range `ready` first falls back a few times, for tens of nanoseconds "
               "each (the close vertical lines at its rise).*", "")

    def per_volt(self, name):
        """A row's least to greatest figure per volt of its corner's supply, in words, or ''."""
        vdd = {c["name"]: float(c["vdd"]) for c in self.cfg["corners"]}
        ratios = [v / vdd[parse_where(w)[0]] for w, v, _ in self.points(name) if parse_where(w)[0] in vdd]
        if not ratios:
            return ""
        return fmt(min(ratios)) if min(ratios) == max(ratios) else f"{fmt(min(ratios))} to {fmt(max(ratios))}"

    def said(self, name):
        """A row's worst figure with where and its limit: '0.40 LSB (ff_hot; limit <= 0.5 LSB)'."""
        point = self.worst(name)
        if point is None:
            return NOT_IN_RUN
        unit = self.cfg["rows"][name].get("unit", "")
        lim = self.lim(name)
        return f"{fmt(point[1])} {unit} ({self.where(name, point[0])}" + ("" if lim == "reported" else f"; {lim}") + ")"

    def lim(self, name):
        row = self.cfg["rows"][name]
        words = limit_words(row)
        return "reported" if words == "reported" else f"limit {words} {row.get('unit', '')}".rstrip()

    def deck(self):
        init = self.cfg["spice"].get("init", [])
        hsa = any(re.fullmatch(r"\s*unset\s+ngbehavior\s*", str(x)) for x in init)
        self.w("## Using the DAC in your own deck", "",
               "`cells/jewdac_blocks.spice` includes every block (its paths are relative to itself, which "
               "ngspice resolves from the including file's folder, so it works from any working directory); "
               "`doc/user_deck.sp` is a whole deck (`ngspice -n -b doc/user_deck.sp`: reference 0.400 V through 10 "
               "kOhm, 4 kOhm || 5 pF load, codes 0, 1, 127, 128 and 255 at trim 28). The include takes the unit "
               "array's schematic; the sign-off simulates its capacitance-only extraction "
               "(build/extracted/jewdac_array.spice, written by `make pex`), which adds the dummies and the wiring "
               "capacitance: the same DC currents, and the transients as the sign-off ran them. To simulate the "
               "extraction, include it on a line before the blocks' include (paths as from doc/user_deck.sp):", "",
               "```", ".include ../build/extracted/jewdac_array.spice", ".include ../cells/jewdac_blocks.spice", "```", "",
               "ngspice keeps the first definition of a subcircuit and ignores a later one with the warning "
               "\"redefinition of .subckt jewdac_array, ignored\" (ngspice-45), so the extraction stands in for the "
               "schematic without an edit of the include.", "",
               "The benches' simulator settings, to reproduce their figures:", "",
               *[f"- {s}" for s in SIM_SETTINGS], "",
               "The kit's models for each corner of this datasheet, as the sign-off loads them (from the kit's "
               "combined models; `libs.tech/ngspice/sky130.lib.spice` holds other, older models). The kit's "
               "`.lib` sections `ss` and `ff` keep typical resistors and capacitors, while the sign-off's slow "
               "corners take the high ones and its fast corner the low ones: a deck that loads `.lib ... ss` alone "
               "does not reproduce ss_cold or ss_hot. Then the supply at `vdd`:", "")
        for c in self.cfg["corners"]:
            self.w(f"{c['name']} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C, resistors and capacitors "
                   f"{c.get('res', 'typical')}):", "", "```", *model_lines(c), "```", "")
        self.w("The sign-off runs ngspice without its HSPICE compatibility mode"
               + (f" (`{self.args.config}`, [spice] init: " + "; ".join(f"`{x}`" for x in init) + ")" if hsa else
                  f" ({self.args.config} does not say so in its [spice] init, which reads: "
                  + ("; ".join(f"`{x}`" for x in init) or "nothing") + ")")
               + ". The mode is read before the netlist, so a deck cannot turn it off itself: run ngspice "
               "without a `.spiceinit` that sets `ngbehavior` (the kit's spinit sets `ngbehavior=hsa`), for "
               "example with `ngspice -n -b`. doc/user_deck.sp stops with an error where it is set.", "")

    def procedure(self):
        codes = core.rct_codes()
        self.w("## Power-up and trim procedure", "",
               "The cell `jewdac` holds no sequencer: what drives `d`, `rng` and `t` (the controller, "
               + ("rtl/jewdac_ctrl.sv in this checkout, " if (self.root / "rtl" / "jewdac_ctrl.sv").is_file()
                  else "not in this checkout, ")
               + "or the system) takes these steps and waits. The waits are the worst corner of "
               "each mode-change row of this run (nominal devices, low range where the row says so); give "
               "them a margin.", "",
               f"1. Ramp vdd with the reference already up (0.400 V through 10 kOhm, within its tolerance: "
               f"Operating conditions) and `pd` low (as the benches do), or wake the part "
               f"by taking `pd` low. The benches ramp the supply linearly from 0 V in {self.ramp_words()}; "
               f"{self.between_ramps()}. Wait for `ready`, then the settle wait of {self.settle[0]} clock cycles "
               f"({self.settle[0] * self.settle[1] / 1000:g} us) counted from `ready`'s last synchronised rise "
               f"({READY_REPEATS}); the code is released then (Power-up and power-down: the pin timing, and each "
               "ramp's rows).",
               f"2. Select the range (`rng`) with the trim pins at the untrimmed code {core.K0}. A range "
               f"change settles in {self.say('range_settle_hilo')} (high to low) and "
               f"{self.say('range_settle_lohi')} (low to high).",
               f"3. rct: measure the output current at these {len(codes)} codes, in this order (MSB "
               "transitions first): " + ", ".join(str(c) for c in codes) + ". Each code step settles "
               f"within {self.say('settle_lo')} (low range) and {self.say('settle_hi')} (high range). "
               "`python3 -m rct FILE --range lo|hi` rebuilds the 12 element weights, DNL and INL of all 255 "
               "transitions, the code-to-element map and the full-scale estimate I(255).",
               f"4. Trim search: predict the code k = {core.K0} + round(ln(FS_nominal / I(255)) / "
               f"ln({core.R_TRIM:.6f})), clamped to 0..63; write it, set code 255, measure the full scale; "
               "step one trim code against the sign of the error until it changes sign between neighbours "
               "and keep the code with the smaller |error|. Reaching 0 or 63 without a sign change is an "
               "\"out of span\" failure. A one-code trim step settles in "
               f"{self.say('trim_settle_1')}, a 32-code step in {self.say('trim_settle_32')}.",
               "5. Repeat 2 to 4 for the other range and keep each range's code; write it with the range "
               "(a range change then moves the trim code on the same edge, as the range-change rows ran).",
               "",
               f"In the sign-off this procedure is the trim benches (`trim_lo`, `trim_hi`): rct at code {core.K0}, "
               f"the search on full scale simulated at code 255. Before trim: {self.span('untrimmed_lo')} "
               f"(low range), {self.span('untrimmed_hi')} (high range); after trim at 27 C: "
               f"{self.span('fs_trim_lo')} and {self.span('fs_trim_hi')}.", "")

    def supply_temp(self):
        self.w("## Supply and temperature after one trim", "",
               f"- Supply (design review R1), trimmed once at 1.80 V and 27 C: full scale moves at most "
               f"{self.say('fs_supply_lo')} (low range) and {self.say('fs_supply_hi')} (high range) at 1.62 or "
               f"1.98 V; supply coefficient {self.span('fs_supply_coef_lo')} (low) and "
               f"{self.span('fs_supply_coef_hi')} (high), over each corner's process at 27 C.")
        self.fs_supply_detail()
        self.w(f"- Temperature, with the 27 C trim code kept: the largest full-scale move at -40 C or 85 C "
               f"is {self.span('drift_lo')} (low range; worst {self.say('drift_lo')}) and {self.span('drift_hi')} "
               f"(high range; worst {self.say('drift_hi')}) over the corners' process and supply (rows drift_lo, "
               "drift_hi). That is about "
               + self.drift_pct() + " of full scale: a system that needs full scale within 1 LSB over "
               "temperature re-runs the trim at its temperature.", "")

    def drift_pct(self):
        out = []
        for rng in ("lo", "hi"):
            f = self.figure(f"drift_{rng}")
            if f is None:
                out.append(NOT_IN_RUN)
            else:
                out.append(f"{f[2] / 255 * 100:.1f} % ({'low' if rng == 'lo' else 'high'} range)")
        return " and ".join(out)

    def fs_supply_detail(self):
        """Full-scale error at 1.62 / 1.80 / 1.98 V from the fs_supply runs' logs, where printed."""
        lines = []
        for rng in ("lo", "hi"):
            for folder in sorted((p for p in (self.out / "spec" / f"fs_supply_{rng}").glob("*") if p.is_dir()),
                             key=lambda p: self.corner_order(p.name)):
                log = folder / "run.log"
                if not log.is_file():
                    continue
                found = dict(re.findall(r"^(fs_err_1[0-9]{2}_lsb) = (\S+)\s*$", log.read_text(), re.M))
                if len(found) == 3:
                    try:
                        nums = [float(found[k]) for k in ("fs_err_162_lsb", "fs_err_180_lsb", "fs_err_198_lsb")]
                    except (KeyError, ValueError):
                        fail(f"{log}: unparsed fs_err figures {found}")
                    lines.append(f"| {rng} | {folder.name} | " + " | ".join(fmt(v) for v in nums) + " |")
        if lines:
            self.w("", "  Full-scale error after that one trim, in LSB (the trim's own residual included; "
                   "from each fs_supply run's log):", "",
                   "  | range | run | 1.62 V | 1.80 V | 1.98 V |", "  |---|---|---|---|---|",
                   *["  " + l for l in lines], "")

    def reference(self):
        ref = self.ref
        self.w("## Reference input", "",
               "From the `vref` bench (code 255, trim code 28, both ranges, operating points on one loaded "
               "circuit; the pin sees the trim divider, 400 kOhm of res_high_po to vss by design, and the "
               "op-amp's MOS gate through the tap tree; the supply detector runs free):", "",
               f"- Input resistance of the `vref` pin (`vref_rin`): {self.span('vref_rin')} over the corners "
               "(the kit's sheet-resistance spread moves it with process); with the specified 0.400 V through "
               f"10 kOhm the pin sits at {ref['pin_v']}.",
               "- " + self.rs_gain_words(), "")

    def rs_gain_words(self):
        """vref_rs_gain in words: the slope where the DAC ran at every source resistance; a positive
        figure is no slope (the point at Rs = 0 found the output near zero), with its corners and the
        output's share read from the bench's log (gain_rs10_*_pct: full scale at 10 kOhm against Rs = 0)."""
        name = "vref_rs_gain"
        pts = [(parse_where(w)[0], v) for w, v, _ in self.points(name) if parse_where(w)[1] is None]
        head = "Gain against the reference's source resistance Rs, 0 to 20 kOhm (`vref_rs_gain`): "
        if not pts:
            return head + NOT_IN_RUN + "."
        unit = self.cfg["rows"][name].get("unit", "")
        slopes = [(c, v) for c, v in pts if v <= 0]
        off = [(c, v) for c, v in pts if v > 0]
        text = head
        if slopes:
            lo, hi = min(v for _, v in slopes), max(v for _, v in slopes)
            text += (f"{fmt(lo)} to {fmt(hi)} {unit}" if lo != hi else f"{fmt(lo)} {unit}") + \
                f" of full scale per kOhm ({', '.join(c for c, _ in slopes)})."
        if off:
            shares = []
            for c, _ in off:
                log = self.out / "spec" / "vref" / c / "run.log"
                if not log.is_file():
                    self.lack("vref", "run.log", c)
                    continue
                found = re.findall(r"^gain_rs10_(?:lo|hi)_pct = (\S+)\s*$", log.read_text(), re.M)
                if not found:
                    fail(f"{log}: no gain_rs10_lo_pct or gain_rs10_hi_pct line")
                try:
                    shares += [1 / (1 + float(g) / 100) for g in found]
                except ValueError:
                    fail(f"{log}: unparsed gain_rs10 figures {found}")
            text += (f" At {', '.join(c for c, _ in off)} the row reads "
                     f"{' to '.join(dict.fromkeys(fmt(v) for v in sorted(v for _, v in off)))} {unit}, which is no "
                     "slope: there the operating point at Rs = 0 found the output "
                     + (f"at or below {fmt(max(shares))} of its value at 10 kOhm (the bench's log, gain_rs10_*_pct)"
                        if shares else "near zero (the bench's log is missing)")
                     + ": with the pin at 0.400 V the supply detector's rising threshold lies above that corner's "
                     "supply and holds the DAC off (Operating conditions).")
        text += (" Every bench drives vref through the specified 10 kOhm, so the trim at 27 C takes that share "
                 "out. Within the source resistances that the reference's tolerance allows ("
                 f"{self.ref['rs_window']} with an exact 0.400 V: Operating conditions), another source resistance moves "
                 "the trimmed full scale by this slope times its difference from 10 kOhm; a lower one raises the "
                 "detector's thresholds, and may keep the part off at the lowest supply, and a higher one lowers "
                 "them towards the DAC's floor.")
        return text

    def model(self):
        self.w("## Behavioural model", "",
               "The Verilog-A model (OpenVAF) with its parameters from block simulations at the same corner, "
               "against the transistor DAC: largest |model INL - transistor INL| over all codes:", "")
        for name, words in (("model_lo", "low range, every corner"), ("model_hi", "high range, every corner"),
                            ("model_lo_mc", "low range, mismatch runs"), ("model_hi_mc", "high range, mismatch runs")):
            self.w(f"- {words} (`{name}`): " + (self.span(name) if name in self.cfg["rows"] else
                                                  f"{NOT_IN_RUN} (no such row in the configuration)"))
        self.w("")

    def area(self):
        geom = self.root / "build" / "layout" / "jewdac_array.geom"
        self.w("## Area", "")
        if geom.is_file():
            m = re.search(r"^bbox\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", geom.read_text(), re.M)
            if not m:
                fail(f"{geom}: no bbox line")
            x0, y0, x1, y1 = (float(v) for v in m.groups())
            w, h = x1 - x0, y1 - y0
            self.w(f"- Unit array (drawn): {w:.1f} x {h:.1f} um = {w * h:,.0f} um2, the bounding box of the "
                   "cell that `make layout` drew for this checkout (build/layout/jewdac_array.geom).")
        else:
            self.missing.append("build/layout/jewdac_array.geom: missing, no array area")
            self.w(f"- Unit array: {NOT_IN_RUN} (no build/layout/jewdac_array.geom: run `make layout`).")
        self.w("- The other blocks (V-to-I, bias, switch cells, decoder, drivers) are not drawn: no area.")
        if "flow_core_area" in self.cfg["rows"]:
            self.w(f"- Controller (routed on sky130hd, row flow_core_area): {self.say('flow_core_area')}.")
        self.w("")

    def pending(self):
        path = self.root / "signoff" / "pending"
        self.w("## Open items", "",
               "Every row of `signoff/pending` at generation (each is still run and printed by the sign-off), "
               "then every open entry of the design failure notes.", "")
        if not path.is_file():
            fail(f"no {path}")
        n = 0
        for line in path.read_text().splitlines():
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split(None, 1)
            key, reason = parts[0], (parts[1].strip() if len(parts) > 1 else "")
            if not reason:
                fail(f"{path}: the row {key!r} gives no reason")
            self.w(f"- **{key}**: {reason}")
            n += 1
        for number, title, clause in open_failures(self.root):
            joint = " " if clause.startswith("(") else ": "
            self.w(f"- **design failure notes, entry {number}**: {title}" + (joint + clause if clause else ""))
            n += 1
        if n == 0:
            self.w("None.")
        self.w("")

    def bench_figures(self):
        """Figures that the sweeps print or write but no row holds: I(0) and the output resistance."""
        self.w("### Figures from the benches' own output (no sign-off row)", "",
               "| figure | range | least | greatest | unit | runs | trim | source |", "|---|---|---|---|---|---|---|---|")
        for rng in ("lo", "hi"):
            bench = f"sweep_{rng}"
            folders = sorted(p for p in (self.out / "spec" / bench).glob("*") if p.is_dir())
            i0, per_v, rout = [], [], []
            vdd = {c["name"]: float(c["vdd"]) for c in self.cfg["corners"]}
            for f in folders:
                if (f / "sweep_currents.txt").is_file():
                    i0.append(read_sweep(f / "sweep_currents.txt")[0] * 1e9)
                    corner = next((c for c in vdd if f.name == c or f.name.startswith(c + "_")), None)
                    if corner is None:
                        fail(f"{f}: a run folder of no corner of the configuration")
                    per_v.append(i0[-1] / vdd[corner])
                log = f / "run.log"
                if log.is_file():
                    m = re.findall(r"^rout_fs_mohm = (\S+)\s*$", log.read_text(), re.M)
                    if m:
                        try:
                            rout.append(float(m[-1]))
                        except ValueError:
                            fail(f"{log}: unparsed rout_fs_mohm {m[-1]!r}")
            src = self.source(bench)
            letter = {"extraction": "X", "schematic": "S"}.get(src, "?")
            if i0:
                self.w(f"| zero-code current I(0), as ngspice computes it ({fmt(min(per_v))} to "
                       f"{fmt(max(per_v))} nA per volt of vdd): it includes the simulator's gmin "
                       f"conductances (1e-12 S across junctions) and is not a leakage figure of the devices "
                       f"| {rng} | "
                       f"{fmt(min(i0))} | {fmt(max(i0))} | nA | {len(i0)} (corners and mismatch runs) | "
                       f"{AFTER} | {letter}, `{bench}` sweep_currents.txt |")
            else:
                self.missing.append(f"{bench}: no sweep_currents.txt: no I(0)")
                self.w(f"| zero-code current I(0) | {rng} | | | nA | {NOT_IN_RUN} | | `{bench}` |")
            if rout:
                self.w(f"| output resistance at code 255 (10 mV step of the held output) | {rng} | "
                       f"{fmt(min(rout))} | {fmt(max(rout))} | MOhm | {len(rout)} | {AFTER} | "
                       f"{letter}, `{bench}` run.log |")
            else:
                self.w(f"| output resistance at code 255 | {rng} | | | MOhm | {NOT_IN_RUN} | | `{bench}` |")
        self.w("")

    def run_summary(self):
        self.w("## What this run lacks", "")
        for (bench, name), folders in self.lacking.items():
            self.missing.append(f"{bench}: no {name} in " + (f"any of its {len(folders)} run folders"
                                if len(folders) > 1 else "its run folder") + f" ({', '.join(folders)})")
        if self.missing:
            self.w(*[f"- {m}" for m in self.missing])
        else:
            self.w("Nothing: every row and every curve named above is in this run.")
        self.w("")

    def build(self):
        self.title()
        self.intro()
        self.pins()
        self.conditions_section()
        self.table()
        self.bench_figures()
        self.detector()
        self.power()
        self.procedure()
        self.supply_temp()
        self.reference()
        self.model()
        self.deck()
        made = self.curves()
        # a plot of an earlier generation that this run cannot make must not stay beside the text
        kept = {v[0].name for v in made.values()} | self.extra_plots
        for old in self.img.glob("ds_*.png"):
            if old.name not in kept:
                old.unlink()
        self.curve_section(made)
        self.area()
        self.pending()
        self.run_summary()
        self.provenance_section()
        return "\n".join(self.lines).rstrip("\n") + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.splitlines()[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", required=True, help="project root of the sign-off run (e.g. .)")
    ap.add_argument("-o", "--output", required=True, help="the Markdown file to write")
    ap.add_argument("--img", required=True, help="folder for the ds_*.png plots")
    ap.add_argument("--config", default=CONFIG, help=f"configuration, relative to the run's root ({CONFIG})")
    args = ap.parse_args(argv)
    args.argv = argv
    try:
        text = Sheet(args).build()
    except (DatasheetError, core.RctError) as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{PROG}: wrote {out} and the plots in {args.img}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
