* jewdac bench fixture: the DAC with its sensor load, reference source and code sources.
* Included by the benches after they set .param rng_sel (0 = 16 uA range, 1 = 64 uA range) and define the
* code source vcode (node code; a DC value, and a PWL where a bench steps it). The range select source vrng
* (node rsel, 0 or 1; a PWL where a bench changes range) sets rng = v(vdd) x v(rsel).
* Every logic input (data, trim, range) swings from 0 to v(vdd), the supply that the part sees, so a bench
* that alters the supply moves the logic levels with it.
* Data and trim bits: benches/code_bits.inc (shared with the model bench).
.include $ROOT/cells/jewdac_vtoi.spice
.include $ROOT/cells/jewdac.spice
.options reltol=1e-6
xdut vdd 0 vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready jewdac
.include $ROOT/benches/wells.inc
vdd vdd 0 {vdd}
* Reference: 0.400 V through the specified 10 kOhm source resistance.
vrefs vrefs 0 0.4
rrefs vrefs vref 10k
vrng rsel 0 {rng_sel}
brng rng 0 v = v(vdd)*v(rsel)
* Power-down: the source vpdsel (node pdsel, 0 or 1; a PWL where a bench toggles it) sets pd = v(vdd) x
* v(pdsel); 0 (running) unless a bench alters it. ready is the DAC's output, left open (no load).
vpdsel pdsel 0 0
bpd pd 0 v = v(vdd)*v(pdsel)
* Sensor model: 4 kOhm || 5 pF, its current sensed by vsense (i(vsense) = output current).
vsense out outl 0
rload outl 0 4k
cload outl 0 5p
* Dump held at ground through its own sense source (i(vdump) = dump current).
vdump dump 0 0
* The supply detector's output pdi, held at its running value (0 V) through 1 mOhm by the benches that
* judge the running DAC at the corner's supply from DC operating points (`alter rpdi = 1m`: trim27.inc
* and the command benches' decks); open (1e15 Ohm) otherwise. Along gmin stepping the detector's
* 1.5 MOhm string reads "supply low" and the solution must jump from power-down to the running DAC,
* which failed at random at the slow corners (design failure notes, entry 63). The detector itself is
* judged by its own benches, the supply sweeps and the power-up, wake-up and brown-out runs, with pdi free.
rpdi xdut.pdi 0 1e15
.include $ROOT/benches/controller.inc
.include $ROOT/benches/code_bits.inc
