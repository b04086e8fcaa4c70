# jewdac: design failures met, with cause and fix

Each entry is a failure seen in a simulation or a run of this project, what caused it and what was
done. Block design notes with their figures are in `doc/notes_vtoi.md`, `doc/notes_array.md` and
`doc/notes_logic.md`; stage 2 added `doc/notes_layout.md` and `doc/notes_dynamics.md`, where the longer
accounts of entries 26 to 41 stand.

## Whole DAC and benches

1. **The 256-code sweep takes minutes, not the 60 s of the design notes' budget (open).**
   Seen: at tt, one `.dc` of the code source from 0 to 255 took 334 s of analysis (69,480 Newton
   iterations; 80 points fell into gmin stepping), plus ~13 s to expand the netlist. Cause, found by
   cutting the circuit down (codes 215..255, 41 points each): the points converge in ~70
   iterations when the 12 drivers are ideal sources (3,171 in all) or when the output node is held
   by a voltage source (3,618), and need ~540 (22,215, 28 gmin steppings) with the transistor
   drivers and the sensor load together; the cost grows with the output voltage (codes 0..40: 2,895).
   The transistor drivers pass through states with both switches off during Newton's iterations,
   and the free output node carries the error to every element. Attempts, each on the same 41
   points: (a) solver options: reltol 1e-4 and 1e-3, itl2 15 / 100 / 300, gmin 1e-10, rshunt 1e10
   and 1e12, pivrel 1e-2, looser abstol and vntol: no gain; gmin 1e-9 with rshunt 1e10 converged but
   moved full scale by 1.5 %, so it is not used; KLU did not converge at all. (b) Driver topologies,
   all static CMOS: inverter pair (6,947), inverter chain with swb = NOT sw (7,637), feed-forward
   NOR make-before-break (23,840), the NAND latch with a diode clamp on node X: at best three times
   the ideal figure, and none crosses low on both edges as the latch does, so the latch stays.
   (c) Sweep order through the code source's B-sources: each code twice (ngspice's DC sweep
   extrapolates every device's voltages from the last two points) and Gray order: no gain;
   downward (255 to 0): about half the iterations. (d) The 93 dummy units, which carry no current,
   became one instance with m=93. (e) The sign-off's start-up file puts ngspice in its HSPICE
   compatibility mode (`ngbehavior=hsa`) for this kit; in that mode the same downward sweep fell
   into gmin stepping 116 times instead of 34. The kit's models evaluate the same without it (six
   full-scale codes agree to 3e-11 of their value), so the configuration's `[spice] init` unsets it.
   (f) Dynamic gmin stepping in larger steps (gminfactor 100 and 1000) or an earlier fall-back
   (itl2 20): 37,003, 38,362 and 31,910 iterations, no real gain.
   Kept: downward sweep, merged dummies, no compatibility mode: 34,269 iterations and 34 gmin
   steppings for the 256 codes at tt. The measured time is in the README; the miss of the 60 s
   budget is on `signoff/pending`.
   Second round (stage 2, the design review's R6), on the whole sweep (256 codes, high range, trim
   code 28, tt unless named), plain ngspice runs, each comparison between runs of one circuit:
   (g) where the time goes: a point that converges takes about 10 Newton iterations (40 points
   switching b0 or u1 back and forth at code 0 or 255); a point that fails its 50 iterations falls
   back to ngspice's operating-point ladder, which restarts from scratch (junction initial
   values, then dynamic gmin stepping from 1e-3 S) and costs about 1,300 to 1,500 iterations, 5 to 7 s.
   The fall-backs are the run time: 19 to 39 of them a sweep. (h) Visiting the codes so that one
   element switches per point (the thermometer level stepping at the ends of rows of 32, the binary
   elements walking the reflected Gray code in a snake, through a B-source permutation of a sweep
   index): 51,055 iterations against 53,936 for the downward sweep of the same circuit, and the
   count of fall-backs moves by a factor of two between two runs of one deck (ngspice's runs of one
   deck differ here), so no gain that stands out of that spread; not kept. (i) itl2 400, and itl1 400: both
   stopped (after 7 and 4 minutes) with 22 fall-backs, more than the plain run at that point. (j) The operating-point ladder with source
   stepping in place of gmin stepping (`optran 1 0 1`): three fall-backs in 40 points that switch u7
   at full scale, against 39 with gmin stepping, but source stepping from scratch failed the first
   point of the sweep in three of five runs, so a sweep cannot rest on it;
   spice3 gmin stepping in three steps before it failed the same way. (k) `.options gshunt=1e-12`
   (ngspice leaves its diagonal gmin at gshunt after gmin stepping, and at gmin after source
   stepping, for the rest of the session: seen on a 1e14 Ohm node, 990 V instead of 1e5 V):
   28,022 iterations against 26,072 without, no gain. (l) Device bypass (`.options bypass=1`): a third less time an
   iteration, but more iterations and a failed gmin stepping; not used. (m) KLU: aborted after 14
   points. (n) At ff, 1.98 V, -40 C (R6, a scratch corner): 33 and 34 fall-backs in the first
   7 minutes for both orders, 79 after 13 minutes with the element order; with the load node held
   (o), the high-range sweep bench had not finished when its 30 minutes ran out (261 fall-backs).
   The budget of 5 minutes is out of reach with these means.
   Where the element order and the downward sweep ran on one circuit, the codes both visited agree
   within 5e-7 LSB. Nothing of (h) to (m) is kept; no solver option is changed.
   (o) Kept: the load node held. With a source holding the 4 kOhm || 5 pF node at 4 kOhm x the
   straight-line current, the same downward sweep took 11,327 iterations and 3 fall-backs against
   51,718 and 36 with the node free (tt, high range, trim 32, the regulated V-to-I), and every one of
   the 256 currents agreed with the free sweep's within 4e-7 LSB (the print's precision). The sweeps
   now hold the node on the nominal straight line (benches/load_hold.inc); where the holding source
   carries i_hold, a code's current differs from the one into the sensor model alone by
   g R / (1 + g R) x i_hold (R = 4 kOhm, g the output conductance), so the benches measure g at code 255
   (every element on the output) with a 10 mV step of the hold and print that bound over all codes
   (hold_error_lsb), failing above 1e-3 LSB. A first version swept twice, the second pass held at
   4 kOhm x each code's first-pass current (alterparam and ngspice's reset, which reloads the circuit
   and keeps its mismatch: the passes agreed within 5e-6 LSB in 20 mismatch runs); the bound made the
   second pass and its reload (25 s) unnecessary. The 23 rct codes are measured with the node free, as
   one .dc over the codes in rct's order rather than 23 operating points from scratch (each about 5 s
   of gmin stepping). At tt the sweep's .dc now takes 56.5 s in the high range and 79 s in the low
   (three fall-backs), the whole bench about 2 minutes (netlist load 24 s, the 27 C trim walk 20 to
   32 s); the low range still misses the 60 s budget, and the budget and the fast, cold case stay on
   `signoff/pending` with these attempts.
