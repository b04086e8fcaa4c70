* jewdac: 8-bit segmented current-steering excitation DAC, top level
* Ports: the design notes on the power sequence and the README's block table. rng high = 64 uA range;
* pd high = power-down; t5..t0 gain trim (reset code 28); d7..d0 data; out to the sensor; dump takes the
* current of the elements that are off; ready (logic out): the supply is up and the bias regulates.
.subckt jewdac vdd vss vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready
* Supply detector: pdi, the internal power-down, is high with pd, with the supply below the level at
* which the DAC regulates, or with vref absent; cut by the pd pin alone.
xdet vdd vss pd vref pdi jewdac_detector
* Full-scale reference: sinks iref = 32 LSB, set by vref, the trim code and the range; sources ibc (4 LSB)
* into the bias block; its start sink pulls vbp down from vdd at power-up and wake-up.
xvtoi vdd vss vref rng pdi t5 t4 t3 t2 t1 t0 iref ibc jewdac_vtoi
* Wide-swing cascode bias over the 32-unit reference element er: makes vbp (unit gates) and vbc
* (cascodes), ready, and hold for the switch cells' clamps.
xbias vdd vss pdi iref ibc er vbp vbc ready hold jewdac_bias
* 255 element units + 32 reference units, each its own instance, drains grouped into 13 nets.
xarr vdd vbp er eb0 eb1 eb2 eb3 eb4 eu1 eu2 eu3 eu4 eu5 eu6 eu7 jewdac_array
* 3-to-7 thermometer for d7..d5; d4..d0 through delay-matched gates. s = 1: element on; all 0 until ready.
xdec vdd vss ready d7 d6 d5 d4 d3 d2 d1 d0 s_b0 s_b1 s_b2 s_b3 s_b4 s_u1 s_u2 s_u3 s_u4 s_u5 s_u6 s_u7 jewdac_decoder
* One driver per element: sw = NOT s (out-side switch on when low), swb = s, crossing low (F2).
xdrv_b0 vdd vss s_b0 sw_b0 swb_b0 jewdac_driver
xdrv_b1 vdd vss s_b1 sw_b1 swb_b1 jewdac_driver
xdrv_b2 vdd vss s_b2 sw_b2 swb_b2 jewdac_driver
xdrv_b3 vdd vss s_b3 sw_b3 swb_b3 jewdac_driver
xdrv_b4 vdd vss s_b4 sw_b4 swb_b4 jewdac_driver
xdrv_u1 vdd vss s_u1 sw_u1 swb_u1 jewdac_driver
xdrv_u2 vdd vss s_u2 sw_u2 swb_u2 jewdac_driver
xdrv_u3 vdd vss s_u3 sw_u3 swb_u3 jewdac_driver
xdrv_u4 vdd vss s_u4 sw_u4 swb_u4 jewdac_driver
xdrv_u5 vdd vss s_u5 sw_u5 swb_u5 jewdac_driver
xdrv_u6 vdd vss s_u6 sw_u6 swb_u6 jewdac_driver
xdrv_u7 vdd vss s_u7 sw_u7 swb_u7 jewdac_driver
* One switch cell per element, sized by its unit count n; net and x clamped while hold is high.
xsw_b0 vdd vss eb0 vbc sw_b0 swb_b0 hold out dump jewdac_swcell n=1
xsw_b1 vdd vss eb1 vbc sw_b1 swb_b1 hold out dump jewdac_swcell n=2
xsw_b2 vdd vss eb2 vbc sw_b2 swb_b2 hold out dump jewdac_swcell n=4
xsw_b3 vdd vss eb3 vbc sw_b3 swb_b3 hold out dump jewdac_swcell n=8
xsw_b4 vdd vss eb4 vbc sw_b4 swb_b4 hold out dump jewdac_swcell n=16
xsw_u1 vdd vss eu1 vbc sw_u1 swb_u1 hold out dump jewdac_swcell n=32
xsw_u2 vdd vss eu2 vbc sw_u2 swb_u2 hold out dump jewdac_swcell n=32
xsw_u3 vdd vss eu3 vbc sw_u3 swb_u3 hold out dump jewdac_swcell n=32
xsw_u4 vdd vss eu4 vbc sw_u4 swb_u4 hold out dump jewdac_swcell n=32
xsw_u5 vdd vss eu5 vbc sw_u5 swb_u5 hold out dump jewdac_swcell n=32
xsw_u6 vdd vss eu6 vbc sw_u6 swb_u6 hold out dump jewdac_swcell n=32
xsw_u7 vdd vss eu7 vbc sw_u7 swb_u7 hold out dump jewdac_swcell n=32
.ends jewdac
