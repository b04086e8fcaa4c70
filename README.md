# jewdac

jewdac is an 8-bit segmented current-steering excitation DAC for resistive-sensor front ends on
SKY130. It drives a sensor (modelled as 4 kOhm || 5 pF) with 0 to 16 uA or 0 to 64 uA in 256 steps,
from a 0.400 V reference, on a 1.62 to 1.98 V supply over -40 to 85 C. 255 unit PMOS sources in
a common-centroid array are steered to the output or to a dump node by 12 cascoded switch cells
(5 binary LSB elements and 7 unary MSB elements). A 6-bit gain trim for each range is set from a
reduced-code linearity measurement (rct): 23 codes, one transition per element, MSB transitions
first, from which DNL and INL of all 255 transitions are rebuilt. A power-down pin `pd` cuts every
bias current, and a supply detector does the same while the supply is below the DAC's operating range
or the reference is absent; a `ready` output says when the DAC can run, and while it is low every
element sits on dump; the controller holds the data code at 0 until `ready` and a settle wait of 20 us
have passed, at every power-up and wake-up (design notes "jewdac: power sequence, ready and
power-down").

<!-- coverage: written by scripts/readme_table.py (make readme-table); do not edit by hand -->
What the sign-off covers (the run in `build/signoff/jewdac`, verdict SIGNOFF OPEN): the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C; high resistors and capacitors), ss_hot (ss, 1.62 V, 85 C; high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C; low resistors and capacitors). Mismatch is simulated at tt only: 20 runs for `detector`, `sweep_hi`, `sweep_lo`, `unit_mismatch`; 5 runs for `model_hi`, `model_lo`, `rct_hi`, `rct_lo`. The fast cold corner (ff, 1.98 V, -40 C) is not one of them: its sweep is open (`signoff/pending`, row sweep-fast-cold). Full scale is trimmed at 27 C; with that trim code kept it moves 7.397 to 7.979 LSB from its 27 C value at -40 C or 85 C (rows drift_lo, drift_hi).
<!-- end of coverage -->

Stage 5 compensates the full scale's move over temperature. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives every figure with its conditions, its source and its run.

```
 vref 0.400 V --10k--> V-to-I: geometric trim divider --tap tree--> op-amp --> NMOS follower --> R_set (range)
                       follower drain --> lvt PMOS mirror --> NMOS mirror, regulated --iref (32 LSB)--+
                       (an OTA holds the mirror input's drain at the iref pin: no VDS follows vdd)    v
 supply detector: a divider of vdd against vref, and vref present --> pdi (internal power-down; also pd)
 bias: lvt cascode over the 32 reference units (er); vbp = iref node; vbc for the cascodes (pulled down
       by ibc, a copy of the V-to-I's fold); ready: pdi low and a replica of one element's path at 90 %
 unit array (drawn): 255 + 32 unit pfet_01v8 sources, gates on vbp, 12 element nets
 d[7:0] --> decoder (3->7 thermometer, 5 binary; all off until ready) --> 12 drivers --> 12 switch cells --> out
                                                                                   \--> dump
```

