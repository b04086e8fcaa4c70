# V-to-I converter and its op-amp: design notes

The V-to-I converter sinks iref = alpha(code) x V(vref pin) / R_set at its iref pin: 32 LSB of the
range, 8.03 uA (high range) or 2.008 uA (low) at the untrimmed code. Cells: `jewdac_opamp` (leaf,
hand-written) and `jewdac_vtoi` (written by `scripts/gen_vtoi.py`; it instantiates `jewdac_opamp`, so a
configuration lists only `jewdac_opamp` and the decks `.include $ROOT/cells/jewdac_vtoi.spice`).
Benches: `vtoi`, `oppoint_ref`, `loop`, `startup`, and on the whole DAC `fs_supply_lo`, `fs_supply_hi`
(shared `fs_supply.inc`) and `oppoint`; `array_stack` is the array's. The design review's findings
answered here are F1, F7 and F9, and from the review of the first landing R1, R4, R5 and R7; stage 4
added ibc, the start sink and the power-down clamps (P4, S1).

## Ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | |
| `vref` | analog in | reference; the benches drive it with 0.400 V through 10 kOhm |
| `rng` | logic in | 1: high range (R_H); 0: low range (4 R_H) |
| `pd` | logic in | 1: power-down (every bias cut, the clamps below on) |
| `t5` .. `t0` | logic in | trim code, t5 the MSB; 28 is the untrimmed code |
| `iref` | analog | sinks iref (32 LSB) from the bias block's vbp node |
| `ibc` | analog out | sources 4 LSB into the bias block's vbc generator and its ready comparison |

## What is built

- Trim divider: 400 kOhm of res_high_po, all pieces W 1.41 um; 63 tap segments of
  R_tot (alpha(k+1) - alpha(k)) (1.72 .. 2.57 kOhm) and a bottom of R_tot alpha(0) in 12 equal
  pieces; lengths solved from the kit's resistor equation (head plus body). Tap k is node `a<k>`;
  `a63` is the vref pin. One width (a kit width, ~0.7 % sigma on the smallest piece) makes sheet
  spread and temperature cancel in the ratios; only the heads (~10 % of a segment, ~1 % of a bottom
  piece) spread and drift unlike the body, and the taps hold the law within 0.13 % at every corner
  (vtoi bench, tap_law_err_pct).
- 6-level NMOS pass tree (nfet_01v8 W 1 L 0.5, 126 switches) to `tp`, the op-amp's + input, outside
  the loop (no DC current): gates at vdd and sources at 0.40 V or less give VGS of 1.2 V or more, and
  L 0.5 (3 x minimum) cuts the off-leakage between taps at ff_hot. Trim and range complements
  `t<i>b`, `rngb` from static inverters inside the cell.
- Loop: op-amp output `oa` -> NMOS follower (nfet_01v8 W 20 L 1), source `s` -> force switch
  (`rng`: to `r4`; `rngb`: to `r16`) -> R_set string of 16 equal 10 kOhm units (nodes `r1`..`r16`);
  R_H = 4 units (high range), R_L = 16 units = 4 R_H (low range). Sense switches take `r4` or `r16`
  to `fb`, the op-amp's - input, and carry no current.
- Fold: follower drain `fd` -> pfet_01v8_lvt 1:1 mirror (8 fingers W 4 L 8 a side) -> node `nd`,
  the drain of the NMOS mirror's input `XMND` -> NMOS sink `XMNS` (4 fingers W 10 L 16 a side, gates
  on `ng`) at the `iref` pin. The follower (W 20 L 1) runs near weak inversion at 8 uA (VGS ~0.7 V),
  so the op-amp's output stays at 1.15 V or less at ss_cold. The fold's L 8 is for output resistance
  (VSD ~0.6 V on the diode against vdd - vbp = 0.7 .. 1.4 V on the output), its 256 um2 a side for
  sigma(I)/I ~0.35 % (lvt sigma Vth 10.9 mV um); the sink's L 16 (640 um2 a side) for ~0.3 %.
