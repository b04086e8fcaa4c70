#!/usr/bin/env python3
"""Generate cells/jewdac_array.spice: the unit current-source array and its site map.

The array is 255 + 32 identical unit pfet_01v8 sources (W 1.5 um, L 18 um: area 27 um2, the
design notes' budget for sigma(I)/I of 1.5 % in the low range ("Unit array, bias generator and switch cell", section "Budgets"), review finding F5; the unit_mismatch
bench measured 1.26 % mean and 1.50 % worst of 20 runs at tt, and 1.48 % mean, 1.69 % worst at
ss_cold, over the budget there: doc/notes_array.md), each its own
instance so that each draws its own mismatch, with gates on vbp and sources and bulk on vdd.
Drains are grouped into the 12 elements b0..b4 (1, 2, 4, 8, 16 units), u1..u7 (32 units each)
and the reference element er (32 units, exact copies of the unit, review finding F6).

Site map (one source of truth for the netlist, layout/array.tcl and layout/array_report.py):
- active sites: ROWS x COLS = 6 x 52 = 312 inside a ring of dummy units, so the full grid is
  8 x 54; row 0 is the top of the drawn array, column 0 its left edge;
- the grid is cut into four quadrants about its centre; quadrant 0 (rows 1..3, columns 1..26)
  is the table Q0 below, mirrored in columns, in rows and in both, so every element's site set
  is symmetric about the centre: first moments and the xy moment are zero by construction;
- r (the reference) and u1..u7 take 8 sites of each quadrant, 3 of them on the outer active
  ring (the active sites next to the dummy ring: the outermost rows and columns of the active
  rectangle) and 5 inside, with equal sums of dx^2 and of dy^2 about the centre (review R3);
- b4, b3 and b2 take 4, 2 and 1 sites of each quadrant, spread like the unary elements: the
  same dx^2 per unit exactly (961 half-sites^2) and dy^2 as near as their counts allow (13, 13
  and 9 per unit against 12: four sites of rows with dy^2 25, 9, 1 sum to 4 mod 8, never 48).
  An element's share of a bowl (quadratic about the centre) is its second moment, so
  a binary element at the centre, where the bowl is smallest, comes out low against the unary
  ones; at the centre the 31 binary units gave 0.074 LSB INL, 0.085 DNL for a 1 % bowl. This
  departs from the first plan's "binary elements at the centre" (design notes "Unit array layout", section "Site map");
- the site at the centre's corner holds b1 in quadrants 0 and 3, b0 in quadrant 1 and a spare
  dummy in quadrant 2 (b0 is half a site off the centre in row and column): b1 and b0 are too
  few to share a quadrant pattern, and there they keep their xy moment near zero;
- 24 spare dummies fill the rest (6 a quadrant, where the search put them). They are needed:
  an 8 x 36 active area has 84 ring sites, which 8 elements cannot share equally; 6 x 52 has
  112, of which b4 and b3 take 12 and the spares 4, leaving 96, 12 an element.

Q0 was found once by two small integer programs (`python3 scripts/gen_array.py --search` runs
them again and prints the same table; it needs scipy, about 10 s) and is kept here as a table,
so the map never depends on a solver's version. check() asserts counts, centroids, equal second
moments and ring counts of r and u1..u7, and the binary elements' per-unit second moments.

    python3 scripts/gen_array.py            rewrite cells/jewdac_array.spice
    python3 scripts/gen_array.py --sites    print 'GRID_ROWS GRID_COLS', then 'row col element'
"""
import sys
from pathlib import Path

import numpy as np

ROWS, COLS = 6, 52                 # active sites (units and spare dummies)
GRID_ROWS, GRID_COLS = ROWS + 2, COLS + 2
QROWS, QCOLS = ROWS // 2, COLS // 2
UNIT = "w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58"   # as drawn: S/D 0.29 long, ad=0.29*W, pd=2*(W+0.29)
DEVICE = "sky130_fd_pr__pfet_01v8"
ELEMENTS = ["b0", "b1", "b2", "b3", "b4", "u1", "u2", "u3", "u4", "u5", "u6", "u7", "r"]
SIZE = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "r": 32,
        **{f"u{j}": 32 for j in range(1, 8)}}
