"""Netlist hygiene of the hand-written and generated cells: within each subcircuit every instance name
is used once. ngspice does not refuse a repeated name; it keeps one of the two devices, silently
(design failure notes, entry 48)."""
from pathlib import Path
import re

import pytest

CELLS = sorted((Path(__file__).resolve().parent.parent / "cells").glob("jewdac*.spice"))


def subckt_instances(text):
    """{subckt name: [instance names]} of a netlist (continuation lines joined)."""
    out, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            name = line.split()[1]
            out[name] = []
        elif word == ".ends":
            name = None
        elif name and word and word[0] in "xmrcvibd":
            out[name].append(word)
    return out


@pytest.mark.parametrize("cell", CELLS, ids=[c.name for c in CELLS])
def test_instance_names_are_unique(cell):
    for sub, names in subckt_instances(cell.read_text()).items():
        dup = sorted({n for n in names if names.count(n) > 1})
        assert not dup, f"{cell.name}: subcircuit {sub} repeats {dup}"


def test_a_repeated_name_is_found():
    text = ".subckt a x y\nXR1 x y vss r w=1 l=1\nxr1 y x vss r w=1 l=1\n.ends a\n"
    assert subckt_instances(text) == {"a": ["xr1", "xr1"]}
