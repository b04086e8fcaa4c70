# Unit array, bias generator and switch cell: design notes

Blocks `jewdac_array`, `jewdac_bias` and `jewdac_swcell`, with the benches `array_stack` and
`unit_mismatch`. The faults these blocks answer are F4, F5 and F6 of the jewdac design review; their
budgets are below. Every figure below names the bench and corner that printed it (schematic, kit
models through `signoff sim`).

## Budgets

| budget | value | why, and where it is judged |
|---|---|---|
| unit mismatch sigma(I)/I, low range (F5) | at most 1.5 % | gm/Id is 11 to 13 at 0.15 V of overdrive, so sigma Vth must stay below 1.2 mV; row unit_sigma_lo |
| unit size (F5) | W/L about 1/12, at least 27 um2 (W 1.5 L 18) | sigma Vth = 5.86 mV / sqrt(WL) = 1.13 mV; DNL ~0.35 and INL ~0.3 LSB worst of 20 runs |
| unit overdrive | ~0.15 V (low range), ~0.30 V (high) | matching in the low range, headroom in the high |
| array stack at ss_cold, out 0.7 V (F4) | VSD - VDsat at least 50 mV for unit and cascode | the switch's 0 V gate sets node x one VSG of the lvt switch (~1.0 V) above it; unit and cascode share vdd - x; row stack_margin |
| output resistance at full scale | at least 10 MOhm at every corner | compliance 0.28 LSB and rct's superposition bow 0.026 LSB with 4 kOhm |

## What each block is

**Unit array** (`cells/jewdac_array.spice`, written by `scripts/gen_array.py`; edit the
generator and run it, never the netlist). 287 identical pfet_01v8 units, W 1.5 / L 18 (W/L 1/12,
27 um2), each its own instance so each draws its own mismatch, gates on vbp, sources and bulk on
vdd. Drains: eb0..eb4 = 1, 2, 4, 8, 16 units, eu1..eu7 = 32 each, er = 32 reference units (exact
copies of the unit, F6). 145 dummy units (every terminal on vdd, one `m=145` instance in the
netlist): the ring of 120 round the active sites and 25 spare sites inside it.

Site map, for the common-centroid layout: 6 x 52 active sites inside the dummy ring (grid 8 x 54,
rows 0..7, columns 0..53, row 0 at the top). Instance names carry the site: `X<net>_r<row>c<col>`,
and the netlist's header draws the map. Quadrant 0 is a table mirrored about the centre, so every
element of 2 or more units has its centroid on the centre; r and u1..u7 have equal second moments
and 12 units each on the outer active ring (review R3); b4, b3 and b2 are spread over the four
quadrants with the unary elements' second moment per unit, and b1 and b0 sit at the sites round
the centre (b0 half a site off). The layout (`layout/array.tcl`) and its report read the map from
`gen_array.py --sites`. Why the binary elements are not at the centre, the search that found the
map and its figures: doc/notes_layout.md.

**Switch cell** (`cells/jewdac_swcell.spice`, parameter `n`). Per unit: a pfet_01v8_lvt cascode
finger W 1 / L 1 (gate vbc, source on the element net, well on its source) over a pfet_01v8_lvt
switch pair, fingers W 0.5 / L 0.35, wells on vdd; all devices are `m = n` copies of the
finger, so current density, VSG and node x do not depend on n. Internal node `x` (cascode
drain, switch sources): probe it as `xsw_<e>.x`. The m copies share one mismatch draw; that
is harmless here, since a cascode's mismatch moves only its element net's voltage, which the
units (L 18) hardly feel, and a switch carries the element's whole current either way. While
`ready` is low a clamp (one nfet_01v8 W 0.42 / L 1, gate on the bias block's readyb) ties x to
dump: with the cascode and both switches off, x floated down to -0.49 V at power-up while sw sat
at vdd, 2.3 V across the out-side switch's gate oxide (design review V3).

**Bias generator** (`cells/jewdac_bias.spice`). The iref node is vbp (joined by a 0.25 Ohm
metal-1 strap), the drain of XMC, an exact copy of the n = 32 cascode (32 fingers, well on er)
whose source is the reference element er. vbc comes from an lvt diode XMB (W 0.5 / L 4, well on
its source vdd) pulled down by 4 LSB through a 1:1 NMOS mirror: since stage 4 that current is ibc,
a copy of the V-to-I's fold, so vbc comes down before vbp does (design review S1; it was four unit
copies on vbp, which carry nothing while vbp sits at vdd at power-up: design failure notes, entry
47). So

    VSD(units) = vdd - V(er) = VSG(XMB at 4 LSB on W/L 1/8) - VSG(XMC at 32 LSB on W/L 32),

