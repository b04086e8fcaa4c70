# jewdac

jewdac is an 8-bit segmented current-steering excitation DAC for resistive-sensor front ends on
SKY130. It drives a sensor (modelled as 4 kOhm || 5 pF) with 0 to 16 uA or 0 to 64 uA in 256 steps,
from a 0.400 V reference, on a 1.62 to 1.98 V supply over -40 to 85 C. 255 unit PMOS sources in
a common-centroid array are steered to the output or to a dump node by 12 cascoded switch cells
(5 binary LSB elements and 7 unary MSB elements). A 6-bit gain trim for each range is set from a
reduced-code linearity measurement (rct): 23 codes, one transition per element, MSB transitions
first, from which DNL and INL of all 255 transitions are rebuilt. A power-down pin `pd` cuts every
bias current; a `ready` output rises once the bias is up (a replica of one element's path carries 90 %
of its current), and until then every element sits on dump; the controller holds the data code at 0
until `ready` and a settle wait of 20 us have passed, at every power-up and wake-up (doc/notes_power.md).

```
 vref 0.400 V --10k--> V-to-I: geometric trim divider --tap tree--> op-amp --> NMOS follower --> R_set (range)
                       follower drain --> lvt PMOS mirror --> NMOS mirror, regulated --iref (32 LSB)--+
                       (an OTA holds the mirror input's drain at the iref pin: no VDS follows vdd)    v
 bias: lvt cascode over the 32 reference units (er); vbp = iref node; vbc for the cascodes (pulled down
       by ibc, a copy of the V-to-I's fold); ready = a replica of one element's path above 90 % of ibc
 unit array (drawn): 255 + 32 unit pfet_01v8 sources, gates on vbp, 12 element nets
 d[7:0] --> decoder (3->7 thermometer, 5 binary; all off until ready) --> 12 drivers --> 12 switch cells --> out
                                                                                   \--> dump
```

