* jewdac_bias: wide-swing cascode bias for the unit array (review findings F1, F6)
* Ports: vdd vss iref er vbp vbc.
* The V-to-I sinks iref = 32 LSB (8.03 uA high range, 2.008 uA low) out of node iref. That
* current comes from the array's 32 reference units (drains on er) through XMC, an exact copy
* of the n = 32 switch-cell cascode. The units' gate vbp is the iref node, so the reference
* units settle at the VSG that carries 1 LSB each, and every array unit copies it.
* vbc puts the units' VSD at VSG(XMB) - VSG(XMC): 0.45 V (ss_cold) to 0.63 V (ff_hot) in the
* high range, 0.31 to 0.42 V in the low: >= 181 mV above VDsat (oppoint bench, whole DAC, ss_cold).
.subckt jewdac_bias vdd vss iref er vbp vbc
* iref and vbp are one node, joined by a metal-1 strap (W 1 / L 2, 0.25 Ohm). No series R:
* vbp holds the array's ~45 pF of gate capacitance, and a resistor would leave the iref node
* (a few fF, at the high resistance of the cascode and the sink) as a second pole in the
* reference loop; nor would it lessen a kick, which enters vbp at the units' gates.
RJ iref vbp sky130_fd_pr__res_generic_m1 w=1 l=2
* Reference cascode: pfet_01v8_lvt, 32 fingers W 1 / L 1, well on its source: the n = 32
* switch-cell cascode exactly, so er sits at the element nets' voltage. Its drain (vbp,
* 0.25 to 0.95 V) is far below er: VSD >= 0.6 V at every corner.
XMC iref vbc er er sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
* vbc generator, 8 LSB of own current (2.0 uA high range, 0.5 uA low: under the 4 uA budget),
* tracking the range. XR1..XR4: 4 copies of the unit on vbp give 4 LSB.
XR1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR4 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
* NMOS 1:1 mirror, W 1 / L 2: VGS ~0.7 V leaves the copies ~1 V of VSD, in saturation.
XN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 vbc n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMB: pfet_01v8_lvt diode from vdd, well on its source like the cascodes (no body effect in
* either). W 0.5 / L 4 at 4 LSB is 32 times the cascodes' current per W/L (32 LSB on W/L 32):
* vbc = vdd - VSG(XMB), er = vbc + VSG(XMC). L 4, from a sweep of L 1..16, shares the
* headroom between the units (ss_cold, low range) and the cascodes (ss_hot, high range).
XMB vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends jewdac_bias
