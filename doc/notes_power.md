# jewdac: power sequence, ready and power-down (stage 4 and its closing; design review S1, S4, P3, P4, V1 to V5)

Covers the supply detector (`cells/jewdac_detector.spice`), the parts of `cells/jewdac_bias.spice`,
`cells/jewdac_swcell.spice`, `cells/jewdac_vtoi.spice` (written by `scripts/gen_vtoi.py`),
`cells/jewdac_opamp.spice` and `cells/jewdac_decoder.spice` that serve the power sequence, the benches
`powerup_lo`, `powerup_hi` (1 us supply ramp), `powerup_slow_lo`, `powerup_slow_hi` (1 ms), `wakeup`,
`wakeup_sleep`, `brownout_lo`, `brownout_hi` (10 us edges), `brownout_fast_lo`, `brownout_fast_hi` (1 us
edges), `supply_lo`, `supply_hi`, `detector` and `vref_absent`, and the controller's side
(`rtl/jewdac_ctrl.sv`; design notes "Logic (decoder and switch drivers) and rct / trim", section
"Controller: ready, power-down and the settle wait"). Where the design departs from the first plan, the
reason is given below. The figures of the rows are in the datasheet, from the sign-off run named there.

## What `ready` means

`ready` is high when three things hold: the `pd` pin is low, the supply detector says the supply is high
enough for the DAC to regulate and the reference is there, and a replica of one element's path carries
90 % of its current. While it is low, the decoder holds every element on dump, the switch cells clamp
their element nets to vss and their switch sources to dump, and the controller holds `d` at 0. The
output is within 0.5 LSB only at the end of the controller's settle wait (20 us) after `ready`'s last
rise (in the low range it falls back briefly a few times first: order at power-up, step 7): a comparison
cannot resolve 0.5 LSB, which is 0.2 % of iref.

## Supply detector (design review V1, V2)

| what | how | figure (run) |
|---|---|---|
| thresholds | one res_high_po string from vdd (1.5 MOhm, W 0.69, pieces near 93 kOhm so that every piece has the same share of head) against the vref pin (0.390 V: 0.400 V through 10 kOhm, loaded by the trim divider); falling 1.535 V and rising 1.580 V by the string, about 5 mV higher with the comparator's own offset | `detector` at tt: 1.542 V and 1.587 V |
| the reference | both thresholds are ratios to the pin's voltage, 0.400 V Rin / (Rin + Rs): a higher reference or a lower source resistance raises them. From a stiff 0.400 V source the rising threshold is 2.5 % higher, above 1.62 V, and the part can stay off at the lowest supply. The specified condition is 0.400 V through 10 kOhm; the tolerance on the pin's voltage is what the rows at three sigma leave: +0.1 % (`detector_rise_mc`) and -2.5 % (`detector_fall_mc`). With nominal devices the detector alone leaves +1.9 % | the datasheet, Operating conditions, derives each figure from the rows of its run |
| hysteresis | a 14.4 kOhm piece at the foot of the string, shorted (W 10 NMOS, ~60 Ohm) while pdi is high | 45 mV |
| comparator | lvt pair, 80 um2 a side, at the bias's full current (~1 uA), NMOS mirror load of L 8; an NMOS gain stage on the output against a quarter of the bias | 0.36 us from the supply's crossing to pdi (0.05 V/us) |
| reference check | a second, small pair: vref against a tap at 0.12 vdd; a missing or late reference keeps pdi high | `vref_absent`, `detector` |
| enable | pdb rises through a weak PMOS (W 0.42 / L 20) into 0.8 pF, ~2 us after the supply or after `pd` falls, and falls at once | no fall of pdi during a 1 us ramp |
| bias | lvt diode into 1 MOhm (res_high_po W 0.35): one state, no start-up | |
| power-down | the `pd` pin alone opens the string and the bias; never the detector's own output, which would latch the part off | |
| current | string 1.2 uA, bias and tails ~2.2 uA at 1.8 V | 3.4 uA (tt) |

A second design was built and measured against the same budgets (a 4.8 MOhm string, an lvt pair with
wells on its common source, a release filter of ~5 us): over 20 mismatch runs at tt its thresholds
spread by 4.6 and 4.8 mV (this one: 8.6 and 8.9 mV), at 2.24 uA (3.4 uA). It was not taken: its filter
adds ~5 us to every wake-up, where the low range already needs ~40 us of the 50 us row, and this cell
was the one wired into the whole DAC's benches when the two were compared. Its figures are the run of
`detector` with that cell (20 runs, seeds 1 to 20, tt); the cell is not in the repository.