BIG = ["r"] + [f"u{j}" for j in range(1, 8)]     # the 32-unit elements balanced against each other
RING_EACH = 12                                   # ring sites of each 32-unit element
# Quadrant 0, rows 1..3 (row 1 outermost), columns 1..26 (column 1 outermost).
# rr = reference, .. = spare dummy, c = the site at the centre's corner (CORNER below).
Q0 = """
u4 b4 u1 u4 u2 rr u5 rr u7 u1 b3 u5 u6 u2 u3 u2 u1 u4 u3 u3 u6 u7 b4 u5 .. rr
u6 rr u3 u7 u4 u3 u1 u2 u6 rr b2 u7 u6 u6 u7 u2 u7 u6 u4 .. u1 u5 u5 u7 .. ..
u7 u5 u2 u3 .. u5 u1 u6 b4 u5 b3 u1 u3 rr u2 rr u4 u4 u2 b4 u3 rr u4 u1 .. c
"""
CORNER = {0: "b1", 1: "b0", 2: "dummy", 3: "b1"}
# Rows 1, 2, 3 of quadrant 0 that each element takes (the search fixes them first; they set
# the dy^2 sums): six unary elements 3, 2, 3 and two (u6, u7, on the ring sites (2, 1) and
# (3, 1)) 2, 5, 1, all 96; b4 2, 0, 2 (52 against 48), b3 1, 0, 1 (26 against 24), b2 row 2.
ROW_COUNTS = {**{e: (3, 2, 3) for e in ("r", "u1", "u2", "u3", "u4", "u5")},
              "u6": (2, 5, 1), "u7": (2, 5, 1),
              "b4": (2, 0, 2), "b3": (1, 0, 1), "b2": (0, 1, 0), "dummy": (1, 3, 2)}
BINARY_SPREAD = {"b2": 1, "b3": 2, "b4": 4}      # sites a quadrant
CODE = {"..": "dummy", "rr": "r"}


def net(element):
    """Drain net of an element: eb0..eb4, eu1..eu7, er."""
    return "e" + element


def mirror(row, col, quadrant):
    """Site of quadrant 0 (rows 1..3, cols 1..26) mapped into quadrant 0..3."""
    if quadrant & 1:
        col = GRID_COLS - 1 - col
    if quadrant & 2:
        row = GRID_ROWS - 1 - row
    return row, col


def quadrant0():
    """Q0 as {(row, col): element, 'dummy' or 'c'}."""
    lines = Q0.split("\n")[1:-1]
    assert len(lines) == QROWS, len(lines)
    table = {}
    for row, line in enumerate(lines, start=1):
        codes = line.split()
        assert len(codes) == QCOLS, (row, len(codes))
        for col, code in enumerate(codes, start=1):
            table[(row, col)] = CODE.get(code, code)
    return table


def site_map():
    """Return {(row, col): element or 'dummy'} for the whole GRID_ROWS x GRID_COLS grid."""
    sites = {}
    for (row, col), element in quadrant0().items():
        for q in range(4):
            sites[mirror(row, col, q)] = CORNER[q] if element == "c" else element
    for row in range(GRID_ROWS):
        for col in range(GRID_COLS):
            sites.setdefault((row, col), "dummy")
    check(sites)
    return sites


def doubled(row, col):
    """Offset of a site from the grid's centre in half sites (odd integers): (dx, dy)."""
    return 2 * col - (GRID_COLS - 1), 2 * row - (GRID_ROWS - 1)


def on_ring(row, col):
    """An active site next to the dummy ring: outermost row or column of the active area."""
    return row in (1, ROWS) or col in (1, COLS)


def moments(sites):
    """Per element: units, sums of dx, dy, dx^2, dy^2, dx*dy (half sites) and ring units."""
    out = {}
    for element in ELEMENTS:
        where = [rc for rc, e in sites.items() if e == element]
        d = np.array([doubled(r, c) for r, c in where], dtype=np.int64).reshape(-1, 2)
        out[element] = {
            "n": len(where),
            "x": int(d[:, 0].sum()), "y": int(d[:, 1].sum()),
            "xx": int((d[:, 0] ** 2).sum()), "yy": int((d[:, 1] ** 2).sum()),
            "xy": int((d[:, 0] * d[:, 1]).sum()),
            "ring": sum(on_ring(r, c) for r, c in where),
        }
    return out


