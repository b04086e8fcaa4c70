#!/usr/bin/env python3
"""Generate benches/wells.inc: the n-well to substrate diodes of the PMOS wells that are not on vdd.

A PMOS whose n-well is tied to a node other than vdd (a cascode's well on its source) has a diode
from the p-substrate (vss) to that well. No schematic has it and a capacitance-only extraction has
no diode, so without it a simulation lets the well go below ground where silicon would inject into
the substrate (design review V4). The kit's model is sky130_fd_pr__model__parasitic__diode_ps2nw; Magic
extracts no such device and the sign-off's LVS knows only pw2nd and pd2nw, so the diodes live in the
bench fixture (benches/fixture.inc includes the file written here), attached by hierarchical name to
the well nets of the DAC instance xdut, never in a cell (design review L4).

The script reads every subcircuit of cells/*.spice, walks the instance hierarchy from the top cell
jewdac, and finds every PMOS whose body does not reach jewdac's vdd. Each such well net gets one
diode, named as the fixture sees the net (xdut.NET, xdut.xINST.NET), with area and perimeter summed
over the PMOS on that net. No block with such a well is drawn yet, so each device's well is an
estimate (well_estimate): its fingers in one row sharing source and drain diffusion, the diffusion
extension past the gate from Magic's device generator (sky130A.tcl), the n-well's enclosure of p+
diffusion and its least width from Magic's sky130A tech file. The tap and any guard ring are not
counted. The junction capacitance stays on, since no extraction carries it yet.

Once such a well is drawn, its capacitance-only extraction carries the well's area capacitance to
the substrate (Magic's sky130A.tech: 0.12 fF/um2; a 10 x 10 um well extracted to 12.0 fF), and the
diode would count it twice. Its capacitance must then be off, which the kit's model cannot do per
diode (its multipliers are global parameters): a drawn well needs a second, capacitance-free model
card, not only its drawn area, so this script takes no drawn areas yet.

    python3 scripts/gen_wells.py          rewrite benches/wells.inc
    python3 scripts/gen_wells.py --check  exit 1 when benches/wells.inc differs from what it would write
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
FIXTURE = ROOT / "benches" / "fixture.inc"
OUT = ROOT / "benches" / "wells.inc"

TOP = "jewdac"
DUT = "xdut"
MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"
# The model file, loaded by signoff/jewdac.toml's [spice] include.
MODEL_FILE = f"$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/{MODEL}.model.spice"
PMOS = re.compile(r"^sky130_fd_pr__(special_)?pfet", re.IGNORECASE)

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def pdk_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("gen_wells: PDK_ROOT is not set")
    return Path(pdk, "sky130A", "libs.tech", *parts)


def rules():
    """The layout numbers of the estimate, read from the kit, in um, each with its source."""
    tech = pdk_file("magic", "sky130A.tech").read_text()
    tcl = pdk_file("magic", "sky130A.tcl").read_text()
    enclosure = re.search(r"surround \*pdiff\S* allnwell (\d+) .*\n?\s*\"N-well overlap of "
                          r"P-Diffusion < %d \((diff/tap\.8)\)\"", tech)
    width = re.search(r"width allnwell (\d+) \"N-well width < %d \((nwell\.1)\)\"", tech)
    extension = re.search(r"dict set ruleset diff_extension\s+([\d.]+)", tcl)
    if not (enclosure and width and extension):
        raise SystemExit("gen_wells: a rule was not found in the kit's Magic files")
    # The DRC section's distances are in nm (nwell.1 is 0.84 um).
    return {
        "enclosure": (int(enclosure.group(1)) / 1000, "n-well enclosure of p+ diffusion (diff/tap.8, "
                      "sky130A.tech)"),
        "well_width": (int(width.group(1)) / 1000, "least n-well width (nwell.1, sky130A.tech)"),
        "extension": (float(extension.group(1)), "diffusion past the gate, to a contact (the device "
                      "generator's diff_extension, sky130A.tcl)"),
    }


def multipliers(corner="tt"):
    """The kit's junction multipliers of the ps2nw model at a corner (ngspice/corners/*/nonfet.spice)."""
    text = pdk_file("ngspice", "corners", corner, "nonfet.spice").read_text()
    out = {}
    for kind in ("ajunction", "pjunction"):
        name = f"{MODEL}__{kind}_mult"
        found = re.search(re.escape(name) + r"\s*=\s*([-+\d.eE]+)", text)
        if not found:
            raise SystemExit(f"gen_wells: {name} not found in the kit's {corner} corner")
        out[name] = float(found.group(1))
    return out


