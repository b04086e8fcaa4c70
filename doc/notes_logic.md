# Logic (decoder and switch drivers) and rct / trim: notes

Covers `cells/jewdac_decoder.spice`, `cells/jewdac_driver.spice`, `benches/logic.sp` and the
`rct` package with its tests (design review, F2, F7 and F8).

## Decoder

- Two stages from every pin to every output. Stage 1: one input inverter per bit (N 1.5 / P 3.6,
  three times the reference inverter N 0.5 / P 1.2, all L 0.15). Stage 2: one inverting gate per
  output on the inverted bits, sized by logical effort to the reference inverter's drive:
  s_u1 = NAND3, s_u2 = NAND2, s_u3 = OAI21, s_u4 = INV, s_u5 = AOI21, s_u6 = NOR2, s_u7 = NOR3
  of (na, nb, nc); s_bk = INV(nk).
- Every stage-1 net carries the same gate load (11 reference N widths and 11 reference P widths):
  nc and the five binary nets are made up with gate-only dummies. Every pin d presents the same
  input. The outputs of the 127 -> 128 step (s_u4, s_b0..s_b4) are all INV after INV on equal loads.
- Output 1 means the element is on (F2).

## Driver

- `ab = NOT in`, `swm = NAND(ab, swbm)`, `swbm = NAND(in, swm)`, `sw = NOT swm`, `swb = NOT swbm`.
  The NAND pair is an SR latch: while the input changes both internal nodes are high, so both
  outputs are low (both switches on: make before break), and a node can fall only after the other
  has risen past the NAND's switching point, so the rising output starts after the falling one
  has nearly finished.
- Crossing: the lower the better for the switch pair, not only below vdd/2. While both gates sit
  at the crossing voltage Vc, the pair's common source X = Vc + VSG(I/2); X normally sits one VSG
  (about 1.0 V: design notes "Unit array, bias generator and switch cell", section "Budgets") above
  a 0 V gate. At Vc = vdd/3, X would rise by about
  0.6 V and leave the unit and cascode about 0.25 V at vdd = 1.8 V.
- Out-side timing: sw of an element turning on falls three stages after its input (INV, NAND,
  INV); sw of one turning off rises three stages after its input (NAND, NAND, INV). So turn-on and
  turn-off edges of different elements meet at out; the overlap goes to the dump side.
- Assumed load on each of sw and swb: the gate of one pfet_01v8_lvt switch W 16 um, L 0.5 um
  (about 30 fF off, up to about 70 fF with its channel on). The bench loads every output with that
  device itself (source 1.0 V, drain 0.3 V, body vdd).

## Logic bench figures (`benches/logic.sp`, schematic)

DC: all 256 codes, each of the 12 decoder outputs and the 24 driver outputs against its logic
value (within 10 % of vdd of its rail). Transient: 127 -> 128 -> 127, then 0 -> 255 -> 0, ideal
bit sources with 50 ps edges.

| corner | logic_errors | cross_frac | skew_ps | skew_sw_ps | skew_all_ps | glitch_frac | glitch_sw_frac |
|---|---|---|---|---|---|---|---|
| tt      | 0 | 0.082 | 22.4 | 33.0 | 44.7 | 0.216 | 0.0011 |
| ss_cold | 0 | 0.045 | 34.7 | 46.0 | 64.1 | 0.210 | 0.0007 |
| ss_hot  | 0 | 0.091 | 33.9 | 51.2 | 61.8 | 0.207 | 0.0011 |
| ff_hot  | 0 | 0.118 | 16.3 | 25.9 | 39.5 | 0.237 | 0.0018 |

All four runs: logic_points = 256 and meas_missing = 0. skew_ps: the six decoder outputs that
move on 127 <-> 128; skew_sw_ps: the out-side gates sw of those six drivers; skew_all_ps: all
twelve decoder outputs on 0 <-> 255; glitch_frac: a decoder output that must hold (s_u3 or s_u5
while d[7:5] race), share of vdd; glitch_sw_frac: the same on those drivers' sw and swb.
The check that logic_errors can fail: with the bench's s_u3 expectation moved from code 96 to
code 98, the DC part printed logic_errors = 6 (codes 96 and 97, three outputs each), tt.

## rct and trim

- Codes: u7..u1 (32j-1, 32j), then b4..b0 (2^k-1, 2^k): 23 distinct codes, `rct.rct_codes()`.
- Rebuild: the twelve measured steps and I(0) give the weights through one exact 13 x 13 solve
  (a step is the element turning on less those turning off). Under superposition this is exact;
  where superposition fails only through the output conductance into the 4 kOhm load, the
  difference from a full sweep's INL scales as about 0.025 LSB x (10 MOhm / Rout at full scale),
  high range (a synthetic check here: 0.025 LSB at 10 MOhm, 0.25 LSB at 1 MOhm).