The output `pdi` (internal power-down) is NAND3(pdb, ga, gb): high unless `pd` is low and both
comparators say "good". It drives the V-to-I's and the bias block's `pd` inputs, so a low supply or a
missing reference puts the DAC into power-down, and a slow ramp or a brown-out takes the wake-up path.
Every "good" in the cell is a node driven up by an active device: at power-up the nodes start at 0 V and
the high-impedance ones are coupled up with the supply, which must read as "not good" (design failure
notes, entry 57).

The falling threshold sits above the DAC's own floor (the supply at which the output leaves 0.5 LSB of
its value with the detector held off: rows `supply_floor_lo`, `supply_floor_hi`) by the detector's lag
on a falling supply and three sigma of its offset; the rising threshold sits below 1.62 V by three sigma.
The floors measured at tt, ss_cold and ff_hot with trim 28 and the corner's trimmed code (supply sweeps,
this stage): 1.25 V (low range, tt), 1.455 to 1.475 V (high range). Stage 5's reference buffer will put
0.400 V on the pin instead of 0.390 V: the string's taps must move with it (+2.5 %).

## The order at power-up and wake-up

1. The supply detector keeps pdi high until the supply passes its rising threshold and the reference is
   present; until then the V-to-I and the bias are in their power-down state (below).
2. The op-amp's bias is a resistor into a diode: it has one state and comes up with pdi falling, which
   closes the switch at the top of its resistor. The loop brings up the follower and the fold (node fd).
3. The fold's copies start together: the regulator's tail, XEU, ibc (4 LSB into the bias block) and the
   start sink's input.
4. vbc comes down with ibc (design review S1): its pull-down is ibc through an NMOS mirror, never a
   copy of units on vbp, which carry nothing while vbp is at vdd.
5. The start sink (32 LSB: two fold fingers, 8 LSB, into a diode mirrored 1:4) pulls vbp down from vdd.
   It stops once vbp is about 0.75 V (low range) to 0.9 V (high) below vdd (an lvt PMOS on vbp, XWK,
   against 1 LSB): there the regulator's pair (XEA, XEB) conducts, drives ng, and the sink's own loop
   makes the rest of the approach. A fixed current drawn from vbp until ready was built first; it
   carried vbp past its operating point (design failure notes, entry 50).
6. While vbp falls the units are below threshold and their drains would float: they followed vbp down
   through the units' gates to -0.5 V (entries 53 and 56). `hold` (high while `ready` is low) clamps each
   element net to vss and each switch source x to dump, in the switch cell; the replica's net ye, which
   must rise for `ready`, carries 0.5 pF to vdd instead (to vss it held ye while the replica's cascode
   drain rose in a fast ramp: entry 65).
7. `ready` rises when the replica carries 90 % of ibc; `hold` then falls over ~1 us (360 kOhm of
   res_high_po into 2 pF), so the 24 clamps let go gently: released at `ready`'s edge they kicked the bias
   and `ready` rang for ~4 us, 285 toggles (entry 58). The slow release shortens the ringing; it does not
   end it. In the low range `ready` still falls back two or three times, for up to 31 ns each, within
   about 4 us of its first rise, at power-up, at wake-up and after a brown-out: the clamps' release lifts
   vbc, the comparison node rc dips back across the inverter's threshold, `ready` falls, and `hold` goes
   back up at once and starts its release again. The high range rises once, 10.6 to 13.8 us after the end
   of a 1 us ramp, much sooner. Every row that times `ready` times its last rise, and a settle wait counts from
   there (design failure notes, entry 68).
