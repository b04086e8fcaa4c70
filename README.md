# jewdac

jewdac is an 8-bit segmented current-steering excitation DAC for resistive-sensor front ends on
SKY130. It drives a sensor (modelled as 4 kOhm || 5 pF) with 0 to 16 uA or 0 to 64 uA in 256 steps,
from a 0.400 V reference, on a 1.62 to 1.98 V supply over -40 to 85 C. 255 unit PMOS sources in
a common-centroid array are steered to the output or to a dump node by 12 cascoded switch cells
(5 binary LSB elements and 7 unary MSB elements). A 6-bit gain trim for each range is set from a
reduced-code linearity measurement (rct): 23 codes, one transition per element, MSB transitions
first, from which DNL and INL of all 255 transitions are rebuilt.

```
 vref 0.400 V --10k--> V-to-I: geometric trim divider --tap tree--> op-amp --> NMOS follower --> R_set (range)
                       follower drain --> lvt PMOS mirror --> NMOS sink --iref (32 LSB)--+
                                                                                        v
 bias: lvt cascode over the 32 reference units (er); vbp = iref node; vbc for the cascodes
 unit array: 255 + 32 unit pfet_01v8 sources, gates on vbp, 12 element nets
 d[7:0] --> decoder (3->7 thermometer, 5 binary) --> 12 drivers --> 12 switch cells --> out (4k || 5p)
                                                                                   \--> dump
```

Blocks, one hand-written SPICE subcircuit a file in `cells/`: `jewdac` (top), `jewdac_vtoi`,
`jewdac_opamp`, `jewdac_bias`, `jewdac_array` (written by `scripts/gen_array.py`), `jewdac_swcell`,
`jewdac_decoder`, `jewdac_driver`. Benches are plain ngspice decks in `benches/`; the trim and rct
benches are Python command benches in `scripts/`; the rct and trim routines are the `rct` package.

## Results