- Regulated mirror (R1). `XMND` is not diode-connected: a 5-transistor OTA drives the mirror's gate
  `ng` so that `nd` sits at the iref pin's voltage (+ input `nd`, - input `iref`). Input and sink run
  at one VDS, vbp, so the mirror copies 1:1 whatever vbp does with vdd, and the fold's output runs
  at VSD = vdd - vbp, one unit VSG at 1 LSB, which does not follow vdd either. Nothing is stacked
  under the sink, so its margin at ss_cold stays what it was (a cascode would need ~2 VDsat + 100 mV
  of vbp's 0.23 V). OTA: tail `XET0`, `XET1` (two more fingers of the fold diode: iref / 4, 2.0 uA
  high, 0.5 uA low), pfet_01v8_lvt pair `XEA` (gate nd) / `XEB` (gate iref) W 2 L 2, wells at vdd,
  nfet_01v8_lvt mirror load `XEL1`, `XEL2` W 2 L 4; Miller compensation from `ng` to `nd` around the
  mirror input: `XRZE` (res_high_po 0.35 x 64, ~60 kOhm) in series with `XCE` (MIM 32 x 32, ~2 pF),
  node `cze`. Start-up pull-up `XEU` (pfet_01v8_lvt W 0.42 L 16, gate fd: ~iref / 150 into ng): with
  the iref pin high and XEB cut off, ng would float on leakage; XEU pulls it up, the mirror turns on
  and vbp falls into the pair's range wherever the operating point starts. It costs a fixed offset of
  a few mV (its current over the pair's gm), which moves the sink by ~1e-4, not with vdd; so does the
  pair's own offset. The tail's two fingers: after power-up the fold leaves nd near vdd and the
  regulator slews it down at tail / Cmiller, which took 16 us in the low range with one finger.
  The regulator draws 2.0 uA at tt high range (vtoi bench, reg_ua).
- ibc: one more finger of the fold diode (gate fd), 4 LSB (1.0 uA high range, 0.25 uA low), into
  the bias block's vbc generator (review finding S1): vbc comes down with the V-to-I's own current,
  before the sink pulls vbp, never from copies of units on vbp.
- Start sink (P4). After power-down and at a cold start vbp sits at vdd, where the regulator's pair
  is cut off and XEU alone would lift ng in ~265 us (low range). While pd is low and start is high,
  two fold fingers (`XWF0`, `XWF1`: 8 LSB) feed the diode `XWD` (W 1 L 2), mirrored 1:4 by `XWO0` ..
  `XWO3` onto the iref pin: 32 LSB. start = NOR(kk, pd). The detector: an lvt PMOS on vbp (`XWK`,
  W 0.42 L 4) against 1 LSB (`XWF2`, 4 LSB, into four W 1 L 4 diode fingers, mirrored onto kk by one
  more finger, `XWKP`); kk rises once XWK carries 1 LSB, at VSG ~0.75 V (low range) to ~0.9 V
  (high), where the pair carries its tail, and the sink's own loop makes the rest of the approach,
  so the start never carries vbp past its operating point. In operation kk sits at vdd, the detector draws 5 LSB and
  the start's fold copies nothing. A stronger detector (W 2 L 1, tripping at 0.4 to 0.5 V) left the
  pair nearly off and a wake-up took 47 to 89 us (design failure notes, entry 53). The sequence it
  belongs to: design notes "jewdac: power sequence, ready and power-down".
- Power-down clamps (P4, all W 0.42 L 1: off in operation, each leaks pA at ff_hot into a branch of
  microamperes): the op-amp cuts its own bias and grounds oa, so the follower, the fold and every fold
  copy stop; fd and nd go to vdd, ng and ea to vss, kk to vss (a wake-up starts with the start on).
  Left alone, ng would keep ~0.55 V on its ~7 pF and the sink would draw 8 uA through vbp's pull-up.
- Op-amp: lvt pair W 24 L 16 (wells at vdd), nfet_01v8_lvt load W 4 L 16, nfet_01v8_lvt second
  stage (4 x W 2 L 8) with a pfet_01v8 load, Cc 2 pF MIM (`sky130_fd_pr__cap_mim_m3_1`, loads in
  the kit header used by signoff) with Rz ~62 kOhm (res_high_po 0.35 x 64; was ~31 kOhm, see
  failures); bias from 1.12 MOhm of res_high_po into a
  diode NMOS. Nodes: `nb`, `pb`, `tail`, `x` (first-stage output), `y`, `cz`.
- Probe from the top: `xvtoi.tp`, `xvtoi.fb`, `xvtoi.oa`, `xvtoi.s`, `xvtoi.fd`, `xvtoi.nd`,
  `xvtoi.ng`, `xvtoi.et` (OTA tail), `xvtoi.xoa.x`, `xvtoi.xoa.tail`.
- The generator also writes the loop bench's probe copy: the same lines as `jewdac_vtoi_probe`,
  with the two loops opened onto ports (fb | inn, nd | ndg) for Tian's injections.

## Figures (schematic, `signoff sim signoff/dev_vtoi.toml BENCH --corner C --out build/h_vtoi/BENCH`)

Runs of this cell and `jewdac_opamp` as they stand in this change (fs_supply_* with `--at temp=27`;
at 27 C the ss_cold and ss_hot corners are one process, ss with high res, so their columns agree).

| figure | bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| iref high, code 28, uA | vtoi | 7.852 | 7.167 | 6.756 | 8.828 |
| untrimmed error high, % | vtoi | -2.22 | -10.74 | -15.87 | +9.93 |
| iref low, code 28, uA | vtoi | 1.971 | 1.800 | 1.695 | 2.218 |
| untrimmed error low, % | vtoi | -1.83 | -10.37 | -15.58 | +10.45 |
| iref high, code 0 / 63, uA | vtoi | 6.560 / 9.831 | 5.986 / 8.977 | 5.648 / 8.454 | 7.377 / 11.05 |
| iref low, code 0 / 63, uA | vtoi | 1.647 / 2.467 | 1.504 / 2.253 | 1.418 / 2.120 | 1.854 / 2.775 |
| span ratio high / low (law 1.5) | vtoi | 1.499 / 1.498 | 1.500 / 1.498 | 1.497 / 1.496 | 1.498 / 1.497 |
| taps against the law, worst %, all 64 codes | vtoi | 0.006 | 0.063 | 0.127 | 0.015 |
| non-monotonic taps | vtoi | 0 | 0 | 0 | 0 |
| block supply high / low, uA (iref excluded) | vtoi | 25.16 / 11.94 | 21.64 / 9.59 | 20.88 / 9.51 | 29.93 / 15.01 |
| op-amp / regulator supply, uA (high) | vtoi | 7.52 / 2.00 | 5.55 / 1.81 | 5.70 / 1.71 | 10.08 / 2.26 |
| supply power, worse range, uW (150 uW row; 60.8 before) | power | 64.3 | - | - | - |
| vbp at the pin (32 units), high / low, V | vtoi | 0.516 / 0.678 | 0.261 / 0.395 | 0.414 / 0.586 | 0.757 / 0.944 |
| ref_margin_mv (F1: >= 50), V-to-I alone | oppoint_ref | 279 | 102 | 188 | 256 |
| follower / lvt / sink / regulator margin, mV | oppoint_ref | 531 / 452 / 310 / 279 | 227 / 670 / 102 / 259 | 360 / 418 / 188 / 221 | 814 / 256 / 504 / 290 |
| regulation error, largest v(nd) - v(iref), mV | oppoint_ref | 3.9 | 2.0 | 2.9 | 6.0 |
| opamp_headroom_mv (F1: >= 200) | oppoint_ref | 703 | 465 | 542 | 928 |
| op-amp devices' VDS - VDsat, smallest, mV | oppoint_ref | 292 | 240 | 261 | 163 |
| ref_margin_mv, whole DAC (row at ss_cold) | oppoint | 279 | 101 | 188 | 256 |
| stack_margin_mv (units / cascodes), whole DAC | oppoint | 227 (227 / 371) | 180 (180 / 282) | 163 (226 / 163) | 261 (261 / 421) |
| opamp_headroom_mv, whole DAC | oppoint | 703 | 465 | 542 | 928 |
| vbp lowest, whole DAC, V | oppoint | 0.479 | 0.230 | 0.374 | 0.714 |
| pm_min_deg (F9, R5: >= 60), both loops | loop | 75.0 | 77.5 | 74.9 | 70.2 |
| main loop: smallest pm, deg / unity gain, MHz | loop | 78.0 / 0.58 .. 0.64 | 86.3 / 0.52 .. 0.57 | 78.8 / 0.37 .. 0.41 | 70.2 / 0.66 .. 0.75 |
| regulator loop: smallest pm, deg / unity gain, MHz | loop | 75.0 / 0.22 .. 0.91 | 77.5 / 0.22 .. 0.84 | 74.9 / 0.16 .. 0.63 | 72.1 / 0.24 .. 0.92 |
| gain margin main / regulator, dB | loop | 12.1 / 16.8 | 12.2 / 16.8 | 15.4 / 17.7 | 12.3 / 18.3 |
| startup_err_pct (F7: <= 0.5), iref pin held | startup | 0.00004 | 0.0002 | 0.0001 | 0.0004 |
| startup_settle_us (after the ramp, to 1 %) | startup | 9.3 | 11.4 | 11.4 | 7.5 |
| fs_move_lsb low (R1: <= 0.5) | fs_supply_lo | 0.016 | 0.017 | 0.017 | 0.014 |
| FS error low at 1.62 / 1.80 / 1.98 V, LSB | fs_supply_lo | +0.24 / +0.26 / +0.27 | -0.83 / -0.81 / -0.79 | as ss_cold | +0.27 / +0.28 / +0.30 |
| supply coefficient low, LSB/V | fs_supply_lo | +0.083 | +0.092 | +0.092 | +0.074 |
| fs_move_lsb high (R1: <= 0.5) | fs_supply_hi | 0.0065 | 0.0073 | 0.0073 | 0.0059 |
| FS error high at 1.62 / 1.80 / 1.98 V, LSB | fs_supply_hi | +0.79 / +0.79 / +0.79 | -0.14 / -0.14 / -0.14 | as ss_cold | +0.66 / +0.66 / +0.67 |
| supply coefficient high, LSB/V | fs_supply_hi | +0.016 | +0.012 | +0.012 | +0.032 |
| 27 C trim code low / high (found at 1.80 V) | fs_supply_* | 31 / 32 | 49 / 50 | 49 / 50 | 8 / 9 |

Before the change (the same fs_supply decks on the previous cell, a scratch copy of the fixture that
included it, tt): full-scale error -3.15 / +0.10 / +3.31 LSB (low) and -1.92 / +0.47 / +2.46 LSB
(high) at 1.62 / 1.80 / 1.98 V, 18.0 and 12.2 LSB/V: the review's figures. Over the same supply
step the V-to-I alone moved iref by 1.7 % (high); the follower's current moved by 1e-5 and the
op-amp's offset by 1 uV (scratch deck, tt), so the whole move was the fold output and the sink,
as the review said. After: 0.012 % (high), 0.002 % (low).

The fs_err figures include the trim's residual (up to 0.82 LSB by the geometric law); the supply
moves it by at most 0.018 LSB. The trim codes found put the whole DAC's untrimmed full scale at
about -2.6 % (high) and -2.0 % (low) at tt; the span left at 27 C is 8 or 9 codes at ff (5.2 to 5.8 %)
and 13 or 14 at ss (8.4 to 9.0 %). The V-to-I alone at the temperature extremes: ss_hot high, code 63
gives +5.3 % over nominal; ff_hot low, code 0 gives -7.7 % under.

Mismatch figures (op-amp offset sigma 0.83 mV, untrimmed error sigma 0.50 % high, 0.79 % low, tt,
20 runs) were taken before this change and not run again.

`array_stack` (bias, array and switch cells, ideal sink; margins from node voltages against replicas,
R4): stack_margin_mv 232 / 184 / 176 / 265 mV (tt / ss_cold / ss_hot / ff_hot), delta_lsb at most
0.031. The replicas agree with device reads within 0.2 mV where both could be run (oppoint, ss_cold:
units 179.61 / 179.60 mV, cascodes 282.30 / 282.15 mV; array_stack at tt repeats the array notes'
284 / 232 / 420 / 653 mV).

## How the benches read the circuit (R4, R5)

- `oppoint` and `array_stack` read no array device: a unit's VSD is vdd - v(element net), a
  cascode's is v(element net) - v(xsw_<e>.x) (the bias generator's copy: v(er) - v(iref)), each
  against the VDsat of a replica in the bench at that bias (a unit W 1.5 L 18, gate at vbp, drain at
  the element net; one cascode finger W 1 L 1, source at the element net, gate vbc, drain at x),
  driven by VCVS copies of the DAC's nodes and fed from a copy of vdd. They run unchanged on the
  extracted array. The V-to-I's devices are read by name from their op values: the V-to-I is
  included by path and stays a schematic.
