# Unit array layout: design notes

Block `jewdac_array`, drawn. Files: `layout/array.tcl` (Magic Tcl on the kit's device generator),
`layout/array_report.py` (area, vdd drop, gradient and edge INL/DNL: computed, not simulated),
`layout/array_png.py` (the picture), `layout/array_match.sp` (the array's own sign-off bench),
`scripts/gen_array.py` (site map and netlist, one source of truth), `signoff/array.toml`,
`tests/test_gen_array.py`. The findings answered are F10 (a vdd drop of at most 0.1 mV across the
array, computed from the drawn metal) and R3 (equal first and second moments, equal counts on the
outer active ring) of the design review; the unit's budgets are in the design notes "Unit array,
bias generator and switch cell", section "Budgets". Every figure below names the command that
printed it.

    make layout    netlist from the site map, GDS (build/layout/), report, doc/img/jewdac_array.png
    make pex       signoff extract signoff/array.toml -> build/extracted/jewdac_array.spice (C only)
    signoff run signoff/array.toml     drc (Magic full rules, KLayout deck on one thread), lvs, pex, rows

![jewdac_array layout](img/jewdac_array.png)

*The drawn array, 156.2 x 168.8 um, rendered by `make layout` (layout/array_png.py, kit colours).
Metal-3 collectors at the left, pins at their bottom ends; the metal-4 ring and straps carry vdd.*

## What is drawn

- **Unit.** `sky130::sky130_fd_pr__pfet_01v8_draw` with w 1.5, l 18, nf 1, guard 0, one gate
  contact (topc), drawn once and placed 432 times turned by 270 degrees: the 18 um channel runs up
  the page, drain at the bottom, source at the top, the gate's metal-1 strip on the left. Every
  unit faces the same way (rows are not mirrored), so no unit differs from another by the
  direction of its current (angled implants, pocket shadowing). The generator's junctions are
  the netlist's: ad = as = 0.435 um2, pd = ps = 3.58 um (S/D 0.29 um long); the extraction
  reads the same on every unit, so the generated netlist did not change there.
- **Sites.** Pitch 2.5 x 19.7 um: poly 2.115 wide with 0.385 between units; 18.58 um of
  diffusion, 0.34 to the n-tap, the tap 0.37, 0.41 to the next row. Grid 8 x 54 (the site map),
  row 0 at the top.
- **Tracks.** Over the body of every row, 14 metal-2 tracks (0.3 wide, 0.6 pitch), straight
  across the array: vbp, er, eu1..eu7, eb4..eb0, bottom up. A unit's drain climbs on a 0.32 um
  metal-1 stub to its own track (via1); its gate strip takes a via1 to the vbp track. At the
  left, each track ends on its own metal-3 collector (0.4 wide, 0.8 pitch), which runs down
  past the ring to the pin label.
- **Channels.** Between rows (and above the top row, below the bottom one): an n-tap strip
  (well tie; one n-well covers the whole array), a metal-1 bar that takes the sources of the row
  below and the tap, a metal-2 bar over it, and at every site a via stack (via1, via2, via3) to a
  metal-4 bar.
- **vdd mesh.** The metal-4 bars (1.16 um wide), metal-4 straps up the array every 4 sites
  (1.2 um, symmetric about the centre) and a 3 um metal-4 ring around everything: the supply is
  fed from the ring on all four sides.
- **Dummies.** The same unit, gate tied to its source and drain tied to the vdd bar below, on
  metal 1: every terminal on vdd, as the netlist's single `Xdum ... m=145`. LVS passes with it:
  signoff drops the shorted dummies on both sides and merges the parallel units (288 devices
  and 15 ports match).

## Site map (review R3)

The first map (active 8 x 36 inside the dummy ring) balanced first moments only. Equal counts on
the outer active ring cannot be had on it: its ring holds 2 x 36 + 2 x 6 = 84 sites, and 84 is
not a multiple of 8 (the reference and u1..u7). The map now drawn (`scripts/gen_array.py`):

- active 6 x 52 inside the dummy ring (grid 8 x 54), cut into quadrants; quadrant 0 is a table
  (Q0 in the generator) mirrored into the other three, so first moments and the xy moment are
  zero by construction;
- r, u1..u7: 8 sites a quadrant each, 3 of them on the ring, with equal sums of dx^2 and dy^2
  (961 and 12 half-sites^2 per unit);
- **b4, b3, b2 spread over the quadrants like the unary elements**: 4, 2 and 1 sites a quadrant,
  mirrored, with the unary elements' dx^2 per unit exactly (961) and dy^2 as near as their
  counts allow (b4 and b3 13, b2 9, against 12);
- b1 and b0 stay at the four sites round the centre (b1 twice, diagonal; b0 and one spare
  dummy), b0 half a site off in row and column;
- 24 spare dummies, 6 a quadrant where the search put them (one on the ring, five inside).

**Why the binary elements left the centre (the first plan put them there).** A gradient even about the centre (a bowl, 0 at the centre and rising as x^2 + y^2)
moves each element by the sum of x^2 + y^2 over its units: its second moment. Common centroid
cancels a linear gradient for any placement with the centroid on the centre, but a bowl only
for elements whose second moment per unit is the same. Equal moments among r and u1..u7 made
the unary steps equal, yet the 31 binary units sat where the bowl is smallest (0.0011 against
0.0029 on average), so together they came out 0.070 LSB low against the DAC's mean unit, and the
steps where the binary elements hand over to a unary one (31 to 32, ..., 127 to 128) saw it: 0.074 LSB INL, 0.085 DNL for a 1 %
bowl, above the 0.05 aimed at. With b4..b2 at the unary second moment per unit the binary
elements move with the unary ones, and only b1 and b0 (3 units, at the centre) and the dy^2
residues are left: 0.011 / 0.013 LSB. A linear gradient is unchanged (every element but b0 has
its centroid on the centre, as before). Nothing in the drawing needs the binary units at the
centre: every row carries every element's track across the whole array.

b4 and b3 now have units on the outer active ring (8 of 16 and 4 of 8, against 12 of 32 for
the unary elements); the centre block had none. The edge figure below (ring units 1 % off) fell
with it, from 0.10 to 0.03 LSB INL.

The dy^2 sums cannot be exact for the binary elements: a site's dy^2 is 25, 9 or 1 (rows 1, 2,
3 of a quadrant), so four sites sum to 4 mod 8 and can never give b4 its 48; two give 2 mod 8
(b3: 26 against 24); one site gives 1, 9 or 25 (b2: 9 against 12). For the unary elements the
dy^2 sums are equal only when every element's row counts are picked together (six take rows
1, 2, 3 as 3, 2, 3, two take 2, 5, 1; all 96); b4 takes 2, 0, 2 and b3 1, 0, 1 (the nearest
above, which offsets b2, b1 and b0 below), b2 row 2.