2. **A trim sweep of all 64 codes at code 255 cost 55,000 Newton iterations** (every point a
   gmin stepping). Fix: the 27 C trim in the deck benches is the walk of F8 (code 28, the code
   the geometric law predicts, then windows of three codes to the sign change): 2 to 3 short
   `.dc` runs.
3. **ngspice control: vectors made with `let` belong to the plot of the analysis before them**,
   so a loop over `.dc` runs lost its state ("vector klo is not available") and the trim walk
   silently used nothing. Fix: the walk keeps its state in control variables (`set`, `$&vec`);
   the run stops on any ngspice error line.
4. **A one-point `.dc` gives a scalar**: `i(vsense)[0]` is an error there. Fix: no index.
5. **Control-mode `meas` prints `name = value` lines**, which the sign-off reads as figures (the
   power bench printed its averages twice). Fix: every `meas` goes to /dev/null; figures are
   printed with `echo`.
6. **A failed DC point silently becomes the end of a 10 us transient** (ngspice's default fallback),
   which would read as a converged point of a sweep or an operating point with vbp unsettled.
   Fix: `optran 1 1 1 0 10u 0` in every DC bench (a step of 0 turns the fallback off), so such a
   point fails the run.
7. **The settling transient stopped at the code step at three corners** ("timestep too small" at
   200.1 ns). Cause: each data bit was floor() of the code source, so the 127 to 128 ramp made
   every bit jump in zero time. Fix: the fixture's data bits move in straight lines between codes
   c+0.25 and c+0.75 (exact 0 or vdd at every integer code, so the DC sweeps are unchanged): the
   step's bits get 0.1 ns edges, all at the same moment; settle_lo at ss_cold and settle_hi at
   ff_hot then ran (16 ns).
8. **Comparisons in control blocks**: `>` and `<` are redirections in ngspice's command lines;
   the project's own decks compare with `gt`, `lt`, `ge`, `le`.

## V-to-I converter and op-amp

9. **Fold mirror gain 7 % high in the low range, span 1.476.** Cause: lvt mirror fingers W 10 L 2
   in weak inversion; the output side sits at VSD ~1.3 V against ~0.5 V on the diode, and DIBL
   moves the current with it, more at 2 uA than at 8 uA. Fix: L 8: span ratio within 0.7 % of 1.5.
10. **Op-amp input pair in triode at ff_hot, common mode 0.26 V** (-34 mV of margin). Cause: the
   nfet_01v8 mirror load put x at ~0.58 V. Fix: nfet_01v8_lvt load and second stage; the pair's
   wells on vdd, so the body effect lifts |Vth| at ff_hot: +163 mV.
11. **Op-amp offset sigma 5.8 mV** (1.9 % of full scale), W 5 L 4 pair. Cause: pfet_01v8_lvt's
    mismatch coefficient is 10.9 mV um. Fix: pair W 24 L 16, loads W 4 L 16: 0.83 mV.
12. **Phase margin fell to 38 degrees** with the large pair. Fix: Cc 0.6 to 2 pF, unity gain
    ~0.6 MHz: 71 to 81 degrees over corners, codes and ranges.
13. **iref followed the iref pin voltage by ~5 % from 0.25 to 0.95 V** (sink W 10 L 4). Cause: the
    sink's knee and DIBL. Fix: sink and diode L 16; the block benches load the pin with 32
    diode-connected units, so it sits at each corner's own vbp.
14. **The start-up bench showed a standing 0.2 % error** with every node within 1 uV of its
    operating point. Cause (inferred: it goes with the integration method): trapezoidal
    integration ringing on the charge of the large gates. Fix: `method=gear` in that bench, and
    in the settling and power benches of the whole DAC.
15. **Listing jewdac_vtoi beside jewdac_opamp pulled the op-amp in twice.** Fix: list the leaf
    only and `.include` the V-to-I in each deck.

## Array, bias and switch cells

16. **vbc diode too short: units in triode** (VSD 0.243 V against VDsat 0.272 V at tt, high
    range). Cause: at L 1 the diode's VSG exceeds the cascode's by less than the units' VDsat.
    Fix: L 4, after a sweep of L 1 to 16.
17. **Switch wells on x: junction forward bias and lower output resistance at ff_hot.** x fell
    below out at full scale for an element steered to dump. Fix: switch wells on vdd.
18. **ngspice does not substitute a loop variable inside an `@device[param]` name.** Fix: `{$d}`.
19. **Two `signoff sim` runs of one bench at once collide.** Fix: `--out` to another folder.
20. **A 127 to 128 step written as "u1..u3 off, u4 on" stepped by -95 LSB.** Code 128 is u1..u4
    on and every binary element off.

## Decoder and drivers

21. **Driver crossing at 0.3 % of vdd and a 163 ps lead of turn-on over turn-off.** First cut:
    cross-coupled NOR2 gates behind two buffer inverters. Fix: NAND2 latch with one output
    inverter each and the input split in / NOT in: crossing 0.07 to 0.08 of vdd, 33 to 47 ps.
22. **A crossing "fixed" upward to a third of vdd** (final inverters N 2x, P 6x). Cause: with both
    gates at Vc the switches' common source rides at Vc + VSG and starves the cascode and unit.
    Fix: final inverters about balanced (N 4x, P 5x): crossing 0.045 to 0.118 of vdd.
23. **Decoder outputs that must hold move by about 0.2 vdd on 127 to 128** (the AOI21 / OAI21
    outputs see a 12 ps race). Not fixed in the decoder: the drivers' latch does not pass it (the
    held elements' sw and swb move at most 0.18 % of vdd).
24. **`pwl(... -{vdd} ...)` fails in ngspice.** Fix: `{-vdd}`.
25. **ngspice's control language has no `sum()`.** Fix: `mean(v) * length(v)`.

## Stage 2: the V-to-I's supply rejection, loop and margin benches

26. **Full scale followed the supply** (review R1): -3.15 / +3.31 LSB (low range) and -1.92 / +2.46
    LSB (high) at 1.62 / 1.98 V after one trim at 1.80 V, tt (fs_supply benches on the previous cell).
    Cause: the NMOS sink's drain is vbp, one unit VSG below vdd, and the fold output's drain sat at the
    NMOS diode's VGS, so both VDS moved one for one with vdd; a cascode under vbp does not fit (vbp is
    0.23 V at ss_cold). Fix: a regulated mirror (an OTA holds the mirror input's drain at the iref pin):
    0.006 to 0.018 LSB at every corner (doc/notes_vtoi.md, item 10).
27. **The regulated mirror could rest on leakage**: the first op of `oppoint_ref` at ss_cold did not
    converge, with the mirror gate ng floating near 0.2 V while the regulator's input pair was cut
    off. Fix: a small pull-up (a long fold copy, about iref / 150) into ng (notes_vtoi, item 11).
28. **The regulator slowed the V-to-I's start-up** (16.5 us to settle in the low range, pin held;
    2.4 us before): the Miller capacitor let the OTA pull the mirror's drain down only at tail / C.
    Fix: tail doubled: 9.3 us at tt, 11.4 us at ss; iref overshoots 23 % on the way (notes_vtoi, 12).
