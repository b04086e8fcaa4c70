#!/usr/bin/env python3
"""Device voltages of the element path during a power sequence (design review V3, V4).

The post script of the power-up, wake-up and brown-out benches. Their runs write the element path's
node voltages against time (ngspice wrdata, one scale, vector names on the first line) to devices_* files
in the run's folder; this reads every such file and prints two figures:
  dev_v   the largest |VGS|, |VGD| or |VDS| of any device below, at any time (limit 1.98 V: the kit's
          1.8 V devices carry no safe-operating-area parameters, so ngspice never warns)
  fwd_v   the largest forward bias of a junction: a p+ diffusion above its n-well, an n+ diffusion below
          the substrate, or an n-well below the substrate (the wells' diodes of benches/wells.inc)
Each device is (name, drain, gate, source, body) in the fixture's net names; 0 is ground, dump is held
at 0 V by the fixture. A missing file, a missing node or an unreadable line fails the run (exit 1).
"""
import os
import sys
from pathlib import Path

import numpy as np

ELEMENT_NETS = ["eb0", "eb1", "eb2", "eb3", "eb4", "eu1", "eu2", "eu3", "eu4", "eu5", "eu6", "eu7"]

# (device, drain, gate, source, body, kind): the element path of u1 and b0, the reference, the replica
DEVICES = [
    ("u1 unit", "xdut.eu1", "xdut.vbp", "vdd", "vdd", "p"),
    ("b0 unit", "xdut.eb0", "xdut.vbp", "vdd", "vdd", "p"),
    ("reference unit", "xdut.er", "xdut.vbp", "vdd", "vdd", "p"),
    ("u1 cascode", "xdut.xsw_u1.x", "xdut.vbc", "xdut.eu1", "xdut.eu1", "p"),
    ("b0 cascode", "xdut.xsw_b0.x", "xdut.vbc", "xdut.eb0", "xdut.eb0", "p"),
    ("u1 out switch", "out", "xdut.sw_u1", "xdut.xsw_u1.x", "vdd", "p"),
    ("u1 dump switch", "dump", "xdut.swb_u1", "xdut.xsw_u1.x", "vdd", "p"),
    ("b0 out switch", "out", "xdut.sw_b0", "xdut.xsw_b0.x", "vdd", "p"),
    ("b0 dump switch", "dump", "xdut.swb_b0", "xdut.xsw_b0.x", "vdd", "p"),
    ("u1 x clamp", "xdut.xsw_u1.x", "xdut.hold", "dump", "0", "n"),
    ("b0 x clamp", "xdut.xsw_b0.x", "xdut.hold", "dump", "0", "n"),
    ("reference cascode", "xdut.vbp", "xdut.vbc", "xdut.er", "xdut.er", "p"),
    ("replica unit", "xdut.xbias.ye", "xdut.vbp", "vdd", "vdd", "p"),
    ("replica cascode", "xdut.xbias.yx", "xdut.vbc", "xdut.xbias.ye", "xdut.xbias.ye", "p"),
    ("replica switch", "xdut.xbias.rc", "0", "xdut.xbias.yx", "vdd", "p"),
]
# n-wells on nets other than vdd (their diodes to the substrate)
WELLS = ["xdut.er", "xdut.xbias.ye"] + [f"xdut.{n}" for n in ELEMENT_NETS]


def read(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    if not rows or any(len(r) != len(names) for r in rows):
        raise ValueError(f"{path.name}: unreadable (header of {len(names)} names)")
    data = np.array(rows, dtype=float)
    table = {n.lower(): data[:, i] for i, n in enumerate(names)}
    return table


def node(table, name, path):
    if name == "0":
        return 0.0
    key = f"v({name})"
    if key not in table:
        raise ValueError(f"{path.name}: node {name} was not saved")
    return table[key]


def worst(paths):
    dev = (0.0, "none")
    fwd = (-9.0, "none")
    for path in paths:
        t = read(path)
        time = t.get("time")
        if time is None:
            raise ValueError(f"{path.name}: no time scale")

        def at(values, label):
            values = np.broadcast_to(values, time.shape)
            i = int(np.argmax(values))
            return float(values[i]), f"{label} at {time[i] * 1e6:.2f} us ({path.name})"

        for name, d, g, s, b, kind in DEVICES:
            vd, vg, vs, vb = (node(t, n, path) for n in (d, g, s, b))
            for label, v in (("VGS", vg - vs), ("VGD", vg - vd), ("VDS", vd - vs)):
                cand = at(np.abs(v), f"{name} |{label}|")
                dev = max(dev, cand)
            sign = 1.0 if kind == "p" else -1.0
            for label, v in (("drain", vd), ("source", vs)):
                cand = at(sign * (v - vb), f"{name} {label} junction")
                fwd = max(fwd, cand)
        for w in WELLS:
            cand = at(-node(t, w, path), f"n-well on {w} to substrate")
            fwd = max(fwd, cand)
    return dev, fwd


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = sorted(folder.glob("devices_*"))
    if not paths:
        print(f"device_voltages: no devices_* file in {folder}")
        return 1
    try:
        (dev, dev_at), (fwd, fwd_at) = worst(paths)
    except (ValueError, OSError) as err:
        print(f"device_voltages: {err}")
        return 1
    print(f"device voltages: largest {dev:.4f} V, {dev_at}")
    print(f"junctions: largest forward bias {fwd:.4f} V, {fwd_at}")
    print(f"dev_v = {dev:.6g}")
    print(f"fwd_v = {fwd:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