Blocks, one hand-written SPICE subcircuit a file in `cells/`: `jewdac` (top), `jewdac_vtoi` (written
by `scripts/gen_vtoi.py`), `jewdac_opamp`, `jewdac_bias`, `jewdac_array` (written by
`scripts/gen_array.py` from its site map), `jewdac_swcell`, `jewdac_decoder`, `jewdac_driver`.
The unit array is drawn: `layout/array.tcl` (Magic Tcl on the kit's pfet_01v8 generator) places the
generator's site map, and the sign-off simulates its capacitance-only extraction. Benches are plain
ngspice decks in `benches/`, with the Python command benches for rct, the trim search and the model
(`benches/rct_bench.py`, `benches/trim_bench.py`, `benches/model_bench.py`); the rct and trim routines
are the `rct` package. Around the DAC: a behavioural model, `model/jewdac.va` (Verilog-A, compiled by
OpenVAF; doc/notes_model.md), whose parameters come from simulations of the transistor DAC at the same
corner; and its controller, `rtl/jewdac_ctrl.sv` (SystemVerilog: the data register, a trim register
for each range, the range bit, the power-down bit, ready's synchroniser and settle wait, the rct
sequencer and the mode-change waits), with its Icarus bench
`rtl/tb_jewdac_ctrl.sv` and an OpenROAD flow on sky130hd in `flow/`. The datasheet is
`doc/datasheet.md`, written by `make datasheet` from a sign-off run.

## Key figures

<!-- key figures: written by scripts/readme_table.py (make readme-table); do not edit by hand -->
Key figures of the sign-off run in `build/signoff/jewdac` (`signoff run signoff/jewdac.toml`, verdict SIGNOFF OPEN, checkout at commit b63a96bada50). Typ: at tt with nominal devices, or the median of the mismatch runs where the row has only those. Worst: the worst point over every corner and mismatch run that the row ran at, by its limit (the largest in magnitude where it has none), and where it was. Source: X the unit array from its capacitance-only extraction and the other blocks from their schematics, S schematics only. Every row, with its conditions and its least and greatest: the datasheet, doc/datasheet.md (section "Electrical characteristics"), and the sign-off's own table below.

| figure (row) | typ | worst | where | limit | unit | source |
|---|---|---|---|---|---|---|
| DNL, low range, 20 mismatch runs, unit array extracted (`dnl_lo`) | 0.1371 (median) | 0.2479 | tt sample 5 | <= 0.6 | LSB | X, `sweep_lo` |
| DNL, high range, 20 mismatch runs, unit array extracted (`dnl_hi`) | 0.07805 (median) | 0.1413 | tt sample 5 | <= 0.6 | LSB | X, `sweep_hi` |
| endpoint INL, low range, 20 mismatch runs (`inl_lo`) | 0.1893 (median) | 0.3508 | tt sample 12 | <= 1 | LSB | X, `sweep_lo` |
| endpoint INL, high range, 20 mismatch runs (`inl_hi`) | 0.1080 (median) | 0.1996 | tt sample 12 | <= 1 | LSB | X, `sweep_hi` |
| full-scale error after trim at 27 C, low range, each process and supply corner (`fs_trim_lo`) | 0.2555 | 0.8091 | ss_cold temp=27 | -1 to 1 | LSB | X, `trim_lo` |
| full-scale error after trim at 27 C, high range, each process and supply corner (`fs_trim_hi`) | 0.7861 | 0.7861 | tt temp=27 | -1 to 1 | LSB | X, `trim_hi` |
| full-scale error before trim, low range (inside the +-20 % trim span) (`untrimmed_lo`) | -1.806 | 13.84 | ff_hot temp=27 | -20 to 20 | % | X, `trim_lo` |
| full-scale error before trim, high range (inside the +-20 % trim span) (`untrimmed_hi`) | -2.235 | 13.30 | ff_hot temp=27 | -20 to 20 | % | X, `trim_hi` |
| full-scale move at -40 C or 85 C, 27 C trim kept, low range (`drift_lo`) | 7.782 | 7.979 | ss_cold temp=27 | reported | LSB | X, `trim_lo` |
| full-scale move at -40 C or 85 C, 27 C trim kept, high range (`drift_hi`) | 7.795 | 7.911 | ss_cold temp=27 | reported | LSB | X, `trim_hi` |
| output current move, output 0 to 0.7 V, code 255, high range, ss_cold (`compliance_hi`) |  | 0.007403 | ss_cold | <= 0.5 | LSB | X, `compliance` |
| 127 to 128 settling to 0.5 LSB, low range (`settle_lo`) | 16.03 | 16.03 | tt | <= 2000 | ns | X, `settle_lo` |
| 127 to 128 settling to 0.5 LSB, high range (`settle_hi`) | 15.94 | 15.94 | tt | <= 2000 | ns | X, `settle_hi` |
| static supply power less VDD times the array current, worse range (`power`) | 67.94 | 67.94 | tt | <= 150 | uW | X, `power` |
| INL rebuilt by rct against the full sweep, low range (`rct_lo`) | 1.111e-4 | 1.435e-4 | ss_cold | <= 0.1 | LSB | X, `rct_lo` |
| INL rebuilt by rct against the full sweep, high range (`rct_hi`) | 2.648e-4 | 3.622e-4 | ss_cold | <= 0.1 | LSB | X, `rct_hi` |
| supply current in power-down (tt and the slow corners) (`pd_supply`) | 0.03271 | 0.06270 | ss_hot | <= 1 | uA | X, `wakeup` |
| pd falling to ready (`wake_ready`) | 32.95 | 37.48 | ss_hot | <= 50 | us | X, `wakeup` |
<!-- end of key figures -->

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure with its conditions, min, typ
and max over the corners, its source (extraction, schematic, model, RTL or routed layout) and its run,
with the main curves; it was written by `make datasheet` from the run below.

The table is `build/signoff/jewdac/spec/table.md` of the sign-off run that `.ci/run` made on a clean
clone of commit b63a96b on 2026-12-21 (`signoff run signoff/jewdac.toml`, 8 cores, an empty HOME):
`.ci/run` exited 0 after 3,909 s (65 minutes, against the budget of 60: `signoff/pending`, row ci-time),
verdict SIGNOFF OPEN: 61 of 66 rows met; the five unmet rows are on `signoff/pending` with their figures
(the rails row of the 1 us power-up, the three 1 ms power-up rows, unit_sigma_lo), and the six planted
faults were each caught (faults check 6 of 6). `table.md` is build output, written by that command; the
commit after b63a96b changes documents only (this README, the datasheet written by that run's
`make datasheet`, signoff/pending's ci-time row). Every bench simulates the unit array from its
capacitance-only extraction; the other blocks are simulated from their schematics, which is why
signoff's Status column reads "on the schematic" (the controller's rows are its RTL and its routed
layout). Mismatch rows are 20 runs (5 for rct and the model) at the typical corner. The array's own
checks (`signoff run signoff/array.toml`, same run): SIGNOFF PASS, drc (Magic and KLayout) and lvs
clean, array_dnl_lo 0.270 LSB worst of 20 mismatch runs, area 26,367 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst \|DNL\| of the 255 transitions, low range, worst of 20 mismatch runs, unit array extracted once drawn | at most 0.6 | 0.24795 | LSB | tt sample 5 | 0.089563 | 0.24795 | met on the schematic |
| worst \|DNL\| of the 255 transitions, high range, worst of 20 mismatch runs, unit array extracted once drawn | at most 0.6 | 0.14135 | LSB | tt sample 5 | 0.051286 | 0.14135 | met on the schematic |
| worst \|endpoint INL\|, low range, worst of 20 mismatch runs | at most 1 | 0.35082 | LSB | tt sample 12 | 0.092945 | 0.35082 | met on the schematic |
| worst \|endpoint INL\|, high range, worst of 20 mismatch runs | at most 1 | 0.19956 | LSB | tt sample 12 | 0.052638 | 0.19956 | met on the schematic |
| worst \|endpoint INL\|, low range, at every corner | at most 1 | 0.00013732 | LSB | ss_cold | 0.00010127 | 0.00013732 | met on the schematic |
| worst \|endpoint INL\|, high range, at every corner | at most 1 | 0.00035237 | LSB | ss_cold | 0.00026425 | 0.00035237 | met on the schematic |
| stretch: low-range endpoint INL within 0.5 LSB, worst of 20 mismatch runs | at most 0.5 | 0.35082 | LSB | tt sample 12 | 0.092945 | 0.35082 | met on the schematic (stretch) |
| full-scale error after trim, low range, at 27 C at each process and supply corner | at least -1, at most 1 | 0.80905 | LSB | ss_cold temp=27 | 0.25548 | 0.80905 | met on the schematic |
| full-scale error after trim, high range, at 27 C at each process and supply corner | at least -1, at most 1 | 0.78611 | LSB | tt temp=27 | -0.13918 | 0.78611 | met on the schematic |
| full-scale error before trim (trim at its unity-gain code), low range: inside the +-20% trim span | at least -20, at most 20 | 13.836 | % | ff_hot temp=27 | -12.871 | 13.836 | met on the schematic |
| full-scale error before trim (trim at its unity-gain code), high range: inside the +-20% trim span | at least -20, at most 20 | 13.3 | % | ff_hot temp=27 | -13.216 | 13.3 | met on the schematic |
| reported: largest full-scale move from its 27 C value at -40 C and 85 C, trim set at 27 C, low range | no limit | 7.7816 | LSB | tt temp=27 | 7.3935 | 7.9787 | measured on the schematic (stretch) |
| reported: largest full-scale move from its 27 C value at -40 C and 85 C, trim set at 27 C, high range | no limit | 7.795 | LSB | tt temp=27 | 7.5216 | 7.9109 | measured on the schematic (stretch) |
| high range, code 255: largest move of the output current as the output goes from 0 to 0.7 V | at most 0.5 | 0.0074026 | LSB | ss_cold | 0.0074026 | 0.0074026 | met on the schematic |
| code 127 to 128, low range: time from the input edge until the output stays within 0.5 LSB of its final value | at most 2000 | 16.032 | ns | tt | 15.704 | 16.032 | met on the schematic |
| code 127 to 128, high range: time from the input edge until the output stays within 0.5 LSB of its final value | at most 2000 | 15.94 | ns | tt | 15.614 | 15.94 | met on the schematic |
| reported: midscale (127 to 128) glitch area at the output, low range | no limit | 0.64071 | pV*s | tt | 0.3783 | 0.73644 | measured on the schematic (stretch) |
| reported: midscale (127 to 128) glitch area at the output, high range | no limit | 2.475 | pV*s | tt | 1.8113 | 2.964 | measured on the schematic (stretch) |
| supply power less VDD times the array current sent to out or dump, worse of the two ranges, static | at most 150 | 67.938 | uW | tt | 67.938 | 67.938 | met on the schematic |
| largest \|INL rebuilt by rct - INL of the full sweep\| over all codes, low range, at every corner | at most 0.1 | 0.00014352 | LSB | ss_cold | 0.00010652 | 0.00014352 | met on the schematic |
| largest \|INL rebuilt by rct - INL of the full sweep\| over all codes, high range, at every corner | at most 0.1 | 0.00036223 | LSB | ss_cold | 0.00026484 | 0.00036223 | met on the schematic |
| as rct_lo, on five mismatch runs at typical | at most 0.1 | 0.0001167 | LSB | tt sample 3 | 0.00010762 | 0.0001167 | met on the schematic |
| as rct_hi, on five mismatch runs at typical | at most 0.1 | 0.00027216 | LSB | tt sample 3 | 0.00025535 | 0.00027216 | met on the schematic |
| largest \|model INL - transistor INL\| over all codes, low range, model parameters from block simulations at the same corner | at most 0.15 | 2.0205e-05 | LSB | ss_hot | 5.9304e-06 | 2.0205e-05 | met on the schematic |
| largest \|model INL - transistor INL\| over all codes, high range, model parameters from block simulations at the same corner | at most 0.15 | 6.6376e-05 | LSB | ss_hot | 3.1943e-05 | 6.6376e-05 | met on the schematic |
| worst setup slack of the routed controller at 10 MHz, the worse of the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, OpenRCX parasitics; setup_slack_slow_ns and setup_slack_fast_ns are printed beside it | at least 0 | 74.423 | ns | tt | 74.423 | 74.423 | met |
| worst hold slack of the routed controller (register hold, removal of the asynchronous resets, output hold), the worse of the two Liberty corners; hold_slack_slow_ns and hold_slack_fast_ns are printed beside it | at least 0 | 0.1413 | ns | tt | 0.1413 | 0.1413 | met |
| design-rule violations left by the detailed router in the routed controller | at most 0 | 0 | count | tt | 0 | 0 | met |
| violations in the flow's KLayout DRC of the controller's GDS (the stock sky130hd deck: back-end and grid rules; its front-end rules are off) | at most 0 | 0 | count | tt | 0 | 0 | met |
| signal nets of two or more pins without a routed wire in the controller's final database | at most 0 | 0 | count | tt | 0 | 0 | met |
| reported: standard cells of the routed controller, buffers and clock tree included, well taps and fillers not | no limit | 654 | cells | tt | 654 | 654 | measured (stretch) |
| reported: core area of the controller's die | no limit | 16583 | um2 | tt | 16583 | 16583 | measured (stretch) |
| reported: the vref pin's input resistance (the trim divider and the op-amp's gate), code 255, trim 28, both ranges, reference through the specified 10 kOhm | no limit | 399.39 | kOhm | tt | 354.44 | 465.39 | measured on the schematic (stretch) |
| reported: change of full scale with the reference's source resistance, from 0 to 20 kOhm, per kOhm, in % of full scale at 10 kOhm, the worse range (the trim at 27 C takes out the specified 10 kOhm's share) | no limit | -0.2438 | %/kOhm | tt | -0.27376 | -0.20997 | measured on the schematic (stretch) |
| endpoint INL of the 256-code sweep, low range, nominal devices, trimmed at 27 C; whether the DAC works at all is judged from the same run by the rows f2_i0_lo/hi and f2_fs_lo/hi (F2) | at most 1 | 0.00011301 | LSB | tt | 0.00011301 | 0.00011301 | met on the schematic |
| endpoint INL of the 256-code sweep, high range, nominal devices, trimmed at 27 C; whether the DAC works at all is judged from the same run by the rows f2_i0_lo/hi and f2_fs_lo/hi (F2) | at most 1 | 0.00026627 | LSB | tt | 0.00026627 | 0.00026627 | met on the schematic |
| worst \|DNL\| of the 256-code sweep, low range, nominal devices | at most 0.6 | 2.7788e-06 | LSB | tt | 2.7788e-06 | 2.7788e-06 | met on the schematic |
| worst \|DNL\| of the 256-code sweep, high range, nominal devices | at most 0.6 | 5.0352e-06 | LSB | tt | 5.0352e-06 | 5.0352e-06 | met on the schematic |
| \|I(0)\| of the 256-code sweep, low range, nominal devices, each corner: a dead or inverted element leaves current at code 0 (F2) | at most 0.5 | 0.0082639 | LSB | ff_hot | 0.0065838 | 0.0082639 | met on the schematic |
| I(255) of the 256-code sweep against nominal full scale, low range, after the 27 C trim, each corner: a DAC whose full scale is this far off does not work (F2) | at least -25, at most 25 | 3.2198 | % | ss_cold | -2.8116 | 3.2198 | met on the schematic |
| as f2_i0_lo, in each of the 20 mismatch runs of the linearity rows | at most 0.5 | 0.0073158 | LSB | tt sample 1 | 0.0073158 | 0.0073158 | met on the schematic |
| as f2_fs_lo, in each of the 20 mismatch runs of the linearity rows | at least -25, at most 25 | 0.32016 | % | tt sample 11 | -0.25534 | 0.32016 | met on the schematic |
| \|I(0)\| of the 256-code sweep, high range, nominal devices, each corner: a dead or inverted element leaves current at code 0 (F2) | at most 0.5 | 0.002066 | LSB | ff_hot | 0.0016459 | 0.002066 | met on the schematic |
| I(255) of the 256-code sweep against nominal full scale, high range, after the 27 C trim, each corner: a DAC whose full scale is this far off does not work (F2) | at least -25, at most 25 | -3.1569 | % | ss_hot | -3.1569 | 2.7946 | met on the schematic |
| as f2_i0_hi, in each of the 20 mismatch runs of the linearity rows | at most 0.5 | 0.0018289 | LSB | tt sample 1 | 0.0018289 | 0.0018289 | met on the schematic |
| as f2_fs_hi, in each of the 20 mismatch runs of the linearity rows | at least -25, at most 25 | -0.31092 | % | tt sample 6 | -0.31092 | 0.26956 | met on the schematic |
| the trim search, low range: 1 when the walk reached trim code 0 or 63 without a sign change of the full-scale error and more than half a trim step off (out of span, F8), else 0; the end code's error is then fs_err_lsb | at most 0 | 0 | count | tt temp=27 | 0 | 0 | met on the schematic |
| the trim search, high range: 1 when the walk reached trim code 0 or 63 without a sign change of the full-scale error and more than half a trim step off (out of span, F8), else 0; the end code's error is then fs_err_lsb | at most 0 | 0 | count | tt temp=27 | 0 | 0 | met on the schematic |
| every one of the 63 steps of full scale between neighbouring trim codes, both ranges, code 255, against the ladder's geometric law (1.5^(1/63) a code), in units of that step: a stuck or swapped trim bit gives 1 or more; the trim search alone does not see it where the part's code is still reached (design failure notes, entry 43) | at most 0.25 | 0.004617 | step | tt | 0.004617 | 0.004617 | met on the schematic |
| full-scale error at 27 C after the 27 C trim, in the compliance run; the bench also stops on a miss | at least -1, at most 1 | -0.13918 | LSB | ss_cold | -0.13918 | -0.13918 | met on the schematic |
| smallest VSD - VDsat of the units and cascodes, code 255, out at 0.7 V, both ranges, trim 0 and 63, from node voltages against one-unit replicas (review finding R4) | at least 50 | 179.35 | mV | ss_cold | 179.35 | 179.35 | met on the schematic |
| smallest VDS - VDsat of the follower, the lvt fold mirror, the NMOS sink mirror and its regulator, both ranges, trim 0 and 63 | at least 50 | 101.36 | mV | ss_cold | 101.36 | 101.36 | met on the schematic |
| smallest VDD - V(op-amp output) of the V-to-I, both ranges, trim 0 and 63 | at least 200 | 465.24 | mV | ss_cold | 465.24 | 465.24 | met on the schematic |
| iref 20 us after supply ramps of 1 us and 100 us, against its DC value, both ranges, trim 0 and 63 (review finding F7) | at most 0.5 | 0.00023478 | % | ss_hot | 0.00010467 | 0.00023478 | met on the schematic |
| smallest phase margin of the V-to-I's main loop and its mirror regulator's loop, Tian's injection with every load in place, trim 0, 28 and 63, both ranges (review findings F9, R5) | at least 60 | 70.243 | deg | ff_hot | 70.243 | 77.78 | met on the schematic |
| sigma(I)/I of 64 unit copies on the low range's vbp, in every one of 20 mismatch runs (review finding F5) | at most 1.5 | 1.6781 | % | tt sample 6 | 0.99535 | 1.6781 | missed on the schematic |
| reported: sigma(I)/I of 64 unit copies on the high range's vbp, 20 mismatch runs | no limit | 0.6869 | % | tt sample 1 | 0.62559 | 0.90328 | measured on the schematic (stretch) |
| decoder and drivers at DC over all 256 codes: outputs not within 10 % of vdd of their logic level | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| where sw and swb cross on every switching edge, as a share of vdd: low, so both switches conduct at the crossing (make before break) | at most 0.2 | 0.11816 | of vdd | ff_hot | 0.044462 | 0.11816 | met on the schematic |
| low range, trimmed once at 1.80 V and 27 C: the larger move of full scale at 1.62 or 1.98 V from its 1.80 V value, logic at the supply the part sees, each corner's process (review finding R1) | at most 0.5 | 0.017502 | LSB | ss_cold temp=27 | 0.014027 | 0.017502 | met on the schematic |
| as fs_supply_lo, high range (review finding R1) | at most 0.5 | 0.00721 | LSB | ss_cold temp=27 | 0.0058388 | 0.00721 | met on the schematic |
| reported: full-scale supply coefficient, low range, trimmed at 1.80 V; fs_err_162_lsb and fs_err_198_lsb are printed beside it | no limit | 0.083722 | LSB/V | tt temp=27 | 0.074505 | 0.092741 | measured on the schematic (stretch) |
| reported: as fs_supply_coef_lo, high range | no limit | 0.016079 | LSB/V | tt temp=27 | 0.011817 | 0.031938 | measured on the schematic (stretch) |
| reported: charge delivered to the load beyond an ideal current step from I127 to I128 at the input edge, low range (signed; design review R2) | no limit | -0.12676 | fC | tt | -0.15538 | -0.067576 | measured on the schematic (stretch) |
| reported: charge delivered to the load beyond an ideal current step from I127 to I128 at the input edge, high range (signed; design review R2) | no limit | -0.46673 | fC | tt | -0.58683 | -0.33037 | measured on the schematic (stretch) |
| reported: range change high to low at code 255, trim code changing with the range (each range at its 27 C code): time from the edge until the output stays within 0.5 LSB of the low range's operating point (design review R2) | no limit | 9.5042 | us | tt | 9.5042 | 10.641 | measured on the schematic (stretch) |
| reported: range change low to high at code 255, trim code changing with the range: time from the edge until the output stays within 0.5 LSB of the high range's operating point (design review R2) | no limit | 5.1183 | us | tt | 5.1183 | 6.5252 | measured on the schematic (stretch) |
| reported: time ready spends low after the range change low to high of range_settle_lohi (iref jumps four times while vbp lags; every element is on dump meanwhile and the controller waits its settle wait again from ready's next rise) | no limit | 0 | us | tt | 0 | 3.6817 | measured on the schematic (stretch) |
| reported: time ready spends low after the range change high to low of range_settle_hilo (0: it stays high) | no limit | 0 | us | tt | 0 | 0 | measured on the schematic (stretch) |
| reported: one-code trim step at code 255, low range, the slower of 28 to 29 and 29 to 28: time from the edge until the output stays within 0.5 LSB of the new code's operating point (design review R2) | no limit | 2.2587 | us | tt | 2.2587 | 2.5422 | measured on the schematic (stretch) |
| reported: 32-code trim step 60 to 28 (the slower direction) at code 255, low range: time from the edge until the output stays within 0.5 LSB of the new code's operating point (design review R2) | no limit | 7.3623 | us | tt | 7.3623 | 8.4458 | measured on the schematic (stretch) |
| largest \|model INL - transistor INL\| over all codes, low range, each of five mismatch runs at typical; the transistor's own INL is printed beside it (sweep_inl_lsb) | at most 0.15 | 6.4586e-06 | LSB | tt sample 3 | 4.1307e-06 | 6.4586e-06 | met on the schematic |
| as model_lo_mc, high range | at most 0.15 | 3.3757e-05 | LSB | tt sample 5 | 2.9772e-05 | 3.3757e-05 | met on the schematic |
| failures of the controller's Icarus bench: every output in every cycle against the reference model, the 23 rct codes in order with their holds and sample strobes, reset values and waits, d held at 0 until the synchronised ready and the settle wait have passed at power-up, wake-up and after reset, power-down, rct runs aborted by ready's fall, refused writes and starts, and 2000 seeded random operations with ready moved by a model of the analog block | at most 0 | 0 | count | tt | 0 | 0 | met |
| supply ramp 0 to vdd in 1 us, codes 255 and 0 held at the pins from the start, both ranges, trim 28: largest output current above its final value, in nominal LSB of the range (code 0 with this ramp is the reported powerup_peak0: the ramp's displacement current reaches the sensor before the logic is valid) (design review S1) | at most 1 | 0.34458 | LSB | ff_hot | 0.25331 | 0.34458 | met on the schematic |
| the power-up runs of powerup_overshoot: largest excursion of a saved node (vbp, vbc, er, the 12 element nets, two switch sources, the V-to-I's ng, nd, fd, oa, ea, the ready comparison, ibc, out, ready) above vdd or below ground (design review S1) | at most 0.1 | 0.48498 | V | tt | 0.33571 | 0.48498 | missed on the schematic |
| the power-up runs of powerup_overshoot, codes 255 and 0: largest \|output - final value\| from the controller's release (ready's rise plus its settle wait of 20 us) to the end of the run (design review S4, P3) | at most 0.5 | 0.00040481 | LSB | ss_hot | 0.00013425 | 0.00040481 | met on the schematic |
| reported: largest output current at code 0 during the 1 us supply ramp's power-up, the worse range, in nominal LSB of the range; powerup_disp0 is how much of it the ramp's displacement current alone gives | no limit | 3.356 | LSB | tt | 2.169 | 9.7461 | measured on the schematic (stretch) |
| reported: the same 1 us ramp at code 0, low range, with pd held high (no bias current, nothing steered): the largest output current, which is the ramp's C dV/dt through the output switches' drain junctions and overlap, in low-range LSB | no limit | 3.3633 | LSB | tt | 2.1756 | 9.7544 | measured on the schematic (stretch) |
| reported: time from the end of the 1 us supply ramp to ready's rise, the slowest of both ranges and codes 255 and 0 | no limit | 22.937 | us | tt | 21.871 | 26.45 | measured on the schematic (stretch) |
| supply ramp 0 to vdd in 1 ms, codes 255 and 0 held at the pins, both ranges, trim 28: largest output current above its final value, in nominal LSB of the range (design review S1) | at most 1 | 19.874 | LSB | ss_cold | 0.03042 | 19.874 | missed on the schematic |
| the 1 ms power-up runs: largest excursion of a saved node above vdd or below ground (as powerup_rails) | at most 0.1 | 0.70708 | V | tt | 0.55944 | 0.70708 | missed on the schematic |
| the 1 ms power-up runs: largest \|output - final value\| from the controller's release (ready's rise plus 20 us) to the end of the run | at most 0.5 | 15.386 | LSB | ss_cold | 5.8077 | 15.386 | missed on the schematic |
| the 1 ms power-up runs at code 0, both ranges: largest output current, in nominal LSB of the range | at most 0.5 | 0.007681 | LSB | tt | 0.0014761 | 0.007681 | met on the schematic |
| supply current in power-down, both ranges, code 255, entered from the running DAC (19 to 24 us after pd rose); the logic's share (decoder and drivers) is printed beside it as pd_logic_ua (design review P4) | at most 1 | 0.0627 | uA | ss_hot | 0.0064921 | 0.0627 | met on the schematic |
| as pd_supply, at ff_hot | at most 10 | 6.8829 | uA | ff_hot | 6.8829 | 6.8829 | met on the schematic |
| \|current out of out\| in power-down, both ranges, code 255, into the 4 kOhm sensor (design review P4) | at most 1 | 0.51852 | nA | ff_hot | 0.4131 | 0.51852 | met on the schematic |
| wake-up from the power-down state (24 us of power-down entered from running; an operating point with pd high does not converge at ss_hot): time from pd falling to ready's rise, both ranges, code 255 (design review P4) | at most 50 | 37.483 | us | ss_hot | 30.337 | 37.483 | met on the schematic |
| wake-up: largest \|output - final value\| from the controller's release (ready's rise plus 20 us) to the end of the run (65 us after pd fell), both ranges, code 255 (design review P3, P4) | at most 0.5 | 0.0004046 | LSB | ss_hot | 0.00013532 | 0.0004046 | met on the schematic |