29. **Regulator phase margin 62.6 deg** once its tail doubled. Fix: about 60 kOhm in series with its
    Miller capacitor: 72 to 78 deg over corners (notes_vtoi, item 13).
30. **Main loop phase margin 58.7 deg at ff_hot** once every load stayed in place (review R5; the
    old bench reported 71.1). Cause: the old bench hung the op-amp's own input gate on the driven side,
    and the nulling resistor (about 1 / gm) left the compensation zero at infinity. Fix: Tian's
    injection in the loop bench, and the op-amp's Rz doubled to about 62 kOhm: 70.2 deg at ff_hot
    (notes_vtoi, item 14).
31. **`array_stack` passed silently on names that no longer existed**: after the array was re-dealt,
    every unit read by site name failed and the bench printed its start value (1000 mV) as the unit
    margin, the errors only in the log. Fix: margins from node voltages against replicas in the bench
    (review R4), and a missing op value stops the run (notes_vtoi, item 15).
32. **The regulated mirror costs the sweep Newton iterations**: 46,776 against 36,128 for the
    low-range sweep at tt (same deck), the cost in the regulated node itself (an ideal regulator costs
    the same). Not fixed in the circuit; the sweeps hold the load node instead (entry 1).

## Stage 2: the unit array's layout

33. **Equal outer-ring counts were impossible on an 8 x 36 active area** (84 ring sites for 8
    elements). Fix: 6 x 52 active sites, spare sites for the rest (doc/notes_layout.md).
34. **A whole-array integer program and an annealer found no deal** of the sites with exact moments
    (a parity that the fixed spares made unreachable). Fix: mirror quadrant 0, fix each element's row
    counts first, then two small integer programs (`python3 scripts/gen_array.py --search`, ~10 s).
35. **The 1 % bowl gave 0.074 / 0.085 LSB INL / DNL against the 0.05 aimed at.** Cause: the 31 binary
    units at the centre, where a bowl is least, so their second moment per unit fell far below the
    unary elements'. Fix: b4, b3 and b2 spread over the quadrants at the unary second moment per unit:
    0.011 / 0.013 LSB (`make layout`). This departs from the first plan's "binary elements at the
    centre" (b0 and b1 stay there), for that reason.