- `loop` keeps both loops closed at DC and every load in place (Tian's two injections at one break,
  the iref pin on the bias generator and the whole array). The formula was checked on a bilateral
  toy loop against its amplifier's return ratio (equal to 1e-14), and on the V-to-I by moving the
  main loop's break from the op-amp's - input to its output: the six phase margins agreed to 1e-4 deg
  (tt, scratch deck).

## Design failures met (cause, fix)

1. **Fold mirror gain 7 % high in the low range, span 1.476.** Cause: lvt mirror fingers W 10 L 2
   in weak inversion; the output side sits at VSD ~1.3 V against ~0.5 V on the diode, and DIBL
   moves the current with it, more at 2 uA than at 8 uA. Fix: L 8: span ratio back to within
   0.7 % of 1.5 in both ranges.
2. **Op-amp input pair in triode at ff_hot, common mode 0.26 V** (opamp_sat_margin_mv -34 mV).
   Cause: the nfet_01v8 mirror load put x at ~0.58 V, above the pair's common mode + |Vth|
   (lvt |Vth| 0.25 V at ff_hot). Fix: nfet_01v8_lvt load and second stage; after the pair grew
   (item 3), the pair's wells moved from its sources to vdd so that the body effect lifts |Vth| at
   ff_hot: +163 mV.
