# jewdac: dynamics (design review R2)

The midscale glitch and settling, and the mode changes: range change, trim step, power-up. Whole DAC
on transistors, sensor load 4 kOhm || 5 pF, Gear integration (failure notes, entry 14), every bench
trimmed at 27 C first where it needs a trimmed part (`benches/trim27.inc`). The figures below were
run on the schematics; the sign-off runs the same benches on the extracted unit array (datasheet).

## Budgets

| budget | value | why |
|---|---|---|
| settling, 127 to 128 | output tau ~22 ns; a kick on vbp of at most 0.1 LSB | vbp carries ~45 pF and recovers with tau ~2 us in the low range: the kick must stay small, it cannot be fast |
| solver tolerance (F3) | reltol at most 1e-6 in DC benches | 0.1 LSB is 4e-4 of full scale |
| one 256-code sweep | at most 60 s on one thread at tt | ~66 sweeps in a sign-off run, 8 at a time: 10 to 15 minutes |

## Benches

| bench | deck | what it does | figures |
|---|---|---|---|
| `settle_lo`, `settle_hi` | `settle_lo.sp`, `settle_hi.sp` + `settle.inc` | code 127 to 128 at 200.1 ns, 2.7 us run | `settle_ns` (locked row), `glitch_pvs` (locked, reported), `glitch_signed_pvs`, `glitch_charge_fc`, `glitch_step_pvs`, `end_dev_lsb` |
| `range_step` | `range_step.sp` | code 255; high to low at 0.5 us, low to high at 30.5 us, end 50.5 us; trim code changes with the range | `range_hilo_us`, `range_lohi_us`, `trim_lo`, `trim_hi`, `end_*_lsb` |
| `trim_step` | `trim_step.sp` | code 255, low range; trim 60 to 28 at 0.5 us, 28 to 29 at 20.5 us, 29 to 28 at 28.5 us, end 36.5 us | `trim_32_us` (= `trim_dn32_us`), `trim_1_us` (worse of `trim_up1_us`, `trim_dn1_us`) |
| `powerup` (stage 3's; stage 4 replaced it: design notes "jewdac: power sequence, ready and power-down", section "Benches") | `powerup.sp` | code 255, low range, trimmed; supply 0 to vdd in 1 us, then 60 us | `powerup_us`, `powerup_peak_pct`, `trim_lo`, `end_lsb` |

`settle_band.inc` is the one measure that they share: the time from the edge (or the end of the supply
ramp) to the last exit of v(outl)/4k from +-0.5 LSB (nominal LSB of the range) of the operating point of
the new state, inside the window up to the next edge or the end of the run. It quits 1 if the output is
outside the band anywhere in the window's last 200 ns, or if the crossing that it needs is not found
(a failed `meas` keeps its old value: the value is checked against a sentinel, not trusted).
`settle.inc` also quits 1 if the transient did not start within 0.01 LSB of the operating point at 127.

Definitions (as run):
- Settling: input edge (50 % of the 0.2 ns code edge) to the last exit from +-0.5 LSB of the final
  value; the final value is the operating point of the new state, not the end of the run.
- Glitch (`glitch_pvs`): integral over the whole 2.7 us run of |v(outl) - v_ideal|, where v_ideal is the
  response of 4 kOhm || 5 pF (tau 20 ns) to a current step from I127 to I128 at the input edge (both
  operating points). The straight-step figure of the specification (`glitch_step_pvs`) counts the load's
  own response, 1 LSB x 4k x 20 ns = 5.02 pV*s (lo) and 20.08 pV*s (hi), as glitch: design review R2.
- `glitch_signed_pvs`: the same integral, signed. `glitch_charge_fc`: the charge delivered beyond the ideal
  current step, integral of (i_out - i_ideal) = signed area / 4k + 5 pF x (departure at the end - at
  the start), in fC.
- Mode changes: the controller writes range and trim registers; each range has its own trim register and
  the V-to-I sees the selected one, so a range change moves the trim code with it on the same edge. The
  trim source ramps through the codes between (fixture): a 32-code step passes 31 intermediate codes in
  0.2 ns (6 ps each), far shorter than anything in the V-to-I responds to, but it costs run time (below).
- Power-up: the supply source is altered in the bench's own control block (`alter vdd dc = 0`,
  `alter @vdd[pwl] = [ 0 0 1u VDD ]`); `benches/fixture.inc` is unchanged. A 1 us ramp, the fast end of
  F7's 1 to 100 us: the bias then has all of its start-up after the ramp, so the figure is the longest.

## Figures

