* jewdac_driver: switch driver for one element. sw = NOT in drives the out-side PMOS switch,
* swb = in the dump-side one (a low gate conducts). Static CMOS, sky130_fd_pr__nfet_01v8 /
* pfet_01v8, L = 0.15 um; reference inverter N 0.5 / P 1.2 as in the decoder.
* Make before break, outputs crossing low: a cross-coupled NAND2 pair (an SR latch) holds both
* internal nodes high while the input changes, so both outputs are low for a moment and the
* cascode node never floats:
*   ab = NOT in      swm = NAND(ab, swbm)   swbm = NAND(in, swm)
*   sw = NOT swm     swb = NOT swbm
* A node of the pair can fall only after the other has risen past the NAND's switching point
* (two series N devices: above vdd/2), so the rising output starts only after the falling one has
* nearly finished: sw and swb cross at 0.04 to 0.12 of vdd (logic bench, four corners). That is
* what the switch pair wants: its common source X sits one VSG (about 1.0 V) above the gate that
* conducts, and with both gates at a crossing voltage Vc, X = Vc + VSG(I/2). Near 0 V, X moves
* little; at vdd/3 (tried: final inverters skewed to N 2x, P 6x) it would rise by 0.6 V and leave
* the cascode and unit above it about 0.25 V at vdd = 1.8 V. Final inverters N 4x, P 5x: about
* balanced into the switch gate.
* Timing on the out side: an element turning on has sw fall three stages after in (INV, NAND,
* INV); one turning off has sw rise three stages after in (NAND, NAND, INV): the turn-on and
* turn-off edges of different elements meet at out within 26 to 51 ps (logic bench, four corners);
* the dump side takes the overlap.
* Load on each of sw and swb: the switch gates of the element this driver steers, n fingers of
* pfet_01v8_lvt W 0.5 / L 0.35 (jewdac_swcell): n = 1 for b0 up to 32 for u1..u7, W 0.5 to 16 um
* of gate, up to about 47 fF with the channel on (Cox 8.4 fF/um2 x 5.6 um2). The sizes above are set
* for the largest (u1..u7); the logic bench loads every output with a little more than that, one
* W 16 / L 0.5 switch gate (about 70 fF on), source at 1.0 V; its figures are for that load, and
* b0..b4's lighter loads are not benched on their own (the whole DAC's settling benches drive them).
.subckt jewdac_driver vdd vss in sw swb
XI1N   ab in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reference
XI1P   ab in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ reference
* swm = NAND(ab, swbm)
XGAN1  swm ab ga vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stack of 2 at 2x
XGAN2  ga swbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stack of 2 at 2x
XGAP1  swm ab vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ parallel at 2x
XGAP2  swm swbm vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ parallel at 2x
XBAN   sw swm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4x into the switch gate
XBAP   sw swm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 5x into the switch gate
* swbm = NAND(in, swm), the mirror image
XGBN1  swbm in gb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stack of 2 at 2x
XGBN2  gb swm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stack of 2 at 2x
XGBP1  swbm in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ parallel at 2x
XGBP2  swbm swm vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ parallel at 2x
XBBN   swb swbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4x into the switch gate
XBBP   swb swbm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 5x into the switch gate
.ends