def number(text, params):
    """A SPICE value: a number with an optional suffix, or a {expression} of subcircuit parameters."""
    text = text.strip().strip("{}'\"").strip()
    found = re.fullmatch(r"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if found:
        return float(found.group(1)) * SUFFIX.get(found.group(4), 1.0)
    return float(eval(text, {"__builtins__": {}}, dict(params)))  # names are the cell's parameters


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s(?:\$\s|;)", " " + raw + " ", maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_card(line):
    """(positional words, {key: value}) of one element or .subckt line; spaces in {...} removed."""
    line = re.sub(r"\{[^}]*\}", lambda m: m.group(0).replace(" ", ""), line)
    line = re.sub(r"\s*=\s*", "=", line)
    words, params = [], {}
    for word in line.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(word)
    return words, params


def read_cells(folder=CELLS):
    """{subcircuit: {"ports", "params", "lines", "file"}} of every cells/*.spice."""
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        name = None
        for line in logical_lines(path.read_text()):
            words, params = split_card(line)
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "params": params, "lines": [], "file": path.name}
            elif head == ".ends":
                name = None
            elif name:
                cells[name]["lines"].append((words, params))
    return cells


def top_nodes(fixture=FIXTURE):
    """The fixture's nodes on the DAC instance's ports, in port order."""
    for line in logical_lines(fixture.read_text()):
        words, _ = split_card(line)
        if words[0].lower() == DUT:
            if words[-1] != TOP:
                raise SystemExit(f"gen_wells: {DUT} in {fixture.name} is not a {TOP}")
            return words[1:-1]
    raise SystemExit(f"gen_wells: no {DUT} line in {fixture.name}")


def well_estimate(width, length, fingers, rule):
    """(area um2, perimeter um) of an n-well around `fingers` gates of W x L in one row, source
    and drain diffusion shared between neighbours, the row's diffusion enclosed on every side."""
    ext = rule["extension"][0]
    enc = rule["enclosure"][0]
    least = rule["well_width"][0]
    along = max(fingers * length + (fingers + 1) * ext + 2 * enc, least)
    across = max(width + 2 * enc, least)
    return along * across, 2 * (along + across)


def find_wells(cells=None, nodes=None, rule=None):
    """One entry per well net not on vdd, in the order met:
    {"node": fixture's name, "area", "perimeter", "devices": [text]}."""
    cells = read_cells() if cells is None else cells
    nodes = top_nodes() if nodes is None else nodes
    rule = rules() if rule is None else rule
    if TOP not in cells:
        raise SystemExit(f"gen_wells: no subcircuit {TOP} in cells/")
    ports = cells[TOP]["ports"]
    if len(nodes) != len(ports):
        raise SystemExit(f"gen_wells: {DUT} has {len(nodes)} nodes, {TOP} {len(ports)} ports")
    supply = nodes[ports.index("vdd")]
    substrate = nodes[ports.index("vss")]
    wells = {}

    def walk(cell, path, netmap, params, copies):
        def node(net):
            if net in netmap:
                return netmap[net]
            if net == "0":
                return "0"
            return ".".join([DUT] + path + [net])

        for words, card in cells[cell]["lines"]:
            name = words[0]
            if name[0].lower() != "x":
                continue
            model = words[-1]
            if PMOS.match(model):
                drain, gate, source, body = words[1:5]
                well = node(body)
                if well == supply:
                    continue
                if well == substrate:
                    raise SystemExit(f"gen_wells: {cell} {name} has its well on the substrate")
                m = number(card.get("m", "1"), params) * copies
                nf = number(card.get("nf", "1"), params)
                if "w" not in card or "l" not in card:
                    raise SystemExit(f"gen_wells: {cell} {name} has no w or l")
                w = number(card["w"], params)
                length = number(card["l"], params)
                entry = wells.setdefault(well, {"node": well, "area": 0.0, "perimeter": 0.0,
                                                "devices": []})
                where = ".".join(path) or TOP
                fingers = f"{m * nf:g} finger{'s' if m * nf != 1 else ''}"
                entry["devices"].append(f"{cell} {name} in {where}, {fingers} of W {w / nf:g} L {length:g}")
                area, perimeter = well_estimate(w / nf, length, round(m * nf), rule)
                entry["area"] += area
                entry["perimeter"] += perimeter
            elif model in cells:
                sub = cells[model]
                inner = dict(sub["params"])
                inner.update(card)
                values = {k: number(v, params) for k, v in inner.items() if k != "m"}
                if len(words) - 2 != len(sub["ports"]):
                    raise SystemExit(f"gen_wells: {cell} {name} has {len(words) - 2} nodes, "
                                     f"{model} {len(sub['ports'])} ports")
                submap = {port: node(net) for port, net in zip(sub["ports"], words[1:-1])}
                many = number(card.get("m", "1"), params) * copies
                walk(model, path + [name.lower()], submap, values, many)
            elif model.lower().startswith("sky130_"):
                continue
            else:
                raise SystemExit(f"gen_wells: {cell} {name} calls {model}, which no file in cells/ "
                                 "defines: its wells cannot be found")

    top_params = {k: number(v, {}) for k, v in cells[TOP]["params"].items()}
    walk(TOP, [], dict(zip(ports, nodes)), top_params, 1)
    return list(wells.values()), substrate


