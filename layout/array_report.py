#!/usr/bin/env python3
"""What the drawn unit array does to the DAC's static linearity: computed, not simulated.

Reads the site map (scripts/gen_array.py) and what layout/array.tcl drew (build/layout/
jewdac_array.geom: pitches, the vdd bars, via stacks, metal-4 straps and ring) and prints

- the area of the drawn cell (its bounding box);
- the vdd drop at full scale (design review F10): a resistor network of the drawn vdd metal:
  metal-1, metal-2 and metal-4 bars along every channel, one node a site, joined at every site
  by the via stack (cut counts from the kit's Magic cut rules), metal-4 straps between the
  channels, every bar end and strap end on the metal-4 ring, which is the ideal supply (the
  ring is fed on all four sides). Each unit draws its LSB from its channel's metal-1 node.
  The path from that node down to the unit's diffusion (li, contacts) is the same for every
  unit and shifts all alike, so it is left out. Both ranges;
- the largest INL and DNL (LSB, endpoint INL and DNL with LSB_avg as the specification defines
  them, all 256 codes) that these would cause, each alone:
    a linear gradient of 1 % of unit current per mm, in the worst direction (1 degree steps);
    a bowl, 0 at the centre and 1 % at the corner of the active area, quadratic in radius;
    an edge step: the units on the outer active ring (next to the dummies) 1 % off;
    the vdd drop, turned into current by the unit's gm/Id (GM_ID below);
  and the full-scale error (LSB) that each causes through the reference element, which sets
  the LSB: the V-to-I holds the sum of the 32 reference units' currents at iref.
Element currents are the sums of their units' currents (1 + g at the unit's site).

    python3 layout/array_report.py [build/layout/jewdac_array.geom]
"""
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_array  # noqa: E402

# Sheet resistances (ohm/square) and contact resistances (ohm/cut): the kit's Magic extraction
# rules (sky130A.tech, "resist" and "contact"); cut sizes: its cifoutput squares-grid rules.
RS = {"m1": 0.125, "m2": 0.125, "m4": 0.047}
VIA = {"via1": (4.5, 0.055, 0.15, 0.17), "via2": (3.41, 0.04, 0.2, 0.2),
       "via3": (3.41, 0.06, 0.2, 0.2)}   # ohm/cut, border, cut size, cut spacing (um)
FS = {"lo": 16e-6, "hi": 64e-6}          # full scale, A
GM_ID = 15.0                             # 1/V: the top of the low range's 12..15 (F5); the high
                                         # range's is lower, so this over-states its share
GRADIENT = 0.01                          # 1 % a mm, and 1 % at the corner for the bowl


def read_geom(path):
    geom = {"bar": [], "strap": []}
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        key, *vals = line.split()
        vals = [float(v) for v in vals]
        if key in ("bar", "strap"):
            geom[key].append(vals)
        else:
            geom[key] = vals
    return geom


