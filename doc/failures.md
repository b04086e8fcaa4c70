# jewdac: design failures met, with cause and fix

Each entry is a failure seen in a simulation or a run of this project, what caused it and what was
done. Block design notes with their figures are in `docs/notes_vtoi.md`, `docs/notes_array.md` and
`docs/notes_logic.md`.

## Whole DAC and benches

1. **The 256-code sweep takes minutes, not the 60 s of the architecture's budget (open).**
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