3. **Op-amp offset sigma 5.8 mV** (1.9 % of S), W 5 L 4 pair. Cause: pfet_01v8_lvt's mismatch
   coefficient is 10.9 mV um, nearly twice pfet_01v8's and three times nfet_01v8's. Fix: pair
   W 24 L 16 (384 um2 each), loads W 4 L 16 in strong inversion (low gm/Id, small share): 0.83 mV.
4. **Phase margin fell to 38 degrees** with the large pair (its capacitance on x and on the
   sense node). Fix: Cc 0.6 -> 2 pF, unity gain ~0.6 MHz, below the long pair's fT; 71 .. 81
   degrees over corners, codes and ranges.
5. **iref follows the iref pin voltage by ~5 % from 0.25 to 0.95 V** (sink W 10 L 4). Cause: the
   sink's knee and DIBL against a diode at VGS ~0.55 V. A bench holding the pin at 0.25 V centres
   the trim 2 to 3 % away from the operating point at tt (vbp 0.52 V high, 0.68 V low). Fix: sink
   and diode L 16 (W/L 2.5), and the vtoi and oppoint_ref benches load the pin with 32
   diode-connected array units, so the pin sits at each corner's own vbp; the start-up bench
   keeps a 0.25 V source.
6. **Start-up bench showed a standing 0.2 % error** after 20 us and after 100 us, with every node
   within 1 uV of its .op value. Cause (inferred: the offset goes with Gear): trapezoidal
   integration ringing on the charge of the large gates (sink and fold). Fix: `method=gear` in
   that bench: the error is 2e-4 %. Other transient benches with large gates may carry the same offset.
