* jewdac_opamp: two-stage Miller op-amp of the V-to-I converter.
* pfet_01v8_lvt input pair (common mode 0.26 .. 0.40 V at every corner), nfet_01v8_lvt mirror
* load, nfet_01v8_lvt common-source second stage with a PMOS current-source load, Miller
* capacitor with a nulling resistor. Bias: res_high_po into a diode NMOS, so the bias has one
* state and needs no start-up circuit. Currents at tt: bias 1 uA, PMOS bias diode 1 uA, tail
* 2 uA, output 4 uA (7.5 uA in all, vtoi bench). inp is the non-inverting input: out rises
* with inp. The output drives the follower's gate (S + VGS, up to ~1.2 V at ss_cold).
*
* Internal nodes: nb (NMOS bias diode), pb (PMOS bias diode), tail (input pair's sources),
* x (first-stage output, inp side), y (mirror diode, inn side), cz (Rz / Cc junction).
* Power-down (pd high, pdb its complement, both from the includer): the bias resistor's switch
* opens, so no branch draws current, and every node that would float gets a rail: nb, x and out
* to vss (out is the follower's gate oa: the follower is off), pb to vdd (tail and XM7 off).
.subckt jewdac_opamp vdd vss pd pdb inp inn out

* ---- bias: (VDD - VGS) / 1.12 MOhm, ~1 uA at tt, 0.7 uA at ss_cold, 1.3 uA at ff_hot.
* Six equal pieces of the narrowest res_high_po (0.35 um, ~930 Ohm/um): only the sum matters.
* XPS: power-down switch at the top of the string, W 1 / L 0.15: ~2 kOhm on, 0.2 % of the 1.12 MOhm.
XPS rb0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 rb0 rb1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRB6 rb5 nb vss sky130_fd_pr__res_high_po w=0.35 l=200
* diode NMOS; long L so that its 1:1 copy follows it closely (their VDS differ by < 0.5 V)
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- first stage
* tail 2 uA (2 x the bias diode): VSD - VSDsat >= 0.24 V at ss_cold with the pair's sources
* at ~1.2 V (oppoint_ref bench, opamp_sat_margin_mv)
XMPT tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W 24 L 16 (384 um2 each): lvt sigma Vth is 10.9 mV um, so the pair gives
* 0.79 mV of offset sigma; with the loads, 0.83 mV in 20 mismatch runs (0.3 % of S at code 28).
* Wells at vdd: the body effect lifts |Vth| ~0.2 V at ff_hot, which keeps the pair's drains
* (x, y ~0.6 V) out of its triode with the common mode at 0.26 V; at ss_cold the sources rise
* to ~1.25 V and the tail still keeps its margin.
XM1 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 y inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror load, diode on the inn side, output x on the inp side (inp up: x down, out up).
* nfet_01v8_lvt W 4 L 16: W/L 0.25 puts it in strong inversion, which cuts its share of the
* offset (gm/Id low), and lvt keeps x below the pair's common mode + |Vth|.
XM3 y y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 x y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- second stage: 4 x the load's W/L at 4 x its current (4 x the PMOS bias diode), so x
* sits near VGS(XM3); L 8 rather than 16 keeps the gate load on x (~0.5 pF) small
XM6 out x vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- compensation: Cc 2 pF (MIM, 2 fF/um2) sets the loop's unity gain at 0.36 .. 0.75 MHz, below
* the long input pair's fT. Rz ~62 kOhm (res_high_po 0.35 x 64), about twice 1 / gm of XM6, puts
* the zero in the left half plane near the unity gain: with every load in place (loop bench, Tian's
* injection) the phase margin was 58.7 deg at ff_hot, low range, trim 0 with Rz ~31 kOhm (= 1 / gm6,
* the zero at infinity); with 62 kOhm it is 70.2 .. 91.8 deg over corners, trims and ranges, gain
* margin >= 12 dB. Both Rz and the bias resistor are res_high_po, so Rz gm6 holds over corners.
XRZ x cz vss sky130_fd_pr__res_high_po w=0.35 l=64
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---- power-down clamps, all minimum-width and L 1: off in operation, where their drains sit
* 0.4 to 1.2 V from their sources, they leak pA at ff_hot against the uA branches they touch.
XQNB nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQX x pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQO out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQPB pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends jewdac_opamp
