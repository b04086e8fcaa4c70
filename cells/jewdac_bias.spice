* jewdac_bias: wide-swing cascode bias for the unit array (review findings F1, F6)
* Ports: vdd vss pd iref ibc er vbp vbc ready hold. pd: the internal power-down (the supply
* detector's pdi); ibc: 4 LSB sourced by the V-to-I (a copy of its fold), taken in here by an NMOS
* diode for the vbc generator and the ready comparison; ready (out): high once a replica of one
* element's path carries 90 % of ibc and pd is low (in the low range it falls back briefly a few times
* after its first rise: see hold, below); hold (out): high while ready is low, falling over ~1 us after
* ready rises, for the switch cells' clamps.
* The V-to-I sinks iref = 32 LSB (8.03 uA high range, 2.008 uA low) out of node iref. That
* current comes from the array's 32 reference units (drains on er) through XMC, an exact copy
* of the n = 32 switch-cell cascode. The units' gate vbp is the iref node, so the reference
* units settle at the VSG that carries 1 LSB each, and every array unit copies it.
* vbc puts the units' VSD at VSG(XMB) - VSG(XMC): 0.45 V (ss_cold) to 0.63 V (ff_hot) in the
* high range, 0.31 to 0.42 V in the low: >= 181 mV above VDsat (oppoint bench, whole DAC, ss_cold).
.subckt jewdac_bias vdd vss pd iref ibc er vbp vbc ready hold
* iref and vbp are one node, joined by a metal-1 strap (W 1 / L 2, 0.25 Ohm). No series R:
* vbp holds the array's ~45 pF of gate capacitance, and a resistor would leave the iref node
* (a few fF, at the high resistance of the cascode and the sink) as a second pole in the
* reference loop; nor would it lessen a kick, which enters vbp at the units' gates.
RJ iref vbp sky130_fd_pr__res_generic_m1 w=1 l=2
* Reference cascode: pfet_01v8_lvt, 32 fingers W 1 / L 1, well on its source: the n = 32
* switch-cell cascode exactly, so er sits at the element nets' voltage. Its drain (vbp,
* 0.25 to 0.95 V) is far below er: VSD >= 0.6 V at every corner.
XMC iref vbc er er sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
* vbc generator (review finding S1): its pull-down is ibc, 4 LSB that the V-to-I sources from a
* copy of its fold diode (1.0 uA high range, 0.25 uA low), so vbc comes down with the V-to-I's
* own current, before the sink pulls vbp and the units conduct. (It was four unit copies on vbp:
* vbp starts at vdd, so vbc had no pull-down while the element nets charged, was dragged above
* vdd through the cascodes' gates, cut the reference cascode off and let the sink wind vbp past
* its operating point; design failure notes, entry 47.)
* NMOS mirror in fingers of W 1 / L 4, 0.4 LSB each (25 nA low range: weak inversion, enough for vbc and
* for a 90 % threshold): diode XN1 10 fingers, vbc pull-down XN2 10 fingers (1:1); VGS ~0.5 V leaves the
* fold copy ~0.7 V of VSD.
XN1_0 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_1 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_2 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_3 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_4 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_5 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_6 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_7 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_8 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_9 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_0 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_1 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_2 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_3 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_4 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_5 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_6 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_7 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_8 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_9 vbc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XCB: ~2 pF of MIM (32 x 32 um) from vbc to vdd, beside the cascodes' ~2.4 pF of gates. When ready lets
* every element out at once, the switches' gate edges kick vbc through the cascodes (a 6.8 mV dip that
* rang to 1.4 LSB above the final value, ss_cold, low range, code 255); the capacitor halves the kick. It
* adds ~5 us to vbc's fall at power-up in the low range (0.25 uA), still before vbp reaches its
* operating point; more (5 and 10 pF) kept vbc high while the nets charged (design failure notes, entry 51).
XCB vbc vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* XMB: pfet_01v8_lvt diode from vdd, well on its source like the cascodes (no body effect in
* either). W 0.5 / L 4 at 4 LSB is 32 times the cascodes' current per W/L (32 LSB on W/L 32):
* vbc = vdd - VSG(XMB), er = vbc + VSG(XMC). L 4, from a sweep of L 1..16, shares the
* headroom between the units (ss_cold, low range) and the cascodes (ss_hot, high range).
XMB vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- ready (design review S1, P3): a loose comparison of a replica of one element's path against
* ibc. The replica: four copies of the array's unit (gate vbp, W 1.5 L 18), a cascode copy (gate vbc,
* well on its source) and a switch copy with its gate at vss, both n = 4 of the switch cell's fingers,
* draining into the comparison node rc; against it, NMOS fingers of XN1's mirror at 9/10 of ibc while
* ready is low and 7/10 once it is high (hysteresis). ready rises when the replica carries 90 % of its
* 4 LSB (1.5 % mismatch at 3 sigma between the two copies, far inside the 20 % between the thresholds)
* AND it can lift rc to the first inverter's threshold (about vdd/2) through its switch. It does not
* see the supply: alone it rose at ~1.2 V in a 1 ms ramp (design failure notes, entry 55), so pd here is
* the supply detector's pdi, which holds this block in power-down until the supply is up. A comparison
* cannot resolve 0.5 LSB (0.2 % of iref): that figure belongs to the end of the controller's settle
* wait, counted from ready's rise (design notes on the power sequence).
XYU0 ye vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XYU1 ye vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XYU2 ye vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XYU3 ye vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XYC yx vbc ye ye sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* ye's 0.5 pF (MIM, 16 x 16 um) to vdd: while the units are below threshold ye floats and vbp's fall
* couples into it through their gates (-0.86 V at wake-up without it, -0.01 V with 1 pF: design failure
* notes, entry 56); to vdd, not vss, so ye rises with a supply ramp (to vss it held ye while yx rose:
* 0.42 V forward on XYC's drain junction at ss_cold, entry 65); the replica's own current (0.25 uA low
* range) moves it by 1 V in ~2 us, which ready waits
XCY ye vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XYW rc vss yx vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
* 7 fingers always, 2 more while ready is low; their switch XYS sits at the fingers' sources, so its
* gate's edges couple into a node of the fingers, not into rc (on rc they kicked rc back across the
* inverter's threshold at each edge of ready: an oscillation; design failure notes, entry 49)
XYK0 rc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYK1 rc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYK2 rc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYK3 rc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYK4 rc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYK5 rc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYK6 rc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYH0 rc ibc rhs vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYH1 rc ibc rhs vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYS rhs readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rc's capacitance, ~0.25 pF of MIM (11 x 11 um): rc rises on the replica's current above the threshold,
* so ready follows the crossing by ~3 us (low range, ~25 nA of excess when the replica carries 100 %)
* to ~1 us (high range): long enough for vbp's last approach, which dips ~1 mV below its operating point
* at ss_cold and recovers in ~2 us (power-up bench, low range, code 255: 5.4 LSB above the final value
* when ready rose at the crossing itself; design failure notes, entry 51)
XYCR rc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* power-down: rc to vss (replica and fingers are off, and rc would float)
XYP rc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rc -> inverter -> NOR with pd -> two inverters: ready = (replica above threshold) and not pd; minimum
* devices (rc crosses once a power-up), the last inverter N 1 / P 2.4 for the decoder's eight gates
XYI1N rcb rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XYI1P rcb rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XYN1 rdy0 rcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XYN2 rdy0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XYN3 rdyn rcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XYN4 rdy0 pd rdyn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XYI2N readyb rdy0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XYI2P readyb rdy0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XYI3N ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYI3P ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* ---- hold: the switch cells' clamps (element nets to vss, switch sources to dump) while ready is
* low. It rises at once when ready falls (P W 1) and falls over ~1 us after ready rises: 360 kOhm
* (res_high_po, two pieces of W 0.35) into 2 pF (MIM, 32 x 32 um). Released at ready's edge, the 24
* clamps kicked vbc and vbp, the replica's rc dipped back across the inverter's threshold and ready
* rang for ~4 us, 285 toggles (design failure notes, entry 58). The slow release spreads the kick and
* shortens the ringing; it does not end it: in the low range ready still falls back two or three
* times, for up to 31 ns each, within ~4 us of its first rise, at power-up, wake-up and after a
* brown-out, and each fall puts hold back up and starts its release again (entry 68); the high range
* rises once. A settle wait counts from ready's last rise. A resistor, not a long NMOS: with W 0.42 /
* L 20 the operating point at ss_hot and ss_cold no longer converged (entry 58).
XHP hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN hold ready hs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHR0 hs hr vss sky130_fd_pr__res_high_po w=0.35 l=179.671
XHR1 hr vss vss sky130_fd_pr__res_high_po w=0.35 l=179.671
XHC hold vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* ---- power-down (pd high): vbp and vbc to vdd, so every unit and cascode is off (the V-to-I has
* cut ibc and the sink); the element nets and switch sources are held by the switch cells' clamps
* while ready is low. Pull-ups W 0.42 / L 1: when off, vbp's leaks ~10 pA into the iref node
* at ff_hot, 5e-6 of iref in the low range. pdb from a local inverter (N 0.42 / P 0.84, L 0.15).
XPIN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPUP vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* er to the iref node in power-down, across XMC: vbp rises with the supply through the array's 45 pF of
* gates while er, held by its well's capacitance to the substrate, lagged, and XMC's drain junction
* went 0.35 V forward in a 1 us ramp (W 0.42 / L 1 here still left 0.35 V at ~1.1 V of supply: W 2 /
* L 0.15); off while running (gate at vdd, above both ends), it leaks in parallel with XMC, into the
* same node
XPUR iref pdb er vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUC vbc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends jewdac_bias
