# jewdac: review table

Each finding of the plan's design review (jewdac design review of the architecture plan, F1 to F10) and
the second review of the plan (cases 1 and 2), with the bench, test or run that covers it here, or the stage
that will. Rows named here are rows of `signoff/jewdac.toml`; figures are in the README's results table.

| finding | what it needs | covered by | state |
|---|---|---|---|
| F1 reference branch headroom, slow corners | geometric divider on vref, lvt fold, NMOS sink; margins >= 50 mV, op-amp output <= VDD - 0.2 V at ss_cold, trim 0 and 63, both ranges | `oppoint` bench on the whole DAC (code 255, out at 0.7 V), rows `ref_margin`, `opamp_headroom` (ss_cold); `oppoint_ref` block bench | see results |
| F2 switch polarity | sw = NOT in on the out side; sweeps refuse a dead or inverted DAC | `sweep_lo`, `sweep_hi` print I(0) and I(255) and stop unless I(255) is within 25 % of nominal and I(0) < 0.5 LSB; rows `function_lo`, `function_hi` (and their DNL rows); `oppoint` also stops on a full scale outside 0.5 to 2 times nominal | built |
| F3 one session, one mismatch draw; solver tolerance | sweep and rct's 23 codes on one loaded circuit; reltol <= 1e-6 | `rct_lo`, `rct_hi` (command benches: one ngspice session; the 23 shared codes must agree within 0.01 LSB); `.options reltol=1e-6` in the fixture | built |
| F4 array stack set by the switch's 0 V gate | lvt switch and cascode; unit and cascode VSD - VDsat >= 50 mV at ss_cold, hi, code 255, out 0.7 V | `oppoint` bench on the whole DAC, row `stack_margin` (ss_cold); `array_stack` block bench | see results |
| F5 unit matching | unit area >= 27 um2, sigma(I)/I <= 1.5 % | `unit_mismatch` bench (20 runs), row `unit_sigma_lo`; sweep rows | see results |
| F6 reference geometry | reference = 32 exact unit copies in the array, cascode matched to the switch cells' | `jewdac_array` (32 `er` units), `jewdac_bias`; rows `untrimmed_lo`, `untrimmed_hi`; sweeps print full scale | built |
| F7 dead DAC parsed as data | one-state op-amp bias; every DC point converges; rct rejects implausible files | `startup` bench, row `startup`; sweeps stop when a point fails, and no DC bench lets a failed point fall back to a transient (`optran` step 0); test `test_dead_dac_rejected` | see results |
| F8 trim search off the ends | clamp, walk to the sign change, "out of span" with the end code's error | `rct.trim_search`; tests at +-19.9 %, +-20.5 %, +-30 % and a saturating law | built |
| F9 V-to-I loop stability | phase margin >= 60 deg at trim 0, 28, 63, both ranges, every corner | `loop` bench, row `loop_pm` | see results |
| F10 array supply drop | vdd mesh, computed drop <= 0.1 mV printed by `make layout` | stage 2 (array layout) | not built yet (pending) |
| second review, case 1 | compliance at the trimmed 64 uA, not the untrimmed ~55 uA | `compliance` trims at 27 C first and stops unless I(255) at 27 C is within 1 LSB of 64 uA; row `compliance_fs27`; sweeps and settling are trimmed at 27 C the same way | built |
| second review, case 2 | rct plausibility on the rebuilt full scale, not on single steps | `rct.core` plausibility check; test `test_good_untrimmed_part_accepted`; rct rows at the slow corners run an untrimmed part at low gain | built |