From `spec/table.md` of the sign-off run that `.ci/run` made on a clean clone of commit b8d418a on
2026-12-20 (`signoff run signoff/jewdac.toml`, 8 cores, 41 min; verdict SIGNOFF OPEN: only the model rows,
not built yet, are open). All blocks are simulated from their schematics; the unit array is not
drawn yet, so the rows that the specification judges on the extracted array are met on the
schematic only. Mismatch rows are 20 runs (5 for rct) at the typical corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst \|DNL\| of the 255 transitions, low range, worst of 20 mismatch runs, unit array extracted once drawn | at most 0.6 | 0.28038 | LSB | tt sample 15 | 0.086367 | 0.28038 | met on the schematic |
| worst \|DNL\| of the 255 transitions, high range, worst of 20 mismatch runs, unit array extracted once drawn | at most 0.6 | 0.15944 | LSB | tt sample 15 | 0.04985 | 0.15944 | met on the schematic |
| worst \|endpoint INL\|, low range, worst of 20 mismatch runs | at most 1 | 0.28688 | LSB | tt sample 4 | 0.12224 | 0.28688 | met on the schematic |
| worst \|endpoint INL\|, high range, worst of 20 mismatch runs | at most 1 | 0.16376 | LSB | tt sample 4 | 0.069683 | 0.16376 | met on the schematic |
| worst \|endpoint INL\|, low range, at every corner | at most 1 | 0.0001399 | LSB | ss_cold | 9.8266e-05 | 0.0001399 | met on the schematic |
| worst \|endpoint INL\|, high range, at every corner | at most 1 | 0.000362 | LSB | ss_cold | 0.00025674 | 0.000362 | met on the schematic |
| stretch: low-range endpoint INL within 0.5 LSB, worst of 20 mismatch runs | at most 0.5 | 0.28688 | LSB | tt sample 4 | 0.12224 | 0.28688 | met on the schematic (stretch) |
| full-scale error after trim, low range, at 27 C at each process and supply corner | at least -1, at most 1 | 0.50134 | LSB | ff_hot temp=27 | 0.10464 | 0.50134 | met on the schematic |
| full-scale error after trim, high range, at 27 C at each process and supply corner | at least -1, at most 1 | -0.6165 | LSB | ff_hot temp=27 | -0.6165 | 0.46775 | met on the schematic |
| full-scale error before trim (trim at its unity-gain code), low range: inside the +-20% trim span | at least -20, at most 20 | 15.864 | % | ff_hot temp=27 | -13.561 | 15.864 | met on the schematic |
| full-scale error before trim (trim at its unity-gain code), high range: inside the +-20% trim span | at least -20, at most 20 | -14.713 | % | ss_cold temp=27 | -14.713 | 13.308 | met on the schematic |
| reported: largest full-scale move from its 27 C value at -40 C and 85 C, trim set at 27 C, low range | no limit | 6.0815 | LSB | tt temp=27 | 5.7353 | 6.181 | measured on the schematic (stretch) |
| reported: largest full-scale move from its 27 C value at -40 C and 85 C, trim set at 27 C, high range | no limit | 6.6659 | LSB | tt temp=27 | 6.2933 | 6.6659 | measured on the schematic (stretch) |
| high range, code 255: largest move of the output current as the output goes from 0 to 0.7 V | at most 0.5 | 0.0073728 | LSB | ss_cold | 0.0073728 | 0.0073728 | met on the schematic |
| code 127 to 128, low range: time from the input edge until the output stays within 0.5 LSB of its final value | at most 2000 | 16.233 | ns | ss_hot | 15.772 | 16.233 | met on the schematic |
| code 127 to 128, high range: time from the input edge until the output stays within 0.5 LSB of its final value | at most 2000 | 16.185 | ns | ss_hot | 15.687 | 16.185 | met on the schematic |
| reported: midscale (127 to 128) glitch area at the output, low range | no limit | 5.6837 | pV*s | tt | 5.5643 | 5.7377 | measured on the schematic (stretch) |
| reported: midscale (127 to 128) glitch area at the output, high range | no limit | 22.901 | pV*s | tt | 22.493 | 23.07 | measured on the schematic (stretch) |
| supply power less VDD times the array current sent to out or dump, worse of the two ranges, static | at most 150 | 60.76 | uW | tt | 60.76 | 60.76 | met on the schematic |
| largest \|INL rebuilt by rct - INL of the full sweep\| over all codes, low range, at every corner | at most 0.1 | 0.00012626 | LSB | ss_cold | 8.8979e-05 | 0.00012626 | met on the schematic |
| largest \|INL rebuilt by rct - INL of the full sweep\| over all codes, high range, at every corner | at most 0.1 | 0.00035918 | LSB | ff_hot | 0.00021374 | 0.00035918 | met on the schematic |
| as rct_lo, on five mismatch runs at typical | at most 0.1 | 0.00011549 | LSB | tt sample 1 | 0.00010189 | 0.00011549 | met on the schematic |
| as rct_hi, on five mismatch runs at typical | at most 0.1 | 0.00027195 | LSB | tt sample 1 | 0.00024192 | 0.00027195 | met on the schematic |
| largest \|model INL - transistor INL\| over all codes, low range, model parameters from block simulations at the same corner | at most 0.15 |  | LSB |  |  |  | not measured |
| largest \|model INL - transistor INL\| over all codes, high range, model parameters from block simulations at the same corner | at most 0.15 |  | LSB |  |  |  | not measured |
| endpoint INL of the 256-code sweep, low range, nominal devices, trimmed at 27 C; the sweep fails unless I(0) < 0.5 LSB and I(255) is within 25 % (F2) | at most 1 | 0.00011305 | LSB | tt | 0.00011305 | 0.00011305 | met on the schematic |
| endpoint INL of the 256-code sweep, high range, nominal devices, trimmed at 27 C; the sweep fails unless I(0) < 0.5 LSB and I(255) is within 25 % (F2) | at most 1 | 0.00026859 | LSB | tt | 0.00026859 | 0.00026859 | met on the schematic |
| worst \|DNL\| of the 256-code sweep, low range, nominal devices | at most 0.6 | 2.6966e-06 | LSB | tt | 2.6966e-06 | 2.6966e-06 | met on the schematic |
| worst \|DNL\| of the 256-code sweep, high range, nominal devices | at most 0.6 | 4.6859e-06 | LSB | tt | 4.6859e-06 | 4.6859e-06 | met on the schematic |
| full-scale error at 27 C after the 27 C trim, in the compliance run; the bench also stops on a miss | at least -1, at most 1 | -0.060637 | LSB | ss_cold | -0.060637 | -0.060637 | met on the schematic |
| smallest VSD - VDsat of the units and cascodes, code 255, out at 0.7 V, both ranges, trim 0 and 63 | at least 50 | 179.31 | mV | ss_cold | 179.31 | 179.31 | met on the schematic |
| smallest VDS - VDsat of the follower, the lvt fold mirror and the NMOS sink, both ranges, trim 0 and 63 | at least 50 | 109.58 | mV | ss_cold | 109.58 | 109.58 | met on the schematic |
| smallest VDD - V(op-amp output) of the V-to-I, both ranges, trim 0 and 63 | at least 200 | 465.24 | mV | ss_cold | 465.24 | 465.24 | met on the schematic |
| iref 20 us after supply ramps of 1 us and 100 us, against its DC value, both ranges, trim 0 and 63 (review finding F7) | at most 0.5 | 0.00031886 | % | ss_hot | 0.00020917 | 0.00031886 | met on the schematic |
| smallest phase margin of the V-to-I loop at trim 0, 28 and 63, both ranges (review finding F9) | at least 60 | 71.133 | deg | ff_hot | 71.133 | 80.173 | met on the schematic |
| sigma(I)/I of 64 unit copies on the low range's vbp, in every one of 20 mismatch runs (review finding F5) | at most 1.5 | 1.4982 | % | tt sample 12 | 1.0411 | 1.4982 | met on the schematic |
| reported: sigma(I)/I of 64 unit copies on the high range's vbp, 20 mismatch runs | no limit | 0.72289 | % | tt sample 1 | 0.59401 | 0.83708 | measured on the schematic (stretch) |
| decoder and drivers at DC over all 256 codes: outputs not within 10 % of vdd of their logic level | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| where sw and swb cross on every switching edge, as a share of vdd: low, so both switches conduct at the crossing (make before break) | at most 0.2 | 0.11816 | of vdd | ff_hot | 0.044463 | 0.11816 | met on the schematic |