Command for each: `signoff sim signoff/dev_dyn.toml BENCH --corner CORNER --out
build/h_dyn/final/BENCH_CORNER` (signoff/dev_dyn.toml: signoff/jewdac.toml plus these benches and rows;
once they are in signoff/jewdac.toml, `signoff sim signoff/jewdac.toml BENCH --corner CORNER`). One batch, cells md5
(all cells/*.spice through md5sum, then md5sum) 93731810, jewdac_vtoi.spice 22931bc4: the V-to-I was
being revised while these ran, and the mode-change figures move with it (range_hilo_us
at tt read 10.25, 10.71 and 8.82 us on three versions of it).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_lo.settle_ns | 16.17 | 16.12 | 16.11 | 15.75 |
| settle_hi.settle_ns | 16.17 | 16.33 | 16.04 | 15.72 |
| settle_lo.glitch_pvs (beyond the load's response) | 0.633 | 0.453 | 0.758 | 0.668 |
| settle_hi.glitch_pvs | 2.43 | 2.08 | 2.97 | 2.56 |
| settle_lo.glitch_charge_fc (signed) | -0.158 | -0.113 | -0.189 | -0.167 |
| settle_hi.glitch_charge_fc | -0.607 | -0.519 | -0.742 | -0.640 |
| settle_lo.glitch_step_pvs (straight step, the old figure) | 5.66 | 5.63 | 5.64 | 5.55 |
| settle_hi.glitch_step_pvs | 22.57 | 22.72 | 22.42 | 22.10 |
| range_step.range_hilo_us | 8.82 | 7.40 | 9.26 | 9.88 |
| range_step.range_lohi_us | 4.78 | 4.14 | 5.29 | 5.27 |
| range_step.trim_lo / trim_hi | 31 / 32 | 50 / 50 | 50 / 50 | 8 / 9 |
| trim_step.trim_32_us (60 to 28) | 6.94 | 6.30 | 7.98 | 7.27 |
| trim_step.trim_1_us (worse of 28 to 29, 29 to 28) | 2.17 | 1.99 | 2.45 | 2.32 |
| powerup.powerup_us (after a 1 us ramp) | 26.87 | 33.50 | 27.99 | 23.99 |
| powerup.powerup_peak_pct (largest output on the way up, % of its DC value) | 344 | 444 | 297 | 235 |

Departure in the last 200 ns of every window: at most 5.5e-6 LSB (end_*_lsb). All 20 runs exited 0.
powerup_peak_pct was added after that batch and printed by a second run of powerup at the four corners
(`--out build/h_dyn/final2/powerup_CORNER`, same cells, same powerup_us to the last digit).

Reading them:
- The glitch beyond the load's response is of one sign (signed area = -|area| within 0.2 % at every
  corner): the output lags the ideal step by the equivalent of 2 to 3 ns (2.43 pV*s over 1 LSB x 4k =
  1.004 mV is 2.4 ns at tt, hi; 0.633 / 0.251 mV is 2.5 ns, lo), the switching delay of decoder and
  drivers plus the output's own capacitance (the switch drains) above the 5 pF. No part of the other
  sign: the element switching leaves no doublet that this bench can see.
- Settling of 16 ns is the load: tau ln 2 = 13.9 ns for a 1 LSB step to 0.5 LSB, plus the lag above.
- Mode changes wait on vbp (~45 pF): a falling current settles slower than a rising one (high to low
  takes 1.75 to 1.9 times low to high; 60 to 28 is slower than 28 to 60, see below). For the
  controller's waits, the worst corner of each: range change 9.88 us (hi to lo, ff_hot), trim jump of
  32 codes 7.98 us (ss_hot), one trim code 2.45 us (ss_hot), power-up 33.5 us after the ramp (ss_cold); schematic, nominal devices, so
  the waits need a margin above these.

Run time at tt, one thread, from the same batch (user seconds, `/usr/bin/time`, netlist load and the
trim walks included): settle_lo 99, settle_hi 105, range_step 119, trim_step 158, powerup 82. The
slowest corner of each: settle_lo 101 (ff_hot), settle_hi 105 (tt), range_step 119 (tt), trim_step
167 (ff_hot), powerup 87 (ff_hot).

**Power-up overshoots** (stage 3's finding; fixed in stage 4). With the supply up in 1 us the output
rose past full scale to 3.4 times it (low range, tt; 4.4 times at ss_cold) before it settled. The cause
was the start-up order (design review S1): vbc's pull-down mirrored units on vbp, which carry nothing
while vbp is at vdd. Stage 4 pulls vbc down with a copy of the V-to-I's fold, holds every element on dump
until `ready`, and starts vbp with a sink that stops where the regulator takes over; the power-up rows
judge it at every corner. Account and figures: doc/notes_power.md and the design failure notes, entries
47 to 53.

## Studies behind the choices

**Maximum time step of the long transients** (a copy of range_step.sp without the walks, trim codes
fixed at tt's 31 / 32, windows of 20 and 12 us, the transient run three times with tmax 10, 40 and
100 ns; not committed; an earlier V-to-I version):

| tmax | range_hilo_us | range_lohi_us | points | analysis s |
|---|---|---|---|---|
| 10 ns | 10.7061 | 4.7282 | 3898 | 64 |
| 40 ns | 10.7066 | 4.7250 | 1537 | 40 |
| 100 ns | 10.7062 | 4.7117 | 1119 | 32 |

40 ns moves the figures by less than 5 ns (0.07 %); it is used in range_step, trim_step and powerup.
The settling benches keep their 1 ns (the 20 ns load).

**Direction of the trim step** (a first trim_step.sp: 28 to 29, 29 to 28, 28 to 60 and 60 to 28 in one
run of 65.5 us, low range, code 255; earlier V-to-I version, so tt differs from the table):

| corner | 28 to 29 | 29 to 28 | 28 to 60 | 60 to 28 |
|---|---|---|---|---|
| tt | 2.124 | 2.200 | 6.219 | 6.454 |
| ss_cold | 1.900 | 1.994 | 5.928 | 6.298 |
| ss_hot | 2.385 | 2.454 | 7.529 | 7.980 |
| ff_hot | 2.254 | 2.322 | 6.823 | 7.268 |

The falling step is the slower at every corner (32 codes: +4 to +7 %; one code: +3 to +5 %), so the
bench runs 60 to 28 alone (each 32-code step costs ~2 minutes: failure D1) and both one-code steps.

**Range for power-up**: powerup.sp in the high range (rng_sel = 1, fsnom 64e-6, the high range's LSB;
not committed), tt: 12.76 us against 26.87 us in the low range, same cells. The low range is the one run.

## Failures (cause, fix)

- **D1. A 32-code trim step costs ~4,000 time points** (28 to 60 alone: 4,224 points, 136 s of analysis
  at tt, against ~400 for a one-code step). Cause: the fixture's trim bits are functions of one trim
  source, so the step passes through the 31 codes between: 63 bit edges within the 0.2 ns edge, each a
  digital event inside the V-to-I that the time step must resolve (down to 6 fs). Tried: slower ramps
  over 6.4 and 32 ns: 4,744 and 5,016 points (the figure moves by < 7 ns); 20 ps and 50 ps: 2,542 and
  3,216 points, not monotonic, so not relied on. Fix: one 32-code step (the slower direction) in the
  bench, not two. A trim source that changes only the bits that differ would make it one edge (not in
  these files).
- **D2. A step that never happened.** A first try wrote a PWL time as an expression inside the vector of
  `alter @vtrim[pwl] = [ ... "0.5u+$tr" ... ]`; ngspice took something else and the trim never stepped.
  The band check failed the run (98 LSB off in the last 200 ns) instead of reporting a time. Fix: compute
  the time with `let` and pass the number.
- **D3. Six digits moved the glitch by 0.4 pV*s.** A value carried in a control variable (`set x =
  "$&vec"`) keeps 6 significant digits: ~1e-4 LSB of full scale, which over the 2.5 us after the edge is
  up to ~0.5 pV*s of area. The same waveform gave 23.11 pV*s with the earlier settle.inc (v(127) from the
  run, final value through a variable) and 22.71 with both operating points through variables
  (one settle_hi run computing both from the same transient, tt). Fix: operating points kept as
  vectors in the const plot (`setplot const`, `let k_i128 = {$opplot}.iop`), seen at full precision
  from every later plot; the departure at the end of the windows fell from ~1e-4 to ~1e-6 LSB.
- **D4. The transient does not start where the last `op` left it.** settle.inc runs `op` at 128 and then
  the transient, whose initial solution is taken at the code source's PWL value at t = 0 (127), as the
  run's printed initial solution shows. Correct here, but silent: settle.inc now checks the output at
  150 ns against the operating point at 127 (within 0.01 LSB) and quits 1 otherwise. The other benches
  set each source's DC value equal to its PWL's first value.
- **D5. A range-change run took 5 min 41 s** on one version of the V-to-I: every point of the trim walk's
  window fell through gmin stepping into source stepping. Not in these files (the V-to-I was being
  revised); the later version ran the same bench in 2 minutes.