8. The controller synchronises `ready` with two flops and holds `d` at 0 until its settle wait
   (SETTLE_CYCLES, 200 cycles, 20 us at 10 MHz) has passed from the synchronised rise; a code written
   meanwhile is applied then. The benches model this (benches/controller.inc) and judge the output from
   2 us (the code-step settling row's time) after the release. The model restarts the wait on every fall
   of `ready`, however brief, so the benches release 20 us after the last rise. The controller restarts
   it only on a fall that one of its clock edges samples (every 100 ns), so it may count from an earlier
   rise of step 7's, up to about 4 us sooner. No row judges the output in that case.

## Power-down (design review P4)

- pdi high: the op-amp's bias switch opens (XPS) and its nodes go to rails (nb, x, out = oa to vss; pb to
  vdd); fd to vdd (every fold copy off, ibc and the regulator's tail with it); ng, ea to vss; nd to vdd;
  vbp and vbc to vdd; the comparison node rc to vss and `ready` low; the element nets to vss and the
  switch sources to dump (`hold`); the start detector's node kk to vss, so that a wake-up starts with
  the start sink on.
- Budget: at most 1 uA of supply in power-down at tt and the slow corners, 10 uA at ff_hot, where the
  decoder and drivers alone leak 6.4 uA; `out` at most 1 nA (the simulator's gmin across the output
  switches' drains, as I(0) is).
- Left alone, ng (~7 pF) would keep the charge it had when pd rose and the sink would draw its current
  through vbp's pull-up: the wakeup bench enters power-down from the running DAC, so a floating node
  keeps its charge there (planted fault `ng_floating`).
- The trim divider and the detector's reference pair hang on the vref pin, not on the supply: in
  power-down the divider still draws vref / 400 kOhm (~1 uA) from the reference. Stage 5's reference
  buffer drives the divider and is cut with pdi.
- The clamps are minimum size: off while running, each leaks picoamperes at ff_hot into a branch of
  microamperes; on, the x and net clamps carry an element's current (up to 8 uA) with ~10 mV across.

## Supply slew (design review V2; open)

A supply that moves at 0.05 V/us (the brown-out's 10 us edges) moves the output by a few LSB while
`ready` is still high. The regulator's Miller capacitor XCE (2 pF, ng to nd) sits on nd, which follows
vdd with vbp: its displacement current enters the mirror input and the sink copies it. A twin on the
iref node (XCI, 1.5 pF to vss) cancels part of it; one value cannot cancel both ranges, because the
share that reaches the sink follows the regulator's tail, which follows iref. Figures and attempts:
design failure notes, entry 59; rows `brownout_error_lo` and `brownout_error_hi` on `signoff/pending`.

## Device voltages (design review V3, V4)

Open (design failure notes, entry 66): at the controller's code step the drivers' last inverters carry
their input's edge onto the switch gates for some tens of picoseconds, up to 0.14 V above vdd at
ss_cold; at ff_hot, 1.98 V, that puts 2.04 V across the off out-side switch of b0. The rails and device
rows that it fails are on `signoff/pending`.

The kit's 1.8 V device models carry no safe-operating-area parameters, so the benches judge device
voltages themselves: the power-up, wake-up and brown-out runs write the element path's node voltages
to files, and `benches/device_voltages.py` (the benches' post script) prints the largest |VGS|, |VGD| or
|VDS| of the units, cascodes, both switches and x clamps of u1 and b0, the reference unit and cascode,
and the replica's unit, cascode and switch (limit 1.98 V), and the largest forward bias of their
junctions and of the n-wells not on vdd (limit 0.3 V). The wells' diodes to the substrate are in the
bench fixture (benches/wells.inc, written by scripts/gen_wells.py from the cells; tests/test_wells.py
keeps the two equal), not in the cells: Magic extracts no such device and the sign-off's LVS knows none.

## Benches

- `powerup_lo`, `powerup_hi` (every corner): supply ramp 0 to vdd in 1 us, trim 28 (the controller's
  reset code); code 255 in the controller's sequence and code 0 at the pins (a part without the
  controller); final value from the operating point at the full supply. Rows: overshoot, rails (saved
  nodes within 0.1 V of the rails), release, devices, junctions; reported: the code-0 peak, ready's time
  and (low range) the displacement share of the code-0 peak with pd held high.
- `powerup_slow_lo`, `powerup_slow_hi` (tt and ss_cold): the same with a 1 ms ramp.
- `wakeup` (every corner): from the running operating point pd rises at 1 us, the power-down figures
  are read over 20 to 25 us, pd falls at 25 us; code 255 in the controller's sequence. An operating
  point with pd high does not converge at ss_hot (design failure notes, entry 52).
- `wakeup_sleep` (tt and ff_hot): the same wake-up from the power-down operating point.
- `brownout_lo`, `brownout_hi` (every corner): from running, the supply falls to 1.3 V in 10 us, stays
  20 us and returns in 10 us; rows: the error while `ready` is still high, the output after the
  controller's release, devices, junctions. `brownout_fast_lo`, `brownout_fast_hi`: the same with 1 us
  edges, reported.
- `supply_lo`, `supply_hi` (every corner): DC sweeps of vdd down to 1.0 V and back at trim 28 and the
  corner's trimmed code (0 and 63 reported): the error while `ready` is high, `ready` at the corner's
  supply, `ready`'s thresholds and the DAC's floor with the detector held off.
- `detector` (every corner, and 20 mismatch runs at tt): the detector alone.
- `vref_absent` (tt): a 1 us power-up with the reference's source at 0 V.
