* jewdac_detector: supply and reference detector
* Ports: vdd vss pd vref pdi. pdi (out), the internal power-down: high with pd, with the supply below
* the level at which the DAC regulates, or with vref absent. Cut by the pd pin alone, never by pdi.
* Thresholds are ratios of one res_high_po string against the vref pin (0.390 V: 0.400 V through the
* specified 10 kOhm, loaded by the trim divider): falling 1.535 V, rising 1.580 V, set by the string;
* the comparator's own offset adds ~7 mV (1.542 and 1.587 V at tt). Both follow the pin's voltage: a
* stiff 0.400 V source raises them by 2.5 %, the rising one above 1.62 V (the datasheet's reference
* tolerance, Operating conditions). Design notes "jewdac: power sequence, ready and power-down",
* section "Supply detector". About 3.4 uA at 1.8 V.
.subckt jewdac_detector vdd vss pd vref pdi
* ---- power switch: string and bias on while pd is low
XPS vsw pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- divider, res_high_po W 0.69, 1.5 MOhm (1.2 uA at 1.8 V); pieces near 93 kOhm so the heads'
* share (and their temperature law) is nearly the same in every piece of the ratio.
* tap = vdd x (ra + r2 + rh) / total; tap2 = vdd x (r2 + rh) / total; rh is shorted while pdi is
* high: the rt pieces set both thresholds, rh the hysteresis.
XRT0 vsw nt1 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT1 nt1 nt2 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT2 nt2 nt3 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT3 nt3 nt4 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT4 nt4 nt5 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT5 nt5 nt6 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT6 nt6 nt7 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT7 nt7 nt8 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT8 nt8 nt9 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT9 nt9 nt10 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT10 nt10 nt11 vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRT11 nt11 tap vss sky130_fd_pr__res_high_po w=0.69 l=196.514
XRA0 tap na1 vss sky130_fd_pr__res_high_po w=0.69 l=212.312
XRA1 na1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=212.312
XR20 tap2 n21 vss sky130_fd_pr__res_high_po w=0.69 l=174.396
XR21 n21 nh vss sky130_fd_pr__res_high_po w=0.69 l=174.396
XRH nh vss vss sky130_fd_pr__res_high_po w=0.69 l=29.463
* hysteresis switch: Ron ~60 Ohm against rh's 14.4 kOhm (1 kOhm would move the rising threshold 5 mV)
XMH nh pdi vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- bias: lvt diode into 1 MOhm (res_high_po W 0.35): one state, ~1 uA at 1.55 V, 1.4 uA at 1.98 V
XBD pb pb vsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB0 pb nb1 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB1 nb1 nb2 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB2 nb2 nb3 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB3 nb3 nb4 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB4 nb4 nb5 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB5 nb5 nb6 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB6 nb6 nb7 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB7 nb7 nb8 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB8 nb8 nb9 vss sky130_fd_pr__res_high_po w=0.35 l=99.388
XRB9 nb9 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.388
* ---- supply comparator: lvt pair at 0.39 V, 80 um2 a side (sigma ~0.65 mV each), weak inversion at
* ~0.5 uA a side; NMOS mirror load L 8 (low gm: its offset counts about half). 20 mismatch runs give
* 8.6 mV of supply, twice the pair's own share (design failure notes, entry 57). The mirror's diode is
* on the vref side, so oa goes LOW when tap > vref (supply good).
* The tail at the bias's full current: at a fifth of it pdi lagged the supply by 1.3 us on a 0.05 V/us
* fall (design failure notes, entry 57).
* Every "good" in this cell is a node driven up by an active device: at power-up the nodes start at 0 V
* and the high-impedance ones are coupled up with vdd, which reads as "not good".
XTA sa pb vsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail, the bias's current
XA1 oa tap sa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XA2 da vref sa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XA3 da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XA4 oa da vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* gain stage: ga high when the supply is good. An NMOS on oa (it turns on as oa rises toward the pair's
* sources) against a quarter of the bias: oa high reads "not good" however high vdd is
XA5 ga oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA6 ga pb vsw vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- reference-present comparator: vref against tap2 (0.12 vdd: 0.19 to 0.24 V); ob LOW when
* vref > tap2. Minimum matching: a missing reference is far from the threshold.
XTB sb pb vsw vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ ~1/10 of the bias: no hurry
XB1 ob vref sb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 db tap2 sb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 ob db vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 gb ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6 gb pb vsw vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- enable: pdb rises ~1.5 us after the supply or after pd falls (1 MOhm, res_high_po W 0.35 in four
* pieces, into 2 pF of MIM) and falls at once with pd: the comparators' nodes start at 0 V and lag a fast
* supply ramp (design failure notes, entry 57). A W 0.42 / L 20 PMOS as the pull-up was tried first: at
* the slow corners its model bin has a negative Pclm, and the whole DAC's operating point failed there
* (entry 62).
XPI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPI2 pe pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRE0 pe pe1 vss sky130_fd_pr__res_high_po w=0.35 l=249.919
XRE1 pe1 pe2 vss sky130_fd_pr__res_high_po w=0.35 l=249.919
XRE2 pe2 pe3 vss sky130_fd_pr__res_high_po w=0.35 l=249.919
XRE3 pe3 pdb vss sky130_fd_pr__res_high_po w=0.35 l=249.919
XCEN pdb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* ---- power-down: ga and gb to vss (not good); W 0.42 / L 1, picoamperes while running
XGA ga pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGB gb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- pdi = NAND3(pdb, ga, gb): high unless pd is low and both comparators say good; drives the
* V-to-I's and the bias block's pd inputs and the hysteresis switch (about N 1 / P 2.4: N stack of 3
* at W 3, P W 2.4 each)
XO1 pdi pdb o1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XO2 o1 ga o2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XO3 o2 gb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XO4 pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XO5 pdi ga vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XO6 pdi gb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends jewdac_detector
