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

RESULTS_TABLE

## Use

The main job, a transistor DC sweep of all 256 codes of the whole DAC at one corner:

    make sim CORNER=tt RANGE=hi

(`CORNER` is a corner of `signoff/jewdac.toml`; `ss` and `ff` stand for `ss_cold` and `ff_hot`;
`RANGE` is `lo` or `hi`.) One sweep takes about two minutes on one thread, not the 60 s that the architecture
budgets (listed in `signoff/pending`; cause and attempts in `docs/failures.md`, entry 1): `make sim
CORNER=tt RANGE=hi` took 119 s on an otherwise idle machine on 2026-12-20 (netlist load, the 27 C
trim and the sweep: 34,269 Newton iterations). `make rct` runs the reduced-code measurement
against the full sweep, `make trim` the trim search, `make full-sweep` all 256 codes over 20
mismatch runs in both ranges (summary in `docs/full_sweep.md`). `make layout pex`, `make model`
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

Documents: `docs/review.md` (the design review's findings and what covers each),
`doc/design_review.rst` (cases of the second review that held), `docs/failures.md` (design
failures met, cause and fix), `docs/notes_*.md` (block design notes with their figures).