The search (`python3 scripts/gen_array.py --search`, 9.5 s, prints Q0 exactly): row counts are
fixed first (that fixes every dy^2 sum); program A places b4, b3, b2 and the spares so that the
dx^2 left for the unary elements, 8 XU, gives b4, b3, b2 exactly XU/2, XU/4, XU/8 (XU = 8 K:
eight odd squares sum to 0 mod 8); program B deals r, u1..u7 on the 64 sites left with dx^2 sums
XU and 3 ring sites each. `check()` asserts counts, centroids, equal dx^2, dy^2, dxy sums and 12
ring units for r and u1..u7, b2..b4 at the unary dx^2 per unit and within 3 on dy^2, b0 and b1
at the centre.

Area cost: 312 active sites for 287 units, 8 % more than 288; unchanged by the binary spread.

Unit names (one of each element): Xeb0_r03c27, Xeb1_r03c26, Xeb2_r02c11, Xeb3_r01c11,
Xeb4_r01c02, Xeu1_r01c03, Xeu2_r01c05, Xeu3_r01c15, Xeu4_r01c01, Xeu5_r01c07, Xeu6_r01c13,
Xeu7_r01c09, Xer_r01c06.

## Figures

`make layout` (layout/array_report.py; computed from build/layout/jewdac_array.geom, the metal that
layout/array.tcl drew, and the site map; not simulated):