7. **`meas` in a .control block prints its own `name = value` lines**, which signoff takes for
   figures. Fix: the loop bench finds the 0 dB crossing by a vector search and prints only its
   own figures.
8. **Listing jewdac_vtoi beside jewdac_opamp in a configuration pulled the op-amp in twice**
   (subcircuit redefinition warning). Fix: list the leaf (`jewdac_opamp`) only and `.include` the
   V-to-I in each deck.
9. **Vectors made with `let` after one `op` are hidden by the next `op`'s plot.** Fix: loop state
   and running minima are kept in `set` variables (`$&vec` to store, `$name` to use).

10. **Full scale followed the supply: -3.15 / +3.31 LSB (low), -1.92 / +2.46 LSB (high) at 1.62 /
    1.98 V after one trim at 1.80 V** (review R1; reproduced by `fs_supply_*` on the previous cell).
    Cause: the NMOS sink's drain is vbp, one unit VSG below vdd, and the fold's output drain sat at the
    NMOS diode's VGS, so both VDS moved one for one with vdd. A cascode under vbp does not fit: at
    ss_cold vbp is 0.23 V and the sink alone needs ~130 mV of it. Fix: the regulated mirror (above):
    0.007 .. 0.018 LSB at every corner.
11. **The first op of `oppoint_ref` at ss_cold did not converge** (gmin and source stepping failed;
    source stepping stopped at vdd 1.01 V with ng floating at 0.2 V). Cause: with the iref pin high
    the regulator's XEB is cut off, the mirror gate ng hangs on leakage and the op has nothing to pull
    it up; at a hot corner that state could also stand, balanced on leakage. Fix: the pull-up XEU
    (~iref / 150 into ng from a fold copy); every op at every corner converges since. Cutting the
    OTA's gain instead (shorter loads) converged in two scratch variants and failed in a third (the
    pair shortened too): no cure, dropped.
