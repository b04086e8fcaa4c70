* jewdac_swcell: cascode and differential switch pair for one element of n units (n LSB)
* Ports: vdd vss src vbc sw swb hold out dump; parameter n = units in the element (1, 2, 4, 8, 16, 32).
* hold: from the bias block, high while ready is low: the clamps' gate.
* src is the element's drain net in the unit array; sw low steers the current to out, swb low
* steers it to dump. Every device is n copies of a per-unit finger, so current density, VSG and
* node x are the same in every element whatever n is, and the n = 32 cascode is copied exactly
* by the bias generator (review finding F6). Internal node x: cascode drain, switch sources.
.subckt jewdac_swcell vdd vss src vbc sw swb hold out dump n=1
* Cascode: pfet_01v8_lvt, per-unit finger W 1 / L 1, n fingers: weak inversion at 251 nA a
* finger (VDsat ~0.1 V). Well on its own source: no body effect, so its VSG is set by current
* density alone, like the bias generator's vbc diode (well on its source, vdd) and its copy of
* this cascode (well on er); the units' VSD is then their VSG difference at every corner.
* L 1 for gm*ro: full-scale output resistance >= 218 MOhm at every corner (array_stack).
XMC x vbc src src sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={n}
* Switch pair: pfet_01v8_lvt (the 0 V gate puts x one VSG above ground, review finding F4),
* per-unit finger W 0.5 / L 0.35 (lvt minimum L), n fingers; small for little charge on the
* edges. Wells on vdd: the body effect lifts x by ~0.15 V (0.70 V at ss_cold, out at 0 V) and
* the stack keeps >= 172 mV over VDsat (array_stack), while x stays above out (<= 0.26 V into 4 kOhm) at
* every corner, so the switches run near saturation, no junction to a well can turn on,
* and x carries no well-to-substrate capacitance.
XMS out sw x vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={n}
XMD dump swb x vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={n}
* x clamp (design review V3): while hold is high, x is tied to dump. With cascode and both switches
* off, x floated and followed vbc and the element net down to -0.49 V while sw sat at vdd: 2.3 V on
* the out-side switch's gate oxide at every power-up. One finger for any n; minimum size, W 0.42 /
* L 0.15: its channel charge, let go into x as ready rises, moves b0's x (~5 fF) by ~0.06 V (L 1 moved
* it 0.3 V below ground, design failure notes, entry 56); off, it leaks picoamperes from x to dump.
XMX x hold dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element net clamp: while hold is high the net (the cascode's well) is tied to vss. With the units
* below threshold and the cascode off it floated and followed vbp down through the units' gate
* capacitance to -0.5 V at wake-up (design failure notes, entries 53 and 56). It carries the units'
* current meanwhile (up to 8 uA, VDS ~10 mV); minimum size for the same reason as XMX; off while
* ready is high, it leaks picoamperes from the net.
XMY src hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends jewdac_swcell