def check(sites):
    """Counts; centroids on the centre; equal second moments and ring counts of r, u1..u7;
    b2..b4 with the unary elements' second moments per unit; b0, b1 at the centre's corner."""
    assert len(sites) == GRID_ROWS * GRID_COLS
    assert sum(SIZE.values()) == 287
    for (row, col), element in sites.items():
        if row in (0, GRID_ROWS - 1) or col in (0, GRID_COLS - 1):
            assert element == "dummy", ("dummy ring", row, col, element)
    m = moments(sites)
    for element in ELEMENTS:
        assert m[element]["n"] == SIZE[element], (element, m[element]["n"])
        if SIZE[element] >= 2:
            assert m[element]["x"] == 0 and m[element]["y"] == 0, (element, "centroid", m[element])
        else:   # b0: half a site off in row and column
            assert abs(m[element]["x"]) <= 1 and abs(m[element]["y"]) <= 1, (element, m[element])
    for key in ("xx", "yy", "xy"):
        values = {e: m[e][key] for e in BIG}
        assert len(set(values.values())) == 1, ("second moment " + key, values)
    rings = {e: m[e]["ring"] for e in BIG}
    assert set(rings.values()) == {RING_EACH}, ("ring counts", rings)
    unary = m[BIG[0]]
    for element, per_quadrant in BINARY_SPREAD.items():   # b2..b4 spread like the unary ones
        n = m[element]["n"]
        assert n == 4 * per_quadrant
        assert 32 * m[element]["xx"] == n * unary["xx"], (element, "x^2 per unit", m[element])
        # dy^2 per unit within 3 of the unary elements' 12 (row sums cannot hit it: Q0's note)
        assert abs(32 * m[element]["yy"] - n * unary["yy"]) <= 3 * 32 * n, (element, "y^2", m[element])
    for element in ("b0", "b1"):   # at the centre's corner sites
        for (row, col), e in sites.items():
            if e == element:
                assert row in (QROWS, QROWS + 1) and col in (QCOLS, QCOLS + 1), (e, row, col)
    units = sum(1 for e in sites.values() if e != "dummy")
    assert units == 287, units


def _deal(sites, names, rows, extra, upper, extra_vars=0, cost=None):
    """0/1 program: each site of `sites` to one of `names`, names[i] taking rows[names[i]] sites
    in quadrant rows 1..3; `extra` adds rows (coefficients over sites x names, then over the
    extra variables) as (coefficients, low, high). Returns {site: name} and the extra values."""
    from scipy.optimize import Bounds, LinearConstraint, milp
    n, ne = len(sites), len(names)
    nv = n * ne + extra_vars
    a, lo, hi = [], [], []
    for s in range(n):
        v = np.zeros(nv)
        v[s * ne:(s + 1) * ne] = 1
        a.append(v), lo.append(1 if upper is None else 0), hi.append(1)
    for e, element in enumerate(names):
        for r in range(1, QROWS + 1):
            v = np.zeros(nv)
            v[e:n * ne:ne] = [row == r for row, _ in sites]
            a.append(v), lo.append(rows[element][r - 1]), hi.append(rows[element][r - 1])
    for v, low, high in extra:
        a.append(v), lo.append(low), hi.append(high)
    ub = np.full(nv, np.inf)
    ub[:n * ne] = 1 if upper is None else np.repeat(upper, ne)
    res = milp(np.zeros(nv) if cost is None else cost, integrality=np.ones(nv),
               constraints=LinearConstraint(np.array(a), lo, hi), bounds=Bounds(np.zeros(nv), ub))
    assert res.x is not None, res.message
    pick = res.x[:n * ne].reshape(n, ne).round().astype(int)
    return ({sites[s]: names[pick[s].argmax()] for s in range(n) if pick[s].sum()},
            res.x[n * ne:].round().astype(int))