The model against the transistors (rows model_*): the largest |model INL - transistor INL| is 5.9e-6
to 6.6e-5 LSB over the corners (nominal devices) and at most 3.4e-5 LSB in the five mismatch runs, where
the transistors' own worst INL was 0.14 to 0.33 LSB (low range) and 0.080 to 0.19 LSB (high range):
the model follows a real bow (the model's parameters still come from the same DAC's codes: design review
S2, stage 5). The controller: its bench 0 failures; routed at 10 MHz on sky130hd, 654 cells on
16,583 um2, worst setup slack 74.4 ns and hold slack 0.14 ns over the slow and fast corners, no router or
KLayout DRC violation, no unrouted net.

Power sequence and mode changes (the rows above; the whole DAC on transistors, nominal devices; the
controller's waits are set from them): after a 1 us supply ramp `ready` rises 21.9 to 26.4 us after the
end of the ramp, and the output is within 4.0e-4 LSB of its final value from ready plus the controller's
20 us on; on the way up it rises at most 0.34 LSB above its final value at code 255. At code 0 it peaks at
2.2 to 9.7 LSB (the worse range), and the same ramp with pd held high gives 2.2 to 9.8 LSB: the code-0
peak is the ramp's displacement current through the output switches' junctions and overlap, before the
logic is valid. The switch source x of u1 goes up to 0.48 V below ground on the way (row powerup_rails,
on `signoff/pending`). With a 1 ms ramp, `ready` rises at about 1.2 V, before the DAC regulates, and the
release falls mid-ramp (three rows on `signoff/pending`; design failure notes, entry 55). In power-down
the supply current is 6.5 to 63 nA at tt and the slow corners and 6.9 uA at ff_hot (the decoder and
drivers' leakage, 6.3 uA), the output leaks 0.41 to 0.52 nA, and after pd falls `ready` rises in 30 to
37.5 us. A range change settles to 0.5 LSB in 10.6 us (high to low) and 6.5 us (low to high; `ready`
falls for up to 3.7 us meanwhile, at ss_hot and ff_hot), a one-code trim step in 2.5 us and a 32-code
trim step in 8.4 us; the controller waits 20 us after a range or trim write. The supply coefficient after
one trim at 1.80 V is 0.07 to 0.09 LSB/V (low range) and 0.012 to 0.032 LSB/V (high range). The vref pin
loads the reference with 354 to 465 kOhm, and full scale moves by -0.21 to -0.27 % per kOhm of the
reference's source resistance.

The array, from `make layout` in the same run (computed from the drawn metal and the site map, not
simulated): vdd drop at 64 uA 0.0042 mV (F10: <= 0.1 mV); a 1 %/mm linear gradient in the worst
direction 0.0001 LSB INL and DNL; a 1 % bowl from centre to corner 0.011 LSB INL, 0.013 LSB DNL.

![unit array](doc/img/jewdac_array.png)

## Use

The tools: ngspice, Magic, KLayout's Python module (`$PYTHON_EXE`), OpenVAF (the model), Icarus
Verilog (the controller's bench), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the
controller's flow), `signoff` (the sign-off tool of this workplace, which the project needs) and the
sky130A kit under `$PDK_ROOT`, all on the machine. The Python packages that the project imports are
numpy (rct, the benches, the scripts), scipy (the site-map search and the vdd mesh in `layout/`),
pytest (the tests) and matplotlib (the datasheet's plots):

    python3 -m pip install numpy scipy pytest matplotlib

`make` alone lists the targets (and exits 0). The main job, a transistor DC sweep of all 256 codes of
the whole DAC at one corner:

    make sim CORNER=tt RANGE=hi

(`CORNER` is a corner of `signoff/jewdac.toml`, tt, ss_cold, ss_hot or ff_hot; `ss` and `ff` stand for
`ss_cold` and `ff_hot`; `RANGE` is `lo` or `hi`.) The benches simulate the unit array from the extraction
of its drawn layout, so `make sim`, `make rct` and `make trim` depend on `build/layout/jewdac_array.gds`
(`make layout`) and `build/extracted/jewdac_array.spice` (`signoff extract signoff/array.toml`) as files:
on a fresh clone they draw and extract the array first (25 s on 2026-12-21), and they leave both alone
while present and newer than their sources. Each says what it runs, prints a progress line every 20 s
(what is done, from the files in its run folder), then a summary and how long it took. `make sim` writes
the 256 currents as a measurement file under `build/sim/` that `python3 -m rct FILE --range hi --sweep`
reads. `make sim CORNER=tt RANGE=hi` took 132 s on 2026-12-21 on a machine otherwise idle but for
one other ngspice run, the array's extraction included; a plain ngspice run of the same deck with
time stamps on its output lines took 122 s: netlist load 24 s, the 27 C trim walk 32 s, the 256-code
.dc 56.5 s, the output-conductance check 9 s. The same for the low range's deck took 143 s, its .dc
79 s, over the architecture's 60 s budget (on `signoff/pending`, attempts in `doc/failures.md`, entry 1). The sweep
holds the load node on the straight line and prints the bound on what that can move
(`hold_error_lsb`, at most 2.2e-4 LSB in the sign-off run). At the fast, cold case of the design review's
R6 (ff, 1.98 V, -40 C, a scratch corner of a configuration copied from signoff/jewdac.toml) the
high-range sweep bench had not finished when its 30 minutes ran out on 2026-12-21: 261 gmin
fall-backs (pending, as `sweep-fast-cold`). `make rct` runs the reduced-code measurement against the full sweep in one
session and prints the code-to-element map, the element weights, the rebuilt DNL, INL and full scale, the
trim code that the geometric law predicts from that full scale (`trim_predicted`; `python3 -m rct FILE`
prints it too), and how far rct's INL is from the sweep's. `make trim` runs the trim search on the part:
rct at trim 28, the predicted code, the walk to the sign change of the full-scale error, which confirms
the prediction or moves from it, and the drift at -40 C and 85 C with the code kept; its summary lists
every code the walk simulated. With the working tree's power-down cells of 2026-12-21, two of them at
once on a shared machine, `make sim CORNER=tt RANGE=hi` took 332 s (the array's extraction before it
not counted) and `make rct CORNER=tt RANGE=hi` 276 s; `make trim CORNER=tt RANGE=hi` stopped after 228 s
with its error, at the drift's -40 C point, which did not converge with those cells (the walk had kept
trim 32, the predicted code). `make full-sweep` all 256
codes over 20 mismatch runs in both ranges (summary in `doc/full_sweep.md`; the committed one is
written from the sign-off run of commit 2e457c1, which runs the same 40 sweeps). `make layout` draws the
unit array and prints its area, the vdd drop (F10) and the gradients' INL and DNL (R3), computed from
the drawn metal and the site map; `make pex` extracts it. `make model` compiles the Verilog-A model
to `build/model/jewdac.osdi` (and says so where OpenVAF is missing). `make rtl-bench` runs the
controller's Icarus bench against the reference model in the bench (`rtl_failures = 0` when it passes);
`make flow` takes the controller from RTL to GDS on sky130hd under `build/flow` (`make flow-bench` runs
it from scratch with the KLayout DRC and prints the slacks at the slow and fast corners, violations and
unrouted nets); the flow's own `make lvs` fails as installed on sky130hd and is not run.
`make datasheet` writes `doc/datasheet.md` and its plots under `doc/img/` from the last sign-off run
(`spec/values.csv` and the benches' output under `build/signoff/jewdac/`), and fails with a message
where there is none, or where the run lacks a power-up or power-down row at one of its corners. The
datasheet opens with the design (what it is, its blocks, its pins) and ends with its provenance; its open
items are every row of `signoff/pending` and every open entry of the design failure notes. `make
readme-table` writes the key figures above from the same run.

### The DAC in your own deck

`cells/jewdac_blocks.spice` includes every block. Its paths are relative to itself, and ngspice (45, on
this machine) looks for a relative `.include` in the folder of the file that holds the line first, so it
works from any working directory. `doc/user_deck.sp` is a whole plain deck, run from anywhere with
`ngspice -b doc/user_deck.sp`: the typical corner's models, the DAC, 0.400 V through 10 kOhm at `vref`,
4 kOhm || 5 pF at `out`, high range, trim 28, `pd` low, and the output current at codes 0, 1, 127,
128 and 255 in one `.dc` (62.57 uA at code 255 untrimmed, `ready` high, on 2026-12-21; about 1 to 2
minutes, most of it gmin stepping). The top cell's ports:

    xdac vdd vss vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready jewdac

`pd` is a logic input (high: power-down; tie it low to run) and `ready` a logic output (high once the
bias is up; while it is low every element sits on `dump`). The include takes the unit array's schematic,
`cells/jewdac_array.spice`, which is committed and checked against the drawn array by LVS; the sign-off
simulates the capacitance-only extraction of the drawn array, `build/extracted/jewdac_array.spice`
(`make pex`, not committed), which holds the same 287 units and adds the dummies (no current) and 119
wiring capacitors. DC figures are the same from either (code 255, trim 28, tt, high range: 62.5696 uA
from the schematic in `doc/user_deck.sp`, 62.5698 uA from the extraction in `make rct`'s run, 0.001 LSB
apart); for transients as the sign-off ran them, put `.include ../build/extracted/jewdac_array.spice`
in place of the array's line in the include.

The models: the sign-off loads the kit's combined models, `$PDK_ROOT/sky130A/libs.tech/combined`;
`libs.tech/ngspice/sky130.lib.spice` holds the kit's older models, which gave a res_high_po 2.3 % and
an nfet_01v8 1.4 % apart from them at tt, and load in about 40 s against 5. ngspice expands `$PDK_ROOT`
in these paths. The kit's `.lib` sections `ss` and `ff` keep typical resistors and capacitors, while the
sign-off's slow corners take the kit's high resistor and capacitor parameters and its fast corner the
low ones, so `.lib ... ss` alone does not reproduce ss_cold or ss_hot (a res_high_po drew 13.8 % more
current under it than under the sign-off's ss corner's lines). The lines for each corner of the datasheet, as the sign-off writes
them into every run's deck:

tt (1.80 V, 27 C):

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .temp 27
    .param vdd = 1.8

ss_cold (1.62 V, -40 C; ss devices, high resistors and capacitors):

    .param MC_MM_SWITCH=0
    .param MC_PR_SWITCH=0
    .param corner_factor=1
    .param process_mc_factor=1
    .param mismatch_factor=1
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
    .temp -40
    .param vdd = 1.62

ss_hot (1.62 V, 85 C): the lines of ss_cold with `.temp 85`. ff_hot (1.98 V, 85 C; ff devices, low
resistors and capacitors): the lines of ss_cold with `fet_ss` and `corners/ss` made `fet_ff` and
`corners/ff`, every `high` made `low`, `.temp 85` and `.param vdd = 1.98`. The datasheet writes out the
lines of every corner from the configuration.

The sign-off runs ngspice without its HSPICE compatibility mode (`signoff/jewdac.toml`, [spice] init:
`unset ngbehavior`; the configuration says why: the same results, and far fewer gmin fall-backs in the
sweep). The mode is read before the netlist, so a deck cannot turn it off itself: run ngspice without a
`.spiceinit` that sets `ngbehavior` (the kit's spinit sets `ngbehavior=hsa`), for example with
`ngspice -n -b DECK`. `doc/user_deck.sp` stops with an error where it is set.

The tests:

    make test

runs the Python tests (pytest: rct, the trim search, the site map, the datasheet's input checks), then
the sign-off, `signoff run signoff/jewdac.toml`. CI (`.ci/run`) first draws the array (`make layout`)
and signs it off alone (`signoff run signoff/array.toml`: drc, lvs, pex and its own rows), compiles the
model (`make model`), runs `make test`, writes the datasheet from that run (`make datasheet`, in the
CI's checkout), prints `signoff/pending` and its own elapsed time.

## Sign-off

Every locked row of the specification is in `signoff/jewdac.toml`, which simulates the unit array from
its extraction (capacitance only) and the other blocks from their schematics; the array's layout checks
are in `signoff/array.toml`. The same configuration runs the controller's bench and flow (command
benches that no analog corner bears on, rows at tt) and four planted faults, each a patch under
`tests/faults/` whose first lines say it is a deliberate test bug: b4's switch driven with the wrong
polarity (must fail `function_lo`), the b3 and b4 nets swapped in the drawn array (`function_hi_dnl`),
trim bit t2 stuck high (`trim_law`) and the rct sequencer skipping a code (`rtl_failures`). What is not met or not built yet is listed, with its reason and figure, in
`signoff/pending`, which CI prints. The last line of `signoff run` is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Documents, all in `doc/`: `datasheet.md` (generated by `make datasheet`), `review.md` (every review
finding, F1 to F10, R1 to R7 and N1 to N5, and the stage 3 parts, and what covers each),
`design_review.rst` (cases of the second review that held), `failures.md` (design failures met, cause
and fix), `notes_*.md` (design notes with their figures: V-to-I, array, layout, logic, dynamics, model),
`full_sweep.md` (the 20 mismatch runs of the sweep, written by scripts/full_sweep_summary.py from the
sign-off run of 2e457c1; the run of 277df27 gives the same file), `img/` (the layout and the datasheet's plots, each written by its generator).