12. **Regulator start-up slew: iref took 16.5 us to settle after power-up in the low range** (startup
    bench, tt; 2.4 us before). Cause: the fold pulls nd to vdd before the mirror turns on, and the
    Miller capacitor lets the OTA bring nd down only at tail / C (0.25 uA / 2 pF). A clamp diode from
    nd to the pin (lvt PMOS) made it worse: it held nd, so the Miller capacitor no longer pumped ng up
    and ng slewed alone. Fix: the tail doubled to two fold fingers: 9.3 us at tt, 11.4 us at ss (low
    range, pin held); on the way iref overshoots (+23 % at tt, low range, trim 0, 1 us ramp: scratch
    probe of the startup deck).
13. **Regulator phase margin 62.6 deg** with the doubled tail (tt, loop bench). Cause: the OTA's gm
    doubled against the same non-dominant pole (the mirror input's gm over ng's ~7 pF of gates).
    Fix: ~60 kOhm in series with the Miller capacitor, above 1 / gm of the mirror input in both
    ranges: 72 .. 78 deg over corners.
14. **Main loop phase margin 58.7 deg at ff_hot, low range, trim 0** once every load stayed in place
    (review R5; the old bench, opened through 1 GH and 1 F at the - input, reported 71.1 deg).
    Cause: the old bench hung the op-amp's own input gate on the driven side, and Rz (~31 kOhm, =
    1 / gm6) left the compensation zero at infinity. Fix: the Tian loop bench, and Rz ~62 kOhm in the
    op-amp: 70.2 deg at ff_hot, 78 .. 86 elsewhere.
15. **The previous `array_stack` read units by site name; after the array was re-dealt, every unit read
    failed and the bench printed unit_margin_mv = 1000** (its start value) with the errors in the log:
    a stack margin made of the cascodes alone (found running the previous deck on the current array).
    Fix: replicas read from node voltages (R4), and a missing op value stops the run (quit 1).
16. **The regulated mirror costs Newton iterations**: the 256-code low-range sweep at tt took 46,776
    iterations against 36,128 with the diode mirror (same deck, `rusage totiter`), about 29 % more run
    time; gmin stepping set in about as often (33 against 34 points). A 96-code scratch sweep put the
    cost on the regulated node itself: an ideal regulator (a B-source) costs as much as the OTA, and
    the OTA idling beside a diode mirror costs nothing. Not fixed: the sweep's run time is open (see
    below).

## Open points

- The start-up bench is the V-to-I alone with its iref pin held at 0.25 V (review R7: it does not
  show that the DAC starts); the whole DAC's power-up (pin at vbp rising with the bias generator,
  ~45 pF) belongs to the power-up bench.
- Sweep run time: the regulated mirror adds ~29 % of Newton iterations to the 256-code sweep
  (failure 16).
- The mismatch runs (op-amp offset, untrimmed spread) were not repeated on the new cell.
- Gate area: lvt fold 512 um2 (+ 64 um2 of regulator tail), NMOS mirror 1280 um2, op-amp pair
  768 um2; regulator ~2 pF MIM (1024 um2) and ~60 kOhm of res_high_po.