| figure | value |
|---|---|
| size, area | 156.2 x 168.8 um, 26,367 um2 |
| vdd drop, largest, high range (64 uA + 8 uA reference) | 0.0042 mV (spread across units 0.0026 mV) |
| vdd drop, largest, low range | 0.0011 mV |
| F10 (<= 0.1 mV) | met |

The drop model: metal-1, metal-2 and metal-4 bars along every channel, one node a site, joined at
every site by the via stack (4 via1, 4 via2 and 2 via3 cuts, from the kit's Magic cut rules,
with its Magic contact resistances), metal-4 straps between channels, bar and strap ends on the
ring, which is taken as the ideal supply. Sheet resistances are the kit's Magic extraction
values (metal 1 and 2 0.125, metal 4 0.047 ohm/sq). The path from a unit's bar node down to its
diffusion is the same for every unit and is left out.

Gradient figures, same command. INL is endpoint INL and DNL uses LSB_avg, over all 256 codes,
element currents the sums of their units' (1 + g at the site, sites in mm at the drawn pitch);
the reference element sets the LSB, so its share shows as the full-scale error.

| cause | map | INL LSB | DNL LSB | full scale LSB |
|---|---|---|---|---|
| linear 1 %/mm, worst direction | first, 10 x 38 | 0.0001 | 0.0001 | +0.0001 |
| linear 1 %/mm, worst direction (83 deg) | binary at centre, 8 x 54 | 0.0001 | 0.0001 | +0.0001 |
| linear 1 %/mm, worst direction (83 deg) | **binary spread, 8 x 54** | **0.0001** | **0.0001** | **+0.0001** |
| bowl 1 % at the active area's corner | first, 10 x 38 | 0.079 | 0.101 | -0.206 |
| bowl 1 % at the active area's corner (87.9 um) | binary at centre, 8 x 54 | 0.074 | 0.085 | -0.085 |
| bowl 1 % at the active area's corner (87.9 um) | **binary spread, 8 x 54** | **0.011** | **0.013** | **-0.008** |
| edge: outer active ring units 1 % off | binary at centre, 8 x 54 | 0.102 | 0.116 | -0.116 |
| edge: outer active ring units 1 % off | **binary spread, 8 x 54** | **0.030** | **0.036** | **+0.004** |
| vdd drop, high range, gm/Id 15 /V | binary at centre | 0.0004 | 0.0004 | -0.0005 |
| vdd drop, high range, gm/Id 15 /V | **binary spread** | **0.0001** | **0.0001** | **+0.0001** |
| vdd drop, low range, gm/Id 15 /V | binary at centre | 0.0001 | 0.0001 | -0.0001 |
| vdd drop, low range, gm/Id 15 /V | **binary spread** | **0.00002** | **0.00002** | **+0.00003** |

The "first" rows put the first site map (scripts/gen_array.py at commit 15bfbe0) on the same site
pitch (a one-off run of `gradient_figures()` on it; that map was never drawn). The "binary at
centre" rows are `make layout` on the map drawn before this change, except its edge row: a
one-off run of the same `linearity()` on that map (the report prints the edge line since this
change). gm/Id 15 /V is the top of the low range's 12..15 (F5), so the high range's drop share is
over-stated. The linear figures are b0's half-site offset alone.