def search_quadrant():
    """Deal quadrant 0 again (scipy.optimize.milp, two programs); returns Q0's text. Row counts
    are fixed first (ROW_COUNTS), which fixes every dy^2 sum, and the ring sites (2, 1) and (3, 1)
    go to u6 and u7. (A) b4, b3, b2 and the spares: the dx^2 that the spares and binary sites
    leave sets the unary sum XU (8 XU = rest; XU = 8 K, as eight odd squares sum to 0 mod 8),
    and b4, b3, b2 must sum to XU/2, XU/4, XU/8 = 4 K, 2 K, K. (B) r, u1..u7 on the other 64 sites: dx^2
    sums all XU, 3 ring sites each. Used once to write Q0, kept so the table can be re-derived."""
    sites = [(r, c) for r in range(1, QROWS + 1) for c in range(1, QCOLS + 1) if (r, c) != (QROWS, QCOLS)]
    dx2 = np.array([doubled(r, c)[0] ** 2 for r, c in sites])
    ring_free = [(2, 1), (3, 1)]
    # (A) variables: sites x (b4, b3, b2, dummy), then K
    names = ["b4", "b3", "b2", "dummy"]
    n, ne = len(sites), len(names)
    extra = []
    v = np.append(np.repeat(dx2, ne), 64)            # sum of placed dx^2 + 64 K = all dx^2
    extra.append((v, dx2.sum(), dx2.sum()))
    for e, element in enumerate(names[:3]):          # per_unit(element) = XU/8 = K
        v = np.zeros(n * ne + 1)
        v[e:n * ne:ne] = dx2
        v[-1] = -BINARY_SPREAD[element]
        extra.append((v, 0, 0))
    upper = np.array([0 if s in ring_free else 1 for s in sites])
    placed, (k,) = _deal(sites, names, ROW_COUNTS, extra, upper, extra_vars=1)
    # (B) r, u1..u7 on the rest
    rest = [s for s in sites if s not in placed]
    names = BIG
    n, ne = len(rest), len(names)
    extra = []
    for e in range(ne):
        for coeff, total in (([doubled(r, c)[0] ** 2 for r, c in rest], 8 * k),
                             ([on_ring(r, c) for r, c in rest], RING_EACH // 4)):
            v = np.zeros(n * ne)
            v[e::ne] = coeff
            extra.append((v, total, total))
    for site, element in zip(ring_free, ("u6", "u7")):
        v = np.zeros(n * ne)
        v[rest.index(site) * ne + names.index(element)] = 1
        extra.append((v, 1, 1))
    dealt, _ = _deal(rest, names, ROW_COUNTS, extra, None)
    code = {"r": "rr", "dummy": ".."}
    deal = {**placed, **dealt, (QROWS, QCOLS): "c"}
    return "\n" + "\n".join(" ".join(code.get(deal[(r, c)], deal[(r, c)]) for c in range(1, QCOLS + 1))
                             for r in range(1, QROWS + 1)) + "\n"


def name(row, col, element):
    tag = "dum" if element == "dummy" else net(element)
    return f"X{tag}_r{row:02d}c{col:02d}"


def netlist(sites):
    short = {"dummy": "..", "r": "rr"}
    art = []
    for row in range(GRID_ROWS):
        art.append("*   " + " ".join(short.get(sites[(row, col)], sites[(row, col)])
                                     for col in range(GRID_COLS)))
    ports = "vdd vbp er eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7"
    out = [
        "* jewdac_array: GENERATED by scripts/gen_array.py; edit the generator, not this file.",
        "* Unit current-source array: 255 + 32 identical pfet_01v8 units, each its own instance",
        "* (each draws its own mismatch; m= copies would share one draw). Unit W 1.5 / L 18,",
        "* W/L 1/12, area 27 um2: sigma Vth 1.13 mV (review finding F5). Gates on vbp, sources",
        "* and bulk on vdd. ad/as/pd/ps are those of the drawn unit (layout/array.tcl).",
        "* Drains: eb0..eb4 = 1, 2, 4, 8, 16 units; eu1..eu7 = 32 units each; er = 32 reference",
        "* units, exact copies of the unit inside the common centroid (review finding F6).",
        "* Dummies (gate, drain, source on vdd): the ring around the active sites and 25 spare",
        "* sites inside it. Common centroid: r and u1..u7 have equal first and second moments",
        "* and 12 units each on the outer active ring (review finding R3; asserted); b2..b4 are",
        "* spread over the quadrants with the same second moment per unit, b0 and b1 at the centre.",
        f"* Instance names are X<net>_r<row>c<col>: the site in the {GRID_ROWS} x {GRID_COLS} grid"
        " of the layout.",
        "* Site map (row 0 at the top; rr = reference, .. = dummy):",
        *art,
        f".subckt jewdac_array {ports}",
    ]
    for element in ELEMENTS:
        group = sorted(rc for rc, e in sites.items() if e == element)
        out.append(f"* element {net(element)}, units: {len(group)}")
        for row, col in group:
            out.append(f"{name(row, col, element)} {net(element)} vbp vdd vdd {DEVICE} {UNIT}")
    dummies = sorted(rc for rc, e in sites.items() if e == "dummy")
    out += [
        f"* dummies: {len(dummies)} sites ('..' in the map), every terminal on vdd. They carry no",
        "* current and touch no other node, so one instance with m= stands for all of them: each",
        "* separate instance would only add its model set-up and its Newton load to every run.",
        f"Xdum vdd vdd vdd vdd {DEVICE} {UNIT} m={len(dummies)}",
    ]
    out.append(".ends jewdac_array")
    return "\n".join(out) + "\n"


def main(argv):
    if "--sites" in argv:
        print(GRID_ROWS, GRID_COLS)
        for (row, col), element in sorted(site_map().items()):
            print(row, col, element)
        return
    if "--search" in argv:
        print(search_quadrant(), end="")
        return
    root = Path(__file__).resolve().parent.parent
    args = [a for a in argv[1:] if not a.startswith("--")]
    target = Path(args[0]) if args else root / "cells" / "jewdac_array.spice"
    target.write_text(netlist(site_map()))
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