Blocks, one hand-written SPICE subcircuit a file in `cells/`: `jewdac` (top), `jewdac_vtoi` (written
by `scripts/gen_vtoi.py`), `jewdac_opamp`, `jewdac_bias`, `jewdac_array` (written by
`scripts/gen_array.py` from its site map), `jewdac_swcell`, `jewdac_decoder`, `jewdac_driver`,
`jewdac_detector` (the supply detector).
The unit array is drawn: `layout/array.tcl` (Magic Tcl on the kit's pfet_01v8 generator) places the
generator's site map, and the sign-off simulates its capacitance-only extraction. Benches are plain
ngspice decks in `benches/`, with the Python command benches for rct, the trim search and the model
(`benches/rct_bench.py`, `benches/trim_bench.py`, `benches/model_bench.py`); the rct and trim routines
are the `rct` package. Around the DAC: a behavioural model, `model/jewdac.va` (Verilog-A, compiled by
OpenVAF; design notes "Behavioural model"), whose parameters come from simulations of the transistor
DAC at the same corner; and its controller, `rtl/jewdac_ctrl.sv` (SystemVerilog: the data register, a
trim register for each range, the range bit, the power-down bit, ready's synchroniser and settle wait,
the rct sequencer and the mode-change waits), with its Icarus bench `rtl/tb_jewdac_ctrl.sv` and an
OpenROAD flow on sky130hd in `flow/`.

## Key figures

<!-- key figures: written by scripts/readme_table.py (make readme-table); do not edit by hand -->
Key figures of the sign-off run in `build/signoff/jewdac` (`signoff run signoff/jewdac.toml`, verdict SIGNOFF OPEN), made in a checkout of commit a6aa1c5a1b86, with uncommitted changes to doc/datasheet.md, doc/img/ds_compliance.png, doc/img/ds_linearity_hi.png, doc/img/ds_linearity_lo.png, doc/img/ds_powerup.png, doc/img/ds_settle.png, doc/img/ds_trim.png. Typ: at tt with nominal devices, or the median of the mismatch runs where the row has only those. Worst, and where it was: the worst point over every corner and mismatch run that the row ran at, by its limit (the least against a lone minimum, the farthest from the middle of a window, the greatest against a lone maximum); for a reported row, which has no limit, the point largest in magnitude; a drift row's place names the temperature at which its figure was taken. Source: X the unit array simulated from its capacitance-only extraction and the other blocks from their schematics, S schematics only. Every row, with its conditions and its least and greatest: the datasheet, [doc/datasheet.md](doc/datasheet.md), section "Electrical characteristics".

| figure (row) | typ | worst | where | limit | unit | source |
|---|---|---|---|---|---|---|
| DNL, low range, 20 mismatch runs, unit array extracted (`dnl_lo`) | 0.1770 (median) | 0.2575 | tt sample 18 | <= 0.6 | LSB | X, `sweep_lo` |
| DNL, high range, 20 mismatch runs, unit array extracted (`dnl_hi`) | 0.1013 (median) | 0.1467 | tt sample 18 | <= 0.6 | LSB | X, `sweep_hi` |
| endpoint INL, low range, 20 mismatch runs (`inl_lo`) | 0.1799 (median) | 0.3276 | tt sample 19 | <= 1 | LSB | X, `sweep_lo` |
| endpoint INL, high range, 20 mismatch runs (`inl_hi`) | 0.1023 (median) | 0.1862 | tt sample 19 | <= 1 | LSB | X, `sweep_hi` |
| full-scale error after trim at 27 C, low range, each process and supply corner (`fs_trim_lo`) | 0.2548 | 0.8084 | ss_cold at 27 C | -1 to 1 | LSB | X, `trim_lo` |
| full-scale error after trim at 27 C, high range, each process and supply corner (`fs_trim_hi`) | 0.7859 | 0.7859 | tt at 27 C | -1 to 1 | LSB | X, `trim_hi` |
| full-scale error before trim, low range (inside the +-20 % trim span) (`untrimmed_lo`) | -1.806 | 13.84 | ff_hot at 27 C | -20 to 20 | % | X, `trim_lo` |
| full-scale error before trim, high range (inside the +-20 % trim span) (`untrimmed_hi`) | -2.235 | 13.30 | ff_hot at 27 C | -20 to 20 | % | X, `trim_hi` |
| full-scale move at -40 C or 85 C, 27 C trim kept, low range (`drift_lo`) | 7.782 | 7.979 | ss_cold at 85 C | reported | LSB | X, `trim_lo` |
| full-scale move at -40 C or 85 C, 27 C trim kept, high range (`drift_hi`) | 7.795 | 7.911 | ss_cold at 85 C | reported | LSB | X, `trim_hi` |
| output current move, output 0 to 0.7 V, code 255, high range, ss_cold (`compliance_hi`) |  | 0.007406 | ss_cold | <= 0.5 | LSB | X, `compliance` |
| 127 to 128 settling to 0.5 LSB, low range (`settle_lo`) | 16.07 | 16.07 | tt | <= 2000 | ns | X, `settle_lo` |
| 127 to 128 settling to 0.5 LSB, high range (`settle_hi`) | 15.96 | 15.96 | tt | <= 2000 | ns | X, `settle_hi` |
| static supply power less VDD times the array current, worse range (`power`) | 74.05 | 74.05 | tt | <= 150 | uW | X, `power` |
| INL rebuilt by rct against the full sweep, low range (`rct_lo`) | 1.135e-4 | 1.440e-4 | ss_cold | <= 0.1 | LSB | X, `rct_lo` |
| INL rebuilt by rct against the full sweep, high range (`rct_hi`) | 2.652e-4 | 3.626e-4 | ss_cold | <= 0.1 | LSB | X, `rct_hi` |
| supply at which the supply detector powers the DAC down, supply falling (`detector_fall`) | 1.542 | 1.541 | ss_cold | >= 1.48 | V | S, `detector` |
| supply at which the supply detector lets the DAC start, supply rising (`detector_rise`) | 1.587 | 1.589 | ff_hot | <= 1.62 | V | S, `detector` |
| supply current in power-down (tt and the slow corners) (`pd_supply`) | 0.03016 | 0.06005 | ss_hot | <= 1 | uA | X, `wakeup` |
| pd falling to ready (`wake_ready`) | 39.94 | 44.55 | ss_hot | <= 50 | us | X, `wakeup` |
<!-- end of key figures -->

## Results

The run above is the one that `.ci/run` made on a clean clone of commit 3a8ea9e on 2026-12-22
(`signoff run signoff/jewdac.toml`, 8 cores, an empty HOME, the steering folder's shared files
beside it): `.ci/run` exited 0 after 3,260 s (54 minutes, over the CI budget of 50: `signoff/pending`,
row ci-time); its spec phase took 2,602 s and its faults 630 s, and it ended SIGNOFF OPEN for the rows, 95 of 107 met.
An hour earlier, `.ci/run` on a clean clone of 39a2413 (the same benches, decks and cells) exited 0 after 2,416 s
(40 minutes; spec 1,973 s, faults 418 s) with the same figures;
the twelve unmet rows are on `signoff/pending` with their figures: the brown-out's error while ready is
high (both ranges, design failure notes, entry 59) and the drivers' overshoot at the controller's code
step, which fails the rails rows at ss_cold and the device-voltage rows at ff_hot (entry 66).
Of the eight planted faults six were caught; `x_clamp_removed` and `vbc_from_vbp` are listed misses on
`signoff/pending` (the first's row fails without the fault, the second is no longer caught by any row).
The datasheet was written from the run of 3a8ea9e by `make datasheet` in the CI's checkout after it
moved to a6aa1c5, which adds the pending list's ci-time row and these results; the commit after
a6aa1c5 changes only the README's key figures and this sentence, the datasheet and its plots.

What was simulated: every bench that holds the unit array simulates it from the capacitance-only
extraction of its drawn layout, and the other blocks from their schematics (the datasheet's source X).
The sign-off's own table, `build/signoff/jewdac/spec/table.md`, prints "on the schematic" in its
Status column for these rows: those are its words for a row judged before every block is drawn, not
a sign that the array's schematic was simulated. The controller's rows are its RTL and its routed
layout. The array's own checks (`signoff run signoff/array.toml`, same CI run): SIGNOFF PASS, drc
(Magic and KLayout) and lvs clean, array_dnl_lo 0.270 LSB worst of 20 mismatch runs, area 26,367 um2.

Figures that no row holds (they are not simulated): from `make layout`, computed from the drawn metal
and the site map, the vdd drop at 64 uA is 0.0042 mV (design review F10: at most 0.1 mV), a 1 %/mm
linear gradient in the worst direction gives 0.0001 LSB INL and DNL, and a 1 % bowl from centre to
corner 0.011 LSB INL and 0.013 LSB DNL (design notes "Unit array layout", section "Figures").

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

| target | what it runs | what you get |
|---|---|---|
| `make sim` | the 27 C trim walk, the 256-code `.dc`, the output-conductance step | a measurement file under `build/sim/` for `python3 -m rct FILE --range hi --sweep` |
| `make rct` | rct's 23 codes against the full sweep in one session | the code-to-element map, element weights, rebuilt DNL, INL and full scale, the predicted trim code (`trim_predicted`), and rct's INL against the sweep's |
| `make trim` | rct at trim 28, the predicted code, the walk to the sign change of the full-scale error, the drift at -40 C and 85 C | every code the walk simulated, the code kept, its error and the drift |
| `make full-sweep` | 256 codes over 20 mismatch runs in both ranges at tt | `doc/full_sweep.md` |
| `make layout`, `make pex` | the unit array drawn, then extracted (capacitance only) | area, vdd drop and gradients; `build/extracted/jewdac_array.spice` |
| `make model` | OpenVAF on `model/jewdac.va` | `build/model/jewdac.osdi` |
| `make rtl-bench`, `make flow`, `make flow-bench` | the controller's Icarus bench; its OpenROAD flow on sky130hd | `rtl_failures = 0` when it passes; slacks, violations and unrouted nets |
| `make test` | the Python tests, then `signoff run signoff/jewdac.toml` | the verdict |
| `make datasheet`, `make readme-table` | the generators, from the last sign-off run | `doc/datasheet.md` and its plots; this README's coverage and key figures |

`CORNER` is a corner of `signoff/jewdac.toml` (tt, ss_cold, ss_hot or ff_hot; `ss` and `ff` stand
for ss_cold and ff_hot) and `RANGE` is `lo` or `hi`; a wrong value stops with one line that says so.
The benches simulate the unit array from the extraction of its drawn layout, so `make sim`, `make rct`
and `make trim` depend on `build/layout/jewdac_array.gds` and `build/extracted/jewdac_array.spice` as
files: on a fresh clone they draw and extract the array first (25 s on 2026-12-21), and they leave
both alone while present and newer than their sources. Each says what it runs, prints a progress line
every 20 s (which step of how many, and within the sweep or rct's codes the code it has reached), then
a summary and how long it took. `make sim CORNER=tt RANGE=hi` took 132 s on 2026-12-21, the array's
extraction included; the low range's sweep takes longer (its `.dc` 79 s against 56.5 s), over the
budget of 60 s for one sweep (design notes "jewdac: dynamics", section "Budgets"; `signoff/pending`,
row sweep-time). The sweep holds the load node on the straight line and prints the bound on what that
can move (`hold_error_lsb`, at most 2.2e-4 LSB in the sign-off run). The flow's own `make lvs` fails
as installed on sky130hd and is not run. `make datasheet` fails with a message where there is no
sign-off run, or where the run lacks a row of its power-up, wake-up and brown-out benches at one of
its corners; a row of the supply detector's benches that the run lacks is printed as not in this run.

### The DAC in your own deck

`cells/jewdac_blocks.spice` includes every block. Its paths are relative to itself, and ngspice (45, on
this machine) looks for a relative `.include` in the folder of the file that holds the line first, so it
works from any working directory. `doc/user_deck.sp` is a whole plain deck, run from anywhere with
`ngspice -n -b doc/user_deck.sp`: the typical corner's models, the DAC, 0.400 V through 10 kOhm at `vref`,
4 kOhm || 5 pF at `out`, high range, trim 28, `pd` low, and the output current at codes 0, 1, 127,
128 and 255 in one `.dc` (62.57 uA at code 255 untrimmed, `ready` high: 23 s on one thread with the
cells of commit 45eaaac, 2026-12-21; most of it gmin and source stepping at the first codes). The top cell, its ports in order (the datasheet's "Pins" has each
one's function):

    xdac vdd vss vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready jewdac

The include takes the unit array's schematic, `cells/jewdac_array.spice`, which is committed and
checked against the drawn array by LVS. The sign-off simulates the capacitance-only extraction of the
drawn array, `build/extracted/jewdac_array.spice` (written by `make pex`, not committed), which holds
the same 287 units and adds the dummies (no current) and 119 wiring capacitors. DC figures are the same
from either (code 255, trim 28, tt, high range: 62.5696 uA from the schematic in `doc/user_deck.sp`,
62.5698 uA from the extraction in `make rct`'s run, 0.001 LSB apart). For transients as the sign-off
ran them, include the extraction on a line before the blocks:

    .include ../build/extracted/jewdac_array.spice
    .include ../cells/jewdac_blocks.spice

ngspice keeps the first definition of a subcircuit and ignores a later one with the warning
"redefinition of .subckt jewdac_array, ignored" (ngspice-45), so the extraction stands in for the
schematic without an edit of the include. `doc/user_deck.sp` holds that line, commented out.

The benches' simulator settings, which you need to reproduce their figures:

- `set num_threads=1` in every run.
- `.options method=gear` in every bench that runs the DAC in a transient: trapezoidal integration
  rings on the charge of the large gates and leaves a standing offset of ~0.2 % of iref (design failure
  notes, entry 14).
- `.options reltol=1e-6` (the bench fixture) for operating points, DC sweeps and the code-step, range
  and trim transients: 0.1 LSB is 4e-4 of full scale.
- `option reltol=1e-4` set just before the power-up, wake-up, brown-out and absent-reference
  transients and 1e-6 again after them (0.03 LSB of full scale, five times fewer time steps); their
  operating points stay at 1e-6.
- `optran 1 1 1 0 10u 0` before the first operating point: a DC point that fails Newton, gmin and
  source stepping fails the run instead of being taken from the end of a short transient. The supply
  sweeps' up sweep alone lets its first point, the DAC in power-down at 1.0 V, come from a transient
  (`optran 1 1 1 100n 20u 0`; design failure notes, entry 52).
- Largest time step: 1 ns for the 127 to 128 step (`tran 0.2n 2.7u 0 1n`), 40 ns for range and trim
  changes, 100 ns for the 1 us supply ramp, the wake-ups and the brown-outs, 1 us for the 1 ms ramp.
- The supply detector's own bench (`detector`) simulates the detector alone, without the bench
  fixture: ngspice's default reltol and a largest time step of 5 ns.

The models: the sign-off loads the kit's combined models, `$PDK_ROOT/sky130A/libs.tech/combined`;
`libs.tech/ngspice/sky130.lib.spice` holds the kit's older models, which gave a res_high_po 2.3 % and
an nfet_01v8 1.4 % apart from them at tt, and load in about 40 s against 5. ngspice expands `$PDK_ROOT`
in these paths. The kit's `.lib` sections `ss` and `ff` keep typical resistors and capacitors, while the
sign-off's slow corners take the kit's high resistor and capacitor parameters and its fast corner the
low ones, so `.lib ... ss` alone does not reproduce ss_cold or ss_hot (a res_high_po drew 13.8 % more
current under it than under the sign-off's ss corner's lines). The lines for each corner, as the
sign-off writes them into every run's deck:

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

### Tests

    make test

runs the Python tests (pytest: rct, the trim search, the site map, the datasheet's and the README's
generators, the progress lines), then the sign-off, `signoff run signoff/jewdac.toml`. CI (`.ci/run`)
first draws the array (`make layout`) and signs it off alone (`signoff run signoff/array.toml`: drc,
lvs, pex and its own rows), compiles the model (`make model`), runs `make test`, writes the datasheet
from that run (`make datasheet`, in the CI's checkout), prints `signoff/pending` and its own elapsed
time.

## Sign-off

Every locked row of the specification is in `signoff/jewdac.toml`, which simulates the unit array from
its extraction (capacitance only) and the other blocks from their schematics; the array's layout checks
are in `signoff/array.toml`. The same configuration runs the controller's bench and flow (command
benches that no analog corner bears on, rows at tt) and eight planted faults, each a patch under
`tests/faults/` whose first lines say it is a deliberate test bug:

| fault | what it plants | the row that must fail |
|---|---|---|
| `switch_polarity` | b4's switch driven with the wrong polarity | `function_lo` |
| `array_nets_swapped` | the b3 and b4 nets swapped in the drawn array | `function_hi_dnl` |
| `trim_bit_stuck` | trim bit t2 stuck high | `trim_law` |
| `rct_skip_code` | the rct sequencer skips a code | `rtl_failures` |
| `vbc_from_vbp` | vbc's pull-down fed from unit copies on vbp, as before stage 4 | `powerup_junctions_hi`: no longer caught, a listed miss (`signoff/pending`) |
| `detector_tied_ok` | the supply detector's decision tied to "good": a low supply never powers the DAC down | `supply_error_hi` |
| `x_clamp_removed` | the switch cell's clamp of its switch source x removed: x floats while `ready` is low | `powerup_devices_hi`: the row fails without the fault at ff_hot, a listed miss (`signoff/pending`) |
| `ng_floating` | the V-to-I's sink mirror gate ng left floating in power-down | `pd_supply_ff` |

What is not met or not built yet is listed, with its reason and figure, in `signoff/pending`, which
CI prints; the datasheet's open items are every row of it and every open entry of the design failure
notes. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Documents

| document | file |
|---|---|
| the datasheet, written by `make datasheet` from a sign-off run | `doc/datasheet.md` |
| the review table: every review finding and what covers it | `doc/review.md` |
| design review: cases that held | `doc/design_review.rst` |
| design failures met, with cause and fix | `doc/failures.md` |
| design notes: V-to-I converter and its op-amp; unit array, bias generator and switch cell; unit array layout; logic and rct; dynamics; power sequence, ready and power-down; behavioural model | `doc/notes_*.md` |
| the 20 mismatch runs of the sweep, written by `scripts/full_sweep_summary.py` | `doc/full_sweep.md` |
| the layout's picture and the datasheet's plots, each written by its generator | `doc/img/` |