def diode_name(node):
    return "dwell_" + re.sub(r"\W", "_", node[len(DUT) + 1:] if node.startswith(DUT + ".") else node)


def corner_area(corner):
    return multipliers(corner)[f"{MODEL}__ajunction_mult"]


def render(wells, substrate, rule=None, mult=None):
    rule = rules() if rule is None else rule
    mult = multipliers() if mult is None else mult
    lines = [
        "* GENERATED by scripts/gen_wells.py from cells/*.spice: edit the generator, not this file.",
        "* jewdac well diodes: p-substrate to n-well, one for each PMOS well net not on vdd",
        "* The kit's ps2nw diode (p-substrate anode, n-well cathode) on each well net, by the net's name in",
        f"* the DAC instance {DUT}: it conducts where a well goes below the substrate, and carries the well's",
        "* junction capacitance, which no extraction has yet (no such well is drawn). Kept out of the",
        "* cells: Magic extracts no ps2nw device and LVS knows none (design review L4).",
        "* No block with such a well is drawn: every area and perimeter below is an estimate from the",
        "* devices on the well: each device's fingers in one row sharing diffusion (W, L), in a well of",
        "* its own, summed over the devices on one net (a well drawn around several has less perimeter).",
        "* The numbers, read from the kit's Magic files:",
    ]
    for key in ("extension", "enclosure", "well_width"):
        value, source = rule[key]
        lines.append(f"*   {value:g} um: {source}")
    lines += [
        "* The well's tap and any guard ring are not counted, so a drawn well will be larger. Once one",
        "* is drawn, its extraction holds its area capacitance and its diode's must go (gen_wells.py).",
        "* The combined library that the sign-off loads has neither the ps2nw model nor its multipliers.",
        "* The model is the kit's parasitics file, loaded by [spice] include of signoff/jewdac.toml (the",
        "* sign-off drops a deck's own include of a kit file); its capacitance multipliers are the kit's tt",
        f"* values at every corner (the kit's own ss and ff corners have {corner_area('ss'):.2f} and "
        f"{corner_area('ff'):.2f} of the",
        "* area capacitance; the current does not depend on them).",
    ]
    for name, value in mult.items():
        lines.append(f".param {name} = {value:g}")
    lines.append("* area in um2, perimeter (pj) in um")
    for well in wells:
        area = round(well["area"], 3)
        perimeter = round(well["perimeter"], 3)
        for device in well["devices"]:
            lines.append(f"*   {well['node']}: {device}")
        lines.append(f"{diode_name(well['node'])} {substrate} {well['node']} {MODEL} "
                     f"area={area:g} pj={perimeter:g}")
    return "\n".join(lines) + "\n"


def parse_include(text):
    """{node: (area, perimeter)} of the diodes in a wells.inc text."""
    out = {}
    for line in logical_lines(text):
        words, card = split_card(line)
        if words[0].lower().startswith("d") and len(words) == 4 and words[3] == MODEL:
            out[words[2]] = (float(card["area"]), float(card["pj"]))
    return out


def main(argv):
    wells, substrate = find_wells()
    text = render(wells, substrate)
    if "--check" in argv:
        same = OUT.exists() and OUT.read_text() == text
        print(f"{OUT.relative_to(ROOT)}: {'up to date' if same else 'differs from the cells: regenerate'}")
        return 0 if same else 1
    OUT.write_text(text)
    for well in wells:
        print(f"{well['node']}: area {well['area']:.3f} um2, perimeter {well['perimeter']:.3f} um "
              f"({len(well['devices'])} device{'s' if len(well['devices']) > 1 else ''})")
    print(f"wrote {OUT.relative_to(ROOT)}: {len(wells)} well diodes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