36. **DRC, first pass: six rule groups** (li at the tap strips' ends, metal-1 and metal-2 enclosures of
    vias on narrow stubs; the kit's KLayout deck names m3 in a message whose check is on metal 2). Fix:
    longer li, 0.32 um metal-1 pads round every via1, 0.38 um metal-2 pads under via2.
37. **`signoff run signoff/array.toml` stopped at "no binding row is measured by a bench"**: an analog
    configuration needs a bench row, and the area comes from lvs. Fix: the array_match bench and its row.

## Stage 2: dynamic benches

38. **A 32-code trim step costs about 4,000 time points**: the fixture's trim bits follow one trim
    source, so the step passes through every code between (63 bit edges). Fix: one 32-code step, the
    slower direction, in the bench (doc/notes_dynamics.md, D1); a source that switches only the bits
    that differ would make it one edge (open).
39. **A trim step that never happened**: a PWL time written as an expression inside
    `alter @vtrim[pwl] = [...]` was not read as meant; the band check failed the run. Fix: compute the
    time with `let` and pass the number (D2).
40. **Six digits moved the glitch by 0.4 pV*s**: a value carried in a control variable keeps 6
    significant digits. Fix: operating points kept as vectors in the const plot (D3). The same trap met
    the sweep's figures passed between plots (`set numdgt=12` there).
41. **A transient starts at the PWL's value at t = 0, not at the last `op`**: harmless in settle.inc, but
    silent. Fix: the bench checks the output at 150 ns against the operating point at 127 (D4).

## Stage 3: model, controller, faults

42. **A planted fault voided its run instead of failing a row**: the sweep decks stopped with `quit 1` on a
    DAC that does not work (F2: I(0) above 0.5 LSB or full scale more than 25 % off), so the wrong-polarity
    fault (b4's switch cell driven with sw and swb swapped: I(0) = 17.1 LSB at tt) left `function_lo`
    with no value, which signoff reports as an error of the run, not a caught fault. Fix: the sweeps print
    \|I(0)\| in LSB and the full-scale error in % beside DNL and INL in every case, and own rows
    `f2_i0_lo/hi` (below 0.5 LSB) and `f2_fs_lo/hi` (within 25 %), at every corner and in the 20 mismatch
    runs, judge them; with the fault, `function_lo` reads 34.3 LSB and `f2_i0_lo` 17.1 LSB (tt, 2026-12-21).
43. **A stuck low trim bit passes the trim rows**: with t2 tied low, the trim search at tt, ss_cold and
    ff_hot still ended within 1 LSB (fs_err_lsb 0.786, -0.139, 0.669, high range), and with t2 tied high
    at tt at -0.851 LSB (`signoff sim` of trim_hi on patched copies of dabb3c1's tree, 2026-12-21): the walk simulates every code it visits and keeps the better neighbour, and where
    the target lands on a code that the stuck bit still reaches, no figure moves. A part with that fault
    trims well at some gains and up to 2 codes (about 3 LSB) off at others. Fix: the `trim_law` bench
    sweeps all 64 trim codes in both ranges and judges every step of full scale against the ladder's
    geometric law (row `trim_law`); the planted fault `trim_bit_stuck` (t2 tied high) is aimed at it.
    A stuck top bit (t5 tied low) is caught by `fs_trim_hi` itself at ss (out of span, -29.4 LSB, the
    same kind of run). With t2 tied high, `trim_law` reads 4.05 steps at tt (same kind of run; the
    sign-off's faults check of 277df27 catches it too).
44. **An out-of-span trim search stopped the bench with no figure**: `rct.trim_search` raises at an end
    code without a sign change (F8), and the trim bench exited 1. Fix: the bench goes on at the end
    code, prints its error as `fs_err_lsb` and `trim_out_of_span = 1`, which own rows `trim_span_lo/hi`
    bound at 0.
45. **The trim-law sweep fell back to gmin stepping at every code**: stepping the trim source a whole
    code flips the tap tree's switches at once, and each of the 64 points started dynamic gmin stepping
    (the low range took about 8 minutes at tt; `signoff sim` of trim_law, 2026-12-21). Fix: steps of
    1/8 code, along which the fixture's trim bits move in straight lines, so a point starts Newton from
    a near neighbour: 6 fall-backs for both ranges' 1,010 points and 2 min 20 s for the whole bench at
    tt (the same kind of run).
46. **CI took 66.6 minutes against its budget of 60** (`.ci/run` on a clean clone of dabb3c1,
    2026-12-21, 8 cores): the sign-off's spec phase alone took 3,601 s, 447 CPU-minutes of runs
    (sweeps 146, model 61, rct 62), with every core busy until minute 54 and the controller's flow (one
    run of 6 minutes, listed last) alone after that; the faults took 5.7 minutes more, the trim-law
    fault's four corners the longest. Tried without gain: the 27 C trim walk's window and the
    output-conductance step in finer steps (1/8 code, 2.5 mV): the same three gmin fall-backs a
    window, and an ngspice `repeat` that does not take a vector's value. Kept: the flow's rows first
    among the project's own rows (its run now overlaps the DAC's benches); `trim_law` at tt only (the
    law is a ratio of one resistor's pieces; a stuck bit shows at any corner); the reported rows of
    fs_supply (ss_hot repeats ss_cold at 27 C to the last digit), range and trim steps (tt, ss_hot,
    ff_hot: ss_cold settled fastest in both sign-off runs), power-up (tt, ss_cold, ff_hot) and vref
    (tt, ss_hot, ff_hot) at three corners, each with its reason in signoff/jewdac.toml. No row with a
    limit of the specification lost a corner or a mismatch run.
47. **The output overshoots full scale at power-up** (fixed in stage 4): with a 1 us supply ramp at
    code 255, low range, the output peaked at 2.46 to 3.56 times full scale (row powerup_peak of the
    stage-3 configuration, reported, at tt, ss_cold and ff_hot) before it settled in 25.3 to 34.4 us; at
    code 0 the peak was 2.2 to 10.5 LSB (sign-off runs of 2e457c1 and 277df27). Cause, traced in stage 4
    (design review S1): vbc's pull-down mirrored four unit copies on vbp, and vbp starts at vdd, so vbc
    had no pull-down while the element nets charged; they dragged vbc above vdd through the cascodes'
    gates, the reference cascode cut off, the iref loop opened and the sink wound vbp past its
    operating point. Fix: vbc's pull-down is ibc, a copy of the V-to-I's fold (cells/jewdac_bias.spice);
    `ready` holds every element on dump until a replica of one element's path carries 90 % of its
    current; a start sink pulls vbp down from vdd only until the regulator's pair conducts (entries 48
    to 52 on the way). Rows powerup_overshoot, powerup_rails and powerup_release judge it at every
    corner (README, results).
48. **Two devices of the V-to-I were silently replaced** (stage 4): the ready comparison, first written
    into scripts/gen_vtoi.py, named its unit copies XRU0..XRU3 and its mirror's diode fingers
    XRD0..XRD9, names that the R_set units (XRU1..XRU16) and the trim divider (XRD0..XRD62) already had.
    ngspice refused nothing; it kept one device of each name, so three R_set units were PMOS copies and
    the mirror's diode carried 75 pA instead of 0.22 uA (a power-up transient at tt, rc stuck at mid
    supply). Fix: the new devices take prefixes of their own (XW, XY), and tests/test_cells.py checks
    that every subcircuit of cells/ uses each instance name once.
49. **`ready` oscillated at about 2 GHz while it rose** (stage 4; a 4 us power-up transient took 12
    minutes, 15,000 steps of ~1 ps around 1.77 us): the hysteresis switch of the comparison sat between
    the comparison node rc and its two extra fingers, so each edge of readyb coupled through its
    gate-drain capacitance into rc (a few fF) and pushed rc back across the first inverter's threshold.
    Fix: the switch sits at the fingers' sources (cells/jewdac_bias.spice, XYS), and its edges reach rc
    only through the fingers' channels.
50. **A start sink that ran until `ready` carried vbp past its operating point** (stage 4): 32 LSB on
    vbp, stopped by ready (90 %), let vbp overshoot to 0.57 V against 0.68 V (tt, low range, 1 us ramp,
    code 255): the replica's own nets had been pulled below ground by vbp's and vbc's fall, ready rose
    ~2 us late, and the elements carried up to 1.45 times full scale when ready let them out. Tried on
    the way, each a power-up transient at tt, low range: 10 pF from vbc to vdd with a boost of vbc's
    pull-down by 32 LSB until ready (no overshoot, but vbc needed 20 us to come back up from the boost
    and the output crept 6 LSB after ready), then 5 pF with a 12 LSB boost (the 1 ms ramp then left the
    element net eu1 0.6 V below ground). Kept: the start stops once vbp is ~0.6 V below vdd (an lvt PMOS
    on vbp against 1 LSB, scripts/gen_vtoi.py, XWK), where the regulator's pair conducts; the sink's own
    loop makes the rest of the approach; no boost, and 2 pF on vbc (entry 51).
51. **Two overshoots when `ready` let the elements out at ss_cold** (stage 4; power-up transients, low
    range, code 255): (a) 5.4 LSB above the final value: vbp's last approach dips ~1.2 mV below its
    operating point (the sink's gate ng is ~0.1 % high while vbp slews, and relaxes in ~2 us), and ready
    rose inside the dip. Fix: ~0.25 pF on the comparison node rc, so ready rises on the replica's excess
    current over the threshold, ~3 us after the crossing in the low range (~1 us high), after the dip.
    (b) Then 1.45 LSB: the switches' gate edges of all twelve elements at once kick vbc by 6.8 mV, and
    vbc's node (XMB at 0.25 uA, ~2.4 pF of cascode gates) rings once. Fix: 2 pF from vbc to vdd (XCB):
    0.33 LSB in the same run.
52. **The power-down operating point did not converge at ss_hot** (stage 4, wakeup bench, 1.62 V,
    85 C): with pd high, gmin stepping and source stepping failed, and the run printed empty figures
    (no transient had run). Cause: in power-down most internal nodes have no driven path (element nets,
    switch sources, the regulator's tail, the start's nodes) and sit on leakage alone. Fix: the wake-up
    bench enters power-down from the running DAC by a transient (pd rises at 1 us), as a part does, and
    reads the power-down figures after 19 us there; every figure of a run whose transient did not run is
    printed as 999 (a failed row), and the power-up benches stop on a failed operating point.
53. **The start sink dragged the element nets and the switch sources below ground** (stage 4, power-up
    transients at tt, 1 us ramp): while vbp falls and the units are still below their threshold, the
    element nets float (units off, cascodes off) and follow vbp down through the units' gate
    capacitance; each switch source x follows its net. With the start's detector an lvt PMOS of W 0.42 L 4
    against 1 LSB it trips at VSG ~0.9 V in the high range (1 LSB = 0.25 uA), and 64 LSB of start pulled
    vbp down at ~1 V/us: x of u1 reached -0.46 V (high range). Tried: detector W 2 L 1 with 32 LSB of
    start (trips at VSG 0.52 V high, 0.39 V low): x -0.29 V, but the regulator's pair then hardly
    conducts and ng rises on XEU alone: a wake-up took 47 us to ready at tt (low range) and up to 89 us
    at the slow corners, against the 50 us row. Kept: W 0.42 L 4 with 32 LSB of start. The main sink's
    own slew drags x below ground too (-0.29 V with the stronger detector), so the row powerup_rails
    stays on signoff/pending with its figure: x is a p+ diffusion in a well at vdd and in the cascode's
    well (the net), so below ground it forward-biases no junction, but the row judges every saved node
    alike. The nets themselves stay above ground in the 1 us runs.
54. **unit_sigma_lo moved with the draws, not with the units** (stage 4): the row judges the spread of 64
    unit copies in each of 20 mismatch runs against 1.5 %. Stage 4 added devices to the bias block (the
    replica, the vbc mirror's fingers), which the bench instantiates, so every run's mismatch draws fell
    on other devices: the 20 estimates were 1.15 to 1.48 % before (16 of them rerun here from the
    previous commit at tt: 1.15 to 1.48 %, mean 1.31 %) and 1.00 to 1.68 % after (mean 1.28 %). The
    estimate from 64 copies has a spread of its own of about 0.115 %-points (1 sigma) at a true sigma
    of 1.3 %, so the worst of 20 passes 1.5 % by chance in most draws. The units are unchanged (the same
    device, the same budget of design review F5); signoff/pending holds the row with its figure.
    Fixed in the stage's closing: benches/unit_mismatch.sp is written by scripts/gen_unit_mismatch.py
    with 256 test units a range (the estimate's own spread ~0.057 %-points at 1.29 %). signoff sim of
    unit_mismatch at tt, 20 samples: sigma_lo_pct 1.21 to 1.36 % (mean 1.29 %, spread 0.042 %-points),
    sigma_hi_pct 0.67 to 0.80 % (mean 0.74 %); the 64-copy bench of 45eaaac, same command: 1.00 to 1.68 %
    (spread 0.167).
55. **With a 1 ms supply ramp `ready` rises at about 1.2 V, and the controller would release the code
    mid-ramp** (open; rows powerup_slow_overshoot, powerup_slow_rails, powerup_slow_release on
    signoff/pending). Runs of benches/powerup_slow.sp (signoff sim at tt and ss_cold, this stage's last
    design): ready rises 339 us before the end of the ramp at tt, low range (vdd ~1.19 V), 228 us at
    ss_cold (~1.25 V); from ready plus 20 us to the end of the run the output is up to 1.65 LSB (tt, low
    range) and 5.8 LSB (tt, high) from its final value, and 15.4 LSB at ss_cold (low range), where it
    also rises 19.9 LSB above its final value while the supply climbs; the element net eu1 goes 0.48 to
    0.71 V below ground during the ramp (the nets follow vbp down while the units are below threshold,
    as in entry 53, and at a low supply they start lower). Attempts: (a) ready from four unit copies
    against 90 % of a fold copy: ready at vdd ~1.16 V, release 8.7 LSB (tt, low range); (b) ready from
    a replica of one element's path (unit, cascode and switch copies) that must lift the comparison
    node to the inverter's threshold: ~1.18 to 1.25 V, release 1.7 LSB (tt) and 15.8 LSB (ss_cold);
    (c) with ~0.25 pF on the comparison node and 2 pF on vbc (entry 51): no change of the supply at which
    ready rises. Analysis: the bias is up, and the replica conducts, well below the supply at which the
    whole DAC regulates, and a plain supply comparison cannot stand in: at ss_cold, high range, vbp sits
    0.23 V above ground at 1.62 V, so the sink leaves regulation only ~70 mV below the specified
    minimum supply, while a divider against the 0.4 V reference with an lvt pair's offset spreads its
    threshold by ~4 % (~60 mV). What a fix needs: a replica of the sink's headroom (vbp against the
    sink's saturation voltage) in ready, so that ready also says the V-to-I regulates; not built in this
    stage. Closed in the stage's closing by a supply detector against the reference (entry 57 and the
    power notes, section "Supply detector"): its spread was measured, not assumed (20 mismatch runs at
    tt: sigma 8.6 mV of supply), and the window between the DAC's floor and 1.62 V holds it.

## Stage 4 closed: supply detector, clamps, device voltages

56. **The element nets, the replica's net and the switch sources went below ground at every wake-up**
    (design review V3, V4; powerup_hi at tt, 1 us ramp, with the supply detector holding the bias in
    power-down until 1.58 V). While vbp falls the units are below threshold, the cascodes are off and the
    nets float: they follow vbp down through the units' gates (eu1 -0.45 V, ye -0.86 V, yx -1.0 V; 2.25 V
    across a replica unit, 0.45 V forward on eu1's well). Tried: (a) vbc to vss while ready is low, so
    that every cascode conducts: no help, a PMOS cascode with its gate at 0 V conducts only above |Vt|
    and the nets fell below that; (b) an NMOS clamp on each element net (to vss) and on each switch
    source x (to dump) in the switch cell, gated while ready is low, and 1 pF on ye, which must rise for
    ready: nets at 0 V, ye above -0.01 V; but b0's x went 0.30 V below ground as ready rose: the x clamp
    (W 0.42 / L 1) let its channel charge (~2 fC) into b0's x (~5 fF) as it turned off. Kept: (b) with
    both clamps at the minimum size (W 0.42 / L 0.15): b0's x -0.09 V, |VGS| at most 1.89 V; ye's
    capacitor then went to 0.5 pF, since every 1 pF costs ~4 us of ready in the low range.
57. **The supply detector let the DAC out at 1.4 V in a 1 us ramp, and lagged a falling supply by 1.3 us**
    (detector bench and powerup_hi at tt). The comparators' nodes start at 0 V and lag a fast ramp; where
    a "good" decision was a node pulled low, the first cut read "good" at 0.9 V. Fixes: every "good" node
    is driven up by an active device (gain stages are NMOS on the pair's outputs against a PMOS load), an
    enable that rises ~2 us after the supply or after pd falls, and the reference check's gain stage an
    NMOS too (as a PMOS it stayed on with vref at 0 V, since the pair's output cannot rise above its tail
    node). The lag was the first stage's slew: with the tail at 0.2 uA the output needed 1.3 us to swing
    0.55 V on a 0.05 V/us fall; at ~1 uA and half the pair's area it takes 0.36 us. Its mismatch spread
    (20 runs at tt) is 8.6 mV of supply, more than the pair's own estimate (~3.5 mV): the string's and
    the load's shares count.
58. **`ready` rang for ~4 us when it rose, and a slow release broke the operating point** (powerup_lo at
    tt; the run took 6 minutes for 70 us). At ready's edge the 24 clamps of entry 56 let go at once and
    kicked vbc and vbp; the replica's comparison node rc, at the first inverter's threshold, dipped back
    and ready toggled 285 times (thousands of time steps). Fix: the clamps take `hold`, which rises with
    ready's fall at once and falls over ~1 us after ready's rise, so the kick is spread. It shortens the
    ringing and does not end it: ready still falls back two or three times (entry 68). First cut: a
    W 0.42 / L 20 NMOS into 2 pF; with it
    the operating point at ss_hot and ss_cold failed (gmin and source stepping; the same deck with L 1
    converged): kept a 360 kOhm resistor into 2 pF.
59. **A supply that moves at 0.05 V/us moves the output by several LSB while ready is high** (open; rows
    brownout_error_lo, brownout_error_hi on signoff/pending; brownout benches at tt, 10 us edges). With
    ready falling at 1.52 V the output was +11.7 LSB (low range) and +0.6 LSB (high) from its value
    during the fall: vdd - vbp grew by 4 mV (low range) while the supply moved. Cause: the regulator's
    Miller capacitor XCE (2 pF, ng to nd) sits on nd, which follows vdd with vbp, and its displacement
    current (~0.1 uA) enters the mirror input, which the sink copies. Attempts: (a) the detector's lag
    cut from 1.3 to 0.36 us (ready fell at 1.47 V, then at 1.52 V): the end of the fall, not the middle;
    (b) XCE to vss instead of nd: +0.21 LSB (low range), but the regulator's loop lost its phase margin
    (-25 deg: XCE splits the poles of ng and nd); (c) a twin capacitor from the iref node to vss, which
    puts an equal displacement current into the sink's drain: 2 pF gave -3.4 and -3.2 LSB, 1.5 pF
    (kept) +2.3 and +2.4 LSB (low, high range): the share of XCE's current that reaches the sink follows
    the regulator's tail, which follows iref, so one value cannot cancel both ranges. What a fix needs:
    a compensation that puts no capacitor on a node that follows vdd (for example a current-buffer
    Miller capacitor from ng to a node held by the regulator's own pair), or a twin switched with the
    range.
60. **The supply sweeps' up direction starts from the DAC in power-down, whose operating point does not
    converge at the slow corners** (supply_hi at ss_cold; entry 52): a failed first point aborted the
    `.dc` and the bench read the down sweep's vectors as the up sweep's. Fixes: every sweep destroys the
    plots before it and checks that its own vectors exist; that one operating point (1.0 V, below both of
    the detector's thresholds, so no latch to choose from) may come from a transient.
61. **The wells not on vdd had no diode to the substrate** (design review V4, L4). The cascode and
    replica wells sit on their own nets, and no netlist carried the p-substrate to n-well diode, so a
    1 ms ramp showed wells at -0.7 V. Fix: benches/wells.inc, written by scripts/gen_wells.py from the
    cells, puts the kit's ps2nw diode on every such well net by its hierarchical name in the fixture;
    tests/test_wells.py keeps it equal to the cells. Two traps: a deck's own `.include` of a kit file is
    dropped by the sign-off ("could not find a valid modelname"), so the model comes from the
    configuration's [spice] include; and the kit's combined library has neither the model nor its
    capacitance multipliers (wells.inc sets the typical ones). Once such a well is drawn, Magic's
    extraction carries its area capacitance (0.12 fF/um2), and its diode then needs a capacitance-free
    model card.
62. **Two long, narrow devices broke the whole DAC's operating point at the slow corners** (stage 4
    closing; a sign-off run on a clean clone: the 27 C trim walk of sweep_hi, sweep_lo and the other DC
    benches found no operating point at ss_cold and ss_hot, and in one mismatch run at tt). A W 0.42 /
    L 20 PMOS (the detector's enable) falls in a model bin whose Pclm is negative at those corners
    (ngspice run by hand on the failing deck: "Fatal: Pclm ... is not positive"; the sign-off's run shows
    only the failed gmin and source stepping), and a W 0.42 / L 20 NMOS (the first cut of `hold`'s slow
    fall) did the same. With a W 1 / L 0.15 device in the enable's place the failing deck converged. Fix:
    both slow edges are a resistor into a capacitor behind a short device; no W 0.42 device is longer
    than L 16 now (the V-to-I's XEU, unchanged since stage 4).
63. **With the supply detector in the netlist, gmin and source stepping failed at random in the DC
    benches** (`.ci/run` on clean clones of e4df41e and cef74f9: the operating points of sweep_hi failed
    at ss_cold, ss_hot and in four of 20 mismatch runs at tt; the low range was spared). Cause, by
    cutting the failing deck down: with the detector replaced by two inverters (pdi = pd), dynamic gmin
    stepping completed at once; without its enable's resistor, or without its hysteresis, it still
    failed. gmin loads the detector's 1.5 MOhm string, so along the stepping path its tap reads "supply
    low", the DAC sits in power-down, and when the tap recovers the solution has to jump to the running
    DAC. Tried: ngspice's transient fallback with a 100 us transient (`optran 1 1 1 100n 100u 0`, and
    with a 1 us supply ramp): it "finished successfully" with the DAC dead (full scale -99.999 %), which
    the sweeps' F2 rows caught. Kept: the benches that judge the running DAC at the corner's supply from
    DC operating points hold pdi at its running value, 0 V, through 1 mOhm (the fixture's rpdi; trim27.inc
    and the command benches' decks); the failing deck then converged. The detector is judged with pdi free
    by its own bench, the supply sweeps and the power-up, wake-up and brown-out runs.
64. **The drift step found no operating point at ff, -40 C** (trim_lo at ff_hot in the `.ci/run` of
    7af4ecf: `dc vcode 255 255 1 temp -40 -40 1` after the 27 C trim walk; gmin and source stepping
    failed; the same deck by hand with the detector replaced by two inverters, without the clamps,
    without the wells' diodes or without hold's slow fall failed alike). Fix: the trim bench reaches -40 C
    and 85 C by a DC sweep of the temperature from 27 C, 1 K a step, each point from the last (68 points
    to -40 C: converged by hand on the failing deck, 18.72 uA at -40 C).
65. **The replica's cascode drain junction went 0.42 V forward during the 1 us ramp at ss_cold** (powerup_lo
    and powerup_hi at ss_cold in the `.ci/run` of 035c93a; 0.20 V at tt): ye's capacitor of entry 56,
    to vss, held ye down while yx rose with the supply through the replica switch's well. Fix: the
    capacitor goes to vdd, which damps vbp's coupling just as well once the supply is up and lets ye
    rise with a ramp.
66. **The switch gates rise up to 0.14 V above vdd at the controller's release** (open; rows powerup_rails_*
    at ss_cold and tt, and the device rows at ff_hot, where a gate 1.98 V + 0.05 V above a drain at 0 V
    gives 2.03 to 2.04 V; powerup benches of the `.ci/run` of 035c93a). When the code steps from 0 to
    255, each driver's last inverter turns over while its output is still high, and its gate-to-drain
    capacitance carries the input's edge onto the output for some tens of picoseconds: 0.137 V on
    sw_b0 at ss_cold, whose load (one switch finger) is the smallest. Not mended in this stage: a
    gentler edge of the drivers' last stage, or gate load on the small elements, each changes the code
    step's timing, glitch and the make-before-break crossing (rows driver_crossing, settle_*, glitch_*),
    which need their own runs. The rows stay on signoff/pending with their figures.
67. **The power bench's high range found a DAC that did not run** (power at tt in the `.ci/run` of
    035c93a: "trim27: out of span: full scale is below nominal at trim code 63"). The bench measures the
    low range, then changes the range and trims again; the high range's first operating point, solved
    along gmin stepping from the low range's running state, settled with the output near zero, while a
    fresh deck in the high range (sweep_hi, trim_hi at tt) converged to the running DAC. Fix: `reset`
    before the high range, so that its operating point starts from the circuit's initial state (the
    run's mismatch draw is kept).
68. **The documents claimed more than the rows showed: a stiff reference, the reference's tolerance and
    ready's single rise** (documents and comments mended; the margin at three sigma is open, below).
    (a) `vref` was given as 0.400 V with no tolerance, and another source resistance was said only to
    move the trimmed full scale. The detector's thresholds are ratios to the pin's voltage, 0.390 V
    through the specified 10 kOhm: from a stiff 0.400 V source the rising threshold is 1.626 to 1.629 V
    (detector_rise scaled by 0.400 / 0.390), above 1.62 V. The vref bench showed it: at ss_cold and
    ss_hot its point at Rs = 0 found the output below 4e-5 of its value at 10 kOhm (vref_rs_gain
    4.89 and 4.90 %/kOhm, no slope); that deck run by hand at ss_hot with pdi printed gave pdi at vdd and
    ready at 0 V. Cause: every detector and power row runs 10 kOhm, and the datasheet printed the
    row's span as a slope. (b) The bias cell, the power notes and entry 58 said that hold's slow release
    ended ready's ringing. With a 1 us ramp in the low range ready falls back three times at tt
    (15 to 17 ns each) and ff_hot (12 to 13 ns), twice at ss_cold (30 to 31 ns) and ss_hot (21 to 26
    ns), its last rise 3.1 to 4.1 us after its first; likewise at wake-up, after a long sleep, in the
    1 ms ramp and after a brown-out; the high range rises once. Cause: the rows time the last rise
    (`meas ... rise=last`), so nothing counted the falls. Runs: `signoff sim signoff/jewdac.toml` of
    powerup_lo, powerup_hi, wakeup, wakeup_sleep, brownout_lo, brownout_hi, powerup_slow_lo and
    powerup_slow_hi at the four corners, and of detector, vref, supply_lo and supply_hi (no mismatch
    runs), on 6c8b0dd; ready's crossings of half the supply read from the runs' devices files. Fix: the
    datasheet states the reference's condition and its tolerance from the rows (+0.1 % / -2.5 % of the
    pin's voltage at three sigma), the slope only where the DAC ran, and ready's last rise in the pins
    and their timing; the power notes, the bias and detector cells say the same. (open: the rising
    threshold's room at three sigma is 2.4 mV at tt, and the whole DAC's rise at ss_hot is 5 mV above
    tt's (supply_rise), so no run shows a part at ss_hot with mismatch at three sigma starting at 1.62 V;
    a fix lowers the string's rising tap or narrows its spread, and a reference buffer that puts 0.400 V
    on the pin must move the taps with it.)
