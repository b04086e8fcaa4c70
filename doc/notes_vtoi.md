# V-to-I converter and its op-amp: design notes

Cells: `jewdac_opamp` (leaf, hand-written) and `jewdac_vtoi` (written by `scripts/gen_vtoi.py`;
it instantiates `jewdac_opamp`, so a configuration lists only `jewdac_opamp` and the decks
`.include $ROOT/cells/jewdac_vtoi.spice`). Benches: `vtoi`, `oppoint_ref`, `loop`, `startup`.
The plan followed is the architecture's section "V-to-I (full-scale accuracy)" and review
findings F1, F7 and F9.

## What is built

- Trim divider: 400 kOhm of res_high_po, all pieces W 1.41 um; 63 tap segments of
  R_tot (alpha(k+1) - alpha(k)) (1.72 .. 2.57 kOhm) and a bottom of R_tot alpha(0) in 12 equal
  pieces; lengths solved from the kit's resistor equation (head plus body). Tap k is node `a<k>`;
  `a63` is the vref pin.
- 6-level NMOS pass tree (nfet_01v8 W 1 L 0.5, 126 switches) to `tp`, the op-amp's + input;
  trim and range complements `t<i>b`, `rngb` from static inverters inside the cell.
- Loop: op-amp output `oa` -> NMOS follower (nfet_01v8 W 20 L 1), source `s` -> force switch
  (`rng`: to `r4`; `rngb`: to `r16`) -> R_set string of 16 equal 10 kOhm units (nodes `r1`..`r16`);
  R_H = 4 units (high range), R_L = 16 units = 4 R_H (low range). Sense switches take `r4` or `r16`
  to `fb`, the op-amp's - input, and carry no current.
- Fold: follower drain `fd` -> pfet_01v8_lvt 1:1 mirror (8 fingers W 4 L 8 a side) -> NMOS diode
  `nd` -> NMOS sink (4 fingers W 10 L 16 a side) at the `iref` pin.
- Op-amp: lvt pair W 24 L 16 (wells at vdd), nfet_01v8_lvt load W 4 L 16, nfet_01v8_lvt second
  stage (4 x W 2 L 8) with a pfet_01v8 load, Cc 2 pF MIM (`sky130_fd_pr__cap_mim_m3_1`, loads in
  the kit header used by signoff) with Rz ~31 kOhm; bias from 1.12 MOhm of res_high_po into a
  diode NMOS. Nodes: `nb`, `pb`, `tail`, `x` (first-stage output), `y`, `cz`.
- Probe from the top: `xvtoi.tp`, `xvtoi.fb`, `xvtoi.oa`, `xvtoi.s`, `xvtoi.fd`, `xvtoi.nd`,
  `xvtoi.xoa.x`, `xvtoi.xoa.tail`.

## Figures (schematic, `signoff sim signoff/dev_vtoi.toml BENCH --corner C`)

| figure | bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| iref high, code 28, uA | vtoi | 7.794 | 6.967 | 6.683 | 8.857 |
| untrimmed error high, % | vtoi | -2.94 | -13.23 | -16.78 | +10.30 |
| iref low, code 28, uA | vtoi | 1.983 | 1.758 | 1.698 | 2.268 |
| untrimmed error low, % | vtoi | -1.24 | -12.44 | -15.46 | +12.95 |
| iref high, code 0 / 63, uA | vtoi | 6.521 / 9.741 | 5.826 / 8.702 | 5.596 / 8.344 | 7.416 / 11.06 |
| iref low, code 0 / 63, uA | vtoi | 1.661 / 2.476 | 1.470 / 2.199 | 1.423 / 2.119 | 1.902 / 2.827 |
| span ratio high / low (law 1.5) | vtoi | 1.494 / 1.490 | 1.494 / 1.496 | 1.491 / 1.489 | 1.491 / 1.487 |
| taps against the law, worst %, all 64 codes | vtoi | 0.006 | 0.063 | 0.127 | 0.015 |
| non-monotonic taps | vtoi | 0 | 0 | 0 | 0 |
| block supply high / low, uA (iref excluded) | vtoi | 23.15 / 11.45 | 19.79 / 9.12 | 19.16 / 9.08 | 27.67 / 14.44 |
| op-amp supply, uA | vtoi | 7.52 | 5.55 | 5.70 | 10.07 |
| vbp at the pin (32 units), high / low, V | vtoi | 0.517 / 0.677 | 0.265 / 0.397 | 0.415 / 0.586 | 0.756 / 0.942 |
| ref_margin_mv (F1: >= 50) | oppoint_ref | 316 | 110 | 195 | 256 |
| follower / lvt mirror / sink margin, mV | oppoint_ref | 531 / 452 / 316 | 228 / 670 / 110 | 360 / 418 / 195 | 814 / 256 / 439 |
| opamp_headroom_mv (F1: >= 200) | oppoint_ref | 703 | 465 | 543 | 928 |
| op-amp devices' VDS - VDsat, smallest, mV | oppoint_ref | 292 | 240 | 261 | 163 |
| pm_min_deg (F9: >= 60) | loop | 75.7 | 80.2 | 76.6 | 71.1 |
| loop unity gain, MHz | loop | 0.58 .. 0.62 | 0.52 .. 0.54 | 0.37 .. 0.40 | 0.68 .. 0.73 |
| startup_err_pct (F7: <= 0.5) | startup | 0.0002 | 0.0002 | 0.0001 | 0.0001 |
| startup_settle_us (after the ramp, to 1 %) | startup | 2.4 | 2.9 | 3.0 | 2.0 |

Mismatch, tt, 20 runs (`--samples 20`, vtoi bench): untrimmed error high -3.70 .. -1.94 %
(sigma 0.50 %), low -2.45 .. +0.32 % (sigma 0.79 %); span ratio sigma 0.002. From a scratch deck
on the same cell, 20 runs: op-amp offset sigma 0.83 mV (0.3 % of S at code 28), follower-to-iref
gain sigma 0.52 %.

Trim span left at the extremes (vtoi bench): ss_hot high, code 63 gives +3.9 % over nominal;
ff_hot low, code 0 gives -5.3 % under nominal. These are the V-to-I alone (array and bias errors
come on top); the trim row is judged at 27 C, where the ss figures lie between ss_cold and ss_hot.
Centring at tt is -2.9 % (high) and -1.2 % (low): the fold's gain differs by 1.7 % between the
ranges (current density and vbp), which one unit resistor cannot split.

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

## Open points

- The start-up bench holds the iref pin at 0.25 V; the whole DAC's start-up (pin at vbp rising
  with the bias generator) is a top-level run.
- Gate area: lvt fold 512 um2, NMOS mirror 1280 um2, op-amp pair 768 um2.