What is left of the bowl (computed: one-off scratch runs of array_report's `linearity()` on
the drawn map): an x-only bowl (1 % at the active area's side) gives 0.011 / 0.011 LSB, a y-only bowl
0.018 / 0.021 LSB; the y figure is the dy^2 residues of b4..b2 and b1 and b0 at the centre (3
units with the bowl's least). Every figure is inside 0.05 LSB.

`signoff run signoff/array.toml` (56 s): lock pass, drc pass (no violation: Magic full rules and
the KLayout deck, one thread), lvs pass (288 devices and 15 ports, port order as configured), pex
pass (6073 fF of wiring), spec pass: array_dnl_lo 0.270 LSB worst of 20 mismatch runs at tt (20
values 0.084 to 0.270; limit 0.6), array_area 26,367 um2 (budget 30,000). SIGNOFF PASS.

`array_match` (layout/array_match.sp on the extracted array, `signoff sim signoff/array.toml
array_match --corner tt --samples 20`): the array alone, reference element as the diode at the
low range's iref, ideal switches: dnl_lsb 0.084..0.270 (sigma 0.057), inl_lsb 0.112..0.364 (sigma
0.062), full scale 253.26..255.63 LSB (sigma 0.62). Without mismatch: 0 and 255 exactly. These
are random mismatch only (the extraction has no gradient); the units now sit on other sites
under other names, so the 20 runs are another sample than before this change (then dnl
0.046..0.281, sigma 0.059; inl 0.084..0.263; full scale sigma 0.67).

Extraction (`make pex`, capacitance only, 6073 fF of wiring; pair sums a one-off count over
build/extracted/jewdac_array.spice): vbp to vdd 1.21 pF of wiring (the ~45 pF of gate is in the
device models); element tracks to their neighbours about 110 fF each (they sit 0.3 um apart over
every row), element to vbp 28 to 61 fF (er 148 fF: its track is vbp's neighbour), element to vdd
21 to 45 fF; 2.3 pF from the n-well to the substrate node that Magic calls untied_substrate (an
internal node with one capacitor; ngspice solves the operating point with it, checked on the
extracted netlist at tt). The dummies' vdd-to-vdd junction area is lumped onto one dummy by the
extractor, harmless with every terminal on vdd.

## Failures met, cause and fix

- **Equal ring counts were impossible on the 8 x 36 active area.** Cause: 84 ring sites for 8
  elements. 6 x 48 (288 sites, 104 ring sites, 13 each) admits no symmetric deal (13 is odd) and
  6 x 50 with ring spares fails the dy^2 divisibility (3 N1 + N2 not a multiple of 8 for any
  placement of 3 spares a quadrant). Fix: 6 x 52 with spare sites for the rest.
- **A whole-array integer program and a swap annealer found no deal.** Cause: 256 sites x 8
  elements with exact moment equalities: HiGHS reached its 300 s limit without a solution, and
  annealing stalled at a residue of 48 to 128 (in half-site^2 units, multiples of 16: a parity
  the fixed spares made unreachable). Fix: mirror quadrant 0 (first and xy moments free), fix
  each element's row counts first from the dy^2 condition, and solve only the dx^2 sums on the
  quadrant's 64 sites: about 4 s.
- **The bowl missed 0.05 LSB with equal unary moments (0.074 INL, 0.085 DNL).** Cause: the
  binary block at the centre, 31 units with the bowl's least second moment (above). Fix: b4,
  b3, b2 spread over the quadrants at the unary elements' second moment per unit: 0.011 / 0.013.
- **One integer program for the whole quadrant with the binary elements found nothing in
  150 s** (sites x 13 classes, free row counts, the binary moments as targets). Fix: row counts
  fixed first and two programs, binary and spare sites, then the unary deal: 9.5 s.
- **DRC, first pass: 6 rule groups.** li.5 at the n-tap strips' ends (li only as long as the
  contacts; fix: li 0.15 um past them); via.5a, 287 of them (metal-1 enclosure of via1 on the 0.3
  um drain stub and the 0.23 um gate strip; fix: 0.32 um metal 1 round every via1); via2.5, 112
  (metal-2 enclosure of via2 where the 0.3 um tracks meet the collectors; KLayout's message says
  m3, its check is on metal 2; fix: a 0.38 um metal-2 pad there). Second pass clean.
- **`signoff run` stopped at "no binding row is measured by a bench".** Cause: an analog
  configuration needs a bench row; the area row comes from lvs. Fix: the array_match bench and
  its row array_dnl_lo.

## Departures and integration

- The map departs from the first plan's "binary elements at the centre": b4, b3 and b2 are spread
  over the quadrants at the unary second moment per unit (the reason is under "Site map"); b1 and b0
  stay at the centre. The design failure notes hold it as entry 35.
- `signoff/jewdac.toml` simulates the extracted array through its cell entry (after `make layout`;
  CI builds the GDS before `signoff run`):

      [[cell]]
      name = "jewdac_array"
      layout = "build/layout/jewdac_array.gds"
      parasitics = "c"

- `layout/array_match.sp` is kept with the layout because it is the array's own bench
  (`signoff/array.toml` names it).
- `make layout` rewrites cells/jewdac_array.spice from the generator; it is unchanged unless the
  generator changes (tests/test_gen_array.py checks the committed netlist equals the generated).
