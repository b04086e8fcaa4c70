* The nodes that the power-sequence benches save, judge against the rails and write for the device-
* voltage post script (benches/device_voltages.py): the element path of u1 and b0 with their switch
* gates and sources, the element nets, the reference and the replica, ready, hold and pdi.
.control
set power_nodes = ( v(out) v(ready) v(xdut.hold) v(xdut.pdi) v(xdut.vbp) v(xdut.vbc) v(xdut.er) v(xdut.eb0) v(xdut.eb1) v(xdut.eb2) v(xdut.eb3) v(xdut.eb4) v(xdut.eu1) v(xdut.eu2) v(xdut.eu3) v(xdut.eu4) v(xdut.eu5) v(xdut.eu6) v(xdut.eu7) v(xdut.xsw_u1.x) v(xdut.xsw_b0.x) v(xdut.sw_u1) v(xdut.swb_u1) v(xdut.sw_b0) v(xdut.swb_b0) v(xdut.xbias.ye) v(xdut.xbias.yx) v(xdut.xbias.rc) )
.endc