a difference of VSG at a 32:1 current-density ratio between two lvt devices that both have
their wells on their sources (no body effect in either). It scales with the range because the
vbc branch current is a number of LSB. The bias block also makes `ready` from a replica of one
element's path (design notes "jewdac: power sequence, ready and power-down", section "ready").

## Choices and their reasons

- **iref joined to vbp by metal, no RC.** vbp carries the array's ~45 pF of gate capacitance
  and sits at the low impedance that the 32 reference units present through their cascode.
  A series resistor would leave the iref node (a few fF, at the high resistance of the cascode
  and the sink) as a second pole in the reference loop, and would not make a kick smaller,
  because a kick enters vbp at the units' gates, behind any such resistor. A probe of the 127
  to 128 step (low range, tt, ideal complementary switch edges of 0.2 ns, 4 kOhm || 5 pF) moved
  vbp by +6.4 uV at most, about 0.01 LSB at code 128 (128 units x gm/Id ~15 x 6.4 uV); the
  output stepped 1.000 LSB and was inside 0.5 LSB 14 ns after the edge. That probe was a
  scratch deck, not a bench of the project; the settle benches are the figures of record.
- **Cascode wells on their sources.** Then the cascode's VSG, the bias copy's and the vbc diode's
  all depend on current density only, and the units' VSD is a VSG difference at a fixed density
  ratio at every corner. With the well on vdd, the cascode's body effect would depend on the
  units' own VSD.
