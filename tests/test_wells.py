"""The well diodes of the bench fixture (scripts/gen_wells.py, benches/wells.inc; design review V4, L4):
benches/wells.inc holds one diode for each PMOS well net not on vdd that the cells have, with the area
and perimeter the generator computes, so a new well off vdd, or a well moved, fails here until the file
is written again; the fixture includes it and the sign-off configuration loads the diode's model."""
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_wells as gw  # noqa: E402

RULES = {"extension": (0.29, ""), "enclosure": (0.18, ""), "well_width": (0.84, "")}


def test_include_lists_the_wells_of_the_cells():
    wells, substrate = gw.find_wells()
    want = {w["node"]: (round(w["area"], 3), round(w["perimeter"], 3)) for w in wells}
    have = gw.parse_include(gw.OUT.read_text())
    assert set(have) == set(want), "benches/wells.inc is stale: python3 scripts/gen_wells.py"
    for node, (area, perimeter) in want.items():
        assert have[node] == pytest.approx((area, perimeter), abs=1e-6), node


def test_include_anodes_on_the_substrate():
    _, substrate = gw.find_wells()
    for line in gw.logical_lines(gw.OUT.read_text()):
        words, _ = gw.split_card(line)
        if words[0].lower().startswith("d"):
            assert words[1] == substrate == "0", line


def test_fixture_includes_the_wells_once():
    lines = [line for line in gw.FIXTURE.read_text().splitlines()
             if line.split()[:2] == [".include", "$ROOT/benches/wells.inc"]]
    assert len(lines) == 1


def test_signoff_loads_the_diode_model():
    """The sign-off drops a deck's own include of a kit file, so the model comes from [spice]."""
    config = tomllib.loads((ROOT / "signoff" / "jewdac.toml").read_text())
    assert gw.MODEL_FILE in config.get("spice", {}).get("include", [])


def test_estimate_of_one_finger():
    # W 1, L 1: diffusion 1 + 2 x 0.29 along, 1 across; 0.18 of well around it
    area, perimeter = gw.well_estimate(1.0, 1.0, 1, RULES)
    assert area == pytest.approx(1.94 * 1.36)
    assert perimeter == pytest.approx(2 * (1.94 + 1.36))


def test_estimate_keeps_the_least_well_width():
    area, _ = gw.well_estimate(0.42, 1.0, 1, RULES)
    assert area == pytest.approx(1.94 * 0.84)


def small_design(tmp_path, cascode_body, clamp_body="vdd"):
    """A top cell over a cell with a cascode (well on `cascode_body`) and a clamp in a nested cell."""
    (tmp_path / "top.spice").write_text(
        ".subckt jewdac vdd vss a\n"
        "xleg1 vdd vss a jewdac_leg n=2\n"
        "xleg2 vdd vss b jewdac_leg\n"
        ".ends jewdac\n")
    (tmp_path / "leg.spice").write_text(
        "* leg\n"
        ".subckt jewdac_leg vdd vss src n=1\n"
        f"XMC x g src {cascode_body} sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29\n"
        "+ pd=2.58 ps=2.58 m={n}  $ per-unit finger\n"
        "xclamp vdd x jewdac_clamp\n"
        ".ends jewdac_leg\n"
        ".subckt jewdac_clamp vdd x\n"
        f"XMK x x y {clamp_body} sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4\n"
        ".ends jewdac_clamp\n")
    return gw.read_cells(tmp_path)


def nodes_of(cells):
    wells, _ = gw.find_wells(cells, ["vdd", "0", "pin"], RULES)
    return {w["node"]: w for w in wells}


def test_a_well_on_its_source_is_found_by_its_fixture_name(tmp_path):
    wells = nodes_of(small_design(tmp_path, "src"))
    assert set(wells) == {"pin", "xdut.b"}      # a port of the top cell takes the fixture's node
    two = gw.well_estimate(1.0, 1.0, 2, RULES)
    assert (wells["pin"]["area"], wells["pin"]["perimeter"]) == pytest.approx(two)


def test_a_well_moved_to_vdd_is_gone(tmp_path):
    assert nodes_of(small_design(tmp_path, "vdd")) == {}


def test_an_inner_net_is_named_by_its_path(tmp_path):
    wells = nodes_of(small_design(tmp_path, "vdd", clamp_body="y"))
    assert set(wells) == {"xdut.xleg1.xclamp.y", "xdut.xleg2.xclamp.y"}


def test_an_unknown_cell_stops_the_generator(tmp_path):
    cells = small_design(tmp_path, "src")
    del cells["jewdac_clamp"]
    with pytest.raises(SystemExit):
        nodes_of(cells)