def cuts(box_w, box_h, border, size, spacing):
    """Cuts that Magic's squares-grid rule puts in a contact box."""
    n = lambda d: max(1, int((d - 2 * border + spacing) // (size + spacing) + 1e-9))
    return n(box_w) * n(box_h)


def site_xy(geom, rows, cols):
    """Centres (um) of the units' diffusions; row 0 is at the top."""
    px, py = geom["pitch"]
    nrows = int(geom["grid"][0])
    dx, dy = geom["diff_centre"]
    return cols * px + dx, (nrows - 1 - rows) * py + dy


def vdd_drop(geom, sites, i_unit):
    """Drop (V, positive) below the ring at every unit's channel node: {(row, col): drop}."""
    px, py = geom["pitch"]
    nrows, ncols = (int(v) for v in geom["grid"])
    ring_x1, ring_y1, ring_x2, ring_y2, _ = geom["ring"]
    sx1, sx2, sy1, sy2 = geom["stack"]
    bars = {int(b[0]): b[1:] for b in geom["bar"]}
    nch = nrows + 1
    layers = ["m1", "m2", "m4"]
    idx = lambda ch, c, l: (ch * ncols + c) * 3 + l
    n = nch * ncols * 3
    ground = n                      # the ring
    rows_, cols_, vals = [], [], []

    def conductance(a, b, r):
        g = 1.0 / r
        for p, q in ((a, b), (b, a)):
            rows_.append(p), cols_.append(q), vals.append(-g)
        rows_.append(a), cols_.append(a), vals.append(g)
        rows_.append(b), cols_.append(b), vals.append(g)

    w, h = sx2 - sx1, sy2 - sy1
    r_stack = [VIA["via1"][0] / cuts(w, h, *VIA["via1"][1:]),
               VIA["via2"][0] / cuts(w, h, *VIA["via2"][1:])
               + VIA["via3"][0] / cuts(w, h, *VIA["via3"][1:])]
    x_node = np.arange(ncols) * px + (sx1 + sx2) / 2
    for ch in range(nch):
        y1, y2, _, _ = bars[ch]
        height = y2 - y1
        for li, layer in enumerate(layers):
            for c in range(ncols - 1):
                conductance(idx(ch, c, li), idx(ch, c + 1, li), RS[layer] * px / height)
        # metal 4 runs on to the ring at both ends
        conductance(idx(ch, 0, 2), ground, RS["m4"] * (x_node[0] - ring_x1) / height)
        conductance(idx(ch, ncols - 1, 2), ground, RS["m4"] * (ring_x2 - x_node[-1]) / height)
        for c in range(ncols):
            conductance(idx(ch, c, 0), idx(ch, c, 1), r_stack[0])
            conductance(idx(ch, c, 1), idx(ch, c, 2), r_stack[1])
    bar_y = [(bars[ch][0] + bars[ch][1]) / 2 for ch in range(nch)]   # top channel first
    for sx, sw in geom["strap"]:
        c = int(round((sx - (sx1 + sx2) / 2) / px))
        assert abs(x_node[c] - sx) < 1e-6, ("strap off a stack column", sx)
        for ch in range(nch - 1):
            conductance(idx(ch, c, 2), idx(ch + 1, c, 2), RS["m4"] * (bar_y[ch] - bar_y[ch + 1]) / sw)
        conductance(idx(0, c, 2), ground, RS["m4"] * (ring_y2 - bar_y[0]) / sw)
        conductance(idx(nch - 1, c, 2), ground, RS["m4"] * (bar_y[-1] - ring_y1) / sw)
    g = coo_matrix((vals, (rows_, cols_)), shape=(n + 1, n + 1)).tocsr()[:n, :n]
    current = np.zeros(n)
    for (r, c), e in sites.items():
        if e != "dummy":
            current[idx(r, c, 0)] += i_unit      # unit in row r sits below channel r
    v = spsolve(g.tocsc(), current)             # drop, as a positive voltage
    return {(r, c): v[idx(r, c, 0)] for (r, c), e in sites.items() if e != "dummy"}


def linearity(sites, gain):
    """Worst |INL| and |DNL| (LSB) and the full-scale error (LSB) for per-unit current factors
    1 + gain[(row, col)]; the reference element scales all units so its sum stays 32."""
    weight = {e: 0.0 for e in gen_array.ELEMENTS}
    for rc, e in sites.items():
        if e != "dummy":
            weight[e] += 1.0 + gain[rc]
    scale = 32.0 / weight["r"]
    codes = np.arange(256)
    current = np.zeros(256)
    for k in range(5):
        current += ((codes >> k) & 1) * weight[f"b{k}"]
    for j in range(1, 8):
        current += ((codes >> 5) >= j) * weight[f"u{j}"]
    current *= scale
    lsb = (current[255] - current[0]) / 255
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - codes
    return np.abs(inl).max(), np.abs(dnl).max(), current[255] - 255


def gradient_figures(sites, geom):
    """INL, DNL, FS error for the worst linear gradient and for the bowl."""
    keys = [rc for rc, e in sites.items() if e != "dummy"]
    rows = np.array([r for r, _ in keys])
    cols = np.array([c for _, c in keys])
    x, y = site_xy(geom, rows, cols)
    nrows, ncols = (int(v) for v in geom["grid"])
    gx, gy = site_xy(geom, np.array([0, nrows - 1]), np.array([0, ncols - 1]))
    xc, yc = gx.mean(), gy.mean()
    xmm, ymm = (x - xc) / 1000, (y - yc) / 1000
    worst = (0.0, 0.0, 0.0, 0)
    for deg in range(180):
        t = np.radians(deg)
        g = GRADIENT * (xmm * np.cos(t) + ymm * np.sin(t))
        inl, dnl, fs = linearity(sites, dict(zip(keys, g)))
        if max(inl, dnl) > max(worst[0], worst[1]):
            worst = (inl, dnl, fs, deg)
    px, py = geom["pitch"]
    corner = np.hypot((ncols - 2) * px / 2, (nrows - 2) * py / 2) / 1000   # active area's corner
    bowl = GRADIENT * (xmm ** 2 + ymm ** 2) / corner ** 2
    return worst, linearity(sites, dict(zip(keys, bowl))), corner


def main(argv):
    geom_path = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/jewdac_array.geom"
    geom = read_geom(geom_path)
    sites = gen_array.site_map()
    px, py = geom["pitch"]
    x1, y1, x2, y2 = geom["bbox"]
    print(f"jewdac_array, drawn by layout/array.tcl ({geom_path}); figures"
          " computed from the drawn metal and the site map, not simulated")
    print(f"site_pitch_um = {px} x {py}")
    print(f"size_um = {x2 - x1:.1f} x {y2 - y1:.1f}")
    print(f"area_um2 = {(x2 - x1) * (y2 - y1):.0f}")
    drops = {}
    for rng in ("lo", "hi"):
        d = vdd_drop(geom, sites, FS[rng] / 255)
        drops[rng] = d
        v = np.array(list(d.values()))
        print(f"vdd_drop_{rng}_mv = {1e3 * v.max():.5f}   (largest, full scale {FS[rng] * 1e6:.0f} uA;"
              f" spread across units {1e3 * (v.max() - v.min()):.5f} mV)")
    (inl, dnl, fs, deg), (binl, bdnl, bfs), corner = gradient_figures(sites, geom)
    print(f"linear_1pct_per_mm: inl_lsb = {inl:.4f}, dnl_lsb = {dnl:.4f}, fs_err_lsb = {fs:+.4f}"
          f"   (worst direction {deg} deg from the x axis)")
    print(f"bowl_1pct_at_corner: inl_lsb = {binl:.4f}, dnl_lsb = {bdnl:.4f}, fs_err_lsb = {bfs:+.4f}"
          f"   (corner of the active area {1e3 * corner:.1f} um from the centre)")
    edge = {rc: GRADIENT * gen_array.on_ring(*rc) for rc, e in sites.items() if e != "dummy"}
    einl, ednl, efs = linearity(sites, edge)
    print(f"edge_1pct_on_ring: inl_lsb = {einl:.4f}, dnl_lsb = {ednl:.4f}, fs_err_lsb = {efs:+.4f}"
          f"   (units on the outer active ring)")
    for rng in ("lo", "hi"):
        gain = {rc: -GM_ID * v for rc, v in drops[rng].items()}
        dinl, ddnl, dfs = linearity(sites, gain)
        print(f"vdd_drop_{rng}: inl_lsb = {dinl:.6f}, dnl_lsb = {ddnl:.6f}, fs_err_lsb = {dfs:+.6f}"
              f"   (gm/Id {GM_ID:.0f} /V assumed)")
    worst = max(v for d in drops.values() for v in d.values())
    ok = worst <= 0.1e-3
    print(f"F10 (drop <= 0.1 mV): {'met' if ok else 'NOT MET'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