- Plausibility (F7): rebuilt I(255) - I(0) outside +-30 % of the range's nominal full scale, or
  |I(0)| above 0.5 LSB. Single element steps are not judged (a good untrimmed part at gain 0.857
  with a DNL of -0.2 LSB has a 0.69 LSB MSB step); they are reported as DNL.
- Trim (F8): geometric law, r = 1.5^(1/63), k0 = 28. Predict, round, clamp to 0..63, walk against
  the error's sign to the sign change and keep the smaller |error|. At an end without a sign
  change the code is kept only within half a trim step (0.823 LSB); otherwise `OutOfSpanError`
  with the end code and its error. The callable is never asked for a code outside 0..63.
  Synthetic law, high range: +19.9 % -> code 0, +0.327 LSB; -19.9 % -> code 62, -0.782 LSB;
  +20.5 % -> out of span at 0 (+1.605 LSB); -20.5 % -> out of span at 63 (-1.057 LSB).

## Controller: ready, power-down and the settle wait

Covers `rtl/jewdac_ctrl.sv` and its bench `rtl/tb_jewdac_ctrl.sv` for stage 4 (design review,
"Review of the second and third landings", S4, and "Review of the plan for stages 4 and 5", P3;
the sequence: design notes "jewdac: power sequence, ready and power-down").

- Why. S4: code writes were taken during the power-up wait, which counted 512 cycles from reset
  release, not from the supply, so firmware that writes a code at once put it on `d` during the
  start-up surge of S1. P3: the DAC's `ready` is a loose comparison (about 90 % of iref, with
  hysteresis), since a comparator cannot resolve 0.5 LSB (0.2 % of iref); the 0.5 LSB figure
  belongs to the end of a settle wait counted from `ready`'s synchronised rise, at every power-up
  and every wake-up. The old wait counted only from reset, so a wake-up released `d` at once.
- Pins. `ready` (in, asynchronous) passes two flops reset to 0. `pd` (out) is a register like
  every other DAC pin: bit 1 of address 1, now MODE (bit 0 the range), reset value 0 (powered).
  A MODE write starts the mode-change wait whichever bit it changes (as a trim write does).
- Open. The DAC is open while the synchronised `ready` is high, `pd` is 0 and the settle wait is
  over. The settle counter reloads to SETTLE_CYCLES while `ready` is low or `pd` is 1 and counts
  down otherwise, so the wait runs from `ready`'s rise at power-up, at wake-up and after a reset
  (the synchroniser starts at 0, so a reset while the DAC is up waits again), and from `pd`'s
  clearing when a `pd` pulse was too short for `ready` to fall. While the DAC is not open `d` is
  0; the user's code is kept, a code written meanwhile taken, and it goes to `d` on the edge at
  which the DAC opens: SETTLE_CYCLES + 1 edges after the first edge that sees the pin high,
  20.1 us at the default 200 cycles and 10 MHz. `d` goes to 0 on the second edge that sees
  `ready` low (the DAC has already put every element on dump by then) or on the edge that writes
  `pd` 1. The old POWERUP_CYCLES wait from reset is gone; the mode-change WAIT is unchanged and
  counts whatever `ready` does.
- SETTLE_CYCLES is one parameter (default 200, 20 us at 10 MHz). It must be at least 4 time
  constants of vbp at the slowest corner (about 10 us in the low range, as estimated before the
  benches ran); the power-up and wake-up benches judge the output at its end (rows
  powerup_release, wake_release). A parameter, not a register: it must hold from the first
  power-up, before any write can reach the block.
- busy is high while the DAC is not open, as well as during the mode-change waits and a run's
  wait, so an rct start in power-down, before `ready` or in the settle wait is refused (error).
- Abort. `ready` falling during an rct run (its wait or its codes) aborts it on the edge at which
  the synchronised `ready` falls: running falls, error is set, done stays low, step and sample go
  to 0, the run's wait ends, `d` goes to 0, and the user's code returns once the DAC is open
  again. A start on that very edge is aborted there (running never rises, error set, done low).
  The edge that ends a run normally is not an abort: all 23 codes were held and sampled while
  `ready` was high, so done rises (and `d` goes to 0). `pd` cannot change in a run: writes are
  refused then, as before.
