# jewdac: review table

Each finding of the plan's design review (jewdac design review of the architecture plan, F1 to F10), of
the second review of the plan (cases 1 and 2), of the review of the first landing (R1 to R7, and the
new user's findings N1 to N5), and those of the review of the second and third landings (S1 to S6, N6 to
N12) and of the plan for stages 4 and 5 (P1 to P5) that stage 4 takes up, and of the review of the stage-4
landing (V1 to V5, N13 to N24), with the bench, test or run that
covers it here, or the stage that will.
Rows named here are rows of `signoff/jewdac.toml` (or `signoff/array.toml` where said); figures are in
the datasheet.

| finding | what it needs | covered by | state |
|---|---|---|---|
| F1 reference branch headroom, slow corners | geometric divider on vref, lvt fold, NMOS sink; margins >= 50 mV, op-amp output <= VDD - 0.2 V at ss_cold, trim 0 and 63, both ranges | `oppoint` bench on the whole DAC (code 255, out at 0.7 V), rows `ref_margin`, `opamp_headroom` (ss_cold); `oppoint_ref` block bench | see results |
| F2 switch polarity | sw = NOT in on the out side; sweeps refuse a dead or inverted DAC | `sweep_lo`, `sweep_hi` print \|I(0)\| in LSB and I(255)'s error in % with the linearity figures; rows `f2_i0_lo`, `f2_i0_hi` (below 0.5 LSB) and `f2_fs_lo`, `f2_fs_hi` (within 25 %) at every corner and in the 20 mismatch runs, `function_lo`, `function_hi` (and their DNL rows); `oppoint` also stops on a full scale outside 0.5 to 2 times nominal; planted fault `switch_polarity` (b4's switch cell driven with sw and swb swapped) must fail `function_lo` | built |
| F3 one session, one mismatch draw; solver tolerance | sweep and rct's 23 codes on one loaded circuit; reltol <= 1e-6 | `rct_lo`, `rct_hi` (command benches: one ngspice session; the 23 shared codes must agree within 0.01 LSB); `.options reltol=1e-6` in the fixture | built |
| F4 array stack set by the switch's 0 V gate | lvt switch and cascode; unit and cascode VSD - VDsat >= 50 mV at ss_cold, hi, code 255, out 0.7 V | `oppoint` bench on the whole DAC, row `stack_margin` (ss_cold); `array_stack` block bench | see results |
| F5 unit matching | unit area >= 27 um2, sigma(I)/I <= 1.5 % | `unit_mismatch` bench (20 runs), row `unit_sigma_lo`; sweep rows | see results |
| F6 reference geometry | reference = 32 exact unit copies in the array, cascode matched to the switch cells' | `jewdac_array` (32 `er` units), `jewdac_bias`; rows `untrimmed_lo`, `untrimmed_hi`; sweeps print full scale | built |
| F7 dead DAC parsed as data | one-state op-amp bias; every DC point converges; rct rejects implausible files | the whole DAC's power-up: `powerup` bench (supply ramp, the output must settle to its operating point); the V-to-I alone with its iref pin held: `startup` bench, row `startup`; sweeps stop when a point fails, and no DC bench lets a failed point fall back to a transient (`optran` step 0); test `test_dead_dac_rejected` | see results |
| F8 trim search off the ends | clamp, walk to the sign change, "out of span" with the end code's error | `rct.trim_search`; tests at +-19.9 %, +-20.5 %, +-30 % and a saturating law | built |
| F9 V-to-I loop stability | phase margin >= 60 deg at trim 0, 28, 63, both ranges, every corner | `loop` bench, row `loop_pm` | see results |
| F10 array supply drop | vdd mesh, computed drop <= 0.1 mV printed by `make layout`; the datasheet quotes it with its source | `make layout` (layout/array_report.py: the drop at full scale from the drawn metal, computed, not simulated; metal-4 mesh fed on all four sides); the datasheet's layout section | see results |
| second review, case 1 | compliance at the trimmed 64 uA, not the untrimmed ~55 uA | `compliance` trims at 27 C first and stops unless I(255) at 27 C is within 1 LSB of 64 uA; row `compliance_fs27`; sweeps and settling are trimmed at 27 C the same way | built |
| second review, case 2 | rct plausibility on the rebuilt full scale, not on single steps | `rct.core` plausibility check; test `test_good_untrimmed_part_accepted`; rct rows at the slow corners run an untrimmed part at low gain | built |
| R1 full scale follows the supply | the sink's and the fold output's drains no longer follow vdd; trimmed once at 1.80 V, <= 0.5 LSB at 1.62 and 1.98 V | regulated NMOS mirror in `jewdac_vtoi` (an OTA holds the mirror input's drain at the iref pin, so both run at VDS = vbp, and the fold output at VSD = vdd - vbp); `fs_supply_lo`, `fs_supply_hi` benches (27 C, each process), rows `fs_supply_lo`, `fs_supply_hi`, reported `fs_supply_coef_lo`, `fs_supply_coef_hi` | see results |
| R2 dynamic figures | glitch beyond the ideal load response and its charge; settling fails when the last 200 ns leave the band; range change, trim steps and power-up settling reported; the controller's waits set from them | `settle_lo`, `settle_hi` (glitch_pvs as the area beyond the ideal 4 kOhm \|\| 5 pF response, glitch charge, end-window check); `range_step`, `trim_step`, `powerup` benches with reported rows; the controller (`rtl/jewdac_ctrl.sv`) holds `busy` for WAIT cycles after a range or trim write (reset value 200 cycles = 20 us at 10 MHz, against 10.3 us and 8.3 us measured) and, since stage 4, d at 0 until the synchronised ready and its settle wait of 200 cycles (20 us) have passed (S4 below); the rct sequencer waits WAIT cycles before its first code; `rtl_bench` checks each wait, row `rtl_failures` | see results |
| R3 site map balances first moments only | equal first and second moments and outer-ring counts for u1..u7 and r; gradients' INL and DNL printed; vdd mesh fed on all sides | `scripts/gen_array.py` asserts all three (tests/test_gen_array.py); `make layout` prints the INL and DNL of a 1 %/mm linear gradient (worst direction), a 1 % bowl and the vdd drop's share, computed from the site map | see results |
| R4 probes by device name | margins from node voltages against one-unit replicas | `oppoint` (rows `stack_margin`, `ref_margin`, `opamp_headroom`) and `array_stack` read the array and the cascodes by node voltages against replicas in the bench; no row needs `--schematic`; the sign-off simulates the extracted array | see results |
| R5 loop bench leaves out a load | break with every load in place; pm >= 60 deg at every corner | `loop` bench: Tian's two injections on the main loop and on the mirror regulator's loop, every load in place; row `loop_pm` | see results |
| R6 sweep convergence at a fast, cold corner | the sweep-time work, judged at ff, 1.98 V, -40 C too | attempts recorded in the design failure notes, entry 1; `sweep-time` on `signoff/pending` | open (pending) |
| R7 claims that runs contradict | each claim true by a run or reworded | driver load per element (cells/jewdac_driver.spice header: n fingers W 0.5 L 0.35; the logic bench's load said as it is); the DAC's own start-up is the `powerup` bench, `startup` says it is the V-to-I alone; I(0) worded as ngspice's figure (doc/full_sweep.md); the unit sigma with its measured figures (scripts/gen_array.py header) | done |
| N1 Python packages | README names them; CI installs what is imported | README "Use"; `.ci/run` installs numpy, scipy (the site-map search and the mesh solve in layout/), pytest | done |
| N2 `make sim` silent, `make rct` map in a log | progress, time, a measurement file; the map on the terminal | `make sim` (scripts/sim_report.py writes build/sim/*.meas for `python3 -m rct`), `make rct` prints the map | done |
| N3 `make` with no target, empty CORNER | targets listed and non-zero exit; a clear corner message | Makefile `help` (the default goal, exit 2), `check-corner` | done |
| N4 `python3 -m rct` on bad input | clear errors for a non-UTF-8 file, a folder, an extra code; short corner names; the file format in the help | tests `test_cli_refuses_a_binary_file`, `test_cli_refuses_a_folder`, `test_extra_code_in_an_rct_file_fails`, `test_cli_knows_the_short_corner_names`, `test_cli_help_describes_the_file` | done |
| N5 README's table and documents | table from a run of the commit it describes, its source named; one documents folder | README "Results" (from `spec/table.md`, which `signoff run signoff/jewdac.toml` writes); `doc/` only; command benches in `benches/` | done |
| stage 3: model | Verilog-A model, parameters from block simulations at the same corner, INL within 0.15 LSB of the transistors | `model/jewdac.va` (`make model`), `model_lo`, `model_hi` benches; locked rows `model_lo`, `model_hi` at each corner and own rows `model_lo_mc`, `model_hi_mc` (five mismatch runs at tt); notes in doc/notes_model.md | see results |
| stage 3: controller | data, trim and range registers, rct sequencer, waits, refused writes | `rtl/jewdac_ctrl.sv`, Icarus bench `rtl/tb_jewdac_ctrl.sv` against a reference model in the bench, row `rtl_failures`; planted fault `rct_skip_code` must fail it | see results |
| stage 3: planted faults | each fault caught by a short bench | `[[fault]]` entries of `signoff/jewdac.toml`: `switch_polarity` (function_lo), `array_nets_swapped` (the drawn array with the b3 and b4 drains on each other's tracks; function_hi_dnl), `trim_bit_stuck` (t2 tied high; `trim_law`, since the trim search alone misses it: design failure notes, entry 43), `rct_skip_code` (rtl_failures) | see results |
| S1 power-up surge, vbc above vdd | vbc's pull-down from the V-to-I, vbc below vdd, the reference cascode never cut off; ready holds every element on dump; rows at every corner, both ranges, codes 0 and 255, 1 us and 1 ms ramps | `jewdac_bias` (vbc pulled down by ibc, a copy of the V-to-I's fold; ready from a replica of one element's path), `jewdac_vtoi` (ibc, start sink stopped once the regulator's pair conducts), `jewdac_decoder` (en = ready); benches `powerup` (every corner) and `powerup_slow` (tt, ss_cold), rows `powerup_overshoot`, `powerup_rails`, `powerup_release`, `powerup_slow_*`; reported `powerup_peak0`, `powerup_disp0`, `powerup_ready`; planted fault `vbc_from_vbp`; doc/notes_power.md, design failure notes 47 to 50 | see results |
| S4 codes applied during the power-up wait | d held at 0 until ready and the settle wait, from ready's rise at every power-up and wake-up; written code kept | `rtl/jewdac_ctrl.sv` (ready synchronised by two flops, SETTLE_CYCLES = 200, pd bit at address 1); `rtl/tb_jewdac_ctrl.sv` covers power-up, wake-up, a reset with ready high, ready falling during a run; row `rtl_failures`; the benches judge the output at ready + 20 us (tests/test_settle_wait.py keeps it equal to the controller's count) | see results |
| P3 ready cannot promise 0.5 LSB | loose comparison with hysteresis, the 0.5 LSB figure at the end of the settle wait, two-flop synchroniser | ready at 90 % rising, 70 % falling (`jewdac_bias`); rows `powerup_release`, `wake_release` at ready + 20 us; `rtl_failures` | see results |
| P4 power-down state and wake-up start | every high-impedance node defined in pd; a start of its own; wake-up bench from the power-down state at every corner; supply <= 1 uA (10 uA ff_hot), out <= 1 nA, ready within 50 us | pd clamps in `jewdac_opamp`, `jewdac_vtoi`, `jewdac_bias`; start sink in `jewdac_vtoi`; bench `wakeup`, rows `pd_supply`, `pd_supply_ff`, `pd_out`, `wake_ready`, `wake_release` (logic's share printed as pd_logic_ua); planted fault `ng_floating` | see results |
| N6 make sim on a fresh clone | sim, rct and trim build the layout and extraction they need | Makefile: `sim`, `rct`, `trim` depend on build/layout/jewdac_array.gds and build/extracted/jewdac_array.spice | done |
| N7 the DAC in a user's deck | one include for the blocks, the kit's model lines per corner, the HSPICE-mode rule, a plain deck that runs | `cells/jewdac_blocks.spice`, `doc/user_deck.sp` (`ngspice -b doc/user_deck.sp`), README "The DAC in your own deck", the datasheet's model lines | done |
| N8 the model's parameter card | stage 5 (issue of stage 5, part B) | - | stage 5 |
| N9 `python3 -m rct` stops short of the trim code | prints the predicted code and says the walk confirms it | `rct/__main__.py`; tests in tests/test_rct.py | done |
| N10 make rct / trim silent; make alone exits 2 | progress, summary, time; `make` lists the targets and exits 0 | Makefile, scripts/sim_report.py (`watch`, `trim` summary) | done |
| N11 the datasheet for a sensor front end | stage 5 (issue of stage 5, part D) | - | stage 5 |
| N12 README and datasheet layout | key figures (typ, worst, limit, source); a reported row's worst is its worst; datasheet opens with the design, ends with its provenance, open items equal pending and open design findings, power-up and power-down timing | `scripts/readme_table.py` (README "Key figures"), `scripts/datasheet.py` (tests/test_datasheet.py) | done |
| N13 supply ramps of the power-up procedure | the procedure states the ramps it holds for, from what the benches run | `scripts/datasheet.py`: the procedure's first step and the pin-timing table name each power-up bench's ramp (read from its deck) with the state of that bench's rows; ramps between them are said to be unsimulated (the constant BETWEEN_RAMPS holds the design's words for them) | done |
| N14 what the sign-off covers | the README's opening says mismatch is at tt only, the fast cold corner is open, full scale moves over temperature | README, block "What the sign-off covers", written by `scripts/readme_table.py` from the run: the corners, the mismatch runs of each bench and where, the fast cold corner with its pending row, the drift rows' span | done |
| N15 pin timing without the controller | ready after the supply and after pd, output valid after ready, pd to output off, d while ready is low | the datasheet's "Pin timing without the controller", filled from every row that times each event (rows matched by name, so new rows appear); pd to output off is timed by no row yet and says so | done (pd to output off: no row) |
| N16 transient settings and the extracted array in a user's deck | the benches' settings; how to include the extraction | README "The DAC in your own deck" and the datasheet's deck section (the same list, `SIM_SETTINGS`; test `test_the_stated_simulator_settings_are_the_benches` checks it against `benches/`); the extraction included before the blocks (ngspice keeps the first definition), a commented line in `doc/user_deck.sp` | done |
| N17 open items against the failure notes and the pending list | titles over two lines; every pending row | `datasheet.failure_entries` takes a title to its closing `**`; tests `test_an_entry_title_over_two_lines`, `test_every_entry_of_the_failure_notes_is_read`, `test_open_items_equal_the_pending_list` | done |
| N18 one meaning of worst; drift's place | worst by the limit, largest magnitude for a reported row, in README and datasheet; drift at the temperature of its figure | `datasheet.WORST_WORDS` in both; `datasheet.place` reads the temperature from the trim run's `trim_walk.txt`; the README no longer copies the sign-off's table; test `test_drift_place_is_the_temperature_of_its_figure` | done |
| N19 pd_out is gmin | worded as the simulator's gmin across the output switches' drains | the datasheet's power section (with its figure per volt of vdd) and the pd_out row's words; the README states no pd_out figure | done |
| V1 ready rises short of full scale | `ready` also says the supply is high enough and the reference is there: a supply detector, its low output an internal power-down | `cells/jewdac_detector.spice` (string against vref, hysteresis, reference check, enable); benches `supply_lo`, `supply_hi` (DC sweeps down to 1.0 V and back, trim 28 and the trimmed code; rows `supply_error_*`, `supply_ready_*`; reported thresholds, floor, trims 0 and 63), `detector` (every corner and 20 mismatch runs: `detector_fall`, `detector_rise`, their `_mc` rows at three sigma, `detector_vref_absent`, `detector_ramp`), `vref_absent` (`vref_absent_ready`, `vref_absent_out`), `powerup_slow_lo`, `powerup_slow_hi` (1 ms ramp); planted fault `detector_tied_ok` | done |
| V2 brown-out leaves ready high | the detector drops ready in a dip; error while ready is high, release after the return | benches `brownout_lo`, `brownout_hi` (10 us edges, every corner: `brownout_error_*`, `brownout_release_*`), `brownout_fast_lo`, `brownout_fast_hi` (1 us edges, reported); the error during the fall stays open: design failure notes, entry 59 | open (pending) |
| V3 gate oxide beyond its rating at power-up | x clamped while ready is low; device voltages judged | x clamp and element-net clamp in `cells/jewdac_swcell.spice` (gate `hold` from `cells/jewdac_bias.spice`); `benches/device_voltages.py` (post script of the power-up, wake-up and brown-out benches): rows `*_devices` (<= 1.98 V) in `powerup_*`, `powerup_slow_*`, `wakeup`, `wakeup_sleep`, `brownout_*`; planted fault `x_clamp_removed` (a listed miss: its row fails without it); the drivers' overshoot at the code step fails the device rows at ff_hot (design failure notes, entry 66) | open (pending) |
| V4 wells forward-biased in a slow ramp | the bias in power-down until the detector trips; the wells' diodes in the bench fixture | pdi into the bias and the V-to-I; `benches/wells.inc` (written by `scripts/gen_wells.py`, kept equal to the cells by `tests/test_wells.py`, the kit's diode model from the configuration's `[spice] include`); rows `*_junctions` (<= 0.3 V) beside the device rows; er held to the iref node in power-down | see results |
| V5 benches that do not judge their rows | release with the controller's sequence; long sleep; saved nodes; unit sigma from enough copies; faults on short benches; CI in budget | `benches/controller.inc` (d held at 0 until ready plus 20 us, restarted when ready falls; `tests/test_settle_wait.py` keeps it equal to the controller's count); release rows from 2 us after the release; `wakeup_sleep` (tt, ff_hot); every power bench saves ye, yx, rc, the switch gates and sources; `unit_mismatch` with 256 copies (`scripts/gen_unit_mismatch.py`); faults aimed at one-range benches; CI time on `signoff/pending` (ci-time) | see results |
| N20 provenance | the commit checked out and whether the tree had uncommitted changes | `datasheet.checkout` (git rev-parse HEAD, git diff --name-only HEAD) in the datasheet's provenance, its plots and the README's key figures; test `test_provenance_names_the_checkout_and_its_changes` | done |
| N21 "on the schematic" for extracted runs | README and datasheet say what was simulated | the source letter X from each bench's run folder; both say that the sign-off's "on the schematic" is its word for a row judged before every block is drawn | done |
| N22 notes, generator and citations | the start sink as built (32 LSB, 1:4); XCB's entry; no citation of a document outside the repository | design notes of the V-to-I (ports, start sink, clamps), array, layout, logic, dynamics (budgets) and model; the generator's comments; the power notes and the cells' comments are listed for the lead | done in these files; power notes and cells open |
| N23 progress lines | which step of how many, and the code reached | `scripts/sim_report.py` (ngspice's reference values in the bench's log); tests in `tests/test_sim_report.py` | done |
| N24 file openings, comments, names, the README's table | title lines, short labels, whole words, no second table, `$PDK_ROOT` | README, `doc/user_deck.sp`, `scripts/gen_vtoi.py` (the cell's comments as labels, derivations in the V-to-I notes), the datasheet's and README's generators and plots | done in these files |
| V1, N15: reference and `ready` as documented | the reference's tolerance; `ready` falling back after its first rise | datasheet (`scripts/datasheet.py`): pins, operating conditions, reference input, pin timing; power notes, step 7; failure notes, entry 68 | done; three-sigma margin open |