## Use

The main job, a transistor DC sweep of all 256 codes of the whole DAC at one corner:

    make sim CORNER=tt RANGE=hi

(`CORNER` is a corner of `signoff/jewdac.toml`; `ss` and `ff` stand for `ss_cold` and `ff_hot`;
`RANGE` is `lo` or `hi`.) One sweep takes about two minutes on one thread, not the 60 s that the architecture
budgets (listed in `signoff/pending`; cause and attempts in `doc/failures.md`, entry 1): `make sim
CORNER=tt RANGE=hi` took 119 s on an otherwise idle machine on 2026-12-20 (netlist load, the 27 C
trim and the sweep: 34,269 Newton iterations). `make rct` runs the reduced-code measurement
against the full sweep, `make trim` the trim search, `make full-sweep` all 256 codes over 20
mismatch runs in both ranges (summary in `doc/full_sweep.md`). `make layout pex`, `make model`
and `make datasheet` are not built yet and say so.

The tests:

    make test

runs the rct tests (pytest), then the sign-off, `signoff run signoff/jewdac.toml`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, and ngspice with the sky130A kit
under `$PDK_ROOT`. Every locked row of the specification is in `signoff/jewdac.toml`; what is not
met or not built yet is listed, with its reason and figure, in `signoff/pending`, which CI prints.
The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Documents: `doc/review.md` (the design review's findings and what covers each),
`doc/design_review.rst` (cases of the second review that held), `doc/failures.md` (design
failures met, cause and fix), `doc/notes_*.md` (block design notes with their figures).