- Bench. The model predicts every output in every cycle from time stamps: the synchroniser's two
  flops, the cycle at which the DAC opens (SETTLE_CYCLES after the edge at which `ready` high and
  `pd` 0 both became true) and the abort. Directed parts: power-up with `ready` rising a seeded
  random number of cycles after reset and a code written before it (shown SETTLE_CYCLES + 2
  falling edges after the pin rose); a wake-up (`pd` 1, `ready` falls, a code written, `pd` 0,
  `ready` rises later); a `pd` pulse too short for `ready` to fall; `ready` dropping after a range
  change from low to high; `ready` pulses shorter than a cycle, one seen by no edge and one by
  one; a reset while `ready` is high; `ready` falling during a run's codes, during its wait (WAIT
  1000: busy falls with the settle wait, not the cut wait), on the edge that takes a start and on
  the edge that ends a run. The random stream (2000 operations, seed 20261221) runs with a seeded
  model of the analog block: `ready` falls 1 to 20 cycles after `pd` rises, rises 1 to 120 cycles
  after it falls, drops after half of the range changes from low to high, and now and then on its
  own, for many cycles or for less than one. The bench reads SETTLE_CYCLES from the controller, so
  it follows a new value.
- Figures (`make rtl-bench`, 2026-12-21): rtl_failures = 0 in 86,218 cycles; 100 rct runs
  checked in full and 14 aborted runs checked as aborted (15 aborts, one of them the start on the
  falling edge); the synchronised `ready` rose 100 times and fell 68 times (a reset clears it
  without a fall); 11 wake-ups. The planted fault `rct_skip_code` (the sequencer skips code 32)
  applied to a copy of the tree gave rtl_failures = 67,929. Mutations of the new logic, each run
  on a scratch copy of the controller: the settle wait one cycle short, 102 failures; one
  synchroniser flop instead of two, 1,270; no abort, 26,891; an abort that leaves error clear,
  693; `pd` not restarting the settle wait, 21; `d` not held at 0 by `pd`, 12; busy not raised
  while the DAC is not open, 35,589; an abort that leaves the run's wait running, 779; an abort
  on the edge that ends a run, 431; the synchroniser reset to 1, 14. With SETTLE_CYCLES set to 0,
  1, 3 and 1000 the bench gave 0 failures.
- Flow (`signoff sim signoff/jewdac.toml flow`, sky130hd at 10 MHz, 2026-12-21): worst setup
  slack 74.423 ns (slow corner; fast 78.162 ns), worst hold slack 0.1413 ns (fast corner; slow
  0.4135 ns), 0 router DRC violations, 0 KLayout DRC violations, 0 unrouted nets, 654 cells
  (546 before: the settle counter, the two synchroniser flops, `pd` and `d`'s gating), core area
  16,583 um2, 462 s. The constraints time `ready` like `rst_n`: asynchronous, with the data inputs'
  bounds so that its path to the first flop stays short.

## Failures met, cause and fix

1. **Driver crossing at 0.3 % of vdd and a 163 ps lead of turn-on over turn-off at out.** First
   cut: cross-coupled NOR2 gates fed back from the final outputs, each behind two buffer
   inverters. Cause: an output could start to rise only after the other had fallen through three
   more stages, so both switches sat fully on for the whole loop delay, and the turn-on path was
   two stages shorter than the turn-off path. Fix: NAND2 latch with one output inverter each and
   the input split `in` / `NOT in`, which gives both out-side edges three stages: crossing 0.07 to
   0.08 of vdd and skew_sw_ps 33 to 47 ps at tt.
2. **A crossing "fixed" upward to a third of vdd.** Skewing the final inverters to a strong
   pull-up (N 2x, P 6x) lifted cross_frac to 0.32 to 0.36 at all corners, inside the < 0.5 gate.
   Cause: the gate alone was taken as the aim; with both gates at Vc the switches' common source
   rides at Vc + VSG, so 0.6 V of crossing lifts X by 0.6 V and starves the cascode and unit.
   Fix: final inverters back to about balanced (N 4x, P 5x): cross_frac 0.045 to 0.118.
3. **Decoder outputs that must hold move by about 0.2 vdd on 127 <-> 128.** Cause: na falls
   (pull-down) about 12 ps before nb and nc rise (pull-up) at tt, and the AOI21 / OAI21 outputs see
   the race. Not fixed in the decoder: the drivers' NAND latch does not pass it (sw and swb of the
   held elements move at most 0.18 % of vdd, ff_hot). Left as it is, stated in the cell.
4. **`pwl(... -{vdd} ...)` fails in ngspice** ("unknown parameter (-)"). Cause: the sign outside
   the braces becomes its own token. Fix: `{-vdd}`.
5. **ngspice's control language has no `sum()`.** Fix: `mean(v) * length(v)`.
6. **Control-mode `meas` prints `name = value` lines**, which the signoff tool reads as figures.
   Fix: every `meas` is sent to /dev/null, each target is set to -1 before its measure, and the
   misses are counted as `meas_missing` (a failed measure keeps the old value).
7. **scipy and pytest were not installed for `python3` (3.11) on this machine**; installed with
   pip. The rct package itself imports only numpy; the tests need pytest.