- **Switch wells on vdd.** Tried first with the wells on x (the pair's common source): x at
  out = 0 V fell to 0.12 V (high range) and 0.05 V (low) at ff_hot, below the out voltage at
  full scale into 4 kOhm (0.26 V), so an element steered to dump would forward-bias its
  out-side switch's drain-to-well junction by up to 0.2 V, and the full-scale output resistance
  was lower (163 against 272 MOhm at tt, high range, array_stack). With wells on vdd the body
  effect lifts x by ~0.15 V (0.70 V at ss_cold, out 0 V, high range) and costs 9 mV of the
  smallest margin (ss_hot cascode: 181 to 172 mV); x stays above out at every corner, no
  junction can turn on, and x carries no well-to-substrate capacitance.
- **Switch fingers W 0.5 / L 0.35.** Weak inversion at 251 nA a finger keeps VSG, hence x, low
  (F4) and the gate charge small. **Cascode fingers W 1 / L 1**: VDsat ~0.1 V; L 1 for gm*ro.
- **XMB L 4.** Swept L 1 to 16 (W 0.5) with the 32 reference units: L 1 left the units in
  triode (see failures), L 2 gave 0.39 V of VSD at tt (high range), L 4 0.55 V and L 8 0.76 V.
  L 4 shares the headroom between the units (least margin at ss_cold, low range) and the
  cascodes (least at ss_hot, high range, where the units take the most VSD).

## Figures

`array_stack` (bias, array and 12 switch cells, all to out, out held at 0 V and 0.7 V, dump at
0 V, ideal 32-LSB sink on iref; reltol 1e-6), run on the blocks of stage 2, when four unit copies on
vbp fed vbc and the bias drew 8 LSB of its own (column "own uA"); the sign-off's rows stack_margin
and ref_margin hold the figures of the blocks as they are (datasheet, "Output compliance and
headroom"). Margins in mV are VSD - VDsat (BSIM4 vdsat); the
smallest of the units (one of each element and of the reference) and of the 13 cascodes, over
both out voltages.

| corner | range | unit margin | cascode margin | x at out 0 / 0.7 V | VSD unit | vbp | vbc | I_FS uA | rout MOhm | delta LSB | own uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | hi | 284 | 420 | 0.510 / 0.717 | 0.549 | 0.512 | 0.783 | 64.001 | 272 | 0.010 | 2.02 |
| tt      | lo | 232 | 653 | 0.441 / 0.705 | 0.375 | 0.675 | 1.055 | 16.002 | 426 | 0.026 | 0.52 |
| ss_cold | hi | 222 | 304 | 0.699 / 0.771 | 0.452 | 0.245 | 0.480 | 63.993 | 371 | 0.008 | 1.99 |
| ss_cold | lo | 186 | 527 | 0.638 / 0.730 | 0.309 | 0.386 | 0.706 | 15.999 | 623 | 0.018 | 0.51 |
| ss_hot  | hi | 294 | 172 | 0.524 / 0.722 | 0.595 | 0.383 | 0.563 | 63.999 | 218 | 0.013 | 2.00 |
| ss_hot  | lo | 239 | 435 | 0.448 / 0.706 | 0.402 | 0.569 | 0.865 | 16.002 | 438 | 0.025 | 0.51 |
| ff_hot  | hi | 335 | 447 | 0.345 / 0.710 | 0.627 | 0.773 | 1.083 | 64.004 | 241 | 0.012 | 2.05 |
| ff_hot  | lo | 262 | 526 | 0.271 / 0.702 | 0.424 | 0.954 | 1.395 | 16.004 | 365 | 0.031 | 0.53 |

F4 needs 50 mV or more for unit and cascode at ss_cold, high range, out 0.7 V: 222 and 304 mV.
Output resistance >= 10 MOhm at every corner: 218 MOhm or more. Compliance (high range): at most
0.013 LSB. delta in the low range is in low-range LSB. In the low range each DC point needed
ngspice's dynamic gmin stepping, and every one converged.

`unit_mismatch` (64 separate test units a range, drains held at er's voltage, gates on the vbp
of that range's own bias and array; 20 seeded runs a corner): within-run sigma(I)/I in %.

| corner | low range, mean of 20 (max) | high range, mean of 20 (max) |
|---|---|---|
| tt      | 1.256 (1.436) | 0.729 (0.831) |
| ss_cold | 1.475 (1.688) | 0.830 (0.947) |
| ss_hot  | 1.100 (1.259) | 0.648 (0.739) |
| ff_hot  | 1.127 (1.289) | 0.670 (0.764) |

F5 asks <= 1.5 % in the low range (tt): 1.256 %. ss_cold is the tightest corner (1.475 %),
where the larger gm/Id at -40 C turns the same sigma Vth into more current. The mean unit
current is 1 LSB within 0.5 % in every run (unit_hi_lsb, unit_lo_lsb).

## Failures met, cause and fix

- **vbc diode too short: units in triode.** With XMB W 0.5 / L 1 the units' VSD was 0.243 V
  against VDsat 0.272 V at tt (high range) and 0.215 against 0.236 V at ss_cold. Cause: at L 1
  the diode's VSG exceeds the cascode's by less than the units' VDsat. Fix: L 4 (VSD 0.55 V at
  tt, high range), after a sweep of L 1..16.
- **Switch wells on x: junction forward bias and lower output resistance at ff_hot.** See
  "Choices": x fell below out at full scale for an element steered to dump. Fix: wells on vdd.
- **ngspice would not substitute a loop variable inside an `@device[param]` name.**
  `@m.xarr.$d.msky130_fd_pr__pfet_01v8[vds]` and `${d}` both left `$d` in the name ("no such
  device"). Fix: `{$d}`, e.g. `@m.xarr.{$d}.msky130_fd_pr__pfet_01v8[vds]`.
- **Two `signoff sim` runs of one bench at once collide** ("another run is using ..."). Fix: one
  run with `--corner a,b -j 2`, or `--out` to another folder.
- **A 127 to 128 step written as "u1..u3 off, u4 on"** stepped by -95 LSB. Code 128 is u1..u4 on
  and every binary off; u1..u3 stay on.
- The kit's metal resistor model draws an ngspice warning (`tref` not recognised, ignored): its
  temperature coefficient is referred to 27 C instead of 30 C, irrelevant for a 0.25 Ohm strap.
- `signoff sim --samples` prints the range and sigma of each figure, not the mean: the means above
  come from the figure lines of each sample's run.log.

## Probe nodes and regeneration

- Probe nodes: `vbp` (= iref), `vbc`, `er`, element nets `eb0..eb4`, `eu1..eu7` (unit drains),
  `xsw_<e>.x` (cascode drain / switch sources), in the bias `xbias.n1` (NMOS mirror gate).
- Devices for op-point rows: units `xarr.X<net>_r<row>c<col>` (e.g. `xarr.xeu7_r01c09`,
  `xarr.xer_r01c06`; one unit of each element is named in doc/notes_layout.md), cascodes
  `xsw_<e>.xmc` and `xbias.xmc`, switches `xsw_<e>.xms` / `.xmd`.
- The array netlist is generated: regenerate it with `python3 scripts/gen_array.py` after any
  change to the generator; the unit and dummy counts and the centroids are asserted there.
- The V-to-I must sink iref at vbp as low as 0.245 V (ss_cold, high range, array_stack) and as
  high as 0.954 V (ff_hot, low range).
