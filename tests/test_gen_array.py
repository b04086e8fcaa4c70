"""The unit array's site map (scripts/gen_array.py): counts, moments and ring counts (review R3),
the binary elements spread with the unary elements' second moment per unit, and that its own
check() refuses a map that breaks them."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
import gen_array as ga  # noqa: E402


@pytest.fixture(scope="module")
def sites():
    return ga.site_map()


def test_counts(sites):
    assert len(sites) == ga.GRID_ROWS * ga.GRID_COLS == 8 * 54
    for element in ga.ELEMENTS:
        assert sum(e == element for e in sites.values()) == ga.SIZE[element]
    assert sum(e != "dummy" for e in sites.values()) == 287
    ring = [(r, c) for r in range(ga.GRID_ROWS) for c in range(ga.GRID_COLS)
            if r in (0, ga.GRID_ROWS - 1) or c in (0, ga.GRID_COLS - 1)]
    assert all(sites[rc] == "dummy" for rc in ring)


def test_first_moments(sites):
    m = ga.moments(sites)
    for element in ga.ELEMENTS:
        if ga.SIZE[element] >= 2:
            assert (m[element]["x"], m[element]["y"]) == (0, 0), element
    assert abs(m["b0"]["x"]) == 1 and abs(m["b0"]["y"]) == 1   # half a site off, both ways


@pytest.mark.parametrize("key", ["xx", "yy", "xy"])
def test_second_moments_equal(sites, key):
    m = ga.moments(sites)
    assert len({m[e][key] for e in ga.BIG}) == 1, {e: m[e][key] for e in ga.BIG}


def test_ring_counts(sites):
    m = ga.moments(sites)
    assert {m[e]["ring"] for e in ga.BIG} == {ga.RING_EACH}
    assert (m["b4"]["ring"], m["b3"]["ring"], m["b2"]["ring"]) == (8, 4, 0)
    ring_active = sum(ga.on_ring(r, c) for (r, c), e in sites.items()
                      if e != "dummy" and 0 < r < ga.GRID_ROWS - 1 and 0 < c < ga.GRID_COLS - 1)
    assert ring_active == 8 * ga.RING_EACH + 12   # 4 spare ring sites of 2 * 52 + 2 * 4


def quadrant(row, col):
    return (col > ga.QCOLS) + 2 * (row > ga.QROWS)


def test_binary_spread(sites):
    """b4, b3, b2: the same share of every quadrant, mirrored, with the unary elements' x^2 moment
    per unit exactly and y^2 within 3 half-sites^2 (13, 13, 9 against 12)."""
    m = ga.moments(sites)
    unary = m["u1"]
    assert unary["xx"] == 32 * 961 and unary["yy"] == 32 * 12
    for element, per_quadrant in (("b4", 4), ("b3", 2), ("b2", 1)):
        where = [rc for rc, e in sites.items() if e == element]
        for q in range(4):
            assert sum(quadrant(*rc) == q for rc in where) == per_quadrant, (element, q)
        for r, c in where:
            assert sites[(ga.GRID_ROWS - 1 - r, ga.GRID_COLS - 1 - c)] == element   # point mirror
        n = m[element]["n"]
        assert m[element]["xx"] * 32 == unary["xx"] * n, element
        assert m[element]["xy"] == 0, element
        assert abs(m[element]["yy"] / n - unary["yy"] / 32) <= 3, element
    assert m["b4"]["yy"] / 16 == m["b3"]["yy"] / 8 == 13 and m["b2"]["yy"] / 4 == 9


def test_b0_b1_at_centre(sites):
    centre = {(r, c) for r in (ga.QROWS, ga.QROWS + 1) for c in (ga.QCOLS, ga.QCOLS + 1)}
    for (r, c), e in sites.items():
        if e in ("b0", "b1"):
            assert (r, c) in centre, (e, r, c)
    assert sorted(sites[rc] for rc in centre) == ["b0", "b1", "b1", "dummy"]


def test_bowl_met(sites):
    """The 1 % bowl that the binary block at the centre failed (0.074 / 0.085 LSB) is inside
    0.05 LSB: computed at the drawn pitch (2.5 x 19.7 um) without the drawn geometry file."""
    ar = pytest.importorskip("array_report")
    geom = {"pitch": (2.5, 19.7), "grid": (ga.GRID_ROWS, ga.GRID_COLS), "diff_centre": (1.25, 9.47)}
    _, (inl, dnl, fs), _ = ar.gradient_figures(sites, geom)
    assert inl <= 0.05 and dnl <= 0.05, (inl, dnl)


def test_check_refuses_a_binary_swap(sites):
    """A b4 unit swapped with an inner r unit keeps every count but breaks their moments."""
    bad = dict(sites)
    a = next(rc for rc, e in sites.items() if e == "b4")
    b = next(rc for rc, e in sites.items() if e == "r" and not ga.on_ring(*rc))
    bad[a], bad[b] = bad[b], bad[a]
    with pytest.raises(AssertionError):
        ga.check(bad)


def test_check_refuses_a_swap(sites):
    """Swapping a ring site of u1 with an inner site of u2 breaks ring counts and moments."""
    bad = dict(sites)
    a = next(rc for rc, e in sites.items() if e == "u1" and ga.on_ring(*rc))
    b = next(rc for rc, e in sites.items() if e == "u2" and not ga.on_ring(*rc))
    bad[a], bad[b] = bad[b], bad[a]
    with pytest.raises(AssertionError):
        ga.check(bad)


def test_netlist_names_sites(sites):
    text = ga.netlist(sites)
    units = [l for l in text.splitlines() if l.startswith("X") and not l.startswith("Xdum ")]
    assert len(units) == 287
    for line in units:
        name, drain = line.split()[:2]
        net, site = name[1:].split("_r")
        row, col = int(site[:2]), int(site[3:])
        assert net == drain and ga.net(sites[(row, col)]) == net, line
        assert "w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58" in line
    assert "m=145" in text


def test_committed_netlist_is_generated(sites):
    assert (ROOT / "cells" / "jewdac_array.spice").read_text() == ga.netlist(sites)


def test_gradient_arithmetic(sites):
    """Uniform current changes move nothing; b0 1 % high gives |DNL| 0.01 LSB (at 1 -> 2:
    2 - 1.01 units against LSB_avg = 255.01 / 255)."""
    ar = pytest.importorskip("array_report")
    flat = {rc: 0.01 for rc, e in sites.items() if e != "dummy"}
    inl, dnl, fs = ar.linearity(sites, flat)
    assert inl < 1e-9 and dnl < 1e-9 and abs(fs) < 1e-9
    b0 = {rc: (0.01 if e == "b0" else 0.0) for rc, e in sites.items() if e != "dummy"}
    inl, dnl, fs = ar.linearity(sites, b0)
    assert dnl == pytest.approx(1 - 0.99 * 255 / 255.01, rel=1e-9)
    assert inl == pytest.approx(0.01 * (1 - 1 / 255) * 255 / 255.01, rel=1e-9)
